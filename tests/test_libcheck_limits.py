"""signoff.libcheck just past and just inside its limits (issue 20).

Per corner, several cells of every kind and every entry kind the check
judges (the first and last entry of each kind of each cell): a copy of the
regenerated file (its header and the one cell) with ONE entry moved 10% of
its allowance beyond the limit, above or below, fails and names the cell
and that entry, and no other; moved to 10% of the allowance within the
limit it passes.  The limits are the README's, written here apart from
signoff/libcheck.py: entries within 10%; energies within 10% or 2% of the
cell's largest energy; leakage within 10% or 10 fW; setup, hold and pulse
widths within 3% or 10 ps (a hold up to minus the smaller setup at the
same point above the measured one where the window rule raised it).  The
measured value (or range) is the check's kept one (libcheck.measured: no
new simulation); a table is scaled (or shifted, when the target has the
other sign) so that its value at the check's point is the target, a
constraint entry shifted, an attribute set.  Also the items of
tests/fixtures/c-r2-limits at every corner, relative to the measured value,
with the other corners' files clean.
"""
import functools
import json
import os
import re

import pytest

from cells import library
from char import liberty
from signoff import libcheck
from tests.test_libcheck import FIX, ROOT, _cell_block, _group
from tests.test_liberty import LIBS, built_lib

TOL, E_FLOOR, LEAK_FLOOR = 0.10, 0.02, 1e-14      # the README's limits
CONSTR_ABS, CONSTR_TOL = 10e-12, 0.03
CELLS = [c for c in ["inv_1", "nand2_1", "nand3_1", "aoi22_1", "mux2_1", "xor2_1", "fa_1",
                     "dff_1", "detffs_1", "detffm_1", "detffp_1"] if c in library.built()]
# kind of an entry by the check's name of it (the first match)
KINDS = [(r"^CLK->Q \w+ cell_", "clock-to-Q delay"),
         (r"^CLK->Q \w+ \w+_trans", "clock-to-Q transition"), (r"^\w+->\w+ cell_", "delay"),
         (r"^\w+->\w+ \w+_transition", "transition"),
         (r"^\w+->\w+ \w+_power", "power"), (r"^Q \w+_power", "Q power"),
         (r"^CLK \w+_power", "CLK power"), (r" rise_capacitance$", "rise capacitance"),
         (r" fall_capacitance$", "fall capacitance"), (r" capacitance$", "capacitance"),
         (r"^leakage when", "leakage"), (r"^cell_leakage_power$", "cell leakage"),
         (r"^setup_.*\(CLK 0.03 ns", "setup"), (r"^setup_", "setup off the diagonal"),
         (r"^hold_.*\(CLK 0.03 ns", "hold"), (r"^hold_", "hold off the diagonal"),
         (r"min_pulse_width", "min pulse width"), (r"timing_sense$", None)]
CONSTR = ("setup", "setup off the diagonal", "hold", "hold off the diagonal", "min pulse width")
POWER = ("power", "Q power", "CLK power")
CORNERS = [pytest.param(c, marks=pytest.mark.xdist_group(f"libcheck_{c}")) for c in sorted(LIBS)]


def kind(what):
    for pat, k in KINDS:
        if re.search(pat, what):
            return k
    raise AssertionError(f"no kind for {what!r}")


def allowance(k, v, emax):
    """The README's allowance at a measured value v of kind k (emax: the
    cell's largest energy)."""
    if k in CONSTR:
        return max(CONSTR_TOL * abs(v), CONSTR_ABS)
    floor = LEAK_FLOOR if "leakage" in k else E_FLOOR * emax if k in POWER else 0.0
    return max(TOL * abs(v), floor)


@functools.lru_cache(maxsize=None)
def corner_data(corner):
    """(text, header text, parsed file, conditions, {cell: Compare}) of the
    regenerated file: the check's comparison of each cell from its kept
    measurement."""
    os.chdir(ROOT)
    path = built_lib(corner)
    text = open(path).read()
    lib = liberty.read(path)
    cond = libcheck.conditions(lib, path)
    cmps = {}
    for short in CELLS:
        data, _ = libcheck.measured(short, cond)
        cmps[short] = libcheck.compare_cell(lib, short, data, cond)
    return text, text[:text.index("\n  cell (") + 1], lib, cond, cmps


# ------------------------------------------------------------ text damage
def _numbers(text, span, fn):
    """Every number of the `values (...)` inside span through fn."""
    m = re.compile(r"values \((.*?)\);", re.S).search(text, *span)
    assert m, text[span[0]:span[1]]
    new = re.sub(r"-?\d+\.\d+(?:[eE][-+]?\d+)?", lambda x: f"{fn(float(x.group())):.10g}",
                 m.group(1))
    return text[:m.start(1)] + new + text[m.end(1):]


def _attr(text, span, name, value):
    m = re.compile(rf"\n\s+{name} : (\S+);").search(text, *span)
    assert m, name
    return text[:m.start(1)] + f"{value:.10g}" + text[m.end(1):]


def damage(block, lib, short, what, table, target):
    """The cell's text `block` with its entry `what` (value `table` at the
    check's point, SI units) moved to `target`."""
    whole = (0, len(block))
    k = kind(what)
    scale = {"leakage": 1e9, "cell leakage": 1e9}.get(k, 1e12 if "capacit" in k or k in POWER
                                                     else 1e9)

    def table_to(span):
        r = target / table if table else -1
        return _numbers(block, span, (lambda v: v * r) if r > 0 else
                        (lambda v: v + (target - table) * scale))
    m = re.match(r"(\w+)->(\w+) (\w+)", what)
    if m and k in ("clock-to-Q delay", "clock-to-Q transition"):
        pin = _group(block, whole, r"pin \(Q\)")
        return table_to(_group(block, _group(block, pin, r"timing \(\)", [
            f"timing_type : {m.group(3)};"]), what.split()[2] + r" \(\S+\)"))
    if m:
        i, o, key = m.groups()
        pin = _group(block, whole, rf"pin \({o}\)")
        grp = r"internal_power \(\)" if k == "power" else r"timing \(\)"
        has = [f'related_pin : "{i}";'] + ([] if k == "power" else
                                            ["timing_type : combinational;"])
        return table_to(_group(block, _group(block, pin, grp, has), key + r" \(\S+\)"))
    if k in ("Q power", "CLK power"):
        pin = _group(block, whole, rf"pin \({what.split()[0]}\)")
        return table_to(_group(block, _group(block, pin, r"internal_power \(\)"),
                               what.split()[1] + r" \(\S+\)"))
    if "capacitance" in k or k == "min pulse width":
        pin, name = what.split()[:2]
        return _attr(block, _group(block, whole, rf"pin \({pin}\)"), name, target * scale)
    if k == "leakage":
        when = what[len("leakage when "):]
        return _attr(block, _group(block, whole, r"leakage_power \(\)", [f'when : "{when}";']),
                     "value", target * scale)
    if k == "cell leakage":
        return _attr(block, whole, "cell_leakage_power", target * scale)
    m = re.match(r"(\w+) (\w+)_constraint \(CLK (\S+) ns, D \w+ (\S+) ns\)", what)
    assert m and k in CONSTR, what
    tt, ddir, cs, ds = m.group(1), m.group(2), float(m.group(3)), float(m.group(4))
    cell = lib.find("cell", library.get(short)["name"])[0]
    tim = [t for t in cell.find("pin", "D")[0].find("timing") if t.attrs["timing_type"] == tt]
    i1, i2, vals = liberty.table(lib, tim[0].find(f"{ddir}_constraint")[0])
    at = (min(range(len(i1)), key=lambda n: abs(i1[n] - cs)),
          min(range(len(i2)), key=lambda n: abs(i2[n] - ds)))
    span = _group(block, _group(block, _group(block, whole, r"pin \(D\)"), r"timing \(\)",
                                [f"timing_type : {tt};"]), f"{ddir}_constraint" + r" \(\S+\)")
    seen = iter(range(len(i1) * len(i2)))
    # the one entry: values row-major, rows index_1 (CLK), columns index_2 (D)
    return _numbers(block, span, lambda v: v + (target - table) * 1e9
                    if divmod(next(seen), len(i2)) == at else v)


def run(tmp_path, corner, short, block, name="x"):
    """(problems, rows) of the check on header + block."""
    _, head, _, _, _ = corner_data(corner)
    path = tmp_path / f"{name}.lib"
    path.write_text(head + block + "}\n")
    return libcheck.check(str(path), [short])


def items(cmp):
    """(what, kind, file value, [lo, hi] measured, low, high) of the first
    and last entry of each kind of a cell."""
    by = {}
    for short, what, table, meas, low, high in sorted(cmp.rows):
        k = kind(what)
        if k:
            by.setdefault(k, []).append((what, k, table, cmp.ref[what], low, high))
    return [r for rows in by.values() for r in {id(x): x for x in (rows[0], rows[-1])}.values()]


def energy_max(cmp):
    return max([abs(v) for r in cmp.rows if kind(r[1]) in POWER for v in cmp.ref[r[1]]]
               or [0.0])


# ------------------------------------------------------------ tests
@pytest.mark.parametrize("short", CELLS)
@pytest.mark.parametrize("corner", CORNERS)
def test_just_past_and_inside(corner, short, tmp_path):
    """Every first/last entry of each kind: 10% of the README's allowance
    past the limit fails naming the entry alone, 10% inside passes; the
    check's limits are the README's."""
    text, _, lib, _, cmps = corner_data(corner)
    cmp = cmps[short]
    assert cmp.errs == [], cmp.errs[:5]
    block = _cell_block(text, short).group(0)[1:]
    emax = energy_max(cmp)
    kinds, bad = set(), []
    for what, k, table, (lo, hi), low, high in items(cmp):
        kinds.add(k)
        a_lo, a_hi = allowance(k, lo, emax), allowance(k, hi, emax)
        assert low == pytest.approx(lo - a_lo, rel=1e-9, abs=1e-30), (what, low, lo - a_lo)
        assert high == pytest.approx(hi + a_hi, rel=1e-9, abs=1e-30), (what, high, hi + a_hi)
        for side, lim, a in (("above", hi, a_hi), ("below", lo, -a_lo)):
            for past, f in ((True, 1.1), (False, 0.9)):
                target = lim + f * a
                errs, rows = run(tmp_path, corner, short, damage(block, lib, short, what, table,
                                                                 target))
                got = [r[2] for r in rows if r[1] == what]
                assert got and got[0] == pytest.approx(target, rel=1e-7, abs=1e-30), \
                    (what, got, target)
                named = [e for e in errs if e.startswith(f"{short} {what}: ")]
                if (past and (len(named) != 1 or len(errs) != 1)) or (not past and errs):
                    bad.append((what, side, "past" if past else "inside", target, errs[:3]))
    assert not bad, bad
    want = {"inv_1": {"delay", "transition", "power", "capacitance", "leakage"},
            "dff_1": {"clock-to-Q delay", "Q power", "CLK power", "setup", "hold",
                      "setup off the diagonal", "hold off the diagonal", "min pulse width",
                      "cell leakage"}}.get(short, set())
    assert want <= kinds, want - kinds


def _case(name):
    with open(os.path.join(FIX, name, "case.json")) as f:
        return json.load(f)


# c-r2-limits items: (cell, entry, factors of the measured value | ps shifts,
# which must fail)
CASE_ITEMS = [
    ("nand2_1", "A->Y cell_rise (worst of the states)", (1.11, 0.89, 1.09, 0.91), (1, 1, 0, 0)),
    ("aoi22_1", "A1->Y rise_transition (worst of the states)", (1.11, 0.89), (1, 1)),
    ("inv_1", "A capacitance", (1.11, 0.89), (1, 1)),
    ("inv_1", "A rise_capacitance", (1.11, 0.89), (1, 1)),
    ("inv_1", "A fall_capacitance", (1.11, 0.89), (1, 1)),
    ("dff_1", "setup_rising rise_constraint (CLK 0.03 ns, D rise 0.03 ns)", (11, -11, 9, -9),
     (1, 1, 0, 0)),
    ("dff_1", "hold_rising fall_constraint (CLK 0.03 ns, D fall 0.03 ns)", (11, -11), (1, 1)),
    ("xor2_1", "A->X rise_power", (1.11, 0.89), (1, 1)),
    ("nand3_1", "leakage when A & B & C", (1.11, 0.89), (1, 1)),
]


@pytest.mark.parametrize("corner", CORNERS)
def test_case_limits(corner, tmp_path):
    """tests/fixtures/c-r2-limits: each listed item x 1.11 / x 0.89 (setup
    and hold +-11 ps) of the measured value fails naming its cell and entry,
    x 1.09 / x 0.91 (+-9 ps) passes; the damage in this corner's file only,
    the other corners' files pass.  The leakage state is nand3_1's largest
    (the others are at the 10 fW floor: 10% of them is inside it); xor2_1's
    rise_power is above the 2% energy floor."""
    case = _case("c-r2-limits")
    assert len(case["damaged_copies_of_the_regenerated_tt_file"]) == 10
    text, _, lib, _, cmps = corner_data(corner)
    # the cells' items cover every kind, the floors and the raised-hold rule
    rules = set()
    for cmp in cmps.values():
        emax = energy_max(cmp)
        for what, k, table, (lo, hi), low, high in items(cmp):
            v = max(abs(lo), abs(hi))
            rules |= {k, "energy floor" if k in POWER and E_FLOOR * emax > TOL * v else "",
                      "10 ps" if k in CONSTR and CONSTR_ABS > CONSTR_TOL * v else "",
                      "3%" if k in CONSTR and CONSTR_ABS < CONSTR_TOL * v else "",
                      "raised hold" if "hold" in k and hi > lo else ""}
    want = {k for _, k in KINDS if k} | {"energy floor", "10 ps", "3%", "raised hold"}
    assert want <= rules, want - rules
    for short, what, moves, fails in CASE_ITEMS:
        cmp = cmps[short]
        row = [r for r in cmp.rows if r[1] == what]
        assert row, (short, what, sorted(r[1] for r in cmp.rows))
        table, meas = row[0][2], row[0][3]
        if kind(what) in POWER:
            assert abs(meas) * TOL > E_FLOOR * energy_max(cmp), (short, what)
        if kind(what) == "leakage":
            assert abs(meas) * TOL > LEAK_FLOOR, (short, what)
        block = _cell_block(text, short).group(0)[1:]
        for mv, fail in zip(moves, fails):
            target = meas + mv * 1e-12 if kind(what) in CONSTR else meas * mv
            errs, _ = run(tmp_path, corner, short, damage(block, lib, short, what, table, target))
            assert (errs != [] and all(e.startswith(f"{short} {what}: ") for e in errs)) \
                if fail else errs == [], (corner, short, what, mv, errs[:3])
        for other in sorted(set(LIBS) - {corner}):
            t2, _, _, _, _ = corner_data(other)
            assert run(tmp_path, other, short, _cell_block(t2, short).group(0)[1:])[0] == []
