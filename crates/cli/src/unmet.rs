//! The list of figures not yet met (`UNMET.md`) and the probes that measure them.
//!
//! `olrow unmet` prints the list. Each row names a command; `olrow probe ...` commands measure
//! one figure, print `measured: <value>` as their last line and exit 0 when the figure is met,
//! 1 when it is not. The test `crates/cli/tests/unmet.rs` runs every row's command: a row whose
//! figure is met, or whose measured value changed, fails it, so the list stays true.

use anyhow::{bail, Context, Result};
use std::path::Path;

/// One row of UNMET.md.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub figure: String,
    pub target: String,
    pub measured: String,
    pub command: String,
    pub issue: String,
}

const HEADER: [&str; 5] = ["figure", "target", "measured", "command", "issue"];

/// Reads the one table of `path`; a malformed table is an error naming the file and line.
pub fn read(path: &Path) -> Result<Vec<Row>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read", path.display()))?;
    parse(&text).with_context(|| path.display().to_string())
}

pub fn parse(text: &str) -> Result<Vec<Row>> {
    let mut rows = vec![];
    let mut header_seen = false;
    for (i, line) in text.lines().enumerate() {
        let line = line.trim();
        if !line.starts_with('|') {
            continue;
        }
        let cells = split_row(line);
        if !header_seen {
            let names: Vec<String> = cells.iter().map(|c| c.to_lowercase()).collect();
            if names != HEADER {
                bail!("line {}: the table header must be | {} |", i + 1, HEADER.join(" | "));
            }
            header_seen = true;
            continue;
        }
        if cells.iter().all(|c| c.chars().all(|ch| ch == '-' || ch == ':')) {
            continue;
        }
        if cells.len() != HEADER.len() || cells.iter().any(|c| c.is_empty()) {
            bail!("line {}: a row needs {} non-empty columns ({})", i + 1, HEADER.len(), HEADER.join(", "));
        }
        let command = cells[3].trim_matches('`').to_string();
        rows.push(Row { figure: cells[0].clone(), target: cells[1].clone(), measured: cells[2].clone(), command, issue: cells[4].clone() });
    }
    if !header_seen {
        bail!("no table (header | {} |)", HEADER.join(" | "));
    }
    Ok(rows)
}

fn split_row(line: &str) -> Vec<String> {
    let inner = line.trim_matches('|');
    inner.split('|').map(|c| c.trim().to_string()).collect()
}

/// `olrow unmet`: prints the list (or "UNMET: none").
pub fn run(root: &Path) -> Result<bool> {
    print!("{}", render(&read(&root.join("UNMET.md"))?));
    Ok(true)
}

pub fn render(rows: &[Row]) -> String {
    if rows.is_empty() {
        return "UNMET: none\n".into();
    }
    let mut s = format!("UNMET: {} figure(s) not met yet (UNMET.md)\n", rows.len());
    for r in rows {
        s += &format!("  - {} [{}]: target {}; measured {}\n      measure: {}\n", r.figure, r.issue, r.target, r.measured, r.command);
    }
    s
}

/// `olrow probe KIND ARGS`: measures one figure. Ok(true) = met.
pub fn probe(root: &Path, args: &[String]) -> Result<bool> {
    let (measured, met) = match args {
        [k, cells] if k == "cells" => probe_cells(root, &list(cells))?,
        [k, corner] if k == "corner" => probe_corner(root, corner)?,
        [k, cells] if k == "arcs" => probe_arcs(root, &list(cells))?,
        [k, want] if k == "pullup" => probe_pullup(root, want)?,
        [k, name] if k == "design" => probe_design(root, name)?,
        [k, name, pairs] if k == "spice" => probe_spice(root, name, pairs)?,
        _ => bail!("usage: olrow probe cells STEM[,STEM..] | corner NAME (e.g. ff_n40C_1v95) | arcs STEM[,STEM..] | pullup DEVICE | design NAME | spice NAME PAIRS"),
    };
    println!("measured: {measured}");
    Ok(met)
}

fn list(s: &str) -> Vec<String> {
    s.split(',').filter(|x| !x.is_empty()).map(str::to_string).collect()
}

/// Every view a cell ships: its folder's CDL, LEF, Verilog and datasheet, the library LEF and
/// every corner's Liberty (the symbolic source is behind the library LEF: cells without
/// devices are drawn directly). Measured: the cells that lack any of them; what each lacks
/// goes to stderr.
fn probe_cells(root: &Path, stems: &[String]) -> Result<(String, bool)> {
    let lib = library_name(root)?;
    let lef = std::fs::read_to_string(root.join("lef").join(format!("{lib}.lef"))).unwrap_or_default();
    let libs = liberty_files(root, &lib)?;
    let mut lacking = vec![];
    for stem in stems {
        let name = format!("{lib}__{stem}");
        let mut miss: Vec<String> = ["cdl", "lef", "v", "md"]
            .iter()
            .filter(|e| !root.join("cells").join(stem).join(format!("{name}.{e}")).is_file())
            .map(|e| e.to_string())
            .collect();
        if !lef.contains(&format!("MACRO {name}\n")) {
            miss.push("library LEF".into());
        }
        for (corner, text) in &libs {
            match cell_block(text, &name) {
                None => miss.push(format!("Liberty {corner}")),
                // A reversible cell the Liberty carries without measurements (no arcs).
                Some(b) if b.contains(olrow_char::liberty::UNCHARACTERIZED) => miss.push(format!("Liberty {corner} (not characterized)")),
                Some(_) => {}
            }
        }
        if !miss.is_empty() {
            eprintln!("{name} lacks: {}", miss.join(", "));
            lacking.push(stem.clone());
        }
    }
    let met = lacking.is_empty();
    let m = if met { format!("all {} cells have every view", stems.len()) } else { format!("{} of {} lack views: {}", lacking.len(), stems.len(), lacking.join(", ")) };
    Ok((m, met))
}

/// The corner's Liberty file exists and names every cell the library LEF has.
fn probe_corner(root: &Path, corner: &str) -> Result<(String, bool)> {
    let lib = library_name(root)?;
    let path = root.join("lib").join(format!("{lib}__{corner}.lib"));
    let Ok(text) = std::fs::read_to_string(&path) else {
        return Ok((format!("no Liberty {}", path.strip_prefix(root).unwrap_or(&path).display()), false));
    };
    let lef = std::fs::read_to_string(root.join("lef").join(format!("{lib}.lef"))).with_context(|| format!("lef/{lib}.lef"))?;
    let missing: Vec<&str> = lef
        .lines()
        .filter_map(|l| l.strip_prefix("MACRO "))
        .map(str::trim)
        .filter(|n| cell_block(&text, n).is_none())
        .collect();
    let met = missing.is_empty();
    Ok((if met { format!("{corner}: every cell characterized") } else { format!("{corner}: {} cells missing: {}", missing.len(), missing.join(", ")) }, met))
}

/// Every named cell has timing arcs in every corner's Liberty (not only a dont_use entry).
fn probe_arcs(root: &Path, stems: &[String]) -> Result<(String, bool)> {
    let lib = library_name(root)?;
    let libs = liberty_files(root, &lib)?;
    let mut lacking = vec![];
    for stem in stems {
        let name = format!("{lib}__{stem}");
        let has = |text: &str| cell_block(text, &name).is_some_and(|b| b.contains("timing ("));
        if libs.is_empty() || !libs.iter().all(|(_, t)| has(t)) {
            lacking.push(stem.clone());
        }
    }
    let met = lacking.is_empty();
    Ok((if met { format!("all {} cells have arcs at every corner", stems.len()) } else { format!("{} of {} without arcs: {}", lacking.len(), stems.len(), lacking.join(", ")) }, met))
}

/// The text of `cell (name) { ... }` in a Liberty file (braces balanced).
fn cell_block<'a>(text: &'a str, name: &str) -> Option<&'a str> {
    let start = text.find(&format!("cell ({name})")).or_else(|| text.find(&format!("cell (\"{name}\")")))?;
    let mut depth = 0i32;
    for (i, ch) in text[start..].char_indices() {
        match ch {
            '{' => depth += 1,
            '}' => {
                depth -= 1;
                if depth == 0 {
                    return Some(&text[start..start + i]);
                }
            }
            _ => {}
        }
    }
    None
}

/// The shipped library's PFAL pull-up device (the template's `pfal_pullup`).
fn probe_pullup(root: &Path, want: &str) -> Result<(String, bool)> {
    let t = olrow_tech::load_template(&root.join("tech/olrow_pfal.toml"))?;
    let have = &t.devices.pfal_pullup;
    Ok((format!("{} ships pfal_pullup = \"{have}\"", t.library.name), have == want))
}

/// The section of design `name` in reports/block.md (written by `olrow block`), if any.
fn block_section(root: &Path, name: &str) -> Result<Option<String>> {
    let p = root.join("reports/block.md");
    let text = std::fs::read_to_string(&p).with_context(|| format!("reading {}", p.display()))?;
    let start = format!("<!-- block {name} -->\n");
    Ok(text.split_once(&start).map(|(_, rest)| rest.split("\n<!-- block ").next().unwrap_or("").to_string()))
}

/// Whether the routed block `name` passed every stage of `olrow block`, as its section of
/// reports/block.md says.
fn probe_design(root: &Path, name: &str) -> Result<(String, bool)> {
    Ok(match block_section(root, name)? {
        None => (format!("reports/block.md has no block {name}"), false),
        Some(s) => {
            let failed: Vec<&str> = s.lines().filter(|l| l.contains("| FAIL |")).filter_map(|l| l.split('|').nth(1).map(str::trim)).collect();
            let pass = s.contains("\nOverall: pass") && failed.is_empty();
            (if pass { format!("{name} passes every stage") } else { format!("{name} fails: {}", failed.join(", ")) }, pass)
        }
    })
}

/// Input pairs of the extracted simulation of block `name` (reports/block.md) found correct,
/// against `want` pairs correct at tt and ss each.
fn probe_spice(root: &Path, name: &str, want: &str) -> Result<(String, bool)> {
    let want: usize = want.parse().with_context(|| format!("pairs `{want}`: not a number"))?;
    let Some(s) = block_section(root, name)? else { return Ok((format!("reports/block.md has no block {name}"), false)) };
    let runs = spice_runs(&s);
    let met = ["tt", "ss"].iter().all(|c| runs.iter().any(|(rc, ok, _)| rc == c && *ok >= want));
    let said: Vec<String> = runs.iter().map(|(c, ok, n)| format!("{ok} of {n} pairs correct at {c}")).collect();
    Ok((format!("{name}: {}", if said.is_empty() { "no extracted simulation".into() } else { said.join(", ") }), met))
}

/// (corner, pairs correct, pairs run) of each extracted simulation in a block's section: the
/// every-pair rows ("<k> of <n> pairs correct"), else the CI run's row ("<n> vectors", which
/// counts as correct only when its stage passed).
fn spice_runs(section: &str) -> Vec<(String, usize, usize)> {
    let corner = |label: &str| label.rsplit(", ").next().unwrap_or("").trim_end_matches(')').to_string();
    let rows: Vec<Vec<&str>> = section.lines().filter(|l| l.starts_with("| extracted simulation")).map(|l| l.split('|').map(str::trim).collect()).collect();
    let every: Vec<(String, usize, usize)> = rows
        .iter()
        .filter_map(|c| {
            let (ok, n) = c[2].strip_suffix(" pairs correct")?.split_once(" of ")?;
            Some((corner(c[1]), ok.parse().ok()?, n.parse().ok()?))
        })
        .collect();
    if !every.is_empty() {
        return every;
    }
    // The figures table says "<n> vectors at tt and ss"; each corner's stage row says pass/FAIL
    // and, in its detail, "<k> of <n> pairs correct" (a row without it counts n or 0).
    let Some(n) = rows.iter().find_map(|c| c[2].split_once(" vectors").and_then(|(n, _)| n.parse::<usize>().ok())) else { return vec![] };
    let stated = |d: &str| d.split_once(" pairs correct").and_then(|(k, _)| k.split_once(" of ")).and_then(|(k, m)| Some((k.trim().parse().ok()?, m.trim().parse().ok()?)));
    rows.iter()
        .filter(|c| c[2] == "pass" || c[2] == "FAIL")
        .map(|c| match c.get(4).and_then(|d| stated(d)) {
            Some((k, m)) => (corner(c[1]), k, m),
            None => (corner(c[1]), if c[2] == "pass" { n } else { 0 }, n),
        })
        .collect()
}

fn library_name(root: &Path) -> Result<String> {
    Ok(olrow_tech::load_template(&root.join("tech/olrow_pfal.toml"))?.library.name)
}

fn liberty_files(root: &Path, lib: &str) -> Result<Vec<(String, String)>> {
    let mut out = vec![];
    let prefix = format!("{lib}__");
    for e in std::fs::read_dir(root.join("lib")).context("lib/")? {
        let p = e?.path();
        let name = p.file_name().unwrap_or_default().to_string_lossy().to_string();
        if let Some(corner) = name.strip_prefix(&prefix).and_then(|n| n.strip_suffix(".lib")) {
            out.push((corner.to_string(), std::fs::read_to_string(&p)?));
        }
    }
    out.sort();
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn parses_rows_and_rejects_bad_tables() {
        let t = "# x\n| Figure | Target | Measured | Command | Issue |\n|---|---|---|---|---|\n| a | b | c | `olrow probe corner ff` | #12 |\n";
        let rows = parse(t).unwrap();
        assert_eq!(rows.len(), 1);
        assert_eq!(rows[0].command, "olrow probe corner ff");
        assert!(parse("| a | b |\n").is_err());
        assert!(parse("no table\n").is_err());
        assert!(parse(&format!("{t}| a | | c | d | e |\n")).is_err());
        assert_eq!(render(&[]), "UNMET: none\n");
    }

    #[test]
    fn spice_runs_count_only_correct_pairs() {
        let every = "| extracted simulation (ngspice, RC-extracted, tt) | 5 vectors |\n\
                     | extracted simulation, every pair (ngspice, RC-extracted, tt) | 256 of 256 pairs correct |\n\
                     | extracted simulation, every pair (ngspice, RC-extracted, ss) | 250 of 256 pairs correct |\n";
        assert_eq!(spice_runs(every), vec![("tt".into(), 256, 256), ("ss".into(), 250, 256)]);
        let ci = "| extracted simulation (ngspice, RC-extracted) | 5 vectors at tt and ss |\n\
                  | extracted simulation (ngspice, tt) | pass | 1045.0 | 1116 fJ |\n\
                  | extracted simulation (ngspice, ss) | pass | 1245.0 | 1016 fJ |\n";
        assert_eq!(spice_runs(ci), vec![("tt".into(), 5, 5), ("ss".into(), 5, 5)]);
        let counted = "| extracted simulation (ngspice, RC-extracted) | 5 vectors at tt |\n\
                       | extracted simulation (ngspice, tt) | FAIL | 858.0 | 4 of 5 pairs correct; 1224 fJ per addition; 1 mismatches, first: vector 1 (A=5, B=10): S0 |\n";
        assert_eq!(spice_runs(counted), vec![("tt".into(), 4, 5)]);
        // A failed run counts no pair as correct.
        assert_eq!(spice_runs(&ci.replacen("| pass |", "| FAIL |", 1)), vec![("tt".into(), 0, 5), ("ss".into(), 5, 5)]);
    }

    /// A cell whose Liberty entry is the writer's placeholder for an uncharacterized
    /// reversible cell lacks its Liberty (the damaged copy); with a measured entry it does not.
    #[test]
    fn uncharacterized_liberty_cell_lacks_its_view() {
        let root = std::env::temp_dir().join(format!("olrow_probe_{}", std::process::id()));
        let real = olrow_tech::root();
        let lib = library_name(&real).unwrap();
        let name = format!("{lib}__x_1");
        for d in ["tech", "lef", "lib", "cells/x_1"] {
            std::fs::create_dir_all(root.join(d)).unwrap();
        }
        std::fs::copy(real.join("tech/olrow_pfal.toml"), root.join("tech/olrow_pfal.toml")).unwrap();
        std::fs::write(root.join("lef").join(format!("{lib}.lef")), format!("MACRO {name}\n")).unwrap();
        for e in ["cdl", "lef", "v", "md"] {
            std::fs::write(root.join("cells/x_1").join(format!("{name}.{e}")), "").unwrap();
        }
        let liberty = root.join("lib").join(format!("{lib}__tt_025C_1v80.lib"));
        std::fs::write(&liberty, format!("library (l) {{\n  cell ({name}) {{\n    /* {} */\n  }}\n}}\n", olrow_char::liberty::UNCHARACTERIZED)).unwrap();
        let (m, met) = probe_cells(&root, &["x_1".to_string()]).unwrap();
        assert!(!met && m == "1 of 1 lack views: x_1", "{m}");
        std::fs::write(&liberty, format!("library (l) {{\n  cell ({name}) {{\n    pin (Y_H) {{ timing () {{ }} }}\n  }}\n}}\n")).unwrap();
        let (m, met) = probe_cells(&root, &["x_1".to_string()]).unwrap();
        assert!(met, "{m}");
        std::fs::remove_dir_all(&root).ok();
    }
}
