//! Finding and loading a library: its cells, views, GDS and LEF.
//!
//! Two layouts are understood:
//! - project: `design/<LIB>/<CELL>.{sch,sym,mag,md}`, repo root = LIBDIR/../..,
//!   spec at `sim/<CELL>/tran.yaml`, GDS `build/gds/<LIB>.gds`, LEF `lef/<LIB>.lef`;
//! - kit: a PDK lib dir with `mag/`, `gds/`, `lef/` folders (e.g. sky130_fd_sc_hd).

use crate::error::{ArqError, ArqResult};
use crate::geom::Layout;
use crate::mag::{self, MagFile};
use rayon::prelude::*;
use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::path::{Path, PathBuf};

pub const VIEWS: &[&str] = &["sch", "sym", "mag", "md"];

#[derive(Debug)]
pub struct Cell {
    pub name: String,
    pub mag_path: PathBuf,
    pub mag: MagFile,
    /// Layer model from the .mag (flattened through use paths).
    pub mag_layout: Layout,
    /// View extensions present (project layout only).
    pub views: BTreeSet<String>,
}

impl Cell {
    /// Cells that carry transistors need a spec YAML; taps/fills/decaps without
    /// nmos/pmos types do not.
    pub fn has_devices(&self) -> bool {
        self.mag.has_type(|t| {
            crate::layers::magic_type_layers(t)
                .is_some_and(|l| l.contains(&"poly") && l.contains(&"diff"))
        })
    }
}

#[derive(Debug)]
pub struct Gds {
    pub path: PathBuf,
    pub layouts: HashMap<String, Layout>,
}

#[derive(Debug)]
pub struct Library {
    pub name: String,
    pub dir: PathBuf,
    pub kit: bool,
    /// Repo root in project layout.
    pub root: Option<PathBuf>,
    pub cells: Vec<Cell>,
    /// Base names of files that are not a cell with layout (orphans or a cell missing views).
    pub orphans: BTreeMap<String, BTreeSet<String>>,
    pub gds: Option<Gds>,
    /// Why GDS checks are skipped, when they are.
    pub gds_note: Option<String>,
    pub lef_macros: Option<usize>,
    /// The cell LEF, when there is one (see `lef::read`).
    pub lef: Option<crate::lef::LefLib>,
    /// Liberty files (one per corner) and the Verilog models: the pins a
    /// user of the library sees, compared with the LEF by `lef-macro`.
    pub liberty: Vec<crate::liberty::LibertyFile>,
    pub verilog: Option<crate::verilog::VerilogFile>,
    /// Why Liberty and/or Verilog are not compared, when they are not.
    pub views_note: Option<String>,
}

#[derive(Default)]
pub struct Options {
    pub gds: Option<PathBuf>,
    pub lef: Option<PathBuf>,
    /// Explicit Liberty files (default: `lib/<LIB>__*.lib`, see `Library::default_liberty`).
    pub liberty: Vec<PathBuf>,
    /// Explicit Verilog file (default: `verilog/<LIB>.v`).
    pub verilog: Option<PathBuf>,
    /// Read the default Liberty/Verilog (only `lef-macro` uses them; explicit
    /// files are always read).
    pub views: bool,
}

fn lib_err(dir: &Path, e: impl ToString) -> ArqError {
    ArqError::LibDir {
        path: dir.to_path_buf(),
        msg: e.to_string(),
    }
}

impl Library {
    pub fn default_gds(&self) -> PathBuf {
        match (&self.root, self.kit) {
            (_, true) => self.dir.join("gds").join(format!("{}.gds", self.name)),
            (Some(r), false) => r.join("build/gds").join(format!("{}.gds", self.name)),
            (None, false) => self.dir.join(format!("{}.gds", self.name)),
        }
    }
    pub fn default_lef(&self) -> PathBuf {
        match (&self.root, self.kit) {
            (_, true) => self.dir.join("lef").join(format!("{}.lef", self.name)),
            (Some(r), false) => r.join("lef").join(format!("{}.lef", self.name)),
            (None, false) => self.dir.join(format!("{}.lef", self.name)),
        }
    }
    /// Folder holding `lib/` and `verilog/`: the repo root (project) or the kit lib dir.
    fn views_base(&self) -> Option<&Path> {
        if self.kit {
            Some(&self.dir)
        } else {
            self.root.as_deref()
        }
    }
    /// Default Liberty files: every `lib/<LIB>__*.lib` of the project; for a
    /// kit (18 corners of 13 MB, same pins) only `__tt_025C_1v80` when present,
    /// else the first corner. The pattern shown when there is none.
    pub fn default_liberty(&self) -> Result<Vec<PathBuf>, String> {
        let pat = format!("lib/{}__*.lib", self.name);
        let Some(base) = self.views_base() else {
            return Err(pat);
        };
        let dir = base.join("lib");
        let prefix = format!("{}__", self.name);
        let mut v: Vec<PathBuf> = std::fs::read_dir(&dir)
            .map(|rd| {
                rd.filter_map(|e| e.ok().map(|e| e.path()))
                    .filter(|p| {
                        p.is_file()
                            && p.extension().is_some_and(|x| x == "lib")
                            && p.file_name()
                                .and_then(|n| n.to_str())
                                .is_some_and(|n| n.starts_with(&prefix))
                    })
                    .collect()
            })
            .unwrap_or_default();
        v.sort();
        if self.kit && v.len() > 1 {
            let tt = dir.join(format!("{}__tt_025C_1v80.lib", self.name));
            v = vec![if v.contains(&tt) { tt } else { v[0].clone() }];
        }
        if v.is_empty() {
            Err(pat)
        } else {
            Ok(v)
        }
    }
    pub fn default_verilog(&self) -> PathBuf {
        let rel = PathBuf::from("verilog").join(format!("{}.v", self.name));
        self.views_base().map(|b| b.join(&rel)).unwrap_or(rel)
    }
    /// A path relative to the repo root when it is under it (reports do not
    /// depend on the checkout path).
    pub fn shown(&self, p: &Path) -> String {
        let base = if self.kit { None } else { self.root.as_deref() };
        base.and_then(|r| p.strip_prefix(r).ok())
            .unwrap_or(p)
            .display()
            .to_string()
    }

    pub fn spec_path(&self, cell: &str) -> Option<PathBuf> {
        self.root
            .as_ref()
            .map(|r| r.join("sim").join(cell).join("tran.yaml"))
    }

    pub fn load(dir: &Path, opts: &Options) -> ArqResult<Library> {
        let meta = std::fs::metadata(dir).map_err(|e| lib_err(dir, e))?;
        if !meta.is_dir() {
            return Err(lib_err(dir, "not a directory"));
        }
        let canon = dir.canonicalize().map_err(|e| lib_err(dir, e))?;
        let name = canon
            .file_name()
            .and_then(|n| n.to_str())
            .unwrap_or("library")
            .to_string();
        let kit = dir.join("mag").is_dir();
        let mag_dir = if kit {
            dir.join("mag")
        } else {
            dir.to_path_buf()
        };
        // Files by base name -> set of extensions.
        let mut by_base: BTreeMap<String, BTreeSet<String>> = BTreeMap::new();
        for e in std::fs::read_dir(&mag_dir).map_err(|e| lib_err(&mag_dir, e))? {
            let e = e.map_err(|e| lib_err(&mag_dir, e))?;
            let p = e.path();
            if !p.is_file() {
                continue;
            }
            let (Some(stem), Some(ext)) = (
                p.file_stem().and_then(|s| s.to_str()),
                p.extension().and_then(|s| s.to_str()),
            ) else {
                continue;
            };
            if kit && ext != "mag" {
                continue;
            }
            if VIEWS.contains(&ext) {
                by_base
                    .entry(stem.to_string())
                    .or_default()
                    .insert(ext.to_string());
            }
        }
        let root = if kit {
            None
        } else {
            canon
                .parent()
                .and_then(|p| p.parent())
                .map(|p| p.to_path_buf())
        };
        let mut orphans = BTreeMap::new();
        let mut mags = Vec::new();
        for (base, exts) in by_base {
            if exts.contains("mag") {
                mags.push((base, exts));
            } else if exts.contains("sch") || exts.contains("sym") {
                // A schematic cell without layout: nothing geometric can be checked.
                return Err(ArqError::MissingView {
                    path: mag_dir.join(format!("{base}.mag")),
                    cell: base,
                });
            } else {
                orphans.insert(base, exts);
            }
        }
        if mags.is_empty() {
            return Err(lib_err(&mag_dir, "no .mag files"));
        }
        let cells: Vec<Cell> = mags
            .into_par_iter()
            .map(|(base, views)| {
                let p = mag_dir.join(format!("{base}.mag"));
                let mag = mag::read_file(&p)?;
                let mag_layout = mag::to_layout(&mag, &base, &p)?;
                Ok(Cell {
                    name: base,
                    mag_path: p,
                    mag,
                    mag_layout,
                    views,
                })
            })
            .collect::<ArqResult<_>>()?;
        let mut lib = Library {
            name,
            dir: dir.to_path_buf(),
            kit,
            root,
            cells,
            orphans,
            gds: None,
            gds_note: None,
            lef_macros: None,
            lef: None,
            liberty: Vec::new(),
            verilog: None,
            views_note: None,
        };
        lib.load_gds(opts.gds.as_deref())?;
        lib.load_lef(opts.lef.as_deref())?;
        lib.load_views(opts)?;
        Ok(lib)
    }

    /// An explicit --gds must be readable; the default one may be absent.
    fn load_gds(&mut self, given: Option<&Path>) -> ArqResult<()> {
        let path = match given {
            Some(p) => p.to_path_buf(),
            None => {
                let p = self.default_gds();
                if !p.is_file() {
                    // Relative to the repo root so reports do not depend on the checkout path.
                    let shown = self
                        .root
                        .as_deref()
                        .and_then(|r| p.strip_prefix(r).ok())
                        .unwrap_or(&p)
                        .to_path_buf();
                    self.gds_note = Some(format!(
                        "no GDS at {} (build it, or pass --gds)",
                        shown.display()
                    ));
                    return Ok(());
                }
                p
            }
        };
        let lib = crate::gds::read_library(&path)?;
        let layouts = crate::gds::layouts_from_library(&lib, &path)?;
        self.gds = Some(Gds { path, layouts });
        Ok(())
    }

    /// LEF through `lef::read` (lef21 with the NAMESCASESENSITIVE pre-filter).
    fn load_lef(&mut self, given: Option<&Path>) -> ArqResult<()> {
        let path = match given {
            Some(p) => p.to_path_buf(),
            None => {
                let p = self.default_lef();
                if !p.is_file() {
                    return Ok(());
                }
                p
            }
        };
        if !path.is_file() {
            return Err(ArqError::Lef {
                path,
                msg: "no such file".into(),
            });
        }
        let lef = crate::lef::read(&path)?;
        self.lef_macros = Some(lef.macros.len());
        self.lef = Some(lef);
        Ok(())
    }

    /// Liberty and Verilog: explicit files must be readable and well formed;
    /// absent defaults only leave a note. Liberty corners are read in parallel.
    fn load_views(&mut self, opts: &Options) -> ArqResult<()> {
        let mut missing = Vec::new();
        let libs: Vec<PathBuf> = if !opts.liberty.is_empty() {
            opts.liberty.clone()
        } else if opts.views {
            match self.default_liberty() {
                Ok(v) => v,
                Err(pat) => {
                    missing.push(format!("no Liberty at {pat} (pass --liberty)"));
                    Vec::new()
                }
            }
        } else {
            Vec::new()
        };
        self.liberty = libs
            .par_iter()
            .map(|p| crate::liberty::read(p))
            .collect::<ArqResult<_>>()?;
        let v = match &opts.verilog {
            Some(p) => Some(p.clone()),
            None if opts.views => {
                let p = self.default_verilog();
                if p.is_file() {
                    Some(p)
                } else {
                    missing.push(format!("no Verilog at {} (pass --verilog)", self.shown(&p)));
                    None
                }
            }
            None => None,
        };
        if let Some(p) = v {
            self.verilog = Some(crate::verilog::read(&p)?);
        }
        if !missing.is_empty() {
            self.views_note = Some(missing.join("; "));
        }
        Ok(())
    }

    /// The layout the geometric checks look at: the GDS (what is fabricated)
    /// when there is one, else the .mag model.
    pub fn primary<'a>(&'a self, cell: &'a Cell) -> (&'a Layout, &'static str) {
        match self.gds.as_ref().and_then(|g| g.layouts.get(&cell.name)) {
            Some(l) => (l, "gds"),
            None => (&cell.mag_layout, "mag"),
        }
    }
}
