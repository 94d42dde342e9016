//! Pin access for the QA kit: the distinct grid positions on the layers above a pin where
//! a via stack from the pin is legal and from which a wire can leave.

use crate::db::NO_NET;
use crate::geo::covered;
use crate::grid::NONE;
use crate::router::{Eval, Router};
use olrow_geom::{Layer, Rect};
use serde::Serialize;
use std::collections::BTreeSet;

/// One access point: the top layer of the stack, its position (nm) and the stack drawn.
#[derive(Clone, Debug, PartialEq, Eq, Serialize)]
pub struct AccessPoint {
    pub layer: Layer,
    pub x: i64,
    pub y: i64,
    /// Cuts and pads of the via stack from the pin up to `layer`.
    pub stack: Vec<(Layer, Rect)>,
}

#[derive(Clone, Debug)]
pub struct AccessOptions {
    /// The via's landing on the pin layer (cut grown by that layer's enclosure) must lie
    /// inside the pin's shapes (true, the default); false lets it stick out of the pin
    /// as long as it keeps the pin layer's spacing to other nets.
    pub landing_inside_pin: bool,
}

impl Default for AccessOptions {
    fn default() -> Self {
        AccessOptions { landing_inside_pin: true }
    }
}

/// Number of distinct (x, y) positions among `aps` (a met2 point above a met1 point
/// counts once).
pub fn distinct_positions(aps: &[AccessPoint]) -> usize {
    aps.iter().map(|a| (a.x, a.y)).collect::<BTreeSet<_>>().len()
}

impl Router {
    /// Access points of the pin `pin` (its shapes, normally li1) of net `net`, against the
    /// router's obstacles (shapes owned by `net` never block it; give every other shape of
    /// the cell as an obstacle with its net, or none). A point on the layer above the pin
    /// counts when some via variant at a grid node inside the pin is legal and at least one
    /// wire step from the node above on that layer is legal; a point one layer higher when
    /// the next via is legal too and a step on that layer is. Sorted by layer, y, x.
    pub fn access_points(&self, net: &str, pin: &[(Layer, Rect)], opts: &AccessOptions) -> Vec<AccessPoint> {
        let id = self.net_id(net).unwrap_or(self.names.len() as u32);
        debug_assert!(id != NO_NET);
        let db = &self.db;
        let mut nodes: BTreeSet<usize> = BTreeSet::new();
        for (l, r) in pin {
            nodes.extend(self.nodes_in(*l, r));
        }
        let leaves = |m: usize| {
            self.steps(m).filter(|s| s.1 < 2).any(|(owner, slot, _, _)| matches!(self.eval(db, id, owner, slot), Eval::Ok(_)))
        };
        let mut out = vec![];
        for n in nodes {
            let m = self.c.up[n];
            if m == NONE {
                continue;
            }
            let m = m as usize;
            let li = self.c.info[n].0 as usize;
            let (x, y) = self.c.xy(n);
            let pin_rects: Vec<Rect> = pin.iter().filter(|(l, _)| *l == self.grid.layers[li].layer).map(|(_, r)| *r).collect();
            let v = &self.grid.vias[li];
            let via1 = (0..self.variants[li].len() as u8).find_map(|var| {
                let sh = self.via_shapes(li, x, y, var);
                let landing_ok = if opts.landing_inside_pin {
                    covered(&sh[1].1, &pin_rects)
                } else {
                    db.conflict(sh[1].0, &sh[1].1, id, self.grid.layers[li].space).is_none()
                };
                let ok = landing_ok
                    && sh.iter().all(|(_, r)| self.bounds.is_none_or(|b| b.contains(r)))
                    && db.cut_conflict(sh[0].0, &sh[0].1, id, v.space).is_none()
                    && db.conflict(sh[2].0, &sh[2].1, id, self.grid.layers[li + 1].space).is_none();
                ok.then_some(sh)
            });
            let Some(via1) = via1 else { continue };
            if leaves(m) {
                out.push(AccessPoint { layer: self.grid.layers[li + 1].layer, x, y, stack: via1.to_vec() });
            }
            let k = self.c.up[m];
            if k == NONE {
                continue;
            }
            if let Eval::Ok(var2) = self.eval(db, id, m, 2) {
                if leaves(k as usize) {
                    let mut stack = via1.to_vec();
                    stack.extend(self.via_shapes(li + 1, x, y, var2));
                    out.push(AccessPoint { layer: self.grid.layers[li + 2].layer, x, y, stack });
                }
            }
        }
        out.sort_by_key(|a| (a.layer, a.y, a.x));
        out
    }
}
