"""Bad input to the sign-off scripts gives ONE clear line (naming the file)
and a non-zero exit, never a traceback.

    .venv/bin/python -m pytest tests/test_signoff_badinput.py -v

Each CLI runs in a throw-away project root under tmp_path (symlinks to
signoff/, tech/, cells/library.py) so missing files are really missing.
"""
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
MODULES = ["contexts", "drc_magic", "drc_klayout", "cdl", "lvs", "pex", "sim"]


@pytest.fixture
def root(tmp_path):
    r = tmp_path / "root"
    (r / "cells").mkdir(parents=True)
    (r / "build" / "gds").mkdir(parents=True)
    os.symlink(os.path.join(ROOT, "signoff"), r / "signoff")
    os.symlink(os.path.join(ROOT, "tech"), r / "tech")
    os.symlink(os.path.join(ROOT, "cells", "library.py"), r / "cells" / "library.py")
    return r


def run(root, *args, env=None):
    p = subprocess.run([sys.executable, "-m", *args], cwd=root, env=env,
                       stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                       timeout=300)
    return p.returncode, p.stdout, p.stderr


def one_line(rc, out, err, *needles):
    assert rc != 0, (out, err)
    assert "Traceback" not in out + err, err
    lines = [ln for ln in err.splitlines() if ln.strip()]
    assert len(lines) == 1, err
    for n in needles:
        assert n in lines[0], lines[0]
    return lines[0]


def put_cdl(root, case, short="inv_1"):
    d = root / "cells" / short
    d.mkdir(parents=True, exist_ok=True)
    dst = d / f"sky130_cl7__{short}.cdl"
    shutil.copyfile(os.path.join(CASES, case), dst)
    return f"cells/{short}/sky130_cl7__{short}.cdl"


@pytest.mark.parametrize("mod", MODULES + ["run_all"])
def test_unknown_cell(root, mod):
    one_line(*run(root, f"signoff.{mod}", "nand9_7"), "unknown cell", "nand9_7")


@pytest.mark.parametrize("mod", ["contexts", "drc_magic", "drc_klayout", "pex"])
def test_missing_gds(root, mod):
    one_line(*run(root, f"signoff.{mod}", "inv_1"), "missing GDS",
             "build/gds/sky130_cl7__inv_1.gds")


def test_missing_gds_lvs(root):
    put_cdl(root, "signoff_good.cdl")
    one_line(*run(root, "signoff.lvs", "inv_1"), "missing GDS",
             "build/gds/sky130_cl7__inv_1.gds")


def test_missing_tap_gds(root):
    (root / "build" / "gds" / "sky130_cl7__inv_1.gds").write_bytes(b"")
    line = one_line(*run(root, "signoff.contexts", "inv_1"), "GDS")
    assert "sky130_cl7__inv_1.gds" in line or "sky130_cl7__tap_1.gds" in line


def test_garbage_gds(root):
    (root / "build" / "gds" / "sky130_cl7__inv_1.gds").write_bytes(b"not a gds file\n" * 4)
    (root / "build" / "gds" / "sky130_cl7__tap_1.gds").write_bytes(b"not a gds file\n" * 4)
    one_line(*run(root, "signoff.contexts", "inv_1"), "cannot read GDS",
             "build/gds/sky130_cl7__inv_1.gds")


@pytest.mark.parametrize("mod", ["cdl", "lvs"])
def test_missing_cdl(root, mod):
    one_line(*run(root, f"signoff.{mod}", "inv_1"), "missing CDL",
             "cells/inv_1/sky130_cl7__inv_1.cdl")


BAD = {
    "signoff_nosubckt.cdl": "outside .subckt",
    "signoff_empty.cdl": "no .subckt",
    "signoff_noends.cdl": "no .ends",
    "signoff_baddevice.cdl": "bad device line",
    "signoff_badwidth.cdl": "non-numeric w=",
    "signoff_badmodel.cdl": "unknown model",
    "signoff_portorder.cdl": "ports()",
}


@pytest.mark.parametrize("case", sorted(BAD))
@pytest.mark.parametrize("mod", ["cdl", "lvs"])
def test_bad_cdl(root, case, mod):
    rel = put_cdl(root, case)
    # the CDL is vetted before any GDS is needed or netgen runs
    one_line(*run(root, f"signoff.{mod}", "inv_1"), rel, BAD[case])


def test_bad_cdl_option(root):
    rc, out, err = run(root, "signoff.cdl", "inv_1", "--cdl",
                       os.path.join(CASES, "signoff_good.cdl"))
    assert rc == 0, err
    assert out.startswith("[cdl] sky130_cl7__inv_1 "), out
    one_line(*run(root, "signoff.cdl", "inv_1", "--cdl",
                  os.path.join(CASES, "signoff_noends.cdl")),
             "signoff_noends.cdl", "no .ends")


def test_sim_missing_netlist(root):
    one_line(*run(root, "signoff.sim", "inv_1"), "missing R+C netlist",
             "sky130_cl7__inv_1.rc.spice")
    one_line(*run(root, "signoff.sim", "inv_1", "--netlist", "nowhere.spice"),
             "missing netlist", "nowhere.spice")


def test_sim_netlist_without_cell(root):
    one_line(*run(root, "signoff.sim", "inv_1", "--netlist",
                  os.path.join(CASES, "signoff_good.cdl").replace("good", "empty")),
             "signoff_empty.cdl", "no .subckt sky130_cl7__inv_1")


def test_missing_tool(root):
    """With magic off the PATH, a step that needs it says so in one line."""
    import klayout.db as db
    for short, w in (("inv_1", 1.38), ("tap_1", 0.46)):
        lay = db.Layout()
        c = lay.create_cell(f"sky130_cl7__{short}")
        c.shapes(lay.layer(68, 20)).insert(db.DBox(0, -0.24, w, 0.24))
        lay.write(str(root / "build" / "gds" / f"sky130_cl7__{short}.gds"))
    tools = root / "bin"
    tools.mkdir()
    os.symlink(sys.executable, tools / "python3")
    env = dict(os.environ, PATH=str(tools))
    one_line(*run(root, "signoff.pex", "inv_1", env=env), "missing tool 'magic'")
    one_line(*run(root, "signoff.drc_klayout", "inv_1", env=env), "missing tool 'klayout'")


# ---- no check passes on an empty or missing input (issue #8) ---------------
def _bad_gds(path, how, top):
    """Write a bad GDS: zero bytes, a GDS without `top`, or `top` with no shapes."""
    import klayout.db as db
    if how == "zero":
        path.write_bytes(b"")
        return
    lay = db.Layout()
    c = lay.create_cell(top if how == "emptycell" else "other_cell")
    if how == "nocell":
        c.shapes(lay.layer(68, 20)).insert(db.Box(0, 0, 460, 2380))
    lay.write(str(path))


GDS_MSG = {"zero": "cannot read GDS", "nocell": "has no cell named", "emptycell": ""}
GDS_STEPS = [("contexts", "inv_1"), ("drc_magic", "inv_1"), ("drc_klayout", "inv_1"),
             ("lvs", "inv_1"), ("pex", "inv_1"), ("sim_flop", "detffs_1")]


@pytest.mark.parametrize("how", sorted(GDS_MSG))
@pytest.mark.parametrize("mod,short", GDS_STEPS)
def test_bad_gds_fails(root, mod, short, how):
    """Each GDS-reading step fails in one line naming the GDS on an empty
    file, a GDS without the cell, and the cell without shapes."""
    shutil.copy(os.path.join(ROOT, "build", "gds", "sky130_cl7__tap_1.gds"),
                root / "build" / "gds")
    put_cdl(root, "signoff_good.cdl")
    rel = f"build/gds/sky130_cl7__{short}.gds"
    _bad_gds(root / rel, how, f"sky130_cl7__{short}")
    one_line(*run(root, f"signoff.{mod}", short), rel, GDS_MSG[how])


@pytest.mark.parametrize("how", sorted(GDS_MSG))
def test_bad_gds_fails_kit_xor(root, how):
    rel = "build/gds/sky130_cl7__inv_1.gds"
    _bad_gds(root / rel, how, "sky130_cl7__inv_1")
    rc, out, err = run(root, "signoff.kit_xor", "inv_1")
    assert rc != 0 and "[kit-xor]" not in out, out
    one_line(rc, out, err, rel, GDS_MSG[how])


@pytest.mark.parametrize("mod", ["cdl", "lvs"])
def test_zero_byte_cdl(root, mod):
    (root / "cells" / "inv_1").mkdir()
    (root / "cells" / "inv_1" / "sky130_cl7__inv_1.cdl").write_text("")
    one_line(*run(root, f"signoff.{mod}", "inv_1"), "cells/inv_1/sky130_cl7__inv_1.cdl",
             "no .subckt")


@pytest.mark.parametrize("mod,short", [("sim", "inv_1"), ("sim_flop", "detffs_1")])
def test_zero_byte_netlist(root, mod, short):
    (root / "empty.spice").write_text("")
    one_line(*run(root, f"signoff.{mod}", short, "--netlist", "empty.spice"),
             "empty.spice", f"no .subckt sky130_cl7__{short}")


def test_sim_flop_missing_netlist(root):
    one_line(*run(root, "signoff.sim_flop", "detffs_1", "--netlist", "nowhere.spice"),
             "missing netlist", "nowhere.spice")
    one_line(*run(root, "signoff.sim_flop", "detffs_1"), "missing GDS",
             "build/gds/sky130_cl7__detffs_1.gds")


@pytest.mark.parametrize("mod,short", [("sim", "inv_1"), ("sim_flop", "detffs_1")])
def test_netlist_without_devices(root, mod, short):
    """A .subckt with the right ports and no device is no pass."""
    ports = " ".join(__import__("cells.library", fromlist=["ports"]).ports(short))
    (root / "nodev.spice").write_text(f".subckt sky130_cl7__{short} {ports}\n.ends\n")
    rc, out, err = run(root, f"signoff.{mod}", short, "--netlist", "nodev.spice")
    assert rc != 0 and "Traceback" not in out + err, out + err
    assert "no devices" in out + err, out + err
