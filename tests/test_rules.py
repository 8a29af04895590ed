"""Tests of the layout rule script."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout", "rules.py")

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METALS = {"M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}
TOPMETAL2 = (134, 0)


def tie(x, y, contact=True):
    shapes = [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]
    if contact:
        shapes.append((CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58)))
    return shapes


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def lines(layer, width, space, run, neighbour_width, x=0.0):
    """A wide line and, to its right, a narrow one that faces it over the run."""
    return [(layer, (x, -2, x + width, run + 2)),
            (layer, (x + width + space, 0, x + width + space + neighbour_width, run))]


class RuleCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, shapes, tops=("gunlek_test",)):
        layout = db.Layout()
        layout.dbu = 0.001
        cells = [layout.create_cell(name) for name in tops]
        for layer, box in shapes:
            cells[0].shapes(layout.layer(*layer)).insert(db.DBox(*box))
        path = os.path.join(self.folder, "case.gds")
        layout.write(path)
        return path

    def run_rules(self, *arguments):
        result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, timeout=600)
        values = dict(re.findall(r"^(\w+) = (\S+)", result.stdout, re.MULTILINE))
        return result, values

    def check(self, shapes, lu_b=0, wide_space=0, lu_b_worst=None, wide_space_worst=None):
        result, values = self.run_rules(self.write(shapes))
        text = result.stdout + result.stderr
        self.assertEqual(int(values["lu_b_violations"]), lu_b, text)
        self.assertEqual(int(values["wide_space_violations"]), wide_space, text)
        self.assertEqual(result.returncode, 1 if lu_b or wide_space else 0, text)
        if lu_b_worst is not None:
            self.assertAlmostEqual(float(values["lu_b_worst_um"]), lu_b_worst, places=3, msg=text)
        if wide_space_worst is not None:
            self.assertAlmostEqual(float(values["wide_space_worst_um"]), wide_space_worst, places=3, msg=text)
        return result.stdout


class TieReach(RuleCase):
    def test_area_at_19_9_um_passes(self):
        self.check(tie(0, 0) + n_plus(15, 0, 20.9, 1), lu_b=0, lu_b_worst=19.9)

    def test_area_at_20_1_um_fails(self):
        self.check(tie(0, 0) + n_plus(15, 0, 21.1, 1), lu_b=1, lu_b_worst=20.1)

    def test_distance_is_euclidean(self):
        self.check(tie(0, 0) + n_plus(15, 15, 16, 16), lu_b=1, lu_b_worst=21.213)

    def test_far_end_of_a_large_area_fails(self):
        output = self.check(tie(0, 0) + n_plus(5, 0, 40, 1), lu_b=1, lu_b_worst=39.0)
        self.assertIn("LU.b violation at x 21.000 to 40.000, y 0.000 to 1.000 um", output)

    def test_tie_without_contact_is_not_a_tie(self):
        self.check(tie(0, 0, contact=False) + tie(-30, 0) + n_plus(5, 0, 6, 1), lu_b=1, lu_b_worst=35.0)

    def test_area_inside_nwell_is_left_out(self):
        shapes = tie(0, 0) + n_plus(30, 0, 31, 1) + [(NWELL, (29, -1, 32, 2))] + n_plus(9, 0, 11, 1)
        self.check(shapes, lu_b=0, lu_b_worst=10.0)

    def test_gate_area_counts_as_n_plus(self):
        shapes = tie(0, 0) + n_plus(15, 0, 21.1, 1) + [(GATPOLY, (20.2, -0.3, 21.1, 1.3))]
        self.check(shapes, lu_b=1, lu_b_worst=20.1)

    def test_worst_is_the_farthest_in_both_orders(self):
        self.check(tie(0, 0) + n_plus(-30, 0, -29, 1) + n_plus(25, 0, 26, 1), lu_b=2, lu_b_worst=30.0)
        self.check(tie(0, 0) + n_plus(-25, 0, -24, 1) + n_plus(30, 0, 31, 1), lu_b=2, lu_b_worst=30.0)

    def test_every_area_fails_without_a_tie(self):
        result, values = self.run_rules(self.write(n_plus(0, 0, 1, 1)))
        self.assertEqual(values["lu_b_violations"], "1")
        self.assertEqual(values["lu_b_worst_um"], "inf")
        self.assertEqual(result.returncode, 1)


class WideSpace(RuleCase):
    def limits(self, layer, wide, narrow, tight, loose, long, short, neighbour_width):
        with self.subTest(case="violation"):
            output = self.check(lines(layer, wide, tight, long, neighbour_width), wide_space=1, wide_space_worst=tight)
        with self.subTest(case="line not wide"):
            self.check(lines(layer, narrow, tight, long, neighbour_width), wide_space=0)
        with self.subTest(case="space wide enough"):
            self.check(lines(layer, wide, loose, long, neighbour_width), wide_space=0)
        with self.subTest(case="run too short"):
            self.check(lines(layer, wide, tight, short, neighbour_width), wide_space=0)
        return output

    def test_metal1(self):
        output = self.limits(METAL1, 0.31, 0.29, 0.21, 0.23, 1.1, 0.9, 0.16)
        self.assertIn("M1.e violation at x 0.310 to 0.520, y 0.000 to 1.100 um: space 0.210 um over 1.100 um", output)

    def test_metal2_to_metal5(self):
        for name, layer in METALS.items():
            with self.subTest(layer=name):
                output = self.limits(layer, 0.40, 0.39, 0.23, 0.25, 1.1, 0.9, 0.2)
                self.assertIn(f"{name}.e violation", output)

    def test_very_wide_lines(self):
        for name, layer in dict(M1=METAL1, **METALS).items():
            with self.subTest(layer=name):
                output = self.limits(layer, 10.1, 9.9, 0.59, 0.61, 10.1, 9.9, 0.2)
                self.assertIn(f"{name}.f violation", output)

    def test_topmetal2(self):
        output = self.limits(TOPMETAL2, 5.1, 4.9, 4.9, 5.1, 51, 49, 2.0)
        self.assertIn("TM2.bR violation", output)

    def test_gap_between_two_wide_lines_counts_once(self):
        shapes = [(METAL1, (0, 0, 0.31, 1.1)), (METAL1, (0.52, 0, 0.83, 1.1))]
        self.check(shapes, wide_space=1, wide_space_worst=0.21)

    def test_narrow_part_of_a_wide_line_does_not_count(self):
        shapes = [(METAL1, (0, 0, 0.2, 5)), (METAL1, (0, 0, 0.5, 1)), (METAL1, (0.41, 1.5, 0.57, 4.5))]
        self.check(shapes, wide_space=0)

    def test_gap_below_both_limits_counts_for_each_rule(self):
        output = self.check(lines(METAL1, 10.1, 0.21, 10.1, 0.2), wide_space=2, wide_space_worst=0.21)
        self.assertIn("M1.e violation", output)
        self.assertIn("M1.f violation", output)
        self.assertIn("wide_space_worst_um = 0.210 (M1.f, limit 0.600)", output)

    def test_worst_is_the_narrowest_in_both_orders(self):
        for first, second in ((0.20, 0.21), (0.21, 0.20)):
            shapes = lines(METAL1, 0.31, first, 1.1, 0.16) + lines(METAL1, 0.31, second, 1.1, 0.16, x=10)
            self.check(shapes, wide_space=2, wide_space_worst=0.20)


class BadInput(RuleCase):
    def refused(self, *arguments):
        result, values = self.run_rules(*arguments)
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertNotIn("lu_b_violations", values)
        self.assertNotIn("wide_space_violations", values)
        return result.stderr

    def test_missing_file(self):
        self.assertIn("no such file", self.refused(os.path.join(self.folder, "absent.gds")))

    def test_garbled_file(self):
        path = os.path.join(self.folder, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
        self.assertIn("unreadable", self.refused(path))

    def test_two_top_cells(self):
        path = self.write(tie(0, 0) + n_plus(2, 0, 3, 1), tops=("first", "second"))
        self.assertIn("2 top cells", self.refused(path))

    def test_nothing_on_the_rule_layers(self):
        path = self.write([((99, 0), (0, 0, 1, 1))])
        self.assertIn("no shapes", self.refused(path))

    def test_no_file_named(self):
        self.assertIn("usage", self.refused())


if __name__ == "__main__":
    unittest.main()
