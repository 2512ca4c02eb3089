//! `convention`: one base name per cell with every view; a spec YAML for each
//! cell with transistors (nmos/pmos types in its .mag; taps, fills and decaps
//! made only of taps need none). In a kit lib dir (mag/ gds/ lef/) the views
//! are the .mag and a GDS struct of the same name.

use crate::library::{Cell, Library, VIEWS};
use crate::report::{CheckResult, Finding};

pub const ID: &str = "convention";

pub fn check(lib: &Library, cell: &Cell) -> CheckResult {
    let mut f = Vec::new();
    if lib.kit {
        if let Some(g) = &lib.gds {
            if !g.layouts.contains_key(&cell.name) {
                f.push(Finding::new(format!(
                    "no struct {} in {}",
                    cell.name,
                    g.path.display()
                )));
            }
        }
        return CheckResult::from_findings(ID, f);
    }
    for v in VIEWS {
        if !cell.views.contains(*v) {
            f.push(Finding::new(format!("missing view {}.{v}", cell.name)));
        }
    }
    if cell.has_devices() {
        if let Some(spec) = lib.spec_path(&cell.name) {
            if !spec.is_file() {
                let rel = spec
                    .strip_prefix(lib.root.as_deref().unwrap_or(std::path::Path::new("")))
                    .unwrap_or(&spec);
                f.push(Finding::new(format!(
                    "cell has transistors but no spec YAML {}",
                    rel.display()
                )));
            }
        }
    }
    CheckResult::from_findings(ID, f)
}

/// Files with a base name that has no layout and no schematic (e.g. a lone .md).
pub fn orphan(base: &str, exts: &std::collections::BTreeSet<String>) -> CheckResult {
    let have: Vec<String> = exts.iter().map(|e| format!("{base}.{e}")).collect();
    CheckResult::from_findings(
        ID,
        vec![Finding::new(format!(
            "orphan view(s) {} without a cell layout",
            have.join(", ")
        ))],
    )
}
