"""Intra-cell maze router for the complex (hardened) cells of layout/gen.py.

Three routing layers on one grid: poly (gate nets only, outside diffusion),
li1 and met1, joined by poly contacts (pc: poly<->li1) and mcon (li1<->met1).
Every wire is a square footprint swept along grid nodes; a node is open for
net N on a layer when the footprint keeps the layer's spacing to every shape
of every other net (inflated rectangles, so corners are kept conservatively,
as KLayout's euclidian checks want). Vias carry their landing pads, checked
the same way. Nets are routed one at a time (A* from the net's tree to the
nearest unconnected terminal, repeated), in an order retried on failure.

Costs (per grid step of 0.02 um): li1 1, poly 2 (resistive), met1 4 (met1
belongs to the block router: use it only where li1 and poly cannot go);
a pc 30 (a second contact on a net costs its neighbours a landing), an mcon 12. Rule values (um) are the SKY130 periphery rules.

All coordinates are Magic internal units (0.005 um).
"""
import heapq
import itertools

SX, SY, OY = 4, 2, 1          # node (i, j) at (4i, 2j + 1): x pitch 0.02 um (gen.py puts every contact
                              # and gate centre on it), y pitch 0.01 um on odd units (every met1 track:
                              # 0.185 + 0.37k um = 37 + 74k units)
LAYERS = ("poly", "li1", "met1")
HALF = {"poly": 15, "li1": 17, "met1": 14}      # half widths: 0.15, 0.17, 0.14 um wires
SPACE = {"poly": 42, "li1": 34, "met1": 28}     # poly.2 0.21, li.3 0.17, met1.2 0.14
STEP_COST = {"poly": 2, "li1": 1, "met1": 4}  # per 0.01 um (an x step counts twice)
PC_COST, MCON_COST = 60, 24
POLY_DIFF = 15                # poly.4: 0.075 from diffusion (field poly)
PC_DIFF = 38                  # licon.14: poly contact 0.19 from diffusion
PC_HALF = 17                  # licon 0.17
PC_POLY = (27, 33)            # poly landing half sizes: 0.05 / 0.08 enclosure (licon.8, 8a)
PC_LI = (17, 33)              # li1 landing: 0.08 enclosure in one direction (li.5)
MCON_M1 = (29, 23)            # met1 landing: 0.06 / 0.03 enclosure (met1.5 / met1.4)
CUT_SPACE = {"polycont": 34, "viali": 38}   # licon.2 0.17, ct.2 0.19: between any two cuts
# Keep-out from the cell's left/right edge: half of each spacing rule, so two
# abutted cells keep the whole rule between them.
EDGE = {"poly": 21, "li1": 17, "met1": 14}


class RouteError(Exception):
    pass


def inflate(r, d):
    return (r[0] - d, r[1] - d, r[2] + d, r[3] + d)


class Grid:
    """Node (i, j) sits at (SX*i, SY*j + OY)."""

    def __init__(self, width, height):
        self.nx = width // SX + 1
        self.ny = (height - OY) // SY + 1

    @staticmethod
    def _span(lo, hi, n, step, off):
        """Indices k with lo < k*step + off < hi (open: equality keeps the exact rule)."""
        a = (lo - off) // step + 1
        b = -((off - hi) // step) - 1
        return max(a, 0), min(b, n - 1)

    def span(self, lo, hi, n):
        if n == self.nx:
            return self._span(lo, hi, n, SX, 0)
        return self._span(lo, hi, n, SY, OY)

    def spanx(self, lo, hi):
        return self._span(lo, hi, self.nx, SX, 0)

    def spany(self, lo, hi):
        return self._span(lo, hi, self.ny, SY, OY)

    def mark(self, mask, r):
        i0, i1 = self.spanx(r[0], r[2])
        j0, j1 = self.spany(r[1], r[3])
        if i0 > i1:
            return
        for j in range(j0, j1 + 1):
            row = mask[j]
            row[i0:i1 + 1] = b"\x01" * (i1 - i0 + 1)

    def new(self, fill=0):
        return [bytearray([fill]) * self.nx for _ in range(self.ny)]


class XIndex:
    """Rectangles binned by x (a speed-up only: queries answer exactly what a
    scan of the whole list answers)."""
    B = 64

    def __init__(self, rects):
        self.bins = {}
        for r in rects:
            for b in range(r[0] // self.B, r[2] // self.B + 1):
                self.bins.setdefault(b, []).append(r)

    def near(self, x1, x2):
        """Candidates that may reach the open x interval (x1, x2)."""
        for b in range(x1 // self.B, x2 // self.B + 1):
            yield from self.bins.get(b, ())


class Router:
    def __init__(self, width, height, diff, limits):
        """diff: diffusion rects (poly may only cross them as fixed gates).
        limits: dict with pc_ymax (top of a pc), pc_xmin / pc_xmax (pc edges),
        m1_keepout rects (the rails, kept by met1.2 like any other net)."""
        self.W, self.H = width, height
        self.g = Grid(width, height)
        self.diff = diff
        self.limits = limits
        self.shapes = {}   # net -> layer -> [rect]
        self.reserved = {}  # net -> layer -> [rect]: kept clear for the net, not drawn
        self.vias = []     # (net, kind, x, y, orient)
        self.fixed_nets = set()
        self.cuts = {}     # kind -> [rect]: cuts drawn outside the router (rail mcons, diff contacts)
        self._oth = None   # (net, {layer: XIndex}) while route(net) runs: other nets do not move
        self._cutidx = None  # (len(vias), {kind: XIndex}) while route() runs: vias only grow
        self._diffidx = XIndex(diff)
        # Search window (internal units) beyond the x extent of a net's
        # terminals, or None (the whole cell). A cell opts in (cells.yaml
        # `window`): a net then stays near its terminals, and a search that
        # finds no path ends at the window instead of flooding the cell.
        self.window = None
        self.step_cost = dict(STEP_COST)  # per-cell override (cells.yaml `step_cost`)
        self.net_cost = {}  # net -> {layer: step cost} (cells.yaml `net_cost`, e.g. long nets on met1)
        # Ties of A* (equal f) broken towards the deeper node (cells.yaml
        # `deep_ties: true`) instead of first-in: far fewer nodes expanded on
        # the fine grid's cost plateaus; another (equally cheap) path may win.
        self.deep_ties = False
        # Congestion history (cells.yaml `history`): per layer, an extra cost
        # per node, raised by gen.py where a rip-up found nets in each
        # other's way, so later searches try other ways round (PathFinder).
        self.hist = None

    # ------------------------------------------------------------ shapes
    def add(self, net, layer, r):
        self.shapes.setdefault(net, {}).setdefault(layer, []).append(r)

    def reserve(self, net, layer, r):
        """Keep r clear of other nets (e.g. the met1 landing of a pin's access
        point) without drawing it."""
        self.reserved.setdefault(net, {}).setdefault(layer, []).append(r)

    def others(self, net, layer):
        for src in (self.shapes, self.reserved):
            for n, lays in src.items():
                if n != net:
                    yield from lays.get(layer, [])

    def open_mask(self, net, layer, half):
        """1 where a footprint of half-width `half` centred on the node keeps
        spacing to all other nets on `layer`."""
        g = self.g
        m = g.new(1)
        d = half + SPACE[layer]
        for r in self.others(net, layer):
            rr = inflate(r, d)
            i0, i1 = g.spanx(rr[0], rr[2])
            j0, j1 = g.spany(rr[1], rr[3])
            if i0 > i1:
                continue
            z = b"\x00" * (i1 - i0 + 1)
            for j in range(j0, j1 + 1):
                m[j][i0:i1 + 1] = z
        # keep the footprint inside the cell's routing area
        for j in range(g.ny):
            y = j * SY + OY
            if y - half < 0 or y + half > self.H:
                m[j] = bytearray(g.nx)
        e = EDGE[layer]
        bad = [i for i in range(g.nx) if i * SX - half < e or i * SX + half > self.W - e]
        for row in m:
            for i in bad:
                row[i] = 0
        return m

    def rect_open(self, net, layer, r):
        sp = SPACE[layer]
        if self._oth is not None and self._oth[0] == net:
            cand = self._oth[1][layer].near(r[0] - sp - 1, r[2] + sp + 1)
        else:
            cand = self.others(net, layer)
        for o in cand:
            if (r[0] < o[2] + SPACE[layer] and o[0] < r[2] + SPACE[layer]
                    and r[1] < o[3] + SPACE[layer] and o[1] < r[3] + SPACE[layer]):
                return False
        return True

    # ------------------------------------------------------------ one net
    def masks(self, net):
        g = self.g
        mk = {l: self.open_mask(net, l, HALF[l]) for l in LAYERS}
        # poly: not over (or within poly.4 of) diffusion, except own gates
        own_poly = self.shapes.get(net, {}).get("poly", [])
        for r in self.diff:
            rr = inflate(r, HALF["poly"] + POLY_DIFF)
            i0, i1 = g.spanx(rr[0], rr[2])
            j0, j1 = g.spany(rr[1], rr[3])
            if i0 > i1:
                continue
            h = HALF["poly"]
            for j in range(j0, j1 + 1):
                y = j * SY + OY
                row = mk["poly"][j]
                keep = row[i0:i1 + 1]
                seg = bytearray(i1 - i0 + 1)
                # inside the net's own gate poly only where the footprint
                # stays within its width (leaving sideways keeps poly.4)
                for p in own_poly:
                    if p[1] <= y <= p[3]:
                        for i in range(max(i0, -((-p[0] - h) // SX)), min(i1, (p[2] - h) // SX) + 1):
                            seg[i - i0] = keep[i - i0]
                row[i0:i1 + 1] = seg
        return mk

    def cut_free(self, kind, x, y):
        """licon.2 / ct.2: a new cut keeps its spacing to every cut of its
        kind, of any net (those placed so far and those drawn outside)."""
        sp = CUT_SPACE[kind]
        if self._cutidx is not None:
            if self._cutidx[0] != len(self.vias):
                self._cutidx = (len(self.vias), {
                    k: XIndex([r for _, kk, r in self.vias if kk == k] + self.cuts.get(k, []))
                    for k in CUT_SPACE})
            rs = self._cutidx[1][kind].near(x - PC_HALF - sp - 1, x + PC_HALF + sp + 1)
        else:
            rs = [r for _, k, r in self.vias if k == kind] + self.cuts.get(kind, [])
        return not any(r[0] - sp < x + PC_HALF and x - PC_HALF < r[2] + sp
                       and r[1] - sp < y + PC_HALF and y - PC_HALF < r[3] + sp for r in rs)

    def pc_ok(self, net, x, y, orient):
        L = self.limits
        if not self.cut_free("polycont", x, y):
            return None
        if y + PC_HALF > L["pc_ymax"] or x - PC_HALF < L["pc_xmin"] or x + PC_HALF > L["pc_xmax"]:
            return None
        pc = (x - PC_HALF, y - PC_HALF, x + PC_HALF, y + PC_HALF)
        for r in self._diffidx.near(pc[0] - PC_DIFF - 1, pc[2] + PC_DIFF + 1):
            if (pc[0] < r[2] + PC_DIFF and r[0] < pc[2] + PC_DIFF
                    and pc[1] < r[3] + PC_DIFF and r[1] < pc[3] + PC_DIFF):
                return None
        px, py = PC_POLY if orient == 0 else PC_POLY[::-1]
        lx, ly = PC_LI if orient == 0 else PC_LI[::-1]
        poly = (x - px, y - py, x + px, y + py)
        li = (x - lx, y - ly, x + lx, y + ly)
        for r in self._diffidx.near(poly[0] - POLY_DIFF - 1, poly[2] + POLY_DIFF + 1):
            if (poly[0] < r[2] + POLY_DIFF and r[0] < poly[2] + POLY_DIFF
                    and poly[1] < r[3] + POLY_DIFF and r[1] < poly[3] + POLY_DIFF):
                return None
        if not self.rect_open(net, "poly", poly) or not self.rect_open(net, "li1", li):
            return None
        return poly, li, pc

    def mcon_ok(self, net, x, y):
        if not self.cut_free("viali", x, y):
            return None
        e = EDGE["met1"]
        for mx, my in (MCON_M1, MCON_M1[::-1]):
            m1 = (x - mx, y - my, x + mx, y + my)
            if m1[1] < 0 or m1[3] > self.H or m1[0] < e or m1[2] > self.W - e:
                continue
            if self.rect_open(net, "met1", m1):
                return m1
        return None

    def node_in(self, layer, rects, mask):
        """Nodes where a wire footprint joins one of rects without a neck: the
        overlap spans the narrower of the two in each direction (to within one
        grid unit, for access squares on odd track coordinates)."""
        g = self.g
        hw = HALF[layer]
        out = set()
        for r in rects:
            i0, i1 = g.spanx(r[0] - hw, r[2] + hw)
            j0, j1 = g.spany(r[1] - hw, r[3] + hw)
            need_w = min(r[2] - r[0], 2 * hw) - 1
            need_h = min(r[3] - r[1], 2 * hw) - 1
            for j in range(j0, j1 + 1):
                y = j * SY + OY
                oh = min(r[3], y + hw) - max(r[1], y - hw)
                if oh < need_h:
                    continue
                row = mask[j]
                for i in range(i0, i1 + 1):
                    if row[i]:
                        x = i * SX
                        if min(r[2], x + hw) - max(r[0], x - hw) >= need_w:
                            out.add((layer, i, j))
        return out

    def route(self, net, terminals, allow_met1=True):
        """terminals: list of {layer: [rect]} groups that must end up joined
        (they may already be net shapes). Adds wires and vias to the net."""
        if len(terminals) < 2:
            return
        self._oth = (net, {l: XIndex(list(self.others(net, l))) for l in LAYERS})
        self._cutidx = (-1, None)
        try:
            self._route(net, terminals, allow_met1)
        finally:
            self._oth = None
            self._cutidx = None

    def _route(self, net, terminals, allow_met1):
        mk = self.masks(net)
        if not allow_met1:
            mk["met1"] = self.g.new(0)
        if self.window is not None:
            xs = [v for t in terminals for rs in t.values() for r in rs for v in (r[0], r[2])]
            i0, i1 = self.g.spanx(min(xs) - self.window, max(xs) + self.window)
            for m in mk.values():
                for row in m:
                    row[:max(i0, 0)] = bytes(max(i0, 0))
                    row[i1 + 1:] = bytes(max(len(row) - i1 - 1, 0))
        groups = []
        for t in terminals:
            nodes = set()
            for layer, rects in t.items():
                nodes |= self.node_in(layer, rects, mk[layer])
            if not nodes:
                raise RouteError(f"net {net}: a terminal has no open grid node")
            groups.append(nodes)
        tree = set(groups[0])
        left = [set(gp) for gp in groups[1:]]
        vias_cache = {}
        retries = 0
        forbidden = set()
        while left:
            targets = set().union(*left)
            tx = [n for n in targets]
            # A*: heuristic = Manhattan distance to the nearest target box
            ti = [n[1] for n in tx]
            tj = [n[2] for n in tx]
            bi0, bi1, bj0, bj1 = min(ti), max(ti), min(tj), max(tj)

            hit = self._astar(net, tree, targets, (bi0, bi1, bj0, bj1), mk, vias_cache, prev := {})
            if hit is None:
                raise RouteError(f"net {net}: no path to a terminal")
            path = [hit]
            while path[-1] in prev and path[-1] not in tree:
                path.append(prev[path[-1]])
            path.reverse()
            bad = self.path_cut_conflict(path)
            if bad is not None:
                # two vias of this path too close (the search checks each via
                # against committed cuts only): forbid the later one, search again
                vias_cache[bad] = None
                forbidden.add(bad)
                retries += 1
                if retries > 60:
                    raise RouteError(f"net {net}: cuts of one path too close")
                continue
            nv = len(self.vias)
            self.commit_path(net, path, vias_cache)
            # Cached via checks predate this path's cuts: a new cut changes
            # only cut_free() of its own kind, within cut spacing, and only
            # from open to blocked; drop the open entries it may block.
            new = [(("pc" if k == "polycont" else "mc"), (r[0] + r[2]) // 2, (r[1] + r[3]) // 2)
                   for _, k, r in self.vias[nv:]]
            reach = {"pc": CUT_SPACE["polycont"] + 2 * PC_HALF, "mc": CUT_SPACE["viali"] + 2 * PC_HALF}
            for key in [k for k, v in vias_cache.items() if v is not None]:
                x, y = key[1] * SX, key[2] * SY + OY
                if any(kk == key[0] and abs(cx - x) < reach[kk] + 1 and abs(cy - y) < reach[kk] + 1
                       for kk, cx, cy in new):
                    del vias_cache[key]
            tree |= set(path)
            for gp in left:
                if hit in gp:
                    tree |= gp
            left = [gp for gp in left if hit not in gp]
            # the mask of this net does not change: other nets' shapes did not move

    def _astar(self, net, tree, targets, box, mk, cache, prev):
        """A* from the tree to the nearest target (nodes (layer, i, j)); fills
        prev (node -> predecessor) and returns the target reached, or None.
        Nodes are searched as flat integers; pushes happen in the order of the
        plain formulation (four steps, then the vias), so ties break alike."""
        nx, ny = self.g.nx, self.g.ny
        plane = nx * ny
        lid = {l: k for k, l in enumerate(LAYERS)}
        flat = [bytearray().join(mk[l]) for l in LAYERS]
        bi0, bi1, bj0, bj1 = box
        tset = {lid[t[0]] * plane + t[2] * nx + t[1] for t in targets}
        INF = 1 << 60
        best = {}
        pv = {}
        pq = []
        cnt = 0
        push = heapq.heappush
        pop = heapq.heappop
        pc_rows = self.limits.get("pc_rows")
        L_POLY, L_LI, L_M1 = lid["poly"], lid["li1"], lid["met1"]
        cost = dict(self.step_cost, **self.net_cost.get(net, {}))
        sc_of = [cost[l] for l in LAYERS]
        deep = self.deep_ties
        hist = self.hist

        def h(i, j):
            di = 0 if bi0 <= i <= bi1 else min(abs(i - bi0), abs(i - bi1))
            dj = 0 if bj0 <= j <= bj1 else min(abs(j - bj0), abs(j - bj1))
            return 2 * di + dj

        for n in sorted(tree):  # sorted: set order follows str hashing (PYTHONHASHSEED)
            v = lid[n[0]] * plane + n[2] * nx + n[1]
            best[v] = 0
            push(pq, (h(n[1], n[2]), 0, cnt, 0, v))
            cnt += 1
        hit = None
        while pq:
            f, _, _, c, v = pop(pq)
            if c > best.get(v, INF):
                continue
            if v in tset:
                hit = v
                break
            L, r = divmod(v, plane)
            j, i = divmod(r, nx)
            sc = sc_of[L]
            m = flat[L]
            base = L * plane
            for a, b, k in ((i + 1, j, 2), (i - 1, j, 2), (i, j + 1, 1), (i, j - 1, 1)):
                if 0 <= a < nx and 0 <= b < ny and m[b * nx + a]:
                    w = base + b * nx + a
                    nc = c + sc * k
                    if hist is not None:
                        nc += hist[L][b * nx + a]
                    if nc < best.get(w, INF):
                        best[w] = nc
                        pv[w] = v
                        push(pq, (nc + h(a, b), -nc if deep else 0, cnt, nc, w))
                        cnt += 1
            # vias (the order of via_moves: poly contact, then mcon)
            moves = []
            if L != L_M1:
                o = L_LI if L == L_POLY else L_POLY
                if flat[o][r]:
                    key = ("pc", i, j)
                    if key not in cache:
                        cache[key] = next((q for q in (0, 1) if self.pc_ok(net, i * SX, j * SY + OY, q)), None)
                    if cache[key] is not None:
                        y = j * SY + OY
                        lo, hi = pc_rows if pc_rows else (y, y)
                        moves.append((o, PC_COST + 4 * min(abs(y - lo), abs(hi - y))))
            if L != L_POLY:
                o = L_M1 if L == L_LI else L_LI
                if flat[o][r]:
                    key = ("mc", i, j)
                    if key not in cache:
                        cache[key] = self.mcon_ok(net, i * SX, j * SY + OY)
                    if cache[key] is not None:
                        moves.append((o, MCON_COST))
            for o, cost in moves:
                w = o * plane + r
                nc = c + cost
                if hist is not None:
                    nc += hist[o][r]
                if nc < best.get(w, INF):
                    best[w] = nc
                    pv[w] = v
                    push(pq, (nc + h(i, j), -nc if deep else 0, cnt, nc, w))
                    cnt += 1
        if hit is None:
            return None

        def node(v):
            L, r = divmod(v, plane)
            j, i = divmod(r, nx)
            return (LAYERS[L], i, j)
        # predecessors along the found path only (the caller walks prev)
        w = hit
        while w in pv:
            prev[node(w)] = node(pv[w])
            w = pv[w]
        return node(hit)

    def add_history(self, layer, r, inc):
        """Raise the history cost of the nodes inside rect r on layer."""
        if self.hist is None:
            n = self.g.nx * self.g.ny
            self.hist = [[0] * n for _ in LAYERS]
        h = self.hist[LAYERS.index(layer)]
        i0, i1 = self.g.spanx(r[0], r[2])
        j0, j1 = self.g.spany(r[1], r[3])
        nx = self.g.nx
        for j in range(j0, j1 + 1):
            for k in range(j * nx + i0, j * nx + i1 + 1):
                h[k] += inc

    def via_moves(self, net, layer, i, j, mk, cache):
        x, y = i * SX, j * SY + OY
        out = []
        if layer in ("poly", "li1"):
            other = "li1" if layer == "poly" else "poly"
            if mk[other][j][i]:
                key = ("pc", i, j)
                if key not in cache:
                    cache[key] = next((o for o in (0, 1) if self.pc_ok(net, x, y, o)), None)
                if cache[key] is not None:
                    # Poly contacts gather in two rows, at the bottom and the
                    # top of their window, so neighbouring gates' landings
                    # (0.16 apart side by side) can sit one above the other.
                    lo, hi = self.limits.get("pc_rows", (y, y))
                    out.append((other, PC_COST + 4 * min(abs(y - lo), abs(hi - y))))
        if layer in ("li1", "met1"):
            other = "met1" if layer == "li1" else "li1"
            if mk[other][j][i]:
                key = ("mc", i, j)
                if key not in cache:
                    cache[key] = self.mcon_ok(net, x, y)
                if cache[key] is not None:
                    out.append((other, MCON_COST))
        return out

    def path_cut_conflict(self, path):
        """Cache key of the first via of `path` that comes within cut spacing
        of an earlier via of the same path, or None."""
        seen = []
        for a, b in zip(path, path[1:]):
            if a[0] == b[0]:
                continue
            kinds = {a[0], b[0]}
            kind = "polycont" if kinds == {"poly", "li1"} else "viali"
            x, y = b[1] * SX, b[2] * SY + OY
            sp = CUT_SPACE[kind] + 2 * PC_HALF
            for k, px, py in seen:
                if k == kind and abs(px - x) < sp and abs(py - y) < sp:
                    return ("pc" if kind == "polycont" else "mc", b[1], b[2])
            seen.append((kind, x, y))
        return None

    def commit_path(self, net, path, cache):
        # wires: runs of one layer, straight pieces
        run = [path[0]]
        for n in path[1:] + [None]:
            if n is not None and n[0] == run[-1][0] and (n[1] == run[-1][1] or n[2] == run[-1][2]):
                if len(run) < 2:
                    run.append(n)
                    continue
                horizontal = run[1][2] == run[0][2]
                if (horizontal and n[2] == run[0][2]) or (not horizontal and n[1] == run[0][1]):
                    run.append(n)
                    continue
            layer = run[0][0]
            hw = HALF[layer]
            xs = [p[1] * SX for p in run]
            ys = [p[2] * SY + OY for p in run]
            if len(run) > 1 or True:
                self.add(net, layer, (min(xs) - hw, min(ys) - hw, max(xs) + hw, max(ys) + hw))
            if n is not None:
                if n[0] != layer:
                    x, y = n[1] * SX, n[2] * SY + OY
                    kinds = {layer, n[0]}
                    kind = "polycont" if kinds == {"poly", "li1"} else "viali"
                    if not self.cut_free(kind, x, y):
                        # two cuts of one path too close (the search checks each
                        # via against committed ones only): let the caller retry
                        raise RouteError(f"net {net}: cuts of one path too close at {x} {y}")
                    if kinds == {"poly", "li1"}:
                        o = cache.get(("pc", n[1], n[2]))
                        poly, li, pc = self.pc_ok(net, x, y, o)
                        self.add(net, "poly", poly)
                        self.add(net, "li1", li)
                        self.vias.append((net, "polycont", pc))
                    else:
                        m1 = cache.get(("mc", n[1], n[2]))
                        self.add(net, "met1", m1)
                        self.vias.append((net, "viali", (x - 17, y - 17, x + 17, y + 17)))
                run = [n]


def fill_notches(router, layers=("li1", "met1", "poly")):
    """Close gaps narrower than the spacing rule between shapes of one net
    (a landing pad beside a wire leaves such notches); a filler that would
    come too close to another net is left out, and DRC then reports it."""
    for net, lays in router.shapes.items():
        for layer in layers:
            rs = lays.get(layer, [])
            sp = SPACE[layer]
            changed = True
            while changed:
                changed = False
                for a, b in itertools.combinations(list(rs), 2):
                    ox0, ox1 = max(a[0], b[0]), min(a[2], b[2])
                    oy0, oy1 = max(a[1], b[1]), min(a[3], b[3])
                    if ox0 < ox1 and oy0 < oy1:
                        continue  # overlapping
                    gx, gy = ox0 - ox1, oy0 - oy1   # > 0: gap, <= 0: overlap length
                    if gx > 0 and gy > 0:
                        if gx >= sp or gy >= sp:
                            continue
                        f = (ox1, oy1, ox0, oy0)       # the corner box between them
                        if getattr(router, "notch_grow", False):
                            # grown by a wire width into both shapes: the bare corner box
                            # touches each of them at a corner only (cells.yaml notch_grow)
                            d = 2 * HALF[layer]
                            f = (ox1 - d, oy1 - d, ox0 + d, oy0 + d)
                    elif gx > 0 and gx < sp and gy < 0:
                        f = (ox1, oy0, ox0, oy1)
                    elif gy > 0 and gy < sp and gx < 0:
                        f = (ox0, oy1, ox1, oy0)
                    else:
                        continue
                    if f in rs or not router.rect_open(net, layer, f):
                        continue
                    if layer == "poly" and any(
                            f[0] < d[2] + POLY_DIFF and d[0] < f[2] + POLY_DIFF
                            and f[1] < d[3] + POLY_DIFF and d[1] < f[3] + POLY_DIFF for d in router.diff):
                        continue  # poly.4: a filler beside diffusion would break it (or make a device)
                    rs.append(f)
                    changed = True
                    break
