//! # arleq: standard-cell library checks for the ARLEQ SKY130 libraries
//!
//! `arleq check design/<LIB>` reads every cell's Magic `.mag` and (if built)
//! the library GDS into one layer model ([`geom::Layout`], integer nm, kit
//! layer names), runs the checks in [`checks`] against a row-template
//! [`profile::Profile`], and writes `<CELL>.json` plus `summary.md`.
//!
//! Layout per format follows Layout21: data model / reader / tests per module
//! ([`mag`], [`gds`]); run-stopping errors are [`error::ArqError`] with stable
//! `ARQ-NNNN` IDs; check findings are data in [`report`].

pub mod checks;
pub mod error;
pub mod gds;
pub mod geom;
pub mod layers;
pub mod lef;
pub mod liberty;
pub mod library;
pub mod mag;
pub mod profile;
pub mod report;
pub mod router;
pub mod spec;
pub mod verilog;
