//! The committed LEF views and reports/cells.md equal the regenerated ones.

#[test]
fn committed_views_are_current() {
    let out = std::process::Command::new(env!("CARGO_BIN_EXE_olrow")).args(["views", "--check"]).output().unwrap();
    let err = String::from_utf8_lossy(&out.stderr);
    assert!(out.status.success(), "committed views differ from regenerated ones:\n{err}");
    assert!(err.contains("equal the regenerated"), "{err}");
}

#[test]
fn a_stale_view_is_reported() {
    // A damaged copy of a committed LEF (a pin moved) in a scratch copy of the repository
    // must be reported by `views --check`.
    let root = olrow_tech::root();
    let scratch = root.join("build/test/stale_views");
    let _ = std::fs::remove_dir_all(&scratch);
    for d in ["tech", "cells", "lef", "lib", "reports", "bench", "flow"] {
        copy_dir(&root.join(d), &scratch.join(d));
    }
    let lef = scratch.join("cells/inv_1/olrow_pfal__inv_1.lef");
    let text = std::fs::read_to_string(&lef).unwrap();
    let damaged = text.replacen("RECT 0.145 1.445 0.775 1.615", "RECT 0.145 1.785 0.775 1.955", 1);
    assert_ne!(text, damaged, "the test's pin rectangle is no longer in the LEF");
    std::fs::write(&lef, damaged).unwrap();
    let out = std::process::Command::new(env!("CARGO_BIN_EXE_olrow"))
        .args(["views", "--check"])
        .env("OLROW_ROOT", &scratch)
        .output()
        .unwrap();
    let err = String::from_utf8_lossy(&out.stderr);
    assert!(!out.status.success(), "a moved pin went unnoticed:\n{err}");
    assert!(err.contains("olrow_pfal__inv_1.lef differs"), "{err}");
}

fn copy_dir(from: &std::path::Path, to: &std::path::Path) {
    std::fs::create_dir_all(to).unwrap();
    for e in std::fs::read_dir(from).unwrap() {
        let e = e.unwrap();
        let p = e.path();
        if p.is_dir() {
            copy_dir(&p, &to.join(e.file_name()));
        } else {
            std::fs::copy(&p, to.join(e.file_name())).unwrap();
        }
    }
}
