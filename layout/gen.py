#!/usr/bin/env python3
"""ARLEQ row-cell layout generator: writes Magic .mag text for ARLEQ_RH_SKY130A.

Reads the row template (tech/template.yaml) and the per-cell descriptions
(layout/cells.yaml) and writes design/ARLEQ_RH_SKY130A/<CELL>.mag.

Cell architecture (one style for every logic cell):
  * nfet_01v8 diffusion grows up from the template's ndiff y0, pfet_01v8_hvt
    diffusion grows down from pdiff y1; gates are vertical poly columns.
  * Source contacts connect to the li1 rails by short stubs; drain contacts
    of a net present on both sides run as one vertical li1 strip.
  * Between the two diffusions lies one horizontal "lane": the only place
    where li1 and poly turn horizontally. Every poly contact sits in it; each
    lane net gets one li1 interval, placed by a small exhaustive search that
    keeps li.3 (0.17) and poly.2 (0.21) spacing to every other net.
  * met1 holds nothing but the rails, so every met1 track is free for routing.

The output is deterministic: same inputs, same bytes (CI regenerates and
compares with the committed .mag files). Coordinates are written in Magic
internal units (magscale 1 2: 1 unit = 0.005 um).
"""
import argparse
import math
import os
import sys

import yaml

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

UNIT = 0.005  # um per Magic internal unit (magscale 1 2)


def u(x):
    """um -> internal units, exact on the 0.005 um grid (error otherwise)."""
    v = round(x / UNIT)
    if abs(v * UNIT - x) > 1e-9:
        raise ValueError(f"{x} um is off the 0.005 um grid")
    return v


# SKY130 periphery rules (um) that fix the geometry, with their rule IDs.
CON = u(0.17)        # licon.1 / ct.1 contact size
GATE_CON = u(0.055)  # licon.11 diff contact to gate
DIFF_ENC = u(0.04)   # licon.5a diff enclosure of licon
DIFF_ENC_Y = u(0.06)  # licon.5c diff enclosure of licon, one direction
DIFF_SP = u(0.27)    # diff/tap.3 diff spacing
LI_SP = u(0.17)      # li.3 li1 spacing
LI_ENC = u(0.08)     # li.5 li1 enclosure of licon, one direction
POLY_SP = u(0.21)    # poly.2 poly spacing
ENDCAP = u(0.13)     # poly.8 poly extension past diff
PC_ENC_X = u(0.05)   # licon.8 poly enclosure of poly contact
PC_ENC_Y = u(0.08)   # licon.8a poly enclosure of poly contact, one direction
TAP_ENC = u(0.12)    # licon.7 tap enclosure of licon, one direction
# Magic grows NPC 0.1 around each poly contact; keeping the contact 0.235 from
# the cell edge keeps NPC 0.135 inside, so two abutted cells keep npc.2 (0.27).
PC_EDGE = u(0.235)
NW_ENC_TAP = u(0.18)  # diff/tap.10 nwell enclosure of n-tap


class GenError(Exception):
    pass


def load(path):
    with open(path) as f:
        return yaml.safe_load(f)


class Cell:
    def __init__(self, name, desc, tpl):
        self.name = name
        self.desc = desc
        self.tpl = tpl
        self.rects = {}   # magic type -> list of (x1, y1, x2, y2)
        self.labels = []  # (layer, x1, y1, x2, y2, text, is_port)
        self.site = u(tpl["site"]["width"])
        self.height = u(tpl["site"]["height"])
        z = tpl["zones"]
        self.nd_y0 = u(z["ndiff"]["y0"])
        self.pd_y1 = u(z["pdiff"]["y1"])
        self.lane = (u(z["lane"]["y0"]), u(z["lane"]["y1"]))
        self.margin = u(z["edge_diff_margin"])
        self.max_wn = u(z["ndiff"]["max_w"])
        self.max_wp = u(z["pdiff"]["max_w"])
        tr = tpl["tracks"]
        self.li_x = (u(tr["li1"]["x_offset"]), u(tr["li1"]["x_pitch"]))
        self.m1_y = (u(tr["met1"]["y_offset"]), u(tr["met1"]["y_pitch"]))

    def add(self, layer, x1, y1, x2, y2):
        if x1 >= x2 or y1 >= y2:
            raise GenError(f"{self.name}: empty {layer} rect {x1} {y1} {x2} {y2}")
        self.rects.setdefault(layer, []).append((x1, y1, x2, y2))

    # ---------------------------------------------------------------- frame
    def frame(self, width):
        """Rails, wells, implant hints, power labels: identical in every cell."""
        self.width = width
        W, H = width, self.height
        for rail in self.tpl["rails"]:
            y = u(rail["y"])
            hm, hl = u(rail["met1_width"]) // 2, u(rail["li1_width"]) // 2
            self.add("metal1", 0, y - hm, W, y + hm)
            self.add("locali", 0, y - hl, W, y + hl)
            m = self.tpl["rail_mcon"]
            s, p, o = u(m["size"]), u(m["pitch"]), u(m["offset"])
            x = o
            while x + s // 2 <= W:
                self.add("viali", x - s // 2, y - s // 2, x + s // 2, y + s // 2)
                x += p
            self.labels.append(("metal1", 0, y - hm, W, y + hm, rail["net"], True))
        nw, pw = self.tpl["wells"]["nwell"], self.tpl["wells"]["pwell"]
        self.add("nwell", 0, u(nw["y0"]), W, u(nw["y1"]))
        self.add("pwell", 0, u(pw["y0"]), W, u(pw["y1"]))
        # Body labels in the middle of each well.
        ny = (u(nw["y0"]) + u(nw["y1"])) // 2
        py = (u(pw["y0"]) + u(pw["y1"])) // 2
        self.labels.append(("nwell", W // 2, ny, W // 2, ny, "VPB", True))
        self.labels.append(("pwell", W // 2, py, W // 2, py, "VNB", True))
        self.hints = {}
        for key in ("nsdm", "psdm", "hvtp"):
            if self.desc.get("kind") == "tap":
                bands = self.tpl["tap_implants"][key]
            else:
                bands = [self.tpl["implants"][key]]
            self.hints[key.upper()] = tuple(v for b in bands for v in (0, u(b["y0"]), W, u(b["y1"])))

    # ---------------------------------------------------------------- logic
    def place_columns(self):
        """x positions of every diffusion island, contact and gate."""
        self.contacts = []  # dict(x1, x2, n, p, wn, wp)
        self.gates = []     # dict(x1, x2, n, p, wn, wp, island)
        self.islands = []
        x = self.margin + u(self.desc.get("shift", 0.0))
        for k, isl in enumerate(self.desc["islands"]):
            wn, wp = u(isl["wn"]), u(isl["wp"])
            if wn > self.max_wn or wp > self.max_wp:
                raise GenError(f"{self.name}: island {k} wider than the template zones")
            seq = isl["seq"]
            if isinstance(seq[0], dict) or isinstance(seq[-1], dict):
                raise GenError(f"{self.name}: island {k} must start and end with a contact")
            left = x
            x += DIFF_ENC
            prev = None
            for el in seq:
                if isinstance(el, dict):
                    if prev != "c":
                        x += POLY_SP - 2 * GATE_CON - CON  # gate after gate: poly.2
                    l = u(el.get("l", 0.15))
                    n = el.get("g", el.get("n"))
                    p = el.get("g", el.get("p"))
                    x1 = x + GATE_CON if prev == "c" else x
                    self.gates.append(dict(x1=x1, x2=x1 + l, n=n, p=p, wn=wn, wp=wp, island=k))
                    x = x1 + l
                    prev = "g"
                else:
                    if prev == "g":
                        x += GATE_CON
                    el = str(el)
                    if el == "R":
                        n, p = "VGND", "VPWR"
                    elif "|" in el:
                        n, p = el.split("|")
                    else:
                        n = p = el
                    self.contacts.append(dict(x1=x, x2=x + CON, n=n, p=p, wn=wn, wp=wp))
                    x += CON
                    prev = "c"
            x += DIFF_ENC
            self.islands.append(dict(x1=left, x2=x, wn=wn, wp=wp))
            x += DIFF_SP
        need = x - DIFF_SP + self.margin
        sites = math.ceil(need / self.site)
        if "sites" in self.desc:
            if self.desc["sites"] < sites:
                raise GenError(f"{self.name}: needs {sites} sites, description says {self.desc['sites']}")
            sites = self.desc["sites"]
        return sites * self.site

    def draw_devices(self):
        nd0, pd1 = self.nd_y0, self.pd_y1
        for isl in self.islands:
            self.add("ndiff", isl["x1"], nd0, isl["x2"], nd0 + isl["wn"])
            self.add("pdiff", isl["x1"], pd1 - isl["wp"], isl["x2"], pd1)
        for g in self.gates:
            x1, x2 = g["x1"], g["x2"]
            ntop, pbot = nd0 + g["wn"], pd1 - g["wp"]
            self.add("nmos", x1, nd0, x2, ntop)
            self.add("pmoshvt", x1, pbot, x2, pd1)
            if g["n"] == g["p"]:
                self.add("poly", x1, nd0 - ENDCAP, x2, pd1 + ENDCAP)
            else:
                # Split gate: each half stops short of the lane; its stem
                # reaches the pad chosen by the lane search.
                if pbot - ENDCAP < self.lane[1] + POLY_SP or ntop + ENDCAP > self.lane[0] - POLY_SP:
                    raise GenError(f"{self.name}: split gate needs narrower devices (poly.2 to the lane)")
                self.add("poly", x1, nd0 - ENDCAP, x2, ntop + ENDCAP)
                self.add("poly", x1, pbot - ENDCAP, x2, pd1 + ENDCAP)
        for c in self.contacts:
            ny1, ny2 = nd0 + DIFF_ENC_Y, nd0 + c["wn"] - DIFF_ENC_Y
            py1, py2 = self.pd_y1 - c["wp"] + DIFF_ENC_Y, self.pd_y1 - DIFF_ENC_Y
            self.add("ndiffc", c["x1"], ny1, c["x2"], ny2)
            self.add("pdiffc", c["x1"], py1, c["x2"], py2)
            c["ny"] = (ny1, ny2)
            c["py"] = (py1, py2)

    def route(self):
        """Vertical li1 strips and the lane search."""
        ports = self.desc["ports"]
        gate_nets = []
        for g in self.gates:
            for net in (g["n"], g["p"]):
                if net not in gate_nets:
                    gate_nets.append(net)
        both = {c["n"] for c in self.contacts if c["n"] == c["p"] and c["n"] not in ("VGND", "VPWR")}
        lane_nets = set(gate_nets) | both
        W = self.width
        L0, L1 = self.lane
        tx0, tp = self.li_x
        tracks = [t for t in range(tx0, W, tp)]

        # Fixed lane occupants: strips of nets that need the lane.
        li = {}    # net -> [x1, x2] lane interval
        strips = []  # (net, x1, x2) vertical li1 through the lane
        for c in self.contacts:
            for side in ("n", "p"):
                net = c[side]
                if net in lane_nets and net not in ("VGND", "VPWR"):
                    strips.append((net, c["x1"], c["x2"]))
        for net, x1, x2 in strips:
            a = li.setdefault(net, [x1, x2])
            a[0], a[1] = min(a[0], x1), max(a[1], x2)

        poly = {}  # poly object -> [x1, x2] in the lane; key (net, kind)
        for g in self.gates:
            if g["n"] == g["p"]:
                a = poly.setdefault(g["n"], [g["x1"], g["x2"]])
                a[0], a[1] = min(a[0], g["x1"]), max(a[1], g["x2"])

        def gap_ok(iv, others, sp):
            return all(iv[1] + sp <= o[0] or o[1] + sp <= iv[0] for o in others)

        # Output pins that live on a lane strip: extend to a track crossing.
        self.pin_xy = {}
        for net in sorted(both):
            if net not in ports:
                continue
            iv = li[net]
            best = None
            for t in tracks:
                cand = [min(iv[0], t - CON // 2), max(iv[1], t + CON // 2)]
                others = [v for k, v in li.items() if k != net]
                if gap_ok(cand, others, LI_SP):
                    cost = cand[1] - cand[0]
                    if best is None or cost < best[0]:
                        best = (cost, cand, t)
            if best is None:
                raise GenError(f"{self.name}: no track crossing reachable for pin {net}")
            li[net] = best[1]
            self.pin_xy[net] = (best[2], self.lane_track_y())

        # Poly contacts, one per gate net (split gates: one per half).
        pcs = []  # (net, px) pc centre
        stub_ext = []  # rail stubs pulled into the lane: (contact, side)
        for net in gate_nets:
            split = [g for g in self.gates if g["n"] != g["p"] and net in (g["n"], g["p"])]
            shared = [g for g in self.gates if g["n"] == g["p"] == net]
            best = None
            for px in range(PC_EDGE + CON // 2, W - PC_EDGE - CON // 2 + 1):
                pc = [px - CON // 2, px + CON // 2]
                pad = [pc[0] - PC_ENC_X, pc[1] + PC_ENC_X]
                if split:
                    g = split[0]
                    if pad[0] < g["x1"] or pad[1] > g["x2"]:
                        continue
                    piv = pad
                else:
                    piv = [min(pad[0], poly[net][0]), max(pad[1], poly[net][1])]
                pothers = [v for k, v in poly.items() if k != net]
                if not gap_ok(piv, pothers, POLY_SP):
                    continue
                base = li.get(net)
                cands = []
                if net in ("VGND", "VPWR"):
                    side = "n" if net == "VGND" else "p"
                    for c in self.contacts:
                        if c[side] == net:
                            cands.append(([min(pc[0], c["x1"]), max(pc[1], c["x2"])], c))
                else:
                    iv = [pc[0], pc[1]] if base is None else [min(pc[0], base[0]), max(pc[1], base[1])]
                    if net in ports:
                        for t in tracks:
                            cands.append(([min(iv[0], t - CON // 2), max(iv[1], t + CON // 2)], t))
                    else:
                        cands.append((iv, None))
                others = [v for k, v in li.items() if k != net]
                for iv, extra in cands:
                    if not gap_ok(iv, others, LI_SP):
                        continue
                    cost = (piv[1] - piv[0]) + (iv[1] - iv[0])
                    if best is None or cost < best[0]:
                        best = (cost, px, iv, piv, extra)
            if best is None:
                raise GenError(f"{self.name}: no room in the lane for the poly contact of {net}")
            _, px, iv, piv, extra = best
            li[net] = iv
            poly[net] = piv
            pcs.append((net, px, split[0] if split else None))
            if net in ("VGND", "VPWR"):
                stub_ext.append((extra, "n" if net == "VGND" else "p"))
            elif net in ports:
                self.pin_xy[net] = (extra, self.lane_track_y())

        # Draw: poly in the lane, pcs, lane li1.
        for net, px, sg in pcs:
            pc = (px - CON // 2, L0 + LI_ENC, px + CON // 2, L1 - LI_ENC)
            self.add("polycont", *pc)
            if sg is None:
                x1, x2 = poly[net]
                self.add("poly", x1, L0, x2, L1)
            else:
                x1, x2 = poly[net]
                if net == sg["n"]:  # stem from the nfet gate up through the lane
                    self.add("poly", x1, self.nd_y0 + sg["wn"], x2, L1)
                else:
                    self.add("poly", x1, L0, x2, self.pd_y1 - sg["wp"])
        for net, (x1, x2) in li.items():
            self.add("locali", x1, L0, x2, L1)

        # Vertical li1 on every contact.
        for c in self.contacts:
            for side in ("n", "p"):
                net = c[side]
                cy = c["ny"] if side == "n" else c["py"]
                ext = any(e is c and s == side for e, s in stub_ext)
                if side == "n":
                    if net == "VGND":
                        y1, y2 = 0, (L1 if ext else cy[1] + LI_ENC)
                    elif net in lane_nets:
                        y1, y2 = cy[0] - LI_ENC, L1
                    else:
                        y1, y2 = cy[0] - LI_ENC, cy[1] + LI_ENC
                else:
                    if net == "VPWR":
                        y1, y2 = (L0 if ext else cy[0] - LI_ENC), self.height
                    elif net in lane_nets:
                        y1, y2 = L0, cy[1] + LI_ENC
                    else:
                        y1, y2 = cy[0] - LI_ENC, cy[1] + LI_ENC
                self.add("locali", c["x1"], y1, c["x2"], y2)
                if net in ports and net not in self.pin_xy and net not in ("VGND", "VPWR"):
                    t = [t for t in tracks if c["x1"] <= t <= c["x2"]]
                    ys = [y for y in self.met1_tracks() if y1 <= y <= y2]
                    if not t or not ys:
                        raise GenError(f"{self.name}: pin {net} strip holds no track crossing")
                    self.pin_xy[net] = (t[0], ys[0])
        for net in ports:
            if net in ("VGND", "VPWR", "VPB", "VNB"):
                continue
            if net not in self.pin_xy:
                raise GenError(f"{self.name}: port {net} not drawn")
            x, y = self.pin_xy[net]
            self.labels.append(("locali", x, y, x, y, net, True))

    def lane_track_y(self):
        ys = [y for y in self.met1_tracks() if self.lane[0] + CON // 2 <= y <= self.lane[1] - CON // 2]
        if not ys:
            raise GenError("template: the lane holds no met1 track")
        return ys[0]

    def met1_tracks(self):
        o, p = self.m1_y
        return list(range(o, self.height, p))

    # ---------------------------------------------------------------- tap
    def draw_tap(self):
        W = self.width
        m = self.margin
        imp = self.tpl["tap_implants"]
        # p-tap near VGND, n-tap near VPWR, each inside its implant band.
        py0, py1 = u(imp["ptap"]["y0"]), u(imp["ptap"]["y1"])
        ny0, ny1 = u(imp["ntap"]["y0"]), u(imp["ntap"]["y1"])
        # The n-tap keeps diff/tap.10 (nwell enclosure 0.18) even at a row end.
        mn = max(m, NW_ENC_TAP)
        self.add("psubdiff", m, py0, W - m, py1)
        self.add("nsubdiff", mn, ny0, W - mn, ny1)
        self.add("psubdiffcont", m + DIFF_ENC, py0 + TAP_ENC, W - m - DIFF_ENC, py1 - TAP_ENC)
        self.add("nsubdiffcont", mn + DIFF_ENC, ny0 + TAP_ENC, W - mn - DIFF_ENC, ny1 - TAP_ENC)
        self.add("locali", m + DIFF_ENC, 0, W - m - DIFF_ENC, py1 - TAP_ENC + LI_ENC)
        self.add("locali", mn + DIFF_ENC, ny0 + TAP_ENC - LI_ENC, W - mn - DIFF_ENC, self.height)

    # ---------------------------------------------------------------- write
    def build(self):
        kind = self.desc.get("kind", "logic")
        if kind == "logic":
            width = self.place_columns()
        else:
            width = self.desc["sites"] * self.site
        self.frame(width)
        if kind == "logic":
            self.draw_devices()
            self.route()
        elif kind == "tap":
            self.draw_tap()
        return self

    def mag_text(self):
        order = ["nwell", "pwell", "ndiff", "pdiff", "psubdiff", "nsubdiff", "nmos", "pmoshvt",
                 "poly", "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont",
                 "locali", "viali", "metal1"]
        out = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
        for layer in order:
            rs = self.rects.get(layer)
            if not rs:
                continue
            out.append(f"<< {layer} >>")
            for r in sorted(set(rs)):
                out.append("rect %d %d %d %d" % r)
        unknown = set(self.rects) - set(order)
        if unknown:
            raise GenError(f"{self.name}: unordered layers {sorted(unknown)}")
        out.append("<< labels >>")
        ports = self.desc["ports"]
        # Port use/class by name.
        for layer, x1, y1, x2, y2, text, is_port in sorted(
                self.labels, key=lambda l: ports.index(l[5]) if l[5] in ports else 99):
            out.append(f"flabel {layer} s {x1} {y1} {x2} {y2} 0 FreeSans 200 0 0 0 {text}")
            idx = ports.index(text) + 1
            if text == "VPWR":
                use = "power bidirectional abutment"
            elif text == "VGND":
                use = "ground bidirectional abutment"
            elif text == "VPB":
                use = "power bidirectional"
            elif text == "VNB":
                use = "ground bidirectional"
            elif self.is_output(text):
                use = "signal output"
            else:
                use = "signal input"
            out.append(f"port {idx} nsew {use}")
        out.append("<< properties >>")
        out.append(f"string FIXED_BBOX 0 0 {self.width} {self.height}")
        out.append(f"string LEFclass {self.desc.get('class', 'CORE')}")
        out.append(f"string LEFsite {self.tpl['site']['name']}")
        out.append(f"string LEFsymmetry {self.tpl['symmetry']}")
        for key in sorted(self.hints):
            out.append("string MASKHINTS_%s %s" % (key, " ".join(str(v) for v in self.hints[key])))
        out.append("<< end >>")
        return "\n".join(out) + "\n"

    def is_output(self, net):
        return any(net in (c["n"], c["p"]) for c in getattr(self, "contacts", []))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--template", default=os.path.join(ROOT, "tech", "template.yaml"))
    ap.add_argument("--cells", default=os.path.join(HERE, "cells.yaml"))
    ap.add_argument("--out", default=None, help="output folder (default design/<LIB>)")
    ap.add_argument("--check", action="store_true",
                    help="do not write; exit 1 if a committed .mag differs from what would be written")
    ap.add_argument("names", nargs="*", help="cells (default all)")
    a = ap.parse_args()
    tpl = load(a.template)
    cells = load(a.cells)
    out = a.out or os.path.join(ROOT, "design", tpl["library"])
    os.makedirs(out, exist_ok=True)
    bad = 0
    for name in a.names or list(cells):
        if name not in cells:
            print(f"gen.py: {a.cells}: no cell {name}", file=sys.stderr)
            return 2
        try:
            text = Cell(name, cells[name], tpl).build().mag_text()
        except (GenError, ValueError, KeyError) as e:
            print(f"gen.py: {a.cells}: {name}: {e}", file=sys.stderr)
            return 2
        path = os.path.join(out, name + ".mag")
        if a.check:
            old = open(path).read() if os.path.exists(path) else None
            if old != text:
                print(f"gen.py: {path} differs from the generator's output", file=sys.stderr)
                bad = 1
            continue
        tmp = path + ".tmp"
        with open(tmp, "w") as f:
            f.write(text)
        os.replace(tmp, path)
    return bad


if __name__ == "__main__":
    sys.exit(main())
