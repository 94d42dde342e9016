//! Reversible PFAL cells (`kind = "rpfal"`): forward trees from the previous stage and recovery
//! trees from the next one. Their bench (bench/rpfal_tran.sp) drives the forward inputs on
//! phase 0 and the recovery inputs on phase 2, the DUT on phase 1, and checks both directions:
//!
//! - forward: in every cycle each output's asserted rail >= 90 % of the VPC peak and the other
//!   <= 10 %, sampled at 90 % of the DUT's hold (as the PFAL bench);
//! - recovery: the recovery inputs of cycle n are the values whose recovery function gives the
//!   DUT's outputs (the next stage's outputs in a pipeline); when VPC1 has ramped down to 0, every
//!   output rail is under `RECOVERED_V` (irreversible PFAL cells keep their asserted rail near
//!   the pull-ups' threshold instead). The highest rail over the idle quarter that follows is
//!   reported too: charge left on inner forward-tree nodes is shared onto a rail there when the
//!   next inputs rise.
//!
//! The same runs are compared with the committed Verilog model (which gives x on the rails
//! whose recovery inputs do not match) at the hold samples and at the end of each recovery.

use olrow_views::datasheet::eval;
use olrow_views::verilog::{identifiers, split_function};
use crate::deck::CORNERS;
use crate::Outcome;
use anyhow::{anyhow, bail, Context, Result};
use olrow_flow::ns;
use std::collections::BTreeMap;
use std::path::Path;

pub const PERIOD_NS: f64 = 10.0;
pub const TSTEP_PS: f64 = 10.0;
pub const PASSES: usize = 2;
const SAMPLE_IN_HOLD: f64 = 0.9;
const HIGH_FRAC: f64 = 0.9;
const LOW_FRAC: f64 = 0.1;
/// Every output rail must be under this (V) after each recovery.
pub const RECOVERED_V: f64 = 0.1;
pub const TEMPLATE: &str = "rpfal_tran.sp";

/// A reversible cell read from its symbolic source.
#[derive(Clone, Debug)]
pub struct RCell {
    pub name: String,
    /// Forward input bits, in pin order.
    pub inputs: Vec<String>,
    /// Recovery input bits (the next stage's outputs), in pin order.
    pub recs: Vec<String>,
    /// (output, forward function, recovery function) as right-hand sides, in pin order.
    pub outputs: Vec<(String, String, String)>,
    /// The bench's power-clock period (ns): each ramp is a quarter of it.
    pub period_ns: f64,
}

/// The bits named by dual-rail pins, in pin order (`A_H`, `A_L` -> `A`).
fn bits(pins: &[String]) -> Vec<String> {
    let mut out: Vec<String> = vec![];
    for p in pins {
        let b = p.strip_suffix("_H").or_else(|| p.strip_suffix("_L")).unwrap_or(p).to_string();
        if !out.contains(&b) {
            out.push(b);
        }
    }
    out
}

/// `"P = A; Q = A ^ B"` -> [("P", "A"), ("Q", "A ^ B")].
fn assignments(s: &str) -> Result<Vec<(String, String)>> {
    s.split(';').map(split_function).collect()
}

impl RCell {
    pub fn from_source(name: &str, src: &olrow_gen::symbolic::Source) -> Result<RCell> {
        let rec = src.recovery.as_deref().ok_or_else(|| anyhow!("{name}: no `recovery`"))?;
        let (fwd, rec) = (assignments(&src.function)?, assignments(rec)?);
        let pin_bits = bits(&src.pins);
        let mut outputs = vec![];
        for (o, f) in fwd {
            let g = rec.iter().find(|(r, _)| *r == o).ok_or_else(|| anyhow!("{name}: output {o} has no recovery function"))?;
            outputs.push((o, f, g.1.clone()));
        }
        if rec.len() != outputs.len() {
            bail!("{name}: `recovery` names outputs that `function` does not");
        }
        let uses = |k: usize| {
            let mut v: Vec<String> = vec![];
            for o in &outputs {
                for i in identifiers(if k == 1 { &o.1 } else { &o.2 }) {
                    if !v.contains(&i) {
                        v.push(i);
                    }
                }
            }
            v
        };
        let (fi, ri) = (uses(1), uses(2));
        let inputs: Vec<String> = pin_bits.iter().filter(|b| fi.contains(b)).cloned().collect();
        let recs: Vec<String> = pin_bits.iter().filter(|b| ri.contains(b)).cloned().collect();
        let mut want: Vec<String> = inputs.iter().chain(&recs).cloned().collect();
        want.extend(outputs.iter().map(|o| o.0.clone()));
        if want != pin_bits || inputs.len() != fi.len() || recs.len() != ri.len() {
            bail!("{name}: pins {pin_bits:?} must be the forward inputs, the recovery inputs and the outputs, in that order (got {want:?})");
        }
        Ok(RCell { name: name.to_string(), inputs, recs, outputs, period_ns: PERIOD_NS })
    }

    /// Every forward input vector in binary counting order (first input = most significant).
    pub fn vectors(&self) -> Vec<Vec<bool>> {
        let n = self.inputs.len();
        (0..1usize << n).map(|k| (0..n).map(|i| k >> (n - 1 - i) & 1 == 1).collect()).collect()
    }

    fn env(names: &[String], v: &[bool]) -> BTreeMap<String, bool> {
        names.iter().cloned().zip(v.iter().copied()).collect()
    }

    pub fn forward(&self, v: &[bool]) -> Result<Vec<bool>> {
        let e = Self::env(&self.inputs, v);
        self.outputs.iter().map(|o| eval(&o.1, &e)).collect()
    }

    pub fn recover(&self, r: &[bool]) -> Result<Vec<bool>> {
        let e = Self::env(&self.recs, r);
        self.outputs.iter().map(|o| eval(&o.2, &e)).collect()
    }

    /// Every recovery input vector whose recovery function gives `out` (the next stage's
    /// outputs that recover it), in counting order; an error when none does.
    pub fn recovery_inputs(&self, out: &[bool]) -> Result<Vec<Vec<bool>>> {
        let n = self.recs.len();
        let mut all = vec![];
        for k in 0..1usize << n {
            let r: Vec<bool> = (0..n).map(|i| k >> (n - 1 - i) & 1 == 1).collect();
            if self.recover(&r)? == out {
                all.push(r);
            }
        }
        if all.is_empty() {
            bail!("{}: no recovery input gives the outputs {out:?}", self.name);
        }
        Ok(all)
    }

    /// The bench's cases: every forward input vector with every recovery input vector that
    /// recovers its outputs (a one-bit companion such as ptoffoli_1_pre is recovered by
    /// several next-stage values), forward vectors in counting order.
    pub fn cases(&self) -> Result<Vec<(Vec<bool>, Vec<bool>)>> {
        let mut out = vec![];
        for v in self.vectors() {
            for r in self.recovery_inputs(&self.forward(&v)?)? {
                out.push((v.clone(), r));
            }
        }
        Ok(out)
    }

    pub fn cycles(&self) -> usize {
        self.cases().map(|c| c.len()).unwrap_or(0) * PASSES
    }

    /// (forward inputs, outputs, recovery inputs) of cycle n.
    pub fn cycle(&self, n: usize) -> Result<(Vec<bool>, Vec<bool>, Vec<bool>)> {
        let cs = self.cases()?;
        let (v, r) = cs[n % cs.len()].clone();
        let o = self.forward(&v)?;
        Ok((v, o, r))
    }

    pub fn show(&self, v: &[bool]) -> String {
        self.inputs.iter().zip(v).map(|(n, b)| format!("{n}={}", *b as u8)).collect::<Vec<_>>().join(" ")
    }
}

/// Hold sample of cycle n (ns) at period `p`: 90 % into the DUT's hold.
pub fn sample_ns(p: f64, n: usize) -> f64 {
    let q = p / 4.0;
    n as f64 * p + 2.0 * q + SAMPLE_IN_HOLD * q
}

/// The idle quarter after cycle n's recovery (ns): VPC1 is back at 0.
pub fn idle_ns(p: f64, n: usize) -> (f64, f64) {
    let t = (n + 1) as f64 * p;
    (t, t + 0.9 * p / 4.0)
}

/// End of cycle n's recovery (ns): VPC1 has just returned to 0.
pub fn recovered_ns(p: f64, n: usize) -> f64 {
    idle_ns(p, n).0
}

fn rail_source(rail: &str, period: f64, vdd: f64, on: &[usize], tstop: f64, delay: f64) -> String {
    let pts = olrow_flow::phase0_rail(period, vdd, on.iter().copied(), tstop);
    let mut shifted: Vec<(f64, f64)> = vec![(0.0, 0.0)];
    shifted.extend(pts.into_iter().skip(1).map(|(t, v)| (t + delay, v)));
    olrow_flow::pwl_source(rail, &shifted)
}

/// The PWL sources of every forward (phase 0) and recovery (phase 2) input rail.
fn sources(cell: &RCell, vdd: f64, tstop: f64) -> Result<Vec<String>> {
    let cyc: Vec<_> = (0..cell.cycles()).map(|n| cell.cycle(n)).collect::<Result<_>>()?;
    let mut out = vec![];
    for (names, which, delay) in [(&cell.inputs, 0, 0.0), (&cell.recs, 2, cell.period_ns / 2.0)] {
        for (i, b) in names.iter().enumerate() {
            for (rail, level) in [("H", true), ("L", false)] {
                let on: Vec<usize> = (0..cyc.len()).filter(|&n| (if which == 0 { &cyc[n].0 } else { &cyc[n].2 })[i] == level).collect();
                out.push(rail_source(&format!("{b}_{rail}"), cell.period_ns, vdd, &on, tstop, delay));
            }
        }
    }
    Ok(out)
}

fn measures(cell: &RCell) -> Vec<String> {
    let mut m = vec![];
    for n in 0..cell.cycles() {
        let (a, b) = idle_ns(cell.period_ns, n);
        for (o, ..) in &cell.outputs {
            for r in ["H", "L"] {
                let k = format!("{}_{}_{n}", o.to_lowercase(), r.to_lowercase());
                m.push(format!(".meas tran f_{k} FIND v({o}_{r}) AT={}", ns(sample_ns(cell.period_ns, n))));
                m.push(format!(".meas tran z_{k} FIND v({o}_{r}) AT={}", ns(a)));
                m.push(format!(".meas tran w_{k} MAX v({o}_{r}) FROM={} TO={}", ns(a), ns(b)));
            }
        }
    }
    m
}

/// The deck for `cell` as subcircuit `subckt` of `netlist` at `corner` (name, temp C, supply V).
pub fn render_deck(cell: &RCell, netlist: &Path, subckt: &str, corner: (&str, f64, f64)) -> Result<String> {
    let (cname, temp, vdd) = corner;
    let ncyc = cell.cycles();
    let period = cell.period_ns;
    let q = period / 4.0;
    let tstop = ncyc as f64 * period + 2.0 * q;
    let mut pins: Vec<(String, String)> = vec![];
    for b in cell.inputs.iter().chain(&cell.recs).chain(cell.outputs.iter().map(|o| &o.0)) {
        for r in ["H", "L"] {
            pins.push((format!("{b}_{r}"), format!("{b}_{r}")));
        }
    }
    for (p, n) in [("VPC", "VPC1"), ("VPWR", "VPWR"), ("VGND", "VGND")] {
        pins.push((p.into(), n.into()));
    }
    let pr: Vec<(&str, &str)> = pins.iter().map(|(a, b)| (a.as_str(), b.as_str())).collect();
    let dut = olrow_flow::instance_by_pins("Xdut", netlist, subckt, &pr)?;
    let loads: Vec<String> = cell.outputs.iter().flat_map(|(o, ..)| ["H", "L"].map(|r| format!("C{o}_{r} {o}_{r} 0 5f"))).collect();
    let first_measured = (ncyc - ncyc / PASSES) as f64 * period + q;
    let vars: BTreeMap<&str, String> = [
        ("CELL", subckt.to_string()),
        ("NETLIST", netlist.display().to_string()),
        ("CORNER", cname.to_string()),
        ("LIB", olrow_flow::combined_lib().display().to_string()),
        ("TEMP", temp.to_string()),
        ("VDD", vdd.to_string()),
        ("PERIOD", ns(period)),
        ("QUARTER", ns(q)),
        ("NCYCLES", ncyc.to_string()),
        ("TSTEP", format!("{TSTEP_PS}p")),
        ("TSTOP", ns(tstop)),
        ("E_FROM", ns(first_measured)),
        ("E_TO", ns(ncyc as f64 * period + q)),
        ("INPUTS", sources(cell, vdd, tstop)?.join("\n")),
        ("MEAS", measures(cell).join("\n")),
        ("DUT", dut),
        ("LOADS", loads.join("\n")),
    ]
    .into_iter()
    .collect();
    let p = olrow_tech::root().join("bench").join(TEMPLATE);
    let text = std::fs::read_to_string(&p).with_context(|| format!("reading bench template {}", p.display()))?;
    crate::deck::render(&text, &vars)
}

/// One corner's run, judged.
#[derive(Clone, Debug)]
pub struct Run {
    pub corner: String,
    pub vpc_peak: f64,
    pub energy_fj: f64,
    /// Lowest asserted and highest other rail in the hold samples (V).
    pub high_min: f64,
    pub low_max: f64,
    /// Highest rail at the end of every recovery (VPC1 back at 0) (V).
    pub recovered_max: f64,
    /// Highest rail over the idle quarters that follow (V): charge left on inner forward-tree
    /// nodes is shared onto the rails when the next inputs rise; reported, not bounded.
    pub idle_max: f64,
    /// Failures as text (cycle, what).
    pub fails: Vec<String>,
    pub meas: BTreeMap<String, f64>,
}

impl Run {
    pub fn pass(&self) -> bool {
        self.fails.is_empty()
    }
    pub fn detail(&self, cell: &RCell) -> String {
        let n = cell.cycles() * cell.outputs.len();
        let mut s = format!(
            "{}: {} output samples, {} failing; forward: asserted min {:.3} V, other max {:.3} V (VPC peak {:.3} V); at the end of each recovery every rail <= {:.4} V (bound {RECOVERED_V} V), over the following idle <= {:.3} V; {:.2} fJ/cycle from VPC",
            self.corner,
            n,
            self.fails.len(),
            self.high_min,
            self.low_max,
            self.vpc_peak,
            self.recovered_max,
            self.idle_max,
            self.energy_fj
        );
        for f in self.fails.iter().take(4) {
            s.push_str(&format!("; FAIL {f}"));
        }
        if self.fails.len() > 4 {
            s.push_str(&format!("; {} more", self.fails.len() - 4));
        }
        s
    }
}

pub fn judge(cell: &RCell, corner: &str, m: &BTreeMap<String, f64>) -> Result<Run> {
    let g = |k: &str| m.get(k).copied().ok_or_else(|| anyhow!("no measurement {k}"));
    let peak = g("vpc_peak")?;
    let (mut high_min, mut low_max, mut rec_max, mut idle_max) = (f64::INFINITY, f64::NEG_INFINITY, f64::NEG_INFINITY, f64::NEG_INFINITY);
    let mut fails = vec![];
    for n in 0..cell.cycles() {
        let (v, o, _) = cell.cycle(n)?;
        for ((name, ..), want) in cell.outputs.iter().zip(o) {
            let k = |p: &str, r: &str| format!("{p}_{}_{r}_{n}", name.to_lowercase());
            let (h, l) = (g(&k("f", "h"))?, g(&k("f", "l"))?);
            let (hi, lo) = if want { (h, l) } else { (l, h) };
            high_min = high_min.min(hi);
            low_max = low_max.max(lo);
            if hi < HIGH_FRAC * peak || lo > LOW_FRAC * peak {
                fails.push(format!("cycle {n} {}: {name} expected {}, {name}_H {h:.3} V {name}_L {l:.3} V", cell.show(&v), want as u8));
            }
            let z = g(&k("z", "h"))?.max(g(&k("z", "l"))?);
            idle_max = idle_max.max(g(&k("w", "h"))?.max(g(&k("w", "l"))?));
            rec_max = rec_max.max(z);
            if z > RECOVERED_V {
                fails.push(format!("cycle {n} {}: {name} not recovered, a rail at {z:.3} V after VPC fell", cell.show(&v)));
            }
        }
    }
    let energy_fj = g("e_vpc")? / (cell.cycles() / PASSES) as f64 * 1e15;
    Ok(Run { corner: corner.into(), vpc_peak: peak, energy_fj, high_min, low_max, recovered_max: rec_max, idle_max, fails, meas: m.clone() })
}

pub fn run_corner(cell: &RCell, netlist: &Path, subckt: &str, corner: (&str, f64, f64), label: &str, work: &Path) -> Result<Run> {
    let deck = render_deck(cell, netlist, subckt, corner).with_context(|| format!("reversible PFAL bench for {label}"))?;
    let dir = work.join(format!("{label}_{}", corner.0));
    olrow_flow::spice_init(&dir)?;
    let path = dir.join(TEMPLATE);
    std::fs::write(&path, deck)?;
    let m = olrow_flow::ngspice(&path, &dir)?;
    judge(cell, corner.0, &m).with_context(|| format!("{}", path.display()))
}

/// The bench's events for the Verilog model at their 50 % crossings: forward rails rise at
/// nT + T/8 and fall at nT + 5T/8, VPC at nT + 3T/8 and nT + 7T/8, recovery rails at nT + 5T/8
/// and nT + 9T/8; samples in the hold and at the end of the recovery ((n+1)T).
pub fn stimulus(cell: &RCell) -> Result<crate::model::Stimulus> {
    let p = cell.period_ns;
    let q = p / 4.0;
    let mut s = crate::model::Stimulus::default();
    for b in cell.inputs.iter().chain(&cell.recs) {
        s.inputs.extend([format!("{b}_H"), format!("{b}_L")]);
    }
    s.inputs.push("VPC".into());
    s.outputs = cell.outputs.iter().flat_map(|(o, ..)| [format!("{o}_H"), format!("{o}_L")]).collect();
    for n in 0..cell.cycles() {
        let t0 = n as f64 * p;
        let (v, _, r) = cell.cycle(n)?;
        for (names, vals, at) in [(&cell.inputs, &v, 0.5 * q), (&cell.recs, &r, 2.5 * q)] {
            for (b, x) in names.iter().zip(vals) {
                let rail = format!("{b}_{}", if *x { "H" } else { "L" });
                s.events.push((t0 + at, rail.clone(), true));
                s.events.push((t0 + at + 2.0 * q, rail, false));
            }
        }
        s.events.push((t0 + 1.5 * q, "VPC".into(), true));
        s.events.push((t0 + 3.5 * q, "VPC".into(), false));
        s.samples.push(sample_ns(p, n));
        s.samples.push(recovered_ns(p, n));
    }
    Ok(s)
}

/// ngspice's levels at the model's samples, digitized against the VPC peak.
fn spice_levels(cell: &RCell, run: &Run) -> Result<crate::model::Levels> {
    let g = |k: String| run.meas.get(&k).copied().ok_or_else(|| anyhow!("no measurement {k}"));
    let mut out = vec![];
    for n in 0..cell.cycles() {
        for p in ["f", "z"] {
            let mut row = vec![];
            for (o, ..) in &cell.outputs {
                for r in ["h", "l"] {
                    row.push(crate::model::digitize(g(format!("{p}_{}_{r}_{n}", o.to_lowercase()))?, run.vpc_peak));
                }
            }
            out.push(row);
        }
    }
    Ok(out)
}

pub fn model_check(cell: &RCell, run: &Run, dir: &Path) -> Result<(bool, String)> {
    let s = stimulus(cell)?;
    let model = crate::model::model_path(&olrow_tech::root(), &cell.name);
    let m = crate::model::simulate(&model, &cell.name, &s, dir)?;
    let c = crate::model::compare(&spice_levels(cell, run)?, &m)?;
    let labels: Vec<String> = (0..s.samples.len()).map(|k| format!("cycle {} {}", k / 2, if k % 2 == 0 { "hold" } else { "end of recovery" })).collect();
    Ok((c.pass(), format!("{}: {}", run.corner, c.detail(&s.outputs, &labels))))
}

/// The reversible cells of the library, read from their symbolic sources.
pub fn cells(t: &olrow_tech::Template) -> Result<Vec<RCell>> {
    let root = olrow_tech::root();
    olrow_gen::library::load_all(&root)?
        .into_iter()
        .filter(|(_, s)| s.kind == "rpfal")
        .map(|(n, s)| RCell::from_source(&olrow_gen::cell_name(t, n.rsplit("__").next().unwrap_or(&n)), &s))
        .collect()
}

/// The bench on the RC-extracted placement `tb_<cell>` of `placements`, both corners, and the
/// comparison with the Verilog model: outcomes `rpfal_truth` and `sim_model`.
pub fn on_layout(placements: &Path, cell: &RCell, work: &Path) -> Vec<Outcome> {
    let top = format!("tb_{}", cell.name);
    let runs: Vec<Result<Run>> = match olrow_flow::extract(placements, &top, work, olrow_flow::ExtractMode::Rc, false) {
        Ok(net) => CORNERS.iter().map(|&c| run_corner(cell, &net, &top, c, &cell.name, work)).collect(),
        Err(e) => vec![Err(e)],
    };
    let mut truth = Outcome::new("rpfal_truth", &cell.name, !runs.is_empty(), String::new());
    let (mut parts, mut models) = (vec![], vec![]);
    for r in &runs {
        match r {
            Ok(c) => {
                truth.pass &= c.pass();
                parts.push(c.detail(cell));
                for (k, v) in [("energy_fj", c.energy_fj), ("high_min", c.high_min), ("low_max", c.low_max), ("recovered_max", c.recovered_max), ("idle_max", c.idle_max), ("vpc_peak", c.vpc_peak)] {
                    truth.values.insert(format!("{}.{k}", c.corner), v);
                }
                models.push(model_check(cell, c, &work.join(format!("{}_{}_model", cell.name, c.corner))));
            }
            Err(e) => {
                truth.pass = false;
                parts.push(format!("{e:#}"));
                models.push(Err(anyhow!("no ngspice run to compare: {e:#}")));
            }
        }
    }
    truth.detail = parts.join(" | ");
    vec![truth, crate::deck::model_outcome(&cell.name, models)]
}

#[cfg(test)]
mod unit {
    use super::*;

    fn maj_pre() -> RCell {
        let p = olrow_tech::root().join("cells/prmaj3_1_pre/olrow_pfal__prmaj3_1_pre.toml");
        RCell::from_source("x__prmaj3_1_pre", &olrow_gen::symbolic::Source::load(&p).unwrap()).unwrap()
    }

    #[test]
    fn recovery_inputs_invert_the_next_stage() {
        let c = maj_pre();
        assert_eq!((c.inputs.len(), c.recs.len(), c.outputs.len()), (1, 3, 1));
        let cases = c.cases().unwrap();
        // Y = D is recovered by every (P, Q, R) of the next stage with MAJ(P, Q, R) = D: four each.
        assert_eq!(cases.len(), 8);
        for (v, r) in &cases {
            assert_eq!((r[0] && r[1]) || (r[0] && r[2]) || (r[1] && r[2]), v[0]);
        }
        assert_eq!(c.cycles(), 8 * PASSES);
    }
}
