//! Pin access on the kit's own sky130_fd_sc_hd cells (read from the PDK's GDS, never
//! copied), with the kit's own tracks and the kit's minimum rules.

use olrow_geom::{Cell, Geom, Layer, Purpose, Rect};
use olrow_route::geo::{components, polygon_rects};
use olrow_route::*;
use std::path::PathBuf;

fn kit_gds() -> PathBuf {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    PathBuf::from(root).join("sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
}

/// The kit's routing tracks (sky130_fd_sc_hd tracks.info: li1 x 0.46/0.23, met1 x and y
/// 0.34/0.17, met2 x 0.46/0.23), in nm.
fn hd_tracks() -> TrackGrid {
    TrackGrid { li1_x: [460, 230], met1_x: Some([340, 170]), met1_y: [340, 170], met2_x: [460, 230] }
}

/// The li1/mcon/met1 drawing shapes and the li1/met1 labels of the flat kit cells
/// `names`, read straight from the kit's GDS (in memory only).
fn read_kit(path: &std::path::Path, names: &[&str]) -> Vec<Cell> {
    use gds21::{GdsElement, GdsLibrary};
    use olrow_geom::{Label, Point, Polygon, Shape};
    let g = GdsLibrary::load(path).unwrap();
    let scale = g.units.db_unit() / 1e-9;
    let pt = |p: &gds21::GdsPoint| Point::new((p.x as f64 * scale).round() as i64, (p.y as f64 * scale).round() as i64);
    let mut out = vec![];
    for name in names {
        let s = g.structs.iter().find(|s| s.name == *name).unwrap_or_else(|| panic!("{name} not in the kit GDS"));
        let mut cell = Cell::new(*name);
        for e in &s.elems {
            match e {
                GdsElement::GdsBoundary(b) => {
                    let Some((layer, purpose)) = Layer::from_gds(b.layer, b.datatype) else { continue };
                    let mut pts: Vec<Point> = b.xy.iter().map(pt).collect();
                    if pts.len() > 1 && pts.first() == pts.last() {
                        pts.pop();
                    }
                    let poly = Polygon(pts);
                    // The kit's cells mark their outline with areaid.sc.
                    if layer == Layer::prBoundary || layer == Layer::areaid_sc {
                        cell.boundary = Some(poly.bbox());
                        continue;
                    }
                    let geom = poly.as_rect().map(Geom::Rect).unwrap_or(Geom::Poly(poly));
                    cell.shapes.push(Shape { layer, purpose, geom });
                }
                GdsElement::GdsTextElem(t) => {
                    let Some((layer, purpose)) = Layer::from_gds(t.layer, t.texttype) else { continue };
                    cell.labels.push(Label { layer, text: t.string.clone(), at: pt(&t.xy), pin: purpose == Purpose::Pin });
                }
                _ => {}
            }
        }
        out.push(cell);
    }
    out
}

fn rects(cell: &Cell, layer: Layer) -> Vec<Rect> {
    cell.shapes
        .iter()
        .filter(|s| s.layer == layer && s.purpose == Purpose::Drawing)
        .flat_map(|s| match &s.geom {
            Geom::Rect(r) => vec![*r],
            Geom::Poly(p) => polygon_rects(p),
        })
        .collect()
}

/// Access points per li1 pin of `cell`: every li1/met1/mcon shape is an obstacle, owned
/// by the pin whose label lies on its li1 piece (mcons by the li1 piece under them).
fn pin_access(cell: &Cell) -> Vec<(String, usize, usize)> {
    let (_, rules) = olrow_tech::ours().unwrap();
    let area = cell.boundary.expect("prBoundary");
    let grid = Grid::tracks(&hd_tracks(), &rules, area).at_kit_minimum(&rules);
    let mut rt = Router::new(grid).unwrap();
    let li = rects(cell, Layer::li1);
    let comps = components(&li);
    let mut names: Vec<Option<String>> = vec![None; comps.len()];
    for l in cell.labels.iter().filter(|l| l.layer == Layer::li1) {
        if let Some(k) = comps.iter().position(|c| c.iter().any(|i| li[*i].contains_point(l.at))) {
            names[k] = Some(l.text.clone());
        }
    }
    for (k, c) in comps.iter().enumerate() {
        for i in c {
            rt.add_obstacle(Layer::li1, li[*i], names[k].as_deref());
        }
    }
    for m in rects(cell, Layer::mcon) {
        let k = comps.iter().position(|c| c.iter().any(|i| li[*i].contains(&m)));
        rt.add_obstacle(Layer::mcon, m, k.and_then(|k| names[k].as_deref()));
    }
    for m in rects(cell, Layer::met1) {
        let lab = cell.labels.iter().find(|l| l.layer == Layer::met1 && m.contains_point(l.at));
        rt.add_obstacle(Layer::met1, m, lab.map(|l| l.text.as_str()));
    }
    let mut out = vec![];
    for (k, c) in comps.iter().enumerate() {
        let Some(n) = &names[k] else { continue };
        let pin: Vec<(Layer, Rect)> = c.iter().map(|i| (Layer::li1, li[*i])).collect();
        let aps = rt.access_points(n, &pin, &AccessOptions::default());
        if std::env::var("KIT_DEBUG").is_ok() {
            eprintln!("{n}: {pin:?}\n  relaxed landing: {:?}", rt.access_points(n, &pin, &AccessOptions { landing_inside_pin: false }).iter().map(|a| (a.x, a.y)).collect::<Vec<_>>());
            eprintln!("  area {area:?} grid li1 xs {:?} ys {:?}", rt.grid().layers[0].xs, rt.grid().layers[0].ys);
        }
        out.push((n.clone(), aps.len(), distinct_positions(&aps)));
    }
    out.sort();
    out
}

#[test]
fn kit_cells_pin_access() {
    let path = kit_gds();
    assert!(
        path.is_file(),
        "the kit's sky130_fd_sc_hd GDS {} is missing: install sky130A under $PDK_ROOT (default /opt/pdk) or set PDK_ROOT to it",
        path.display()
    );
    let names = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__xor2_1"];
    let cells = read_kit(&path, &names);
    for cell in &cells {
        let res = pin_access(cell);
        eprintln!("{}: {res:?}", cell.name);
        assert!(!res.is_empty(), "{}: no labelled li1 pin", cell.name);
        for (pin, n, _) in &res {
            assert!(*n >= 1, "{} pin {pin}: no access point", cell.name);
        }
    }
    // inv_1, worked by hand: A is li1 (0.32, 1.075)-(0.65, 1.315); only the met1 crossing
    // (0.51, 1.19) holds a whole mcon inside it, so the kit's inv_1 A has ONE access
    // point (a finding, not a failure). Y's three pieces hold mcons at x = 0.85 and
    // y = 0.51, 1.87, 2.21 (y = 0.85, 1.19, 1.53 would leave the narrower middle piece).
    let inv = pin_access(&cells[0]);
    assert_eq!(inv, vec![("A".to_string(), 1, 1), ("Y".to_string(), 3, 3)]);
}
