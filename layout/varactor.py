# Varactor layout

from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build/layout/varactor.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# Each half holds four units of w=30u l=0.25u ng=15, as the schematic's instances
UNIT_WIDTH = 30.0
FINGERS = 15
LENGTH = 0.25
FINGER = UNIT_WIDTH / FINGERS
# finger pitch of the kit's nmos at l=0.25u, and its unit's extent
PITCH = 0.63
UNIT_SPAN = 9.75
# The isolated p-well, w=30u l=20u as in the schematic, centred on the axis. Its hole is 27.9 by
# 17.9 um inside the 1.05 um n-well ring.
WELL_W = 30.0
WELL_L = 20.0
WELL_X = 0.0
HOLE_X = WELL_X + 1.05
HOLE_RIGHT = WELL_X + WELL_W - 1.05
HOLE_TOP = WELL_L / 2 - 1.05
CENTRE = WELL_X + WELL_W / 2
# Two units a row, with a 4.5 um gap on the centre line for the gate riser
UNIT_X = (CENTRE - 2.25 - UNIT_SPAN, CENTRE + 2.25)
# P-taps 0.78 um tall and 0.6 um from the ring. Each n+ row lies 0.61 um from a tap, so that the
# p-well that Magic draws under every diffusion closes over the gap and the bodies reach vctrl.
TAP_HEIGHT = 0.78
TAP_LEFT = HOLE_X + 0.6
TAP_RIGHT = HOLE_RIGHT - 0.6
ROW_A = TAP_HEIGHT / 2 + 0.61
# One poly bar joins the gates of both rows: 0.18 um end cap, 0.34 um bar, 0.18 um end cap
BAR_LOW = ROW_A + FINGER + 0.18
BAR_HIGH = BAR_LOW + 0.34
ROW_B = BAR_HIGH + 0.18
UPPER_TAP = ROW_B + FINGER + 0.61
# vctrl straps on Metal2 at both ends of the hole, over the ring's contacts. vctrl carries only
# the charging of the channels and the well, so 2.2 um of Metal2 is ample.
# Coupling capacitor above the well, 40 um square, its bottom plate on the gates. 2.5 um between
# the ring and the capacitor hold the riser's via stack clear of both.
COUPLE = 40.0
COUPLE_X = CENTRE - COUPLE / 2
COUPLE_LOW = WELL_L / 2 + 2.5
# The gate riser is 3 um of Metal2 (about 0.3 ohm, against the 10 ohm or so of series loss that
# a varactor half of Q 20 has at 2.44 GHz), stacked to Metal5 under the bottom plate's edge.
RISER = 3.0
# Bias resistor beside the coupling capacitor, 1.4 um clear of its bottom plate, its far head on vvar
RESISTOR_X = COUPLE_X + COUPLE + 2.0
RESISTOR_LENGTH = 10.0
RESISTOR_LOW = COUPLE_LOW + 0.5
VVAR_X = RESISTOR_X + 1.0
# About 5 mA peak flows in each tank wire (2.44 GHz, 1 V across about 0.3 pF). The TopMetal1 plate
# runs on into an 8 um bar under TopMetal2 as wide as the plate, a few milliohms against the
# half's 10 ohm, and far inside what either thick metal carries.
TANK_GAP = 1.5
TANK_WIDTH = 8.0
# Filter capacitor, 70 um square, right of the resistors and centred on the axis. Its bottom plate
# keeps 1.4 um from the vvar stack.
FILTER = 70.0
FILTER_X = VVAR_X + 4.0
# Substrate tie between the well and the resistors, joined to the filter's bottom plate by two
# Metal5 tabs that clear the vvar stack on the axis by 2 um
SUB_X = WELL_X + WELL_W + 1.0  # 1 um from the ring's n-well
SUB_TAB = (4.0, 7.0)

# The axis of symmetry is y = 0, with outp above and outn below.
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("varactor")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.shapes(index[layer]).insert(pya.DBox(x1, y1, x2, y2))


def label(cell, layer, text, x, y, width=0.3):
    number, _ = LAYERS[layer]
    pin = layout.layer(number, 2)
    x, y = snap(x), snap(y)
    box(cell, layer, x - width / 2, y - width / 2, x + width / 2, y + width / 2)
    cell.shapes(pin).insert(pya.DBox(x - width / 2, y - width / 2, x + width / 2, y + width / 2))
    cell.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y))


def via_array(cell, via, x1, y1, x2, y2, size=0.19, space=0.29, margin=0.06):
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    columns = max(1, int((x2 - x1 - 2 * margin + space) // (size + space)))
    rows = max(1, int((y2 - y1 - 2 * margin + space) // (size + space)))
    x0 = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    y0 = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * (size + space)
            y = y0 + row * (size + space)
            box(cell, via, x, y, x + size, y + size)


def stack(cell, low, high, x1, y1, x2, y2):
    """Via stack from Metal<low> to Metal<high> over one rectangle."""
    for level in range(low, high + 1):
        box(cell, METALS[level - 1], x1, y1, x2, y2)
    for level in range(low, high):
        via_array(cell, VIAS[level - 1], x1, y1, x2, y2)


def pcell(name, params):
    return layout.create_cell(name, "SG13_dev", params)


def place(cell, child, x, y, transform=pya.DTrans.R0):
    cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(transform, pya.DVector(x, y))))


def tap(cell, x1, y1, x2, y2):
    """A p-tap of the isolated well. The kit's ptap1 PCell carries a sub! text, which Magic takes
    for the substrate, so the well's taps are drawn: 0.03 um of pSD round the diffusion, and
    contacts 0.16 um on a 0.34 um pitch, 0.08 um inside it."""
    box(cell, "Activ", x1, y1, x2, y2)
    box(cell, "pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    box(cell, "Metal1", x1 + 0.08, y1 + 0.09, x2 - 0.08, y2 - 0.09)
    via_array(cell, "Cont", x1, y1, x2, y2, size=0.16, space=0.18, margin=0.08)


UNIT_CELL = pcell("nmos", {"w": f"{UNIT_WIDTH}u", "l": f"{LENGTH}u", "ng": str(FINGERS)})


def unit(cell, x, low, flip):
    """One varactor unit with its diffusions joined to the nearer tap: down to the axis tap for
    row A, whose gates are joined above it, or up to the upper tap for row B (flip)."""
    place(cell, UNIT_CELL, x, low)
    strips = [x + 0.07 + PITCH * k for k in range(FINGERS + 1)]
    # into the tap's Metal1, which starts 0.09 um inside its diffusion
    reach = (low + FINGER, UPPER_TAP + 0.2) if flip else (TAP_HEIGHT / 2 - 0.2, low)
    for strip in strips:
        box(cell, "Metal1", strip, reach[0], strip + 0.16, reach[1])


# One half, above the axis; the outn half is its mirror image
half = layout.create_cell("half")

# rows A and B, two units each, with one poly bar between them
for x in UNIT_X:
    unit(half, x, ROW_A, False)
    unit(half, x, ROW_B, True)
    # the bar runs 0.1 um past the outer fingers, for the 0.07 um poly around their contacts
    box(half, "GatPoly", x + 0.24, BAR_LOW, x + 0.44 + PITCH * (FINGERS - 1) + LENGTH, BAR_HIGH)
    for k in range(FINGERS):
        centre = x + 0.34 + PITCH * k + LENGTH / 2
        box(half, "Cont", centre - 0.08, (BAR_LOW + BAR_HIGH) / 2 - 0.08, centre + 0.08, (BAR_LOW + BAR_HIGH) / 2 + 0.08)
    # Metal1 over the bar keeps 0.22 um from the diffusion strips of both rows
    box(half, "Metal1", x + 0.34, BAR_LOW + 0.04, x + 0.34 + PITCH * (FINGERS - 1) + LENGTH, BAR_HIGH - 0.04)
    via_array(half, "Via1", x + 0.34, BAR_LOW + 0.04, x + 0.34 + PITCH * (FINGERS - 1) + LENGTH, BAR_HIGH - 0.04,
              margin=0.03)

# the upper tap, on vctrl with the diffusions of row B
tap(half, TAP_LEFT, UPPER_TAP, TAP_RIGHT, UPPER_TAP + TAP_HEIGHT)

# Gate bar on Metal2 over both units, 1.2 um wide over the 0.26 um Metal1 bar so that the far
# fingers see little resistance, and the riser up to the coupling capacitor
gate_middle = (BAR_LOW + BAR_HIGH) / 2
box(half, "Metal2", UNIT_X[0], gate_middle - 0.6, UNIT_X[1] + UNIT_SPAN, gate_middle + 0.6)
box(half, "Metal2", CENTRE - RISER / 2, gate_middle, CENTRE + RISER / 2, COUPLE_LOW)
stack(half, 2, 5, CENTRE - RISER / 2, COUPLE_LOW - 1.8, CENTRE + RISER / 2, COUPLE_LOW - 0.3)

# coupling capacitor, top plate to outp, bottom plate to the gates
couple = pcell("cmim", {"w": f"{COUPLE}u", "l": f"{COUPLE}u"})
place(half, couple, COUPLE_X, COUPLE_LOW)
plate = couple.dbbox_per_layer(index["TopMetal1"])

# Bias resistor; the near head joins the bottom plate on Metal5, the far head vvar on Metal2
place(half, pcell("rppd", {"w": "0.5u", "l": f"{RESISTOR_LENGTH}u", "b": "0"}), RESISTOR_X, RESISTOR_LOW)
near = RESISTOR_LOW + RESISTOR_LENGTH + 0.07
box(half, "Metal1", RESISTOR_X + 0.02, near, RESISTOR_X + 2.0, near + 0.36)
stack(half, 1, 5, RESISTOR_X + 0.8, near - 0.4, RESISTOR_X + 2.0, near + 0.8)
box(half, "Metal5", COUPLE_X + COUPLE, near - 0.4, RESISTOR_X + 2.0, near + 0.8)
far = RESISTOR_LOW - 0.43
box(half, "Metal2", RESISTOR_X + 0.02, far, VVAR_X + 0.5, far + 0.36)
box(half, "Via1", RESISTOR_X + 0.155, far + 0.085, RESISTOR_X + 0.345, far + 0.275)

# tank wire above the coupling capacitor, its TopVia2 0.9 um on a 1.96 um pitch, 0.6 um inside
TANK_LOW = COUPLE_LOW + COUPLE + TANK_GAP
box(half, "TopMetal1", COUPLE_X + plate.left, COUPLE_LOW + plate.top - 0.5, COUPLE_X + plate.right, TANK_LOW + TANK_WIDTH)
box(half, "TopMetal2", COUPLE_X + plate.left, TANK_LOW, COUPLE_X + plate.right, TANK_LOW + TANK_WIDTH)
via_array(half, "TopVia2", COUPLE_X + plate.left, TANK_LOW, COUPLE_X + plate.right, TANK_LOW + TANK_WIDTH,
          size=0.9, space=1.06, margin=0.6)

# substrate tie's tab on Metal5 to the filter's bottom plate
stack(half, 1, 5, SUB_X, SUB_TAB[0], SUB_X + 1.0, SUB_TAB[1])
box(half, "Metal5", SUB_X, SUB_TAB[0], FILTER_X, SUB_TAB[1])

place(top, half, 0, 0)
place(top, half, 0, 0, pya.DTrans.M0)

# Isolated p-well, rotated so that its 30 um run along the axis, with a contact ring
well = pcell("isolbox", {"w": f"{WELL_W}u", "l": f"{WELL_L}u", "cont_ring": "O"})
place(top, well, HOLE_RIGHT, -HOLE_TOP, pya.DTrans.R90)

# the tap on the axis, joined with the diffusions of both rows A
tap(top, TAP_LEFT, -TAP_HEIGHT / 2, TAP_RIGHT, TAP_HEIGHT / 2)

# vctrl straps over the ring and the taps at both ends of the hole. The ring's contact row runs
# 0.54 um outside the hole.
for side in (-1, 1):
    ring = CENTRE + side * (WELL_W / 2 - 1.05 + 0.54)
    inner = CENTRE + side * (WELL_W / 2 - 1.05 - 0.6 - 0.1)
    outer = ring + side * 0.31
    x1, x2 = sorted((outer, CENTRE + side * (WELL_W / 2 - 1.05 - 0.6 - 0.75)))
    box(top, "Metal2", x1, -UPPER_TAP - TAP_HEIGHT, x2, UPPER_TAP + TAP_HEIGHT)
    for y in (0.0, UPPER_TAP + TAP_HEIGHT / 2, -UPPER_TAP - TAP_HEIGHT / 2):
        via_array(top, "Via1", inner, y - 0.3, inner - side * 0.6, y + 0.3)
    via_array(top, "Via1", ring - 0.095, -UPPER_TAP, ring + 0.095, UPPER_TAP, margin=0.0)
box(top, "Metal2", WELL_X - 2.0, -0.5, HOLE_X + 1.0, 0.5)
label(top, "Metal2", "vctrl", WELL_X - 1.5, 0.0)

# substrate tie, the kit's p-tap
place(top, pcell("ptap1", {"w": "1.0u", "l": f"{2 * SUB_TAB[1]}u"}), SUB_X, -SUB_TAB[1])
box(top, "Metal1", SUB_X + 0.08, -SUB_TAB[1] + 0.09, SUB_X + 0.92, SUB_TAB[1] - 0.09)
label(top, "Metal2", "vss", SUB_X + 0.5, 0.0)
box(top, "Metal2", SUB_X, -0.5, SUB_X + 1.0, 0.5)
via_array(top, "Via1", SUB_X, -0.5, SUB_X + 1.0, 0.5)

# vvar line between both far heads, and its stack to the filter's top plate. vvar carries no
# current at rest; the strap is 4 um tall for TopMetal1's least width of 1.64 um.
box(top, "Metal2", VVAR_X - 0.5, -RESISTOR_LOW + 0.07, VVAR_X + 0.5, RESISTOR_LOW - 0.07)
stack(top, 2, 5, VVAR_X - 0.5, -2.0, VVAR_X + 1.5, 2.0)
box(top, "TopMetal1", VVAR_X - 0.5, -2.0, VVAR_X + 1.5, 2.0)
via_array(top, "TopVia1", VVAR_X - 0.5, -2.0, VVAR_X + 1.5, 2.0, size=0.42, space=0.42, margin=0.5)
label(top, "Metal2", "vvar", VVAR_X, 5.0)

# filter capacitor, top plate on vvar, bottom plate on vss
filter_cap = pcell("cmim", {"w": f"{FILTER}u", "l": f"{FILTER}u"})
place(top, filter_cap, FILTER_X, -FILTER / 2)
filter_plate = filter_cap.dbbox_per_layer(index["TopMetal1"])
box(top, "TopMetal1", VVAR_X - 0.5, -2.0, FILTER_X + filter_plate.left + 0.5, 2.0)

# The gate nodes keep the schematic's names, which the tuning deck probes (xvaractor.gatep)
label(top, "Metal2", "gatep", CENTRE, WELL_L / 2 + 0.5, width=1.0)
label(top, "Metal2", "gaten", CENTRE, -WELL_L / 2 - 0.5, width=1.0)
label(top, "TopMetal1", "outp", CENTRE, TANK_LOW + TANK_WIDTH / 2, width=1.0)
label(top, "TopMetal1", "outn", CENTRE, -TANK_LOW - TANK_WIDTH / 2, width=1.0)

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
print(f"varactor: wrote {OUTPUT}")
