//! Truth-table simulation of the dual-rail PFAL cells under a four-phase power clock
//! (bench/pfal_tran.sp): every input vector, at the tt and ss corners, on any netlist holding
//! the cell (the hand-written schematic now, an RC-extracted layout netlist later).
//!
//! Bench (numbers stated here, used by the template):
//! - power clock period T = 10 ns; ramp up, hold, ramp down, idle, each T/4 = 2.5 ns; the DUT's
//!   VPC on phase 1; the dual-rail inputs are ideal phase-0 trapezoids (the asserted rail follows
//!   the phase-0 clock, the other stays at 0);
//! - every input vector once per cycle, in binary counting order (first input = most
//!   significant bit), the whole sequence run twice; both passes are judged, the energy is the
//!   mean over the second pass;
//! - each output rail loaded by one input rail of a PFAL buffer on phase 2 plus 5 fF;
//! - both output rails sampled at 90 % of the DUT's hold (the inputs are already ramping down
//!   then: the latch alone holds the outputs);
//! - pass: the asserted rail >= 90 % of the measured VPC peak and the other <= 10 % of it, for
//!   every vector of both passes.
//! - interface cells ([`Io`]): a static input changes T/8 into the cycle (the DUT's VPC low); a
//!   static output (5 fF) is sampled in the hold and again just before VPC rises in the next
//!   cycle (held), both >= 90 % / <= 10 % of the supply, its input rails keeping
//!   [`RESIDUAL_V`] after each fall until they are asserted again.

use crate::{deck::CORNERS, jobs::Job, Outcome};
use anyhow::{anyhow, Context, Result};
use olrow_flow::ns;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Power-clock period (ns).
pub const PERIOD_NS: f64 = 10.0;
/// Transient time step (ps).
pub const TSTEP_PS: f64 = 10.0;
/// Where in the DUT's hold (fraction of T/4) the outputs are sampled.
pub const SAMPLE_IN_HOLD: f64 = 0.9;
/// Asserted rail: at least this fraction of the VPC peak.
pub const HIGH_FRAC: f64 = 0.9;
/// Non-asserted rail: at most this fraction of the VPC peak.
pub const LOW_FRAC: f64 = 0.1;
/// How many times the whole vector sequence is run.
pub const PASSES: usize = 2;
/// The bench template under bench/.
/// The library whose x1 buffer loads the outputs.
const LIB: &str = "olrow_pfal";
pub const TEMPLATE: &str = "pfal_tran.sp";

/// Which side of a power-clocked cell is static (one pin per bit at VPWR/VGND levels) instead
/// of a dual-rail pair: the interface cells between static logic and a PFAL pipeline.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Io {
    /// Dual-rail inputs and output (every PFAL logic cell).
    DualRail,
    /// Static inputs (`s2p_1`): each changes while the cell's VPC is low; dual-rail output.
    StaticIn,
    /// Dual-rail inputs, static output (`p2s_1`): sampled while VPC rises, held until the next
    /// rise.
    StaticOut,
}

/// A PFAL cell of the library: stem, input names (port order; dual-rail pairs `<X>_H`/`<X>_L`
/// unless `io` makes them static), output name, truth function (inputs in the order of
/// `inputs`), which side is static.
#[derive(Clone, Copy, Debug)]
pub struct Cell {
    pub stem: &'static str,
    pub inputs: &'static [&'static str],
    pub output: &'static str,
    pub f: fn(&[bool]) -> bool,
    pub io: Io,
}

fn maj(a: bool, b: bool, c: bool) -> bool {
    (a && b) || (c && (a || b))
}

/// The PFAL cells (phase 1 and their x2 drives).
pub const CELLS: &[Cell] = &[
    Cell { stem: "pbuf_1", inputs: &["A"], output: "Y", f: |v| v[0], io: Io::DualRail },
    Cell { stem: "pbuf_2", inputs: &["A"], output: "Y", f: |v| v[0], io: Io::DualRail },
    Cell { stem: "pbuf_4", inputs: &["A"], output: "Y", f: |v| v[0], io: Io::DualRail },
    Cell { stem: "pand2_1", inputs: &["A", "B"], output: "Y", f: |v| v[0] && v[1], io: Io::DualRail },
    Cell { stem: "por2_1", inputs: &["A", "B"], output: "Y", f: |v| v[0] || v[1], io: Io::DualRail },
    Cell { stem: "pxor2_1", inputs: &["A", "B"], output: "Y", f: |v| v[0] ^ v[1], io: Io::DualRail },
    Cell { stem: "pandxor_1", inputs: &["A", "B", "C"], output: "Y", f: |v| (v[0] && v[1]) ^ v[2], io: Io::DualRail },
    Cell { stem: "pmaj3_1", inputs: &["A", "B", "C"], output: "Y", f: |v| maj(v[0], v[1], v[2]), io: Io::DualRail },
    Cell { stem: "pxor3_1", inputs: &["A", "B", "C"], output: "Y", f: |v| v[0] ^ v[1] ^ v[2], io: Io::DualRail },
    Cell { stem: "s2p_1", inputs: &["A"], output: "Y", f: |v| v[0], io: Io::StaticIn },
    Cell { stem: "p2s_1", inputs: &["A"], output: "Y", f: |v| v[0], io: Io::StaticOut },
    Cell { stem: "pand2_2", inputs: &["A", "B"], output: "Y", f: |v| v[0] && v[1], io: Io::DualRail },
    Cell { stem: "por2_2", inputs: &["A", "B"], output: "Y", f: |v| v[0] || v[1], io: Io::DualRail },
    Cell { stem: "pxor2_2", inputs: &["A", "B"], output: "Y", f: |v| v[0] ^ v[1], io: Io::DualRail },
];

/// The cell of a stem.
pub fn find(stem: &str) -> Option<&'static Cell> {
    CELLS.iter().find(|c| c.stem == stem)
}

impl Cell {
    /// Every input vector in binary counting order (first input = most significant bit).
    pub fn vectors(&self) -> Vec<Vec<bool>> {
        let n = self.inputs.len();
        (0..1usize << n).map(|k| (0..n).map(|i| k >> (n - 1 - i) & 1 == 1).collect()).collect()
    }
    pub fn eval(&self, v: &[bool]) -> bool {
        (self.f)(v)
    }
    /// The input pins: a pin per static bit, both rails of a dual-rail bit.
    pub fn input_pins(&self) -> Vec<String> {
        self.inputs.iter().flat_map(|i| if self.io == Io::StaticIn { vec![i.to_string()] } else { vec![format!("{i}_H"), format!("{i}_L")] }).collect()
    }
    /// The output pins: the static output, or its two rails.
    pub fn output_pins(&self) -> Vec<String> {
        if self.io == Io::StaticOut {
            vec![self.output.to_string()]
        } else {
            vec![format!("{}_H", self.output), format!("{}_L", self.output)]
        }
    }
    /// "A=1 B=0" for a vector.
    pub fn show(&self, v: &[bool]) -> String {
        self.inputs.iter().zip(v).map(|(n, b)| format!("{n}={}", *b as u8)).collect::<Vec<_>>().join(" ")
    }
}

/// The hand-written schematic of a PFAL cell: cells/<stem>/<lib>__<stem>.cdl.
pub fn schematic(root: &Path, lib: &str, stem: &str) -> PathBuf {
    root.join("cells").join(stem).join(format!("{lib}__{stem}.cdl"))
}


/// Number of simulated cycles: every vector, `PASSES` times.
pub fn cycles(cell: &Cell) -> usize {
    cell.vectors().len() * PASSES
}

/// Sample time (ns) of cycle `n`: the DUT (phase 1) holds from n*T + T/2 to n*T + 3T/4.
pub fn sample_ns(n: usize) -> f64 {
    let q = PERIOD_NS / 4.0;
    n as f64 * PERIOD_NS + 2.0 * q + SAMPLE_IN_HOLD * q
}

/// Start of cycle `n`'s evaluation: the DUT's VPC starts to rise at n*T + T/4. What the
/// output rails still hold then (the residual of the previous cycle) is what the new
/// evaluation has to overcome.
pub fn eval_start_ns(n: usize) -> f64 {
    n as f64 * PERIOD_NS + PERIOD_NS / 4.0
}

/// The PWL source of one input rail, asserted in the cycles where `on(n)`.
fn rail_source(rail: &str, vdd: f64, ncyc: usize, tstop: f64, on: &dyn Fn(usize) -> bool) -> String {
    olrow_flow::pwl_source(rail, &olrow_flow::phase0_rail(PERIOD_NS, vdd, (0..ncyc).filter(|&n| on(n)), tstop))
}

/// The level a rail feeding a static-output cell keeps after each fall until it is asserted
/// again (V). A PFAL rail keeps a residual after its ramp-down (0.44-0.64 V at tt, see the
/// Liberty header); a real driver discharges it when its other rail rises, the bench keeps it
/// (the worst case for the sampling stacks: the old rail still conducts while the new one is
/// sampled). p2s_1's schematic passes up to 0.7 V at every corner (0.75 V fails at ss).
pub const RESIDUAL_V: f64 = 0.7;

/// A phase-0 rail that falls to [`RESIDUAL_V`] instead of 0 V and keeps it (from its first
/// assertion on).
fn residual_rail(rail: &str, vdd: f64, ncyc: usize, tstop: f64, on: &dyn Fn(usize) -> bool) -> String {
    let q = PERIOD_NS / 4.0;
    let mut pts: Vec<(f64, f64)> = vec![(0.0, 0.0)];
    for n in (0..ncyc).filter(|&n| on(n)) {
        let t0 = n as f64 * PERIOD_NS;
        let lo = pts.last().map_or(0.0, |p| p.1);
        pts.extend([(t0, lo), (t0 + q, vdd), (t0 + 2.0 * q, vdd), (t0 + 3.0 * q, RESIDUAL_V)]);
    }
    pts.retain(|p| p.0 <= tstop);
    let last = pts.last().map_or(0.0, |p| p.1);
    pts.dedup_by(|b, a| b.0 <= a.0);
    pts.push((tstop, last));
    olrow_flow::pwl_source(rail, &pts)
}

/// Edge time (ns) of a static input: its 50 % crossing lies where a phase-0 rail's does (T/8
/// into the cycle, while the DUT's VPC is low).
const STATIC_EDGE_NS: f64 = 0.1;

/// The PWL source of a static input: in cycle n at level `on(n)`, each change centred on
/// nT + T/8.
fn static_source(pin: &str, vdd: f64, ncyc: usize, tstop: f64, on: impl Fn(usize) -> bool) -> String {
    let levels: Vec<bool> = (0..ncyc).map(on).collect();
    let mut pts = olrow_flow::static_levels(&levels, vdd, STATIC_EDGE_NS, |n| n as f64 * PERIOD_NS + PERIOD_NS / 8.0 - STATIC_EDGE_NS / 2.0);
    let last = pts.last().map_or(0.0, |p| p.1);
    pts.push((tstop, last));
    olrow_flow::pwl_source(pin, &pts)
}

/// Sample time (ns) of a static output's held value in cycle `n`: just before VPC rises in
/// cycle n + 1 (the next vector's rails are up, the sampling stacks still off).
pub fn held_ns(n: usize) -> f64 {
    (n + 1) as f64 * PERIOD_NS + PERIOD_NS / 4.0 - 0.1
}

/// The deck for `cell` as subcircuit `subckt` of `netlist` at `corner` (name, temp C, supply V).
pub fn render_deck(cell: &Cell, netlist: &Path, subckt: &str, corner: (&str, f64, f64)) -> Result<String> {
    render_deck_with(cell, netlist, subckt, corner, true)
}

/// `render_deck`, with (`pfal_load`) or without the x1 buffer loading each output rail (the
/// 5 fF stay): without it the energy is defined as in the Liberty (capacitive load).
pub fn render_deck_with(cell: &Cell, netlist: &Path, subckt: &str, corner: (&str, f64, f64), pfal_load: bool) -> Result<String> {
    let (cname, temp, vdd) = corner;
    let vecs = cell.vectors();
    let ncyc = cycles(cell);
    let q = PERIOD_NS / 4.0;
    let tstop = ncyc as f64 * PERIOD_NS + 2.0 * q;
    let mut inputs = vec![];
    let rail = if cell.io == Io::StaticOut { residual_rail } else { rail_source };
    for (i, inp) in cell.inputs.iter().enumerate() {
        let v = &vecs;
        if cell.io == Io::StaticIn {
            inputs.push(static_source(inp, vdd, ncyc, tstop, |n| v[n % v.len()][i]));
            continue;
        }
        inputs.push(rail(&format!("{inp}_H"), vdd, ncyc, tstop, &|n: usize| v[n % v.len()][i]));
        inputs.push(rail(&format!("{inp}_L"), vdd, ncyc, tstop, &|n: usize| !v[n % v.len()][i]));
    }
    let mut meas = vec![];
    for n in 0..ncyc {
        if cell.io == Io::StaticOut {
            meas.push(format!(".meas tran vy_{n} FIND v({}) AT={}", cell.output, ns(sample_ns(n))));
            meas.push(format!(".meas tran vyh_{n} FIND v({}) AT={}", cell.output, ns(held_ns(n))));
            continue;
        }
        for r in ["H", "L"] {
            meas.push(format!(".meas tran v{}_{n} FIND v({}_{r}) AT={}", r.to_lowercase(), cell.output, ns(sample_ns(n))));
            meas.push(format!(".meas tran r{}_{n} FIND v({}_{r}) AT={}", r.to_lowercase(), cell.output, ns(eval_start_ns(n))));
        }
    }
    let mut pins: Vec<(String, String)> = cell.input_pins().into_iter().map(|p| (p.clone(), p)).collect();
    let outs = cell.output_pins();
    let nodes: Vec<&str> = if cell.io == Io::StaticOut { vec!["Y"] } else { vec!["Y_H", "Y_L"] };
    pins.extend(outs.iter().zip(&nodes).map(|(p, n)| (p.clone(), n.to_string())));
    for (p, n) in [("VPC", "VPC1"), ("VPWR", "VPWR"), ("VGND", "VGND")] {
        pins.push((p.into(), n.into()));
    }
    let pr: Vec<(&str, &str)> = pins.iter().map(|(a, b)| (a.as_str(), b.as_str())).collect();
    let dut = olrow_flow::instance_by_pins("Xdut", netlist, subckt, &pr)?;
    let first_measured = (ncyc - vecs.len()) as f64 * PERIOD_NS + q;
    // The load is the library's own x1 buffer schematic (included once if it is the DUT).
    let (t, _) = olrow_tech::ours()?;
    let load = olrow_tech::schematic(&t, &schematic(&olrow_tech::root(), LIB, "pbuf_1"))?;
    let same = netlist.canonicalize().ok() == load.canonicalize().ok();
    let load_include = if same { "* (the load's schematic is the DUT's netlist)".to_string() } else { format!(".include \"{}\"", load.display()) };
    let xload = match (pfal_load, cell.io) {
        (_, Io::StaticOut) => "* static output: 5 fF only",
        (true, _) => "Xload Y_H Y_L LY_H LY_L VPC2 VPWR VGND VPWR VGND olrow_pfal__pbuf_1",
        (false, _) => "* no PFAL load: capacitors only",
    };
    let loads: Vec<String> = nodes.iter().map(|n| format!("Cw{} {n} 0 5f", n.to_lowercase().replace('_', ""))).collect();
    let vars: BTreeMap<&str, String> = [
        ("CELL", subckt.to_string()),
        ("LOAD_INCLUDE", load_include),
        ("XLOAD", xload.to_string()),
        ("LOADS", loads.join("\n")),
        ("NETLIST", netlist.display().to_string()),
        ("CORNER", cname.to_string()),
        ("LIB", olrow_flow::combined_lib().display().to_string()),
        ("TEMP", temp.to_string()),
        ("VDD", vdd.to_string()),
        ("PERIOD", ns(PERIOD_NS)),
        ("QUARTER", ns(q)),
        ("HALF", ns(2.0 * q)),
        ("NCYCLES", ncyc.to_string()),
        ("TSTEP", format!("{TSTEP_PS}p")),
        ("TSTOP", ns(tstop)),
        ("E_FROM", ns(first_measured)),
        ("E_TO", ns(ncyc as f64 * PERIOD_NS + q)),
        ("INPUTS", inputs.join("\n")),
        ("MEAS", meas.join("\n")),
        ("DUT", dut),
    ]
    .into_iter()
    .collect();
    let p = olrow_tech::root().join("bench").join(TEMPLATE);
    let text = std::fs::read_to_string(&p).with_context(|| format!("reading bench template {}", p.display()))?;
    crate::deck::render(&text, &vars)
}

/// The digital twin of `render_deck`'s sources for the Verilog model, at the 50 % crossings:
/// an asserted input rail of cycle n rises at nT + T/8 and falls at nT + 5T/8 (the phase-0
/// trapezoid), VPC rises at nT + 3T/8 and falls at nT + 7T/8 (phase 1); the outputs are
/// sampled at `sample_ns(n)`.
pub fn stimulus(cell: &Cell) -> crate::model::Stimulus {
    let q = PERIOD_NS / 4.0;
    let vecs = cell.vectors();
    let mut s = crate::model::Stimulus::default();
    s.inputs = cell.input_pins();
    s.inputs.push("VPC".into());
    s.outputs = cell.output_pins();
    for n in 0..cycles(cell) {
        let t0 = n as f64 * PERIOD_NS;
        let v = &vecs[n % vecs.len()];
        for (i, inp) in cell.inputs.iter().enumerate() {
            if cell.io == Io::StaticIn {
                s.events.push((t0 + 0.5 * q, inp.to_string(), v[i]));
                continue;
            }
            // A rail's residual (static-output bench) stays under 50 %: it reads 0.
            let rail = format!("{inp}_{}", if v[i] { "H" } else { "L" });
            s.events.push((t0 + 0.5 * q, rail.clone(), true));
            s.events.push((t0 + 2.5 * q, rail, false));
        }
        s.events.push((t0 + 1.5 * q, "VPC".into(), true));
        s.events.push((t0 + 3.5 * q, "VPC".into(), false));
        s.samples.push(sample_ns(n));
        if cell.io == Io::StaticOut {
            s.samples.push(held_ns(n));
        }
    }
    s
}

/// The ngspice outputs of a corner run, digitized against the VPC peak (Y_H, Y_L per cycle), or
/// a static output against the supply (sampled and held, two samples per cycle).
pub fn spice_levels(cell: &Cell, run: &CornerRun) -> Result<crate::model::Levels> {
    let g = |k: &str| run.meas.get(k).copied().ok_or_else(|| anyhow!("no measurement {k}"));
    let d = crate::model::digitize;
    let mut out = vec![];
    for n in 0..cycles(cell) {
        if cell.io == Io::StaticOut {
            out.push(vec![d(g(&format!("vy_{n}"))?, run.vdd)]);
            out.push(vec![d(g(&format!("vyh_{n}"))?, run.vdd)]);
        } else {
            out.push(vec![d(g(&format!("vh_{n}"))?, run.vpc_peak), d(g(&format!("vl_{n}"))?, run.vpc_peak)]);
        }
    }
    Ok(out)
}

/// Runs the committed Verilog model of `name` on the bench's vectors (in `dir`) and compares
/// it with a corner run: (pass, detail).
pub fn model_check(cell: &Cell, name: &str, run: &CornerRun, dir: &Path) -> Result<(bool, String)> {
    let s = stimulus(cell);
    let model = crate::model::model_path(&olrow_tech::root(), name);
    let m = crate::model::simulate(&model, name, &s, dir)?;
    let c = crate::model::compare(&spice_levels(cell, run)?, &m)?;
    let vecs = cell.vectors();
    let per = if cell.io == Io::StaticOut { ["", " held"].as_slice() } else { [""].as_slice() };
    let labels: Vec<String> = (0..cycles(cell)).flat_map(|n| per.iter().map(move |w| (n, w))).map(|(n, w)| format!("cycle {n}{w} {}", cell.show(&vecs[n % vecs.len()]))).collect();
    Ok((c.pass(), format!("{}: {}", run.corner, c.detail(&s.outputs, &labels))))
}

/// One vector that failed.
#[derive(Clone, Debug)]
pub struct VectorFail {
    pub cycle: usize,
    pub vector: Vec<bool>,
    /// The expected output value.
    pub expect: bool,
    pub y_h: f64,
    pub y_l: f64,
    /// The wrong rail is asserted (the rail that should be high is under 50 % of the peak and
    /// the other over 50 %): a logic error, not a weak level.
    pub wrong: bool,
}

/// One corner's run.
#[derive(Clone, Debug)]
pub struct CornerRun {
    pub corner: String,
    pub vpc_peak: f64,
    /// The supply (VPWR), the reference of a static output's levels.
    pub vdd: f64,
    /// Mean energy drawn from VPC per cycle over the second pass (fJ).
    pub energy_fj: f64,
    /// Lowest asserted rail and highest non-asserted rail over all vectors (V).
    pub high_min: f64,
    pub low_max: f64,
    /// Highest output rail at the start of an evaluation (V), over every cycle after the first.
    pub residual_max: f64,
    pub fails: Vec<VectorFail>,
    /// Every measurement of the deck.
    pub meas: BTreeMap<String, f64>,
}

impl CornerRun {
    pub fn pass(&self) -> bool {
        self.fails.is_empty()
    }
    pub fn detail(&self, cell: &Cell) -> String {
        let n = cycles(cell);
        let mut s = format!(
            "{}: {}/{n} vectors ok (asserted >= {:.0} %, other <= {:.0} % of {} {:.3} V); asserted min {:.3} V, other max {:.3} V; residual at evaluation max {:.3} V; {:.2} fJ/cycle from VPC",
            self.corner,
            n - self.fails.len(),
            HIGH_FRAC * 100.0,
            LOW_FRAC * 100.0,
            if cell.io == Io::StaticOut { "the supply (static output: sampled and held)" } else { "VPC peak" },
            if cell.io == Io::StaticOut { self.vdd } else { self.vpc_peak },
            self.high_min,
            self.low_max,
            self.residual_max,
            self.energy_fj
        );
        let (a, b) = if cell.io == Io::StaticOut { ("sampled", "held") } else { ("_H", "_L") };
        for f in self.fails.iter().take(4) {
            s.push_str(&format!(
                "; FAIL cycle {} {} expect {}={}: {o}{a} {:.3} V, {o}{b} {:.3} V{}",
                f.cycle,
                cell.show(&f.vector),
                cell.output,
                f.expect as u8,
                f.y_h,
                f.y_l,
                if f.wrong { " (wrong output)" } else { " (weak level)" },
                o = cell.output
            ));
        }
        if self.fails.len() > 4 {
            s.push_str(&format!("; {} more failing vectors", self.fails.len() - 4));
        }
        s
    }
}

/// Judges a corner's measurements (as named by `render_deck`).
pub fn judge(cell: &Cell, corner: &str, m: &BTreeMap<String, f64>) -> Result<CornerRun> {
    let g = |k: &str| m.get(k).copied().ok_or_else(|| anyhow!("no measurement {k}"));
    let peak = g("vpc_peak")?;
    let vdd = if cell.io == Io::StaticOut { g("vpwr_level")? } else { peak };
    let vecs = cell.vectors();
    let (mut high_min, mut low_max) = (f64::INFINITY, f64::NEG_INFINITY);
    let mut fails = vec![];
    for n in 0..cycles(cell) {
        let v = &vecs[n % vecs.len()];
        let expect = cell.eval(v);
        let (y_h, y_l) = if cell.io == Io::StaticOut { (g(&format!("vy_{n}"))?, g(&format!("vyh_{n}"))?) } else { (g(&format!("vh_{n}"))?, g(&format!("vl_{n}"))?) };
        // A static output: the sample (y_h) and the held value before the next sample (y_l)
        // both at the expected level of the supply.
        let (hi, lo, full) = match (cell.io, expect) {
            (Io::StaticOut, true) => (y_h.min(y_l), 0.0, vdd),
            (Io::StaticOut, false) => (vdd, y_h.max(y_l), vdd),
            (_, true) => (y_h, y_l, peak),
            (_, false) => (y_l, y_h, peak),
        };
        high_min = high_min.min(hi);
        low_max = low_max.max(lo);
        if hi < HIGH_FRAC * full || lo > LOW_FRAC * full {
            let wrong = if cell.io == Io::StaticOut { [y_h, y_l].iter().any(|v| (*v > 0.5 * full) != expect) } else { hi < 0.5 * full && lo > 0.5 * full };
            fails.push(VectorFail { cycle: n, vector: v.clone(), expect, y_h, y_l, wrong });
        }
    }
    // Rails only: a static output has no residual to measure.
    let mut residual_max = 0.0f64;
    for n in (1..cycles(cell)).filter(|_| cell.io != Io::StaticOut) {
        residual_max = residual_max.max(g(&format!("rh_{n}"))?).max(g(&format!("rl_{n}"))?);
    }
    let energy_fj = g("e_vpc")? / vecs.len() as f64 * 1e15;
    Ok(CornerRun { corner: corner.into(), vpc_peak: peak, vdd, energy_fj, high_min, low_max, residual_max, fails, meas: m.clone() })
}

/// Renders, runs and judges one corner in `work/<label>_<corner>/`.
pub fn run_corner(cell: &Cell, netlist: &Path, subckt: &str, corner: (&str, f64, f64), label: &str, work: &Path) -> Result<CornerRun> {
    run_corner_with(cell, netlist, subckt, corner, label, work, true)
}

/// `run_corner` with or without the PFAL load (see `render_deck_with`).
pub fn run_corner_with(cell: &Cell, netlist: &Path, subckt: &str, corner: (&str, f64, f64), label: &str, work: &Path, pfal_load: bool) -> Result<CornerRun> {
    let deck = render_deck_with(cell, netlist, subckt, corner, pfal_load).with_context(|| format!("PFAL bench for {label}"))?;
    let dir = work.join(format!("{label}_{}", corner.0));
    olrow_flow::spice_init(&dir).with_context(|| format!("creating {}", dir.display()))?;
    let path = dir.join(TEMPLATE);
    std::fs::write(&path, deck)?;
    let m = olrow_flow::ngspice(&path, &dir)?;
    judge(cell, corner.0, &m).with_context(|| format!("{}", path.display()))
}

/// A job running one corner (for `crate::jobs::run_all`).
pub fn corner_job<'a>(cell: &'static Cell, netlist: PathBuf, subckt: String, corner: (&'static str, f64, f64), label: String, work: PathBuf) -> Job<'a, Result<CornerRun>> {
    (
        format!("pfal {label} {}", corner.0),
        Box::new(move || run_corner(cell, &netlist, &subckt, corner, &label, &work)),
    )
}

/// Runs `cell` as `subckt` of `netlist` at every corner of `deck::CORNERS` (in parallel).
pub fn check(cell: &'static Cell, netlist: &Path, subckt: &str, label: &str, work: &Path) -> Vec<Result<CornerRun>> {
    let jobs = CORNERS
        .iter()
        .map(|&c| corner_job(cell, netlist.to_path_buf(), subckt.to_string(), c, label.to_string(), work.to_path_buf()))
        .collect();
    crate::jobs::run_all("pfal", jobs).into_iter().map(|(_, r)| r).collect()
}

/// One outcome from a cell's corner runs: passes when every corner ran and passed.
pub fn outcome(cell: &Cell, target: &str, runs: &[Result<CornerRun>]) -> Outcome {
    let mut parts = vec![];
    let mut pass = !runs.is_empty();
    let mut values = BTreeMap::new();
    for r in runs {
        match r {
            Ok(c) => {
                pass &= c.pass();
                parts.push(c.detail(cell));
                values.insert(format!("{}.energy_fj", c.corner), c.energy_fj);
                values.insert(format!("{}.vpc_peak", c.corner), c.vpc_peak);
                values.insert(format!("{}.high_min", c.corner), c.high_min);
                values.insert(format!("{}.low_max", c.corner), c.low_max);
                values.insert(format!("{}.residual_max", c.corner), c.residual_max);
            }
            Err(e) => {
                pass = false;
                parts.push(format!("{e:#}"));
            }
        }
    }
    let mut o = Outcome::new("pfal_truth", target, pass, parts.join(" | "));
    o.values = values;
    o
}

/// Every PFAL cell's hand-written schematic at every corner, all corners of all cells run in
/// parallel; one outcome per cell.
pub fn schematic_outcomes(t: &olrow_tech::Template, work: &Path) -> Vec<Outcome> {
    let root = olrow_tech::root();
    let lib = t.library.name.clone();
    let mut jobs = vec![];
    for cell in CELLS {
        let name = format!("{lib}__{}", cell.stem);
        for &c in CORNERS.iter() {
            let sch = olrow_tech::schematic(t, &schematic(&root, &lib, cell.stem)).unwrap_or_else(|_| schematic(&root, &lib, cell.stem));
            jobs.push(corner_job(cell, sch, name.clone(), c, name.clone(), work.to_path_buf()));
        }
    }
    let mut res = crate::jobs::run_all("pfal schematic", jobs).into_iter().map(|(_, r)| r);
    CELLS
        .iter()
        .map(|cell| {
            let runs: Vec<_> = CORNERS.iter().map(|_| res.next().unwrap()).collect();
            outcome(cell, &format!("{lib}__{}", cell.stem), &runs)
        })
        .collect()
}

#[cfg(test)]
mod unit {
    use super::*;

    #[test]
    fn truth_tables() {
        let c = find("pandxor_1").unwrap();
        let v = c.vectors();
        assert_eq!(v.len(), 8);
        assert_eq!(v[4], [true, false, false]);
        let ones: Vec<bool> = v.iter().map(|x| c.eval(x)).collect();
        // (A.B) xor C over ABC = 000..111
        assert_eq!(ones, [false, true, false, true, false, true, true, false]);
        let m = find("pmaj3_1").unwrap();
        assert_eq!(m.vectors().iter().filter(|x| m.eval(x)).count(), 4);
        let x = find("pxor3_1").unwrap();
        assert_eq!(x.vectors().iter().filter(|v| x.eval(v)).count(), 4);
    }

    #[test]
    fn judging() {
        let c = find("pand2_1").unwrap();
        let mut m: BTreeMap<String, f64> = [("vpc_peak".to_string(), 1.8), ("e_vpc".to_string(), 4e-14)].into_iter().collect();
        for n in 0..cycles(c) {
            let e = c.eval(&c.vectors()[n % 4]);
            m.insert(format!("vh_{n}"), if e { 1.79 } else { 0.01 });
            m.insert(format!("vl_{n}"), if e { 0.01 } else { 1.79 });
            // The first cycle has no previous one: its level is not a residual.
            m.insert(format!("rh_{n}"), if n == 0 { 0.9 } else { 0.1 });
            m.insert(format!("rl_{n}"), 0.2 + n as f64 * 0.01);
        }
        let r = judge(c, "tt", &m).unwrap();
        assert!(r.pass(), "{}", r.detail(c));
        assert!((r.energy_fj - 10.0).abs() < 1e-9);
        assert!((r.residual_max - (0.2 + (cycles(c) - 1) as f64 * 0.01)).abs() < 1e-9);
        // A weak level fails without being a wrong output; swapped rails are a wrong output.
        m.insert("vh_3".into(), 1.5);
        m.insert("vl_1".into(), 1.5);
        let r = judge(c, "tt", &m).unwrap();
        assert_eq!(r.fails.len(), 2);
        assert!(!r.fails[0].wrong && !r.fails[1].wrong);
        m.insert("vl_1".into(), 0.0);
        m.insert("vh_1".into(), 1.7);
        m.insert("vh_3".into(), 1.79);
        let r = judge(c, "tt", &m).unwrap();
        assert_eq!(r.fails.len(), 1);
        assert!(r.fails[0].wrong && r.fails[0].cycle == 1);
        m.remove("vl_0");
        assert!(judge(c, "tt", &m).is_err());
    }
}
