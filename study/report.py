"""The markdown report (reports/detff_study.md) and the waveform PNGs.

`write(path, out)` renders the results dict of study.run (JSON form) as:
one table with a column per flop and a row per measurement, the paper's
Table 1 values of the matching circuits as a separate column group, a
ratio table (each flop / detffs_1 beside the paper's ratio to its own
design), the detail tables (clock-to-Q per edge, latch sequences,
retention vs simulator floor) and the method text.  Nothing is pass-marked.
`plots(res, quick)` writes build/study/<flop>_{timing,shift,toggle,retention_<corner>}.png.
"""
import os
import time

from study import maxfreq, plot, power, retention, spice

# Table 1 of the paper (0.24 um, 2.5 V, clk 100 MHz, PSPICE)
PAPER_COLS = [
    ("semi-static (this paper)", "detffs_1"),
    ("ref [6] parallel", "detffm_1"),
    ("ref [7] pulsed", "detffp_1"),
]
PAPER = {
    "semi-static (this paper)": dict(tr=15, cq_lh=0.34, cq_hl=0.26, rise=0.35, fall=0.24,
                                     d0=9.4, d1=9.2, sa05=21.0, sa1=29.8, gl=21.0, gl_dp=10.6,
                                     fmax=1.50, pdp=6.30),
    "ref [6] parallel": dict(tr=20, cq_lh=0.33, cq_hl=0.24, rise=0.35, fall=0.23,
                             d0=9.4, d1=9.4, sa05=24.0, sa1=37.0, gl=27.4, gl_dp=17.8,
                             fmax=1.50, pdp=7.68),
    "ref [7] pulsed": dict(tr=18, cq_lh=0.30, cq_hl=0.29, rise=0.20, fall=0.19,
                           d0=23.2, d1=25.6, sa05=46.4, sa1=48.4, gl=31.6, gl_dp=5.0,
                           fmax=1.72, pdp=13.92),
}


def _f(x, scale=1.0, nd=3):
    if x is None:
        return "-"
    return f"{x * scale:.{nd}g}"


def _hz(f):
    for u, m in (("MHz", 1e6), ("kHz", 1e3), ("Hz", 1.0)):
        if f >= m:
            return f"{f / m:.3g} {u}"
    return f"{f:.3g} Hz"


def _t(x):
    for u, m in (("s", 1.0), ("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9)):
        if x >= m:
            return f"{x / m:.4g} {u}"
    return f"{x:.3g} s"


def _load_key(res, cl):
    return spice.fmt(cl)


def rows(results, loads):
    """[(label, {flop: text}, paper key or None, paper scale/format)]."""
    R = []

    def add(label, fn, pkey=None):
        vals = {}
        for n, r in results.items():
            try:
                vals[n] = fn(r)
            except (KeyError, TypeError):
                vals[n] = "-"
        R.append((label, vals, pkey))

    add("cell sign-off (signoff.run_all: DRC, LVS, PEX, sim)",
        lambda r: r["flop"].get("signoff") or "-")
    def tr(r):
        g = r["geometry"]
        if g.get("extracted") is None:
            return str(g["transistors"])
        n = "-" if g["transistors"] is None else str(g["transistors"])
        return n if g["transistors"] == g["extracted"] else f"{n} ({g['extracted']} extracted)"
    add("transistors (schematic)", tr, "tr")
    add("layout area (um^2, GDS boundary)", lambda r: _f(r["geometry"]["area"], 1, 4))
    for i, cl in enumerate(loads):
        k = spice.fmt(cl)
        tag = f"C_L={cl * 1e15:g} fF"
        same = None if i == 0 else '"'
        tm = lambda r, k=k: r["power"]["by_load"][k]["timing"]
        add(f"CLK->Q, Q rising (LH), mean of both clock edges (ns), {tag}",
            lambda r, tm=tm: _f(tm(r)["LH"], 1e9), same or "cq_lh")
        add(f"CLK->Q, Q falling (HL) (ns), {tag}", lambda r, tm=tm: _f(tm(r)["HL"], 1e9),
            same or "cq_hl")
        add(f"CLK->Q mean of all edges (ns), {tag}", lambda r, tm=tm: _f(tm(r)["mean"], 1e9))
        add(f"Q rise time 10-90% (ns), {tag}", lambda r, tm=tm: _f(tm(r)["rise"], 1e9),
            same or "rise")
        add(f"Q fall time 10-90% (ns), {tag}", lambda r, tm=tm: _f(tm(r)["fall"], 1e9),
            same or "fall")
        pc = lambda r, c, k=k: r["power"]["by_load"][k]["cases"][c]["p_total"]
        add(f"power D=0, sa=0 (uW), {tag}", lambda r, pc=pc: _f(pc(r, "d0"), 1e6), same or "d0")
        add(f"power D=1, sa=0 (uW), {tag}", lambda r, pc=pc: _f(pc(r, "d1"), 1e6), same or "d1")
        add(f"power sa=0.5 (uW), {tag}", lambda r, pc=pc: _f(pc(r, "sa05"), 1e6),
            same or "sa05")
        add(f"power sa=1 (uW), {tag}", lambda r, pc=pc: _f(pc(r, "sa1"), 1e6), same or "sa1")
        bl = lambda r, k=k: r["power"]["by_load"][k]
        add(f"glitch 1:1 on sa=0.5 data, total (data path) (uW), {tag}",
            lambda r, pc=pc, bl=bl: f"{_f(pc(r, 'gl05'), 1e6)} ({_f(bl(r)['glitch_datapath'], 1e6)})",
            same or "gl")
        add(f"  glitch excess = glitch total - sa=0.5 total (uW), {tag}",
            lambda r, pc=pc: _f(pc(r, "gl05") - pc(r, "sa05"), 1e6))
        add(f"glitch 1:1 on D=0, total (data path) (uW), {tag}",
            lambda r, pc=pc, bl=bl: f"{_f(pc(r, 'gl0'), 1e6)} ({_f(bl(r)['glitch0_datapath'], 1e6)})"
            if bl(r)["glitch0_datapath"] is not None else "- (quick)")
        add(f"PDP = P(sa=0.5) x mean CLK->Q (fJ), {tag}", lambda r, bl=bl: _f(bl(r)["pdp"], 1e15),
            same or "pdp")
        add(f"Q logic errors in the power benches, {tag}", lambda r, bl=bl: str(bl(r)["q_errors"]))

    def mf(r, kind, what):
        m = r["maxfreq"][kind]
        if m["f_clk"] is None:
            return "fails at lowest"
        v = m[what] / 1e9
        s = f"{v:.3g}"
        if m["above_range"]:
            s = f">= {s}"
        return s
    add("max data rate, shift register Fig. 8 (Gb/s)", lambda r: mf(r, "shift", "data_rate"), "fmax")
    add("  = clock frequency (GHz)", lambda r: mf(r, "shift", "f_clk"))
    add("max data rate, toggle Fig. 7 (Gb/s)", lambda r: mf(r, "toggle", "data_rate"))
    add("  = clock frequency (GHz)", lambda r: mf(r, "toggle", "f_clk"))
    add("  search resolution, shift (clock MHz)",
        lambda r: _f(r["maxfreq"]["shift"]["resolution"], 1e-6, 3))

    def ret(r, corner, floor):
        if not r.get("retention"):
            return "n/a (no dynamic node)"
        x = r["retention"].get(retention.key(corner, floor))
        if x is None:
            return "- (not run)"
        if x.get("error"):
            return "simulator error"
        if x["wrong_at_start"]:
            return "Q wrong right after the edge"
        if x["holds_all"]:
            return f"< {_hz(x['f_min'])} (holds {x['tstop']:g} s)"
        return f"{_hz(x['f_min'])} (hold {_t(x['T_ret'])})"
    last = retention.FLOORS[-1]
    for c, lab in (("ss125", "ss 125 C"), ("tt25", "tt 25 C")):
        add(f"lowest clock that holds data, {lab} 1.8 V (gmin {last[0]:g} S, abstol "
            f"{last[1]:g} A: converged floor)", lambda r, c=c: ret(r, c, last))
    for c, lab in (("ss125", "ss 125 C"), ("tt25", "tt 25 C")):
        add(f"  same at the ngspice defaults (gmin, abstol 1e-12), {lab}",
            lambda r, c=c: ret(r, c, retention.DEFAULT))
    if any(retention.key("ff125", last) in (r.get("retention") or {}) for r in results.values()):
        add("lowest clock that holds data, ff 125 C 1.8 V (leakage worst case), converged floor",
            lambda r: ret(r, "ff125", last))
    return R


def table(results, loads, order):
    cols = [n for n in order if n in results]
    R = rows(results, loads)
    head = ["measurement"] + [results[n]["flop"]["label"] for n in cols] + \
           [f"paper: {p}" for p, _ in PAPER_COLS]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for label, vals, pkey in R:
        pv = []
        for p, _ in PAPER_COLS:
            if pkey is None:
                pv.append("")
            elif pkey == '"':
                pv.append('"')
            else:
                v = PAPER[p][pkey]
                if pkey == "gl":
                    pv.append(f"{v} ({PAPER[p]['gl_dp']})")
                else:
                    pv.append(f"{v:g}")
        out.append("| " + " | ".join([label] + [vals[n] for n in cols] + pv) + " |")
    return "\n".join(out)


def ratio_table(results, loads, order):
    """Each flop / detffs_1 beside the paper's design / its semi-static design."""
    if "detffs_1" not in results:
        return "(detffs_1 not measured: no ratio table)"
    K = spice.fmt(max(loads))
    base = results["detffs_1"]

    def g(r, what):
        try:
            if what == "tr":
                return r["geometry"]["transistors"]
            if what in ("sa05", "sa1", "d0"):
                return r["power"]["by_load"][K]["cases"][what]["p_total"]
            if what == "gl":
                return r["power"]["by_load"][K]["cases"]["gl05"]["p_total"]
            if what == "cq":
                return r["power"]["by_load"][K]["timing"]["mean"]
            if what == "pdp":
                return r["power"]["by_load"][K]["pdp"]
            if what == "fmax":
                return r["maxfreq"]["shift"]["data_rate"]
        except (KeyError, TypeError):
            return None
    pk = {"tr": "tr", "sa05": "sa05", "sa1": "sa1", "d0": "d0", "gl": "gl", "pdp": "pdp",
          "fmax": "fmax", "cq": None}
    cols = [n for n in order if n in results]
    head = ["ratio to detffs_1 (ours) / to the semi-static design (paper)"] + \
           [results[n]["flop"]["label"] for n in cols] + [f"paper: {p}" for p, _ in PAPER_COLS]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    names = dict(tr="transistors", sa05=f"power sa=0.5 ({max(loads) * 1e15:g} fF)",
                 sa1=f"power sa=1 ({max(loads) * 1e15:g} fF)",
                 d0=f"power D=0 sa=0 ({max(loads) * 1e15:g} fF)",
                 gl=f"glitch total ({max(loads) * 1e15:g} fF)",
                 cq=f"mean CLK->Q ({max(loads) * 1e15:g} fF)", pdp=f"PDP ({max(loads) * 1e15:g} fF)",
                 fmax="max data rate (shift register)")
    for w in ["tr", "d0", "sa05", "sa1", "gl", "cq", "pdp", "fmax"]:
        b = g(base, w)
        row = [names[w]]
        for n in cols:
            v = g(results[n], w)
            row.append(f"{v / b:.2f}" if (v is not None and b) else "-")
        for p, _ in PAPER_COLS:
            if w == "cq":
                a = PAPER[p]
                s = PAPER["semi-static (this paper)"]
                row.append(f"{(a['cq_lh'] + a['cq_hl']) / (s['cq_lh'] + s['cq_hl']):.2f}")
            else:
                row.append(f"{PAPER[p][pk[w]] / PAPER['semi-static (this paper)'][pk[w]]:.2f}")
        out.append("| " + " | ".join(row) + " |")
    return "\n".join(out)


def detail(results, loads, order):
    L = []
    cols = [n for n in order if n in results]
    L.append("### Clock-to-Q by clock edge and Q direction (ns), and supply split at sa=0.5 (uW)\n")
    L.append("| flop | C_L | rise CLK, Q LH | rise CLK, Q HL | fall CLK, Q LH | fall CLK, Q HL | "
             "edges | sa=0.5 flop / ID / IC | D=0 flop / ID / IC |")
    L.append("|---|---|---|---|---|---|---|---|---|")
    for n in cols:
        r = results[n]
        for cl in loads:
            b = r["power"]["by_load"][spice.fmt(cl)]
            t = b["timing"]
            c, d = b["cases"]["sa05"], b["cases"]["d0"]
            L.append(f"| {r['flop']['label']} | {cl * 1e15:g} fF | " + " | ".join(
                _f(t[k], 1e9) for k in ("clk_rise_LH", "clk_rise_HL", "clk_fall_LH", "clk_fall_HL"))
                + f" | {t['n']} | {_f(c['p_ff'], 1e6)} / {_f(c['p_id'], 1e6)} / {_f(c['p_ic'], 1e6)}"
                + f" | {_f(d['p_ff'], 1e6)} / {_f(d['p_id'], 1e6)} / {_f(d['p_ic'], 1e6)} |")
    L.append("")
    L.append("### Internal latch node sequences (sampled at every triggering edge, 0/1 vs VDD/2)\n")
    L.append("| flop | bench | clock | sequences |")
    L.append("|---|---|---|---|")
    for n in cols:
        r = results[n]
        for kind in ("toggle", "shift"):
            s = r["maxfreq"][kind]["seqs"]
            if not s:
                continue
            seq = "; ".join(f"{k} `{v}`" for k, v in s["seqs"].items())
            L.append(f"| {r['flop']['label']} | {kind} | {s['f'] / 1e6:g} MHz | {seq} |")
    L.append("")
    L.append("### Max-frequency search runs (clock GHz: pass/FAIL)\n")
    for n in cols:
        r = results[n]
        for kind in ("shift", "toggle"):
            runs = sorted(r["maxfreq"][kind]["runs"], key=lambda x: x["f"])
            L.append(f"- {r['flop']['label']} {kind}: " + ", ".join(
                f"{x['f'] / 1e9:.3f} {'pass' if x['ok'] else 'FAIL'}" for x in runs))
    L.append("")
    ret = [n for n in cols if results[n].get("retention")]
    if ret:
        L.append("### Retention vs corner and simulator floor (T_ret = shortest hold of the "
                 "four copies; f_min = 1/(2 T_ret))\n")
        L.append("| flop | corner | gmin (S) | abstol (A) | T_ret | f_min (clock) | "
                 "T_ret per run (max step) | copies: held bit, clock edge: T |")
        L.append("|---|---|---|---|---|---|---|---|")
        for n in ret:
            for key, x in results[n]["retention"].items():
                if x.get("error"):
                    res, fm = f"error: {x['error'][:80]}", "-"
                elif x["wrong_at_start"]:
                    res, fm = "Q wrong after the edge", "-"
                elif x["holds_all"]:
                    res, fm = f"> {_t(x['tstop'])}", f"< {_hz(x['f_min'])}"
                else:
                    res, fm = _t(x["T_ret"]), _hz(x["f_min"])
                steps = ", ".join((_t(z["T_ret"]) if z["T_ret"] else "-") + f" ({_t(z['max_step'])})"
                                  for z in x.get("steps", []))
                cps = ", ".join(f"{c['bit']} {'rise' if c['clk_rises'] else 'fall'}: "
                                + (_t(c["T"]) if c["T"] else "holds")
                                for c in (x.get("copies") or []))
                L.append(f"| {results[n]['flop']['label']} | {x['corner']} | {x['gmin']:g} | "
                         f"{x['abstol']:g} | {res} | {fm} | {steps} | {cps} |")
    return "\n".join(L)


ORDER = ["detffs_1", "detffm_1", "detffp_1", "dff_1", "dfxtp_1"]


def _toggle_vs_shift(r, sh, tg, loads, const):
    """Sentence comparing the two max-rate benches, from their numbers."""
    res = max(x for x in (sh["resolution"], tg["resolution"], 0.0) if x is not None) * 2
    d = tg["data_rate"] - sh["data_rate"]
    if abs(d) <= res:
        s = (f"The two rates are equal within the search resolution ({res / 1e6:.3g} Mb/s): ")
    elif d > 0:
        return ("The toggle bench gives the higher rate, as the paper argues." if const else
                "The toggle bench gives the higher rate, although this single-latch flop's "
                "latch follows every bit in both benches (latch-node table above), so the paper's "
                "constant-latch argument does not explain the difference here.")
    else:
        s = "Here the toggle bench gives the lower rate: "
    gap = 1 / sh["data_rate"]
    try:
        cq = r["power"]["by_load"][spice.fmt(min(loads))]["timing"]["mean"]
        cqs = f"mean CLK->Q {cq * 1e12:.0f} ps at {min(loads) * 1e15:g} fF"
    except (KeyError, TypeError):
        cqs = "CLK->Q"
    return (s + f"at the shift-register limit one edge gap is {gap * 1e12:.0f} ps against a {cqs}, "
            "which suggests both benches are bounded by the flop's CLK->Q plus the path back into D, not by "
            "a latch that must flip; the paper's argument shows in the latch sequences, not in "
            "the number.")


def observations(results, loads):
    """Bullet points computed from the numbers (no pass marks)."""
    L = []
    K = spice.fmt(max(loads))
    for n in sorted(results, key=lambda n: ORDER.index(n) if n in ORDER else len(ORDER)):
        r = results[n]
        lab = r["flop"]["label"]
        mf = r.get("maxfreq") or {}
        sh, tg = mf.get("shift"), mf.get("toggle")
        if r["flop"]["edge"] == "both" and sh and tg and sh["data_rate"] and tg["data_rate"]:
            ratio = tg["data_rate"] / sh["data_rate"]
            seq = (tg.get("seqs") or {}).get("seqs", {})
            const = [k for k, v in seq.items() if k.startswith("FF") and len(set(v)) == 1]
            moving = [k for k, v in ((sh.get("seqs") or {}).get("seqs", {})).items()
                      if k.startswith("FF") and len(set(v)) > 1]
            L.append(f"- {lab}: toggle bench {tg['data_rate'] / 1e9:.3g} Gb/s vs shift register "
                     f"{sh['data_rate'] / 1e9:.3g} Gb/s (toggle/shift {ratio:.2f}). "
                     + (f"In the toggle bench the latch nodes {', '.join(const)} sample a constant "
                        f"value; in the shift register {', '.join(moving)} alternate. "
                        if const else "")
                     + _toggle_vs_shift(r, sh, tg, loads, bool(const)))
        ret = r.get("retention")
        if ret:
            fl = retention.FLOORS
            for c in ("ss125", "tt25"):
                xs = [ret.get(retention.key(c, f)) for f in fl]
                d, z, prev = xs[0], xs[-1], xs[-2]
                if not d or not z or not prev or not all(x["T_ret"] for x in (d, z, prev)):
                    continue
                conv = abs(z["T_ret"] / prev["T_ret"] - 1)
                st = z.get("steps") or []
                stp = (abs(st[-1]["T_ret"] / st[-2]["T_ret"] - 1)
                       if len(st) > 1 and st[-1]["T_ret"] and st[-2]["T_ret"] else None)
                L.append(f"- {lab} retention at {c}: T_ret {_t(d['T_ret'])} at the ngspice defaults "
                         f"(gmin, abstol 1e-12), {_t(z['T_ret'])} at gmin {fl[-1][0]:g} S / abstol "
                         f"{fl[-1][1]:g} A (x{z['T_ret'] / d['T_ret']:.3g}); the last two floors "
                         f"differ by {conv * 100:.1f}%"
                         + (f", the last two time steps by {stp * 100:.1f}%" if stp is not None else "")
                         + ". " + ("The default-floor value is mostly the simulator's (gmin and abstol "
                                   "are the size of the leakage): quote the converged one."
                                   if z["T_ret"] / d["T_ret"] > 1.5 else
                                   "Device leakage dominates at this corner."))
        try:
            c = r["power"]["by_load"][K]["cases"]
            L.append(f"- {lab}: at sa=0.5 ({max(loads) * 1e15:g} fF) the D driver ID takes "
                     f"{c['sa05']['p_id'] * 1e6:.2f} uW and the clock driver IC "
                     f"{c['sa05']['p_ic'] * 1e6:.2f} uW of {c['sa05']['p_total'] * 1e6:.3g} uW; "
                     f"clock-only power (D=0) {c['d0']['p_total'] * 1e6:.3g} uW.")
        except (KeyError, TypeError):
            pass
    return "\n".join(L) or "- (no results)"


def write(path, out):
    meta, results = out["meta"], out["results"]
    order = sorted(meta["flops"], key=lambda n: (ORDER.index(n) if n in ORDER else len(ORDER)))
    loads = meta["loads"]
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    missing = "\n".join(f"- `{n}`: {e}" for n, e in meta["missing"].items()) or "- none"
    runs = meta.get("runs") or [dict(parts=["power", "maxfreq", "retention"],
                                     wall=meta["wall_seconds"], cpu=meta.get("cpu_seconds"),
                                     jobs=meta["jobs"], load_avg=meta["load_avg"],
                                     flops=list(results))]
    times = "\n".join(
        f"- {'+'.join(r['parts'])} for {' '.join(r['flops'])}: wall {r['wall']:.0f} s, ngspice CPU "
        f"{(r['cpu'] or 0):.0f} s, {r['jobs']} jobs, load average {(r['load_avg'] or 0):.0f}"
        + (" (every deck reused: results re-read, report and plots rewritten)" if not r["cpu"] else "")
        for r in runs)
    text = TEMPLATE.format(
        date=time.strftime("%Y-%m-%d"), mode="quick" if meta["quick"] else "full",
        flops=" ".join(order), rate=meta["rate"] / 1e6, clk_det=meta["rate"] / 2e6,
        clk_et=meta["rate"] / 1e6, loads=", ".join(f"{c * 1e15:g} fF" for c in loads),
        table=table(results, loads, order), ratio=ratio_table(results, loads, order),
        detail=detail(results, loads, order), missing=missing, wall=meta["wall_seconds"],
        jobs=meta["jobs"], cpus=meta["cpus"], load=meta["load_avg"] or 0, times=times,
        glitch_w=power.GLITCH_W * 1e12, mf_lo=maxfreq.F_LO / 1e6, mf_hi=maxfreq.F_HI / 1e9,
        mf=maxfreq.params(meta["quick"]), rt=retention.params(meta["quick"]),
        settle=retention.SETTLE + 1, settle1=retention.SETTLE + 2, t_stop=retention.T_STOP, steps=retention.STEPS,
        refine=len(retention.params(meta["quick"])["refine"]),
        floors=", ".join(f"{g:g}/{a:g}" for g, a in retention.params(meta["quick"])["floors"]),
        pw=power.params(meta["quick"]), tmax_ps=power.params(meta["quick"])["tmax"] * 1e12,
        extra=EXTRA, obs=observations(results, loads))
    with open(path, "w") as f:
        f.write(text)


TEMPLATE = """# DETFF study: the reference paper's measurements in SKY130

Generated by `python3 -m study.run {flops}` ({mode} mode) on {date}.
Reference: `../shared/reference/000_5ff60e062e4848f3.txt` (section 4, Table 1; 0.24 um, 2.5 V,
clock 100 MHz, PSPICE).  Here: SKY130 `tt` models (`combined/sky130.lib.spice tt`), 25 C,
1.8 V, ngspice 45, every flop and every driver inverter simulated on its Magic R+C netlist.
The paper's numbers are shown beside ours for comparison only - different process, supply,
device sizes, simulator and (for its ref [6]/[7] circuits) different circuits; nothing is pass-marked.

## Results

Data rate {rate:g} Mb/s: DETFFs clocked at {clk_det:g} MHz (the paper's 100 MHz), edge-triggered
flops at {clk_et:g} MHz (same data rate).  Loads on Q: {loads} (the paper's text says 100 fF,
its Fig. 6 caption says 20 fF; both are run).  Power = flop + ID + IC supplies.  The paper's
columns hold the same value for both loads (`"` = as above): it does not say which load Table 1 used.

{table}

Paper columns and our cells: semi-static = its Fig. 5(a), our `detffs_1` (16 T, transmission-gate
variant - the 15 T original fails in SKY130, see `cells/detffs_1/NOTES.md`); ref [6] = the parallel
two-latch DETFF, our `detffm_1`; ref [7] = the single-latch pulsed DETFF, our `detffp_1`.
`dff_1` and `sky130_fd_sc_hd__dfxtp_1` are rising-edge flops (no paper column).  A column
labelled "(CDL)" is a cell without a layout yet, simulated from its hand CDL (no parasitics:
FLOW_NOTES saw kit cells 25-40% faster at schematic level) - not comparable with the R+C columns
for timing; rerun it when the GDS exists.

### Ratios (removes most of the process / supply difference)

{ratio}

{detail}

### Observations (computed from the numbers above)

{obs}

## Method

1. **Bench** (paper Fig. 6): ideal PWL sources (100 ps ramps) drive two `sky130_cl7__inv_1`
   (R+C), ID -> D and IC -> CLK, each on its own supply; the flop on a third supply; C_L on Q.
   Power = average of the three supplies' power over {pw[meas]} triggering edges (a whole
   number of stimulus periods) after {pw[warm]} warm-up edges (simulator maximum step {tmax_ps:g} ps).  Each case also checks Q = the
   sampled bit just before the next edge (row "Q logic errors").
2. **Activities**: bits per triggering edge D=0; D=1; 0,0,1,1 (sa=0.5); 0,1 (sa=1).  D
   changes half-way between triggering edges.
3. **Glitch** 1:1: one full-swing pulse ({glitch_w:g} ps flat at the ideal source, through ID)
   to the opposite value a quarter gap before every triggering edge, on the sa=0.5 data (the
   Table 1 row) and on D=0.  "data path" = glitch total - clock-only total (D=0, sa=0): the
   paper does not define its bracketed data-path value; this difference reproduces its static
   columns to within a few uW (semi-static 21.0 - 9.4 = 11.6 vs 10.6; ref [6] 18.0 vs 17.8).
   The ID supply power alone is in `build/study/results.json`.
4. **Timing**: from the sa=1 cases 0,1,0,1 and 1,0,1,0 (together a DETFF shows Q LH and HL at
   both clock edges): CLK pin 50% to Q 50%; LH / HL rows are means over both clock edges; mean =
   mean of all measured edges; Q rise/fall 10-90%.
5. **PDP** = power at sa=0.5 x mean CLK->Q (the paper's definition).  Note the paper's own PDP row
   is not always P x mean delay: semi-static 21.0 x 0.30 = 6.30 (matches), ref [6] 24.0 x 0.285 =
   6.84 but it lists 7.68 (= 24.0 x 0.32), ref [7] 46.4 x 0.295 = 13.69 vs 13.92.
6. **Max data rate**: shift register of two flops (FF2.D = FF1.Q, FF1.D = not FF2.Q through an
   inv_1: FF1's input runs 1,0,0,1,1,..., paper Fig. 8) and the toggle bench (D = not Q, Fig. 7).
   Own IC inverter per flop from one ideal clock, no other load.  Pass = the whole sequence right
   at every triggering edge after 4 slow settling edges ({mf[n]} edges checked).  Search: parallel
   bisection (k-section) on the clock frequency, {mf[rounds]} round(s) of {mf[grid]} frequencies,
   first round geometric {mf_lo:g} MHz - {mf_hi:g} GHz; the result is the highest frequency below
   which every simulated one passed.  Data rate = 2 x clock for DETFFs.  The latch-node table shows
   why the toggle bench is not enough for a two-latch DETFF: in it each latch samples a constant
   value (e.g. `detffs_1` g1 `111...`, g2 `000...`), so its max rate is that of an output mux, not of
   the latches; in the shift register both latches alternate.  (The single-latch pulsed `detffp_1`
   has one latch node X, which follows every bit in both benches.)  The paper's "Max freq. (GHz)" is not
   said to be clock or data rate; it is set against our data rate.
7. **Retention** (dynamic nodes only): Fig. 6 bench with 5 fF on Q; {settle} or {settle1} fast edges (2 ns
   apart) write alternating bits, the last one b; 0.5 ns later D takes the opposite value and the
   clock stops, so the node holding b leaks toward the wrong value through the off pass gate.  Four
   copies per deck: b = 0 and 1, last edge rising and falling (each dynamic node, both
   polarities).  T_ret = shortest time from the last edge to Q leaving b by 10% of VDD;
   f_min = 1/(2 T_ret) (one clock phase must hold).  ss is the kit's ss corner at 125 C and 1.8 V
   (the issue names no supply).  Simulator floor: ngspice puts gmin across every junction and
   accepts a Newton step when node currents are off by less than abstol; with the defaults
   (1e-12 S, 1e-12 A) both are the size of the leakage measured.  Each corner is run at gmin/abstol
   {floors}; the main table quotes the last, the detail table shows the sweep (abstol 1e-18 A does
   not converge at t = 0).  Time step: first run {t_stop:g} s long (maximum step 1/{steps} of it),
   then {refine} refining run(s) cut to 2 T_ret, maximum steps 2 T_ret/{steps} and 5x finer; the
   last is reported, the earlier ones are listed.  `ff125` (ff, 125 C, 1.8 V), the leakage worst
   case, is added with `--only retention --ret-corners ff125 --merge`.
8. **Transistors** counted in the schematic (our CDL, the kit's spice netlist for dfxtp_1; the
   extracted count in brackets where a device is drawn as several fingers); **area** from the GDS
   boundary (235/4 ours, 236/0 kit).

{extra}

## How to run

    make study          # = .venv/bin/python -m study.run --jobs $(nproc) --reuse detffs_1 detffm_1 detffp_1 dff_1 dfxtp_1
                        #   full run: results, waveform PNGs and this report
    make study-quick    # = study.run --quick --jobs 2 --loads 20 detffs_1 dfxtp_1, then study.check
                        #   (the CI version; tests/test_study.py runs it under `make test`)
    .venv/bin/python -m study.check build/study/results.json    # physical checks of a results file

Options: `--jobs N` (parallel ngspice processes), `--loads 100,20` (fF), `--rate 200` (Mb/s),
`--reuse` (a deck whose text and included netlists are unchanged is not simulated again: its
stored data is re-read), `--only power,maxfreq,retention` and `--merge` (re-run some parts or
flops, keep the rest of `results.json`), `--allow-cdl` (simulate a cell without layout from its
CDL, labelled CDL), `--report FILE`, `--no-plots`.  Output (not committed):
`build/study/results.json`, decks, logs and the netlist copies they include in
`build/study/runs/`, the kit's extraction in `build/study/kit/`.
**Plots** are made by every run (not by re-rendering the report): `make study` (with `--reuse`
it re-reads the stored simulations, so plots of an existing run come back in minutes) writes
`build/study/<flop>_timing.png` (sa=1 bench, smallest load: CLK, D, Q and latch nodes),
`<flop>_toggle.png`, `<flop>_shift.png` (CLK, Q and latch nodes in the two max-frequency
benches at the lowest searched clock), `<flop>_retention_<corner>.png` (Q and the dynamic nodes
of the four retention copies, tightest simulator floor); `--quick` writes the same names with
`_quick`.  Cells without a GDS are not measured (listed below) - rerun when their layout exists.

## Not measured in this run

{missing}

## Run time

Runs that made these results ({cpus} CPUs; the machine was shared with other jobs - the 1-min
load average is given, wall times vary with it; ngspice CPU is summed over the parallel jobs):
{times}
"""

EXTRA = """## Notes on the comparison

- Supply and process: 1.8 V / 130 nm vs 2.5 V / 240 nm; C V^2 f alone makes our powers about half
  the paper's at the same capacitance.  Use the ratio table to compare designs.
- Our cells are not the paper's circuits device for device: `detffs_1` uses transmission gates and a
  clock inverter and drops the latch on node A (16 T vs 15 T); the paper's single-device passes do
  not work at 1.8 V in SKY130 (`cells/detffs_1/paper_original.sp`).  Its storage is dynamic (g1/g2)
  for a clock phase, as in the paper's circuit - hence measurement 7.
- The load of 100 fF is large for minimum output inverters: CLK->Q and Q slopes at 100 fF are
  dominated by the output stage, not by the latch; 20 fF is closer to the paper's timing numbers.
"""


# ------------------------------------------------------------------ plots
def plots(res, quick):
    name = res["flop"]["name"]
    suf = "_quick" if quick else ""
    out = []
    vdd = spice.CORNERS["tt25"]["vdd"]
    w = (res.get("power") or {}).get("wave")
    if w:
        e = w["edges"]
        t0, t1 = e[max(0, len(e) - 7)] - 1e-9, e[-1] + 1e-9
        tr = [("CLK", w["t"], w["clk"], 0, vdd), ("D", w["t"], w["d"], 0, vdd),
              ("Q", w["t"], w["q"], 0, vdd)]
        tr += [(n, w["t"], y, -0.2, vdd + 0.4) for n, y in w["nodes"].items()]
        p = os.path.join(spice.OUT, f"{name}_timing{suf}.png")
        plot.strips(p, f"{res['flop']['label']} SA=1 C_L={w['load'] * 1e15:g}FF TT 25C 1.8V",
                    tr, t0, t1)
        out.append(p)
    for kind in ("toggle", "shift"):
        w = ((res.get("maxfreq") or {}).get(kind) or {}).get("wave")
        if not w:
            continue
        e = w["edges"]
        t0, t1 = e[maxfreq.WARM], e[-1]
        tr = [("CLK", w["t"], w["clk"], 0, vdd)] if w.get("clk") else []
        tr += [(q.split("_")[-1].rstrip(")").upper(), w["t"], y, 0, vdd) for q, y in w["q"].items()]
        tr += [(n, w["t"], y, -0.2, vdd + 0.4) for n, y in w["nodes"].items()]
        p = os.path.join(spice.OUT, f"{name}_{kind}{suf}.png")
        plot.strips(p, f"{res['flop']['label']} {kind.upper()} BENCH CLK {w['f'] / 1e6:g}MHZ",
                    tr, t0, t1)
        out.append(p)
    ret = res.get("retention") or {}
    for c in ("ss125", "tt25"):
        x = next((ret.get(retention.key(c, f)) for f in reversed(retention.params(quick)["floors"])
                  if (ret.get(retention.key(c, f)) or {}).get("wave")), None)
        if not x:
            continue
        w = x["wave"]
        unit, un = (1e-3, "MS") if w["tstop"] >= 2e-3 else (1e-6, "US")
        tr = [(f"Q {k}", w["t"], y, 0, vdd) for k, y in w["q"].items()]
        tr += [(k, w["t"], y, -0.2, vdd + 0.4) for k, y in w["nodes"].items()]
        p = os.path.join(spice.OUT, f"{name}_retention_{c}{suf}.png")
        plot.strips(p, f"{res['flop']['label']} RETENTION {c.upper()} GMIN {x['gmin']:g} "
                    f"ABSTOL {x['abstol']:g}", tr, 0.0, w["tstop"], t_unit=unit, unit_name=un)
        out.append(p)
    return out


if __name__ == "__main__":
    # re-render a report from a results file:
    #   python3 -m study.report build/study/results.json reports/detff_study.md
    import json
    import sys
    with open(sys.argv[1]) as f:
        write(sys.argv[2], json.load(f))
