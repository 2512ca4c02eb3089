#!/usr/bin/env python3
"""Path delays for the specify blocks of verilog/ARLEQ_RH_SKY130A.v, from the Liberty
file of tt_025C_1v80 at the kit reference point (input slew 50 ps, load 5 fF),
(rise, fall) of the output, ns rounded to 1 ps. (min:typ:max triples from ff:tt:ss
made Icarus -Wall warn "Choosing typ expression" on every path, so only tt is used.)
State-dependent arcs (several timing groups with `when`): the largest delay over the states.

Timing-check limits of the sequential models (the `specparam` line), from the same file at
the same point (clock and data slew 50 ps), ns rounded to 1 ps; each name says what it is:
  tsetup_P / thold_P      setup / hold of pin P (largest of rise and fall constraint)
  trec_P / trem_P         recovery / removal of pin P
  twidth_P_hi / _lo       min_pulse_width of P high (rise_constraint) / low (fall_constraint)
  twidth_P                the pulse the model's `$width(posedge|negedge P ...)` checks

  checks/specify.py LIBDIR            print the specify lines per cell
  checks/specify.py LIBDIR --write V  write path delays and specparams into V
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


SPECPARAM_RE = r"^(\s*)specparam\s+([^;]*);"
KIND = {"setup": "tsetup", "hold": "thold", "recovery": "trec", "removal": "trem"}


def interp1(g, x):
    """Linear interpolation (extrapolation at the edges) in a one-index table."""
    idx = liberty.nums(g.get("index_1")[0])
    v = liberty.nums(g.get("values")[0])
    k = 0
    while k < len(idx) - 2 and x > idx[k + 1]:
        k += 1
    f = (x - idx[k]) / (idx[k + 1] - idx[k])
    return (1 - f) * v[k] + f * v[k + 1]


def constraints(libdir):
    """{cell: {name: ns}} for every constraint and min_pulse_width group (tt, 50 ps)."""
    lib = liberty.parse(open(os.path.join(libdir, f"ARLEQ_RH_SKY130A__{ORDER[0]}.lib")).read())
    out = {}
    for cell in lib.find("cell"):
        if not (cell.find("ff") or cell.find("latch")):
            continue
        lim = out.setdefault(cell.args[0], {})
        for pin in cell.find("pin"):
            name = pin.args[0]
            for t in pin.find("timing"):
                ttype = t.get("timing_type") or ""
                if ttype == "min_pulse_width":
                    for k, sfx in (("rise_constraint", "hi"), ("fall_constraint", "lo")):
                        if t.find(k):
                            lim[f"twidth_{name}_{sfx}"] = interp1(t.find(k)[0], SLEW)
                    continue
                kind = ttype.split("_")[0]
                if kind not in KIND:
                    continue
                v = [liberty.interp(liberty.read_table(t.find(k)[0]), SLEW, SLEW)
                     for k in ("rise_constraint", "fall_constraint") if t.find(k)]
                key = f"{KIND[kind]}_{name}"
                lim[key] = max(v + ([lim[key]] if key in lim else []))
    return out


def specparam_line(body, lim):
    """The model's specparam assignments with values from `lim`, in the model's own order.
    twidth_P without _hi/_lo takes the pulse its $width check names (posedge: high)."""
    m = re.search(SPECPARAM_RE, body, re.M | re.S)
    if not m:
        return None, None
    names = [a.split("=")[0].strip() for a in m.group(2).split(",")]
    vals = []
    for n in names:
        if n not in lim and n.startswith("twidth_"):
            w = re.search(rf"\$width\((pos|neg)edge {n[len('twidth_'):]}\b", body)
            n2 = n + ("_hi" if w and w.group(1) == "pos" else "_lo")
            if n2 in lim:
                vals.append(f"{n} = {lim[n2]:.3f}")
                continue
        if n not in lim:
            raise SystemExit(f"specify: specparam {n} has no Liberty constraint to come from")
        vals.append(f"{n} = {lim[n]:.3f}")
    ind = m.group(1)
    return m, f"{ind}specparam " + ", ".join(vals) + ";"


def main(argv):
    libdir = argv[0]
    p = paths(libdir)
    lims = constraints(libdir)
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
            # the paths go under `// path delays` (sequential models: their timing checks
            # follow), else at the top of the specify block
            mark = "// path delays\n" if "// path delays\n" in new else "  specify\n"
            if mark not in new:
                continue
            new = new.replace(mark, mark + "".join(f"    {ln}\n" for ln in lines), 1)
            if cell in lims:
                m, line = specparam_line(new, lims[cell])
                if m:
                    new = new[:m.start()] + line + new[m.end():]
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
            if cell in lims:
                sm, line = specparam_line(body, lims[cell])
                if sm is None:
                    print(f"specify: {cell}: sequential model without a specparam line")
                    bad += 1
                elif sm.group(0).strip() != line.strip():
                    print(f"specify: {cell}: verilog has `{' '.join(sm.group(0).split())}`, Liberty gives `{line.strip()}`")
                    bad += 1
        if bad:
            raise SystemExit("specify: verilog path delays or timing-check limits differ from lib/ "
                             "(run checks/specify.py ../lib --write ../verilog/ARLEQ_RH_SKY130A.v)")
        print(f"specify: path delays of {len(p)} cells and timing-check limits of {len(lims)} match lib/ "
              "(tt @ 50 ps, 5 fF)")
        return
    for cell, lines in p.items():
        print(cell)
        for ln in lines:
            print("    " + ln)


if __name__ == "__main__":
    main(sys.argv[1:])
