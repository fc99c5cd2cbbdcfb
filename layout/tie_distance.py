# Largest distance from N+ Activ outside NWell to a substrate tie
#
# The kit's latch-up rule LU.b allows no part of N+ Activ outside NWell to lie
# more than 20 um from a pSD tie in the p-well. The kit's deck flags only a
# polygon that lies wholly beyond that distance, so a long device whose ends
# are tied passes even where its middle is not. This measures every part.
#
#   klayout -zz -r layout/tie_distance.py       GDS=file CELL=name (defaults: the core)
#
# It prints the largest distance, where it lies and its margin, and fails when
# the distance is over the limit or cannot be measured.
import math
import os
import sys

import pya

gds = os.environ.get("GDS", "build/layout/core.gds")
cell_name = os.environ.get("CELL", "core")
limit = 20.0  # um, LU.b
steps = 64  # sides of the polygon that stands for a circle
resolution = 0.005  # um


def fail(message):
    print(f"tie_distance: {message}", file=sys.stderr)
    raise SystemExit(1)


if not os.path.isfile(gds):
    fail(f"no layout at {gds}")
layout = pya.Layout()
try:
    layout.read(gds)
except RuntimeError as error:
    fail(f"cannot read {gds}: {error}")
if not layout.has_cell(cell_name):
    fail(f"no cell {cell_name} in {gds}")
cell = layout.cell(cell_name)
dbu = layout.dbu


def region(layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index))


# Layers and derivations as in the kit's deck
activ = region(1, 0)
psd = region(14, 0)
nsd_block = region(7, 21)
cont = region(6, 0)
nwell = region(31, 0)
pwell_block = region(46, 21)
digisub = region(60, 0)
extent = pya.Region(cell.bbox())
pwell = extent - pwell_block - nwell - (digisub - digisub.sized(-1))
n_activ = (activ - psd - nsd_block) & pwell
# A tie is p+ Activ in the p-well, with or without a contact, as in the kit's
# deck. The npn13G2 cell's p+ ring has no contact of its own.
ties = (activ & psd) & pwell
ties.merge()
contacted = ties.interacting(cont)

if n_activ.is_empty():
    fail(f"no N+ Activ outside NWell in {cell_name}, nothing to measure")
if contacted.is_empty():
    fail(f"no contacted substrate tie in {cell_name}")


def circle(radius):
    # Vertices on the circle, so the polygon lies inside it and a distance is
    # read at most 0.12 % long.
    points = [pya.Point(round(radius * math.cos(2 * math.pi * k / steps)),
                        round(radius * math.sin(2 * math.pi * k / steps)))
              for k in range(steps)]
    return pya.SimplePolygon(points)


def convex(region):
    # Convex pieces grow fast, where a merged ring mesh with its holes does not.
    pieces = []
    for polygon in region.each():
        pieces += polygon.decompose_convex(pya.Polygon.PO_any)
    return pieces


def beyond(pieces, distance_um):
    # N+ Activ left over once every tie is grown by the distance
    radius = distance_um / dbu
    if radius < 1:
        return n_activ.dup()
    shape = circle(radius)
    grown = pya.Region()
    for piece in pieces:
        grown.insert(piece.minkowski_sum(shape, False))
    return n_activ - grown


def largest(taps):
    taps = convex(taps)
    # Bisect on the distance, and give the leftmost place that is last covered,
    # since the layout is mirrored and the worst place may come twice.
    low, high = 0.0, math.hypot(cell.dbbox().width(), cell.dbbox().height())
    if not beyond(taps, high).is_empty():
        fail("N+ Activ beyond the cell's own diagonal from every tie")
    while high - low > resolution:
        middle = (low + high) / 2
        if beyond(taps, middle).is_empty():
            high = middle
        else:
            low = middle
    spots = sorted(beyond(taps, low).each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    return high, spots[0].bbox().to_dtype(dbu).center()


distance, far = largest(ties)
margin = limit - distance
verdict = "met" if margin >= 0 else "missed"
print(f"tie_distance {cell_name}: largest {distance:.2f} um at ({far.x:.2f}, {far.y:.2f}), "
      f"limit {limit:.1f} um, margin {margin:.2f} um, {verdict}")
# Reported only: the same distance counting only the ties that carry a contact
distance, far = largest(contacted)
print(f"tie_distance {cell_name}: to a contacted tie {distance:.2f} um at ({far.x:.2f}, {far.y:.2f})")
if margin < 0:
    raise SystemExit(1)
