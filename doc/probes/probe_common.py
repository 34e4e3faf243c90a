import re
import sys
import tomllib

MOS = re.compile(r"^sg13_(lv|hv)_[np]mos$", re.IGNORECASE)


# CORNERS
# Models and .params of every corner from the limits file, in its order, and
# the [spice] options of the sign-off configuration.
def write_corners(fail, limits, config, work, models, *wanted):
    try:
        found = tomllib.load(open(limits, "rb")).get("corner", [])
        options = tomllib.load(open(config, "rb")).get("spice", {}).get("options", "")
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"can't read the corners: {error}")
    table = {corner["name"]: corner for corner in found}
    if not table:
        fail(f"no [[corner]] in {limits}")
    for name in wanted:
        if name not in table:
            fail(f"no corner {name} in {limits}; there are {', '.join(table)}")
    for name in wanted or table:
        corner = table[name]
        with open(f"{work}/corners/{name}.lib", "w") as lib:
            lib.write(f".lib {models}/cornerMOSlv.lib mos_{corner['process']}\n")
            for part, file in (("res", "RES"), ("cap", "CAP"), ("hbt", "HBT")):
                lib.write(f".lib {models}/corner{file}.lib {part}_{corner[part]}\n")
        with open(f"{work}/corners/{name}.params", "w") as params:
            params.write(f".param vdd={corner['vdd']}\n")
            for key, value in corner.get("params", {}).items():
                params.write(f".param {key}={value}\n")
        print(name)
    with open(f"{work}/options.spice", "w") as file:
        file.write(f".options {options}\n" if options else "")


# SUBCIRCUIT BGR
# Returns the logical lines of the netlist, continuations joined, and the
# indices of the .subckt bgr line and of its .ends.
def bgr_subcircuit(fail, source):
    lines = []
    try:
        with open(source) as netlist:
            for line in netlist:
                line = line.rstrip("\n")
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:].strip()
                else:
                    lines.append(line)
    except OSError as error:
        fail(f"can't read {source}: {error.strerror}")

    headers = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+bgr\s", line + " ", re.IGNORECASE)]
    if len(headers) != 1:
        fail(f"{source} holds {len(headers)} .subckt bgr, not one")
    start = headers[0]
    end = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        fail(f"{source}: .subckt bgr has no .ends")
    return lines, start, end


# The probe scripts run "corners PROGRAM LIMITS CONFIG WORK MODELS [CORNER ...]",
# and PROGRAM begins each error message.
if __name__ == "__main__":
    if len(sys.argv) < 7 or sys.argv[1] != "corners":
        sys.exit("probe_common.py: usage: probe_common.py corners PROGRAM LIMITS CONFIG WORK MODELS [CORNER ...]")
    program = sys.argv[2]
    write_corners(lambda message: sys.exit(f"{program}: {message}"), *sys.argv[3:])
