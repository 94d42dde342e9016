//! `olrow route-bench`: draws every symbolic cell and reports the maze router's wall time
//! per cell and for the whole library (a benchmark, not a test).

use anyhow::Result;

pub fn run() -> Result<bool> {
    let (t, r) = olrow_tech::ours()?;
    let root = olrow_tech::root();
    let t_all = std::time::Instant::now();
    println!("| cell | nets | reorders | wire length (um) | vias | time (s) |\n|---|---|---|---|---|---|");
    // Blocks are not routed by the maze router cell-wide (olrow_gen::compose).
    for (name, src) in olrow_gen::library::load_all(&root)?.into_iter().filter(|(_, s)| s.parts.is_empty()) {
        let t0 = std::time::Instant::now();
        let s = olrow_gen::synth::synthesize(&t, &r, &name, &src)?;
        let secs = t0.elapsed().as_secs_f64();
        let wl: i64 = s.routing.nets.iter().map(|n| n.wirelength).sum();
        let vias: usize = s.routing.nets.iter().map(|n| n.vias).sum();
        println!("| {name} | {} | {} | {:.1} | {vias} | {secs:.3} |", s.routing.nets.len(), s.routing.reorders, wl as f64 / 1000.0);
    }
    println!("\nwhole library (drawing and routing, one thread): {:.2} s", t_all.elapsed().as_secs_f64());
    Ok(true)
}
