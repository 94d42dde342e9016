//! Single stacked cuts (mcon, via) for the yield check: a connection is the set of cuts
//! joining one piece of the lower conductor to one piece of the upper; a connection made
//! by one cut where the overlap of the two pieces would hold two is a finding.
//!
//! Room for a second cut: around the cut, the largest rectangles inside each piece
//! (shrunk by that layer's side enclosure of the cut), intersected, kept clear of every
//! other connection's cut by the cut spacing; two cuts fit when that room holds them at
//! the cut spacing, with the larger end-minus-side enclosure added on the pair of sides
//! they line up along (the same test as for licons).

use crate::geo::{clip_keep, components, drawn, grow_in};
use crate::report::{Severity, Sink};
use crate::yield_::{holds_two, CutSpec};
use olrow_geom::{Cell, Layer, Rect};
use olrow_tech::Rules;
use serde_json::json;
use std::collections::BTreeMap;

/// Enclosure `<layer>_<cut>` (side) and `..._end`; a missing entry is 0.
fn enclosure(rules: &Rules, layer: Layer, key: &str) -> (i64, i64) {
    let get = |k: String| rules.enclosure.get(&k).map_or(0, |r| r.relaxed);
    (get(format!("{}_{key}", layer.name())), get(format!("{}_{key}_end", layer.name())))
}

/// Index of the component of `rs` (grouped in `comps`) that overlaps `r`.
fn comp_of(rs: &[Rect], comps: &[Vec<usize>], r: &Rect) -> Option<usize> {
    comps.iter().position(|c| c.iter().any(|i| rs[*i].intersect(r).is_some()))
}

/// The pieces' rectangles as a region.
fn region(rs: &[Rect], comp: &[usize]) -> Vec<Rect> {
    comp.iter().map(|i| rs[*i]).collect()
}

/// Where a second cut could go beside `cut`: inside both pieces (less their side
/// enclosures), clear of the other cuts.
fn rooms(lo: &[Rect], hi: &[Rect], cut: Rect, others: &[Rect], enc: ((i64, i64), (i64, i64)), space: i64) -> Vec<Rect> {
    let mut out = vec![];
    for a in grow_in(lo, cut) {
        for b in grow_in(hi, cut) {
            let Some(mut room) = a.grow(-enc.0 .0).intersect(&b.grow(-enc.1 .0)) else { continue };
            let mut ok = true;
            for o in others {
                match clip_keep(room, &o.grow(space), &cut) {
                    Some(r) => room = r,
                    None => ok = false,
                }
            }
            if ok {
                out.push(room);
            }
        }
    }
    out
}

/// Single cuts of `spec` in `cell` where two would fit, each as (cut, largest room).
pub fn single_cuts(cell: &Cell, rules: &Rules, spec: &CutSpec) -> Vec<(Rect, Rect)> {
    let cuts = drawn(cell, spec.cut);
    let (lo, hi) = (drawn(cell, spec.below), drawn(cell, spec.above));
    let (lo_c, hi_c) = (components(&lo), components(&hi));
    let mut groups: BTreeMap<(usize, usize), Vec<usize>> = BTreeMap::new();
    for (k, c) in cuts.iter().enumerate() {
        if let (Some(a), Some(b)) = (comp_of(&lo, &lo_c, c), comp_of(&hi, &hi_c, c)) {
            groups.entry((a, b)).or_default().push(k);
        }
    }
    let enc = (enclosure(rules, spec.below, spec.key), enclosure(rules, spec.above, spec.key));
    let extra = (enc.0 .1 - enc.0 .0).max(enc.1 .1 - enc.1 .0).max(0);
    let (w, sp) = (rules.width(spec.key), rules.space(spec.key));
    let mut out = vec![];
    for ((a, b), ks) in groups.iter().filter(|(_, ks)| ks.len() == 1) {
        let cut = cuts[ks[0]];
        let others: Vec<Rect> = cuts.iter().enumerate().filter(|(i, _)| *i != ks[0]).map(|(_, r)| *r).collect();
        let rs = rooms(&region(&lo, &lo_c[*a]), &region(&hi, &hi_c[*b]), cut, &others, enc, sp);
        if let Some(best) = rs.iter().filter(|r| holds_two(r, w, sp, extra)).max_by_key(|r| r.area()) {
            out.push((cut, *best));
        }
    }
    out
}

pub fn singles(s: &mut Sink, cell: &Cell, rules: &Rules, spec: &CutSpec) {
    for (cut, room) in single_cuts(cell, rules, spec) {
        s.add(
            &[cell.name.as_str()],
            &format!("yield.single_{}", spec.key),
            Severity::Warning,
            Some(spec.cut.name()),
            Some(cut),
            format!("{} to {} connection with one {} {cut} where the overlap holds two (room {room})", spec.below, spec.above, spec.cut),
            vec![("room_um", json!(room.um()))],
        );
    }
}
