//! One cell's characterization outside the full run, for looking into a cell: one grid point
//! (`cargo run --release -p olrow-char --example point -- pbuf_1 2.5 5`), the whole tt grid
//! (`... -- pbuf_1 grid 0`), the energy-vs-ramp sweep (`... -- pbuf_1 sweep`) or the setup/hold searches and their check (`... -- pbuf_1 sh [tt|ss|ff]`); decks and
//! logs under build/point/.
use olrow_char::*;
fn main() -> anyhow::Result<()> {
    let a: Vec<String> = std::env::args().collect();
    let (t, r) = olrow_tech::ours()?;
    let build = olrow_tech::root().join("build/point");
    let w = olrow_signoff::layout::write_all(&t, &r, &build)?;
    let name = olrow_gen::cell_name(&t, &a[1]);
    let (_, kind) = cells()?.into_iter().find(|c| c.0 == a[1]).unwrap();
    let top = format!("tb_{name}");
    let net = olrow_flow::extract(&w.placements, &top, &build.join("extract"), olrow_flow::ExtractMode::Rc, false)?;
    let t0 = std::time::Instant::now();
    if a[2] == "sh" {
        let c = kind.clocked()?.expect("a power-clocked cell");
        let corner = *olrow_signoff::sims::CORNERS.iter().find(|c| a.get(3).is_some_and(|x| x == c.0)).unwrap_or(&olrow_signoff::sims::CORNERS[0]);
        let r = constraint::measure(&c, &name, &net, &top, corner, &build)?;
        eprintln!("sh {:.1} s: {r:?}", t0.elapsed().as_secs_f64());
        // The stated values checked again, as `olrow char --check` does.
        for v in constraint::verify(&c, &name, &net, &top, corner, &r, &build)? {
            eprintln!("check {}: {v:?}", if v.pass() { "PASS" } else { "FAIL" });
        }
        return Ok(());
    }
    if a[2] == "sweep" {
        let v = energy_sweep(kind, &name, &net, &top, olrow_signoff::sims::CORNERS[0], &build)?;
        eprintln!("sweep {:.1} s: {v:?}", t0.elapsed().as_secs_f64());
        return Ok(());
    }
    let d = if a[2] == "grid" {
        run_points(kind, &name, &net, &top, olrow_signoff::sims::CORNERS[0], &grid(kind), 3, &build)?
    } else {
        let p = (a[2].parse()?, a[3].parse()?);
        run_points(kind, &name, &net, &top, olrow_signoff::sims::CORNERS[0], &[p], 1, &build)?
    };
    eprintln!("sim {:.1} s", t0.elapsed().as_secs_f64());
    println!("{}", serde_json::to_string(&d)?);
    Ok(())
}
