"""Tests of the Icarus runs and the reset test"""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import icarus  # noqa: E402

ROOT = icarus.root()


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


class ReadFigure(unittest.TestCase):
    def test_known_answer(self):
        text = "logic: case 1 PASS\nlogic: failures = 3\n"
        self.assertEqual(icarus.read_figure(text, "logic", "failures"), 3)

    def test_missing_line_fails(self):
        with self.assertRaises(icarus.BenchError):
            icarus.read_figure("logic: case 1 PASS\n", "logic", "failures")

    def test_garbled_value_fails(self):
        for value in ("", "x", "-1", "2.5", "3 cases"):
            with self.assertRaises(icarus.BenchError):
                icarus.read_figure(f"logic: failures = {value}\n", "logic", "failures")

    def test_two_lines_fail(self):
        with self.assertRaises(icarus.BenchError):
            icarus.read_figure("logic: failures = 0\nlogic: failures = 1\n", "logic", "failures")


class ReadParameters(unittest.TestCase):
    NAMES = ["gain", "vl", "rep_code"]

    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            return icarus.read_parameters(write(folder, "params.txt", text), self.NAMES)

    def test_known_answer(self):
        values = self.read("# test input\ngain 4.1\n\nvl 0.177  # from the taps\nrep_code 12.4\n")
        self.assertEqual(values, {"gain": 4.1, "vl": 0.177, "rep_code": 12.4})

    def test_missing_name_fails(self):
        with self.assertRaises(icarus.BenchError):
            self.read("gain 4.1\nvl 0.177\n")

    def test_garbled_lines_fail(self):
        for text in ("gain 4.1\nvl 0.177\nrep_code twelve\n", "gain 4.1\nvl 0.177\nrep_code\n",
                     "gain 4.1\nvl 0.177 0.2\nrep_code 12.4\n", "gain 4.1\nvl nan\nrep_code 12.4\n",
                     "gain 4.1\ngain 4.2\nvl 0.177\nrep_code 12.4\n", "gain 4.1\nvl 0.177\nrep_code 12.4\nnoise 1\n"):
            with self.assertRaises(icarus.BenchError):
                self.read(text)

    def test_missing_file_fails(self):
        with self.assertRaises(icarus.BenchError):
            icarus.read_parameters(os.path.join(ROOT, "tests", "cases", "absent.txt"), self.NAMES)

    def test_project_file_reads(self):
        path = os.path.join(ROOT, "tests", "cases", "model_params_tt.txt")
        names = ["gain", "hp_hz", "nvt", "vl", "tau1", "tau2", "rep_code", "noise_uv"]
        self.assertEqual(sorted(icarus.read_parameters(path, names)), sorted(names))


class Simulate(unittest.TestCase):
    def test_known_answer(self):
        with tempfile.TemporaryDirectory() as folder:
            source = write(folder, "answer.sv",
                           "module answer; initial begin $display(\"t: answer = 42\"); $finish; end endmodule\n")
            image = os.path.join(folder, "answer.vvp")
            icarus.compile_bench([source], "answer", image, os.path.join(folder, "compile.log"))
            text = icarus.run_bench(image, [], os.path.join(folder, "run.log"), "t:")
            self.assertEqual(icarus.read_figure(text, "t", "answer"), 42)

    def test_garbled_source_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            source = write(folder, "broken.sv", "module broken; initial begin $display(\"t\") end endmodule\n")
            with self.assertRaises(icarus.BenchError):
                icarus.compile_bench([source], "broken", os.path.join(folder, "broken.vvp"),
                                     os.path.join(folder, "compile.log"))

    def test_missing_source_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(icarus.BenchError):
                icarus.compile_bench([os.path.join(folder, "absent.sv")], "absent",
                                     os.path.join(folder, "absent.vvp"), os.path.join(folder, "compile.log"))

    def test_fatal_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            source = write(folder, "fatal.sv", "module fatal; initial $fatal(1, \"missing +gain\"); endmodule\n")
            image = os.path.join(folder, "fatal.vvp")
            icarus.compile_bench([source], "fatal", image, os.path.join(folder, "compile.log"))
            with self.assertRaises(icarus.BenchError):
                icarus.run_bench(image, [], os.path.join(folder, "run.log"), "t:")


class ResetBench(unittest.TestCase):
    def unknown_outputs(self, rtl_text):
        with tempfile.TemporaryDirectory() as folder:
            rtl = write(folder, "wakdet_cal.sv", rtl_text)
            image = os.path.join(folder, "reset.vvp")
            icarus.compile_bench([rtl, os.path.join(ROOT, "benches", "reset_tb.sv")], "reset_tb", image,
                                 os.path.join(folder, "compile.log"))
            text = icarus.run_bench(image, [], os.path.join(folder, "run.log"), "-")
            return icarus.read_figure(text, "reset", "unknown_outputs")

    def test_unreset_register_is_counted(self):
        # held drives dac and code until the hold cycle, so leaving it out of
        # the reset leaves ten output bits unknown in each power-up case
        text = open(os.path.join(ROOT, "rtl", "wakdet_cal.sv")).read()
        line = "            held      <= '0;\n"
        self.assertEqual(text.count(line), 1)
        self.assertEqual(self.unknown_outputs(text.replace(line, "")), 20)


if __name__ == "__main__":
    unittest.main()
