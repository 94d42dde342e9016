//! Characterization of the library with ngspice on the RC-extracted placements (`tb_<cell>`,
//! the cell between taps) at tt (25 C, 1.8 V) and ss (100 C, 1.6 V), and the Liberty written
//! from the measurements.
//!
//! * PFAL cells: arcs from VPC (50 %) to each output rail (50 %), over VPC ramp time x output
//!   load ([`PFAL_RAMPS_NS`] x [`LOADS_FF`]); the Liberty index is the VPC transition at the
//!   library's 20/80 % thresholds (0.6 x the 0-100 % ramp). Energy drawn from VPC per cycle, per
//!   vector class (f = 1, f = 0). Input rail capacitance from the charge of a step with VPC low.
//! * CMOS logic cells (inv, buf): NLDM over input slew (20-80 %) x load ([`CMOS_SLEWS_PS`] x
//!   [`LOADS_FF`]).
//! * One deck per cell and corner, one DUT instance per grid point; jobs over cells on `nproc`.

pub mod constraint;
pub mod liberty;
pub mod report;
pub mod resim;

use olrow_flow::ns as n;
use anyhow::{anyhow, Context, Result};
use olrow_flow::ExtractMode;
use olrow_signoff::{jobs, pfal, sims};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub const PFAL_RAMPS_NS: [f64; 3] = [1.0, 2.5, 5.0];
pub const CMOS_SLEWS_PS: [f64; 3] = [50.0, 200.0, 800.0];
pub const LOADS_FF: [f64; 3] = [2.0, 5.0, 15.0];
/// The energy-vs-ramp sweep (PFAL, tt): VPC ramps (ns) at the grid's middle load.
pub const SWEEP_RAMPS_NS: [f64; 7] = [0.5, 1.0, 2.5, 5.0, 10.0, 20.0, 50.0];
pub const SWEEP_LOAD_FF: f64 = LOADS_FF[1];
/// PFAL clock: period and hold (ns); VPC starts rising this long into each cycle, leaving
/// room for the inputs' rise (one ramp, at most 5 ns) before it.
pub const PFAL_PERIOD_NS: f64 = 20.0;
pub const PFAL_HOLD_NS: f64 = 2.5;
pub const PFAL_VPC_START_NS: f64 = 6.0;
/// What a PFAL transition's 0 % is (the Liberty header states it): a rail that keeps a
/// residual near |Vtp| after VPC has fallen never crosses 20 % of the supply, so counting
/// crossings from 0 V would pair crossings of different cycles.
pub const PFAL_TR_REF: &str = "20-80 % of the swing between the supply (100 %) and the rail's own low level (0 %), both crossings in the same cycle: rising, the level the rail holds when VPC starts to rise (the previous cycle's residual, near 0 V when it was discharged); falling, the level it keeps 0.75 ns after VPC has fallen to 0 (its residual)";
pub const TSTEP_PS: f64 = 10.0;
/// Slew thresholds (fraction of the supply) and the delay threshold.
pub const SLEW_LO: f64 = 0.2;
pub const SLEW_HI: f64 = 0.8;
/// Re-simulation tolerance of the check (relative).
pub const RESIM_TOL: f64 = 0.10;

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Arc {
    pub related: String,
    pub output: String,
    /// "rising_edge" (PFAL, from VPC), "positive_unate" or "negative_unate" (CMOS).
    pub sense: String,
    /// [index1][index2], ns.
    pub cell_rise: Vec<Vec<f64>>,
    pub cell_fall: Vec<Vec<f64>>,
    pub rise_tr: Vec<Vec<f64>>,
    pub fall_tr: Vec<Vec<f64>>,
    /// Energy per cycle from VPC (fJ) of the vector class that asserts this output (PFAL).
    #[serde(default)]
    pub energy_fj: Vec<Vec<f64>>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct CellData {
    pub cell: String,
    pub kind: String,
    /// Index 1: VPC transition (PFAL) or input slew (CMOS) at 20/80 %, ns; index 2: load, pF.
    pub index1_ns: Vec<f64>,
    pub index2_pf: Vec<f64>,
    pub arcs: Vec<Arc>,
    /// Input pin capacitance, pF.
    pub pin_cap_pf: BTreeMap<String, f64>,
    /// PFAL: the power-clock load (pF) per grid point [ramp][load]: VPC's charge over its
    /// rising ramp / the swing (mean of the two vector classes). The Liberty's VPC
    /// capacitance is the middle point's.
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub vpc_cap_pf: Vec<Vec<f64>>,
    /// PFAL, tt only: (VPC ramp ns, energy per cycle fJ) at load [`SWEEP_LOAD_FF`] over
    /// [`SWEEP_RAMPS_NS`], the mean of the two vector classes (the datasheet's curve).
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub energy_vs_ramp: Vec<(f64, f64)>,
    /// PFAL: setup and hold (ns) of each input rail against VPC rising, measured at
    /// `constraint::POINT` only.
    #[serde(default, skip_serializing_if = "BTreeMap::is_empty")]
    pub setup_ns: BTreeMap<String, f64>,
    #[serde(default, skip_serializing_if = "BTreeMap::is_empty")]
    pub hold_ns: BTreeMap<String, f64>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct CornerData {
    pub corner: String,
    pub temp: f64,
    pub vdd: f64,
    pub cells: Vec<CellData>,
}

/// The committed measurement data: lib/<lib>.char.json.
pub fn data_path(root: &Path, lib: &str) -> PathBuf {
    root.join("lib").join(format!("{lib}.char.json"))
}

pub fn load(root: &Path, lib: &str) -> Result<Vec<CornerData>> {
    let p = data_path(root, lib);
    let t = std::fs::read_to_string(&p).with_context(|| format!("reading {}", p.display()))?;
    Ok(serde_json::from_str(&t)?)
}

/// What a simulated cell is.
#[derive(Clone, Copy)]
pub enum Kind {
    Pfal(&'static pfal::Cell),
    Cmos { input: &'static str, output: &'static str, inverting: bool },
}

/// The characterized cells (stem, kind).
pub fn cells() -> Vec<(&'static str, Kind)> {
    let mut v: Vec<(&str, Kind)> = pfal::CELLS.iter().map(|c| (c.stem, Kind::Pfal(c))).collect();
    for (stem, t) in sims::TESTS {
        if let sims::Test::Logic { input, output, inverting } = t {
            v.push((stem, Kind::Cmos { input, output, inverting: *inverting }));
        }
    }
    v
}

/// A vector with f = 0 and one with f = 1 (the first of each in counting order).
pub fn class_vectors(c: &pfal::Cell) -> Option<(Vec<bool>, Vec<bool>)> {
    let vecs = c.vectors();
    Some((vecs.iter().find(|v| !c.eval(v))?.clone(), vecs.iter().find(|v| c.eval(v))?.clone()))
}

/// VPC starts rising this long into each cycle at VPC ramp `ramp` (ns): room for the inputs'
/// rise (one ramp) before it.
pub fn vpc_start(ramp: f64) -> f64 {
    PFAL_VPC_START_NS.max(ramp + 1.0)
}

/// Idle time left after VPC has fallen, before the next cycle (ns).
const PFAL_MIN_IDLE_NS: f64 = 1.5;

/// The power-clock period at VPC ramp `ramp` (ns): [`PFAL_PERIOD_NS`] on the Liberty grid,
/// longer where ramp up, hold, ramp down and the idle would not fit (the energy sweep).
pub fn period(ramp: f64) -> f64 {
    PFAL_PERIOD_NS.max(vpc_start(ramp) + 2.0 * ramp + PFAL_HOLD_NS + PFAL_MIN_IDLE_NS)
}

/// The four-phase input protocol (the input is the previous phase's output): in a cycle where
/// it is asserted, a rail rises over `ramp` ending as VPC starts to rise, holds through VPC's
/// rise, and falls during VPC's hold; (time ns, V) of one cycle starting at `t0`.
pub fn input_pulse(t0: f64, ramp: f64, vdd: f64) -> [(f64, f64); 4] {
    let d = t0 + vpc_start(ramp);
    [(d - ramp, 0.0), (d, vdd), (d + ramp, vdd), (d + ramp + PFAL_HOLD_NS, 0.0)]
}

/// PWL points of a rail asserted in the cycles where `on`.
fn rail_pwl(on: &[bool], ramp: f64, vdd: f64) -> String {
    let mut pts = vec![(0.0, 0.0)];
    for (i, _) in on.iter().enumerate().filter(|x| *x.1) {
        pts.extend(input_pulse(i as f64 * period(ramp), ramp, vdd));
    }
    pts.push((on.len() as f64 * period(ramp), 0.0));
    pts.iter().map(|(t, v)| format!("{} {v}", n(*t))).collect::<Vec<_>>().join(" ")
}

/// A grid point: (index1 value in the source's own terms: ramp ns or slew ps, load fF).
pub type Point = (f64, f64);

/// A deck's parts: instance lines, `.meas` lines, `.control` measurement lines and tstop (ns).
#[derive(Default)]
struct Parts {
    body: Vec<String>,
    meas: Vec<String>,
    control: Vec<String>,
    tstop: f64,
}

/// Distinct ramps of `points`, in order.
fn ramps_of(points: &[Point]) -> Vec<f64> {
    let mut ramps: Vec<f64> = vec![];
    for &(r, _) in points {
        if !ramps.contains(&r) {
            ramps.push(r);
        }
    }
    ramps
}

/// The measurements of one output rail `y` of DUT `k` in cycle `cyc` (1-based) at `ramp`.
/// Delays 50 % -> 50 % inside the cycle (TD = its start). Transitions inside the same cycle,
/// 20-80 % of the swing between the supply and the rail's own low level (see [`PFAL_TR_REF`]):
/// on the way up the level the rail holds when VPC starts rising, on the way down the level it
/// keeps once VPC has fallen. VPC's charge over its rising ramp gives the power-clock load.
fn pfal_rail_meas(p: &mut Parts, k: usize, r: &str, cyc: usize, ramp: f64, vdd: f64) {
    let (vh, y, per) = (vdd / 2.0, format!("v(Y{}{k})", r.to_uppercase()), period(ramp));
    let c0 = (cyc - 1) as f64 * per;
    let (up, down, low) = (c0 + vpc_start(ramp), c0 + vpc_start(ramp) + ramp + PFAL_HOLD_NS, c0 + vpc_start(ramp) + 2.0 * ramp + PFAL_HOLD_NS);
    p.meas.push(format!(".meas tran dr{r}_{k} TRIG v(VPC{k}) VAL={vh} RISE=1 TD={} TARG {y} VAL={vh} RISE=1 TD={}", n(c0), n(c0)));
    p.meas.push(format!(".meas tran df{r}_{k} TRIG v(VPC{k}) VAL={vh} FALL=1 TD={} TARG {y} VAL={vh} FALL=1 TD={}", n(up), n(up)));
    p.meas.push(format!(".meas tran e{r}_{k} INTEG par('-v(VPC{k})*i(Vvpc{k})') FROM={} TO={}", n(c0), n(c0 + per)));
    p.meas.push(format!(".meas tran q{r}_{k} INTEG i(Vvpc{k}) FROM={} TO={}", n(up), n(up + ramp)));
    let c = &mut p.control;
    c.push(format!("meas tran b{r}_{k} FIND {y} AT={}", n(up)));
    c.push(format!("meas tran z{r}_{k} FIND {y} AT={}", n((low + PFAL_MIN_IDLE_NS / 2.0).min(c0 + per))));
    for (nm, base) in [("r", format!("b{r}_{k}")), ("f", format!("z{r}_{k}"))] {
        c.push(format!("let lo{nm} = {base} + {SLEW_LO} * ({vdd} - {base})"));
        c.push(format!("let hi{nm} = {base} + {SLEW_HI} * ({vdd} - {base})"));
    }
    c.push(format!("meas tran tr{r}_{k} TRIG {y} VAL=$&lor RISE=1 TD={} TARG {y} VAL=$&hir RISE=1 TD={}", n(up), n(up)));
    c.push(format!("meas tran tf{r}_{k} TRIG {y} VAL=$&hif FALL=1 TD={} TARG {y} VAL=$&lof FALL=1 TD={}", n(down), n(down)));
}

/// The PFAL deck parts: per grid point a DUT with its own power clock, the input rails per
/// ramp (three cycles: f = 0 warm-up, f = 1, f = 0), and the input-capacitance probe.
fn pfal_parts(c: &pfal::Cell, cell: &str, netlist: &Path, top: &str, vdd: f64, points: &[Point]) -> Result<Parts> {
    let (v0, v1) = class_vectors(c).ok_or_else(|| anyhow!("{cell}: needs vectors with f = 1 and f = 0"))?;
    let seq = [&v0, &v1, &v0];
    let ramps = ramps_of(points);
    let mut p = Parts { tstop: ramps.iter().map(|&r| seq.len() as f64 * period(r)).fold(0.0, f64::max), ..Default::default() };
    for (ri, &ramp) in ramps.iter().enumerate() {
        for (i, inp) in c.inputs.iter().enumerate() {
            for (r, pol) in [("H", true), ("L", false)] {
                let on: Vec<bool> = seq.iter().map(|v| v[i] == pol).collect();
                p.body.push(format!("V{inp}_{r}_{ri} {inp}_{r}_{ri} 0 PWL({})", rail_pwl(&on, ramp, vdd)));
            }
        }
    }
    for (k, &(ramp, load)) in points.iter().enumerate() {
        let ri = ramps.iter().position(|&r| r == ramp).unwrap();
        p.body.push(format!("Vvpc{k} VPC{k} 0 PULSE(0 {vdd} {} {r} {r} {} {})", n(vpc_start(ramp)), n(PFAL_HOLD_NS), n(period(ramp)), r = n(ramp)));
        let mut pins: Vec<(String, String)> = c.inputs.iter().flat_map(|inp| ["H", "L"].map(|r| (format!("{inp}_{r}"), format!("{inp}_{r}_{ri}")))).collect();
        for r in ["H", "L"] {
            pins.push((format!("{}_{r}", c.output), format!("Y{r}{k}")));
            p.body.push(format!("C{r}{k} Y{r}{k} 0 {load}f"));
        }
        p.body.push(dut(&format!("Xd{k}"), netlist, top, pins, &format!("VPC{k}"))?);
        // Cycle 2 asserts Y_H, cycle 3 Y_L (cycle 1 warms up: the residual state of a
        // previous cycle is part of the energy).
        for (r, cyc) in [("h", 2usize), ("l", 3)] {
            pfal_rail_meas(&mut p, k, r, cyc, ramp, vdd);
        }
    }
    pfal_probe(&mut p, c, netlist, top, vdd)?;
    Ok(p)
}

/// A DUT instance: `pins` plus VPC on `vpc` and the supplies.
fn dut(name: &str, netlist: &Path, top: &str, mut pins: Vec<(String, String)>, vpc: &str) -> Result<String> {
    for (p, q) in [("VPC", vpc), ("VPWR", "VPWR"), ("VGND", "VGND")] {
        pins.push((p.into(), q.into()));
    }
    let pr: Vec<(&str, &str)> = pins.iter().map(|(a, b)| (a.as_str(), b.as_str())).collect();
    olrow_flow::instance_by_pins(name, netlist, top, &pr)
}

/// Probe: VPC low, each input rail stepped alone (its charge gives the pin capacitance).
fn pfal_probe(p: &mut Parts, c: &pfal::Cell, netlist: &Path, top: &str, vdd: f64) -> Result<()> {
    let mut pins: Vec<(String, String)> = vec![];
    for inp in c.inputs {
        for r in ["H", "L"] {
            let q = format!("{inp}_{r}");
            p.body.push(format!("Vp_{q} P_{q} 0 PWL(0 0 1n 0 1.1n {vdd})"));
            p.meas.push(format!(".meas tran q_{} INTEG i(Vp_{q}) FROM=0.9n TO=4n", q.to_lowercase()));
            pins.push((q.clone(), format!("P_{q}")));
        }
    }
    for r in ["H", "L"] {
        pins.push((format!("{}_{r}", c.output), format!("PY{r}")));
        p.body.push(format!("CP{r} PY{r} 0 1f"));
    }
    p.body.push("Vpcp PVPC 0 0".into());
    p.body.push(dut("Xprobe", netlist, top, pins, "PVPC")?);
    Ok(())
}

/// The CMOS deck parts: per grid point an input ramp up and down, the output loaded.
fn cmos_parts(input: &str, output: &str, netlist: &Path, top: &str, vdd: f64, points: &[Point]) -> Result<Parts> {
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

/// The deck of `kind` on `netlist` (subckt `top`) over `points`. `extra_control`: lines run
/// after the transient (the re-measurement writes waveforms with them).
pub fn deck(kind: Kind, cell: &str, netlist: &Path, top: &str, corner: (&str, f64, f64), points: &[Point]) -> Result<String> {
    deck_with(kind, cell, netlist, top, corner, points, &[])
}

pub fn deck_with(kind: Kind, cell: &str, netlist: &Path, top: &str, corner: (&str, f64, f64), points: &[Point], extra_control: &[String]) -> Result<String> {
    let (cname, temp, vdd) = corner;
    let (p, tmpl) = match kind {
        Kind::Pfal(c) => (pfal_parts(c, cell, netlist, top, vdd, points)?, "char_pfal.sp"),
        Kind::Cmos { input, output, .. } => (cmos_parts(input, output, netlist, top, vdd, points)?, "char_cmos.sp"),
    };
    let mut control = p.control;
    control.extend(extra_control.iter().cloned());
    let vars: BTreeMap<&str, String> = [
        ("CELL", cell.to_string()),
        ("NETLIST", netlist.display().to_string()),
        ("CORNER", cname.to_string()),
        ("LIB", olrow_flow::combined_lib().display().to_string()),
        ("TEMP", temp.to_string()),
        ("VDD", vdd.to_string()),
        ("PERIOD", n(PFAL_PERIOD_NS)),
        ("HOLD", n(PFAL_HOLD_NS)),
        ("TSTEP", format!("{TSTEP_PS}p")),
        ("TSTOP", n(p.tstop)),
        ("BODY", p.body.join("\n")),
        ("MEAS", p.meas.join("\n")),
        ("CONTROL", control.join("\n")),
    ]
    .into_iter()
    .collect();
    let path = olrow_tech::root().join("bench").join(tmpl);
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    sims::render(&text, &vars)
}

/// The full grid of a kind (row-major: index1 outer, load inner).
pub fn grid(kind: Kind) -> Vec<Point> {
    let i1: &[f64] = match kind {
        Kind::Pfal(_) => &PFAL_RAMPS_NS,
        Kind::Cmos { .. } => &CMOS_SLEWS_PS,
    };
    i1.iter().flat_map(|&a| LOADS_FF.iter().map(move |&l| (a, l))).collect()
}

fn table(m: &BTreeMap<String, f64>, key: &str, k0: usize, rows: usize, cols: usize, scale: f64) -> Result<Vec<Vec<f64>>> {
    (0..rows)
        .map(|i| (0..cols).map(|j| m.get(&format!("{key}_{}", k0 + i * cols + j)).map(|x| x * scale).ok_or_else(|| anyhow!("no measurement {key}_{}", i * cols + j))).collect())
        .collect()
}

/// Runs `kind` over `points` (rows x cols) on an extracted netlist; returns the cell's data.
pub fn run_points(kind: Kind, cell: &str, netlist: &Path, top: &str, corner: (&str, f64, f64), points: &[Point], rows: usize, work: &Path) -> Result<CellData> {
    let cols = points.len() / rows;
    let text = deck(kind, cell, netlist, top, corner, points)?;
    let dir = run_dir(work, cell, corner.0);
    olrow_flow::spice_init(&dir)?;
    let path = dir.join("char.sp");
    std::fs::write(&path, text)?;
    let m = olrow_flow::ngspice(&path, &dir)?;
    let vdd = corner.2;
    let i2: Vec<f64> = points.iter().take(cols).map(|p| round(p.1 / 1000.0)).collect();
    let mut pin_cap = BTreeMap::new();
    let mut vpc_cap = vec![];
    let (i1, arcs) = match kind {
        Kind::Pfal(c) => {
            let i1: Vec<f64> = points.iter().step_by(cols).map(|p| round(p.0 * (SLEW_HI - SLEW_LO))).collect();
            for inp in c.inputs {
                for r in ["H", "L"] {
                    let q = m.get(&format!("q_{}_{}", inp.to_lowercase(), r.to_lowercase())).ok_or_else(|| anyhow!("no q_{inp}_{r}"))?;
                    pin_cap.insert(format!("{inp}_{r}"), round(-q / vdd * 1e12));
                }
            }
            let mut arcs = vec![];
            for r in ["h", "l"] {
                arcs.push(Arc {
                    related: "VPC".into(),
                    output: format!("{}_{}", c.output, r.to_uppercase()),
                    sense: "rising_edge".into(),
                    cell_rise: table(&m, &format!("dr{r}"), 0, rows, cols, 1e9)?,
                    cell_fall: table(&m, &format!("df{r}"), 0, rows, cols, 1e9)?,
                    rise_tr: table(&m, &format!("tr{r}"), 0, rows, cols, 1e9)?,
                    fall_tr: table(&m, &format!("tf{r}"), 0, rows, cols, 1e9)?,
                    energy_fj: table(&m, &format!("e{r}"), 0, rows, cols, 1e15)?,
                });
            }
            vpc_cap = vpc_load(&m, rows, cols, vdd)?;
            (i1, arcs)
        }
        Kind::Cmos { input, output, inverting } => {
            let i1: Vec<f64> = points.iter().step_by(cols).map(|p| round(p.0 / 1000.0)).collect();
            let q = m.get("q_in").ok_or_else(|| anyhow!("no q_in"))?;
            pin_cap.insert(input.to_string(), round(-q / vdd * 1e12));
            // Input rise gives the output's fall when inverting.
            let (rise_key, fall_key) = if inverting { ("din_f", "din_r") } else { ("din_r", "din_f") };
            let arc = Arc {
                related: input.into(),
                output: output.into(),
                sense: if inverting { "negative_unate" } else { "positive_unate" }.into(),
                cell_rise: table(&m, rise_key, 0, rows, cols, 1e9)?,
                cell_fall: table(&m, fall_key, 0, rows, cols, 1e9)?,
                rise_tr: table(&m, "tr", 0, rows, cols, 1e9)?,
                fall_tr: table(&m, "tf", 0, rows, cols, 1e9)?,
                energy_fj: vec![],
            };
            (i1, vec![arc])
        }
    };
    let kname = if matches!(kind, Kind::Pfal(_)) { "pfal" } else { "cmos" };
    let mut d = CellData { cell: cell.into(), kind: kname.into(), index1_ns: i1, index2_pf: i2, arcs, pin_cap_pf: pin_cap, vpc_cap_pf: vpc_cap, energy_vs_ramp: vec![], setup_ns: BTreeMap::new(), hold_ns: BTreeMap::new() };
    for a in &mut d.arcs {
        for t in [&mut a.cell_rise, &mut a.cell_fall, &mut a.rise_tr, &mut a.fall_tr, &mut a.energy_fj] {
            for row in t.iter_mut() {
                for x in row.iter_mut() {
                    *x = round(*x);
                }
            }
        }
    }
    Ok(d)
}

/// Energy per cycle (fJ, mean of the two vector classes) over [`SWEEP_RAMPS_NS`] at
/// [`SWEEP_LOAD_FF`]: the same deck and measurements as the grid, one DUT per ramp.
pub fn energy_sweep(kind: Kind, cell: &str, netlist: &Path, top: &str, corner: (&str, f64, f64), work: &Path) -> Result<Vec<(f64, f64)>> {
    let pts: Vec<Point> = SWEEP_RAMPS_NS.iter().map(|&r| (r, SWEEP_LOAD_FF)).collect();
    let d = run_points(kind, cell, netlist, top, corner, &pts, pts.len(), &work.join("sweep"))?;
    Ok(SWEEP_RAMPS_NS.iter().enumerate().map(|(i, &r)| (r, round(d.arcs.iter().map(|a| a.energy_fj[i][0]).sum::<f64>() / d.arcs.len() as f64))).collect())
}

/// The power-clock load (pF) per grid point: VPC's charge over its rising ramp / the swing, the
/// mean of the cycle asserting Y_H and the one asserting Y_L.
fn vpc_load(m: &BTreeMap<String, f64>, rows: usize, cols: usize, vdd: f64) -> Result<Vec<Vec<f64>>> {
    let (h, l) = (table(m, "qh", 0, rows, cols, 1e12)?, table(m, "ql", 0, rows, cols, 1e12)?);
    Ok(h.iter().zip(&l).map(|(a, b)| a.iter().zip(b).map(|(x, y)| round(-(x + y) / 2.0 / vdd)).collect()).collect())
}

/// Rounds to 5 significant digits (stable committed text).
pub fn round(x: f64) -> f64 {
    if x == 0.0 {
        return 0.0;
    }
    let e = 4 - x.abs().log10().floor() as i32;
    let f = 10f64.powi(e);
    (x * f).round() / f
}

/// One simulation job's result.
enum Part {
    Grid(CellData),
    Sweep(Vec<(f64, f64)>),
    Constraints(BTreeMap<String, constraint::SetupHold>),
}

/// Relative cost of a cell's simulations (its input count): the pool takes the costliest first.
fn weight(kind: Kind) -> usize {
    match kind {
        Kind::Pfal(c) => c.inputs.len() + 1,
        Kind::Cmos { .. } => 0,
    }
}

/// Extracts every characterized cell from the placements (one job per cell), then runs the
/// full grid and, for PFAL cells, the setup/hold searches at both corners (one job per cell,
/// corner and kind of run, costliest first); both stages on `nproc` workers. Returns the data
/// per corner.
pub fn characterize(build: &Path) -> Result<Vec<CornerData>> {
    characterize_timed(build).map(|(d, _)| d)
}

/// Wall time of each job of a characterization run (name, s), in the order they ended.
pub type JobTimes = Vec<(String, f64)>;

fn timed<T>(times: &std::sync::Mutex<JobTimes>, name: String, f: impl FnOnce() -> T) -> T {
    let t0 = std::time::Instant::now();
    let r = f();
    times.lock().unwrap().push((name, t0.elapsed().as_secs_f64()));
    r
}

/// `characterize`, also returning each job's wall time.
pub fn characterize_timed(build: &Path) -> Result<(Vec<CornerData>, JobTimes)> {
    characterize_only(build, None)
}

/// `characterize_timed` of the named cells only (all when `only` is None).
pub fn characterize_only(build: &Path, only: Option<&[String]>) -> Result<(Vec<CornerData>, JobTimes)> {
    let times = std::sync::Mutex::new(vec![]);
    let d = run_all_cells(build, &times, only)?;
    Ok((d, times.into_inner().unwrap()))
}

/// `old` with every cell of `new` put in (replacing its earlier data), in library order.
pub fn merge_data(old: Vec<CornerData>, new: Vec<CornerData>) -> Result<Vec<CornerData>> {
    let order: Vec<String> = {
        let (t, _) = olrow_tech::ours()?;
        cells().into_iter().map(|(stem, _)| olrow_gen::cell_name(&t, stem)).collect()
    };
    let rank = |n: &str| order.iter().position(|o| o == n).unwrap_or(usize::MAX);
    let mut out = old;
    for n in new {
        let Some(o) = out.iter_mut().find(|o| o.corner == n.corner) else {
            out.push(n);
            continue;
        };
        for d in n.cells {
            o.cells.retain(|x| x.cell != d.cell);
            o.cells.push(d);
        }
        o.cells.sort_by_key(|d| rank(&d.cell));
    }
    Ok(out)
}

fn run_all_cells(build: &Path, times: &std::sync::Mutex<JobTimes>, only: Option<&[String]>) -> Result<Vec<CornerData>> {
    let (t, r) = olrow_tech::ours()?;
    let w = olrow_signoff::layout::write_all(&t, &r, build)?;
    let work = build.join("char");
    let wanted = |n: &String| only.is_none_or(|o| o.iter().any(|x| x == n || olrow_gen::cell_name(&t, x) == *n));
    let mut todo: Vec<(String, Kind)> = cells().into_iter().map(|(stem, k)| (olrow_gen::cell_name(&t, stem), k)).filter(|(n, _)| w.cells.contains(n) && wanted(n)).collect();
    if let Some(o) = only {
        if todo.is_empty() {
            anyhow::bail!("olrow char --cells {}: none of them is a characterized cell", o.join(","));
        }
    }
    todo.sort_by_key(|(_, k)| weight(*k));
    let ex: Vec<jobs::Job<Result<PathBuf>>> = todo
        .iter()
        .map(|(name, _)| {
            let (g, wk, top) = (w.placements.clone(), work.join("extract"), format!("tb_{name}"));
            let label = format!("extract {name}");
            (label.clone(), Box::new(move || timed(times, label, || olrow_flow::extract(&g, &top, &wk, ExtractMode::Rc, false))) as Box<dyn FnOnce() -> _ + Send>)
        })
        .collect();
    let nets: Vec<PathBuf> = jobs::run_all("char extract", ex).into_iter().map(|(n, r)| r.with_context(|| n)).collect::<Result<_>>()?;
    let mut js: Vec<jobs::Job<Result<(usize, usize, Part)>>> = vec![];
    for (i, ((name, kind), net)) in todo.iter().zip(&nets).enumerate() {
        for (ci, &corner) in sims::CORNERS.iter().enumerate() {
            let (name, kind, net, wk, top) = (name.clone(), *kind, net.clone(), work.clone(), format!("tb_{name}"));
            if let Kind::Pfal(c) = kind {
                let (name, net, wk, top) = (name.clone(), net.clone(), wk.clone(), top.clone());
                let label = format!("setup/hold {name} {}", corner.0);
                js.push((label.clone(), Box::new(move || timed(times, label, || Ok((i, ci, Part::Constraints(constraint::measure(c, &name, &net, &top, corner, &wk)?)))))));
            }
            if let (Kind::Pfal(_), 0) = (kind, ci) {
                let (name, net, wk, top) = (name.clone(), net.clone(), wk.clone(), top.clone());
                let label = format!("sweep {name}");
                js.push((label.clone(), Box::new(move || timed(times, label, || Ok((i, ci, Part::Sweep(energy_sweep(kind, &name, &net, &top, corner, &wk)?)))))));
            }
            let label = format!("grid {name} {}", corner.0);
            js.push((label.clone(), Box::new(move || timed(times, label, || Ok((i, ci, Part::Grid(run_points(kind, &name, &net, &top, corner, &grid(kind), 3, &wk)?)))))));
        }
    }
    let mut grid_data: BTreeMap<(usize, usize), CellData> = BTreeMap::new();
    let mut sh: BTreeMap<(usize, usize), BTreeMap<String, constraint::SetupHold>> = BTreeMap::new();
    let mut sweeps: BTreeMap<(usize, usize), Vec<(f64, f64)>> = BTreeMap::new();
    for (name, r) in jobs::run_all("char", js) {
        match r.with_context(|| name.clone())? {
            (i, ci, Part::Grid(d)) => {
                grid_data.insert((i, ci), d);
            }
            (i, ci, Part::Sweep(v)) => {
                sweeps.insert((i, ci), v);
            }
            (i, ci, Part::Constraints(m)) => {
                sh.insert((i, ci), m);
            }
        }
    }
    let mut out: Vec<CornerData> = sims::CORNERS.iter().map(|&(c, t, v)| CornerData { corner: c.into(), temp: t, vdd: v, cells: vec![] }).collect();
    // Library order (cells()), not the cost order of the jobs.
    for (stem, _) in cells() {
        let Some(i) = todo.iter().position(|(n, _)| *n == olrow_gen::cell_name(&t, stem)) else { continue };
        for (ci, o) in out.iter_mut().enumerate() {
            let mut d = grid_data.remove(&(i, ci)).ok_or_else(|| anyhow!("{}: no grid data", todo[i].0))?;
            d.energy_vs_ramp = sweeps.remove(&(i, ci)).unwrap_or_default();
            for (rail, x) in sh.remove(&(i, ci)).unwrap_or_default() {
                d.setup_ns.insert(rail.clone(), x.setup_ns);
                d.hold_ns.insert(rail, x.hold_ns);
            }
            o.cells.push(d);
        }
    }
    Ok(out)
}

/// The run folder of one cell and corner under `work` (with its `.spiceinit`).
pub fn run_dir(work: &Path, cell: &str, corner: &str) -> PathBuf {
    work.join(format!("{cell}_{corner}"))
}

/// The re-measurement of every characterized cell at every corner (`resim`): per cell and
/// corner a grid point and an arc chosen by `Rng::new(seed)` (cells in library order, corners
/// in `sims::CORNERS` order), re-simulated on the RC-extracted layout.
pub fn resim_all(build: &Path, seed: u64) -> Result<Vec<resim::Resim>> {
    let (t, r) = olrow_tech::ours()?;
    let w = olrow_signoff::layout::write_all(&t, &r, build)?;
    let work = build.join("char_resim");
    let mut rng = resim::Rng::new(seed);
    let mut js: Vec<jobs::Job<Result<resim::Resim>>> = vec![];
    for (stem, kind) in cells() {
        let name = olrow_gen::cell_name(&t, stem);
        if !w.cells.contains(&name) {
            continue;
        }
        for corner in sims::CORNERS {
            let (ij, point, out, tab) = resim::choose(kind, &mut rng);
            let (g, wk, name) = (w.placements.clone(), work.clone(), name.clone());
            js.push((
                format!("resim {name} {}", corner.0),
                Box::new(move || {
                    let top = format!("tb_{name}");
                    let net = olrow_flow::extract(&g, &top, &wk.join("extract").join(corner.0), ExtractMode::Rc, false)?;
                    let values = resim::remeasure(kind, &name, &net, &top, corner, point, &wk)?;
                    let outs: Vec<&String> = values.keys().map(|k| &k.0).collect::<std::collections::BTreeSet<_>>().into_iter().collect();
                    let chosen = (outs[out.min(outs.len() - 1)].clone(), resim::TABLES[tab].to_string());
                    Ok(resim::Resim { cell: name, corner: corner.0.into(), ij, point, values, chosen })
                }),
            ));
        }
    }
    jobs::run_all("resim", js).into_iter().map(|(n, r)| r.with_context(|| n)).collect()
}

/// `text` with entry (i, j) of table `table` of `cell`/`pin` halved (the damaged copy).
pub fn halve_at(text: &str, cell: &str, pin: &str, table: &str, i: usize, j: usize) -> Result<String> {
    let v = liberty::table_value(text, cell, pin, table, i, j)?;
    let (s, e) = liberty::table_span(text, cell, pin, table)?;
    // Quoted pieces are the rows: the (2i+1)-th piece of the split is row i.
    let mut parts: Vec<String> = text[s..e].split('"').map(String::from).collect();
    let row = parts.get_mut(2 * i + 1).ok_or_else(|| anyhow!("{cell}/{pin} {table}: no row {i}"))?;
    let mut xs: Vec<String> = row.split(',').map(|x| x.trim().to_string()).collect();
    *xs.get_mut(j).ok_or_else(|| anyhow!("{cell}/{pin} {table}: no column {j}"))? = liberty::fmt(v / 2.0);
    *row = xs.join(", ");
    Ok(format!("{}{}{}", &text[..s], parts.join("\""), &text[e..]))
}

#[cfg(test)]
mod unit {
    /// The Liberty header states where the falling transition's low level is taken.
    #[test]
    fn transition_reference_text_matches_the_deck() {
        assert!(super::PFAL_TR_REF.contains(&format!("{} ns after VPC has fallen", super::PFAL_MIN_IDLE_NS / 2.0)));
    }
}
