//! `mag-use-path`: each `use` line must name a relative library path that
//! resolves from the file's own folder. A use line without a path (or one
//! that needs Magic's search path, an absolute path or a $VARIABLE) passes
//! on the author's machine and breaks on a clean checkout.

use crate::library::Cell;
use crate::report::{CheckResult, Finding};

pub const ID: &str = "mag-use-path";

pub fn check(cell: &Cell) -> CheckResult {
    let mut f = Vec::new();
    let file = cell
        .mag_path
        .file_name()
        .and_then(|n| n.to_str())
        .unwrap_or("");
    for u in &cell.mag.uses {
        let loc = format!("{file}:{}", u.line);
        match &u.path {
            None => f.push(Finding::new(format!(
                "{loc}: use {} {} has no library path",
                u.cell, u.inst
            ))),
            Some(p) if p.starts_with('/') || p.contains('$') || p.starts_with('~') => {
                f.push(Finding::new(format!(
                    "{loc}: use {} path `{p}` is not relative to the library",
                    u.cell
                )))
            }
            Some(p) => {
                if crate::mag::resolve_use(&cell.mag_path, u).is_none() {
                    f.push(Finding::new(format!(
                        "{loc}: use {} path `{p}` does not hold {}.mag",
                        u.cell, u.cell
                    )));
                }
            }
        }
    }
    CheckResult::from_findings(ID, f)
}
