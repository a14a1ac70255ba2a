import gdstk

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LVTN = (125, 44)
MET4 = (71, 20)
MET4_PIN = (71, 16)
VIA3 = (70, 44)

# RULES IN USE (um)
GRID = 0.005
STRIP = 0.41        # source/drain strip, one licon column with 0.12 to the gates
GAP = 0.8           # between diffusion islands
TRACK = 0.3         # metal2 track width

# The low-Vt implant covers a whole island and encloses its gates by 0.18 (lvtn.4b). Magic's
# rules keep it 0.36 from a standard gate (lvtn.3a) and 0.415 from standard diffusion
# (lvtn.3b), which an island at GAP beside it still meets.
LVT_ENCLOSURE = 0.18


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, name, x, y, layer):
    cell.add(gdstk.Label(name, (x, y), layer=layer[0], texttype=layer[1]))


def via(cell, x, y):
    square(cell, VIA1, x, y, 0.15)
    box(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(cell, MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(cell, x, y):
    """Metal2 to metal3. The metal3 pad is long in y to meet the layer's least area."""
    square(cell, VIA2, x, y, 0.2)
    box(cell, MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    box(cell, MET3, x - 0.165, y - 0.4, x + 0.165, y + 0.4)


def via3(cell, x, y):
    """Metal3 to metal4, on the same metal3 pad as via2."""
    square(cell, VIA3, x, y, 0.2)
    box(cell, MET3, x - 0.165, y - 0.4, x + 0.165, y + 0.4)
    square(cell, MET4, x, y, 0.4)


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


def mos(cell, x0, w, l, strips, gates, y=0.0, lvt=False):
    """Diffusion island centred on y, fingers of width w and length l.

    strips gives the track each source/drain column runs to, gates the strap each finger
    runs to. A gate of None is a dummy tied to both neighbouring strips, whose columns
    must then run away from the island's centre towards higher y. lvt puts the low-Vt
    implant over the island.
    """
    y0 = snap(y - w / 2)
    y1 = y0 + w
    pitch = STRIP + l
    x1 = x0 + len(strips) * STRIP + len(gates) * l
    box(cell, DIFF, x0, y0, x1, y1)
    if lvt:
        box(cell, LVTN, x0 - LVT_ENCLOSURE, y0 - LVT_ENCLOSURE, x1 + LVT_ENCLOSURE,
            y1 + LVT_ENCLOSURE)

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
        far = mcon_start if track > y else mcon_start + (mcons - 1) * 0.36
        column(cell, x, far, track)

    for j, strap in enumerate(gates):
        gx0 = x0 + STRIP + j * pitch
        gx1 = gx0 + l
        if strap is None:
            pad = y1 + 0.32
            box(cell, POLY, gx0, y0 - 0.13, gx1, pad + 0.165)
            square(cell, LICON, (gx0 + gx1) / 2, pad, 0.17)
            square(cell, NPC, (gx0 + gx1) / 2, pad, 0.37)
            box(cell, LI, gx0, pad - 0.085, gx1, pad + 0.085)
            square(cell, MCON, (gx0 + gx1) / 2, pad, 0.17)
            box(cell, MET1, centres[j] - 0.13, pad - 0.145, centres[j] + pitch + 0.13,
                pad + 0.145)
        elif strap > y:
            box(cell, POLY, gx0, y0 - 0.13, gx1, strap)
        else:
            box(cell, POLY, gx0, strap, gx1, y1 + 0.13)
    return x0 + len(strips) * STRIP + len(gates) * l, centres


def strap(cell, x0, x1, y):
    box(cell, POLY, x0, y - 0.25, x1, y + 0.25)


def track(cell, xs, y):
    box(cell, MET2, min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)


def write(lib, path):
    from pathlib import Path
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)
