# Draw the kit's devices for the input stage's layout.
# Runs inside KLayout, which holds IHP's PCell library:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -r layout/pcells.py -rd spec=LIST.json -rd out=DEVICES.gds
# LIST.json is a list of {"name": cell name, "pcell": kit PCell, "params": {...}},
# parameters as the PCell's strings ("2u"). Each device becomes a flat cell of
# its own name in DEVICES.gds, drawn one after the other.
import json

import pya

lib = pya.Library.library_by_name("SG13_dev")
if lib is None:
    raise SystemExit("pcells: the kit's PCell library SG13_dev is not loaded (KLAYOUT_PATH?)")

with open(spec) as f:  # noqa: F821 (spec and out come from klayout -rd)
    devices = json.load(f)

layout = pya.Layout()
layout.technology_name = "sg13g2"
known = set(lib.layout().pcell_names())
for device in devices:
    if device["pcell"] not in known:
        raise SystemExit(f"pcells: the kit has no PCell {device['pcell']}")
    variant = layout.create_cell(device["pcell"], "SG13_dev", device["params"])
    if variant is None or variant.bbox().empty():
        raise SystemExit(f"pcells: {device['name']} drew nothing")
    cell = layout.create_cell(device["name"])
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)

# Keep only the named, flattened cells
names = {device["name"] for device in devices}
for index in [c.cell_index() for c in layout.each_cell() if c.name not in names]:
    if layout.is_valid_cell_index(index):
        layout.delete_cell(index)
layout.write(out)  # noqa: F821
print(f"pcells: {len(devices)} devices written to {out}")  # noqa: F821
