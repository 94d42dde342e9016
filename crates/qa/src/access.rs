//! `access`: pin access with the maze router (`olrow-route`) over the template's
//! placement-independent track grid ([`crate::desc::Desc::track_grid`]: li1 x / met1 x
//! tracks and met1 y tracks that land on the same cell coordinates wherever the cell is
//! placed or flipped; met2 when the rule table has met2 and via entries). Every shape of
//! the cell on li1, mcon, met1, via and met2 is an obstacle owned by its net (labels
//! name the nets; unlabelled pieces block every net). Each signal pin (the LEF pin's li1
//! shapes) needs at least two distinct access points: grid positions where the via stack
//! up from the pin is legal and a wire can leave, and whose vias can both be placed at
//! once (every cut of one stack at least the cut spacing from every cut of the other).

use crate::geo::Nets;
use crate::report::{um, Report, Severity, Sink};
use crate::Lib;
use anyhow::{anyhow, Result};
use olrow_geom::{Layer, Rect};
use olrow_route::{AccessOptions, AccessPoint, Grid, Router};
use serde_json::json;
use std::collections::BTreeMap;

pub const NAME: &str = "access";
pub const MIN_POINTS: usize = 2;

/// One access position: the lowest stack reaching it (a met2 point above a met1 point
/// is the same position).
fn positions(aps: &[AccessPoint]) -> Vec<&AccessPoint> {
    let mut by: BTreeMap<(i64, i64), &AccessPoint> = BTreeMap::new();
    for a in aps {
        by.entry((a.x, a.y)).and_modify(|b| if a.stack.len() < b.stack.len() { *b = a }).or_insert(a);
    }
    by.into_values().collect()
}

/// Can both stacks be placed: every pair of their cuts on one cut layer at least that
/// layer's spacing apart (`space` per cut layer, from the router's grid).
fn compatible(a: &AccessPoint, b: &AccessPoint, space: &BTreeMap<Layer, i64>) -> bool {
    a.stack.iter().all(|(la, ra)| {
        let Some(sp) = space.get(la) else { return true };
        b.stack.iter().filter(|(lb, _)| lb == la).all(|(_, rb)| ra.distance(rb) >= *sp as f64)
    })
}

/// The largest set of positions whose vias can all be placed together, found greedily
/// from every starting position (exact for the pass mark of two: it finds any
/// compatible pair).
pub fn distinct<'a>(pos: &[&'a AccessPoint], space: &BTreeMap<Layer, i64>) -> Vec<&'a AccessPoint> {
    let mut best: Vec<&AccessPoint> = vec![];
    for start in 0..pos.len() {
        let mut set = vec![pos[start]];
        for p in pos.iter().cycle().skip(start + 1).take(pos.len() - 1) {
            if set.iter().all(|q| compatible(p, q, space)) {
                set.push(p);
            }
        }
        if set.len() > best.len() {
            best = set;
        }
    }
    best
}

/// Cut spacing per cut layer of the router's grid.
fn cut_spacing(g: &Grid) -> BTreeMap<Layer, i64> {
    g.vias.iter().map(|v| (v.cut, v.space)).collect()
}

fn pt(a: &AccessPoint) -> serde_json::Value {
    json!([a.layer.name(), um(a.x), um(a.y)])
}

pub fn run(lib: &Lib, cells: &[String]) -> Result<Report> {
    let t0 = std::time::Instant::now();
    let mut s = Sink::new(NAME, &lib.name);
    let tg = lib.desc.track_grid();
    let mut details = serde_json::Map::new();
    let mut layers_used = std::collections::BTreeSet::new();
    for name in cells {
        let cell = lib.cell(name);
        let b = lib.boundary(name);
        let mut grid = Grid::tracks(&tg, &lib.rules, b);
        if lib.desc.drawn_to_min() {
            grid = grid.at_kit_minimum(&lib.rules);
        }
        for l in &grid.layers {
            layers_used.insert(l.layer.name());
        }
        let space = cut_spacing(&grid);
        let mut rt = Router::new(grid).map_err(|e| anyhow!("cell {name}: {e}"))?;
        let nets = Nets::of(cell);
        for (l, r, id) in &nets.shapes {
            rt.add_obstacle(*l, *r, nets.net(*id));
        }
        let mut per_pin = serde_json::Map::new();
        for pin in &lib.macro_(name).pins {
            if lib.is_power(name, &pin.name) {
                continue;
            }
            let shapes: Vec<(Layer, Rect)> = pin.rects_on("li1").iter().map(|r| (Layer::li1, *r)).collect();
            if shapes.is_empty() {
                continue;
            }
            let aps = rt.access_points(&pin.name, &shapes, &AccessOptions::default());
            let pos = positions(&aps);
            let set = distinct(&pos, &space);
            let n = set.len();
            let spacing: BTreeMap<&str, f64> = space.iter().map(|(l, v)| (l.name(), um(*v))).collect();
            per_pin.insert(
                pin.name.clone(),
                json!({ "distinct": n, "points": aps.iter().map(pt).collect::<Vec<_>>(), "distinct_set": set.iter().map(|a| pt(a)).collect::<Vec<_>>(), "cut_spacing_um": spacing }),
            );
            if n < MIN_POINTS {
                let bb = shapes.iter().map(|s| s.1).reduce(|a, b| a.union(&b)).unwrap();
                let why = blockers(lib, &nets, &pin.name, &shapes.iter().map(|s| s.1).collect::<Vec<_>>(), &aps);
                s.add(
                    &[name.as_str()],
                    "access.points",
                    Severity::Error,
                    Some("li1"),
                    Some(bb),
                    format!(
                        "pin {} {bb}: {n} distinct access point(s) (vias placeable together), {MIN_POINTS} needed{}{why}",
                        pin.name,
                        if aps.is_empty() { String::new() } else { format!("; points {} too close for both vias", pos.iter().map(|a| format!("({}, {})", um(a.x), um(a.y))).collect::<Vec<_>>().join(", ")) }
                    ),
                    vec![("pin", json!(pin.name)), ("distinct", json!(n)), ("min", json!(MIN_POINTS))],
                );
            }
        }
        details.insert(name.clone(), serde_json::Value::Object(per_pin));
    }
    let notes = vec![
        format!(
            "track grid: li1 x {:?}{}, met1 y {:?}, met2 x {:?} (pitch, offset nm); routing layers {}; rules: {}",
            tg.li1_x,
            tg.met1_x.map(|m| format!(", met1 x {m:?}")).unwrap_or_default(),
            tg.met1_y,
            tg.met2_x,
            layers_used.into_iter().collect::<Vec<_>>().join(", "),
            if lib.desc.drawn_to_min() { "kit minimum column of the rule table" } else { "relaxed column of the rule table" }
        ),
        format!("a pin passes with >= {MIN_POINTS} distinct access points: positions whose via stacks can both be placed (each cut >= the cut spacing from the other's: {})", tg_spacing(lib)),
        "placement-independent grid: a track set is used when its pitch divides the site width (x) or row height (y) and twice its offset is a multiple of the pitch, so whole-site placement and row/cell flips keep it on the same cell coordinates".into(),
    ];
    let mut notes = notes;
    for (n, po) in lib.desc.unstable_tracks() {
        notes.push(format!("{n} tracks {po:?} are not placement-independent: {}", if n == "met1_x" { "not used" } else { "kept (the router needs them); points on them depend on placement" }));
    }
    Ok(Report::new(NAME, lib, cells.to_vec(), s.findings, notes, json!({ "access_points": details }), t0))
}

/// The cut spacings the router uses, for the notes.
fn tg_spacing(lib: &Lib) -> String {
    let mut g = Grid::tracks(&lib.desc.track_grid(), &lib.rules, Rect::new(0, 0, 1, 1));
    if lib.desc.drawn_to_min() {
        g = g.at_kit_minimum(&lib.rules);
    }
    g.vias.iter().map(|v| format!("{} {} um", v.cut, um(v.space))).collect::<Vec<_>>().join(", ")
}

/// A hint for the report: the track crossings inside the pin that hold a via cut but gave
/// no access point, each with the nearest foreign shape that conflicts with the smallest
/// via there (a cut closer than the cut spacing, or another net's met1 closer than the
/// met1 spacing to the via's met1 pad). The router's verdict stands; this only says why.
fn blockers(lib: &Lib, nets: &Nets, pin: &str, rects: &[Rect], aps: &[olrow_route::AccessPoint]) -> String {
    let min = lib.desc.drawn_to_min();
    let col = |t: &std::collections::BTreeMap<String, olrow_tech::Rule>, k: &str| t.get(k).map(|r| if min { r.min } else { r.relaxed }).unwrap_or(0);
    let cut = col(&lib.rules.width, "mcon");
    let cut_sp = col(&lib.rules.spacing, "mcon");
    let m1_sp = col(&lib.rules.spacing, "met1");
    let side = col(&lib.rules.enclosure, "met1_mcon");
    let mut out = vec![];
    let sites = crate::grid::on_track_sites(lib, rects, cut);
    for &(x, y) in &sites {
        if aps.iter().any(|a| (a.x, a.y) == (x, y)) {
            continue;
        }
        let c = Rect::centered(x, y, cut, cut);
        let pad = c.grow(side);
        let mut hit: Option<(f64, String)> = None;
        for (l, r, id) in &nets.shapes {
            let net = nets.net(*id);
            let (d, lim) = match l {
                Layer::mcon => (c.distance(r), cut_sp),
                Layer::met1 if net != Some(pin) => (pad.distance(r), m1_sp),
                _ => continue,
            };
            if d < lim as f64 && hit.as_ref().map_or(true, |h| d < h.0) {
                hit = Some((d, format!("{l} {r} of {}", net.unwrap_or("an unlabelled net"))));
            }
        }
        out.push(format!("({}, {}): {}", um(x), um(y), hit.map(|h| h.1).unwrap_or_else(|| "no single blocking shape (pad orientation, landing or wire step)".into())));
    }
    if sites.is_empty() {
        "; no track crossing holds a via inside the pin".into()
    } else if out.is_empty() {
        "; no other track crossing holds a via inside the pin".into()
    } else {
        format!("; blocked via sites: {}", out.join("; "))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ap(x: i64, y: i64) -> AccessPoint {
        AccessPoint { layer: Layer::met1, x, y, stack: vec![(Layer::mcon, Rect::centered(x, y, 170, 170))] }
    }

    #[test]
    fn points_count_when_both_vias_fit() {
        let sp: BTreeMap<Layer, i64> = [(Layer::mcon, 190)].into_iter().collect();
        let same_track = [ap(2990, 3910), ap(2990, 4250)];
        assert_eq!(distinct(&same_track.iter().collect::<Vec<_>>(), &sp).len(), 1, "0.34 um apart: mcons 0.17 apart");
        let apart = [ap(230, 1530), ap(690, 1530)];
        assert_eq!(distinct(&apart.iter().collect::<Vec<_>>(), &sp).len(), 2);
        let three = [ap(2990, 3910), ap(2990, 4250), ap(2990, 4590)];
        assert_eq!(distinct(&three.iter().collect::<Vec<_>>(), &sp).len(), 2, "the two ends of a 0.68 um stub");
    }
}
