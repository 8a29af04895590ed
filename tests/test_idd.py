"""Tests of the idd bench's supply split and sweep reader."""

import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import idd  # noqa: E402
import measure  # noqa: E402

TOP = """\
* small top
.subckt blk a b vdd vss
r1 a b 1k
.ends blk
.subckt gunlek vdd vdd_core vss in out
xsense in mid vdd vss sense
xshift mid out
+ vdd vdd_core vss lvl_up
xload out vss rload w=2u
cw_out out vss 20f
cdecouple vdd vss 1p
.ends gunlek
"""

SPLIT = """\
* small top
.subckt blk a b vdd vss
r1 a b 1k
.ends blk
.subckt gunlek vdd vdd_core vss in out
vshare_sense vdd vdd_xsense 0
xsense in mid vdd_xsense vss sense
vshare_shift vdd vdd_xshift 0
vshare_shift_core vdd_core vdd_core_xshift 0
xshift mid out vdd_xshift vdd_core_xshift vss lvl_up
xload out vss rload w=2u
cw_out out vss 20f
cdecouple vdd vss 1p
.ends gunlek
"""

RAW = """\
Title: idd
Date: today
Plotname: DC transfer characteristic
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttemp-sweep\ttemp
\t1\ti(vsupply)\tcurrent
\t2\ti(v.xdut.vshare_sense)\tcurrent
Values:
 0\t1.250000000000000e+02
\t-4.0e-08
\t4.0e-08

 1\t2.700000000000000e+01
\t-2.5e-10
\t2.5e-10

"""


class Split(unittest.TestCase):
    def test_known_top(self):
        print("split: known top", flush=True)
        text, meters = idd.split_top(TOP)
        self.assertEqual(text, SPLIT)
        self.assertEqual(meters, [("share_sense_na", "vshare_sense"), ("share_shift_na", "vshare_shift"),
                                  ("share_shift_core_na", "vshare_shift_core")])

    def assert_split_fails(self, what, old, new):
        print(f"split: {what}", flush=True)
        with self.assertRaises(measure.MeasureError):
            idd.split_top(TOP.replace(old, new))

    def test_missing_top_fails(self):
        self.assert_split_fails("no top", "gunlek", "other")

    def test_top_without_ends_fails(self):
        self.assert_split_fails("no .ends", ".ends gunlek\n", "")

    def test_top_without_supply_port_fails(self):
        self.assert_split_fails("no vdd_core port", ".subckt gunlek vdd vdd_core", ".subckt gunlek vdd")

    def test_resistor_on_the_rail_fails(self):
        self.assert_split_fails("a resistor on vdd", "cdecouple vdd vss 1p", "rbleed vdd vss 1meg")

    def test_instance_without_cell_fails(self):
        self.assert_split_fails("garbled instance", "xsense in mid vdd vss sense", "xsense")

    def test_colliding_node_fails(self):
        self.assert_split_fails("node taken", "cw_out out vss 20f", "cw_out vdd_xsense vss 20f")


class Raw(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        self.path = os.path.join(self.folder, "sweep.raw")

    def read(self, text):
        with open(self.path, "w") as handle:
            handle.write(text)
        return idd.read_raw(self.path)

    def test_point_at_the_die_temperature(self):
        print("raw: known sweep", flush=True)
        point = idd.values_at(self.read(RAW), 27, self.path)
        self.assertEqual(point["i(vsupply)"], -2.5e-10)
        self.assertEqual(point["i(v.xdut.vshare_sense)"], 2.5e-10)

    def test_missing_temperature_fails(self):
        print("raw: no point at 60 degC", flush=True)
        with self.assertRaises(measure.MeasureError):
            idd.values_at(self.read(RAW), 60, self.path)

    def test_short_file_fails(self):
        print("raw: cut short", flush=True)
        with self.assertRaises(measure.MeasureError):
            self.read(RAW[:RAW.index(" 1\t2.7")])

    def test_unreadable_value_fails(self):
        print("raw: garbled value", flush=True)
        with self.assertRaises(measure.MeasureError):
            self.read(RAW.replace("2.5e-10\n\n", "2.5e-1x\n\n"))

    def test_complex_plot_fails(self):
        print("raw: complex plot", flush=True)
        with self.assertRaises(measure.MeasureError):
            self.read(RAW.replace("Flags: real", "Flags: complex"))

    def test_missing_file_fails(self):
        print("raw: no file", flush=True)
        with self.assertRaises(measure.MeasureError):
            idd.read_raw(self.path)


class Residual(unittest.TestCase):
    def test_shares_within_rounding(self):
        print("residual: shares add up", flush=True)
        residual = idd.share_residual({"share_a_na": 0.2, "share_b_na": 0.04061}, 0.24060)
        self.assertAlmostEqual(residual, 1e-5)

    def test_missing_share_fails(self):
        print("residual: a share missing", flush=True)
        with self.assertRaises(measure.MeasureError):
            idd.share_residual({"share_a_na": 0.2, "share_b_na": 0.0405}, 0.2406)


class Gates(unittest.TestCase):
    def test_count_of_the_routed_subcircuit(self):
        print("gates: cell count", flush=True)
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        path = os.path.join(folder, "gates.spice")
        with open(path, "w") as handle:
            handle.write(".subckt trim_sar_routed a y vdd_core vss\nx_1_ y a vdd_core vss sg13g2_inv_1\n"
                         "x_2_ y a\n+ vdd_core vss sg13g2_inv_1\n.ends trim_sar_routed\n"
                         ".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos\n.ends\n")
        self.assertEqual(idd.gate_count(path), 2)


if __name__ == "__main__":
    unittest.main()
