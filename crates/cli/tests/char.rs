//! `olrow char --check`: the committed Liberty equals the text regenerated from the committed
//! measurement data, one arc per cell re-simulates within 10 % of its table, and every damaged
//! copy tests/cases/char_*.toml (a Liberty delay halved) is caught.

#[test]
fn committed_liberty_is_current_and_resimulates() {
    let out = std::process::Command::new(env!("CARGO_BIN_EXE_olrow")).args(["char", "--check"]).output().unwrap();
    let s = String::from_utf8_lossy(&out.stdout);
    assert!(out.status.success(), "olrow char --check failed:\n{s}\n{}", String::from_utf8_lossy(&out.stderr));
    assert!(s.contains("PASS damaged"), "{s}");
}
