"""Tests of the sweep measurements."""

import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_sweep(path, temperatures, flag):
    with open(path, "w") as handle:
        handle.write(" temp-sweep v(flag)\n")
        for temperature, value in zip(temperatures, flag):
            handle.write(f" {temperature:.6e} {value:.6e}\n")


def step(temperatures, edge, supply, rising):
    high = [supply if t >= edge else 0.0 for t in temperatures]
    return high if rising else [supply - value for value in high]


class Crossing(unittest.TestCase):
    def test_interpolates_between_points(self):
        self.assertAlmostEqual(measure.crossing([0, 1, 2], [0, 1, 3], 2, True), 1.5)

    def test_falling_edge_is_not_taken_for_rising(self):
        x = [0, 1, 2, 3, 4]
        y = [3, 0, 0, 3, 3]
        self.assertAlmostEqual(measure.crossing(x, y, 1.5, True), 2.5)
        self.assertAlmostEqual(measure.crossing(x, y, 1.5, False), 0.5)

    def test_no_crossing_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.crossing([0, 1], [0, 0.1], 1.0, True)


class TripPoint(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_known_rising_and_falling_trips(self):
        up = [100 + 0.5 * index for index in range(201)]
        path = os.path.join(self.folder, "up.dat")
        write_sweep(path, up, step(up, 151.0, 3.3, True))
        rise = measure.trip_point(measure.read_table(path), 3.3, True)
        self.assertAlmostEqual(rise, 150.75, places=6)

        down = list(reversed(up))
        path = os.path.join(self.folder, "down.dat")
        write_sweep(path, down, [3.3 if t >= 139.0 else 0.0 for t in down])
        fall = measure.trip_point(measure.read_table(path), 3.3, False)
        self.assertAlmostEqual(fall, 138.75, places=6)

    def test_isolated_solver_glitch_is_passed_over_and_counted(self):
        up = [100 + 0.25 * index for index in range(401)]
        flag = step(up, 151.0, 3.3, True)
        flag[8] = 3.3
        flag[40:42] = [3.3, 3.3]
        path = os.path.join(self.folder, "up.dat")
        write_sweep(path, up, flag)
        table = measure.read_table(path)
        self.assertAlmostEqual(measure.trip_point(table, 3.3, True), 150.875, places=6)
        self.assertEqual(measure.sweep_glitches(table, 3.3, True), 2)

    def test_sustained_early_edge_is_the_trip(self):
        up = [100 + 0.25 * index for index in range(401)]
        path = os.path.join(self.folder, "up.dat")
        write_sweep(path, up, step(up, 120.0, 3.3, True))
        self.assertAlmostEqual(measure.trip_point(measure.read_table(path), 3.3, True), 119.875, places=6)

    def test_sweep_that_starts_high_is_refused(self):
        up = [100 + index for index in range(101)]
        path = os.path.join(self.folder, "up.dat")
        write_sweep(path, up, [3.3] * len(up))
        with self.assertRaises(measure.MeasureError):
            measure.trip_point(measure.read_table(path), 3.3, True)

    def test_sweep_aborted_after_the_trip_is_refused(self):
        up = [115 + 0.25 * index for index in range(261)]
        path = os.path.join(self.folder, "up.dat")
        write_sweep(path, up, step(up, 151.0, 3.3, True))
        table = measure.read_table(path)
        self.assertAlmostEqual(measure.trip_point(table, 3.3, True), 150.875, places=6)
        with self.assertRaises(measure.MeasureError):
            measure.trip_point(table, 3.3, True, span=measure.UP)

    def test_garbled_file_fails(self):
        shutil.copy(os.path.join(CASES, "garbled_sweep.dat"), self.folder)
        with self.assertRaises(measure.MeasureError):
            measure.read_table(os.path.join(self.folder, "garbled_sweep.dat"))

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table(os.path.join(self.folder, "absent.dat"))

    def test_missing_column_fails(self):
        path = os.path.join(self.folder, "up.dat")
        write_sweep(path, [1, 2], [0, 3.3])
        with self.assertRaises(measure.MeasureError):
            measure.trip_point(measure.read_table(path), 3.3, True, signal="v(out)")


class Decode(unittest.TestCase):
    def test_bit_order(self):
        self.assertEqual(measure.decode([3.3, 0, 0, 0, 0], 3.3), 1)
        self.assertEqual(measure.decode([0, 0, 0, 0, 3.3], 3.3), 16)
        self.assertEqual(measure.decode([3.3, 0, 3.3, 3.3, 0], 3.3), 13)

    def test_undefined_level_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.decode([1.6, 0, 0, 0, 0], 3.3)


class SolverFailures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.log = os.path.join(self.folder, "run.log")

    def write(self, text):
        with open(self.log, "w") as handle:
            handle.write(text)

    def test_converged_op_passes(self):
        self.write("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\ngmin_shift_pct = 0.3\n")
        self.assertEqual(measure.block(self.folder), ({}, []))

    def test_failed_op_fails(self):
        self.write("Warning: True gmin stepping failed\nWarning: source stepping failed\nunit = 3e-7\n")
        with self.assertRaises(measure.MeasureError):
            measure.block(self.folder)

    def test_missing_log_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.block(self.folder)


class TrimBench(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        temperatures = [115 + 0.25 * index for index in range(341)]
        for name, edge, supply in (("up", 151.2, 3.3), ("up_3v0", 150.8, 3.0), ("up_3v6", 151.5, 3.6),
                                   ("up_next", 149.9, 3.3), ("up_previous", 152.4, 3.3)):
            write_sweep(os.path.join(self.folder, f"{name}.dat"), temperatures, step(temperatures, edge, supply, True))
        down = list(reversed(temperatures))
        write_sweep(os.path.join(self.folder, "down.dat"), down, [3.3 if t >= 139.1 else 0.0 for t in down])
        self.write_fine("up", 131.0, 151.2)
        self.write_fine("up_next", 129.5, 149.9)

    def write_fine(self, name, low, edge, logged_low=None):
        temperatures = [low + 0.01 * index for index in range(2051)]
        write_sweep(os.path.join(self.folder, f"{name}_fine.dat"), temperatures,
                    step(temperatures, edge, 3.3, True))
        logged_low = low if logged_low is None else logged_low
        with open(os.path.join(self.folder, "sweep.log"), "a") as handle:
            handle.write(f"{name}_fine_from_c = {logged_low}\n{name}_fine_to_c = {logged_low + 20.5}\n")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write_log(self, code, select, flag, exit_flag=0.002):
        with open(os.path.join(self.folder, "run.log"), "w") as handle:
            handle.write("vdd_v = 3.3\n")
            handle.write(f"code_out = {code}\n")
            handle.write(f"flag_at_done_v = {flag}\n")
            handle.write(f"flag_exit_v = {exit_flag}\n")
            for bit, voltage in enumerate(select):
                handle.write(f"sel{bit}_v = {voltage}\n")

    def test_figures_and_no_failure(self):
        self.write_log(9, [3.3, 0, 0, 3.3, 0], 0.0)
        figures, failures = measure.trim(self.folder)
        self.assertEqual(failures, [])
        self.assertEqual(figures["code"], 9)
        self.assertAlmostEqual(figures["trip_rise_c"], 151.195, places=6)
        self.assertAlmostEqual(figures["trip_rise_coarse_c"], 151.125, places=6)
        self.assertAlmostEqual(figures["trip_rise_next_c"], 149.895, places=6)
        self.assertAlmostEqual(figures["trip_fall_c"], 139.125, places=6)
        self.assertAlmostEqual(figures["hyst_c"], 12.07, places=6)
        self.assertAlmostEqual(figures["flag_exit_v"], 0.002)

    def test_missing_fine_sweep_fails(self):
        self.write_log(9, [3.3, 0, 0, 3.3, 0], 0.0)
        os.remove(os.path.join(self.folder, "up_fine.dat"))
        with self.assertRaises(measure.MeasureError):
            measure.trim(self.folder)

    def test_fine_sweep_cut_short_fails(self):
        self.write_log(9, [3.3, 0, 0, 3.3, 0], 0.0)
        os.remove(os.path.join(self.folder, "sweep.log"))
        self.write_fine("up", 131.0, 151.2, logged_low=130.75)
        self.write_fine("up_next", 129.5, 149.9)
        with self.assertRaises(measure.MeasureError):
            measure.trim(self.folder)

    def test_fine_sweep_far_from_coarse_fails(self):
        self.write_log(9, [3.3, 0, 0, 3.3, 0], 0.0)
        os.remove(os.path.join(self.folder, "sweep.log"))
        self.write_fine("up", 131.0, 150.6)
        self.write_fine("up_next", 129.5, 149.9)
        with self.assertRaises(measure.MeasureError):
            measure.trim(self.folder)

    def test_wrong_decoded_code_fails(self):
        self.write_log(9, [0, 0, 0, 3.3, 0], 0.0)
        figures, failures = measure.trim(self.folder)
        self.assertEqual(figures["code_decoded"], 8)
        self.assertEqual(figures["code_error"], -1)
        self.assertNotIn("trip_rise_c", figures)
        self.assertEqual(len(failures), 1)

    def test_flag_high_at_done_fails(self):
        self.write_log(9, [3.3, 0, 0, 3.3, 0], 3.2)
        figures, failures = measure.trim(self.folder)
        self.assertAlmostEqual(figures["flag_at_done_v"], 3.2)
        self.assertEqual(len(failures), 1)

    def test_missing_exit_flag_fails(self):
        with open(os.path.join(self.folder, "run.log"), "w") as handle:
            handle.write("vdd_v = 3.3\ncode_out = 9\nflag_at_done_v = 0\n")
            for bit, voltage in enumerate([3.3, 0, 0, 3.3, 0]):
                handle.write(f"sel{bit}_v = {voltage}\n")
        with self.assertRaises(measure.MeasureError):
            measure.trim(self.folder)

    def test_missing_value_fails(self):
        with open(os.path.join(self.folder, "run.log"), "w") as handle:
            handle.write("vdd_v = 3.3\n")
        with self.assertRaises(measure.MeasureError):
            measure.trim(self.folder)


if __name__ == "__main__":
    unittest.main()
