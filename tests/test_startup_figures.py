"""Start-up figures script tests."""
import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import startup_figures  # noqa: E402
from stage_figures import BenchError  # noqa: E402
from test_stage_figures import PERIOD, VDD, VDDD, pulse, write_table  # noqa: E402

STEP = 0.05e-9
RAMP = 100e-9
EDGES = (400e-9, 800e-9)
STOP = 1200e-9


def signals(bad_reads, overlap=False):
    """Ideal residues, but for the first bad_reads[k] reads after the k-th event."""
    time = np.arange(0, STOP, STEP)
    vdd = VDD * np.clip(time / RAMP, 0, 1)
    range_pin = np.where((time > EDGES[0]) & (time < EDGES[1]), 0.0, VDD)
    p1e = pulse(time, 1.2e-9, 12.0e-9)
    next_p1e = pulse(time, 13.7e-9, 12.1e-9)
    cycle = np.floor((time - 1e-9) / PERIOD).astype(int)
    vin = 0.9 * np.sin(2 * np.pi * 1.37e6 * (cycle * PERIOD + 13.2e-9))
    code = (vin > 0.25).astype(int) - (vin < -0.25).astype(int)
    vout = 2 * vin - code * 1.0
    reads = np.arange(0, 60) * PERIOD + 13.7e-9 + 12.1e-9
    starts = (RAMP,) + EDGES
    for start, count in zip(starts, bad_reads):
        after = reads[reads > start][:count]
        for read in after:
            near = np.abs(time - read) < 2e-9
            vout = np.where(near, vout + 0.01, vout)
    enz = np.where(code == 0, 1.0, 0.0) * pulse(time, 13.8e-9, 12.2e-9)
    enp = np.where(code == 1, 1.0, 0.0) * pulse(time, 13.8e-9, 12.2e-9)
    if overlap:
        enp = np.where((time > 500e-9) & (time < 501e-9), VDD, enp)
        enz = np.where((time > 500e-9) & (time < 501e-9), VDD, enz)
    return {
        "time": time, "v(vdd)": vdd, "v(vddd)": np.full_like(time, VDDD), "v(range)": range_pin,
        "v(vinp)": 1.65 + vin / 2, "v(vinn)": 1.65 - vin / 2,
        "v(voutp)": 1.65 + vout / 2, "v(voutn)": 1.65 - vout / 2,
        "v(refp)": np.full_like(time, 2.15), "v(refn)": np.full_like(time, 1.15),
        "v(d1)": np.where(code == 1, VDDD, 0.0), "v(d0)": np.where(code == 0, VDDD, 0.0),
        "v(xdut.p1e)": p1e, "v(xdut.enp)": enp, "v(xdut.enz)": enz,
        "v(xdut.enn)": np.zeros_like(time), "v(xload.p1e)": next_p1e,
    }


def run(bad_reads, overlap=False):
    with tempfile.TemporaryDirectory() as folder:
        write_table(os.path.join(folder, "startup_signals.txt"), signals(bad_reads, overlap))
        with redirect_stderr(io.StringIO()):
            return startup_figures.figures(folder)


class StartupTest(unittest.TestCase):
    def test_known_counts(self):
        print("startup_figures: known counts", file=sys.stderr)
        figures = run((3, 1, 0))
        self.assertEqual(figures["cycles_supply"], 4)
        self.assertEqual(figures["cycles_range_down"], 2)
        self.assertEqual(figures["cycles_range_up"], 1)
        self.assertEqual(figures["cycles"], 4)
        self.assertEqual(figures["two_refs_on"], 0)

    def test_worst_in_both_orders(self):
        self.assertEqual(run((0, 5, 2))["cycles"], 6)
        self.assertEqual(run((2, 0, 5))["cycles"], 6)

    def test_overlap_is_seen(self):
        figures = run((0, 0, 0), overlap=True)
        self.assertAlmostEqual(figures["ref_overlap_ns"], 1.0, delta=0.1)
        self.assertEqual(figures["two_refs_on"], 1)

    def test_unsettled_run_fails(self):
        with self.assertRaises(BenchError):
            run((20, 0, 0))

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError), redirect_stderr(io.StringIO()):
                startup_figures.figures(folder)


if __name__ == "__main__":
    unittest.main()
