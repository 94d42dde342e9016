//! The library's cells drawn from their symbolic sources (cells/<stem>/<cell>.toml).

use crate::symbolic::Source;
use anyhow::{Context, Result};
use std::path::{Path, PathBuf};

/// Every symbolic source under `cells/`, sorted by path.
pub fn sources(root: &Path) -> Result<Vec<(String, PathBuf)>> {
    let mut out = vec![];
    let dir = root.join("cells");
    for e in std::fs::read_dir(&dir).with_context(|| format!("reading {}", dir.display()))? {
        let d = e?.path();
        if !d.is_dir() {
            continue;
        }
        for f in std::fs::read_dir(&d)? {
            let p = f?.path();
            if p.extension().is_some_and(|x| x == "toml") {
                let name = p.file_stem().unwrap().to_string_lossy().into_owned();
                out.push((name, p));
            }
        }
    }
    out.sort_by(|a, b| a.1.cmp(&b.1));
    Ok(out)
}

pub fn load_all(root: &Path) -> Result<Vec<(String, Source)>> {
    sources(root)?.into_iter().map(|(n, p)| Ok((n, Source::load(&p)?))).collect()
}
