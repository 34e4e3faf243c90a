# Space beside a wide metal line: the kit's rules M1.e, M1.f and Mn.e, Mn.f
# (Metal2 to Metal5), for each cell of a built GDS.
#
# The kit's KLayout deck, which signoff runs, measures these rules as the
# separation between all metal and the wide part of it. KLayout's separation
# check skips two shapes that are both on the wide layer, so two lines that
# are both wider than the threshold are not measured (the kit's open issue
# "[KLayout][DRC] Mn.{e,f}: doesn't account for spacing between metals that
# reach width threshold"). This check stands in for those rules until the
# deck measures them.
#
#   klayout -zz -r layout/wide_space.py -rd cells="bgr_q bgr_mirror" \
#       [-rd layout=build/layout/{cell}.gds] [-rd rules=FILE] [-rd report=FILE]
#
# Exit 0: no violation. Exit 1: a violation. Exit 2: the check could not run
# (no cells, a missing or unreadable GDS or rule file, a missing cell or rule
# value, a cell without Metal1).

# KLayout sets the -rd variables as globals before the script runs, so they
# are taken before any definition below can shadow them.
ARGUMENTS = {name: globals().get(name) for name in ("cells", "layout", "rules", "report")}

import json
import os
import sys

import pya

DEFAULT_LAYOUT = "build/layout/{cell}.gds"
RULE_FILE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# Rule name, GDS layer, key of the kit's rule values: KEY is the space,
# KEY_w the width a line must exceed, KEY_cr the run it must exceed.
RULES = [("M1.e", 8, "M1_e"), ("M1.f", 8, "M1_f")]
for _number, _layer in ((2, 10), (3, 30), (4, 50), (5, 67)):
    RULES += [("M%d.e" % _number, _layer, "Mn_e"), ("M%d.f" % _number, _layer, "Mn_f")]
METAL1 = 8


class Failure(Exception):
    pass


def rule_values(path):
    if not os.path.isfile(path):
        raise Failure("%s: no such rule file" % path)
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, ValueError) as error:
        raise Failure("%s: cannot read the rule values (%s)" % (path, error))
    values = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(values, dict):
        raise Failure("%s: no drc_rules table" % path)
    rules = []
    for name, layer, key in RULES:
        numbers = []
        for suffix in ("", "_w", "_cr"):
            value = values.get(key + suffix)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise Failure("%s: %s%s is %r, not a positive number" % (path, key, suffix, value))
            numbers.append(float(value))
        rules.append((name, layer) + tuple(numbers))
    return rules


def database_units(value, dbu, what):
    units = value / dbu
    if abs(units - round(units)) > 1e-6:
        raise Failure("%s %g um is not a whole number of database units (%g um)" % (what, value, dbu))
    return int(round(units))


def read_cell(cell, path):
    if not os.path.isfile(path):
        raise Failure("%s: no such GDS file" % path)
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure("%s: cannot read the GDS (%s)" % (path, str(error).splitlines()[0]))
    top = layout.cell(cell)
    if top is None:
        raise Failure("%s: no cell %s" % (path, cell))
    return layout, top


def metal(layout, top, layer):
    index = layout.find_layer(layer, 0)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index)).merged()


# One rule on one cell: every space below the rule's value, with a parallel
# run longer than the rule's run, where one side is the edge of a line wider
# than the rule's width over more than that run. Space and notch both count.
def violations(layout, top, rule):
    name, layer, space, width, run = rule
    dbu = layout.dbu
    half = database_units(width / 2, dbu, name + " half width")
    shapes = metal(layout, top, layer)
    wide_edges = shapes.sized(-half).sized(half).edges()
    longest = database_units(run, dbu, name + " run")
    pairs = shapes.space_check(database_units(space, dbu, name + " space"), False,
                               pya.Metrics.Euclidian, None, longest + 1, None)
    found = []
    for pair in pairs.each():
        if any((pya.Edges([edge]) & wide_edges).length() > longest for edge in (pair.first, pair.second)):
            box = pair.bbox()
            found.append((pair.distance() * dbu, (box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu))
    return sorted(found)


def main(arguments):
    # The old report goes first, so that a failed run leaves none behind.
    output = arguments.get("report")
    if output and os.path.exists(str(output)):
        os.remove(str(output))

    cells = str(arguments.get("cells") or "").split()
    if not cells:
        raise Failure("no cells given (-rd cells=\"bgr_q bgr_r\")")
    template = str(arguments.get("layout") or DEFAULT_LAYOUT)
    rule_path = arguments.get("rules")
    if not rule_path:
        if not os.environ.get("PDK_ROOT"):
            raise Failure("PDK_ROOT is not set and no rule file is given")
        rule_path = os.path.join(os.environ["PDK_ROOT"], RULE_FILE)

    rules = rule_values(str(rule_path))
    lines = []
    worst = None
    for cell in cells:
        layout, top = read_cell(cell, template.replace("{cell}", cell))
        if metal(layout, top, METAL1).is_empty():
            raise Failure("%s has no Metal1" % cell)
        for rule in rules:
            name, layer, space, width, run = rule
            found = violations(layout, top, rule)
            head = "%s %s space %.3f um beside a line wider than %.3f um over a run above %.3f um:" \
                   % (cell, name, space, width, run)
            if not found:
                lines.append("%s clean" % head)
                continue
            least = found[0]
            lines.append("%s %d violations, least space %.3f um" % (head, len(found), least[0]))
            lines += ["    space %.3f um at (%.3f, %.3f)" % item for item in found]
            if worst is None or least[0] < worst[0]:
                worst = (least[0], cell, name, least[1], least[2])
    if worst is None:
        lines.append("wide space: clean")
    else:
        lines.append("wide space: violations, least space %.3f um (%s %s at %.3f, %.3f)" % worst)
    text = "\n".join(lines) + "\n"
    sys.stdout.write(text)
    if output:
        with open(str(output), "w") as handle:
            handle.write(text)
    return 0 if worst is None else 1


# KLayout turns an uncaught exception into exit status 1, which here means a
# violation, so every failure to check leaves with status 2.
try:
    status_code = main(ARGUMENTS)
except Failure as failure:
    sys.stdout.flush()
    sys.stderr.write("wide_space: %s\n" % failure)
    status_code = 2
except Exception as error:
    sys.stdout.flush()
    sys.stderr.write("wide_space: %s: %s\n" % (type(error).__name__, error))
    status_code = 2
sys.stdout.flush()
sys.exit(status_code)
