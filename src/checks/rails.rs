//! `rails`: met1 VGND/VPWR rails of the profile width, centred at the
//! profile y, across the whole cell, exactly that wide where they meet the
//! cell edges (so neighbours continue them), and labelled with their net.

use crate::geom::{boolean, merge, to_dbu, Op, Rect};
use crate::library::{Cell, Library};
use crate::profile::Profile;
use crate::report::{CheckResult, Finding};

pub const ID: &str = "rails";

pub fn check(lib: &Library, profile: &Profile, cell: &Cell) -> CheckResult {
    let (lay, src) = lib.primary(cell);
    let Some(b) = cell.mag_layout.boundary.or(lay.boundary) else {
        return CheckResult::skipped(ID, "no cell boundary");
    };
    if profile.rails.is_empty() {
        return CheckResult::skipped(ID, "profile has no rails");
    }
    let met1 = merge(lay.layer("met1"));
    let mut f = Vec::new();
    for rail in &profile.rails {
        let (y, hw) = (b.y0 + to_dbu(rail.y), to_dbu(rail.met1_width) / 2);
        let band = Rect::new(b.x0, y - hw, b.x1, y + hw);
        let missing = boolean(&[band], &met1, Op::Sub);
        if let Some(m) = missing.first() {
            f.push(
                Finding::new(format!(
                    "{src}: met1 {} rail ({:.3} um wide at y={:.3}) not covered",
                    rail.net, rail.met1_width, rail.y
                ))
                .at(m.x0, m.y0),
            );
        }
        // At each edge the met1 touching the rail must be exactly the band.
        for x in [b.x0, b.x1 - 1] {
            let col = Rect::new(x, y - 4 * hw, x + 1, y + 4 * hw);
            let have: Vec<Rect> = boolean(&met1, &[col], Op::And);
            let touching: Vec<Rect> = have
                .into_iter()
                .filter(|r| r.y0 <= y + hw && r.y1 >= y - hw)
                .collect();
            let want = boolean(&[band], &[col], Op::And);
            if !touching.is_empty() && merge(&touching) != want {
                let r = merge(&touching)[0];
                f.push(
                    Finding::new(format!(
                        "{src}: {} rail at the cell edge spans y {:.3}..{:.3}, not {:.3}..{:.3}",
                        rail.net,
                        r.y0 as f64 / 1e3,
                        r.y1 as f64 / 1e3,
                        (y - hw) as f64 / 1e3,
                        (y + hw) as f64 / 1e3
                    ))
                    .at(x, r.y0),
                );
            }
        }
        let labelled = cell
            .mag_layout
            .labels
            .iter()
            .chain(lay.labels.iter())
            .any(|l| {
                l.text == rail.net
                    && l.layer == "met1"
                    && l.rect.x0 <= band.x1
                    && l.rect.x1 >= band.x0
                    && l.rect.y0 <= band.y1
                    && l.rect.y1 >= band.y0
            });
        if !labelled {
            f.push(Finding::new(format!("no met1 label {} on its rail", rail.net)).at(band.x0, y));
        }
    }
    CheckResult::from_findings(ID, f)
}
