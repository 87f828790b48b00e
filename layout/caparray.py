# Cs/Cf capacitor array
import os

import pya

UNIT = 9.1           # cap_cmim side, 125 fF
PITCH = 12.0         # unit pitch, 1.7 um between Metal5 plates
GRID = 6             # 4x4 core and one ring of dummies
PLATE_MARGIN = 0.6   # Metal5 around the MIM, from the PCell
STRIPE_TM2 = 2.0     # top plate stripe and dummy stub width
STRIPE_M4 = 0.3      # bottom plate stripes, five a row
TIE = 0.78           # substrate tie ring width

# Cs+, Cf+, Cs-, Cf- as a Latin square: one of each in every row and column, and on both diagonals
PATTERN = ["ABCD",
           "CDAB",
           "DCBA",
           "BADC"]
UNITS = {"A": ("sump", "csp"), "B": ("sump", "cfp"), "C": ("sumn", "csn"), "D": ("sumn", "cfn")}

# stripe centres over a unit, from the MIM's lower edge
# The plate stripes stay out from under the summing node stripe, because in the gaps between
# units a summing node would couple to the plates of the other half.
TOP_STRIPE, STUB = 2.3, 8.0
BOTTOM_STRIPES = {"vss": 0.4, "csp": 4.4, "cfp": 5.3, "csn": 6.2, "cfn": 7.1}
SWAPPED = {"vss": 0.4, "cfp": 4.4, "csp": 5.3, "cfn": 6.2, "csn": 7.1}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("caparray")


def layer(name, purpose=0):
    numbers = {"Metal1": 8, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134, "TopVia2": 133}
    return layout.layer(numbers[name], purpose)


def box(name, left, bottom, right, top_edge):
    top.shapes(layer(name)).insert(pya.DBox(left, bottom, right, top_edge))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def via(bottom, top_layer, x, y, columns=2, rows=2):
    cell = layout.create_cell("via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": top_layer,
                                                       "vn_columns": columns, "vn_rows": rows})
    place(cell, x, y)


def top_via(x, y):
    box("TopVia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)


# place the units
unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{UNIT}u", "l": f"{UNIT}u"})
span = (GRID - 1) * PITCH + UNIT
for row in range(GRID):
    for column in range(GRID):
        place(unit, column * PITCH, row * PITCH)


def role(row, column):
    if 0 < row < GRID - 1 and 0 < column < GRID - 1:
        return UNITS[PATTERN[row - 1][column - 1]]
    return ("vss", "vss")


# bar positions left and right of the array
# The Cs and Cf plate bars lie side by side under their summing node bar, so each sees the same
# wire above it. Each summing node has a bar on both sides.
bars = {"sump": [(-6.6, -2.6), (span + 12.6, span + 14.6)], "sumn": [(-14.6, -12.6), (span + 2.6, span + 6.6)]}
side_bars = {"csp": (-6.1, -5.1), "cfp": (-4.1, -3.1), "csn": (span + 3.1, span + 4.1), "cfn": (span + 5.1, span + 6.1)}
left_end, right_end = -6.6, span + 6.6
vss_left = (-20.0, -17.0)
vss_right = (span + 17.0, span + 20.0)
ring = (-23.0, span + 23.0)


def midpoint(bar):
    return (bar[0] + bar[1]) / 2


# top plate stripes and vias
# In every core row the two units of one summing node sit side by side in one half, so a stripe
# from each half to the nearer bar of its net passes over its own units and a dummy alone. The
# dummy rows carry the stripes that join each pair of bars.
middle = span / 2
for row in range(GRID):
    base = row * PITCH
    y0, y1 = base + TOP_STRIPE - STRIPE_TM2 / 2, base + TOP_STRIPE + STRIPE_TM2 / 2
    s0, s1 = base + STUB - STRIPE_TM2 / 2, base + STUB + STRIPE_TM2 / 2
    if not 0 < row < GRID - 1:
        net = "sump" if row == 0 else "sumn"
        left_bar, right_bar = bars[net]
        box("TopMetal2", left_bar[0], y0, right_bar[1], y1)
        box("TopMetal2", vss_left[0], s0, vss_right[1], s1)
    else:
        left_bar, right_bar = bars[role(row, 1)[0]][0], bars[role(row, GRID - 2)[0]][1]
        box("TopMetal2", left_bar[0], y0, middle - 1.15, y1)
        box("TopMetal2", middle + 1.15, y0, right_bar[1], y1)
        box("TopMetal2", vss_left[0], s0, UNIT / 2 + 1.0, s1)
        box("TopMetal2", (GRID - 1) * PITCH + UNIT / 2 - 1.0, s0, vss_right[1], s1)
    top_via(midpoint(left_bar), base + TOP_STRIPE)
    top_via(midpoint(right_bar), base + TOP_STRIPE)
    for column in range(GRID):
        dummy = role(row, column)[0] == "vss"
        top_via(column * PITCH + UNIT / 2, base + (STUB if dummy else TOP_STRIPE))

# summing node bars, from the dummy row stripe that joins them to the last core row
bar_bottom, bar_top = PITCH + 0.5, (GRID - 2) * PITCH + UNIT - 0.5
for net, y0, y1 in (("sump", TOP_STRIPE - 1.0, bar_top), ("sumn", bar_bottom, (GRID - 1) * PITCH + TOP_STRIPE + 1.0)):
    for left, right in bars[net]:
        box("TopMetal1", left, y0, right, y1)

# bottom plate stripes and vias
# The Cs and Cf stripes trade places from row to row, so both see the summing node stripe alike,
# and each ends at its own unit to keep the plates' load small.
for row in range(GRID):
    base = row * PITCH
    stripes = SWAPPED if row % 2 == 0 else BOTTOM_STRIPES
    for net, centre in stripes.items():
        y0, y1 = base + centre - STRIPE_M4 / 2, base + centre + STRIPE_M4 / 2
        if net == "vss":
            box("Metal4", vss_left[0], y0, vss_right[1], y1)
        elif 0 < row < GRID - 1:
            bar = side_bars[net]
            column = next(column for column in range(GRID) if role(row, column)[1] == net)
            x = column * PITCH + UNIT / 2
            if net in ("csp", "cfp"):
                box("Metal4", left_end, y0, x + 0.5, y1)
            else:
                box("Metal4", x - 0.5, y0, right_end, y1)
            via("Metal3", "Metal4", sum(bar) / 2, base + centre, 2, 1)
    for column in range(GRID):
        net = role(row, column)[1]
        via("Metal4", "Metal5", column * PITCH + UNIT / 2, base + stripes[net], 2, 1)
    via("Metal3", "Metal4", sum(vss_left) / 2, base + BOTTOM_STRIPES["vss"], 4, 1)
    via("Metal3", "Metal4", sum(vss_right) / 2, base + BOTTOM_STRIPES["vss"], 4, 1)

# plate bars
for x0, x1 in side_bars.values():
    box("Metal3", x0, bar_bottom, x1, bar_top)

# vss bars, tied from the plates up to TopMetal2 and down to the ring
for x0, x1 in (vss_left, vss_right):
    box("Metal3", x0, ring[0] - TIE, x1, ring[1] + TIE)
    box("TopMetal2", x0, -PLATE_MARGIN, x1, span + PLATE_MARGIN)
    for row in (0, GRID - 1):
        via("Metal3", "TopMetal2", (x0 + x1) / 2, row * PITCH + UNIT - 1.5, 3, 3)
    for y in (ring[0] - TIE / 2, ring[1] + TIE / 2):
        via("Metal1", "Metal3", (x0 + x1) / 2, y, 4, 1)

# substrate tie ring
width = ring[1] - ring[0] + 2 * TIE
tie_row = layout.create_cell("ptap1", "SG13_dev", {"w": f"{width:.2f}u", "l": f"{TIE}u"})
tie_column = layout.create_cell("ptap1", "SG13_dev", {"w": f"{TIE}u", "l": f"{ring[1] - ring[0]:.2f}u"})
place(tie_row, ring[0] - TIE, ring[0] - TIE)
place(tie_row, ring[0] - TIE, ring[1])
place(tie_column, ring[0] - TIE, ring[0])
place(tie_column, ring[1], ring[0])
for x0, y0, x1, y1 in ((ring[0] - TIE, ring[0] - TIE, ring[1] + TIE, ring[0]), (ring[0] - TIE, ring[1], ring[1] + TIE, ring[1] + TIE),
                       (ring[0] - TIE, ring[0] - TIE, ring[0], ring[1] + TIE), (ring[1], ring[0] - TIE, ring[1] + TIE, ring[1] + TIE)):
    box("Metal1", x0 + 0.14, y0 + 0.14, x1 - 0.14, y1 - 0.14)

# port labels
ports = {"sump": ("TopMetal1", midpoint(bars["sump"][0])), "sumn": ("TopMetal1", midpoint(bars["sumn"][0]))}
ports.update({net: ("Metal3", sum(bar) / 2) for net, bar in side_bars.items()})
ports["vss"] = ("Metal3", sum(vss_left) / 2)
for net, (metal, x) in ports.items():
    y = span / 2
    top.shapes(layer(metal, 2)).insert(pya.DBox(x - 0.3, y - 0.3, x + 0.3, y + 0.3))
    top.shapes(layer(metal, 25)).insert(pya.DText(net, x, y))

output = os.environ.get("GDS", "build/gds/caparray.gds")
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
print(f"caparray: {output}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
