//! `olrow-qa`: the QA kit. Seven checks, each run on a library given as GDS + LEF +
//! template description ([`Paths`] / [`Lib`]), each producing one JSON [`Report`]
//! (schema `olrow-qa/1`, see the README section "QA kit"):
//!
//! | check | module |
//! |---|---|
//! | `yield`  | [`yield_`]: single contacts where two fit, spacings under the relaxed table |
//! | `abut`   | [`abut`]: every ordered pair in every row orientation pair, Magic + KLayout DRC, batched |
//! | `grid`   | [`grid`]: whole sites, row height, 5 nm grid, pins on tracks, rails |
//! | `well`   | [`well`]: n-well and implant continuity across abutments, tap reach (LU.2/LU.3) |
//! | `lefgds` | [`lefgds`]: LEF size, pins inside same-named GDS pin shapes, OBS covers metal |
//! | `vpc`    | [`vpc`]: VPC alone on its mid-height 0.48 um met1 rail (n/a without VPC) |
//! | `access` | [`access`]: >= 2 distinct met1/met2 access points per signal pin (maze router) |
//!
//! Inputs are validated before any check runs ([`Lib::load`]: missing or truncated GDS,
//! LEF that does not parse, LEF cell missing from the GDS are errors naming the file);
//! reports are written only when every requested check has finished, each through a
//! temporary file and a rename.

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
use std::path::Path;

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

/// What `olrow qa` does: validates the inputs, removes the reports a previous run left for
/// these checks, runs every check, and only then writes the reports (each through a
/// temporary file and a rename). Any error leaves no report of these checks behind.
/// Returns each report with its path (`out/<library>/<check>.json`).
pub fn run_and_write(p: &Paths, checks: &[&str], only: Option<&[String]>, out: &Path) -> Result<Vec<(Report, std::path::PathBuf)>> {
    let desc = desc::Desc::load(&p.desc)?;
    for c in checks {
        let old = Report::path(out, &desc.library.name, c);
        if old.exists() {
            std::fs::remove_file(&old).map_err(|e| anyhow::anyhow!("cannot remove the old report {}: {e}", old.display()))?;
        }
    }
    let lib = Lib::load(p)?;
    let reports = run_checks(checks, &lib, only, &out.join(&lib.name).join("work"))?;
    let paths = report::write_all(out, &reports)?;
    Ok(reports.into_iter().zip(paths).collect())
}
