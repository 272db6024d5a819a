#!/usr/bin/env python3
"""wakdet model against the transistors"""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import numpy as np  # noqa: E402
from converge import inline  # noqa: E402

IF_HZ = measure.IF_HZ
T_EN = 0.55e-6
# the step starts on a whole IF period, where the model's tone is at phase 0
T_STEP = 20 / IF_HZ
RECORD_AFTER_STEP = 14e-6
STEP_AMPLITUDE = 0.02
SWING_RANGE = (0.005, 0.06)
POLE_BAND_HZ = (1e3, 2e5)
PARAMETERS = ("gain", "hp_hz", "nvt", "vl", "tau1", "tau2", "rep_code")


def fit_gain(frequency, response):
    """Gain and first-order high-pass corner from the gate-pair response.

    The corner is the one first-order section that gives the measured fall
    from the IF to the frequency below it where the response is 3 dB down,
    and the gain is the section's pass-band gain that gives the response at
    the IF.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(magnitude)):
        raise measure.MeasureError("the gain record is not a rising frequency with finite values")
    if not frequency[0] < IF_HZ < frequency[-1]:
        raise measure.MeasureError("the gain record does not span the IF")
    at_if = float(np.exp(np.interp(math.log(IF_HZ), np.log(frequency), np.log(magnitude))))
    if not at_if > 0:
        raise measure.MeasureError("no gain at the IF")

    # the highest frequency under the IF that is 3 dB below it
    level = at_if / math.sqrt(2)
    below = np.nonzero((frequency < IF_HZ) & (magnitude < level))[0]
    if len(below) == 0:
        raise measure.MeasureError("the gain never falls 3 dB below its value at the IF")
    index = below[-1]
    if frequency[index + 1] >= IF_HZ:
        raise measure.MeasureError("the gain falls 3 dB within one point of the IF")
    low, high = math.log(magnitude[index]), math.log(magnitude[index + 1])
    share = (math.log(level) - low) / (high - low)
    corner_point = math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))

    # first-order section through both points
    ratio = 0.5
    denominator = ratio * IF_HZ ** 2 - corner_point ** 2
    if not denominator > 0:
        raise measure.MeasureError("the fall below the IF is too slow for a first-order high-pass")
    hp_hz = math.sqrt(corner_point ** 2 * IF_HZ ** 2 * (1 - ratio) / denominator)
    gain = at_if * math.sqrt(1 + (hp_hz / IF_HZ) ** 2)
    return gain, hp_hz


def fit_law(swing, vdet, span=SWING_RANGE):
    """n*V_T and V_L from vdet against the swing of one gate pair, the other pair at rest.

    With each unit at I_B*exp(v/(n*V_T)), vdet = V_L*(cosh(swing/(n*V_T)) + 1)/2,
    so V_L is vdet at zero swing and n*V_T the least-squares fit of the cosh.
    """
    swing = np.asarray(swing, dtype=float)
    vdet = np.asarray(vdet, dtype=float)
    if len(swing) != len(vdet) or len(swing) < 3 or not np.all(np.isfinite(vdet)):
        raise measure.MeasureError("the rectifier record is short or not finite")
    rest = np.nonzero(np.abs(swing) < 1e-9)[0]
    if len(rest) != 1:
        raise measure.MeasureError("the rectifier record has no single point at zero swing")
    vl = float(vdet[rest[0]])
    if not vl > 0:
        raise measure.MeasureError(f"vdet at rest is {vl:g} V")
    used = (np.abs(swing) >= span[0]) & (np.abs(swing) <= span[1])
    if np.count_nonzero(used) < 3:
        raise measure.MeasureError(f"fewer than 3 points with a swing of {span[0]:g} to {span[1]:g} V")
    excess = 2 * vdet[used] / vl - 2
    if np.any(excess <= 0):
        raise measure.MeasureError("vdet does not rise with the gate swing")

    # each point alone, then a least-squares refinement from their median
    alone = np.abs(swing[used]) / np.arccosh(1 + excess)
    slope = float(np.median(alone))

    def misfit(value):
        return float(np.sum(((np.cosh(swing[used] / value) - 1) / excess - 1) ** 2))

    low, high = 0.5 * slope, 2 * slope
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(200):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if misfit(left) < misfit(right):
            high = right
        else:
            low = left
    nvt = (low + high) / 2
    if abs(nvt - slope) > 0.4 * slope:
        raise measure.MeasureError(f"the cosh fit ({nvt:g}) is far from the points alone ({slope:g})")
    return nvt, vl, float(np.min(alone)), float(np.max(alone))


def fit_poles(frequency, response, band=POLE_BAND_HZ):
    """Two real poles and the DC transresistance of the load, from its low-frequency response.

    1/H = (1 + j*w*(tau1 + tau2) - w^2*tau1*tau2)/R0; the real part is fitted
    against w^2 and the imaginary part against w, by least squares.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    used = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(used) < 5:
        raise measure.MeasureError(f"fewer than 5 load points between {band[0]:g} and {band[1]:g} Hz")
    if not np.all(np.isfinite(response[used])) or np.any(response[used] == 0):
        raise measure.MeasureError("the load record has zero or non-finite values")
    omega = 2 * math.pi * frequency[used]
    inverse = 1 / response[used]
    real_fit = np.polyfit(omega ** 2, inverse.real, 1)
    c2, c0 = -real_fit[0], real_fit[1]
    c1 = float(np.dot(omega, inverse.imag) / np.dot(omega, omega))
    if not (c0 > 0 and c1 > 0 and c2 > 0):
        raise measure.MeasureError(f"the load does not read as two poles (coefficients {c0:g}, {c1:g}, {c2:g})")
    total, product = c1 / c0, c2 / c0
    discriminant = total ** 2 - 4 * product
    if discriminant < 0:
        raise measure.MeasureError(f"the load's poles are complex (sum {total:g} s, product {product:g} s2)")
    root = math.sqrt(discriminant)
    return (total + root) / 2, (total - root) / 2, 1 / c0


def replica_code(vdet_rest, tap0, vl):
    """No-signal level in DAC steps of V_L/64 above tap 0."""
    if not vl > 0:
        raise measure.MeasureError("V_L must be positive")
    return 64 * (vdet_rest - tap0) / vl


def settle_error_pct(model_time, transistor_time):
    if not (model_time > 0 and transistor_time > 0):
        raise measure.MeasureError("settling times must be positive")
    return 100 * abs(model_time - transistor_time) / transistor_time


def flag_threshold_steps(rep_code, margin=4):
    """Held threshold above the no-signal level, in steps, for a comparator without offset.

    The comparator trips while vdet is above the tap, so the search holds the
    lowest code whose tap is not below the no-signal level, plus the margin.
    """
    lowest = min(math.ceil(rep_code), 31)
    return min(lowest + margin, 31) - rep_code


def read_parameters(path):
    """The model's parameters from a file of "name = value" lines."""
    values = measure.read_scalars(path, PARAMETERS)
    return {name: values[name] for name in PARAMETERS}


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for name in PARAMETERS:
            handle.write(f"{name} = {parameters[name]:.9g}\n")


def run_ngspice(folder, name, text):
    """Write the deck and run it on one thread; any error fails the bench."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    print(f"model: running {name}", flush=True)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = open(log).read()
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*[Ff]atal)", text):
        raise measure.MeasureError(f"ngspice failed on {deck}; see {log}")


def block_deck(root, name, parameters=()):
    """A project deck behind signoff's header and netlist, with extra parameters before its end."""
    lines = inline(os.path.join(root, "benches", f"{name}.sp"), root)
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if len(ends) != 1:
        raise measure.MeasureError(f"benches/{name}.sp has no single .end")
    header = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    extra = [f".param {key}={value}" for key, value in parameters]
    return "\n".join(header + lines[1:ends[0]] + extra + lines[ends[0]:]) + "\n"


def block_parameters(root, folder):
    """Every model parameter from the block simulations at this corner."""
    run_ngspice(folder, "model_blocks", block_deck(root, "model_blocks"))
    frequency, vectors = measure.read_complex(os.path.join(folder, "gain.txt"))
    for name in ("v(g_ip)", "v(g_in)"):
        if name not in vectors:
            raise measure.MeasureError(f"gain.txt has no {name}")
    gain, hp_hz = fit_gain(frequency, vectors["v(g_ip)"] - vectors["v(g_in)"])
    frequency, vectors = measure.read_complex(os.path.join(folder, "load.txt"))
    if "v(vdet)" not in vectors:
        raise measure.MeasureError("load.txt has no v(vdet)")
    tau1, tau2, resistance = fit_poles(frequency, vectors["v(vdet)"])

    run_ngspice(folder, "model_rect", block_deck(root, "model_rect"))
    header, data = measure.load_data(os.path.join(folder, "rect.txt"))
    columns = {name: data[:, index] for index, name in enumerate(header)}
    for name in ("v(vdet)", "v(tap0)", "v(tap31)"):
        if name not in columns:
            raise measure.MeasureError(f"rect.txt has no {name}")
    swing = data[:, 0]
    nvt, vl, nvt_least, nvt_most = fit_law(swing, columns["v(vdet)"])
    rest = int(np.argmin(np.abs(swing)))
    vdet_rest, tap0, tap31 = columns["v(vdet)"][rest], columns["v(tap0)"][rest], columns["v(tap31)"][rest]

    measure.report("gain", gain)
    measure.report("hp_khz", 1e-3 * hp_hz)
    measure.report("nvt_mv", 1e3 * nvt)
    measure.report("nvt_spread_mv", 1e3 * (nvt_most - nvt_least))
    measure.report("vl_mv", 1e3 * vl)
    measure.report("tau1_us", 1e6 * tau1)
    measure.report("tau2_us", 1e6 * tau2)
    measure.report("load_kohm", 1e-3 * resistance)
    measure.report("dac_step_ratio", 64 * (tap31 - tap0) / 31 / vl)
    parameters = {"gain": gain, "hp_hz": hp_hz, "nvt": nvt, "vl": vl, "tau1": tau1, "tau2": tau2,
                  "rep_code": replica_code(vdet_rest, tap0, vl)}
    measure.report("rep_code", parameters["rep_code"])
    return parameters


def transistor_settling(root, folder, amplitude=STEP_AMPLITUDE):
    """Step and 10% settling of gain, rectifier and load after one tone step."""
    stop = T_STEP + RECORD_AFTER_STEP
    run_ngspice(folder, "model_settle", block_deck(root, "model_settle",
                                                   [("t_step", f"{T_STEP:.9g}"), ("amp_step", f"{amplitude:g}"),
                                                    ("t_stop", f"{stop:.9g}")]))
    table = measure.read_table(os.path.join(folder, "settle.txt"), ["time", "v(vdet)", "v(level)"])
    start = measure.crossing(table["time"], table["v(level)"], amplitude / 2, "rise")
    if abs(start - T_STEP) > 2e-9:
        raise measure.MeasureError(f"the tone steps at {start:g} s, not at {T_STEP:g} s")
    return measure.step_settling(table["time"], table["v(vdet)"], T_STEP)


def compile_model(root, folder):
    """The model and its step bench, built once in the run folder."""
    binary = os.path.join(folder, "model_tb.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-o", binary, os.path.join(root, "model", "wakdet_model.sv"),
                           os.path.join(root, "benches", "model_tb.sv")], capture_output=True, text=True)
    if done.returncode != 0 or not os.path.isfile(binary):
        raise measure.MeasureError(f"iverilog failed: {done.stderr.strip()}")
    return binary


def model_settling(binary, folder, parameters, amplitude=STEP_AMPLITUDE, label="model"):
    """Step and 10% settling of the model after the same tone step."""
    folder, binary = os.path.abspath(folder), os.path.abspath(binary)
    record = os.path.join(folder, f"{label}.txt")
    arguments = [f"+{name}={parameters[name]:.9g}" for name in PARAMETERS]
    arguments += [f"+t_en={T_EN:.9g}", f"+t_step={T_STEP:.9g}", f"+t_stop={T_STEP + RECORD_AFTER_STEP:.9g}",
                  f"+amplitude={amplitude:g}", f"+record={record}"]
    done = subprocess.run(["vvp", "-n", binary] + arguments, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{label}.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise measure.MeasureError(f"the model failed: {(done.stdout + done.stderr).strip()}")
    table = measure.read_table(record, ["time", "vdet"])
    return measure.step_settling(table["time"], table["vdet"], T_STEP)


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.environ["SIGNOFF_DIR"]
    # ngspice takes signoff's start-up file (one thread, the kit's settings) from here
    if not os.path.isfile(os.path.join(os.environ["SPICE_USERINIT_DIR"], ".spiceinit")):
        raise measure.MeasureError("signoff's ngspice start-up file is missing")

    parameters = block_parameters(root, folder)
    write_parameters(os.path.join(folder, "model_parameters.txt"), parameters)
    transistor_step, transistor_time = transistor_settling(root, folder)
    binary = compile_model(root, folder)
    model_step, model_time = model_settling(binary, folder, parameters)

    measure.report("step_transistor_mv", 1e3 * transistor_step)
    measure.report("step_model_mv", 1e3 * model_step)
    measure.report("settle_transistor_us", 1e6 * transistor_time)
    measure.report("settle_model_us", 1e6 * model_time)
    measure.report("settle_error_pct", settle_error_pct(model_time, transistor_time))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
