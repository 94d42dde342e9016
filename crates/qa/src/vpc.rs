//! `vpc`: the power-clock VPC on its own 0.48 um met1 rail at mid-height, continuous
//! across the cell (its met1 covers the whole rail band), never on (or reaching into) an
//! edge rail band that a neighbouring row shares, never joined to VPWR/VGND; the LEF pin
//! VPC is met1 inside the rail band. VPC's in-cell met1 branches (to the devices it
//! powers) are allowed anywhere between the edge rail bands.
//! Not applicable to a library whose template has no VPC rail.

use crate::geo::Nets;
use crate::report::{um, Report, Severity, Sink, Status};
use crate::Lib;
use anyhow::Result;
use olrow_geom::{Layer, Rect};
use olrow_route::geo::covered;
use serde_json::json;

pub const NAME: &str = "vpc";

pub fn run(lib: &Lib, cells: &[String]) -> Result<Report> {
    let t0 = std::time::Instant::now();
    let d = &lib.desc;
    let Some(vy) = d.rails.VPC else {
        let mut r = Report::new(
            NAME,
            lib,
            vec![],
            vec![],
            vec![format!("not applicable: the template {} states no VPC rail (a library without a power-clock)", lib.desc_path.display())],
            serde_json::Value::Null,
            t0,
        );
        r.status = Status::NotApplicable;
        return Ok(r);
    };
    let hw = d.rails.width / 2;
    let h = d.site.height;
    let mut s = Sink::new(NAME, &lib.name);
    for name in cells {
        let cell = lib.cell(name);
        let b = lib.boundary(name);
        let c = [name.as_str()];
        let m = lib.macro_(name);
        let nets = Nets::of(cell);
        let vpc: Vec<Rect> = nets.of_label("VPC", Layer::met1);
        if vpc.is_empty() || m.pin("VPC").is_none() {
            s.add(&c, "vpc.missing", Severity::Error, Some("met1"), None, format!("no met1 VPC {} (GDS label / LEF pin)", if vpc.is_empty() { "shape" } else { "pin" }), vec![]);
            continue;
        }
        let band = Rect::new(b.x0, vy - hw, b.x1, vy + hw);
        if !covered(&band, &vpc) {
            s.add(&c, "vpc.rail", Severity::Error, Some("met1"), Some(band), format!("VPC does not cover its rail {band}: a {} um met1 rail centred at y = {} um across the whole cell", um(d.rails.width), um(vy)), vec![("rail_y", json!(um(vy)))]);
        }
        // The VPC net (rail and in-cell branches) never reaches an edge rail band.
        for r in &vpc {
            if r.y0 <= b.y0 + hw || r.y1 >= b.y0 + h - hw {
                s.add(&c, "vpc.edge_rail", Severity::Error, Some("met1"), Some(*r), format!("VPC met1 {r} reaches an edge rail (y = {} / {} um), which the neighbouring row shares", um(b.y0), um(b.y0 + h)), vec![]);
            }
        }
        for (a, bn, r) in &nets.shorts {
            if a == "VPC" || bn == "VPC" {
                s.add(&c, "vpc.shared_rail", Severity::Error, None, Some(*r), format!("VPC is shorted to {}", if a == "VPC" { bn } else { a }), vec![]);
            }
        }
        // The LEF pin: met1, on the rail band.
        if let Some(p) = m.pin("VPC") {
            let lr = p.rects_on("met1");
            if lr.is_empty() || lr.iter().any(|r| !band.contains(r)) {
                s.add(&c, "vpc.lef", Severity::Error, Some("met1"), lr.first().copied(), format!("LEF pin VPC is not a met1 shape inside the rail band {band}"), vec![]);
            }
        }
    }
    let notes = vec![format!("VPC rail: met1, {} um wide, centred at y = {} um (mid-height of the {} um row)", um(d.rails.width), um(vy), um(h))];
    Ok(Report::new(NAME, lib, cells.to_vec(), s.findings, notes, serde_json::Value::Null, t0))
}
