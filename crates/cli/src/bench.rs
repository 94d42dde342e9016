//! `olrow bench [--tstep PS]`: the adiabatic bench (crates/bench): four variants, each in one
//! ngspice session, in parallel; the PFAL variants on the RC-extracted layout of their cells
//! (drawn and extracted first under build/bench/layout); decks and logs under build/bench/, the
//! report in reports/bench.md and reports/bench_current.png. Exits 1 when a functional or
//! accounting check fails.

use anyhow::{bail, Result};
use olrow_bench::{self as b, Variant};

pub fn run(args: &[String]) -> Result<bool> {
    let root = olrow_flow::workspace_root();
    let mut setup = b::Setup::new(&root);
    let mut i = 0;
    while i < args.len() {
        match args[i].as_str() {
            "--tstep" => {
                setup.tstep_ps = args.get(i + 1).map(|s| s.parse()).transpose()?.unwrap_or(b::TSTEP_PS);
                i += 1;
            }
            a => bail!("olrow bench: unknown argument {a}"),
        }
        i += 1;
    }
    let work = root.join("build/bench");
    setup.extracted = extract_cells(&work.join("layout"))?;
    // On the job pool ($OLROW_JOBS workers), one ngspice session per variant.
    let jobs: Vec<olrow_signoff::jobs::Job<Result<b::Run>>> = Variant::ALL
        .iter()
        .map(|&v| {
            let (setup, work) = (&setup, work.join(v.name()));
            let job: olrow_signoff::jobs::Job<Result<b::Run>> = (format!("bench {}", v.name()), Box::new(move || b::run(v, setup, &work)));
            job
        })
        .collect();
    let runs: Vec<Result<b::Run>> = olrow_signoff::jobs::run_all("bench", jobs).into_iter().map(|(_, r)| r).collect();
    let runs: Vec<b::Run> = runs.into_iter().collect::<Result<_>>()?;
    let colors = [[200u8, 40, 40], [30, 120, 30], [40, 60, 200], [200, 140, 0]];
    let series: Vec<([u8; 3], &[f64])> = runs.iter().zip(colors).map(|(r, c)| (c, r.current.as_slice())).collect();
    let png = b::png::plot(&series);
    std::fs::write(root.join("reports/bench_current.png"), png)?;
    let note = "![mean current per stage](bench_current.png)\n\nMean current per stage 1..11 (x), log scale (y, grey lines at decades), \
red (a) irreversible PFAL, green (b) reversible PFAL, blue (c) static CMOS, orange (d) reversible Peres; stages with zero or negative mean current are left out of a line.";
    let md = b::report(&runs, note);
    std::fs::write(root.join("reports/bench.md"), &md)?;
    print!("{md}");
    let ok = runs.iter().all(|r| r.failures.is_empty() && r.accounting_ok());
    Ok(ok)
}

/// Draws the library, places every cell between taps and RC-extracts the placements of the PFAL
/// cells the variants use: stem -> (netlist, subcircuit `tb_<cell>`).
fn extract_cells(work: &std::path::Path) -> Result<std::collections::BTreeMap<String, (std::path::PathBuf, String)>> {
    let (t, r) = olrow_tech::ours()?;
    let w = olrow_signoff::layout::write_all(&t, &r, work)?;
    let mut stems: Vec<&str> = Variant::ALL.iter().flat_map(|v| b::cells_of(*v).iter().copied()).collect();
    stems.sort();
    stems.dedup();
    let jobs: Vec<olrow_signoff::jobs::Job<Result<(String, (std::path::PathBuf, String))>>> = stems
        .into_iter()
        .map(|stem| {
            let (g, wk, top) = (w.placements.clone(), work.join("extract"), format!("tb_{}", olrow_gen::cell_name(&t, stem)));
            let job: olrow_signoff::jobs::Job<Result<(String, (std::path::PathBuf, String))>> = (
                format!("extract {top}"),
                Box::new(move || Ok((stem.to_string(), (olrow_flow::extract(&g, &top, &wk, olrow_flow::ExtractMode::Rc, false)?, top)))),
            );
            job
        })
        .collect();
    olrow_signoff::jobs::run_all("bench extraction", jobs).into_iter().map(|(_, r)| r).collect()
}
