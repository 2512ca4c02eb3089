import unittest

from arleqchar import liberty, writelib

CFG = {"library": "T", "slews": [0.01, 0.1], "loads": {"x1": [0.001, 0.01]},
       "corners": {"tt_025C_1v80": {"lib": "tt", "temp": 25, "vdd": 1.8}},
       "cells": {"INV": {"kind": "comb", "loads": "x1", "footprint": "INV",
                         "outputs": {"Y": "(!A)"}},
                 "TIE": {"kind": "tie", "outputs": {"HI": "1"}}}}
T = [[0.01, 0.02], [0.03, 0.04]]
INV = {"cell": "INV", "corner": "tt_025C_1v80", "kind": "comb", "vdd": 1.8, "netlist_sha256": "0" * 16,
       "inputs": ["A"], "outputs": ["Y"], "functions": {"Y": "(!A)"},
       "leakage": [{"when": "!A", "nW": 0.001}, {"when": "A", "nW": -1e-12}],
       "slews": [0.01, 0.1], "loads": [0.001, 0.01],
       "pincap": {"A": {"rise": 0.0027, "fall": 0.0029}},
       "arcs": [{"output": "Y", "pin": "A", "when": "", "sense": "negative_unate",
                 "tables": {k: T for k in ("cell_rise", "cell_fall", "rise_transition",
                                           "fall_transition", "rise_power", "fall_power")}}]}
TIE = {"cell": "TIE", "corner": "tt_025C_1v80", "kind": "tie", "vdd": 1.8, "netlist_sha256": "1" * 16,
       "inputs": [], "outputs": ["HI"], "functions": {"HI": "1"},
       "leakage": [{"when": "", "nW": 0.0}], "slews": [], "loads": [], "pincap": {}, "arcs": []}


DIODE = {"cell": "DIODE", "corner": "tt_025C_1v80", "kind": "diode", "vdd": 1.8, "netlist_sha256": "2" * 16,
         "inputs": ["DIODE"], "outputs": [], "functions": {},
         "leakage": [{"when": "!DIODE", "nW": -0.0}, {"when": "DIODE", "nW": 3.2e-06}],
         "slews": [], "loads": {}, "load_class": {}, "arcs": [],
         "pincap": {"DIODE": {"rise": 0.00113, "fall": 0.00111}}}


class TestWriteLib(unittest.TestCase):
    def text(self):
        lib = writelib.build(CFG, "tt_025C_1v80", [INV, TIE], {"INV": 0.96 * 3.33, "TIE": 0.96 * 3.33})
        return lib.text(writelib.header(CFG, "tt_025C_1v80", [INV, TIE], None))

    def test_structure(self):
        r = liberty.parse(self.text())
        self.assertEqual(r.args, ["T__tt_025C_1v80"])
        inv = r.find("cell", "INV")[0]
        self.assertEqual(inv.get("area"), "3.1968")
        self.assertEqual(inv.get("cell_leakage_power"), "0.000500000")   # negative clamped to 0
        a = inv.find("pin", "A")[0]
        self.assertEqual(a.get("capacitance"), "0.002800")
        y = inv.find("pin", "Y")[0]
        t = y.find("timing")[0]
        self.assertEqual(t.get("timing_sense"), "negative_unate")
        self.assertEqual(liberty.read_table(t.find("cell_fall")[0])[2], T)
        self.assertEqual(y.get("max_capacitance"), "0.010000")
        self.assertEqual(len(y.find("internal_power")), 1)
        tie = r.find("cell", "TIE")[0]
        self.assertEqual(tie.find("pin", "HI")[0].get("function"), "1")
        self.assertEqual(len(r.find("lu_table_template")), 1)

    def test_weak_output_takes_its_own_load_class(self):
        cfg = dict(CFG, loads={"x1": [0.001, 0.01], "xh": [0.001, 0.004]},
                   cells=dict(CFG["cells"], MD={"kind": "comb", "loads": "x1", "out_loads": {"D": "xh"},
                                                "outputs": {"Y": "(!A)", "D": "(!A)"}}))
        arc = INV["arcs"][0]
        md = dict(INV, cell="MD", outputs=["Y", "D"], functions={"Y": "(!A)", "D": "(!A)"},
                  arcs=[arc, dict(arc, output="D")])
        r = liberty.parse(writelib.build(cfg, "tt_025C_1v80", [md], {"MD": 1.0}).text(""))
        cell = r.find("cell", "MD")[0]
        y, d = cell.find("pin", "Y")[0], cell.find("pin", "D")[0]
        self.assertEqual(y.get("max_capacitance"), "0.010000")
        self.assertEqual(d.get("max_capacitance"), "0.004000")
        self.assertEqual(d.find("timing")[0].find("cell_rise")[0].args, ["delay_xh_2x2"])
        self.assertEqual(liberty.read_table(d.find("timing")[0].find("cell_rise")[0])[1], [0.001, 0.004])
        self.assertEqual(y.find("timing")[0].find("cell_rise")[0].args, ["delay_x1_2x2"])

    def test_diode_cell(self):
        cfg = dict(CFG, cells=dict(CFG["cells"], DIODE={"kind": "diode", "footprint": "RH_DIODE", "inputs": ["DIODE"]}))
        text = writelib.build(cfg, "tt_025C_1v80", [INV, DIODE], {"INV": 1.0, "DIODE": 0.96 * 3.33}).text(
            writelib.header(cfg, "tt_025C_1v80", [INV, DIODE], None))
        self.assertIn("Antenna diode cells (kind diode", text)
        cell = liberty.parse(text).find("cell", "DIODE")[0]
        self.assertEqual(cell.get("area"), "3.1968")
        self.assertEqual(cell.get("cell_footprint"), "RH_DIODE")
        self.assertEqual(cell.get("cell_leakage_power"), "0.000001600")
        self.assertEqual([(lp.get("when"), lp.get("value")) for lp in cell.find("leakage_power")],
                         [("!DIODE", "0.000000000"), ("DIODE", "0.000003200")])
        (pin,) = cell.find("pin")                                 # the one pin, an input, no arcs
        self.assertEqual(pin.args, ["DIODE"])
        self.assertEqual(pin.get("direction"), "input")
        self.assertEqual(pin.get("capacitance"), "0.001120")
        self.assertEqual(pin.find("timing"), [])
        # libs without a diode cell keep their header
        self.assertNotIn("Antenna diode", self.text())

    def test_byte_identical(self):
        self.assertEqual(self.text(), self.text())


if __name__ == "__main__":
    unittest.main()
