//! The checks, one module per stable check ID, and the runner that applies
//! them to every cell in parallel.

pub mod abutment;
pub mod array_route;
pub mod cell_height;
pub mod convention;
pub mod grid;
pub mod lef_antenna;
pub mod lef_common;
pub mod lef_grid;
pub mod lef_macro;
pub mod lef_obs;
pub mod lef_pin_shape;
pub mod mag_gds;
pub mod mag_use_path;
pub mod pin_access;
pub mod rails;
pub mod site_width;
pub mod spec;
pub mod wells;

use crate::library::Library;
use crate::profile::Profile;
use crate::report::{CellReport, CheckResult, CHECKS};
use rayon::prelude::*;

pub struct Outcome {
    pub reports: Vec<CellReport>,
    pub abutment: Option<abutment::Stats>,
}

/// A library-wide LEF check: its ID and the run that yields one result per cell.
type LefRun<'a> = (
    &'a str,
    &'a dyn Fn() -> std::collections::BTreeMap<String, CheckResult>,
);

/// Run the selected checks (IDs from `report::CHECKS`), reports sorted by cell.
pub fn run(
    lib: &Library,
    profile: &Profile,
    only: &[&'static str],
    progress: &(dyn Fn(usize, usize) + Sync),
) -> Outcome {
    let want = |id: &str| only.contains(&id);
    let done = std::sync::atomic::AtomicUsize::new(0);
    let total = lib.cells.len();
    let mut reports: Vec<CellReport> = lib
        .cells
        .par_iter()
        .map(|c| {
            let mut checks = Vec::new();
            for id in CHECKS.iter().copied().filter(|id| want(id)) {
                let r: Option<CheckResult> = match id {
                    "convention" => Some(convention::check(lib, c)),
                    "mag-use-path" => Some(mag_use_path::check(c)),
                    "grid" => Some(grid::check(lib, profile, c)),
                    "site-width" => Some(site_width::check(profile, c)),
                    "cell-height" => Some(cell_height::check(profile, c)),
                    "rails" => Some(rails::check(lib, profile, c)),
                    "wells" => Some(wells::check(lib, profile, c)),
                    "mag-gds" => Some(mag_gds::check(lib, c)),
                    "spec" => Some(spec::check(lib, c)),
                    _ => None, // library-wide, filled below
                };
                checks.extend(r);
            }
            let n = done.fetch_add(1, std::sync::atomic::Ordering::Relaxed) + 1;
            progress(n, total);
            CellReport {
                arleq: env!("CARGO_PKG_VERSION"),
                library: lib.name.clone(),
                profile: profile.name.clone(),
                cell: c.name.clone(),
                checks,
            }
        })
        .collect();
    let mut stats = None;
    if want(abutment::ID) {
        let (mut per, st) = abutment::run(lib, profile);
        stats = Some(st);
        for r in &mut reports {
            if let Some(c) = per.remove(&r.cell) {
                r.checks.push(c);
            }
        }
    }
    // LEF checks: library-wide runs keyed by cell (or by LEF macro without a cell).
    let lef_runs: [LefRun; 7] = [
        (lef_macro::ID, &|| lef_macro::run(lib, profile)),
        (lef_pin_shape::ID, &|| lef_pin_shape::run(lib)),
        (lef_obs::ID, &|| lef_obs::run(lib)),
        (lef_grid::ID, &|| lef_grid::run(lib, profile)),
        (pin_access::ID, &|| pin_access::run(lib, profile)),
        (array_route::ID, &|| array_route::run(lib, profile)),
        (lef_antenna::ID, &|| lef_antenna::run(lib)),
    ];
    for (id, f) in lef_runs {
        if want(id) {
            for (cell, c) in f() {
                match reports.iter_mut().find(|r| r.cell == cell) {
                    Some(r) => r.checks.push(c),
                    None => reports.push(CellReport {
                        arleq: env!("CARGO_PKG_VERSION"),
                        library: lib.name.clone(),
                        profile: profile.name.clone(),
                        cell,
                        checks: vec![c],
                    }),
                }
            }
        }
    }
    if want(convention::ID) {
        for (base, exts) in &lib.orphans {
            reports.push(CellReport {
                arleq: env!("CARGO_PKG_VERSION"),
                library: lib.name.clone(),
                profile: profile.name.clone(),
                cell: base.clone(),
                checks: vec![convention::orphan(base, exts)],
            });
        }
    }
    for r in &mut reports {
        r.checks
            .sort_by_key(|c| CHECKS.iter().position(|x| *x == c.id));
    }
    reports.sort_by(|a, b| a.cell.cmp(&b.cell));
    Outcome {
        reports,
        abutment: stats,
    }
}
