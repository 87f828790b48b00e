#!/usr/bin/env python3
"""Results table from signoff runs"""
import argparse
import csv
import os
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
RATES = ["40", "10"]


def limits_of(config):
    """Return {row: limit text} from a configuration and the files it includes."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    limits = {}
    for spec in data.get("spec", []):
        bound = []
        if "min" in spec:
            bound.append(f">= {spec['min']}")
        if "max" in spec:
            bound.append(f"<= {spec['max']}")
        limits[spec["name"]] = (" and ".join(bound), spec.get("unit", ""))
    include = data.get("include")
    for path in [include] if isinstance(include, str) else include or []:
        limits.update(limits_of(path))
    return limits


def column_of(where):
    """Return (corner, rate) of a 'where' text such as 'ss_hot fs_msps=10.0'."""
    words = where.split()
    corner = words[0] if words else ""
    rate = ""
    for word in words[1:]:
        if word.startswith("fs_msps="):
            rate = f"{float(word.split('=')[1]):g}"
    return corner, rate


def table(config, folder):
    values = os.path.join(folder, "spec", "values.csv")
    if not os.path.exists(values):
        sys.exit(f"results_table: {values} is missing")
    limits = limits_of(config)
    rows = {}
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            corner, rate = column_of(record["where"])
            netlist = "x" if record["netlist"] == "layout" else "s"
            rows.setdefault(record["row"], {})[(corner, rate)] = f"{float(record['value']):.4g} {netlist}"

    # keep only the columns that some row has
    columns = [(corner, rate) for corner in CORNERS for rate in RATES + [""]]
    seen = {key for cells in rows.values() for key in cells}
    columns = [key for key in columns if key in seen]
    columns += sorted(seen - set(columns))

    heads = [f"{corner} {rate}".strip() for corner, rate in columns]
    lines = ["| row | limit | unit | " + " | ".join(heads) + " |",
             "|---" * (3 + len(columns)) + "|"]
    for name, cells in rows.items():
        limit, unit = limits.get(name, ("", ""))
        lines.append(f"| {name} | {limit} | {unit} | "
                     + " | ".join(cells.get(key, "") for key in columns) + " |")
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
