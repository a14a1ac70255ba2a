import sys
from pathlib import Path

import gdstk

from mos import MET1, MET2, MET2_LABEL, MET3, MET3_LABEL, TRACK, box, label, via, via2, write

PIXELS = 16
PITCH = 33.16           # pair pitch of the core, also the TIA's width
TAIL_LAND = 9.0         # where each tail drop meets its pair's tail track, from the pair's origin
TIA_GAP = 2.2           # core's top to the TIA row's bottom
EDGE = 1.0              # pins to the macro's edge
WIRE = 0.4              # metal3 drops
LAYER_LEVEL = {MET1[0]: 1, MET2[0]: 2, MET3[0]: 3}


def read_blocks(lib, folder):
    cells = {}
    for name in ("core", "tia", "bias", "trim_dac"):
        source = gdstk.read_gds(folder / f"{name}.gds")
        for cell in source.cells:
            lib.add(cell)
        cells[name] = next(cell for cell in source.cells if cell.name == name)
    return cells


def pins(cell, origin=(0.0, 0.0)):
    """Label positions of a block's top cell, moved to where the block is placed."""
    return {item.text: (item.origin[0] + origin[0], item.origin[1] + origin[1],
                        LAYER_LEVEL[item.layer]) for item in cell.labels}


def stack(cell, x, y, low, high):
    """Vias from metal level low up to metal level high at one point."""
    if low <= 1 < high:
        via(cell, x, y)
    if low <= 2 < high:
        via2(cell, x, y)


def drop(cell, x, y_from, y_to, level_from=3, level_to=3):
    """Metal3 run in y, with vias down to the metal that each end lands on."""
    low, high = sorted((y_from, y_to))
    box(cell, MET3, x - WIRE / 2, low - 0.4, x + WIRE / 2, high + 0.4)
    stack(cell, x, y_from, level_from, 3)
    stack(cell, x, y_to, level_to, 3)


def run(cell, layer, x_from, x_to, y, width=TRACK):
    low, high = sorted((x_from, x_to))
    box(cell, layer, low, y - width / 2, high, y + width / 2)


def place(top, cell, x, y):
    top.add(gdstk.Reference(cell, (x, y)))
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x + x0, y + y0, x + x1, y + y1


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: centroid.py OUT.gds")
    out = Path(sys.argv[1])
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    blocks = read_blocks(lib, out.parent)
    top = lib.new_cell("centroid")

    # CORE
    core = blocks["core"]
    core_x0, core_y0, core_x1, core_y1 = place(top, core, 0, 0)
    core_pins = pins(core)

    # The pairs' vc-side drains and the summer's output (vcd) join vc at the row's start.
    _, vc_bus_y, _ = core_pins["vc"]
    vcd_x, vcd_y, _ = core_pins["vcd"]
    drop(top, vcd_x - 0.1, vcd_y, vc_bus_y, 2, 2)

    # TIA ROW
    # Each TIA sits over its pair, and its tail drops straight onto the pair's tail track.
    tia = blocks["tia"]
    tia_pins = pins(tia)
    tail_x, tail_y, _ = tia_pins["tail"]
    (_, tia_bottom), (_, tia_top) = tia.bounding_box()
    row_x = TAIL_LAND - tail_x
    row_y = core_y1 + TIA_GAP - tia_bottom
    for k in range(PIXELS):
        place(top, tia, row_x + k * PITCH, row_y)
        _, land_y, _ = core_pins[f"tail{k + 1}"]
        drop(top, k * PITCH + TAIL_LAND, row_y + tail_y, land_y, 3, 2)
    row_x1 = row_x + PIXELS * PITCH
    row_top = row_y + tia_top

    # BIAS
    # Beside the last TIA, with its vref, ncas and nbias tracks in line with the row's rails.
    # vdd and vss change height on metal3 jogs between the two.
    bias = blocks["bias"]
    (bias_left, _), (bias_right, bias_top) = bias.bounding_box()
    bias_local = pins(bias)
    rail_y = {name: tia_pins[name][1] + row_y for name in ("vdd", "vss", "vref", "nbias", "ncas")}
    bias_x = row_x1 + 5.0 - bias_left
    bias_y = rail_y["vref"] - bias_local["vref"][1]
    place(top, bias, bias_x, bias_y)
    bias_pins = pins(bias, (bias_x, bias_y))
    for name in ("vref", "ncas", "nbias"):
        run(top, MET2, row_x1 - 0.3, bias_pins[name][0], rail_y[name])
    for name, jog in (("vss", row_x1 + 1.5), ("vdd", row_x1 + 3.0)):
        x, y, _ = bias_pins[name]
        run(top, MET2, row_x1 - 0.3, jog, rail_y[name])
        drop(top, jog, rail_y[name], y, 2, 2)
        run(top, MET2, jog, x, y)

    # TRIM DAC
    # Right of the summer and the bias, on the core's ndiode and vc buses carried over the
    # summer.
    dac = blocks["trim_dac"]
    dac_local = pins(dac)
    (dac_left, dac_bottom), (dac_right, dac_top) = dac.bounding_box()
    dac_x = max(core_x1, bias_x + bias_right) + 4.0 - dac_left
    dac_y = core_pins["ndiode"][1] - dac_local["ndiode"][1]
    place(top, dac, dac_x, dac_y)
    dac_pins = pins(dac, (dac_x, dac_y))

    bus_start = (PIXELS - 1) * PITCH + TAIL_LAND
    _, ndiode_bus_y, _ = core_pins["ndiode"]
    run(top, MET2, bus_start, dac_pins["ndiode"][0], ndiode_bus_y)
    stack(top, dac_pins["ndiode"][0], ndiode_bus_y, 2, 3)
    vc_x, vc_y, _ = dac_pins["vc"]
    vc_jog = dac_x + dac_left - 1.5
    run(top, MET2, bus_start, vc_jog, vc_bus_y)
    drop(top, vc_jog, vc_bus_y, vc_y, 2, 2)
    run(top, MET2, vc_jog, vc_x, vc_y)

    # The DAC's vss rail is reached at its top end, where it meets the last dummy row's tie,
    # over a metal3 bridge from the bias's vss track.
    vss_local, _, _ = dac_local["vss"]
    vss_x = vss_local + dac_x
    vss_end = dac_y + max(item.bounding_box()[1][1] for item in dac.polygons
                          if item.layer == MET1[0] and item.bounding_box()[0][0] <= vss_local - 0.2
                          and item.bounding_box()[1][0] >= vss_local + 0.2) - 0.3
    bridge_y = max(dac_y + dac_top, bias_y + bias_top) + 1.0
    gap_x = bias_x + bias_right + 1.5
    _, bias_vss_y, _ = bias_pins["vss"]
    run(top, MET2, bias_x + bias_right - 0.3, gap_x, bias_vss_y)
    drop(top, gap_x, bias_vss_y, bridge_y, 2, 3)
    run(top, MET3, gap_x - WIRE / 2, vss_x + WIRE / 2, bridge_y, WIRE)
    drop(top, vss_x, bridge_y, vss_end, 3, 1)

    # SUPPLIES
    macro_x0 = min(core_x0, row_x) - EDGE
    macro_x1 = dac_x + dac_right + EDGE
    macro_y0 = min(core_y0, dac_y + dac_bottom) - 2 * EDGE
    macro_y1 = max(row_top, bridge_y) + 2 * EDGE
    for name in ("vdd", "vss"):
        run(top, MET2, macro_x0, row_x + 0.3, rail_y[name])
        label(top, name, macro_x0 + 0.5, rail_y[name], MET2_LABEL)

    # The row's vss rail reaches the core's substrate tie.
    _, substrate_y, _ = core_pins["vss"]
    drop(top, row_x + 1.0, rail_y["vss"], substrate_y, 2, 1)

    # PINS AT THE EDGES
    for k in range(PIXELS):
        for name in ("ph", "en"):
            x, y, _ = tia_pins[name]
            x += row_x + k * PITCH
            y += row_y
            box(top, MET3, x - WIRE / 2, y - 0.4, x + WIRE / 2, macro_y1)
            label(top, f"{name}{k + 1}", x, macro_y1 - 0.5, MET3_LABEL)

    for name, (x, y, level) in [(f"trim{k}", dac_pins[f"trim{k}"]) for k in range(5)] + \
            [("vb_first", core_pins["vb_first"]), ("vb_last", core_pins["vb_last"]),
             ("ibias", bias_pins["ibias"])]:
        stack(top, x, y, level, 3)
        box(top, MET3, x - WIRE / 2, macro_y0, x + WIRE / 2, y + 0.4)
        label(top, name, x, macro_y0 + 0.5, MET3_LABEL)

    run(top, MET2, macro_x0, core_pins["vc"][0] + 0.5, vc_bus_y)
    label(top, "vc", macro_x0 + 0.5, vc_bus_y, MET2_LABEL)

    box(top, (235, 4), macro_x0, macro_y0, macro_x1, macro_y1)   # prBoundary for the abstract
    write(lib, out)


if __name__ == "__main__":
    main()
