# Telescopic OTA with SC-CMFB
import os

import pya

# device units, each placed as one PCell instance: (model, total w, l, fingers)
INPUT = ("nmosHV", 8.8, 0.45, 2)      # ten units a side, the schematic's 88 um split for the length shift
DUMMY = INPUT                         # one at each end of the input row
TAIL = ("nmosHV", 30.0, 0.6, 20)      # two units a side
CASCODE_N = ("nmosHV", 120.0, 1.2, 10)
CASCODE_P = ("pmosHV", 40.0, 0.6, 10)
LOAD = ("pmosHV", 60.0, 1.0, 10)
RESET_N = ("nmosHV", 8.0, 0.45, 2)
RESET_P = ("pmosHV", 16.0, 0.4, 4)
RESET_CMFB = ("nmosHV", 1.0, 0.45, 1)
CHARGE_DUMMY = ("nmosHV", 0.55, 0.45, 1)   # takes back the channel charge of the p1 switch
SENSE_CAP = 5.8                       # cap_cmim side, 51 fF

UNIT_GAP = 1.0       # active to active inside a row
RAIL = 0.5           # Metal2 rail width
RAIL_PITCH = 0.9
ROW_GAP = 2.0        # from a row's last gate rail to the next tie strip
TIE = 0.78           # substrate and well tie width
TRUNK = 0.6          # Metal3 trunk width

# trunk positions right of the centre line; the other half is mirrored
TRUNKS = {"an": 3.0, "tail": 6.0, "outn": 9.0, "bn": 12.0, "vdd": 15.0, "vcmo": 18.0, "p1rb": 21.0}
MIRROR = {"an": "ap", "outn": "outp", "bn": "bp", "inp": "inn"}
PARTNER = {**MIRROR, **{other: net for net, other in MIRROR.items()}}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ota")
NUMBERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal5": 67,
           "NWell": 31, "ThickGateOx": 44, "TopMetal1": 126, "TopMetal2": 134}


def snap(value):
    return round(value / 0.005) * 0.005


def layer(name, purpose=0):
    return layout.layer(NUMBERS[name], purpose)


def box(name, left, bottom, right, top_edge):
    top.shapes(layer(name)).insert(pya.DBox(snap(left), snap(bottom), snap(right), snap(top_edge)))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))


def via(bottom, top_layer, x, y, columns=1, rows=1):
    cell = layout.create_cell("via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": top_layer,
                                                       "vn_columns": columns, "vn_rows": rows})
    place(cell, x, y)


def shapes(cell, name):
    found = []
    iterator = cell.begin_shapes_rec(layer(name))
    while not iterator.at_end():
        found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return found


def device(kind):
    model, width, length, fingers = kind
    return layout.create_cell(model, "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)})


class Row:
    """Units side by side, source and drain rails below, gate rails above."""

    def __init__(self, units, bottom, drains, gates):
        self.units = units
        self.cells = [device(kind) for kind, _ in units]
        self.rails, self.gates, self.extents = {}, {}, {}
        for index, net in enumerate(drains):
            if net:
                self.rails[net] = bottom + RAIL / 2 + index * RAIL_PITCH
        self.base = bottom + len(drains) * RAIL_PITCH + 0.4
        self.height = max(kind[1] / kind[3] for kind, _ in units)
        for index, net in enumerate(gates):
            if net:
                self.gates[net] = self.base + self.height + 1.2 + index * RAIL_PITCH
        self.top = self.base + self.height + 1.2 + len(gates) * RAIL_PITCH
        widths = [cell.dbbox().width() - 2 * self.margin(kind) for cell, (kind, _) in zip(self.cells, units)]
        self.width = sum(widths) + UNIT_GAP * (len(units) - 1)
        self.lefts, x = [], -self.width / 2
        for width in widths:
            self.lefts.append(x)
            x += width + UNIT_GAP

    @staticmethod
    def margin(kind):
        return 0.62 if kind[0] == "pmosHV" else 0.27

    def draw(self):
        for cell, (kind, nets), left in zip(self.cells, self.units, self.lefts):
            place(cell, left, self.base)
            self.unit(cell, kind, nets, left)
        # one oxide region a row, because the PCells' own leave gaps under 0.86 um between units
        box("ThickGateOx", self.lefts[0] - 0.7, self.base - 0.7, -self.lefts[0] + 0.7, self.base + self.height + 0.8)

    def reach(self, net, x):
        low, high = self.extents.get(net, (x, x))
        self.extents[net] = (min(low, x), max(high, x))

    def unit(self, cell, kind, nets, left):
        height = kind[1] / kind[3]
        fingers = sorted(shapes(cell, "GatPoly"), key=lambda shape: shape.left)
        stripes = sorted((shape for shape in shapes(cell, "Metal1") if shape.height() > height - 0.01),
                         key=lambda shape: shape.left)
        gate_y = self.base + height

        # gate strap over the finger ends
        box("GatPoly", left + fingers[0].left, gate_y + 0.14, left + fingers[-1].right, gate_y + 0.5)
        for finger in fingers:
            centre = left + finger.center().x
            box("Cont", centre - 0.08, gate_y + 0.24, centre + 0.08, gate_y + 0.4)
        box("Metal1", left + fingers[0].center().x - 0.13, gate_y + 0.19,
            left + fingers[-1].center().x + 0.13, gate_y + 0.45)

        # sources and drains down to their rails
        # A stripe of a differential pair reaches as deep as its partner's rail, so both sides
        # carry the same Metal1 over the substrate and cross the same rails.
        for index, stripe in enumerate(stripes):
            net = nets["S"] if index % 2 == 0 else nets["D"]
            x = left + stripe.center().x
            y = self.rails[net]
            end = min(y, self.rails.get(PARTNER.get(net), y))
            box("Metal1", left + stripe.left, end - 0.105, left + stripe.right, self.base + 0.2)
            via("Metal1", "Metal2", x, y)
            self.reach(net, x)

        # gate up to its rail, or a dummy's gate onto its own source
        centre = left + (fingers[0].center().x + fingers[-1].center().x) / 2
        if nets["G"] in self.gates:
            y = self.gates[nets["G"]]
            end = max(y, self.gates.get(PARTNER.get(nets["G"]), y))
            box("Metal1", centre - 0.13, gate_y + 0.19, centre + 0.13, end + 0.105)
            via("Metal1", "Metal2", centre, y)
            self.reach(nets["G"], centre)
        else:
            first = left + stripes[0].left
            box("Metal1", first, gate_y - 0.3, first + 0.16, gate_y + 0.45)
            box("Metal1", first, gate_y + 0.19, left + fingers[0].center().x, gate_y + 0.45)


def pair(kind, first, second, pattern):
    return [(kind, first if letter == "A" else second) for letter in pattern]


# rows from the bottom up
# The lower rail of each differential pair alternates from row to row, so both sides reach down
# the same total depth. A cascode's source and drain rails never lie side by side.
rows, y = {}, 0.0
tail_a = {"S": "vss", "D": "tail", "G": "vbn"}
tail_b = {"S": "vss", "D": "tail", "G": "cmg"}
rows["tail"] = Row(pair(TAIL, tail_a, tail_b, "ABBA"), y + TIE + 1.0, ["vss", "tail"], ["vbn", "cmg"])

input_a = {"S": "tail", "D": "an", "G": "inp"}
input_b = {"S": "tail", "D": "ap", "G": "inn"}
dummy = {"S": "vss", "D": "vss", "G": "vss"}
units = [(DUMMY, dummy)] + pair(INPUT, input_a, input_b, "ABBA" * 5) + [(DUMMY, dummy)]
y = rows["tail"].top + ROW_GAP
rows["input"] = Row(units, y + TIE + 1.0, ["vss", "", "an", "tail", "ap"], ["inp", "", "inn"])

cascode_a = {"S": "an", "D": "outn", "G": "vbnc"}
cascode_b = {"S": "ap", "D": "outp", "G": "vbnc"}
y = rows["input"].top + ROW_GAP
rows["cascode_n"] = Row(pair(CASCODE_N, cascode_a, cascode_b, "ABBA"), y + TIE + 1.0,
                        ["outp", "", "ap", "an", "", "outn"], ["vbnc"])

# pmos rows share one well
cascode_a = {"S": "bn", "D": "outn", "G": "vbpc"}
cascode_b = {"S": "bp", "D": "outp", "G": "vbpc"}
y = rows["cascode_n"].top + ROW_GAP
well_bottom = y + TIE + 1.0
well_ties = [well_bottom + 0.3]
rows["cascode_p"] = Row(pair(CASCODE_P, cascode_a, cascode_b, "ABBA"), well_bottom + TIE + 1.1,
                        ["outn", "", "bn", "bp", "", "outp"], ["vbpc"])
load_a = {"S": "vdd", "D": "bn", "G": "vbp"}
load_b = {"S": "vdd", "D": "bp", "G": "vbp"}
rows["load"] = Row(pair(LOAD, load_a, load_b, "ABBA"), rows["cascode_p"].top + 0.5, ["bp", "vdd", "bn"], ["vbp"])
# With an even finger count a unit is its own mirror image, so both output resets keep vcmo on
# their outer stripes and each output gets the same drain area.
reset_units = [(RESET_P, {"S": "vcmo", "D": "outn", "G": "p1rb"}), (RESET_P, {"S": "vcmo", "D": "outp", "G": "p1rb"})]
rows["reset_p"] = Row(reset_units, rows["load"].top + 0.5, ["outp", "vcmo", "outn"], ["p1rb"])
well_ties.append(rows["reset_p"].top + 0.5)
well_top = well_ties[-1] + TIE + 0.6

# place the CMFB node's reset in the middle, the p1r and p1 switches in series beside the charge dummy
reset_units = [(RESET_N, {"S": "vcmo", "D": "outn", "G": "p1r"}),
               (RESET_CMFB, {"S": "vcmfb_ref", "D": "mrc", "G": "p1r"}),
               (RESET_CMFB, {"S": "mrc", "D": "cmfb", "G": "p1"}),
               (CHARGE_DUMMY, {"S": "cmfb", "D": "cmfb", "G": "p1rb"}),
               (RESET_N, {"S": "vcmo", "D": "outp", "G": "p1r"})]
y = well_top + 1.2
rows["reset_n"] = Row(reset_units, y + TIE + 1.0, ["cmfb", "mrc", "vcmfb_ref", "outn", "vcmo", "outp"],
                      ["p1r", "p1", "p1rb"])
cap_bottom = rows["reset_n"].top + 2.0
cap_middle = cap_bottom + SENSE_CAP / 2
cmfb_via = cap_bottom + SENSE_CAP + 2.0
ring_top = cmfb_via + 3.0

half = max(row.width for row in rows.values()) / 2 + 3.0
ring_left, ring_right = -half - TIE, half + TIE
for row in rows.values():
    row.draw()

# substrate ties: the ring, and a strip under each nmos row and on both sides of the well
width = ring_right - ring_left + 2 * TIE
outer_strip = layout.create_cell("ptap1", "SG13_dev", {"w": f"{snap(width):.3f}u", "l": f"{TIE}u"})
inner_strip = layout.create_cell("ptap1", "SG13_dev", {"w": f"{snap(ring_right - ring_left):.3f}u", "l": f"{TIE}u"})
side = layout.create_cell("ptap1", "SG13_dev", {"w": f"{TIE}u", "l": f"{snap(ring_top - TIE):.3f}u"})
strips = [0.0, rows["tail"].top + ROW_GAP, rows["input"].top + ROW_GAP, rows["cascode_n"].top + ROW_GAP, well_top + 1.2, ring_top]
for bottom in strips:
    if bottom in (0.0, ring_top):
        place(outer_strip, ring_left - TIE, bottom)
    else:
        place(inner_strip, ring_left, bottom)
    box("Metal1", ring_left - TIE + 0.09, bottom + 0.09, ring_right + TIE - 0.09, bottom + TIE - 0.09)
for left in (ring_left - TIE, ring_right):
    place(side, left, TIE)
    box("Metal1", left + 0.09, 0.09, left + TIE - 0.09, ring_top + TIE - 0.09)

# well and its tie strip
well_half = half - 1.0
box("NWell", -well_half, well_bottom, well_half, well_top)
tie = layout.create_cell("ntap1", "SG13_dev", {"w": f"{snap(2 * well_half - 1.0):.3f}u", "l": f"{TIE}u"})
for y in well_ties:
    place(tie, -well_half + 0.5, y)

# vss trunks over the ring sides
for x in (ring_left - TIE / 2, ring_right + TIE / 2):
    box("Metal3", x - TRUNK / 2, 0.0, x + TRUNK / 2, ring_top + TIE)
    for bottom in strips:
        via("Metal1", "Metal3", x, bottom + TIE / 2, 2, 2)


trunks = {}


def trunk(net, x, bottom, top_edge):
    box("Metal3", x - TRUNK / 2, bottom - 0.3, x + TRUNK / 2, top_edge + 0.3)
    trunks[net] = (x, (bottom + top_edge) / 2)


def tap(net, x):
    """Join every rail of net that lies on the trunk at x."""
    heights = []
    for row in rows.values():
        for name, y in list(row.rails.items()) + list(row.gates.items()):
            if name == net:
                via("Metal2", "Metal3", x, y)
                row.reach(net, x)
                heights.append(y)
    return min(heights), max(heights)


# centre trunk, cut below the reset row into the tail gates (cmg) and the sense node (cmfb)
# The two pieces are separate pins, joined one level up, so that a testbench can break the CM
# loop on a real net. The cut is 0.6 um, and each piece keeps its own wiring.
cmg_low, _ = tap("cmg", 0.0)
cmfb_low, _ = tap("cmfb", 0.0)
trunk("cmg", 0.0, cmg_low, cmfb_low - 1.2)
trunk("cmfb", 0.0, cmfb_low, cmfb_via)

# trunks mirrored about the centre line
for net, x in TRUNKS.items():
    for name, position in ((net, -x), (MIRROR.get(net, net), x)):
        low, high = tap(name, position)
        if name == "vdd":
            for y in well_ties:
                via("Metal1", "Metal3", position, y + TIE / 2, 2, 2)
            low, high = min(low, well_ties[0] + TIE / 2), max(high, well_ties[-1] + TIE / 2)
        if name in ("outn", "outp"):
            high = cap_middle
        trunk(name, position, low, high)

# sense capacitors side by side, bottom plates on the outputs, top plates joined over the cmfb trunk
cap = layout.create_cell("cmim", "SG13_dev", {"w": f"{SENSE_CAP}u", "l": f"{SENSE_CAP}u"})
outer = TRUNKS["outn"] - 1.8
for sign in (-1, 1):
    left = -outer if sign < 0 else outer - SENSE_CAP
    place(cap, left, cap_bottom)
    plate_edge = sign * (outer + 0.6)
    x = sign * TRUNKS["outn"]
    box("Metal5", min(plate_edge, x), cap_middle - 0.5, max(plate_edge, x), cap_middle + 0.5)
    via("Metal3", "Metal5", x, cap_middle, 2, 2)
    via("TopMetal1", "TopMetal2", left + SENSE_CAP / 2, cap_middle)
span = outer - SENSE_CAP / 2 + 1.2
box("TopMetal2", -span, cap_middle - 1.2, span, cap_middle + 1.2)
box("TopMetal2", -1.2, cap_middle, 1.2, cmfb_via + 1.2)
via("Metal3", "TopMetal2", 0.0, cmfb_via, 3, 3)

# rails, each over its own units and trunks only, and the two of a differential pair equally long
for row in rows.values():
    for net, other in MIRROR.items():
        if net in row.extents and other in row.extents:
            low = min(row.extents[net][0], row.extents[other][0])
            high = max(row.extents[net][1], row.extents[other][1])
            row.extents[net] = row.extents[other] = (low, high)
    for net, y in list(row.rails.items()) + list(row.gates.items()):
        if net == "vss":
            box("Metal2", ring_left - TIE, y - RAIL / 2, ring_right + TIE, y + RAIL / 2)
            for x in (ring_left - TIE / 2, ring_right + TIE / 2):
                via("Metal2", "Metal3", x, y)
        else:
            low, high = row.extents[net]
            box("Metal2", low - 0.5, y - RAIL / 2, high + 0.5, y + RAIL / 2)

# port labels at the left end of each rail, on the trunks for the rest
ports = {}
for row in rows.values():
    for net, y in list(row.rails.items()) + list(row.gates.items()):
        if net != "vss":
            ports.setdefault(net, ("Metal2", row.extents[net][0], y))
for net, (x, y) in trunks.items():
    ports[net] = ("Metal3", x, y)
ports["vss"] = ("Metal3", ring_left - TIE / 2, ring_top / 2)
for net in ("inp", "inn", "outp", "outn", "vcmo", "vcmfb_ref", "cmfb", "cmg", "p1", "p1r", "p1rb", "vbn", "vbnc", "vbpc", "vbp", "vdd", "vss"):
    metal, x, y = ports[net]
    top.shapes(layer(metal, 2)).insert(pya.DBox(snap(x) - 0.1, snap(y) - 0.1, snap(x) + 0.1, snap(y) + 0.1))
    top.shapes(layer(metal, 25)).insert(pya.DText(net, snap(x), snap(y)))

output = os.environ.get("GDS", "build/gds/ota.gds")
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
print(f"ota: {output}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
