"""Node identification by connectivity (the extracted netlists may lose the labels).
Run: python3 -m unittest discover -s seu"""
import os
import random
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import seu  # noqa: E402


def body_of(cell):
    p = os.path.join(seu.BUILD, "xschem", cell + ".spice")
    if not os.path.exists(p):
        raise unittest.SkipTest(f"{p} not built (make -C work {p})")
    return seu.read_subckt(p, cell)


class Rings(unittest.TestCase):
    def check(self, cell):
        ports, body = body_of(cell)
        named, how = seu.storage_nodes(cell, seu.devices(body), ports)
        self.assertEqual(how, "net names = labels")
        # rename every internal net to an anonymous name, as Magic does without labels
        nets = {x for t in body for x in t[1:5]} - set(ports)
        rnd = random.Random(7)
        anon = {n: f"a_{rnd.randrange(10**6)}_{i}#" for i, n in enumerate(sorted(nets))}
        body2 = [[t[0]] + [anon.get(x, x) for x in t[1:5]] + t[5:] for t in body]
        found, how2 = seu.storage_nodes(cell, seu.devices(body2), ports)
        self.assertEqual(how2, "found by connectivity")
        self.assertEqual([(lab, anon[net], st) for lab, net, st in named], found)

    def test_latch_p(self):
        self.check("RH_DICE_DLATCH_P_X1")

    def test_latch_n(self):
        self.check("RH_DICE_DLATCH_N_X1")

    def test_dff(self):
        self.check("RH_DICE_DFF_X1")

    def test_dffr(self):
        self.check("RH_DICE_DFFR_X1")


if __name__ == "__main__":
    unittest.main()
