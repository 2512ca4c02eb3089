//! Line reader for Magic .mag text and conversion into the shared layer model.

use super::*;
use crate::error::{ArqError, ArqResult};
use crate::geom::{Label, Layout};
use crate::layers;
use std::path::{Path, PathBuf};

pub fn read_file(path: &Path) -> ArqResult<MagFile> {
    let bytes = std::fs::read(path).map_err(|e| ArqError::io(path, &e))?;
    // Lossy: a stray non-UTF-8 byte in a comment must not hide real findings;
    // it then fails as a malformed line if it sits where syntax matters.
    parse(&String::from_utf8_lossy(&bytes), path)
}

fn int(tok: &str, path: &Path, line: usize, what: &str) -> ArqResult<i64> {
    tok.parse::<i64>()
        .ok()
        .filter(|v| v.abs() < (1 << 31))
        .ok_or_else(|| ArqError::MagSyntax {
            path: path.to_path_buf(),
            line,
            msg: format!("{what}: `{tok}` is not an integer"),
        })
}

fn syntax(path: &Path, line: usize, msg: impl Into<String>) -> ArqError {
    ArqError::MagSyntax {
        path: path.to_path_buf(),
        line,
        msg: msg.into(),
    }
}

fn rect4(t: &[&str], path: &Path, line: usize, what: &str) -> ArqResult<Rect> {
    if t.len() < 4 {
        return Err(syntax(
            path,
            line,
            format!("{what}: expected 4 coordinates"),
        ));
    }
    let v: Vec<i64> = t[..4]
        .iter()
        .map(|s| int(s, path, line, what))
        .collect::<ArqResult<_>>()?;
    Ok(Rect::new(v[0], v[1], v[2], v[3]))
}

enum Section {
    None,
    Paint(String),
    Labels,
    Properties,
    End,
}

/// Parse .mag text. `path` is only used in error messages.
pub fn parse(text: &str, path: &Path) -> ArqResult<MagFile> {
    let mut f = MagFile {
        magscale: (1, 1),
        unit_nm: 10,
        ..Default::default()
    };
    let mut sec = Section::None;
    let mut seen_header = false;
    for (i, raw) in text.lines().enumerate() {
        let ln = i + 1;
        let t: Vec<&str> = raw.split_whitespace().collect();
        if !seen_header {
            if t.first() != Some(&"magic") {
                return Err(ArqError::MagHeader {
                    path: path.to_path_buf(),
                    line: ln,
                });
            }
            seen_header = true;
            continue;
        }
        if t.is_empty() {
            continue;
        }
        if matches!(sec, Section::End) {
            break;
        }
        if t[0] == "<<" {
            if t.len() != 3 || t[2] != ">>" {
                return Err(syntax(path, ln, "section header must be `<< name >>`"));
            }
            sec = match t[1] {
                "labels" => Section::Labels,
                "properties" => Section::Properties,
                "end" => Section::End,
                name => {
                    if layers::magic_type_layers(name).is_none() {
                        return Err(ArqError::MagUnknownLayer {
                            path: path.to_path_buf(),
                            line: ln,
                            name: name.into(),
                        });
                    }
                    Section::Paint(name.to_string())
                }
            };
            continue;
        }
        match t[0] {
            "tech" => f.tech = t.get(1).map(|s| s.to_string()),
            "magscale" => {
                if t.len() != 3 {
                    return Err(syntax(path, ln, "magscale needs two integers"));
                }
                let (a, b) = (
                    int(t[1], path, ln, "magscale")?,
                    int(t[2], path, ln, "magscale")?,
                );
                if a <= 0 || b <= 0 || (10 * a) % b != 0 || 10 * a / b > 1000 {
                    return Err(syntax(
                        path,
                        ln,
                        "magscale must give a whole number of nm per unit",
                    ));
                }
                f.magscale = (a, b);
                f.unit_nm = 10 * a / b;
            }
            "timestamp" | "box" | "array" => {}
            "use" => {
                if t.len() < 2 || t.len() > 4 {
                    return Err(syntax(path, ln, "use needs `use CELL [INST] [PATH]`"));
                }
                f.uses.push(MagUse {
                    cell: t[1].to_string(),
                    inst: t.get(2).unwrap_or(&t[1]).to_string(),
                    path: t.get(3).map(|s| s.to_string()),
                    transform: Transform::IDENTITY,
                    line: ln,
                });
            }
            "transform" => {
                let u = f
                    .uses
                    .last_mut()
                    .ok_or_else(|| syntax(path, ln, "transform without a preceding use"))?;
                if t.len() != 7 {
                    return Err(syntax(path, ln, "transform needs 6 integers"));
                }
                let v: Vec<i64> = t[1..]
                    .iter()
                    .map(|s| int(s, path, ln, "transform"))
                    .collect::<ArqResult<_>>()?;
                // Magic writes only Manhattan orientations: a, b, d, e in {-1, 0, 1}.
                if [v[0], v[1], v[3], v[4]].iter().any(|x| x.abs() > 1) {
                    return Err(syntax(
                        path,
                        ln,
                        "transform must be a Manhattan orientation",
                    ));
                }
                u.transform = Transform {
                    a: v[0],
                    b: v[1],
                    c: v[2],
                    d: v[3],
                    e: v[4],
                    f: v[5],
                };
            }
            "rect" => match &sec {
                Section::Paint(ty) => {
                    if t.len() != 5 {
                        return Err(syntax(path, ln, "rect needs exactly 4 integers"));
                    }
                    let r = rect4(&t[1..], path, ln, "rect")?;
                    f.rects.push(MagRect {
                        ty: ty.clone(),
                        rect: r,
                        line: ln,
                    });
                }
                _ => return Err(syntax(path, ln, "rect outside a layer section")),
            },
            "rlabel" | "flabel" => {
                if !matches!(sec, Section::Labels) {
                    return Err(syntax(path, ln, "label outside << labels >>"));
                }
                let mut k = 1;
                let ty = *t
                    .get(k)
                    .ok_or_else(|| syntax(path, ln, "label without layer"))?;
                if layers::magic_label_layer(ty).is_none() {
                    return Err(ArqError::MagUnknownLayer {
                        path: path.to_path_buf(),
                        line: ln,
                        name: ty.into(),
                    });
                }
                k += 1;
                if t.get(k) == Some(&"s") {
                    k += 1;
                }
                let r = rect4(t.get(k..).unwrap_or(&[]), path, ln, "label rectangle")?;
                k += 4;
                // rlabel: pos text ; flabel: pos font size rot xoff yoff text
                k += if t[0] == "rlabel" { 1 } else { 6 };
                if t.len() <= k {
                    return Err(syntax(path, ln, "label without text"));
                }
                f.labels.push(MagLabel {
                    ty: ty.to_string(),
                    rect: r,
                    text: t[k..].join(" "),
                    port: None,
                    line: ln,
                });
            }
            "port" => {
                let l = f
                    .labels
                    .last_mut()
                    .ok_or_else(|| syntax(path, ln, "port without a preceding label"))?;
                if t.len() < 2 {
                    return Err(syntax(path, ln, "port needs an index"));
                }
                let index = int(t[1], path, ln, "port index")?;
                l.port = Some(Port {
                    index: index.max(0) as u32,
                    use_: t.get(3).unwrap_or(&"signal").to_string(),
                    class: t.get(4).unwrap_or(&"default").to_string(),
                });
            }
            "string" => {
                if !matches!(sec, Section::Properties) || t.len() < 2 {
                    return Err(syntax(path, ln, "string property outside << properties >>"));
                }
                f.properties.push(MagProperty {
                    key: t[1].to_string(),
                    value: t[2..].join(" "),
                    line: ln,
                });
            }
            other => return Err(syntax(path, ln, format!("unknown keyword `{other}`"))),
        }
    }
    if !seen_header {
        return Err(ArqError::MagHeader {
            path: path.to_path_buf(),
            line: 1,
        });
    }
    Ok(f)
}

/// Integers of a property value, grouped by 4 into rectangles (FIXED_BBOX, MASKHINTS_*).
fn prop_rects(f: &MagFile, key: &str, path: &Path) -> ArqResult<Vec<Rect>> {
    let Some(p) = f.property(key) else {
        return Ok(Vec::new());
    };
    let v: Vec<i64> = p
        .value
        .split_whitespace()
        .map(|s| int(s, path, p.line, key))
        .collect::<ArqResult<_>>()?;
    if v.is_empty() || v.len() % 4 != 0 {
        return Err(syntax(
            path,
            p.line,
            format!("{key} needs groups of 4 integers"),
        ));
    }
    Ok(v.chunks(4)
        .map(|c| Rect::new(c[0], c[1], c[2], c[3]))
        .collect())
}

const MAX_DEPTH: usize = 16;

/// Convert to the shared layer model in nm, flattening subcells found through
/// their use path (or, failing that, beside the file; `mag-use-path` reports
/// which). Implants follow Magic's cifoutput: MASKHINTS_* rectangles plus
/// diffusion grown 0.125 um (n/psdm) and hvt gates grown 0.18 um (hvtp).
pub fn to_layout(f: &MagFile, name: &str, path: &Path) -> ArqResult<Layout> {
    let mut out = Layout {
        name: name.to_string(),
        ..Default::default()
    };
    let mut notes = Vec::new();
    walk(
        f,
        path,
        &mut |f, path, t, top| add_file(f, path, t, top, &mut out),
        &mut |path, u| {
            notes.push(format!(
                "{}:{}: subcell {} not found; not flattened",
                path.display(),
                u.line,
                u.cell
            ))
        },
    )?;
    out.notes.extend(notes);
    if let Some(b) = prop_rects(f, "FIXED_BBOX", path)?.first() {
        let s = f.unit_nm;
        let r = Rect::new(b.x0 * s, b.y0 * s, b.x1 * s, b.y1 * s);
        out.vertices.extend([(r.x0, r.y0), (r.x1, r.y1)]);
        out.boundary = Some(r);
    }
    Ok(out)
}

/// One file's own paint, implants and (top cell only) labels, `t` mapping its nm to the top's.
fn add_file(f: &MagFile, path: &Path, t: &Transform, top: bool, out: &mut Layout) -> ArqResult<()> {
    let s = f.unit_nm;
    let to_nm = |r: &Rect| Rect::new(r.x0 * s, r.y0 * s, r.x1 * s, r.y1 * s).transform(t);
    for mr in &f.rects {
        let r = to_nm(&mr.rect);
        out.vertices.extend([(r.x0, r.y0), (r.x1, r.y1)]);
        for l in layers::magic_type_layers(&mr.ty).unwrap_or(&[]) {
            out.add(l, r);
        }
        if let Some((imp, grow)) = layers::magic_type_implant(&mr.ty) {
            out.add(imp, r.grow(grow));
        }
        if layers::magic_type_is_hvt(&mr.ty) {
            out.add("hvtp", r.grow(180));
        }
    }
    for (key, layer) in [
        ("MASKHINTS_NSDM", "nsdm"),
        ("MASKHINTS_PSDM", "psdm"),
        ("MASKHINTS_HVTP", "hvtp"),
    ] {
        for r in prop_rects(f, key, path)? {
            out.add(layer, to_nm(&r));
        }
    }
    if top {
        for l in &f.labels {
            let layer = layers::magic_label_layer(&l.ty)
                .unwrap_or("none")
                .to_string();
            out.labels.push(Label {
                text: l.text.clone(),
                layer,
                rect: to_nm(&l.rect),
                port: l.port.clone(),
            });
        }
    }
    Ok(())
}

/// A visit of one file of a cell's hierarchy: the file, its path, the transform from
/// its nm to the top cell's nm, and whether it is the top cell.
pub type Visit<'a> = dyn FnMut(&MagFile, &Path, &Transform, bool) -> ArqResult<()> + 'a;

/// Visits a cell and, through their use lines, its subcells (the shared walk of
/// `to_layout` and the checks that read a composite flattened). A use line whose
/// subcell does not resolve goes to `missing` (this file's path, the use line)
/// and is not walked; nesting deeper than 16 levels is an error.
pub fn walk(
    f: &MagFile,
    path: &Path,
    visit: &mut Visit,
    missing: &mut dyn FnMut(&Path, &MagUse),
) -> ArqResult<()> {
    walk_at(f, path, &Transform::IDENTITY, 0, true, visit, missing)
}

fn walk_at(
    f: &MagFile,
    path: &Path,
    t: &Transform,
    depth: usize,
    top: bool,
    visit: &mut Visit,
    missing: &mut dyn FnMut(&Path, &MagUse),
) -> ArqResult<()> {
    visit(f, path, t, top)?;
    let s = f.unit_nm;
    for u in &f.uses {
        if depth >= MAX_DEPTH {
            return Err(ArqError::MagDepth {
                path: path.to_path_buf(),
                line: u.line,
                depth: MAX_DEPTH,
            });
        }
        match resolve_use(path, u) {
            Some(child) => {
                let cf = read_file(&child)?;
                // The use transform's offsets are in this file's units.
                let local = Transform {
                    c: u.transform.c * s,
                    f: u.transform.f * s,
                    ..u.transform
                };
                walk_at(
                    &cf,
                    &child,
                    &t.compose(&local),
                    depth + 1,
                    false,
                    visit,
                    missing,
                )?;
            }
            None => missing(path, u),
        }
    }
    Ok(())
}

/// Where a use line points: `<dir of this file>/<PATH>/<CELL>.mag`, or beside
/// this file when the line has no path. Returns None if there is no such file.
pub fn resolve_use(path: &Path, u: &MagUse) -> Option<PathBuf> {
    let dir = path.parent().unwrap_or(Path::new("."));
    let p = match &u.path {
        Some(p) => dir.join(p).join(format!("{}.mag", u.cell)),
        None => dir.join(format!("{}.mag", u.cell)),
    };
    p.is_file().then_some(p)
}
