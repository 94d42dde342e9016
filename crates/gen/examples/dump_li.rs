//! Lists the li1/met1 shapes of a generated cell near a point, with their nets (a
//! development aid): `cargo run -p olrow-gen --example dump_li -- SOURCE.toml X_NM Y_NM`
fn main() -> anyhow::Result<()> {
    let a: Vec<String> = std::env::args().skip(1).collect();
    let (t, r) = olrow_tech::ours()?;
    let src = olrow_gen::symbolic::Source::load(std::path::Path::new(&a[0]))?;
    let (x, y): (i64, i64) = (a[1].parse()?, a[2].parse()?);
    let s = olrow_gen::synth::synthesize(&t, &r, "dump", &src)?;
    let near = olrow_geom::Rect::new(x - 400, y - 400, x + 400, y + 400);
    for n in &s.routing.nets {
        for (l, rr) in &n.shapes {
            if rr.intersect(&near).is_some() { println!("routed {} {l} {rr:?}", n.name); }
        }
    }
    for sh in &s.cell.shapes {
        if sh.geom.bbox().intersect(&near).is_some() && (sh.layer == olrow_geom::Layer::li1 || sh.layer == olrow_geom::Layer::met1) {
            println!("cell {} {:?} {:?}", sh.layer, sh.purpose, sh.geom.bbox());
        }
    }
    Ok(())
}
