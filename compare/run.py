"""CLI: extract both libraries, run one ngspice process per (library, cell,
corner) in parallel (-j, default 3), write the
report.

    .venv/bin/python -m compare.run [--report reports/vs_hd.md]
        [--corners tt,ss] [--cells inv_1,xor2_1,...,detffs_1,dff_1] [-j N] [--fresh]

--cells names our cells (their hd partner follows from config; the flops
bring dfxtp_1).  Exit 0 when every present cell was compared, 1 when any
extraction or run failed (the report then lists the failures), 2 on bad
arguments.  A cell of ours without GDS is reported missing, not an error.
A deck identical (text and included netlists) to its last successful run is
not run again unless --fresh (see bench.REUSE).
"""
import argparse
import concurrent.futures as cf
import os
import sys
import time

from compare import bench, config, extract, report


def _nl(lib, short, paths):
    return bench.Netlists(lib, short, paths[(lib, short)], paths[(lib, config.DRIVER)])


def _timed(fn, args):
    t = time.time()
    return fn(*args), time.time() - t


def collect(corners, comb_cells, flop_cells, jobs):
    """Extract and simulate.  Returns (results dict, missing {cell: why},
    errors [str])."""
    missing, errors = {}, []
    want = [("hd", config.DRIVER), ("ours", config.DRIVER)]
    for hd_c, our_c in config.COMB_PAIRS:
        if our_c in comb_cells:
            want += [("hd", hd_c), ("ours", our_c)]
    if flop_cells:
        want.append(("hd", config.FLOP_HD))
        want += [("ours", c) for c in flop_cells]
    want = list(dict.fromkeys(want))
    paths = {}
    with cf.ThreadPoolExecutor(jobs) as ex:
        fut = {ex.submit(extract.ours if lib == "ours" else extract.hd, c): (lib, c)
               for lib, c in want}
        for f in cf.as_completed(fut):
            lib, c = fut[f]
            try:
                paths[(lib, c)] = f.result()
            except extract.Missing as e:
                missing[c] = str(e)
            except (extract.ExtractError, OSError) as e:
                errors.append(f"extract {lib} {c}: {e}")
    if ("hd", config.DRIVER) not in paths or ("ours", config.DRIVER) not in paths:
        errors.append("no inv_1 netlist for the drivers and loads: nothing simulated")
        return {}, missing, errors

    tasks = {}     # one ngspice process per (kind, lib, cell, corner)
    for corner in corners:
        for hd_c, our_c in config.COMB_PAIRS:
            if our_c not in comb_cells:
                continue
            for lib, c in (("hd", hd_c), ("ours", our_c)):
                if (lib, c) in paths:
                    tasks[("comb", lib, c, corner)] = (bench.comb_deck, (_nl(lib, c, paths), corner))
        flops = [("hd", config.FLOP_HD)] + [("ours", c) for c in flop_cells] if flop_cells else []
        for lib, c in flops:
            if (lib, c) in paths:
                tasks[("flop", lib, c, corner)] = (bench.flop_deck, (_nl(lib, c, paths), corner))
    res = {}
    # longest first (by the number of time steps), so the pool ends together
    order = sorted(tasks, key=lambda k: -bench.cost(k[0], k[2], k[3]))
    with cf.ThreadPoolExecutor(jobs) as ex:
        fut = {}
        for key in order:
            fn, args = tasks[key]
            fut[ex.submit(_timed, fn, args)] = key
        for f in cf.as_completed(fut):
            kind, lib, c, corner = fut[f]
            parts, secs = f.result()
            bad = 0
            for sub, v in parts.items():
                if isinstance(v, bench.BenchError):
                    bad += 1
                    errors.append(f"{lib} {c} {corner} {' '.join(map(str, sub))}: {v}")
                    continue
                # keys as report.py reads them
                if sub[0] == "leak":
                    res[("leak", lib, c, corner)] = v
                elif sub[0] == "fleak":
                    res[("fleak", lib, c, corner)] = v
                else:
                    res[(sub[0], lib, c, corner) + sub[1:]] = v
            print(f"[compare] {lib} {c} {corner}: {len(parts)} analyses, "
                  f"{'ok' if not bad else f'{bad} FAILED'}, {secs:.0f} s", flush=True)
    return res, missing, errors


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m compare.run", description=__doc__.split("\n")[0])
    ap.add_argument("--report", default="reports/vs_hd.md")
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--cells", default=",".join([o for _, o in config.COMB_PAIRS] + config.FLOP_OURS))
    ap.add_argument("-j", type=int, default=3, help="parallel ngspice processes (default 3)")
    ap.add_argument("--fresh", action="store_true",
                    help="run every deck, even one identical to its last successful run")
    a = ap.parse_args(argv)
    corners = a.corners.split(",")
    cells = a.cells.split(",")
    known = [o for _, o in config.COMB_PAIRS] + config.FLOP_OURS
    bad = [c for c in cells if c not in known] + [c for c in corners if c not in config.CORNERS]
    if bad:
        print(f"error: unknown cell or corner {' '.join(bad)} (cells: {' '.join(known)})",
              file=sys.stderr)
        return 2
    bench.REUSE = not a.fresh
    t0 = time.time()
    comb = [c for c in cells if c not in config.FLOP_OURS]
    flop = [c for c in cells if c in config.FLOP_OURS]
    res, missing, errors = collect(corners, comb, flop, a.j)
    if not res and not errors:
        errors.append("no results: no cell of --cells could be simulated")
    secs = time.time() - t0
    args = [x for x in (sys.argv[1:] if argv is None else argv) if x != "--fresh"]
    cmd = "make compare" if not args else ".venv/bin/python -m compare.run " + " ".join(args)
    text = report.write(res, missing, errors, corners, comb, flop, secs, cmd, dict(bench.STATS),
                        f"-j {a.j} on {os.cpu_count()} cores")
    with open(a.report, "w") as f:
        f.write(text)
    print(f"[compare] {a.report}: {len(res)} results ({bench.STATS['run']} decks run, "
          f"{bench.STATS['reused']} reused) in {secs:.0f} s, "
          f"{len(missing)} missing, {len(errors)} errors")
    for e in errors:
        print(f"[compare] error: {e}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
