"""Icarus runs of the logic benches"""

import math
import os
import re
import subprocess


class BenchError(Exception):
    pass


def root():
    return os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def work_folder(bench):
    """signoff's run folder, or build/BENCH when run by hand."""
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(root(), "build", bench)
    os.makedirs(folder, exist_ok=True)
    return folder


def compile_bench(sources, top, image, log):
    """Compile the sources with iverilog -g2012 into image; any error or warning fails."""
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", image] + list(sources)
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"iverilog cannot run: {error}")
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or done.stderr.strip() or not os.path.isfile(image):
        raise BenchError(f"iverilog failed on {top}; see {log}\n{done.stderr.strip()}")


def run_bench(image, plusargs, log, prefix):
    """Run vvp on image, echo the lines that start with prefix as they come, and return the whole output."""
    command = ["vvp", "-n", image] + list(plusargs)
    lines = []
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"vvp cannot run: {error}")
    with process, open(log, "w") as handle:
        handle.write(" ".join(command) + "\n")
        for line in process.stdout:
            handle.write(line)
            lines.append(line)
            if line.startswith(prefix):
                print(line, end="", flush=True)
    status = process.wait()
    text = "".join(lines)
    if status != 0:
        raise BenchError(f"vvp exited with {status}; see {log}\n" + "".join(lines[-5:]))

    # vvp reports some run-time errors and still exits 0
    for line in lines:
        if not line.startswith(prefix) and re.search(r"\b(ERROR|FATAL|Error|error)\b", line):
            raise BenchError(f"vvp reported an error; see {log}\n{line.strip()}")
    return text


def read_figure(text, prefix, name):
    """The one whole number that the bench printed as 'prefix: name = N'."""
    pattern = re.compile(rf"^{re.escape(prefix)}: {re.escape(name)} = (.*)$", re.M)
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines '{prefix}: {name} = N' in the bench's output, not 1")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"'{prefix}: {name} = {value}' is not a whole number")
    return int(value)


def read_parameters(path, names):
    """The 'name value' lines of a parameter file, each of the names once and nothing else."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read the parameter file: {error}")
    values = {}
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise BenchError(f"{path}:{number}: expected 'name value', read '{line.strip()}'")
        name, value = fields
        if name not in names:
            raise BenchError(f"{path}:{number}: unknown parameter {name}")
        if name in values:
            raise BenchError(f"{path}:{number}: {name} given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise BenchError(f"{path}:{number}: {name} is not a number: {value}")
        if not math.isfinite(values[name]):
            raise BenchError(f"{path}:{number}: {name} is not finite")
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path}: missing {', '.join(missing)}")
    return values
