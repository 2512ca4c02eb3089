#!/usr/bin/env python3
"""Run one cell at one corner: ONE ngspice session, then the checks.

    python3 sim/tools/run.py CELL CORNER RUNDIR

RUNDIR (e.g. build/sim/RH_INV_X1/tt) receives .spiceinit, corner.spi, tran.cir
(tran.spi with tran.meas inserted at *#MEAS), ngspice.log and results.yaml.
Checks written to results.yaml (check.py turns them into the exit status):
- spec: every entry of sim/<CELL>/tran.yaml whose `corner` is absent or equal
  to CORNER (cicsim fields: src, typ, min, max [absolute or % of typ], scale);
- func: for cells with vectors, each sampled output thresholded at VDD/2 equals
  the Verilog model's output from Icarus (../expected.yaml, made by expect.py);
(the tap/fill/decap DC tests are tran.yaml entries too: i_leak, r_vpb, r_vnb; the diode's
i_rev, i_fwd, v_fwd).
Exit status is non-zero only if the simulation itself could not run.
"""
import os
import re
import subprocess
import sys

import yaml

HERE = os.path.dirname(os.path.abspath(__file__))
SIM = os.path.dirname(HERE)
ROOT = os.path.dirname(SIM)
sys.path.insert(0, os.path.join(ROOT, "char"))
from arleqchar.spiceinit import combined_models, write_spiceinit  # noqa: E402

COMBINED = combined_models()
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RES_RE = re.compile(r"^\s*(\w+)\s*=\s*(" + NUM + r")(?:\s|$)")


def limits(spec):
    typ = spec.get("typ")

    def one(key):
        v = spec.get(key)
        if v is None:
            return None
        if isinstance(v, str) and v.strip().endswith("%"):
            return typ + abs(typ) * float(v.strip()[:-1]) / 100.0
        return float(v)
    return one("min"), one("max")


def check_spec(cell, corner, meas):
    path = os.path.join(SIM, cell, "tran.yaml")
    specs = yaml.safe_load(open(path)) or {}
    out = []
    for key, s in specs.items():
        if s.get("corner") not in (None, corner):
            continue
        scale = float(s.get("scale", 1))
        lo, hi = limits(s)
        for src in s["src"]:
            v = meas.get(src)
            ok = v is not None
            sv = None if v is None else v * scale
            if ok and lo is not None and sv < lo:
                ok = False
            if ok and hi is not None and sv > hi:
                ok = False
            out.append({"spec": key, "src": src, "name": s.get("name", key),
                        "value": sv, "unit": s.get("unit", ""), "typ": s.get("typ"),
                        "min": lo, "max": hi, "pass": ok})
    return out


def check_func(cell, c, meas, vdd):
    exp = yaml.safe_load(open(os.path.join(os.path.dirname(RUNDIR), "expected.yaml")))
    res = []
    for k, e in enumerate(exp["expected"]):
        for pin, want in e.items():
            v = meas.get(f"{pin.lower()}_s{k}")
            got = None if v is None else ("1" if v > vdd / 2 else "0")
            res.append({"vector": k, "inputs": dict(zip(c.get("inputs", []), exp["vectors"][k])),
                        "pin": pin, "volts": v, "sim": got, "verilog": want,
                        "pass": got == want})
    return res


def main(cell, corner, rundir):
    global RUNDIR
    RUNDIR = os.path.abspath(rundir)
    cfg = yaml.safe_load(open(os.path.join(SIM, "cells.yaml")))
    c, k = cfg["cells"][cell], cfg["corners"][corner]
    os.makedirs(RUNDIR, exist_ok=True)
    # build/pex (extracted); $ARLEQ_PEX_DIR points at a stand-in folder (sim/README.md)
    pex = os.path.join(os.environ.get("ARLEQ_PEX_DIR") or os.path.join(ROOT, "build", "pex"), cell + ".spice")
    spi = open(os.path.join(SIM, cell, "tran.spi")).read()
    meas_txt = open(os.path.join(SIM, cell, "tran.meas")).read()
    # port order guard
    want = re.search(r"^\* DUT ports: (.*)$", spi, re.M).group(1).split()
    have = None
    for line in open(pex):
        t = line.split()
        if t and t[0].lower() == ".subckt" and t[1] == cell:
            have = t[2:]
    if have != want:
        raise SystemExit(f"{cell}: extracted port order {have} != bench {want}; "
                         "re-run python3 sim/tools/mkbench.py and review")
    write_spiceinit(RUNDIR)
    with open(os.path.join(RUNDIR, "corner.spi"), "w") as f:
        f.write(f"* corner {k['name']}\n"
                f".lib {COMBINED}/sky130.lib.spice {k['lib']}\n"
                f".temp {k['temp']}\n.option tnom=25\n"
                f".param vdd={k['vdd']}\n"
                f".include {pex}\n")
    deck = spi.replace("*#MEAS\n", meas_txt)
    with open(os.path.join(RUNDIR, "tran.cir"), "w") as f:
        f.write(deck)
    with open(os.path.join(RUNDIR, "ngspice.log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", "tran.cir"], cwd=RUNDIR, stdout=log,
                           stderr=subprocess.STDOUT)
    meas = {}
    for line in open(os.path.join(RUNDIR, "ngspice.log")):
        m = RES_RE.match(line)
        if m:
            meas[m.group(1).lower()] = float(m.group(2))
    if "vdd_run" not in meas:
        raise SystemExit(f"{cell} {corner}: ngspice produced no results (rc {r.returncode}), "
                         f"see {RUNDIR}/ngspice.log")
    vdd = meas["vdd_run"]
    res = {"cell": cell, "corner": k["name"], "kind": c["kind"], "measures": meas,
           "spec": check_spec(cell, corner, meas),
           "func": check_func(cell, c, meas, vdd) if c.get("vectors") else [],
           }
    res["pass"] = all(x["pass"] for g in ("spec", "func") for x in res[g])
    with open(os.path.join(RUNDIR, "results.yaml"), "w") as f:
        yaml.safe_dump(res, f, sort_keys=False)
    print(f"{cell:10s} {corner}: {'PASS' if res['pass'] else 'FAIL'}")


if __name__ == "__main__":
    main(*sys.argv[1:4])
