#!/usr/bin/env python3
"""wakdet_cal reset test"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import icarus  # noqa: E402


def main():
    root = icarus.root()
    folder = icarus.work_folder("reset")
    sources = [os.path.join(root, "rtl", "wakdet_cal.sv"), os.path.join(root, "benches", "reset_tb.sv")]
    image = os.path.join(folder, "reset_tb.vvp")

    print("reset: compiling rtl/wakdet_cal.sv with the reset bench", flush=True)
    icarus.compile_bench(sources, "reset_tb", image, os.path.join(folder, "compile.log"))

    print("reset: running both power-ups", flush=True)
    text = icarus.run_bench(image, [], os.path.join(folder, "reset.log"), "reset:")
    print(f"unknown_outputs = {icarus.read_figure(text, 'reset', 'unknown_outputs')}")


if __name__ == "__main__":
    try:
        main()
    except (icarus.BenchError, OSError) as error:
        print(f"reset.py: {error}", file=sys.stderr)
        sys.exit(1)
