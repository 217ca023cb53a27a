"""Shared helpers of the sign-off scripts: paths, errors, tool runs, CLI frame.

Paths are relative to the current directory, which must be the repo root
(where `cells/library.py` and `tech/template.py` live).  The only override
is SIGNOFF_ROW_H (row height in um), meant for trying the scripts on
foreign test layouts in /tmp; the default is tech/template.py ROW_H.
"""
import os
import re
import shutil
import subprocess
import sys
import threading
import time

try:
    from cells import library
    from tech import template
except ImportError as e:  # not run from the repo root
    sys.stderr.write(f"signoff: cannot import cells/library.py or tech/template.py "
                     f"({e}); run from the repo root\n")
    sys.exit(2)

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = os.path.join(PDK_ROOT, "sky130A")
MAGICRC = os.path.join(PDK, "libs.tech/magic/sky130A.magicrc")
NETGEN_SETUP = os.path.join(PDK, "libs.tech/netgen/sky130A_setup.tcl")
KLAYOUT_DRC = os.path.join(PDK, "libs.tech/klayout/drc/sky130A_mr.drc")
SPICE_LIB = os.path.join(PDK, "libs.tech/combined/sky130.lib.spice")

GDS_DIR = os.path.join("build", "gds")
OUT_DIR = os.path.join("build", "signoff")
TAP = "tap_1"
ROW_H = float(os.environ.get("SIGNOFF_ROW_H", template.ROW_H))
SITE_W = template.SITE_W


class SignoffError(Exception):
    """A failure reported as one line (no traceback)."""


def cell(name):
    """library.get() with UnknownCell turned into a SignoffError."""
    try:
        return library.get(name)
    except library.UnknownCell as e:
        raise SignoffError(str(e))


def gds_path(name, must_exist=True):
    p = os.path.join(GDS_DIR, f"{cell(name)['name']}.gds")
    if must_exist and not os.path.isfile(p):
        raise SignoffError(f"missing GDS {p}")
    return p


def vet_gds(name):
    """Path of the cell's GDS after checking that it reads, holds the cell
    and the cell has shapes (Magic alone would only report a missing netlist)."""
    p = gds_path(name)
    top = cell(name)["name"]
    try:
        import klayout.db as db
    except ImportError:
        raise SignoffError("missing python module klayout.db (pip install klayout)")
    ly = db.Layout()
    try:
        ly.read(p)
    except Exception as e:
        raise SignoffError(f"cannot read GDS {p}: {str(e).splitlines()[0]}")
    c = ly.cell(top)
    if c is None:
        raise SignoffError(f"GDS {p} has no cell named {top}")
    if c.bbox().empty():
        raise SignoffError(f"GDS {p}: cell {top} has no shapes")
    return p


def cdl_path(name, must_exist=True):
    c = cell(name)
    p = os.path.join("cells", c["short"], f"{c['name']}.cdl")
    if must_exist and not os.path.isfile(p):
        raise SignoffError(f"missing CDL {p}")
    return p


def out_dir(name):
    d = os.path.join(OUT_DIR, cell(name)["name"])
    os.makedirs(d, exist_ok=True)
    return d


def need_tool(tool):
    if shutil.which(tool) is None:
        raise SignoffError(f"missing tool '{tool}' (not on PATH)")


def need_file(path, what):
    if not os.path.isfile(path):
        raise SignoffError(f"missing {what} {path}")


# ngspice is built with OpenMP: one thread, and waiting threads must not spin
# (several ngspice at once on few cores: spinning made them ~30x slower)
NGSPICE_ENV = {"OMP_NUM_THREADS": "1", "OMP_WAIT_POLICY": "passive"}


def orfs_env():
    """The environment of an OpenROAD-flow-scripts `make`: without the
    enclosing make's MAKEFLAGS (its -j and jobserver would run ORFS's
    stages out of order: "No rule to make target ... 2_1_floorplan.sdc")."""
    return {k: v for k, v in os.environ.items()
            if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}


def run(cmd, cwd=None, timeout=600, log=None, env=None):
    """Run a command, return (rc, combined output); output also saved to `log`."""
    need_tool(cmd[0])
    if cmd[0] == "ngspice":
        env = dict(env or os.environ, **NGSPICE_ENV)
    try:
        p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                           text=True, errors="replace", timeout=timeout, env=env)
    except subprocess.TimeoutExpired:
        raise SignoffError(f"{cmd[0]} timed out after {timeout} s"
                           + (f" (log {log})" if log else ""))
    if log:
        with open(log, "w") as f:
            f.write(p.stdout)
    return p.returncode, p.stdout


def echoed(out, tag):
    """{name: float} of the `<tag> name value` lines an ngspice run echoed
    (a value that is not a number is left out)."""
    got = {}
    for m in re.finditer(rf"^{re.escape(tag)} (\S+) (\S+)\s*$", out, re.M):
        try:
            got[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    return got


def models_line(corner, netlist):
    """The deck line that loads the device models of `netlist` at `corner`:
    the kit's `.lib` section trimmed to the devices it uses (char.models:
    the same text, parsed in 0.1 s instead of ~5 s per ngspice run)."""
    from char import models
    from char.spice import CharError
    try:
        return models.line(corner, [netlist])
    except CharError as e:
        raise SignoffError(str(e))


def _no_aslr():
    """`setarch -R` where it works (see magic())."""
    try:
        ok = subprocess.run(["setarch", "-R", "true"], capture_output=True).returncode == 0
    except OSError:
        ok = False
    return ["setarch", "-R"] if ok else []


NO_ASLR = _no_aslr()


def magic(script_path, cwd, log, timeout=600, fixed=False):
    """Run a Magic Tcl script in batch mode with the kit's rc file.
    fixed=True (extraction): Magic orders coupling capacitors and sums
    extresist values in pointer-hash order, so its netlist changes in the
    last digit with the heap layout.  Run it then without address
    randomization (setarch -R) and with a fixed environment (Tcl copies the
    environment to the heap); the caller also uses a fixed directory."""
    need_file(MAGICRC, "Magic rc file")
    need_tool("magic")
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, os.path.abspath(script_path)]
    env = None
    if fixed:
        cmd = NO_ASLR + cmd
        env = {"PATH": f"{os.path.dirname(shutil.which('magic'))}:/usr/bin:/bin",
               "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"), "HOME": "/tmp",
               "LANG": "C"}
    rc, out = run(cmd, cwd=cwd, timeout=timeout, log=log, env=env)
    if rc != 0:
        how = f"signal {-rc}" if rc < 0 else f"exit {rc}"
        if rc > 128:
            how = f"signal {rc - 128}"
        last = [ln for ln in out.splitlines() if ln.strip()][-1:] or [""]
        raise SignoffError(f"Magic failed ({how}) running {script_path} after "
                           f"'{last[0][:80]}' (see {log})")
    return rc, out


def say(step, name, msg):
    """One progress line: `[step] <fullname> msg`."""
    try:
        name = library.get(name)["name"]
    except library.UnknownCell:
        pass
    line = f"[{step}] {name} {msg}"
    emit(line)
    sink = getattr(_collect, "lines", None)
    if sink is not None:
        sink.append(line)


_collect = threading.local()
_out_lock = threading.Lock()


def emit(line, err=False):
    """Write one whole line (thread-safe: lines of parallel steps never mix)."""
    f = sys.stderr if err else sys.stdout
    with _out_lock:
        f.write(line + "\n")
        f.flush()


def collect_start():
    """Start collecting this thread's say() lines (for run_all)."""
    _collect.lines = []


def collect_stop():
    lines, _collect.lines = getattr(_collect, "lines", None) or [], None
    return lines


def main_frame(step, per_cell, argv=None, extra_args=None):
    """CLI frame: `python3 -m signoff.<step> <cell>...`.

    per_cell(name, args) -> bool (pass).  Any SignoffError or unexpected
    exception becomes one line on stderr and exit 1.
    """
    import argparse
    ap = argparse.ArgumentParser(prog=f"python3 -m signoff.{step}",
                                 description=per_cell.__doc__)
    ap.add_argument("cells", nargs="+", help="cell names (short or full)")
    if extra_args:
        extra_args(ap)
    args = ap.parse_args(argv)
    ok = True
    for name in args.cells:
        t0 = time.time()
        try:
            if not per_cell(name, args):
                ok = False
        except SignoffError as e:
            emit(f"[{step}] {name} FAIL: {e}", err=True)
            ok = False
        except KeyboardInterrupt:
            raise
        except Exception as e:  # never a traceback
            emit(f"[{step}] {name} FAIL: internal error {type(e).__name__}: {e}", err=True)
            ok = False
    return 0 if ok else 1
