//! Sign-off of the library: every cell placed between taps and an abutment array through
//! Magic DRC (full) and the kit's KLayout deck; netgen LVS of every cell with devices
//! against its hand-written CDL; every cell's simulation netlist counting each capacitance
//! once (per-net totals against the C netlist); ngspice on the RC-extracted placements at tt and ss;
//! and the damaged copies of tests/cases/, each of which its check must catch.

pub mod deck;
pub mod jobs;
pub mod layout;
pub mod model;
pub mod pfal;
pub mod rpfal;
pub mod sims;

use anyhow::{Context, Result};
use layout::Written;
use olrow_flow::ExtractMode;
use serde::Serialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// One check's outcome.
#[derive(Clone, Debug, Serialize)]
pub struct Outcome {
    pub check: String,
    pub target: String,
    pub pass: bool,
    pub detail: String,
    #[serde(skip_serializing_if = "BTreeMap::is_empty")]
    pub values: BTreeMap<String, f64>,
}

impl Outcome {
    pub fn new(check: &str, target: &str, pass: bool, detail: String) -> Self {
        Outcome { check: check.into(), target: target.into(), pass, detail, values: BTreeMap::new() }
    }
    fn from_result(check: &str, target: &str, r: Result<Outcome>) -> Outcome {
        r.unwrap_or_else(|e| Outcome::new(check, target, false, format!("{e:#}")))
    }
}

fn drc_detail(r: &olrow_flow::DrcResult) -> String {
    let mut by_rule: BTreeMap<&str, usize> = BTreeMap::new();
    for e in &r.errors {
        *by_rule.entry(e.rule.as_str()).or_default() += 1;
    }
    let first = r.errors.first().map(|e| format!("; first: {} at {:?} um", e.rule, e.box_um)).unwrap_or_default();
    format!("{} errors {by_rule:?}{first}", r.count)
}

pub fn magic_drc(gds: &Path, top: &str, work: &Path) -> Result<Outcome> {
    let r = olrow_flow::magic_drc(gds, top, work)?;
    Ok(Outcome::new("drc_magic", top, r.is_clean(), drc_detail(&r)))
}

pub fn klayout_drc(gds: &Path, top: &str, work: &Path) -> Result<Outcome> {
    let r = olrow_flow::klayout_drc(gds, top, work)?;
    Ok(Outcome::new("drc_klayout", top, r.is_clean(), drc_detail(&r)))
}

/// LVS of the placement `top` against the cell's CDL: the cell alone (`top` = `cell`, check
/// `lvs_alone`: its body pins VPB/VNB name the n-well and substrate), or the cell between taps
/// (flattened; against the CDL with its body pins tied to VPWR/VGND as the taps tie them).
pub fn lvs(gds: &Path, top: &str, cdl: &Path, cell: &str, work: &Path) -> Result<Outcome> {
    let net = olrow_flow::extract(gds, top, work, ExtractMode::Lvs, false)?;
    let (sch, check) = if top == cell { (cdl.to_path_buf(), "lvs_alone") } else { (tied_schematic(cdl, cell, top, work)?, "lvs") };
    let r = olrow_flow::lvs(&net, top, &sch, top, work)?;
    let first = r.summary.lines().next().unwrap_or("").to_string();
    Ok(Outcome::new(check, cell, r.matched_uniquely, format!("{first} (report {})", r.report.display())))
}

/// The simulation netlist of placement `top` (the RC extraction every simulation of layout
/// uses) counts each capacitance once: every net's total within 2 % of the plain C netlist's.
pub fn caps_once(gds: &Path, top: &str, cell: &str, work: &Path) -> Result<Outcome> {
    let x = olrow_flow::extract_full(gds, top, work, ExtractMode::Rc, false)?;
    let c = x.caps.ok_or_else(|| anyhow::anyhow!("extraction of {top}: no capacitance check"))?;
    let mut o = Outcome::new("caps_once", cell, c.pass(), c.describe("the simulation netlist", "the C netlist"));
    o.values = c.nets.iter().flat_map(|n| [(format!("{}.sim_ff", n.net), n.checked_ff), (format!("{}.c_ff", n.net), n.reference_ff)]).collect();
    Ok(o)
}

/// `<work>/<top>.cdl`: the cell's CDL plus subckt `top` holding one instance of it, its body
/// pins on VPWR and VGND (`olrow_flow::BODY_TIES`), its other pins the placement's ports.
pub fn tied_schematic(cdl: &Path, cell: &str, top: &str, work: &Path) -> Result<PathBuf> {
    let ports: Vec<String> = olrow_flow::subckt_ports(cdl, cell)?.into_iter().filter(|p| !olrow_flow::BODY_TIES.iter().any(|(b, _)| p == b)).collect();
    let conns: Vec<(&str, &str)> = ports.iter().map(|p| (p.as_str(), p.as_str())).collect();
    let x = olrow_flow::instance_by_pins("Xcell", cdl, cell, &conns)?;
    let text = absolute_includes(&std::fs::read_to_string(cdl).with_context(|| format!("reading {}", cdl.display()))?, cdl.parent().unwrap_or(Path::new(".")));
    let p = olrow_flow::make_dir(work)?.join(format!("{top}.cdl"));
    std::fs::write(&p, format!("{text}\n* {top}: {cell} with its bodies tied to the rails (the taps' job).\n.subckt {top} {}\n{x}\n.ends\n", ports.join(" ")))?;
    Ok(p)
}

/// `.include "path"` lines of a schematic with relative paths made absolute from `dir` (the
/// schematic's folder), so that a copy written elsewhere (a block's CDL including its parts'
/// CDLs) reads the same files.
fn absolute_includes(text: &str, dir: &Path) -> String {
    text.lines()
        .map(|l| match l.trim().strip_prefix(".include") {
            Some(rest) => {
                let rel = rest.trim().trim_matches('"');
                format!(".include \"{}\"", dir.join(rel).display())
            }
            None => l.to_string(),
        })
        .collect::<Vec<_>>()
        .join("\n")
}

/// The hand-written schematic of a cell, cells/<stem>/<cell>.cdl, as the template's pull-up
/// variant reads it (`olrow_tech::schematic`; the committed file itself when unchanged or
/// unreadable, so a missing file is still reported where it is read).
pub fn cdl_path(root: &Path, t: &olrow_tech::Template, cell: &str) -> PathBuf {
    let stem = cell.strip_prefix(&format!("{}__", t.library.name)).unwrap_or(cell);
    let p = root.join("cells").join(stem).join(format!("{cell}.cdl"));
    olrow_tech::schematic(t, &p).unwrap_or(p)
}

/// Does the CDL of `cell` hold any device?
pub fn has_devices(cdl: &Path) -> Result<bool> {
    let text = std::fs::read_to_string(cdl).with_context(|| format!("reading schematic {}", cdl.display()))?;
    Ok(text.lines().any(|l| l.trim_start().starts_with(['X', 'x', 'M', 'm'])))
}

/// The whole sign-off of the library built into `build`.
pub fn run(build: &Path) -> Result<Vec<Outcome>> {
    run_only(build, None)
}

/// The sign-off of the cells `only` (names or stems; all when None): each between taps
/// through both DRC tools, LVS alone and between taps, the extracted simulations; the
/// abutment array always holds every cell of the library.
pub fn run_only(build: &Path, only: Option<&[String]>) -> Result<Vec<Outcome>> {
    let (t, r) = olrow_tech::ours()?;
    let root = olrow_tech::root();
    let mut w = layout::write_all(&t, &r, build)?;
    if let Some(o) = only {
        w.cells.retain(|c| o.iter().any(|x| x == c || olrow_gen::cell_name(&t, x) == *c));
        anyhow::ensure!(w.cells.len() == o.len(), "signoff --cells {}: not every name is a cell of the library", o.join(","));
    }
    let work = build.join("signoff");
    let mut jobs: Vec<jobs::Job<Vec<Outcome>>> = vec![];
    let mut tops: Vec<String> = w.cells.iter().map(|c| format!("tb_{c}")).collect();
    tops.push(layout::ARRAY.to_string());
    for top in &tops {
        let (g, wk, tp) = (w.placements.clone(), work.join("drc_magic"), top.clone());
        jobs.push((format!("magic drc {top}"), Box::new(move || vec![Outcome::from_result("drc_magic", &tp, magic_drc(&g, &tp, &wk))])));
        let (g, wk, tp) = (w.placements.clone(), work.join("drc_klayout"), top.clone());
        jobs.push((format!("klayout drc {top}"), Box::new(move || vec![Outcome::from_result("drc_klayout", &tp, klayout_drc(&g, &tp, &wk))])));
    }
    for cell in &w.cells {
        let cdl = cdl_path(&root, &t, cell);
        if !has_devices(&cdl)? {
            continue;
        }
        let (g, wk, c, sch) = (w.placements.clone(), work.join("lvs"), cell.clone(), cdl.clone());
        jobs.push((format!("lvs {cell}"), Box::new(move || vec![Outcome::from_result("lvs", &c, lvs(&g, &format!("tb_{c}"), &sch, &c, &wk))])));
        let (g, wk, c) = (w.gds.clone(), work.join("lvs_alone"), cell.clone());
        jobs.push((format!("lvs alone {cell}"), Box::new(move || vec![Outcome::from_result("lvs_alone", &c, lvs(&g, &c, &cdl, &c, &wk))])));
    }
    for cell in &w.cells {
        let (g, wk, c) = (w.placements.clone(), work.join("caps"), cell.clone());
        jobs.push((format!("caps {cell}"), Box::new(move || vec![Outcome::from_result("caps_once", &c, caps_once(&g, &format!("tb_{c}"), &c, &wk))])));
    }
    jobs.extend(sims::jobs(&t, &w, &work.join("sim")));
    Ok(jobs::run_all("signoff", jobs).into_iter().flat_map(|(_, o)| o).collect())
}

/// Does check `kind` catch the damaged placement `top` of `cell`? (caught, detail)
fn catches(kind: &str, gds: &Path, top: &str, cdl: &Path, cell: &str, wk: &Path) -> Result<(bool, String)> {
    match kind {
        "drc" => {
            let m = magic_drc(gds, top, wk)?;
            let k = klayout_drc(gds, top, wk)?;
            Ok((!m.pass && !k.pass, format!("magic: {}; klayout: {}", m.detail, k.detail)))
        }
        "lvs" => lvs(gds, top, cdl, cell, wk).map(|o| (!o.pass, format!("lvs: {}", o.detail))),
        "lvs_alone" => lvs(gds, cell, cdl, cell, wk).map(|o| (!o.pass, format!("lvs_alone: {}", o.detail))),
        // Caught only by the comparison with the Verilog model (the levels check is reported).
        "sim" => {
            let v = sims::pfal_damaged(gds, cell, wk)?;
            let m = v.iter().find(|o| o.check == "sim_model").ok_or_else(|| anyhow::anyhow!("no sim_model outcome"))?;
            let d = v.iter().map(|o| format!("{}: {}", o.check, o.detail)).collect::<Vec<_>>().join("; ");
            Ok((!m.pass, d))
        }
        // The reversible bench (forward levels, recovery to under 0.1 V) or its model check.
        "rsim" => {
            let v = sims::rpfal_damaged(gds, cell, wk)?;
            let d = v.iter().map(|o| format!("{}: {}", o.check, o.detail)).collect::<Vec<_>>().join("; ");
            Ok((v.iter().any(|o| !o.pass), d))
        }
        other => Err(anyhow::anyhow!("unknown caught_by `{other}`")),
    }
}

/// Damaged copies of tests/cases/ whose `caught_by` is drc, lvs, lvs_alone or sim, or several joined by
/// `+` (each must catch it): each must fail its check(s).
pub fn damaged(build: &Path) -> Result<Vec<Outcome>> {
    let (t, r) = olrow_tech::ours()?;
    let root = olrow_tech::root();
    let built = olrow_gen::build(&t, &r)?;
    let work = build.join("cases");
    let mut jobs: Vec<jobs::Job<Outcome>> = vec![];
    for (name, case) in layout::cases(&root.join("tests/cases"), &["drc", "lvs", "lvs_alone", "sim", "rsim"])? {
        let (gds, top) = layout::write_damaged(&t, &built.lib, &case, &name, &work)?;
        let wk = work.join(&name);
        let cdl = cdl_path(&root, &t, &case.cell);
        jobs.push((
            format!("damaged {name}"),
            Box::new(move || {
                let r = case.caught_by.split('+').try_fold((true, vec![]), |(all, mut ds), k| {
                    let (c, d) = catches(k, &gds, &top, &cdl, &case.cell, &wk).with_context(|| format!("test case {name}"))?;
                    ds.push(format!("[{k}: {}] {d}", if c { "caught" } else { "NOT caught" }));
                    Ok::<_, anyhow::Error>((all && c, ds))
                });
                let r = r.map(|(caught, ds)| Outcome::new("damaged", &name, caught, ds.join(" ")));
                Outcome::from_result("damaged", &name, r)
            }),
        ));
    }
    Ok(jobs::run_all("damaged", jobs).into_iter().map(|(_, o)| o).collect())
}

/// A short summary table and the closing count line.
pub fn summary(outcomes: &[Outcome]) -> String {
    let mut s = String::new();
    for o in outcomes {
        s.push_str(&format!("{:<5} {:<12} {:<32} {}\n", if o.pass { "PASS" } else { "FAIL" }, o.check, o.target, o.detail));
    }
    let failed = outcomes.iter().filter(|o| !o.pass).count();
    s.push_str(&format!("{} passed, {} failed\n", outcomes.len() - failed, failed));
    s
}

/// Writes the outcomes as JSON through a temporary file.
pub fn write_json(outcomes: &[Outcome], path: &Path) -> Result<()> {
    let tmp = path.with_extension("json.part");
    std::fs::write(&tmp, serde_json::to_string_pretty(outcomes)?)?;
    std::fs::rename(&tmp, path)?;
    Ok(())
}

pub use layout::ARRAY;
pub type Placements = Written;
