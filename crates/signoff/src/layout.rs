//! Writes the library and its test placements, and the damaged copies of test cases.

use anyhow::{anyhow, Context, Result};
use olrow_geom::{edit::Case, Library};
use olrow_gen::arrays;
use olrow_tech::{Rules, Template};
use std::path::{Path, PathBuf};

/// Top cell of the abutment array.
pub const ARRAY: &str = "abut_array";

pub struct Written {
    /// Library cells, in generation order.
    pub cells: Vec<String>,
    /// build/gds/<lib>.gds: the cells alone.
    pub gds: PathBuf,
    /// build/gds/placements.gds: the cells, `tb_<cell>` (flattened) and the array.
    pub placements: PathBuf,
    pub lib: Library,
}

/// Adds `tb_<cell>`: the cell between two taps, flattened so that its pin labels name the
/// nets of the whole placement (the taps tie the n-well and substrate). The cell's body-pin
/// labels (VPB, VNB) are dropped: the taps join those nets to VPWR and VGND, and the
/// placement's nets keep the rails' names.
fn add_between_taps(t: &Template, lib: &mut Library, cell: &str) -> Result<String> {
    let tb = arrays::between_taps(t, lib, cell)?;
    let name = tb.name.clone();
    lib.add(tb);
    let mut flat = lib.flatten(&name)?;
    flat.labels.retain(|l| !olrow_flow::BODY_TIES.iter().any(|(b, _)| l.text == *b));
    lib.add(flat);
    Ok(name)
}

pub fn write_all(t: &Template, r: &Rules, out: &Path) -> Result<Written> {
    let built = olrow_gen::build(t, r)?;
    let mut lib = built.lib;
    let cells: Vec<String> = lib.cells.iter().map(|c| c.name.clone()).collect();
    let dir = out.join("gds");
    std::fs::create_dir_all(&dir).with_context(|| format!("creating {}", dir.display()))?;
    let gds = dir.join(format!("{}.gds", t.library.name));
    olrow_geom::gds::write(&lib, &gds)?;
    olrow_geom::mag::write(&lib, &out.join("mag"))?;
    let cells_only = lib.clone();
    for c in &cells {
        add_between_taps(t, &mut lib, c)?;
    }
    let arr = arrays::abutment_array(t, &lib, &cells, ARRAY)?;
    lib.add(arr);
    let placements = dir.join("placements.gds");
    olrow_geom::gds::write(&lib, &placements)?;
    std::fs::write(out.join("single_contacts.json"), serde_json::to_string_pretty(&built.single_contacts)?)?;
    Ok(Written { cells, gds, placements, lib: cells_only })
}

/// The test cases in `dir` whose `caught_by` is one of `kinds`, by file stem.
pub fn cases(dir: &Path, kinds: &[&str]) -> Result<Vec<(String, Case)>> {
    let mut out = vec![];
    let mut paths: Vec<PathBuf> = std::fs::read_dir(dir)
        .with_context(|| format!("reading {}", dir.display()))?
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.extension().is_some_and(|x| x == "toml"))
        .collect();
    paths.sort();
    // Other checks keep their own case formats in the same folder: only `caught_by` is
    // read first, and layout edits only for the kinds asked for.
    #[derive(serde::Deserialize)]
    struct Kind {
        caught_by: String,
    }
    for p in paths {
        let text = std::fs::read_to_string(&p).with_context(|| format!("reading {}", p.display()))?;
        let kind: Kind = toml::from_str(&text).map_err(|e| anyhow!("{}: {e}", p.display()))?;
        if kind.caught_by.split('+').all(|k| kinds.contains(&k)) {
            out.push((p.file_stem().unwrap().to_string_lossy().into_owned(), Case::load(&p)?));
        }
    }
    Ok(out)
}

/// Writes `<work>/<name>/damaged.gds` holding the damaged cell between taps; returns the
/// GDS and the placement's top cell.
pub fn write_damaged(t: &Template, lib: &Library, case: &Case, name: &str, work: &Path) -> Result<(PathBuf, String)> {
    let mut lib = lib.clone();
    let mut cell = lib.cell(&case.cell).cloned().ok_or_else(|| anyhow!("test case {name}: no cell {}", case.cell))?;
    case.apply(&mut cell).with_context(|| format!("test case {name}"))?;
    lib.add(cell);
    let top = add_between_taps(t, &mut lib, &case.cell)?;
    let dir = work.join(name);
    std::fs::create_dir_all(&dir)?;
    let gds = dir.join("damaged.gds");
    olrow_geom::gds::write(&lib, &gds)?;
    Ok((gds, top))
}

/// A cell drawn from the symbolic source file `src` under `t` (not only the library's: a
/// candidate or a damaged copy; through the generator's cache), placed between taps as the
/// sign-off places it, written to `<work>/cell.gds`: (GDS, placement top cell, width in nm).
pub fn write_source(t: &Template, r: &Rules, src: &Path, name: &str, work: &Path) -> Result<(PathBuf, String, i64)> {
    let (cell, _) = olrow_gen::draw_file(&olrow_tech::root(), t, r, name, src)?;
    let width = cell.boundary.map(|b| b.x1 - b.x0).unwrap_or(0);
    let mut lib = olrow_gen::build_structural(t, r).lib;
    lib.add(cell);
    let top = add_between_taps(t, &mut lib, name)?;
    std::fs::create_dir_all(work).with_context(|| format!("creating {}", work.display()))?;
    let gds = work.join("cell.gds");
    olrow_geom::gds::write(&lib, &gds)?;
    Ok((gds, top, width))
}
