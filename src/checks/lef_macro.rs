//! `lef-macro`: the LEF and the layout describe the same cells. Every cell
//! of the library (each .mag, and each GDS struct with a boundary) has a LEF
//! macro and every macro a cell; SIZE equals the cell boundary and ORIGIN
//! puts the boundary at (0, 0); SITE and SYMMETRY are the profile's; CLASS is
//! CORE (any CORE subclass); the pin set equals the layout's port labels.

use super::lef_common::lef_of;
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
    let mut cells: BTreeSet<String> = lib.cells.iter().map(|c| c.name.clone()).collect();
    if let Some(g) = &lib.gds {
        cells.extend(g.layouts.iter().filter(|(_, l)| l.boundary.is_some()).map(|(n, _)| n.clone()));
    }
    for name in &cells {
        let mut f = Vec::new();
        let Some(m) = lef.get(name) else {
            out.insert(name.clone(), CheckResult::from_findings(ID, vec![Finding::new(format!("cell {name} has no LEF macro in {}", lef.path.display()))]));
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
                    f.push(Finding::new(format!("SIZE {:.3} BY {:.3} but the cell boundary is {:.3} x {:.3} um", w as f64 / 1e3, h as f64 / 1e3, b.width() as f64 / 1e3, b.height() as f64 / 1e3)));
                }
                let o = m.origin.unwrap_or((0, 0));
                if (b.x0 + o.0, b.y0 + o.1) != (0, 0) {
                    f.push(Finding::new(format!("ORIGIN {:.3} {:.3} does not put the boundary corner ({:.3}, {:.3}) at 0 0", o.0 as f64 / 1e3, o.1 as f64 / 1e3, b.x0 as f64 / 1e3, b.y0 as f64 / 1e3)));
                }
            }
            (None, _) => f.push(Finding::new("the layout has no cell boundary to compare SIZE with")),
            (_, None) => f.push(Finding::new("no SIZE")),
        }
        if m.site.as_deref() != Some(profile.site.name.as_str()) {
            f.push(Finding::new(format!("SITE {} but the profile's site is {}", m.site.as_deref().unwrap_or("(none)"), profile.site.name)));
        }
        if let Some(sym) = &profile.symmetry {
            let norm = |s: &str| s.split_whitespace().map(String::from).collect::<BTreeSet<String>>();
            if m.symmetry.as_deref().map(norm) != Some(norm(sym)) {
                f.push(Finding::new(format!("SYMMETRY {} but the profile says {sym}", m.symmetry.as_deref().unwrap_or("(none)"))));
            }
        }
        if !m.class.as_deref().is_some_and(|c| c.starts_with("CORE")) {
            f.push(Finding::new(format!("CLASS {}: a row cell is CORE", m.class.as_deref().unwrap_or("(none)"))));
        }
        if let Some(c) = cell {
            let ports: BTreeSet<&str> = c.mag_layout.labels.iter().filter(|l| l.port.is_some()).map(|l| l.text.as_str()).collect();
            let pins: BTreeSet<&str> = m.pins.iter().map(|p| p.name.as_str()).collect();
            for p in ports.difference(&pins) {
                f.push(Finding::new(format!("port {p} of the layout is not a LEF pin")));
            }
            for p in pins.difference(&ports) {
                f.push(Finding::new(format!("LEF pin {p} is not a port of the layout")));
            }
        }
        for s in &m.skipped {
            f.push(Finding::new(format!("shape not modelled: {s}")));
        }
        let mut r = CheckResult::from_findings(ID, f);
        if !lef.notes.is_empty() {
            r = r.with_note(lef.notes.join("; "));
        }
        out.insert(name.clone(), r);
    }
    for m in &lef.macros {
        if !cells.contains(&m.name) {
            out.insert(m.name.clone(), CheckResult::from_findings(ID, vec![Finding::new(format!("LEF macro {} has no cell in the library", m.name))]));
        }
    }
    out
}
