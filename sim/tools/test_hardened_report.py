"""Unit tests for hardened_report.py's data-driven cell table:
python3 -m unittest discover -s sim/tools -p 'test_*.py'"""
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import hardened_report as hr  # noqa: E402

SITE = hr.rowreport.SITE_W * hr.rowreport.SITE_H


class Table(unittest.TestCase):
    def test_table_is_data(self):
        # every entry: a kit cell name and a clock pin (None = combinational); every aim names table cells
        for c, (kn, ck) in hr.HARDENED.items():
            self.assertTrue(c.startswith("RH_"), c)
            self.assertRegex(kn, r"^[a-z0-9]+_\d+$")
            self.assertIn(ck, (None, "GATE", "GATE_N", "CLK"))
        for what, cells, kn, amax, tmax in hr.AIMS:
            self.assertTrue(set(cells) <= set(hr.HARDENED), what)

    def test_drawn_follows_mag(self):
        table = {"RH_A_X1": ("dlxtp_1", "GATE"), "RH_B_X1": ("dfxtp_1", "CLK"), "RH_C_X1": ("maj3_1", None)}
        with tempfile.TemporaryDirectory() as d:
            for c in ("RH_C_X1", "RH_A_X1"):
                open(os.path.join(d, c + ".mag"), "w").close()
            self.assertEqual(hr.drawn(table, d), ["RH_A_X1", "RH_C_X1"])  # table order, B missing

    def test_commands_name_the_cells(self):
        cmds = hr.commands(["RH_A_X1", "RH_C_X1"])
        self.assertIn('CELLS="RH_A_X1 RH_C_X1"', cmds[1])
        self.assertTrue(cmds[2].endswith("-j 2 RH_A_X1 RH_C_X1"))

    def test_aims_from_numbers(self):
        table = {"RH_L_X1": ("dlxtp_1", "GATE"), "RH_F_X1": ("dfxtp_1", "CLK"), "RH_G_X1": ("dfxtp_1", "CLK")}
        aims = [("latch", ["RH_L_X1"], "dlxtp_1", 1.5, None), ("flop", ["RH_F_X1", "RH_G_X1"], "dfxtp_1", 1.6, 1.3)]
        kit = {("hs", "tt", "dlxtp_1"): {"area": 10 * SITE},
               ("hs", "tt", "dfxtp_1"): {"area": 20 * SITE, "tpd_clk_rise": 100.0, "tpd_clk_fall": 100.0}}
        sites = {"RH_L_X1": 16, "RH_F_X1": 32}               # 1.6x (over 1.5) and 1.6x (at the limit)
        ours = {("RH_F_X1", "tt"): {"tpd_clk_rise": 131.0, "tpd_clk_fall": 120.0}}
        with tempfile.TemporaryDirectory() as d:
            for c in ("RH_L_X1", "RH_F_X1"):
                open(os.path.join(d, c + ".mag"), "w").close()
            text = "\n".join(hr.aim_lines(sites, kit, ours, table, aims, d))
        self.assertIn("RH_L_X1: 25.574 um^2 = 1.60x hs dlxtp_1: area **NOT met** (over by", text)
        self.assertIn("1.0 sites", text)
        self.assertIn("RH_F_X1: 51.149 um^2 = 1.60x hs dfxtp_1: area **met**", text)
        self.assertIn("1.31x / 1.20x: **NOT met**", text)
        self.assertIn("RH_G_X1: not drawn", text)


class Kit(unittest.TestCase):
    def test_kind_from_liberty(self):
        lib = hr.KIT[("hd", "tt")]
        # a missing input fails (never skips): the kit's Liberty comes with the PDK
        self.assertTrue(os.path.exists(lib), f"{lib} missing: the sky130A PDK (sky130_fd_sc_hd) is expected "
                        "under $PDK_ROOT (make setup checks it)")
        self.assertEqual(hr.kit_seq(lib, "sky130_fd_sc_hd__dlxtp_1", "GATE")["kind"], "latch")
        ff = hr.kit_seq(lib, "sky130_fd_sc_hd__dfrtp_1", "CLK")
        self.assertEqual(ff["kind"], "flop")
        # the RESET_B arc is kept apart from CLK->Q
        self.assertIn("tpd_reset_b_fall", ff)
        self.assertGreater(ff["tpd_clk_rise"], 0)
        self.assertEqual(hr.kit_comb(lib, "sky130_fd_sc_hd__maj3_1")["kind"], "comb")


if __name__ == "__main__":
    unittest.main()
