"""Measurement 8: transistor count and layout area.

Transistors: nfet/pfet instances of the cell's schematic (our hand CDL, the
kit's spice netlist for dfxtp_1) and, beside it, of the netlist the study
simulates (Magic R+C; more when a device is drawn as several fingers).
Area: the cell's placement boundary in its GDS - layer 235/4
(prBoundary.drawing, our template) or, for the kit cells, 236/0
(prBoundary.boundary); read with gdstk (pinned in requirements.txt).
"""
from study.spice import StudyError

BOUNDARY_LAYERS = [(235, 4), (236, 0)]


def boundary(gds, cell):
    """(width, height) in um of the cell's boundary polygon, or None."""
    import gdstk
    lib = gdstk.read_gds(gds)
    cells = [c for c in lib.cells if c.name == cell]
    if not cells:
        raise StudyError(f"{gds} has no cell {cell}")
    scale = lib.unit / 1e-6
    for layer in BOUNDARY_LAYERS:
        boxes = [p.bounding_box() for p in cells[0].polygons
                 if (p.layer, p.datatype) == layer]
        if boxes:
            (x0, y0), (x1, y1) = boxes[0]
            return (x1 - x0) * scale, (y1 - y0) * scale, layer
    return None


def measure(flop):
    out = dict(transistors=flop.get("schematic_devices"), extracted=flop["devices"],
               width=None, height=None, area=None, layer=None)
    if flop.get("gds"):
        b = boundary(flop["gds"], flop["subckt"])
        if b:
            out.update(width=b[0], height=b[1], area=b[0] * b[1], layer=f"{b[2][0]}/{b[2][1]}")
    return out
