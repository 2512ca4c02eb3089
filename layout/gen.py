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
import itertools
import math
import os
import random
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
NDIFF_NW = u(0.34)   # diff/tap.9 n+ diffusion (and ndiode) to nwell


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
        # Complex cells: 0.08 um (not licon.11's 0.055) between contacts and
        # gates makes the gate pitch 0.48 um, the li1 track pitch: poly contacts
        # of neighbouring gates then fit side by side (0.21 apart, poly.2), each
        # pin reaches two track crossings straight above its gate, and every
        # contact and gate centre lies on the router's 0.02 um grid.
        self._gate_con = u(0.08) if self.desc.get("style") == "complex" else GATE_CON
        x = self.margin + getattr(self, "_shift", 0)
        for k, isl in enumerate(self.desc["islands"]):
            only = isl.get("only")  # "n" / "p": a one-sided island (pass devices, pull-ups)
            wn = 0 if only == "p" else u(isl["wn"])
            wp = 0 if only == "n" else u(isl["wp"])
            if wn > self.max_wn or wp > self.max_wp:
                raise GenError(f"{self.name}: island {k} wider than the template zones")
            seq = isl["seq"]
            if isinstance(seq[0], dict) or isinstance(seq[-1], dict):
                raise GenError(f"{self.name}: island {k} must start and end with a contact")
            x += u(isl.get("gap", 0))  # routing room before this island
            if self.desc.get("style") == "complex" and k > 0 and isl.get("align", True):
                # keep this island's gates on the li1 tracks of the first one
                first = self.contacts[0]["x1"] if self.contacts else x + DIFF_ENC
                x += (-(x + DIFF_ENC - first)) % (2 * CON + 2 * self._gate_con + u(0.15) - CON)
            left = x
            x += DIFF_ENC
            prev = None
            for el in seq:
                if isinstance(el, dict):
                    if prev == "g":
                        x += POLY_SP  # gate after gate, no contact between: poly.2
                    l = u(el.get("l", 0.15))
                    n = el.get("g", el.get("n"))
                    p = el.get("g", el.get("p"))
                    if only:
                        n, p = (n, "-") if only == "n" else ("-", p)
                    x1 = x + self._gate_con if prev == "c" else x
                    self.gates.append(dict(x1=x1, x2=x1 + l, n=n, p=p, wn=wn, wp=wp, island=k))
                    x = x1 + l
                    prev = "g"
                else:
                    if prev == "g":
                        x += self._gate_con
                    el = str(el)
                    if el == "R":
                        n, p = "VGND", "VPWR"
                    elif "|" in el:
                        n, p = el.split("|")
                    else:
                        n = p = el
                    if only:
                        n, p = (n, "-") if only == "n" else ("-", p)
                    self.contacts.append(dict(x1=x, x2=x + CON, n=n, p=p, wn=wn, wp=wp))
                    x += CON
                    prev = "c"
            x += DIFF_ENC
            self.islands.append(dict(x1=left, x2=x, wn=wn, wp=wp))
            x += DIFF_SP
        need = x - DIFF_SP + self.margin
        self._need = need - getattr(self, "_shift", 0)
        sites = math.ceil(self._need / self.site)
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
        """Vertical li1 strips and the lane: every lane net gets li1 islands
        placed by an exhaustive search that keeps li.3 (0.17) and poly.2
        (0.21) to every other net, and every signal pin at least two
        on-grid access points (an li1-x / met1-y crossing where a whole mcon
        cut lies on the pin's li1)."""
        ports = self.desc["ports"]
        pins = [n for n in ports if n not in ("VGND", "VPWR", "VPB", "VNB")]
        gate_nets = []
        for g in self.gates:
            for net in (g["n"], g["p"]):
                if net not in gate_nets:
                    gate_nets.append(net)
        both = {c["n"] for c in self.contacts if c["n"] == c["p"] and c["n"] not in ("VGND", "VPWR")}
        lane_nets = set(gate_nets) | both
        W = self.width
        L0, L1 = self.lane
        H = CON // 2
        tx0, tp = self.li_x
        tracks = list(range(tx0, W, tp))
        ty = self.lane_track_y()
        m1y = self.met1_tracks()

        # Vertical li1 on each contact (x widened onto a nearby li1 track for
        # pin nets, so a whole mcon cut fits on the track).
        self.vstrips = []  # (net, x1, x2, y1, y2)
        for c in self.contacts:
            for side in ("n", "p"):
                net = c[side]
                cy = c["ny"] if side == "n" else c["py"]
                if side == "n":
                    if net == "VGND":
                        y1, y2 = 0, cy[1] + LI_ENC
                    elif net in lane_nets:
                        y1, y2 = cy[0] - LI_ENC, L1
                    else:
                        y1, y2 = cy[0] - LI_ENC, cy[1] + LI_ENC
                else:
                    if net == "VPWR":
                        y1, y2 = cy[0] - LI_ENC, self.height
                    elif net in lane_nets:
                        y1, y2 = L0, cy[1] + LI_ENC
                    else:
                        y1, y2 = cy[0] - LI_ENC, cy[1] + LI_ENC
                x1, x2 = c["x1"], c["x2"]
                if net in pins:
                    for t in tracks:
                        if abs(t - (x1 + x2) // 2) <= u(0.1):
                            x1, x2 = min(x1, t - H), max(x2, t + H)
                c.setdefault("li", {})[side] = [x1, x2, y1, y2]
                self.vstrips.append((net, x1, x2, y1, y2, c, side))

        def access(net, islands):
            pts = set()
            for (n, x1, x2, y1, y2, c, side) in self.vstrips:
                if n != net:
                    continue
                for t in tracks:
                    if x1 <= t - H and t + H <= x2:
                        for y in m1y:
                            if y1 <= y - H and y + H <= y2:
                                pts.add((t, y))
            for x1, x2 in islands:
                for t in tracks:
                    if x1 <= t - H and t + H <= x2:
                        pts.add((t, ty))
            return sorted(pts)

        def gap_ok(iv, others, sp):
            return all(iv[1] + sp <= o[0] or o[1] + sp <= iv[0] for o in others)

        li = {}  # net -> list of lane li1 intervals
        for (net, x1, x2, y1, y2, c, side) in self.vstrips:
            if y1 <= L0 and y2 >= L1 or (net in lane_nets and net not in ("VGND", "VPWR")):
                if net in ("VGND", "VPWR"):
                    continue
                lst = li.setdefault(net, [])
                if lst:
                    lst[0] = [min(lst[0][0], x1), max(lst[0][1], x2)]
                else:
                    lst.append([x1, x2])

        def others_li(net):
            return [iv for k, v in li.items() if k != net for iv in v]

        poly = {}  # net -> [x1, x2] of poly in the lane
        for g in self.gates:
            if g["n"] == g["p"]:
                a = poly.setdefault(g["n"], [g["x1"], g["x2"]])
                a[0], a[1] = min(a[0], g["x1"]), max(a[1], g["x2"])

        self.pin_xy = {}
        # Output nets on strips: extend their lane interval to more tracks
        # only if the strips alone give fewer than two access points.
        for net in sorted(both):
            if net not in pins or net in gate_nets:
                continue
            iv = li[net][0]
            best = None
            for cand in [iv] + [[min(iv[0], t - H), max(iv[1], t + H)] for t in tracks]:
                if not gap_ok(cand, others_li(net), LI_SP):
                    continue
                n_acc = len(access(net, [cand]))
                key = (n_acc < 2, cand[1] - cand[0])
                if best is None or key < best[0]:
                    best = (key, cand)
            if best is None or best[0][0]:
                raise GenError(f"{self.name}: pin {net} has fewer than two access points")
            li[net] = [best[1]]

        pcs = []      # (net, px, split gate or None)
        stub_ext = []
        for net in gate_nets:
            split = [g for g in self.gates if g["n"] != g["p"] and net in (g["n"], g["p"])]
            fixed = li.get(net, [])  # strips of this net already in the lane
            need_acc = net in pins
            cands = []  # (cost, islands, pcs, poly_iv, extra)
            singles = []
            for px in range(PC_EDGE + H, W - PC_EDGE - H + 1):
                pc = [px - H, px + H]
                pad = [pc[0] - PC_ENC_X, pc[1] + PC_ENC_X]
                if split:
                    g = split[0]
                    if pad[0] < g["x1"] or pad[1] > g["x2"]:
                        continue
                    piv = pad
                else:
                    piv = [min(pad[0], poly[net][0]), max(pad[1], poly[net][1])]
                if not gap_ok(piv, [v for k, v in poly.items() if k != net], POLY_SP):
                    continue
                if net in ("VGND", "VPWR"):
                    side = "n" if net == "VGND" else "p"
                    for c in self.contacts:
                        if c[side] == net:
                            iv = [min(pc[0], c["x1"]), max(pc[1], c["x2"])]
                            if gap_ok(iv, others_li(net), LI_SP):
                                cands.append((piv[1] - piv[0] + iv[1] - iv[0], [iv], [px], piv, c))
                    continue
                base = [pc[0], pc[1]]
                for f in fixed:
                    base = [min(base[0], f[0]), max(base[1], f[1])]
                ext = [None] + tracks
                for t in ext:
                    iv = base if t is None else [min(base[0], t - H), max(base[1], t + H)]
                    if not gap_ok(iv, others_li(net), LI_SP):
                        continue
                    singles.append((iv, px, piv))
            for iv, px, piv in singles:
                acc = len(access(net, [iv])) if need_acc else 2
                if acc >= 2:
                    cands.append((piv[1] - piv[0] + iv[1] - iv[0], [iv], [px], piv, None))
            if not cands and need_acc and not split and not fixed and self._allow_split:
                # Two islands on the same poly, e.g. either side of a drain strip.
                uniq = {}
                for iv, px, piv in singles:
                    k = tuple(iv)
                    if k not in uniq or px < uniq[k][0]:
                        uniq[k] = (px, piv)
                items = sorted(uniq.items())
                for i, (iv1, (p1, pv1)) in enumerate(items):
                    for iv2, (p2, pv2) in items[i + 1:]:
                        if iv1[1] + LI_SP > iv2[0]:
                            continue
                        piv = [min(pv1[0], pv2[0]), max(pv1[1], pv2[1])]
                        if not gap_ok(piv, [v for k, v in poly.items() if k != net], POLY_SP):
                            continue
                        if len(access(net, [list(iv1), list(iv2)])) >= 2:
                            cost = piv[1] - piv[0] + iv1[1] - iv1[0] + iv2[1] - iv2[0]
                            cands.append((cost, [list(iv1), list(iv2)], [p1, p2], piv, None))
            if not cands:
                raise GenError(f"{self.name}: no room in the lane for net {net}")
            cands.sort(key=lambda c: (c[0], c[2]))
            _, ivs, pxs, piv, extra = cands[0]
            li[net] = ivs
            poly[net] = piv
            for px in pxs:
                pcs.append((net, px, split[0] if split else None))
            if net in ("VGND", "VPWR"):
                stub_ext.append((extra, "n" if net == "VGND" else "p"))

        for net in pins:
            pts = access(net, li.get(net, []))
            if len(pts) < 2:
                raise GenError(f"{self.name}: pin {net} has {len(pts)} access point(s), needs 2")
            self.pin_xy[net] = pts[0]
            self.access_points = getattr(self, "access_points", {})
            self.access_points[net] = pts

        # Draw: poly in the lane, pcs, lane li1, vertical li1.
        for net, px, sg in pcs:
            self.add("polycont", px - H, L0 + LI_ENC, px + H, L1 - LI_ENC)
        for net, (x1, x2) in poly.items():
            split = [g for g in self.gates if g["n"] != g["p"] and net in (g["n"], g["p"])]
            if not split:
                self.add("poly", x1, L0, x2, L1)
            else:
                sg = split[0]
                if net == sg["n"]:  # stem from the nfet gate up through the lane
                    self.add("poly", x1, self.nd_y0 + sg["wn"], x2, L1)
                else:
                    self.add("poly", x1, L0, x2, self.pd_y1 - sg["wp"])
        for net, ivs in li.items():
            for x1, x2 in ivs:
                self.add("locali", x1, L0, x2, L1)
        for (net, x1, x2, y1, y2, c, side) in self.vstrips:
            if any(e is c and s == side for e, s in stub_ext):
                if side == "n":
                    y2 = L1
                else:
                    y1 = L0
            self.add("locali", x1, y1, x2, y2)
        for net in pins:
            # One label per separate li1 shape of the pin (islands joined only
            # through their poly), so each LEF pin rectangle carries the name.
            pts = self.access_points[net]
            seen = []
            for x, y in pts:
                shape = next(((a, b) for a, b in li.get(net, []) if a <= x <= b and y == ty), None)
                on_strip = shape is None or any(
                    n == net and x1 < shape[1] and shape[0] < x2 for (n, x1, x2, _, _, _, _) in self.vstrips)
                key = "strip" if on_strip else shape
                if key in seen:
                    continue
                seen.append(key)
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

    # ---------------------------------------------------------------- diode
    def draw_diode(self):
        """Antenna diode (kind: diode): one n+ diffusion in the p-well (Magic `ndiode`, extracted
        as sky130_fd_pr__diode_pw2nd_05v5 from the pin to VNB) filling the template's ndiff zone
        (edge margins, y0 up to diff/tap.9 below the nwell), contacted by one `ndiodec` (licon.5a/5c
        enclosures; Magic cuts its 0.17 licons) to one li1 strip, the pin. The strip spans the
        li1 tracks inside the cell and runs from li.5 below the contact up to li.3 below the VPWR
        rail's li1, so the pin holds every met1 track crossing between the rails on each track."""
        ports = self.desc["ports"]
        pins = [n for n in ports if n not in ("VGND", "VPWR", "VPB", "VNB")]
        if len(pins) != 1:
            raise GenError(f"{self.name}: a diode cell has exactly one signal pin, not {pins}")
        net = pins[0]
        W, m, H = self.width, self.margin, CON // 2
        top = u(self.tpl["wells"]["nwell"]["y0"]) - NDIFF_NW
        if top - self.nd_y0 < CON + 2 * DIFF_ENC_Y:
            raise GenError(f"{self.name}: no room for a contacted diode below the nwell")
        self.add("ndiode", m, self.nd_y0, W - m, top)
        cx1, cx2 = m + DIFF_ENC, W - m - DIFF_ENC
        cy1, cy2 = self.nd_y0 + DIFF_ENC_Y, top - DIFF_ENC_Y
        self.add("ndiodec", cx1, cy1, cx2, cy2)
        tx0, tp = self.li_x
        tracks = [t for t in range(tx0, W, tp) if m <= t - H and t + H <= W - m]
        rail_li = {r["net"]: (u(r["y"]) - u(r["li1_width"]) // 2, u(r["y"]) + u(r["li1_width"]) // 2)
                   for r in self.tpl["rails"]}
        lx1, lx2 = min([cx1] + [t - H for t in tracks]), max([cx2] + [t + H for t in tracks])
        ly1, ly2 = cy1 - LI_ENC, rail_li["VPWR"][0] - LI_SP
        if ly1 < rail_li["VGND"][1] + LI_SP:
            raise GenError(f"{self.name}: diode li1 closer than li.3 to the VGND rail")
        self.add("locali", lx1, ly1, lx2, ly2)
        pts = sorted((t, y) for t in tracks for y in self.met1_tracks()
                     if lx1 <= t - H and t + H <= lx2 and ly1 <= y - H and y + H <= ly2)
        if len(pts) < 2:
            raise GenError(f"{self.name}: pin {net} has {len(pts)} access point(s), needs 2")
        self.access_points = {net: pts}
        self.pin_xy = {net: pts[0]}
        self.labels.append(("locali", pts[0][0], pts[0][1], pts[0][0], pts[0][1], net, True))

    # ---------------------------------------------------------------- write
    def build(self):
        kind = self.desc.get("kind", "logic")
        if kind != "logic":
            self.frame(self.desc["sites"] * self.site)
            if kind == "tap":
                self.draw_tap()
            elif kind == "diode":
                self.draw_diode()
            return self
        if self.desc.get("style") == "complex":
            return self.build_complex()
        # Smallest width first, then the leftmost placement of the devices
        # for which the lane holds every net and every pin has two access
        # points.
        self.desc = dict(self.desc)
        base = self.place_columns()
        fixed = "sites" in self.desc
        last = None
        tries = [(w, split) for w in ([base] if fixed else [base + k * self.site for k in range(3)])
                 for split in (False, True)]
        for width, split in tries:
            self._allow_split = split
            need = self._need
            for shift in range(0, width - need + 1):
                self.rects, self.labels = {}, []
                self._shift = shift
                self.place_columns()
                self.frame(width)
                self.draw_devices()
                try:
                    self.route()
                    return self
                except GenError as e:
                    last = e
        raise last

    # ------------------------------------------------------------ complex
    def build_complex(self):
        """Hardened/complex cells: devices placed as described, every net
        (and two access points per signal pin) routed by layout/route.py on
        poly, li1 and, where needed, met1. Extra sites (description `extra`)
        give the router room; the first width that routes wins."""
        import route
        self.desc = dict(self.desc)
        base = self.place_columns()
        extra = self.desc.get("extra", [0, 1, 2])
        last = None
        for k in extra:
            width = base + k * self.site
            # 0.22 um puts contact centres on site edges, gate centres on li1 tracks
            for shift in self.desc.get("shifts", [0.22]):
                self.rects, self.labels = {}, []
                self._shift = u(shift)
                self.place_columns()
                self.frame(width)
                try:
                    self.draw_complex(route)
                    return self
                except (GenError, route.RouteError) as e:
                    last = e
        raise GenError(f"{self.name}: {last}")

    def draw_complex(self, route):
        nd0, pd1, H, W = self.nd_y0, self.pd_y1, self.height, self.width
        ports = self.desc["ports"]
        pins = [n for n in ports if n not in ("VGND", "VPWR", "VPB", "VNB")]
        diff = []
        for isl in self.islands:
            if isl["wn"]:
                diff.append((isl["x1"], nd0, isl["x2"], nd0 + isl["wn"]))
                self.add("ndiff", *diff[-1])
            if isl["wp"]:
                diff.append((isl["x1"], pd1 - isl["wp"], isl["x2"], pd1))
                self.add("pdiff", *diff[-1])
        bound = u(self.tpl["implants"]["boundary_y"])
        pc_ymax = bound - u(0.11)
        lo = max(nd0 + isl["wn"] for isl in self.islands) + u(0.19) + CON // 2
        R = route.Router(W, H, diff, {"pc_ymax": pc_ymax, "pc_xmin": PC_EDGE, "pc_xmax": W - PC_EDGE})
        if "window" in self.desc:
            R.window = u(self.desc["window"])
        R.step_cost.update(self.desc.get("step_cost", {}))
        R.deep_ties = bool(self.desc.get("deep_ties", False))
        R.net_cost = dict(self.desc.get("net_cost", {}))
        # cells.yaml `notch_grow: true`: diagonal same-net gaps are bridged by a box grown into
        # both shapes (route.fill_notches), not by the bare corner box that touches them at corners
        R.notch_grow = bool(self.desc.get("notch_grow", False))
        for rail in self.tpl["rails"]:
            y = u(rail["y"])
            hm, hl = u(rail["met1_width"]) // 2, u(rail["li1_width"]) // 2
            R.add(rail["net"], "met1", (0, y - hm, W, y + hm))
            R.add(rail["net"], "li1", (0, y - hl, W, y + hl))
        terms = {}  # net -> [ {layer: [rect]} ]
        for g in self.gates:
            x1, x2 = g["x1"], g["x2"]
            ntop, pbot = nd0 + g["wn"], pd1 - g["wp"]
            if g["wn"]:
                self.add("nmos", x1, nd0, x2, ntop)
            if g["wp"]:
                self.add("pmoshvt", x1, pbot, x2, pd1)
            if g["p"] == "-":
                parts = [(g["n"], (x1, nd0 - ENDCAP, x2, ntop + u(0.2)))]
            elif g["n"] == "-":
                parts = [(g["p"], (x1, pbot - u(0.2), x2, pd1 + ENDCAP))]
            elif g["n"] == g["p"]:
                parts = [(g["n"], (x1, nd0 - ENDCAP, x2, pd1 + ENDCAP))]
            else:
                # split gate: each half reaches 0.2 um past its diffusion,
                # where the router may leave it sideways (poly.4 0.075)
                parts = [(g["n"], (x1, nd0 - ENDCAP, x2, ntop + u(0.2))),
                         (g["p"], (x1, pbot - u(0.2), x2, pd1 + ENDCAP))]
            for net, r in parts:
                R.add(net, "poly", r)
                terms.setdefault(net, []).append({"poly": [r]})
        for c in self.contacts:
            ny1, ny2 = nd0 + DIFF_ENC_Y, nd0 + c["wn"] - DIFF_ENC_Y
            py1, py2 = pd1 - c["wp"] + DIFF_ENC_Y, pd1 - DIFF_ENC_Y
            for side, typ, (y1, y2) in (("n", "ndiffc", (ny1, ny2)), ("p", "pdiffc", (py1, py2))):
                net = c[side]
                if net == "-":
                    continue
                self.add(typ, c["x1"], y1, c["x2"], y2)
                if net == "VGND":
                    r = (c["x1"], 0, c["x2"], y2 + LI_ENC)
                elif net == "VPWR":
                    r = (c["x1"], y1 - LI_ENC, c["x2"], H)
                else:
                    r = (c["x1"], y1 - LI_ENC, c["x2"], y2 + LI_ENC)
                R.add(net, "li1", r)
                if net not in ("VGND", "VPWR"):
                    terms.setdefault(net, []).append({"li1": [r]})
        nets = [n for n in terms if len(terms[n]) > 1 or n in pins]
        order = self.desc.get("route_order", [])
        nets.sort(key=lambda n: (order.index(n) if n in order else len(order), -len(terms[n]), n))
        saved = {n: {l: list(v) for l, v in lays.items()} for n, lays in R.shapes.items()}
        # Net order decides what a maze router finds. Try the described order,
        # then seeded shuffles (the same every run, so the output is too).
        rng = random.Random(self.name)
        orders = [list(nets)] + [rng.sample(nets, len(nets)) for _ in range(self.desc.get("tries", 60))]
        err = None
        for order in orders:
            R.shapes = {n: {l: list(v) for l, v in lays.items()} for n, lays in saved.items()}
            R.reserved, R.vias = {}, []
            try:
                stages = self.desc.get("stages")
                if stages:
                    # Routing stages (cells.yaml `stages`: lists of nets; the rest join the
                    # last): each stage is routed with rip-up among its own nets, on top of
                    # the earlier stages' wires, which stay (a block routed, then frozen).
                    if self.desc.get("stage_order") and order is orders[0]:
                        # the described order: each stage as listed
                        staged = [[n for n in st if n in nets] for st in stages]
                    else:
                        staged = [[n for n in order if n in st] for st in stages]
                    staged[-1] += [n for n in order if not any(n in st for st in stages)]
                    frozen = set()
                    for sub in staged:
                        self.route_ripup(R, route, sub, terms, pins, saved, frozen)
                        frozen |= set(sub)
                else:
                    self.route_ripup(R, route, order, terms, pins, saved)
                break
            except route.RouteError as e:
                err = e
                if os.environ.get("GEN_DEBUG"):
                    print(f"{self.name} w={W} try: {e} (order {order})", file=sys.stderr, flush=True)
        else:
            raise err
        route.fill_notches(R)
        if self.desc.get("jog_fill"):
            self.fill_jogs(R, route)
        layer_of = {"poly": "poly", "li1": "locali", "met1": "metal1"}
        for net, lays in R.shapes.items():
            for l, rs in lays.items():
                for r in rs:
                    if net in ("VGND", "VPWR") and (r[1] < 0 or r[3] > H):
                        continue  # rails: drawn by frame()
                    self.add(layer_of[l], *r)
        for net, kind, r in R.vias:
            self.add(kind, *r)
        self.access_points = {}
        for net in pins:
            pts = self.access_of(R, route, net)
            if len(pts) < 2:
                raise GenError(f"pin {net} has {len(pts)} access point(s)")
            self.access_points[net] = pts
            x, y = pts[0]
            self.labels.append(("locali", x, y, x, y, net, True))

    @staticmethod
    def fill_jogs(R, route):
        """cells.yaml `jog_fill: true`: two li1 shapes of one net stacked with their
        sides offset by less than a wire width (e.g. two poly-contact landings on one
        gate, 0.02 um apart in x) leave a step narrower than li.1; cover both with their
        bounding box where it keeps spacing to other nets."""
        w = 2 * route.HALF["li1"]
        for net, lays in R.shapes.items():
            rs = lays.get("li1", [])
            for a, b in itertools.combinations(list(rs), 2):
                # sides compared (lo, hi) and the stacking axis (o0, o1): stacked in y, then in x
                for lo, hi, o0, o1 in ((0, 2, 1, 3), (1, 3, 0, 2)):
                    d0, d1 = abs(a[lo] - b[lo]), abs(a[hi] - b[hi])
                    gap = max(a[o0], b[o0]) - min(a[o1], b[o1])
                    if 0 < d0 + d1 and d0 < w and d1 < w and gap < route.SPACE["li1"]:
                        f = (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
                        if not any(r[0] <= f[0] and r[1] <= f[1] and f[2] <= r[2] and f[3] <= r[3] for r in rs) \
                                and R.rect_open(net, "li1", f):
                            rs.append(f)

    def route_ripup(self, R, route, order, terms, pins, saved, frozen=frozenset()):
        """Route nets in order; when one finds no path, find the routed nets
        whose wires stand on the path it would take alone, rip them up and
        queue them again (rip-up and reroute, bounded by `rips`)."""
        queue = list(order)
        rips = self.desc.get("rips", 12)
        seen = set()
        rng = random.Random(self.name + " rips")
        while queue:
            net = queue.pop(0)
            try:
                R.route(net, terms[net])
                if net in pins:
                    self.add_access(R, route, net)
                continue
            except route.RouteError as e:
                err = e
            self._rip(R, net, saved)
            blockers = self._blockers(R, route, net, terms, saved, keep=sorted(frozen)) if rips > 0 else []
            if self.desc.get("keep_pins"):
                # pins once routed (with their access points) stay; rip around them
                held = [b for b in blockers if b in pins]
                if held:
                    blockers = self._blockers(R, route, net, terms, saved, keep=sorted(frozen | set(held)))
            if blockers and self.desc.get("rip_around") and (net, tuple(blockers)) in seen:
                # the same conflict again: keep the blockers, and find the nets in the way of
                # the path the net takes around them
                around = self._blockers(R, route, net, terms, saved, keep=sorted(frozen) + blockers)
                if self.desc.get("keep_pins"):
                    around = [b for b in around if b not in pins]
                if os.environ.get("GEN_DEBUG"):
                    print(f"  {net} again: around {blockers}: {around}", file=sys.stderr, flush=True)
                if around:
                    seen.add((net, tuple(blockers)))
                    blockers = around
            if os.environ.get("GEN_DEBUG"):
                print(f"  rip for {net} ({err}): {blockers}, {rips} left", file=sys.stderr, flush=True)
            if not blockers:
                raise err
            rips -= 1
            if self.desc.get("history"):
                for l, r in self._last_path:
                    R.add_history(l, r, self.desc["history"])
            for b in blockers:
                self._rip(R, b, saved)
            group = [net] + blockers
            state = (net, tuple(blockers))
            if self.desc.get("rip_shuffle") and state in seen:
                # the same conflict again (nets taking turns to block each
                # other): route the group in another (seeded) order
                group = rng.sample(group, len(group))
            seen.add(state)
            queue = group + [n for n in queue if n not in blockers]

    @staticmethod
    def _rip(R, net, saved):
        R.shapes[net] = {l: list(v) for l, v in saved.get(net, {}).items()}
        R.vias = [v for v in R.vias if v[0] != net]
        R.reserved.pop(net, None)

    @staticmethod
    def _routed(R, net, saved):
        """The wires a net's routing added (shapes beyond its terminals)."""
        out = []
        for l, rs in R.shapes.get(net, {}).items():
            out += [(l, r) for r in rs[len(saved.get(net, {}).get(l, [])):]]
        out += [(l, r) for l, rs in R.reserved.get(net, {}).items() for r in rs]
        return out

    def _blockers(self, R, route, net, terms, saved, keep=()):
        """Nets whose routed wires come within spacing of the path `net`
        takes when only terminals (and the nets in `keep`) stand in the way."""
        kept = keep
        keep = (R.shapes, R.reserved, R.vias)
        R.shapes = {n: {l: list(v) for l, v in lays.items()} for n, lays in saved.items()}
        R.reserved, R.vias = {}, []
        for n in kept:
            R.shapes[n] = {l: list(v) for l, v in keep[0].get(n, {}).items()}
            if n in keep[1]:
                R.reserved[n] = {l: list(v) for l, v in keep[1][n].items()}
            R.vias += [v for v in keep[2] if v[0] == n]
        try:
            R.route(net, terms[net])
            path = self._routed(R, net, saved)
            cuts = [v for v in R.vias if v[0] == net]
        except route.RouteError:
            path, cuts = None, []
        finally:
            R.shapes, R.reserved, R.vias = keep
        self._last_path = path or []
        if not path:
            return []
        out = []
        for other in sorted(R.shapes):
            if other == net or other in kept:
                continue
            mine = self._routed(R, other, saved)
            hit = any(l == pl and r[0] < p[2] + route.SPACE[l] and p[0] < r[2] + route.SPACE[l]
                      and r[1] < p[3] + route.SPACE[l] and p[1] < r[3] + route.SPACE[l]
                      for l, r in mine for pl, p in path)
            if not hit:
                sp = max(route.CUT_SPACE.values())
                hit = any(v[0] == other and v[1] == c[1] and v[2][0] < c[2][2] + sp and c[2][0] < v[2][2] + sp
                          and v[2][1] < c[2][3] + sp and c[2][1] < v[2][3] + sp
                          for v in R.vias for c in cuts)
            if hit:
                out.append(other)
        return out

    def crossings(self):
        tx0, tp = self.li_x
        return [(x, y) for x in range(tx0, self.width, tp) for y in self.met1_tracks()]

    def access_of(self, R, route, net):
        H = CON // 2
        li = R.shapes.get(net, {}).get("li1", [])
        pts = []
        for x, y in self.crossings():
            sq = (x - H, y - H, x + H, y + H)
            if self.covered(sq, li) and R.mcon_ok(net, x, y):
                pts.append((x, y))
        return pts

    @staticmethod
    def covered(sq, rects):
        """True if the union of rects covers square sq (checked on the 0.005 grid
        at the corners and midpoints, enough for rectangles this small)."""
        pts = [(x, y) for x in (sq[0], (sq[0] + sq[2]) // 2, sq[2]) for y in (sq[1], (sq[1] + sq[3]) // 2, sq[3])]
        return all(any(r[0] <= x <= r[2] and r[1] <= y <= r[3] for r in rects) for x, y in pts) and \
            any(r[0] <= sq[0] and sq[2] <= r[2] and r[1] <= sq[1] and sq[3] <= r[3] for r in rects)

    def add_access(self, R, route, net):
        """Grow li1 from the net to track crossings until it has two."""
        H = CON // 2
        have = self.access_of(R, route, net)
        # distance from the pin's li1 (its poly contact landing, its strips)
        # when it has some: a crossing beside a tall gate column is not near
        mine = R.shapes.get(net, {}).get("li1") or [r for rs in R.shapes.get(net, {}).values() for r in rs]
        cands = []
        for x, y in self.crossings():
            if (x, y) in have:
                continue
            sq = (x - H, y - H, x + H, y + H)
            if not R.rect_open(net, "li1", sq) or not R.mcon_ok(net, x, y):
                continue
            # horizontal li1 walls off the middle of the cell: prefer going up or down
            d = min(2 * max(r[0] - x, x - r[2], 0) + max(r[1] - y, y - r[3], 0) for r in mine) if mine else 0
            if not R.shapes.get(net, {}).get("li1"):
                # a bare gate column: its contact goes in the pc window
                d += abs(y - self.lane_track_y())
            cands.append((d, x, y, sq))
        cands.sort()
        for d, x, y, sq in cands:
            if len(have) >= 2:
                break
            if any(abs(x - hx) < 1 and abs(y - hy) < 1 for hx, hy in have):
                continue
            snap = dict(R.shapes.get(net, {}))
            try:
                R.route(net, [{l: list(v) for l, v in R.shapes[net].items()}, {"li1": [sq]}], allow_met1=False)
            except route.RouteError:
                continue
            R.add(net, "li1", sq)
            have = self.access_of(R, route, net)
        if len(have) < 2:
            raise route.RouteError(f"net {net}: fewer than two access points")
        for x, y in have[:2]:
            R.reserve(net, "met1", R.mcon_ok(net, x, y))

    def mag_text(self):
        order = ["nwell", "pwell", "ndiff", "pdiff", "psubdiff", "nsubdiff", "ndiode", "nmos", "pmoshvt",
                 "poly", "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "ndiodec", "polycont",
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


def _build(job):
    name, desc, tpl = job
    try:
        return Cell(name, desc, tpl).build().mag_text(), None
    except (GenError, ValueError, KeyError) as e:
        return None, e


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--template", default=os.path.join(ROOT, "tech", "template.yaml"))
    ap.add_argument("--cells", default=os.path.join(HERE, "cells.yaml"))
    ap.add_argument("--out", default=None, help="output folder (default design/<LIB>)")
    ap.add_argument("--check", action="store_true",
                    help="do not write; exit 1 if a committed .mag differs from what would be written")
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1,
                    help="cells built in parallel (default: all cores)")
    ap.add_argument("names", nargs="*", help="cells (default all)")
    a = ap.parse_args()
    tpl = load(a.template)
    cells = load(a.cells)
    out = a.out or os.path.join(ROOT, "design", tpl["library"])
    os.makedirs(out, exist_ok=True)
    names = a.names or list(cells)
    for name in names:
        if name not in cells:
            print(f"gen.py: {a.cells}: no cell {name}", file=sys.stderr)
            return 2
    # Cells are independent: build them in parallel (-j), write in order.
    jobs = [(name, cells[name], tpl) for name in names]
    if a.jobs > 1 and len(jobs) > 1:
        import multiprocessing
        with multiprocessing.Pool(a.jobs) as pool:
            results = pool.map(_build, jobs, chunksize=1)
    else:
        results = [_build(j) for j in jobs]
    bad = 0
    for name, (text, err) in zip(names, results):
        if err:
            print(f"gen.py: {a.cells}: {name}: {err}", file=sys.stderr)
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
