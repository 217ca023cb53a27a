"""The pin-access counter: every input of every built cell has >= 2 points,
and a cell whose pins are boxed in by foreign met1 is caught."""
import pytest
import klayout.db as kdb

from cells import library
from tests import damage
from views import pin_access

INPUT_CELLS = [c for c in library.built() if library.CELLS[c]["inputs"]]
# one cell of each group: inverter, gate, arithmetic (li1 and met1 pins), flop
DAMAGED = ["inv_1", "nand2_1", "fa_1", "cmp42_1", "detffm_1"]


@pytest.mark.parametrize("short", INPUT_CELLS)
def test_every_input_has_two_points(short):
    tab = pin_access.cell_table(short)
    assert tab and all(len(p) >= pin_access.MIN_POINTS for p in tab.values()), tab


def block_met1(ly, top):
    """A foreign met1 sheet over the whole cell, 0.1 um clear of the cell's
    own met1 (so it joins no net): no pad or via landing keeps m1.2 from it."""
    m1 = damage.layer(ly, damage.T.MET1)
    own = kdb.Region(top.shapes(m1)).merged()
    sheet = kdb.Region(kdb.Box(0, 0, top.bbox().right, 2380)) - own.sized(100)
    top.shapes(m1).insert(sheet)


@pytest.mark.parametrize("short", DAMAGED)
def test_blocked_pins_are_caught(tmp_path, short):
    root = damage.scratch(tmp_path, short)
    damage.edit(root, short, block_met1)
    r = damage.run(root, "views.pin_access", short)
    assert r.returncode == 1 and "FAIL (< 2)" in r.stdout, r.stdout + r.stderr


def test_unknown_cell_and_missing_gds(tmp_path):
    r = damage.run(tmp_path, "views.pin_access", "nosuch_1")
    assert r.returncode == 2 and "unknown cell" in r.stderr and "Traceback" not in r.stderr
    r = damage.run(tmp_path, "views.pin_access", "inv_1")
    assert r.returncode == 2 and "Traceback" not in r.stderr and r.stderr.count("\n") == 1, r.stderr
