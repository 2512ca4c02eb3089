"""checks/drive.py: a cell passes when its drive (table slope over load at 50 ps) is within the
corner's tolerance of its reference's, and fails just past it on either side (both tolerances the
committed cells.yaml states)."""
import os
import sys
import unittest

import yaml

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "checks"))
import drive  # noqa: E402
from arleqchar import liberty  # noqa: E402

SLEWS = [0.01, 0.05, 0.2]
LOADS = [0.0005, 0.005, 0.03, 0.07, 0.15]


def cell(name, k):
    """A one-arc cell whose four tables are 20 ps + k * load (ns/pF) at every slew."""
    vals = [[0.02 + k * c for c in LOADS] for _ in SLEWS]
    c = liberty.Group("cell", [f'"{name}"'])
    pin = c.add(liberty.Group("pin", ['"Y"']))
    t = pin.add(liberty.Group("timing", []))
    t.s("related_pin", '"A"')
    for kind in drive.KINDS:
        t.add(liberty.table(kind, "tmpl", SLEWS, LOADS, vals))
    return c


def lib(k_ref, k_cell):
    g = liberty.Group("library", ['"L"'])
    g.add(cell("REF", k_ref))
    g.add(cell("GATE", k_cell))
    return liberty.parse(g.text("/* test */"))


CFG = yaml.safe_load(open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells.yaml")))
TOLS = sorted(set(CFG["drive_tolerance"].values()))


class TestDrive(unittest.TestCase):
    def ratios(self, k, tol):
        rows = drive.check(lib(6.0, k), [("GATE", "REF")], tol)
        self.assertEqual(len(rows), 4)
        return {round(r.ratio, 4) for r in rows}, all(r.ok for r in rows)

    def test_tolerances_stated_per_corner(self):
        self.assertEqual(set(CFG["drive_tolerance"]), set(CFG["corners"]))
        self.assertEqual(TOLS, [0.1, 0.2])

    def test_equal_passes(self):
        for tol in TOLS:
            self.assertEqual(self.ratios(6.0, tol), ({1.0}, True))

    def test_inside_tolerance_passes_both_sides(self):
        for tol in TOLS:
            self.assertTrue(self.ratios(6.0 * (1 + tol - 0.01), tol)[1])
            self.assertTrue(self.ratios(6.0 * (1 - tol + 0.01), tol)[1])

    def test_weaker_just_past_fails(self):
        for tol in TOLS:
            self.assertFalse(self.ratios(6.0 * (1 + tol + 0.01), tol)[1])

    def test_stronger_just_past_fails(self):
        for tol in TOLS:
            self.assertFalse(self.ratios(6.0 * (1 - tol - 0.01), tol)[1])

    def test_missing_reference_is_an_error(self):
        with self.assertRaises(SystemExit):
            drive.check(lib(6.0, 6.0), [("GATE", "NOSUCH")], 0.1)


if __name__ == "__main__":
    unittest.main()
