#!/usr/bin/env python3
"""wakdet_cal bench around the channel model"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import icarus  # noqa: E402

PARAMETERS = ["gain", "hp_hz", "nvt", "vl", "tau1", "tau2", "rep_code", "noise_uv"]


def main():
    root = icarus.root()
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", nargs="?", default=os.path.join(root, "tests", "cases", "model_params_tt.txt"),
                        help="file of 'name value' lines: " + ", ".join(PARAMETERS))
    arguments = parser.parse_args()
    values = icarus.read_parameters(arguments.parameters, PARAMETERS)

    folder = icarus.work_folder("logic")
    sources = [os.path.join(root, "rtl", "wakdet_cal.sv"), os.path.join(root, "model", "wakdet_model.sv"),
               os.path.join(root, "benches", "logic_tb.sv")]
    image = os.path.join(folder, "logic_tb.vvp")

    print("logic: compiling rtl/wakdet_cal.sv with the channel model", flush=True)
    icarus.compile_bench(sources, "logic_tb", image, os.path.join(folder, "compile.log"))

    print(f"logic: running the cases with {os.path.relpath(arguments.parameters, root)}", flush=True)
    plusargs = [f"+{name}={values[name]!r}" for name in PARAMETERS]
    text = icarus.run_bench(image, plusargs, os.path.join(folder, "logic.log"), "logic:")
    print(f"failures = {icarus.read_figure(text, 'logic', 'failures')}")


if __name__ == "__main__":
    try:
        main()
    except (icarus.BenchError, OSError) as error:
        print(f"logic.py: {error}", file=sys.stderr)
        sys.exit(1)
