"""Tests of the model's parameter fits and of the model itself"""

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import model  # noqa: E402


def high_pass(frequency, gain, corner):
    s = 1j * frequency / corner
    return -gain * s / (1 + s)


def two_poles(frequency, resistance, tau1, tau2):
    s = 2j * math.pi * frequency
    return resistance / ((1 + s * tau1) * (1 + s * tau2))


def two_pole_settling(tau1, tau2, band=0.1):
    """10% settling of a unit step through two real poles, by bisection on the monotonic response."""
    def remaining(t):
        return (tau1 * math.exp(-t / tau1) - tau2 * math.exp(-t / tau2)) / (tau1 - tau2)
    low, high = 0.0, 50 * max(tau1, tau2)
    for _ in range(100):
        middle = (low + high) / 2
        if remaining(middle) > band:
            low = middle
        else:
            high = middle
    return (low + high) / 2


class GainFit(unittest.TestCase):
    frequency = np.logspace(3, 8, 201)

    def test_known_gain_and_corner(self):
        for gain, corner in ((4.05, 190e3), (3.6, 120e3)):
            read_gain, read_corner = model.fit_gain(self.frequency, high_pass(self.frequency, gain, corner))
            self.assertAlmostEqual(read_gain / gain, 1, delta=0.005)
            self.assertAlmostEqual(read_corner / corner, 1, delta=0.01)

    def test_corner_is_not_the_gain(self):
        low = model.fit_gain(self.frequency, high_pass(self.frequency, 4, 100e3))
        high = model.fit_gain(self.frequency, high_pass(self.frequency, 4, 200e3))
        self.assertAlmostEqual(high[1] / low[1], 2, delta=0.02)
        self.assertAlmostEqual(high[0] / low[0], 1, delta=0.005)

    def test_flat_record_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.fit_gain(self.frequency, np.full(len(self.frequency), 4.0))

    def test_garbled_record_fails(self):
        response = high_pass(self.frequency, 4, 150e3)
        with self.assertRaises(measure.MeasureError):
            model.fit_gain(self.frequency[::-1], response)
        response[10] = np.nan
        with self.assertRaises(measure.MeasureError):
            model.fit_gain(self.frequency, response)
        with self.assertRaises(measure.MeasureError):
            model.fit_gain(self.frequency[:100], high_pass(self.frequency[:100], 4, 150e3))


class LawFit(unittest.TestCase):
    swing = np.arange(0, 0.0801, 0.0025)

    def law(self, nvt, vl):
        return vl * (np.cosh(self.swing / nvt) + 1) / 2

    def test_known_slope_and_level(self):
        for nvt, vl in ((0.0424, 0.1767), (0.033, 0.13), (0.053, 0.233)):
            read_nvt, read_vl, least, most = model.fit_law(self.swing, self.law(nvt, vl))
            self.assertAlmostEqual(read_nvt / nvt, 1, delta=1e-3)
            self.assertAlmostEqual(read_vl / vl, 1, delta=1e-6)
            self.assertAlmostEqual(most - least, 0, delta=1e-6)

    def test_falling_output_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.fit_law(self.swing, 0.35 - self.law(0.04, 0.17))

    def test_no_rest_point_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.fit_law(self.swing[1:], self.law(0.04, 0.17)[1:])

    def test_garbled_record_fails(self):
        values = self.law(0.04, 0.17)
        values[5] = np.inf
        with self.assertRaises(measure.MeasureError):
            model.fit_law(self.swing, values)
        with self.assertRaises(measure.MeasureError):
            model.fit_law(self.swing, values[:-1])


class PoleFit(unittest.TestCase):
    frequency = np.logspace(3, 7, 161)

    def test_known_poles_in_either_order(self):
        for tau1, tau2 in ((1.12e-6, 0.68e-6), (0.57e-6, 0.94e-6)):
            slow, fast, resistance = model.fit_poles(self.frequency, two_poles(self.frequency, 124e3, tau1, tau2))
            self.assertAlmostEqual(slow / max(tau1, tau2), 1, delta=0.005)
            self.assertAlmostEqual(fast / min(tau1, tau2), 1, delta=0.005)
            self.assertAlmostEqual(resistance / 124e3, 1, delta=1e-4)

    def test_complex_poles_fail(self):
        s = 2j * math.pi * self.frequency
        ringing = 1e5 / (1 + s * 0.4e-6 + (s * 1e-6) ** 2)
        with self.assertRaises(measure.MeasureError):
            model.fit_poles(self.frequency, ringing)

    def test_inverted_record_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.fit_poles(self.frequency, -two_poles(self.frequency, 124e3, 1e-6, 0.6e-6))

    def test_garbled_record_fails(self):
        response = two_poles(self.frequency, 124e3, 1e-6, 0.6e-6)
        response[50] = np.nan
        with self.assertRaises(measure.MeasureError):
            model.fit_poles(self.frequency, response)
        with self.assertRaises(measure.MeasureError):
            model.fit_poles(self.frequency[120:], two_poles(self.frequency[120:], 124e3, 1e-6, 0.6e-6))


class Levels(unittest.TestCase):
    def test_replica_code_of_tap12(self):
        vl = 0.1767
        self.assertAlmostEqual(model.replica_code(vl, 52 / 64 * vl, vl), 12, places=9)
        self.assertAlmostEqual(model.replica_code(vl, 48 / 64 * vl, vl), 16, places=9)
        with self.assertRaises(measure.MeasureError):
            model.replica_code(0.1, 0.08, 0)

    def test_flag_threshold(self):
        self.assertAlmostEqual(model.flag_threshold_steps(12.05), 4.95, places=9)
        self.assertAlmostEqual(model.flag_threshold_steps(11.9), 4.1, places=9)
        self.assertAlmostEqual(model.flag_threshold_steps(12.0), 4.0, places=9)
        self.assertAlmostEqual(model.flag_threshold_steps(29.5), 1.5, places=9)

    def test_settle_error_either_order(self):
        self.assertAlmostEqual(model.settle_error_pct(3.5e-6, 3.75e-6), 100 * 0.25 / 3.75, places=9)
        self.assertAlmostEqual(model.settle_error_pct(3.75e-6, 3.5e-6), 100 * 0.25 / 3.5, places=9)
        with self.assertRaises(measure.MeasureError):
            model.settle_error_pct(3.5e-6, 0)


class StepSettling(unittest.TestCase):
    def test_two_pole_step(self):
        tau1, tau2, start = 1.1e-6, 0.65e-6, 16e-6
        time = np.arange(0, start + 14e-6, 2e-9)
        later = np.maximum(time - start, 0)
        rise = 1 - (tau1 * np.exp(-later / tau1) - tau2 * np.exp(-later / tau2)) / (tau1 - tau2)
        step, settle = measure.step_settling(time, 0.15 + 0.04 * rise, start)
        self.assertAlmostEqual(step / 0.04, 1, delta=1e-3)
        self.assertAlmostEqual(settle / two_pole_settling(tau1, tau2), 1, delta=0.005)

    def test_falling_step_fails(self):
        time = np.arange(0, 30e-6, 2e-9)
        with self.assertRaises(measure.MeasureError):
            measure.step_settling(time, 0.2 - 0.04 * (time > 16e-6), 16e-6)


class Parameters(unittest.TestCase):
    values = {"gain": 4.05, "hp_hz": 1.9e5, "nvt": 0.0424, "vl": 0.177, "tau1": 1.1e-6, "tau2": 0.68e-6,
              "rep_code": 12.05}

    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "parameters.txt")
            model.write_parameters(path, self.values)
            self.assertEqual(model.read_parameters(path), self.values)

    def test_missing_or_garbled_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "parameters.txt")
            with open(path, "w") as handle:
                handle.write("".join(f"{key} = {value}\n" for key, value in self.values.items() if key != "nvt"))
            with self.assertRaises(measure.MeasureError):
                model.read_parameters(path)
            with open(path, "a") as handle:
                handle.write("nvt = forty\n")
            with self.assertRaises(measure.MeasureError):
                model.read_parameters(path)
            with self.assertRaises(measure.MeasureError):
                model.read_parameters(os.path.join(folder, "absent.txt"))


class ModelRun(unittest.TestCase):
    """The model in Icarus against the detection law and the two-pole step."""

    parameters = {"gain": 4.0, "hp_hz": 1e3, "nvt": 0.04, "vl": 0.16, "tau1": 1.0e-6, "tau2": 0.5e-6,
                  "rep_code": 12.0}

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        print("test_model: compiling the model in Icarus", flush=True)
        cls.binary = model.compile_model(ROOT, cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_step_follows_the_law_and_the_poles(self):
        for amplitude in (0.01, 0.02):
            step, settle = model.model_settling(self.binary, self.folder.name, self.parameters, amplitude)
            x = self.parameters["gain"] * amplitude / (2 * self.parameters["nvt"])
            self.assertAlmostEqual(step / (self.parameters["vl"] * (np.i0(x) - 1)), 1, delta=0.01)
            self.assertAlmostEqual(settle / two_pole_settling(1.0e-6, 0.5e-6), 1, delta=0.03)

    def test_high_pass_lowers_the_step(self):
        parameters = dict(self.parameters, hp_hz=1.2e6)
        step, _ = model.model_settling(self.binary, self.folder.name, parameters, 0.02)
        x = self.parameters["gain"] / math.sqrt(2) * 0.02 / (2 * self.parameters["nvt"])
        self.assertAlmostEqual(step / (self.parameters["vl"] * (np.i0(x) - 1)), 1, delta=0.02)

    def test_missing_parameter_fails(self):
        done = subprocess.run(["vvp", "-n", self.binary, "+gain=4"], cwd=self.folder.name, capture_output=True,
                              text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("hp_hz", done.stdout + done.stderr)

    def test_comparator_against_its_tap(self):
        bench = os.path.join(ROOT, "tests", "cases", "model_comparator_tb.sv")
        binary = os.path.join(self.folder.name, "comparator.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", binary, os.path.join(ROOT, "model", "wakdet_model.sv"), bench],
                       check=True)
        arguments = [f"+{name}={value}" for name, value in self.parameters.items()]
        done = subprocess.run(["vvp", "-n", binary] + arguments, cwd=self.folder.name, capture_output=True, text=True)
        print(done.stdout, end="")
        self.assertEqual(done.returncode, 0)
        self.assertIn("model_comparator_tb: 0 failures", done.stdout)


if __name__ == "__main__":
    unittest.main()
