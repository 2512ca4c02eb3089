"""Boolean functions in Liberty syntax: pins, evaluation, arcs and their sense."""
import itertools
import re

_ID = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def pins(func):
    return sorted(set(_ID.findall(func)))


def _py(func):
    s = func.replace("!", " not ").replace("&", " and ").replace("*", " and ")
    s = s.replace("|", " or ").replace("+", " or ").replace("^", " != ")
    return s


def evaluate(func, values):
    """values: {pin: 0/1}. Liberty syntax: ! & * | + ^ ( ) 0 1 (no implicit AND)."""
    if func.strip() in ("0", "1"):
        return int(func.strip())
    env = {p: bool(values[p]) for p in pins(func)}
    return int(bool(eval(_py(func), {"__builtins__": {}}, env)))


def arcs(func, inputs):
    """For each input that the function depends on, the sensitising states of the
    other inputs and the sense in each: [(pin, [(state_dict, sense)])], where sense is
    'positive_unate' or 'negative_unate'. States are in binary order of the other pins."""
    out = []
    for p in inputs:
        others = [x for x in inputs if x != p]
        states = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            st = dict(zip(others, bits))
            lo = evaluate(func, {**st, p: 0})
            hi = evaluate(func, {**st, p: 1})
            if lo != hi:
                states.append((st, "positive_unate" if hi else "negative_unate"))
        if states:
            out.append((p, states))
    return out


def when(state):
    """Liberty `when` string for a state of other pins ('' when there are none)."""
    return "&".join(p if v else f"!{p}" for p, v in sorted(state.items()))


def arc_sense(states):
    senses = {s for _, s in states}
    return senses.pop() if len(senses) == 1 else "non_unate"
