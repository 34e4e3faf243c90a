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


# HIERARCHY
# Every .subckt of the netlist by its lower-case name, as (header index, .ends
# index, ports).
def subcircuits(fail, source, lines):
    found = {}
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            fail(f"{source}: a .subckt line without a name: {line}")
        name = words[1].lower()
        if name in found:
            fail(f"{source} holds two .subckt {words[1]}")
        end = next((after for after in range(index + 1, len(lines)) if lines[after].lower().startswith(".ends")), None)
        if end is None:
            fail(f"{source}: .subckt {words[1]} has no .ends")
        cut = next((at for at, word in enumerate(words) if word.lower() == "params:" or "=" in word), len(words))
        found[name] = (index, end, [word.lower() for word in words[2:cut]])
    return found


# The cell of an instance line, if the netlist defines it, and its nets in
# the order of the cell's ports.
def cell_of(fail, source, words, cells):
    if not words[0].lower().startswith("x"):
        return None, []
    names = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    if not names or names[-1].lower() not in cells:
        return None, []
    cell = names[-1].lower()
    nets = [word.lower() for word in names[:-1]]
    if len(nets) != len(cells[cell][2]):
        fail(f"{source}: {words[0]} joins {len(nets)} nets, but .subckt {cell} has {len(cells[cell][2])} ports")
    return cell, nets


# Every element line of bgr and of the cells below it as (path, cell, index,
# words), path being the dotted instance names down to the line's cell. An
# instance of a cell is listed and then walked into.
def elements(fail, source, lines, cells, cell="bgr", path="", depth=0):
    if depth > 20:
        fail(f"{source}: the cells below bgr nest more than 20 deep")
    start, end, _ = cells[cell]
    found = []
    for index in range(start + 1, end):
        words = lines[index].split()
        if not words or words[0][0] in "*.":
            continue
        found.append((path, cell, index, words))
        inner, _ = cell_of(fail, source, words, cells)
        if inner is not None:
            found += elements(fail, source, lines, cells, inner, f"{path}{words[0].lower()}.", depth + 1)
    return found


# The probe scripts run "corners PROGRAM LIMITS CONFIG WORK MODELS [CORNER ...]",
# and PROGRAM begins each error message.
if __name__ == "__main__":
    if len(sys.argv) < 7 or sys.argv[1] != "corners":
        sys.exit("probe_common.py: usage: probe_common.py corners PROGRAM LIMITS CONFIG WORK MODELS [CORNER ...]")
    program = sys.argv[2]
    write_corners(lambda message: sys.exit(f"{program}: {message}"), *sys.argv[3:])
