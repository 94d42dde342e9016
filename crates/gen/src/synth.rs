//! Symbolic source -> layout: diffusion chains on a 230 nm contact/gate column grid,
//! poly gates with their contacts on two staggered levels per row, contacts to the
//! template's bands, pin stubs on the access grid, and every connection routed on
//! li1/met1 by the maze router.

use crate::draw::{Drawer, Frame, Row};
use crate::symbolic::{Device, Source};
use anyhow::{anyhow, bail, Result};
use olrow_geom::{Layer, Rect};
use olrow_route::{Grid, RouteOptions, Router, Terminal};
use olrow_tech::{Rules, Template};
use std::collections::BTreeMap;

/// Column pitch: a contact column and the gate beside it.
const COL: i64 = 230;
/// Steps from the last column of a chain to the first of the next (diffusion break:
/// 690 - 2 x 125 = 440 >= the relaxed diff spacing).
const BREAK: i64 = 3;
/// First column of a row.
const X0: i64 = 460;
/// Router node pitch in x and y: every column and track lies on it.
const STEP_X: i64 = 115;
const STEP_Y: i64 = 85;

pub const RAILS: [&str; 3] = ["VGND", "VPC", "VPWR"];

#[derive(Clone, Debug)]
enum Col {
    Net(String),
    Gate { net: String, l: i64 },
}

#[derive(Clone, Debug)]
struct Chain {
    row: Row,
    w: i64,
    /// (x, column) left to right.
    cols: Vec<(i64, Col)>,
    lvt: bool,
}

/// The source/drain sequence of a device laid left to right, starting with net `left`.
fn finger_nets(d: &Device, left: &str) -> Option<Vec<String>> {
    let right = if left == d.s { &d.d } else if left == d.d { &d.s } else { return None };
    Some((0..=d.nf).map(|k| if k % 2 == 0 { left.to_string() } else { right.clone() }).collect())
}

/// Orients the devices of a chain so that neighbours share a net (depth-first over the
/// two orientations of each device).
fn orient(src: &Source, chain: &[String], left: Option<&str>) -> Option<Vec<Vec<String>>> {
    let Some((first, rest)) = chain.split_first() else { return Some(vec![]) };
    let d = &src.devices[first];
    let starts: Vec<&str> = match left {
        Some(l) => vec![l],
        None => vec![d.s.as_str(), d.d.as_str()],
    };
    for s in starts {
        if let Some(nets) = finger_nets(d, s) {
            if let Some(mut tail) = orient(src, rest, nets.last().map(String::as_str)) {
                tail.insert(0, nets);
                return Some(tail);
            }
        }
    }
    None
}

/// Is `d` a low-threshold device (lvtn drawn over its strip)?
fn is_lvt(t: &Template, d: &Device) -> bool {
    d.kind == "nfet_lvt" || d.kind == "pullup" && t.devices.pfal_pullup == "pfet_lvt"
}

fn gate_length(t: &Template, d: &Device) -> i64 {
    d.l.unwrap_or(if d.kind == "pullup" && t.devices.pfal_pullup == "pfet_lvt" { t.devices.l_lvt } else { t.devices.l_min })
}

/// Distance from a contact column to the centre of a gate of length `l` beside it, on
/// the router's x pitch.
fn gate_step(r: &Rules, l: i64) -> i64 {
    let need = r.width("licon") / 2 + r.space("licon_gate") + l / 2;
    ((need + STEP_X - 1) / STEP_X * STEP_X).max(COL)
}

/// The leftmost column of `below` carrying one of the signal (non-rail) nets of `nets`.
fn first_column_of(below: &[Chain], nets: &[Vec<String>]) -> Option<i64> {
    let signal = |n: &String| !RAILS.contains(&n.as_str());
    below
        .iter()
        .flat_map(|c| c.cols.iter())
        .filter(|(_, col)| matches!(col, Col::Net(n) if signal(n) && nets.iter().flatten().any(|m| m == n)))
        .map(|(x, _)| *x)
        .min()
}

fn place_row(t: &Template, r: &Rules, src: &Source, row: Row, chains: &[Vec<String>], spread: i64, align: &[Chain]) -> Result<Vec<Chain>> {
    let mut out = vec![];
    let mut x = X0;
    for (k, chain) in chains.iter().enumerate() {
        let fingers = orient(src, chain, None)
            .ok_or_else(|| anyhow!("row {row:?} chain {k} {chain:?}: neighbouring devices share no source/drain net"))?;
        if let Some(at) = first_column_of(align, &fingers) {
            x = x.max(at);
        }
        let ws: Vec<i64> = chain.iter().map(|n| src.devices[n].w).collect();
        if ws.iter().any(|w| *w != ws[0]) {
            bail!("row {row:?} chain {k} {chain:?}: devices of one chain must have one width, got {ws:?}");
        }
        let mut cols = vec![];
        for (dev, nets) in chain.iter().zip(&fingers) {
            let d = &src.devices[dev];
            let l = gate_length(t, d);
            for (i, n) in nets.iter().enumerate() {
                if i > 0 {
                    x += gate_step(r, l) - COL;
                    cols.push((x, Col::Gate { net: d.g.clone(), l }));
                    x += gate_step(r, l);
                }
                if i > 0 || cols.is_empty() {
                    cols.push((x, Col::Net(n.clone())));
                    x += COL;
                }
            }
        }
        x += (BREAK - 1 + 2 * spread) * COL;
        // lvtn covers a whole strip: its devices share one threshold.
        let lvts: Vec<bool> = chain.iter().map(|n| is_lvt(t, &src.devices[n])).collect();
        if lvts.iter().any(|v| *v != lvts[0]) {
            bail!("row {row:?} chain {k} {chain:?}: low- and standard-threshold devices in one strip");
        }
        let lvt = lvts[0];
        out.push(Chain { row, w: ws[0], cols, lvt });
    }
    Ok(out)
}

/// Nets that need a contact: rails, pins, gate nets, and nets on more than one column.
fn external_nets(src: &Source, chains: &[Chain]) -> BTreeMap<String, usize> {
    let mut uses: BTreeMap<String, usize> = BTreeMap::new();
    for c in chains {
        for (_, col) in &c.cols {
            match col {
                Col::Net(n) => *uses.entry(n.clone()).or_default() += 1,
                Col::Gate { net, .. } => *uses.entry(net.clone()).or_default() += 2,
            }
        }
    }
    for n in src.pins.iter().map(String::as_str).chain(RAILS) {
        *uses.entry(n.to_string()).or_default() += 2;
    }
    uses
}

/// A gate line: one poly at x for one net, in the n row, the p row or both.
#[derive(Debug)]
struct GateLine {
    x: i64,
    net: String,
    l: i64,
    n: Option<i64>,
    p: Option<i64>,
}

fn gate_lines(chains: &[Chain]) -> Vec<GateLine> {
    let mut lines: Vec<GateLine> = vec![];
    for c in chains {
        for (x, col) in &c.cols {
            let Col::Gate { net, l } = col else { continue };
            let slot = lines.iter_mut().find(|g| g.x == *x && g.net == *net && g.l == *l);
            let g = match slot {
                Some(g) => g,
                None => {
                    lines.push(GateLine { x: *x, net: net.clone(), l: *l, n: None, p: None });
                    lines.last_mut().unwrap()
                }
            };
            match c.row {
                Row::N => g.n = Some(c.w),
                Row::P => g.p = Some(c.w),
            }
        }
    }
    lines.sort_by_key(|g| g.x);
    lines
}


pub struct Synth {
    pub cell: olrow_geom::Cell,
    pub single: Vec<crate::draw::SingleContact>,
    pub routing: olrow_route::Routing,
}

/// Draws and routes the cell `name` from its symbolic source.
/// Most extra room tried: each step widens every diffusion break by two columns and the
/// cell by one more site.
const MAX_SPREAD: i64 = 6;

/// Draws and routes the cell `name` from its symbolic source: as dense as it routes with
/// every pin reachable, widening the cell step by step when it does not.
/// Strip orders come before widening only after the source's own order has had every
/// width: a cell that routes as written keeps its layout.
pub fn synthesize(t: &Template, r: &Rules, name: &str, src: &Source) -> Result<Synth> {
    let mut first = None;
    for order in strip_orders(&src.for_pullup(&t.devices.pfal_pullup)) {
        for spread in 0..=MAX_SPREAD {
            match synthesize_spread(t, r, name, &order, spread) {
                Ok(s) => return Ok(s),
                Err(e) => {
                    first.get_or_insert(e);
                }
            }
        }
    }
    Err(first.expect("one try at least"))
}

/// The source as written, then with its strips of two or more devices mirrored, fewest
/// mirrored first. A strip's order decides which net lies next to which pad; the device
/// variant changes gate lengths and so the columns, so an order that routes under one
/// pull-up may not under the other (pxor3_1's latch strip under pfet_01v8).
pub fn strip_orders(src: &Source) -> Vec<Source> {
    let slots: Vec<(bool, usize)> = [(false, &src.rows.n), (true, &src.rows.p)]
        .into_iter()
        .flat_map(|(p, rows)| rows.iter().enumerate().filter(|(_, c)| c.len() > 1).map(move |(k, _)| (p, k)))
        .collect();
    let mut masks: Vec<u32> = (0..1u32 << slots.len()).collect();
    masks.sort_by_key(|m| m.count_ones());
    masks
        .into_iter()
        .map(|m| {
            let mut s = src.clone();
            for (_, &(p, k)) in slots.iter().enumerate().filter(|(i, _)| m >> i & 1 == 1) {
                let rows = if p { &mut s.rows.p } else { &mut s.rows.n };
                rows[k].reverse();
            }
            s
        })
        .collect()
}

fn synthesize_spread(t: &Template, r: &Rules, name: &str, src: &Source, spread: i64) -> Result<Synth> {
    let mut chains = place_row(t, r, src, Row::N, &src.rows.n, spread, &[])?;
    let align = if src.rows.align_p { chains.clone() } else { vec![] };
    chains.extend(place_row(t, r, src, Row::P, &src.rows.p, spread, &align)?);
    let right = chains.iter().flat_map(|c| c.cols.iter().map(|(x, _)| *x)).max().unwrap_or(X0);
    let edge = r.width("licon") / 2 + r.enc("diff_licon") + r.space("diff") / 2;
    let sites = ((right + edge) + t.site.width - 1) / t.site.width + spread;
    let mut d = Drawer::new(t, r, name, sites, Frame::Logic);
    let ext = external_nets(src, &chains);
    let mut terms: BTreeMap<String, Vec<Rect>> = BTreeMap::new();

    for c in &chains {
        let (x0, x1) = (c.cols[0].0, c.cols.last().unwrap().0);
        d.diff(c.row, c.w, x0, x1);
        let (y0, y1) = d.span(c.row, c.w);
        if c.lvt {
            // Near a cell edge it runs to the edge, so that lvt neighbours (in any
            // orientation) merge with it and others never come closer than lvtn.2.
            let lv = Rect::new(x0 - 125, y0, x1 + 125, y1).grow(r.enc("lvtn_gate"));
            let near = r.space("lvtn") / 2;
            let (a, b) = (if lv.x0 < near { 0 } else { lv.x0 }, if d.width - lv.x1 < near { d.width } else { lv.x1 });
            d.cell.rect(Layer::lvtn, Rect::new(a, lv.y0, b, lv.y1));
        }
        for (x, col) in &c.cols {
            if let Col::Net(n) = col {
                if ext.get(n).copied().unwrap_or(0) > 1 {
                    let pad = d.contact_stack(*x, y0, y1);
                    terms.entry(n.clone()).or_default().push(pad);
                }
            }
        }
    }

    let (nl, pl) = (t.bands.contact_levels_low, t.bands.contact_levels_high);
    // Diffusion edges facing the contact band near x: contacts keep the poly-licon to
    // diffusion spacing from the tallest device there.
    let reach = |x: i64, row: Row| -> Option<i64> {
        chains
            .iter()
            .filter(|c| c.row == row && x > c.cols[0].0 - 2 * COL && x < c.cols.last().unwrap().0 + 2 * COL)
            .map(|c| match row {
                Row::N => t.bands.ndiff[0] + c.w,
                Row::P => t.bands.pdiff[1] - c.w,
            })
            .reduce(|a, b| if row == Row::N { a.max(b) } else { a.min(b) })
    };
    let clear_n = r.space("poly_licon_diff") + r.width("licon") / 2;
    let clear_p = r.space("poly_licon_pdiff") + r.width("licon") / 2;
    let pitch = (nl[1] - nl[0]).abs();
    let (mut k_low, mut k_high) = (0, 0);
    let (mut lows, mut highs) = (vec![], vec![]);
    let cap = r.ext("poly_endcap");
    // Each gate line's contact level; low ones have their diffusion below, high ones above.
    let lines: Vec<(GateLine, bool, i64)> = gate_lines(&chains)
        .into_iter()
        .map(|g| {
            let low = g.p.is_some() && g.n.is_some() || g.n.is_some() && reach(g.x, Row::P).is_some();
            let level = if low {
                k_low += 1;
                let a = reach(g.x, Row::N).map_or(nl[0], |top| nl[0].max(top + clear_n));
                if k_low % 2 == 1 { a } else { a + pitch }
            } else {
                k_high += 1;
                let a = reach(g.x, Row::P).map_or(pl[0], |bottom| pl[0].min(bottom - clear_p));
                if k_high % 2 == 1 { a } else { a - pitch }
            };
            (g, low, level)
        })
        .collect();
    // A stacked second licon goes away from the contact's diffusion. Where two nets' gate
    // lines share a column and those contacts would meet (an n and a p gate, both at their
    // second level), each goes towards its own diffusion instead, where that keeps the
    // poly-licon to diffusion clearance.
    let away_of = |low: bool| if low { 1 } else { -1 };
    let pad = |g: &GateLine, level: i64, a: i64| contact_geometry(r, g.x, level, g.l, a).1;
    let crowded = |g: &GateLine, low: bool, level: i64| {
        lines.iter().any(|(h, hl, hv)| h.x == g.x && h.net != g.net && pad(h, *hv, away_of(*hl)).distance(&pad(g, level, away_of(low))) < r.space("poly") as f64)
    };
    let room = |g: &GateLine, low: bool, level: i64, a: i64| {
        let (ys, _) = contact_geometry(r, g.x, level, g.l, a);
        if low {
            reach(g.x, Row::N).is_none_or(|top| ys.iter().all(|y| *y >= top + clear_n))
        } else {
            reach(g.x, Row::P).is_none_or(|bottom| ys.iter().all(|y| *y <= bottom - clear_p))
        }
    };
    for (g, low, level) in &lines {
        let (low, level) = (*low, *level);
        let lo = g.n.map(|w| d.span(Row::N, w).0 - cap).unwrap_or(level);
        let hi = g.p.map(|w| d.span(Row::P, w).1 + cap).unwrap_or(level);
        d.cell.rect(Layer::poly, Rect::new(g.x - g.l / 2, lo.min(level), g.x - g.l / 2 + g.l, hi.max(level)));
        let mut away = away_of(low);
        if crowded(g, low, level) && room(g, low, level, -away) {
            away = -away;
        }
        let (pad, ys) = gate_contact(&mut d, g.x, level, g.l, away);
        if ys.len() == 1 {
            // A gate line narrower than a licon with its enclosure: single by necessity.
            d.single.push(crate::draw::SingleContact { cell: name.to_string(), layer: "licon1 (poly gate)".into(), at: Rect::centered(g.x, level, r.width("licon"), r.width("licon")) });
        }
        if low { lows.extend(ys) } else { highs.extend(ys) }
        terms.entry(g.net.clone()).or_default().push(pad);
    }
    // One npc band over each set of contact levels, across the cell, so pads never meet
    // an npc edge of their neighbour.
    let npc = r.enc("npc_licon") + r.width("licon") / 2;
    for lv in [lows, highs] {
        if let (Some(a), Some(b)) = (lv.iter().min(), lv.iter().max()) {
            d.cell.rect(Layer::npc, Rect::new(0, a - npc, d.width, b + npc));
        }
    }

    // Pins: route the nets alone and seek stubs that overlap each pin's own li1 with their
    // met1 access clear of the routing; failing that, place stubs first and route them in
    // as terminals with their access kept free.
    let alone = route(&d, &terms, &[]);
    let overlapping = alone.as_ref().map_err(|e| anyhow!("{e:#}")).and_then(|rt| {
        let mut shapes = terms.clone();
        for n in &rt.nets {
            shapes.entry(n.name.clone()).or_default().extend(n.shapes.iter().filter(|s| s.0 == Layer::li1).map(|s| s.1));
        }
        pin_stubs(&d, src, &shapes, Some(rt))
    });
    let (routing, stubs) = match (alone, overlapping) {
        (Ok(rt), Ok(stubs)) => (rt, stubs),
        (_, Err(e_alone)) => {
            let stubs = pin_stubs(&d, src, &terms, None)?;
            let rt = route(&d, &terms, &stubs).map_err(|e| anyhow!("routing cell {name}: {e:#} (routed without stubs first: {e_alone:#})"))?;
            (rt, stubs)
        }
        (Err(_), Ok(_)) => unreachable!("stubs are sought only on a routing"),
    };
    routing.add_to(&mut d.cell);
    for (pin, stub) in &stubs {
        d.li_pin(*stub, pin);
    }
    Ok(Synth { cell: d.cell, single: d.single, routing })
}

/// A poly contact on the gate line at (x, y): poly pad, licon, li1 pad. Returns the li1 pad.
/// A poly contact on the gate line at (x, y): poly pad, licon(s), li1 pad. A gate wide
/// enough for a licon with its poly enclosure gets a second licon stacked along it, on
/// the side `away` (+1 up, -1 down) from its diffusion. Returns the li1 pad and the y of
/// every licon.
fn gate_contact(d: &mut Drawer, x: i64, y: i64, l: i64, away: i64) -> (Rect, Vec<i64>) {
    let (ys, poly) = contact_geometry(d.r, x, y, l, away);
    let c = d.r.width("licon");
    let licons: Vec<Rect> = ys.iter().map(|&cy| Rect::centered(x, cy, c, c)).collect();
    for lc in &licons {
        d.cell.rect(Layer::licon1, *lc);
    }
    d.cell.rect(Layer::poly, poly);
    let span = licons.iter().skip(1).fold(licons[0], |a, b| a.union(b));
    let li = span.grow_xy(0, d.r.enc("li1_licon_end"));
    d.li(li);
    (li, ys)
}

/// The licon centres of a gate contact at (x, y) on a gate of length `l` (a second licon
/// stacked towards `away` where the gate holds one with its enclosure) and its poly pad.
fn contact_geometry(r: &Rules, x: i64, y: i64, l: i64, away: i64) -> (Vec<i64>, Rect) {
    let c = r.width("licon");
    let two = l >= c + 2 * r.enc("poly_licon");
    let ys: Vec<i64> = if two { vec![y, y + away * (c + r.space("licon"))] } else { vec![y] };
    let (lo, hi) = (*ys.iter().min().unwrap(), *ys.iter().max().unwrap());
    let pad = Rect::new(x - c / 2, lo - c / 2, x + c / 2, hi + c / 2).grow_xy(r.enc("poly_licon"), r.enc("poly_licon_end"));
    (ys, pad.union(&Rect::new(x - l / 2, pad.y0, x - l / 2 + l, pad.y1)))
}

/// Every li1 shape of the cell that belongs to another net than `net` (the pads and
/// rails drawn so far), for placing pin stubs.
fn foreign_li1<'a>(d: &'a Drawer, terms: &'a BTreeMap<String, Vec<Rect>>, net: &'a str) -> impl Iterator<Item = Rect> + 'a {
    let hl = d.t.rails.li1_width / 2;
    let straps = [Rect::new(0, -hl, d.width, hl), Rect::new(0, d.t.site.height - hl, d.width, d.t.site.height + hl)];
    terms.iter().filter(move |(n, _)| n.as_str() != net).flat_map(|(_, v)| v.iter().copied()).chain(straps)
}

/// Pin stubs: an li1 bar on an li1 x track covering two met1 y tracks a via pitch apart
/// (or on a met1 y track covering two li1 x tracks) clear of the rails,
/// keeping the li1 spacing from every other net's shape and from other stubs, and either
/// (given a routing) overlapping the pin's own li1 with its met1 access clear of the
/// routed met1 and mcons, or (before routing) as near to the pin's pads as possible.
fn pin_stubs(d: &Drawer, src: &Source, terms: &BTreeMap<String, Vec<Rect>>, routed: Option<&olrow_route::Routing>) -> Result<Vec<(String, Rect)>> {
    let overlap = routed.is_some();
    let (t, r) = (d.t, d.r);
    let h = r.width("mcon") / 2;
    let keep = t.rails.width / 2 + r.space("met1") + h + r.enc("met1_mcon_end");
    let ys: Vec<i64> = Template::tracks_in(t.tracks.met1_y, 0, t.site.height)
        .into_iter()
        .filter(|y| [t.rails.VGND, t.rails.VPC, t.rails.VPWR].iter().all(|r| (y - r).abs() >= keep))
        .collect();
    let xs = Template::tracks_in(t.tracks.li1_x, r.space("li1") / 2 + h, d.width - r.space("li1") / 2 - h);
    let mut out: Vec<(String, Rect)> = vec![];
    for pin in &src.pins {
        let own = terms.get(pin).ok_or_else(|| anyhow!("pin {pin} connects to nothing in the layout"))?;
        let mut best: Option<(f64, Rect)> = None;
        // Vertical bars (one x track) and horizontal ones (one y track) whose end
        // crossings are far enough apart for two vias to be placed at once (cut width +
        // cut spacing): two access points the QA kit counts as distinct.
        let apart = |pitch: i64| pitch * ((r.width("mcon") + r.space("mcon") + pitch - 1) / pitch);
        let pitch_y = apart(t.tracks.met1_y[0]);
        let pitch_x = apart(t.tracks.li1_x[0]);
        let mut candidates = vec![];
        for &x in &xs {
            for &y in &ys {
                if ys.contains(&(y + pitch_y)) {
                    candidates.push(Rect::new(x - h, y - h, x + h, y + pitch_y + h));
                }
                if xs.contains(&(x + pitch_x)) {
                    candidates.push(Rect::new(x - h, y - h, x + pitch_x + h, y + h));
                }
            }
        }
        for stub in candidates {
            let space = r.space("li1") as f64;
            // Own shapes may overlap the stub but not come near it (a notch).
            let clear = foreign_li1(d, terms, pin).chain(out.iter().map(|(_, s)| *s)).all(|o| o.distance(&stub) >= space)
                && own.iter().all(|o| o.intersect(&stub).is_some() || o.distance(&stub) >= space);
            if !clear || overlap && !own.iter().any(|o| o.intersect(&stub).is_some()) {
                continue;
            }
            if let Some(rt) = routed {
                if !access_clear(d, rt, pin, &stub) {
                    continue;
                }
            }
            let dist = own.iter().map(|p| p.distance(&stub)).fold(f64::MAX, f64::min);
            if best.is_none_or(|(b, _)| dist < b) {
                best = Some((dist, stub));
            }
        }
        let (_, stub) = best.ok_or_else(|| anyhow!("pin {pin}: no room for a pin stub on the access grid"))?;
        out.push((pin.clone(), stub));
    }
    Ok(out)
}

/// What the pin-access check needs free at each track crossing of a stub: the mcon and
/// its met1 pad in either orientation.
pub(crate) fn access_keepouts(t: &Template, r: &Rules, stub: &Rect) -> Vec<(Layer, Rect)> {
    let (c, e) = (r.width("mcon"), r.enc("met1_mcon_end"));
    let mut out = vec![];
    for x in Template::tracks_in(t.tracks.li1_x, stub.x0 + c / 2, stub.x1 - c / 2) {
        for y in Template::tracks_in(t.tracks.met1_y, stub.y0 + c / 2, stub.y1 - c / 2) {
            out.push((Layer::mcon, Rect::centered(x, y, c, c)));
            out.push((Layer::met1, Rect::centered(x, y, c + 2 * e, c + 2 * e)));
        }
    }
    out
}

/// Are the stub's access keep-outs clear of the routing: met1 of other nets at the met1
/// spacing, every routed mcon at the mcon spacing?
fn access_clear(d: &Drawer, rt: &olrow_route::Routing, pin: &str, stub: &Rect) -> bool {
    let (t, r) = (d.t, d.r);
    let keeps = access_keepouts(t, r, stub);
    let hw = t.rails.width / 2;
    let rails = [t.rails.VGND, t.rails.VPC, t.rails.VPWR].map(|y| Rect::new(0, y - hw, d.width, y + hw));
    keeps.iter().all(|(l, k)| match l {
        Layer::met1 => {
            rails.iter().all(|m| m.distance(k) >= r.space("met1") as f64)
                && rt.nets.iter().filter(|n| n.name != pin).flat_map(|n| n.shapes.iter()).filter(|s| s.0 == Layer::met1).all(|s| s.1.distance(k) >= r.space("met1") as f64)
        }
        _ => rt.nets.iter().flat_map(|n| n.shapes.iter()).filter(|s| s.0 == Layer::mcon).all(|s| s.1 == *k || s.1.distance(k) >= r.space("mcon") as f64),
    })
}

/// Routes every net; when an order fails, tries other net orders (a fixed sequence of
/// shuffles, so the result is reproducible) before giving up with the first error.
fn route(d: &Drawer, terms: &BTreeMap<String, Vec<Rect>>, stubs: &[(String, Rect)]) -> Result<olrow_route::Routing> {
    let mut first_err = None;
    for attempt in 0..ATTEMPTS {
        let t0 = std::time::Instant::now();
        let r = route_once(d, terms, stubs, attempt);
        if std::env::var_os("OLROW_ROUTE_DEBUG").is_some() {
            eprintln!("{}: attempt {attempt} {:.2} s: {}", d.cell.name, t0.elapsed().as_secs_f64(), r.as_ref().map(|_| "ok".to_string()).unwrap_or_else(|e| format!("{e:#}")));
        }
        match r {
            Ok(r) => return Ok(r),
            Err(e) => {
                first_err.get_or_insert(e);
            }
        }
    }
    Err(first_err.expect("at least one attempt"))
}

/// Net orders tried by [`route`].
pub(crate) const ATTEMPTS: u64 = 24;

fn route_once(d: &Drawer, terms: &BTreeMap<String, Vec<Rect>>, stubs: &[(String, Rect)], attempt: u64) -> Result<olrow_route::Routing> {
    let (t, r) = (d.t, d.r);
    let (w, h) = (d.width, t.site.height);
    let xs: Vec<i64> = (1..).map(|k| k * STEP_X).take_while(|x| *x <= w - 2 * STEP_X + 30).filter(|x| *x >= 2 * STEP_X).collect();
    let ys: Vec<i64> = (0..).map(|k| k * STEP_Y).take_while(|y| *y <= h).collect();
    let mut router = Router::new(Grid::in_cell(r, xs, ys)).map_err(|e| anyhow!("{e}"))?;
    router.set_bounds(Rect::new(r.space("li1") / 2, -t.rails.li1_width / 2, w - r.space("li1") / 2, h + t.rails.li1_width / 2));
    let hw = t.rails.width / 2;
    let hl = t.rails.li1_width / 2;
    let rail = |y: i64| Rect::new(0, y - hw, w, y + hw);
    let strap = |y: i64| Rect::new(0, y - hl, w, y + hl);
    let mut nets: BTreeMap<String, Vec<Terminal>> = BTreeMap::new();
    for (n, pads) in terms {
        for (k, p) in pads.iter().enumerate() {
            nets.entry(n.clone()).or_default().push(Terminal::new(format!("{n}#{k}"), vec![(Layer::li1, *p)]));
        }
    }
    for (pin, stub) in stubs {
        nets.entry(pin.clone()).or_default().push(Terminal::new(format!("{pin}.stub"), vec![(Layer::li1, *stub)]));
        for (l, keep) in access_keepouts(t, r, stub) {
            router.add_obstacle(l, keep, None);
        }
    }
    // Rails: the met1 rails and li1 straps are terminals of their nets when a device
    // connects to them, obstacles of their nets otherwise.
    for (n, y, with_strap) in [("VGND", t.rails.VGND, true), ("VPC", t.rails.VPC, false), ("VPWR", t.rails.VPWR, true)] {
        let mut shapes = vec![(Layer::met1, rail(y))];
        if with_strap {
            shapes.push((Layer::li1, strap(y)));
        }
        match nets.get_mut(n) {
            Some(v) => v.push(Terminal::new(format!("{n}.rail"), shapes)),
            None => shapes.into_iter().for_each(|(l, s)| router.add_obstacle(l, s, Some(n))),
        }
    }
    let mut order: Vec<(String, Vec<Terminal>)> = nets.into_iter().collect();
    shuffle(&mut order, attempt);
    for (n, ts) in order {
        router.add_net(&n, ts);
    }
    router.route_all(&RouteOptions { max_reorders: 12 }).map_err(|e| anyhow!("{e}"))
}

/// A deterministic shuffle (attempt 0 keeps the order).
pub(crate) fn shuffle<T>(v: &mut [T], seed: u64) {
    let mut x = seed.wrapping_mul(0x9E37_79B9_7F4A_7C15) | 1;
    for i in (1..v.len()).rev() {
        if seed == 0 {
            break;
        }
        x ^= x << 13;
        x ^= x >> 7;
        x ^= x << 17;
        v.swap(i, (x % (i as u64 + 1)) as usize);
    }
}

#[cfg(test)]
mod unit {
    use super::*;

    #[test]
    fn strip_orders_start_as_written_and_mirror_multi_device_strips() {
        let root = olrow_tech::root();
        // The lvt variant's source: without the pfet variant's diode strip.
        let src = Source::load(&root.join("cells/pxor3_1/olrow_pfal__pxor3_1.toml")).unwrap().for_pullup("pfet_lvt");
        let orders = strip_orders(&src);
        // Strips of two or more devices: NH/NL, the tree, PH/PL.
        assert_eq!(orders.len(), 8);
        assert_eq!(orders[0].rows.n, src.rows.n);
        assert_eq!(orders[0].rows.p, src.rows.p);
        // The first single mirror is the latch strip.
        assert_eq!(orders[1].rows.n[0], ["NL", "NH"]);
        assert_eq!(orders[1].rows.n[1], src.rows.n[1]);
        let last = orders.last().unwrap();
        assert_eq!(last.rows.p[0], ["PL", "PH"]);
        assert!(last.rows.n[1].iter().eq(src.rows.n[1].iter().rev()));
        // A one-device strip is never mirrored (orient already tries both ways).
        let inv = Source::load(&root.join("cells/inv_1/olrow_pfal__inv_1.toml")).unwrap();
        assert_eq!(strip_orders(&inv).len(), 1);
    }
}
