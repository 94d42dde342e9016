//! `olrow char`: characterization of every cell with ngspice on its RC-extracted netlist,
//! Liberty at tt, ss and ff (lib/), and the checks that keep the committed Liberty honest:
//! `olrow char --check` regenerates the Liberty text from the committed measurement data
//! (lib/<lib>.char.json) and compares it with the committed files, re-measures one arc per
//! cell and corner at a grid point chosen by a printed seed (within 10 % of its table; see
//! `olrow_char::resim`) and checks by simulation the setup/hold stated for one input rail of
//! each power-clocked cell and corner, and runs the damaged copies tests/cases/char_*.toml (a
//! Liberty delay halved, a constraint changed), each of which must be caught.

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
    caught_by: String,
    cell: String,
    pin: String,
    table: String,
    /// char.constraint: the value the constraint is set to.
    value: Option<f64>,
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
        let only: Option<Vec<String>> = args.iter().position(|a| a == "--cells").and_then(|i| args.get(i + 1)).map(|l| l.split(',').map(str::to_string).collect());
        ok &= resim_and_damaged(&root, &build, only.as_deref())?;
        println!("char --check: {:.0} s", t0.elapsed().as_secs_f64());
        return Ok(ok);
    }
    if args.first().is_some_and(|a| a == "--liberty") {
        // The Liberty text again from the committed data (after a change to the writer).
        for (p, text) in liberty_files(&root)? {
            std::fs::write(&p, text).with_context(|| format!("writing {}", p.display()))?;
            eprintln!("olrow char: wrote {}", p.display());
        }
        return Ok(true);
    }
    if let Some(list) = args.iter().position(|a| a == "--cells").and_then(|i| args.get(i + 1)) {
        // Some cells again (after a layout change), merged into the committed data.
        let only: Vec<String> = list.split(',').map(str::to_string).collect();
        let (new, _) = olrow_char::characterize_only(&build, Some(&only))?;
        let data = olrow_char::merge_data(olrow_char::load(&root, &lib)?, new)?;
        olrow_flow::write_atomic(&olrow_char::data_path(&root, &lib), (serde_json::to_string_pretty(&data)? + "\n").as_bytes())?;
        for (p, text) in liberty_files(&root)? {
            olrow_flow::write_atomic(&p, text.as_bytes())?;
            eprintln!("olrow char: wrote {}", p.display());
        }
        println!("char: {} cells in {:.0} s", only.len(), t0.elapsed().as_secs_f64());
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

/// The committed Liberty text of each corner.
fn committed_by_corner(root: &Path) -> Result<std::collections::BTreeMap<String, String>> {
    let (t, _) = olrow_tech::ours()?;
    let data = olrow_char::load(root, &t.library.name)?;
    data.iter().map(|c| Ok((c.corner.clone(), std::fs::read_to_string(root.join("lib").join(olrow_char::liberty::file_name(&t.library.name, c)))?))).collect()
}

/// The re-measurement (one arc per cell and corner, grid point and arc chosen by a printed
/// seed) against the committed tables, then the damaged copies tests/cases/char_*.toml: each
/// halves its table at the point its cell was re-measured at (tt) and must fail the comparison.
fn resim_and_damaged(root: &Path, build: &Path, only: Option<&[String]>) -> Result<bool> {
    let seed = olrow_char::resim::seed();
    println!("resim seed {seed} (OLROW_RESIM_SEED={seed} replays the same choices)");
    let libs = committed_by_corner(root)?;
    let res = olrow_char::resim_only(build, seed, &libs, only)?;
    if only.is_some() {
        println!("resim of {} cells only: no damaged copies", res.len() / olrow_signoff::sims::CORNERS.len());
    }
    let mut ok = true;
    for r in &res {
        let (pin, table) = &r.chosen;
        let tab = olrow_char::liberty::table_value(&libs[&r.corner], &r.cell, pin, table, r.ij.0, r.ij.1)?;
        let sim = r.values[&r.chosen];
        let pass = ((tab - sim) / sim).abs() <= olrow_char::RESIM_TOL;
        ok &= pass;
        println!("{} resim {} {} {pin} {table} at ({}, {} fF): table {tab} ns, re-measured {sim:.5} ns ({:+.1} %, bound {:.0} %)", if pass { "PASS" } else { "FAIL" }, r.corner, r.cell, r.point.0, r.point.1, (tab - sim) / sim * 100.0, olrow_char::RESIM_TOL * 100.0);
        if let Some(v) = &r.constraint {
            ok &= v.pass();
            println!("{} constraint {} {} {}", if v.pass() { "PASS" } else { "FAIL" }, r.corner, r.cell, verdict_text(v));
        }
    }
    if only.is_some() {
        return Ok(ok);
    }
    let mut cases: Vec<_> = std::fs::read_dir(root.join("tests/cases"))?.filter_map(|e| e.ok().map(|e| e.path())).filter(|p| p.file_name().is_some_and(|n| n.to_string_lossy().starts_with("char_")) && p.extension().is_some_and(|x| x == "toml")).collect();
    cases.sort();
    if cases.is_empty() {
        println!("FAIL damaged: no tests/cases/char_*.toml");
        return Ok(false);
    }
    for p in cases {
        let c: Case = toml_lite(&p)?;
        if c.caught_by == "char.constraint" {
            ok &= damaged_constraint(build, &libs["tt"], &c, &p)?;
            continue;
        }
        let r = res.iter().find(|r| r.cell == c.cell && r.corner == "tt").ok_or_else(|| anyhow!("{}: cell {} not re-measured", p.display(), c.cell))?;
        let bad = olrow_char::halve_at(&libs["tt"], &c.cell, &c.pin, &c.table, r.ij.0, r.ij.1)?;
        let tab = olrow_char::liberty::table_value(&bad, &c.cell, &c.pin, &c.table, r.ij.0, r.ij.1)?;
        let sim = *r.values.get(&(c.pin.clone(), c.table.clone())).ok_or_else(|| anyhow!("{}: {} {} not re-measured", p.display(), c.pin, c.table))?;
        let caught = ((tab - sim) / sim).abs() > olrow_char::RESIM_TOL;
        ok &= caught;
        println!("{} damaged {}: halved table {tab} ns vs re-measured {sim:.5} ns: {}", if caught { "PASS" } else { "FAIL" }, p.display(), if caught { "caught" } else { "NOT caught" });
    }
    Ok(ok)
}

/// What a constraint check found: per constraint the stated value and the two runs around it.
fn verdict_text(v: &olrow_char::constraint::Verdict) -> String {
    let side = |(x, loose, tight): (f64, bool, bool)| {
        let m = olrow_char::constraint::margin(x);
        format!("{x} ns (at {:.4} ns {}, at {:.4} ns {})", x + m, if loose { "passes" } else { "FAILS" }, x - m, if tight { "fails" } else { "PASSES" })
    };
    format!("{}: setup {}; hold {}", v.rail, side(v.setup), side(v.hold))
}

/// A damaged constraint (tests/cases/char_*.toml with caught_by = "char.constraint"): the tt
/// Liberty with `table` (e.g. setup_falling) of `cell`/`pin` set to `value`; the check by
/// simulation of the stated setup/hold must fail.
fn damaged_constraint(build: &Path, tt: &str, c: &Case, p: &Path) -> Result<bool> {
    let value = c.value.ok_or_else(|| anyhow!("{}: no value", p.display()))?;
    let bad = olrow_char::liberty::set_constraint(tt, &c.cell, &c.pin, &c.table, value)?;
    let v = olrow_char::check_constraint(build, &c.cell, &c.pin, olrow_signoff::sims::CORNERS[0], &bad)?;
    let caught = !v.pass();
    println!("{} damaged {}: {} {}: {}", if caught { "PASS" } else { "FAIL" }, p.display(), c.table, if caught { "caught" } else { "NOT caught" }, verdict_text(&v));
    Ok(caught)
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
    let value = m.get("value").map(|v| v.parse()).transpose()?;
    Ok(Case { caught_by: g("caught_by")?, cell: g("cell")?, pin: g("pin")?, table: g("table")?, value })
}
