import sys

from probe_common import MOS, bgr_subcircuit


def fail(message):
    sys.exit(f"loop_gain.py: {message}")


if len(sys.argv) < 5:
    fail("usage: loop_gain.py NETLIST OUT NET DEVICE [DEVICE ...]")
source, out, net, *devices = sys.argv[1:]
net = net.lower()
devices = [device.upper() for device in devices]
load = f"{net}_cut"

lines, start, end = bgr_subcircuit(fail, source)

# CUT
moved = {}
drivers = []
for index in range(start + 1, end):
    words = lines[index].split()
    if not words or words[0][0] in "*.":
        continue
    nodes = [word.lower() for word in words[1:]]
    if load in nodes:
        fail(f"{source}: net {load} exists already, so it can't name the load side")
    name = words[0].upper()
    if name in devices:
        if len(words) < 3 or words[2].lower() != net:
            fail(f"{source}: {words[0]} has no {net} on its second node: {lines[index]}")
        if name in moved:
            fail(f"{source}: {words[0]} is there twice")
        words[2] = load
        lines[index] = " ".join(words)
        moved[name] = words[0]
    elif net in nodes:
        gate_of_mos = len(words) > 5 and nodes[1] == net and any(MOS.match(word) for word in words[5:7])
        if gate_of_mos:
            fail(f"{source}: the gate of {words[0]} is on {net} but it is not on the load side")
        drivers.append(words[0])

missing = [device for device in devices if device not in moved]
if missing:
    fail(f"{source}: no {' '.join(missing)} in .subckt bgr")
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
