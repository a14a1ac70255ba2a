import sys

import gdstk

from mos import (DIFF, GAP, MET1, MET1_LABEL, MET2, MET2_LABEL, NPC, NSDM, NWELL, POLY,
                 POLYRES, PSDM, RPM, LI, LICON, MCON, TRACK, box, column, mos, poly_contact,
                 square, strap, tie_strip, track, via, write)

# DEVICE SIZES (um)
W_INPUT = 10.0      # per finger, two fingers per input
L_INPUT = 1.0
W_DIFFUSER = 7.5
L_DIFFUSER = 0.5
W_MIRROR = 8.625    # per finger, two fingers per mirror device
L_MIRROR = 5.75
RES_W = 1.41
RES_L = 28.0
PAIRS = 16

# PLACEMENT
EDGE = max(W_INPUT, W_DIFFUSER, W_MIRROR) / 2
STRAP_TOP = EDGE + 1.0       # clear of the dummy tie pads
STRAP_BOTTOM = -STRAP_TOP
TIE_Y = EDGE + 1.755         # well or substrate tie, on tail in a pair and vss in the summer
SA_Y, NDIODE_Y, VC_Y = (TIE_Y + 1.0 + k for k in range(3))
SB_Y, VCD_Y = -(EDGE + 1.9), -(EDGE + 2.9)
HEAD = 2.08         # resistor poly beyond the body at each end
RES_GAP = 1.0
PITCH = RES_L + 2 * HEAD + RES_GAP   # one ladder segment, also the pair pitch
LADDER_Y = VCD_Y - 3.4
SUBSTRATE_Y = LADDER_Y - 2.6


lib = gdstk.Library(unit=1e-6, precision=1e-9)

# PAIR
# Origin at the tap gate contact on the left. Diffusers flank the ABBA inputs, and a
# tail-shorted dummy finger closes each end of the row.
pair = lib.new_cell("pair")
x = 1.0
left = x
x, da = mos(pair, x, W_DIFFUSER, L_DIFFUSER, [TIE_Y, TIE_Y, SA_Y, TIE_Y],
            [None, STRAP_BOTTOM, STRAP_TOP])
x, a1 = mos(pair, x + GAP, W_INPUT, L_INPUT, [NDIODE_Y, SA_Y], [STRAP_BOTTOM])
x, b = mos(pair, x + GAP, W_INPUT, L_INPUT, [VCD_Y, SB_Y, VCD_Y], [STRAP_TOP, STRAP_TOP])
x, a2 = mos(pair, x + GAP, W_INPUT, L_INPUT, [SA_Y, NDIODE_Y], [STRAP_BOTTOM])
x, db = mos(pair, x + GAP, W_DIFFUSER, L_DIFFUSER, [TIE_Y, SB_Y, TIE_Y, TIE_Y],
            [STRAP_TOP, STRAP_BOTTOM, None])
right = x
vc_contact = right + 1.0

strap(pair, -0.25, right, STRAP_BOTTOM)
poly_contact(pair, 0, STRAP_BOTTOM)
strap(pair, left, vc_contact + 0.25, STRAP_TOP)
poly_contact(pair, vc_contact, STRAP_TOP)
column(pair, vc_contact, STRAP_TOP, VC_Y)

track(pair, [da[2], a1[1], a2[0]], SA_Y)
track(pair, [b[1], db[1]], SB_Y)
box(pair, MET2, left, TIE_Y - TRACK / 2, right, TIE_Y + TRACK / 2)

# well tie under the tail track
tie_strip(pair, left, right, TIE_Y, NSDM, [da[0], da[1], da[3], db[0], db[2], db[3]])
box(pair, PSDM, left - 0.125, -EDGE - 0.125, right + 0.125, EDGE + 0.125)
box(pair, NWELL, left - 0.5, -EDGE - 0.5, right + 0.5, TIE_Y + 0.4)

# SUMMER
# D A B B A D: xm3 (A) on the outside, xm4 (B) in the middle, dummies shorted to vss.
summer = lib.new_cell("summer")
s0 = 1.0
x, m1 = mos(summer, s0, W_MIRROR, L_MIRROR, [TIE_Y, TIE_Y, NDIODE_Y], [None, STRAP_BOTTOM])
x, m2 = mos(summer, x + GAP, W_MIRROR, L_MIRROR, [VCD_Y, TIE_Y, VCD_Y],
            [STRAP_BOTTOM, STRAP_BOTTOM])
x, m3 = mos(summer, x + GAP, W_MIRROR, L_MIRROR, [NDIODE_Y, TIE_Y, TIE_Y],
            [STRAP_BOTTOM, None])
s1 = x
vss_x = s1 + 1.5

strap(summer, -0.25, s1, STRAP_BOTTOM)
poly_contact(summer, 0, STRAP_BOTTOM)
column(summer, 0, STRAP_BOTTOM, NDIODE_Y)
box(summer, NSDM, s0 - 0.125, -EDGE - 0.125, s1 + 0.125, EDGE + 0.125)

# substrate tie, strapped down to the ladder's
tie_strip(summer, s0, vss_x + 0.25, TIE_Y, PSDM, [m1[0], m1[1], m2[1], m3[1], m3[2], vss_x])
box(summer, MET2, m1[0] - 0.3, TIE_Y - TRACK / 2, vss_x + 0.25, TIE_Y + TRACK / 2)
via(summer, vss_x, TIE_Y)
box(summer, MET1, vss_x - 0.25, SUBSTRATE_Y, vss_x + 0.25, TIE_Y + 0.145)

# LADDER
# Bars run along x, end to end, so junction k sits at x = (k - 1) * PITCH right under
# pair k. The two contact slots and four mcon columns of a head suit the 1.41 um width only.
ladder = lib.new_cell("ladder")
bars = [(k - 0.5) * PITCH for k in range(PAIRS + 1)]
for j, centre in enumerate(bars):
    body0, body1 = centre - RES_L / 2, centre + RES_L / 2
    box(ladder, POLY, body0 - HEAD, LADDER_Y - RES_W / 2, body1 + HEAD, LADDER_Y + RES_W / 2)
    box(ladder, POLYRES, body0, LADDER_Y - RES_W / 2, body1, LADDER_Y + RES_W / 2)
    for side, edge in ((-1, body0), (1, body1)):
        outer = edge + side * 2.0
        for offset in (-0.355, 0.355):
            box(ladder, LICON, edge, LADDER_Y + offset - 0.095, outer, LADDER_Y + offset + 0.095)
        box(ladder, LI, edge - side * 0.08, LADDER_Y - 0.705, edge + side * HEAD,
            LADDER_Y + 0.705)
        for row in range(6):
            for col in range(4):
                square(ladder, MCON, edge + side * (0.095 + 0.36 * row),
                       LADDER_Y - 0.54 + 0.36 * col, 0.17)
        box(ladder, MET1, edge - side * 0.055, LADDER_Y - 0.655, edge + side * 2.05,
            LADDER_Y + 0.655)
        if j in (0, PAIRS):
            # dummy bar ends to vss
            box(ladder, MET1, edge + side * 0.9 - 0.25, SUBSTRATE_Y, edge + side * 0.9 + 0.25,
                LADDER_Y)

# junctions, the two end ones reaching only their active bar
for k in range(PAIRS):
    x = k * PITCH
    reach_left = 0.13 if k == 0 else RES_GAP / 2 + 0.1
    reach_right = 0.13 if k == PAIRS - 1 else RES_GAP / 2 + 0.1
    box(ladder, MET1, x - reach_left, LADDER_Y - 0.655, x + reach_right, LADDER_Y + 0.655)

ladder_x0 = bars[0] - RES_L / 2 - HEAD
ladder_x1 = bars[-1] + RES_L / 2 + HEAD
box(ladder, NPC, ladder_x0 - 0.095, LADDER_Y - 0.8, ladder_x1 + 0.095, LADDER_Y + 0.8)
box(ladder, RPM, ladder_x0 - 0.2, LADDER_Y - 0.905, ladder_x1 + 0.2, LADDER_Y + 0.905)
box(ladder, PSDM, ladder_x0 - 0.2, LADDER_Y - 0.905, ladder_x1 + 0.2, LADDER_Y + 0.905)

# TOP
top = lib.new_cell("core")
top.add(gdstk.Reference(ladder))
for k in range(PAIRS):
    top.add(gdstk.Reference(pair, (k * PITCH, 0)))
    box(top, MET1, k * PITCH - 0.13, LADDER_Y, k * PITCH + 0.13, STRAP_BOTTOM)   # ladder tap
summer_x = (PAIRS - 1) * PITCH + vc_contact + 3.0
top.add(gdstk.Reference(summer, (summer_x, 0)))
tie_strip(top, ladder_x0, summer_x + vss_x + 0.25, SUBSTRATE_Y, PSDM)

# buses along the pair row
row_x0 = -1.0
box(top, MET2, row_x0, NDIODE_Y - TRACK / 2, summer_x + m3[0] + 0.3, NDIODE_Y + TRACK / 2)
box(top, MET2, row_x0, VC_Y - TRACK / 2, (PAIRS - 1) * PITCH + vc_contact + 0.3,
    VC_Y + TRACK / 2)
box(top, MET2, row_x0, VCD_Y - TRACK / 2, summer_x + m2[2] + 0.3, VCD_Y + TRACK / 2)

# PORTS
for k in range(PAIRS):
    top.add(gdstk.Label(f"tail{k + 1}", (k * PITCH + 5.0, TIE_Y), layer=MET2_LABEL[0],
                        texttype=MET2_LABEL[1]))
for name, x, y, layer in (
        ("vb_first", 0, VCD_Y - 1.5, MET1_LABEL),
        ("vb_last", (PAIRS - 1) * PITCH, VCD_Y - 1.5, MET1_LABEL),
        ("vc", row_x0 + 0.5, VC_Y, MET2_LABEL),
        ("vcd", row_x0 + 0.5, VCD_Y, MET2_LABEL),
        ("ndiode", row_x0 + 0.5, NDIODE_Y, MET2_LABEL),
        ("vss", ladder_x0 + 1.0, SUBSTRATE_Y, MET1_LABEL)):
    top.add(gdstk.Label(name, (x, y), layer=layer[0], texttype=layer[1]))

write(lib, sys.argv[1])
