#!/usr/bin/env python3
"""Stage figures from the stage testbench's waveforms."""
import argparse
import os
import sys

import numpy as np

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
WARMUP_READS = 2
TAU_MIN_STEP = 0.3
TAU_FLOOR = 50e-6
READ_LEVEL = 0.9
READ_WINDOW = 0.1e-9
THRESHOLD = 0.25
NEAR_THRESHOLD = 0.02
DEVICE_RATING = 3.3
RATING_MARGIN = 0.01
STEADY_TIME = 1e-9


class BenchError(Exception):
    pass


def read_table(path, required=()):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.exists(path):
        raise BenchError(f"missing {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError(f"unreadable {path}: {error}") from error
    if not header or data.size == 0 or data.shape[1] != len(header):
        raise BenchError(f"garbled {path}: {len(header)} names, {data.shape[1] if data.size else 0} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"garbled {path}: values that are not numbers")
    table = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in required if name not in table]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    if np.any(np.diff(table["time"]) < 0):
        raise BenchError(f"garbled {path}: time runs backwards")
    return table


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def at(time, value, instant):
    return float(np.interp(instant, time, value))


def decision(d1, d0, vddd):
    """Stage decision D from the level-down bits: 10 is +1, 01 is 0, 00 is -1."""
    bits = (d1 > vddd / 2, d0 > vddd / 2)
    codes = {(True, False): 1, (False, True): 0, (False, False): -1}
    if bits not in codes:
        raise BenchError(f"invalid code d1 d0 = {int(bits[0])}{int(bits[1])}")
    return codes[bits]


def worst(values):
    """Largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise BenchError("nothing to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def window_mean(time, value, start, stop, points=21):
    """Mean of value between start and stop, from a uniform grid of interpolated points."""
    if start < time[0] or stop > time[-1]:
        raise BenchError(f"window {start * 1e9:.2f} to {stop * 1e9:.2f} ns is outside the run")
    return float(np.mean(np.interp(np.linspace(start, stop, points), time, value)))


def residues(signals, vddd, warmup=WARMUP_READS):
    """Per-cycle residue records, read settled just before the next stage's p1e starts to fall.

    Vin is taken at the source, behind its 50 ohm, so that kickback and sampling errors count.
    Vout is the mean over the 0.1 ns before the load's p1e passes 90 % of the supply on its
    fall, and Vref is read at the pins at that instant.
    """
    time = signals["time"]
    vdd = float(np.median(signals["v(vdd)"]))
    reads = crossings(time, signals["v(xload.p1e)"], READ_LEVEL * vdd, rising=False)
    samples = crossings(time, signals["v(xdut.p1e)"], vdd / 2, rising=False)
    source = signals["v(sigp)"] - signals["v(sign)"]
    output = signals["v(voutp)"] - signals["v(voutn)"]
    common = 0.5 * (signals["v(voutp)"] + signals["v(voutn)"]) - signals["v(vcmo)"]
    records = []
    for read in reads[warmup:]:
        earlier = samples[samples < read]
        if earlier.size == 0:
            raise BenchError(f"no sampling edge before the read at {read * 1e9:.2f} ns")
        sample = earlier[-1]
        vin = at(time, source, sample)
        vref = at(time, signals["v(refp)"] - signals["v(refn)"], read)
        vout = window_mean(time, output, read - READ_WINDOW, read)
        code = decision(at(time, signals["v(d1)"], read), at(time, signals["v(d0)"], read), vddd)
        records.append({"sample": sample, "read": read, "vin": vin, "vref": vref, "vout": vout,
                        "code": code, "error": vout - (2 * vin - code * vref),
                        "common": window_mean(time, common, read - READ_WINDOW, read)})
    if not records:
        raise BenchError("no residue was read")
    return records


def middle_after(starts, ends, instant):
    """Middle of the first window that starts after instant and ends at the next end, or None."""
    start = starts[starts > instant]
    if start.size == 0:
        return None
    end = ends[ends > start[0]]
    if end.size == 0:
        return None
    return 0.5 * (start[0] + end[0])


def held_residues(signals, records):
    """Residue error as the next stage holds it, between its bottom plates opening and its p2d."""
    time = signals["time"]
    half = vddd_or_half(signals)
    opens = crossings(time, signals["v(xload.p1d)"], half, rising=False)
    closes = crossings(time, signals["v(xload.p2d)"], half, rising=True)
    held = (signals["v(xload.csp)"] - signals["v(xload.sump)"]) - (signals["v(xload.csn)"] - signals["v(xload.sumn)"])
    errors = []
    for record in records:
        middle = middle_after(opens, closes, record["read"])
        if middle is None:
            continue
        value = at(time, held, middle)
        errors.append(value - (2 * record["vin"] - record["code"] * record["vref"]))
    if not errors:
        raise BenchError("the next stage never held a residue")
    return errors


def decisions(signals, records):
    """Decisions seen within 20 mV of each threshold, and the latest comparator decision in s."""
    seen = {(1, 0): 0, (1, 1): 0, (-1, 0): 0, (-1, -1): 0}
    for record in records:
        for side in (1, -1):
            if abs(record["vin"] - side * THRESHOLD) <= NEAR_THRESHOLD and (side, record["code"]) in seen:
                seen[(side, record["code"])] += 1
    time = signals["time"]
    half = vddd_or_half(signals)
    clocks = crossings(time, signals["v(xdut.cclk)"], half, rising=True)
    latest = None
    for name in ("v(xdut.qhi)", "v(xdut.qlo)"):
        for edge in crossings(time, signals[name], half, rising=True):
            earlier = clocks[clocks < edge]
            if earlier.size:
                delay = float(edge - earlier[-1])
                latest = delay if latest is None else max(latest, delay)
    return seen, latest


def wrong_way(signals, records):
    """Largest swing in V of the output away from its target after p2e rises."""
    time = signals["time"]
    rises = crossings(time, signals["v(xdut.p2e)"], vddd_or_half(signals), rising=True)
    output = signals["v(voutp)"] - signals["v(voutn)"]
    largest = 0.0
    for record in records:
        start = rises[rises < record["read"]]
        if start.size == 0:
            continue
        window = (time >= start[-1]) & (time <= record["read"])
        begin = at(time, output, start[-1])
        direction = np.sign(record["vout"] - begin)
        if direction == 0 or not np.any(window):
            continue
        largest = max(largest, float(np.max(-direction * (output[window] - begin))))
    return largest


def vddd_or_half(signals):
    """Half of the stage supply, the 50 % level of every phase."""
    return float(np.median(signals["v(vdd)"])) / 2


def held_code_errors(signals, records, vddd):
    """Reads whose d1 d0 changed between the end of p2 and the middle of the next p1."""
    time = signals["time"]
    rises = crossings(time, signals["v(xdut.p1e)"], vddd_or_half(signals), rising=True)
    falls = crossings(time, signals["v(xdut.p1e)"], vddd_or_half(signals), rising=False)
    errors = 0
    for record in records:
        middle = middle_after(rises, falls, record["read"])
        if middle is None:
            continue
        held = decision(at(time, signals["v(d1)"], middle), at(time, signals["v(d0)"], middle), vddd)
        errors += held != record["code"]
    return errors


def settling_tau(signals, records, phase):
    """Largest closed-loop time constant from the error at 20 % and 40 % of the amplify phase."""
    time = signals["time"]
    half = vddd_or_half(signals)
    starts = crossings(time, signals["v(xdut.p2e)"], half, rising=True)
    vout = signals["v(voutp)"] - signals["v(voutn)"]
    taus = []
    previous = None
    for record in records:
        start = starts[starts < record["read"]]
        if start.size == 0 or previous is None:
            previous = record
            continue
        step = record["vout"] - previous["vout"]
        previous = record
        if abs(step) < TAU_MIN_STEP:
            continue
        first, second = start[-1] + 0.2 * phase, start[-1] + 0.4 * phase
        error_first = at(time, vout, first) - record["vout"]
        error_second = at(time, vout, second) - record["vout"]
        if abs(error_second) < TAU_FLOOR or error_first * error_second <= 0:
            continue
        taus.append((second - first) / np.log(abs(error_first) / abs(error_second)))
    if not taus:
        raise BenchError("no step was large and slow enough to fit a time constant")
    return max(taus)


def average(time, value, start, stop):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise BenchError("power window holds no samples")
    return float(np.trapezoid(value[window], time[window]) / (time[window][-1] - time[window][0]))


def p1_output_peak(signals):
    """Largest |differential output| in V from the fall of p2d to the rise of the output reset."""
    time = signals["time"]
    half = vddd_or_half(signals)
    opens = crossings(time, signals["v(xdut.p2d)"], half, rising=False)
    resets = crossings(time, signals["v(xdut.p1r)"], half, rising=True)
    output = np.abs(signals["v(voutp)"] - signals["v(voutn)"])
    peak = None
    for start in opens:
        stop = resets[resets > start]
        if stop.size == 0:
            continue
        window = (time >= start) & (time <= stop[0])
        if np.any(window):
            peak = max(peak or 0.0, float(np.max(output[window])))
    if peak is None:
        raise BenchError("no output reset after an amplify phase")
    return peak


def power(signals, records, vdd, vddd):
    """Stage power in mW, every supply and pin at its own voltage, clock charge included."""
    time = signals["time"]
    start, stop = records[0]["read"], records[-1]["read"]

    def drawn(voltage, current):
        return abs(average(time, -voltage * current, start, stop)) * 1e3

    parts = {
        "power_vdd_mw": drawn(signals["v(vdd)"], signals["i(vvdd)"]),
        "power_vddd_mw": drawn(signals["v(vddd)"], signals["i(vvddd)"]),
        "power_ibias_mw": drawn(signals["v(ibias)"], signals["i(vbsup)"]),
        "power_refp_mw": drawn(signals["v(refp)"], signals["i(vrefp)"]),
        "power_refn_mw": drawn(signals["v(refn)"], signals["i(vrefn)"]),
        "power_vcmo_mw": drawn(signals["v(vcmo)"], signals["i(vvcmo)"]),
        "power_vcmi_mw": drawn(signals["v(vcmi)"], signals["i(vvcmi)"]),
        "power_clocks_mw": drawn(signals["v(p1_src)"], signals["i(vp1)"])
        + drawn(signals["v(p2_src)"], signals["i(vp2)"]) + drawn(signals["v(range_src)"], signals["i(vrange)"]),
    }
    parts["power_mw"] = sum(parts.values())
    return parts


def phase_figures(signals):
    """Phase widths at the pins and the decode's edge order, worst over the run, in ns."""
    time = signals["time"]
    half = vddd_or_half(signals)

    def edges(name, rising):
        return crossings(time, signals[name], half, rising)

    def delays(later, earlier):
        """Each later edge minus the latest earlier edge before it."""
        out = [edge - earlier[earlier < edge][-1] for edge in later if np.any(earlier < edge)]
        if not out:
            raise BenchError("an edge pair was never seen")
        return min(out)

    p1_rise, p1_fall = edges("v(p1)", True), edges("v(p1)", False)
    p2_rise, p2_fall = edges("v(p2)", True), edges("v(p2)", False)
    figures = {
        "p1_width_ns": delays(p1_fall, p1_rise),
        "p2_width_ns": delays(p2_fall, p2_rise),
        "gap12_ns": delays(p2_rise, p1_fall),
        "gap21_ns": delays(p1_rise, p2_fall),
        "p1d_after_p1e_ns": delays(edges("v(xdut.p1d)", False), edges("v(xdut.p1e)", False)),
        "p2e_after_p1d_ns": delays(edges("v(xdut.p2e)", True), edges("v(xdut.p1d)", False)),
        "p2d_after_p1d_ns": delays(edges("v(xdut.p2d)", True), edges("v(xdut.p1d)", False)),
        "p2d_after_p2e_ns": delays(edges("v(xdut.p2d)", False), edges("v(xdut.p2e)", False)),
        "p2d_after_next_p1e_ns": delays(edges("v(xdut.p2d)", False), edges("v(xload.p1e)", False)),
        "p1e_after_p2d_ns": delays(edges("v(xdut.p1e)", True), edges("v(xdut.p2d)", False)),
        "p1d_after_p2d_ns": delays(edges("v(xdut.p1d)", True), edges("v(xdut.p2d)", False)),
        "reset_after_p2d_ns": delays(edges("v(xdut.p1r)", True), edges("v(xdut.p2d)", False)),
        "p2e_after_reset_ns": delays(edges("v(xdut.p2e)", True), edges("v(xdut.p1r)", False)),
    }
    return {name: value * 1e9 for name, value in figures.items()}


def reference_overlap(signals):
    """Time in ns during which two reference enables were above half supply together."""
    time = signals["time"]
    half = vddd_or_half(signals)
    high = sum((signals[name] > half).astype(int) for name in ("v(xdut.enp)", "v(xdut.enz)", "v(xdut.enn)"))
    both = (high[:-1] > 1) | (high[1:] > 1)
    return float(np.sum(np.diff(time)[both]) * 1e9)


def join_lines(path):
    if not os.path.exists(path):
        raise BenchError(f"missing {path}")
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line.strip().lower())
    return lines


def devices(netlist_paths, top):
    """Flattened (name, drain, gate, source) of every MOSFET below the instance top."""
    subcircuits, instances, current = {}, [], None
    for path in netlist_paths:
        for line in join_lines(path):
            words = line.split()
            if words[0] == ".subckt":
                current = words[1]
                subcircuits[current] = ([w for w in words[2:] if "=" not in w], [])
            elif words[0] == ".ends":
                current = None
            elif current is not None:
                subcircuits[current][1].append(words)
            elif words[0].startswith("x"):
                instances.append(words)
    found = []

    def expand(words, scope, nets):
        cell = next(w for w in reversed(words) if "=" not in w)
        pins = words[1:words.index(cell)]
        path = f"{scope}.{words[0]}" if scope else words[0]

        def net(name):
            if name == "0" or name in nets:
                return nets.get(name, name)
            return f"{scope}.{name}" if scope else name

        if cell in MOS_MODELS:
            found.append((path, net(pins[0]), net(pins[1]), net(pins[2])))
        elif cell in subcircuits:
            ports, body = subcircuits[cell]
            if len(ports) != len(pins):
                raise BenchError(f"{path}: {len(pins)} pins on {cell} of {len(ports)}")
            inner = {port: net(pin) for port, pin in zip(ports, pins)}
            for child in body:
                if child[0].startswith("x"):
                    expand(child, path, inner)

    for words in instances:
        if words[0] == top:
            expand(words, "", {})
    if not found:
        raise BenchError(f"no MOSFET found below {top}")
    return found


def steady(time, value, span=STEADY_TIME):
    """Largest level that value holds for a whole span, so edge overshoot does not count."""
    step = float(np.median(np.diff(time)))
    width = max(1, int(round(span / step)))
    if value.size < width:
        raise BenchError("node dump is shorter than the steady-state span")
    windows = np.lib.stride_tricks.sliding_window_view(value, width)
    return float(np.max(np.min(windows, axis=1)))


def device_voltages(nodes, mosfets):
    """Largest |VDS| and gate-to-diffusion |VGS| over the run, with the devices that set them,
    and the devices whose steady-state voltages exceed the rating."""
    def voltage(net):
        if net == "0":
            return np.zeros_like(nodes["time"])
        for name in (net, f"v({net})"):
            if name in nodes:
                return nodes[name]
        raise BenchError(f"node {net} is not in the node dump")

    vds = (0.0, "")
    vgs = (0.0, "")
    over = []
    for name, drain, gate, source in mosfets:
        vd, vg, vs = voltage(drain), voltage(gate), voltage(source)
        drain_source = float(np.max(np.abs(vd - vs)))
        gate_diffusion = float(max(np.max(np.abs(vg - vs)), np.max(np.abs(vg - vd))))
        vds = max(vds, (drain_source, name))
        vgs = max(vgs, (gate_diffusion, name))
        time = nodes["time"]
        held_vds = steady(time, np.abs(vd - vs))
        held_vgs = max(steady(time, np.abs(vg - vs)), steady(time, np.abs(vg - vd)))
        # A gate left a few mV above the rail by an edge is no steady overvoltage.
        if max(held_vds, held_vgs) > DEVICE_RATING + RATING_MARGIN:
            over.append((name, held_vds, held_vgs))
    return vds, vgs, over


SIGNALS = ("time", "v(vdd)", "v(vddd)", "v(p1)", "v(p2)", "v(sigp)", "v(sign)", "v(voutp)", "v(voutn)",
           "v(refp)", "v(refn)", "v(vcmo)", "v(d1)", "v(d0)", "v(xdut.p1e)", "v(xdut.p2e)",
           "v(xload.p1e)", "v(xload.p1d)", "v(xload.p2d)", "v(xload.csp)", "v(xload.csn)",
           "v(xload.sump)", "v(xload.sumn)")
FULL_SIGNALS = SIGNALS + (
    "v(xdut.p1d)", "v(xdut.p2d)", "v(xdut.p1r)", "v(xdut.enp)", "v(xdut.enz)", "v(xdut.enn)",
    "v(xdut.cclk)", "v(xdut.qhi)", "v(xdut.qlo)", "v(vcmi)", "v(ibias)", "v(p1_src)", "v(p2_src)",
    "v(range_src)", "i(vvdd)", "i(vvddd)", "i(vbsup)", "i(vrefp)", "i(vrefn)", "i(vvcmo)",
    "i(vvcmi)", "i(vp1)", "i(vp2)", "i(vrange)")


def figures(folder, residue_only=False):
    """Every figure of one stage run in print order, or the residue figures alone."""
    print(f"stage_figures: reading {folder}", file=sys.stderr)
    signals = read_table(os.path.join(folder, "stage_signals.txt"), SIGNALS if residue_only else FULL_SIGNALS)
    vdd = float(np.median(signals["v(vdd)"]))
    vddd = float(np.median(signals["v(vddd)"]))
    out = {}
    if not residue_only:
        out.update(phase_figures(signals))
    records = residues(signals, vddd)
    for index, record in enumerate(records):
        print(f"stage_figures: read {index} at {record['read'] * 1e9:8.2f} ns vin {record['vin']:+.4f} V "
              f"D {record['code']:+d} vout {record['vout']:+.4f} V error {record['error'] * 1e3:+.3f} mV "
              f"cm {record['common'] * 1e3:+.1f} mV", file=sys.stderr)
    out["residue_err_mv"] = abs(worst([record["error"] for record in records])) * 1e3
    out["residue_lin_mv"] = linearity(records) * 1e3
    out["residue_held_mv"] = abs(worst(held_residues(signals, records))) * 1e3
    out["out_cm_err_mv"] = abs(worst([record["common"] for record in records])) * 1e3
    out["codes_read"] = len(records)
    out["held_code_errors"] = held_code_errors(signals, records, vddd)
    if residue_only:
        return out
    seen, latest = decisions(signals, records)
    for (side, code), count in seen.items():
        print(f"stage_figures: threshold {side * THRESHOLD:+.2f} V, D {code:+d} seen {count} times",
              file=sys.stderr)
    out["decisions_missing"] = sum(count == 0 for count in seen.values())
    if latest is not None:
        out["latest_decision_ns"] = latest * 1e9
    out["wrong_way_v"] = wrong_way(signals, records)
    out["p1_output_peak_v"] = p1_output_peak(signals)
    out["tau_ns"] = settling_tau(signals, records, out["p2_width_ns"] * 1e-9) * 1e9
    out["ref_overlap_ns"] = reference_overlap(signals)
    out.update(power(signals, records, vdd, vddd))
    nodes = read_table(os.path.join(folder, "stage_nodes.txt"))
    mosfets = devices([os.path.join(folder, "run.sp"), os.path.join(folder, "cells.spice")], "xdut")
    (vds, vds_device), (vgs, vgs_device), over = device_voltages(nodes, mosfets)
    print(f"stage_figures: {len(mosfets)} devices, largest VDS on {vds_device}, VGS on {vgs_device}",
          file=sys.stderr)
    for name, drain_source, gate_diffusion in over:
        print(f"stage_figures: steady above {DEVICE_RATING} V: {name} VDS {drain_source:.3f} V "
              f"VGS {gate_diffusion:.3f} V", file=sys.stderr)
    out["vds_max_v"] = vds
    out["vgs_max_v"] = vgs
    out["devices_above_rating"] = len(over)
    return out


def linearity(records):
    """Worst error of the D = +-1 reads after the error of the zero-input read is taken away."""
    zero = [record["error"] for record in records if record["code"] == 0 and abs(record["vin"]) < 1e-3]
    if not zero:
        raise BenchError("no zero-input read with D = 0")
    outer = [record["error"] - zero[-1] for record in records if record["code"] != 0]
    if not outer:
        raise BenchError("no read with D = +1 or -1")
    return abs(worst(outer))


def report(tool, compute):
    """Print the figures of the run folder as name = value, or the reason they are missing."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        results = compute(folder)
    except BenchError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(arguments=()):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--residue-only", action="store_true",
                        help="print the residue figures alone, for runs without a node dump")
    options = parser.parse_args(arguments)
    return report("stage_figures", lambda folder: figures(folder, options.residue_only))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
