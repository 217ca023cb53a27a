"""signoff.libcheck: the Liberty files against ngspice benches made apart
from the characterizer (signoff/libsim.py, signoff/libsim_flop.py).

The regenerated file of every corner passes; damaged copies fail and name
each damaged cell: every setup value halved and every input pin
capacitance halved (what the damaged generators of issue 14 write), holds
made 50 ps earlier, pulse widths halved, the first cell_rise of several
cells halved, internal power and leakage halved, positive_unate and
negative_unate swapped, every setup/hold table transposed (issue 18).
Limits, one entry just past and just inside: tests/test_libcheck_limits.py.
The cases of tests/fixtures/: c-r1-states (issue 13: each listed
side-input state simulated with the case's stimulus, the table at or above
0.9 x the slowest, at tt and ss), c-r1-entries (issue 14: pin capacitance
and dff_1 setup/hold against the reference values measured by the
independent checker) and c-r2-sense-axes (issue 18: timing_sense of the
listed arcs, dff_1's setup off the table's diagonal).  Bad input gives one
line.  A cell's measurement is kept beside its netlist, so the damaged
copies of a corner reuse the first one.
"""
import json
import os
import re
import subprocess
import sys

import pytest

from cells import library
from char import liberty
from signoff import libcheck, libsim, libsim_flop
from tests.test_liberty import built_lib, LIBS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIX = os.path.join(ROOT, "tests", "fixtures")
FLOPS = [c for c in library.built() if library.CELLS[c]["kind"] == "flop"]
INPUT_CELLS = [c for c in library.built() if library.CELLS[c]["inputs"]]


# the tests of a corner run in one pytest worker (its measurement is made
# there once and kept)
CORNERS = [pytest.param(c, marks=pytest.mark.xdist_group(f"libcheck_{c}")) for c in sorted(LIBS)]


def check(path, cells=None):
    os.chdir(ROOT)
    return libcheck.check(str(path), cells)


def _scale_values(block, k):
    """Every number inside the `values (...)` of a text block, times k."""
    return re.sub(r"values \((.*?)\);", lambda m: "values (" + re.sub(
        r"-?\d+\.\d+", lambda x: f"{float(x.group()) * k:.5f}", m.group(1)) + ");",
        block, flags=re.S)


def _damage_groups(text, head, k):
    """Scale the tables of every timing group whose header matches `head`."""
    return re.sub(r"timing \(\) \{\s*related_pin : \"CLK\";\s*timing_type : " + head
                  + r";.*?\n      \}", lambda m: _scale_values(m.group(0), k), text, flags=re.S)


def _shift_groups(text, head, dt):
    def shift(m):
        return re.sub(r"values \((.*?)\);", lambda v: "values (" + re.sub(
            r"-?\d+\.\d+", lambda x: f"{float(x.group()) + dt:.5f}", v.group(1)) + ");",
            m.group(0), flags=re.S)
    return re.sub(r"timing \(\) \{\s*related_pin : \"CLK\";\s*timing_type : " + head
                  + r";.*?\n      \}", shift, text, flags=re.S)


def _cell_block(text, short):
    full = library.get(short)["name"]
    m = re.search(rf"\n  cell \({re.escape(full)}\) \{{.*?\n  \}}\n", text, re.S)
    assert m, short
    return m


def _in_cell(text, short, fn):
    m = _cell_block(text, short)
    return text[:m.start()] + fn(m.group(0)) + text[m.end():]


def _close(text, i):
    """End of the group whose `{` is at i."""
    depth = 0
    for m in re.compile(r"[{}]").finditer(text, i):
        depth += 1 if m.group() == "{" else -1
        if depth == 0:
            return m.end()
    raise AssertionError("unbalanced braces")


def _group(text, span, head, has=()):
    """Span of the first group inside `span` whose header matches `head` and
    whose text holds every string of `has`."""
    for m in re.compile(r"(?<![\w])" + head + r" \{").finditer(text, *span):
        end = _close(text, m.end() - 1)
        if all(h in text[m.start():end] for h in has):
            return m.start(), end
    raise AssertionError(f"no group {head} {has}")


def swap_senses(text):
    return re.sub(r"timing_sense : (positive|negative)_unate;", lambda m: "timing_sense : "
                  + ("negative" if m.group(1) == "positive" else "positive") + "_unate;", text)


def transpose_constraints(text):
    def tr(m):
        rows = [[x.strip() for x in r.split(",")] for r in re.findall(r'"([^"]*)"', m.group(1))]
        return "values (" + ", ".join('"' + ", ".join(c) + '"' for c in zip(*rows)) + ");"
    return re.sub(r"(?:rise|fall)_constraint \(\S+\) \{.*?\}", lambda g: re.sub(
        r"values \((.*?)\);", tr, g.group(0), flags=re.S), text, flags=re.S)


def halve_setup(text):
    return _damage_groups(text, r"setup_(?:rising|falling)", 0.5)


def earlier_hold(text):
    return _shift_groups(text, r"hold_(?:rising|falling)", -0.05)


def halve_pulse_width(text):
    return re.sub(r"(min_pulse_width_(?:high|low) : )(\d+\.\d+);",
                  lambda m: f"{m.group(1)}{float(m.group(2)) / 2:.5f};", text)


def halve_pin_caps(text):
    return re.sub(r"(?m)^(\s+(?:rise_|fall_)?capacitance : )(\d+\.\d+);",
                  lambda m: f"{m.group(1)}{float(m.group(2)) / 2:.6f};", text)


def halve_first_cell_rise(text, short):
    return _in_cell(text, short, lambda b: re.sub(
        r"cell_rise \(\S+\) \{.*?\}", lambda m: _scale_values(m.group(0), 0.5), b, count=1,
        flags=re.S))


def halve_power(text, short):
    return _in_cell(text, short, lambda b: re.sub(
        r"(rise|fall)_power \(\S+\) \{.*?\}", lambda m: _scale_values(m.group(0), 0.5), b,
        flags=re.S))


def halve_leakage(text, short):
    return _in_cell(text, short, lambda b: re.sub(
        r"(value|cell_leakage_power) : (\d+\.\d+);",
        lambda m: f"{m.group(1)} : {float(m.group(2)) / 2:.5f};", b))


@pytest.mark.parametrize("corner", CORNERS)
def test_regenerated_files_pass(corner):
    """Every entry type of every cell within the check's tolerances."""
    errs, rows = check(built_lib(corner))
    assert errs == []
    kinds = {r[1].split(" ")[-1] for r in rows}
    for k in ("rise_capacitance", "fall_capacitance", "capacitance"):
        assert k in kinds, sorted(kinds)


DAMAGES = {
    "halved setup": (halve_setup, FLOPS, "setup_"),
    "hold 50 ps earlier": (earlier_hold, FLOPS, "hold_"),
    "halved pulse width": (halve_pulse_width, FLOPS, "min_pulse_width"),
    "halved pin capacitance": (halve_pin_caps, INPUT_CELLS, "capacitance"),
    # cells None: every cell the damage changed
    "swapped timing_sense": (swap_senses, None, "timing_sense"),
    "transposed constraint tables": (transpose_constraints, FLOPS, "constraint"),
}
CELL_DAMAGES = {
    "halved first cell_rise": (halve_first_cell_rise, ["inv_1", "nand2_1", "fa_1", "cmp42_1",
                                                       "aoi22_1", "dff_1", "detffs_1"],
                               "cell_rise"),
    "halved internal power": (halve_power, ["inv_1", "xor2_1", "fa_1", "dff_1", "detffm_1"],
                              "_power"),
    "halved leakage": (halve_leakage, ["inv_1", "nand3_1", "maj3_1", "cmp42_1", "dff_1"],
                       "leakage"),
}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("damage", sorted(DAMAGES) + sorted(CELL_DAMAGES))
def test_damaged_file_fails(corner, damage, tmp_path):
    """The check names every damaged cell, in an entry of the damaged kind."""
    text = open(built_lib(corner)).read()
    if damage in DAMAGES:
        fn, cells, needle = DAMAGES[damage]
        bad = fn(text)
        cells = cells or [c for c in library.built()
                          if _cell_block(bad, c).group(0) != _cell_block(text, c).group(0)]
    else:
        fn, cells, needle = CELL_DAMAGES[damage]
        cells = [c for c in cells if c in library.built()]
        bad = text
        for c in cells:
            bad = fn(bad, c)
    assert bad != text
    path = tmp_path / "bad.lib"
    path.write_text(bad)
    errs, _ = check(path, cells)
    missed = [c for c in cells if not any(e.startswith(f"{c} ") and needle in e for e in errs)]
    assert not missed, (missed, errs[:10])


# ------------------------------------------------------------ the two cases
def _case(name):
    with open(os.path.join(FIX, name, "case.json")) as f:
        return json.load(f)


@pytest.mark.parametrize("corner", [c for c in CORNERS if c.values[0] in ("tt", "ss")])
def test_case_states(corner):
    """c-r1-states: every listed side-input state of each arc simulated with
    the case's stimulus; the table at the case's point is at or above 0.9 x
    the slowest of them (and of every sensitizing state); at tt the bench
    agrees with the checker's numbers within 3%."""
    os.chdir(ROOT)
    case = _case("c-r1-states")
    path = built_lib(corner)
    lib = liberty.read(path)
    cond = libcheck.conditions(lib, path)
    for arc in case["arcs"]:
        short = library.short_name(arc["cell"])
        slew, load = arc["index_1_ns"] * 1e-9, arc["index_2_pF"] * 1e-12
        got = libsim.comb_point(short, cond, [(slew, load)])
        inp, out = arc["related_pin"], arc["pin"]
        odir = arc["table"].split("_")[1]
        c = library.get(short)
        others = [x for x in c["inputs"] if x != inp]
        per = {}
        for (i, st, p, edge), r in got.items():
            if i == inp and out in r["out"] and r["out"][out][0] == odir:
                per[st] = r["out"][out][1]
        listed = [per[tuple(s[x] for x in others)] for s in arc["states"]]
        cell = lib.find("cell", arc["cell"])[0]
        t = [g for g in cell.find("pin", out)[0].find("timing")
             if g.attrs["related_pin"] == inp][0]
        i1, i2, vals = liberty.table(lib, t.find(arc["table"])[0])
        table = liberty.interp(i1, i2, vals, arc["index_1_ns"], arc["index_2_pF"]) * 1e-9
        assert table >= 0.9 * max(listed), (arc["cell"], table, listed)
        assert table >= 0.9 * max(per.values()), (arc["cell"], table, per)
        if corner == "tt":
            for v, ref in zip(listed, arc["checker_measured_ns"]):
                assert abs(v * 1e9 - ref) <= 0.03 * ref, (arc["cell"], listed, arc)


def test_case_entries():
    """c-r1-entries: the built tt file's pin capacitances within 10% of the
    reference values, and dff_1's setup/hold not below them by more than
    10% or 10 ps (more conservative is allowed, half is not)."""
    case = _case("c-r1-entries")
    refs = case["reference_values_measured_by_the_checker"]
    lib = liberty.read(built_lib("tt"))
    caps = next(v for k, v in refs.items() if k.startswith("pin_capacitance"))
    for key, ref in caps.items():
        cell, pin = key.split()[:2]
        p = lib.find("cell", cell)[0].find("pin", pin)[0]
        got = float(p.attrs["capacitance"])
        assert abs(got - ref) <= 0.10 * ref, (key, got, ref)
    sh = next(v for k, v in refs.items() if k.startswith("setup_hold"))
    d = lib.find("cell", "sky130_cl7__dff_1")[0].find("pin", "D")[0]
    for key, ref in sh.items():
        kind, _, ddir = key.split()
        t = [g for g in d.find("timing") if g.attrs["timing_type"] == f"{kind}_rising"][0]
        i1, i2, vals = liberty.table(lib, t.find(f"{ddir}_constraint")[0])
        got = liberty.interp(i1, i2, vals, 0.03, 0.03)
        assert got >= ref - max(0.1 * abs(ref), 0.010), (key, got, ref)


SENSES = ("positive_unate", "negative_unate", "non_unate")


def _set_sense(block, rel, pin, tt, sense):
    """The cell text with the timing_sense of the arc rel -> pin (type tt) set."""
    span = _group(block, _group(block, (0, len(block)), rf"pin \({pin}\)"), r"timing \(\)",
                  [f'related_pin : "{rel}";', f"timing_type : {tt};"])
    m = re.compile(r"timing_sense : (\w+);").search(block, *span)
    return block[:m.start(1)] + sense + block[m.end(1):]


@pytest.mark.xdist_group("libcheck_tt")
def test_sense_from_measured_levels():
    """The measured sense is the output levels' (not the function's): nand2_1's
    kept measurement with its output levels swapped reads positive_unate,
    with a level half-way it is a problem; dff_1's Q levels likewise."""
    os.chdir(ROOT)
    path = built_lib("tt")
    lib = liberty.read(path)
    cond = libcheck.conditions(lib, path)
    data, _ = libcheck.measured("nand2_1", cond)
    swap = dict(data, edges=[e[:7] + [[[o, b, a] for o, a, b in e[7]]] for e in data["edges"]])
    errs = libcheck.compare_cell(lib, "nand2_1", swap, cond).errs
    assert sorted(errs) == [f"nand2_1 {i}->Y timing_sense: file negative_unate, measured "
                            "positive_unate" for i in "AB"], errs
    half = dict(data, edges=[e[:7] + [[[o, a, cond["vdd"] / 2] for o, a, b in e[7]]]
                             for e in data["edges"]])
    assert any("level undecided" in e for e in
               libcheck.compare_cell(lib, "nand2_1", half, cond).errs)
    data, _ = libcheck.measured("dff_1", cond)
    flat = dict(data, edges=[e[:10] + [e[10], e[10]] for e in data["edges"]])
    errs = libcheck.compare_cell(lib, "dff_1", flat, cond).errs
    assert "dff_1 CLK->Q rising_edge timing_sense: file non_unate, measured no switching" \
        in errs, errs


@pytest.mark.parametrize("corner", CORNERS)
def test_case_sense_axes(corner, tmp_path):
    """c-r2-sense-axes: every listed arc's timing_sense, as the check
    measured it (the output levels of the benches) and as the file states
    it, is the expected one, and the cell with that arc set to either other
    sense fails naming the arc's timing_sense (dff_1's CLK->Q likewise).  At
    tt: dff_1's setup (rising edge) at CLK 0.03 ns / D 1.5 ns by the bench
    lies above the case's failing D-to-CLK times and at or below its passing
    ones; the file's entry there is within the check's limits (3% or 10 ps)
    of it and the transposed table's entry is not."""
    os.chdir(ROOT)
    case = _case("c-r2-sense-axes")
    path = built_lib(corner)
    text, lib = open(path).read(), liberty.read(path)
    head = text[:text.index("\n  cell (") + 1]
    cond = libcheck.conditions(lib, path)
    name = {v: k for k, v in libcheck.SENSE_CODE.items()}
    arcs = [(k.split()[0], *k.split()[1].split("->"), "combinational", v)
            for k, v in case["timing_sense"]["expected"].items()]
    arcs.append(("sky130_cl7__dff_1", "CLK", "Q", "rising_edge", "non_unate"))
    for cell, rel, pin, tt, want in arcs:
        short = library.short_name(cell)
        data, _ = libcheck.measured(short, cond)
        what = f"{rel}->{pin} timing_sense" if tt == "combinational" else \
            f"{rel}->{pin} {tt} timing_sense"
        rows = [r for r in libcheck.compare_cell(lib, short, data, cond).rows if r[1] == what]
        assert rows and name[rows[0][3]] == want, (corner, cell, what, rows)
        g = [t for t in lib.find("cell", cell)[0].find("pin", pin)[0].find("timing")
             if t.attrs["related_pin"] == rel and t.attrs.get("timing_type") == tt]
        assert g[0].attrs["timing_sense"] == want, (corner, cell, g[0].attrs)
        block = _cell_block(text, short).group(0)[1:]
        for other in sorted(set(SENSES) - {want}):
            bad = tmp_path / "bad.lib"
            bad.write_text(head + _set_sense(block, rel, pin, tt, other) + "}\n")
            errs, _ = check(bad, [short])
            assert errs and all(e.startswith(f"{short} {what}: file {other}, measured {want}")
                                for e in errs), (corner, cell, other, errs)
    if corner != "tt":
        return
    ax = case["constraint_axes"]
    load = libcheck.point(libcheck.K_POINT, "dff_1")[1]
    d = lib.find("cell", "sky130_cl7__dff_1")[0].find("pin", "D")[0]
    t = [g for g in d.find("timing") if g.attrs["timing_type"] == "setup_rising"][0]
    for ddir in ("rise", "fall"):
        pts = [p for p in ax["checker_measured"]
               if p["point"] == "CLK 0.03 ns / D 1.5 ns" and p["D"] == ddir and "verdict" in p]
        ok = [p["D_to_CLK_ns"] * 1e-9 for p in pts if p["verdict"] == "pass"]
        fail = [p["D_to_CLK_ns"] * 1e-9 for p in pts if p["verdict"].startswith("fail")]
        assert ok and len(fail) >= 2, pts
        x, _ = libsim_flop.search("dff_1", cond, "setup", "R", ddir, 0.03e-9, 1.5e-9, load)
        assert max(fail) < x <= min(ok), (ddir, x, ok, fail)
        i1, i2, vals = liberty.table(lib, t.find(f"{ddir}_constraint")[0])
        allow = max(0.03 * x, 10e-12)
        assert abs(vals[0][1] * 1e-9 - x) <= allow, (ddir, vals, x)
        assert abs(vals[1][0] * 1e-9 - x) > allow, (ddir, vals, x)
        key = f"committed_table_setup_rising_{ddir}_constraint_ns"
        assert abs(ax[key][1][0] * 1e-9 - x) > allow, (ddir, ax[key], x)


# ------------------------------------------------------------ bad input
def _cli(*args):
    p = subprocess.run([sys.executable, "-m", "signoff.libcheck", *args], cwd=ROOT,
                       capture_output=True, text=True, timeout=600)
    return p.returncode, p.stdout, p.stderr


@pytest.mark.parametrize("kind", ["empty", "missing", "no_cells", "unknown_cell"])
def test_bad_input_one_line(kind, tmp_path):
    path = tmp_path / "x.lib"
    args = [str(path)]
    if kind == "empty":
        path.write_text("")
    elif kind == "no_cells":
        text = open(built_lib("tt")).read()
        path.write_text(text[:text.index("  cell (")] + "}\n")
    elif kind == "unknown_cell":
        args = [built_lib("tt"), "nand9_7"]
    rc, out, err = _cli(*args)
    assert rc != 0 and "Traceback" not in out + err
    first = err.strip().splitlines()[0]
    assert ("nand9_7" if kind == "unknown_cell" else "x.lib") in first, err
