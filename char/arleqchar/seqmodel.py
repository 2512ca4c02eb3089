"""Functional model of the sequential kinds (ff, latch) and the stimulus plans that
do not need a simulator: which (inputs, Q) states exist, how to walk through all of
them without disturbing Q (leakage per state), and PWL waveforms from edge lists.

A cell spec (cells.yaml) of kind ff/latch has:
  clock:  the clock (ff) or enable (latch) pin;
  active: 1 = rising edge (ff) / transparent while high (latch); 0 = falling / low;
  data:   the data pin; output: the output pin (Q = stored state);
  clear:  optional active-low asynchronous clear pin (Q = 0 while it is 0).
"""
import itertools
from collections import deque


def inputs_of(spec):
    pins = [spec["clock"], spec["data"]] + ([spec["clear"]] if spec.get("clear") else [])
    return sorted(pins)


def next_q(spec, prev, new, q):
    """State after the inputs go from `prev` to `new` (dicts pin->0/1) with state q."""
    clk, d, clr, act = spec["clock"], spec["data"], spec.get("clear"), int(spec["active"])
    if clr and new[clr] == 0:
        return 0
    if spec["kind"] == "ff":
        if prev[clk] != act and new[clk] == act:
            return new[d]
        return q
    if new[clk] == act:  # latch, transparent
        return new[d]
    return q


def valid(spec, st, q):
    """Can (inputs st, state q) persist? (clear active -> 0; open latch -> Q = D)."""
    clr = spec.get("clear")
    if clr and st[clr] == 0 and q:
        return False
    if spec["kind"] == "latch" and st[spec["clock"]] == int(spec["active"]) and q != st[spec["data"]]:
        return False
    return True


def quiet_inputs(spec, q):
    """Inputs at rest with the clock inactive, clear released, data = q."""
    st = {p: 0 for p in inputs_of(spec)}
    st[spec["clock"]] = 1 - int(spec["active"])
    st[spec["data"]] = q
    if spec.get("clear"):
        st[spec["clear"]] = 1
    return st


def init_steps(spec, q):
    """Pin changes (pin, value) that set the state to q from an unknown state,
    starting from quiet_inputs(spec, q): one clock pulse (ff) / open-close (latch).
    For q = 0 with a clear pin the clear is used instead (no clock needed)."""
    clk, act = spec["clock"], int(spec["active"])
    return [(clk, act), (clk, 1 - act)]


def leakage_walk(spec, q):
    """Order of states (inputs dict) with state q, visiting every valid state once
    (plus pass-through states), each reached from the previous by one pin change that
    leaves Q = q. Starts at quiet_inputs(spec, q). Returns [(pin, value)] changes and the
    list of visited states (the ones to measure), in visiting order."""
    pins = inputs_of(spec)
    key = lambda st: tuple(st[p] for p in pins)
    start = quiet_inputs(spec, q)
    todo = [dict(zip(pins, b)) for b in itertools.product((0, 1), repeat=len(pins))]
    todo = [s for s in todo if valid(spec, s, q)]
    todo_keys = {key(s) for s in todo}
    cur = start
    seen = {key(cur)}
    steps, visit = [], [dict(cur)]
    while todo_keys - seen:
        # BFS to the nearest unvisited state through Q-preserving single-pin changes
        prevmap = {key(cur): None}
        dq = deque([cur])
        found = None
        while dq:
            s = dq.popleft()
            if key(s) in todo_keys and key(s) not in seen:
                found = s
                break
            for p in pins:
                n = dict(s, **{p: 1 - s[p]})
                if key(n) in prevmap or not valid(spec, n, q) or next_q(spec, s, n, q) != q:
                    continue
                prevmap[key(n)] = (key(s), p, s)
                dq.append(n)
        if found is None:
            raise ValueError(f"leakage_walk: states {sorted(todo_keys - seen)} unreachable with Q={q}")
        path = []
        k = key(found)
        while prevmap[k] is not None:
            pk, p, s = prevmap[k]
            path.append((p, 1 - s[p]))
            k = pk
        path.reverse()
        for p, v in path:
            cur = dict(cur, **{p: v})
            steps.append((p, v))
            if key(cur) in todo_keys and key(cur) not in seen:
                seen.add(key(cur))
                visit.append((len(steps), dict(cur)))
        # (intermediate states already measured are passed through)
    visit[0] = (0, visit[0])
    return steps, visit


def when(st, q, out):
    """Liberty `when` for a leakage state: inputs then the output pin (kit style)."""
    terms = [p if v else f"!{p}" for p, v in sorted(st.items())]
    terms.append(out if q else f"!{out}")
    return "&".join(terms)


def pwl(v0, edges, vdd):
    """PWL points [(t, v)] from a start level (0/1) and edges [(t50, level, ramp)] (s).
    Each edge is a linear ramp centred on t50; edges must not overlap."""
    pts = [(0.0, v0 * vdd)]
    lvl = v0
    for t50, v, r in sorted(edges):
        if v == lvl:
            continue
        a, b = t50 - r / 2, t50 + r / 2
        if a <= pts[-1][0]:
            raise ValueError(f"pwl: edge at {t50} overlaps the previous one: {sorted(edges)}")
        pts += [(a, lvl * vdd), (b, v * vdd)]
        lvl = v
    return pts
