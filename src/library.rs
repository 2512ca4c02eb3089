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
        self.mag.has_type(|t| crate::layers::magic_type_layers(t).is_some_and(|l| l.contains(&"poly") && l.contains(&"diff")))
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
}

pub struct Options {
    pub gds: Option<PathBuf>,
    pub lef: Option<PathBuf>,
}

fn lib_err(dir: &Path, e: impl ToString) -> ArqError {
    ArqError::LibDir { path: dir.to_path_buf(), msg: e.to_string() }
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
    pub fn spec_path(&self, cell: &str) -> Option<PathBuf> {
        self.root.as_ref().map(|r| r.join("sim").join(cell).join("tran.yaml"))
    }

    pub fn load(dir: &Path, opts: &Options) -> ArqResult<Library> {
        let meta = std::fs::metadata(dir).map_err(|e| lib_err(dir, e))?;
        if !meta.is_dir() {
            return Err(lib_err(dir, "not a directory"));
        }
        let canon = dir.canonicalize().map_err(|e| lib_err(dir, e))?;
        let name = canon.file_name().and_then(|n| n.to_str()).unwrap_or("library").to_string();
        let kit = dir.join("mag").is_dir();
        let mag_dir = if kit { dir.join("mag") } else { dir.to_path_buf() };
        // Files by base name -> set of extensions.
        let mut by_base: BTreeMap<String, BTreeSet<String>> = BTreeMap::new();
        for e in std::fs::read_dir(&mag_dir).map_err(|e| lib_err(&mag_dir, e))? {
            let e = e.map_err(|e| lib_err(&mag_dir, e))?;
            let p = e.path();
            if !p.is_file() {
                continue;
            }
            let (Some(stem), Some(ext)) = (p.file_stem().and_then(|s| s.to_str()), p.extension().and_then(|s| s.to_str())) else {
                continue;
            };
            if kit && ext != "mag" {
                continue;
            }
            if VIEWS.contains(&ext) {
                by_base.entry(stem.to_string()).or_default().insert(ext.to_string());
            }
        }
        let root = if kit { None } else { canon.parent().and_then(|p| p.parent()).map(|p| p.to_path_buf()) };
        let mut orphans = BTreeMap::new();
        let mut mags = Vec::new();
        for (base, exts) in by_base {
            if exts.contains("mag") {
                mags.push((base, exts));
            } else if exts.contains("sch") || exts.contains("sym") {
                // A schematic cell without layout: nothing geometric can be checked.
                return Err(ArqError::MissingView { path: mag_dir.join(format!("{base}.mag")), cell: base });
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
                Ok(Cell { name: base, mag_path: p, mag, mag_layout, views })
            })
            .collect::<ArqResult<_>>()?;
        let mut lib = Library { name, dir: dir.to_path_buf(), kit, root, cells, orphans, gds: None, gds_note: None, lef_macros: None, lef: None };
        lib.load_gds(opts.gds.as_deref())?;
        lib.load_lef(opts.lef.as_deref())?;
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
                    let shown = self.root.as_deref().and_then(|r| p.strip_prefix(r).ok()).unwrap_or(&p).to_path_buf();
                    self.gds_note = Some(format!("no GDS at {} (build it, or pass --gds)", shown.display()));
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
            return Err(ArqError::Lef { path, msg: "no such file".into() });
        }
        let lef = crate::lef::read(&path)?;
        self.lef_macros = Some(lef.macros.len());
        self.lef = Some(lef);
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
