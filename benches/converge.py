#!/usr/bin/env python3
"""wakdet search convergence"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import numpy as np  # noqa: E402

# the channel deck to the held code, 14.75 us after time zero, no tone
SEARCH_STOP = "15u"
CONTROLS = {"bench": ".option xtrtol=7", "tight": ".option xtrtol=1 reltol=1e-4"}

# a decision this close to its tap is the comparator's noise in silicon
NOISE_STEPS = 0.1


def inline(path, root):
    """The deck with its project includes inlined and $ROOT filled in."""
    lines = []
    for line in open(path).read().splitlines():
        match = re.match(r"(?i)^\.include\s+(\S+)", line)
        if match and not os.path.isabs(match[1]):
            lines.extend(inline(os.path.join(root, match[1]), root))
        else:
            lines.append(line.replace("$ROOT", root))
    return lines


def search_deck(root, label, control):
    """The channel deck as a search-only run with the given step control."""
    deck = inline(os.path.join(root, "benches", "channel.sp"), root)
    title, body = deck[0], deck[1:]
    text = "\n".join(body)
    if text.count("\n" + CONTROLS["bench"] + "\n") != 1:
        raise measure.MeasureError(f"the channel deck's step control is not one line {CONTROLS['bench']}")
    text = text.replace("\n" + CONTROLS["bench"] + "\n", "\n" + control + "\n")
    text = text.replace("wrdata channel.txt", f"wrdata search_{label}.txt")
    header = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    stop = [f".param vdd={os.environ['SIGNOFF_VDD']}", ".param amp=0", f".param t_stop={SEARCH_STOP}"]
    return "\n".join(header + [text.replace("\n.end", "\n" + "\n".join(stop) + "\n.end")]) + "\n"


def search_codes(folder, name, vdd):
    """Trial code of each bit, the held code, and vdet over the DAC output at each bit's voting decisions, in steps."""
    table = measure.read_table(os.path.join(folder, name),
                               ["time", "v(vdet)", "v(xdut.xanalog.vth)", "vstep"] + measure.CODE_COLUMNS)
    time = table["time"]
    start = measure.search_start(table, vdd)
    end = start + 5 * measure.BIT_TIME + measure.CLOCK_PERIOD / 2
    if end > time[-1]:
        raise measure.MeasureError(f"{name} ends before the held code")
    codes = [measure.code_at(table, start + (index + 0.95) * measure.BIT_TIME, vdd) for index in range(5)]
    step = np.interp(start, time, table["vstep"])
    overdrive = []
    for index in range(5):
        moments = start + index * measure.BIT_TIME + measure.CLOCK_PERIOD * np.arange(3, 8) - measure.DECISION_LEAD
        difference = np.interp(moments, time, table["v(vdet)"] - table["v(xdut.xanalog.vth)"])
        overdrive.append(float(np.mean(difference)) / step)
    return codes + [measure.code_at(table, end, vdd)], overdrive


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    results = {}
    for label, control in CONTROLS.items():
        deck = os.path.join(folder, f"search_{label}.sp")
        with open(deck, "w") as handle:
            handle.write(search_deck(root, label, control))

        # run each control in turn, on one thread
        print(f"converge: search with {control}", flush=True)
        log = os.path.join(folder, f"search_{label}.log")
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        text = open(log).read()
        if done.returncode != 0 or re.search(r"(?m)^(Error|.*[Ff]atal)", text):
            raise measure.MeasureError(f"ngspice failed on {deck}; see {log}")
        results[label] = search_codes(folder, f"search_{label}.txt", vdd)
        codes, overdrive = results[label]
        print(f"converge: {label} trial codes {codes[:5]}, held {codes[5]}, vdet over the DAC output "
              + ", ".join(f"{value:+.3f}" for value in overdrive) + " steps")

    # the first bit whose decision differs; later trials follow from it
    measure.report("held_code_bench", results["bench"][0][5])
    measure.report("held_code_tight", results["tight"][0][5])
    measure.report("last_bit_overdrive_steps", results["tight"][1][4])
    measure.report("unconverged_decisions", unconverged(results["bench"][0], *results["tight"]))


def unconverged(bench_codes, tight_codes, tight_overdrive):
    """1 when the first decision that differs had vdet more than NOISE_STEPS from its DAC output, else 0."""
    for index in range(5):
        if bench_codes[index + 1] != tight_codes[index + 1]:
            margin = abs(tight_overdrive[index])
            print(f"converge: bit {index + 1} differs with vdet {margin:.3f} steps from the DAC output")
            return int(margin > NOISE_STEPS)
    return 0


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError) as error:
        print(f"converge.py: {error}", file=sys.stderr)
        sys.exit(1)
