//! Benchmark (not a test): every QA check timed on our library and on sky130_fd_sc_hd
//! (every cell; abut on the library's pair subset), then, in the same run, the abutment's
//! batching against one tool process per pair on the same sample of ordered pairs.
//! Writes reports/qa_bench.md.
//! `cargo run --release -p olrow-qa --example bench_qa -- [N sample pairs, default 16]`
//! Our library is read from build/gds/olrow_pfal.gds + lef/olrow_pfal.lef (run `olrow
//! build` first) unless OLROW_QA_OURS_GDS / OLROW_QA_OURS_LEF say otherwise.
use olrow_qa::{abut, Lib, Paths, CHECKS};
use std::fmt::Write;

fn ours() -> anyhow::Result<Paths> {
    let mut p = Paths::ours()?;
    if let (Ok(g), Ok(l)) = (std::env::var("OLROW_QA_OURS_GDS"), std::env::var("OLROW_QA_OURS_LEF")) {
        p.gds = g.into();
        p.lef = l.into();
    }
    Ok(p)
}

/// Each check on the whole library: (check, cells, findings, seconds).
fn time_checks(lib: &Lib, work: &std::path::Path) -> anyhow::Result<Vec<(String, usize, usize, f64)>> {
    let mut out = vec![];
    for c in CHECKS {
        let cells = olrow_qa::cells_for(c, lib, None)?;
        let t0 = std::time::Instant::now();
        let r = olrow_qa::run_check(c, lib, &cells, work)?;
        out.push((c.to_string(), cells.len(), r.findings.len(), t0.elapsed().as_secs_f64()));
        eprintln!("{}", r.summary());
    }
    Ok(out)
}

/// The machine's load averages (1, 5, 15 min): other work shares the cores.
fn loadavg() -> String {
    std::fs::read_to_string("/proc/loadavg").unwrap_or_default().split_whitespace().take(3).collect::<Vec<_>>().join(" ")
}

/// A spread sample of `n` ordered pairs of the abutment's cells.
fn sample(lib: &Lib, n: usize) -> anyhow::Result<Vec<(String, String)>> {
    let cells = olrow_qa::cells_for("abut", lib, None)?;
    let all: Vec<(String, String)> = cells.iter().flat_map(|x| cells.iter().map(move |y| (x.clone(), y.clone()))).collect();
    Ok(all.iter().step_by((all.len() / n).max(1)).take(n).cloned().collect())
}

/// One library: the check table (Markdown) and its ratio row.
fn bench_lib(name: &str, p: &Paths, n: usize) -> anyhow::Result<(String, String)> {
    let lib = Lib::load(p)?;
    let work = olrow_tech::root().join("build/qa_bench").join(&lib.name);
    let _ = std::fs::remove_dir_all(&work);
    let times = time_checks(&lib, &work)?;
    let total: f64 = times.iter().map(|t| t.3).sum();
    let mut md = format!("## {} ({name}, {} cells)\n\n| check | cells | findings | time (s) |\n|---|---|---|---|\n", lib.name, lib.cells().len());
    for (c, k, f, t) in &times {
        writeln!(md, "| {c} | {k} | {f} | {t:.2} |")?;
    }
    writeln!(md, "| all | | | {total:.1} |\n\nLoad average after these checks: {}.\n", loadavg())?;
    let s = sample(&lib, n)?;
    let (tb, eb) = abut::batched(&lib, &s, &work.join("batched"))?;
    let (tp, ep) = abut::per_pair(&lib, &s, &work.join("per_pair"))?;
    let row = format!("| {} | {} | {tb:.1} s | {tp:.1} s ({:.2} s per pair) | {:.1} | {eb} / {ep} |\n", lib.name, s.len(), tp / s.len() as f64, tp / tb);
    Ok((md, row))
}

fn main() -> anyhow::Result<()> {
    let n: usize = std::env::args().nth(1).and_then(|v| v.parse().ok()).unwrap_or(16);
    let workers = olrow_signoff::jobs::workers();
    let mut md = String::from("# QA kit benchmark\n\n");
    writeln!(
        md,
        "Written by `cargo run --release -p olrow-qa --example bench_qa -- {n}` (one run: every check on each library, then batched against per-pair tool runs on the same sample). Machine: {} cores, {workers} workers (`OLROW_JOBS`), load average at the start {}.\n",
        std::thread::available_parallelism().map(|v| v.get()).unwrap_or(0),
        loadavg()
    )?;
    let mut ratios = String::from("| library | sample pairs (4 placements each) | batched: 1 Magic + 1 KLayout run | per pair: 1 Magic + 1 KLayout run each | ratio per-pair / batched | DRC errors batched / per pair |\n|---|---|---|---|---|---|\n");
    for (name, p) in [("ours", ours()?), ("hd", Paths::hd()?)] {
        let (m, row) = bench_lib(name, &p, n)?;
        md.push_str(&m);
        ratios.push_str(&row);
    }
    md.push_str("## Abutment: batched against one process per pair, same pairs, same run\n\n");
    md.push_str(&ratios);
    writeln!(md, "\nLoad average at the end: {}.", loadavg())?;
    md.push_str("\nBatched: the sample's placements in one array, one Magic and one KLayout run (so at most 2 workers busy). Per pair: each pair's four placements its own array, one Magic and one KLayout process each, all on the same worker pool.\n");
    let path = olrow_tech::root().join("reports/qa_bench.md");
    std::fs::write(&path, &md)?;
    print!("{md}");
    eprintln!("-> {}", path.display());
    Ok(())
}
