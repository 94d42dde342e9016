//! `olrow rpfal`: the reversible bench (olrow_signoff::rpfal) on the RC-extracted layout of every
//! reversible cell and block, at tt and at two ramp times (power-clock period 10 ns and 20 ns:
//! each ramp a quarter of it; the sign-off runs the 10 ns bench at tt and ss), written to lib/<lib>.rpfal.json (committed; read by
//! `olrow views` for the datasheets and reports/cells.md). Exits 1 when a run fails its checks.

use anyhow::{Context, Result};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

/// Power-clock periods (ns) of the two ramp times.
pub const PERIODS_NS: [f64; 2] = [10.0, 20.0];

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Figure {
    pub cell: String,
    pub corner: String,
    pub ramp_ns: f64,
    pub energy_fj: f64,
    /// Highest rail when VPC is back at 0 after each recovery (V).
    pub recovered_max_v: f64,
    /// Highest rail over the idle quarter that follows (V).
    pub idle_max_v: f64,
    pub pass: bool,
}

pub fn data_path(root: &Path, lib: &str) -> PathBuf {
    root.join("lib").join(format!("{lib}.rpfal.json"))
}

/// The committed figures (none when the file does not exist yet).
pub fn load(root: &Path, lib: &str) -> Result<Vec<Figure>> {
    let p = data_path(root, lib);
    if !p.exists() {
        return Ok(vec![]);
    }
    let text = std::fs::read_to_string(&p)?;
    serde_json::from_str(&text).with_context(|| format!("parsing {}", p.display()))
}

fn runs_of(placements: &Path, cell: &olrow_signoff::rpfal::RCell, work: &Path) -> Vec<Result<Figure>> {
    let top = format!("tb_{}", cell.name);
    let net = match olrow_flow::extract(placements, &top, work, olrow_flow::ExtractMode::Rc, false) {
        Ok(n) => n,
        Err(e) => return vec![Err(e)],
    };
    let mut out = vec![];
    for period in PERIODS_NS {
        let mut c = cell.clone();
        c.period_ns = period;
        for corner in olrow_signoff::sims::CORNERS.into_iter().filter(|c| c.0 == "tt") {
            let label = format!("{}_T{period}", cell.name);
            out.push(olrow_signoff::rpfal::run_corner(&c, &net, &top, corner, &label, work).map(|r| Figure {
                cell: cell.name.clone(),
                corner: r.corner.clone(),
                ramp_ns: period / 4.0,
                energy_fj: r.energy_fj,
                recovered_max_v: r.recovered_max,
                idle_max_v: r.idle_max,
                pass: r.pass(),
            }));
        }
    }
    out
}

pub fn run() -> Result<bool> {
    let root = olrow_tech::root();
    let (t, r) = olrow_tech::ours()?;
    let work = root.join("build/rpfal");
    let w = olrow_signoff::layout::write_all(&t, &r, &work)?;
    let jobs: Vec<olrow_signoff::jobs::Job<Vec<Result<Figure>>>> = olrow_signoff::rpfal::cells(&t)?
        .into_iter()
        .map(|c| {
            let (g, wk) = (w.placements.clone(), work.clone());
            let job: olrow_signoff::jobs::Job<Vec<Result<Figure>>> = (format!("rpfal {}", c.name), Box::new(move || runs_of(&g, &c, &wk)));
            job
        })
        .collect();
    let figs: Vec<Figure> = olrow_signoff::jobs::run_all("rpfal", jobs).into_iter().flat_map(|(_, v)| v).collect::<Result<_>>()?;
    for f in &figs {
        println!("{} {} ramp {} ns: {:.2} fJ/cycle, recovered <= {:.4} V, idle <= {:.3} V{}", f.cell, f.corner, f.ramp_ns, f.energy_fj, f.recovered_max_v, f.idle_max_v, if f.pass { "" } else { " FAIL" });
    }
    olrow_flow::write_atomic(&data_path(&root, &t.library.name), serde_json::to_string_pretty(&figs)?.as_bytes())?;
    Ok(figs.iter().all(|f| f.pass))
}

/// The datasheet section of one cell (None when it has no figures).
pub fn section(figs: &[Figure], cell: &str) -> Option<String> {
    let mine: Vec<&Figure> = figs.iter().filter(|f| f.cell == cell).collect();
    if mine.is_empty() {
        return None;
    }
    let mut s = String::from("\n## Reversible bench (forward and recovery)\n\nMeasured by `olrow rpfal` (lib/olrow_pfal.rpfal.json) on the RC-extracted layout between taps, bench/rpfal_tran.sp: forward inputs on phase 0, the next stage's outputs as recovery inputs on phase 2 (every value that recovers each output), 5 fF per output rail; energy drawn from VPC alone per power-clock cycle; rails measured when VPC is back at 0 after each recovery and over the idle quarter that follows.\n\n| corner | ramp (ns) | energy (fJ/cycle) | rails after recovery (max, V) | rails over the idle (max, V) | checks |\n|---|---|---|---|---|---|\n");
    for f in mine {
        s.push_str(&format!("| {} | {:.2} | {:.2} | {:.4} | {:.3} | {} |\n", f.corner, f.ramp_ns, f.energy_fj, f.recovered_max_v, f.idle_max_v, if f.pass { "pass" } else { "FAIL" }));
    }
    Some(s)
}

/// The section of reports/cells.md: each reversible cell's energy per cycle at both ramp times, tt.
pub fn cells_md(figs: &[Figure]) -> String {
    let mut names: Vec<&str> = figs.iter().map(|f| f.cell.as_str()).collect();
    names.dedup();
    let mut s = format!("\n## Reversible cells: energy per cycle (tt, `olrow rpfal`)\n\n| cell | {} |\n|---|{}\n", PERIODS_NS.map(|p| format!("ramp {} ns (fJ)", p / 4.0)).join(" | "), "---|".repeat(PERIODS_NS.len()));
    for n in names {
        let e: Vec<String> = PERIODS_NS.iter().map(|p| figs.iter().find(|f| f.cell == n && f.corner == "tt" && f.ramp_ns == p / 4.0).map(|f| format!("{:.2}", f.energy_fj)).unwrap_or("-".into())).collect();
        s.push_str(&format!("| {n} | {} |\n", e.join(" | ")));
    }
    s
}
