"""Characterize cells and write the Liberty file of each corner.

    python3 -m char.run --corner tt|ss|ff --out build/views/sky130_cl7__tt_025C_1v80.lib
                        [--jobs N] [CELL ...]
    python3 -m char.run --corner tt ss ff --out-dir build/views [--jobs N] [--if-changed] [CELL ...]

The second form runs the decks of all the corners given in one pool (better load
balance) and writes <out-dir>/<library name>.lib per corner.

Cells default to cells/library.py built(); each needs its R+C netlist
(python3 -m signoff.pex <cell>) and GDS (area = GDS width x row height).
Decks run in parallel (concurrent.futures threads, one ngspice each; N
defaults to the cores this process may use); deck files and logs go to
build/char/<corner>/<cell>/.  One progress line per cell and step (with
its ngspice CPU time).  A cell whose characterization fails is reported,
left out of the file and named in its header, and the run exits 1.
Each written file gets a stamp <file>.inputs: the SHA-256 of its inputs
(char/*.py, cells/library.py, every cell's R+C netlist and GDS);
--if-changed skips a corner whose stamp matches (content, not mtimes: the
sign-off loop re-extracts the same netlists).
"""
import argparse
import concurrent.futures as cf
import glob
import hashlib
import os
import sys
import time

from cells import library
from char import comb, config, flop, spice
from char.spice import CharError

ROW_H = 2.38


def area(short):
    from views.gdsutil import CellGeom
    rec = library.get(short)
    gds = os.path.join("build", "gds", f"{rec['name']}.gds")
    if not os.path.isfile(gds):
        raise CharError(f"missing GDS {gds}")
    w, _ = CellGeom(gds, rec["name"]).boundary()
    return w * ROW_H


def plan(short, corner):
    """[(key, fn, args)] jobs of one cell."""
    c = library.get(short)
    kind = c["kind"]
    spice.netlist(short)          # fail early when missing
    jobs = []
    if kind == "logic":
        for inp in c["inputs"]:
            jobs.append((("input", inp), comb.characterize_input, (short, corner, inp)))
        jobs.append((("leak",), comb.leakage, (short, corner)))
    elif kind == "flop":
        jobs.append((("c2q",), flop.clk_to_q,
                     (short, corner, [x * 1e-9 for x in config.clk_slews_ns(short)],
                      config.loads_f(short))))
        jobs.append((("checks",), flop.checks, (short, corner)))
        jobs.append((("caps",), flop.pin_caps, (short, corner)))
        jobs.append((("leak",), flop.leakage, (short, corner)))
    elif kind in ("tiehi", "tielo", "decap", "fill", "tap"):
        jobs.append((("leak",), comb.leakage, (short, corner)))
    else:
        raise CharError(f"no characterization for kind '{kind}' of {short}")
    return jobs


def assemble(short, corner, got):
    """Cell result record for liberty.write from the finished jobs."""
    c = library.get(short)
    r = {"cell": c, "area": area(short), "caps": {}, "arcs": []}
    if c["kind"] == "flop":
        res, clk_power, _ = got[("c2q",)]
        caps = got[("caps",)]
        cons, mpw = got[("checks",)]
        leak = got[("leak",)]
        r.update(c2q=res, clk_power=clk_power, caps=caps, constraints=cons, mpw=mpw,
                 leakage=leak)
        return r
    r["leakage"] = got[("leak",)]
    if c["kind"] != "logic":
        return r
    from char import logic
    tabs = {}
    for inp in c["inputs"]:
        states, sims, _ = got[("input", inp)]
        tabs.update(comb.arc_tables(short, inp, states, sims))
    mid = len(config.SLEWS_NS) // 2
    for inp, out, unate, _ in logic.arcs(c["inputs"], c["outputs"]):
        t = tabs[(inp, out, unate)]
        r["arcs"].append(((inp, out, unate), t))
        cp = r["caps"].setdefault(inp, {"rise": 0.0, "fall": 0.0})
        cp["rise"] = max(cp["rise"], t["cap_rise"][mid][0])
        cp["fall"] = max(cp["fall"], t["cap_fall"][mid][0])
    return r


def weight(short, key, args):
    """Rough cost of a job (devices x edges simulated) for the ordering."""
    c = library.get(short)
    try:
        n = max(1, len(spice.devices(spice.subckt_ports(spice.netlist(short),
                                                        library.get(short)["name"])[1])))
    except CharError:
        return 0
    if key[0] == "input":
        return n * 2 * len(comb.input_states(short)[key[1]]) * len(c["outputs"]) ** 0.5
    if key[0] == "c2q":
        return n * 7
    if key[0] == "checks":
        return n * 8 * len(flop.edge_types(c))
    return 0


def _timed(fn, args):
    """fn(*args) and the ngspice CPU seconds it took."""
    spice.THREAD.cpu = 0.0
    return fn(*args), spice.THREAD.cpu


def _say(msg):
    print(msg, flush=True)


def characterize(cells, corner, jobs=None, log=_say):
    """Run every deck of `cells` at one corner; (results, failures)."""
    return characterize_corners(cells, [corner], jobs, log)[corner]


def characterize_corners(cells, corners, jobs=None, log=_say):
    """{corner: (results in cell order, {cell: failure})}, all decks of all
    corners in one thread pool (one ngspice per thread)."""
    todo, failures = [], {c: {} for c in corners}
    for corner in corners:
        for s in cells:
            try:
                todo += [(corner, s, k, fn, a) for k, fn, a in plan(s, corner)]
            except (CharError, library.UnknownCell) as e:
                failures[corner][s] = str(e)
    # biggest decks first, for a better load balance
    todo.sort(key=lambda j: -weight(j[1], j[2], j[4]))
    got = {}
    with cf.ThreadPoolExecutor(jobs or len(os.sched_getaffinity(0))) as ex:
        futs = {ex.submit(_timed, fn, a): (corner, s, k) for corner, s, k, fn, a in todo}
        for fu in cf.as_completed(futs):
            corner, s, k = futs[fu]
            step = " ".join(k)
            try:
                res, secs = fu.result()
                got.setdefault((corner, s), {})[k] = res
                # an input job: (states on the grid, results, sensitizing states)
                note = f", {len(res[0])} of {res[2]} states" if k[0] == "input" else ""
                log(f"[char] {corner} {s} {step}: {secs:.1f} s CPU{note}")
            except CharError as e:
                failures[corner].setdefault(s, str(e))
                log(f"[char] {corner} {s} {step}: FAIL")
            except Exception as e:          # a bug or an OS error: still one line
                failures[corner].setdefault(s, f"{type(e).__name__}: {e}")
                log(f"[char] {corner} {s} {step}: FAIL ({type(e).__name__})")
    out = {}
    for corner in corners:
        results = []
        for s in cells:
            if s in failures[corner]:
                continue
            try:
                results.append(assemble(s, corner, got[(corner, s)]))
            except (CharError, KeyError, ValueError) as e:
                failures[corner][s] = f"{type(e).__name__}: {e}"
        out[corner] = (results, failures[corner])
    return out


def inputs_digest(cells):
    """SHA-256 over the characterizer's inputs for `cells` (missing files
    count as empty)."""
    here = os.path.dirname(os.path.abspath(__file__))
    files = sorted(glob.glob(os.path.join(here, "*.py")))
    files.append(os.path.join(os.path.dirname(here), "cells", "library.py"))
    for s in cells:
        full = library.get(s)["name"]
        files += [config.rc_path(s), os.path.join("build", "gds", f"{full}.gds")]
    h = hashlib.sha256()
    for f in files:
        h.update(f.encode() + b"\0")
        if os.path.isfile(f):
            with open(f, "rb") as fh:
                h.update(fh.read())
        h.update(b"\1")
    return h.hexdigest()


def up_to_date(out, digest):
    try:
        return os.path.isfile(out) and open(out + ".inputs").read().strip() == digest
    except OSError:
        return False


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", required=True, nargs="+", choices=sorted(config.CORNERS))
    ap.add_argument("--out")
    ap.add_argument("--out-dir")
    ap.add_argument("--jobs", type=int)
    ap.add_argument("--if-changed", action="store_true",
                    help="skip a corner whose file's input stamp matches")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    if bool(a.out) == bool(a.out_dir) or (a.out and len(a.corner) > 1):
        ap.error("give --out with one corner, or --out-dir")
    try:
        cells = [library.get(x)["short"] for x in a.cells] or library.built()
    except library.UnknownCell as e:
        print(f"[char] {e}", file=sys.stderr)
        return 2
    t0 = time.time()
    from char import liberty

    def out_path(corner):
        return a.out or os.path.join(a.out_dir, f"{config.CORNERS[corner]['libname']}.lib")
    digest = inputs_digest(cells)
    corners = a.corner
    if a.if_changed:
        corners = [c for c in a.corner if not up_to_date(out_path(c), digest)]
        for c in sorted(set(a.corner) - set(corners)):
            print(f"[char] {out_path(c)}: up to date")
        if not corners:
            return 0
    got = characterize_corners(cells, corners, a.jobs)
    bad = False
    for corner, (results, failures) in got.items():
        for s, msg in failures.items():
            print(f"[char] FAIL {corner} {s}: {msg}", file=sys.stderr)
            bad = True
    # the file is written even when cells failed (they are named in its
    # header and missing from it, so every check on it names them too)
    for corner, (results, failures) in got.items():
        out = out_path(corner)
        os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
        liberty.write(out, corner, results, sorted(failures))
        stamp = out + ".inputs"
        if failures:
            if os.path.exists(stamp):
                os.remove(stamp)
        else:
            with open(stamp, "w") as fh:
                fh.write(digest + "\n")
        print(f"[char] {out}: {len(results)} cells, corner {corner}"
              + (f", FAILED: {' '.join(sorted(failures))}" if failures else ""))
    print(f"[char] {time.time() - t0:.0f} s wall, {sum(spice.CPU.values()):.0f} s ngspice CPU")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
