"""LVS of the lone cell: Magic extraction against the cell's CDL with netgen.

Well / substrate labels (from the kit's sky130A.tech `cifinput` section and
the sky130_fd_sc_hd cells, checked on them here):
  * VPB (nwell): a text label "VPB" on 64/5 (nwell label; 64/16 nwell pin
    also works) placed inside the nwell (64/20).  Magic reads NWELL,WELLTXT,
    WELLPIN as nwell and attaches those labels to it.
  * VNB (substrate): a text label "VNB" on 64/59 (pwell label) or 122/16
    (pwell pin) placed where the p-substrate is (outside the nwell; the hd
    cells put it at the VGND rail, (x, 0)).  Magic's `layer pwell` rule ORs
    SUBTXT (64/59) / SUBPIN (122/16) into the pwell and attaches the label,
    so the substrate node gets the name VNB.  A label on 64/20-type layers or
    on met1 would name the wrong net.
  No drawn pwell layer is needed.  Without these labels the nwell / substrate
  nets get Magic's generated names and the pin lists do not match.

Steps: signoff.cdl vets the CDL (ports = cells/library.py ports(), in
order); Magic `extract do local; extract all; ext2spice lvs` of
build/gds/<full>.gds; `netgen -batch lvs` with the kit's sky130A_setup.tcl.
For cells with no devices in both netlists (fill, tap) netgen reports
"Not checked"; there Magic keeps shorted ports as 0-ohm resistors
(`ext2spice short resistor`) and the check is the port set plus the
port connectivity: fill ports all distinct; tap exactly VPB=VPWR and
VGND=VNB (what a tap is for), VPWR and VGND apart.
Otherwise PASS only when netgen's final result is "Circuits match uniquely", no
property errors, every "Cell pin lists" line says "are equivalent", and the
extracted port set equals the CDL port set.
Writes build/signoff/<cell>/lvs/{<full>.lvs.spice, <full>.schem.spice,
lvs.out, magic.log, netgen.log}.

CLI: python3 -m signoff.lvs <cell>... [--cdl FILE]
"""
import os
import re
import shutil
import sys

from signoff import cdl, common
from signoff.common import SignoffError, say

TCL = """
gds readonly true
gds read {gds}
load {top}
select top cell
extract do local
extract all
ext2spice lvs
{short}ext2spice -o {top}.lvs.spice
quit -noprompt
"""


def extract(name, d):
    """Magic LVS extraction of the lone cell into d; return the netlist path."""
    c = common.cell(name)
    gds = os.path.abspath(common.vet_gds(name))
    tcl = os.path.join(d, "extract.tcl")
    with open(tcl, "w") as f:
        short = "ext2spice short resistor\n" if c["kind"] in ("tap", "fill") else ""
        f.write(TCL.format(gds=gds, top=c["name"], short=short))
    out = os.path.join(d, f"{c['name']}.lvs.spice")
    if os.path.exists(out):
        os.remove(out)
    log = os.path.join(d, "magic.log")
    rc, text = common.magic(tcl, cwd=d, log=log)
    if not os.path.isfile(out):
        raise SignoffError(f"Magic wrote no netlist {out} (see {log})")
    if re.search(rf"Cell {re.escape(c['name'])} couldn't be read|"
                 rf"No cell {re.escape(c['name'])}|not found", text):
        raise SignoffError(f"Magic could not load {c['name']} from {gds} (see {log})")
    return out


def netgen(layout_sp, schem_sp, top, d):
    common.need_file(common.NETGEN_SETUP, "netgen setup")
    rep = os.path.join(d, "lvs.out")
    if os.path.exists(rep):
        os.remove(rep)
    log = os.path.join(d, "netgen.log")
    rc, text = common.run(["netgen", "-batch", "lvs",
                           f"{os.path.basename(layout_sp)} {top}",
                           f"{os.path.basename(schem_sp)} {top}",
                           common.NETGEN_SETUP, "lvs.out"], cwd=d, log=log)
    if not os.path.isfile(rep):
        raise SignoffError(f"netgen wrote no report {rep} (see {log})")
    with open(rep, errors="replace") as f:
        report = f.read()
    problems = []
    finals = re.findall(r"^Final result:\s*(.*)$", report, re.M)
    if not finals:
        # the final line can be printed on the following line in the log
        m = re.search(r"Final result:\s*\n?(.*)", text)
        finals = [m.group(1)] if m else []
    if not finals or finals[-1].strip().rstrip(".") != "Circuits match uniquely":
        problems.append(f"netgen: {finals[-1].strip() if finals else 'no final result'}")
    if re.search(r"Property errors were found|with property errors", report):
        problems.append("property errors")
    for m in re.finditer(r"^Cell pin lists.*$", report, re.M):
        if "are equivalent" not in m.group(0):
            problems.append(m.group(0).strip())
    if re.search(r"Netlists do not match|Top level cell failed pin matching", report):
        problems.append("netlists do not match")
    return problems, rep


def _one(name, args):
    """Magic extraction + netgen LVS against the CDL; PASS on a unique match."""
    c = common.cell(name)
    cdl_p = args.cdl if getattr(args, "cdl", None) else common.cdl_path(name)
    common.need_file(cdl_p, "CDL")
    sch = cdl.check_cell(cdl_p, name)
    common.gds_path(name)
    d = os.path.join(common.out_dir(name), "lvs")
    os.makedirs(d, exist_ok=True)
    schem = os.path.join(d, f"{c['name']}.schem.spice")
    shutil.copyfile(cdl_p, schem)   # netgen reads SPICE by extension
    lay_sp = extract(name, d)
    lay = [s for s in cdl.parse(lay_sp, models=_AnyModel(), extracted=True)
           if s.name == c["name"]]
    if not lay:
        raise SignoffError(f"extracted netlist {lay_sp} has no .subckt {c['name']}")
    ldev = [x for x in lay[0].devices if x.model not in ("C", "R", "R0")]
    if not ldev and not sch.devices:
        # netgen cannot compare two empty circuits ("Not checked"): then the
        # check is the pins and how they are connected (see nets_of_ports)
        problems, rep = [], lay_sp
        got = nets_of_ports(lay[0])
        want = expected_port_nets(c)
        if got != want:
            problems.append("port connectivity " + _fmt_nets(got) + " != expected "
                            + _fmt_nets(want))
        how = "no devices; pins and their connections " + _fmt_nets(got)
    else:
        problems, rep = netgen(lay_sp, schem, c["name"], d)
        how = f"{len(sch.devices)} devices"
    lp, sp = set(lay[0].ports), set(sch.ports)
    if lp != sp:
        problems.append(f"pins: layout has {' '.join(sorted(lp - sp)) or '-'} "
                        f"extra, lacks {' '.join(sorted(sp - lp)) or '-'}")
    if problems:
        say("lvs", name, f"FAIL ({'; '.join(problems)}; see {rep})")
        return False
    say("lvs", name, f"match ({how}, pins "
        f"{' '.join(sch.ports)})")
    return True


def nets_of_ports(sub):
    """Partition of the ports by the 0-ohm shorts Magic wrote (`short resistor`)."""
    parent = {p: p for p in sub.ports}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            x = parent[x]
        return x
    for d in sub.devices:
        if d.model == "R0":
            a, b = find(d.nets[0]), find(d.nets[1])
            parent[a] = b
    groups = {}
    for p in sub.ports:
        groups.setdefault(find(p), set()).add(p)
    return sorted(tuple(sorted(g)) for g in groups.values())


def expected_port_nets(c):
    """A tap ties the nwell to VPWR and the substrate to VGND; otherwise
    every port of a device-less cell is its own net."""
    ports = common.library.ports(c["name"])
    if c["kind"] == "tap":
        groups = [("VPB", "VPWR"), ("VGND", "VNB")]
        rest = [(p,) for p in ports if p not in ("VPB", "VPWR", "VGND", "VNB")]
        return sorted(groups + rest)
    return sorted((p,) for p in ports)


def _fmt_nets(groups):
    return "{" + " ".join("=".join(g) for g in groups) + "}"


class _AnyModel:
    """Model set that accepts every model name (extracted netlists)."""

    def __contains__(self, m):
        return True


def _args(ap):
    ap.add_argument("--cdl", help="compare against this CDL instead of cells/<short>/<full>.cdl")


def main(argv=None):
    return common.main_frame("lvs", _one, argv, _args)


if __name__ == "__main__":
    sys.exit(main())
