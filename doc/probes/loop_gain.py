import sys

from probe_common import MOS, bgr_subcircuit, cell_of, elements, subcircuits


def fail(message):
    sys.exit(f"loop_gain.py: {message}")


if len(sys.argv) < 5:
    fail("usage: loop_gain.py NETLIST OUT NET DEVICE [DEVICE ...]")
source, out, net, *devices = sys.argv[1:]
net = net.lower()
devices = [device.upper() for device in devices]
load = f"{net}_cut"

lines, start, end = bgr_subcircuit(fail, source)
cells = subcircuits(fail, source, lines)
found = elements(fail, source, lines, cells)

# LOAD SIDE
# A device of the list may stand in bgr or in a cell that bgr places once.
moved = {}
for path, cell, index, words in found:
    name = words[0].upper()
    if name not in devices:
        continue
    if name in moved:
        fail(f"{source}: {words[0]} is there twice")
    if path.count(".") > 1:
        fail(f"{source}: {path}{words[0]} sits two cells below bgr, deeper than the cut reaches")
    moved[name] = (path, cell, index)
missing = [device for device in devices if device not in moved]
if missing:
    fail(f"{source}: no {' '.join(missing)} in .subckt bgr")
inside = {f"{path}{lines[index].split()[0].lower()}." for path, _, index in moved.values()}

# NET IN EVERY CELL
# The names of the cut net inside each instance that it reaches through a
# port, by instance path. A device of the load side is not walked into.
local = {"": {net}}
for path, cell, index, words in found:
    if path not in local or f"{path}{words[0].lower()}." in inside:
        continue
    inner, nets = cell_of(fail, source, words, cells)
    if inner is None:
        continue
    ports = {port for port, joined in zip(cells[inner][2], nets) if joined in local[path]}
    if ports:
        local[f"{path}{words[0].lower()}."] = ports

# CUT
# The load side of a device in a cell leaves the cell on a port of its own.
added = {}
for name, (path, cell, index) in moved.items():
    words = lines[index].split()
    if len(words) < 3 or words[2].lower() not in local.get(path, set()):
        fail(f"{source}: {path}{words[0]} has no {net} on its second node: {lines[index]}")
    if path and added.setdefault(cell, (path, f"{words[2].lower()}_cut")) != (path, f"{words[2].lower()}_cut"):
        fail(f"{source}: the load side in {cell} is on more than one of its ports")
for cell, (path, port) in added.items():
    first, last, ports = cells[cell]
    for index in range(first, last):
        if port in [word.lower() for word in lines[index].split()[1:]]:
            fail(f"{source}: net {port} exists already in .subckt {cell}, so it can't name the load side")
for name, (path, cell, index) in moved.items():
    words = lines[index].split()
    words[2] = added[cell][1] if path else load
    lines[index] = " ".join(words)
    moved[name] = f"{path}{words[0]}"

for cell, (path, port) in added.items():
    first, last, ports = cells[cell]
    header = lines[first].split()
    cut = next((at for at, word in enumerate(header) if word.lower() == "params:" or "=" in word), len(header))
    lines[first] = " ".join(header[:cut] + [port] + header[cut:])
    index = next(index for instance_path, owner, index, words in found if f"{instance_path}{words[0].lower()}." == path)
    words = lines[index].split()
    names = [at for at, word in enumerate(words) if "=" not in word and word.lower() != "params:"]
    words.insert(names[-1], load)
    lines[index] = " ".join(words)

# DRIVER SIDE
drivers = []
for path, cell, index, words in found:
    if any(path.startswith(prefix) for prefix in inside):
        continue
    nodes = [word.lower() for word in words[1:]]
    if path == "" and load in nodes:
        fail(f"{source}: net {load} exists already, so it can't name the load side")
    if path not in local or words[0].upper() in moved or cell_of(fail, source, words, cells)[0] is not None:
        continue
    if not local[path] & set(nodes):
        continue
    gate_of_mos = len(words) > 5 and nodes[1] in local[path] and any(MOS.match(word) for word in words[5:7])
    if gate_of_mos:
        fail(f"{source}: the gate of {path}{words[0]} is on {net} but it is not on the load side")
    drivers.append(f"{path}{words[0]}")
if not drivers:
    fail(f"{source}: nothing but the load side is on {net}")

# PORTS
# The driver side keeps the net's own name and both sides become the last ports.
header = lines[start].split()
cut = next((index for index, word in enumerate(header) if word.lower() == "params:" or "=" in word), len(header))
lines[start] = " ".join(header[:cut] + [net, load] + header[cut:])
with open(out, "w") as copy:
    copy.write("\n".join(lines) + "\n")
print(f"{net}: driver side {' '.join(drivers)}; load side {' '.join(moved.values())}")
