"""Node identification by connectivity (the extracted netlists may lose the labels).
Run: make -C seu unit (builds the netlists first), or python3 -m unittest discover -s seu
after make -C seu netlists-test. A missing input fails the test, naming the command that builds it."""
import os
import random
import shutil
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import seu  # noqa: E402


def need(path, how):
    """Fail (never skip) when an input of a test is missing, saying what provides it."""
    if not os.path.exists(path):
        raise AssertionError(f"{path} missing: {how} (every netlist these tests read: "
                             "make -C seu netlists-test)")
    return path


def body_of(cell):
    p = os.path.join(seu.BUILD, "xschem", cell + ".spice")
    need(p, f"build it with make -C work {p}")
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

    def composite_flop(self, cell):
        # the flip-flops are composites of two latches: their schematic netlists are hierarchical,
        # so the rings are found on the flat extracted netlist (what `make check` strikes)
        p = need(os.path.join(seu.BUILD, "pex", cell + ".spice"), f"build it with make -C work lpe CELL={cell}")
        ports, body = seu.read_subckt(p, cell)
        devs = seu.devices(body)
        found, how = seu.storage_nodes(cell, devs, ports)
        self.assertEqual(how, "found by connectivity")
        self.assertEqual([lab for lab, _, _ in found], ["M1", "M2", "M3", "M4", "S1", "S2", "S3", "S4"])
        net = {lab: n for lab, n, _ in found}
        self.assertEqual(len(set(net.values())), 8)
        drives = lambda x: {d if s in ("VPWR", "VGND") else s for d, g, s, b, m in devs if g == x}
        self.assertIn("Q", drives(net["S1"]))                  # S1 -> Q inverter
        mq = drives(net["M1"]) - {"VPWR", "VGND"} - set(net.values())
        self.assertEqual(len(mq), 1)                           # M1 -> MQ inverter ...
        mq = mq.pop()
        self.assertTrue(any(g == mq for _, g, _, _, _ in devs))         # ... into the slave
        # stored levels: M1 = M3 = S1 = S3 = !D (the latch convention)
        self.assertEqual([st for _, _, st in found], [False, True, False, True] * 2)

    def test_dff(self):
        self.composite_flop("RH_DICE_DFF_X1")

    def test_latch_p_reset(self):
        self.check("RH_DICE_DLATCHR_P_X1")

    def test_latch_n_reset(self):
        self.check("RH_DICE_DLATCHR_N_X1")

    def test_dffr(self):
        self.composite_flop("RH_DICE_DFFR_X1")

    def test_gg_latch(self):
        self.check("RH_GG_DLATCH_X1")

    def test_quatro_latch(self):
        self.check("RH_QUATRO_DLATCH_X1")



class Voters(unittest.TestCase):
    """The voter check strikes every output at each level it is driven to, at its stated charge,
    and fails on an output excursion through VDD/2."""

    def test_outputs_and_levels(self):
        for cell, want in (("RH_MAJ3_X1", {("X", 0), ("X", 1)}),
                           ("RH_MAJ3D_X1", {("X", 0), ("X", 1), ("DIS", 0), ("DIS", 1)})):
            nodes, _ = seu.storage_nodes(cell, [], [])
            q = {lab: 10.0 + i for i, (lab, _, _) in enumerate(nodes)}
            cases = [k for k in seu.cases_for(cell, nodes, "check", q) if not k.get("write")]
            got = {(k["nodes"][0][0], seu.level(k["nodes"][0][2], k["v"], k["phase"])) for k in cases}
            self.assertEqual(got, want, cell)
            for k in cases:
                self.assertEqual(k["q"], q[k["nodes"][0][0]])
                self.assertFalse(k["expect_flip"])

    def test_check_fails_above_critical_charge(self):
        # a real session: RH_MAJ3_X1 tt struck at 500 fC (critical charge about 28 fC) must fail
        import tempfile
        need(os.path.join(seu.BUILD, "pex", "RH_MAJ3_X1.spice"), "build it with make -C work lpe CELL=RH_MAJ3_X1")
        self.assertTrue(shutil.which("ngspice"), "ngspice not on PATH: a required tool (make setup checks it)")
        need(seu.MODELS, "the sky130A PDK is expected under $PDK_ROOT (make setup checks it)")
        out0 = seu.OUT
        with tempfile.TemporaryDirectory() as d:
            seu.OUT = d
            try:   # the session writes its own folder and .spiceinit, as in make check
                m = seu.run_session("RH_MAJ3_X1", "tt", "check", {"RH_MAJ3_X1": {"X": 500.0}})
                # the session ran in a folder of its own, one ngspice thread
                init = os.path.join(d, "decks", "RH_MAJ3_X1.tt.check", ".spiceinit")
                with open(init) as f:
                    self.assertIn("set num_threads=1\n", f.read())
                self.assertEqual(os.path.dirname(seu.deck_path("RH_MAJ3_X1", "tt", "check")), os.path.dirname(init))
            finally:
                seu.OUT = out0
        self.assertEqual(m["errors"], [])
        bad = seu.judge([m])
        self.assertEqual(len(bad), 2, bad)   # both driven levels of X
        self.assertTrue(all("crosses VDD/2" in b for b in bad), bad)


if __name__ == "__main__":
    unittest.main()
