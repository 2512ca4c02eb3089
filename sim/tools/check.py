#!/usr/bin/env python3
"""Summarise build/sim/<CELL>/<corner>/results.yaml; exit 1 if any check failed or a run is missing.

    python3 sim/tools/check.py BUILD_SIM_DIR [CELL ...]
"""
import os
import sys

import yaml

HERE = os.path.dirname(os.path.abspath(__file__))
SIM = os.path.dirname(HERE)


def main(simdir, cells):
    cfg = yaml.safe_load(open(os.path.join(SIM, "cells.yaml")))
    bad = []
    for cell in cells or cfg["cells"]:
        for corner in cfg["corners"]:
            p = os.path.join(simdir, cell, corner, "results.yaml")
            if not os.path.exists(p):
                bad.append(f"{cell} {corner}: no results ({p})")
                continue
            r = yaml.safe_load(open(p))
            n = sum(len(r[g]) for g in ("spec", "func"))
            print(f"{cell:10s} {corner}: {'PASS' if r['pass'] else 'FAIL'} ({n} checks)")
            for x in r["spec"]:
                if not x["pass"]:
                    bad.append(f"{cell} {corner}: spec {x['spec']}/{x['src']} = {x['value']} {x['unit']} "
                               f"not in [{x['min']}, {x['max']}]")
            for x in r["func"]:
                if not x["pass"]:
                    bad.append(f"{cell} {corner}: vector {x['vector']} inputs {x['inputs']}: "
                               f"{x['pin']} = {x['volts']} V -> {x['sim']}, Verilog {x['verilog']}")
    for b in bad:
        print("FAIL:", b)
    print("sim: all checks pass" if not bad else f"sim: {len(bad)} failing check(s)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2:]))
