//! Fingerprint of the code that draws a cell (this crate, the router, the geometry core, the
//! technology loader): part of the key of the on-disk cache of drawn cells, so that a change
//! of the generator never reuses a cell drawn by an older one.
use std::hash::{Hash, Hasher};

fn main() {
    let mut h = std::collections::hash_map::DefaultHasher::new();
    for dir in ["src", "../route/src", "../geom/src", "../tech/src"] {
        println!("cargo:rerun-if-changed={dir}");
        let mut files: Vec<_> = std::fs::read_dir(dir).unwrap().filter_map(|e| e.ok().map(|e| e.path())).collect();
        files.sort();
        for f in files {
            f.display().to_string().hash(&mut h);
            std::fs::read(&f).unwrap_or_default().hash(&mut h);
        }
    }
    println!("cargo:rustc-env=OLROW_GEN_FINGERPRINT={:016x}", h.finish());
}
