//! `olrow bench [--tstep PS] [--only a|b|c]`: the adiabatic bench (crates/bench): three variants,
//! each in one ngspice session, in parallel; decks and logs under build/bench/, the report in
//! reports/bench.md and reports/bench_current.png. Exits 1 when a functional or accounting check fails.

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
    let runs: Vec<Result<b::Run>> = std::thread::scope(|s| {
        let hs: Vec<_> = Variant::ALL
            .iter()
            .map(|&v| {
                let (setup, work) = (&setup, work.join(v.name()));
                s.spawn(move || b::run(v, setup, &work))
            })
            .collect();
        hs.into_iter().map(|h| h.join().expect("bench thread panicked")).collect()
    });
    let runs: Vec<b::Run> = runs.into_iter().collect::<Result<_>>()?;
    let colors = [[200u8, 40, 40], [30, 120, 30], [40, 60, 200]];
    let series: Vec<([u8; 3], &[f64])> = runs.iter().zip(colors).map(|(r, c)| (c, r.current.as_slice())).collect();
    let png = b::png::plot(&series);
    std::fs::write(root.join("reports/bench_current.png"), png)?;
    let note = "![mean current per stage](bench_current.png)\n\nMean current per stage 1..11 (x), log scale (y, grey lines at decades), \
red (a) irreversible PFAL, green (b) reversible PFAL, blue (c) static CMOS; stages with zero or negative mean current are left out of a line.";
    let md = b::report(&runs, note);
    std::fs::write(root.join("reports/bench.md"), &md)?;
    print!("{md}");
    let ok = runs.iter().all(|r| r.failures.is_empty() && r.accounting_ok());
    Ok(ok)
}
