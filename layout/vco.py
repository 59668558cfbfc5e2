# Oscillator core layout

from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build/layout/vco.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# The axis of symmetry is y = 0, with outp above and outn below. The half cell holds the outp
# side and half of every shared device (two in parallel make the schematic's one), and its mirror
# image is the outn side. A shared net crosses the axis where a wire meets its own mirror image;
# only the two straps that take each output to the other side's coupling capacitors do not.

# Columns from the left: coupling capacitors, start column (class-B tail, its switch, start
# pair), class-C column (switch, NMOS pair), PMOS column (tail, pair), references, and the
# degeneration capacitor. Each column rises from the supply rails on the axis to the tank wire.
# devices start 1.5 um off the axis, clear of the 0.6 um ties on the rails
ROW = 1.5
X_START = 53.5
X_CLASSC = 69.3
X_PMOS = 81.5
X_REF = 99.4
X_DEGEN = 114.0
TANK_LOW = 24.2
# The tank wire carries the pairs' drain currents, at most 4.1 mA peak and 2.0 mA rms a device
# at fast (schematic, code 16). TopMetal1 (15 mA/um) under TopMetal2 (16 mA/um), 5 um wide, is
# about 7 mohm/sq, so the farthest drain sits under 0.04 ohm from the coil pin, against the
# coil's 3.07 ohm of series loss.
TANK_WIDTH = 5.0
TANK_LEFT, TANK_RIGHT = 49.8, 94.0
TANK_HIGH = TANK_LOW + TANK_WIDTH
# gate lines from the capacitors over the tank wire to the PMOS column
GATEPP_Y = 32.0
TAILGATE_Y = 33.2
# The straps carry the coupling capacitors' current to the other side, about 3 mA peak:
# 3 um of TopMetal2 holds 48 mA, and 3 um is its 2 um minimum with room for a TopVia2.
STRAP_WIDTH = 3.0
STRAP_T, STRAP_B = 44.0, 38.0

layout = pya.Layout()
layout.dbu = 0.001
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.shapes(index[layer]).insert(pya.DBox(x1, y1, x2, y2))


def label(cell, layer, text, x, y, width=0.3):
    number, _ = LAYERS[layer]
    shape = pya.DBox(snap(x) - width / 2, snap(y) - width / 2, snap(x) + width / 2, snap(y) + width / 2)
    cell.shapes(index[layer]).insert(shape)
    cell.shapes(layout.layer(number, 2)).insert(shape)
    cell.shapes(layout.layer(number, 25)).insert(pya.DText(text, snap(x), snap(y)))


def via_array(cell, via, x1, y1, x2, y2, size=0.19, space=0.29, margin=0.06):
    columns = max(1, int((x2 - x1 - 2 * margin + space) // (size + space)))
    rows = max(1, int((y2 - y1 - 2 * margin + space) // (size + space)))
    x0 = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    y0 = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * (size + space), y0 + row * (size + space)
            box(cell, via, x, y, x + size, y + size)


def stack(cell, low, high, x1, y1, x2, y2):
    """Via stack from Metal<low> to Metal<high> over one rectangle; level 6 is TopMetal1, whose
    TopVia1 needs 0.42 um of TopMetal1 around it."""
    for level in range(low, high + 1):
        box(cell, METALS[level - 1], x1, y1, x2, y2)
    for level in range(low, high):
        if level == 5:
            via_array(cell, "TopVia1", x1, y1, x2, y2, size=0.42, space=0.42, margin=0.42)
        else:
            via_array(cell, VIAS[level - 1], x1, y1, x2, y2)


def via_at(cell, via, x, y):
    box(cell, via, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def line(cell, layer, x1, y1, x2, y2, width=0.3):
    """A straight wire of the given width between two points on a vertical or horizontal."""
    box(cell, layer, min(x1, x2) - width / 2, min(y1, y2) - width / 2,
        max(x1, x2) + width / 2, max(y1, y2) + width / 2)


def pcell(name, params):
    return layout.create_cell(name, "SG13_dev", params)


def place(cell, child, x, y, rotation=pya.DTrans.R0):
    cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rotation, pya.DVector(x, y))))


class Device:
    """A kit MOSFET with the even diffusions joined at the top and the odd ones at the bottom,
    its gates closed in poly around it, and one gate contact with a Metal2 pad at mid height on
    the left."""

    def __init__(self, cell, kind, width, length, fingers, x, y):
        self.x, self.y, self.finger = x, y, width / fingers
        pitch = length + 0.38
        place(cell, pcell(kind, {"w": f"{width}u", "l": f"{length}u", "ng": str(fingers)}), x, y)
        strips = [x + 0.07 + pitch * k for k in range(fingers + 1)]
        top, bottom = y + self.finger, y
        for k, left in enumerate(strips):
            box(cell, "Metal1", left, top if k % 2 == 0 else bottom, left + 0.16,
                top + 0.62 if k % 2 == 0 else bottom - 0.62)
        self.even = (strips[0], strips[fingers - fingers % 2] + 0.16)
        self.odd = (strips[1], strips[fingers - 1 + fingers % 2] + 0.16)
        box(cell, "Metal1", self.even[0], top + 0.30, self.even[1], top + 0.62)
        box(cell, "Metal1", self.odd[0], bottom - 0.30, self.odd[1], bottom - 0.62)
        right = x + 0.34 + pitch * (fingers - 1) + length
        box(cell, "GatPoly", x - 0.80, top + 0.18, right, top + 0.48)
        box(cell, "GatPoly", x - 0.80, bottom - 0.18, right, bottom - 0.48)
        box(cell, "GatPoly", x - 0.80, bottom - 0.48, x - 0.50, top + 0.48)
        self.gate = (x - 0.65, y + self.finger / 2)
        gx, gy = self.gate
        box(cell, "Cont", gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
        box(cell, "Metal1", gx - 0.13, gy - 0.2, gx + 0.13, gy + 0.2)
        via_at(cell, "Via1", gx, gy)
        # a 0.3 x 0.5 um pad keeps the 0.144 um2 minimum area of Metal2 and Metal3 (M2.d)
        box(cell, "Metal2", gx - 0.15, gy - 0.25, gx + 0.15, gy + 0.25)
        self.top = top + 0.30          # the top bar spans top .. top + 0.32
        self.right = strips[-1] + 0.16
        # A device stacked 1.2 um above keeps its poly ring 0.24 um from this one's (Gat.b),
        # and the two bars overlap.
        self.above = top + 1.2


def join(cell, low, high):
    """Join the top bar of one device to the bottom bar of the device stacked on it."""
    box(cell, "Metal1", max(low.even[0], high.odd[0]), low.top, min(low.even[1], high.odd[1]), high.y - 0.30)


def to_rail(cell, device):
    """Take the bottom bar down to the rail on the axis."""
    box(cell, "Metal1", device.odd[0], 0.3, device.odd[1], device.y - 0.30)


def diode(cell, device):
    """Join the top bar to the gate contact on the left, in Metal1."""
    gx, gy = device.gate
    box(cell, "Metal1", gx - 0.13, device.top, device.even[1], device.top + 0.32)
    box(cell, "Metal1", gx - 0.13, gy, gx + 0.13, device.top + 0.32)


def tap(cell, device, x):
    """Take the top bar sideways to a Via1 at x, for a Metal2 line."""
    box(cell, "Metal1", min(x - 0.15, device.even[0]), device.top, max(x + 0.15, device.even[1]), device.top + 0.32)
    via_at(cell, "Via1", x, device.top + 0.16)
    return device.top + 0.16


def drain_stack(cell, device):
    """Take the top bar straight up into the tank wire through every level. The stack spans the
    whole bar, because the 0.32 um bar alone holds only 0.32 mA (1 mA/um)."""
    stack(cell, 1, 5, device.even[0], device.top, device.even[1], TANK_HIGH)
    via_array(cell, "TopVia1", device.even[0], TANK_LOW, device.even[1], TANK_HIGH, size=0.42, space=0.42, margin=0.42)


def gate_stack(cell, device, high):
    """Vias from the gate's Metal2 pad up to Metal<high>."""
    gx, gy = device.gate
    for level in range(2, high):
        box(cell, METALS[level], gx - 0.15, gy - 0.25, gx + 0.15, gy + 0.25)
        via_at(cell, VIAS[level - 1], gx, gy)


def resistor(cell, length, x, y):
    """An upright 0.5 um rppd from y; returns its lower and upper head centres."""
    place(cell, pcell("rppd", {"w": "0.5u", "l": f"{length}u", "b": "0"}), x, y)
    return (x + 0.25, y - 0.28), (x + 0.25, y + length + 0.28)


def capacitor(cell, side, x, y):
    place(cell, pcell("cmim", {"w": f"{side}u", "l": f"{side}u"}), x, y)


half = layout.create_cell("half")

# Coupling capacitors from the axis up, their top plates joined into one plate on outn
capacitor(half, 24.5, 0.6, ROW)        # couplepp, bottom plate gatepp
# 1.8 um between the capacitors leaves 0.6 um between their bottom plates (MIM.c)
capacitor(half, 21.5, 26.9, ROW)       # couplenp, bottom plate gatenp
capacitor(half, 6.0, 42.4, 25.0)       # tailfeedp, bottom plate tailgatep
# plate joins, well over the 1.64 um TopMetal1 minimum
box(half, "TopMetal1", 23.5, 10.0, 28.5, 14.0)
box(half, "TopMetal1", 43.5, 21.5, 46.5, 26.5)

# gate bias resistors under their capacitors, upper heads stacked to the bottom plates
pp_low, pp_high = resistor(half, 10, 22.0, 1.6)
np_low, np_high = resistor(half, 10, 45.5, 1.6)
stack(half, 1, 5, pp_high[0] - 0.4, pp_high[1] - 0.4, pp_high[0] + 0.4, pp_high[1] + 0.4)
stack(half, 1, 5, np_high[0] - 0.4, np_high[1] - 0.4, np_high[0] + 0.4, np_high[1] + 0.4)
# common-mode sense resistor from outp
sense_low, sense_high = resistor(half, 10, 50.2, 1.6)

# Lower heads to the divider on the axis: biaspp to pbias, biasnp and sense to nbias
PBIAS_X, NBIAS_X = 29.28, 48.58
for (x, y), target in ((pp_low, PBIAS_X), (np_low, NBIAS_X), (sense_low, NBIAS_X)):
    box(half, "Metal1", x - 0.23, 0.6, x + 0.23, y + 0.15)
    box(half, "Metal1", min(x, target) - 0.15, 0.6, max(x, target) + 0.15, 0.9)
    box(half, "Metal1", target - 0.15, 0, target + 0.15, 0.9)

# Start column: class-B tail, its switch and the start pair in series
tailb = Device(half, "nmos", 100, 0.5, 10, X_START + 3.44, ROW)
switchb = Device(half, "nmos", 20, 0.13, 4, X_START + 10.24, tailb.above)
start = Device(half, "nmos", 96, 0.13, 24, X_START, switchb.above)
# class-C column: switch and NMOS pair
switchc = Device(half, "nmos", 40, 0.13, 8, X_CLASSC, ROW)
# The pair sits level with the start pair, so the tall joint to its switch is on commonc, a
# common-mode node, and its drains meet the tank wire as directly as the others.
pairn = Device(half, "nmos", 64, 0.13, 16, X_CLASSC, start.y)
# PMOS column: tail and pair
tailp = Device(half, "pmos", 200, 0.25, 20, X_PMOS, ROW)
pairp = Device(half, "pmos", 120, 0.13, 24, X_PMOS, tailp.above)
for low, high in ((tailb, switchb), (switchb, start), (switchc, pairn), (tailp, pairp)):
    join(half, low, high)
for device in (start, pairn, pairp):
    drain_stack(half, device)

# References: copy, reference and tail diode in the PMOS column's well, then the tail bias
# resistor and the NMOS tail leg and diode
copy = Device(half, "pmos", 5, 0.5, 1, X_REF, ROW)
reference = Device(half, "pmos", 5, 0.5, 1, X_REF + 2.2, ROW)
taildiode = Device(half, "pmos", 5, 0.25, 1, X_REF + 4.4, ROW)
tailbias_low, tailbias_high = resistor(half, 10, X_REF + 6.8, 5.0)
tailleg = Device(half, "nmos", 2, 0.5, 1, X_REF + 9.1, ROW)
ndiode = Device(half, "nmos", 2, 0.5, 1, X_REF + 11.3, ROW)
for device in (reference, taildiode, ndiode):
    diode(half, device)

# Rails on the axis: vss with a substrate tie under the NMOS columns and references, vdd with a
# well tie under the PMOS column and references. The well spans both halves.
for left, right in ((51.0, 79.5), (X_REF + 8.0, X_REF + 13.6)):
    place(half, pcell("ptap1", {"w": f"{right - left - 0.4}u", "l": "0.6u"}), left + 0.2, 0)
    box(half, "Metal1", left, 0, right, 0.7)
place(half, pcell("ntap1", {"w": "23u", "l": "0.6u"}), X_PMOS + 0.1, 0)
box(half, "Metal1", X_PMOS - 0.3, 0, X_REF + 5.4, 0.7)
# the well encloses the PMOS diffusions by 0.31 um (NW.c)
box(half, "NWell", X_PMOS - 0.31, 0, X_REF + 5.64, 18.01)
for device in (tailb, switchc, tailp, copy, reference, taildiode, tailleg, ndiode):
    to_rail(half, device)
# Every part of an NMOS diffusion lies within 20 um of a substrate tie (LU.b). The rail's tie
# leaves the upper ends of the start and class-C pairs, up to 22.3 um above it, so a tie beside
# each pair takes them in: the start pair's on its left, at most 13.4 um from its farthest part,
# and the class-C pair's in the 3.4 um between it and the well, at most 9.4 um from its farthest
# part. Each has a Metal1 strap down to the vss rail.
place(half, pcell("ptap1", {"w": "1.2u", "l": "2.5u"}), 51.2, 16.5)
box(half, "Metal1", 51.4, 0, 52.2, 17.0)
place(half, pcell("ptap1", {"w": "1.0u", "l": "2.5u"}), 78.6, 19.0)
box(half, "Metal1", 78.7, 0, 79.5, 21.5)

# vss spine on Metal4 along the axis, from the divider's foot to the degeneration capacitor.
# Its 1 um (2 mA/um) carries the capacitors' return, 1.8 mA peak a side at fast, in antiphase.
box(half, "Metal4", 0, 0, X_DEGEN + 25.6, 0.5)
for left, right in ((51.6, 53.2), (X_REF + 12.8, X_REF + 13.6)):
    stack(half, 1, 4, left, 0.3, right, 0.9)
# The class-C switches return up to 2.8 mA at fast, more than the rail's 1.4 um of Metal1
# holds, so the vss pin sits on their bars with a stack to the spine, 0.4 um off the axis to
# keep 0.21 um from the nreference line (M3.b).
stack(half, 1, 4, switchc.odd[0], 0.4, switchc.odd[1], 0.9)

# Shared nets down to the axis on Metal2: the enables, tailb, commonb, commonc and the references
to_axis = []
for device in (tailb, switchb, switchc, reference, taildiode, tailleg, ndiode):
    to_axis.append(device.gate)
to_axis.append((66.6, tap(half, tailb, 66.6)))
to_axis.append((67.4, tap(half, switchb, 67.4)))
to_axis.append((78.2, tap(half, switchc, 78.2)))
to_axis.append((X_REF - 1.4, tap(half, copy, X_REF - 1.4)))
for x, y in to_axis:
    box(half, "Metal2", x - 0.15, 0, x + 0.15, y + 0.15)
NREFERENCE = [tailb.gate[0], X_REF - 1.4, tailleg.gate[0], ndiode.gate[0]]
box(half, "Metal3", NREFERENCE[0] - 0.15, 0, NREFERENCE[-1] + 0.15, 0.15)

# ibias from the reference's gate to the copy's, and tailbias from the diode to the resistor's
# lower head and the tail leg's drain
line(half, "Metal2", copy.gate[0], copy.gate[1], reference.gate[0], reference.gate[1])
line(half, "Metal2", taildiode.gate[0], taildiode.gate[1], tailbias_low[0], taildiode.gate[1])
box(half, "Metal2", tailbias_low[0] - 0.15, taildiode.gate[1], tailbias_low[0] + 0.15, tailbias_low[1] + 0.15)
via_at(half, "Via1", *tailbias_low)
box(half, "Metal1", tailbias_low[0] - 0.23, tailleg.top, tailleg.even[1], tailbias_low[1] + 0.15)

# Gates: gatenp on Metal4 from its capacitor to the NMOS pair
box(half, "Metal4", 47.5, 9.4, 48.8, 10.0)
via_array(half, "Via4", 47.5, 9.4, 48.8, 10.0)
gate_stack(half, pairn, 4)
GATENP_Y = 9.7
line(half, "Metal4", 47.6, GATENP_Y, pairn.gate[0], GATENP_Y)
line(half, "Metal4", pairn.gate[0], GATENP_Y, *pairn.gate)
# gatepp on Metal3 over the tank wire, tailgatep on Metal4, down the PMOS column's left side
box(half, "Metal5", 20.0, 26.0, 21.0, GATEPP_Y + 0.45)
stack(half, 3, 5, 20.0, GATEPP_Y - 0.45, 21.0, GATEPP_Y + 0.45)
# 0.6 um from the drain stack, whose Metal3 is over 5 um wide (M3.f)
GATEPP_X = pairp.gate[0] - 0.15
line(half, "Metal3", 20.5, GATEPP_Y, GATEPP_X, GATEPP_Y)
line(half, "Metal3", GATEPP_X, GATEPP_Y, GATEPP_X, pairp.gate[1])
gate_stack(half, pairp, 3)
box(half, "Metal5", 46.0, 31.0, 47.0, TAILGATE_Y + 0.45)
stack(half, 4, 5, 46.0, TAILGATE_Y - 0.45, 47.0, TAILGATE_Y + 0.45)
TAILGATE_X = X_PMOS - 1.6
line(half, "Metal4", 46.5, TAILGATE_Y, TAILGATE_X, TAILGATE_Y)
line(half, "Metal4", TAILGATE_X, TAILGATE_Y, TAILGATE_X, tailp.gate[1])
line(half, "Metal4", TAILGATE_X, tailp.gate[1], *tailp.gate)
gate_stack(half, tailp, 4)
# tail bias resistor's upper head to the tail gate line
stack(half, 1, 4, tailbias_high[0] - 0.4, tailbias_high[1] - 0.4, tailbias_high[0] + 0.4, tailbias_high[1] + 0.4)
line(half, "Metal4", tailbias_high[0], tailbias_high[1], TAILGATE_X, tailbias_high[1])

# outn from the coupling capacitors' plate to the start pair's gate, 2 um under the tank wire
# (TM1.b, 1.64 um)
box(half, "TopMetal1", 47.0, 19.6, X_START - 0.5, 22.2)
stack(half, 2, 6, X_START - 2.6, 19.6, X_START - 0.5, 22.2)

# Tank wire, with the sense resistor's upper head stacked into its left end
box(half, "TopMetal1", TANK_LEFT, TANK_LOW, TANK_RIGHT, TANK_HIGH)
box(half, "TopMetal2", TANK_LEFT, TANK_LOW, TANK_RIGHT, TANK_HIGH)
via_array(half, "TopVia2", TANK_LEFT, TANK_LOW, TANK_RIGHT, TANK_HIGH, size=0.9, space=1.06, margin=0.5)
box(half, "Metal2", sense_high[0] - 0.15, sense_high[1] - 0.15, sense_high[0] + 0.15, TANK_LOW)
via_at(half, "Via1", *sense_high)
stack(half, 2, 6, TANK_LEFT, TANK_LOW, TANK_LEFT + 2.1, TANK_HIGH)

# Degeneration capacitor: top plate to sourcep at the PMOS column's middle bar, bottom plate to
# vss on the spine. Its plate crosses the axis into its mirror image.
capacitor(half, 25.0, X_DEGEN, ROW)
box(half, "Metal5", X_DEGEN - 0.6, 0, X_DEGEN + 25.6, ROW)
via_array(half, "Via4", X_DEGEN - 0.5, 0.05, X_DEGEN + 25.5, 0.45)
# sourcep carries the PMOS pair's pulses, 4.1 mA peak at fast: 2.2 um of TopMetal1 holds 33 mA
box(half, "Metal1", tailp.even[1] - 0.2, tailp.top, X_PMOS + 15.4, tailp.top + 0.32)
stack(half, 1, 6, X_PMOS + 13.1, 11.0, X_PMOS + 15.4, 13.2)
box(half, "TopMetal1", X_PMOS + 13.1, 11.0, X_DEGEN + 1.0, 13.2)

# Top cell: both halves, the straps, the divider on the axis and the labels
top = layout.create_cell("vco")
place(top, half, 0, 0)
place(top, half, 0, 0, pya.DTrans.M0)

# Each strap takes one side's capacitor plate across the axis to the other side's tank wire.
for x, sign in ((STRAP_T, 1), (STRAP_B, -1)):
    box(top, "TopMetal2", x, sign * 6.0, x + STRAP_WIDTH, -sign * (TANK_LOW + 1.0))
    top_low, top_high = sorted((sign * 3.0, sign * 6.0))
    via_array(top, "TopVia2", x, top_low, x + STRAP_WIDTH, top_high, size=0.9, space=1.06, margin=0.5)
    box(top, "TopMetal2", x, -sign * (TANK_LOW + 1.0), 56.0, -sign * (TANK_HIGH - 1.0))

# common-mode divider on the axis: vss foot, 28 um to pbias, 17.7 um to nbias
for length, right in ((28, PBIAS_X - 0.28), (17.7, NBIAS_X - 0.28)):
    place(top, pcell("rppd", {"w": "0.5u", "l": f"{length}u", "b": "0"}), right, -0.25, pya.DTrans.R90)
box(top, "Metal1", PBIAS_X - 0.15, -0.23, PBIAS_X + 1.19, 0.23)
stack(top, 1, 4, 0.3, -0.35, 1.1, 0.35)
# Metal2 lines meet the Metal3 nreference line on the axis
for x in NREFERENCE:
    via_at(top, "Via2", x, 0)

label(top, "TopMetal2", "outp", 72.0, TANK_LOW + TANK_WIDTH / 2, width=1.0)
label(top, "TopMetal2", "outn", 72.0, -TANK_LOW - TANK_WIDTH / 2, width=1.0)
label(top, "Metal2", "classb_enable", switchb.gate[0], 0)
label(top, "Metal2", "classc_enable", switchc.gate[0], 0)
label(top, "Metal2", "ibias", reference.gate[0], 0)
# the vdd pin sits at the middle of the PMOS tails' bars, which take the current straight off the rail
label(top, "Metal1", "vdd", X_PMOS + 6.0, 0)
label(top, "Metal1", "vss", (switchc.odd[0] + switchc.odd[1]) / 2, 0)

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
print(f"vco: wrote {OUTPUT}")
