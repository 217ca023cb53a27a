"""Liberty files of sky130_cl7 (char/): tools read them, a path through
every cell times, regeneration equals the committed files, an empty or
missing file fails every check, and unit tests of the function
translation, sensitizing states, the state selection, model trimming and
the flop code path.  The values against independent benches:
tests/test_libcheck.py.

The regenerated files are build/views/<lib>.lib (made by `python3 -m
char.run`, from the Makefile's `lib` target); a file whose input stamp
(char/*.py, cells/library.py, the R+C netlists and GDS) does not match is
regenerated here first (every corner, one pytest worker at a time).
"""
import fcntl
import os
import re
import subprocess
import sys

import pytest

from cells import library
from char import comb, config, liberty, logic, models
from char.spice import CharError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PY = sys.executable
LIBS = {k: v["libname"] for k, v in config.CORNERS.items()}


def built_lib(corner):
    """build/views/<lib>.lib, regenerated unless its input stamp matches
    (char.run --if-changed; one pytest worker at a time)."""
    path = os.path.join(ROOT, "build", "views", f"{LIBS[corner]}.lib")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(os.path.join(ROOT, "build", "views", ".lib.lock"), "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        subprocess.run([PY, "-m", "char.run", "--corner", *LIBS, "--if-changed",
                        "--out-dir", os.path.dirname(path)], cwd=ROOT, check=True)
    return path


def committed_lib(corner):
    return os.path.join(ROOT, "views", f"{LIBS[corner]}.lib")


# ------------------------------------------------------------ unit tests
def test_function_translation():
    assert logic.liberty_function("1-A") == "!(A)"
    assert logic.liberty_function("A^B^CIN") == "(A^B)^CIN"
    assert logic.liberty_function("1-(A^B)") == "!((A^B))"
    assert logic.liberty_function(library.MAJ("A", "B", "C")) == \
        "((A&B)|(A&C))|(B&C)"
    with pytest.raises(logic.FunctionError):
        logic.liberty_function("A-B")


def test_arcs_unateness():
    a = {(i, o): (u, st) for i, o, u, st in logic.arcs(["A", "B"], {"X": "A^B", "Y": "A&B"})}
    assert a[("A", "X")][0] == "non_unate" and len(a[("A", "X")][1]) == 2
    assert a[("A", "Y")] == ("positive_unate", [({"B": 1}, 1)])
    inv = logic.arcs(["A"], {"Y": "1-A"})
    assert inv == [("A", "Y", "negative_unate", [({}, -1)])]
    # an output that does not depend on an input has no arc from it
    assert logic.arcs(["A", "B"], {"Y": "A"}) == [("A", "Y", "positive_unate", [({"B": 0}, 1)])]


def test_sensitizing_states():
    """Every side-input state that switches an output, in binary order: a
    full adder input has four (SUM switches in each, COUT in two); every
    (output, sense) pair of every input of every cell occurs."""
    fa = library.CELLS["fa_1"]
    sts = logic.sensitizing(fa["inputs"], fa["outputs"], "A")
    assert [st for st, _ in sts] == [{"B": b, "CIN": c} for b in (0, 1) for c in (0, 1)]
    assert [sens for _, sens in sts] == [{"SUM": 1}, {"COUT": 1, "SUM": -1},
                                         {"COUT": 1, "SUM": -1}, {"SUM": 1}]
    for name, c in library.CELLS.items():
        for i in c["inputs"]:
            got = {p for _, sens in logic.sensitizing(c["inputs"], c["outputs"], i)
                   for p in sens.items()}
            want = {(o, s) for i2, o, u, sts in logic.arcs(c["inputs"], c["outputs"])
                    if i2 == i for _, s in sts}
            assert got == want, (name, i)


def _screen(values):
    """sim_input-like results: one output Y, every key at point (0, 0)."""
    return [{"Y": {k: [[v]] for k in comb.KEYS}} for v in values]


def test_select_states():
    """The greedy cover keeps the worst state of every item and drops the
    states within the margin of it; a state worst for one table only is
    kept too."""
    states = [({"B": b}, {"Y": 1}) for b in range(3)]
    assert comb.select_states(states, _screen([1.0, 2.0, 1.99]), 0.02) == [1]
    assert comb.select_states(states, _screen([1.0, 2.0, 1.9]), 0.02) == [1]
    scr = _screen([1.0, 2.0, 1.0])
    scr[2]["Y"]["fall_transition"] = [[5.0]]
    assert comb.select_states(states, scr, 0.02) == [1, 2]


def test_every_library_function_translates():
    for name, c in library.CELLS.items():
        for o, e in c["outputs"].items():
            fn = logic.liberty_function(e)
            # evaluate the Liberty text back with Python operators
            py = fn.replace("!", "1-")
            for vals in __import__("itertools").product((0, 1), repeat=len(c["inputs"])):
                env = dict(zip(c["inputs"], vals))
                assert eval(py, {}, env) & 1 == logic.evaluate(e, env), (name, o, fn)


def test_model_trim():
    """The trimmed model file holds the named devices only; an unknown
    device is a clear error."""
    os.chdir(ROOT)
    path = models.trimmed("tt", ["sky130_fd_pr__nfet_01v8"])
    text = open(path).read()
    subckts = re.findall(r"^\.subckt\s+(\S+)", text, re.M)
    assert subckts == ["sky130_fd_pr__nfet_01v8"], subckts
    with pytest.raises(CharError, match="no model subcircuit"):
        models.trimmed("tt", ["sky130_fd_pr__nfet_nonexistent"])


def test_interp_exact_on_grid():
    i1, i2 = [1.0, 2.0, 4.0], [10.0, 20.0]
    vals = [[1, 2], [3, 5], [7, 11]]
    assert liberty.interp(i1, i2, vals, 2.0, 20.0) == 5
    # half-way between rows 2.0 and 4.0 and columns 10 and 20: (4 + 9) / 2
    assert abs(liberty.interp(i1, i2, vals, 3.0, 15.0) - 6.5) < 1e-9


FLOPS = [c for c in library.built() if library.CELLS[c]["kind"] == "flop"]


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_flop_groups(corner):
    """Flops in the built file: dff_1 an ff group, the double-edge flops
    rising_edge and falling_edge clock-to-Q arcs and setup/hold on both
    edges (no ff group, see the header); positive setup + hold windows (all
    four D direction pairs, every point) and positive pulse widths."""
    lib = liberty.read(built_lib(corner))
    missing = [f for f in FLOPS if not lib.find("cell", library.get(f)["name"])]
    assert not missing, f"flops missing from {built_lib(corner)}: {missing}"
    for short in FLOPS:
        c = library.get(short)
        cell = lib.find("cell", c["name"])[0]
        both = c.get("edge") == "both"
        assert bool(cell.find("ff")) != both, short
        q = cell.find("pin", "Q")[0]
        edges = {t.attrs["timing_type"] for t in q.find("timing")}
        assert edges == ({"rising_edge", "falling_edge"} if both else {"rising_edge"}), short
        d = cell.find("pin", "D")[0]
        cons = {t.attrs["timing_type"]: t for t in d.find("timing")}
        kinds = {"setup_rising", "hold_rising"} | (
            {"setup_falling", "hold_falling"} if both else set())
        assert set(cons) == kinds, (short, sorted(cons))
        for edge in ("rising", "falling") if both else ("rising",):
            # every setup (D rise/fall) + hold (D rise/fall) window of the edge,
            # at every table point
            for sd in ("rise", "fall"):
                for hd in ("rise", "fall"):
                    su = liberty.table(lib, cons[f"setup_{edge}"].find(f"{sd}_constraint")[0])[2]
                    ho = liberty.table(lib, cons[f"hold_{edge}"].find(f"{hd}_constraint")[0])[2]
                    for a, row in enumerate(su):
                        for b, x in enumerate(row):
                            assert x + ho[a][b] > 0, (short, edge, sd, hd, a, b)
        ck = cell.find("pin", "CLK")[0]
        assert ck.attrs["clock"] == "true"
        assert float(ck.attrs["min_pulse_width_high"]) > 0
        assert float(ck.attrs["min_pulse_width_low"]) > 0


def test_settle_check_fails(monkeypatch):
    """An output that has not settled at the end of its window is an error
    (window made too short, no retry)."""
    os.chdir(ROOT)
    from char import comb
    monkeypatch.setattr(config, "settle_time", lambda *a, **k: 0.9e-9)
    monkeypatch.setattr(config, "SETTLE_TRIES", 1)
    states = comb.input_states("inv_1")["A"]
    with pytest.raises(CharError, match="not settled"):
        comb.sim_input("inv_1", "tt", "A", states, [0.4e-9], [50e-15], tag="unit_settle")


def test_bisection_bracket_fails(monkeypatch):
    """A pass criterion no trial can meet (Q past 50% already at 0.2 x its
    reference delay) breaks the bisection bracket: an error, not a value."""
    os.chdir(ROOT)
    from char import flop
    short = FLOPS[-1]
    monkeypatch.setattr(config, "PUSHOUT", 0.2)
    monkeypatch.setattr(config, "BISECT_STEPS", 1)
    with pytest.raises(CharError, match="bracket|fails at"):
        flop.checks(short, "tt", [0.05e-9], [0.05e-9], tag="unit_bracket")


# ------------------------------------------------------------ tools
def _sta(script, tmp=None):
    p = subprocess.run(["sta", "-no_init", "-exit"], input=script, text=True,
                       capture_output=True, timeout=300)
    return p.returncode, p.stdout + p.stderr


def _sta_reads(path):
    rc, out = _sta(f"read_liberty {path}\nputs READ_OK\n")
    assert rc == 0 and "READ_OK" in out and not re.search(r"(?i)error", out), out


def _yosys_reads(path):
    p = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"],
                       capture_output=True, text=True, timeout=300)
    assert p.returncode == 0 and "ERROR" not in p.stdout + p.stderr, p.stdout + p.stderr


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_tools_read(corner):
    _sta_reads(built_lib(corner))
    _yosys_reads(built_lib(corner))


def _chain_verilog(cells):
    """Verilog top: a chain in -> every logic cell -> out, each flop from
    din to its own output, the other cells instantiated beside."""
    ports, body, wires = ["in0", "clk"], [], []
    prev, n = "in0", 0
    chain = []
    flops, others = [], []
    for short in cells:
        c = library.get(short)
        if c["kind"] == "logic":
            arcs = logic.arcs(c["inputs"], c["outputs"])
            inp, out = arcs[0][0], arcs[0][1]
            conns = []
            for i in c["inputs"]:
                if i == inp:
                    conns.append(f".{i}({prev})")
                else:
                    ports.append(f"s{n}_{i}")
                    conns.append(f".{i}(s{n}_{i})")
            nxt = f"n{n}"
            wires.append(nxt)
            conns.append(f".{out}({nxt})")
            for o in c["outputs"]:
                if o != out:
                    wires.append(f"u{n}_{o}")
                    conns.append(f".{o}(u{n}_{o})")
            body.append(f"  {c['name']} i{n} ({', '.join(conns)});")
            chain.append(f"i{n}")
            prev = nxt
        elif c["kind"] == "flop":
            ports += [f"fd{n}", f"fq{n}"]
            body.append(f"  {c['name']} i{n} (.D(fd{n}), .CLK(clk), .Q(fq{n}));")
            flops.append((f"i{n}", f"fd{n}", f"fq{n}"))
        else:
            conns = []
            for o in c["outputs"]:
                ports.append(f"t{n}_{o}")
                conns.append(f".{o}(t{n}_{o})")
            body.append(f"  {c['name']} i{n} ({', '.join(conns)});")
            others.append(f"i{n}")
        n += 1
    ports.append("out0")
    body.append(f"  assign out0 = {prev};")
    outs = {"out0"} | {p for p in ports if p.startswith(("fq", "t"))}
    decl = [f"  {'output' if p in outs else 'input'} {p};" for p in ports]
    v = (f"module top ({', '.join(ports)});\n" + "\n".join(decl) + "\n"
         + "".join(f"  wire {w};\n" for w in wires) + "\n".join(body) + "\nendmodule\n")
    return v, chain, flops, others


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_sta_times_every_cell(corner, tmp_path):
    _sta_times_every_cell(built_lib(corner), tmp_path)


def _sta_times_every_cell(lib, tmp_path):
    assert os.path.isfile(lib), lib
    try:
        names = [g.args[0] for g in liberty.read(lib).find("cell")]
    except (ValueError, IndexError) as e:
        raise AssertionError(f"{lib}: {e}")
    cells = [library.short_name(x) for x in names]
    assert set(cells) == set(library.built()), (
        f"{lib}: missing {sorted(set(library.built()) - set(cells))}, "
        f"extra {sorted(set(cells) - set(library.built()))}")
    v, chain, flops, others = _chain_verilog(cells)
    (tmp_path / "top.v").write_text(v)
    script = (f"read_liberty {lib}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
              "create_clock -name clk -period 10 [get_ports clk]\n"
              "set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]\n"
              "set_output_delay 0 -clock clk [all_outputs]\n"
              "report_checks -from [get_ports in0] -to [get_ports out0] -digits 4\n")
    for inst, d, q in flops:
        script += (f"report_checks -to {inst}/D -digits 4\n"
                   f"report_checks -from {inst}/CLK -to [get_ports {q}] -digits 4\n")
    script += "puts STA_DONE\n"
    rc, out = _sta(script)
    assert rc == 0 and "STA_DONE" in out and not re.search(r"(?i)\berror\b", out), out
    assert "No paths found" not in out, out
    for inst in chain:
        assert re.search(rf"\b{inst}/", out), f"{inst} not on the timed path:\n{out}"
    for inst, d, q in flops:
        assert re.search(rf"{inst}/CLK.*\n(.*\n)*?.*{inst}/Q", out), out
        assert "library setup time" in out
    m = re.search(r"^\s*(-?[\d.]+)\s+data arrival time", out, re.M)
    assert m and float(m.group(1)) > 0.05 * len(chain), out


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_yosys_maps_with_liberty(corner, tmp_path):
    """Yosys reads each file together with the netlist of every cell."""
    v, *_ = _chain_verilog(library.built())
    (tmp_path / "top.v").write_text(v)
    p = subprocess.run(["yosys", "-q", "-p",
                        f"read_liberty -lib {built_lib(corner)}; "
                        f"read_verilog {tmp_path / 'top.v'}; hierarchy -top top; stat"],
                       capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stdout + p.stderr


# ------------------------------------------------------------ bad files
@pytest.mark.parametrize("kind", ["empty", "missing", "no_cells"])
def test_empty_or_missing_lib_fails(kind, tmp_path):
    """No check passes on an empty, missing or cell-less Liberty file."""
    from signoff import libcheck
    os.chdir(ROOT)
    path = tmp_path / "x.lib"
    if kind == "empty":
        path.write_text("")
    elif kind == "no_cells":
        text = open(built_lib("tt")).read()
        path.write_text(text[:text.index("  cell (")] + "}\n")
    assert libcheck.check(str(path))[0] != []
    with pytest.raises(AssertionError):
        _sta_times_every_cell(str(path), tmp_path)
    if kind != "no_cells":
        with pytest.raises(AssertionError):
            _sta_reads(str(path))
        with pytest.raises(AssertionError):
            _yosys_reads(str(path))


# ------------------------------------------------------------ regeneration
@pytest.mark.parametrize("corner", sorted(LIBS))
def test_regenerated_equals_committed(corner):
    """Byte for byte (the writer puts no date or host in the file)."""
    import difflib
    assert os.path.isfile(committed_lib(corner)), f"{committed_lib(corner)} missing"
    a = open(built_lib(corner)).read().splitlines()
    b = open(committed_lib(corner)).read().splitlines()
    diff = list(difflib.unified_diff(b, a, "committed", "regenerated", n=0, lineterm=""))
    assert not diff, (f"{committed_lib(corner)} differs from the regenerated file "
                      f"(make update-views):\n" + "\n".join(diff[:20]))
