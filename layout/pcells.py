# Kit PCells for the driver layout
# Run by layout/pdrv.py as klayout -zz -r layout/pcells.py -rd spec=JSON -rd out=GDS.

import json

import pya

library = pya.Library.library_by_name("SG13_dev")
layout = pya.Layout()
layout.dbu = 0.001

# Draw each PCell on its own and keep it as a plain cell
with open(spec) as file:
    wanted = json.load(file)
for name, (pcell, params) in wanted.items():
    print(f"pcell {name}: {pcell} {params}", flush=True)
    proxy = layout.create_cell(pcell, library.name(), params)
    cell = layout.create_cell(name)
    cell.copy_tree(proxy)
    cell.flatten(True)
    layout.delete_cell(proxy.cell_index())

layout.write(out)
print(f"wrote {out}", flush=True)
