import json

import pya

# DEVICE VARIANTS
with open(spec) as file:  # noqa: F821 (given by -rd)
    variants = json.load(file)

layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    raise SystemExit("the SG13_dev PCell library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

# ONE CELL EACH
for name, (pcell, params) in variants.items():
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"no PCell {pcell} for {name}")
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)

# KEEP THE NAMED CELLS
for index in [cell.cell_index() for cell in layout.each_cell() if cell.name not in variants]:
    if layout.is_valid_cell_index(index):
        layout.delete_cell(index)
layout.write(out)  # noqa: F821
