//! Drawing primitives on the template: the cell frame (rails, well, implants, VPC),
//! transistor rows, contact stacks and poly contacts, all to the relaxed rules.

use olrow_geom::{Cell, Layer, Rect};
use olrow_tech::{Rules, Template};

/// A place where a connection got one contact because the shape was too narrow for two.
#[derive(Clone, Debug, serde::Serialize, serde::Deserialize)]
pub struct SingleContact {
    pub cell: String,
    pub layer: String,
    pub at: Rect,
}

pub struct Drawer<'a> {
    pub t: &'a Template,
    pub r: &'a Rules,
    pub cell: Cell,
    pub width: i64,
    pub single: Vec<SingleContact>,
}

#[derive(Clone, Copy, PartialEq, Eq, Debug)]
pub enum Row {
    N,
    P,
}

/// What sits in a cell: logic draws both implant bands; taps draw their own.
/// Side of a body-pin mark (nm), as the kit's.
const BODY_PIN: i64 = 170;

#[derive(Clone, Copy, PartialEq, Eq)]
pub enum Frame {
    Logic,
    Tap,
}

impl<'a> Drawer<'a> {
    pub fn new(t: &'a Template, r: &'a Rules, name: &str, sites: i64, frame: Frame) -> Self {
        let width = sites * t.site.width;
        let mut d = Drawer { t, r, cell: Cell::new(name), width, single: vec![] };
        d.frame(frame);
        d
    }

    fn frame(&mut self, frame: Frame) {
        let (t, w) = (self.t, self.width);
        let b = Rect::new(0, 0, w, t.site.height);
        self.cell.boundary = Some(b);
        let hw = t.rails.width / 2;
        for (name, y) in [("VGND", t.rails.VGND), ("VPWR", t.rails.VPWR), ("VPC", t.rails.VPC)] {
            self.cell.pin(Layer::met1, Rect::new(0, y - hw, w, y + hw), name);
        }
        // li1 straps under the edge rails, stitched to met1, so devices reach the rails on li1.
        let hl = t.rails.li1_width / 2;
        for y in [t.rails.VGND, t.rails.VPWR] {
            self.cell.rect(Layer::li1, Rect::new(0, y - hl, w, y + hl));
            for x in olrow_tech::Template::tracks_in([t.rails.mcon_pitch, t.rails.mcon_pitch / 2], 0, w) {
                self.cell.rect(Layer::mcon, Rect::centered(x, y, 170, 170));
            }
        }
        let [n0, n1] = t.wells.nwell;
        self.cell.rect(Layer::nwell, Rect::new(0, n0, w, n1));
        if frame == Frame::Logic {
            self.body_pins();
            let [a, b] = t.wells.nsdm;
            self.cell.rect(Layer::nsdm, Rect::new(0, a, w, b));
            let [a, b] = t.wells.psdm;
            self.cell.rect(Layer::psdm, Rect::new(0, a, w, b));
        }
    }

    /// Body pins as the kit's cells carry them: VPB on the n-well at the VPWR edge, VNB on
    /// the substrate at the VGND edge (0.17 um marks on the first li1 track), so a cell
    /// extracted alone has its bodies named; in a row the taps tie them to VPWR / VGND. Every
    /// logic frame gets them, so every generated cell does.
    fn body_pins(&mut self) {
        let (t, s) = (self.t, BODY_PIN);
        let x = t.tracks.li1_x[1];
        self.cell.pin_mark(Layer::nwell, Rect::centered(x, t.rails.VPWR, s, s), "VPB");
        self.cell.pin_mark(Layer::pwell, Rect::centered(x, t.rails.VGND, s, s), "VNB");
    }

    pub fn li(&mut self, r: Rect) {
        self.cell.rect(Layer::li1, r);
    }

    /// Licons stacked along y in a diffusion (or tap) column of x-centre `x` spanning
    /// [y0, y1]; two wherever the length allows, else one (recorded). Returns the li1
    /// pad over them (extended 80 nm past the end licons).
    pub fn contact_stack(&mut self, x: i64, y0: i64, y1: i64) -> Rect {
        let (c, s, e) = (self.r.width("licon"), self.r.space("licon"), self.r.enc("diff_licon_end"));
        let room = y1 - y0 - 2 * e;
        let n = ((room + s) / (c + s)).clamp(1, 2);
        let stack = n * c + (n - 1) * s;
        let ys = y0 + (y1 - y0 - stack) / 2 / 5 * 5;
        if n == 1 && room >= c {
            // one fits; two would not
            self.single.push(SingleContact { cell: self.cell.name.clone(), layer: "licon1".into(), at: Rect::centered(x, (y0 + y1) / 2, c, c) });
        }
        for k in 0..n {
            let yb = ys + k * (c + s);
            self.cell.rect(Layer::licon1, Rect::new(x - c / 2, yb, x + c / 2, yb + c));
        }
        let pad = Rect::new(x - c / 2, ys - self.r.enc("li1_licon_end"), x + c / 2, ys + stack + self.r.enc("li1_licon_end"));
        self.li(pad);
        pad
    }

    /// The y span of a device of width `w` in `row`: n devices sit on the bottom of the
    /// n band, p devices on the top of the p band.
    pub fn span(&self, row: Row, w: i64) -> (i64, i64) {
        match row {
            Row::N => (self.t.bands.ndiff[0], self.t.bands.ndiff[0] + w),
            Row::P => (self.t.bands.pdiff[1] - w, self.t.bands.pdiff[1]),
        }
    }

    /// A diffusion strip from contact column `x_first` to `x_last` (x-centres).
    pub fn diff(&mut self, row: Row, w: i64, x_first: i64, x_last: i64) {
        let (y0, y1) = self.span(row, w);
        let e = self.r.width("licon") / 2 + self.r.enc("diff_licon");
        self.cell.rect(Layer::diff, Rect::new(x_first - e, y0, x_last + e, y1));
    }

    /// A vertical poly gate of length `l` centred at `x` over a device of width `w` in
    /// `row`, extended to reach y = `to` (a poly contact level) when given.
    pub fn gate(&mut self, row: Row, w: i64, l: i64, x: i64, to: Option<i64>) {
        let (y0, y1) = self.span(row, w);
        let cap = self.r.ext("poly_endcap");
        let (mut a, mut b) = (y0 - cap, y1 + cap);
        if let Some(y) = to {
            a = a.min(y);
            b = b.max(y);
        }
        self.cell.rect(Layer::poly, Rect::new(x - l / 2, a, x - l / 2 + l, b));
    }

    /// A pin on li1: `r` drawn, with the pin shape and the port label.
    pub fn li_pin(&mut self, r: Rect, name: &str) {
        self.cell.pin(Layer::li1, r, name);
    }

    /// li1 from a pad down to the VGND strap or up to the VPWR strap.
    pub fn to_rail(&mut self, pad: Rect, row: Row) {
        match row {
            Row::N => self.li(Rect::new(pad.x0, self.t.rails.VGND, pad.x1, pad.y1)),
            Row::P => self.li(Rect::new(pad.x0, pad.y0, pad.x1, self.t.rails.VPWR)),
        }
    }
}
