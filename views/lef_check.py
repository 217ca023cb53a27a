"""Check a LEF against the GDS: every pin shape of every macro lies on the
GDS shapes of the same net (li1/met1 traced from the pin label; rails for
VPWR/VGND), every library pin is present, and the macro SIZE equals the
cell boundary.  Usage: python3 -m views.lef_check FILE.lef [GDS_DIR]"""
import re
import sys

import klayout.db as kdb

from cells import library
from views.gdsutil import CellGeom, T, DBU

LAYERS = {"li1": T.LI1, "met1": T.MET1}


def parse(path):
    """{macro: {"size": (w, h), "pins": {pin: [(layer, Region)]}}}"""
    text = open(path).read()
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1", text, re.S | re.M):
        body = m.group(2)
        size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", body)
        pins = {}
        for p in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1", body, re.S | re.M):
            shapes, layer = [], None
            for line in p.group(2).splitlines():
                line = line.strip()
                if line.startswith("LAYER"):
                    layer = line.split()[1]
                elif line.startswith(("RECT", "POLYGON")):
                    v = [round(float(t) / DBU) for t in line.rstrip(" ;").split()[1:]]
                    pts = [kdb.Point(v[0], v[1]), kdb.Point(v[2], v[3])] if line.startswith("RECT") \
                        else [kdb.Point(v[i], v[i + 1]) for i in range(0, len(v), 2)]
                    poly = kdb.Box(pts[0], pts[1]) if line.startswith("RECT") else kdb.Polygon(pts)
                    shapes.append((layer, kdb.Region(poly)))
            pins[p.group(1)] = shapes
        out[m.group(1)] = {"size": (float(size.group(1)), float(size.group(2))), "pins": pins}
    return out


def check(lef, gds_dir="build/gds"):
    errors = []
    macros = parse(lef)
    if not macros:
        return [f"{lef}: no MACRO found"]
    for name, m in macros.items():
        c = library.get(name)
        try:
            g = CellGeom(f"{gds_dir}/{c['name']}.gds", c["name"])
        except RuntimeError as e:   # klayout cannot read the file
            raise ValueError(f"{gds_dir}/{c['name']}.gds: cannot read GDS "
                             f"({str(e).splitlines()[0]})")
        if g.region(T.PR_BOUNDARY).is_empty():   # nothing to check the LEF against
            errors.append(f"{name}: no prBoundary in {gds_dir}/{c['name']}.gds")
            continue
        w, h = g.boundary()
        if abs(w - m["size"][0]) > 1e-6 or abs(h - m["size"][1]) > 1e-6:
            errors.append(f"{name}: SIZE {m['size']} != GDS boundary ({w}, {h})")
        labels = {n: (x, y) for n, x, y in g.labels(T.LI1_LABEL)}
        for pin in library.ports(name):
            if pin in ("VNB", "VPB"):
                continue
            if pin not in m["pins"] or not m["pins"][pin]:
                errors.append(f"{name}: pin {pin} missing from the LEF")
                continue
            if pin in ("VPWR", "VGND"):
                y = 0 if pin == "VGND" else h
                net = {"met1": g.rails().interacting(kdb.Region(kdb.Box(0, round(y / DBU) - 1, 1, round(y / DBU) + 1)))}
            else:
                if pin not in labels:
                    errors.append(f"{name}: pin {pin} has no li1 label in the GDS")
                    continue
                pli, pm1 = g.pin_shapes(*labels[pin])
                net = {"li1": pli, "met1": pm1}
            for layer, reg in m["pins"][pin]:
                if not (reg - net.get(layer, kdb.Region())).is_empty():
                    errors.append(f"{name}: pin {pin} {layer} shape {reg.bbox()} is not on the GDS net")
    return errors


def main(argv):
    if not argv:
        print("usage: python3 -m views.lef_check FILE.lef [GDS_DIR]", file=sys.stderr)
        return 2
    try:
        errors = check(*argv)
    except (library.UnknownCell, FileNotFoundError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for e in errors:
        print(f"[lef-check] FAIL {e}")
    print(f"[lef-check] {argv[0]}: {'FAIL' if errors else 'ok'}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
