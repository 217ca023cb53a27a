"""ngspice functional check of a cell's R+C netlist at tt, ss and ff.

Corners (tech/corners.py): tt (25 C, VDD 1.8 V), ss (100 C, VDD 1.6 V) and
ff (-40 C, VDD 1.95 V), models from
`.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt|ss|ff`
(trimmed to the netlist's devices, signoff.common.models_line).
  logic : every input combination in turn (PWL, 100 ps edges, 2 ns per
          vector), outputs loaded with 5 fF; each output is measured 50 ps
          before the end of each vector and must be within 10% of VDD of
          the rail given by cells/library.py truth().
  tiehi / tielo : DC operating point with a 10 uA load (sourced from HI to
          ground / sunk from VDD into LO); the output must be within 5% of
          VDD of its rail.  Also fails if the netlist has no MOS device.
  fill  : the netlist must hold no devices (no simulation).
  decap : small-signal AC at 1 MHz on VPWR-VGND (VPWR at VDD), C reported;
          fails without MOS devices or with C <= 0.  DC leakage reported.
  tap   : nothing to simulate.
The netlist is build/signoff/<cell>/<full>.rc.spice (from signoff.pex) or
--netlist FILE.  Each run writes its own deck and log in
build/signoff/<cell>/sim/ (parallel-safe).

CLI: python3 -m signoff.sim <cell>... [--netlist FILE] [--corner tt|ss|ff]
"""
import concurrent.futures as cf
import itertools
import os
import re
import sys

from signoff import common, pex
from signoff.common import SignoffError, say
from tech.corners import CORNERS     # tt, ss, ff

T_VEC = 2e-9
T_EDGE = 100e-12
T_MEAS_BEFORE = 50e-12
C_LOAD = 5e-15
I_TIE = 10e-6
LOGIC_TOL = 0.10
TIE_TOL = 0.05
F_AC = 1e6


def _netlist_info(path, top):
    if not os.path.isfile(path):
        raise SignoffError(f"missing netlist {path}")
    ports, text = pex.subckt_ports(path, top)
    body = text.split("\n")
    mos = [ln for ln in body if re.match(r"^[XxMm]\S*\s", ln)]
    return ports, mos


def _supply_map(ports, c, vdd_node="vpwr"):
    m = {"VPWR": vdd_node, "VPB": vdd_node, "VGND": "0", "VNB": "0"}
    for i in c["inputs"]:
        m[i] = f"in_{i.lower()}"
    for o in c["outputs"]:
        m[o] = f"out_{o.lower()}"
    unknown = [p for p in ports if p not in m]
    if unknown:
        raise SignoffError(f"netlist port(s) {' '.join(unknown)} not in cells/library.py ports()")
    missing = [p for p in m if p not in ports]
    if missing:
        raise SignoffError(f"netlist lacks port(s) {' '.join(missing)}")
    return m


def _fmt(x):
    return f"{x:.6g}"


def _deck(c, corner, netlist, ports, vdd):
    cc = CORNERS[corner]
    m = _supply_map(ports, c)
    lines = [f"* sky130_cl7 sign-off sim {c['name']} {corner}",
             common.models_line(corner, netlist),
             f".include {os.path.abspath(netlist)}",
             f".temp {cc['temp']}",
             ".option noinit",
             f"Vdd vpwr 0 DC {_fmt(vdd)}" + (" AC 1" if c["kind"] == "decap" else ""),
             f"Xdut {' '.join(m[p] for p in ports)} {c['name']}"]
    ctrl, meas = [], []
    kind = c["kind"]
    if kind == "logic":
        ins = c["inputs"]
        vecs = list(itertools.product((0, 1), repeat=len(ins)))
        t_end = len(vecs) * T_VEC
        for j, i in enumerate(ins):
            pts = [(0.0, vecs[0][j])]
            for k in range(1, len(vecs)):
                t0 = k * T_VEC
                pts += [(t0, vecs[k - 1][j]), (t0 + T_EDGE, vecs[k][j])]
            pw = " ".join(f"{_fmt(t)} {_fmt(v * vdd)}" for t, v in pts)
            lines.append(f"V{i.lower()} in_{i.lower()} 0 PWL({pw})")
        for o in c["outputs"]:
            lines.append(f"Cl_{o.lower()} out_{o.lower()} 0 {_fmt(C_LOAD)}")
        ctrl.append(f"tran 5p {_fmt(t_end)}")
        for k, vec in enumerate(vecs):
            exp = common.library.truth(c["name"], dict(zip(ins, vec)))
            t = (k + 1) * T_VEC - T_MEAS_BEFORE
            for o in c["outputs"]:
                nm = f"m_{o.lower()}_{k}"
                ctrl.append(f"meas tran {nm} find v(out_{o.lower()}) at={_fmt(t)}")
                meas.append((nm, o, dict(zip(ins, vec)), exp[o]))
    elif kind in ("tiehi", "tielo"):
        for o, e in c["outputs"].items():
            n = f"out_{o.lower()}"
            if kind == "tiehi":   # cell sources I_TIE into a load to ground
                lines.append(f"Il_{o.lower()} {n} 0 {_fmt(I_TIE)}")
            else:                 # cell sinks I_TIE pushed in from ground side
                lines.append(f"Il_{o.lower()} 0 {n} {_fmt(I_TIE)}")
            meas.append((f"m_{o.lower()}", o, {}, int(e)))
        ctrl.append("op")
        for nm, o, _, _ in meas:
            ctrl.append(f"let {nm} = v(out_{o.lower()})")
    elif kind == "decap":
        # `let` vectors live in the current plot: echo each right away
        ctrl += ["op", "let m_ileak = -i(vdd)", "echo SIGNOFF m_ileak $&m_ileak",
                 f"ac lin 1 {_fmt(F_AC)} {_fmt(F_AC)}",
                 f"let m_c = imag(-i(vdd))/(2*3.141592653589793*{_fmt(F_AC)})",
                 "echo SIGNOFF m_c $&m_c"]
        meas = [("m_ileak", None, {}, None), ("m_c", None, {}, None)]
    lines.append(".control")
    lines += ctrl
    if kind != "decap":
        lines += [f"echo SIGNOFF {nm} $&{nm}" for nm, *_ in meas]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), meas


def run_corner(name, corner, netlist, tag=""):
    """Simulate one corner; return (ok, message)."""
    c = common.cell(name)
    ports, mos = _netlist_info(netlist, c["name"])
    vdd = CORNERS[corner]["vdd"]
    kind = c["kind"]
    if kind in ("tiehi", "tielo", "decap", "logic") and not mos:
        return False, f"{corner}: netlist {netlist} has no devices"
    d = os.path.join(common.out_dir(name), "sim")
    os.makedirs(d, exist_ok=True)
    deck, meas = _deck(c, corner, netlist, ports, vdd)
    sp = os.path.join(d, f"{c['name']}_{corner}{tag}.sp")
    with open(sp, "w") as f:
        f.write(deck)
    log = sp[:-3] + ".log"
    common.need_file(common.SPICE_LIB, "ngspice model library")
    rc, out = common.run(["ngspice", "-b", os.path.abspath(sp)], cwd=d, log=log,
                         timeout=900)
    got = common.echoed(out, "SIGNOFF")
    miss = [nm for nm, *_ in meas if nm not in got]
    bin_err = re.search(r"^\s*m\.(\S+) .*?\bl=\s*(\S+)\s+w=\s*(\S+).*\n"
                        r"could not find a valid modelname", out, re.M)
    if bin_err:
        raise SignoffError(
            f"ngspice: no model bin for device {bin_err.group(1)} "
            f"(w={float(bin_err.group(3)):.3g} l={float(bin_err.group(2)):.3g} um; "
            f"the combined sky130 nfet_01v8/pfet_01v8_hvt bins start at w=0.42 for "
            f"l=0.15) in {sp} (see {log})")
    if rc != 0 or miss:
        raise SignoffError(f"ngspice failed on {sp} (rc {rc}"
                           + (f", no value for {','.join(miss[:3])}" if miss else "")
                           + f"; see {log})")
    if kind == "decap":
        cap, leak = got["m_c"], got["m_ileak"]
        ok = cap > 0
        return ok, (f"{corner}: C(VPWR-VGND) = {cap * 1e15:.2f} fF at 1 MHz, "
                    f"DC supply current {leak * 1e12:.3g} pA" + ("" if ok else " (C <= 0)"))
    tol = (LOGIC_TOL if kind == "logic" else TIE_TOL) * vdd
    bad, worst = [], 0.0
    for nm, o, vec, exp in meas:
        v = got[nm]
        err = abs(v - exp * vdd)
        worst = max(worst, err)
        if err > tol:
            vs = ",".join(f"{k}={x}" for k, x in vec.items())
            bad.append(f"{o}={v:.3f} V for {vs or 'DC'} (want {exp * vdd:.2f})")
    if kind == "logic":
        msg = (f"{corner}: {len(meas)} vector checks, worst {worst * 1e3:.1f} mV "
               f"off the rail (limit {tol * 1e3:.0f} mV)")
    else:
        msg = (f"{corner}: " + ", ".join(f"{o}={got[nm]:.4f} V" for nm, o, _, _ in meas)
               + f" at {I_TIE * 1e6:g} uA load")
    if bad:
        return False, msg + "; FAIL " + "; ".join(bad[:4])
    return True, msg


def check(name, netlist=None, corners=tuple(CORNERS)):
    c = common.cell(name)
    kind = c["kind"]
    tag = ""
    if kind == "tap":
        return [(True, "tap: nothing to simulate")]
    if netlist is None:
        netlist = pex.rc_path(name)
        if not os.path.isfile(netlist):
            raise SignoffError(f"missing R+C netlist {netlist} (run signoff.pex first)")
    else:
        tag = "_" + re.sub(r"\W", "_", os.path.splitext(os.path.basename(netlist))[0])
    if kind == "tap":
        return [(True, "tap: nothing to simulate")]
    if kind not in ("logic", "tiehi", "tielo", "decap", "fill"):
        raise SignoffError(f"no simulation check for kind '{kind}' of {c['name']} "
                           f"in signoff/sim.py")
    if kind == "fill":
        ports, mos = _netlist_info(netlist, c["name"])
        if mos:
            return [(False, f"fill netlist {netlist} has {len(mos)} device(s)")]
        return [(True, "fill: no devices in the netlist")]
    with cf.ThreadPoolExecutor(len(corners)) as ex:
        futs = [ex.submit(run_corner, name, k, netlist, tag) for k in corners]
        return [f.result() for f in futs]


def _one(name, args):
    """ngspice truth-table / level / capacitance checks at tt, ss and ff."""
    ok = True
    for good, msg in check(name, args.netlist, tuple(args.corner or CORNERS)):
        say("sim", name, msg if good else f"FAIL {msg}")
        ok &= good
    return ok


def _args(ap):
    ap.add_argument("--netlist", help="simulate this netlist instead of the R+C one")
    ap.add_argument("--corner", action="append", choices=sorted(CORNERS),
                    help="corner(s) to run (default tt, ss and ff)")


def main(argv=None):
    return common.main_frame("sim", _one, argv, _args)


if __name__ == "__main__":
    sys.exit(main())
