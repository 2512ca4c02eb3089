//! Runs `arleq check` on every library tree under tests/cases/ and checks the
//! result against the case's `expect` file:
//!   lib <LIBNAME>        library folder under design/
//!   fires <check-id>     a check that must fail (none listed: must exit 0)
//!   fires <check-id> <CELL> [text]   ... for that cell, with a finding containing text
//!   passes <check-id> [<CELL>]   a check that must run and pass (on that cell, else on every cell)
//!   profile <FILE>       profile (row template) file, relative to the case folder

use std::path::{Path, PathBuf};
use std::process::Command;

fn cases_dir() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases")
}

struct Expect {
    lib: String,
    fires: Vec<String>,
    passes: Vec<String>,
    profile: Option<String>,
}

fn read_expect(p: &Path) -> Expect {
    let text = std::fs::read_to_string(p).unwrap_or_else(|e| panic!("{}: {e}", p.display()));
    let mut e = Expect {
        lib: String::new(),
        fires: Vec::new(),
        passes: Vec::new(),
        profile: None,
    };
    for l in text
        .lines()
        .map(str::trim)
        .filter(|l| !l.is_empty() && !l.starts_with('#'))
    {
        match l.split_once(' ') {
            Some(("lib", v)) => e.lib = v.trim().to_string(),
            Some(("fires", v)) => e.fires.push(v.trim().to_string()),
            Some(("passes", v)) => e.passes.push(v.trim().to_string()),
            Some(("profile", v)) => e.profile = Some(v.trim().to_string()),
            _ => panic!("{}: bad line `{l}`", p.display()),
        }
    }
    assert!(!e.lib.is_empty(), "{}: no lib line", p.display());
    e
}

#[test]
fn every_case_fires_its_named_check() {
    let mut seen = 0;
    let mut entries: Vec<_> = std::fs::read_dir(cases_dir())
        .unwrap()
        .map(|e| e.unwrap().path())
        .collect();
    entries.sort();
    for case in entries.into_iter().filter(|p| p.is_dir()) {
        let name = case.file_name().unwrap().to_string_lossy().to_string();
        let exp = read_expect(&case.join("expect"));
        let out = std::env::temp_dir().join(format!("arleq-case-{}-{name}", std::process::id()));
        let mut cmd = Command::new(env!("CARGO_BIN_EXE_arleq"));
        cmd.args(["check", "-q", "--out"]).arg(&out);
        if let Some(p) = &exp.profile {
            cmd.arg("--profile").arg(case.join(p));
        }
        let res = cmd
            .arg(case.join("design").join(&exp.lib))
            .output()
            .unwrap();
        let code = res.status.code().unwrap();
        let stderr = String::from_utf8_lossy(&res.stderr);
        if exp.fires.is_empty() {
            assert_eq!(
                code,
                0,
                "case {name}: clean library must pass; stderr: {stderr}\n{}",
                std::fs::read_to_string(out.join("summary.md")).unwrap_or_default()
            );
        } else {
            assert_eq!(
                code, 1,
                "case {name}: expected violations; stderr: {stderr}"
            );
            for spec in &exp.fires {
                let mut parts = spec.splitn(3, ' ');
                let check = parts.next().unwrap();
                let cell = parts.next();
                let text = parts.next();
                let failed = std::fs::read_dir(&out).unwrap().any(|e| {
                    let p = e.unwrap().path();
                    if p.extension().is_none_or(|x| x != "json") {
                        return false;
                    }
                    let v: serde_json::Value =
                        serde_json::from_str(&std::fs::read_to_string(&p).unwrap()).unwrap();
                    if cell.is_some_and(|c| v["cell"] != c) {
                        return false;
                    }
                    v["checks"].as_array().unwrap().iter().any(|c| {
                        c["id"] == check
                            && c["status"] == "fail"
                            && text.is_none_or(|t| {
                                c["findings"]
                                    .as_array()
                                    .unwrap()
                                    .iter()
                                    .any(|f| f["message"].as_str().unwrap_or("").contains(t))
                            })
                    })
                });
                assert!(failed, "case {name}: `fires {spec}` did not happen");
            }
        }
        for spec in &exp.passes {
            let mut parts = spec.splitn(2, ' ');
            let check = parts.next().unwrap();
            let cell = parts.next().map(str::trim);
            let mut ran = 0;
            for e in std::fs::read_dir(&out).unwrap() {
                let p = e.unwrap().path();
                if p.extension().is_none_or(|x| x != "json") {
                    continue;
                }
                let v: serde_json::Value =
                    serde_json::from_str(&std::fs::read_to_string(&p).unwrap()).unwrap();
                if cell.is_some_and(|c| v["cell"] != c) {
                    continue;
                }
                for c in v["checks"].as_array().unwrap() {
                    if c["id"] == check {
                        ran += 1;
                        assert_eq!(
                            c["status"], "pass",
                            "case {name}: `passes {spec}`: {} is {}: {}",
                            v["cell"], c["status"], c["findings"]
                        );
                    }
                }
            }
            assert!(
                ran > 0,
                "case {name}: `passes {spec}`: the check did not run"
            );
        }
        assert!(
            out.join("summary.md").is_file(),
            "case {name}: no summary.md"
        );
        let _ = std::fs::remove_dir_all(&out);
        seen += 1;
    }
    assert!(
        seen >= 4,
        "expected the clean case and the three damaged cases, found {seen}"
    );
}
