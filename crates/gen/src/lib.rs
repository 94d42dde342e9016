//! The cell generator: every cell of the library, drawn from code on the template.

pub mod arrays;
pub mod structural;
pub mod draw;
pub mod symbolic;
pub mod synth;
pub mod library;

use draw::{Drawer, SingleContact};
use olrow_geom::Library;
use olrow_tech::{Rules, Template};

pub struct Built {
    pub lib: Library,
    pub single_contacts: Vec<SingleContact>,
}

pub fn cell_name(t: &Template, stem: &str) -> String {
    format!("{}__{stem}", t.library.name)
}

/// Draws every cell of the library: the symbolic sources under `cells/` of the
/// repository root, then the structural cells (tap, fillers).
pub fn build(t: &Template, r: &Rules) -> anyhow::Result<Built> {
    build_from(&olrow_tech::root(), t, r)
}

pub fn build_from(root: &std::path::Path, t: &Template, r: &Rules) -> anyhow::Result<Built> {
    let mut lib = Library::new(&t.library.name);
    let mut single = vec![];
    for (name, src) in library::load_all(root)? {
        let mut s = synth::synthesize(t, r, &name, &src).map_err(|e| anyhow::anyhow!("cell {name}: {e:#}"))?;
        single.append(&mut s.single);
        lib.add(s.cell);
    }
    let mut s = build_structural(t, r);
    single.append(&mut s.single_contacts);
    for c in s.lib.cells {
        lib.add(c);
    }
    Ok(Built { lib, single_contacts: single })
}

/// The cells without devices to route (tap, fillers).
pub fn build_structural(t: &Template, r: &Rules) -> Built {
    let mut lib = Library::new(&t.library.name);
    let mut single = vec![];
    for (stem, sites, frame, f) in structural::CELLS {
        let mut d = Drawer::new(t, r, &cell_name(t, stem), *sites, *frame);
        f(&mut d);
        single.append(&mut d.single);
        lib.add(d.cell);
    }
    Built { lib, single_contacts: single }
}
