//! Abstract views of a library.
//!
//! * [`lef`] / [`lef_with`]: the cell LEF of generated cells (SITE + one MACRO per cell), written
//!   through `lef21` with the writer's defects worked around (see `LEF_WORKAROUND.md` and
//!   [`to_lef_text`]).
//! * [`write_lef`]: writes a LEF file atomically (temp file + rename).
//! * [`read_lef`]: reads any cell LEF (ours or the kit's) into nm-integer views for the QA kit;
//!   [`diff`] lists the differences between two of them.

pub mod plot;
mod read;
pub mod datasheet;
pub mod verilog;
pub mod verilog_rev;
mod write;

pub use read::{diff, read_lef, LayerGeoms, LefLib, MacroView, PinView, SiteView};
pub use write::{
    default_direction, lef, lef_with, macro_class, obstructions, pin_use, pins, to_lef_text,
    write_lef, CellPin, Direction, PinUse,
};
