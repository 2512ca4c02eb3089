//! `array-route`: can every signal pin of a cell be routed out when the cell
//! sits in a real row? The array is three rows sharing rails: the middle row
//! is [left neighbour][cell][right neighbour], the rows above and below are
//! the same three cells mirrored about x (FS), so rails and neighbours' pins
//! and OBS all sit where a placer would put them. Neighbours are the worst
//! case from the library: for the left (right) side, the macro and
//! orientation (N or FN) with the most pin and OBS area on li1/met1 within
//! two track pitches of its right (left) edge. The cell is tried in both
//! orientations (N and FN).
//!
//! Every signal pin of the cell is routed at once (no shared nodes, see
//! `router::route_all`) from its pin nodes to the row edge: a met2 node
//! outside the cell's row (above its VPWR or below its VGND rail), or a met1
//! node at the left/right end of the array. The routes, the order that
//! worked and any pin that failed are in the JSON `results`.

use super::lef_common::{
    lef_of, pin_nodes, place_shapes, route_setup, size, um, write_svg, Nets, Orient, RouteSetup,
};
use crate::geom::Rect;
use crate::lef::{LefLib, LefMacro};
use crate::library::Library;
use crate::profile::Profile;
use crate::report::{CheckResult, Finding};
use crate::router::{layer_index, route_all, svg, Costs, Grid, NetReq, NodeId, Route, LAYERS};
use rayon::prelude::*;
use serde_json::json;
use std::collections::BTreeMap;

pub const ID: &str = "array-route";

/// Pin + OBS area (li1, met1) of a placed macro within `band` of one edge.
fn edge_score(m: &LefMacro, o: Orient, right_edge: bool, band: i64) -> i128 {
    let (w, h) = size(m);
    let strip = if right_edge {
        Rect::new(w - band, 0, w, h)
    } else {
        Rect::new(0, 0, band, h)
    };
    let shapes = m
        .pins
        .iter()
        .filter(|p| !p.is_supply())
        .flat_map(|p| p.shapes.iter())
        .chain(m.obs.iter());
    shapes
        .filter(|s| s.layer == "li1" || s.layer == "met1")
        .filter_map(|s| o.place(&s.rect, w, h, 0, 0).intersect(&strip))
        .map(|r| r.width() as i128 * r.height() as i128)
        .sum()
}

/// (left neighbour, right neighbour) worst cases among `cands`.
/// A placed neighbour: macro and orientation.
pub type Placed<'a> = (&'a LefMacro, Orient);

pub fn worst_neighbours<'a>(cands: &[&'a LefMacro], band: i64) -> Option<(Placed<'a>, Placed<'a>)> {
    let pick = |right_edge: bool| {
        cands
            .iter()
            .flat_map(|m| [Orient::N, Orient::FN].map(|o| (*m, o)))
            .max_by_key(|(m, o)| {
                (
                    edge_score(m, *o, right_edge, band),
                    std::cmp::Reverse(m.name.clone()),
                )
            })
    };
    Some((pick(true)?, pick(false)?))
}

pub struct ArrayResult {
    pub orient: Orient,
    pub left: String,
    pub right: String,
    pub pins: Vec<String>,
    pub routes: Vec<Option<Route>>,
    pub failed: Option<usize>,
    pub orders_tried: usize,
    pub grid: Grid,
    pub cells: Vec<(String, Rect)>,
}

pub fn route_cell(
    m: &LefMacro,
    o: Orient,
    left: (&LefMacro, Orient),
    right: (&LefMacro, Orient),
    setup: &RouteSetup,
) -> ArrayResult {
    let (wl, h) = size(left.0);
    let (wc, _) = size(m);
    let (wr, _) = size(right.0);
    let total = wl + wc + wr;
    let mut shapes = Vec::new();
    let mut nets = Nets::default();
    let mut cells = Vec::new();
    let mut centre_ids = Vec::new();
    let row: [(&LefMacro, Orient, i64); 3] =
        [(left.0, left.1, 0), (m, o, wl), (right.0, right.1, wl + wc)];
    for (dy, flip) in [(0, false), (h, true), (-h, true)] {
        for (k, &(mac, mo, dx)) in row.iter().enumerate() {
            let mo = if flip {
                match mo {
                    Orient::N => Orient::FS,
                    _ => Orient::S,
                }
            } else {
                mo
            };
            let ids = place_shapes(mac, mo, dx, dy, &mut nets, &mut shapes);
            let (w, _) = size(mac);
            cells.push((
                format!("{} {}", mac.name, mo.name()),
                Rect::new(dx, dy, dx + w, dy + h),
            ));
            if k == 1 && dy == 0 {
                centre_ids = ids;
            }
        }
    }
    let g = Grid::new(
        setup.tech.clone(),
        setup.lattice,
        Rect::new(0, -h, total, 2 * h),
        shapes,
    );
    let (nx, ny) = (g.nx(), g.ny());
    let ys = g.ys.clone();
    let target = move |n: NodeId| -> bool {
        let l = n / (nx * ny);
        let i = n % nx;
        let y = ys[(n / nx) % ny];
        (l == 2 && (y < 0 || y > h)) || (l == 1 && (i == 0 || i + 1 == nx))
    };
    let mut pins = Vec::new();
    let mut reqs = Vec::new();
    for (p, &net) in m.pins.iter().zip(&centre_ids) {
        if p.is_supply() {
            continue;
        }
        let rects: Vec<(usize, Rect)> = p
            .shapes
            .iter()
            .filter_map(|s| layer_index(&s.layer).map(|l| (l, o.place(&s.rect, wc, h, wl, 0))))
            .collect();
        let sources: Vec<NodeId> = pin_nodes(&g, net, &rects)
            .into_iter()
            .map(|(a, _)| a.node)
            .collect();
        pins.push(p.name.clone());
        reqs.push(NetReq {
            net,
            name: p.name.clone(),
            sources,
            is_target: &target,
        });
    }
    let all = route_all(&g, &reqs, &Costs::default());
    ArrayResult {
        orient: o,
        left: format!("{} {}", left.0.name, left.1.name()),
        right: format!("{} {}", right.0.name, right.1.name()),
        pins,
        routes: all.routes,
        failed: all.failed,
        orders_tried: all.orders_tried,
        grid: g,
        cells,
    }
}

/// Bends of a route, as {layer, x, y} in um.
fn corners(g: &Grid, r: &Route) -> Vec<serde_json::Value> {
    let p = &r.path;
    let mut out = Vec::new();
    for k in 0..p.len() {
        let keep = k == 0 || k + 1 == p.len() || {
            let (a, b, c) = (g.at(p[k - 1]), g.at(p[k]), g.at(p[k + 1]));
            let d1 = (
                b.0 as i64 - a.0 as i64,
                b.1 as i64 - a.1 as i64,
                b.2 as i64 - a.2 as i64,
            );
            let d2 = (
                c.0 as i64 - b.0 as i64,
                c.1 as i64 - b.1 as i64,
                c.2 as i64 - b.2 as i64,
            );
            d1 != d2
        };
        if keep {
            let (l, _, _) = g.at(p[k]);
            let (x, y) = g.xy(p[k]);
            out.push(json!({"layer": LAYERS[l], "x": um(x), "y": um(y)}));
        }
    }
    out
}

pub fn check_macro(
    m: &LefMacro,
    neighbours: ((&LefMacro, Orient), (&LefMacro, Orient)),
    setup: &RouteSetup,
) -> CheckResult {
    if !m.pins.iter().any(|p| !p.is_supply()) {
        return CheckResult::from_findings(ID, Vec::new()).with_note("no signal pins");
    }
    let mut f = Vec::new();
    let mut results = Vec::new();
    for o in [Orient::N, Orient::FN] {
        let a = route_cell(m, o, neighbours.0, neighbours.1, setup);
        let (wl, _) = size(neighbours.0 .0);
        for (k, pin) in a.pins.iter().enumerate() {
            let ok = a.routes[k].is_some();
            if !ok {
                let why = if a.failed == Some(k) && a.routes.iter().all(|r| r.is_none())
                    || a.routes.iter().filter(|r| r.is_some()).count() == 0
                {
                    "no path from any pin node to the row edge".to_string()
                } else {
                    format!(
                        "no path once the other pins are routed ({} orders tried)",
                        a.orders_tried
                    )
                };
                let mut fi = Finding::new(format!(
                    "orientation {}, neighbours {} | {}: pin {pin} not routed: {why}",
                    o.name(),
                    a.left,
                    a.right
                ))
                .rule("array-route.1");
                if let Some(s) = m.pin(pin).and_then(|p| p.shapes.first()) {
                    let r = o.place(&s.rect, size(m).0, size(m).1, 0, 0);
                    fi = fi.at(r.x0, r.y0);
                }
                f.push(fi);
            }
            results.push(json!({
                "orientation": o.name(),
                "left": a.left,
                "right": a.right,
                "pin": pin,
                "pass": ok,
                "cost": a.routes[k].as_ref().map(|r| r.cost),
                "route": a.routes[k].as_ref().map(|r| corners(&a.grid, r)),
            }));
        }
        if super::lef_common::SVG_DIR.get().is_some() {
            let routes: Vec<Route> = a.routes.iter().flatten().cloned().collect();
            let failed: Vec<(i64, i64)> = a
                .pins
                .iter()
                .enumerate()
                .filter(|(k, _)| a.routes[*k].is_none())
                .filter_map(|(_, p)| m.pin(p).and_then(|p| p.shapes.first()))
                .map(|s| {
                    let r = o.place(&s.rect, size(m).0, size(m).1, wl, 0);
                    ((r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2)
                })
                .collect();
            let text = svg::render(
                &a.grid,
                &format!("{} array-route {}", m.name, o.name()),
                &a.cells,
                &[],
                &routes,
                &failed,
            );
            write_svg(&format!("{}.array-route.{}.svg", m.name, o.name()), &text);
        }
    }
    let mut r = CheckResult::from_findings(ID, f);
    r.results = results;
    r.with_note(format!(
        "neighbours (worst case): left {}, right {}",
        format_args!("{} {}", neighbours.0 .0.name, neighbours.0 .1.name()),
        format_args!("{} {}", neighbours.1 .0.name, neighbours.1 .1.name())
    ))
}

fn row_macros<'a>(lib: &Library, lef: &'a LefLib) -> Vec<&'a LefMacro> {
    lib.cells
        .iter()
        .filter_map(|c| lef.get(&c.name))
        .filter(|m| m.size.is_some() && m.class.as_deref().is_some_and(|c| c.starts_with("CORE")))
        .collect()
}

pub fn run(lib: &Library, profile: &Profile) -> BTreeMap<String, CheckResult> {
    let names: Vec<&str> = lib.cells.iter().map(|c| c.name.as_str()).collect();
    let skip_all = |e: String| {
        names
            .iter()
            .map(|n| (n.to_string(), CheckResult::skipped(ID, e.clone())))
            .collect()
    };
    let lef = match lef_of(lib) {
        Ok(l) => l,
        Err(e) => return skip_all(e),
    };
    let setup = match route_setup(profile) {
        Ok(s) => s,
        Err(e) => return skip_all(e),
    };
    // Only cells of the row height take part.
    let h = crate::geom::to_dbu(profile.site.height);
    let cands: Vec<&LefMacro> = row_macros(lib, lef)
        .into_iter()
        .filter(|m| size(m).1 == h)
        .collect();
    let Some(nb) = worst_neighbours(&cands, 2 * setup.lattice.px) else {
        return skip_all("no row macros in the LEF".into());
    };
    names
        .par_iter()
        .map(|n| {
            let r = match lef.get(n) {
                Some(m) if size(m).1 == h => check_macro(m, nb, &setup),
                Some(_) => CheckResult::skipped(ID, "not a single-row-height macro"),
                None => CheckResult::skipped(ID, "no LEF macro (see lef-macro)"),
            };
            (n.to_string(), r)
        })
        .collect()
}
