//! Simulations of the routed block on one four-phase timeline (period T, quarter q = T/4):
//! phase k's VPC ramps up from (k+1)q + nT, holds, ramps down, idles (each q); the primary
//! inputs of vector n are the phase before phase 0 (a dual-rail input's asserted rail ramping
//! up from nT; a static input changing at nT + q/2, while VPC0 is low).
//! Stage-s outputs of vector n (stage s on phase s mod 4) are sampled at nT + (s + 2.9)q, 90 %
//! into the hold of their phase (the design says which outputs each stage has, dual-rail or
//! static).
//!
//! * gate level: iverilog on the routed netlist with the cells' Verilog models
//!   ([`testbench`]), the 50 % crossings of the same waveforms as events;
//! * transistor level: ngspice on the RC-extracted block, parasitic resistance and capacitance
//!   (`crate::extracted`; [`spice_deck`]).
//!
//! Both report, per vector, every output's rails; [`judge`] compares with the adder's sums.

use crate::netlist::{Design, PHASES};
use anyhow::{anyhow, Result};
use std::collections::BTreeMap;
use olrow_flow::ns;
use std::fmt::Write;

pub const PERIOD_NS: f64 = 10.0;
pub const TSTEP_PS: f64 = 20.0;
pub const HIGH_FRAC: f64 = 0.9;
pub const LOW_FRAC: f64 = 0.1;
/// A static input's edge (ns), centred on nT + q/2.
pub const STATIC_EDGE_NS: f64 = 0.1;

fn sample_ns(n: usize, stage: usize) -> f64 {
    let q = PERIOD_NS / 4.0;
    n as f64 * PERIOD_NS + (stage as f64 + 2.9) * q
}

/// Observed levels: vector index -> output -> (H, L) (static outputs: (v, !v)), as text
/// `0`, `1` or `x` per rail.
pub type Seen = BTreeMap<usize, BTreeMap<String, (char, char)>>;

/// Every mismatch, named by vector, inputs and output.
pub fn judge(vectors: &[(u32, u32)], seen: &Seen, d: &Design) -> Vec<String> {
    let mut bad = vec![];
    for (n, &(a, b)) in vectors.iter().enumerate() {
        for (out, v) in d.want(a, b) {
            let w = if v { ('1', '0') } else { ('0', '1') };
            match seen.get(&n).and_then(|m| m.get(&out)) {
                Some(got) if *got == w => {}
                got => bad.push(format!("vector {n} (A={a}, B={b}): {out} = {got:?}, want (H, L) = {w:?}")),
            }
        }
    }
    bad
}

/// The iverilog testbench for `top` (ports as the routed netlist: dual-rail inputs, VPC0..3,
/// VPWR, VGND).
pub fn testbench(d: &Design, ports: &[String], vectors: &[(u32, u32)]) -> String {
    let q = PERIOD_NS / 4.0;
    let (top, last, st) = (&d.name, d.last_sample_stage(), d.statics());
    let mut v = format!("`timescale 1ns/1ps\nmodule tb;\n  reg [{}:0] a, b;\n  reg on;\n  supply1 vpwr;\n  supply0 vgnd;\n", d.bits - 1);
    // The routed netlist has VPC<k> as inout (a supply net): drive it through a wire.
    for k in 0..PHASES {
        let _ = writeln!(v, "  reg vpc{k}_r;\n  wire vpc{k} = vpc{k}_r;");
    }
    let mut conns = vec![];
    for p in ports {
        let c = if let Some(rest) = p.strip_prefix(['A', 'B']).and_then(|r| r.split_once('_')) {
            let (bit, rail) = rest;
            let src = if p.starts_with('A') { "a" } else { "b" };
            if rail == "H" { format!("on & {src}[{bit}]") } else { format!("on & ~{src}[{bit}]") }
        } else if let Some(bit) = static_input(d, p) {
            format!("{}[{bit}]", p[..1].to_lowercase())
        } else if let Some(k) = p.strip_prefix("VPC") {
            format!("vpc{k}")
        } else if p == "VPWR" {
            "vpwr".into()
        } else if p == "VGND" {
            "vgnd".into()
        } else {
            let _ = writeln!(v, "  wire {p};");
            p.clone()
        };
        conns.push(format!(".{p}({c})"));
    }
    let _ = writeln!(v, "  {top} dut ({});", conns.join(", "));
    for k in 0..PHASES {
        let _ = writeln!(v, "  initial begin vpc{k}_r = 0; #{:.3}; forever begin vpc{k}_r = 1; #{:.3}; vpc{k}_r = 0; #{:.3}; end end", (k as f64 + 1.5) * q, 2.0 * q, 2.0 * q);
    }
    v.push_str("  initial begin\n    on = 0; a = 0; b = 0;\n");
    for (n, (a, b)) in vectors.iter().enumerate() {
        let t0 = n as f64 * PERIOD_NS;
        let _ = writeln!(v, "    #({:.3} - $realtime) a = {a}; b = {b}; on = 1;", t0 + 0.5 * q);
        let _ = writeln!(v, "    #({:.3} - $realtime) on = 0;", t0 + 2.5 * q);
    }
    v.push_str("  end\n");
    for (n, _) in vectors.iter().enumerate() {
        for (stage, names) in d.sampled() {
            let shows: Vec<String> = names.iter().map(|s| format!("$display(\"OUT {n} {s} %b %b\", {s}_H, {s}_L);")).collect();
            let _ = writeln!(v, "  initial begin #{:.3}; {} end", sample_ns(n, stage), shows.join(" "));
        }
        for (stage, names) in &st {
            let shows: Vec<String> = names.iter().map(|s| format!("$display(\"OUT {n} {s} %b %b\", {s}, ~{s});")).collect();
            let _ = writeln!(v, "  initial begin #{:.3}; {} end", sample_ns(n, *stage), shows.join(" "));
        }
    }
    let _ = writeln!(v, "  initial begin #{:.3}; $finish; end\nendmodule", sample_ns(vectors.len(), last));
    v
}

/// The bit of a static primary input port (`A3` -> 3), None for any other port.
fn static_input<'a>(d: &Design, port: &'a str) -> Option<&'a str> {
    let bit = port.strip_prefix(['A', 'B'])?;
    (d.static_inputs() && d.inputs.iter().any(|i| i == port) && bit.chars().all(|c| c.is_ascii_digit())).then_some(bit)
}

/// PWL points (ns, V) of a static input at level `on[n]` in vector n (0 V before the first),
/// each change centred on nT + q/2, held to `tstop`.
fn static_pwl(on: &[bool], vdd: f64, tstop: f64) -> Vec<(f64, f64)> {
    let mut pts = olrow_flow::static_levels(on, vdd, STATIC_EDGE_NS, |n| n as f64 * PERIOD_NS + PERIOD_NS / 8.0 - STATIC_EDGE_NS / 2.0);
    let last = pts.last().map_or(0.0, |p| p.1);
    pts.push((tstop, last));
    pts
}

/// Reads the testbench's `OUT <n> <name> <h> <l>` lines.
pub fn parse_gate(text: &str) -> Seen {
    let mut seen = Seen::new();
    for l in text.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        if let ["OUT", n, name, h, lo] = t[..] {
            if let Ok(n) = n.parse() {
                let c = |s: &str| s.chars().next().unwrap_or('?');
                seen.entry(n).or_default().insert(name.to_string(), (c(h), c(lo)));
            }
        }
    }
    seen
}

/// The ngspice deck: `netlist` (subcircuit `top`, ports `ports`) at corner (name, temp, vdd),
/// 5 fF on every output, measurements `<out>_<h|l>_<n>`.
pub fn spice_deck(lib: &str, netlist: &str, design: &Design, ports: &[String], corner: (&str, f64, f64), vectors: &[(u32, u32)]) -> Result<String> {
    let (cname, temp, vdd) = corner;
    let q = PERIOD_NS / 4.0;
    let (top, last, bits) = (&design.name, design.last_sample_stage(), design.bits);
    let tstop = sample_ns(vectors.len().saturating_sub(1), last) + q;
    let mut d = format!(
        "* {top}: four-phase transient of the extracted block, corner {cname}, {temp} C, {vdd} V; generated by `olrow block`.\n\
         .lib \"{lib}\" {cname}\n.include \"{netlist}\"\n.temp {temp}\n.option method=gear\n\
         Vpwr VPWR 0 {vdd}\nVgnd VGND 0 0\n"
    );
    for k in 0..PHASES {
        let _ = writeln!(d, "Vvpc{k} VPC{k} 0 PULSE(0 {vdd} {} {} {} {} {})", ns((k as f64 + 1.0) * q), ns(q), ns(q), ns(q), ns(PERIOD_NS));
    }
    for i in 0..bits {
        for (x, name) in [(0, "A"), (1, "B")] {
            let bits: Vec<bool> = vectors.iter().map(|v| ((if x == 0 { v.0 } else { v.1 }) >> i) & 1 == 1).collect();
            if design.static_inputs() {
                let _ = writeln!(d, "{}", olrow_flow::pwl_source(&format!("{name}{i}"), &static_pwl(&bits, vdd, tstop)));
                continue;
            }
            let inv: Vec<bool> = bits.iter().map(|b| !b).collect();
            for (rail, on) in [("H", &bits), ("L", &inv)] {
                let pts = olrow_flow::phase0_rail(PERIOD_NS, vdd, on.iter().enumerate().filter(|(_, o)| **o).map(|(n, _)| n), tstop);
                let _ = writeln!(d, "{}", olrow_flow::pwl_source(&format!("{name}{i}_{rail}"), &pts));
            }
        }
    }
    let _ = writeln!(d, "Xblock {} {top}", ports.join(" "));
    let (sampled, st) = (design.sampled(), design.statics());
    let mut outs: Vec<String> = vec![];
    for s in sampled.iter().flat_map(|x| &x.1) {
        outs.push(format!("{s}_H"));
        outs.push(format!("{s}_L"));
    }
    outs.extend(st.iter().flat_map(|x| x.1.iter().cloned()));
    for o in &outs {
        if !ports.contains(o) {
            return Err(anyhow!("block netlist {netlist}: no port {o}"));
        }
        let _ = writeln!(d, "C{o} {o} 0 5f");
    }
    let _ = writeln!(d, ".tran {TSTEP_PS}p {}", ns(tstop));
    // Energy per addition: every supply over the periods in which every stage works on a
    // vector (the first ones fill the pipeline).
    let (from, to) = (fill_periods(design) as f64 * PERIOD_NS, vectors.len() as f64 * PERIOD_NS);
    for (m, node, src) in (0..PHASES).map(|k| (format!("e_vpc{k}"), format!("VPC{k}"), format!("Vvpc{k}"))).chain([("e_vpwr".to_string(), "VPWR".to_string(), "Vpwr".to_string())]) {
        let _ = writeln!(d, ".meas tran {m} INTEG par('-v({node})*i({src})') FROM={} TO={}", ns(from), ns(to));
    }
    for n in 0..vectors.len() {
        for (stage, names) in &sampled {
            for s in names.iter() {
                for r in ["H", "L"] {
                    let _ = writeln!(d, ".meas tran {}_{}_{n} FIND v({s}_{r}) AT={}", s.to_lowercase(), r.to_lowercase(), ns(sample_ns(n, *stage)));
                }
            }
        }
        for (stage, names) in &st {
            for s in names {
                let _ = writeln!(d, ".meas tran {}_h_{n} FIND v({s}) AT={}", s.to_lowercase(), ns(sample_ns(n, *stage)));
            }
        }
    }
    d.push_str(".end\n");
    Ok(d)
}

/// Periods before every stage of the pipeline works on a vector.
pub fn fill_periods(d: &Design) -> usize {
    d.last_sample_stage() / PHASES + 1
}

/// Energy drawn per addition (fJ): power-clocks and VPWR over the deck's window (periods
/// `fill_periods` to `vectors`), one addition per period. None when a measurement is missing.
pub fn energy_per_add_fj(meas: &BTreeMap<String, f64>, vectors: usize, d: &Design) -> Option<f64> {
    let names = (0..PHASES).map(|k| format!("e_vpc{k}")).chain(["e_vpwr".to_string()]);
    let total: Option<f64> = names.map(|n| meas.get(&n).copied()).sum();
    Some(total? * 1e15 / (vectors.saturating_sub(fill_periods(d)).max(1)) as f64)
}

/// Levels from the ngspice measurements: a rail is `1` at or above HIGH_FRAC x vdd, `0` at or
/// below LOW_FRAC x vdd, else `x`.
pub fn parse_spice(meas: &BTreeMap<String, f64>, vectors: usize, vdd: f64, d: &Design) -> Seen {
    let level = |v: Option<&f64>| match v {
        Some(v) if *v >= HIGH_FRAC * vdd => '1',
        Some(v) if *v <= LOW_FRAC * vdd => '0',
        _ => 'x',
    };
    let flip = |c: char| match c {
        '1' => '0',
        '0' => '1',
        c => c,
    };
    let (sampled, st) = (d.sampled(), d.statics());
    let mut seen = Seen::new();
    for n in 0..vectors {
        let m = seen.entry(n).or_default();
        for s in sampled.iter().flat_map(|x| &x.1) {
            let l = s.to_lowercase();
            m.insert(s.clone(), (level(meas.get(&format!("{l}_h_{n}"))), level(meas.get(&format!("{l}_l_{n}")))));
        }
        for s in st.iter().flat_map(|x| &x.1) {
            let h = level(meas.get(&format!("{}_h_{n}", s.to_lowercase())));
            m.insert(s.clone(), (h, flip(h)));
        }
    }
    seen
}

#[cfg(test)]
mod unit {
    use super::*;

    #[test]
    fn judge_catches_a_wrong_sum() {
        let vecs = [(3u32, 5u32)];
        let d = crate::netlist::adder4();
        let mut seen = Seen::new();
        for (o, v) in d.want(3, 5) {
            seen.entry(0).or_default().insert(o, if v { ('1', '0') } else { ('0', '1') });
        }
        assert!(judge(&vecs, &seen, &d).is_empty());
        seen.get_mut(&0).unwrap().insert("S3".into(), ('0', '1'));
        assert_eq!(judge(&vecs, &seen, &d).len(), 1);
    }
}
