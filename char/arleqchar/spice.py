"""ngspice deck writer and log parser for one cell at one corner (one session).

Deck layout (combinational cells): ONE DUT; every input a PULSE source behind a 0 V
ammeter (input charge -> pin capacitance), its own supply (energy), a load per output.
.control: per input state `alter` the inputs and `op` (leakage); then per point (arc,
sensitising state, load) `alter` side inputs and loads, and per slew `alter` the ramp and
run one `tran` carrying both edges (input rise, then fall), `meas`, `echo RES ...`,
`destroy all`. The models load once per session (cell and corner).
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
# input-only cells (kind diode): ngspice puts gmin across every junction, and the antenna diode's
# leakage IS one junction's current (a few fA at tt): 1e-15 S would add 1.8 fA at 1.8 V, 1e-18 S 2 aA
DIODE_LEAK_GMIN = 1e-18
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


# Maximum time step: ramp/100, clamped to [1 ps, 5 ps], or the load's floor (`step_floor`)
# when larger. The step is what limits accuracy (ngspice's LTE control never tightens it on
# these edges): against a 0.1 ps reference on RH_INV_X4 every table entry is within 1 %;
# ramp/25 gave 9 %. The 5 ps cap: a lone DUT's fast output under a slow input ramp (RH_MAJ3_X1,
# 1.5 ns slew, 0.5 fF: 58 ps rise) read 60.3 ps at a 20 ps cap, 57.9 at 5 ps, 57.8 at 0.5 ps.
TMAX_DIV = 100.0
TMAX_MIN = 1e-12
TMAX_MAX = 5e-12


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
    tmax = max(min(max(tr / TMAX_DIV, TMAX_MIN), TMAX_MAX), tmax_min)
    return tr, pw, t2, tstop, tmax


class Copy:
    """One measured point set: an arc (output, input pin, sensitising state, sense) at one
    load; `settle` is its output's settle rate (ns/pF) and `tmin` its step floor (s)."""
    def __init__(self, k, arc_out, pin, state, sense, load_idx, load_pf, settle=50.0, tmin=TMAX_MIN):
        self.k, self.out, self.pin, self.state, self.sense = k, arc_out, pin, state, sense
        self.load_idx, self.load_pf = load_idx, load_pf
        self.settle, self.tmin = settle, tmin


def plan(cellspec, inputs, outputs_arcs, loads, settle=None, tmin=None):
    """outputs_arcs: [(out, [(pin, [(state, sense)])])] -> list of Copy.
    loads: one list for every output, or {out: list}; settle: {out: ns/pF};
    tmin(load_idx) -> step floor in seconds."""
    copies = []
    k = 0
    for out, arcs in outputs_arcs:
        ol = loads[out] if isinstance(loads, dict) else loads
        for pin, states in arcs:
            for si, (st, sense) in enumerate(states):
                for j, c in enumerate(ol):
                    copies.append(Copy(k, out, pin, st, sense, j, c,
                                       (settle or {}).get(out, 50.0), tmin(j) if tmin else TMAX_MIN))
                    k += 1
    return copies


def dut_line(name, cell, ports, conn):
    return f"X{name} " + " ".join(conn[p] for p in ports) + f" {cell}"


def const(vdd, level):
    """PULSE vector of a constant input (V1 = V2): a side input tied to a rail."""
    v = g(vdd if level else 0.0)
    return f"[ {v} {v} {g(TD)} 1e-11 1e-11 1e-09 1 ]"


def head(cell, corner, models, netlist, inputs, what=""):
    """The top of a deck: models, temperature, the cell, the supply VS and per input a source
    behind a 0 V ammeter VQ<pin>. Returns (lines, conn) with conn the DUT's port -> node map."""
    L = [f"* {cell} @ {corner['name']}: ARLEQ characteriser deck{what} (generated, do not edit)",
         f".lib {models} {corner['lib']}",
         f".temp {corner['temp']}",
         ".option tnom=25",
         f".include {netlist}",
         f"VS p 0 {g(float(corner['vdd']))}"]
    conn = {"VGND": "0", "VNB": "0", "VPWR": "p", "VPB": "p"}
    for p in inputs:
        L.append(f"VI{p} s{p} 0 PULSE(0 0 {g(TD)} 1e-11 1e-11 1e-09 1)")
        L.append(f"VQ{p} s{p} i{p} 0")
        conn[p] = f"i{p}"
    return L, conn


def leak_ops(inputs, leak_states, vdd, gmin, extra=""):
    """Control lines of the leakage: per input state `op` at gmin, `LEAK s <supply current extra>`,
    then gmin back to TRAN_GMIN for the transients."""
    L = [f"option gmin={g(gmin)}"]
    for s, st in enumerate(leak_states):
        L += [f"alter @vi{p}[pulse] = {const(vdd, st[p])}" for p in inputs]
        L += ["op", f"let lk{s} = vs#branch{extra}", f"echo LEAK {s} $&lk{s}", "destroy all"]
    return L + [f"option gmin={g(TRAN_GMIN)}"]


def deck(cell, ports, inputs, outputs, copies, leak_states, corner, slews, models, netlist,
         settle_min_ns=0.0):
    """ONE DUT, every point a transient of its own. Each input is a PULSE source VI<pin>
    behind a 0 V ammeter VQ<pin> (input charge); the DUT has its own supply VS (energy);
    each output a load CL<out>. Per copy, `alter` ties the side inputs to their state and
    sets the loads (0 on the outputs not measured: the old multi-copy deck left them open);
    per slew, `alter` the ramp and run one `tran` as long as this load takes to settle,
    at this load's step floor. Measured here (RH_MAJ3D_X1 tt, 150 fF): 12 copies in one
    netlist 152 s for 7 slews, one copy 7.2 s: ngspice's cost per copy grows with the
    circuit, and a copy in a shared transient waits out the slowest one's settle.
    Leakage: per input state, `op` at gmin 1e-15 with the inputs held."""
    vdd = float(corner["vdd"])
    L, conn = head(cell, corner, models, netlist, inputs)
    for o in outputs:
        conn[o] = f"y{o}"
        L.append(f"CL{o} y{o} 0 0")
    L.append(dut_line("D", cell, ports, conn))
    L.append(".control")
    # leakage: gmin 1e-15 (the default 1e-12 S across each junction is worth ~2 pA at
    # 1.8 V, more than the real off-state current of our cells at tt); tran keeps 1e-12.
    L += leak_ops(inputs, leak_states, vdd, LEAK_GMIN)
    vh, v20, v80 = DELAY_TH * vdd, SLEW_LO * vdd, SLEW_HI * vdd
    w0 = TD - 0.05e-9
    for c in copies:
        k = c.k
        for p in inputs:
            if p != c.pin:
                L.append(f"alter @vi{p}[pulse] = {const(vdd, c.state[p])}")
        for o in outputs:
            L.append(f"alter cl{o} = {g(c.load_pf * 1e-12 if o == c.out else 0.0)}")
        for si, slew in enumerate(slews):
            tr, pw, t2, tstop, tmax = timing(slew, c.load_pf, c.settle, settle_min_ns, c.tmin)
            L.append(f"alter @vi{c.pin}[pulse] = [ 0 {g(vdd)} {g(TD)} {g(tr)} {g(tr)} {g(pw)} 1 ]")
            L.append(f"tran {g(tmax)} {g(tstop)} 0 {g(tmax)}")
            y = f"v(y{c.out})"
            L += [f"meas tran ti1 when v(s{c.pin})={g(vh)} rise=1",
                  f"meas tran ti2 when v(s{c.pin})={g(vh)} fall=1",
                  f"meas tran o1 when {y}={g(vh)} cross=1",
                  f"meas tran o2 when {y}={g(vh)} cross=2",
                  f"meas tran a1 when {y}={g(v20)} cross=1",
                  f"meas tran b1 when {y}={g(v80)} cross=1",
                  f"meas tran a2 when {y}={g(v20)} cross=2",
                  f"meas tran b2 when {y}={g(v80)} cross=2",
                  f"meas tran e1 integ i(vs) from={g(w0)} to={g(t2)}",
                  f"meas tran e2 integ i(vs) from={g(t2)} to={g(tstop)}",
                  f"meas tran q1 integ i(vq{c.pin}) from={g(w0)} to={g(t2)}",
                  f"meas tran q2 integ i(vq{c.pin}) from={g(t2)} to={g(tstop)}",
                  f"meas tran f1 find {y} at={g(t2 - 1e-12)}",
                  f"meas tran f2 find {y} at={g(tstop - 1e-12)}",
                  f"echo RES {si} {k} " + " ".join(f"$&{f}" for f in RES_FIELDS),
                  "destroy all"]
    L.append("echo DONE")
    L.append("quit")
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n"


def pin_deck(cell, ports, inputs, leak_states, corner, slew, models, netlist, settle_min_ns=0.0):
    """Input-only cell (kind diode: an antenna diode, no outputs, no arcs), ONE DUT as deck()
    wires it. Leakage: per input state `op` at gmin DIODE_LEAK_GMIN; `LEAK` carries the supply
    current minus the power the inputs deliver into the cell over VDD (the diode's junction
    current enters through its pin; run.py's nW = -LEAK x VDD is then the cell's total static
    power). Pin capacitance: per input, the others at 0, one transient with a rise and a fall of
    `slew` (20-80 %), the input charge of each edge through the ammeter VQ<pin>: `CAP pin q1 q2`."""
    vdd = float(corner["vdd"])
    L, conn = head(cell, corner, models, netlist, inputs, ", input-only cell")
    L.append(dut_line("D", cell, ports, conn))
    L.append(".control")
    L += leak_ops(inputs, leak_states, vdd, DIODE_LEAK_GMIN,
                  "".join(f" - v(s{p})*vq{p}#branch/{g(vdd)}" for p in inputs))
    tr, pw, t2, tstop, tmax = timing(slew, 0.0, 50.0, settle_min_ns)
    w0 = TD - 0.05e-9
    for p in inputs:
        for o in inputs:
            L.append(f"alter @vi{o}[pulse] = {const(vdd, 0)}")
        L.append(f"alter @vi{p}[pulse] = [ 0 {g(vdd)} {g(TD)} {g(tr)} {g(tr)} {g(pw)} 1 ]")
        L.append(f"tran {g(tmax)} {g(tstop)} 0 {g(tmax)}")
        L += [f"meas tran q1 integ i(vq{p}) from={g(w0)} to={g(t2)}",
              f"meas tran q2 integ i(vq{p}) from={g(t2)} to={g(tstop)}",
              f"echo CAP {p} $&q1 $&q2",
              "destroy all"]
    L.append("echo DONE")
    L.append("quit")
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n"


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RES_RE = re.compile(r"^RES (\d+) (\d+) (.*)$")
LEAK_RE = re.compile(rf"^LEAK (\d+) ({_NUM})\s*$")
CAP_RE = re.compile(r"^CAP (\S+) (.*)$")


def parse_caps(text):
    """pin_deck's `CAP pin q1 q2` lines -> {pin: (q1, q2)} (C); a failed measure is an error."""
    caps = {}
    for line in text.splitlines():
        m = CAP_RE.match(line.strip())
        if m:
            vals = m.group(2).split()
            if len(vals) != 2 or not all(re.fullmatch(_NUM, v) for v in vals):
                raise ValueError(f"ngspice: incomplete capacitance line: {line.strip()}")
            caps[m.group(1)] = tuple(map(float, vals))
    return caps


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
