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
PATH_RE = r"^\s*(\((?:(?:pos|neg)edge )?\w+ => (?:\w+|\(\w+ \+: \w+\))\) = \(.*\);)\s*$"
SLEW, LOAD = 0.05, 0.005


def seq_path(cell, a, y, ttype):
    """Source side of a sequential path: edge-sensitive with the data (ff / latch enable),
    the clear's falling edge (Q +: clear, i.e. Q goes low), or a plain transparent D->Q."""
    st = (cell.find("ff") or cell.find("latch"))[0]
    data = st.get("next_state") or st.get("data_in")
    if ttype in ("rising_edge", "falling_edge"):
        edge = "posedge" if ttype == "rising_edge" else "negedge"
        return f"({edge} {a} => ({y} +: {data}))"
    if ttype == "clear":
        return f"(negedge {a} => ({y} +: {a}))"
    return f"({a} => {y})"


def paths(libdir):
    vals = {}
    for corner in ORDER:
        lib = liberty.parse(open(os.path.join(libdir, f"ARLEQ_RH_SKY130A__{corner}.lib")).read())
        for cell in lib.find("cell"):
            seq = bool(cell.find("ff") or cell.find("latch"))
            for pin in cell.find("pin"):
                for t in pin.find("timing"):
                    if not (t.find("cell_rise") or t.find("cell_fall")):
                        continue       # constraint groups (setup, hold, ...): $setuphold etc.
                    ttype = t.get("timing_type") or "combinational"
                    key = (cell.args[0], t.get("related_pin"), pin.args[0], ttype if seq else "")
                    dl = {k: liberty.interp(liberty.read_table(t.find(k)[0]), SLEW, LOAD)
                          for k in ("cell_rise", "cell_fall") if t.find(k)}
                    # a clear arc only falls: rise = fall
                    r, f = dl.get("cell_rise", dl.get("cell_fall")), dl.get("cell_fall", dl.get("cell_rise"))
                    vals.setdefault(key, []).append((r, f, cell))
    out = {}
    for (cell, a, y, ttype), v in sorted(vals.items()):
        # An arc with several sensitising states (`when`, e.g. A->X of RH_MAJ3_*) has one
        # timing group per state: the path delay is the slowest of them (rise and fall apart).
        rise = f"{max(x[0] for x in v):.3f}"
        fall = f"{max(x[1] for x in v):.3f}"
        src = seq_path(v[0][2], a, y, ttype) if ttype else f"({a} => {y})"
        out.setdefault(cell, []).append(f"{src} = ({rise}, {fall});")
    return out


def main(argv):
    libdir = argv[0]
    p = paths(libdir)
    if len(argv) == 3 and argv[1] == "--write":
        # fill the path delays under the `// path delays` line of each cell's specify
        # block (sequential models: the timing checks below it are left alone)
        text = open(argv[2]).read()
        for cell, lines in p.items():
            m = re.search(rf"module {cell} \(.*?endmodule", text, re.S)
            if not m:
                continue
            body = m.group(0)
            new = re.sub(PATH_RE + r"\n?", "", body, flags=re.M)
            if "// path delays\n" not in new:
                continue
            new = new.replace("// path delays\n", "// path delays\n" + "".join(f"    {ln}\n" for ln in lines), 1)
            text = text.replace(body, new)
        open(argv[2], "w").write(text)
        return
    if len(argv) == 3 and argv[1] == "--check":
        text = open(argv[2]).read()
        bad = 0
        for cell, lines in p.items():
            m = re.search(rf"module {cell} \(.*?endmodule", text, re.S)
            body = m.group(0) if m else ""
            got = re.findall(PATH_RE, body, re.M)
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
