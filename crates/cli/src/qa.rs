//! `olrow qa <check>|all [options]`: the QA kit on a library given as GDS + LEF + template
//! description. Writes DIR/<library>/<check>.json (default DIR = build/qa) only after
//! every requested check has run, prints one summary line per check, and returns false
//! (exit 1) on any finding. Any error (exit 2) leaves no report, Markdown or summary of
//! the requested checks behind.

use anyhow::Result;
use olrow_qa::{Outputs, Paths, CHECKS};
use std::path::PathBuf;

/// Checks: yield drc abut grid well lefgds pins vpc access, or all. Exit 0 pass, 1 findings, 2 error.
#[derive(clap::Args)]
#[command(after_help = "--lib ours (default): tech/olrow_pfal.toml, build/gds/olrow_pfal.gds, lef/olrow_pfal.lef\n--lib hd: tech/sky130_fd_sc_hd.toml, the kit's GDS and LEF where they lie under $PDK_ROOT\nreports: DIR/<library>/<check>.json (DIR default build/qa)")]
pub struct QaArgs {
    /// The check to run, or all
    #[arg(value_parser = clap::builder::PossibleValuesParser::new(CHECKS.iter().copied().chain(["all"])))]
    check: String,
    /// ours | hd | a template description (TOML)
    #[arg(long)]
    lib: Option<String>,
    /// GDS file (overrides the description's)
    #[arg(long)]
    gds: Option<PathBuf>,
    /// LEF file (overrides the description's)
    #[arg(long)]
    lef: Option<PathBuf>,
    /// Template description (overrides --lib's)
    #[arg(long)]
    template: Option<PathBuf>,
    /// Only these cells (comma-separated); drc: single cells, abut: their pairs
    #[arg(long, value_delimiter = ',')]
    cells: Option<Vec<String>>,
    /// Report folder (default build/qa)
    #[arg(long)]
    out: Option<PathBuf>,
    /// Also a Markdown findings summary (counts per check and rule, examples)
    #[arg(long)]
    md: Option<PathBuf>,
    /// Also a short JSON summary (status and counts per rule per check)
    #[arg(long)]
    summary: Option<PathBuf>,
}

/// The library's files: --lib's (default ours), then --template / --gds / --lef over them.
/// A description that does not load is left for `run_and_write` to report (after it has
/// removed the stale outputs).
fn paths(a: &QaArgs) -> Paths {
    let root = olrow_tech::root();
    let lib_desc = match (a.lib.as_deref(), &a.template) {
        (None, Some(t)) => t.clone(),
        (None | Some("ours"), _) => root.join("tech/olrow_pfal.toml"),
        (Some("hd"), _) => root.join("tech/sky130_fd_sc_hd.toml"),
        (Some(p), _) => PathBuf::from(p),
    };
    // The files the library's description names (when it loads); the template given with
    // --template is the one checked against.
    let mut p = Paths::from_desc(&lib_desc).unwrap_or_else(|_| Paths { gds: PathBuf::new(), lef: PathBuf::new(), desc: lib_desc.clone() });
    p.desc = a.template.clone().unwrap_or(lib_desc);
    if let Some(g) = &a.gds {
        p.gds = g.clone();
    }
    if let Some(l) = &a.lef {
        p.lef = l.clone();
    }
    p
}

pub fn run(a: &QaArgs) -> Result<bool> {
    let checks: Vec<&str> = if a.check == "all" { CHECKS.to_vec() } else { CHECKS.iter().copied().filter(|c| *c == a.check).collect() };
    let p = paths(a);
    let outs = Outputs { dir: a.out.clone().unwrap_or_else(|| olrow_tech::root().join("build/qa")), md: a.md.clone(), summary: a.summary.clone() };
    let t0 = std::time::Instant::now();
    let done = olrow_qa::run_and_write(&p, &checks, a.cells.as_deref(), &outs)?;
    for (r, path) in &done {
        println!("{}  -> {}", r.summary(), path.display());
    }
    for (what, f) in [("findings summary", &outs.md), ("short summary", &outs.summary)] {
        if let Some(f) = f {
            println!("{what} -> {}", f.display());
        }
    }
    let reports: Vec<&olrow_qa::Report> = done.iter().map(|d| &d.0).collect();
    let ok = reports.iter().all(|r| r.passed());
    if checks.len() > 1 {
        let bad: Vec<&str> = reports.iter().filter(|r| !r.passed()).map(|r| r.check.as_str()).collect();
        println!(
            "qa all {}: {} in {:.1} s{}",
            reports[0].library,
            if ok { "PASS" } else { "FAIL" },
            t0.elapsed().as_secs_f64(),
            if bad.is_empty() { String::new() } else { format!(" (findings: {})", bad.join(", ")) }
        );
    }
    Ok(ok)
}
