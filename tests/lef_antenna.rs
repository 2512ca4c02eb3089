//! `lef-antenna` by hand: RH_INV_X1's antenna figures written out as the
//! arithmetic of its own .mag rectangles, compared with the committed LEF
//! (Magic's `lef write`) and with the check's own .mag computation.

use arleq::checks::lef_antenna::{self, TOLERANCE};
use arleq::geom::Rect;
use arleq::library::Cell;
use arleq::report::Status;
use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).to_path_buf()
}

#[test]
fn inv_x1_figures_by_hand_equal_the_lef_and_the_check() {
    let mag_path = root().join("design/ARLEQ_RH_SKY130A/RH_INV_X1.mag");
    let f = arleq::mag::read_file(&mag_path).unwrap();
    // magscale 1 2: one internal unit is 5 nm.
    assert_eq!(f.unit_nm, 5);
    let u = 0.005; // um per unit
    let has = |ty: &str, r: [i64; 4]| {
        assert!(
            f.rects
                .iter()
                .any(|m| m.ty == ty && m.rect == Rect::new(r[0], r[1], r[2], r[3])),
            "RH_INV_X1.mag no longer paints {ty} {r:?}: redo this arithmetic"
        )
    };
    // The two transistors, and nothing else that is a channel.
    has("nmos", [162, 56, 192, 204]);
    has("pmoshvt", [162, 386, 192, 610]);
    let fets = f
        .rects
        .iter()
        .filter(|m| m.ty == "nmos" || m.ty == "pmoshvt")
        .count();
    assert_eq!(fets, 2);
    // Their diffusion, each cut by the gate into source (x 109..162, VGND/VPWR)
    // and drain (x 192..245, Y).
    has("ndiff", [109, 56, 245, 204]);
    has("pdiff", [109, 386, 245, 610]);
    // Y's li1 reaches both drain contacts, A's li1 the poly contact.
    has("ndiffc", [203, 68, 237, 192]);
    has("pdiffc", [203, 398, 237, 598]);
    has("polycont", [127, 258, 161, 292]);

    let l = (192 - 162) as f64 * u; // gate length 0.15 um
    let wn = (204 - 56) as f64 * u; // nfet width 0.74 um
    let wp = (610 - 386) as f64 * u; // pfet width 1.12 um
    let drain = (245 - 192) as f64 * u; // drain length 0.265 um
    let gate_a = (wn + wp) * l; // (0.74 + 1.12) x 0.15
    let diff_y = drain * (wn + wp); // 0.265 x (0.74 + 1.12)
    assert!((gate_a - 0.279).abs() < 1e-12, "{gate_a}");
    assert!((diff_y - 0.4929).abs() < 1e-12, "{diff_y}");

    // Magic's LEF: the same figures at its 6 decimals.
    let lef = arleq::lef::read(&root().join("lef/ARLEQ_RH_SKY130A.lef")).unwrap();
    let m = lef.get("RH_INV_X1").expect("RH_INV_X1 macro");
    let stated = |pin: &str, key: &str| {
        let v = m.pin(pin).unwrap().antenna_plain(key);
        assert_eq!(v.len(), 1, "pin {pin}: one {key} expected");
        v[0].value
    };
    assert!((stated("A", "ANTENNAGATEAREA") - gate_a).abs() < 5e-7);
    assert!((stated("Y", "ANTENNADIFFAREA") - diff_y).abs() < 5e-7);
    assert!(m
        .pin("A")
        .unwrap()
        .antenna_plain("ANTENNADIFFAREA")
        .is_empty());
    assert!(m
        .pin("Y")
        .unwrap()
        .antenna_plain("ANTENNAGATEAREA")
        .is_empty());

    // The check's .mag computation, in nm^2: exact.
    let got = lef_antenna::measure(&f, &mag_path).unwrap();
    let nm2 = |um2: f64| (um2 * 1e6).round() as i128;
    assert_eq!(got.pins["A"].gate_nm2, nm2(gate_a));
    assert_eq!(got.pins["A"].diff_nm2, 0);
    assert_eq!(got.pins["Y"].gate_nm2, 0);
    assert_eq!(got.pins["Y"].diff_nm2, nm2(diff_y));
    // The whole ndiff + pdiff (sources too) would be another figure: the gate cuts it.
    let whole = (245 - 109) as f64 * u * (wn + wp);
    assert_ne!(got.pins["Y"].diff_nm2, nm2(whole));

    // And the check passes the cell against its macro.
    let cell = Cell {
        name: "RH_INV_X1".into(),
        mag_layout: arleq::mag::to_layout(&f, "RH_INV_X1", &mag_path).unwrap(),
        mag_path,
        mag: f,
        views: Default::default(),
    };
    let r = lef_antenna::check_macro(&cell, m, "lef/ARLEQ_RH_SKY130A.lef");
    assert_eq!(r.status, Status::Pass, "{:?}", r.findings);
    assert_eq!(r.results.len(), 2);
    assert!(
        TOLERANCE.allowed(gate_a) < 0.00075,
        "one 5 nm width step must fail"
    );
}

#[test]
fn composite_is_flattened_through_its_uses_or_not_verified() {
    let lib = root().join("design/ARLEQ_RH_SKY130A");
    let read = |c: &str| {
        let p = lib.join(format!("{c}.mag"));
        let f = arleq::mag::read_file(&p).unwrap();
        (lef_antenna::measure(&f, &p).unwrap(), f, p)
    };
    let (dff, f, p) = read("RH_DICE_DFF_X1");
    assert!(!f.uses.is_empty(), "RH_DICE_DFF_X1 is a composite");
    // CLK drives the N latch's GATE_N and the P latch's GATE (both instances unrotated).
    let (n, ..) = read("RH_DICE_DLATCH_N_X1");
    let (pl, ..) = read("RH_DICE_DLATCH_P_X1");
    assert_eq!(
        dff.pins["CLK"].gate_nm2,
        n.pins["GATE_N"].gate_nm2 + pl.pins["GATE"].gate_nm2
    );
    assert_eq!(dff.pins["D"].gate_nm2, n.pins["D"].gate_nm2);
    assert_eq!(dff.pins["Q"].diff_nm2, pl.pins["Q"].diff_nm2);

    // Moved away from its subcells: a finding, never a silent pass.
    let dir = std::env::temp_dir().join(format!("arleq-antenna-dff-{}", std::process::id()));
    let lone = dir.join("ALONE");
    std::fs::create_dir_all(&lone).unwrap();
    let q = lone.join("RH_DICE_DFF_X1.mag");
    std::fs::copy(&p, &q).unwrap();
    let lef = arleq::lef::read(&root().join("lef/ARLEQ_RH_SKY130A.lef")).unwrap();
    let cell = Cell {
        name: "RH_DICE_DFF_X1".into(),
        mag_layout: Default::default(),
        mag_path: q,
        mag: f,
        views: Default::default(),
    };
    let r = lef_antenna::check_macro(&cell, lef.get("RH_DICE_DFF_X1").unwrap(), "x.lef");
    let _ = std::fs::remove_dir_all(&dir);
    assert_eq!(r.status, Status::Fail);
    assert!(
        r.findings[0].message.starts_with("not verified")
            && r.findings[0].message.contains("RH_DICE_DFF_X1.mag:"),
        "{}",
        r.findings[0].message
    );
}
