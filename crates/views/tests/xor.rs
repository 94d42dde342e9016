//! KLayout XOR of diff, poly and met1 (`flow/klayout/xor.rb`, one batch run over all pairs):
//! no cell of ours is equal to any sky130_fd_sc_hd cell. Damaged copy: the same run also gets a
//! kit cell planted (in memory, shifted) among ours, and must report it equal to its source.

use std::path::PathBuf;
use std::process::Command;

const KIT: &str = "sky130_fd_sc_hd";
const PLANT: &str = "sky130_fd_sc_hd__and2_1";

#[test]
fn no_cell_of_ours_equals_a_kit_cell_and_a_planted_kit_cell_is_caught() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap();
    let dir = root.join("build/test/xor");
    std::fs::create_dir_all(&dir).unwrap();
    let (t, r) = olrow_tech::ours().unwrap();
    let lib = olrow_gen::build(&t, &r).unwrap().lib;
    let ours = dir.join("ours.gds");
    olrow_geom::gds::write(&lib, &ours).unwrap();
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let kit = PathBuf::from(pdk).join(format!("sky130A/libs.ref/{KIT}/gds/{KIT}.gds"));
    assert!(kit.exists(), "kit GDS {} missing", kit.display());
    let report = dir.join("xor.txt");
    let _ = std::fs::remove_file(&report);
    let out = Command::new("klayout")
        .arg("-b").arg("-r").arg(root.join("flow/klayout/xor.rb"))
        .arg("-rd").arg(format!("ours={}", ours.display()))
        .arg("-rd").arg(format!("kit={}", kit.display()))
        .arg("-rd").arg(format!("output={}", report.display()))
        .arg("-rd").arg(format!("plant={PLANT}"))
        .output().expect("running klayout");
    assert!(out.status.success(), "klayout failed: {}", String::from_utf8_lossy(&out.stderr));
    let text = std::fs::read_to_string(&report).unwrap();
    let field = |k: &str| -> usize {
        text.lines().find_map(|l| l.strip_prefix(&format!("{k} "))).and_then(|v| v.trim().parse().ok()).unwrap_or_else(|| panic!("no {k} in {text}"))
    };
    // Every cell of ours and every kit cell took part (ours: all generated cells + the planted one).
    assert_eq!(field("ours_cells"), lib.cells.len() + 1, "{text}");
    assert!(field("kit_cells") > 400, "{text}");
    assert_eq!(field("pairs"), field("ours_cells") * field("kit_cells"), "{text}");
    let equal: Vec<(&str, &str)> = text.lines().filter_map(|l| l.strip_prefix("equal ")).map(|l| l.split_once(' ').unwrap()).collect();
    // Damaged copy caught.
    assert!(equal.contains(&("OLROW_PLANTED", PLANT)), "planted {PLANT} not found equal to itself:\n{text}");
    // Ours: none equal.
    let ours_equal: Vec<_> = equal.iter().filter(|(a, _)| *a != "OLROW_PLANTED").collect();
    assert!(ours_equal.is_empty(), "cells of ours equal to kit cells: {ours_equal:?}");
    eprintln!("{text}");
}
