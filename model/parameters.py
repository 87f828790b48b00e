#!/usr/bin/env python3
"""Oropipe model parameters"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from stage_figures import crossings  # noqa: E402

GAIN_SWING = np.round(np.linspace(-1.2, 1.2, 25), 3)
SLEW_LEVELS = (0.2, 0.6)
SETTLE_LEVELS = (0.1, 0.01)
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class ParameterError(Exception):
    pass


def log_values(path, names):
    """The last value printed under each name in an ngspice log, every name required."""
    if not os.path.exists(path):
        raise ParameterError(f"missing {path}")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise ParameterError(f"{path}: unreadable value in '{line.strip()}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ParameterError(f"{path} lacks {', '.join(missing)}")
    values = {name: found[name] for name in names}
    bad = [name for name, value in values.items() if not np.isfinite(value)]
    if bad:
        raise ParameterError(f"{path}: {', '.join(bad)} not finite")
    return values


def columns(path, count):
    """Numeric columns of a wrdata file with a header line."""
    if not os.path.exists(path):
        raise ParameterError(f"missing {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ParameterError(f"unreadable {path}: {error}") from None
    if data.shape[0] < 3 or data.shape[1] < count or not np.all(np.isfinite(data)):
        raise ParameterError(f"garbled {path}: {data.shape[0]} rows of {data.shape[1] if data.size else 0} columns")
    return [data[:, index] for index in range(count)]


def gain_curve(folder):
    """Input and output of the open-loop sweep.

    The first point is dropped, because a DC sweep starts from the nodesets and at the low
    range its first point sat 0.9 V off the curve.
    """
    sweep, vout, _ = columns(os.path.join(folder, "model_gain_curve.txt"), 3)
    return sweep[1:], vout[1:]


def gain_over_swing(vin, vout, levels=GAIN_SWING):
    """Large-signal gain in dB at each output level, from the output at zero in to that level.

    The settled residue error is the input that holds the output at its level, so the gain that
    sets it is the chord from the zero-output point, not the slope there.
    """
    vin, vout = np.asarray(vin), np.asarray(vout)
    if np.any(np.diff(vin) <= 0) or np.any(np.diff(vout) <= 0):
        raise ParameterError("transfer curve is not monotonic")
    if vout[0] > levels[0] or vout[-1] < levels[-1]:
        raise ParameterError(f"transfer curve spans {vout[0]:.3f} to {vout[-1]:.3f} V, "
                             f"short of {levels[0]:.2f} to {levels[-1]:.2f} V")
    zero = np.interp(0.0, vout, vin)
    chord = np.empty(len(levels))
    for index, level in enumerate(levels):
        if level == 0:
            slope = np.gradient(vout, vin)
            chord[index] = np.interp(0.0, vout, slope)
        else:
            chord[index] = level / (np.interp(level, vout, vin) - zero)
    if np.any(chord <= 0):
        raise ParameterError("gain is not positive over the swing")
    return np.asarray(levels), 20 * np.log10(chord)


def incremental_gain(vin, vout):
    """Slope of the transfer curve in dB at each output level."""
    slope = np.gradient(vout, vin)
    if np.any(slope <= 0):
        raise ParameterError("transfer curve is not monotonic")
    return vout, 20 * np.log10(slope)


def step_response(time, vout, start):
    """Slew rate in V/us and the settling time constant in ns of a step that begins at start."""
    after = time >= start
    if np.count_nonzero(after) < 10 or time[-1] - start < 5e-9:
        raise ParameterError("step response is too short")
    time, vout = time[after], vout[after]
    final = vout[-1]
    step = final - vout[0]
    if abs(step) < 0.1:
        raise ParameterError(f"step of {step:.3f} V is too small")

    # slew between two levels of the way to the final value
    # The reference switches kick the output the wrong way first, faster than the OTA can slew,
    # so the steepest slope would measure that kick and not the slew.
    progress = (vout - vout[0]) / step
    below = np.nonzero(progress < SLEW_LEVELS[0])[0]
    if below.size == 0 or below[-1] + 1 >= progress.size:
        raise ParameterError("step never leaves its start")
    first = below[-1] + 1
    above = np.nonzero(progress[first:] >= SLEW_LEVELS[1])[0]
    if above.size == 0:
        raise ParameterError("step never reaches its slew range")
    times = [np.interp(level, progress[index - 1:index + 1], time[index - 1:index + 1])
             for level, index in ((SLEW_LEVELS[0], first), (SLEW_LEVELS[1], first + above[0]))]
    slew = abs(step) * (SLEW_LEVELS[1] - SLEW_LEVELS[0]) / (times[1] - times[0]) * 1e-6

    # time constant from two levels of the remaining error
    error = np.abs(vout - final) / abs(step)
    times = []
    for threshold in SETTLE_LEVELS:
        above = np.nonzero(error > threshold)[0]
        if above.size == 0 or above[-1] + 1 >= error.size:
            raise ParameterError(f"error never falls below {threshold:g} of the step")
        last = above[-1]
        fraction = (error[last] - threshold) / (error[last] - error[last + 1])
        times.append(time[last] + fraction * (time[last + 1] - time[last]))
    tau = (times[1] - times[0]) / np.log(SETTLE_LEVELS[0] / SETTLE_LEVELS[1])
    if tau <= 0:
        raise ParameterError("error does not decay")
    return slew, float(tau) * 1e9, float(final)


def amplify_time(signals, reads):
    """Time in ns from the rise of the amplify phase p2e to each read, the shortest."""
    time = signals["time"]
    half = float(np.median(signals["v(vdd)"])) / 2
    rises = crossings(time, signals["v(xdut.p2e)"], half, rising=True)
    spans = []
    for read in reads:
        earlier = rises[rises < read]
        if earlier.size:
            spans.append(read - earlier[-1])
    if not spans:
        raise ParameterError("no amplify phase before a read")
    return float(min(spans)) * 1e9


def extract(folder, reads, signals):
    """Every model parameter from the block runs in folder, and the stage's amplify time."""
    sweep, vout = gain_curve(folder)
    levels, gains = gain_over_swing(sweep, vout)
    time, step = columns(os.path.join(folder, "model_step.txt"), 2)
    amplifier = log_values(os.path.join(folder, "amplifier.log"), ["beta", "cf_eff_ff", "tstep"])
    slew, tau, _ = step_response(time, step, amplifier["tstep"])
    capacitors = log_values(os.path.join(folder, "caparray.log"),
                            ["cs_p_ff", "cs_n_ff", "cs_diff_ff", "cf_p_ff", "cf_n_ff", "cf_diff_ff"])
    comparators = log_values(os.path.join(folder, "comparator.log"), ["thr_hi_err_mv", "thr_lo_err_mv"])
    noise = log_values(os.path.join(folder, "noise.log"), ["noise_sampling_uv", "noise_amplify_uv"])
    return {
        "gain_swing_v": [float(value) for value in levels],
        "gain_swing_db": [float(value) for value in gains],
        "beta": amplifier["beta"],
        "cs_over_cf": capacitors["cs_diff_ff"] / capacitors["cf_diff_ff"],
        "cs_over_cf_p": capacitors["cs_p_ff"] / capacitors["cf_p_ff"],
        "cs_over_cf_n": capacitors["cs_n_ff"] / capacitors["cf_n_ff"],
        "cf_sample_over_amplify": capacitors["cf_diff_ff"] / amplifier["cf_eff_ff"],
        "offset_hi_mv": comparators["thr_hi_err_mv"],
        "offset_lo_mv": comparators["thr_lo_err_mv"],
        "slew_v_per_us": slew,
        "tau_ns": tau,
        "amplify_ns": amplify_time(signals, reads),
        "ktc_uv": noise["noise_sampling_uv"],
        "noise_amplify_uv": noise["noise_amplify_uv"],
    }
