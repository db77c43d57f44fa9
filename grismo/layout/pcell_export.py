# Device export from the kit's PCells
#
# Runs inside KLayout: klayout -zz -rd request=REQUEST.json -r pcell_export.py
# The request lists devices as {"name", "pcell", "params", "path"}; each device is
# written, flattened, as the only cell of its own GDS file.

import json
import sys

import pya

# Drop the PCells' pin and text shapes, so that the top cell's labels are the only pins
DROPPED = {(8, 2), (5, 2), (10, 2), (31, 2), (63, 0)}

request_path = globals().get("request")
if not request_path:
    print("pcell_export: no request given (-rd request=FILE)")
    sys.exit(2)

with open(request_path) as handle:
    devices = json.load(handle)

# Write no timestamps, so that two exports of one device are equal byte for byte
options = pya.SaveLayoutOptions()
options.gds2_write_timestamps = False

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    print("pcell_export: the kit's SG13_dev library is not loaded (check KLAYOUT_PATH)")
    sys.exit(2)

for device in devices:
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001

    # Place the PCell variant
    declaration = library.layout().pcell_declaration(device["pcell"])
    if declaration is None:
        print(f"pcell_export: SG13_dev has no PCell {device['pcell']}")
        sys.exit(2)
    variant = layout.add_pcell_variant(library, declaration.id(), device["params"])
    top = layout.create_cell(device["name"])
    top.insert(pya.CellInstArray(variant, pya.Trans()))

    # Flatten and clean
    top.flatten(True)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in DROPPED:
            top.shapes(index).clear()
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())

    layout.write(device["path"], options)
    print(f"pcell_export: {device['name']} ({device['pcell']} {device['params']})")
