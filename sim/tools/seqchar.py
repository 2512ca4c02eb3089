#!/usr/bin/env python3
"""Latch figures beyond the functional bench: setup/hold, clock-pin capacitance, energy, leakage.

    python3 sim/tools/seqchar.py [-j N] [CELL ..]      (default: every drawn cell of
                                                         hardened_report.HARDENED, tt and ss)

-j N: at most N ngspice processes at once (cells, corners and the four setup/hold bisections share them).

On the extracted netlist build/pex/<CELL>.spice (ARLEQ_PEX_DIR overrides), combined sky130 models,
corners from sim/cells.yaml, input ramps 50 ps 20-80 %, Q loaded with 5 fF (the bench condition).
Results: build/seqchar/<CELL>/<corner>/results.yaml (+ the decks and ngspice logs).

- setup / hold: one latch instance per run, D moving at an offset
  from the latching clock edge (GATE fall for _P, GATE_N rise for _N; 50 % to 50 %); the instance
  is judged 1.5 ns after the edge. Setup: Q took the new value and D->Q (50 %) is at most 10 %
  longer than with the longest lead (1 ns); setup = the smallest lead that passes. Hold: Q kept
  the old value and never moved more than 10 % of VDD towards the new one; hold = the smallest
  offset after the edge that passes (negative: D may change before the edge). Bisection between
  -1000 and +400 ps to 2 ps, in one ngspice session per edge (D from a B-source moved by `alter`).
- clock-pin capacitance: charge from the clock source over one edge / VDD, rising and falling edge
  with D steady and Q not changing, mean of the two (as Liberty's pin capacitance).
- energy: supply energy (VPWR) in a 2 ns window after a D edge in the transparent phase (Q toggles),
  E_int = mean(E_rise, E_fall) - C_L VDD^2/2 (the kit convention, as sim/<CELL>/tran.yaml e_int);
  clock energy = mean supply energy of a clock edge with Q unchanged.
- leakage: VDD * I(VPWR) at 10 ns DC-settled states, opaque with Q = 0 and Q = 1, transparent with D = 0, 1.
Cells without a clock pin (RH_MAJ3*: combinational) get leakage only: VDD * I(VPWR) at the DC
operating point of every input combination (inputs from sim/cells.yaml), mean and max.
Flip-flops (RH_DICE_DFF*: CLK, rising edge): the edge is CLK rising at 1.5 ns after a loading
pulse (CLK high 0.1-0.6 ns) that sets Q to the old value; setup judges CLK->Q (50 %) at most 10 %
longer than with the longest lead; energy = supply energy of a clock cycle whose rising edge
toggles Q (mean rise/fall) - C_L VDD^2/2; clock energy/capacitance from the clock edges with Q
unchanged; leakage in the four (CLK, Q) states.
"""
import argparse
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import yaml

HERE = os.path.dirname(os.path.abspath(__file__))
SIM = os.path.dirname(HERE)
ROOT = os.path.dirname(SIM)
sys.path.insert(0, os.path.join(ROOT, "char"))
from arleqchar.spiceinit import combined_models, write_spiceinit  # noqa: E402

COMBINED = combined_models()
PEX = os.environ.get("ARLEQ_PEX_DIR", os.path.join(ROOT, "build", "pex"))
OUT = os.path.join(ROOT, "build", "seqchar")
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RES_RE = re.compile(r"^\s*(\w+)\s*=\s*(" + NUM + r")(?:\s|$)")
RAMP = 50e-12 / 0.6          # 0-100 % for 50 ps 20-80 %
CL = 5e-15
T_EDGE = 1.5e-9              # latching edge (50 %)
T_SAMPLE = T_EDGE + 1.5e-9
SLOTS = threading.BoundedSemaphore(4)  # ngspice processes at once (main sets it from -j)


def ports(cell):
    for line in open(os.path.join(PEX, cell + ".spice")):
        t = line.split()
        if t and t[0].lower() == ".subckt" and t[1] == cell:
            return t[2:]
    raise SystemExit(f"{cell}: no .subckt in {PEX}")


def is_flop(cell):
    return "_DFF" in cell


def clock_pin(cell):
    """The clock pin, or None for a combinational cell."""
    return next((p for p in ports(cell) if p.startswith("GATE") or p == "CLK"), None)


def pwl(points, vdd_expr="{vdd}"):
    """points [(t_mid, v01)] in order, each a 50 % time of a ramp; first value at t=0."""
    v0 = points[0][1]
    s = [f"0 {{{v0}*vdd}}"]
    cur = v0
    for t, v in points[1:]:
        if v == cur:
            continue
        s.append(f"{t - RAMP / 2:.6g} {{{cur}*vdd}} {t + RAMP / 2:.6g} {{{v}*vdd}}")
        cur = v
    return "PWL(" + " ".join(s) + ")"


def header(cell, k):
    return (f"* {cell} {k['name']} (sim/tools/seqchar.py)\n"
            f".lib {COMBINED}/sky130.lib.spice {k['lib']}\n.temp {k['temp']}\n.option tnom=25\n"
            f".param vdd={k['vdd']}\n.include {os.path.join(PEX, cell + '.spice')}\n"
            "VDD VPWR 0 {vdd}\nVSS VGND 0 0\n")


def inst(cell, name, d, g, q):
    order = {"VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR", "Q": q}
    nets = [order.get(p, d if p == "D" else "VPWR" if p == "RESET_B" else g) for p in ports(cell)]
    return f"X{name} {' '.join(nets)} {cell}\nC{name} {q} 0 {CL}\n"


def run(deck, rundir, name, need_meas=None):
    write_spiceinit(rundir)   # makes rundir
    with open(os.path.join(rundir, name + ".cir"), "w") as f:
        f.write(deck)
    with open(os.path.join(rundir, name + ".log"), "w") as log, SLOTS:
        subprocess.run(["ngspice", "-b", name + ".cir"], cwd=rundir, stdout=log, stderr=subprocess.STDOUT)
    meas = {}
    for line in open(os.path.join(rundir, name + ".log")):
        m = RES_RE.match(line)
        if m:
            meas[m.group(1).lower()] = float(m.group(2))
    if not meas and (need_meas if need_meas is not None else "bisect" not in name):
        raise SystemExit(f"ngspice produced no measures: {rundir}/{name}.log")
    return meas


def latch_levels(cell):
    """(transparent level, opaque level) of the clock pin (flip-flop: before / after the edge)."""
    return (0, 1) if cell.endswith("_N_X1") or is_flop(cell) else (1, 0)


def edge_clock(cell):
    """Clock PWL of the setup/hold decks: the latching edge at T_EDGE; a flip-flop first gets a
    loading pulse (0.1-0.6 ns high) so Q holds the old D before the edge."""
    tr, op = latch_levels(cell)
    if is_flop(cell):
        ns = 1e-9
        return pwl([(0, 0), (0.1 * ns, 1), (0.6 * ns, 0), (T_EDGE, 1)])
    return pwl([(0, tr), (T_EDGE, op)])


def grid_deck(cell, k, offsets):
    """offsets: {kind: [offset s]} with kind in setup_rise, setup_fall, hold_rise, hold_fall."""
    tr, op = latch_levels(cell)
    ck = pwl([(0, tr), (T_EDGE, op)])
    L = [header(cell, k), f"VCK CK 0 {ck}\n"]
    meas = []
    n = 0
    half, vdd = k["vdd"] / 2, k["vdd"]
    for kind, offs in offsets.items():
        rise = kind.endswith("rise")
        for i, o in enumerate(offs):
            n += 1
            t = T_EDGE + o  # D's 50 % time; negative offsets are before the edge
            a, b = (0, 1) if rise else (1, 0)
            L.append(f"VD{n} D{n} 0 {pwl([(0, a), (t, b)])}\n")
            L.append(inst(cell, str(n), f"D{n}", "CK", f"Q{n}"))
            q = f"v(Q{n})"
            meas.append(f"meas tran {kind}_{i} find {q} at={T_SAMPLE:.6g}")
            if kind.startswith("setup"):
                meas.append(f"meas tran {kind}_{i}_t when {q}={half:.6g} {'rise' if rise else 'fall'}=1")
            else:
                meas.append(f"meas tran {kind}_{i}_x {'max' if rise else 'min'} {q} "
                            f"from={t - RAMP:.6g} to={T_SAMPLE:.6g}")
    # 10 ps step limit: enough to decide capture and pushout (the delay benches use 1 ps)
    L.append(".control\ntran 10p {:.6g}\n".format(T_SAMPLE + 0.05e-9) + "\n".join(meas) + "\n.endc\n.end\n")
    return "".join(L)


def judge(kind, offs, res, vdd, ref=None):
    """Per instance pass/fail.
    setup: Q takes the new value and its 50 % crossing is at most 10 % later after D than the
           D->Q delay `ref` (the instance with the longest lead of the coarse grid);
    hold:  Q keeps the old value and never moves more than 10 % of VDD towards the new one."""
    out = []
    rise = kind.endswith("rise")
    for i, o in enumerate(offs):
        v = res.get(f"{kind}_{i}")
        if v is None:
            raise SystemExit(f"{kind}_{i}: no measure")
        if kind.startswith("setup"):
            t = res.get(f"{kind}_{i}_t")
            ok = ((v > vdd / 2) == rise) and t is not None and t - (T_EDGE + o) <= 1.1 * ref
        else:
            x = res.get(f"{kind}_{i}_x")
            ok = ((v > vdd / 2) != rise) and x is not None and (x < 0.1 * vdd if rise else x > 0.9 * vdd)
        out.append(ok)
    return out


def boundary(kind, offs, ok):
    """Setup: the smallest lead (-offset) that passes, offsets ascending, passing below the boundary;
    hold: the smallest offset that passes. -> (value s or None, monotone, index)"""
    if kind.startswith("setup"):
        first_fail = next((i for i, x in enumerate(ok) if not x), len(ok))
        mono = all(not x for x in ok[first_fail:])
        return (-offs[first_fail - 1] if first_fail > 0 else None), mono, first_fail
    first_pass = next((i for i, x in enumerate(ok) if x), None)
    mono = first_pass is not None and all(ok[first_pass:])
    return (offs[first_pass] if first_pass is not None else None), mono, first_pass


def bisect_deck(cell, k, kind):
    """One ngspice session: D is a B-source ramp whose 50 % time is the DC value of VTD, moved by
    `alter` between runs (the models load once); the bisection runs in the .control loop."""
    tr, op = latch_levels(cell)
    vdd, half = k["vdd"], k["vdd"] / 2
    rise = kind.endswith("rise")
    a, b = (0, 1) if rise else (1, 0)
    setup = kind.startswith("setup")
    L = [header(cell, k), f"VCK CK 0 {edge_clock(cell)}\n", "VTD TD 0 0\n",
         f"BD D1 0 V = {vdd}*({a} + ({b - a})*min(max((time - v(TD))/{RAMP:.6g} + 0.5, 0), 1))\n",
         inst(cell, "1", "D1", "CK", "Q1")]
    sense = "rise" if rise else "fall"
    tran = f"tran 10p {T_SAMPLE + 0.05e-9:.6g}"

    def evaluate(off):
        """Sets vector ok (1 pass, 0 fail) for the D offset held in vector `off`."""
        c = [f"let tdv = {T_EDGE:.6g} + {off}", "alter vtd dc = tdv", tran,
             f"meas tran qf find v(q1) at={T_SAMPLE:.6g}"]
        if setup:
            t0 = f"{T_EDGE:.6g}" if is_flop(cell) else "tdv"  # flip-flop: CLK->Q pushout
            c += ["let tq = -1", f"meas tran tq when v(q1)={half:.6g} {sense}=1",
                  f"let ok = (qf {'gt' if rise else 'lt'} {half:.6g}) * (tq gt 0) * ((tq - {t0}) le 1.1*ref)"]
        else:
            c += [f"let tfrom = tdv - {RAMP:.6g}",
                  f"meas tran qx {'max' if rise else 'min'} v(q1) from=$&tfrom to={T_SAMPLE:.6g}",
                  f"let ok = (qf {'lt' if rise else 'gt'} {half:.6g}) * (qx {'lt' if rise else 'gt'} {(0.1 if rise else 0.9) * vdd:.6g})"]
        c += ["let okc = ok", "destroy all"]
        return c
    # every vector the loop assigns lives in the const plot (created before the first tran), so it
    # survives `destroy all`; meas results (qf, tq, qx) live in the tran plot and are read at once
    c = [".control", "let ref = 1", "let lo = -1e-9", "let hi = 0.4e-9"] + [
        f"let {v} = 0" for v in ("tdv", "tfrom", "ok", "okc", "okl", "okh", "mid", "n", "tq", "qf", "qx")]
    if setup:  # reference D->Q delay with the longest lead
        c += [f"let tdv = {T_EDGE:.6g} + lo", "alter vtd dc = tdv", tran,
              f"meas tran tq when v(q1)={half:.6g} {sense}=1",
              f"let ref = tq - {T_EDGE:.6g}" if is_flop(cell) else "let ref = tq - tdv", "echo REF $&ref", "destroy all"]
    c += evaluate("lo") + ["let okl = okc"] + evaluate("hi") + ["let okh = okc", "echo BRACKET $&okl $&okh"]
    c += ["let n = 0", "while (hi - lo) gt 2e-12", "let mid = (lo + hi)/2"] + evaluate("mid") + [
        "if okc eq okl", "let lo = mid", "else", "let hi = mid", "end", "let n = n + 1",
        "echo IT $&n $&mid $&okc", "end", "echo RESULT $&lo $&hi", ".endc", ".end"]
    L.append("\n".join(c) + "\n")
    return "".join(L)


def setup_hold(cell, corner, k, rundir, kind):
    """-> (setup lead or hold offset s, reference D->Q s or None). The bracket (-1000, +400 ps)
    must pass at one end and fail at the other; the boundary is assumed unique."""
    sub = os.path.join(rundir, kind)
    run(bisect_deck(cell, k, kind), sub, "bisect")
    out = {}
    for line in open(os.path.join(sub, "bisect.log")):
        t = line.split()
        if t and t[0] in ("REF", "BRACKET", "RESULT"):
            out[t[0]] = [float(x) for x in t[1:]]
    want = [1.0, 0.0] if kind.startswith("setup") else [0.0, 1.0]
    if out.get("BRACKET") != want or "RESULT" not in out:
        raise SystemExit(f"{cell} {corner} {kind}: bracket {out.get('BRACKET')} (want {want}), see {sub}/bisect.log")
    lo, hi = out["RESULT"]
    return (-lo if kind.startswith("setup") else hi), (out["REF"][0] if "REF" in out else None)


def misc_deck(cell, k):
    """One instance: clock-pin charge, energies, leakage."""
    tr, op = latch_levels(cell)
    vdd = k["vdd"]
    # t (ns): 0 transparent D=0; 2 D rise (Q rise); 4 D fall (Q fall); 6 clock -> opaque (Q=0 kept);
    # 8 clock -> transparent; 10 D rise (Q rise); 12 clock -> opaque (Q=1 kept); 14 clock -> transparent;
    # leakage: opaque Q=1 at 13.9 ns, transparent D=1 at 15.9; then D=0 at 16, opaque at 18, leak at 29.9
    # (Q=0 opaque) and transparent D=0 at 5.9.
    ns = 1e-9
    d = pwl([(0, 0), (2 * ns, 1), (4 * ns, 0), (10 * ns, 1), (16 * ns, 0)])
    ck = pwl([(0, tr), (6 * ns, op), (8 * ns, tr), (12 * ns, op), (14 * ns, tr), (18 * ns, op)])
    clk_edges = [(6, "op"), (8, "tr"), (12, "op"), (14, "tr")]
    L = [header(cell, k), f"VD D 0 {d}\nVCK CK 0 {ck}\n", inst(cell, "DUT", "D", "CK", "Q")]
    c = ["let p = -v(vpwr)*i(vdd)", "let ick = -i(vck)"]
    w = 2 * ns - 0.2 * ns
    c.append(f"meas tran e_d_rise integ p from={2 * ns - 0.1 * ns:.6g} to={2 * ns + w:.6g}")
    c.append(f"meas tran e_d_fall integ p from={4 * ns - 0.1 * ns:.6g} to={4 * ns + w:.6g}")
    for j, (t, _) in enumerate(clk_edges):
        t0, t1 = t * ns - RAMP / 2 - 5e-12, t * ns + RAMP / 2 + 0.3 * ns
        c.append(f"meas tran e_ck{j} integ p from={t * ns - 0.1 * ns:.6g} to={t * ns + w:.6g}")
        c.append(f"meas tran q_ck{j} integ ick from={t0:.6g} to={t1:.6g}")
    for name, t in (("leak_tr_d0", 5.9), ("leak_op_q0", 7.9), ("leak_op_q1", 13.9),
                    ("leak_tr_d1", 15.9), ("leak_op_q0b", 29.9)):
        c.append(f"meas tran {name} find p at={t * ns:.6g}")
        c.append(f"meas tran {name}_q find v(q) at={t * ns:.6g}")
    c.append(f"meas tran vdd_run find v(vpwr) at=1n")
    L.append(f".control\ntran 1p 30n\n" + "\n".join(c) + "\n.endc\n.end\n")
    return "".join(L), vdd


def misc_deck_flop(cell, k):
    """Flip-flop: CLK period 4 ns (rise at 1, 5, .. ns, fall 2 ns later); D = 1 at 4 ns (Q rises at
    the 5 ns edge), 0 at 8 (Q falls at 9), 1 at 16 (Q rises at 17). Clock edges with Q unchanged:
    13 (rise, Q=0), 15 (fall), 21 (rise, Q=1), 23 (fall). Leakage at DC-settled states: CLK=0/Q=0
    12.9, CLK=1/Q=0 14.9, CLK=1/Q=1 20.9, CLK=0/Q=1 24.9 ns."""
    vdd = k["vdd"]
    ns = 1e-9
    d = pwl([(0, 0), (4 * ns, 1), (8 * ns, 0), (16 * ns, 1)])
    ck = [(0, 0)]
    for r in range(1, 29, 4):
        ck += [(r * ns, 1), ((r + 2) * ns, 0)]
    L = [header(cell, k), f"VD D 0 {d}\nVCK CK 0 {pwl(ck)}\n", inst(cell, "DUT", "D", "CK", "Q")]
    c = ["let p = -v(vpwr)*i(vdd)", "let ick = -i(vck)"]
    w = 2 * ns - 0.2 * ns
    c.append(f"meas tran e_d_rise integ p from={5 * ns - 0.1 * ns:.6g} to={5 * ns + w:.6g}")
    c.append(f"meas tran e_d_fall integ p from={9 * ns - 0.1 * ns:.6g} to={9 * ns + w:.6g}")
    for j, t in enumerate((13, 15, 21, 23)):
        t0, t1 = t * ns - RAMP / 2 - 5e-12, t * ns + RAMP / 2 + 0.3 * ns
        c.append(f"meas tran e_ck{j} integ p from={t * ns - 0.1 * ns:.6g} to={t * ns + w:.6g}")
        c.append(f"meas tran q_ck{j} integ ick from={t0:.6g} to={t1:.6g}")
    for name, t in (("leak_ck0_q0", 12.9), ("leak_ck1_q0", 14.9), ("leak_ck1_q1", 20.9), ("leak_ck0_q1", 24.9)):
        c.append(f"meas tran {name} find p at={t * ns:.6g}")
        c.append(f"meas tran {name}_q find v(q) at={t * ns:.6g}")
    c.append(f"meas tran vdd_run find v(vpwr) at=1n")
    L.append(f".control\ntran 1p 26n\n" + "\n".join(c) + "\n.endc\n.end\n")
    return "".join(L), vdd


def misc(cell, k, rundir):
    """Energy, clock-pin charge and leakage from one misc deck; each leakage state's Q level
    is checked before its current counts."""
    if is_flop(cell):
        deck, vdd = misc_deck_flop(cell, k)
        exp_q = {"leak_ck0_q0": 0, "leak_ck1_q0": 0, "leak_ck1_q1": 1, "leak_ck0_q1": 1}
    else:
        deck, vdd = misc_deck(cell, k)
        exp_q = {"leak_tr_d0": 0, "leak_op_q0": 0, "leak_op_q1": 1, "leak_tr_d1": 1, "leak_op_q0b": 0}
    r = run(deck, rundir, "misc")
    for n, q in exp_q.items():
        if (r[n + "_q"] > vdd / 2) != bool(q):
            raise SystemExit(f"{cell} {k['name']}: state {n} has Q = {r[n + '_q']:.3f} V")
    p = {n: r[n] for n in exp_q}
    caps = [abs(r[f"q_ck{j}"]) / vdd for j in range(4)]
    return {
        "vdd": vdd,
        "e_d_rise_fJ": r["e_d_rise"] * 1e15, "e_d_fall_fJ": r["e_d_fall"] * 1e15,
        "e_int_fJ": ((r["e_d_rise"] + r["e_d_fall"]) / 2 - CL * vdd * vdd / 2) * 1e15,
        "e_clk_fJ": sum(r[f"e_ck{j}"] for j in range(4)) / 4 * 1e15,
        "c_clk_fF": sum(caps) / 4 * 1e15, "c_clk_max_fF": max(caps) * 1e15,
        "leak_nW": {n: v * 1e9 for n, v in p.items()},
        "leak_mean_nW": sum(p.values()) / len(p) * 1e9, "leak_max_nW": max(p.values()) * 1e9,
    }


def comb_leak(cell, k, rundir, inputs):
    """Combinational cell: one ngspice session, `op` at every input combination (sources altered)."""
    import itertools
    vdd = k["vdd"]
    nets = {"VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}
    L = [header(cell, k)] + [f"V{p} {p} 0 0\n" for p in inputs]
    L.append(f"XDUT {' '.join(nets.get(p, p) for p in ports(cell))} {cell}\n")
    outs = [p for p in ports(cell) if p not in nets and p not in inputs]
    states = list(itertools.product((0, 1), repeat=len(inputs)))
    c = [".control"]
    for st in states:
        name = "".join(map(str, st))
        c += [f"alter v{p.lower()} dc = {v * vdd}" for p, v in zip(inputs, st)]
        c += ["op", "let p = -v(vpwr)*i(vdd)"] + [f"let vo_{o.lower()} = v({o.lower()})" for o in outs]
        c.append(f"echo LEAK {name} $&p " + " ".join(f"$&vo_{o.lower()}" for o in outs))
    L.append("\n".join(c) + "\n.endc\n.end\n")
    os.makedirs(rundir, exist_ok=True)
    run("".join(L), rundir, "leak", need_meas=False)  # values from the echo lines
    leak, levels = {}, {}
    for line in open(os.path.join(rundir, "leak.log")):
        t = line.split()
        if len(t) == 3 + len(outs) and t[0] == "LEAK":
            leak[t[1]] = float(t[2]) * 1e9
            levels[t[1]] = {o: round(float(v), 3) for o, v in zip(outs, t[3:])}
    if len(leak) != len(states):
        raise SystemExit(f"{cell} {k['name']}: {len(leak)} of {len(states)} leakage states, see {rundir}/leak.log")
    return {"vdd": vdd, "inputs": inputs, "leak_nW": leak, "out_V": levels,
            "leak_mean_nW": sum(leak.values()) / len(leak), "leak_max_nW": max(leak.values())}


def one(cell, corner, k, cfg=None):
    rundir = os.path.join(OUT, cell, corner)
    res = {"cell": cell, "corner": k["name"], "netlist": os.path.relpath(os.path.join(PEX, cell + ".spice"), ROOT),
           "clock": clock_pin(cell)}
    if res["clock"] is None:
        res.update(comb_leak(cell, k, rundir, (cfg or {}).get("cells", {}).get(cell, {}).get("inputs")
                             or [p for p in ports(cell) if p in ("A", "B", "C")]))
        with open(os.path.join(rundir, "results.yaml"), "w") as f:
            yaml.safe_dump(res, f, sort_keys=False)
        print(f"{cell} {corner}: leak mean {res['leak_mean_nW']:.3g} nW max {res['leak_max_nW']:.3g} nW")
        return res
    res.update(misc(cell, k, rundir))
    kinds = ["setup_rise", "setup_fall", "hold_rise", "hold_fall"]
    with ThreadPoolExecutor(len(kinds)) as ex:
        got = dict(zip(kinds, ex.map(lambda kd: setup_hold(cell, corner, k, rundir, kd), kinds)))
    sh = {kd: v for kd, (v, _) in got.items()}
    res.update({kd + "_ps": float(v) * 1e12 for kd, v in sh.items()})
    res.update({f"tpd_ref_{kd}_ps": float(r) * 1e12 for kd, (_, r) in got.items() if r is not None})
    res["setup_ps"] = max(sh["setup_rise"], sh["setup_fall"]) * 1e12
    res["hold_ps"] = max(sh["hold_rise"], sh["hold_fall"]) * 1e12
    with open(os.path.join(rundir, "results.yaml"), "w") as f:
        yaml.safe_dump(res, f, sort_keys=False)
    print(f"{cell} {corner}: setup {res['setup_ps']:.0f} ps hold {res['hold_ps']:.0f} ps "
          f"Cclk {res['c_clk_fF']:.2f} fF E_int {res['e_int_fJ']:.1f} fJ leak {res['leak_mean_nW']:.3g} nW")
    return res


def main():
    global SLOTS
    ap = argparse.ArgumentParser()
    ap.add_argument("-j", type=int, default=4, help="ngspice processes at once")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args()
    if not a.cells:
        sys.path.insert(0, HERE)
        import hardened_report
        a.cells = hardened_report.drawn()
    SLOTS = threading.BoundedSemaphore(max(1, a.j))
    cfg = yaml.safe_load(open(os.path.join(SIM, "cells.yaml")))
    jobs = [(c, k, cfg["corners"][k], cfg) for c in a.cells for k in ("tt", "ss")]
    with ThreadPoolExecutor(max(1, a.j)) as ex:
        list(ex.map(lambda j: one(*j), jobs))


if __name__ == "__main__":
    main()
