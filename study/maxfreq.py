"""Measurement 6: maximum data rate (paper section 4(3), Figs. 7 and 8).

Two benches, each repeated for a set of clock frequencies inside one deck:

* shift register (paper Fig. 8): two flops, FF2.D = FF1.Q and
  FF1.D = not FF2.Q through a sky130_cl7__inv_1 - a 2-bit twisted ring, so
  FF1's input runs 1,0,0,1,1,0,0,1,... and, in a DETFF, each internal latch
  sees a new value every time it samples (the paper's worst case).
* toggle (paper Fig. 7, its ref [8]): one flop, D = not Q through an
  inv_1.  In a DETFF one latch always samples 1 and the other always 0, so
  the latches never switch: the test overestimates the maximum rate.

Both flops' CLK pins are driven by their own inv_1 (IC) from one ideal
clock source.  No load besides the next stage (the flop input, the inverter).
The first four triggering edges are slow (2 ns gaps) to settle the
power-up state; then N edges at the candidate frequency.

Pass at a frequency: sampling every flop output at each later triggering
edge (the ideal source edge, before the CLK pin moves), every step of the
sequence is right: (Q1, Q2) -> (not Q2, Q1) for the shift register, Q ->
not Q for the toggle; logic threshold VDD/2; N steps checked (24 full, 6 --quick).
Search: a k-section (parallel bisection): each round simulates G
frequencies between the highest passing and the lowest failing one so far
(first round: geometric from F_LO to F_HI), the new bracket is (highest
pass below the first failure, first failure).  The result is the highest
frequency below which every simulated frequency passed; its resolution is
the final bracket width (reported).

The internal latch nodes of every flop are sampled with the outputs and
reported as 0/1 sequences (node voltage vs VDD/2) at the lowest
frequency of the first round.
"""
from study import spice, stimulus

F_LO, F_HI = 100e6, 4e9   # clock frequency search range
SLOW_GAP = 2e-9
WARM = 4


def params(quick):
    return dict(rounds=1, grid=3, n=6) if quick else dict(rounds=3, grid=8, n=24)


def _edges(step, n):
    e = [1e-9]
    for _ in range(WARM):
        e.append(e[-1] + max(SLOW_GAP, step))
    for _ in range(n):
        e.append(e[-1] + step)
    return e


def _step(flop, f):
    return 1.0 / f / (2 if flop["edge"] == "both" else 1)


def build(flop, inv_path, freqs, kind, n, corner="tt25"):
    vdd = spice.CORNERS[corner]["vdd"]
    b = stimulus.Bench(flop, inv_path, vdd)
    meta = []
    tstop = 0
    for i, f in enumerate(freqs):
        step = _step(flop, f)
        edges = _edges(step, n)
        t_edge = min(100e-12, step / 4)
        tag = f"{kind[0]}{i}"
        v = f"{tag}_v"
        b.supply(v)
        b.source(f"{tag}_ci", stimulus.clock(edges + [edges[-1] + step], flop["edge"], t_edge),
                 invert=True)
        ffs = ["1", "2"] if kind == "shift" else ["1"]
        for j in ffs:
            b.inv(f"{tag}ic{j}", f"{tag}_ci", f"{tag}_clk{j}", v)
        if kind == "shift":
            b.ff(f"{tag}ff1", f"{tag}_d1", f"{tag}_clk1", f"{tag}_q1", v)
            b.ff(f"{tag}ff2", f"{tag}_q1", f"{tag}_clk2", f"{tag}_q2", v)
            b.inv(f"{tag}fb", f"{tag}_q2", f"{tag}_d1", v)
        else:
            b.ff(f"{tag}ff1", f"{tag}_d1", f"{tag}_clk1", f"{tag}_q1", v)
            b.inv(f"{tag}fb", f"{tag}_q1", f"{tag}_d1", v)
        vecs = [f"v({tag}_q{j})" for j in ffs]
        b.save(*vecs)
        if i == 0:
            b.save(f"v({tag}_clk1)")   # for the plot
        nodes = {}
        for j in ffs:
            for nd in flop["latch"]:
                vec = b.node_vec(f"{tag}ff{j}", nd)
                b.save(vec)
                nodes[f"FF{j}.{nd}"] = vec
        meta.append(dict(f=f, step=step, edges=edges, q=vecs, nodes=nodes))
        tstop = max(tstop, edges[-1] + step)
    # no tight maximum step: the fastest candidate would force it onto the
    # whole run; the simulator's truncation-error control and the PWL
    # breakpoints resolve the edges
    tmax = max(m["step"] for m in meta) / 10
    text = spice.deck(f"study maxfreq {kind} {flop['name']}", corner,
                      [flop["netlist"], inv_path], b.lines, b.vectors, "@DATA@",
                      (5e-12, tstop, tmax))
    return text, dict(meta=meta, vdd=vdd)


def _bits(t, y, times, vdd):
    return [1 if spice.at(t, y, s) > vdd / 2 else 0 for s in times]


def check(t, v, m, kind, vdd):
    """(pass, steps checked, output and node sequences)."""
    times = m["edges"][WARM + 1:] + [m["edges"][-1] + m["step"]]
    qs = [_bits(t, v[q], times, vdd) for q in m["q"]]
    ok = True
    for k in range(1, len(times)):
        if kind == "shift":
            want = (1 - qs[1][k - 1], qs[0][k - 1])
            got = (qs[0][k], qs[1][k])
        else:
            want, got = (1 - qs[0][k - 1],), (qs[0][k],)
        if want != got:
            ok = False
    seqs = {f"Q{j + 1}": "".join(map(str, q)) for j, q in enumerate(qs)}
    for name, vec in m["nodes"].items():
        seqs[name] = "".join(map(str, _bits(t, v[vec], times, vdd)))
    return ok, len(times) - 1, seqs


def search(pool, flop, inv_path, quick, kinds=("shift", "toggle")):
    """Run the k-section for every bench kind in parallel; return results per kind."""
    p = params(quick)
    state = {k: dict(lo=None, hi=None, runs=[], seqs=None, seconds=0.0) for k in kinds}
    for rnd in range(p["rounds"]):
        jobs = {}
        for k in kinds:
            s = state[k]
            if rnd == 0:
                g = p["grid"]
                freqs = [F_LO * (F_HI / F_LO) ** (i / (g - 1)) for i in range(g)]
            else:
                if s["lo"] is None or s["hi"] is None:
                    continue
                g = p["grid"]
                freqs = [s["lo"] + (s["hi"] - s["lo"]) * (i + 1) / (g + 1) for i in range(g)]
            text, info = build(flop, inv_path, freqs, k, p["n"])
            jobs[k] = (pool.submit(spice.run_deck, f"maxfreq_{k}_{flop['name']}_r{rnd}", text),
                       info)
        for k, (fut, info) in jobs.items():
            t, v, dt = fut.result()
            s = state[k]
            s["seconds"] += dt
            res = []
            for m in info["meta"]:
                ok, nchk, seqs = check(t, v, m, k, info["vdd"])
                res.append((m["f"], ok, nchk, seqs))
                s["runs"].append(dict(f=m["f"], ok=ok, steps=nchk))
            if rnd == 0:
                s["seqs"] = dict(f=res[0][0], seqs=res[0][3])
                m0 = info["meta"][0]
                s["wave"] = dict(t=t, f=m0["f"], edges=m0["edges"],
                                 clk=v.get(f"v({k[0]}0_clk1)"),
                                 q={q: v[q] for q in m0["q"]},
                                 nodes={n: v[vec] for n, vec in m0["nodes"].items()})
            first_fail = next((r for r in res if not r[1]), None)
            passes = [r[0] for r in res if r[1] and (first_fail is None or r[0] < first_fail[0])]
            if passes:
                s["lo"] = max(passes + ([s["lo"]] if s["lo"] else []))
            if first_fail is not None:
                s["hi"] = first_fail[0]
            elif rnd == 0:
                s["hi"] = None
    out = {}
    mult = 2 if flop["edge"] == "both" else 1
    for k, s in state.items():
        out[k] = dict(f_clk=s["lo"], f_fail=s["hi"], data_rate=(s["lo"] * mult if s["lo"] else None),
                      resolution=((s["hi"] - s["lo"]) if s["lo"] and s["hi"] else None),
                      above_range=s["hi"] is None, runs=s["runs"], seqs=s["seqs"],
                      wave=s.get("wave"),
                      seconds=s["seconds"])
    spice.log(f"{flop['name']}: max clock frequency " + ", ".join(
        f"{k} " + (f"{out[k]['f_clk'] / 1e9:.3g} GHz" if out[k]['f_clk'] else "none")
        for k in out))
    return out
