//! The cell generator: every cell of the library, drawn from code on the template.

pub mod arrays;
pub mod cmos;
pub mod draw;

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

/// Draws every cell of the library.
pub fn build(t: &Template, r: &Rules) -> Built {
    let mut lib = Library::new(&t.library.name);
    let mut single = vec![];
    for (stem, sites, frame, f) in cmos::CELLS {
        let mut d = Drawer::new(t, r, &cell_name(t, stem), *sites, *frame);
        f(&mut d);
        single.append(&mut d.single);
        lib.add(d.cell);
    }
    Built { lib, single_contacts: single }
}
