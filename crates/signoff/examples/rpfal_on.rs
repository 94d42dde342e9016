//! The reversible PFAL bench on one placement `tb_<cell>` of a GDS (a development aid):
//! `cargo run -p olrow-signoff --example rpfal_on -- build/gds/placements.gds olrow_pfal__prbuf_1 build/dev/rpfal`
fn main() -> anyhow::Result<()> {
    let a: Vec<String> = std::env::args().skip(1).collect();
    let (t, _) = olrow_tech::ours()?;
    let cell = olrow_signoff::rpfal::cells(&t)?.into_iter().find(|c| c.name == a[1]).ok_or_else(|| anyhow::anyhow!("no reversible cell {}", a[1]))?;
    for o in olrow_signoff::rpfal::on_layout(std::path::Path::new(&a[0]), &cell, std::path::Path::new(&a[2])) {
        println!("{} {} {}: {}", if o.pass { "PASS" } else { "FAIL" }, o.check, o.target, o.detail);
    }
    Ok(())
}
