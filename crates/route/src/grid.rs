//! The routing grid: layers with their node coordinates and rules, and the vias between them.

use olrow_geom::{Layer, Rect, GRID};
use olrow_tech::{Rules, Template, Tracks};

/// Preferred routing direction of a layer.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Dir {
    Horizontal,
    Vertical,
}

/// Minimum area of one connected piece, in nm^2, from the kit's rules (rule name, value).
/// rules.toml has no area table yet; these are the sky130A values of li.6, m1.6 and m2.6.
pub const KIT_MIN_AREA: &[(Layer, &str, i64)] =
    &[(Layer::li1, "li.6", 56_100), (Layer::met1, "m1.6", 83_000), (Layer::met2, "m2.6", 67_600)];

/// The kit's minimum area of `layer` in nm^2 (0 if it has none here).
pub fn kit_min_area(layer: Layer) -> i64 {
    KIT_MIN_AREA.iter().find(|e| e.0 == layer).map(|e| e.2).unwrap_or(0)
}

/// One routing layer: its node coordinates, the drawn wire width, the spacing every
/// drawn piece keeps to other nets, the minimum area of a connected piece, and costs.
#[derive(Clone, Debug)]
pub struct RouteLayer {
    pub layer: Layer,
    /// Node x coordinates (nm, on the 5 nm grid); sorted and deduplicated by the router.
    pub xs: Vec<i64>,
    /// Node y coordinates.
    pub ys: Vec<i64>,
    /// Wire width (nm); wires are drawn centred on the node line, ends extended by width/2.
    pub width: i64,
    /// Spacing to shapes of other nets (nm, Euclidean edge to edge).
    pub space: i64,
    /// Minimum area of a connected piece (nm^2); 0 = no rule.
    pub min_area: i64,
    /// Preferred direction; steps the other way cost `wrong_way` times their length.
    pub pref: Option<Dir>,
    pub wrong_way: u64,
    /// Cost of a bend (nm of wire): keeps paths to few straight runs instead of
    /// staircases, which on a fine grid would also come close to themselves.
    pub bend: u64,
}

/// Enclosure of a via cut on one layer: `side` on one pair of opposite sides, `end`
/// (>= side) on the other pair. The router picks the orientation.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Enclosure {
    pub side: i64,
    pub end: i64,
}

/// A via between `Grid::layers[i]` and `Grid::layers[i + 1]` (it is `Grid::vias[i]`).
#[derive(Clone, Debug)]
pub struct ViaSpec {
    pub cut: Layer,
    /// Square cut size (nm).
    pub size: i64,
    /// Cut-to-cut spacing (applies to any two distinct cuts, whatever their nets).
    pub space: i64,
    pub below: Enclosure,
    pub above: Enclosure,
    /// Cost of one via, in nm of wire.
    pub cost: u64,
}

/// The grid graph: `vias[i]` joins `layers[i]` and `layers[i + 1]` at nodes on both.
#[derive(Clone, Debug)]
pub struct Grid {
    pub layers: Vec<RouteLayer>,
    pub vias: Vec<ViaSpec>,
}

/// Routing tracks as (pitch, offset) pairs, nm. `met1_x` is optional: our template
/// puts met1 access on the li1 x tracks, the kit's libraries have their own met1 x tracks.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct TrackGrid {
    pub li1_x: [i64; 2],
    pub met1_x: Option<[i64; 2]>,
    pub met1_y: [i64; 2],
    pub met2_x: [i64; 2],
}

impl From<&Tracks> for TrackGrid {
    fn from(t: &Tracks) -> TrackGrid {
        TrackGrid { li1_x: t.li1_x, met1_x: None, met1_y: t.met1_y, met2_x: t.met2_x }
    }
}

/// Default bend cost, in nm of wire.
pub const DEFAULT_BEND_COST: u64 = 500;

/// Default via cost, in nm of wire: a via is worth about two li1 track pitches of wire.
pub const DEFAULT_VIA_COST: u64 = 1000;

impl RouteLayer {
    /// A layer with width and spacing from the relaxed-rule table (keys = the layer name)
    /// and the kit's minimum area; no preferred direction.
    pub fn from_rules(rules: &Rules, layer: Layer, xs: Vec<i64>, ys: Vec<i64>) -> RouteLayer {
        RouteLayer {
            layer,
            xs,
            ys,
            width: rules.width(layer.name()),
            space: rules.space(layer.name()),
            min_area: kit_min_area(layer),
            pref: None,
            wrong_way: 1,
            bend: DEFAULT_BEND_COST,
        }
    }
    pub fn with_pref(mut self, dir: Dir, wrong_way: u64) -> RouteLayer {
        self.pref = Some(dir);
        self.wrong_way = wrong_way.max(1);
        self
    }
}

impl ViaSpec {
    /// mcon (li1 <-> met1) from the rule table: cut width("mcon"), space("mcon"), met1
    /// enclosure enc("met1_mcon") / enc("met1_mcon_end"); li1 needs no enclosure of mcon.
    pub fn mcon(rules: &Rules) -> ViaSpec {
        ViaSpec {
            cut: Layer::mcon,
            size: rules.width("mcon"),
            space: rules.space("mcon"),
            below: Enclosure { side: 0, end: 0 },
            above: Enclosure { side: rules.enc("met1_mcon"), end: rules.enc("met1_mcon_end") },
            cost: DEFAULT_VIA_COST,
        }
    }
    /// via (met1 <-> met2), if the rule table holds width/spacing `via` and enclosures
    /// `met1_via`, `met1_via_end`, `met2_via`, `met2_via_end`.
    pub fn via_from_rules(rules: &Rules) -> Option<ViaSpec> {
        let g = |t: &std::collections::BTreeMap<String, olrow_tech::Rule>, k: &str| t.get(k).map(|r| r.relaxed);
        Some(ViaSpec {
            cut: Layer::via,
            size: g(&rules.width, "via")?,
            space: g(&rules.spacing, "via")?,
            below: Enclosure { side: g(&rules.enclosure, "met1_via")?, end: g(&rules.enclosure, "met1_via_end")? },
            above: Enclosure { side: g(&rules.enclosure, "met2_via")?, end: g(&rules.enclosure, "met2_via_end")? },
            cost: DEFAULT_VIA_COST,
        })
    }
}

impl Grid {
    /// The in-cell grid of the generator: li1 and met1 on the same node coordinates,
    /// joined by mcon, all from the rule table.
    pub fn in_cell(rules: &Rules, xs: Vec<i64>, ys: Vec<i64>) -> Grid {
        Grid {
            layers: vec![
                RouteLayer::from_rules(rules, Layer::li1, xs.clone(), ys.clone()),
                RouteLayer::from_rules(rules, Layer::met1, xs, ys),
            ],
            vias: vec![ViaSpec::mcon(rules)],
        }
    }

    /// The symbolic track grid over `area` for pin access. Via sites (li1 and met1 nodes)
    /// lie at (li1_x u met1_x) x met1_y; met1 also has nodes on the met2_x tracks, and
    /// met2 nodes at met2_x x met1_y exist when the rule table has met2 and via entries
    /// (otherwise li1/met1 only). Our template: `(&template.tracks).into()`; another
    /// library passes its own tracks (e.g. the kit's met1 x tracks).
    pub fn tracks(tracks: &TrackGrid, rules: &Rules, area: Rect) -> Grid {
        let tx = |po| Template::tracks_in(po, area.x0, area.x1);
        let ys = Template::tracks_in(tracks.met1_y, area.y0, area.y1);
        let mut li_x = tx(tracks.li1_x);
        if let Some(m) = tracks.met1_x {
            li_x.extend(tx(m));
        }
        li_x.sort_unstable();
        li_x.dedup();
        let m2_x = tx(tracks.met2_x);
        let mut m1_x: Vec<i64> = li_x.iter().chain(m2_x.iter()).copied().collect();
        m1_x.sort_unstable();
        m1_x.dedup();
        let mut g = Grid {
            layers: vec![
                RouteLayer::from_rules(rules, Layer::li1, li_x, ys.clone()),
                RouteLayer::from_rules(rules, Layer::met1, m1_x, ys.clone()),
            ],
            vias: vec![ViaSpec::mcon(rules)],
        };
        let m2 = (rules.width.get("met2"), rules.spacing.get("met2"), ViaSpec::via_from_rules(rules));
        if let (Some(w), Some(s), Some(v)) = m2 {
            g.layers.push(RouteLayer {
                layer: Layer::met2,
                xs: m2_x,
                ys,
                width: w.relaxed,
                space: s.relaxed,
                min_area: kit_min_area(Layer::met2),
                pref: None,
                wrong_way: 1,
                bend: DEFAULT_BEND_COST,
            });
            g.vias.push(v);
        }
        g
    }

    /// The same grid at the kit's minimum widths, spacings and enclosures (the `min`
    /// column of the rule table) instead of the relaxed ones: for checking other
    /// libraries, which are drawn to the kit's rules, not ours.
    pub fn at_kit_minimum(mut self, rules: &Rules) -> Grid {
        let min = |t: &std::collections::BTreeMap<String, olrow_tech::Rule>, k: &str| t.get(k).map(|r| r.min);
        for l in &mut self.layers {
            if let Some(w) = min(&rules.width, l.layer.name()) {
                l.width = w;
            }
            if let Some(s) = min(&rules.spacing, l.layer.name()) {
                l.space = s;
            }
        }
        for (i, v) in self.vias.iter_mut().enumerate() {
            let c = v.cut.name();
            if let Some(w) = min(&rules.width, c) {
                v.size = w;
            }
            if let Some(s) = min(&rules.spacing, c) {
                v.space = s;
            }
            for (enc, l) in [(&mut v.below, self.layers[i].layer), (&mut v.above, self.layers[i + 1].layer)] {
                if let (Some(a), Some(b)) = (min(&rules.enclosure, &format!("{l}_{c}")), min(&rules.enclosure, &format!("{l}_{c}_end"))) {
                    *enc = Enclosure { side: a, end: b };
                }
            }
        }
        self
    }

    /// Checks the grid is drawable on the 5 nm grid and normalises coordinate lists.
    pub(crate) fn normalise(&mut self) -> Result<(), String> {
        if self.layers.is_empty() {
            return Err("grid has no layers".into());
        }
        if self.vias.len() + 1 > self.layers.len() {
            return Err(format!("{} vias need {} layers", self.vias.len(), self.vias.len() + 1));
        }
        for l in &mut self.layers {
            l.xs.sort_unstable();
            l.xs.dedup();
            l.ys.sort_unstable();
            l.ys.dedup();
            if let Some(v) = l.xs.iter().chain(l.ys.iter()).find(|v| *v % GRID != 0) {
                return Err(format!("{}: node coordinate {v} is off the {GRID} nm grid", l.layer));
            }
            if l.width <= 0 || l.width % (2 * GRID) != 0 {
                return Err(format!("{}: width {} must be a positive multiple of {}", l.layer, l.width, 2 * GRID));
            }
            l.wrong_way = l.wrong_way.max(1);
        }
        for v in &self.vias {
            let encs = [v.below.side, v.below.end, v.above.side, v.above.end];
            if v.size <= 0 || v.size % (2 * GRID) != 0 || encs.iter().any(|e| *e < 0 || e % GRID != 0) {
                return Err(format!("{}: cut {} / enclosures {encs:?} are not drawable on the {GRID} nm grid", v.cut, v.size));
            }
            if v.below.end < v.below.side || v.above.end < v.above.side {
                return Err(format!("{}: enclosure `end` must be >= `side`", v.cut));
            }
        }
        Ok(())
    }
}

/// The pad an enclosure draws around `cut`: orientation 0 puts `end` on the left/right
/// sides (pad long in x), 1 on the bottom/top (long in y).
pub(crate) fn pad(cut: &Rect, e: Enclosure, orient: u8) -> Rect {
    if orient == 0 {
        cut.grow_xy(e.end, e.side)
    } else {
        cut.grow_xy(e.side, e.end)
    }
}

/// The compiled grid: node numbering and via links.
#[derive(Clone, Debug)]
pub(crate) struct Compiled {
    pub base: Vec<usize>,
    pub n: usize,
    pub up: Vec<u32>,
    pub down: Vec<u32>,
    /// Per node: (layer index, ix, iy, x, y).
    pub info: Vec<(u8, u32, u32, i64, i64)>,
}

pub(crate) const NONE: u32 = u32::MAX;

impl Compiled {
    pub fn new(g: &Grid) -> Compiled {
        let mut base = vec![];
        let mut n = 0;
        for l in &g.layers {
            base.push(n);
            n += l.xs.len() * l.ys.len();
        }
        let mut info = Vec::with_capacity(n);
        for (li, l) in g.layers.iter().enumerate() {
            for (iy, y) in l.ys.iter().enumerate() {
                for (ix, x) in l.xs.iter().enumerate() {
                    info.push((li as u8, ix as u32, iy as u32, *x, *y));
                }
            }
        }
        let mut c = Compiled { base, n, up: vec![NONE; n], down: vec![NONE; n], info };
        for li in 0..g.vias.len() {
            let (a, b) = (&g.layers[li], &g.layers[li + 1]);
            for (iy, y) in a.ys.iter().enumerate() {
                let Ok(jy) = b.ys.binary_search(y) else { continue };
                for (ix, x) in a.xs.iter().enumerate() {
                    let Ok(jx) = b.xs.binary_search(x) else { continue };
                    let na = c.base[li] + iy * a.xs.len() + ix;
                    let nb = c.base[li + 1] + jy * b.xs.len() + jx;
                    c.up[na] = nb as u32;
                    c.down[nb] = na as u32;
                }
            }
        }
        c
    }
    /// (layer index, ix, iy) of node `id`.
    pub fn decode(&self, id: usize) -> (usize, usize, usize) {
        let i = self.info[id];
        (i.0 as usize, i.1 as usize, i.2 as usize)
    }
    pub fn xy(&self, id: usize) -> (i64, i64) {
        (self.info[id].3, self.info[id].4)
    }
    pub fn id(&self, g: &Grid, l: usize, ix: usize, iy: usize) -> usize {
        self.base[l] + iy * g.layers[l].xs.len() + ix
    }
}
