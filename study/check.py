"""Physical checks of a study results file (issue #5's CI conditions).

In: build/study/results[_quick].json (study.run).  Out: a list of one-line
problems, empty when every flop's numbers are physical:
  * every case's counted power (flop + ID + IC, the paper's) > 0 and the
    flop's own supply's > 0.  The ID / IC supplies alone are not checked:
    with D held at 1, charge the flop puts onto D at the clock edges (its
    transmission gate and master feedback) returns through ID's pMOS into
    ID's supply (dff_1, D=1: 0.3 fC per clock cycle, -0.1 uW on the ID
    supply) - charge moved between two 1.8 V supplies, not energy made;
  * power at activity 1 above both activity-0 powers (D=0 and D=1), and
    activity 0.5 above D=0;
  * no Q logic error in the power benches (Q = the sampled bit);
  * clock-to-Q (each clock edge and Q direction a flop has, their means)
    and Q rise / fall times within (0, clock period); the clock period is
    two edge gaps for a DETFF, one for an edge-triggered flop (same data rate);
  * PDP > 0;
  * max-frequency search: a passing frequency, a failing one above it, and
    data rate = clock x 2 (DETFF) or x 1;
  * a two-latch DETFF: each latch node constant in the toggle bench,
    changing in the shift register (the paper's Fig. 7 / Fig. 8 argument;
    a single-latch pulsed DETFF's one latch follows every bit in both);
  * a flop with a dynamic node: a retention result at every corner and
    floor run (no simulator error, Q right after the last edge, a retention
    time inside the run or "holds" to its end); a flop without one: none.

CLI: python3 -m study.check FILE  (exit 0 clean, 1 problems, one line each).
"""
import json
import os
import sys

def load(path):
    """The results dict of `path`; ValueError with a one-line reason."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: missing results file")
    try:
        with open(path) as f:
            data = json.load(f)
    except (OSError, json.JSONDecodeError) as e:
        raise ValueError(f"{path}: not a results file ({type(e).__name__}: {e})")
    if not isinstance(data, dict) or not isinstance(data.get("meta"), dict) \
            or not isinstance(data.get("results"), dict):
        raise ValueError(f"{path}: not a results file (no meta/results)")
    if not data["results"]:
        raise ValueError(f"{path}: no flop results")
    return data


def _flop(name, r, rate):
    P = []
    edge = r["flop"]["edge"]
    dual = edge == "both"
    step = 1.0 / rate
    period = 2 * step if dual else step
    pw = r.get("power")
    if not pw or not pw.get("by_load"):
        P.append(f"{name}: no power/timing results")
    for key, b in (pw or {}).get("by_load", {}).items():
        tag = f"{name} C_L={b['load'] * 1e15:g} fF"
        cs = b["cases"]
        for need in ("d0", "d1", "sa05", "sa1"):
            if need not in cs:
                P.append(f"{tag}: case {need} missing")
        for c, x in cs.items():
            for comp in ("p_total", "p_ff"):
                if x[comp] is None or x[comp] <= 0:
                    P.append(f"{tag} {c}: power {comp} = {x[comp]} W not > 0")
            if x["q_errors"]:
                P.append(f"{tag} {c}: {x['q_errors']} Q logic errors")
        if all(k in cs for k in ("d0", "d1", "sa1", "sa05")):
            for a0 in ("d0", "d1"):
                if not cs["sa1"]["p_total"] > cs[a0]["p_total"]:
                    P.append(f"{tag}: activity-1 power {cs['sa1']['p_total']} not above "
                             f"activity-0 ({a0}) {cs[a0]['p_total']}")
            if not cs["sa05"]["p_total"] > cs["d0"]["p_total"]:
                P.append(f"{tag}: activity-0.5 power not above D=0")
        t = b.get("timing") or {}
        keys = ["clk_rise_LH", "clk_rise_HL"] + (["clk_fall_LH", "clk_fall_HL"] if dual else [])
        for k in keys + ["LH", "HL", "mean", "rise", "fall"]:
            v = t.get(k)
            if v is None or not 0 < v < period:
                P.append(f"{tag}: {k} = {v} s not within (0, clock period {period:.3g} s)")
        if not dual and (t.get("clk_fall_LH") is not None or t.get("clk_fall_HL") is not None):
            P.append(f"{tag}: an edge-triggered flop switched Q at the falling clock edge")
        if b.get("pdp") is None or b["pdp"] <= 0:
            P.append(f"{tag}: PDP {b.get('pdp')} not > 0")
    mf = r.get("maxfreq") or {}
    for kind in ("shift", "toggle"):
        m = mf.get(kind)
        if not m:
            P.append(f"{name}: no {kind} max-frequency result")
            continue
        if m["f_clk"] is None:
            P.append(f"{name} {kind}: fails at the lowest frequency")
            continue
        if m["above_range"]:
            P.append(f"{name} {kind}: no failure up to the top of the search range")
        if abs(m["data_rate"] - m["f_clk"] * (2 if dual else 1)) > 1e-6 * m["f_clk"]:
            P.append(f"{name} {kind}: data rate {m['data_rate']} != clock x {2 if dual else 1}")
    latch = r["flop"].get("latch") or []
    if dual and len(latch) >= 2 and mf.get("toggle") and mf.get("shift"):
        tg = (mf["toggle"].get("seqs") or {}).get("seqs", {})
        sh = (mf["shift"].get("seqs") or {}).get("seqs", {})
        if len(set(tg.get("Q1", ""))) != 2:
            P.append(f"{name} toggle: Q1 does not toggle ({tg.get('Q1')})")
        for n in latch:
            s, z = tg.get(f"FF1.{n}", ""), sh.get(f"FF1.{n}", "")
            if len(set(s)) != 1:
                P.append(f"{name} toggle: latch node {n} not constant ({s})")
            if len(set(z)) != 2:
                P.append(f"{name} shift register: latch node {n} does not change ({z})")
    dyn = r["flop"].get("dynamic") or []
    ret = r.get("retention")
    if dyn and not ret:
        P.append(f"{name}: dynamic nodes {' '.join(dyn)} but no retention result")
    if not dyn and ret:
        P.append(f"{name}: retention result without a dynamic node")
    for key, x in (ret or {}).items():
        if x.get("error"):
            P.append(f"{name} retention {key}: simulator error: {x['error']}")
        elif x["wrong_at_start"]:
            P.append(f"{name} retention {key}: Q wrong right after the last edge")
        elif x["T_ret"] is None and not x["holds_all"]:
            P.append(f"{name} retention {key}: no retention time")
        elif x["T_ret"] is not None and not 0 < x["T_ret"] <= x["tstop"]:
            P.append(f"{name} retention {key}: T_ret {x['T_ret']} s outside the run")
    return P


def check(data):
    """Problems (list of one-line strings) of a loaded results dict."""
    rate = data["meta"].get("rate")
    if not rate or rate <= 0:
        return ["meta: no data rate"]
    P = []
    for name, r in data["results"].items():
        try:
            P += _flop(name, r, rate)
        except (KeyError, TypeError, AttributeError) as e:
            P.append(f"{name}: malformed results ({type(e).__name__}: {e})")
    return P


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.stderr.write("usage: python3 -m study.check RESULTS.json\n")
        return 2
    try:
        data = load(argv[0])
    except ValueError as e:
        print(f"study.check: FAIL: {e}")
        return 1
    P = check(data)
    for p in P:
        print(f"study.check: FAIL: {p}")
    if not P:
        print(f"study.check: {argv[0]}: {len(data['results'])} flops physical "
              f"({', '.join(data['results'])})")
    return 1 if P else 0


if __name__ == "__main__":
    sys.exit(main())
