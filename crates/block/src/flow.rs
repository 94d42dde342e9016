//! `olrow block`: the whole run, stage by stage, into `<out>/block/`:
//! netlist -> OpenROAD (flow/openroad/block.tcl) -> merged GDS (flow/magic/def2gds.tcl) ->
//! VPC phase check -> Magic and KLayout DRC -> extraction and netgen LVS against the routed
//! netlist with the cells' CDL -> OpenSTA at tt, ss and ff -> gate-level simulation (iverilog) ->
//! RC extraction of the flattened block -> ngspice on it. Each stage is timed; the report says
//! what each measured.

use crate::netlist::{adder, Design, Kind, Power, LIB, PHASES};
use crate::extracted::{every_pair_sim, extracted, spice_sim, EveryPair, EVERY_PAIR_CORNERS};
use crate::{def, phase, place, routed, sim};
use anyhow::{anyhow, bail, Context, Result};
use olrow_flow as fl;
use serde::Serialize;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

/// At least two rows per phase.
pub const MIN_ROWS_PER_PHASE: usize = 2;
/// The CI block's target utilisation (cell area / core area).
pub const DENSITY: f64 = 0.5;
/// Share of a phase's row length its cells may fill at most: detailed placement needs room.
pub const ROW_FILL_MAX: f64 = 0.92;
/// Random input pairs of the gate-level simulation of blocks too wide to run every pair.
pub const RANDOM_VECTORS: usize = 400;
/// met4 strap pitch of the PDN (um): six nets side by side (VPWR, VGND, VPC0..3).
pub const STRAP_PITCH: f64 = 20.24;
/// Loads on the primary outputs for STA (pF), as in the extracted simulation.
pub const STA_LOAD_PF: f64 = 0.005;
pub const CORNERS: [(&str, f64, f64, &str); 3] = [("tt", 25.0, 1.8, "tt_025C_1v80"), ("ss", 100.0, 1.6, "ss_100C_1v60"), ("ff", -40.0, 1.95, "ff_n40C_1v95")];
/// Input pairs for ngspice: carry chains first; a design takes as many as it needs for one
/// addition after its pipeline is full, at least four.
pub const SPICE_VECTORS: [(u32, u32); 8] = [(15, 1), (5, 10), (9, 7), (6, 3), (12, 12), (3, 0), (10, 6), (0, 15)];

/// The ngspice input pairs of design `d`.
pub fn spice_vectors(d: &Design) -> Vec<(u32, u32)> {
    let n = (sim::fill_periods(d) + 1).max(4).min(SPICE_VECTORS.len());
    SPICE_VECTORS[..n].to_vec()
}

/// What `olrow block` builds: the adder width and the target utilisation; the seed of the
/// random vectors of wide blocks (printed in the report).
#[derive(Clone, Debug, Serialize)]
pub struct Params {
    /// The irreversible adder or the reversible MAJ/UMA adder.
    #[serde(skip)]
    pub kind: Kind,
    pub bits: usize,
    pub utilisation: f64,
    pub seed: u64,
    /// Also simulate every input pair on the RC-extracted block at tt and ss (4-bit blocks;
    /// hours of CPU, run by `make`, not CI).
    pub every_pair: bool,
}

impl Default for Params {
    fn default() -> Self {
        Params { kind: Kind::Adder, bits: 4, utilisation: DENSITY, seed: 1, every_pair: false }
    }
}

impl Params {
    /// The CI block runs every check, damaged copies and the extracted simulation included;
    /// wider blocks run every check that scales (the transistor-level run does not).
    pub fn is_ci_block(&self) -> bool {
        self.bits == 4
    }

    /// The name prefix of the design's damaged copies in tests/cases.
    pub fn case_prefix(&self) -> &'static str {
        match self.kind {
            Kind::Adder => "block",
            Kind::Reversible => "rblock",
        }
    }

    /// The design these parameters build.
    pub fn design(&self) -> Result<Design> {
        match self.kind {
            Kind::Adder => adder(self.bits),
            Kind::Reversible => crate::radder::radder(&olrow_tech::root(), self.bits),
        }
    }

    /// The run's folder under the output folder: `block` for the irreversible CI block,
    /// `block<bits>` for wider ones, `rblock<bits>` for the reversible adders.
    pub fn folder(&self) -> String {
        match self.kind {
            Kind::Adder if self.is_ci_block() => "block".into(),
            Kind::Adder => format!("block{}", self.bits),
            Kind::Reversible => format!("rblock{}", self.bits),
        }
    }
}

#[derive(Clone, Debug, Serialize)]
pub struct Stage {
    pub name: String,
    pub seconds: f64,
    pub pass: bool,
    pub detail: String,
}

#[derive(Clone, Debug, Serialize)]
pub struct Sta {
    pub corner: String,
    pub setup_slack_ns: f64,
    pub hold_slack_ns: f64,
    pub worst_path: String,
}

/// The load one power-clock sees: the sum of its PFAL cells' power-clock load (the Liberty's VPC
/// capacitance, the characterization's middle grid point) per corner, pF.
#[derive(Clone, Debug, Default, Serialize)]
pub struct PhaseLoad {
    pub net: String,
    pub cells: usize,
    pub load_pf: Vec<(String, f64)>,
}

/// Sums each phase's power-clock load from the characterization data (lib/<lib>.char.json):
/// every instance whose cell has a power-clock load table (the PFAL cells; the CMOS helpers'
/// VPC is a rail they only pass through).
pub fn vpc_loads(design: &crate::netlist::Design, data: &[olrow_char::CornerData]) -> Result<Vec<PhaseLoad>> {
    let load = |c: &olrow_char::CornerData, cell: &str| c.cells.iter().find(|d| d.cell == cell).and_then(|d| d.vpc_cap_pf.get(1)).and_then(|r| r.get(1)).copied();
    let tt = data.first().ok_or_else(|| anyhow!("no characterization data"))?;
    (0..PHASES)
        .map(|ph| {
            let insts: Vec<&crate::netlist::Inst> = design.insts.iter().filter(|i| i.phase == ph && load(tt, &i.cell).is_some()).collect();
            let mut load_pf = vec![];
            for c in data {
                let each: Vec<f64> = insts.iter().map(|i| load(c, &i.cell).ok_or_else(|| anyhow!("{}: no power-clock load of {} at {}", i.name, i.cell, c.corner))).collect::<Result<_>>()?;
                load_pf.push((c.corner.clone(), olrow_char::round(each.iter().sum())));
            }
            Ok(PhaseLoad { net: crate::netlist::vpc_net(ph), cells: insts.len(), load_pf })
        })
        .collect()
}

#[derive(Clone, Debug, Default, Serialize)]
pub struct BlockReport {
    pub design: String,
    /// What the design is, in a sentence.
    pub description: String,
    /// Name prefix of its damaged copies in tests/cases.
    pub case_prefix: String,
    pub bits: usize,
    pub target_utilisation: f64,
    pub rows: usize,
    pub seed: u64,
    pub instances: usize,
    pub components: usize,
    pub cells_used: Vec<String>,
    pub die_um: [f64; 2],
    pub core_area_um2: f64,
    pub utilisation: f64,
    pub wire_length_um: f64,
    pub wire_um_by_layer: std::collections::BTreeMap<String, f64>,
    pub vias: usize,
    pub signal_nets: usize,
    pub router_drc: usize,
    pub magic_drc: usize,
    pub klayout_drc: usize,
    pub lvs: String,
    pub phase: Option<phase::PhaseReport>,
    pub vpc_load: Vec<PhaseLoad>,
    pub sta: Vec<Sta>,
    pub gate_vectors: usize,
    pub spice_vectors: usize,
    /// Energy per addition from the extracted simulation (fJ, tt; CI block only).
    pub spice_energy_fj: Option<f64>,
    /// The simulation netlist's size (RC extraction of the flattened block; CI block only).
    pub extracted: Option<crate::extracted::NetlistSize>,
    /// Every input pair on the extracted block, per corner (`--every-pair`).
    pub every_pair: Vec<EveryPair>,
    /// Energy per addition from the characterization: every cell's energy per cycle (tt,
    /// middle grid point, mean of its outputs' tables), one cycle per addition.
    pub char_energy_fj: Option<f64>,
    /// The kit's static adder of the same width, same flow and clock.
    pub kit: Option<crate::kit::KitReport>,
    pub damaged: Vec<Damaged>,
    pub stages: Vec<Stage>,
    pub pass: bool,
}

pub struct Ctx {
    pub root: PathBuf,
    pub lib_gds: PathBuf,
    pub dir: PathBuf,
    pub design: Design,
    pub params: Params,
}

impl Ctx {
    /// The CI block (4 bits) in `<out>/block`, wider ones in `<out>/block<bits>`.
    pub fn new(lib_gds: &Path, out: &Path, params: &Params) -> Result<Ctx> {
        let design = params.design()?;
        if !(0.05..=0.95).contains(&params.utilisation) {
            bail!("target utilisation {}: must be between 0.05 and 0.95", params.utilisation);
        }
        if params.every_pair && !params.is_ci_block() {
            bail!("every input pair on the extracted block: 4-bit blocks only ({} bits asked)", params.bits);
        }
        let dir = fl::make_dir(&out.join(params.folder()))?;
        Ok(Ctx { root: olrow_tech::root(), lib_gds: lib_gds.to_path_buf(), dir, design, params: params.clone() })
    }
    pub(crate) fn top(&self) -> &str {
        &self.design.name
    }
    pub fn file(&self, ext: &str) -> PathBuf {
        self.dir.join(format!("{}.{ext}", self.top()))
    }
    fn lef(&self) -> PathBuf {
        self.root.join("lef").join(format!("{LIB}.lef"))
    }
    fn liberty(&self, corner: &str) -> PathBuf {
        self.root.join("lib").join(format!("{LIB}__{corner}.lib"))
    }
}

fn stage<T>(rep: &mut BlockReport, name: &str, f: impl FnOnce() -> Result<(bool, String, T)>) -> Result<T> {
    eprintln!("olrow block: {name} ...");
    let t0 = Instant::now();
    let (pass, detail, v) = f().with_context(|| format!("block stage `{name}`"))?;
    let seconds = t0.elapsed().as_secs_f64();
    eprintln!("olrow block: {name}: {} ({seconds:.1} s) {detail}", if pass { "pass" } else { "FAIL" });
    rep.stages.push(Stage { name: name.into(), seconds, pass, detail });
    Ok(v)
}

/// Every instance's width (um) from the library LEF.
fn widths(c: &Ctx) -> Result<Vec<f64>> {
    let lef = olrow_views::read_lef(c.lef())?;
    c.design
        .insts
        .iter()
        .map(|i| {
            let m = lef.get(&i.cell).ok_or_else(|| anyhow!("cell {} not in {}", i.cell, c.lef().display()))?;
            Ok(m.size_um().map(|s| s.0).unwrap_or(0.0))
        })
        .collect()
}

/// The floorplan: rows (a multiple of the phase count) and core width (um, whole sites).
/// Rows per phase make the core about square; the width gives the target utilisation over
/// all cells and taps, but never less than the widest phase needs in its own rows.
fn floorplan(c: &Ctx, t: &olrow_tech::Template, widths: &[f64]) -> (usize, f64) {
    let mut per = [0.0f64; PHASES];
    for (i, w) in c.design.insts.iter().zip(widths) {
        per[i.phase] += w;
    }
    let um = |nm: i64| nm as f64 / 1000.0;
    let (site, row_h, util) = (um(t.site.width), um(t.site.height), c.params.utilisation);
    let widest = per.iter().cloned().fold(0.0, f64::max);
    let rpp = ((widest / (PHASES as f64 * row_h * util)).sqrt().round() as usize).max(MIN_ROWS_PER_PHASE);
    let rows = rpp * PHASES;
    let tap_w = t.tap.sites as f64 * site;
    let taps_per_row = |w: f64| (w / um(t.tap.max_spacing)).ceil() + 2.0;
    // Cells and taps at the target utilisation; taps depend on the width, so iterate.
    let total: f64 = per.iter().sum();
    let mut w = total / rows as f64 / util;
    for _ in 0..4 {
        w = (total / rows as f64 + taps_per_row(w) * tap_w) / util;
    }
    let fit = widest / rpp as f64 / ROW_FILL_MAX;
    let w = w.max(fit + taps_per_row(fit) * tap_w);
    (rows, (w / site).ceil() * site)
}

/// Place and route; returns the parsed DEF.
pub fn place_and_route(c: &Ctx) -> Result<def::Def> {
    fl::write_atomic(&c.file("v"), c.design.verilog(Power::None).as_bytes())?;
    fl::write_atomic(&c.file("clk.v"), c.design.verilog(Power::Clocks).as_bytes())?;
    let pnr = fl::make_dir(&c.dir.join("pnr"))?;
    for f in ["def", "v", "odb", "spef"] {
        let _ = std::fs::remove_file(pnr.join(format!("{}.{f}", c.top())));
    }
    let (t, _) = olrow_tech::ours()?;
    let widths = widths(c)?;
    let (rows, w) = floorplan(c, &t, &widths);
    let site = t.site.width as f64 / 1000.0;
    let tap_share = t.tap.sites as f64 * site / (t.tap.max_spacing as f64 / 1000.0);
    let spots = place::layered(&c.design, &widths, rows, w, ROW_FILL_MAX - tap_share, site);
    let placement = pnr.join("placement.tcl");
    fl::write_atomic(&placement, place::tcl(&spots).as_bytes())?;
    let script = fl::script("openroad/block.tcl")?;
    let mut cmd = Command::new("openroad");
    cmd.args(["-exit", "-no_init"]).arg(&script);
    let env: Vec<(&str, String)> = vec![
        ("TECH_LEF", fl::tech_lef().display().to_string()),
        ("CELL_LEF", c.lef().display().to_string()),
        ("LIB", c.liberty("tt_025C_1v80").display().to_string()),
        ("NETLIST", c.file("v").display().to_string()),
        ("TOP", c.top().into()),
        ("OUT", pnr.display().to_string()),
        ("ROWS", rows.to_string()),
        ("CORE_W", format!("{w:.2}")),
        ("ROW_H", format!("{}", t.site.height as f64 / 1000.0)),
        // pdngen offsets horizontal stripes from the core's lower edge: row 0's mid-height.
        ("VPC_Y", format!("{}", t.site.height as f64 / 2000.0)),
        ("TAP_CELL", format!("{LIB}__tap_2")),
        ("TAP_DIST", format!("{}", t.tap.max_spacing as f64 / 2000.0)),
        ("FILL_CELLS", format!("{LIB}__fill_2 {LIB}__fill_1")),
        ("STRAP_PITCH", STRAP_PITCH.to_string()),
        ("PLACEMENT", placement.display().to_string()),
    ];
    for (k, v) in &env {
        cmd.env(k, v);
    }
    let log = pnr.join("openroad.log");
    fl::run_checked(cmd, &pnr, &log, &format!("OpenROAD ({})", script.display()))?;
    let defp = pnr.join(format!("{}.def", c.top()));
    let d = def::parse(&std::fs::read_to_string(&defp).with_context(|| format!("OpenROAD wrote no {} (log {})", defp.display(), log.display()))?)
        .with_context(|| format!("reading {}", defp.display()))?;
    Ok(d)
}

/// Energy per addition from the characterization data (lib/<lib>.char.json, tt): each
/// power-clocked instance's (PFAL and interface cells) energy per power-clock cycle at the
/// middle grid point, the mean over its output tables; every instance cycles once per addition.
/// CMOS helpers carry no energy table and are left out (their share is the static outputs'
/// toggles only).
pub fn char_energy_fj(c: &Ctx) -> Result<f64> {
    let p = c.root.join("lib").join(format!("{LIB}.char.json"));
    let v: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&p).with_context(|| format!("reading {}", p.display()))?)?;
    let tt = v.as_array().and_then(|a| a.iter().find(|c| c["corner"] == "tt")).ok_or_else(|| anyhow!("{}: no tt corner", p.display()))?;
    let mut per_cell = std::collections::BTreeMap::new();
    for cell in tt["cells"].as_array().into_iter().flatten() {
        let e: Vec<f64> = cell["arcs"].as_array().into_iter().flatten().filter_map(|a| a["energy_fj"][1][1].as_f64()).collect();
        if !e.is_empty() {
            per_cell.insert(cell["cell"].as_str().unwrap_or("").to_string(), e.iter().sum::<f64>() / e.len() as f64);
        }
    }
    let mut total = 0.0;
    for i in c.design.insts.iter().filter(|i| crate::netlist::power_clocked(&i.cell)) {
        total += per_cell.get(&i.cell).ok_or_else(|| anyhow!("{}: no energy table for {}", p.display(), i.cell))?;
    }
    Ok(total)
}

/// Count of violations in the detailed router's report (empty when clean).
pub(crate) fn drt_violations(p: &Path) -> Result<usize> {
    let t = std::fs::read_to_string(p).with_context(|| format!("no router DRC report {}", p.display()))?;
    Ok(t.lines().filter(|l| l.trim_start().starts_with("violation type")).count())
}

/// The merged GDS of the routed DEF and our cells.
pub fn merge_gds(c: &Ctx, defp: &Path, out: &Path) -> Result<()> {
    let script = fl::script("magic/def2gds.tcl")?;
    let mut cmd = fl::magic_cmd(&script);
    cmd.env("OLROW_LIB_GDS", &c.lib_gds)
        .env("OLROW_TECH_LEF", fl::tech_lef())
        .env("OLROW_DEF", defp)
        .env("OLROW_TOP", c.top())
        .env("OLROW_OUT", out);
    let work = fl::make_dir(&c.dir.join("merge"))?;
    let log = work.join("def2gds.log");
    let text = fl::run_checked(cmd, &work, &log, &format!("Magic DEF to GDS of {}", defp.display()))?;
    // Magic reads a DEF with unknown cells and writes a GDS without them: refuse that.
    if let Some(l) = text.lines().find(|l| l.contains("encountered") && l.contains("errors total")) {
        let first = text.lines().find(|l| l.starts_with("DEF read") && l.contains("(Error)")).unwrap_or("");
        let _ = std::fs::remove_file(out);
        bail!("Magic DEF read of {}: {} ({first}; log {})", defp.display(), l.trim(), log.display());
    }
    if !out.is_file() {
        bail!("Magic wrote no {}", out.display());
    }
    Ok(())
}

pub fn phase_check(c: &Ctx, defp: &Path) -> Result<phase::PhaseReport> {
    let d = def::parse(&std::fs::read_to_string(defp).with_context(|| format!("reading {}", defp.display()))?)?;
    phase::check(&d, &olrow_views::read_lef(c.lef())?, PHASES)
}

/// OpenSTA at `corner` with the power-clock period `period_ns`, the primary inputs changing
/// `input_delay_ns` after VPC3 rises.
fn sta(c: &Ctx, corner: &str, period_ns: f64, input_delay_ns: f64) -> Result<Sta> {
    let mut cmd = Command::new("sta");
    cmd.arg("-exit").arg(fl::script("openroad/sta.tcl")?);
    cmd.env("LIB", c.liberty(corner))
        .env("INPUT_DELAY", input_delay_ns.to_string())
        .env("NETLIST", c.file("clk.v"))
        .env("TOP", c.top())
        .env("PERIOD", period_ns.to_string())
        .env("LOAD", STA_LOAD_PF.to_string())
        .env("SPEF", c.dir.join("pnr").join(format!("{}.spef", c.top())));
    let work = fl::make_dir(&c.dir.join("sta"))?;
    let log = work.join(format!("sta_{corner}.log"));
    let text = fl::run_checked(cmd, &work, &log, &format!("OpenSTA at {corner}"))?;
    let val = |key: &str| -> Result<f64> {
        let l = text.lines().find(|l| l.contains(key)).ok_or_else(|| anyhow!("OpenSTA at {corner}: no `{key}` (log {})", log.display()))?;
        l.split_whitespace().last().unwrap_or("").parse().with_context(|| format!("OpenSTA: `{l}`"))
    };
    let start = text.lines().find(|l| l.starts_with("Startpoint:")).unwrap_or("").trim_start_matches("Startpoint: ").to_string();
    let end = text.lines().find(|l| l.starts_with("Endpoint:")).unwrap_or("").trim_start_matches("Endpoint: ").to_string();
    Ok(Sta { corner: corner.into(), setup_slack_ns: val("worst_setup_slack")?, hold_slack_ns: val("worst_hold_slack")?, worst_path: format!("{start} -> {end}") })
}

/// The gate-level simulation's input pairs: every pair up to 4 bits, else RANDOM_VECTORS drawn
/// from the seed (xorshift64*, so a seed reproduces its vectors anywhere).
pub fn gate_vectors(p: &Params) -> Vec<(u32, u32)> {
    if p.bits <= 4 {
        let n = 1u32 << p.bits;
        return (0..n * n).map(|x| (x % n, x / n)).collect();
    }
    let mut s = p.seed.max(1);
    let mut next = || {
        s ^= s >> 12;
        s ^= s << 25;
        s ^= s >> 27;
        (s.wrapping_mul(0x2545_f491_4f6c_dd1d) >> 32) as u32 & ((1u32 << p.bits) - 1)
    };
    (0..RANDOM_VECTORS).map(|_| (next(), next())).collect()
}

/// Gate-level simulation of the routed netlist with the cells' models.
fn gate_sim(c: &Ctx, routed_v: &Path, work: &Path) -> Result<Vec<String>> {
    let r = routed::parse(&std::fs::read_to_string(routed_v)?)?;
    let vectors = gate_vectors(&c.params);
    let work = fl::make_dir(work)?;
    let tb = work.join("tb.v");
    fl::write_atomic(&tb, sim::testbench(&c.design, &r.ports, &vectors).as_bytes())?;
    let mut models: Vec<PathBuf> = vec![];
    for cell in r.insts.iter().map(|i| i.cell.clone()).collect::<std::collections::BTreeSet<_>>() {
        let stem = cell.trim_start_matches(&format!("{LIB}__")).to_string();
        models.push(c.root.join("cells").join(stem).join(format!("{cell}.v")));
    }
    let mut cmd = Command::new("iverilog");
    cmd.args(["-g2012", "-DUSE_POWER_PINS", "-o"]).arg(work.join("tb.vvp")).arg(&tb).arg(routed_v).args(&models);
    fl::run_checked(cmd, &work, &work.join("iverilog.log"), "iverilog on the routed netlist")?;
    let mut run = Command::new("vvp");
    run.arg("-n").arg(work.join("tb.vvp"));
    let text = fl::run_checked(run, &work, &work.join("vvp.log"), "vvp (gate-level simulation)")?;
    Ok(sim::judge(&vectors, &sim::parse_gate(&text), &c.design))
}

/// The number of input pairs of the CI run.
fn rep_vectors(c: &Ctx) -> usize {
    spice_vectors(&c.design).len()
}

/// The input pairs with at least one wrong output among `bad` ("vector N (A=.., B=..): ...").
pub fn wrong_pairs(bad: &[String]) -> usize {
    bad.iter().filter_map(|b| b.strip_prefix("vector ")?.split_whitespace().next()).collect::<std::collections::BTreeSet<_>>().len()
}

fn listed(bad: &[String]) -> String {
    match bad.len() {
        0 => String::new(),
        n => format!("{n} mismatches, first: {}", bad[0]),
    }
}

/// The whole run. Errors (a tool that did not run) end it; failed checks are in the report.
pub fn run(lib_gds: &Path, out: &Path, params: &Params) -> Result<BlockReport> {
    let c = Ctx::new(lib_gds, out, params)?;
    let mut rep = BlockReport {
        design: c.top().into(),
        description: c.design.description(),
        case_prefix: params.case_prefix().into(),
        bits: params.bits,
        target_utilisation: params.utilisation,
        seed: params.seed,
        instances: c.design.insts.len(),
        cells_used: c.design.cells_used(),
        ..Default::default()
    };
    let d = stage(&mut rep, "place and route (OpenROAD)", || {
        let d = place_and_route(&c)?;
        Ok((true, format!("{} components, {} signal nets", d.components.len(), d.signal_nets), d))
    })?;
    let defp = c.dir.join("pnr").join(format!("{}.def", c.top()));
    let pnr_v = c.dir.join("pnr").join(format!("{}.v", c.top()));
    place_stats(&c, &d, &mut rep)?;
    rep.char_energy_fj = Some(char_energy_fj(&c)?);
    let gds = c.file("gds");
    stage(&mut rep, "merged GDS (Magic)", || merge_gds(&c, &defp, &gds).map(|_| (true, gds.display().to_string(), ())))?;
    let ph = stage(&mut rep, "VPC phase check", || {
        let p = phase_check(&c, &defp)?;
        Ok((p.pass, format!("{} instances, per phase {:?}; {}", p.instances, p.per_phase, p.errors.first().cloned().unwrap_or_default()), p))
    })?;
    rep.phase = Some(ph);
    rep.vpc_load = vpc_loads(&c.design, &olrow_char::load(&c.root, LIB)?)?;
    let drc = fl::make_dir(&c.dir.join("drc"))?;
    rep.magic_drc = stage(&mut rep, "DRC (Magic, drc(full))", || {
        let r = fl::magic_drc(&gds, c.top(), &drc)?;
        Ok((r.is_clean(), first_error(&r), r.count))
    })?;
    rep.klayout_drc = stage(&mut rep, "DRC (KLayout, feol beol offgrid)", || {
        let r = fl::klayout_drc(&gds, c.top(), &drc)?;
        Ok((r.is_clean(), first_error(&r), r.count))
    })?;
    rep.lvs = stage(&mut rep, "LVS (netgen)", || {
        let r = lvs(&c, &gds, &pnr_v)?;
        Ok((r.matched_uniquely, r.report.display().to_string(), r.summary.lines().next().unwrap_or("").to_string()))
    })?;
    for (corner, _, _, lib) in CORNERS {
        let s = stage(&mut rep, &format!("STA (OpenSTA, {corner})"), || {
            let s = sta(&c, lib, sim::PERIOD_NS, 0.0)?;
            // An infinite slack is a block without a timed path: nothing was checked.
            let timed = s.setup_slack_ns.is_finite() && s.hold_slack_ns.is_finite();
            Ok((timed && s.setup_slack_ns >= 0.0 && s.hold_slack_ns >= 0.0, format!("setup {:.3} ns, hold {:.3} ns{}", s.setup_slack_ns, s.hold_slack_ns, if timed { "" } else { " (no timed path)" }), s))
        })?;
        rep.sta.push(s);
    }
    rep.gate_vectors = gate_vectors(params).len();
    let how = if params.bits <= 4 { "every input pair".to_string() } else { format!("{} random pairs, seed {}", rep.gate_vectors, params.seed) };
    stage(&mut rep, "gate-level simulation (iverilog)", || {
        let bad = gate_sim(&c, &pnr_v, &c.dir.join("gate"))?;
        Ok((bad.is_empty(), format!("{how}; {}", listed(&bad)), ()))
    })?;
    let kit = stage(&mut rep, "reference: sky130_fd_sc_hd static adder (Yosys, OpenROAD)", || {
        let k = crate::kit::run(&c.dir.join("kit"), params.bits, params.utilisation, sim::PERIOD_NS)?;
        Ok((k.router_drc == 0, format!("{} cells, {:.0} um^2 core, {:.0} fJ per addition", k.cells, k.core_area_um2, k.energy_per_add_fj), k))
    })?;
    rep.kit = Some(kit);
    if !params.is_ci_block() {
        rep.pass = rep.stages.iter().all(|s| s.pass) && rep.router_drc == 0;
        return Ok(rep);
    }
    rep.spice_vectors = spice_vectors(&c.design).len();
    // One extraction for every simulation of the block; it fails (ending the run) when a net's
    // capacitance is not counted once.
    let x = stage(&mut rep, "RC extraction, flattened (Magic, extresist)", || {
        let x = extracted(&c, &gds, &c.dir.join("spice"))?;
        Ok((x.caps.pass(), format!("{}; {}", x.size, x.caps.describe("the simulation netlist", "the C netlist")), x))
    })?;
    rep.extracted = Some(x.size);
    // Every design at tt; the irreversible adder (static inputs and outputs) at ss too.
    let corners = if params.kind == Kind::Adder { &CORNERS[..2] } else { &CORNERS[..1] };
    for &corner in corners {
        let e = stage(&mut rep, &format!("extracted simulation (ngspice, {})", corner.0), || {
            let (bad, e) = spice_sim(&c, &x, &c.dir.join("spice").join(corner.0), None, corner)?;
            let n = rep_vectors(&c);
            Ok((bad.is_empty(), format!("{} of {n} pairs correct; {:.0} fJ per addition; {}", n - wrong_pairs(&bad), e, listed(&bad)), e))
        })?;
        rep.spice_energy_fj.get_or_insert(e);
    }
    if params.every_pair {
        for corner in EVERY_PAIR_CORNERS {
            let e = stage(&mut rep, &format!("extracted simulation, every pair (ngspice, {corner})"), || {
                let e = every_pair_sim(&c, &x.netlist, &x.ports, corner, &c.dir.join("pairs"))?;
                Ok((e.correct == e.pairs, format!("{} of {} pairs correct, {} runs; {}", e.correct, e.pairs, e.runs, listed(&e.mismatches)), e))
            })?;
            rep.every_pair.push(e);
        }
    }
    let cases = stage(&mut rep, &format!("damaged copies (tests/cases/{}_*.toml)", params.case_prefix()), || {
        let v = damaged(&c)?;
        let missed: Vec<String> = v.iter().filter(|d| !d.caught).map(|d| d.case.clone()).collect();
        Ok((missed.is_empty() && !v.is_empty(), format!("{} cases, missed: {missed:?}", v.len()), v))
    })?;
    rep.damaged = cases;
    rep.pass = rep.stages.iter().all(|s| s.pass) && rep.router_drc == 0;
    Ok(rep)
}

/// A damaged copy of the routed block (tests/cases/block_*.toml) and the check that must catch it.
#[derive(Clone, Debug, serde::Deserialize)]
pub struct Case {
    /// `block.phase`, `block.gate`, `block.spice` or `block.sta`
    pub caught_by: String,
    pub note: String,
    /// block.phase: this instance moved by `rows` rows in the DEF
    pub instance: Option<String>,
    pub rows: Option<i64>,
    /// block.gate: the nets on these two pins of `instance` exchanged in the routed netlist;
    /// block.spice: the nets on these two ports of the extracted block exchanged in the deck
    pub swap: Option<[String; 2]>,
    /// block.sta: the power-clock period used instead of the block's, or the primary inputs'
    /// delay after VPC3 rising instead of 0 (either or both)
    pub period_ns: Option<f64>,
    pub input_delay_ns: Option<f64>,
}

#[derive(Clone, Debug, Serialize)]
pub struct Damaged {
    pub case: String,
    pub caught_by: String,
    pub caught: bool,
    pub detail: String,
}

fn need<T: Clone>(v: &Option<T>, what: &str, case: &str) -> Result<T> {
    v.clone().ok_or_else(|| anyhow!("{case}: `{what}` missing"))
}

/// Runs one damaged copy against the routed block in `c.dir`.
pub fn run_case(c: &Ctx, name: &str, k: &Case) -> Result<Damaged> {
    let work = fl::make_dir(&c.dir.join("damaged").join(name))?;
    let pnr = c.dir.join("pnr");
    let (caught, detail) = match k.caught_by.as_str() {
        "block.phase" => {
            let text = std::fs::read_to_string(pnr.join(format!("{}.def", c.top())))?;
            let (t, _) = olrow_tech::ours()?;
            let moved = def::move_component(&text, &need(&k.instance, "instance", name)?, need(&k.rows, "rows", name)?, t.site.height)?;
            let p = work.join(format!("{}.def", c.top()));
            fl::write_atomic(&p, moved.as_bytes())?;
            let r = phase_check(c, &p)?;
            (!r.pass, r.errors.first().cloned().unwrap_or_default())
        }
        "block.gate" => {
            let text = std::fs::read_to_string(pnr.join(format!("{}.v", c.top())))?;
            let [a, b] = need(&k.swap, "swap", name)?;
            let p = work.join(format!("{}.v", c.top()));
            fl::write_atomic(&p, routed::swap_pins(&text, &need(&k.instance, "instance", name)?, &a, &b)?.as_bytes())?;
            let bad = gate_sim(c, &p, &work)?;
            (!bad.is_empty(), listed(&bad))
        }
        "block.spice" => {
            let x = extracted(c, &c.file("gds"), &work)?;
            let (bad, _) = spice_sim(c, &x, &work, Some(&need(&k.swap, "swap", name)?), CORNERS[0])?;
            (!bad.is_empty(), listed(&bad))
        }
        "block.sta" => {
            if k.period_ns.is_none() && k.input_delay_ns.is_none() {
                bail!("{name}: `period_ns` or `input_delay_ns` missing");
            }
            let s = sta(c, CORNERS[0].3, k.period_ns.unwrap_or(sim::PERIOD_NS), k.input_delay_ns.unwrap_or(0.0))?;
            (s.setup_slack_ns < 0.0 || s.hold_slack_ns < 0.0, format!("setup {:.3} ns, hold {:.3} ns", s.setup_slack_ns, s.hold_slack_ns))
        }
        o => bail!("{name}: unknown caught_by `{o}`"),
    };
    Ok(Damaged { case: name.into(), caught_by: k.caught_by.clone(), caught, detail })
}

/// Every tests/cases/<prefix>_*.toml against the routed block (the prefix names the design:
/// `block` for the irreversible adder, `rblock` for the reversible one).
pub fn damaged(c: &Ctx) -> Result<Vec<Damaged>> {
    let dir = c.root.join("tests/cases");
    let prefix = format!("{}_", c.params.case_prefix());
    let mut names: Vec<PathBuf> = std::fs::read_dir(&dir)
        .with_context(|| format!("reading {}", dir.display()))?
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.file_name().and_then(|n| n.to_str()).is_some_and(|n| n.starts_with(&prefix) && n.ends_with(".toml")))
        .collect();
    names.sort();
    let mut out = vec![];
    for p in names {
        let name = p.file_stem().unwrap().to_string_lossy().to_string();
        let k: Case = toml::from_str(&std::fs::read_to_string(&p)?).with_context(|| format!("reading {}", p.display()))?;
        out.push(run_case(c, &name, &k)?);
    }
    Ok(out)
}

/// Die size, wire length and router DRC from the DEF and the router report; utilisation from
/// OpenROAD's closing `Design area <a> um^2 <u>% utilization.`
fn place_stats(c: &Ctx, d: &def::Def, rep: &mut BlockReport) -> Result<()> {
    let um = |v: i64| v as f64 / d.dbu as f64;
    rep.die_um = [um(d.die[2] - d.die[0]), um(d.die[3] - d.die[1])];
    rep.wire_length_um = um(d.signal_length);
    rep.wire_um_by_layer = d.length_by_layer.iter().map(|(l, v)| (l.clone(), um(*v))).collect();
    rep.vias = d.signal_vias;
    rep.components = d.components.len();
    // The die is the core plus one row of margin above and below (block.tcl).
    let row_h = olrow_tech::ours()?.0.site.height as f64 / 1000.0;
    rep.rows = (rep.die_um[1] / row_h).round() as usize - 2;
    rep.signal_nets = d.signal_nets;
    rep.router_drc = drt_violations(&c.dir.join("pnr").join("drt.rpt"))?;
    let log = std::fs::read_to_string(c.dir.join("pnr").join("openroad.log"))?;
    if log.lines().any(|l| l.starts_with("Design area")) {
        let (area, util) = crate::kit::design_area(&log).ok_or_else(|| anyhow!("OpenROAD log: unreadable `Design area` line"))?;
        rep.utilisation = util;
        rep.core_area_um2 = area / rep.utilisation.max(1e-9);
    }
    Ok(())
}

fn first_error(r: &fl::DrcResult) -> String {
    match r.errors.first() {
        None => format!("{} errors", r.count),
        Some(e) => format!("{} errors, first {} at {:?} um", r.count, e.rule, e.box_um),
    }
}

/// Extraction (LVS mode) of the merged block against the routed netlist with the cells' CDL.
pub fn lvs(c: &Ctx, gds: &Path, routed_v: &Path) -> Result<fl::LvsResult> {
    let work = fl::make_dir(&c.dir.join("lvs"))?;
    let r = routed::parse(&std::fs::read_to_string(routed_v).with_context(|| format!("reading {}", routed_v.display()))?)?;
    let sch = work.join(format!("{}.sch.spice", c.top()));
    fl::write_atomic(&sch, routed::schematic(&r, &c.root.join("cells"), LIB)?.as_bytes())?;
    let lay = fl::extract(gds, c.top(), &work, fl::ExtractMode::Lvs, false)?;
    fl::lvs(&lay, c.top(), &sch, c.top(), &work)
}

