//! SVG picture of a routing grid: shapes per layer (OBS hatched grey),
//! lattice points, access points (rings) and routes (polylines, vias as
//! squares). For a human reading a pin-access or array-route failure.

use super::{Grid, Route, NL};
use crate::geom::Rect;
use std::fmt::Write;

const FILL: [&str; NL] = ["#7fb3ff", "#ff9f80", "#9fdf9f"];
const ROUTE: [&str; 8] = [
    "#d00000", "#0050d0", "#008000", "#a000a0", "#d07000", "#007070", "#505050", "#b0b000",
];

/// `marks`: access points (x, y) in nm; `failed`: nm points to flag in red.
pub fn render(
    g: &Grid,
    title: &str,
    cells: &[(String, Rect)],
    marks: &[(i64, i64)],
    routes: &[Route],
    failed: &[(i64, i64)],
) -> String {
    let a = g.area.grow(300);
    let s = 0.25; // px per nm -> 250 px/um
    let (w, h) = (
        (a.width() as f64 * s) as i64,
        (a.height() as f64 * s) as i64 + 30,
    );
    let px = |x: i64| (x - a.x0) as f64 * s;
    let py = |y: i64| (a.y1 - y) as f64 * s + 30.0;
    let mut o = String::new();
    let _ = writeln!(
        o,
        r#"<svg xmlns="http://www.w3.org/2000/svg" width="{w}" height="{h}" font-family="monospace" font-size="12">"#
    );
    let _ = writeln!(
        o,
        r##"<defs><pattern id="obs" width="8" height="8" patternUnits="userSpaceOnUse"><path d="M0,8 L8,0" stroke="#444" stroke-width="1.5"/></pattern></defs>"##
    );
    let _ = writeln!(
        o,
        r#"<rect width="100%" height="100%" fill="white"/><text x="6" y="18">{}</text>"#,
        esc(title)
    );
    let rect = |o: &mut String, r: &Rect, style: &str| {
        let _ = writeln!(
            o,
            r#"<rect x="{:.1}" y="{:.1}" width="{:.1}" height="{:.1}" {style}/>"#,
            px(r.x0),
            py(r.y1),
            r.width() as f64 * s,
            r.height() as f64 * s
        );
    };
    for (name, r) in cells {
        rect(
            &mut o,
            r,
            r#"fill="none" stroke="black" stroke-dasharray="6,4""#,
        );
        let _ = writeln!(
            o,
            r#"<text x="{:.1}" y="{:.1}">{}</text>"#,
            px(r.x0) + 3.0,
            py(r.y1) + 14.0,
            esc(name)
        );
    }
    for (l, fill) in FILL.iter().enumerate() {
        for sh in g.shapes.iter().filter(|x| x.layer == l) {
            let style = match sh.net {
                None => format!(r#"fill="url(#obs)" stroke="{}" fill-opacity="0.6""#, fill),
                Some(_) => format!(r#"fill="{}" fill-opacity="0.45" stroke="{}""#, fill, fill),
            };
            rect(&mut o, &sh.rect, &style);
        }
    }
    for &x in &g.xs {
        let _ = writeln!(
            o,
            r##"<line x1="{:.1}" y1="{:.1}" x2="{:.1}" y2="{:.1}" stroke="#ccc" stroke-width="0.5"/>"##,
            px(x),
            py(g.area.y0),
            px(x),
            py(g.area.y1)
        );
    }
    for &y in &g.ys {
        let _ = writeln!(
            o,
            r##"<line x1="{:.1}" y1="{:.1}" x2="{:.1}" y2="{:.1}" stroke="#ccc" stroke-width="0.5"/>"##,
            px(g.area.x0),
            py(y),
            px(g.area.x1),
            py(y)
        );
    }
    for &(x, y) in marks {
        let _ = writeln!(
            o,
            r#"<circle cx="{:.1}" cy="{:.1}" r="7" fill="none" stroke="black" stroke-width="2"/>"#,
            px(x),
            py(y)
        );
    }
    for (k, r) in routes.iter().enumerate() {
        let c = ROUTE[k % ROUTE.len()];
        let pts: Vec<String> = r
            .path
            .iter()
            .map(|&n| g.xy(n))
            .map(|(x, y)| format!("{:.1},{:.1}", px(x), py(y)))
            .collect();
        let _ = writeln!(
            o,
            r#"<polyline points="{}" fill="none" stroke="{c}" stroke-width="3"/>"#,
            pts.join(" ")
        );
        for w in r.path.windows(2) {
            if g.at(w[0]).0 != g.at(w[1]).0 {
                let (x, y) = g.xy(w[0]);
                let _ = writeln!(
                    o,
                    r#"<rect x="{:.1}" y="{:.1}" width="8" height="8" fill="{c}"/>"#,
                    px(x) - 4.0,
                    py(y) - 4.0
                );
            }
        }
    }
    for &(x, y) in failed {
        let _ = writeln!(
            o,
            r#"<circle cx="{:.1}" cy="{:.1}" r="10" fill="none" stroke="red" stroke-width="3"/>"#,
            px(x),
            py(y)
        );
    }
    let _ = writeln!(
        o,
        r#"<text x="6" y="{}" font-size="10">li1 blue, met1 orange, met2 green; hatched = OBS; rings = access points; lines = routes (squares = vias)</text>"#,
        h - 4
    );
    o += "</svg>\n";
    o
}

fn esc(s: &str) -> String {
    s.replace('&', "&amp;")
        .replace('<', "&lt;")
        .replace('>', "&gt;")
}
