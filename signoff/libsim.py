"""ngspice benches of the Liberty check (signoff.libcheck), written apart
from the characterizer in char/: their own decks, stimuli, windows, time
steps and measurements, on the same Magic R+C netlists
(build/signoff/<cell>/<cell>.rc.spice).

The conditions (Cond) are read from the Liberty file under check: the
process corner named by its operating conditions, nom_voltage,
nom_temperature, the delay thresholds and the slew thresholds.  An input
is a linear ramp whose lower-to-upper threshold time is the transition
asked for; a delay runs from the input's to the output's delay threshold
(first output crossing after the input ramp starts), a transition from
the output's lower to upper slew threshold (rise) or upper to lower (fall),
divided by slew_derate_from_library.

comb_point(): a combinational cell at one (transition, load): per input,
  every state of the other inputs that switches an output, the input
  rising and then falling (each once every output has settled); per state
  and input edge the delay and transition of every switching output, the
  supply energy of the edge (-VDD * integral of i(Vdd)), the charge the
  input source delivers and the level of every output just before the
  edge and at the end of its window (the check's timing_sense).
comb_leakage(): VDD * I(Vdd) at the DC operating point of every input
  state (gmin, abstol 1e-15: the currents are pA).
Flip-flops: signoff/libsim_flop.py.
"""
import itertools
import os
import re

from cells import library
from signoff import common, pex
from signoff.common import SignoffError

SETTLE = 2e-9                 # window after a ramp: SETTLE + SETTLE_PER_FF * load/drive,
SETTLE_PER_FF = 0.15e-9       # twice that below 1.7 V (the slow corner)
TMAX_DIV = 10                 # maximum time step: a ramp / TMAX_DIV, at most TMAX
TMAX = 20e-12
T0 = 0.2e-9
SETTLED = 0.05                # an output within 5% of VDD of its rail at a window's end
LEAK_OPTIONS = ".option gmin=1e-15 abstol=1e-15 reltol=1e-4"


def fmt(x):
    return f"{x:.10g}"


def drive(short):
    m = re.search(r"_(\d+)$", short)
    return int(m.group(1)) if m else 1


class Bench:
    """Deck header and ngspice runs of one cell under one Cond."""

    def __init__(self, short, cond):
        self.c = common.cell(short)
        self.short, self.cond, self.vdd = self.c["short"], cond, cond["vdd"]
        self.netlist = pex.rc_path(short)
        common.need_file(self.netlist, "R+C netlist")
        self.ports, _ = pex.subckt_ports(self.netlist, self.c["name"])
        if sorted(self.ports) != sorted(library.ports(short)):
            raise SignoffError(f"{self.netlist}: ports {self.ports} != cells/library.py "
                               f"{library.ports(short)}")
        self.dir = os.path.join(common.out_dir(short), "libcheck", cond["corner"])
        os.makedirs(self.dir, exist_ok=True)

    def node(self, pin):
        if pin in ("VPWR", "VPB"):
            return "vp"
        if pin in ("VGND", "VNB"):
            return "0"
        return f"n_{pin.lower()}"

    def ramp(self, slew):
        """Full 0-to-VDD time of a linear ramp with this threshold transition."""
        return slew / (self.cond["slew_hi"] - self.cond["slew_lo"])

    def settle(self, load):
        k = 2.0 if self.vdd < 1.7 else 1.0
        return k * (SETTLE + SETTLE_PER_FF * load * 1e15 / drive(self.short))

    def head(self, title, options=".option reltol=1e-3"):
        cond = self.cond
        return [f"* sky130_cl7 Liberty check: {self.c['name']} {title}",
                common.models_line(cond["corner"], self.netlist),
                f".include {os.path.abspath(self.netlist)}",
                f".temp {fmt(cond['temp'])}", options, ".option noinit klu",
                f"Vdd vp 0 DC {fmt(self.vdd)}",
                f"Xdut {' '.join(self.node(p) for p in self.ports)} {self.c['name']}"]

    def run(self, name, lines, timeout=1800):
        """Write <dir>/<name>.sp, run ngspice, return {key: value} of the
        `R key value` lines it echoed."""
        path = os.path.join(self.dir, f"{name}.sp")
        with open(path, "w") as f:
            f.write("\n".join(lines + ["quit", ".endc", ".end", ""]))
        log = path[:-3] + ".log"
        rc, out = common.run(["ngspice", "-b", os.path.abspath(path)], cwd=self.dir,
                             log=log, timeout=timeout)
        if rc != 0:
            raise SignoffError(f"ngspice exit {rc} on {path} (see {log})")
        return common.echoed(out, "R")

    def meas(self, key, spec):
        """A measurement echoed as `R key value` (its own vector: a failed
        one echoes nothing, not an earlier value)."""
        return [f"meas tran {key} {spec}", f"echo R {key} $&{key}"]

    def edge(self, vin, vout, key, ta, out_dir, in_dir):
        """Delay (input to output threshold) and transition of output
        `vout` switching `out_dir` after the input edge `in_dir` at ta."""
        cond, vdd = self.cond, self.vdd
        th_in, th_out = cond[f"in_{in_dir}"] * vdd, cond[f"out_{out_dir}"] * vdd
        lo, hi = cond["slew_lo"] * vdd, cond["slew_hi"] * vdd
        a, b = (lo, hi) if out_dir == "rise" else (hi, lo)
        return (self.meas(f"d_{key}", f"trig v({vin}) val={fmt(th_in)} {in_dir}=1 td={fmt(ta)} "
                                      f"targ v({vout}) val={fmt(th_out)} {out_dir}=1 td={fmt(ta)}")
                + self.meas(f"t_{key}", f"trig v({vout}) val={fmt(a)} {out_dir}=1 td={fmt(ta)} "
                                        f"targ v({vout}) val={fmt(b)} {out_dir}=1 td={fmt(ta)}"))

    def tran(self, tstop, ramp):
        tmax = min(TMAX, ramp / TMAX_DIV)
        return f"tran {fmt(tmax / 4)} {fmt(tstop)} 0 {fmt(tmax)}"


def states(c, inp):
    """[(state of the other inputs, {output: +1|-1})] switching an output."""
    others = [x for x in c["inputs"] if x != inp]
    out = []
    for vals in itertools.product((0, 1), repeat=len(others)):
        st = dict(zip(others, vals))
        lo = library.truth(c["name"], dict(st, **{inp: 0}))
        hi = library.truth(c["name"], dict(st, **{inp: 1}))
        sens = {o: (1 if hi[o] > lo[o] else -1) for o in c["outputs"] if hi[o] != lo[o]}
        if sens:
            out.append((st, sens))
    return out


def comb_point(short, cond, points):
    """{(input, state tuple, point index, edge "rise"|"fall"): {"energy": J,
    "charge": C, "out": {output: (direction, delay s, transition s)},
    "levels": {output: (V before the edge, V at the window's end)}}} of a
    combinational cell at each (transition s, load F) of `points`."""
    b = Bench(short, cond)
    c = b.c
    res = {}
    for inp in c["inputs"]:
        sts = states(c, inp)
        lines = b.head(f"input {inp}")
        for i in c["inputs"]:
            src = "PWL(0 0 1 0)" if i == inp else "DC 0"
            lines.append(f"V_{i.lower()} {b.node(i)} 0 {src}")
        for o in c["outputs"]:
            lines.append(f"C_{o.lower()} {b.node(o)} 0 1f")
        lines += [".control", "set noaskquit", "set num_threads=1"]
        vin = b.node(inp)
        plan = []
        for j, (st, sens) in enumerate(sts):
            for i, v in st.items():
                lines.append(f"alter @v_{i.lower()}[dc] = {fmt(v * b.vdd)}")
            for p, (slew, load) in enumerate(points):
                ramp, wait = b.ramp(slew), b.settle(load)
                t1 = T0 + ramp + wait
                t2 = t1 + ramp + wait
                lines.append(f"alter @v_{inp.lower()}[pwl] = [ 0 0 {fmt(T0)} 0 "
                             f"{fmt(T0 + ramp)} {fmt(b.vdd)} {fmt(t1)} {fmt(b.vdd)} "
                             f"{fmt(t1 + ramp)} 0 ]")
                lines += [f"alter @c_{o.lower()}[capacitance] = {fmt(load)}"
                          for o in c["outputs"]]
                lines.append(b.tran(t2, ramp))
                for w, (edge, ta, tb) in enumerate((("rise", T0, t1), ("fall", t1, t2))):
                    key = f"{j}_{p}_{w}"
                    lines += b.meas(f"e_{key}", f"integ i(vdd) from={fmt(ta)} to={fmt(tb)}")
                    lines += b.meas(f"q_{key}", f"integ i(v_{inp.lower()}) from={fmt(ta)} "
                                                f"to={fmt(tb)}")
                    outs = {}
                    for o in c["outputs"]:
                        ko = f"{key}_{o}"
                        lines += b.meas(f"b_{ko}", f"find v({b.node(o)}) at={fmt(ta)}")
                        lines += b.meas(f"v_{ko}", f"find v({b.node(o)}) at={fmt(tb - 1e-12)}")
                    for o, sense in sens.items():
                        odir = "rise" if (sense > 0) == (edge == "rise") else "fall"
                        lines += b.edge(vin, b.node(o), f"{key}_{o}", ta, odir, edge)
                        outs[o] = odir
                    plan.append((inp, tuple(st.values()), p, edge, key, outs))
                lines.append("destroy all")
        got = b.run(f"input_{inp}", lines)
        for inp_, st, p, edge, key, outs in plan:
            if f"e_{key}" not in got or f"q_{key}" not in got:
                raise SignoffError(f"{short} input {inp_}: no energy/charge for {key} "
                                   f"(see {b.dir}/input_{inp_}.log)")
            r = {"energy": -b.vdd * got[f"e_{key}"], "charge": abs(got[f"q_{key}"]), "out": {},
                 "levels": {o: (got.get(f"b_{key}_{o}"), got.get(f"v_{key}_{o}"))
                            for o in c["outputs"]}}
            for o, odir in outs.items():
                ko = f"{key}_{o}"
                want = b.vdd if odir == "rise" else 0.0
                v = got.get(f"v_{ko}")
                if v is None or abs(v - want) > SETTLED * b.vdd or f"d_{ko}" not in got \
                        or f"t_{ko}" not in got:
                    raise SignoffError(f"{short} {inp_}->{o} state {st} point {p} input {edge}: "
                                       f"output did not switch and settle "
                                       f"(see {b.dir}/input_{inp_}.log)")
                r["out"][o] = (odir, got[f"d_{ko}"],
                               got[f"t_{ko}"] / b.cond["derate"])
            res[(inp_, st, p, edge)] = r
    return res


def comb_leakage(short, cond):
    """{input state tuple: W} (VDD * supply current at the DC operating point)."""
    b = Bench(short, cond)
    c = b.c
    lines = b.head("leakage", LEAK_OPTIONS)
    lines += [f"V_{i.lower()} {b.node(i)} 0 DC 0" for i in c["inputs"]]
    lines += [".control", "set noaskquit"]
    sts = list(itertools.product((0, 1), repeat=len(c["inputs"])))
    for n, st in enumerate(sts):
        lines += [f"alter @v_{i.lower()}[dc] = {fmt(v * b.vdd)}"
                  for i, v in zip(c["inputs"], st)]
        lines += ["op", f"let l_{n} = -i(vdd) * {fmt(b.vdd)}", f"echo R l_{n} $&l_{n}",
                  "destroy all"]
    got = b.run("leakage", lines)
    miss = [n for n in range(len(sts)) if f"l_{n}" not in got]
    if miss:
        raise SignoffError(f"{short}: no operating point for state {sts[miss[0]]} "
                           f"(see {b.dir}/leakage.log)")
    return {st: got[f"l_{n}"] for n, st in enumerate(sts)}
