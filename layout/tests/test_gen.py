"""Unit tests of the layout generator (layout/gen.py) on small descriptions."""
import os
import sys
import unittest

import yaml

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
import gen  # noqa: E402

TPL = yaml.safe_load(open(os.path.join(os.path.dirname(os.path.dirname(HERE)), "tech", "template.yaml")))
INV = {"ports": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
       "islands": [{"wn": 0.74, "wp": 1.12, "seq": ["R", {"g": "A"}, "Y"]}]}


def build(desc, name="T"):
    return gen.Cell(name, desc, TPL).build()


class GeneratorTest(unittest.TestCase):
    def test_deterministic(self):
        self.assertEqual(build(INV).mag_text(), build(INV).mag_text())

    def test_inverter_pins_have_two_access_points(self):
        c = build(INV)
        for pin in ("A", "Y"):
            self.assertGreaterEqual(len(c.access_points[pin]), 2, pin)
        # every access point lies on the li1 and met1 track grids
        for pts in c.access_points.values():
            for x, y in pts:
                self.assertEqual((x - 48) % 96, 0)
                self.assertEqual((y - 37) % 74, 0)

    def test_width_is_whole_sites_and_fixed_bbox(self):
        c = build(INV)
        self.assertEqual(c.width % 96, 0)
        self.assertIn(f"string FIXED_BBOX 0 0 {c.width} 666", c.mag_text())

    def test_too_wide_device_is_refused(self):
        bad = dict(INV, islands=[{"wn": 0.80, "wp": 1.12, "seq": ["R", {"g": "A"}, "Y"]}])
        with self.assertRaises(gen.GenError):
            build(bad)

    def test_sites_below_need_are_refused(self):
        with self.assertRaises(gen.GenError):
            build(dict(INV, sites=1))

    def test_no_room_for_a_net_is_reported(self):
        # Output strips at both ends of the second island must join across
        # the lane, which leaves the driving net no way in.
        bad = {"ports": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
               "islands": [{"wn": 0.55, "wp": 1.0, "seq": ["R", {"g": "A"}, "A_N"]},
                           {"wn": 0.74, "wp": 1.12, "seq": ["X", {"g": "A_N"}, "R", {"g": "A_N"}, "X"]}]}
        with self.assertRaisesRegex(gen.GenError, "no room in the lane for net A_N"):
            build(bad)

    def test_diode_cell(self):
        c = build({"sites": 2, "kind": "diode", "class": "CORE ANTENNACELL",
                   "ports": ["DIODE", "VGND", "VNB", "VPB", "VPWR"]}, "D")
        t = c.mag_text()
        (x1, y1, x2, y2), = c.rects["ndiode"]
        # n+ diffusion in the ndiff zone, diff/tap.9 (0.34) below the nwell, 0.135 from the edges
        self.assertEqual((x1, y1, x2, y2), (27, 56, 165, 289 - 68))
        self.assertEqual(len(c.rects["ndiodec"]), 1)
        self.assertIn("port 1 nsew signal input", t)
        self.assertIn("string LEFclass CORE ANTENNACELL", t)
        pts = c.access_points["DIODE"]
        self.assertGreaterEqual(len(pts), 2)
        for x, y in pts:
            self.assertEqual((x - 48) % 96, 0)
            self.assertEqual((y - 37) % 74, 0)

    def test_diode_cell_needs_one_signal_pin(self):
        with self.assertRaises(gen.GenError):
            build({"sites": 2, "kind": "diode", "ports": ["VGND", "VNB", "VPB", "VPWR"]})

    def test_off_grid_value_is_refused(self):
        with self.assertRaises(ValueError):
            gen.u(0.1234)


if __name__ == "__main__":
    unittest.main()


class RouterTest(unittest.TestCase):
    """layout/route.py on small hand-made problems."""

    def setUp(self):
        import route
        self.route = route

    def router(self):
        R = self.route.Router(400, 400, [], {"pc_ymax": 400, "pc_xmin": 0, "pc_xmax": 400})
        return R

    def test_two_terminals_join_on_li1(self):
        R = self.router()
        a, b = (40, 40, 74, 100), (300, 300, 334, 360)
        R.add("N", "li1", a)
        R.add("N", "li1", b)
        R.route("N", [{"li1": [a]}, {"li1": [b]}], allow_met1=False)
        self.assertGreater(len(R.shapes["N"]["li1"]), 2)

    def test_other_net_keeps_its_spacing(self):
        R = self.router()
        wall = (180, 0, 214, 400)          # another net across the whole cell
        R.add("W", "li1", wall)
        a, b = (40, 180, 74, 240), (320, 180, 354, 240)
        R.add("N", "li1", a)
        R.add("N", "li1", b)
        # li1 alone cannot cross the wall: the route hops under it on poly
        # (two poly contacts) or over it on met1, and every li1 piece keeps li.3
        R.route("N", [{"li1": [a]}, {"li1": [b]}])
        self.assertGreaterEqual(len(R.vias), 2)
        for r in R.shapes["N"]["li1"]:
            gap = max(wall[0] - r[2], r[0] - wall[2])
            self.assertGreaterEqual(gap, 34, r)

    def test_no_layer_left_is_reported(self):
        R = self.router()
        R.add("W", "li1", (180, 0, 214, 400))
        R.add("W", "poly", (150, 0, 250, 400))
        a, b = (40, 180, 74, 240), (320, 180, 354, 240)
        with self.assertRaisesRegex(self.route.RouteError, "net N: no path"):
            R.route("N", [{"li1": [a]}, {"li1": [b]}], allow_met1=False)

    def test_cut_spacing_is_kept(self):
        R = self.router()
        R.vias.append(("M", "viali", (100, 100, 134, 134)))
        self.assertIsNone(R.mcon_ok("N", 150, 117))   # 0.08 um from the cut
        self.assertIsNotNone(R.mcon_ok("N", 250, 117))
