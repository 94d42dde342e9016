//! Characterization of the library with ngspice on the RC-extracted placements (`tb_<cell>`,
//! the cell between taps) at tt (25 C, 1.8 V) and ss (100 C, 1.6 V), and the Liberty written
//! from the measurements.
//!
//! * PFAL cells: arcs from VPC (50 %) to each output rail (50 %), over VPC ramp time x output
//!   load ([`PFAL_RAMPS_NS`] x [`LOADS_FF`]); the Liberty index is the VPC transition at the
//!   library's 20/80 % thresholds (0.6 x the 0-100 % ramp). Energy drawn from VPC per cycle, per
//!   vector class (f = 1, f = 0). Input rail capacitance from the charge of a step with VPC low.
//!   Setup/hold of each input rail to VPC rising (`constraint`).
//! * Reversible PFAL cells (every source with `kind = "rpfal"`): the same, through one
//!   description of a power-clocked cell ([`Clocked`]), with the recovery inputs driven as the
//!   next stage's outputs (`recovery_pulse`); their capacitance, and their setup/hold to VPC
//!   falling (the recovery completes below `rpfal::RECOVERED_V`).
//! * CMOS logic cells (inv, buf): NLDM over input slew (20-80 %) x load ([`CMOS_SLEWS_PS`] x
//!   [`LOADS_FF`]).
//! * One deck per cell and corner, one DUT instance per grid point; jobs over cells on `nproc`.

pub mod clocked;
pub mod constraint;
pub mod deck;
pub mod liberty;
pub mod report;
pub mod resim;

use olrow_flow::ns as n;
use anyhow::{anyhow, Context, Result};
use olrow_flow::ExtractMode;
use olrow_signoff::{jobs, pfal, rpfal, sims};
pub use clocked::Clocked;
pub use deck::{input_pulse, recovery_pulse, Point};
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
    /// PFAL and reversible PFAL: setup and hold (ns) of each input rail against VPC rising
    /// (forward rails) or VPC falling (`recovery_pins`), measured at `constraint::POINT` only.
    #[serde(default, skip_serializing_if = "BTreeMap::is_empty")]
    pub setup_ns: BTreeMap<String, f64>,
    #[serde(default, skip_serializing_if = "BTreeMap::is_empty")]
    pub hold_ns: BTreeMap<String, f64>,
    /// Reversible PFAL: the recovery input rails (the next stage's outputs), whose setup and
    /// hold are against VPC falling.
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub recovery_pins: Vec<String>,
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
    /// A reversible PFAL cell, read from its symbolic source ([`rpfal_cells`]).
    Rpfal(&'static rpfal::RCell),
    Cmos { input: &'static str, output: &'static str, inverting: bool },
}

impl Kind {
    /// The power-clocked description (PFAL and reversible PFAL), None for CMOS.
    pub fn clocked(self) -> Result<Option<Clocked>> {
        Ok(match self {
            Kind::Pfal(c) => Some(Clocked::of_pfal(c)),
            Kind::Rpfal(c) => Some(Clocked::of_rpfal(c)?),
            Kind::Cmos { .. } => None,
        })
    }
    /// The kind's name in the data and the Liberty writer ("pfal", "iface", "rpfal", "cmos").
    pub fn name(self) -> &'static str {
        match self {
            Kind::Pfal(c) if c.io != olrow_signoff::pfal::Io::DualRail => "iface",
            Kind::Pfal(_) => "pfal",
            Kind::Rpfal(_) => "rpfal",
            Kind::Cmos { .. } => "cmos",
        }
    }
}

/// The reversible cells of the library's sources (`kind = "rpfal"`), read once per process:
/// [`Kind`] is `Copy` with `'static` data because jobs move it into worker threads.
pub fn rpfal_cells() -> Result<&'static [rpfal::RCell]> {
    static CELLS: std::sync::OnceLock<Vec<rpfal::RCell>> = std::sync::OnceLock::new();
    if let Some(v) = CELLS.get() {
        return Ok(v);
    }
    let (t, _) = olrow_tech::ours()?;
    let v = rpfal::cells(&t)?;
    Ok(CELLS.get_or_init(|| v))
}

/// The characterized cells (stem, kind): PFAL, reversible PFAL (every `kind = "rpfal"` source),
/// CMOS logic.
pub fn cells() -> Result<Vec<(String, Kind)>> {
    let mut v: Vec<(String, Kind)> = pfal::CELLS.iter().map(|c| (c.stem.to_string(), Kind::Pfal(c))).collect();
    for c in rpfal_cells()? {
        let stem = c.name.rsplit_once("__").map_or(c.name.as_str(), |x| x.1);
        v.push((stem.to_string(), Kind::Rpfal(c)));
    }
    for (stem, t) in sims::TESTS {
        if let sims::Test::Logic { input, output, inverting } = t {
            v.push((stem.to_string(), Kind::Cmos { input, output, inverting: *inverting }));
        }
    }
    Ok(v)
}

/// VPC starts rising this long into each cycle at VPC ramp `ramp` (ns): room for the inputs'
/// rise (one ramp) before it.
pub fn vpc_start(ramp: f64) -> f64 {
    PFAL_VPC_START_NS.max(ramp + 1.0)
}

/// Idle time left after VPC has fallen, before the next cycle (ns).
pub(crate) const PFAL_MIN_IDLE_NS: f64 = 1.5;

/// The power-clock period at VPC ramp `ramp` (ns): [`PFAL_PERIOD_NS`] on the Liberty grid,
/// longer where ramp up, hold, ramp down and the idle would not fit (the energy sweep).
pub fn period(ramp: f64) -> f64 {
    PFAL_PERIOD_NS.max(vpc_start(ramp) + 2.0 * ramp + PFAL_HOLD_NS + PFAL_MIN_IDLE_NS)
}

/// The deck of `kind` on `netlist` (subckt `top`) over `points`. `extra_control`: lines run
/// after the transient (the re-measurement writes waveforms with them).
pub fn deck(kind: Kind, cell: &str, netlist: &Path, top: &str, corner: (&str, f64, f64), points: &[Point]) -> Result<String> {
    deck_with(kind, cell, netlist, top, corner, points, &[])
}

pub fn deck_with(kind: Kind, cell: &str, netlist: &Path, top: &str, corner: (&str, f64, f64), points: &[Point], extra_control: &[String]) -> Result<String> {
    let (cname, temp, vdd) = corner;
    let (p, tmpl) = match (kind, kind.clocked()?) {
        (_, Some(c)) => (deck::clocked_parts(&c, netlist, top, vdd, points)?, "char_pfal.sp"),
        (Kind::Cmos { input, output, .. }, None) => (deck::cmos_parts(input, output, netlist, top, vdd, points)?, "char_cmos.sp"),
        _ => unreachable!("only CMOS cells are not power-clocked"),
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
        Kind::Pfal(_) | Kind::Rpfal(_) => &PFAL_RAMPS_NS,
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
        Kind::Pfal(_) | Kind::Rpfal(_) => {
            let c = kind.clocked()?.expect("power-clocked");
            let i1: Vec<f64> = points.iter().step_by(cols).map(|p| round(p.0 * (SLEW_HI - SLEW_LO))).collect();
            for q in c.input_pins() {
                let x = m.get(&format!("q_{}", q.to_lowercase())).ok_or_else(|| anyhow!("no q_{q}"))?;
                pin_cap.insert(q, round(-x / vdd * 1e12));
            }
            let arcs = clocked_arcs(&c, &m, rows, cols)?;
            vpc_cap = vpc_load(&m, c.outputs.len(), rows, cols, vdd)?;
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
    let recovery_pins = kind.clocked()?.map(|c| clocked::rails(&c.recs)).unwrap_or_default();
    let mut d = CellData { cell: cell.into(), kind: kind.name().into(), recovery_pins, index1_ns: i1, index2_pf: i2, arcs, pin_cap_pf: pin_cap, vpc_cap_pf: vpc_cap, energy_vs_ramp: vec![], setup_ns: BTreeMap::new(), hold_ns: BTreeMap::new() };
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

/// The arcs VPC -> each output rail; keys as `deck::rail_meas` writes them.
fn clocked_arcs(c: &Clocked, m: &BTreeMap<String, f64>, rows: usize, cols: usize) -> Result<Vec<Arc>> {
    let mut arcs = vec![];
    for (o, out) in c.outputs.iter().enumerate() {
        if c.io == olrow_signoff::pfal::Io::StaticOut {
            // One arc: Y rises (cycle "h") and falls (cycle "l"), both on VPC rising; the
            // energy is the mean of the two cycles.
            let t = |what: &str, r: &str, scale: f64| table(m, &format!("{what}{o}{r}"), 0, rows, cols, scale);
            let (eh, el) = (t("e", "h", 1e15)?, t("e", "l", 1e15)?);
            let energy_fj = eh.iter().zip(&el).map(|(a, b)| a.iter().zip(b).map(|(x, y)| (x + y) / 2.0).collect()).collect();
            arcs.push(Arc { related: "VPC".into(), output: out.clone(), sense: "rising_edge".into(), cell_rise: t("dr", "h", 1e9)?, cell_fall: t("df", "l", 1e9)?, rise_tr: t("tr", "h", 1e9)?, fall_tr: t("tf", "l", 1e9)?, energy_fj });
            continue;
        }
        for r in ["h", "l"] {
            let t = |what: &str, scale: f64| table(m, &format!("{what}{o}{r}"), 0, rows, cols, scale);
            arcs.push(Arc {
                related: "VPC".into(),
                output: format!("{out}_{}", r.to_uppercase()),
                sense: "rising_edge".into(),
                cell_rise: t("dr", 1e9)?,
                cell_fall: t("df", 1e9)?,
                rise_tr: t("tr", 1e9)?,
                fall_tr: t("tf", 1e9)?,
                energy_fj: t("e", 1e15)?,
            });
        }
    }
    Ok(arcs)
}

/// The power-clock load (pF) per grid point: VPC's charge over its rising ramp / the swing, the
/// mean over the cycles asserting each output rail (Y_H and Y_L for one output; a static
/// output's rising and falling cycles).
fn vpc_load(m: &BTreeMap<String, f64>, outputs: usize, rows: usize, cols: usize, vdd: f64) -> Result<Vec<Vec<f64>>> {
    let qs: Vec<Vec<Vec<f64>>> = (0..2 * outputs).map(|a| table(m, &format!("q{}{}", a / 2, if a % 2 == 0 { "h" } else { "l" }), 0, rows, cols, 1e12)).collect::<Result<_>>()?;
    Ok((0..rows).map(|i| (0..cols).map(|j| round(-qs.iter().map(|q| q[i][j]).sum::<f64>() / qs.len() as f64 / vdd)).collect()).collect())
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
        Kind::Rpfal(c) => c.inputs.len() + c.recs.len() + c.outputs.len(),
        Kind::Cmos { .. } => 0,
    }
}

/// Extracts every characterized cell from the placements (one job per cell), then runs the
/// full grid and, for power-clocked cells, the setup/hold searches at every corner (one job per cell,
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
        cells()?.into_iter().map(|(stem, _)| olrow_gen::cell_name(&t, &stem)).collect()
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
    let mut todo: Vec<(String, Kind)> = cells()?.into_iter().map(|(stem, k)| (olrow_gen::cell_name(&t, &stem), k)).filter(|(n, _)| w.cells.contains(n) && wanted(n)).collect();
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
            if let Some(c) = kind.clocked()? {
                let (name, net, wk, top) = (name.clone(), net.clone(), wk.clone(), top.clone());
                let label = format!("setup/hold {name} {}", corner.0);
                js.push((label.clone(), Box::new(move || timed(times, label, || Ok((i, ci, Part::Constraints(constraint::measure(&c, &name, &net, &top, corner, &wk)?)))))));
            }
            if let (Some(_), 0) = (kind.clocked()?, ci) {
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
    for (stem, _) in cells()? {
        let Some(i) = todo.iter().position(|(n, _)| *n == olrow_gen::cell_name(&t, &stem)) else { continue };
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
/// in `sims::CORNERS` order), re-simulated on the RC-extracted layout; for power-clocked cells
/// also one input rail, whose setup/hold as the Liberty text of that corner (`libs`, by corner)
/// states them are checked by simulation.
pub fn resim_all(build: &Path, seed: u64, libs: &BTreeMap<String, String>) -> Result<Vec<resim::Resim>> {
    resim_only(build, seed, libs, None)
}

/// `resim_all` of the named cells only (names or stems): the seeded choices are made for every
/// cell as in `resim_all`, so each named cell gets the same point, arc and rail.
pub fn resim_only(build: &Path, seed: u64, libs: &BTreeMap<String, String>, only: Option<&[String]>) -> Result<Vec<resim::Resim>> {
    let (t, r) = olrow_tech::ours()?;
    let w = olrow_signoff::layout::write_all(&t, &r, build)?;
    let work = build.join("char_resim");
    // A cell without characterization data has no arcs in the Liberty (dont_use, an UNMET.md
    // row): nothing it states can be re-measured.
    let data = load(&olrow_tech::root(), &t.library.name)?;
    let measured = |name: &str| data.iter().all(|c| c.cells.iter().any(|d| d.cell == name));
    let mut rng = resim::Rng::new(seed);
    let mut js: Vec<jobs::Job<Result<resim::Resim>>> = vec![];
    let mut unmeasured = vec![];
    for (stem, kind) in cells()? {
        let name = olrow_gen::cell_name(&t, &stem);
        if !w.cells.contains(&name) {
            continue;
        }
        if !measured(&name) {
            unmeasured.push(name.clone());
        }
        for corner in sims::CORNERS {
            let (ij, point, out, tab) = resim::choose(kind, &mut rng)?;
            let rail = kind.clocked()?.map(|c| rng.below(2 * (c.inputs.len() + c.recs.len())));
            if only.is_some_and(|o| !o.iter().any(|x| *x == name || olrow_gen::cell_name(&t, x) == name)) || !measured(&name) {
                continue;
            }
            let text = libs.get(corner.0).cloned().ok_or_else(|| anyhow!("no {} Liberty", corner.0))?;
            let (g, wk, name) = (w.placements.clone(), work.clone(), name.clone());
            js.push((
                format!("resim {name} {}", corner.0),
                Box::new(move || {
                    let top = format!("tb_{name}");
                    let net = olrow_flow::extract(&g, &top, &wk.join("extract").join(corner.0), ExtractMode::Rc, false)?;
                    let values = resim::remeasure(kind, &name, &net, &top, corner, point, &wk)?;
                    let outs: Vec<&String> = values.keys().map(|k| &k.0).collect::<std::collections::BTreeSet<_>>().into_iter().collect();
                    let chosen = (outs[out.min(outs.len() - 1)].clone(), resim::TABLES[tab].to_string());
                    let constraint = match (kind.clocked()?, rail) {
                        (Some(c), Some(k)) => Some(constraint::check_stated(&c, &name, &net, &top, corner, &text, k, &wk)?),
                        _ => None,
                    };
                    Ok(resim::Resim { cell: name, corner: corner.0.into(), ij, point, values, chosen, constraint })
                }),
            ));
        }
    }
    if !unmeasured.is_empty() {
        eprintln!("resim: not characterized, no arcs to re-measure (UNMET.md): {}", unmeasured.join(", "));
    }
    jobs::run_all("resim", js).into_iter().map(|(n, r)| r.with_context(|| n)).collect()
}

/// The check of the setup/hold that `text` (a Liberty of `corner`) states for `rail` of cell
/// `name` (a damaged copy's check: the same simulation as the re-measurement's).
pub fn check_constraint(build: &Path, name: &str, rail: &str, corner: (&str, f64, f64), text: &str) -> Result<constraint::Verdict> {
    let (t, r) = olrow_tech::ours()?;
    let (_, kind) = cells()?.into_iter().find(|(stem, _)| olrow_gen::cell_name(&t, stem) == name).ok_or_else(|| anyhow!("{name}: not a characterized cell"))?;
    let c = kind.clocked()?.ok_or_else(|| anyhow!("{name}: not power-clocked"))?;
    let k = c.sensitized()?.iter().position(|s| s.rail == rail).ok_or_else(|| anyhow!("{name}: no input rail {rail}"))?;
    let w = olrow_signoff::layout::write_all(&t, &r, build)?;
    let (work, top) = (build.join("char_resim").join("damaged"), format!("tb_{name}"));
    let net = olrow_flow::extract(&w.placements, &top, &work.join("extract"), ExtractMode::Rc, false)?;
    constraint::check_stated(&c, name, &net, &top, corner, text, k, &work)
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
