"""KLayout DRC of a cell in its placement contexts with the kit's deck.

Runs $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc with feol=1
beol=1 offgrid=1 on the placement contexts build/signoff/<cell>/<context>.gds
(built by signoff.contexts) and counts the <item> entries of the report
XML per context; PASS only with 0 in every context.  The rule names of
errors are printed.

The deck costs ~5 s to start and a context is tiny, so the contexts of
all the cells checked are run at once (check_many): each context is
flattened into its own top-level cell <cell>__<context> of one layout
(build/signoff/klayout_<n>.gds), GAP_UM apart (over four times the
largest distance of any rule in the deck, 6.3 um, so no two contexts
interact), and every report item is given to the context named by its
<cell> (deep mode reports an item in the cell holding its shapes); an
item elsewhere fails every cell of the run.

CLI: python3 -m signoff.drc_klayout <cell>...
"""
import collections
import os
import sys
import xml.etree.ElementTree as ET

from signoff import common, contexts
from signoff.common import SignoffError, say


GAP_UM = 30.0


def _deck(gds, top, rep, d, threads=1):
    """Run the deck on `top` of `gds`; the report's items as (cell, rule)."""
    log = rep[:-4] + ".log"
    if os.path.exists(rep):
        os.remove(rep)
    rc, out = common.run(["klayout", "-b", "-r", common.KLAYOUT_DRC,
                          "-rd", f"input={gds}", "-rd", f"top_cell={top}",
                          "-rd", f"report={rep}", "-rd", "feol=1", "-rd", "beol=1",
                          "-rd", "offgrid=1", "-rd", f"thr={threads}"],
                         cwd=d, log=log, timeout=1800)
    if rc != 0 or not os.path.isfile(rep):
        raise SignoffError(f"klayout DRC failed on {gds} (rc {rc}, see {log})")
    try:
        root = ET.parse(rep).getroot()
    except ET.ParseError as e:
        raise SignoffError(f"unreadable KLayout report {rep}: {e}")
    return [((it.findtext("cell") or "").strip(),
             (it.findtext("category") or "?").strip().strip("'"))
            for it in root.findall("./items/item")]


def _merge(names, path):
    """Every context of every cell flattened into its own top-level cell
    <full>__<context> of one layout, placed in rows GAP_UM apart."""
    db = contexts._db()
    out = db.Layout()
    out.dbu = 0.001
    top = out.create_cell("ALL")
    gap = int(GAP_UM * 1000)
    x = y = row_h = 0
    for n in names:
        d = common.out_dir(n)
        for ctx in contexts.CONTEXTS:
            src = os.path.join(d, f"{ctx}.gds")
            common.need_file(src, "context GDS")
            ly = db.Layout()
            c = contexts._read_cell(db, ly, src, ctx)
            if abs(ly.dbu - out.dbu) > 1e-12:
                raise SignoffError(f"{src}: dbu {ly.dbu}, not {out.dbu}")
            c.flatten(True)
            nc = out.create_cell(f"{common.cell(n)['name']}__{ctx}")
            nc.copy_shapes(c)
            bb = nc.bbox()
            if x and x + bb.width() > 400 * gap:
                x, y, row_h = 0, y + row_h + gap, 0
            top.insert(db.CellInstArray(nc.cell_index(), db.Trans(x - bb.left, y - bb.bottom)))
            x += bb.width() + gap
            row_h = max(row_h, bb.height())
    out.write(path)


def check_many(names, build=True, threads=None):
    """{name: {context: (count, Counter(rule -> n))}} of one deck run on
    all the contexts of `names` (module text)."""
    common.need_file(common.KLAYOUT_DRC, "KLayout DRC deck")
    common.need_tool("klayout")
    full = {common.cell(n)["name"]: n for n in names}
    if build:
        for n in names:
            contexts.build(n)
    os.makedirs(common.OUT_DIR, exist_ok=True)
    stem = os.path.abspath(os.path.join(common.OUT_DIR, f"klayout_{os.getpid()}"))
    _merge(names, stem + ".gds")
    items = _deck(stem + ".gds", "ALL", stem + ".xml", common.OUT_DIR,
                  threads or len(os.sched_getaffinity(0)))
    if not items:                 # a failing run's layout and report stay
        for ext in (".gds", ".xml", ".log"):
            os.remove(stem + ext)
    res = {n: {c: [0, collections.Counter()] for c in contexts.CONTEXTS} for n in names}
    stray = []
    for cell, rule in items:
        f, _, ctx = cell.rpartition("__")
        if f in full and ctx in contexts.CONTEXTS:
            r = res[full[f]][ctx]
            r[0] += 1
            r[1][rule] += 1
        else:
            stray.append(rule)
    if stray:       # not in a context cell: nobody can be said clean
        for n in names:
            for c in contexts.CONTEXTS:
                res[n][c][0] += len(stray)
                res[n][c][1].update(f"{r} (outside the contexts)" for r in stray)
    return {n: {c: tuple(v) for c, v in r.items()} for n, r in res.items()}


def report(name, result):
    """Progress lines of one cell's result; True when clean."""
    ok = True
    for ctx, (n, rules) in result.items():
        msg = f"{ctx}: {n} errors"
        if n:
            ok = False
            msg += " (" + ", ".join(f"{r} x{k}" for r, k in sorted(rules.items())) + ")"
        say("drc-klayout", name, msg)
    return ok


def main(argv=None):
    """All the cells named in one deck run."""
    import argparse
    ap = argparse.ArgumentParser(prog="python3 -m signoff.drc_klayout",
                                 description="KLayout sky130A_mr.drc (feol, beol, offgrid) on "
                                             "each context; PASS with 0 items.")
    ap.add_argument("cells", nargs="+", help="cell names (short or full)")
    a = ap.parse_args(argv)
    try:
        res = check_many(a.cells)
    except SignoffError as e:
        common.emit(f"[drc-klayout] FAIL: {e}", err=True)
        return 1
    except Exception as e:  # never a traceback
        common.emit(f"[drc-klayout] FAIL: internal error {type(e).__name__}: {e}", err=True)
        return 1
    return 0 if all([report(n, r) for n, r in res.items()]) else 1


if __name__ == "__main__":
    sys.exit(main())
