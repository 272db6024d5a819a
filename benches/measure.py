#!/usr/bin/env python3
"""wakdet bench measurements"""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable data ({error})")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    names = [name.lower() for name in header]
    table = {}
    for column in columns:
        if column.lower() not in names:
            raise MeasureError(f"{path}: no column {column} in {header}")
        table[column] = data[:, names.index(column.lower())]
    time = table[columns[0]]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def crossing(time, value, level, edge, after=-math.inf):
    """First time after `after` that value crosses level on the given edge."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge}")
    above = value > level
    start = np.searchsorted(time, after)
    for index in range(max(start, 1), len(time)):
        before, now = above[index - 1], above[index]
        if (edge == "rise" and not before and now) or (edge == "fall" and before and not now):
            t0, t1 = time[index - 1], time[index]
            v0, v1 = value[index - 1], value[index]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise MeasureError(f"no {edge} through {level:g} after {after:g}")


def window_mean(time, value, start, stop):
    """Time average of value over [start, stop]."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} outside {time[0]:g} to {time[-1]:g}")
    grid = np.linspace(start, stop, 2001)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def settle_time(time, value, start, final, tolerance):
    """Time from start until value stays within tolerance of final."""
    if not tolerance > 0:
        raise MeasureError("tolerance must be positive")
    inside = np.abs(value - final) <= tolerance
    after = time >= start
    outside = np.nonzero(after & ~inside)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("never settles within the record")
    return float(time[last + 1] - start)


def peak_to_peak(time, value, start, stop):
    """Peak-to-peak of value over [start, stop]."""
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 10:
        raise MeasureError(f"too few points between {start:g} and {stop:g}")
    return float(np.max(value[mask]) - np.min(value[mask]))


def detrended(time, value, start, stop):
    """Times and samples over [start, stop], the samples less their least-squares line, and its slope."""
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 10:
        raise MeasureError(f"too few points between {start:g} and {stop:g}")
    slope, offset = np.polyfit(time[mask], value[mask], 1)
    return time[mask], value[mask] - (slope * time[mask] + offset), float(slope)


def tone_amplitude(time, value, frequency, start, stop, base=None):
    """Peak amplitude of one frequency over [start, stop], cut to whole periods of base."""
    base = base or frequency
    periods = math.floor((stop - start) * base + 1e-9)
    if periods < 1:
        raise MeasureError(f"window shorter than one period of {base:g}")
    stop = start + periods / base
    grid = np.linspace(start, stop, 64 * periods * max(1, round(frequency / base)), endpoint=False)
    samples = np.interp(grid, time, value)
    phase = 2 * math.pi * frequency * grid
    real = 2 * np.mean(samples * np.cos(phase))
    imag = 2 * np.mean(samples * np.sin(phase))
    return float(math.hypot(real, imag))


def report(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def logic_level(value, vdd):
    return value > vdd / 2


def code_at(table, moment, vdd):
    code = 0
    for bit in range(5):
        level = np.interp(moment, table["time"], table[f"v(code{bit})"])
        code += int(level > vdd / 2) << bit
    return code


IF_HZ = 1.2e6
CODE_COLUMNS = [f"v(code{bit})" for bit in range(5)]


def first_tone_index(tone):
    """Index of the first sample that carries the tone."""
    tone_on = np.nonzero(np.abs(tone) > 1e-5)[0]
    if len(tone_on) == 0:
        raise MeasureError("no tone in the record")
    return int(tone_on[0])


def channel(folder, vdd):
    """Calibration codes, detection and settling after the tone starts."""
    table = read_table(os.path.join(folder, "channel.txt"),
                       ["time", "v(vdet)", "v(busy)", "idd", "v(xdut.xanalog.tap8)", "tone"] + CODE_COLUMNS)
    time, vdet, busy = table["time"], table["v(vdet)"], table["v(busy)"]

    # tone start and SAR start
    first = first_tone_index(table["tone"])
    tone_start = time[first - 1] if first > 0 else time[0]
    code_seen = np.zeros(len(time), dtype=bool)
    for column in CODE_COLUMNS:
        code_seen |= logic_level(table[column], vdd)
    if not code_seen.any():
        raise MeasureError("the DAC code never left 0")
    sar_start = time[np.nonzero(code_seen)[0][0]]

    # SAR codes at the end of each bit
    for index in range(5):
        report(f"sar_code_{index + 1}", code_at(table, sar_start + 0.75e-6 + index * 0.8e-6, vdd))
    # just before the first trial code, which kicks the string through the DAC
    before = sar_start - 50e-9
    report("vdet_tap8_mv_at_sar", 1e3 * (np.interp(before, time, vdet)
                                         - np.interp(before, time, table["v(xdut.xanalog.tap8)"])))
    report("held_code", code_at(table, tone_start, vdd))

    # busy must stay low without a tone
    calibration_end = sar_start + 5 * 0.8e-6 + 1.2e-6
    if calibration_end > tone_start:
        raise MeasureError("the tone starts before calibration ends")
    quiet = (time > calibration_end) & (time < tone_start)
    if np.any(logic_level(busy[quiet], vdd)):
        raise MeasureError("busy is high with no tone")
    report("detect_us", 1e6 * (crossing(time, busy, vdd / 2, "rise", after=tone_start) - tone_start))

    # settling to 10% of the step
    final_start = time[-1] - 3 / IF_HZ
    initial = window_mean(time, vdet, tone_start - 1e-6, tone_start)
    final = window_mean(time, vdet, final_start, time[-1])
    report("step_mv", 1e3 * (final - initial))
    if final - initial <= 0:
        raise MeasureError("vdet did not rise with the tone")
    report("settle_us", 1e6 * settle_time(time, vdet, tone_start, final, 0.1 * (final - initial)))
    window, residual, slope = detrended(time, vdet, final_start, time[-1])
    report("drift_mv_per_us", slope * 1e-3)
    report("ripple_pct", 100 * peak_to_peak(window, residual, final_start, time[-1]) / (final - initial))
    report("idd_ua", 1e6 * window_mean(time, table["idd"], final_start, time[-1]))


def channel_pre(folder, vdd):
    """Tone present from enable: held code and busy after calibration."""
    table = read_table(os.path.join(folder, "channel.txt"), ["time", "v(busy)"] + CODE_COLUMNS)
    time, busy = table["time"], table["v(busy)"]
    end = time[-1] - 1e-6
    report("held_code", code_at(table, time[-1], vdd))
    report("busy_end", float(np.all(logic_level(busy[time >= end], vdd))))


SWEEP_STEPS_MV = [5, 7, 10, 14, 20, 28, 35, 42, 50]


def inverse_i0_minus_one(value):
    """x at which I0(x) - 1 equals value, by bisection."""
    low, high = 0.0, 10.0
    if not 0 < value < np.i0(high) - 1:
        raise MeasureError(f"I0(x) - 1 = {value:g} is out of range")
    for _ in range(100):
        middle = (low + high) / 2
        if np.i0(middle) - 1 < value:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sweep(folder, vdd):
    """vdet at each amplitude step, its rise and least step, and the I0 law."""
    table = read_table(os.path.join(folder, "sweep.txt"), ["time", "v(vdet)", "v(level)", "v(xdut.g_ip)"])
    time, vdet, level = table["time"], table["v(vdet)"], table["v(level)"]
    steps = [(0.0, 15.95e-6)] + [(amplitude, 20.95e-6 + 5e-6 * index) for index, amplitude in enumerate(SWEEP_STEPS_MV)]
    values = []
    gates = []
    for amplitude, end in steps:
        start = end - 3 / IF_HZ
        held = window_mean(time, level, start, end)
        if abs(held - amplitude * 1e-3) > 1e-5:
            raise MeasureError(f"level {held:g} where {amplitude} mV was expected")
        values.append(window_mean(time, vdet, start, end))
        gates.append(tone_amplitude(time, table["v(xdut.g_ip)"], IF_HZ, start, end))
    for amplitude, value in zip([0] + SWEEP_STEPS_MV, values):
        report(f"vdet_{amplitude}mv_mv", 1e3 * value)
    report("rise_mv", 1e3 * (values[-1] - values[1]))
    report("least_step_mv", 1e3 * min(np.diff(values[1:])))

    # exponential law: n*V_T from the 10 mV step, then the 20 mV step against I0
    floor = values[0]
    small = (values[3] - floor) / floor
    if small <= 0:
        raise MeasureError("no rise at 10 mV")
    slope = gates[3] / inverse_i0_minus_one(small)
    report("nvt_mv", 1e3 * slope)
    report("gate_20mv_mv", 1e3 * gates[5])
    law = floor * (np.i0(gates[5] / slope) - 1)
    report("conversion_20mv_ratio", (values[5] - floor) / law)


def ripple(folder, vdd):
    """Peak-to-peak ripple and its IF lines as a share of the output step."""
    table = read_table(os.path.join(folder, "ripple.txt"), ["time", "v(vdet)", "tone"])
    time, vdet = table["time"], table["v(vdet)"]
    tone_start = time[first_tone_index(table["tone"])]
    start, stop = time[-1] - 3 / IF_HZ, time[-1]
    step = window_mean(time, vdet, start, stop) - window_mean(time, vdet, tone_start - 1e-6, tone_start)
    if step <= 0:
        raise MeasureError("vdet did not rise with the tone")
    report("step_mv", 1e3 * step)

    # residual settling is drift, not ripple: take a fitted line out first
    window, residual, slope = detrended(time, vdet, start, stop)
    report("drift_mv_per_us", slope * 1e-3)
    report("ripple_pct", 100 * peak_to_peak(window, residual, start, stop) / step)
    for multiple, name in ((1, "if"), (2, "2if"), (4, "4if")):
        line = tone_amplitude(window, residual, multiple * IF_HZ, start, stop, base=IF_HZ)
        report(f"line_{name}_pct", 100 * line / step)


BIAS_NODES = ["vgb", "g_ip", "g_in", "g_qp", "g_qn", "vbn", "vbp", "gi_p", "gi_n", "gq_p", "gq_n"]


def worst_settling(time, traces, start, tail):
    """Latest 1% settling after start among traces, each against its mean over tail."""
    worst_name, worst = None, -1.0
    for name, value in traces.items():
        final = window_mean(time, value, time[-1] - tail, time[-1])
        settle = settle_time(time, value, start, final, 0.01 * abs(final))
        if settle > worst:
            worst_name, worst = name, settle
    return worst_name, worst


def bias(folder, vdd):
    """1% settling of every bias after the enable edge."""
    columns = ["time", "v(en)"] + [f"v(xdut.{node})" for node in BIAS_NODES]
    table = read_table(os.path.join(folder, "bias.txt"), columns)
    time = table["time"]
    enable = crossing(time, table["v(en)"], vdd / 2, "rise")
    traces = {node: table[f"v(xdut.{node})"] for node in BIAS_NODES}
    for node, value in traces.items():
        final = window_mean(time, value, time[-1] - 0.5e-6, time[-1])
        report(f"{node}_v", final)
        report(f"{node}_settle_us", 1e6 * settle_time(time, value, enable, final, 0.01 * abs(final)))
    name, worst = worst_settling(time, traces, enable, 0.5e-6)
    print(f"slowest bias: {name}")
    report("settle_us", 1e6 * worst)


def flag(folder, vdd):
    """Tone level in dBmV at which busy rises on the rising ramp."""
    table = read_table(os.path.join(folder, "flag.txt"), ["time", "v(vdet)", "v(busy)", "tone"] + CODE_COLUMNS)
    time, busy, tone = table["time"], table["v(busy)"], table["tone"]
    tone_start = time[first_tone_index(tone)]
    if np.any(logic_level(busy[time < tone_start], vdd)):
        raise MeasureError("busy is high before the tone")
    report("held_code", code_at(table, tone_start, vdd))
    rise = crossing(time, busy, vdd / 2, "rise", after=tone_start)
    if rise - tone_start < 2e-6:
        raise MeasureError("busy rose within 2 us of the ramp start, so the level is below it")

    # envelope over the IF period before the rise
    level = tone_amplitude(time, tone, IF_HZ, rise - 1 / IF_HZ, rise)
    report("level_mv", 1e3 * level)
    report("level_dbmv", 20 * math.log10(level * 1e3))


BENCHES = {"flag": flag, "channel": channel, "channel_pre": channel_pre, "sweep": sweep, "ripple": ripple, "bias": bias}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        BENCHES[argv[1]](folder, vdd)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
