//! `lefgds`: the LEF against the GDS: SIZE equals the GDS boundary (origin at 0, 0);
//! each LEF pin shape lies inside a same-named GDS pin shape on the same layer (and
//! inside the same-named drawn metal); every GDS pin is in the LEF; LEF pins and OBS
//! together cover all drawn li1/met1/met2.

use crate::geo::{drawn, uncovered_area, Nets, CONDUCTORS};
use crate::grid::gds_pins;
use crate::report::{um, Report, Severity, Sink};
use crate::Lib;
use anyhow::Result;
use olrow_geom::{Layer, Rect};
use olrow_route::geo::{covered, polygon_rects};
use serde_json::json;
use std::collections::BTreeSet;

pub const NAME: &str = "lefgds";

pub fn lef_rects(g: &olrow_views::LayerGeoms) -> Vec<Rect> {
    let mut v = g.rects.clone();
    for p in &g.polys {
        v.extend(polygon_rects(p));
    }
    v
}

pub fn run(lib: &Lib, cells: &[String]) -> Result<Report> {
    let t0 = std::time::Instant::now();
    let mut s = Sink::new(NAME, &lib.name);
    let mut unread_layers = BTreeSet::new();
    for name in cells {
        let cell = lib.cell(name);
        let m = lib.macro_(name);
        let b = lib.boundary(name);
        let c = [name.as_str()];
        match m.size {
            Some((w, h)) if (w, h) == (b.width(), b.height()) => {}
            other => s.add(
                &c,
                "lefgds.size",
                Severity::Error,
                None,
                Some(b),
                format!("LEF SIZE {:?} um differs from the GDS boundary {} x {} um", other.map(|(w, h)| (um(w), um(h))), um(b.width()), um(b.height())),
                vec![],
            ),
        }
        let o = m.origin.unwrap_or(olrow_geom::Point::new(0, 0));
        if (o.x, o.y) != (0, 0) || (b.x0, b.y0) != (0, 0) {
            s.add(&c, "lefgds.origin", Severity::Error, None, Some(b), format!("LEF ORIGIN ({}, {}) / GDS boundary corner ({}, {}) um: both must be at 0, 0", um(o.x), um(o.y), um(b.x0), um(b.y0)), vec![]);
        }
        let nets = Nets::of(cell);
        let mut lef_pin_names = BTreeSet::new();
        for pin in &m.pins {
            lef_pin_names.insert(pin.name.clone());
            for g in &pin.layers {
                let Some(layer) = Layer::by_name(&g.layer) else {
                    unread_layers.insert(g.layer.clone());
                    continue;
                };
                let named: Vec<Rect> = gds_pins(cell, layer).into_iter().filter(|(n, _)| *n == pin.name).flat_map(|(_, v)| v).collect();
                let metal = if CONDUCTORS.contains(&layer) { Some(nets.of_net(&pin.name, layer)) } else { None };
                for r in lef_rects(g) {
                    if !covered(&r, &named) {
                        let how = if named.is_empty() { "there is none".to_string() } else { format!("{} um^2 of it lies outside", (r.area() - olrow_route::geo::union_area(&named.iter().filter_map(|n| n.intersect(&r)).collect::<Vec<_>>())) as f64 / 1e6) };
                        s.add(&c, "lefgds.pin_shape", Severity::Error, Some(layer.name()), Some(r), format!("LEF pin {} {r} is not inside a GDS {} pin shape of the same name ({how})", pin.name, layer.name()), vec![("pin", json!(pin.name))]);
                    }
                    if let Some(mt) = &metal {
                        if !covered(&r, mt) {
                            s.add(&c, "lefgds.pin_metal", Severity::Error, Some(layer.name()), Some(r), format!("LEF pin {} {r} is not inside the drawn {} of net {}", pin.name, layer.name(), pin.name), vec![("pin", json!(pin.name))]);
                        }
                    }
                }
            }
        }
        for layer in CONDUCTORS {
            for (n, rs) in gds_pins(cell, layer) {
                if !lef_pin_names.contains(&n) {
                    s.add(&c, "lefgds.pin_missing", Severity::Error, Some(layer.name()), rs.first().copied(), format!("GDS pin {n} on {layer} has no LEF pin"), vec![("pin", json!(n))]);
                }
            }
        }
        // OBS + pins cover all drawn routing metal.
        for layer in CONDUCTORS {
            let mut cover: Vec<Rect> = vec![];
            for pin in &m.pins {
                for g in pin.layers.iter().filter(|g| g.layer == layer.name()) {
                    cover.extend(lef_rects(g));
                }
            }
            for g in m.obs.iter().filter(|g| g.layer == layer.name()) {
                cover.extend(lef_rects(g));
            }
            for r in drawn(cell, layer) {
                if !covered(&r, &cover) {
                    for u in uncovered_area(r, &cover).into_iter().take(3) {
                        s.add(&c, "lefgds.obs", Severity::Error, Some(layer.name()), Some(u), format!("drawn {layer} {u} is neither LEF pin nor OBS"), vec![]);
                    }
                }
            }
        }
    }
    let mut notes = vec!["pin shapes: GDS pin-purpose shapes named by the labels inside them; drawn metal: the net of that label on li1/met1/met2 (joined by mcon/via)".to_string()];
    if !unread_layers.is_empty() {
        notes.push(format!("LEF pin shapes on layers the GDS reader does not map were not compared: {}", unread_layers.into_iter().collect::<Vec<_>>().join(", ")));
    }
    Ok(Report::new(NAME, lib, cells.to_vec(), s.findings, notes, serde_json::Value::Null, t0))
}
