#!/usr/bin/env python3
"""Oropipe stage model"""
import argparse
import json
import math
import os
import sys

import numpy as np
from scipy import optimize

VREF = 1.0
FULL_SCALE = 2.0
LSB = FULL_SCALE / 256
BACKEND_BITS = 7

# every parameter the model needs, with its unit
PARAMETERS = {
    "gain_swing_v": "V",
    "gain_swing_db": "dB",
    "beta": "",
    "cs_over_cf": "",
    "cs_over_cf_p": "",
    "cs_over_cf_n": "",
    "cf_sample_over_amplify": "",
    "offset_hi_mv": "mV",
    "offset_lo_mv": "mV",
    "slew_v_per_us": "V/us",
    "tau_ns": "ns",
    "amplify_ns": "ns",
    "ktc_uv": "uV",
    "noise_amplify_uv": "uV",
}


class ModelError(Exception):
    pass


def ideal_parameters(amplify_ns=11.0):
    """A stage with infinite gain, exact capacitors and no offset, slew limit or noise."""
    return {
        "gain_swing_v": [-1.0, 0.0, 1.0],
        "gain_swing_db": [400.0, 400.0, 400.0],
        "beta": 0.5,
        "cs_over_cf": 1.0,
        "cs_over_cf_p": 1.0,
        "cs_over_cf_n": 1.0,
        "cf_sample_over_amplify": 1.0,
        "offset_hi_mv": 0.0,
        "offset_lo_mv": 0.0,
        "slew_v_per_us": 1e12,
        "tau_ns": 1e-9,
        "amplify_ns": amplify_ns,
        "ktc_uv": 0.0,
        "noise_amplify_uv": 0.0,
    }


def check_parameters(parameters, source="parameters"):
    """Every parameter present, numeric and in its physical range."""
    if not isinstance(parameters, dict):
        raise ModelError(f"{source}: not a table of parameters")
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"{source}: missing {', '.join(missing)}")
    for name in PARAMETERS:
        values = np.atleast_1d(np.asarray(parameters[name], dtype=object))
        try:
            values = values.astype(float)
        except (TypeError, ValueError):
            raise ModelError(f"{source}: {name} is not a number") from None
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise ModelError(f"{source}: {name} is not a finite number")
    swing = np.asarray(parameters["gain_swing_v"], dtype=float)
    gains = np.asarray(parameters["gain_swing_db"], dtype=float)
    if swing.ndim != 1 or swing.shape != gains.shape or swing.size < 2:
        raise ModelError(f"{source}: gain over the swing needs two or more matching points")
    if np.any(np.diff(swing) <= 0):
        raise ModelError(f"{source}: gain_swing_v must rise")
    if not 0 < parameters["beta"] < 1:
        raise ModelError(f"{source}: beta {parameters['beta']} is outside 0 to 1")
    for name in ("cs_over_cf", "cf_sample_over_amplify", "slew_v_per_us", "tau_ns", "amplify_ns"):
        if parameters[name] <= 0:
            raise ModelError(f"{source}: {name} must be positive")
    for name in ("ktc_uv", "noise_amplify_uv"):
        if parameters[name] < 0:
            raise ModelError(f"{source}: {name} must not be negative")
    return parameters


def load_parameters(path):
    """The parameter file, checked, with a clear error for a missing, garbled or short file."""
    if not os.path.exists(path):
        raise ModelError(f"missing parameter file {path}")
    with open(path) as handle:
        text = handle.read()
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"garbled parameter file {path}: {error}") from None
    return check_parameters(parameters, path)


def save_parameters(parameters, path, generator):
    check_parameters(parameters, path)
    table = {"generated_by": generator}
    table.update({name: parameters[name] for name in PARAMETERS})
    with open(path, "w") as handle:
        json.dump(table, handle, indent=1)
        handle.write("\n")


def decision(vin, vref, parameters):
    """Stage code D from the two comparators, each with its own threshold offset."""
    upper = vref / 4 + parameters["offset_hi_mv"] * 1e-3
    lower = -vref / 4 + parameters["offset_lo_mv"] * 1e-3
    return np.where(vin > upper, 1, np.where(vin < lower, -1, 0))


def gain(vout, parameters):
    """Open-loop gain at the output level, linear between the swept points, held at the ends."""
    gain_db = np.interp(vout, parameters["gain_swing_v"], parameters["gain_swing_db"])
    return 10 ** (np.asarray(gain_db) / 20)


def static_residue(vin, code, vref, parameters):
    """Settled residue with the gain taken at the residue's own level.

    The charge is sampled on the array's Cf and returned on the effective Cf of the amplify
    phase, which also counts the coupling from the outputs to the summing nodes.
    """
    ratio = parameters["cs_over_cf"]
    beta = parameters["beta"]
    ideal = ((1 + ratio) * vin - ratio * code * vref) * parameters["cf_sample_over_amplify"]

    # solve for the level at which the gain is read
    def closed_loop(vout):
        return ideal / (1 + 1 / (gain(vout, parameters) * beta))

    return float(optimize.fixed_point(closed_loop, ideal, method="iteration", xtol=1e-12, maxiter=500))


def settled(final, parameters):
    """Output at the end of the amplify phase from a reset at zero, slewing and then one pole."""
    tau = parameters["tau_ns"] * 1e-9
    slew = parameters["slew_v_per_us"] * 1e6
    time = parameters["amplify_ns"] * 1e-9
    step = abs(final)
    linear = slew * tau
    if step <= linear:
        error = step * math.exp(-time / tau)
    else:
        slewing = (step - linear) / slew
        if slewing >= time:
            return math.copysign(slew * time, final)
        error = linear * math.exp(-(time - slewing) / tau)
    return math.copysign(step - error, final)


def residue(vin, parameters, vref=VREF, code=None, rng=None):
    """Residue and code of one sample, with seeded noise when rng is given."""
    if code is None:
        code = int(decision(vin, vref, parameters))
    sampled = vin
    output_noise = 0.0
    if rng is not None:
        sampled = vin + rng.normal(0.0, parameters["ktc_uv"] * 1e-6)
        output_noise = rng.normal(0.0, parameters["noise_amplify_uv"] * 1e-6) * (1 + parameters["cs_over_cf"])
    vout = settled(static_residue(sampled, code, vref, parameters), parameters) + output_noise
    return vout, code


def backend(vout, vref=VREF):
    """Ideal 7-bit quantisation of the residue over -Vref to +Vref."""
    levels = 2 ** BACKEND_BITS
    return int(np.clip(np.floor((vout + vref) / (2 * vref) * levels), 0, levels - 1))


def bits(code):
    """Stage code D as d1 d0: +1 is 10, 0 is 01, -1 is 00."""
    return {1: (1, 0), 0: (0, 1), -1: (0, 0)}[int(code)]


def corrected(d1, d0, back):
    """Output code 64 d + b, saturated to 0 to 255."""
    return int(min(max(64 * (2 * d1 + d0) + back, 0), 255))


def convert(vin, parameters, vref=VREF, rng=None):
    """Output code of the stage with an ideal back end and the correction."""
    vout, code = residue(vin, parameters, vref, rng=rng)
    d1, d0 = bits(code)
    return corrected(d1, d0, backend(vout, vref))


def sine_sndr(parameters, seed=1, samples=4096, cycles=67, amplitude_dbfs=-0.5):
    """SNDR of a coherent sine through the stage and back end, with its spectrum in dBFS."""
    rng = np.random.default_rng(seed)
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    amplitude = FULL_SCALE / 2 * 10 ** (amplitude_dbfs / 20)
    inputs = amplitude * np.sin(phase)
    codes = np.array([convert(vin, parameters, rng=rng) for vin in inputs], dtype=float)
    spectrum = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    signal = spectrum[cycles]
    rest = np.sum(spectrum[1:]) - signal
    if rest <= 0:
        raise ModelError("no noise or distortion in the spectrum")
    full_scale = (256 / 2 * samples / 2) ** 2
    power_dbfs = 10 * np.log10(np.maximum(spectrum, 1e-30) / full_scale)
    return 10 * math.log10(signal / rest), power_dbfs


def ramp_inl(parameters, seed=1, per_code=16):
    """DNL and INL in LSB of every inner code from a seeded ramp's histogram."""
    rng = np.random.default_rng(seed)
    count = 256 * per_code
    inputs = np.linspace(-FULL_SCALE / 2, FULL_SCALE / 2, count, endpoint=False) + FULL_SCALE / count / 2
    codes = np.array([convert(vin, parameters, rng=rng) for vin in inputs])
    histogram = np.bincount(codes, minlength=256).astype(float)
    inner = histogram[1:255]
    if np.any(inner == 0):
        missing = int(np.count_nonzero(inner == 0))
        print(f"oropipe_model: {missing} missing codes in the ramp", file=sys.stderr)
    dnl = inner / np.mean(inner) - 1
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    return np.arange(1, 255), dnl, inl


def write_vectors(path, seed=7):
    """Seeded stage codes through the ideal stage and the correction, one sample a line."""
    parameters = ideal_parameters()
    rng = np.random.default_rng(seed)
    rows = []

    def sample(vin):
        vout, code = residue(vin, parameters)
        d1, d0 = bits(code)
        back = backend(vout)
        return d1, d0, back, corrected(d1, d0, back)

    # seeded sine over the full scale
    count = 256
    phase = 2 * np.pi * 13 * np.arange(count) / count + rng.uniform(0, 2 * np.pi)
    for vin in 0.999 * np.sin(phase) + rng.normal(0, 1e-3, count):
        rows.append(sample(float(np.clip(vin, -1, 1))))

    # every bit pair at both back end ends, 11 included
    for d1 in (0, 1):
        for d0 in (0, 1):
            for back in (0, 1, 63, 64, 126, 127):
                rows.append((d1, d0, back, corrected(d1, d0, back)))

    # both saturation ends
    for vin in (-1.0, -0.999, 0.999, 1.0, 1.2, -1.2):
        rows.append(sample(vin))

    with open(path, "w") as handle:
        handle.write(f"# generated by oropipe_model.py, seed {seed}: python3 model/oropipe_model.py vectors {path}\n")
        handle.write("# d1 d0 backend code\n")
        for row in rows:
            handle.write(" ".join(str(value) for value in row) + "\n")
    return rows


def main(arguments):
    parser = argparse.ArgumentParser(description="Oropipe stage model")
    commands = parser.add_subparsers(dest="command", required=True)
    vectors = commands.add_parser("vectors", help="write seeded correction vectors")
    vectors.add_argument("path")
    vectors.add_argument("--seed", type=int, default=7)
    check = commands.add_parser("check", help="read a parameter file and print its figures")
    check.add_argument("path")
    options = parser.parse_args(arguments)
    try:
        if options.command == "vectors":
            rows = write_vectors(options.path, options.seed)
            print(f"oropipe_model: {len(rows)} vectors in {options.path}", file=sys.stderr)
        else:
            parameters = load_parameters(options.path)
            sndr, _ = sine_sndr(parameters)
            _, _, inl = ramp_inl(parameters)
            print(f"sndr_db = {sndr:.3f}")
            print(f"inl_lsb = {np.max(np.abs(inl)):.4f}")
    except ModelError as error:
        print(f"oropipe_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
