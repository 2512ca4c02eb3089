#!/usr/bin/env python3
"""Expected outputs from the Verilog model (Icarus) for a cell's vector list.

    python3 sim/tools/expect.py CELL OUT.yaml

Writes a small Verilog bench into the folder of OUT.yaml, which instantiates the
model from verilog/ARLEQ_RH_SKY130A.v by name, applies sim/cells.yaml's vectors
(one per 1 ns) and prints the outputs; OUT.yaml gets {vectors, expected}.
Sequential cells (kind seq): data inputs at the start of each 1 ns vector, the clock
input at 0.5 ns (from clock_init), outputs printed at 0.95 ns, as the ngspice bench.
An X or Z from the model fails the run (the vectors must define every state).
"""
import os
import subprocess
import sys

import yaml

HERE = os.path.dirname(os.path.abspath(__file__))
SIM = os.path.dirname(HERE)
ROOT = os.path.dirname(SIM)
MODEL = os.path.join(ROOT, "verilog", "ARLEQ_RH_SKY130A.v")


def main(cell, out):
    cfg = yaml.safe_load(open(os.path.join(SIM, "cells.yaml")))
    c = cfg["cells"][cell]
    d = os.path.dirname(os.path.abspath(out))
    os.makedirs(d, exist_ok=True)
    if not c.get("vectors"):          # tap/fill/decap: no logic outputs
        with open(out, "w") as f:
            yaml.safe_dump({"cell": cell, "inputs": [], "vectors": [], "expected": []}, f)
        return
    ins, outs, vecs = c["inputs"], c["outputs"], c["vectors"]
    v = ["`timescale 1ns / 1ps", "module tb;"]
    v += [f"  reg {p};" for p in ins] + [f"  wire {p};" for p in outs]
    conn = ", ".join(f".{p}({p})" for p in ins + outs)
    v += [f"  {cell} dut ({conn});", "  initial begin"]
    fmt = " ".join(f"{p}=%b" for p in outs)
    args = ", ".join(outs)
    if c["kind"] == "seq":
        # as mkbench.seq_times: data inputs at the start of a vector, the clock at mid-vector
        ck = c["clock"]
        v.append(f"    {ck} = 1'b{c['clock_init']};")
        for k, vec in enumerate(vecs):
            for p, b in zip(ins, vec):
                if p != ck:
                    v.append(f"    {p} = 1'b{b};")
            v.append(f"    #0.5 {ck} = 1'b{vec[ins.index(ck)]};")
            v.append(f'    #0.45 $display("V {k} {fmt}", {args});')
            v.append("    #0.05;")
    else:
        for k, vec in enumerate(vecs):
            for p, b in zip(ins, vec):
                v.append(f"    {p} = 1'b{b};")
            v.append(f'    #1 $display("V {k} {fmt}", {args});')
    v += ["    $finish;", "  end", "endmodule", ""]
    tb = os.path.join(d, "tb_expect.v")
    with open(tb, "w") as f:
        f.write("\n".join(v))
    vvp = os.path.join(d, "tb_expect.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp, MODEL, tb], check=True)
    r = subprocess.run(["vvp", "-n", vvp], check=True, capture_output=True, text=True)
    exp = []
    for line in r.stdout.splitlines():
        t = line.split()
        if t and t[0] == "V":
            exp.append({kv.split("=")[0]: kv.split("=")[1] for kv in t[2:]})
    bad = [e for e in exp if any(x not in "01" for x in e.values())]
    if bad:
        raise SystemExit(f"{cell}: the model gives X/Z for some vectors: {bad}\n{r.stdout}")
    if len(exp) != len(vecs):
        raise SystemExit(f"{cell}: Icarus printed {len(exp)} vectors, expected {len(vecs)}\n{r.stdout}")
    with open(out, "w") as f:
        yaml.safe_dump({"cell": cell, "inputs": ins, "vectors": vecs, "expected": exp}, f,
                       default_flow_style=None, sort_keys=False)


if __name__ == "__main__":
    main(*sys.argv[1:3])
