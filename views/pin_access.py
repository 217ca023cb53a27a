"""Count on-grid met1 access points of every input pin.

An access point is a met1 track crossing (x = 0.23 + 0.46 k, y on a signal
track) of one of two kinds:
- li1: an mcon (0.17) fits inside the pin's li1 and a minimum-area met1 pad
  (0.29 x 0.29) around it keeps m1.2 (0.14) from all other met1 of the cell,
  and the mcon keeps ct.2 (0.19) from every other mcon;
- met1: the crossing lies on the pin's own met1 (a 0.14 wire centred on it)
  and a via landing (0.15 via, met1 enclosure 0.055 / 0.085: 0.26 x 0.32,
  either orientation) there keeps m1.2 from all other met1 of the cell.
Usage: python3 -m views.pin_access CELL... [--report reports/pin_access.md]
"""
import sys

import klayout.db as kdb

from cells import library
from views.gdsutil import CellGeom, T, DBU

PAD = 0.29
MIN_POINTS = 2


def box(x, y, size):
    h = size / 2
    return kdb.Region(kdb.Box(round((x - h) / DBU), round((y - h) / DBU),
                              round((x + h) / DBU), round((y + h) / DBU)))


def access_points(geom, pin):
    labels = [(n, x, y) for n, x, y in geom.labels(T.LI1_LABEL) if n == pin]
    if not labels:
        raise ValueError(f"{geom.name}: input pin {pin} has no li1 label")
    _, lx, ly = labels[0]
    pli, pm1 = geom.pin_shapes(lx, ly)
    other_m1 = geom.region(T.MET1) - pm1
    mcons = geom.region(T.MCON)
    w, _ = geom.boundary()
    pts = []
    k = 0
    while T.TRACK_X0 + k * T.SITE_W < w:
        x = round(T.TRACK_X0 + k * T.SITE_W, 3)
        for y in T.SIGNAL_TRACKS_Y:
            ct = box(x, y, T.CT_1)
            if not (ct - pli).is_empty():
                continue
            pad = box(x, y, PAD)
            if not other_m1.interacting(pad.sized(round(T.M1_2 / DBU) - 1)).is_empty():
                continue
            if not (mcons - ct).interacting(ct.sized(round(T.CT_2 / DBU) - 1)).is_empty():
                continue
            pts.append((x, y))
        k += 1
    pts += [p for p in met1_points(geom, pm1, other_m1, w) if p not in pts]
    return sorted(pts)


def met1_points(geom, pm1, other_m1, w):
    """On-grid crossings on the pin's own met1 where a via landing fits."""
    a = T.VIA_1A + 2 * T.VIA_4A
    b = T.VIA_1A + 2 * T.VIA_5A
    clear = round(T.M1_2 / DBU) - 1
    pts = []
    k = 0
    while T.TRACK_X0 + k * T.SITE_W < w:
        x = round(T.TRACK_X0 + k * T.SITE_W, 3)
        for y in T.SIGNAL_TRACKS_Y:
            if not (box(x, y, T.M1_1) - pm1).is_empty():
                continue
            for dx, dy in ((a, b), (b, a)):
                land = kdb.Region(kdb.Box(round((x - dx / 2) / DBU), round((y - dy / 2) / DBU),
                                          round((x + dx / 2) / DBU), round((y + dy / 2) / DBU)))
                if other_m1.interacting(land.sized(clear)).is_empty():
                    pts.append((x, y))
                    break
        k += 1
    return pts


def cell_table(name, gds_dir="build/gds"):
    c = library.get(name)
    geom = CellGeom(f"{gds_dir}/{c['name']}.gds", c["name"])
    return {p: access_points(geom, p) for p in c["inputs"]}


def main(argv):
    report, gds_dir = None, "build/gds"
    if "--gds-dir" in argv:
        i = argv.index("--gds-dir")
        gds_dir = argv[i + 1]
        del argv[i:i + 2]
    if "--report" in argv:
        i = argv.index("--report")
        report = argv[i + 1]
        del argv[i:i + 2]
    rows, bad = [], []
    for name in argv:
        try:
            tab = cell_table(name, gds_dir)
        except (library.UnknownCell, FileNotFoundError, ValueError) as e:
            print(f"error: {e}", file=sys.stderr)
            return 2
        for pin, pts in tab.items():
            ok = len(pts) >= MIN_POINTS
            rows.append((library.get(name)["name"], pin, len(pts), pts))
            print(f"[pin-access] {library.get(name)['name']} {pin}: {len(pts)} points"
                  + ("" if ok else "  FAIL (< 2)"))
            if not ok:
                bad.append((name, pin))
    if report:
        with open(report, "w") as f:
            f.write("# Input pin access points\n\nOn-grid met1 access points per input pin "
                    "(li1: mcon inside the pin's li1, 0.29 um met1 pad clear of the cell's other met1 "
                    "by m1.2, mcon clear of other mcons by ct.2; met1: on the pin's own met1, a "
                    "0.26 x 0.32 via landing clear of other met1 by m1.2). Made by `make reports`.\n\n"
                    "| cell | pin | points | (x, y) um |\n|---|---|---|---|\n")
            for n, p, k, pts in rows:
                f.write(f"| {n} | {p} | {k} | {' '.join(f'({x:g},{y:g})' for x, y in pts)} |\n")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
