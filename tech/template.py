"""sky130_cl7 row template and the SKY130 rules it is built from.

Every number is in micrometres and is named after the rule or template
decision it comes from.  All cell generators, checks and view writers read
the template from here and nowhere else.
"""

# ---- GDS layers (layer, datatype), the kit's names -------------------------
NWELL = (64, 20)
NWELL_PIN = (64, 16)
NWELL_LABEL = (64, 5)
SUB_PIN = (122, 16)
SUB_LABEL = (64, 59)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
HVTP = (78, 44)
LI1 = (67, 20)
LI1_LABEL = (67, 5)
LI1_PIN = (67, 16)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
AREAID_SC = (81, 4)
PR_BOUNDARY = (235, 4)

# ---- template ---------------------------------------------------------------
LIB = "sky130_cl7"
ROW_H = 2.38              # 7 met1 tracks of 0.34
SITE_W = 0.46             # met1 / li1 vertical track pitch
TRACK_Y = 0.34            # met1 horizontal track pitch
TRACK_Y0 = 0.17           # first horizontal track (under the VGND rail)
TRACK_X0 = 0.23           # first vertical track
RAIL_W = 0.48             # met1 VPWR/VGND rails, centred on the row edges
LI_RAIL_W = 0.17          # li1 rails under them (centred on the row edges)
# signal met1 tracks clear of the rails (m1.2 = 0.14 from the rail edge)
SIGNAL_TRACKS_Y = [round(TRACK_Y0 + k * TRACK_Y, 3) for k in range(7)
                   if TRACK_Y0 + k * TRACK_Y - 0.07 >= RAIL_W / 2 + 0.14
                   and TRACK_Y0 + k * TRACK_Y + 0.07 <= ROW_H - RAIL_W / 2 - 0.14]

# vertical budget (see reports/template.md)
NDIFF_Y0 = 0.29           # bottom of every nMOS diffusion
PDIFF_Y1 = 2.105          # top of every pMOS diffusion (li1 0.17 below the rail)
NDIFF_YMAX = 0.915        # nMOS diffusion may grow up to here
PDIFF_YMIN = 1.51         # licon.9 (0.11 to psdm) + psdm.5a (0.125)
WN_MAX = round(NDIFF_YMAX - NDIFF_Y0, 3)   # 0.625
WP_MAX = round(PDIFF_Y1 - PDIFF_YMIN, 3)   # 0.595
GATE_CONTACT_Y = 1.19     # centre of the poly-contact row (a met1 track)
WELL_EDGE_Y = 1.27        # nwell / hvtp lower edge
IMPLANT_EDGE_Y = 1.385    # psdm lower / nsdm upper edge: licon.9 0.11 above the poly licons
NWELL_TOP = ROW_H + 0.19  # nwell passes the VPWR edge, merges with the flipped row
HVTP_TOP = ROW_H + 0.19

# ---- SKY130 rules used by the generators ----------------------------------
DIFF_1 = 0.15      # diff min width
DIFF_3 = 0.27      # diff spacing
DIFF_EDGE = 0.135   # diffusion to a cell side: diff/tap.3 0.27 to a neighbour (tap_1's tap is 0.135 inside too)
POLY_1A = 0.15     # gate length
POLY_2 = 0.21      # poly spacing
POLY_4 = 0.075     # poly to diff spacing
POLY_7 = 0.25      # diff extension past poly (source/drain) - min 0.25
POLY_8 = 0.13      # poly extension past diff (endcap)
LICON_1 = 0.17     # licon size
LICON_2 = 0.17     # licon spacing
LICON_5A = 0.04    # diff enclosure of licon
LICON_5C = 0.06    # diff enclosure of licon, two opposite sides
LICON_8 = 0.05     # poly enclosure of poly licon
LICON_8A = 0.08    # poly enclosure of poly licon, two opposite sides
LICON_11 = 0.055   # diff licon to gate spacing
LICON_14 = 0.19    # poly licon to diff spacing
LICON_6 = 0.045    # npc enclosure of poly licon (core)  (npc.1 width 0.27)
NPC_1 = 0.27
LI_1 = 0.17        # li1 width
LI_3 = 0.17        # li1 spacing
LI_5 = 0.08        # li1 enclosure of licon on two adjacent edges
LI_6 = 0.0561      # li1 min area (um^2)
CT_1 = 0.17        # mcon size
CT_2 = 0.19        # mcon spacing
M1_1 = 0.14        # met1 width
M1_2 = 0.14        # met1 spacing
M1_4 = 0.03        # met1 enclosure of mcon
M1_5 = 0.06        # met1 enclosure of mcon, two opposite sides
M1_6 = 0.083       # met1 min area
VIA_1A = 0.15      # via (met1-met2) size
VIA_4A = 0.055     # met1 enclosure of via
VIA_5A = 0.085     # met1 enclosure of via, two opposite sides
NSDM_1 = 0.38      # implant width / spacing
PSDM_ENC = 0.125   # implant enclosure of diff
NWELL_ENC_PDIFF = 0.18
NWELL_SP_NDIFF = 0.34
LU_2_3 = 15.0      # max distance from diffusion to a tap of the right type
NFET_W_MIN = 0.42  # Magic extracts a narrower nfet under areaid.sc as special_nfet_01v8
PFET_W_MIN = 0.42

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
GRID = 0.005


def cell_name(short):
    """`inv_1` -> `sky130_cl7__inv_1`."""
    return short if short.startswith(LIB + "__") else f"{LIB}__{short}"


def snap(v):
    return round(round(v / GRID) * GRID, 4)
