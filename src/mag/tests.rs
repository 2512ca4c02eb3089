use super::*;
use crate::error::ArqError;
use std::path::Path;

const INV: &str = "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< nwell >>\nrect 0 289 192 666\n<< ndiffc >>\nrect 35 68 69 192\n<< metal1 >>\nrect 0 -48 192 48\nrect 0 -48 100 48\n<< labels >>\nflabel metal1 s 0 -48 192 48 0 FreeSans 200 0 0 0 VGND\nport 2 nsew ground bidirectional abutment\nrlabel locali s 1 2 3 4 1 A B\n<< properties >>\nstring FIXED_BBOX 0 0 192 666\nstring MASKHINTS_NSDM 0 0 192 318 0 400 10 410\n<< end >>\n";

#[test]
fn reads_sections_labels_and_properties() {
    let f = parse(INV, Path::new("t.mag")).unwrap();
    assert_eq!(f.unit_nm, 5);
    assert_eq!(f.rects.len(), 4);
    assert_eq!(f.labels[0].text, "VGND");
    assert_eq!(f.labels[0].port.as_ref().unwrap().use_, "ground");
    assert_eq!(f.labels[1].text, "A B");
    assert_eq!(f.property("FIXED_BBOX").unwrap().value, "0 0 192 666");
}

#[test]
fn layout_in_nm_with_contacts_implants_and_boundary() {
    let f = parse(INV, Path::new("t.mag")).unwrap();
    let l = to_layout(&f, "t", Path::new("t.mag")).unwrap();
    assert_eq!(l.boundary, Some(Rect::new(0, 0, 960, 3330)));
    assert_eq!(l.layer("licon1"), &[Rect::new(175, 340, 345, 960)]);
    assert_eq!(l.layer("li1").len(), 1);
    // Overlapping met1 rects are one region.
    assert_eq!(
        crate::geom::merge(l.layer("met1")),
        vec![Rect::new(0, -240, 960, 240)]
    );
    // two MASKHINTS rectangles + the bloated ndiffc
    assert_eq!(l.layer("nsdm").len(), 3);
    assert!(l.layer("nsdm").contains(&Rect::new(0, 2000, 50, 2050)));
}

#[test]
fn errors_name_file_and_line() {
    let bad = INV.replace("rect 35 68 69 192", "rect 35 68 69");
    match parse(&bad, Path::new("x.mag")) {
        Err(ArqError::MagSyntax { line, .. }) => assert_eq!(line, 8),
        e => panic!("{e:?}"),
    }
    let unk = INV.replace("<< ndiffc >>", "<< unobtainium >>");
    let e = parse(&unk, Path::new("x.mag")).unwrap_err();
    assert!(
        matches!(e, ArqError::MagUnknownLayer { line: 7, .. }),
        "{e:?}"
    );
    assert!(e.to_string().contains("x.mag:7"));
    assert!(matches!(
        parse("", Path::new("x.mag")),
        Err(ArqError::MagHeader { .. })
    ));
    assert!(matches!(
        parse("magic\nmagscale 1 3\n", Path::new("x.mag")),
        Err(ArqError::MagSyntax { line: 2, .. })
    ));
}

#[test]
fn use_lines_keep_their_path_and_transform() {
    let t = "magic\nuse RH_INV_X1 RH_INV_X1_0 ../ARLEQ_RH_SKY130A\ntimestamp 0\ntransform -1 0 192 0 1 0\nbox 0 0 192 666\nuse B\n<< end >>\n";
    let f = parse(t, Path::new("x.mag")).unwrap();
    assert_eq!(f.uses[0].path.as_deref(), Some("../ARLEQ_RH_SKY130A"));
    assert_eq!(f.uses[0].transform.a, -1);
    assert_eq!(f.uses[1].path, None);
    assert_eq!(f.uses[1].line, 6);
}
