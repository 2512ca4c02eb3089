//! Row-template profiles: the same YAML the layout generator reads, plus the
//! `rules:` list (kit rule ID, layers, kind, value) the abutment check uses.
//! Rules are data: adding a rule needs no code change.
//!
//! YAML crate: serde_norway (a maintained fork of the deprecated serde_yaml,
//! same serde API).

use crate::error::{ArqError, ArqResult};
use crate::geom::to_dbu;
use serde::Deserialize;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, Deserialize)]
pub struct Site {
    pub name: String,
    pub width: f64,
    pub height: f64,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Rail {
    pub net: String,
    pub y: f64,
    pub met1_width: f64,
}

#[derive(Debug, Clone, Deserialize)]
pub struct YRange {
    pub y0: f64,
    pub y1: f64,
}

#[derive(Debug, Clone, Deserialize, Default)]
pub struct Wells {
    pub nwell: Option<YRange>,
}

/// One y range or a list of them (the tap cell has banded implants).
#[derive(Debug, Clone, Deserialize)]
#[serde(untagged)]
pub enum Ranges {
    One(YRange),
    Many(Vec<YRange>),
}

impl Ranges {
    pub fn list(&self) -> Vec<&YRange> {
        match self {
            Ranges::One(r) => vec![r],
            Ranges::Many(v) => v.iter().collect(),
        }
    }
}

#[derive(Debug, Clone, Deserialize, Default)]
pub struct Implants {
    pub nsdm: Option<Ranges>,
    pub psdm: Option<Ranges>,
    pub hvtp: Option<Ranges>,
}

#[derive(Debug, Clone, Deserialize)]
pub struct TapInfo {
    pub cell: String,
}

#[derive(Debug, Clone, Copy, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum RuleKind {
    Width,
    Spacing,
}

/// One kit rule, e.g. `{id: m1.2, kind: spacing, layers: [met1], value: 0.14}`.
#[derive(Debug, Clone, Deserialize)]
pub struct Rule {
    pub id: String,
    pub kind: RuleKind,
    /// One layer (same-layer rule) or two (spacing between two layers).
    pub layers: Vec<String>,
    pub value: f64,
    #[serde(default)]
    pub description: String,
}

/// Routing tracks of one layer (`make_tracks` arguments), um.
#[derive(Debug, Clone, Copy, Deserialize, PartialEq)]
pub struct Track {
    pub x_pitch: f64,
    pub x_offset: f64,
    pub y_pitch: f64,
    pub y_offset: f64,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
pub struct Tracks {
    pub li1: Track,
    pub met1: Track,
    pub met2: Track,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Profile {
    pub name: String,
    #[serde(default = "default_grid")]
    pub grid: f64,
    pub site: Site,
    #[serde(default)]
    pub rails: Vec<Rail>,
    #[serde(default)]
    pub wells: Wells,
    #[serde(default)]
    pub implants: Implants,
    #[serde(default)]
    pub tap_implants: Option<Implants>,
    #[serde(default)]
    pub tap: Option<TapInfo>,
    #[serde(default)]
    pub rules: Vec<Rule>,
    /// Routing tracks (pin-access, array-route).
    #[serde(default)]
    pub tracks: Option<Tracks>,
    /// Technology LEF; `${VAR}` is expanded from the environment.
    #[serde(default)]
    pub tech_lef: Option<String>,
    /// LEF SYMMETRY every macro must have, e.g. "X Y".
    #[serde(default)]
    pub symmetry: Option<String>,
}

fn default_grid() -> f64 {
    0.005
}

/// Built-in profiles, compiled in so the binary works outside the repo.
const BUILTIN: &[(&str, &str)] = &[
    ("sky130-rh333", include_str!("../tech/template.yaml")),
    ("sky130-hd", include_str!("../tech/profiles/sky130-hd.yaml")),
];

impl Profile {
    pub fn parse(text: &str, origin: &Path) -> ArqResult<Profile> {
        let p: Profile = serde_norway::from_str(text).map_err(|e| ArqError::Profile {
            path: origin.to_path_buf(),
            msg: e.to_string(),
        })?;
        p.validate(origin)?;
        Ok(p)
    }

    fn validate(&self, origin: &Path) -> ArqResult<()> {
        let bad = |msg: String| {
            Err(ArqError::Profile {
                path: origin.to_path_buf(),
                msg,
            })
        };
        if self.site.width <= 0.0 || self.site.height <= 0.0 || self.grid <= 0.0 {
            return bad("site width/height and grid must be positive".into());
        }
        for r in &self.rules {
            if r.layers.is_empty() || r.layers.len() > 2 || r.value <= 0.0 {
                return bad(format!(
                    "rule {}: needs 1 or 2 layers and a positive value",
                    r.id
                ));
            }
            if r.kind == RuleKind::Width && r.layers.len() != 1 {
                return bad(format!("rule {}: a width rule has one layer", r.id));
            }
        }
        Ok(())
    }

    /// `--profile NAME|FILE`: an existing file wins, else a built-in name.
    pub fn load(spec: &str) -> ArqResult<Profile> {
        let p = Path::new(spec);
        if p.is_file() {
            let text = std::fs::read_to_string(p).map_err(|e| ArqError::io(p, &e))?;
            return Profile::parse(&text, p);
        }
        match BUILTIN.iter().find(|(n, _)| *n == spec) {
            Some((n, text)) => Profile::parse(text, &PathBuf::from(format!("<built-in {n}>"))),
            None => Err(ArqError::Usage(format!(
                "--profile {spec}: no such file and no built-in profile (built-in: {})",
                BUILTIN.iter().map(|b| b.0).collect::<Vec<_>>().join(", ")
            ))),
        }
    }

    pub fn site_w(&self) -> i64 {
        to_dbu(self.site.width)
    }
    pub fn site_h(&self) -> i64 {
        to_dbu(self.site.height)
    }
    /// `tech_lef` with `${VAR}` expanded; None when unset or a variable is missing.
    pub fn tech_lef_path(&self) -> Option<PathBuf> {
        let t = self.tech_lef.as_ref()?;
        let mut out = String::new();
        let mut rest = t.as_str();
        while let Some(i) = rest.find("${") {
            out.push_str(&rest[..i]);
            let j = rest[i..].find('}')? + i;
            out.push_str(&std::env::var(&rest[i + 2..j]).ok()?);
            rest = &rest[j + 1..];
        }
        out.push_str(rest);
        Some(PathBuf::from(out))
    }
    pub fn grid_dbu(&self) -> i64 {
        to_dbu(self.grid).max(1)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn builtins_parse_and_carry_rules() {
        for (n, _) in BUILTIN {
            let p = Profile::load(n).unwrap();
            assert_eq!(&p.name, n);
            assert!(
                p.rules.iter().any(|r| r.id == "nwell.2a"),
                "{n} lacks nwell.2a"
            );
        }
        let rh = Profile::load("sky130-rh333").unwrap();
        assert_eq!(rh.site_w(), 480);
        assert_eq!(rh.site_h(), 3330);
        assert!(rh.implants.nsdm.is_some());
        let hd = Profile::load("sky130-hd").unwrap();
        assert_eq!(hd.site_w(), 460);
        assert!(hd.implants.nsdm.is_none());
    }

    #[test]
    fn bad_rule_is_rejected() {
        let t = "name: x\nsite: {name: s, width: 1, height: 1}\nrules:\n  - {id: a, kind: width, layers: [m, n], value: 1}\n";
        assert!(matches!(
            Profile::parse(t, Path::new("t.yaml")),
            Err(ArqError::Profile { .. })
        ));
        assert!(matches!(Profile::load("nokit"), Err(ArqError::Usage(_))));
    }
}
