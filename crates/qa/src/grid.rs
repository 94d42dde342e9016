//! `grid`: cell width in whole sites, height equal to the row, boundary at the origin,
//! LEF SITE, every vertex on the 5 nm manufacturing grid, signal pins on the routing
//! tracks (GDS pin shapes and LEF pins), VGND/VPWR rails at the template's y and width.

use crate::geo::{components, rects, Nets};
use crate::report::{um, Report, Severity, Sink};
use crate::Lib;
use anyhow::Result;
use olrow_geom::{Layer, Purpose, Rect, GRID};
use olrow_route::geo::covered;
use olrow_tech::Template;
use serde_json::json;

pub const NAME: &str = "grid";

/// GDS pin shapes of each labelled pin on `layer`: pin-purpose rectangles, grouped into
/// touching pieces, named by the labels inside them.
pub fn gds_pins(cell: &olrow_geom::Cell, layer: Layer) -> Vec<(String, Vec<Rect>)> {
    let pr = rects(cell, layer, Purpose::Pin);
    let mut out: Vec<(String, Vec<Rect>)> = vec![];
    for comp in components(&pr) {
        let rs: Vec<Rect> = comp.iter().map(|i| pr[*i]).collect();
        for l in cell.labels.iter().filter(|l| l.layer == layer) {
            if rs.iter().any(|r| r.contains_point(l.at)) {
                match out.iter_mut().find(|(n, _)| *n == l.text) {
                    Some((_, v)) => {
                        for r in &rs {
                            if !v.contains(r) {
                                v.push(*r);
                            }
                        }
                    }
                    None => out.push((l.text.clone(), rs.clone())),
                }
            }
        }
    }
    out
}

/// Track crossings (via sites) whose via cut of size `cut` lies inside the pin.
pub fn on_track_sites(lib: &Lib, pin: &[Rect], cut: i64) -> Vec<(i64, i64)> {
    let Some(bb) = pin.iter().copied().reduce(|a, b| a.union(&b)) else { return vec![] };
    let d = &lib.desc;
    let mut out = vec![];
    for x in d.via_xs(bb.x0, bb.x1) {
        for y in Template::tracks_in(d.tracks.met1_y, bb.y0, bb.y1) {
            if covered(&Rect::centered(x, y, cut, cut), pin) {
                out.push((x, y));
            }
        }
    }
    out
}

/// The template's stub test on a pin's LEF rects and GDS pin shapes (on the stub layer).
fn stubs(s: &mut Sink, lib: &Lib, cell: &str, pin: &str, lef: &[Rect], gds: Option<&[Rect]>) {
    let Some(st) = &lib.desc.qa.stub else { return };
    let layer = Layer::by_name(&st.layer).map_or("li1", |l| l.name());
    let bb = |rs: &[Rect]| rs.iter().copied().reduce(|a, b| a.union(&b));
    for (rule, what, rs) in [("grid.stub_lef", "LEF pin", Some(lef)), ("grid.stub", "GDS pin", gds)] {
        let rs = rs.unwrap_or(&[]);
        let why: Vec<String> = rs.iter().filter_map(|r| crate::stub::check(&lib.desc, st, r)).collect();
        if rs.is_empty() || !why.is_empty() {
            let msg = if rs.is_empty() { format!("{what} {pin}: no {layer} shape to hold the access stub") } else { format!("{what} {pin}: {}", why.join("; ")) };
            s.add(&[cell], rule, Severity::Error, Some(layer), bb(rs), msg, vec![("pin", json!(pin))]);
        }
    }
}

pub fn run(lib: &Lib, cells: &[String]) -> Result<Report> {
    let t0 = std::time::Instant::now();
    let d = &lib.desc;
    let mut s = Sink::new(NAME, &lib.name);
    let cut = lib.rules.width("mcon");
    let mut notes = vec![format!(
        "site {} {} x {} um; pins on tracks: some li1 x / met1 x track crossing a met1 y track holds a whole {} um via cut inside the pin (GDS pin shapes and LEF pin rects); rails centred at y = {} (VGND) and {} (VPWR), {} um wide, across the cell",
        d.site.name,
        um(d.site.width),
        um(d.site.height),
        um(cut),
        um(d.rails.VGND),
        um(d.rails.VPWR),
        um(d.rails.width)
    )];
    let mut skipped_layers = std::collections::BTreeSet::new();
    for name in cells {
        let cell = lib.cell(name);
        let m = lib.macro_(name);
        let b = lib.boundary(name);
        let c = [name.as_str()];
        if b.x0 != 0 || b.y0 != 0 {
            s.add(&c, "grid.origin", Severity::Error, None, Some(b), format!("boundary {b} does not start at the origin"), vec![]);
        }
        if b.width() % d.site.width != 0 {
            s.add(&c, "grid.width", Severity::Error, None, Some(b), format!("width {} um is not a whole number of {} um sites", um(b.width()), um(d.site.width)), vec![("width", json!(um(b.width()))), ("site", json!(um(d.site.width)))]);
        }
        if b.height() != d.site.height {
            s.add(&c, "grid.height", Severity::Error, None, Some(b), format!("height {} um is not the row height {} um", um(b.height()), um(d.site.height)), vec![("height", json!(um(b.height()))), ("row", json!(um(d.site.height)))]);
        }
        if m.site.as_deref() != Some(d.site.name.as_str()) {
            s.add(&c, "grid.site", Severity::Error, None, None, format!("LEF SITE is {:?}, not the template's {}", m.site, d.site.name), vec![]);
        }
        let off = cell.offgrid();
        for (l, p) in off.iter().take(20) {
            s.add(&c, "grid.offgrid", Severity::Error, Some(l.name()), Some(Rect::new(p.x, p.y, p.x, p.y)), format!("vertex ({}, {}) um is off the {} um grid", um(p.x), um(p.y), um(GRID)), vec![]);
        }
        if off.len() > 20 {
            s.add(&c, "grid.offgrid", Severity::Error, None, None, format!("... and {} more off-grid vertices", off.len() - 20), vec![("more", json!(off.len() - 20))]);
        }
        // Signal pins on tracks.
        let gpins = gds_pins(cell, Layer::li1);
        for pin in &m.pins {
            if lib.is_power(name, &pin.name) {
                continue;
            }
            for ln in pin.layer_names() {
                if ln != "li1" {
                    skipped_layers.insert(format!("{ln} (pin {} of {name})", pin.name));
                }
            }
            let lef_rects = pin.rects_on("li1");
            if lef_rects.is_empty() {
                continue;
            }
            let bb = lef_rects.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
            if on_track_sites(lib, lef_rects, cut).is_empty() {
                s.add(&c, "grid.pin_track_lef", Severity::Error, Some("li1"), Some(bb), format!("LEF pin {}: no track crossing holds a via inside it", pin.name), vec![("pin", json!(pin.name))]);
            }
            stubs(&mut s, lib, name, &pin.name, lef_rects, gpins.iter().find(|(n, _)| *n == pin.name).map(|g| &g.1[..]));
            match gpins.iter().find(|(n, _)| *n == pin.name) {
                None => s.add(&c, "grid.pin_track", Severity::Error, Some("li1"), Some(bb), format!("pin {}: no li1 pin shape with its label in the GDS", pin.name), vec![("pin", json!(pin.name))]),
                Some((_, rs)) => {
                    if on_track_sites(lib, rs, cut).is_empty() {
                        let gb = rs.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
                        s.add(&c, "grid.pin_track", Severity::Error, Some("li1"), Some(gb), format!("GDS pin {} {gb}: no track crossing holds a via inside it", pin.name), vec![("pin", json!(pin.name))]);
                    }
                }
            }
        }
        // Rails.
        let nets = Nets::of(cell);
        for (rail, y) in [("VGND", d.rails.VGND), ("VPWR", d.rails.VPWR)] {
            let band = Rect::new(b.x0, y - d.rails.width / 2, b.x1, y + d.rails.width / 2);
            let rs = nets.of_net(rail, Layer::met1);
            if !covered(&band, &rs) {
                s.add(&c, "grid.rail", Severity::Error, Some("met1"), Some(band), format!("{rail} met1 rail does not cover {band} (centre y = {} um, {} um wide, across the cell)", um(y), um(d.rails.width)), vec![("rail", json!(rail))]);
            }
        }
    }
    notes.push(match &d.qa.stub {
        Some(st) => format!("access stubs: each signal pin's LEF rect and GDS pin shape is an {} bar {} um across along one track (centre line on it), its ends {} um past a track crossing, within half the {} um grid: a pin shifted by any grid step is a finding, with or without its LEF", st.layer, um(st.width), um(st.end), um(GRID)),
        None => format!("access stubs: not tested, the template {} defines no [qa] stub", lib.desc_path.display()),
    });
    if !skipped_layers.is_empty() {
        notes.push(format!("signal pin shapes on layers other than li1 not track-checked: {}", skipped_layers.into_iter().collect::<Vec<_>>().join(", ")));
    }
    Ok(Report::new(NAME, lib, cells.to_vec(), s.findings, notes, serde_json::Value::Null, t0))
}
