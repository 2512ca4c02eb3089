//! Spec checking: a cell's cicsim-style spec YAML (`sim/<CELL>/tran.yaml`)
//! against the measures ngspice printed for each corner.
//!
//! # Spec file
//! A YAML mapping; each top-level key is one *quantity*:
//!
//! ```yaml
//! tpd_rise_tt:
//!   corner: tt          # optional (ARLEQ extension), see below
//!   src: [tpd_rise]     # measure names (a single string is accepted too)
//!   name: Delay A to Y rising
//!   typ: 95.3           # in scaled units
//!   min: -20%           # absolute, or percent of typ
//!   max: 20%
//!   scale: 1e12         # measured value is multiplied by this
//!   digits: 3           # significant digits shown
//!   unit: ps
//! ```
//!
//! Exact semantics:
//! - **Which value is checked.** Every measure named in `src` is checked on
//!   its own; the quantity holds at a corner only if all of them hold. Measure
//!   names are matched case-insensitively (ngspice lower-cases them).
//! - **Scale.** `measured = raw * scale` (default `scale: 1`); `typ`, `min`,
//!   `max` and `digits` are all in the scaled unit `unit`.
//! - **Percent limits.** `"p%"` means `typ + |typ| * p / 100` (so `-20%` is
//!   20 % below typ and `20%` 20 % above, whatever the sign of typ; with
//!   `typ: 0` every percent limit is 0). A percent limit without `typ` is an
//!   error.
//! - **Bounds.** Inclusive: `min <= measured <= max`. A missing `min` or `max`
//!   is unbounded on that side. `typ` alone is informative only.
//! - **Corner (ARLEQ extension).** `corner: tt` (or `ss`, `ff`, or a full
//!   kit name such as `tt_025C_1v80`) restricts the quantity to that corner;
//!   without it the quantity applies at every corner that has output.
//!   A quantity restricted to a corner that has no output, and a corner asked
//!   for with `--corner` that has no output, are violations, not skips (a
//!   missing run must not look like a pass).
//! - **Failed measures.** A measure ngspice reports as failed
//!   (`Error: measure NAME ...`, `meas ... NAME ... failed!`, `NAME = failed`),
//!   a measure absent from the output, and a non-numeric or non-finite value
//!   are violations of every quantity that names them, never zeros.
//!
//! Bad spec input (YAML syntax, a quantity that is not a mapping, unknown
//! field, missing/empty `src`, non-numeric `typ`/`min`/`max`/`scale`, unknown
//! corner, min above max after percent resolution) is an error `ARQ-0013`
//! naming the file and line: `arleq spec` exits 2; inside `arleq check` it is
//! reported as a `spec` violation of that cell (exit 1) so the other checks'
//! reports are still written.
//!
//! # Measure output
//! Per cell a folder with one sub-folder per corner (`tt`, `ss`, `ff`, or the
//! full kit corner names), each holding `ngspice.log` (ngspice's `name = value`
//! lines) and/or `results.yaml` (a mapping with a `measures:` sub-mapping as
//! written by `sim/tools/run.py`, or a flat cicsim-style `name: value`
//! mapping). A value is taken from `ngspice.log` when it is there, else from
//! `results.yaml`; both are recorded, and if both hold a number and they
//! differ (relative 1e-6) that is a violation. Each result names the file and
//! line its number came from.

pub mod cli;
pub mod measure;
pub mod spec_file;

pub use measure::{CornerOutput, MeasureValue};
pub use spec_file::{Limit, Quantity, SpecFile};

use serde::Serialize;
use std::path::{Path, PathBuf};

/// Kit corner names and the short folder names of the bench flow.
pub const CORNERS: &[(&str, &str)] = &[
    ("tt", "tt_025C_1v80"),
    ("ss", "ss_100C_1v60"),
    ("ff", "ff_n40C_1v95"),
];

/// Full kit corner name for a short or full name; None if unknown.
pub fn corner_name(s: &str) -> Option<&'static str> {
    CORNERS
        .iter()
        .find(|(a, b)| *a == s || *b == s)
        .map(|(_, b)| *b)
}

/// One checked (quantity, src, corner).
#[derive(Debug, Clone, Serialize, PartialEq)]
pub struct SpecResult {
    pub quantity: String,
    pub name: String,
    pub src: String,
    pub corner: String,
    /// Scaled measured value; None when failed, missing or non-numeric.
    pub measured: Option<f64>,
    /// `measured` formatted with `digits` significant digits and the unit.
    pub shown: String,
    pub unit: String,
    #[serde(skip_serializing_if = "Option::is_none")]
    pub typ: Option<f64>,
    pub min: Option<f64>,
    pub max: Option<f64>,
    pub pass: bool,
    /// `file:line` the value came from (relative to the repo root when possible).
    pub from: String,
    #[serde(skip_serializing_if = "Option::is_none")]
    pub problem: Option<String>,
}

/// Format with `digits` significant digits (`digits` of the spec is the
/// number of significant digits shown; exponent form below 1e-3 and from 1e6).
pub fn fmt_sig(v: f64, digits: usize) -> String {
    if v == 0.0 || !v.is_finite() {
        return format!("{v}");
    }
    let d = digits.max(1) as i32;
    let mag = v.abs().log10().floor() as i32;
    if !(-3..6).contains(&mag) {
        return format!("{:.*e}", (d - 1) as usize, v);
    }
    let dec = (d - 1 - mag).max(0) as usize;
    let p = 10f64.powi(d - 1 - mag);
    let r = (v * p).round() / p;
    format!("{r:.dec$}")
}

fn shown_path(p: &Path, root: Option<&Path>) -> String {
    root.and_then(|r| p.strip_prefix(r).ok())
        .unwrap_or(p)
        .display()
        .to_string()
}

/// Check one quantity's measure at one corner.
pub fn eval_one(q: &Quantity, src: &str, corner: &CornerOutput, root: Option<&Path>) -> SpecResult {
    let mut r = SpecResult {
        quantity: q.key.clone(),
        name: q.name.clone(),
        src: src.to_string(),
        corner: corner.corner.to_string(),
        measured: None,
        shown: String::new(),
        unit: q.unit.clone(),
        typ: q.typ,
        min: q.min,
        max: q.max,
        pass: false,
        from: String::new(),
        problem: None,
    };
    let found = corner.get(src);
    let Some((val, file, line)) = found.primary else {
        r.problem = Some(format!(
            "measure `{src}` not in the output ({})",
            corner
                .files
                .iter()
                .map(|f| shown_path(f, root))
                .collect::<Vec<_>>()
                .join(", ")
        ));
        r.shown = "missing".into();
        return r;
    };
    r.from = format!("{}:{line}", shown_path(file, root));
    let raw = match val {
        MeasureValue::Num(x) if x.is_finite() => *x,
        MeasureValue::Num(x) => {
            r.problem = Some(format!("measure `{src}` is {x}"));
            r.shown = format!("{x}");
            return r;
        }
        MeasureValue::Failed(msg) => {
            r.problem = Some(format!("measure `{src}` failed: {msg}"));
            r.shown = "failed".into();
            return r;
        }
        MeasureValue::Text(t) => {
            r.problem = Some(format!("measure `{src}` is not a number: `{t}`"));
            r.shown = t.clone();
            return r;
        }
    };
    let v = raw * q.scale;
    r.measured = Some(v);
    r.shown = format!("{} {}", fmt_sig(v, q.digits), q.unit)
        .trim_end()
        .to_string();
    if let Some((MeasureValue::Num(o), ofile, oline)) = found.secondary {
        let tol = 1e-6 * raw.abs().max(o.abs());
        if (o - raw).abs() > tol {
            r.problem = Some(format!(
                "{} says {raw:e} but {}:{oline} says {o:e}",
                r.from,
                shown_path(ofile, root)
            ));
            return r;
        }
    }
    let lo = q.min.map_or(true, |m| v >= m);
    let hi = q.max.map_or(true, |m| v <= m);
    r.pass = lo && hi;
    if !lo {
        r.problem = Some(format!("below min {}", fmt_sig(q.min.unwrap(), q.digits)));
    } else if !hi {
        r.problem = Some(format!("above max {}", fmt_sig(q.max.unwrap(), q.digits)));
    }
    r
}

/// Where a cell's measure output is: the first of `candidates` that has at
/// least one corner folder with output.
pub fn find_output(candidates: &[PathBuf]) -> Option<PathBuf> {
    candidates
        .iter()
        .find(|d| !measure::corner_dirs(d).is_empty())
        .cloned()
}

/// Outcome of checking one cell.
#[derive(Debug, Clone, Default)]
pub struct CellSpec {
    pub results: Vec<SpecResult>,
    /// Problems that are not one measure: a required corner without output.
    pub problems: Vec<String>,
    /// Corners checked (full names).
    pub corners: Vec<String>,
}

impl CellSpec {
    pub fn failed(&self) -> bool {
        !self.problems.is_empty() || self.results.iter().any(|r| !r.pass)
    }
}

/// Check `spec` against the output folder `out_dir` (corner sub-folders).
/// `only`: full corner names to keep (empty: all found).
pub fn check_cell(
    spec: &SpecFile,
    out_dir: &Path,
    only: &[&'static str],
    root: Option<&Path>,
) -> crate::error::ArqResult<CellSpec> {
    let mut cs = CellSpec::default();
    let mut outs = Vec::new();
    for (corner, dir) in measure::corner_dirs(out_dir) {
        if !only.is_empty() && !only.contains(&corner) {
            continue;
        }
        outs.push(CornerOutput::read(&dir, corner)?);
    }
    // corners that some quantity is restricted to must have run
    // (and corners asked for explicitly)
    let mut need: Vec<&'static str> = spec
        .quantities
        .iter()
        .filter_map(|q| q.corner)
        .chain(only.iter().copied())
        .collect();
    need.sort();
    need.dedup();
    for c in need {
        if (only.is_empty() || only.contains(&c)) && !outs.iter().any(|o| o.corner == c) {
            let qs: Vec<&str> = spec
                .quantities
                .iter()
                .filter(|q| q.corner.map_or(true, |x| x == c))
                .map(|q| q.key.as_str())
                .collect();
            let what = if qs.is_empty() {
                "no quantity of the spec applies there".to_string()
            } else {
                format!("{} quantities unchecked: {}", qs.len(), qs.join(", "))
            };
            cs.problems.push(format!(
                "no measure output for corner {c} under {} ({what})",
                shown_path(out_dir, root)
            ));
        }
    }
    for o in &outs {
        cs.corners.push(o.corner.to_string());
        for q in spec
            .quantities
            .iter()
            .filter(|q| q.corner.map_or(true, |c| c == o.corner))
        {
            for s in &q.src {
                cs.results.push(eval_one(q, s, o, root));
            }
        }
    }
    Ok(cs)
}

#[cfg(test)]
mod tests;
