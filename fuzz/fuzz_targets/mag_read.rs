//! Any input must give Ok or an ArqError, never a panic, in parse and in the
//! conversion to the layer model.
#![no_main]
use libfuzzer_sys::fuzz_target;
use std::path::Path;

fuzz_target!(|data: &[u8]| {
    let text = String::from_utf8_lossy(data);
    let p = Path::new("fuzz.mag");
    if let Ok(f) = arleq::mag::parse(&text, p) {
        let _ = arleq::mag::to_layout(&f, "fuzz", p);
    }
});
