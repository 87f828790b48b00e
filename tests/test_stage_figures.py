"""Stage figures script tests."""
import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stage_figures  # noqa: E402

PERIOD = 25e-9
STEP = 0.05e-9
VDD = 3.3
VDDD = 1.2
VREF = 1.0
EDGE = 0.15e-9


def pulse(time, start, width, level=VDD):
    """Trapezoid pulse repeated every period, 50 % points at start and start + width."""
    phase = np.mod(time - start + EDGE / 2, PERIOD)
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - width) / EDGE, 0, 1)
    return level * (rise - fall) * (time >= start - EDGE / 2)


class Bench:
    """Synthetic stage run: one input a cycle, ideal residue plus chosen errors."""

    def __init__(self, inputs, errors=None, gain=2.0, flip_code=False, held=True, tau=1.0e-9):
        self.inputs = list(inputs)
        self.errors = list(errors) if errors else [0.0] * len(self.inputs)
        self.gain, self.flip_code, self.held, self.tau = gain, flip_code, held, tau

    def signals(self):
        cycles = len(self.inputs)
        time = np.arange(0, (cycles + 0.6) * PERIOD, STEP)
        p1 = pulse(time, 1e-9, 12.0e-9)
        p2 = pulse(time, 13.5e-9, 12.0e-9)
        p1e = pulse(time, 1.2e-9, 12.0e-9)
        p1d = pulse(time, 1.3e-9, 12.2e-9)
        p2e = pulse(time, 13.7e-9, 12.1e-9)
        p2d = pulse(time, 13.8e-9, 12.2e-9)
        p1r = pulse(time, 3.0e-9, 10.0e-9)
        next_p1e = pulse(time, 13.7e-9, 12.1e-9)
        cycle = np.floor((time - 1e-9) / PERIOD).astype(int)
        index = np.clip(cycle, 0, cycles - 1)
        vin = np.array(self.inputs)[index]
        codes = np.array([(v > VREF / 4) - (v < -VREF / 4) for v in self.inputs])
        code = codes[index]
        target = self.gain * vin - code * VREF + np.array(self.errors)[index]
        in_p2 = np.mod(time - 13.7e-9, PERIOD)
        vout = np.where(in_p2 < 12.4e-9, target * (1 - np.exp(-in_p2 / self.tau)), 0.0)

        # hold the code from one p2 to the next
        code = codes[np.clip(np.floor((time - 13.7e-9) / PERIOD).astype(int), 0, cycles - 1)]
        shown = -code if self.flip_code else code
        d1 = np.where(shown == 1, VDDD, 0.0)
        d0 = np.where(shown == 0, VDDD, 0.0)
        if not self.held:
            in_p1 = np.mod(time - 1.2e-9, PERIOD) < 12.0e-9
            d1 = np.where(in_p1, 0.0, d1)
            d0 = np.where(in_p1, VDDD, d0)
        enz = np.where(code == 0, p2d, 0.0)
        enp = np.where(code == 1, p2d, 0.0)
        enn = np.where(code == -1, p2d, 0.0)
        return {
            "time": time, "v(vdd)": np.full_like(time, VDD), "v(vddd)": np.full_like(time, VDDD),
            "v(p1)": p1, "v(p2)": p2, "v(vinp)": 1.65 + vin / 2, "v(vinn)": 1.65 - vin / 2,
            "v(voutp)": 1.65 + vout / 2, "v(voutn)": 1.65 - vout / 2,
            "v(refp)": np.full_like(time, 2.15), "v(refn)": np.full_like(time, 1.15),
            "v(d1)": d1, "v(d0)": d0, "v(xdut.p1e)": p1e, "v(xdut.p1d)": p1d, "v(xdut.p2e)": p2e,
            "v(xdut.p2d)": p2d, "v(xdut.p1r)": p1r, "v(xdut.enp)": enp, "v(xdut.enz)": enz,
            "v(xdut.enn)": enn, "v(xload.p1e)": next_p1e,
            "i(vvdd)": np.full_like(time, -1e-3), "i(vvddd)": np.full_like(time, -0.1e-3),
            "i(vbsup)": np.full_like(time, -10e-6), "i(vrefp)": np.full_like(time, -20e-6),
            "i(vrefn)": np.full_like(time, 20e-6), "i(vvcmo)": np.zeros_like(time),
            "i(vvcmi)": np.zeros_like(time), "i(vp1)": np.zeros_like(time),
            "i(vp2)": np.zeros_like(time), "i(vrange)": np.zeros_like(time),
        }

    def write(self, folder):
        signals = self.signals()
        write_table(os.path.join(folder, "stage_signals.txt"), signals)
        time = signals["time"]
        nodes = {"time": time, "vdd": np.full_like(time, VDD), "a": signals["v(p1)"],
                 "xdut.mid": np.full_like(time, 1.0)}
        write_table(os.path.join(folder, "stage_nodes.txt"), nodes)
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write("synthetic run\n.subckt cell a b vdd\nxm1 mid a 0 0 sg13_hv_nmos w=1u l=0.45u\n"
                         "xm2 mid b vdd vdd sg13_hv_pmos w=1u l=0.4u\n.ends\n"
                         "xdut a 0 vdd cell\n.end\n")
        with open(os.path.join(folder, "cells.spice"), "w") as handle:
            handle.write("* no cells\n")


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


def run(bench):
    with tempfile.TemporaryDirectory() as folder:
        bench.write(folder)
        with redirect_stderr(io.StringIO()):
            return stage_figures.figures(folder)


CODES = [0.0, 0.0, 0.9, 0.26, 0.24, -0.24, -0.26, -0.9, 0.1]


class ResidueTest(unittest.TestCase):
    def test_ideal_stage_reads_no_error(self):
        print("stage_figures: ideal residue", file=sys.stderr)
        figures = run(Bench(CODES))
        self.assertLess(figures["residue_err_mv"], 0.01)
        self.assertEqual(figures["codes_read"], len(CODES) - stage_figures.WARMUP_READS)
        self.assertEqual(figures["held_code_errors"], 0)

    def test_known_error_is_read(self):
        errors = [0, 0, 0, 1.5e-3, 0, 0, 0, 0, 0]
        self.assertAlmostEqual(run(Bench(CODES, errors))["residue_err_mv"], 1.5, delta=0.01)

    def test_worst_in_both_orders(self):
        first = [0, 0, 2e-3, -3e-3, 0, 0, 0, 0, 0]
        second = [0, 0, -3e-3, 2e-3, 0, 0, 0, 0, 0]
        self.assertAlmostEqual(run(Bench(CODES, first))["residue_err_mv"], 3.0, delta=0.01)
        self.assertAlmostEqual(run(Bench(CODES, second))["residue_err_mv"], 3.0, delta=0.01)
        self.assertEqual(stage_figures.worst([1.0, -3.0]), -3.0)
        self.assertEqual(stage_figures.worst([-3.0, 1.0]), -3.0)

    def test_gain_of_one_is_caught(self):
        self.assertGreater(run(Bench(CODES, gain=1.0))["residue_err_mv"], 100)

    def test_flipped_code_is_caught(self):
        self.assertGreater(run(Bench(CODES, flip_code=True))["residue_err_mv"], 1000)

    def test_code_lost_in_p1_is_counted(self):
        self.assertGreater(run(Bench(CODES, held=False))["held_code_errors"], 0)

    def test_slow_settling_is_read(self):
        # The largest residue (0.8 V) keeps exp(-12.1 / 4) of itself at the load's p1e fall.
        expected = 0.8 * np.exp(-12.1 / 4.0) * 1e3
        self.assertAlmostEqual(run(Bench(CODES, tau=4e-9))["residue_err_mv"], expected, delta=0.05)


class FigureTest(unittest.TestCase):
    def test_phases_and_time_constant(self):
        figures = run(Bench(CODES))
        self.assertAlmostEqual(figures["p1_width_ns"], 12.0, delta=0.02)
        self.assertAlmostEqual(figures["gap12_ns"], 0.5, delta=0.02)
        self.assertAlmostEqual(figures["p1d_after_p1e_ns"], 0.3, delta=0.02)
        self.assertAlmostEqual(figures["reset_after_p2d_ns"], 2.0, delta=0.02)
        self.assertAlmostEqual(figures["tau_ns"], 1.0, delta=0.02)
        self.assertEqual(figures["ref_overlap_ns"], 0.0)

    def test_power_counts_every_supply(self):
        figures = run(Bench(CODES))
        expected = VDD * 1e-3 + VDDD * 0.1e-3 + VDD * 10e-6 + VDD * 40e-6
        self.assertAlmostEqual(figures["power_mw"], expected * 1e3, delta=1e-4)

    def test_device_voltages(self):
        figures = run(Bench(CODES))
        self.assertAlmostEqual(figures["vds_max_v"], VDD - 1.0, delta=1e-6)
        self.assertAlmostEqual(figures["vgs_max_v"], VDD, delta=1e-6)


class ResidueOnlyTest(unittest.TestCase):
    def test_residue_figures_alone_without_node_dump(self):
        print("stage_figures: residue figures alone", file=sys.stderr)
        errors = [0, 0, -2.5e-3, 0, 0, 0, 0, 0, 0]
        with tempfile.TemporaryDirectory() as folder:
            Bench(CODES, errors).write(folder)
            os.remove(os.path.join(folder, "stage_nodes.txt"))
            with redirect_stderr(io.StringIO()):
                figures = stage_figures.figures(folder, residue_only=True)
            os.environ["SIGNOFF_DIR"] = folder
            printed = io.StringIO()
            with redirect_stderr(io.StringIO()), redirect_stdout(printed):
                self.assertEqual(stage_figures.main(["--residue-only"]), 0)
        self.assertEqual(sorted(figures), ["codes_read", "held_code_errors", "residue_err_mv"])
        self.assertAlmostEqual(figures["residue_err_mv"], 2.5, delta=0.01)
        self.assertIn("residue_err_mv = 2.5", printed.getvalue())

    def test_full_run_still_needs_node_dump(self):
        with tempfile.TemporaryDirectory() as folder:
            Bench(CODES).write(folder)
            os.remove(os.path.join(folder, "stage_nodes.txt"))
            with self.assertRaises(stage_figures.BenchError), redirect_stderr(io.StringIO()):
                stage_figures.figures(folder)


class InputTest(unittest.TestCase):
    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(stage_figures.BenchError):
                stage_figures.figures(folder)
            os.environ["SIGNOFF_DIR"] = folder
            with redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()):
                self.assertEqual(stage_figures.main(), 1)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            Bench(CODES).write(folder)
            path = os.path.join(folder, "stage_signals.txt")
            with open(path) as handle:
                lines = handle.readlines()
            lines[40] = lines[40].replace("e", "x", 1)
            with open(path, "w") as handle:
                handle.writelines(lines)
            with self.assertRaises(stage_figures.BenchError), redirect_stderr(io.StringIO()):
                stage_figures.figures(folder)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            signals = Bench(CODES).signals()
            del signals["v(d0)"]
            write_table(os.path.join(folder, "stage_signals.txt"), signals)
            with self.assertRaises(stage_figures.BenchError), redirect_stderr(io.StringIO()):
                stage_figures.figures(folder)


if __name__ == "__main__":
    unittest.main()
