"""ngspice decks: the common header (models, corner, supplies, the cell's
R+C subcircuit) and batch runs that return the `CHAR name value` lines.

Node names: VPWR/VPB -> vpwr, VGND/VNB -> 0, input X -> in_x, output Y ->
out_y.  Each deck is its own file under build/char/<corner>/<cell>/.
"""
import os
import re
import signal
import subprocess
import threading

from cells import library
from char import config


class CharError(Exception):
    """A characterization failure, reported in one line."""


def fmt(x):
    return f"{x:.6g}"


def node(pin, c):
    if pin in ("VPWR", "VPB"):
        return "vpwr"
    if pin in ("VGND", "VNB"):
        return "0"
    if pin in c["inputs"]:
        return f"in_{pin.lower()}"
    return f"out_{pin.lower()}"


def subckt_ports(path, full):
    text = re.sub(r"\n\+", " ", open(path, errors="replace").read())
    m = re.search(rf"^\.subckt\s+{re.escape(full)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise CharError(f"{path} has no .subckt {full}")
    return [t for t in m.group(1).split() if "=" not in t], text


def devices(text):
    """Kit device subcircuits a netlist instantiates."""
    return sorted(set(re.findall(r"^[Xx]\S*\s.*?\b(sky130_fd_pr__\w+)", text, re.M)))


def has_devices(short):
    _, text = subckt_ports(netlist(short), library.get(short)["name"])
    return bool(devices(text))


def netlist(short):
    p = config.rc_path(short)
    if not os.path.isfile(p):
        raise CharError(f"missing R+C netlist {p} (run python3 -m signoff.pex {short})")
    return p


def header(short, corner, title):
    from char import models
    c = library.get(short)
    cc = config.CORNERS[corner]
    path = netlist(short)
    ports, text = subckt_ports(path, c["name"])
    want = library.ports(short)
    if set(ports) != set(want):
        raise CharError(f"{path}: ports {ports} != library {want}")
    return [f"* sky130_cl7 characterization: {title}",
            f".include {models.trimmed(corner, devices(text))}",
            f".include {os.path.abspath(path)}",
            f".temp {fmt(cc['temp'])}",
            ".option noinit klu",
            f"Vdd vpwr 0 DC {fmt(cc['vdd'])}",
            f"Xdut {' '.join(node(p, c) for p in ports)} {c['name']}"]


# ------------------------------------------------------------ time steps
# Vgrid: a PWL source on a resistor whose corners only serve as breakpoints
# (ngspice puts a time point on each): RAMP_N points on every input ramp.
GRID_SOURCE = ["Vgrid grid 0 PWL(0 0 1 0)", "Rgrid grid 0 1meg"]


def grid_alter(ramps):
    """nutmeg line placing Vgrid corners RAMP_N per (start, duration) ramp."""
    ts = set()
    for t0, dur in ramps:
        n = config.RAMP_N
        ts.update(round((t0 + dur * k / n) * 1e15) for k in range(n + 1))
    pts = " ".join(f"{fmt(t * 1e-15)} 0" for t in sorted(x for x in ts if x > 0))
    return f"alter @vgrid[pwl] = [ 0 0 {pts} ]"


def leak_options():
    """.option line of the leakage runs (pA currents)."""
    return (f".option reltol={fmt(config.LEAK_RELTOL)} abstol={fmt(config.LEAK_ABSTOL)} "
            f"gmin={fmt(config.LEAK_GMIN)}")


def step_options(check=False):
    """.option line of the time-step rule (config.STEP); `check`: the
    looser tolerances of the setup/hold/pulse-width trials."""
    if config.STEP == "fine":
        return [f".option reltol={fmt(config.FINE_RELTOL)}"]
    ch, tr, rt = ((config.CHECK_CHGTOL, config.CHECK_TRTOL, config.CHECK_RELTOL) if check else
                  (config.LTE_CHGTOL, config.LTE_TRTOL, config.LTE_RELTOL))
    return [f".option chgtol={fmt(ch)} trtol={fmt(tr)} reltol={fmt(rt)}"]


def step_tran(tstop, ramps, fine_tmax, lte_tmax=None):
    """Grid and `tran` lines of one run: the LTE rule (breakpoints on the
    ramps, maximum step LTE_TMAX or lte_tmax) or, for the fine reference, a
    fixed maximum step fine_tmax / FINE_DIV everywhere."""
    if config.STEP == "fine":
        return [grid_alter([]), tran(tstop, fine_tmax / config.FINE_DIV)]
    return [grid_alter(ramps), tran(tstop, lte_tmax or config.LTE_TMAX)]


def tran(tstop, tmax):
    return f"tran {fmt(tmax / 2)} {fmt(tstop)} 0 {fmt(tmax)}"


def deck_dir(short, corner):
    d = os.path.join(config.OUT_DIR, corner, short)
    os.makedirs(d, exist_ok=True)
    return d


# ngspice is built with OpenMP: one thread, and waiting threads must not
# spin (on a busy machine spinning made device evaluation ~30x slower)
NGSPICE_ENV = {"OMP_NUM_THREADS": "1", "OMP_WAIT_POLICY": "passive"}


CPU = {}          # deck path -> ngspice CPU seconds (user + system)
ITER = {}         # deck path -> transient Newton iterations (a load-free cost)
_CPU_LOCK = threading.Lock()
THREAD = threading.local()   # THREAD.cpu: CPU seconds of this thread's runs


def run(path, lines, timeout=1800):
    """Write the deck, run ngspice -b, return {name: float} of CHAR lines;
    the run's CPU time goes to CPU[path]."""
    if ".control" in lines:
        i = lines.index(".control") + 1
        lines = lines[:i] + ["set num_threads=1"] + lines[i:]
    if "quit" in lines:
        i = lines.index("quit")
        lines = lines[:i] + ["rusage traniter"] + lines[i:]
    with open(path, "w") as f:
        f.write("\n".join(lines + [".end", ""]))
    log = path[:-3] + ".log"
    if not os.path.isfile(config.SPICE_LIB):
        raise CharError(f"missing model library {config.SPICE_LIB}")
    try:
        p = subprocess.Popen(["ngspice", "-b", os.path.abspath(path)],
                             cwd=os.path.dirname(path), stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                             env=dict(os.environ, **NGSPICE_ENV))
    except FileNotFoundError:
        raise CharError("ngspice not on PATH")
    timer = threading.Timer(timeout, p.kill)
    timer.start()
    try:
        text = p.stdout.read().decode(errors="replace")
        _, status, ru = os.wait4(p.pid, 0)
    finally:
        timer.cancel()
        p.stdout.close()
    p.returncode = os.waitstatus_to_exitcode(status)
    it = re.findall(r"Transient iterations = (\d+)", text)
    with _CPU_LOCK:
        CPU[path] = ru.ru_utime + ru.ru_stime
        ITER[path] = int(it[-1]) if it else 0
    THREAD.cpu = getattr(THREAD, "cpu", 0.0) + CPU[path]
    with open(log, "w") as f:
        f.write(text)
    if p.returncode == -signal.SIGKILL:
        raise CharError(f"ngspice timed out on {path} ({timeout} s)")
    got = {}
    for m in re.finditer(r"^CHAR (\S+) (\S+)\s*$", text, re.M):
        try:
            got[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    if p.returncode != 0:
        raise CharError(f"ngspice exit {p.returncode} on {path} (see {log})")
    return got


def need(got, names, path):
    miss = [n for n in names if n not in got]
    if miss:
        raise CharError(f"no value for {', '.join(miss[:4])}"
                        f"{' ...' if len(miss) > 4 else ''} in {path[:-3]}.log "
                        f"(a measurement failed: output did not switch?)")
