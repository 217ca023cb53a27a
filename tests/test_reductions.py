"""Every largest/smallest the characterizer takes, on unequal inputs in both
orders: each test fails when max and min change places (issue 19: "each
worst, least or greatest value that is judged, reported or written").

  comb.merge          a table is the worst (largest) state point by point
  comb.select_states  the cover is judged against the largest state
  run.assemble        a pin's capacitance: the largest over its arcs
  flop.clk_to_q       CLK capacitance: the largest over the clock edges
  flop._window_floor  a hold is raised to the larger of the two setups' needs
  liberty.q_power     Q's internal power: the largest over the edge types
The Verilog writer's and the datasheet's are in tests/test_verilog.py, the
Liberty check's in tests/test_libcheck.py.
"""
import pytest

from char import comb, config, flop, liberty, run, spice

KEYS = comb.KEYS


def table(v, n=2):
    return [[v] * n for _ in range(n)]


def tabs(v):
    return {k: table(v) for k in KEYS}


@pytest.mark.parametrize("big", [0, 1])
def test_merge_takes_the_largest(big):
    a, b = tabs(1.0), tabs(1.0)
    hi, lo = (a, b) if big == 0 else (b, a)
    hi["cell_rise"][0][1], lo["cell_rise"][0][1] = 3.0, 2.0
    lo["cell_fall"][1][0], hi["cell_fall"][1][0] = 5.0, 4.0    # the other one larger here
    out = comb.merge([a, b])
    assert out["cell_rise"][0][1] == 3.0 and out["cell_fall"][1][0] == 5.0


@pytest.mark.parametrize("big", [0, 1])
def test_select_states_judges_against_the_largest(big):
    """Two states, one 10% slower everywhere: the cover is that one alone."""
    states = [({"B": 0}, {"Y": -1}), ({"B": 1}, {"Y": -1})]
    screen = [{"Y": tabs(1.0)}, {"Y": tabs(1.0)}]
    screen[big] = {"Y": tabs(1.1)}
    assert comb.select_states(states, screen, margin=0.02) == [big]


@pytest.mark.parametrize("rise_from", ["SUM", "COUT"])
def test_pin_capacitance_is_the_largest_over_arcs(monkeypatch, rise_from):
    """ha_1 input A switches SUM (B=0) and COUT+SUM (B=1): the rise
    capacitance is larger on one arc, the fall capacitance on the other."""
    monkeypatch.setattr(run, "area", lambda short: 1.0)
    n = len(config.SLEWS_NS)
    mid = n // 2
    got = {("leak",): {}}
    for inp in ("A", "B"):
        states = comb.input_states("ha_1")[inp]
        sims = []
        for st, sens in states:
            r = {}
            for o in sens:
                t = {k: table(1.0, n) for k in KEYS}
                t["cap_rise"][mid][0] = 3e-15 if o == rise_from else 2e-15
                t["cap_fall"][mid][0] = 2e-15 if o == rise_from else 4e-15
                r[o] = t
            sims.append(r)
        got[("input", inp)] = (states, sims, len(states))
    r = run.assemble("ha_1", "tt", got)
    assert r["caps"]["A"] == {"rise": 3e-15, "fall": 4e-15}


@pytest.mark.parametrize("rising", [True, False])
def test_clk_capacitance_is_the_largest_over_edges(monkeypatch, rising):
    """dff_1's clock-to-Q deck with made-up results whose CLK charge grows
    (or shrinks) edge after edge: the capacitance is the largest of the
    edges of that direction after the first."""
    short, corner = "dff_1", "tt"
    vdd = config.CORNERS[corner]["vdd"]
    c = flop.library.get(short)
    slews, loads = [1e-11, 8e-11, 4e-10], [1e-15]
    walk = flop._q_walk(c)
    sched = flop._schedule(c)

    def fake_run(path, lines):
        _, names = flop._c2q_deck(short, corner, slews, loads, "t")
        got = {}
        for nm in names:
            kind, k = nm.split("_")[0], int(nm.split("_")[1])
            q1 = walk[k][3]
            got[nm] = {"vf": (q1 or 0) * vdd, "qc": -(k if rising else 100 - k) * 1e-16,
                       "dl": 1e-10, "tt": 1e-10}.get(kind, -1e-15)
        return got

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(spice, "deck_dir", lambda s, c: "/tmp")
    _, _, caps = flop.clk_to_q(short, corner, slews, loads, tag="t")
    for cd, ty in (("rise", "R"), ("fall", "F")):
        ks = [k for k, t, q0, q1 in walk if t == ty and q0 is not None]
        want = max((k if rising else 100 - k) * 1e-16 for k in ks) / vdd
        assert caps["CLK"][cd] == pytest.approx(want, rel=1e-9, abs=0), (cd, sched)


@pytest.mark.parametrize("larger", ["rise", "fall"])
def test_hold_raised_to_the_larger_need(larger):
    """A hold below step - setup of either D direction is raised to the
    larger of the two (the smaller setup)."""
    class S:
        lo, hi = 0.0, 1024e-12           # one bisection step: 1 ps
    step = (S.hi - S.lo) / 2 ** config.BISECT_STEPS
    small = "rise" if larger == "rise" else "fall"
    cons = {("setup", "R", "rise"): [[-50e-12 if small == "rise" else -20e-12]],
            ("setup", "R", "fall"): [[-50e-12 if small == "fall" else -20e-12]],
            ("hold", "R", "rise"): [[0.0]]}
    tables = {("hold", "R", "rise"): [((0, 0), S)]}
    flop._window_floor("dff_1", "tt", cons, tables)
    assert cons[("hold", "R", "rise")][0][0] == pytest.approx(step + 50e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("big", ["rising_edge", "falling_edge"])
def test_q_power_is_the_largest_over_edge_types(big):
    c2q = {e: {"rise_power": table(1.0), "fall_power": table(1.0)}
           for e in ("rising_edge", "falling_edge")}
    other = "falling_edge" if big == "rising_edge" else "rising_edge"
    c2q[big]["rise_power"][0][0], c2q[other]["rise_power"][0][0] = 2.0, 1.5
    c2q[other]["fall_power"][1][1], c2q[big]["fall_power"][1][1] = 3.0, 2.5
    pw = liberty.q_power(c2q)
    assert pw["rise_power"][0][0] == 2.0 and pw["fall_power"][1][1] == 3.0
