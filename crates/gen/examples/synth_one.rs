//! Draws one symbolic cell and writes it between taps to a GDS (a development aid):
//! `cargo run -p olrow-gen --example synth_one -- cells/pbuf_1/olrow_pfal__pbuf_1.toml out.gds`
//! A block (`[[parts]]`) needs its parts: the whole library is drawn and the block taken from it.
fn main() -> anyhow::Result<()> {
    let a: Vec<String> = std::env::args().skip(1).collect();
    let (t, r) = olrow_tech::ours()?;
    let src = olrow_gen::symbolic::Source::load(std::path::Path::new(&a[0]))?;
    let name = std::path::Path::new(&a[0]).file_stem().unwrap().to_string_lossy().into_owned();
    let t0 = std::time::Instant::now();
    let mut lib = olrow_gen::build_structural(&t, &r).lib;
    if src.parts.is_empty() {
        let s = olrow_gen::synth::synthesize(&t, &r, &name, &src)?;
        eprintln!("{name}: {} nets routed in {:.2} s, {} reorders", s.routing.nets.len(), t0.elapsed().as_secs_f64(), s.routing.reorders);
        lib.add(s.cell);
    } else {
        let all = olrow_gen::build(&t, &r)?.lib;
        lib.add(all.cell(&name).cloned().ok_or_else(|| anyhow::anyhow!("no cell {name}"))?);
        eprintln!("{name}: library drawn and block composed in {:.2} s", t0.elapsed().as_secs_f64());
    }
    let tb = olrow_gen::arrays::between_taps(&t, &lib, &name)?;
    let tbn = tb.name.clone();
    lib.add(tb);
    let flat = lib.flatten(&tbn)?;
    lib.add(flat);
    olrow_geom::gds::write(&lib, std::path::Path::new(&a[1]))?;
    Ok(())
}
