"""Start-up figures script tests."""
import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, HERE)
import startup_figures  # noqa: E402
from stage_figures import BenchError  # noqa: E402
from test_stage_figures import PERIOD, VDD, VDDD, pulse, write_table  # noqa: E402

STEP = 0.05e-9
RAMP = 100e-9
EDGES = (400e-9, 800e-9)
STOP = 1200e-9
SAMPLE = 13.2e-9
READ = 25.8e-9
FREQUENCY = 1.37e6


def signals(bad_reads, error=0.01, overlaps=(), invalid_read=None, edges=EDGES, through=()):
    """Ideal residues of a sine, but for the first bad_reads[k] reads after the k-th event."""
    time = np.arange(0, STOP, STEP)
    vdd = VDD * np.clip(time / RAMP, 0, 1)
    toggles = sum(((time > edge).astype(int) for edge in edges), np.zeros(time.shape, int))
    range_pin = np.where(toggles % 2 == 1, 0.0, VDD)
    p1e = pulse(time, 1.2e-9, 12.0e-9)
    next_p1e = pulse(time, 13.7e-9, 12.1e-9)
    vin = 0.9 * np.sin(2 * np.pi * FREQUENCY * time)

    # hold each cycle's residue from its own sampling instant
    cycle = np.floor((time - 1e-9) / PERIOD).astype(int)
    held = 0.9 * np.sin(2 * np.pi * FREQUENCY * (cycle * PERIOD + SAMPLE))
    code = (held > 0.25).astype(int) - (held < -0.25).astype(int)
    vout = 2 * held - code * 1.0
    reads = np.arange(0, 60) * PERIOD + READ
    for start, count in zip((RAMP,) + tuple(edges), bad_reads):
        for read in reads[reads > start][:count]:
            vout = np.where(np.abs(time - read) < 2e-9, vout + error, vout)
    d1 = np.where(code == 1, VDDD, 0.0)
    d0 = np.where(code == 0, VDDD, 0.0)
    if invalid_read is not None:
        near = np.abs(time - reads[invalid_read]) < 2e-9
        d1, d0 = np.where(near, VDDD, d1), np.where(near, VDDD, d0)

    # enables of the reference paths, pmos ones inverted
    window = pulse(time, 13.8e-9, 12.2e-9)
    enp = np.where(code == 1, window, 0.0)
    enz = np.where(code == 0, window, 0.0)
    enn = np.where(code == -1, window, 0.0)
    enpb = VDD - enp
    for start, width in overlaps:
        enpb = np.where((time > start) & (time < start + width), 0.0, enpb)
        enz = np.where((time > start) & (time < start + width), VDD, enz)
    # reference switch currents: (plate, first path, second path, start, width, amps)
    switches = {name: np.zeros_like(time) for name in startup_figures.SWITCH_SIGNALS}
    switches["v(xdut.csp)"] = np.full_like(time, 1.9)
    switches["v(xdut.csn)"] = np.full_like(time, 1.9)
    for plate, first, second, start, width, amps in through:
        window = (time > start) & (time < start + width)
        for index in (first, second):
            device = startup_figures.PLATES[plate][index][1][0]
            switches[device] = np.where(window, amps, switches[device])
    columns = {
        "time": time, "v(vdd)": vdd, "v(vddd)": np.full_like(time, VDDD), "v(range)": range_pin,
        "v(sigp)": 1.65 + vin / 2, "v(sign)": 1.65 - vin / 2, "v(vcmo)": np.full_like(time, 1.65),
        "v(xdut.vcmfb_ref)": np.full_like(time, 0.8),
        "v(voutp)": 1.65 + vout / 2, "v(voutn)": 1.65 - vout / 2,
        "v(refp)": np.full_like(time, 2.15), "v(refn)": np.full_like(time, 1.15),
        "v(d1)": d1, "v(d0)": d0, "v(xdut.p1e)": p1e, "v(xload.p1e)": next_p1e,
        "v(xdut.enp)": enp, "v(xdut.enpb)": enpb, "v(xdut.enz)": enz, "v(xdut.enzb)": VDD - enz,
        "v(xdut.enn)": enn, "v(xdut.ennb)": VDD - enn,
    }
    columns.update(switches)
    return columns


def run(bad_reads, edges_only=False, **options):
    """Figures of a synthetic run."""
    with tempfile.TemporaryDirectory() as folder:
        write_table(os.path.join(folder, "startup_signals.txt"), signals(bad_reads, **options))
        with redirect_stderr(io.StringIO()):
            return startup_figures.figures(folder, edges_only)


class StartupTest(unittest.TestCase):
    def test_known_counts(self):
        print("startup_figures: known counts", file=sys.stderr)
        figures = run((3, 1, 0))
        self.assertEqual(figures["cycles_supply"], 4)
        self.assertEqual(figures["cycles_range_down"], 2)
        self.assertEqual(figures["cycles_range_up"], 1)
        self.assertEqual(figures["cycles"], 4)
        self.assertEqual(figures["two_refs_on"], 0)
        self.assertEqual(figures["ref_overlap_ns"], 0.0)

    def test_one_range_edge(self):
        print("startup_figures: one range edge", file=sys.stderr)
        figures = run((2, 3), edges=(600e-9,))
        self.assertEqual(figures["cycles_supply"], 3)
        self.assertEqual(figures["cycles_range_down"], 4)
        self.assertNotIn("cycles_range_up", figures)
        self.assertEqual(figures["cycles"], 4)
        self.assertEqual(run((2,), edges=())["cycles"], 3)

    def test_range_edges_alone(self):
        print("startup_figures: range edges alone", file=sys.stderr)
        figures = run((5, 1, 0), edges_only=True)
        self.assertNotIn("cycles_supply", figures)
        self.assertEqual(figures["cycles"], 2)
        self.assertEqual(run((0, 0, 3), edges_only=True)["cycles"], 4)
        with self.assertRaises(BenchError):
            run((0,), edges=(), edges_only=True)

    def test_worst_in_both_orders(self):
        print("startup_figures: worst of the three counts", file=sys.stderr)
        self.assertEqual(run((0, 5, 2))["cycles"], 6)
        self.assertEqual(run((2, 0, 5))["cycles"], 6)

    def test_limit_is_one_part_in_512(self):
        # The limit is 3.906 mV, so 3.0 mV is within it and 5.0 mV is not, in either sign.
        print("startup_figures: errors either side of the limit", file=sys.stderr)
        for sign in (1, -1):
            self.assertEqual(run((3, 0, 0), error=sign * 3.0e-3)["cycles_supply"], 1)
            self.assertEqual(run((3, 0, 0), error=sign * 5.0e-3)["cycles_supply"], 4)

    def test_invalid_code_is_unsettled(self):
        print("startup_figures: invalid code", file=sys.stderr)
        self.assertEqual(run((0, 0, 0), invalid_read=5)["cycles_supply"], 4)

    def test_longest_overlap_in_both_orders(self):
        print("startup_figures: reference overlap", file=sys.stderr)
        for overlaps in (((500e-9, 1e-9), (600e-9, 0.3e-9)), ((500e-9, 0.3e-9), (600e-9, 1e-9))):
            figures = run((0, 0, 0), overlaps=overlaps)
            self.assertAlmostEqual(figures["ref_overlap_ns"], 1.0, delta=0.1)
            self.assertEqual(figures["two_refs_on"], 1)

    def test_current_between_two_pins_through_a_plate(self):
        # refp (2.15 V) drives into the plate at 1.9 V and vcmo (1.65 V) takes it out, pin to pin.
        print("startup_figures: current between reference pins", file=sys.stderr)
        for plate in ("v(xdut.csp)", "v(xdut.csn)"):
            refp = 0 if plate == "v(xdut.csp)" else 2
            figures = run((0, 0, 0), through=((plate, refp, 1, 500e-9, 2e-9, 20e-6),))
            self.assertAlmostEqual(figures["ref_through_ua"], 20.0, delta=0.01)
            self.assertEqual(figures["two_refs_on"], 1)
            figures = run((0, 0, 0), through=((plate, refp, 1, 500e-9, 2e-9, 5e-6),))
            self.assertAlmostEqual(figures["ref_through_ua"], 5.0, delta=0.01)
            self.assertEqual(figures["two_refs_on"], 0)

    def test_current_from_one_side_is_no_through_current(self):
        # refp alone charging the plate is no current between pins.
        figures = run((0, 0, 0), through=(("v(xdut.csp)", 0, 0, 500e-9, 2e-9, 50e-6),))
        self.assertEqual(figures["ref_through_ua"], 0.0)
        self.assertEqual(figures["two_refs_on"], 0)

    def test_overlap_below_one_volt_is_skipped(self):
        print("startup_figures: overlap early in the ramp", file=sys.stderr)
        figures = run((0, 0, 0), overlaps=((10e-9, 5e-9),))
        self.assertEqual(figures["two_refs_on"], 0)
        figures = run((0, 0, 0), overlaps=((40e-9, 5e-9),))
        self.assertAlmostEqual(figures["ref_overlap_ns"], 5.0, delta=0.1)

    def test_unsettled_run_fails(self):
        print("startup_figures: unsettled run", file=sys.stderr)
        with self.assertRaises(BenchError):
            run((20, 0, 0))


class InputTest(unittest.TestCase):
    def test_missing_file_fails(self):
        print("startup_figures: missing file", file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError), redirect_stderr(io.StringIO()):
                startup_figures.figures(folder)

    def test_garbled_file_fails(self):
        print("startup_figures: garbled file", file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "startup_signals.txt")
            write_table(path, signals((0, 0, 0)))
            with open(path) as handle:
                lines = handle.readlines()
            lines[300] = lines[300].replace("e", "x", 1)
            with open(path, "w") as handle:
                handle.writelines(lines)
            with self.assertRaises(BenchError), redirect_stderr(io.StringIO()):
                startup_figures.figures(folder)

    def test_missing_column_fails(self):
        print("startup_figures: missing column", file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            columns = signals((0, 0, 0))
            del columns["v(xdut.enzb)"]
            write_table(os.path.join(folder, "startup_signals.txt"), columns)
            with self.assertRaises(BenchError), redirect_stderr(io.StringIO()):
                startup_figures.figures(folder)


if __name__ == "__main__":
    unittest.main()
