import os
import re
import subprocess
import sys
import tempfile
import unittest

import pya

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
SCRIPT = os.path.join(ROOT, "layout", "centroid.py")
BUILT_Q = os.path.join(ROOT, "build", "layout", "bgr_q.gds")

GROUP_ROW = re.compile(r"^(\S+)\s+(\S+)\s+group\s+dummies (\d+), array centre (\S+) (\S+), "
                       r"worst offset (\S+) um, (centred|off centre)$")
WORST_ROW = re.compile(r"^worst offset (\S+) um \((\S+) (\S+)\), (centred|off centre), tolerance 0\.0050 um$")
DUMMY_ROW = re.compile(r"^dummies: (.*)$")


# TEST LAYOUTS
# Every unit is an instance of one cell holding a single box, placed at
# (x, y) in database units (1 nm) and named through property 61 as Magic does.
def write_gds(path, cells, unit=(-500, -500, 500, 500)):
    layout = pya.Layout()
    layout.dbu = 0.001
    device = layout.create_cell("unit")
    device.shapes(layout.layer(1, 0)).insert(pya.Box(*unit))
    for cell, devices in cells.items():
        top = layout.create_cell(cell)
        for name, x, y in devices:
            array = pya.CellInstArray(device.cell_index(), pya.Trans(x, y))
            if name is None:
                top.insert(array)
            else:
                top.insert(array, layout.properties_id([[61, name]]))
    layout.write(path)


def corners(prefix, half):
    return [(prefix + "1", -half, -half), (prefix + "2", half, half)]


def run(cells, layout, report=None):
    command = ["klayout", "-zz", "-r", SCRIPT, "-rd", "cells=" + cells, "-rd", "layout=" + layout]
    if report:
        command += ["-rd", "report=" + report]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def parse(stdout):
    members, groups, worst = {}, {}, None
    for line in stdout.splitlines():
        match = GROUP_ROW.match(line)
        if match:
            cell, group, dummies, x, y, offset, status = match.groups()
            groups[(cell, group)] = {"dummies": int(dummies), "x": x, "y": y,
                                     "offset": offset, "status": status}
            continue
        match = WORST_ROW.match(line)
        if match:
            offset, cell, group, status = match.groups()
            worst = {"offset": offset, "cell": cell, "group": group, "status": status}
            continue
        match = DUMMY_ROW.match(line)
        if match:
            groups["dummies"] = match.group(1)
            continue
        fields = line.split(None, 9)
        if fields[0] == "cell":
            continue
        cell, group, member, units, x, y, dx, dy, offset, status = fields
        members[(cell, member)] = {"group": group, "units": int(units), "x": x, "y": y,
                                   "dx": dx, "dy": dy, "offset": offset, "status": status}
    return members, groups, worst


class Centroid(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def path(self, name):
        return os.path.join(self.folder.name, name)

    def measure(self, cells, devices, expect, unit=(-500, -500, 500, 500)):
        gds = self.path("test.gds")
        write_gds(gds, devices, unit)
        result = run(cells, gds)
        self.assertEqual(result.returncode, expect, result.stdout + result.stderr)
        return parse(result.stdout)

    def fails(self, cells, layout, message):
        result = run(cells, layout)
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertRegex(result.stderr, message)
        self.assertNotRegex(result.stdout, "worst offset")

    def member(self, row, units, x, y, dx, dy, offset, status):
        self.assertEqual((row["units"], row["x"], row["y"], row["dx"], row["dy"], row["offset"], row["status"]),
                         (units, x, y, dx, dy, offset, status))

    # HAND CALCULATIONS
    def test_bgr_q_built(self):
        # 7 x 7 npn13G2 at a pitch of 5.80 x 6.21 um from (0, 0). The device box
        # spans -3.35 .. 3.35 and -3.33 .. 3.78 um about its origin, so its centre
        # is 0.225 um above it. Array box -3.35 .. 38.15 and -3.33 .. 41.04 um,
        # centre (17.400, 18.855), which is device (3, 3), Q1. The 24 Q2 of the
        # inner 5 x 5 ring are symmetric about it, and the 24 dummies form the rim.
        self.assertTrue(os.path.isfile(BUILT_Q), "%s is missing, build the layout first" % BUILT_Q)
        result = run("bgr_q", BUILT_Q)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        members, groups, worst = parse(result.stdout)
        self.member(members[("bgr_q", "Q1")], 1, "17.4000", "18.8550", "+0.0000", "+0.0000", "0.0000", "centred")
        self.member(members[("bgr_q", "Q2")], 24, "17.4000", "18.8550", "+0.0000", "+0.0000", "0.0000", "centred")
        self.assertEqual(groups[("bgr_q", "npn")],
                         {"dummies": 24, "x": "17.4000", "y": "18.8550", "offset": "0.0000", "status": "centred"})
        self.assertEqual(worst, {"offset": "0.0000", "cell": "bgr_q", "group": "npn", "status": "centred"})

    def test_hand_offset(self):
        # Unit box 0 .. 2000 x 0 .. 1000 nm, centre (1000, 500) from its origin.
        # Pair: DP1 at (0, 0) and DP2 at (12000, 6000) give the array box
        # 0 .. 14000 x 0 .. 7000, centre (7000, 3500).
        #   MA1 centres (4000, 500) and (8800, 4900), centroid (6400, 2700),
        #   offset (-600, -800), length 1000 nm.
        #   MA2 centres (5000, 2500) and (9600, 5300), centroid (7300, 3900),
        #   offset (300, 400), length 500 nm.
        # Load: DL1 at 20000 and DL2 at 30000 give x 20000 .. 32000, centre
        # (26000, 500). MA3 centres 23000 and 29000, MA4 26000, MA5 24000 and
        # 28000, MA6 25000 and 27000, all centroids at 26000.
        members, groups, worst = self.measure("bgr_ea", {"bgr_ea": [
            ("DP1", 0, 0), ("DP2", 12000, 6000),
            ("MA1_1", 3000, 0), ("MA1_2", 7800, 4400),
            ("MA2_1", 4000, 2000), ("MA2_2", 8600, 4800),
            ("DL1", 20000, 0), ("DL2", 30000, 0),
            ("MA3_1", 22000, 0), ("MA3_2", 28000, 0), ("MA4", 25000, 0),
            ("MA5_1", 23000, 0), ("MA5_2", 27000, 0), ("MA6_1", 24000, 0), ("MA6_2", 26000, 0),
        ]}, 1, unit=(0, 0, 2000, 1000))
        self.member(members[("bgr_ea", "MA1")], 2, "6.4000", "2.7000", "-0.6000", "-0.8000", "1.0000", "off centre")
        self.member(members[("bgr_ea", "MA2")], 2, "7.3000", "3.9000", "+0.3000", "+0.4000", "0.5000", "off centre")
        for name, units in (("MA3", 2), ("MA4", 1), ("MA5", 2), ("MA6", 2)):
            self.member(members[("bgr_ea", name)], units, "26.0000", "0.5000", "+0.0000", "+0.0000", "0.0000", "centred")
        self.assertEqual(groups[("bgr_ea", "pair")],
                         {"dummies": 2, "x": "7.0000", "y": "3.5000", "offset": "1.0000", "status": "off centre"})
        self.assertEqual(groups[("bgr_ea", "load")],
                         {"dummies": 2, "x": "26.0000", "y": "0.5000", "offset": "0.0000", "status": "centred"})
        self.assertEqual(worst, {"offset": "1.0000", "cell": "bgr_ea", "group": "pair", "status": "off centre"})

    def test_moved_by_pitch(self):
        # Q2_1 (row 1, column 1) moved one pitch to the right shifts the Q2
        # centroid by 5.80 / 24 = 0.2417 um and leaves the array box as it is.
        self.assertTrue(os.path.isfile(BUILT_Q), "%s is missing, build the layout first" % BUILT_Q)
        layout = pya.Layout()
        layout.read(BUILT_Q)
        moved = [instance for instance in layout.cell("bgr_q").each_inst() if instance.property(61) == "Q2_1"]
        self.assertEqual(len(moved), 1)
        moved[0].transform(pya.Trans(5800, 0))
        gds = self.path("moved.gds")
        layout.write(gds)
        result = run("bgr_q", gds)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        members, groups, worst = parse(result.stdout)
        self.member(members[("bgr_q", "Q2")], 24, "17.6417", "18.8550", "+0.2417", "+0.0000", "0.2417", "off centre")
        self.member(members[("bgr_q", "Q1")], 1, "17.4000", "18.8550", "+0.0000", "+0.0000", "0.0000", "centred")
        self.assertEqual(groups[("bgr_q", "npn")]["status"], "off centre")
        self.assertEqual(worst["status"], "off centre")

    # TOLERANCE
    # Dummies at the corners fix the array centre at (0, 0), MBN2 sits on it
    # and MBN1 is moved by (dx, dy) nm.
    def ratio(self, dx, dy):
        return {"bgr_bias": corners("DB", 10000) + [("MBN1", dx, dy), ("MBN2_1", 0, 0)]}

    def test_tolerance(self):
        for dx, dy, offset, status, code in (
                (6, 0, "0.0060", "off centre", 1),
                (0, -6, "0.0060", "off centre", 1),
                (4, 0, "0.0040", "centred", 0),
                (3, 4, "0.0050", "centred", 0),
                (4, 4, "0.0057", "off centre", 1)):
            with self.subTest(dx=dx, dy=dy):
                members, groups, worst = self.measure("bgr_bias", self.ratio(dx, dy), code)
                self.assertEqual(members[("bgr_bias", "MBN1")]["offset"], offset)
                self.assertEqual(members[("bgr_bias", "MBN1")]["status"], status)
                self.assertEqual(members[("bgr_bias", "MBN2")]["status"], "centred")
                self.assertEqual((worst["offset"], worst["status"]), (offset, status))

    def test_dummies(self):
        # Centred groups with one dummy in the middle, alone and beside a
        # group with two, in both orders.
        members, groups, worst = self.measure("bgr_bias", self.ratio(0, 0), 0)
        self.assertEqual(groups["dummies"], "2 or more in every group")
        ratio = [("DB1", 0, 0), ("MBN1", 0, 0), ("MBN2_1", -5000, 0), ("MBN2_2", 5000, 0)]
        members, groups, worst = self.measure("bgr_bias", {"bgr_bias": ratio}, 1)
        self.assertEqual(groups["dummies"], "fewer than 2 in bgr_bias ratio (1)")
        self.assertEqual(worst["status"], "centred")
        mirror = corners("DM", 20000) + [("M1_1", 0, 0), ("M2_1", 0, 0), ("M3_1", 0, 0)]
        cascode = [("DC1", 0, 0), ("MC1_1", -20000, 0), ("MC1_2", 20000, 0),
                   ("MC2_1", 0, -20000), ("MC2_2", 0, 20000)]
        for devices in (mirror + cascode, cascode + mirror):
            members, groups, worst = self.measure("bgr_mirror", {"bgr_mirror": devices}, 1)
            self.assertEqual(groups["dummies"], "fewer than 2 in bgr_mirror cascode (1)")
            self.assertEqual(worst["status"], "centred")

    def test_other_names_left_out(self):
        # Neither an instance without a name nor MBN2X_1, MBN1_0 or DB1X may
        # count as a unit or a dummy of the ratio group.
        devices = self.ratio(0, 0)
        devices["bgr_bias"] += [(None, 50000, 0), ("MBN2X_1", 0, 50000), ("MBN1_0", 50000, 50000),
                                ("DB1X", -50000, 0)]
        members, groups, worst = self.measure("bgr_bias", devices, 0)
        self.assertEqual(members[("bgr_bias", "MBN1")]["units"], 1)
        self.assertEqual(members[("bgr_bias", "MBN2")]["units"], 1)
        self.assertEqual(groups[("bgr_bias", "ratio")],
                         {"dummies": 2, "x": "0.0000", "y": "0.0000", "offset": "0.0000", "status": "centred"})

    # WORST OFFSET
    # Dummies fix both array centres at (0, 0). Members are moved along x by
    # the given nm, and the larger offset sits once in the first group or
    # member and once in the second.
    def mirror(self, m1, m2, mc1, mc2, cascode_first):
        mirror = corners("DM", 20000) + [("M1_1", m1, 0), ("M2_1", m2, 0), ("M3_1", 0, 0)]
        cascode = corners("DC", 20000) + [("MC1_1", mc1, 0), ("MC2_1", mc2, 0)]
        return {"bgr_mirror": cascode + mirror if cascode_first else mirror + cascode}

    def test_worst_second(self):
        members, groups, worst = self.measure("bgr_mirror", self.mirror(10, 30, 0, 40, False), 1)
        self.assertEqual(groups[("bgr_mirror", "mirror")]["offset"], "0.0300")
        self.assertEqual(groups[("bgr_mirror", "cascode")]["offset"], "0.0400")
        self.assertEqual(worst, {"offset": "0.0400", "cell": "bgr_mirror", "group": "cascode", "status": "off centre"})

    def test_worst_first(self):
        members, groups, worst = self.measure("bgr_mirror", self.mirror(30, 10, 20, 0, True), 1)
        self.assertEqual(groups[("bgr_mirror", "mirror")]["offset"], "0.0300")
        self.assertEqual(groups[("bgr_mirror", "cascode")]["offset"], "0.0200")
        self.assertEqual(worst, {"offset": "0.0300", "cell": "bgr_mirror", "group": "mirror", "status": "off centre"})

    def test_worst_over_cells(self):
        gds = self.path("test.gds")
        devices = self.mirror(30, 10, 20, 0, False)
        devices.update(self.ratio(6, 0))
        write_gds(gds, devices)
        for cells in ("bgr_mirror bgr_bias", "bgr_bias bgr_mirror"):
            with self.subTest(cells=cells):
                result = run(cells, gds)
                self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
                members, groups, worst = parse(result.stdout)
                self.assertEqual(groups[("bgr_bias", "ratio")]["offset"], "0.0060")
                self.assertEqual(worst["offset"], "0.0300")
                self.assertEqual((worst["cell"], worst["group"]), ("bgr_mirror", "mirror"))

    # REPORT FILE
    def test_report_file(self):
        gds = self.path("test.gds")
        report = self.path("report.txt")
        write_gds(gds, self.ratio(6, 0))
        result = run("bgr_bias", gds, report)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        with open(report) as handle:
            self.assertEqual(handle.read(), result.stdout)

    def test_report_removed_on_failure(self):
        report = self.path("report.txt")
        with open(report, "w") as handle:
            handle.write("old report\n")
        result = run("bgr_bias", self.path("absent.gds"), report)
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertFalse(os.path.exists(report))

    # FAILURES
    def test_no_cells(self):
        self.fails("", BUILT_Q, r"no cells given")

    def test_cell_not_in_table(self):
        gds = self.path("test.gds")
        write_gds(gds, {"bgr_top": corners("DB", 1000)})
        self.fails("bgr_top", gds, r"bgr_top is not a cell of the group table")

    def test_bad_cell_after_good_one(self):
        gds = self.path("test.gds")
        write_gds(gds, self.ratio(0, 0))
        self.fails("bgr_bias bgr_top", gds, r"bgr_top is not a cell of the group table")

    def test_missing_gds(self):
        self.fails("bgr_bias", self.path("absent.gds"), r"absent\.gds: no such GDS file")

    def test_garbled_gds(self):
        gds = self.path("garbled.gds")
        with open(gds, "wb") as handle:
            handle.write(bytes(range(256)) * 8)
        self.fails("bgr_bias", gds, r"garbled\.gds: cannot read the GDS")

    def test_empty_gds(self):
        gds = self.path("empty.gds")
        open(gds, "wb").close()
        self.fails("bgr_bias", gds, r"empty\.gds: cannot read the GDS")

    def test_missing_cell(self):
        gds = self.path("test.gds")
        write_gds(gds, {"bgr_ea": corners("DP", 1000)})
        self.fails("bgr_bias", gds, r"test\.gds holds no cell bgr_bias")

    def test_missing_group(self):
        gds = self.path("test.gds")
        write_gds(gds, {"bgr_mirror": corners("DM", 1000) + corners("DC", 1000)
                        + [("M1_1", 0, 0), ("M2_1", 0, 0), ("M3_1", 0, 0)]})
        self.fails("bgr_mirror", gds, r"bgr_mirror: group cascode has no member instance \(MC1 MC2\)")

    def test_member_without_unit(self):
        gds = self.path("test.gds")
        write_gds(gds, {"bgr_mirror": corners("DM", 1000) + corners("DC", 1000)
                        + [("M1_1", 0, 0), ("M3_1", 0, 0), ("MC1_1", 0, 0), ("MC2_1", 0, 0)]})
        self.fails("bgr_mirror", gds, r"bgr_mirror: member M2 of group mirror has no unit")

    def test_numbering(self):
        for units, message in (
                ([("MBN2_1", 0, 0), ("MBN2_3", 0, 0)], r"member MBN2 has units numbered 1 3, expected 1 to 2"),
                ([("MBN2_1", 0, 0), ("MBN2_1", 0, 0)], r"member MBN2 has units numbered 1 1, expected 1 to 2"),
                ([("MBN2", 0, 0), ("MBN2_1", 0, 0)], r"member MBN2 has a unit without a number beside 1 others"),
                ([("MBN2_2", 0, 0)], r"member MBN2 has units numbered 2, expected 1 to 1")):
            with self.subTest(units=units):
                gds = self.path("test.gds")
                write_gds(gds, {"bgr_bias": corners("DB", 1000) + [("MBN1", 0, 0)] + units})
                self.fails("bgr_bias", gds, message)

    def test_dummy_numbering(self):
        gds = self.path("test.gds")
        write_gds(gds, {"bgr_bias": [("DB1", 0, 0), ("DB3", 0, 0), ("MBN1", 0, 0), ("MBN2", 0, 0)]})
        self.fails("bgr_bias", gds, r"dummies DB of group ratio has units numbered 1 3, expected 1 to 2")

    def test_array_instance(self):
        gds = self.path("test.gds")
        layout = pya.Layout()
        device = layout.create_cell("unit")
        device.shapes(layout.layer(1, 0)).insert(pya.Box(-500, -500, 500, 500))
        top = layout.create_cell("bgr_bias")
        for name, x, y in corners("DB", 1000) + [("MBN1", 0, 0)]:
            top.insert(pya.CellInstArray(device.cell_index(), pya.Trans(x, y)), layout.properties_id([[61, name]]))
        array = pya.CellInstArray(device.cell_index(), pya.Trans(0, 0), pya.Vector(1000, 0), pya.Vector(0, 1000), 2, 1)
        top.insert(array, layout.properties_id([[61, "MBN2_1"]]))
        layout.write(gds)
        self.fails("bgr_bias", gds, r"MBN2_1 is an array instance")


suite = unittest.defaultTestLoader.loadTestsFromTestCase(Centroid)
outcome = unittest.TextTestRunner(stream=sys.stdout, verbosity=2).run(suite)
sys.exit(0 if outcome.wasSuccessful() else 1)
