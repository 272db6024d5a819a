#!/usr/bin/env python3
"""wakdet model sweeps over amplitude and temperature"""

import csv
import glob
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import measure  # noqa: E402
import model  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
AMPLITUDES_MV = measure.SWEEP_STEPS_MV
TEMPERATURES = [-40, -15, 10, 27, 60, 85, 105]
TONE_MV = 20


def run_signoff(config, out, at=None):
    """The model bench at tt through signoff, two runs at a time; its status is kept, not raised."""
    command = ["signoff", "sim", config, "model", "--corner", "tt", "-j", "2", "--out", os.path.join(out, "signoff")]
    if at:
        command += ["--at", at]
    print("sweep: " + " ".join(command), flush=True)
    with open(os.path.join(out, "signoff.log"), "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    print(f"sweep: signoff sim exited with {done.returncode}", flush=True)
    return done.returncode


def bench_figures(folder):
    """The figures that the model bench printed in one run folder."""
    path = os.path.join(folder, "command.log")
    if not os.path.isfile(path):
        raise measure.MeasureError(f"no log {path}")
    figures = {}
    for line in open(path):
        match = re.match(r"^([a-z_0-9]+) = (\S+)$", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures


def flag_level_mv(parameters):
    """Tone at which the model's settled step meets the held threshold, from the detection law."""
    threshold = model.flag_threshold_steps(parameters["rep_code"]) / 64
    effective = parameters["gain"] / math.sqrt(1 + (parameters["hp_hz"] / measure.IF_HZ) ** 2)
    x = measure.inverse_i0_minus_one(threshold)
    return 1e3 * 2 * parameters["nvt"] * x / effective


def model_point(binary, folder, parameters, amplitude_mv, label):
    """vdet step and 10% settling of the model at one amplitude, or the reason it failed."""
    try:
        step, settle = model.model_settling(binary, folder, parameters, amplitude_mv * 1e-3, label=label)
        return {"step_mv": 1e3 * step, "settle_us": 1e6 * settle, "status": "ok"}
    except (measure.MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"sweep: {label} failed: {error}", flush=True)
        return {"step_mv": math.nan, "settle_us": math.nan, "status": f"failed: {error}"}


def write_csv(path, rows, columns):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{row[key]:.4g}" if isinstance(row[key], float) else row[key]) for key in columns})
    print(f"sweep: wrote {path}", flush=True)


def amplitude(config, out, png):
    status = run_signoff(config, out)
    run = os.path.join(out, "signoff", "spec", "model", "tt")
    parameters = model.read_parameters(os.path.join(run, "model_parameters.txt"))
    binary = model.compile_model(ROOT, out)
    threshold_mv = 1e3 * model.flag_threshold_steps(parameters["rep_code"]) * parameters["vl"] / 64
    rows = []
    for amplitude_mv in AMPLITUDES_MV:
        row = {"amplitude_mv": float(amplitude_mv), "threshold_mv": threshold_mv}
        row.update(model_point(binary, out, parameters, amplitude_mv, f"amplitude_{amplitude_mv}mv"))
        print(f"sweep: {amplitude_mv} mV: step {row['step_mv']:.2f} mV, settling {row['settle_us']:.3f} us, "
              f"{row['status']}", flush=True)
        rows.append(row)
    write_csv(os.path.join(out, "sweep_amplitude.csv"), rows,
              ["amplitude_mv", "step_mv", "settle_us", "threshold_mv", "status"])
    print(f"sweep: flag level {flag_level_mv(parameters):.2f} mV from the law, threshold {threshold_mv:.2f} mV "
          f"over the no-signal level", flush=True)

    # step and settling against amplitude
    figure, (steps, times) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=80)
    good = [row for row in rows if row["status"] == "ok"]
    steps.plot([row["amplitude_mv"] for row in good], [row["step_mv"] for row in good], marker="o", markersize=3,
               label="vdet step")
    steps.axhline(threshold_mv, color="tab:red", linewidth=0.8, label="flag threshold, margin 4")
    steps.set_yscale("log")
    steps.set_ylabel("mV over no signal")
    steps.legend(fontsize=8)
    times.plot([row["amplitude_mv"] for row in good], [row["settle_us"] for row in good], marker="o", markersize=3)
    times.set_ylabel("10% settling (us)")
    times.set_xlabel("tone, differential peak (mV)")
    for axis in (steps, times):
        axis.grid(alpha=0.3)
    steps.set_title("wakdet model at tt, parameters from block simulations (make sweep-amplitude)", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    print(f"sweep: wrote {png}", flush=True)
    return status == 0 and len(good) == len(rows)


def temperature(config, out, png):
    status = run_signoff(config, out, "temp=" + ",".join(str(value) for value in TEMPERATURES))
    binary = model.compile_model(ROOT, out)
    rows = []
    for value in TEMPERATURES:
        row = {"temp_c": float(value), "step_mv": math.nan, "settle_us": math.nan, "threshold_mv": math.nan,
               "flag_level_mv": math.nan, "settle_transistor_us": math.nan, "settle_error_pct": math.nan}
        matches = glob.glob(os.path.join(out, "signoff", "spec", "model", f"tt_temp_{float(value)}"))
        try:
            if len(matches) != 1:
                raise measure.MeasureError(f"no single run folder at {value} C")
            parameters = model.read_parameters(os.path.join(matches[0], "model_parameters.txt"))
        except measure.MeasureError as error:
            row["status"] = f"failed: {error}"
            print(f"sweep: {value} C failed: {error}", flush=True)
            rows.append(row)
            continue
        row["threshold_mv"] = 1e3 * model.flag_threshold_steps(parameters["rep_code"]) * parameters["vl"] / 64
        row["flag_level_mv"] = flag_level_mv(parameters)
        row.update(model_point(binary, out, parameters, TONE_MV, f"temp_{value}c"))

        # the bench's own transistor comparison, where it got that far
        figures = bench_figures(matches[0])
        for name in ("settle_transistor_us", "settle_error_pct"):
            if name in figures:
                row[name] = figures[name]
        if "settle_error_pct" not in figures and row["status"] == "ok":
            row["status"] = "failed: the transistor settling did not run"
        print(f"sweep: {value} C: step {row['step_mv']:.2f} mV, settling {row['settle_us']:.3f} us "
              f"(transistors {row['settle_transistor_us']:.3f} us), flag level {row['flag_level_mv']:.2f} mV, "
              f"{row['status']}", flush=True)
        rows.append(row)
    write_csv(os.path.join(out, "sweep_temperature.csv"), rows,
              ["temp_c", "step_mv", "settle_us", "threshold_mv", "flag_level_mv", "settle_transistor_us",
               "settle_error_pct", "status"])

    # step against its threshold, and settling, against temperature
    figure, (steps, times) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=80)
    good = [row for row in rows if row["status"] == "ok"]
    temps = [row["temp_c"] for row in good]
    steps.plot(temps, [row["step_mv"] for row in good], marker="o", markersize=3, label=f"vdet step, {TONE_MV} mV")
    steps.plot(temps, [row["threshold_mv"] for row in good], color="tab:red", linewidth=0.8,
               label="flag threshold, margin 4")
    steps.set_ylabel("mV over no signal")
    steps.legend(fontsize=8)
    times.plot(temps, [row["settle_us"] for row in good], marker="o", markersize=3, label="model")
    times.plot(temps, [row["settle_transistor_us"] for row in good], marker="x", markersize=4, linestyle="--",
               label="transistors")
    times.set_ylabel("10% settling (us)")
    times.set_xlabel("temperature (C)")
    times.legend(fontsize=8)
    for axis in (steps, times):
        axis.grid(alpha=0.3)
    steps.set_title("wakdet model at tt, 1.8 V, parameters from block simulations at each temperature\n"
                    "(make sweep-temperature)", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    print(f"sweep: wrote {png}", flush=True)
    return status == 0 and len(good) == len(rows)


SWEEPS = {"amplitude": amplitude, "temperature": temperature}


def main(argv):
    if len(argv) != 5 or argv[1] not in SWEEPS:
        print(f"usage: model_sweep.py {'|'.join(SWEEPS)} CONFIG OUT_FOLDER PNG", file=sys.stderr)
        return 2
    os.makedirs(argv[3], exist_ok=True)
    try:
        passed = SWEEPS[argv[1]](argv[2], argv[3], argv[4])
    except (measure.MeasureError, OSError, KeyError, ValueError, subprocess.SubprocessError) as error:
        print(f"model_sweep.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    if not passed:
        print(f"model_sweep.py {argv[1]}: some points failed; see the CSV and the signoff log", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
