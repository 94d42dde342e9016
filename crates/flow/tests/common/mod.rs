//! Helpers shared by the tool-flow tests: GDS elements written with gds21, one folder per test.
#![allow(dead_code)]

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem};
use std::fs;
use std::path::{Path, PathBuf};

pub fn work(name: &str) -> PathBuf {
    let d = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("olrow-flow")
        .join(name);
    let _ = fs::remove_dir_all(&d);
    fs::create_dir_all(&d).unwrap();
    d
}

/// Rectangle in nm on layer/datatype.
pub fn rect(layer: i16, datatype: i16, x1: i32, y1: i32, x2: i32, y2: i32) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: GdsPoint::vec(&[(x1, y1), (x1, y2), (x2, y2), (x2, y1), (x1, y1)]),
        ..Default::default()
    })
}

pub fn text(layer: i16, texttype: i16, s: &str, x: i32, y: i32) -> GdsElement {
    GdsElement::GdsTextElem(GdsTextElem {
        string: s.into(),
        layer,
        texttype,
        xy: GdsPoint::new(x, y),
        ..Default::default()
    })
}

pub fn sref(name: &str, x: i32, y: i32) -> GdsElement {
    GdsElement::GdsStructRef(GdsStructRef {
        name: name.into(),
        xy: GdsPoint::new(x, y),
        ..Default::default()
    })
}

pub fn cell(name: &str, elems: Vec<GdsElement>) -> GdsStruct {
    let mut s = GdsStruct::new(name);
    s.elems = elems;
    s
}

pub fn save(path: &Path, structs: Vec<GdsStruct>) {
    let mut lib = GdsLibrary::new("olrow_test");
    lib.structs = structs;
    lib.save(path).unwrap();
}

