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

    def test_off_grid_value_is_refused(self):
        with self.assertRaises(ValueError):
            gen.u(0.1234)


if __name__ == "__main__":
    unittest.main()
