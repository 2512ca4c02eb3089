import unittest

from arleqchar import run, spice


class TestPlan(unittest.TestCase):
    LOADS = [0.0005, 0.0015, 0.005, 0.012, 0.03, 0.07, 0.15]

    def test_step_floor_by_load(self):
        cfg = {"step_floor": {"first": [4, 6], "ps": [1, 5, 10]}}
        self.assertEqual([run.step_floor(cfg, j) for j in range(7)],
                         [1e-12] * 4 + [5e-12] * 2 + [10e-12])
        self.assertEqual(run.step_floor({}, 6), spice.TMAX_MIN)   # not configured

    def test_cell_io_takes_pins_without_arcs(self):
        self.assertEqual(run.cell_io({"kind": "diode", "inputs": ["DIODE"]}), (["DIODE"], []))
        self.assertEqual(run.cell_io({"kind": "comb", "outputs": {"Y": "(!A)"}}), (["A"], ["Y"]))

    def test_outputs_take_their_own_loads_and_settle(self):
        arcs = [("X", [("A", [({}, "positive_unate")])]), ("DIS", [("A", [({}, "positive_unate")])])]
        small = [0.0005, 0.005, 0.04]
        cs = spice.plan({}, ["A"], arcs, {"X": self.LOADS, "DIS": small}, {"X": 50.0, "DIS": 150.0},
                        lambda j: run.step_floor({"step_floor": {"first": [4, 6], "ps": [1, 5, 10]}}, j))
        self.assertEqual(len(cs), 7 + 3)
        self.assertEqual(sorted(c.k for c in cs), list(range(10)))   # every point once, numbered
        dis = [c for c in cs if c.out == "DIS"]
        self.assertEqual([c.load_pf for c in dis], small)
        self.assertEqual({c.settle for c in dis}, {150.0})
        self.assertEqual(cs[6].tmin, 10e-12)


if __name__ == "__main__":
    unittest.main()


class TestStableNetlist(unittest.TestCase):
    A = (".subckt X A Y VPWR VGND\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.74\n+ l=0.15\n"
         "X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15\nC0 A Y 0.05f\nC1 VPWR A 0.04f\n.ends\n")
    # the same circuit in Magic's other order, other names, one capacitor's nodes swapped
    B = (".subckt X A Y VPWR VGND\nC7 A VPWR 0.04f\nX5 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15\n"
         "C3 Y A 0.05f\nX2 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.74 l=0.15\n.ends\n")

    def test_order_and_names_do_not_matter(self):
        a, b = run.stable_netlist(self.A), run.stable_netlist(self.B)
        self.assertEqual(a, b)
        self.assertIn("X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.74 l=0.15\n", a)  # continuation joined
        self.assertEqual(a.count("\nC"), 2)

    def test_other_circuit_differs(self):
        self.assertNotEqual(run.stable_netlist(self.A), run.stable_netlist(self.A.replace("0.05f", "0.06f")))
