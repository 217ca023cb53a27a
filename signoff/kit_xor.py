"""Kit-likeness check: KLayout XOR of diff (65/20), poly (66/20), li1 (67/20)
and met1 (68/20) of every sky130_cl7 cell against every sky130_fd_sc_hd and
sky130_fd_sc_hdll cell (both at their origin).  A cell equal to a kit cell
(XOR area 0 on all four layers) fails; the nearest kit cell and its XOR area
are reported.  Usage: python3 -m signoff.kit_xor [--report FILE] CELL..."""
import os
import sys

import klayout.db as kdb

from cells import library

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_GDS = [os.path.join(PDK, "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"),
           os.path.join(PDK, "sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds")]
LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]


def regions(layout, cell):
    out = []
    for lp in LAYERS:
        li = layout.find_layer(*lp)
        out.append(kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li)).merged())
    return out


def kit_cells():
    cells = []
    for path in KIT_GDS:
        if not os.path.exists(path):
            raise FileNotFoundError(f"{path}: kit GDS not found (set PDK_ROOT)")
        ly = kdb.Layout()
        ly.read(path)
        dbu = ly.dbu
        for c in ly.each_cell():
            if c.name.startswith(("sky130_fd_sc_hd__", "sky130_fd_sc_hdll__")):
                regs = regions(ly, c)
                if any(not r.is_empty() for r in regs):
                    cells.append((c.name, [r * (dbu / 0.001) if dbu != 0.001 else r for r in regs]))
    return cells


def nearest(ours, kit):
    best = None
    for name, regs in kit:
        area = sum((a ^ b).area() for a, b in zip(ours, regs)) * 1e-6
        if best is None or area < best[1]:
            best = (name, area)
    return best


def main(argv):
    report = None
    if "--report" in argv:
        i = argv.index("--report")
        report = argv[i + 1]
        del argv[i:i + 2]
    try:
        kit = kit_cells()
        rows = []
        for short in argv:
            c = library.get(short)
            path = f"build/gds/{c['name']}.gds"
            if not os.path.exists(path):
                raise FileNotFoundError(f"{path}: no such GDS")
            ly = kdb.Layout()
            try:
                ly.read(path)
            except RuntimeError as e:
                raise ValueError(f"cannot read GDS {path}: {str(e).splitlines()[0]}")
            cell = ly.cell(c["name"])
            if cell is None:
                raise ValueError(f"GDS {path} has no cell named {c['name']}")
            ours = regions(ly, cell)
            if all(r.is_empty() for r in ours):   # nothing to compare: no pass
                raise ValueError(f"GDS {path}: cell {c['name']} has no diff, poly, "
                                 "li1 or met1 shapes")
            rows.append((c["name"], *nearest(ours, kit)))
    except (library.UnknownCell, FileNotFoundError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    bad = 0
    for name, kname, area in rows:
        eq = area == 0
        bad += eq
        print(f"[kit-xor] {name}: nearest {kname}, XOR area {area:.3f} um^2"
              + ("  FAIL: equal to a kit cell" if eq else ""))
    if report:
        with open(report, "w") as f:
            f.write(f"# Kit-likeness XOR\n\nXOR of diff, poly, li1 and met1 (65/20, 66/20, 67/20, "
                    f"68/20) against all {len(kit)} sky130_fd_sc_hd and sky130_fd_sc_hdll cells, "
                    "both at their origin. A cell equal to a kit cell would show 0. "
                    "Made by `make reports`.\n\n| cell | nearest kit cell | XOR area um^2 |\n|---|---|---|\n")
            for name, kname, area in rows:
                f.write(f"| {name} | {kname} | {area:.3f} |\n")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
