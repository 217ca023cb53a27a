"""Command line of the DETFF study.

    python3 -m study.run [--quick] [--jobs N] [--report FILE] [--allow-cdl]
                         [--loads 100,20] [--rate MBPS] [--no-plots] [--reuse]
                         [--only PARTS] [--merge] FLOP...

FLOP: detffs_1, detffm_1, detffp_1, dff_1 (our cells; they need a GDS in
build/gds/, else they are listed as missing) and dfxtp_1 (the kit's
sky130_fd_sc_hd__dfxtp_1, extracted into build/study/kit/).
Run from the repository root.

For every flop that exists, in parallel (N ngspice processes, default
the number of CPUs):
  power.run      measurements 1-5 (one deck: every case, both loads)
  maxfreq.search measurement 6 (shift register and toggle, k-section)
  retention      measurement 7 (flops with dynamic nodes; ss 125 C and
                 tt 25 C, several simulator floors gmin / abstol)
  geometry       measurement 8
Results: build/study/results.json (results_quick.json with --quick),
waveform PNGs build/study/<flop>_*.png, and with --report the markdown
report (the full run writes reports/detff_study.md by default).

--quick (CI): fewer edges, one k-section round for max frequency,
retention at the ngspice default floor only and without the refining run;
the same measurements, coarse.
Exit status 1 when a flop could not be measured (missing layout, failed
simulation) - its row stays empty in the report - or when study.check finds
a result not physical (each problem printed on one line).
"""
import argparse
import concurrent.futures as cf
import json
import os
import sys
import time

from study import flops, geometry, maxfreq, power, retention, spice
from study.spice import StudyError, log

DEFAULT_REPORT = os.path.join("reports", "detff_study.md")
PARTS = ("power", "maxfreq", "retention")


def _strip_waves(obj):
    """Copy of the results without waveform arrays (for the JSON file)."""
    if isinstance(obj, dict):
        return {k: _strip_waves(v) for k, v in obj.items() if k != "wave"}
    if isinstance(obj, list):
        return [_strip_waves(v) for v in obj]
    return obj


def study_flop(pool, name, args, inv):
    t0 = time.time()
    f = flops.get(name, allow_cdl=args.allow_cdl)
    res = dict(flop={k: f[k] for k in ("name", "label", "subckt", "edge", "netlist", "kind",
                                         "latch", "dynamic", "node_note", "missing_nodes",
                                         "signoff", "source", "netlist_fp")})
    res["geometry"] = geometry.measure(f)
    parts = args.only
    with cf.ThreadPoolExecutor(3) as ex:
        fut = {}
        if "power" in parts:
            fut["power"] = ex.submit(power.run, pool, f, inv, args.loads, args.rate, args.quick)
        if "maxfreq" in parts:
            fut["maxfreq"] = ex.submit(maxfreq.search, pool, f, inv, args.quick)
        if "retention" in parts:
            fut["retention"] = (ex.submit(retention.search, pool, f, inv, args.quick,
                                          args.ret_corners, args.ret_floors)
                                if f["dynamic"] else None)
        for k, fu in fut.items():
            res[k] = fu.result() if fu else None
    res["seconds"] = {"+".join(parts): time.time() - t0}
    if not args.no_plots:
        try:
            from study import report
            res["plots"] = report.plots(res, args.quick)
        except Exception as e:  # a plot never fails the study
            log(f"{name}: plot failed: {type(e).__name__}: {e}")
    return res


def merge(js, out, args):
    """Keep an earlier run's results for the parts not re-run (same mode and loads)."""
    if not os.path.isfile(js):
        raise StudyError(f"--only needs an earlier full-part run in {js}")
    with open(js) as f:
        old = json.load(f)
    if old["meta"]["loads"] != out["meta"]["loads"] or old["meta"]["rate"] != out["meta"]["rate"]:
        raise StudyError(f"{js} was made with other --loads/--rate: rerun all parts")
    for n, r in out["results"].items():
        o = old["results"].get(n)
        if o is None:
            if set(args.only) != set(PARTS):
                raise StudyError(f"{js} has no results for {n}: rerun all parts")
            continue
        ofp = o["flop"].get("netlist_fp")
        if ofp and ofp != r["flop"].get("netlist_fp") and set(args.only) != set(PARTS):
            raise StudyError(f"{n}: netlist changed since the results in {js}: rerun all parts")
        for k in PARTS:
            if k not in args.only:
                r[k] = o.get(k)
        if "retention" in args.only and r.get("retention") and o.get("retention"):
            # keep the earlier corners / floors not re-run
            old_ret = {k: x for k, x in o["retention"].items() if "T_ret" in x}  # this format
            r["retention"] = dict(old_ret, **r["retention"])
        os_ = o.get("seconds") or {}
        if not isinstance(os_, dict):
            os_ = {"+".join(PARTS): os_}
        r["seconds"] = dict(os_, **r["seconds"])
    for n, r in old["results"].items():
        if n not in out["results"] and n in flops.NODES and n != "dfxtp_1":
            # results kept from the earlier run: sign-off state now, and whether
            # the cell's netlist is still the one measured
            f = r["flop"]
            # results older than the fingerprint field: the snapshot they ran on
            f.setdefault("netlist_fp", flops.fingerprint(f["netlist"]))
            gds = os.path.join("build", "gds", f"sky130_cl7__{n}.gds")
            st = flops.signoff_status(n, gds) if os.path.isfile(gds) else "no layout"
            if f.get("netlist_fp") and f.get("source") and \
                    flops.fingerprint(f["source"]) != f["netlist_fp"]:
                st += "; netlist changed since these results: rerun"
            f["signoff"] = st
        elif n not in out["results"]:
            r["flop"].setdefault("signoff", "kit cell")
        out["results"].setdefault(n, r)
    meta = out["meta"]
    meta["runs"] = old["meta"].get("runs", [dict(parts=list(PARTS), wall=old["meta"]["wall_seconds"],
                                                 cpu=old["meta"].get("cpu_seconds"),
                                                 jobs=old["meta"]["jobs"],
                                                 load_avg=old["meta"]["load_avg"],
                                                 flops=list(old["results"]))]) + meta["runs"]
    meta["flops"] = list(dict.fromkeys(old["meta"]["flops"] + meta["flops"]))
    meta["missing"] = {n: e for n, e in dict(old["meta"]["missing"], **meta["missing"]).items()
                       if n not in out["results"]}
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m study.run", description=__doc__.split("\n")[0])
    ap.add_argument("flops", nargs="+")
    ap.add_argument("--quick", action="store_true", help="reduced CI mode")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--report", help=f"markdown report to write (full run default {DEFAULT_REPORT})")
    ap.add_argument("--no-report", action="store_true")
    ap.add_argument("--allow-cdl", action="store_true",
                    help="simulate a cell without layout from its CDL (labelled CDL)")
    ap.add_argument("--loads", default="100,20", help="Q loads in fF (default 100,20)")
    ap.add_argument("--rate", type=float, default=200.0,
                    help="data rate in Mb/s for measurements 1-5 (default 200: DETFF clock "
                         "100 MHz, edge-triggered 200 MHz)")
    ap.add_argument("--no-plots", action="store_true")
    ap.add_argument("--reuse", action="store_true",
                    help="reuse a deck's earlier output when the deck (and the hashes of "
                         "the netlists it includes) is unchanged (resume an interrupted run)")
    ap.add_argument("--ret-corners", default="ss125,tt25",
                    help="retention corners (of ss125, tt25, ff125; default ss125,tt25)")
    ap.add_argument("--ret-floors", help="retention simulator floors gmin/abstol (S/A), "
                    "comma-separated, e.g. 1e-15/1e-16 (default: study.retention.FLOORS; "
                    "--quick the ngspice defaults 1e-12/1e-12)")
    ap.add_argument("--merge", action="store_true",
                    help="add these flops' results to the earlier run's results file "
                         "(same mode, loads and rate) instead of replacing it")
    ap.add_argument("--only", default=",".join(PARTS),
                    help="measurements to run: power,maxfreq,retention (default all); "
                         "with fewer than all, the results of an earlier run of the same "
                         "mode are kept for the others (merged per flop)")
    args = ap.parse_args(argv)
    try:
        args.loads = [float(x) * 1e-15 for x in args.loads.split(",") if x.strip()]
    except ValueError:
        ap.error(f"bad --loads {args.loads}")
    if not args.loads or any(c < 0 for c in args.loads):
        ap.error("--loads must be non-negative fF values")
    args.loads = sorted(set(args.loads), reverse=True)
    args.ret_corners = tuple(x.strip() for x in args.ret_corners.split(",") if x.strip())
    if not args.ret_corners or any(c not in spice.CORNERS for c in args.ret_corners):
        ap.error(f"--ret-corners takes names of {','.join(spice.CORNERS)}")
    try:
        args.ret_floors = ([tuple(float(y) for y in x.split("/")) for x in
                            args.ret_floors.split(",") if x.strip()]
                           if args.ret_floors else None)
    except ValueError:
        ap.error(f"bad --ret-floors {args.ret_floors}")
    if args.ret_floors is not None and (not args.ret_floors or any(
            len(f) != 2 or not all(0 < x < 1e-6 for x in f) for f in args.ret_floors)):
        ap.error("--ret-floors takes gmin/abstol pairs, each value in (0, 1e-6)")
    args.only = tuple(x.strip() for x in args.only.split(",") if x.strip())
    if not args.only or any(x not in PARTS for x in args.only):
        ap.error(f"--only takes a subset of {','.join(PARTS)}")
    if not 1 <= args.rate <= 5000:
        ap.error("--rate out of range (1-5000 Mb/s)")
    args.rate *= 1e6
    if not os.path.isfile(os.path.join("cells", "library.py")):
        sys.stderr.write("study: run from the repository root\n")
        return 2
    for n in args.flops:
        try:
            flops.check_name(n)
        except StudyError as e:
            sys.stderr.write(f"study: FAIL: {e}\n")
            return 1
    os.makedirs(spice.OUT, exist_ok=True)
    if args.quick:
        spice.RUNS_DIR[0] = os.path.join(spice.OUT, "runs_quick")
    spice.REUSE[0] = args.reuse
    # one run per mode at a time: they share deck names and the results file
    import fcntl
    lock = open(os.path.join(spice.OUT, ".lock_quick" if args.quick else ".lock_full"), "w")
    try:
        fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except OSError:
        sys.stderr.write("study: FAIL: another study run of this mode is active "
                         f"({lock.name})\n")
        return 1
    t0 = time.time()
    try:
        inv = flops.inv_netlist()
    except StudyError as e:
        sys.stderr.write(f"study: FAIL: {e}\n")
        return 1
    pool = spice.Pool(args.jobs)
    results, missing = {}, {}
    with cf.ThreadPoolExecutor(max(1, len(args.flops))) as ex:
        futs = {n: ex.submit(study_flop, pool, n, args, inv) for n in args.flops}
        for n, fu in futs.items():
            try:
                results[n] = fu.result()
            except StudyError as e:
                missing[n] = str(e)
                log(f"{n}: not measured: {e}")
    wall = time.time() - t0
    meta = dict(quick=args.quick, jobs=args.jobs, loads=args.loads, rate=args.rate,
                wall_seconds=wall, cpu_seconds=sum(c for _, c in spice.CPU_SECONDS),
                decks=len(spice.CPU_SECONDS), deck_cpu=spice.CPU_SECONDS, flops=args.flops, missing=missing,
                load_avg=os.getloadavg()[0] if hasattr(os, "getloadavg") else None,
                cpus=os.cpu_count())
    out = dict(meta=meta, results=results)
    if not results:
        log("nothing measured: no results written")
        return 1
    js = os.path.join(spice.OUT, "results_quick.json" if args.quick else "results.json")
    meta["runs"] = [dict(parts=list(args.only), wall=wall, cpu=meta["cpu_seconds"],
                         jobs=args.jobs, load_avg=meta["load_avg"], flops=list(results))]
    if set(args.only) != set(PARTS) or args.merge:
        try:
            out = merge(js, out, args)
        except StudyError as e:
            sys.stderr.write(f"study: FAIL: {e}\n")
            return 1
    with open(js, "w") as f:
        json.dump(_strip_waves(out), f, indent=1)
    log(f"results {js}; wall {wall:.0f} s with {args.jobs} jobs, ngspice CPU "
        f"{meta['cpu_seconds']:.0f} s in {meta['decks']} decks")
    rep = args.report or (None if args.quick else DEFAULT_REPORT)
    if rep and not args.no_report:
        from study import report
        report.write(rep, _strip_waves(out))
        log(f"report {rep}")
    from study import check
    problems = check.check(_strip_waves(out))
    for p in problems:
        log(f"not physical: {p}")
    if not problems:
        log(f"physical checks (study.check): {len(out['results'])} flops clean")
    return 1 if missing or problems else 0


if __name__ == "__main__":
    sys.exit(main())
