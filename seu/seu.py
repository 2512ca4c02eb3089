#!/usr/bin/env python3
"""Single-event critical-charge sweep (issue 7).

One ngspice session per cell and corner. The driver writes a deck whose .control
block walks every case (struck node or node pair, stored state, clock phase) and
bisects the charge inside ngspice (alter of the EXP strike sources), so the
models load once. Each run echoes one RUN line: requested charge, the charge the
sources really delivered (meas INTEG of the ammeter in series with each strike
source), the struck nodes' levels just before the strike, and the output level
after settling; the driver checks all of them (see check_run).

  python3 seu/seu.py sweep  [--cells ..] [--corners ..] [-j N]   full bisection -> build/seu/, reports/seu.md
  python3 seu/seu.py check  [--cells ..] [-j N]                  CI: stated charge (seu/stated.yaml)

Netlist per cell, first found: build/pex/<CELL>.spice (Magic, parasitics),
build/xschem/<CELL>.spice (schematic). The kit's dlxtp_1 is read where it lies
under $PDK_ROOT.
"""
import argparse
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import yaml

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "char"))
from arleqchar.spiceinit import combined_models, write_spiceinit  # noqa: E402
BUILD = os.path.join(ROOT, "build")
OUT = os.environ.get("SEU_OUT") or os.path.join(BUILD, "seu")   # SEU_OUT: a private folder
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(combined_models(), "sky130.lib.spice")
KIT_SPICE = os.path.join(PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

CORNERS = {"tt": dict(lib="tt", temp=25, vdd=1.8), "ss": dict(lib="ss", temp=100, vdd=1.6)}

# strike: I(t) = I0 (exp(-t/TF) - exp(-t/TR)) from TD on, integral I0 (TF - TR)
TR, TF = 10e-12, 150e-12
TD = 1.2e-9           # strike time
TPRE = TD - 10e-12    # stored state read here (before the strike)
SETTLE = 1.0e-9       # output read at TD + SETTLE (6.7 fall time constants)
TCHK = TD + SETTLE
TSTOP = TCHK + 20e-12
TWIN = 0.1e-9         # preset window
# Flip-flops: strike later and read later. The master must be written through its slow D path
# (RH_DICE_DFF_X1 setup 0.93 ns at ss) before the clock edge, and a master-phase strike reaches Q
# through the transparent slave: Q returns only after the master ring has recovered plus the
# slave's D->Q (0.5-0.8 ns at ss). Measured on the extracted DFF: with a 1 ns settle the read
# caught Q still returning (M1, master phase: "critical" 31.7 tt / 22.8 ss fC); with 2 ns and with
# 3 ns no single-node strike flips it up to 500 fC and the pair figures stay within 0.4 fC.
FLOP_TD, FLOP_SETTLE = 2.4e-9, 2.0e-9


def timing(cell):
    """(strike time, settle time) of a cell's decks."""
    c = CELLS.get(cell, {})
    if c.get("kind") == "dff":
        return FLOP_TD, FLOP_SETTLE
    if c.get("late"):
        return FLOP_TD, SETTLE
    return TD, SETTLE
QMAX = 500.0          # fC, top of the sweep range
QRES = 0.1            # fC, bisection resolution
SLEW = 50e-12
CLOAD = "5f"
INTEG_TOL = 0.01      # delivered charge within 1 % (or 0.05 fC) of the request

DICE = ["RH_DICE_DLATCH_P_X1", "RH_DICE_DLATCH_N_X1", "RH_DICE_DLATCHR_P_X1", "RH_DICE_DLATCHR_N_X1",
        "RH_DICE_DFF_X1", "RH_DICE_DFFR_X1"]
QUATRO = ["RH_QUATRO_DLATCH_X1"]   # Quatro latch: single nodes, critical charges stated
GG = ["RH_GG_DLATCH_X1"]       # guard-gate latch: single nodes only (one storage loop, no pairs)
VOTERS = ["RH_MAJ3_X1", "RH_MAJ3_X2", "RH_MAJ3D_X1"]   # outputs struck, stated per output
KIT = ["sky130_fd_sc_hd__dlxtp_1"]

# kind, ports in subckt order, storage rings (prefix), output
CELLS = {
    "RH_DICE_DLATCH_P_X1": dict(kind="latch", gate="GATE", open=1, rings=["X"], out="Q"),
    "RH_DICE_DLATCH_N_X1": dict(kind="latch", gate="GATE_N", open=0, rings=["X"], out="Q"),
    # reset latches: the latch stimulus, RESET_B held high (`reset`); slow write (GATE->Q 0.70 ns
    # at ss), so opened until 1.3 ns and struck at 2.4 ns (`late`, timing())
    "RH_DICE_DLATCHR_P_X1": dict(kind="latch", gate="GATE", open=1, rings=["X"], out="Q", reset="RESET_B", late=True),
    "RH_DICE_DLATCHR_N_X1": dict(kind="latch", gate="GATE_N", open=0, rings=["X"], out="Q", reset="RESET_B", late=True),
    "RH_DICE_DFF_X1": dict(kind="dff", rings=["M", "S"], out="Q"),
    "RH_DICE_DFFR_X1": dict(kind="dff", reset="RESET_B", rings=["M", "S"], out="Q"),
    # guard-gate latch: nodes S (C-element output), A (= !S, guarded), D1, B (delayed A), found
    # by connectivity (find_gg)
    # the guard gate's filter delays a write (its setup is about the filter delay, 528 ps at ss):
    # opened 0.1-0.5 ns, the ss write from the opposite state stopped at Q = 0.73 V; `late`
    # keeps the latch open until 1.3 ns and strikes at 2.4 ns (timing())
    "RH_GG_DLATCH_X1": dict(kind="latch", gate="GATE", open=1, out="Q", gg=True, late=True),
    # Quatro latch: nodes A..D (nfet pairs A-B, C-D; pfet pairs A-D, B-C; A drives Q), found by
    # connectivity (find_quatro)
    "RH_QUATRO_DLATCH_X1": dict(kind="latch", gate="GATE", open=1, out="Q", quatro=True),
    # voters: the outputs are the struck nodes; "driven" = each output's level per phase as a
    # function of the input value v (inputs all v in "static"; A = B = v, C = !v in "split")
    "RH_MAJ3_X1": dict(kind="voter", out="X", driven={"X": {"static": "v"}}),
    "RH_MAJ3_X2": dict(kind="voter", out="X", driven={"X": {"static": "v"}}),
    # with the disagreement flag: DIS = 0 when the inputs are all equal, 1 in "split"
    "RH_MAJ3D_X1": dict(kind="voter", out="X", phases=["static", "split"],
                        driven={"X": {"static": "v", "split": "v"}, "DIS": {"static": 0, "split": 1}}),
    # kit latch: a_560_47# is the stored node (= D), a_713_21# its complement (drives Q's inverter)
    "sky130_fd_sc_hd__dlxtp_1": dict(kind="latch", gate="GATE", open=1, out="Q",
                                     kitnodes={"a_560_47#": 1, "a_713_21#": 0}),
}
PHASES = {"latch": ["opaque"], "dff": ["master", "slave"], "voter": ["static"]}


def phases_of(cell):
    c = CELLS[cell]
    return c.get("phases", PHASES[c["kind"]])


def level(stored, v, phase):
    """Level (0/1) of a node in state v and phase: stored True = v, False = !v; a voter output
    carries {phase: "v" or a constant}."""
    if isinstance(stored, dict):
        x = stored[phase]
        return v if x == "v" else int(x)
    return v if stored else 1 - v


def log(*a):
    print(*a, file=sys.stderr, flush=True)


# ---------------------------------------------------------------- netlists
def read_subckt(path, name):
    """Ports and element lines (continuations joined) of .subckt name."""
    lines, cur = [], None
    with open(path) as f:
        for raw in f:
            s = raw.rstrip("\n")
            if s.startswith("+") and lines:
                lines[-1] += " " + s[1:]
            else:
                lines.append(s)
    ports, body, inside = None, [], False
    for s in lines:
        t = s.split()
        if not t:
            continue
        if t[0].lower() == ".subckt" and t[1] == name:
            inside, ports = True, t[2:]
            continue
        if inside:
            if t[0].lower() == ".ends":
                return ports, body
            if t[0][0] in "*.":
                continue
            body.append(t)
    raise SystemExit(f"seu: no .subckt {name} in {path}")


def netlist_for(cell):
    if cell in KIT:
        return KIT_SPICE, "kit"
    alt = os.environ.get("SEU_NETDIR")    # experiments: netlists from another folder first
    if alt and os.path.exists(os.path.join(alt, cell + ".spice")):
        return os.path.join(alt, cell + ".spice"), "SEU_NETDIR"
    # the Makefile's rule: the extraction with parasitics where the layout exists, else the
    # schematic; never the other one silently when the right one is missing
    drawn = os.path.exists(os.path.join(ROOT, "design", "ARLEQ_RH_SKY130A", cell + ".mag"))
    src = "pex" if drawn else "xschem"
    p = os.path.join(BUILD, src, cell + ".spice")
    if os.path.exists(p):
        return p, src
    raise SystemExit(f"seu: {p} missing (make -C work {p})")


def safe(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


# A drain or source on a body port is on the rail: only a cell with its own tap (RH_DICE_DFF_X1,
# whose flat extraction names the joined nodes VPWR and VNB) has one, and there the two are one node.
RAIL_OF_BODY = {"VPB": "VPWR", "VNB": "VGND"}


def devices(body):
    """(d, g, s, b, model) of each MOS instance."""
    out = []
    for t in body:
        if t[0][0] in "Xx" and len(t) >= 6 and "fet" in t[5]:
            out.append((RAIL_OF_BODY.get(t[1], t[1]), t[2], RAIL_OF_BODY.get(t[3], t[3]), t[4], t[5]))
    return out


def rail_gates(devs):
    """{node: gates of its pfets to VPWR}, {node: gates of its nfets to VGND}."""
    pu, pd = {}, {}
    for d, g, s, b, m in devs:
        for a, c in ((d, s), (s, d)):
            if "pfet" in m and c == "VPWR":
                pu.setdefault(a, set()).add(g)
            if "nfet" in m and c == "VGND":
                pd.setdefault(a, set()).add(g)
    return pu, pd


def find_rings(devs, ports, out):
    """DICE rings by connectivity: node n has a pfet to VPWR gated by prev(n) and an
    nfet to VGND gated by next(n). Returns rings as {1: net, 2: net, 3: net, 4: net}."""
    pu, pd = rail_gates(devs)
    nxt = {}
    for n in pd:
        for g in pd[n]:
            if n in pu.get(g, ()):      # gn(n) = g and gp(g) = n
                nxt.setdefault(n, set()).add(g)
    rings = set()
    for a in nxt:
        for b in nxt.get(a, ()):
            for c in nxt.get(b, ()):
                for d in nxt.get(c, ()):
                    if a in nxt.get(d, ()) and len({a, b, c, d}) == 4:
                        # full DICE: also pfet of b gated by a etc. (checked by nxt) and the
                        # cross: pfet of a gated by d
                        k = min(range(4), key=lambda i: [a, b, c, d][i])
                        rings.add(tuple([a, b, c, d][k:] + [a, b, c, d][:k]))
    # orient: node 1 of a ring is the one that drives the inverter to the output (latch X1,
    # slave S1). A master ring drives the slave's data inverters: flat DFF (revision 2), M1 -> SB
    # and M2 -> SN (two consecutive nodes, the first is M1); composite DFF (RH_DICE_DFF_X1, a
    # whole N latch as master), only M1 -> the master's Q inverter (MQ), as in the latch.
    gates_of = {}
    for d, g, s, b, m in devs:
        gates_of.setdefault(g, set()).add(d if s in ("VPWR", "VGND") else s)
    res = []
    for r in rings:
        ringset = set(r)
        drives = [i for i, n in enumerate(r) if gates_of.get(n, set()) - ringset - {"VPWR", "VGND"}]
        outs = [i for i, n in enumerate(r) if out in gates_of.get(n, set())]
        if len(outs) == 1:
            role, i1 = "out", outs[0]
        elif len(drives) == 1:
            role, i1 = "mb", drives[0]
        elif len(drives) == 2 and (drives[1] - drives[0]) % 4 in (1, 3):
            role = "mb"
            i1 = drives[0] if (drives[1] - drives[0]) % 4 == 1 else drives[1]
        else:
            raise SystemExit(f"seu: cannot orient DICE ring {r} (drives {drives}, output {outs})")
        res.append((role, {k + 1: r[(i1 + k) % 4] for k in range(4)}))
    return res


def find_gg(devs, out):
    """Guard-gate latch nodes by connectivity: S drives the output inverter, A is the other
    (plain or stacked) inverter output gated by S, D1 the stacked-inverter output gated by A, B the one gated
    by D1 (the C-element's second input). Returns {label: net}."""
    rails = ("VPWR", "VGND")

    def inv_outs(x, stacked):
        res = {}
        for kind, rail in (("pfet", "VPWR"), ("nfet", "VGND")):
            ends = set()
            for d, g, s, b, m in devs:
                if kind not in m or g != x:
                    continue
                for a, c in ((d, s), (s, d)):
                    if c != rail:
                        continue
                    if not stacked:
                        ends.add(a)
                        continue
                    for d2, g2, s2, b2, m2 in devs:   # second device of the stack
                        if kind in m2 and g2 == x and (d2, s2) != (d, s):
                            for a2, c2 in ((d2, s2), (s2, d2)):
                                if c2 == a and a2 not in rails:
                                    ends.add(a2)
            res[kind] = ends
        return res["pfet"] & res["nfet"]

    drv = {g for d, g, s, b, m in devs if out in (d, s)}
    for S in sorted(drv - {"VPWR", "VGND"}):
        A = (inv_outs(S, False) | inv_outs(S, True)) - {out}   # plain or stacked inverter
        if len(A) != 1:
            continue
        A = A.pop()
        D1 = inv_outs(A, True)
        if len(D1) != 1:
            continue
        D1 = D1.pop()
        B = inv_outs(D1, True)
        if len(B) == 1:
            return {"S": S, "A": A, "D1": D1, "B": B.pop()}
    raise SystemExit("seu: guard-gate latch: nodes S, A, D1, B not found by connectivity")


def find_quatro(devs, out):
    """Quatro nodes by connectivity: A and B gate each other's pull-down nfet, C and D too; A and D
    gate each other's pull-up pfet, B and C too; A drives the output inverter. {label: net}."""
    pu, pd = rail_gates(devs)

    def partner(x, tab):
        ps = [y for y in tab.get(x, ()) if x in tab.get(y, ())]
        return ps[0] if len(ps) == 1 else None

    drv = {g for d, g, s, b, m in devs if out in (d, s)} - {"VPWR", "VGND"}
    for a in sorted(drv):
        b, d = partner(a, pd), partner(a, pu)
        c = partner(d, pd) if d else None
        if b and d and c and partner(b, pu) == c and len({a, b, c, d}) == 4:
            return {"A": a, "B": b, "C": c, "D": d}
    raise SystemExit("seu: Quatro latch: nodes A..D not found by connectivity")


def storage_nodes(cell, devs, ports):
    """[(label, net, stored value relative to state v: True = v, False = !v)]."""
    c = CELLS[cell]
    if c["kind"] == "voter":
        return [(o, o, dict(d)) for o, d in c["driven"].items()], "port"
    if "kitnodes" in c:
        return [(n, n, bool(v)) for n, v in c["kitnodes"].items()], "kit names"
    if c.get("quatro"):
        nodes = find_quatro(devs, c["out"])
        # Q = v = !A: A = C = !v, B = D = v
        res = [(lab, nodes[lab], lab in ("B", "D")) for lab in ("A", "B", "C", "D")]
        same = all(net.upper() == "N" + lab for lab, net, _ in res)
        return res, "net names = labels" if same else "found by connectivity"
    if c.get("gg"):
        nodes = find_gg(devs, c["out"])
        # Q = v: S = !v, A = v, D1 = !v, B = v
        res = [(lab, nodes[lab], lab in ("A", "B")) for lab in ("S", "A", "D1", "B")]
        same = all(net.upper() == lab for lab, net, _ in res)
        return res, "net names = labels" if same else "found by connectivity"
    rings = find_rings(devs, ports, c["out"])
    want = c["rings"]
    if len(rings) != len(want):
        raise SystemExit(f"seu: {cell}: found {len(rings)} DICE rings, want {len(want)}")
    nodes, how = [], []
    for role, r in sorted(rings, key=lambda x: 0 if x[0] == "mb" else 1):
        prefix = want[0] if len(want) == 1 else ("M" if role == "mb" else "S")
        for k in range(1, 5):
            label = f"{prefix}{k}"
            net = r[k]
            how.append("label" if net.upper() == label else "connectivity")
            nodes.append((label, net, k % 2 == 0))   # X1 = X3 = !D, X2 = X4 = D
    kind = "net names = labels" if all(h == "label" for h in how) else "found by connectivity"
    return nodes, kind


# ---------------------------------------------------------------- stimulus
def pwl(points, vdd):
    s = []
    for t, v in points:
        s += [f"{t:.4g}", f"{v * vdd:.4g}"]
    return s


def stimulus(cell, v, phase, vdd):
    """{source: pwl list} for stored state v in phase; expected output value."""
    c = CELLS[cell]
    nv = 1 - v
    st = {}
    if c["kind"] == "latch":
        op, g = c["open"], c["gate"]
        t = 0.8e-9 if c.get("late") else 0.0
        st[g] = [(0, op), (0.5e-9 + t, op), (0.5e-9 + t + SLEW, 1 - op)]
        st["D"] = [(0, v), (0.8e-9 + t, v), (0.8e-9 + t + SLEW, nv)]      # D moves away once opaque
        if "reset" in c:
            st[c["reset"]] = [(0, 1), (1e-9, 1)]
    elif c["kind"] == "dff":   # timing(): the strike at 2.4 ns
        if phase == "master":   # CLK = 1: master holds, slave follows it
            st["CLK"] = [(0, 0), (1.3e-9, 0), (1.3e-9 + SLEW, 1)]
            st["D"] = [(0, v), (1.6e-9, v), (1.6e-9 + SLEW, nv)]
        else:                   # CLK = 0 after the edge: slave holds, master follows D
            st["CLK"] = [(0, 0), (1.2e-9, 0), (1.2e-9 + SLEW, 1), (1.7e-9, 1), (1.7e-9 + SLEW, 0)]
            st["D"] = [(0, v), (1e-9, v)]
        if "reset" in c:
            st[c["reset"]] = [(0, 1), (1e-9, 1)]
    else:   # voter: inputs all v ("static") or A = B = v, C = !v ("split")
        for p in ("A", "B", "C"):
            x = nv if (phase == "split" and p == "C") else v
            st[p] = [(0, x), (1e-9, x)]
    return {k: pwl(p, vdd) for k, p in st.items()}


# ---------------------------------------------------------------- deck
FLOP_PAIRS = "sensitive"   # flops: "sensitive" = pairs (1,3), (2,4) of the ring that holds; "all"


def cases_for(cell, nodes, mode, stated=None):
    """List of dicts: id, nodes [(label, net, stored)], v, phase, q (fixed) or None (bisect)."""
    c = CELLS[cell]
    out = []
    dice = cell in DICE
    hard = dice or cell in GG + QUATRO + VOTERS   # checked against stated.yaml; pairs only in DICE rings
    for phase in phases_of(cell):
        for v in (0, 1):
            groups = [[n] for n in nodes]
            if dice and mode == "sweep":
                pairs = [list(p) for p in itertools.combinations(nodes, 2)]
                if c["kind"] == "dff" and FLOP_PAIRS == "sensitive":
                    ring = "M" if phase == "master" else "S"
                    pairs = [p for p in pairs if p[0][0][0] == p[1][0][0] == ring and
                             {int(p[0][0][1]), int(p[1][0][1])} in ({1, 3}, {2, 4})]
                groups += pairs
            if dice and mode == "check":
                # sensitive pairs (1,3) and (2,4) of the ring that holds in this phase
                for pre in c["rings"]:
                    holds = c["kind"] == "latch" or (pre == "M") == (phase == "master")
                    if not holds:
                        continue
                    lab = {n[0]: n for n in nodes}
                    groups_pair = [[lab[f"{pre}1"], lab[f"{pre}3"]], [lab[f"{pre}2"], lab[f"{pre}4"]]]
                    for gp in groups_pair:
                        out.append(dict(nodes=gp, v=v, phase=phase, q=QMAX, expect_flip=True))
            for g in groups:
                if mode == "check":
                    if not hard:
                        continue
                    q = stated[g[0][0]] if isinstance(stated, dict) else stated   # voters: per output
                    out.append(dict(nodes=g, v=v, phase=phase, q=q, expect_flip=False))
                else:
                    out.append(dict(nodes=g, v=v, phase=phase, q=None))
    if mode == "sweep" or hard:
        # write check: preset to the opposite state, then drive the state in
        for phase in phases_of(cell)[:1]:
            for v in (0, 1):
                out.append(dict(nodes=[], v=v, phase=phase, q=0.0, write=True))
    for i, k in enumerate(out):
        k["id"] = i
    return out


def write_deck(cell, corner, mode, stated, path):
    TD, SETTLE = timing(cell)
    TPRE, TCHK = TD - 10e-12, TD + SETTLE
    TSTOP = TCHK + 20e-12
    nl, src = netlist_for(cell)
    ports, body = read_subckt(nl, cell)
    devs = devices(body)
    nodes, how = storage_nodes(cell, devs, ports)
    cfg = CORNERS[corner]
    vdd = cfg["vdd"]
    c = CELLS[cell]
    out = c["out"]
    cases = cases_for(cell, nodes, mode, stated)

    L = [f"* SEU sweep {cell} {corner} ({src}: {nl})",
         f'.lib "{MODELS}" {cfg["lib"]}', f".temp {cfg['temp']}",
         ".option reltol=1e-4",
         f"Vvpwr VPWR 0 {vdd}", "Vvgnd VGND 0 0", "Vvpb VPB VPWR 0", "Vvnb VNB VGND 0",
         f"Cload {safe(out)} 0 {CLOAD}"]
    L += [f"Cload{o} {safe(o)} 0 {CLOAD}" for o in c.get("driven", {}) if o != out]   # voters: every output
    # the cell, flattened (port names are the top nets)
    for t in body:
        nn = 4 if t[0][0] in "XxMm" else 2    # node fields of MOS instances / capacitors
        L.append(" ".join(safe(x) if 1 <= i <= nn else x for i, x in enumerate(t)))
    # inputs
    st0 = stimulus(cell, 0, phases_of(cell)[0], vdd)
    for p in st0:
        L.append(f"V{p} {p} 0 PWL({' '.join(st0[p])})")
    # strike sources: from VPB into the node (node stored at 0, p+ drain collects),
    # out of the node to VNB (node stored at 1, n+ drain collects); ammeters in series
    for lab, net, _ in nodes:
        n = safe(net)
        L += [f"Ip{lab} VPB jp{lab} EXP(0 0 {TD} {TR} {TD} {TF})", f"Vmp{lab} jp{lab} {n} 0",
              f"In{lab} jn{lab} VNB EXP(0 0 {TD} {TR} {TD} {TF})", f"Vmn{lab} {n} jn{lab} 0"]
    # preset: during 0..0.3 ns a 10 mS conductance pulls every storage node to the
    # level of its state (v(tg..)), then it is exactly zero (v(win) = 0): the state
    # does not depend on the write path (its strength is checked by the "write" cases)
    L.append(f"Vwin win 0 PWL(0 1 {TWIN} 1 {TWIN + SLEW} 0)")
    for lab, net, _ in nodes:
        L += [f"Vtg{lab} tg{lab} 0 0",
              f"Bpre{lab} 0 {safe(net)} I = 10m*(v(tg{lab}) - v({safe(net)}))*v(win)"]
    L.append(".control")
    L.append("set noaskquit")
    save = [f"v({safe(out)})"] + [f"v({safe(n)})" for _, n, _ in nodes] + \
           [f"i(vm{p}{lab})" for lab, _, _ in nodes for p in "pn"]
    L.append("save " + " ".join(save))
    # control variables made before the first tran live in the const plot and survive
    # the "destroy all" after each run
    L.append("let sq = 0\nlet slo = 0\nlet shi = 0\nlet samp = 0\nlet sflip = 0")
    alln = [lab for lab, _, _ in nodes]
    voter = c["kind"] == "voter"
    for k in cases:
        v, phase = k["v"], k["phase"]
        st = stimulus(cell, v, phase, vdd)
        L.append(f"echo CASE {k['id']} {v} {phase} {'+'.join(n[0] for n in k['nodes'])}")
        for p, w in st.items():
            L.append(f"alter @v{p.lower()}[pwl] = [ {' '.join(w)} ]")
        for lab, net, stored in nodes:
            val = level(stored, v, phase)
            if k.get("write"):
                val = 1 - val
            L.append(f"alter vtg{lab} dc = {val * vdd}")
        for lab in alln:
            for p in "pn":
                L.append(f"alter @i{p}{lab.lower()}[exp] = [ 0 0 {TD} {TR} {TD} {TF} ]")
        # voters: the struck output is the one watched; its driven level in this phase
        onet = k["nodes"][0][1] if voter and k["nodes"] else out
        k["exp"] = level(k["nodes"][0][2], v, phase) if voter and k["nodes"] else v
        exp_out = k["exp"] * vdd

        def run():
            R = ["let samp = sq*1e-15/" + f"{TF - TR}"]
            for lab, net, stored in k["nodes"]:
                val = level(stored, v, phase)
                p = "n" if val == 1 else "p"
                R.append(f"alter @i{p}{lab.lower()}[exp] = [ 0 $&samp {TD} {TR} {TD} {TF} ]")
            R.append(f"tran 1p {TSTOP} 0 5p")
            vals = []
            for lab, net, stored in k["nodes"]:
                val = level(stored, v, phase)
                p = "n" if val == 1 else "p"
                R += [f"let spre{lab} = -99", f"let sqi{lab} = -99",
                      f"meas tran spre{lab} FIND v({safe(net)}) AT={TPRE}",
                      f"meas tran sqi{lab} INTEG i(vm{p}{lab}) from=0 to={TCHK}"]
                vals += [f"$&spre{lab}", f"$&sqi{lab}"]
            R += ["let svo = -99", "let svx = -99",
                  f"meas tran svo FIND v({safe(onet)}) AT={TPRE}"]
            if voter:   # a glitch through mid-rail at the struck output between strike and check
                R.append(f"meas tran svx {'MIN' if k['exp'] else 'MAX'} v({safe(onet)}) from={TD} to={TCHK}")
            else:
                R.append(f"meas tran svx FIND v({safe(out)}) AT={TCHK}")
            R.append(f"let sflip = abs(svx - {exp_out}) gt {vdd / 2}")
            R.append(f"echo RUN {k['id']} $&sq $&svo $&svx $&sflip " + " ".join(vals))
            R.append("destroy all")
            return R

        if k["q"] is not None:
            L.append(f"let sq = {k['q']}")
            L += run()
            L.append(f"echo RES {k['id']} fixed $&sq $&sflip")
        else:
            L += ["let slo = 0", f"let shi = {QMAX}", "let sq = shi"] + run()
            L += ["if sflip", f"  while shi - slo gt {QRES}", "    let sq = (slo + shi) / 2"]
            L += ["    " + x for x in run()]
            L += ["    if sflip", "      let shi = sq", "    else", "      let slo = sq", "    end",
                  "  end", f"  echo RES {k['id']} crit $&shi $&slo", "else",
                  f"  echo RES {k['id']} none {QMAX} {QMAX}", "end"]
    L += ["quit", ".endc", ".end"]
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")
    return dict(cell=cell, corner=corner, src=src, netlist=nl, nodes=nodes, how=how,
                cases=cases, vdd=vdd, settle_ns=SETTLE * 1e9)


def check_run(meta, k, t, errs):
    """Every run: delivered charge equals the request; stored state right before the strike."""
    vdd = meta["vdd"]
    q, vo, vx, flip = float(t[2]), float(t[3]), float(t[4]), float(t[5])
    if k.get("write"):
        k["write_ok"] = abs(vo - k["v"] * vdd) < 0.1 * vdd and abs(vx - k["v"] * vdd) < 0.1 * vdd
        k["write_vo"] = vo
        return q, flip > 0.5
    want = k.get("exp", k["v"])   # voters: the struck output's driven level
    if abs(vo - want * vdd) > 0.1 * vdd:
        errs.append(f"case {k['id']}: output {vo:.3f} V before the strike, want {want * vdd}")
    if vx == -99:
        errs.append(f"case {k['id']}: output measure failed at q={q}")
    for i, (lab, net, stored) in enumerate(k["nodes"]):
        pre, qi = float(t[6 + 2 * i]), float(t[7 + 2 * i]) * 1e15
        val = level(stored, k["v"], k["phase"])
        if abs(pre - val * vdd) > 0.25 * vdd:
            errs.append(f"case {k['id']}: node {lab} at {pre:.3f} V before the strike, want {val * vdd}")
        if abs(qi - q) > max(INTEG_TOL * q, 0.05):
            errs.append(f"case {k['id']}: node {lab} delivered {qi:.3f} fC, asked {q} fC")
    return q, flip > 0.5


def deck_path(cell, corner, mode):
    """A session's deck: each session runs in a folder of its own (decks/<cell>.<corner>.<mode>/,
    its .spiceinit, deck and log), so parallel sessions (-j) share no working directory."""
    name = f"{cell}.{corner}.{mode}"
    return os.path.join(OUT, "decks", name, name + ".spice")


def run_session(cell, corner, mode, stated):
    stated = stated.get(cell)
    deck = deck_path(cell, corner, mode)
    rundir = os.path.dirname(deck)
    write_spiceinit(rundir)   # ngspice reads .spiceinit from its cwd: one thread per session
    meta = write_deck(cell, corner, mode, stated, deck)
    t0 = time.time()
    env = dict(os.environ, OMP_NUM_THREADS="1")   # see .spiceinit (num_threads); -j sets the parallelism
    with open(deck + ".log", "w") as f:   # written as it runs: grep -c ^RUN shows progress
        subprocess.run(["ngspice", "-b", deck], cwd=rundir,
                       stdout=f, stderr=subprocess.STDOUT, env=env)
    dt = time.time() - t0
    return parse_log(meta, deck, dt, mode)


def parse_log(meta, deck, dt, mode, partial=False):
    with open(deck + ".log") as f:
        stdout = f.read()
    cell, corner = meta["cell"], meta["corner"]
    cases = {k["id"]: k for k in meta["cases"]}
    errs, runs, res = [], {i: [] for i in cases}, {}
    for line in stdout.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0] == "RUN":
            k = cases[int(t[1])]
            runs[k["id"]].append(check_run(meta, k, t, errs))
        elif t[0] == "RES":
            res[int(t[1])] = (t[2], float(t[3]))
    nruns = sum(len(r) for r in runs.values())
    if partial:   # a session still running or stopped: keep the finished cases
        meta["cases"] = [k for k in meta["cases"] if k["id"] in res]
        cases = {k["id"]: k for k in meta["cases"]}
        if len(cases) < len(runs):
            meta["partial"] = f"{len(cases)} of {len(runs)} cases finished"
    for i, k in cases.items():
        if i not in res or not runs[i]:
            errs.append(f"case {i}: no result (see {deck}.log)")
            continue
        kind, q = res[i]
        k["runs"] = [(q_, f) for q_, f in runs[i]]
        if kind == "fixed":
            k["flip"] = runs[i][-1][1]
        elif kind == "crit":
            k["qcrit"] = round(q, 1)
            # bisection sanity: a flip at qcrit, none below it
            flips = [q_ for q_, f in runs[i] if f]
            holds = [q_ for q_, f in runs[i] if not f]
            if holds and max(holds) >= min(flips):
                errs.append(f"case {i}: not monotonic (holds at {max(holds)}, flips at {min(flips)})")
        else:
            k["qcrit"] = None
    meta.update(errors=errs, seconds=round(dt, 1), nruns=nruns, mode=mode,
                flop_pairs=FLOP_PAIRS, finished=time.time())
    if partial:
        return meta
    os.makedirs(os.path.join(OUT, "sessions"), exist_ok=True)
    with open(os.path.join(OUT, "sessions", f"{cell}.{corner}.{mode}.json"), "w") as f:
        json.dump(meta, f, indent=1, default=str)
    log(f"seu: {cell} {corner} {mode}: {len(cases)} cases, {nruns} runs, {dt:.1f} s, "
        f"{len(errs)} errors ({meta['src']}, nodes {meta['how']})")
    return meta


def sessions(cells, corners, mode, stated, jobs):
    todo = [(c, k) for c in cells for k in corners]
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(lambda a: run_session(a[0], a[1], mode, stated), todo))


# ---------------------------------------------------------------- outputs
def fmt(q):
    return f">{QMAX:g}" if q is None else f"{q:.1f}"


def secs(m):
    return f" {m['seconds']} s" if m.get("seconds") else ""


def report(metas, stated, path):
    by = {(m["cell"], m["corner"]): m for m in metas}
    cells = [c for c in DICE + GG + QUATRO + VOTERS + KIT if any(m["cell"] == c for m in metas)]
    L = ["# Single-event critical charge (issue 7)", "",
         "Regenerated by `make -C seu sweep` (`python3 seu/seu.py sweep`). Do not edit.", "",
         f"Strike: double-exponential current, tau rise {TR * 1e12:g} ps, tau fall {TF * 1e12:g} ps, "
         f"at t = {TD * 1e9:g} ns (flip-flops and the guard-gate latch {FLOP_TD * 1e9:g} ns) into the struck node's drain (node at 1: out to VNB; node at 0: from VPB). "
         f"Amplitude set so that the integral is Q; every run checks the delivered charge with "
         f"`meas tran INTEG` of an ammeter in series (within {INTEG_TOL:.0%} or 0.05 fC) and the stored "
         f"levels 10 ps before the strike. Flip: output wrong (beyond VDD/2) at the settle time after "
         f"the strike (listed per session at the end; 6.7 or more fall time constants); for the voters, any excursion of the struck output through VDD/2 between the strike and the settle time; voters are struck on every output at each driven level (RH_MAJ3D_X1: inputs all equal, DIS = 0, and `split` A = B = v, C = !v, DIS = 1; the state in brackets is the inputs' v). "
         f"Critical charge = smallest flipping Q, bisection to {QRES} fC over 0..{QMAX:g} fC "
         f"(`>{QMAX:g}` = no flip in range). Load {CLOAD}F on the output. Models "
         "`combined/sky130.lib.spice`; tt = 25 C 1.8 V, ss = 100 C 1.6 V.", "",
         "Phases: latches opaque; flops `master` = CLK high (master holds, slave follows), "
         "`slave` = CLK low after the edge (slave holds, master follows D). "
         "Min over both stored states (state of the min in brackets).", ""]
    L.append("Stated single-node charge (`seu/stated.yaml`, proved by `make -C seu check`): " +
             ", ".join(f"{c} **{fmt_stated(q)}**" for c, q in stated.items()) + ".")
    L.append("")
    L.append("## Summary (minimum over nodes, states and phases)")
    L.append("")
    L.append("| cell | corner | netlist | written from the opposite state | single node fC | "
             "sensitive pair fC | other pair fC |")
    L.append("|---|---|---|---|---:|---:|---:|")

    def sens(k):
        a, b = [n[0] for n in k["nodes"]]
        return a[0] == b[0] and {int(a[1]), int(b[1])} in ({1, 3}, {2, 4})

    def worst(ks):
        fl = [k for k in ks if k.get("qcrit") is not None]
        if not ks:
            return "-"
        if not fl:
            return f">{QMAX:g}"
        w = min(fl, key=lambda k: k["qcrit"])
        return f"{w['qcrit']:.1f} ({'+'.join(n[0] for n in w['nodes'])}, {w['v']}, {w['phase']})"

    for cell in cells:
        for corner in ("tt", "ss"):
            m = by.get((cell, corner))
            if not m:
                continue
            ks = [k for k in m["cases"] if not k.get("write")]
            wr = [k for k in m["cases"] if k.get("write")]
            wtxt = ", ".join(f"{k['v']}: {'yes' if k.get('write_ok') else 'NO'}" for k in wr) or "-"
            one = [k for k in ks if len(k["nodes"]) == 1]
            two = [k for k in ks if len(k["nodes"]) == 2]
            L.append(f"| {cell} | {corner} | {m['src']} | {wtxt} | {worst(one)} | "
                     f"{worst([k for k in two if sens(k)])} | {worst([k for k in two if not sens(k)])} |")
    L.append("")
    L.append("(node(s), stored state, phase) of the minimum in brackets. The strikes start from a state "
             "preset by a 10 mS pull during the first 0.1 ns; the \"written\" column says whether the "
             "cell's own write path takes it there from the opposite state.")
    L.append("")
    L.append("Notes. Flops: every node alone in both phases; pairs only within the ring that holds "
             "in that phase, its sensitive pairs (1,3) and (2,4) (`--flop-pairs all` sweeps every pair, "
             "about 10x the runs). Netlist `xschem` = schematic, no layout yet (no junction areas, no "
             "wiring capacitance): rerun when `build/pex/<CELL>.spice` exists. The kit's dlxtp_1 spice "
             "netlist has no junction areas either. `other pair` = the weakest pair outside (1,3)/(2,4): "
             "in the latches a neighbour pair struck in opposite directions (X2 at 1 to VNB, X3 at 0 from "
             "VPB) flips at less charge than the sensitive pairs.")
    L.append("")
    L.append("## Per node")
    L.append("")
    L.append("| cell | netlist | node(s) | phase | tt fC | ss fC |")
    L.append("|---|---|---|---|---:|---:|")

    def minq(ks):
        vals = [(k["qcrit"] if k.get("qcrit") is not None else None, k["v"]) for k in ks]
        fl = [x for x in vals if x[0] is not None]
        if not fl:
            return None, None
        return min(fl)

    for cell in cells:
        ms = [by.get((cell, c)) for c in ("tt", "ss")]
        m0 = next(m for m in ms if m)
        src = f"{m0['src']} ({m0['how']})"
        groups = {}
        for m in ms:
            if not m:
                continue
            for k in m["cases"]:
                if k.get("write"):
                    continue
                key = ("+".join(n[0] for n in k["nodes"]), k["phase"])
                groups.setdefault(key, {}).setdefault(m["corner"], []).append(k)
        # DICE: every single node, the sensitive pairs and the weakest other pair per phase
        keys = sorted(groups, key=lambda x: (x[0].count("+"), x[1], x[0]))
        rows = []
        for key in keys:
            nodes = key[0].split("+")
            if len(nodes) == 2:
                a, b = nodes
                sens = a[0] == b[0] and {int(a[1]), int(b[1])} in ({1, 3}, {2, 4})
                if not sens:
                    continue
            rows.append(key)
        for key in rows:
            cells_q = []
            for corner in ("tt", "ss"):
                ks = groups[key].get(corner)
                if not ks:
                    cells_q.append("-")
                    continue
                q, v = minq(ks)
                cells_q.append(fmt(q) + ("" if q is None else f" ({v})"))
            L.append(f"| {cell} | {src} | {key[0]} | {key[1]} | {cells_q[0]} | {cells_q[1]} |")
            src = ""
        # all other pairs: the weakest one
        other = [k for key in keys if key not in rows for corner in groups[key]
                 for k in groups[key][corner]]
        if other:
            for corner in ("tt", "ss"):
                ko = [k for k in other if any(m and m["corner"] == corner and k in m["cases"] for m in ms)]
                fl = [k for k in ko if k.get("qcrit") is not None]
                if fl:
                    w = min(fl, key=lambda k: k["qcrit"])
                    L.append(f"| {cell} | | weakest non-sensitive pair ({corner}): "
                             f"{'+'.join(n[0] for n in w['nodes'])} | {w['phase']} | "
                             f"{fmt(w['qcrit']) if corner == 'tt' else ''} | "
                             f"{fmt(w['qcrit']) if corner == 'ss' else ''} |")
                else:
                    L.append(f"| {cell} | | every non-sensitive pair ({corner}) | all | "
                             f"{'>' + format(QMAX, 'g') if corner == 'tt' else ''} | "
                             f"{'>' + format(QMAX, 'g') if corner == 'ss' else ''} |")
    L.append("")
    L.append("Sessions: " + ", ".join(
        f"{m['cell']} {m['corner']} {m['nruns']} runs{secs(m)} settle {m.get('settle_ns', 2.0):g} ns"
        + (f" (partial: {m['partial']})" if m.get("partial") else "") for m in metas) + ".")
    L.append("")
    with open(path, "w") as f:
        f.write("\n".join(L))


def plot_rows(m):
    """(label, charge fC, single|pair|none) per strike of one session, write checks left out."""
    rows = []
    for k in m["cases"]:
        if k.get("write") or (len(k["nodes"]) > 1 and k.get("qcrit") is None):
            continue
        kind = "none" if k.get("qcrit") is None else ("pair" if len(k["nodes"]) > 1 else "single")
        rows.append((f"{'+'.join(n[0] for n in k['nodes'])} {k['phase']} {k['v']}",
                     QMAX if k.get("qcrit") is None else k["qcrit"], kind))
    return rows


def plots(metas):
    """The critical-charge bar charts, <OUT>/<CELL>.png, drawn by KLayout (seu/plot_klayout.py;
    KLayout is a required tool of the project, no plotting package is)."""
    if not shutil.which("klayout"):
        raise SystemExit("seu: klayout not found on PATH: it draws the plots (a required tool, "
                         "see the README's tool list; make setup checks it)")
    for cell in sorted({m["cell"] for m in metas}):
        panels = [dict(title=f"{cell} {m['corner']} ({m['src']})", rows=plot_rows(m))
                  for m in metas if m["cell"] == cell]
        data = os.path.join(OUT, f"{cell}.plot.json")
        with open(data, "w") as f:
            json.dump(dict(qmax=QMAX, panels=panels), f)
        png = os.path.join(OUT, f"{cell}.png")
        r = subprocess.run(["klayout", "-zz", "-r", os.path.join(ROOT, "seu", "plot_klayout.py"),
                            "-rd", f"data={data}", "-rd", f"out={png}"], capture_output=True, text=True)
        if r.returncode != 0 or not os.path.exists(png):
            raise SystemExit(f"seu: klayout plot of {cell} failed (rc {r.returncode}): {r.stderr.strip()[:400]}")
    log(f"seu: plots drawn by klayout into {OUT}")


def load_stated():
    with open(os.path.join(ROOT, "seu", "stated.yaml")) as f:
        return yaml.safe_load(f)


def stated_charges(st):
    """{cell: fC} for the latches, {cell: {output: fC}} for the voters."""
    res = {c: float(q) for c, q in st["single_node_fc"].items()}
    for c, outs in (st.get("voter_output_fc") or {}).items():
        if set(outs) != set(CELLS[c]["driven"]):
            raise SystemExit(f"seu: stated.yaml: {c} needs a figure for each output {sorted(CELLS[c]['driven'])}")
        res[c] = {o: float(q) for o, q in outs.items()}
    return res


def fmt_stated(q):
    if isinstance(q, dict):
        return ", ".join(f"{o} {x:g} fC" for o, x in q.items())
    return f"{q:g} fC"


def judge(metas):
    """check mode: the failures (run errors, single-node / output strikes that flip, pair
    strikes that do not); warnings for states the write path does not reach."""
    bad = []
    for m in metas:
        bad += [f"{m['cell']} {m['corner']}: {e}" for e in m["errors"]]
        voter = CELLS[m["cell"]]["kind"] == "voter"
        for k in m["cases"]:
            if k.get("write"):
                if not k.get("write_ok"):
                    log(f"seu check: WARNING {m['cell']} {m['corner']}: state {k['v']} is not written "
                        f"from the opposite state (Q = {k.get('write_vo', float('nan')):.3f} V); "
                        "the strikes start from a preset state")
                continue
            what = f"{m['cell']} {m['corner']} {'+'.join(n[0] for n in k['nodes'])} " \
                   f"state {k['v']} {k['phase']} at {k['q']:g} fC"
            if "flip" not in k:
                continue
            if k["expect_flip"] and not k["flip"]:
                bad.append(f"{what}: pair strike does not flip it")
            if not k["expect_flip"] and k["flip"]:
                bad.append(f"{what}: " + (f"output driven to {k.get('exp')} crosses VDD/2" if voter
                                          else "single-node strike flips it"))
    return bad


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("mode", choices=["sweep", "check", "report"])
    ap.add_argument("--flop-pairs", choices=["sensitive", "all"], default="sensitive",
                    help="flops: sweep only the holding ring's sensitive pairs (default) or every pair")
    ap.add_argument("--cells", nargs="*")
    ap.add_argument("--corners", nargs="*", default=["tt", "ss"])
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--report", default=os.path.join(ROOT, "reports", "seu.md"))
    a = ap.parse_args()
    st = load_stated()
    stated = stated_charges(st)
    for c in DICE:
        if stated.get(c, 0) < 100:
            raise SystemExit(f"seu: stated.yaml: {c} single-node charge must be at least 100 fC")
    os.makedirs(OUT, exist_ok=True)
    if a.mode == "check":
        cells = a.cells or (DICE + GG + QUATRO + VOTERS)
        missing = [c for c in cells if c not in stated]
        if missing:
            raise SystemExit(f"seu: stated.yaml has no figure for {' '.join(missing)}")
        metas = sessions(cells, a.corners, "check", stated, a.jobs)
        bad = judge(metas)
        for m in metas:
            n1 = sum(1 for k in m["cases"] if k.get("expect_flip") is False)
            n2 = sum(1 for k in m["cases"] if k.get("expect_flip"))
            log(f"seu check: {m['cell']} {m['corner']} ({m['src']}, {m['how']}): "
                f"{n1} single-node strikes at {fmt_stated(stated[m['cell']])}, {n2} sensitive-pair strikes at {QMAX:g} fC")
        with open(os.path.join(OUT, "check.json"), "w") as f:
            json.dump(metas, f, indent=1, default=str)
        if bad:
            print("\n".join(bad))
            print(f"seu check: FAIL ({len(bad)})")
            sys.exit(1)
        print("seu check: pass")
        return
    global FLOP_PAIRS
    FLOP_PAIRS = a.flop_pairs
    if a.mode == "report":   # from the session files of earlier (partial) sweeps
        metas = []
        for fn in sorted(os.listdir(os.path.join(OUT, "sessions"))):
            if fn.endswith(".sweep.json"):
                with open(os.path.join(OUT, "sessions", fn)) as f:
                    m = json.load(f)
                m.setdefault("settle_ns", 1.0)   # session files began with the 1 ns settle
                if not m["errors"]:
                    metas.append(m)
        have = {(m["cell"], m["corner"]) for m in metas}
        old = os.path.join(OUT, "sweep.json")     # a whole earlier sweep, for what is missing
        if os.path.exists(old):
            with open(old) as f:
                for m in json.load(f):
                    m.setdefault("settle_ns", 2.0)   # the whole-sweep file before it: 2 ns
                    if (m["cell"], m["corner"]) not in have and not m["errors"]:
                        metas.append(m)
        have = {(m['cell'], m['corner']) for m in metas}
        for cell in DICE + GG + QUATRO + VOTERS + KIT:   # no result file: the finished cases of the session log
            for corner in CORNERS:
                deck = deck_path(cell, corner, "sweep")
                if (cell, corner) in have or not os.path.exists(deck + ".log"):
                    continue
                meta = write_deck(cell, corner, "sweep", stated.get(cell),
                                  os.path.join(os.path.dirname(deck), "partial.spice"))
                m = parse_log(meta, deck, 0, "sweep", partial=True)
                with open(deck) as f:    # the settle time the log was made with
                    tstop = float(re.search(r"^tran 1p (\S+)", f.read(), re.M).group(1))
                m["settle_ns"] = round((tstop - 20e-12 - timing(cell)[0]) * 1e9, 2)
                if not m["errors"] and m["cases"]:
                    metas.append(m)
        have = {(m["cell"], m["corner"]) for m in metas}
        order = {c: i for i, c in enumerate(DICE + GG + QUATRO + VOTERS + KIT)}
        metas.sort(key=lambda m: (order.get(m["cell"], 99), m["corner"] != "tt"))
        report(metas, stated, a.report)
        plots(metas)
        print(f"seu report: {len(metas)} sessions -> {a.report}")
        return
    cells = a.cells or (DICE + GG + QUATRO + VOTERS + KIT)
    metas = sessions(cells, a.corners, "sweep", stated, a.jobs)
    with open(os.path.join(OUT, "sweep.json"), "w") as f:
        json.dump(metas, f, indent=1, default=str)
    errs = [f"{m['cell']} {m['corner']}: {e}" for m in metas for e in m["errors"]]
    if errs:
        print("\n".join(errs[:50]))
        raise SystemExit(f"seu sweep: {len(errs)} errors")
    report(metas, stated, a.report)
    plots(metas)
    # the sweep also proves the stated figure
    def stq(c, lab):
        return stated[c][lab] if isinstance(stated[c], dict) else stated[c]
    low = [(m["cell"], m["corner"], k) for m in metas if m["cell"] in DICE + GG + QUATRO + VOTERS
           and m["cell"] in stated for k in m["cases"]
           if len(k["nodes"]) == 1 and k.get("qcrit") is not None and k["qcrit"] <= stq(m["cell"], k["nodes"][0][0])]
    for c, co, k in low:
        print(f"{c} {co}: node {k['nodes'][0][0]} state {k['v']} {k['phase']} flips at {k['qcrit']} fC "
              f"<= stated {stq(c, k['nodes'][0][0]):g}")
    print(f"seu sweep: report {a.report}, plots {OUT}")
    if low:
        sys.exit(1)


if __name__ == "__main__":
    main()
