//! `olrow views`: writes the committed views (LEF) from the generated layout;
//! `--check` instead compares the committed files with freshly generated ones.

use anyhow::{Context, Result};
use std::path::{Path, PathBuf};

/// Every committed view: (path under the repository root, text).
pub fn generate(root: &Path) -> Result<Vec<(PathBuf, String)>> {
    let (t, r) = olrow_tech::ours()?;
    let lib = olrow_gen::build(&t, &r)?.lib;
    let names: Vec<&str> = lib.cells.iter().map(|c| c.name.as_str()).collect();
    let mut out = vec![(root.join("lef").join(format!("{}.lef", t.library.name)), olrow_views::lef(&lib, &t, &names)?)];
    let prefix = format!("{}__", t.library.name);
    out.push((root.join("reports").join("cells.md"), crate::report::cells_md(&lib, &prefix)?));
    for n in &names {
        let stem = n.strip_prefix(&format!("{}__", t.library.name)).unwrap_or(n);
        out.push((root.join("cells").join(stem).join(format!("{n}.lef")), olrow_views::lef(&lib, &t, &[n])?));
    }
    // Verilog models: from each cell's symbolic source (cells without one: no logic).
    let sources: std::collections::BTreeMap<String, olrow_gen::symbolic::Source> = olrow_gen::library::load_all(root)?.into_iter().collect();
    for n in &names {
        let stem = n.strip_prefix(&prefix).unwrap_or(n);
        let text = match sources.get(*n) {
            Some(s) => olrow_views::verilog::model(n, &s.kind, Some(&s.function), &s.pins, crate::char::spec_delay(root, n)?)?,
            None => olrow_views::verilog::model(n, "cmos", None, &[], None)?,
        };
        out.push((root.join("cells").join(stem).join(format!("{n}.v")), text));
    }
    Ok(out)
}

/// Writes the views, or with `check` lists every committed view that differs from its
/// regenerated text. Returns true when nothing differs.
pub fn run(check: bool) -> Result<bool> {
    let root = olrow_tech::root();
    let mut stale = vec![];
    for (path, text) in generate(&root)? {
        let old = std::fs::read_to_string(&path).unwrap_or_default();
        if old == text {
            continue;
        }
        if check {
            stale.push(path);
        } else {
            std::fs::create_dir_all(path.parent().unwrap())?;
            // write_lef is a plain atomic text write, used for every view.
            olrow_views::write_lef(&path, &text).with_context(|| format!("writing {}", path.display()))?;
            eprintln!("olrow views: wrote {}", path.display());
        }
    }
    for p in &stale {
        eprintln!("olrow views: {} differs from the regenerated view (run `olrow views`)", p.display());
    }
    if check && stale.is_empty() {
        eprintln!("olrow views: committed views equal the regenerated ones");
    }
    Ok(stale.is_empty())
}
