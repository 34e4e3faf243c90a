import os
import pya

# OUTPUT
out = globals().get("out") or "build/devices/npn13G2.gds"
if os.path.dirname(out):
    os.makedirs(os.path.dirname(out), exist_ok=True)

# KIT PCELL
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

if pya.Library.library_by_name("SG13_dev", "sg13g2") is None:
    raise RuntimeError("library SG13_dev is not loaded, set KLAYOUT_PATH to the kit's libs.tech/klayout")

variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
if variant is None:
    raise RuntimeError("the kit's PCell npn13G2 could not be created")

# The static copy carries no library reference, so the file reads the same
# without the kit's KLayout setup.
static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
layout.delete_cell(variant.cell_index())
static.name = "npn13G2"

layout.write(out)
print(f"npn13G2 written to {out}, box {static.dbbox()}")
