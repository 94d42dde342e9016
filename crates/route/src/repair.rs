//! After each net's search: bridges over same-net gaps narrower than the spacing, minimum-area
//! repair; and the independent verification of a whole routing.

use crate::db::{ShapeDb, NO_NET};
use crate::geo::{components, union_area};
use crate::net::{RouteError, Routing};
use crate::router::Router;
use olrow_geom::{Layer, Rect, GRID};

impl Router {
    /// Closes every gap narrower than the spacing between a new shape of the net and any
    /// shape of the same net (a notch DRC would flag) with the rectangle spanning it, when
    /// that bridge keeps the spacing from every other net; otherwise fails.
    pub(crate) fn close_gaps(&self, db: &mut ShapeDb, net: u32, name: &str, shapes: &mut Vec<(Layer, Rect)>) -> Result<(), RouteError> {
        for l in &self.grid.layers {
            let near = |a: &Rect, b: &Rect| {
                let d = a.distance(b);
                d > 0.0 && d < l.space as f64
            };
            let mine: Vec<Rect> = shapes.iter().filter(|s| s.0 == l.layer).map(|s| s.1).collect();
            let all: Vec<Rect> = db.of_net(l.layer, net).collect();
            let mut bridged: Vec<(Rect, Rect, Rect)> = vec![];
            for a in &mine {
                for b in all.iter().filter(|b| near(a, b)) {
                    if bridged.iter().any(|(x, y, _)| (x == b && y == a) || (x == a && y == b)) {
                        continue;
                    }
                    let br = bridge(a, b, l.width);
                    if db.conflict(l.layer, &br, net, l.space).is_some() {
                        return Err(RouteError::SameNetGap { net: name.to_string(), layer: l.layer, a: *a, b: *b });
                    }
                    bridged.push((*a, *b, br));
                }
            }
            for (_, _, br) in &bridged {
                db.add(l.layer, *br, net);
                shapes.push((l.layer, *br));
            }
            // A bridge must not open a gap of its own.
            let all: Vec<Rect> = db.of_net(l.layer, net).collect();
            for (a, b, br) in &bridged {
                if let Some(c) = all.iter().find(|c| *c != a && *c != b && near(br, c) && !bridged.iter().any(|(_, _, o)| o == *c)) {
                    return Err(RouteError::SameNetGap { net: name.to_string(), layer: l.layer, a: *br, b: *c });
                }
            }
        }
        Ok(())
    }

    /// Extends routed pieces under the minimum area of their layer, or refuses.
    pub(crate) fn fix_area(&self, db: &mut ShapeDb, net: u32, name: &str, shapes: &mut [(Layer, Rect)]) -> Result<(), RouteError> {
        for l in &self.grid.layers {
            if l.min_area <= 0 {
                continue;
            }
            for round in 0.. {
                if round > 4 * shapes.len() + 16 {
                    let bbox = shapes.iter().filter(|s| s.0 == l.layer).map(|s| s.1).reduce(|a, b| a.union(&b)).unwrap_or(Rect::new(0, 0, 0, 0));
                    return Err(RouteError::MinArea { net: name.into(), layer: l.layer, rect: bbox, area: 0, need: l.min_area });
                }
                let routed: Vec<usize> = (0..shapes.len()).filter(|i| shapes[*i].0 == l.layer).collect();
                if routed.is_empty() {
                    break;
                }
                let mut all: Vec<Rect> = routed.iter().map(|i| shapes[*i].1).collect();
                all.extend(db.of_net(l.layer, net));
                let comps = components(&all);
                let short = comps.iter().find_map(|c| {
                    let rs: Vec<Rect> = c.iter().map(|i| all[*i]).collect();
                    let a = union_area(&rs);
                    (a < l.min_area && c.iter().any(|i| *i < routed.len())).then(|| (c.clone(), a))
                });
                let Some((comp, area)) = short else { break };
                let mut done = false;
                'cand: for &ci in comp.iter().filter(|i| **i < routed.len()) {
                    let r = all[ci];
                    let dirs: [u8; 4] = if r.width() >= r.height() { [0, 1, 2, 3] } else { [2, 3, 0, 1] };
                    for dir in dirs {
                        let perp = if dir < 2 { r.height() } else { r.width() };
                        let mut d = 0;
                        let mut a = area;
                        for _ in 0..8 {
                            d += ceil_grid((l.min_area - a + perp - 1) / perp);
                            let cand = match dir {
                                0 => Rect::new(r.x0, r.y0, r.x1 + d, r.y1),
                                1 => Rect::new(r.x0 - d, r.y0, r.x1, r.y1),
                                2 => Rect::new(r.x0, r.y0, r.x1, r.y1 + d),
                                _ => Rect::new(r.x0, r.y0 - d, r.x1, r.y1),
                            };
                            if !self.in_bounds(&cand) || db.conflict(l.layer, &cand, net, l.space).is_some() {
                                break;
                            }
                            // The added strip must not come near an own shape it is not
                            // already merged with (no same-net notch).
                            let strip = match dir {
                                0 => Rect::new(r.x1, r.y0, cand.x1, r.y1),
                                1 => Rect::new(cand.x0, r.y0, r.x0, r.y1),
                                2 => Rect::new(r.x0, r.y1, r.x1, cand.y1),
                                _ => Rect::new(r.x0, cand.y0, r.x1, r.y0),
                            };
                            if db.of_net(l.layer, net).any(|s| s.intersect(&r).is_none() && s.distance(&strip) < l.space as f64) {
                                break;
                            }
                            let mut rs: Vec<Rect> = comp.iter().map(|i| all[*i]).collect();
                            rs.push(cand);
                            a = union_area(&rs);
                            if a >= l.min_area {
                                shapes[routed[ci]].1 = cand;
                                db.add(l.layer, cand, net);
                                done = true;
                                break 'cand;
                            }
                        }
                    }
                }
                if !done {
                    let bbox = comp.iter().map(|i| all[*i]).reduce(|a, b| a.union(&b)).expect("component");
                    return Err(RouteError::MinArea { net: name.into(), layer: l.layer, rect: bbox, area, need: l.min_area });
                }
            }
        }
        Ok(())
    }

    /// Independent check of a routing against this problem: every routed shape against
    /// every obstacle and every other net's routed shape (layer spacing on routing layers,
    /// cut spacing between distinct cuts of any net, same-net metal either touching or a
    /// spacing apart), every routed piece (with the net's
    /// own obstacles it touches) against the layer's minimum area, every vertex on the
    /// 5 nm grid. Returns one line per violation.
    pub fn verify(&self, routing: &Routing) -> Vec<String> {
        let mut space: std::collections::HashMap<Layer, (i64, bool)> = Default::default();
        for l in &self.grid.layers {
            space.insert(l.layer, (l.space, false));
        }
        for v in &self.grid.vias {
            space.insert(v.cut, (v.space, true));
        }
        let mut all: Vec<(Layer, Rect, u32, bool)> =
            self.db.shapes.iter().map(|s| (s.layer, s.rect, s.net, false)).collect();
        for n in &routing.nets {
            let id = self.net_id(&n.name).unwrap_or(NO_NET);
            all.extend(n.shapes.iter().map(|(l, r)| (*l, *r, id, true)));
        }
        let mut out = vec![];
        for n in &routing.nets {
            let id = self.net_id(&n.name).unwrap_or(NO_NET);
            for (l, r) in &n.shapes {
                if [r.x0, r.y0, r.x1, r.y1].iter().any(|v| v % GRID != 0) {
                    out.push(format!("net {}: {l} {r} is off the {GRID} nm grid", n.name));
                }
            }
            for l in self.grid.layers.iter().filter(|l| l.min_area > 0) {
                let own: Vec<Rect> = n.shapes.iter().filter(|s| s.0 == l.layer).map(|s| s.1).collect();
                let k = own.len();
                let mut rs = own;
                rs.extend(self.db.of_net(l.layer, id));
                for c in components(&rs) {
                    let piece: Vec<Rect> = c.iter().map(|i| rs[*i]).collect();
                    let a = union_area(&piece);
                    if c.iter().any(|i| *i < k) && a < l.min_area {
                        out.push(format!("net {}: {} piece of {a} nm^2 < {}", n.name, l.layer, l.min_area));
                    }
                }
            }
        }
        for (i, a) in all.iter().enumerate() {
            if !a.3 {
                continue;
            }
            let Some(&(sp, cut)) = space.get(&a.0) else { continue };
            for (j, b) in all.iter().enumerate() {
                if i == j || b.0 != a.0 || (b.3 && j < i) {
                    continue;
                }
                let same = a.2 == b.2 && a.2 != NO_NET;
                // Same-net metal: merged (touching) or a full spacing apart (no notch).
                let bad = if cut { !(same && a.1 == b.1) } else { !same || a.1.distance(&b.1) > 0.0 };
                let d = a.1.distance(&b.1);
                if bad && d < sp as f64 {
                    let name = |k: u32| self.names.get(k as usize).cloned().unwrap_or_else(|| "-".into());
                    out.push(format!("{} {} ({}) and {} ({}): {d:.0} < {sp}", a.0, a.1, name(a.2), b.1, name(b.2)));
                }
            }
        }
        out
    }
}

fn ceil_grid(v: i64) -> i64 {
    (v.max(1) + GRID - 1) / GRID * GRID
}

/// The rectangle filling the gap between two disjoint rectangles: across the facing
/// edges where their projections overlap (widened to `w` where that overlap is
/// narrower), else the box joining them.
fn bridge(a: &Rect, b: &Rect, w: i64) -> Rect {
    // At least the layer width across, so that a bridge is never a sliver.
    let span = |lo: i64, hi: i64| {
        let c = (lo + hi).div_euclid(2 * GRID) * GRID;
        if hi - lo >= w { (lo, hi) } else { (c - w / 2, c - w / 2 + w) }
    };
    let (ox0, ox1) = (a.x0.max(b.x0), a.x1.min(b.x1));
    let (oy0, oy1) = (a.y0.max(b.y0), a.y1.min(b.y1));
    if ox0 <= ox1 {
        let (x0, x1) = span(ox0, ox1);
        Rect::new(x0, oy1, x1, oy0)
    } else if oy0 <= oy1 {
        let (y0, y1) = span(oy0, oy1);
        Rect::new(ox1, y0, ox0, y1)
    } else {
        a.union(b)
    }
}
