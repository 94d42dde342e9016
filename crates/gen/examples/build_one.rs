//! Draws the whole library and writes one cell between taps to a GDS (a development aid for
//! blocks, which need their parts): `cargo run -p olrow-gen --example build_one -- CELL out.gds`
fn main() -> anyhow::Result<()> {
    let a: Vec<String> = std::env::args().skip(1).collect();
    let (t, r) = olrow_tech::ours()?;
    let mut lib = olrow_gen::build(&t, &r)?.lib;
    let tb = olrow_gen::arrays::between_taps(&t, &lib, &a[0])?;
    let tbn = tb.name.clone();
    lib.add(tb);
    let flat = lib.flatten(&tbn)?;
    lib.add(flat);
    olrow_geom::gds::write(&lib, std::path::Path::new(&a[1]))?;
    Ok(())
}
