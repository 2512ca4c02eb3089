//! Shared pieces of the LEF checks: finding a cell's macro, the router
//! setup from the profile and tech LEF (loaded once per run), placing macros
//! in an array, and access points.

use crate::geom::{boolean, Op, Rect};
use crate::lef::{LefLib, LefMacro};
use crate::library::{Cell, Library};
use crate::profile::Profile;
use crate::report::CheckResult;
use crate::router::{layer_index, Grid, Lattice, Shape, Tech, NL};
use rayon::prelude::*;
use std::collections::{BTreeMap, HashMap};

/// What every router-based check needs, built once per run.
pub struct RouteSetup {
    pub tech: Tech,
    pub lattice: Lattice,
    /// Where the tech values came from (shown as the check note).
    pub source: String,
}

pub fn lef_of(lib: &Library) -> Result<&LefLib, String> {
    lib.lef.as_ref().ok_or_else(|| {
        let p = lib.default_lef();
        let shown = lib
            .root
            .as_deref()
            .and_then(|r| p.strip_prefix(r).ok())
            .unwrap_or(&p)
            .to_path_buf();
        format!("no LEF at {} (pass --lef)", shown.display())
    })
}

/// Runs `check` on every cell that has a LEF macro, cells in parallel. A
/// library without a LEF, or a cell without a macro, is reported as skipped
/// with the reason: `lef-macro` is the check that reports the missing macro itself.
pub fn per_macro<F>(lib: &Library, id: &'static str, check: F) -> BTreeMap<String, CheckResult>
where
    F: Fn(&Cell, &LefMacro) -> CheckResult + Sync,
{
    let lef = match lef_of(lib) {
        Ok(l) => l,
        Err(e) => {
            return lib
                .cells
                .iter()
                .map(|c| (c.name.clone(), CheckResult::skipped(id, e.clone())))
                .collect()
        }
    };
    lib.cells
        .par_iter()
        .map(|c| {
            let r = match lef.get(&c.name) {
                Some(m) => check(c, m),
                None => CheckResult::skipped(id, "no LEF macro (see lef-macro)"),
            };
            (c.name.clone(), r)
        })
        .collect()
}

/// Profile tracks + tech LEF (or built-in sky130 values when it cannot be read).
pub fn route_setup(profile: &Profile) -> Result<RouteSetup, String> {
    let t = profile
        .tracks
        .as_ref()
        .ok_or_else(|| format!("profile {} has no `tracks:`", profile.name))?;
    let nm = |v: f64| (v * 1000.0).round() as i64;
    let lattice = Lattice {
        x0: nm(t.li1.x_offset),
        px: nm(t.li1.x_pitch),
        y0: nm(t.met1.y_offset),
        py: nm(t.met1.y_pitch),
    };
    let mut source = String::new();
    if (t.met2.x_pitch, t.met2.x_offset) != (t.li1.x_pitch, t.li1.x_offset) {
        source += "met2 x tracks differ from li1's: the lattice uses li1's; ";
    }
    let tech = match profile.tech_lef_path() {
        Some(p) if p.is_file() => match crate::lef::tech::read(&p) {
            Ok(tl) => {
                let (tech, missing) = Tech::from_tlef(&tl);
                source += &format!(
                    "tech LEF {}",
                    p.file_name().and_then(|n| n.to_str()).unwrap_or("")
                );
                if !missing.is_empty() {
                    source += &format!(" (built-in sky130 values for {})", missing.join(", "));
                }
                tech
            }
            Err(e) => {
                source += &format!("tech LEF unreadable ({e}); built-in sky130 values");
                Tech::sky130()
            }
        },
        Some(p) => {
            source += &format!("no tech LEF at {}; built-in sky130 values", p.display());
            Tech::sky130()
        }
        None => {
            source += "no tech_lef in the profile; built-in sky130 values";
            Tech::sky130()
        }
    };
    Ok(RouteSetup {
        tech,
        lattice,
        source,
    })
}

/// Placement orientation of a macro in an array.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Orient {
    N,
    /// Mirrored about the y axis.
    FN,
    /// Mirrored about the x axis (rows above/below).
    FS,
    /// Both.
    S,
}

impl Orient {
    pub fn name(self) -> &'static str {
        match self {
            Orient::N => "N",
            Orient::FN => "FN",
            Orient::FS => "FS",
            Orient::S => "S",
        }
    }
    pub fn place(self, r: &Rect, w: i64, h: i64, dx: i64, dy: i64) -> Rect {
        let (fx, fy) = match self {
            Orient::N => (false, false),
            Orient::FN => (true, false),
            Orient::FS => (false, true),
            Orient::S => (true, true),
        };
        let (x0, x1) = if fx {
            (w - r.x1, w - r.x0)
        } else {
            (r.x0, r.x1)
        };
        let (y0, y1) = if fy {
            (h - r.y1, h - r.y0)
        } else {
            (r.y0, r.y1)
        };
        Rect::new(x0 + dx, y0 + dy, x1 + dx, y1 + dy)
    }
}

pub fn size(m: &LefMacro) -> (i64, i64) {
    m.size.unwrap_or((0, 0))
}

/// Hands out net ids: one per (instance, signal pin); supplies by name.
#[derive(Default)]
pub struct Nets {
    next: u32,
    supplies: HashMap<String, u32>,
}

impl Nets {
    pub fn fresh(&mut self) -> u32 {
        self.next += 1;
        self.next
    }
    pub fn supply(&mut self, name: &str) -> u32 {
        if let Some(n) = self.supplies.get(name) {
            return *n;
        }
        let n = self.fresh();
        self.supplies.insert(name.to_string(), n);
        n
    }
}

/// Router shapes of one placed macro; returns the net id of each pin (by index).
pub fn place_shapes(
    m: &LefMacro,
    o: Orient,
    dx: i64,
    dy: i64,
    nets: &mut Nets,
    out: &mut Vec<Shape>,
) -> Vec<u32> {
    let (w, h) = size(m);
    let mut ids = Vec::new();
    for p in &m.pins {
        let id = if p.is_supply() {
            nets.supply(&p.name)
        } else {
            nets.fresh()
        };
        ids.push(id);
        for s in &p.shapes {
            if let Some(l) = layer_index(&s.layer) {
                out.push(Shape {
                    layer: l,
                    rect: o.place(&s.rect, w, h, dx, dy),
                    net: Some(id),
                });
            }
        }
    }
    for s in &m.obs {
        if let Some(l) = layer_index(&s.layer) {
            out.push(Shape {
                layer: l,
                rect: o.place(&s.rect, w, h, dx, dy),
                net: None,
            });
        }
    }
    ids
}

/// An access point: a lattice node on the pin's layer whose via cut lies
/// inside the pin and whose via to the next layer up has no spacing conflict
/// (met2 pins: the node's wire itself).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Access {
    pub layer: usize,
    pub node: usize,
    pub x: i64,
    pub y: i64,
}

/// Pin-layer nodes of a pin (`rects` already placed): (node, via-up ok?).
pub fn pin_nodes(g: &Grid, net: u32, rects: &[(usize, Rect)]) -> Vec<(Access, bool)> {
    let mut out = Vec::new();
    for l in 0..NL {
        let on: Vec<Rect> = rects
            .iter()
            .filter(|(k, _)| *k == l)
            .map(|(_, r)| *r)
            .collect();
        if on.is_empty() {
            continue;
        }
        let bb = on.iter().skip(1).fold(on[0], |a, b| a.union_box(b));
        for j in 0..g.ny() {
            if g.ys[j] < bb.y0 || g.ys[j] > bb.y1 {
                continue;
            }
            for i in 0..g.nx() {
                if g.xs[i] < bb.x0 || g.xs[i] > bb.x1 {
                    continue;
                }
                let inside = if l + 1 < NL {
                    boolean(&[g.cut_rect(l, i, j)], &on, Op::Sub).is_empty()
                } else {
                    let hw = g.tech.width[l] / 2;
                    let (x, y) = (g.xs[i], g.ys[j]);
                    boolean(&[Rect::new(x - hw, y - hw, x + hw, y + hw)], &on, Op::Sub).is_empty()
                };
                if !inside {
                    continue;
                }
                let n = g.id(l, i, j);
                let ok = g.node[n].ok_for(net) && (l + 1 == NL || g.up[n].ok_for(net));
                out.push((
                    Access {
                        layer: l,
                        node: n,
                        x: g.xs[i],
                        y: g.ys[j],
                    },
                    ok,
                ));
            }
        }
    }
    out
}

pub fn um(v: i64) -> f64 {
    crate::geom::um(v)
}

/// Where `--svg DIR` pictures go (set once by the CLI).
pub static SVG_DIR: std::sync::OnceLock<std::path::PathBuf> = std::sync::OnceLock::new();

pub fn write_svg(name: &str, text: &str) {
    if let Some(d) = SVG_DIR.get() {
        let _ = std::fs::create_dir_all(d);
        let _ = crate::report::write_atomic(&d.join(name), text.as_bytes());
    }
}
