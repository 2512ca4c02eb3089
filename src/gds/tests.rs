use super::*;
use crate::error::ArqError;
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef};

fn rect(layer: i16, dt: i16, x0: i32, y0: i32, x1: i32, y1: i32) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype: dt,
        xy: vec![
            GdsPoint::new(x0, y0),
            GdsPoint::new(x1, y0),
            GdsPoint::new(x1, y1),
            GdsPoint::new(x0, y1),
            GdsPoint::new(x0, y0),
        ],
        ..Default::default()
    })
}

pub(crate) fn two_cell_lib() -> GdsLibrary {
    let mut lib = GdsLibrary::new("T");
    let mut a = GdsStruct::new("A");
    a.elems.push(rect(68, 20, 0, 0, 100, 50));
    a.elems.push(rect(235, 4, 0, 0, 480, 3330));
    let mut top = GdsStruct::new("TOP");
    top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
        name: "A".into(),
        xy: GdsPoint::new(1000, 0),
        strans: Some(GdsStrans {
            reflected: true,
            angle: Some(90.0),
            ..Default::default()
        }),
        ..Default::default()
    }));
    lib.structs.push(a);
    lib.structs.push(top);
    lib
}

#[test]
fn flattens_references_with_reflection_and_rotation() {
    let lib = two_cell_lib();
    let ls = layouts_from_library(&lib, std::path::Path::new("t.gds")).unwrap();
    assert_eq!(
        ls["A"].boundary,
        Some(crate::geom::Rect::new(0, 0, 480, 3330))
    );
    // reflect (x, y) -> (x, -y), then rotate 90: (x, -y) -> (y, x): box 0..100 x 0..50 -> 0..50 x 0..100
    assert_eq!(
        ls["TOP"].layer("met1"),
        &[crate::geom::Rect::new(1000, 0, 1050, 100)]
    );
}

#[test]
fn truncated_file_is_an_error_not_a_panic() {
    let dir = std::env::temp_dir().join(format!("arleq-gds-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let p = dir.join("t.gds");
    two_cell_lib().save(&p).unwrap();
    let full = std::fs::read(&p).unwrap();
    assert!(read_library(&p).is_ok());
    std::fs::write(&p, &full[..full.len() / 2]).unwrap();
    match read_library(&p) {
        Err(ArqError::Gds { path, .. }) => assert_eq!(path, p),
        other => panic!("{other:?}"),
    }
}
