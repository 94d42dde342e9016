//! `yield`: the yield rules of the relaxed-rule table.
//!
//! * Spacing: every two separate pieces of diff, poly, li1 or met1 closer than the table's
//!   relaxed value (measured Euclidean, edge to edge) — error if also under the kit's
//!   minimum, warning if only under the margin.
//! * Single contacts: every diffusion (diff, tap) or poly connection made by one licon
//!   where the shape would hold two. A connection is the set of licons joining the same
//!   li1 piece to the same diffusion island (diff between two gates) or poly piece. Room
//!   for two: a rectangle inside the shape around the licon (clipped away from gates by
//!   licon.11 on diff, away from diffusion by licon.14 on poly) that holds two licons at
//!   the licon spacing with the diffusion (licon.5a / 5c) or poly (licon.8 / 8a)
//!   enclosure, the larger enclosure on either pair of sides.

use crate::geo::{clip_keep, components, drawn, grow_in};
use crate::report::{um, Report, Severity, Sink};
use crate::Lib;
use anyhow::{bail, Result};
use olrow_geom::{Cell, Layer, Rect};
use olrow_tech::Rules;
use serde_json::json;

pub const NAME: &str = "yield";

pub const SPACED: [(&str, Layer); 4] = [("diff", Layer::diff), ("poly", Layer::poly), ("li1", Layer::li1), ("met1", Layer::met1)];

/// The rectangle between two pieces (their overlap range on an axis where they overlap).
pub fn gap(a: &Rect, b: &Rect) -> Rect {
    let iv = |a0: i64, a1: i64, b0: i64, b1: i64| {
        if a1 <= b0 {
            (a1, b0)
        } else if b1 <= a0 {
            (b1, a0)
        } else {
            (a0.max(b0), a1.min(b1))
        }
    };
    let (x0, x1) = iv(a.x0, a.x1, b.x0, b.x1);
    let (y0, y1) = iv(a.y0, a.y1, b.y0, b.y1);
    Rect::new(x0, y0, x1, y1)
}

fn spacing(s: &mut Sink, cell: &Cell, rules: &Rules) {
    for (key, layer) in SPACED {
        let rule = rules.spacing_rule(key);
        let rs = drawn(cell, layer);
        let comps = components(&rs);
        for i in 0..comps.len() {
            for j in i + 1..comps.len() {
                let mut best: Option<(f64, Rect, Rect)> = None;
                for &a in &comps[i] {
                    for &b in &comps[j] {
                        let d = rs[a].distance(&rs[b]);
                        if best.map_or(true, |x| d < x.0) {
                            best = Some((d, rs[a], rs[b]));
                        }
                    }
                }
                let Some((d, a, b)) = best else { continue };
                if d < rule.relaxed as f64 {
                    let sev = if d < rule.min as f64 { Severity::Error } else { Severity::Warning };
                    // The gap between the two pieces.
                    let gap = gap(&a, &b);
                    s.add(
                        &[cell.name.as_str()],
                        &format!("yield.space.{key}"),
                        sev,
                        Some(layer.name()),
                        Some(gap),
                        format!("{layer} spacing {:.3} um between {a} and {b} is under the relaxed {:.3} um ({} kit minimum {:.3} um)", d / 1000.0, um(rule.relaxed), rule.rule, um(rule.min)),
                        vec![("measured", json!((d / 1000.0 * 1e4).round() / 1e4)), ("kit_min", json!(um(rule.min))), ("relaxed", json!(um(rule.relaxed))), ("kit_rule", json!(rule.rule))],
                    );
                }
            }
        }
    }
}

/// Whether `room` (where the licons' outer edges may lie, i.e. the shape shrunk by the
/// side enclosure) holds two licons of size `c` at spacing `sp`, with `extra` = end - side
/// enclosure on one pair of opposite sides.
pub fn holds_two(room: &Rect, c: i64, sp: i64, extra: i64) -> bool {
    let (w, h) = (room.width(), room.height());
    let two = 2 * c + sp;
    // stacked along y, the end enclosure on the y ends or on the x sides; likewise along x
    (h >= two + 2 * extra && w >= c) || (h >= two && w >= c + 2 * extra) || (w >= two + 2 * extra && h >= c) || (w >= two && h >= c + 2 * extra)
}

pub struct Contact {
    pub layer: Layer,
    pub licon: Rect,
    pub room: Vec<Rect>,
}

/// Single-contact connections where two would fit.
pub fn single_contacts(cell: &Cell, rules: &Rules) -> Vec<Contact> {
    let licons = drawn(cell, Layer::licon1);
    let li = drawn(cell, Layer::li1);
    let li_comp = components(&li);
    let comp_of = |r: &Rect| li_comp.iter().position(|c| c.iter().any(|i| li[*i].intersect(r).is_some()));
    let poly = drawn(cell, Layer::poly);
    let poly_comp = components(&poly);
    let diff = drawn(cell, Layer::diff);
    let tap = drawn(cell, Layer::tap);
    let c = rules.width("licon");
    let sp = rules.space("licon");
    let mut out = vec![];
    // (bottom kind, licon index, li comp, bottom key)
    let mut entries: Vec<(Layer, usize, Option<usize>, usize)> = vec![];
    for (k, l) in licons.iter().enumerate() {
        let lc = comp_of(l);
        if let Some(pc) = poly_comp.iter().position(|pc| pc.iter().any(|i| poly[*i].contains(l))) {
            entries.push((Layer::poly, k, lc, pc));
        } else if let Some(d) = diff.iter().position(|d| d.contains(l)) {
            entries.push((Layer::diff, k, lc, d));
        } else if let Some(t) = tap.iter().position(|t| t.contains(l)) {
            entries.push((Layer::tap, k, lc, t));
        }
    }
    for &(kind, k, lc, key) in &entries {
        let l = licons[k];
        // Other licons of the same connection.
        let partners = entries.iter().filter(|e| e.1 != k && e.0 == kind && e.2 == lc && lc.is_some()).filter(|e| {
            let o = licons[e.1];
            match kind {
                Layer::poly => e.3 == key,
                // same diffusion, not separated by a gate
                _ => {
                    let same = match kind {
                        Layer::diff => diff.iter().any(|d| d.contains(&l) && d.contains(&o)) || e.3 == key,
                        _ => e.3 == key,
                    };
                    let hull = l.union(&o);
                    same && !poly.iter().any(|p| p.intersect(&hull).is_some() && diff.iter().any(|d| d.intersect(p).is_some()))
                }
            }
        });
        if partners.count() > 0 {
            continue;
        }
        // Room for two.
        let (region, side, end, keep_off, keep_off_d): (Vec<Rect>, i64, i64, &Vec<Rect>, i64) = match kind {
            Layer::poly => (poly_comp[key].iter().map(|i| poly[*i]).collect(), rules.enc("poly_licon"), rules.enc("poly_licon_end"), &diff, rules.space("poly_licon_diff")),
            Layer::diff => (diff.clone(), rules.enc("diff_licon"), rules.enc("diff_licon_end"), &poly, rules.space("licon_gate")),
            _ => (tap.clone(), rules.enc("diff_licon"), rules.enc("diff_licon_end"), &poly, rules.space("licon_gate")),
        };
        let mut rooms = vec![];
        for g in grow_in(&region, l) {
            let mut room = Some(g.grow(-side));
            for ex in keep_off {
                let Some(r) = room else { break };
                let e = ex.grow(keep_off_d);
                if kind != Layer::poly && !diff.iter().chain(tap.iter()).any(|d| d.intersect(ex).is_some()) {
                    continue; // poly away from any diffusion is no gate
                }
                room = clip_keep(r, &e, &l);
            }
            if let Some(r) = room {
                rooms.push(r);
            }
        }
        if rooms.iter().any(|r| holds_two(r, c, sp, end - side)) {
            out.push(Contact { layer: kind, licon: l, room: rooms });
        }
    }
    out
}

fn singles(s: &mut Sink, cell: &Cell, rules: &Rules) {
    for ct in single_contacts(cell, rules) {
        let what = if ct.layer == Layer::poly { "poly" } else { "diffusion" };
        let room = ct.room.iter().max_by_key(|r| r.area()).copied().unwrap_or(ct.licon);
        s.add(
            &[cell.name.as_str()],
            "yield.single_contact",
            Severity::Warning,
            Some(ct.layer.name()),
            Some(ct.licon),
            format!("{what} connection with one licon {} where the {} holds two (room {room})", ct.licon, ct.layer),
            vec![("room_um", json!(room.um()))],
        );
    }
}

/// A cut between two conductors and its rule-table entries: width / spacing `<key>`,
/// enclosures `<below>_<key>[_end]` and `<above>_<key>[_end]` (absent: 0, as li1 around
/// mcon in the kit).
pub struct CutSpec {
    pub key: &'static str,
    pub cut: Layer,
    pub below: Layer,
    pub above: Layer,
}

/// The stacked cuts the check knows; `licon` (to diffusion, tap or poly) has its own rules.
pub const STACKED: [CutSpec; 2] = [
    CutSpec { key: "mcon", cut: Layer::mcon, below: Layer::li1, above: Layer::met1 },
    CutSpec { key: "via", cut: Layer::via, below: Layer::met1, above: Layer::met2 },
];

/// The cut layers the template lists, checked against what the kit knows and the rule
/// table holds.
pub fn listed_cuts(lib: &Lib) -> Result<Vec<&'static str>> {
    let mut out = vec![];
    for c in lib.desc.cuts() {
        let known = std::iter::once("licon").chain(STACKED.iter().map(|s| s.key)).find(|k| *k == c);
        let Some(k) = known else { bail!("{}: qa.cuts lists `{c}`; the yield check knows licon, mcon and via", lib.desc_path.display()) };
        if !lib.rules.width.contains_key(k) || !lib.rules.spacing.contains_key(k) {
            bail!("{}: qa.cuts lists `{k}` but the rule table {} has no width / spacing `{k}`", lib.desc_path.display(), lib.desc.rules_path(&olrow_tech::root()).display());
        }
        out.push(k);
    }
    Ok(out)
}

pub fn run(lib: &Lib, cells: &[String]) -> Result<Report> {
    let t0 = std::time::Instant::now();
    let mut s = Sink::new(NAME, &lib.name);
    let cuts = listed_cuts(lib)?;
    for name in cells {
        let cell = lib.cell(name);
        spacing(&mut s, cell, &lib.rules);
        if cuts.contains(&"licon") {
            singles(&mut s, cell, &lib.rules);
        }
        for spec in STACKED.iter().filter(|c| cuts.contains(&c.key)) {
            crate::cuts::singles(&mut s, cell, &lib.rules, spec);
        }
    }
    let mut notes = vec![format!("single cuts checked on: {} (the template's list)", cuts.join(", "))];
    for (key, _) in SPACED {
        let r = lib.rules.spacing_rule(key);
        notes.push(format!("{key}: {} kit minimum {:.3} um, relaxed {:.3} um", r.rule, um(r.min), um(r.relaxed)));
    }
    notes.push("spacing between separate pieces of one layer in each cell (notches inside one piece are left to DRC)".into());
    Ok(Report::new(NAME, lib, cells.to_vec(), s.findings, notes, serde_json::Value::Null, t0))
}
