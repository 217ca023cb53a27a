"""Sign-off of the routed every-cell block (flow/allcells) from its ORFS results.

Inputs (ORFS run of flow/allcells/config.mk): results/<platform>/allcells/base/
{6_final.gds, 6_final.def, 6_final.odb, 6_final.sdc, 6_final.spef}, logs/.../5_2_route.json,
the platform (build/platform/sky130_cl7: LEF, Liberty) and the cells'
CDLs (cells/<c>/sky130_cl7__<c>.cdl).  Work files in build/flow/allcells/signoff/.

Checks, one line each, `[block] <check>: PASS|FAIL ...`:
  views        every built cell has a LEF macro and a cell in each Liberty file
               of the platform
  pin-access   OpenROAD's detailed-router pin access (pin_access) on every built
               cell with pins, placed in both row orientations: every pin has
               an access point (else the router stops with DRT-0073)
  cells        every cell of cells/library.py built() is placed in 6_final.def
  route        the detailed router's DRC count (5_2_route.json) is 0
  drc-magic    Magic drc(full) of the flattened 6_final.gds: 0 errors
               (each error is named by the rule and the cells under it)
  drc-klayout  the kit's sky130A_mr.drc (feol, beol, offgrid): 0 items
  lvs          Magic extraction of 6_final.gds against the routed netlist
               (OpenROAD write_verilog -include_pwr_gnd of 6_final.odb, every
               instance expanded with its cell's CDL; VPB on VPWR and VNB on
               VGND, what the tap cells do): netgen "Circuits match uniquely"
  sta          OpenSTA (in OpenROAD) with 6_final.sdc and the routed OpenRCX
               parasitics (6_final.spef), at tt, ss and ff (our three Liberty
               files): at tt setup and hold slack >= 0 and no max slew /
               capacitance / fanout violation; at ss and ff hold slack >= 0
               (their setup and limits are reported); every flop D checked at both
Exit 0 only when every check passes; 1 on a failed check; 2 on a missing input.

With --flow the block is made first (one line `[block] flow: ...`): the
platform (flow.platform), the RTL (flow.allcells.gen) and a clean ORFS run of
flow/allcells/config.mk (NUM_CORES = $BLOCK_NUM_CORES, else nproc up to 2, also
KLayout's threads; TMPDIR=/tmp);
a failed stage is reported with its first error line and log.

The same checks (route, drc-magic, drc-klayout, lvs, sta) sign off another
sky130_cl7 ORFS run with --design/--variant (e.g. the MAC: --design mac
--variant cl7_u60 --work-home build/flow/mac; its work in <work>/signoff/<variant>).

CLI: python3 -m flow.block_signoff [--flow] [--work-home DIR] [--platform DIR] [--only a,b]
                                   [--design NAME --variant NAME]
"""
import argparse
import json
import os
import re
import shutil
import sys
import time

from signoff import common
from signoff.common import SignoffError
from tech.corners import CORNERS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIB = "sky130_cl7"
TOP = "allcells"
CHECKS = ("views", "pin-access", "cells", "route", "drc-magic", "drc-klayout", "lvs", "sta")
# ORFS threads: the block has ~200 cells, more threads gain nothing, and on a
# loaded 8-core machine 8 threads made global placement take 120 s (0.9 s at 2)
MAX_CORES = 2
MAGIC_UNIT_UM = 0.005   # Magic internal unit with the kit's rc file
# GDS layer numbers of the metals (pins on <layer>/16)
LABEL_LAYER = {"met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}


class Block:
    def __init__(self, work_home, platform, top=TOP, variant="base"):
        self.work_home = os.path.abspath(work_home)
        self.platform = os.path.abspath(platform)
        self.top = top
        sub = os.path.join(LIB, top, variant)
        self.res = os.path.join(self.work_home, "results", sub)
        self.logs = os.path.join(self.work_home, "logs", sub)
        self.out = os.path.join(self.work_home, "signoff")
        if variant != "base":
            self.out = os.path.join(self.out, variant)
        os.makedirs(self.out, exist_ok=True)
        self._def = None

    def path(self, name, what, base=None):
        p = os.path.join(base or self.res, name)
        if not os.path.isfile(p):
            raise MissingInput(f"missing {what} {p} (run the ORFS flow of flow/{self.top} first)")
        return p

    def libs(self):
        """[(corner, Liberty path)] of the platform: tt, ss and ff."""
        return [(c, self.path(f"lib/{v['libname']}.lib", "Liberty", self.platform))
                for c, v in CORNERS.items()]

    # ---- DEF: components (master, placement) and special-net stripes
    def def_data(self):
        if self._def is None:
            text = open(self.path("6_final.def", "routed DEF")).read()
            units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
            comps = []
            sec = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M)
            for m in re.finditer(r"-\s+(\S+)\s+(\S+)\s+(?:\+\s+(?!PLACED|FIXED)\w+\s+\w+\s+)*"
                                 r"\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)",
                                 sec.group(1) if sec else ""):
                comps.append((m.group(1), m.group(2), int(m.group(3)) / units,
                              int(m.group(4)) / units, m.group(5)))
            stripes = {}
            sec = re.search(r"^SPECIALNETS \d+ ;(.*?)^END SPECIALNETS", text, re.S | re.M)
            for net in re.split(r"\n\s*-\s+", "\n" + (sec.group(1) if sec else "")):
                name = net.split()[0] if net.split() else ""
                for m in re.finditer(r"(met[45])\s+(\d+)\s+\+\s+SHAPE\s+STRIPE\s+\(\s*(-?\d+)\s+"
                                     r"(-?\d+)\s*\)\s+\(\s*(\S+)\s+(\S+)\s*\)", net):
                    x1, y1 = int(m.group(3)), int(m.group(4))
                    x2 = x1 if m.group(5) == "*" else int(m.group(5))
                    y2 = y1 if m.group(6) == "*" else int(m.group(6))
                    stripes.setdefault(name, []).append(
                        (m.group(1), (x1 + x2) / 2 / units, (y1 + y2) / 2 / units))
            self._def = (comps, stripes)
        return self._def

    def sizes(self):
        lef = open(self.path(f"lef/{LIB}.lef", "cell LEF", self.platform)).read()
        return {m.group(1): (float(m.group(2)), float(m.group(3)))
                for m in re.finditer(r"MACRO (\S+).*?SIZE ([\d.]+) BY ([\d.]+)", lef, re.S)}


class MissingInput(SignoffError):
    pass


def cores():
    """Threads for ORFS and KLayout: $BLOCK_NUM_CORES, else nproc up to MAX_CORES."""
    v = os.environ.get("BLOCK_NUM_CORES")
    if not v:
        return min(os.cpu_count() or 1, MAX_CORES)
    if not v.isdigit() or int(v) < 1:
        raise MissingInput(f"BLOCK_NUM_CORES={v!r}: not a positive integer")
    return int(v)


def built_cells():
    return list(common.library.built())


# ---------------------------------------------------------------- views
def check_views(b):
    lef = open(b.path(f"lef/{LIB}.lef", "cell LEF", b.platform)).read()
    macros = set(re.findall(r"^MACRO (\S+)", lef, re.M))
    libs = sorted(f for f in os.listdir(os.path.join(b.platform, "lib")) if f.endswith(".lib"))
    if not libs:
        raise MissingInput(f"no Liberty file in {b.platform}/lib")
    problems = []
    want = [f"{LIB}__{c}" for c in built_cells()]
    miss = [w for w in want if w not in macros]
    if miss:
        problems.append(f"LEF lacks {' '.join(miss)}")
    for lf in libs:
        text = open(os.path.join(b.platform, "lib", lf)).read()
        have = set(re.findall(r"\bcell\s*\(\s*\"?([\w]+)\"?\s*\)", text))
        miss = [w for w in want if w not in have]
        if miss:
            problems.append(f"{lf} lacks {' '.join(miss)}")
    if problems:
        return False, "; ".join(problems)
    return True, f"{len(want)} cells in the LEF and in {', '.join(libs)}"


# ---------------------------------------------------------------- pin access
PIN_ACCESS = """set_thread_count 2
read_lef {tlef}
read_lef {lef}
read_verilog {v}
link_design pa
initialize_floorplan -die_area {{0 0 {dw:.2f} {dh:.2f}}} -core_area {{{cx:.2f} {cy:.2f} {cx2:.2f} {cy2:.2f}}} -site unit
source {tracks}
proc pl {{n x y o}} {{
  set i [[ord::get_db_block] findInst $n]
  $i setOrient $o
  $i setLocation $x $y
  $i setPlacementStatus PLACED
}}
{places}
pin_access
puts "PIN_ACCESS_DONE"
"""


def check_pin_access(b):
    from tech import template
    sizes = b.sizes()
    cells = [c for c in built_cells()
             if common.library.get(c)["inputs"] or common.library.get(c)["outputs"]]
    miss = [common.library.get(c)["name"] for c in cells
            if common.library.get(c)["name"] not in sizes]
    if miss:
        return False, f"LEF lacks {' '.join(miss)}"
    d = os.path.join(b.out, "pin_access")
    os.makedirs(d, exist_ok=True)
    site, row = template.SITE_W, template.ROW_H
    x0, y0 = 10 * site, 2 * row
    v, places, xmax = ["module pa();"], [], x0
    for k, orient in enumerate(("R0", "MX")):
        x = x0
        for c in cells:
            r = common.library.get(c)
            pins = r["inputs"] + list(r["outputs"])
            nets = [f"n_{orient}_{c}_{p}" for p in pins]
            v += [f"  wire {', '.join(nets)};",
                  f"  {r['name']} u_{orient}_{c} ({', '.join(f'.{p}({n})' for p, n in zip(pins, nets))});"]
            places.append(f"pl u_{orient}_{c} {round(x * 1000)} {round((y0 + k * row) * 1000)} {orient}")
            x += sizes[r["name"]][0] + 2 * site   # two empty sites between cells
        xmax = max(xmax, x)
    v.append("endmodule")
    vf = os.path.join(d, "pa.v")
    with open(vf, "w") as f:
        f.write("\n".join(v) + "\n")
    tcl = os.path.join(d, "pa.tcl")
    with open(tcl, "w") as f:
        f.write(PIN_ACCESS.format(
            tlef=b.path(f"lef/{LIB}_tech.tlef", "technology LEF", b.platform),
            lef=b.path(f"lef/{LIB}.lef", "cell LEF", b.platform), v=vf,
            tracks=b.path("make_tracks.tcl", "make_tracks.tcl", b.platform),
            dw=xmax + x0, dh=y0 * 2 + 2 * row, cx=x0, cy=y0, cx2=xmax, cy2=y0 + 2 * row,
            places="\n".join(places)))
    log = os.path.join(d, "pa.log")
    rc, out = common.run(["openroad", "-no_init", "-exit", tcl], cwd=d, log=log)
    bad = sorted(set(re.sub(r"u_(R0|MX)_", "", m.group(1))
                     for m in re.finditer(r"No access point for (\S+)", out)))
    if bad:
        return False, (f"no router access point for {len(bad)} pins: "
                       + " ".join(bad) + f" (see {log})")
    if rc != 0 or "PIN_ACCESS_DONE" not in out:
        raise SignoffError(f"OpenROAD pin_access run failed (rc {rc}, see {log})")
    return True, f"every pin of {len(cells)} cells accessible in R0 and MX"


# ---------------------------------------------------------------- cells
def rtl_instances():
    """(master, instance) of the block's RTL (flow.allcells.gen output)."""
    v = os.path.join(ROOT, "build", "flow", TOP, f"{TOP}.v")
    if not os.path.isfile(v):
        raise MissingInput(f"missing block RTL {v} (python3 -m flow.allcells.gen)")
    return re.findall(rf"^\s*(?:\(\*[^*]*\*\)\s*)?({LIB}__\w+)\s+(u_\w+)\s*\(",
                      open(v).read(), re.M)


def check_cells(b):
    comps, _ = b.def_data()
    placed, by_name = {}, {}
    for name, master, *_ in comps:
        placed[master] = placed.get(master, 0) + 1
        by_name[name] = master
    problems = []
    want = [f"{LIB}__{c}" for c in built_cells()]
    missing = [w for w in want if w not in placed]
    if missing:
        problems.append(f"{len(missing)} built cells not in the block: {' '.join(missing)}")
    # the RTL's own instances, as written (the flow may clone tie cells
    # under new names, so for them only the cell must be there)
    ties = {f"{LIB}__{c}" for c in built_cells()
            if common.library.get(c)["kind"] in ("tiehi", "tielo")}
    changed = [f"{n} ({m} -> {by_name.get(n, 'gone')})" for m, n in rtl_instances()
               if m not in ties and by_name.get(n) != m]
    if changed:
        problems.append(f"RTL instances removed or resized: {' '.join(changed)}")
    if problems:
        return False, "; ".join(problems)
    return True, (f"all {len(want)} built cells placed, every RTL instance as written "
                  f"({len(comps)} instances)")


# ---------------------------------------------------------------- route
def check_route(b):
    p = b.path("5_2_route.json", "detailed-route metrics", b.logs)
    with open(p) as f:
        data = json.load(f)
    n = data.get("detailedroute__route__drc_errors")
    if n is None:
        raise SignoffError(f"{p}: no detailedroute__route__drc_errors")
    return n == 0, f"detailed router: {n} DRC errors"


# ---------------------------------------------------------------- Magic DRC
MAGIC_DRC = r"""
gds readonly true
gds read {gds}
load {top}
flatten {top}_flat
load {top}_flat
select top cell
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
if {{$n eq ""}} {{ set n 0 }}
set f [open drc_magic.raw w]
foreach {{why boxes}} [drc listall why] {{
  puts $f "RULE\t$why"
  foreach b $boxes {{ puts $f "BOX\t$b" }}
}}
close $f
puts "BLOCK_DRC_COUNT $n"
quit -noprompt
"""


def cells_at(b, box):
    """Masters of the instances whose outline touches box (um)."""
    comps, _ = b.def_data()
    sizes = b.sizes()
    x1, y1, x2, y2 = box
    hit = set()
    for _, master, x, y, orient in comps:
        w, h = sizes.get(master, (0, 0))
        if orient in ("E", "W", "FE", "FW"):
            w, h = h, w
        if x1 <= x + w and x <= x2 and y1 <= y + h and y <= y2:
            hit.add(master.replace(f"{LIB}__", ""))
    return hit


def check_drc_magic(b):
    gds = b.path("6_final.gds", "routed GDS")
    d = os.path.join(b.out, "drc_magic")
    os.makedirs(d, exist_ok=True)
    tcl = os.path.join(d, "drc.tcl")
    with open(tcl, "w") as f:
        f.write(MAGIC_DRC.format(gds=gds, top=b.top))
    raw = os.path.join(d, "drc_magic.raw")
    if os.path.exists(raw):
        os.remove(raw)
    log = os.path.join(d, "magic.log")
    _, out = common.magic(tcl, cwd=d, log=log)
    m = re.search(r"^BLOCK_DRC_COUNT (\d+)", out, re.M)
    if not m or not os.path.isfile(raw):
        raise SignoffError(f"Magic gave no DRC count (see {log})")
    n = int(m.group(1))
    rules, lines, rule = {}, [], None
    for ln in open(raw):
        kind, _, val = ln.rstrip("\n").partition("\t")
        if kind == "RULE":
            rule = re.sub(r".*\((.*)\)\s*$", r"\1", val) if "(" in val else val
            rules.setdefault(rule, [0, set()])
            lines.append(val)
        elif kind == "BOX":
            box = [float(v) * MAGIC_UNIT_UM for v in val.split()]
            cells = cells_at(b, box)
            rules[rule][0] += 1
            rules[rule][1] |= cells
            lines.append("  " + " ".join(f"{v:.3f}" for v in box) + "  cells: "
                         + " ".join(sorted(cells)))
    rep = os.path.join(d, "drc_magic.txt")
    with open(rep, "w") as f:
        f.write(f"# Magic drc(full) of flattened {b.top} ({gds}): {n} errors; boxes in um\n")
        f.write("\n".join(lines) + "\n")
    if n == 0 and not rules:
        return True, "Magic drc(full): 0 errors"
    n = max(n, sum(v[0] for v in rules.values()))
    what = "; ".join(f"{r} x{k} at {','.join(sorted(c)) or 'routing'}"
                     for r, (k, c) in sorted(rules.items()))
    return False, f"Magic drc(full): {n} errors ({what}; see {rep})"


# ---------------------------------------------------------------- KLayout DRC
def check_drc_klayout(b):
    import xml.etree.ElementTree as ET
    import collections
    gds = b.path("6_final.gds", "routed GDS")
    common.need_file(common.KLAYOUT_DRC, "KLayout DRC deck")
    d = os.path.join(b.out, "drc_klayout")
    os.makedirs(d, exist_ok=True)
    rep = os.path.join(d, "drc_klayout.xml")
    if os.path.exists(rep):
        os.remove(rep)
    log = os.path.join(d, "klayout.log")
    rc, _ = common.run(["klayout", "-b", "-r", common.KLAYOUT_DRC, "-rd", f"input={gds}",
                        "-rd", f"top_cell={b.top}", "-rd", f"report={rep}", "-rd", "feol=1",
                        "-rd", "beol=1", "-rd", "offgrid=1",
                        "-rd", f"thr={cores()}"], cwd=d, log=log, timeout=1200)
    if rc != 0 or not os.path.isfile(rep):
        raise SignoffError(f"KLayout DRC failed (rc {rc}, see {log})")
    items = ET.parse(rep).getroot().findall("./items/item")
    rules = collections.Counter((it.findtext("category") or "?").strip().strip("'")
                                for it in items)
    if not items:
        return True, "KLayout sky130A_mr.drc (feol beol offgrid): 0 errors"
    return False, ("KLayout sky130A_mr.drc: " + f"{len(items)} errors ("
                   + ", ".join(f"{r} x{k}" for r, k in sorted(rules.items())) + f"; see {rep})")


# ---------------------------------------------------------------- LVS
# devices and connectivity only (`extract no all`): the parasitic capacitance
# extraction LVS does not need took 3 minutes of the block's 3.5
EXTRACT = r"""
gds readonly true
gds read {gds}
load {top}
select top cell
extract no all
extract do local
extract all
ext2spice lvs
ext2spice -o {top}.lvs.spice
quit -noprompt
"""

WRITE_V = """read_db {odb}
write_verilog -include_pwr_gnd {out}
"""


def labelled_gds(b, d):
    """6_final.gds plus a VDD and a VSS text on a met4/met5 stripe of each
    net (ORFS writes no power labels), so the extracted top cell has the
    supply ports of the schematic."""
    import klayout.db as kdb
    gds = b.path("6_final.gds", "routed GDS")
    _, stripes = b.def_data()
    ly = kdb.Layout()
    ly.read(gds)
    top = ly.cell(b.top)
    if top is None:
        raise SignoffError(f"{gds}: no top cell {b.top}")
    for net in ("VDD", "VSS"):
        if not stripes.get(net):
            raise SignoffError(f"6_final.def: no met4/met5 stripe of {net}")
        layer, x, y = stripes[net][0]
        # a pin box and its text on <metal>/16 (the kit's pin purpose: a port in Magic)
        li = ly.layer(LABEL_LAYER[layer], 16)
        cx, cy, h = round(x / ly.dbu), round(y / ly.dbu), round(0.2 / ly.dbu)
        top.shapes(li).insert(kdb.Box(cx - h, cy - h, cx + h, cy + h))
        top.shapes(li).insert(kdb.Text(net, kdb.Trans(cx, cy)))
    out = os.path.join(d, f"{b.top}_labelled.gds")
    ly.write(out)
    return out


def cdl_subckts(cells):
    """{full name: (ports, text)} of the cells' CDL files."""
    from signoff import cdl
    subs = {}
    for c in cells:
        p = common.cdl_path(c)
        text = open(p).read()
        for s in cdl.parse(p):
            if s.name == common.cell(c)["name"]:
                subs[s.name] = (s.ports, text)
        if common.cell(c)["name"] not in subs:
            raise SignoffError(f"{p}: no .subckt {common.cell(c)['name']}")
    return subs


def parse_verilog(path, top=TOP):
    """(ports, [(master, inst, {pin: net})]) of OpenROAD's flat netlist."""
    text = open(path).read()
    text = re.sub(r"//.*", "", text)
    m = re.search(rf"module\s+{top}\s*\((.*?)\);(.*?)endmodule", text, re.S)
    if not m:
        raise SignoffError(f"{path}: no module {top}")
    body = m.group(2)
    ports = []
    for d in re.finditer(r"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s+)?([^;]+);", body, re.M):
        for n in d.group(4).split(","):
            n = n.strip()
            if d.group(2) is not None:
                hi, lo = int(d.group(2)), int(d.group(3))
                step = -1 if hi >= lo else 1
                ports += [f"{n}[{i}]" for i in range(hi, lo + step, step)]
            else:
                ports.append(n)
    insts = []
    for im in re.finditer(r"^\s*(\S+)\s+(\\\S+\s|\S+)\s*\((.*?)\);", body, re.M | re.S):
        master = im.group(1)
        if master in ("input", "output", "inout", "wire", "assign"):
            continue
        conns = {}
        for c in re.finditer(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)", im.group(3)):
            conns[c.group(1)] = net_name(c.group(2))
        insts.append((master, net_name(im.group(2)), conns))
    for a in re.finditer(r"^\s*assign\s+(\S+)\s*=\s*(\S+)\s*;", body, re.M):
        raise SignoffError(f"{path}: assign {a.group(1)} = {a.group(2)}: "
                           "a feed-through the LVS netlist cannot express")
    return ports, insts


def net_name(s):
    s = s.strip()
    return s[1:] if s.startswith("\\") else s


def schematic(b, d, cells):
    """Write the schematic SPICE: every cell's CDL and the top subckt."""
    odb = b.path("6_final.odb", "routed database")
    v = os.path.join(d, f"{b.top}_pwr.v")
    tcl = os.path.join(d, "write_v.tcl")
    with open(tcl, "w") as f:
        f.write(WRITE_V.format(odb=odb, out=v))
    if os.path.exists(v):
        os.remove(v)
    rc, _ = common.run(["openroad", "-no_init", "-exit", tcl], cwd=d,
                       log=os.path.join(d, "write_v.log"))
    if rc != 0 or not os.path.isfile(v):
        raise SignoffError(f"OpenROAD wrote no netlist (see {d}/write_v.log)")
    ports, insts = parse_verilog(v, b.top)
    subs = cdl_subckts(cells)
    lines = [f"* {b.top}: routed netlist ({v}) with the cells' CDL", ""]
    for name, (_, text) in sorted(subs.items()):
        lines += [text.rstrip(), ""]
    lines.append(f".subckt {b.top} {' '.join(ports + ['VDD', 'VSS'])}")
    for master, inst, conns in insts:
        if master not in subs:
            raise SignoffError(f"{v}: instance {inst} of {master}, which has no CDL of a built cell")
        pins, _ = subs[master]
        c = dict(conns)
        c.setdefault("VPB", c.get("VPWR"))
        c.setdefault("VNB", c.get("VGND"))
        nets = []
        for p in pins:
            if c.get(p) is None or c.get(p) == "":
                nets.append(f"{inst}__nc_{p}")   # unconnected pin: its own net
            else:
                nets.append(c[p])
        lines.append(f"X{inst} {' '.join(nets)} {master}")
    lines.append(".ends")
    out = os.path.join(d, f"{b.top}.schem.spice")
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    return out, len(insts)


def check_lvs(b):
    from signoff import lvs
    d = os.path.join(b.out, "lvs")
    os.makedirs(d, exist_ok=True)
    cells = built_cells()
    schem, n = schematic(b, d, cells)
    gds = labelled_gds(b, d)
    tcl = os.path.join(d, "extract.tcl")
    with open(tcl, "w") as f:
        f.write(EXTRACT.format(gds=gds, top=b.top))
    lay = os.path.join(d, f"{b.top}.lvs.spice")
    if os.path.exists(lay):
        os.remove(lay)
    common.magic(tcl, cwd=d, log=os.path.join(d, "magic.log"))
    if not os.path.isfile(lay):
        raise SignoffError(f"Magic wrote no netlist {lay} (see {d}/magic.log)")
    problems, rep = lvs.netgen(lay, schem, b.top, d)
    if problems:
        return False, f"netgen: {'; '.join(problems)} (see {rep})"
    return True, f"Circuits match uniquely ({n} instances, netgen {rep})"


# ---------------------------------------------------------------- STA
STA = r"""
read_db {odb}
read_liberty {lib}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
report_checks -path_delay max -format full_clock_expanded -digits 3 > {out}/sta_setup_{corner}.rpt
report_checks -path_delay min -format full_clock_expanded -digits 3 > {out}/sta_hold_{corner}.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > {out}/sta_drv_{corner}.rpt
puts "BLOCK_STA setup [sta::format_time [sta::worst_slack_cmd max] 4] hold [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "BLOCK_STA drv [sta::max_slew_violation_count] [sta::max_capacitance_violation_count] [sta::max_fanout_violation_count]"
set n 0
set unc 0
foreach p [get_pins -hierarchical */D] {{
  incr n
  set paths [find_timing_paths -to $p -path_delay max]
  if {{[llength $paths] == 0}} {{ incr unc; puts "BLOCK_STA unchecked [get_full_name $p]" }}
}}
puts "BLOCK_STA dpins $n unchecked $unc"
"""


def check_sta(b):
    """OpenSTA on the routed design with its OpenRCX parasitics (6_final.spef),
    once with each of our Liberty corners.  Gated: at tt setup, hold, max
    slew/capacitance/fanout and every flop D timed; at ss and ff hold (a
    hold miss fails at any clock).  Reported only: ss and ff setup and
    slew/cap/fanout (the design's clock is a tt target)."""
    d = os.path.join(b.out, "sta")
    os.makedirs(d, exist_ok=True)
    ok, msgs = True, []
    for corner, lib in b.libs():
        tcl = os.path.join(d, f"sta_{corner}.tcl")
        with open(tcl, "w") as f:
            f.write(STA.format(odb=b.path("6_final.odb", "routed database"), lib=lib,
                               sdc=b.path("6_final.sdc", "routed SDC"),
                               spef=b.path("6_final.spef", "routed parasitics (OpenRCX)"),
                               corner=corner, out=d))
        log = os.path.join(d, f"sta_{corner}.log")
        rc, out = common.run(["openroad", "-no_init", "-exit", tcl], cwd=d, log=log)
        m = re.search(r"BLOCK_STA setup (\S+) hold (\S+)", out)
        dv = re.search(r"BLOCK_STA drv (\d+) (\d+) (\d+)", out)
        dp = re.search(r"BLOCK_STA dpins (\d+) unchecked (\d+)", out)
        if rc != 0 or not (m and dv and dp):
            raise SignoffError(f"OpenSTA run failed at {corner} (rc {rc}, see {log})")
        setup, hold = float(m.group(1)), float(m.group(2))
        slew, cap, fan = map(int, dv.groups())
        nd, unc = int(dp.group(1)), int(dp.group(2))
        ok = ok and hold >= 0 and nd > 0 and unc == 0
        if corner == "tt":
            ok = ok and setup >= 0 and slew + cap + fan == 0
        note = "" if corner == "tt" else f" ({corner} setup and slew/cap/fanout reported, not gated)"
        msgs.append(f"{corner}: setup WNS {setup:.3f} ns, hold WNS {hold:.3f} ns, slew/cap/fanout "
                    f"violations {slew}/{cap}/{fan}, {nd - unc}/{nd} flop D pins checked{note}")
    return ok, "; ".join(msgs) + ("" if ok else f" (see {d})")


# ---------------------------------------------------------------- the flow
def prepare(b):
    """The platform (flow.platform) and the RTL (flow.allcells.gen)."""
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise MissingInput(f"no ORFS Makefile in FLOW_HOME={flow_home}")
    py = sys.executable
    d = b.work_home
    os.makedirs(d, exist_ok=True)
    for cmd, what in (([py, "-m", "flow.platform", b.platform], "platform"),
                      ([py, "-m", "flow.allcells.gen"], "RTL")):
        rc, out = common.run(cmd, cwd=ROOT, log=os.path.join(d, f"{what.lower()}.log"))
        if rc != 0:
            last = [ln for ln in out.splitlines() if ln.strip()][-1:] or ["?"]
            raise MissingInput(f"{what}: {last[0]}")


def run_orfs(b):
    """A clean ORFS run of flow/allcells/config.mk; (ok, message)."""
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    d = b.work_home
    n = cores()
    make = ["make", "-f", os.path.join(flow_home, "Makefile"),
            f"DESIGN_CONFIG={os.path.join(ROOT, 'flow', TOP, 'config.mk')}",
            f"WORK_HOME={b.work_home}", f"PLATFORM_DIR={b.platform}",
            f"NUM_CORES={n}", "TMPDIR=/tmp"]
    log = os.path.join(d, "orfs.log")
    common.run(make + ["clean_all"], cwd=ROOT, log=os.path.join(d, "orfs_clean.log"),
               env=common.orfs_env())
    for sub in ("results", "logs", "reports", "objects"):
        shutil.rmtree(os.path.join(b.work_home, sub), ignore_errors=True)
    rc, out = common.run(make, cwd=ROOT, log=log, timeout=3600, env=common.orfs_env())
    if rc == 0 and os.path.isfile(os.path.join(b.res, "6_final.gds")):
        return True, f"ORFS routed {TOP} ({n} cores, log {log})"
    # the failed stage: the newest stage log and its first error
    logs = sorted((os.path.join(b.logs, f) for f in os.listdir(b.logs) if f.endswith(".log")),
                  key=os.path.getmtime) if os.path.isdir(b.logs) else []
    stage = os.path.basename(logs[-1])[:-4] if logs else "?"
    errs = []
    for f in logs[-1:] + [log]:
        errs += [ln.strip() for ln in open(f, errors="replace")
                 if re.search(r"\[ERROR|^Error|ERROR:", ln)]
    first = sorted(set(errs), key=errs.index)[:3]
    return False, (f"ORFS stopped at {stage}: {' | '.join(first) or 'see log'} "
                   f"(log {logs[-1] if logs else log})")


RUN = {"views": check_views, "pin-access": check_pin_access, "cells": check_cells,
       "route": check_route, "drc-magic": check_drc_magic,
       "drc-klayout": check_drc_klayout, "lvs": check_lvs, "sta": check_sta}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m flow.block_signoff", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--work-home", help="the ORFS WORK_HOME of the run "
                    "(default build/flow/<design>)")
    ap.add_argument("--design", default=TOP,
                    help=f"the ORFS design (default {TOP}; e.g. mac with --variant cl7_u60)")
    ap.add_argument("--variant", default="base", help="the ORFS FLOW_VARIANT")
    ap.add_argument("--platform", default=os.path.join(ROOT, "build", "platform", LIB))
    ap.add_argument("--only", help="comma-separated subset of " + ",".join(CHECKS))
    ap.add_argument("--flow", action="store_true",
                    help="first make the block: platform, RTL, clean ORFS run")
    args = ap.parse_args(argv)
    if args.flow and args.design != TOP:
        common.emit(f"[block] error: --flow makes the {TOP} block only", err=True)
        return 2
    only = args.only.split(",") if args.only else list(CHECKS)
    bad = [c for c in only if c not in CHECKS]
    if bad:
        common.emit(f"[block] error: unknown check {','.join(bad)} (known: {','.join(CHECKS)})",
                    err=True)
        return 2
    os.chdir(ROOT)
    b = Block(args.work_home or os.path.join(ROOT, "build", "flow", args.design),
              args.platform, args.design, args.variant)
    rc = 0

    def one(name):
        t0 = time.time()
        try:
            ok, msg = RUN[name](b)
        except MissingInput:
            raise
        except SignoffError as e:
            ok, msg = False, str(e)
        except Exception as e:  # never a traceback
            ok, msg = False, f"internal error {type(e).__name__}: {e}"
        common.emit(f"[block] {name}: {'PASS' if ok else 'FAIL'} {msg} [{time.time() - t0:.0f} s]")
        return ok

    done = set()
    try:
        if args.flow:
            cores()   # a bad $BLOCK_NUM_CORES stops here, before any work
            prepare(b)
            # the platform checks first: the flow cannot pass without them
            for name in [c for c in ("views", "pin-access") if c in only]:
                done.add(name)
                if not one(name):
                    rc = 1
            if rc:
                common.emit("[block] flow: FAIL not run (the platform checks above failed)")
                return 1
            t0 = time.time()
            ok, msg = run_orfs(b)
            common.emit(f"[block] flow: {'PASS' if ok else 'FAIL'} {msg} [{time.time() - t0:.0f} s]")
            if not ok:
                return 1
        for name in only:
            if name not in done and not one(name):
                rc = 1
    except MissingInput as e:
        common.emit(f"[block] error: {e}", err=True)
        return 2
    return rc


if __name__ == "__main__":
    sys.exit(main())
