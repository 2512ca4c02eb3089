//! Cell LEF (through lef21) and technology LEF (our own scanner, [`tech`]),
//! converted to integer nm in ARLEQ's own small model.
//!
//! lef21 3.0.0-pre.2 limits (see `shared/notes/rust-foundation.md`):
//! - `NAMESCASESENSITIVE` is a hard error for VERSION > 5.4: the line is
//!   dropped before parsing and reported as an info note ([`LefLib::notes`]);
//! - there is no from-string API: the filtered text goes to a temp file;
//! - its error type is !Send: it becomes a string here.
//!
//! Coordinates are exact decimals in um; converting to nm keeps every
//! coordinate that is not a whole nm in [`LefMacro::off_nm`] (for `lef-grid`).

pub mod tech;

use crate::error::{ArqError, ArqResult};
use crate::geom::Rect;
use std::collections::HashMap;
use std::path::{Path, PathBuf};

/// One rectangle of a pin port or OBS, on a LEF layer name (li1, met1, nwell, pwell, ...).
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct LayerRect {
    pub layer: String,
    pub rect: Rect,
}

#[derive(Debug, Clone)]
pub struct LefPin {
    pub name: String,
    /// SIGNAL, POWER, GROUND, CLOCK, ANALOG (SIGNAL when absent).
    pub use_: String,
    pub direction: Option<String>,
    pub shapes: Vec<LayerRect>,
    /// `ANTENNA*` statements of the pin (ANTENNAGATEAREA, ANTENNADIFFAREA, ...).
    pub antenna: Vec<LefAntenna>,
    /// 1-based line of `PIN <name>` in the LEF file, when found.
    pub line: Option<usize>,
}

/// One pin `ANTENNA<KEY> value [LAYER name] ;` statement.
#[derive(Debug, Clone, PartialEq)]
pub struct LefAntenna {
    /// Upper case, e.g. "ANTENNAGATEAREA".
    pub key: String,
    pub value: f64,
    /// The value as written (exact decimal), for messages.
    pub text: String,
    pub layer: Option<String>,
    /// 1-based line of the statement in the LEF file, when found.
    pub line: Option<usize>,
}

impl LefPin {
    pub fn is_supply(&self) -> bool {
        self.use_ == "POWER" || self.use_ == "GROUND"
    }
    /// The `key` statements without a LAYER qualifier (Magic writes only these).
    pub fn antenna_plain(&self, key: &str) -> Vec<&LefAntenna> {
        self.antenna
            .iter()
            .filter(|a| a.key == key && a.layer.is_none())
            .collect()
    }
}

#[derive(Debug, Clone)]
pub struct LefMacro {
    pub name: String,
    /// e.g. "CORE", "CORE WELLTAP".
    pub class: Option<String>,
    pub site: Option<String>,
    /// e.g. "X Y".
    pub symmetry: Option<String>,
    pub origin: Option<(i64, i64)>,
    pub size: Option<(i64, i64)>,
    pub pins: Vec<LefPin>,
    pub obs: Vec<LayerRect>,
    /// Every coordinate value in nm (x1000 exact, rounded down when not whole nm),
    /// with what it belongs to, for the manufacturing-grid check.
    pub coords: Vec<(String, i64)>,
    /// Values that are not a whole nm: (what, exact um text).
    pub off_nm: Vec<(String, String)>,
    /// Shapes lef21 hands over that are not rectangles (polygons, paths): skipped, noted.
    pub skipped: Vec<String>,
}

impl LefMacro {
    pub fn pin(&self, name: &str) -> Option<&LefPin> {
        self.pins.iter().find(|p| p.name == name)
    }
    pub fn obs_on(&self, layer: &str) -> Vec<Rect> {
        self.obs
            .iter()
            .filter(|s| s.layer == layer)
            .map(|s| s.rect)
            .collect()
    }
}

#[derive(Debug, Clone)]
pub struct LefLib {
    pub path: PathBuf,
    pub macros: Vec<LefMacro>,
    /// Info-level notes (e.g. NAMESCASESENSITIVE dropped).
    pub notes: Vec<String>,
}

impl LefLib {
    pub fn get(&self, name: &str) -> Option<&LefMacro> {
        self.macros.iter().find(|m| m.name == name)
    }
}

/// Decimal um -> nm; Err(text) when not a whole nm.
fn nm(d: &lef21::LefDecimal) -> Result<i64, String> {
    let (m, s) = (d.mantissa(), d.scale());
    if s <= 3 {
        Ok((m * 10i128.pow(3 - s)) as i64)
    } else {
        let div = 10i128.pow(s - 3);
        if m % div == 0 {
            Ok((m / div) as i64)
        } else {
            Err(d.to_string())
        }
    }
}

/// Drop `NAMESCASESENSITIVE ...;` (obsolete since LEF 5.5, fatal in lef21 for VERSION > 5.4).
/// Returns the text and the 1-based line numbers dropped.
pub fn prefilter(text: &str) -> (String, Vec<usize>) {
    let mut dropped = Vec::new();
    let mut out = String::with_capacity(text.len());
    for (i, l) in text.lines().enumerate() {
        if l.trim_start()
            .to_ascii_uppercase()
            .starts_with("NAMESCASESENSITIVE")
        {
            dropped.push(i + 1);
            out.push('\n'); // keep line numbers of lef21 errors right
            continue;
        }
        out.push_str(l);
        out.push('\n');
    }
    (out, dropped)
}

fn parse_err(path: &Path, m: impl Into<String>) -> ArqError {
    ArqError::Lef {
        path: path.to_path_buf(),
        msg: m.into(),
    }
}

/// Read a cell LEF file into [`LefLib`].
pub fn read(path: &Path) -> ArqResult<LefLib> {
    let text = std::fs::read_to_string(path).map_err(|e| ArqError::io(path, &e))?;
    let (filtered, dropped) = prefilter(&text);
    let mut notes = Vec::new();
    let open_path;
    let mut tmp = None;
    if dropped.is_empty() {
        open_path = path.to_path_buf();
    } else {
        notes.push(format!(
            "{}: NAMESCASESENSITIVE (obsolete since LEF 5.5) on line {} dropped before parsing",
            path.file_name().and_then(|n| n.to_str()).unwrap_or("LEF"),
            dropped
                .iter()
                .map(|d| d.to_string())
                .collect::<Vec<_>>()
                .join(", ")
        ));
        static N: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let t = std::env::temp_dir().join(format!(
            "arleq-lef-{}-{}.lef",
            std::process::id(),
            N.fetch_add(1, std::sync::atomic::Ordering::Relaxed)
        ));
        std::fs::write(&t, filtered).map_err(|e| ArqError::Write {
            path: t.clone(),
            msg: e.to_string(),
        })?;
        open_path = t.clone();
        tmp = Some(t);
    }
    let res = std::panic::catch_unwind(|| {
        lef21::LefLibrary::open(&open_path).map_err(|e| format!("{e}"))
    });
    if let Some(t) = tmp {
        let _ = std::fs::remove_file(t);
    }
    let lib = match res {
        Ok(Ok(l)) => l,
        Ok(Err(m)) => {
            return Err(parse_err(
                path,
                m.lines()
                    .next()
                    .unwrap_or("")
                    .chars()
                    .take(300)
                    .collect::<String>(),
            ))
        }
        Err(_) => return Err(parse_err(path, "parser aborted")),
    };
    let lines = pin_lines(&text);
    let macros = lib.macros.iter().map(|m| convert(m, &lines)).collect();
    Ok(LefLib {
        path: path.to_path_buf(),
        macros,
        notes,
    })
}

/// Where each pin and its `ANTENNA*` statements are: (macro, pin) -> (PIN line,
/// [(KEY, line)] in file order). lef21 keeps no line numbers; this scan only
/// locates what lef21 parsed (comments after `#` are ignored).
type PinLines = HashMap<(String, String), (usize, Vec<(String, usize)>)>;

fn pin_lines(text: &str) -> PinLines {
    let mut out: PinLines = HashMap::new();
    let mut mac: Option<String> = None;
    let mut pin: Option<String> = None;
    for (i, raw) in text.lines().enumerate() {
        let code = raw.split('#').next().unwrap_or("");
        let t: Vec<&str> = code.split_whitespace().collect();
        let Some(first) = t.first() else { continue };
        let kw = first.to_ascii_uppercase();
        match (kw.as_str(), t.get(1)) {
            ("MACRO", Some(n)) => {
                mac = Some(n.to_string());
                pin = None;
            }
            ("PIN", Some(n)) if mac.is_some() && pin.is_none() => {
                let key = (mac.clone().unwrap_or_default(), n.to_string());
                out.entry(key).or_insert((i + 1, Vec::new()));
                pin = Some(n.to_string());
            }
            ("END", Some(n)) => {
                if pin.as_deref() == Some(*n) {
                    pin = None;
                } else if mac.as_deref() == Some(*n) {
                    mac = None;
                    pin = None;
                }
            }
            (k, _) if k.starts_with("ANTENNA") => {
                if let (Some(m), Some(p)) = (&mac, &pin) {
                    if let Some(e) = out.get_mut(&(m.clone(), p.clone())) {
                        e.1.push((k.to_string(), i + 1));
                    }
                }
            }
            _ => {}
        }
    }
    out
}

fn convert(m: &lef21::LefMacro, lines: &PinLines) -> LefMacro {
    let mut out = LefMacro {
        name: m.name.clone(),
        class: m.class.as_ref().map(class_text),
        site: m.site.clone(),
        symmetry: m.symmetry.as_ref().map(|v| {
            v.iter()
                .map(|s| s.to_string())
                .collect::<Vec<_>>()
                .join(" ")
        }),
        origin: None,
        size: None,
        pins: Vec::new(),
        obs: Vec::new(),
        coords: Vec::new(),
        off_nm: Vec::new(),
        skipped: Vec::new(),
    };
    let val = |what: String, d: &lef21::LefDecimal, out: &mut LefMacro| -> i64 {
        match nm(d) {
            Ok(v) => {
                out.coords.push((what, v));
                v
            }
            Err(t) => {
                out.off_nm.push((what, t));
                let f: f64 = d.to_string().parse().unwrap_or(0.0);
                (f * 1000.0).floor() as i64
            }
        }
    };
    if let Some(o) = &m.origin {
        let x = val("ORIGIN x".into(), &o.x, &mut out);
        let y = val("ORIGIN y".into(), &o.y, &mut out);
        out.origin = Some((x, y));
    }
    if let Some((w, h)) = &m.size {
        let x = val("SIZE width".into(), w, &mut out);
        let y = val("SIZE height".into(), h, &mut out);
        out.size = Some((x, y));
    }
    let geoms =
        |owner: &str, lg: &[lef21::LefLayerGeometries], out: &mut LefMacro| -> Vec<LayerRect> {
            let mut v = Vec::new();
            for g in lg {
                for s in &g.geometries {
                    let shape = match s {
                        lef21::LefGeometry::Shape(s) => s,
                        lef21::LefGeometry::Iterate { shape, .. } => shape,
                    };
                    match shape {
                        lef21::LefShape::Rect(a, b) => {
                            let what = format!("{owner} {} RECT", g.layer_name);
                            let x0 = val(what.clone(), &a.x, out);
                            let y0 = val(what.clone(), &a.y, out);
                            let x1 = val(what.clone(), &b.x, out);
                            let y1 = val(what, &b.y, out);
                            v.push(LayerRect {
                                layer: g.layer_name.clone(),
                                rect: Rect::new(x0, y0, x1, y1),
                            });
                        }
                        lef21::LefShape::Polygon(pts) => {
                            let mut p = Vec::new();
                            for q in pts {
                                let x = val(format!("{owner} {} POLYGON", g.layer_name), &q.x, out);
                                let y = val(format!("{owner} {} POLYGON", g.layer_name), &q.y, out);
                                p.push((x, y));
                            }
                            match crate::geom::polygon_to_rects(&p) {
                                Some(rs) => v.extend(rs.into_iter().map(|r| LayerRect {
                                    layer: g.layer_name.clone(),
                                    rect: r,
                                })),
                                None => out.skipped.push(format!(
                                    "{owner} {}: non-Manhattan polygon",
                                    g.layer_name
                                )),
                            }
                        }
                        lef21::LefShape::Path(_) => out
                            .skipped
                            .push(format!("{owner} {}: PATH not modelled", g.layer_name)),
                    }
                }
            }
            v
        };
    for p in &m.pins {
        let mut shapes = Vec::new();
        for port in &p.ports {
            shapes.extend(geoms(&format!("PIN {}", p.name), &port.layers, &mut out));
        }
        let found = lines.get(&(m.name.clone(), p.name.clone()));
        let mut seen: HashMap<String, usize> = HashMap::new();
        let antenna = p
            .antenna_attrs
            .iter()
            .map(|a| {
                let key = a.key.to_ascii_uppercase();
                let k = seen.entry(key.clone()).or_insert(0);
                // The k-th statement of this key in the pin is the k-th one lef21 kept.
                let line = found
                    .and_then(|(_, v)| v.iter().filter(|(kk, _)| *kk == key).nth(*k).map(|x| x.1));
                *k += 1;
                let text = a.val.to_string();
                LefAntenna {
                    key,
                    value: text.parse().unwrap_or(f64::NAN),
                    text,
                    layer: a.layer.clone(),
                    line,
                }
            })
            .collect();
        out.pins.push(LefPin {
            name: p.name.clone(),
            use_: p
                .use_
                .as_ref()
                .map(|u| u.to_string())
                .unwrap_or_else(|| "SIGNAL".into()),
            direction: p.direction.as_ref().map(|d| d.to_string()),
            shapes,
            antenna,
            line: found.map(|(l, _)| *l),
        });
    }
    let obs = geoms("OBS", &m.obs, &mut out);
    out.obs = obs;
    out
}

fn class_text(c: &lef21::LefMacroClass) -> String {
    use lef21::LefMacroClass as C;
    match c {
        C::Core { tp: Some(t) } => format!("CORE {t}"),
        C::Core { tp: None } => "CORE".into(),
        C::Block { tp: Some(t) } => format!("BLOCK {t}"),
        C::Block { tp: None } => "BLOCK".into(),
        C::Pad { tp: Some(t) } => format!("PAD {t}"),
        C::Pad { tp: None } => "PAD".into(),
        C::EndCap { tp } => format!("ENDCAP {tp}"),
        C::Ring => "RING".into(),
        C::Cover { bump } => {
            if *bump {
                "COVER BUMP".into()
            } else {
                "COVER".into()
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn namescasesensitive_is_dropped_and_reported() {
        let t = "VERSION 5.7 ;\nNAMESCASESENSITIVE ON ;\nMACRO a\n  SIZE 0.48 BY 3.33 ;\nEND a\nEND LIBRARY\n";
        let (f, d) = prefilter(t);
        assert_eq!(d, vec![2]);
        assert!(!f.contains("NAMESCASE"));
        let p = std::env::temp_dir().join(format!("arleq-lef-test-{}.lef", std::process::id()));
        std::fs::write(&p, t).unwrap();
        let lib = read(&p).unwrap();
        let _ = std::fs::remove_file(&p);
        assert_eq!(lib.notes.len(), 1);
        assert_eq!(lib.macros[0].size, Some((480, 3330)));
    }

    #[test]
    fn antenna_statements_keep_value_layer_and_line() {
        let t = "VERSION 5.7 ;\nMACRO a\n  CLASS CORE ANTENNACELL ;\n  PIN A # the input\n    DIRECTION INPUT ;\n    ANTENNAGATEAREA 0.279000 ;\n    ANTENNAGATEAREA 0.5 LAYER met1 ;\n    ANTENNADIFFAREA 0.4929 ;\n  END A\n  PIN B\n    DIRECTION OUTPUT ;\n  END B\nEND a\nEND LIBRARY\n";
        let p = std::env::temp_dir().join(format!("arleq-lef-ant-{}.lef", std::process::id()));
        std::fs::write(&p, t).unwrap();
        let lib = read(&p).unwrap();
        let _ = std::fs::remove_file(&p);
        let m = &lib.macros[0];
        assert_eq!(m.class.as_deref(), Some("CORE ANTENNACELL"));
        let a = m.pin("A").unwrap();
        assert_eq!(a.line, Some(4));
        assert_eq!(a.antenna.len(), 3);
        assert_eq!(a.antenna[0].key, "ANTENNAGATEAREA");
        assert_eq!(a.antenna[0].value, 0.279);
        assert_eq!(a.antenna[0].text, "0.279000");
        assert_eq!(a.antenna[0].line, Some(6));
        assert_eq!(a.antenna[1].layer.as_deref(), Some("met1"));
        assert_eq!(a.antenna[1].line, Some(7));
        assert_eq!(a.antenna_plain("ANTENNAGATEAREA").len(), 1);
        assert_eq!(a.antenna_plain("ANTENNADIFFAREA")[0].line, Some(8));
        assert!(m.pin("B").unwrap().antenna.is_empty());
        assert_eq!(m.pin("B").unwrap().line, Some(10));
    }

    #[test]
    fn sub_nm_coordinates_are_kept_for_the_grid_check() {
        let d: lef21::LefDecimal = "0.1234".parse().unwrap();
        assert!(nm(&d).is_err());
        let d: lef21::LefDecimal = "0.1230".parse().unwrap();
        assert_eq!(nm(&d), Ok(123));
        let d: lef21::LefDecimal = "-0.085".parse().unwrap();
        assert_eq!(nm(&d), Ok(-85));
    }
}
