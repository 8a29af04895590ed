"""Tests of the model of errors and noise."""

import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from model import leakage, noise, params as parameters, population, trips  # noqa: E402

KNOWN = {"diffusion_a": 90e-12, "generation_a": 50e-12, "area_bandgap_v": leakage.AREA_BANDGAP_V,
         "generation_bandgap_v": 0.85}
TEMPERATURES = list(range(110, 190, 5))


def flat(value):
    return {"coefficients": [0.0, 0.0, value], "logarithmic": False, "residual_pct": 0.0}


def chain_params(vth_rise=1.2, vth_fall=0.48, gain=32.0, load=27e6):
    """A chain whose code 8 trips at exactly 150 degC on diffusion current alone."""
    unit = vth_rise / (10 * gain * load)
    return {"leakage": {"diffusion_a": unit, "generation_a": 0.0, "area_bandgap_v": leakage.AREA_BANDGAP_V,
                        "generation_bandgap_v": 0.85},
            "gain": flat(gain), "load": flat(load), "vth_rise": flat(vth_rise), "vth_fall": flat(vth_fall)}


class Ftd(unittest.TestCase):
    def test_one_at_the_reference_and_rising(self):
        self.assertAlmostEqual(float(leakage.ftd(150.0, 1.12)), 1.0, places=12)
        self.assertGreater(float(leakage.ftd(160.0, 1.12)), 1.0)

    def test_diffusion_slope_near_150(self):
        # The area bandgap gives a slope of ln ftd^2 of 0.0886 /K at 150 degC,
        # which a lost factor of 1/2 in the exponent would double
        slope = math.log(float(leakage.ftd(151.0, 1.1984) / leakage.ftd(149.0, 1.1984)) ** 2) / 2
        self.assertAlmostEqual(slope, 0.0886, delta=0.0005)


class LeakageFit(unittest.TestCase):
    def test_recovers_known_parameters(self):
        print("model tests: fitting a synthetic I_u(T)")
        currents = leakage.unit_current(np.array(TEMPERATURES, dtype=float), KNOWN)
        fitted = leakage.fit_unit_current(TEMPERATURES, currents)
        self.assertAlmostEqual(fitted["diffusion_a"] / KNOWN["diffusion_a"], 1.0, delta=0.005)
        self.assertAlmostEqual(fitted["generation_a"] / KNOWN["generation_a"], 1.0, delta=0.005)
        self.assertAlmostEqual(fitted["generation_bandgap_v"], KNOWN["generation_bandgap_v"], delta=0.002)
        self.assertLess(fitted["residual_pct"], 0.01)

    def test_doubled_currents_double_both_terms(self):
        currents = 2 * leakage.unit_current(np.array(TEMPERATURES, dtype=float), KNOWN)
        fitted = leakage.fit_unit_current(TEMPERATURES, currents)
        self.assertAlmostEqual(fitted["diffusion_a"] / KNOWN["diffusion_a"], 2.0, delta=0.01)
        self.assertAlmostEqual(fitted["generation_a"] / KNOWN["generation_a"], 2.0, delta=0.01)

    def test_falling_current_is_refused(self):
        # A swapped temperature axis gives a current that falls as T rises
        currents = leakage.unit_current(np.array(TEMPERATURES[::-1], dtype=float), KNOWN)
        with self.assertRaises(leakage.FitError):
            leakage.fit_unit_current(TEMPERATURES, currents)

    def test_single_activation_energy_on_a_pure_exponential(self):
        temperatures = np.array([135.0, 150.0, 170.0])
        inverse = 1 / (temperatures + leakage.KELVIN) - 1 / (leakage.REFERENCE_C + leakage.KELVIN)
        currents = 1e-10 * np.exp(-0.9 / leakage.BOLTZMANN_EV * inverse)
        fitted = leakage.fit_single_activation(temperatures, currents)
        self.assertAlmostEqual(fitted["activation_ev"], 0.9, places=6)
        self.assertAlmostEqual(fitted["current_a"], 1e-10, delta=1e-16)

    def test_bad_inputs_fail(self):
        with self.assertRaises(leakage.FitError):
            leakage.fit_unit_current([135, 150, 170], [1e-11, 1e-10, 1e-9])
        with self.assertRaises(leakage.FitError):
            leakage.fit_unit_current(TEMPERATURES, [-1e-10] * len(TEMPERATURES))
        with self.assertRaises(leakage.FitError):
            leakage.fit_unit_current(TEMPERATURES, [float("nan")] * len(TEMPERATURES))


class TripSolver(unittest.TestCase):
    def test_known_trip(self):
        print("model tests: solving trips of a known chain")
        die = trips.Die(chain_params())
        self.assertAlmostEqual(die.trip(8), 150.0, places=4)

    def test_twenty_units_trip_where_ftd_squared_is_one_half(self):
        die = trips.Die(chain_params())
        trip = die.trip(18)
        self.assertLess(trip, 150.0)
        self.assertAlmostEqual(float(leakage.ftd(trip, leakage.AREA_BANDGAP_V)) ** 2, 0.5, places=5)

    def test_release_lies_below_the_rise_and_trips_fall_with_code(self):
        die = trips.Die(chain_params())
        rising = die.trips()
        falling = die.trips(rising=False)
        self.assertTrue(all(rise > fall for rise, fall in zip(rising, falling)))
        self.assertTrue(all(later < earlier for earlier, later in zip(rising, rising[1:])))

    def test_die_factors_move_the_trip_the_right_way(self):
        typical = trips.Die(chain_params()).trip(8)
        leaky = trips.Die(chain_params(), leakage_factor=2.0).trip(8)
        high_threshold = trips.Die(chain_params(), rise_factor=1.1).trip(8)
        self.assertLess(leaky, typical - 5)
        self.assertGreater(high_threshold, typical + 0.5)

    def test_table_method_agrees_with_the_solver(self):
        params = chain_params()
        chain = population.Chain(params)
        table = chain.trips([0.0, math.log(2.0)])
        self.assertAlmostEqual(table[0, 8], 150.0, places=3)
        self.assertAlmostEqual(table[1, 8], trips.Die(params, leakage_factor=2.0).trip(8), places=3)

    def test_no_trip_in_range_fails(self):
        die = trips.Die(chain_params(), leakage_factor=1e-30)
        with self.assertRaises(trips.TripError):
            die.trip(0)


class Search(unittest.TestCase):
    def test_falling_table(self):
        print("model tests: searching known trip tables")
        table = [160.0 - code for code in range(32)]
        self.assertEqual(trips.largest_code_above(table), 9)
        self.assertEqual(trips.search(table), 9)

    def test_rising_table(self):
        table = [140.0 + code for code in range(32)]
        self.assertEqual(trips.largest_code_above(table), 31)
        self.assertEqual(trips.search(table), 31)

    def test_exactly_150_is_not_above(self):
        table = [158.0 - code for code in range(32)]
        self.assertEqual(trips.largest_code_above(table), 7)
        self.assertEqual(trips.search(table), 7)

    def test_no_code_above(self):
        table = [149.0 - code for code in range(32)]
        self.assertIsNone(trips.largest_code_above(table))
        self.assertIsNone(trips.search(table))

    def test_every_code_above(self):
        table = [200.0 - code for code in range(32)]
        self.assertEqual(trips.search(table), 31)

    def test_vector_search_agrees(self):
        tables = np.array([[160.0 - code for code in range(32)], [149.0 - code for code in range(32)],
                           [200.0 - code for code in range(32)]])
        self.assertEqual(list(population.search_all(tables)), [9, -1, 31])

    def test_short_table_fails(self):
        with self.assertRaises(trips.TripError):
            trips.search([160.0] * 31)


class Chatter(unittest.TestCase):
    def test_known_chance(self):
        # 6 sigma at 1 Hz over 1 s: exp(-18)
        self.assertAlmostEqual(noise.log10_chance(1.0, 6.0, 1.0, 1.0), -18 / math.log(10), places=9)

    def test_certain_crossing(self):
        self.assertAlmostEqual(noise.log10_chance(1.0, 0.0, 1e6, 1.0), 0.0, places=9)

    def test_rms_frequency_of_a_flat_band(self):
        frequency = np.linspace(0, 100, 10001)
        self.assertAlmostEqual(noise.rms_frequency(frequency, np.ones_like(frequency)), 100 / math.sqrt(3), places=3)

    def test_contributions_keep_negative_and_garbled_entries(self):
        log = ("onoise_total = 1e-3\nonoise_total_n.xload.xr1.nr1 = 5e-4\n"
               "onoise_total_n.xload.xr1.nr1_body thermal noise = 1e-4\n"
               "onoise_total_n.xdac.x2.nsg13_hv_nmos = -nan\nonoise_total_n.xdac.x3 = garbled\n")
        parts = noise.contributions(log)
        self.assertEqual(parts["n.xload.xr1.nr1_body thermal noise"], 1e-4)
        self.assertTrue(math.isnan(parts["n.xdac.x2.nsg13_hv_nmos"]))
        self.assertTrue(math.isnan(parts["n.xdac.x3"]))
        self.assertEqual(noise.devices(parts), {"n.xload.xr1.nr1": 5e-4})


class Inputs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_missing_parameter_file_fails(self):
        print("model tests: refusing missing and garbled inputs")
        with self.assertRaises(parameters.ParamsError):
            parameters.load(os.path.join(self.folder, "none.json"))

    def test_garbled_parameter_file_fails(self):
        with self.assertRaises(parameters.ParamsError):
            parameters.load(self.write("garbled.json", '{"leakage": {"diffusion_a": 1e-10,'))

    def test_parameter_file_with_a_bad_value_fails(self):
        params = chain_params()
        params["leakage"]["generation_a"] = 1e-12
        parameters.check(params, "good")
        params["gain"]["coefficients"] = [0.0, "32"]
        with self.assertRaises(parameters.ParamsError):
            parameters.load(self.write("bad.json", json.dumps(params)))
        del params["vth_fall"]
        with self.assertRaises(parameters.ParamsError):
            parameters.check(params, "bad")

    def test_missing_and_garbled_spread_fail(self):
        with self.assertRaises(population.PopulationError):
            population.load_spread(os.path.join(self.folder, "none.json"))
        with self.assertRaises(population.PopulationError):
            population.load_spread(self.write("spread.json", '{"quantities": ["gain"], "covariance_ln": [[1]]}'))

    def test_dies_command_fails_on_an_unknown_corner(self):
        result = subprocess.run([sys.executable, "-m", "model.dies", "--corner", "nocorner", "--dies", "3",
                                 "--seed", "1", "--out", os.path.join(self.folder, "dies.txt")],
                                cwd=ROOT, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("nocorner.json", result.stderr)
        self.assertFalse(os.path.exists(os.path.join(self.folder, "dies.txt")))


class Dies(unittest.TestCase):
    def test_committed_corners_write_dies(self):
        print("model tests: drawing dies from the committed parameters")
        folder = tempfile.mkdtemp()
        try:
            for corner in ("tt", "slow", "fast"):
                path = os.path.join(folder, f"{corner}.txt")
                result = subprocess.run([sys.executable, "-m", "model.dies", "--corner", corner, "--dies", "50",
                                         "--seed", "1", "--out", path], cwd=ROOT, capture_output=True, text=True)
                self.assertEqual(result.returncode, 0, result.stderr)
                with open(path) as handle:
                    rows = [line.split() for line in handle if not line.startswith("#")]
                self.assertEqual(len(rows), 50)
                for index, row in enumerate(rows):
                    self.assertEqual(len(row), 34)
                    self.assertEqual(int(row[0]), index)
                    trip = [int(value) for value in row[2:]]
                    above = [code for code, value in enumerate(trip) if value > 150000]
                    self.assertEqual(row[1], str(max(above)) if above else "-")
                    self.assertTrue(all(later < earlier for earlier, later in zip(trip, trip[1:])))
        finally:
            shutil.rmtree(folder)


if __name__ == "__main__":
    unittest.main()
