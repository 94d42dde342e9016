//! One candidate PFAL cell, drawn from a symbolic source under the template in use
//! (`OLROW_TEMPLATE` selects another pull-up), placed between taps, RC-extracted and run
//! through the PFAL bench at tt, ss and ff (a development aid for the pull-up study,
//! reports/pullup.md):
//! `cargo run -p olrow-signoff --example pfal_try -- SRC.toml STEM LABEL`
//! SRC.toml is the candidate source of cell STEM; work in build/pfal_try/LABEL.
//! `PFAL_TRY_DRAW_ONLY=1`: draw and report the width only.
use anyhow::{anyhow, Result};

fn main() -> Result<()> {
    let a: Vec<String> = std::env::args().skip(1).collect();
    let [src, stem, label] = a.as_slice() else { return Err(anyhow!("usage: pfal_try SRC.toml STEM LABEL")) };
    let (t, r) = olrow_tech::ours()?;
    let cell = olrow_signoff::pfal::find(stem).ok_or_else(|| anyhow!("no PFAL cell {stem}"))?;
    let name = olrow_gen::cell_name(&t, stem);
    let work = olrow_tech::root().join("build/pfal_try").join(label);
    let (gds, top, width) = olrow_signoff::layout::write_source(&t, &r, std::path::Path::new(src), &name, &work)?;
    println!("{label}: {name} drawn {:.2} um wide ({} pullup)", width as f64 / 1000.0, t.devices.pfal_pullup);
    if std::env::var_os("PFAL_TRY_DRAW_ONLY").is_some() {
        return Ok(());
    }
    let net = olrow_flow::extract(&gds, &top, &work, olrow_flow::ExtractMode::Rc, false)?;
    let jobs = olrow_signoff::sims::CORNERS
        .iter()
        .map(|&c| olrow_signoff::pfal::corner_job(cell, net.clone(), top.clone(), c, label.clone(), work.clone()))
        .collect();
    for (_, run) in olrow_signoff::jobs::run_all("pfal_try", jobs) {
        match run {
            Ok(c) => println!("{}", c.detail(cell)),
            Err(e) => println!("error: {e:#}"),
        }
    }
    Ok(())
}
