//! `abutment`: every cell placed against itself and every other cell, with
//! the profile's width/spacing rules checked across the shared edge.
//!
//! Why it scales: only shapes within (largest rule on that layer + largest
//! overhang past a boundary) of an edge can interact, so each cell edge is
//! reduced to a per-layer "face profile" in edge coordinates (u = distance
//! inward from the edge, v = along the edge). Identical profiles are grouped
//! and rules are checked once per *pair of groups*; results are then fanned
//! out to the cells in the groups. Pair count therefore does not drive time.
//!
//! Placements covered:
//! - side by side: the right face of a cell at R0 (`R`) or of a cell mirrored
//!   about Y (`L` seen from outside) against the left face of the partner at
//!   R0 (`L`) or MY (`R`). After normalising to "inward" coordinates these are
//!   all pairs of {L, R} faces.
//! - rows mirrored about X sharing a rail: top face vs the partner's top
//!   face (mirrored about X), and bottom vs bottom, with the two cells aligned
//!   at their origin, the partner unflipped or also mirrored about Y.
//!   (Other x offsets between rows are not enumerated; see README.)

use crate::geom::{merge, Rect};
use crate::library::Library;
use crate::profile::{Profile, Rule, RuleKind};
use crate::report::{CheckResult, Finding};
use rayon::prelude::*;
use std::collections::{BTreeMap, HashMap};

pub const ID: &str = "abutment";

#[derive(Clone, Copy, PartialEq, Eq, Hash, Debug, PartialOrd, Ord)]
enum Face {
    L,
    R,
    T,
    TMirror,
    B,
    BMirror,
}

impl Face {
    fn family(self) -> u8 {
        match self {
            Face::L | Face::R => 0,
            Face::T | Face::TMirror => 1,
            Face::B | Face::BMirror => 2,
        }
    }
    /// cell (x,y) -> (u inward, v along).
    fn to_face(self, b: &Rect, r: &Rect) -> Rect {
        match self {
            Face::R => Rect::new(b.x1 - r.x1, r.y0 - b.y0, b.x1 - r.x0, r.y1 - b.y0),
            Face::L => Rect::new(r.x0 - b.x0, r.y0 - b.y0, r.x1 - b.x0, r.y1 - b.y0),
            Face::T => Rect::new(b.y1 - r.y1, r.x0 - b.x0, b.y1 - r.y0, r.x1 - b.x0),
            Face::TMirror => Rect::new(b.y1 - r.y1, b.x1 - r.x1, b.y1 - r.y0, b.x1 - r.x0),
            Face::B => Rect::new(r.y0 - b.y0, r.x0 - b.x0, r.y1 - b.y0, r.x1 - b.x0),
            Face::BMirror => Rect::new(r.y0 - b.y0, b.x1 - r.x1, r.y1 - b.y0, b.x1 - r.x0),
        }
    }
    /// (u, v) -> cell (x, y)
    fn to_cell(self, b: &Rect, u: i64, v: i64) -> (i64, i64) {
        match self {
            Face::R => (b.x1 - u, b.y0 + v),
            Face::L => (b.x0 + u, b.y0 + v),
            Face::T => (b.x0 + v, b.y1 - u),
            Face::TMirror => (b.x1 - v, b.y1 - u),
            Face::B => (b.x0 + v, b.y0 + u),
            Face::BMirror => (b.x1 - v, b.y0 + u),
        }
    }
    /// How the cell owning this face is placed, seen from the shared edge.
    fn placement(self) -> &'static str {
        match self {
            Face::R => "R0, partner on its right",
            Face::L => "MY, partner on its right",
            Face::T => "row above mirrored about X",
            Face::TMirror => "row above mirrored about X, partner also MY",
            Face::B => "row below mirrored about X",
            Face::BMirror => "row below mirrored about X, partner also MY",
        }
    }
}

const FACES: [Face; 6] = [
    Face::L,
    Face::R,
    Face::T,
    Face::TMirror,
    Face::B,
    Face::BMirror,
];

/// Statistics for the bench line.
#[derive(Debug, Default, Clone)]
pub struct Stats {
    pub cells: usize,
    /// Cell placements covered: ordered cell pairs x orientation combinations.
    pub placements: u64,
    /// Profile-group pairs actually compared (all rules).
    pub group_pairs: u64,
}

struct Violation {
    rule: usize,
    p: usize,
    q: usize,
    /// Location in face frame of p: (u, v)
    u: i64,
    v: i64,
    msg: String,
}

pub fn run(lib: &Library, profile: &Profile) -> (HashMap<String, CheckResult>, Stats) {
    let mut out = HashMap::new();
    let mut boxes = Vec::new();
    for c in &lib.cells {
        let (lay, _) = lib.primary(c);
        match lay.boundary.or(c.mag_layout.boundary) {
            Some(b) => boxes.push((c.name.as_str(), lay, b)),
            None => {
                out.insert(
                    c.name.clone(),
                    CheckResult::skipped(ID, "no cell boundary (FIXED_BBOX / 235/4)"),
                );
            }
        }
    }
    let rules: &[Rule] = &profile.rules;
    if rules.is_empty() {
        for (n, ..) in &boxes {
            out.insert(
                n.to_string(),
                CheckResult::skipped(ID, "profile has no rules"),
            );
        }
        return (out, Stats::default());
    }
    let to = |v: f64| crate::geom::to_dbu(v);
    let mut layers: Vec<&str> = rules
        .iter()
        .flat_map(|r| r.layers.iter().map(|s| s.as_str()))
        .collect();
    layers.sort_unstable();
    layers.dedup();
    // Largest overhang past an edge, per family and layer: a partner shape can
    // reach that far into this cell, so the window must cover rule + overhang.
    let mut over: HashMap<(usize, &str), i64> = HashMap::new();
    for (_, lay, b) in &boxes {
        for l in &layers {
            for r in lay.layer(l) {
                for (fam, o) in [
                    (0, (b.x0 - r.x0).max(r.x1 - b.x1)),
                    (1, r.y1 - b.y1),
                    (2, b.y0 - r.y0),
                ] {
                    let e = over.entry((fam, *l)).or_insert(0);
                    *e = (*e).max(o);
                }
            }
        }
    }
    let ov = |fam: usize, l: &str| over.get(&(fam, l)).copied().unwrap_or(0);
    // reach[(family, layer)] = max over rules on the layer of value + overhang of its layers.
    let mut reach: HashMap<(usize, &str), i64> = HashMap::new();
    for r in rules {
        for fam in 0..3 {
            let o = r.layers.iter().map(|l| ov(fam, l)).max().unwrap_or(0);
            for l in &r.layers {
                let e = reach.entry((fam, l.as_str())).or_insert(0);
                *e = (*e).max(to(r.value) + o);
            }
        }
    }
    // Face profiles, grouped per (family, layer). members[group] = (cell idx, face)
    type Key = (u8, String, Vec<Rect>);
    let profiles: Vec<Vec<(Face, &str, Vec<Rect>)>> = boxes
        .par_iter()
        .map(|(_, lay, b)| {
            let mut v = Vec::new();
            for f in FACES {
                for l in &layers {
                    let w = reach.get(&(f.family() as usize, *l)).copied().unwrap_or(0);
                    let rs: Vec<Rect> = lay
                        .layer(l)
                        .iter()
                        .map(|r| f.to_face(b, r))
                        .filter(|r| r.x0 < w)
                        .map(|r| Rect {
                            x1: r.x1.min(w),
                            ..r
                        })
                        .collect();
                    let mut m = merge(&rs);
                    m.sort_unstable_by_key(|r| (r.y0, r.x0));
                    v.push((f, *l, m));
                }
            }
            v
        })
        .collect();
    let mut group_of: HashMap<Key, usize> = HashMap::new();
    let mut groups: Vec<(u8, String, Vec<Rect>)> = Vec::new();
    let mut members: Vec<Vec<(usize, Face)>> = Vec::new();
    for (ci, pv) in profiles.into_iter().enumerate() {
        for (f, l, rs) in pv {
            let key = (f.family(), l.to_string(), rs);
            let g = *group_of.entry(key.clone()).or_insert_with(|| {
                groups.push(key);
                members.push(Vec::new());
                groups.len() - 1
            });
            members[g].push((ci, f));
        }
    }
    // Groups per (family, layer)
    let mut by_fl: BTreeMap<(u8, &str), Vec<usize>> = BTreeMap::new();
    for (g, (fam, l, _)) in groups.iter().enumerate() {
        by_fl.entry((*fam, l.as_str())).or_default().push(g);
    }
    if std::env::var_os("ARLEQ_DEBUG").is_some() {
        for ((fam, l), g) in &by_fl {
            eprintln!(
                "abutment: family {fam} layer {l}: {} profile groups",
                g.len()
            );
        }
    }
    let mut jobs: Vec<(usize, usize, usize)> = Vec::new();
    for (ri, r) in rules.iter().enumerate() {
        let (a, b) = (
            r.layers[0].as_str(),
            r.layers.get(1).unwrap_or(&r.layers[0]).as_str(),
        );
        for fam in 0..3u8 {
            let ga = by_fl.get(&(fam, a)).map(|v| v.as_slice()).unwrap_or(&[]);
            let gb = by_fl.get(&(fam, b)).map(|v| v.as_slice()).unwrap_or(&[]);
            // A neck across a row boundary depends on the neighbours to the
            // side, which this pairing does not place: width only side by side.
            if r.kind == RuleKind::Width && fam != 0 {
                continue;
            }
            for (i, &p) in ga.iter().enumerate() {
                if a == b {
                    for &q in &gb[i..] {
                        jobs.push((ri, p, q));
                    }
                } else {
                    for &q in gb {
                        jobs.push((ri, p, q));
                    }
                }
            }
        }
    }
    let stats = Stats {
        cells: boxes.len(),
        placements: (boxes.len() as u64).pow(2) * 4 * 2,
        group_pairs: jobs.len() as u64,
    };
    // Connected pieces inside each face profile, once per group.
    let comps: Vec<Vec<usize>> = groups.par_iter().map(|g| components(&g.2, &[])).collect();
    let dbg = std::env::var_os("ARLEQ_DEBUG").is_some();
    let t0 = std::time::Instant::now();
    let violations: Vec<Violation> = jobs
        .par_iter()
        .filter_map(|&(ri, p, q)| {
            compare(
                &rules[ri],
                ri,
                p,
                &groups[p].2,
                &comps[p],
                q,
                &groups[q].2,
                &comps[q],
            )
        })
        .collect();

    if dbg {
        eprintln!(
            "abutment: {} jobs, {} violations, compare {:.2} s",
            jobs.len(),
            violations.len(),
            t0.elapsed().as_secs_f64()
        );
    }
    // Fan out to cells: one finding per (cell, rule, other group), listing partners.
    let mut per_cell: BTreeMap<usize, Vec<Finding>> = BTreeMap::new();
    let name = |ci: usize| boxes[ci].0;
    for v in &violations {
        let r = &rules[v.rule];
        for (mine, other, flip) in [(v.p, v.q, false), (v.q, v.p, true)] {
            if flip && v.p == v.q {
                break;
            }
            // Partners listed once per (placement of mine); locations from p's frame.
            let mut by_face: BTreeMap<Face, Vec<&str>> = BTreeMap::new();
            for &(_, f) in &members[mine] {
                by_face.entry(f).or_default();
            }
            for &(ci, f) in &members[mine] {
                let partners = &members[other];
                let list = by_face.get_mut(&f).unwrap();
                if list.is_empty() {
                    list.extend(partners.iter().map(|&(pc, _)| name(pc)));
                    list.sort_unstable();
                    list.dedup();
                }
                let b = &boxes[ci].2;
                let u = if flip { -v.u } else { v.u };
                let (x, y) = f.to_cell(b, u.max(0), v.v);
                let shown: Vec<&str> = list.iter().take(4).copied().collect();
                let more = list.len().saturating_sub(shown.len());
                let partners_txt = if more > 0 {
                    format!("{} and {more} more", shown.join(", "))
                } else {
                    shown.join(", ")
                };
                per_cell.entry(ci).or_default().push(
                    Finding::new(format!(
                        "{} ({}): {}; with {}",
                        r.description,
                        f.placement(),
                        v.msg,
                        partners_txt
                    ))
                    .rule(&r.id)
                    .at(x, y),
                );
            }
        }
    }
    if dbg {
        eprintln!("abutment: fan-out done {:.2} s", t0.elapsed().as_secs_f64());
    }
    for (ci, (n, ..)) in boxes.iter().enumerate() {
        let mut f = per_cell.remove(&ci).unwrap_or_default();
        f.sort_by(|a, b| a.message.cmp(&b.message).then(a.rule.cmp(&b.rule)));
        f.dedup_by(|a, b| a.message == b.message && a.rule == b.rule);
        out.insert(n.to_string(), CheckResult::from_findings(ID, f));
    }
    (out, stats)
}

/// Component labels after joining the two sides: index pc[i] for a P piece,
/// ps.len() + qc[j] for a Q piece (labels are < len, so this never collides).
fn joined(ps: &[Rect], pc: &[usize], qs: &[Rect], qc: &[usize]) -> Vec<usize> {
    let n = ps.len() + qs.len();
    let mut parent: Vec<usize> = (0..n).collect();
    fn find(p: &mut [usize], mut i: usize) -> usize {
        while p[i] != i {
            p[i] = p[p[i]];
            i = p[i];
        }
        i
    }
    let max_len_q = qs.iter().map(|r| r.height()).max().unwrap_or(0);
    for (i, a) in ps.iter().enumerate() {
        let la = Rect::new(-a.x1, a.y0, -a.x0, a.y1);
        let start = qs.partition_point(|b| b.y0 < a.y0 - max_len_q);
        for (j, b) in qs.iter().enumerate().skip(start) {
            if b.y0 > a.y1 {
                break;
            }
            if la.gap2(b) == 0 {
                let (x, y) = (
                    find(&mut parent, pc[i]),
                    find(&mut parent, ps.len() + qc[j]),
                );
                parent[x] = y;
            }
        }
    }
    (0..n).map(|i| find(&mut parent, i)).collect()
}

/// Connected-component label of every rectangle of `a` then `b` (touching counts).
fn components(a: &[Rect], b: &[Rect]) -> Vec<usize> {
    let all: Vec<&Rect> = a.iter().chain(b.iter()).collect();
    let mut parent: Vec<usize> = (0..all.len()).collect();
    fn find(p: &mut [usize], mut i: usize) -> usize {
        while p[i] != i {
            p[i] = p[p[i]];
            i = p[i];
        }
        i
    }
    for i in 0..all.len() {
        for j in i + 1..all.len() {
            if all[i].gap2(all[j]) == 0 {
                let (ri, rj) = (find(&mut parent, i), find(&mut parent, j));
                parent[ri] = rj;
            }
        }
    }
    (0..all.len()).map(|i| find(&mut parent, i)).collect()
}

/// Compare face groups p (left of the edge, x = -u) and q (right, x = +u).
#[allow(clippy::too_many_arguments)]
fn compare(
    rule: &Rule,
    ri: usize,
    p: usize,
    ps: &[Rect],
    pc: &[usize],
    q: usize,
    qs: &[Rect],
    qc: &[usize],
) -> Option<Violation> {
    let val = crate::geom::to_dbu(rule.value);
    let left = |ps: &[Rect]| -> Vec<Rect> {
        ps.iter()
            .map(|r| Rect::new(-r.x1, r.y0, -r.x0, r.y1))
            .collect()
    };
    match rule.kind {
        RuleKind::Spacing => {
            // Cheap rejections first: the gap across the edge is at least the
            // sum of both sides' smallest inward depth (u); faces are sorted by
            // v, so only shapes within `val` along the edge are paired.
            let min_q = qs.iter().map(|r| r.x0).min()?;
            let min_p = ps.iter().map(|r| r.x0).min()?;
            if min_p + min_q >= val {
                return None;
            }
            let max_len_q = qs.iter().map(|r| r.height()).max().unwrap_or(0);
            // Shapes of one polygon (connected through the other side, e.g. via
            // a shared rail) are not a spacing pair: label connected pieces.
            let same_layer = rule.layers.len() == 1;
            let mut comp: Option<Vec<usize>> = None;
            for (i, a) in ps.iter().enumerate() {
                if a.x0 + min_q >= val {
                    continue;
                }
                let la = Rect::new(-a.x1, a.y0, -a.x0, a.y1);
                let start = qs.partition_point(|b| b.y0 < a.y0 - val - max_len_q);
                for (j, b) in qs.iter().enumerate().skip(start) {
                    if b.y0 >= a.y1 + val {
                        break;
                    }
                    let g2 = la.gap2(b);
                    if g2 == 0 || g2 >= val * val {
                        continue;
                    }
                    // Components only when a candidate exists: most pairs have none.
                    let c = comp.get_or_insert_with(|| {
                        if same_layer {
                            joined(ps, pc, qs, qc)
                        } else {
                            Vec::new()
                        }
                    });
                    if !same_layer || c[pc[i]] != c[ps.len() + qc[j]] {
                        let gap = (g2 as f64).sqrt() / 1000.0;
                        return Some(Violation {
                            rule: ri,
                            p,
                            q,
                            u: -la.x1.max(b.x0.min(0)),
                            v: la.y0.max(b.y0).min(la.y1),
                            msg: format!("gap {gap:.3} < {} um", rule.value),
                        });
                    }
                }
            }
            None
        }
        RuleKind::Width => {
            // A neck through the edge: y-intervals at x=0 fed by both sides.
            let col = |rs: &[Rect], left_side: bool| {
                let mut v: Vec<(i64, i64)> = rs
                    .iter()
                    .filter(|r| {
                        if left_side {
                            r.x1 >= 0 && r.x0 < 0
                        } else {
                            r.x0 <= 0 && r.x1 > 0
                        }
                    })
                    .map(|r| (r.y0, r.y1))
                    .collect();
                v.sort_unstable();
                v
            };
            if ps.iter().all(|r| r.x0 > 0) || qs.iter().all(|r| r.x0 > 0) {
                return None;
            }
            let (lc, rc) = (col(&left(ps), true), col(qs, false));
            if lc.is_empty() || rc.is_empty() {
                return None;
            }
            let merge_iv = |v: &[(i64, i64)]| {
                let mut m: Vec<(i64, i64)> = Vec::new();
                for &(a, b) in v {
                    match m.last_mut() {
                        Some(l) if a <= l.1 => l.1 = l.1.max(b),
                        _ => m.push((a, b)),
                    }
                }
                m
            };
            // The connection through the edge is where both sides meet; a short
            // overlap puts two concave corners closer than the width rule.
            for &(a0, a1) in &merge_iv(&lc) {
                for &(b0, b1) in &merge_iv(&rc) {
                    let (lo, hi) = (a0.max(b0), a1.min(b1));
                    if hi > lo && hi - lo < val {
                        return Some(Violation {
                            rule: ri,
                            p,
                            q,
                            u: 0,
                            v: lo,
                            msg: format!(
                                "width {:.3} < {} um across the edge",
                                (hi - lo) as f64 / 1000.0,
                                rule.value
                            ),
                        });
                    }
                }
            }
            None
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::profile::RuleKind;

    fn compare(
        rule: &Rule,
        ri: usize,
        p: usize,
        ps: &[Rect],
        q: usize,
        qs: &[Rect],
    ) -> Option<Violation> {
        let (pc, qc) = (components(ps, &[]), components(qs, &[]));
        super::compare(rule, ri, p, ps, &pc, q, qs, &qc)
    }

    fn rule(kind: RuleKind, v: f64) -> Rule {
        Rule {
            id: "t.1".into(),
            kind,
            layers: vec!["met1".into()],
            value: v,
            description: "t".into(),
        }
    }

    #[test]
    fn spacing_across_edge_is_measured_from_both_sides() {
        // left shape ends 60 nm before the edge, right one starts 60 nm after it.
        let p = vec![Rect::new(60, 0, 500, 100)];
        let q = vec![Rect::new(60, 0, 500, 100)];
        assert!(compare(&rule(RuleKind::Spacing, 0.14), 0, 0, &p, 1, &q).is_some());
        assert!(compare(&rule(RuleKind::Spacing, 0.12), 0, 0, &p, 1, &q).is_none());
        // Touching across the edge merges: no spacing violation.
        let t = vec![Rect::new(0, 0, 500, 100)];
        assert!(compare(&rule(RuleKind::Spacing, 0.14), 0, 0, &t, 1, &t).is_none());
        // Close pieces joined through a shared rail are one polygon.
        let rail_l = vec![Rect::new(-100, 0, 100, 1000), Rect::new(0, 0, 300, 50)];
        let rail_r = vec![Rect::new(-100, 0, 100, 1000), Rect::new(0, 60, 300, 110)];
        assert!(compare(&rule(RuleKind::Spacing, 0.14), 0, 0, &rail_l, 1, &rail_r).is_none());
    }

    #[test]
    fn neck_across_edge_is_a_width_violation() {
        let p = vec![Rect::new(0, 0, 300, 200)];
        let q = vec![Rect::new(0, 150, 300, 400)];
        let v = compare(&rule(RuleKind::Width, 0.14), 0, 0, &p, 1, &q).unwrap();
        assert!(v.msg.contains("width"), "{}", v.msg);
        let q2 = vec![Rect::new(0, 0, 300, 400)];
        assert!(compare(&rule(RuleKind::Width, 0.14), 0, 0, &p, 1, &q2).is_none());
    }

    #[test]
    fn faces_round_trip() {
        let b = Rect::new(0, 0, 960, 3330);
        let r = Rect::new(900, 100, 950, 200);
        for f in FACES {
            let fr = f.to_face(&b, &r);
            let (x, y) = f.to_cell(&b, fr.x0, 0);
            assert!(x == r.x0 || x == r.x1 || y == r.y0 || y == r.y1, "{f:?}");
        }
        assert_eq!(Face::R.to_face(&b, &r).x0, 10);
    }
}
