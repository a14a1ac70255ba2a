import sys

import gdstk

from mos import (GAP, MET1_LABEL, MET2, MET2_LABEL, MET3, MET3_LABEL, NSDM, NWELL, PSDM,
                 STRIP, TRACK, box, column, label, mos, poly_contact, strap, tie_strip, track,
                 via2, write)

# DEVICE SIZES (um)
W_INPUT = 4.0       # M1, M2, two fingers each
L_INPUT = 1.0
W_LOAD = 8.0        # M4
L_LOAD = 1.0
# Four 2 um fingers simulate with about 6 deg more loop margin than one 8 um device, because
# the kit's models differ between the two widths.
LOAD_FINGERS = 4
W_MIRROR = 3.0      # M5 and every M6 unit
L_MIRROR = 3.0
M6_UNITS = 4
W_TAIL = 4.0        # M7, M8
L_CASCODE = 0.5
L_SOURCE = 2.0
W_LEAK = 0.5        # M9
L_LEAK = 20.0
W_LEAK_MIRROR = 0.42    # M10, M11
L_LEAK_DIODE = 1.0
L_LEAKER = 8.0
W_CLAMP = 0.5       # M12
L_CLAMP = 20.0
W_STEER = 0.84      # M13, M14
L_STEER = 0.5
W_INVERTER = 0.42   # M15, M16
L_INVERTER = 0.15

# PLACEMENT
WIDTH = 33.16       # the core's pair pitch
MIDDLE = 16.58
LANE = 1.0          # gate net, left of every row
LK_X = 30.5         # leak net, right of the tail devices
TIE_END = 0.3       # tie strips stop short of the cell edge, implants and well run to it
EN_X = 24.5         # en drop, clear of ph
TAIL_PAD_Y = 0.4
VSS_RUN_Y = 0.4
ENB_Y = 1.0
ENABLE_STRAP = 1.7
ENABLE_Y = ENABLE_STRAP + 0.6 + W_STEER / 2
COPY_Y = ENABLE_Y + W_STEER / 2 + 0.36
MIRROR_STRAP = COPY_Y + 1.0
MIRROR_Y = MIRROR_STRAP + 0.8 + W_MIRROR / 2
VDD_Y = MIRROR_Y + W_MIRROR / 2 + 1.2
LOAD_BOTTOM = VDD_Y + 0.8
LOAD_TOP = LOAD_BOTTOM + max(W_LOAD / LOAD_FINGERS, W_LEAK_MIRROR)
LOAD_STRAP = LOAD_TOP + 0.8
GATE_Y = LOAD_STRAP + 0.8
LK_Y = GATE_Y + 0.6
INPUT_STRAP = LK_Y + 0.7
INPUT_Y = INPUT_STRAP + 0.8 + W_TAIL / 2
VREF_STRAP = INPUT_Y + W_INPUT / 4 + 0.8
TAIL_STRAP = INPUT_Y + W_TAIL / 2 + 0.8
SRC_Y = TAIL_STRAP + 0.7
VREF_Y, NCAS_Y, NBIAS_Y = (SRC_Y + 0.7 + 0.6 * k for k in range(3))
VSS_Y = NBIAS_Y + 0.7
LEAK_Y = VSS_Y + 0.8 + W_LEAK / 2
LEAK_STRAP = LEAK_Y + W_LEAK / 2 + 0.8
CLAMP_Y = LEAK_STRAP + 0.8 + W_CLAMP / 2
CLAMP_STRAP = CLAMP_Y + W_CLAMP / 2 + 0.8
PH_Y = CLAMP_STRAP + 0.7


def gate_x(x0, length, j):
    return x0 + STRIP + j * (STRIP + length)


def unit_strips(units):
    """Left-hand M6 island: the end dummy's two vdd strips, then drains and sources in turn."""
    return [VDD_Y, VDD_Y] + [COPY_Y if k % 2 else VDD_Y for k in range(1, units + 1)]


def rail(cell, y):
    box(cell, MET2, 0, y - TRACK / 2, WIDTH, y + TRACK / 2)


def implant(cell, layer, y0, y1):
    box(cell, layer, 0, y0, WIDTH, y1)


lib = gdstk.Library(unit=1e-6, precision=1e-9)
tia = lib.new_cell("tia")

# MIRROR ROW
# D A A M5 A A D about the cell's centre. M5 sits on its own island, because its drain is
# the only one on ph.
left_units = M6_UNITS // 2
right_units = M6_UNITS - left_units
left_strips = unit_strips(left_units)
right_strips = unit_strips(right_units)[::-1]
m5_x0 = MIDDLE - STRIP - L_MIRROR / 2
left_x0 = m5_x0 - GAP - (left_units + 2) * STRIP - (left_units + 1) * L_MIRROR
_, left = mos(tia, left_x0, W_MIRROR, L_MIRROR, left_strips,
              [None] + [MIRROR_STRAP] * left_units, MIRROR_Y)
m5_x1, m5 = mos(tia, m5_x0, W_MIRROR, L_MIRROR, [VDD_Y, PH_Y], [MIRROR_STRAP], MIRROR_Y)
right_x0 = m5_x1 + GAP
_, right = mos(tia, right_x0, W_MIRROR, L_MIRROR, right_strips,
               [MIRROR_STRAP] * right_units + [None], MIRROR_Y)
ph_x = m5[1]     # M5's drain column runs straight up to the ph track, over M9 and M12

strap(tia, LANE - 0.25, gate_x(right_x0, L_MIRROR, right_units - 1) + L_MIRROR, MIRROR_STRAP)
poly_contact(tia, LANE, MIRROR_STRAP)
column(tia, LANE, MIRROR_STRAP, GATE_Y)

implant(tia, PSDM, MIRROR_Y - W_MIRROR / 2 - 0.125, MIRROR_Y + W_MIRROR / 2 + 0.125)

# ENABLE ROW
# M13 and M14 under the middle of the copy run, M13's tail strip straight over the tail pad.
# The inverter sits at the right end, M16's vdd strip in line with the outer M6 dummy strip.
steer_x0 = MIDDLE - STRIP / 2
steer_x1, to_tail = mos(tia, steer_x0, W_STEER, L_STEER, [TAIL_PAD_Y, COPY_Y], [ENABLE_STRAP],
                        ENABLE_Y)
via2(tia, MIDDLE, TAIL_PAD_Y)
shut_x0 = steer_x1 + GAP
_, to_vss = mos(tia, shut_x0, W_STEER, L_STEER, [COPY_Y, VSS_RUN_Y], [ENABLE_STRAP], ENABLE_Y)
copy_strips = [x for x, y in zip(left + right, left_strips + right_strips) if y == COPY_Y]
track(tia, copy_strips + [to_tail[1], to_vss[0]], COPY_Y)

enb_x = gate_x(steer_x0, L_STEER, 0) + L_STEER / 2
poly_contact(tia, enb_x, ENABLE_STRAP)
column(tia, enb_x, ENABLE_STRAP, ENB_Y)

pull_up_x0 = right[-1] - STRIP / 2
pull_up_x1, pull_up = mos(tia, pull_up_x0, W_INVERTER, L_INVERTER, [VDD_Y, ENB_Y],
                          [ENABLE_STRAP], ENABLE_Y)
enable_well = (steer_x0 - 0.5, pull_up_x1 + 0.4)
box(tia, NWELL, enable_well[0], ENABLE_Y - W_STEER / 2 - 0.5, enable_well[1],
    MIRROR_Y - W_MIRROR / 2)
box(tia, PSDM, steer_x0 - 0.125, ENABLE_Y - W_STEER / 2 - 0.125, pull_up_x1 + 0.125,
    ENABLE_Y + W_STEER / 2 + 0.125)

# M15 lies over 15 um from the vss tie, past the kit's latch-up limit, so it gets a substrate
# tie of its own beside the end of the copy run, contacted on its vss column.
pull_down_x0 = enable_well[1] + 0.55
pull_down_x1, pull_down = mos(tia, pull_down_x0, W_INVERTER, L_INVERTER, [ENB_Y, VSS_Y],
                              [ENABLE_STRAP], ENABLE_Y)
box(tia, NSDM, pull_down_x0 - 0.125, ENABLE_Y - W_INVERTER / 2 - 0.125, pull_down_x1 + 0.125,
    ENABLE_Y + W_INVERTER / 2 + 0.125)
tie_strip(tia, pull_down_x0 - 0.1, WIDTH - TIE_END, COPY_Y, PSDM, [pull_down[1]])
column(tia, pull_down[1], ENABLE_Y, VSS_RUN_Y)

strap(tia, gate_x(shut_x0, L_STEER, 0), gate_x(pull_down_x0, L_INVERTER, 0) + L_INVERTER,
      ENABLE_STRAP)
poly_contact(tia, EN_X, ENABLE_STRAP)
column(tia, EN_X, ENABLE_STRAP, ENABLE_Y)
via2(tia, EN_X, ENABLE_Y)
track(tia, [enb_x, pull_up[1], pull_down[0]], ENB_Y)
track(tia, [to_vss[1], pull_down[1]], VSS_RUN_Y)

# LOAD ROW
# M4 on the left, the leaker pair right of ph, sources down to the vdd rail that they share
# with the mirror row.
load_w = W_LOAD / LOAD_FINGERS
load_x0 = LANE + 1.2
load_strips = [VDD_Y if k % 2 == 0 else GATE_Y for k in range(LOAD_FINGERS + 1)]
_, load = mos(tia, load_x0, load_w, L_LOAD, load_strips, [LOAD_STRAP] * LOAD_FINGERS,
              LOAD_BOTTOM + load_w / 2)
strap(tia, LANE - 0.25, gate_x(load_x0, L_LOAD, LOAD_FINGERS - 1) + L_LOAD, LOAD_STRAP)
poly_contact(tia, LANE, LOAD_STRAP)

leak_row_y = LOAD_BOTTOM + W_LEAK_MIRROR / 2
diode_x0 = ph_x + 0.9
diode_x1, diode = mos(tia, diode_x0, W_LEAK_MIRROR, L_LEAK_DIODE, [LK_Y, VDD_Y], [LOAD_STRAP],
                      leak_row_y)
_, leaker = mos(tia, diode_x1 - STRIP, W_LEAK_MIRROR, L_LEAKER, [VDD_Y, GATE_Y], [LOAD_STRAP],
                leak_row_y)
strap(tia, gate_x(diode_x0, L_LEAK_DIODE, 0), LK_X + 0.25, LOAD_STRAP)
poly_contact(tia, LK_X, LOAD_STRAP)
column(tia, LK_X, LOAD_STRAP, LK_Y)

implant(tia, PSDM, LOAD_BOTTOM - 0.125, LOAD_TOP + 0.125)

# n-tap under the vdd rail, contacted where the vdd columns land
vdd_columns = ({x for x, y in zip(left + m5 + right, left_strips + [VDD_Y, PH_Y] + right_strips)
                if y == VDD_Y}
               | {x for x, y in zip(load, load_strips) if y == VDD_Y} | {diode[1]})
tie_strip(tia, TIE_END, WIDTH - TIE_END, VDD_Y, NSDM, sorted(vdd_columns))
implant(tia, NSDM, VDD_Y - 0.33, VDD_Y + 0.33)
box(tia, NWELL, 0, MIRROR_Y - W_MIRROR / 2 - 0.5, WIDTH, LOAD_TOP + 0.4)

# INPUT ROW
# M2 M1 M1 M2, with M1's shared vdd drain in the middle, straight above M5's source.
finger = W_INPUT / 2
input_x0 = m5[0] - STRIP / 2 - 2 * (STRIP + L_INPUT)
_, inputs = mos(tia, input_x0, finger, L_INPUT, [GATE_Y, SRC_Y, VDD_Y, SRC_Y, GATE_Y],
                [VREF_STRAP, INPUT_STRAP, INPUT_STRAP, VREF_STRAP], INPUT_Y)
strap(tia, gate_x(input_x0, L_INPUT, 1), ph_x + 0.25, INPUT_STRAP)
poly_contact(tia, ph_x, INPUT_STRAP)
vref_x = input_x0 - 0.5
strap(tia, vref_x - 0.25, gate_x(input_x0, L_INPUT, 3) + L_INPUT, VREF_STRAP)
poly_contact(tia, vref_x, VREF_STRAP)
column(tia, vref_x, VREF_STRAP, VREF_Y)

# M7 and M8 share their middle strip. It has no track, so its column runs down to a via
# pad at the lower end of the diffusion, which keeps every mcon under metal1.
nt_y = INPUT_Y - W_TAIL / 2 + 0.3
cascode_x0 = ph_x + 0.9
cascode_x1, cascode = mos(tia, cascode_x0, W_TAIL, L_CASCODE, [SRC_Y, nt_y], [TAIL_STRAP],
                          INPUT_Y)
source_x0 = cascode_x1 - STRIP
_, source = mos(tia, source_x0, W_TAIL, L_SOURCE, [nt_y, VSS_Y], [TAIL_STRAP], INPUT_Y)
ncas_x = gate_x(cascode_x0, L_CASCODE, 0) + L_CASCODE / 2
poly_contact(tia, ncas_x, TAIL_STRAP)
column(tia, ncas_x, TAIL_STRAP, NCAS_Y)
nbias_x = gate_x(source_x0, L_SOURCE, 0) + L_SOURCE / 2
strap(tia, gate_x(source_x0, L_SOURCE, 0), gate_x(source_x0, L_SOURCE, 0) + L_SOURCE,
      TAIL_STRAP)
poly_contact(tia, nbias_x, TAIL_STRAP)
column(tia, nbias_x, TAIL_STRAP, NBIAS_Y)

track(tia, [inputs[1], inputs[3], cascode[0]], SRC_Y)
implant(tia, NSDM, INPUT_Y - W_TAIL / 2 - 0.125, INPUT_Y + W_TAIL / 2 + 0.125)

# LEAKER REFERENCE
leak_x0 = LK_X + STRIP / 2 - 2 * STRIP - L_LEAK
_, leak = mos(tia, leak_x0, W_LEAK, L_LEAK, [VSS_Y, LK_Y], [LEAK_STRAP], LEAK_Y)
leak_bias_x = leak_x0 - 0.45
strap(tia, leak_bias_x - 0.25, gate_x(leak_x0, L_LEAK, 0) + L_LEAK, LEAK_STRAP)
poly_contact(tia, leak_bias_x, LEAK_STRAP)
column(tia, leak_bias_x, LEAK_STRAP, NBIAS_Y)
implant(tia, NSDM, LEAK_Y - W_LEAK / 2 - 0.125, LEAK_Y + W_LEAK / 2 + 0.125)

# DARK CLAMP
clamp_x0 = 0.6
_, clamp = mos(tia, clamp_x0, W_CLAMP, L_CLAMP, [VREF_Y, PH_Y], [CLAMP_STRAP], CLAMP_Y)
strap(tia, gate_x(clamp_x0, L_CLAMP, 0), clamp[1] + 0.25, CLAMP_STRAP)
poly_contact(tia, clamp[1], CLAMP_STRAP)
implant(tia, NSDM, CLAMP_Y - W_CLAMP / 2 - 0.125, CLAMP_Y + W_CLAMP / 2 + 0.125)

# substrate tie under the vss rail
tie_strip(tia, TIE_END, WIDTH - TIE_END, VSS_Y, PSDM, [source[1], leak[0], pull_down[1]])
implant(tia, PSDM, VSS_Y - 0.33, VSS_Y + 0.33)

# TRACKS
track(tia, [LANE] + [x for x, y in zip(load, load_strips) if y == GATE_Y]
      + [leaker[1], inputs[0], inputs[4]], GATE_Y)
track(tia, [diode[0], LK_X], LK_Y)
ph_pad_x = round((ph_x + clamp[1]) / 2, 2)
track(tia, [ph_x, clamp[1]], PH_Y)
via2(tia, ph_pad_x, PH_Y)
box(tia, MET3, EN_X - 0.2, ENABLE_Y - 0.4, EN_X + 0.2, PH_Y + 0.4)
for y in (VDD_Y, VSS_Y, VREF_Y, NCAS_Y, NBIAS_Y):
    rail(tia, y)

# PORTS
for name, y in (("vdd", VDD_Y), ("vss", VSS_Y), ("vref", VREF_Y), ("ncas", NCAS_Y),
                ("nbias", NBIAS_Y)):
    label(tia, name, 0.5, round(y, 3), MET2_LABEL)
label(tia, "tail", MIDDLE, TAIL_PAD_Y, MET3_LABEL)
label(tia, "ph", ph_pad_x, round(PH_Y, 3), MET3_LABEL)
label(tia, "en", EN_X, round(PH_Y, 3), MET3_LABEL)
label(tia, "gate", LANE, round(VDD_Y + 0.5, 3), MET1_LABEL)

write(lib, sys.argv[1])
