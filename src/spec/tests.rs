use super::*;
use std::collections::HashMap;

fn spec(text: &str) -> SpecFile {
    SpecFile::parse(Path::new("sim/X/tran.yaml"), text).unwrap()
}

fn spec_err(text: &str) -> crate::error::ArqError {
    SpecFile::parse(Path::new("sim/X/tran.yaml"), text).unwrap_err()
}

fn out(corner: &'static str, log: &str) -> CornerOutput {
    CornerOutput::from_maps(
        corner,
        Some((PathBuf::from("b/tt/ngspice.log"), measure::parse_log(log))),
        None,
    )
}

#[test]
fn percent_limits_apply_to_typ() {
    let s = spec("t:\n  src: [tpd]\n  typ: 100\n  min: -20%\n  max: 10%\n");
    let q = &s.quantities[0];
    assert_eq!((q.min, q.max), (Some(80.0), Some(110.0)));
    // negative typ: percent of |typ|, sign as written
    let s = spec("t:\n  src: [e]\n  typ: -50\n  min: -20%\n  max: 20%\n");
    assert_eq!(
        (s.quantities[0].min, s.quantities[0].max),
        (Some(-60.0), Some(-40.0))
    );
    assert_eq!(Limit::Percent(-20.0).resolve(None), None);
}

#[test]
fn percent_without_typ_is_an_error_with_line() {
    let e = spec_err("# c\nt:\n  src: [tpd]\n  min: -20%\n");
    assert_eq!(e.id(), "ARQ-0013");
    assert!(e.to_string().contains("tran.yaml:4"), "{e}");
}

#[test]
fn scale_applies_to_the_measure_and_limits_are_scaled_units() {
    let s = spec("t:\n  src: [tpd]\n  typ: 95\n  min: 90\n  max: 100\n  scale: 1e12\n  digits: 3\n  unit: ps\n");
    let o = out("tt_025C_1v80", "tpd   =  9.53e-11 targ= 1e-9 trig= 2e-9\n");
    let r = eval_one(&s.quantities[0], "tpd", &o, None);
    assert!(r.pass, "{r:?}");
    assert!((r.measured.unwrap() - 95.3).abs() < 1e-9);
    assert_eq!(r.shown, "95.3 ps");
    assert_eq!(r.from, "b/tt/ngspice.log:1");
    // unscaled the same number would fail
    let s1 = spec("t:\n  src: [tpd]\n  min: 90\n  max: 100\n");
    assert!(!eval_one(&s1.quantities[0], "tpd", &o, None).pass);
}

#[test]
fn failed_measure_is_a_violation_not_zero() {
    let s = spec("t:\n  src: [tpd]\n  min: -1\n  max: 1\n");
    for log in [
        "Error: measure  tpd  trig(TRIG) : out of interval\n meas tran tpd trig v(a) val=0.5 rise=3 targ v(a) val=0.5 fall=1 failed!\n",
        " .meas tran tpd trig v(a) val=0.5 rise=3 targ v(a) val=0.5 fall=1 failed!\n",
        "tpd = failed\n",
    ] {
        let r = eval_one(&s.quantities[0], "tpd", &out("tt_025C_1v80", log), None);
        assert!(!r.pass && r.measured.is_none(), "{log}: {r:?}");
        assert!(r.problem.as_deref().unwrap().contains("failed"), "{r:?}");
    }
}

#[test]
fn missing_and_non_numeric_measures_fail() {
    let s = spec("t:\n  src: [tpd]\n");
    let r = eval_one(
        &s.quantities[0],
        "tpd",
        &out("tt_025C_1v80", "other = 1\n"),
        None,
    );
    assert!(!r.pass && r.problem.unwrap().contains("not in the output"));
    let r = eval_one(
        &s.quantities[0],
        "tpd",
        &out("tt_025C_1v80", "tpd = nan\n"),
        None,
    );
    assert!(!r.pass, "{r:?}");
    // no limits at all: any number passes (unbounded)
    assert!(
        eval_one(
            &s.quantities[0],
            "tpd",
            &out("tt_025C_1v80", "tpd = -3e9\n"),
            None
        )
        .pass
    );
}

#[test]
fn bounds_inclusive_and_one_sided() {
    let s = spec("a:\n  src: [x]\n  min: 1\nb:\n  src: [x]\n  max: 1\n");
    let o = out("tt_025C_1v80", "x = 1\n");
    assert!(eval_one(&s.quantities[0], "x", &o, None).pass);
    assert!(eval_one(&s.quantities[1], "x", &o, None).pass);
    let o = out("tt_025C_1v80", "x = 1.5\n");
    assert!(eval_one(&s.quantities[0], "x", &o, None).pass);
    let r = eval_one(&s.quantities[1], "x", &o, None);
    assert!(!r.pass && r.problem.unwrap().contains("above max"));
}

#[test]
fn bad_spec_inputs_name_file_and_line() {
    let cases = [
        (
            "a:\n  src: [x]\n  min: 2\n  max: 1\n",
            "tran.yaml:3",
            "above max",
        ),
        (
            "a:\n  src: [x]\n  typ: fast\n",
            "tran.yaml:3",
            "not a number",
        ),
        (
            "a:\n  src: [x]\n  max: lots\n",
            "tran.yaml:3",
            "neither a number",
        ),
        ("a:\n  src: []\n", "tran.yaml:2", "empty"),
        ("a:\n  name: q\n", "tran.yaml:1", "no src"),
        ("a:\n  src: [x]\n  mni: 1\n", "tran.yaml:3", "unknown field"),
        (
            "a:\n  src: [x]\n  corner: hot\n",
            "tran.yaml:3",
            "unknown corner",
        ),
        ("cell: RH_INV_X1\n", "tran.yaml:1", "must be a mapping"),
        ("a: [\n", "tran.yaml:", "bad spec"),
    ];
    for (text, at, what) in cases {
        let e = spec_err(text).to_string();
        assert!(
            e.starts_with("ARQ-0013") && e.contains(at) && e.contains(what),
            "{text:?}: {e}"
        );
    }
}

#[test]
fn corner_restriction_and_missing_corner() {
    let s = spec("a_tt:\n  corner: tt\n  src: [x]\n  max: 1\na_ss:\n  corner: ss_100C_1v60\n  src: [x]\n  max: 2\nall:\n  src: [x]\n");
    assert_eq!(s.quantities[0].corner, Some("tt_025C_1v80"));
    assert_eq!(s.quantities[1].corner, Some("ss_100C_1v60"));
    let dir = std::env::temp_dir().join(format!("arleq-spec-unit-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(dir.join("tt")).unwrap();
    std::fs::write(dir.join("tt/ngspice.log"), "x = 0.5\n").unwrap();
    let cs = check_cell(&s, &dir, &[], None).unwrap();
    assert_eq!(cs.corners, vec!["tt_025C_1v80"]);
    assert_eq!(cs.results.len(), 2); // a_tt and all, not a_ss
    assert!(cs.results.iter().all(|r| r.pass));
    assert!(cs.failed(), "ss quantities without ss output must fail");
    assert!(cs.problems[0].contains("ss_100C_1v60") && cs.problems[0].contains("a_ss"));
    // --corner tt: ss is not required
    assert!(!check_cell(&s, &dir, &["tt_025C_1v80"], None)
        .unwrap()
        .failed());
    std::fs::create_dir_all(dir.join("ss")).unwrap();
    std::fs::write(
        dir.join("ss/results.yaml"),
        "corner: ss_100C_1v60\nmeasures:\n  x: 1.5\n",
    )
    .unwrap();
    let cs = check_cell(&s, &dir, &[], None).unwrap();
    assert!(!cs.failed(), "{cs:?}");
    let ss: Vec<_> = cs
        .results
        .iter()
        .filter(|r| r.corner == "ss_100C_1v60")
        .collect();
    assert_eq!(ss.len(), 2);
    assert!(ss[0].from.ends_with("ss/results.yaml:3"), "{}", ss[0].from);
    let _ = std::fs::remove_dir_all(&dir);
}

#[test]
fn log_and_results_must_agree() {
    let s = spec("a:\n  src: [x]\n");
    let mut y = HashMap::new();
    y.insert("x".to_string(), (MeasureValue::Num(2.0), 4));
    let o = CornerOutput::from_maps(
        "tt_025C_1v80",
        Some((PathBuf::from("l"), measure::parse_log("x = 1.0\n"))),
        Some((PathBuf::from("r"), y)),
    );
    let r = eval_one(&s.quantities[0], "x", &o, None);
    assert!(!r.pass && r.problem.unwrap().contains("r:4"));
}

#[test]
fn results_yaml_flat_and_nested() {
    let p = Path::new("r.yaml");
    let m = measure::parse_results(p, "tpd: 1.0e-10\nbad: failed\nnone:\n").unwrap();
    assert_eq!(m["tpd"], (MeasureValue::Num(1e-10), 1));
    assert!(matches!(m["bad"].0, MeasureValue::Failed(_)));
    assert!(matches!(m["none"].0, MeasureValue::Failed(_)));
    let m = measure::parse_results(p, "cell: X\ntpd: 3\nmeasures:\n  tpd: 1.0\n").unwrap();
    assert_eq!(m["tpd"], (MeasureValue::Num(1.0), 4));
    assert_eq!(
        measure::parse_results(p, "- 1\n").unwrap_err().id(),
        "ARQ-0014"
    );
}

#[test]
fn significant_digits() {
    assert_eq!(fmt_sig(95.312, 3), "95.3");
    assert_eq!(fmt_sig(0.0123456, 3), "0.0123");
    assert_eq!(fmt_sig(12345.0, 3), "12300");
}
