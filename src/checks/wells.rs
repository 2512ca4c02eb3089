//! `wells`: nwell, nsdm/psdm and hvtp exactly at their profile y ranges over
//! the full cell width (so any two cells abut without a notch). The tap cell
//! uses the profile's `tap_implants`. Shapes beyond the cell boundary are the
//! abutment check's business and are clipped here.

use crate::geom::{boolean, to_dbu, Op, Rect};
use crate::library::{Cell, Library};
use crate::profile::{Profile, Ranges, YRange};
use crate::report::{CheckResult, Finding};

pub const ID: &str = "wells";

pub fn is_tap(profile: &Profile, cell: &Cell) -> bool {
    profile.tap.as_ref().is_some_and(|t| t.cell == cell.name)
        || cell
            .mag
            .property("LEFclass")
            .is_some_and(|p| p.value.contains("WELLTAP"))
}

pub fn check(lib: &Library, profile: &Profile, cell: &Cell) -> CheckResult {
    let imps = if is_tap(profile, cell) {
        profile.tap_implants.as_ref().unwrap_or(&profile.implants)
    } else {
        &profile.implants
    };
    let nwell = profile.wells.nwell.clone().map(Ranges::One);
    let want: Vec<(&str, Vec<&YRange>)> = [
        ("nwell", nwell.as_ref()),
        ("nsdm", imps.nsdm.as_ref()),
        ("psdm", imps.psdm.as_ref()),
        ("hvtp", imps.hvtp.as_ref()),
    ]
    .into_iter()
    .filter_map(|(l, r)| r.map(|r| (l, r.list())))
    .collect();
    if want.is_empty() {
        return CheckResult::skipped(ID, "profile fixes no well/implant y ranges");
    }
    let (lay, src) = lib.primary(cell);
    let Some(b) = cell.mag_layout.boundary.or(lay.boundary) else {
        return CheckResult::skipped(ID, "no cell boundary");
    };
    let mut f = Vec::new();
    for (layer, rs) in want {
        let exp_v: Vec<Rect> = rs
            .iter()
            .filter_map(|r| {
                Rect::new(b.x0, b.y0 + to_dbu(r.y0), b.x1, b.y0 + to_dbu(r.y1)).intersect(&b)
            })
            .collect();
        let exp_v = crate::geom::merge(&exp_v);
        let have = boolean(lay.layer(layer), &[b], Op::And);
        let ys: Vec<String> = rs
            .iter()
            .map(|r| format!("{:.3}..{:.3}", r.y0, r.y1))
            .collect();
        let ys = ys.join(", ");
        let missing = boolean(&exp_v, &have, Op::Sub);
        let extra = boolean(&have, &exp_v, Op::Sub);
        if let Some(m) = missing.first() {
            f.push(Finding::new(format!("{src}: {layer} does not fill y {ys} across the cell; missing from ({:.3}, {:.3}) to ({:.3}, {:.3})", m.x0 as f64 / 1e3, m.y0 as f64 / 1e3, m.x1 as f64 / 1e3, m.y1 as f64 / 1e3)).at(m.x0, m.y0));
        }
        if let Some(m) = extra.first() {
            f.push(
                Finding::new(format!(
                    "{src}: {layer} outside y {ys}: extra from ({:.3}, {:.3}) to ({:.3}, {:.3})",
                    m.x0 as f64 / 1e3,
                    m.y0 as f64 / 1e3,
                    m.x1 as f64 / 1e3,
                    m.y1 as f64 / 1e3
                ))
                .at(m.x0, m.y0),
            );
        }
    }
    CheckResult::from_findings(ID, f)
}
