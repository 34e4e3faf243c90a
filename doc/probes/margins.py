import math
import re
import sys

from probe_common import MOS, bgr_subcircuit, elements, subcircuits

NUMBER = re.compile(r"^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$")
PROBLEM = re.compile(
    r"(^|[^A-Za-z])(Error|ERROR|Fatal|FATAL)\b|error:|aborted|failed!|Timestep too small"
    r"|no such (command|variable|vector)|is not available|Can.t evaluate|RHS .* invalid"
    r"|Undefined parameter|Unable to open|Too (few|many) parameters|non-existent node"
    r"|(upper|lower) limit"
)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)")
VREF_MV = (600, 1000)
CTRL2_MV = 300


def fail(message):
    sys.exit(f"margins.py: {message}")


# DEVICES
# Finds every device of the list in .subckt bgr or in a cell below it, and
# writes the deck with one copy of its device block for each.
def devices(source, deck, work, *names):
    names = [name.upper() for name in names]
    if len(set(names)) != len(names):
        fail("a device is in the list twice")
    lines, start, end = bgr_subcircuit(fail, source)
    cells = subcircuits(fail, source, lines)

    found = {}
    paths = {}
    for path, cell, index, words in elements(fail, source, lines, cells):
        name = words[0].upper()
        if name not in names:
            continue
        if name in found:
            fail(f"{source}: {words[0]} is there twice")
        if len(words) < 6 or not MOS.match(words[5]):
            fail(f"{source}: {words[0]} is no sg13_lv or sg13_hv MOS: {lines[index]}")
        connection = "diode" if words[1].lower() == words[2].lower() else "-"
        found[name] = (words[5].lower(), connection)
        paths[name] = f"{path}{name.lower()}"
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"{source}: no {' '.join(missing)} in .subckt bgr")

    try:
        text = open(deck).read()
    except OSError as error:
        fail(f"can't read {deck}: {error.strerror}")
    block = re.search(r"^[ \t]*\* DEVICE\n(.*?)^[ \t]*\* END DEVICE\n", text, re.MULTILINE | re.DOTALL)
    if block is None or "NAME" not in block.group(1) or "INSTANCE" not in block.group(1):
        fail(f"{deck} has no device block with NAME and INSTANCE")
    copies = "".join(
        block.group(1).replace("INSTANCE", f"{paths[name]}.n{found[name][0]}").replace("NAME", name)
        for name in names
    )
    with open(f"{work}/deck.sp", "w") as out:
        out.write(text[: block.start()] + copies + text[block.end():])
    with open(f"{work}/devices", "w") as out:
        for name in names:
            out.write(f"{name} {found[name][0]} {found[name][1]}\n")


def read_devices(path):
    table = []
    with open(path) as file:
        for line in file:
            name, model, connection = line.split()
            table.append((name, connection))
    return table


# ONE POINT
# Prints "ok VREF_MV CTRL2_MV" and a "NAME VDS VDSS" line a device, in volts
# as ngspice printed them, or one line "FAIL" and the reason.
def judge(log, status, device_file):
    names = [name for name, _ in read_devices(device_file)]
    if status != "0":
        return f"FAIL ngspice ended with status {status}"
    try:
        text = open(log, errors="replace").read().splitlines()
    except OSError as error:
        return f"FAIL can't read {log}: {error.strerror}"
    for line in text:
        if PROBLEM.search(line):
            return f"FAIL log: {line.strip()}"

    figures = {}
    margins = {}
    for line in text:
        words = line.split()
        if words and words[0] == "margin":
            if len(words) < 2 or words[1] not in names:
                return f"FAIL printed a margin line for no device of the list: {line.strip()}"
            if words[1] in margins:
                return f"FAIL printed {words[1]} twice"
            margins[words[1]] = words[2:]
            continue
        match = FIGURE.match(line)
        if match:
            name, value = match.groups()
            if name not in ("vref_mv", "ctrl2_mv", "live"):
                return f"FAIL printed {name} = {value}, which it must not"
            if name in figures:
                return f"FAIL printed {name} twice"
            figures[name] = value

    for name in ("vref_mv", "ctrl2_mv", "live"):
        if name not in figures:
            return f"FAIL printed no {name}"
        if not NUMBER.match(figures[name]):
            return f"FAIL printed {name} = {figures[name]}, which is no number"
    if figures["live"] not in ("0", "1"):
        return f"FAIL printed live = {figures['live']}, not 0 or 1"
    vref, ctrl2 = float(figures["vref_mv"]), float(figures["ctrl2_mv"])
    live = VREF_MV[0] <= vref <= VREF_MV[1] and ctrl2 < CTRL2_MV
    if live != (figures["live"] == "1"):
        return f"FAIL printed live = {figures['live']} at vref {vref} mV, ctrl2 {ctrl2} mV"
    if not live:
        return f"FAIL off the live operating point: vref {vref} mV, ctrl2 {ctrl2} mV"

    rows = [f"ok {figures['vref_mv']} {figures['ctrl2_mv']}"]
    for name in names:
        if name not in margins:
            return f"FAIL printed no margin line for {name}"
        values = margins[name]
        for index, figure in enumerate(("vds", "vdss")):
            if index >= len(values):
                return f"FAIL printed no {figure} for {name}"
            if not NUMBER.match(values[index]):
                return f"FAIL printed {figure} = {values[index]} for {name}, which is no number"
        if len(values) > 2:
            return f"FAIL printed more than vds and vdss for {name}: {' '.join(values)}"
        rows.append(f"{name} {values[0]} {values[1]}")
    return "\n".join(rows)


# TABLE
# Points are "CORNER TEMP FOLDER". The least margin of a device is taken over
# the points that gave figures, and the first of equal values is kept.
def table(device_file, *points):
    devices = read_devices(device_file)
    connection = dict(devices)
    live_rows = []
    device_rows = []
    failures = []
    least = {}
    for corner, temp, folder in zip(points[0::3], points[1::3], points[2::3]):
        try:
            lines = open(f"{folder}/row").read().splitlines()
        except OSError:
            lines = []
        words = lines[0].split() if lines else []
        if not words or words[0] != "ok":
            reason = " ".join(words[1:]) if words else "no verdict"
            failures.append(f"{corner} {temp} FAIL {reason}, see {folder}/run.log")
            continue
        live_rows.append(f"{corner} {temp} {float(words[1]):.1f} {float(words[2]):.1f}")
        for line in lines[1:]:
            name, vds, vdss = line.split()
            vds, vdss = float(vds), float(vdss)
            margin = vds - vdss
            region = "sat" if margin >= 0 else "lin"
            device_rows.append(
                f"{corner} {temp} {name} {vds * 1000:.1f} {vdss * 1000:.1f} {margin * 1000:.1f} {region} {connection[name]}"
            )
            if name not in least or margin < least[name][0]:
                least[name] = (margin, corner, temp)

    print("# corner temp vref_mv ctrl2_mv")
    for row in live_rows:
        print(row)
    print("# corner temp device vds_mv vdss_mv margin_mv region connection")
    for row in device_rows:
        print(row)
    for row in failures:
        print(row)

    print("# least device margin_mv corner temp region connection")
    order = sorted(
        (name for name, _ in devices),
        key=lambda name: least[name][0] if name in least else math.inf,
    )
    for name in order:
        if name in least:
            margin, corner, temp = least[name]
            region = "sat" if margin >= 0 else "lin"
            print(f"least {name} {margin * 1000:.1f} {corner} {temp} {region} {connection[name]}")
        else:
            print(f"least {name} none")

    count = len(points) // 3
    if failures:
        print(f"FAIL: {len(failures)} of {count} points gave no figures")
        return 1
    below = [name for name in order if least[name][0] < 0]
    print(f"ok: {count} points, {len(devices)} devices, below vdss at some point: {' '.join(below) or 'none'}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        fail("usage: margins.py devices|judge|table ...")
    command, arguments = sys.argv[1], sys.argv[2:]
    if command == "devices" and len(arguments) >= 4:
        devices(*arguments)
    elif command == "judge" and len(arguments) == 3:
        print(judge(*arguments))
    elif command == "table" and len(arguments) >= 1 and len(arguments) % 3 == 1:
        sys.exit(table(*arguments))
    else:
        fail(f"wrong arguments for {command}")
