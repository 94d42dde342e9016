//! The cells with no devices to route: the tap and the fillers.

use crate::draw::{Drawer, Frame, Row};
use olrow_geom::{Layer, Rect};

/// Tap: p-tap to VGND (substrate), n-tap to VPWR (n-well), each with two contacts.
pub fn tap(d: &mut Drawer) {
    let t = d.t.tap.clone();
    let [x0, x1] = t.tap_x;
    d.cell.rect(Layer::psdm, Rect::new(0, t.psdm[0], d.width, t.psdm[1]));
    d.cell.rect(Layer::nsdm, Rect::new(0, t.nsdm[0], d.width, t.nsdm[1]));
    for (span, row) in [(t.ptap, Row::N), (t.ntap, Row::P)] {
        d.cell.rect(Layer::tap, Rect::new(x0, span[0], x1, span[1]));
        let pad = d.contact_stack((x0 + x1) / 2, span[0], span[1]);
        d.to_rail(pad, row);
    }
}

/// Fill: rails, n-well and implants only, so that wells and implants run on.
pub fn fill(_d: &mut Drawer) {}

pub type Builder = fn(&mut Drawer);

/// (name stem, sites, frame, drawing function)
pub const CELLS: &[(&str, i64, Frame, Builder)] = &[
    ("tap_2", 2, Frame::Tap, tap),
    ("fill_1", 1, Frame::Logic, fill),
    ("fill_2", 2, Frame::Logic, fill),
    ("fill_4", 4, Frame::Logic, fill),
];
