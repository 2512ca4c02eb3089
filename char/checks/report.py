#!/usr/bin/env python3
"""reports/liberty.md: our Liberty at the kit reference point beside sky130_fd_sc_hs/hd.

Usage: checks/report.py LIBDIR OUT.md [RUNTIME_YAML]
Point: input slew 50 ps, load 5 fF, bilinear interpolation (the same as kitref.md §1).
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from arleqchar import liberty  # noqa: E402

SLEW, LOAD = 0.05, 0.005
HS = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "sky130hs", "lib",
                  "sky130_fd_sc_hs__tt_025C_1v80.lib")
HD = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                  "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
KIT = {"RH_INV_X1": "inv_1", "RH_INV_X2": "inv_2", "RH_INV_X4": "inv_4", "RH_BUF_X2": "buf_2",
       "RH_BUF_X4": "buf_4", "RH_NAND2_X1": "nand2_1", "RH_NAND2_X2": "nand2_2", "RH_NOR2_X1": "nor2_1",
       "RH_NOR2_X2": "nor2_2", "RH_MAJ3_X1": "maj3_1", "RH_MAJ3_X2": "maj3_2", "RH_TIEHI": "conb_1", "RH_TIELO": "conb_1",
       "RH_DECAP": {"hs": "decap_4", "hd": "decap_3"}, "RH_DIODE": "diode_2",
       "RH_DICE_DLATCH_P_X1": "dlxtp_1", "RH_DICE_DLATCH_N_X1": "dlxtn_1", "RH_DICE_DFF_X1": "dfxtp_1",
       "RH_DICE_DFFR_X1": "dfrtp_1", "RH_MAJ3D_X1": "maj3_1", "RH_QUATRO_DLATCH_X1": "dlxtp_1",
       "RH_GG_DLATCH_X1": "dlxtp_1", "RH_DICE_DLATCHR_P_X1": "dlrtp_1", "RH_DICE_DLATCHR_N_X1": "dlrtn_1"}
ARCS = (None, "combinational", "rising_edge", "falling_edge")   # main arc candidates
CHECKS = ("setup", "hold", "recovery", "removal", "min_pulse_width")
CORNERS = ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]


def cell_block(text, name):
    """Cut one cell group out of a big kit lib (brace matching) and parse it."""
    i = text.find(f'cell ("{name}")')
    if i < 0:
        return None
    j = text.index("{", i)
    depth = 0
    for k in range(j, len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return liberty.parse(f'library ("x") {{ {text[i:k + 1]} }}').find("cell")[0]
    return None


def figures(cell):
    """Main arc at (SLEW, LOAD): delays/slews ps, E_int fJ, input caps fF, area, leakage."""
    r = {"area": float(cell.get("area")), "leak": cell.get("cell_leakage_power")}
    caps = []
    for pin in cell.find("pin"):
        if pin.get("direction") == "input":
            caps.append(f"{pin.args[0]}={float(pin.get('capacitance')) * 1e3:.2f}")
    r["caps"] = " ".join(caps) or "-"
    best = None
    for pin in cell.find("pin"):
        for t in pin.find("timing"):
            if t.get("timing_type") not in ARCS or not t.find("cell_rise"):
                continue
            v = {k: liberty.interp(liberty.read_table(t.find(k)[0]), SLEW, LOAD) * 1e3
                 for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
            e = None
            for ip in pin.find("internal_power"):
                if ip.get("related_pin") == t.get("related_pin"):
                    e = (liberty.interp(liberty.read_table(ip.find("rise_power")[0]), SLEW, LOAD)
                         + liberty.interp(liberty.read_table(ip.find("fall_power")[0]), SLEW, LOAD)) / 2 * 1e3
            v["e"] = e
            v["arc"] = f"{t.get('related_pin')}->{pin.args[0]}"
            if best is None or max(v["cell_rise"], v["cell_fall"]) > max(best["cell_rise"], best["cell_fall"]):
                best = v
    r["arc"] = best
    # sequential checks at (50 ps, 50 ps): the larger of rise/fall constraint, ps
    chk = {}
    for pin in cell.find("pin"):
        for t in pin.find("timing"):
            ty = t.get("timing_type") or ""
            kind = next((c for c in CHECKS if ty.startswith(c)), None)
            if not kind:
                continue
            for g in t.find("rise_constraint") + t.find("fall_constraint"):
                i1 = liberty.nums(g.get("index_1")[0])
                vals = [liberty.nums(v) for v in g.get("values")]
                if g.get("index_2"):
                    v = liberty.interp((i1, liberty.nums(g.get("index_2")[0]), vals), SLEW, SLEW)
                else:
                    v = liberty.interp((i1, [0.0, 1.0], [[x, x] for x in vals[0]]), SLEW, 0.0)
                key = f"{kind} {pin.args[0]}" if kind != "min_pulse_width" else f"width {pin.args[0]}"
                chk[key] = max(chk.get(key, -1e9), v * 1e3)
    r["checks"] = chk
    return r


def fmt(x, d=1):
    return "-" if x is None else f"{x:.{d}f}"


def row(src, name, f):
    a = f["arc"]
    if a:
        cols = [a["arc"], fmt(a["cell_rise"]), fmt(a["cell_fall"]), fmt(a["rise_transition"]),
                fmt(a["fall_transition"]), fmt(a["e"], 2)]
    else:
        cols = ["-"] * 6
    return f"| {src} | {name} | {f['area']:.3f} | " + " | ".join(cols) + f" | {f['caps']} |"


def main(argv):
    libdir, out = argv[0], argv[1]
    ours = {k: liberty.parse(open(os.path.join(libdir, f"ARLEQ_RH_SKY130A__{k}.lib")).read()) for k in CORNERS}
    hs, hd = open(HS).read(), open(HD).read()
    L = ["# ARLEQ_RH_SKY130A Liberty: main arc beside sky130_fd_sc_hs and sky130_fd_sc_hd",
         "",
         "Generated by `make -C char report` (char/checks/report.py) from lib/*.lib and the kit libraries",
         "(hs: `$FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib`, hd:",
         "`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`).",
         "",
         "Point: input slew 50 ps (20-80 %), load 5 fF, bilinear interpolation; delays 50 %/50 %.",
         "`E_int` = (rise_power + fall_power)/2 of the arc (internal energy per output transition, fJ;",
         "both sides follow the kit convention, supply energy minus CV^2/2). Area in um^2. Caps in fF.",
         "Tap and fill cells are not in our Liberty, as in the kit's (area from LEF only).",
         "",
         "## tt_025C_1v80 beside the kits",
         "",
         "| lib | cell | area | arc | t_rise ps | t_fall ps | slew_r ps | slew_f ps | E_int fJ | input caps |",
         "|---|---|---:|---|---:|---:|---:|---:|---:|---|"]
    for cell in ours["tt_025C_1v80"].find("cell"):
        name = cell.args[0]
        L.append(row("ARLEQ", name, figures(cell)))
        k = KIT.get(name)
        for src, text in (("hs", hs), ("hd", hd)):
            kn = k[src] if isinstance(k, dict) else k
            kc = cell_block(text, f"sky130_fd_sc_{src}__{kn}") if kn else None
            if kc is not None:
                L.append(row(src, kn, figures(kc)))
    seq = [c for c in ours["tt_025C_1v80"].find("cell") if c.find("ff") or c.find("latch")]
    if seq:
        L += ["", "## Sequential checks, tt_025C_1v80 (related and constrained pin slew 50 ps; larger of", "rise/fall; ps)", "",
              "| lib | cell | checks |", "|---|---|---|"]
        for cell in seq:
            name = cell.args[0]
            for src, text, cn in [("ARLEQ", None, name)] + [(s_, t_, f"sky130_fd_sc_{s_}__{KIT.get(name)}")
                                                             for s_, t_ in (("hs", hs), ("hd", hd))]:
                c = cell if text is None else cell_block(text, cn)
                if c is None:
                    continue
                ch = figures(c)["checks"]
                L.append(f"| {src} | {cn if text else name} | " + ", ".join(f"{k} {v:.1f}" for k, v in sorted(ch.items())) + " |")
    L += ["", "## ARLEQ across corners (same point)", "",
          "| cell | corner | arc | t_rise ps | t_fall ps | slew_r ps | slew_f ps | E_int fJ | leakage nW | input caps |",
          "|---|---|---|---:|---:|---:|---:|---:|---:|---|"]
    for cell in ours["tt_025C_1v80"].find("cell"):
        for k in CORNERS:
            c = ours[k].find("cell", cell.args[0])[0]
            f = figures(c)
            a = f["arc"]
            if a:
                cols = [a["arc"], fmt(a["cell_rise"]), fmt(a["cell_fall"]), fmt(a["rise_transition"]),
                        fmt(a["fall_transition"]), fmt(a["e"], 2)]
            else:
                cols = ["-"] * 6
            L.append(f"| {cell.args[0]} | {k} | " + " | ".join(cols) + f" | {float(f['leak']) :.4f} | {f['caps']} |")
    if len(argv) > 2 and os.path.exists(argv[2]):
        L += ["", "## Notes", ""] + [ln.rstrip("\n") for ln in open(argv[2])]
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as f:
        f.write("\n".join(L) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
