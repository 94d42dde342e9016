//! The static reference: an N-bit adder of the kit's sky130_fd_sc_hd cells, registered on its
//! inputs and outputs (one addition per clock, as the PFAL pipeline does one per power-clock
//! period), synthesized by Yosys and placed and routed by the same plain OpenROAD steps
//! (flow/openroad/kit_block.tcl). Its energy per addition is the kit's Liberty power at the
//! same clock with every input toggling at the given activity, times the period.

use crate::def;
use anyhow::{anyhow, Context, Result};
use olrow_flow as fl;
use serde::Serialize;
use std::path::Path;
use std::process::Command;

/// Input toggles per clock (random data: half the bits change).
pub const ACTIVITY: f64 = 0.5;

#[derive(Clone, Debug, Default, Serialize)]
pub struct KitReport {
    pub design: String,
    pub cells: usize,
    pub cell_area_um2: f64,
    pub core_area_um2: f64,
    pub utilisation: f64,
    pub wire_length_um: f64,
    pub vias: usize,
    pub router_drc: usize,
    pub power_w: f64,
    pub energy_per_add_fj: f64,
}

/// RTL of the registered adder.
pub fn rtl(top: &str, bits: usize) -> String {
    let m = bits - 1;
    format!(
        "// {top}: registered {bits}-bit adder, the static reference of `olrow block`; generated.\n\
         module {top} (input clk, input [{m}:0] a, input [{m}:0] b, output reg [{m}:0] s, output reg cout);\n\
         \x20 reg [{m}:0] ra, rb;\n\
         \x20 always @(posedge clk) begin ra <= a; rb <= b; {{cout, s}} <= ra + rb; end\nendmodule\n"
    )
}

fn kit_lib(corner: &str) -> std::path::PathBuf {
    fl::pdk_dir().join(format!("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"))
}

/// Synthesis, place and route, power; `dir` is the work folder.
pub fn run(dir: &Path, bits: usize, util: f64, period_ns: f64) -> Result<KitReport> {
    let top = format!("hd_adder{bits}");
    let dir = fl::make_dir(dir)?;
    let lib = kit_lib("tt_025C_1v80");
    let rtl_p = dir.join(format!("{top}.rtl.v"));
    fl::write_atomic(&rtl_p, rtl(&top, bits).as_bytes())?;
    let net = dir.join(format!("{top}.v"));
    let mut y = Command::new("yosys");
    y.args(["-q", "-c"]).arg(fl::script("yosys/kit_synth.tcl")?);
    y.env("RTL", &rtl_p).env("TOP", &top).env("LIB", &lib).env("OUT", &net).env("TMPDIR", "/tmp");
    fl::run_checked(y, &dir, &dir.join("yosys.log"), "Yosys synthesis of the hd reference adder")?;
    let mut o = Command::new("openroad");
    o.args(["-exit", "-no_init"]).arg(fl::script("openroad/kit_block.tcl")?);
    let env: [(&str, String); 9] = [
        ("TECH_LEF", fl::tech_lef().display().to_string()),
        ("CELL_LEF", fl::pdk_dir().join("libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef").display().to_string()),
        ("LIB", lib.display().to_string()),
        ("NETLIST", net.display().to_string()),
        ("TOP", top.clone()),
        ("OUT", dir.display().to_string()),
        ("UTIL", util.to_string()),
        ("PERIOD", period_ns.to_string()),
        ("ACTIVITY", ACTIVITY.to_string()),
    ];
    for (k, v) in &env {
        o.env(k, v);
    }
    let log = dir.join("openroad.log");
    let text = fl::run_checked(o, &dir, &log, "OpenROAD on the hd reference adder")?;
    let d = def::parse(&std::fs::read_to_string(dir.join(format!("{top}.def")))?)?;
    let mut r = KitReport { design: top, ..Default::default() };
    let um = |v: i64| v as f64 / d.dbu as f64;
    r.wire_length_um = um(d.signal_length);
    r.vias = d.signal_vias;
    r.cells = d.components.iter().filter(|c| !c.cell.contains("__fill") && !c.cell.contains("__tap")).count();
    r.router_drc = crate::flow::drt_violations(&dir.join("drt.rpt"))?;
    let (area, u) = design_area(&text).ok_or_else(|| anyhow!("{}: no `Design area` line", log.display()))?;
    (r.cell_area_um2, r.utilisation, r.core_area_um2) = (area, u, area / u.max(1e-9));
    r.power_w = total_power(&text).with_context(|| format!("{}: no report_power Total row", log.display()))?;
    r.energy_per_add_fj = r.power_w * period_ns * 1e-9 * 1e15;
    Ok(r)
}

/// `Design area <a> um^2 <u>% utilization.` (the last one) -> (area, utilisation 0..1).
pub fn design_area(log: &str) -> Option<(f64, f64)> {
    let l = log.lines().rev().find(|l| l.starts_with("Design area"))?;
    let t: Vec<&str> = l.split_whitespace().collect();
    let area = t.get(2)?.parse().ok()?;
    let u: f64 = t.iter().find_map(|v| v.strip_suffix('%')?.parse().ok())?;
    Some((area, u / 100.0))
}

/// report_power's `Total  <internal> <switching> <leakage> <total> <pct>` row: total (W).
pub fn total_power(log: &str) -> Result<f64> {
    // Other tools print `Total cells: ..` too: the power row has four numbers and a percentage.
    let row = |l: &&str| l.trim_start().starts_with("Total ") && l.trim_end().ends_with('%') && l.split_whitespace().filter(|t| t.parse::<f64>().is_ok()).count() == 4;
    let l = log.lines().rev().find(row).ok_or_else(|| anyhow!("no Total row"))?;
    let v: Vec<f64> = l.split_whitespace().filter_map(|t| t.parse().ok()).collect();
    Ok(v[3])
}

#[cfg(test)]
mod unit {
    use super::*;

    #[test]
    fn reads_area_and_power() {
        assert_eq!(design_area("x\nDesign area 1200 um^2 60% utilization.\n"), Some((1200.0, 0.6)));
        let p = "Group  Internal  Switching  Leakage  Total\nTotal  1.0e-04  2.0e-04  1.0e-09  3.0e-04  100.0%\n";
        assert_eq!(total_power(p).unwrap(), 3.0e-04);
        assert!(total_power("nothing").is_err());
        assert!(total_power("Total cells:                       0\n").is_err());
    }
}
