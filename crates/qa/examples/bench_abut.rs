//! Benchmark (not a test): batched abutment (one array, one Magic and one KLayout run)
//! against one Magic and one KLayout process per pair, on a sample of ordered pairs.
//! `cargo run --release -p olrow-qa --example bench_abut -- [ours|hd] [N pairs]`
//! Our library is read from build/gds/olrow_pfal.gds + lef/olrow_pfal.lef (run `olrow
//! build` first) unless OLROW_QA_OURS_GDS / OLROW_QA_OURS_LEF say otherwise.
use olrow_qa::{abut, Lib, Paths};

fn main() -> anyhow::Result<()> {
    let a: Vec<String> = std::env::args().skip(1).collect();
    let which = a.first().map(String::as_str).unwrap_or("ours");
    let n: usize = a.get(1).and_then(|v| v.parse().ok()).unwrap_or(8);
    let mut p = if which == "hd" { Paths::hd()? } else { Paths::ours()? };
    if which != "hd" {
        if let (Ok(g), Ok(l)) = (std::env::var("OLROW_QA_OURS_GDS"), std::env::var("OLROW_QA_OURS_LEF")) {
            p.gds = g.into();
            p.lef = l.into();
        }
    }
    let lib = Lib::load(&p)?;
    let cells = olrow_qa::cells_for("abut", &lib, None)?;
    // A spread sample of ordered pairs.
    let all: Vec<(String, String)> = cells.iter().flat_map(|x| cells.iter().map(move |y| (x.clone(), y.clone()))).collect();
    let step = (all.len() / n).max(1);
    let sample: Vec<(String, String)> = all.iter().step_by(step).take(n).cloned().collect();
    let work = olrow_tech::root().join("build/qa_bench").join(&lib.name);
    let _ = std::fs::remove_dir_all(&work);
    let (tb, eb) = abut::batched(&lib, &sample, &work.join("batched"))?;
    let (tp, ep) = abut::per_pair(&lib, &sample, &work.join("per_pair"))?;
    println!("{}: {} sample pairs (4 blocks each), {} workers", lib.name, sample.len(), olrow_signoff::jobs::workers());
    println!("  batched : {tb:.1} s ({eb} errors)");
    println!("  per pair: {tp:.1} s ({ep} errors), {:.2} s per pair", tp / sample.len() as f64);
    println!("  ratio per-pair / batched: {:.1}", tp / tb);
    println!("  all {} ordered pairs one process per pair (extrapolated): {:.0} s", all.len(), tp / sample.len() as f64 * all.len() as f64);
    Ok(())
}
