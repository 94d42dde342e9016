//! The re-measurement check: per cell and corner, one grid point chosen by a seeded generator
//! (the seed is printed), the cell re-simulated alone at that point and its waveforms written
//! (`wrdata`); delays and transitions are then measured here, from the waveforms, by code that
//! shares nothing with the deck's `.meas` lines, and one arc (also chosen by the seed) is
//! compared with the committed Liberty's table within [`crate::RESIM_TOL`].
//!
//! Definitions (as the Liberty header states them): delay 50 % -> 50 %; CMOS transitions
//! 20-80 % of the supply; PFAL transitions 20-80 % of the swing between the supply and the
//! rail's own low level (rising: its level when VPC starts to rise; falling: its level just
//! after VPC has fallen), both crossings inside the rail's cycle.

use crate::{grid, period, run_dir, vpc_start, Kind, Point, PFAL_HOLD_NS, SLEW_HI, SLEW_LO};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// The tables compared.
pub const TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// splitmix64: a small, fixed generator, so a printed seed replays the same choices.
pub struct Rng(u64);

impl Rng {
    pub fn new(seed: u64) -> Rng {
        Rng(seed)
    }
    pub fn below(&mut self, n: usize) -> usize {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        ((z ^ (z >> 31)) % n as u64) as usize
    }
}

/// The seed: `OLROW_RESIM_SEED` if set, else the clock.
pub fn seed() -> u64 {
    std::env::var("OLROW_RESIM_SEED").ok().and_then(|s| s.parse().ok()).unwrap_or_else(|| std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH).map(|d| d.as_nanos() as u64).unwrap_or(1))
}

/// Sampled waveforms: time (s) and one column per saved vector.
pub struct Waves {
    pub t: Vec<f64>,
    pub v: Vec<Vec<f64>>,
}

/// Reads an ngspice `wrdata` file written with `wr_singlescale` (time, then each vector).
pub fn read_waves(p: &Path) -> Result<Waves> {
    let text = std::fs::read_to_string(p).with_context(|| format!("reading {}", p.display()))?;
    let mut w = Waves { t: vec![], v: vec![] };
    for l in text.lines() {
        let x: Vec<f64> = l.split_whitespace().filter_map(|s| s.parse().ok()).collect();
        if x.len() < 2 {
            continue;
        }
        w.v.resize(x.len() - 1, vec![]);
        w.t.push(x[0]);
        for (k, y) in x[1..].iter().enumerate() {
            w.v[k].push(*y);
        }
    }
    if w.t.len() < 10 {
        bail!("{}: no waveform", p.display());
    }
    Ok(w)
}

impl Waves {
    /// Value of column `k` at time `t` (linear interpolation).
    pub fn at(&self, k: usize, t: f64) -> f64 {
        let i = self.t.partition_point(|&x| x < t).clamp(1, self.t.len() - 1);
        let (t0, t1, y0, y1) = (self.t[i - 1], self.t[i], self.v[k][i - 1], self.v[k][i]);
        if t1 == t0 { y1 } else { y0 + (y1 - y0) * (t - t0) / (t1 - t0) }
    }
    /// First time after `from` at which column `k` crosses `level` going up (`rising`) or down.
    pub fn cross(&self, k: usize, level: f64, rising: bool, from: f64) -> Result<f64> {
        let s = self.t.partition_point(|&x| x < from).max(1);
        for i in s..self.t.len() {
            let (a, b) = (self.v[k][i - 1] - level, self.v[k][i] - level);
            let hit = if rising { a < 0.0 && b >= 0.0 } else { a > 0.0 && b <= 0.0 };
            if hit {
                return Ok(self.t[i - 1] + (self.t[i] - self.t[i - 1]) * a / (a - b));
            }
        }
        Err(anyhow!("no {} crossing of {level} V after {from} s", if rising { "rising" } else { "falling" }))
    }
}

/// PFAL and reversible PFAL: the four tables (ns) of rail column `k` (0 = VPC) in its cycle.
fn pfal_tables(w: &Waves, k: usize, cyc: usize, ramp: f64, vdd: f64) -> Result<BTreeMap<&'static str, f64>> {
    let ns = 1e-9;
    let c0 = (cyc - 1) as f64 * period(ramp);
    let up = c0 + vpc_start(ramp);
    let down = up + ramp + PFAL_HOLD_NS;
    let low = (down + ramp + 0.75).min(c0 + period(ramp));
    let vh = vdd / 2.0;
    let (b, z) = (w.at(k, up * ns), w.at(k, low * ns));
    let mut m = BTreeMap::new();
    m.insert("cell_rise", w.cross(k, vh, true, c0 * ns)? - w.cross(0, vh, true, c0 * ns)?);
    m.insert("cell_fall", w.cross(k, vh, false, up * ns)? - w.cross(0, vh, false, up * ns)?);
    let lv = |base: f64, f: f64| base + f * (vdd - base);
    m.insert("rise_transition", w.cross(k, lv(b, SLEW_HI), true, up * ns)? - w.cross(k, lv(b, SLEW_LO), true, up * ns)?);
    m.insert("fall_transition", w.cross(k, lv(z, SLEW_LO), false, down * ns)? - w.cross(k, lv(z, SLEW_HI), false, down * ns)?);
    Ok(m.into_iter().map(|(a, x)| (a, x / ns)).collect())
}

/// A static output (PFAL -> static) in column `k` (0 = VPC): it rises in cycle `cyc` and falls
/// in cycle `cyc + 1`, both after VPC rises; the four tables (ns), transitions 20-80 % of the
/// supply.
fn static_tables(w: &Waves, k: usize, cyc: usize, ramp: f64, vdd: f64) -> Result<BTreeMap<&'static str, f64>> {
    let ns = 1e-9;
    let (c1, c2) = ((cyc - 1) as f64 * period(ramp) * ns, cyc as f64 * period(ramp) * ns);
    let vh = vdd / 2.0;
    let mut m = BTreeMap::new();
    m.insert("cell_rise", w.cross(k, vh, true, c1)? - w.cross(0, vh, true, c1)?);
    m.insert("cell_fall", w.cross(k, vh, false, c2)? - w.cross(0, vh, true, c2)?);
    m.insert("rise_transition", w.cross(k, SLEW_HI * vdd, true, c1)? - w.cross(k, SLEW_LO * vdd, true, c1)?);
    m.insert("fall_transition", w.cross(k, SLEW_LO * vdd, false, c2)? - w.cross(k, SLEW_HI * vdd, false, c2)?);
    Ok(m.into_iter().map(|(a, x)| (a, x / ns)).collect())
}

/// CMOS: the four tables (ns); columns 0 = input, 1 = output.
fn cmos_tables(w: &Waves, inverting: bool, vdd: f64) -> Result<BTreeMap<&'static str, f64>> {
    let vh = vdd / 2.0;
    let (i_r, i_f) = (w.cross(0, vh, true, 0.0)?, w.cross(0, vh, false, 0.0)?);
    let (o_r, o_f) = (w.cross(1, vh, true, 0.0)?, w.cross(1, vh, false, 0.0)?);
    let (rise, fall) = if inverting { (o_r - i_f, o_f - i_r) } else { (o_r - i_r, o_f - i_f) };
    let tr = w.cross(1, SLEW_HI * vdd, true, 0.0)? - w.cross(1, SLEW_LO * vdd, true, 0.0)?;
    let tf = w.cross(1, SLEW_LO * vdd, false, 0.0)? - w.cross(1, SLEW_HI * vdd, false, 0.0)?;
    Ok([("cell_rise", rise), ("cell_fall", fall), ("rise_transition", tr), ("fall_transition", tf)].into_iter().map(|(a, x)| (a, x * 1e9)).collect())
}

/// Every table (ns) of every output of `kind` at `point`, re-simulated on `netlist`.
/// Returns (output pin, table) -> value.
pub fn remeasure(kind: Kind, cell: &str, netlist: &Path, top: &str, corner: (&str, f64, f64), point: Point, work: &Path) -> Result<BTreeMap<(String, String), f64>> {
    let dir = run_dir(work, cell, corner.0);
    olrow_flow::spice_init(&dir)?;
    let wave = dir.join("waves.txt");
    let clocked = kind.clocked()?;
    let vecs = match &clocked {
        Some(c) => std::iter::once("v(VPC0)".to_string()).chain((0..c.outputs.len()).flat_map(|o| output_nodes(c, o)).map(|n| format!("v({n})"))).collect::<Vec<_>>().join(" "),
        None => "v(IN0) v(OUT0)".into(),
    };
    let extra = vec!["set wr_singlescale".to_string(), format!("wrdata {} {vecs}", wave.display())];
    let text = crate::deck_with(kind, cell, netlist, top, corner, &[point], &extra)?;
    std::fs::write(dir.join("resim.sp"), text)?;
    olrow_flow::ngspice(&dir.join("resim.sp"), &dir)?;
    let w = read_waves(&wave)?;
    let mut out = BTreeMap::new();
    match (kind, clocked) {
        // A static output o is column 1 + o, rising in cycle 2 + 2o, falling in the next.
        (_, Some(c)) if c.io == olrow_signoff::pfal::Io::StaticOut => {
            for (o, name) in c.outputs.iter().enumerate() {
                for (t, x) in static_tables(&w, 1 + o, 2 + 2 * o, point.0, corner.2)? {
                    out.insert((name.clone(), t.to_string()), x);
                }
            }
        }
        // Column 1 + 2o is output o's _H rail, asserted in cycle 2 + 2o; its _L rail follows.
        (_, Some(c)) => {
            for (o, name) in c.outputs.iter().enumerate() {
                for (d, r) in ["H", "L"].iter().enumerate() {
                    for (t, x) in pfal_tables(&w, 1 + 2 * o + d, 2 + 2 * o + d, point.0, corner.2)? {
                        out.insert((format!("{name}_{r}"), t.to_string()), x);
                    }
                }
            }
        }
        (Kind::Cmos { output, inverting, .. }, None) => {
            for (t, x) in cmos_tables(&w, inverting, corner.2)? {
                out.insert((output.to_string(), t.to_string()), x);
            }
        }
        _ => unreachable!("only CMOS cells are not power-clocked"),
    }
    Ok(out)
}

/// The deck's nodes of output `o` of DUT 0: its static node, or its two rails.
fn output_nodes(c: &crate::Clocked, o: usize) -> Vec<String> {
    if c.io == olrow_signoff::pfal::Io::StaticOut {
        vec![crate::deck::out_node(&c.outputs[o], "", 0)]
    } else {
        ["H", "L"].iter().map(|r| crate::deck::out_node(&c.outputs[o], r, 0)).collect()
    }
}

/// One re-measured cell and corner: the grid point (i, j), every table's re-measured value,
/// and the arc the seed chose.
#[derive(Clone, Debug)]
pub struct Resim {
    pub cell: String,
    pub corner: String,
    pub ij: (usize, usize),
    pub point: Point,
    pub values: BTreeMap<(String, String), f64>,
    pub chosen: (String, String),
    /// Power-clocked cells: the check of the setup/hold the Liberty states for one input rail
    /// (chosen by the seed too), `constraint::check_stated`.
    pub constraint: Option<crate::constraint::Verdict>,
}

/// The choices of one cell and corner: grid point and arc, from `rng`.
pub fn choose(kind: Kind, rng: &mut Rng) -> Result<((usize, usize), Point, usize, usize)> {
    let g = grid(kind);
    let k = rng.below(g.len());
    let cols = crate::LOADS_FF.len();
    let outputs = kind.clocked()?.map_or(1, |c| (0..c.outputs.len()).map(|o| c.output_pins(o).len()).sum());
    Ok(((k / cols, k % cols), g[k], rng.below(outputs), rng.below(TABLES.len())))
}
