import unittest

from arleqchar import liberty
from arleqchar.liberty import Group, fnum, table


class TestFormat(unittest.TestCase):
    def test_fnum_fixed_and_no_negative_zero(self):
        self.assertEqual(fnum(0.0123456789), "0.012346")
        self.assertEqual(fnum(-1e-9), "0.000000")
        self.assertEqual(fnum(-0.0), "0.000000")
        self.assertEqual(fnum(2, 1), "2.0")
        self.assertEqual(fnum(-0.25), "-0.250000")

    def test_writer_layout(self):
        g = Group("library", ['"L"'])
        g.s("time_unit", '"1ns"')
        g.c("capacitive_load_unit", "1", '"pf"')
        c = g.add(Group("cell", ['"C"']))
        c.add(table("cell_rise", "t", [0.1, 0.2], [1e-3, 2e-3], [[1, 2], [3, 4]]))
        text = g.text("/* h */")
        self.assertEqual(text.splitlines()[0], "/* h */")
        self.assertIn('    capacitive_load_unit(1, "pf");', text)
        self.assertIn('            values("1.000000, 2.000000", \\\n'
                      '                "3.000000, 4.000000");', text)
        self.assertTrue(text.endswith("}\n"))

    def test_deterministic(self):
        def make():
            g = Group("library", ['"L"'])
            g.add(table("x", "t", [0.01, 0.05], [0.001, 0.005], [[1 / 3, 2 / 3], [1 / 7, -0.0]]))
            return g.text()
        self.assertEqual(make(), make())


class TestReader(unittest.TestCase):
    def test_round_trip(self):
        g = Group("library", ['"L"'])
        g.s("time_unit", '"1ns"')
        cell = g.add(Group("cell", ['"INV"']))
        cell.s("area", "0.96")
        pin = cell.add(Group("pin", ['"Y"']))
        pin.s("function", '"(!A)"')
        t = pin.add(Group("timing", []))
        t.s("related_pin", '"A"')
        t.add(table("cell_rise", "del", [0.01, 0.1, 1.0], [0.001, 0.01],
                    [[0.01, 0.02], [0.03, 0.04], [0.05, 0.06]]))
        r = liberty.parse("/* comment */\n" + g.text())
        self.assertEqual(r.name, "library")
        self.assertEqual(r.args, ["L"])
        self.assertEqual(r.get("time_unit"), "1ns")
        c = r.find("cell", "INV")[0]
        self.assertEqual(c.get("area"), "0.96")
        p = c.find("pin", "Y")[0]
        self.assertEqual(p.get("function"), "(!A)")
        tab = liberty.read_table(p.find("timing")[0].find("cell_rise")[0])
        self.assertEqual(tab[0], [0.01, 0.1, 1.0])
        self.assertEqual(tab[2][2], [0.05, 0.06])

    def test_reads_kit_style(self):
        text = '''library ("k") {
            capacitive_load_unit(1.0000000000, "pf");
            cell ("a") { area : 3.75; pin ("Y") { timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.02");
                    index_2("0.001, 0.002");
                    values("1, 2", \\
                        "3, 4");
                } } } }
        }'''
        r = liberty.parse(text)
        t = liberty.read_table(r.find("cell")[0].find("pin")[0].find("timing")[0].find("cell_fall")[0])
        self.assertEqual(t[2], [[1, 2], [3, 4]])

    def test_interp(self):
        tab = ([0.0, 1.0], [0.0, 2.0], [[0.0, 2.0], [10.0, 12.0]])
        self.assertAlmostEqual(liberty.interp(tab, 0.5, 1.0), 6.0)
        self.assertAlmostEqual(liberty.interp(tab, 0.0, 0.0), 0.0)
        self.assertAlmostEqual(liberty.interp(tab, 2.0, 0.0), 20.0)  # extrapolation


if __name__ == "__main__":
    unittest.main()
