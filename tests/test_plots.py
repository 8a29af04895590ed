"""Tests of the datasheet plots."""

import os
import shutil
import struct
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import plots  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "plots")
POWERUP = os.path.join("powerup.tt", "spec", "powerup", "tt_temp_175", "powerup.dat")


def png_size(path):
    with open(path, "rb") as handle:
        header = handle.read(24)
    if header[:8] != b"\x89PNG\r\n\x1a\n":
        raise ValueError(f"{path} is not a PNG")
    return struct.unpack(">II", header[16:24])


class Plots(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.runs = os.path.join(self.folder, "runs")
        self.out = os.path.join(self.folder, "doc")
        shutil.copytree(CASES, self.runs)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def draw(self, *names):
        return plots.main(["--runs", self.runs, "--out", self.out, *names])

    def written(self):
        return sorted(os.listdir(self.out)) if os.path.isdir(self.out) else []

    def test_idd_and_powerup_are_small_pngs(self):
        self.assertEqual(self.draw("idd_vs_temp", "powerup"), 0)
        self.assertEqual(self.written(), ["idd_vs_temp.png", "powerup.png"])
        for name in self.written():
            path = os.path.join(self.out, name)
            self.assertEqual(png_size(path), (640, 400))
            self.assertLess(os.path.getsize(path), 80 * 1024)

    def test_idd_reads_every_temperature_once(self):
        (temperatures, currents), caption = plots.read_idd(self.runs)
        self.assertEqual(temperatures, [-40.0, 27.0, 125.0])
        self.assertEqual(currents, [0.01, 1.0, 40.0])
        self.assertIn("--at temp=-40,27,125", caption)
        self.assertIn("extracted core", caption)

    def test_garbled_values_write_no_plot(self):
        shutil.copy(os.path.join(CASES, "garbled_values.csv"), os.path.join(self.runs, "idd.tt", "spec", "values.csv"))
        self.assertEqual(self.draw("powerup", "idd_vs_temp"), 1)
        self.assertEqual(self.written(), [])

    def test_garbled_powerup_writes_no_plot(self):
        shutil.copy(os.path.join(CASES, "garbled_powerup.dat"), os.path.join(self.runs, POWERUP))
        self.assertEqual(self.draw("idd_vs_temp", "powerup"), 1)
        self.assertEqual(self.written(), [])

    def test_missing_run_folder_writes_no_plot(self):
        self.assertEqual(self.draw("idd_vs_temp", "flag_vs_temp"), 1)
        self.assertEqual(self.written(), [])

    def test_mixed_netlists_fail(self):
        cells = os.path.join(self.runs, "idd.tt", "spec", "idd", "tt_temp_27", "cells.spice")
        with open(cells, "w") as handle:
            handle.write("* leak_dac\n.subckt leak_dac s d\n.ends leak_dac\n")
        with self.assertRaises(plots.PlotError):
            plots.read_idd(self.runs)


if __name__ == "__main__":
    unittest.main()
