# LU.b in its full words on the drawn blocks
#
# Run it in KLayout: klayout -zz -rd gds="A.gds B.gds" -r layout/latchup.py
#
# The kit's rule LU.b asks that every portion of N+Activ inside PWell lie within 20 um of a
# pSD-PWell tie (the kit's DRC rules, section 7.2 Latch-up). The kit's KLayout deck, which signoff
# runs, flags only a diffusion that no part of lies within 20 um, so a long diffusion whose far
# end is out of reach passes there. This check judges every part.
#
# The layers are derived as the kit's deck derives them: PWell is all that is not NWell or PWell
# block, N+Activ is Activ outside pSD and nSD block, and a tie is Activ inside pSD and PWell. The
# deck also cuts a 1 nm ring round each digital substrate region out of PWell; the project's
# blocks draw none, and a layout that does is refused rather than judged without it.
#
# For each block it prints the farthest distance of any part of its N+Activ from a tie, found by
# bisection to 0.005 um on the diffusion left outside the ties' reach. The reach is each tie grown
# by a 64-sided polygon inside the circle, so it falls short of the true distance by at most
# 0.12% (0.024 um at 20 um) and the figure errs on the strict side. It exits 1 when a block
# misses, or when a file is missing, unreadable, holds no N+Activ or more than one top cell.

import math
import sys

import pya

LIMIT_UM = 20.0     # LU.b, the kit's DRC rules, section 7.2
STEP_UM = 0.005     # bisection's end, the kit's grid
SIDES = 64


def region(layout, cell, layer, datatype=0):
    return pya.Region(cell.begin_shapes_rec(layout.layer(layer, datatype)))


def disc(radius_dbu):
    points = [pya.Point(round(radius_dbu * math.cos(2 * math.pi * k / SIDES)),
                        round(radius_dbu * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    return pya.Polygon(points)


def layers(path):
    """N+Activ inside PWell and the pSD-PWell ties of a GDS's one top cell, and its dbu."""
    layout = pya.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, where one is judged")
    cell = tops[0]
    if not region(layout, cell, 60).is_empty():
        raise ValueError(f"{path}: draws DigiSub, whose ring this check does not derive")
    activ = region(layout, cell, 1)
    psd = region(layout, cell, 14)
    nsd_block = region(layout, cell, 7, 21)
    nwell = region(layout, cell, 31)
    pwell_block = region(layout, cell, 46, 21)
    chip = pya.Region(cell.bbox().enlarged(1000000, 1000000))
    pwell = chip - pwell_block - nwell
    nactiv = (activ - (psd + nsd_block)) & pwell
    ties = (activ & psd) & pwell
    if nactiv.is_empty():
        raise ValueError(f"{path}: no N+Activ in PWell to judge")
    return nactiv, ties, layout.dbu


def beyond(nactiv, ties, distance_dbu):
    """The parts of N+Activ farther than the distance from every tie."""
    return nactiv - ties.minkowski_sum(disc(distance_dbu))


def farthest(nactiv, ties, dbu):
    """The farthest distance in um of any part of N+Activ from a tie, or inf without a tie."""
    if ties.is_empty():
        return math.inf
    low, high = 0, int(round(1.0 / dbu))
    while not beyond(nactiv, ties, high).is_empty():
        low, high = high, high * 2
        if high * dbu > 10000:
            return math.inf
    step = max(1, int(round(STEP_UM / dbu)))
    while high - low > step:
        middle = (low + high) // 2
        if beyond(nactiv, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def judge(path):
    """Prints one block's figure and its parts out of reach; returns True when it meets LU.b."""
    nactiv, ties, dbu = layers(path)
    worst = farthest(nactiv, ties, dbu)
    name = path.rsplit("/", 1)[-1]
    if worst == math.inf:
        print(f"latchup: {name}: FAIL, N+Activ with no substrate tie in reach (LU.b, at most {LIMIT_UM} um)")
        return False
    met = worst <= LIMIT_UM
    print(f"latchup: {name}: farthest N+Activ {worst:.3f} um from a substrate tie, "
          f"at most {LIMIT_UM} um (LU.b): {'pass' if met else 'FAIL'}")
    if not met:
        for polygon in beyond(nactiv, ties, int(round(LIMIT_UM / dbu))).each():
            box = polygon.bbox().to_dtype(dbu)
            centre = box.center()
            print(f"latchup: {name}:   beyond {LIMIT_UM} um: {box} centred at ({centre.x:.2f}, {centre.y:.2f})")
    return met


def main(paths):
    if not paths:
        print("latchup: FAIL, no GDS named (-rd gds=\"A.gds B.gds\")")
        return 1
    failed = 0
    for path in paths:
        try:
            if not judge(path):
                failed += 1
        except Exception as error:   # a file that can't be judged fails, never passes
            print(f"latchup: {path}: FAIL, cannot judge: {error}")
            failed += 1
    print(f"latchup: {len(paths) - failed} of {len(paths)} layouts meet LU.b")
    return 1 if failed else 0


sys.exit(main(globals().get("gds", "").split()))
