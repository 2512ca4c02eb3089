//! `lef-obs`: on every routing layer (li1, met1, met2), all metal of the
//! cell (GDS, else .mag) is covered by the macro's pin shapes on that layer
//! or its OBS; metal the LEF does not show would be routed over.

use super::lef_common::per_macro;
use crate::geom::{boolean, Op, Rect};
use crate::library::Library;
use crate::report::{CheckResult, Finding};
use std::collections::BTreeMap;

pub const ID: &str = "lef-obs";
pub const LAYERS: &[&str] = &["li1", "met1", "met2"];

pub fn run(lib: &Library) -> BTreeMap<String, CheckResult> {
    per_macro(lib, ID, |c, m| {
        let (lay, src) = lib.primary(c);
        let mut f = Vec::new();
        for l in LAYERS {
            let mut cover: Vec<Rect> = m
                .pins
                .iter()
                .flat_map(|p| p.shapes.iter())
                .filter(|s| s.layer == *l)
                .map(|s| s.rect)
                .collect();
            cover.extend(m.obs_on(l));
            let left = boolean(lay.layer(l), &cover, Op::Sub);
            if let Some(r) = left.first() {
                let area: i128 = left
                    .iter()
                    .map(|r| r.width() as i128 * r.height() as i128)
                    .sum();
                f.push(
                    Finding::new(format!(
                        "{l}: {:.4} um2 of {src} metal in {} piece(s) is neither pin nor OBS",
                        area as f64 / 1e6,
                        left.len()
                    ))
                    .at(r.x0, r.y0),
                );
            }
        }
        CheckResult::from_findings(ID, f)
    })
}
