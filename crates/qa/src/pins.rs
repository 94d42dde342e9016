//! `pins`: labels against pin shapes, the pairing an LVS pin match and a router rely on.
//!
//! * Every label on a layer that has a pin purpose lies inside a pin shape of its net on
//!   that layer: a LEF pin shape of the pin it names (`pins.label_outside`) and a GDS
//!   pin-purpose shape (`pins.label_outside_gds`). A label naming no LEF pin is
//!   `pins.label_unknown`.
//! * Every LEF pin (signal, power, ground and body pins alike) has a label of its name
//!   inside one of its shapes (`pins.unlabelled`).
//!
//! Body pins (VPB on nwell, VNB on pwell, as in the kit's cells) are treated like any
//! pin; LEF layers the GDS reader does not map (the kit's pwell) are listed in the notes,
//! not compared.

use crate::geo::rects;
use crate::lefgds::lef_rects;
use crate::report::{um, Report, Severity, Sink};
use crate::Lib;
use anyhow::Result;
use olrow_geom::{Cell, Label, Layer, Point, Purpose, Rect};
use olrow_views::MacroView;
use serde_json::json;
use std::collections::BTreeSet;

pub const NAME: &str = "pins";

/// The LEF shapes of pin `name` on `layer` (none if the macro has no such pin).
fn lef_shapes(m: &MacroView, name: &str, layer: Layer) -> Vec<Rect> {
    m.pin(name).map(|p| p.layers.iter().filter(|g| g.layer == layer.name()).flat_map(lef_rects).collect()).unwrap_or_default()
}

fn inside(at: Point, rs: &[Rect]) -> bool {
    rs.iter().any(|r| r.contains_point(at))
}

fn point_box(p: Point) -> Rect {
    Rect::new(p.x, p.y, p.x, p.y)
}

fn at_um(p: Point) -> String {
    format!("({}, {}) um", um(p.x), um(p.y))
}

/// One label against its net's LEF pin and the GDS pin shapes of its layer.
fn check_label(s: &mut Sink, cell: &Cell, m: &MacroView, l: &Label) {
    let c = [cell.name.as_str()];
    let vals = || vec![("net", json!(l.text)), ("layer", json!(l.layer.name())), ("point_um", json!([um(l.at.x), um(l.at.y)]))];
    if m.pin(&l.text).is_none() {
        let msg = format!("label {} on {} at {} names no LEF pin", l.text, l.layer, at_um(l.at));
        s.add(&c, "pins.label_unknown", Severity::Error, Some(l.layer.name()), Some(point_box(l.at)), msg, vals());
        return;
    }
    let lef = lef_shapes(m, &l.text, l.layer);
    if !inside(l.at, &lef) {
        let how = if lef.is_empty() { format!("the LEF pin has no {} shape", l.layer) } else { format!("outside its {} LEF shape(s)", lef.len()) };
        let msg = format!("label {} on {} at {} lies outside pin {}: {how}", l.text, l.layer, at_um(l.at), l.text);
        s.add(&c, "pins.label_outside", Severity::Error, Some(l.layer.name()), Some(point_box(l.at)), msg, vals());
    }
    if !inside(l.at, &rects(cell, l.layer, Purpose::Pin)) {
        let msg = format!("label {} on {} at {} lies in no GDS {} pin-purpose shape", l.text, l.layer, at_um(l.at), l.layer);
        s.add(&c, "pins.label_outside_gds", Severity::Error, Some(l.layer.name()), Some(point_box(l.at)), msg, vals());
    }
}

/// Every LEF pin needs a label of its name inside one of its shapes (on a mapped layer).
fn check_pin_labels(s: &mut Sink, cell: &Cell, own: &[Label], m: &MacroView, unread: &mut BTreeSet<String>) {
    for p in &m.pins {
        let mut mapped = false;
        let mut hit = false;
        let mut first: Option<(Layer, Rect)> = None;
        for g in &p.layers {
            let Some(layer) = Layer::by_name(&g.layer) else {
                unread.insert(g.layer.clone());
                continue;
            };
            mapped = true;
            let shapes = lef_rects(g);
            first = first.or(shapes.first().map(|r| (layer, *r)));
            hit |= own.iter().any(|l| l.text == p.name && l.layer == layer && inside(l.at, &shapes));
        }
        if mapped && !hit {
            let (layer, r) = first.map_or((None, None), |(l, r)| (Some(l.name()), Some(r)));
            let msg = format!("LEF pin {} has no label {} inside any of its shapes", p.name, p.name);
            s.add(&[cell.name.as_str()], "pins.unlabelled", Severity::Error, layer, r, msg, vec![("net", json!(p.name))]);
        }
    }
}

pub fn run(lib: &Lib, cells: &[String]) -> Result<Report> {
    let t0 = std::time::Instant::now();
    let mut s = Sink::new(NAME, &lib.name);
    let mut unread = BTreeSet::new();
    let mut labels = 0usize;
    for name in cells {
        let (cell, m) = (lib.cell(name), lib.macro_(name));
        // The cell's own labels: a subcell's labels name the subcell's nets, not pins.
        let own = &lib.gds.cell(name).expect("checked at load").labels;
        for l in own.iter().filter(|l| l.layer.gds(Purpose::Pin).is_some()) {
            labels += 1;
            check_label(&mut s, cell, m, l);
        }
        check_pin_labels(&mut s, cell, own, m, &mut unread);
    }
    let mut notes = vec![
        format!("{labels} labels of the cells themselves (a subcell's labels name its own nets) on layers with a pin purpose: each inside a LEF shape of the pin it names (same layer) and inside a GDS pin-purpose shape of that layer; every LEF pin (power, ground and body pins too) has a label of its name inside one of its shapes"),
    ];
    if !unread.is_empty() {
        notes.push(format!("LEF pin layers the GDS reader does not map, not compared: {}", unread.into_iter().collect::<Vec<_>>().join(", ")));
    }
    Ok(Report::new(NAME, lib, cells.to_vec(), s.findings, notes, serde_json::Value::Null, t0))
}
