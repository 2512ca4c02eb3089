//! `lef-grid`: every LEF coordinate of a macro (ORIGIN, SIZE, pin and OBS
//! shapes) is on the manufacturing grid (tech LEF MANUFACTURINGGRID, else
//! the profile's grid).

use super::lef_common::per_macro;
use crate::library::Library;
use crate::profile::Profile;
use crate::report::{CheckResult, Finding};
use std::collections::BTreeMap;

pub const ID: &str = "lef-grid";
const MAX_REPORTED: usize = 10;

pub fn grid_nm(profile: &Profile) -> (i64, String) {
    if let Some(p) = profile.tech_lef_path().filter(|p| p.is_file()) {
        if let Ok(Some(g)) = crate::lef::tech::read(&p).map(|t| t.manufacturing_grid) {
            return (
                ((g * 1000.0).round() as i64).max(1),
                format!(
                    "MANUFACTURINGGRID {g} from {}",
                    p.file_name().and_then(|n| n.to_str()).unwrap_or("")
                ),
            );
        }
    }
    (profile.grid_dbu(), format!("profile grid {}", profile.grid))
}

pub fn run(lib: &Library, profile: &Profile) -> BTreeMap<String, CheckResult> {
    let (g, src) = grid_nm(profile);
    per_macro(lib, ID, |_c, m| {
        let mut bad: Vec<String> = m
            .off_nm
            .iter()
            .map(|(w, t)| format!("{w}: {t} um is not a whole nm"))
            .collect();
        bad.extend(m.coords.iter().filter(|(_, v)| v % g != 0).map(|(w, v)| {
            format!(
                "{w}: {:.4} um is off the {:.3} um grid",
                *v as f64 / 1e3,
                g as f64 / 1e3
            )
        }));
        let n = bad.len();
        let mut f: Vec<Finding> = bad
            .into_iter()
            .take(MAX_REPORTED)
            .map(Finding::new)
            .collect();
        if n > MAX_REPORTED {
            f.push(Finding::new(format!(
                "{} more off-grid values",
                n - MAX_REPORTED
            )));
        }
        CheckResult::from_findings(ID, f).with_note(src.clone())
    })
}
