//! `site-width`: the cell boundary (FIXED_BBOX) is a whole number of sites wide.

use crate::library::Cell;
use crate::profile::Profile;
use crate::report::{CheckResult, Finding};

pub const ID: &str = "site-width";

pub fn check(profile: &Profile, cell: &Cell) -> CheckResult {
    let Some(b) = cell.mag_layout.boundary else {
        return CheckResult::from_findings(
            ID,
            vec![Finding::new(
                "no FIXED_BBOX property: cell boundary unknown",
            )],
        );
    };
    let s = profile.site_w();
    let w = b.width();
    let f = if w <= 0 || w % s != 0 {
        vec![Finding::new(format!(
            "width {:.3} um is not a multiple of the {:.3} um site",
            w as f64 / 1e3,
            s as f64 / 1e3
        ))
        .at(b.x1, b.y0)]
    } else {
        vec![]
    };
    CheckResult::from_findings(ID, f)
}
