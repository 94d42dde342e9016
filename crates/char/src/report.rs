//! reports/char_bench.md: the wall time of a full characterization run, written by the run
//! itself (a measurement, not a check).

use crate::JobTimes;
use std::fmt::Write;

/// What the run knew about the machine it ran on.
pub struct Machine {
    pub nproc: usize,
    pub workers: usize,
    pub cpu: String,
    /// /proc/loadavg's 1-minute figure when the run started (other work on the machine).
    pub load_at_start: String,
}

impl Machine {
    pub fn here(workers: usize) -> Machine {
        let cpu = std::fs::read_to_string("/proc/cpuinfo").ok().and_then(|t| t.lines().find(|l| l.starts_with("model name")).and_then(|l| l.split_once(':')).map(|x| x.1.trim().to_string())).unwrap_or_else(|| "unknown".into());
        let load_at_start = std::fs::read_to_string("/proc/loadavg").ok().and_then(|t| t.split_whitespace().next().map(String::from)).unwrap_or_else(|| "unknown".into());
        Machine { nproc: std::thread::available_parallelism().map(|n| n.get()).unwrap_or(0), workers, cpu, load_at_start }
    }
}

pub fn render(m: &Machine, wall_s: f64, times: &JobTimes) -> String {
    let sum: f64 = times.iter().map(|t| t.1).sum();
    let count = |p: &str| times.iter().filter(|t| t.0.starts_with(p)).count();
    let mut s = String::from("# Characterization benchmark\n\nWritten by `olrow char` (the full run that writes lib/); a measurement, not a check. Jobs: Magic RC extraction of each cell, then per cell and corner one ngspice run of the grid and, for PFAL and reversible PFAL cells, one ngspice session of the setup/hold searches and (tt) one energy-vs-ramp sweep, all on one pool of `workers` threads (`OLROW_JOBS`, default nproc), costliest cells first.\n\n");
    let _ = writeln!(s, "| item | value |\n|---|---|");
    let _ = writeln!(s, "| machine | {} |", m.cpu);
    let _ = writeln!(s, "| nproc | {} |", m.nproc);
    let _ = writeln!(s, "| workers | {} |", m.workers);
    let _ = writeln!(s, "| load average (1 min) at start | {} |", m.load_at_start);
    let _ = writeln!(s, "| wall time of the full run | {wall_s:.0} s |");
    let _ = writeln!(s, "| sum of the jobs' wall times | {sum:.0} s ({:.1} x the run's wall time) |", sum / wall_s.max(1e-9));
    let _ = writeln!(s, "| jobs | {} extractions, {} grid runs, {} setup/hold runs, {} energy sweeps |", count("extract"), count("grid"), count("setup/hold"), count("sweep"));
    let mut slow: Vec<&(String, f64)> = times.iter().collect();
    slow.sort_by(|a, b| b.1.total_cmp(&a.1));
    let _ = writeln!(s, "\nSlowest jobs (wall time inside the pool, so including contention with the other workers):\n\n| job | s |\n|---|---|");
    for (n, t) in slow.iter().take(8) {
        let _ = writeln!(s, "| {n} | {t:.1} |");
    }
    s
}
