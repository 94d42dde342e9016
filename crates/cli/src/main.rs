//! `olrow`: builds the library and runs its checks.

use anyhow::Result;
use clap::{Parser, Subcommand};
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
mod unmet;
mod views;

/// Exit codes: 0 pass, 1 findings or a failed check, 2 an error (bad input, a tool that
/// could not run) or a usage error (clap's own code).
#[derive(Parser)]
#[command(name = "olrow", about = "Build the olrow_pfal library and run its checks", version)]
struct Cli {
    #[command(subcommand)]
    cmd: Cmd,
}

#[derive(Subcommand)]
enum Cmd {
    /// Generate every cell (GDS, .mag) and the test placements into OUT
    Build(OutDir),
    /// Write the committed views (lef/, cells/*/*.lef, reports/cells.md) from the generated layout
    Views {
        /// List committed views that differ from regenerated ones instead of writing them
        #[arg(long)]
        check: bool,
    },
    /// Reversible bench of every reversible cell at tt/ss and two ramp times -> lib/olrow_pfal.rpfal.json
    Rpfal,
    /// Adiabatic bench (irreversible/reversible PFAL Toffoli, static CMOS, reversible Peres; PFAL on extracted layout) -> reports/bench.md
    Bench {
        /// Simulation time step, ps
        #[arg(long)]
        tstep: Option<String>,
    },
    /// Draw every symbolic cell, report the router's time per cell and in all
    RouteBench,
    /// One tool run on any GDS: magic-drc GDS TOP | klayout-drc GDS TOP | extract GDS TOP lvs|c|rc [flat|flat-top] | lvs LAYOUT CELL SCHEMATIC CELL | spice DECK
    Tool {
        #[arg(required = true, num_args = 1.., allow_hyphen_values = true)]
        args: Vec<String>,
    },
    /// Characterize every cell (ngspice, RC-extracted, tt, ss and ff) -> lib/*.lib
    Char {
        /// Liberty vs data, one arc per cell and corner re-measured at a seeded grid point, damaged copies
        #[arg(long, conflicts_with = "liberty")]
        check: bool,
        /// Rewrite lib/*.lib from the committed data
        #[arg(long)]
        liberty: bool,
        /// Characterize only these cells (names or stems, comma-separated), merged into the committed
        /// data; with --check, re-measure only these cells (no damaged copies)
        #[arg(long, conflicts_with = "liberty")]
        cells: Option<String>,
    },
    /// Build, then DRC, LVS and extracted simulation of every cell and the damaged copies; OUT/signoff.json
    Signoff {
        #[command(flatten)]
        out: OutDir,
        /// Only these cells (names or stems, comma-separated; the abutment array still holds
        /// every cell), without the damaged copies
        #[arg(long)]
        cells: Option<String>,
    },
    /// Build, then place and route the PFAL adder block with OpenROAD and check it (4 bits: every
    /// check, damaged copies, extracted simulation); OUT/block<bits>/, reports/block.md
    Block(block::BlockArgs),
    /// Print UNMET.md, the figures the library does not meet yet ("UNMET: none" when empty)
    Unmet,
    /// Measure one figure of UNMET.md: `cells STEM,..` or `corner NAME`; exit 0 met, 1 not met
    Probe {
        #[arg(required = true, num_args = 2..=3)]
        args: Vec<String>,
    },
    /// The QA kit on a library (GDS + LEF + template description)
    Qa(qa::QaArgs),
}

#[derive(clap::Args)]
struct OutDir {
    /// Output folder (default build/)
    #[arg(long)]
    out: Option<PathBuf>,
}

impl OutDir {
    fn dir(&self) -> PathBuf {
        self.out.clone().unwrap_or_else(|| olrow_tech::root().join("build"))
    }
}

fn main() {
    let cli = Cli::parse();
    let r = match cli.cmd {
        Cmd::Views { check } => views::run(check),
        Cmd::Qa(a) => qa::run(&a),
        Cmd::Char { check, liberty, cells } => {
            let mut a: Vec<String> = [(check, "--check"), (liberty, "--liberty")].iter().filter(|f| f.0).map(|f| f.1.to_string()).collect();
            a.extend(cells.map(|c| vec!["--cells".to_string(), c]).unwrap_or_default());
            char::run(&a)
        }
        Cmd::RouteBench => routebench::run(),
        Cmd::Rpfal => rpfal::run(),
        Cmd::Bench { tstep } => bench::run(&tstep.map(|t| vec!["--tstep".to_string(), t]).unwrap_or_default()),
        Cmd::Tool { args } => tool::run(&args, &olrow_tech::root().join("build/tool")),
        Cmd::Build(o) => build::run(&o.dir()).map(|_| true),
        Cmd::Signoff { out, cells } => signoff(&out.dir(), cells.map(|c| c.split(',').map(str::to_string).collect())),
        Cmd::Block(a) => block::run(&a),
        Cmd::Unmet => unmet::run(&olrow_tech::root()),
        Cmd::Probe { args } => unmet::probe(&olrow_tech::root(), &args),
    };
    finish(r)
}

fn finish(r: Result<bool>) {
    match r {
        Ok(true) => {}
        Ok(false) => std::process::exit(1),
        Err(e) => {
            eprintln!("olrow: error: {e:#}");
            std::process::exit(2);
        }
    }
}

fn signoff(out: &std::path::Path, cells: Option<Vec<String>>) -> Result<bool> {
    let t0 = std::time::Instant::now();
    let mut all = olrow_signoff::run_only(out, cells.as_deref())?;
    if cells.is_none() {
        all.extend(olrow_signoff::damaged(out)?);
    }
    olrow_signoff::write_json(&all, &out.join("signoff.json"))?;
    print!("{}", olrow_signoff::summary(&all));
    println!("signoff: {:.0} s, report {}", t0.elapsed().as_secs_f64(), out.join("signoff.json").display());
    Ok(all.iter().all(|o| o.pass))
}
