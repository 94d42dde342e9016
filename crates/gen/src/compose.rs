//! Blocks: cells of the library placed side by side in one cell (a reversible gate of several
//! bits, each bit its own drawn cell), their pins renamed to the block's nets, and every net
//! that several parts share joined on met2 above them. The maze router that draws the cells
//! runs on li1 and met1 only, where a block's shared inputs would have to cross every part's
//! own wiring; met2 is free inside the cells, so each shared net gets, at one access crossing
//! of each part's pin stub (kept clear for exactly this by the generator: an mcon and its met1
//! pad), an mcon and met1 pad and is routed from there on met1/met2.

use crate::symbolic::Source;
use anyhow::{anyhow, bail, Context, Result};
use olrow_geom::{Cell, Geom, Label, Layer, Library, Point, Purpose, Rect, Shape};
use olrow_route::{Grid, RouteLayer, RouteOptions, Router, Terminal, ViaSpec};
use olrow_tech::{Rules, Template};
use std::collections::BTreeMap;

const RAILS: [&str; 3] = ["VGND", "VPC", "VPWR"];

/// The block's rail for a part's rail `pin` (e.g. "A_H") under the part's bit map.
fn block_pin(pin: &str, nets: &BTreeMap<String, String>) -> Result<String> {
    if RAILS.contains(&pin) {
        return Ok(pin.to_string());
    }
    let (bit, rail) = pin.rsplit_once('_').ok_or_else(|| anyhow!("pin {pin} is not a dual-rail pin"))?;
    let to = nets.get(bit).ok_or_else(|| anyhow!("bit {bit} of the part is tied to no net of the block"))?;
    let (neg, to) = match to.strip_prefix('!') {
        Some(t) => (true, t),
        None => (false, to.as_str()),
    };
    let rail = match (rail, neg) {
        ("H", false) | ("L", true) => "H",
        ("L", false) | ("H", true) => "L",
        _ => bail!("pin {pin}: rail `{rail}` is neither H nor L"),
    };
    Ok(format!("{to}_{rail}"))
}

fn shifted(r: Rect, dx: i64) -> Rect {
    Rect::new(r.x0 + dx, r.y0, r.x1 + dx, r.y1)
}

/// Copies `leaf` into `cell` at x offset `dx`, pins renamed; returns each block rail's li1 pin
/// rectangles.
fn copy_part(cell: &mut Cell, leaf: &Cell, dx: i64, nets: &BTreeMap<String, String>, stubs: &mut BTreeMap<String, Vec<Rect>>) -> Result<()> {
    for s in &leaf.shapes {
        let geom = match &s.geom {
            Geom::Rect(r) => Geom::Rect(shifted(*r, dx)),
            g => g.transformed(olrow_geom::Orient::N, Point::new(dx, 0)),
        };
        cell.shapes.push(Shape { layer: s.layer, purpose: s.purpose, geom });
    }
    for lab in leaf.labels.iter().filter(|l| l.pin) {
        let text = block_pin(&lab.text, nets).with_context(|| format!("part {}", leaf.name))?;
        let at = Point::new(lab.at.x + dx, lab.at.y);
        if lab.layer == Layer::li1 {
            let pin = leaf
                .shapes
                .iter()
                .filter(|s| s.purpose == Purpose::Pin && s.layer == Layer::li1)
                .filter_map(|s| if let Geom::Rect(r) = s.geom { Some(r) } else { None })
                .find(|r| r.contains_point(lab.at))
                .ok_or_else(|| anyhow!("part {}: no pin shape under label {}", leaf.name, lab.text))?;
            stubs.entry(text.clone()).or_default().push(shifted(pin, dx));
        }
        cell.labels.push(Label { layer: lab.layer, text, at, pin: true });
    }
    Ok(())
}

/// met1 and met2 on the access tracks (li1 x = met2 x, met1 y), joined by via, all from the
/// rule table.
fn grid(t: &Template, r: &Rules, width: i64) -> Result<Grid> {
    let xs = Template::tracks_in(t.tracks.li1_x, 0, width);
    let ys = Template::tracks_in(t.tracks.met1_y, 0, t.site.height);
    let via = ViaSpec::via_from_rules(r).ok_or_else(|| anyhow!("tech/rules.toml has no via/met2 rows"))?;
    Ok(Grid { layers: vec![RouteLayer::from_rules(r, Layer::met1, xs.clone(), ys.clone()), RouteLayer::from_rules(r, Layer::met2, xs, ys)], vias: vec![via] })
}

/// The access crossings of a pin stub (li1 x track x met1 y track inside it).
fn crossings(t: &Template, r: &Rules, stub: &Rect) -> Vec<Point> {
    let c = r.width("mcon") / 2;
    let xs = Template::tracks_in(t.tracks.li1_x, stub.x0 + c, stub.x1 - c);
    let ys = Template::tracks_in(t.tracks.met1_y, stub.y0 + c, stub.y1 - c);
    xs.iter().flat_map(|x| ys.iter().map(move |y| Point::new(*x, *y))).collect()
}

/// Joins the stubs of every shared net; `which` picks each stub's crossing (0 = first).
fn join(t: &Template, r: &Rules, cell: &Cell, shared: &BTreeMap<String, Vec<Rect>>, which: usize) -> Result<Vec<(Layer, Rect)>> {
    let w = cell.boundary.expect("block boundary").width();
    let mut rt = Router::new(grid(t, r, w)?).map_err(|e| anyhow!("{e}"))?;
    let half = r.space("met2") / 2;
    rt.set_bounds(Rect::new(half, half, w - half, t.site.height - half));
    let (c, e) = (r.width("mcon"), r.enc("met1_mcon_end"));
    let mut added = vec![];
    let mut terms: Vec<(String, Vec<Terminal>)> = vec![];
    let mut mine: Vec<Rect> = vec![];
    for (net, stubs) in shared {
        let mut ts = vec![];
        for (k, s) in stubs.iter().enumerate() {
            let xs = crossings(t, r, s);
            let p = *xs.get(which % xs.len().max(1)).ok_or_else(|| anyhow!("net {net}: a stub with no access crossing"))?;
            let pad = Rect::centered(p.x, p.y, c + 2 * e, c + 2 * e);
            added.push((Layer::mcon, Rect::centered(p.x, p.y, c, c)));
            added.push((Layer::met1, pad));
            mine.push(pad);
            ts.push(Terminal::new(format!("{net}#{k}"), vec![(Layer::met1, pad)]));
        }
        terms.push((net.clone(), ts));
    }
    // The parts' met1 is another net's (the pads' crossings keep the spacing from every other
    // net's met1 by construction); met1 touching a pad is the pad's own net and left out.
    for m in cell.drawn(Layer::met1) {
        if !mine.iter().any(|p| p.distance(&m) == 0.0) {
            rt.add_obstacle(Layer::met1, m, None);
        }
    }
    for v in cell.drawn(Layer::via) {
        rt.add_obstacle(Layer::via, v, None);
    }
    for (net, ts) in terms {
        rt.add_net(&net, ts);
    }
    let routing = rt.route_all(&RouteOptions { max_reorders: 12 }).map_err(|e| anyhow!("{e}"))?;
    for n in &routing.nets {
        added.extend(n.shapes.iter().copied());
    }
    Ok(added)
}

/// Draws the block `name` from its parts, already drawn in `lib`.
pub fn compose(t: &Template, r: &Rules, name: &str, src: &Source, lib: &Library) -> Result<Cell> {
    let mut cell = Cell::new(name);
    let mut stubs: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    let mut x = 0;
    for p in &src.parts {
        let leaf_name = crate::cell_name(t, &p.cell);
        let leaf = lib.cell(&leaf_name).ok_or_else(|| anyhow!("block {name}: no part {leaf_name} (a block's parts are cells without parts)"))?;
        let b = leaf.boundary.ok_or_else(|| anyhow!("{leaf_name} has no boundary"))?;
        copy_part(&mut cell, leaf, x, &p.nets, &mut stubs)?;
        x += b.width();
    }
    cell.boundary = Some(Rect::new(0, 0, x, t.site.height));
    for pin in &src.pins {
        if !stubs.contains_key(pin) {
            bail!("block {name}: pin {pin} is no part's pin");
        }
    }
    if let Some(extra) = stubs.keys().find(|k| !src.pins.contains(k)) {
        bail!("block {name}: part pin {extra} is not a pin of the block");
    }
    let shared: BTreeMap<String, Vec<Rect>> = stubs.into_iter().filter(|(_, v)| v.len() > 1).collect();
    // Each stub has two crossings: try the first of each, then the second.
    let mut first = None;
    for which in 0..2 {
        match join(t, r, &cell, &shared, which) {
            Ok(shapes) => {
                for (l, s) in shapes {
                    cell.rect(l, s);
                }
                return Ok(cell);
            }
            Err(e) => {
                first.get_or_insert(e);
            }
        }
    }
    Err(first.unwrap()).with_context(|| format!("block {name}: joining the shared nets on met2"))
}
