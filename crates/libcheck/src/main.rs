//! `olrow-libcheck [--power-clock PIN] [--drive-load PF] [--lef FILE]... [--json OUT] LIB...`:
//! the Liberty sanity check on the corners LIB... of one library, areas from the LEF files,
//! drives compared at the load PF (pF) when given; exits 1 on any finding.

use anyhow::{bail, Result};
use std::path::PathBuf;

fn main() -> Result<()> {
    let mut args = std::env::args().skip(1);
    let (mut lefs, mut libs, mut pc, mut json, mut drive) = (vec![], vec![], None, None, None);
    while let Some(a) = args.next() {
        match a.as_str() {
            "--lef" => lefs.extend(args.next().map(PathBuf::from)),
            "--power-clock" => pc = args.next(),
            "--drive-load" => drive = Some(args.next().unwrap_or_default().parse::<f64>()?),
            "--json" => json = args.next().map(PathBuf::from),
            _ => libs.push(PathBuf::from(a)),
        }
    }
    if libs.is_empty() || lefs.is_empty() {
        bail!("usage: olrow-libcheck [--power-clock PIN] [--drive-load PF] --lef FILE... [--json OUT] LIB...");
    }
    let parsed = libs.iter().map(|p| olrow_libcheck::read(p)).collect::<Result<Vec<_>>>()?;
    let r = olrow_libcheck::check(&parsed, &olrow_libcheck::lef_areas(&lefs)?, pc.as_deref(), drive)?;
    print!("{}", olrow_libcheck::summary(&r));
    if let Some(j) = json {
        std::fs::write(j, serde_json::to_string_pretty(&r)? + "\n")?;
    }
    std::process::exit(if r.findings.is_empty() { 0 } else { 1 });
}
