"""sky130_cl7__detffp_1: single-latch pulsed DETFF (33 devices), 29 sites.

    python3 cells/detffp_1/layout.py OUT.gds   (in: nothing; out: the cell GDS)

Five diffusion strips, every n/p pair on one gate column, diffusion licons
at the OUTER edge of their diffusion so the band between the diffusions keeps
three li1 rows y 0.85 / 1.19 (poly pads) / 1.53 (c = contact column):

  A  c CLKB [CLK] c rails [CLKB] c CLK1                            I1, I2
  B  c CLK1B [CLK1] c rails [CLK1B] (n a1|p N1) [CLK] (n N1|p VDD)   I3, NAND
       [CLK1B, p] (p op) [CLK, p] (n om|p P) [CLK] (n GND|p op') [CLK1B]
       (n om|p VDD) [N1] (n P|p P) [N1, p] (p VDD)                  OAI21, pull-up doubled
  C  c rails [P] c PB                                               pulse inverter
  K  c(n D|p VDD) [P] c(n X) [XB] c(p X) [PB] c(n GND|p D)          TG D->X, clocked keeper
  S  c XB [X] c rails [XB] c Q [XB] c rails                         forward inverter, output x2
  then the D pin column on the last vertical track.

"[g, p]" gates cross only the p diffusion (the n diffusion stops 0.295 short).
Long channels (L_I2N .. L_I3P, window widths, see the CDL) are a wider poly
over that diffusion, from 0.13 past its outer edge to the poly pad row (no
notch); their contacts sit cgap() from the gate centre.  The N1 gates of the
OAI pull-up are joined by a poly bar under the P column, pad at q6; the two
XB gates of the output inverter likewise under the Q column.

met1 lines (y centre):
  0.51  N1 (B n c3 -> N1 pad)        | P (X_P -> K P pad)
  0.85  CLK (pin -> B CLK pads)      | XB (S XB pad -> K XB pad)
  1.19  X (X crossing column -> S X pad)
  1.53  CLK1B (g1 -> g4 pad)         | PB (C -> K PB pad)
  1.87  N1 (B p c2 -> N1 pad)        | D (pin -> K p D -> D crossing column)
li1 rows: CLK1B 0.85 + 1.53 from B c0 (gA pad joins them, row 1.53 on to g1);
om 0.85 (q2 - q4); P 1.53 (q2 -> q5), 0.85 (q5 -> X_P); D 0.85 (X_DC -> K k0);
X 0.85 (n) + 1.53 (p) from K into X_X; XB 0.85 + 1.53 to its pad in S; CLKB,
CLK1 and P (to the C pad) on the 1.19 row.  Internal nodes X XB P PB carry li1
labels (no pin shapes).
"""
import os, sys
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "layout"))
from draw import Cell, main, T, EDGE_LICON, EDGE_LI, mcon_pad, poly_pad  # noqa: E402

H = T.LICON_1 / 2          # 0.085
EXT = 0.145                # diffusion past an end contact's centre
Y = T.GATE_CONTACT_Y       # 1.19
M1W = T.M1_1 / 2
NLI, PLI = EDGE_LI["n"], EDGE_LI["p"]
R85 = (0.765, 0.935)       # li1 rows between the diffusions (y ranges)
R153 = (1.445, 1.615)
ROW = (Y - H, Y + H)       # 1.105 .. 1.275
PAD_LO, PAD_HI = Y - H - T.LICON_8A, Y + H + T.LICON_8A   # poly pad y range

# ---- x positions --------------------------------------------------------------
# Long channels (window widths, see the CDL): L of I2 n / I2 p / I3 n / I3 p.
L_I2N, L_I2P, L_I3N, L_I3P = 0.25, 0.20, 0.20, 0.25


def cgap(*ls):
    """Gate centre to diffusion-contact centre for the longest of ls
    (licon.11 0.055 from the gate), on the 0.005 grid."""
    return max(0.25, round((max(ls) / 2 + 0.055 + H) / 0.005 + 0.4999) * 0.005)


PIN_CLK = 0.25
_g2 = 0.60 + 0.50 + cgap(L_I2N, L_I2P)
A = dict(c0=0.60, g1=0.85, c1=1.10, g2=_g2, c2=_g2 + cgap(L_I2N, L_I2P))
A["pad2"] = A["c2"] - 0.34                   # I2 pad: 0.17 of li1 to the CLK1 column
_b0 = A["c2"] + 2 * EXT + T.DIFF_3
_bg = _b0 + cgap(L_I3N, L_I3P)
_b1 = _bg + cgap(L_I3N, L_I3P)
B = dict(c0=_b0, g0=_bg, c1=_b1)
# I3 + NAND (c0..c3), then the OAI21 with its pull-up doubled (q0 = c3 .. q6)
for k, dx in (("gA", 0.25), ("c2", 0.50), ("gB", 0.75), ("c3", 1.00),
              ("g1", 1.30), ("q1", 1.55), ("g2", 1.80), ("q2", 2.10), ("g3", 2.35),
              ("q3", 2.60), ("g4", 2.85), ("q4", 3.10), ("g5", 3.35), ("q5", 3.60),
              ("g6", 3.90), ("q6", 4.15)):
    B[k] = round(_b1 + dx, 3)
X_P = round(B["q6"] + 0.45, 3)                # P crossing column
_c0 = round(X_P + 0.23, 3)
C = dict(c0=_c0, g=_c0 + 0.25, c1=_c0 + 0.50)   # pulse inverter, P pad on c0
X_DC = round(C["c1"] + 0.40, 3)                # D crossing column (left of K)
_k0 = round(X_DC + 0.34, 3)
K = {k: round(_k0 + dx, 3) for k, dx in (("k0", 0), ("gP", 0.25), ("k1", 0.50), ("gXB", 0.75),
                                         ("k2", 1.00), ("gPB", 1.25), ("k3", 1.50))}
X_X = round(K["k3"] + 0.28, 3)                # X crossing column
_s0 = round(max(K["k3"] + 2 * EXT + T.DIFF_3, X_X + 0.34), 3)
S = dict(c0=_s0, gX=_s0 + 0.25, c1=_s0 + 0.50, padXB=_s0 + 0.73, gXB=_s0 + 0.79,
         c2=_s0 + 1.07, gXB2=_s0 + 1.35, c3=_s0 + 1.60)
S = {k: round(v, 3) for k, v in S.items()}
_t = int((S["c3"] + 0.22 - T.TRACK_X0) / T.SITE_W + 0.9999)
X_D = round(T.TRACK_X0 + _t * T.SITE_W, 3)   # D pin column on a vertical track
SITES = _t + 1

# met1 lines
M51, M85, M119, M153, M187 = 0.51, 0.85, 1.19, 1.53, 1.87


# ---- helpers --------------------------------------------------------------------
def m1h(c, y, x0, x1):
    """Horizontal met1 line whose ends pass x0, x1 by half its width."""
    c.rect(T.MET1, x0 - M1W, y - M1W, x1 + M1W, y + M1W)


def m1v(c, x, y0, y1):
    c.rect(T.MET1, x - M1W, y0 - M1W, x + M1W, y1 + M1W)


def mc(c, x, y, wide_x=True):
    """mcon with met1 0.06 past it in x and 0.03 in y (wide_x) or the reverse."""
    if wide_x:
        mcon_pad(c, x, y, 0.06, 0.03)
    else:
        mcon_pad(c, x, y, 0.03, 0.06)


def strap(c, x, side, rail=False, to=None):
    """Edge licon at x on side n/p with its li1 strap; rail=True runs it to
    the rail; to=y runs a vertical li1 from the strap to y (a li1 row)."""
    y0, y1 = EDGE_LICON[side]
    c.rect(T.LICON, x - H, y0, x + H, y1)
    s0, s1 = EDGE_LI[side]
    if rail:
        s0, s1 = (0, s1) if side == "n" else (s0, c.h)
    if to is not None:
        s0, s1 = min(s0, to), max(s1, to)
    c.li(x - H, s0, x + H, s1)


def column(c, x):
    """Both edge licons at x joined by a full-height li1 column."""
    strap(c, x, "n", to=PLI[1])
    strap(c, x, "p")


def rails(c, x):
    strap(c, x, "n", rail=True)
    strap(c, x, "p", rail=True)


def vli(c, x, y0, y1):
    c.li(x - H, y0, x + H, y1)


def hli(c, rowy, x0, x1):
    c.li(x0, rowy[0], x1, rowy[1])


def pad_x(c, x, gate=None):
    """Poly pad at (x, 1.19), li1 0.08 past the licon in x (leaves rows 0.85
    and 1.53 free); poly filled to the gate if the pad is off it."""
    poly_pad(c, x, Y)
    if gate is not None and abs(gate - x) > 1e-6:
        a, b = sorted((x, gate))
        c.rect(T.POLY, a, PAD_LO, b, PAD_HI)
    c.li(x - H - T.LI_5, ROW[0], x + H + T.LI_5, ROW[1])


def pad_y(c, x, gate=None, y0=Y - H - T.LI_5, y1=Y + H + T.LI_5):
    """Poly pad at (x, 1.19), li1 0.08 past the licon in y (0.17 wide)."""
    poly_pad(c, x, Y)
    if gate is not None and abs(gate - x) > 1e-6:
        a, b = sorted((x, gate))
        c.rect(T.POLY, a, PAD_LO, b, PAD_HI)
    c.li(x - H, y0, x + H, y1)


def diff(c, x0, x1, wn, wp):
    """n and p diffusion from x0 to x1."""
    c.ndiff(x0, x1, wn)
    c.pdiff(x0, x1, wp)


def long_gate(c, x, ln, lp):
    """Gate at x with channel ln over the n and lp over the p diffusion: a
    0.15 stripe, widened over a diffusion with a longer channel from 0.13
    past its outer edge to the poly pad row (no notch at the pad)."""
    c.gate_np(x, 0, 0)
    if ln > T.POLY_1A:
        c.rect(T.POLY, x - ln / 2, T.NDIFF_Y0 - T.POLY_8, x + ln / 2, PAD_HI)
    if lp > T.POLY_1A:
        c.rect(T.POLY, x - lp / 2, PAD_LO, x + lp / 2, T.PDIFF_Y1 + T.POLY_8)


def build():
    c = Cell("detffp_1", SITES)
    c.frame()

    # ---- A: I1 (CLK -> CLKB), I2 (CLKB -> CLK1, long channels) ---------------
    diff(c, A["c0"] - EXT, A["c2"] + EXT, 0.42, 0.55)
    c.gate_np(A["g1"], 0.42, 0.55)
    long_gate(c, A["g2"], L_I2N, L_I2P)
    # CLK pin: poly pad at the left, bar to the I1 gate, li1 strip on x=0.23
    poly_pad(c, PIN_CLK, Y)
    c.rect(T.POLY, PIN_CLK, Y - 0.075, A["g1"], Y + 0.075)
    c.li(0.145, R85[0], PIN_CLK + H, R153[1])
    c.pin("CLK", 0.23, Y)
    mc(c, 0.23, M85, wide_x=False)
    m1h(c, M85, 0.23, B["g3"])                  # CLK -> B CLK pads
    column(c, A["c0"])                          # CLKB
    hli(c, ROW, A["c0"] - H, A["pad2"])         # CLKB -> I2 pad
    pad_y(c, A["pad2"])
    rails(c, A["c1"])
    column(c, A["c2"])                          # CLK1
    hli(c, ROW, A["c2"] - H, B["g0"])           # CLK1 -> I3 pad

    # ---- B: I3, NAND(CLK, CLK1B) -> N1, OAI21 -> P --------------------------
    #   n: CLK1B [CLK1] GND [CLK1B] a1 [CLK] N1        om [CLK] GND [CLK1B] om [N1] P
    #   p: CLK1B [CLK1] VDD [CLK1B] N1 [CLK] VDD [CLK1B] op [CLK] P [CLK] op' [CLK1B] VDD [N1] P [N1] VDD
    c.ndiff(B["c0"] - EXT, B["c3"] + EXT, 0.42)
    c.ndiff(B["q2"] - EXT, B["q5"] + EXT, 0.42)
    c.pdiff(B["c0"] - EXT, B["q6"] + EXT, 0.59)
    for g in ("gA", "gB", "g1", "g2", "g3", "g4", "g5", "g6"):
        c.gate_np(B[g], 0.42, 0.59)
    long_gate(c, B["g0"], L_I3N, L_I3P)
    pad_x(c, B["g0"])                           # CLK1 pad
    # CLK1B: n and p to rows 0.85 / 1.53, joined by the gA pad; row 1.53 on to
    # the g1 pad, met1 1.53 from there to the g4 pad
    strap(c, B["c0"], "n", to=R85[1])
    strap(c, B["c0"], "p", to=R153[0])
    hli(c, R85, B["c0"] - H, B["gA"] + H)
    hli(c, R153, B["c0"] - H, B["g1"] + H)
    pad_y(c, B["gA"], y0=R85[0], y1=R153[1])
    pad_x(c, B["g1"])
    vli(c, B["g1"], ROW[0], R153[1])
    mc(c, B["g1"], M153)
    m1h(c, M153, B["g1"], B["g4"])
    pad_x(c, B["g4"])
    mc(c, B["g4"], Y)
    m1v(c, B["g4"], Y, M153)
    rails(c, B["c1"])
    # N1: p at c2, n at c3 -> met1 1.87 / 0.51 -> pad of g5/g6 at q6 (poly bar
    # from g5 to g6 under the P column q5)
    strap(c, B["c2"], "p")
    mc(c, B["c2"], M187)
    strap(c, B["c3"], "n")
    mc(c, B["c3"], 0.50)
    strap(c, B["c3"], "p", rail=True)           # VDD (q0)
    m1h(c, M187, B["c2"], B["q6"])
    m1h(c, M51, B["c3"], B["q6"])
    m1v(c, B["q6"], M51, M187)
    c.rect(T.POLY, B["g5"], Y - 0.075, B["g6"], Y + 0.075)
    pad_x(c, B["q6"], B["g6"])
    mc(c, B["q6"], Y)
    # CLK pads (met1 0.85 drops)
    for g in ("gB", "g2", "g3"):
        pad_x(c, B[g])
        mc(c, B[g], Y)
        m1v(c, B[g], M85, Y)
    # om: n q2 and q4 on row 0.85; GND at q3; VDD p at q4 and q6
    strap(c, B["q2"], "n", to=R85[1])
    strap(c, B["q4"], "n", to=R85[1])
    hli(c, R85, B["q2"] - H, B["q4"] + H)
    strap(c, B["q3"], "n", rail=True)
    strap(c, B["q4"], "p", rail=True)
    strap(c, B["q6"], "p", rail=True)
    # P: p q2 -> row 1.53 -> column q5 (n and p); row 0.85 -> crossing column X_P
    strap(c, B["q2"], "p", to=R153[0])
    hli(c, R153, B["q2"] - H, B["q5"] + H)
    column(c, B["q5"])
    hli(c, R85, B["q5"] - H, X_P + H)
    vli(c, X_P, R85[0], ROW[1])
    c.label(T.LI1_LABEL, "P", X_P, Y)
    mc(c, X_P, M85)
    m1v(c, X_P, M51, M85)
    m1h(c, M51, X_P, K["gP"])                   # P -> K P pad

    # ---- C: pulse inverter P -> PB (0.62 / 0.59) --------------------------------
    diff(c, C["c0"] - EXT, C["c1"] + EXT, 0.62, 0.59)
    c.gate_np(C["g"], 0.62, 0.59)
    rails(c, C["c0"])
    hli(c, ROW, X_P - H, C["c0"])
    pad_x(c, C["c0"], C["g"])
    column(c, C["c1"])                          # PB
    c.label(T.LI1_LABEL, "PB", C["c1"], Y)
    mc(c, C["c1"], M153)
    m1h(c, M153, C["c1"], K["gPB"])             # PB -> K PB pad

    # ---- D crossing column: D n (K k0, row 0.85) <- met1 1.87 ------------------
    vli(c, X_DC, R85[0], M187 + H)
    mc(c, X_DC, M187)
    m1h(c, M187, X_DC, X_D)                     # D: pin -> K k3 p -> X_DC

    # ---- K: TG D -> X (n P 0.62 / p PB) and clocked keeper XB -> X -------------
    #   n: D [P] X [XB] kn [PB] GND      p: VDD [P] kp [XB] X [PB] D
    c.ndiff(K["k0"] - EXT, K["k3"] + EXT, 0.42)
    c.ndiff(K["k0"] - EXT, K["gP"] + 0.075 + T.POLY_7, 0.62)
    c.pdiff(K["k0"] - EXT, K["k3"] + EXT, 0.55)
    for g in ("gP", "gXB", "gPB"):
        c.gate_np(K[g], 0.42, 0.55)
    strap(c, K["k0"], "n", to=R85[1])           # D (n) -> row 0.85 -> X_DC
    hli(c, R85, X_DC - H, K["k0"] + H)
    strap(c, K["k0"], "p", rail=True)           # VDD
    strap(c, K["k1"], "n", to=R85[1])           # X (n)
    strap(c, K["k2"], "p", to=R153[0])          # X (p)
    strap(c, K["k3"], "n", rail=True)           # GND
    strap(c, K["k3"], "p")                      # D (p)
    mc(c, K["k3"], M187)
    pad_x(c, K["gP"])                           # P: drop from the 0.51 line
    mc(c, K["gP"], Y)
    m1v(c, K["gP"], M51, Y)
    pad_x(c, K["gXB"])                          # XB: drop from the 0.85 line
    mc(c, K["gXB"], Y)
    m1v(c, K["gXB"], M85, Y)
    pad_x(c, K["gPB"])                          # PB: drop from the 1.53 line
    mc(c, K["gPB"], Y)
    m1v(c, K["gPB"], Y, M153)

    # ---- X crossing column ---------------------------------------------------
    vli(c, X_X, R85[0], R153[1])
    mc(c, X_X, Y)
    c.label(T.LI1_LABEL, "X", X_X, Y)
    hli(c, R85, K["k1"] - H, X_X + H)           # X n (k1)
    hli(c, R153, K["k2"] - H, X_X + H)          # X p (k2)
    m1h(c, M119, X_X, S["gX"])                  # X -> S X pad

    # ---- S: forward inverter X -> XB, output inverter XB -> Q (two fingers) -----
    diff(c, S["c0"] - EXT, S["c3"] + EXT, 0.42, 0.59)
    for g in ("gX", "gXB", "gXB2"):
        c.gate_np(S[g], 0.42, 0.59)
    strap(c, S["c0"], "n", to=R85[1])           # XB n -> row 0.85
    strap(c, S["c0"], "p", to=R153[0])          # XB p -> row 1.53
    hli(c, R85, S["c0"] - H, S["padXB"] + H)
    hli(c, R153, S["c0"] - H, S["padXB"] + H)
    pad_y(c, S["padXB"], S["gXB"], y0=R85[0], y1=R153[1])
    c.rect(T.POLY, S["gXB"], Y - 0.075, S["gXB2"], Y + 0.075)   # XB bar under the Q column
    c.label(T.LI1_LABEL, "XB", S["c0"], R85[0] + H)
    mc(c, S["padXB"], M85)
    m1h(c, M85, K["gXB"], S["padXB"])           # XB -> K XB pad
    pad_x(c, S["gX"])                           # X pad
    mc(c, S["gX"], Y)
    rails(c, S["c1"])
    column(c, S["c2"])                          # Q
    c.pin("Q", S["c2"], Y)
    rails(c, S["c3"])

    # ---- D pin column ----------------------------------------------------------
    vli(c, X_D, R85[0], R153[1])
    mc(c, X_D, M153, wide_x=False)
    c.rect(T.MET1, X_D - 0.115, M153 - 0.145, X_D + 0.115, M187 + M1W)
    c.pin("D", X_D, M85)
    return c


if __name__ == "__main__":
    main(build)
