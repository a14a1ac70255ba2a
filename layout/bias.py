import sys

import gdstk

from mos import (GAP, LI, LICON, MCON, MET1, MET2, MET2_LABEL, NPC, NSDM, NWELL, POLY, PSDM,
                 STRIP, TRACK, box, label, mos, poly_contact, square, strap, tie_strip, track,
                 write)

# DEVICE SIZES (um)
W_INPUT = 2.0       # xmi0, xmp0 and xmb
L_INPUT = 2.0
W_TAIL = 2.0        # xmn0 and xmn1
L_TAIL = 2.0
L_CASCODE = 0.5
W_GATE = 0.5        # xmc
L_GATE = 5.0
W_STACK = 4.0       # per finger, xmv1 two fingers, xmv0 four
L_STACK = 1.0
W_RAIL = 4.0        # xmpd and xmpn
W_CASCODE_FEED = 2.0    # xmpc
L_RAIL = 2.0
W_REF_FEED = 1.0    # xmpv
L_REF_FEED = 4.0

# PLACEMENT
# NMOS row on y = 0 with its vss tie above, the bias tracks above that, then the PMOS row
# with its vdd tie on top. NMOS strips and gate contacts run up to the tracks, PMOS drains
# and the pbias contact run down to them.
EDGE = W_STACK / 2
STRAP_HIGH = EDGE + 1.0
STRAP_LOW = -STRAP_HIGH
VSS_Y = EDGE + 1.755
NN_Y = W_TAIL / 2 + 0.55        # stub only, nn stays on the island
NV_Y = VSS_Y + 1.0
PBUF_Y = NV_Y       # right of the vref stack, where the nv track ends
IBIAS_Y, VREF_Y, NCAS_Y, NBIAS_Y, PBIAS_Y = (NV_Y + 0.7 * (k + 1) for k in range(5))
PMOS_EDGE = W_RAIL / 2
PMOS_STRAP = PBIAS_Y + 0.9
PMOS_Y = PMOS_STRAP + 1.0 + PMOS_EDGE
VDD_Y = PMOS_Y + PMOS_EDGE + 1.0
ROW_X0 = 1.5


def gate_span(x0, length, first, last=None):
    """Poly x range from the first to the last of a run of fingers."""
    last = first if last is None else last
    return x0 + STRIP + first * (STRIP + length), x0 + (last + 1) * (STRIP + length)


def low_contact(cell, x, y):
    """Gate contact on the low strap, joined up to the strip above it by metal1."""
    poly_contact(cell, x, STRAP_LOW)
    box(cell, MET1, x - 0.13, STRAP_LOW - 0.145, x + 0.13, y)


def low_dummy(cell, x0, w, length, index, centres, y):
    """Pad of a dummy finger drawn with its gate strap at the pad, below the island.

    mos() ties a dummy's gate above the island; this is its mirror for a dummy whose
    strips run down to a PMOS drain track.
    """
    gx0, gx1 = gate_span(x0, length, index)
    pad = y - w / 2 - 0.32
    box(cell, POLY, gx0, pad - 0.165, gx1, pad)
    square(cell, LICON, (gx0 + gx1) / 2, pad, 0.17)
    square(cell, NPC, (gx0 + gx1) / 2, pad, 0.37)
    box(cell, LI, gx0, pad - 0.085, gx1, pad + 0.085)
    square(cell, MCON, (gx0 + gx1) / 2, pad, 0.17)
    box(cell, MET1, centres[index] - 0.13, pad - 0.145, centres[index + 1] + 0.13, pad + 0.145)


lib = gdstk.Library(unit=1e-6, precision=1e-9)
top = lib.new_cell("bias")

# NMOS ROW

# vref stack: dummy, xmv0 x2, xmv1 x2, xmv0 x2, dummy. The ends are nv, so are the dummies.
stack_x0 = ROW_X0
strips = [NV_Y, NV_Y, VSS_Y, NV_Y, VREF_Y, NV_Y, VSS_Y, NV_Y, NV_Y]
gates = [None, STRAP_HIGH, STRAP_HIGH, STRAP_LOW, STRAP_LOW, STRAP_HIGH, STRAP_HIGH, None]
x, stack = mos(top, stack_x0, W_STACK, L_STACK, strips, gates)
strap(top, gate_span(stack_x0, L_STACK, 1)[0], gate_span(stack_x0, L_STACK, 6)[1], STRAP_HIGH)
poly_contact(top, stack[3], STRAP_HIGH)
strap(top, gate_span(stack_x0, L_STACK, 3)[0], gate_span(stack_x0, L_STACK, 4)[1], STRAP_LOW)
low_contact(top, stack[4], 0)
track(top, [stack[k] for k in (0, 1, 3, 5, 7, 8)], NV_Y)

# tail reference: dummy, xmn0, then xmn1 on the shared nn strip
tail_x0 = x + GAP
x, source = mos(top, tail_x0, W_TAIL, L_TAIL, [VSS_Y, VSS_Y, NN_Y], [None, STRAP_HIGH])
cascode_x0 = x - STRIP
x, cascode = mos(top, cascode_x0, W_TAIL, L_CASCODE, [NN_Y, NBIAS_Y], [STRAP_LOW])
strap(top, gate_span(tail_x0, L_TAIL, 1)[0], cascode[1] + 0.25, STRAP_HIGH)
poly_contact(top, cascode[1], STRAP_HIGH)

# cascode gate diode, its gate strap shared with xmn1's
gate_x0 = x + GAP
x, diode = mos(top, gate_x0, W_GATE, L_GATE, [NCAS_Y, VSS_Y], [STRAP_LOW])
strap(top, gate_span(cascode_x0, L_CASCODE, 0)[0], gate_span(gate_x0, L_GATE, 0)[1], STRAP_LOW)
low_contact(top, diode[0], 0)

# Input diode and xmp0, mirrored about the gap between their drains. No dummy may sit on
# ibias, so each end dummy is on vss.
input_x0 = x + GAP
x, inputs = mos(top, input_x0, W_INPUT, L_INPUT, [VSS_Y, VSS_Y, IBIAS_Y], [None, STRAP_HIGH])
feed_x0 = x + GAP
x, feed = mos(top, feed_x0, W_INPUT, L_INPUT, [PBIAS_Y, VSS_Y, VSS_Y], [STRAP_HIGH, None])

# xmb feeds the output buffer, on the same ibias strap
buffer_x0 = x + GAP
x, buffer = mos(top, buffer_x0, W_INPUT, L_INPUT, [PBUF_Y, VSS_Y, VSS_Y], [STRAP_HIGH, None])
strap(top, gate_span(input_x0, L_INPUT, 1)[0], gate_span(buffer_x0, L_INPUT, 0)[1], STRAP_HIGH)
poly_contact(top, inputs[2], STRAP_HIGH)
nmos_x1 = x

vss_columns = [stack[2], stack[6], *source[:2], diode[1], *inputs[:2], *feed[1:], *buffer[1:]]
box(top, NSDM, ROW_X0 - 0.125, -EDGE - 0.125, nmos_x1 + 0.125, EDGE + 0.125)

# PMOS ROW
# Every device keeps its schematic width in one finger, because narrower fingers raise the
# diode's threshold and move vref by tens of millivolts. Order: dummy and xmpv, the nbias
# dummy, xmpn, xmpd, the pbias dummy, then xmpc and a dummy. xmpn's drain column lands on
# xmn1's, which it feeds.
width = nmos_x1 + ROW_X0
pmos_x0 = cascode[1] - 1.5 * STRIP - L_RAIL - GAP - (3 * STRIP + 2 * L_REF_FEED)
x, reference = mos(top, pmos_x0, W_REF_FEED, L_REF_FEED, [VDD_Y, VDD_Y, VREF_Y],
                   [None, PMOS_STRAP], PMOS_Y)
rail_x0 = x + GAP
rail_strips = [NBIAS_Y, NBIAS_Y, VDD_Y, PBIAS_Y, PBIAS_Y]
dummy_strap = PMOS_Y - PMOS_EDGE - 0.32
x, rail = mos(top, rail_x0, W_RAIL, L_RAIL, rail_strips,
              [dummy_strap, PMOS_STRAP, PMOS_STRAP, dummy_strap], PMOS_Y)
for index in (0, 3):
    low_dummy(top, rail_x0, W_RAIL, L_RAIL, index, rail, PMOS_Y)
cascode_feed_x0 = x + GAP
x, cascode_feed = mos(top, cascode_feed_x0, W_CASCODE_FEED, L_RAIL, [NCAS_Y, VDD_Y, VDD_Y],
                      [PMOS_STRAP, None], PMOS_Y)
pmos_x1 = x
strap(top, gate_span(pmos_x0, L_REF_FEED, 1)[0], gate_span(cascode_feed_x0, L_RAIL, 0)[1],
      PMOS_STRAP)
poly_contact(top, rail[3], PMOS_STRAP)
vdd_columns = reference[:2] + rail[2:3] + cascode_feed[1:]

box(top, PSDM, pmos_x0 - 0.125, PMOS_Y - PMOS_EDGE - 0.125, pmos_x1 + 0.125,
    PMOS_Y + PMOS_EDGE + 0.125)
box(top, NWELL, pmos_x0 - 0.5, PMOS_Y - PMOS_EDGE - 0.5, pmos_x1 + 0.5, VDD_Y + 0.5)

# TIES AND TRACKS
tie_strip(top, ROW_X0, nmos_x1, VSS_Y, PSDM, vss_columns)
tie_strip(top, pmos_x0, pmos_x1, VDD_Y, NSDM, vdd_columns)
for y in (VSS_Y, VDD_Y):
    box(top, MET2, 0, y - TRACK / 2, width, y + TRACK / 2)
for y, xs in ((VREF_Y, [stack[4], reference[2]]), (NCAS_Y, [diode[0], cascode_feed[0]]),
              (NBIAS_Y, [cascode[1], *rail[:2]])):
    box(top, MET2, 0, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
box(top, MET2, inputs[2] - 0.3, IBIAS_Y - TRACK / 2, width, IBIAS_Y + TRACK / 2)
track(top, [feed[0], *rail[3:]], PBIAS_Y)
box(top, MET2, buffer[0] - 0.3, PBUF_Y - TRACK / 2, width, PBUF_Y + TRACK / 2)

# PORTS
for name, y in (("vref", VREF_Y), ("ncas", NCAS_Y), ("nbias", NBIAS_Y), ("vdd", VDD_Y),
                ("vss", VSS_Y)):
    label(top, name, 0.5, y, MET2_LABEL)
label(top, "ibias", width - 0.5, IBIAS_Y, MET2_LABEL)
label(top, "pbuf", width - 0.5, PBUF_Y, MET2_LABEL)

write(lib, sys.argv[1])
