"""ngspice deck writer and log parser for one cell at one corner (one session).

Deck layout (combinational cells):
  * one DUT copy per (arc, sensitising state, load): its input pin hangs on the common
    input ramp `in` through a 0 V ammeter VA<k> (input charge -> pin capacitance), its
    own supply VS<k> (energy), its load capacitor; side inputs tied to VDD/GND;
  * one DUT copy per input state with DC inputs and supply VL<s> (leakage, `op`);
  * .control: `op` (leakage), then per slew: `alter` the ramp, one `tran` carrying
    both edges (input rise, then fall) for every copy, `meas`, `echo RES ...`,
    `destroy all`. The models load once per session.
Measures are raw crossing times / integrals; arithmetic happens in Python.
"""
import math
import re

SLEW_LO, SLEW_HI = 0.2, 0.8       # output transition thresholds (fraction of VDD)
DELAY_TH = 0.5                    # delay threshold
TD = 0.1e-9                       # ramp start
RAMP = 1.0 / (SLEW_HI - SLEW_LO)  # 0-100 % ramp time per 20-80 % slew

LEAK_GMIN = 1e-15
TRAN_GMIN = 1e-12
RES_FIELDS = ["o1", "o2", "a1", "b1", "a2", "b2", "e1", "e2", "q1", "q2", "f1", "f2", "ti1", "ti2"]


def subckt_ports(netlist_text, cell):
    for line in netlist_text.splitlines():
        t = line.split()
        if len(t) > 2 and t[0].lower() == ".subckt" and t[1] == cell:
            return t[2:]
    raise ValueError(f"no .subckt {cell} in netlist")


def g(x):
    """Number for a deck: repr-exact, deterministic."""
    return repr(float(x))


# Maximum time step: ramp/100, clamped to [1 ps, 20 ps]. The step is what limits
# accuracy (ngspice's LTE control never tightens it on these edges): against a
# 0.1 ps reference on RH_INV_X4 every table entry is within 1 %; ramp/25 gave 9 %.
TMAX_DIV = 100.0
TMAX_MIN = 1e-12
TMAX_MAX = 20e-12


def timing(slew_ns, cmax_pf, settle_ns_per_pf=50.0, settle_min_ns=0.0, tmax_min=TMAX_MIN):
    """Ramp, half-period, tstop and maximum step for one slew (seconds).
    settle_ns_per_pf: time per pF of the largest load for the output to reach the rail
    (per drive class, cells.yaml), and at least settle_min_ns (a load group of small loads:
    slow internal nodes, e.g. a series stack at ss, outlast the output's RC);
    run.py checks the output did settle."""
    tr = slew_ns * 1e-9 * RAMP
    settle = max(0.3e-9 + settle_ns_per_pf * 1e-9 * cmax_pf, settle_min_ns * 1e-9) + tr
    pw = settle
    t2 = TD + tr + pw
    tstop = t2 + tr + pw
    tmax = min(max(tr / TMAX_DIV, tmax_min), TMAX_MAX)
    return tr, pw, t2, tstop, tmax


class Copy:
    def __init__(self, k, arc_out, pin, state, sense, load_idx, load_pf):
        self.k, self.out, self.pin, self.state, self.sense = k, arc_out, pin, state, sense
        self.load_idx, self.load_pf = load_idx, load_pf


def plan(cellspec, inputs, outputs_arcs, loads):
    """outputs_arcs: [(out, [(pin, [(state, sense)])])] -> list of Copy."""
    copies = []
    k = 0
    for out, arcs in outputs_arcs:
        for pin, states in arcs:
            for si, (st, sense) in enumerate(states):
                for j, c in enumerate(loads):
                    copies.append(Copy(k, out, pin, st, sense, j, c))
                    k += 1
    return copies


def dut_line(name, cell, ports, conn):
    return f"X{name} " + " ".join(conn[p] for p in ports) + f" {cell}"


def deck(cell, ports, inputs, outputs, copies, leak_states, corner, slews, models, netlist,
         settle_ns_per_pf=50.0, settle_min_ns=0.0, tmax_min=TMAX_MIN):
    vdd = float(corner["vdd"])
    L = [f"* {cell} @ {corner['name']}: ARLEQ characteriser deck (generated, do not edit)",
         f".lib {models} {corner['lib']}",
         f".temp {corner['temp']}",
         ".option tnom=25",
         f".include {netlist}",
         f"Vin in 0 PULSE(0 {g(vdd)} {g(TD)} 1e-11 1e-11 1e-9 1)"]
    for c in copies:
        conn = {"VGND": "0", "VNB": "0", "VPWR": f"p{c.k}", "VPB": f"p{c.k}"}
        for p in inputs:
            if p == c.pin:
                conn[p] = f"i{c.k}"
            else:
                conn[p] = f"p{c.k}" if c.state[p] else "0"
        for o in outputs:
            conn[o] = f"y{c.k}" if o == c.out else f"n{c.k}_{o}"
        L.append(f"VS{c.k} p{c.k} 0 {g(vdd)}")
        L.append(f"VA{c.k} in i{c.k} 0")
        L.append(dut_line(f"D{c.k}", cell, ports, conn))
        L.append(f"CL{c.k} y{c.k} 0 {g(c.load_pf * 1e-12)}")
    for s, st in enumerate(leak_states):
        conn = {"VGND": "0", "VNB": "0", "VPWR": f"l{s}", "VPB": f"l{s}"}
        for p in inputs:
            conn[p] = f"l{s}" if st[p] else "0"
        for o in outputs:
            conn[o] = f"m{s}_{o}"
        L.append(f"VL{s} l{s} 0 {g(vdd)}")
        L.append(dut_line(f"L{s}", cell, ports, conn))
    L.append(".control")
    # leakage: gmin 1e-15 (the default 1e-12 S across each junction is worth ~2 pA at
    # 1.8 V, more than the real off-state current of our cells at tt); tran keeps 1e-12.
    L.append(f"option gmin={g(LEAK_GMIN)}")
    L.append("op")
    for s in range(len(leak_states)):
        L.append(f"let lk{s} = vl{s}#branch")
        L.append(f"echo LEAK {s} $&lk{s}")
    L.append("destroy all")
    L.append(f"option gmin={g(TRAN_GMIN)}")
    cmax = max([c.load_pf for c in copies] or [0.0])
    vh, v20, v80 = DELAY_TH * vdd, SLEW_LO * vdd, SLEW_HI * vdd
    for si, slew in enumerate(slews):
        if not copies:
            break
        tr, pw, t2, tstop, tmax = timing(slew, cmax, settle_ns_per_pf, settle_min_ns, tmax_min)
        L.append(f"alter @vin[pulse] = [ 0 {g(vdd)} {g(TD)} {g(tr)} {g(tr)} {g(pw)} 1 ]")
        L.append(f"tran {g(tmax)} {g(tstop)} 0 {g(tmax)}")
        L.append(f"meas tran ti1 when v(in)={g(vh)} rise=1")
        L.append(f"meas tran ti2 when v(in)={g(vh)} fall=1")
        w0 = TD - 0.05e-9
        for c in copies:
            k = c.k
            L += [f"meas tran o1 when v(y{k})={g(vh)} cross=1",
                  f"meas tran o2 when v(y{k})={g(vh)} cross=2",
                  f"meas tran a1 when v(y{k})={g(v20)} cross=1",
                  f"meas tran b1 when v(y{k})={g(v80)} cross=1",
                  f"meas tran a2 when v(y{k})={g(v20)} cross=2",
                  f"meas tran b2 when v(y{k})={g(v80)} cross=2",
                  f"meas tran e1 integ i(vs{k}) from={g(w0)} to={g(t2)}",
                  f"meas tran e2 integ i(vs{k}) from={g(t2)} to={g(tstop)}",
                  f"meas tran q1 integ i(va{k}) from={g(w0)} to={g(t2)}",
                  f"meas tran q2 integ i(va{k}) from={g(t2)} to={g(tstop)}",
                  f"meas tran f1 find v(y{k}) at={g(t2 - 1e-12)}",
                  f"meas tran f2 find v(y{k}) at={g(tstop - 1e-12)}",
                  f"echo RES {si} {k} " + " ".join(f"$&{f}" for f in RES_FIELDS)]
        L.append("destroy all")
    L.append("echo DONE")
    L.append("quit")
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n"


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RES_RE = re.compile(r"^RES (\d+) (\d+) (.*)$")
LEAK_RE = re.compile(rf"^LEAK (\d+) ({_NUM})\s*$")


def parse_log(text):
    """-> (res {(slew_idx, copy): {field: float}}, leak {state: float A}, done)."""
    res, leak, done = {}, {}, False
    for line in text.splitlines():
        line = line.strip()
        m = RES_RE.match(line)
        if m:
            vals = m.group(3).split()
            if len(vals) != len(RES_FIELDS) or not all(re.fullmatch(_NUM, v) for v in vals):
                raise ValueError(f"ngspice: incomplete measure line: {line}")
            res[(int(m.group(1)), int(m.group(2)))] = dict(zip(RES_FIELDS, map(float, vals)))
            continue
        m = LEAK_RE.match(line)
        if m:
            leak[int(m.group(1))] = float(m.group(2))
            continue
        if line == "DONE":
            done = True
    return res, leak, done
