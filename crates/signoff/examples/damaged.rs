//! Runs only the damaged copies of tests/cases/ (a development aid):
//! `cargo run -p olrow-signoff --example damaged`
fn main() -> anyhow::Result<()> {
    let out = olrow_signoff::damaged(&olrow_tech::root().join("build"))?;
    print!("{}", olrow_signoff::summary(&out));
    Ok(())
}
