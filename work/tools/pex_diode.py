#!/usr/bin/env python3
"""Put a parasitic netlist's sky130 diodes into the units ngspice simulates them in.

Magic (sky130A.tech `device ... sky130_fd_pr__diode_pw2nd_05v5 *ndiode ... a=area*1E12
p=perim*1E6`) and xschem (diode.sym, default area=1e12 perim=4e6 for a 1 x 1 um diode) write a
diode's junction area in um^2 x 1e12 and its perimeter in um x 1e6: the units a simulator gets
once it applies `.option scale=1.0u` (set by the combined models) to a level-3 diode, area times
scale^2 and perimeter times scale. The ngspice that runs here (ngspice-45) takes a level-3 diode's
`area` and `pj` as they are written (measured: `D1 0 a dd area=1e12` with js=1e-15 and
`.option scale=1.0u` conducts 1e-3 A, not 1e-15 A; `show` reports area 1e+12). The models' own
figures are per um^2 and per um (sky130_fd_pr__diode_pw2nd_05v5: js 2.75e-15 A/um^2, cj =
sw_nsd_pw_cj x 1e-12 = 1.35e-15 F/um^2, jsw 6e-16 A/um, cjsw 3.6e-17 F/um), so left as written RH_DIODE's
0.569 um^2 junction leaks 0.9 mA at 1.8 V (measured) and has about 1 mF of junction capacitance
(1.3e-3 F at 0.6 V forward, ngspice `show`). This writes the simulation netlist
with area x 1e-12 (um^2) and perim x 1e-6 (um), the scale ngspice leaves out: the same diode then
leaks 1.8 fA at 1.8 V (tt) and its junction holds 0.88 fF at 0 V, 0.55 fF at 1.8 V reverse, beside
the kit's diode_2 (tt Liberty: 5.2 fA at 1.8 V, pin 0.88 fF).
The LVS netlist is not touched (netgen compares it with xschem's netlist in the written units).
The sim benches' forward/reverse specs (sim/RH_DIODE/tran.yaml) fail if a later ngspice applies
the scale itself on top of this.

    pex_diode.py IN.spice OUT.spice
"""
import re
import sys

DIODE = re.compile(r"^(X\S*\s+\S+\s+\S+\s+sky130_fd_pr__diode_\S+)(.*)$")
PARAM = re.compile(r"\b(area|perim)=(\S+)")
SCALE = {"area": 1e-12, "perim": 1e-6}


def value(text):
    """A plain SPICE number, as ext2spice writes these (`area=5.6925e+11`). A scale suffix
    (`1e+14p`, which some Magic setups write) would already carry part of the unit change,
    so it is refused rather than guessed at."""
    if not re.fullmatch(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", text):
        raise SystemExit(f"pex_diode.py: not a plain number: {text!r}")
    return float(text)


def convert(line):
    m = DIODE.match(line.rstrip("\n"))
    if not m:
        return line, False
    rest = PARAM.sub(lambda p: f"{p.group(1)}={value(p.group(2)) * SCALE[p.group(1)]:.6g}", m.group(2))
    return m.group(1) + rest + "\n", True


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    src, dst = argv
    out, n = [], 0
    with open(src) as f:
        for line in f:
            line, hit = convert(line)
            n += hit
            out.append(line)
    with open(dst, "w") as f:
        f.write(f"* diode area/perim in um^2/um for ngspice (work/tools/pex_diode.py): {n} diode(s)\n")
        f.writelines(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
