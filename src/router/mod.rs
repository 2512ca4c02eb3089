//! Symbolic track grid and a Lee maze router.
//!
//! # Grid
//! Three routing layers, index 0 = li1 (vertical), 1 = met1 (horizontal),
//! 2 = met2 (vertical), on one lattice: x = the vertical tracks (li1 x
//! tracks, which coincide with met2's in both sky130 profiles), y = the met1
//! y tracks. A node is (layer, i, j); two nodes on one layer are neighbours
//! when they are adjacent lattice points; a via joins (l, i, j) and
//! (l+1, i, j) (mcon for li1-met1, via for met1-met2).
//!
//! # Blockages
//! Every obstacle is a rectangle on a layer with a net ([`Shape::net`]; `None`
//! = OBS, foreign to every net). A node, an edge or a via is *blocked for net
//! n* when its metal, grown by the layer's minimum spacing, overlaps a shape
//! of another net (see [`Blk`]): the spacing halo. Metal is a wire of the
//! layer's width along a node/edge, and a via's landing pad (cut plus the
//! tech LEF ENCLOSURE, the longer overhang along the layer's direction) on
//! both layers. Shapes of the net itself never block it.
//! Routes of different nets never share a node, and a node is also refused
//! when the next node along the same track belongs to another net (line-end
//! spacing: a met2 via pad is 0.32 um long on a 0.37 um lattice step).
//! Parallel wires on adjacent tracks are legal by construction (pitch >=
//! width + spacing on every layer).
//!
//! # Cost model ([`Costs`])
//! A step along a layer's preferred direction costs `step`, against it
//! `wrong_way`, and a via `via`; all are small integers, so the Lee
//! wavefront is expanded with a bucket queue (Dial): the wave of cost c is
//! finished before cost c+1 starts, which gives a least-cost path exactly as
//! Lee's unit-cost wavefront gives a shortest one. Ties break by insertion
//! order, so results are deterministic.
//!
//! # Several nets
//! [`route_all`] routes nets one after the other on a shared occupancy map.
//! If a net fails it tries other orders (every permutation up to 6 nets,
//! else each net moved to the front once) and returns the first complete
//! one, or the order that routed the most nets and the first net that failed.

pub mod svg;

use crate::geom::Rect;

pub const NL: usize = 3;
pub const LAYERS: [&str; NL] = ["li1", "met1", "met2"];
/// Cut between layer l and l+1.
pub const CUTS: [&str; NL - 1] = ["mcon", "via"];

pub fn layer_index(name: &str) -> Option<usize> {
    LAYERS.iter().position(|l| *l == name)
}

/// Widths, spacings, cuts (nm), from the tech LEF (see `Tech::from_tlef`).
#[derive(Debug, Clone, PartialEq)]
pub struct Tech {
    pub width: [i64; NL],
    pub spacing: [i64; NL],
    pub vertical: [bool; NL],
    pub cut: [i64; NL - 1],
    /// (side, end) overhang of cut l on layer l (ENCLOSURE BELOW) and l+1 (ABOVE).
    pub enc_below: [(i64, i64); NL - 1],
    pub enc_above: [(i64, i64); NL - 1],
}

impl Tech {
    /// Built-in sky130 values (tech LEF sky130_fd_sc_hs.tlef / hd nom.tlef agree).
    pub fn sky130() -> Tech {
        Tech {
            width: [170, 140, 140],
            spacing: [170, 140, 140],
            vertical: [true, false, true],
            cut: [170, 150],
            enc_below: [(0, 0), (55, 85)],
            enc_above: [(30, 60), (55, 85)],
        }
    }

    /// Values from a scanned tech LEF; what it lacks stays at the sky130 default.
    pub fn from_tlef(t: &crate::lef::tech::TechLef) -> (Tech, Vec<String>) {
        let mut tech = Tech::sky130();
        let mut missing = Vec::new();
        let nm = |v: f64| (v * 1000.0).round() as i64;
        for (i, n) in LAYERS.iter().enumerate() {
            match t.layer(n) {
                Some(l) => {
                    if let Some(w) = l.width {
                        tech.width[i] = nm(w)
                    } else {
                        missing.push(format!("{n} WIDTH"))
                    }
                    if let Some(s) = l.spacing {
                        tech.spacing[i] = nm(s)
                    } else {
                        missing.push(format!("{n} SPACING"))
                    }
                    if let Some(d) = &l.direction {
                        tech.vertical[i] = d == "VERTICAL"
                    }
                }
                None => missing.push(format!("LAYER {n}")),
            }
        }
        for (i, n) in CUTS.iter().enumerate() {
            match t.layer(n) {
                Some(l) => {
                    if let Some(w) = l.width {
                        tech.cut[i] = nm(w)
                    }
                    if let Some((a, b)) = l.enclosure_below {
                        tech.enc_below[i] = (nm(a.min(b)), nm(a.max(b)))
                    }
                    if let Some((a, b)) = l.enclosure_above {
                        tech.enc_above[i] = (nm(a.min(b)), nm(a.max(b)))
                    }
                }
                None => missing.push(format!("LAYER {n}")),
            }
        }
        (tech, missing)
    }

    /// Landing pad of the cut `c` on layer `l` (l == c: below, l == c+1: above), centred at 0.
    pub fn pad(&self, c: usize, l: usize) -> (i64, i64) {
        let (side, end) = if l == c {
            self.enc_below[c]
        } else {
            self.enc_above[c]
        };
        let (a, b) = (self.cut[c] + 2 * side, self.cut[c] + 2 * end);
        // half sizes (hx, hy): the longer overhang along the layer's direction.
        if self.vertical[l] {
            (a / 2, b / 2)
        } else {
            (b / 2, a / 2)
        }
    }
}

/// Track lattice: x = x0 + i*px, y = y0 + j*py.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Lattice {
    pub x0: i64,
    pub px: i64,
    pub y0: i64,
    pub py: i64,
}

impl Lattice {
    /// Track coordinates of an axis inside [lo, hi].
    fn coords(off: i64, p: i64, lo: i64, hi: i64) -> Vec<i64> {
        let k0 = (lo - off).div_euclid(p) + if (lo - off).rem_euclid(p) == 0 { 0 } else { 1 };
        let mut v = Vec::new();
        let mut k = k0;
        while off + k * p <= hi {
            v.push(off + k * p);
            k += 1;
        }
        v
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    pub layer: usize,
    pub rect: Rect,
    /// None: obstruction (OBS), foreign to every net.
    pub net: Option<u32>,
}

/// Who a node/edge/via conflicts with.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Blk {
    Free,
    /// Only shapes of this net are in reach: usable by that net only.
    Net(u32),
    All,
}

impl Blk {
    fn add(self, n: Option<u32>) -> Blk {
        match (self, n) {
            (Blk::All, _) | (_, None) => Blk::All,
            (Blk::Free, Some(n)) => Blk::Net(n),
            (Blk::Net(a), Some(b)) if a == b => Blk::Net(a),
            _ => Blk::All,
        }
    }
    pub fn ok_for(self, net: u32) -> bool {
        match self {
            Blk::Free => true,
            Blk::Net(n) => n == net,
            Blk::All => false,
        }
    }
}

pub type NodeId = usize;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Costs {
    pub step: u32,
    pub wrong_way: u32,
    pub via: u32,
}

impl Default for Costs {
    /// A via costs two track steps; a wrong-way step four.
    fn default() -> Costs {
        Costs {
            step: 1,
            wrong_way: 4,
            via: 2,
        }
    }
}

/// The routing graph of one region.
#[derive(Debug, Clone)]
pub struct Grid {
    pub tech: Tech,
    pub xs: Vec<i64>,
    pub ys: Vec<i64>,
    pub area: Rect,
    pub shapes: Vec<Shape>,
    /// Per node: the node itself (wire footprint).
    pub node: Vec<Blk>,
    /// Per node: the edge to (i+1, j) and to (i, j+1) on the same layer.
    pub east: Vec<Blk>,
    pub north: Vec<Blk>,
    /// Per node on layer l < 2: the via to layer l+1 (pads on both layers).
    pub up: Vec<Blk>,
}

fn blk_of(shapes: &[&Shape], metal: Rect, spacing: i64) -> Blk {
    let halo = metal.grow(spacing);
    shapes
        .iter()
        .filter(|s| halo.intersect(&s.rect).is_some())
        .fold(Blk::Free, |b, s| b.add(s.net))
}

impl Grid {
    pub fn nx(&self) -> usize {
        self.xs.len()
    }
    pub fn ny(&self) -> usize {
        self.ys.len()
    }
    pub fn id(&self, l: usize, i: usize, j: usize) -> NodeId {
        (l * self.ny() + j) * self.nx() + i
    }
    pub fn at(&self, n: NodeId) -> (usize, usize, usize) {
        let (nx, ny) = (self.nx(), self.ny());
        (n / (nx * ny), n % nx, (n / nx) % ny)
    }
    pub fn xy(&self, n: NodeId) -> (i64, i64) {
        let (_, i, j) = self.at(n);
        (self.xs[i], self.ys[j])
    }
    pub fn len(&self) -> usize {
        NL * self.nx() * self.ny()
    }
    pub fn is_empty(&self) -> bool {
        self.len() == 0
    }

    /// Build the grid over `area` (tracks inside it, edges included).
    pub fn new(tech: Tech, lat: Lattice, area: Rect, shapes: Vec<Shape>) -> Grid {
        let xs = Lattice::coords(lat.x0, lat.px, area.x0, area.x1);
        let ys = Lattice::coords(lat.y0, lat.py, area.y0, area.y1);
        let n = NL * xs.len() * ys.len();
        let mut g = Grid {
            tech,
            xs,
            ys,
            area,
            shapes,
            node: vec![Blk::All; n],
            east: vec![Blk::All; n],
            north: vec![Blk::All; n],
            up: vec![Blk::All; n],
        };
        let per_layer: Vec<Vec<&Shape>> = (0..NL)
            .map(|l| g.shapes.iter().filter(|s| s.layer == l).collect())
            .collect();
        let (nx, ny) = (g.nx(), g.ny());
        let mut node = vec![Blk::All; n];
        let mut east = vec![Blk::All; n];
        let mut north = vec![Blk::All; n];
        let mut up = vec![Blk::All; n];
        for l in 0..NL {
            let hw = g.tech.width[l] / 2;
            let sp = g.tech.spacing[l];
            let sh = &per_layer[l];
            for j in 0..ny {
                for i in 0..nx {
                    let (x, y) = (g.xs[i], g.ys[j]);
                    let id = g.id(l, i, j);
                    node[id] = blk_of(sh, Rect::new(x - hw, y - hw, x + hw, y + hw), sp);
                    if i + 1 < nx {
                        east[id] =
                            blk_of(sh, Rect::new(x - hw, y - hw, g.xs[i + 1] + hw, y + hw), sp);
                    }
                    if j + 1 < ny {
                        north[id] =
                            blk_of(sh, Rect::new(x - hw, y - hw, x + hw, g.ys[j + 1] + hw), sp);
                    }
                    if l + 1 < NL {
                        up[id] = g.via_blk_at(&per_layer, l, x, y);
                    }
                }
            }
        }
        g.node = node;
        g.east = east;
        g.north = north;
        g.up = up;
        g
    }

    fn via_blk_at(&self, per_layer: &[Vec<&Shape>], c: usize, x: i64, y: i64) -> Blk {
        let mut b = Blk::Free;
        for l in [c, c + 1] {
            let (hx, hy) = self.tech.pad(c, l);
            match blk_of(
                &per_layer[l],
                Rect::new(x - hx, y - hy, x + hx, y + hy),
                self.tech.spacing[l],
            ) {
                Blk::Free => {}
                Blk::Net(n) => b = b.add(Some(n)),
                Blk::All => return Blk::All,
            }
        }
        b
    }

    /// The cut square of cut `c` centred on lattice point (i, j).
    pub fn cut_rect(&self, c: usize, i: usize, j: usize) -> Rect {
        let h = self.tech.cut[c] / 2;
        let (x, y) = (self.xs[i], self.ys[j]);
        Rect::new(x - h, y - h, x + h, y + h)
    }

    /// Neighbours of a node with the cost of the move and its blockage.
    fn moves(&self, n: NodeId, c: &Costs, out: &mut Vec<(NodeId, u32, Blk)>) {
        out.clear();
        let (l, i, j) = self.at(n);
        let (nx, ny) = (self.nx(), self.ny());
        let (hc, vc) = if self.tech.vertical[l] {
            (c.wrong_way, c.step)
        } else {
            (c.step, c.wrong_way)
        };
        if i + 1 < nx {
            out.push((self.id(l, i + 1, j), hc, self.east[n]));
        }
        if i > 0 {
            let m = self.id(l, i - 1, j);
            out.push((m, hc, self.east[m]));
        }
        if j + 1 < ny {
            out.push((self.id(l, i, j + 1), vc, self.north[n]));
        }
        if j > 0 {
            let m = self.id(l, i, j - 1);
            out.push((m, vc, self.north[m]));
        }
        if l + 1 < NL {
            out.push((self.id(l + 1, i, j), c.via, self.up[n]));
        }
        if l > 0 {
            let m = self.id(l - 1, i, j);
            out.push((m, c.via, self.up[m]));
        }
    }

    /// Neighbours along the node's own track (for line-end spacing).
    fn track_neighbours(&self, n: NodeId) -> [Option<NodeId>; 2] {
        let (l, i, j) = self.at(n);
        if self.tech.vertical[l] {
            [
                (j > 0).then(|| self.id(l, i, j - 1)),
                (j + 1 < self.ny()).then(|| self.id(l, i, j + 1)),
            ]
        } else {
            [
                (i > 0).then(|| self.id(l, i - 1, j)),
                (i + 1 < self.nx()).then(|| self.id(l, i + 1, j)),
            ]
        }
    }

    /// May `net` occupy node `n` given the routes already placed?
    fn free_for(&self, n: NodeId, net: u32, used: &[Option<u32>]) -> bool {
        if !self.node[n].ok_for(net) || used[n].is_some_and(|u| u != net) {
            return false;
        }
        self.track_neighbours(n)
            .iter()
            .flatten()
            .all(|m| used[*m].map_or(true, |u| u == net))
    }
}

/// A routed net: the node path from a source to a target, and its cost.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Route {
    pub net: u32,
    pub path: Vec<NodeId>,
    pub cost: u32,
}

/// Lee wavefront (bucketed, see the module doc) from any source to any target.
pub fn route(
    g: &Grid,
    net: u32,
    sources: &[NodeId],
    is_target: &dyn Fn(NodeId) -> bool,
    costs: &Costs,
    used: &[Option<u32>],
) -> Option<Route> {
    const UNSEEN: u32 = u32::MAX;
    let mut dist = vec![UNSEEN; g.len()];
    let mut prev = vec![usize::MAX; g.len()];
    let mut buckets: Vec<Vec<NodeId>> = vec![Vec::new()];
    for &s in sources {
        if g.free_for(s, net, used) && dist[s] == UNSEEN {
            dist[s] = 0;
            buckets[0].push(s);
        }
    }
    let mut mv = Vec::with_capacity(6);
    let mut c = 0usize;
    while c < buckets.len() {
        let mut k = 0;
        while k < buckets[c].len() {
            let n = buckets[c][k];
            k += 1;
            if dist[n] as usize != c {
                continue; // stale entry
            }
            if is_target(n) {
                let mut path = vec![n];
                let mut p = n;
                while prev[p] != usize::MAX {
                    p = prev[p];
                    path.push(p);
                }
                path.reverse();
                return Some(Route {
                    net,
                    path,
                    cost: c as u32,
                });
            }
            g.moves(n, costs, &mut mv);
            for &(m, w, b) in &mv {
                if !b.ok_for(net) || !g.free_for(m, net, used) {
                    continue;
                }
                let d = c as u32 + w;
                if d < dist[m] {
                    dist[m] = d;
                    prev[m] = n;
                    if buckets.len() <= d as usize {
                        buckets.resize(d as usize + 1, Vec::new());
                    }
                    buckets[d as usize].push(m);
                }
            }
        }
        c += 1;
    }
    None
}

/// One net to route: its id, its source nodes, its targets.
pub struct NetReq<'a> {
    pub net: u32,
    pub name: String,
    pub sources: Vec<NodeId>,
    pub is_target: &'a (dyn Fn(NodeId) -> bool + Sync),
}

#[derive(Debug, Clone)]
pub struct AllRouted {
    /// Per request (same order), the route if it was placed.
    pub routes: Vec<Option<Route>>,
    /// The order (request indices) that was used.
    pub order: Vec<usize>,
    /// First request that could not be routed in that order.
    pub failed: Option<usize>,
    pub orders_tried: usize,
}

fn try_order(g: &Grid, reqs: &[NetReq], order: &[usize], costs: &Costs) -> AllRouted {
    let mut used: Vec<Option<u32>> = vec![None; g.len()];
    // A net's own sources are its: others may not take them.
    for r in reqs {
        for &s in &r.sources {
            used[s] = Some(r.net);
        }
    }
    let mut routes = vec![None; reqs.len()];
    let mut failed = None;
    for &k in order {
        let r = &reqs[k];
        match route(g, r.net, &r.sources, r.is_target, costs, &used) {
            Some(rt) => {
                for &n in &rt.path {
                    used[n] = Some(r.net);
                }
                routes[k] = Some(rt);
            }
            None => {
                failed.get_or_insert(k);
            }
        }
    }
    AllRouted {
        routes,
        order: order.to_vec(),
        failed,
        orders_tried: 1,
    }
}

fn permutations(n: usize) -> Vec<Vec<usize>> {
    let mut out = Vec::new();
    let mut a: Vec<usize> = (0..n).collect();
    fn rec(k: usize, a: &mut Vec<usize>, out: &mut Vec<Vec<usize>>) {
        if k == a.len() {
            out.push(a.clone());
            return;
        }
        for i in k..a.len() {
            a.swap(k, i);
            rec(k + 1, a, out);
            a.swap(k, i);
        }
    }
    rec(0, &mut a, &mut out);
    out
}

/// Route every request, no two sharing a node (see the module doc for the order search).
pub fn route_all(g: &Grid, reqs: &[NetReq], costs: &Costs) -> AllRouted {
    let n = reqs.len();
    let first = try_order(g, reqs, &(0..n).collect::<Vec<_>>(), costs);
    if first.failed.is_none() {
        return first;
    }
    let orders: Vec<Vec<usize>> = if n <= 6 {
        permutations(n)
    } else {
        (0..n)
            .map(|k| {
                std::iter::once(k)
                    .chain((0..n).filter(|&x| x != k))
                    .collect()
            })
            .collect()
    };
    let mut best = first;
    let mut tried = 1;
    for o in orders.iter().skip(1) {
        tried += 1;
        let r = try_order(g, reqs, o, costs);
        let done = |a: &AllRouted| a.routes.iter().filter(|r| r.is_some()).count();
        if r.failed.is_none() {
            return AllRouted {
                orders_tried: tried,
                ..r
            };
        }
        if done(&r) > done(&best) {
            best = r;
        }
    }
    AllRouted {
        orders_tried: tried,
        ..best
    }
}

#[cfg(test)]
mod tests;
