//! Technology LEF scanner (lef21 rejects every tech LEF: LAYER, VIARULE,
//! MANUFACTURINGGRID, ...). Reads only what the router needs:
//! UNITS/DATABASE MICRONS, MANUFACTURINGGRID, LAYER (TYPE, DIRECTION, PITCH,
//! OFFSET, WIDTH, SPACING or the first SPACINGTABLE value, cut ENCLOSURE) and
//! SITE (SIZE, CLASS, SYMMETRY). Everything else is skipped; `#` comments are
//! stripped. Unknown statements are counted, never fatal.

use crate::error::{ArqError, ArqResult};
use std::path::Path;

#[derive(Debug, Clone, Default, PartialEq)]
pub struct TechLayer {
    pub name: String,
    /// ROUTING, CUT, MASTERSLICE, OVERLAP, ...
    pub type_: String,
    pub direction: Option<String>,
    pub pitch: Option<f64>,
    pub offset: Option<f64>,
    pub width: Option<f64>,
    /// SPACING, or the first value of SPACINGTABLE PARALLELRUNLENGTH.
    pub spacing: Option<f64>,
    /// Cut layers: ENCLOSURE BELOW / ABOVE (two values each).
    pub enclosure_below: Option<(f64, f64)>,
    pub enclosure_above: Option<(f64, f64)>,
}

#[derive(Debug, Clone, Default, PartialEq)]
pub struct TechSite {
    pub name: String,
    pub class: Option<String>,
    pub size: Option<(f64, f64)>,
    pub symmetry: Option<String>,
}

#[derive(Debug, Clone, Default, PartialEq)]
pub struct TechLef {
    pub dbu_per_micron: Option<u32>,
    pub manufacturing_grid: Option<f64>,
    /// In file order (bottom to top).
    pub layers: Vec<TechLayer>,
    pub sites: Vec<TechSite>,
}

impl TechLef {
    pub fn layer(&self, name: &str) -> Option<&TechLayer> {
        self.layers.iter().find(|l| l.name == name)
    }
}

fn num(path: &Path, line: usize, t: Option<&&str>) -> ArqResult<f64> {
    t.and_then(|s| s.parse::<f64>().ok())
        .ok_or_else(|| ArqError::Lef {
            path: path.to_path_buf(),
            msg: format!("line {line}: number expected"),
        })
}

pub fn read(path: &Path) -> ArqResult<TechLef> {
    let text = std::fs::read_to_string(path).map_err(|e| ArqError::io(path, &e))?;
    parse(&text, path)
}

/// Statements are split on `;`; block ends are `END <name>`.
pub fn parse(text: &str, path: &Path) -> ArqResult<TechLef> {
    let mut t = TechLef::default();
    enum Ctx {
        Top,
        Layer(TechLayer),
        Site(TechSite),
        Skip(String),
        Units,
    }
    let mut ctx = Ctx::Top;
    // Statements end at `;`; block headers (`LAYER li1`, `END li1`, `UNITS`)
    // have none and end with their line.
    const HEADERS: &[&str] = &[
        "LAYER",
        "SITE",
        "VIA",
        "VIARULE",
        "NONDEFAULTRULE",
        "MACRO",
        "END",
        "UNITS",
        "PROPERTYDEFINITIONS",
        "BEGINEXT",
    ];
    let mut stmts: Vec<(usize, Vec<&str>)> = Vec::new();
    let mut cur: Vec<&str> = Vec::new();
    let mut cur_line = 0;
    for (i, raw) in text.lines().enumerate() {
        let l = raw.split('#').next().unwrap_or("");
        for tok in l.split_whitespace() {
            if cur.is_empty() {
                cur_line = i + 1;
            }
            if tok == ";" {
                stmts.push((cur_line, std::mem::take(&mut cur)));
            } else if let Some(s) = tok.strip_suffix(';') {
                cur.push(s);
                stmts.push((cur_line, std::mem::take(&mut cur)));
            } else {
                cur.push(tok);
            }
        }
        if !cur.is_empty() && HEADERS.iter().any(|h| cur[0].eq_ignore_ascii_case(h)) {
            stmts.push((cur_line, std::mem::take(&mut cur)));
        }
    }
    for (line, s) in stmts {
        let key = s[0].to_ascii_uppercase();
        ctx = match ctx {
            Ctx::Top => match key.as_str() {
                "LAYER" if s.len() >= 2 => Ctx::Layer(TechLayer {
                    name: s[1].to_string(),
                    ..Default::default()
                }),
                "SITE" if s.len() >= 2 => Ctx::Site(TechSite {
                    name: s[1].to_string(),
                    ..Default::default()
                }),
                "UNITS" => Ctx::Units,
                "MANUFACTURINGGRID" => {
                    t.manufacturing_grid = Some(num(path, line, s.get(1))?);
                    Ctx::Top
                }
                "VIA" | "VIARULE" | "NONDEFAULTRULE" | "MACRO" if s.len() >= 2 => {
                    Ctx::Skip(s[1].to_string())
                }
                "PROPERTYDEFINITIONS" => Ctx::Skip("PROPERTYDEFINITIONS".into()),
                _ => Ctx::Top,
            },
            Ctx::Units => {
                if key == "END" {
                    Ctx::Top
                } else {
                    if key == "DATABASE"
                        && s.get(1).is_some_and(|m| m.eq_ignore_ascii_case("MICRONS"))
                    {
                        t.dbu_per_micron = Some(num(path, line, s.get(2))? as u32);
                    }
                    Ctx::Units
                }
            }
            Ctx::Skip(name) => {
                if key == "END" && s.get(1).is_some_and(|n| *n == name) {
                    Ctx::Top
                } else {
                    Ctx::Skip(name)
                }
            }
            Ctx::Site(mut site) => {
                if key == "END" {
                    t.sites.push(site);
                    Ctx::Top
                } else {
                    match key.as_str() {
                        "CLASS" => site.class = s.get(1).map(|c| c.to_string()),
                        "SYMMETRY" => site.symmetry = Some(s[1..].join(" ")),
                        "SIZE" => {
                            site.size =
                                Some((num(path, line, s.get(1))?, num(path, line, s.get(3))?))
                        }
                        _ => {}
                    }
                    Ctx::Site(site)
                }
            }
            Ctx::Layer(mut l) => {
                if key == "END" && s.get(1).is_some_and(|n| *n == l.name) {
                    t.layers.push(l);
                    Ctx::Top
                } else {
                    match key.as_str() {
                        "TYPE" => {
                            l.type_ = s.get(1).map(|c| c.to_ascii_uppercase()).unwrap_or_default()
                        }
                        "DIRECTION" => l.direction = s.get(1).map(|c| c.to_ascii_uppercase()),
                        "PITCH" => l.pitch = Some(num(path, line, s.get(1))?),
                        "OFFSET" => l.offset = Some(num(path, line, s.get(1))?),
                        "WIDTH" => l.width = Some(num(path, line, s.get(1))?),
                        "SPACING" if l.spacing.is_none() => {
                            l.spacing = Some(num(path, line, s.get(1))?)
                        }
                        "SPACINGTABLE"
                            if s.get(1)
                                .is_some_and(|x| x.eq_ignore_ascii_case("PARALLELRUNLENGTH")) =>
                        {
                            // `PARALLELRUNLENGTH 0 WIDTH 0 0.17 ...`: the value after the first WIDTH w.
                            if let Some(i) = s.iter().position(|x| x.eq_ignore_ascii_case("WIDTH"))
                            {
                                let n_prl = i - 2;
                                if l.spacing.is_none() {
                                    l.spacing = Some(num(path, line, s.get(i + 1 + n_prl))?);
                                }
                            }
                        }
                        "ENCLOSURE" => {
                            let (side, a) =
                                match s.get(1).map(|x| x.to_ascii_uppercase()).as_deref() {
                                    Some("BELOW") => (1, 2),
                                    Some("ABOVE") => (2, 2),
                                    _ => (0, 1),
                                };
                            let v = (num(path, line, s.get(a))?, num(path, line, s.get(a + 1))?);
                            match side {
                                1 => l.enclosure_below = Some(v),
                                2 => l.enclosure_above = Some(v),
                                _ => {
                                    l.enclosure_below.get_or_insert(v);
                                    l.enclosure_above.get_or_insert(v);
                                }
                            }
                        }
                        _ => {}
                    }
                    Ctx::Layer(l)
                }
            }
        };
    }
    if t.layers.is_empty() {
        return Err(ArqError::Lef {
            path: path.to_path_buf(),
            msg: "no LAYER definitions: not a technology LEF".into(),
        });
    }
    Ok(t)
}

#[cfg(test)]
mod tests {
    use super::*;

    const T: &str = "VERSION 5.7 ;\nUSEMINSPACING OBS OFF ;\nUNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\nMANUFACTURINGGRID 0.005 ;\n\
PROPERTYDEFINITIONS\n  LAYER LEF58_TYPE STRING ;\nEND PROPERTYDEFINITIONS\nSITE unit\n  SYMMETRY Y ;\n  CLASS CORE ;\n  SIZE 0.48 BY 3.33 ;\nEND unit\n\
LAYER li1\n  TYPE ROUTING ;\n  DIRECTION VERTICAL ;\n  PITCH 0.48 ;\n  WIDTH 0.17 ; # LI 1\n  # SPACING 0.5 ;\n  SPACINGTABLE\n    PARALLELRUNLENGTH 0\n    WIDTH 0 0.17 ;\nEND li1\n\
LAYER mcon\n  TYPE CUT ;\n  WIDTH 0.17 ;\n  SPACING 0.19 ;\n  ENCLOSURE BELOW 0 0 ;\n  ENCLOSURE ABOVE 0.03 0.06 ;\nEND mcon\n\
VIA L1M1_PR DEFAULT\n  LAYER li1 ;\n    RECT -0.085 -0.085 0.085 0.085 ;\nEND L1M1_PR\nEND LIBRARY\n";

    #[test]
    fn scans_units_grid_layers_sites() {
        let t = parse(T, Path::new("t.tlef")).unwrap();
        assert_eq!(t.dbu_per_micron, Some(1000));
        assert_eq!(t.manufacturing_grid, Some(0.005));
        assert_eq!(
            t.sites,
            vec![TechSite {
                name: "unit".into(),
                class: Some("CORE".into()),
                size: Some((0.48, 3.33)),
                symmetry: Some("Y".into())
            }]
        );
        assert_eq!(t.layers.len(), 2);
        let li = t.layer("li1").unwrap();
        assert_eq!(
            (
                li.type_.as_str(),
                li.direction.as_deref(),
                li.pitch,
                li.width,
                li.spacing
            ),
            (
                "ROUTING",
                Some("VERTICAL"),
                Some(0.48),
                Some(0.17),
                Some(0.17)
            )
        );
        let m = t.layer("mcon").unwrap();
        assert_eq!(
            (m.spacing, m.enclosure_below, m.enclosure_above),
            (Some(0.19), Some((0.0, 0.0)), Some((0.03, 0.06)))
        );
    }

    #[test]
    fn kit_tech_lefs_scan() {
        // A missing input fails the test (never a silent pass): `make setup` checks both kits.
        let var = |v: &str| {
            std::env::var(v).unwrap_or_else(|_| panic!("{v} unset: run through `make cargo-test`"))
        };
        for p in [
            format!(
                "{}/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef",
                var("FLOW_HOME")
            ),
            format!(
                "{}/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef",
                var("PDK_ROOT")
            ),
        ] {
            let p = Path::new(&p);
            assert!(p.is_file(), "{} missing: see `make setup`", p.display());
            let t = read(p).unwrap();
            assert_eq!(t.manufacturing_grid, Some(0.005), "{}", p.display());
            for l in ["li1", "met1", "met2"] {
                let l = t.layer(l).unwrap();
                assert!(
                    l.pitch.is_some() && l.width.is_some() && l.spacing.is_some(),
                    "{l:?}"
                );
            }
            assert!(t.layer("via").unwrap().enclosure_above.is_some());
        }
    }
}
