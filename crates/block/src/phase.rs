//! The VPC phase check of a placed block: every instance's VPC pin must lie on the met1 rail of
//! the VPC net it is connected to (inside the y band of one of that net's horizontal met1
//! stripes: along the row the rail is the cells' own abutting VPC pins, which pdngen's stripe
//! need not span end to end), and that net must be its own phase's (`p<k>_` instances on
//! `VPC<k>`). Taps, fill and other unnamed-phase cells take the phase of the rail under them
//! but must still be connected to that rail's net.

use crate::def::Def;
use anyhow::{anyhow, Result};
use olrow_views::LefLib;
use serde::Serialize;
use std::collections::HashMap;

#[derive(Clone, Debug, Serialize)]
pub struct PhaseReport {
    pub pass: bool,
    pub instances: usize,
    /// instances per phase (by the rail they sit on)
    pub per_phase: Vec<usize>,
    pub errors: Vec<String>,
}

/// The VPC pin rectangles of a placed cell, DEF units.
fn placed_pin(lef: &LefLib, cell: &str, pin: &str, c: &crate::def::Component, dbu: i64) -> Result<Vec<[i64; 4]>> {
    let m = lef.get(cell).ok_or_else(|| anyhow!("instance {}: cell {cell} not in the LEF", c.name))?;
    let (w, h) = m.size.ok_or_else(|| anyhow!("cell {cell}: LEF has no SIZE"))?;
    let Some(p) = m.pin(pin) else { return Ok(vec![]) };
    let s = |v: i64| v * dbu / 1000;
    let (w, h) = (s(w), s(h));
    let mut out = vec![];
    for r in p.rects_on("met1") {
        let (x0, y0, x1, y1) = (s(r.x0), s(r.y0), s(r.x1), s(r.y1));
        let (fx, fy) = match c.orient.as_str() {
            "N" => (false, false),
            "FS" => (false, true),
            "FN" => (true, false),
            "S" => (true, true),
            o => return Err(anyhow!("instance {}: orientation {o} not expected in a row", c.name)),
        };
        let (a0, a1) = if fx { (w - x1, w - x0) } else { (x0, x1) };
        let (b0, b1) = if fy { (h - y1, h - y0) } else { (y0, y1) };
        out.push([c.x + a0, c.y + b0, c.x + a1, c.y + b1]);
    }
    Ok(out)
}

/// `r` lies in the y band of the horizontal stripe `outer`.
fn inside(r: &[i64; 4], outer: &[i64; 4]) -> bool {
    r[1] >= outer[1] && r[3] <= outer[3]
}

fn name_phase(inst: &str) -> Option<usize> {
    let rest = inst.strip_prefix('p')?;
    let (k, tail) = rest.split_once('_')?;
    (!tail.is_empty()).then(|| k.parse().ok()).flatten()
}

pub fn check(def: &Def, lef: &LefLib, phases: usize) -> Result<PhaseReport> {
    let mut conn: HashMap<&str, &str> = HashMap::new();
    for (net, list) in &def.special_conns {
        for (inst, _) in list.iter().filter(|(_, p)| p == "VPC") {
            conn.insert(inst.as_str(), net.as_str());
        }
    }
    let rails: Vec<(usize, [i64; 4])> = (0..phases)
        .flat_map(|k| {
            def.special_wires.get(&format!("VPC{k}")).into_iter().flatten().filter(|w| w.layer == "met1" && w.rect[2] - w.rect[0] > w.rect[3] - w.rect[1]).map(move |w| (k, w.rect))
        })
        .collect();
    let um = |v: i64| v as f64 / def.dbu as f64;
    let mut rep = PhaseReport { pass: true, instances: 0, per_phase: vec![0; phases], errors: vec![] };
    for c in &def.components {
        let pins = placed_pin(lef, &c.cell, "VPC", c, def.dbu)?;
        if pins.is_empty() {
            continue;
        }
        rep.instances += 1;
        let at = format!("{} ({}) at ({:.3}, {:.3}) um", c.name, c.cell, um(c.x), um(c.y));
        let on: Vec<usize> = rails.iter().filter(|(_, r)| pins.iter().all(|p| inside(p, r))).map(|(k, _)| *k).collect();
        let Some(&rail) = on.first() else {
            rep.errors.push(format!("{at}: VPC pin on no VPC met1 rail"));
            continue;
        };
        rep.per_phase[rail] += 1;
        match conn.get(c.name.as_str()) {
            None => rep.errors.push(format!("{at}: VPC pin connected to no VPC net (sits on VPC{rail})")),
            Some(net) if *net != format!("VPC{rail}") => {
                rep.errors.push(format!("{at}: VPC pin connected to {net} but sits on the rail of VPC{rail}"))
            }
            _ => {}
        }
        if let Some(k) = name_phase(&c.name).filter(|k| *k != rail) {
            rep.errors.push(format!("{at}: phase-{k} instance in a row of phase {rail}"));
        }
    }
    rep.pass = rep.errors.is_empty() && rep.instances > 0;
    Ok(rep)
}
