"""Liberty writer and a small reader (for the checks).

write(path, corner, cells) takes the characterization results of run.py
and writes one library; units ns, pF, V, nW, pJ (internal energy per
transition).  No date or host is written, so regenerating gives the same
bytes.  read(path) parses any Liberty text into nested groups; table()
and interp() serve the re-simulation check.
"""
import re

from char import config, flop, logic

HEADER = """/*
 * {lib}: sky130_cl7 standard cells, corner {corner} ({temp:g} C, {vdd:g} V).
 * Written by char/ (python3 -m char.run); do not edit by hand.
 * Source: Magic R+C netlists (signoff/pex.py) simulated with ngspice and the
 *   devices of .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {corner}.
 * Input stimulus: linear ramps; transition = 20%-80% of VDD; delays 50%-50%.
 * NLDM tables 7x7: index_1 input transition {slews} ns;
 *   index_2 output load ({loads}) fF x drive strength.
 * Time step: ngspice local truncation error control with chgtol {chgtol:g} C,
 *   trtol {trtol:g}, reltol {reltol:g}, maximum step {tmax:g} ps, breakpoints every
 *   1/{rampn} of each input ramp (timing checks: chgtol {cchgtol:g} C, trtol
 *   {ctrtol:g}, reltol {creltol:g}).
 * Combinational arcs: per input, every side-input state that switches an
 *   output is simulated at the (slew, load) index points {screen}; a greedy
 *   cover of the (output, table, point) items, each by a state within
 *   {margin:g}% of the worst of all states there, is simulated on the whole
 *   grid (one run per state measures every output it sensitizes, all
 *   outputs carrying the table load); an arc takes the worst of those
 *   states point by point (non_unate: of both senses).
 * internal_power: -VDD * integral of the supply current over the edge's
 *   window, minus C_load * VDD^2 per rising output, shared equally by the
 *   outputs that switch (pJ per transition).
 * Pin capacitance: input charge over an edge / VDD (slew {cslew} ns, load
 *   index 0); capacitance = mean of rise and fall, worst over the states
 *   (flops: D over its transitions, CLK the largest over the clock edges of
 *   that direction, in a clock-to-Q run with a {captmax:g} ps maximum step).
 * leakage_power: VDD * I(VDD) at the DC operating point per input state.
 * Flops: clock-to-Q tables like the arcs above (index_1 = CLK transition);
 *   setup/hold: bisection (at least {bisect} halvings, until the bracket is
 *   {bres:g} ps or less) on the D-to-CLK time (50%
 *   points) until clock-to-Q (Q load index 0) exceeds 1.1 x its value with
 *   the change far away, tables {constr} ns (clock transition x data
 *   transition); a hold that would make setup + hold (either D direction,
 *   same edge) less than one bisection step is raised to that step
 *   (conservative: such an entry is that bound, not a measured hold);
 *   min_pulse_width by the same criterion at a {mpw} ns clock transition;
 *   flop leakage: power drawn from VPWR, CLK and D, averaged over the
 *   last {lwin:g} us of a {lphase:g} us hold in each (CLK, D) state after a
 *   capture (transient, the second of two walks through the states; states
 *   met twice, with Q low and high, are averaged).  Leakage runs: reltol {lreltol:g}, abstol {labstol:g} A,
 *   gmin {lgmin:g} S; values in nW to 5 decimals (10 fW).
 * A flop whose CLK pin has a max_transition below {maxs:g} ns (a pulsed
 *   latch) has its clock-to-Q and constraint tables on its own index_1
 *   (seven clock transitions up to that limit), stated in each table.
 * Double-edge flops (edge "both" in cells/library.py): Liberty's ff group
 *   cannot express a flop clocked on both edges, so these cells have no ff
 *   group and Q has no function; CLK is `clock : true`, Q has timing arcs
 *   from CLK of types rising_edge and falling_edge, and D has setup/hold
 *   for both edges.  Tools see them as sequential black boxes with timing.
 */
"""


def f(x, nd=5):
    s = f"{x:.{nd}f}"
    return "0." + "0" * nd if s == "-0." + "0" * nd else s


def ns(x):
    return f(x * 1e9, 5)


def pf(x):
    return f(x * 1e12, 6)


def pj(x):
    return f(x * 1e12, 7)


def nw(x):
    # 1e-5 nW = 10 fW, about ten times the leakage runs' abstol x VDD
    return f(x * 1e9, 5)


def _idx(vals):
    return ", ".join(vals)


def _index(ind, index):
    """index_1 (index_2) lines overriding a template's, or ''."""
    sp = " " * ind
    return "".join(f"{sp}  index_{k} (\"{_idx(f(x, 4) for x in v)}\");\n"
                   for k, v in enumerate(index or [], 1) if v is not None)


def _table(ind, name, tmpl, tab, conv, index=None):
    rows = ", \\\n".join(" " * (ind + 4) + '"' + ", ".join(conv(v) for v in row) + '"'
                         for row in tab)
    sp = " " * ind
    return (f"{sp}{name} ({tmpl}) {{\n" + _index(ind, index)
            + f"{sp}  values ( \\\n{rows} );\n{sp}}}\n")


def _table1(ind, name, tmpl, vals, conv, index=None):
    sp = " " * ind
    return (f"{sp}{name} ({tmpl}) {{\n" + _index(ind, index)
            + f"{sp}  values (\"" + ", ".join(conv(v) for v in vals) + f"\");\n{sp}}}\n")


def _templates(drives):
    out = []
    sl = _idx(f(x, 4) for x in config.SLEWS_NS)
    for d in sorted(drives):
        ld = _idx(f(x * d * 1e-3, 5) for x in config.LOADS_FF)
        for kind, var1 in (("lu_table_template", "input_net_transition"),
                           ("power_lut_template", "input_transition_time")):
            nm = ("delay" if kind.startswith("lu") else "power") + f"_7x7_x{d}"
            out.append(f"  {kind} ({nm}) {{\n    variable_1 : {var1};\n"
                       f"    variable_2 : total_output_net_capacitance;\n"
                       f"    index_1 (\"{sl}\");\n    index_2 (\"{ld}\");\n  }}\n")
    cs = _idx(f(x, 4) for x in config.CONSTR_SLEWS_NS)
    n = len(config.CONSTR_SLEWS_NS)
    out.append(f"  lu_table_template (constraint_{n}x{n}) {{\n"
               f"    variable_1 : related_pin_transition;\n"
               f"    variable_2 : constrained_pin_transition;\n"
               f"    index_1 (\"{cs}\");\n    index_2 (\"{cs}\");\n  }}\n")
    out.append(f"  power_lut_template (power_slew_7) {{\n    variable_1 : input_transition_time;\n"
               f"    index_1 (\"{sl}\");\n  }}\n")
    return "".join(out)


PG = """    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : VNB;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : VPB;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
"""


def _in_pin(name, caps, extra=""):
    cr, cf = caps.get("rise", 0.0), caps.get("fall", 0.0)
    return (f"    pin ({name}) {{\n      direction : input;\n"
            f"      capacitance : {pf((cr + cf) / 2)};\n"
            f"      rise_capacitance : {pf(cr)};\n      fall_capacitance : {pf(cf)};\n"
            f"      related_ground_pin : VGND;\n      related_power_pin : VPWR;\n"
            f"{extra}    }}\n")


def _arc_tables(ind, t, d, index=None):
    s = ""
    for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        s += _table(ind, k, f"delay_7x7_x{d}", t[k], ns, index)
    return s


def _power(ind, rel, t, d, index=None):
    sp = " " * ind
    return (f"{sp}internal_power () {{\n{sp}  related_pin : \"{rel}\";\n"
            + _table(ind + 2, "rise_power", f"power_7x7_x{d}", t["rise_power"], pj, index)
            + _table(ind + 2, "fall_power", f"power_7x7_x{d}", t["fall_power"], pj, index)
            + f"{sp}}}\n")


def _cell(r):
    c = r["cell"]
    d = config.drive(c["short"])
    out = [f"  cell ({c['name']}) {{\n    area : {f(r['area'], 4)};\n"]
    kind = c["kind"]
    if kind in ("fill", "tap", "decap"):
        out.append("    dont_touch : true;\n    dont_use : true;\n")
    if kind == "fill":
        out.append("    is_filler_cell : true;\n")
    if kind == "decap":
        out.append("    is_decap_cell : true;\n")
    leak = r["leakage"]
    out.append(f"    cell_leakage_power : {nw(sum(leak.values()) / len(leak))};\n")
    if c["inputs"]:
        for st, v in sorted(leak.items()):
            w = logic.when(dict(zip(c["inputs"], st)))
            out.append(f"    leakage_power () {{\n      when : \"{w}\";\n"
                       f"      value : {nw(v)};\n    }}\n")
    out.append(PG)
    if kind == "flop":
        out.append(_flop_pins(r, d))
    else:
        for i in c["inputs"]:
            out.append(_in_pin(i, r["caps"].get(i, {})))
        for o, expr in c["outputs"].items():
            fn = logic.liberty_function(expr)
            s = (f"    pin ({o}) {{\n      direction : output;\n      function : \"{fn}\";\n"
                 f"      max_capacitance : {pf(config.LOADS_FF[-1] * d * 1e-15)};\n"
                 f"      max_transition : {f(config.SLEWS_NS[-1], 4)};\n"
                 f"      related_ground_pin : VGND;\n      related_power_pin : VPWR;\n")
            for (inp, out_, unate), t in r["arcs"]:
                if out_ != o:
                    continue
                s += (f"      timing () {{\n        related_pin : \"{inp}\";\n"
                      f"        timing_sense : {unate};\n        timing_type : combinational;\n"
                      + _arc_tables(8, t, d) + "      }\n")
            for (inp, out_, unate), t in r["arcs"]:
                if out_ == o:
                    s += _power(6, inp, t, d)
            out.append(s + "    }\n")
    out.append("  }\n")
    return "".join(out)


def q_power(c2q):
    """Q's internal power tables: per point the largest over the clock edge
    types (Liberty gives a flop one CLK->Q internal_power group)."""
    return {k: [[max(t[k][a][b] for t in c2q.values()) for b in range(len(row))]
                for a, row in enumerate(next(iter(c2q.values()))[k])]
            for k in ("rise_power", "fall_power")}


def _flop_pins(r, d):
    c = r["cell"]
    both = c.get("edge") == "both"
    # a cell with a clock-transition limit carries its own index_1
    cks = config.clk_slews_ns(c["short"])
    cidx = None if cks == config.SLEWS_NS else [cks]
    ccs = config.constr_clk_slews_ns(c["short"])
    kidx = None if ccs == config.CONSTR_SLEWS_NS else [ccs, config.CONSTR_SLEWS_NS]
    s = ""
    if not both:
        s += ("    ff (IQ, IQN) {\n      clocked_on : \"CLK\";\n"
              "      next_state : \"D\";\n    }\n")
    n = len(config.CONSTR_SLEWS_NS)
    # group by timing_type: one group per (kind, edge) holding rise and fall
    groups = {}
    for (kind, edge, ddir), tab in r["constraints"].items():
        groups.setdefault((kind, edge), {})[ddir] = tab
    cons = ""
    for (kind, edge) in sorted(groups):
        tt = f"{kind}_{'rising' if edge == 'R' else 'falling'}"
        cons += (f"      timing () {{\n        related_pin : \"CLK\";\n"
                 f"        timing_type : {tt};\n")
        for ddir in ("rise", "fall"):
            cons += _table(8, f"{ddir}_constraint", f"constraint_{n}x{n}",
                           groups[(kind, edge)][ddir], ns, kidx)
        cons += "      }\n"
    s += _in_pin("D", r["caps"].get("D", {}), cons)
    clk = (f"      clock : true;\n      max_transition : {f(cks[-1], 4)};\n"
           f"      min_pulse_width_high : {ns(r['mpw']['high'])};\n"
           f"      min_pulse_width_low : {ns(r['mpw']['low'])};\n")
    cp = r["clk_power"]
    clk += ("      internal_power () {\n"
            + _table1(8, "rise_power", "power_slew_7", cp["rise_power"], pj, cidx)
            + _table1(8, "fall_power", "power_slew_7", cp["fall_power"], pj, cidx)
            + "      }\n")
    s += _in_pin("CLK", r["caps"].get("CLK", {}), clk)
    q = (f"    pin (Q) {{\n      direction : output;\n"
         + ("" if both else "      function : \"IQ\";\n")
         + f"      max_capacitance : {pf(config.LOADS_FF[-1] * d * 1e-15)};\n"
         f"      max_transition : {f(config.SLEWS_NS[-1], 4)};\n"
         f"      related_ground_pin : VGND;\n      related_power_pin : VPWR;\n")
    for edge in sorted(r["c2q"], reverse=True):
        t = r["c2q"][edge]
        q += (f"      timing () {{\n        related_pin : \"CLK\";\n"
              f"        timing_sense : non_unate;\n        timing_type : {edge};\n"
              + _arc_tables(8, t, d, cidx) + "      }\n")
    q += _power(6, "CLK", q_power(r["c2q"]), d, cidx)
    return s + q + "    }\n"


def write(path, corner, results, failed=()):
    """Write the library of `results` (run.assemble records); `failed`:
    cells that could not be characterized, named in the header."""
    cc = config.CORNERS[corner]
    lib = cc["libname"]
    drives = {config.drive(r["cell"]["short"]) for r in results}
    head = HEADER.format(lib=lib, corner=corner, temp=cc["temp"], vdd=cc["vdd"],
                         slews=", ".join(f"{x:g}" for x in config.SLEWS_NS),
                         loads=", ".join(f"{x:g}" for x in config.LOADS_FF),
                         cslew=f"{config.SLEWS_NS[len(config.SLEWS_NS) // 2]:g}",
                         constr=", ".join(f"{x:g}" for x in config.CONSTR_SLEWS_NS),
                         mpw=f"{config.MPW_SLEW_NS:g}", chgtol=config.LTE_CHGTOL,
                         trtol=config.LTE_TRTOL, reltol=config.LTE_RELTOL,
                         tmax=config.LTE_TMAX * 1e12, rampn=config.RAMP_N,
                         creltol=config.CHECK_RELTOL, cchgtol=config.CHECK_CHGTOL,
                         ctrtol=config.CHECK_TRTOL,
                         bisect=config.BISECT_STEPS, bres=config.BISECT_RES * 1e12,
                         lreltol=config.LEAK_RELTOL,
                         labstol=config.LEAK_ABSTOL, lgmin=config.LEAK_GMIN,
                         lwin=flop.LEAK_WINDOW * 1e6, lphase=flop.LEAK_PHASE * 1e6,
                         maxs=config.SLEWS_NS[-1], captmax=config.FLOP_CAP_TMAX * 1e12,
                         screen=", ".join(f"({a},{b})" for a, b in config.SCREEN),
                         margin=config.STATE_MARGIN * 100)
    if failed:
        head = head.replace(" */\n", f" * NOT CHARACTERIZED (characterization failed): "
                                     f"{', '.join(failed)}.\n */\n", 1)
    oc = f"{corner}_{int(cc['temp']):03d}C_{str(cc['vdd']).replace('.', 'v')}"
    lo, hi = int(config.SLEW_LO * 100), int(config.SLEW_HI * 100)
    mid = int(config.DELAY_TH * 100)
    s = [head, f"library ({lib}) {{\n",
         "  delay_model : table_lookup;\n",
         "  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n  current_unit : \"1mA\";\n",
         "  pulling_resistance_unit : \"1kohm\";\n  leakage_power_unit : \"1nW\";\n",
         "  capacitive_load_unit (1, pf);\n",
         f"  nom_process : {cc['process']:g};\n  nom_temperature : {cc['temp']:g};\n"
         f"  nom_voltage : {cc['vdd']:g};\n",
         f"  operating_conditions ({oc}) {{\n    process : {cc['process']:g};\n"
         f"    temperature : {cc['temp']:g};\n    voltage : {cc['vdd']:g};\n  }}\n",
         f"  default_operating_conditions : {oc};\n",
         f"  voltage_map (VPWR, {cc['vdd']:g});\n  voltage_map (VPB, {cc['vdd']:g});\n"
         "  voltage_map (VGND, 0);\n  voltage_map (VNB, 0);\n"]
    for d in ("rise", "fall"):
        s.append(f"  input_threshold_pct_{d} : {mid};\n  output_threshold_pct_{d} : {mid};\n"
                 f"  slew_lower_threshold_pct_{d} : {lo};\n  slew_upper_threshold_pct_{d} : {hi};\n")
    s.append("  slew_derate_from_library : 1;\n  default_fanout_load : 1;\n"
             "  default_input_pin_cap : 0;\n  default_output_pin_cap : 0;\n"
             "  default_inout_pin_cap : 0;\n  default_leakage_power_density : 0;\n"
             "  default_cell_leakage_power : 0;\n"
             f"  default_max_transition : {f(config.SLEWS_NS[-1], 4)};\n")
    s.append(_templates(drives))
    for r in results:
        s.append(_cell(r))
    s.append("}\n")
    with open(path, "w") as fh:
        fh.write("".join(s))


# ---------------------------------------------------------------- reader
class Group:
    def __init__(self, kind, args):
        self.kind, self.args, self.attrs, self.groups = kind, args, {}, []

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or
                                                              (g.args and g.args[0] == name))]


def read(path):
    """Parse a Liberty file into a tree of Group (attrs: name -> str or
    list for complex attributes).  Comments and line continuations are
    handled; enough for our files and the checks."""
    text = open(path).read()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    tok = re.findall(r'"[^"]*"|[A-Za-z0-9_.+\-!&|^\']+|[(){};:,]', text)
    pos = 0

    def parse_group_body(g):
        nonlocal pos
        while pos < len(tok):
            t = tok[pos]
            if t == "}":
                pos += 1
                return g
            name = t
            pos += 1
            if tok[pos] == ":":
                pos += 1
                val = []
                while tok[pos] != ";":
                    val.append(tok[pos])
                    pos += 1
                pos += 1
                g.attrs[name] = " ".join(val).strip('"')
            elif tok[pos] == "(":
                pos += 1
                args = []
                while tok[pos] != ")":
                    if tok[pos] != ",":
                        args.append(tok[pos].strip('"'))
                    pos += 1
                pos += 1
                if tok[pos] == "{":
                    pos += 1
                    sub = Group(name, args)
                    g.groups.append(sub)
                    parse_group_body(sub)
                else:
                    if tok[pos] == ";":
                        pos += 1
                    g.attrs.setdefault(name, []).append(args)
            else:
                raise ValueError(f"{path}: unexpected token {tok[pos]!r} after {name}")
        return g

    root = Group("root", [])
    parse_group_body(root)
    return root.groups[0]


def numbers(args):
    return [float(x) for a in args for x in a.split(",") if x.strip()]


def table(lib, tgroup):
    """(index_1, index_2, 2-D values) of a table group, indices from the
    template when the group has none."""
    tmpl = [t for kind in ("lu_table_template", "power_lut_template")
            for t in lib.find(kind, tgroup.args[0])][0]
    i1 = numbers(tgroup.attrs.get("index_1", tmpl.attrs.get("index_1"))[0])
    i2 = numbers(tgroup.attrs.get("index_2", tmpl.attrs.get("index_2"))[0])
    vals = [numbers([row]) for row in tgroup.attrs["values"][0]]
    return i1, i2, vals


def interp(i1, i2, vals, x, y):
    """Bilinear interpolation (linear extrapolation at the edges)."""
    def seg(ix, v):
        k = max(0, min(len(ix) - 2, sum(1 for a in ix if a <= v) - 1))
        return k, (v - ix[k]) / (ix[k + 1] - ix[k])
    a, u = seg(i1, x)
    b, w = seg(i2, y)
    v00, v01 = vals[a][b], vals[a][b + 1]
    v10, v11 = vals[a + 1][b], vals[a + 1][b + 1]
    return (1 - u) * ((1 - w) * v00 + w * v01) + u * ((1 - w) * v10 + w * v11)
