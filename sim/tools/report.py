#!/usr/bin/env python3
"""reports/row_cells.md and the datasheets' Measured sections, from the sim results.

    python3 sim/tools/report.py BUILD_SIM_DIR       (make -C sim report)

Reads build/sim/<CELL>/<corner>/results.yaml (make -C sim all), the sign-off stamps
build/drc/TT_<CELL>.{magic,klayout}.ok and build/lvs/<CELL>.ok (make -C work all),
lef/ARLEQ_RH_SKY130A.lef (sites), the sky130_fd_sc_hs tt_025C_1v80 Liberty and LEF
under $FLOW_HOME/platforms/sky130hs (kit figures, bilinear at 50 ps / 5 fF), and
sim/runtime.yaml (the measured wall time of make -C sim all).
In design/ARLEQ_RH_SKY130A/<CELL>.md everything below the marker line is rewritten.
"""
import os
import re
import sys

import yaml

HERE = os.path.dirname(os.path.abspath(__file__))
SIM = os.path.dirname(HERE)
ROOT = os.path.dirname(SIM)
BUILD = os.path.join(ROOT, "build")
FLOW = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
HS_LIB = os.path.join(FLOW, "platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib")
HS_LEF = os.path.join(FLOW, "platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef")
OUR_LEF = os.path.join(ROOT, "lef", "ARLEQ_RH_SKY130A.lef")
MARKER = "<!-- figures: filled by make -C sim report -->"
SITE_W, SITE_H = 0.48, 3.33
SLEW, LOAD = 0.05, 0.005           # ns, pF (kit reference condition)
CORNERS = ("tt", "ss")
CMD = "make -C work -j2 lpe && make -C sim -j2 all && make -C sim report"

TABLE_RE = re.compile(
    r"(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power)\s*"
    r"\(\s*\"[^\"]*\"\s*\)\s*\{\s*index_1\s*\(\s*\"([^\"]*)\"\s*\)\s*;\s*"
    r"index_2\s*\(\s*\"([^\"]*)\"\s*\)\s*;\s*values\s*\((.*?)\)\s*;", re.S)


def floats(s):
    return [float(x) for x in s.replace("\\", " ").split(",") if x.strip()]


def bilinear(i1, i2, rows, x, y):
    def seg(ix, v):
        for k in range(len(ix) - 1):
            if ix[k] <= v <= ix[k + 1]:
                return k
        return 0 if v < ix[0] else len(ix) - 2
    a, b = seg(i1, x), seg(i2, y)
    tx = (x - i1[a]) / (i1[a + 1] - i1[a])
    ty = (y - i2[b]) / (i2[b + 1] - i2[b])
    v00, v01 = rows[a][b], rows[a][b + 1]
    v10, v11 = rows[a + 1][b], rows[a + 1][b + 1]
    return (v00 * (1 - tx) * (1 - ty) + v01 * (1 - tx) * ty + v10 * tx * (1 - ty) + v11 * tx * ty)


def hs_cells(names):
    """{kit name: {area (LEF), sites, t_rise, t_fall, slew_r, slew_f (ps), e_int (fJ) (Liberty)}}."""
    text = open(HS_LIB).read()
    starts = [(m.start(), m.group(1)) for m in re.finditer(r'cell\s*\(\s*"sky130_fd_sc_hs__(\w+)"\s*\)', text)]
    out = {}
    for n, (pos, name) in enumerate(starts):
        if name not in names:
            continue
        body = text[pos:starts[n + 1][0] if n + 1 < len(starts) else len(text)]
        d = {}
        tabs = {}
        for m in TABLE_RE.finditer(body):
            rows = [floats(r) for r in re.findall(r'"([^"]*)"', m.group(4))]
            v = bilinear(floats(m.group(2)), floats(m.group(3)), rows, SLEW, LOAD)
            tabs.setdefault(m.group(1), []).append(v)
        if "cell_rise" in tabs:
            d["t_rise"] = max(tabs["cell_rise"]) * 1e3
            d["t_fall"] = max(tabs["cell_fall"]) * 1e3
            d["slew_r"] = max(tabs["rise_transition"]) * 1e3
            d["slew_f"] = max(tabs["fall_transition"]) * 1e3
            d["e_int"] = max((r + f) / 2 for r, f in zip(tabs["rise_power"], tabs["fall_power"])) * 1e3
        out[name] = d
    # Areas from the LEF SIZE, the footprint a placer uses, for every cell: the Liberty's area is the
    # same for all but diode_2 (2.5024 there, 0.96 x 3.33 = 3.197 in the LEF)
    lef = open(HS_LEF).read()
    for name in names:
        m = re.search(r"MACRO sky130_fd_sc_hs__%s\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)" % name, lef, re.S)
        out.setdefault(name, {})["area"] = float(m.group(1)) * float(m.group(2))
    for d in out.values():
        d["sites"] = round(d["area"] / SITE_H / SITE_W)
    return out


def our_sites():
    """Sites per cell from the LEF; a cell not yet in the LEF (drawn, LEF not regenerated) from
    its .mag FIXED_BBOX (magscale 1 2: 0.005 um units)."""
    text = open(OUR_LEF).read()
    out = {m.group(1): round(float(m.group(2)) / SITE_W)
           for m in re.finditer(r"MACRO (\w+)\s.*?SIZE\s+([\d.]+)\s+BY", text, re.S)}
    ddir = os.path.join(ROOT, "design", "ARLEQ_RH_SKY130A")
    for fn in sorted(os.listdir(ddir)):
        c = fn[:-4]
        if fn.endswith(".mag") and c not in out:
            m = re.search(r"FIXED_BBOX (-?\d+) -?\d+ (-?\d+) -?\d+", open(os.path.join(ddir, fn)).read())
            if m:
                out[c] = round((int(m.group(2)) - int(m.group(1))) * 0.005 / SITE_W)
    return out


def stamp(path):
    if not os.path.exists(path):
        return "missing"
    s = open(path).read().strip()
    m = re.search(r"(\d+ (?:errors|items)|match\w*|no devices[^\n]*)", s)
    return m.group(1) if m else s[:40]


def f(x, nd=1):
    return "-" if x is None else f"{x:.{nd}f}"


def ratio(a, b):
    return "-" if a is None or b in (None, 0) else f"{a / b:.2f}"


def load_results(simdir, cells):
    res = {}
    for c in cells:
        for k in CORNERS:
            p = os.path.join(simdir, c, k, "results.yaml")
            res[(c, k)] = yaml.safe_load(open(p)) if os.path.exists(p) else None
    return res


def m(res, c, k, key, scale):
    r = res.get((c, k))
    if not r or key not in r["measures"]:
        return None
    return r["measures"][key] * scale


def verdict(res, c):
    v = []
    for k in CORNERS:
        r = res.get((c, k))
        v.append("-" if r is None else ("pass" if r["pass"] else "**FAIL**"))
    return "/".join(v)


def report(simdir):
    cfg = yaml.safe_load(open(os.path.join(SIM, "cells.yaml")))
    cells = cfg["cells"]
    corners = cfg["corners"]
    res = load_results(simdir, cells)
    kit = hs_cells({c["kit"] for c in cells.values()})
    sites = our_sites()
    rt = {}
    rtp = os.path.join(SIM, "runtime.yaml")
    if os.path.exists(rtp):
        rt = yaml.safe_load(open(rtp)) or {}

    L = ["# ARLEQ_RH_SKY130A row cells: sign-off and characterisation",
         "",
         f"Generated by `make -C sim report` (sim/tools/report.py); figures from `{CMD}`",
         "and the sign-off stamps of `make -C work all`. Do not edit by hand.",
         "",
         "Simulation: Magic-extracted netlists with parasitics (`build/pex`, ext2spice cthresh 0), ngspice,",
         "`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, one session per cell and corner:",
         f"tt = {corners['tt']['name']}, ss = {corners['ss']['name']}. Input slew 50 ps (20-80 %), load 5 fF.",
         "Kit: sky130_fd_sc_hs tt_025C_1v80 Liberty, bilinear at 50 ps / 5 fF (there is no ss hs Liberty);",
         "areas from the hs LEF SIZE. Delays at 50 %, transitions 20-80 %;",
         "E = internal energy per output transition = mean(E_rise, E_fall) - CV^2/2, as the kit's Liberty.",
         ""]
    if rt:
        L += [f"Run time of `make -C sim -j2 all` ({rt.get('runs', '?')} ngspice sessions, clean build/sim, "
              f"2 cores): **{rt['wall_median_s']:.1f} s wall** median of {rt['n']} "
              f"(min {rt['wall_min_s']:.1f}, max {rt['wall_max_s']:.1f}), cpu {rt['cpu_median_s']:.1f} s; "
              f"measured {rt.get('date', '')}.", ""]
    L += ["## Area and sign-off", "",
          "| cell | sites | area um^2 | hs cell | hs sites | hs area | area ratio | Magic DRC (in taps) | KLayout DRC | LVS | sim tt/ss |",
          "|---|---:|---:|---|---:|---:|---:|---|---|---|---|"]
    for c, d in cells.items():
        s = sites.get(c)
        if s is None:      # a bench waiting for its layout
            L.append(f"| {c} | not drawn | - | {d['kit']} | {kit[d['kit']]['sites']} | {f(kit[d['kit']]['area'], 3)} "
                     "| - | - | - | - | - |")
            continue
        area = s * SITE_W * SITE_H
        h = kit[d["kit"]]
        L.append(f"| {c} | {s} | {f(area, 3)} | {d['kit']} | {h['sites']} | {f(h['area'], 3)} | "
                 f"{ratio(area, h['area'])} | {stamp(os.path.join(BUILD, 'drc', f'TT_{c}.magic.ok'))} | "
                 f"{stamp(os.path.join(BUILD, 'drc', f'TT_{c}.klayout.ok'))} | "
                 f"{stamp(os.path.join(BUILD, 'lvs', f'{c}.ok'))} | {verdict(res, c)} |")
    L += ["", "## Timing and energy (inv/buf)", "",
          "| cell | corner | t_rise ps | t_fall ps | slew_r ps | slew_f ps | E fJ | hs t_rise | hs t_fall | hs E fJ | ratio t_rise | ratio t_fall | ratio E |",
          "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for c, d in cells.items():
        if d["kind"] != "logic":
            continue
        h = kit[d["kit"]]
        for k in CORNERS:
            tr, tf = m(res, c, k, "tpd_rise", 1e12), m(res, c, k, "tpd_fall", 1e12)
            sr, sf = m(res, c, k, "tr_out", 1e12), m(res, c, k, "tf_out", 1e12)
            e = m(res, c, k, "e_int", 1e15)
            if k == "tt":
                L.append(f"| {c} | tt | {f(tr)} | {f(tf)} | {f(sr)} | {f(sf)} | {f(e, 2)} | {f(h['t_rise'])} | "
                         f"{f(h['t_fall'])} | {f(h['e_int'], 2)} | {ratio(tr, h['t_rise'])} | "
                         f"{ratio(tf, h['t_fall'])} | {ratio(e, h['e_int'])} |")
            else:
                L.append(f"| {c} | ss | {f(tr)} | {f(tf)} | {f(sr)} | {f(sf)} | {f(e, 2)} | | | | | | |")
    L += ["", "## Tie, tap, fill, decap and diode", "",
          "| cell | check | tt | ss | limit |", "|---|---|---:|---:|---|"]
    for c, d in cells.items():
        if d["kind"] == "tie":
            o = d["outputs"][0].lower()
            L.append(f"| {c} | \\|{o.upper()} - rail\\| mV | {m(res, c, 'tt', o + '_err', 1e3):.3g} | "
                     f"{m(res, c, 'ss', o + '_err', 1e3):.3g} | <= 10 mV |")
        if d["kind"] == "decap":
            L.append(f"| {c} | C(VPWR-VGND) fF, 1 MHz at VDD | {f(m(res, c, 'tt', 'c_dec', 1e15), 2)} | "
                     f"{f(m(res, c, 'ss', 'c_dec', 1e15), 2)} | tran.yaml typ +-20 % |")
        if d["kind"] == "tap":
            for key, nm in (("r_vpb", "R(VPWR-VPB) ohm, 1 mA"), ("r_vnb", "R(VNB-VGND) ohm, 1 mA")):
                L.append(f"| {c} | {nm} | {m(res, c, 'tt', key, 1):.3g} | {m(res, c, 'ss', key, 1):.3g} | <= 1 ohm |")
        if d["kind"] in ("tap", "fill", "decap"):
            L.append(f"| {c} | leakage \\|I(VPWR)\\| nA | {m(res, c, 'tt', 'i_leak', 1e9):.3g} | "
                     f"{m(res, c, 'ss', 'i_leak', 1e9):.3g} | <= 1 nA |")
        if d["kind"] == "diode":
            p = d["pin"]
            for key, nm, sc in (("i_rev", f"reverse leakage \\|I({p})\\| fA, {p} at VDD", 1e15),
                                ("i_fwd", f"forward current nA, {p} {d['v_forward']:g} V below VNB", 1e9),
                                ("v_fwd", f"forward voltage mV at {d['i_forced'] * 1e6:g} uA", 1e3)):
                v = [m(res, c, k, key, sc) for k in CORNERS]
                L.append(f"| {c} | {nm} | " + " | ".join("-" if x is None else f"{x:.3g}" for x in v)
                         + " | tran.yaml |")
    L += ["", "Notes: the combined model set's pfet_01v8_hvt is weaker than the one the kit Liberty was made with;",
          "extracted kit cells read about 1.2-1.3x the Liberty on rising outputs with these models",
          "(../shared/notes/characterisation.md), so t_rise ratios above ~1.2 are partly model, not layout.",
          "Energy ratios are a small difference of +-CV^2/2 terms and differ in bookkeeping from the kit; compare with care.",
          "", "Functional: for RH_INV/BUF/TIE the sampled outputs (threshold VDD/2, 0.1 ns before the end of",
          "each 2 ns vector) equal Icarus on verilog/ARLEQ_RH_SKY130A.v for the same vectors; see sim tt/ss above.", ""]
    out = os.path.join(ROOT, "reports", "row_cells.md")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out, "w") as fh:
        fh.write("\n".join(L))
    datasheets(cfg, res, kit)


def datasheets(cfg, res, kit):
    cnames = cfg["corners"]
    sites = our_sites()
    for c, d in cfg["cells"].items():
        p = os.path.join(ROOT, "design", "ARLEQ_RH_SKY130A", c + ".md")
        if not os.path.exists(p):
            continue
        text = orig = open(p).read()
        # The size line follows the LEF (the generator picks the width).
        n = sites.get(c)
        if n:
            text = re.sub(r"^\d+ sites? x 0\.48 um = [\d.]+ um wide, 3\.33 um high; area [\d.]+ um\^2\.$",
                          f"{n} site{'s' if n > 1 else ''} x 0.48 um = {n * SITE_W:.2f} um wide, 3.33 um high; "
                          f"area {n * SITE_W * SITE_H:.4f} um^2.", text, flags=re.M)
        if MARKER not in text:
            print(f"{p}: no marker line, left alone")
            continue
        L = ["", f"Extracted netlist (Magic, parasitics) in ngspice with the combined sky130 models; "
             f"bench `sim/{c}/tran.spi`, measures `sim/{c}/tran.meas`, spec `sim/{c}/tran.yaml`.",
             f"Produced by `{CMD}`.", "",
             "| quantity | " + " | ".join(cnames[k]["name"] for k in CORNERS) + " | spec |",
             "|---|" + "---:|" * len(CORNERS) + "---|"]
        specs = yaml.safe_load(open(os.path.join(SIM, c, "tran.yaml"))) or {}
        rows = []
        for key, s in specs.items():
            src = s["src"][0]
            if any(r[0] == src for r in rows):
                continue
            rows.append((src, s))
        for src, s in rows:
            vals = []
            lims = []
            for k in CORNERS:
                v = m(res, c, k, src, float(s.get("scale", 1)))
                vals.append("-" if v is None else f"{v:.3g}")
                r = res.get((c, k))
                for x in (r or {}).get("spec", []):
                    if x["src"] == src:
                        lo = "" if x["min"] is None else f"{x['min']:.3g}"
                        hi = "" if x["max"] is None else f"{x['max']:.3g}"
                        lims.append(f"{k} [{lo}, {hi}] {'pass' if x['pass'] else 'FAIL'}")
            name = re.sub(r", (tt|ss)_\w+$", "", s.get("name", src)).replace("|", "\\|")
            rows_txt = f"| {name} ({s.get('unit', '')}) | " + " | ".join(vals) + " | " + "; ".join(lims) + " |"
            L.append(rows_txt)
        if d["kind"] == "seq":
            L += ["", "Functional: Q sampled 0.1 ns before the end of every vector (clock at mid-vector; "
                  "transparency and hold) equals the Verilog model (Icarus): "
                  + ", ".join(f"{k} {'pass' if res.get((c, k)) and all(x['pass'] for x in res[(c, k)]['func']) else 'FAIL'}"
                              for k in CORNERS) + "."]
        if d["kind"] in ("logic", "tie"):
            L += ["", "Functional: outputs for every input vector equal the Verilog model (Icarus): "
                  + ", ".join(f"{k} {'pass' if res.get((c, k)) and all(x['pass'] for x in res[(c, k)]['func']) else 'FAIL'}"
                              for k in CORNERS) + "."]
        h = kit[d["kit"]]
        if d["kind"] == "logic":
            L += ["", f"Nearest kit cell sky130_fd_sc_hs__{d['kit']} (tt, 50 ps / 5 fF): t_rise {h['t_rise']:.1f} ps, "
                  f"t_fall {h['t_fall']:.1f} ps, E {h['e_int']:.2f} fJ, {h['sites']} sites."]
        else:
            L += ["", f"Nearest kit cell sky130_fd_sc_hs__{d['kit']}: {h['sites']} sites."]
        L.append("")
        new = text.split(MARKER)[0] + MARKER + "\n" + "\n".join(L)
        if new != orig:
            with open(p, "w") as fh:
                fh.write(new)


if __name__ == "__main__":
    report(sys.argv[1] if len(sys.argv) > 1 else os.path.join(BUILD, "sim"))
