//! `arleq spec <LIBDIR|CELL-SIM-DIR|CELL-OUTPUT-DIR> [--corner NAME..] [--out DIR]`.
//!
//! - LIBDIR (`design/<LIB>`): every cell (`*.mag`) that has a spec
//!   `<root>/sim/<CELL>/tran.yaml` or measure output, root = LIBDIR/../..;
//! - CELL-SIM-DIR: a folder holding `tran.yaml` (e.g. `sim/RH_INV_X1`); its
//!   output is the corner folders beside the spec if there are any, else
//!   `<root>/build/sim/<CELL>/` with root = DIR/../..;
//! - CELL-OUTPUT-DIR: `build/sim/<CELL>` (corner folders, no spec); the spec
//!   is `<root>/sim/<CELL>/tran.yaml` with root = DIR/../../...
//!
//! Unlike `arleq check`, a cell with a spec but no output at a required
//! corner is a violation here. Exit: 0 all hold, 1 any violation, 2 bad spec,
//! unreadable output or bad usage.

use super::{check_cell, find_output, CellSpec, SpecFile};
use crate::checks::spec::{output_candidates, to_result};
use crate::error::{ArqError, ArqResult};
use crate::report::{self, CellReport, CheckResult, Finding, RunInfo};
use std::path::{Path, PathBuf};

struct Job {
    cell: String,
    spec: PathBuf,
    out: Option<PathBuf>,
}

fn canon(p: &Path) -> ArqResult<PathBuf> {
    p.canonicalize().map_err(|e| ArqError::io(p, &e))
}

fn jobs(path: &Path) -> ArqResult<(Option<PathBuf>, String, Vec<Job>)> {
    let dir = canon(path)?;
    let name = dir
        .file_name()
        .map(|n| n.to_string_lossy().to_string())
        .unwrap_or_default();
    let up = |n: usize| dir.ancestors().nth(n).map(Path::to_path_buf);
    if dir.join("tran.yaml").is_file() {
        let root = up(2);
        let mut cands = vec![dir.clone()];
        if let Some(r) = &root {
            cands.insert(1, r.join("build/sim").join(&name));
        }
        // beside the spec first: a self-contained cell folder
        let out = find_output(&cands);
        return Ok((
            root,
            name.clone(),
            vec![Job {
                cell: name,
                spec: dir.join("tran.yaml"),
                out,
            }],
        ));
    }
    if !super::measure::corner_dirs(&dir).is_empty() {
        let root = up(3);
        let spec = root
            .as_ref()
            .map(|r| r.join("sim").join(&name).join("tran.yaml"))
            .unwrap_or_default();
        return Ok((
            root,
            name.clone(),
            vec![Job {
                cell: name,
                spec,
                out: Some(dir),
            }],
        ));
    }
    let rd = std::fs::read_dir(&dir).map_err(|e| ArqError::io(&dir, &e))?;
    let mut cells: Vec<String> = rd
        .filter_map(|e| e.ok())
        .map(|e| e.path())
        .filter(|p| p.extension().is_some_and(|x| x == "mag"))
        .filter_map(|p| p.file_stem().map(|s| s.to_string_lossy().to_string()))
        .collect();
    if cells.is_empty() {
        return Err(ArqError::LibDir {
            path: dir,
            msg: "no tran.yaml, no corner output folders and no .mag cells".into(),
        });
    }
    cells.sort();
    let root = up(2).ok_or_else(|| ArqError::LibDir {
        path: dir.clone(),
        msg: "no repo root (LIBDIR/../..)".into(),
    })?;
    let jobs = cells
        .into_iter()
        .map(|c| Job {
            spec: root.join("sim").join(&c).join("tran.yaml"),
            out: find_output(&output_candidates(&root, &c)),
            cell: c,
        })
        .filter(|j| j.spec.is_file() || j.out.is_some())
        .collect();
    Ok((Some(root), name, jobs))
}

/// Returns whether anything failed.
pub fn run(
    path: &Path,
    corners: &[String],
    out_dir: Option<&Path>,
    quiet: bool,
) -> ArqResult<bool> {
    let only: Vec<&'static str> = corners
        .iter()
        .map(|c| super::corner_name(c).ok_or_else(|| ArqError::Usage(format!("--corner {c}: unknown corner (known: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 or tt, ss, ff)"))))
        .collect::<ArqResult<_>>()?;
    let (root, lib, jobs) = jobs(path)?;
    let rootp = root.as_deref();
    let rel = |p: &Path| {
        rootp
            .and_then(|r| p.strip_prefix(r).ok())
            .unwrap_or(p)
            .display()
            .to_string()
    };
    let mut reports = Vec::new();
    let mut failed = false;
    let mut lines = Vec::new();
    for j in &jobs {
        let res: CheckResult = if !j.spec.is_file() {
            CheckResult::from_findings(
                "spec",
                vec![Finding::new(format!(
                    "measure output but no spec {}",
                    rel(&j.spec)
                ))],
            )
        } else {
            let mut sf = SpecFile::load(&j.spec)?;
            sf.path = PathBuf::from(rel(&j.spec));
            let cs = match &j.out {
                Some(o) => check_cell(&sf, o, &only, rootp)?,
                None => CellSpec {
                    problems: vec![format!(
                        "no measure output for {} (build/sim/{}/<corner>/: run make -C sim all)",
                        j.cell, j.cell
                    )],
                    ..Default::default()
                },
            };
            for r in &cs.results {
                let lim = |v: Option<f64>| v.map_or("-".to_string(), |x| super::fmt_sig(x, 4));
                lines.push(format!(
                    "{:<10} {:<13} {:<14} {:<12} {:>14}  [{}, {}]  {}  {}{}",
                    j.cell,
                    r.corner,
                    r.quantity,
                    r.src,
                    r.shown,
                    lim(r.min),
                    lim(r.max),
                    if r.pass { "pass" } else { "FAIL" },
                    r.from,
                    r.problem
                        .as_deref()
                        .map(|p| format!("  ({p})"))
                        .unwrap_or_default()
                ));
            }
            for p in &cs.problems {
                lines.push(format!("{:<10} FAIL {p}", j.cell));
            }
            to_result(
                &sf,
                &cs,
                &j.out.as_deref().map(&rel).unwrap_or_else(|| "none".into()),
            )
        };
        failed |= res.status == report::Status::Fail;
        reports.push(CellReport {
            arleq: env!("CARGO_PKG_VERSION"),
            library: lib.clone(),
            profile: String::new(),
            cell: j.cell.clone(),
            checks: vec![res],
        });
    }
    if jobs.is_empty() {
        return Err(ArqError::LibDir {
            path: path.to_path_buf(),
            msg: "no cell has a spec (sim/<CELL>/tran.yaml) or measure output".into(),
        });
    }
    println!(
        "{:<10} {:<13} {:<14} {:<12} {:>14}  [min, max]  result  from",
        "cell", "corner", "quantity", "src", "measured"
    );
    for l in &lines {
        println!("{l}");
    }
    let nf = reports.iter().filter(|r| r.failed()).count();
    if let Some(o) = out_dir {
        let info = RunInfo {
            library: lib,
            profile: "-".into(),
            checks: vec!["spec"],
            notes: vec![],
        };
        report::write_reports(o, &info, &reports)?;
    }
    if !quiet {
        eprintln!("arleq spec: {} cells, {nf} failing", reports.len());
    }
    Ok(failed)
}
