# Known answers for the layout rule measurements
import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import rules  # noqa: E402

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]


class Drawing:
    """A one-cell layout with a spot on every layer that the rules need, far from the shapes under test."""

    def __init__(self, tie=True):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("top")
        for name in METALS:
            self.box(name, 900, 900, 901, 901)
        if tie:
            self.tie(900, 900, 901, 901)

    def box(self, name, left, bottom, right, top):
        number, datatype = rules.LAYERS[name]
        self.cell.shapes(self.layout.layer(number, datatype)).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top):
        self.box("Activ", left, bottom, right, top)
        self.box("pSD", left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)

    def write(self, folder, name="case.gds"):
        path = os.path.join(folder, name)
        self.layout.write(path)
        return path


class RulesTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def measure_latchup(self, drawing):
        regions, dbu = rules.load(drawing.write(self.folder.name))
        return rules.latchup(regions, dbu)

    def measure_spacing(self, drawing, rule):
        _, layer, width, run, limit = next(entry for entry in rules.SPACING if entry[0] == rule)
        regions, dbu = rules.load(drawing.write(self.folder.name))
        return rules.spacing(regions[layer], width, run, limit, dbu)

    def pair(self, layer, width, space, run, other_width=0.2):
        drawing = Drawing()
        drawing.box(layer, 0, 0, run, width)
        drawing.box(layer, 0, width + space, run, width + space + other_width)
        return drawing

    # latch-up: the corner of an N+ box 19.5 um and 20.5 um from the tie
    def test_latchup_within_reach(self):
        drawing = Drawing()
        drawing.tie(0, 0, 1, 1)
        drawing.box("Activ", 2, 0, 20.5, 1)
        self.assertAlmostEqual(self.measure_latchup(drawing), 19.5, places=2)

    def test_latchup_out_of_reach(self):
        drawing = Drawing()
        drawing.tie(0, 0, 1, 1)
        drawing.box("Activ", 5, 0, 21.5, 1)
        self.assertAlmostEqual(self.measure_latchup(drawing), 20.5, places=2)

    def test_latchup_interior_point(self):
        # ties on both ends of a 42 um strip leave its middle 21 um from either
        drawing = Drawing()
        drawing.tie(-1, 0, 0, 1)
        drawing.tie(42, 0, 43, 1)
        drawing.box("Activ", 0.5, 0.2, 41.5, 0.8)
        self.assertAlmostEqual(self.measure_latchup(drawing), 21.0, delta=0.15)

    def test_latchup_ignores_active_in_a_well(self):
        drawing = Drawing()
        drawing.tie(0, 0, 1, 1)
        drawing.box("Activ", 2, 0, 3, 1)
        drawing.box("Activ", 40, 0, 41, 1)
        drawing.box("NWell", 39, -1, 42, 2)
        self.assertAlmostEqual(self.measure_latchup(drawing), 2.0, places=2)

    def test_latchup_worst_in_both_orders(self):
        for order in ((5, 15), (15, 5)):
            drawing = Drawing()
            drawing.tie(0, 0, 1, 1)
            for gap in order:
                drawing.box("Activ", 1 + gap - 0.5, 0, 1 + gap, 1)
            self.assertAlmostEqual(self.measure_latchup(drawing), 15.0, places=2)

    def test_latchup_without_ties(self):
        drawing = Drawing(tie=False)
        drawing.box("Activ", 0, 0, 1, 1)
        drawing.box("pSD", 800, 800, 801, 801)
        self.assertEqual(self.measure_latchup(drawing), float("inf"))

    # Metal1 beside a line wider than 0.3 um
    def test_metal1_wide_space(self):
        self.assertAlmostEqual(self.measure_spacing(self.pair("Metal1", 0.4, 0.21, 2.0), "M1.e"), 0.21, places=3)
        self.assertAlmostEqual(self.measure_spacing(self.pair("Metal1", 0.4, 0.23, 2.0), "M1.e"), 0.23, places=3)

    def test_metal1_narrow_or_short(self):
        self.assertIsNone(self.measure_spacing(self.pair("Metal1", 0.3, 0.2, 2.0), "M1.e"))
        self.assertIsNone(self.measure_spacing(self.pair("Metal1", 0.4, 0.2, 0.9), "M1.e"))

    # Metal2 to Metal5 beside a line wider than 0.39 um
    def test_metal2_wide_space(self):
        self.assertAlmostEqual(self.measure_spacing(self.pair("Metal2", 0.4, 0.23, 1.5), "M2.e"), 0.23, places=3)
        self.assertIsNone(self.measure_spacing(self.pair("Metal2", 0.39, 0.23, 1.5), "M2.e"))

    def test_metal5_wide_space(self):
        self.assertAlmostEqual(self.measure_spacing(self.pair("Metal5", 0.5, 0.25, 3.0), "M5.e"), 0.25, places=3)

    # 0.6 um where width and run both pass 10 um
    def test_metal3_very_wide(self):
        self.assertAlmostEqual(self.measure_spacing(self.pair("Metal3", 10.5, 0.5, 11.0), "M3.f"), 0.5, places=3)
        self.assertIsNone(self.measure_spacing(self.pair("Metal3", 10.5, 0.5, 9.5), "M3.f"))
        self.assertIsNone(self.measure_spacing(self.pair("Metal3", 9.9, 0.5, 11.0), "M3.f"))

    # TopMetal2 beside a line wider than 5 um over a run above 50 um
    def test_topmetal2_wide(self):
        self.assertAlmostEqual(self.measure_spacing(self.pair("TopMetal2", 5.5, 4.5, 60.0, 2.0), "TM2.bR"), 4.5, places=3)
        self.assertAlmostEqual(self.measure_spacing(self.pair("TopMetal2", 5.5, 5.5, 60.0, 2.0), "TM2.bR"), 5.5, places=3)
        self.assertIsNone(self.measure_spacing(self.pair("TopMetal2", 5.5, 4.5, 40.0, 2.0), "TM2.bR"))

    def test_spacing_worst_in_both_orders(self):
        for spaces in ((0.23, 0.3), (0.3, 0.23)):
            drawing = Drawing()
            drawing.box("Metal2", 0, 0, 2, 0.5)
            drawing.box("Metal2", 0, 0.5 + spaces[0], 2, 0.7 + spaces[0])
            drawing.box("Metal2", 0, -spaces[1] - 0.2, 2, -spaces[1])
            self.assertAlmostEqual(self.measure_spacing(drawing, "M2.e"), 0.23, places=3)

    # the command: exit status and the failures that must stop it
    def run_rules(self, *paths):
        return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "rules.py"), *paths],
                              capture_output=True, text=True)

    def test_command_passes_a_clean_layout(self):
        drawing = Drawing()
        drawing.tie(0, 0, 1, 1)
        drawing.box("Activ", 2, 0, 3, 1)
        result = self.run_rules(drawing.write(self.folder.name))
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("0 violations", result.stdout)

    def test_command_fails_a_violation(self):
        drawing = self.pair("Metal4", 0.4, 0.22, 2.0)
        result = self.run_rules(drawing.write(self.folder.name))
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("M4.e    least space 0.220", result.stdout)

    def test_command_fails_a_missing_file(self):
        result = self.run_rules(os.path.join(self.folder.name, "absent.gds"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no such file", result.stdout)

    def test_command_fails_a_garbled_file(self):
        path = os.path.join(self.folder.name, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(b"\x00\x06\x00\x02\x02\x58 not a layout")
        self.assertNotEqual(self.run_rules(path).returncode, 0)

    def test_command_fails_a_missing_layer(self):
        drawing = Drawing()
        drawing.cell.shapes(drawing.layout.layer(*rules.LAYERS["Metal3"])).clear()
        result = self.run_rules(drawing.write(self.folder.name))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("layer Metal3", result.stdout)


if __name__ == "__main__":
    unittest.main()
