//! A reader for the parts of a DEF that the block checks need: units, die area, rows,
//! components (placement), special-net connections and straight special wires, and the routed
//! length of the signal nets. Written for OpenROAD's `write_def` output.

use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;

#[derive(Clone, Debug, PartialEq)]
pub struct Component {
    pub name: String,
    pub cell: String,
    /// Lower-left corner of the placed cell, DEF units.
    pub x: i64,
    pub y: i64,
    pub orient: String,
}

/// A rectangle on a layer, DEF units.
#[derive(Clone, Debug, PartialEq)]
pub struct Wire {
    pub layer: String,
    pub rect: [i64; 4],
}

#[derive(Clone, Debug, Default)]
pub struct Def {
    pub dbu: i64,
    pub die: [i64; 4],
    pub components: Vec<Component>,
    /// special net -> (instance, pin) connections
    pub special_conns: BTreeMap<String, Vec<(String, String)>>,
    /// special net -> straight wires (stripes, follow-pins)
    pub special_wires: BTreeMap<String, Vec<Wire>>,
    /// Sum over signal nets of routed segment lengths, DEF units.
    pub signal_length: i64,
    /// The same per routing layer.
    pub length_by_layer: BTreeMap<String, i64>,
    /// Vias placed on signal nets.
    pub signal_vias: usize,
    pub signal_nets: usize,
}

/// DEF statements are `;`-terminated; sections open with a keyword and close with `END`.
fn section<'a>(text: &'a str, name: &str) -> Option<&'a str> {
    let start = text.find(&format!("\n{name} "))?;
    let rest = &text[start + 1..];
    let end = rest.find(&format!("\nEND {name}"))?;
    Some(&rest[..end])
}

fn nums(s: &str) -> Vec<i64> {
    s.split_whitespace().filter_map(|t| t.parse().ok()).collect()
}

pub fn parse(text: &str) -> Result<Def> {
    let mut d = Def::default();
    for st in text.split(';') {
        let st = st.trim();
        if let Some(r) = st.strip_prefix("UNITS DISTANCE MICRONS") {
            d.dbu = r.trim().parse().context("UNITS")?;
        } else if let Some(r) = st.strip_prefix("DIEAREA") {
            let v = nums(&r.replace(['(', ')'], " "));
            if v.len() != 4 {
                bail!("DIEAREA `{st}`: expected two points");
            }
            d.die = [v[0], v[1], v[2], v[3]];
        }
    }
    if d.dbu == 0 {
        bail!("no UNITS DISTANCE MICRONS");
    }
    let comps = section(text, "COMPONENTS").ok_or_else(|| anyhow!("no COMPONENTS section"))?;
    for st in comps.split(';').skip(1) {
        if let Some(c) = component(st)? {
            d.components.push(c);
        }
    }
    if let Some(sn) = section(text, "SPECIALNETS") {
        for st in sn.split(';').skip(1) {
            special_net(st, &mut d);
        }
    }
    if let Some(nets) = section(text, "NETS") {
        for st in nets.split(';').skip(1) {
            if st.trim_start().starts_with('-') {
                d.signal_nets += 1;
                routed(st, &mut d);
            }
        }
    }
    Ok(d)
}

fn component(st: &str) -> Result<Option<Component>> {
    let t: Vec<&str> = st.split_whitespace().collect();
    if t.first() != Some(&"-") {
        return Ok(None);
    }
    let Some(p) = t.iter().position(|w| *w == "PLACED" || *w == "FIXED") else {
        return Ok(None);
    };
    let get = |i: usize| t.get(i).copied().ok_or_else(|| anyhow!("component `{}`: short placement", t[1]));
    Ok(Some(Component {
        name: t[1].to_string(),
        cell: t[2].to_string(),
        x: get(p + 2)?.parse()?,
        y: get(p + 3)?.parse()?,
        orient: get(p + 5)?.to_string(),
    }))
}

fn special_net(st: &str, d: &mut Def) {
    let t: Vec<&str> = st.split_whitespace().collect();
    if t.first() != Some(&"-") || t.len() < 2 {
        return;
    }
    let net = t[1].to_string();
    let mut conns = vec![];
    let mut i = 2;
    while i + 3 < t.len() && t[i] == "(" {
        conns.push((t[i + 1].to_string(), t[i + 2].to_string()));
        i += 4;
    }
    d.special_conns.entry(net.clone()).or_default().extend(conns);
    let wires = d.special_wires.entry(net).or_default();
    // `ROUTED|NEW <layer> <width> + SHAPE <s> ( x y ) ( x|* y|* )`
    for (k, w) in t.iter().enumerate() {
        if *w == "ROUTED" || *w == "NEW" {
            if let Some(wire) = stripe(&t[k + 1..]) {
                wires.push(wire);
            }
        }
    }
}

fn stripe(seg: &[&str]) -> Option<Wire> {
    let layer = seg.first()?.to_string();
    let width: i64 = seg.get(1)?.parse().ok()?;
    let p = seg.iter().position(|w| *w == "(")?;
    let (x1, y1): (i64, i64) = (seg.get(p + 1)?.parse().ok()?, seg.get(p + 2)?.parse().ok()?);
    if seg.get(p + 3) != Some(&")") || seg.get(p + 4) != Some(&"(") {
        return None;
    }
    let x2 = if seg.get(p + 5)? == &"*" { x1 } else { seg.get(p + 5)?.parse().ok()? };
    let y2 = if seg.get(p + 6)? == &"*" { y1 } else { seg.get(p + 6)?.parse().ok()? };
    let h = width / 2;
    let rect = if y1 == y2 {
        [x1.min(x2), y1 - h, x1.max(x2), y1 + h]
    } else if x1 == x2 {
        [x1 - h, y1.min(y2), x1 + h, y1.max(y2)]
    } else {
        return None;
    };
    Some(Wire { layer, rect })
}

/// Adds one routed net's segments (`ROUTED|NEW <layer> ( x y [ext] ) ( x'|* y'|* ) [via]`) to
/// the per-layer lengths, and counts its vias (a name after a point). `RECT ( .. )` patches
/// and `VIRTUAL` points add no length.
fn routed(st: &str, d: &mut Def) {
    let t: Vec<&str> = st.split_whitespace().collect();
    let mut layer = String::new();
    let mut last: Option<(i64, i64)> = None;
    let mut k = 0;
    while k < t.len() {
        match t[k] {
            "ROUTED" | "NEW" => {
                layer = t.get(k + 1).unwrap_or(&"").to_string();
                last = None;
                k += 2;
            }
            "RECT" | "VIRTUAL" => {
                k = t[k..].iter().position(|w| *w == ")").map_or(t.len(), |p| k + p + 1);
            }
            "(" => {
                let close = t[k..].iter().position(|w| *w == ")").map_or(t.len(), |p| k + p);
                let coord = |i: usize, prev: Option<i64>| t.get(k + i).filter(|_| k + i < close).and_then(|v| if *v == "*" { prev } else { v.parse().ok() });
                if let (Some(x), Some(y)) = (coord(1, last.map(|p| p.0)), coord(2, last.map(|p| p.1))) {
                    if let Some((x0, y0)) = last {
                        let len = (x - x0).abs() + (y - y0).abs();
                        d.signal_length += len;
                        *d.length_by_layer.entry(layer.clone()).or_default() += len;
                    }
                    last = Some((x, y));
                }
                k = close + 1;
                if let Some(v) = t.get(k).filter(|v| !matches!(**v, "(" | "NEW" | "+" | "RECT" | "VIRTUAL" | "ROUTED")) {
                    if v.chars().next().is_some_and(|c| c.is_ascii_alphabetic()) {
                        d.signal_vias += 1;
                        k += 1;
                    }
                }
            }
            _ => k += 1,
        }
    }
}

/// The DEF text with one component moved by `rows` rows (row height `row_h`, DEF units) and
/// its orientation flipped for each odd move, as a legal placement in another row would be.
pub fn move_component(text: &str, name: &str, rows: i64, row_h: i64) -> Result<String> {
    let key = format!("- {name} ");
    let start = text.find(&key).ok_or_else(|| anyhow!("DEF: no component `{name}`"))?;
    let end = start + text[start..].find(';').ok_or_else(|| anyhow!("DEF: component `{name}` not closed"))?;
    let c = component(&text[start..end])?.ok_or_else(|| anyhow!("DEF: component `{name}` is not placed"))?;
    let flip = |o: &str| match o {
        "N" => "FS",
        "FS" => "N",
        "S" => "FN",
        "FN" => "S",
        o => o,
    }
    .to_string();
    let orient = if rows % 2 != 0 { flip(&c.orient) } else { c.orient.clone() };
    let old = &text[start..end];
    let placed = old.find(" PLACED").or_else(|| old.find(" FIXED")).unwrap();
    let kw = if old[placed..].starts_with(" PLACED") { "PLACED" } else { "FIXED" };
    let new = format!("{} {kw} ( {} {} ) {orient} ", &old[..placed], c.x, c.y + rows * row_h);
    Ok(format!("{}{}{}", &text[..start], new, &text[end..]))
}

#[cfg(test)]
mod unit {
    use super::*;

    const DEF: &str = "VERSION 5.8 ;\nUNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 100 200 ) ;\n\
COMPONENTS 2 ;\n    - u1 cellA + PLACED ( 10 0 ) N ;\n    - u2 cellB + FIXED ( 20 5440 ) FS ;\nEND COMPONENTS\n\
SPECIALNETS 1 ;\n    - VPC0 ( u1 VPC ) ( u2 VPC ) + USE POWER\n      + ROUTED met1 480 + SHAPE STRIPE ( 0 2720 ) ( 100 2720 )\n      NEW met4 1600 + SHAPE STRIPE ( 50 0 ) ( * 200 ) ;\nEND SPECIALNETS\n\
NETS 1 ;\n    - n1 ( u1 A ) ( u2 B )\n      + ROUTED met1 ( 0 0 ) ( 30 * )\n      NEW met2 ( 30 0 ) ( * 40 )\n      NEW met2 ( 30 40 0 ) ( * 45 ) M1M2_PR\n      NEW met1 ( 0 0 ) RECT ( -5 -5 5 5 )\n      NEW met1 ( 30 0 ) M1M2_PR ;\nEND NETS\nEND DESIGN\n";

    #[test]
    fn reads_components_specials_and_lengths() {
        let d = parse(DEF).unwrap();
        assert_eq!(d.dbu, 1000);
        assert_eq!(d.components.len(), 2);
        assert_eq!(d.components[1].orient, "FS");
        assert_eq!(d.special_conns["VPC0"].len(), 2);
        let w = &d.special_wires["VPC0"];
        assert_eq!(w[0], Wire { layer: "met1".into(), rect: [0, 2480, 100, 2960] });
        assert_eq!(w[1].rect, [-750, 0, 850, 200]);
        assert_eq!(d.signal_length, 75);
        assert_eq!((d.length_by_layer["met1"], d.length_by_layer["met2"]), (30, 45));
        assert_eq!(d.signal_vias, 2);
    }

    #[test]
    fn moves_a_component_by_rows() {
        let t = move_component(DEF, "u1", 1, 5440).unwrap();
        let d = parse(&t).unwrap();
        assert_eq!((d.components[0].y, d.components[0].orient.as_str()), (5440, "FS"));
    }
}
