//! The CMOS helper cells: inverter, buffer, tie-hi/lo, decap, tap, fill.
//!
//! Contact columns sit on a 230 nm pitch from x = 460; each input's poly contact sits in
//! the band between the n and p rows, beside its gate over a column whose li1 stops at a
//! rail, so gate contacts never crowd the output strips.

use crate::draw::{Drawer, Frame, Row};
use olrow_geom::{Layer, Rect};

/// Contact-to-gate pitch of the column grid.
const COL: i64 = 230;
/// Minimum gate length.
const L: i64 = 150;

pub struct Sizes {
    pub wn: i64,
    pub wp: i64,
}

pub const X1: Sizes = Sizes { wn: 650, wp: 1000 };

/// A pin rectangle on li1 covering two met1 tracks at x = `track_x`, joined to `strip`.
fn pin_over_tracks(d: &mut Drawer, strip: Rect, track_x: i64, ys: [i64; 2], name: &str) {
    let h = d.r.width("mcon") / 2;
    let r = Rect::new(track_x - h, ys[0] - h, track_x + h, ys[1] + h).union(&Rect::new(strip.x0, ys[0] - h, strip.x1, ys[1] + h));
    d.li_pin(r, name);
}

/// Static inverter with its source column at `xs`: returns (input li1 pad, output strip).
fn inverter(d: &mut Drawer, xs: i64, s: &Sizes) -> (Rect, Rect) {
    let (g, xd) = (xs + COL, xs + 2 * COL);
    let [low, _] = d.t.bands.gate_contact_y;
    d.diff(Row::N, s.wn, xs, xd);
    d.diff(Row::P, s.wp, xs, xd);
    let top = d.span(Row::P, s.wp).1;
    d.gate(Row::N, s.wn, L, g, Some(top + d.r.ext("poly_endcap")));
    for row in [Row::N, Row::P] {
        let (y0, y1) = d.span(row, if row == Row::N { s.wn } else { s.wp });
        let pad = d.contact_stack(xs, y0, y1);
        d.to_rail(pad, row);
    }
    let (n0, n1) = d.span(Row::N, s.wn);
    let (p0, p1) = d.span(Row::P, s.wp);
    let nd = d.contact_stack(xd, n0, n1);
    let pd = d.contact_stack(xd, p0, p1);
    let out = nd.union(&pd);
    d.li(out);
    let inp = d.poly_contact(xs, low, g, L);
    (inp, out)
}

fn low_tracks(d: &Drawer) -> [i64; 2] {
    let y = d.t.bands.gate_contact_y[0];
    let t = d.met1_tracks(y - 340, y + 340);
    [t[0], t[1]]
}

fn high_tracks(d: &Drawer) -> [i64; 2] {
    let y = d.t.bands.gate_contact_y[1];
    let t = d.met1_tracks(y - 340, y + 340);
    [t[0], t[1]]
}

pub fn inv(d: &mut Drawer) {
    let (a, y) = inverter(d, 460, &X1);
    let (lo, hi) = (low_tracks(d), high_tracks(d));
    pin_over_tracks(d, a, 230, lo, "A");
    pin_over_tracks(d, y, y.x1 + COL, hi, "Y");
}

pub fn buf(d: &mut Drawer) {
    let (a, n1) = inverter(d, 460, &X1);
    // Second stage after a diffusion break: 310 between the facing diffusion edges.
    let brk = 2 * (d.r.width("licon") / 2 + d.r.enc("diff_licon")) + d.r.space("diff");
    let xs2 = n1.center().x + brk.max(2 * COL);
    let (n1_in, x) = inverter(d, xs2, &X1);
    d.li(Rect::new(n1.x0, n1_in.y0, n1_in.x1, n1_in.y1));
    let (lo, hi) = (low_tracks(d), high_tracks(d));
    pin_over_tracks(d, a, 230, lo, "A");
    let track = olrow_tech::Template::tracks_in(d.t.tracks.li1_x, x.x1, d.width)[0];
    pin_over_tracks(d, x, track, hi, "X");
}

/// Cross-coupled tie: nfet (S=VGND, D=lo, G=hi), pfet (S=VPWR, D=hi, G=lo). Holds hi at
/// VPWR and lo at VGND. With long gates it is the decap. Returns (hi strip, lo strip).
fn tie_core(d: &mut Drawer, l: i64, s: &Sizes) -> (Rect, Rect) {
    let xs = 460;
    let g = xs + d.r.width("licon") / 2 + d.r.space("licon_gate") + l / 2;
    let g = (g + 4) / 5 * 5;
    let xd = g + l / 2 + d.r.space("licon_gate") + d.r.width("licon") / 2;
    let [low, high] = d.t.bands.gate_contact_y;
    d.diff(Row::N, s.wn, xs, xd);
    d.diff(Row::P, s.wp, xs, xd);
    d.gate(Row::N, s.wn, l, g, Some(low));
    d.gate(Row::P, s.wp, l, g, Some(high));
    let hi_pad = d.poly_contact(xs, low, g, l);
    let lo_pad = d.poly_contact(xd, high, g, l);
    let (n0, n1) = d.span(Row::N, s.wn);
    let (p0, p1) = d.span(Row::P, s.wp);
    let ns = d.contact_stack(xs, n0, n1);
    d.to_rail(ns, Row::N);
    let ps = d.contact_stack(xd, p0, p1);
    d.to_rail(ps, Row::P);
    let nd = d.contact_stack(xd, n0, n1);
    let pd = d.contact_stack(xs, p0, p1);
    let lo = nd.union(&lo_pad);
    let hi = pd.union(&hi_pad);
    d.li(lo);
    d.li(hi);
    (hi, lo)
}

pub fn tiehi(d: &mut Drawer) {
    let (hi, _) = tie_core(d, L, &X1);
    let t = high_tracks(d);
    pin_over_tracks(d, hi, 230, t, "HI");
}

pub fn tielo(d: &mut Drawer) {
    let (_, lo) = tie_core(d, L, &X1);
    let t = low_tracks(d);
    let track = olrow_tech::Template::tracks_in(d.t.tracks.li1_x, lo.x1, d.width)[0];
    pin_over_tracks(d, lo, track, t, "LO");
}

/// Decap: the tie core with the longest gate the cell width allows.
pub fn decap(d: &mut Drawer) {
    let edge = d.r.width("licon") / 2 + d.r.enc("diff_licon") + d.r.space("diff") / 2;
    let xd_max = d.width - edge;
    let l = (xd_max - 460 - 2 * (d.r.width("licon") / 2 + d.r.space("licon_gate"))) / 10 * 10;
    tie_core(d, l, &X1);
}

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

pub fn fill(_d: &mut Drawer) {}

/// Every helper: (name stem, sites, frame, drawing function).
pub type Builder = fn(&mut Drawer);
pub const CELLS: &[(&str, i64, Frame, Builder)] = &[
    ("inv_1", 3, Frame::Logic, inv),
    ("buf_1", 5, Frame::Logic, buf),
    ("tiehi_1", 3, Frame::Logic, tiehi),
    ("tielo_1", 3, Frame::Logic, tielo),
    ("decap_4", 4, Frame::Logic, decap),
    ("tap_2", 2, Frame::Tap, tap),
    ("fill_1", 1, Frame::Logic, fill),
    ("fill_2", 2, Frame::Logic, fill),
];
