"""Damaging copies of our cells for the damage tests.

In: a cell's short name and a damage (a function of the klayout Layout and
the top cell).  Out: a scratch root (tmp) that looks like the repository
(build/gds/ with the damaged copy and the tap cell, cells/ linked), so the
sign-off modules run on it unchanged with cwd = that root.

Damages (each picks its place from the cell's own shapes, so it applies to
any cell, not to one hand-picked example):
  spacing_cut(layer)     a new shape 0.10 um from a pin's li1 (or from the
                         VPWR met1 rail), clear of every other shape
  remove_contacts(pin)   the licons under the pin's li1 removed: the pin's
                         only contact(s) to its gates / pull-up drains
  cut_inner_node()       the li1 of an unlabelled node cut between two of its
                         contacts (only that node's li1 is touched)
  swap_labels(a, b)      the li1 label texts of two pins exchanged
"""
import os
import shutil
import subprocess
import sys

import klayout.db as kdb

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tech"))
import template as T  # noqa: E402

UM = 1000
GAP = 100            # nm: the cut spacing, below li.3 (0.17) and m1.2 (0.14)


class NoPlace(Exception):
    """The damage found no place in the cell (the test must then fail)."""


def scratch(tmp_path, short):
    """A scratch root with the good GDS of `short` and the tap cell."""
    g = tmp_path / "build" / "gds"
    g.mkdir(parents=True)
    for c in {short, "tap_1"}:
        src = os.path.join(ROOT, "build", "gds", f"sky130_cl7__{c}.gds")
        assert os.path.isfile(src), f"missing {src}: run `make cells` first"
        shutil.copy(src, g)
    os.symlink(os.path.join(ROOT, "cells"), tmp_path / "cells")
    return tmp_path


def edit(root, short, fn):
    """Apply damage `fn(layout, top)` to the copy in `root`; return fn's result."""
    path = os.path.join(root, "build", "gds", f"sky130_cl7__{short}.gds")
    ly = kdb.Layout()
    ly.read(path)
    top = ly.cell(f"sky130_cl7__{short}")
    out = fn(ly, top)
    ly.write(path)
    return out


def layer(ly, lp):
    return ly.layer(*lp)


def region(ly, top, lp):
    return kdb.Region(top.begin_shapes_rec(layer(ly, lp)))


def labels(ly, top):
    """{name: Point} of the li1 label texts."""
    return {s.text_string: s.text_trans.disp
            for s in top.shapes(layer(ly, T.LI1_LABEL)).each() if s.is_text()}


def pin_li1(ly, top, pin):
    """The merged li1 polygon under the label of `pin`."""
    p = labels(ly, top)[pin]
    return region(ly, top, T.LI1).merged().interacting(
        kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))


def _free_spot(anchor, others, w, h, space, cell_box):
    """A w x h box GAP from `anchor` (below, above, left, right; scanned on the
    5 nm grid) at least `space` from every shape in `others`, inside cell_box."""
    b = anchor.bbox()
    cands = []
    for x in range(b.left - w + 5, b.right, 10):
        x -= x % 5
        cands += [kdb.Box(x, b.bottom - GAP - h, x + w, b.bottom - GAP),
                  kdb.Box(x, b.top + GAP, x + w, b.top + GAP + h)]
    for y in range(b.bottom - h + 5, b.top, 10):
        y -= y % 5
        cands += [kdb.Box(b.left - GAP - w, y, b.left - GAP, y + h),
                  kdb.Box(b.right + GAP, y, b.right + GAP + w, y + h)]
    for box in cands:
        if not cell_box.contains(box.p1) or not cell_box.contains(box.p2):
            continue
        r = kdb.Region(box)
        # exactly GAP from the anchor (not closer), clear of everything else
        if anchor.interacting(r.sized(GAP - 5)).is_empty() and \
                not anchor.interacting(r.sized(GAP + 5)).is_empty() and \
                others.interacting(r.sized(space + 5)).is_empty():
            return box
    raise NoPlace("no free place GAP from the anchor")


def spacing_cut(lp=T.LI1):
    """Insert a shape GAP (0.10 um) from another one of the same layer: two
    li1 (li.3 0.17) or met1 (m1.2 0.14) shapes moved together.  li1: next to
    the li1 of a pin (first input, else first output); met1: under the VPWR
    rail.  The new shape meets width and area rules and is clear of every
    other shape, so the spacing is the only rule it breaks."""
    def fn(ly, top):
        from cells import library
        all_ = region(ly, top, lp).merged()
        bb = top.bbox()
        # half a spacing clear of the cell edges: a neighbour abuts there
        cell_box = kdb.Box(0, 0, bb.right, round(T.ROW_H * UM)).enlarged(-round(T.LI_3 * UM / 2))
        if lp == T.LI1:
            c = library.get(top.name)
            order = c["inputs"] + list(c["outputs"])
            anchors = [pin_li1(ly, top, p) for p in order if p in labels(ly, top)]
            size, space = (170, 340), round(T.LI_3 * UM)
        else:
            anchors = [all_.interacting(kdb.Region(kdb.Box(0, cell_box.top - 1, 1,
                                                           cell_box.top + 1)))]
            size, space = (170, 500), round(T.M1_2 * UM)
        for anchor in anchors:
            others = all_ - anchor
            for wh in (size, size[::-1]):
                try:
                    box = _free_spot(anchor, others, *wh, space, cell_box)
                except NoPlace:
                    continue
                top.shapes(layer(ly, lp)).insert(box)
                return box
        raise NoPlace(f"{top.name}: no free place for a spacing cut on {lp}")
    return fn


def remove_contacts(pin=None, pmos_only=False):
    """Remove the licons under the li1 of `pin` (default: the first input):
    the contacts that join the pin to its gates or diffusion.  pmos_only:
    only those on diffusion inside the nwell (the pull-up drains of an
    output: the output can then no longer rise).  Returns the number removed."""
    def fn(ly, top):
        from cells import library
        p = pin or library.get(top.name)["inputs"][0]
        lic = layer(ly, T.LICON)
        allc = kdb.Region(top.shapes(lic))
        gone = allc.interacting(pin_li1(ly, top, p))
        if pmos_only:
            gone = gone.interacting(region(ly, top, T.DIFF) & region(ly, top, T.NWELL))
        if gone.is_empty():
            raise NoPlace(f"{top.name}: no licon to remove under pin {p}")
        top.shapes(lic).clear()
        top.shapes(lic).insert(allc - gone)
        return gone.count()
    return fn


def _contacts(ly, top, piece):
    """licon and mcon shapes inside an li1 piece."""
    return (region(ly, top, T.LICON) + region(ly, top, T.MCON)).interacting(piece)


def inner_nodes(ly, top):
    """li1 polygons of unlabelled nodes that touch neither row edge (not a
    pin, not a rail), with at least two contacts, largest contact spread first."""
    h = round(T.ROW_H * UM)
    lab = kdb.Region([kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)
                      for p in labels(ly, top).values()])
    out = []
    for poly in region(ly, top, T.LI1).merged().each():
        r = kdb.Region(poly)
        b = r.bbox()
        if b.bottom <= 0 or b.top >= h or not r.interacting(lab).is_empty():
            continue
        cts = _contacts(ly, top, r)
        if cts.count() >= 2:
            out.append((-max(b.width(), b.height()), b.left, b.bottom, r))
    return [r for *_, r in sorted(out, key=lambda t: t[:3])]


def _components(ly, top, li):
    """Union-find of the conductors of the cell with li1 replaced by `li`:
    returns (find, li1 polygons).  licon joins li1 to poly and to
    source/drain diffusion (diff minus poly), mcon joins li1 to met1."""
    sd = (region(ly, top, T.DIFF) - region(ly, top, T.POLY)).merged()
    items = {"li": list(li.merged().each()),
             "sd": list(sd.each()),
             "poly": list(region(ly, top, T.POLY).merged().each()),
             "m1": list(region(ly, top, T.MET1).merged().each())}
    parent = {}

    def find(k):
        parent.setdefault(k, k)
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    def hits(kind, r):
        return [(kind, i) for i, p in enumerate(items[kind])
                if not kdb.Region(p).interacting(r).is_empty()]

    for lp, others in ((T.LICON, ("sd", "poly")), (T.MCON, ("m1",))):
        for c in region(ly, top, lp).each():
            r = kdb.Region(c)
            ks = hits("li", r) + [k for o in others for k in hits(o, r)]
            for k in ks[1:]:
                parent[find(k)] = find(ks[0])
    return find, items["li"]


def _cut(ly, top, node, cts, horizontal, at, width=60):
    """node minus a band (width nm) at `at`; None unless the band splits the
    node into pieces that stay apart through every other layer."""
    b = node.bbox()
    band = kdb.Box(b.left - 1, at - width // 2, b.right + 1, at + width // 2) if horizontal \
        else kdb.Box(at - width // 2, b.bottom - 1, at + width // 2, b.top + 1)
    cut = node & kdb.Region(band)
    if cut.is_empty():
        return None
    li = region(ly, top, T.LI1) - cut
    find, polys = _components(ly, top, li)
    roots = {find(("li", i)) for i, p in enumerate(polys)
             if not kdb.Region(p).interacting(node).is_empty()
             and not cts.interacting(kdb.Region(p)).is_empty()}
    return cut if len(roots) >= 2 else None


def cut_inner_node(index=0):
    """Cut the li1 of an inner node (the index-th of inner_nodes()) in two,
    the halves staying apart through every layer (checked by tracing poly,
    diffusion, met1): a 0.06 um band of that node's li1 only is removed, in
    a gap between contacts (horizontal bands first: the nMOS side from the
    pMOS side).  Returns the bbox of the removed li1."""
    def fn(ly, top):
        nodes = inner_nodes(ly, top)
        li = layer(ly, T.LI1)
        for node in nodes[index:] + nodes[:index]:
            cts = _contacts(ly, top, node)
            for horizontal in (True, False):
                edges = sorted({e for c in cts.each() for e in (
                    (c.bbox().bottom, c.bbox().top) if horizontal
                    else (c.bbox().left, c.bbox().right))})
                for lo, hi in zip(edges, edges[1:]):
                    if hi - lo < 100:
                        continue
                    cut = _cut(ly, top, node, cts, horizontal, (lo + hi) // 2 // 5 * 5)
                    if cut is None:
                        continue
                    allli = kdb.Region(top.shapes(li))
                    top.shapes(li).clear()
                    top.shapes(li).insert(allli - cut)
                    return cut.bbox()
        raise NoPlace(f"{top.name}: no inner li1 node to cut")
    return fn


def swap_labels(a, b):
    """Exchange the li1 label texts of pins a and b (each name now sits on the
    other pin's li1; the unnamed 67/16 pin boxes stay put)."""
    def fn(ly, top):
        found = {s.text_string: s for s in top.shapes(layer(ly, T.LI1_LABEL)).each()
                 if s.is_text() and s.text_string in (a, b)}
        if set(found) != {a, b}:
            raise NoPlace(f"{top.name}: labels {a}/{b} not both found")
        found[a].text_string, found[b].text_string = b, a
    return fn


KLAYOUT_ONE = """
import sys
from signoff import common, contexts, drc_klayout
name, ctx = sys.argv[1:3]
try:
    res = drc_klayout.check_many(["tap_1", name])   # the damaged cell second
except common.SignoffError as e:
    print(f"FAIL: {e}")
    sys.exit(1)
bad = {c: n for c, (n, _) in res["tap_1"].items() if n}
if bad:
    print(f"FAIL: the clean tap_1 run beside it got errors {bad}")
    sys.exit(3)
n, rules = res[name][ctx]
print(f"[drc-klayout] {name} {ctx}: {n} errors " + " ".join(sorted(rules)))
sys.exit(1 if n else 0)
"""


def klayout_drc_one(root, short, ctx="tap_row"):
    """The KLayout sign-off run (signoff.drc_klayout.check_many, as the
    sign-off loop runs it) on the contexts of `short` beside the clean tap
    cell's: the result of one context of `short` (one is enough to see a
    damage inside the cell), and none of it charged to the tap cell."""
    env = dict(os.environ, PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-c", KLAYOUT_ONE, short, ctx], cwd=root,
                          env=env, capture_output=True, text=True, timeout=1800)


def run(root, module, *args):
    env = dict(os.environ, PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", module, *args], cwd=root, env=env,
                          capture_output=True, text=True, timeout=1800)
