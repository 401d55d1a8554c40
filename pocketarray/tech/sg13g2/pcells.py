# Runs inside `klayout -zz`, where the kit's SG13_dev PCell library is registered.
# Usage: klayout -zz -r pcells.py -rd request=REQUEST.json -rd out=FOLDER
import json
import os
import sys

import pya

PIN_LAYERS = {(5, 2): "GatPoly", (8, 2): "Metal1", (31, 2): "NWell"}
DRAWN_LAYERS = {(5, 0): "GatPoly", (8, 0): "Metal1"}  # for PCells that draw no pin shapes (lv pmos)
REPORTED_LAYERS = {(1, 0): "Activ", (5, 0): "GatPoly", (8, 0): "Metal1", (14, 0): "pSD",
                   (31, 0): "NWell", (32, 0): "nBuLay", (44, 0): "ThickGateOx", (36, 0): "MIM",
                   (67, 0): "Metal5", (126, 0): "TopMetal1"}


def box_list(box):
    return [[box.left, box.bottom], [box.right, box.top]]


def describe(layout, cell):
    pins = []
    drawn = []
    layers = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        region = pya.Region(cell.begin_shapes_rec(index)).merged()
        if region.is_empty():
            continue
        if key in REPORTED_LAYERS:
            layers[REPORTED_LAYERS[key]] = box_list(region.bbox())
        if key in PIN_LAYERS:
            for polygon in region.each():
                pins.append({"layer": PIN_LAYERS[key], "xy": box_list(polygon.bbox())})
        if key in DRAWN_LAYERS:
            for polygon in region.each():
                drawn.append({"layer": DRAWN_LAYERS[key], "xy": box_list(polygon.bbox())})
    for shapes in (pins, drawn):
        shapes.sort(key=lambda pin: (pin["layer"], pin["xy"][0][0], pin["xy"][0][1]))
    return {"bbox": box_list(cell.bbox()), "pins": pins, "drawn": drawn, "layers": layers}


def main():
    request_path = globals().get("request") or os.environ.get("PA_REQUEST")
    out_folder = globals().get("out") or os.environ.get("PA_OUT")
    if not request_path or not out_folder:
        sys.stderr.write("pcells.py: give -rd request=FILE -rd out=FOLDER\n")
        sys.exit(2)
    with open(request_path) as handle:
        request = json.load(handle)

    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        sys.stderr.write("pcells.py: the SG13_dev library is not registered (set KLAYOUT_PATH)\n")
        sys.exit(2)

    # ONE CELL A DEVICE
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    report = {}
    for name, device in sorted(request.items()):
        if library.layout().pcell_declaration(device["pcell"]) is None:
            sys.stderr.write(f"pcells.py: SG13_dev has no PCell {device['pcell']}\n")
            sys.exit(2)
        variant = layout.create_cell(device["pcell"], "SG13_dev", device["params"])
        if variant is None:
            sys.stderr.write(f"pcells.py: {device['pcell']} refused {device['params']}\n")
            sys.exit(2)
        holder = layout.create_cell(name)
        holder.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        holder.flatten(True)
        report[name] = describe(layout, holder)

    # DROP THE PCELL VARIANTS
    keep = {layout.cell_by_name(name) for name in request}
    for cell_index in [c.cell_index() for c in layout.each_cell()]:
        if cell_index not in keep:
            layout.delete_cell(cell_index)

    os.makedirs(out_folder, exist_ok=True)
    layout.write(os.path.join(out_folder, "devices.gds"))
    with open(os.path.join(out_folder, "devices.json"), "w") as handle:
        json.dump(report, handle, indent=1, sort_keys=True)


main()
