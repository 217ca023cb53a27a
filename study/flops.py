"""The flops under study and their R+C netlists.

Names on the command line:
  * our cells by short name (detffs_1, detffm_1, detffp_1, dff_1): the Magic
    R+C netlist build/signoff/<full>/<full>.rc.spice from signoff.pex
    (extracted when missing or older than build/gds/<full>.gds).  A cell
    without a GDS has no layout yet: it is reported as missing, or, with
    `allow_cdl`, simulated from its hand CDL and labelled "CDL" everywhere.
  * the kit flop `dfxtp_1` (= sky130_fd_sc_hd__dfxtp_1): extracted by Magic
    from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
    into build/study/kit/ with the same R+C script as signoff/pex.py.

The bench drivers ID and IC are our sky130_cl7__inv_1 (R+C netlist).
Every netlist is copied into <runs>/netlists/ when the study starts
(`snapshot`) and the decks include the copy: a sign-off run elsewhere that
re-extracts a cell cannot pull a netlist from under a long study.

Per flop the study knows the internal latch (storage) nodes, used for the
node sequences of the max-frequency tests, and which of them are dynamic
(no feedback), used by the retention test.  Nodes missing from a netlist
are dropped (Magic keeps only labelled net names).
"""
import os
import re
import shutil
import subprocess
import time

from study import spice
from study.spice import OUT, PDK_ROOT, StudyError, log

KIT_LIB = "sky130_fd_sc_hd"
KIT_GDS = os.path.join(PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
MAGICRC = os.path.join(PDK_ROOT, "sky130A/libs.tech/magic/sky130A.magicrc")
KIT_DIR = os.path.join(OUT, "kit")
PORTS = {"D", "CLK", "Q", "VGND", "VNB", "VPB", "VPWR"}

# storage nodes (latches) and dynamic ones, per flop (names as in the cell's CDL)
NODES = {
    "detffs_1": dict(latch=["g1", "g2"], dynamic=["g1", "g2"],
                     note="I1 input g1 (samples D while CLK=1), I2 input g2 (CLK=0)"),
    "detffm_1": dict(latch=["A1", "A2"], dynamic=[],
                     note="latch 1 node A1 (transparent CLK=1), latch 2 node A2 (CLK=0)"),
    "detffp_1": dict(latch=["X"], dynamic=[], note="the single latch node X"),
    "dff_1": dict(latch=["M", "S"], dynamic=[], note="master M, slave S"),
    "dfxtp_1": dict(latch=[], dynamic=[], note="kit cell: internal nets unlabelled"),
}


def _subckt(path, top):
    with open(path, errors="replace") as f:
        text = f.read()
    flat = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\s+(.*)$", flat, re.M | re.I)
    if not m:
        raise StudyError(f"{path} has no .subckt {top}")
    ports = [p for p in m.group(1).split() if "=" not in p]
    body = flat[m.end():]
    e = re.search(r"^\.ends", body, re.M | re.I)
    if not e:
        raise StudyError(f"{path}: .subckt {top} has no .ends")
    body = body[:e.start()]
    return ports, body


def snapshot(path, top, wait=120):
    """Copy a netlist into <runs>/netlists/ and return the copy's path.

    build/signoff/ is rewritten by every sign-off run (another job may
    re-extract a cell while a long study runs): the decks include only the
    copy.  A netlist that is missing or has no complete .subckt `top` (being
    rewritten) is waited for up to `wait` seconds."""
    d = os.path.join(spice.RUNS_DIR[0], "netlists")
    os.makedirs(d, exist_ok=True)
    dst = os.path.join(d, os.path.basename(path))
    t_end = time.time() + wait
    while True:
        try:
            with open(path, errors="replace") as f:
                text = f.read()
            if re.search(rf"^\.subckt\s+{re.escape(top)}\s[\s\S]*^\.ends", text, re.M | re.I):
                break
        except OSError:
            pass
        if time.time() > t_end:
            raise StudyError(f"{path}: missing or incomplete netlist of {top}")
        time.sleep(2)
    tmp = f"{dst}.{os.getpid()}"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, dst)
    return dst


def fingerprint(path):
    """Content hash of a netlist, independent of Magic's R/C order (spice.netlist_hash)."""
    return spice.netlist_hash(path)


KIT_SPICE = os.path.join(PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def schematic_devices(short):
    """Transistors in the cell's schematic: our hand CDL, or the kit's spice
    netlist for dfxtp_1; None if not readable."""
    if short == "dfxtp_1":
        path, top = KIT_SPICE, f"{KIT_LIB}__dfxtp_1"
    else:
        path = os.path.join("cells", short, f"sky130_cl7__{short}.cdl")
        top = f"sky130_cl7__{short}"
    try:
        return _count_devices(_subckt(path, top)[1])
    except (OSError, StudyError):
        return None


def _count_devices(body):
    return len(re.findall(r"^[XxMm]\S*\s.*sky130_fd_pr__\S*[np]fet", body, re.M))


def _nets(body):
    toks = set()
    for ln in body.splitlines():
        if ln.startswith("*"):
            continue
        for t in ln.split():
            toks.add(t.split(".")[0].lower())
    return toks


def _our_netlist(short, allow_cdl):
    """(path, kind, gds) of one of our cells."""
    from signoff import common as sc, pex
    full = f"sky130_cl7__{short}"
    gds = os.path.join("build", "gds", f"{full}.gds")
    if os.path.isfile(gds):
        rc = pex.rc_path(short)
        if not os.path.isfile(rc) or os.path.getmtime(rc) < os.path.getmtime(gds):
            log(f"{short}: Magic R+C extraction (signoff.pex)")
            try:
                rc, *_ = pex.extract(short)
            except sc.SignoffError as e:
                raise StudyError(f"{short}: extraction failed: {e}")
        return rc, "R+C", gds
    cdl = os.path.join("cells", short, f"{full}.cdl")
    if allow_cdl and os.path.isfile(cdl):
        return cdl, "CDL", None
    raise StudyError(f"{short}: no layout yet (missing {gds})")


KIT_TCL = """gds readonly true
gds read {gds}
load {top}
select top cell
extract do local
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {top}.rc.spice
quit -noprompt
"""


def kit_netlist(short):
    """Magic R+C netlist of sky130_fd_sc_hd__<short> in build/study/kit/ (cached)."""
    top = f"{KIT_LIB}__{short}"
    d = os.path.join(KIT_DIR, top)
    out = os.path.join(d, f"{top}.rc.spice")
    if os.path.isfile(out) and os.path.getmtime(out) > os.path.getmtime(KIT_GDS):
        return out
    if not os.path.isfile(KIT_GDS):
        raise StudyError(f"missing kit GDS {KIT_GDS}")
    if shutil.which("magic") is None:
        raise StudyError("magic not on PATH")
    os.makedirs(d, exist_ok=True)
    tcl = os.path.join(d, "pex.tcl")
    with open(tcl, "w") as f:
        f.write(KIT_TCL.format(gds=KIT_GDS, top=top))
    if os.path.exists(out):
        os.remove(out)
    log(f"{top}: Magic R+C extraction into {d}")
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC,
                        os.path.abspath(tcl)], cwd=d, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True,
                       errors="replace", timeout=600)
    with open(os.path.join(d, "magic.log"), "w") as f:
        f.write(p.stdout)
    if p.returncode != 0 or not os.path.isfile(out):
        raise StudyError(f"Magic extraction of {top} failed (see {d}/magic.log)")
    return out


def inv_netlist():
    """R+C netlist of sky130_cl7__inv_1 (the bench drivers), snapshot copy."""
    rc, kind, _ = _our_netlist("inv_1", allow_cdl=False)
    return snapshot(rc, "sky130_cl7__inv_1")


def signoff_status(name, gds):
    """Sign-off state of one of our cells from build/signoff/summary.json (the
    last signoff.run_all that included it), valid only when newer than its GDS:
    'pass', 'FAIL (<steps>)' or 'not run since the GDS changed'."""
    import json
    full = f"sky130_cl7__{name}"
    js = os.path.join("build", "signoff", "summary.json")
    try:
        with open(js) as f:
            cell = json.load(f)["cells"].get(full)
        fresh = os.path.getmtime(js) >= os.path.getmtime(gds)
    except (OSError, ValueError, KeyError, AttributeError):
        cell, fresh = None, False
    if not cell or not fresh:
        return "not run since the GDS changed"
    bad = [k for k, v in cell.items() if isinstance(v, dict) and not v.get("ok")]
    if "error" in cell:
        bad.append("cell")
    return f"FAIL ({', '.join(bad)})" if bad else "pass"


def check_name(name):
    """StudyError unless `name` is a known flop (no file access)."""
    from cells import library
    if name in ("dfxtp_1", f"{KIT_LIB}__dfxtp_1"):
        return
    try:
        rec = library.get(name)
    except library.UnknownCell as e:
        raise StudyError(str(e))
    if rec["kind"] != "flop":
        raise StudyError(f"{name} is not a flop (kind {rec['kind']})")


def get(name, allow_cdl=False):
    """Flop record: name, label, subckt, edge, netlist, kind, gds, ports, nodes."""
    from cells import library
    if name in ("dfxtp_1", f"{KIT_LIB}__dfxtp_1"):
        short = "dfxtp_1"
        subckt = f"{KIT_LIB}__dfxtp_1"
        netlist, kind, gds = kit_netlist(short), "R+C", KIT_GDS
        edge, label = "rising", "hd dfxtp_1"
        signoff = "kit cell"
    else:
        try:
            rec = library.get(name)
        except library.UnknownCell as e:
            raise StudyError(str(e))
        if rec["kind"] != "flop":
            raise StudyError(f"{name} is not a flop (kind {rec['kind']})")
        short, subckt, edge = rec["short"], rec["name"], rec["edge"]
        netlist, kind, gds = _our_netlist(short, allow_cdl)
        label = short if kind == "R+C" else f"{short} (CDL)"
        signoff = signoff_status(short, gds) if gds else "no layout"
    source = netlist
    netlist = snapshot(netlist, subckt)
    ports, body = _subckt(netlist, subckt)
    if set(ports) != PORTS:
        raise StudyError(f"{netlist}: ports {' '.join(ports)} != {' '.join(sorted(PORTS))}")
    nets = _nets(body)
    cfg = NODES.get(short, dict(latch=[], dynamic=[], note=""))
    latch = [n for n in cfg["latch"] if n.lower() in nets]
    dyn = [n for n in cfg["dynamic"] if n.lower() in nets]
    return dict(name=short, label=label, subckt=subckt, edge=edge, netlist=netlist,
                schematic_devices=schematic_devices(short),
                source=source, netlist_fp=fingerprint(netlist),
                kind=kind, gds=gds, ports=ports, signoff=signoff, devices=_count_devices(body),
                latch=latch, dynamic=dyn, node_note=cfg["note"],
                missing_nodes=[n for n in cfg["latch"] if n not in latch])
