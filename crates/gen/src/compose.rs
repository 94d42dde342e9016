//! Blocks: cells of the library placed side by side in one cell (a reversible gate of several
//! bits, each bit its own drawn cell), their pins renamed to the block's nets, and every net
//! that several parts share joined on met2 above them. The maze router that draws the cells
//! runs on li1 and met1 only, where a block's shared inputs would have to cross every part's
//! own wiring; met2 is free inside the cells, so the same router joins each shared net's pin
//! stubs (whose access crossings the generator keeps clear) up through li1/met1 to met2, with
//! every other shape of the parts an obstacle.

use crate::symbolic::Source;
use anyhow::{anyhow, bail, Context, Result};
use olrow_geom::{Cell, Geom, Label, Layer, Library, Point, Purpose, Rect, Shape};
use olrow_route::{Dir, Grid, RouteLayer, RouteOptions, Router, Terminal, ViaSpec};
use olrow_tech::{Rules, Template};
use std::collections::BTreeMap;

const RAILS: [&str; 3] = ["VGND", "VPC", "VPWR"];
/// Body pins of the parts (n-well, substrate): kept in a block without taps of its own, left
/// out of one with taps, which tie them to VPWR and VGND inside the block.
const BODY: [&str; 2] = ["VPB", "VNB"];

/// The block's rail for a part's rail `pin` (e.g. "A_H") under the part's bit map.
fn block_pin(pin: &str, nets: &BTreeMap<String, String>) -> Result<String> {
    if RAILS.contains(&pin) || BODY.contains(&pin) {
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
fn copy_part(cell: &mut Cell, leaf: &Cell, dx: i64, nets: &BTreeMap<String, String>, stubs: &mut BTreeMap<String, Vec<Rect>>, body: bool) -> Result<()> {
    let dropped = |l: &Label| !body && BODY.contains(&l.text.as_str());
    let marks: Vec<Rect> = leaf.labels.iter().filter(|l| dropped(l)).flat_map(|l| leaf.shapes.iter().filter(move |s| s.purpose == Purpose::Pin && s.layer == l.layer && s.geom.bbox().contains_point(l.at)).map(|s| s.geom.bbox())).collect();
    for s in leaf.shapes.iter().filter(|s| !(s.purpose == Purpose::Pin && marks.contains(&s.geom.bbox()))) {
        let geom = match &s.geom {
            Geom::Rect(r) => Geom::Rect(shifted(*r, dx)),
            g => g.transformed(olrow_geom::Orient::N, Point::new(dx, 0)),
        };
        cell.shapes.push(Shape { layer: s.layer, purpose: s.purpose, geom });
    }
    for lab in leaf.labels.iter().filter(|l| l.pin && !dropped(l)) {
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

/// met1 and met2 on a fine grid (a quarter of the li1 x and met1 y pitches), so that every
/// via's met2 pad holds a node; met1 is costly, for stepping under another net's met2 only.
fn grid(t: &Template, r: &Rules, width: i64) -> Result<Grid> {
    let (px, py) = (t.tracks.li1_x[0] / 4, t.tracks.met1_y[0] / 4);
    let xs: Vec<i64> = (1..).map(|k| k * px).take_while(|x| *x < width).collect();
    let ys: Vec<i64> = (1..).map(|k| k * py).take_while(|y| *y < t.site.height).collect();
    let via = ViaSpec::via_from_rules(r).ok_or_else(|| anyhow!("tech/rules.toml has no via/met2 rows"))?;
    let met1 = RouteLayer::from_rules(r, Layer::met1, xs.clone(), ys.clone()).with_pref(Dir::Vertical, 20);
    let met2 = RouteLayer::from_rules(r, Layer::met2, xs, ys).with_pref(Dir::Horizontal, 4);
    Ok(Grid { layers: vec![met1, met2], vias: vec![via] })
}

/// The access crossings of a pin stub (li1 x track x met1 y track inside it).
fn crossings(t: &Template, r: &Rules, stub: &Rect) -> Vec<Point> {
    let c = r.width("mcon") / 2;
    let xs = Template::tracks_in(t.tracks.li1_x, stub.x0 + c, stub.x1 - c);
    let ys = Template::tracks_in(t.tracks.met1_y, stub.y0 + c, stub.y1 - c);
    xs.iter().flat_map(|x| ys.iter().map(move |y| Point::new(*x, *y))).collect()
}

/// A via stack on a stub: mcon and its met1 pad at p, the via at p + d with its met1 and met2
/// enclosures (the longer enclosure along x or along y), met1 bridging pad and enclosure.
fn stack(r: &Rules, p: Point, d: (i64, i64), along_x: bool) -> Vec<(Layer, Rect)> {
    let (c, e) = (r.width("mcon"), r.enc("met1_mcon_end"));
    let v = r.width("via");
    let q = Point::new(p.x + d.0, p.y + d.1);
    let enc = |side: i64, end: i64| if along_x { Rect::centered(q.x, q.y, v + 2 * end, v + 2 * side) } else { Rect::centered(q.x, q.y, v + 2 * side, v + 2 * end) };
    let pad = Rect::centered(p.x, p.y, c + 2 * e, c + 2 * e);
    let m1 = enc(r.enc("met1_via"), r.enc("met1_via_end"));
    vec![
        (Layer::mcon, Rect::centered(p.x, p.y, c, c)),
        (Layer::met1, pad.union(&m1)),
        (Layer::via, Rect::centered(q.x, q.y, v, v)),
        (Layer::met2, enc(r.enc("met2_via"), r.enc("met2_via_end"))),
    ]
}

/// Via offsets from the mcon tried, nearest first (nm).
const OFFSETS: [(i64, i64); 9] = [(0, 0), (0, 85), (0, -85), (115, 0), (-115, 0), (0, 170), (0, -170), (230, 0), (-230, 0)];

/// met1 of the block on the stub's net: touching an mcon on li1 that touches the stub (the
/// part's own wiring of the pin), which a stack may overlap.
fn own_met1(cell: &Cell, stub: &Rect) -> Vec<Rect> {
    let li: Vec<Rect> = cell.drawn(Layer::li1).filter(|l| l.distance(stub) == 0.0).collect();
    let cuts: Vec<Rect> = cell.drawn(Layer::mcon).filter(|c| li.iter().any(|l| l.intersect(c).is_some())).collect();
    cell.drawn(Layer::met1).filter(|m| cuts.iter().any(|c| m.intersect(c).is_some())).collect()
}

/// Does a stack keep the spacing from every other net's shape (`others`: layer, rect)?
fn clear(r: &Rules, st: &[(Layer, Rect)], others: &[(Layer, Rect)]) -> bool {
    st.iter().all(|(l, s)| others.iter().filter(|o| o.0 == *l).all(|o| o.1.distance(s) >= r.space(l.name()) as f64))
}

/// One stack per stub of every shared net, at the first crossing where it keeps the spacings
/// (narrow along x first: neighbouring stubs sit one li1 x track apart)
/// from the parts and from the stacks of other nets.
fn stacks(t: &Template, r: &Rules, cell: &Cell, shared: &BTreeMap<String, Vec<Rect>>, pins: &BTreeMap<String, Vec<Rect>>) -> Result<BTreeMap<String, Vec<Vec<(Layer, Rect)>>>> {
    let hw = t.rails.width / 2;
    let w = cell.boundary.expect("block boundary").width();
    let rails: Vec<(Layer, Rect)> = [t.rails.VGND, t.rails.VPC, t.rails.VPWR].iter().map(|y| (Layer::met1, Rect::new(0, y - hw, w, y + hw))).collect();
    let mut placed: Vec<(String, Vec<(Layer, Rect)>)> = vec![];
    let mut out: BTreeMap<String, Vec<Vec<(Layer, Rect)>>> = BTreeMap::new();
    for (net, stubs) in shared {
        for s in stubs {
            let own = own_met1(cell, s);
            let mut others: Vec<(Layer, Rect)> = [Layer::mcon, Layer::met1, Layer::via].iter().flat_map(|l| cell.drawn(*l).map(move |x| (*l, x))).filter(|(l, x)| !(*l == Layer::met1 && own.contains(x))).collect();
            others.extend(rails.iter().copied());
            others.extend(placed.iter().filter(|(n, _)| n != net).flat_map(|(_, v)| v.iter().copied()));
            let mcon_ok = |st: &[(Layer, Rect)]| st.iter().filter(|x| x.0 == Layer::mcon).all(|(_, c)| cell.drawn(Layer::mcon).all(|o| o == *c || o.distance(c) >= r.space("mcon") as f64));
            // Every other pin keeps two access crossings whose vias fit together.
            let access_ok = |st: &[(Layer, Rect)]| {
                pins.iter().filter(|(n, _)| *n != net).all(|(n, v)| {
                    let foreign: Vec<(Layer, Rect)> = placed.iter().filter(|(m, _)| m != n).flat_map(|(_, x)| x.iter().copied()).chain(st.iter().copied()).collect();
                    v.iter().all(|stub| two_free(t, r, stub, &foreign))
                })
            };
            let st = crossings(t, r, s)
                .into_iter()
                .flat_map(|p| OFFSETS.iter().flat_map(move |d| [false, true].map(|ax| (p, *d, ax))))
                .map(|(p, d, ax)| stack(r, p, d, ax))
                .find(|st| mcon_ok(st) && clear(r, &st.iter().copied().filter(|x| x.0 != Layer::mcon).collect::<Vec<_>>(), &others) && access_ok(st))
                .ok_or_else(|| {
                    let near: Vec<String> = crossings(t, r, s).iter().flat_map(|p| stack(r, *p, (0, 0), true)).flat_map(|(l, x)| others.iter().filter(move |o| o.0 == l && o.1.distance(&x) < r.space(l.name()) as f64).map(move |o| format!("{} {}", l.name(), o.1))).collect();
                    anyhow!("net {net}: no via stack fits on the pin stub {s} leaving every other pin two access crossings (at the mcon: {})", near.join(", "))
                })?;
            placed.push((net.clone(), st.clone()));
            out.entry(net.clone()).or_default().push(st);
        }
    }
    Ok(out)
}

/// The met1 no net may route over: on each pin stub two access crossings whose vias fit
/// together (the ends, farthest apart), where a joined net's own stack stands on one of them
/// already. The other crossings stay free for the routing's met1 steps.
fn reserved(t: &Template, r: &Rules, pins: &BTreeMap<String, Vec<Rect>>, stacks: &BTreeMap<String, Vec<Vec<(Layer, Rect)>>>) -> Vec<(Layer, Rect)> {
    let c = r.width("mcon");
    let mut out = vec![];
    for (net, stubs) in pins {
        let cuts: Vec<Rect> = stacks.get(net).into_iter().flatten().flatten().filter(|x| x.0 == Layer::mcon).map(|x| x.1).collect();
        for s in stubs {
            let xs = crossings(t, r, s);
            let far = |a: &Point| xs.iter().max_by_key(|b| (a.x - b.x).abs() + (a.y - b.y).abs()).copied();
            let keep: Vec<Point> = match xs.iter().find(|p| cuts.contains(&Rect::centered(p.x, p.y, c, c))) {
                Some(on) => far(on).into_iter().collect(),
                None => xs.first().into_iter().flat_map(|a| [*a].into_iter().chain(far(a))).collect(),
            };
            out.extend(keep.iter().flat_map(|p| crate::synth::access_keepouts(t, r, &Rect::centered(p.x, p.y, c, c))).filter(|k| k.0 == Layer::met1));
        }
    }
    out
}

/// Does `stub` keep two access crossings free of the `foreign` shapes (the mcon and its met1
/// pad at each, at the spacings) whose mcons can both be placed (the pin-access check's
/// distinct points)?
fn two_free(t: &Template, r: &Rules, stub: &Rect, foreign: &[(Layer, Rect)]) -> bool {
    let c = r.width("mcon");
    let free: Vec<Point> = crossings(t, r, stub)
        .into_iter()
        .filter(|p| {
            let keeps = crate::synth::access_keepouts(t, r, &Rect::centered(p.x, p.y, c, c));
            keeps.iter().all(|(l, k)| foreign.iter().filter(|f| f.0 == *l).all(|f| f.1.distance(k) >= r.space(l.name()) as f64))
        })
        .collect();
    let apart = |a: &Point, b: &Point| Rect::centered(a.x, a.y, c, c).distance(&Rect::centered(b.x, b.y, c, c)) >= r.space("mcon") as f64;
    free.iter().any(|a| free.iter().any(|b| apart(a, b)))
}

/// Joins the stubs of every shared net: a via stack on each, then met2 (and met1 where two
/// nets cross) between them. When one net order fails, the fixed sequence of shuffled orders
/// the cell router tries ([`crate::synth::ATTEMPTS`]) before giving up with the first error.
fn join(t: &Template, r: &Rules, cell: &Cell, stubs: &BTreeMap<String, Vec<Rect>>) -> Result<Vec<(Layer, Rect)>> {
    let shared: BTreeMap<String, Vec<Rect>> = stubs.iter().filter(|(_, v)| v.len() > 1).map(|(k, v)| (k.clone(), v.clone())).collect();
    let stacks = stacks(t, r, cell, &shared, stubs)?;
    let mut first = None;
    for attempt in 0..crate::synth::ATTEMPTS {
        match join_once(t, r, cell, stubs, &shared, &stacks, attempt) {
            Ok(routed) => return Ok(stacks.values().flatten().flatten().copied().chain(routed).collect()),
            Err(e) => {
                first.get_or_insert(e);
            }
        }
    }
    Err(first.expect("one attempt at least"))
}

/// One routing of the shared nets from their stacks, the nets in the `attempt`-th order.
fn join_once(t: &Template, r: &Rules, cell: &Cell, pins: &BTreeMap<String, Vec<Rect>>, shared: &BTreeMap<String, Vec<Rect>>, stacks: &BTreeMap<String, Vec<Vec<(Layer, Rect)>>>, attempt: u64) -> Result<Vec<(Layer, Rect)>> {
    let w = cell.boundary.expect("block boundary").width();
    let mut rt = Router::new(grid(t, r, w)?).map_err(|e| anyhow!("{e}"))?;
    let half = r.space("met2") / 2;
    rt.set_bounds(Rect::new(half, half, w - half, t.site.height - half));
    for (l, x) in reserved(t, r, pins, stacks) {
        rt.add_obstacle(l, x, None);
    }
    let mut own: Vec<Rect> = vec![];
    for (net, stubs) in shared {
        for s in stubs {
            for m in own_met1(cell, s) {
                rt.add_obstacle(Layer::met1, m, Some(net));
                own.push(m);
            }
        }
    }
    let hw = t.rails.width / 2;
    for y in [t.rails.VGND, t.rails.VPC, t.rails.VPWR] {
        rt.add_obstacle(Layer::met1, Rect::new(0, y - hw, w, y + hw), None);
    }
    for m in cell.drawn(Layer::met1).filter(|m| !own.contains(m)) {
        rt.add_obstacle(Layer::met1, m, None);
    }
    let mut order: Vec<(&String, &Vec<Vec<(Layer, Rect)>>)> = stacks.iter().collect();
    crate::synth::shuffle(&mut order, attempt);
    for (net, sts) in order {
        for (l, x) in sts.iter().flatten().filter(|x| x.0 == Layer::met1 || x.0 == Layer::via) {
            rt.add_obstacle(*l, *x, Some(net));
        }
        let ts = sts.iter().enumerate().map(|(k, st)| Terminal::new(format!("{net}#{k}"), st.iter().filter(|x| x.0 == Layer::met2).copied().collect())).collect();
        rt.add_net(net, ts);
    }
    let routing = rt.route_all(&RouteOptions { max_reorders: 48 }).map_err(|e| anyhow!("{e}"))?;
    Ok(routing.nets.iter().flat_map(|n| n.shapes.iter().copied()).collect())
}

/// Draws the block `name` from its parts, already drawn in `lib`.
pub fn compose(t: &Template, r: &Rules, name: &str, src: &Source, lib: &Library) -> Result<Cell> {
    let mut cell = Cell::new(name);
    let mut stubs: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    let mut x = 0;
    let tap = crate::arrays::tap_name(t);
    let body = !src.parts.iter().any(|p| crate::cell_name(t, &p.cell) == tap);
    for (k, p) in src.parts.iter().enumerate() {
        let leaf_name = crate::cell_name(t, &p.cell);
        let leaf = lib.cell(&leaf_name).ok_or_else(|| anyhow!("block {name}: no part {leaf_name} (a block's parts are cells without parts)"))?;
        let b = leaf.boundary.ok_or_else(|| anyhow!("{leaf_name} has no boundary"))?;
        if leaf_name == tap {
            // The library's own tap cell, an instance: taps are never drawn inside logic.
            cell.place(format!("tap{k}"), &tap, Point::new(x, 0), olrow_geom::Orient::N);
        } else {
            copy_part(&mut cell, leaf, x, &p.nets, &mut stubs, body)?;
        }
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
    let shapes = join(t, r, &cell, &stubs).with_context(|| format!("block {name}: joining the shared nets on met2"))?;
    for (l, s) in shapes {
        cell.rect(l, s);
    }
    Ok(cell)
}
