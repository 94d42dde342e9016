//! The geometry core's GDS round trip, and Magic loading both our GDS and our .mag.

use olrow_geom::{gds, mag};
use std::path::PathBuf;

fn work(name: &str) -> PathBuf {
    let d = olrow_tech::root().join("build/test").join(name);
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

#[test]
fn gds_round_trip_is_exact() {
    let (t, r) = olrow_tech::ours().unwrap();
    let w = work("roundtrip");
    let mut lib = olrow_gen::build(&t, &r).unwrap().lib;
    let tb = olrow_gen::arrays::between_taps(&t, &lib, "olrow_pfal__inv_1").unwrap();
    lib.add(tb);
    let path = w.join("lib.gds");
    gds::write(&lib, &path).unwrap();
    let back = gds::read(&path).unwrap();
    assert_eq!(back.cells.len(), lib.cells.len());
    for c in &lib.cells {
        let b = back.cell(&c.name).unwrap_or_else(|| panic!("{} missing after read", c.name));
        assert_eq!(b.shapes, c.shapes, "{}", c.name);
        assert_eq!(b.labels, c.labels, "{}", c.name);
        assert_eq!(b.instances.iter().map(|i| (&i.cell, i.at, i.orient)).collect::<Vec<_>>(),
                   c.instances.iter().map(|i| (&i.cell, i.at, i.orient)).collect::<Vec<_>>(), "{}", c.name);
        assert_eq!(b.boundary, c.boundary, "{}", c.name);
    }
}

#[test]
fn truncated_gds_is_refused() {
    let (t, r) = olrow_tech::ours().unwrap();
    let w = work("truncated");
    let lib = olrow_gen::build(&t, &r).unwrap().lib;
    let path = w.join("lib.gds");
    gds::write(&lib, &path).unwrap();
    let bytes = std::fs::read(&path).unwrap();
    std::fs::write(&path, &bytes[..bytes.len() / 2]).unwrap();
    let e = gds::read(&path).unwrap_err().to_string();
    assert!(e.contains("lib.gds"), "error names the file: {e}");
}

/// Magic reads the cell from our GDS and from our .mag alike: the same DRC result on the
/// lone inverter (only the tap faults a lone cell must show) and none between taps.
#[test]
fn magic_loads_gds_and_mag_alike() {
    let (t, r) = olrow_tech::ours().unwrap();
    let w = work("magic_load");
    let mut lib = olrow_gen::build(&t, &r).unwrap().lib;
    let tb = olrow_gen::arrays::between_taps(&t, &lib, "olrow_pfal__inv_1").unwrap();
    let name = tb.name.clone();
    lib.add(tb);
    let path = w.join("lib.gds");
    gds::write(&lib, &path).unwrap();
    mag::write(&lib, &w.join("mag")).unwrap();
    for top in ["olrow_pfal__inv_1", name.as_str()] {
        let a = olrow_flow::magic_drc(&path, top, &w.join("gds_drc")).unwrap();
        let b = olrow_flow::magic_drc_mag(&w.join("mag"), top, &w.join("mag_drc")).unwrap();
        let rules = |d: &olrow_flow::DrcResult| {
            let mut v: Vec<String> = d.errors.iter().map(|e| e.rule.clone()).collect();
            v.sort();
            v
        };
        assert_eq!(rules(&a), rules(&b), "{top}: GDS and .mag give different DRC results");
        if top == name {
            assert!(a.is_clean(), "{top}: {:?}", a.errors);
        } else {
            assert!(rules(&a).iter().any(|r| r.contains("nwell.4")), "lone cell must show its tap fault: {:?}", a.errors);
        }
    }
}
