//! The characterization decks' parts: the power-clocked grid (PFAL and reversible PFAL, one
//! mechanism over [`Clocked`]) and the CMOS grid, each with its pin-capacitance probe.

use crate::clocked::Clocked;
use olrow_signoff::pfal::Io;
use crate::{period, vpc_start, PFAL_HOLD_NS, PFAL_MIN_IDLE_NS, SLEW_HI, SLEW_LO};
use anyhow::Result;
use olrow_flow::ns as n;
use std::path::Path;

/// The four-phase input protocol (the input is the previous phase's output): in a cycle where
/// it is asserted, a rail rises over `ramp` ending as VPC starts to rise, holds through VPC's
/// rise, and falls during VPC's hold; (time ns, V) of one cycle starting at `t0`.
pub fn input_pulse(t0: f64, ramp: f64, vdd: f64) -> [(f64, f64); 4] {
    let d = t0 + vpc_start(ramp);
    [(d - ramp, 0.0), (d, vdd), (d + ramp, vdd), (d + ramp + PFAL_HOLD_NS, 0.0)]
}

/// The recovery protocol (the input is the next phase's output), the forward one mirrored in
/// time: in a cycle where it is asserted, a recovery rail rises during VPC's hold (ending as VPC
/// starts to fall), holds through VPC's fall, and falls over one ramp once VPC is at 0.
pub fn recovery_pulse(t0: f64, ramp: f64, vdd: f64) -> [(f64, f64); 4] {
    let u = t0 + vpc_start(ramp) + ramp;
    [(u, 0.0), (u + PFAL_HOLD_NS, vdd), (u + PFAL_HOLD_NS + ramp, vdd), (u + PFAL_HOLD_NS + 2.0 * ramp, 0.0)]
}

/// PWL points of a rail asserted in the cycles where `on`, each cycle's pulse from `pulse`.
/// A recovery rail's last fall may end after the last cycle: the end point is never earlier.
fn rail_pwl(on: &[bool], ramp: f64, vdd: f64, pulse: fn(f64, f64, f64) -> [(f64, f64); 4]) -> String {
    let mut pts = vec![(0.0, 0.0)];
    for (i, _) in on.iter().enumerate().filter(|x| *x.1) {
        pts.extend(pulse(i as f64 * period(ramp), ramp, vdd));
    }
    let end = on.len() as f64 * period(ramp);
    if pts.last().is_some_and(|p| p.0 < end) {
        pts.push((end, 0.0));
    }
    pts.iter().map(|(t, v)| format!("{} {v}", n(*t))).collect::<Vec<_>>().join(" ")
}

/// A static input's edge (ns): it starts when an input rail would start rising (one ramp before
/// VPC), so it changes while VPC is low.
pub const STATIC_EDGE_NS: f64 = 0.1;

/// PWL points of a static input at level `on[i]` in cycle i (0 V before the first).
fn static_pwl(on: &[bool], ramp: f64, vdd: f64) -> String {
    let pts = olrow_flow::static_levels(on, vdd, STATIC_EDGE_NS, |i| i as f64 * period(ramp) + vpc_start(ramp) - ramp);
    pts.iter().map(|(t, v)| format!("{} {v}", n(*t))).collect::<Vec<_>>().join(" ")
}

/// A grid point: (index1 value in the source's own terms: ramp ns or slew ps, load fF).
pub type Point = (f64, f64);

/// A deck's parts: instance lines, `.meas` lines, `.control` measurement lines and tstop (ns).
#[derive(Default)]
pub struct Parts {
    pub body: Vec<String>,
    pub meas: Vec<String>,
    pub control: Vec<String>,
    pub tstop: f64,
}

/// Distinct ramps of `points`, in order.
pub fn ramps_of(points: &[Point]) -> Vec<f64> {
    let mut ramps: Vec<f64> = vec![];
    for &(r, _) in points {
        if !ramps.contains(&r) {
            ramps.push(r);
        }
    }
    ramps
}

/// The measurements of rail `r` ("h" or "l") of output `o` of DUT `k` (node `y`) in cycle
/// `cyc` (1-based) at `ramp`; keys `<what><o><r>_<k>`. Delays 50 % -> 50 % inside the cycle
/// (TD = its start). Transitions inside the same cycle, 20-80 % of the swing between the supply
/// and the rail's own low level (see [`crate::PFAL_TR_REF`]): on the way up the level the rail
/// holds when VPC starts rising, on the way down the level it keeps once VPC has fallen. VPC's
/// charge over its rising ramp gives the power-clock load.
fn rail_meas(p: &mut Parts, k: usize, (o, r): (usize, &str), y: &str, cyc: usize, ramp: f64, vdd: f64, power: &str) {
    let (vh, y, per, key) = (vdd / 2.0, format!("v({y})"), period(ramp), format!("{o}{r}_{k}"));
    let c0 = (cyc - 1) as f64 * per;
    let (up, down, low) = (c0 + vpc_start(ramp), c0 + vpc_start(ramp) + ramp + PFAL_HOLD_NS, c0 + vpc_start(ramp) + 2.0 * ramp + PFAL_HOLD_NS);
    p.meas.push(format!(".meas tran dr{key} TRIG v(VPC{k}) VAL={vh} RISE=1 TD={} TARG {y} VAL={vh} RISE=1 TD={}", n(c0), n(c0)));
    p.meas.push(format!(".meas tran df{key} TRIG v(VPC{k}) VAL={vh} FALL=1 TD={} TARG {y} VAL={vh} FALL=1 TD={}", n(up), n(up)));
    p.meas.push(format!(".meas tran e{key} INTEG par('{power}') FROM={} TO={}", n(c0), n(c0 + per)));
    p.meas.push(format!(".meas tran q{key} INTEG i(Vvpc{k}) FROM={} TO={}", n(up), n(up + ramp)));
    let c = &mut p.control;
    c.push(format!("meas tran b{key} FIND {y} AT={}", n(up)));
    c.push(format!("meas tran z{key} FIND {y} AT={}", n((low + PFAL_MIN_IDLE_NS / 2.0).min(c0 + per))));
    for (nm, base) in [("r", format!("b{key}")), ("f", format!("z{key}"))] {
        c.push(format!("let lo{nm} = {base} + {SLEW_LO} * ({vdd} - {base})"));
        c.push(format!("let hi{nm} = {base} + {SLEW_HI} * ({vdd} - {base})"));
    }
    c.push(format!("meas tran tr{key} TRIG {y} VAL=$&lor RISE=1 TD={} TARG {y} VAL=$&hir RISE=1 TD={}", n(up), n(up)));
    c.push(format!("meas tran tf{key} TRIG {y} VAL=$&hif FALL=1 TD={} TARG {y} VAL=$&lof FALL=1 TD={}", n(down), n(down)));
}

/// The measurements of static output `o` of DUT `k` (node `y`) at `ramp`: it rises (Y = 1)
/// in cycle 2 + 2o and falls in cycle 3 + 2o, both while VPC rises; keys as [`rail_meas`]'s
/// with "h" for the rising cycle and "l" for the falling one. Transitions 20-80 % of the
/// supply; energy per cycle from VPC and the DUT's own VPWR (`VPWR<k>`).
fn static_meas(p: &mut Parts, k: usize, o: usize, y: &str, ramp: f64, vdd: f64) {
    let (vh, y, per) = (vdd / 2.0, format!("v({y})"), period(ramp));
    for (r, edge) in [("h", "RISE"), ("l", "FALL")] {
        let (cyc, key) = (2 + 2 * o + (r == "l") as usize, format!("{o}{r}_{k}"));
        let c0 = (cyc - 1) as f64 * per;
        let up = c0 + vpc_start(ramp);
        let (d, t) = if r == "h" { ("dr", "tr") } else { ("df", "tf") };
        let (a, b) = if r == "h" { (SLEW_LO, SLEW_HI) } else { (SLEW_HI, SLEW_LO) };
        p.meas.push(format!(".meas tran {d}{key} TRIG v(VPC{k}) VAL={vh} RISE=1 TD={} TARG {y} VAL={vh} {edge}=1 TD={}", n(c0), n(c0)));
        p.meas.push(format!(".meas tran {t}{key} TRIG {y} VAL={} {edge}=1 TD={} TARG {y} VAL={} {edge}=1 TD={}", a * vdd, n(c0), b * vdd, n(c0)));
        p.meas.push(format!(".meas tran e{key} INTEG par('{}') FROM={} TO={}", power(k, true), n(c0), n(c0 + per)));
        p.meas.push(format!(".meas tran q{key} INTEG i(Vvpc{k}) FROM={} TO={}", n(up), n(up + ramp)));
    }
}

/// The power drawn by DUT `k`: from VPC, and (interface cells, `own_vpwr`) from its own VPWR.
fn power(k: usize, own_vpwr: bool) -> String {
    let vpc = format!("-v(VPC{k})*i(Vvpc{k})");
    if own_vpwr { format!("{vpc}-v(VPWR{k})*i(Vpwr{k})") } else { vpc }
}

/// The node of rail `r` (H or L) of output `out` of DUT `k`.
pub fn out_node(out: &str, r: &str, k: usize) -> String {
    format!("{out}{r}{k}")
}

/// The power-clocked deck parts: per grid point a DUT with its own power clock, the input
/// rails per ramp over the cycles of [`Clocked::sequence`] (forward rails in the four-phase
/// protocol, recovery rails in the mirrored one: [`recovery_pulse`]), and the
/// input-capacitance probe.
pub fn clocked_parts(c: &Clocked, netlist: &Path, top: &str, vdd: f64, points: &[Point]) -> Result<Parts> {
    let seq = c.sequence()?;
    let ramps = ramps_of(points);
    // A recovery rail's last fall ends one ramp after the last cycle.
    let tail = |r: f64| if c.recs.is_empty() { 0.0 } else { r };
    let mut p = Parts { tstop: ramps.iter().map(|&r| seq.len() as f64 * period(r) + tail(r)).fold(0.0, f64::max), ..Default::default() };
    for (ri, &ramp) in ramps.iter().enumerate() {
        for (bits, recovery) in [(&c.inputs, false), (&c.recs, true)] {
            for (i, inp) in bits.iter().enumerate() {
                if c.io == Io::StaticIn && !recovery {
                    let on: Vec<bool> = seq.iter().map(|(v, _)| v[i]).collect();
                    p.body.push(format!("V{inp}_{ri} {inp}_{ri} 0 PWL({})", static_pwl(&on, ramp, vdd)));
                    continue;
                }
                for (r, pol) in [("H", true), ("L", false)] {
                    let on: Vec<bool> = seq.iter().map(|(v, w)| if recovery { w[i] == pol } else { v[i] == pol }).collect();
                    let pulse = if recovery { recovery_pulse } else { input_pulse };
                    p.body.push(format!("V{inp}_{r}_{ri} {inp}_{r}_{ri} 0 PWL({})", rail_pwl(&on, ramp, vdd, pulse)));
                }
            }
        }
    }
    for (k, &(ramp, load)) in points.iter().enumerate() {
        let ri = ramps.iter().position(|&r| r == ramp).unwrap();
        p.body.push(format!("Vvpc{k} VPC{k} 0 PULSE(0 {vdd} {} {r} {r} {} {})", n(vpc_start(ramp)), n(PFAL_HOLD_NS), n(period(ramp)), r = n(ramp)));
        let mut pins: Vec<(String, String)> = c.input_pins().into_iter().map(|q| (q.clone(), format!("{q}_{ri}"))).collect();
        // Interface cells: the DUT's own supply, whose energy counts (the static side's).
        let vpwr = if c.io == Io::DualRail { "VPWR".to_string() } else { format!("VPWR{k}") };
        if c.io != Io::DualRail {
            p.body.push(format!("Vpwr{k} {vpwr} 0 {vdd}"));
        }
        for (o, out) in c.outputs.iter().enumerate() {
            if c.io == Io::StaticOut {
                let y = out_node(out, "", k);
                pins.push((out.clone(), y.clone()));
                p.body.push(format!("C{y} {y} 0 {load}f"));
                static_meas(&mut p, k, o, &y, ramp, vdd);
                continue;
            }
            for r in ["H", "L"] {
                let y = out_node(out, r, k);
                pins.push((format!("{out}_{r}"), y.clone()));
                p.body.push(format!("C{y} {y} 0 {load}f"));
                // Output o's cycle 2 + 2o asserts its _H rail, 3 + 2o its _L (cycle 1 warms up:
                // the residual state of a previous cycle is part of the energy).
                let cyc = 2 + 2 * o + (r == "L") as usize;
                rail_meas(&mut p, k, (o, &r.to_lowercase()), &y, cyc, ramp, vdd, &power(k, c.io != Io::DualRail));
            }
        }
        p.body.push(dut_on(&format!("Xd{k}"), netlist, top, pins, &format!("VPC{k}"), &vpwr)?);
    }
    clocked_probe(&mut p, c, netlist, top, vdd)?;
    Ok(p)
}

/// A DUT instance: `pins` plus VPC on `vpc` and the supplies.
fn dut(name: &str, netlist: &Path, top: &str, pins: Vec<(String, String)>, vpc: &str) -> Result<String> {
    dut_on(name, netlist, top, pins, vpc, "VPWR")
}

/// [`dut`] with VPWR on node `vpwr`.
fn dut_on(name: &str, netlist: &Path, top: &str, mut pins: Vec<(String, String)>, vpc: &str, vpwr: &str) -> Result<String> {
    for (p, q) in [("VPC", vpc), ("VPWR", vpwr), ("VGND", "VGND")] {
        pins.push((p.into(), q.into()));
    }
    let pr: Vec<(&str, &str)> = pins.iter().map(|(a, b)| (a.as_str(), b.as_str())).collect();
    olrow_flow::instance_by_pins(name, netlist, top, &pr)
}

/// Probe: VPC low, each input rail (forward and recovery) stepped alone (its charge gives the
/// pin capacitance).
fn clocked_probe(p: &mut Parts, c: &Clocked, netlist: &Path, top: &str, vdd: f64) -> Result<()> {
    let mut pins: Vec<(String, String)> = vec![];
    for q in c.input_pins() {
        p.body.push(format!("Vp_{q} P_{q} 0 PWL(0 0 1n 0 1.1n {vdd})"));
        p.meas.push(format!(".meas tran q_{} INTEG i(Vp_{q}) FROM=0.9n TO=4n", q.to_lowercase()));
        pins.push((q.clone(), format!("P_{q}")));
    }
    for o in 0..c.outputs.len() {
        for q in c.output_pins(o) {
            pins.push((q.clone(), format!("P{}", q.replace('_', ""))));
            p.body.push(format!("CP{q} P{} 0 1f", q.replace('_', "")));
        }
    }
    p.body.push("Vpcp PVPC 0 0".into());
    p.body.push(dut("Xprobe", netlist, top, pins, "PVPC")?);
    Ok(())
}

/// The CMOS deck parts: per grid point an input ramp up and down, the output loaded.
pub fn cmos_parts(input: &str, output: &str, netlist: &Path, top: &str, vdd: f64, points: &[Point]) -> Result<Parts> {
    let vh = vdd / 2.0;
    let mut p = Parts { tstop: 11.0, ..Default::default() };
    for (k, &(slew_ps, load)) in points.iter().enumerate() {
        let r = slew_ps / 1000.0 / (SLEW_HI - SLEW_LO);
        p.body.push(format!("Vin{k} IN{k} 0 PWL(0 0 1n 0 {} {vdd} 6n {vdd} {} 0)", n(1.0 + r), n(6.0 + r)));
        p.body.push(format!("Cl{k} OUT{k} 0 {load}f"));
        let pins = vec![(input.to_string(), format!("IN{k}")), (output.to_string(), format!("OUT{k}"))];
        p.body.push(dut(&format!("Xd{k}"), netlist, top, pins, "VPC")?);
        let o = format!("v(OUT{k})");
        p.meas.push(format!(".meas tran din_r_{k} TRIG v(IN{k}) VAL={vh} RISE=1 TARG {o} VAL={vh} CROSS=1"));
        p.meas.push(format!(".meas tran din_f_{k} TRIG v(IN{k}) VAL={vh} FALL=1 TARG {o} VAL={vh} CROSS=2"));
        p.meas.push(format!(".meas tran tr_{k} TRIG {o} VAL={} RISE=1 TARG {o} VAL={} RISE=1", SLEW_LO * vdd, SLEW_HI * vdd));
        p.meas.push(format!(".meas tran tf_{k} TRIG {o} VAL={} FALL=1 TARG {o} VAL={} FALL=1", SLEW_HI * vdd, SLEW_LO * vdd));
    }
    p.body.push(format!("Vp_in PIN 0 PWL(0 0 1n 0 1.1n {vdd})"));
    p.body.push(dut("Xprobe", netlist, top, vec![(input.into(), "PIN".into()), (output.into(), "POUT".into())], "VPC")?);
    p.meas.push(".meas tran q_in INTEG i(Vp_in) FROM=0.9n TO=4n".into());
    Ok(p)
}

