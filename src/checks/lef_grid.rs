//! `lef-grid`: every LEF coordinate of a macro (ORIGIN, SIZE, pin and OBS
//! shapes) is on the manufacturing grid (tech LEF MANUFACTURINGGRID, else
//! the profile's grid).

use super::lef_common::lef_of;
use crate::library::Library;
use crate::profile::Profile;
use crate::report::{CheckResult, Finding};
use std::collections::BTreeMap;

pub const ID: &str = "lef-grid";
const MAX_REPORTED: usize = 10;

pub fn grid_nm(profile: &Profile) -> (i64, String) {
    if let Some(p) = profile.tech_lef_path().filter(|p| p.is_file()) {
        if let Ok(Some(g)) = crate::lef::tech::read(&p).map(|t| t.manufacturing_grid) {
            return (((g * 1000.0).round() as i64).max(1), format!("MANUFACTURINGGRID {g} from {}", p.file_name().and_then(|n| n.to_str()).unwrap_or("")));
        }
    }
    (profile.grid_dbu(), format!("profile grid {}", profile.grid))
}

pub fn run(lib: &Library, profile: &Profile) -> BTreeMap<String, CheckResult> {
    let lef = match lef_of(lib) {
        Ok(l) => l,
        Err(e) => return lib.cells.iter().map(|c| (c.name.clone(), CheckResult::skipped(ID, e.clone()))).collect(),
    };
    let (g, src) = grid_nm(profile);
    let mut out = BTreeMap::new();
    for c in &lib.cells {
        let Some(m) = lef.get(&c.name) else {
            out.insert(c.name.clone(), CheckResult::skipped(ID, "no LEF macro (see lef-macro)"));
            continue;
        };
        let mut bad: Vec<String> = m.off_nm.iter().map(|(w, t)| format!("{w}: {t} um is not a whole nm")).collect();
        bad.extend(m.coords.iter().filter(|(_, v)| v % g != 0).map(|(w, v)| format!("{w}: {:.4} um is off the {:.3} um grid", *v as f64 / 1e3, g as f64 / 1e3)));
        let n = bad.len();
        let mut f: Vec<Finding> = bad.into_iter().take(MAX_REPORTED).map(Finding::new).collect();
        if n > MAX_REPORTED {
            f.push(Finding::new(format!("{} more off-grid values", n - MAX_REPORTED)));
        }
        out.insert(c.name.clone(), CheckResult::from_findings(ID, f).with_note(src.clone()));
    }
    out
}
