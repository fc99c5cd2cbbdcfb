# Write test layouts from lists of boxes
#
#   klayout -zz -r tests/gds_from_boxes.py    BOXES="a.txt b.txt" OUT=folder
#
# Each list becomes OUT/NAME.gds with one cell, ties. Each line of a list is
# "layer datatype x1 y1 x2 y2" in um; '#' starts a comment.
import os
import sys

import pya

for boxes in os.environ["BOXES"].split():
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ties")
    with open(boxes) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split("#")[0].split()
            if not fields:
                continue
            if len(fields) != 6:
                print(f"gds_from_boxes: {boxes}:{number}: not six fields", file=sys.stderr)
                raise SystemExit(1)
            x1, y1, x2, y2 = map(float, fields[2:])
            cell.shapes(layout.layer(int(fields[0]), int(fields[1]))).insert(pya.DBox(x1, y1, x2, y2))
    name = os.path.splitext(os.path.basename(boxes))[0]
    layout.write(os.path.join(os.environ["OUT"], name + ".gds"))
