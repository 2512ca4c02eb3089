//! Errors that stop a run (exit 2). Every variant has one stable message ID
//! (`ARQ-NNNN`) so scripts and docs can grep for it; check *findings* are not
//! errors and live in `report`.
//!
//! gds21/lef21 errors hold `Box<dyn Error>` without Send, so they are turned
//! into strings here, at the boundary, before anything crosses a rayon thread.

use std::path::{Path, PathBuf};
use thiserror::Error;

#[derive(Debug, Error, Clone, PartialEq)]
pub enum ArqError {
    #[error("ARQ-0001 cannot read {}: {msg}", path.display())]
    Io { path: PathBuf, msg: String },
    #[error("ARQ-0002 {}:{line}: not a Magic file: first line must be `magic`", path.display())]
    MagHeader { path: PathBuf, line: usize },
    #[error("ARQ-0003 {}:{line}: malformed line: {msg}", path.display())]
    MagSyntax {
        path: PathBuf,
        line: usize,
        msg: String,
    },
    #[error("ARQ-0004 {}:{line}: unknown Magic layer `{name}`", path.display())]
    MagUnknownLayer {
        path: PathBuf,
        line: usize,
        name: String,
    },
    #[error("ARQ-0005 {}: unreadable GDS: {msg}", path.display())]
    Gds { path: PathBuf, msg: String },
    #[error("ARQ-0006 {}: bad profile: {msg}", path.display())]
    Profile { path: PathBuf, msg: String },
    #[error("ARQ-0007 {}: not a readable library directory: {msg}", path.display())]
    LibDir { path: PathBuf, msg: String },
    #[error("ARQ-0008 bad usage: {0}")]
    Usage(String),
    #[error("ARQ-0009 {}: missing view: cell `{cell}` has other views but no layout", path.display())]
    MissingView { path: PathBuf, cell: String },
    #[error("ARQ-0010 cannot write report {}: {msg}", path.display())]
    Write { path: PathBuf, msg: String },
    #[error("ARQ-0011 {}: unreadable LEF: {msg}", path.display())]
    Lef { path: PathBuf, msg: String },
    #[error("ARQ-0012 {}:{line}: subcell nesting deeper than {depth} (recursive use?)", path.display())]
    MagDepth {
        path: PathBuf,
        line: usize,
        depth: usize,
    },
    #[error("ARQ-0013 {}:{line}: bad spec: {msg}", path.display())]
    Spec {
        path: PathBuf,
        line: usize,
        msg: String,
    },
    #[error("ARQ-0014 {}:{line}: unreadable measure output: {msg}", path.display())]
    Measure {
        path: PathBuf,
        line: usize,
        msg: String,
    },
    #[error("ARQ-0015 {}:{line}: malformed Liberty: {msg}", path.display())]
    Liberty {
        path: PathBuf,
        line: usize,
        msg: String,
    },
    #[error("ARQ-0016 {}:{line}: malformed Verilog: {msg}", path.display())]
    Verilog {
        path: PathBuf,
        line: usize,
        msg: String,
    },
}

impl ArqError {
    pub fn io(path: &Path, e: &std::io::Error) -> ArqError {
        ArqError::Io {
            path: path.to_path_buf(),
            msg: e.to_string(),
        }
    }
    /// The stable ID, e.g. "ARQ-0003".
    pub fn id(&self) -> &'static str {
        match self {
            ArqError::Io { .. } => "ARQ-0001",
            ArqError::MagHeader { .. } => "ARQ-0002",
            ArqError::MagSyntax { .. } => "ARQ-0003",
            ArqError::MagUnknownLayer { .. } => "ARQ-0004",
            ArqError::Gds { .. } => "ARQ-0005",
            ArqError::Profile { .. } => "ARQ-0006",
            ArqError::LibDir { .. } => "ARQ-0007",
            ArqError::Usage(_) => "ARQ-0008",
            ArqError::MissingView { .. } => "ARQ-0009",
            ArqError::Write { .. } => "ARQ-0010",
            ArqError::Lef { .. } => "ARQ-0011",
            ArqError::MagDepth { .. } => "ARQ-0012",
            ArqError::Spec { .. } => "ARQ-0013",
            ArqError::Measure { .. } => "ARQ-0014",
            ArqError::Liberty { .. } => "ARQ-0015",
            ArqError::Verilog { .. } => "ARQ-0016",
        }
    }
}

pub type ArqResult<T> = Result<T, ArqError>;
