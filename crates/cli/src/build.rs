//! `olrow build`: generates every cell (GDS, .mag) and the test placements into build/.

use anyhow::Result;
use olrow_gen::arrays;
use std::path::Path;

pub fn run(out: &Path) -> Result<()> {
    let (t, r) = olrow_tech::ours()?;
    let built = olrow_gen::build(&t, &r);
    let mut lib = built.lib;
    let cells: Vec<String> = lib.cells.iter().map(|c| c.name.clone()).collect();
    std::fs::create_dir_all(out.join("gds"))?;
    olrow_geom::gds::write(&lib, &out.join("gds").join(format!("{}.gds", t.library.name)))?;
    olrow_geom::mag::write(&lib, &out.join("mag"))?;
    for c in &cells {
        // Flattened, so that the cell's pin labels name the nets of the whole placement.
        let tb = arrays::between_taps(&t, &lib, c)?;
        let name = tb.name.clone();
        lib.add(tb);
        let flat = lib.flatten(&name)?;
        lib.add(flat);
    }
    let arr = arrays::abutment_array(&t, &lib, &cells, "abut_array")?;
    lib.add(arr);
    olrow_geom::gds::write(&lib, &out.join("gds").join("placements.gds"))?;
    std::fs::write(out.join("single_contacts.json"), serde_json::to_string_pretty(&built.single_contacts)?)?;
    eprintln!("olrow build: {} cells, {} placements -> {}", cells.len(), lib.cells.len() - cells.len(), out.display());
    Ok(())
}
