# without KLAYOUT_PATH set to the kit's klayout folder, the SG13_dev library is missing
import json

import pya

spec = json.loads(device)
layout = pya.Layout()
layout.dbu = 0.001
variant = layout.create_cell(spec["pcell"], "SG13_dev", spec["params"])
if variant is None:
    raise RuntimeError(f"SG13_dev has no PCell {spec['pcell']}")

top = layout.create_cell(name)
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)
