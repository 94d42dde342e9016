//! UNMET.md stays true: every row's command still measures the figure as not met, with the
//! measured value the row states. A row whose figure is met now, or whose measurement changed
//! (better: update the row; worse: a regression), fails. Damaged copies: a row whose figure is
//! met (tests/cases/unmet_row_met.md) and a row with a stale measured value
//! (tests/cases/unmet_row_stale.md) must both be caught.

use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap()
}

/// The problems of one list: empty when every row holds.
fn problems(list: &Path) -> Vec<String> {
    let text = std::fs::read_to_string(list).unwrap_or_else(|e| panic!("{}: {e}", list.display()));
    let rows = parse(&text);
    let bin_dir = Path::new(env!("CARGO_BIN_EXE_olrow")).parent().unwrap().to_path_buf();
    let path = format!("{}:{}", bin_dir.display(), std::env::var("PATH").unwrap_or_default());
    let mut out = vec![];
    for (figure, measured, command) in rows {
        let o = Command::new("bash").arg("-c").arg(&command).current_dir(root()).env("PATH", &path).output().unwrap();
        let stdout = String::from_utf8_lossy(&o.stdout);
        let now = stdout.lines().rev().find_map(|l| l.strip_prefix("measured: ")).unwrap_or("").trim().to_string();
        match o.status.code() {
            Some(0) => out.push(format!("{figure}: met now ({now}): remove the row")),
            Some(1) if now == measured => {}
            Some(1) => out.push(format!("{figure}: measured changed: the row says {measured:?}, `{command}` measures {now:?}")),
            c => out.push(format!("{figure}: `{command}` failed (exit {c:?}): {}", String::from_utf8_lossy(&o.stderr))),
        }
    }
    out
}

/// (figure, measured, command) of every row; the table format itself is unit-tested in the
/// binary (`unmet::tests`).
fn parse(text: &str) -> Vec<(String, String, String)> {
    text.lines()
        .filter(|l| l.trim_start().starts_with('|'))
        .skip(2)
        .map(|l| {
            let c: Vec<String> = l.trim().trim_matches('|').split('|').map(|x| x.trim().to_string()).collect();
            assert_eq!(c.len(), 5, "bad row: {l}");
            (c[0].clone(), c[2].clone(), c[3].trim_matches('`').to_string())
        })
        .collect()
}

#[test]
fn unmet_list_is_true() {
    let p = problems(&root().join("UNMET.md"));
    assert!(p.is_empty(), "UNMET.md does not hold:\n{}", p.join("\n"));
}

#[test]
fn damaged_lists_are_caught() {
    for case in ["unmet_row_met.md", "unmet_row_stale.md"] {
        let p = problems(&root().join("tests/cases").join(case));
        eprintln!("{case}: {p:?}");
        assert_eq!(p.len(), 1, "{case}: expected one problem, got {p:?}");
    }
}

#[test]
fn cli_prints_the_list() {
    let o = Command::new(env!("CARGO_BIN_EXE_olrow")).arg("unmet").output().unwrap();
    assert!(o.status.success());
    let s = String::from_utf8_lossy(&o.stdout);
    let n = parse(&std::fs::read_to_string(root().join("UNMET.md")).unwrap()).len();
    assert!(if n == 0 { s.starts_with("UNMET: none") } else { s.starts_with(&format!("UNMET: {n} ")) }, "{s}");
}
