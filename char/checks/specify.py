#!/usr/bin/env python3
"""Path delays for the specify blocks of verilog/ARLEQ_RH_SKY130A.v, from the Liberty
file of tt_025C_1v80 at the kit reference point (input slew 50 ps, load 5 fF),
(rise, fall) of the output, ns rounded to 1 ps. (min:typ:max triples from ff:tt:ss
made Icarus -Wall warn "Choosing typ expression" on every path, so only tt is used.)
State-dependent arcs (several timing groups with `when`): the largest delay over the states.

  checks/specify.py LIBDIR            print the specify lines per cell
  checks/specify.py LIBDIR --check V  fail unless V has exactly these lines
"""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from arleqchar import liberty  # noqa: E402

ORDER = ["tt_025C_1v80"]
SLEW, LOAD = 0.05, 0.005


def paths(libdir):
    vals = {}
    for corner in ORDER:
        lib = liberty.parse(open(os.path.join(libdir, f"ARLEQ_RH_SKY130A__{corner}.lib")).read())
        for cell in lib.find("cell"):
            for pin in cell.find("pin"):
                for t in pin.find("timing"):
                    key = (cell.args[0], t.get("related_pin"), pin.args[0])
                    r = liberty.interp(liberty.read_table(t.find("cell_rise")[0]), SLEW, LOAD)
                    f = liberty.interp(liberty.read_table(t.find("cell_fall")[0]), SLEW, LOAD)
                    vals.setdefault(key, []).append((r, f))
    out = {}
    for (cell, a, y), v in sorted(vals.items()):
        # An arc with several sensitising states (`when`, e.g. A->X of RH_MAJ3_*) has one
        # timing group per state: the path delay is the slowest of them (rise and fall apart).
        rise = f"{max(x[0] for x in v):.3f}"
        fall = f"{max(x[1] for x in v):.3f}"
        out.setdefault(cell, []).append(f"({a} => {y}) = ({rise}, {fall});")
    return out


def main(argv):
    libdir = argv[0]
    p = paths(libdir)
    if len(argv) == 3 and argv[1] == "--check":
        text = open(argv[2]).read()
        bad = 0
        for cell, lines in p.items():
            m = re.search(rf"module {cell} \(.*?endmodule", text, re.S)
            body = m.group(0) if m else ""
            got = re.findall(r"^\s*(\(\w+ => \w+\) = \(.*\);)\s*$", body, re.M)
            if got != lines:
                print(f"specify: {cell}: verilog has {got}, Liberty gives {lines}")
                bad += 1
        if bad:
            raise SystemExit("specify: verilog path delays differ from lib/ (run checks/specify.py lib and update)")
        print(f"specify: path delays of {len(p)} cells match lib/ (tt @ 50 ps, 5 fF)")
        return
    for cell, lines in p.items():
        print(cell)
        for ln in lines:
            print("    " + ln)


if __name__ == "__main__":
    main(sys.argv[1:])
