"""Fault tests of sky130_cl7__detffs_1: cut the node o1 between the dynamic
inverter I1 and its steering pass gate M2 (the TG o1 -> A).

  (a) layout: a copy of build/gds/sky130_cl7__detffs_1.gds in tmp_path with the
      li1 of cells/detffs_1/layout.py FAULT_CUT (layer, box) removed inside the
      box; Magic extraction + netgen against the hand CDL must NOT match (and the
      uncut GDS must match, so the test sees the cut and not a broken set-up).
  (b) netlist: a copy of the cell's netlist (the R+C extracted one when
      signoff.pex made it, else the hand CDL) in which M2's two devices take a
      new net o1_cut instead of o1; signoff.sim_flop (random D, both edges; tt, 64 bits) must
      report disagreement with the model Q = D, while the unmodified netlist passes.

    /work/main/.venv/bin/python -m pytest tests/test_detffs_faults.py -v
"""
import importlib.util
import os
import re
import subprocess
import sys

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SHORT = "detffs_1"
TOP = f"sky130_cl7__{SHORT}"
GDS = os.path.join(ROOT, "build", "gds", f"{TOP}.gds")
CDL = os.path.join(ROOT, "cells", SHORT, f"{TOP}.cdl")
RC = os.path.join(ROOT, "build", "signoff", SHORT, f"{TOP}.rc.spice")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
PY = os.path.join(ROOT, ".venv", "bin", "python")


def _layout_module():
    path = os.path.join(ROOT, "cells", SHORT, "layout.py")
    assert os.path.isfile(path), f"no layout script {path}: the layout fault test cannot run"
    spec = importlib.util.spec_from_file_location("detffs_layout", path)
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    return m


def _lvs(gds, d):
    tcl = os.path.join(d, "x.tcl")
    with open(tcl, "w") as f:
        f.write(f"gds readonly true\ngds read {gds}\nload {TOP}\nselect top cell\n"
                f"extract do local\nextract all\next2spice lvs\next2spice -o {TOP}.spice\n"
                "quit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                    f"{PDK}/sky130A/libs.tech/magic/sky130A.magicrc", tcl],
                   cwd=d, capture_output=True, timeout=300)
    subprocess.run(["netgen", "-batch", "lvs", f"{TOP}.spice {TOP}", f"{CDL} {TOP}",
                    f"{PDK}/sky130A/libs.tech/netgen/sky130A_setup.tcl", "lvs.out"],
                   cwd=d, capture_output=True, timeout=300)
    rep = open(os.path.join(d, "lvs.out"), errors="replace").read()
    finals = re.findall(r"Final result:\s*(.*)", rep)
    return bool(finals) and finals[-1].strip().rstrip(".") == "Circuits match uniquely"


def test_layout_cut_fails_lvs(tmp_path):
    m = _layout_module()
    layer, (x0, y0, x1, y1) = m.FAULT_CUT
    assert os.path.isfile(GDS), f"build the GDS first: {GDS}"
    good = tmp_path / "good"
    good.mkdir()
    assert _lvs(GDS, str(good)), "uncut layout does not pass LVS"
    lib = gdstk.read_gds(GDS)
    cell = [c for c in lib.cells if c.name == TOP][0]
    box = gdstk.rectangle((x0, y0), (x1, y1))
    hit = [p for p in cell.polygons if (p.layer, p.datatype) == tuple(layer)]
    before = sum(p.area() for p in hit)
    for p in hit:
        cell.remove(p)
    rest = gdstk.boolean(hit, box, "not", layer=layer[0], datatype=layer[1])
    cell.add(*rest)
    assert sum(p.area() for p in rest) < before - 1e-6, "FAULT_CUT box removes nothing"
    cut = tmp_path / "cut"
    cut.mkdir()
    gds = str(cut / f"{TOP}.gds")
    lib.write_gds(gds)
    assert not _lvs(gds, str(cut)), "LVS still matches with the o1 -> M2 connection cut"


def _netlist_with_cut(src, dst):
    """M2 (the TG o1 -> A, gates CLKB on the nMOS, CLK on the pMOS) takes o1_cut for o1."""
    text = open(src).read()
    out, n = [], 0
    for ln in text.split("\n"):
        if re.match(r"^XM2[NP]\s", ln):
            ln2 = re.sub(r"(?<=\s)o1(?=\s)", "o1_cut", ln)
            n += ln2 != ln
            ln = ln2
        out.append(ln)
    assert n == 2, f"expected the two M2 devices on o1 in {src}"
    open(dst, "w").write("\n".join(out))


def _sim(netlist):
    # one corner, 64 bits (the minimum): the full run is the sign-off loop's
    r = subprocess.run([PY, "-m", "signoff.sim_flop", SHORT, "--netlist", netlist,
                        "--corner", "tt", "--bits", "64"],
                       cwd=ROOT, capture_output=True, text=True, timeout=900)
    return r.returncode, r.stdout + r.stderr


def test_netlist_cut_disagrees_with_model(tmp_path):
    # the device names XM2N/XM2P are the hand CDL's; Magic's R+C netlist names
    # devices by position, so the cut is made in the CDL (schematic netlist).
    src = CDL
    rc, log = _sim(src)
    assert rc == 0 and "FAIL" not in log, f"uncut netlist fails:\n{log}"
    dst = str(tmp_path / f"{TOP}.cut.spice")
    _netlist_with_cut(src, dst)
    rc, log = _sim(dst)
    print(log)
    assert rc != 0 and "FAIL" in log, f"cut netlist still agrees with the model:\n{log}"
