#!/usr/bin/env python3
"""Schematic drawer: types out an xschem schematic from a device table."""
import argparse
import math
import re
import sys

SYMBOLS = {
    "sg13_hv_nmos": ("sg13g2_pr/sg13_hv_nmos.sym", [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)]),
    "sg13_hv_pmos": ("sg13g2_pr/sg13_hv_pmos.sym", [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)]),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", [("c0", 0, -30), ("c1", 0, 30)]),
    "rppd": ("sg13g2_pr/rppd.sym", [("P", 0, -30), ("M", 0, 30)]),
}
MOS_FORMAT = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
COLUMNS = 6
PITCH_X = 420
PITCH_Y = 200
Z1 = 0.34e-6
Z2 = 0.38e-6


def si(text):
    """Value of a SPICE number such as 2u or 0.45e-6."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def junctions(width, fingers):
    """Drain and source areas and perimeters, by the kit's own finger rule."""
    finger = width / fingers
    if fingers % 2:
        area = finger * (Z1 + (fingers - 1) / 2 * Z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2)
        return area, area, perimeter, perimeter
    source_area = finger * (2 * Z1 + max(0, (fingers - 2) / 2) * Z2)
    drain_area = finger * Z2 / 2 * fingers
    source_perimeter = 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * Z1 + max(fingers - 2, 0) / 2 * Z2)
    drain_perimeter = (finger + Z2) * fingers
    return source_area, drain_area, source_perimeter, drain_perimeter


def parse(path):
    """Read a table: .subckt line, device lines with a reason after ';', group labels as '* text'."""
    name, ports, items = None, [], []
    with open(path) as handle:
        for number, raw in enumerate(handle, 1):
            line = raw.strip()
            if not line:
                continue
            if line.startswith("*"):
                items.append(("label", line.lstrip("* ").strip()))
                continue
            body, _, reason = line.partition(";")
            words = body.split()
            if words[0].lower() == ".subckt":
                name, ports = words[1], words[2:]
                continue
            if words[0].lower() == ".ends":
                continue
            model = next((w for w in words if w in SYMBOLS), None)
            if model is None:
                sys.exit(f"{path}:{number}: no known device model in: {line}")
            at = words.index(model)
            nets = words[1:at]
            params = dict(w.split("=", 1) for w in words[at + 1:])
            if model == "rppd":
                if len(nets) != 3:
                    sys.exit(f"{path}:{number}: rppd takes p m body")
            elif len(nets) != len(SYMBOLS[model][1]):
                sys.exit(f"{path}:{number}: {model} takes {len(SYMBOLS[model][1])} nets")
            items.append(("device", words[0], model, nets, params, reason.strip()))
    if name is None:
        sys.exit(f"{path}: no .subckt line")
    return name, ports, items


def escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def device_lines(x, y, ident, model, nets, params, reason):
    symbol, pins = SYMBOLS[model]
    props = [f"name={ident[1:] if ident[0] in 'Xx' else ident}", f"model={model}", "spiceprefix=X"]
    if model.startswith("sg13_hv"):
        width, fingers = si(params["w"]), int(params.get("ng", "1"))
        source_area, drain_area, source_perimeter, drain_perimeter = junctions(width, fingers)
        props += [f"w={params['w']}", f"l={params['l']}", f"ng={fingers}", "m=1",
                  f"as={source_area:.4g}", f"ad={drain_area:.4g}",
                  f"ps={source_perimeter:.4g}", f"pd={drain_perimeter:.4g}", f'format="{MOS_FORMAT}"']
    elif model == "cap_cmim":
        props += [f"w={params['w']}", f"l={params['l']}", "m=1"]
    elif model == "rppd":
        props += [f"w={params['w']}", f"l={params['l']}", f"b={params.get('b', '0')}", "m=1", f"body={nets[2]}"]
        nets = nets[:2]
    lines = [f"C {{{symbol}}} {x} {y} 0 0 {{{' '.join(props)}}}"]
    for (pin, dx, dy), net in zip(pins, nets):
        flip = 0 if dx < 0 else 1
        lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l_{ident}_{pin} lab={net}}}")
    if reason:
        lines.append(f"T {{{escape(reason)}}} {x + 60} {y + 40} 0 0 0.2 0.2 {{layer=8}}")
    return lines


def draw(name, ports, items):
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}"]
    title = next((item[1] for item in items if item[0] == "label"), name)
    out.append(f"T {{{escape(title)}}} 0 -260 0 0 0.6 0.6 {{}}")
    for index, port in enumerate(ports):
        out.append(f"C {{iopin.sym}} -300 {index * 30} 0 0 {{name=p{index} lab={port}}}")
    column, row = 0, 0
    for item in items[1:] if items and items[0][0] == "label" else items:
        if item[0] == "label":
            if column:
                row += 1
            column = 0
            out.append(f"T {{{escape(item[1])}}} 0 {row * PITCH_Y - 80} 0 0 0.4 0.4 {{layer=4}}")
            continue
        out.extend(device_lines(column * PITCH_X, row * PITCH_Y, *item[1:]))
        column += 1
        if column == COLUMNS:
            column, row = 0, row + 1
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("schematic")
    args = parser.parse_args()
    name, ports, items = parse(args.table)
    text = "* generated by xschem/draw.py from " + args.table + "\n"
    with open(args.schematic, "w") as handle:
        handle.write(draw(name, ports, items).replace("G {}", "G {" + text.strip() + "}", 1))
    print(f"drew {args.schematic}: {sum(1 for i in items if i[0] == 'device')} devices")


if __name__ == "__main__":
    main()
