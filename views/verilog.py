"""Behavioural Verilog of sky130_cl7 (`views/sky130_cl7.v`) from
cells/library.py and the committed Liberty files.

Combinational outputs are continuous assigns of the library function;
flops use always blocks on the edges named in the library (both edges for
the DETFFs).  Each cell has a `specify` block: a path per Liberty timing
arc with (rise, fall) delays as min:typ:max = ff:tt:ss, read from the
tables at the reference point (input transition REF_SLEW_NS, load
REF_LOAD_FF x drive, both grid points); flops get $setuphold on every
capturing edge (the worse of D rising and falling, clock and data
transition CONSTR index 0), ff:tt:ss as well.
Usage: python3 -m views.verilog OUT.v [--lib-tt F] [--lib-ss F] [--lib-ff F] CELL..."""
import argparse
import os
import re
import sys

from cells import library
from tech.corners import CORNERS

REF_SLEW_NS = 0.08
REF_LOAD_FF = 6.0
LIBS = {k: f"views/{v['libname']}.lib" for k, v in CORNERS.items()}


class VerilogError(Exception):
    """Bad input; `corner` names the Liberty file when known."""
    corner = None


def vexpr(py):
    return py.replace("1-(", "~(").replace("1-", "~")


def ps(x):
    return f"{x:.3f}"


def timing(lib, short):
    """{(related, pin, timing_type): {cell_rise, cell_fall: ns}} of the arcs and
    {edge: (setup ns, hold ns)} of the constraints of one cell in one file."""
    from char import config, liberty
    c = library.get(short)
    cells = lib.find("cell", c["name"])
    if not cells:
        raise VerilogError(f"{c['name']} is not in the Liberty file")
    load = REF_LOAD_FF * config.drive(short) * 1e-3          # pF
    arcs, cons = {}, {}
    for p in cells[0].find("pin"):
        for t in p.find("timing"):
            tt = t.attrs.get("timing_type", "combinational")
            if tt in ("combinational", "rising_edge", "falling_edge"):
                d = {}
                for k in ("cell_rise", "cell_fall"):
                    i1, i2, v = liberty.table(lib, t.find(k)[0])
                    d[k] = liberty.interp(i1, i2, v, REF_SLEW_NS, load)
                arcs[(t.attrs["related_pin"], p.args[0], tt)] = d
            elif tt.startswith(("setup_", "hold_")):
                kind, edge = tt.split("_")
                v = max(liberty.table(lib, t.find(k)[0])[2][0][0]
                        for k in ("rise_constraint", "fall_constraint"))
                cons.setdefault(edge, {})[kind] = v
    for edge, d in cons.items():
        if set(d) != {"setup", "hold"}:
            raise VerilogError(f"{c['name']}: {edge} edge has {' '.join(d)} only")
    return arcs, cons


def module(short, libs):
    """Module text; `libs`: {corner: parsed Liberty}."""
    c = library.get(short)
    ins, outs = c["inputs"], list(c["outputs"])
    ports = ins + outs
    L = [f"module {c['name']} ({', '.join(ports + ['VGND', 'VNB', 'VPB', 'VPWR'])});"]
    for p in ins:
        L.append(f"  input {p};")
    for p in outs:
        L.append(f"  output {p};")
    L.append("  inout VGND, VNB, VPB, VPWR;")
    if c["kind"] == "flop":
        L.append("  reg Q;")
        edge = "posedge CLK or negedge CLK" if c["edge"] == "both" else "posedge CLK"
        L.append(f"  always @({edge}) Q <= D;")
    else:
        for o, e in c["outputs"].items():
            L.append(f"  assign {o} = {vexpr(e)};")
    if c["kind"] not in ("logic", "flop"):
        return "\n".join(L + ["endmodule"]) + "\n"
    tim = {}
    for k, lib in libs.items():
        try:
            tim[k] = timing(lib, short)
        except (VerilogError, KeyError, IndexError, ValueError) as e:
            err = VerilogError(str(e) if isinstance(e, VerilogError) else
                               f"{c['name']}: incomplete timing ({type(e).__name__} {e})")
            err.corner = k
            raise err from None

    def tri(get):
        return f"{ps(get('ff'))}:{ps(get('tt'))}:{ps(get('ss'))}"
    L.append("  specify")
    arcs = sorted(tim["tt"][0])
    for k in ("ss", "ff"):
        if set(arcs) != set(tim[k][0]) or set(tim["tt"][1]) != set(tim[k][1]):
            err = VerilogError(f"{c['name']}: tt and {k} Liberty files have different arcs")
            err.corner = k
            raise err
    for a in arcs:
        rel, pin, tt = a
        r = tri(lambda k: tim[k][0][a]["cell_rise"])
        f = tri(lambda k: tim[k][0][a]["cell_fall"])
        if tt == "combinational":
            L.append(f"    ({rel} *> {pin}) = ({r}, {f});")
        else:
            ed = "posedge" if tt == "rising_edge" else "negedge"
            L.append(f"    ({ed} {rel} => ({pin} +: D)) = ({r}, {f});")
    for edge in sorted(tim["tt"][1], reverse=True):
        ed = "posedge" if edge == "rising" else "negedge"
        su = tri(lambda k: tim[k][1][edge]["setup"])
        ho = tri(lambda k: tim[k][1][edge]["hold"])
        L.append(f"    $setuphold({ed} CLK, D, {su}, {ho});")
    L.append("  endspecify")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out")
    ap.add_argument("--lib-tt", default=LIBS["tt"])
    ap.add_argument("--lib-ss", default=LIBS["ss"])
    ap.add_argument("--lib-ff", default=LIBS["ff"])
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    from char import liberty
    libs, paths = {}, {"tt": a.lib_tt, "ss": a.lib_ss, "ff": a.lib_ff}
    for k, path in paths.items():
        try:
            libs[k] = liberty.read(path)
        except (OSError, ValueError, IndexError) as e:
            print(f"error: {path}: not a readable Liberty file ({type(e).__name__})",
                  file=sys.stderr)
            return 2
    try:
        text = ("`timescale 1ns/1ps\n// sky130_cl7 behavioural models, written by "
                "views/verilog.py\n// specify: (rise, fall) delays min:typ:max = ff:tt:ss "
                f"at {REF_SLEW_NS} ns input transition and {REF_LOAD_FF:g} fF x drive load;\n"
                "// $setuphold limits ff:tt:ss from the same Liberty files\n\n"
                + "\n".join(module(c, libs) for c in a.cells))
    except (library.UnknownCell, VerilogError) as e:
        where = paths.get(getattr(e, "corner", None))
        print(f"error: {where + ': ' if where else ''}{e}", file=sys.stderr)
        return 2
    os.makedirs(os.path.dirname(a.out) or ".", exist_ok=True)
    with open(a.out, "w") as f:
        f.write(text)
    print(f"[verilog] {a.out}: {len(a.cells)} modules")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
