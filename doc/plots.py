#!/usr/bin/env python3
"""Datasheet plots from a sign-off run."""
import argparse
import csv
import io
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

from stage_figures import SIGNALS, BenchError, read_table, residues  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
RATES = (40, 10)
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
RESIDUE_LIMIT_MV = 3.906
GAIN_LIMIT_DB = 60
THRESHOLD_LIMIT_MV = 60
THRESHOLD_SAMPLES = 30
SWING_V = 1.0
SIZE_IN = (6.4, 4.0)
DPI = 100
PALETTE_COLOURS = 64
PARAMETER = re.compile(r"_([a-z][a-z_]*?)_(-?\d+(?:\.\d+)?)(?=_|$)")
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)

MIXED = "OTA and Cs/Cf array extracted, other cells schematic"
EXTRACTED = "OTA extracted, bias schematic"
MODEL = "stage model"


class PlotError(Exception):
    pass


def run_folders(root, config, bench):
    """Run folders of one bench, keyed by (corner, rate in MS/s, sample or None)."""
    top = os.path.join(root, config, "spec", bench)
    if not os.path.isdir(top):
        raise PlotError(f"missing {top}: no run of the {bench} bench in {config}")
    found = {}
    for name in sorted(os.listdir(top)):
        path = os.path.join(top, name)
        if not os.path.isdir(path):
            continue
        corner = next((c for c in CORNERS if name == c or name.startswith(c + "_")), None)
        if corner is None:
            raise PlotError(f"unparsed run folder {path}")
        rest = name[len(corner):]
        sample = None
        match = re.search(r"_sample_(\d+)$", rest)
        if match:
            sample = int(match.group(1))
            rest = rest[:match.start()]
        parameters = dict(PARAMETER.findall(rest))
        if "".join(f"_{key}_{value}" for key, value in parameters.items()) != rest:
            raise PlotError(f"unparsed run folder {path}")
        rate = round(float(parameters["fs_msps"])) if "fs_msps" in parameters else None
        key = (corner, rate, sample)
        if key in found:
            raise PlotError(f"two run folders for one point: {found[key]} and {path}")
        found[key] = path
    return found


def need(folders, corner, rate, sample=None, what=""):
    key = (corner, rate, sample)
    if key not in folders:
        at = f"{corner}" + (f", {rate} MS/s" if rate else "") + (f", sample {sample}" if sample else "")
        raise PlotError(f"no {what} run at {at}")
    return folders[key]


def need_file(folder, name):
    path = os.path.join(folder, name)
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise PlotError(f"missing {path}")
    return path


def read_csv(path, columns):
    """Numeric columns of a CSV file with a header line, every value finite."""
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [name.strip() for name in rows[0]] != list(columns):
        raise PlotError(f"garbled {path}: header is not {','.join(columns)}")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:] if row], dtype=float)
    except ValueError as error:
        raise PlotError(f"garbled {path}: {error}") from error
    if data.ndim != 2 or data.shape[0] == 0 or data.shape[1] != len(columns):
        raise PlotError(f"garbled {path}: no rows of {len(columns)} values")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"garbled {path}: values that are not numbers")
    return {name: data[:, index] for index, name in enumerate(columns)}


def read_pairs(path, count):
    """Scale and vectors of a plain wrdata file, which repeats the scale before each vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"garbled {path}: {error}") from error
    if data.size == 0 or data.shape[1] != 2 * count:
        raise PlotError(f"garbled {path}: expected {2 * count} columns")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"garbled {path}: values that are not numbers")
    scale = data[:, 0]
    if not all(np.array_equal(scale, data[:, 2 * index]) for index in range(count)):
        raise PlotError(f"garbled {path}: the scale columns differ")
    return scale, [data[:, 2 * index + 1] for index in range(count)]


def read_figures(path, names):
    """Figures printed as name = value in a run log, the last print of each."""
    values = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match and match.group(1).lower() in names:
                try:
                    values[match.group(1).lower()] = float(match.group(2))
                except ValueError as error:
                    raise PlotError(f"unparsed figure in {path}: {line.strip()}") from error
    missing = [name for name in names if name not in values or not np.isfinite(values[name])]
    if missing:
        raise PlotError(f"{path} lacks {', '.join(missing)}")
    return values


def spread(values):
    """Mean - 3 sigma and mean + 3 sigma, with the sample standard deviation."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise PlotError("a spread needs two samples or more")
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    return mean - 3 * sigma, mean + 3 * sigma


def figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI, **options)


def finish(fig, caption, path):
    fig.text(0.01, 0.01, f"Made by doc/plots.py from {caption}.", fontsize=6.5, color="0.3")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)

    # store with a palette to keep each picture small
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE_COLOURS)
    image.save(path, optimize=True)
    print(f"plots: wrote {path} ({os.path.getsize(path) // 1024} kB)")


def style(axis):
    axis.grid(True, linewidth=0.4, alpha=0.5)
    axis.tick_params(labelsize=7)


# plots

def residue_transfer(root, out):
    folder = need(run_folders(root, "oropipe", "model"), "tt", 40, what="model")
    table = read_csv(need_file(folder, "model_transfer.csv"), ("vin_v", "code", "transistor_v", "model_v"))

    # draw each code on both sides
    fig, axes = figure(1, 2, sharey=True)
    for axis, column, title in zip(axes, ("transistor_v", "model_v"), ("Transistors", "Stage model")):
        for code, marker in ((-1, "v"), (0, "o"), (1, "^")):
            chosen = table["code"] == code
            axis.plot(table["vin_v"][chosen], table[column][chosen], marker, markersize=2.5,
                      linestyle="none", label=f"D = {code:d}")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("Vin (V, differential)", fontsize=8)
        style(axis)
    axes[0].set_ylabel("residue (V, differential)", fontsize=8)
    axes[1].legend(fontsize=7)
    fig.suptitle("Residue transfer at tt, 40 MS/s", fontsize=10)
    finish(fig, f"the model bench at tt, 40 MS/s. Transistors: {MIXED}",
           os.path.join(out, "residue_transfer.png"))


def residue_error(root, out):
    folders = run_folders(root, "oropipe", "stage")
    fig, axes = figure(1, 2, sharey=True)
    for axis, rate in zip(axes, RATES):
        for corner in CORNERS:
            # read the settled residues as the stage bench does
            path = need_file(need(folders, corner, rate, what="stage"), "stage_signals.txt")
            signals = read_table(path, SIGNALS)
            records = residues(signals, float(np.median(signals["v(vddd)"])))
            vin = np.array([record["vin"] for record in records])
            error = np.array([record["error"] for record in records]) * 1e3
            order = np.argsort(vin)
            axis.plot(vin[order], error[order], "o-", markersize=2.5, linewidth=0.6,
                      color=COLOURS[corner], label=corner)
        for limit in (-RESIDUE_LIMIT_MV, RESIDUE_LIMIT_MV):
            axis.axhline(limit, color="k", linestyle="--", linewidth=0.8)
        axis.set_title(f"{rate} MS/s", fontsize=9)
        axis.set_xlabel("Vin (V, differential)", fontsize=8)
        style(axis)
    axes[0].set_ylabel("residue error (mV)", fontsize=8)
    axes[1].legend(fontsize=7)
    fig.suptitle("Residue error against input, limit 1/512 of full scale", fontsize=10)
    finish(fig, f"the stage bench at every corner ({MIXED})", os.path.join(out, "residue_error.png"))


def ota_loop(root, out):
    folders = run_folders(root, "oropipe", "ota_ac")
    fig, (gain_axis, phase_axis) = figure(2, 1, sharex=True)
    curves = [(corner, 40) for corner in CORNERS] + [("tt", 10)]
    for corner, rate in curves:
        path = need_file(need(folders, corner, rate, what="ota_ac"), "ota_ac_loop.txt")
        frequency, (loop_db, loop_phase, ota_db) = read_pairs(path, 3)
        line = "-" if rate == 40 else ":"
        label = f"{corner}, {rate} MS/s"
        gain_axis.semilogx(frequency, ota_db, line, color=COLOURS[corner], linewidth=0.9, label=label)
        gain_axis.semilogx(frequency, loop_db, line, color=COLOURS[corner], linewidth=0.5, alpha=0.6)
        phase_axis.semilogx(frequency, loop_phase, line, color=COLOURS[corner], linewidth=0.9)

    # mark unity gain and the phase at a 60 degree margin
    gain_axis.axhline(0, color="k", linewidth=0.6)
    phase_axis.axhline(-120, color="k", linestyle="--", linewidth=0.8)
    gain_axis.set_ylabel("gain (dB)", fontsize=8)
    phase_axis.set_ylabel("loop phase (deg)", fontsize=8)
    phase_axis.set_xlabel("frequency (Hz)", fontsize=8)
    gain_axis.set_ylim(-40, 90)
    gain_axis.set_xlim(10, 10e9)
    gain_axis.legend(fontsize=6, ncol=2)
    for axis in (gain_axis, phase_axis):
        style(axis)
    fig.suptitle("OTA gain (bold), differential loop gain (thin) and its phase; dashed: 60 deg margin",
                 fontsize=8.5)
    finish(fig, f"the ota_ac bench in the amplify configuration ({MIXED})", os.path.join(out, "ota_loop.png"))


def ota_swing(root, out):
    folders = run_folders(root, "ota", "gain")
    fig, axis = figure()
    for rate in RATES:
        for corner in CORNERS:
            path = need_file(need(folders, corner, rate, what="ota gain"), "ota_gain_curve.txt")
            _, (vout, slope) = read_pairs(path, 2)

            # keep the swing, where the slope is a gain
            inside = (np.abs(vout) <= 1.2 * SWING_V) & (slope > 0)
            if np.count_nonzero(inside) < 10:
                raise PlotError(f"{path}: the output does not cover +-{SWING_V:g} V")
            axis.plot(vout[inside], 20 * np.log10(slope[inside]), "-" if rate == 40 else ":",
                      color=COLOURS[corner], linewidth=1.0, label=f"{corner}, {rate} MS/s")

    # add the gain table of the model
    model = need(run_folders(root, "oropipe", "model"), "tt", 40, what="model")
    table = read_csv(need_file(model, "ota_gain.csv"), ("vout_diff_v", "gain_db"))
    axis.plot(table["vout_diff_v"], table["gain_db"], "k.", markersize=3, label="model bench, tt 40 MS/s")
    axis.axhline(GAIN_LIMIT_DB, color="k", linestyle="--", linewidth=0.8)
    for edge in (-SWING_V, SWING_V):
        axis.axvline(edge, color="0.5", linewidth=0.6)
    axis.set_xlabel("output (V, differential)", fontsize=8)
    axis.set_ylabel("DC gain (dB)", fontsize=8)
    axis.legend(fontsize=6, ncol=3)
    style(axis)
    axis.set_title("OTA DC gain over the output swing, limit 60 dB", fontsize=10)
    finish(fig, f"the ota gain bench at every corner ({EXTRACTED}) and the model bench",
           os.path.join(out, "ota_gain_swing.png"))


def threshold_spread(root, out):
    folders = run_folders(root, "oropipe", "comparator")
    fig, axis = figure()
    names = ("thr_hi_err_mv", "thr_lo_err_mv")
    for index, corner in enumerate(CORNERS):
        # collect every sample's figures from its log
        samples = {name: [] for name in names}
        for sample in range(1, THRESHOLD_SAMPLES + 1):
            # The mismatch rows set no rate, so signoff run names their folders without one and the
            # deck runs at its own 40 MS/s. A signoff sim with --at fs_msps=40 names the rate.
            key = (corner, None, sample) if (corner, None, sample) in folders else (corner, 40, sample)
            log = need_file(need(folders, *key, what="comparator"), "run.log")
            for name, value in read_figures(log, names).items():
                samples[name].append(value)
        for offset, name, colour, label in ((-0.15, "thr_hi_err_mv", "tab:red", "upper (+Vref/4)"),
                                            (0.15, "thr_lo_err_mv", "tab:blue", "lower (-Vref/4)")):

            # draw the samples and their mean +-3 sigma span
            position = index + offset
            values = np.array(samples[name])
            low, high = spread(values)
            axis.plot(np.full(values.size, position), values, ".", color=colour, markersize=3,
                      label=label if index == 0 else None)
            axis.plot([position, position], [low, high], "-", color=colour, linewidth=3, alpha=0.35)
    for limit in (-THRESHOLD_LIMIT_MV, THRESHOLD_LIMIT_MV):
        axis.axhline(limit, color="k", linestyle="--", linewidth=0.8)
    axis.set_xticks(range(len(CORNERS)))
    axis.set_xticklabels(CORNERS, fontsize=8)
    axis.set_ylabel("threshold error (mV)", fontsize=8)
    axis.legend(fontsize=7)
    style(axis)
    axis.set_title(f"Comparator threshold errors, {THRESHOLD_SAMPLES} mismatch samples a corner, 40 MS/s;"
                   " bars: mean +-3 sigma", fontsize=8.5)
    finish(fig, "the comparator bench (Cs/Cf array extracted, other cells schematic)",
           os.path.join(out, "threshold_spread.png"))


def model_linearity(root, out):
    folder = need(run_folders(root, "oropipe", "model"), "tt", 40, what="model")
    inl = read_csv(need_file(folder, "model_inl.csv"), ("code", "dnl_lsb", "inl_lsb"))
    spectrum = read_csv(need_file(folder, "model_spectrum.csv"), ("frequency_hz", "power_dbfs"))
    fig, (linearity_axis, spectrum_axis) = figure(1, 2)
    linearity_axis.plot(inl["code"], inl["inl_lsb"], "-", linewidth=0.8, label="INL")
    linearity_axis.plot(inl["code"], inl["dnl_lsb"], "-", linewidth=0.6, alpha=0.7, label="DNL")
    linearity_axis.set_xlabel("output code", fontsize=8)
    linearity_axis.set_ylabel("LSB (8 bit)", fontsize=8)
    linearity_axis.legend(fontsize=7)
    spectrum_axis.plot(spectrum["frequency_hz"] / 1e6, spectrum["power_dbfs"], "-", linewidth=0.6)
    spectrum_axis.set_xlabel("frequency (MHz)", fontsize=8)
    spectrum_axis.set_ylabel("power (dBFS)", fontsize=8)
    for axis in (linearity_axis, spectrum_axis):
        style(axis)
    fig.suptitle("Model with an ideal 7-bit back end, tt, 40 MS/s", fontsize=10)
    finish(fig, f"the model bench at tt, 40 MS/s ({MODEL})", os.path.join(out, "model_linearity.png"))


PLOTS = {
    "residue_transfer": residue_transfer,
    "residue_error": residue_error,
    "ota_loop": ota_loop,
    "ota_gain_swing": ota_swing,
    "threshold_spread": threshold_spread,
    "model_linearity": model_linearity,
}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff_dir", help="the build/signoff folder of a finished signoff run")
    parser.add_argument("--out", default=HERE, help="folder for the PNG files (default: doc/)")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"some of {', '.join(PLOTS)} (default: all)")
    options = parser.parse_intermixed_args(arguments)
    unknown = [name for name in options.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")
    for folder in (options.signoff_dir, options.out):
        if not os.path.isdir(folder):
            print(f"plots: missing {folder}", file=sys.stderr)
            return 1
    failed = []
    for name in options.plots or PLOTS:
        print(f"plots: {name}")
        try:
            PLOTS[name](options.signoff_dir, options.out)
        except (PlotError, BenchError) as error:
            print(f"plots: {name} not made: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots: {len(failed)} of {len(options.plots or PLOTS)} plots not made: {', '.join(failed)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
