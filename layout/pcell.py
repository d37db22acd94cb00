# --------------------------------------------------------------------------
# pcell.py
# Kit PCells written one at a time
# --------------------------------------------------------------------------
# Run by KLayout (klayout -zz -r layout/pcell.py -rd jobs=FILE); every job
# gives a cell name, an SG13_dev PCell, its parameters and the GDS to write.

import json

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise RuntimeError("SG13_dev is not loaded: set KLAYOUT_PATH to the kit's klayout folder")

for job in json.load(open(jobs)):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    device = layout.create_cell(job["pcell"], "SG13_dev", job["params"])
    if device is None:
        raise RuntimeError(f"no PCell {job['pcell']}")
    top = layout.create_cell(job["name"])
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    top.write(job["gds"])
