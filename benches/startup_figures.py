#!/usr/bin/env python3
"""Start-up figures from the start-up testbench's waveforms."""
import os
import sys

import numpy as np

from stage_figures import BenchError, at, crossings, decision, read_table

LIMIT = 2.0 / 512
RUN_MIN = 4
SIGNALS = ("time", "v(vdd)", "v(vddd)", "v(range)", "v(vinp)", "v(vinn)", "v(voutp)", "v(voutn)",
           "v(refp)", "v(refn)", "v(d1)", "v(d0)", "v(xdut.p1e)", "v(xdut.enp)", "v(xdut.enz)",
           "v(xdut.enn)", "v(xload.p1e)")


def events(signals):
    """End of the supply ramp and every range edge, in time order."""
    time, vdd = signals["time"], signals["v(vdd)"]
    final = vdd[-1]
    ramp_end = time[np.nonzero(vdd >= 0.999 * final)[0][0]]
    found = [("supply", float(ramp_end))]
    level = final / 2
    for rising, name in ((True, "range_up"), (False, "range_down")):
        for edge in crossings(time, signals["v(range)"], level, rising):
            if edge > ramp_end:
                found.append((name, float(edge)))
    return sorted(found, key=lambda item: item[1])


def reads(signals):
    """Residue error of every read at the load's p1e fall; an invalid code reads as infinite."""
    time = signals["time"]
    final = signals["v(vdd)"][-1]
    vddd = signals["v(vddd)"][-1]
    falls = crossings(time, signals["v(xload.p1e)"], final / 2, rising=False)
    samples = crossings(time, signals["v(xdut.p1e)"], final / 2, rising=False)
    out = []
    for read in falls:
        earlier = samples[samples < read]
        if earlier.size == 0:
            continue
        vin = at(time, signals["v(vinp)"] - signals["v(vinn)"], earlier[-1])
        vref = at(time, signals["v(refp)"] - signals["v(refn)"], read)
        vout = at(time, signals["v(voutp)"] - signals["v(voutn)"], read)
        try:
            code = decision(at(time, signals["v(d1)"], read), at(time, signals["v(d0)"], read), vddd)
            error = vout - (2 * vin - code * vref)
        except BenchError:
            error = np.inf
        out.append((float(read), float(error)))
    return out


def settle_count(records, start, stop):
    """Reads after start up to the first of a run within the limit that lasts until stop."""
    window = [error for read, error in records if start < read < stop]
    if len(window) < RUN_MIN:
        raise BenchError(f"only {len(window)} reads between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    bad = [index for index, error in enumerate(window) if not abs(error) <= LIMIT]
    first = bad[-1] + 1 if bad else 0
    if len(window) - first < RUN_MIN:
        raise BenchError(f"residue not settled {len(window)} reads after {start * 1e9:.1f} ns")
    return first + 1


def overlap(signals):
    """Time in ns with two reference enables above half of the supply as it stands."""
    time, half = signals["time"], signals["v(vdd)"] / 2
    high = sum((signals[name] > half).astype(int) for name in ("v(xdut.enp)", "v(xdut.enz)", "v(xdut.enn)"))
    both = (high[:-1] > 1) | (high[1:] > 1)
    return float(np.sum(np.diff(time)[both]) * 1e9)


def figures(folder):
    print(f"startup_figures: reading {folder}", file=sys.stderr)
    signals = read_table(os.path.join(folder, "startup_signals.txt"), SIGNALS)
    marks = events(signals)
    if len(marks) != 3:
        raise BenchError(f"expected the ramp and two range edges, found {len(marks)} events")
    records = reads(signals)
    out = {}
    stops = [mark[1] for mark in marks[1:]] + [signals["time"][-1]]
    for (name, start), stop in zip(marks, stops):
        count = settle_count(records, start, stop)
        print(f"startup_figures: {name} at {start * 1e9:.1f} ns settles on read {count}", file=sys.stderr)
        out[f"cycles_{name}"] = count
    out["cycles"] = max(out.values())
    out["ref_overlap_ns"] = overlap(signals)
    out["two_refs_on"] = int(out["ref_overlap_ns"] > 0)
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        results = figures(folder)
    except BenchError as error:
        print(f"startup_figures: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
