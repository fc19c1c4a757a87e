import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[0:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import pya
import sg13g2_pycell_lib  # registers the SG13_dev library

output, specs = sys.argv[1], sys.argv[2:]
if not specs:
    sys.exit('usage: devices.py OUT.gds "NAME PCELL KEY=VALUE ..." ...')
layout = pya.Layout()
layout.dbu = 0.001

# One PCell at a time, each copied flat into a cell of its own name
for spec in specs:
    name, pcell, *pairs = spec.split()
    params = {}
    for pair in pairs:
        key, value = pair.split("=")
        params[key] = int(value) if value.isdigit() else value
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        sys.exit(f"devices.py: the kit has no PCell {pcell}")
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    cell.flatten(True)

keep = {spec.split()[0] for spec in specs}
for cell in list(layout.each_cell()):
    if cell.name not in keep:
        layout.delete_cell(cell.cell_index())
layout.write(output)
