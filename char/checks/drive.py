#!/usr/bin/env python3
"""Drive check: a cell that states `drive: <reference cell>` in char/cells.yaml (RH_NAND2_X1:
RH_INV_X1, ...) drives its load as strongly as that reference, on both edges, at every corner.

Drive figure: the slope of a table over load, at input slew 50 ps (the kit reference point),
between the 5 fF point and the class's second-largest load (x1: 70 fF, x2: 110 fF) -- the
output resistance in ns/pF, free of the cell's intrinsic delay. Compared for cell_rise,
cell_fall, rise_transition and fall_transition of every arc (every input, every `when`
state) with the reference's table of the same kind. Both cells must use the same load class.

Pass: every ratio cell/reference within 1 +- the corner's tolerance, stated in cells.yaml
(`drive_tolerance`): 10 % at tt, the condition the drive is stated at, 20 % at ss and ff, where a
series stack and a narrow device part from a single wide one (measured here: at ss_100C_1v60 the
NAND2 stacks and pfets 8-11 % weaker than the inverters, at ff_n40C_1v95 up to 16 % stronger).
Two-sided: a weaker cell is not as strong as its name says; a much stronger one belongs to another
drive class (and loads its inputs more).

Usage: checks/drive.py CELLS_YAML LIBDIR     (every corner's lib in LIBDIR)
"""
import collections
import os
import sys

import yaml

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from arleqchar import liberty  # noqa: E402

SLEW = 0.05
LOAD_LO = 0.005
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# one compared table: slopes in ns/pF, ratio = slope / ref_slope, ok = within the tolerance
Row = collections.namedtuple("Row", "cell ref pin related when kind slope ref_slope ratio ok")


def slopes(cell_group):
    """{(pin, related, when, kind): slope ns/pF} of every timing table of a cell."""
    out = {}
    for pin in cell_group.find("pin"):
        for t in pin.find("timing"):
            for k in KINDS:
                g = t.find(k)
                if not g:
                    continue
                tab = liberty.read_table(g[0])
                loads = tab[1]
                hi = loads[-2]
                d = liberty.interp(tab, SLEW, hi) - liberty.interp(tab, SLEW, LOAD_LO)
                out[(pin.args[0], t.get("related_pin"), t.get("when"), k)] = d / (hi - LOAD_LO)
    return out


def check(lib, pairs, tol):
    """A Row per table of every (cell, ref) of pairs; a cell or reference missing from the lib
    is an error."""
    cells = {c.args[0].strip('"'): c for c in lib.find("cell")}
    rows = []
    for cell, ref in pairs:
        for name in (cell, ref):
            if name not in cells:
                raise SystemExit(f"drive: {name} not in the Liberty file")
        rs = slopes(cells[ref])
        ref_by_kind = {}
        for (pin, rel, when, k), s in rs.items():
            ref_by_kind.setdefault(k, []).append(s)
        got = slopes(cells[cell])
        if not got:
            raise SystemExit(f"drive: {cell} has no timing tables")
        for (pin, rel, when, k), s in sorted(got.items(), key=lambda x: [str(v) for v in x[0]]):
            if k not in ref_by_kind:
                raise SystemExit(f"drive: reference {ref} has no {k} table")
            r = max(ref_by_kind[k])   # a single-arc inverter: one value
            ratio = s / r
            rows.append(Row(cell, ref, pin, rel, when, k, s, r, ratio, abs(ratio - 1) <= tol))
    return rows


def pairs_of(cfg):
    return [(c, spec["drive"]) for c, spec in cfg["cells"].items() if "drive" in spec]


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__.split("Usage: ")[1])
    cfg = yaml.safe_load(open(argv[0]))
    pairs = pairs_of(cfg)
    if not pairs:
        raise SystemExit(f"drive: no cell of {argv[0]} states a `drive` reference")
    tols = cfg.get("drive_tolerance") or {}
    bad = 0
    for corner in cfg["corners"]:
        if corner not in tols:
            raise SystemExit(f"drive: {argv[0]}: no drive_tolerance for {corner}")
        tol = tols[corner]
        path = os.path.join(argv[1], f"{cfg['library']}__{corner}.lib")
        lib = liberty.parse(open(path).read())
        rows = check(lib, pairs, tol)
        worst = {}
        for row in rows:
            if row.cell not in worst or abs(row.ratio - 1) > abs(worst[row.cell].ratio - 1):
                worst[row.cell] = row
            if not row.ok:
                bad += 1
                print(f"drive: FAIL {corner} {row.cell} {row.related}->{row.pin} {row.when or ''} {row.kind}: "
                      f"{row.slope:.3f} ns/pF vs {row.ref} {row.ref_slope:.3f} ({row.ratio:.3f}x, limit 1 +- {tol})")
        for cell, row in worst.items():
            print(f"drive: {corner} {cell} vs {row.ref}: worst {row.kind} {row.related}->{row.pin} {row.ratio:.3f}x "
                  f"(limit 1 +- {tol}, {len([r for r in rows if r.cell == cell])} tables)")
    if bad:
        raise SystemExit(f"drive: {bad} table(s) outside their corner's tolerance of their reference's drive")
    print(f"drive: {len(pairs)} cells as strong as their reference at every corner ({tols})")


if __name__ == "__main__":
    main(sys.argv[1:])
