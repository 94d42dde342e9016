//! Parasitic capacitance counted once in the simulation netlist of an RC extraction.
//!
//! Magic's extresist adds every coupling capacitor to both nets' substrate capacitance, and
//! ext2spice still writes the coupling card (Magic issue 550): its netlist holds about twice
//! the capacitance the layout has. Where extresist replaces a net by its pieces
//! (`killnode`), it drops the net's own substrate capacitance and its coupling cards instead.
//! The simulation netlist therefore takes extresist's devices and resistors and the C
//! netlist's capacitors, each once, between one node of each of its two nets: the net's own
//! node where the resistor network keeps it (ports always), else the piece that extresist gave
//! the most capacitance. Each net's total is then checked against the C netlist of a plain
//! extraction (no `extract do resistance`).

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};

/// The largest relative difference between a net's total capacitance in the simulation
/// netlist and in the C netlist that the check accepts.
pub const CAP_LIMIT: f64 = 0.02;

/// One capacitor card: its two nodes and value in fF.
#[derive(Clone, Debug, PartialEq)]
pub struct Cap {
    pub a: String,
    pub b: String,
    pub ff: f64,
}

/// A SPICE value with an optional scale suffix, in fF (`0.5f`, `1.2p`, `3e-15`, `0`).
pub fn value_ff(text: &str) -> Option<f64> {
    let t = text.trim().to_ascii_lowercase();
    let end = t.find(|c: char| c.is_ascii_alphabetic() && c != 'e').unwrap_or(t.len());
    let x: f64 = t[..end].parse().ok()?;
    let scale = match &t[end..] {
        "" => 1e15,
        s if s.starts_with("meg") => 1e21,
        s => match s.as_bytes()[0] {
            b'a' => 1e-3,
            b'f' => 1.0,
            b'p' => 1e3,
            b'n' => 1e6,
            b'u' => 1e9,
            b'm' => 1e12,
            _ => return None,
        },
    };
    Some(x * scale)
}

/// The logical lines of subcircuit `top` (its `.subckt` and `.ends` lines included), or of the
/// whole text when it has no such subcircuit (a cell extracted without ports).
fn body(text: &str, top: &str) -> Vec<String> {
    let lines = crate::spice::spice_lines(text);
    let start = lines.iter().position(|l| {
        let t: Vec<&str> = l.split_whitespace().collect();
        t.len() >= 2 && t[0].eq_ignore_ascii_case(".subckt") && t[1] == top
    });
    match start {
        Some(s) => {
            let end = lines[s..].iter().position(|l| l.trim().eq_ignore_ascii_case(".ends")).map_or(lines.len(), |e| s + e + 1);
            lines[s..end].to_vec()
        }
        None => lines,
    }
}

/// A card without its inline comment (`$ **FLOATING`).
fn tokens(line: &str) -> Vec<&str> {
    line.split(" $").next().unwrap_or("").split_whitespace().collect()
}

fn is_card(toks: &[&str], c: char) -> bool {
    toks.first().is_some_and(|t| t.starts_with([c, c.to_ascii_lowercase()]))
}

/// The capacitor cards of the lines.
fn caps_of(lines: &[String]) -> Result<Vec<Cap>> {
    lines
        .iter()
        .map(|l| tokens(l))
        .filter(|t| is_card(t, 'C') && t.len() >= 4)
        .map(|t| {
            let ff = value_ff(t[3]).ok_or_else(|| anyhow!("capacitor {}: bad value `{}`", t[0], t[3]))?;
            Ok(Cap { a: t[1].to_string(), b: t[2].to_string(), ff })
        })
        .collect()
}

/// Nodes joined to something other than a capacitor: ports, device terminals, resistor ends.
fn connected(lines: &[String]) -> BTreeSet<String> {
    let mut out = BTreeSet::new();
    for l in lines {
        let t = tokens(l);
        if t.first().is_some_and(|x| x.eq_ignore_ascii_case(".subckt")) {
            out.extend(t.iter().skip(2).take_while(|x| !x.contains('=')).map(|s| s.to_string()));
        } else if is_card(&t, 'R') && t.len() >= 3 {
            out.extend(t[1..3].iter().map(|s| s.to_string()));
        } else if is_card(&t, 'X') || is_card(&t, 'M') {
            // Terminals, then the model name, then parameters.
            let n = t.iter().position(|x| x.contains('=')).unwrap_or(t.len());
            out.extend(t[1..n.saturating_sub(1)].iter().map(|s| s.to_string()));
        }
    }
    out
}

/// Every node name of the lines (capacitors included).
fn nodes(lines: &[String]) -> Result<BTreeSet<String>> {
    let mut out = connected(lines);
    for c in caps_of(lines)? {
        out.insert(c.a);
        out.insert(c.b);
    }
    Ok(out)
}

/// The net of a node of an RC netlist: the node itself when it is a net of `nets`, else a
/// piece `NET.tN` / `NET.nN` of net `NET` (or `NET#`, whose pieces drop the `#`).
pub fn net_of(node: &str, nets: &BTreeSet<String>) -> Option<String> {
    net_of_with(node, nets, &BTreeMap::new())
}

/// As [`net_of`], with `aliases` naming a net of `nets` for other names of it.
fn net_of_with(node: &str, nets: &BTreeSet<String>, aliases: &BTreeMap<String, String>) -> Option<String> {
    if let Some(a) = aliases.get(node) {
        return Some(a.clone());
    }
    if nets.contains(node) {
        return Some(node.to_string());
    }
    let (base, n) = node.rsplit_once('.')?;
    let piece = n.len() > 1 && n.starts_with(['t', 'n']) && n[1..].bytes().all(|b| b.is_ascii_digit());
    if !piece {
        return None;
    }
    [base.to_string(), format!("{base}#")].into_iter().find(|b| nets.contains(b))
}

/// The simulation netlist of subcircuit `top`: the devices and resistors of extresist's
/// netlist `raw`, the capacitors of the C netlist `c` of the same extraction, each once
/// (cards of 0 fF dropped), placed as the module says.
pub fn join_rc(c: &str, raw: &str, top: &str) -> Result<String> {
    let (cl, rl) = (body(c, top), body(raw, top));
    let nets = nodes(&cl)?;
    let joined = connected(&rl);
    let mut weight: BTreeMap<String, f64> = BTreeMap::new();
    for k in caps_of(&rl)? {
        *weight.entry(k.a).or_default() += k.ff;
        *weight.entry(k.b).or_default() += k.ff;
    }
    // The node of each net that takes its capacitors.
    let mut rep: BTreeMap<String, String> = nets.iter().map(|n| (n.clone(), n.clone())).collect();
    let mut best: BTreeMap<String, (f64, String)> = BTreeMap::new();
    for node in &joined {
        let Some(net) = net_of(node, &nets) else { continue };
        let w = weight.get(node).copied().unwrap_or(0.0);
        let e = best.entry(net.clone()).or_insert((f64::NEG_INFINITY, node.clone()));
        if node == &net {
            *e = (f64::INFINITY, node.clone());
        } else if w > e.0 {
            *e = (w, node.clone());
        }
    }
    for (net, (_, node)) in best {
        rep.insert(net, node);
    }
    let mut out = vec![format!(
        "* olrow: devices and resistors of Magic's extresist netlist; capacitors of the C netlist of the\n\
         * same extraction, each once (olrow_flow::parasitics)"
    )];
    let mut n = 0;
    for l in &rl {
        let t = tokens(l);
        if is_card(&t, 'C') {
            continue;
        }
        if l.trim().eq_ignore_ascii_case(".ends") {
            for k in caps_of(&cl)?.into_iter().filter(|k| k.ff > 0.0) {
                out.push(format!("C{n} {} {} {}f", rep[&k.a], rep[&k.b], k.ff));
                n += 1;
            }
        }
        out.push(l.clone());
    }
    if !rl.iter().any(|l| l.trim().eq_ignore_ascii_case(".ends")) {
        for k in caps_of(&cl)?.into_iter().filter(|k| k.ff > 0.0) {
            out.push(format!("C{n} {} {} {}f", rep[&k.a], rep[&k.b], k.ff));
            n += 1;
        }
    }
    Ok(out.join("\n") + "\n")
}

/// Each net's total capacitance (fF) in subcircuit `top` of `text`, nodes mapped to the nets
/// `nets` by [`net_of`] (and `aliases`, other names of nets); a capacitor between two nodes of
/// one net counts for none.
pub fn net_totals(text: &str, top: &str, nets: &BTreeSet<String>, aliases: &BTreeMap<String, String>) -> Result<BTreeMap<String, f64>> {
    let mut out: BTreeMap<String, f64> = nets.iter().map(|n| (n.clone(), 0.0)).collect();
    for k in caps_of(&body(text, top))? {
        let net = |n: &str| net_of_with(n, nets, aliases).ok_or_else(|| anyhow!("node `{n}` belongs to no net of the C netlist"));
        let (a, b) = (net(&k.a)?, net(&k.b)?);
        if a != b {
            *out.entry(a).or_default() += k.ff;
            *out.entry(b).or_default() += k.ff;
        }
    }
    Ok(out)
}

/// The nets of subcircuit `top` of a netlist (every node name).
pub fn net_names(text: &str, top: &str) -> Result<BTreeSet<String>> {
    nodes(&body(text, top))
}

/// One net's total capacitance in the netlist checked and in the reference.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct NetCap {
    pub net: String,
    pub checked_ff: f64,
    pub reference_ff: f64,
}

impl NetCap {
    /// checked / reference - 1 (0 when both are 0, infinite when only the reference is).
    pub fn deviation(&self) -> f64 {
        match (self.checked_ff, self.reference_ff) {
            (c, r) if r == 0.0 && c == 0.0 => 0.0,
            (_, r) if r == 0.0 => f64::INFINITY,
            (c, r) => c / r - 1.0,
        }
    }
}

/// The comparison of totals with a limit.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct CapCheck {
    pub limit: f64,
    pub nets: Vec<NetCap>,
}

impl CapCheck {
    /// Every name of `reference` and `checked`, compared.
    pub fn new(checked: &BTreeMap<String, f64>, reference: &BTreeMap<String, f64>, limit: f64) -> CapCheck {
        let names: BTreeSet<&String> = checked.keys().chain(reference.keys()).collect();
        let nets = names
            .into_iter()
            .map(|n| NetCap {
                net: n.clone(),
                checked_ff: checked.get(n).copied().unwrap_or(0.0),
                reference_ff: reference.get(n).copied().unwrap_or(0.0),
            })
            .collect();
        CapCheck { limit, nets }
    }
    pub fn failures(&self) -> Vec<&NetCap> {
        self.nets.iter().filter(|n| !(n.deviation().abs() <= self.limit)).collect()
    }
    pub fn pass(&self) -> bool {
        self.failures().is_empty()
    }
    /// The net furthest from its reference.
    pub fn worst(&self) -> Option<&NetCap> {
        self.nets.iter().max_by(|a, b| a.deviation().abs().total_cmp(&b.deviation().abs()))
    }
    /// `net: checked X fF, reference Y fF (+Z %)` for the failures, or the worst net.
    pub fn describe(&self, checked: &str, reference: &str) -> String {
        let row = |n: &NetCap| {
            format!(
                "net {}: {:.4} fF in {checked}, {:.4} fF in {reference} ({:+.2} %)",
                n.net,
                n.checked_ff,
                n.reference_ff,
                100.0 * n.deviation()
            )
        };
        let f = self.failures();
        if f.is_empty() {
            self.worst().map(|n| format!("{} nets within {} %; furthest {}", self.nets.len(), 100.0 * self.limit, row(n))).unwrap_or_else(|| "no nets".into())
        } else {
            format!("{} of {} nets off by more than {} %: {}", f.len(), self.nets.len(), 100.0 * self.limit, f.iter().map(|n| row(n)).collect::<Vec<_>>().join("; "))
        }
    }
}

/// Per-net totals of the simulation netlist `sim` against the C netlist `c` (of `top`);
/// `aliases` map names of the simulation netlist to the C netlist's names of the same nets.
pub fn check_against_c(sim: &str, c: &str, top: &str, limit: f64, aliases: &BTreeMap<String, String>) -> Result<CapCheck> {
    let nets = net_names(c, top)?;
    let checked = net_totals(sim, top, &nets, aliases).context("simulation netlist")?;
    let reference = net_totals(c, top, &nets, &BTreeMap::new()).context("C netlist")?;
    Ok(CapCheck::new(&checked, &reference, limit))
}

/// The substrate node's name in a .ext file (`substrate "NAME" ...`).
pub fn ext_substrate(ext: &str) -> Option<String> {
    ext.lines().find_map(|l| l.strip_prefix("substrate \"")?.split('"').next().map(str::to_string))
}

/// The three netlists an rc extraction writes next to its simulation netlist `out`
/// (`X.spice`): `X.c.spice`, `X.rcc.spice` and `X.rc_raw.spice` (see `flow/magic/extract.tcl`).
pub fn rc_parts(out: &std::path::Path) -> [std::path::PathBuf; 3] {
    let s = out.to_string_lossy();
    let stem = s.strip_suffix(".spice").unwrap_or(&s);
    ["c", "rcc", "rc_raw"].map(|k| std::path::PathBuf::from(format!("{stem}.{k}.spice")))
}

/// Joins the netlists of an rc extraction whose simulation netlist is to be `out`: returns
/// its text and its check against the plain C netlist.
pub fn simulation_netlist(out: &std::path::Path, top: &str) -> Result<(String, CapCheck)> {
    let read = |p: &std::path::Path| std::fs::read_to_string(p).with_context(|| format!("cannot read netlist {}", p.display()));
    let [c, rcc, raw] = rc_parts(out);
    let sim = join_rc(&read(&rcc)?, &read(&raw)?, top).with_context(|| format!("joining {} and {}", rcc.display(), raw.display()))?;
    let c_text = read(&c)?;
    // The substrate: named by the plain extraction's .ext and by the top cell's .ext of the
    // extraction with resistance (in the extraction folder).
    let subs = |p: &std::path::Path| -> Result<String> { ext_substrate(&read(p)?).ok_or_else(|| anyhow!("{}: no substrate line", p.display())) };
    let dir = out.parent().unwrap_or(std::path::Path::new("."));
    let (sc, sr) = (subs(&c.with_extension("ext"))?, subs(&dir.join(format!("{top}.ext")))?);
    let aliases: BTreeMap<String, String> = [(sr, sc)].into_iter().filter(|(a, b)| a != b).collect();
    let check = check_against_c(&sim, &c_text, top, CAP_LIMIT, &aliases).with_context(|| format!("checking {} against {}", out.display(), c.display()))?;
    if check.nets.is_empty() {
        bail!("C netlist {}: no nets", c.display());
    }
    Ok((sim, check))
}

#[cfg(test)]
mod unit {
    use super::*;

    const C: &str = ".subckt top A Y VGND\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\nX1 a_1_2# A Y VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n\
C0 A Y 0.5f\nC1 A VGND 1f\nC2 Y VGND 2f\nC3 a_1_2# Y 0.25f\nC4 a_1_2# VGND 0.1f\nC5 A a_1_2# 0\n.ends\n";
    // extresist's form: Y kept (a port) with its pieces, a_1_2# replaced by two pieces, the
    // coupling added again to the pieces' substrate capacitance.
    const RAW: &str = ".subckt top A Y VGND\nX0 Y.t0 A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\nX1 a_1_2.t0 A Y.t1 VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n\
R0 Y Y.t0 10\nR1 Y Y.t1 20\nR2 a_1_2.t0 a_1_2.t1 5\nC0 A Y 0.5f\nC1 A VGND 1f\nC2 Y VGND 2f\nC3 Y.t0 VGND 0.5f\nC4 Y.t1 VGND 0.25f\n\
C5 a_1_2.t0 VGND 0.05f\nC6 a_1_2.t1 VGND 0.2f\n.ends\n";

    #[test]
    fn values() {
        assert_eq!(value_ff("0.5f"), Some(0.5));
        assert_eq!(value_ff("2p"), Some(2000.0));
        assert!((value_ff("3e-15").unwrap() - 3.0).abs() < 1e-9);
        assert_eq!(value_ff("0"), Some(0.0));
        assert_eq!(value_ff("x"), None);
    }

    #[test]
    fn pieces_map_to_nets() {
        let nets: BTreeSet<String> = ["Y", "a_1_2#"].iter().map(|s| s.to_string()).collect();
        assert_eq!(net_of("Y.t3", &nets).as_deref(), Some("Y"));
        assert_eq!(net_of("a_1_2.n0", &nets).as_deref(), Some("a_1_2#"));
        assert_eq!(net_of("Y.x3", &nets), None);
        assert_eq!(net_of("Z.t0", &nets), None);
    }

    /// The raw netlist counts the coupling twice; the joined one counts each capacitor of the
    /// C netlist once, on the port node or the most loaded piece.
    #[test]
    fn join_counts_once() {
        let raw = check_against_c(RAW, C, "top", CAP_LIMIT, &BTreeMap::new()).unwrap();
        assert!(!raw.pass(), "{}", raw.describe("raw", "C"));
        let sim = join_rc(C, RAW, "top").unwrap();
        assert!(sim.contains("R2 a_1_2.t0 a_1_2.t1 5") && sim.contains("X1 a_1_2.t0 A Y.t1"), "{sim}");
        assert!(sim.contains("C3 a_1_2.t1 Y 0.25f"), "the most loaded piece takes the net's capacitors:\n{sim}");
        assert!(!sim.contains("Y.t0 VGND"), "extresist's substrate capacitors dropped:\n{sim}");
        let ck = check_against_c(&sim, C, "top", CAP_LIMIT, &BTreeMap::new()).unwrap();
        assert!(ck.pass(), "{}", ck.describe("sim", "C"));
        assert_eq!(ck.worst().unwrap().deviation(), 0.0);
        let y = ck.nets.iter().find(|n| n.net == "Y").unwrap();
        assert!((y.checked_ff - 2.75).abs() < 1e-9, "{y:?}");
    }

    /// The gate: 2 % off either way passes, just past it fails; a net only one side has fails.
    #[test]
    fn limit_both_sides() {
        let r: BTreeMap<String, f64> = [("N".to_string(), 1.0)].into();
        for (x, ok) in [(1.0199, true), (0.9801, true), (1.0201, false), (0.9799, false), (1.0, true)] {
            let c: BTreeMap<String, f64> = [("N".to_string(), x)].into();
            let k = CapCheck::new(&c, &r, CAP_LIMIT);
            assert_eq!(k.pass(), ok, "{x}: {}", k.describe("sim", "C"));
        }
        let extra: BTreeMap<String, f64> = [("N".to_string(), 1.0), ("M".to_string(), 0.1)].into();
        let k = CapCheck::new(&extra, &r, CAP_LIMIT);
        assert!(!k.pass() && k.describe("sim", "C").contains("net M"), "{}", k.describe("sim", "C"));
    }

    #[test]
    fn substrate_names() {
        assert_eq!(ext_substrate("tech sky130A\nsubstrate \"w_0_0#\" 0 0 0 0 pw 5\n").as_deref(), Some("w_0_0#"));
        assert_eq!(ext_substrate("tech sky130A\n"), None);
        let c = ".subckt s A\nC0 A VSUBS 1f\n.ends\n";
        let sim = ".subckt s A\nC0 A w_0_0# 1f\n.ends\n";
        assert!(check_against_c(sim, c, "s", CAP_LIMIT, &BTreeMap::new()).is_err());
        let al: BTreeMap<String, String> = [("w_0_0#".to_string(), "VSUBS".to_string())].into();
        assert!(check_against_c(sim, c, "s", CAP_LIMIT, &al).unwrap().pass());
    }

    #[test]
    fn unknown_node_is_an_error() {
        let e = check_against_c(&RAW.replace("Y.t1 VGND", "Q.t1 VGND"), C, "top", CAP_LIMIT, &BTreeMap::new()).unwrap_err();
        assert!(format!("{e:#}").contains("Q.t1"), "{e:#}");
    }
}
