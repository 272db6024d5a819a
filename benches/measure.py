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


def channel(folder, vdd):
    """Calibration codes, detection and settling after the tone starts."""
    table = read_table(os.path.join(folder, "channel.txt"),
                       ["time", "v(vdet)", "v(busy)", "idd", "v(xdut.xanalog.tap8)", "tone"] + CODE_COLUMNS)
    time, vdet, busy = table["time"], table["v(vdet)"], table["v(busy)"]

    # tone start and SAR start
    tone_on = np.nonzero(np.abs(table["tone"]) > 1e-5)[0]
    if len(tone_on) == 0:
        raise MeasureError("no tone in the record")
    tone_start = time[tone_on[0] - 1] if tone_on[0] > 0 else time[0]
    code_seen = np.zeros(len(time), dtype=bool)
    for column in CODE_COLUMNS:
        code_seen |= logic_level(table[column], vdd)
    if not code_seen.any():
        raise MeasureError("the DAC code never left 0")
    sar_start = time[np.nonzero(code_seen)[0][0]]

    # SAR codes at the end of each bit
    for index in range(5):
        report(f"sar_code_{index + 1}", code_at(table, sar_start + 0.75e-6 + index * 0.8e-6, vdd))
    report("vdet_tap8_mv_at_sar", 1e3 * (np.interp(sar_start, time, vdet)
                                         - np.interp(sar_start, time, table["v(xdut.xanalog.tap8)"])))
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
    report("idd_ua", 1e6 * window_mean(time, table["idd"], final_start, time[-1]))


def channel_pre(folder, vdd):
    """Tone present from enable: held code and busy after calibration."""
    table = read_table(os.path.join(folder, "channel.txt"), ["time", "v(busy)"] + CODE_COLUMNS)
    time, busy = table["time"], table["v(busy)"]
    end = time[-1] - 1e-6
    report("held_code", code_at(table, time[-1], vdd))
    report("busy_end", float(np.all(logic_level(busy[time >= end], vdd))))


BENCHES = {"channel": channel, "channel_pre": channel_pre}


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
