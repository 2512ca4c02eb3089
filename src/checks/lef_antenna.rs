//! `lef-antenna`: the LEF's antenna figures are the layout's. The router's
//! antenna repair reads `ANTENNAGATEAREA` (gate area a pin drives into) and
//! `ANTENNADIFFAREA` (diffusion on a pin's net, the discharge path) from the
//! cell LEF; Magic's `lef write` computes them from the layout. This check
//! computes them again, independently, from the cell's own `.mag` (arleq's
//! reader, flattened through `use` lines with their transforms) and compares.
//!
//! Required figures (a missing one is a finding):
//! - every INPUT pin: `ANTENNAGATEAREA`; every OUTPUT pin: `ANTENNADIFFAREA`;
//! - a `CLASS CORE ANTENNACELL` macro: `ANTENNADIFFAREA` on each signal pin
//!   (the diode's pin; it has no gate, so no gate area is required there);
//! - any signal pin whose `.mag` net reaches a gate (or diffusion) states that
//!   figure too: Magic writes both figures for every non-supply pin whose
//!   net has that area, so a missing one is a stale or edited LEF.
//!
//! Every stated figure without a `LAYER` qualifier (the only form Magic
//! writes) is compared with the `.mag` figure within [`TOLERANCE`]; a stated
//! figure on a net without that area is a finding too. `LAYER`-qualified
//! figures are not compared, and the note says so.
//!
//! The `.mag` figures, in Magic's terms (`sky130A.tech`: `connect` and the
//! `tiedown alldiffnonfet` / device types `lef write` accumulates):
//! - gate area of a pin: the area of transistor channels (nmos, pmoshvt and
//!   every other fet type the reader knows, plus poly drawn over plain
//!   ndiff/pdiff, which Magic's paint rules turn into a fet) that lie on the
//!   pin's poly, i.e. sum of W x L;
//! - diffusion area of a pin: the area of diffusion not under a gate (ndiff,
//!   pdiff, their contacts ndiffc/pdiffc, ndiode/ndiodec, pdiode/pdiodec, and
//!   substrate taps, which `alldiffnonfet` includes) connected to the pin.
//!
//! Connectivity is a union-find over the flattened rectangles: shapes of one
//! conducting layer join when they overlap or share an edge; a contact type
//! joins every layer it stacks (ndiffc/pdiffc/ndiodec: diffusion and li1;
//! polycont: poly and li1; viali: li1 and met1; via1: met1 and met2, and so
//! on up to met5; taps also join their well). Diffusion is cut by the gates
//! crossing it (a fet connects to poly, never to the diffusion beside it).
//! A pin's net is what its port label (same text, top cell) lies on.
//!
//! A cell whose subcells cannot be read, or that paints a type this check
//! does not model, is a finding ("not verified"), never a silent pass.

use super::lef_common::{lef_of, per_macro};
use crate::geom::{boolean, Dsu, Op, Rect};
use crate::lef::{LefAntenna, LefMacro, LefPin};
use crate::library::{Cell, Library};
use crate::mag::{self, MagFile};
use crate::report::{CheckResult, Finding};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

pub const ID: &str = "lef-antenna";

/// How far a stated figure may lie from the `.mag` figure.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Tolerance {
    /// Relative to the `.mag` figure.
    pub rel: f64,
    /// Absolute floor in um^2 (for figures near 0).
    pub abs_um2: f64,
}

/// The tolerance, and why. Magic writes each figure with `%f` from a
/// single-precision product (0.005^2 x area in internal units): 6 decimals,
/// so up to 0.5e-6 um^2 of rounding (0.0003 % of the smallest figure, 0.159
/// um^2) plus ~1e-7 relative float error. Measured 2026-12-17 over the whole
/// library (52 figures, 0.159..1.116 um^2 in 24 macros, and RH_DIODE's 0.569250
/// from a Magic run on its new .mag) this check's figures equal Magic's at
/// all 6 decimals, largest difference 0.000000 um^2; so do 1,763 of the 1,764
/// figures of the kit's sky130_fd_sc_hd LEF (the other: diode_2 states an
/// ANTENNAGATEAREA for a diode, which this check rejects). The smallest real layout
/// change, one 5 nm grid step of one channel width (x L 0.15 = 0.00075 um^2,
/// 0.067 % of the largest gate figure, 1.116 um^2) or of one drain (0.127 %
/// of the largest diffusion figure), must still fail. Hence 0.01 %: 30x the
/// printing error, and a one-step change fails on any pin up to 7.5 um^2 of
/// gate. The absolute floor (2 units of the last printed decimal) only
/// matters for figures near 0.
pub const TOLERANCE: Tolerance = Tolerance {
    rel: 1e-4,
    abs_um2: 2e-6,
};

impl Tolerance {
    /// The largest |stated - measured| that passes.
    pub fn allowed(&self, measured_um2: f64) -> f64 {
        (self.rel * measured_um2.abs()).max(self.abs_um2)
    }
}

/// Conducting layers of the connectivity model.
const NWELL: usize = 0;
const PWELL: usize = 1;
const NDIFF: usize = 2;
const PDIFF: usize = 3;
const POLY: usize = 4;
const LI: usize = 5;
const M1: usize = 6;
const M2: usize = 7;
const M3: usize = 8;
const M4: usize = 9;
const M5: usize = 10;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Role {
    /// Transistor channel: on poly, counted as gate area.
    Fet,
    /// ndiff / pdiff: diffusion that poly drawn over it turns into a fet.
    PlainDiff,
    /// Other diffusion (diodes, contacts, taps): counted as diffusion area.
    Diff,
    /// Poly (not a channel): composes a fet where it crosses plain diffusion.
    Poly,
    /// Metal, wells, other contacts.
    Wire,
}

/// The layers a Magic type is on (a contact joins all of them) and its role.
/// `Some(&[])` for types that carry nothing electrical (comment); `None` for
/// a type this check does not model.
fn type_info(t: &str) -> Option<(&'static [usize], Role)> {
    use Role::*;
    Some(match t {
        "nwell" | "nw" => (&[NWELL], Wire),
        "pwell" | "pw" => (&[PWELL], Wire),
        "ndiff" => (&[NDIFF], PlainDiff),
        "pdiff" => (&[PDIFF], PlainDiff),
        "ndiode" | "ndiodelvt" => (&[NDIFF], Diff),
        "pdiode" | "pdiodelvt" | "pdiodehvt" => (&[PDIFF], Diff),
        "ndiffc" | "ndc" | "ndiodec" => (&[NDIFF, LI], Diff),
        "pdiffc" | "pdc" | "pdiodec" => (&[PDIFF, LI], Diff),
        // Magic's connect: "*nwell,*nsd ..." and "pwell,*psd ...": taps join their well.
        "nsubdiff" | "nsd" | "ntap" => (&[NDIFF, NWELL], Diff),
        "psubdiff" | "psd" | "ptap" => (&[PDIFF, PWELL], Diff),
        "nsubdiffcont" | "nsc" => (&[NDIFF, NWELL, LI], Diff),
        "psubdiffcont" | "psc" => (&[PDIFF, PWELL, LI], Diff),
        "nmos" | "nfet" | "ntransistor" | "scnmos" | "scnfet" | "nmoslvt" | "nfetlvt" | "pmos"
        | "pfet" | "ptransistor" | "pmoshvt" | "pfethvt" | "scpmoshvt" | "scpfethvt"
        | "pmoslvt" | "pfetlvt" => (&[POLY], Fet),
        "poly" | "p" | "rmp" => (&[POLY], Poly),
        "polycont" | "pc" => (&[POLY, LI], Wire),
        "locali" | "li" | "li1" => (&[LI], Wire),
        "viali" | "mcon" | "v0" => (&[LI, M1], Wire),
        "metal1" | "m1" => (&[M1], Wire),
        "via1" | "via" | "m2c" | "v1" => (&[M1, M2], Wire),
        "metal2" | "m2" => (&[M2], Wire),
        "via2" | "m3c" | "v2" => (&[M2, M3], Wire),
        "metal3" | "m3" => (&[M3], Wire),
        "via3" | "v3" => (&[M3, M4], Wire),
        "metal4" | "m4" => (&[M4], Wire),
        "via4" | "v4" => (&[M4, M5], Wire),
        "metal5" | "m5" | "rm5" => (&[M5], Wire),
        "comment" | "checkpaint" => (&[], Wire),
        _ => return None,
    })
}

/// Gate and diffusion area of one pin's net, in nm^2.
#[derive(Debug, Clone, Copy, Default, PartialEq, Eq)]
pub struct PinAreas {
    pub gate_nm2: i128,
    pub diff_nm2: i128,
}

impl PinAreas {
    pub fn gate_um2(&self) -> f64 {
        self.gate_nm2 as f64 / 1e6
    }
    pub fn diff_um2(&self) -> f64 {
        self.diff_nm2 as f64 / 1e6
    }
}

/// The `.mag` figures of a cell: per port label text.
#[derive(Debug, Clone, Default)]
pub struct Measured {
    pub pins: BTreeMap<String, PinAreas>,
    /// Port labels that lie on no shape of their own type: no net to measure.
    pub unattached: BTreeSet<String>,
}

/// Every painted rectangle of the cell and its subcells (`mag::walk`), in nm of
/// the top cell, with its Magic type. A subcell that does not resolve is an error.
fn flatten(f: &MagFile, path: &Path) -> Result<Vec<(String, Rect)>, String> {
    let mut out = Vec::new();
    let mut lost: Option<String> = None;
    mag::walk(
        f,
        path,
        &mut |f, _, t, _| {
            let s = f.unit_nm;
            for r in &f.rects {
                let q = Rect::new(r.rect.x0 * s, r.rect.y0 * s, r.rect.x1 * s, r.rect.y1 * s);
                out.push((r.ty.clone(), q.transform(t)));
            }
            Ok(())
        },
        &mut |path, u| {
            lost.get_or_insert_with(|| {
                format!(
                    "{}:{}: subcell {} not found through its use path ({})",
                    shown_name(path),
                    u.line,
                    u.cell,
                    u.path.as_deref().unwrap_or("none; see mag-use-path")
                )
            });
        },
    )
    .map_err(|e| e.to_string())?;
    match lost {
        Some(e) => Err(e),
        None => Ok(out),
    }
}

fn shown_name(p: &Path) -> String {
    p.file_name()
        .and_then(|n| n.to_str())
        .unwrap_or("?")
        .to_string()
}

/// Overlap, or a shared edge of positive length (a corner alone does not connect).
fn touches(a: &Rect, b: &Rect) -> bool {
    let ox = a.x1.min(b.x1) - a.x0.max(b.x0);
    let oy = a.y1.min(b.y1) - a.y0.max(b.y0);
    ox >= 0 && oy >= 0 && (ox > 0 || oy > 0)
}

#[derive(Clone, Copy, PartialEq, Eq)]
enum Counted {
    No,
    Gate,
    Diff,
}

/// Compute every port's gate and diffusion area from a `.mag` (its subcells
/// read through their use paths, relative to `path`). Err names what could
/// not be read or modelled: the cell is then not verified.
pub fn measure(f: &MagFile, path: &Path) -> Result<Measured, String> {
    let flat = flatten(f, path)?;
    let mut unknown = BTreeSet::new();
    // Regions by role.
    let (mut fets, mut polys, mut plain) = (Vec::new(), Vec::new(), Vec::new());
    let mut diff: [Vec<Rect>; 2] = [Vec::new(), Vec::new()]; // NDIFF, PDIFF
    let mut typed: Vec<(&'static [usize], Rect)> = Vec::new();
    for (ty, r) in &flat {
        let Some((on, role)) = type_info(ty) else {
            unknown.insert(ty.clone());
            continue;
        };
        if r.is_empty() {
            continue;
        }
        match role {
            Role::Fet => fets.push(*r),
            Role::Poly => polys.push(*r),
            Role::PlainDiff => plain.push(*r),
            Role::Diff | Role::Wire => {}
        }
        for &l in on {
            if l == NDIFF || l == PDIFF {
                diff[l - NDIFF].push(*r);
            }
        }
        typed.push((on, *r));
    }
    if !unknown.is_empty() {
        return Err(format!(
            "Magic type(s) {} not modelled by {ID}",
            unknown.into_iter().collect::<Vec<_>>().join(", ")
        ));
    }
    // Channels: fet paint, and poly over plain ndiff/pdiff (Magic composes a fet there).
    let mut gate_src = fets;
    gate_src.extend(boolean(&polys, &plain, Op::And));
    let gates = boolean(&gate_src, &[], Op::Or);

    // Items of the union-find: (layer, rect, counted as).
    let mut items: Vec<(usize, Rect, Counted)> = Vec::new();
    let mut links: Vec<(usize, usize)> = Vec::new();
    for g in &gates {
        items.push((POLY, *g, Counted::Gate));
    }
    for (k, d) in diff.iter().enumerate() {
        for p in boolean(d, &gates, Op::Sub) {
            items.push((NDIFF + k, p, Counted::Diff));
        }
    }
    for (on, r) in &typed {
        let first = items.len();
        for &l in on.iter() {
            if l == NDIFF || l == PDIFF {
                // Diffusion shapes are already in as the cut pieces; a contact
                // lands on them through its own (cut) rectangle.
                let over: Vec<Rect> = gates
                    .iter()
                    .filter(|g| g.intersect(r).is_some())
                    .copied()
                    .collect();
                if over.is_empty() {
                    items.push((l, *r, Counted::No));
                } else {
                    for p in boolean(&[*r], &over, Op::Sub) {
                        items.push((l, p, Counted::No));
                    }
                }
            } else {
                items.push((l, *r, Counted::No));
            }
        }
        // A contact (or tap) joins the layers it stacks; the pieces of a
        // one-layer shape cut by a gate stay apart.
        if on.len() > 1 {
            for i in first + 1..items.len() {
                links.push((first, i));
            }
        }
    }
    let mut d = Dsu::new(items.len());
    for (a, b) in links {
        d.join(a, b);
    }
    let mut order: Vec<usize> = (0..items.len()).collect();
    order.sort_by_key(|&i| (items[i].0, items[i].1.x0));
    for a in 0..order.len() {
        let (la, ra, _) = items[order[a]];
        for &j in &order[a + 1..] {
            let (lb, rb, _) = items[j];
            if lb != la || rb.x0 > ra.x1 {
                break;
            }
            if touches(&ra, &rb) {
                d.join(order[a], j);
            }
        }
    }
    let mut per_comp: BTreeMap<usize, PinAreas> = BTreeMap::new();
    for (i, (_, r, c)) in items.iter().enumerate() {
        let a = r.width() as i128 * r.height() as i128;
        let e = per_comp.entry(d.find(i)).or_default();
        match c {
            Counted::Gate => e.gate_nm2 += a,
            Counted::Diff => e.diff_nm2 += a,
            Counted::No => {}
        }
    }
    // Port labels of the top cell: the components their label type lies on.
    let s = f.unit_nm;
    let mut nets: BTreeMap<String, BTreeSet<usize>> = BTreeMap::new();
    for lab in f.labels.iter().filter(|l| l.port.is_some()) {
        let mut lr = Rect::new(
            lab.rect.x0 * s,
            lab.rect.y0 * s,
            lab.rect.x1 * s,
            lab.rect.y1 * s,
        );
        // A point or line label: grown by 1 nm (Magic grows by one unit).
        if lr.width() == 0 {
            lr.x0 -= 1;
            lr.x1 += 1;
        }
        if lr.height() == 0 {
            lr.y0 -= 1;
            lr.y1 += 1;
        }
        let layers: &[usize] = type_info(&lab.ty).map(|x| x.0).unwrap_or(&[]);
        let comps = nets.entry(lab.text.clone()).or_default();
        for (i, (l, r, _)) in items.iter().enumerate() {
            if layers.first() == Some(l) && r.intersect(&lr).is_some() {
                comps.insert(d.find(i));
            }
        }
    }
    let mut out = Measured::default();
    for (name, comps) in nets {
        if comps.is_empty() {
            out.unattached.insert(name);
            continue;
        }
        let mut a = PinAreas::default();
        for c in comps {
            if let Some(x) = per_comp.get(&c) {
                a.gate_nm2 += x.gate_nm2;
                a.diff_nm2 += x.diff_nm2;
            }
        }
        out.pins.insert(name, a);
    }
    Ok(out)
}

const GATE: &str = "ANTENNAGATEAREA";
const DIFF: &str = "ANTENNADIFFAREA";

/// Every cell against its macro (`per_macro`: no LEF, or no macro for a cell,
/// is skipped with the reason; `lef-macro` reports it).
pub fn run(lib: &Library) -> BTreeMap<String, CheckResult> {
    let lef_file = lef_of(lib).map(|l| lib.shown(&l.path)).unwrap_or_default();
    per_macro(lib, ID, |c, m| check_macro(c, m, &lef_file))
}

fn at(file: &str, line: Option<usize>) -> String {
    match line {
        Some(l) => format!("{file}:{l}"),
        None => file.to_string(),
    }
}

/// One cell against its macro; `lef_file` is the LEF path shown in findings.
pub fn check_macro(c: &Cell, m: &LefMacro, lef_file: &str) -> CheckResult {
    let measured = match measure(&c.mag, &c.mag_path) {
        Ok(x) => x,
        Err(e) => {
            return CheckResult::from_findings(
                ID,
                vec![Finding::new(format!(
                    "not verified: the .mag figures cannot be computed: {e}"
                ))],
            )
        }
    };
    let antenna_cell = m
        .class
        .as_deref()
        .is_some_and(|k| k.split_whitespace().any(|w| w == "ANTENNACELL"));
    let mut f = Vec::new();
    let mut results = Vec::new();
    let mut qualified = 0;
    for p in &m.pins {
        qualified += p.antenna.iter().filter(|a| a.layer.is_some()).count();
        let stated_any = p
            .antenna
            .iter()
            .any(|a| (a.key == GATE || a.key == DIFF) && a.layer.is_none());
        if p.is_supply() && !stated_any {
            continue; // Magic writes no antenna figures on supply pins.
        }
        let Some(a) = measured.pins.get(&p.name) else {
            let why = if measured.unattached.contains(&p.name) {
                "lies on no shape of its layer"
            } else {
                "is missing"
            };
            f.push(Finding::new(format!(
                "{}: pin {}: its port label in {} {why}: its antenna figures are not verified ({})",
                m.name,
                p.name,
                shown_name(&c.mag_path),
                at(lef_file, p.line)
            )));
            continue;
        };
        let dir = p
            .direction
            .as_deref()
            .and_then(|d| d.split_whitespace().next())
            .unwrap_or("")
            .to_ascii_uppercase();
        for (key, mag_um2) in [(GATE, a.gate_um2()), (DIFF, a.diff_um2())] {
            let stated = p.antenna_plain(key);
            if stated.is_empty() {
                if p.is_supply() {
                    continue;
                }
                let why = match key {
                    GATE if dir == "INPUT" && !antenna_cell => Some("an INPUT pin".to_string()),
                    DIFF if antenna_cell => Some("the pin of an ANTENNACELL".to_string()),
                    DIFF if dir == "OUTPUT" => Some("an OUTPUT pin".to_string()),
                    _ if mag_um2 > 0.0 => Some(format!(
                        "its net reaches {} in the .mag",
                        if key == GATE { "a gate" } else { "diffusion" }
                    )),
                    _ => None,
                };
                if let Some(why) = why {
                    f.push(Finding::new(format!(
                        "{}: pin {} has no {key}, required for {why} (the .mag gives {mag_um2:.6} um2) ({})",
                        m.name,
                        p.name,
                        at(lef_file, p.line)
                    )));
                    results.push(result(&p.name, key, None, mag_um2, false));
                }
                continue;
            }
            for s in stated {
                let ok = compare(s, mag_um2);
                if !ok {
                    f.push(Finding::new(mismatch(&m.name, p, s, mag_um2, lef_file)));
                }
                results.push(result(&p.name, key, Some(s), mag_um2, ok));
            }
        }
    }
    let mut r = CheckResult::from_findings(ID, f);
    r.results = results;
    if qualified > 0 {
        r = r.with_note(format!(
            "{qualified} LAYER-qualified ANTENNA statement(s) not compared (Magic writes none)"
        ));
    }
    r
}

fn compare(s: &LefAntenna, mag_um2: f64) -> bool {
    (s.value - mag_um2).abs() <= TOLERANCE.allowed(mag_um2)
}

fn mismatch(mac: &str, p: &LefPin, s: &LefAntenna, mag_um2: f64, lef_file: &str) -> String {
    let off = if mag_um2 > 0.0 {
        format!("{:+.4} %", (s.value - mag_um2) / mag_um2 * 100.0)
    } else {
        "the net has none".to_string()
    };
    format!(
        "{mac}: pin {} {} {} but the .mag gives {mag_um2:.6} um2 ({off}; tolerance {:.2} %) ({})",
        p.name,
        s.key,
        s.text,
        TOLERANCE.rel * 100.0,
        at(lef_file, s.line)
    )
}

fn result(
    pin: &str,
    key: &str,
    s: Option<&LefAntenna>,
    mag_um2: f64,
    pass: bool,
) -> serde_json::Value {
    serde_json::json!({
        "pin": pin,
        "figure": key,
        "stated": s.map(|s| s.value),
        "line": s.and_then(|s| s.line),
        "mag": (mag_um2 * 1e6).round() / 1e6,
        "tolerance_rel": TOLERANCE.rel,
        "pass": pass,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn parse(t: &str) -> MagFile {
        mag::parse(t, Path::new("t.mag")).unwrap()
    }

    /// The committed RH_INV_X1 rectangles (magscale 1 2: 5 nm units).
    const INV: &str = "magic\ntech sky130A\nmagscale 1 2\n<< ndiff >>\nrect 109 56 245 204\n<< pdiff >>\nrect 109 386 245 610\n<< nmos >>\nrect 162 56 192 204\n<< pmoshvt >>\nrect 162 386 192 610\n<< poly >>\nrect 117 242 192 308\nrect 162 30 192 636\n<< ndiffc >>\nrect 117 68 151 192\nrect 203 68 237 192\n<< pdiffc >>\nrect 117 398 151 598\nrect 203 398 237 598\n<< polycont >>\nrect 127 258 161 292\n<< locali >>\nrect 31 242 161 308\nrect 117 0 151 208\nrect 117 382 151 666\nrect 203 52 257 308\nrect 203 242 257 614\n<< labels >>\nflabel locali s 48 259 48 259 0 FreeSans 200 0 0 0 A\nport 1 nsew signal input\nflabel locali s 240 111 240 111 0 FreeSans 200 0 0 0 Y\nport 6 nsew signal output\n<< end >>\n";

    #[test]
    fn inverter_gate_and_diffusion() {
        let m = measure(&parse(INV), Path::new("t.mag")).unwrap();
        // (0.74 + 1.12) x 0.15 and 0.265 x (0.74 + 1.12)
        assert_eq!(
            m.pins["A"],
            PinAreas {
                gate_nm2: 279_000,
                diff_nm2: 0
            }
        );
        assert_eq!(
            m.pins["Y"],
            PinAreas {
                gate_nm2: 0,
                diff_nm2: 492_900
            }
        );
    }

    #[test]
    fn poly_over_plain_diffusion_is_a_channel() {
        // Without the nmos/pmoshvt sections Magic's paint rules make the same fets.
        let t = INV
            .replace("<< nmos >>\nrect 162 56 192 204\n", "")
            .replace("<< pmoshvt >>\nrect 162 386 192 610\n", "");
        let m = measure(&parse(&t), Path::new("t.mag")).unwrap();
        assert_eq!(m.pins["A"].gate_nm2, 279_000);
        assert_eq!(m.pins["Y"].diff_nm2, 492_900);
    }

    #[test]
    fn series_gates_cut_the_diffusion_between_them() {
        // NAND2: n stack GND | A | mid | B | Y, p: VPWR | A | Y | B | VPWR.
        let t = "magic\nmagscale 1 2\n<< ndiff >>\nrect 0 0 300 100\n<< pdiff >>\nrect 0 250 300 350\n<< nmos >>\nrect 50 0 80 100\nrect 150 0 180 100\n<< pmoshvt >>\nrect 50 250 80 350\nrect 150 250 180 350\n<< poly >>\nrect 50 -20 80 400\nrect 150 -20 180 400\n<< ndiffc >>\nrect 200 10 250 90\nrect 100 10 130 90\n<< pdiffc >>\nrect 100 260 130 340\n<< locali >>\nrect 200 10 250 230\nrect 100 200 250 230\nrect 100 200 130 340\n<< labels >>\nflabel poly s 65 200 65 200 0 FreeSans 200 0 0 0 A\nport 1 nsew signal input\nflabel poly s 165 200 165 200 0 FreeSans 200 0 0 0 B\nport 2 nsew signal input\nflabel locali s 225 150 225 150 0 FreeSans 200 0 0 0 Y\nport 3 nsew signal output\n<< end >>\n";
        let m = measure(&parse(t), Path::new("t.mag")).unwrap();
        let u2 = 25; // nm^2 per internal unit^2
        assert_eq!(m.pins["A"].gate_nm2, 2 * 30 * 100 * u2);
        assert_eq!(m.pins["B"].gate_nm2, 2 * 30 * 100 * u2);
        // Y: n drain 120 x 100, p drain 70 x 100; the contacted mid node (100..130) is not Y.
        assert_eq!(
            m.pins["Y"],
            PinAreas {
                gate_nm2: 0,
                diff_nm2: (120 + 70) * 100 * u2
            }
        );
    }

    #[test]
    fn diode_diffusion_and_corner_contact() {
        let t = "magic\nmagscale 1 2\n<< ndiode >>\nrect 27 56 165 221\n<< ndiodec >>\nrect 35 68 157 209\n<< locali >>\nrect 31 52 161 615\nrect 161 615 200 700\n<< labels >>\nflabel locali s 48 111 48 111 0 FreeSans 200 0 0 0 DIODE\nport 1 nsew signal input\nflabel locali s 190 690 190 690 0 FreeSans 200 0 0 0 X\nport 2 nsew signal output\n<< end >>\n";
        let m = measure(&parse(t), Path::new("t.mag")).unwrap();
        // 0.69 x 0.825 um
        assert_eq!(m.pins["DIODE"].diff_nm2, 690 * 825);
        // Touching only at a corner: not connected.
        assert_eq!(m.pins["X"], PinAreas::default());
    }

    #[test]
    fn a_label_on_nothing_has_no_net() {
        let t = INV.replace(
            "flabel locali s 48 259 48 259",
            "flabel locali s 1000 1000 1000 1000",
        );
        let m = measure(&parse(&t), Path::new("t.mag")).unwrap();
        assert!(m.unattached.contains("A") && !m.pins.contains_key("A"));
    }

    #[test]
    fn unknown_subcell_is_not_verified() {
        let t =
            "magic\nmagscale 1 2\nuse NOPE NOPE_0 ../NOWHERE\ntransform 1 0 0 0 1 0\n<< end >>\n";
        let e = measure(&parse(t), Path::new("/nonexistent/t.mag")).unwrap_err();
        assert!(e.contains("t.mag:3") && e.contains("NOPE"), "{e}");
    }

    #[test]
    fn subcells_are_flattened_with_their_transform() {
        let dir = std::env::temp_dir().join(format!("arleq-antenna-{}", std::process::id()));
        let lib = dir.join("LIB");
        std::fs::create_dir_all(&lib).unwrap();
        std::fs::write(lib.join("INV.mag"), INV).unwrap();
        // Two inverters, the second mirrored about Y and moved; a met1 strap
        // with viali joins both inputs at the top cell's port label A.
        let top = "magic\nmagscale 1 2\nuse INV INV_0 ../LIB\ntransform 1 0 0 0 1 0\nuse INV INV_1 ../LIB\ntransform -1 0 600 0 1 0\n<< viali >>\nrect 40 260 60 280\nrect 540 260 560 280\n<< metal1 >>\nrect 30 250 570 290\n<< labels >>\nflabel metal1 s 300 270 300 270 0 FreeSans 200 0 0 0 A\nport 1 nsew signal input\n<< end >>\n";
        let p = lib.join("TOP.mag");
        std::fs::write(&p, top).unwrap();
        let m = measure(&parse(top), &p).unwrap();
        let _ = std::fs::remove_dir_all(&dir);
        assert_eq!(m.pins["A"].gate_nm2, 2 * 279_000);
        assert_eq!(m.pins["A"].diff_nm2, 0);
    }

    #[test]
    fn tolerance_bounds() {
        let a = |v: f64| LefAntenna {
            key: GATE.into(),
            value: v,
            text: v.to_string(),
            layer: None,
            line: None,
        };
        assert!(compare(&a(0.279), 0.279));
        assert!(compare(&a(0.279 * (1.0 + 0.9 * TOLERANCE.rel)), 0.279));
        assert!(compare(&a(0.279 * (1.0 - 0.9 * TOLERANCE.rel)), 0.279));
        assert!(!compare(&a(0.279 * (1.0 + 1.1 * TOLERANCE.rel)), 0.279));
        assert!(!compare(&a(0.279 * (1.0 - 1.1 * TOLERANCE.rel)), 0.279));
        assert!(!compare(&a(0.01), 0.0));
    }
}
