//! `cell-height`: the cell boundary is exactly one row (site height) tall.

use crate::library::Cell;
use crate::profile::Profile;
use crate::report::{CheckResult, Finding};

pub const ID: &str = "cell-height";

pub fn check(profile: &Profile, cell: &Cell) -> CheckResult {
    let Some(b) = cell.mag_layout.boundary else {
        return CheckResult::from_findings(
            ID,
            vec![Finding::new(
                "no FIXED_BBOX property: cell boundary unknown",
            )],
        );
    };
    let h = profile.site_h();
    let f = if b.height() != h {
        vec![Finding::new(format!(
            "height {:.3} um, row is {:.3} um",
            b.height() as f64 / 1e3,
            h as f64 / 1e3
        ))
        .at(b.x0, b.y1)]
    } else {
        vec![]
    };
    CheckResult::from_findings(ID, f)
}
