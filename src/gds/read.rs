//! Read a GDS library with gds21 and flatten each struct into a `Layout`.

use crate::error::{ArqError, ArqResult};
use crate::geom::{polygon_to_rects, Label, Layout, Rect, Transform};
use crate::layers::{gds_role, GdsRole};
use gds21::{GdsElement, GdsLibrary, GdsStrans, GdsStruct};
use rayon::prelude::*;
use std::collections::HashMap;
use std::path::Path;

/// Read a whole library. `from_bytes` on one `fs::read` because
/// `GdsLibrary::open` reads unbuffered (about 10x slower, see rust-foundation.md).
/// gds21 errors are not Send: they become strings here. gds21 can also panic
/// on some corrupt records, so the parse runs under catch_unwind.
pub fn read_library(path: &Path) -> ArqResult<GdsLibrary> {
    let bytes = std::fs::read(path).map_err(|e| ArqError::io(path, &e))?;
    let res =
        std::panic::catch_unwind(|| GdsLibrary::from_bytes(&bytes).map_err(|e| format!("{e}")));
    match res {
        Ok(Ok(lib)) => Ok(lib),
        Ok(Err(msg)) => Err(ArqError::Gds {
            path: path.to_path_buf(),
            msg: first_line(&msg),
        }),
        Err(_) => Err(ArqError::Gds {
            path: path.to_path_buf(),
            msg: "corrupt record (parser aborted)".into(),
        }),
    }
}

fn first_line(s: &str) -> String {
    let s = s.lines().next().unwrap_or("").to_string();
    if s.len() > 300 {
        format!("{}...", &s[..300])
    } else {
        s
    }
}

/// Flatten every struct into a Layout, in parallel. DBU must be 1 nm.
pub fn layouts_from_library(lib: &GdsLibrary, path: &Path) -> ArqResult<HashMap<String, Layout>> {
    let db = lib.units.db_unit();
    if (db - 1e-9).abs() > 1e-15 {
        return Err(ArqError::Gds {
            path: path.to_path_buf(),
            msg: format!("database unit {db} m, expected 1e-9 (1 nm)"),
        });
    }
    let by_name: HashMap<&str, &GdsStruct> =
        lib.structs.iter().map(|s| (s.name.as_str(), s)).collect();
    Ok(lib
        .structs
        .par_iter()
        .map(|s| {
            let mut l = Layout {
                name: s.name.clone(),
                ..Default::default()
            };
            flatten(s, &by_name, &Transform::IDENTITY, 0, &mut l, true);
            (s.name.clone(), l)
        })
        .collect())
}

fn strans_to(st: Option<&GdsStrans>, x: i32, y: i32, notes: &mut Vec<String>) -> Transform {
    let (x, y) = (x as i64, y as i64);
    let Some(st) = st else {
        return Transform {
            c: x,
            f: y,
            ..Transform::IDENTITY
        };
    };
    if st.mag.is_some_and(|m| (m - 1.0).abs() > 1e-9) {
        notes.push("reference with magnification != 1 treated as 1".into());
    }
    let ang = st.angle.unwrap_or(0.0);
    let q = ((ang / 90.0).round() as i64).rem_euclid(4);
    if (ang / 90.0 - (ang / 90.0).round()).abs() > 1e-9 {
        notes.push(format!(
            "reference rotated {ang} deg treated as {} deg",
            q * 90
        ));
    }
    let (ca, sa) = [(1, 0), (0, 1), (-1, 0), (0, -1)][q as usize];
    // Reflection about x first, then rotation (GDS STRANS order).
    let ry = if st.reflected { -1 } else { 1 };
    Transform {
        a: ca,
        b: -sa * ry,
        c: x,
        d: sa,
        e: ca * ry,
        f: y,
    }
}

fn flatten(
    s: &GdsStruct,
    lib: &HashMap<&str, &GdsStruct>,
    t: &Transform,
    depth: usize,
    out: &mut Layout,
    top: bool,
) {
    if depth > 32 {
        out.notes
            .push(format!("reference depth > 32 below {}; cut", s.name));
        return;
    }
    for e in &s.elems {
        match e {
            GdsElement::GdsBoundary(b) => {
                let pts: Vec<(i64, i64)> =
                    b.xy.iter()
                        .map(|p| t.apply(p.x as i64, p.y as i64))
                        .collect();
                out.vertices.extend(pts.iter().copied());
                add_poly(out, b.layer, b.datatype, &pts);
            }
            GdsElement::GdsBox(b) => {
                let pts: Vec<(i64, i64)> =
                    b.xy.iter()
                        .map(|p| t.apply(p.x as i64, p.y as i64))
                        .collect();
                out.vertices.extend(pts.iter().copied());
                add_poly(out, b.layer, b.boxtype, &pts);
            }
            GdsElement::GdsPath(p) => {
                let pts: Vec<(i64, i64)> =
                    p.xy.iter()
                        .map(|q| t.apply(q.x as i64, q.y as i64))
                        .collect();
                out.vertices.extend(pts.iter().copied());
                let hw = (p.width.unwrap_or(0).abs() / 2) as i64;
                let ext = if p.path_type == Some(2) { hw } else { 0 };
                for w in pts.windows(2) {
                    let ((xa, ya), (xb, yb)) = (w[0], w[1]);
                    let r = if ya == yb {
                        Rect::new(xa.min(xb) - ext, ya - hw, xa.max(xb) + ext, ya + hw)
                    } else if xa == xb {
                        Rect::new(xa - hw, ya.min(yb) - ext, xa + hw, ya.max(yb) + ext)
                    } else {
                        out.notes.push(format!(
                            "non-Manhattan path on {}/{} approximated by its box",
                            p.layer, p.datatype
                        ));
                        Rect::new(xa, ya, xb, yb).grow(hw)
                    };
                    add_rect(out, p.layer, p.datatype, r);
                }
            }
            GdsElement::GdsTextElem(x) => {
                let (px, py) = t.apply(x.xy.x as i64, x.xy.y as i64);
                if top {
                    if let GdsRole::Label(l) | GdsRole::Pin(l) | GdsRole::Drawing(l) =
                        gds_role(x.layer, x.texttype)
                    {
                        out.labels.push(Label {
                            text: x.string.clone(),
                            layer: l.into(),
                            rect: Rect::new(px, py, px, py),
                            port: None,
                        });
                    }
                }
            }
            GdsElement::GdsStructRef(r) => {
                let local = strans_to(r.strans.as_ref(), r.xy.x, r.xy.y, &mut out.notes);
                match lib.get(r.name.as_str()) {
                    Some(c) => flatten(c, lib, &t.compose(&local), depth + 1, out, false),
                    None => out
                        .notes
                        .push(format!("reference to missing struct {}", r.name)),
                }
            }
            GdsElement::GdsArrayRef(a) => {
                let Some(c) = lib.get(a.name.as_str()) else {
                    out.notes
                        .push(format!("array of missing struct {}", a.name));
                    continue;
                };
                let (o, pc, pr) = (&a.xy[0], &a.xy[1], &a.xy[2]);
                let (cols, rows) = (a.cols.max(1) as i32, a.rows.max(1) as i32);
                for i in 0..cols {
                    for j in 0..rows {
                        let x = o.x + (pc.x - o.x) / cols * i + (pr.x - o.x) / rows * j;
                        let y = o.y + (pc.y - o.y) / cols * i + (pr.y - o.y) / rows * j;
                        let local = strans_to(a.strans.as_ref(), x, y, &mut out.notes);
                        flatten(c, lib, &t.compose(&local), depth + 1, out, false);
                    }
                }
            }
            _ => {}
        }
    }
}

fn add_rect(out: &mut Layout, layer: i16, dt: i16, r: Rect) {
    match gds_role(layer, dt) {
        GdsRole::Drawing(n) => out.add(n, r),
        GdsRole::Pin(n) => out.add(&format!("{n}.pin"), r),
        GdsRole::Boundary => out.boundary = Some(out.boundary.map_or(r, |b| b.union_box(&r))),
        GdsRole::Label(_) | GdsRole::Other => {}
    }
}

fn add_poly(out: &mut Layout, layer: i16, dt: i16, pts: &[(i64, i64)]) {
    if matches!(gds_role(layer, dt), GdsRole::Other | GdsRole::Label(_)) {
        return;
    }
    match polygon_to_rects(pts) {
        Some(rs) => rs.into_iter().for_each(|r| add_rect(out, layer, dt, r)),
        None => {
            out.notes.push(format!(
                "non-Manhattan polygon on {layer}/{dt} approximated by its box"
            ));
            let (xs, ys): (Vec<i64>, Vec<i64>) = pts.iter().copied().unzip();
            let r = Rect::new(
                *xs.iter().min().unwrap(),
                *ys.iter().min().unwrap(),
                *xs.iter().max().unwrap(),
                *ys.iter().max().unwrap(),
            );
            add_rect(out, layer, dt, r);
        }
    }
}
