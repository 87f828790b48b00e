#!/usr/bin/env python3
"""Results table from signoff runs.

Reads build/signoff/NAME/spec/values.csv of each configuration after a `signoff run` and prints
one Markdown table per configuration: a row per [[spec]] row, a column per corner and rate. A row
with mismatch samples shows its worst sample, and a 3-sigma row its span (mean - 3 sigma to
mean + 3 sigma). The margin is the smallest distance of any figure of the row to its limit,
negative where the limit is missed. Each figure is tagged with the netlist it was simulated on:
  x   the block's extracted layout (capacitance only)
  sx  the stage with its drawn cells extracted and every other cell from its schematic
  s   schematic only
  m   the model, with its parameters from block runs on the same netlists as sx
  l   the correction logic's RTL benches and its flow, which no corner bears on
"""
import argparse
import csv
import os
import re
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
RATES = ["40", "10", ""]


def load(config):
    """Return the configuration merged with the files it includes."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    include = data.get("include")
    for path in [include] if isinstance(include, str) else include or []:
        extra = load(path)
        data.setdefault("spec", []).extend(extra.get("spec", []))
    return data


def limits_of(data):
    """Return {row: (limit text, unit, which side is worse)}."""
    limits = {}
    for spec in data.get("spec", []):
        bound = []
        if "min" in spec:
            bound.append(f">= {spec['min']}")
        if "max" in spec:
            bound.append(f"<= {spec['max']}")
        worse = max if "max" in spec else min
        limits[spec["name"]] = (" and ".join(bound), spec.get("unit", ""), worse,
                                spec.get("min"), spec.get("max"))
    return limits


def margin(values, low, high):
    """Smallest distance of the values to the bounds, negative when one is crossed."""
    distances = []
    for value in values:
        if low is not None:
            distances.append(value - low)
        if high is not None:
            distances.append(high - value)
    return min(distances) if distances else None


def tag_of(netlist, data, row=None):
    """Netlist tag of a figure: signoff labels a run 'schematic' whenever any cell is one."""
    figure = next((spec.get("figure", "") for spec in data.get("spec", []) if spec["name"] == row), "")
    bench = next((bench for bench in data.get("bench", []) if bench["name"] == figure.split(".")[0]), {})
    if "no_corners" in bench:
        return "l"
    if "command" in bench:
        return "m"
    if netlist == "layout":
        return "x"
    drawn = [cell for cell in data.get("cell", []) if cell.get("layout")]
    return "sx" if drawn else "s"


def column_of(where):
    """Return (corner, rate, sampled) of a 'where' text such as 'ss_hot fs_msps=10 sample 3'."""
    words = where.replace(",", " ").split()
    if not words:
        raise ValueError(f"no corner in '{where}'")
    rate = ""
    for word in words[1:]:
        if word.startswith("fs_msps="):
            rate = f"{float(word.split('=')[1]):g}"
    sampled = "sample" in where or "samples" in where
    return words[0], rate, sampled


def number(value):
    return f"{value:.4g}"


def table(config, folder, with_margin=False):
    values = os.path.join(folder, "spec", "values.csv")
    if not os.path.exists(values):
        sys.exit(f"results_table: {values} is missing")
    data = load(config)
    limits = limits_of(data)
    found = {}
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["value"] == "":
                continue
            corner, rate, sampled = column_of(record["where"])
            cell = found.setdefault(record["row"], {}).setdefault(
                (corner, rate), {"values": [], "tag": tag_of(record["netlist"], data, record["row"]),
                                 "sigma": "3sigma" in record["where"], "sampled": sampled})
            cell["values"].append(float(record["value"]))

    order = [(corner, rate) for corner in CORNERS for rate in RATES]
    seen = {key for cells in found.values() for key in cells}
    unknown = seen - set(order)
    if unknown:
        sys.exit(f"results_table: columns not understood: {sorted(unknown)}")
    columns = [key for key in order if key in seen]

    heads = [f"{corner} {rate}".strip() for corner, rate in columns]
    extra = ["margin"] if with_margin else []
    lines = ["| row | limit | unit | " + " | ".join(heads + extra) + " |",
             "|---" * (3 + len(columns) + len(extra)) + "|"]
    for name, cells in found.items():
        limit, unit, worse, low, high = limits.get(name, ("", "", max, None, None))
        texts = []
        for key in columns:
            cell = cells.get(key)
            if cell is None:
                texts.append("")
            elif cell["sigma"]:
                texts.append(f"{number(min(cell['values']))} to {number(max(cell['values']))} {cell['tag']}")
            elif cell["sampled"]:
                texts.append(f"{number(worse(cell['values']))} ({len(cell['values'])} samples) {cell['tag']}")
            else:
                texts.append(f"{number(worse(cell['values']))} {cell['tag']}")
        if with_margin:
            every = [value for cell in cells.values() for value in cell["values"]]
            distance = margin(every, low, high)
            texts.append("" if distance is None else number(distance))
        lines.append(f"| {name} | {limit} | {unit} | " + " | ".join(texts) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Markdown results table of signoff runs")
    parser.add_argument("configs", nargs="+", help="signoff/NAME.toml, read from BUILD/NAME")
    parser.add_argument("--build", default=os.path.join("build", "signoff"), help="folder of the signoff runs")
    parser.add_argument("--margin", action="store_true", help="add the margin of each row to its limit")
    args = parser.parse_args()
    for config in args.configs:
        name = os.path.splitext(os.path.basename(config))[0]
        folder = os.path.join(args.build, name)
        print(f"reading {folder}", file=sys.stderr)
        print(f"\n{name}\n")
        print(table(config, folder, args.margin))


if __name__ == "__main__":
    main()
