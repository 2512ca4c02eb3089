//! `pin-access`: every signal pin of a cell has at least two distinct
//! on-grid access points in the cell's LEF abstract. An access point is a
//! lattice node (li1/met2 x track x met1 y track, see `router`) on a pin
//! shape where the via cut to the next layer up lies inside the pin and the
//! via's landing pads keep the tech LEF spacing from every other pin, the
//! rails and OBS (met2 pins: the node's wire). The access points are in the
//! JSON (`results`), one entry per signal pin.

use super::lef_common::{
    lef_of, pin_nodes, place_shapes, route_setup, um, write_svg, Nets, Orient, RouteSetup,
};
use crate::geom::Rect;
use crate::lef::LefMacro;
use crate::library::Library;
use crate::profile::Profile;
use crate::report::{CheckResult, Finding};
use crate::router::{layer_index, svg, Grid, LAYERS};
use rayon::prelude::*;
use serde_json::json;
use std::collections::BTreeMap;

pub const ID: &str = "pin-access";
pub const MIN_POINTS: usize = 2;

/// One pin's access points (x, y in nm; layer name).
#[derive(Debug, Clone)]
pub struct PinAccess {
    pub pin: String,
    pub points: Vec<(&'static str, i64, i64)>,
    /// Pin-layer nodes inside the pin whose via is blocked (for the message).
    pub blocked: usize,
}

pub fn analyse(m: &LefMacro, setup: &RouteSetup) -> (Grid, Vec<PinAccess>) {
    let (w, h) = super::lef_common::size(m);
    let mut shapes = Vec::new();
    let mut nets = Nets::default();
    let ids = place_shapes(m, Orient::N, 0, 0, &mut nets, &mut shapes);
    let g = Grid::new(
        setup.tech.clone(),
        setup.lattice,
        Rect::new(0, 0, w, h),
        shapes,
    );
    let mut out = Vec::new();
    for (p, &net) in m.pins.iter().zip(&ids) {
        if p.is_supply() {
            continue;
        }
        let rects: Vec<(usize, Rect)> = p
            .shapes
            .iter()
            .filter_map(|s| layer_index(&s.layer).map(|l| (l, s.rect)))
            .collect();
        let nodes = pin_nodes(&g, net, &rects);
        let mut points: Vec<(&'static str, i64, i64)> = nodes
            .iter()
            .filter(|(_, ok)| *ok)
            .map(|(a, _)| (LAYERS[a.layer], a.x, a.y))
            .collect();
        points.sort_by_key(|p| (p.1, p.2, p.0));
        points.dedup_by_key(|p| (p.1, p.2));
        out.push(PinAccess {
            pin: p.name.clone(),
            points,
            blocked: nodes.iter().filter(|(_, ok)| !*ok).count(),
        });
    }
    (g, out)
}

pub fn check_macro(m: &LefMacro, setup: &RouteSetup) -> CheckResult {
    let (g, pins) = analyse(m, setup);
    let mut f = Vec::new();
    let mut results = Vec::new();
    for p in &pins {
        let n = p.points.len();
        if n < MIN_POINTS {
            let why = if n == 0 && p.blocked == 0 {
                "no track crossing on the pin holds a whole via cut".to_string()
            } else if p.blocked > 0 {
                format!(
                    "{} crossing(s) on the pin are blocked by spacing to other pins, rails or OBS",
                    p.blocked
                )
            } else {
                "the pin covers only this one track crossing with room for a via cut".to_string()
            };
            let mut fi = Finding::new(format!(
                "pin {}: {n} access point(s), need {MIN_POINTS}: {why}",
                p.pin
            ))
            .rule("pin-access.2");
            if let Some(&(_, x, y)) = p.points.first() {
                fi = fi.at(x, y);
            } else if let Some(r) = m.pin(&p.pin).and_then(|q| q.shapes.first()) {
                fi = fi.at(r.rect.x0, r.rect.y0);
            }
            f.push(fi);
        }
        results.push(json!({
            "pin": p.pin,
            "pass": n >= MIN_POINTS,
            "access_points": p.points.iter().map(|(l, x, y)| json!({"layer": l, "x": um(*x), "y": um(*y)})).collect::<Vec<_>>(),
        }));
    }
    if super::lef_common::SVG_DIR.get().is_some() {
        let marks: Vec<(i64, i64)> = pins
            .iter()
            .flat_map(|p| p.points.iter().map(|&(_, x, y)| (x, y)))
            .collect();
        let bad: Vec<(i64, i64)> = f
            .iter()
            .filter_map(|x| x.at)
            .map(|[x, y]| ((x * 1000.0).round() as i64, (y * 1000.0).round() as i64))
            .collect();
        let (w, h) = super::lef_common::size(m);
        let text = svg::render(
            &g,
            &format!("{} pin-access", m.name),
            &[(m.name.clone(), Rect::new(0, 0, w, h))],
            &marks,
            &[],
            &bad,
        );
        write_svg(&format!("{}.pin-access.svg", m.name), &text);
    }
    let mut r = CheckResult::from_findings(ID, f);
    r.results = results;
    if pins.is_empty() {
        r = r.with_note("no signal pins");
    }
    r
}

pub fn run(lib: &Library, profile: &Profile) -> BTreeMap<String, CheckResult> {
    let names: Vec<&str> = lib.cells.iter().map(|c| c.name.as_str()).collect();
    let lef = match lef_of(lib) {
        Ok(l) => l,
        Err(e) => {
            return names
                .iter()
                .map(|n| (n.to_string(), CheckResult::skipped(ID, e.clone())))
                .collect()
        }
    };
    let setup = match route_setup(profile) {
        Ok(s) => s,
        Err(e) => {
            return names
                .iter()
                .map(|n| (n.to_string(), CheckResult::skipped(ID, e.clone())))
                .collect()
        }
    };
    names
        .par_iter()
        .map(|n| {
            let r = match lef.get(n) {
                Some(m) => check_macro(m, &setup),
                None => CheckResult::skipped(ID, "no LEF macro (see lef-macro)"),
            };
            (n.to_string(), r)
        })
        .collect()
}
