//! SPICE netlist text: number formats, PWL sources, subcircuit ports and instances.

use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

/// A time in ns as SPICE text (`1.25n`), rounded to the femtosecond.
pub fn ns(x: f64) -> String {
    format!("{}n", (x * 1e6).round() / 1e6)
}

/// Breakpoints (ns, V) of a dual-rail input rail driven like a phase-0 power clock of period
/// `period`: in each `asserted` cycle n it ramps up over [nT, nT + T/4], holds for T/4 and ramps
/// down over the next T/4; it is 0 otherwise, up to `tstop`.
pub fn phase0_rail(period: f64, vdd: f64, asserted: impl IntoIterator<Item = usize>, tstop: f64) -> Vec<(f64, f64)> {
    let q = period / 4.0;
    let mut pts: Vec<(f64, f64)> = vec![(0.0, 0.0)];
    for n in asserted {
        let t0 = n as f64 * period;
        for (t, v) in [(t0, 0.0), (t0 + q, vdd), (t0 + 2.0 * q, vdd), (t0 + 3.0 * q, 0.0)] {
            if t > pts.last().unwrap().0 {
                pts.push((t, v));
            }
        }
    }
    if tstop > pts.last().unwrap().0 {
        pts.push((tstop, 0.0));
    }
    pts
}

/// PWL points (ns, V) of a static (full-swing) signal at level `levels[n]` in cycle n, 0 V
/// before the first: each change takes `edge` ns from `start(n)`.
pub fn static_levels(levels: &[bool], vdd: f64, edge: f64, start: impl Fn(usize) -> f64) -> Vec<(f64, f64)> {
    let mut pts = vec![(0.0, 0.0)];
    for (n, &b) in levels.iter().enumerate() {
        let (was, now) = (pts.last().map_or(0.0, |p: &(f64, f64)| p.1), if b { vdd } else { 0.0 });
        if was != now {
            pts.extend([(start(n), was), (start(n) + edge, now)]);
        }
    }
    pts
}

/// A PWL voltage source `V<node> <node> 0 PWL(...)` through `pts` (ns, V).
pub fn pwl_source(node: &str, pts: &[(f64, f64)]) -> String {
    let p: Vec<String> = pts.iter().map(|(t, v)| format!("{} {v}", ns(*t))).collect();
    format!("V{node} {node} 0 PWL({})", p.join(" "))
}

/// Logical lines of a SPICE file: `+` continuations joined, comments (`*`) dropped.
pub(crate) fn spice_lines(text: &str) -> Vec<String> {
    let mut out: Vec<String> = Vec::new();
    for line in text.lines() {
        let t = line.trim_end();
        if let Some(rest) = t.trim_start().strip_prefix('+') {
            if let Some(last) = out.last_mut() {
                last.push(' ');
                last.push_str(rest.trim());
                continue;
            }
        }
        if t.trim_start().starts_with('*') {
            continue;
        }
        out.push(t.trim().to_string());
    }
    out
}

/// The ports of `.subckt <name> p1 p2 ...` in `netlist`, in order (parameters `k=v` and
/// `PARAMS:` dropped). The name matches exactly, else case-insensitively.
pub fn subckt_ports(netlist: &Path, name: &str) -> Result<Vec<String>> {
    let text = fs::read_to_string(netlist)
        .with_context(|| format!("cannot read netlist {}", netlist.display()))?;
    subckt_ports_in(&text, name).with_context(|| format!("netlist {}", netlist.display()))
}

/// As [`subckt_ports`], on netlist text.
pub fn subckt_ports_in(text: &str, name: &str) -> Result<Vec<String>> {
    let mut found: Vec<(String, Vec<String>)> = Vec::new();
    for l in spice_lines(text) {
        let toks: Vec<&str> = l.split_whitespace().collect();
        if toks.len() >= 2 && toks[0].eq_ignore_ascii_case(".subckt") {
            let ports = toks[2..]
                .iter()
                .take_while(|t| !t.contains('=') && !t.eq_ignore_ascii_case("params:"))
                .map(|s| s.to_string())
                .collect();
            found.push((toks[1].to_string(), ports));
        }
    }
    if let Some((_, p)) = found.iter().find(|(n, _)| n == name) {
        return Ok(p.clone());
    }
    if let Some((_, p)) = found.iter().find(|(n, _)| n.eq_ignore_ascii_case(name)) {
        return Ok(p.clone());
    }
    bail!(
        "no .subckt `{name}` (found: {})",
        found
            .iter()
            .map(|(n, _)| n.as_str())
            .collect::<Vec<_>>()
            .join(" ")
    )
}

/// Body pins and the rails a row's taps tie them to.
pub const BODY_TIES: [(&str, &str); 2] = [("VPB", "VPWR"), ("VNB", "VGND")];

/// An `X` instance line of subcircuit `subckt` from `netlist`, with its connections given by
/// pin NAME (`conns`: pin -> net) and written in the subcircuit's own port order. Every port
/// must be connected and every named pin must be a port; body pins (VPB, VNB) left out go
/// to the nets given for VPWR and VGND ([`BODY_TIES`]).
pub fn instance_by_pins(
    inst: &str,
    netlist: &Path,
    subckt: &str,
    conns: &[(&str, &str)],
) -> Result<String> {
    let ports = subckt_ports(netlist, subckt)?;
    let what = || format!("instance {inst} of `{subckt}` ({})", netlist.display());
    let mut map: BTreeMap<&str, &str> = conns.iter().copied().collect();
    // Body pins not given go where a row's taps put them: VPB on VPWR's net, VNB on VGND's.
    for (body, rail) in BODY_TIES {
        if ports.iter().any(|q| q == body) && !map.contains_key(body) {
            if let Some(n) = map.get(rail).copied() {
                map.insert(body, n);
            }
        }
    }
    for p in map.keys() {
        if !ports.iter().any(|q| q == p) {
            bail!(
                "{}: `{p}` is not a port (ports: {})",
                what(),
                ports.join(" ")
            );
        }
    }
    let mut nets = Vec::new();
    for p in &ports {
        match map.get(p.as_str()) {
            Some(n) => nets.push(n.to_string()),
            None => bail!(
                "{}: port `{p}` not connected (ports: {})",
                what(),
                ports.join(" ")
            ),
        }
    }
    let name = if inst.starts_with(['x', 'X']) {
        inst.to_string()
    } else {
        format!("X{inst}")
    };
    Ok(format!("{name} {} {subckt}", nets.join(" ")))
}

#[cfg(test)]
mod unit {
    use super::*;

    #[test]
    fn ports_and_instances() {
        let t = "* x\n.subckt foo VPB VNB\n+ A Y w=1\nX0 a b c\n.ends\n.SUBCKT bar Q\n.ends\n";
        assert_eq!(subckt_ports_in(t, "foo").unwrap(), ["VPB", "VNB", "A", "Y"]);
        assert_eq!(subckt_ports_in(t, "BAR").unwrap(), ["Q"]);
        assert!(subckt_ports_in(t, "baz").is_err());
    }
}
