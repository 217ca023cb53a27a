"""Run every sign-off step on the given cells in parallel; print a summary.

Per cell: contexts, then (in parallel, concurrent.futures with
the cores this process may use) drc-magic, lvs, and pex followed by
sim; drc-klayout runs once on the contexts of every cell
(drc_klayout.check_many) when they are all built.  Prints each step's
progress lines, a summary table, writes build/signoff/summary.json, and
exits 1 if any step of any cell fails.
`all` stands for cells/library.py built() (cells with a layout script),
or every cell when the library has no built().

CLI: python3 -m signoff.run_all <cell>... | all
"""
import argparse
import concurrent.futures as cf
import json
import os
import sys
import time

from signoff import common, contexts, drc_klayout, drc_magic, lvs, pex, sim, sim_flop
from signoff.common import SignoffError

STEPS = ["contexts", "drc-magic", "drc-klayout", "lvs", "pex", "sim"]


def _step(step, fn, name):
    """Run fn() collecting progress lines; return (ok, lines, seconds)."""
    t0 = time.time()
    common.collect_start()
    try:
        ok = bool(fn())
    except SignoffError as e:
        line = f"[{step}] {name} FAIL: {e}"
        common.emit(line, err=True)
        ok = False
        lines = common.collect_stop() + [line]
        return ok, lines, time.time() - t0
    except Exception as e:  # never a traceback
        line = f"[{step}] {name} FAIL: internal error {type(e).__name__}: {e}"
        common.emit(line, err=True)
        return False, common.collect_stop() + [line], time.time() - t0
    return ok, common.collect_stop(), time.time() - t0


def _sim_args():
    return argparse.Namespace(netlist=None, corner=None)


def _sim(n):
    """Truth tables for combinational cells; for flops the random-data
    check of signoff.sim_flop with the internal-node swings stated in
    cells/library.py (`nodes`)."""
    c = common.cell(n)
    if c["kind"] != "flop":
        return sim._one(n, _sim_args())
    a = argparse.Namespace(netlist=None, corner=None, nodes=c.get("nodes"),
                           freq=sim_flop.FREQ_MHZ, bits=sim_flop.BITS, seed=sim_flop.SEED)
    return sim_flop._one(n, a)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m signoff.run_all",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="+", help="cell names, or 'all'")
    args = ap.parse_args(argv)
    if args.cells == ["all"]:
        built = getattr(common.library, "built", None)
        names = built() if built else list(common.library.CELLS)
    else:
        names = args.cells
    t_start = time.time()
    results = {}   # full or given name -> step -> (ok, lines, s)
    full = {}
    for n in names:
        try:
            full[n] = common.cell(n)["name"]
        except SignoffError as e:
            common.emit(f"[run_all] {n} FAIL: {e}", err=True)
            results[n] = {"cell": (False, [str(e)], 0.0)}

    def pipeline_ctx(n):
        return _step("contexts", lambda: contexts._one(n, None), n)

    def after_ctx(n, ctx_ok):
        jobs = {}
        if ctx_ok:
            jobs["drc-magic"] = lambda: drc_magic._one(n, None, build=False)
        jobs["lvs"] = lambda: lvs._one(n, None)
        jobs["pex"] = lambda: pex._one(n, None)
        return jobs

    def klayout_all(ns):
        """{name: (ok, lines, s)} of one KLayout deck run on every context."""
        t0 = time.time()
        try:
            res = drc_klayout.check_many(ns, build=False)
        except Exception as e:  # never a traceback
            msg = (str(e) if isinstance(e, SignoffError)
                   else f"internal error {type(e).__name__}: {e}")
            common.emit(f"[drc-klayout] FAIL: {msg}", err=True)
            return {n: (False, [f"[drc-klayout] {n} FAIL: {msg}"], time.time() - t0) for n in ns}
        out = {}
        for n in ns:
            common.collect_start()
            ok = drc_klayout.report(n, res[n])
            out[n] = (ok, common.collect_stop(), (time.time() - t0) / len(ns))
        return out

    workers = len(os.sched_getaffinity(0))
    with cf.ThreadPoolExecutor(workers) as ex:
        ctx_f = {ex.submit(pipeline_ctx, n): n for n in full}
        step_f = {}
        for f in cf.as_completed(ctx_f):
            n = ctx_f[f]
            results[n] = {"contexts": f.result()}
            for step, fn in after_ctx(n, results[n]["contexts"][0]).items():
                step_f[ex.submit(_step, step, fn, n)] = (n, step)
        ctx_ok = [n for n in full if results[n]["contexts"][0]]
        if ctx_ok:
            step_f[ex.submit(klayout_all, ctx_ok)] = (None, "drc-klayout")
        pending = set(step_f)
        while pending:
            done, pending = cf.wait(pending, return_when=cf.FIRST_COMPLETED)
            for f in done:
                n, step = step_f[f]
                if n is None:                   # the KLayout run of every cell
                    for m, r in f.result().items():
                        results[m][step] = r
                    continue
                results[n][step] = f.result()
                if step == "pex":
                    if results[n]["pex"][0] or common.cell(n)["kind"] == "tap":
                        g = ex.submit(_step, "sim", lambda n=n: _sim(n), n)
                    else:
                        g = ex.submit(lambda: (False, ["[sim] skipped: pex failed"], 0.0))
                    step_f[g] = (n, "sim")
                    pending.add(g)

    # summary
    width = max([len(full.get(n, n)) for n in results] + [4])
    hdr = f"{'cell':<{width}}  " + "  ".join(f"{s:<11}" for s in STEPS)
    print("\n" + hdr + "\n" + "-" * len(hdr))
    any_fail = False
    summary = {}
    for n in names:
        r = results.get(n, {})
        row = []
        cell_sum = {}
        for s in STEPS:
            if s in r:
                ok, lines, secs = r[s]
                row.append(("PASS" if ok else "FAIL") + f" {secs:4.1f}s")
                cell_sum[s] = {"ok": ok, "seconds": round(secs, 2), "lines": lines}
                any_fail |= not ok
            else:
                row.append("-")
                any_fail = True
        if "cell" in r:
            cell_sum["error"] = r["cell"][1][0]
        summary[full.get(n, n)] = cell_sum
        print(f"{full.get(n, n):<{width}}  " + "  ".join(f"{x:<11}" for x in row))
    total = time.time() - t_start
    print(f"total {total:.1f} s on {workers} workers: "
          + ("FAIL" if any_fail else "all PASS"))
    os.makedirs(common.OUT_DIR, exist_ok=True)
    out = os.path.join(common.OUT_DIR, "summary.json")
    with open(out, "w") as f:
        json.dump({"cells": summary, "seconds": round(total, 1),
                   "workers": workers, "pass": not any_fail}, f, indent=1)
    print(f"summary: {out}")
    return 1 if any_fail else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except KeyboardInterrupt:
        sys.exit(130)
