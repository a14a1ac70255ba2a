import sys
from pathlib import Path

import gdstk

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

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)

# PLACEMENT
GRID = 0.005
STRIP = 0.41        # source/drain strip, one licon column with 0.12 to the gates
GAP = 0.8           # between diffusion islands
TRACK = 0.3         # metal2 track width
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


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, x, y):
    square(cell, VIA1, x, y, 0.15)
    box(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(cell, MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def poly_contact(cell, x, y):
    square(cell, POLY, x, y, 0.5)
    square(cell, LICON, x, y, 0.17)
    square(cell, NPC, x, y, 0.37)
    square(cell, LI, x, y, 0.33)
    square(cell, MCON, x, y, 0.17)
    box(cell, MET1, x - 0.13, y - 0.145, x + 0.13, y + 0.145)


def column(cell, x, y_from, y_to):
    low, high = sorted((y_from, y_to))
    box(cell, MET1, x - 0.13, low - 0.16, x + 0.13, high + 0.16)
    via(cell, x, y_to)


def tie_strip(cell, x0, x1, y, implant, contacts=None):
    box(cell, TAP, x0, y - 0.205, x1, y + 0.205)
    box(cell, implant, x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
    count = int((x1 - x0 - 0.41) / 0.34) + 1
    start = snap((x0 + x1) / 2 - (count - 1) * 0.17)
    for k in range(count):
        square(cell, LICON, start + k * 0.34, y, 0.17)
    box(cell, LI, x0, y - 0.085, x1, y + 0.085)

    # Metal1 columns of other nets cross a tie, so it takes mcons only at its own
    # columns. Without them it gets a metal1 strip of its own.
    if contacts is None:
        count = int((x1 - x0 - 0.41) / 0.36) + 1
        start = snap((x0 + x1) / 2 - (count - 1) * 0.18)
        contacts = [start + k * 0.36 for k in range(count)]
        box(cell, MET1, contacts[0] - 0.145, y - 0.145, contacts[-1] + 0.145, y + 0.145)
    for x in contacts:
        square(cell, MCON, x, y, 0.17)


def mos(cell, x0, w, l, strips, gates):
    """Diffusion island centred on y = 0, fingers of width w and length l.

    strips gives the track each source/drain column runs to, gates the strap each finger
    runs to. A gate of None is a dummy tied to both neighbouring strips, whose columns
    must then run upwards.
    """
    y0 = snap(-w / 2)
    y1 = y0 + w
    pitch = STRIP + l
    box(cell, DIFF, x0, y0, x0 + len(strips) * STRIP + len(gates) * l, y1)

    licons = int((w - 0.41) / 0.34) + 1
    licon_start = snap((y0 + y1) / 2 - (licons - 1) * 0.17)
    mcons = int(((licons - 1) * 0.34) / 0.36) + 1
    mcon_start = snap((y0 + y1) / 2 - (mcons - 1) * 0.18)
    centres = []
    for i, track in enumerate(strips):
        x = snap(x0 + i * pitch + STRIP / 2)
        centres.append(x)
        for k in range(licons):
            square(cell, LICON, x, licon_start + k * 0.34, 0.17)
        box(cell, LI, x - 0.085, licon_start - 0.165, x + 0.085,
            licon_start + (licons - 1) * 0.34 + 0.165)
        for k in range(mcons):
            square(cell, MCON, x, mcon_start + k * 0.36, 0.17)
        far = mcon_start if track > 0 else mcon_start + (mcons - 1) * 0.36
        column(cell, x, far, track)

    for j, strap in enumerate(gates):
        gx0 = x0 + STRIP + j * pitch
        gx1 = gx0 + l
        if strap is None:
            y = y1 + 0.32
            box(cell, POLY, gx0, y0 - 0.13, gx1, y + 0.165)
            square(cell, LICON, (gx0 + gx1) / 2, y, 0.17)
            square(cell, NPC, (gx0 + gx1) / 2, y, 0.37)
            box(cell, LI, gx0, y - 0.085, gx1, y + 0.085)
            square(cell, MCON, (gx0 + gx1) / 2, y, 0.17)
            box(cell, MET1, centres[j] - 0.13, y - 0.145, centres[j] + pitch + 0.13, y + 0.145)
        elif strap > 0:
            box(cell, POLY, gx0, y0 - 0.13, gx1, strap)
        else:
            box(cell, POLY, gx0, strap, gx1, y1 + 0.13)
    return x0 + len(strips) * STRIP + len(gates) * l, centres


def strap(cell, x0, x1, y):
    box(cell, POLY, x0, y - 0.25, x1, y + 0.25)


def track(cell, xs, y):
    box(cell, MET2, min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)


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

Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
lib.write_gds(sys.argv[1])
