//! `olrow`: builds the library and runs its checks.

use anyhow::Result;
use std::path::PathBuf;

mod bench;
mod block;
mod build;
mod char;
mod qa;
mod report;
mod routebench;
mod rpfal;
mod tool;
mod views;

const USAGE: &str = "usage: olrow <command> [--out DIR]
commands:
  build      generate every cell (GDS, .mag) and the test placements into DIR (default build/)
  views      write the committed views (lef/, cells/*/*.lef) from the generated layout;
             `views --check` lists committed views that differ from regenerated ones
  bench [--tstep PS]  adiabatic bench (irreversible/reversible PFAL Toffoli, static CMOS, reversible Peres; PFAL on extracted layout) -> reports/bench.md
  rpfal        reversible bench of every reversible cell at tt/ss and two ramp times -> lib/olrow_pfal.rpfal.json
  route-bench  draw every symbolic cell, report the router's time per cell and in all
  tool ...   one tool run on any GDS: magic-drc GDS TOP | klayout-drc GDS TOP |
             extract GDS TOP lvs|c|rc | lvs LAYOUT CELL SCHEMATIC CELL | spice DECK
  char [--check|--liberty]  characterize every cell (ngspice, RC-extracted, tt and ss) -> lib/*.lib; --check: Liberty vs data, one arc re-simulated per cell, damaged copies; --liberty: rewrite the Liberty from the committed data
  signoff    build, then DRC (Magic full, KLayout feol/beol/offgrid), LVS and extracted
             simulation of every cell, and the damaged copies of tests/cases/; writes
             DIR/signoff.json, prints a summary, exits 1 on any failure
  block      build, then place and route the PFAL adder block with OpenROAD and check it (VPC
             phases, merged-GDS DRC and LVS, OpenSTA, gate-level and extracted simulation);
             DIR/block/, reports/block.md
  qa CHECK|all  the QA kit (yield abut grid well lefgds vpc access) on a library; `olrow qa` for options";

fn main() {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let r = match args.first().map(String::as_str) {
        Some("views") => views::run(args.get(1).is_some_and(|a| a == "--check")),
        Some("qa") => qa::run(&args[1..]),
        Some("char") => char::run(&args[1..]),
        Some("route-bench") => routebench::run(),
        Some("bench") => bench::run(&args[1..]),
        Some("rpfal") => rpfal::run(),
        Some("tool") => tool::run(&args[1..], &olrow_tech::root().join("build/tool")),
        _ => run_with_out(&args),
    };
    finish(r)
}

fn run_with_out(args: &[String]) -> Result<bool> {
    let out = out_dir(args.get(1..).unwrap_or(&[]));
    match args.first().map(String::as_str) {
        Some("build") => build::run(&out).map(|_| true),
        Some("signoff") => signoff(&out),
        Some("block") => block::run(&out),
        _ => usage(),
    }
}

fn finish(r: Result<bool>) {
    match r {
        Ok(true) => {}
        Ok(false) => std::process::exit(1),
        Err(e) => {
            eprintln!("olrow: error: {e:#}");
            std::process::exit(1);
        }
    }
}

fn usage() -> ! {
    eprintln!("{USAGE}");
    std::process::exit(2)
}

fn out_dir(args: &[String]) -> PathBuf {
    match args {
        [flag, dir] if flag == "--out" => PathBuf::from(dir),
        [] => olrow_tech::root().join("build"),
        _ => usage(),
    }
}

fn signoff(out: &std::path::Path) -> Result<bool> {
    let t0 = std::time::Instant::now();
    let mut all = olrow_signoff::run(out)?;
    all.extend(olrow_signoff::damaged(out)?);
    olrow_signoff::write_json(&all, &out.join("signoff.json"))?;
    print!("{}", olrow_signoff::summary(&all));
    println!("signoff: {:.0} s, report {}", t0.elapsed().as_secs_f64(), out.join("signoff.json").display());
    Ok(all.iter().all(|o| o.pass))
}
