"""The DETFF study (study/) in its reduced CI mode gives physical results.

    .venv/bin/python -m pytest tests/test_study.py -v

test_quick_study runs `python3 -m study.run --quick --jobs 2 --loads 20
detffs_1 dfxtp_1` (our semi-static DETFF on its R+C netlist and the kit's
rising-edge sky130_fd_sc_hd__dfxtp_1), every bench of the study in
reduced form, and checks the results with study.check (non-negative
power (flop + ID + IC, and the flop's own supply), activity 1 above
activity 0, clock-to-Q and slopes within the clock
period, no Q logic error, a max frequency found in range, the DETFF's latch
nodes constant in the toggle bench and changing in the shift register, a
retention hold at ss 125 C and tt 25 C) and ngspice CPU <= 360 s (3 minutes
on 2 cores).
The damage tests write damaged copies of a physical results dict into
build/study/damage/ and expect study.check to name the fault (negative
power, clock-to-Q beyond the period, ...), and bad files (missing, empty,
truncated, no flops) to give a one-line error.  The other tests need no
simulator: stimulus patterns, the PNG writer and bad command lines.
"""
import json
import os
import shutil
import struct
import subprocess
import sys
import zlib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from study import check, plot, stimulus  # noqa: E402

CPU_LIMIT = 360.0


def run(*args, timeout=1800):
    p = subprocess.run([sys.executable, "-m", "study.run", *args], cwd=ROOT,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                       timeout=timeout)
    return p.returncode, p.stdout


QUICK_JSON = os.path.join(ROOT, "build", "study", "results_quick.json")


def test_quick_study():
    if os.path.exists(QUICK_JSON):
        os.remove(QUICK_JSON)          # a stale file must not pass the checks
    rc, out = run("--quick", "--jobs", "2", "--loads", "20", "--no-plots",
                  "detffs_1", "dfxtp_1")
    assert rc == 0, out
    data = check.load(QUICK_JSON)
    meta, res = data["meta"], data["results"]
    assert meta["quick"] and set(res) == {"detffs_1", "dfxtp_1"}, meta
    assert check.check(data) == []
    # the checks that make the numbers mean something for these two flops
    assert res["detffs_1"]["flop"]["latch"] == ["g1", "g2"]
    ret = res["detffs_1"]["retention"]
    assert ret, "detffs_1 has dynamic nodes: retention must run"
    assert set(k.split()[0] for k in ret) == {"ss125", "tt25"}
    for x in ret.values():   # the refining run ran and the bench fails within the range
        assert len(x["steps"]) == 2 and x["T_ret"] and not x["holds_all"], x
    assert res["dfxtp_1"]["retention"] is None
    t = res["dfxtp_1"]["power"]["by_load"]
    assert all(b["timing"]["n"] > 0 for b in t.values())
    assert meta["cpu_seconds"] <= CPU_LIMIT, (meta["cpu_seconds"], meta["deck_cpu"])


# ---------------------------------------------------------------- check damage tests
def _good():
    """A results dict (study.run JSON form) that is physical: one DETFF with
    dynamic latch nodes and one rising-edge flop, 200 Mb/s, 20 fF."""
    def power(edge):
        cases = {c: dict(case=c, load=2e-14, p_ff=p * 0.6e-6, p_id=p * 0.1e-6,
                         p_ic=p * 0.3e-6, p_total=p * 1e-6, q_errors=0)
                 for c, p in (("d0", 4.0), ("d1", 4.1), ("sa05", 12.0), ("sa1", 20.0),
                              ("sa1b", 20.0), ("gl05", 19.0))}
        fall = 0.45e-9 if edge == "both" else None
        tm = dict(clk_rise_LH=0.48e-9, clk_rise_HL=0.39e-9, clk_fall_LH=fall,
                  clk_fall_HL=fall, rise=0.6e-9, fall=0.3e-9, LH=0.5e-9, HL=0.4e-9,
                  mean=0.45e-9, n=10)
        return dict(by_load={"2e-14": dict(load=2e-14, cases=cases, timing=tm,
                                           pdp=5.4e-15, q_errors=0)})

    def mf(edge, seqs):
        m = 2 if edge == "both" else 1
        return {k: dict(f_clk=6e8, f_fail=7e8, data_rate=6e8 * m, above_range=False,
                        seqs=dict(f=1e8, seqs=seqs[k])) for k in ("shift", "toggle")}
    det = dict(flop=dict(name="detffs_1", edge="both", latch=["g1", "g2"],
                         dynamic=["g1", "g2"]),
               power=power("both"),
               maxfreq=mf("both", dict(
                   shift={"Q1": "0011", "FF1.g1": "0011", "FF1.g2": "0110"},
                   toggle={"Q1": "0101", "FF1.g1": "1111", "FF1.g2": "0000"})),
               retention={"ss125 gmin=1e-12 abstol=1e-12": dict(
                   T_ret=8e-4, tstop=1.6e-3, holds_all=False, wrong_at_start=False,
                   error=None)})
    dff = dict(flop=dict(name="dff_1", edge="rising", latch=[], dynamic=[]),
               power=power("rising"),
               maxfreq=mf("rising", dict(shift={"Q1": "0011"}, toggle={"Q1": "0101"})),
               retention=None)
    return dict(meta=dict(rate=2e8, quick=True), results=dict(detffs_1=det, dff_1=dff))


def _damaged(tmp, fn):
    """Write a damaged copy of _good() (fn edits it) into build/ and check it."""
    d = _good()
    fn(d)
    p = os.path.join(tmp, "results.json")
    with open(p, "w") as f:
        json.dump(d, f)
    return check.check(check.load(p))


@pytest.fixture
def damage_dir():
    d = os.path.join(ROOT, "build", "study", "damage", str(os.getpid()))
    os.makedirs(d, exist_ok=True)
    yield d
    shutil.rmtree(d, ignore_errors=True)


def test_check_good(damage_dir):
    assert _damaged(damage_dir, lambda d: None) == []


DAMAGES = {
    "negative power": (lambda d: d["results"]["detffs_1"]["power"]["by_load"]["2e-14"]
                       ["cases"]["sa05"].update(p_total=-2e-6), "power p_total"),
    "negative flop supply power": (lambda d: d["results"]["dff_1"]["power"]["by_load"]["2e-14"]
                                   ["cases"]["d0"].update(p_ff=-1e-7), "power p_ff"),
    "zero power": (lambda d: d["results"]["dff_1"]["power"]["by_load"]["2e-14"]
                   ["cases"]["d1"].update(p_total=0.0), "power p_total"),
    "clock-to-Q beyond the period": (
        lambda d: d["results"]["dff_1"]["power"]["by_load"]["2e-14"]["timing"]
        .update(clk_rise_LH=6e-9), "clk_rise_LH"),
    "DETFF clock-to-Q beyond its 10 ns period": (
        lambda d: d["results"]["detffs_1"]["power"]["by_load"]["2e-14"]["timing"]
        .update(mean=11e-9), "mean"),
    "no clock-to-Q": (lambda d: d["results"]["detffs_1"]["power"]["by_load"]["2e-14"]
                      ["timing"].update(clk_fall_HL=None), "clk_fall_HL"),
    "activity 1 below activity 0": (
        lambda d: d["results"]["dff_1"]["power"]["by_load"]["2e-14"]["cases"]["sa1"]
        .update(p_total=3e-6), "activity-1 power"),
    "Q logic error": (lambda d: d["results"]["dff_1"]["power"]["by_load"]["2e-14"]
                      ["cases"]["d1"].update(q_errors=2), "Q logic errors"),
    "toggle latch node moving": (
        lambda d: d["results"]["detffs_1"]["maxfreq"]["toggle"]["seqs"]["seqs"]
        .update({"FF1.g1": "1011"}), "not constant"),
    "no max frequency": (lambda d: d["results"]["dff_1"]["maxfreq"]["shift"]
                         .update(f_clk=None), "fails at the lowest"),
    "retention missing": (lambda d: d["results"]["detffs_1"].update(retention=None),
                          "no retention result"),
    "retention simulator error": (
        lambda d: d["results"]["detffs_1"]["retention"]["ss125 gmin=1e-12 abstol=1e-12"]
        .update(error="ngspice failed"), "simulator error"),
    "retention Q wrong": (
        lambda d: d["results"]["detffs_1"]["retention"]["ss125 gmin=1e-12 abstol=1e-12"]
        .update(wrong_at_start=True), "Q wrong"),
    "malformed": (lambda d: d["results"]["dff_1"].pop("flop"), "malformed"),
}


def test_check_single_latch(damage_dir):
    """A single-latch (pulsed) DETFF's latch follows every bit in the toggle
    bench too: not a fault."""
    def one_latch(d):
        r = d["results"]["detffs_1"]
        r["flop"].update(latch=["X"], dynamic=[])
        r["retention"] = None
        r["maxfreq"]["toggle"]["seqs"]["seqs"] = {"Q1": "0101", "FF1.X": "0101"}
        r["maxfreq"]["shift"]["seqs"]["seqs"] = {"Q1": "0011", "FF1.X": "0011"}
    assert _damaged(damage_dir, one_latch) == []


@pytest.mark.parametrize("what", list(DAMAGES))
def test_check_damage(damage_dir, what):
    fn, msg = DAMAGES[what]
    P = _damaged(damage_dir, fn)
    assert any(msg in p for p in P), (what, P)


@pytest.mark.parametrize("text,msg", [(None, "missing results file"), ("", "not a results file"),
                                      ("{\"meta\": {", "not a results file"),
                                      ("[]", "no meta/results"),
                                      ('{"meta": {"rate": 2e8}, "results": {}}', "no flop results")])
def test_check_bad_file(damage_dir, text, msg):
    p = os.path.join(damage_dir, "bad.json")
    if text is not None:
        with open(p, "w") as f:
            f.write(text)
    with pytest.raises(ValueError, match=msg):
        check.load(p)
    r = subprocess.run([sys.executable, "-m", "study.check", p], cwd=ROOT,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert r.returncode == 1 and msg in r.stdout and "Traceback" not in r.stdout, r.stdout


def test_patterns():
    edges = [1e-9 * (k + 1) for k in range(9)]
    bits = [0, 0, 1, 1, 0, 0, 1, 1, 0]
    d = stimulus.data(edges, bits, 1e-10)
    # one transition per bit change, centred half-way between edges
    changes = sum(1 for a, b in zip(bits, bits[1:]) if a != b)
    assert len(d) == 1 + 2 * changes
    assert abs(d[1][0] - (edges[2] - 0.5e-9 - 0.5e-10)) < 1e-15
    clk = stimulus.clock(edges, "both", 1e-10)
    assert len(clk) == 1 + 2 * len(edges)          # every edge is a clock transition
    clk_r = stimulus.clock(edges, "rising", 1e-10)
    assert len(clk_r) == 1 + 4 * len(edges)        # rise and fall per triggering edge
    g = stimulus.data(edges, [0] * 9, 1e-10, glitch_w=2e-10)
    assert len(g) == 1 + 4 * len(edges)            # one glitch (two transitions) per edge


def test_png(tmp_path):
    p = tmp_path / "x.png"
    plot.strips(str(p), "TEST 1.8V", [("Q", [0, 1e-9, 2e-9], [0, 1.8, 0], 0, 1.8)], 0, 2e-9)
    raw = p.read_bytes()
    assert raw[:8] == b"\x89PNG\r\n\x1a\n"
    w, h = struct.unpack(">II", raw[16:24])
    n = struct.unpack(">I", raw[33:37])[0]
    assert raw[37:41] == b"IDAT"
    pix = zlib.decompress(raw[41:41 + n])
    assert len(pix) == h * (1 + 3 * w)
    assert pix.count(b"\xff") < len(pix)           # something was drawn


def test_bad_input():
    rc, out = run("no_such_flop", "--no-report", timeout=300)
    assert rc == 1 and "unknown cell" in out, out
    rc, out = run("inv_1", "--no-report", timeout=300)
    assert rc == 1 and "not a flop" in out, out
    rc, out = run("--loads", "x", "detffs_1", timeout=60)
    assert rc == 2, out
