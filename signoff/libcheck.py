"""A Liberty file against ngspice benches made apart from the characterizer.

    python3 -m signoff.libcheck LIBFILE... [CELL ...] [--jobs N] [--report FILE]

Every entry type of every cell in the file is measured again by
signoff/libsim.py and signoff/libsim_flop.py (their own decks, stimuli
and time steps, on the Magic R+C netlists, at the corner, supply,
temperature and thresholds the file states) and compared:
  combinational arcs, at T_POINT (between table indices): per arc, every
    side-input state that switches it; cell_rise/fall and rise/fall_transition
    within TOL of the slowest state, rise/fall_power within TOL (or
    E_FLOOR of the cell's largest energy there) of the largest state's
    energy (supply energy minus C_load * VDD^2 per rising output, shared
    by the outputs that switch, as the file's header states);
  pin capacitance, at C_POINT: every input, every state; rise and fall
    within TOL of the largest input charge / VDD, capacitance of their mean;
  timing_sense of every arc against the simulated response: per
    sensitizing state, the rising input moves the output (its level before
    the edge and at the window's end) up (positive) or down (negative);
    all up positive_unate, all down negative_unate, both non_unate (flops:
    Q's levels at the clock edges of the arc's type);
  leakage_power of every `when` state within TOL (or LEAK_FLOOR) of its DC
    operating point, cell_leakage_power of the mean over the states;
  flops: clock-to-Q tables per edge type and Q internal power at T_POINT;
    CLK internal power against the energy of the edges of that type that
    leave Q alone, D capacitance and CLK capacitance (the largest over the
    clock edges of that direction) at C_POINT; setup and hold of every
    edge type and D direction at K_POINT and off the tables' diagonal
    (clock transition K_OFF, the last index, or the cell's clk_max_slew
    below it; D transition K_POINT), the clock's min_pulse_width
    high and low at M_POINT within CONSTR_ABS or CONSTR_TOL (a hold may
    stand above the measured one up to minus the smaller setup at the same
    point: the window rule of the header); leakage per (CLK, D) within TOL of the
    range over its visits in libsim_flop.flop_leakage (Q low and high,
    several histories).
A measurement of a cell is kept in build/signoff/<cell>/libcheck/<corner>/
measured.json with the SHA-256 of its netlist, these benches and the
conditions, and reused while they match.  Prints one line per problem and
exits 1 on any; a cell of the build missing from the file is a problem.
"""
import argparse
import concurrent.futures as cf
import fcntl
import hashlib
import inspect
import json
import os
import re
import sys
import time

from cells import library
from char import liberty
from signoff import common, libsim, libsim_flop, pex
from signoff.common import SignoffError
from signoff.libsim import SETTLED

T_POINT = (0.27e-9, 9.0)      # (transition s, load fF x drive): timing and power
C_POINT = (0.18e-9, 0.5)      # pin capacitance
K_POINT = (0.03e-9, 0.5)      # setup/hold: clock and D transition, Q load fF x drive
K_OFF = 1.5e-9                # setup/hold off the diagonal: clock transition (last index;
                              # with D at 1.5 ns the pushout is too flat to search at 20 ps steps)
M_POINT = (0.01e-9, 0.5)      # min_pulse_width: clock transition, Q load
TOL = 0.10
E_FLOOR = 0.02                # energies: of the cell's largest energy at the point
LEAK_FLOOR = 1e-14            # W: the last digit the files write (1e-5 nW)
CONSTR_ABS = 10e-12           # setup/hold: within 10 ps or 3%
CONSTR_TOL = 0.03
KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
UNATE = {frozenset({1}): "positive_unate", frozenset({-1}): "negative_unate",
         frozenset({1, -1}): "non_unate"}
SENSE_CODE = {"negative_unate": -1, "non_unate": 0, "positive_unate": 1}


# ------------------------------------------------------------ conditions
def conditions(lib, path):
    """Cond of a parsed library: corner, vdd, temp, thresholds, derate."""
    a = lib.attrs
    need = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW"}
    for k, v in need.items():
        if a.get(k) != v:
            raise SignoffError(f"{path}: {k} is {a.get(k)!r}, the check reads {v!r}")
    if a.get("capacitive_load_unit") != [["1", "pf"]]:
        raise SignoffError(f"{path}: capacitive_load_unit is not (1, pf)")
    ocs = lib.find("operating_conditions")
    if not ocs:
        raise SignoffError(f"{path}: no operating_conditions")
    cond = {"corner": ocs[0].args[0].split("_")[0], "vdd": float(a["nom_voltage"]),
            "temp": float(a["nom_temperature"]),
            "derate": float(a.get("slew_derate_from_library", 1))}
    for d in ("rise", "fall"):
        cond[f"in_{d}"] = float(a[f"input_threshold_pct_{d}"]) / 100
        cond[f"out_{d}"] = float(a[f"output_threshold_pct_{d}"]) / 100
    lo = {float(a[f"slew_lower_threshold_pct_{d}"]) for d in ("rise", "fall")}
    hi = {float(a[f"slew_upper_threshold_pct_{d}"]) for d in ("rise", "fall")}
    if len(lo) != 1 or len(hi) != 1:
        raise SignoffError(f"{path}: rise and fall slew thresholds differ")
    cond["slew_lo"], cond["slew_hi"] = lo.pop() / 100, hi.pop() / 100
    return cond


def point(p, short):
    return p[0], p[1] * 1e-15 * libsim.drive(short)


def k_off(short):
    """Clock transition (s) of the off-diagonal setup/hold point."""
    return min(K_OFF, library.get(short).get("clk_max_slew", 1e9) * 1e-9)


# ------------------------------------------------------------ measurement
def measure(short, cond):
    """JSON-able measurement of one cell (see the module text)."""
    c = library.get(short)
    if c["kind"] == "logic":
        t = libsim.comb_point(short, cond, [point(T_POINT, short), point(C_POINT, short)])
        rows = [[i, list(st), p, edge, r["energy"], r["charge"],
                 [[o, d, dl, tr] for o, (d, dl, tr) in sorted(r["out"].items())],
                 [[o, *v] for o, v in sorted(r["levels"].items())]]
                for (i, st, p, edge), r in sorted(t.items())]
        leak = libsim.comb_leakage(short, cond)
        return {"edges": rows, "leakage": [[list(k), v] for k, v in sorted(leak.items())]}
    if c["kind"] == "flop":
        t = libsim_flop.flop_point(short, cond, [point(T_POINT, short), point(C_POINT, short)])
        rows = [[p, k, r["edge"], r["q"][0], r["q"][1], r["energy"], r["clk_charge"], r["d"],
                 r.get("delay"), r.get("transition"), *r["levels"]]
                for (p, k), r in sorted(t.items())]
        both = c.get("edge") == "both"
        cons = []
        for cs in (K_POINT[0], k_off(short)):          # clock transition
            for kind in ("setup", "hold"):
                for edge in ("R", "F") if both else ("R",):
                    for ddir in ("rise", "fall"):
                        x, dref = libsim_flop.search(short, cond, kind, edge, ddir, cs,
                                                     K_POINT[0], point(K_POINT, short)[1])
                        cons.append([kind, edge, ddir, x, dref, cs])
        mpw = [[lv, *libsim_flop.pulse_width(short, cond, lv, *point(M_POINT, short))]
               for lv in ("high", "low")]
        leak = libsim_flop.flop_leakage(short, cond)
        return {"edges": rows, "constraints": cons, "pulse_widths": mpw,
                "leakage": [[list(k), v] for k, v in sorted(leak.items())]}
    # tie, decap, fill, tap: leakage only (none without devices)
    _, text = pex.subckt_ports(pex.rc_path(short), c["name"])
    if not re.search(r"^[Xx]\S*\s.*\bsky130_fd_pr__", text, re.M):
        return {"leakage": [[[], 0.0]]}
    leak = libsim.comb_leakage(short, cond)
    return {"leakage": [[list(k), v] for k, v in sorted(leak.items())]}


def _digest(short, cond):
    """Of what a measurement depends on: the netlist, the benches, measure()
    and the points (not the comparison: it reuses a measurement)."""
    h = hashlib.sha256(json.dumps([cond, T_POINT, C_POINT, K_POINT, k_off(short), M_POINT],
                                  sort_keys=True).encode())
    h.update(inspect.getsource(measure).encode())
    for f in (pex.rc_path(short), libsim.__file__, libsim_flop.__file__):
        with open(f, "rb") as fh:
            h.update(fh.read())
    return h.hexdigest()


def measured(short, cond):
    """(measure(), seconds it took or None when kept), kept beside the
    netlist while its digest matches (one process at a time per cell and
    corner: pytest workers share it)."""
    common.need_file(pex.rc_path(short), "R+C netlist")
    d = os.path.join(common.out_dir(short), "libcheck", cond["corner"])
    os.makedirs(d, exist_ok=True)
    path = os.path.join(d, "measured.json")
    key = _digest(short, cond)
    with open(path + ".lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        try:
            with open(path) as f:
                old = json.load(f)
            if old.get("digest") == key:
                return old["data"], None
        except (OSError, ValueError):
            pass
        t0 = time.time()
        data = measure(short, cond)
        with open(path + ".tmp", "w") as f:
            json.dump({"digest": key, "data": data}, f)
        os.replace(path + ".tmp", path)
        return data, time.time() - t0


# ------------------------------------------------------------ comparison
def _state(when, inputs):
    """`when` text -> tuple of input values in `inputs` order."""
    vals = {}
    for t in when.split("&"):
        t = t.strip()
        vals[t.lstrip("!")] = 0 if t.startswith("!") else 1
    if set(vals) != set(inputs):
        raise SignoffError(f"when '{when}' does not name every input {inputs}")
    return tuple(vals[i] for i in inputs)


def _level(v, vdd):
    """1 or 0 for a voltage within SETTLED of a rail, else None."""
    if v is None or SETTLED * vdd < v < (1 - SETTLED) * vdd:
        return None
    return 1 if v > vdd / 2 else 0


def _dirs(cmp, what, levels, vdd, dirs):
    """Add +1 (rose) or -1 (fell) of the (V before, V after) of an edge to
    the set `dirs`; an undecided level is a problem."""
    a, b = (_level(v, vdd) for v in levels)
    if a is None or b is None:
        cmp.errs.append(f"{cmp.short} {what}: output level undecided {levels} V")
    elif a != b:
        dirs.add(b - a)


def _interp1(i1, vals, x):
    k = max(0, min(len(i1) - 2, sum(1 for a in i1 if a <= x) - 1))
    u = (x - i1[k]) / (i1[k + 1] - i1[k])
    return (1 - u) * vals[k] + u * vals[k + 1]


class Compare:
    """Collects problems and comparison rows of one cell."""

    def __init__(self, lib, short):
        self.lib, self.short, self.errs, self.rows = lib, short, [], []
        self.ref = {}               # what: the measured [lo, hi] its limits widen

    def value(self, what, table, meas, floor=0.0, lo=None, hi=None, tol=TOL):
        """table within tol (or floor) of meas, or of [lo, hi] when given;
        a row (cell, what, table, meas, lowest and highest allowed)."""
        lo = meas if lo is None else lo
        hi = meas if hi is None else hi
        low, high = lo - max(tol * abs(lo), floor), hi + max(tol * abs(hi), floor)
        self.rows.append((self.short, what, table, meas, low, high))
        self.ref[what] = (lo, hi)
        if table < low or table > high:
            rng = f"{meas:.5g}" if lo == hi else f"{lo:.5g} .. {hi:.5g}"
            self.errs.append(f"{self.short} {what}: file {table:.5g}, measured {rng}")

    def sense(self, what, got, dirs):
        """The file's timing_sense `got` against the measured output
        directions `dirs` (+1, -1) of a rising input; a row of codes
        (negative -1, non 0, positive_unate 1)."""
        want = UNATE.get(frozenset(dirs or ()))
        if want is None or got not in SENSE_CODE:
            self.errs.append(f"{self.short} {what} timing_sense: file {got}, measured "
                             f"{want or 'no switching'}")
            return
        w = SENSE_CODE[want]
        self.rows.append((self.short, f"{what} timing_sense", SENSE_CODE[got], w, w, w))
        if got != want:
            self.errs.append(f"{self.short} {what} timing_sense: file {got}, measured {want}")

    def table(self, group, x, y):
        i1, i2, vals = liberty.table(self.lib, group)
        return liberty.interp(i1, i2, vals, x, y)


def _groups(cell):
    """{(related, pin, timing_type): timing group}, {(related, pin): internal_power}."""
    tim, pw = {}, {}
    for p in cell.find("pin"):
        for t in p.find("timing"):
            tt = t.attrs.get("timing_type", "combinational")
            tim[(t.attrs["related_pin"], p.args[0], tt)] = t
        for g in p.find("internal_power"):
            pw[(g.attrs.get("related_pin", ""), p.args[0])] = g
    return tim, pw


def _sub(group, kind, cmp, what):
    g = group.find(kind)
    if not g:
        cmp.errs.append(f"{cmp.short} {what}: no {kind} table")
    return g[0] if g else None


def compare_logic(cmp, cell, c, m, cond):
    vdd = cond["vdd"]
    t_slew, t_load = point(T_POINT, cmp.short)
    x, y = t_slew * 1e9, t_load * 1e12
    tim, pw = _groups(cell)
    worst, energy, caps, sense = {}, {}, {}, {}
    for i, st, p, edge, e, q, outs, levels in m["edges"]:
        if edge == "rise":            # where the rising input moves each output
            for o, *v in levels:
                d = sense.setdefault((i, o), set())
                _dirs(cmp, f"{i}->{o} state {st}", v, vdd, d)
        if p == 1:
            k = (i, edge)
            caps[k] = max(caps.get(k, 0.0), q / vdd)
            continue
        rising = sum(1 for _, d, _, _ in outs if d == "rise")
        e_int = (e - rising * t_load * vdd * vdd) / len(outs)
        for o, d, dl, tr in outs:
            for key, v in ((f"cell_{d}", dl), (f"{d}_transition", tr)):
                worst[(i, o, key)] = max(worst.get((i, o, key), v), v)
            energy[(i, o, f"{d}_power")] = max(energy.get((i, o, f"{d}_power"), e_int), e_int)
    sense = {k: v for k, v in sense.items() if v}
    arcs = {(i, o) for i, o, _ in worst} | set(sense)
    have = {(r, p) for r, p, tt in tim if tt == "combinational"}
    if arcs != have:
        cmp.errs.append(f"{cmp.short}: arcs in file {sorted(have)} != switching {sorted(arcs)}")
    floor = E_FLOOR * max([abs(v) for v in energy.values()] or [0.0])
    for i, o in sorted(arcs & have):
        t = tim[(i, o, "combinational")]
        cmp.sense(f"{i}->{o}", t.attrs.get("timing_sense"), sense.get((i, o)))
        for key in KEYS:
            g = _sub(t, key, cmp, f"{i}->{o}")
            if g is not None and (i, o, key) in worst:
                cmp.value(f"{i}->{o} {key} (worst of the states)", cmp.table(g, x, y) * 1e-9,
                          worst[(i, o, key)])
        g = pw.get((i, o))
        if g is None:
            cmp.errs.append(f"{cmp.short} {i}->{o}: no internal_power")
            continue
        for key in ("rise_power", "fall_power"):
            t2 = _sub(g, key, cmp, f"{i}->{o}")
            if t2 is not None and (i, o, key) in energy:
                cmp.value(f"{i}->{o} {key}", cmp.table(t2, x, y) * 1e-12,
                          energy[(i, o, key)], floor)
    for i in c["inputs"]:
        _caps(cmp, cell, i, caps.get((i, "rise")), caps.get((i, "fall")))


def _caps(cmp, cell, pin, rise, fall):
    p = cell.find("pin", pin)
    if not p or rise is None or fall is None:
        cmp.errs.append(f"{cmp.short} {pin}: no pin or no measured capacitance")
        return
    a = p[0].attrs
    cmp.value(f"{pin} rise_capacitance", float(a["rise_capacitance"]) * 1e-12, rise)
    cmp.value(f"{pin} fall_capacitance", float(a["fall_capacitance"]) * 1e-12, fall)
    cmp.value(f"{pin} capacitance", float(a["capacitance"]) * 1e-12, (rise + fall) / 2)


def compare_leakage(cmp, cell, c, m):
    per = {tuple(k): v for k, v in m["leakage"]}
    file_states, when = {}, {}
    for g in cell.find("leakage_power"):
        st = _state(g.attrs["when"], c["inputs"])
        file_states[st] = float(g.attrs["value"]) * 1e-9
        when[st] = g.attrs["when"]
    if c["inputs"] and set(file_states) != set(per):
        cmp.errs.append(f"{cmp.short}: leakage states in file {sorted(file_states)} != "
                        f"{sorted(per)}")
    for st in sorted(set(file_states) & set(per)):
        v = per[st]
        lo, hi = (min(v), max(v)) if isinstance(v, list) else (v, v)
        cmp.value(f"leakage when {when[st]}", file_states[st], (lo + hi) / 2, LEAK_FLOOR, lo, hi)
    if "cell_leakage_power" not in cell.attrs:
        cmp.errs.append(f"{cmp.short}: no cell_leakage_power")
        return
    # the mean over the states (flops: between the means of their lowest and
    # highest visits)
    lo = sum(min(v) if isinstance(v, list) else v for v in per.values()) / len(per)
    hi = sum(max(v) if isinstance(v, list) else v for v in per.values()) / len(per)
    cmp.value("cell_leakage_power", float(cell.attrs["cell_leakage_power"]) * 1e-9,
              (lo + hi) / 2, LEAK_FLOOR, lo, hi)


def compare_flop(cmp, cell, c, m, cond):
    vdd = cond["vdd"]
    t_slew, t_load = point(T_POINT, cmp.short)
    x, y = t_slew * 1e9, t_load * 1e12
    tim, pw = _groups(cell)
    meas, qpow, clkpow, clkq, dq, sense = {}, {}, {}, {}, {}, {}
    for p, k, ty, q0, q1, e, cq, dch, dl, tr, *levels in m["edges"]:
        tt = "rising_edge" if ty == "R" else "falling_edge"
        if k > 0:                     # Q's levels at the edge (the first one sets Q)
            _dirs(cmp, f"CLK->Q edge {k}", levels, vdd, sense.setdefault(tt, set()))
        if p == 1:
            if dch:
                dq[dch[0]] = dch[1] / vdd
            if q0 is not None:
                clkq.setdefault("rise" if ty == "R" else "fall", []).append(cq / vdd)
            continue
        if q0 is None:
            continue
        if q1 != q0:
            d = "rise" if q1 else "fall"
            meas[(tt, f"cell_{d}")] = dl
            meas[(tt, f"{d}_transition")] = tr
            en = e - (t_load * vdd * vdd if q1 else 0.0)
            qpow[f"{d}_power"] = max(qpow.get(f"{d}_power", en), en)
        else:
            clkpow.setdefault("rise_power" if ty == "R" else "fall_power", []).append(e)
    have = {tt for r, p, tt in tim if p == "Q"}
    if have != {tt for tt, _ in meas}:
        cmp.errs.append(f"{cmp.short}: Q arcs in file {sorted(have)} != measured "
                        f"{sorted({tt for tt, _ in meas})}")
    for tt in sorted({tt for tt, _ in meas} & have):
        cmp.sense(f"CLK->Q {tt}", tim[("CLK", "Q", tt)].attrs.get("timing_sense"),
                  sense.get(tt))
    for (tt, key), v in sorted(meas.items()):
        if ("CLK", "Q", tt) in tim:
            g = _sub(tim[("CLK", "Q", tt)], key, cmp, f"CLK->Q {tt}")
            if g is not None:
                cmp.value(f"CLK->Q {tt} {key}", cmp.table(g, x, y) * 1e-9, v)
    floor = E_FLOOR * max(abs(v) for v in list(qpow.values()) + sum(clkpow.values(), []))
    g = pw.get(("CLK", "Q"))
    for key, v in sorted(qpow.items()):
        t2 = _sub(g, key, cmp, "Q internal_power") if g else None
        if t2 is not None:
            cmp.value(f"Q {key}", cmp.table(t2, x, y) * 1e-12, v, floor)
    g = pw.get(("", "CLK"))
    for key, vs in sorted(clkpow.items()):
        t2 = _sub(g, key, cmp, "CLK internal_power") if g else None
        if t2 is not None:
            i1 = liberty.numbers((t2.attrs.get("index_1") or _tmpl(cmp.lib, t2)["index_1"])[0])
            vals = liberty.numbers(t2.attrs["values"][0])
            cmp.value(f"CLK {key} (Q unchanged)", _interp1(i1, vals, x) * 1e-12,
                      sum(vs) / len(vs), floor, min(vs), max(vs))
    _caps(cmp, cell, "D", dq.get("rise"), dq.get("fall"))
    r, f = clkq.get("rise", []), clkq.get("fall", [])
    _caps(cmp, cell, "CLK", max(r, default=None), max(f, default=None))
    ck = cell.find("pin", "CLK")
    for lv, w, dref in m["pulse_widths"]:
        key = f"min_pulse_width_{lv}"
        if not ck or key not in ck[0].attrs:
            cmp.errs.append(f"{cmp.short}: no CLK {key}")
            continue
        cmp.value(f"CLK {key} (pulse width)", float(ck[0].attrs[key]) * 1e-9, w, CONSTR_ABS,
                  tol=CONSTR_TOL)
    setup = {}
    for kind, edge, ddir, xm, dref, cs in m["constraints"]:
        if kind == "setup":
            setup.setdefault((edge, cs), []).append(xm)
    k = K_POINT[0] * 1e9
    for kind, edge, ddir, xm, dref, cs in m["constraints"]:
        tt = f"{kind}_{'rising' if edge == 'R' else 'falling'}"
        grp = tim.get(("CLK", "D", tt))
        if grp is None:
            cmp.errs.append(f"{cmp.short}: no {tt} on D")
            continue
        t2 = _sub(grp, f"{ddir}_constraint", cmp, tt)
        if t2 is None:
            continue
        c_ns = round(cs * 1e9, 6)
        hi = max(xm, -min(setup[(edge, cs)])) if kind == "hold" else xm
        cmp.value(f"{tt} {ddir}_constraint (CLK {c_ns:g} ns, D {ddir} {k:g} ns)",
                  cmp.table(t2, c_ns, k) * 1e-9, xm, CONSTR_ABS, xm, hi, CONSTR_TOL)


def _tmpl(lib, tgroup):
    return [t for kind in ("lu_table_template", "power_lut_template")
            for t in lib.find(kind, tgroup.args[0])][0].attrs


def compare_cell(lib, short, m, cond):
    c = library.get(short)
    cmp = Compare(lib, short)
    cell = lib.find("cell", c["name"])[0]
    try:
        if c["kind"] == "logic":
            compare_logic(cmp, cell, c, m, cond)
        elif c["kind"] == "flop":
            compare_flop(cmp, cell, c, m, cond)
        compare_leakage(cmp, cell, c, m)
    except (KeyError, IndexError, ValueError) as e:
        cmp.errs.append(f"{short}: unreadable entry ({type(e).__name__}: {e})")
    return cmp


def check(libfile, cells=None, jobs=None, log=None):
    """(problems, comparison rows) of one Liberty file."""
    try:
        lib = liberty.read(libfile)
    except (OSError, ValueError, IndexError) as e:
        return [f"{libfile}: not a readable Liberty file ({type(e).__name__}: {e})"], []
    try:
        cond = conditions(lib, libfile)
    except (SignoffError, KeyError, ValueError) as e:
        return [f"{libfile}: {e}"], []
    names = {library.short_name(g.args[0]) for g in lib.find("cell")}
    shorts = [library.get(x)["short"] for x in (cells or library.built())]
    errs = [f"{s}: cell missing from {libfile}" for s in shorts if s not in names]
    shorts = [s for s in shorts if s in names]
    if not shorts:
        return errs + [f"{libfile}: no cell to check"], []
    rows = []
    with cf.ThreadPoolExecutor(jobs or len(os.sched_getaffinity(0))) as ex:
        futs = {ex.submit(measured, s, cond): s for s in shorts}
        for fu in cf.as_completed(futs):
            s = futs[fu]
            try:
                data, secs = fu.result()
                cmp = compare_cell(lib, s, data, cond)
            except SignoffError as e:
                errs.append(f"{s}: {e}")
                continue
            except Exception as e:          # a bug or an OS error: still one line
                errs.append(f"{s}: {type(e).__name__}: {e}")
                continue
            errs += cmp.errs
            rows += cmp.rows
            if log:
                took = "kept" if secs is None else f"{secs:.1f} s"
                log(f"[libcheck] {cond['corner']} {s} ({took}): {len(cmp.rows)} entries, "
                    + (f"{len(cmp.errs)} problems" if cmp.errs else "ok"))
    return sorted(errs), sorted(rows)


# ------------------------------------------------------------ report
def _kind(what):
    if "timing_sense" in what:
        return "timing sense"
    if "constraint" in what:
        return what.split("_")[0]
    if "pulse width" in what:
        return "min pulse width"
    for k, name in (("capacitance", "pin capacitance"), ("leakage", "leakage"),
                    ("_power", "internal power"), ("transition", "transition")):
        if k in what:
            return name
    return "clock-to-Q delay" if "CLK->Q" in what else "delay"


UNITS = {"timing sense": (1, "(-1, 0, 1: negative, non, positive_unate)"),
         "setup": (1e12, "ps"), "hold": (1e12, "ps"), "min pulse width": (1e12, "ps"),
         "pin capacitance": (1e15, "fF"),
         "leakage": (1e12, "pW"), "internal power": (1e15, "fJ")}


def summary(corner, rows):
    """Markdown rows: per entry kind, entries compared and the entry
    closest to its limit (the share of its allowance it uses)."""
    by = {}
    for short, what, table, meas, low, high in rows:
        k = _kind(what)
        span = (high - meas) if table >= meas else (meas - low)
        use = abs(table - meas) / span if span > 0 else 0.0
        n, best = by.get(k, (0, None))
        if best is None or use > best[0]:
            best = (use, f"{short} {what}", table, meas, low, high)
        by[k] = (n + 1, best)
    out = []
    for k, (n, (use, where, table, meas, low, high)) in sorted(by.items()):
        f, u = UNITS.get(k, (1e9, "ns"))
        out.append(f"| {corner} | {k} | {n} | {where} | {table * f:.4g} | {meas * f:.4g} | "
                   f"{low * f:.4g} .. {high * f:.4g} {u} | {use * 100:.0f}% |")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m signoff.libcheck",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("libs", nargs="+", metavar="LIB", help="Liberty file(s), then cells")
    ap.add_argument("--jobs", type=int)
    ap.add_argument("--report", help="write a Markdown summary of every file here")
    a = ap.parse_args(argv)
    libs = [x for x in a.libs if x.endswith(".lib") or os.sep in x]
    cells = [x for x in a.libs if x not in libs]
    bad, table = False, []
    for path in libs:
        try:
            errs, rows = check(path, cells, a.jobs, log=common.emit)
        except library.UnknownCell as e:
            common.emit(f"[libcheck] {e}", err=True)
            return 2
        for e in errs:
            common.emit(f"[libcheck] {e}", err=True)
        common.emit(f"[libcheck] {path}: {len(rows)} entries compared, "
                    + (f"FAIL ({len(errs)} problems)" if errs else "ok"))
        bad |= bool(errs)
        table += summary(os.path.basename(path).split("__")[-1][:-4], rows)
        table += [f"| | **problems** | {len(errs)} | | | | | |"] if errs else []
    if a.report:
        with open(a.report, "w") as f:
            f.write("# Liberty check\n\nWritten by `python3 -m signoff.libcheck --report` "
                    "(`make lib-check`): each file's entries against the benches of "
                    "`signoff/libsim.py` and `signoff/libsim_flop.py` (method and tolerances: "
                    "`signoff/libcheck.py`).  Per entry kind, the entry closest to its "
                    "limit: the file's value, the measured one, the interval the check "
                    "allows and the share of the allowance used.\n\n"
                    "| file | entry | compared | closest to its limit | file | measured | "
                    "allowed | used |\n|---|---|---|---|---|---|---|---|\n"
                    + "\n".join(table) + "\n")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
