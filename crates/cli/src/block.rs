//! `olrow block [--bits N] [--util U] [--seed S] [--out DIR]`: build the library, then place,
//! route and check the PFAL adder block (default: the 4-bit CI block at 50 %).

use anyhow::{bail, Context, Result};
use olrow_block::flow::Params;
use std::path::PathBuf;

fn parse(args: &[String]) -> Result<(Params, PathBuf)> {
    let mut p = Params::default();
    let mut out = olrow_tech::root().join("build");
    let mut seed_given = false;
    let mut it = args.iter();
    while let Some(flag) = it.next() {
        let val = it.next().with_context(|| format!("olrow block: {flag} needs a value"))?;
        match flag.as_str() {
            "--bits" => p.bits = val.parse().with_context(|| format!("--bits {val}"))?,
            "--util" => p.utilisation = val.parse().with_context(|| format!("--util {val}"))?,
            "--seed" => {
                p.seed = val.parse().with_context(|| format!("--seed {val}"))?;
                seed_given = true;
            }
            // Absolute: the tools run in folders of their own.
            "--out" => out = std::env::current_dir()?.join(val),
            f => bail!("olrow block: unknown option {f} (--bits N, --util U, --seed S, --out DIR)"),
        }
    }
    if !seed_given {
        p.seed = std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH)?.as_secs();
    }
    Ok((p, out))
}

pub fn run(args: &[String]) -> Result<bool> {
    let t0 = std::time::Instant::now();
    let (params, out) = parse(args)?;
    eprintln!("olrow block: {} bits, target utilisation {:.0} %, seed {}", params.bits, params.utilisation * 100.0, params.seed);
    crate::build::run(&out)?;
    let r = olrow_block::flow::run(&out.join("gds").join("olrow_pfal.gds"), &out, &params)?;
    let root = olrow_tech::root();
    let dir = out.join(if params.is_ci_block() { "block".to_string() } else { format!("block{}", params.bits) });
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
