//! `olrow build`: generates every cell (GDS, .mag) and the test placements into build/.

use anyhow::Result;
use std::path::Path;

pub fn run(out: &Path) -> Result<()> {
    let (t, r) = olrow_tech::ours()?;
    let w = olrow_signoff::layout::write_all(&t, &r, out)?;
    eprintln!("olrow build: {} cells -> {}, placements {}", w.cells.len(), w.gds.display(), w.placements.display());
    Ok(())
}
