//! ngspice batch runs and their `.meas` results.

use crate::*;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::Path;
use std::process::Command;

/// Prepares `dir` for ngspice runs: the kit's spinit as `.spiceinit` plus one OpenMP thread
/// and the KLU solver.
/// ngspice defaults to two threads that spin at their barriers; with a run per worker on
/// every core they are descheduled mid-barrier and a run takes many times longer.
/// ngspice 45 is built with KLU but starts with Sparse 1.3: on the extracted 4-bit reversible
/// adder (about 1500 devices, 12850 capacitors) KLU ran the transient 3 times faster with the
/// same result (6 ns: 16.7 s against 49.6 s of CPU, measured 2026-12-16).
pub fn spice_init(dir: &Path) -> Result<()> {
    let dir = make_dir(dir)?;
    let src = need_file(&spinit(), "kit spinit")?;
    let kit = fs::read_to_string(&src).with_context(|| format!("cannot read {}", src.display()))?;
    write_atomic(&dir.join(".spiceinit"), format!("{kit}\n* olrow: one thread per ngspice run, KLU solver\nset num_threads=1\noption klu\n").as_bytes())
}

/// Run `deck` with `ngspice -b` in `work` (preparing `work` with [`spice_init`] if it
/// has no `.spiceinit`) and return every `.meas` / `meas` result of the deck
/// (names lower-case, as ngspice prints them). Fails, naming the deck, when ngspice exits
/// non-zero, prints an `Error` line, a measurement fails, or a declared measurement has no
/// value. Log: `work/<deck stem>.ngspice.log`.
pub fn ngspice(deck: &Path, work: &Path) -> Result<BTreeMap<String, f64>> {
    let deck = need_file(deck, "ngspice deck")?;
    let work = make_dir(work)?;
    if !work.join(".spiceinit").exists() {
        spice_init(&work)?;
    }
    let deck_text =
        fs::read_to_string(&deck).with_context(|| format!("cannot read {}", deck.display()))?;
    let declared = declared_meas(&deck_text);
    let dstem = deck
        .file_stem()
        .map(|s| s.to_string_lossy().into_owned())
        .unwrap_or_else(|| "deck".into());
    let log = work.join(format!("{}.ngspice.log", stem(&dstem)));
    let what = format!("ngspice run of {}", deck.display());
    let mut cmd = Command::new("ngspice");
    cmd.arg("-b").arg(&deck);
    let r = run(cmd, &work, &log, &what)?;
    check(&r, &what, &log)?;
    parse_ngspice_log(&r.text, &declared)
        .map_err(|e| anyhow!("{what}: {e}; log {}:\n{}", log.display(), tail(&r.text, 25)))
}

/// Names of the measurements a deck declares (`.meas[ure] <an> <name> ...` and control-block
/// `meas[ure] <an> <name> ...`), lower-case.
pub fn declared_meas(deck: &str) -> BTreeSet<String> {
    let mut out = BTreeSet::new();
    for line in deck.lines() {
        let l = line.trim().to_ascii_lowercase();
        let toks: Vec<&str> = l.split_whitespace().collect();
        if toks.len() >= 3 && matches!(toks[0], ".meas" | ".measure" | "meas" | "measure") {
            out.insert(toks[2].to_string());
        }
    }
    out
}

/// Collect `name = value` lines for the declared measurements from ngspice output.
pub fn parse_ngspice_log(text: &str, declared: &BTreeSet<String>) -> Result<BTreeMap<String, f64>> {
    let mut problems = Vec::new();
    let mut res = BTreeMap::new();
    for line in text.lines() {
        let t = line.trim();
        if t.starts_with("Error")
            || t.starts_with("ERROR")
            || t.contains("failed!")
            || t.contains("Timestep too small")
            || t.contains("simulation(s) aborted")
        {
            problems.push(t.to_string());
        }
        if let Some((name, rest)) = t.split_once('=') {
            let name = name.trim().to_ascii_lowercase();
            if declared.contains(&name) {
                if let Some(v) = rest.split_whitespace().next() {
                    if let Ok(x) = v.parse::<f64>() {
                        res.insert(name, x);
                    }
                }
            }
        }
    }
    if !problems.is_empty() {
        bail!("ngspice reported:\n{}", problems.join("\n"));
    }
    let missing: Vec<&String> = declared.iter().filter(|n| !res.contains_key(*n)).collect();
    if !missing.is_empty() {
        bail!("no value for measurement(s) {:?}", missing);
    }
    Ok(res)
}

#[cfg(test)]
mod unit {
    use super::*;

    #[test]
    fn ngspice_parse() {
        let d: BTreeSet<String> =
            declared_meas(".meas tran tphl trig v(a) val=1\n.MEAS TRAN Vmax max v(y)\n");
        let log = "tphl                =  3.4e-11 targ=  1.0e-09 trig=  1.0e-09\nvmax = 1.87 at= 1e-9\nStack = 0 bytes\n";
        let r = parse_ngspice_log(log, &d).unwrap();
        assert_eq!(r["tphl"], 3.4e-11);
        assert_eq!(r["vmax"], 1.87);
        assert!(!r.contains_key("stack"));
        assert!(parse_ngspice_log("tphl = 1\n .meas tran vmax max v(y) failed!\n", &d).is_err());
        assert!(parse_ngspice_log("tphl = 1\n", &d).is_err());
    }
}
