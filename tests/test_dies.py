"""Tests of the reader of the model's dies."""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "tests", "logic"))
import dies  # noqa: E402


def die_line(index, code, first=172000, step=-1000):
    trips = [first + step * number for number in range(32)]
    return f"{index} {code} " + " ".join(str(value) for value in trips)


TEXT = "# corner tt\n# index code trips\n" + die_line(0, 22) + "\n" + die_line(1, "-", 149000) + "\n"


class ReadDies(unittest.TestCase):
    def test_reads_codes_and_trips(self):
        table = dies.read_dies(TEXT, 2)
        self.assertEqual(table[0][0], 22)
        self.assertIsNone(table[1][0])
        self.assertEqual(table[0][1][0], 172000)
        self.assertEqual(table[0][1][31], 141000)
        self.assertEqual(table[1][1][1], 148000)

    def test_table_marks_no_code_as_minus_one(self):
        lines = dies.table(dies.read_dies(TEXT, 2)).splitlines()
        self.assertEqual(lines[0], "2")
        self.assertTrue(lines[1].startswith("22 172000 171000 "))
        self.assertTrue(lines[2].startswith("-1 149000 148000 "))
        self.assertEqual(len(lines[1].split()), 33)

    def test_too_few_dies_fail(self):
        with self.assertRaises(dies.DiesError):
            dies.read_dies(TEXT, 3)

    def test_short_line_fails(self):
        with self.assertRaises(dies.DiesError):
            dies.read_dies(TEXT + "2 5 150000\n", 3)

    def test_garbled_trip_fails(self):
        with self.assertRaises(dies.DiesError):
            dies.read_dies(TEXT.replace(" 171000 ", " 171.5e3 ", 1), 2)

    def test_dies_out_of_order_fail(self):
        with self.assertRaises(dies.DiesError):
            dies.read_dies(TEXT.replace("\n1 - ", "\n2 - "), 2)

    def test_code_out_of_range_fails(self):
        with self.assertRaises(dies.DiesError):
            dies.read_dies(TEXT.replace("\n0 22 ", "\n0 32 "), 2)

    def test_empty_file_fails(self):
        with self.assertRaises(dies.DiesError):
            dies.read_dies("# corner tt\n", 1)


class ModelDies(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def draw(self, corner, count, name="dies.txt"):
        path = os.path.join(self.folder, name)
        result = subprocess.run([sys.executable, "-m", "model.dies", "--corner", corner, "--dies", str(count),
                                 "--seed", "1", "--out", path], cwd=ROOT, capture_output=True, text=True)
        return result, path

    def test_model_dies_at_drawn_supplies_read_back(self):
        print("dies tests: reading dies that the model drew over the supply range")
        result, path = self.draw("tt", 40)
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(path) as handle:
            text = handle.read()
        self.assertIn("each at a supply drawn from 3.0 to 3.6 V", text.splitlines()[0])
        table = dies.read_dies(text, 40)
        for code, trips in table:
            above = [number for number, trip in enumerate(trips) if trip > 150000]
            self.assertEqual(code, max(above) if above else None)

    def test_same_seed_gives_the_same_dies(self):
        first, first_path = self.draw("slow", 20, "first.txt")
        second, second_path = self.draw("slow", 20, "second.txt")
        self.assertEqual(first.returncode, 0, first.stderr)
        self.assertEqual(second.returncode, 0, second.stderr)
        with open(first_path) as one, open(second_path) as other:
            self.assertEqual(one.read(), other.read())

    def test_model_dies_cut_short_fail(self):
        result, path = self.draw("fast", 10)
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(path) as handle:
            text = handle.read()
        with self.assertRaises(dies.DiesError):
            dies.read_dies(text[:len(text) // 2], 10)


if __name__ == "__main__":
    unittest.main()
