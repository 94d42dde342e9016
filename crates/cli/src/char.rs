//! `olrow char`: characterization of every cell with ngspice on its RC-extracted netlist,
//! Liberty at tt and ss (lib/), and the checks that keep the committed Liberty honest:
//! `olrow char --check` regenerates the Liberty text from the committed measurement data
//! (lib/<lib>.char.json) and compares it with the committed files, re-simulates one arc per
//! cell at tt (within 10 % of its table), and runs the damaged copies tests/cases/char_*.toml
//! (a Liberty delay halved), each of which the re-simulation comparison must catch.

use anyhow::{anyhow, Context, Result};
use std::path::Path;

/// The specify delay of a cell's Verilog model: from the committed tt measurements, if any
/// (first arc, middle grid point).
pub fn spec_delay(root: &Path, cell: &str) -> Result<Option<olrow_views::verilog::PathDelay>> {
    let (t, _) = olrow_tech::ours()?;
    if !olrow_char::data_path(root, &t.library.name).exists() {
        return Ok(None);
    }
    let data = olrow_char::load(root, &t.library.name)?;
    let Some(d) = data.first().and_then(|c| c.cells.iter().find(|d| d.cell == cell)) else { return Ok(None) };
    let a = &d.arcs[0];
    Ok(Some(olrow_views::verilog::PathDelay { rise_ns: a.cell_rise[1][1], fall_ns: a.cell_fall[1][1] }))
}

/// Every committed Liberty file (path, text) regenerated from the measurement data.
pub fn liberty_files(root: &Path) -> Result<Vec<(std::path::PathBuf, String)>> {
    let (t, _) = olrow_tech::ours()?;
    let lib = t.library.name.clone();
    let data = olrow_char::load(root, &lib)?;
    let sources: std::collections::BTreeMap<String, olrow_gen::symbolic::Source> = olrow_gen::library::load_all(root)?.into_iter().collect();
    let (tt, rr) = olrow_tech::ours()?;
    let names: Vec<String> = olrow_gen::build(&tt, &rr)?.lib.cells.iter().map(|c| c.name.clone()).collect();
    let cells: Vec<(String, String, Option<String>)> = names
        .iter()
        .map(|n| match sources.get(n) {
            Some(s) => (n.clone(), s.kind.clone(), Some(s.function.clone()).filter(|f| f.contains('='))),
            None => (n.clone(), "none".into(), None),
        })
        .collect();
    data.iter().map(|c| Ok((root.join("lib").join(olrow_char::liberty::file_name(&lib, c)), olrow_char::liberty::write(root, &lib, c, &cells)?))).collect()
}

#[derive(serde::Deserialize)]
struct Case {
    #[allow(dead_code)]
    caught_by: String,
    cell: String,
    pin: String,
    table: String,
}

pub fn run(args: &[String]) -> Result<bool> {
    let root = olrow_tech::root();
    let build = root.join("build");
    let (t, _) = olrow_tech::ours()?;
    let lib = t.library.name.clone();
    let t0 = std::time::Instant::now();
    if args.first().is_some_and(|a| a == "--check") {
        let mut ok = true;
        for (p, text) in liberty_files(&root)? {
            let old = std::fs::read_to_string(&p).unwrap_or_default();
            let same = old == text;
            ok &= same;
            println!("{} liberty {} {}", if same { "PASS" } else { "FAIL" }, p.display(), if same { "equals the text regenerated from the committed data" } else { "differs from the regenerated text" });
        }
        let tt = &liberty_files(&root)?[0];
        let committed = std::fs::read_to_string(&tt.0)?;
        let res = olrow_char::resim_check(&build, &committed)?;
        for (cell, tab, sim, pass) in &res {
            ok &= pass;
            println!("{} resim {cell}: table {tab} ns, re-simulated {sim} ns ({:+.1} %, bound {:.0} %)", if *pass { "PASS" } else { "FAIL" }, (tab - sim) / sim * 100.0, olrow_char::RESIM_TOL * 100.0);
        }
        // Damaged copies: the same comparison against a Liberty with one delay halved.
        let dir = root.join("tests/cases");
        let mut cases: Vec<_> = std::fs::read_dir(&dir)?.filter_map(|e| e.ok().map(|e| e.path())).filter(|p| p.file_name().is_some_and(|n| n.to_string_lossy().starts_with("char_")) && p.extension().is_some_and(|x| x == "toml")).collect();
        cases.sort();
        if cases.is_empty() {
            ok = false;
            println!("FAIL damaged: no tests/cases/char_*.toml");
        }
        for p in cases {
            let c: Case = toml_lite(&p)?;
            let bad = olrow_char::halve_first(&committed, &c.cell, &c.pin, &c.table)?;
            let tab = olrow_char::liberty::table_value(&bad, &c.cell, &c.pin, &c.table, 1, 1)?;
            let (_, _, sim, _) = res.iter().find(|r| r.0 == c.cell).ok_or_else(|| anyhow!("{}: cell {} not re-simulated", p.display(), c.cell))?;
            let caught = ((tab - sim) / sim).abs() > olrow_char::RESIM_TOL;
            ok &= caught;
            println!("{} damaged {}: halved table {tab} ns vs re-simulated {sim} ns: {}", if caught { "PASS" } else { "FAIL" }, p.display(), if caught { "caught" } else { "NOT caught" });
        }
        println!("char --check: {:.0} s", t0.elapsed().as_secs_f64());
        return Ok(ok);
    }
    // The Liberty text rewritten from the committed data alone (after the cell list changed).
    if args.first().is_some_and(|a| a == "--liberty") {
        for (p, text) in liberty_files(&root)? {
            std::fs::write(&p, text).with_context(|| format!("writing {}", p.display()))?;
            eprintln!("olrow char: wrote {}", p.display());
        }
        return Ok(true);
    }
    let machine = olrow_char::report::Machine::here(olrow_signoff::jobs::workers());
    let (data, times) = olrow_char::characterize_timed(&build)?;
    let wall = t0.elapsed().as_secs_f64();
    std::fs::write(root.join("reports/char_bench.md"), olrow_char::report::render(&machine, wall, &times))?;
    std::fs::create_dir_all(root.join("lib"))?;
    std::fs::write(olrow_char::data_path(&root, &lib), serde_json::to_string_pretty(&data)? + "\n")?;
    for (p, text) in liberty_files(&root)? {
        std::fs::write(&p, text).with_context(|| format!("writing {}", p.display()))?;
        eprintln!("olrow char: wrote {}", p.display());
    }
    println!("char: full characterization {wall:.0} s on {} workers", olrow_signoff::jobs::workers());
    Ok(true)
}

fn toml_lite(p: &Path) -> Result<Case> {
    let mut m = std::collections::BTreeMap::new();
    for l in std::fs::read_to_string(p)?.lines() {
        if let Some((k, v)) = l.split_once('=') {
            if !l.trim_start().starts_with('#') {
                m.insert(k.trim().to_string(), v.trim().trim_matches('"').to_string());
            }
        }
    }
    let g = |k: &str| m.get(k).cloned().ok_or_else(|| anyhow!("{}: no {k}", p.display()));
    Ok(Case { caught_by: g("caught_by")?, cell: g("cell")?, pin: g("pin")?, table: g("table")? })
}
