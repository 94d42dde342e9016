//! `well`: n-well continuity across every abutment, implant continuity at every
//! abutment, and tap reach.
//!
//! * n-well: each cell's n-well covers the template's n-well band across the whole cell
//!   width, so any two cells that abut (in any orientation) join their n-wells without a
//!   gap. Every uncovered piece of the band is a finding.
//! * implants: for every pair of cell edges that can meet (each side of each cell against
//!   each side of each cell: N/FN flips bring either side to either neighbour), the nsdm
//!   and psdm pieces touching the two edges, merged, leave no gap narrower than the
//!   implant spacing (nsd.1 / psd.1).
//! * tap reach: a row of tap, copies of the cell, tap, with the taps' facing edges at the
//!   template's maximum tap spacing; every n-diffusion lies within LU.2 distance of a
//!   p-tap and every p-diffusion within LU.3 distance of an n-tap (Euclidean, measured at
//!   points every 50 nm along each diffusion's edges). n/p by implant (nsdm / psdm).

use crate::geo::{drawn, merge_iv, uncovered_area};
use crate::report::{um, Report, Severity, Sink};
use crate::Lib;
use anyhow::Result;
use olrow_geom::{Layer, Rect};
use serde_json::json;
use std::collections::BTreeMap;

pub const NAME: &str = "well";

type Profile = (Vec<(i64, i64)>, Vec<(i64, i64)>);

fn edge_profile(lib: &Lib, name: &str, right: bool) -> Profile {
    let cell = lib.cell(name);
    let b = lib.boundary(name);
    let x = if right { b.x1 } else { b.x0 };
    let at_edge = |r: &Rect| if right { r.x0 < x && r.x1 >= x } else { r.x0 <= x && r.x1 > x };
    let iv = |l: Layer| merge_iv(drawn(cell, l).into_iter().filter(|r| at_edge(r)).map(|r| (r.y0 - b.y0, r.y1 - b.y0)).collect());
    (iv(Layer::nsdm), iv(Layer::psdm))
}

fn dist_point_rect(px: i64, py: i64, r: &Rect) -> f64 {
    let dx = (r.x0 - px).max(px - r.x1).max(0) as f64;
    let dy = (r.y0 - py).max(py - r.y1).max(0) as f64;
    (dx * dx + dy * dy).sqrt()
}

/// Pieces of `a` covered by `b` (pairwise intersections).
fn and(a: &[Rect], b: &[Rect]) -> Vec<Rect> {
    a.iter().flat_map(|x| b.iter().filter_map(move |y| x.intersect(y))).collect()
}

/// Worst distance from any sampled point of `from` to the nearest of `to`, with the point.
fn worst(from: &[Rect], to: &[Rect]) -> Option<(f64, (i64, i64))> {
    let mut w: Option<(f64, (i64, i64))> = None;
    for r in from {
        let mut pts = vec![];
        let step = 50;
        let mut x = r.x0;
        loop {
            pts.push((x, r.y0));
            pts.push((x, r.y1));
            if x >= r.x1 {
                break;
            }
            x = (x + step).min(r.x1);
        }
        let mut y = r.y0;
        loop {
            pts.push((r.x0, y));
            pts.push((r.x1, y));
            if y >= r.y1 {
                break;
            }
            y = (y + step).min(r.y1);
        }
        for (px, py) in pts {
            let d = to.iter().map(|t| dist_point_rect(px, py, t)).fold(f64::INFINITY, f64::min);
            if w.map_or(true, |v| d > v.0) {
                w = Some((d, (px, py)));
            }
        }
    }
    w
}

pub fn run(lib: &Lib, cells: &[String]) -> Result<Report> {
    let t0 = std::time::Instant::now();
    let d = &lib.desc;
    let mut s = Sink::new(NAME, &lib.name);
    // n-well band.
    for name in cells {
        let b = lib.boundary(name);
        let band = Rect::new(b.x0, b.y0 + d.wells.nwell[0], b.x1, b.y0 + d.wells.nwell[1]);
        let nw = drawn(lib.cell(name), Layer::nwell);
        for g in uncovered_area(band, &nw) {
            let edge = if g.x0 <= b.x0 || g.x1 >= b.x1 { "at the cell edge: the n-well breaks across the abutment" } else { "inside the cell: the row's n-well is cut" };
            s.add(&[name.as_str()], "well.nwell_gap", Severity::Error, Some("nwell"), Some(g), format!("n-well band y {} .. {} um not covered at {g}, {edge}", um(d.wells.nwell[0]), um(d.wells.nwell[1])), vec![]);
        }
    }
    // Implant continuity at every pair of edges that can meet.
    let mut profiles: BTreeMap<Profile, Vec<String>> = BTreeMap::new();
    for name in cells {
        for right in [false, true] {
            profiles.entry(edge_profile(lib, name, right)).or_default().push(format!("{name}:{}", if right { "right" } else { "left" }));
        }
    }
    let keys: Vec<&Profile> = profiles.keys().collect();
    let sp = d.implant_space();
    let mut implant_pairs = 0;
    for i in 0..keys.len() {
        for j in i..keys.len() {
            implant_pairs += 1;
            let (p, q) = (keys[i], keys[j]);
            for (layer, a, bb) in [(Layer::nsdm, &p.0, &q.0), (Layer::psdm, &p.1, &q.1)] {
                let m = merge_iv(a.iter().chain(bb.iter()).copied().collect());
                for w in m.windows(2) {
                    let g = w[1].0 - w[0].1;
                    if g > 0 && g < sp {
                        let ea = &profiles[p][0];
                        let eb = &profiles[q][0];
                        let ca = ea.split(':').next().unwrap();
                        let cb = eb.split(':').next().unwrap();
                        s.add(
                            &[ca, cb],
                            "well.implant_gap",
                            Severity::Error,
                            Some(layer.name()),
                            Some(Rect::new(0, w[0].1, 0, w[1].0)),
                            format!("{layer} at the abutment of {ea} and {eb}: gap y {} .. {} um ({} um) under the implant spacing {} um; edges with the same profiles: {} and {}", um(w[0].1), um(w[1].0), um(g), um(sp), profiles[p].join(" "), profiles[q].join(" ")),
                            vec![("gap", json!(um(g))), ("min", json!(um(sp)))],
                        );
                    }
                }
            }
        }
    }
    // Tap reach.
    let tap = lib.tap_cell()?;
    let taps = lib.tap_cells();
    let tb = lib.boundary(&tap);
    let mut reach = serde_json::Map::new();
    for name in cells.iter().filter(|n| !taps.contains(n)) {
        let b = lib.boundary(name);
        let w = b.width();
        if w <= 0 {
            continue;
        }
        let mut placed: Vec<(&str, i64)> = vec![(tap.as_str(), 0)];
        let start = tb.width();
        // A cell holding taps of its own (a block with a tap cell at each end) is placed once
        // with the row's taps a whole spacing away on both sides, as far as a row may put
        // them: its diffusion must reach its own taps.
        let own_taps = !drawn(lib.cell(name), Layer::tap).is_empty();
        let end = if own_taps {
            placed.push((name.as_str(), start + d.tap.max_spacing));
            start + 2 * d.tap.max_spacing + w
        } else {
            let end = start + d.tap.max_spacing;
            let mut x = start;
            while x + w <= end {
                placed.push((name.as_str(), x));
                x += w;
            }
            end
        };
        placed.push((tap.as_str(), end));
        let mut layers: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
        for (c, x) in &placed {
            let cb = lib.boundary(c);
            for l in [Layer::diff, Layer::tap, Layer::nsdm, Layer::psdm] {
                layers.entry(l).or_default().extend(drawn(lib.cell(c), l).into_iter().map(|r| r.translated(x - cb.x0, -cb.y0)));
            }
        }
        let g = |l| layers.get(&l).cloned().unwrap_or_default();
        let (diff, tp, ns, ps) = (g(Layer::diff), g(Layer::tap), g(Layer::nsdm), g(Layer::psdm));
        let mut entry = serde_json::Map::new();
        for (rule, what, from, to) in [("LU.2", "n-diffusion to the nearest p-tap", and(&diff, &ns), and(&tp, &ps)), ("LU.3", "p-diffusion to the nearest n-tap", and(&diff, &ps), and(&tp, &ns))] {
            if from.is_empty() {
                continue;
            }
            let Some((dist, (px, py))) = worst(&from, &to) else { continue };
            entry.insert(rule.into(), if dist.is_finite() { json!((dist / 10.0).round() / 100.0) } else { json!(null) });
            if dist > d.tap.lu_limit as f64 {
                let msg = if dist.is_finite() { format!("{:.2} um", dist / 1000.0) } else { "no such tap in the row".into() };
                s.add(
                    &[name.as_str(), tap.as_str()],
                    &format!("well.tap_reach.{rule}"),
                    Severity::Error,
                    Some("diff"),
                    Some(Rect::new(px, py, px, py)),
                    format!("{what}: {msg} (limit {} um) at ({}, {}) um in a row of {} copies between taps {} um apart", um(d.tap.lu_limit), um(px), um(py), placed.len() - 2, um(d.tap.max_spacing)),
                    vec![("distance", json!(if dist.is_finite() { Some(dist / 1000.0) } else { None })), ("limit", json!(um(d.tap.lu_limit)))],
                );
            }
        }
        reach.insert(name.clone(), serde_json::Value::Object(entry));
    }
    let notes = vec![
        format!("n-well band y {} .. {} um over the full cell width", um(d.wells.nwell[0]), um(d.wells.nwell[1])),
        format!("implants: {} distinct edge profiles, {implant_pairs} edge pairs, minimum gap {} um", keys.len(), um(sp)),
        format!("tap reach: rows of {tap} | cell x k | {tap}, tap cells' facing edges {} um apart, limit {} um (LU.2 n-diff to p-tap, LU.3 p-diff to n-tap)", um(d.tap.max_spacing), um(d.tap.lu_limit)),
    ];
    let details = json!({ "tap_reach_um": reach });
    Ok(Report::new(NAME, lib, cells.to_vec(), s.findings, notes, details, t0))
}
