//! `olrow`: builds the library and runs its checks.

use anyhow::{bail, Result};
use std::path::PathBuf;

mod build;

fn usage() -> ! {
    eprintln!("usage: olrow build [--out DIR]");
    std::process::exit(2)
}

fn main() {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let r = match args.first().map(String::as_str) {
        Some("build") => build::run(&out_dir(&args[1..])),
        _ => usage(),
    };
    if let Err(e) = r {
        eprintln!("olrow: error: {e:#}");
        std::process::exit(1);
    }
}

fn out_dir(args: &[String]) -> PathBuf {
    match args {
        [flag, dir] if flag == "--out" => PathBuf::from(dir),
        [] => olrow_tech::root().join("build"),
        _ => usage(),
    }
}

#[allow(dead_code)]
fn fail(msg: String) -> Result<()> {
    bail!(msg)
}
