"""Behavioural Verilog of sky130_cl7 (`views/sky130_cl7.v`) from cells/library.py.

Combinational outputs are continuous assigns of the library function;
flops use always blocks on the edges named in the library (both edges for
the DETFFs).  Each cell has a `specify` block: a path per input->output arc
(and $setup/$hold on the triggering edges of the flops), with unit delays
until Liberty timing replaces them.
Usage: python3 -m views.verilog OUT.v CELL..."""
import os
import re
import sys

from cells import library


def vexpr(py):
    e = py.replace("1-(", "~(").replace("1-", "~")
    return e


def module(short):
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
    L.append("  specify")
    if c["kind"] == "flop":
        edges = ["posedge", "negedge"] if c["edge"] == "both" else ["posedge"]
        for ed in edges:
            L.append(f"    ({ed} CLK => (Q +: D)) = (0.1, 0.1);")
            L.append(f"    $setup(D, {ed} CLK, 0.05);")
            L.append(f"    $hold({ed} CLK, D, 0.05);")
    else:
        for o, e in c["outputs"].items():
            for i in ins:
                if re.search(rf"\b{i}\b", e):
                    L.append(f"    ({i} *> {o}) = (0.1, 0.1);")
    L.append("  endspecify")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def main(argv):
    out, cells = argv[0], argv[1:]
    try:
        text = "`timescale 1ns/1ps\n// sky130_cl7 behavioural models, written by views/verilog.py\n\n" + \
            "\n".join(module(c) for c in cells)
    except library.UnknownCell as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out, "w") as f:
        f.write(text)
    print(f"[verilog] {out}: {len(cells)} modules")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
