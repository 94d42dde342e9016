//! The library signs off, and every damaged copy of tests/cases/ is caught by its check.

fn build_dir(name: &str) -> std::path::PathBuf {
    olrow_tech::root().join("build/test").join(name)
}

#[test]
fn library_signs_off() {
    let out = olrow_signoff::run(&build_dir("signoff")).unwrap();
    print!("{}", olrow_signoff::summary(&out));
    let failed: Vec<_> = out.iter().filter(|o| !o.pass).collect();
    assert!(failed.is_empty(), "failing checks: {failed:#?}");
    for check in ["drc_magic", "drc_klayout", "lvs", "sim"] {
        assert!(out.iter().any(|o| o.check == check), "no {check} check ran");
    }
}

#[test]
fn damaged_copies_are_caught() {
    let out = olrow_signoff::damaged(&build_dir("damaged")).unwrap();
    print!("{}", olrow_signoff::summary(&out));
    assert!(out.len() >= 2, "expected the DRC and LVS damaged cases, found {}", out.len());
    let missed: Vec<_> = out.iter().filter(|o| !o.pass).collect();
    assert!(missed.is_empty(), "damaged copies not caught: {missed:#?}");
}
