"""Utilization sweep of the MAC (flow/mac/config.mk) on sky130_cl7 and sky130_fd_sc_hd.

For each library and CORE_UTILIZATION, one clean ORFS run (FLOW_VARIANT
<lib>_u<util>, WORK_HOME build/flow/mac) and one record
build/flow/mac/sweep/<lib>_u<util>.json:
  lib, util, status (routed | failed), stage (where it stopped), error,
  drc (detailed-router DRC count), core_um2, cell_um2 (standard cells
  without fillers), util_final (cell / core), wirelength_um, setup_ws_ns,
  hold_ws_ns, power_w (ORFS finish report: OpenSTA, default activity; our
  DETFF is a black box to its activity propagation, so not comparable),
  cells, sim (flow/mac/tb.v on the routed 6_final.v) and power_vcd (OpenSTA
  with the testbench's activity, flow.mac.power), seconds;
  for sky130_cl7 also signoff: Magic drc(full), the kit's KLayout deck and
  netgen LVS of the merged GDS (flow.block_signoff --design mac).
Runs in parallel (--jobs, default 2) with NUM_CORES=--cores (default 2) each.
One progress line per run.  `--report` then writes reports/mac.md
(flow.mac.report).
CLI: python3 -m flow.mac.sweep [--libs cl7,hd] [--utils 50:90:5] [--jobs 2]
                               [--cores 2] [--report] [--no-flow]
"""
import argparse
import concurrent.futures as cf
import json
import os
import re
import shutil
import subprocess
import sys
import time

from signoff import common
from signoff.common import SignoffError

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
WORK = os.path.join(ROOT, "build", "flow", "mac")
OUT = os.path.join(WORK, "sweep")
CONFIG = os.path.join(ROOT, "flow", "mac", "config.mk")
PLATFORM = {"cl7": "sky130_cl7", "hd": "sky130hd"}
CL7_PLATFORM = os.path.join(ROOT, "build", "platform", "sky130_cl7")
TIMEOUT = 3600
# the block sign-off checks run on every routed sky130_cl7 point
SIGNOFF = ("drc-magic", "drc-klayout", "lvs")


class SweepError(Exception):
    pass


def dirs(lib, util):
    sub = os.path.join(PLATFORM[lib], "mac", f"{lib}_u{util}")
    return {k: os.path.join(WORK, k, sub) for k in ("results", "logs", "reports", "objects")}


def load(path):
    try:
        with open(path) as f:
            return json.load(f)
    except (OSError, ValueError):
        return {}


def failure(d):
    """(stage, first error line) of a run that stopped."""
    logs = sorted((os.path.join(d["logs"], f) for f in os.listdir(d["logs"])
                   if f.endswith(".log")), key=os.path.getmtime) if os.path.isdir(d["logs"]) else []
    if not logs:
        return "synth", ""
    last = logs[-1]
    err = [ln.strip() for ln in open(last, errors="replace") if re.search(r"\[ERROR|^Error", ln)]
    return os.path.basename(last)[:-4], (err[0] if err else "")


def metrics(lib, util, d):
    """The record of a finished run from the ORFS logs."""
    rec = {"lib": lib, "util": util}
    fin = load(os.path.join(d["logs"], "6_report.json"))
    route = load(os.path.join(d["logs"], "5_2_route.json"))
    if not os.path.isfile(os.path.join(d["results"], "6_final.gds")) or not fin:
        stage, err = failure(d)
        rec.update(status="failed", stage=stage, error=err)
        if route:
            rec["drc"] = route.get("detailedroute__route__drc_errors")
        return rec
    cell = fin.get("finish__design__instance__area__stdcell")
    core = fin.get("finish__design__core__area")
    rec.update(status="routed", stage="6_report", error="",
               drc=route.get("detailedroute__route__drc_errors"),
               wirelength_um=route.get("detailedroute__route__wirelength"),
               core_um2=core, cell_um2=cell,
               util_final=(cell / core) if cell and core else None,
               setup_ws_ns=fin.get("finish__timing__setup__ws"),
               hold_ws_ns=fin.get("finish__timing__hold__ws"),
               power_w=fin.get("finish__power__total"),
               cells=fin.get("finish__design__instance__count__stdcell"))
    if rec.get("drc"):
        rpt = os.path.join(d["reports"], "5_route_drc.rpt")
        text = open(rpt).read() if os.path.isfile(rpt) else ""
        m = re.search(r"violation type: (.*)\n\s*srcs: (.*)\n\s*bbox = (.*) on Layer (\S+)", text)
        if m:
            rec["drc_first"] = f"{m.group(1)} {m.group(2).strip()} on {m.group(4)} at {m.group(3)}"
    return rec


def signoff(util):
    """Magic and KLayout DRC and LVS of a routed sky130_cl7 point
    (flow.block_signoff): {check: "PASS ..." | "FAIL ..."}."""
    cmd = [sys.executable, "-m", "flow.block_signoff", "--design", "mac",
           "--variant", f"cl7_u{util}", "--work-home", WORK, "--platform", CL7_PLATFORM,
           "--only", ",".join(SIGNOFF)]
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    got = {}
    for m in re.finditer(r"^\[block\] ([\w-]+): (PASS|FAIL) (.*?)(?: \[\d+ s\])?$", p.stdout, re.M):
        got[m.group(1)] = f"{m.group(2)} {m.group(3)}"
    for c in SIGNOFF:
        got.setdefault(c, "FAIL " + (p.stderr.strip().splitlines() or ["no result"])[-1])
    return got


def run_one(lib, util, cores, flow=True):
    d = dirs(lib, util)
    os.makedirs(OUT, exist_ok=True)
    t0 = time.time()
    if flow:
        run_flow(lib, util, cores, d)
    rec = collect(lib, util, d)
    old = load(os.path.join(OUT, f"{lib}_u{util}.json"))
    rec["seconds"] = round(time.time() - t0) if flow else old.get("seconds", 0)
    with open(os.path.join(OUT, f"{lib}_u{util}.json"), "w") as f:
        json.dump(rec, f, indent=1)
    return rec


def run_flow(lib, util, cores, d):
    """A clean ORFS run of one point."""
    for p in d.values():
        shutil.rmtree(p, ignore_errors=True)
    log = os.path.join(OUT, f"{lib}_u{util}.log")
    cmd = ["make", "-f", os.path.join(FLOW_HOME, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
           f"MAC_LIB={lib}", f"MAC_UTIL={util}", f"FLOW_VARIANT={lib}_u{util}",
           f"WORK_HOME={WORK}", f"NUM_CORES={cores}", "TMPDIR=/tmp"]
    if lib == "cl7":
        cmd.append(f"PLATFORM_DIR={CL7_PLATFORM}")
    with open(log, "w") as f:
        try:
            subprocess.run(cmd, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT, timeout=TIMEOUT,
                           env=common.orfs_env())
        except subprocess.TimeoutExpired:
            pass


def collect(lib, util, d):
    """The record of one point: ORFS metrics, testbench and power, sign-off."""
    rec = metrics(lib, util, d)
    if rec["status"] == "routed":
        from flow.mac import power, sim
        try:
            p = power.power(lib, util)
            rec["sim"] = p.pop("sim")
            rec["power_vcd"] = p
        except (power.PowerError, sim.SimError, SignoffError) as e:
            rec["sim"] = f"FAIL {e}"
        if lib == "cl7":
            rec["signoff"] = signoff(util)
    return rec


def line(r):
    if r["status"] != "routed":
        return (f"[mac] {r['lib']} u{r['util']}: FAILED at {r['stage']} {r.get('error', '')}"
                f" [{r['seconds']} s]")
    return (f"[mac] {r['lib']} u{r['util']}: routed, {r['drc']} DRC, core {r['core_um2']:.0f} um2, "
            f"cells {r['cell_um2']:.0f} um2, wire {r['wirelength_um']} um, "
            f"WNS {r['setup_ws_ns']:.3f} ns, "
            f"{r.get('power_vcd', {}).get('total', float('nan')) * 1e3:.3f} mW, sim {r.get('sim')}"
            + "".join(f", {k} {v.split()[0]}" for k, v in r.get("signoff", {}).items())
            + f" [{r['seconds']} s]")


def utils_arg(s):
    m = re.fullmatch(r"(\d+):(\d+):(\d+)", s)
    if m:
        a, b, st = map(int, m.groups())
        return list(range(a, b + 1, st))
    return [int(u) for u in s.split(",")]


def check_inputs(libs):
    if not os.path.isfile(os.path.join(FLOW_HOME, "Makefile")):
        raise SweepError(f"no ORFS Makefile in FLOW_HOME={FLOW_HOME}")
    if "cl7" in libs and not os.path.isfile(os.path.join(CL7_PLATFORM, "config.mk")):
        raise SweepError(f"missing platform {CL7_PLATFORM}/config.mk (make platform)")
    for lib in libs:
        if lib not in PLATFORM:
            raise SweepError(f"unknown library '{lib}' (known: {', '.join(PLATFORM)})")
        v = os.path.join(ROOT, "flow", "mac", f"cells_{lib}.v")
        if not os.path.isfile(v):
            raise SweepError(f"missing wrapper {v}")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m flow.mac.sweep", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--libs", default="cl7,hd")
    ap.add_argument("--utils", default="50:90:5", help="a:b:step or a comma list")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--cores", type=int, default=2)
    ap.add_argument("--report", action="store_true", help="then write reports/mac.md")
    ap.add_argument("--no-flow", action="store_true",
                    help="no ORFS run: collect the records of the existing runs again")
    args = ap.parse_args(argv)
    libs = args.libs.split(",")
    try:
        utils = utils_arg(args.utils)
        check_inputs(libs)
    except (SweepError, ValueError) as e:
        print(f"[mac] error: {e}", file=sys.stderr)
        return 2
    points = [(lib, u) for u in utils for lib in libs]
    with cf.ThreadPoolExecutor(max_workers=args.jobs) as ex:
        futs = [ex.submit(run_one, lib, u, args.cores, not args.no_flow) for lib, u in points]
        for fu in cf.as_completed(futs):
            print(line(fu.result()), flush=True)
    if args.report:
        from flow.mac import report
        return report.main([])
    return 0


if __name__ == "__main__":
    sys.exit(main())
