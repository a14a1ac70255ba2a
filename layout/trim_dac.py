import sys

import gdstk

from mos import (GAP, MET1, MET1_LABEL, MET2, MET2_LABEL, MET3, MET3_LABEL, NSDM, PSDM,
                 STRIP, box, column, mos, poly_contact, strap, tie_strip, track, via, via2,
                 write)

# DEVICE SIZES (um)
W_UNIT = 0.42
L_UNIT = 11.5
W_SWITCH = [0.42, 0.42, 0.42, 0.42, 0.84]
L_SWITCH = 1.0

# UNIT PLACEMENT
# R is a diode-side unit, a digit the bit whose switch it feeds, s a spare dummy. The plan is
# symmetric about both axes, so every bit's centroid sits on the centre unit, which is bit 0.
PLAN = ["R43R34R",
        "4R2s2R4",
        "R34R43R",
        "4410144",
        "R34R43R",
        "4R2s2R4",
        "R43R34R"]
ROWS = len(PLAN) + 2            # with the dummy row at each end
COLUMNS = len(PLAN[0]) + 2      # with the dummy column at each side

# ROW GEOMETRY, relative to a row's island centre
ISLAND = 2 * STRIP + L_UNIT
COLUMN_PITCH = ISLAND + GAP
ROW_PITCH = 4.8
GATE_STRAP = -(W_UNIT / 2 + 0.59)   # clear of the dummies' poly by 0.21
TIE = W_UNIT / 2 + 1.0              # substrate tie and vss track
TRACK_PITCH = 0.7

# WEST SIDE, from the cell's edge
NDIODE_BUS = 0.5                # metal3
VSS_RAIL = 1.5                  # metal1
DRAIN_BUS = {f"d{k}": 6.5 - k for k in range(5)}   # metal3, d4 nearest the edge
GATE_CONTACT = 7.6
ARRAY_X = 8.6

# SOUTH SIDE
PAD_Y = 0.6
SWITCH_Y = PAD_Y + 2.5
SWITCH_STRAP = SWITCH_Y - 0.87
SWITCH_TRACK = {net: SWITCH_Y + 1.0 + TRACK_PITCH * k
                for k, net in enumerate(["vc", "d0", "d1", "d2", "d3", "d4"])}
ARRAY_Y = SWITCH_Y + 5.2        # centre of the bottom dummy row
SWITCH_PITCH = 6.0


def net_of(mark):
    return "ndiode" if mark == "R" else f"d{mark}"


lib = gdstk.Library(unit=1e-6, precision=1e-9)
top = lib.new_cell("trim_dac")

# UNIT ARRAY
array_x1 = ARRAY_X + COLUMNS * COLUMN_PITCH - GAP
bus_reach = {net: [] for net in ["ndiode", *DRAIN_BUS]}
vss_rows = []
for row in range(ROWS):
    y = ARRAY_Y + row * ROW_PITCH
    tie_y = y + TIE
    vss_rows.append(tie_y)
    inner = 0 < row < ROWS - 1
    marks = "." + PLAN[row - 1] + "." if inner else "." * COLUMNS

    # Every active row gets an ndiode track for its gate strap, then the bits in their order.
    nets = []
    if inner:
        nets = ["ndiode"] + sorted({net_of(m) for m in marks if m not in ".sR"}, reverse=True)
    track_y = {net: tie_y + TRACK_PITCH * (k + 1) for k, net in enumerate(nets)}
    if nets and max(track_y.values()) + 0.46 > y + ROW_PITCH - 0.16:
        # The top via would meet the next row's columns, which sit at the same x.
        sys.exit(f"row {row} needs {len(nets)} tracks, more than the row pitch holds")

    vss_columns = []
    drain_columns = {net: [] for net in nets}
    last_gate = None
    for position, mark in enumerate(marks):
        x0 = ARRAY_X + position * COLUMN_PITCH
        if mark in ".s":
            _, centres = mos(top, x0, W_UNIT, L_UNIT, [tie_y, tie_y], [None], y)
            vss_columns += centres
        else:
            net = net_of(mark)
            _, centres = mos(top, x0, W_UNIT, L_UNIT, [tie_y, track_y[net]],
                             [y + GATE_STRAP], y)
            vss_columns.append(centres[0])
            drain_columns[net].append(centres[1])
            last_gate = x0 + STRIP + L_UNIT

    box(top, NSDM, ARRAY_X - 0.125, y - W_UNIT / 2 - 0.125, array_x1 + 0.125,
        y + W_UNIT / 2 + 0.125)
    tie_strip(top, ARRAY_X, array_x1, tie_y, PSDM, vss_columns)
    track(top, [VSS_RAIL] + vss_columns, tie_y)
    via(top, VSS_RAIL, tie_y)

    if inner:
        # gate strap fed from the row's ndiode track
        strap(top, GATE_CONTACT - 0.25, last_gate, y + GATE_STRAP)
        poly_contact(top, GATE_CONTACT, y + GATE_STRAP)
        column(top, GATE_CONTACT, y + GATE_STRAP, track_y["ndiode"])
        drain_columns["ndiode"].append(GATE_CONTACT)
        for net, xs in drain_columns.items():
            bus = NDIODE_BUS if net == "ndiode" else DRAIN_BUS[net]
            track(top, [bus] + xs, track_y[net])
            via2(top, bus, track_y[net])
            bus_reach[net].append(track_y[net])

box(top, MET1, VSS_RAIL - 0.3, vss_rows[0] - 0.3, VSS_RAIL + 0.3, vss_rows[-1] + 0.3)

# SWITCHES
# Drain on d_k, source on vc, gate brought down to the trim pad below.
pads = []
vc_columns = []
for k, w in enumerate(W_SWITCH):
    x0 = ARRAY_X + 2.0 + k * SWITCH_PITCH
    net = f"d{k}"
    x1, centres = mos(top, x0, w, L_SWITCH, [SWITCH_TRACK[net], SWITCH_TRACK["vc"]],
                      [SWITCH_STRAP], SWITCH_Y)
    box(top, NSDM, x0 - 0.125, SWITCH_Y - w / 2 - 0.125, x1 + 0.125, SWITCH_Y + w / 2 + 0.125)
    gate_x = x0 + STRIP + L_SWITCH / 2
    poly_contact(top, gate_x, SWITCH_STRAP)
    column(top, gate_x, SWITCH_STRAP, PAD_Y)
    box(top, MET2, gate_x - 0.3, PAD_Y - 0.3, gate_x + 0.3, PAD_Y + 0.3)
    pads.append((f"trim{k}", gate_x, PAD_Y, MET2_LABEL))

    track(top, [DRAIN_BUS[net], centres[0]], SWITCH_TRACK[net])
    via2(top, DRAIN_BUS[net], SWITCH_TRACK[net])
    bus_reach[net].append(SWITCH_TRACK[net])
    vc_columns.append(centres[1])

box(top, MET2, 0, SWITCH_TRACK["vc"] - 0.15, max(vc_columns) + 0.3, SWITCH_TRACK["vc"] + 0.15)

# BUSES
for net, ys in bus_reach.items():
    x = NDIODE_BUS if net == "ndiode" else DRAIN_BUS[net]
    box(top, MET3, x - 0.2, min(ys) - 0.4, x + 0.2, max(ys) + 0.4)

# PORTS
ndiode_y = (min(bus_reach["ndiode"]) + max(bus_reach["ndiode"])) / 2
pads += [("ndiode", NDIODE_BUS, ndiode_y, MET3_LABEL),
         ("vc", 0.3, SWITCH_TRACK["vc"], MET2_LABEL),
         ("vss", VSS_RAIL, (vss_rows[0] + vss_rows[-1]) / 2, MET1_LABEL)]
for name, x, y, layer in pads:
    top.add(gdstk.Label(name, (x, y), layer=layer[0], texttype=layer[1]))

write(lib, sys.argv[1])
