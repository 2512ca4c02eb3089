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

    def test_few_arcs_one_session(self):
        cfg = {"load_groups": {"min_arcs": 3, "first": [4, 6]}}
        cs = self.copies(2)
        self.assertEqual(run.load_groups(cfg, cs, self.LOADS), [cs])
        self.assertEqual(len(run.load_groups({}, self.copies(6), self.LOADS)), 1)   # not configured


if __name__ == "__main__":
    unittest.main()
