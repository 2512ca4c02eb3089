//! Integer geometry in database units (1 DBU = 1 nm) shared by every reader and check.
//!
//! Regions are kept as plain rectangle lists; boolean operations go through a
//! sweep over y "slabs" so that overlapping input (Magic .mag files overlap
//! freely across sections) never has to be cleaned up by the readers.

use serde::Serialize;
use std::collections::BTreeMap;

/// Axis-aligned rectangle, lower-left inclusive / upper-right exclusive in spirit.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// Normalises corner order, because .mag and GDS both allow either order.
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }
    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }
    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }
    pub fn is_empty(&self) -> bool {
        self.x1 <= self.x0 || self.y1 <= self.y0
    }
    pub fn intersect(&self, o: &Rect) -> Option<Rect> {
        let r = Rect {
            x0: self.x0.max(o.x0),
            y0: self.y0.max(o.y0),
            x1: self.x1.min(o.x1),
            y1: self.y1.min(o.y1),
        };
        if r.is_empty() {
            None
        } else {
            Some(r)
        }
    }
    /// Closed containment test for a point (labels sit on rectangle edges too).
    pub fn contains_pt(&self, x: i64, y: i64) -> bool {
        x >= self.x0 && x <= self.x1 && y >= self.y0 && y <= self.y1
    }
    pub fn contains(&self, o: &Rect) -> bool {
        o.x0 >= self.x0 && o.x1 <= self.x1 && o.y0 >= self.y0 && o.y1 <= self.y1
    }
    pub fn union_box(&self, o: &Rect) -> Rect {
        Rect {
            x0: self.x0.min(o.x0),
            y0: self.y0.min(o.y0),
            x1: self.x1.max(o.x1),
            y1: self.y1.max(o.y1),
        }
    }
    pub fn grow(&self, d: i64) -> Rect {
        Rect {
            x0: self.x0 - d,
            y0: self.y0 - d,
            x1: self.x1 + d,
            y1: self.y1 + d,
        }
    }
    /// Squared euclidean gap between two rectangles; 0 when they touch or overlap.
    pub fn gap2(&self, o: &Rect) -> i64 {
        let dx = (o.x0 - self.x1).max(self.x0 - o.x1).max(0);
        let dy = (o.y0 - self.y1).max(self.y0 - o.y1).max(0);
        dx * dx + dy * dy
    }
    /// Apply an affine Manhattan transform (a b c / d e f), as Magic's `transform` line.
    pub fn transform(&self, t: &Transform) -> Rect {
        let (xa, ya) = t.apply(self.x0, self.y0);
        let (xb, yb) = t.apply(self.x1, self.y1);
        Rect::new(xa, ya, xb, yb)
    }
}

/// x' = a*x + b*y + c ; y' = d*x + e*y + f  (Magic's transform line order).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Transform {
    pub a: i64,
    pub b: i64,
    pub c: i64,
    pub d: i64,
    pub e: i64,
    pub f: i64,
}

impl Transform {
    pub const IDENTITY: Transform = Transform {
        a: 1,
        b: 0,
        c: 0,
        d: 0,
        e: 1,
        f: 0,
    };
    pub fn apply(&self, x: i64, y: i64) -> (i64, i64) {
        (
            self.a * x + self.b * y + self.c,
            self.d * x + self.e * y + self.f,
        )
    }
    /// self after inner: first apply `inner`, then `self`.
    pub fn compose(&self, inner: &Transform) -> Transform {
        Transform {
            a: self.a * inner.a + self.b * inner.d,
            b: self.a * inner.b + self.b * inner.e,
            c: self.a * inner.c + self.b * inner.f + self.c,
            d: self.d * inner.a + self.e * inner.d,
            e: self.d * inner.b + self.e * inner.e,
            f: self.d * inner.c + self.e * inner.f + self.f,
        }
    }
}

/// Merge a list of closed intervals in place (sorted, touching ones joined).
fn merge_intervals(v: &mut Vec<(i64, i64)>) {
    v.sort_unstable();
    let mut out: Vec<(i64, i64)> = Vec::with_capacity(v.len());
    for &(a, b) in v.iter() {
        if let Some(last) = out.last_mut() {
            if a <= last.1 {
                last.1 = last.1.max(b);
                continue;
            }
        }
        out.push((a, b));
    }
    *v = out;
}

fn combine(a: &[(i64, i64)], b: &[(i64, i64)], op: Op) -> Vec<(i64, i64)> {
    // Walk the merged breakpoints; both inputs are disjoint & sorted.
    let mut xs: Vec<i64> = a
        .iter()
        .chain(b.iter())
        .flat_map(|&(p, q)| [p, q])
        .collect();
    xs.sort_unstable();
    xs.dedup();
    let inside = |v: &[(i64, i64)], x: i64| v.iter().any(|&(p, q)| p <= x && x < q);
    let mut out: Vec<(i64, i64)> = Vec::new();
    for w in xs.windows(2) {
        let (p, q) = (w[0], w[1]);
        let (ia, ib) = (inside(a, p), inside(b, p));
        let keep = match op {
            Op::Or => ia || ib,
            Op::And => ia && ib,
            Op::Sub => ia && !ib,
            Op::Xor => ia != ib,
        };
        if keep {
            match out.last_mut() {
                Some(l) if l.1 == p => l.1 = q,
                _ => out.push((p, q)),
            }
        }
    }
    out
}

#[derive(Clone, Copy, PartialEq, Eq, Debug)]
pub enum Op {
    Or,
    And,
    Sub,
    Xor,
}

/// A horizontal strip [y0, y1) and the x intervals covered in it.
type Strip = (i64, i64, Vec<(i64, i64)>);

/// Boolean of two rectangle sets; result is canonical (maximal x-runs per
/// slab, vertically merged), so two equal regions give equal outputs.
pub fn boolean(a: &[Rect], b: &[Rect], op: Op) -> Vec<Rect> {
    let mut ys: Vec<i64> = a
        .iter()
        .chain(b.iter())
        .flat_map(|r| [r.y0, r.y1])
        .collect();
    ys.sort_unstable();
    ys.dedup();
    // Sweep with sorted-by-y0 lists and an active set: rect counts per slab stay small.
    let mut sa: Vec<&Rect> = a.iter().filter(|r| !r.is_empty()).collect();
    let mut sb: Vec<&Rect> = b.iter().filter(|r| !r.is_empty()).collect();
    sa.sort_unstable_by_key(|r| r.y0);
    sb.sort_unstable_by_key(|r| r.y0);
    let (mut ia, mut ib) = (0usize, 0usize);
    let mut act_a: Vec<&Rect> = Vec::new();
    let mut act_b: Vec<&Rect> = Vec::new();
    let mut strips: Vec<Strip> = Vec::new();
    for w in ys.windows(2) {
        let (y0, y1) = (w[0], w[1]);
        while ia < sa.len() && sa[ia].y0 <= y0 {
            act_a.push(sa[ia]);
            ia += 1;
        }
        while ib < sb.len() && sb[ib].y0 <= y0 {
            act_b.push(sb[ib]);
            ib += 1;
        }
        act_a.retain(|r| r.y1 > y0);
        act_b.retain(|r| r.y1 > y0);
        let mut va: Vec<(i64, i64)> = act_a.iter().map(|r| (r.x0, r.x1)).collect();
        let mut vb: Vec<(i64, i64)> = act_b.iter().map(|r| (r.x0, r.x1)).collect();
        merge_intervals(&mut va);
        merge_intervals(&mut vb);
        let v = if op == Op::Or && vb.is_empty() {
            va
        } else {
            combine(&va, &vb, op)
        };
        if v.is_empty() {
            continue;
        }
        match strips.last_mut() {
            Some(s) if s.1 == y0 && s.2 == v => s.1 = y1,
            _ => strips.push((y0, y1, v)),
        }
    }
    let mut out = Vec::new();
    for (y0, y1, v) in strips {
        for (x0, x1) in v {
            out.push(Rect { x0, y0, x1, y1 });
        }
    }
    out
}

/// Canonical union of one rectangle list.
pub fn merge(a: &[Rect]) -> Vec<Rect> {
    boolean(a, &[], Op::Or)
}

pub fn area(a: &[Rect]) -> i128 {
    merge(a)
        .iter()
        .map(|r| r.width() as i128 * r.height() as i128)
        .sum()
}

/// Decompose a closed rectilinear polygon into rectangles (even-odd rule).
/// Returns None for a polygon with a non-Manhattan edge.
pub fn polygon_to_rects(pts: &[(i64, i64)]) -> Option<Vec<Rect>> {
    let mut p: Vec<(i64, i64)> = pts.to_vec();
    if p.len() > 1 && p.first() == p.last() {
        p.pop();
    }
    let mut vedges: Vec<(i64, i64, i64)> = Vec::new(); // x, ylo, yhi
    for i in 0..p.len() {
        let (a, b) = (p[i], p[(i + 1) % p.len()]);
        if a.0 == b.0 {
            if a.1 != b.1 {
                vedges.push((a.0, a.1.min(b.1), a.1.max(b.1)));
            }
        } else if a.1 != b.1 {
            return None;
        }
    }
    if p.len() < 4 {
        return Some(Vec::new());
    }
    let mut ys: Vec<i64> = p.iter().map(|q| q.1).collect();
    ys.sort_unstable();
    ys.dedup();
    let mut out = Vec::new();
    for w in ys.windows(2) {
        let mut xs: Vec<i64> = vedges
            .iter()
            .filter(|e| e.1 <= w[0] && e.2 >= w[1])
            .map(|e| e.0)
            .collect();
        xs.sort_unstable();
        for c in xs.chunks(2) {
            if c.len() == 2 && c[0] != c[1] {
                out.push(Rect {
                    x0: c[0],
                    y0: w[0],
                    x1: c[1],
                    y1: w[1],
                });
            }
        }
    }
    Some(merge(&out))
}

/// Magic port attributes of a label (the line after it).
#[derive(Debug, Clone, PartialEq, Eq, Serialize)]
pub struct Port {
    pub index: u32,
    pub use_: String,
    pub class: String,
}

/// A text label on a kit layer. `rect` may be degenerate (point label).
#[derive(Debug, Clone, PartialEq, Eq, Serialize)]
pub struct Label {
    pub text: String,
    pub layer: String,
    pub rect: Rect,
    pub port: Option<Port>,
}

/// One cell as a flat layer model keyed by kit layer names (nwell, diff, tap,
/// poly, licon1, li1, mcon, met1, via, met2, nsdm, psdm, hvtp, ...; pin shapes
/// as "<layer>.pin").
#[derive(Debug, Clone, Default)]
pub struct Layout {
    pub name: String,
    pub shapes: BTreeMap<String, Vec<Rect>>,
    pub labels: Vec<Label>,
    /// Cell boundary: FIXED_BBOX in .mag, 235/4 (or prBoundary 236/0) in GDS.
    pub boundary: Option<Rect>,
    /// Every raw vertex (nm) in source order, for the grid check.
    pub vertices: Vec<(i64, i64)>,
    /// Reader notes that are not errors (e.g. non-Manhattan shape approximated).
    pub notes: Vec<String>,
}

impl Layout {
    pub fn add(&mut self, layer: &str, r: Rect) {
        self.shapes.entry(layer.to_string()).or_default().push(r);
    }
    pub fn layer(&self, layer: &str) -> &[Rect] {
        self.shapes.get(layer).map(|v| v.as_slice()).unwrap_or(&[])
    }
}

/// Database units per micrometre, fixed by the kit (GDS units 0.001 um / 1e-9 m).
pub const DBU_PER_UM: f64 = 1000.0;

pub fn um(v: i64) -> f64 {
    v as f64 / DBU_PER_UM
}
pub fn to_dbu(v_um: f64) -> i64 {
    (v_um * DBU_PER_UM).round() as i64
}

/// Union-find over shape indices (path compression): the nets of a cell's
/// shapes, shared by the checks that join shapes into nets.
pub struct Dsu(pub Vec<usize>);
impl Dsu {
    /// n singletons.
    pub fn new(n: usize) -> Dsu {
        Dsu((0..n).collect())
    }
    pub fn find(&mut self, a: usize) -> usize {
        let mut r = a;
        while self.0[r] != r {
            r = self.0[r];
        }
        let mut x = a;
        while self.0[x] != r {
            let n = self.0[x];
            self.0[x] = r;
            x = n;
        }
        r
    }
    pub fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        if a != b {
            self.0[a] = b;
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn overlapping_rects_merge_to_same_region() {
        let a = vec![Rect::new(0, 0, 10, 10), Rect::new(5, 0, 20, 10)];
        let b = vec![Rect::new(0, 0, 20, 10)];
        assert_eq!(merge(&a), merge(&b));
        assert!(boolean(&a, &b, Op::Xor).is_empty());
        assert_eq!(area(&a), 200);
    }

    #[test]
    fn xor_finds_the_moved_edge() {
        let a = vec![Rect::new(0, 0, 10, 10)];
        let b = vec![Rect::new(0, 0, 10, 12)];
        assert_eq!(boolean(&a, &b, Op::Xor), vec![Rect::new(0, 10, 10, 12)]);
        assert_eq!(boolean(&b, &a, Op::Sub), vec![Rect::new(0, 10, 10, 12)]);
        assert!(boolean(&a, &b, Op::Sub).is_empty());
    }

    #[test]
    fn l_shaped_polygon_decomposes() {
        let pts = [(0, 0), (10, 0), (10, 5), (5, 5), (5, 10), (0, 10), (0, 0)];
        let r = polygon_to_rects(&pts).unwrap();
        assert_eq!(area(&r), 75);
        assert!(polygon_to_rects(&[(0, 0), (10, 0), (5, 5), (0, 0)]).is_none());
    }

    #[test]
    fn gap_is_euclidean() {
        let a = Rect::new(0, 0, 10, 10);
        assert_eq!(a.gap2(&Rect::new(13, 14, 20, 20)), 9 + 16);
        assert_eq!(a.gap2(&Rect::new(10, 0, 20, 10)), 0);
    }

    #[test]
    fn transform_compose_matches_sequential_apply() {
        let flip = Transform {
            a: -1,
            b: 0,
            c: 100,
            d: 0,
            e: 1,
            f: 0,
        };
        let shift = Transform {
            a: 1,
            b: 0,
            c: 5,
            d: 0,
            e: 1,
            f: 7,
        };
        let c = flip.compose(&shift);
        assert_eq!(
            c.apply(3, 4),
            flip.apply(shift.apply(3, 4).0, shift.apply(3, 4).1)
        );
    }
}
