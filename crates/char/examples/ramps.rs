//! Energy per cycle of every PFAL cell at two VPC ramps (2.5 and 10 ns, 5 fF, tt), on its
//! RC-extracted layout drawn under the template in use (`OLROW_TEMPLATE` selects the pull-up
//! variant): the same deck and definition as the characterization's energy-vs-ramp sweep,
//! without writing the committed data (reports/pullup.md). Decks under build/ramps_<pullup>/.
//! `cargo run --release -p olrow-char --example ramps`
use olrow_char::*;

const RAMPS_NS: [f64; 2] = [2.5, 10.0];

fn main() -> anyhow::Result<()> {
    let (t, r) = olrow_tech::ours()?;
    let build = olrow_tech::root().join(format!("build/ramps_{}", t.devices.pfal_pullup));
    let w = olrow_signoff::layout::write_all(&t, &r, &build)?;
    let pts: Vec<Point> = RAMPS_NS.iter().map(|&x| (x, SWEEP_LOAD_FF)).collect();
    let mut jobs: Vec<olrow_signoff::jobs::Job<anyhow::Result<String>>> = vec![];
    for (stem, kind) in cells()?.into_iter().filter(|c| matches!(c.1, Kind::Pfal(_))) {
        let name = olrow_gen::cell_name(&t, &stem);
        let width = w.lib.cell(&name).and_then(|c| c.boundary).map_or(0, |b| b.x1 - b.x0);
        let (g, b, pts) = (w.placements.clone(), build.clone(), pts.clone());
        jobs.push((
            stem.clone(),
            Box::new(move || {
                let top = format!("tb_{name}");
                let wk = b.join(&stem);
                let net = olrow_flow::extract(&g, &top, &wk, olrow_flow::ExtractMode::Rc, false)?;
                let d = run_points(kind, &name, &net, &top, olrow_signoff::sims::CORNERS[0], &pts, pts.len(), &wk)?;
                let e: Vec<String> = (0..pts.len()).map(|i| format!("{:.2}", d.arcs.iter().map(|a| a.energy_fj[i][0]).sum::<f64>() / d.arcs.len() as f64)).collect();
                Ok(format!("{stem} {:.2} {}", width as f64 / 1000.0, e.join(" ")))
            }),
        ));
    }
    println!("# {} pull-ups: cell, width (um), energy per cycle (fJ) at VPC ramps {RAMPS_NS:?} ns, {SWEEP_LOAD_FF} fF, tt", t.devices.pfal_pullup);
    for (stem, res) in olrow_signoff::jobs::run_all("ramps", jobs) {
        println!("{}", res.unwrap_or_else(|e| format!("{stem} error: {e:#}")));
    }
    Ok(())
}
