//! The command line (clap): `--help` on every subcommand (exit 0), usage errors exit 2,
//! a QA run on a template that does not load exits 2 and leaves no summary behind.

use std::process::Command;

fn olrow(args: &[&str]) -> (i32, String) {
    let out = Command::new(env!("CARGO_BIN_EXE_olrow")).args(args).output().unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    (out.status.code().unwrap_or(-1), text)
}

#[test]
fn every_subcommand_has_help() {
    let (code, top) = olrow(&["--help"]);
    assert_eq!(code, 0, "{top}");
    for sub in ["build", "views", "bench", "route-bench", "tool", "char", "signoff", "block", "qa"] {
        assert!(top.contains(sub), "`olrow --help` does not list {sub}:\n{top}");
        let (code, text) = olrow(&[sub, "--help"]);
        assert_eq!(code, 0, "olrow {sub} --help:\n{text}");
        assert!(text.contains("Usage: olrow"), "olrow {sub} --help:\n{text}");
    }
    let (_, qa) = olrow(&["qa", "--help"]);
    for c in olrow_qa::CHECKS {
        assert!(qa.contains(c), "`olrow qa --help` does not name check {c}:\n{qa}");
    }
}

#[test]
fn usage_errors_exit_2() {
    for args in [&["qa"][..], &["qa", "nonsense"], &["qa", "grid", "--nonsense"], &["nonsense"]] {
        let (code, text) = olrow(args);
        assert_eq!(code, 2, "olrow {args:?}:\n{text}");
    }
}

#[test]
fn a_template_that_does_not_load_exits_2_without_outputs() {
    let dir = olrow_tech::root().join("build/test/cli_bad_template");
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(dir.join("olrow_pfal")).unwrap();
    let (md, sum, old) = (dir.join("s.md"), dir.join("s.json"), dir.join("olrow_pfal/grid.json"));
    for f in [&md, &sum, &old] {
        std::fs::write(f, "left by an earlier run").unwrap();
    }
    let tpl = olrow_tech::root().join("tests/cases/tpl_olrow_pfal_unparsable.txt");
    let s = |p: &std::path::Path| p.display().to_string();
    let (code, text) = olrow(&["qa", "grid", "--template", &s(&tpl), "--out", &s(&dir), "--md", &s(&md), "--summary", &s(&sum)]);
    assert_eq!(code, 2, "{text}");
    assert!(text.contains(&s(&tpl)), "the error does not name the template:\n{text}");
    for f in [&md, &sum, &old] {
        assert!(!f.exists(), "{} left behind", f.display());
    }
}
