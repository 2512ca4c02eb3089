//! Command-line behaviour: golden report format, and bad input giving one
//! clear `error[ARQ-NNNN]` line naming the file (and line), exit 2, no panic.

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;
use common::copy_dir;

fn arleq(args: &[&std::ffi::OsStr]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_arleq"))
        .args(args)
        .output()
        .unwrap()
}

fn clean_lib() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/clean")
}

/// Copy the clean case into a fresh temp tree so a test can damage it.
fn scratch(tag: &str) -> PathBuf {
    let dst = std::env::temp_dir().join(format!("arleq-cli-{}-{tag}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dst);
    copy_dir(&clean_lib(), &dst);
    dst
}

fn lib_of(root: &Path) -> PathBuf {
    root.join("design/ARLEQ_RH_SKY130A")
}

fn expect_exit2(out: &Output, id: &str, needles: &[&str]) {
    let err = String::from_utf8_lossy(&out.stderr);
    assert_eq!(out.status.code(), Some(2), "stderr: {err}");
    assert!(!err.contains("panicked"), "{err}");
    assert_eq!(err.lines().count(), 1, "one message expected: {err}");
    assert!(err.starts_with(&format!("error[{id}]")), "{err}");
    for n in needles {
        assert!(err.contains(n), "`{n}` not in: {err}");
    }
}

/// One check's result from a cell's JSON report.
fn check_of(json: &Path, id: &str) -> serde_json::Value {
    let j: serde_json::Value =
        serde_json::from_str(&std::fs::read_to_string(json).unwrap()).unwrap();
    j["checks"]
        .as_array()
        .unwrap()
        .iter()
        .find(|c| c["id"] == id)
        .unwrap()
        .clone()
}

fn golden(case: &str, code: i32) -> PathBuf {
    let out_dir = std::env::temp_dir().join(format!("arleq-golden-{}-{case}", std::process::id()));
    let lib = Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases")
        .join(case);
    // The cases were cut from cells drawn on the first row template.
    let profile = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sky130-rh333-v1.yaml");
    let o = arleq(&[
        "check".as_ref(),
        "-q".as_ref(),
        "--profile".as_ref(),
        profile.as_os_str(),
        "--out".as_ref(),
        out_dir.as_os_str(),
        lib_of(&lib).as_os_str(),
    ]);
    assert_eq!(
        o.status.code(),
        Some(code),
        "{}",
        String::from_utf8_lossy(&o.stderr)
    );
    let got = std::fs::read_to_string(out_dir.join("summary.md")).unwrap();
    let golden =
        Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("tests/golden/{case}-summary.md"));
    if std::env::var_os("UPDATE_GOLDEN").is_some() {
        std::fs::write(&golden, &got).unwrap();
    }
    assert_eq!(
        got,
        std::fs::read_to_string(&golden).unwrap(),
        "summary.md format changed (UPDATE_GOLDEN=1 to accept)"
    );
    out_dir
}

#[test]
fn golden_summary_with_a_finding() {
    let out_dir = golden("nwell-moved", 1);
    let wells = check_of(&out_dir.join("RH_INV_X1.json"), "wells");
    assert_eq!(wells["status"], "fail");
    assert_eq!(wells["findings"][0]["at"][1], 1.445);
    let _ = std::fs::remove_dir_all(&out_dir);
}

#[test]
fn golden_summary_for_the_clean_case() {
    let out_dir = golden("clean", 0);
    let j: serde_json::Value =
        serde_json::from_str(&std::fs::read_to_string(out_dir.join("RH_INV_X1.json")).unwrap())
            .unwrap();
    assert_eq!(j["cell"], "RH_INV_X1");
    assert_eq!(
        j["checks"].as_array().unwrap().len(),
        arleq::report::CHECKS.len()
    );
    // No temp files left behind by the atomic writes.
    assert!(std::fs::read_dir(&out_dir).unwrap().all(|e| !e
        .unwrap()
        .file_name()
        .to_string_lossy()
        .starts_with('.')));
    let _ = std::fs::remove_dir_all(&out_dir);
}

#[test]
fn truncated_gds_is_exit_2() {
    let root = scratch("gds");
    let gds = root.join("lib.gds");
    // A real GDS header cut off mid-record.
    std::fs::write(&gds, [0u8, 6, 0, 2, 0, 7, 0, 28, 1, 2, 0, 0]).unwrap();
    let o = arleq(&[
        "check".as_ref(),
        "--gds".as_ref(),
        gds.as_os_str(),
        "--out".as_ref(),
        root.join("out").as_os_str(),
        lib_of(&root).as_os_str(),
    ]);
    expect_exit2(&o, "ARQ-0005", &["lib.gds"]);
    assert!(!root.join("out/summary.md").exists());
}

#[test]
fn malformed_mag_line_names_file_and_line() {
    let root = scratch("syntax");
    let mag = lib_of(&root).join("RH_INV_X1.mag");
    let text = std::fs::read_to_string(&mag).unwrap();
    let line = text.lines().position(|l| l.starts_with("rect ")).unwrap() + 1;
    let bad: Vec<String> = text
        .lines()
        .enumerate()
        .map(|(i, l)| {
            if i + 1 == line {
                "rect 1 2 x 4".into()
            } else {
                l.into()
            }
        })
        .collect();
    std::fs::write(&mag, bad.join("\n")).unwrap();
    let o = arleq(&["check".as_ref(), lib_of(&root).as_os_str()]);
    expect_exit2(&o, "ARQ-0003", &[&format!("RH_INV_X1.mag:{line}")]);
}

#[test]
fn unknown_layer_names_file_and_line() {
    let root = scratch("layer");
    let mag = lib_of(&root).join("RH_FILL1.mag");
    let text = std::fs::read_to_string(&mag).unwrap();
    let line = text.lines().position(|l| l == "<< nwell >>").unwrap() + 1;
    std::fs::write(&mag, text.replace("<< nwell >>", "<< nwel >>")).unwrap();
    let o = arleq(&["check".as_ref(), lib_of(&root).as_os_str()]);
    expect_exit2(&o, "ARQ-0004", &[&format!("RH_FILL1.mag:{line}"), "nwel"]);
}

#[test]
fn missing_layout_view_is_exit_2() {
    let root = scratch("view");
    std::fs::remove_file(lib_of(&root).join("RH_TAP.mag")).unwrap();
    let o = arleq(&["check".as_ref(), lib_of(&root).as_os_str()]);
    expect_exit2(&o, "ARQ-0009", &["RH_TAP.mag"]);
}

#[test]
fn unreadable_dir_is_exit_2() {
    let missing = std::env::temp_dir().join("arleq-no-such-dir/design/X");
    let o = arleq(&["check".as_ref(), missing.as_os_str()]);
    expect_exit2(&o, "ARQ-0007", &["arleq-no-such-dir"]);
    let file = clean_lib().join("expect");
    let o = arleq(&["check".as_ref(), file.as_os_str()]);
    expect_exit2(&o, "ARQ-0007", &["expect"]);
}

/// `--deny-skipped` (CI on our own library): the clean case without its GDS skips `mag-gds` and
/// the LEF checks, which then fail it (exit 1); the checks it can run pass with the flag too.
#[test]
fn deny_skipped_fails_a_skip_and_passes_without_one() {
    let profile = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sky130-rh333-v1.yaml");
    let out = std::env::temp_dir().join(format!("arleq-deny-skipped-{}", std::process::id()));
    let run = |only: &str| {
        arleq(&[
            "check".as_ref(),
            "-q".as_ref(),
            "--deny-skipped".as_ref(),
            "--profile".as_ref(),
            profile.as_os_str(),
            "--out".as_ref(),
            out.as_os_str(),
            "--only".as_ref(),
            only.as_ref(),
            lib_of(&clean_lib()).as_os_str(),
        ])
    };
    let o = run("convention,grid,mag-gds");
    let err = String::from_utf8_lossy(&o.stderr);
    assert_eq!(o.status.code(), Some(1), "{err}");
    assert!(
        err.contains("--deny-skipped: 3 cell(s) with a skipped check"),
        "{err}"
    );
    let o = run("convention,grid");
    assert_eq!(
        o.status.code(),
        Some(0),
        "{}",
        String::from_utf8_lossy(&o.stderr)
    );
    let _ = std::fs::remove_dir_all(&out);
}

#[test]
fn bad_usage_is_exit_2() {
    let o = arleq(&[
        "check".as_ref(),
        "--only".as_ref(),
        "nosuch".as_ref(),
        lib_of(&clean_lib()).as_os_str(),
    ]);
    expect_exit2(&o, "ARQ-0008", &["nosuch"]);
    let o = arleq(&["frobnicate".as_ref()]);
    assert_eq!(o.status.code(), Some(2));
}

#[test]
fn malformed_liberty_names_file_and_line() {
    // The default lib/<LIB>__*.lib under the repo root is read.
    let root = scratch("liberty");
    std::fs::create_dir_all(root.join("lib")).unwrap();
    std::fs::write(
        root.join("lib/ARLEQ_RH_SKY130A__tt_025C_1v80.lib"),
        "library (L) {\n  cell (RH_INV_X1) {\n    pin (A) { direction input; }\n  }\n}\n",
    )
    .unwrap();
    let o = arleq(&[
        "check".as_ref(),
        "--out".as_ref(),
        root.join("out").as_os_str(),
        lib_of(&root).as_os_str(),
    ]);
    expect_exit2(&o, "ARQ-0015", &["ARLEQ_RH_SKY130A__tt_025C_1v80.lib:3"]);
    assert!(!root.join("out/summary.md").exists());
}

#[test]
fn malformed_or_missing_verilog_is_exit_2() {
    let root = scratch("verilog");
    let v = root.join("cells.v");
    std::fs::write(&v, "module RH_INV_X1 (\n  output wire Y,\n`ifdef USE_POWER_PINS\n  inout wire VPWR\n);\nendmodule\n").unwrap();
    let o = arleq(&[
        "check".as_ref(),
        "--verilog".as_ref(),
        v.as_os_str(),
        lib_of(&root).as_os_str(),
    ]);
    expect_exit2(&o, "ARQ-0016", &["cells.v:3", "`ifdef without `endif"]);
    let missing = root.join("no-such.lib");
    let o = arleq(&[
        "check".as_ref(),
        "--liberty".as_ref(),
        missing.as_os_str(),
        lib_of(&root).as_os_str(),
    ]);
    expect_exit2(&o, "ARQ-0001", &["no-such.lib"]);
}

/// A composite (RH_INV_X1 | RH_TAP | RH_INV_X1 by `use`, as RH_DICE_DFF_X1 places its latches
/// around a tap) written into a scratch copy of the clean case; `paint` is extra .mag text.
fn composite_case(tag: &str, paint: &str) -> serde_json::Value {
    let root = scratch(tag);
    let lib = lib_of(&root);
    let mag = format!(
        "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n{paint}\
         use RH_INV_X1 RH_INV_X1_0 ../ARLEQ_RH_SKY130A\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox 0 0 192 666\n\
         use RH_TAP RH_TAP_1 ../ARLEQ_RH_SKY130A\ntimestamp 0\ntransform 1 0 192 0 1 0\nbox 0 0 192 666\n\
         use RH_INV_X1 RH_INV_X1_2 ../ARLEQ_RH_SKY130A\ntimestamp 0\ntransform 1 0 384 0 1 0\nbox 0 0 192 666\n\
         << properties >>\nstring FIXED_BBOX 0 0 576 666\nstring LEFclass CORE\n<< end >>\n"
    );
    std::fs::write(lib.join("RH_PAIR_X1.mag"), mag).unwrap();
    for v in ["md", "sch", "sym"] {
        std::fs::copy(
            lib.join(format!("RH_INV_X1.{v}")),
            lib.join(format!("RH_PAIR_X1.{v}")),
        )
        .unwrap();
    }
    let out_dir = root.join("out");
    let profile = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sky130-rh333-v1.yaml");
    arleq(&[
        "check".as_ref(),
        "-q".as_ref(),
        "--profile".as_ref(),
        profile.as_os_str(),
        "--out".as_ref(),
        out_dir.as_os_str(),
        lib.as_os_str(),
    ]);
    let wells = check_of(&out_dir.join("RH_PAIR_X1.json"), "wells");
    let _ = std::fs::remove_dir_all(&root);
    wells
}

#[test]
fn composite_tap_span_takes_the_tap_implants() {
    let wells = composite_case("composite", "");
    assert_eq!(wells["status"], "pass", "{wells}");
}

#[test]
fn composite_with_regular_implant_over_its_tap_fails_wells() {
    // an n-tap painted by the composite into the tap's p-tap half (its nsdm at x 1.035..1.845 um):
    // the tap span must hold the tap's own implants, so the extra nsdm is reported there
    let wells = composite_case("composite-nsdm", "<< nsubdiff >>\nrect 232 60 344 200\n");
    assert_eq!(wells["status"], "fail", "{wells}");
    let f = wells["findings"].as_array().unwrap();
    assert!(
        f.iter()
            .any(|x| x["message"].as_str().unwrap().contains("nsdm")),
        "{wells}"
    );
    assert!(
        f.iter().any(|x| {
            let x0 = x["at"][0].as_f64().unwrap();
            (0.96..1.92).contains(&x0)
        }),
        "{wells}"
    );
}
