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
    """Synthetic stage run: one input a cycle, ideal residue plus chosen errors and glitches."""

    def __init__(self, inputs, errors=None, gain=2.0, flip_code=False, held=True, tau=1.0e-9,
                 output_glitch=0.0, input_glitch=0.0, late_step=0.0, wrong_way=0.0, dummy=False):
        self.inputs = list(inputs)
        self.errors = list(errors) if errors else [0.0] * len(self.inputs)
        self.gain, self.flip_code, self.held, self.tau = gain, flip_code, held, tau
        self.output_glitch, self.input_glitch = output_glitch, input_glitch
        self.late_step, self.wrong_way = late_step, wrong_way
        self.dummy = dummy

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
        next_p1d = pulse(time, 13.9e-9, 12.1e-9)
        next_p2d = pulse(time, 2.0e-9, 11.0e-9)
        cclk = pulse(time, 13.3e-9, 12.3e-9)
        cycle = np.floor((time - 1e-9) / PERIOD).astype(int)
        index = np.clip(cycle, 0, cycles - 1)
        vin = np.array(self.inputs)[index]
        codes = np.array([(v > VREF / 4) - (v < -VREF / 4) for v in self.inputs])
        code = codes[index]
        target = self.gain * vin - code * VREF + np.array(self.errors)[index]
        in_p2 = np.mod(time - 13.7e-9, PERIOD)
        settled = target * (1 - np.exp(-in_p2 / self.tau)) - self.wrong_way * np.sign(target) * ((in_p2 > 0.05e-9) & (in_p2 < 0.35e-9))
        vout = np.where(in_p2 < 12.4e-9, settled, 0.0)
        amplified = np.clip(np.floor((time - 13.7e-9) / PERIOD).astype(int), 0, cycles - 1)
        kept = self.gain * np.array(self.inputs)[amplified] - codes[amplified] * VREF + np.array(self.errors)[amplified]
        held = np.where(in_p2 < 12.3e-9, vout, kept * (1 - np.exp(-12.3e-9 / self.tau)))

        # glitches at the old read instants: the load's p1e at half supply, the stage's p1e at half supply
        vout = vout + self.output_glitch * ((in_p2 >= 12.1e-9) & (in_p2 < 12.4e-9))
        vout = vout + self.late_step * ((in_p2 >= 11.99e-9) & (in_p2 < 12.4e-9))
        in_p1 = np.mod(time - 1.2e-9 - 12.0e-9, PERIOD)
        kick = self.input_glitch * (in_p1 < 0.2e-9)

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
        qhi = np.where(code == 1, cclk, 0.0)
        qlo = np.where(code == -1, cclk, 0.0)
        flat = np.full_like(time, 1.0)
        return {
            "time": time, "v(vdd)": VDD * flat, "v(vddd)": VDDD * flat,
            "v(p1)": p1, "v(p2)": p2, "v(sigp)": 1.65 + vin / 2, "v(sign)": 1.65 - vin / 2,
            "v(vinp)": 1.65 + vin / 2 + kick, "v(vinn)": 1.65 - vin / 2 - kick,
            "v(voutp)": 1.65 + vout / 2, "v(voutn)": 1.65 - vout / 2,
            "v(refp)": 2.15 * flat, "v(refn)": 1.15 * flat, "v(vcmo)": 1.65 * flat, "v(vcmi)": 1.4 * flat,
            "v(d1)": d1, "v(d0)": d0, "v(xdut.p1e)": p1e, "v(xdut.p1d)": p1d, "v(xdut.p2e)": p2e,
            "v(xdut.p2d)": p2d, "v(xdut.p1r)": p1r, "v(xdut.enp)": enp, "v(xdut.enz)": enz,
            "v(xdut.enn)": enn, "v(xdut.cclk)": cclk, "v(xdut.qhi)": qhi, "v(xdut.qlo)": qlo,
            "v(xload.p1e)": next_p1e, "v(xload.p1d)": next_p1d, "v(xload.p2d)": next_p2d,
            "v(xload.csp)": 1.65 + held / 2, "v(xload.csn)": 1.65 - held / 2,
            "v(xload.sump)": 1.4 * flat, "v(xload.sumn)": 1.4 * flat,
            "v(ibias)": 1.0 * flat, "v(p1_src)": p1, "v(p2_src)": p2, "v(range_src)": VDD * flat,
            "i(vvdd)": -1e-3 * flat, "i(vvddd)": -0.1e-3 * flat,
            "i(vbsup)": -10e-6 * flat, "i(vrefp)": -20e-6 * flat,
            "i(vrefn)": 20e-6 * flat, "i(vvcmo)": np.zeros_like(time),
            "i(vvcmi)": np.zeros_like(time), "i(vp1)": -1e-6 * flat,
            "i(vp2)": np.zeros_like(time), "i(vrange)": np.zeros_like(time),
        }

    def write(self, folder):
        signals = self.signals()
        write_table(os.path.join(folder, "stage_signals.txt"), signals)
        time = signals["time"]
        nodes = {"time": time, "vdd": np.full_like(time, VDD), "a": signals["v(p1)"],
                 "xdut.mid": np.full_like(time, 1.0)}
        write_table(os.path.join(folder, "stage_nodes.txt"), nodes)
        # a drawn dummy has every terminal on ground
        dummy = "xm3 b b b b sg13_hv_nmos w=1u l=0.45u\n" if self.dummy else ""
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write("synthetic run\n.subckt cell a b vdd\nxm1 mid a 0 0 sg13_hv_nmos w=1u l=0.45u\n"
                         "xm2 mid b vdd vdd sg13_hv_pmos w=1u l=0.4u\n" + dummy + ".ends\n"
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


CODES = [0.0, 0.0, 0.9, 0.26, 0.24, -0.24, -0.26, -0.9, 0.0]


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
        # The largest residue (0.8 V) keeps about exp(-12.0 / 4) of itself over the read window.
        figures = run(Bench(CODES, tau=4e-9))
        self.assertAlmostEqual(figures["residue_err_mv"], 0.8 * np.exp(-12.0 / 4.0) * 1e3, delta=1.0)
        self.assertGreater(figures["residue_err_mv"], 0.8 * np.exp(-12.05 / 4.0) * 1e3)


class ReadInstantTest(unittest.TestCase):
    def test_output_glitch_on_the_load_edge_is_not_read(self):
        print("stage_figures: glitches at the old read instants", file=sys.stderr)
        self.assertLess(run(Bench(CODES, output_glitch=0.05))["residue_err_mv"], 0.01)

    def test_input_kick_on_the_sampling_edge_is_not_read(self):
        self.assertLess(run(Bench(CODES, input_glitch=0.02))["residue_err_mv"], 0.01)

    def test_step_inside_the_window_is_averaged(self):
        # A 10 mV step over the last half of the 0.1 ns window reads as 5 mV.
        self.assertAlmostEqual(run(Bench(CODES, late_step=0.01))["residue_err_mv"], 5.0, delta=0.6)

    def test_held_residue_is_read(self):
        errors = [0, 0, 0, -2.0e-3, 0, 0, 0, 0, 0]
        figures = run(Bench(CODES, errors))
        self.assertAlmostEqual(figures["residue_held_mv"], 2.0, delta=0.01)

    def test_linearity_removes_the_zero_input_error(self):
        errors = [1.0e-3, 1.0e-3, 1.0e-3, 1.0e-3, 1.0e-3, 1.0e-3, 3.5e-3, 1.0e-3, 1.0e-3]
        figures = run(Bench(CODES, errors))
        self.assertAlmostEqual(figures["residue_err_mv"], 3.5, delta=0.01)
        self.assertAlmostEqual(figures["residue_lin_mv"], 2.5, delta=0.01)

    def test_linearity_needs_a_zero_read(self):
        with self.assertRaises(stage_figures.BenchError):
            run(Bench([0.5, 0.5, 0.9, 0.3, -0.3]))


class DecisionTest(unittest.TestCase):
    def test_both_sides_of_both_thresholds(self):
        codes = [0.0, 0.0, 0.252, 0.248, -0.252, -0.248, 0.0]
        self.assertEqual(run(Bench(codes))["decisions_missing"], 0)

    def test_one_side_missing_is_counted(self):
        codes = [0.0, 0.0, 0.252, 0.248, -0.248, -0.246, 0.0]
        self.assertEqual(run(Bench(codes))["decisions_missing"], 1)
        codes = [0.0, 0.0, 0.248, 0.246, -0.248, -0.252, 0.0]
        self.assertEqual(run(Bench(codes))["decisions_missing"], 1)

    def test_output_peak_before_the_reset(self):
        # The synthetic output holds 0.8 V until it drops to zero 12.4 ns into p2, after p2d falls.
        self.assertAlmostEqual(run(Bench(CODES))["p1_output_peak_v"], 0.8, delta=1e-3)

    def test_wrong_way_swing(self):
        self.assertLess(run(Bench(CODES))["wrong_way_v"], 1e-3)
        # The smallest residue (0.48 V) has moved 0.05 ns towards its target when the 0.2 V kick starts.
        expected = 0.2 - 0.48 * (1 - np.exp(-0.05))
        self.assertAlmostEqual(run(Bench(CODES, wrong_way=0.2))["wrong_way_v"], expected, delta=0.01)


class FigureTest(unittest.TestCase):
    def test_phases_and_time_constant(self):
        figures = run(Bench(CODES))
        self.assertAlmostEqual(figures["p1_width_ns"], 12.0, delta=0.02)
        self.assertAlmostEqual(figures["gap12_ns"], 0.5, delta=0.02)
        self.assertAlmostEqual(figures["p1d_after_p1e_ns"], 0.3, delta=0.02)
        self.assertAlmostEqual(figures["reset_after_p2d_ns"], 2.0, delta=0.02)
        self.assertAlmostEqual(figures["tau_ns"], 1.0, delta=0.02)
        self.assertEqual(figures["ref_overlap_ns"], 0.0)

    def test_power_counts_every_pin_at_its_own_voltage(self):
        figures = run(Bench(CODES))
        clock = 1e-6 * VDD * 12.0 / 25.0
        expected = VDD * 1e-3 + VDDD * 0.1e-3 + 1.0 * 10e-6 + 2.15 * 20e-6 + 1.15 * 20e-6 + clock
        self.assertAlmostEqual(figures["power_mw"], expected * 1e3, delta=2e-4)
        self.assertAlmostEqual(figures["power_refn_mw"], 1.15 * 20e-3, delta=1e-6)
        self.assertAlmostEqual(figures["power_clocks_mw"], clock * 1e3, delta=2e-4)

    def test_device_voltages(self):
        figures = run(Bench(CODES))
        self.assertAlmostEqual(figures["vds_max_v"], VDD - 1.0, delta=1e-6)
        self.assertAlmostEqual(figures["vgs_max_v"], VDD, delta=1e-6)

    def test_grounded_dummy_reads_no_voltage(self):
        figures = run(Bench(CODES, dummy=True))
        self.assertAlmostEqual(figures["vds_max_v"], VDD - 1.0, delta=1e-6)
        self.assertAlmostEqual(figures["vgs_max_v"], VDD, delta=1e-6)


class SteadyVoltageTest(unittest.TestCase):
    def test_edge_overshoot_is_not_steady(self):
        print("stage_figures: steady-state device voltage", file=sys.stderr)
        time = np.arange(0, 20e-9, 0.1e-9)
        value = np.full_like(time, 3.3)
        spike = value + 0.4 * ((time > 5e-9) & (time < 5.3e-9))
        held = value + 0.2 * ((time > 10e-9) & (time < 12.5e-9))
        self.assertAlmostEqual(stage_figures.steady(time, spike), 3.3, delta=1e-9)
        self.assertAlmostEqual(stage_figures.steady(time, held), 3.5, delta=1e-9)
        self.assertAlmostEqual(stage_figures.steady(time, np.maximum(spike, held)), 3.5, delta=1e-9)

    def test_short_dump_fails(self):
        with self.assertRaises(stage_figures.BenchError):
            stage_figures.steady(np.arange(0, 0.5e-9, 0.1e-9), np.ones(5))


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
        self.assertEqual(sorted(figures), ["codes_read", "held_code_errors", "out_cm_err_mv", "residue_err_mv",
                                           "residue_held_mv", "residue_lin_mv"])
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
