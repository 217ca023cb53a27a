"""Measurements 1-5: power at data activities, glitch power, timing, PDP.

One deck per flop holds every case for every load as independent copies of
the paper's Fig. 6 bench (stimulus.driven_flop): ideal sources -> ID / IC
(sky130_cl7__inv_1) -> flop -> C_L on Q.  Power = average power of the
flop's, ID's and IC's own supplies (the paper's dashed box: flop with its
load, plus the data and clock input power), over a whole number of
stimulus periods after warm-up edges.

Data rate: one bit per triggering edge, `rate` bits/s (default 200 Mb/s:
DETFF clock 100 MHz as in the paper's Table 1, edge-triggered clock 200 MHz).

Cases (bits per triggering edge, sa = output changes per triggering edge):
  d0   sa=0, D=0          d1   sa=0, D=1
  sa05 0,0,1,1,...        sa1  0,1,0,1,...        sa1b 1,0,1,0,... (timing only: with sa1 it gives a
                          DETFF Q LH and HL at both clock edges)
  gl05 sa05 with one glitch before every triggering edge (1:1)
  gl0  D=0 with one glitch before every triggering edge
Glitch data-path power = glitch total - clock-only total (case d0): the
paper's Table 1 gives "total (data path)" without a definition; this
difference matches its columns to within ~1-4 uW for the static designs
(e.g. its design: 21.0 - 9.4 = 11.6 vs 10.6).  The ID-inverter power alone
is also kept.

Timing (from the sa1 case, every edge toggles Q): clock-to-Q 50%-50% from
the CLK pin to Q, split by clock edge (rise/fall) and Q direction (LH/HL);
mean = mean of all measured edges; Q rise/fall time 10%-90%.
Every case also checks that Q = the sampled bit (logic check at each edge);
errors are reported with the numbers.
"""
from study import spice, stimulus
from study.spice import fmt

CASES = {
    "d0": dict(pat=[0], glitch=False),
    "d1": dict(pat=[1], glitch=False),
    "sa05": dict(pat=[0, 0, 1, 1], glitch=False),
    "sa1": dict(pat=[0, 1], glitch=False),
    "sa1b": dict(pat=[1, 0], glitch=False),
    "gl05": dict(pat=[0, 0, 1, 1], glitch=True),
    "gl0": dict(pat=[0], glitch=True),
}
QUICK_SKIP = ("gl0",)   # --quick: the Table 1 glitch case (gl05) only
T_EDGE = 100e-12
GLITCH_W = 300e-12


def params(quick):
    return dict(warm=4, meas=4, tmax=50e-12) if quick else dict(warm=4, meas=16, tmax=20e-12)


def build(flop, inv_path, loads, rate, quick, corner="tt25"):
    vdd = spice.CORNERS[corner]["vdd"]
    p = params(quick)
    step = 1.0 / rate
    n = p["warm"] + p["meas"] + 1
    edges = [step * (k + 1) for k in range(n)]
    b = stimulus.Bench(flop, inv_path, vdd)
    meta = {}
    for li, cl in enumerate(loads):
        for case, c in CASES.items():
            if quick and case in QUICK_SKIP:
                continue
            tag = f"{case}_l{li}"
            bits = [c["pat"][k % len(c["pat"])] for k in range(n)]
            clk = stimulus.clock(edges, flop["edge"], T_EDGE)
            d = stimulus.data(edges, bits, T_EDGE, GLITCH_W if c["glitch"] else None)
            nd = stimulus.driven_flop(b, tag, clk, d, cl)
            b.save(f"v({nd['clk']})", f"v({nd['d']})", f"v({nd['q']})",
                   f"i(v{nd['vff']})", f"i(v{nd['vid']})", f"i(v{nd['vic']})")
            if case in ("sa1", "sa1b"):
                for node in flop["latch"]:
                    b.save(b.node_vec(nd["ff"], node))
            meta[tag] = dict(case=case, load=cl, bits=bits, nodes=nd)
    t_a = edges[p["warm"]] - 0.9 * step
    t_b = t_a + p["meas"] * step
    tstop = edges[-1] + step
    text = spice.deck(f"study power {flop['name']}", corner, [flop["netlist"], inv_path],
                      b.lines, b.vectors, "@DATA@", (5e-12, tstop, p["tmax"]))
    return text, dict(meta=meta, edges=edges, step=step, window=(t_a, t_b), vdd=vdd,
                      warm=p["warm"], corner=corner)


def _timing(t, v, nd, edges, k0, step, vdd, edge_kind):
    clk, q = v[f"v({nd['clk']})"], v[f"v({nd['q']})"]
    out = {"clk_rise_LH": [], "clk_rise_HL": [], "clk_fall_LH": [], "clk_fall_HL": [],
           "rise": [], "fall": []}
    for k in range(k0, len(edges)):
        te = edges[k]
        tc = None
        for tx, dx in spice.crossings(t, clk, vdd / 2, te - step / 2, te + step / 2):
            if edge_kind == "both" or dx > 0:
                tc, dc = tx, dx
                break
        if tc is None:
            continue
        cq = spice.crossings(t, q, vdd / 2, tc, tc + step)
        if not cq:
            continue
        tq, dq = cq[0]
        key = ("clk_rise_" if dc > 0 else "clk_fall_") + ("LH" if dq > 0 else "HL")
        out[key].append(tq - tc)
        lo, hi = 0.1 * vdd, 0.9 * vdd
        a = spice.first_cross(t, q, lo if dq > 0 else hi, tc, tq + step, dq)
        z = spice.first_cross(t, q, hi if dq > 0 else lo, tq, tq + step, dq)
        if a is not None and z is not None:
            out["rise" if dq > 0 else "fall"].append(z - a)
    return out


def _mean(xs):
    return sum(xs) / len(xs) if xs else None


def analyse(t, v, info, flop):
    vdd, step, edges = info["vdd"], info["step"], info["edges"]
    t_a, t_b = info["window"]
    res = {}
    for tag, m in info["meta"].items():
        nd = m["nodes"]
        pw = {k: spice.avg_power(t, v[f"i(v{nd[k]})"], vdd, t_a, t_b)
              for k in ("vff", "vid", "vic")}
        q = v[f"v({nd['q']})"]
        errs = 0
        for k in range(info["warm"], len(edges)):
            ts = edges[k] + 0.95 * step
            if abs(spice.at(t, q, ts) - m["bits"][k] * vdd) > 0.1 * vdd:
                errs += 1
        r = dict(case=m["case"], load=m["load"], p_ff=pw["vff"], p_id=pw["vid"],
                 p_ic=pw["vic"], p_total=sum(pw.values()), q_errors=errs)
        if m["case"] in ("sa1", "sa1b"):
            r["tm"] = _timing(t, v, nd, edges, info["warm"], step, vdd, flop["edge"])
        res[tag] = r
    for tag, r in res.items():
        if r["case"] == "sa1":
            # timing: the sa1 case with both phases (0,1,.. and 1,0,..), so a
            # DETFF shows Q LH and HL at both clock edges
            tm = {k: x + res[tag.replace("sa1", "sa1b")]["tm"][k] for k, x in r["tm"].items()}
            allcq = tm["clk_rise_LH"] + tm["clk_rise_HL"] + tm["clk_fall_LH"] + tm["clk_fall_HL"]
            r["timing"] = {k: _mean(x) for k, x in tm.items()}
            r["timing"]["LH"] = _mean(tm["clk_rise_LH"] + tm["clk_fall_LH"])
            r["timing"]["HL"] = _mean(tm["clk_rise_HL"] + tm["clk_fall_HL"])
            r["timing"]["mean"] = _mean(allcq)
            r["timing"]["n"] = len(allcq)
    out = {}
    loads = sorted({m["load"] for m in info["meta"].values()}, reverse=True)
    for li, cl in enumerate(loads):
        rs = {r["case"]: r for r in res.values() if r["load"] == cl}
        tm = rs["sa1"]["timing"]
        pdp = (rs["sa05"]["p_total"] * tm["mean"]) if tm["mean"] is not None else None
        out[fmt(cl)] = dict(
            load=cl, cases=rs, timing=tm, pdp=pdp,
            glitch_datapath=rs["gl05"]["p_total"] - rs["d0"]["p_total"],
            glitch0_datapath=(rs["gl0"]["p_total"] - rs["d0"]["p_total"]) if "gl0" in rs else None,
            q_errors=sum(r["q_errors"] for r in rs.values()))
    return out


def run(pool, flop, inv_path, loads, rate, quick, tag=""):
    text, info = build(flop, inv_path, loads, rate, quick)
    t, v, dt = pool.submit(spice.run_deck, f"power_{flop['name']}{tag}", text).result()
    res = analyse(t, v, info, flop)
    # waveforms for the plot: the sa1 case at the smallest load
    li = loads.index(min(loads))
    nd = info["meta"][f"sa1_l{li}"]["nodes"]
    wave = dict(t=t, clk=v[f"v({nd['clk']})"], d=v[f"v({nd['d']})"], q=v[f"v({nd['q']})"],
                nodes={n: v[f"v(x{nd['ff']}.{n.lower()})"] for n in flop["latch"]},
                load=loads[li], edges=info["edges"])
    spice.log(f"{flop['name']}: power/timing deck {dt:.1f} s")
    return dict(by_load=res, rate=rate, seconds=dt, wave=wave,
                edges_measured=params(quick)["meas"])
