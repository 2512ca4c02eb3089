//! GDS through gds21: reader/flattener (`read`) and tests (`tests`).
//! gds21 owns the data model; this module only turns it into `geom::Layout`.

mod read;
#[cfg(test)]
mod tests;

pub use read::{layouts_from_library, read_library};
