//! Runs the PFAL bench of one cell on any netlist (a development aid):
//! `cargo run -p olrow-signoff --example pfal_on -- STEM NETLIST SUBCKT`
fn main() -> anyhow::Result<()> {
    let a: Vec<String> = std::env::args().skip(1).collect();
    let cell = olrow_signoff::pfal::find(&a[0]).ok_or_else(|| anyhow::anyhow!("no PFAL cell {}", a[0]))?;
    let work = olrow_tech::root().join("build/pfal_on");
    for c in olrow_signoff::sims::CORNERS {
        let r = olrow_signoff::pfal::run_corner(cell, std::path::Path::new(&a[1]), &a[2], c, &a[0], &work)?;
        println!("{}", r.detail(cell));
    }
    Ok(())
}
