import sys

import gdstk

from mos import (GAP, MET2, MET2_LABEL, MET3, MET3_LABEL, NSDM, NWELL, PSDM, STRIP,
                 box, column, label, mos, poly_contact, snap, strap, tie_strip, track, via,
                 via2, write)

# DEVICE SIZES (um)
W_PAIR = 16.0       # M1, M2 and M13, one finger an instance
L_PAIR = 2.0
W_DIODE = 16.0      # M3
W_MIRROR = 16.4     # M4
L_MIRROR = 4.0
W_CAP = 10.0        # M5
L_CAP = 10.0
W_TAIL = 4.0        # M0, M14 and every M7 finger
L_TAIL = 2.0
TAIL_FINGERS = 32
TAIL_ROWS = 2
W_LOGIC = 0.42      # M8 to M11
W_PASS = 0.84       # M12
L_LOGIC = 0.15

# PAIR AND MIRROR ORDER
# A is two M1 fingers round an mir drain, B two M2 fingers round a drv drain. Both plans are
# symmetric, so each side's centroid sits on the row's centre.
PAIR_PLAN = "ABBAABBA"
MIRROR_PLAN = ["diode", "mirror", "diode"]    # two M3, four M4, two M3 fingers

# PLACEMENT, BOTTOM UP
# Logic and M5 at the bottom, then the mirror between two substrate ties, the pair and M13 in
# a well of their own (net well), and the tail's two rows with M0 and M14 in a vdd well above
# it. Every diffusion keeps within 15 um of a tie (LU.3), so the 16 um rows have a tie on each
# side.
OUT_Y = 0.5
DRV_LOW_Y = 1.2
LOGIC_VSS_Y = 1.9
CAP_STRAP = 2.0
CAP_Y = CAP_STRAP + 1.0 + W_CAP / 2
VDD_LOW_Y = CAP_Y + W_CAP / 2 + 1.0

LOGIC_N_Y = LOGIC_VSS_Y + 1.2
LOGIC_N_STRAP = LOGIC_N_Y + 1.1
OEB_Y, OE_Y, PASS_Y = (LOGIC_N_STRAP + 0.7 * (k + 1) for k in range(3))
LOGIC_P_STRAP = PASS_Y + 0.7
LOGIC_P_Y = LOGIC_P_STRAP + 0.6 + W_LOGIC / 2

MIRROR_EDGE = W_MIRROR / 2
VSS_LOW_Y = VDD_LOW_Y + 1.2
MIRROR_STRAP = VSS_LOW_Y + 0.755
MIRROR_Y = MIRROR_STRAP + 1.0 + MIRROR_EDGE
VSS_HIGH_Y = MIRROR_Y + MIRROR_EDGE + 1.0
MIR_Y, DRV_Y, IN_Y = (VSS_HIGH_Y + 0.8 + 0.7 * k for k in range(3))

CS_LOW_Y = IN_Y + 0.8
IN_STRAP = CS_LOW_Y + 0.755
PAIR_Y = IN_STRAP + 1.0 + W_PAIR / 2
DRV_STRAP = PAIR_Y + W_PAIR / 2 + 1.0
CS_Y = PAIR_Y + W_PAIR / 2 + 1.755
PAIR_WELL = (CS_LOW_Y - 0.455, CS_Y + 0.455)
TAIL_Y = PAIR_WELL[1] + 1.3 + 0.3 + W_TAIL / 2     # clear of the pair's well by 1.27 (nwell.2a)
TAIL_PITCH = W_TAIL + 1.0 + 0.6                    # gate ends 0.22 over the strap below (poly.2)
TAIL_ROW_Y = [TAIL_Y + k * TAIL_PITCH for k in range(TAIL_ROWS)]
TAIL_STRAP = [y + W_TAIL / 2 + 1.0 for y in TAIL_ROW_Y]
VDD_TOP_Y = TAIL_ROW_Y[-1] + W_TAIL / 2 + 1.755
PBUF_Y = VDD_TOP_Y + 0.7
TOP = PBUF_Y + 0.6

# COLUMNS
VSS_SPINE = 0.5     # metal3, left edge
PAIR_X = 7.5
CAP_X = 3.0
SPACING = 0.4       # least centre distance of two metal1 columns with their via pads


def gate_x(x0, length, index):
    return x0 + STRIP + index * (STRIP + length)


def gate_centres(x0, length, count):
    return [snap(gate_x(x0, length, k) + length / 2) for k in range(count)]


def island_width(strips, length):
    return len(strips) * STRIP + (len(strips) - 1) * length


def strip_centres(x0, length, count):
    return [snap(x0 + k * (STRIP + length) + STRIP / 2) for k in range(count)]


def clear(upper, lower):
    """True when no two columns of the two sets are too close, unless they coincide on one net."""
    for x_up, net_up in upper:
        for x_low, net_low in lower:
            distance = abs(x_up - x_low)
            if distance < SPACING and not (distance < 1e-6 and net_up == net_low):
                return False
    return True


lib = gdstk.Library(unit=1e-6, precision=1e-9)
top = lib.new_cell("buffer")

# INPUT PAIR AND WELL FOLLOWER
pair_strips = [CS_Y, CS_Y]
pair_gates = [None]
drain_y = {"A": MIR_Y, "B": DRV_Y}
gate_y = {"A": IN_STRAP, "B": DRV_STRAP}
for side in PAIR_PLAN:
    pair_strips += [drain_y[side], CS_Y]
    pair_gates += [gate_y[side]] * 2
pair_strips.append(CS_Y)
pair_gates.append(None)
pair_x1, pair = mos(top, PAIR_X, W_PAIR, L_PAIR, pair_strips, pair_gates, PAIR_Y, lvt=True)

# M13 is an island of its own beside the left dummy, so the pair's order and its end dummies
# are kept. Its well strip lies under M14's drain in the tail row, and one metal1 column joins
# both to the two well ties.
follower_x0 = PAIR_X - GAP - island_width([0, 0], L_PAIR)
_, follower = mos(top, follower_x0, W_PAIR, L_PAIR, [VSS_HIGH_Y, CS_LOW_Y], [IN_STRAP], PAIR_Y,
                  lvt=True)
well_x = follower[1]

in_fingers = [k for k, g in enumerate(pair_gates) if g == IN_STRAP]
drv_fingers = [k for k, g in enumerate(pair_gates) if g == DRV_STRAP]
in_x = follower_x0 - 1.0
strap(top, in_x - 0.25, gate_x(PAIR_X, L_PAIR, in_fingers[-1]) + L_PAIR, IN_STRAP)
poly_contact(top, in_x, IN_STRAP)
column(top, in_x, IN_STRAP, IN_Y)
box(top, MET2, 0, IN_Y - 0.15, in_x + 0.3, IN_Y + 0.15)

drv_lane = snap(pair_x1 + 1.0)      # metal3 from the logic's drv track up to this strap
strap(top, gate_x(PAIR_X, L_PAIR, drv_fingers[0]), drv_lane + 0.25, DRV_STRAP)
poly_contact(top, drv_lane, DRV_STRAP)
via(top, drv_lane, DRV_STRAP)
via2(top, drv_lane, DRV_STRAP)

box(top, PSDM, follower_x0 - 0.125, PAIR_Y - W_PAIR / 2 - 0.125, pair_x1 + 0.125,
    PAIR_Y + W_PAIR / 2 + 0.125)
pair_down = [(x, y) for x, y in zip(pair, pair_strips) if y in (MIR_Y, DRV_Y)]

# WELL TIES
# The lower tie is contacted between the drain columns, at the gates' centres, and strapped on
# metal2. The upper one runs under the cs columns, so its only contact is on the well column.
pair_tie_contacts = gate_centres(PAIR_X, L_PAIR, len(pair_gates))
tie_strip(top, follower_x0, pair_x1, CS_LOW_Y, NSDM, [well_x] + pair_tie_contacts)
for x in pair_tie_contacts:
    via(top, x, CS_LOW_Y)
box(top, MET2, well_x - 0.3, CS_LOW_Y - 0.15, max(pair_tie_contacts) + 0.3, CS_LOW_Y + 0.15)
tie_strip(top, follower_x0, pair_x1, CS_Y, NSDM, [well_x])
box(top, NWELL, follower_x0 - 0.5, PAIR_WELL[0], pair_x1 + 0.5, PAIR_WELL[1])

# MIRROR
# Shifted from the pair's centre until no mirror column runs beside a pair column where both
# reach the mir and drv tracks.
mirror_rows = {"diode": ([VSS_HIGH_Y, VSS_HIGH_Y, MIR_Y, VSS_HIGH_Y], W_DIODE),
               "mirror": ([VSS_HIGH_Y, DRV_Y, VSS_HIGH_Y, DRV_Y, VSS_HIGH_Y], W_MIRROR)}
islands = []
for k, name in enumerate(MIRROR_PLAN):
    strips, width = mirror_rows[name]
    if k == len(MIRROR_PLAN) - 1:
        strips = strips[::-1]
    islands.append((strips, width))
mirror_width = (sum(island_width(strips, L_MIRROR) for strips, _ in islands)
                + GAP * (len(islands) - 1))
pair_centre = (PAIR_X + pair_x1) / 2
for step in range(60):
    mirror_x0 = snap(pair_centre - mirror_width / 2 + 0.05 * step)
    columns = [(snap(mirror_x0 - 1.0), MIR_Y)]
    x = mirror_x0
    for strips, _ in islands:
        columns += [(cx, y) for cx, y in zip(strip_centres(x, L_MIRROR, len(strips)), strips)
                    if y != VSS_HIGH_Y]
        x += island_width(strips, L_MIRROR) + GAP
    if clear(pair_down + [(follower[0], VSS_HIGH_Y)], columns):
        break
else:
    sys.exit("no mirror position keeps its columns clear of the pair's")

x = mirror_x0
mirror_columns = []
vss_columns = []
for k, (strips, width) in enumerate(islands):
    if k == 0:
        gates = [None] + [MIRROR_STRAP] * (len(strips) - 2)
    elif k == len(islands) - 1:
        gates = [MIRROR_STRAP] * (len(strips) - 2) + [None]
    else:
        gates = [MIRROR_STRAP] * (len(strips) - 1)
    x_end, centres = mos(top, x, width, L_MIRROR, strips, gates, MIRROR_Y, lvt=True)
    mirror_columns += [(cx, y) for cx, y in zip(centres, strips) if y != VSS_HIGH_Y]
    vss_columns += [cx for cx, y in zip(centres, strips) if y == VSS_HIGH_Y]
    active = [j for j, gate in enumerate(gates) if gate is not None]
    strap_end = gate_x(x, L_MIRROR, active[-1]) + L_MIRROR
    x = x_end + GAP
mirror_x1 = x - GAP
mir_x = snap(mirror_x0 - 1.0)
strap(top, mir_x - 0.25, strap_end, MIRROR_STRAP)
poly_contact(top, mir_x, MIRROR_STRAP)
column(top, mir_x, MIRROR_STRAP, MIR_Y)
box(top, NSDM, mirror_x0 - 0.125, MIRROR_Y - MIRROR_EDGE - 0.125, mirror_x1 + 0.125,
    MIRROR_Y + MIRROR_EDGE + 0.125)

# substrate ties above and below the mirror
tie_strip(top, mirror_x0, mirror_x1, VSS_HIGH_Y, PSDM, vss_columns)
box(top, MET2, VSS_SPINE - 0.3, VSS_HIGH_Y - 0.15, max(vss_columns) + 0.3, VSS_HIGH_Y + 0.15)
tie_strip(top, mirror_x0, mirror_x1, VSS_LOW_Y, PSDM)
for cx in vss_columns[::3]:
    via(top, cx, VSS_LOW_Y)
box(top, MET2, VSS_SPINE - 0.3, VSS_LOW_Y - 0.15, max(vss_columns[::3]) + 0.3, VSS_LOW_Y + 0.15)

track(top, [x for x, y in pair_down + mirror_columns + [(mir_x, MIR_Y)] if y == MIR_Y], MIR_Y)
drv_xs = [x for x, y in pair_down + mirror_columns if y == DRV_Y]
box(top, MET2, min(drv_xs) - 0.3, DRV_Y - 0.15, drv_lane + 0.3, DRV_Y + 0.15)
via2(top, drv_lane, DRV_Y)

# TAIL, BIAS DIODE AND WELL SOURCE
# M7's rows are stacked islands aligned with the pair's, so their cs columns fall between the
# pair's. The upper row's cs columns run down through the lower row's cs strips to the cs
# track, and the lower row's vdd columns up through the upper row's vdd strips to the tie.
# M0 and M14 share a vdd strip in the island left of the lower row, whose last strip is
# M14's drain over M13. Each row has its own gate strap, contacted on M0's pbuf column.
diode_x0 = PAIR_X - GAP - island_width([0, 0, 0], L_TAIL)
_, diode = mos(top, diode_x0, W_TAIL, L_TAIL, [PBUF_Y, VDD_TOP_Y, CS_LOW_Y],
               [TAIL_STRAP[0]] * 2, TAIL_Y)
row_fingers = TAIL_FINGERS // TAIL_ROWS
tail_strips = ([VDD_TOP_Y] + [CS_Y if k % 2 else VDD_TOP_Y for k in range(row_fingers + 1)]
               + [VDD_TOP_Y])
for k, (row_y, strap_y) in enumerate(zip(TAIL_ROW_Y, TAIL_STRAP)):
    tail_gates = [None] + [strap_y] * row_fingers + [None]
    tail_x1, tail = mos(top, PAIR_X, W_TAIL, L_TAIL, tail_strips, tail_gates, row_y)
    strap(top, diode[0] - 0.25, gate_x(PAIR_X, L_TAIL, row_fingers) + L_TAIL, strap_y)
    poly_contact(top, diode[0], strap_y)
    implant_x0 = diode_x0 if k == 0 else PAIR_X
    box(top, PSDM, implant_x0 - 0.125, row_y - W_TAIL / 2 - 0.125, tail_x1 + 0.125,
        row_y + W_TAIL / 2 + 0.125)

cs_xs = [x for x, y in zip(pair + tail, pair_strips + tail_strips) if y == CS_Y]
track(top, cs_xs, CS_Y)
vdd_top_columns = diode[1:2] + [x for x, y in zip(tail, tail_strips) if y == VDD_TOP_Y]
tie_strip(top, diode_x0, tail_x1, VDD_TOP_Y, NSDM, vdd_top_columns)
box(top, MET2, 0, PBUF_Y - 0.15, diode[0] + 0.3, PBUF_Y + 0.15)

well_x1 = max(pair_x1, tail_x1) + 0.5
box(top, NWELL, diode_x0 - 0.5, TAIL_Y - W_TAIL / 2 - 0.3, well_x1, VDD_TOP_Y + 0.45)

# GATE CAPACITORS
cap_x1, cap = mos(top, CAP_X, W_CAP, L_CAP, [VDD_LOW_Y] * 3, [CAP_STRAP] * 2, CAP_Y)
cap_gate_x = CAP_X - 1.0
strap(top, cap_gate_x - 0.25, gate_x(CAP_X, L_CAP, 1) + L_CAP, CAP_STRAP)
poly_contact(top, cap_gate_x, CAP_STRAP)
column(top, cap_gate_x, CAP_STRAP, DRV_LOW_Y)
box(top, PSDM, CAP_X - 0.125, CAP_Y - W_CAP / 2 - 0.125, cap_x1 + 0.125,
    CAP_Y + W_CAP / 2 + 0.125)

# OUTPUT SWITCH
# M8 and M10 share their vss strip, M9 and M11 their vdd strip, with M9 straight over M8. The
# oe gates take their contact at the left, the oeb gates at the right.
logic_x0 = cap_x1 + 3.5
logic_strips = ([OEB_Y, LOGIC_VSS_Y, PASS_Y], [OEB_Y, VDD_LOW_Y, PASS_Y])
logic_x1, pull_down = mos(top, logic_x0, W_LOGIC, L_LOGIC, logic_strips[0],
                          [LOGIC_N_STRAP] * 2, LOGIC_N_Y)
_, pull_up = mos(top, logic_x0, W_LOGIC, L_LOGIC, logic_strips[1], [LOGIC_P_STRAP] * 2,
                 LOGIC_P_Y)
oe_x = snap(logic_x0 - 0.5)
oeb_x = snap(logic_x1 + 0.5)
for y in (LOGIC_N_STRAP, LOGIC_P_STRAP):
    strap(top, oe_x - 0.25, gate_x(logic_x0, L_LOGIC, 0) + L_LOGIC, y)
    strap(top, gate_x(logic_x0, L_LOGIC, 1), oeb_x + 0.25, y)
    poly_contact(top, oe_x, y)
    poly_contact(top, oeb_x, y)
    column(top, oe_x, y, OE_Y)
    column(top, oeb_x, y, OEB_Y)

pass_x0 = oeb_x + 1.0
pass_x1, switch = mos(top, pass_x0, W_PASS, L_LOGIC, [DRV_LOW_Y, OUT_Y], [LOGIC_N_STRAP],
                      LOGIC_N_Y)
pass_gate_x = snap(pass_x1 + 0.5)
strap(top, gate_x(pass_x0, L_LOGIC, 0), pass_gate_x + 0.25, LOGIC_N_STRAP)
poly_contact(top, pass_gate_x, LOGIC_N_STRAP)
column(top, pass_gate_x, LOGIC_N_STRAP, PASS_Y)

box(top, NSDM, logic_x0 - 0.125, LOGIC_N_Y - W_LOGIC / 2 - 0.125, logic_x1 + 0.125,
    LOGIC_N_Y + W_LOGIC / 2 + 0.125)
box(top, NSDM, pass_x0 - 0.125, LOGIC_N_Y - W_PASS / 2 - 0.125, pass_x1 + 0.125,
    LOGIC_N_Y + W_PASS / 2 + 0.125)
box(top, PSDM, logic_x0 - 0.125, LOGIC_P_Y - W_LOGIC / 2 - 0.125, logic_x1 + 0.125,
    LOGIC_P_Y + W_LOGIC / 2 + 0.125)

oe_pin_x = oe_x - 1.5
out_pin_x = switch[1] + 1.5
track(top, [pull_down[0], oeb_x], OEB_Y)
track(top, [oe_pin_x, oe_x], OE_Y)
track(top, [pull_down[2], pass_gate_x], PASS_Y)
track(top, [switch[1], out_pin_x], OUT_Y)
box(top, MET2, cap_gate_x - 0.3, DRV_LOW_Y - 0.15, drv_lane + 0.3, DRV_LOW_Y + 0.15)
via2(top, drv_lane, DRV_LOW_Y)
box(top, MET3, drv_lane - 0.2, DRV_LOW_Y - 0.4, drv_lane + 0.2, DRV_STRAP + 0.4)

# vdd tie over M5 and M9/M11, substrate tie under the logic
tie_strip(top, CAP_X, logic_x1, VDD_LOW_Y, NSDM, cap + [pull_up[1]])
tie_strip(top, logic_x0 - 1.0, pass_x1 + 1.0, LOGIC_VSS_Y, PSDM, [pull_down[1]])
box(top, NWELL, CAP_X - 0.5, CAP_Y - W_CAP / 2 - 0.5, cap_x1 + 0.5, VDD_LOW_Y + 0.45)
box(top, NWELL, cap_x1, LOGIC_P_Y - W_LOGIC / 2 - 0.5, oeb_x + 0.6, VDD_LOW_Y + 0.45)

# SUPPLY SPINES
# vss runs up the left edge and vdd up the right on metal3, where the channel's straps meet
# them.
width = max(well_x1, mirror_x1 + 0.5, drv_lane + 0.5) + 1.5
vdd_spine = snap(width - 0.5)
for y, reach in ((VDD_LOW_Y, CAP_X - 0.3), (VDD_TOP_Y, diode_x0 - 0.3)):
    box(top, MET2, reach, y - 0.15, vdd_spine + 0.3, y + 0.15)
    via2(top, vdd_spine, y)
box(top, MET2, VSS_SPINE - 0.3, LOGIC_VSS_Y - 0.15, pull_down[1] + 0.3, LOGIC_VSS_Y + 0.15)
for y in (LOGIC_VSS_Y, VSS_LOW_Y, VSS_HIGH_Y):
    via2(top, VSS_SPINE, y)
for x in (VSS_SPINE, vdd_spine):
    box(top, MET3, x - 0.2, 0.1, x + 0.2, TOP - 0.1)

# PORTS
for name, x, y, layer in (("in", 0.3, IN_Y, MET2_LABEL),
                          ("pbuf", 0.3, PBUF_Y, MET2_LABEL),
                          ("oe", oe_pin_x, OE_Y, MET2_LABEL),
                          ("out", out_pin_x, OUT_Y, MET2_LABEL),
                          ("vss", VSS_SPINE, TOP / 2, MET3_LABEL),
                          ("vdd", vdd_spine, TOP / 2, MET3_LABEL)):
    label(top, name, snap(x), snap(y), layer)

write(lib, sys.argv[1])
