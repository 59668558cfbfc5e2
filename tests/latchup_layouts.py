# Small layouts with known answers for layout/latchup.py, written by
# klayout -zz -rd out=DIR -r tests/latchup_layouts.py
#
# Every case has a 1 um square substrate tie (Activ in pSD) at the origin. An N+ diffusion is
# Activ alone. Each case's farthest distance is named in tests/test_latchup.py.

import os

import pya

ACTIV, PSD, NWELL, PWELL_BLOCK, DIGISUB = (1, 0), (14, 0), (31, 0), (46, 21), (60, 0)


def write(name, shapes, tie=True, tops=1):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for k in range(1, tops):
        layout.create_cell(f"other{k}").shapes(layout.layer(*ACTIV)).insert(pya.DBox(0, 0, 1, 1))
    drawn = list(shapes)
    if tie:
        drawn += [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.1, -0.1, 1.1, 1.1))]
    for layer, (x1, y1, x2, y2) in drawn:
        cell.shapes(layout.layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))
    layout.write(os.path.join(out, name + ".gds"))


# far end 19 um and 21 um right of the tie's edge at x = 1
write("near", [(ACTIV, (17, 0, 20, 1))])
write("far", [(ACTIV, (17, 0, 22, 1))])
# a long diffusion that starts 5 um from the tie and ends 25 um from it: the kit's deck passes it
write("long", [(ACTIV, (6, 0, 26, 1))])
# a diagonal: far corner (13, 13) is 16.97 um from the tie's corner (1, 1), and (17, 17) is 22.63
write("diagonal_near", [(ACTIV, (12, 12, 13, 13))])
write("diagonal_far", [(ACTIV, (16, 16, 17, 17))])
# two diffusions, 18 um and 22 um out, drawn in both orders
write("two_ascending", [(ACTIV, (18, 0, 19, 1)), (ACTIV, (22, 0, 23, 1))])
write("two_descending", [(ACTIV, (22, 0, 23, 1)), (ACTIV, (18, 0, 19, 1))])
# only diffusions that are not N+ in PWell 30 um out: P+ in pSD, N+ in NWell, N+ under PWell
# block; the near N+ diffusion ends 9 um out
write("not_nplus", [(ACTIV, (9, 0, 10, 1)),
                    (ACTIV, (30, 0, 31, 1)), (PSD, (29.9, -0.1, 31.1, 1.1)),
                    (ACTIV, (30, 5, 31, 6)), (NWELL, (29, 4, 32, 7)),
                    (ACTIV, (30, 10, 31, 11)), (PWELL_BLOCK, (29, 9, 32, 12))])
# a pSD diffusion inside NWell 2 um from an N+ diffusion is not a tie: the real tie is 21 um off
write("tie_in_nwell", [(ACTIV, (19, 0, 22, 1)),
                       (ACTIV, (24, 0, 25, 1)), (PSD, (23.9, -0.1, 25.1, 1.1)), (NWELL, (23.5, -1, 26, 2))])
# garbled and refused inputs
write("no_tie", [(ACTIV, (5, 0, 6, 1))], tie=False)
write("no_nplus", [])
write("two_tops", [(ACTIV, (5, 0, 6, 1))], tops=2)
write("digisub", [(ACTIV, (5, 0, 6, 1)), (DIGISUB, (-5, -5, 10, 10))])
with open(os.path.join(out, "garbled.gds"), "wb") as handle:
    handle.write(b"this is not a GDS stream\n" * 4)
