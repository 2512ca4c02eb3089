//! `mag-gds`: the .mag and the GDS struct of a cell agree on the layers that
//! map one to one (drawn layers by area XOR; cut layers by "every GDS cut lies
//! in a .mag contact and every .mag contact holds a cut", because cifoutput
//! turns a contact rectangle into an array of cuts), the boundary, and labels
//! and pins.

use crate::geom::{boolean, merge, Op};
use crate::library::{Cell, Library};
use crate::report::{CheckResult, Finding};

pub const ID: &str = "mag-gds";
const DRAWN: &[&str] = &["nwell", "diff", "tap", "poly", "li1", "met1", "met2"];
const CUTS: &[&str] = &["licon1", "mcon", "via"];
const PIN_LAYERS: &[&str] = &["nwell", "poly", "li1", "met1", "met2"];

pub fn check(lib: &Library, cell: &Cell) -> CheckResult {
    let Some(g) = &lib.gds else {
        return CheckResult::skipped(ID, lib.gds_note.clone().unwrap_or_else(|| "no GDS".into()));
    };
    let Some(gl) = g.layouts.get(&cell.name) else {
        return CheckResult::from_findings(
            ID,
            vec![Finding::new(format!("no struct {} in the GDS", cell.name))],
        );
    };
    let m = &cell.mag_layout;
    let mut f = Vec::new();
    if m.boundary != gl.boundary {
        f.push(Finding::new(format!(
            "boundary differs: mag {:?}, gds {:?}",
            m.boundary.map(|b| [b.x0, b.y0, b.x1, b.y1]),
            gl.boundary.map(|b| [b.x0, b.y0, b.x1, b.y1])
        )));
    }
    for l in DRAWN {
        let x = boolean(m.layer(l), gl.layer(l), Op::Xor);
        if let Some(r) = x.first() {
            let area: i128 = x
                .iter()
                .map(|r| r.width() as i128 * r.height() as i128)
                .sum();
            f.push(
                Finding::new(format!(
                    "{l}: mag and gds differ by {:.4} um2 in {} piece(s)",
                    area as f64 / 1e6,
                    x.len()
                ))
                .at(r.x0, r.y0),
            );
        }
    }
    for l in CUTS {
        let contacts = merge(m.layer(l));
        let cuts = gl.layer(l);
        if let Some(c) = cuts
            .iter()
            .find(|c| !boolean(&[**c], &contacts, Op::Sub).is_empty())
        {
            f.push(Finding::new(format!("{l}: gds cut outside every mag contact")).at(c.x0, c.y0));
        }
        // Raw contact rectangles: a merged region splits into slabs that need not hold a whole cut.
        if let Some(c) = m
            .layer(l)
            .iter()
            .find(|c| !cuts.iter().any(|k| c.intersect(k).is_some()))
        {
            f.push(Finding::new(format!("{l}: mag contact without a gds cut")).at(c.x0, c.y0));
        }
    }
    for lab in &m.labels {
        if lab.layer == "none" || lab.layer == "pwell" && lab.port.is_none() {
            continue;
        }
        let near = |r: &crate::geom::Rect| r.grow(1);
        let found = gl.labels.iter().any(|t| {
            t.text == lab.text
                && t.layer == lab.layer
                && near(&lab.rect).contains_pt(t.rect.x0, t.rect.y0)
        });
        if !found {
            f.push(
                Finding::new(format!(
                    "label {} on {}: no matching gds text",
                    lab.text, lab.layer
                ))
                .at(lab.rect.x0, lab.rect.y0),
            );
        }
        // cifoutput writes a pin shape only for a label with area.
        if lab.port.is_some() && !lab.rect.is_empty() && PIN_LAYERS.contains(&lab.layer.as_str()) {
            let pins = gl.layer(&format!("{}.pin", lab.layer));
            if !pins
                .iter()
                .any(|p| p.grow(1).contains_pt(lab.rect.x0, lab.rect.y0))
            {
                f.push(
                    Finding::new(format!(
                        "port {} on {}: no gds pin shape",
                        lab.text, lab.layer
                    ))
                    .at(lab.rect.x0, lab.rect.y0),
                );
            }
        }
    }
    CheckResult::from_findings(ID, f)
}
