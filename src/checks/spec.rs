//! `spec`: the cell's spec YAML (`sim/<CELL>/tran.yaml`) against its
//! ngspice measure output, per corner. Semantics in [`crate::spec`].
//!
//! Output is looked up at `<root>/build/sim/<CELL>/<corner>/` (the bench
//! flow, `make -C sim all`), then `<root>/sim/<CELL>/<corner>/` (committed
//! output beside the spec, used by test cases). No output at all: skipped.
//! A bad spec or unreadable output is a violation here (with its ARQ ID), so
//! the other checks' reports are still written; `arleq spec` exits 2 instead.

use crate::library::{Cell, Library};
use crate::report::{CheckResult, Finding};
use crate::spec::{self, CellSpec, SpecFile};
use std::path::{Path, PathBuf};

pub const ID: &str = "spec";

/// Output folder candidates for a cell under a repo root.
pub fn output_candidates(root: &Path, cell: &str) -> Vec<PathBuf> {
    vec![
        root.join("build/sim").join(cell),
        root.join("sim").join(cell),
    ]
}

/// Turn a checked cell into a check result: one finding per failing
/// (quantity, src, corner), every result in `results`.
pub fn to_result(spec_file: &SpecFile, cs: &CellSpec, out_shown: &str) -> CheckResult {
    let mut f: Vec<Finding> = cs
        .problems
        .iter()
        .map(|p| Finding::new(p.clone()))
        .collect();
    for r in cs.results.iter().filter(|r| !r.pass) {
        let digits = spec_file
            .quantities
            .iter()
            .find(|q| q.key == r.quantity)
            .map_or(3, |q| q.digits);
        let lo = r.min.map_or("-inf".into(), |x| spec::fmt_sig(x, digits));
        let hi = r.max.map_or("+inf".into(), |x| spec::fmt_sig(x, digits));
        let from = if r.from.is_empty() {
            String::new()
        } else {
            format!(" (from {})", r.from)
        };
        f.push(
            Finding::new(format!(
                "{} [{}] at {}: {}; limits [{lo}, {hi}] {}: {}{from}",
                r.quantity,
                r.src,
                r.corner,
                r.shown,
                r.unit,
                r.problem.as_deref().unwrap_or("out of limits")
            ))
            .rule(&r.quantity),
        );
    }
    let per: Vec<String> = cs
        .corners
        .iter()
        .map(|c| {
            let all: Vec<_> = cs.results.iter().filter(|r| &r.corner == c).collect();
            format!(
                "{c} {}/{} pass",
                all.iter().filter(|r| r.pass).count(),
                all.len()
            )
        })
        .collect();
    let mut res = CheckResult::from_findings(ID, f).with_note(format!(
        "{} (output {out_shown}, spec {})",
        per.join(", "),
        spec_file.path.display()
    ));
    res.results = cs
        .results
        .iter()
        .map(|r| serde_json::to_value(r).expect("serialisable"))
        .collect();
    res
}

pub fn check(lib: &Library, cell: &Cell) -> CheckResult {
    let (Some(root), Some(spec_path)) = (lib.root.as_deref(), lib.spec_path(&cell.name)) else {
        return CheckResult::skipped(ID, "kit library: no spec or measure output");
    };
    let rel = |p: &Path| p.strip_prefix(root).unwrap_or(p).to_path_buf();
    let Some(out) = spec::find_output(&output_candidates(root, &cell.name)) else {
        return CheckResult::skipped(
            ID,
            format!(
                "no measure output under build/sim/{}/<corner>/ (run make -C sim all)",
                cell.name
            ),
        );
    };
    if !spec_path.is_file() {
        return CheckResult::from_findings(
            ID,
            vec![Finding::new(format!(
                "measure output in {} but no spec {}",
                rel(&out).display(),
                rel(&spec_path).display()
            ))],
        );
    }
    let fail = |e: crate::error::ArqError| {
        let msg = e.to_string().replace(&format!("{}/", root.display()), "");
        CheckResult::from_findings(ID, vec![Finding::new(msg).rule(e.id())])
    };
    let mut sf = match SpecFile::load(&spec_path) {
        Ok(s) => s,
        Err(e) => return fail(e),
    };
    sf.path = rel(&sf.path);
    match spec::check_cell(&sf, &out, &[], Some(root)) {
        Ok(cs) => to_result(&sf, &cs, &rel(&out).display().to_string()),
        Err(e) => fail(e),
    }
}
