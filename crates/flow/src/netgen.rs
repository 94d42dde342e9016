//! netgen LVS with the kit's set-up (or `flow/netgen/setup_c.tcl` for C netlists).

use crate::*;
use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

/// netgen setup to use.
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum LvsSetup {
    /// The kit's `sky130A_setup.tcl`.
    Kit,
    /// `flow/netgen/setup_c.tcl`: the kit's setup plus `ignore class c` (C netlists).
    IgnoreC,
    /// Any other setup file.
    Custom(PathBuf),
}

/// LVS outcome. `matched_uniquely` is true only when netgen's final result is exactly
/// "Circuits match uniquely." (no property errors, no pin-matching failure).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct LvsResult {
    pub matched_uniquely: bool,
    /// The report text from `Final result:` to its end.
    pub summary: String,
    /// netgen's report (`<layout_cell>.lvs.txt`; a `.json` sits beside it).
    pub report: PathBuf,
}

/// netgen LVS with the kit setup.
pub fn lvs(
    layout_netlist: &Path,
    layout_cell: &str,
    schematic: &Path,
    schematic_cell: &str,
    work: &Path,
) -> Result<LvsResult> {
    lvs_with(
        layout_netlist,
        layout_cell,
        schematic,
        schematic_cell,
        work,
        &LvsSetup::Kit,
    )
}

/// netgen LVS (`netgen -batch lvs "<layout> <cell>" "<schematic> <cell>" <setup> <report> -json`).
/// A mismatch is an `Ok` with `matched_uniquely == false`; an `Err` means netgen did not run
/// to a final result.
pub fn lvs_with(
    layout_netlist: &Path,
    layout_cell: &str,
    schematic: &Path,
    schematic_cell: &str,
    work: &Path,
    setup: &LvsSetup,
) -> Result<LvsResult> {
    let lay = need_file(layout_netlist, "layout netlist")?;
    let sch = need_file(schematic, "schematic netlist")?;
    let setup = match setup {
        LvsSetup::Kit => need_file(&netgen_setup(), "netgen setup")?,
        LvsSetup::IgnoreC => script("netgen/setup_c.tcl")?,
        LvsSetup::Custom(p) => need_file(p, "netgen setup")?,
    };
    let work = make_dir(work)?;
    for (p, c) in [(&lay, layout_cell), (&sch, schematic_cell)] {
        let s = format!("{} {}", p.display(), c);
        if s.contains(|ch: char| "{}\"[]$\\".contains(ch))
            || p.display().to_string().contains(char::is_whitespace)
            || c.contains(char::is_whitespace)
        {
            bail!("netgen LVS: path or cell name unusable in a Tcl list: `{s}`");
        }
    }
    let base = stem(layout_cell);
    let rep_tmp = work.join(format!("{base}.lvs.tmp.txt"));
    let json_tmp = work.join(format!("{base}.lvs.tmp.json"));
    let report = work.join(format!("{base}.lvs.txt"));
    let json = work.join(format!("{base}.lvs.json"));
    let log = work.join(format!("{base}.netgen.log"));
    let _ = fs::remove_file(&rep_tmp);
    let _ = fs::remove_file(&json_tmp);
    let what = format!(
        "netgen LVS of cell `{layout_cell}` ({}) against `{schematic_cell}` ({})",
        lay.display(),
        sch.display()
    );
    let mut cmd = Command::new("netgen");
    cmd.arg("-batch")
        .arg("lvs")
        .arg(format!("{} {}", lay.display(), layout_cell))
        .arg(format!("{} {}", sch.display(), schematic_cell))
        .arg(&setup)
        .arg(&rep_tmp)
        .arg("-json");
    let r = run(cmd, &work, &log, &what)?;
    check(&r, &what, &log)?;
    let text = fs::read_to_string(&rep_tmp).map_err(|e| {
        anyhow!(
            "{what}: no report {} ({e}); log {}:\n{}",
            rep_tmp.display(),
            log.display(),
            tail(&r.text, 25)
        )
    })?;
    let Some(i) = text.rfind("Final result:") else {
        bail!(
            "{what}: no `Final result:` in {}; log {}:\n{}",
            rep_tmp.display(),
            log.display(),
            tail(&r.text, 25)
        );
    };
    let summary = text[i..].trim().to_string();
    let matched_uniquely = summary_matches(&summary);
    fs::rename(&rep_tmp, &report)
        .with_context(|| format!("cannot rename to {}", report.display()))?;
    if json_tmp.exists() {
        fs::rename(&json_tmp, &json)
            .with_context(|| format!("cannot rename to {}", json.display()))?;
    }
    Ok(LvsResult {
        matched_uniquely,
        summary,
        report,
    })
}

pub(crate) fn summary_matches(summary: &str) -> bool {
    let body = summary.trim_start_matches("Final result:");
    let lines: Vec<&str> = body
        .lines()
        .map(str::trim)
        .filter(|l| !l.is_empty() && *l != ".")
        .collect();
    lines == ["Circuits match uniquely."]
}

#[cfg(test)]
mod unit {
    use super::*;

    #[test]
    fn netgen_summary() {
        assert!(summary_matches(
            "Final result: Circuits match uniquely.\n.\n"
        ));
        assert!(!summary_matches(
            "Final result: Circuits match uniquely.\nProperty errors were found.\n"
        ));
        assert!(!summary_matches("Final result: Netlists do not match.\n"));
        assert!(!summary_matches(
            "Final result: Top level cell failed pin matching.\n"
        ));
    }
}
