//! Reads a GDS and prints its cell and shape counts (checks the reader on any file):
//! `cargo run -p olrow-geom --example gds_stats -- FILE.gds`
fn main() -> anyhow::Result<()> {
    let p = std::env::args().nth(1).ok_or_else(|| anyhow::anyhow!("usage: gds_stats FILE.gds"))?;
    let lib = olrow_geom::gds::read(std::path::Path::new(&p))?;
    let shapes: usize = lib.cells.iter().map(|c| c.shapes.len()).sum();
    println!("{}: {} cells, {} shapes", p, lib.cells.len(), shapes);
    Ok(())
}
