//! `olrow block`: build the library, then place, route and check the PFAL adder block.

use anyhow::Result;
use std::path::Path;

pub fn run(out: &Path) -> Result<bool> {
    let t0 = std::time::Instant::now();
    crate::build::run(out)?;
    let r = olrow_block::flow::run(&out.join("gds").join("olrow_pfal.gds"), out)?;
    let root = olrow_tech::root();
    olrow_flow::write_atomic(&out.join("block").join("block.json"), serde_json::to_string_pretty(&r)?.as_bytes())?;
    olrow_flow::write_atomic(&root.join("reports").join("block.md"), olrow_block::flow::markdown(&r).as_bytes())?;
    for s in &r.stages {
        println!("{:<40} {:<5} {:>7.1} s  {}", s.name, if s.pass { "pass" } else { "FAIL" }, s.seconds, s.detail);
    }
    println!("block: {} in {:.0} s; reports/block.md, {}", if r.pass { "pass" } else { "FAIL" }, t0.elapsed().as_secs_f64(), out.join("block/block.json").display());
    Ok(r.pass)
}
