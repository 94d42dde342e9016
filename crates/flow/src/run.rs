//! Running a tool: its output to a log beside its results; failures name the tool, status and log tail.

use crate::*;
use anyhow::{bail, Context, Result};
use std::path::Path;
use std::process::{Command, Stdio};

pub(crate) fn tail(text: &str, n: usize) -> String {
    let lines: Vec<&str> = text.lines().collect();
    let start = lines.len().saturating_sub(n);
    let mut out = String::new();
    // Our scripts mark their own failures: always show those first.
    for l in lines.iter().filter(|l| l.contains("OLROW-ERROR")) {
        out.push_str(l);
        out.push('\n');
    }
    out.push_str("--- log tail ---\n");
    for l in &lines[start..] {
        out.push_str(l);
        out.push('\n');
    }
    out
}

/// Output of one tool run: combined stdout+stderr (also saved to `log`).
pub(crate) struct Run {
    pub(crate) text: String,
    pub(crate) ok: bool,
    pub(crate) status: String,
}

/// Run `cmd` in `cwd`, stdin closed, stdout+stderr saved to `log`. Fails only when the
/// program cannot be started; the caller judges the status (via [`Run::ok`]).
pub(crate) fn run(mut cmd: Command, cwd: &Path, log: &Path, what: &str) -> Result<Run> {
    let prog = cmd.get_program().to_string_lossy().into_owned();
    if let Some(r) = replay(&prog, log) {
        return Ok(r);
    }
    cmd.current_dir(cwd).stdin(Stdio::null());
    let out = cmd
        .output()
        .with_context(|| format!("{what}: cannot start `{prog}` (is it on PATH?)"))?;
    let mut text = String::from_utf8_lossy(&out.stdout).into_owned();
    let err = String::from_utf8_lossy(&out.stderr);
    if !err.is_empty() {
        text.push_str("\n--- stderr ---\n");
        text.push_str(&err);
    }
    write_atomic(log, text.as_bytes())?;
    Ok(Run {
        ok: out.status.success(),
        status: out.status.to_string(),
        text,
    })
}

/// Runs `cmd` in `cwd`, logging its output to `log`; fails naming `what`, the exit status and
/// the log's tail. Returns the output text.
pub fn run_checked(cmd: Command, cwd: &Path, log: &Path, what: &str) -> Result<String> {
    let r = run(cmd, cwd, log, what)?;
    check(&r, what, log)?;
    Ok(r.text)
}

pub(crate) fn check(r: &Run, what: &str, log: &Path) -> Result<()> {
    if !r.ok {
        bail!(
            "{what} failed ({}); log {}:\n{}",
            r.status,
            log.display(),
            tail(&r.text, 25)
        );
    }
    Ok(())
}

/// With `OLROW_SPICE_REPLAY` set, an ngspice run whose log a finished earlier run left is not
/// run again: its log is its output. A salvage aid for a long characterization stopped after
/// its simulations ran (decks and netlists must be those of the earlier run: same code, same
/// layout); off by default, never set by the flows or tests.
fn replay(prog: &str, log: &Path) -> Option<Run> {
    std::env::var_os("OLROW_SPICE_REPLAY")?;
    if prog != "ngspice" {
        return None;
    }
    let text = std::fs::read_to_string(log).ok()?;
    eprintln!("olrow: replayed {}", log.display());
    Some(Run { ok: true, status: "replayed".into(), text })
}
