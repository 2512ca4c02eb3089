//! `lef-pin-shape`: each LEF pin port rectangle lies on drawn metal of the
//! same layer (GDS, else .mag), and that metal belongs to the pin's net: the
//! electrically connected component under the rectangle (li1 - mcon - met1 -
//! via - met2, touching shapes joined) carries a label with the pin's name
//! somewhere, not necessarily on the rectangle itself. nwell ports must lie
//! on nwell; pwell ports have no GDS layer and are not compared.

use super::lef_common::per_macro;
use crate::geom::{boolean, Dsu, Layout, Op, Rect};
use crate::library::Library;
use crate::report::{CheckResult, Finding};
use std::collections::{BTreeMap, BTreeSet};

pub const ID: &str = "lef-pin-shape";
const COND: [&str; 3] = ["li1", "met1", "met2"];
const CUT: [&str; 2] = ["mcon", "via"];

/// Connectivity of a layout's conductors: (layer, rect, component) and the label texts per component.
pub struct Nets {
    pub items: Vec<(usize, Rect, usize)>,
    pub names: BTreeMap<usize, BTreeSet<String>>,
}

pub fn connect(l: &Layout) -> Nets {
    // kinds: 0..3 conductors, 3..5 cuts (cut c joins conductor c and c+1)
    let mut items: Vec<(usize, Rect)> = Vec::new();
    for (k, n) in COND.iter().enumerate() {
        items.extend(l.layer(n).iter().map(|r| (k, *r)));
    }
    for (k, n) in CUT.iter().enumerate() {
        items.extend(l.layer(n).iter().map(|r| (3 + k, *r)));
    }
    let mut order: Vec<usize> = (0..items.len()).collect();
    order.sort_by_key(|&i| items[i].1.x0);
    let mut d = Dsu::new(items.len());
    for a in 0..order.len() {
        let (ka, ra) = items[order[a]];
        for &j in &order[a + 1..] {
            let (kb, rb) = items[j];
            if rb.x0 > ra.x1 {
                break;
            }
            let linked = match (ka, kb) {
                (x, y) if x < 3 && y < 3 => x == y && ra.gap2(&rb) == 0,
                (x, c) | (c, x) if x < 3 && c >= 3 => {
                    (x == c - 3 || x == c - 2) && ra.intersect(&rb).is_some()
                }
                _ => false,
            };
            if linked {
                d.join(order[a], j);
            }
        }
    }
    let items: Vec<(usize, Rect, usize)> = items
        .iter()
        .enumerate()
        .filter(|(_, (k, _))| *k < 3)
        .map(|(i, &(k, r))| (k, r, d.find(i)))
        .collect();
    let mut names: BTreeMap<usize, BTreeSet<String>> = BTreeMap::new();
    for lab in &l.labels {
        let Some(k) = COND.iter().position(|c| *c == lab.layer) else {
            continue;
        };
        let (x, y) = (
            (lab.rect.x0 + lab.rect.x1) / 2,
            (lab.rect.y0 + lab.rect.y1) / 2,
        );
        for (kk, r, comp) in &items {
            if *kk == k && r.contains_pt(x, y) {
                names.entry(*comp).or_default().insert(lab.text.clone());
            }
        }
    }
    Nets { items, names }
}

pub fn run(lib: &Library) -> BTreeMap<String, CheckResult> {
    per_macro(lib, ID, |c, m| {
        let (lay, src) = lib.primary(c);
        let nets = connect(lay);
        let mut f = Vec::new();
        let mut pwell = 0;
        for p in &m.pins {
            for s in &p.shapes {
                let r = s.rect;
                if s.layer == "pwell" {
                    pwell += 1;
                    continue;
                }
                let Some(k) = COND.iter().position(|c| *c == s.layer) else {
                    if s.layer == "nwell" && !boolean(&[r], lay.layer("nwell"), Op::Sub).is_empty()
                    {
                        f.push(
                            Finding::new(format!(
                                "pin {} nwell port is not on {src} nwell",
                                p.name
                            ))
                            .at(r.x0, r.y0),
                        );
                    }
                    continue;
                };
                let off = boolean(&[r], lay.layer(&s.layer), Op::Sub);
                if let Some(o) = off.first() {
                    f.push(
                        Finding::new(format!(
                            "pin {} {} rect ({:.3} {:.3} {:.3} {:.3}) is not on {src} {} metal",
                            p.name,
                            s.layer,
                            r.x0 as f64 / 1e3,
                            r.y0 as f64 / 1e3,
                            r.x1 as f64 / 1e3,
                            r.y1 as f64 / 1e3,
                            s.layer
                        ))
                        .at(o.x0, o.y0),
                    );
                    continue;
                }
                let comps: BTreeSet<usize> = nets
                    .items
                    .iter()
                    .filter(|(kk, q, _)| *kk == k && q.intersect(&r).is_some())
                    .map(|x| x.2)
                    .collect();
                let names: BTreeSet<&String> = comps
                    .iter()
                    .filter_map(|c| nets.names.get(c))
                    .flatten()
                    .collect();
                if !names.iter().any(|n| **n == p.name) {
                    let on = if names.is_empty() {
                        "unlabelled metal".to_string()
                    } else {
                        format!(
                            "net {}",
                            names
                                .iter()
                                .map(|s| s.as_str())
                                .collect::<Vec<_>>()
                                .join("/")
                        )
                    };
                    f.push(
                        Finding::new(format!(
                            "pin {} {} rect lies on {on}, not on net {}",
                            p.name, s.layer, p.name
                        ))
                        .at(r.x0, r.y0),
                    );
                }
            }
        }
        let mut res = CheckResult::from_findings(ID, f);
        if pwell > 0 {
            res = res.with_note(format!(
                "{pwell} pwell port rect(s) not compared (pwell has no GDS layer)"
            ));
        }
        res
    })
}
