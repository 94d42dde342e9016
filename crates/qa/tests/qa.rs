//! The QA kit on our library (every check passes), on every damaged copy in
//! tests/cases/qa_*.toml (caught by its check, the clean cell not), on bad input (a clear
//! error, no report or summary), and a run on the kit's sky130_fd_sc_hd (where it lies;
//! a missing kit fails the test, naming what is missing).
//!
//! Our library is generated afresh (olrow-gen) into build/qa_test/ as GDS + LEF. Dev aid:
//! OLROW_QA_OURS_GDS / OLROW_QA_OURS_LEF point the tests at other files instead.

use olrow_geom::edit::{Case, Edit};
use olrow_qa::{Lib, Outputs, Paths, Report, Status, CHECKS};
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

fn root() -> PathBuf {
    olrow_tech::root()
}

fn work(name: &str) -> PathBuf {
    let d = root().join("build/qa_test").join(name);
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// Our library, generated once per test process.
fn ours() -> Paths {
    static P: OnceLock<Paths> = OnceLock::new();
    P.get_or_init(|| {
        let desc = root().join("tech/olrow_pfal.toml");
        if let (Ok(g), Ok(l)) = (std::env::var("OLROW_QA_OURS_GDS"), std::env::var("OLROW_QA_OURS_LEF")) {
            return Paths { gds: g.into(), lef: l.into(), desc };
        }
        let (t, r) = olrow_tech::ours().unwrap();
        let built = olrow_gen::build(&t, &r).unwrap_or_else(|e| panic!("olrow-gen cannot build our library: {e:#}"));
        let dir = root().join("build/qa_test/ours");
        std::fs::create_dir_all(&dir).unwrap();
        let gds = dir.join("olrow_pfal.gds");
        olrow_geom::gds::write(&built.lib, &gds).unwrap();
        let names: Vec<&str> = built.lib.cells.iter().map(|c| c.name.as_str()).collect();
        let lef = dir.join("olrow_pfal.lef");
        olrow_views::write_lef(&lef, &olrow_views::lef(&built.lib, &t, &names).unwrap()).unwrap();
        Paths { gds, lef, desc }
    })
    .clone()
}

fn show(r: &Report) -> String {
    let mut s = r.summary();
    for f in r.findings.iter().take(30) {
        s.push_str(&format!("\n  {:?} {} {:?}: {}", f.cells, f.rule, f.box_um, f.message));
    }
    s
}

#[test]
fn our_library_passes_every_check() {
    let lib = Lib::load(&ours()).unwrap();
    let w = work("ours_all");
    let reports = olrow_qa::run_checks(&CHECKS, &lib, None, &w).unwrap();
    let mut bad = vec![];
    for r in &reports {
        eprintln!("{}", r.summary());
        assert_eq!(r.cells.len(), lib.cells().len(), "{}: every cell is checked", r.check);
        if r.status != Status::Pass {
            bad.push(show(r));
        }
    }
    assert!(bad.is_empty(), "our library fails:\n{}", bad.join("\n"));
}

fn cases() -> Vec<(PathBuf, Case)> {
    let mut v: Vec<(PathBuf, Case)> = std::fs::read_dir(root().join("tests/cases"))
        .unwrap()
        .map(|e| e.unwrap().path())
        .filter(|p| p.file_name().unwrap().to_string_lossy().starts_with("qa_") && p.extension().is_some_and(|x| x == "toml"))
        .map(|p| {
            let c = Case::load(&p).unwrap();
            (p, c)
        })
        .collect();
    v.sort_by(|a, b| a.0.cmp(&b.0));
    v
}

#[test]
fn every_check_has_a_damaged_case() {
    let have: Vec<String> = cases().iter().map(|(_, c)| c.caught_by.clone()).collect();
    for c in CHECKS {
        assert!(have.contains(&format!("qa.{c}")), "no tests/cases/qa_*.toml with caught_by = \"qa.{c}\"");
    }
}

/// Each damaged copy: its check finds the damage in that cell; the clean cell passes it.
/// Every case is tried; the failures are listed together.
#[test]
fn damaged_cases_are_caught() {
    let paths = ours();
    let mut bad = vec![];
    for (path, case) in cases() {
        let check = case.caught_by.strip_prefix("qa.").unwrap_or_else(|| panic!("{}: caught_by must be qa.<check>", path.display()));
        assert!(CHECKS.contains(&check), "{}: unknown check {check}", path.display());
        let stem = path.file_stem().unwrap().to_string_lossy().into_owned();
        let cells = vec![case.cell.clone()];
        // Damaged.
        let lib = damaged(&paths, &case, &path);
        let r = olrow_qa::run_check(check, &lib, &cells, &work(&stem)).unwrap();
        eprintln!("{stem}: damaged: {}", show(&r));
        if r.status != Status::Fail {
            bad.push(format!("{}: {check} misses the damage ({})", path.display(), case.note));
        } else if case.rule.as_ref().is_some_and(|want| !r.findings.iter().any(|f| &f.rule == want)) {
            bad.push(format!("{}: no {} finding:\n{}", path.display(), case.rule.as_deref().unwrap_or_default(), show(&r)));
        } else if !r.findings.iter().all(|f| f.cells.contains(&case.cell)) {
            bad.push(format!("{}: findings name other cells:\n{}", path.display(), show(&r)));
        }
        // Clean.
        let clean = Lib::load(&paths).unwrap();
        let r = olrow_qa::run_check(check, &clean, &cells, &work(&format!("{stem}_clean"))).unwrap();
        eprintln!("{stem}: clean:   {}", r.summary());
        if r.status != Status::Pass {
            bad.push(format!("{}: the clean cell fails {check}:\n{}", path.display(), show(&r)));
        }
    }
    assert!(bad.is_empty(), "{}", bad.join("\n"));
}

/// The library with the case's damage applied (to the LEF too when the case says so).
fn damaged(paths: &Paths, case: &Case, path: &Path) -> Lib {
    let mut lib = Lib::load(paths).unwrap();
    let mut cell = lib.cell(&case.cell).clone();
    case.apply(&mut cell).unwrap_or_else(|e| panic!("{}: {e:#}", path.display()));
    lib.replace(cell).unwrap();
    if case.lef_too {
        for e in &case.edits {
            if let Edit::MovePin { text, dx, dy } = e {
                lib.move_lef_pin(&case.cell, text, *dx, *dy).unwrap();
            }
        }
    }
    lib
}

fn outs(dir: &Path) -> Outputs {
    Outputs { dir: dir.to_path_buf(), md: Some(dir.join("summary.md")), summary: Some(dir.join("summary.json")) }
}

fn expect_error(p: &Paths, needle: &Path, what: &str) -> String {
    let out = work(&format!("bad_{what}"));
    let err = match olrow_qa::run_and_write(p, &["grid", "lefgds"], None, &outs(&out)) {
        Ok(_) => panic!("{what}: accepted"),
        Err(e) => format!("{e:#}"),
    };
    eprintln!("{what}: {err}");
    assert!(err.contains(&needle.display().to_string()), "{what}: the error does not name {}: {err}", needle.display());
    let left: Vec<_> = walk(&out);
    assert!(left.is_empty(), "{what}: files left behind: {left:?}");
    err
}

fn walk(d: &Path) -> Vec<PathBuf> {
    let mut v = vec![];
    if let Ok(rd) = std::fs::read_dir(d) {
        for e in rd {
            let p = e.unwrap().path();
            if p.is_dir() {
                v.extend(walk(&p));
            } else {
                v.push(p);
            }
        }
    }
    v
}

#[test]
fn bad_inputs_give_clear_errors_and_no_report() {
    let good = ours();
    let dir = work("bad_inputs");
    // Missing GDS.
    let missing = dir.join("nowhere.gds");
    expect_error(&Paths { gds: missing.clone(), ..good.clone() }, &missing, "missing_gds");
    // Truncated GDS.
    let bytes = std::fs::read(&good.gds).unwrap();
    let cut = dir.join("truncated.gds");
    std::fs::write(&cut, &bytes[..bytes.len() / 2]).unwrap();
    expect_error(&Paths { gds: cut.clone(), ..good.clone() }, &cut, "truncated_gds");
    // A LEF that does not parse.
    let lef_text = std::fs::read_to_string(&good.lef).unwrap();
    let broken = dir.join("broken.lef");
    std::fs::write(&broken, lef_text.replacen("SIZE", "SIZE BY BY", 1)).unwrap();
    expect_error(&Paths { lef: broken.clone(), ..good.clone() }, &broken, "unparsable_lef");
    // A LEF cell that the GDS does not hold.
    let a = lef_text.find("MACRO ").unwrap();
    let name = lef_text[a + 6..].split_whitespace().next().unwrap().to_string();
    let extra = dir.join("extra_cell.lef");
    std::fs::write(&extra, lef_text.replace(&format!("MACRO {name}\n"), "MACRO olrow_pfal__nonesuch_1\n").replace(&format!("END {name}\n"), "END olrow_pfal__nonesuch_1\n")).unwrap();
    expect_error(&Paths { lef: extra.clone(), ..good.clone() }, &extra, "lef_cell_not_in_gds");
    let lib_err = Lib::load(&Paths { lef: extra, ..good.clone() }).err().unwrap();
    assert!(format!("{lib_err:#}").contains("olrow_pfal__nonesuch_1"), "{lib_err:#}");
    // A LEF with VPC pins and a template without a VPC rail: an error naming both.
    let no_vpc = root().join("tests/cases/tpl_olrow_pfal_no_vpc.toml");
    let err = expect_error(&Paths { desc: no_vpc.clone(), ..good.clone() }, &no_vpc, "template_without_vpc");
    assert!(err.contains(&good.lef.display().to_string()), "the error does not name the LEF: {err}");
    // A good run writes its reports and summaries; a failed run afterwards (missing GDS,
    // then a template that no longer parses) removes them.
    let out = work("bad_after_good");
    let tpl = out.join("template.toml");
    std::fs::copy(root().join("tech/olrow_pfal.toml"), &tpl).unwrap();
    let at = Paths { desc: tpl.clone(), ..good.clone() };
    let checks = ["grid", "pins"];
    for (what, bad) in [("missing GDS", Paths { gds: missing, ..at.clone() }), ("unparsable template", at.clone())] {
        let done = olrow_qa::run_and_write(&at, &checks, None, &outs(&out)).unwrap();
        assert!(done.iter().all(|d| d.1.is_file()) && out.join("summary.md").is_file() && out.join("summary.json").is_file());
        if what == "unparsable template" {
            std::fs::copy(root().join("tests/cases/tpl_olrow_pfal_unparsable.txt"), &tpl).unwrap();
        }
        let err = olrow_qa::run_and_write(&bad, &checks, None, &outs(&out)).err().unwrap_or_else(|| panic!("{what}: accepted"));
        eprintln!("{what}: {err:#}");
        let left: Vec<_> = walk(&out).into_iter().filter(|p| p != &tpl).collect();
        assert!(left.is_empty(), "{what}: a failed run left the previous outputs: {left:?}");
        std::fs::copy(root().join("tech/olrow_pfal.toml"), &tpl).unwrap();
    }
}

/// The report's schema: fields every consumer relies on.
#[test]
fn report_schema() {
    let mut lib2 = Lib::load(&ours()).unwrap();
    let (_, case) = cases().into_iter().find(|(_, c)| c.caught_by == "qa.grid").unwrap();
    let mut cell = lib2.cell(&case.cell).clone();
    case.apply(&mut cell).unwrap();
    lib2.replace(cell).unwrap();
    let r = olrow_qa::grid::run(&lib2, &[case.cell.clone()]).unwrap();
    let v: serde_json::Value = serde_json::from_str(&serde_json::to_string(&r).unwrap()).unwrap();
    for k in ["schema", "check", "library", "status", "inputs", "cells", "counts", "findings", "notes", "elapsed_s"] {
        assert!(v.get(k).is_some(), "report lacks {k}");
    }
    assert_eq!(v["schema"], "olrow-qa/1");
    assert_eq!(v["status"], "fail");
    let f = &v["findings"][0];
    for k in ["check", "library", "cells", "rule", "severity", "layer", "box_um", "message"] {
        assert!(f.get(k).is_some(), "finding lacks {k}");
    }
}

/// The kit's sky130_fd_sc_hd, read where it lies: every check but abut (slow; see the
/// README's benchmark) runs and reports; VPC is not applicable. A missing kit fails.
#[test]
fn kit_library_runs() {
    let p = Paths::hd().unwrap_or_else(|e| panic!("tech/sky130_fd_sc_hd.toml: {e:#}"));
    for (what, f) in [("GDS", &p.gds), ("LEF", &p.lef)] {
        assert!(f.is_file(), "the kit's sky130_fd_sc_hd {what} is missing: {} (set PDK_ROOT)", f.display());
    }
    let lib = Lib::load(&p).unwrap();
    assert_eq!(lib.cells().len(), 437);
    let checks = ["yield", "drc", "grid", "well", "lefgds", "pins", "vpc", "access"];
    let reports = olrow_qa::run_checks(&checks, &lib, None, &work("hd")).unwrap();
    for r in &reports {
        eprintln!("{}", r.summary());
    }
    let get = |c: &str| reports.iter().find(|r| r.check == c).unwrap();
    assert_eq!(get("vpc").status, Status::NotApplicable);
    // drc: all 437 cells alone; the VGND-only taps break met1.6 (area) in both tools.
    assert_eq!(get("drc").cells.len(), 437);
    for tap in ["sky130_fd_sc_hd__tapvgnd_1", "sky130_fd_sc_hd__tapvgnd2_1"] {
        for rule in ["drc.magic.met1.6", "drc.klayout.m1.6"] {
            assert!(get("drc").findings.iter().any(|f| f.cells == [tap] && f.rule == rule), "{tap}: no {rule}");
        }
    }
    // inv_1: A (x 0.32..0.65 um) holds no via on the placement-independent tracks (li1 x
    // at 0.23 + k 0.46; the 0.34 um met1 x tracks move with placement and are not used).
    let acc = &get("access").details["access_points"]["sky130_fd_sc_hd__inv_1"];
    assert_eq!(acc["A"]["distinct"], 0);
    // pins: labels outside their pins are reported with cell, net, layer and point.
    let lab: Vec<_> = get("pins").findings.iter().filter(|f| f.rule == "pins.label_outside").collect();
    assert!(!lab.is_empty() && lab.iter().all(|f| f.values.contains_key("net") && f.values.contains_key("point_um") && f.layer.is_some()));
    // The double-height isolation cells are not on the 2.72 um row.
    assert!(get("grid").findings.iter().any(|f| f.rule == "grid.height"));
}
