//! `olrow qa <check>|all [options]`: the QA kit on a library given as GDS + LEF + template
//! description. Writes DIR/<library>/<check>.json (default DIR = build/qa) only after
//! every requested check has run, prints one summary line per check, and returns false
//! (exit 1) on any finding.

use anyhow::{anyhow, bail, Result};
use olrow_qa::{report, Paths, CHECKS};
use std::path::PathBuf;

pub const USAGE: &str = "usage: olrow qa <check>|all [--lib ours|hd|DESC.toml] [--gds F] [--lef F] [--template F]
                [--cells A,B,..] [--out DIR] [--md FILE] [--summary FILE]
checks: yield drc abut grid well lefgds pins vpc access (all = every one)
  --lib ours (default): tech/olrow_pfal.toml, build/gds/olrow_pfal.gds, lef/olrow_pfal.lef
  --lib hd: tech/sky130_fd_sc_hd.toml, the kit's GDS and LEF where they lie under $PDK_ROOT
  --gds/--lef/--template override the description's files; --cells limits the cells
  --md FILE: also a Markdown findings summary (counts per check and rule, examples);
  --summary FILE: also a short JSON summary (status and counts per rule per check)
reports: DIR/<library>/<check>.json (DIR default build/qa); exit 1 on findings or errors";

pub fn run(args: &[String]) -> Result<bool> {
    let Some(what) = args.first() else { bail!("{USAGE}") };
    let checks: Vec<&str> = if what == "all" {
        CHECKS.to_vec()
    } else if let Some(c) = CHECKS.iter().find(|c| **c == what.as_str()) {
        vec![*c]
    } else {
        bail!("unknown check `{what}`\n{USAGE}")
    };
    let root = olrow_tech::root();
    let mut paths: Option<Paths> = None;
    let (mut gds, mut lef, mut template, mut cells, mut out) = (None, None, None, None, root.join("build/qa"));
    let (mut md, mut summary): (Option<PathBuf>, Option<PathBuf>) = (None, None);
    let mut it = args[1..].iter();
    while let Some(a) = it.next() {
        let mut val = || it.next().cloned().ok_or_else(|| anyhow!("{a} needs a value\n{USAGE}"));
        match a.as_str() {
            "--lib" => {
                let v = val()?;
                paths = Some(match v.as_str() {
                    "ours" => Paths::ours()?,
                    "hd" => Paths::hd()?,
                    p => Paths::from_desc(&PathBuf::from(p))?,
                });
            }
            "--gds" => gds = Some(PathBuf::from(val()?)),
            "--lef" => lef = Some(PathBuf::from(val()?)),
            "--template" => template = Some(PathBuf::from(val()?)),
            "--cells" => cells = Some(val()?.split(',').filter(|s| !s.is_empty()).map(str::to_string).collect::<Vec<_>>()),
            "--out" => out = PathBuf::from(val()?),
            "--md" => md = Some(PathBuf::from(val()?)),
            "--summary" => summary = Some(PathBuf::from(val()?)),
            o => bail!("unknown option `{o}`\n{USAGE}"),
        }
    }
    let mut p = match (paths, &template) {
        (Some(p), None) => p,
        (None, Some(t)) => Paths::from_desc(t)?,
        (Some(mut p), Some(t)) => {
            p.desc = t.clone();
            p
        }
        (None, None) => Paths::ours()?,
    };
    if let Some(g) = gds {
        p.gds = g;
    }
    if let Some(l) = lef {
        p.lef = l;
    }
    let t0 = std::time::Instant::now();
    let done = olrow_qa::run_and_write(&p, &checks, cells.as_deref(), &out)?;
    for (r, path) in &done {
        println!("{}  -> {}", r.summary(), path.display());
    }
    let reports: Vec<&olrow_qa::Report> = done.iter().map(|d| &d.0).collect();
    if let Some(m) = &md {
        report::write_atomic(m, &report::markdown(&reports, &olrow_qa::desc::Desc::load(&p.desc)?.qa.report_notes, 3))?;
        println!("findings summary -> {}", m.display());
    }
    if let Some(m) = &summary {
        report::write_atomic(m, &(serde_json::to_string_pretty(&report::summary_json(&reports))? + "\n"))?;
        println!("short summary -> {}", m.display());
    }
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
