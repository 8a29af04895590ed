"""Tests of the benches' decks and ngspice runs, with a stand-in for ngspice."""

import os
import shutil
import stat
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import spice  # noqa: E402

# A stand-in that logs its deck's second line and $ROOT, then prints and exits as told
NGSPICE = """#!/bin/sh
sed -n 2p "$2"
echo "root=$ROOT"
printf '%b' "$FAKE_LOG"
exit "$FAKE_EXIT"
"""


class Deck(unittest.TestCase):
    def setUp(self):
        patch = mock.patch.dict(os.environ, {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"})
        patch.start()
        self.addCleanup(patch.stop)

    def test_header_params_and_body(self):
        text = spice.deck("Title", ".include \"$ROOT/benches/supplies.cir\"", params={"code": 7, "die_c": "27"})
        self.assertEqual(text.splitlines(), [
            "Title", '.include "/run/header.spice"', '.include "/run/cells.spice"', ".param code=7",
            ".param die_c=27", f'.include "{spice.ROOT}/benches/supplies.cir"', ".end"])

    def test_top_comes_before_params(self):
        lines = spice.deck("Title", "r1 a 0 1k", top=True, params={"code": 3}).splitlines()
        self.assertEqual(lines[3:5], [f'.include "{spice.ROOT}/cells/gunlek.spice"', ".param code=3"])


class Run(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        tools = os.path.join(self.folder, "bin")
        os.mkdir(tools)
        with open(os.path.join(tools, "ngspice"), "w") as handle:
            handle.write(NGSPICE)
        os.chmod(os.path.join(tools, "ngspice"), stat.S_IRWXU)
        self.environment = {"PATH": tools + os.pathsep + os.environ["PATH"], "FAKE_LOG": "", "FAKE_EXIT": "0"}

    def run_deck(self, **environment):
        with mock.patch.dict(os.environ, {**self.environment, **environment}):
            return spice.run(self.folder, "bench", "Title\nr1 a 0 1k\n.end\n", "test")

    def test_clean_run_writes_deck_and_log(self):
        log = self.run_deck(FAKE_LOG="x_v = 1.5\\n")
        self.assertIn("r1 a 0 1k", log)
        self.assertIn(f"root={spice.ROOT}", log)
        self.assertTrue(os.path.isfile(os.path.join(self.folder, "bench.sp")))
        with open(os.path.join(self.folder, "bench.log")) as handle:
            self.assertEqual(handle.read(), log)

    def test_error_line_fails(self):
        with self.assertRaises(measure.MeasureError) as caught:
            self.run_deck(FAKE_LOG="Error: unknown subckt: xdut\\ndone\\n")
        self.assertEqual(str(caught.exception), "bench.sp failed (exit 0):\nError: unknown subckt: xdut")

    def test_failed_measurement_fails(self):
        with self.assertRaises(spice.RunError) as caught:
            self.run_deck(FAKE_LOG="meas rise failed!\\n")
        self.assertEqual(caught.exception.lines, ["meas rise failed!"])

    def test_nonzero_exit_fails(self):
        with self.assertRaises(spice.RunError) as caught:
            self.run_deck(FAKE_EXIT="1")
        self.assertEqual(caught.exception.code, 1)
        self.assertEqual(caught.exception.lines, [])


class ExtractedCore(unittest.TestCase):
    def netlist(self, text):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        path = os.path.join(folder, "cells.spice")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_all_extracted(self):
        path = self.netlist("* leak_dac, extracted by the project\n* leak_dac\n.subckt leak_dac s d\n.ends\n"
                            "* mirror, extracted by Magic\n* mirror\n.subckt mirror vdd s\n.ends\n"
                            "* bias, extracted by Magic\n* bias\n.subckt bias vb s\n.ends\n")
        self.assertEqual(spice.missing_extractions(path), [])

    def test_schematic_mirror_is_missing(self):
        path = self.netlist("* leak_dac, extracted by the project\n* leak_dac\n.subckt leak_dac s d\n.ends\n"
                            "* mirror\n.subckt mirror vdd s\n.ends\n"
                            "* bias, extracted by Magic\n* bias\n.subckt bias vb s\n.ends\n")
        self.assertEqual(spice.missing_extractions(path), ["mirror"])

    def test_absent_cells_are_missing(self):
        path = self.netlist("* rload\n.subckt rload out vss\n.ends\n")
        self.assertEqual(spice.missing_extractions(path), ["leak_dac", "mirror", "bias"])

    def test_problem_names_the_bench_and_cells(self):
        path = self.netlist("* rload\n.subckt rload out vss\n.ends\n")
        problem = spice.core_problem("trim", path)
        self.assertTrue(problem.startswith(f"trim: the extracted netlist of leak_dac, mirror, bias is missing from {path}"))
        self.assertIn("run make extract", problem)

    def test_no_problem_when_extracted(self):
        path = self.netlist("* leak_dac, extracted by the project\n* leak_dac\n.subckt leak_dac s d\n.ends\n"
                            "* mirror, extracted by Magic\n* mirror\n.subckt mirror vdd s\n.ends\n"
                            "* bias, extracted by Magic\n* bias\n.subckt bias vb s\n.ends\n")
        self.assertIsNone(spice.core_problem("idd", path))

    def test_unreadable_netlist_is_a_problem(self):
        problem = spice.core_problem("model", os.path.join(tempfile.gettempdir(), "no_such_netlist.spice"))
        self.assertTrue(problem.startswith("model: cannot read the netlist:"))

    def test_missing_netlist_fails(self):
        with self.assertRaises(OSError):
            spice.missing_extractions(os.path.join(tempfile.gettempdir(), "no_such_netlist.spice"))


if __name__ == "__main__":
    unittest.main()
