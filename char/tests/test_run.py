import unittest

from arleqchar import run, spice


class TestLoadGroups(unittest.TestCase):
    LOADS = [0.0005, 0.0015, 0.005, 0.012, 0.03, 0.07, 0.15]

    def copies(self, arcs):
        return spice.plan({}, [], [("Y", [(f"P{i}", [({}, "negative_unate")]) for i in range(arcs)])], self.LOADS)

    def test_split_by_load(self):
        cfg = {"load_groups": {"min_arcs": 3, "first": [4, 6]}}
        cs = self.copies(6)
        g = run.load_groups(cfg, cs, self.LOADS)
        self.assertEqual([len(x) for x in g], [24, 12, 6])
        self.assertEqual(sorted(c.k for x in g for c in x), list(range(42)))   # every copy once
        self.assertEqual({c.load_idx for c in g[2]}, {6})
        cfg["load_groups"]["max_copies"] = 10
        g = run.load_groups(cfg, cs, self.LOADS)
        self.assertEqual([len(x) for x in g], [10, 10, 4, 10, 2, 6])
        self.assertEqual(sorted(c.k for x in g for c in x), list(range(42)))

    def test_few_arcs_one_session(self):
        cfg = {"load_groups": {"min_arcs": 3, "first": [4, 6]}}
        cs = self.copies(2)
        self.assertEqual(run.load_groups(cfg, cs, self.LOADS), [cs])
        self.assertEqual(len(run.load_groups({}, self.copies(6), self.LOADS)), 1)   # not configured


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
