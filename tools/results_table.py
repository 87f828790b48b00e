#!/usr/bin/env python3
"""Results table from signoff runs.

Reads build/signoff/NAME/spec/values.csv of each configuration after a `signoff run` and prints
one Markdown table per configuration: a row per [[spec]] row, a column per corner and rate. A row
with mismatch samples shows its worst sample, and a 3-sigma row its span (mean - 3 sigma to
mean + 3 sigma). Each figure is tagged with the netlist it was simulated on:
  x   the block's extracted layout (capacitance only)
  sx  the stage with its drawn cells extracted and every other cell from its schematic
  s   schematic only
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
        limits[spec["name"]] = (" and ".join(bound), spec.get("unit", ""), worse)
    return limits


def tag_of(netlist, data):
    """Netlist tag of a figure: signoff labels a run 'schematic' whenever any cell is one."""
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


def table(config, folder):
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
                (corner, rate), {"values": [], "tag": tag_of(record["netlist"], data),
                                 "sigma": "3sigma" in record["where"], "sampled": sampled})
            cell["values"].append(float(record["value"]))

    order = [(corner, rate) for corner in CORNERS for rate in RATES]
    seen = {key for cells in found.values() for key in cells}
    unknown = seen - set(order)
    if unknown:
        sys.exit(f"results_table: columns not understood: {sorted(unknown)}")
    columns = [key for key in order if key in seen]

    heads = [f"{corner} {rate}".strip() for corner, rate in columns]
    lines = ["| row | limit | unit | " + " | ".join(heads) + " |",
             "|---" * (3 + len(columns)) + "|"]
    for name, cells in found.items():
        limit, unit, worse = limits.get(name, ("", "", max))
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
        lines.append(f"| {name} | {limit} | {unit} | " + " | ".join(texts) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Markdown results table of signoff runs")
    parser.add_argument("configs", nargs="+", help="signoff/NAME.toml, read from build/signoff/NAME")
    args = parser.parse_args()
    for config in args.configs:
        name = os.path.splitext(os.path.basename(config))[0]
        print(f"reading build/signoff/{name}", file=sys.stderr)
        print(f"\n{name}\n")
        print(table(config, os.path.join("build", "signoff", name)))


if __name__ == "__main__":
    main()
