"""Markdown report: our cells and the hd cells side by side, ratio = ours / hd.

Aggregation (the same for both libraries):
  arc delay   : worst (max) over the sensitizing side-input states and input
                directions that give this output direction
  arc energy  : mean E_total over the same runs (a window in which one input
                edge switches two outputs, e.g. A -> SUM and COUT of fa_1,
                counts the whole cell energy for each of the two arcs)
  cell rows   : leakage = mean over all input states; mean delay / energy =
                mean over every measured output transition
  area        : cell boundary (ours: GDS boundary; hd: LEF SIZE)
"""
import os
import re

import numpy as np

from compare import config

ARROW = {True: "rise", False: "fall"}


def ours_area(short):
    from views.gdsutil import CellGeom
    full = config.OURS_PREFIX + short
    w, h = CellGeom(os.path.join("build", "gds", f"{full}.gds"), full).boundary()
    return w * h


def hd_area(short):
    text = open(config.HD_LEF).read()
    m = re.search(rf"MACRO {config.HD_PREFIX}{short}\s(.*?)END {config.HD_PREFIX}{short}\s", text, re.S)
    s = m and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1))
    if not s:
        raise ValueError(f"{config.HD_LEF}: no SIZE for {short}")
    return float(s.group(1)) * float(s.group(2))


def area(lib, short):
    try:
        return ours_area(short) if lib == "ours" else hd_area(short)
    except (OSError, ValueError):
        return None


def measures(res, lib, cell, corner):
    out = []
    for k, v in res.items():
        if k[0] == "comb" and k[1:4] == (lib, cell, corner):
            out += v
    return out


def arc_table(ms):
    """{(inp, out, out_rise): (worst delay, mean E_total, n runs, mean slew)}"""
    g = {}
    for m in ms:
        g.setdefault((m["inp"], m["out"], m["out_rise"]), []).append(m)
    return {k: (max(x["delay"] for x in v), float(np.mean([x["e_total"] for x in v])), len(v),
                float(np.mean([x["slew"] for x in v]))) for k, v in g.items()}


def f(x, scale, nd=1):
    if isinstance(x, int) and not isinstance(x, bool):
        return str(x)
    return "-" if x is None else f"{x * scale:.{nd}f}"


def ratio(a, b):
    if a is None or b is None or b == 0:
        return "-"
    return f"{a / b:.2f}"


def cell_summary(res, lib, cell, corner):
    ms = measures(res, lib, cell, corner)
    lk = res.get(("leak", lib, cell, corner))
    if not ms:
        return None
    return dict(area=area(lib, cell), leak=float(np.mean(list(lk.values()))) if lk else None,
                worst=max(m["delay"] for m in ms), mean=float(np.mean([m["delay"] for m in ms])),
                e_tot=float(np.mean([m["e_total"] for m in ms])),
                e_int=float(np.mean([m["e_int"] for m in ms])),
                slew=float(np.mean([m["slew"] for m in ms])))


def flop_summary(res, lib, cell, corner):
    r = {t: res.get(("flop", lib, cell, corner, t)) for t in ("rand", "zero", "one")}
    if any(v is None for v in r.values()):
        return None
    lk = res.get(("fleak", lib, cell, corner))
    d = r["rand"]["delays"]
    allq = [x for v in d.values() for x in v]

    def worst(keys):
        v = [x for k in keys for x in d.get(k, [])]
        return max(v) if v else None
    const = lambda k: (r["zero"][k] + r["one"][k]) / 2  # noqa: E731
    rd = r["rand"]
    return {
        "clock frequency (MHz)": (1 / config.BIT_T / (2 if config.flop_edges(cell) == "both" else 1)) * 1e-6,
        "CLK rise -> Q rise, worst (ps)": worst(["ck_rise_q_rise"]) and worst(["ck_rise_q_rise"]) * 1e12,
        "CLK rise -> Q fall, worst (ps)": worst(["ck_rise_q_fall"]) and worst(["ck_rise_q_fall"]) * 1e12,
        "CLK fall -> Q rise, worst (ps)": worst(["ck_fall_q_rise"]) and worst(["ck_fall_q_rise"]) * 1e12,
        "CLK fall -> Q fall, worst (ps)": worst(["ck_fall_q_fall"]) and worst(["ck_fall_q_fall"]) * 1e12,
        "CLK -> Q, mean over all transitions (ps)": float(np.mean(allq)) * 1e12 if allq else None,
        "E flop supply per bit, random D (fJ)": rd["e_dut"] * 1e15,
        "E flop supply per Q transition, random D (fJ)": rd["e_per_qtr"] and rd["e_per_qtr"] * 1e15,
        "E flop internal per bit, random D (fJ)": rd["e_int"] * 1e15,
        "E clock driver per bit, random D (fJ)": rd["e_clk"] * 1e15,
        "E D driver per bit, random D (fJ)": rd["e_d"] * 1e15,
        "E flop + clock + D drivers per bit, random D (fJ)": (rd["e_dut"] + rd["e_clk"] + rd["e_d"]) * 1e15,
        "E flop supply per bit, D constant (fJ)": const("e_dut") * 1e15,
        "E clock driver per bit, D constant (fJ)": const("e_clk") * 1e15,
        "leakage, mean of 8 states (pW)": float(np.mean([v[0] for v in lk.values()])) * 1e12 if lk else None,
        "states with Q held to the end of the hold (of 8)": sum(v[1] for v in lk.values()) if lk else None,
        "area (um^2)": area(lib, cell),
    }


def write(res, missing, errors, corners, comb, flop, secs, cmd, stats=None, where=""):
    L = ["# sky130_cl7 against sky130_fd_sc_hd (Magic R+C, one ngspice bench)", "",
         f"Regenerate: `{cmd}` (a deck whose text and netlists are unchanged since its last "
         f"successful run is read back; `--fresh` reruns all). This report: {secs:.0f} s"
         + (f" ({where})" if where else "")
         + (f", {stats['run']} decks run, {stats['reused']} read back" if stats else "")
         + "; decks, logs and waveforms in build/compare/, kit netlists in build/compare/hd/.", "",
         "## Method", "",
         "* **Extraction.** Ours: `python -m signoff.pex <cell>` (re-run when the netlist is older "
         "than the GDS). hd: the same Magic Tcl text (`signoff.pex.TCL`: extract all, extresist "
         "tolerance 10, ext2spice lvs, cthresh 0, extresist on) run on "
         "`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds` with the hd cell as "
         "top, into build/compare/hd/.",
         "* **Driver.** Every input pin is driven by the R+C netlist of the *same library's* inv_1 "
         f"(fed by an ideal source with a {config.SRC_RAMP * 1e12:.0f} ps 0-100 % ramp). Why: each "
         "library is measured as it would sit in a chain of its own cells, so a larger input "
         "capacitance or a weaker inv_1 shows up in the numbers instead of being hidden by an "
         "ideal source. Consequence: the input slew at the pin differs between the libraries "
         "(listed as `pin slew`); delays are measured from the cell's input pin, not from the "
         "source.",
         f"* **Load.** Each output drives {config.FANOUT} inv_1 inputs of the same library "
         "(R+C netlists), through a 0 V ammeter.",
         "* **Supplies.** Cell, drivers, clock driver and loads have separate VDD sources; "
         "energy is the cell's own supply only unless a row says otherwise.",
         "* **Delay**: input pin 50 % -> output pin 50 %; per arc the worst over all sensitizing "
         "side-input states (and, for non-unate arcs, both input directions).",
         "* **Energy** (`E_total`): VDD x charge drawn from the cell supply over the window of "
         f"one input edge ({', '.join(f'{c} {config.T_WIN[c] * 1e9:.0f} ns' for c in corners)}); "
         "on an output rise it includes the charge put on the load. `E_int` = E_total - VDD x "
         "charge passed into the load (internal energy). Per arc: mean over the sensitizing "
         "states. A window in which one input edge switches two outputs (ha/fa) is counted for "
         "both arcs. An output fall can show a small negative E_total (charge coupled back into "
         "VDD through the gate-drain capacitances); the per-cell mean is over rise and fall.",
         "* **Leakage**: VDD x DC current of the cell supply (`op`), mean over all input states "
         "(flops: static holds, see the flop section).",
         "* **Area**: cell boundary (ours: GDS boundary, row 2.38 um; hd: LEF SIZE, row 2.72 um).",
         "* Corners: tt = `.lib sky130.lib.spice tt`, 25 C, 1.8 V; ss = `ss`, 100 C, 1.6 V.",
         "* **Runs.** One ngspice process per library, cell and corner (`.option klu`): it loads "
         "the models once and runs the leakage `op`s and every transient of that cell from its "
         ".control block, re-programming the input sources with `alter` between analyses.",
         "* ratio = ours / hd (below 1: ours smaller, faster or cheaper). No pass marks.", ""]
    if missing or errors:
        L += ["## Missing or failed", ""]
        for c, why in sorted(missing.items()):
            L.append(f"* **{c}: missing** ({why}); compared once its GDS exists "
                     "(rerun the command).")
        for e in errors:
            L.append(f"* **error**: {e}")
        L.append("")
    pairs = [(h, o) for h, o in config.COMB_PAIRS if o in comb]
    for corner in corners:
        cc = config.CORNERS[corner]
        L += [f"## Combinational cells, {corner} ({cc['temp']:.0f} C, {cc['vdd']} V)", "",
              "| cell | area um^2 ours / hd / ratio | leakage pW ours / hd / ratio | worst delay ps "
              "ours / hd / ratio | mean delay ps ours / hd / ratio | mean E_total fJ ours / hd / "
              "ratio | mean E_int fJ ours / hd / ratio | mean pin slew ps ours / hd |",
              "|---|---|---|---|---|---|---|---|"]
        for h, o in pairs:
            so, sh = cell_summary(res, "ours", o, corner), cell_summary(res, "hd", h, corner)
            if so is None or sh is None:
                L.append(f"| {o} | " + " | ".join(["missing" if o in missing else "failed"] * 7) + " |")
                continue
            row = [o]
            for k, sc, nd in (("area", 1, 3), ("leak", 1e12, 1), ("worst", 1e12, 1),
                              ("mean", 1e12, 1), ("e_tot", 1e15, 2), ("e_int", 1e15, 2)):
                row.append(f"{f(so[k], sc, nd)} / {f(sh[k], sc, nd)} / {ratio(so[k], sh[k])}")
            row.append(f"{f(so['slew'], 1e12)} / {f(sh['slew'], 1e12)}")
            L.append("| " + " | ".join(row) + " |")
        L += ["", f"### Arcs, {corner}", "",
              "| cell | arc | out | runs | delay ps ours | delay ps hd | ratio | E_total fJ ours | "
              "E_total fJ hd | ratio |", "|---|---|---|---|---|---|---|---|---|---|"]
        for h, o in pairs:
            ao = arc_table(measures(res, "ours", o, corner))
            ah = arc_table(measures(res, "hd", h, corner))
            for k in sorted(set(ao) | set(ah), key=lambda k: (k[0], k[1], not k[2])):
                a, b = ao.get(k), ah.get(k)
                L.append(f"| {o} | {k[0]} -> {k[1]} | {ARROW[k[2]]} | "
                         f"{a[2] if a else '-'} / {b[2] if b else '-'} | "
                         f"{f(a and a[0], 1e12)} | {f(b and b[0], 1e12)} | "
                         f"{ratio(a and a[0], b and b[0])} | {f(a and a[1], 1e15, 2)} | "
                         f"{f(b and b[1], 1e15, 2)} | {ratio(a and a[1], b and b[1])} |")
        L.append("")
        if flop:
            L += [f"## Flip-flops at equal data rate, {corner}", "",
                  f"One data bit per {config.BIT_T * 1e9:.0f} ns: the double-edge detffs_1 is "
                  f"clocked at {0.5e-6 / config.BIT_T:.0f} MHz, the single-edge dfxtp_1 and dff_1 "
                  f"at {1e-6 / config.BIT_T:.0f} MHz. D changes half a bit after each active edge; "
                  f"random D = {len(config.BITS)} fixed bits "
                  f"({sum(1 for a, b in zip(config.BITS, config.BITS[1:]) if a != b)} changes), "
                  f"energy over the last {len(config.BITS) - config.WARM_BITS} bits; D constant = "
                  f"mean of all-0 and all-1 runs of {config.CONST_BITS} bits (energy over the last "
                  f"{config.CONST_BITS - config.WARM_BITS}). Every bit is checked on Q. Clock and D drivers "
                  "are the library's inv_1 on their own supplies (their energy includes charging "
                  "the flop's pins). Leakage: Q written, then CLK and D set to each of the 8 "
                  f"(Q, CLK, D) states and held {config.LEAK_HOLD * 1e9:.0f} ns, mean current "
                  "over the last 1 ns (the run fails unless it agrees with the ns before within "
                  f"{config.LEAK_SETTLE[0] * 100:.0f} % + {config.LEAK_SETTLE[1] * 1e12:.0f} pW); "
                  "the number of states in which Q still held its value at the end is listed.", ""]
            hs = flop_summary(res, "hd", config.FLOP_HD, corner)
            os_ = {c: flop_summary(res, "ours", c, corner) for c in flop}
            head = "| metric | hd dfxtp_1 |" + "".join(f" {c} | ratio |" for c in flop)
            L += [head, "|---|---|" + "---|---|" * len(flop)]
            keys = list((hs or next((v for v in os_.values() if v), None) or {}).keys())
            for k in keys:
                row = f"| {k} | {f(hs and hs[k], 1, 2)} |"
                for c in flop:
                    s = os_[c]
                    if s is None:
                        row += (" missing | - |" if c in missing else " failed | - |")
                    else:
                        row += f" {f(s[k], 1, 2)} | {ratio(s[k], hs and hs[k]) if ('frequency' not in k and 'states' not in k) else '-'} |"
                L.append(row)
            L.append("")
    return "\n".join(L) + "\n"
