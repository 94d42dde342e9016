//! File helpers: folders made on demand, absolute paths, atomic writes (temporary name, then rename).

use anyhow::{bail, Context, Result};
use std::fs;
use std::path::{Path, PathBuf};

pub(crate) fn need_file(p: &Path, what: &str) -> Result<PathBuf> {
    if !p.is_file() {
        bail!("{what} {} not found", p.display());
    }
    Ok(absolute(p))
}

pub(crate) fn absolute(p: &Path) -> PathBuf {
    if let Ok(c) = p.canonicalize() {
        return c;
    }
    if p.is_absolute() {
        p.to_path_buf()
    } else {
        std::env::current_dir()
            .map(|d| d.join(p))
            .unwrap_or_else(|_| p.to_path_buf())
    }
}

/// Creates a folder and its parents; returns its absolute path.
pub fn make_dir(p: &Path) -> Result<PathBuf> {
    fs::create_dir_all(p).with_context(|| format!("cannot create work folder {}", p.display()))?;
    Ok(absolute(p))
}

/// A name usable as a file stem (cell names are already safe; be defensive anyway).
pub(crate) fn stem(s: &str) -> String {
    s.chars()
        .map(|c| {
            if c.is_ascii_alphanumeric() || "_-.".contains(c) {
                c
            } else {
                '_'
            }
        })
        .collect()
}

/// Write `data` to `path` through `path.tmp` and a rename.
pub fn write_atomic(path: &Path, data: &[u8]) -> Result<()> {
    let tmp = tmp_name(path);
    fs::write(&tmp, data).with_context(|| format!("cannot write {}", tmp.display()))?;
    fs::rename(&tmp, path)
        .with_context(|| format!("cannot rename {} to {}", tmp.display(), path.display()))
}

pub(crate) fn tmp_name(path: &Path) -> PathBuf {
    let mut s = path.as_os_str().to_owned();
    s.push(".tmp");
    PathBuf::from(s)
}

pub(crate) fn tmp_log(out: &Path, tag: &str) -> PathBuf {
    let mut s = out.as_os_str().to_owned();
    s.push(format!(".{tag}.log"));
    PathBuf::from(s)
}
