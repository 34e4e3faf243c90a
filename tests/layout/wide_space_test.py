import contextlib
import io
import json
import os
import re
import runpy
import shutil
import subprocess
import sys
import tempfile
import unittest

import pya

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
SCRIPT = os.path.join(ROOT, "layout", "wide_space.py")
FAULT = os.path.join(ROOT, "tests", "faults", "mirror_wide_tracks.patch")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
RULES = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
MAGICRC = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")

RULE_ROW = re.compile(r"^(\S+) (\S+) space (\S+) um beside a line wider than (\S+) um over a run above (\S+) um: "
                      r"(?:(clean)|(\d+) violations, least space (\S+) um)$")
PLACE_ROW = re.compile(r"^    space (\S+) um at \((\S+), (\S+)\)$")
WORST_ROW = re.compile(r"^wide space: (?:(clean)|violations, least space (\S+) um \((\S+) (\S+) at (\S+), (\S+)\))$")
METAL = {"M1": 8, "M2": 10, "M3": 30}


# TEST LAYOUTS
# Boxes in nm (database unit 1 nm) on the named metal, in one top cell each.
# Every cell gets a Metal1 box far from the rest, since the check refuses a
# cell without Metal1.
def write_gds(path, cells):
    layout = pya.Layout()
    layout.dbu = 0.001
    for cell, boxes in cells.items():
        top = layout.create_cell(cell)
        top.shapes(layout.layer(8, 0)).insert(pya.Box(-100000, -100000, -99000, -99840))
        for metal, box in boxes:
            top.shapes(layout.layer(METAL[metal], 0)).insert(pya.Box(*box))
    layout.write(path)


def lines(metal, width, space, length=5000, offset=0, y=0):
    """Two horizontal lines of the given widths, one above the other."""
    low, high = width if isinstance(width, tuple) else (width, width)
    return [(metal, (0, y, length, y + low)),
            (metal, (offset, y + low + space, offset + length, y + low + space + high))]


# The check runs in this process as KLayout would run it, with the -rd
# variables as globals, since a KLayout start for each case takes seconds.
# run_command starts KLayout itself, for the cases that need the real path.
def run(cells, layout, rules=None, report=None):
    variables = {"cells": cells, "layout": layout, "rules": rules, "report": report}
    stdout, stderr = io.StringIO(), io.StringIO()
    status = None
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        try:
            runpy.run_path(SCRIPT, init_globals={k: v for k, v in variables.items() if v is not None})
        except SystemExit as leaving:
            status = leaving.code
    return subprocess.CompletedProcess(["wide_space"], status, stdout.getvalue(), stderr.getvalue())


def run_command(cells, layout, report=None):
    command = ["klayout", "-zz", "-r", SCRIPT, "-rd", "cells=" + cells, "-rd", "layout=" + layout]
    if report:
        command += ["-rd", "report=" + report]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def parse(stdout):
    rules, places, worst = {}, [], None
    for line in stdout.splitlines():
        match = RULE_ROW.match(line)
        if match:
            cell, rule, space, width, run_, clean, count, least = match.groups()
            rules[(cell, rule)] = {"space": space, "width": width, "run": run_,
                                   "count": 0 if clean else int(count), "least": least}
            continue
        match = PLACE_ROW.match(line)
        if match:
            places.append(match.groups())
            continue
        match = WORST_ROW.match(line)
        if match:
            clean, least, cell, rule, x, y = match.groups()
            worst = None if clean else {"least": least, "cell": cell, "rule": rule, "x": x, "y": y}
            continue
        raise AssertionError("unparsed line: %r" % line)
    return rules, places, worst


class WideSpace(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def path(self, name):
        return os.path.join(self.folder.name, name)

    def check(self, cells, expect, rules=None):
        gds = self.path("test.gds")
        write_gds(gds, cells)
        result = run(" ".join(cells), gds, rules)
        self.assertEqual(result.returncode, expect, result.stdout + result.stderr)
        return parse(result.stdout)

    def violations(self, parsed, cell, rule):
        return parsed[0][(cell, rule)]["count"]

    def fails(self, cells, layout, message, rules=None):
        report = self.path("report.txt")
        with open(report, "w") as handle:
            handle.write("an old report\n")
        result = run(cells, layout, rules, report)
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertRegex(result.stderr, message)
        self.assertNotRegex(result.stdout, "wide space:")
        self.assertFalse(os.path.exists(report))

    # THE RULE VALUES, READ FROM THE KIT
    def test_rule_values_printed(self):
        rules, _, worst = self.check({"cell": []}, 0)
        self.assertIsNone(worst)
        self.assertEqual(sorted(rule for cell, rule in rules),
                         sorted(["M1.e", "M1.f"] + ["M%d.%s" % (n, s) for n in (2, 3, 4, 5) for s in "ef"]))
        self.assertEqual((rules[("cell", "M1.e")]["space"], rules[("cell", "M1.e")]["width"],
                          rules[("cell", "M1.e")]["run"]), ("0.220", "0.300", "1.000"))
        self.assertEqual((rules[("cell", "M2.e")]["space"], rules[("cell", "M2.e")]["width"],
                          rules[("cell", "M2.e")]["run"]), ("0.240", "0.390", "1.000"))
        self.assertEqual((rules[("cell", "M3.f")]["space"], rules[("cell", "M3.f")]["width"],
                          rules[("cell", "M3.f")]["run"]), ("0.600", "10.000", "10.000"))

    # SPACE
    def test_both_wide_just_below_space(self):
        parsed = self.check({"cell": lines("M2", 400, 235)}, 1)
        self.assertEqual(self.violations(parsed, "cell", "M2.e"), 1)
        self.assertEqual(parsed[0][("cell", "M2.e")]["least"], "0.235")
        # The pair lies between y = 0.400 and 0.635 um, over x = 0 to 5 um.
        [(space, x, y)] = parsed[1]
        self.assertEqual((space, x), ("0.235", "2.500"))
        self.assertAlmostEqual(float(y), 0.5175, delta=0.0006)
        self.assertEqual((parsed[2]["least"], parsed[2]["cell"], parsed[2]["rule"], parsed[2]["x"]),
                         ("0.235", "cell", "M2.e", "2.500"))

    def test_both_wide_at_space(self):
        parsed = self.check({"cell": lines("M2", 400, 240)}, 0)
        self.assertEqual(self.violations(parsed, "cell", "M2.e"), 0)

    def test_below_least_metal2_space_also_counts(self):
        parsed = self.check({"cell": lines("M2", 400, 200)}, 1)
        self.assertEqual(parsed[0][("cell", "M2.e")]["least"], "0.200")

    # WIDTH
    def test_width_at_threshold(self):
        self.check({"cell": lines("M2", 390, 220)}, 0)

    def test_width_just_past(self):
        parsed = self.check({"cell": lines("M2", 395, 220)}, 1)
        self.assertEqual(self.violations(parsed, "cell", "M2.e"), 1)

    def test_narrow_below_wide(self):
        parsed = self.check({"cell": lines("M2", (300, 400), 220)}, 1)
        self.assertEqual(self.violations(parsed, "cell", "M2.e"), 1)

    def test_wide_below_narrow(self):
        parsed = self.check({"cell": lines("M2", (400, 300), 220)}, 1)
        self.assertEqual(self.violations(parsed, "cell", "M2.e"), 1)

    def test_both_narrow(self):
        self.check({"cell": lines("M2", 300, 220)}, 0)

    # RUN
    def test_run_at_limit(self):
        self.check({"cell": lines("M2", 400, 220, offset=4000)}, 0)

    def test_run_just_past(self):
        parsed = self.check({"cell": lines("M2", 400, 220, offset=3995)}, 1)
        self.assertEqual(self.violations(parsed, "cell", "M2.e"), 1)

    def test_wide_part_at_run_limit(self):
        # A narrow line that is wide over only its last 1.0 um, beside a
        # narrow line: the wide part's run is not more than 1.0 um.
        boxes = [("M2", (0, 0, 5000, 300)), ("M2", (4000, 0, 5000, 400)), ("M2", (0, 620, 5000, 920))]
        self.check({"cell": boxes}, 0)
        boxes[1] = ("M2", (3990, 0, 5000, 400))
        parsed = self.check({"cell": boxes}, 1)
        self.assertEqual(parsed[0][("cell", "M2.e")]["least"], "0.220")

    def test_notch_in_one_shape(self):
        # Two wide arms of one U-shaped line, 0.22 um apart.
        boxes = [("M2", (0, 0, 5000, 400)), ("M2", (0, 620, 5000, 1020)), ("M2", (4600, 0, 5000, 1020))]
        parsed = self.check({"cell": boxes}, 1)
        self.assertEqual(self.violations(parsed, "cell", "M2.e"), 1)

    # OTHER METALS AND RULES
    def test_metal1_e(self):
        parsed = self.check({"cell": lines("M1", 305, 215)}, 1)
        self.assertEqual(self.violations(parsed, "cell", "M1.e"), 1)
        self.check({"cell": lines("M1", 300, 215)}, 0)
        self.check({"cell": lines("M1", 305, 220)}, 0)

    def test_metal3_f(self):
        parsed = self.check({"cell": lines("M3", 10005, 595, length=10005)}, 1)
        self.assertEqual(self.violations(parsed, "cell", "M3.f"), 1)
        self.assertEqual(self.violations(parsed, "cell", "M3.e"), 0)
        self.check({"cell": lines("M3", 10005, 600, length=10005)}, 0)
        self.check({"cell": lines("M3", 10000, 595, length=10005)}, 0)
        self.check({"cell": lines("M3", 10005, 595, length=10000)}, 0)

    def test_layers_kept_apart(self):
        # A wide Metal2 line over a Metal3 line is no space at all.
        self.check({"cell": [("M2", (0, 0, 5000, 400)), ("M3", (0, 620, 5000, 1020))]}, 0)

    # THE LEAST SPACE, IN BOTH ORDERS
    def test_least_first(self):
        boxes = lines("M2", 400, 220) + lines("M2", 400, 230, y=5000)
        parsed = self.check({"cell": boxes}, 1)
        self.assertEqual(self.violations(parsed, "cell", "M2.e"), 2)
        self.assertEqual(parsed[2]["least"], "0.220")
        self.assertEqual(parsed[2]["y"], "0.510")

    def test_least_second(self):
        boxes = lines("M2", 400, 230) + lines("M2", 400, 220, y=5000)
        parsed = self.check({"cell": boxes}, 1)
        self.assertEqual(parsed[2]["least"], "0.220")
        self.assertEqual(parsed[2]["y"], "5.510")

    def test_least_over_cells(self):
        cells = {"a": lines("M2", 400, 230), "b": lines("M2", 400, 220)}
        for order in ("a b", "b a"):
            with self.subTest(order=order):
                gds = self.path("test.gds")
                write_gds(gds, cells)
                result = run(order, gds)
                self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
                worst = parse(result.stdout)[2]
                self.assertEqual((worst["cell"], worst["least"]), ("b", "0.220"))

    def test_report_file(self):
        gds = self.path("test.gds")
        write_gds(gds, {"cell": lines("M2", 400, 220)})
        report = self.path("report.txt")
        result = run_command("cell", gds, report=report)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        with open(report) as handle:
            self.assertEqual(handle.read(), result.stdout)

    # THE FAULT THAT THE KIT'S DECK DOES NOT SEE
    def test_mirror_fault(self):
        devices = os.path.join(ROOT, "build", "devices", "mos.gds")
        self.assertTrue(os.path.isfile(devices), "build/devices/mos.gds is not built (make devices)")
        copy = self.path("bgr_mirror.tcl")
        shutil.copy(os.path.join(ROOT, "layout", "bgr_mirror.tcl"), copy)
        patched = subprocess.run(["patch", "-s", copy, FAULT], capture_output=True, text=True)
        self.assertEqual(patched.returncode, 0, patched.stdout + patched.stderr)
        gds = self.path("bgr_mirror.gds")
        environment = dict(os.environ, OUT_GDS=gds, PDK_ROOT=PDK_ROOT)
        built = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, copy],
                               cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                               capture_output=True, text=True)
        self.assertTrue(os.path.isfile(gds), built.stdout[-2000:] + built.stderr[-2000:])
        result = run_command("bgr_mirror", gds)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        rules, _, worst = parse(result.stdout)
        self.assertEqual(rules[("bgr_mirror", "M2.e")]["count"], 27)
        self.assertEqual(worst["least"], "0.220")

    # INPUTS THAT MUST FAIL
    def test_no_cells(self):
        self.fails("", self.path("none.gds"), r"no cells given")

    def test_missing_gds(self):
        self.fails("cell", self.path("none.gds"), r"none\.gds: no such GDS file")

    def test_missing_gds_in_klayout(self):
        result = run_command("cell", self.path("none.gds"))
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertRegex(result.stderr, r"none\.gds: no such GDS file")

    def test_garbled_gds(self):
        gds = self.path("garbled.gds")
        with open(gds, "w") as handle:
            handle.write("not a GDS file\n")
        self.fails("cell", gds, r"garbled\.gds: cannot read the GDS")

    def test_missing_cell(self):
        gds = self.path("test.gds")
        write_gds(gds, {"cell": []})
        self.fails("other", gds, r"test\.gds: no cell other")

    def test_bad_cell_after_good_one(self):
        gds = self.path("test.gds")
        write_gds(gds, {"cell": []})
        self.fails("cell other", gds, r"no cell other")

    def test_no_metal1(self):
        gds = self.path("test.gds")
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.create_cell("cell").shapes(layout.layer(10, 0)).insert(pya.Box(0, 0, 1000, 400))
        layout.write(gds)
        self.fails("cell", gds, r"cell has no Metal1")

    def test_missing_rule_file(self):
        gds = self.path("test.gds")
        write_gds(gds, {"cell": []})
        self.fails("cell", gds, r"none\.json: no such rule file", rules=self.path("none.json"))

    def test_garbled_rule_file(self):
        gds = self.path("test.gds")
        write_gds(gds, {"cell": []})
        rules = self.path("rules.json")
        with open(rules, "w") as handle:
            handle.write('{"drc_rules": {"Mn_e": 0.24,\n')
        self.fails("cell", gds, r"rules\.json: cannot read the rule values", rules=rules)

    def test_rule_values_wrong(self):
        with open(RULES) as handle:
            kit = json.load(handle)
        gds = self.path("test.gds")
        write_gds(gds, {"cell": []})
        for key, value, message in (("Mn_e", None, r"Mn_e is None"),
                                    ("Mn_e_w", "0.39", r"Mn_e_w is '0\.39'"),
                                    ("M1_e_cr", 0, r"M1_e_cr is 0"),
                                    ("Mn_f", -0.6, r"Mn_f is -0\.6")):
            with self.subTest(key=key):
                values = dict(kit["drc_rules"])
                if value is None:
                    del values[key]
                else:
                    values[key] = value
                rules = self.path("rules.json")
                with open(rules, "w") as handle:
                    json.dump({"drc_rules": values}, handle)
                self.fails("cell", gds, message + ", not a positive number", rules=rules)

    def test_no_pdk_root(self):
        gds = self.path("test.gds")
        write_gds(gds, {"cell": []})
        saved = os.environ.pop("PDK_ROOT", None)
        try:
            self.fails("cell", gds, r"PDK_ROOT is not set and no rule file is given")
        finally:
            if saved is not None:
                os.environ["PDK_ROOT"] = saved

    def test_no_rule_table(self):
        gds = self.path("test.gds")
        write_gds(gds, {"cell": []})
        rules = self.path("rules.json")
        with open(rules, "w") as handle:
            json.dump({"rules": {}}, handle)
        self.fails("cell", gds, r"no drc_rules table", rules=rules)


suite = unittest.defaultTestLoader.loadTestsFromTestCase(WideSpace)
outcome = unittest.TextTestRunner(stream=sys.stdout, verbosity=2).run(suite)
sys.exit(0 if outcome.wasSuccessful() else 1)
