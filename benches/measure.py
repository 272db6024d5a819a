#!/usr/bin/env python3
"""wakdet bench measurements"""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def load_data(path):
    """Header and rows of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no data file {path}")
    with open(path) as handle:
        header = [name.lower() for name in handle.readline().split()]
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable data ({error})")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return header, data


def read_columns(path):
    """Every column of a transient wrdata file, by lower-case name."""
    header, data = load_data(path)
    if header[0] != "time" or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: the first column is not a rising time")
    return {name: data[:, index] for index, name in enumerate(header)}


def read_table(path, columns):
    """The named columns of an ngspice wrdata file, time first."""
    everything = read_columns(path)
    table = {}
    for column in columns:
        if column.lower() not in everything:
            raise MeasureError(f"{path}: no column {column} in {sorted(everything)}")
        table[column] = everything[column.lower()]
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


def settled_final(time, value, stop, window, band, longest_tau=20e-6, extrapolate=False):
    """Mean of value over the window that ends at stop, failing if the tail beyond it may exceed band/10.

    Three windows of equal length end at stop. Their means step by d1 and then d2;
    a decaying tail leaves about d2*q/(1 - q) beyond the last window, with
    q = d2/d1, which extrapolate adds to the mean. A record whose last step is
    below what a longest_tau tail worth band/10 would give counts as flat.
    """
    if not band > 0:
        raise MeasureError("band must be positive")
    means = [window_mean(time, value, stop - (3 - index) * window, stop - (2 - index) * window) for index in range(3)]
    first, last = means[1] - means[0], means[2] - means[1]
    allowed = band / 10
    if abs(last) <= allowed * window / longest_tau:
        return means[2]
    if first * last <= 0 or abs(last) >= abs(first):
        raise MeasureError(f"not settled at {stop:g}: the means step by {first:.3g} and then {last:.3g}")
    ratio = last / first
    tail = last * ratio / (1 - ratio)
    if abs(tail) > allowed:
        raise MeasureError(f"not settled at {stop:g}: about {tail:.3g} still to come against {allowed:.3g}")
    return means[2] + tail if extrapolate else means[2]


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
CLOCK_PERIOD = 100e-9
DECISION_LEAD = 3e-9
BIT_TIME = 8 * CLOCK_PERIOD
GUARD_TIME = 11 * CLOCK_PERIOD
SETTLE_WINDOW = 3 / IF_HZ
CODE_COLUMNS = [f"v(code{bit})" for bit in range(5)]


def first_tone_index(tone):
    """Index of the first sample that carries the tone."""
    tone_on = np.nonzero(np.abs(tone) > 1e-5)[0]
    if len(tone_on) == 0:
        raise MeasureError("no tone in the record")
    return int(tone_on[0])


def tone_start_time(tone, time):
    first = first_tone_index(tone)
    return time[first - 1] if first > 0 else time[0]


def search_start(table, vdd):
    """Time of the first trial code, which starts the search."""
    code_seen = np.zeros(len(table["time"]), dtype=bool)
    for column in CODE_COLUMNS:
        code_seen |= logic_level(table[column], vdd)
    if not code_seen.any():
        raise MeasureError("the DAC code never left 0")
    return table["time"][np.nonzero(code_seen)[0][0]]


def calibration_end(sar_start):
    """End of the guard after the hold, from the start of the search."""
    return sar_start + 5 * BIT_TIME + GUARD_TIME


def rising_edges(time, value, level, start):
    """Number of rising crossings of level after start."""
    above = value[time >= start] > level
    return int(np.count_nonzero(above[1:] & ~above[:-1]))


def held_high_from(time, busy, start, vdd):
    """Time after start from which busy stays high to the end of the record."""
    high = logic_level(busy, vdd)
    if not high[-1]:
        raise MeasureError("busy is low at the end of the record")
    low = np.nonzero(~high & (time >= start))[0]
    if len(low) == 0:
        raise MeasureError("busy is already high when the tone starts")
    return crossing(time, busy, vdd / 2, "rise", after=time[low[-1]])


def report_search(table, vdd, sar_start):
    """Trial code at the end of each bit and vdet against the deck's tap before the search."""
    for index in range(5):
        report(f"sar_code_{index + 1}", code_at(table, sar_start + (index + 0.95) * BIT_TIME, vdd))

    # just before the first trial code, which kicks the string through the DAC
    before = sar_start - CLOCK_PERIOD / 2
    report("vdet_tap_mv_at_sar", 1e3 * (np.interp(before, table["time"], table["v(vdet)"])
                                        - np.interp(before, table["time"], table["vtap"])))


def step_settling(time, vdet, start):
    """Step of vdet after start, from a settled end, and its 10% settling time."""
    initial = window_mean(time, vdet, start - 1e-6, start)
    rough = window_mean(time, vdet, time[-1] - SETTLE_WINDOW, time[-1])
    if rough - initial <= 0:
        raise MeasureError("vdet did not rise with the tone")
    final = settled_final(time, vdet, time[-1], SETTLE_WINDOW, 0.1 * (rough - initial))
    step = final - initial
    return step, settle_time(time, vdet, start, final, 0.1 * step)


def channel(folder, vdd):
    """Calibration codes, detection and settling after the tone starts."""
    table = read_table(os.path.join(folder, "channel.txt"),
                       ["time", "v(vdet)", "v(busy)", "idd", "vtap", "tone"] + CODE_COLUMNS)
    time, vdet, busy = table["time"], table["v(vdet)"], table["v(busy)"]
    tone_start = tone_start_time(table["tone"], time)
    sar_start = search_start(table, vdd)
    report_search(table, vdd, sar_start)
    report("held_code", code_at(table, tone_start, vdd))

    # busy must stay low without a tone
    if calibration_end(sar_start) > tone_start:
        raise MeasureError("the tone starts before calibration ends")
    quiet = (time > calibration_end(sar_start)) & (time < tone_start)
    if np.any(logic_level(busy[quiet], vdd)):
        raise MeasureError("busy is high with no tone")
    report("busy_rises", rising_edges(time, busy, vdd / 2, tone_start))
    report("detect_us", 1e6 * (held_high_from(time, busy, tone_start, vdd) - tone_start))

    step, settle = step_settling(time, vdet, tone_start)
    report("step_mv", 1e3 * step)
    report("settle_us", 1e6 * settle)
    report("ripple_pct", 100 * peak_to_peak(time, vdet, time[-1] - SETTLE_WINDOW, time[-1]) / step)
    report("idd_ua", 1e6 * window_mean(time, table["idd"], time[-1] - SETTLE_WINDOW, time[-1]))


def channel_pre(folder, vdd):
    """Tone present from enable: held code, busy low through calibration and high after it."""
    table = read_table(os.path.join(folder, "channel.txt"), ["time", "v(busy)"] + CODE_COLUMNS)
    time, busy = table["time"], table["v(busy)"]
    end = calibration_end(search_start(table, vdd))
    if end > time[-1] - 1e-6:
        raise MeasureError("the record ends within 1 us of the end of calibration")
    if np.any(logic_level(busy[time < end - GUARD_TIME], vdd)):
        raise MeasureError("busy is high during calibration")
    report("held_code", code_at(table, time[-1], vdd))
    report("busy_end", float(np.all(logic_level(busy[time >= time[-1] - 1e-6], vdd))))


def quiet_figures(table, vdd, until):
    """vdet over the search and for 20 us after calibration, and busy in those 20 us, with no tone before until.

    A record whose tone starts sooner than 20 us after calibration gives the
    search figures alone, and says so; the rows of the 20 us figures then find
    nothing to judge and fail as not measured.
    """
    time, vdet, busy = table["time"], table["v(vdet)"], table["v(busy)"]
    sar_start = search_start(table, vdd)
    report_search(table, vdd, sar_start)
    end = calibration_end(sar_start)
    if end + CLOCK_PERIOD > until:
        raise MeasureError("the tone starts before calibration ends")
    report("held_code", code_at(table, end, vdd))
    step = window_mean(time, table["vstep"], end, min(end + 20e-6, until))
    if not step > 0:
        raise MeasureError("the DAC step is not positive")

    # vdet as the comparator sees it, a clock period at a time
    def vdet_at(moment):
        return window_mean(time, vdet, moment - CLOCK_PERIOD, moment)

    first = vdet_at(sar_start + CLOCK_PERIOD)
    last = vdet_at(sar_start + 5 * BIT_TIME)
    print(f"vdet moved {1e3 * (last - first):+.3f} mV over the search, step {1e3 * step:.3f} mV")
    report("search_drift_steps", abs(last - first) / step)
    if end + 20e-6 > until:
        print(f"the tone starts {1e6 * (until - end):.2f} us after calibration: no 20 us quiet record, "
              "so no quiet_drift_steps or busy_quiet")
        return
    after = vdet_at(end + CLOCK_PERIOD)
    moments = end + CLOCK_PERIOD * np.arange(2, 201)
    excursion = max((vdet_at(moment) - after for moment in moments), key=abs)
    print(f"vdet moved at most {1e3 * excursion:+.3f} mV in the 20 us after calibration")
    report("quiet_drift_steps", abs(excursion) / step)
    window = (time > end) & (time <= end + 20e-6)
    report("busy_quiet", float(np.any(logic_level(busy[window], vdd))))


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
    """Peak-to-peak ripple with the comparator clocked, and its IF lines, as a share of the output step."""
    table = read_table(os.path.join(folder, "ripple.txt"), ["time", "v(vdet)", "tone", "v(clk)"])
    time, vdet = table["time"], table["v(vdet)"]
    tone_start = tone_start_time(table["tone"], time)
    clock_start = crossing(time, table["v(clk)"], vdd / 2, "rise", after=tone_start)
    start, stop = time[-1] - SETTLE_WINDOW, time[-1]
    if clock_start > start:
        raise MeasureError("the clock starts inside the ripple window")

    # settled before the clock starts
    initial = window_mean(time, vdet, tone_start - 1e-6, tone_start)
    rough = window_mean(time, vdet, clock_start - 1 / IF_HZ, clock_start)
    if rough - initial <= 0:
        raise MeasureError("vdet did not rise with the tone")
    settled_final(time, vdet, clock_start, 1 / IF_HZ, 0.1 * (rough - initial))

    # ripple with the clock running, no line removed
    step = window_mean(time, vdet, start, stop) - initial
    report("step_mv", 1e3 * step)
    report("ripple_pct", 100 * peak_to_peak(time, vdet, start, stop) / step)
    for multiple, name in ((1, "if"), (2, "2if"), (4, "4if")):
        line = tone_amplitude(time, vdet, multiple * IF_HZ, start, stop, base=IF_HZ)
        report(f"line_{name}_pct", 100 * line / step)


def node_name(column):
    """v(xdut.xload.rtop) as xload_rtop."""
    name = column[2:-1] if column.startswith("v(") and column.endswith(")") else column
    return name.removeprefix("xdut.").replace(".", "_")


def bias(folder, vdd):
    """1% settling after the enable edge of every node that the deck wrote after v(en)."""
    table = read_columns(os.path.join(folder, "bias.txt"))
    if "v(en)" not in table:
        raise MeasureError("no column v(en)")
    time = table["time"]
    nodes = [column for column in table if column not in ("time", "v(en)")]
    if not nodes:
        raise MeasureError("no bias node in the record")
    enable = crossing(time, table["v(en)"], vdd / 2, "rise")
    settling = {}
    for column in nodes:
        value = table[column]
        rough = window_mean(time, value, time[-1] - 0.5e-6, time[-1])
        if abs(rough) < 1e-3:
            raise MeasureError(f"{column} ends at {rough:g} V, too near 0 V for a 1% band")
        try:
            final = settled_final(time, value, time[-1], 1e-6, 0.01 * abs(rough))
        except MeasureError as error:
            raise MeasureError(f"{column}: {error}")
        name = node_name(column)
        settling[name] = settle_time(time, value, enable, final, 0.01 * abs(final))
        report(f"{name}_v", final)
        report(f"{name}_settle_us", 1e6 * settling[name])
    slowest = max(settling, key=settling.get)
    print(f"slowest bias: {slowest}")
    report("settle_us", 1e6 * settling[slowest])


def stairs(time, level):
    """(start, stop, level) of each run of one non-zero level."""
    edges = np.nonzero(np.diff(level) != 0)[0] + 1
    bounds = np.concatenate(([0], edges, [len(level)]))
    runs = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        if level[begin] > 0 and end - begin > 1:
            runs.append((time[begin], time[end - 1], float(level[begin])))
    return runs


def flag(folder, vdd):
    """Tone level in dBmV at which busy rises, against the settled staircase of vdet.

    The threshold in vdet terms lies between vdet at the evaluation whose
    decision raised busy, a clock period before busy rose, and vdet at the one
    before it; the midpoint is taken. Each stair's settled vdet gives the
    detector's static curve, and the level is where that curve, interpolated in
    log(vdet - quiet level) against log(amplitude), meets the threshold, so the
    filter's lag does not enter.
    """
    table = read_table(os.path.join(folder, "flag.txt"),
                       ["time", "v(vdet)", "v(busy)", "v(level)", "tone", "vtap", "vstep"] + CODE_COLUMNS)
    time, vdet, busy, level = table["time"], table["v(vdet)"], table["v(busy)"], table["v(level)"]
    tone_start = tone_start_time(table["tone"], time)
    quiet_figures(table, vdd, tone_start)
    if np.any(logic_level(busy[time < tone_start], vdd)):
        raise MeasureError("busy is high before the tone")
    quiet_level = window_mean(time, vdet, tone_start - 1e-6, tone_start)

    # settled vdet of each stair
    runs = stairs(time, level)
    if len(runs) < 2:
        raise MeasureError(f"{len(runs)} stairs in the record")
    settled = []
    for begin, end, amplitude in runs:
        stop = end - 10e-9
        seen = tone_amplitude(time, table["tone"], IF_HZ, stop - SETTLE_WINDOW, stop)
        if abs(seen - amplitude) > 0.02 * amplitude:
            raise MeasureError(f"tone of {seen:g} on a stair of {amplitude:g}")
        value = window_mean(time, vdet, stop - SETTLE_WINDOW / 3, stop)
        settled.append(value)
        print(f"stair {1e3 * amplitude:.3f} mV: vdet {1e3 * (value - quiet_level):+.3f} mV over the quiet level")

    # threshold between the last evaluation that did not trip and the one that did
    rise = crossing(time, busy, vdd / 2, "rise", after=tone_start)
    tripped = np.interp(rise - CLOCK_PERIOD - DECISION_LEAD, time, vdet) - quiet_level
    untripped = np.interp(rise - 2 * CLOCK_PERIOD - DECISION_LEAD, time, vdet) - quiet_level
    threshold = (tripped + untripped) / 2
    print(f"threshold between {1e3 * untripped:.3f} and {1e3 * tripped:.3f} mV over the quiet level")
    report("threshold_mv", 1e3 * threshold)

    # extrapolate each stair's tail, at most 10% of its rise; a stair that has
    # more to come cannot serve as a bound
    final = []
    for (begin, end, _), value in zip(runs, settled):
        try:
            final.append(settled_final(time, vdet, end - 10e-9, SETTLE_WINDOW / 3, value - quiet_level, extrapolate=True))
        except MeasureError:
            final.append(None)
    above = [index for index, value in enumerate(final) if value is not None and value - quiet_level >= threshold]
    if not above:
        raise MeasureError("busy rose above every settled stair")
    upper = above[0]
    lower = upper - 1
    if upper == 0:
        raise MeasureError("the first stair is already above the threshold")
    if final[lower] is None:
        raise MeasureError(f"the stair under the threshold ({1e3 * runs[lower][2]:.3f} mV) has not settled")
    if rise < runs[upper][0]:
        raise MeasureError("busy rose before the stair that crosses the threshold")
    settled = final

    # interpolate the static curve in log-log
    low, high = settled[lower] - quiet_level, settled[upper] - quiet_level
    if low <= 0:
        raise MeasureError("the stair below the threshold is not above the quiet level")
    share = math.log(threshold / low) / math.log(high / low)
    amplitude = math.exp(math.log(runs[lower][2]) + share * math.log(runs[upper][2] / runs[lower][2]))
    report("level_mv", 1e3 * amplitude)
    report("level_dbmv", 20 * math.log10(amplitude * 1e3))


def read_complex(path):
    """Frequency and the complex vectors of an ac wrdata file, each written as a real and an imaginary column."""
    header, data = load_data(path)
    if header[0] != "frequency" or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: the first column is not a rising frequency")
    vectors = {}
    for index in range(1, len(header), 2):
        if index + 1 >= len(header) or header[index + 1] != header[index]:
            raise MeasureError(f"{path}: {header[index]} has no imaginary column")
        vectors[header[index]] = data[:, index] + 1j * data[:, index + 1]
    return data[:, 0], vectors


def read_scalars(path, names):
    """The named values of a file of "name = value" lines, as ngspice's print writes them."""
    if not os.path.isfile(path):
        raise MeasureError(f"no data file {path}")
    values = {}
    with open(path) as handle:
        lines = handle.readlines()
    for line in lines:
        parts = line.split("=")
        if len(parts) != 2:
            raise MeasureError(f"{path}: unreadable line {line.strip()!r}")
        try:
            values[parts[0].strip().lower()] = float(parts[1])
        except ValueError:
            raise MeasureError(f"{path}: unreadable value in {line.strip()!r}")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value of {', '.join(missing)}")
    if not all(math.isfinite(values[name]) for name in names):
        raise MeasureError(f"{path}: non-finite values")
    return values


def tian_loop(z11, z21, z12, z22, conductance=None):
    """Loop gain from the open-circuit impedances at the two ends of the probed resistor (Tian's probe, Norton form).

    Index 1 is the end the loop drives and index 2 the end it senses. The
    resistor's conductance comes from the first (lowest) frequency unless it is
    given, as it must be where another path shunts the resistor at DC.
    """
    det = z11 * z22 - z12 * z21
    if conductance is None:
        conductance = float(np.real(z21[0] / det[0]))
    if not conductance > 0:
        raise MeasureError(f"probe conductance {conductance:g} is not positive")
    forward = conductance * (z21 - z22)
    returned = conductance * (z12 - z22)
    loop_v = -(forward + 1) / forward
    loop_i = -returned / (1 + returned)
    return (loop_v * loop_i - 1) / (loop_v + loop_i + 2), conductance


def phase_margin(frequency, loop, reference):
    """Phase margin at the last unity-gain crossing, with the phase branch taken at the reference frequency."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    above = magnitude > 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise MeasureError("the loop gain never falls through 1")
    index = falls[-1]
    low, high = math.log(magnitude[index]), math.log(magnitude[index + 1])
    share = low / (low - high)
    log_crossover = math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index])
    crossover_phase = phase[index] + share * (phase[index + 1] - phase[index])
    reference_phase = float(np.interp(math.log(reference), np.log(frequency), phase))
    branch = 360 * math.floor(reference_phase / 360 + 0.5)
    if abs(reference_phase - branch) > 90:
        raise MeasureError(f"the loop phase is {reference_phase:.1f} degrees at {reference:g} Hz, so its feedback is not negative there")
    return 180 + crossover_phase - branch, math.exp(log_crossover)


def loop_gain_at(frequency, loop, at):
    return 20 * math.log10(float(np.interp(math.log(at), np.log(frequency), np.abs(loop))))


def loop_bench(path, names, reference, prefix="", conductance=None):
    """Phase margin of the loop whose four impedances the file holds, and its gain at the reference."""
    frequency, vectors = read_complex(path)
    for name in names:
        if name not in vectors:
            raise MeasureError(f"{path}: no vector {name}")
    loop, conductance = tian_loop(*(vectors[name] for name in names), conductance=conductance)
    margin, crossover = phase_margin(frequency, loop, reference)
    report(f"{prefix}probe_kohm", 1e-3 / conductance)
    report(f"{prefix}loop_ref_db", loop_gain_at(frequency, loop, reference))
    report(f"{prefix}crossover_khz" if prefix else "crossover_mhz", crossover * (1e-3 if prefix else 1e-6))
    report(f"{prefix}phase_margin_deg", margin)
    return frequency, loop


def gain_loop(folder, vdd):
    """Signal loop of the I+ half of the gain stage, probed at R_f and referred to the IF, and its DC loop at 100 Hz.

    The DC loop is probed at Rfb, which the NMOS shunts at DC, so its
    conductance comes from a resistor of the same geometry in the deck.
    """
    loop_bench(os.path.join(folder, "loop.txt"), ("z11", "z21", "z12", "z22"), IF_HZ)
    probe = read_scalars(os.path.join(folder, "dc_probe.txt"), ["probe_conductance"])["probe_conductance"]
    frequency, loop = loop_bench(os.path.join(folder, "dc_loop.txt"), ("zf11", "zf21", "zf12", "zf22"), 100.0,
                                 prefix="dc_", conductance=probe)
    report("dc_loop_if_db", loop_gain_at(frequency, loop, IF_HZ))


def cm_loop(folder, vdd):
    """Loop gain of the replica bias loop, probed at its sense resistor, referred to 10 Hz."""
    loop_bench(os.path.join(folder, "loop.txt"), ("z11", "z21", "z12", "z22"), 10.0)


def comp(folder, vdd):
    """Decisions of the comparator behind the real source networks, judged once the undisturbed input has settled.

    The deck writes the pattern it applies (in DAC steps; vhigh where jump is
    high), the DAC output level and step from the operating point, the
    comparator's input, the undisturbed copy of it, the DAC output, cmp and the
    comparator's supply current. The clock's first rising edge is at 50 ns.
    """
    table = read_table(os.path.join(folder, "comp.txt"), ["time", "v(cmp)", "v(inn)", "v(inp)", "v(quiet)", "v(pattern)",
                                                         "v(jump)", "inn_level", "step", "i(vsupc)"])
    time, out, inn, inp, quiet = table["time"], table["v(cmp)"], table["v(inn)"], table["v(inp)"], table["v(quiet)"]
    inn_level, step = float(table["inn_level"][0]), float(table["step"][0])
    if not step > 0:
        raise MeasureError(f"DAC step {step:g} is not positive")
    first_edge, high_input = 50e-9, 1.05
    count = int((time[-1] - first_edge) / CLOCK_PERIOD)
    if count < 20:
        raise MeasureError(f"{count} decisions in the record")

    # each decision at its falling edge, judged against the wanted sign
    groups = {}
    held = True
    kick = 0.0
    disturb = 0.0
    inp_high = 0.0
    for index in range(count):
        rise = first_edge + index * CLOCK_PERIOD
        fall, following = rise + CLOCK_PERIOD / 2, rise + CLOCK_PERIOD
        decision = np.interp(fall, time, out) > vdd / 2
        wanted = float(np.interp(rise - 10e-9, time, table["v(pattern)"]))
        high = np.interp(rise - 10e-9, time, table["v(jump)"]) > 0.5
        ideal = (np.interp(rise, time, quiet) - inn_level) / step
        key = "high" if high else round(wanted, 3)
        if high:
            counted, right = ideal > 1, decision
            inp_high = max(inp_high, float(np.interp(rise, time, inp)))
        else:
            counted, right = ideal / wanted >= 0.9, decision == (wanted > 0)
            if counted:
                error = abs((np.interp(rise, time, inp) - np.interp(rise, time, quiet))
                            - (np.interp(rise, time, inn) - inn_level)) / step
                disturb = max(disturb, error)
        judged, errors = groups.get(key, (0, 0))
        groups[key] = (judged + counted, errors + (counted and not right))

        # kick on each input over the period, and cmp held through reset
        span = (time >= rise) & (time <= min(following, time[-1]))
        if index > 0:
            start_inp = np.interp(rise, time, inp) - np.interp(rise, time, quiet)
            kick = max(kick, float(np.max(np.abs(inp[span] - quiet[span] - start_inp))),
                       float(np.max(np.abs(inn[span] - np.interp(rise, time, inn)))))
        if index < count - 1:
            after = (time >= fall) & (time <= following)
            held = held and bool(np.all((out[after] > vdd / 2) == decision))

    for key, (judged, errors) in sorted(groups.items(), key=lambda item: str(item[0])):
        print(f"level {key}: {errors} errors in {judged} judged decisions")
    fewest = min(judged for judged, _ in groups.values())
    enough = fewest >= 20 and len(groups) == 5
    plus = [errors for key, (_, errors) in groups.items() if key != "high" and key > 0]
    minus = [errors for key, (_, errors) in groups.items() if key != "high" and key < 0]
    report("judged_fewest", fewest)
    report("dec_plus", float(enough and sum(plus) == 0))
    report("dec_minus", float(not (enough and sum(minus) == 0)))
    report("dec_high", float(enough and groups.get("high", (0, 1))[1] == 0 and inp_high > high_input - 0.05))
    report("held", float(held))
    report("kickback_mv", 1e3 * kick)
    report("disturb_step", disturb)
    report("current_ua", -1e6 * window_mean(time, table["i(vsupc)"], 3e-6, 11e-6))

    # a second DAC moving 15 steps, to a quarter step
    move = read_table(os.path.join(folder, "comp_move.txt"), ["time", "v(inn_move)", "t_move"])
    start = float(move["t_move"][0])
    moved = move["v(inn_move)"]
    final = settled_final(move["time"], moved, move["time"][-1], 0.1e-6, 0.25 * step)
    report("dac_settle_ns", 1e9 * settle_time(move["time"], moved, start, final, 0.25 * step))
    report("dac_error_step", (final - inn_level) / step)


def noise(folder, vdd):
    """Threshold margin over the rms noise at the comparator input, referred through the preamplifier gain."""
    values = read_scalars(os.path.join(folder, "noise.txt"), ["margin_v", "preamp_gain", "det_noise_v", "out_noise_v"])
    margin, gain, detector, output = (values[name] for name in ("margin_v", "preamp_gain", "det_noise_v", "out_noise_v"))
    if not (margin > 0 and gain > 0 and detector > 0 and output > 0):
        raise MeasureError("margin, gain and noise must all be positive")
    report("preamp_gain", gain)
    report("det_noise_uv", 1e6 * detector)
    report("total_noise_uv", 1e6 * output / gain)
    report("margin_mv", 1e3 * margin)
    report("margin_sigma", margin * gain / output)

    # The detector's output above its no-signal level grows at least as the
    # square of the tone, so a noise sigma at a threshold of margin_v spreads
    # the flag level by at most 8.686*sigma/(2*margin_v) dB.
    report("flag_noise_db", 20 / math.log(10) * (output / gain) / (2 * margin))


def startup(folder, vdd):
    """Reference current and vgb after a supply ramp from zero, with enable tied high."""
    table = read_table(os.path.join(folder, "startup.txt"), ["time", "i(vam_rect_ramp)", "i(vam_cm_ramp)", "v(vgb_ramp)"])
    # the core's bias branch mirrors ibias_rect by 8/5
    report("bias_ua", 1e6 * float(table["i(vam_rect_ramp)"][-1]) / 1.6)
    report("ibias_cm_ua", 1e6 * float(table["i(vam_cm_ramp)"][-1]))
    report("vgb_v", float(table["v(vgb_ramp)"][-1]))


BENCHES = {"flag": flag, "channel": channel, "channel_pre": channel_pre, "sweep": sweep, "ripple": ripple, "bias": bias,
           "gain_loop": gain_loop, "cm_loop": cm_loop, "comp": comp, "noise": noise, "startup": startup}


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
