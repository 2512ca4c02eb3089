//! `arleq spec` and the `spec` check on the tests/cases/spec-* trees: exit
//! codes, bad spec input (exit 2 naming file and line), and what the cell
//! JSON records.

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;
use common::copy_dir;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases")
        .join(name)
}

fn arleq<I: AsRef<std::ffi::OsStr>>(args: &[I]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_arleq"))
        .args(args)
        .output()
        .unwrap()
}

fn scratch(src: &str, tag: &str) -> PathBuf {
    let dst = std::env::temp_dir().join(format!("arleq-spec-{}-{tag}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dst);
    copy_dir(&case(src), &dst);
    dst
}

fn code(o: &Output) -> i32 {
    o.status.code().unwrap()
}

#[test]
fn spec_modes_and_exit_codes() {
    let clean = case("spec-clean");
    for p in [
        clean.join("design/ARLEQ_RH_SKY130A"),
        clean.join("sim/RH_INV_X1"),
    ] {
        let o = arleq(&[Path::new("spec").as_os_str(), p.as_os_str()]);
        assert_eq!(code(&o), 0, "{}", String::from_utf8_lossy(&o.stderr));
        let out = String::from_utf8_lossy(&o.stdout);
        assert!(
            out.contains("tt_025C_1v80") && out.contains("ss_100C_1v60") && !out.contains("FAIL"),
            "{out}"
        );
        assert!(out.contains("sim/RH_INV_X1/tt/ngspice.log:"), "{out}");
    }
    let o = arleq(&[
        "spec".as_ref(),
        case("spec-min-above").join("sim/RH_INV_X1").as_os_str(),
    ]);
    assert_eq!(code(&o), 1);
    let out = String::from_utf8_lossy(&o.stdout);
    assert!(
        out.lines().any(|l| l.contains("tpd_rise_tt")
            && l.contains("FAIL")
            && l.contains("below min 80.0")),
        "{out}"
    );
    // only ss: the damaged tt quantity is not looked at
    let o = arleq(&[
        "spec".as_ref(),
        case("spec-min-above").join("sim/RH_INV_X1").as_os_str(),
        "--corner".as_ref(),
        "ss".as_ref(),
    ]);
    assert_eq!(code(&o), 0, "{}", String::from_utf8_lossy(&o.stdout));
    let o = arleq(&[
        "spec".as_ref(),
        case("spec-failed-measure")
            .join("sim/RH_INV_X1")
            .as_os_str(),
    ]);
    assert_eq!(code(&o), 1);
    assert!(String::from_utf8_lossy(&o.stdout).contains("measure `tf_out` failed"));
    // a corner asked for without output
    let o = arleq(&[
        "spec".as_ref(),
        clean.join("sim/RH_INV_X1").as_os_str(),
        "--corner".as_ref(),
        "ff_n40C_1v95".as_ref(),
    ]);
    assert_eq!(code(&o), 1);
}

fn damage(tag: &str, from: &str, to: &str) -> (PathBuf, Output) {
    let root = scratch("spec-clean", tag);
    let p = root.join("sim/RH_INV_X1/tran.yaml");
    let t = std::fs::read_to_string(&p).unwrap();
    assert!(t.contains(from));
    std::fs::write(&p, t.replacen(from, to, 1)).unwrap();
    let o = arleq(&[
        "spec".as_ref(),
        root.join("design/ARLEQ_RH_SKY130A").as_os_str(),
    ]);
    (root, o)
}

#[test]
fn bad_spec_is_exit_2_naming_file_and_line() {
    let line_of = |root: &Path, needle: &str| {
        std::fs::read_to_string(root.join("sim/RH_INV_X1/tran.yaml"))
            .unwrap()
            .lines()
            .position(|l| l.contains(needle))
            .unwrap()
            + 1
    };
    for (tag, from, to, needle, what) in [
        (
            "minmax",
            "  min: -20%\n  max: 20%\n  scale: 1e+12",
            "  min: 99\n  max: 20%\n  scale: 1e+12",
            "min: 99",
            "above max",
        ),
        (
            "nonnum",
            "  typ: 72.3",
            "  typ: fast",
            "typ: fast",
            "not a number",
        ),
    ] {
        let (root, o) = damage(tag, from, to);
        let err = String::from_utf8_lossy(&o.stderr);
        assert_eq!(code(&o), 2, "{err}");
        let at = format!("sim/RH_INV_X1/tran.yaml:{}", line_of(&root, needle));
        assert!(
            err.starts_with("error[ARQ-0013]") && err.contains(&at) && err.contains(what),
            "{at}: {err}"
        );
        // inside `arleq check` the same spec is a violation of that cell, not a silent pass
        let out = root.join("out");
        let o = arleq(&[
            Path::new("check").as_os_str(),
            "-q".as_ref(),
            "--out".as_ref(),
            out.as_os_str(),
            root.join("design/ARLEQ_RH_SKY130A").as_os_str(),
        ]);
        assert_eq!(code(&o), 1, "{}", String::from_utf8_lossy(&o.stderr));
        let j: serde_json::Value =
            serde_json::from_str(&std::fs::read_to_string(out.join("RH_INV_X1.json")).unwrap())
                .unwrap();
        let spec = j["checks"]
            .as_array()
            .unwrap()
            .iter()
            .find(|c| c["id"] == "spec")
            .unwrap();
        assert_eq!(spec["status"], "fail");
        assert_eq!(spec["findings"][0]["rule"], "ARQ-0013");
        let _ = std::fs::remove_dir_all(&root);
    }
    // a spec naming a measure that the output does not have: a violation
    let (root, o) = damage("nomeas", "    - tpd_rise\n", "    - tpd_rize\n");
    assert_eq!(code(&o), 1);
    assert!(String::from_utf8_lossy(&o.stdout).contains("measure `tpd_rize` not in the output"));
    let _ = std::fs::remove_dir_all(&root);
}

#[test]
fn cell_json_has_every_result() {
    let out = std::env::temp_dir().join(format!("arleq-spec-{}-json", std::process::id()));
    let o = arleq(&[
        Path::new("check").as_os_str(),
        "-q".as_ref(),
        "--out".as_ref(),
        out.as_os_str(),
        case("spec-min-above")
            .join("design/ARLEQ_RH_SKY130A")
            .as_os_str(),
    ]);
    assert_eq!(code(&o), 1);
    let j: serde_json::Value =
        serde_json::from_str(&std::fs::read_to_string(out.join("RH_INV_X1.json")).unwrap())
            .unwrap();
    let spec = j["checks"]
        .as_array()
        .unwrap()
        .iter()
        .find(|c| c["id"] == "spec")
        .unwrap();
    let res = spec["results"].as_array().unwrap();
    assert_eq!(res.len(), 12, "6 quantities at tt and 6 at ss");
    let bad: Vec<_> = res.iter().filter(|r| r["pass"] == false).collect();
    assert_eq!(bad.len(), 1);
    assert_eq!(bad[0]["quantity"], "tpd_rise_tt");
    assert_eq!(bad[0]["corner"], "tt_025C_1v80");
    assert_eq!(bad[0]["unit"], "ps");
    assert_eq!(bad[0]["min"], 80.0);
    assert!((bad[0]["measured"].as_f64().unwrap() - 72.27342).abs() < 1e-9);
    assert!(bad[0]["from"]
        .as_str()
        .unwrap()
        .starts_with("sim/RH_INV_X1/tt/ngspice.log:"));
    assert_eq!(spec["findings"].as_array().unwrap().len(), 1);
    let summary = std::fs::read_to_string(out.join("summary.md")).unwrap();
    assert!(
        summary.contains("| spec |") && summary.contains("**FAIL 1** |"),
        "{summary}"
    );
    let _ = std::fs::remove_dir_all(&out);
}
