//! `access`: pin access with the maze router (`olrow-route`) over the symbolic track grid
//! (li1 x / met1 x tracks and met1 y tracks; met2 when the rule table has met2 and via
//! entries). Every shape of the cell on li1, mcon, met1, via and met2 is an obstacle
//! owned by its net (labels name the nets; unlabelled pieces block every net). Each
//! signal pin (the LEF pin's li1 shapes) needs at least two distinct access points: grid
//! positions where the via stack up from the pin is legal and a wire can leave.

use crate::geo::Nets;
use crate::report::{um, Report, Severity, Sink};
use crate::Lib;
use anyhow::{anyhow, Result};
use olrow_geom::{Layer, Rect};
use olrow_route::{distinct_positions, AccessOptions, Grid, Router};
use serde_json::json;

pub const NAME: &str = "access";
pub const MIN_POINTS: usize = 2;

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
            let n = distinct_positions(&aps);
            let pts: Vec<serde_json::Value> = aps.iter().map(|a| json!([a.layer.name(), um(a.x), um(a.y)])).collect();
            per_pin.insert(pin.name.clone(), json!({ "distinct": n, "points": pts }));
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
                        "pin {} {bb}: {n} distinct access point(s), {MIN_POINTS} needed{}{why}",
                        pin.name,
                        if n == 0 { String::new() } else { format!(" ({})", aps.iter().map(|a| format!("{} ({}, {})", a.layer, um(a.x), um(a.y))).collect::<Vec<_>>().join(", ")) }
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
        format!("a pin passes with >= {MIN_POINTS} distinct access points (x, y)"),
    ];
    Ok(Report::new(NAME, lib, cells.to_vec(), s.findings, notes, json!({ "access_points": details }), t0))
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
