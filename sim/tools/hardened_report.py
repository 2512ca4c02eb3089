#!/usr/bin/env python3
"""reports/hardened_cells.md and the DICE latch datasheets' Measured sections.

    python3 sim/tools/hardened_report.py

Reads, all from runs made here:
  build/sim/<CELL>/{tt,ss}/results.yaml      make -C sim CELLS="<latches> RH_MAJ3_X1 RH_MAJ3_X2" check
  build/seqchar/<CELL>/{tt,ss}/results.yaml  python3 sim/tools/seqchar.py (setup/hold, clock cap, E, leakage)
  design/ARLEQ_RH_SKY130A/<CELL>.mag         sim/tools/dice_distance.py (sensitive-pair distances)
and the kit Liberty: sky130_fd_sc_hs tt_025C_1v80 ($FLOW_HOME/platforms/sky130hs/lib; the platform
ships no ss hs Liberty) and sky130_fd_sc_hd tt_025C_1v80 / ss_100C_1v60 ($PDK_ROOT), bilinear at
input slew 50 ps (20-80 %), load 5 fF, constraints at 50 ps clock and data slew.
"""
import os
import re
import sys

import yaml

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import dice_distance  # noqa: E402
import report as rowreport  # noqa: E402

SIM = os.path.dirname(HERE)
ROOT = os.path.dirname(SIM)
BUILD = os.path.join(ROOT, "build")
FLOW = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = {
    ("hs", "tt"): os.path.join(FLOW, "platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib"),
    ("hd", "tt"): os.path.join(PDK, "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"),
    ("hd", "ss"): os.path.join(PDK, "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"),
}
LATCHES = {"RH_DICE_DLATCH_P_X1": ("dlxtp_1", "GATE"), "RH_DICE_DLATCH_N_X1": ("dlxtn_1", "GATE_N")}
MAJ = {"RH_MAJ3_X1": "maj3_1", "RH_MAJ3_X2": "maj3_2"}
SLEW, LOAD = 0.05, 0.005
CORNERS = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60"}
AIM_LATCH = 1.5
CMDS = ["make -C work lpe CELL=RH_DICE_DLATCH_P_X1; make -C work lpe CELL=RH_DICE_DLATCH_N_X1",
        'make -C sim CELLS="RH_DICE_DLATCH_P_X1 RH_DICE_DLATCH_N_X1 RH_MAJ3_X1 RH_MAJ3_X2" LPE_DEP= check',
        "python3 sim/tools/seqchar.py",
        "python3 sim/tools/hardened_report.py"]


# ---------------------------------------------------------------- Liberty (kit) ----
def lib_cell_text(path, name):
    text = open(path).read()
    m = re.search(r'cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(name), text)
    if not m:
        raise SystemExit(f"{path}: no cell {name}")
    depth, i = 1, m.end()
    while depth:
        c = text[i]
        depth += c == "{"
        depth -= c == "}"
        i += 1
    return text[m.end():i - 1]


def groups(text):
    """Top-level groups of a Liberty body: [(kind, arg, body)], plus simple attributes {k: v}."""
    out, attrs, i = [], {}, 0
    pat = re.compile(r'(\w+)\s*\(([^)]*)\)\s*\{|(\w+)\s*:\s*("[^"]*"|[^;]+);')
    while True:
        m = pat.search(text, i)
        if not m:
            break
        if m.group(1):
            depth, j = 1, m.end()
            while depth:
                depth += text[j] == "{"
                depth -= text[j] == "}"
                j += 1
            out.append((m.group(1), m.group(2).strip().strip('"'), text[m.end():j - 1]))
            i = j
        else:
            attrs[m.group(3)] = m.group(4).strip().strip('"')
            i = m.end()
    return out, attrs


def floats(s):
    return [float(x) for x in s.replace("\\", " ").replace('"', " ").split(",") if x.strip()]


def table(body):
    """Value at (SLEW, LOAD) for delay/power tables, (SLEW, SLEW) for constraints."""
    i1 = re.search(r'index_1\s*\(\s*"([^"]*)"', body)
    i2 = re.search(r'index_2\s*\(\s*"([^"]*)"', body)
    rows = [floats(r) for r in re.findall(r'"([^"]*)"', re.search(r"values\s*\((.*?)\)\s*;", body, re.S).group(1))]
    return i1, i2, rows


def interp(ix, v, vals):
    for k in range(len(ix) - 1):
        if ix[k] <= v <= ix[k + 1] or k == len(ix) - 2:
            t = (v - ix[k]) / (ix[k + 1] - ix[k])
            return vals[k] * (1 - t) + vals[k + 1] * t
    return vals[0]


def at(body, y):
    i1, i2, rows = table(body)
    x1 = floats(i1.group(1))
    if i2 is None:
        vals = rows[0] if len(rows) == 1 else [r[0] for r in rows]
        return interp(x1, SLEW, vals)
    x2 = floats(i2.group(1))
    col = [interp(x2, y, r) for r in rows]
    return interp(x1, SLEW, col)


def kit_latch(lib, name, clock):
    """{area, tpd_d_rise/fall, tpd_clk_rise/fall, tr/tf, setup, hold (ps), c_clk fF, e_int fJ, leak nW}."""
    body = lib_cell_text(lib, name)
    gs, attrs = groups(body)
    d = {"area": float(attrs["area"]), "leak": float(attrs["cell_leakage_power"])}
    setup, hold = [], []
    for kind, arg, b in gs:
        if kind != "pin":
            continue
        pg, pa = groups(b)
        if arg == clock:
            d["c_clk"] = float(pa["capacitance"]) * 1e3
        for k2, _, tb in pg:
            tg, ta = groups(tb)
            if k2 == "timing":
                tt = ta.get("timing_type", "combinational")
                vals = {x: at(y, LOAD if "constraint" not in x else SLEW) for x, _, y in tg}
                if arg == "D" and tt.startswith("setup"):
                    setup += [vals[x] for x in vals if "constraint" in x]
                elif arg == "D" and tt.startswith("hold"):
                    hold += [vals[x] for x in vals if "constraint" in x]
                elif arg == "Q":
                    src = "d" if ta["related_pin"] == "D" else "clk"
                    d[f"tpd_{src}_rise"] = vals["cell_rise"] * 1e3
                    d[f"tpd_{src}_fall"] = vals["cell_fall"] * 1e3
                    if src == "d":
                        d["tr"] = vals["rise_transition"] * 1e3
                        d["tf"] = vals["fall_transition"] * 1e3
            elif k2 == "internal_power" and arg == "Q" and ta.get("related_pin") == "D":
                pw = {x: at(y, LOAD) for x, _, y in tg}
                d["e_int"] = (pw["rise_power"] + pw["fall_power"]) / 2 * 1e3
    d["setup"] = max(setup) * 1e3
    d["hold"] = max(hold) * 1e3
    return d


def kit_maj(lib, name):
    body = lib_cell_text(lib, name)
    gs, attrs = groups(body)
    d = {"area": float(attrs["area"]), "leak": float(attrs["cell_leakage_power"])}
    for kind, arg, b in gs:
        if kind == "pin" and arg == "X":
            pg, _ = groups(b)
            for k2, _, tb in pg:
                tg, ta = groups(tb)
                if k2 == "timing" and ta.get("related_pin") == "A":
                    vals = {x: at(y, LOAD) for x, _, y in tg}
                    d["t_rise"], d["t_fall"] = vals["cell_rise"] * 1e3, vals["cell_fall"] * 1e3
                    d["tr"], d["tf"] = vals["rise_transition"] * 1e3, vals["fall_transition"] * 1e3
                if k2 == "internal_power" and ta.get("related_pin") == "A":
                    pw = {x: at(y, LOAD) for x, _, y in tg}
                    d["e_int"] = (pw["rise_power"] + pw["fall_power"]) / 2 * 1e3
    return d


# ---------------------------------------------------------------- ours ----
def load(path):
    if not os.path.exists(path):
        raise SystemExit(f"missing {path}: run {'; '.join(CMDS[:3])}")
    return yaml.safe_load(open(path))


def ours_latch(cell, k):
    r = load(os.path.join(BUILD, "sim", cell, k, "results.yaml"))
    s = load(os.path.join(BUILD, "seqchar", cell, k, "results.yaml"))
    if not r["pass"]:
        raise SystemExit(f"{cell} {k}: the bench run failed; figures not reported")
    m = r["measures"]
    ck = "gate_n" if cell.endswith("_N_X1") else "gate"
    return {"tpd_d_rise": m["tpd_d_rise"] * 1e12, "tpd_d_fall": m["tpd_d_fall"] * 1e12,
            "tpd_clk_rise": m[f"tpd_{ck}_rise"] * 1e12, "tpd_clk_fall": m[f"tpd_{ck}_fall"] * 1e12,
            "tr": m["tr_out"] * 1e12, "tf": m["tf_out"] * 1e12,
            "setup": s["setup_ps"], "hold": s["hold_ps"], "c_clk": s["c_clk_fF"], "e_int": s["e_int_fJ"],
            "e_clk": s["e_clk_fJ"], "leak": s["leak_mean_nW"], "leak_max": s["leak_max_nW"], "seq": s}


def ours_maj(cell, k):
    r = load(os.path.join(BUILD, "sim", cell, k, "results.yaml"))
    if not r["pass"]:
        raise SystemExit(f"{cell} {k}: the bench run failed; figures not reported")
    m = r["measures"]
    return {"t_rise": m["tpd_rise"] * 1e12, "t_fall": m["tpd_fall"] * 1e12, "tr": m["tr_out"] * 1e12,
            "tf": m["tf_out"] * 1e12, "e_int": m["e_int"] * 1e15}


def f(x, nd=1):
    return "-" if x is None else f"{x:.{nd}f}"


def rt(a, b):
    return "-" if a is None or b is None or b == 0 else f"{a / b:.2f}"


def area(cell, sites):
    return sites[cell] * rowreport.SITE_W * rowreport.SITE_H


# ---------------------------------------------------------------- report ----
LATCH_ROWS = [("D->Q rise", "tpd_d_rise", "ps", 1), ("D->Q fall", "tpd_d_fall", "ps", 1),
              ("clock->Q rise", "tpd_clk_rise", "ps", 1), ("clock->Q fall", "tpd_clk_fall", "ps", 1),
              ("Q rise transition", "tr", "ps", 1), ("Q fall transition", "tf", "ps", 1),
              ("setup (max rise/fall)", "setup", "ps", 0), ("hold (max rise/fall)", "hold", "ps", 0),
              ("clock pin capacitance", "c_clk", "fF", 2), ("E_int per Q transition (D->Q)", "e_int", "fJ", 2),
              ("leakage (mean of states)", "leak", "nW", 3)]


def main():
    sites = rowreport.our_sites()
    kit = {}
    for (lib, k), path in KIT.items():
        for c, (kn, ck) in LATCHES.items():
            kit[(lib, k, kn)] = kit_latch(path, f"sky130_fd_sc_{lib}__{kn}", ck)
        for c, kn in MAJ.items():
            kit[(lib, k, kn)] = kit_maj(path, f"sky130_fd_sc_{lib}__{kn}")
    ours = {(c, k): ours_latch(c, k) for c in LATCHES for k in CORNERS}
    ours.update({(c, k): ours_maj(c, k) for c in MAJ for k in CORNERS})
    dist = {c: dice_distance.measure(os.path.join(ROOT, "design", "ARLEQ_RH_SKY130A", c + ".mag")) for c in LATCHES}

    L = ["# ARLEQ_RH_SKY130A hardened cells beside the kit", "",
         "Generated by `python3 sim/tools/hardened_report.py`; every ARLEQ figure is from runs made with:", ""]
    L += [f"    {c}" for c in CMDS]
    L += ["",
          "ARLEQ: Magic-extracted netlists with parasitics (`build/pex`, ext2spice cthresh 0) in ngspice with",
          "the combined sky130 models; input slew 50 ps (20-80 %), load 5 fF. Delays and transitions from the",
          "cell benches (`sim/<CELL>/tran.spi`), setup/hold, clock-pin capacitance, energy and leakage from",
          "`sim/tools/seqchar.py` (criteria in its docstring: setup = smallest lead with <= 10 % D->Q pushout,",
          "hold = smallest offset with Q disturbed < 10 % VDD; 2 ps resolution).",
          "Kit: Liberty bilinear at 50 ps / 5 fF (constraints at 50 ps clock and data slew), E_int = mean of",
          "the D->Q (A->X) rise_power/fall_power, leakage = cell_leakage_power. sky130_fd_sc_hs:",
          "`$FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib` (the platform has no ss",
          "Liberty for hs, so ss is compared with hd only); sky130_fd_sc_hd: `$PDK_ROOT/sky130A/libs.ref/",
          "sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{tt_025C_1v80,ss_100C_1v60}.lib`. Ratio = ARLEQ / kit.",
          "", "## Area", "",
          "| cell | sites | area um^2 | hs cell | hs area | ratio | hd cell | hd area | ratio |",
          "|---|---:|---:|---|---:|---:|---|---:|---:|"]
    for c, kn in [(c, v[0]) for c, v in LATCHES.items()] + list(MAJ.items()):
        a = area(c, sites)
        hs, hd = kit[("hs", "tt", kn)]["area"], kit[("hd", "tt", kn)]["area"]
        L.append(f"| {c} | {sites[c]} | {a:.3f} | {kn} | {hs:.3f} | {rt(a, hs)} | {kn} | {hd:.3f} | {rt(a, hd)} |")
    hs_p = kit[("hs", "tt", "dlxtp_1")]["area"]
    L += ["", f"**Aim (issue 6): a DICE latch at most {AIM_LATCH}x the area of hs dlxtp_1 "
          f"({hs_p:.3f} um^2, limit {AIM_LATCH * hs_p:.3f} um^2).**", ""]
    for c in LATCHES:
        a = area(c, sites)
        ok = a <= AIM_LATCH * hs_p
        L.append(f"- {c}: {a:.3f} um^2 = {a / hs_p:.2f}x hs dlxtp_1: **{'met' if ok else 'NOT met'}**"
                 + ("" if ok else f" (over by {a - AIM_LATCH * hs_p:.3f} um^2, "
                    f"{(a - AIM_LATCH * hs_p) / (rowreport.SITE_W * rowreport.SITE_H):.1f} sites)") + ".")
    L.append("")
    for c, (kn, ck) in LATCHES.items():
        L += [f"## {c} vs {kn} (clock pin {ck})", "",
              "| quantity | ARLEQ tt | hs tt | ratio | hd tt | ratio | ARLEQ ss | hd ss | ratio |",
              "|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
        for label, key, unit, nd in LATCH_ROWS:
            ot, os_ = ours[(c, "tt")][key], ours[(c, "ss")][key]
            h, dt, ds = (kit[(lib, k, kn)].get(key) for lib, k in (("hs", "tt"), ("hd", "tt"), ("hd", "ss")))
            ratio = (lambda a, b: "-") if key in ("setup", "hold") else rt
            L.append(f"| {label} ({unit}) | {f(ot, nd)} | {f(h, nd)} | {ratio(ot, h)} | {f(dt, nd)} | {ratio(ot, dt)} "
                     f"| {f(os_, nd)} | {f(ds, nd)} | {ratio(os_, ds)} |")
        s = {k: ours[(c, k)]["seq"] for k in CORNERS}
        L += ["", f"Setup/hold per D edge (ps), tt / ss: setup rise {s['tt']['setup_rise_ps']:.0f} / "
              f"{s['ss']['setup_rise_ps']:.0f}, setup fall {s['tt']['setup_fall_ps']:.0f} / {s['ss']['setup_fall_ps']:.0f}, "
              f"hold rise {s['tt']['hold_rise_ps']:.0f} / {s['ss']['hold_rise_ps']:.0f}, hold fall "
              f"{s['tt']['hold_fall_ps']:.0f} / {s['ss']['hold_fall_ps']:.0f}. VPWR energy per {ck} cycle (both edges) with Q "
              f"unchanged: {2 * s['tt']['e_clk_fJ']:.2f} / {2 * s['ss']['e_clk_fJ']:.2f} fJ (the clock driver supplies "
              f"C_clk VDD^2 on top). Leakage max over the four states: "
              f"{s['tt']['leak_max_nW']:.3g} / {s['ss']['leak_max_nW']:.3g} nW.",
              "Setup/hold ratios are not given: the criteria differ from the kit's and a hold near or below zero",
              "makes a ratio meaningless; compare the figures.", ""]
        d = dist[c]
        L += [f"Sensitive pairs (sim/tools/dice_distance.py on the .mag): (X1,X3) {d[('X1', 'X3')]['all'][0]:.3f} um, "
              f"(X2,X4) {d[('X2', 'X4')]['all'][0]:.3f} um between any diffusion of the nodes; "
              f"{d[('X1', 'X3')]['core'][0]:.3f} / {d[('X2', 'X4')]['core'][0]:.3f} um between the ring-device drains only.", ""]
    L += ["## RH_MAJ3_X1/X2 vs maj3_1/maj3_2 (A->X)", "",
          "| cell | kit | corner | t_rise ps | t_fall ps | tr ps | tf ps | E_int fJ | hs t_rise | hs t_fall | hs E | "
          "ratio t_rise | ratio t_fall | ratio E | hd t_rise | hd t_fall | hd E | ratio t_rise | ratio t_fall | ratio E |",
          "|---|---|---|" + "---:|" * 17]
    for c, kn in MAJ.items():
        for k in CORNERS:
            o = ours[(c, k)]
            hs = kit.get(("hs", k, kn), {})
            hd = kit[("hd", k, kn)]
            L.append(f"| {c} | {kn} | {k} | {f(o['t_rise'])} | {f(o['t_fall'])} | {f(o['tr'])} | {f(o['tf'])} | {f(o['e_int'], 2)} | "
                     f"{f(hs.get('t_rise'))} | {f(hs.get('t_fall'))} | {f(hs.get('e_int'), 2)} | "
                     f"{rt(o['t_rise'], hs.get('t_rise'))} | {rt(o['t_fall'], hs.get('t_fall'))} | {rt(o['e_int'], hs.get('e_int'))} | "
                     f"{f(hd['t_rise'])} | {f(hd['t_fall'])} | {f(hd['e_int'], 2)} | "
                     f"{rt(o['t_rise'], hd['t_rise'])} | {rt(o['t_fall'], hd['t_fall'])} | {rt(o['e_int'], hd['e_int'])} |")
    L += ["", "MAJ3 delays are the A input (the bench's first arc); E_int here is the bench's mean(rise, fall) - CV^2/2 "
          "(sim/RH_MAJ3_*/tran.yaml e_int).", "",
          "Notes: the combined model set's pfet_01v8_hvt is weaker than the one the kit Liberty was made with",
          "(reports/row_cells.md), so rising-output ratios above ~1.2 are partly model, not layout. Energy ratios",
          "are a small difference of +-CV^2/2 terms and differ in bookkeeping from the kit; compare with care.",
          "The other hardened cells (MAJ3D, DFF, DFFR, Quatro, guard-gate) are not drawn yet.", ""]
    out = os.path.join(ROOT, "reports", "hardened_cells.md")
    with open(out, "w") as fh:
        fh.write("\n".join(L))
    print(f"wrote {os.path.relpath(out, ROOT)}")
    datasheets(ours, kit, dist, sites)
    return ours, kit, dist


BEGIN = "<!-- begin: figures from sim/tools/hardened_report.py -->"
END = "<!-- end: figures from sim/tools/hardened_report.py -->"


def datasheets(ours, kit, dist, sites):
    """Fill the block between BEGIN and END in each latch datasheet, then the Measured section
    below report.py's marker (the bench figures, as for every cell)."""
    for c, (kn, ck) in LATCHES.items():
        p = os.path.join(ROOT, "design", "ARLEQ_RH_SKY130A", c + ".md")
        if not os.path.exists(p):
            continue
        text = open(p).read()
        if BEGIN not in text or END not in text:
            print(f"{p}: no figure block, left alone")
            continue
        a = area(c, sites)
        hs = kit[("hs", "tt", kn)]
        L = ["", f"Area {a:.3f} um^2 ({sites[c]} sites) = {a / hs['area']:.2f}x hs {kn} ({hs['area']:.3f} um^2), "
             + ("" if kn == "dlxtp_1" else f"{a / kit[('hs', 'tt', 'dlxtp_1')]['area']:.2f}x hs dlxtp_1, ")
             + f"issue aim <= {AIM_LATCH}x hs dlxtp_1: "
             f"{'met' if a <= AIM_LATCH * kit[('hs', 'tt', 'dlxtp_1')]['area'] else 'not met'}, "
             f"{a / kit[('hd', 'tt', kn)]['area']:.2f}x hd {kn}.", "",
             "| quantity | tt_025C_1v80 | ss_100C_1v60 | hs " + kn + " tt | hd " + kn + " tt | hd " + kn + " ss |",
             "|---|---:|---:|---:|---:|---:|"]
        for label, key, unit, nd in LATCH_ROWS:
            L.append(f"| {label.replace('clock', ck)} ({unit}) | {f(ours[(c, 'tt')][key], nd)} | {f(ours[(c, 'ss')][key], nd)} | "
                     f"{f(hs.get(key), nd)} | {f(kit[('hd', 'tt', kn)].get(key), nd)} | {f(kit[('hd', 'ss', kn)].get(key), nd)} |")
        s = {k: ours[(c, k)]["seq"] for k in CORNERS}
        L.append(f"| VPWR energy per {ck} cycle, Q unchanged (fJ) | {2 * s['tt']['e_clk_fJ']:.2f} | {2 * s['ss']['e_clk_fJ']:.2f} | | | |")
        L.append(f"| leakage, largest state (nW) | {s['tt']['leak_max_nW']:.3g} | {s['ss']['leak_max_nW']:.3g} | | | |")
        L += ["", "Setup/hold per D edge (ps), tt / ss: " + ", ".join(
            f"{n} {s['tt'][n + '_ps']:.0f} / {s['ss'][n + '_ps']:.0f}" for n in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"))
            + f". Setup is taken at <= 10 % D->Q pushout, hold at < 10 % VDD disturbance of Q; the edge is {ck} "
            + ("falling" if ck == "GATE" else "rising") + " (the latch closing).",
            "", "Delays and transitions: `sim/" + c + "/tran.spi` (the spec'd bench, figures also in Measured below);",
            "setup/hold, pin capacitance (clock charge per edge / VDD, mean of both edges), energy",
            "(supply energy of a D->Q toggle, mean(rise, fall) - C_L VDD^2/2, C_L = 5 fF) and leakage (VDD x I(VPWR),",
            "mean of transparent D=0/1 and opaque Q=0/1 states): `python3 sim/tools/seqchar.py`, same extracted",
            "netlist and conditions. Kit figures: Liberty at 50 ps / 5 fF (hs has no ss Liberty in the platform).",
            "Commands: see reports/hardened_cells.md.", ""]
        d = dist[c]
        L += ["Sensitive-pair distances measured on `" + c + ".mag` by `python3 sim/tools/dice_distance.py` "
              "(nodes found from the topology; smallest distance between any diffusion rectangles of the two nodes):", "",
              "| pair | any diffusion of the nodes | between | ring-device drains only | between |",
              "|---|---:|---|---:|---|"]
        for pr in (("X1", "X3"), ("X2", "X4")):
            da, ra, rb = d[pr]["all"]
            dc, rc_, rd = d[pr]["core"]
            L.append(f"| ({pr[0]},{pr[1]}) | {da:.3f} um | {ra[0]} x {ra[1][0]:.3f}-{ra[1][2]:.3f} / {rb[0]} x "
                     f"{rb[1][0]:.3f}-{rb[1][2]:.3f} | {dc:.3f} um | {rc_[0]} x {rc_[1][0]:.3f} / {rd[0]} x {rd[1][0]:.3f}"
                     f"{' (same column)' if rc_[1][0] == rd[1][0] and rc_[1][2] == rd[1][2] else ''} |")
        L.append("")
        block = BEGIN + "\n" + "\n".join(L) + "\n" + END
        new = text.split(BEGIN)[0] + block + text.split(END)[1]
        if new != text:
            with open(p, "w") as fh:
                fh.write(new)
        print(f"updated {os.path.relpath(p, ROOT)}")
    cfg = yaml.safe_load(open(os.path.join(SIM, "cells.yaml")))
    cfg["cells"] = {c: cfg["cells"][c] for c in LATCHES}
    res = rowreport.load_results(os.path.join(BUILD, "sim"), cfg["cells"])
    rowreport.datasheets(cfg, res, rowreport.hs_cells({d["kit"] for d in cfg["cells"].values()}))


if __name__ == "__main__":
    main()
