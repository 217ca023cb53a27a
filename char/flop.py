"""Flip-flops (kind "flop", edge "rising" or "both"): clock-to-Q NLDM
tables, setup/hold by bisection, minimum pulse widths, pin capacitance,
clock-pin internal power and leakage.

Clock-to-Q (one deck, every clock slew x Q load): CLK and D are PWL
sources; clock edges are spaced H apart (H = 2 x (ramp + settle time)),
D changes half-way between edges (D transition D_SLEW_NS).  Edge lists:
  rising: R(D=0) F R(D=1: Q rise) F R(D=0: Q fall) F R(no change)
  both  : R(0) F(1: Q rise, falling edge) R(0: Q fall, rising edge)
          F(no change) R(1: Q rise, rising) F(0: Q fall, falling) R(no change)
Delay CLK 50% -> Q 50%, Q transition 20-80%, energy -VDD*int i(Vdd) over the
first half of the edge's slot (before D moves) minus C_load*VDD^2 for a Q
rise; energy at edges that do not change Q -> CLK pin internal power.
Q must settle within 3% of VDD before D moves, or the run fails.

Setup / hold (one deck for every edge type x constraint x D direction x
point of the CONSTR_SLEWS_NS x CONSTR_SLEWS_NS table, and the pulse
widths): bisection (config.bisect_steps halvings) inside ngspice's control
language on x = time from the D 50% crossing to the clock 50% crossing
(setup: D before the clock; hold: D after).  Q is preset to the opposite
value by an earlier capturing edge (a double-edge flop's clock starts high
for a rising test edge: F then R).  A trial passes when Q is past 50%
towards the value captured at the test edge at (clock 50% + 1.1 x the
reference delay measured with x at the passing end) and is within 3% of
that rail at the end of the run.  The deck checks that the far end of the
bracket fails and the near end passes.  setup: D becomes the new value x
before the edge; hold: D keeps the captured value until x after the edge.
A hold below (one bisection step - setup) of either D direction of the same
edge type is raised to it (_window_floor), so no setup + hold window is
empty.

Min pulse width (high, low): the same bisection on the width (50%-50%) of
a clock pulse at MPW_SLEW_NS, D changed long before; pass as above on the
capturing edge, final Q checked after the pulse.

Leakage: its own deck (tight tolerances, see _leak_body).
"""
from cells import library
from char import config, spice
from char.spice import fmt, CharError

T_START = 0.3e-9


def pins(c):
    if c["kind"] != "flop":
        raise CharError(f"{c['name']} is not a flop")
    if "CLK" not in c["inputs"] or len(c["inputs"]) != 2 or len(c["outputs"]) != 1:
        raise CharError(f"{c['name']}: only D/CLK/Q flops are supported")
    d = [i for i in c["inputs"] if i != "CLK"][0]
    q = list(c["outputs"])[0]
    return d, "CLK", q


def edge_types(c):
    return ("R", "F") if c.get("edge") == "both" else ("R",)


def _schedule(c):
    """[(edge type, D value sampled or None)] and the measured edges."""
    if c.get("edge") == "both":
        ed = [("R", 0), ("F", 1), ("R", 0), ("F", 0), ("R", 1), ("F", 0), ("R", 0)]
    else:
        ed = [("R", 0), ("F", None), ("R", 1), ("F", None), ("R", 0), ("F", None), ("R", 0)]
    return ed


def _slot(clk_slew, load, short, corner):
    tr = clk_slew / config.RAMP
    return 2 * (tr + config.D_SLEW_NS * 1e-9 / config.RAMP
                + config.settle_time(load, config.drive(short), corner,
                                     base=config.FLOP_SETTLE))


def _pwl(points, digits=6):
    return " ".join(f"{t:.{digits}g} {fmt(v)}" for t, v in points)


def _clock_pwl(types, times, tr, vdd):
    """Clock starting low (high when the first edge falls); edge k ramps
    over tr from times[k]."""
    lvl = vdd if types[0] == "F" else 0.0
    pts = [(0.0, lvl)]
    for ty, t in zip(types, times):
        new = vdd if ty == "R" else 0.0
        if new == lvl:
            raise CharError("clock schedule repeats an edge type")
        pts += [(t, lvl), (t + tr, new)]
        lvl = new
    return pts


def _d_pwl(changes, dtr, vdd, v0):
    """D from v0; changes [(t_50%, value)] ramped over dtr centred on t."""
    pts, lvl = [(0.0, v0 * vdd)], v0 * vdd
    for t, v in changes:
        if v * vdd == lvl:
            continue
        pts += [(t - dtr / 2, lvl), (t + dtr / 2, v * vdd)]
        lvl = v * vdd
    return pts


def _header(short, corner, title, c):
    d, ck, q = pins(c)
    lines = spice.header(short, corner, title)
    nodes = [spice.node(x, c) for x in (ck, d, q)]
    lines += [f"Vclk {nodes[0]} 0 PWL(0 0 1n 0)",
              f"Vd {nodes[1]} 0 PWL(0 0 1n 0)",
              f"Cl {nodes[2]} 0 1f",
              ".save " + " ".join(f"v({n})" for n in nodes) + " i(vdd) i(vclk) i(vd)"]
    lines += spice.GRID_SOURCE + [".control", "set noaskquit"]
    return lines, spice.node(ck, c), spice.node(d, c), spice.node(q, c)


def _c2q_points(short, corner, slews, loads):
    """[(key, a, b, tr, H, edge times, D changes)] of the clock-to-Q deck."""
    sched = _schedule(library.get(short))
    pts = []
    for a, s in enumerate(slews):
        for b, cl in enumerate(loads):
            H = _slot(s, cl, short, corner)
            times = [T_START + H / 2 + k * H for k in range(len(sched))]
            dch = [(t - H / 2, v) for (ty, v), t in zip(sched, times) if v is not None]
            pts.append((f"{a}_{b}", a, b, s / config.RAMP, cl, H, times, dch))
    return pts


def _q_walk(c):
    """[(k, edge type, Q before, Q after)] of the schedule."""
    sched, trig = _schedule(c), set(edge_types(c))
    out, q = [], None
    for k, (ty, v) in enumerate(sched):
        newq = v if (ty in trig and v is not None) else q
        out.append((k, ty, q, newq))
        q = newq
    return out


def _c2q_deck(short, corner, slews, loads, title, lte_tmax=None):
    """Deck lines and the names it echoes."""
    c = library.get(short)
    vdd = config.CORNERS[corner]["vdd"]
    sched = _schedule(c)
    lines, nck, nd, nq = _header(short, corner, f"{short} clock-to-Q {title}", c)
    i = lines.index(".control")
    lines[i:i] = spice.step_options()
    dtr = config.D_SLEW_NS * 1e-9 / config.RAMP
    drv = config.drive(short)
    lo, hi, mid = config.SLEW_LO * vdd, config.SLEW_HI * vdd, config.DELAY_TH * vdd
    names = []
    for key, a, b, tr, cl, H, times, dch in _c2q_points(short, corner, slews, loads):
        clk = _clock_pwl([e[0] for e in sched], times, tr, vdd)
        lines += [f"alter @vclk[pwl] = [ {_pwl(clk)} ]",
                  f"alter @vd[pwl] = [ {_pwl(_d_pwl(dch, dtr, vdd, sched[0][1]))} ]",
                  f"alter cl {fmt(cl)}"]
        ramps = [(t, tr) for t in times] + [(t - dtr / 2, dtr) for t, v in dch]
        lines += spice.step_tran(times[-1] + H / 2, ramps, config.tmax(tr, cl, drv), lte_tmax)
        for k, ty, q0, q1 in _q_walk(c):
            t = times[k]
            cdir = "rise" if ty == "R" else "fall"
            tb = t + H / 2 - dtr
            kk = f"{k}_{key}"
            # own vectors per measurement (a failed one must not echo an
            # earlier value)
            lines += [f"meas tran qs_{kk} integ i(vdd) from={fmt(t)} to={fmt(tb)}",
                      f"meas tran qc_{kk} integ i(vclk) from={fmt(t)} to={fmt(tb)}",
                      f"meas tran qd_{kk} integ i(vd) from={fmt(t - H / 2 - dtr)} "
                      f"to={fmt(t - 2e-12)}",
                      f"meas tran vf_{kk} find v({nq}) at={fmt(tb)}",
                      f"echo CHAR qs_{kk} $&qs_{kk}", f"echo CHAR qc_{kk} $&qc_{kk}",
                      f"echo CHAR qd_{kk} $&qd_{kk}", f"echo CHAR vf_{kk} $&vf_{kk}"]
            names += [f"{x}_{kk}" for x in ("qs", "qc", "qd", "vf")]
            if q0 is not None and q1 != q0:
                qdir = "rise" if q1 else "fall"
                th = (lo, hi) if qdir == "rise" else (hi, lo)
                lines += [f"meas tran dl_{kk} trig v({nck}) val={fmt(mid)} {cdir}=1 td={fmt(t)} "
                          f"targ v({nq}) val={fmt(mid)} {qdir}=1 td={fmt(t)}",
                          f"meas tran tt_{kk} trig v({nq}) val={fmt(th[0])} {qdir}=1 td={fmt(t)} "
                          f"targ v({nq}) val={fmt(th[1])} {qdir}=1 td={fmt(t)}",
                          f"echo CHAR dl_{kk} $&dl_{kk}", f"echo CHAR tt_{kk} $&tt_{kk}"]
                names += [f"dl_{kk}", f"tt_{kk}"]
        lines.append("destroy all")
    lines += ["quit", ".endc"]
    return lines, names


def pin_caps(short, corner):
    """{pin: {rise|fall: F}}: clk_to_q at the middle clock transition and
    the first load, with the maximum step FLOP_CAP_TMAX (charge integrals
    over short D ramps need it)."""
    slews = [x * 1e-9 for x in config.clk_slews_ns(short)]
    mid = [slews[len(slews) // 2]]
    return clk_to_q(short, corner, mid, config.loads_f(short)[:1], tag="caps",
                    lte_tmax=config.FLOP_CAP_TMAX)[2]


def clk_to_q(short, corner, slews, loads, tag="grid", lte_tmax=None):
    """{edge: {cell_rise.., rise_power..: 2-D lists}}, clock-pin energy
    {rise_power|fall_power: [per slew]}, pin caps {pin: {rise|fall: F}}
    (at the middle slew and the first load, when the grid has them)."""
    c = library.get(short)
    vdd = config.CORNERS[corner]["vdd"]
    sched = _schedule(c)
    pts = _c2q_points(short, corner, slews, loads)
    walk = _q_walk(c)
    path = f"{spice.deck_dir(short, corner)}/clk_to_q_{tag}.sp"
    lines, names = _c2q_deck(short, corner, slews, loads, tag, lte_tmax)
    got = spice.run(path, lines)
    spice.need(got, names, path)
    res, clkp, caps = {}, {}, {"CLK": {}, "D": {}}
    dmoved, lvl = {}, sched[0][1]
    for k, (ty, v) in enumerate(sched):
        if v is not None and v != lvl:
            dmoved[k] = "rise" if v else "fall"
            lvl = v
    ns, nl = len(slews), len(loads)
    for key, a, b, tr, cl, H, times, dch in pts:
        for k, ty, q0, q1 in walk:
            kk = f"{k}_{key}"
            if q1 is not None and abs(got[f"vf_{kk}"] - q1 * vdd) > config.SETTLE_TOL * vdd:
                raise CharError(f"{short} {corner}: Q at {got[f'vf_{kk}']:.3f} V after edge {k} "
                                f"(want {q1 * vdd} V) at point {a},{b} ({path})")
            e = -vdd * got[f"qs_{kk}"]
            edge = "rising_edge" if ty == "R" else "falling_edge"
            if q0 is not None and q1 != q0:
                qdir = "rise" if q1 else "fall"
                if qdir == "rise":
                    e -= cl * vdd * vdd
                t = res.setdefault(edge, {x: [[None] * nl for _ in range(ns)] for x in (
                    "cell_rise", "cell_fall", "rise_transition", "fall_transition",
                    "rise_power", "fall_power")})
                t[f"cell_{qdir}"][a][b] = got[f"dl_{kk}"]
                t[f"{qdir}_transition"][a][b] = got[f"tt_{kk}"]
                t[f"{qdir}_power"][a][b] = e
            elif q0 is not None and b == 0:
                clkp.setdefault("rise_power" if ty == "R" else "fall_power", {})[a] = e
            if a == ns // 2 and b == 0:
                # CLK: the largest charge over the clock edges of that
                # direction (the first edge, from the operating point, left out)
                if q0 is not None:
                    cd = "rise" if ty == "R" else "fall"
                    caps["CLK"][cd] = max(caps["CLK"].get(cd, 0.0), abs(got[f"qc_{kk}"]) / vdd)
                if dmoved.get(k) is not None:
                    caps["D"].setdefault(dmoved[k], abs(got[f"qd_{kk}"]) / vdd)
    for edge, t in res.items():
        for x, tab in t.items():
            if any(v is None for row in tab for v in row):
                raise CharError(f"{short} {corner}: {edge} {x} incomplete")
    clk_power = {x: [v[a] for a in range(ns)] for x, v in clkp.items()}
    return res, clk_power, caps


class _Search:
    """One bisection: `var` from `lo` (must fail) to `hi` (must pass).
    setup(var) -> nutmeg lines setting the sources for the value in `var`;
    the reference clock-to-Q delay dref is measured at hi from the clock
    edge starting at t_edge (direction clk_dir); a trial passes when Q is
    past 50% towards `want` at check (time or nutmeg expression) + PUSHOUT
    x dref and within SETTLE_TOL of the rail at the end of the run."""

    def __init__(self, key, var, lo, hi, setup, check, t_edge, clk_dir, want, tstop,
                 ramps, fine_tmax):
        self.key, self.var, self.lo, self.hi, self.setup = key, var, lo, hi, setup
        self.check, self.t_edge, self.clk_dir, self.want = check, t_edge, clk_dir, want
        self.tstop, self.ramps, self.fine_tmax = tstop, ramps, fine_tmax


def _bisect_lines(srch, nck, nq, vdd, names):
    """Reference run at hi (delay dref; it is also the hi trial, which must
    pass), a trial at lo (must fail), then config.bisect_steps halvings (unrolled).
    Values that outlive a plot are kept in `set` variables (`destroy all`
    removes every vector).  Echoes CHAR dref_/lofail_/hipass_/x_<key>."""
    want, var, k = srch.want, srch.var, srch.key
    qdir = "rise" if want else "fall"
    mid = config.DELAY_TH * vdd
    tol = config.SETTLE_TOL * vdd
    grid, tran = spice.step_tran(srch.tstop, srch.ramps, srch.fine_tmax)
    cmp_mid = f"vq > {fmt(mid)}" if want else f"vq < {fmt(mid)}"
    cmp_end = f"abs(ve - {fmt(want * vdd)}) < {fmt(tol)}"
    chk = srch.check if isinstance(srch.check, str) else fmt(srch.check)
    end_t = srch.tstop - 2e-12

    def judge(on_pass, on_fail):
        # a failed `find` leaves its sentinel, which fails the trial
        return [f"let tchk = {chk} + {config.PUSHOUT} * $dref",
                f"let vq = {'-1e30' if want else '1e30'}", "let ve = 1e30",
                f"meas tran vq find v({nq}) at=$&tchk",
                f"meas tran ve find v({nq}) at={fmt(end_t)}",
                f"if ({cmp_mid}) & ({cmp_end})", on_pass, "else", on_fail, "end",
                "destroy all"]
    lines = [grid, f"let {var} = {fmt(srch.hi)}"] + srch.setup(var) + [
        tran, "let dl = 1",            # sentinel: no delay -> every trial fails
        f"meas tran dl trig v({nck}) val={fmt(mid)} {srch.clk_dir}=1 td={fmt(srch.t_edge)} "
        f"targ v({nq}) val={fmt(mid)} {qdir}=1 td={fmt(srch.t_edge)}",
        "set dref = $&dl", f"echo CHAR dref_{k} $dref"]
    lines += judge("set flag = 1", "set flag = 0") + [f"echo CHAR hipass_{k} $flag",
                                                      "set hp = $flag"]
    lines += [f"let {var} = {fmt(srch.lo)}"] + srch.setup(var) + [tran] + judge(
        "set flag = 1", "set flag = 0") + [f"echo CHAR lofail_{k} $flag", "set lp = $flag"]
    lines += [f"set blo = {fmt(srch.lo)}", f"set bhi = {fmt(srch.hi)}"]
    # halvings only inside a good bracket (a broken one is an error anyway)
    lines += ["if $hp = 1", "if $lp = 0"]
    for _ in range(config.bisect_steps(srch.lo, srch.hi)):
        lines += [f"let {var} = ($blo + $bhi) / 2", f"set xv = \"$&{var}\""]
        lines += srch.setup(var) + [tran] + judge("set bhi = $xv", "set blo = $xv")
    lines += ["end", "end", f"echo CHAR x_{k} $bhi"]
    names += [f"dref_{k}", f"hipass_{k}", f"lofail_{k}", f"x_{k}"]
    return lines


def _ramp_pts(t0_expr, dt, v0, v1):
    """PWL points of a ramp starting at nutmeg variable t0_expr (name of a
    vector) lasting dt, with RAMP_N - 1 collinear inner corners (breakpoints)."""
    n = config.RAMP_N
    out = []
    for i in range(n + 1):
        out.append(f"$&{t0_expr}_{i} {fmt(v0 + (v1 - v0) * i / n)}")
    lets = [f"let {t0_expr}_{i} = {t0_expr} + {fmt(dt * i / n)}" for i in range(n + 1)]
    return lets, " ".join(out)


def _constraint_searches(short, corner, edge, kind, ddir, cslews, dslews, pfx):
    """Searches (with their table position) of a setup or hold table [clk
    slew][d slew] of the edge type ("R"/"F") and D direction."""
    c = library.get(short)
    vdd = config.CORNERS[corner]["vdd"]
    # captured value X: setup D rises -> X=1; hold D rises after edge -> X=0
    x_val = (1 if ddir == "rise" else 0) if kind == "setup" else (0 if ddir == "rise" else 1)
    cl = config.loads_f(short)[0]
    out = []
    for a, s in enumerate(cslews):
        for b, ds in enumerate(dslews):
            tr, dtr = s / config.RAMP, ds / config.RAMP
            H = _slot(max(s, ds), cl, short, corner) + 4 * dtr
            # an edge that captures `pre`, then the test edge (a rising-only
            # flop needs R F R: its falling edge captures nothing)
            if edge == "F":
                types = ["R", "F"]
            else:
                types = ["F", "R"] if c.get("edge") == "both" else ["R", "F", "R"]
            times = [T_START + H / 2 + k * H for k in range(len(types))]
            clk = _pwl(_clock_pwl(types, times, tr, vdd))
            te = times[-1] + tr / 2                 # clock 50% at the test edge
            pre = 1 - x_val
            ramps = [(t, tr) for t in times]
            if kind == "setup":
                def setup_fn(var, te=te, dtr=dtr, pre=pre, clk=clk):
                    # D: pre until te - x, then X
                    lets, ramp = _ramp_pts("td0", dtr, pre * vdd, x_val * vdd)
                    return [f"let td0 = {fmt(te)} - {var} - {fmt(dtr / 2)}"] + lets + [
                        f"alter @vclk[pwl] = [ {clk} ]",
                        f"alter @vd[pwl] = [ 0 {fmt(pre * vdd)} {ramp} ]"]
                lo, hi = -H / 4, H / 2 - dtr
            else:
                tprev = te - H / 2

                def setup_fn(var, te=te, dtr=dtr, pre=pre, clk=clk, tprev=tprev):
                    # D: pre, X from te - H/2, back to pre at te + x
                    lets, ramp = _ramp_pts("td0", dtr, x_val * vdd, pre * vdd)
                    return [f"let td0 = {fmt(te)} + {var} - {fmt(dtr / 2)}"] + lets + [
                        f"alter @vclk[pwl] = [ {clk} ]",
                        f"alter @vd[pwl] = [ 0 {fmt(pre * vdd)} {fmt(tprev - dtr / 2)} "
                        f"{fmt(pre * vdd)} {fmt(tprev + dtr / 2)} {fmt(x_val * vdd)} {ramp} ]"]
                lo, hi = -H / 2 + 2 * dtr, H / 4
            srch = _Search(f"{pfx}{a}_{b}", "xx", lo, hi, setup_fn, te, times[-1],
                           "rise" if edge == "R" else "fall", x_val, te + H / 2, ramps,
                           config.CHECK_TMAX)
            out.append(((a, b), srch))
    return out


def _mpw_search(short, corner, level):
    """Search of the minimum clock pulse width (s) of the level ("high"/"low")."""
    c = library.get(short)
    vdd = config.CORNERS[corner]["vdd"]
    both = c.get("edge") == "both"
    cl = config.loads_f(short)[0]
    s = config.MPW_SLEW_NS * 1e-9
    tr = s / config.RAMP
    dtr = config.D_SLEW_NS * 1e-9 / config.RAMP
    H = _slot(s, cl, short, corner)
    # preset: R captures 0 at t_a (and F at t_a + H for a high pulse); D -> 1
    # half a slot before the pulse, after every presetting edge
    t_a = T_START + H / 2
    if level == "high":
        # clock low .. R(t_a) .. F(t_a+H) captures 0 too; pulse: R at t_p, F at t_p + w
        t_p = t_a + 2 * H
        pre = [(t_a, "R"), (t_a + H, "F")]
        first = "R"
    else:
        # clock R(t_a) stays high; pulse: F at t_p, R at t_p + w
        t_p = t_a + H
        pre = [(t_a, "R")]
        first = "F"
    capture_first = both or first == "R"
    t_d = t_p - H / 2

    def setup_fn(var):
        pts = [(0.0, 0.0)]
        lvl = 0.0
        for t, ty in pre:
            new = vdd if ty == "R" else 0.0
            pts += [(t, lvl), (t + tr, new)]
            lvl = new
        head = " ".join(f"{fmt(t)} {fmt(v)}" for t, v in pts)
        v1 = vdd if first == "R" else 0.0
        return [f"alter @vd[pwl] = [ 0 0 {fmt(t_d - dtr / 2)} 0 {fmt(t_d + dtr / 2)} "
                f"{fmt(vdd)} ]",
                f"let tp2 = {fmt(t_p)} + {var}",
                f"let tp3 = {fmt(t_p + tr)} + {var}",
                f"alter @vclk[pwl] = [ {head} {fmt(t_p)} {fmt(lvl)} {fmt(t_p + tr)} {fmt(v1)} "
                f"$&tp2 {fmt(v1)} $&tp3 {fmt(lvl)} ]"]
    # capture edge: first edge of the pulse, or the second (t_p + w) for a
    # rising-only flop's low pulse; check at its 50% + 1.1 dref (dref at w = H)
    if capture_first:
        check, t_edge, cdir = t_p + tr / 2, t_p, "rise" if first == "R" else "fall"
    else:
        check, t_edge, cdir = f"{fmt(t_p + tr / 2)} + ww", t_p + H, "rise"
    ramps = [(t, tr) for t, _ in pre] + [(t_d - dtr / 2, dtr)]
    return _Search(f"mpw_{level}", "ww", tr + 2e-12, H, setup_fn, check, t_edge, cdir, 1,
                   t_p + 2 * H, ramps, config.CHECK_TMAX)


def checks(short, corner, cslews=None, dslews=None, tag="grid"):
    """Setup/hold tables for every edge type and D direction and the min
    pulse widths (one deck of bisections).  Returns
    {("setup"|"hold", edge, ddir): table}, {"high"|"low": s}."""
    c = library.get(short)
    vdd = config.CORNERS[corner]["vdd"]
    cslews = cslews or [x * 1e-9 for x in config.constr_clk_slews_ns(short)]
    dslews = dslews or [x * 1e-9 for x in config.CONSTR_SLEWS_NS]
    tables, searches = {}, []
    for edge in edge_types(c):
        for kind in ("setup", "hold"):
            for ddir in ("rise", "fall"):
                got = _constraint_searches(short, corner, edge, kind, ddir, cslews, dslews,
                                           f"{kind}{edge}{ddir}_")
                tables[(kind, edge, ddir)] = got
                searches += [sr for _, sr in got]
    mpw = {lv: _mpw_search(short, corner, lv) for lv in ("high", "low")}
    searches += list(mpw.values())
    path = f"{spice.deck_dir(short, corner)}/checks_{tag}.sp"
    lines, nck, nd, nq = _header(short, corner, f"{short} timing checks {tag}", c)
    i = lines.index(".control")
    lines[i:i] = spice.step_options(check=True)
    lines.append(f"alter cl {fmt(config.loads_f(short)[0])}")     # Q load: index 0
    names = []
    for sr in searches:
        lines += _bisect_lines(sr, nck, nq, vdd, names)
    lines += ["quit", ".endc"]
    got = spice.run(path, lines)
    spice.need(got, names, path)
    cons = {}
    for (kind, edge, ddir), pts in tables.items():
        out = [[None] * len(dslews) for _ in cslews]
        for (a, b), sr in pts:
            if got[f"lofail_{sr.key}"] != 0 or got[f"hipass_{sr.key}"] != 1:
                raise CharError(f"{short} {corner} {kind} {edge} D {ddir} point {a},{b}: "
                                f"bisection bracket does not hold (near end passes or far "
                                f"end fails; {path})")
            out[a][b] = got[f"x_{sr.key}"]
        cons[(kind, edge, ddir)] = out
    _window_floor(short, corner, cons, tables)
    mpws = {}
    for lv, sr in mpw.items():
        if got[f"hipass_{sr.key}"] != 1:
            raise CharError(f"{short} {corner}: pulse width {lv} fails at "
                            f"{sr.hi * 1e9:.2f} ns ({path})")
        # a pulse as narrow as the clock ramp may still work: the bound is then the ramp
        mpws[lv] = got[f"x_{sr.key}"] if got[f"lofail_{sr.key}"] == 0 else sr.lo
    return cons, mpws


def _window_floor(short, corner, cons, tables):
    """Setup and hold are bisected independently (each against its own 1.1x
    push-out), so at a fast corner a pair can sum to slightly below zero
    (e.g. detffm_1 at ff: setup D rise 40 ps, hold D fall -43 ps), a window
    no real D waveform has.  Every (setup D dir, hold D dir) pair of an edge
    type is kept at least one bisection step wide by raising the hold (the
    conservative side: a later hold bound); the raised points are printed."""
    for (kind, edge, hdir), pts in tables.items():
        if kind != "hold":
            continue
        for (a, b), sr in pts:
            step = (sr.hi - sr.lo) / 2 ** config.bisect_steps(sr.lo, sr.hi)
            need = max(step - cons[("setup", edge, sdir)][a][b] for sdir in ("rise", "fall"))
            if cons[(kind, edge, hdir)][a][b] < need:
                print(f"[char] {corner} {short}: hold {edge} D {hdir} point {a},{b} raised "
                      f"{cons[(kind, edge, hdir)][a][b] * 1e12:.1f} -> {need * 1e12:.1f} ps "
                      f"(setup + hold >= one bisection step)", flush=True)
                cons[(kind, edge, hdir)][a][b] = need


LEAK_PHASE = 10e-6           # long enough for floating nodes to settle
LEAK_WINDOW = 3e-6          # current averaged over the last part of a phase
LEAK_TMAX = 20e-9


def leakage(short, corner, tag="grid"):
    """{input state (values of c["inputs"] in order): W}, the mean of the
    held phases of _leak_body with that state (own deck, tight tolerances:
    the currents are pA)."""
    c = library.get(short)
    d, ck, _ = pins(c)
    vdd = config.CORNERS[corner]["vdd"]
    lines, nck, nd, nq = _header(short, corner, f"{short} leakage {tag}", c)
    i = lines.index(".control")
    lines[i:i] = [spice.leak_options()]
    lines += _leak_body(c, corner, nck, nd) + ["quit", ".endc"]
    path = f"{spice.deck_dir(short, corner)}/leakage_{tag}.sp"
    got = spice.run(path, lines)
    names = [f"leak_{n}" for n in range(len(LEAK_EVENTS))]
    spice.need(got, names, path)
    per = {}
    for n, (clk, dv) in enumerate(_leak_states()):
        st = tuple({d: dv, ck: clk}[p] for p in c["inputs"])
        per.setdefault(st, []).append(-got[names[n]])
    return {st: sum(v) / len(v) for st, v in sorted(per.items())}


# (pin, new value) at the start of each leakage phase
LEAK_EVENTS = [("clk", 1), ("clk", 0), ("d", 1), ("clk", 1), ("clk", 0), ("d", 0)]


def _leak_states():
    """(CLK, D) held during each phase: both stored values occur."""
    lvl, out = {"clk": 0, "d": 0}, []
    for pin, v in LEAK_EVENTS:
        lvl[pin] = v
        out.append((lvl["clk"], lvl["d"]))
    return out


def _leak_body(c, corner, nck, nd):
    """Leakage: one transient walking CLK and D twice through the 6 phases
    of LEAK_EVENTS, LEAK_PHASE each (D, CLK toggled in turn so both stored
    values occur); the power drawn from VPWR, CLK and D is averaged over
    the last LEAK_WINDOW of each phase of the second walk (a DC operating
    point of a latch may sit at its metastable point, floating nodes settle
    for hundreds of ns after an edge, and nodes stacked between off devices
    still move tens of microseconds after the operating point: the first
    walk only brings them to the walk's periodic state).  Echo CHAR
    leak_<n>."""
    vdd = config.CORNERS[corner]["vdd"]
    e = 50e-12
    events = LEAK_EVENTS * 2
    pts = {"clk": [(0.0, 0.0)], "d": [(0.0, 0.0)]}
    lvl = {"clk": 0.0, "d": 0.0}
    for n, (pin, v) in enumerate(events):
        t = (n + 0.2) * LEAK_PHASE
        pts[pin] += [(t, lvl[pin]), (t + e, v * vdd)]
        lvl[pin] = v * vdd
    # times to 10 digits: 50 ps edges ~100 us into the run
    out = [f"alter @vclk[pwl] = [ {_pwl(pts['clk'], 10)} ]",
           f"alter @vd[pwl] = [ {_pwl(pts['d'], 10)} ]",
           f"tran 10p {fmt(len(events) * LEAK_PHASE + 0.2 * LEAK_PHASE)} 0 {fmt(LEAK_TMAX)}"]
    # power drawn from every source: an input held high feeds floating
    # nodes too (their rise shows as current *into* VPWR through its junctions)
    out.append(f"let pw = {fmt(vdd)} * i(vdd) + v({nck}) * i(vclk) + v({nd}) * i(vd)")
    for n in range(len(LEAK_EVENTS)):
        t1 = (n + len(LEAK_EVENTS) + 1.2) * LEAK_PHASE
        out += [f"meas tran il{n} avg pw from={t1 - LEAK_WINDOW:.10g} to={t1 - 1e-9:.10g}",
                f"echo CHAR leak_{n} $&il{n}"]
    return out + ["destroy all"]
