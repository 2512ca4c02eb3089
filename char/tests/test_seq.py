import itertools
import os
import tempfile
import unittest

from arleqchar import liberty, seq, seqmodel, writelib

FF = {"kind": "ff", "clock": "CLK", "active": 1, "data": "D", "output": "Q"}
FFR = dict(FF, clear="RESET_B")
LATN = {"kind": "latch", "clock": "GATE_N", "active": 0, "data": "D", "output": "Q"}


class TestModel(unittest.TestCase):
    def test_next_q(self):
        st = {"CLK": 0, "D": 1}
        self.assertEqual(seqmodel.next_q(FF, st, dict(st, CLK=1), 0), 1)      # rising edge
        self.assertEqual(seqmodel.next_q(FF, dict(st, CLK=1), st, 0), 0)      # falling: hold
        self.assertEqual(seqmodel.next_q(FF, st, dict(st, D=0), 1), 1)        # data alone: hold
        r = {"CLK": 1, "D": 1, "RESET_B": 1}
        self.assertEqual(seqmodel.next_q(FFR, r, dict(r, RESET_B=0), 1), 0)   # async clear
        self.assertEqual(seqmodel.next_q(LATN, {"GATE_N": 1, "D": 1}, {"GATE_N": 0, "D": 1}, 0), 1)
        self.assertEqual(seqmodel.next_q(LATN, {"GATE_N": 1, "D": 1}, {"GATE_N": 1, "D": 0}, 1), 1)

    def test_leakage_walk_keeps_q_and_covers_states(self):
        for spec in (FF, FFR, LATN):
            pins = seqmodel.inputs_of(spec)
            for q in (0, 1):
                steps, visit = seqmodel.leakage_walk(spec, q)
                cur = seqmodel.quiet_inputs(spec, q)
                for p, v in steps:
                    new = dict(cur, **{p: v})
                    self.assertEqual(seqmodel.next_q(spec, cur, new, q), q, (spec, q, p, v))
                    cur = new
                want = [dict(zip(pins, b)) for b in itertools.product((0, 1), repeat=len(pins))]
                want = [s for s in want if seqmodel.valid(spec, s, q)]
                self.assertEqual(sorted(tuple(sorted(s.items())) for _, s in visit),
                                 sorted(tuple(sorted(s.items())) for s in want))
        # 4 states per Q for a plain flop; a cleared flop cannot hold Q = 1 with RESET_B = 0
        self.assertEqual(len(seqmodel.leakage_walk(FFR, 1)[1]), 4)
        self.assertEqual(len(seqmodel.leakage_walk(FFR, 0)[1]), 8)
        self.assertEqual(seqmodel.when({"D": 1, "CLK": 0}, 0, "Q"), "!CLK&D&!Q")

    def test_pwl(self):
        pts = seqmodel.pwl(0, [(1e-9, 1, 0.2e-9), (3e-9, 0, 0.2e-9)], 1.8)
        want = [(0.0, 0.0), (0.9e-9, 0.0), (1.1e-9, 1.8), (2.9e-9, 1.8), (3.1e-9, 0.0)]
        self.assertEqual(len(pts), len(want))
        for (t, v), (tw, vw) in zip(pts, want):
            self.assertAlmostEqual(t, tw, delta=1e-18)
            self.assertEqual(v, vw)
        with self.assertRaises(ValueError):
            seqmodel.pwl(0, [(1e-9, 1, 1e-9), (1.2e-9, 0, 1e-9)], 1.8)


class TestSession(unittest.TestCase):
    def test_parse_meas(self):
        text = """ngspice 12 -> meas tran m_0_r_o when v(q0)=0.9 rise=1
m_0_r_o             =  1.733839e-10
m_0_r_e             =  -5.29696e-14 from=  1.61667e-09 to=  1.95833e-09
Error: measure  m_0_f_o  when(WHEN) : out of interval
 meas tran m_0_f_o when v(q0)=0.9 fall=1 failed!
"""
        self.assertEqual(seq.parse_meas(text), {"m_0_r_o": 1.733839e-10, "m_0_r_e": -5.29696e-14})


class FakeCell:
    cslews = [0.01, 0.25, 1.5]


class TestSearch(unittest.TestCase):
    """The search against a known margin function (no simulator): push-out margin falls
    to -inf (no capture) 30 ps below the threshold, like a real setup curve."""

    def run_search(self, x0, guess, ref=0.3e-9):
        calls = []

        def margin(cell, run, trial, x, sr, sc, ref_):
            calls.append(x)
            if x < x0 - 30e-12:
                return float("-inf")
            return (x - x0) * 2.0     # margin: 2 ps of delay per ps of offset
        old = seq.trial_one
        seq.trial_one = margin
        try:
            t = seq.Trial(None, lambda sr, sc: ref)
            x, n = seq.search(FakeCell(), None, t, 0.01, 0.01, guess, "test")
        finally:
            seq.trial_one = old
        return x * 1e-9, n, calls

    def test_finds_threshold(self):
        for x0, guess in [(0.137e-9, (0.0, 0.25e-9)), (-0.2e-9, (0.0, 0.25e-9)), (0.9e-9, (0.1e-9, 0.13e-9))]:
            x, n, calls = self.run_search(x0, guess)
            self.assertAlmostEqual(x, x0, delta=1e-12)
            self.assertLessEqual(n, 14)
            self.assertEqual(len(calls), n)

    def test_narrowest_pulse(self):
        # passes everywhere above the narrowest stimulus: the lower limit is returned
        old = seq.trial_one
        seq.trial_one = lambda *a: 1e-12
        try:
            t = seq.Trial(None, lambda sr, sc: 1e-10, lo=lambda sr, sc: 0.4e-9)
            x, n = seq.search(FakeCell(), None, t, 0.25, 0.25, (0.3e-9, 0.5e-9), "test")
        finally:
            seq.trial_one = old
        self.assertAlmostEqual(x, 0.4, places=9)


T7 = [[0.1, 0.2], [0.3, 0.4]]
C3 = [[0.11, 0.12, 0.13], [0.21, 0.22, 0.23], [0.31, 0.32, 0.33]]
CFG = {"library": "T", "slews": [0.01, 0.1], "loads": {"x1": [0.001, 0.005]},
       "constraint_slews": [0.01, 0.05, 0.1], "constraint_load": 0.005,
       "corners": {"tt_025C_1v80": {"lib": "tt", "temp": 25, "vdd": 1.8}},
       "cells": {"DFFR": dict(FFR, loads="x1", footprint="DFFR"),
                 "LATN": dict(LATN, loads="x1", footprint="LATN")}}


def seq_json(name, spec, clear=False):
    tabs = {k: T7 for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                            "rise_power", "fall_power")}
    arcs = [{"output": "Q", "pin": spec["clock"], "when": "", "sense": "non_unate",
             "type": "rising_edge" if spec["active"] else "falling_edge", "tables": tabs}]
    pins = seqmodel.inputs_of(spec)
    if clear:
        arcs.append({"output": "Q", "pin": "RESET_B", "when": "", "sense": "positive_unate", "type": "clear",
                     "tables": {k: T7 for k in ("cell_fall", "fall_transition", "fall_power")}})
    return {"cell": name, "corner": "tt_025C_1v80", "kind": spec["kind"], "vdd": 1.8,
            "netlist_sha256": "2" * 16, "inputs": pins, "outputs": ["Q"],
            "seq": {k: spec[k] for k in ("clock", "active", "data", "output", "clear") if k in spec},
            "leakage": [{"when": "!CLK&!D&!Q", "nW": 0.05}, {"when": "CLK&D&Q", "nW": 0.07}],
            "slews": [0.01, 0.1], "loads": [0.001, 0.005], "cslews": [0.01, 0.05, 0.1], "cload": 0.005,
            "pincap": {p: {"rise": 0.002, "fall": 0.0022} for p in pins},
            "clock_power": {spec["clock"]: {"rise_power": [0.01, 0.02], "fall_power": [0.03, 0.04]}},
            "arcs": arcs,
            "constraints": [{"type": "setup_rising", "pin": "D", "related": spec["clock"],
                             "rise_constraint": C3, "fall_constraint": C3}],
            "mpw": [{"pin": spec["clock"], "rise_constraint": [0.2, 0.3, 0.4]}]}


class TestWriteSeq(unittest.TestCase):
    def lib(self):
        cells = [seq_json("DFFR", FFR, clear=True), seq_json("LATN", LATN)]
        lib = writelib.build(CFG, "tt_025C_1v80", cells, {"DFFR": 10.0, "LATN": 8.0})
        return lib.text(writelib.header(CFG, "tt_025C_1v80", cells, None))

    def test_groups(self):
        text = self.lib()
        self.assertEqual(text, self.lib())                      # deterministic bytes
        self.assertIn("push-out", text.split("*/")[0])          # criterion stated in the header
        r = liberty.parse(text)
        ff = r.find("cell", "DFFR")[0]
        st = ff.find("ff")[0]
        self.assertEqual((st.get("clocked_on"), st.get("next_state"), st.get("clear")), ("CLK", "D", "!RESET_B"))
        clk = ff.find("pin", "CLK")[0]
        self.assertEqual(clk.get("clock"), "true")
        ip = clk.find("internal_power")[0]
        self.assertEqual(liberty.nums(ip.find("fall_power")[0].get("values")[0]), [0.03, 0.04])
        w = clk.find("timing")[0]
        self.assertEqual(w.get("timing_type"), "min_pulse_width")
        self.assertEqual(liberty.nums(w.find("rise_constraint")[0].get("values")[0]), [0.2, 0.3, 0.4])
        d = ff.find("pin", "D")[0].find("timing")[0]
        self.assertEqual((d.get("related_pin"), d.get("timing_type")), ("CLK", "setup_rising"))
        self.assertEqual(liberty.read_table(d.find("rise_constraint")[0])[2], C3)
        q = ff.find("pin", "Q")[0]
        self.assertEqual(q.get("function"), "IQ")
        types = [(t.get("related_pin"), t.get("timing_type")) for t in q.find("timing")]
        self.assertEqual(types, [("CLK", "rising_edge"), ("RESET_B", "clear")])
        clr = q.find("timing")[1]
        self.assertEqual(clr.find("cell_rise"), [])
        self.assertEqual(liberty.read_table(clr.find("cell_fall")[0])[2], T7)
        lat = r.find("cell", "LATN")[0].find("latch")[0]
        self.assertEqual((lat.get("enable"), lat.get("data_in")), ("!GATE_N", "D"))
        names = [t.args[0] for t in r.find("lu_table_template")]
        self.assertIn("constraint_3x3", names)
        self.assertIn("width_3", names)


if __name__ == "__main__":
    unittest.main()


def load_specify():
    """checks/specify.py is a script, not a package module: load it by path."""
    import importlib.util
    import os
    here = os.path.dirname(os.path.abspath(__file__))
    sp = importlib.util.spec_from_file_location("specify", os.path.join(here, "..", "checks", "specify.py"))
    specify = importlib.util.module_from_spec(sp)
    sp.loader.exec_module(specify)
    return specify


class TestSpecify(unittest.TestCase):
    def test_edge_paths(self):
        specify = load_specify()
        text = TestWriteSeq().lib()
        with tempfile.TemporaryDirectory() as d:
            open(os.path.join(d, "ARLEQ_RH_SKY130A__tt_025C_1v80.lib"), "w").write(text)
            p = specify.paths(d)
            # T7 interpolated at (50 ps, 5 fF): 0.2 + (0.05 - 0.01) / 0.09 * 0.2 = 0.289
            self.assertEqual(p["DFFR"], ["(posedge CLK => (Q +: D)) = (0.289, 0.289);",
                                         "(negedge RESET_B => (Q +: RESET_B)) = (0.289, 0.289);"])
            self.assertEqual(p["LATN"], ["(negedge GATE_N => (Q +: D)) = (0.289, 0.289);"])
            v = os.path.join(d, "m.v")
            open(v, "w").write("module DFFR (\n);\n  specify\n    // path delays\n"
                               "    $setuphold(posedge CLK, D, 1, 1, n);\n  endspecify\nendmodule\n")
            specify.main([d, "--write", v])
            body = open(v).read()
            self.assertIn("    // path delays\n    (posedge CLK => (Q +: D)) = (0.289, 0.289);\n", body)
            self.assertIn("$setuphold(posedge CLK, D, 1, 1, n);", body)
            specify.main([d, "--write", v])                       # idempotent
            self.assertEqual(open(v).read(), body)

    def test_specparams(self):
        specify = load_specify()
        text = TestWriteSeq().lib()
        with tempfile.TemporaryDirectory() as d:
            open(os.path.join(d, "ARLEQ_RH_SKY130A__tt_025C_1v80.lib"), "w").write(text)
            lim = specify.constraints(d)
            # C3 at (50 ps, 50 ps) is on the grid: 0.22; width 1-D at 50 ps: 0.3 (high pulse only)
            self.assertAlmostEqual(lim["LATN"]["tsetup_D"], 0.22)
            self.assertAlmostEqual(lim["LATN"]["twidth_GATE_N_hi"], 0.3)
            self.assertNotIn("twidth_GATE_N_lo", lim["LATN"])
            v = os.path.join(d, "m.v")
            model = ("module LATN (\n);\n  specparam tsetup_D = 0.200,\n     twidth_GATE_N = 9.9;\n"
                     "  specify\n    // path delays\n    $width(posedge GATE_N, twidth_GATE_N, 0, n);\n"
                     "  endspecify\nendmodule\n"
                     "module DFFR (\n);\n  specparam tsetup_D = 0;\n  specify\n    // path delays\n"
                     "  endspecify\nendmodule\n")
            open(v, "w").write(model)
            with self.assertRaises(SystemExit):                   # old values: --check fails
                specify.main([d, "--check", v])
            specify.main([d, "--write", v])
            body = open(v).read()
            self.assertIn("  specparam tsetup_D = 0.220, twidth_GATE_N = 0.300;\n", body)
            specify.main([d, "--check", v])
            # a limit the Liberty file does not have is an error, not a silent default
            open(v, "w").write(model.replace("tsetup_D", "thold_D"))
            with self.assertRaises(SystemExit):
                specify.main([d, "--write", v])
