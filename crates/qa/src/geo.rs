//! Geometry helpers shared by the checks: shapes as rectangles, connectivity, clipping.

use olrow_geom::{Cell, Geom, Layer, Purpose, Rect};
use olrow_route::geo::{covered, polygon_rects};

/// The shapes of `layer`/`purpose` as rectangles (polygons cut into slabs).
pub fn rects(cell: &Cell, layer: Layer, purpose: Purpose) -> Vec<Rect> {
    cell.shapes
        .iter()
        .filter(|s| s.layer == layer && s.purpose == purpose)
        .flat_map(|s| match &s.geom {
            Geom::Rect(r) => vec![*r],
            Geom::Poly(p) => polygon_rects(p),
        })
        .filter(|r| r.width() > 0 && r.height() > 0)
        .collect()
}

pub fn drawn(cell: &Cell, layer: Layer) -> Vec<Rect> {
    rects(cell, layer, Purpose::Drawing)
}

/// Union-find.
pub struct Uf(Vec<usize>);
impl Uf {
    pub fn new(n: usize) -> Uf {
        Uf((0..n).collect())
    }
    pub fn find(&mut self, mut i: usize) -> usize {
        while self.0[i] != i {
            self.0[i] = self.0[self.0[i]];
            i = self.0[i];
        }
        i
    }
    pub fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        if a != b {
            self.0[a] = b;
        }
    }
}

pub fn joined(a: &Rect, b: &Rect) -> bool {
    a.intersect(b).is_some() || a.touches(b)
}

/// Connected components of same-layer rectangles (indices).
pub fn components(rs: &[Rect]) -> Vec<Vec<usize>> {
    olrow_route::geo::components(rs)
}

/// Electrical connectivity of the routing layers (li1, met1, met2 joined by mcon and
/// via), with net names from the labels on them.
pub struct Nets {
    /// (layer, rect, component id)
    pub shapes: Vec<(Layer, Rect, usize)>,
    /// Net name per component id (None: no label).
    pub names: Vec<Option<String>>,
    /// Components carrying two different labels: (label a, label b, where).
    pub shorts: Vec<(String, String, Rect)>,
    /// Every label on a conductor with the component it lies on.
    pub labelled: Vec<(String, usize)>,
}

pub const CONDUCTORS: [Layer; 3] = [Layer::li1, Layer::met1, Layer::met2];
pub const CUTS: [(Layer, Layer, Layer); 2] = [(Layer::mcon, Layer::li1, Layer::met1), (Layer::via, Layer::met1, Layer::met2)];

impl Nets {
    pub fn of(cell: &Cell) -> Nets {
        let mut all: Vec<(Layer, Rect)> = vec![];
        for l in CONDUCTORS.iter().chain(CUTS.iter().map(|c| &c.0)) {
            all.extend(drawn(cell, *l).into_iter().map(|r| (*l, r)));
        }
        let n = all.len();
        let mut uf = Uf::new(n);
        for i in 0..n {
            for j in i + 1..n {
                let (la, a) = all[i];
                let (lb, b) = all[j];
                let cut_link = CUTS.iter().any(|(c, lo, hi)| {
                    (la == *c && (lb == *lo || lb == *hi) && a.intersect(&b).is_some())
                        || (lb == *c && (la == *lo || la == *hi) && a.intersect(&b).is_some())
                });
                let same = la == lb && CONDUCTORS.contains(&la) && joined(&a, &b);
                if cut_link || same {
                    uf.join(i, j);
                }
            }
        }
        let mut ids = std::collections::BTreeMap::new();
        let mut shapes = vec![];
        for (i, (l, r)) in all.iter().enumerate() {
            let root = uf.find(i);
            let k = ids.len();
            let id = *ids.entry(root).or_insert(k);
            shapes.push((*l, *r, id));
        }
        let mut names: Vec<Option<String>> = vec![None; ids.len()];
        let mut shorts = vec![];
        let mut labelled = vec![];
        for lab in &cell.labels {
            if !CONDUCTORS.contains(&lab.layer) {
                continue;
            }
            let hit = shapes.iter().find(|(l, r, _)| *l == lab.layer && r.contains_point(lab.at));
            if let Some((_, r, id)) = hit {
                labelled.push((lab.text.clone(), *id));
                match &names[*id] {
                    Some(n) if *n != lab.text => shorts.push((n.clone(), lab.text.clone(), *r)),
                    Some(_) => {}
                    None => names[*id] = Some(lab.text.clone()),
                }
            }
        }
        Nets { shapes, names, shorts, labelled }
    }

    pub fn net(&self, id: usize) -> Option<&str> {
        self.names[id].as_deref()
    }

    /// Shapes on `layer` of every piece that carries a label `text` (whatever else it is
    /// joined to).
    pub fn of_label(&self, text: &str, layer: Layer) -> Vec<Rect> {
        let ids: Vec<usize> = self.labelled.iter().filter(|(t, _)| t == text).map(|l| l.1).collect();
        self.shapes.iter().filter(|(l, _, id)| *l == layer && ids.contains(id)).map(|s| s.1).collect()
    }

    /// Shapes of the net named `name` on `layer`.
    pub fn of_net(&self, name: &str, layer: Layer) -> Vec<Rect> {
        self.shapes.iter().filter(|(l, _, id)| *l == layer && self.net(*id) == Some(name)).map(|s| s.1).collect()
    }
}

/// `r` with the part on the far side of `ex` removed so that it keeps `keep`; the
/// largest such piece. None if `ex` overlaps `keep`.
pub fn clip_keep(r: Rect, ex: &Rect, keep: &Rect) -> Option<Rect> {
    if r.intersect(ex).is_none() {
        return Some(r);
    }
    let mut best: Option<Rect> = None;
    let mut consider = |c: Rect| {
        if c.x0 < c.x1 && c.y0 < c.y1 && c.contains(keep) && best.map_or(true, |b| c.area() > b.area()) {
            best = Some(c);
        }
    };
    if keep.x0 >= ex.x1 {
        consider(Rect { x0: ex.x1, ..r });
    }
    if keep.x1 <= ex.x0 {
        consider(Rect { x1: ex.x0, ..r });
    }
    if keep.y0 >= ex.y1 {
        consider(Rect { y0: ex.y1, ..r });
    }
    if keep.y1 <= ex.y0 {
        consider(Rect { y1: ex.y0, ..r });
    }
    best
}

/// The largest rectangles inside the union of `region` that contain `seed`, grown
/// x-first and y-first (two candidates; equal when the region is a rectangle).
pub fn grow_in(region: &[Rect], seed: Rect) -> Vec<Rect> {
    if !covered(&seed, region) {
        return vec![];
    }
    let mut xs: Vec<i64> = region.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = region.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    let grow_x = |mut r: Rect| {
        // left: smallest x0 that stays covered (monotone), likewise right
        let lo = r.x0;
        for &x in xs.iter().filter(|x| **x < lo).rev() {
            let c = Rect { x0: x, ..r };
            if covered(&c, region) {
                r = c;
            } else {
                break;
            }
        }
        let hi = r.x1;
        for &x in xs.iter().filter(|x| **x > hi) {
            let c = Rect { x1: x, ..r };
            if covered(&c, region) {
                r = c;
            } else {
                break;
            }
        }
        r
    };
    let grow_y = |mut r: Rect| {
        let lo = r.y0;
        for &y in ys.iter().filter(|y| **y < lo).rev() {
            let c = Rect { y0: y, ..r };
            if covered(&c, region) {
                r = c;
            } else {
                break;
            }
        }
        let hi = r.y1;
        for &y in ys.iter().filter(|y| **y > hi) {
            let c = Rect { y1: y, ..r };
            if covered(&c, region) {
                r = c;
            } else {
                break;
            }
        }
        r
    };
    let a = grow_y(grow_x(seed));
    let b = grow_x(grow_y(seed));
    if a == b {
        vec![a]
    } else {
        vec![a, b]
    }
}

/// Merged intervals.
pub fn merge_iv(mut v: Vec<(i64, i64)>) -> Vec<(i64, i64)> {
    v.sort_unstable();
    let mut out: Vec<(i64, i64)> = vec![];
    for (a, b) in v {
        match out.last_mut() {
            Some(l) if a <= l.1 => l.1 = l.1.max(b),
            _ => out.push((a, b)),
        }
    }
    out
}

/// Parts of [lo, hi] not covered by `ivs` (merged).
pub fn uncovered(lo: i64, hi: i64, ivs: &[(i64, i64)]) -> Vec<(i64, i64)> {
    let mut out = vec![];
    let mut at = lo;
    for &(a, b) in &merge_iv(ivs.to_vec()) {
        if b <= at {
            continue;
        }
        if a > at {
            out.push((at, a.min(hi)));
        }
        at = at.max(b);
        if at >= hi {
            break;
        }
    }
    if at < hi {
        out.push((at, hi));
    }
    out.into_iter().filter(|(a, b)| a < b).collect()
}

/// The region of `band` not covered by `rs`, as rectangles (coordinate compression).
pub fn uncovered_area(band: Rect, rs: &[Rect]) -> Vec<Rect> {
    let clipped: Vec<Rect> = rs.iter().filter_map(|r| r.intersect(&band)).collect();
    let mut xs: Vec<i64> = clipped.iter().flat_map(|r| [r.x0, r.x1]).chain([band.x0, band.x1]).collect();
    xs.sort_unstable();
    xs.dedup();
    let mut out: Vec<Rect> = vec![];
    for w in xs.windows(2) {
        let ivs: Vec<(i64, i64)> = clipped.iter().filter(|r| r.x0 <= w[0] && r.x1 >= w[1]).map(|r| (r.y0, r.y1)).collect();
        for (a, b) in uncovered(band.y0, band.y1, &ivs) {
            out.push(Rect::new(w[0], a, w[1], b));
        }
    }
    olrow_route::geo::merge_rects(&out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn clip_and_grow() {
        let r = Rect::new(0, 0, 1000, 500);
        let keep = Rect::new(100, 100, 200, 200);
        assert_eq!(clip_keep(r, &Rect::new(400, -10, 500, 600), &keep), Some(Rect::new(0, 0, 400, 500)));
        assert_eq!(clip_keep(r, &Rect::new(150, 150, 160, 160), &keep), None);
        let l = [Rect::new(0, 0, 1000, 200), Rect::new(0, 200, 300, 800)];
        let g = grow_in(&l, Rect::new(50, 50, 100, 100));
        assert!(g.contains(&Rect::new(0, 0, 1000, 200)) && g.contains(&Rect::new(0, 0, 300, 800)));
        assert_eq!(uncovered(0, 10, &[(2, 3), (5, 12)]), vec![(0, 2), (3, 5)]);
        assert_eq!(uncovered_area(Rect::new(0, 0, 10, 10), &[Rect::new(0, 0, 10, 4), Rect::new(0, 6, 10, 10)]), vec![Rect::new(0, 4, 10, 6)]);
    }
}
