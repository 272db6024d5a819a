"""Tests of the bench measurements"""

import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def write_table(folder, name, columns):
    names = list(columns)
    data = np.column_stack([columns[key] for key in names])
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)
    return path


class Crossing(unittest.TestCase):
    def test_ramp_crossing_time(self):
        time = np.linspace(0, 10e-6, 1001)
        value = time / 10e-6
        self.assertAlmostEqual(measure.crossing(time, value, 0.25, "rise") * 1e6, 2.5, places=6)

    def test_edge_is_not_swapped(self):
        time = np.linspace(0, 4e-6, 4001)
        value = np.where((time > 1e-6) & (time < 3e-6), 1.0, 0.0)
        rise = measure.crossing(time, value, 0.5, "rise")
        fall = measure.crossing(time, value, 0.5, "fall")
        self.assertAlmostEqual(rise * 1e6, 1.0, delta=2e-3)
        self.assertAlmostEqual(fall * 1e6, 3.0, delta=2e-3)

    def test_after_skips_earlier_edge(self):
        time = np.linspace(0, 4e-6, 4001)
        value = np.sin(2 * math.pi * 1e6 * time)
        self.assertAlmostEqual(measure.crossing(time, value, 0, "rise", after=0.5e-6) * 1e6, 1.0, delta=2e-3)

    def test_no_crossing_fails(self):
        time = np.linspace(0, 1e-6, 11)
        with self.assertRaises(measure.MeasureError):
            measure.crossing(time, np.zeros(11), 0.5, "rise")
        with self.assertRaises(measure.MeasureError):
            measure.crossing(time, np.zeros(11), 0.5, "up")


class Settling(unittest.TestCase):
    def test_first_order_step(self):
        tau = 0.8e-6
        time = np.linspace(0, 20e-6, 200001)
        value = 0.1 + 0.3 * (1 - np.exp(-np.maximum(time - 2e-6, 0) / tau))
        settle = measure.settle_time(time, value, 2e-6, 0.4, 0.03)
        self.assertAlmostEqual(settle / tau, math.log(10), delta=2e-3)

    def test_overshoot_counts(self):
        time = np.linspace(0, 10e-6, 10001)
        value = np.where(time < 1e-6, 0.0, 1.0)
        value = np.where((time > 4e-6) & (time < 5e-6), 1.5, value)
        self.assertAlmostEqual(measure.settle_time(time, value, 1e-6, 1.0, 0.1) * 1e6, 4.0, delta=2e-3)

    def test_unsettled_record_fails(self):
        time = np.linspace(0, 1e-6, 101)
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(time, time * 1e6, 0, 2.0, 0.1)


class Tones(unittest.TestCase):
    def test_amplitude_of_each_line(self):
        time = np.linspace(0, 10e-6, 100001)
        value = 0.5 + 3e-3 * np.sin(2 * math.pi * 1.2e6 * time) + 1e-3 * np.cos(2 * math.pi * 4.8e6 * time)
        self.assertAlmostEqual(measure.tone_amplitude(time, value, 1.2e6, 1e-6, 9e-6), 3e-3, delta=2e-5)
        self.assertAlmostEqual(measure.tone_amplitude(time, value, 4.8e6, 1e-6, 9e-6, base=1.2e6), 1e-3, delta=2e-5)
        self.assertLess(measure.tone_amplitude(time, value, 2.4e6, 1e-6, 9e-6, base=1.2e6), 2e-5)

    def test_mean_and_peak_to_peak(self):
        time = np.linspace(0, 5e-6, 50001)
        value = 0.2 + 0.01 * np.sin(2 * math.pi * 1.2e6 * time)
        self.assertAlmostEqual(measure.window_mean(time, value, 0, 2.5e-6), 0.2, delta=1e-5)
        self.assertAlmostEqual(measure.peak_to_peak(time, value, 0, 5e-6), 0.02, delta=1e-5)


class Tables(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table("/nonexistent/channel.txt", ["time"])

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "t.txt")
            with open(path, "w") as handle:
                handle.write("time v(a)\n0 1\n1e-9 x\n")
            with self.assertRaises(measure.MeasureError):
                measure.read_table(path, ["time", "v(a)"])

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(folder, "t.txt", {"time": np.arange(3.0), "v(a)": np.ones(3)})
            with self.assertRaises(measure.MeasureError):
                measure.read_table(path, ["time", "v(b)"])


def channel_record(busy_rise, busy_early=False, tone_start=17e-6):
    """A channel record: SAR from 10.5 us, held code 11, tone at tone_start."""
    vdd = 1.8
    time = np.arange(0, 28e-6, 5e-9)
    code = np.zeros(len(time), dtype=int)
    sar = time >= 10.5e-6
    code[sar] = 15
    code[time >= 15.5e-6] = 11
    busy = np.where(time >= busy_rise, vdd, 0.0)
    if busy_early:
        busy = np.where((time > 16e-6) & (time < 16.5e-6), vdd, busy)
    tone = np.where(time >= tone_start, 0.02 * np.sin(2 * math.pi * 1.2e6 * (time - tone_start)), 0.0)
    vdet = 0.15 + np.where(time >= tone_start, 0.05 * (1 - np.exp(-(time - tone_start) / 1e-6)), 0.0)
    columns = {"time": time, "v(vdet)": vdet, "v(busy)": busy, "idd": np.full(len(time), 150e-6),
               "v(xdut.xanalog.tap8)": np.full(len(time), 0.149), "tone": tone}
    for bit in range(5):
        columns[f"v(code{bit})"] = np.where((code >> bit) & 1, vdd, 0.0)
    return columns


class Channel(unittest.TestCase):
    def run_channel(self, columns, bench="channel"):
        return run_bench(bench, "channel.txt", columns)

    def test_known_record(self):
        status, figures = self.run_channel(channel_record(busy_rise=19.5e-6))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["detect_us"], 2.5, delta=0.01)
        self.assertAlmostEqual(figures["settle_us"], math.log(10), delta=0.02)
        self.assertEqual(figures["held_code"], 11)
        self.assertEqual(figures["sar_code_1"], 15)
        self.assertAlmostEqual(figures["idd_ua"], 150, delta=0.01)
        self.assertAlmostEqual(figures["vdet_tap8_mv_at_sar"], 1.0, delta=0.01)
        self.assertLess(figures["ripple_pct"], 0.5)

    def test_busy_without_tone_fails(self):
        status, _ = self.run_channel(channel_record(busy_rise=19.5e-6, busy_early=True))
        self.assertEqual(status, 1)

    def test_no_busy_fails(self):
        status, _ = self.run_channel(channel_record(busy_rise=30e-6))
        self.assertEqual(status, 1)

    def test_tone_from_enable(self):
        status, figures = self.run_channel(channel_record(busy_rise=16.5e-6, tone_start=0.0), "channel_pre")
        self.assertEqual(status, 0)
        self.assertEqual(figures["busy_end"], 1)
        self.assertEqual(figures["held_code"], 11)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            os.environ["SIGNOFF_DIR"] = folder
            os.environ["SIGNOFF_VDD"] = "1.8"
            from io import StringIO
            from contextlib import redirect_stderr
            with redirect_stderr(StringIO()):
                self.assertEqual(measure.main(["measure.py", "channel"]), 1)


def run_bench(bench, name, columns):
    from io import StringIO
    from contextlib import redirect_stdout, redirect_stderr
    with tempfile.TemporaryDirectory() as folder:
        write_table(folder, name, columns)
        os.environ["SIGNOFF_DIR"] = folder
        os.environ["SIGNOFF_VDD"] = "1.8"
        out = StringIO()
        with redirect_stdout(out), redirect_stderr(StringIO()):
            status = measure.main(["measure.py", bench])
    figures = {}
    for line in out.getvalue().splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, figures


class Ripple(unittest.TestCase):
    def test_known_ripple(self):
        time = np.arange(0, 13e-6, 2e-9)
        on = time >= 4e-6
        vdet = 0.15 + np.where(on, 0.1 + 0.5e-3 * np.sin(2 * math.pi * 2.4e6 * time), 0.0)
        tone = np.where(on, 0.02 * np.sin(2 * math.pi * 1.2e6 * time), 0.0)
        status, figures = run_bench("ripple", "ripple.txt", {"time": time, "v(vdet)": vdet, "tone": tone})
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["step_mv"], 100, delta=0.1)
        self.assertAlmostEqual(figures["ripple_pct"], 1.0, delta=0.05)
        self.assertAlmostEqual(figures["line_2if_pct"], 0.5, delta=0.01)
        self.assertLess(figures["line_if_pct"], 0.01)

    def test_drift_is_not_ripple(self):
        time = np.arange(0, 13e-6, 2e-9)
        on = time >= 4e-6
        drift = 500.0 * np.maximum(time - 4e-6, 0)
        vdet = 0.15 + np.where(on, 0.1 + 0.5e-3 * np.sin(2 * math.pi * 2.4e6 * time), 0.0) + drift
        tone = np.where(on, 0.02 * np.sin(2 * math.pi * 1.2e6 * time), 0.0)
        status, figures = run_bench("ripple", "ripple.txt", {"time": time, "v(vdet)": vdet, "tone": tone})
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["drift_mv_per_us"], 0.5, delta=0.03)
        self.assertAlmostEqual(figures["ripple_pct"] * figures["step_mv"] / 100, 1.0, delta=0.05)

    def test_falling_output_fails(self):
        time = np.arange(0, 13e-6, 2e-9)
        on = time >= 4e-6
        vdet = 0.15 - np.where(on, 0.05, 0.0)
        tone = np.where(on, 0.02 * np.sin(2 * math.pi * 1.2e6 * time), 0.0)
        status, _ = run_bench("ripple", "ripple.txt", {"time": time, "v(vdet)": vdet, "tone": tone})
        self.assertEqual(status, 1)


class Sweep(unittest.TestCase):
    def record(self, compression):
        time = np.arange(0, 61e-6, 5e-9)
        level = np.zeros(len(time))
        for index, amplitude in enumerate(measure.SWEEP_STEPS_MV):
            level[time >= 16e-6 + 5e-6 * index] = amplitude * 1e-3
        gate = 2.0 * level
        x = gate / 0.034
        vdet = 0.15 * (1 + compression * (np.i0(x) - 1))
        g_ip = 0.4 + gate * np.sin(2 * math.pi * 1.2e6 * time)
        return {"time": time, "v(vdet)": vdet, "v(level)": level, "v(xdut.g_ip)": g_ip}

    def test_exponential_law(self):
        status, figures = run_bench("sweep", "sweep.txt", self.record(1.0))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["nvt_mv"], 34, delta=1)
        self.assertAlmostEqual(figures["conversion_20mv_ratio"], 1.0, delta=0.01)
        expected = 150 * (np.i0(0.1 / 0.034) - np.i0(0.01 / 0.034))
        self.assertAlmostEqual(figures["rise_mv"], expected, delta=0.5)
        self.assertGreater(figures["least_step_mv"], 0)

    def test_compressed_law_is_seen(self):
        columns = self.record(1.0)
        x = 2.0 * columns["v(level)"] / 0.034
        columns["v(vdet)"] = 0.15 * (1 + (np.i0(x) - 1) / (1 + 0.3 * x ** 2))
        status, figures = run_bench("sweep", "sweep.txt", columns)
        self.assertEqual(status, 0)
        self.assertLess(figures["conversion_20mv_ratio"], 0.8)

    def test_falling_step_is_seen(self):
        columns = self.record(1.0)
        time = columns["time"]
        dip = (time >= 51e-6) & (time < 56e-6)
        columns["v(vdet)"] = np.where(dip, columns["v(vdet)"] - 0.2, columns["v(vdet)"])
        status, figures = run_bench("sweep", "sweep.txt", columns)
        self.assertEqual(status, 0)
        self.assertLess(figures["least_step_mv"], 0)

    def test_wrong_steps_fail(self):
        columns = self.record(1.0)
        columns["v(level)"] = columns["v(level)"] * 2
        status, _ = run_bench("sweep", "sweep.txt", columns)
        self.assertEqual(status, 1)


class InverseI0(unittest.TestCase):
    def test_round_trip(self):
        for x in (0.2, 1.0, 2.5):
            self.assertAlmostEqual(measure.inverse_i0_minus_one(np.i0(x) - 1), x, places=6)

    def test_out_of_range_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.inverse_i0_minus_one(-0.1)


class Bias(unittest.TestCase):
    def test_worst_in_both_orders(self):
        time = np.linspace(0, 8e-6, 8001)
        fast = 0.5 * (1 - np.exp(-np.maximum(time - 1e-6, 0) / 0.2e-6))
        slow = 0.5 * (1 - np.exp(-np.maximum(time - 1e-6, 0) / 0.4e-6))
        for traces in ({"fast": fast, "slow": slow}, {"slow": slow, "fast": fast}):
            name, worst = measure.worst_settling(time, traces, 1e-6, 0.5e-6)
            self.assertEqual(name, "slow")
            self.assertAlmostEqual(worst / 0.4e-6, math.log(100), delta=0.02)


class Flag(unittest.TestCase):
    def record(self, rise, early=False):
        vdd = 1.8
        time = np.arange(0, 43e-6, 5e-9)
        level = np.where(time >= 17e-6, 5e-3 * 10 ** (0.5e6 * np.maximum(time - 17e-6, 0) / 20), 0.0)
        tone = level * np.sin(2 * math.pi * 1.2e6 * (time - 17e-6))
        busy = np.where(time >= rise, vdd, 0.0)
        if early:
            busy = np.where((time > 16e-6) & (time < 16.2e-6), vdd, busy)
        columns = {"time": time, "v(vdet)": np.full(len(time), 0.15), "v(busy)": busy, "tone": tone}
        for bit in range(5):
            columns[f"v(code{bit})"] = np.full(len(time), vdd if (11 >> bit) & 1 else 0.0)
        return columns

    def test_level_at_rise(self):
        status, figures = run_bench("flag", "flag.txt", self.record(rise=33e-6))
        self.assertEqual(status, 0)
        expected = 20 * math.log10(5) + 0.5 * (33 - 17 - 0.5 / 1.2)
        self.assertAlmostEqual(figures["level_dbmv"], expected, delta=0.05)
        self.assertEqual(figures["held_code"], 11)

    def test_busy_before_tone_fails(self):
        status, _ = run_bench("flag", "flag.txt", self.record(rise=33e-6, early=True))
        self.assertEqual(status, 1)

    def test_no_rise_fails(self):
        status, _ = run_bench("flag", "flag.txt", self.record(rise=60e-6))
        self.assertEqual(status, 1)

    def test_rise_at_ramp_start_fails(self):
        status, _ = run_bench("flag", "flag.txt", self.record(rise=17.5e-6))
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
