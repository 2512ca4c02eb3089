//! Check results and the two report formats: `<CELL>.json` and `summary.md`.
//! Files are written to a temp name and renamed, and summary.md is removed
//! first and written last, so an interrupted run never leaves a report that
//! looks complete.

use crate::error::{ArqError, ArqResult};
use serde::Serialize;
use std::io::Write;
use std::path::Path;

pub const CHECKS: &[&str] = &[
    "convention",
    "mag-use-path",
    "grid",
    "site-width",
    "cell-height",
    "rails",
    "wells",
    "abutment",
    "mag-gds",
    "spec",
    "lef-macro",
    "lef-pin-shape",
    "lef-obs",
    "lef-grid",
    "pin-access",
    "array-route",
    "lef-antenna",
];

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize)]
#[serde(rename_all = "lowercase")]
pub enum Status {
    Pass,
    Fail,
    Skipped,
}

/// One violation. `at` is a location in um in the cell's coordinates.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Finding {
    #[serde(skip_serializing_if = "Option::is_none")]
    pub rule: Option<String>,
    pub message: String,
    #[serde(skip_serializing_if = "Option::is_none")]
    pub at: Option<[f64; 2]>,
}

impl Finding {
    pub fn new(message: impl Into<String>) -> Finding {
        Finding {
            rule: None,
            message: message.into(),
            at: None,
        }
    }
    pub fn at(mut self, x: i64, y: i64) -> Finding {
        self.at = Some([crate::geom::um(x), crate::geom::um(y)]);
        self
    }
    pub fn rule(mut self, r: &str) -> Finding {
        self.rule = Some(r.to_string());
        self
    }
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct CheckResult {
    pub id: &'static str,
    pub status: Status,
    #[serde(skip_serializing_if = "Option::is_none")]
    pub note: Option<String>,
    pub findings: Vec<Finding>,
    /// Per-item results that are not violations too (e.g. `spec`: every
    /// quantity, corner, measured value, limits, pass/fail).
    #[serde(skip_serializing_if = "Vec::is_empty")]
    pub results: Vec<serde_json::Value>,
}

impl CheckResult {
    pub fn from_findings(id: &'static str, findings: Vec<Finding>) -> CheckResult {
        let status = if findings.is_empty() {
            Status::Pass
        } else {
            Status::Fail
        };
        CheckResult {
            id,
            status,
            note: None,
            findings,
            results: Vec::new(),
        }
    }
    pub fn skipped(id: &'static str, note: impl Into<String>) -> CheckResult {
        CheckResult {
            id,
            status: Status::Skipped,
            note: Some(note.into()),
            findings: Vec::new(),
            results: Vec::new(),
        }
    }
    pub fn with_note(mut self, note: impl Into<String>) -> CheckResult {
        self.note = Some(note.into());
        self
    }
}

#[derive(Debug, Clone, Serialize)]
pub struct CellReport {
    pub arleq: &'static str,
    pub library: String,
    pub profile: String,
    pub cell: String,
    pub checks: Vec<CheckResult>,
}

impl CellReport {
    pub fn failed(&self) -> bool {
        self.checks.iter().any(|c| c.status == Status::Fail)
    }
    pub fn skipped(&self) -> bool {
        self.checks.iter().any(|c| c.status == Status::Skipped)
    }
}

/// Library-wide facts shown in the summary header.
#[derive(Debug, Clone, Default)]
pub struct RunInfo {
    pub library: String,
    pub profile: String,
    pub checks: Vec<&'static str>,
    pub notes: Vec<String>,
}

pub fn write_atomic(path: &Path, data: &[u8]) -> ArqResult<()> {
    let werr = |e: std::io::Error| ArqError::Write {
        path: path.to_path_buf(),
        msg: e.to_string(),
    };
    let name = path
        .file_name()
        .and_then(|n| n.to_str())
        .unwrap_or("report");
    let tmp = path.with_file_name(format!(".{name}.tmp{}", std::process::id()));
    let mut f = std::fs::File::create(&tmp).map_err(werr)?;
    f.write_all(data).map_err(werr)?;
    drop(f);
    std::fs::rename(&tmp, path).map_err(werr)
}

fn cell_json(r: &CellReport) -> String {
    serde_json::to_string_pretty(r).expect("report data is always serialisable") + "\n"
}

/// Markdown summary: cells x checks table, then every finding.
pub fn summary_md(info: &RunInfo, cells: &[CellReport]) -> String {
    let mut s = String::new();
    let failed = cells.iter().filter(|c| c.failed()).count();
    s += &format!("# arleq check: {}\n\n", info.library);
    s += &format!(
        "- arleq {}\n- profile: {}\n",
        env!("CARGO_PKG_VERSION"),
        info.profile
    );
    s += &format!("- cells: {}, failing: {}\n", cells.len(), failed);
    for n in &info.notes {
        s += &format!("- note: {n}\n");
    }
    s += "\n| cell |";
    for c in &info.checks {
        s += &format!(" {c} |");
    }
    s += "\n|---|";
    for _ in &info.checks {
        s += "---|";
    }
    s += "\n";
    for cell in cells {
        s += &format!("| {} |", cell.cell);
        for id in &info.checks {
            let cell_txt = match cell.checks.iter().find(|c| c.id == *id) {
                Some(c) => match c.status {
                    Status::Pass if !c.results.is_empty() => format!(
                        "pass {}/{}",
                        c.results.iter().filter(|r| r["pass"] == true).count(),
                        c.results.len()
                    ),
                    Status::Pass => "pass".to_string(),
                    Status::Skipped => "skipped".to_string(),
                    Status::Fail => format!("**FAIL {}**", c.findings.len()),
                },
                None => "-".to_string(),
            };
            s += &format!(" {cell_txt} |");
        }
        s += "\n";
    }
    s += "\n## Findings\n\n";
    let mut any = false;
    for cell in cells {
        for c in &cell.checks {
            for f in &c.findings {
                any = true;
                s += &format!("- `{}` **{}**", cell.cell, c.id);
                if let Some(r) = &f.rule {
                    s += &format!(" [{r}]");
                }
                s += &format!(": {}", f.message);
                if let Some([x, y]) = f.at {
                    s += &format!(" (at {x:.3}, {y:.3})");
                }
                s += "\n";
            }
        }
    }
    if !any {
        s += "None.\n";
    }
    let skipped: Vec<String> = cells
        .iter()
        .flat_map(|cell| {
            cell.checks
                .iter()
                .filter(|c| c.status == Status::Skipped)
                .map(move |c| (cell, c))
        })
        .map(|(cell, c)| {
            format!(
                "- `{}` {}: {}\n",
                cell.cell,
                c.id,
                c.note.as_deref().unwrap_or("")
            )
        })
        .collect();
    if !skipped.is_empty() {
        s += "\n## Skipped\n\n";
        s += &skipped.concat();
    }
    s
}

pub fn write_reports(out: &Path, info: &RunInfo, cells: &[CellReport]) -> ArqResult<()> {
    std::fs::create_dir_all(out).map_err(|e| ArqError::Write {
        path: out.to_path_buf(),
        msg: e.to_string(),
    })?;
    let summary = out.join("summary.md");
    if summary.exists() {
        std::fs::remove_file(&summary).map_err(|e| ArqError::Write {
            path: summary.clone(),
            msg: e.to_string(),
        })?;
    }
    for c in cells {
        write_atomic(
            &out.join(format!("{}.json", c.cell)),
            cell_json(c).as_bytes(),
        )?;
    }
    write_atomic(&summary, summary_md(info, cells).as_bytes())
}
