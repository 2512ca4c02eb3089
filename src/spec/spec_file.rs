//! Reading a cicsim-style spec YAML into [`Quantity`] values (semantics in
//! the [module docs](super)). Every error names the file and line.

use crate::error::{ArqError, ArqResult};
use serde_norway::Value;
use std::path::{Path, PathBuf};

/// A limit as written: absolute, or percent of typ.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Limit {
    Abs(f64),
    Percent(f64),
}

impl Limit {
    /// Resolve against typ: `typ + |typ| * p / 100` for a percent.
    pub fn resolve(self, typ: Option<f64>) -> Option<f64> {
        match self {
            Limit::Abs(v) => Some(v),
            Limit::Percent(p) => typ.map(|t| t + t.abs() * p / 100.0),
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Quantity {
    pub key: String,
    pub name: String,
    pub src: Vec<String>,
    pub typ: Option<f64>,
    /// Resolved limits (scaled units); None = unbounded.
    pub min: Option<f64>,
    pub max: Option<f64>,
    pub scale: f64,
    pub digits: usize,
    pub unit: String,
    /// Full kit corner name this quantity is restricted to.
    pub corner: Option<&'static str>,
    /// Line of the quantity's key in the file.
    pub line: usize,
}

#[derive(Debug, Clone)]
pub struct SpecFile {
    pub path: PathBuf,
    pub quantities: Vec<Quantity>,
}

const FIELDS: &[&str] = &[
    "src", "name", "typ", "min", "max", "scale", "digits", "unit", "corner",
];

/// Line numbers by text: the top-level key, then a field inside its block.
struct Lines<'a> {
    lines: Vec<&'a str>,
}

impl Lines<'_> {
    fn key(&self, key: &str) -> usize {
        let pats = [
            format!("{key}:"),
            format!("\"{key}\":"),
            format!("'{key}':"),
        ];
        self.lines
            .iter()
            .position(|l| pats.iter().any(|p| l.starts_with(p.as_str())))
            .map_or(0, |i| i + 1)
    }
    fn field(&self, key: &str, field: &str) -> usize {
        let k = self.key(key);
        if k == 0 {
            return 0;
        }
        for (i, l) in self.lines.iter().enumerate().skip(k) {
            if !l.is_empty() && !l.starts_with(' ') && !l.starts_with('\t') && !l.starts_with('#') {
                break;
            }
            if l.trim_start().starts_with(&format!("{field}:")) {
                return i + 1;
            }
        }
        k
    }
}

fn num(v: &Value) -> Option<f64> {
    match v {
        Value::Number(n) => n.as_f64(),
        Value::String(s) => s.trim().parse().ok(),
        _ => None,
    }
}

fn show(v: &Value) -> String {
    serde_norway::to_string(v)
        .map(|s| s.trim().to_string())
        .unwrap_or_else(|_| format!("{v:?}"))
}

impl SpecFile {
    pub fn load(path: &Path) -> ArqResult<SpecFile> {
        let text = std::fs::read_to_string(path).map_err(|e| ArqError::io(path, &e))?;
        SpecFile::parse(path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> ArqResult<SpecFile> {
        let err = |line: usize, msg: String| ArqError::Spec {
            path: path.to_path_buf(),
            line,
            msg,
        };
        let doc: Value = serde_norway::from_str(text)
            .map_err(|e| err(e.location().map_or(0, |l| l.line()), e.to_string()))?;
        let lines = Lines {
            lines: text.lines().collect(),
        };
        let map = match doc {
            Value::Mapping(m) => m,
            Value::Null => return Err(err(1, "empty spec: no quantities".into())),
            _ => return Err(err(1, "top level must be a mapping of quantities".into())),
        };
        let mut quantities = Vec::new();
        for (k, v) in &map {
            let key = match k {
                Value::String(s) => s.clone(),
                other => show(other),
            };
            let kl = lines.key(&key);
            let Value::Mapping(q) = v else {
                return Err(err(
                    kl,
                    format!(
                        "quantity `{key}` must be a mapping with src/typ/min/max/..., found `{}`",
                        show(v)
                    ),
                ));
            };
            let fl = |f: &str| lines.field(&key, f);
            for (f, _) in q {
                let f = f.as_str().unwrap_or("");
                if !FIELDS.contains(&f) {
                    return Err(err(
                        fl(f),
                        format!(
                            "quantity `{key}`: unknown field `{f}` (known: {})",
                            FIELDS.join(", ")
                        ),
                    ));
                }
            }
            let get = |f: &str| q.get(Value::String(f.into())).filter(|v| !v.is_null());
            let src: Vec<String> = match get("src") {
                Some(Value::String(s)) => vec![s.to_lowercase()],
                Some(Value::Sequence(seq)) => seq
                    .iter()
                    .map(|s| {
                        s.as_str().map(|s| s.to_lowercase()).ok_or_else(|| {
                            err(
                                fl("src"),
                                format!(
                                    "quantity `{key}`: src entry `{}` is not a measure name",
                                    show(s)
                                ),
                            )
                        })
                    })
                    .collect::<ArqResult<_>>()?,
                Some(o) => {
                    return Err(err(
                        fl("src"),
                        format!(
                            "quantity `{key}`: src must be a list of measure names, found `{}`",
                            show(o)
                        ),
                    ))
                }
                None => return Err(err(kl, format!("quantity `{key}`: no src (measure names)"))),
            };
            if src.is_empty() {
                return Err(err(fl("src"), format!("quantity `{key}`: src is empty")));
            }
            let number = |f: &str| -> ArqResult<Option<f64>> {
                match get(f) {
                    None => Ok(None),
                    Some(v) => match num(v) {
                        Some(x) if x.is_finite() => Ok(Some(x)),
                        _ => Err(err(
                            fl(f),
                            format!("quantity `{key}`: {f} `{}` is not a number", show(v)),
                        )),
                    },
                }
            };
            let typ = number("typ")?;
            let limit = |f: &str| -> ArqResult<Option<f64>> {
                let Some(v) = get(f) else { return Ok(None) };
                let l = match v {
                    Value::String(s) if s.trim().ends_with('%') => {
                        let p: f64 = s.trim().trim_end_matches('%').trim().parse().map_err(|_| err(fl(f), format!("quantity `{key}`: {f} `{s}` is not a percent")))?;
                        Limit::Percent(p)
                    }
                    _ => match num(v) {
                        Some(x) if x.is_finite() => Limit::Abs(x),
                        _ => return Err(err(fl(f), format!("quantity `{key}`: {f} `{}` is neither a number nor a percent of typ", show(v)))),
                    },
                };
                match l.resolve(typ) {
                    Some(x) => Ok(Some(x)),
                    None => Err(err(
                        fl(f),
                        format!(
                            "quantity `{key}`: {f} `{}` is a percent but there is no typ",
                            show(v)
                        ),
                    )),
                }
            };
            let min = limit("min")?;
            let max = limit("max")?;
            if let (Some(a), Some(b)) = (min, max) {
                if a > b {
                    return Err(err(
                        fl("min"),
                        format!("quantity `{key}`: min {a} is above max {b}"),
                    ));
                }
            }
            let scale = number("scale")?.unwrap_or(1.0);
            if scale == 0.0 {
                return Err(err(fl("scale"), format!("quantity `{key}`: scale is 0")));
            }
            let digits = match get("digits") {
                None => 3,
                Some(v) => match v.as_u64() {
                    Some(d) if (1..=17).contains(&d) => d as usize,
                    _ => {
                        return Err(err(
                            fl("digits"),
                            format!(
                                "quantity `{key}`: digits `{}` is not an integer 1..17",
                                show(v)
                            ),
                        ))
                    }
                },
            };
            let text_field = |f: &str| -> ArqResult<Option<String>> {
                match get(f) {
                    None => Ok(None),
                    Some(Value::String(s)) => Ok(Some(s.clone())),
                    Some(Value::Number(n)) => Ok(Some(n.to_string())),
                    Some(o) => Err(err(
                        fl(f),
                        format!("quantity `{key}`: {f} `{}` is not text", show(o)),
                    )),
                }
            };
            let corner = match text_field("corner")? {
                None => None,
                Some(c) => Some(super::corner_name(c.trim()).ok_or_else(|| {
                    err(
                        fl("corner"),
                        format!(
                            "quantity `{key}`: unknown corner `{c}` (known: {})",
                            super::CORNERS
                                .iter()
                                .map(|(a, b)| format!("{a}|{b}"))
                                .collect::<Vec<_>>()
                                .join(", ")
                        ),
                    )
                })?),
            };
            quantities.push(Quantity {
                name: text_field("name")?.unwrap_or_else(|| key.clone()),
                unit: text_field("unit")?.unwrap_or_default(),
                key,
                src,
                typ,
                min,
                max,
                scale,
                digits,
                corner,
                line: kl,
            });
        }
        if quantities.is_empty() {
            return Err(err(1, "empty spec: no quantities".into()));
        }
        Ok(SpecFile {
            path: path.to_path_buf(),
            quantities,
        })
    }
}
