//! `grid`: every vertex on the manufacturing grid, in the .mag (converted to
//! nm through its magscale) and in the GDS. Magic silently rounds a finer
//! magscale on load, so this must read the text itself.

use crate::geom::Layout;
use crate::library::{Cell, Library};
use crate::profile::Profile;
use crate::report::{CheckResult, Finding};

pub const ID: &str = "grid";
const MAX_REPORTED: usize = 10;

fn scan(l: &Layout, what: &str, g: i64, f: &mut Vec<Finding>) {
    let off: Vec<&(i64, i64)> = l
        .vertices
        .iter()
        .filter(|(x, y)| x % g != 0 || y % g != 0)
        .collect();
    for (x, y) in off.iter().take(MAX_REPORTED) {
        f.push(
            Finding::new(format!(
                "{what} vertex ({:.4}, {:.4}) um is off the {} um grid",
                *x as f64 / 1e3,
                *y as f64 / 1e3,
                g as f64 / 1e3
            ))
            .at(*x, *y),
        );
    }
    if off.len() > MAX_REPORTED {
        f.push(Finding::new(format!(
            "{what}: {} more off-grid vertices",
            off.len() - MAX_REPORTED
        )));
    }
}

pub fn check(lib: &Library, profile: &Profile, cell: &Cell) -> CheckResult {
    let g = profile.grid_dbu();
    let mut f = Vec::new();
    scan(&cell.mag_layout, "mag", g, &mut f);
    if let Some(l) = lib.gds.as_ref().and_then(|gd| gd.layouts.get(&cell.name)) {
        scan(l, "gds", g, &mut f);
    }
    CheckResult::from_findings(ID, f)
}
