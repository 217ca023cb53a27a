"""Combinational cells: NLDM arcs, input pin capacitance, leakage.

Side-input states (select_states): every state of the other inputs that
switches an output (logic.sensitizing) is simulated at the SCREEN points of
the grid (config); a greedy cover of (output, table, screen point) items,
each within STATE_MARGIN of the worst of all states there, is then
simulated on the whole grid, and each table is the worst of those states
point by point.  One ngspice deck per input pin and stage (a `.control`
sequence of `alter` + `tran` + `meas`; the side inputs are PWL sources, one
run per state measuring every output it sensitizes, all outputs loaded
alike).  Per point the input
(linear ramp, 20-80% time = slew) rises at T0 and falls after the output
settled; the window of each input edge gives
  cell delay  : input 50% -> output 50%
  transition  : output 20% -> 80% (rise) / 80% -> 20% (fall)
  energy      : -VDD * integral of i(Vdd) over the window, minus C_load*VDD^2
                per rising output (the charge put on the load; Liberty adds
                switching power itself), shared by the switching outputs
                -> internal_power
  input charge: integral of the input source current over the window ->
                capacitance = Q / VDD (rise and fall separately)
The outputs must settle within 3% of the rail at the end of each window;
a deck where one did not is run again with longer windows, then fails.
Leakage: DC operating point per input state, VDD * I(Vdd).
"""
import itertools

from cells import library
from char import config, spice
from char.spice import fmt, CharError

T0 = 0.1e-9
KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
        "rise_power", "fall_power", "cap_rise", "cap_fall")


def _points(short, corner, states, slews, loads, stretch=1, pairs=None):
    """[(key, state index, a, b, load, ramp, t1, t2)] of a deck: every
    (slew index a, load index b), or only those of `pairs`."""
    drv = config.drive(short)
    pts = []
    for j in range(len(states)):
        for a, s in enumerate(slews):
            for b, cl in enumerate(loads):
                if pairs is not None and (a, b) not in pairs:
                    continue
                tr = s / config.RAMP
                st = config.settle_time(cl, drv, corner, stretch)
                t1 = T0 + tr + st
                pts.append((f"{j}_{a}_{b}", j, a, b, cl, tr, t1, t1 + tr + st))
    return pts


def _deck(short, corner, inp, states, slews, loads, title, stretch=1, pairs=None):
    """Deck lines and the names it echoes."""
    c = library.get(short)
    vdd = config.CORNERS[corner]["vdd"]
    drv = config.drive(short)
    lines = spice.header(short, corner, f"{short} input {inp} {title}") + spice.step_options()
    for i in c["inputs"]:
        lines.append(f"Vin_{i.lower()} {spice.node(i, c)} 0 PWL(0 0 1n 0)")
    for o in c["outputs"]:
        lines.append(f"Cl_{o.lower()} {spice.node(o, c)} 0 1f")
    saves = [spice.node(inp, c)] + [spice.node(o, c) for o in c["outputs"]]
    lines += [".save " + " ".join(f"v({n})" for n in saves) + f" i(vdd) i(vin_{inp.lower()})"]
    lines += spice.GRID_SOURCE + [".control", "set noaskquit"]
    ni = spice.node(inp, c)
    lo, hi, mid = config.SLEW_LO * vdd, config.SLEW_HI * vdd, config.DELAY_TH * vdd
    names = []
    last = None
    for key, j, a, b, cl, tr, t1, t2 in _points(short, corner, states, slews, loads, stretch,
                                                pairs):
        state, sens = states[j]
        if j != last:
            for k_, v in state.items():
                lines.append(f"alter @vin_{k_.lower()}[pwl] = "
                             f"[ 0 {fmt(v * vdd)} 1e-6 {fmt(v * vdd)} ]")
            last = j
        lines += [f"alter @vin_{inp.lower()}[pwl] = [ 0 0 {fmt(T0)} 0 {fmt(T0 + tr)} "
                  f"{fmt(vdd)} {fmt(t1)} {fmt(vdd)} {fmt(t1 + tr)} 0 ]"]
        lines += [f"alter cl_{o.lower()} {fmt(cl)}" for o in c["outputs"]]
        lines += spice.step_tran(t2, [(T0, tr), (t1, tr)], config.tmax(tr, cl, drv))
        for w, (ein, ta) in enumerate((("rise", T0), ("fall", t1))):
            tb = t1 if w == 0 else t2
            k = f"{w}_{key}"
            # every measurement has its own vector: a failed one must not
            # echo the value of an earlier one
            lines += [f"meas tran qs{k} integ i(vdd) from={fmt(ta)} to={fmt(tb)}",
                      f"meas tran qi{k} integ i(vin_{inp.lower()}) from={fmt(ta)} to={fmt(tb)}",
                      f"echo CHAR qs{k} $&qs{k}", f"echo CHAR qi{k} $&qi{k}"]
            names += [f"qs{k}", f"qi{k}"]
            for o, sense in sorted(sens.items()):
                no = spice.node(o, c)
                eout = ("rise" if sense > 0 else "fall") if w == 0 else \
                       ("fall" if sense > 0 else "rise")
                th = (lo, hi) if eout == "rise" else (hi, lo)
                ko = f"{k}_{o}"
                lines += [
                    f"meas tran dl{ko} trig v({ni}) val={fmt(mid)} {ein}=1 td={fmt(ta)} "
                    f"targ v({no}) val={fmt(mid)} {eout}=1 td={fmt(ta)}",
                    f"meas tran tt{ko} trig v({no}) val={fmt(th[0])} {eout}=1 td={fmt(ta)} "
                    f"targ v({no}) val={fmt(th[1])} {eout}=1 td={fmt(ta)}",
                    f"meas tran ve{ko} find v({no}) at={fmt(tb - 2e-12)}",
                    f"echo CHAR dl{ko} $&dl{ko}", f"echo CHAR tt{ko} $&tt{ko}",
                    f"echo CHAR ve{ko} $&ve{ko}"]
                names += [f"{x}{ko}" for x in ("dl", "tt", "ve")]
        lines.append("destroy all")
    lines += ["quit", ".endc"]
    return lines, names


def sim_input(short, corner, inp, states, slews, loads, tag="grid", pairs=None):
    """Simulate every state of `states` ([(state, sens)]) at every (slew,
    load), or at the index pairs `pairs` only, all outputs loaded alike;
    return per state {output: {key: 2-D list [slew][load]}} for the outputs
    it sensitizes, in s / F / J (None where not simulated).  The internal
    energy of an input edge (supply energy minus C_load * VDD^2 per rising
    output) is shared equally by the outputs that switch."""
    stretch = 1
    for attempt in range(config.SETTLE_TRIES):
        try:
            return _sim_input(short, corner, inp, states, slews, loads, tag, stretch, pairs)
        except _NotSettled as e:
            if attempt == config.SETTLE_TRIES - 1:
                raise CharError(f"{e} (windows stretched x{stretch})")
            stretch *= config.SETTLE_RETRY


class _NotSettled(CharError):
    pass


def _sim_input(short, corner, inp, states, slews, loads, tag, stretch, pairs):
    vdd = config.CORNERS[corner]["vdd"]
    path = f"{spice.deck_dir(short, corner)}/input_{inp}_{tag}.sp"
    lines, names = _deck(short, corner, inp, states, slews, loads, tag, stretch, pairs)
    got = spice.run(path, lines)
    _settled(short, corner, inp, states, slews, loads, stretch, got, path, pairs)
    spice.need(got, names, path)
    results = [{o: {k: [[None] * len(loads) for _ in slews] for k in KEYS} for o in sens}
               for _, sens in states]
    for key, j, a, b, cl, tr, t1, t2 in _points(short, corner, states, slews, loads, stretch,
                                                pairs):
        sens = states[j][1]
        for w in (0, 1):
            k = f"{w}_{key}"
            e = -vdd * got[f"qs{k}"]
            dirs = {}
            for o, sense in sens.items():
                rise = (sense > 0) == (w == 0)
                dirs[o] = "rise" if rise else "fall"
                if rise:
                    e -= cl * vdd * vdd
            for o, eout in dirs.items():
                res = results[j][o]
                res[f"cell_{eout}"][a][b] = got[f"dl{k}_{o}"]
                res[f"{eout}_transition"][a][b] = got[f"tt{k}_{o}"]
                res[f"{eout}_power"][a][b] = e / len(dirs)
                res["cap_rise" if w == 0 else "cap_fall"][a][b] = abs(got[f"qi{k}"]) / vdd
    return results


def _settled(short, corner, inp, states, slews, loads, stretch, got, path, pairs):
    """Every measured output within SETTLE_TOL of its rail at the end of
    each window (checked before the other values: a transition cut short
    also fails their measurement)."""
    vdd = config.CORNERS[corner]["vdd"]
    for key, j, a, b, cl, tr, t1, t2 in _points(short, corner, states, slews, loads, stretch,
                                                pairs):
        state, sens = states[j]
        for w in (0, 1):
            for o, sense in sens.items():
                want = vdd if (sense > 0) == (w == 0) else 0.0
                ve = got.get(f"ve{w}_{key}_{o}")
                if ve is not None and abs(ve - want) > config.SETTLE_TOL * vdd:
                    st = "".join(f"{k}{v}" for k, v in state.items()) or "-"
                    raise _NotSettled(f"{short} {inp}->{o} ({st}) {corner} window {w} point "
                                      f"{a},{b} ({path}): output at {ve:.3f} V, not settled "
                                      f"to {want} V")


def merge(results):
    """Worst (max) of several states' tables, point by point."""
    out = {}
    for k in KEYS:
        out[k] = [[max(r[k][a][b] for r in results) for b in range(len(results[0][k][0]))]
                  for a in range(len(results[0][k]))]
    return out


def input_states(short):
    """{input: logic.sensitizing states} of a logic cell."""
    from char import logic
    c = library.get(short)
    return {i: logic.sensitizing(c["inputs"], c["outputs"], i) for i in c["inputs"]}


def select_states(states, screen, margin=None):
    """Indices into `states` of a greedy cover: every item (output, table
    key, screen point) is covered by a state whose value there is within
    `margin` (config.STATE_MARGIN) of the largest of all states; the state
    covering most uncovered items first (ties in binary order).  `screen`:
    sim_input results of `states` at the screen points."""
    margin = config.STATE_MARGIN if margin is None else margin
    items, covers = set(), [set() for _ in states]
    for o in {o for r in screen for o in r}:
        for k in KEYS:
            for a, row in enumerate(next(r[o][k] for r in screen if o in r)):
                for b, _ in enumerate(row):
                    vals = [(r[o][k][a][b], j) for j, r in enumerate(screen)
                            if o in r and r[o][k][a][b] is not None]
                    if not vals:
                        continue
                    top = max(v for v, _ in vals)
                    items.add((o, k, a, b))
                    for v, j in vals:
                        if v >= top - margin * abs(top):
                            covers[j].add((o, k, a, b))
    chosen = []
    while items:
        j = max(range(len(states)), key=lambda j: (len(covers[j] & items), -j))
        chosen.append(j)
        items -= covers[j]
    return sorted(chosen)


def characterize_input(short, corner, inp):
    """(states simulated on the whole grid, their sim_input results, number
    of sensitizing states) of one input: a single sensitizing state is
    simulated directly, several are screened first (select_states)."""
    states = input_states(short)[inp]
    slews, loads = config.slews_s(), config.loads_f(short)
    if len(states) == 1:
        return states, sim_input(short, corner, inp, states, slews, loads), 1
    scr = set(config.SCREEN)
    screen = sim_input(short, corner, inp, states, slews, loads, tag="screen", pairs=scr)
    idx = select_states(states, screen)
    rest = {(a, b) for a in range(len(slews)) for b in range(len(loads))} - scr
    sims = sim_input(short, corner, inp, [states[j] for j in idx], slews, loads, pairs=rest)
    for r, j in zip(sims, idx):          # the screen points are simulated already
        for o, tabs in r.items():
            for k, tab in tabs.items():
                for a, b in scr:
                    tab[a][b] = screen[j][o][k][a][b]
    return [states[j] for j in idx], sims, len(states)


def arc_tables(short, inp, states, sims):
    """{(inp, out, unate): tables} from sim_input results: per output the
    worst over the states that sensitize it (both senses: non_unate)."""
    per = {}
    for (state, sens), res in zip(states, sims):
        for o, sense in sens.items():
            per.setdefault(o, []).append((sense, res[o]))
    out = {}
    for o, lst in per.items():
        senses = {s for s, _ in lst}
        unate = ("non_unate" if len(senses) == 2 else
                 "positive_unate" if +1 in senses else "negative_unate")
        out[(inp, o, unate)] = merge([r for _, r in lst])
    return out


def leakage(short, corner):
    """{state tuple: W} per input state (DC op), {(): W} for no inputs."""
    c = library.get(short)
    vdd = config.CORNERS[corner]["vdd"]
    states = list(itertools.product((0, 1), repeat=len(c["inputs"])))
    if not spice.has_devices(short):
        return {s: 0.0 for s in states}
    lines = spice.header(short, corner, f"{short} leakage")
    for i in c["inputs"]:
        lines.append(f"V_{i.lower()} {spice.node(i, c)} 0 DC 0")
    lines += [spice.leak_options(), ".control", "set noaskquit"]
    for n, s in enumerate(states):
        for i, v in zip(c["inputs"], s):
            lines.append(f"alter v_{i.lower()} = {fmt(v * vdd)}")
        lines += ["op", "let pl = -i(vdd)", f"echo CHAR leak_{n} $&pl", "destroy all"]
    lines += ["quit", ".endc"]
    path = f"{spice.deck_dir(short, corner)}/leakage.sp"
    got = spice.run(path, lines)
    names = [f"leak_{n}" for n in range(len(states))]
    spice.need(got, names, path)
    return {s: got[f"leak_{n}"] * vdd for n, s in enumerate(states)}
