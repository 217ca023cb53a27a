"""Measurement 7: dynamic-node margin - the lowest clock frequency that holds data.

Only for flops with a dynamic storage node (flops.NODES 'dynamic'; of ours
detffs_1: g1 / g2 are held on gate capacitance for a whole clock phase).

Bench: the Fig. 6 bench (ID, IC = inv_1, ideal sources), 5 fF on Q.  Fast
settling edges 2 ns apart write alternating bits, the last one `b` at the
last edge; 0.5 ns later D takes the opposite value and the clock stops, so
the node holding `b` leaks through the off pass gate toward the wrong value
for the rest of the run.  Four copies in one deck: b = 0 and 1, last edge
rising and falling (for a DETFF: each dynamic node, both polarities).
Retention time of a copy = time from its last edge to the first moment Q
is more than 10% of VDD off `b` (none up to the run's end: "holds").
T_ret = the shortest of the four; f_min = 1 / (2 T_ret) (the clock phase
that must hold is half a period).

Simulator floor: ngspice adds gmin (default 1e-12 S) across every device
junction, ~pA at 1.8 V, and accepts a Newton solution when the node
current error is below abstol (default 1e-12 A): both are the size of the
subthreshold leakage being measured.  Each corner is run for several
(gmin, abstol) pairs (FLOORS) so the report can show which digits are the
devices' and which the simulator's; a pair that does not converge is
recorded with ngspice's error.

Time step: the first run is long (T_STOP, maximum step T_STOP / STEPS),
its T_ret only a first guess (with the default abstol it moved by 50%
when the step shrank).  The full run repeats every pair twice with the run
cut to 2 x T_ret: maximum step 2 T_ret / STEPS, then 5x finer; it reports
the last and keeps the earlier ones (`steps`), so the report shows whether
the step still moves the result.  --quick: the default floor and one
refining run.
"""
from study import spice, stimulus
from study.spice import StudyError

T_STOP = 10.0        # s: longest hold looked at
STEPS = 2000         # maximum step = run length / STEPS
FAST_GAP = 2e-9
D_DELAY = 0.5e-9
SETTLE = 6           # fast edges before the last one
T_EDGE = 100e-12
C_Q = 5e-15
DEFAULT = (1e-12, 1e-12)
# (gmin S, abstol A): the ngspice defaults, a larger and smaller gmin, then
# smaller abstol with small gmin
# smaller abstol with smaller gmin (1e-18 A does not converge at t=0); the
# last one is the value the report quotes when it agrees with the one before
FLOORS = [DEFAULT, (1e-10, 1e-12), (1e-15, 1e-12), (1e-15, 1e-15), (1e-17, 1e-17)]
REFINE = [(2.0, 1), (2.0, 5)]   # refining runs: (run length / T_ret, STEPS multiplier)


def params(quick):
    return dict(floors=FLOORS[:1], refine=REFINE[:1]) if quick else \
        dict(floors=FLOORS, refine=REFINE)


def key(corner, floor):
    return f"{corner} gmin={floor[0]:g} abstol={floor[1]:g}"


def _copies(edge_kind):
    """(tag, bit held, number of settle edges before the last): last edge
    rising and falling for a DETFF (edges alternate from a low clock, so an
    odd count of edges ends on a rising one)."""
    if edge_kind == "both":
        return [("r0", 0, SETTLE), ("r1", 1, SETTLE), ("f0", 0, SETTLE + 1), ("f1", 1, SETTLE + 1)]
    return [("r0", 0, SETTLE), ("r1", 1, SETTLE)]


def build(flop, inv_path, corner, floor, tstop, steps=STEPS):
    vdd = spice.CORNERS[corner]["vdd"]
    b = stimulus.Bench(flop, inv_path, vdd)
    meta = []
    for tag, bit, n in _copies(flop["edge"]):
        edges = [1e-9 + FAST_GAP * k for k in range(n + 1)]
        bits = [(bit + n - k) % 2 for k in range(n + 1)]      # alternating, ends on `bit`
        clk = stimulus.clock(edges, flop["edge"], T_EDGE)
        d = stimulus.data_after(edges + [edges[-1] + FAST_GAP], bits + [1 - bit], T_EDGE, D_DELAY)
        nd = stimulus.driven_flop(b, tag, clk, d, C_Q)
        b.save(f"v({nd['q']})")
        nodes = {}
        for node in flop["dynamic"]:
            vec = b.node_vec(nd["ff"], node)
            b.save(vec)
            nodes[node] = vec
        meta.append(dict(tag=tag, bit=bit, t_last=edges[-1], q=f"v({nd['q']})", nodes=nodes,
                         clk_rises=(n % 2 == 0) if flop["edge"] == "both" else True))
    text = spice.deck(f"study retention {flop['name']} {corner} gmin={floor[0]:g} "
                      f"abstol={floor[1]:g}", corner, [flop["netlist"], inv_path], b.lines,
                      b.vectors, "@DATA@", (10e-12, tstop, tstop / steps),
                      options=(f"gmin={floor[0]:g}", f"abstol={floor[1]:g}"))
    return text, dict(meta=meta, vdd=vdd, tstop=tstop)


def measure(t, v, info):
    """Per copy: (retention time or None when it holds to the end, Q right
    after the edge)."""
    vdd = info["vdd"]
    out = []
    for m in info["meta"]:
        q = v[m["q"]]
        t0 = m["t_last"] + 4 * D_DELAY
        ok0 = abs(spice.at(t, q, t0) - m["bit"] * vdd) <= 0.1 * vdd
        level = (0.1 if m["bit"] == 0 else 0.9) * vdd
        tf = spice.first_cross(t, q, level, t0, info["tstop"], 1 if m["bit"] == 0 else -1)
        out.append(dict(tag=m["tag"], bit=m["bit"], clk_rises=m["clk_rises"], ok0=ok0,
                        T=(tf - m["t_last"]) if tf is not None else None))
    return out


def _submit(pool, flop, inv_path, corner, floor, tstop, name, steps=STEPS):
    text, info = build(flop, inv_path, corner, floor, tstop, steps)
    return info, pool.submit(spice.run_deck, name, text)


def _collect(info, fut):
    """(copies, error, seconds, wave) of a submitted deck."""
    try:
        t, v, dt = fut.result()
    except StudyError as e:
        return None, str(e), 0.0, None
    cps = measure(t, v, info)
    wave = dict(t=t, tstop=info["tstop"], q={m["tag"]: v[m["q"]] for m in info["meta"]},
                nodes={f"{m['tag']}.{n}": v[vec] for m in info["meta"]
                       for n, vec in m["nodes"].items()})
    return cps, None, dt, wave


def _summary(cps, tstop):
    if any(not c["ok0"] for c in cps):
        return dict(T_ret=None, wrong_at_start=True, holds_all=False)
    Ts = [c["T"] for c in cps if c["T"] is not None]
    return dict(T_ret=min(Ts) if Ts else None, wrong_at_start=False, holds_all=not Ts,
                f_min=(1 / (2 * min(Ts)) if Ts else 1 / (2 * tstop)))


def search(pool, flop, inv_path, quick, corners=("ss125", "tt25"), floors=None):
    """Retention per (corner, floor): dict keyed by key(corner, floor)."""
    p = params(quick)
    floors = floors or p["floors"]
    jobs = {}
    for c in corners:
        for fl in floors:
            k = key(c, fl)
            name = f"retention_{flop['name']}_{c}_g{fl[0]:g}_a{fl[1]:g}"
            jobs[k] = (c, fl) + _submit(pool, flop, inv_path, c, fl, T_STOP, name)
    out = {}
    for k, (c, fl, info, fut) in jobs.items():
        cps, err, dt, wave = _collect(info, fut)
        r = dict(corner=c, gmin=fl[0], abstol=fl[1], tstop=T_STOP, error=err, copies=cps,
                 seconds=dt)
        if cps:
            r.update(_summary(cps, T_STOP))
        else:
            r.update(T_ret=None, wrong_at_start=False, holds_all=False, f_min=None)
        r["wave"] = wave
        out[k] = r
    for r in out.values():
        r["steps"] = [dict(tstop=T_STOP, max_step=T_STOP / STEPS, T_ret=r["T_ret"])]
    for i, (mult, fine) in enumerate(p["refine"]):
        ref = {}
        for k, r in out.items():
            if r["T_ret"] and not r["error"]:
                ts = mult * r["T_ret"]
                name = (f"retention_{flop['name']}_{r['corner']}_g{r['gmin']:g}_"
                        f"a{r['abstol']:g}_fine{i + 1}")
                ref[k] = (ts,) + _submit(pool, flop, inv_path, r["corner"],
                                         (r["gmin"], r["abstol"]), ts, name, STEPS * fine)
        for k, (ts, info, fut) in ref.items():
            cps, err, dt, wave = _collect(info, fut)
            r = out[k]
            r["seconds"] += dt
            if cps:
                r.update(_summary(cps, ts), copies=cps, tstop=ts, wave=wave)
            else:
                r.update(T_ret=None, f_min=None, error=err)
            r["steps"].append(dict(tstop=ts, max_step=ts / (STEPS * fine), T_ret=r["T_ret"]))
    for k, r in out.items():
        spice.log(f"{flop['name']}: retention {k}: " + (
            f"error: {r['error']}" if r["error"] else
            "Q wrong right after the edge" if r["wrong_at_start"] else
            f"holds {r['tstop']:g} s" if r["holds_all"] else
            f"T_ret {r['T_ret'] * 1e6:.4g} us, f_min {r['f_min']:.4g} Hz"
            + " (step runs " + ", ".join(f"{x['T_ret'] * 1e6:.4g}" if x["T_ret"] else "-"
                                         for x in r["steps"]) + " us)"))
    return out
