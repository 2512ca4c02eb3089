#!/usr/bin/env python3
"""Guard-gate latch filter: the longest forced pulse on a storage node that does not flip it.

    python3 sim/tools/ggfilter.py [--corners tt ss] [--nodes A S D1 B] [--netlist FILE] [-j 2]
    python3 sim/tools/ggfilter.py --leakage [--corners tt ss] [--netlist FILE]

Netlist: build/pex/RH_GG_DLATCH_X1.spice (Magic, parasitics) unless --netlist. Nodes S, A, D1, B
are found by connectivity (seu.find_gg). The latch is written (GATE = 1 until 0.5 ns), closed,
D moves to the opposite value at 0.8 ns; at 1.2 ns a 100 ohm conductance pulls the node to the
opposite rail for w ps (square window, 1 ps edges); Q is read 3 ns later. Bisection on w to 1 ps
over 0..2000 ps, per node, stored state and corner. Output: one line per case and
build/ggfilter/result.yaml.

--leakage: settled leakage VDD x I(VPWR) (gear, gmin 1e-15): transparent D = 0 / 1 by an operating
point; opaque Q = 0 / 1 written, closed at 5 ns, D moved at 6 ns, averaged over 1.9-2.0 us. (The
transient figure of sim/tools/seqchar.py, read 1.9 ns after an edge, still holds the tail of S
settling through the stacked hvt pull-up, tens to a hundred nW.)
"""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import yaml

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "seu"))
sys.path.insert(0, os.path.join(ROOT, "char"))
import seu  # noqa: E402
from arleqchar.spiceinit import write_spiceinit  # noqa: E402

CELL = "RH_GG_DLATCH_X1"
OUT = os.path.join(ROOT, "build", "ggfilter")
TP = 1.2e-9       # pulse start
TQ = TP + 3e-9    # Q read here
WMAX = 2000.0     # ps
RES = 1.0         # ps


def deck(body, nodes, corner, v, lab, w, path):
    c = seu.CORNERS[corner]
    vdd = c["vdd"]
    stored = {"S": 1 - v, "A": v, "D1": 1 - v, "B": v}[lab]
    tgt = 0.0 if stored else vdd
    n = seu.safe(nodes[lab])
    L = [f"* {CELL} filter {corner} state {v} node {lab} w {w} ps",
         f'.lib "{seu.MODELS}" {c["lib"]}', f".temp {c['temp']}", ".option reltol=1e-4",
         f"Vvpwr VPWR 0 {vdd}", "Vvgnd VGND 0 0", "Vvpb VPB VPWR 0", "Vvnb VNB VGND 0", "Cload Q 0 5f"]
    for t in body:
        nn = 4 if t[0][0] in "XxMm" else 2
        L.append(" ".join(seu.safe(x) if 1 <= i <= nn else x for i, x in enumerate(t)))
    nv = 1 - v
    L += [f"VGATE GATE 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0)",
          f"VD D 0 PWL(0 {v * vdd} 0.8n {v * vdd} 0.85n {nv * vdd})",
          f"Vw win 0 PWL(0 0 {TP} 0 {TP + 1e-12} 1 {TP + 1e-12 + w * 1e-12} 1 {TP + 2e-12 + w * 1e-12} 0)",
          f"Bf {n} 0 I = v(win) * (v({n}) - {tgt}) / 100",
          ".control", "set noaskquit", f"tran 1p {TQ + 1e-11}",
          f"meas tran qpre find v(q) at={TP - 1e-11}", f"meas tran qend find v(q) at={TQ}",
          "quit", ".endc", ".end"]
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")


def trial_dir(corner, v, lab):
    """One folder per parallel bisection (its own .spiceinit: ngspice reads it from the cwd)."""
    return os.path.join(OUT, "decks", f"{corner}_{v}_{lab}")


def trial(body, nodes, corner, v, lab, w):
    d = trial_dir(corner, v, lab)
    p = os.path.join(d, "trial.spice")
    deck(body, nodes, corner, v, lab, w, p)
    o = subprocess.run(["ngspice", "-b", p], capture_output=True, text=True, cwd=d).stdout
    m = {k: float(x) for k, x in re.findall(r"^(qpre|qend)\s+=\s+(\S+)", o, re.M)}
    vdd = seu.CORNERS[corner]["vdd"]
    if "qpre" not in m or "qend" not in m or abs(m["qpre"] - v * vdd) > 0.1 * vdd:
        raise SystemExit(f"ggfilter: {corner} {v} {lab} w={w}: bad run (see {p})")
    return abs(m["qend"] - v * vdd) > vdd / 2


def bisect(args):
    body, nodes, corner, v, lab = args
    write_spiceinit(trial_dir(corner, v, lab))
    if not trial(body, nodes, corner, v, lab, WMAX):
        return corner, v, lab, None
    lo, hi = 0.0, WMAX
    while hi - lo > RES:
        mid = round((lo + hi) / 2, 1)
        if trial(body, nodes, corner, v, lab, mid):
            hi = mid
        else:
            lo = mid
    return corner, v, lab, lo


def leakage(netlist, corner):
    c = seu.CORNERS[corner]
    vdd = c["vdd"]
    out = {}
    d = os.path.join(OUT, "decks", f"leak_{corner}")
    write_spiceinit(d)
    for mode in ("transparent", "opaque"):
        for v in (0, 1):
            head = [f"* {CELL} leakage {corner} {mode} {v}", f'.lib "{seu.MODELS}" {c["lib"]}',
                    f".temp {c['temp']}", f".include {netlist}", ".option gmin=1e-15 method=gear",
                    f"VDD VPWR 0 {vdd}", "X1 D GATE 0 0 VPWR VPWR Q " + CELL]
            if mode == "transparent":
                body = [f"VD D 0 {v * vdd}", f"VG GATE 0 {vdd}", ".control", "op",
                        f"let p = -i(vdd)*{vdd}", "print p"]
            else:
                body = [f"VD D 0 PWL(0 {v * vdd} 6n {v * vdd} 6.05n {(1 - v) * vdd})",
                        f"VG GATE 0 PWL(0 {vdd} 5n {vdd} 5.05n 0)", ".control", "tran 10p 2u 0 1n",
                        f"let p = -i(vdd)*{vdd}", "meas tran p avg p from=1.9u to=2u"]
            path = os.path.join(d, f"leak_{mode}_{v}.spice")
            with open(path, "w") as f:
                f.write("\n".join(head + body + ["quit", ".endc", ".end"]) + "\n")
            o = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=d).stdout
            m = re.search(r"^p\s+=\s+(\S+)", o, re.M)
            if not m:
                raise SystemExit(f"ggfilter: leakage {corner} {mode} {v}: no result (see {path})")
            out[f"{mode}_{v}"] = float(m.group(1)) * 1e9
            print(f"{corner} leakage {mode} {'D' if mode == 'transparent' else 'Q'}={v}: "
                  f"{out[f'{mode}_{v}']:.4f} nW", flush=True)
    print(f"{corner} leakage mean {sum(out.values()) / len(out):.4f} nW, largest {max(out.values()):.4f} nW")
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corners", nargs="*", default=["tt", "ss"])
    ap.add_argument("--nodes", nargs="*", default=["S", "A", "D1", "B"])
    ap.add_argument("--netlist", default=os.path.join(ROOT, "build", "pex", CELL + ".spice"))
    ap.add_argument("-j", type=int, default=2)
    ap.add_argument("--leakage", action="store_true", help="settled leakage instead of the filter")
    a = ap.parse_args()
    if a.leakage:
        res = {k: leakage(os.path.abspath(a.netlist), k) for k in a.corners}
        with open(os.path.join(OUT, "leakage.yaml"), "w") as f:
            yaml.safe_dump(dict(netlist=a.netlist, leakage_nW=res), f)
        return
    ports, body = seu.read_subckt(a.netlist, CELL)
    nodes = seu.find_gg(seu.devices(body), "Q")
    jobs = [(body, nodes, k, v, lab) for k in a.corners for lab in a.nodes for v in (0, 1)]
    res = {}
    with ThreadPoolExecutor(max_workers=a.j) as ex:
        for corner, v, lab, w in ex.map(bisect, jobs):
            txt = f">{WMAX:g}" if w is None else f"{w:g}"
            print(f"{corner} node {lab} ({nodes[lab]}) Q={v}: longest pulse without a flip {txt} ps", flush=True)
            res.setdefault(corner, {}).setdefault(lab, {})[v] = w
    with open(os.path.join(OUT, "result.yaml"), "w") as f:
        yaml.safe_dump(dict(netlist=a.netlist, nodes=nodes, longest_ok_ps=res), f)


if __name__ == "__main__":
    main()
