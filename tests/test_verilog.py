"""The Verilog models agree with cells/library.py on every input combination
(Icarus), so the extracted-netlist checks that compare against library.py
compare against the Verilog; their specify blocks carry the Liberty
numbers by the README's rule, derived apart from the writer
(tests/verilog_ref.py: a damaged delay, a damaged writer and issue 19's
case are found), and Icarus with -gspecify shows the flops' clock-to-Q on
the right edges.  Icarus does not run timing checks ($setuphold is parsed
and ignored), so those are checked as text only."""
import inspect
import itertools
import json
import os
import re
import subprocess
import sys
import types

import pytest

from cells import library
from char import liberty
from tests import verilog_ref as ref
from views import verilog

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VLOG = os.path.join(ROOT, "views", "sky130_cl7.v")
COMB = [c for c in library.built() if library.CELLS[c]["kind"] in ("logic", "tiehi", "tielo")]


def run_tb(tmp_path, short, vlog=VLOG):
    c = library.get(short)
    ins, outs = c["inputs"], list(c["outputs"])
    lines = ["`timescale 1ns/1ps", "module tb;"]
    lines += [f"  reg {i};" for i in ins] + [f"  wire {o};" for o in outs]
    conn = ", ".join(f".{p}({p})" for p in ins + outs)
    lines.append(f"  {c['name']} dut({conn});")
    lines.append("  initial begin")
    for vals in itertools.product([0, 1], repeat=len(ins)):
        lines += [f"    {i} = {v};" for i, v in zip(ins, vals)]
        fmt = " ".join("%b" for _ in outs)
        lines.append(f'    #1 $display("{fmt}", {", ".join(outs)});')
    lines += ["    $finish;", "  end", "endmodule"]
    tb = tmp_path / "tb.v"
    tb.write_text("\n".join(lines) + "\n")
    exe = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-o", str(exe), str(tb), vlog], check=True)
    res = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, check=True)
    got = [l.split() for l in res.stdout.splitlines() if l and l[0] in "01x"]
    want = []
    for vals in itertools.product([0, 1], repeat=len(ins)):
        t = library.truth(short, dict(zip(ins, vals)))
        want.append([str(t[o]) for o in outs])
    return got, want


@pytest.mark.parametrize("short", COMB)
def test_model_matches_library(tmp_path, short):
    got, want = run_tb(tmp_path, short)
    assert got == want


def test_damaged_model_is_caught(tmp_path):
    """A model with its function damaged (inv_1 made a buffer) must fail."""
    bad = tmp_path / "bad.v"
    bad.write_text(open(VLOG).read().replace("assign Y = ~A;", "assign Y = A;", 1))
    got, want = run_tb(tmp_path, "inv_1", str(bad))
    assert got != want


# ------------------------------------------------------------ specify
# The numbers are judged by tests/verilog_ref.py, which reads the Liberty
# text and applies the README's rule by its own code (issue 19: a check
# through views.verilog.timing agreed with whatever rule the writer used).
LIBS = ref.committed_libs()
FLOPS = [c for c in library.built() if library.CELLS[c]["kind"] == "flop"]
CASE = os.path.join(ROOT, "tests", "fixtures", "c-r2-setuphold-max", "case.json")


def regen(libs=LIBS, cells=tuple(library.built()), writer=verilog):
    """The writer's modules of `cells` from the Liberty files {corner: path}."""
    parsed = {k: liberty.read(p) for k, p in libs.items()}
    return "".join(writer.module(c, parsed) for c in cells)


def test_specify_matches_liberty():
    """Every Liberty arc of every cell has its specify path and $setuphold
    in the committed model, numbers ff:tt:ss as derived apart from the writer."""
    assert ref.errors(open(VLOG).read(), LIBS) == []


def test_damaged_specify_is_caught():
    """A specify delay halved in a copy of the model (first flop path, first
    combinational path) and posedge/negedge exchanged are found."""
    text = open(VLOG).read()
    for pat in (r"\((?:posedge|negedge) CLK => \(Q \+: D\)\) = \(([\d.]+)",
                r"\(\w+ \*> \w+\) = \(([\d.]+)"):
        m = re.search(pat, text)
        bad = text[:m.start(1)] + f"{float(m.group(1)) / 2:.3f}" + text[m.end(1):]
        assert ref.errors(bad, LIBS) != []
    swap = text.replace("posedge", "@").replace("negedge", "posedge").replace("@", "negedge")
    assert ref.errors(swap, LIBS) != []


def damaged_writer(old, new):
    """A fresh copy of views.verilog with `old` replaced by `new` in its source."""
    src = inspect.getsource(verilog)
    assert old in src, f"views/verilog.py no longer has {old!r}"
    mod = types.ModuleType("damaged_verilog")
    exec(compile(src.replace(old, new), "damaged_verilog", "exec"), mod.__dict__)
    return mod


# each a rule of the writer turned the wrong way: the larger constraint made
# the smaller (issue 19), min:typ:max = ff:tt:ss made ss:tt:ff, (rise, fall)
# exchanged, clock edges exchanged (checks, paths), another table point
WRITER_DAMAGE = [
    ("max(", "min("),
    ("{ps(get('ff'))}:{ps(get('tt'))}:{ps(get('ss'))}",
     "{ps(get('ss'))}:{ps(get('tt'))}:{ps(get('ff'))}"),
    ("= ({r}, {f})", "= ({f}, {r})"),
    ('"posedge" if edge == "rising" else "negedge"',
     '"negedge" if edge == "rising" else "posedge"'),
    ('"posedge" if tt == "rising_edge" else "negedge"',
     '"negedge" if tt == "rising_edge" else "posedge"'),
    ("[2][0][0]", "[2][-1][-1]"),
    ("REF_LOAD_FF * config.drive(short)", "REF_LOAD_FF"),
]


def test_writer_matches_liberty():
    """The writer, run here on the committed Liberty, agrees with the rule."""
    assert ref.errors(regen(), LIBS) == []


@pytest.mark.parametrize("old,new", WRITER_DAMAGE, ids=[d[0] for d in WRITER_DAMAGE])
def test_damaged_writer_is_caught(old, new):
    """Each damaged writer's model, regenerated from the committed Liberty, fails."""
    assert ref.errors(regen(writer=damaged_writer(old, new)), LIBS) != []


# one-cell Liberty files: a flop with constraint pairs at (0.03, 0.03) and
# CLK->Q at (0.08 ns, 6 fF x drive), 9 at every other table point; each
# corner's numbers raised by its offset so min:typ:max shows
SYN = """library (syn) {{
  lu_table_template (d2) {{ index_1 ("0.08, 0.4"); index_2 ("{load:.5f}, 0.05"); }}
  lu_table_template (c2) {{ index_1 ("0.03, 1.5"); index_2 ("0.03, 1.5"); }}
  cell ({name}) {{
    pin (D) {{ direction : input;
{cons}    }}
    pin (CLK) {{ direction : input; clock : true; }}
    pin (Q) {{ direction : output;
      timing () {{ related_pin : "CLK"; timing_sense : non_unate; timing_type : rising_edge;
        cell_rise (d2) {{ values ("{r:.5f}, 9", "9, 9"); }}
        cell_fall (d2) {{ values ("{f:.5f}, 9", "9, 9"); }} }}
    }}
  }}
}}
"""
SYN_CON = """      timing () {{ related_pin : "CLK"; timing_type : {tt};
        rise_constraint (c2) {{ values ("{r:.5f}, 9", "9, 9"); }}
        fall_constraint (c2) {{ values ("{f:.5f}, 9", "9, 9"); }} }}
"""
OFF = {"ff": 0.0, "tt": 0.1, "ss": 0.2}


def syn_libs(tmp_path, short, cons, off=OFF):
    """{corner: path} of one-cell Liberty files; cons {timing_type: (rise, fall)}."""
    out = {}
    for k, o in off.items():
        con = "".join(SYN_CON.format(tt=tt, r=r + o, f=f + o) for tt, (r, f) in cons.items())
        p = tmp_path / f"syn_{k}.lib"
        p.write_text(SYN.format(name=library.get(short)["name"], cons=con, r=0.2 + o, f=0.3 + o,
                                load=0.006 * int(short.rsplit("_", 1)[1])))
        out[k] = str(p)
    return out


@pytest.mark.parametrize("setup,hold", [((0.150, 0.120), (-0.010, 0.020)),
                                        ((0.120, 0.150), (0.020, -0.010))],
                         ids=["rise-fall", "fall-rise"])
def test_setuphold_is_the_larger(tmp_path, setup, hold):
    """Unequal rise/fall constraints, in both orders: the writer writes the
    larger, 0.150 setup and 0.020 hold (+ each corner's offset), and the
    reference derives the same."""
    libs = syn_libs(tmp_path, "dff_1", {"setup_rising": setup, "hold_rising": hold})
    line = "$setuphold(posedge CLK, D, 0.150:0.250:0.350, 0.020:0.120:0.220);"
    assert line in regen(libs, ["dff_1"])
    assert ref.errors(f"module sky130_cl7__dff_1 (D);\n  specify\n    {line}\n    "
                      "(posedge CLK => (Q +: D)) = (0.200:0.300:0.400, 0.300:0.400:0.500);\n"
                      "  endspecify\nendmodule\n", libs) == []


@pytest.mark.parametrize("cons", [{"setup_rising": (0.1, 0.2)}, {}],
                         ids=["no-hold", "no-cell_fall"])
def test_writer_bad_liberty_is_one_line_error(tmp_path, cons):
    """A Liberty file with a setup but no hold, or an arc without cell_fall:
    the writer exits 2 with one line naming the file, no traceback."""
    libs = syn_libs(tmp_path, "dff_1", cons or {"setup_rising": (0.1, 0.2), "hold_rising": (0, 0)})
    if not cons:
        t = open(libs["ss"]).read()
        open(libs["ss"], "w").write(re.sub(r"cell_fall \(d2\) \{[^}]*\}", "", t))
    p = subprocess.run([sys.executable, "-m", "views.verilog", str(tmp_path / "a.v")]
                       + [x for k in ("tt", "ss", "ff") for x in (f"--lib-{k}", libs[k])]
                       + ["dff_1"], cwd=ROOT, capture_output=True, text=True)
    bad = libs["tt"] if cons else libs["ss"]
    assert p.returncode == 2 and "Traceback" not in p.stderr, p.stderr
    assert p.stderr.count("\n") == 1 and p.stderr.startswith(f"error: {bad}: "), p.stderr


def case_pairs():
    with open(CASE) as f:
        return json.load(f)["pairs"]


@pytest.mark.parametrize("pair", case_pairs(),
                         ids=lambda p: f"{p['cell'].split('__')[1]}-{p['liberty_timing_type']}")
def test_case_setuphold_max(tmp_path, pair):
    """Issue 19's case (tests/fixtures/c-r2-setuphold-max): the committed
    Liberty holds the unequal pair, the committed model its larger at that
    corner, and a one-cell Liberty with the pair alone makes the writer and
    the reference write the case's limit."""
    tt, corner, cell = pair["liberty_timing_type"], pair["corner"], pair["cell"]
    kind, edge = tt.split("_")
    rf = (pair["rise_constraint_at_0.03_0.03_ns"], pair["fall_constraint_at_0.03_0.03_ns"])
    want, n, slot = pair["expected_verilog_limit_ns"], ("setup", "hold").index(kind), \
        ref.ORDER.index(corner)
    line = f"$setuphold({ref.EDGE[edge]} CLK, D, #, #);"
    assert ref.cells_of(LIBS[corner])[cell]["cons"][(tt, "CLK", "D")] == pytest.approx(rf, abs=5e-6)
    assert ref.specify(open(VLOG).read())[cell][line][n][slot] == want
    other = f"{('hold', 'setup')[n]}_{edge}"
    short = cell.split("__")[1]
    libs = syn_libs(tmp_path, short, {tt: rf, other: (0.0, 0.0)}, {k: 0.0 for k in OFF})
    assert ref.specify(regen(libs, [short]))[cell][line][n] == (want, want, want)
    assert ref.reference(libs)[cell][line][corner][n] == pytest.approx(want, abs=ref.HALF_PS)


def test_other_least_and_greatest_both_orders(tmp_path):
    """The other reductions on the way to a written view number, unequal
    inputs in both orders: views.datasheet._near (the index point nearest
    0.08 ns, a least distance, over the smaller of table and index) and its
    load column clamp min(MID, n - 1); char.liberty.interp's segment clamp
    (the writer's interpolation: the edge segment beyond either grid end)."""
    from views import datasheet
    assert datasheet._near([0.01, 0.03, 0.08], 0.08, 3) == 2      # nearest last
    assert datasheet._near([0.08, 0.18, 0.4], 0.08, 3) == 0       # nearest first
    assert datasheet._near([0.01, 0.03, 0.08, 0.18], 0.18, 2) == 1  # table narrower
    assert datasheet._near([0.01, 0.08], 0.4, 4) == 1             # index shorter
    assert datasheet.MID == 2
    assert datasheet._near(None, 0.08, 7) == 2 and datasheet._near(None, 0.08, 2) == 1
    p = tmp_path / "mid.lib"
    p.write_text('library (m) { cell (c) { pin (Y) { timing () {\n'
                 ' cell_rise (t) { index_1 ("0.08, 0.4"); index_2 ("1, 2");'
                 ' values ("1, 2", "3, 4"); }\n'
                 ' cell_fall (t) { index_1 ("0.08, 0.4"); index_2 ("1, 2, 3, 4");'
                 ' values ("1, 2, 3, 4", "5, 6, 7, 8"); } } } } }\n')
    t = liberty.read(str(p)).find("cell")[0].find("pin")[0].find("timing")[0]
    lib = {"lib": None}
    assert datasheet._point(lib, t.find("cell_rise")[0])[0] == 2.0   # 2 columns: index 1
    assert datasheet._point(lib, t.find("cell_fall")[0])[0] == 3.0   # 4 columns: MID
    i1, i2, v = [0.0, 1.0, 2.0], [0.0, 1.0], [[0, 0], [1, 1], [3, 3]]
    assert liberty.interp(i1, i2, v, 3.0, 0) == pytest.approx(5.0)     # top segment
    assert liberty.interp(i1, i2, v, -1.0, 0) == pytest.approx(-1.0)   # bottom segment


def _flop_tb(tmp_path, short, vlog):
    """Q's change times after a rising edge (D=1) and a falling edge (D=0)."""
    name = library.get(short)["name"]
    tb = tmp_path / "tbf.v"
    tb.write_text(f"""`timescale 1ns/1ps
module tb; reg D = 0, CLK = 0; wire Q;
  {name} dut(.D(D), .CLK(CLK), .Q(Q));
  initial begin #5 D = 1; #5 CLK = 1; #5 D = 0; #5 CLK = 0; #5 CLK = 1; #5 $finish; end
  always @(Q) $display("Q %b %0.3f", Q, $realtime);
endmodule
""")
    exe = tmp_path / "tbf.vvp"
    subprocess.run(["iverilog", "-gspecify", "-o", str(exe), str(tb), vlog], check=True,
                   capture_output=True)
    out = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True,
                         check=True).stdout
    return [(int(v), float(t)) for v, t in re.findall(r"^Q ([01]) ([\d.]+)", out, re.M)]


@pytest.mark.parametrize("short", FLOPS)
def test_flop_model_timing(tmp_path, short):
    """Icarus (-gspecify) with the model: Q rises CLK->Q (rising_edge, tt)
    after the rising edge at 10 ns; a double-edge flop's Q falls its
    falling_edge delay after the falling edge at 20 ns, a rising-edge flop's
    only at the rising edge at 25 ns."""
    arcs = ref.cells_of(LIBS["tt"])[library.get(short)["name"]]["arcs"]
    ev = [e for e in _flop_tb(tmp_path, short, VLOG) if e[1] > 1]
    r, f = arcs[("CLK", "Q", "rising_edge")]
    if library.CELLS[short]["edge"] == "both":
        want = [(1, 10 + r), (0, 20 + arcs[("CLK", "Q", "falling_edge")][1])]
    else:
        want = [(1, 10 + r), (0, 25 + f)]
    assert len(ev) == 2 and all(a == b and abs(t - u) < 0.0015
                                for (a, t), (b, u) in zip(ev, want)), (ev, want)
