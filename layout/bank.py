# Switched bank layout

import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build/layout/bank.gds"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# bit: unit pairs, switch (w, ng), pull-down (w, ng), unit columns of the array
BITS = {
    4: (16, (88.0, 16), (16.0, 8), 4),
    3: (8, (44.0, 8), (8.0, 4), 2),
    2: (4, (22.0, 4), (4.0, 2), 2),
    1: (2, (11.0, 2), (2.0, 1), 1),
    0: (1, (5.5, 1), (1.0, 1), 1),
}

UNIT = 5.4
FIXED = 27.25
# 1.8 um between MIMs leaves 0.6 um between the Metal5 plates for their links
PITCH = UNIT + 1.8
FINGER_PITCH = 0.51
# tracks for the gate and inverted-bit lines along the axis, on Metal3
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
# node via stacks, clear of the top track
STACK_LOW = 3.4
STACK_HEIGHT = 0.8
# node pad width per unit pair
STACK_WIDTH = 1.2
# ground ties and straps on each side of the axis
STRAP_LOW = 6.6
STRAP_HIGH = 7.4
ARRAY_LOW = 8.6
# side of a grounded Metal4 plate under a bottom plate, about 2 fF
SHIELD = 4.6
MSB_PLATES = 3
RESISTOR_LOW = 4.0
RESISTOR_LENGTH = 80.0
RESISTOR_PITCH = 2.0
# About 10 mA peak flows in each tank wire. TopMetal1 (18 mohm/sq) under TopMetal2
# (11 mohm/sq), 20 um wide and about 125 um long, is 0.04 ohm end to end and about 0.015 ohm
# seen by units tapped along it. Both sides then add 0.03 ohm to the bank's 0.43 ohm of series
# loss at Q 75, which costs about 6% of Q. TopMetal1 alone would cost about 15%.
TANK_WIDTH = 20.0
# TopMetal1 must keep 0.6 um from every MIM (MIM.e)
TANK_GAP = 2.0

# The axis of symmetry is y = 0, with outp above and outn below.
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("bank")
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


def place(cell, child, x, y, mirror=False, flip=False):
    rotation = pya.DTrans.M0 if mirror else pya.DTrans.M90 if flip else pya.DTrans.R0
    transform = pya.DTrans(rotation, pya.DVector(x, y))
    cell.insert(pya.DCellInstArray(child.cell_index(), transform))


# Transistor with its straps
def transistor(name, width, fingers):
    """An sg13_lv_nmos with the even diffusions joined at the top, odd ones at the bottom,
    and the gates joined by poly around the left side to one contact at mid height."""
    cell = layout.create_cell(name)
    finger = round(width / fingers, 3)
    place(cell, pcell("nmos", {"w": f"{width}u", "l": "0.13u", "ng": str(fingers)}), 0, 0)
    strips = [0.07 + FINGER_PITCH * k for k in range(fingers + 1)]
    gates = [0.34 + FINGER_PITCH * k for k in range(fingers)]

    # join even diffusions above and odd ones below
    for k, x in enumerate(strips):
        if k % 2 == 0:
            box(cell, "Metal1", x, finger, x + 0.16, finger + 0.62)
        else:
            box(cell, "Metal1", x, 0, x + 0.16, -0.62)
    even = strips[0::2]
    odd = strips[1::2]
    box(cell, "Metal1", even[0], finger + 0.30, even[-1] + 0.16, finger + 0.62)
    box(cell, "Metal1", odd[0], -0.30, odd[-1] + 0.16, -0.62)

    # close the gate poly above and below the channel, with one contact on the left
    right = gates[-1] + 0.13
    box(cell, "GatPoly", -0.80, finger + 0.18, right, finger + 0.48)
    box(cell, "GatPoly", -0.80, -0.18, right, -0.48)
    box(cell, "GatPoly", -0.80, -0.48, -0.50, finger + 0.48)
    middle = finger / 2
    box(cell, "Cont", -0.73, middle - 0.08, -0.57, middle + 0.08)
    box(cell, "Metal1", -0.78, middle - 0.2, -0.52, middle + 0.2)
    via_array(cell, "Via1", -0.78, middle - 0.15, -0.52, middle + 0.15, margin=0.03)
    box(cell, "Metal2", -0.80, middle - 0.2, -0.50, middle + 0.2)
    return cell


def resistor():
    return pcell("rppd", {"w": "0.5u", "l": f"{RESISTOR_LENGTH}u", "b": "0"})


def unit_cap():
    return pcell("cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"})


# One side of one bit
def half(bit):
    """The outp half of a bit, drawn above the axis; the outn half is its mirror image."""
    pairs, (switch_width, switch_fingers), (pull_width, pull_fingers), columns = BITS[bit]
    cell = layout.create_cell(f"half{bit}")
    switch_finger = switch_width / switch_fingers
    switch_span = 0.07 + FINGER_PITCH * switch_fingers + 0.16
    rows = pairs // columns

    # place the pull-down with its drains on the switch's node bar
    pull = transistor(f"pulldown{bit}", pull_width, pull_fingers)
    pull_finger = pull_width / pull_fingers
    bar = switch_finger / 2 + 0.30
    place(cell, pull, 0, bar + 0.62)
    pull_top = bar + 0.62 + pull_finger

    # Draw the node pad and its stack to Metal5 right of both devices. The pad's width follows
    # the unit count, so that it adds the same capacitance to ground per unit and the small
    # bits keep their binary weight. The via count then follows the bit's current too.
    pad_left = switch_span + 0.5
    pad_right = pad_left + STACK_WIDTH * pairs
    box(cell, "Metal1", 0.07, bar, pad_right, bar + 0.32)
    box(cell, "Metal1", pad_left, bar, pad_right, STACK_LOW + STACK_HEIGHT)
    stack(cell, 1, 5, pad_left, STACK_LOW, pad_right, STACK_LOW + STACK_HEIGHT)

    # tie the substrate above the pull-down
    tie_low = STRAP_LOW
    tie_width = max(pull_fingers * FINGER_PITCH + 0.3, 1.0)
    tie = pcell("ptap1", {"w": f"{tie_width}u", "l": "0.78u"})
    place(cell, tie, 0, tie_low)
    box(cell, "Metal1", 0.07, pull_top + 0.30, 0.07 + tie_width - 0.14, tie_low + 0.64)
    via_array(cell, "Via1", 0.07, tie_low + 0.1, 0.07 + tie_width - 0.14, tie_low + 0.64)

    # place the bias resistor next to the node pad, and the divider resistor beside it
    array_right = columns * PITCH - 0.6
    resistor_x = pad_right + 1.0
    place(cell, resistor(), resistor_x, RESISTOR_LOW)
    place(cell, resistor(), resistor_x + RESISTOR_PITCH, RESISTOR_LOW)
    head_low = RESISTOR_LOW - 0.43
    # Link the node to the bias resistor on Metal3, farther from the substrate than Metal1,
    # because the link's length does not follow the unit count.
    box(cell, "Metal3", pad_right - 0.2, head_low, resistor_x + 0.48, head_low + 0.30)
    for level in ("Metal2", "Metal3"):
        box(cell, level, resistor_x + 0.02, head_low - 0.01, resistor_x + 0.48, head_low + 0.31)
    for via in ("Via1", "Via2"):
        box(cell, via, resistor_x + 0.155, head_low + 0.055, resistor_x + 0.345, head_low + 0.245)
    far = RESISTOR_LOW + RESISTOR_LENGTH + 0.13

    # Join the bias taps of both sides on Metal4 outside the array. Under it, the line would
    # couple to the bottom plates by rows, not by units.
    bias_x = max(resistor_x + 0.9, array_right + 0.5)
    joint_right = max(bias_x + 1.0, resistor_x + RESISTOR_PITCH + 0.48)
    box(cell, "Metal1", resistor_x + 0.02, far, joint_right, far + 0.30)
    stack(cell, 1, 4, bias_x - 0.3, far, bias_x + 1.0, far + 1.3)
    box(cell, "Metal4", bias_x, -0.5, bias_x + 0.7, far + 1.3)

    # join the gates on Metal2 across the axis
    box(cell, "Metal2", -0.80, -0.5, -0.50, bar + 0.62 + pull_finger / 2)
    cell.resistor_x = resistor_x

    # place the unit array above
    for column in range(columns):
        for row in range(rows):
            place(cell, unit_cap(), 0.6 + column * PITCH, ARRAY_LOW + row * PITCH)

    # Join the bottom plates by short links and keep each plate's outline, so that every unit
    # brings about the same fringe capacitance to ground whatever its bit.
    for column in range(columns):
        x = column * PITCH
        for row in range(rows):
            y = ARRAY_LOW - 0.6 + row * PITCH
            if row:
                box(cell, "Metal5", x + 2.8, y, x + 3.8, y - 0.6)
            if column:
                box(cell, "Metal5", x, y + 2.8, x - 0.6, y + 3.8)
    box(cell, "Metal5", pad_left, STACK_LOW, pad_right, ARRAY_LOW - 0.6)

    # The pad, resistor link and switch wiring give each node about 2 fF to ground once per
    # bit. At the carry from code 15 to 16 the four lower bits switch off with a share each
    # and bit 4 switches on with one, which raised the extracted DNL from the schematic's
    # 0.39 to 0.47 LSB at fast. Give bit 4 the three missing shares as grounded Metal4 plates
    # under its bottom plates.
    plates = MSB_PLATES if bit == max(BITS) else 0
    units = [(column, row) for column in range(columns) for row in range(rows)][1:plates + 1]
    for column in sorted({column for column, _ in units}):
        centre = 0.6 + column * PITCH + UNIT / 2
        top_row = ARRAY_LOW + max(row for c, row in units if c == column) * PITCH + UNIT / 2
        box(cell, "Metal4", centre - 0.3, STRAP_LOW, centre + 0.3, top_row)
        stack(cell, 2, 4, centre - 0.4, STRAP_LOW, centre + 0.4, STRAP_HIGH)
    for column, row in units:
        centre = 0.6 + column * PITCH + UNIT / 2
        middle = ARRAY_LOW + row * PITCH + UNIT / 2
        box(cell, "Metal4", centre - SHIELD / 2, middle - SHIELD / 2, centre + SHIELD / 2, middle + SHIELD / 2)

    # strap the top plates on TopMetal1 to the tank wire
    for column in range(columns):
        x = 0.6 + column * PITCH
        box(cell, "TopMetal1", x + 0.18, ARRAY_LOW + 0.18, x + UNIT - 0.18, TANK_LOW + 1.0)
    cell.width = max(bias_x + 1.5, resistor_x + RESISTOR_PITCH + 1.5)
    return cell


# tank wires above the tallest array
ROWS = max(pairs // columns for pairs, _, _, columns in BITS.values())
TANK_LOW = ARRAY_LOW + (ROWS - 1) * PITCH + UNIT + 0.6 + TANK_GAP

# Place the bits side by side, largest first
halves = {}
x = FIXED + 4.0
for bit in sorted(BITS, reverse=True):
    cell = half(bit)
    halves[bit] = (cell, x)
    place(top, cell, x, 0)
    place(top, cell, x, 0, mirror=True)
    x += cell.width + 2.0

# Place the switches on the axis
for bit, (cell, origin) in halves.items():
    switch_width, switch_fingers = BITS[bit][1]
    switch = transistor(f"switch{bit}", switch_width, switch_fingers)
    place(top, switch, origin, -switch_width / switch_fingers / 2)

# Place the fixed capacitor at the left end, bottom plate to outn
fixed = pcell("cmim", {"w": f"{FIXED}u", "l": f"{FIXED}u"})
place(top, fixed, 0.6, -FIXED / 2)

# The PCell's TopMetal1 follows its via array, whose margin changes with the size, so the strap to
# outp takes the plate's own edges to avoid a notch.
plate = fixed.dbbox_per_layer(index["TopMetal1"])
box(top, "TopMetal1", 0.6 + plate.left, -FIXED / 2 + plate.top - 0.5, 0.6 + plate.right, TANK_LOW + 1.0)
box(top, "Metal5", 0.6, -FIXED / 2 - 0.6, 0.6 + FIXED, -TANK_LOW - TANK_WIDTH + 0.5)
box(top, "TopMetal1", 0.6, -TANK_LOW - 0.5, 0.6 + FIXED, -TANK_LOW - TANK_WIDTH + 0.5)
via_array(top, "TopVia1", 0.6, -TANK_LOW - 0.5, 0.6 + FIXED, -TANK_LOW - TANK_WIDTH + 0.5,
          size=0.42, space=0.42, margin=0.5)

# Draw the tank wires
bank_right = x
for sign in (1, -1):
    low, high = sign * TANK_LOW, sign * (TANK_LOW + TANK_WIDTH)
    box(top, "TopMetal1", 0, low, bank_right, high)
    box(top, "TopMetal2", 0, low, bank_right, high)
    via_array(top, "TopVia2", 0, low, bank_right, high, size=0.9, space=1.06, margin=0.6)
label(top, "TopMetal1", "outp", 2.0, TANK_LOW + TANK_WIDTH / 2, width=1.0)
label(top, "TopMetal1", "outn", 2.0, -TANK_LOW - TANK_WIDTH / 2, width=1.0)

# Place the drivers and inverters in one row on the axis, right of the bits
library = pya.Layout()
library.read(str(STDCELLS))
DRIVERS = {4: "sg13g2_buf_8", 3: "sg13g2_buf_4", 2: "sg13g2_buf_2", 1: "sg13g2_buf_1", 0: "sg13g2_buf_1"}
# Cells flipped so that both inputs of a bit face each other, between the two outputs,
# which keeps the bit's Metal2 input link clear of the output jogs
FLIPPED = {"sg13g2_inv_1", "sg13g2_buf_4", "sg13g2_buf_2"}
ROW_LOW = -1.89
ROW_HEIGHT = 3.78
imported = {}


def standard_cell(name):
    """Copy a kit cell into the layout once, and return it with its pin shapes."""
    if name not in imported:
        source = library.cell(name)
        cell = layout.create_cell(name)
        cell.copy_tree(source)
        pins = {}
        pin_layer = library.layer(8, 2)
        shapes = pya.Region(source.begin_shapes_rec(pin_layer))
        for text in source.shapes(library.layer(8, 25)).each():
            point = text.text.trans.disp
            for polygon in shapes.each():
                if polygon.inside(point) or polygon.bbox().contains(point):
                    pins[text.text.string] = pya.Region(polygon)
        imported[name] = (cell, pins)
    return imported[name]


def via_point(pins, name, origin, flip=False, width=0.0):
    """A Via1 spot inside a kit pin, the via enclosed by 0.01 um and 0.05 um at its ends."""
    region = pins[name]
    bbox = region.bbox()
    step = 5
    candidates = []
    for xi in range(bbox.left, bbox.right + 1, step):
        for yi in range(bbox.bottom, bbox.top + 1, step):
            for half_x, half_y in ((105, 145), (145, 105)):
                probe = pya.Region(pya.Box(xi - half_x, yi - half_y, xi + half_x, yi + half_y))
                if (probe - region).is_empty():
                    candidates.append((xi, yi))
    if not candidates:
        raise SystemExit(f"no via spot in pin {name}")
    centre = bbox.center()
    xi, yi = min(candidates, key=lambda p: (p[0] - centre.x) ** 2 + (p[1] - centre.y) ** 2)
    if flip:
        return origin[0] + width - xi * library.dbu, origin[1] + yi * library.dbu
    return origin[0] + xi * library.dbu, origin[1] + yi * library.dbu


def track_y(number):
    return -2.7 + TRACK_PITCH * number


def jog(x, y_from, y_to):
    """Via1 at a pin, a Metal2 run to a track, and Via2 onto the track."""
    box(top, "Via1", x - 0.095, y_from - 0.095, x + 0.095, y_from + 0.095)
    low, high = min(y_from, y_to) - 0.2, max(y_from, y_to) + 0.2
    # keep the M2.d area of 0.144 um2
    if high - low < 0.5:
        low, high = (low + high) / 2 - 0.25, (low + high) / 2 + 0.25
    box(top, "Metal2", x - 0.145, low, x + 0.145, high)
    box(top, "Via2", x - 0.095, y_to - 0.095, x + 0.095, y_to + 0.095)


cursor = bank_right + 1.0
row_left = cursor
for number, bit in enumerate(sorted(BITS, reverse=True)):
    inverter, inverter_pins = standard_cell("sg13g2_inv_1")
    driver, driver_pins = standard_cell(DRIVERS[bit])
    cells = []
    for cell in (inverter, driver):
        width = cell.dbbox().right - 0.24
        flip = cell.name in FLIPPED
        place(top, cell, cursor + width if flip else cursor, ROW_LOW, flip=flip)
        cells.append(((cursor, ROW_LOW), flip, width))
        cursor += width
    (inverter_origin, inverter_flip, inverter_width), (driver_origin, driver_flip, driver_width) = cells
    half_cell, origin = halves[bit]

    # run the gate track from the driver to the gate line
    gate_track = track_y(2 * number)
    gx, gy = via_point(driver_pins, "X", driver_origin, driver_flip, driver_width)
    jog(gx, gy, gate_track)
    line_x = origin - 0.65
    box(top, "Via2", line_x - 0.095, gate_track - 0.095, line_x + 0.095, gate_track + 0.095)
    box(top, "Metal3", line_x - 0.2, gate_track - TRACK_WIDTH / 2, gx + 0.2, gate_track + TRACK_WIDTH / 2)

    # run the inverted bit to the divider's near head
    bankb_track = track_y(2 * number + 1)
    ix, iy = via_point(inverter_pins, "Y", inverter_origin, inverter_flip, inverter_width)
    jog(ix, iy, bankb_track)
    head_x = origin + half_cell.resistor_x + RESISTOR_PITCH + 0.25
    head_y = RESISTOR_LOW - 0.28
    jog(head_x, head_y, bankb_track)
    box(top, "Metal3", head_x - 0.2, bankb_track - TRACK_WIDTH / 2, ix + 0.2, bankb_track + TRACK_WIDTH / 2)

    # join the bit input of both cells on Metal2
    ax, ay = via_point(inverter_pins, "A", inverter_origin, inverter_flip, inverter_width)
    bx, by = via_point(driver_pins, "A", driver_origin, driver_flip, driver_width)
    for px, py in ((ax, ay), (bx, by)):
        box(top, "Via1", px - 0.095, py - 0.095, px + 0.095, py + 0.095)
        box(top, "Metal2", px - 0.145, min(py, ay) - 0.145, px + 0.145, max(py, ay) + 0.145)
    box(top, "Metal2", ax - 0.145, ay - 0.145, bx + 0.145, ay + 0.145)
    label(top, "Metal2", f"bank{bit}", (ax + bx) / 2, ay, width=0.25)

    # ground the divider foot on the outn side
    foot_x = origin + half_cell.resistor_x + RESISTOR_PITCH + 0.25
    box(top, "Via1", foot_x - 0.095, -head_y - 0.095, foot_x + 0.095, -head_y + 0.095)
    box(top, "Metal2", foot_x - 0.145, -STRAP_HIGH, foot_x + 0.145, -head_y + 0.2)

row_right = cursor

# Draw the supplies: the row's rails, and Metal2 ground straps on both sides
box(top, "Metal1", row_left, ROW_LOW - 0.22, row_right + 1.5, ROW_LOW + 0.22)
box(top, "Metal1", row_left, ROW_LOW + ROW_HEIGHT - 0.22, row_right, ROW_LOW + ROW_HEIGHT + 0.22)
via_array(top, "Via1", row_right + 0.3, ROW_LOW - 0.22, row_right + 1.5, ROW_LOW + 0.22, margin=0.02)
box(top, "Metal2", row_right + 0.3, -STRAP_HIGH, row_right + 1.5, STRAP_HIGH)
for sign in (1, -1):
    box(top, "Metal2", FIXED + 3.0, sign * STRAP_LOW, row_right + 1.5, sign * STRAP_HIGH)
label(top, "Metal1", "vdd", row_left + 0.5, ROW_LOW + ROW_HEIGHT, width=0.3)
label(top, "Metal2", "vss", row_right + 0.9, STRAP_LOW + 0.4, width=0.5)

# write the GDS
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
print(f"bank: wrote {OUTPUT}")
