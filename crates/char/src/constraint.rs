//! Setup and hold of each PFAL input rail against VPC rising, measured by bisection with
//! ngspice on the RC-extracted netlist at one grid point ([`POINT`]).
//!
//! Inputs follow the four-phase protocol of the characterization (`crate::input_pulse`). For
//! each rail, a vector that asserts it and on which the output depends on that input (the
//! first such vector in counting order); the other inputs keep their nominal waveforms. A run
//! passes when, sampled at 90 % of the VPC hold, the asserted output rail is at least 90 % of
//! the supply and the other at most 10 %, and the asserted rail's 50 % crossing comes no more
//! than [`PUSHOUT`] later after VPC's 50 % than with the nominal input (the usual pushout
//! criterion: a later input may still give the right level, but then the VPC arc no longer
//! holds).
//! - setup: the whole input pulse shifted later by s; setup = VPC 50 % rising - rail 50 %
//!   rising at the latest passing s (= ramp - s);
//! - hold: the rail's fall moved earlier by s; hold = rail 50 % falling - VPC 50 % rising at the
//!   largest passing s (= ramp / 2 + hold / 2 - s).
//!
//! Both searches run inside one ngspice session per cell and corner (a `.control` loop with
//! `alter` on DC sources that shift behavioural input sources), so the models load once.

use crate::{PFAL_HOLD_NS, PFAL_RAMPS_NS, PFAL_VPC_START_NS, LOADS_FF};
use anyhow::{anyhow, bail, Context, Result};
use olrow_signoff::pfal;
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

/// The grid point: (VPC ramp ns, load fF), the middle of the grid.
pub const POINT: (f64, f64) = (PFAL_RAMPS_NS[1], LOADS_FF[1]);
/// Allowed growth of the VPC -> output delay (relative).
pub const PUSHOUT: f64 = 0.10;
/// Bisection steps (the search spans ramp + hold: 5 ns / 2^9 < 10 ps).
pub const STEPS: usize = 9;
const TSTEP: &str = "10p";
const TMAX: &str = "20p";

/// One rail's constraints (ns).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SetupHold {
    pub setup_ns: f64,
    pub hold_ns: f64,
}

/// The vector measuring rail `inp`_`rail` of `c`: asserts it, and flipping the input flips f.
pub fn sensitizing(c: &pfal::Cell, i: usize, high: bool) -> Option<Vec<bool>> {
    c.vectors().into_iter().find(|v| {
        let mut w = v.clone();
        w[i] = !v[i];
        v[i] == high && c.eval(v) != c.eval(&w)
    })
}

fn src(rail: &str) -> String {
    rail.to_lowercase()
}

/// Behavioural rail: enable x rising edge (shifted later by SR ns) x falling edge (moved
/// earlier by SF ns). ngspice's pwl() extrapolates its end segments, hence the flat far points.
fn rail_source(rail: &str, ramp: f64, vdd: f64) -> String {
    let d = PFAL_VPC_START_NS;
    let s = src(rail);
    format!(
        "Ven_{s} EN_{s} 0 0\nVsr_{s} SR_{s} 0 0\nVsf_{s} SF_{s} 0 0\n\
         B_{s} {rail} 0 V = {vdd} * v(EN_{s}) * pwl(time*1e9 - v(SR_{s}), -1e3,0, {},0, {d},1, 1e3,1) * pwl(time*1e9 + v(SF_{s}), -1e3,1, {},1, {},0, 1e3,0)",
        d - ramp,
        d + ramp,
        d + ramp + PFAL_HOLD_NS
    )
}

/// Control lines: one run; `d`, `va`, `vo` measured (d = 1 s when the crossing is missing).
fn run_lines(ya: &str, yo: &str, vdd: f64, sample: f64) -> String {
    format!(
        "  tran {TSTEP} {} 0 {TMAX}\n  let d = 1\n  meas tran d trig v(VPC) val={h} rise=1 targ v({ya}) val={h} rise=1\n  meas tran va find v({ya}) at={sample}n\n  meas tran vo find v({yo}) at={sample}n\n  let ok = (va >= {}) & (vo <= {}) & (d <= {} * $d0)\n",
        format!("{}n", PFAL_VPC_START_NS + POINT.0 + PFAL_HOLD_NS),
        0.9 * vdd,
        0.1 * vdd,
        1.0 + PUSHOUT,
        h = vdd / 2.0
    )
}

/// The bisection of `what` (SETUP or HOLD) for measurement `k` on the shift applied by `alters`
/// (`{}` = the shift); prints `<what> k ok_at_hi lo hi`.
fn search(what: &str, k: usize, alters: &str, hi: f64, run: &str) -> String {
    let set = |v: &str| alters.replace("{}", v);
    let mut b = String::new();
    let _ = write!(b, "{}{run}  set okhi = \"$&ok\"\n  destroy all\n", set(&hi.to_string()));
    let _ = write!(b, "  set lo = 0\n  set hi = {hi}\n  repeat {STEPS}\n    let tmp = ($lo + $hi) / 2\n    set mid = \"$&tmp\"\n");
    let _ = write!(b, "{}", set("$mid").lines().map(|l| format!("  {l}\n")).collect::<String>());
    let _ = write!(b, "{}", run.lines().map(|l| format!("  {l}\n")).collect::<String>());
    let _ = write!(b, "    if ok\n      set lo = $mid\n    else\n      set hi = $mid\n    end\n    destroy all\n  end\n");
    let _ = writeln!(b, "  echo \"{what} {k} $okhi $lo $hi\"\n{}", set("0"));
    b
}

/// The deck for every input rail of `c` (subckt `top` of `netlist`) at `corner`; returns the
/// deck and the rails in measurement order.
pub fn deck(c: &pfal::Cell, netlist: &Path, top: &str, corner: (&str, f64, f64)) -> Result<(String, Vec<String>)> {
    let (cname, temp, vdd) = corner;
    let (ramp, load) = POINT;
    let mut rails = vec![];
    for inp in c.inputs {
        rails.extend([format!("{inp}_H"), format!("{inp}_L")]);
    }
    let mut d = String::new();
    writeln!(d, "* Setup/hold of {top} ({}), corner {cname}, {temp} C, {vdd} V: see crates/char/src/constraint.rs.", netlist.display())?;
    writeln!(d, ".lib \"{}\" {cname}\n.include \"{}\"\n.temp {temp}\n.option method=gear", olrow_flow::combined_lib().display(), netlist.display())?;
    writeln!(d, "Vpwr VPWR 0 {vdd}\nVgnd VGND 0 0")?;
    writeln!(d, "Vvpc VPC 0 PULSE(0 {vdd} {}n {ramp}n {ramp}n {}n 100n)", PFAL_VPC_START_NS, PFAL_HOLD_NS)?;
    for r in &rails {
        writeln!(d, "{}", rail_source(r, ramp, vdd))?;
    }
    let mut pins: Vec<(String, String)> = rails.iter().map(|r| (r.clone(), r.clone())).collect();
    for r in ["H", "L"] {
        pins.push((format!("{}_{r}", c.output), format!("Y_{r}")));
        writeln!(d, "C{r} Y_{r} 0 {load}f")?;
    }
    for p in ["VPC", "VPWR", "VGND"] {
        pins.push((p.into(), p.into()));
    }
    let pr: Vec<(&str, &str)> = pins.iter().map(|(a, b)| (a.as_str(), b.as_str())).collect();
    writeln!(d, "{}", olrow_flow::instance_by_pins("Xdut", netlist, top, &pr)?)?;
    let sample = PFAL_VPC_START_NS + ramp + 0.9 * PFAL_HOLD_NS;
    writeln!(d, ".control\nset noaskquit")?;
    for (k, rail) in rails.iter().enumerate() {
        let (inp, high) = (k / 2, k % 2 == 0);
        let v = sensitizing(c, inp, high).ok_or_else(|| anyhow!("{top}: no vector sensitizes {rail}"))?;
        for (j, other) in rails.iter().enumerate() {
            writeln!(d, "alter ven_{} dc = {}", src(other), (v[j / 2] == (j % 2 == 0)) as u8)?;
        }
        let (ya, yo) = if c.eval(&v) { ("Y_H", "Y_L") } else { ("Y_L", "Y_H") };
        writeln!(d, "set d0 = 1")?;
        let run = run_lines(ya, yo, vdd, sample);
        writeln!(d, "{run}set d0 = \"$&d\"\necho \"NOM {k} $&ok $&d $&va $&vo\"\ndestroy all")?;
        let s = src(rail);
        d.push_str(&search("SETUP", k, &format!("alter vsr_{s} dc = {{}}\nalter vsf_{s} dc = -{{}}\n"), ramp + PFAL_HOLD_NS, &run));
        d.push_str(&search("HOLD", k, &format!("alter vsf_{s} dc = {{}}\n"), ramp + PFAL_HOLD_NS, &run));
    }
    writeln!(d, ".endc\n.end")?;
    Ok((d, rails))
}

/// Parses the echo lines of the deck into per-rail constraints; fails when a nominal run
/// fails or a search bound passes (the search did not bracket the limit).
pub fn parse(out: &str, rails: &[String]) -> Result<BTreeMap<String, SetupHold>> {
    let (ramp, hold) = (POINT.0, PFAL_HOLD_NS);
    let mut nom = BTreeMap::new();
    let mut found: BTreeMap<(String, usize), f64> = BTreeMap::new();
    for l in out.lines() {
        let w: Vec<&str> = l.split_whitespace().collect();
        match w.as_slice() {
            ["NOM", k, ok, d, ..] => {
                nom.insert(k.parse::<usize>()?, (ok.parse::<f64>()? == 1.0, d.parse::<f64>()?));
            }
            [what @ ("SETUP" | "HOLD"), k, okhi, lo, _hi] => {
                let k: usize = k.parse()?;
                if okhi.parse::<f64>()? == 1.0 {
                    bail!("{what} of {}: the search bound still passes", rails[k]);
                }
                found.insert((what.to_string(), k), lo.parse()?);
            }
            _ => {}
        }
    }
    let mut res = BTreeMap::new();
    for (k, rail) in rails.iter().enumerate() {
        let (ok, d0) = nom.get(&k).copied().ok_or_else(|| anyhow!("no nominal run for {rail}"))?;
        if !ok || d0 >= 1.0 {
            bail!("{rail}: the nominal four-phase input fails (delay {d0} s)");
        }
        let g = |w: &str| found.get(&(w.to_string(), k)).copied().ok_or_else(|| anyhow!("no {w} result for {rail}"));
        let setup_ns = crate::round(ramp - g("SETUP")?);
        let hold_ns = crate::round(ramp / 2.0 + hold / 2.0 - g("HOLD")?);
        res.insert(rail.clone(), SetupHold { setup_ns, hold_ns });
    }
    Ok(res)
}

/// Runs the deck of `c` in `work/<name>_<corner>_sh/`.
pub fn measure(c: &pfal::Cell, name: &str, netlist: &Path, top: &str, corner: (&str, f64, f64), work: &Path) -> Result<BTreeMap<String, SetupHold>> {
    let (text, rails) = deck(c, netlist, top, corner)?;
    let dir = work.join(format!("{name}_{}_sh", corner.0));
    olrow_flow::spice_init(&dir)?;
    let path = dir.join("setup_hold.sp");
    std::fs::write(&path, text)?;
    let mut cmd = std::process::Command::new("ngspice");
    cmd.arg("-b").arg(&path);
    let out = olrow_flow::run_checked(cmd, &dir, &dir.join("setup_hold.log"), &format!("ngspice setup/hold of {name}"))?;
    parse(&out, &rails).with_context(|| format!("{}", path.display()))
}

#[cfg(test)]
mod unit {
    use super::*;

    #[test]
    fn sensitizing_vectors() {
        let c = pfal::find("pandxor_1").unwrap();
        // C_H: A=0 B=0 C=1 (f = C when A.B = 0).
        assert_eq!(sensitizing(c, 2, true), Some(vec![false, false, true]));
        // A_H needs B = 1.
        assert_eq!(sensitizing(c, 0, true), Some(vec![true, true, false]));
        assert_eq!(sensitizing(c, 0, false), Some(vec![false, true, false]));
        let _ = crate::class_vectors(c).unwrap();
    }

    #[test]
    fn parsing() {
        let rails = vec!["A_H".to_string(), "A_L".to_string()];
        let out = "NOM 0 1 1.2e-10 1.8 0\nSETUP 0 0 1.25 1.26\nHOLD 0 0 1.2 1.21\nNOM 1 1 1.2e-10 1.8 0\nSETUP 1 0 1 1.1\nHOLD 1 0 1 1.1\n";
        let r = parse(out, &rails).unwrap();
        assert_eq!(r["A_H"], SetupHold { setup_ns: 1.25, hold_ns: 1.3 });
        assert!(parse(&out.replace("SETUP 1 0", "SETUP 1 1"), &rails).is_err());
        assert!(parse(&out.replace("NOM 1 1", "NOM 1 0"), &rails).is_err());
        assert!(parse("NOM 0 1 1e-10 1 0\n", &rails).is_err());
    }
}
