# Kit PCells of the core
import os
import sys

root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [root, root + "/pycell4klayout-api/source/python"]

import pya
import sg13g2_pycell_lib  # noqa: F401

# Each variant gets a name of its own, because the kit's GDS already holds cells called nmosHV and rppd.
devices = {
    "core_ef1_sink": ("nmosHV", {"w": "90u", "l": "0.5u", "ng": 20}),
    "core_ef2_sink": ("nmosHV", {"w": "72u", "l": "0.5u", "ng": 16}),
    "core_bleed": ("nmosHV", {"w": "28u", "l": "1u", "ng": 8}),
    "core_switch": ("nmosHV", {"w": "400u", "l": "0.45u", "ng": 80}),
    "core_ra": ("rppd", {"w": "12.4u", "l": "2u", "b": 0}),
    "core_rb": ("rppd", {"w": "8.19u", "l": "2u", "b": 0}),
    "core_sink_r": ("rppd", {"w": "4u", "l": "3.9u", "b": 0}),
    "core_load_unit": ("rppd", {"w": "2.2u", "l": "7.35u", "b": 0}),
}
folder = sys.argv[-1] if len(sys.argv) > 1 and not sys.argv[-1].endswith(".py") else os.environ.get("OUT", "build/layout/pcells")
os.makedirs(folder, exist_ok=True)


def split_switch_strips(layout, cell):
    # Keep the drain contacts in the lower half of each finger and the source
    # contacts in the upper half, so that no drain strip runs beside a source
    # strip. Odd strips are the drains, as layout/core_cascode.tcl wires them.
    # The silicided diffusion carries each strip's current the rest of the way,
    # which adds about 0.2 ohm to the switch's 4.8 ohm.
    pitch, first, height = 0.83, 0.15, 5.0
    split_low, split_high = 2.4, 2.6
    for layer, datatype in ((6, 0), (8, 0), (8, 2)):
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        shapes = cell.shapes(index)
        for shape in list(shapes.each()):
            box = shape.dbbox()
            drain = round((box.center().x - first) / pitch) % 2 == 1
            if layer == 6:
                if (drain and box.top > split_low) or (not drain and box.bottom < split_high):
                    shapes.erase(shape)
            elif drain:
                shapes.replace(shape, pya.DBox(box.left, 0, box.right, split_low + 0.05).to_itype(layout.dbu))
            else:
                shapes.replace(shape, pya.DBox(box.left, split_high - 0.05, box.right, height).to_itype(layout.dbu))


for name, (pcell, params) in devices.items():
    # Flatten the variant into a plain cell
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    variant = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    if name == "core_switch":
        split_switch_strips(layout, top)

    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    print(f"pcells: wrote {path}: {pcell} {params}, extent {top.dbbox()}")
