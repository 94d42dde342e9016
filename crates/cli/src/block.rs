//! `olrow block [--design adder|radder] [--bits N] [--util U] [--seed S] [--every-pair] [--out DIR]`: build the
//! library, then place, route and check an adder block (default: the irreversible 4-bit CI
//! block at 50 %).

use anyhow::Result;
use olrow_block::flow::Params;
use std::path::PathBuf;

#[derive(clap::Args)]
pub struct BlockArgs {
    /// The design: `adder` (irreversible PFAL ripple-carry adder) or `radder` (the reversible
    /// MAJ/UMA adder of ref 003)
    #[arg(long, default_value = "adder", value_parser = ["adder", "radder"])]
    design: String,
    /// Adder width, a multiple of 4 (4: the CI block)
    #[arg(long, default_value_t = 4)]
    bits: usize,
    /// Target core utilisation (cell area / core area)
    #[arg(long, default_value_t = olrow_block::flow::DENSITY)]
    util: f64,
    /// Seed of the random gate-level vectors of wide blocks (default: the clock)
    #[arg(long)]
    seed: Option<u64>,
    /// Output folder (default build/)
    #[arg(long)]
    out: Option<PathBuf>,
    /// Also simulate every input pair on the RC-extracted 4-bit block at tt and ss, split over
    /// $OLROW_JOBS (default nproc) ngspice runs (hours of CPU: `make block` runs it)
    #[arg(long)]
    every_pair: bool,
}

pub fn run(a: &BlockArgs) -> Result<bool> {
    let t0 = std::time::Instant::now();
    let seed = match a.seed {
        Some(s) => s,
        None => std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH)?.as_secs(),
    };
    let kind = if a.design == "radder" { olrow_block::netlist::Kind::Reversible } else { olrow_block::netlist::Kind::Adder };
    let params = Params { kind, bits: a.bits, utilisation: a.util, seed, every_pair: a.every_pair };
    // Absolute: the tools run in folders of their own.
    let out = match &a.out {
        Some(o) => std::env::current_dir()?.join(o),
        None => olrow_tech::root().join("build"),
    };
    eprintln!("olrow block: {} {} bits, target utilisation {:.0} %, seed {}", a.design, params.bits, params.utilisation * 100.0, params.seed);
    crate::build::run(&out)?;
    let r = olrow_block::flow::run(&out.join("gds").join("olrow_pfal.gds"), &out, &params)?;
    let root = olrow_tech::root();
    let dir = out.join(params.folder());
    olrow_flow::write_atomic(&dir.join("block.json"), serde_json::to_string_pretty(&r)?.as_bytes())?;
    let md = root.join("reports").join("block.md");
    let old = std::fs::read_to_string(&md).unwrap_or_default();
    olrow_flow::write_atomic(&md, olrow_block::report::merge_report(&old, &r).as_bytes())?;
    for s in &r.stages {
        println!("{:<40} {:<5} {:>7.1} s  {}", s.name, if s.pass { "pass" } else { "FAIL" }, s.seconds, s.detail);
    }
    println!("block {}: {} in {:.0} s; reports/block.md, {}", r.design, if r.pass { "pass" } else { "FAIL" }, t0.elapsed().as_secs_f64(), dir.join("block.json").display());
    Ok(r.pass)
}
