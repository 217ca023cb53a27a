"""Stimulus waveforms and bench instances (paper Fig. 6 bench).

Conventions
-----------
* A bench is built around "triggering edges": the times (at the ideal
  sources) of the clock edges the flop samples at.  A DETFF (edge "both")
  samples at both edges, so its clock period is two edge gaps; a
  rising-edge flop samples at rising edges only, its clock period is one gap
  (so at the same data rate the edge-triggered flop runs at 2f, the DETFF
  at f), and its clock is 50% duty.
* D and CLK are each driven by an inverter (ID, IC = sky130_cl7__inv_1,
  R+C netlist) from an ideal PWL source; the ideal sources carry the
  inverse of the wanted pin waveform.  Measured clock edges are the 50%
  crossings at the flop's CLK pin (IC output).
* bits[k] is the value the flop must sample at edges[k].  D changes to
  bits[k] half-way between edges[k-1] and edges[k].
* A glitch (optional, one per triggering edge) is a full-swing pulse of the
  ideal data source to the opposite value, centred a quarter gap before
  each triggering edge (i.e. after D's own change, well before the edge),
  flat for `glitch_w` plus the source ramps.
"""
import re

from study.spice import fmt


def ramp(pts, tc, new, t_edge):
    """Append a transition centred at tc to level `new` (0/1)."""
    old = pts[-1][1]
    if new == old:
        return
    pts.append((tc - t_edge / 2, old))
    pts.append((tc + t_edge / 2, new))


def clock(edges, edge_kind, t_edge):
    """CLK-pin logic waveform [(t, 0/1)] for the triggering edges."""
    pts = [(0.0, 0)]
    if edge_kind == "both":
        lvl = 0
        for te in edges:
            lvl = 1 - lvl
            ramp(pts, te, lvl, t_edge)
    else:
        for k, te in enumerate(edges):
            gap = (edges[k + 1] - te) if k + 1 < len(edges) else (te - edges[k - 1])
            ramp(pts, te, 1, t_edge)
            ramp(pts, te + gap / 2, 0, t_edge)
    return pts


def data(edges, bits, t_edge, glitch_w=None, change_at=0.5):
    """D-pin logic waveform: bits[k] set `change_at` of the gap before edges[k]
    (0.5 = half-way); with glitch_w a glitch before every triggering edge."""
    pts = [(0.0, bits[0])]
    for k, te in enumerate(edges):
        gap = te - edges[k - 1] if k else (edges[1] - edges[0])
        if k:
            ramp(pts, te - change_at * gap, bits[k], t_edge)
        if glitch_w:
            c = te - gap / 4
            ramp(pts, c - glitch_w / 2, 1 - bits[k], t_edge)
            ramp(pts, c + glitch_w / 2, bits[k], t_edge)
    return pts


def data_after(edges, bits, t_edge, delay):
    """D-pin waveform that takes bits[k+1] `delay` after edges[k] (retention test:
    D is already the next bit during the whole hold time)."""
    pts = [(0.0, bits[0])]
    for k, te in enumerate(edges[:-1]):
        ramp(pts, te + delay, bits[k + 1], t_edge)
    return pts


def pwl(pts, vdd, invert=False):
    out = []
    last = -1.0
    for t, v in pts:
        if t <= last:
            t = last + 1e-13
        last = t
        out.append(f"{fmt(t)} {fmt((1 - v if invert else v) * vdd)}")
    return "PWL(" + " ".join(out) + ")"


class Bench:
    """Lines and saved vectors of one deck holding many independent benches."""

    def __init__(self, flop, inv_path, vdd):
        self.flop = flop
        self.vdd = vdd
        self.lines = []
        self.vectors = []
        self.inv_ports = _ports(inv_path, "sky130_cl7__inv_1")

    def supply(self, node):
        self.lines.append(f"V{node} {node} 0 DC {fmt(self.vdd)}")

    def source(self, node, pts, invert):
        self.lines.append(f"V{node} {node} 0 {pwl(pts, self.vdd, invert)}")

    def inv(self, name, a, y, vdd_node):
        m = {"A": a, "Y": y, "VPWR": vdd_node, "VPB": vdd_node, "VGND": "0", "VNB": "0"}
        self.lines.append(f"X{name} {' '.join(m[p] for p in self.inv_ports)} sky130_cl7__inv_1")

    def ff(self, name, d, clk, q, vdd_node):
        m = {"D": d, "CLK": clk, "Q": q, "VPWR": vdd_node, "VPB": vdd_node,
             "VGND": "0", "VNB": "0"}
        self.lines.append(f"X{name} {' '.join(m[p] for p in self.flop['ports'])} "
                          f"{self.flop['subckt']}")

    def cap(self, node, c):
        if c > 0:
            self.lines.append(f"C{node} {node} 0 {fmt(c)}")

    def save(self, *vecs):
        for v in vecs:
            if v not in self.vectors:
                self.vectors.append(v)

    def node_vec(self, inst, node):
        return f"v(x{inst}.{node.lower()})"


def _ports(path, top):
    with open(path, errors="replace") as f:
        text = re.sub(r"\n\+", " ", f.read())
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\s+(.*)$", text, re.M | re.I)
    return [p for p in m.group(1).split() if "=" not in p]


def driven_flop(b, tag, clk_pts, d_pts, load, d_node=None):
    """Paper Fig. 6: ideal sources -> IC/ID inverters -> flop -> load on Q, with
    separate supplies for flop (vff), ID (vid) and IC (vic).  Returns node names."""
    n = dict(ci=f"{tag}_ci", clk=f"{tag}_clk", di=f"{tag}_di", d=f"{tag}_d",
             q=f"{tag}_q", vff=f"{tag}_vff", vid=f"{tag}_vid", vic=f"{tag}_vic",
             ff=f"{tag}ff")
    for s in ("vff", "vid", "vic"):
        b.supply(n[s])
    b.source(n["ci"], clk_pts, invert=True)
    b.source(n["di"], d_pts, invert=True)
    b.inv(f"{tag}ic", n["ci"], n["clk"], n["vic"])
    b.inv(f"{tag}id", n["di"], n["d"], n["vid"])
    b.ff(n["ff"], n["d"], n["clk"], n["q"], n["vff"])
    b.cap(n["q"], load)
    return n
