"""LVS damage tests on device sizes and on the .subckt port line (issue #21):
LVS run alone (python3 -m signoff.lvs CELL [--cdl FILE]) on damaged copies
made in tmp must fail, naming the reason, or match where the kit allows it.

  CDL: first nfet w or l * (1 + 1.5 tol)       FAIL, property errors only
  CDL: first nfet w or l * (1 + 0.5 tol)       match (inside the tolerance)
  CDL: first input and first output swapped    FAIL, port list named
       on the .subckt line (devices unchanged)
  GDS: the widest gate (poly over diff)        FAIL, property errors only;
       narrowed by > 1.5 tol of its W (diff    the extraction keeps every
       cut under the poly)                     device but that W

netgen merges parallel fingers and compares their summed w, so a size
damage applies to (CDL) or is sized on (GDS) the whole parallel group.
tol is the kit's netgen tolerance of the device's model, read from
sky130A_setup.tcl (`property ... tolerance {w ..} {l ..}`), so the damage
sizes follow the kit.  netgen's delta is 2|a-b|/(a+b): 1.5 tol -> 1.49 tol.
"Property errors only" (the verdict lists nothing else) also says that
netgen matched the topology; the report must name the changed property.
"""
import math
import os
import re
import shutil
from collections import Counter

import klayout.db as kdb
import pytest

from cells import library
from signoff import cdl, lvs
from tests import damage as D

# inv_2: parallel fingers (netgen adds their w); dff_1: minimum-W nfets
CELLS = ["inv_1", "nand2_1", "inv_2", "dff_1"]
# the kit's own file, not signoff's choice of it (common.NETGEN_SETUP)
KIT_SETUP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A", "libs.tech", "netgen", "sky130A_setup.tcl")


def kit_tolerance(model):
    """{prop: tol} of `model` from the kit's netgen setup: the tolerance
    line of the `set devices {}` block that lists the model."""
    with open(KIT_SETUP) as f:
        blocks = f.read().split("set devices {}")[1:]
    for b in blocks:
        if re.search(rf"^\s*lappend devices\b.*(?<!\w){re.escape(model)}(?!\w)", b, re.M):
            m = re.search(r"tolerance((?:\s*\{\w+\s+[\d.eE+-]+\})+)", b)
            assert m, f"{KIT_SETUP}: no tolerance for {model}"
            return {k: float(v) for k, v in re.findall(r"\{(\w+)\s+([\d.eE+-]+)\}", m.group(1))}
    raise AssertionError(f"{KIT_SETUP}: {model} not listed")


def good_cdl(short):
    return os.path.join(D.ROOT, "cells", short, f"sky130_cl7__{short}.cdl")


def par_key(model, nets, l):
    """netgen's parallel class of a MOS (kit setup: permute 1 3, parallel
    {l critical} {w add}): devices with one key are merged, their w added."""
    d, g, s, b = nets
    return model, g, b, frozenset((d, s)), float(l)


def first_nfet_group(short):
    """The first nfet of the CDL and every device merged with it by netgen:
    a size damage on one finger alone would be shared out over the group."""
    devs = cdl.check_cell(good_cdl(short), short).devices
    first = next(d for d in devs if "nfet" in d.model)
    key = par_key(first.model, first.nets, first.params["l"])
    return [d for d in devs if par_key(d.model, d.nets, d.params["l"]) == key]


def scaled(v, f):
    """SPICE number v times f (a unit suffix kept)."""
    num, unit = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", v).groups()
    return f"{float(num) * f:.6g}{unit}"


def write_cdl(tmp_path, short, edit):
    """A copy of the cell's CDL with edit(lines) applied; returns its path."""
    with open(good_cdl(short)) as f:
        lines = f.read().splitlines()
    edit(lines)
    p = tmp_path / f"sky130_cl7__{short}.damaged.cdl"
    p.write_text("\n".join(lines) + "\n")
    return p


def run_lvs(root, short, cdl_p=None):
    """LVS alone: (rc, output, problems of the FAIL verdict or None)."""
    r = D.run(root, "signoff.lvs", short, *(["--cdl", str(cdl_p)] if cdl_p else []))
    out = r.stdout + r.stderr
    m = re.search(r"\] \S+ FAIL \((.*); see \S+\)$", r.stdout, re.M)
    return r.returncode, out, m.group(1).split("; ") if m else None


def report(root, short):
    with open(os.path.join(root, "build", "signoff", f"sky130_cl7__{short}", "lvs",
                           "lvs.out")) as f:
        return f.read()


def good_root(tmp_path, short):
    root = D.scratch(tmp_path, short)
    rc, out, _ = run_lvs(root, short)
    assert rc == 0 and "] sky130_cl7__" in out and " match (" in out, \
        "LVS fails on the good copy:\n" + out
    return root


# ------------------------------------------------------------ CDL device size
SIZE = [("w", 1.5), ("l", 1.5), ("w", 0.5), ("l", 0.5)]   # (property, x tolerance)


@pytest.mark.parametrize("short", CELLS)
@pytest.mark.parametrize("prop,k", SIZE)
def test_cdl_size_vs_kit_tolerance(tmp_path, short, prop, k):
    """w or l of the first nfet (and of the fingers merged with it) scaled by
    1 + k*tol: past the tolerance LVS fails on property errors alone (the
    report naming the property), inside it LVS matches."""
    group = first_nfet_group(short)
    tol = kit_tolerance(group[0].model)[prop]

    def edit(lines):
        for dev in group:
            i = dev.line - 1
            while True:   # the logical line: its first line and + continuations
                lines[i], n = re.subn(rf"(?<=\s){prop}=(\S+)", lambda m: f"{prop}="
                                      + scaled(m.group(1), 1 + k * tol), lines[i], flags=re.I)
                i += 1
                if n or i == len(lines) or not lines[i].lstrip().startswith("+"):
                    break
            assert n == 1, f"{dev.name}: no {prop}="
    what = f"{'+'.join(d.name for d in group)} {prop} x {1 + k * tol:.6g}"
    root = good_root(tmp_path, short)
    rc, out, problems = run_lvs(root, short, write_cdl(tmp_path, short, edit))
    if k < 1:
        assert rc == 0 and " match (" in out, f"{what} fails LVS:\n" + out
    else:
        assert rc != 0 and problems == ["property errors"], \
            f"{what}: not a property-error FAIL:\n" + out
        assert re.search(rf"^\s*{prop} circuit1: \S+\s+circuit2: \S+", report(root, short),
                         re.M), f"report does not name {prop}"


# ------------------------------------------------------------ .subckt port line
@pytest.mark.parametrize("short", CELLS)
def test_subckt_ports_swapped(tmp_path, short):
    """Two ports exchanged on the .subckt line only: the first input and the
    first output (a cell without them: its first two ports)."""
    c = library.get(short)
    order = c["inputs"][:1] + list(c["outputs"])[:1] + library.ports(short)
    a, b = list(dict.fromkeys(order))[:2]

    def edit(lines):
        i = next(j for j, s in enumerate(lines) if s.lower().startswith(".subckt"))
        t = lines[i].split()
        ia, ib = t.index(a), t.index(b)
        t[ia], t[ib] = b, a
        lines[i] = " ".join(t)
    root = good_root(tmp_path, short)
    p = write_cdl(tmp_path, short, edit)
    rc, out, _ = run_lvs(root, short, p)
    assert rc != 0 and "FAIL" in out, "swapped .subckt ports pass LVS:\n" + out
    assert re.search(rf"{re.escape(str(p))}: .subckt \S+ ports .* != ", out), \
        "FAIL does not name the port list:\n" + out


# ------------------------------------------------------------ layout gate width
def narrow_gate(tol, w_cmp=None):
    """Cut a strip off a gate (poly over diff) at its W end, under the poly:
    W shrinks by > 1.5 tol of w_cmp (default W; 5 nm grid), L and every
    connection stay.  The widest gate (then lowest, leftmost): a minimum-W
    nfet under areaid.sc would turn into Magic's special_nfet_01v8, another
    device.  Returns (W, delta) in um."""
    def fn(ly, top):
        diff, poly = D.region(ly, top, D.T.DIFF), D.region(ly, top, D.T.POLY)
        sd = (diff - poly).merged()
        gates = []
        for g in (diff & poly).merged().each():
            b = g.bbox()
            # source/drain left of the gate: L runs along x, W along y
            left = kdb.Region(kdb.Box(b.left - 1, b.bottom, b.left, b.top))
            along_y = not (sd & left).is_empty()
            gates.append((-(b.height() if along_y else b.width()), b.bottom, b.left, along_y, b))
        if not gates:
            raise D.NoPlace(f"{top.name}: no gate")
        w, _, _, w_along_y, b = min(gates, key=lambda t: t[:3])
        w = -w
        delta = math.ceil(1.5 * tol * (w_cmp * D.UM if w_cmp else w) / 5) * 5
        if delta >= w // 2:
            raise D.NoPlace(f"{top.name}: gate W {w} nm too narrow for a {delta} nm cut")
        strip = kdb.Box(b.left, b.top - delta, b.right, b.top) if w_along_y \
            else kdb.Box(b.right - delta, b.bottom, b.right, b.top)
        lay = D.layer(ly, D.T.DIFF)
        new = kdb.Region(top.shapes(lay)) - kdb.Region(strip)
        top.shapes(lay).clear()
        top.shapes(lay).insert(new)
        return w / D.UM, delta / D.UM
    return fn


def extracted(root, short):
    """(model, nets, w, l) of the devices of the last LVS extraction."""
    p = os.path.join(root, "build", "signoff", f"sky130_cl7__{short}", "lvs",
                     f"sky130_cl7__{short}.lvs.spice")
    sub = cdl.parse(p, models=lvs._AnyModel(), extracted=True)[0]
    return [(d.model, tuple(d.nets), *(round(float(d.params[k]), 4) for k in "wl"))
            for d in sub.devices if d.model not in ("C", "R", "R0")]


@pytest.mark.parametrize("short", CELLS)
def test_layout_gate_narrowed(tmp_path, short):
    """One gate of a GDS copy narrowed past the tolerance of the W netgen
    compares: the extraction differs from the good one in that device's W
    alone, netgen matches the topology and LVS fails on property errors.
    A finger of a parallel group (netgen adds their W) is first found by a
    cut sized on its own W, then cut again on the group's W."""
    devs = cdl.check_cell(good_cdl(short), short).devices
    tol = max(kit_tolerance(d.model)["w"] for d in devs)   # the cut's model is found below
    root = good_root(tmp_path, short)
    before = extracted(root, short)
    gds = os.path.join(root, "build", "gds", f"sky130_cl7__{short}.gds")
    shutil.copy(gds, tmp_path / "good.gds")
    w_cmp = None
    for _ in range(2):
        shutil.copy(tmp_path / "good.gds", gds)
        w, delta = D.edit(root, short, narrow_gate(tol, w_cmp))
        rc, out, problems = run_lvs(root, short)
        after = extracted(root, short)
        gone, new = Counter(before) - Counter(after), Counter(after) - Counter(before)
        assert len(after) == len(before) and len(gone) == 1, (before, after)
        (m, nets, w0, l0), = gone
        assert w0 == round(w, 4) and new == Counter([(m, nets, round(w0 - delta, 4), l0)]), \
            (gone, new)
        w_cmp = sum(d[2] for d in before if par_key(*d[:2], d[3]) == par_key(m, nets, l0))
        if 2 * delta / (2 * w_cmp - delta) > kit_tolerance(m)["w"]:
            break
    else:
        raise AssertionError(f"gate cut {delta} um: not past the {m} tolerance of W {w_cmp}")
    assert rc != 0 and problems == ["property errors"], \
        f"gate W {w} -> {w - delta} (of {w_cmp}): not a property-error FAIL:\n" + out
    assert re.search(r"^\s*w circuit1: \S+\s+circuit2: \S+", report(root, short), re.M), \
        "report does not name w"
