"""Characterization settings: corners, NLDM axes, thresholds, paths.

Everything numeric the characterizer uses lives here; the Liberty header
states the same values.  Times in s, capacitances in F inside Python; the
Liberty file is written in ns / pF / V / nW / pJ.
"""
import os
import re

from tech import corners

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SPICE_LIB = os.path.join(PDK_ROOT, "sky130A/libs.tech/combined/sky130.lib.spice")

# tt, ss and ff (tech/corners.py); the Liberty nom_process of each is 1
CORNERS = {k: dict(v, process=1.0) for k, v in corners.CORNERS.items()}

# input transition (20%-80% of VDD, ns) and output load (fF, times the drive)
SLEWS_NS = [0.01, 0.03, 0.08, 0.18, 0.4, 0.8, 1.5]
LOADS_FF = [0.5, 1.2, 3.0, 6.0, 12.0, 25.0, 50.0]
# side-input states of combinational arcs (comb.select_states): every
# sensitizing state is simulated at the SCREEN points (slew index, load
# index: the four corners of the grid, where the difference between two
# states, close to linear in transition and load, is largest, and the
# pin-capacitance point); a cover of the states within STATE_MARGIN of the
# worst there is simulated on the whole grid
_S, _L = len(SLEWS_NS) - 1, len(LOADS_FF) - 1
SCREEN = [(0, 0), (0, _L), (_S, 0), (_S, _L), (len(SLEWS_NS) // 2, 0)]
STATE_MARGIN = 0.02
# constraint tables (setup/hold): clock transition x data transition (ns)
CONSTR_SLEWS_NS = [0.03, 1.5]
# fixed data-pin transition for clock-to-Q runs, pulse-width and pin-cap runs
D_SLEW_NS = 0.1
# clock transition used for min_pulse_width
MPW_SLEW_NS = 0.01

SLEW_LO, SLEW_HI = 0.2, 0.8     # slew thresholds (fraction of VDD)
DELAY_TH = 0.5                  # input and output delay threshold
RAMP = SLEW_HI - SLEW_LO        # a linear ramp of full-swing time slew/RAMP

SETTLE_TOL = 0.03               # outputs must settle within 3% of VDD
PUSHOUT = 1.10                  # setup/hold/pulse-width: clock-to-Q <= 1.1 x reference
BISECT_STEPS = 10               # at least this many halvings of a setup/hold/pulse-width
BISECT_RES = 2e-12              # bracket, and on until it is this narrow (the slow-clock and
                                # slow-D brackets are 5-12 ns wide: 10 halvings left 5-11 ps)
CHECK_TMAX = 10e-12             # fine reference: max step of the check trials / FINE_DIV

# deck files, logs and trimmed model files (CHAR_OUT_DIR overrides, e.g. for
# a second run beside another)
OUT_DIR = os.environ.get("CHAR_OUT_DIR", os.path.join("build", "char"))
RC_DIR = os.path.join("build", "signoff")


def bisect_steps(lo, hi):
    """Halvings of a bisection from [lo, hi]: BISECT_STEPS, more while the
    bracket is wider than BISECT_RES."""
    import math
    return max(BISECT_STEPS, math.ceil(math.log2((hi - lo) / BISECT_RES)))


def drive(short):
    """Drive strength from the cell name suffix (_1, _2, _4)."""
    m = re.search(r"_(\d+)$", short)
    return int(m.group(1)) if m else 1


def clk_slews_ns(short):
    """Clock transitions of a flop's clock-to-Q tables: SLEWS_NS, or for a
    cell with `clk_max_slew` (cells/library.py, ns) seven points from
    SLEWS_NS[0] to that limit, evenly spaced on a log scale."""
    from cells import library
    lim = library.get(short).get("clk_max_slew")
    if not lim:
        return list(SLEWS_NS)
    n = len(SLEWS_NS)
    return [round(SLEWS_NS[0] * (lim / SLEWS_NS[0]) ** (k / (n - 1)), 4) for k in range(n)]


def constr_clk_slews_ns(short):
    """Clock transitions of a flop's setup/hold tables (within its limit)."""
    from cells import library
    lim = library.get(short).get("clk_max_slew")
    return [min(x, lim) for x in CONSTR_SLEWS_NS] if lim else list(CONSTR_SLEWS_NS)


def loads_f(short):
    return [x * 1e-15 * drive(short) for x in LOADS_FF]


def slews_s():
    return [x * 1e-9 for x in SLEWS_NS]


def settle_time(load_f, drv, corner, stretch=1, base=1.5e-9):
    """Time allowed after an input ramp for the output to settle (every run
    checks the output did settle; a combinational deck that did not is run
    again with the time stretched x SETTLE_RETRY, up to SETTLE_TRIES runs)."""
    k = 2.0 if corner == "ss" else 1.0
    return stretch * (base * k + 0.1e-9 * k * (load_f * 1e15 / drv))


FLOP_SETTLE = 0.8e-9            # base settle time of the flop slots (Q is checked)
SETTLE_RETRY = 3
SETTLE_TRIES = 2


def out_est(load_f, drv):
    """Rough output ramp time (s) of a cell of drive `drv` into `load_f`."""
    return 30e-12 + 25e-12 * (load_f * 1e15 / drv)


def tmax(ramp_full, load_f=0.0, drv=1):
    """Old single-pass maximum step: a tenth of the faster of the input ramp
    and the expected output ramp, within 1 ps .. 40 ps (the fine reference
    uses it divided by FINE_DIV)."""
    return min(40e-12, max(1e-12, min(ramp_full, out_est(load_f, drv)) / 10))


# Time-step rule (measured against the fine reference by char/accuracy.py).
# "lte" (default): ngspice's local truncation error control does the work
# once its charge floor is small enough for these femtofarad nodes (the
# default chgtol of 1e-14 C let it step over whole transitions): chgtol
# LTE_CHGTOL, trtol LTE_TRTOL, reltol LTE_RELTOL, a maximum step LTE_TMAX,
# and breakpoints every 1/RAMP_N of each input ramp.  Setup/hold/pulse-width
# trials (pass/fail at a bisection resolution of picoseconds) use the looser
# CHECK_* tolerances.  "fine" (CHAR_STEP=fine): the reference, a fixed
# maximum step tmax() / FINE_DIV everywhere and reltol FINE_RELTOL.
STEP = os.environ.get("CHAR_STEP", "lte")
LTE_CHGTOL = 5e-18
LTE_TRTOL = 0.2
LTE_RELTOL = 2e-3
LTE_TMAX = 200e-12
RAMP_N = 4
# flop pin capacitance (flop.pin_caps): the charge a 0.2-0.3 ns D ramp draws
# was misjudged under the 200 ps maximum step (detffp_1 D fall at ss: +14%
# against the fine reference); 20 ps agrees with it
FLOP_CAP_TMAX = 20e-12
CHECK_CHGTOL = 1e-16
CHECK_TRTOL = 1.0
CHECK_RELTOL = 3e-3
LEAK_RELTOL = 1e-4              # flop leakage transient (pA currents)
LEAK_ABSTOL = 1e-15
LEAK_GMIN = 1e-15               # junction gmin of leakage runs (default 1e-12 S: pA)
FINE_DIV = 8
FINE_RELTOL = 1e-4



# short name -> netlist path, replacing the R+C netlist (development and
# tests of code paths only, e.g. a flop whose layout does not exist yet;
# never used for the committed Liberty files)
NETLIST_OVERRIDE = {}


def rc_path(short):
    if short in NETLIST_OVERRIDE:
        return NETLIST_OVERRIDE[short]
    full = f"sky130_cl7__{short}"
    return os.path.join(RC_DIR, full, f"{full}.rc.spice")
