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

KNOWN = {"diffusion_a": 90e-12, "generation_a": 50e-12, "generation_supply": 0.02,
         "area_bandgap_v": leakage.AREA_BANDGAP_V, "generation_bandgap_v": 0.85}
TEMPERATURES = list(range(110, 190, 5))
SUPPLIES = (3.0, 3.3, 3.6)
GRID = [(temperature, supply) for supply in SUPPLIES for temperature in TEMPERATURES]


def flat(value, supply=0.0, logarithmic=False):
    level = math.log(value) if logarithmic else value
    return {"coefficients": [0.0, 0.0, level], "supply": supply, "logarithmic": logarithmic, "residual_pct": 0.0}


def chain_params(vth_rise=1.2, vth_fall=0.48, gain=32.0, load=27e6, switch_share=1e-12, off_share=0.0,
                 junctions=0.0, trip_c=150.0, rise_supply=0.0):
    """A chain on diffusion current alone whose code 8 trips at exactly trip_c at 3.3 V.

    The switches leak fixed currents, switch_share and off_share of a unit's
    at trip_c, and the mirror's junctions add junctions times the unit
    current at out.
    """
    shape = float(leakage.ftd(trip_c, leakage.AREA_BANDGAP_V, 150.0)) ** 2
    unit = vth_rise / ((gain * (10 - 7 * switch_share - off_share) + junctions) * load * shape)
    return {"leakage": {"diffusion_a": unit, "generation_a": 1e-30, "generation_supply": 0.0,
                        "area_bandgap_v": leakage.AREA_BANDGAP_V, "generation_bandgap_v": 0.85},
            "switch": flat(switch_share * unit * shape, logarithmic=True),
            "switch_off": flat(off_share * unit * shape),
            "gain": flat(gain), "junctions": {"constant": junctions, "supply": 0.0},
            "load": flat(load, logarithmic=True), "vth_rise": flat(vth_rise, rise_supply), "vth_fall": flat(vth_fall),
            "vdd_v": 3.3, "supplies_v": list(SUPPLIES)}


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
    def grid(self, params=KNOWN, factor=1.0):
        temperatures, supplies = (np.array(values, dtype=float) for values in zip(*GRID))
        return temperatures, supplies, factor * leakage.unit_current(temperatures, params, supplies)

    def test_recovers_known_parameters(self):
        print("model tests: fitting a synthetic I_u(T, vdd)")
        fitted = leakage.fit_unit_current(*self.grid())
        self.assertAlmostEqual(fitted["diffusion_a"] / KNOWN["diffusion_a"], 1.0, delta=0.005)
        self.assertAlmostEqual(fitted["generation_a"] / KNOWN["generation_a"], 1.0, delta=0.005)
        self.assertAlmostEqual(fitted["generation_supply"], KNOWN["generation_supply"], delta=1e-4)
        self.assertAlmostEqual(fitted["generation_bandgap_v"], KNOWN["generation_bandgap_v"], delta=0.002)
        self.assertLess(fitted["residual_pct"], 0.01)

    def test_generation_scales_with_the_supply_offset(self):
        # At 3.6 V, y = 1, so the generation term grows by exactly gamma
        low = leakage.unit_current(150.0, KNOWN, 3.3)
        high = leakage.unit_current(150.0, KNOWN, 3.6)
        self.assertAlmostEqual(float(high - low), KNOWN["generation_a"] * KNOWN["generation_supply"], delta=1e-20)

    def test_doubled_currents_double_both_terms(self):
        fitted = leakage.fit_unit_current(*self.grid(factor=2.0))
        self.assertAlmostEqual(fitted["diffusion_a"] / KNOWN["diffusion_a"], 2.0, delta=0.01)
        self.assertAlmostEqual(fitted["generation_a"] / KNOWN["generation_a"], 2.0, delta=0.01)
        self.assertAlmostEqual(fitted["generation_supply"], KNOWN["generation_supply"], delta=1e-4)

    def test_falling_current_is_refused(self):
        # A swapped temperature axis gives a current that falls as T rises
        temperatures, supplies, currents = self.grid()
        with self.assertRaises(leakage.FitError):
            leakage.fit_unit_current(temperatures[::-1], supplies, currents)

    def test_one_supply_is_refused(self):
        temperatures = np.array(TEMPERATURES, dtype=float)
        with self.assertRaises(leakage.FitError):
            leakage.fit_unit_current(temperatures, np.full(temperatures.shape, 3.3),
                                     leakage.unit_current(temperatures, KNOWN))

    def test_single_activation_energy_on_a_pure_exponential(self):
        temperatures = np.array([135.0, 150.0, 170.0])
        inverse = 1 / (temperatures + leakage.KELVIN) - 1 / (leakage.REFERENCE_C + leakage.KELVIN)
        currents = 1e-10 * np.exp(-0.9 / leakage.BOLTZMANN_EV * inverse)
        fitted = leakage.fit_single_activation(temperatures, currents)
        self.assertAlmostEqual(fitted["activation_ev"], 0.9, places=6)
        self.assertAlmostEqual(fitted["current_a"], 1e-10, delta=1e-16)

    def test_bad_inputs_fail(self):
        temperatures, supplies, _ = self.grid()
        with self.assertRaises(leakage.FitError):
            leakage.fit_unit_current([135, 150, 170], [3.0, 3.3, 3.6], [1e-11, 1e-10, 1e-9])
        with self.assertRaises(leakage.FitError):
            leakage.fit_unit_current(temperatures, supplies, [-1e-10] * len(GRID))
        with self.assertRaises(leakage.FitError):
            leakage.fit_unit_current(temperatures, supplies, [float("nan")] * len(GRID))
        with self.assertRaises(leakage.FitError):
            leakage.fit_unit_current(temperatures, supplies[:-1], [1e-10] * len(GRID))


class BlockFits(unittest.TestCase):
    def dac_currents(self, codes):
        return [(2 + code) * 100e-12 - (5 + 2 * bin(code).count("1")) * 11e-12 - 3e-12 for code in codes]

    def test_dac_fit_separates_units_and_switches(self):
        print("model tests: fitting the DAC, the gain and the smooth quantities")
        codes = (0, 1, 2, 4, 8, 16, 31)
        fitted = trips.fit_dac(codes, self.dac_currents(codes))
        self.assertAlmostEqual(fitted["unit_a"], 100e-12, delta=1e-18)
        self.assertAlmostEqual(fitted["switch_a"], 11e-12, delta=1e-18)
        self.assertAlmostEqual(fitted["off_a"], 3e-12, delta=1e-18)
        self.assertLess(fitted["dac_residual_pct"], 1e-6)

    def test_switch_counts(self):
        self.assertEqual(int(trips.switches_on_s(0)), 5)
        self.assertEqual(int(trips.switches_on_s(8)), 7)
        self.assertEqual(int(trips.switches_on_s(31)), 15)
        self.assertEqual(list(trips.switches_on_s(np.array([3, 16, 21]))), [9, 7, 11])

    def test_dac_that_breaks_the_structure_fails(self):
        # A group of sixteen units on s at code 1 (bits swapped) leaves most of the current unexplained
        codes = (0, 1, 2, 4, 8, 16, 31)
        currents = self.dac_currents(codes)
        currents[1], currents[5] = currents[5], currents[1]
        with self.assertRaises(trips.TripError):
            trips.fit_dac(codes, currents)
        with self.assertRaises(trips.TripError):
            trips.fit_dac(codes[:4], currents[:4])

    def test_smooth_fit_recovers_a_supply_term(self):
        temperatures, supplies = (np.array(values, dtype=float) for values in zip(*GRID))
        x = (temperatures - 150) / 50
        values = 1.2 - 0.15 * x - 0.01 * x ** 2 + 0.004 * (supplies - 3.3) / 0.3
        fitted = trips.fit_smooth(temperatures, supplies, values)
        self.assertEqual(len(fitted["coefficients"]), 3)
        self.assertAlmostEqual(fitted["supply"], 0.004, places=9)
        self.assertAlmostEqual(float(trips.smooth(fitted, 150.0, 3.6)), 1.204, places=9)
        logarithmic = trips.fit_smooth(temperatures, supplies, np.exp(values), logarithmic=True)
        self.assertAlmostEqual(float(trips.smooth(logarithmic, 200.0, 3.0)), math.exp(1.2 - 0.15 - 0.01 - 0.004),
                               places=9)

    def test_smooth_fit_needs_two_supplies(self):
        with self.assertRaises(trips.TripError):
            trips.fit_smooth(TEMPERATURES, [3.3] * len(TEMPERATURES), [1.0] * len(TEMPERATURES))

    def test_signed_smooth_fit_takes_values_of_either_sign(self):
        temperatures, supplies = (np.array(values, dtype=float) for values in zip(*GRID))
        values = 1e-12 * (supplies - 3.25)
        with self.assertRaises(trips.TripError):
            trips.fit_smooth(temperatures, supplies, values)
        fitted = trips.fit_smooth(temperatures, supplies, values, signed=True)
        self.assertAlmostEqual(fitted["supply"], 0.3e-12, delta=1e-20)
        self.assertLess(fitted["residual_pct"], 1e-6)

    def test_gain_fit_recovers_the_mirror_junctions(self):
        temperatures, supplies = (np.array(values, dtype=float) for values in zip(*GRID))
        x = (temperatures - 150) / 50
        y = (supplies - 3.3) / 0.3
        unit = leakage.unit_current(temperatures, KNOWN, supplies)
        sense = np.full(unit.shape, 0.93e-9)
        output = (31.5 - 0.9 * x - 0.6 * x ** 2 + 0.01 * y) * sense + (3.2 + 0.3 * y) * unit
        gain, junctions = trips.fit_gain(temperatures, supplies, sense, output, unit)
        self.assertAlmostEqual(gain["coefficients"][2], 31.5, places=6)
        self.assertAlmostEqual(gain["supply"], 0.01, places=6)
        self.assertAlmostEqual(junctions["constant"], 3.2, places=6)
        self.assertAlmostEqual(junctions["supply"], 0.3, places=6)
        self.assertLess(gain["residual_pct"], 1e-6)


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

    def test_switches_and_junctions_enter_as_written(self):
        params = chain_params(switch_share=0.1, off_share=0.2, junctions=3.0)
        die = trips.Die(params)
        unit = float(die.unit_current(150.0))
        switch = float(die.switch_current(150.0))
        self.assertAlmostEqual(switch / unit, 0.1, places=9)
        self.assertAlmostEqual(float(die.off_current(150.0)) / unit, 0.2, places=9)
        self.assertAlmostEqual(float(die.sense_current(0, 150.0)) / unit, 2 - 5 * 0.1 - 0.2, places=9)
        self.assertAlmostEqual(float(die.sense_current(31, 150.0)) / unit, 33 - 15 * 0.1 - 0.2, places=9)
        self.assertAlmostEqual(float(die.output_current(8, 150.0)) / unit, 32 * (10 - 0.7 - 0.2) + 3.0, places=9)
        self.assertAlmostEqual(die.trip(8), 150.0, places=4)

    def test_supply_moves_the_trip_through_the_threshold(self):
        # VTH+ rises by 1 % at 3.6 V and falls by 1 % at 3.0 V, so the trip
        # moves by ln(1.01) over the slope of ln ftd^2
        params = chain_params(rise_supply=0.012)
        die = trips.Die(params)
        ratio = leakage.ftd(150.5, leakage.AREA_BANDGAP_V) / leakage.ftd(149.5, leakage.AREA_BANDGAP_V)
        slope = math.log(float(ratio) ** 2)
        self.assertAlmostEqual(die.trip(8, supply_v=3.3), 150.0, places=4)
        self.assertAlmostEqual(die.trip(8, supply_v=3.6) - 150.0, math.log(1.01) / slope, delta=0.01)
        self.assertLess(die.trip(8, supply_v=3.0), 150.0)
        self.assertAlmostEqual(trips.Die(params, supply_v=3.6).trip(8), die.trip(8, supply_v=3.6), places=9)

    def test_vector_solver_agrees_with_the_scalar_one(self):
        params = chain_params(switch_share=0.1, off_share=0.2, junctions=3.0, rise_supply=0.012)
        factors = np.array([[1.0], [2.0]])
        supplies = np.array([[3.3], [3.0]])
        table = trips.solve_all(trips.Die(params, leakage_factor=factors), supply_v=supplies)
        self.assertEqual(table.shape, (2, 32))
        self.assertAlmostEqual(table[0, 8], 150.0, places=4)
        self.assertAlmostEqual(table[1, 8], trips.Die(params, leakage_factor=2.0).trip(8, supply_v=3.0), places=4)
        kept = trips.solve_all(trips.Die(params, leakage_factor=factors), supply_v=3.6, codes=np.array([[8], [20]]))
        self.assertAlmostEqual(kept[1, 0], trips.Die(params, leakage_factor=2.0).trip(20, supply_v=3.6), places=4)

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

    def test_parameter_file_without_its_supply_terms_fails(self):
        for change in (lambda params: params["switch"].pop("supply"),
                       lambda params: params["junctions"].update(constant="3"),
                       lambda params: params["leakage"].pop("generation_supply"),
                       lambda params: params.pop("supplies_v"),
                       lambda params: params.update(vdd_v=3.9)):
            params = chain_params()
            change(params)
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


class Population(unittest.TestCase):
    def test_supplies_are_drawn_over_the_range(self):
        print("model tests: drawing a population over the supply range")
        _, _, supply = population.draw(2000, 1, np.zeros((4, 4)))
        self.assertGreaterEqual(supply.min(), 3.0)
        self.assertLessEqual(supply.max(), 3.6)
        self.assertAlmostEqual(float(supply.mean()), 3.3, delta=0.01)
        again = population.draw(2000, 1, np.zeros((4, 4)))[2]
        self.assertTrue(np.array_equal(supply, again))

    def test_residual_of_identical_dies(self):
        # Without spread every die keeps code 8, and its trip at each end of
        # the supply is the typical die's there
        params = chain_params(trip_c=150.5, rise_supply=0.012)
        figures = population.residual(params, np.zeros((4, 4)), count=200, seed=1, leakage_sigma_ln=0.0)
        die = trips.Die(params)
        for suffix, supply in (("_3v0", 3.0), ("_3v6", 3.6)):
            self.assertAlmostEqual(figures[f"trim_mean{suffix}_c"], die.trip(8, supply_v=supply), places=3)
            self.assertLess(figures[f"trim_sigma{suffix}_c"], 1e-6)
        self.assertGreater(figures["trim_sigma_c"], 0.01)
        self.assertLess(figures["trim_low_c"], figures["trim_high_c"])
        self.assertEqual(figures["within_3_c"], 1.0)
        self.assertEqual(figures["no_code_above_150"], 0)

    def test_corner_outside_the_supply_range_fails(self):
        params = chain_params()
        params["supplies_v"] = [3.2, 3.4]
        with self.assertRaises(population.PopulationError):
            population.check_chain(params)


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
