# KLayout sets the -rd variables as globals before the script runs, so they
# are taken before any definition below can shadow them.
ARGUMENTS = {name: globals().get(name) for name in ("cells", "layout", "report")}

import os
import re
import sys
from fractions import Fraction

import pya

# MATCHED GROUPS
# Members are schematic instance names without the netlist prefix. A unit of
# member X is the instance named X or X_k, a dummy is the prefix and a number.
GROUPS = {
    "bgr_q": [("npn", ["Q1", "Q2"], "QD")],
    "bgr_r": [("rppd", ["R1", "R2X", "R2Y", "ROUT"], "RD")],
    "bgr_mirror": [("mirror", ["M1", "M2", "M3"], "DM"),
                   ("cascode", ["MC1", "MC2"], "DC")],
    "bgr_ea": [("pair", ["MA1", "MA2"], "DP"),
               ("load", ["MA3", "MA4", "MA5", "MA6"], "DL")],
    "bgr_bias": [("ratio", ["MBN1", "MBN2"], "DB")],
}
NAME_PROPERTY = 61      # Magic writes the use id here
TOLERANCE = Fraction(5, 1000)   # um, one layout grid step
LEAST_DUMMIES = 2       # one at each end of a row
DEFAULT_LAYOUT = "build/layout/{cell}.gds"


class Failure(Exception):
    pass


def centre(box):
    return (Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2))


def numbering(what, numbers):
    if None in numbers:
        if len(numbers) > 1:
            raise Failure("%s has a unit without a number beside %d others" % (what, len(numbers) - 1))
        return
    if sorted(numbers) != list(range(1, len(numbers) + 1)):
        raise Failure("%s has units numbered %s, expected 1 to %d"
                      % (what, " ".join(str(number) for number in sorted(numbers)), len(numbers)))


# READING ONE CELL
def read_cell(cell, path):
    if cell not in GROUPS:
        raise Failure("%s is not a cell of the group table (%s)" % (cell, " ".join(GROUPS)))
    if not os.path.isfile(path):
        raise Failure("%s: no such GDS file" % path)
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure("%s: cannot read the GDS (%s)" % (path, str(error).splitlines()[0]))
    top = layout.cell(cell)
    if top is None:
        raise Failure("%s holds no cell %s" % (path, cell))
    return layout, top


def classify(cell, top):
    patterns = []
    for group, members, prefix in GROUPS[cell]:
        for member in members:
            patterns.append((re.compile(r"%s(?:_([1-9][0-9]*))?$" % re.escape(member)), group, member))
        patterns.append((re.compile(r"%s([1-9][0-9]*)$" % re.escape(prefix)), group, None))

    # Instances without a name or with a name of no group (other devices of
    # the cell) are left out.
    found = {group: {"members": {member: [] for member in members}, "dummies": []}
             for group, members, prefix in GROUPS[cell]}
    for instance in top.each_inst():
        name = instance.property(NAME_PROPERTY)
        if name is None:
            continue
        name = str(name)
        for pattern, group, member in patterns:
            match = pattern.match(name)
            if not match:
                continue
            if instance.is_regular_array() or instance.is_complex():
                raise Failure("%s: %s is an array instance, every unit needs an instance of its own" % (cell, name))
            number = int(match.group(1)) if match.group(1) else None
            unit = (number, instance.bbox())
            if member is None:
                found[group]["dummies"].append(unit)
            else:
                found[group]["members"][member].append(unit)
            break
    return found


# FIGURES
def measure(cell, dbu, found):
    rows = []
    for group, members, prefix in GROUPS[cell]:
        units = found[group]["members"]
        dummies = found[group]["dummies"]
        if not any(units.values()):
            raise Failure("%s: group %s has no member instance (%s)" % (cell, group, " ".join(members)))
        for member in members:
            if not units[member]:
                raise Failure("%s: member %s of group %s has no unit" % (cell, member, group))
            numbering("%s: member %s" % (cell, member), [number for number, box in units[member]])
        numbering("%s: dummies %s of group %s" % (cell, prefix, group), [number for number, box in dummies])

        array = pya.Box()
        for member in members:
            for number, box in units[member]:
                array += box
        for number, box in dummies:
            array += box
        array_x, array_y = centre(array)

        member_rows = []
        for member in members:
            centres = [centre(box) for number, box in units[member]]
            x = sum(point[0] for point in centres) / len(centres)
            y = sum(point[1] for point in centres) / len(centres)
            dx = (x - array_x) * dbu
            dy = (y - array_y) * dbu
            member_rows.append({
                "member": member, "units": len(centres), "x": x * dbu, "y": y * dbu,
                "dx": dx, "dy": dy, "square": dx * dx + dy * dy,
            })
        worst = max(member_rows, key=lambda row: row["square"])
        rows.append({
            "cell": cell, "group": group, "members": member_rows, "dummies": len(dummies),
            "x": array_x * dbu, "y": array_y * dbu, "square": worst["square"],
        })
    return rows


# REPORT
def length(square):
    return float(square) ** 0.5


def status(square):
    return "off centre" if square > TOLERANCE * TOLERANCE else "centred"


def table(groups):
    lines = ["%-11s %-8s %-7s %5s %10s %10s %9s %9s %9s  %s"
             % ("cell", "group", "member", "units", "x um", "y um", "dx um", "dy um", "offset um", "status")]
    for group in groups:
        for row in group["members"]:
            lines.append("%-11s %-8s %-7s %5d %10.4f %10.4f %+9.4f %+9.4f %9.4f  %s"
                         % (group["cell"], group["group"], row["member"], row["units"],
                            row["x"], row["y"], row["dx"], row["dy"], length(row["square"]),
                            status(row["square"])))
        lines.append("%-11s %-8s group   dummies %d, array centre %.4f %.4f, worst offset %.4f um, %s"
                     % (group["cell"], group["group"], group["dummies"], group["x"], group["y"],
                        length(group["square"]), status(group["square"])))
    worst = max(groups, key=lambda group: group["square"])
    lines.append("worst offset %.4f um (%s %s), %s, tolerance %.4f um"
                 % (length(worst["square"]), worst["cell"], worst["group"],
                    status(worst["square"]), TOLERANCE))
    short = ["%s %s (%d)" % (group["cell"], group["group"], group["dummies"])
             for group in groups if group["dummies"] < LEAST_DUMMIES]
    if short:
        lines.append("dummies: fewer than %d in %s" % (LEAST_DUMMIES, ", ".join(short)))
    else:
        lines.append("dummies: %d or more in every group" % LEAST_DUMMIES)
    return lines, status(worst["square"]) == "centred" and not short


def main(arguments):
    cells = str(arguments.get("cells") or "").split()
    if not cells:
        raise Failure("no cells given (-rd cells=\"bgr_q bgr_r\")")
    template = str(arguments.get("layout") or DEFAULT_LAYOUT)
    output = arguments.get("report")

    # The old report goes first, so that a failed run leaves none behind.
    if output and os.path.exists(str(output)):
        os.remove(str(output))

    groups = []
    for cell in cells:
        path = template.replace("{cell}", cell)
        layout, top = read_cell(cell, path)
        groups += measure(cell, Fraction(repr(layout.dbu)), classify(cell, top))

    lines, centred = table(groups)
    text = "\n".join(lines) + "\n"
    sys.stdout.write(text)
    if output:
        with open(str(output), "w") as handle:
            handle.write(text)
    return 0 if centred else 1


# KLayout turns an uncaught exception into exit status 1, which here means a
# member off centre, so every failure to measure leaves with status 2.
try:
    status_code = main(ARGUMENTS)
except Failure as failure:
    sys.stdout.flush()
    sys.stderr.write("centroid: %s\n" % failure)
    status_code = 2
except Exception as error:
    sys.stdout.flush()
    sys.stderr.write("centroid: %s: %s\n" % (type(error).__name__, error))
    status_code = 2
sys.stdout.flush()
sys.exit(status_code)
