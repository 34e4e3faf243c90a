import os
import re

import pya

sizing_path = globals().get("sizing", "design/bgr/sizing.tcl")
out_path = globals().get("out", "build/devices/rppd_unit.gds")

# READ SIZING
values = {}
with open(sizing_path) as handle:
    for line in handle:
        match = re.match(r"\s*set\s+sizing\((\w+)\)\s+(\S+)\s*$", line)
        if match:
            values[match.group(1)] = match.group(2)
width = float(values["unit_w"])
length = float(values["unit_l"])

# PLACE PCELL
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise RuntimeError("library SG13_dev not found, check KLAYOUT_PATH")
params = {
    "w": f"{width:g}u",
    "l": f"{length:g}u",
    "b": "0",
    "m": "1",
    "NumberOfSegments": 1,
}
device = layout.create_cell("rppd", "SG13_dev", params)
if device is None:
    raise RuntimeError("PCell rppd not created")
top = layout.create_cell("rppd_unit")
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)

# WRITE
os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
layout.write(out_path)
box = top.dbbox()
print(f"rppd_unit w={width:g} l={length:g} bbox={box}")
