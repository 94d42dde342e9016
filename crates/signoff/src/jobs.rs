//! A small job pool: runs independent tool jobs on `nproc` threads, printing a progress
//! line as each ends.

use std::sync::Mutex;

pub type Job<'a, T> = (String, Box<dyn FnOnce() -> T + Send + 'a>);

/// Number of worker threads: $OLROW_JOBS, else the machine's parallelism.
pub fn workers() -> usize {
    std::env::var("OLROW_JOBS")
        .ok()
        .and_then(|v| v.parse().ok())
        .unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(2))
        .max(1)
}

/// Runs the jobs, returning (name, result) in the order given.
pub fn run_all<'a, T: Send>(what: &str, jobs: Vec<Job<'a, T>>) -> Vec<(String, T)> {
    let total = jobs.len();
    let queue = Mutex::new(jobs.into_iter().enumerate().collect::<Vec<_>>());
    let done = Mutex::new(Vec::with_capacity(total));
    std::thread::scope(|s| {
        for _ in 0..workers().min(total.max(1)) {
            s.spawn(|| loop {
                let next = queue.lock().unwrap().pop();
                let Some((i, (name, f))) = next else { break };
                let t0 = std::time::Instant::now();
                let r = f();
                let mut d = done.lock().unwrap();
                d.push((i, name.clone(), r));
                eprintln!("[{what} {}/{total}] {name} ({:.1} s)", d.len(), t0.elapsed().as_secs_f64());
            });
        }
    });
    let mut d = done.into_inner().unwrap();
    d.sort_by_key(|x| x.0);
    d.into_iter().map(|(_, n, r)| (n, r)).collect()
}
