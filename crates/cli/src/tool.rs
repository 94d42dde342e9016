//! `olrow tool ...`: one peer-tool run on any GDS, printing its parsed result as JSON
//! (the Makefile's drc-magic, drc-klayout, extract, lvs and spice targets).

use anyhow::{bail, Result};
use olrow_flow::ExtractMode;
use std::path::{Path, PathBuf};

const USAGE: &str = "olrow tool magic-drc GDS TOP | klayout-drc GDS TOP | extract GDS TOP lvs|c|rc [flat|flat-top] | \
lvs LAYOUT.spice CELL SCHEMATIC CELL | spice DECK";

pub fn run(args: &[String], work: &Path) -> Result<bool> {
    let a: Vec<&str> = args.iter().map(String::as_str).collect();
    let p = PathBuf::from;
    let json = match a.as_slice() {
        ["magic-drc", g, top] => {
            let r = olrow_flow::magic_drc(&p(g), top, work)?;
            return print(&r, r.is_clean());
        }
        ["klayout-drc", g, top] => {
            let r = olrow_flow::klayout_drc(&p(g), top, work)?;
            return print(&r, r.is_clean());
        }
        ["extract", g, top, mode, flat @ ..] if flat.len() <= 1 => {
            let f = match flat.first().copied() {
                None => olrow_flow::Flatten::No,
                Some("flat") => olrow_flow::Flatten::KeepLabels,
                Some("flat-top") => olrow_flow::Flatten::TopLabels,
                Some(o) => bail!("flattening `{o}`: expected flat or flat-top"),
            };
            let m = match *mode {
                "lvs" => ExtractMode::Lvs,
                "c" => ExtractMode::C,
                "rc" => ExtractMode::Rc,
                _ => bail!("extraction mode `{mode}`: expected lvs, c or rc"),
            };
            // Every result is printed (warnings, the per-net capacitance check of mode rc);
            // the exit code says whether `extract` would accept it.
            let x = olrow_flow::extract_full(&p(g), top, work, m, f)?;
            let ok = x.caps.as_ref().is_none_or(|c| c.pass()) && !x.warnings.iter().any(|w| w.contains(olrow_flow::OPEN_LABEL_WARNING));
            return print(&x, ok);
        }
        ["lvs", lay, lc, sch, sc] => {
            let r = olrow_flow::lvs(&p(lay), lc, &p(sch), sc, work)?;
            return print(&r, r.matched_uniquely);
        }
        ["spice", deck] => serde_json::to_value(olrow_flow::ngspice(&p(deck), work)?)?,
        _ => bail!("usage: {USAGE}"),
    };
    println!("{}", serde_json::to_string_pretty(&json)?);
    Ok(true)
}

fn print<T: serde::Serialize>(r: &T, ok: bool) -> Result<bool> {
    println!("{}", serde_json::to_string_pretty(r)?);
    Ok(ok)
}
