#!/usr/bin/env python3
"""Oropipe model bench"""
import concurrent.futures
import os
import shutil
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import oropipe_model as model  # noqa: E402
import parameters as extraction  # noqa: E402
from stage_figures import BenchError, read_table, residues, SIGNALS  # noqa: E402

# the transfer runs longest, so it starts first
DECKS = ("transfer", "amplifier", "noise", "comparator_trip", "caparray")
LOG_NAMES = {"comparator_trip": "comparator"}
PARALLEL = 2
ERROR_WORDS = ("error:", "simulation interrupted", "no simulations run", "timestep too small")


class RunError(Exception):
    pass


def expand(path, root, seen=()):
    """Deck text with every relative include of the project read in place."""
    if path in seen:
        raise RunError(f"{path} includes itself")
    lines = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
                lines.append(expand(os.path.join(root, words[1]), root, seen + (path,)))
            else:
                lines.append(line.rstrip("\n"))
    return "\n".join(lines)


def write_deck(name, root, folder, header, netlist):
    """A deck of the run folder: title, the corner's header and cells, then the body."""
    title, body = expand(os.path.join(root, "model", f"{name}.sp"), root).split("\n", 1)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n{body}\n")
    return path


def simulate(name, folder):
    """Run one deck with ngspice and fail on any error it reports."""
    log = os.path.join(folder, f"{LOG_NAMES.get(name, name)}.log")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    begin = time.time()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read().lower()
    word = next((word for word in ERROR_WORDS if word in text), None)
    if result.returncode != 0 or word:
        reason = f"exit {result.returncode}" if result.returncode else f"'{word}' in its log"
        raise RunError(f"{name} failed ({reason}), see {log}")
    print(f"model bench: {name} done in {time.time() - begin:.0f} s", file=sys.stderr)
    return log


def run_decks(root, folder, header, netlist):
    init = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.exists(init):
        raise RunError(f"missing {init}")
    shutil.copy(init, os.path.join(folder, ".spiceinit"))
    for name in DECKS:
        write_deck(name, root, folder, header, netlist)
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        futures = [pool.submit(simulate, name, folder) for name in DECKS]
        failures = []
        for future in futures:
            try:
                future.result()
            except RunError as error:
                failures.append(str(error))
    if failures:
        raise RunError("; ".join(failures))


def write_csv(path, header, rows):
    with open(path, "w") as handle:
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.9g}" if isinstance(value, float) else str(value) for value in row) + "\n")


def compare(records, parameters):
    """Model residue at each transistor read, at the transistors' own D and Vref."""
    rows = []
    for record in records:
        vout, _ = model.residue(record["vin"], parameters, vref=record["vref"], code=record["code"])
        rows.append((record["vin"], record["code"], record["vout"], vout))
    worst = max(abs(transistor - predicted) for _, _, transistor, predicted in rows)
    return rows, worst / model.LSB


def figures(folder, seed):
    signals = read_table(os.path.join(folder, "stage_signals.txt"), SIGNALS + ("v(xdut.p2e)",))
    vddd = float(np.median(signals["v(vddd)"]))
    records = residues(signals, vddd)
    found = extraction.extract(folder, [record["read"] for record in records], signals)

    # write the one parameter file and read it back
    path = os.path.join(folder, "model_params.json")
    model.save_parameters(found, path, "model/bench.py from the block runs of this folder")
    parameters = model.load_parameters(path)

    # model against transistors
    rows, agreement = compare(records, parameters)
    for vin, code, transistor, predicted in rows:
        print(f"model bench: vin {vin:+.4f} V D {code:+d} transistors {transistor:+.5f} V "
              f"model {predicted:+.5f} V difference {(transistor - predicted) * 1e3:+.3f} mV", file=sys.stderr)
    write_csv(os.path.join(folder, "model_transfer.csv"), ("vin_v", "code", "transistor_v", "model_v"), rows)

    # gain over the swing for the plots
    sweep, vout = extraction.gain_curve(folder)
    inside = np.abs(vout) <= 1.5
    levels, gain_db = extraction.incremental_gain(sweep[inside], vout[inside])
    write_csv(os.path.join(folder, "ota_gain.csv"), ("vout_diff_v", "gain_db"),
              [(float(level), float(value)) for level, value in zip(levels, gain_db)])

    # converter figures with seeded noise
    sndr, spectrum = model.sine_sndr(parameters, seed=seed)
    frequencies = np.arange(spectrum.size) * parameters_rate() / (2 * (spectrum.size - 1))
    write_csv(os.path.join(folder, "model_spectrum.csv"), ("frequency_hz", "power_dbfs"),
              [(float(f), float(p)) for f, p in zip(frequencies, spectrum)])
    codes, dnl, inl = model.ramp_inl(parameters, seed=seed)
    write_csv(os.path.join(folder, "model_inl.csv"), ("code", "dnl_lsb", "inl_lsb"),
              [(int(c), float(d), float(i)) for c, d, i in zip(codes, dnl, inl)])

    zero = float(np.interp(0.0, parameters["gain_swing_v"], parameters["gain_swing_db"]))
    return {
        "agreement_lsb": agreement,
        "sndr_db": sndr,
        "inl_lsb": float(np.max(np.abs(inl))),
        "gain_db": zero,
        "beta": parameters["beta"],
        "cs_over_cf": parameters["cs_over_cf"],
        "cf_sample_over_amplify": parameters["cf_sample_over_amplify"],
        "offset_hi_mv": parameters["offset_hi_mv"],
        "offset_lo_mv": parameters["offset_lo_mv"],
        "slew_v_per_us": parameters["slew_v_per_us"],
        "tau_ns": parameters["tau_ns"],
        "amplify_ns": parameters["amplify_ns"],
        "noise_uv": float(np.hypot(parameters["ktc_uv"], parameters["noise_amplify_uv"])),
    }


def parameters_rate():
    return float(os.environ["SIGNOFF_FS_MSPS"]) * 1e6


def main():
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        parameters_rate()
    except KeyError as error:
        print(f"model bench: {error.args[0]} is not set", file=sys.stderr)
        return 1
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    try:
        run_decks(root, folder, header, netlist)
        results = figures(folder, seed)
    except (RunError, BenchError, extraction.ParameterError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
