//! Magic `.mag` text: data model (this file), reader (`read`), tests (`tests`).
//!
//! The reader keeps the file's own vocabulary (types, `use`, `transform`,
//! properties) and internal units; `to_layout` converts to the shared
//! layer model in nm.

mod read;
#[cfg(test)]
mod tests;

pub use read::{parse, read_file, resolve_use, to_layout, walk};

use crate::geom::{Port, Rect, Transform};

/// One `<< type >>` rectangle, internal units, with its source line.
#[derive(Debug, Clone, PartialEq)]
pub struct MagRect {
    pub ty: String,
    pub rect: Rect,
    pub line: usize,
}

/// `rlabel` / `flabel` (+ optional following `port` line).
#[derive(Debug, Clone, PartialEq)]
pub struct MagLabel {
    pub ty: String,
    pub rect: Rect,
    pub text: String,
    pub port: Option<Port>,
    pub line: usize,
}

/// `use CELL INST [PATH]` with its following `transform`.
#[derive(Debug, Clone, PartialEq)]
pub struct MagUse {
    pub cell: String,
    pub inst: String,
    pub path: Option<String>,
    pub transform: Transform,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct MagProperty {
    pub key: String,
    pub value: String,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct MagFile {
    pub tech: Option<String>,
    /// `magscale a b`; (1,1) when absent.
    pub magscale: (i64, i64),
    /// nm per internal unit: 10 * a / b (lambda is 0.01 um in sky130A).
    pub unit_nm: i64,
    pub rects: Vec<MagRect>,
    pub labels: Vec<MagLabel>,
    pub uses: Vec<MagUse>,
    pub properties: Vec<MagProperty>,
}

impl MagFile {
    pub fn property(&self, key: &str) -> Option<&MagProperty> {
        self.properties.iter().find(|p| p.key == key)
    }
    /// Types painted in this file (not in subcells).
    pub fn has_type(&self, pred: impl Fn(&str) -> bool) -> bool {
        self.rects.iter().any(|r| pred(&r.ty))
    }
}
