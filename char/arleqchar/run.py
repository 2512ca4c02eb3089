"""Characterise one cell at one corner: write the deck, run ONE ngspice session,
turn its measures into tables. Output: a JSON file with everything the Liberty
writer needs (numbers in Liberty units: ns, pF, pJ, nW)."""
import hashlib
import itertools
import json
import os
import subprocess
import sys

from . import logic, spice
from .spiceinit import combined_models, write_spiceinit



def canonical_netlist(text):
    """The netlist as a sorted set of element lines without their names.
    Magic's ext2spice writes devices and capacitors in an order that varies
    from run to run (same elements, different names), so the lib header's
    hash must not see the order."""
    lines = []
    for ln in text.splitlines():
        if ln.startswith("*") or not ln.strip():
            continue
        if ln[0] in "XCRxcr":
            ln = ln.split(None, 1)[1] if " " in ln else ln
        lines.append(ln)
    return "\n".join(sorted(lines))

def stable_netlist(text):
    """The same circuit with its elements in one fixed order and renamed in that order.
    The order in which ngspice meets the elements sets the order of floating-point sums,
    and Magic's order varies from run to run: sub-fA leakage then moved in its 8th digit
    and a regenerated Liberty file differed from the committed one. Continuation lines
    are joined; a capacitor's or resistor's two nodes are sorted (the same stamp)."""
    lines = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        else:
            lines.append(ln)
    out, body = [], None
    for ln in lines:
        low = ln.strip().lower()
        if low.startswith(".subckt"):
            out.append(ln)
            body = []
            continue
        if body is not None and low.startswith(".ends"):
            elems = []
            for e in body:
                f = e.split()
                if f[0][0] in "CRcr" and len(f) >= 4:
                    f = [f[0]] + sorted(f[1:3]) + f[3:]
                elems.append((f[0][0].upper(), f[1:]))
            elems.sort()
            count = {}
            for kind, rest in elems:
                count[kind] = count.get(kind, 0) + 1
                out.append(f"{kind}{count[kind] - 1} " + " ".join(rest))
            out.append(ln)
            body = None
            continue
        if body is not None:
            if ln.strip() and not ln.lstrip().startswith("*"):
                body.append(ln.strip())
            continue
        out.append(ln)
    return "\n".join(out) + "\n"


def write_stable(netlist, rundir):
    """rundir/netlist.spice: the netlist in stable order (see stable_netlist)."""
    os.makedirs(rundir, exist_ok=True)
    dst = os.path.join(rundir, "netlist.spice")
    with open(dst, "w") as f:
        f.write(stable_netlist(open(netlist).read()))
    return dst


def cell_io(spec):
    """Inputs: the pins the output functions read, and `inputs` (kind diode: a pin without arcs)."""
    outputs = list((spec.get("outputs") or {}).keys())
    ins = sorted({p for f in (spec.get("outputs") or {}).values() for p in logic.pins(f)}
                 | set(spec.get("inputs") or []))
    return ins, outputs


def step_floor(cfg, load_idx):
    """Floor of the maximum time step at this load index (cells.yaml `step_floor`): a large
    load's output moves slowly, so its transient need not crawl at the 1 ps a 10 ps input
    ramp needs (RH_MAJ3_X1 tt: every table entry within 0.14 % of the 1 ps floor)."""
    sf = cfg.get("step_floor") or {}
    if not sf:
        return spice.TMAX_MIN
    return float(sf["ps"][sum(1 for b in sf["first"] if b <= load_idx)]) * 1e-12


def run_deck(text, rundir, what):
    """One ngspice session: char.cir -> ngspice.log -> (res, leak)."""
    cir, logname = "char.cir", "ngspice.log"
    with open(os.path.join(rundir, cir), "w") as f:
        f.write(text)
    with open(os.path.join(rundir, logname), "w") as log:
        r = subprocess.run(["ngspice", "-b", cir], cwd=rundir, stdout=log,
                           stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    res, leak, done = spice.parse_log(open(os.path.join(rundir, logname)).read())
    if not done or r.returncode != 0:
        raise SystemExit(f"{what}: see {rundir}/{logname} (ngspice rc {r.returncode}, finished={done})")
    return res, leak


def characterise(cfg, cell, corner_name, netlist, rundir):
    spec = cfg["cells"][cell]
    if spec["kind"] in ("ff", "latch"):
        from . import seq
        text = open(netlist).read()
        return seq.characterise(cfg, cell, corner_name, write_stable(netlist, rundir), rundir,
                                os.path.join(combined_models(), "sky130.lib.spice"),
                                hashlib.sha256(canonical_netlist(text).encode()).hexdigest()[:16])
    corner = dict(cfg["corners"][corner_name], name=corner_name)
    vdd = float(corner["vdd"])
    kind = spec["kind"]
    ins, outs = cell_io(spec)
    text = open(netlist).read()
    ports = spice.subckt_ports(text, cell)
    need = set(ins) | set(outs) | {"VPWR", "VGND", "VPB", "VNB"}
    if set(ports) != need:
        raise SystemExit(f"{cell}: netlist ports {ports} != expected {sorted(need)}")
    leak_states = [dict(zip(ins, b)) for b in itertools.product((0, 1), repeat=len(ins))]
    models = os.path.join(combined_models(), "sky130.lib.spice")
    write_spiceinit(rundir)
    stable = write_stable(netlist, rundir)
    head = {"cell": cell, "corner": corner_name, "kind": kind, "vdd": vdd,
            "netlist_sha256": hashlib.sha256(canonical_netlist(text).encode()).hexdigest()[:16]}
    if kind == "diode":
        return characterise_pins(cfg, head, corner, ports, ins, leak_states, models, stable, rundir)
    slews = cfg["slews"] if kind == "comb" else []
    out_arcs = [(o, logic.arcs(spec["outputs"][o], ins)) for o in outs] if kind == "comb" else []
    # each output its load class: the cell's (`loads`), or its own (`out_loads`, a weaker output)
    cls = {o: (spec.get("out_loads") or {}).get(o, spec.get("loads")) for o in outs} if kind == "comb" else {}
    loads = {o: cfg["loads"][c] for o, c in cls.items()}
    settle = {o: float(cfg["settle_ns_per_pf"][c]) for o, c in cls.items()}
    copies = spice.plan(spec, ins, out_arcs, loads, settle, lambda j: step_floor(cfg, j))
    res, leak = run_deck(spice.deck(cell, ports, ins, outs, copies, leak_states, corner, slews, models,
                                    stable, float(cfg.get("settle_min_ns", 0.0))),
                         rundir, f"{cell} {corner_name}")
    where = f"{cell} {corner_name}: see {rundir}/ngspice.log"
    if len(leak) != len(leak_states) or len(res) != len(copies) * len(slews):
        raise SystemExit(f"{where}: {len(res)}/{len(copies) * len(slews)} measure lines, "
                         f"{len(leak)}/{len(leak_states)} leakage lines")
    out = dict(head, inputs=ins, outputs=outs, functions=spec.get("outputs") or {},
               leakage=leakage(leak, leak_states, vdd))
    out.update({"slews": slews, "loads": loads, "load_class": cls, "arcs": [], "pincap": {}})
    for o, arcs in out_arcs:
        for pin, states in arcs:
            for st, sense in states:
                cs = [c for c in copies if c.out == o and c.pin == pin and c.state == st]
                t = {k: [[0.0] * len(loads[o]) for _ in slews] for k in
                     ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                      "rise_power", "fall_power")}
                for si in range(len(slews)):
                    for c in cs:
                        m = res[(si, c.k)]
                        rise_first = sense == "positive_unate"
                        # settle: each edge ends at the right rail (3 % of VDD)
                        hi1, hi2 = (vdd, 0.0) if rise_first else (0.0, vdd)
                        if abs(m["f1"] - hi1) > 0.03 * vdd or abs(m["f2"] - hi2) > 0.03 * vdd:
                            raise SystemExit(f"{where}: {pin}->{o} slew {slews[si]} load "
                                             f"{c.load_pf}: output not settled ({m['f1']}, {m['f2']})")
                        d1, d2 = (m["o1"] - m["ti1"]) * 1e9, (m["o2"] - m["ti2"]) * 1e9
                        s1, s2 = abs(m["b1"] - m["a1"]) * 1e9, abs(m["b2"] - m["a2"]) * 1e9
                        half = 0.5 * c.load_pf * 1e-12 * vdd * vdd
                        e1, e2 = (-m["e1"] * vdd - half) * 1e12, (-m["e2"] * vdd - half) * 1e12
                        j = c.load_idx
                        if rise_first:
                            t["cell_rise"][si][j], t["cell_fall"][si][j] = d1, d2
                            t["rise_transition"][si][j], t["fall_transition"][si][j] = s1, s2
                            t["rise_power"][si][j], t["fall_power"][si][j] = e1, e2
                        else:
                            t["cell_fall"][si][j], t["cell_rise"][si][j] = d1, d2
                            t["fall_transition"][si][j], t["rise_transition"][si][j] = s1, s2
                            t["fall_power"][si][j], t["rise_power"][si][j] = e1, e2
                out["arcs"].append({"output": o, "pin": pin, "when": logic.when(st),
                                    "sense": sense, "tables": t})
                # pin capacitance: first sensitising state, smallest load, slew nearest 50 ps
                if pin not in out["pincap"]:
                    si = min(range(len(slews)), key=lambda i: abs(slews[i] - 0.05))
                    c0 = min(cs, key=lambda c: c.load_pf)
                    m = res[(si, c0.k)]
                    out["pincap"][pin] = {"rise": abs(m["q1"]) / vdd * 1e12,
                                          "fall": abs(m["q2"]) / vdd * 1e12}
    return out


def leakage(leak, leak_states, vdd):
    """The deck's LEAK lines as the JSON's leakage list: nW per input state (`when`)."""
    return [{"when": logic.when(st), "nW": -leak[s] * vdd * 1e9} for s, st in enumerate(leak_states)]


def characterise_pins(cfg, head, corner, ports, ins, leak_states, models, stable, rundir):
    """Input-only cell (kind diode, RH_DIODE): no outputs, no arcs. Leakage per input state with
    the power the inputs deliver (spice.pin_deck), pin capacitance = input charge / VDD of one
    rise and one fall at the index slew nearest 50 ps, as for every other input pin."""
    vdd = head["vdd"]
    slew = min(cfg["slews"], key=lambda s: abs(s - 0.05))
    what = f"{head['cell']} {corner['name']}"
    res, leak = run_deck(spice.pin_deck(head["cell"], ports, ins, leak_states, corner, slew, models, stable,
                                        float(cfg.get("settle_min_ns", 0.0))), rundir, what)
    caps = spice.parse_caps(open(os.path.join(rundir, "ngspice.log")).read())
    if len(leak) != len(leak_states) or set(caps) != set(ins):
        raise SystemExit(f"{what}: see {rundir}/ngspice.log: {len(leak)}/{len(leak_states)} leakage lines, "
                         f"capacitance of {sorted(caps)} (inputs {ins})")
    return dict(head, inputs=ins, outputs=[], functions={}, leakage=leakage(leak, leak_states, vdd),
                slews=[], loads={}, load_class={}, arcs=[],
                pincap={p: {"rise": abs(caps[p][0]) / vdd * 1e12, "fall": abs(caps[p][1]) / vdd * 1e12}
                        for p in ins})


def main(argv):
    import yaml
    if len(argv) != 5:
        raise SystemExit("usage: python3 -m arleqchar.run CELLS_YAML CELL CORNER NETLIST OUT_JSON")
    cfgfile, cell, corner, netlist, outjson = argv
    cfg = yaml.safe_load(open(cfgfile))
    rundir = os.path.join(os.path.dirname(os.path.abspath(outjson)), cell)
    out = characterise(cfg, cell, corner, netlist, rundir)
    tmp = outjson + ".tmp"
    with open(tmp, "w") as f:
        json.dump(out, f, indent=1, sort_keys=True)
    os.replace(tmp, outjson)


if __name__ == "__main__":
    main(sys.argv[1:])
