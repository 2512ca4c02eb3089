//! `lef-macro`: the LEF and the layout describe the same cells. Every cell
//! of the library (each .mag, and each GDS struct with a boundary) has a LEF
//! macro and every macro a cell; SIZE equals the cell boundary and ORIGIN
//! puts the boundary at (0, 0); SITE and SYMMETRY are the profile's; CLASS is
//! CORE (any CORE subclass); the pin set equals the layout's port labels.
//!
//! Liberty and Verilog (`Library::liberty`, `Library::verilog`): every pin
//! and pg_pin of a Liberty cell and every port of a Verilog module is a pin
//! of the cell's LEF macro, with the same direction (Liberty input/output/
//! inout against LEF INPUT/OUTPUT[ TRISTATE]/INOUT; `internal` Liberty pins
//! are not pins; Verilog directions are compared on signal pins only, since
//! models often declare supplies `input`); every Verilog module has a LEF
//! macro and every macro a module, and every LEF pin is a port of the module.
//! A Liberty cell must have a macro, but a macro need not have a Liberty
//! cell (tap and fill cells are physical only). A finding that repeats in
//! several Liberty corners is reported once with its first location.

use super::lef_common::lef_of;
use crate::lef::LefLib;
use crate::library::Library;
use crate::profile::Profile;
use crate::report::{CheckResult, Finding};
use std::collections::{BTreeMap, BTreeSet};

pub const ID: &str = "lef-macro";

pub fn run(lib: &Library, profile: &Profile) -> BTreeMap<String, CheckResult> {
    let mut out = BTreeMap::new();
    let lef = match lef_of(lib) {
        Ok(l) => l,
        Err(e) => {
            for c in &lib.cells {
                out.insert(c.name.clone(), CheckResult::skipped(ID, e.clone()));
            }
            return out;
        }
    };
    let mut extra = views(lib, lef);
    let mut notes = lef.notes.clone();
    notes.extend(lib.views_note.clone());
    let note = |r: CheckResult| {
        if notes.is_empty() {
            r
        } else {
            r.with_note(notes.join("; "))
        }
    };
    let mut cells: BTreeSet<String> = lib.cells.iter().map(|c| c.name.clone()).collect();
    if let Some(g) = &lib.gds {
        cells.extend(
            g.layouts
                .iter()
                .filter(|(_, l)| l.boundary.is_some())
                .map(|(n, _)| n.clone()),
        );
    }
    for name in &cells {
        let mut f = Vec::new();
        let Some(m) = lef.get(name) else {
            let mut f = vec![Finding::new(format!(
                "cell {name} has no LEF macro in {}",
                lef.path.display()
            ))];
            f.extend(extra.remove(name).unwrap_or_default());
            out.insert(name.clone(), note(CheckResult::from_findings(ID, f)));
            continue;
        };
        let cell = lib.cells.iter().find(|c| &c.name == name);
        let layout = match cell {
            Some(c) => lib.primary(c).0,
            None => &lib.gds.as_ref().expect("GDS-only cell").layouts[name],
        };
        match (layout.boundary, m.size) {
            (Some(b), Some((w, h))) => {
                if (b.width(), b.height()) != (w, h) {
                    f.push(Finding::new(format!(
                        "SIZE {:.3} BY {:.3} but the cell boundary is {:.3} x {:.3} um",
                        w as f64 / 1e3,
                        h as f64 / 1e3,
                        b.width() as f64 / 1e3,
                        b.height() as f64 / 1e3
                    )));
                }
                let o = m.origin.unwrap_or((0, 0));
                if (b.x0 + o.0, b.y0 + o.1) != (0, 0) {
                    f.push(Finding::new(format!(
                        "ORIGIN {:.3} {:.3} does not put the boundary corner ({:.3}, {:.3}) at 0 0",
                        o.0 as f64 / 1e3,
                        o.1 as f64 / 1e3,
                        b.x0 as f64 / 1e3,
                        b.y0 as f64 / 1e3
                    )));
                }
            }
            (None, _) => f.push(Finding::new(
                "the layout has no cell boundary to compare SIZE with",
            )),
            (_, None) => f.push(Finding::new("no SIZE")),
        }
        if m.site.as_deref() != Some(profile.site.name.as_str()) {
            f.push(Finding::new(format!(
                "SITE {} but the profile's site is {}",
                m.site.as_deref().unwrap_or("(none)"),
                profile.site.name
            )));
        }
        if let Some(sym) = &profile.symmetry {
            let norm = |s: &str| {
                s.split_whitespace()
                    .map(String::from)
                    .collect::<BTreeSet<String>>()
            };
            if m.symmetry.as_deref().map(norm) != Some(norm(sym)) {
                f.push(Finding::new(format!(
                    "SYMMETRY {} but the profile says {sym}",
                    m.symmetry.as_deref().unwrap_or("(none)")
                )));
            }
        }
        if !m.class.as_deref().is_some_and(|c| c.starts_with("CORE")) {
            f.push(Finding::new(format!(
                "CLASS {}: a row cell is CORE",
                m.class.as_deref().unwrap_or("(none)")
            )));
        }
        if let Some(c) = cell {
            let ports: BTreeSet<&str> = c
                .mag_layout
                .labels
                .iter()
                .filter(|l| l.port.is_some())
                .map(|l| l.text.as_str())
                .collect();
            let pins: BTreeSet<&str> = m.pins.iter().map(|p| p.name.as_str()).collect();
            for p in ports.difference(&pins) {
                f.push(Finding::new(format!(
                    "port {p} of the layout is not a LEF pin"
                )));
            }
            for p in pins.difference(&ports) {
                f.push(Finding::new(format!(
                    "LEF pin {p} is not a port of the layout"
                )));
            }
        }
        for s in &m.skipped {
            f.push(Finding::new(format!("shape not modelled: {s}")));
        }
        f.extend(extra.remove(name).unwrap_or_default());
        out.insert(name.clone(), note(CheckResult::from_findings(ID, f)));
    }
    for m in &lef.macros {
        if !cells.contains(&m.name) {
            let mut f = vec![Finding::new(format!(
                "LEF macro {} has no cell in the library",
                m.name
            ))];
            f.extend(extra.remove(&m.name).unwrap_or_default());
            out.insert(m.name.clone(), note(CheckResult::from_findings(ID, f)));
        }
    }
    // Liberty cells / Verilog modules with neither a layout nor a macro.
    for (name, f) in extra {
        out.insert(name, note(CheckResult::from_findings(ID, f)));
    }
    out
}

/// LEF direction (first word, upper case) a Liberty/Verilog direction stands for.
fn lef_dir(d: &str) -> Option<&'static str> {
    match d.trim_matches('"').to_ascii_lowercase().as_str() {
        "input" => Some("INPUT"),
        "output" => Some("OUTPUT"),
        "inout" => Some("INOUT"),
        _ => None,
    }
}

fn dir_differs(view: &str, lef: Option<&str>) -> Option<String> {
    let want = lef_dir(view)?;
    let have = lef?.split_whitespace().next()?.to_ascii_uppercase();
    // FEEDTHRU and the like are not compared.
    if !["INPUT", "OUTPUT", "INOUT"].contains(&have.as_str()) || have == want {
        return None;
    }
    Some(have)
}

/// Findings from the Liberty and Verilog views, by cell (or macro) name.
fn views(lib: &Library, lef: &LefLib) -> BTreeMap<String, Vec<Finding>> {
    // cell -> message -> locations ("file:line"), so corners collapse.
    let mut by: BTreeMap<String, BTreeMap<String, Vec<String>>> = BTreeMap::new();
    let mut add = |cell: &str, msg: String, loc: String| {
        by.entry(cell.to_string())
            .or_default()
            .entry(msg)
            .or_default()
            .push(loc)
    };
    for lf in &lib.liberty {
        let file = lib.shown(&lf.path);
        for c in &lf.cells {
            let Some(m) = lef.get(&c.name) else {
                add(
                    &c.name,
                    format!("Liberty cell {} has no LEF macro", c.name),
                    format!("{file}:{}", c.line),
                );
                continue;
            };
            for p in &c.pins {
                if p.direction.as_deref() == Some("internal") {
                    continue;
                }
                let kind = if p.pg { "pg_pin" } else { "pin" };
                match m.pin(&p.name) {
                    None => add(
                        &c.name,
                        format!("Liberty {kind} {} is not a LEF pin", p.name),
                        format!("{file}:{}", p.line),
                    ),
                    Some(lp) => {
                        if let Some(have) = p
                            .direction
                            .as_deref()
                            .and_then(|d| dir_differs(d, lp.direction.as_deref()))
                        {
                            add(
                                &c.name,
                                format!(
                                    "pin {}: Liberty direction {} but LEF DIRECTION {have}",
                                    p.name,
                                    p.direction.as_deref().unwrap_or("")
                                ),
                                format!("{file}:{}", p.line),
                            );
                        }
                    }
                }
            }
        }
    }
    if let Some(vf) = &lib.verilog {
        let file = lib.shown(&vf.path);
        for md in &vf.modules {
            let loc = format!("{file}:{}", md.line);
            let Some(m) = lef.get(&md.name) else {
                add(
                    &md.name,
                    format!("Verilog module {} has no LEF macro", md.name),
                    loc,
                );
                continue;
            };
            for p in &md.ports {
                match m.pin(&p.name) {
                    None => add(
                        &md.name,
                        format!("Verilog port {} is not a LEF pin", p.name),
                        loc.clone(),
                    ),
                    Some(lp) if !lp.is_supply() => {
                        if let Some(have) = p
                            .direction
                            .as_deref()
                            .and_then(|d| dir_differs(d, lp.direction.as_deref()))
                        {
                            add(
                                &md.name,
                                format!(
                                    "pin {}: Verilog direction {} but LEF DIRECTION {have}",
                                    p.name,
                                    p.direction.as_deref().unwrap_or("")
                                ),
                                loc.clone(),
                            );
                        }
                    }
                    Some(_) => {}
                }
            }
            for lp in &m.pins {
                if md.port(&lp.name).is_none() {
                    add(
                        &md.name,
                        format!("LEF pin {} is not a port of the Verilog module", lp.name),
                        loc.clone(),
                    );
                }
            }
        }
        for m in &lef.macros {
            if vf.get(&m.name).is_none() {
                add(
                    &m.name,
                    format!("LEF macro {} has no Verilog module", m.name),
                    file.clone(),
                );
            }
        }
    }
    by.into_iter()
        .map(|(cell, msgs)| {
            let f = msgs
                .into_iter()
                .map(|(msg, locs)| {
                    let more = if locs.len() > 1 {
                        format!(" and {} more", locs.len() - 1)
                    } else {
                        String::new()
                    };
                    Finding::new(format!("{msg} ({}{more})", locs[0]))
                })
                .collect();
            (cell, f)
        })
        .collect()
}
