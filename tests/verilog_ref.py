"""What the specify blocks of views/sky130_cl7.v must say, derived from the
Liberty text by code of its own (neither char.liberty nor views.verilog),
by the README's rule:
- a path per Liberty arc: combinational `(A *> Y) = (rise, fall)`,
  rising_edge / falling_edge `(posedge|negedge CLK => (Q +: D))`, with
  (cell_rise, cell_fall) at input transition 0.08 ns and load 6 fF x drive
  (linear between grid points, never beyond the grid);
- `$setuphold(posedge|negedge CLK, D, setup, hold)` per capturing edge
  (setup_rising / hold_rising ...), each limit the LARGER of rise_constraint
  and fall_constraint at clock and data transition 0.03 ns;
- every number min:typ:max = ff:tt:ss, written to 1 ps.
Usage: python3 -m tests.verilog_ref FILE.v [--lib-tt F] [--lib-ss F] [--lib-ff F]
(prints the mismatches, exit 1 if any)."""
import glob
import os
import re
import sys

REF_SLEW_NS, REF_LOAD_FF = 0.08, 6.0    # README: views/sky130_cl7.v
CONSTR_NS = (0.03, 0.03)                # clock, data transition of the limits
ORDER = ("ff", "tt", "ss")              # min:typ:max
HALF_PS = 0.0005 + 1e-9                 # the file's numbers are rounded to 1 ps
EDGE = {"rising": "posedge", "falling": "negedge"}
TRI = r"(-?\d+\.\d+):(-?\d+\.\d+):(-?\d+\.\d+)"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class RefError(Exception):
    pass


def committed_libs(root=ROOT):
    """{corner: path} of views/*.lib, the corner from the file name."""
    out = {}
    for p in sorted(glob.glob(os.path.join(root, "views", "sky130_cl7__*.lib"))):
        m = re.search(r"__(tt|ss|ff)_", os.path.basename(p))
        if m:
            out[m.group(1)] = p
    return out


# ------------------------------------------------------------ Liberty text
_TOK = re.compile(r'\s*(?:(\w+)\s*\(([^)]*)\)\s*([{;])|(\w+)\s*:\s*([^;]*);|(\}))')


def _parse(text, pos, path):
    """({attrs, groups}, end) of the group body starting at pos."""
    node = {"attrs": {}, "groups": []}
    while True:
        m = _TOK.match(text, pos)
        if not m:
            if not text[pos:].strip():
                return node, len(text)
            raise RefError(f"{path}: unreadable Liberty text at {text[pos:pos + 40].strip()!r}")
        pos = m.end()
        if m.group(6):
            return node, pos
        if m.group(4):
            node["attrs"][m.group(4)] = m.group(5).strip().strip('"')
        elif m.group(3) == ";":
            node["attrs"][m.group(1)] = m.group(2)
        else:
            sub, pos = _parse(text, pos, path)
            sub.update(kind=m.group(1), arg=m.group(2).strip().strip('"'))
            node["groups"].append(sub)


def _kids(g, kind):
    return [k for k in g["groups"] if k["kind"] == kind]


def _nums(s):
    return [float(x) for x in re.findall(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", s)]


def _table(lib, g):
    """(index_1, index_2, rows) of a table group, indices from its template
    unless the group gives its own."""
    tmpl = [t for t in lib["groups"] if t["kind"].endswith("_template") and t["arg"] == g["arg"]]
    idx = []
    for k in ("index_1", "index_2"):
        src = g["attrs"].get(k) or (tmpl[0]["attrs"].get(k) if tmpl else None)
        if src is None:
            raise RefError(f"{g['kind']} ({g['arg']}): no {k}")
        idx.append(_nums(src))
    rows = [_nums(r) for r in re.findall(r'"([^"]*)"', g["attrs"]["values"])]
    return idx[0], idx[1], rows


def _at(i1, i2, rows, x, y):
    """Table value at (x, y): linear between the grid points around it."""
    def around(ix, v):
        for k in range(len(ix) - 1):
            if ix[k] - 1e-9 <= v <= ix[k + 1] + 1e-9:
                return k, (v - ix[k]) / (ix[k + 1] - ix[k])
        raise RefError(f"{v} is outside the table index {ix}")
    a, u = around(i1, x)
    b, w = around(i2, y)
    return ((1 - u) * ((1 - w) * rows[a][b] + w * rows[a][b + 1])
            + u * ((1 - w) * rows[a + 1][b] + w * rows[a + 1][b + 1]))


def cells_of(path):
    """{cell: {"arcs": {(related, pin, timing_type): (cell_rise, cell_fall)},
    "cons": {(timing_type, related, pin): (rise_constraint, fall_constraint)}}}
    of one Liberty file: delays at the reference point, constraints at
    CONSTR_NS, before any rule is applied."""
    try:
        text = open(path).read()
    except OSError as e:
        raise RefError(f"{path}: {e.strerror}")
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    libs = [g for g in _parse(text, 0, path)[0]["groups"] if g["kind"] == "library"]
    if len(libs) != 1:
        raise RefError(f"{path}: not one library group")
    lib, out = libs[0], {}
    for cell in _kids(lib, "cell"):
        m = re.search(r"_(\d+)$", cell["arg"])           # drive strength
        c = out[cell["arg"]] = {"arcs": {}, "cons": {}}
        for pin in _kids(cell, "pin"):
            for t in _kids(pin, "timing"):
                tt = t["attrs"].get("timing_type", "combinational")
                tab = {g["kind"]: _table(lib, g) for g in t["groups"]}
                if tt in ("combinational", "rising_edge", "falling_edge") and m:
                    key, k, names, pt = ("arcs", (t["attrs"]["related_pin"], pin["arg"], tt),
                                         ("cell_rise", "cell_fall"),
                                         (REF_SLEW_NS, REF_LOAD_FF * int(m.group(1)) * 1e-3))
                elif re.fullmatch(r"(setup|hold)_(rising|falling)", tt):
                    key, k, names, pt = ("cons", (tt, t["attrs"]["related_pin"], pin["arg"]),
                                         ("rise_constraint", "fall_constraint"), CONSTR_NS)
                elif tt in ("combinational", "rising_edge", "falling_edge"):
                    raise RefError(f"{path}: {cell['arg']}: no drive strength in the name")
                else:
                    continue
                if k in c[key] or not set(names) <= set(tab):
                    raise RefError(f"{path}: {cell['arg']}: timing {k}: repeated or without "
                                   f"{' and '.join(names)}")
                c[key][k] = tuple(_at(*tab[n], *pt) for n in names)
    return out


def lines_of(path):
    """{cell: {specify line with # for each number: (first, second) ns}} of
    one Liberty file, by the rule above."""
    out = {}
    for name, c in cells_of(path).items():
        lines, lim = {}, {}
        for (tt, rel, pin), (rise, fall) in c["cons"].items():
            kind, edge = tt.split("_")
            # the larger: the limit must hold for D rising and for D falling
            lim.setdefault((edge, rel, pin), {})[kind] = max(rise, fall)
        data = {d for _, _, d in lim}
        for (rel, pin, tt), v in c["arcs"].items():
            if tt == "combinational":
                lines[f"({rel} *> {pin}) = (#, #);"] = v
            elif len(data) == 1:
                ed = EDGE[tt.split("_")[0]]
                lines[f"({ed} {rel} => ({pin} +: {next(iter(data))})) = (#, #);"] = v
            else:
                raise RefError(f"{path}: {name}: {tt} arc but data pins {sorted(data)}")
        for (edge, rel, pin), c2 in lim.items():
            if set(c2) != {"setup", "hold"}:
                raise RefError(f"{path}: {name}: {edge} edge has only {sorted(c2)}")
            lines[f"$setuphold({EDGE[edge]} {rel}, {pin}, #, #);"] = (c2["setup"], c2["hold"])
        out[name] = lines
    return out


def reference(libs):
    """{cell: {line: {corner: (first, second)}}} over {corner: path}."""
    out = {}
    for corner, path in libs.items():
        for cell, lines in lines_of(path).items():
            for line, v in lines.items():
                out.setdefault(cell, {}).setdefault(line, {})[corner] = v
    return out


# ------------------------------------------------------------ Verilog text
def specify(vtext):
    """{module: {line with # for each number: [(ff, tt, ss) per number]}}."""
    out = {}
    for m in re.finditer(r"^module (\w+) .*?^endmodule", vtext, re.S | re.M):
        s = re.search(r"^\s*specify\n(.*?)^\s*endspecify", m.group(0), re.S | re.M)
        lines = out.setdefault(m.group(1), {})
        for line in (s.group(1).splitlines() if s else []):
            key = re.sub(TRI, "#", line.strip())
            if key in lines:
                raise RefError(f"{m.group(1)}: `{key}` twice")
            lines[key] = [tuple(float(x) for x in t) for t in re.findall(TRI, line)]
    return out


def errors(vtext, libs):
    """One line per difference between the specify blocks of `vtext` and
    the rule above applied to the Liberty files {corner: path}."""
    ref, got, errs = reference(libs), specify(vtext), []
    for cell in sorted(set(ref) | set(got)):
        want, have = ref.get(cell, {}), got.get(cell)
        if have is None:
            errs += [f"{cell}: Liberty arcs but no module"] if want else []
            continue
        for line in sorted(set(want) | set(have)):
            if line not in have:
                errs.append(f"{cell}: no `{line}` for its Liberty arc")
            elif line not in want:
                errs.append(f"{cell}: `{line}` has no Liberty arc")
            elif len(have[line]) != 2:
                errs.append(f"{cell}: `{line}` has {len(have[line])} min:typ:max numbers, not 2")
            else:
                for n, tri in enumerate(have[line]):
                    for corner, v in zip(ORDER, tri):
                        if corner not in want[line]:
                            errs.append(f"{cell}: `{line}` not in the {corner} Liberty")
                        elif abs(v - want[line][corner][n]) > HALF_PS:
                            errs.append(f"{cell}: `{line}` number {n + 1} at {corner}: {v:.3f}"
                                        f" != Liberty {want[line][corner][n]:.5f}")
    return errs


def main(argv):
    libs = committed_libs()
    args = list(argv)
    for k in ORDER:
        if f"--lib-{k}" in args:
            i = args.index(f"--lib-{k}")
            libs[k] = args[i + 1]
            del args[i:i + 2]
    if len(args) != 1:
        print(__doc__.splitlines()[-2], file=sys.stderr)
        return 2
    try:
        errs = errors(open(args[0]).read(), libs)
    except (OSError, RefError) as e:
        print(f"error: {args[0]}: {e}", file=sys.stderr)
        return 2
    for e in errs:
        print(e)
    print(f"[verilog-ref] {args[0]}: {len(errs)} differences from the Liberty")
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
