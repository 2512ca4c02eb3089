import unittest

from arleqchar import lef, logic, spice


class TestLogic(unittest.TestCase):
    def test_inverter_buffer(self):
        self.assertEqual(logic.arcs("(!A)", ["A"]), [("A", [({}, "negative_unate")])])
        self.assertEqual(logic.arcs("(A)", ["A"]), [("A", [({}, "positive_unate")])])

    def test_nand_and_xor(self):
        arcs = dict(logic.arcs("!(A&B)", ["A", "B"]))
        self.assertEqual(arcs["A"], [({"B": 1}, "negative_unate")])
        x = dict(logic.arcs("(A^B)", ["A", "B"]))
        self.assertEqual(x["A"], [({"B": 0}, "positive_unate"), ({"B": 1}, "negative_unate")])
        self.assertEqual(logic.arc_sense(x["A"]), "non_unate")
        self.assertEqual(logic.when({"B": 1, "C": 0}), "B&!C")

    def test_majority(self):
        arcs = dict(logic.arcs("(A&B)|(A&C)|(B&C)", ["A", "B", "C"]))
        self.assertEqual(arcs["A"], [({"B": 0, "C": 1}, "positive_unate"),
                                     ({"B": 1, "C": 0}, "positive_unate")])
        self.assertEqual([logic.when(st) for st, _ in arcs["C"]], ["!A&B", "A&!B"])

    def test_constants(self):
        self.assertEqual(logic.evaluate("1", {}), 1)
        self.assertEqual(logic.pins("(A&B)|!C"), ["A", "B", "C"])


class TestLef(unittest.TestCase):
    def test_sizes(self):
        text = """MACRO RH_INV_X1
  CLASS CORE ;
  SIZE 0.960 BY 3.330 ;
  PIN A
  END A
END RH_INV_X1
MACRO RH_FILL1
  SIZE 0.480 BY 3.330 ;
END RH_FILL1
"""
        self.assertEqual(lef.sizes(text), {"RH_INV_X1": (0.96, 3.33), "RH_FILL1": (0.48, 3.33)})


class TestSpice(unittest.TestCase):
    def test_ports(self):
        n = "* x\n.subckt RH_INV_X1 A VGND VNB VPB VPWR Y\nX0 Y A\n.ends\n"
        self.assertEqual(spice.subckt_ports(n, "RH_INV_X1"), ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
        with self.assertRaises(ValueError):
            spice.subckt_ports(n, "RH_BUF_X2")

    def test_parse_log(self):
        vals = " ".join(["1.5E-09"] * len(spice.RES_FIELDS))
        log = f"""Circuit: x
LEAK 0 -1.23e-12
LEAK 1 4.5E-13
RES 0 3 {vals}
DONE
"""
        res, leak, done = spice.parse_log(log)
        self.assertTrue(done)
        self.assertEqual(leak, {0: -1.23e-12, 1: 4.5e-13})
        self.assertEqual(res[(0, 3)]["o1"], 1.5e-9)

    def test_parse_log_rejects_failed_measure(self):
        bad = "RES 0 0 " + " ".join(["1e-9"] * (len(spice.RES_FIELDS) - 1)) + " $&ti2"
        with self.assertRaises(ValueError):
            spice.parse_log(bad)

    def test_deck_shape(self):
        copies = spice.plan({}, ["A"], [("Y", [("A", [({}, "negative_unate")])])], [0.001, 0.01])
        corner = {"name": "tt_025C_1v80", "lib": "tt", "temp": 25, "vdd": 1.8}
        args = ("RH_INV_X1", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A"], ["Y"],
                copies, [{"A": 0}, {"A": 1}], corner, [0.01, 0.05], "m.lib", "n.spice", 2.0)
        d = spice.deck(*args)
        self.assertIn("XD iA 0 0 p p yY RH_INV_X1", d)       # one DUT
        self.assertEqual(d.count("\nop\n"), 2)               # a DC point per leakage state
        self.assertEqual(d.count("\ntran "), 4)               # a transient per (point, slew)
        self.assertEqual(d.count("echo RES"), 4)
        self.assertIn("alter clY = 1e-14", d)                 # the second point's load
        self.assertEqual(d, spice.deck(*args))                # deterministic

    def test_side_inputs_tied_and_unmeasured_output_unloaded(self):
        arcs = [("X", [("A", [({"B": 1}, "positive_unate")])]), ("Z", [("A", [({"B": 0}, "negative_unate")])])]
        copies = spice.plan({}, ["A", "B"], arcs, [0.005])
        corner = {"name": "tt_025C_1v80", "lib": "tt", "temp": 25, "vdd": 1.8}
        d = spice.deck("C2", ["A", "B", "X", "Z", "VGND", "VNB", "VPB", "VPWR"], ["A", "B"], ["X", "Z"],
                       copies, [], corner, [0.05], "m.lib", "n.spice")
        first, second = d.split("echo RES 0 0")
        self.assertIn("alter @viB[pulse] = [ 1.8 1.8", first)
        self.assertIn("alter clX = 5e-15", first)
        self.assertIn("alter clZ = 0.0", first)
        self.assertIn("alter @viB[pulse] = [ 0.0 0.0", second)
        self.assertIn("alter clZ = 5e-15", second)
        self.assertIn("meas tran o1 when v(yZ)=0.9 cross=1", second)

    def test_pin_deck(self):
        corner = {"name": "tt_025C_1v80", "lib": "tt", "temp": 25, "vdd": 1.8}
        args = ("RH_DIODE", ["DIODE", "VGND", "VNB", "VPB", "VPWR"], ["DIODE"], [{"DIODE": 0}, {"DIODE": 1}],
                corner, 0.05, "m.lib", "n.spice", 2.0)
        d = spice.pin_deck(*args)
        self.assertIn("XD iDIODE 0 0 p p RH_DIODE", d)          # one DUT, bodies as in a row
        self.assertIn("option gmin=1e-18", d)                    # leakage: the junction's own fA
        self.assertEqual(d.count("\nop\n"), 2)                   # a DC point per input state
        # the supply's current and the power the input delivers (the diode's current enters there)
        self.assertIn("let lk1 = vs#branch - v(sDIODE)*vqDIODE#branch/1.8", d)
        self.assertEqual(d.count("\ntran "), 1)                   # one transient per input
        self.assertIn("alter @viDIODE[pulse] = [ 0 1.8 1e-10 8.333333333333334e-11", d)
        self.assertIn("echo CAP DIODE $&q1 $&q2", d)
        self.assertNotIn("echo RES", d)                          # no arcs
        self.assertEqual(d, spice.pin_deck(*args))               # deterministic

    def test_parse_caps(self):
        self.assertEqual(spice.parse_caps("x\nCAP DIODE 1.9E-15 -1.8e-15\nDONE\n"), {"DIODE": (1.9e-15, -1.8e-15)})
        with self.assertRaises(ValueError):
            spice.parse_caps("CAP DIODE 1.9E-15 $&q2\n")

    def test_timing(self):
        tr, pw, t2, tstop, tmax = spice.timing(0.06, 0.15, 50.0)
        self.assertAlmostEqual(tr, 1e-10)
        self.assertAlmostEqual(pw, 0.3e-9 + 7.5e-9 + 1e-10)
        self.assertAlmostEqual(tmax, 1e-12)
        self.assertAlmostEqual(spice.timing(1.5, 0.15)[4], 5e-12)            # capped
        self.assertAlmostEqual(spice.timing(1.5, 0.15, tmax_min=10e-12)[4], 10e-12)  # a load's floor wins
        self.assertAlmostEqual(spice.timing(0.01, 0.0005, 50.0, 2.0)[1], 2e-9 + 0.01e-9 / 0.6)


if __name__ == "__main__":
    unittest.main()


class CanonicalNetlistTest(unittest.TestCase):
    """Magic names and orders extracted elements differently from run to run."""

    def test_order_and_names_do_not_matter(self):
        from arleqchar.run import canonical_netlist
        a = ".subckt X A Y\nX0 Y A VGND VNB n w=1\nC0 Y A 0.05f\nC1 A VNB 0.1f\n.ends\n"
        b = ".subckt X A Y\nX1 Y A VGND VNB n w=1\nC0 A VNB 0.1f\nC1 Y A 0.05f\n.ends\n"
        self.assertEqual(canonical_netlist(a), canonical_netlist(b))

    def test_a_changed_value_changes_it(self):
        from arleqchar.run import canonical_netlist
        a = ".subckt X A Y\nC0 Y A 0.05f\n.ends\n"
        b = ".subckt X A Y\nC0 Y A 0.06f\n.ends\n"
        self.assertNotEqual(canonical_netlist(a), canonical_netlist(b))
