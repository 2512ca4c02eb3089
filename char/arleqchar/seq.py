"""Sequential cells (ff, latch): one ngspice session per cell and corner, driven
through a pipe (`ngspice -p`). The models and the netlist load once; the netlist holds
K identical DUT copies, each with its own PWL source per input pin (its current gives
the pin charge), its own supply (energy) and its own load capacitor. Every transient
re-programs the copies with `alter` (PWL points, load), runs one `tran`, reads
`meas` results and `destroy all`. Python decides the next transient, so the
constraint searches (several offsets per transient, one per copy) adapt their range.

Transients (all with the same K copies; ~K <= 4 keeps ngspice near its best cost per
copy -- the load time per device grows with the circuit size beyond that):
  * table: per input slew, loads in groups of K: init pulse, clock edge Q rise,
    clock inactive edge (hidden), data edge, clock edge Q fall, clock inactive edge,
    clock edge without Q change (hidden). -> CLK->Q (GATE->Q) 7x7, internal power,
    clock pin power, clock/data pin capacitance.
  * latch D->Q (transparent) 7x7, clear RESET_B->Q 7x7: the same with the data/clear pin.
  * constraints (setup/hold, recovery/removal, min pulse width): a monotone pass/fail
    trial per offset; search = rounds of K offsets narrowing a bracket, the last
    bracket interpolated on the push-out margin. Criterion: the output transition's
    delay from the clock (or the data / clear edge for latch setup and clear pulses)
    within PUSHOUT (10 %) of its value at a relaxed offset, and the right final level.
  * leakage: a slow transient at gmin 1e-15 walking every (inputs, Q) state without
    disturbing Q (seqmodel.leakage_walk), averaging the supply current per state.
"""
import os
import time
import re
import subprocess

from . import seqmodel
from .spice import g, subckt_ports
from .spiceinit import write_spiceinit

PUSHOUT = 0.10
K = 1                    # DUT copies in the netlist (see the module docstring)
TMAX = 20e-12            # max step for table transients (validated against 0.1 ps, see README)
TMAX_C = 25e-12          # max step for constraint trials (copies compared within one transient)
D_SLEW = 0.05            # ns: data slew in the clock-arc transients (and pin capacitance)
QUIET = 0.4e-9
SETTLE0 = 0.8e-9         # ss clock->Q of the DICE cells is ~0.5 ns           # window after an edge that does not move Q
LEAK_HOLD, LEAK_AVG, LEAK_TMAX = 5e-6, 1e-6, 0.5e-6   # see README (slow internal nodes)
RAMP = 1 / 0.6


class NgspiceError(RuntimeError):
    pass


class Session:
    """One interactive ngspice process; commands in, text out (also logged)."""

    def __init__(self, rundir, deck):
        self.log = open(os.path.join(rundir, "ngspice.log"), "w")
        # ngspice -p keeps a command history in $HOME: give it an empty home in the run folder
        # (not the run folder itself, whose .spiceinit it would then read twice)
        home = os.path.join(rundir, "home")
        os.makedirs(home, exist_ok=True)
        self.p = subprocess.Popen(["ngspice", "-p"], cwd=rundir, stdin=subprocess.PIPE,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                  bufsize=1, env=dict(os.environ, HOME=home))
        self.cmd(f"source {deck}")

    def cmd(self, text):
        self.log.write(text + "\n")
        self.p.stdin.write(text + "\necho @@END\n")
        self.p.stdin.flush()
        out = []
        for line in self.p.stdout:
            if line.strip() == "@@END":
                break
            out.append(line)
        else:
            raise NgspiceError("ngspice exited")
        s = "".join(out)
        self.log.write(s)
        return s

    def close(self):
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.close()
        except BrokenPipeError:
            pass
        self.p.wait()
        self.log.close()
        return self.p.returncode


_MEAS = re.compile(r"^\s*(m_[A-Za-z0-9_]+)\s*=\s*([-+0-9.eE]+)", re.M)


def parse_meas(text):
    """`meas` results printed as `name = value` (failed measures print nothing)."""
    return {m.group(1): float(m.group(2)) for m in _MEAS.finditer(text)}


def deck(cell, ports, pins, out, corner, models, netlist, k=K):
    vdd = float(corner["vdd"])
    L = [f"* {cell} @ {corner['name']}: ARLEQ sequential characteriser netlist (generated)",
         f".lib {models} {corner['lib']}", f".temp {corner['temp']}", ".option tnom=25",
         f".include {netlist}"]
    for c in range(k):
        conn = {"VGND": "0", "VNB": "0", "VPWR": f"p{c}", "VPB": f"p{c}", out: f"q{c}"}
        L.append(f"VS{c} p{c} 0 {g(vdd)}")
        for p in pins:
            conn[p] = f"{p.lower()}{c}"
            L.append(f"V{p}{c} {p.lower()}{c} 0 PWL(0 0 1 0)")
        L.append(f"XD{c} " + " ".join(conn[p] for p in ports) + f" {cell}")
        L.append(f"CL{c} q{c} 0 1e-15")
    L.append(".end")
    return "\n".join(L) + "\n"


class Runner:
    """Programs the K copies and runs one transient."""

    def __init__(self, ses, pins, vdd, k=K):
        self.s, self.pins, self.vdd, self.k = ses, pins, vdd, k
        self.stats = []

    def run(self, copies, tstop, tmax, meas, gmin=None):
        """copies: list (<= K) of {pin: (v0, edges)}, 'load': pF}; unused copies get quiet
        inputs. meas: list of meas command strings (already naming m_...). -> dict."""
        cmds = []
        for c in range(self.k):
            spec = copies[c] if c < len(copies) else None
            for p in self.pins:
                v0, edges = spec[p] if spec else (0, [])
                pts = seqmodel.pwl(v0, edges, self.vdd)
                pts.append((max(tstop * 2, pts[-1][0] + 1e-9), pts[-1][1]))
                cmds.append(f"alter @v{p.lower()}{c}[pwl] = [ " +
                            " ".join(f"{g(t)} {g(v)}" for t, v in pts) + " ]")
            cmds.append(f"alter cl{c} = {g((spec['load'] if spec else 0.001) * 1e-12)}")
        if gmin:   # leakage: small gmin, and gear (trapezoidal rings at the pA level)
            cmds.append(f"option gmin={g(gmin)} method=gear")
        cmds.append(f"tran {g(tmax)} {g(tstop)} 0 {g(tmax)}")
        t = time.time()
        txt = self.s.cmd("\n".join(cmds))
        self.stats.append((len(copies), tstop, tmax, time.time() - t))
        if os.environ.get("ARLEQ_SEQ_DEBUG"):
            import sys
            print(f"tran {len(copies)} copies {tstop*1e9:.2f} ns step {tmax*1e12:.0f} ps: {time.time()-t:.2f} s", file=sys.stderr)
        if "simulation(s) aborted" in txt or "Timestep too small" in txt:
            res = None
        else:
            res = parse_meas(self.s.cmd("\n".join(meas))) if meas else {}
        self.s.cmd("destroy all" + ("\noption gmin=1e-12 method=trap" if gmin else ""))
        return res


def ramp(slew_ns):
    return slew_ns * 1e-9 * RAMP


class Seq:
    """Stimulus bookkeeping for one copy: edges per pin from a start state."""

    def __init__(self, spec, start, t0=0.1e-9):
        self.spec, self.t = spec, t0
        self.state = dict(start)
        self.edges = {p: [] for p in start}
        self.start = dict(start)
        self.win = {}

    def edge(self, pin, v, r, wait, tag=None):
        t50 = self.t + r / 2
        self.edges[pin].append((t50, v, r))
        self.state[pin] = v
        if tag:
            self.win[tag] = (self.t, t50, self.t + r + wait)
        self.t += r + wait
        return t50

    def at(self, t):
        self.t = max(self.t, t)

    def copy(self, load):
        d = {p: (self.start[p], self.edges[p]) for p in self.edges}
        d["load"] = load
        return d


class Cell:
    def __init__(self, cfg, cellname, corner_name):
        self.cfg = cfg
        self.spec = dict(cfg["cells"][cellname])
        self.name = cellname
        self.corner = dict(cfg["corners"][corner_name], name=corner_name)
        self.vdd = float(self.corner["vdd"])
        self.pins = seqmodel.inputs_of(self.spec)
        self.out = self.spec["output"]
        self.clk, self.d = self.spec["clock"], self.spec["data"]
        self.clr = self.spec.get("clear")
        self.act = int(self.spec["active"])
        self.slews = cfg["slews"]
        self.loads = cfg["loads"][self.spec["loads"]]
        self.cslews = cfg["constraint_slews"]
        self.cload = float(cfg["constraint_load"])
        self.settle_s_per_pf = float(cfg["settle_ns_per_pf"][self.spec["loads"]]) * 1e-9
        # flip-flops: the data edge leads the clock edge of the clock->Q tables by at least
        # this (cells.yaml `data_lead_ns`; default 0: 0.3 ns before the Q-falling edge)
        self.lead = float(self.spec.get("data_lead_ns", 0.0)) * 1e-9

    def settle_for(self, cmax_pf):
        """Window after an output-moving edge: the cell's own delay (SETTLE0) plus the
        load's share (cells.yaml settle_ns_per_pf); run.py-style check: rail within 3 %."""
        return SETTLE0 + self.settle_s_per_pf * cmax_pf


def groups(loads, k=K):
    idx = list(range(len(loads)))
    return [idx[i:i + k] for i in range(0, len(idx), k)]


# ----------------------------------------------------------------- tables
def out_meas(name, c, win, vdd, rising):
    """Measures of one output edge of copy c in window (t_start, t50_in, t_end)."""
    t0, _, t1 = win
    d = "rise" if rising else "fall"
    return [f"meas tran m_{name}_o when v(q{c})={g(vdd / 2)} {d}=1 from={g(t0)} to={g(t1)}",
            f"meas tran m_{name}_a when v(q{c})={g(0.2 * vdd)} {d}=1 from={g(t0)} to={g(t1)}",
            f"meas tran m_{name}_b when v(q{c})={g(0.8 * vdd)} {d}=1 from={g(t0)} to={g(t1)}",
            f"meas tran m_{name}_e integ i(vs{c}) from={g(t0)} to={g(t1)}",
            f"meas tran m_{name}_f find v(q{c}) at={g(t1 - 1e-12)}"]


def quiet_meas(name, c, pin, win):
    t0, _, t1 = win
    return [f"meas tran m_{name}_e integ i(vs{c}) from={g(t0)} to={g(t1)}",
            f"meas tran m_{name}_q integ i(v{pin.lower()}{c}) from={g(t0)} to={g(t1)}"]


def edge_result(m, name, win, vdd, rising, load_pf, where):
    keys = [f"m_{name}_{x}" for x in "oabef"]
    if any(k not in m for k in keys):
        raise SystemExit(f"{where}: missing measure for {name}")
    o, a, b, e, f = (m[k] for k in keys)
    if abs(f - (vdd if rising else 0.0)) > 0.03 * vdd:
        raise SystemExit(f"{where}: {name}: output not settled ({f})")
    half = 0.5 * load_pf * 1e-12 * vdd * vdd
    return {"delay": (o - win[1]) * 1e9, "tran": abs(b - a) * 1e9,
            "energy": (-e * vdd - half) * 1e12}


def table_run(cell, run, kind, where):
    """kind 'clock': clock->Q arc (data set up early); 'data': latch D->Q transparent;
    'clear': clear->Q. Returns tables + hidden clock power + pin charges."""
    vdd = cell.vdd
    n, m_ = len(cell.slews), len(cell.loads)
    T = {k: [[0.0] * m_ for _ in range(n)] for k in
         ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    hidden = {"rise_power": [0.0] * n, "fall_power": [0.0] * n}
    charge = {}
    act, clk, d, clr = cell.act, cell.clk, cell.d, cell.clr
    for si, slew in enumerate(cell.slews):
        r, rd = ramp(slew), ramp(D_SLEW)
        for grp in groups(cell.loads):
            S = cell.settle_for(max(cell.loads[j] for j in grp))
            seqs = []
            for j in grp:
                q0 = 1 if kind == "clear" else 0
                s = Seq(cell.spec, seqmodel.quiet_inputs(cell.spec, q0))
                # init: clock pulse with data = q0 (fast edges; open data_lead_ns for a slow write)
                s.edge(clk, act, rd, max(0.3e-9, cell.lead))
                s.edge(clk, 1 - act, rd, S if kind != "clock" else 0.2e-9)
                if kind == "clock":
                    s.edge(d, 1, rd, max(0.3e-9 + S, cell.lead))
                    s.edge(clk, act, r, S, "r")               # Q rises
                    s.edge(clk, 1 - act, r, QUIET, "hf1")      # hidden (no Q change)
                    s.edge(d, 0, rd, max(0.3e-9, cell.lead))
                    s.edge(clk, act, r, S, "f")                # Q falls
                    s.edge(clk, 1 - act, r, QUIET, "hf2")
                    s.edge(clk, act, r, QUIET, "hr")           # hidden rise (D = Q)
                    s.edge(clk, 1 - act, rd, 0.1e-9)
                elif kind == "data":
                    s.edge(clk, act, rd, 0.3e-9)              # open the latch
                    s.edge(d, 1, r, S, "r")
                    s.edge(d, 0, r, S, "f")
                else:  # clear: Q = 1 -> clear falls -> Q falls, clear rises (no Q change)
                    s.edge(clr, 0, r, S, "f")
                    s.edge(clr, 1, r, QUIET, "cr")
                seqs.append(s)
            tstop = max(s.t for s in seqs) + 0.05e-9
            tmax = max(TMAX, r / 100, S / 200)
            meas = []
            for c, s in enumerate(seqs):
                for tag, w in s.win.items():
                    if tag in ("r", "f"):
                        meas += out_meas(f"{c}_{tag}", c, w, vdd, tag == "r")
                        pin = {"clock": clk, "data": d, "clear": clr}[kind]
                        meas += [f"meas tran m_{c}_{tag}_q integ i(v{pin.lower()}{c}) from={g(w[0])} to={g(w[2])}"]
                    else:
                        pin = clr if tag == "cr" else clk
                        meas += quiet_meas(f"{c}_{tag}", c, pin, w)
                if kind == "clock":
                    t0 = s.edges[d][0][0] - rd / 2
                    meas += [f"meas tran m_{c}_dr_q integ i(v{d.lower()}{c}) from={g(t0)} to={g(t0 + rd + 0.3e-9)}"]
                    t0 = s.edges[d][1][0] - rd / 2
                    meas += [f"meas tran m_{c}_df_q integ i(v{d.lower()}{c}) from={g(t0)} to={g(t0 + rd + 0.3e-9)}"]
            m = run.run([s.copy(cell.loads[j]) for s, j in zip(seqs, grp)], tstop, tmax, meas)
            if m is None:
                raise SystemExit(f"{where}: transient aborted ({kind}, slew {slew})")
            for c, (s, j) in enumerate(zip(seqs, grp)):
                for tag in ("r", "f"):
                    if tag not in s.win:
                        continue
                    e = edge_result(m, f"{c}_{tag}", s.win[tag], vdd, tag == "r", cell.loads[j],
                                    f"{where} {kind} slew {slew} load {cell.loads[j]}")
                    x = "rise" if tag == "r" else "fall"
                    T[f"cell_{x}"][si][j] = e["delay"]
                    T[f"{x}_transition"][si][j] = e["tran"]
                    T[f"{x}_power"][si][j] = e["energy"]
                    charge.setdefault((si, j), {})[f"{tag}"] = m[f"m_{c}_{tag}_q"]
                if j == 0 and kind == "clock":
                    hidden["rise_power"][si] = -m[f"m_{c}_hr_e"] * vdd * 1e12
                    hidden["fall_power"][si] = -0.5 * (m[f"m_{c}_hf1_e"] + m[f"m_{c}_hf2_e"]) * vdd * 1e12
                    charge[(si, j)].update({"hr": m[f"m_{c}_hr_q"], "hf": m[f"m_{c}_hf2_q"],
                                            "dr": m[f"m_{c}_dr_q"], "df": m[f"m_{c}_df_q"]})
                if j == 0 and kind == "clear":
                    charge[(si, j)]["cr"] = m[f"m_{c}_cr_q"]
    if kind == "clear":
        for k in ("cell_rise", "rise_transition", "rise_power"):
            del T[k]
    return T, hidden, charge


# ----------------------------------------------------------------- constraints
class Trial:
    """One constraint: build(x, sr, sc) -> (Seq, window (t0, t50 of the edge the delay is
    measured from, t1), expected final level). ref(sr, sc) -> the unconstrained delay (s)
    from the tables (None: pass = the output never crosses 50 % in the window and ends
    at the level, e.g. hold of a latch, removal). lo(sr, sc): smallest meaningful offset."""

    def __init__(self, build, ref, lo=None, slope=0.0, level_only=False):
        self.build, self.ref, self.slope = build, ref, slope   # slope: d x / d ramp(sc)
        self.lo = lo or (lambda sr, sc: -4e-9)
        # level_only: pass = the output ends at the level (latch recovery: Q takes D after the
        # clear is released and before the latch closes; no delay criterion)
        self.level_only = level_only


def trial_one(cell, run, trial, x, sr, sc, ref):
    """margin (s) of one offset: > 0 passes; -inf when the output failed outright."""
    vdd = cell.vdd
    s, win, lvl = trial.build(x, sr, sc)
    t0, t50, t1 = win
    tmax = max(TMAX_C, ramp(min(sr, sc)) / 100)
    meas = [f"meas tran m_0_o when v(q0)={g(vdd / 2)} cross=LAST from={g(t0)} to={g(t1)}",
            f"meas tran m_0_f find v(q0) at={g(t1 - 1e-12)}"]
    m = run.run([s.copy(cell.cload)], t1 + 0.02e-9, tmax, meas)
    if m is None or "m_0_f" not in m:
        return float("-inf")     # an aborted transient counts as a fail
    ok_level = abs(m["m_0_f"] - lvl * vdd) < 0.1 * vdd
    o = m.get("m_0_o")
    if trial.level_only:
        return 1e-12 if ok_level else float("-inf")
    if ref is None:
        return 1e-12 if (ok_level and o is None) else float("-inf")
    if not ok_level or o is None:
        return float("-inf")
    return (1 + PUSHOUT) * ref - (o - t50)


def search(cell, run, trial, sr, sc, guess, where, tol=8e-12, max_trials=14):
    """Smallest passing offset (pass is monotone in x): bracket from `guess`, then
    regula falsi (Illinois) on the push-out margin, bisection where a margin is -inf.
    One DUT copy per trial. Returns (x in ns, trials)."""
    ref = trial.ref(sr, sc)
    xmin = trial.lo(sr, sc)
    # window after the timing edge: a passing output has crossed by 1.1 x ref and settles
    # soon after; a later one is a fail anyway. Without a delay criterion (Q must not move): 1 ns.
    _win[0] = max(0.6e-9, 1.6 * ref + 0.25e-9) if ref is not None else 1.0e-9
    f = lambda x: trial_one(cell, run, trial, x, sr, sc, ref)
    lo = max(guess[0], xmin)
    hi = max(guess[1], lo + 10e-12)
    n = 0
    flo, fhi = f(lo), f(hi)
    n += 2
    while flo > 0:                      # lower end passes: move down
        if lo <= xmin:
            return lo * 1e9, n          # passes at the narrowest possible stimulus
        w = hi - lo
        hi, fhi = lo, flo
        lo = max(xmin, lo - 2 * w)
        flo = f(lo)
        n += 1
        if n > max_trials:
            raise SystemExit(f"{where}: no failing offset found down to {lo}")
    while fhi <= 0:                     # upper end fails: move up
        w = hi - lo
        lo, flo = hi, fhi
        hi = hi + 2 * w
        fhi = f(hi)
        n += 1
        if hi > 6e-9 or n > max_trials:
            raise SystemExit(f"{where}: no passing offset found up to {hi}")
    side = 0
    while hi - lo > tol and n < max_trials:
        if flo != float("-inf"):
            x = hi - fhi * (hi - lo) / (fhi - flo)
            x = min(max(x, lo + 0.05 * (hi - lo)), hi - 0.05 * (hi - lo))
        else:
            x = 0.5 * (lo + hi)
        fx = f(x)
        n += 1
        if fx > 0:
            hi, fhi = x, fx
            if side == 1 and flo != float("-inf"):
                flo *= 0.5
            side = 1
        else:
            lo, flo = x, fx
            if side == -1:
                fhi *= 0.5
            side = -1
        if ref is not None and abs(fx) < 0.02 * ref:
            return x * 1e9, n
    if flo != float("-inf") and fhi != float("-inf") and fhi > 0 >= flo and fhi != flo:
        x = hi - fhi * (hi - lo) / (fhi - flo)
    else:
        x = 0.5 * (lo + hi)
    return x * 1e9, n


def grid_search(cell, run, trial, where, one_d=False):
    """3x3 (related slew i, constrained slew j) of one constraint (or 3 values for a
    min pulse width, one_d); each point starts from its neighbour's result."""
    cs = cell.cslews
    vals = [[0.0] * len(cs) for _ in cs]
    ntr = 0
    for i, sr in enumerate(cs):
        for j, sc in enumerate(cs):
            if one_d and j:
                break
            if i == 0 and j == 0:
                guess = (-0.05e-9, 0.25e-9) if trial.slope >= 0 else (-0.25e-9, 0.05e-9)
            elif i > 0 and j > 0 and not one_d:
                # additive prediction from the three known neighbours
                c = (vals[i - 1][j] + vals[i][j - 1] - vals[i - 1][j - 1]) * 1e-9
                guess = (c - 12e-12, c + 12e-12)
            else:
                pi, pj = (i, j - 1) if j else (i - 1, 0)
                c = vals[pi][pj] * 1e-9 + trial.slope * (ramp(sc) - ramp(cs[pj]))
                dr = abs(ramp(sr) - ramp(cs[pi])) + abs(ramp(sc) - ramp(cs[pj]))
                span = 15e-12 + 0.04 * dr
                guess = (c - span, c + span)
            v, n = search(cell, run, trial, sr, sc, guess, f"{where} ({sr}, {sc})")
            if os.environ.get("ARLEQ_SEQ_DEBUG"):
                import sys
                print(f"search {where.split(': see')[0]} {where.split()[-3:]} ({sr}, {sc}): {v:.4f} ns, {n} trials", file=sys.stderr)
            vals[i][j] = v
            ntr += n
    return ([row[0] for row in vals] if one_d else vals), ntr


# builders: x = offset (s), sr = related (clock) slew, sc = constrained slew (ns).
# Each returns (Seq, window (t0, t50 of the timing reference edge, t1), final level).
def _init(cell, q, tail=0.2e-9):
    s = Seq(cell.spec, seqmodel.quiet_inputs(cell.spec, q))
    rd = ramp(D_SLEW)
    s.edge(cell.clk, cell.act, rd, max(0.3e-9, cell.lead))   # open long enough for a slow write
    s.edge(cell.clk, 1 - cell.act, rd, tail)
    return s


def _put(s, pin, t50, v, r):
    s.edges[pin].append((t50, v, r))
    s.t = max(s.t, t50 + r / 2)


WIN_OPEN = 1.5e-9   # latch hold: time the latch stays open before the closing edge
_win = [1.5e-9]     # time after the timing edge for the output to move and settle (per search)


def win():
    return _win[0]


def table_ref(cell, tabs, kind, key):
    """Unconstrained delay (s) from the characterised tables at the constraint load."""
    j = cell.loads.index(cell.cload)
    return lambda sr, sc: tabs[kind][key][cell.slews.index(sr)][j] * 1e-9


def builders(cell, tabs):
    """{(constraint name, constrained pin, rise/fall of the constrained pin): Trial}"""
    act, clk, d, clr = cell.act, cell.clk, cell.d, cell.clr
    ff = cell.spec["kind"] == "ff"
    # the timing edge of a latch constraint is the closing edge
    rel_edge = act if ff else 1 - act
    T_ = {}

    def setup(v):
        def b(x, sr, sc, _x_max=[0.0]):
            rr, rc = ramp(sr), ramp(sc)
            s = _init(cell, 1 - v)
            if not ff:
                s.edge(clk, act, ramp(D_SLEW), 0.2e-9)        # open
            t_a = s.t
            T = t_a + max(x, 0.0) + rc / 2 + 0.05e-9 + (0 if ff else 0)
            T = max(T, t_a + rr / 2 + 0.05e-9)
            _put(s, d, T - x, v, rc)
            _put(s, clk, T, rel_edge, rr)
            ref_t = T if ff else T - x
            s.t = max(s.t, T + rr / 2) + win()
            return s, (min(T - rr / 2, T - x - rc / 2), ref_t, s.t), v
        return b

    def hold(v):
        def b(x, sr, sc):
            rr, rc = ramp(sr), ramp(sc)
            s = _init(cell, v)
            if not ff:
                s.edge(clk, act, ramp(D_SLEW), 0.2e-9)
            t_a = s.t
            _put(s, d, t_a + rc / 2, 1 - v, rc)             # the value to keep
            # the kept value is set up before the clock edge (data_lead_ns for a slow D path)
            T = t_a + max(1.5 * rc - x, rc + rr / 2) + max(0.3e-9, cell.lead) + (WIN_OPEN if not ff else 0)
            _put(s, clk, T, rel_edge, rr)
            _put(s, d, T + x, v, rc)
            s.t = max(T + rr / 2, T + x + rc / 2) + win()
            return s, (T - rr / 2, T, s.t), 1 - v
        return b

    ck = lambda key: table_ref(cell, tabs, "clock", key)
    if ff:
        edge = "rising" if act else "falling"
        T_[(f"setup_{edge}", d, "rise")] = Trial(setup(1), ck("cell_rise"), slope=0.25)
        T_[(f"setup_{edge}", d, "fall")] = Trial(setup(0), ck("cell_fall"), slope=0.25)
        T_[(f"hold_{edge}", d, "rise")] = Trial(hold(1), ck("cell_fall"), slope=-0.25)
        T_[(f"hold_{edge}", d, "fall")] = Trial(hold(0), ck("cell_rise"), slope=-0.25)
    else:
        edge = "falling" if act else "rising"
        dq = lambda key: (lambda sr, sc: table_ref(cell, tabs, "data", key)(sc, sr))
        T_[(f"setup_{edge}", d, "rise")] = Trial(setup(1), dq("cell_rise"), slope=0.25)
        T_[(f"setup_{edge}", d, "fall")] = Trial(setup(0), dq("cell_fall"), slope=0.25)
        T_[(f"hold_{edge}", d, "rise")] = Trial(hold(1), lambda sr, sc: None, slope=-0.25)
        T_[(f"hold_{edge}", d, "fall")] = Trial(hold(0), lambda sr, sc: None, slope=-0.25)
    if clr:
        def recovery(x, sr, sc):
            rr, rc = ramp(sr), ramp(sc)
            st = seqmodel.quiet_inputs(cell.spec, 1)
            st[clr] = 0
            s = Seq(cell.spec, st)
            t_a = 0.3e-9
            T = t_a + max(x, 0.0) + rc / 2 + rr / 2 + 0.05e-9
            _put(s, clr, T - x, 1, rc)
            _put(s, clk, T, act, rr)
            s.t = max(s.t, T + rr / 2) + win()
            return s, (T - rr / 2, T, s.t), 1

        def removal(x, sr, sc):
            rr, rc = ramp(sr), ramp(sc)
            st = seqmodel.quiet_inputs(cell.spec, 1)
            st[clr] = 0
            s = Seq(cell.spec, st)
            T = 0.3e-9 + rr / 2 + max(0.0, -x) + rc / 2 + 0.05e-9
            _put(s, clk, T, act, rr)
            _put(s, clr, T + x, 1, rc)
            s.t = max(T + rr / 2, T + x + rc / 2) + win()
            return s, (T - rr / 2, T, s.t), 0
        # a latch (as the kit's dlrtp): recovery and removal against the closing edge, the latch
        # open with D = 1 and the clear asserted from the start
        def latch_start():
            st = seqmodel.quiet_inputs(cell.spec, 1)
            st[clr], st[clk] = 0, act
            return Seq(cell.spec, st)

        def recovery_latch(x, sr, sc):      # released x before closing: Q must take D = 1
            rr, rc = ramp(sr), ramp(sc)
            s = latch_start()
            T = 0.3e-9 + max(x, 0.0) + rc / 2 + rr / 2 + 0.05e-9
            _put(s, clr, T - x, 1, rc)
            _put(s, clk, T, 1 - act, rr)
            s.t = max(s.t, T + rr / 2) + win()
            return s, (T - rr / 2, T, s.t), 1

        def removal_latch(x, sr, sc):       # released x after closing: Q must stay 0
            rr, rc = ramp(sr), ramp(sc)
            s = latch_start()
            T = 0.3e-9 + rr / 2 + max(0.0, -x) + rc / 2 + 0.05e-9
            _put(s, clk, T, 1 - act, rr)
            _put(s, clr, T + x, 1, rc)
            s.t = max(T + rr / 2, T + x + rc / 2) + win()
            return s, (T - rr / 2, T, s.t), 0
        if ff:
            T_[("recovery_rising" if act else "recovery_falling", clr, "rise")] = Trial(recovery, ck("cell_rise"), slope=0.25)
            T_[("removal_rising" if act else "removal_falling", clr, "rise")] = Trial(
                removal, lambda sr, sc: None, slope=-0.25)
        else:
            T_[(f"recovery_{edge}", clr, "rise")] = Trial(recovery_latch, lambda sr, sc: None, slope=0.25,
                                                          level_only=True)
            T_[(f"removal_{edge}", clr, "rise")] = Trial(removal_latch, lambda sr, sc: None, slope=-0.25)
    return T_


def pulse_builders(cell, tabs):
    """{(pin, 'rise'|'fall' constraint = high|low pulse): Trial} for min_pulse_width."""
    act, clk, d, clr = cell.act, cell.clk, cell.d, cell.clr
    ff = cell.spec["kind"] == "ff"
    P = {}

    def clock_pulse(active_pulse):
        # active_pulse: the pulse at the active level (ff: slave passes; latch: open);
        # otherwise the inactive pulse (ff only: master samples D).
        def b(w, sr, sc):
            rr = ramp(sr)
            s = _init(cell, 0)
            if active_pulse:
                _put(s, d, s.t + 0.05e-9, 1, ramp(D_SLEW))
                T = s.t + max(0.3e-9, cell.lead) + rr / 2        # D set up
                _put(s, clk, T, act, rr)
                _put(s, clk, T + w, 1 - act, rr)
                ref = T
            else:
                T0 = s.t + rr / 2 + 0.05e-9
                _put(s, clk, T0, act, rr)                      # back to the active level
                _put(s, d, T0 + rr / 2 + 0.4e-9, 1, ramp(D_SLEW))
                T = s.t + 0.3e-9 + rr / 2
                _put(s, clk, T, 1 - act, rr)
                _put(s, clk, T + w, act, rr)
                ref = T + w
            s.t = max(s.t, ref + rr / 2) + win()
            return s, (ref - rr / 2 - w, ref, s.t), 1
        return b

    def clear_pulse(w, sr, sc):
        rr = ramp(sr)
        s = _init(cell, 1)
        T = s.t + rr / 2 + 0.05e-9
        _put(s, clr, T, 0, rr)
        _put(s, clr, T + w, 1, rr)
        s.t = max(s.t, T + rr / 2) + win()
        return s, (T - rr / 2, T, s.t), 0

    hi = "rise" if act else "fall"
    lo = "fall" if act else "rise"
    full = lambda sr, sc: ramp(sr) + 1e-12      # narrowest full-swing pulse (50 %-50 %)
    P[(clk, hi)] = Trial(clock_pulse(True), table_ref(cell, tabs, "clock", "cell_rise"), full)
    if ff:
        P[(clk, lo)] = Trial(clock_pulse(False), table_ref(cell, tabs, "clock", "cell_rise"), full)
    if clr:
        P[(clr, "fall")] = Trial(clear_pulse, table_ref(cell, tabs, "clear", "cell_fall"), full)
    return P


# ----------------------------------------------------------------- leakage
def leakage(cell, run, where):
    """One quiet transient per stored value q (gmin 1e-15): walk every state with Q = q,
    LEAK_HOLD per state, average the supply current over its last LEAK_AVG."""
    vdd = cell.vdd
    rd = ramp(D_SLEW)
    out = []
    for q in (0, 1):
        steps, visit = seqmodel.leakage_walk(cell.spec, q)
        s = _init(cell, q, LEAK_HOLD)
        marks = {0: s.t}
        for n, (p, v) in enumerate(steps, 1):
            s.edge(p, v, rd, LEAK_HOLD)
            marks[n] = s.t
        meas = [f"meas tran m_0_l{i} avg i(vs0) from={g(marks[n] - LEAK_AVG)} to={g(marks[n])}"
                for i, (n, st) in enumerate(visit)]
        m = run.run([s.copy(0.001)], s.t + 0.01e-9, LEAK_TMAX, meas, gmin=1e-15)
        if m is None:
            raise SystemExit(f"{where}: leakage transient aborted")
        for i, (n, st) in enumerate(visit):
            if f"m_0_l{i}" not in m:
                raise SystemExit(f"{where}: leakage measure {i} missing")
            out.append({"when": seqmodel.when(st, q, cell.out), "nW": -m[f"m_0_l{i}"] * vdd * 1e9})
    return sorted(out, key=lambda x: x["when"])


# ----------------------------------------------------------------- main
def characterise(cfg, cellname, corner_name, netlist, rundir, models, sha):
    import time
    cell = Cell(cfg, cellname, corner_name)
    text = open(netlist).read()
    ports = subckt_ports(text, cellname)
    need = set(cell.pins) | {cell.out, "VPWR", "VGND", "VPB", "VNB"}
    if set(ports) != need:
        raise SystemExit(f"{cellname}: netlist ports {ports} != expected {sorted(need)}")
    write_spiceinit(rundir)
    with open(os.path.join(rundir, "seq.cir"), "w") as f:
        f.write(deck(cellname, ports, cell.pins, cell.out, cell.corner, models,
                     os.path.abspath(netlist)))
    where = f"{cellname} {corner_name}: see {rundir}/ngspice.log"
    ses = Session(rundir, "seq.cir")
    run = Runner(ses, cell.pins, cell.vdd)
    times = {}
    t = time.time()
    kind = cell.spec["kind"]
    out = {"cell": cellname, "corner": corner_name, "kind": kind, "vdd": cell.vdd,
           "netlist_sha256": sha, "inputs": cell.pins, "outputs": [cell.out],
           "seq": {k: cell.spec[k] for k in ("clock", "active", "data", "output") if k in cell.spec},
           "slews": cell.slews, "loads": cell.loads, "cslews": cell.cslews,
           "cload": cell.cload, "arcs": [], "constraints": [], "mpw": [], "pincap": {}}
    if cell.clr:
        out["seq"]["clear"] = cell.clr
    out["leakage"] = leakage(cell, run, where)
    times["leakage"] = time.time() - t
    si50 = min(range(len(cell.slews)), key=lambda i: abs(cell.slews[i] - 0.05))
    tabs = {}
    T, hidden, ch = table_run(cell, run, "clock", where)
    tabs["clock"] = T
    times["clock"] = time.time() - t
    ctype = ("rising_edge" if cell.act else "falling_edge")
    out["arcs"].append({"output": cell.out, "pin": cell.clk, "when": "", "sense": "non_unate",
                        "type": ctype, "tables": T})
    c0 = ch[(si50, 0)]
    out["pincap"][cell.clk] = {"rise": abs(c0["hr"] if cell.act else c0["hf"]) / cell.vdd * 1e12,
                               "fall": abs(c0["hf"] if cell.act else c0["hr"]) / cell.vdd * 1e12}
    out["pincap"][cell.d] = {"rise": abs(c0["dr"]) / cell.vdd * 1e12, "fall": abs(c0["df"]) / cell.vdd * 1e12}
    out["clock_power"] = {cell.clk: hidden}
    if kind == "latch":
        T, _, ch = table_run(cell, run, "data", where)
        tabs["data"] = T
        out["arcs"].append({"output": cell.out, "pin": cell.d, "when": "", "sense": "positive_unate",
                            "type": "combinational", "tables": T})
        times["data"] = time.time() - t
    if cell.clr:
        T, _, ch = table_run(cell, run, "clear", where)
        tabs["clear"] = T
        out["arcs"].append({"output": cell.out, "pin": cell.clr, "when": "", "sense": "positive_unate",
                            "type": "clear", "tables": T})
        c0 = ch[(si50, 0)]
        out["pincap"][cell.clr] = {"rise": abs(c0["cr"]) / cell.vdd * 1e12,
                                   "fall": abs(c0["f"]) / cell.vdd * 1e12}
        times["clear"] = time.time() - t
    nr = 0
    for (typ, pin, edge), trial in builders(cell, tabs).items():
        vals, r = grid_search(cell, run, trial, f"{where} {typ} {pin} {edge}")
        nr += r
        ex = [c for c in out["constraints"] if c["type"] == typ and c["pin"] == pin]
        if ex:
            ex[0][f"{edge}_constraint"] = vals
        else:
            out["constraints"].append({"type": typ, "pin": pin, "related": cell.clk,
                                       f"{edge}_constraint": vals})
    times["constraints"] = time.time() - t
    for (pin, edge), trial in pulse_builders(cell, tabs).items():
        vals, r = grid_search(cell, run, trial, f"{where} min_pulse_width {pin} {edge}", one_d=True)
        nr += r
        ex = [c for c in out["mpw"] if c["pin"] == pin]
        if ex:
            ex[0][f"{edge}_constraint"] = vals
        else:
            out["mpw"].append({"pin": pin, f"{edge}_constraint": vals})
    times["mpw"] = time.time() - t
    rc = ses.close()
    out["search_rounds"] = nr
    out["times"] = {k: round(v, 1) for k, v in times.items()}
    return out
