#!/usr/bin/env python3
"""Split body pins out of supply pins in a Magic-written LEF.

Magic's `lef write` makes one PIN per electrical net. In RH_TAP the n-tap
shorts VPB to VPWR and the p-tap VNB to VGND, so Magic writes one pin
holding the rail, the straps and the well (named after the lowest port
index). A flow that connects supplies by pin name needs them apart, as the
layout's ports are: VPWR/VGND on li1/met1 (USE POWER/GROUND, SHAPE
ABUTMENT) and VPB/VNB on nwell/pwell.

Antenna cells (CLASS CORE ANTENNACELL, RH_DIODE): Magic writes the pin's
ANTENNADIFFAREA from the tech's `tiedown alldiffnonfet` types on the pin's net,
which is the n+ diffusion area of the diode (`ndiode`, 0.69 x 0.825 um =
0.569250 um^2 in RH_DIODE). It also writes ANTENNAGATEAREA of the same figure:
it counts as gate every device-identifier type of a MOSFET-like device, and
sky130A.tech declares the diode as `device msubcircuit ... *ndiode`. A diode
has no gate (the kit's diode cells carry ANTENNADIFFAREA only), so the
ANTENNAGATEAREA lines of an ANTENNACELL macro are dropped.

Usage: lef_body_pins.py IN.lef OUT.lef  (rewrites only pins that mix a well
layer with routing layers and the ANTENNAGATEAREA lines of antenna cells;
every other line is copied unchanged).
"""
import os
import re
import sys

WELL = {"nwell": ("VPWR", "POWER", "VPB"), "pwell": ("VGND", "GROUND", "VNB")}


def split_pin(lines):
    """lines: one PIN ... END block. Returns the block(s) to write."""
    layers = {}  # layer -> list of geometry lines
    order = []
    cur = None
    header = []
    for ln in lines[1:]:
        m = re.match(r"\s*LAYER (\S+) ;", ln)
        if m:
            cur = m.group(1)
            if cur not in layers:
                layers[cur] = []
                order.append(cur)
            continue
        if cur is not None and re.match(r"\s*RECT ", ln):
            layers[cur].append(ln)
            continue
        if cur is None and not re.match(r"\s*PORT", ln):
            header.append(ln)
    wells = [l for l in order if l in WELL]
    if len(wells) != 1 or len(order) == 1:
        return lines
    supply, use, body = WELL[wells[0]]

    def block(name, use_, shape, lays):
        out = [f"  PIN {name}\n", "    DIRECTION INOUT ;\n", f"    USE {use_} ;\n"]
        if shape:
            out.append("    SHAPE ABUTMENT ;\n")
        out.append("    PORT\n")
        for l in lays:
            out.append(f"      LAYER {l} ;\n")
            out += layers[l]
        out += ["    END\n", f"  END {name}\n"]
        return out

    routing = [l for l in order if l not in WELL]
    return block(supply, use, True, routing), block(body, use, False, wells)


def main():
    src, dst = sys.argv[1:3]
    text = open(src).readlines()
    out, i = [], 0
    antenna_cell = False
    while i < len(text):
        if re.match(r"MACRO ", text[i]):
            antenna_cell = False
        elif re.match(r"\s*CLASS .*\bANTENNACELL\b", text[i]):
            antenna_cell = True
        m = re.match(r"  PIN (\S+)", text[i])
        if not m:
            out.append(text[i])
            i += 1
            continue
        j = i
        while not re.match(rf"  END {re.escape(m.group(1))}\s*$", text[j]):
            j += 1
        block = text[i:j + 1]
        if antenna_cell:
            block = [ln for ln in block if not re.match(r"\s*ANTENNAGATEAREA ", ln)]
        res = split_pin(block)
        if isinstance(res, tuple):
            for b in res:
                out += b
        else:
            out += res
        i = j + 1
    text = "".join(out)
    with open(dst + ".tmp", "w") as f:
        f.write(text)
    os.replace(dst + ".tmp", dst)


if __name__ == "__main__":
    main()
