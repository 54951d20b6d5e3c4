# =============================================================================
# pcells.py  kit PCells to one GDS each, run inside klayout
# =============================================================================
# Run as: klayout -zz -rd spec=FILE.json -rd out=FOLDER -r layout/pcells.py
# The kit's PCells are made one after the other in a single process, each
# flattened into its own file, because the library is not safe to drive from
# several processes or threads at once.

import json
import os

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("pcells.py: library SG13_dev not found, check KLAYOUT_PATH")

for name, kind, params in json.load(open(spec)):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    device = layout.create_cell(kind, "SG13_dev", params)
    if device is None:
        raise SystemExit(f"pcells.py: no PCell {kind}")
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(os.path.join(out, name + ".gds"))
