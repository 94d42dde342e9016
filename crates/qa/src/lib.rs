//! `olrow-qa`: the QA kit. Nine checks, each run on a library given as GDS + LEF +
//! template description ([`Paths`] / [`Lib`]), each producing one JSON [`Report`]
//! (schema `olrow-qa/1`, see the README section "QA kit"):
//!
//! | check | module |
//! |---|---|
//! | `yield`  | [`yield_`], [`cuts`]: single cuts (licon, mcon, via) where two fit, spacings under the relaxed table |
//! | `drc`    | [`drc`]: every cell alone between taps, Magic + KLayout DRC, batched |
//! | `abut`   | [`abut`]: every ordered pair in every row orientation pair, Magic + KLayout DRC, batched |
//! | `grid`   | [`grid`], [`stub`]: whole sites, row height, 5 nm grid, pins on tracks, stubs centred on them, rails |
//! | `well`   | [`well`]: n-well and implant continuity across abutments, tap reach (LU.2/LU.3) |
//! | `lefgds` | [`lefgds`]: LEF size, pins inside same-named GDS pin shapes, OBS covers metal |
//! | `pins`   | [`pins`]: every label inside a pin shape of its net, every LEF pin labelled |
//! | `vpc`    | [`vpc`]: VPC alone on its mid-height 0.48 um met1 rail (n/a without VPC) |
//! | `access` | [`access`]: >= 2 access points per signal pin whose vias fit together (maze router, placement-independent grid) |
//!
//! Inputs are validated before any check runs ([`Lib::load`]: missing or truncated GDS,
//! LEF that does not parse, LEF cell missing from the GDS, VPC pins without a VPC rail
//! in the template are errors naming the files); a run first removes what an earlier
//! run left for its checks, and writes reports and summaries only when every requested
//! check has finished, each through a temporary file and a rename.

pub mod abut;
pub mod access;
pub mod cuts;
pub mod desc;
pub mod drc;
pub mod geo;
pub mod grid;
pub mod input;
pub mod lefgds;
pub mod pins;
pub mod report;
pub mod stub;
pub mod vpc;
pub mod well;
pub mod yield_;

pub use input::{Lib, Paths};
pub use report::{Finding, Report, Severity, Status};

use anyhow::{bail, Result};
use std::path::{Path, PathBuf};

pub const CHECKS: [&str; 9] = ["yield", "drc", "abut", "grid", "well", "lefgds", "pins", "vpc", "access"];

/// Runs one check on `cells` of `lib` (`work`: folder for tool runs, used by `abut`).
pub fn run_check(check: &str, lib: &Lib, cells: &[String], work: &Path) -> Result<Report> {
    match check {
        "yield" => yield_::run(lib, cells),
        "drc" => drc::run(lib, cells, &work.join("drc")),
        "abut" => abut::run(lib, cells, &work.join("abut")),
        "grid" => grid::run(lib, cells),
        "well" => well::run(lib, cells),
        "lefgds" => lefgds::run(lib, cells),
        "pins" => pins::run(lib, cells),
        "vpc" => vpc::run(lib, cells),
        "access" => access::run(lib, cells),
        _ => bail!("unknown check `{check}` (one of {}, or all)", CHECKS.join(", ")),
    }
}

/// The cells a check runs on: `only` if given (each must be in the library), else every
/// cell; for `abut` the description's subset when it names one.
pub fn cells_for(check: &str, lib: &Lib, only: Option<&[String]>) -> Result<Vec<String>> {
    let all = lib.cells();
    if let Some(o) = only {
        for c in o {
            if !all.contains(c) {
                bail!("cell {c} is not in {} ({})", lib.name, lib.lef_path.display());
            }
        }
        return Ok(o.to_vec());
    }
    if check == "abut" {
        if let Some(sub) = &lib.desc.qa.abut_cells {
            for c in sub {
                if !all.contains(c) {
                    bail!("{}: abut_cells names {c}, which is not in {}", lib.desc_path.display(), lib.lef_path.display());
                }
            }
            return Ok(sub.clone());
        }
    }
    Ok(all)
}

/// Runs `checks` in order; nothing is written here.
pub fn run_checks(checks: &[&str], lib: &Lib, only: Option<&[String]>, work: &Path) -> Result<Vec<Report>> {
    let mut out = vec![];
    for c in checks {
        let cells = cells_for(c, lib, only)?;
        out.push(run_check(c, lib, &cells, work)?);
    }
    Ok(out)
}

/// Where `olrow qa` writes: the reports' folder, and optionally a Markdown findings
/// summary and a short JSON summary.
#[derive(Clone, Debug, Default)]
pub struct Outputs {
    pub dir: PathBuf,
    pub md: Option<PathBuf>,
    pub summary: Option<PathBuf>,
}

fn remove(p: &Path) -> Result<()> {
    if p.exists() {
        std::fs::remove_file(p).map_err(|e| anyhow::anyhow!("cannot remove the old output {}: {e}", p.display()))?;
    }
    Ok(())
}

/// The library name a description states, read leniently (any TOML with
/// `[library] name`), for removing old reports before the description is validated.
fn library_name(desc: &Path) -> Option<String> {
    let v: toml::Value = toml::from_str(&std::fs::read_to_string(desc).ok()?).ok()?;
    v.get("library")?.get("name")?.as_str().map(str::to_string)
}

/// Removes what an earlier run left for these checks: the Markdown and JSON summaries,
/// the reports under the library's name and any report in `dir` written from the same
/// template (by its `inputs.template`); for a template too broken to name its library,
/// these checks' reports of every library in `dir`.
pub fn remove_stale(p: &Paths, checks: &[&str], out: &Outputs) -> Result<()> {
    for f in out.md.iter().chain(out.summary.iter()) {
        remove(f)?;
    }
    let name = library_name(&p.desc);
    let Ok(libs) = std::fs::read_dir(&out.dir) else { return Ok(()) };
    for d in libs.flatten().filter(|d| d.path().is_dir()) {
        let this_lib = name.as_deref().is_none_or(|n| d.file_name().to_string_lossy() == n);
        for c in checks {
            let f = d.path().join(format!("{c}.json"));
            if this_lib || same_template(&f, &p.desc) {
                remove(&f)?;
            }
        }
    }
    Ok(())
}

/// Whether the report `f` was written from the template `desc`.
fn same_template(f: &Path, desc: &Path) -> bool {
    let v = std::fs::read_to_string(f).ok().and_then(|t| serde_json::from_str::<serde_json::Value>(&t).ok());
    v.is_some_and(|v| v["inputs"]["template"].as_str() == Some(&desc.to_string_lossy()))
}

/// What `olrow qa` does: removes what a previous run left for these checks (reports,
/// Markdown and JSON summaries), validates the inputs, runs every check, and only then
/// writes the reports and summaries (each through a temporary file and a rename). Any
/// error leaves none of them behind. Returns each report with its path
/// (`dir/<library>/<check>.json`).
pub fn run_and_write(p: &Paths, checks: &[&str], only: Option<&[String]>, out: &Outputs) -> Result<Vec<(Report, PathBuf)>> {
    remove_stale(p, checks, out)?;
    let lib = Lib::load(p)?;
    let reports = run_checks(checks, &lib, only, &out.dir.join(&lib.name).join("work"))?;
    let paths = report::write_all(&out.dir, &reports)?;
    let refs: Vec<&Report> = reports.iter().collect();
    if let Some(m) = &out.md {
        report::write_atomic(m, &report::markdown(&refs, &lib.desc.qa.report_notes, 3))?;
    }
    if let Some(m) = &out.summary {
        report::write_atomic(m, &(serde_json::to_string_pretty(&report::summary_json(&refs))? + "\n"))?;
    }
    Ok(reports.into_iter().zip(paths).collect())
}
