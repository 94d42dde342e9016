//! Layered (systolic) global placement of a PFAL pipeline.
//!
//! A PFAL pipeline is a layered graph: every stage-s cell reads stage s-1 and feeds stage s+1,
//! and stage s must sit in a row of phase s mod 4. OpenROAD's global placement with
//! interleaved phase regions spreads the cells over the whole core and detailed placement then
//! drags them to their rows (the 16-bit adder legalized to 4.6 x its HPWL and did not route).
//! Here each stage gets its own row (rows are stacked the way stages follow, so stage s+1 is
//! the row above stage s, and stage s+4 the next band), a full row spills to the nearest row of
//! the same phase, and the order in each row comes from barycentre sweeps (Sugiyama's
//! layered-drawing heuristic), cells spread evenly over the row. OpenROAD's detailed placement
//! then legalizes around the taps.

use crate::netlist::{Design, PHASES};
use std::collections::BTreeMap;

/// One instance's place: row index from the bottom of the core and x (um from the core's left
/// edge, on the site grid).
#[derive(Clone, Debug, PartialEq)]
pub struct Spot {
    pub inst: String,
    pub row: usize,
    pub x_um: f64,
}

/// Barycentre sweeps over the rows; more change little on these pipelines.
const SWEEPS: usize = 12;

/// Places `d` in `rows` rows (a multiple of the phase count) of `width` um, cells `widths`
/// (um, by instance), at most `fill` of a row's width used by cells; `site` um grid.
pub fn layered(d: &Design, widths: &[f64], rows: usize, width: f64, fill: f64, site: f64) -> Vec<Spot> {
    let row_of = assign_rows(d, widths, rows, width * fill);
    let mut order: Vec<Vec<usize>> = vec![vec![]; rows];
    for (i, r) in row_of.iter().enumerate() {
        order[*r].push(i);
    }
    let neighbours = neighbours(d);
    let mut x = spread(&order, widths, width, site, d.insts.len());
    for sweep in 0..SWEEPS {
        let rows_in_turn: Vec<usize> = if sweep % 2 == 0 { (0..rows).collect() } else { (0..rows).rev().collect() };
        for r in rows_in_turn {
            let centre = |i: usize| {
                let n = &neighbours[i];
                if n.is_empty() {
                    x[i]
                } else {
                    n.iter().map(|j| x[*j] + widths[*j] / 2.0).sum::<f64>() / n.len() as f64
                }
            };
            let mut keyed: Vec<(f64, usize)> = order[r].iter().map(|i| (centre(*i), *i)).collect();
            keyed.sort_by(|a, b| a.0.total_cmp(&b.0).then(a.1.cmp(&b.1)));
            order[r] = keyed.into_iter().map(|k| k.1).collect();
            x = spread(&order, widths, width, site, d.insts.len());
        }
    }
    d.insts.iter().enumerate().map(|(i, inst)| Spot { inst: inst.name.clone(), row: row_of[i], x_um: x[i] }).collect()
}

/// The row of every instance: its stage's row (stages spread over the rows' bands), or the
/// nearest row of its phase with room.
fn assign_rows(d: &Design, widths: &[f64], rows: usize, cap: f64) -> Vec<usize> {
    let bands = rows / PHASES;
    let stage_bands = d.insts.iter().map(|i| i.stage / PHASES + 1).max().unwrap_or(1);
    let mut used = vec![0.0f64; rows];
    let mut out = vec![0; d.insts.len()];
    let mut by_stage: Vec<usize> = (0..d.insts.len()).collect();
    by_stage.sort_by_key(|i| d.insts[*i].stage);
    for i in by_stage {
        let s = d.insts[i].stage;
        let band = (s / PHASES) * bands / stage_bands;
        let ideal = band * PHASES + s % PHASES;
        let same_phase = |k: usize| -> [Option<usize>; 2] { [ideal.checked_sub(k * PHASES), Some(ideal + k * PHASES).filter(|r| *r < rows)] };
        let r = (0..bands)
            .flat_map(same_phase)
            .flatten()
            .find(|r| used[*r] + widths[i] <= cap)
            .unwrap_or_else(|| (0..bands).map(|b| b * PHASES + s % PHASES).min_by(|a, b| used[*a].total_cmp(&used[*b])).unwrap_or(ideal));
        used[r] += widths[i];
        out[i] = r;
    }
    out
}

/// Instances sharing a net with each instance.
fn neighbours(d: &Design) -> Vec<Vec<usize>> {
    let mut on: BTreeMap<&str, Vec<usize>> = BTreeMap::new();
    for (i, inst) in d.insts.iter().enumerate() {
        for (_, net) in &inst.conns {
            on.entry(net.as_str()).or_default().push(i);
        }
    }
    let mut n = vec![vec![]; d.insts.len()];
    for members in on.values() {
        for a in members {
            n[*a].extend(members.iter().filter(|b| *b != a));
        }
    }
    n
}

/// x of every instance: each row's cells in order, the free width shared evenly between them.
fn spread(order: &[Vec<usize>], widths: &[f64], width: f64, site: f64, n: usize) -> Vec<f64> {
    let mut x = vec![0.0; n];
    for row in order {
        let used: f64 = row.iter().map(|i| widths[*i]).sum();
        let gap = ((width - used) / (row.len() + 1) as f64).max(0.0);
        let mut at = gap;
        for i in row {
            x[*i] = ((at / site).round() * site).min((width - widths[*i]).max(0.0));
            at += widths[*i] + gap;
        }
    }
    x
}

/// The Tcl that puts every instance at its spot (sourced by block.tcl after the taps): row
/// index to the row's origin and orientation, x from the core's left edge.
pub fn tcl(spots: &[Spot]) -> String {
    let mut s = String::from("# Layered placement, generated by `olrow block` (crates/block/src/place.rs).\n");
    for p in spots {
        s.push_str(&format!("olrow_place {} {} {:.3}\n", p.inst, p.row, p.x_um));
    }
    s
}

#[cfg(test)]
mod unit {
    use super::*;
    use crate::netlist::adder;

    #[test]
    fn stages_stack_and_rows_keep_their_phase() {
        let d = adder(16).unwrap();
        let widths = vec![3.68; d.insts.len()];
        let spots = layered(&d, &widths, 16, 200.0, 0.9, 0.46);
        for (p, i) in spots.iter().zip(&d.insts) {
            assert_eq!(p.row % PHASES, i.phase, "{} in row {}", i.name, p.row);
            assert!(p.x_um >= 0.0 && p.x_um + 3.68 <= 200.0 + 1e-9);
        }
        // A FA's carry goes one row up: stage i in row i when nothing overflows (bit 1's FA
        // on stage 2, behind the s2p_1 stage).
        let row = |n: &str| spots.iter().find(|s| s.inst == n).unwrap().row;
        assert_eq!((row("p2_c2"), row("p3_c3")), (2, 3));
    }

    #[test]
    fn a_full_row_spills_to_the_same_phase() {
        let d = adder(16).unwrap();
        let widths = vec![3.68; d.insts.len()];
        let spots = layered(&d, &widths, 16, 60.0, 0.9, 0.46);
        let mut used = vec![0.0; 16];
        for (p, i) in spots.iter().zip(&d.insts) {
            assert_eq!(p.row % PHASES, i.phase);
            used[p.row] += 3.68;
        }
        assert!(used.iter().filter(|u| **u > 0.0).count() >= 12, "{used:?}");
    }
}
