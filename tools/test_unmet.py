"""reports/unmet.md, the one list of unmet figures: well formed, and in step with the issue aims
that reports/hardened_cells.md judges (a NOT met there has its row here; a met aim has none).
Run: python3 -m unittest discover -s tools -p "test_*.py" """
import os
import re
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from unmet import ROOT, UNMET, rows  # noqa: E402  (the parser make test's print counts with)

HARDENED = os.path.join(ROOT, "reports", "hardened_cells.md")
ROW_CELLS = os.path.join(ROOT, "reports", "row_cells.md")
# cells whose aim is "no larger than the hs cell beside them" (issue 14): reports/row_cells.md's
# area ratio above 1.00 must have an "<cell> area" row here, at or below 1.00 none
AREA_AIM = ["RH_NAND2_X1", "RH_NAND2_X2", "RH_NOR2_X1", "RH_NOR2_X2", "RH_DIODE"]


def area_ratios(text):
    """{cell: area ratio} from the area table of reports/row_cells.md."""
    out = {}
    for ln in text.splitlines():
        c = [x.strip() for x in ln.strip().strip("|").split("|")]
        if ln.startswith("| RH_") and len(c) >= 7 and re.fullmatch(r"\d+\.\d+", c[6]):
            out[c[0]] = float(c[6])
    return out


def aim_verdicts(text):
    """{(cell, 'area' | 'clock->Q'): met?} from the report's aim lines."""
    out = {}
    for m in re.finditer(r"^- (RH_\w+): .*$", text, re.M):
        line = m.group(0)
        a = re.search(r"area \*\*(NOT met|met)\*\*", line)
        if a:
            out[(m.group(1), "area")] = a.group(1) == "met"
        c = re.search(r"clock->Q .*?\*\*(NOT met|met)\*\*", line)
        if c:
            out[(m.group(1), "clock->Q")] = c.group(1) == "met"
    return out


class Unmet(unittest.TestCase):
    def setUp(self):
        for p in (UNMET, HARDENED):
            self.assertTrue(os.path.isfile(p), f"{p} missing (it is committed: git checkout it)")
        self.rows = rows(open(UNMET).read())
        self.aims = aim_verdicts(open(HARDENED).read())

    def test_rows_are_complete(self):
        self.assertTrue(self.rows)
        for r in self.rows:
            self.assertEqual(len(r), 4, r)
            self.assertTrue(all(r), f"empty column in {r}")

    def test_report_aims_found(self):
        # the parser must see the aim lines, or the next test proves nothing
        self.assertIn(("RH_DICE_DFF_X1", "area"), self.aims)
        self.assertIn(("RH_DICE_DFF_X1", "clock->Q"), self.aims)

    def test_in_step_with_hardened_report(self):
        figures = {r[0] for r in self.rows}
        for (cell, what), met in self.aims.items():
            name = f"{cell} {what}" if what == "area" else f"{cell} clock->Q, tt"
            if met:
                self.assertNotIn(name, figures, f"{name} is met in {HARDENED}: remove its row")
            else:
                self.assertIn(name, figures, f"{name} NOT met in {HARDENED}: add a row to {UNMET}")

    def test_in_step_with_row_cells_area(self):
        ratios = area_ratios(open(ROW_CELLS).read())
        figures = {r[0] for r in self.rows}
        for cell in AREA_AIM:
            self.assertIn(cell, ratios, f"{cell} has no area ratio in {ROW_CELLS}")
            if ratios[cell] > 1.0:
                self.assertIn(f"{cell} area", figures, f"{cell} area {ratios[cell]}x hs: add a row to {UNMET}")
            else:
                self.assertNotIn(f"{cell} area", figures, f"{cell} area {ratios[cell]}x hs is met: remove its row")

    def test_area_parser(self):
        t = "| RH_A | 6 | 9.590 | nand2_1 | 3 | 4.795 | 2.00 | 0 errors |\n| RH_B | 2 | 3.197 | d | 2 | 3.197 | 1.00 | x |\n"
        self.assertEqual(area_ratios(t), {"RH_A": 2.0, "RH_B": 1.0})

    def test_parser_sees_a_met_and_a_missing_row(self):
        # the must-fail side of the two checks above, on made-up text
        t = "- RH_X: 1 um^2 = 1.0x hs a: area **met**.\n- RH_Y: 2 um^2: area **NOT met**; clock->Q tt 1 / 2 ps = 1.4x / 1.5x: **NOT met**.\n"
        self.assertEqual(aim_verdicts(t), {("RH_X", "area"): True, ("RH_Y", "area"): False,
                                           ("RH_Y", "clock->Q"): False})
        self.assertEqual(rows("| a | b | c | d |\n|---|---|---|---|\n| x | y | z | w |\n"), [["x", "y", "z", "w"]])


if __name__ == "__main__":
    unittest.main()
