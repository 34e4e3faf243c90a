import os
import re

import pya

sizing_path = globals().get("sizing", "design/bgr/sizing.tcl")
block_path = globals().get("block", "hydsize/block.tcl")
units_path = globals().get("units", "layout/units.tcl")
out_path = globals().get("out", "build/devices/mos.gds")

# DEVICE KINDS
kinds = {}
with open(block_path) as handle:
    for line in handle:
        match = re.match(r"\s+(x\w+)\s+sg13_lv_(pmos|nmos)\s", line)
        if match:
            kinds[match.group(1)] = match.group(2)
if not kinds:
    raise RuntimeError(f"{block_path} lists no sg13_lv device")

# TABLES
# Rows of a Tcl list variable written as `set NAME {` ... `}`, one row a line.
def rows(path, variable, pattern):
    with open(path) as handle:
        text = handle.read()
    table = re.search(r"set %s \{(.*?)\n\}" % re.escape(variable), text, re.S)
    if table is None:
        raise RuntimeError(f"{path} has no {variable} table")
    found = []
    for line in table.group(1).strip().splitlines():
        match = re.match(pattern, line)
        if match is None:
            raise RuntimeError(f"{path}: cannot read '{line.strip()}'")
        found.append(match.groups())
    return found


sizes = {device: (float(width), float(length))
         for device, width, length, count in rows(sizing_path, "sizing(mos)", r"\s*(x\w+)\s+\{(\S+) (\S+) (\d+)\}\s*$")}
missing = sorted(set(kinds) - set(sizes))
if missing:
    raise RuntimeError(f"{sizing_path} has no size for {' '.join(missing)}")

units = {}
for device, count in rows(units_path, "layout_units", r"\s*(x\w+)\s+(\d+)\s*$"):
    if device not in kinds:
        raise RuntimeError(f"{units_path}: {device} is no MOS device of the block")
    if int(count) < 1:
        raise RuntimeError(f"{units_path}: {device} takes {count} units")
    units[device] = int(count)


def cell_name(kind, width, length):
    return f"{kind}_w{width:g}_l{length:g}".replace(".", "p")


# KIT PCELLS
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
if pya.Library.library_by_name("SG13_dev", "sg13g2") is None:
    raise RuntimeError("library SG13_dev is not loaded, set KLAYOUT_PATH to the kit's libs.tech/klayout")

made = set()
for device in sorted(kinds):
    kind = kinds[device]
    width, length = sizes[device]
    width = round(width / units.get(device, 1), 3)
    name = cell_name(kind, width, length)
    if name in made:
        continue
    variant = layout.create_cell(kind, "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u", "ng": 1, "m": 1})
    if variant is None:
        raise RuntimeError(f"the kit's PCell {kind} could not be created")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    layout.delete_cell(variant.cell_index())
    static.name = name
    made.add(name)
    print(f"{name} box {static.dbbox()}")

os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
layout.write(out_path)
print(f"{len(made)} MOS cells written to {out_path}")
