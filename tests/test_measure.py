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


def two_pole(time, drive, first_tau, second_tau):
    """drive through two real poles, by exact steps on the record's grid."""
    out = np.empty(len(time))
    inner = outer = drive[0]
    out[0] = outer
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        inner += (drive[index] - inner) * (1 - math.exp(-step / first_tau))
        outer += (inner - outer) * (1 - math.exp(-step / second_tau))
        out[index] = outer
    return out


def code_columns(time, vdd, sar_start=10.5e-6, held=11):
    """Trial code 15 from sar_start, then the held code from the end of the search."""
    code = np.zeros(len(time), dtype=int)
    code[time >= sar_start] = 15
    code[time >= sar_start + 5 * measure.BIT_TIME] = held
    return {f"v(code{bit})": np.where((code >> bit) & 1, vdd, 0.0) for bit in range(5)}


class SettledFinal(unittest.TestCase):
    def test_settled_exponential(self):
        time = np.linspace(0, 20e-6, 20001)
        value = 0.5 * (1 - np.exp(-time / 1e-6))
        self.assertAlmostEqual(measure.settled_final(time, value, 20e-6, 1e-6, 0.005), 0.5, places=5)

    def test_slow_tail_fails(self):
        # 98% with 0.2 us and 2% with 5 us: the last 0.5 us of 8 us still lacks 0.4%
        time = np.linspace(0, 8e-6, 8001)
        value = 0.5 * (1 - 0.98 * np.exp(-time / 0.2e-6) - 0.02 * np.exp(-time / 5e-6))
        with self.assertRaises(measure.MeasureError):
            measure.settled_final(time, value, 8e-6, 0.5e-6, 0.005)

    def test_linear_drift_fails(self):
        time = np.linspace(0, 10e-6, 10001)
        with self.assertRaises(measure.MeasureError):
            measure.settled_final(time, 0.5 + 1e3 * time, 10e-6, 1e-6, 0.05)

    def test_tail_estimate(self):
        # 1% of a 1 V step still to come with a 1 us tail: passes a 20% band, fails a 5% band
        time = np.linspace(0, 10e-6, 10001)
        value = 1 - 0.01 * np.exp(-(time - 6e-6) / 1e-6)
        last_window = 1 - 0.01 * (math.exp(0.5) - 1) / 0.5
        self.assertAlmostEqual(measure.settled_final(time, value, 6e-6, 0.5e-6, 0.2), last_window, delta=1e-4)
        with self.assertRaises(measure.MeasureError):
            measure.settled_final(time, value, 6e-6, 0.5e-6, 0.05)


def channel_record(busy_edges, tone_start=17e-6, stop=28e-6, tail=0.0, ripple=0.0):
    """A channel record: search from 10.5 us, held code 11, tone at tone_start, busy high within each edge pair."""
    vdd = 1.8
    time = np.arange(0, stop, 5e-9)
    busy = np.zeros(len(time))
    for rise, fall in busy_edges:
        busy[(time >= rise) & (time < fall)] = vdd
    tone = np.where(time >= tone_start, 0.02 * np.sin(2 * math.pi * 1.2e6 * (time - tone_start)), 0.0)
    since = np.maximum(time - tone_start, 0)
    vdet = 0.15 + np.where(time >= tone_start, 0.05 * (1 - np.exp(-since / 1e-6))
                           + tail * 0.05 * (1 - np.exp(-since / 20e-6))
                           + ripple / 2 * np.sin(2 * math.pi * 4.8e6 * since), 0.0)
    columns = {"time": time, "v(vdet)": vdet, "v(busy)": busy, "idd": np.full(len(time), 150e-6),
               "vtap": np.full(len(time), 0.149), "vstep": np.full(len(time), 3.75e-3), "tone": tone}
    columns.update(code_columns(time, vdd))
    return columns


class Channel(unittest.TestCase):
    def run_channel(self, columns, bench="channel"):
        return run_bench(bench, "channel.txt", columns)

    def test_known_record(self):
        status, figures = self.run_channel(channel_record([(19.5e-6, 1)]))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["detect_us"], 2.5, delta=0.01)
        self.assertAlmostEqual(figures["settle_us"], math.log(10), delta=0.02)
        self.assertAlmostEqual(figures["step_mv"], 50, delta=0.01)
        self.assertEqual(figures["held_code"], 11)
        self.assertEqual(figures["sar_code_1"], 15)
        self.assertEqual(figures["busy_rises"], 1)
        self.assertAlmostEqual(figures["idd_ua"], 150, delta=0.01)
        self.assertAlmostEqual(figures["vdet_tap_mv_at_sar"], 1.0, delta=0.01)
        self.assertLess(figures["ripple_pct"], 0.05)

    def test_chattering_busy_reads_last_rise(self):
        edges = [(18.7e-6, 18.8e-6), (19.0e-6, 19.3e-6), (19.5e-6, 1)]
        status, figures = self.run_channel(channel_record(edges))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["detect_us"], 2.5, delta=0.01)
        self.assertEqual(figures["busy_rises"], 3)

    def test_busy_low_at_end_fails(self):
        status, _ = self.run_channel(channel_record([(19.5e-6, 27e-6)]))
        self.assertEqual(status, 1)

    def test_busy_without_tone_fails(self):
        status, _ = self.run_channel(channel_record([(16e-6, 16.5e-6), (19.5e-6, 1)]))
        self.assertEqual(status, 1)

    def test_no_busy_fails(self):
        status, _ = self.run_channel(channel_record([]))
        self.assertEqual(status, 1)

    def test_slow_tail_fails(self):
        # a 20% tail with 20 us would read about 3 us instead of 13.9 us
        status, _ = self.run_channel(channel_record([(19.5e-6, 1)], tail=0.2))
        self.assertEqual(status, 1)

    def test_known_ripple(self):
        for ripple, expected in ((1e-3, 2.0), (2e-3, 4.0)):
            status, figures = self.run_channel(channel_record([(19.5e-6, 1)], ripple=ripple))
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figures["ripple_pct"], expected, delta=0.1)

    def test_tone_from_enable(self):
        status, figures = self.run_channel(channel_record([(16.0e-6, 1)], tone_start=0.0), "channel_pre")
        self.assertEqual(status, 0)
        self.assertEqual(figures["busy_end"], 1)
        self.assertEqual(figures["held_code"], 11)

    def test_tone_from_enable_not_flagged(self):
        status, figures = self.run_channel(channel_record([], tone_start=0.0), "channel_pre")
        self.assertEqual(status, 0)
        self.assertEqual(figures["busy_end"], 0)

    def test_busy_stuck_high_fails(self):
        status, _ = self.run_channel(channel_record([(0.0, 1)], tone_start=0.0), "channel_pre")
        self.assertEqual(status, 1)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            os.environ["SIGNOFF_DIR"] = folder
            os.environ["SIGNOFF_VDD"] = "1.8"
            from io import StringIO
            from contextlib import redirect_stderr
            with redirect_stderr(StringIO()):
                self.assertEqual(measure.main(["measure.py", "channel"]), 1)


def run_saved(bench, folder):
    from io import StringIO
    from contextlib import redirect_stdout, redirect_stderr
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


def run_bench(bench, name, columns):
    with tempfile.TemporaryDirectory() as folder:
        write_table(folder, name, columns)
        return run_saved(bench, folder)


def ripple_record(ripple=0.5e-3, drift=0.0, clock_start=17.5e-6, step=0.1):
    vdd = 1.8
    time = np.arange(0, 21e-6, 2e-9)
    on = time >= 10e-6
    since = np.maximum(time - 10e-6, 0)
    vdet = 0.15 + np.where(on, step * (1 - np.exp(-since / 0.8e-6)) + drift * since, 0.0)
    clocked = time >= clock_start
    vdet = vdet + np.where(clocked, ripple / 2 * np.sin(2 * math.pi * 2.4e6 * time), 0.0)
    tone = np.where(on, 0.02 * np.sin(2 * math.pi * 1.2e6 * time), 0.0)
    clock = np.where(clocked & ((time - clock_start) % 100e-9 < 50e-9), vdd, 0.0)
    return {"time": time, "v(vdet)": vdet, "tone": tone, "v(clk)": clock}


class Ripple(unittest.TestCase):
    def test_known_ripple(self):
        for ripple, expected in ((0.5e-3, 0.5), (1e-3, 1.0)):
            status, figures = run_bench("ripple", "ripple.txt", ripple_record(ripple))
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figures["step_mv"], 100, delta=0.1)
            self.assertAlmostEqual(figures["ripple_pct"], expected, delta=0.03)
            self.assertAlmostEqual(figures["line_2if_pct"], expected / 2, delta=0.01)
            self.assertLess(figures["line_if_pct"], 0.01)

    def test_drift_fails(self):
        status, _ = run_bench("ripple", "ripple.txt", ripple_record(drift=500.0))
        self.assertEqual(status, 1)

    def test_clock_inside_window_fails(self):
        status, _ = run_bench("ripple", "ripple.txt", ripple_record(clock_start=19e-6))
        self.assertEqual(status, 1)

    def test_falling_output_fails(self):
        status, _ = run_bench("ripple", "ripple.txt", ripple_record(step=-0.05))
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


class LeastStep(unittest.TestCase):
    def record(self, values):
        time = np.arange(0, 61e-6, 5e-9)
        level = np.zeros(len(time))
        vdet = np.full(len(time), 0.15)
        for index, amplitude in enumerate(measure.SWEEP_STEPS_MV):
            held = time >= 16e-6 + 5e-6 * index
            level[held] = amplitude * 1e-3
            vdet[held] = values[index]
        g_ip = 0.4 + 2 * level * np.sin(2 * math.pi * 1.2e6 * time)
        return {"time": time, "v(vdet)": vdet, "v(level)": level, "v(xdut.g_ip)": g_ip}

    def test_least_step_in_both_orders(self):
        small_first = [0.16, 0.161, 0.2, 0.25, 0.3, 0.36, 0.42, 0.5, 0.6]
        small_last = [0.16, 0.2, 0.25, 0.3, 0.36, 0.42, 0.5, 0.6, 0.603]
        for values, expected in ((small_first, 1.0), (small_last, 3.0)):
            status, figures = run_bench("sweep", "sweep.txt", self.record(values))
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figures["least_step_mv"], expected, delta=1e-3)
            self.assertAlmostEqual(figures["rise_mv"], 1e3 * (values[-1] - values[0]), delta=1e-3)


def bias_record(taus, stop=12e-6, tail=0.0):
    """Nodes that settle with the given time constants after enable at 0.55 us, with a share of slow tail."""
    time = np.linspace(0, stop, int(stop / 2e-9) + 1)
    since = np.maximum(time - 0.55e-6, 0)
    columns = {"time": time, "v(en)": np.where(time >= 0.55e-6, 1.8, 0.0)}
    for name, tau in taus.items():
        columns[name] = 0.6 * (1 - (1 - tail) * np.exp(-since / tau) - tail * np.exp(-since / 5e-6))
    return columns


class Bias(unittest.TestCase):
    def test_slowest_in_both_orders(self):
        for order in (["v(xdut.vgb)", "v(xdut.xload.rtop)"], ["v(xdut.xload.rtop)", "v(xdut.vgb)"]):
            taus = dict(zip(order, (0.2e-6, 0.4e-6)))
            status, figures = run_bench("bias", "bias.txt", bias_record(taus))
            self.assertEqual(status, 0)
            slow = order[1].removeprefix("v(xdut.").rstrip(")").replace(".", "_")
            self.assertAlmostEqual(figures[f"{slow}_settle_us"], 0.4 * math.log(100), delta=0.01)
            self.assertAlmostEqual(figures["settle_us"], 0.4 * math.log(100), delta=0.01)

    def test_slow_tail_fails(self):
        # a 2% tail with 5 us read over an 8 us record, as the first bench did
        status, _ = run_bench("bias", "bias.txt", bias_record({"v(xdut.d_rep)": 0.2e-6}, stop=8e-6, tail=0.02))
        self.assertEqual(status, 1)

    def test_long_record_of_slow_tail(self):
        status, figures = run_bench("bias", "bias.txt", bias_record({"v(xdut.d_rep)": 0.2e-6}, stop=60e-6, tail=0.02))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["settle_us"], 5 * math.log(2), delta=0.05)

    def test_no_node_fails(self):
        columns = bias_record({})
        status, _ = run_bench("bias", "bias.txt", columns)
        self.assertEqual(status, 1)

    def test_no_enable_fails(self):
        columns = bias_record({"v(xdut.vgb)": 0.2e-6})
        del columns["v(en)"]
        status, _ = run_bench("bias", "bias.txt", columns)
        self.assertEqual(status, 1)


def flag_record(level_mv, first_tau=1.2e-6, second_tau=0.6e-6, start_dbmv=14.0, stairs=4, search_drift=0.0,
                quiet_busy=False, tone_start=37e-6):
    """The flag bench's record around a two-pole detector whose flag level is level_mv."""
    vdd = 1.8
    time = np.arange(0, tone_start + stairs * 5e-6, 5e-9)
    index = np.floor(np.maximum(time - tone_start, 0) / 5e-6).clip(max=stairs - 1)
    level = np.where(time >= tone_start, 1e-3 * 10 ** ((start_dbmv + 3 * index) / 20), 0.0)
    tone = level * np.sin(2 * math.pi * 1.2e6 * (time - tone_start))

    # detector: V_L (I0(G A / (2 n V_T)) - 1) through two poles, a small 4 x IF line on top
    quiet_level, full_scale, gain_over_nvt = 0.15, 0.12, 4 / (2 * 0.034)
    drive = quiet_level + full_scale * (np.i0(gain_over_nvt * level) - 1)
    vdet = two_pole(time, drive, first_tau, second_tau) + 50e-6 * np.sin(2 * math.pi * 4.8e6 * time)
    vdet = vdet + search_drift * np.clip((time - 10.5e-6) / 4e-6, 0, 1)
    threshold = full_scale * (np.i0(gain_over_nvt * level_mv * 1e-3) - 1) + search_drift

    # busy shows the decision of the previous clock edge
    edges = np.arange(0, time[-1], measure.CLOCK_PERIOD)
    decisions = np.interp(edges, time, vdet) - quiet_level > threshold
    period = np.floor(time / measure.CLOCK_PERIOD).astype(int)
    busy = np.where((period >= 1) & decisions[np.maximum(period - 1, 0)], vdd, 0.0)
    busy[time < tone_start] = 0.0
    if quiet_busy:
        busy[(time > 20e-6) & (time < 20.5e-6)] = vdd
    columns = {"time": time, "v(vdet)": vdet, "v(busy)": busy, "v(level)": level, "tone": tone,
               "vtap": np.full(len(time), 0.149), "vstep": np.full(len(time), 1.875e-3)}
    columns.update(code_columns(time, vdd))
    return columns


class Flag(unittest.TestCase):
    def test_known_level_read_back(self):
        for level_mv, first_tau, second_tau in ((8.0, 1.2e-6, 0.6e-6), (8.0, 0.8e-6, 0.8e-6), (9.0, 1.5e-6, 0.7e-6),
                                                (7.0, 1.0e-6, 0.5e-6)):
            status, figures = run_bench("flag", "flag.txt", flag_record(level_mv, first_tau, second_tau))
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figures["level_dbmv"], 20 * math.log10(level_mv), delta=0.3)
            self.assertEqual(figures["held_code"], 11)
            self.assertEqual(figures["busy_quiet"], 0)

    def test_threshold_between_a_stair_and_its_settled_value(self):
        # the 10 mV stair ends 0.06 mV under the threshold it would settle above
        status, figures = run_bench("flag", "flag.txt", flag_record(9.9, 1.3e-6, 0.6e-6))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["level_dbmv"], 20 * math.log10(9.9), delta=0.1)

    def test_quiet_drift_in_steps(self):
        status, figures = run_bench("flag", "flag.txt", flag_record(8.0, search_drift=0.9e-3))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["search_drift_steps"], 0.9 / 1.875, delta=0.03)
        self.assertLess(figures["quiet_drift_steps"], 0.05)

    def test_level_below_first_stair_fails(self):
        status, _ = run_bench("flag", "flag.txt", flag_record(4.0))
        self.assertEqual(status, 1)

    def test_level_above_last_stair_fails(self):
        status, _ = run_bench("flag", "flag.txt", flag_record(20.0))
        self.assertEqual(status, 1)

    def test_busy_before_tone_fails(self):
        status, figures = run_bench("flag", "flag.txt", flag_record(8.0, quiet_busy=True))
        self.assertEqual(status, 1)
        self.assertEqual(figures["busy_quiet"], 1)

    def test_unsettled_stairs_fail(self):
        status, _ = run_bench("flag", "flag.txt", flag_record(8.0, first_tau=4e-6, second_tau=2e-6))
        self.assertEqual(status, 1)

    def test_three_stairs_from_the_end_of_calibration(self):
        # calibration ends at 15.6 us here; a tone from 17 us gives the level and the search figures alone
        status, figures = run_bench("flag", "flag.txt", flag_record(9.0, start_dbmv=16.0, stairs=3, tone_start=17e-6,
                                                                    search_drift=0.9e-3))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["level_dbmv"], 20 * math.log10(9.0), delta=0.3)
        self.assertAlmostEqual(figures["search_drift_steps"], 0.9 / 1.875, delta=0.03)
        self.assertNotIn("quiet_drift_steps", figures)
        self.assertNotIn("busy_quiet", figures)

    def test_tone_before_the_end_of_calibration_fails(self):
        status, _ = run_bench("flag", "flag.txt", flag_record(9.0, start_dbmv=16.0, stairs=3, tone_start=15e-6))
        self.assertEqual(status, 1)


def two_stage_loop(frequency, feedback_ohm=130e3):
    """Open-circuit impedances at the ends of the feedback resistor of a two-stage amplifier, and its exact return ratio.

    Stage one (gm1 into R_m, C_m) inverts the virtual ground x, stage two (gm2
    into R_L, C_L) drives the output, and R_f returns the output to x, which has
    R_in and C_x to ground.
    """
    omega = 2j * np.pi * frequency
    gm1, gm2, rm, cm, rl, cl, rin, cx = 2e-5, 1e-3, 1e5, 16e-12, 2e5, 0.4e-12, 20e3, 0.1e-12
    admittance = np.zeros((len(frequency), 3, 3), complex)
    admittance[:, 0, 0] = 1 / rm + omega * cm
    admittance[:, 0, 2] = gm1
    admittance[:, 1, 1] = 1 / rl + omega * cl + 1 / feedback_ohm
    admittance[:, 1, 2] = -1 / feedback_ohm
    admittance[:, 1, 0] = -gm2
    admittance[:, 2, 2] = 1 / rin + omega * cx + 1 / feedback_ohm
    admittance[:, 2, 1] = -1 / feedback_ohm
    columns = []
    for node in (1, 2):
        current = np.zeros((len(frequency), 3, 1), complex)
        current[:, node, 0] = 1
        columns.append(np.linalg.solve(admittance, current)[..., 0])
    z11, z21, z12, z22 = columns[0][:, 1], columns[0][:, 2], columns[1][:, 1], columns[1][:, 2]

    # return ratio of gm1 with both transconductors off in the passive network
    out_y = 1 / rl + omega * cl + 1 / feedback_ohm
    x_y = 1 / rin + omega * cx + 1 / feedback_ohm
    transfer = (1 / feedback_ohm) / (out_y * x_y - feedback_ohm ** -2)
    return (z11, z21, z12, z22), gm1 * gm2 * transfer / (1 / rm + omega * cm)


def write_complex(folder, name, frequency, vectors):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write("frequency " + " ".join(f"{key} {key}" for key in vectors) + "\n")
        data = [frequency] + [part for vector in vectors.values() for part in (vector.real, vector.imag)]
        np.savetxt(handle, np.column_stack(data))


class Loop(unittest.TestCase):
    frequency = np.logspace(1, 9, 801)

    def test_two_pole_margin(self):
        # A0 = 100 with poles at 10 kHz and 10 MHz
        first, second, gain = 1e4, 1e7, 100.0
        loop = gain / ((1 + 1j * self.frequency / first) * (1 + 1j * self.frequency / second))
        squares = np.roots([1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2])
        crossover = math.sqrt(max(squares.real))
        expected = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
        margin, found = measure.phase_margin(self.frequency, loop, 10.0)
        self.assertAlmostEqual(margin, expected, delta=0.05)
        self.assertAlmostEqual(found / crossover, 1, delta=2e-3)

    def test_positive_feedback_fails(self):
        loop = -100 / ((1 + 1j * self.frequency / 1e4) * (1 + 1j * self.frequency / 1e7))
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(self.frequency, loop, 10.0)

    def test_tian_probe_against_return_ratio(self):
        impedances, exact = two_stage_loop(self.frequency)
        loop, conductance = measure.tian_loop(*impedances)
        self.assertAlmostEqual(1 / conductance, 130e3, delta=1)
        expected, _ = measure.phase_margin(self.frequency, exact, 10.0)
        margin, _ = measure.phase_margin(self.frequency, loop, 10.0)
        self.assertAlmostEqual(margin, expected, delta=0.01)
        self.assertGreater(expected, 30)

    def test_bench_from_file(self):
        impedances, exact = two_stage_loop(self.frequency)
        expected, crossover = measure.phase_margin(self.frequency, exact, 10.0)
        with tempfile.TemporaryDirectory() as folder:
            write_complex(folder, "loop.txt", self.frequency, dict(zip(("z11", "z21", "z12", "z22"), impedances)))
            status, figures = run_saved("cm_loop", folder)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["phase_margin_deg"], expected, delta=0.01)
        self.assertAlmostEqual(figures["crossover_mhz"], crossover * 1e-6, delta=1e-3)
        self.assertAlmostEqual(figures["probe_kohm"], 130, delta=0.01)

    def test_swapped_ends_fail(self):
        z11, z21, z12, z22 = two_stage_loop(self.frequency)[0]
        with self.assertRaises(measure.MeasureError):
            measure.tian_loop(z22, z12, z21, z11)

    def test_missing_imaginary_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "loop.txt")
            with open(path, "w") as handle:
                handle.write("frequency z11 z21\n1 1 1\n2 1 1\n")
            with self.assertRaises(measure.MeasureError):
                measure.read_complex(path)


def comp_record(wrong=None, inverted=False, glitch=False):
    """The comparator bench's record with ideal decisions, a 0.3 mV kick on inp and 0.2 mV on inn."""
    vdd, level, step = 1.8, 0.2, 5e-3
    time = np.arange(0, 34e-6, 0.5e-9)
    pattern = np.select([time < 3.02e-6, time < 11.02e-6, time < 20.02e-6, time < 28.02e-6], [1, -1, 0.3, -0.3], 0.0)
    jump = np.where(time >= 28.03e-6, 1.0, 0.0)
    quiet = two_pole(time, level + step * pattern + jump * (1.05 - level), 0.3e-6, 1e-9)
    rises = 50e-9 + measure.CLOCK_PERIOD * np.arange(340)
    since = (time - 50e-9) % measure.CLOCK_PERIOD
    kick = np.where(time >= 50e-9, np.exp(-since / 5e-9), 0.0)
    inp, inn = quiet + 0.3e-3 * kick, level + 0.2e-3 * kick
    decisions = np.interp(rises, time, quiet) > level
    if wrong is not None:
        decisions[wrong] = not decisions[wrong]
    if inverted:
        decisions = ~decisions
    index = np.clip(np.floor((time - 55e-9) / measure.CLOCK_PERIOD).astype(int), 0, 339)
    out = np.where((time >= 55e-9) & decisions[index], vdd, 0.0)
    if glitch:
        out[(time > 10.12e-6) & (time < 10.13e-6)] = vdd - out[(time > 10.12e-6) & (time < 10.13e-6)]
    return {"time": time, "v(cmp)": out, "v(inn)": inn, "v(inp)": inp, "v(quiet)": quiet, "v(pattern)": pattern,
            "v(jump)": jump, "inn_level": np.full(len(time), level), "step": np.full(len(time), step),
            "i(vsupc)": np.full(len(time), -5e-6)}


def run_comp(columns, move_tau=20e-9):
    """The comparator post on a record and a DAC move of 15 steps with one time constant."""
    with tempfile.TemporaryDirectory() as folder:
        write_table(folder, "comp.txt", columns)
        time = np.arange(0, 2e-6, 0.5e-9)
        since = np.maximum(time - 0.5e-6, 0)
        moved = 0.2 + 15 * 5e-3 * np.exp(-since / move_tau)
        write_table(folder, "comp_move.txt", {"time": time, "v(inn_move)": moved, "t_move": np.full(len(time), 0.5e-6)})
        return run_saved("comp", folder)


class Comparator(unittest.TestCase):
    def test_dac_move(self):
        status, figures = run_comp(comp_record())
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["dac_settle_ns"], 20 * math.log(60), delta=1)
        self.assertAlmostEqual(figures["dac_error_step"], 0, delta=1e-3)

    def test_ideal_decisions(self):
        status, figures = run_comp(comp_record())
        self.assertEqual(status, 0)
        self.assertEqual((figures["dec_plus"], figures["dec_minus"], figures["dec_high"], figures["held"]), (1, 0, 1, 1))
        self.assertAlmostEqual(figures["kickback_mv"], 0.3, delta=0.01)
        self.assertAlmostEqual(figures["current_ua"], 5, delta=1e-6)
        self.assertGreaterEqual(figures["judged_fewest"], 20)

    def test_one_wrong_decision_at_a_third_step(self):
        status, figures = run_comp(comp_record(wrong=150))
        self.assertEqual(status, 0)
        self.assertEqual((figures["dec_plus"], figures["dec_minus"]), (0, 0))

    def test_inverted_output(self):
        status, figures = run_comp(comp_record(inverted=True))
        self.assertEqual(status, 0)
        self.assertEqual((figures["dec_plus"], figures["dec_minus"], figures["dec_high"]), (0, 1, 0))

    def test_output_lost_in_reset(self):
        status, figures = run_comp(comp_record(glitch=True))
        self.assertEqual(status, 0)
        self.assertEqual(figures["held"], 0)

    def test_missing_column_fails(self):
        columns = comp_record()
        del columns["v(quiet)"]
        status, _ = run_comp(columns)
        self.assertEqual(status, 1)


class Noise(unittest.TestCase):
    def run_noise(self, text):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "noise.txt"), "w") as handle:
                handle.write(text)
            return run_saved("noise", folder)

    def test_known_margin(self):
        status, figures = self.run_noise("margin_v = 6.0e-03\npreamp_gain = 4.0\ndet_noise_v = 1.0e-04\n"
                                         "out_noise_v = 8.0e-04\n")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["margin_sigma"], 30, delta=1e-6)
        self.assertAlmostEqual(figures["total_noise_uv"], 200, delta=1e-6)
        self.assertAlmostEqual(figures["flag_noise_db"], 20 / math.log(10) * 0.2 / 12, delta=1e-6)

    def test_missing_value_fails(self):
        status, _ = self.run_noise("margin_v = 6.0e-03\npreamp_gain = 4.0\ndet_noise_v = 1.0e-04\n")
        self.assertEqual(status, 1)

    def test_garbled_value_fails(self):
        status, _ = self.run_noise("margin_v = 6.0e-03\npreamp_gain = four\ndet_noise_v = 1.0e-04\n"
                                   "out_noise_v = 8.0e-04\n")
        self.assertEqual(status, 1)


def startup_record(started=True):
    time = np.arange(0, 112e-6, 5e-9)
    ramp = np.minimum(time / 100e-6, 1) * (1.0 if started else 1e-5)
    return {"time": time, "i(vam_rect_ramp)": 2.4e-6 * ramp, "i(vam_cm_ramp)": 1.5e-6 * ramp,
            "v(vgb_ramp)": 0.45 * ramp}


class Startup(unittest.TestCase):
    def test_known_currents(self):
        status, figures = run_bench("startup", "startup.txt", startup_record())
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["bias_ua"], 1.5, delta=1e-6)
        self.assertAlmostEqual(figures["ibias_cm_ua"], 1.5, delta=1e-6)
        self.assertAlmostEqual(figures["vgb_v"], 0.45, delta=1e-6)

    def test_reference_that_never_starts(self):
        status, figures = run_bench("startup", "startup.txt", startup_record(started=False))
        self.assertEqual(status, 0)
        self.assertLess(figures["bias_ua"], 1e-3)

    def test_missing_column_fails(self):
        columns = startup_record()
        del columns["i(vam_rect_ramp)"]
        status, _ = run_bench("startup", "startup.txt", columns)
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
