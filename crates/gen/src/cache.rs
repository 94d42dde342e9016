//! On-disk cache of drawn cells. Drawing and routing the library takes minutes of CPU, and the
//! test binaries each need it; a cell is reused only when the generator's code (fingerprint
//! made by build.rs), the template, the rules and the cell's symbolic source are all unchanged.
//! Folder: `$OLROW_GEN_CACHE`, else `<root>/build/cache/gen`; `OLROW_GEN_CACHE=off` disables it.
//! Entries are written through a temporary file and a rename, so concurrent test processes
//! never read half an entry.

use crate::draw::SingleContact;
use olrow_geom::Cell;
use olrow_tech::{Rules, Template};
use std::hash::{Hash, Hasher};
use std::path::{Path, PathBuf};

#[derive(serde::Serialize, serde::Deserialize)]
struct Entry {
    cell: Cell,
    single: Vec<SingleContact>,
}

pub fn dir(root: &Path) -> Option<PathBuf> {
    match std::env::var("OLROW_GEN_CACHE") {
        Ok(v) if v == "off" => None,
        Ok(v) => Some(PathBuf::from(v)),
        Err(_) => Some(root.join("build/cache/gen")),
    }
}

/// The cache file of cell `name` drawn from source text `source`.
pub fn path(dir: &Path, t: &Template, r: &Rules, name: &str, source: &str) -> PathBuf {
    let mut h = std::collections::hash_map::DefaultHasher::new();
    env!("OLROW_GEN_FINGERPRINT").hash(&mut h);
    // Through a Value: its maps are sorted, so the text does not depend on HashMap order.
    for v in [serde_json::to_value(t), serde_json::to_value(r)] {
        v.map(|v| v.to_string()).unwrap_or_default().hash(&mut h);
    }
    source.hash(&mut h);
    dir.join(format!("{name}-{:016x}.json", h.finish()))
}

pub fn load(p: &Path) -> Option<(Cell, Vec<SingleContact>)> {
    let e: Entry = serde_json::from_slice(&std::fs::read(p).ok()?).ok()?;
    Some((e.cell, e.single))
}

/// Best effort: a cache that cannot be written only costs time.
pub fn store(p: &Path, cell: &Cell, single: &[SingleContact]) {
    let e = Entry { cell: cell.clone(), single: single.to_vec() };
    let Ok(text) = serde_json::to_vec(&e) else { return };
    let Some(d) = p.parent() else { return };
    let tmp = d.join(format!(".{}.{}.tmp", p.file_name().unwrap_or_default().to_string_lossy(), std::process::id()));
    if std::fs::create_dir_all(d).is_ok() && std::fs::write(&tmp, text).is_ok() && std::fs::rename(&tmp, p).is_err() {
        let _ = std::fs::remove_file(&tmp);
    }
}

#[cfg(test)]
mod unit {
    use super::*;

    #[test]
    fn key_follows_source_and_template_and_bad_entries_are_misses() {
        let (t, r) = olrow_tech::ours().unwrap();
        let d = std::env::temp_dir().join(format!("olrow_gen_cache_{}", std::process::id()));
        let a = path(&d, &t, &r, "c", "x = 1");
        assert_eq!(a, path(&d, &t, &r, "c", "x = 1"));
        assert_ne!(a, path(&d, &t, &r, "c", "x = 2"));
        let mut t2 = t.clone();
        t2.site.height += 5;
        assert_ne!(a, path(&d, &t2, &r, "c", "x = 1"));
        std::fs::create_dir_all(&d).unwrap();
        std::fs::write(&a, b"{ half an entry").unwrap();
        assert!(load(&a).is_none());
        let cell = Cell::new("c");
        store(&a, &cell, &[]);
        assert_eq!(load(&a).unwrap().0, cell);
        let _ = std::fs::remove_dir_all(&d);
    }
}
