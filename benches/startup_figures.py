#!/usr/bin/env python3
"""Start-up figures from the start-up testbench's waveforms."""
import argparse
import os
import sys

import numpy as np

from stage_figures import READ_LEVEL, READ_WINDOW, BenchError, at, crossings, decision, read_table, report, window_mean

LIMIT = 2.0 / 512
RUN_MIN = 4
VDD_ON = 1.0
THROUGH_LIMIT = 10e-6

# reference switches of each bottom plate: pin, switch devices
PLATES = {
    "v(xdut.csp)": (("v(refp)", ("@n.xdut.xsampler.xmrpp.nsg13_hv_pmos[ids]",)),
                    ("v(vcmo)", ("@n.xdut.xsampler.xmrzpn.nsg13_hv_nmos[ids]", "@n.xdut.xsampler.xmrzpp.nsg13_hv_pmos[ids]")),
                    ("v(refn)", ("@n.xdut.xsampler.xmrnp.nsg13_hv_nmos[ids]",))),
    "v(xdut.csn)": (("v(refn)", ("@n.xdut.xsampler.xmrpn.nsg13_hv_nmos[ids]",)),
                    ("v(vcmo)", ("@n.xdut.xsampler.xmrznn.nsg13_hv_nmos[ids]", "@n.xdut.xsampler.xmrznp.nsg13_hv_pmos[ids]")),
                    ("v(refp)", ("@n.xdut.xsampler.xmrnn.nsg13_hv_pmos[ids]",))),
}
PATHS = (("v(xdut.enp)", "v(xdut.enpb)"), ("v(xdut.enz)", "v(xdut.enzb)"), ("v(xdut.enn)", "v(xdut.ennb)"))
SIGNALS = ("time", "v(vdd)", "v(vddd)", "v(range)", "v(sigp)", "v(sign)", "v(voutp)", "v(voutn)",
           "v(refp)", "v(refn)", "v(vcmo)", "v(d1)", "v(d0)", "v(xdut.p1e)", "v(xload.p1e)",
           "v(xdut.vcmfb_ref)") + sum(PATHS, ())
SWITCH_SIGNALS = tuple(PLATES) + tuple(device for paths in PLATES.values() for _, devices in paths for device in devices)


def events(signals):
    """End of the supply ramp and every range edge after it, in time order."""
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
    """Residue error of every settled read before the load's p1e falls; an invalid code reads as infinite."""
    time = signals["time"]
    final = signals["v(vdd)"][-1]
    vddd = signals["v(vddd)"][-1]
    falls = crossings(time, signals["v(xload.p1e)"], READ_LEVEL * final, rising=False)
    samples = crossings(time, signals["v(xdut.p1e)"], final / 2, rising=False)
    source = signals["v(sigp)"] - signals["v(sign)"]
    output = signals["v(voutp)"] - signals["v(voutn)"]
    out = []
    for read in falls:
        earlier = samples[samples < read]
        if earlier.size == 0 or read - READ_WINDOW < time[0]:
            continue
        vin = at(time, source, earlier[-1])
        vref = at(time, signals["v(refp)"] - signals["v(refn)"], read)
        vout = window_mean(time, output, read - READ_WINDOW, read)
        try:
            code = decision(at(time, signals["v(d1)"], read), at(time, signals["v(d0)"], read), vddd)
            error = vout - (2 * vin - code * vref)
        except BenchError:
            code, error = None, np.inf
        out.append((float(read), float(error)))
        shown = "invalid" if code is None else f"{code:+d}"
        print(f"startup_figures: read at {read * 1e9:8.2f} ns vin {vin:+.4f} V D {shown} "
              f"vout {vout:+.4f} V error {error * 1e3:+.3f} mV", file=sys.stderr)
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
    """Longest time in ns with two reference paths conducting, and the time it starts."""
    time, vdd = signals["time"], signals["v(vdd)"]
    half = vdd / 2

    # A path conducts while its nmos enable is above half supply or its pmos enable below it.
    # Below VDD_ON no switch can conduct, as the hv thresholds are near 0.8 V, and the enables
    # are still undefined, so that part of the ramp is skipped.
    on = sum(((signals[high] > half) | (signals[low] < half)).astype(int) for high, low in PATHS)
    on = np.where(vdd > VDD_ON, on, 0)
    both = (on[:-1] > 1) | (on[1:] > 1)

    # longest run of steps
    longest, start, run, run_start = 0.0, None, 0.0, None
    for index, step in enumerate(np.diff(time)):
        if both[index]:
            if run == 0.0:
                run_start = time[index]
            run += step
            if run > longest:
                longest, start = run, run_start
        else:
            run = 0.0
    return float(longest * 1e9), start


def through_current(signals):
    """Largest current in A that flows between two reference pins through one plate's switches.

    The kit's ids is a magnitude, so each path's current takes the sign of its pin against the plate.
    """
    vdd = signals["v(vdd)"]
    largest = 0.0
    for plate, paths in PLATES.items():
        into = []
        for pin, devices in paths:
            direction = np.sign(signals[pin] - signals[plate])
            into.append(direction * sum(np.abs(signals[device]) for device in devices))
        into = np.array(into)
        through = np.minimum(np.sum(np.clip(into, 0, None), axis=0), np.sum(np.clip(-into, 0, None), axis=0))
        through = np.where(vdd > VDD_ON, through, 0.0)
        largest = max(largest, float(np.max(through)))
    return largest


def figures(folder, edges_only=False):
    """Reads to settle after the supply ramp, or after each RANGE edge alone."""
    print(f"startup_figures: reading {folder}", file=sys.stderr)
    signals = read_table(os.path.join(folder, "startup_signals.txt"), SIGNALS if edges_only else SIGNALS + SWITCH_SIGNALS)
    marks = events(signals)
    records = reads(signals)
    out = {}
    stops = [mark[1] for mark in marks[1:]] + [signals["time"][-1]]
    for (name, start), stop in zip(marks, stops):
        if edges_only and name == "supply":
            continue
        count = settle_count(records, start, stop)
        print(f"startup_figures: {name} at {start * 1e9:.1f} ns settles on read {count}", file=sys.stderr)
        out[f"cycles_{name}"] = count
    if not out:
        raise BenchError("no range edge after the supply ramp" if edges_only else "no supply ramp")
    out["cycles"] = max(out.values())
    time = signals["time"]
    common = 0.5 * (signals["v(voutp)"] + signals["v(voutn)"]) - signals["v(vcmo)"]
    last = records[-1][0]
    out["out_cm_err_mv"] = abs(window_mean(time, common, last - READ_WINDOW, last)) * 1e3
    out["vcmfb_ref_v"] = float(signals["v(xdut.vcmfb_ref)"][-1])
    longest, start = overlap(signals)
    if start is not None:
        print(f"startup_figures: longest reference overlap starts at {start * 1e9:.2f} ns", file=sys.stderr)
    out["ref_overlap_ns"] = longest
    if edges_only:
        out["two_refs_on"] = int(longest > 0)
        return out
    through = through_current(signals)
    out["ref_through_ua"] = through * 1e6
    out["two_refs_on"] = int(longest > 0 or through > THROUGH_LIMIT)
    return out


def main(arguments=()):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--edges-only", action="store_true",
                        help="count from each RANGE edge alone, for the range step bench")
    options = parser.parse_args(arguments)
    return report("startup_figures", lambda folder: figures(folder, options.edges_only))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
