import sys
from pathlib import Path

import gdstk

from mos import (MET1, MET2, MET2_LABEL, MET3, MET3_LABEL, MET4, MET4_PIN, TRACK, VIA2,
                 VIA3, box, label, square, via, via2, via3, write)

PIXELS = 16
PITCH = 33.16           # pair pitch of the core, also the TIA's width
TAIL_LAND = 9.0         # where each tail drop meets its pair's tail track, from the pair's origin
TIA_GAP = 2.2           # core's top to the TIA row's bottom
EDGE = 1.0              # pins to the macro's edge
WIRE = 0.4              # metal3 drops
STRAP = 2.4             # metal4 supply straps
SUPPLY_TAP = 11.0       # where each TIA's rails meet the straps, clear of its metal3
LAYER_LEVEL = {MET1[0]: 1, MET2[0]: 2, MET3[0]: 3, MET4[0]: 4}


def read_blocks(lib, folder):
    cells = {}
    for name in ("core", "tia", "bias", "trim_dac", "buffer"):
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
    if low <= 3 < high:
        via3(cell, x, y)


def drop(cell, x, y_from, y_to, level_from=3, level_to=3):
    """Metal3 run in y, with vias to the metal that each end lands on."""
    low, high = sorted((y_from, y_to))
    box(cell, MET3, x - WIRE / 2, low - 0.4, x + WIRE / 2, high + 0.4)
    for y, level in ((y_from, level_from), (y_to, level_to)):
        stack(cell, x, y, min(level, 3), max(level, 3))


def supply_tap(cell, x, y):
    """Via stack from a 0.3 um metal2 rail up to the metal4 strap over it, inside the rail."""
    square(cell, VIA2, x, y, 0.2)
    box(cell, MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    square(cell, MET3, x, y, 0.5)
    square(cell, VIA3, x, y, 0.2)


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
    (bias_left, _), (bias_right, _) = bias.bounding_box()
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

    # OUTPUT BUFFER
    # Right of the summer and the bias, level with the DAC's bottom. vc and pbuf reach its left
    # edge over metal3 jogs.
    buffer = blocks["buffer"]
    (buffer_left, buffer_bottom), (buffer_right, buffer_top) = buffer.bounding_box()
    dac = blocks["trim_dac"]
    dac_local = pins(dac)
    (dac_left, dac_bottom), (dac_right, _) = dac.bounding_box()
    dac_y = core_pins["ndiode"][1] - dac_local["ndiode"][1]
    buffer_x = max(core_x1, bias_x + bias_right) + 5.0 - buffer_left
    buffer_y = dac_y + dac_bottom - buffer_bottom
    place(top, buffer, buffer_x, buffer_y)
    buffer_pins = pins(buffer, (buffer_x, buffer_y))
    jog = buffer_x + buffer_left - 1.5

    bus_start = (PIXELS - 1) * PITCH + TAIL_LAND
    in_x, in_y, _ = buffer_pins["in"]
    run(top, MET2, bus_start, jog, vc_bus_y)
    drop(top, jog, vc_bus_y, in_y, 2, 2)
    run(top, MET2, jog, in_x, in_y)

    pbuf_x, pbuf_y, _ = bias_pins["pbuf"]
    buffer_pbuf_x, buffer_pbuf_y, _ = buffer_pins["pbuf"]
    run(top, MET2, pbuf_x, jog, pbuf_y)
    drop(top, jog, pbuf_y, buffer_pbuf_y, 2, 2)
    run(top, MET2, jog, buffer_pbuf_x, buffer_pbuf_y)

    # TRIM DAC
    # Right of the buffer. The core's ndiode and vc buses cross the buffer on metal4.
    dac_x = buffer_x + buffer_right + 4.0 - dac_left
    place(top, dac, dac_x, dac_y)
    dac_pins = pins(dac, (dac_x, dac_y))

    _, ndiode_bus_y, _ = core_pins["ndiode"]
    ndiode_x = jog - 1.5
    run(top, MET2, bus_start, ndiode_x, ndiode_bus_y)
    stack(top, ndiode_x, ndiode_bus_y, 2, 4)
    run(top, MET4, ndiode_x, dac_pins["ndiode"][0], ndiode_bus_y)
    stack(top, dac_pins["ndiode"][0], ndiode_bus_y, 3, 4)

    vc_x, vc_y, _ = dac_pins["vc"]
    vc_jog = dac_x + dac_left - 1.5
    stack(top, jog, vc_bus_y, 3, 4)
    run(top, MET4, jog, vc_jog, vc_bus_y)
    drop(top, vc_jog, vc_bus_y, vc_y, 4, 2)
    run(top, MET2, vc_jog, vc_x, vc_y)

    # SUPPLIES
    # Metal4 straps over the TIA row's rails, tapped at every TIA, on the buffer's spines and
    # down to the top of the DAC's vss rail, where it meets the last dummy row's tie. Each is
    # also drawn on the pin layer, whose label Magic gives the whole shape, so that the
    # abstract's port is the whole strap and not only the stretch up to its first via.
    macro_x0 = min(core_x0, row_x) - EDGE
    macro_x1 = dac_x + dac_right + EDGE
    macro_y0 = min(core_y0, dac_y + dac_bottom, buffer_y + buffer_bottom) - 2 * EDGE
    macro_y1 = max(row_top, buffer_y + buffer_top) + 2 * EDGE
    for name in ("vdd", "vss"):
        y = rail_y[name]
        for layer in (MET4, MET4_PIN):
            box(top, layer, macro_x0, y - STRAP / 2, macro_x1, y + STRAP / 2)
        label(top, name, macro_x0 + 1.0, y, MET4_PIN)
        for k in range(PIXELS):
            supply_tap(top, row_x + k * PITCH + SUPPLY_TAP, y)
        via3(top, buffer_pins[name][0], y)

    vss_local, _, _ = dac_local["vss"]
    vss_x = vss_local + dac_x
    vss_end = dac_y + max(item.bounding_box()[1][1] for item in dac.polygons
                          if item.layer == MET1[0] and item.bounding_box()[0][0] <= vss_local - 0.2
                          and item.bounding_box()[1][0] >= vss_local + 0.2) - 0.3
    drop(top, vss_x, rail_y["vss"], vss_end, 4, 1)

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
             ("ibias", bias_pins["ibias"]), ("out", buffer_pins["out"]),
             ("oe", buffer_pins["oe"])]:
        stack(top, x, y, level, 3)
        box(top, MET3, x - WIRE / 2, macro_y0, x + WIRE / 2, y + 0.4)
        label(top, name, x, macro_y0 + 0.5, MET3_LABEL)

    run(top, MET2, macro_x0, core_pins["vc"][0] + 0.5, vc_bus_y)
    label(top, "vc", macro_x0 + 0.5, vc_bus_y, MET2_LABEL)

    box(top, (235, 4), macro_x0, macro_y0, macro_x1, macro_y1)   # prBoundary for the abstract
    write(lib, out)


if __name__ == "__main__":
    main()
