"""ngspice benches of the Liberty check for flip-flops (D, CLK -> Q), apart
from char/flop.py; Bench, ramps, thresholds and windows from
signoff/libsim.py.

flop_point(): one run per (clock transition, Q load) of a clock sequence
  that makes Q rise and fall at each capturing edge type and leaves Q alone
  at an edge of each type; per edge the CLK -> Q delay and transition, the
  supply energy and the clock-source charge of the edge's half slot, Q
  just before the edge and at the slot's end (the check's timing_sense),
  and the D-source charge of each D transition (D ramps at the same
  transition).
  rising: R(D0) F R(D1: Q rise) F(-) R(D1: -) F R(D0: Q fall)
  both  : R(D0) F(D0: -) R(D1: Q rise) F(D0: Q fall) R(D0: -) F(D1: Q rise)
          R(D0: Q fall)
search(): setup or hold of one edge type and D direction by the 1.1 x
  clock-to-Q criterion the Liberty header states: x is the time from the
  D threshold crossing to the clock threshold crossing (setup: D before
  the edge; hold: D after it); a trial passes when Q's last crossing of its
  delay threshold comes within 1.1 x the delay d_ref measured with D far
  from the edge and Q ends within 10% of VDD of the captured value.  The
  first ngspice run tries both ends of a wide bracket and three points
  between; each further run three points around where the delay reaches
  1.1 x d_ref (interpolated from the trials so far; a quarter split when
  that missed), until the bracket [largest failing, smallest passing] is
  SEARCH_RES wide; the result is its passing end.  Q is set to the other
  value by an earlier capturing edge; the edges before the test edge ramp
  at the faster of the two transitions, a settling time apart, and D moves
  within far = D ramp + the longer part of the clock ramp around its
  threshold + settling time of the test edge's threshold crossing (the
  bracket is [-far, far]; hold: D takes the captured value far + 2 D ramps
  before the edge).
flop_leakage(): CLK and D walked through every (CLK, D) state with Q low
  and Q high where the flop allows it, each state met after more than one
  history; the power drawn from VPWR, CLK and D is averaged over the last
  LEAK_AVG of each LEAK_HOLD long state.  The walk is made twice and only
  the second one used: nodes stacked between off devices still move tens
  of microseconds after the operating point.  A state's result is the
  range over its visits (stacked and dynamic nodes keep part of their
  history).
"""
from signoff.common import SignoffError
from signoff.libsim import LEAK_OPTIONS, Bench, fmt

SLOT_SETTLE = 1.5e-9          # half slot after a clock ramp: ramps + this + 0.1 ns/fF,
SLOT_PER_FF = 0.1e-9          # x2 below 1.7 V
SEARCH_SETTLE = 0.8e-9        # the same in the setup/hold trials
SEARCH_ROUNDS = 20
SEARCH_RES = 2e-12
TRIAL_RAMP = 0.5e-9            # trials: the maximum time step of a ramp this long
PUSHOUT = 1.1
Q_END = 0.10                  # Q at the end of a trial within 10% of VDD
LEAK_HOLD = 10e-6
LEAK_AVG = 3e-6


def schedule(c):
    """[(edge "R"|"F", D before it or None when unchanged)] of flop_point."""
    if c.get("edge") == "both":
        return [("R", 0), ("F", 0), ("R", 1), ("F", 0), ("R", 0), ("F", 1), ("R", 0)]
    return [("R", 0), ("F", None), ("R", 1), ("F", None), ("R", 1), ("F", None), ("R", 0)]


def q_walk(c):
    """[(edge, Q before, Q after)] of the schedule (None: not yet known)."""
    both, q, out, d = c.get("edge") == "both", None, [], 0
    for ty, v in schedule(c):
        d = d if v is None else v
        new = d if (both or ty == "R") else q
        out.append((ty, q, new))
        q = new
    return out


class FlopBench(Bench):
    def __init__(self, short, cond):
        super().__init__(short, cond)
        c = self.c
        if (c["kind"] != "flop" or sorted(c["inputs"]) != ["CLK", "D"]
                or list(c["outputs"]) != ["Q"]):
            raise SignoffError(f"{c['name']}: not a D/CLK/Q flip-flop")
        self.both = c.get("edge") == "both"
        self.ck, self.d, self.q = self.node("CLK"), self.node("D"), self.node("Q")

    def half_slot(self, ramp, load, settle=SLOT_SETTLE):
        k = 2.0 if self.vdd < 1.7 else 1.0
        return ramp + k * (settle + SLOT_PER_FF * load * 1e15)

    def sources(self):
        return [f"V_clk {self.ck} 0 PWL(0 0 1 0)", f"V_d {self.d} 0 PWL(0 0 1 0)",
                f"C_q {self.q} 0 1f", ".control", "set noaskquit", "set num_threads=1"]

    def clock(self, types, times, ramp):
        """PWL points: the clock starts at the level before the first edge;
        `ramp` of every edge or a list of one per edge."""
        v = {"R": self.vdd, "F": 0.0}
        lvl = 0.0 if types[0] == "R" else self.vdd
        pts = [(0.0, lvl)]
        ramps = ramp if isinstance(ramp, list) else [ramp] * len(types)
        for ty, t, r in zip(types, times, ramps):
            pts += [(t, lvl), (t + r, v[ty])]
            lvl = v[ty]
        return pts

    @staticmethod
    def pwl(pts):
        return " ".join(f"{fmt(t)} {fmt(v)}" for t, v in pts)


def flop_point(short, cond, points):
    """{(point index, edge index): {"edge", "q": (before, after), "energy",
    "clk_charge", "d": (direction, charge) or None, "levels": (V of Q before,
    after), "delay", "transition"}}
    over the schedule, at each (clock transition s, load F) of `points`."""
    b = FlopBench(short, cond)
    sched, walk = schedule(b.c), q_walk(b.c)
    lines = b.head("clock-to-Q") + b.sources()
    plan = []
    for p, (slew, load) in enumerate(points):
        ramp = b.ramp(slew)
        half = b.half_slot(ramp, load)
        times = [0.3e-9 + half + 2 * half * k for k in range(len(sched))]
        dpts, dv = [(0.0, 0.0)], 0
        dchg = {}
        for k, (ty, v) in enumerate(sched):
            if v is not None and v != dv:
                tm = times[k] - half            # D ramp starts half a slot before the edge
                dpts += [(tm, dv * b.vdd), (tm + ramp, v * b.vdd)]
                dchg[k] = ("rise" if v else "fall", tm)
                dv = v
        lines += [f"alter @v_clk[pwl] = [ {b.pwl(b.clock([t for t, _ in sched], times, ramp))} ]",
                  f"alter @v_d[pwl] = [ {b.pwl(dpts)} ]",
                  f"alter @c_q[capacitance] = {fmt(load)}",
                  b.tran(times[-1] + half, ramp)]
        for k, (ty, q0, q1) in enumerate(walk):
            t = times[k]
            tb = t + half - 2e-12                     # before D moves again
            key = f"{p}_{k}"
            lines += b.meas(f"e_{key}", f"integ i(vdd) from={fmt(t)} to={fmt(tb)}")
            lines += b.meas(f"c_{key}", f"integ i(v_clk) from={fmt(t)} to={fmt(tb)}")
            lines += b.meas(f"v_{key}", f"find v({b.q}) at={fmt(tb)}")
            lines += b.meas(f"b_{key}", f"find v({b.q}) at={fmt(t)}")
            if k in dchg:
                tm = dchg[k][1]
                lines += b.meas(f"q_{key}", f"integ i(v_d) from={fmt(tm)} to={fmt(t - 2e-12)}")
            if q0 is not None and q1 != q0:
                cdir = "rise" if ty == "R" else "fall"
                lines += b.edge(b.ck, b.q, key, t, "rise" if q1 else "fall", cdir)
            plan.append((p, k, ty, q0, q1, key, dchg.get(k)))
        lines.append("destroy all")
    got = b.run("clk_to_q", lines)
    res = {}
    for p, k, ty, q0, q1, key, dch in plan:
        vq = got.get(f"v_{key}")
        if vq is None or abs(vq - q1 * b.vdd) > Q_END * b.vdd:
            raise SignoffError(f"{short}: Q not at {q1} after edge {k} ({ty}) at point {p} "
                               f"(see {b.dir}/clk_to_q.log)")
        r = {"edge": ty, "q": (q0, q1), "energy": -b.vdd * got[f"e_{key}"],
             "clk_charge": abs(got[f"c_{key}"]),
             "d": (dch[0], abs(got[f"q_{key}"])) if dch else None,
             "levels": (got.get(f"b_{key}"), vq)}
        if q0 is not None and q1 != q0:
            if f"d_{key}" not in got or f"t_{key}" not in got:
                raise SignoffError(f"{short}: no CLK->Q delay at edge {k} point {p} "
                                   f"(see {b.dir}/clk_to_q.log)")
            r["delay"] = got[f"d_{key}"]
            r["transition"] = got[f"t_{key}"] / cond["derate"]
        res[(p, k)] = r
    return res


def search(short, cond, kind, edge, ddir, clk_slew, d_slew, load):
    """Setup or hold time (s) of the edge type ("R"/"F") for D rising or
    falling ("rise"/"fall"), and the reference delay d_ref."""
    b = FlopBench(short, cond)
    vdd = b.vdd
    cr, dr = b.ramp(clk_slew), b.ramp(d_slew)
    th_c = cond[f"in_{'rise' if edge == 'R' else 'fall'}"]
    pr = min(cr, dr)                                  # ramp of the edges before the test edge
    settle = b.half_slot(0.0, load, SEARCH_SETTLE)    # Q settling after a clock ramp
    # D this far from the edge's threshold crossing leaves it undisturbed
    far = dr + max(th_c, 1 - th_c) * cr + settle
    # captured value X; the edge before the test edge captures the other one
    x_val = (1 if ddir == "rise" else 0) if kind == "setup" else (0 if ddir == "rise" else 1)
    if edge == "F":
        types = ["R", "F"]
    else:
        types = ["F", "R"] if b.both else ["R", "F", "R"]
    # edges a slot apart, then room for D's moves before the test edge (the
    # bracket [-far, far]; hold: X crossing xc before the edge)
    xc = far + 2 * dr
    lead = (xc if kind == "hold" else far) + dr + pr + settle
    times = [0.3e-9 + (2 * k + 1) * (pr + settle) for k in range(len(types) - 1)]
    times.append(times[-1] + lead)
    clk = b.clock(types, times, [pr] * (len(types) - 1) + [cr])
    tc = times[-1] + cr * th_c
    th_d = cond[f"in_{ddir}"]          # D's threshold crossing: a fraction th_d into its ramp
    pre = 1 - x_val

    def dwave(x):
        if kind == "setup":        # pre, then X crossing its threshold x before the clock
            t = tc - x - th_d * dr
            return [(0.0, pre * vdd), (t, pre * vdd), (t + dr, x_val * vdd)]
        t0 = tc - xc - th_d * dr    # X crossing xc before the edge, pre again x after it
        t = tc + x - th_d * dr
        return [(0.0, pre * vdd), (t0, pre * vdd), (t0 + dr, x_val * vdd),
                (t, x_val * vdd), (t + dr, pre * vdd)]
    tag = f"{kind}_{edge}_{ddir}" + ("" if d_slew == clk_slew else
                                     f"_{clk_slew * 1e9:g}_{d_slew * 1e9:g}")
    # the window ends far after the edge (hold: once D is pre again at x = far)
    tstop = tc + far + (dr if kind == "hold" else 0.0)
    return _search(b, tag, lambda x: clk, dwave, lambda x: tc, x_val, -far, far, tstop, load)


def pulse_width(short, cond, level, clk_slew, load):
    """Narrowest clock pulse (s, threshold to threshold) of the level
    ("high"/"low") after which Q holds the D it captured within 1.1 x d_ref
    (d_ref: a wide pulse), and d_ref.  D changes from 0 to 1 half a slot
    before the pulse; an earlier edge (and its twin) captured 0.  Captured
    at the pulse's first edge, or at its closing rising edge by a low pulse
    of a rising-edge flop; a pulse as narrow as the clock ramp that still
    works gives the ramp's width."""
    b = FlopBench(short, cond)
    vdd = b.vdd
    cr = b.ramp(clk_slew)
    half = b.half_slot(cr, load, SEARCH_SETTLE)
    t_a = 0.3e-9 + half
    pre = ["R", "F"] if level == "high" else ["R"]
    t_p = t_a + 2 * half * len(pre)                  # the pulse's first edge starts here
    first, second = ("R", "F") if level == "high" else ("F", "R")
    th = {"R": cond["in_rise"], "F": cond["in_fall"]}
    t1 = t_p + cr * th[first]                        # its threshold crossing

    def clk(w):
        t2 = t1 + w - cr * th[second]                # the closing edge crosses w later
        return b.clock(pre + [first, second], [t_a + 2 * half * k for k in range(len(pre))]
                       + [t_p, t2], cr)
    dwave = [(0.0, 0.0), (t_p - half, 0.0), (t_p - half + cr, vdd)]
    closing = not b.both and first == "F"

    def tref(w):
        return t1 + w if closing else t1
    lo, hi = cr * 1.2, half
    return _search(b, f"mpw_{level}", clk, lambda w: dwave, tref, 1, lo, hi,
                   t1 + hi + half, load, lo_may_pass=True)


def _search(b, tag, clk_fn, d_fn, tref_fn, want, lo, hi, tstop, load, lo_may_pass=False):
    """Smallest x in [lo, hi] whose trial passes (module text), and d_ref
    (the delay at hi).  clk_fn(x), d_fn(x): PWL points; tref_fn(x): the
    capturing edge's threshold crossing; want: the value Q must take."""
    vdd = b.vdd
    thq = b.cond[f"out_{'rise' if want else 'fall'}"] * vdd

    def trials(xs):
        lines = b.head(f"{tag} trials") + b.sources()
        lines.append(f"alter @c_q[capacitance] = {fmt(load)}")
        for n, x in enumerate(xs):
            lines += [f"alter @v_clk[pwl] = [ {b.pwl(clk_fn(x))} ]",
                      f"alter @v_d[pwl] = [ {b.pwl(d_fn(x))} ]", b.tran(tstop, TRIAL_RAMP)]
            lines += b.meas(f"c_{n}", f"when v({b.q})={fmt(thq)} cross=LAST")
            lines += b.meas(f"v_{n}", f"find v({b.q}) at={fmt(tstop - 2e-12)}")
            lines.append("destroy all")
        got = b.run(tag, lines)
        out = []
        for n, x in enumerate(xs):
            v, c, t0 = got.get(f"v_{n}"), got.get(f"c_{n}"), tref_fn(x)
            ok = v is not None and abs(v - want * vdd) <= Q_END * vdd and c is not None \
                and c > t0
            out.append(c - t0 if ok else None)
        return out
    pts = {}                        # trial x -> delay (None: Q not captured)

    def run(xs):
        pts.update(zip(xs, trials(xs)))
    run([hi, lo] + [lo + (hi - lo) * n / 4 for n in (1, 2, 3)])
    dref = pts[hi]
    if dref is None:
        raise SignoffError(f"{b.short} {tag}: Q does not capture at {fmt(hi * 1e9)} ns "
                           f"(see {b.dir}/{tag}.log)")
    target = PUSHOUT * dref

    def passes(x):
        return pts[x] is not None and pts[x] <= target
    if passes(lo):
        if lo_may_pass:
            return lo, dref
        raise SignoffError(f"{b.short} {tag}: Q still captures at {fmt(lo * 1e9)} ns "
                           f"(see {b.dir}/{tag}.log)")
    even = False
    for _ in range(SEARCH_ROUNDS):
        # bracket: largest failing trial, smallest passing one above it
        a = max(x for x in pts if not passes(x))
        ok = sorted(x for x in pts if x > a and passes(x))
        b_ = ok[0]
        w = b_ - a
        if w <= SEARCH_RES:
            return b_, dref
        if even:
            xs = [a + w * n / 4 for n in (1, 2, 3)]
        else:
            xs = [min(max(est, a + w / 20), b_ - w / 20) + k * max(SEARCH_RES / 2, w / 20)
                  for est in [_estimate(pts, a, ok, target)] for k in (-1, 0, 1)]
            xs = [x for x in xs if a < x < b_]
        run(xs)
        a2 = max(x for x in pts if not passes(x))
        b2 = min(x for x in pts if x > a2 and passes(x))
        even = b2 - a2 > w / 2          # the estimate missed: quarter the bracket next
    raise SignoffError(f"{b.short} {tag}: no {fmt(SEARCH_RES * 1e12)} ps bracket after "
                       f"{SEARCH_ROUNDS} rounds (see {b.dir}/{tag}.log)")


def _estimate(pts, a, ok, target):
    """Where the delay reaches `target`: between the failing end a (when Q
    switched there, late) and the passing end, or extrapolated from the
    two passing trials nearest to a; the middle when neither works."""
    b1 = ok[0]
    if pts[a] is not None and pts[a] > pts[b1]:
        return a + (b1 - a) * (pts[a] - target) / (pts[a] - pts[b1])
    if len(ok) > 1 and pts[ok[1]] < pts[b1] and ok[1] - b1 <= b1 - a:
        b2 = ok[1]
        return b1 - (target - pts[b1]) * (b2 - b1) / (pts[b1] - pts[b2])
    return (a + b1) / 2


def flop_leakage(short, cond):
    """{input state (values in cells/library.py order): [W with Q low
    and/or high]} by a transient walk."""
    b = FlopBench(short, cond)
    vdd, e = b.vdd, 50e-12
    # (CLK, D) held in turn, Q following the flop's rule; walked twice, the
    # first walk unmeasured
    walk = [(1, 0), (0, 0), (0, 1), (1, 1), (1, 0), (0, 0), (0, 1), (1, 1), (0, 1),
            (0, 0)] * 2
    ck, dv, q = 0, 0, None
    cpts, dpts, held = [(0.0, 0.0)], [(0.0, 0.0)], []
    for n, (c1, d1) in enumerate(walk):
        t = 0.2e-6 + n * LEAK_HOLD
        if d1 != dv:                 # D first, then the clock edge
            dpts += [(t, dv * vdd), (t + e, d1 * vdd)]
            dv = d1
        if c1 != ck:
            cpts += [(t + 2 * e, ck * vdd), (t + 3 * e, c1 * vdd)]
            if b.both or c1 == 1:
                q = d1
            ck = c1
        held.append((c1, d1, q))
    tstop = 0.2e-6 + len(walk) * LEAK_HOLD
    lines = b.head("leakage", LEAK_OPTIONS) + b.sources()
    lines += [f"alter @v_clk[pwl] = [ {b.pwl(cpts)} ]", f"alter @v_d[pwl] = [ {b.pwl(dpts)} ]",
              f"tran 10p {fmt(tstop)} 0 20n",
              f"let pw = {fmt(vdd)} * i(vdd) + v({b.ck}) * i(v_clk) + v({b.d}) * i(v_d)"]
    for n in range(len(walk)):
        t1 = 0.2e-6 + (n + 1) * LEAK_HOLD
        lines += b.meas(f"l_{n}", f"avg pw from={fmt(t1 - LEAK_AVG)} to={fmt(t1 - 1e-9)}")
    got = b.run("leakage", lines)
    res = {}
    for n, (c1, d1, q) in enumerate(held):
        if n < len(walk) // 2:
            continue
        if f"l_{n}" not in got:
            raise SignoffError(f"{short}: no leakage for state {n} (see {b.dir}/leakage.log)")
        st = tuple({"CLK": c1, "D": d1}[i] for i in b.c["inputs"])
        res.setdefault(st, []).append(-got[f"l_{n}"])
    return {k: sorted(v) for k, v in res.items()}
