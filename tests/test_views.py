"""Committed views equal the regenerated ones; the LEF check catches a pin
moved off its shape (damage applied to several cells)."""
import os
import re
import subprocess
import sys

import pytest

from cells import library
from views import lef_check

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PY = sys.executable


def regen(tmp_path, module, name, *args):
    out = tmp_path / name
    subprocess.run([PY, "-m", module, str(out), *args], cwd=ROOT, check=True,
                   capture_output=True)
    return out.read_text()


def test_lef_regenerates_equal(tmp_path):
    assert regen(tmp_path, "views.lef", "a.lef", *library.built()) == \
        open(os.path.join(ROOT, "views/sky130_cl7.lef")).read()


def test_verilog_regenerates_equal(tmp_path):
    assert regen(tmp_path, "views.verilog", "a.v", *library.built()) == \
        open(os.path.join(ROOT, "views/sky130_cl7.v")).read()


def test_committed_lef_on_gds():
    os.chdir(ROOT)
    assert lef_check.check("views/sky130_cl7.lef") == []


WITH_INPUTS = [c for c in library.built() if library.CELLS[c]["inputs"]]


@pytest.fixture(scope="module")
def fresh_lef(tmp_path_factory):
    """The LEF written from the current GDS (the committed one may lag a new
    cell; test_lef_regenerates_equal says so)."""
    return regen(tmp_path_factory.mktemp("lef"), "views.lef", "fresh.lef", *library.built())


@pytest.mark.parametrize("short", WITH_INPUTS)
def test_moved_pin_is_caught(tmp_path, short, fresh_lef):
    """Shift the first RECT/POLYGON of the first input pin by 0.1 um in x;
    the unmoved pin passes the same check first."""
    os.chdir(ROOT)
    text = fresh_lef
    name = library.get(short)["name"]
    pin = library.get(short)["inputs"][0]
    m = re.search(rf"MACRO {name}\n.*?  PIN {pin}\n.*?\n( +(RECT|POLYGON) ([^;]*);)", text, re.S)
    vals = m.group(3).split()
    moved = " ".join(f"{float(v) + (0.1 if i % 2 == 0 else 0):.3f}" for i, v in enumerate(vals))
    good = tmp_path / "good.lef"
    good.write_text(text)
    assert not any(f"pin {pin}" in e for e in lef_check.check(str(good)))
    bad = text[:m.start(3)] + moved + " " + text[m.end(3):]
    f = tmp_path / "bad.lef"
    f.write_text(bad)
    errs = lef_check.check(str(f))
    assert any(f"pin {pin}" in e for e in errs), errs


def test_empty_lef_fails(tmp_path):
    f = tmp_path / "empty.lef"
    f.write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    assert lef_check.check(str(f))


def _lef_check_cli(*args):
    p = subprocess.run([PY, "-m", "views.lef_check", *args], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode != 0, p.stdout + p.stderr
    assert "Traceback" not in p.stdout + p.stderr, p.stderr
    return p.stdout + p.stderr


def test_lef_check_empty_or_missing_lef(tmp_path):
    f = tmp_path / "zero.lef"
    f.write_text("")
    assert "no MACRO" in _lef_check_cli(str(f))
    assert "nowhere.lef" in _lef_check_cli(str(tmp_path / "nowhere.lef"))


@pytest.mark.parametrize("how", ["zero", "emptycell", "missing"])
def test_lef_check_bad_gds(tmp_path, how):
    """The inv_1 macro checked against a bad GDS: a clear failure naming it."""
    import klayout.db as kdb
    text = open(os.path.join(ROOT, "views/sky130_cl7.lef")).read()
    m = re.search(r"^MACRO sky130_cl7__inv_1\n.*?^END sky130_cl7__inv_1\n", text, re.S | re.M)
    lef = tmp_path / "inv_1.lef"
    lef.write_text(m.group(0))
    gds = tmp_path / "sky130_cl7__inv_1.gds"
    if how == "zero":
        gds.write_bytes(b"")
    elif how == "emptycell":
        lay = kdb.Layout()
        lay.create_cell("sky130_cl7__inv_1")
        lay.write(str(gds))
    out = _lef_check_cli(str(lef), str(tmp_path))
    assert "sky130_cl7__inv_1" in out, out
