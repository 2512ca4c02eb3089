#!/usr/bin/env python3
"""Pass marks of the block flow (make -C flow check). Exit 1 on any failure.

- detailed routing finished (6_final.gds exists) with 0 violations in the router's report
  (5_route_drc.rpt) and in the log's last "Number of violations";
- Magic drc(full) (flattened) on 6_final.gds: "errors 0";
- the kit's KLayout deck sky130A_mr.drc (feol, beol, offgrid) on 6_final.gds: 0 items;
- OpenROAD's antenna check after detailed routing (the last ANT-0002 / ANT-0001 of 5_2_route.log):
  0 net and 0 pin violations, the diodes that repair_antennas placed (RH_DIODE, CLASS CORE
  ANTENNACELL) counted from 6_final.def;
- 6_final.v holds exactly the expected instance counts (CELL=N or CELL+CELL=N arguments; sums
  where the resizer may swap drive strengths), at least one RH_TAP, every instance is an
  RH_ cell, and the final GDS holds no cell outside ARLEQ_RH_SKY130A (no kit cell).
"""
import argparse
import collections
import os
import re
import sys


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--res", required=True)
    ap.add_argument("--reports", required=True)
    ap.add_argument("--logs", required=True)
    ap.add_argument("--magic", required=True)
    ap.add_argument("--klayout", required=True)
    ap.add_argument("--gds", required=True)
    ap.add_argument("expect", nargs="*", help="CELL=N or CELL+CELL=N (sum)")
    a = ap.parse_args()
    fails = []

    def ok(cond, msg):
        print(("PASS " if cond else "FAIL ") + msg)
        if not cond:
            fails.append(msg)

    # routing
    rpt = os.path.join(a.reports, "5_route_drc.rpt")
    if os.path.exists(rpt):
        nrpt = sum(1 for line in open(rpt) if line.startswith("violation type"))
        ok(nrpt == 0, f"router DRC report {rpt}: {nrpt} violations")
    else:
        ok(False, f"router DRC report {rpt} missing")
    log = os.path.join(a.logs, "5_2_route.log")
    nlog = None
    if os.path.exists(log):
        for m in re.finditer(r"Number of violations = (\d+)", open(log).read()):
            nlog = int(m.group(1))
    ok(nlog == 0, f"router log last 'Number of violations' = {nlog}")
    ok(os.path.exists(a.gds), f"final GDS {a.gds} exists")
    nets, pins = antenna_counts(open(log).read()) if os.path.exists(log) else (None, None)
    ok(nets == 0 and pins == 0, f"antenna check after detailed routing ({log}): {nets} net, {pins} pin violations")

    # Magic
    if os.path.exists(a.magic):
        txt = open(a.magic).read()
        m = re.search(r"^errors (\d+)$", txt, re.M)
        n = int(m.group(1)) if m else None
        ok(n == 0, f"Magic drc(full) on the flattened block: {n} errors")
        if n:
            print("\n".join(l for l in txt.splitlines() if l.startswith("rule")))
    else:
        ok(False, f"Magic report {a.magic} missing")

    # KLayout
    if os.path.exists(a.klayout):
        txt = open(a.klayout).read()
        n = txt.count("<item>")
        ok(n == 0, f"KLayout sky130A_mr.drc feol beol offgrid: {n} items")
        if n:
            cats = collections.Counter(re.findall(r"<category>'?([^<']*)'?</category>", txt))
            for c, k in cats.most_common():
                print(f"  {k:6d} {c}")
    else:
        ok(False, f"KLayout report {a.klayout} missing")

    # netlist contents
    v = os.path.join(a.res, "6_final.v")
    counts = collections.Counter()
    if os.path.exists(v):
        for m in re.finditer(r"^\s*([A-Za-z_][\w$]*)\s+(\\\S+|\w+)\s*\(", open(v).read(), re.M):
            if m.group(1) not in ("module", "input", "output", "wire", "inout", "assign"):
                counts[m.group(1)] += 1
    ok(bool(counts), f"final netlist {v}: {sum(counts.values())} instances")
    for e in a.expect:
        cells, n = e.split("=")
        got = sum(counts[c] for c in cells.split("+"))
        ok(got == int(n), f"{cells}: {got} instances (expected {n})")
    # physical-only cells (taps, fill) are not in the Verilog netlist: count them in 6_final.def
    phys = collections.Counter()
    d = os.path.join(a.res, "6_final.def")
    if os.path.exists(d):
        comps = open(d).read().split("COMPONENTS", 2)[1]
        phys.update(m.group(1) for m in re.finditer(r"^\s*- \S+ (RH_TAP|RH_FILL\d|RH_DECAP|RH_DIODE)\b", comps, re.M))
    ok(phys["RH_TAP"] > 0, f"RH_TAP well ties in 6_final.def: {phys['RH_TAP']}")
    print("physical-only cells: " + ", ".join(f"{c} {n}" for c, n in sorted(phys.items())))
    foreign = sorted(c for c in counts if not c.startswith("RH_"))
    ok(not foreign, f"no non-library cell in the netlist {foreign if foreign else ''}".rstrip())
    print("netlist cells: " + ", ".join(f"{c} {n}" for c, n in sorted(counts.items())))

    # GDS contents: no kit cell
    if os.path.exists(a.gds):
        names = gds_cell_names(a.gds)
        kit = sorted(n for n in names if n.startswith("sky130_fd_sc"))
        ok(not kit, f"final GDS: {len(names)} cells, none from the kit {kit if kit else ''}".rstrip())

    print("RESULT: " + ("PASS" if not fails else f"FAIL ({len(fails)})"))
    return 1 if fails else 0


def antenna_counts(text):
    """(net, pin) violations of the last antenna check in a log (OpenROAD ANT-0002 / ANT-0001),
    None where the log holds no such line."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations", text)
    return (int(nets[-1]) if nets else None, int(pins[-1]) if pins else None)


def gds_cell_names(path):
    """Structure names (STRNAME records) of a GDSII file."""
    import struct
    names = []
    with open(path, "rb") as f:
        data = f.read()
    i = 0
    while i + 4 <= len(data):
        ln, rt = struct.unpack(">HH", data[i:i + 4])
        if ln < 4:
            break
        if rt == 0x0606:  # STRNAME
            names.append(data[i + 4:i + ln].rstrip(b"\0").decode())
        i += ln
    return names


if __name__ == "__main__":
    sys.exit(main())
