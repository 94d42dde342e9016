//! The shape store: every obstacle and routed shape, per layer, with its owning net,
//! binned for spacing queries.

use olrow_geom::{Layer, Rect};
use std::collections::HashMap;

/// Net id meaning "owned by no net": blocks every net.
pub const NO_NET: u32 = u32::MAX;
const BIN: i64 = 1000;

#[derive(Clone, Debug)]
pub struct Sh {
    pub layer: Layer,
    pub rect: Rect,
    pub net: u32,
}

#[derive(Clone, Debug, Default)]
pub struct ShapeDb {
    pub shapes: Vec<Sh>,
    bins: HashMap<(Layer, i64, i64), Vec<u32>>,
}

fn bin_range(r: &Rect) -> (std::ops::RangeInclusive<i64>, std::ops::RangeInclusive<i64>) {
    (r.x0.div_euclid(BIN)..=r.x1.div_euclid(BIN), r.y0.div_euclid(BIN)..=r.y1.div_euclid(BIN))
}

impl ShapeDb {
    pub fn add(&mut self, layer: Layer, rect: Rect, net: u32) -> u32 {
        let id = self.shapes.len() as u32;
        self.shapes.push(Sh { layer, rect, net });
        let (bx, by) = bin_range(&rect);
        for i in bx {
            for j in by.clone() {
                self.bins.entry((layer, i, j)).or_default().push(id);
            }
        }
        id
    }

    fn near(&self, layer: Layer, r: &Rect, space: i64) -> Vec<u32> {
        let q = r.grow(space);
        let (bx, by) = bin_range(&q);
        let mut out = vec![];
        for i in bx {
            for j in by.clone() {
                if let Some(v) = self.bins.get(&(layer, i, j)) {
                    out.extend_from_slice(v);
                }
            }
        }
        out.sort_unstable();
        out.dedup();
        out
    }

    /// The lowest-numbered shape on `layer` not owned by `net` that comes closer than
    /// `space` (Euclidean, edge to edge) to `r`.
    pub fn conflict(&self, layer: Layer, r: &Rect, net: u32, space: i64) -> Option<u32> {
        self.near(layer, r, space).into_iter().find(|&i| {
            let s = &self.shapes[i as usize];
            (s.net != net || s.net == NO_NET) && s.rect.distance(r) < space as f64
        })
    }

    /// Cut layers: any other cut closer than `space` conflicts, whatever its net; only an
    /// identical cut of the same net is the same cut.
    pub fn cut_conflict(&self, layer: Layer, r: &Rect, net: u32, space: i64) -> Option<u32> {
        self.near(layer, r, space).into_iter().find(|&i| {
            let s = &self.shapes[i as usize];
            let same = s.net == net && s.net != NO_NET && s.rect == *r;
            !same && s.rect.distance(r) < space as f64
        })
    }

    /// Shapes of `net` on `layer`.
    pub fn of_net(&self, layer: Layer, net: u32) -> impl Iterator<Item = Rect> + '_ {
        self.shapes.iter().filter(move |s| s.layer == layer && s.net == net).map(|s| s.rect)
    }
}
