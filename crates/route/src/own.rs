//! Same-net geometry rules of one search, for vias: each via pad is covered by the net's
//! own shapes, clear of them, or a bulge around a covered node (no half-overlapping
//! slivers, which Magic reports as width errors). Wires are free: same-net gaps are
//! closed after routing (`Router::close_gaps`).

use crate::geo::covered;
use crate::grid::{pad, Compiled, Grid};
use olrow_geom::Rect;

/// What the own-shape rules read of a search space: the grid, its compiled nodes and the via
/// pad variants (the router's; kept here as plain references so this module depends only on
/// the grid).
pub(crate) struct Space<'a> {
    pub grid: &'a Grid,
    pub c: &'a Compiled,
    pub variants: &'a [Vec<(u8, u8)>],
}

/// Level of a covered rectangle.
pub(crate) const COVERED: i64 = i64::MIN / 4;

/// Signed distance of `r` from `s`: the gap (rounded up) when apart, minus the depth
/// `r` would have to move to clear `s` when they overlap, 0 when they touch.
fn signed(s: &Rect, r: &Rect) -> i64 {
    if s.intersect(r).is_some() {
        let depth = (r.x1 - s.x0).min(s.x1 - r.x0).min(r.y1 - s.y0).min(s.y1 - r.y0);
        -depth
    } else {
        s.distance(r).ceil() as i64
    }
}

/// "Level" of a rectangle against a shape set: COVERED when inside the set's union, else
/// the smallest signed distance to a shape, capped at `far` (the layer spacing).
pub(crate) fn level(set: &[Rect], r: &Rect, far: i64) -> i64 {
    let near: Vec<Rect> = set.iter().filter(|s| s.distance(r) < far as f64).copied().collect();
    if near.is_empty() {
        return far;
    }
    if covered(r, &near) {
        return COVERED;
    }
    near.iter().map(|s| signed(s, r)).min().unwrap_or(far).min(far)
}

pub(crate) struct Own {
    /// Per routing layer: the net's own shapes except the target's.
    pub o: Vec<Vec<Rect>>,
    /// Per routing layer: the target terminal's shapes.
    pub t: Vec<Vec<Rect>>,
    lo: Vec<i64>,
    lt: Vec<i64>,
}

const UNKNOWN: i64 = i64::MIN;

impl Own {
    pub fn new(o: Vec<Vec<Rect>>, t: Vec<Vec<Rect>>, n: usize) -> Own {
        Own { o, t, lo: vec![UNKNOWN; n], lt: vec![UNKNOWN; n] }
    }
}

impl Own {
    fn square(sp: &Space, v: usize) -> (usize, Rect, i64) {
        let li = sp.c.info[v].0 as usize;
        let l = &sp.grid.layers[li];
        let (x, y) = sp.c.xy(v);
        (li, Rect::centered(x, y, l.width, l.width), l.space)
    }

    /// Level of node `v`'s wire square against the own shapes (`tgt` false) or the target.
    pub(crate) fn node_level(&mut self, sp: &Space, v: usize, tgt: bool) -> i64 {
        let cache = if tgt { &self.lt } else { &self.lo };
        if cache[v] != UNKNOWN {
            return cache[v];
        }
        let (li, sq, far) = Own::square(sp, v);
        let set = if tgt { &self.t[li] } else { &self.o[li] };
        let lv = level(set, &sq, far);
        if tgt {
            self.lt[v] = lv;
        } else {
            self.lo[v] = lv;
        }
        lv
    }

    /// May the path step from `u` to `v` (via variant `var` if the layers differ)?
    pub(crate) fn step_ok(&mut self, sp: &Space, u: usize, v: usize, var: u8) -> bool {
        let (lu, lv) = (sp.c.info[u].0 as usize, sp.c.info[v].0 as usize);
        let (a, b) = (self.node_level(sp, u, false), self.node_level(sp, v, false));
        let (c, e) = (self.node_level(sp, u, true), self.node_level(sp, v, true));
        if lu == lv {
            // Wires may approach their own net freely: gaps narrower than the spacing are
            // closed after routing (`close_gaps`), which refuses when it cannot.
            return true;
        }
        // A via: each pad is covered, clear, or a bulge around a covered node square.
        let (lo_i, up) = if lu < lv { (lu, true) } else { (lv, false) };
        let (x, y) = sp.c.xy(u);
        let spec = &sp.grid.vias[lo_i];
        let (o0, o1) = sp.variants[lo_i][var as usize];
        let cut = Rect::centered(x, y, spec.size, spec.size);
        let (pad_lo, pad_hi) = (pad(&cut, spec.below, o0), pad(&cut, spec.above, o1));
        let (pu, pv) = if up { (pad_lo, pad_hi) } else { (pad_hi, pad_lo) };
        let fine = |set: &[Rect], p: &Rect, far: i64, node: i64| {
            let l = level(set, p, far);
            l == COVERED || l >= far || (l <= 0 && node == COVERED)
        };
        let (fu, fv) = (sp.grid.layers[lu].space, sp.grid.layers[lv].space);
        fine(&self.o[lu], &pu, fu, a) && fine(&self.o[lv], &pv, fv, b) && fine(&self.t[lu], &pu, fu, c) && fine(&self.t[lv], &pv, fv, e)
    }
}
