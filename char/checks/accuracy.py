#!/usr/bin/env python3
"""Independent accuracy check of the committed Liberty files.

For every cell with a timing arc, at tt and ss: read the table point (slew index 3,
load index 3 -- interior) from lib/, build a separate single-DUT ngspice bench (PWL
ramp, one fixed load, fine 0.2 ps step, rise and fall edges in separate windows; not
the characteriser's multi-copy deck; side inputs of a state-dependent arc tied as its
`when`), and require cell_rise, cell_fall,
rise_transition and fall_transition within TOL of the table. Corner voltage and
temperature come from the Liberty file itself (nom_voltage, nom_temperature).

Usage: checks/accuracy.py [-j N] [--out DIR] LIBDIR
"""
import argparse
import concurrent.futures as cf
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from arleqchar import liberty  # noqa: E402  (reader only)
from arleqchar.spiceinit import combined_models, write_spiceinit  # noqa: E402

TOL = 0.10
CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]
POINT = (3, 3)
ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
PEX_DIR = os.environ.get("ARLEQ_PEX_DIR", os.path.join(ROOT, "build", "pex"))
COMBINED = combined_models()


def arcs_of(lib):
    """First timing group of each output pin (for sequential cells: the clock->Q arc)."""
    out = []
    for cell in lib.find("cell"):
        for pin in cell.find("pin"):
            for t in pin.find("timing"):
                if t.find("cell_rise") and t.find("cell_fall"):
                    out.append((cell.args[0], pin.args[0], t))
                    break
    return out


def seq_bench(cell, st, clkpin, active, outpin, slew, load, vdd, temp, section, tend):
    """Clock->Q of a flop/latch, independently of the characteriser: data pin set up
    early with a slow-ish 100 ps edge, a fast clock pulse to load Q = 0, then clock edges
    at the table slew (Q rises, then falls), clear pins inactive. PWL sources, one DUT."""
    tr = slew / 0.6 * 1e-9
    data = st.get("next_state") or st.get("data_in")
    clear = (st.get("clear") or "").lstrip("!")
    pex = os.path.join(PEX_DIR, f"{cell}.spice")
    ports = None
    for line in open(pex):
        w = line.split()
        if len(w) > 2 and w[0].lower() == ".subckt" and w[1] == cell:
            ports = w[2:]
    a, i = (vdd, 0.0) if active else (0.0, vdd)
    tf, td = 20e-12, 100e-12 / 0.6
    t_on1 = 0.2e-9                          # load Q = 0 (data 0)
    t_off1 = t_on1 + 0.6e-9
    # data leads the clock edge by 2 ns: past every cell's setup (RH_DICE_DFF_X1: 0.93 ns at ss;
    # 0.6 ns pushed its CLK->Q out by up to 87 %), so the bench times CLK->Q alone
    lead = 2.0e-9
    t_d1 = t_off1 + 0.3e-9                  # data -> 1
    t_c1 = t_d1 + lead                      # clock active edge (starts): Q rises
    t_off2 = t_c1 + tr + tend
    t_d2 = t_off2 + tr + 0.3e-9             # data -> 0
    t_c2 = t_d2 + lead                      # Q falls
    t_end = t_c2 + tr + tend
    clk = (f"PWL(0 {i} {t_on1:.6e} {i} {t_on1 + tf:.6e} {a} {t_off1:.6e} {a} {t_off1 + tf:.6e} {i} "
           f"{t_c1:.6e} {i} {t_c1 + tr:.6e} {a} {t_off2:.6e} {a} {t_off2 + tr:.6e} {i} "
           f"{t_c2:.6e} {i} {t_c2 + tr:.6e} {a})")
    dat = f"PWL(0 0 {t_d1:.6e} 0 {t_d1 + td:.6e} {vdd} {t_d2:.6e} {vdd} {t_d2 + td:.6e} 0)"
    conn = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", clkpin: "c", data: "dd", outpin: "z"}
    if clear:
        conn[clear] = "vdd"
    h = vdd / 2
    lines = [f"* accuracy bench {cell} {clkpin}->{outpin} (sequential)",
             f".lib {COMBINED}/sky130.lib.spice {section}",
             f".temp {temp}", ".option tnom=25", f".include {pex}",
             f"Vdd vdd 0 {vdd}", f"Vc c 0 {clk}", f"Vd dd 0 {dat}",
             # the cell's other outputs (RH_MAJ3D_X1: X while DIS is timed) on open nodes, as in the characteriser
             "Xdut " + " ".join(conn.get(p, f"open_{p}") for p in ports) + f" {cell}",
             f"Cload z 0 {load * 1e-12:.6e}",
             ".control",
             f"tran 0.2p {t_end:.6e} 0 0.2p",
             f"meas tran ain1 when v(c)={h} cross=3",
             f"meas tran ain2 when v(c)={h} cross=5",
             f"meas tran zo1 when v(z)={h} rise=1 from={t_c1:.6e}",
             f"meas tran zo2 when v(z)={h} fall=1 from={t_c2:.6e}",
             f"meas tran r20 when v(z)={0.2 * vdd} rise=1 from={t_c1:.6e}",
             f"meas tran r80 when v(z)={0.8 * vdd} rise=1 from={t_c1:.6e}",
             f"meas tran f80 when v(z)={0.8 * vdd} fall=1 from={t_c2:.6e}",
             f"meas tran f20 when v(z)={0.2 * vdd} fall=1 from={t_c2:.6e}",
             "echo ACC $&ain1 $&ain2 $&zo1 $&zo2 $&r20 $&r80 $&f80 $&f20",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", True


def side_inputs(when):
    """Liberty `when` of a state-dependent arc ("B&!C") -> {pin: node} for the other inputs."""
    conn = {}
    for term in (when or "").split("&"):
        term = term.strip()
        if term:
            conn[term.lstrip("!")] = "0" if term.startswith("!") else "vdd"
    return conn


def bench(cell, inpin, outpin, sense, slew, load, vdd, temp, section, tend, when=None):
    tr = slew / 0.6 * 1e-9
    t1 = 0.2e-9
    t2 = t1 + tr + tend
    t3 = t2 + tr + tend
    pex = os.path.join(PEX_DIR, f"{cell}.spice")
    ports = None
    for line in open(pex):
        w = line.split()
        if len(w) > 2 and w[0].lower() == ".subckt" and w[1] == cell:
            ports = w[2:]
    conn = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", **side_inputs(when),
            inpin: "a", outpin: "z"}
    rise_first = sense == "positive_unate"
    o1, o2 = ("rise", "fall") if rise_first else ("fall", "rise")
    lines = [f"* accuracy bench {cell} {inpin}->{outpin}",
             f".lib {COMBINED}/sky130.lib.spice {section}",
             f".temp {temp}", ".option tnom=25", f".include {pex}",
             f"Vdd vdd 0 {vdd}",
             f"Va a 0 PWL(0 0 {t1:.6e} 0 {t1 + tr:.6e} {vdd} {t2:.6e} {vdd} {t2 + tr:.6e} 0)",
             # the cell's other outputs (RH_MAJ3D_X1: X while DIS is timed) on open nodes, as in the characteriser
             "Xdut " + " ".join(conn.get(p, f"open_{p}") for p in ports) + f" {cell}",
             f"Cload z 0 {load * 1e-12:.6e}",
             ".control",
             f"tran 0.2p {t3:.6e} 0 0.2p",
             f"meas tran ain1 when v(a)={vdd / 2} rise=1",
             f"meas tran ain2 when v(a)={vdd / 2} fall=1",
             f"meas tran zo1 when v(z)={vdd / 2} {o1}=1",
             f"meas tran zo2 when v(z)={vdd / 2} {o2}=1",
             f"meas tran r20 when v(z)={0.2 * vdd} rise=1",
             f"meas tran r80 when v(z)={0.8 * vdd} rise=1",
             f"meas tran f80 when v(z)={0.8 * vdd} fall=1",
             f"meas tran f20 when v(z)={0.2 * vdd} fall=1",
             "echo ACC $&ain1 $&ain2 $&zo1 $&zo2 $&r20 $&r80 $&f80 $&f20",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", rise_first


def one(libfile, corner, cell, outpin, t, outdir):
    lib = liberty.parse(open(libfile).read())
    vdd = float(lib.get("nom_voltage"))
    temp = float(lib.get("nom_temperature"))
    section = corner.split("_")[0]
    tabs = {k: liberty.read_table(t.find(k)[0]) for k in
            ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    i, j = POINT
    slew, load = tabs["cell_rise"][0][i], tabs["cell_rise"][1][j]
    ref = {k: v[2][i][j] for k, v in tabs.items()}
    tend = 0.3e-9 + 4 * max(ref.values()) * 1e-9
    cg = lib.find("cell", cell)[0]
    st = (cg.find("ff") or cg.find("latch") or [None])[0]
    if st is not None:
        ttype = t.get("timing_type")
        deck, rise_first = seq_bench(cell, dict((k, v) for k, v, _ in st.attrs), t.get("related_pin"),
                                     ttype == "rising_edge", outpin, slew, load, vdd, temp, section, tend)
    else:
        deck, rise_first = bench(cell, t.get("related_pin"), outpin, t.get("timing_sense"),
                                 slew, load, vdd, temp, section, tend, t.get("when"))
    d = os.path.join(outdir, corner, cell)
    write_spiceinit(d)
    open(os.path.join(d, "acc.cir"), "w").write(deck)
    r = subprocess.run(["ngspice", "-b", "acc.cir"], cwd=d, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    open(os.path.join(d, "ngspice.log"), "w").write(r.stdout + r.stderr)
    m = re.search(r"^ACC (.*)$", r.stdout, re.M)
    try:
        a1, a2, z1, z2, r20, r80, f80, f20 = [float(x) for x in m.group(1).split()]
    except Exception:
        return cell, corner, None, f"no result, see {d}/ngspice.log"
    d1, d2 = (z1 - a1) * 1e9, (z2 - a2) * 1e9
    got = {"cell_rise": d1 if rise_first else d2, "cell_fall": d2 if rise_first else d1,
           "rise_transition": (r80 - r20) * 1e9, "fall_transition": (f20 - f80) * 1e9}
    rows = []
    for k in ref:
        err = (got[k] - ref[k]) / ref[k]
        rows.append((k, slew, load, ref[k], got[k], err))
    return cell, corner, rows, None


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("libdir")
    ap.add_argument("-j", type=int, default=2)
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "char", "accuracy"))
    a = ap.parse_args()
    jobs = []
    for corner in CORNERS:
        f = os.path.join(a.libdir, f"ARLEQ_RH_SKY130A__{corner}.lib")
        lib = liberty.parse(open(f).read())
        for cell, outpin, t in arcs_of(lib):
            jobs.append((f, corner, cell, outpin, t))
    bad = 0
    with cf.ThreadPoolExecutor(a.j) as ex:
        results = list(ex.map(lambda x: one(*x, a.out), jobs))
    print(f"accuracy: table point (slew idx, load idx) = {POINT}, tolerance {TOL:.0%}")
    for cell, corner, rows, err in results:
        if err:
            print(f"FAIL {cell:10s} {corner}: {err}")
            bad += 1
            continue
        for k, slew, load, ref, got, e in rows:
            ok = abs(e) <= TOL
            bad += not ok
            print(f"{'ok  ' if ok else 'FAIL'} {cell:10s} {corner} {k:16s} slew {slew:.3f} ns load "
                  f"{load * 1e3:6.1f} fF  lib {ref * 1e3:8.2f} ps  bench {got * 1e3:8.2f} ps  {e:+6.2%}")
    if bad:
        raise SystemExit(f"accuracy: {bad} value(s) outside {TOL:.0%}")
    print(f"accuracy: all {len(results)} arcs within {TOL:.0%}")


if __name__ == "__main__":
    main()
