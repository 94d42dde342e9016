//! The Liberty sanity check on every committed Liberty (must pass), on the kit's own Liberty
//! (the control), and on each damaged copy tests/cases/libcheck_*.toml (must be caught by its
//! rule, and by nothing else).

use olrow_libcheck::{check, damage, lef_areas, read, summary, Lib};
use std::path::PathBuf;

/// The load at which each higher drive must beat its x1 (the largest of our grid, 15 fF).
const DRIVE_LOAD_PF: f64 = 0.015;

fn ours() -> (Vec<Lib>, PathBuf) {
    let root = olrow_tech::root();
    let mut libs: Vec<PathBuf> = std::fs::read_dir(root.join("lib")).unwrap().map(|e| e.unwrap().path()).filter(|p| p.extension().is_some_and(|x| x == "lib")).collect();
    libs.sort();
    assert_eq!(libs.len(), 3, "tt, ss and ff Liberty files expected: {libs:?}");
    (libs.iter().map(|p| read(p).unwrap()).collect(), root.join("lef/olrow_pfal.lef"))
}

#[test]
fn committed_liberty_passes() {
    let (libs, lef) = ours();
    let areas = lef_areas(&[lef]).unwrap();
    let r = check(&libs, &areas, Some("VPC"), Some(DRIVE_LOAD_PF)).unwrap();
    println!("{}", summary(&r));
    assert!(r.findings.is_empty(), "{}", summary(&r));
    // Every x2/x4 drive against its x1 in each corner (pbuf_2/4, pand2_2, por2_2, pxor2_2,
    // inv_2/4, buf_2/4: 9 pairs).
    assert_eq!(r.counts.drive_pairs, 3 * 9, "{:?}", r.counts);
    // Every cell of the library LEF in each of the three corners.
    assert!(r.counts.power_clocked_arcs > 0 && r.counts.tables > 0 && r.counts.cells == 3 * areas.len(), "{:?} for {} LEF cells", r.counts, areas.len());
}

#[test]
fn damaged_copies_are_caught() {
    let root = olrow_tech::root();
    let mut cases: Vec<PathBuf> = std::fs::read_dir(root.join("tests/cases")).unwrap().map(|e| e.unwrap().path()).filter(|p| p.file_name().unwrap().to_string_lossy().starts_with("libcheck_")).collect();
    cases.sort();
    assert!(cases.len() >= 4, "{cases:?}");
    let (_, lef) = ours();
    let areas = lef_areas(&[lef.clone()]).unwrap();
    let site = olrow_views::read_lef(&lef).unwrap().sites[0].clone();
    let site_area = site.size.0 as f64 * site.size.1 as f64 / 1e6;
    for p in cases {
        let c = damage::load(&p).unwrap();
        let (mut libs, _) = ours();
        damage::apply(&c, &mut libs, site_area).unwrap();
        let r = check(&libs, &areas, Some("VPC"), Some(DRIVE_LOAD_PF)).unwrap();
        let rule = damage::rule(&c).unwrap();
        println!("{}: {}", p.display(), summary(&r));
        assert!(r.findings.iter().any(|f| f.rule == rule && f.cell == c.cell), "{} not caught by {rule}:\n{}", p.display(), summary(&r));
        assert!(r.findings.iter().all(|f| f.cell == c.cell), "{}: findings on other cells:\n{}", p.display(), summary(&r));
    }
}

/// The control: the kit's sky130_fd_sc_hd at tt, ss and ff against the kit's LEF. Its one
/// finding is a defect of the kit's Liberty, not of the check: sky130_fd_sc_hd__dfsbp_2 has
/// area 30.0152 (11.035 x 2.72) in every corner while its LEF (and GDS) are 11.04 um wide. The
/// test accepts an area finding only where the Liberty area is not a whole number of the
/// kit's sites (0.46 x 2.72 um) and the LEF area is: a row cell's area must be whole sites,
/// so that tells, independently of the check, which of the two files is wrong.
#[test]
fn kit_liberty_control() {
    let k = olrow_flow::pdk_dir().join("libs.ref/sky130_fd_sc_hd");
    let libs: Vec<Lib> = ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"].iter().map(|c| read(&k.join(format!("lib/sky130_fd_sc_hd__{c}.lib"))).unwrap()).collect();
    let areas = lef_areas(&[k.join("lef/sky130_fd_sc_hd.lef")]).unwrap();
    let r = check(&libs, &areas, None, None).unwrap();
    println!("{}", summary(&r));
    assert!(r.counts.cells > 3 * 400 && r.counts.tables > 1000 && r.counts.input_pins > 1000, "{:?}", r.counts);
    let site = 0.46 * 2.72;
    let whole = |a: f64| ((a / site) - (a / site).round()).abs() < 1e-6;
    for f in &r.findings {
        assert_eq!(f.rule, "area", "{}", summary(&r));
        let lib_area: f64 = f.message.split_whitespace().nth(1).unwrap().parse().unwrap();
        assert!(!whole(lib_area) && whole(areas[&f.cell]), "area finding not explained by a kit Liberty defect: {} {}", f.cell, f.message);
    }
}
