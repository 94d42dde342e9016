//! Setup and hold of each input rail of a power-clocked cell, measured by bisection with
//! ngspice on the RC-extracted netlist at one grid point ([`POINT`]), and the check of stated
//! values against a fresh simulation ([`verify`]).
//!
//! Forward rails follow the four-phase protocol of the characterization (`crate::input_pulse`)
//! and are timed against VPC rising; recovery rails of reversible cells (the next stage's
//! outputs) follow the mirrored protocol (`crate::recovery_pulse`) and are timed against VPC
//! falling. For each rail, the vectors of [`Clocked::sensitized`] (the rail asserted, an output
//! depending on it, every other rail at its nominal waveform). A run passes when:
//! - forward rail: sampled at 90 % of the VPC hold, the asserted output rail is at least 90 % of
//!   the supply and the other at most 10 %, and the asserted rail's 50 % crossing comes no more
//!   than [`PUSHOUT`] later after VPC's 50 % rising than with the nominal input (the usual
//!   pushout criterion: a later input may still give the right level, but then the VPC arc no
//!   longer holds);
//! - recovery rail: the asserted output rail reached 90 % in the hold, both rails of that output
//!   are at most `rpfal::RECOVERED_V` when VPC has fallen to 0 (the recovery completed), and the
//!   asserted rail's 50 % fall comes no more than [`PUSHOUT`] later after VPC's 50 % falling than
//!   with the nominal input.
//!
//! Shifts: setup, the whole pulse later by s; hold, the rail's fall earlier by s. Written as
//! setup = VPC 50 % edge - rail 50 % rising, hold = rail 50 % falling - VPC 50 % edge, at the
//! largest passing s ([`Edges`]). Both searches run inside one ngspice session per cell and
//! corner (a `.control` loop with `alter` on DC sources that shift behavioural input sources),
//! so the models load once.

use crate::clocked::{Clocked, Sensitized};
use olrow_signoff::pfal::Io;
use crate::{LOADS_FF, PFAL_HOLD_NS, PFAL_RAMPS_NS, PFAL_VPC_START_NS, RESIM_TOL};
use anyhow::{anyhow, bail, Context, Result};
use olrow_signoff::rpfal::RECOVERED_V;
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

/// The grid point: (VPC ramp ns, load fF), the middle of the grid.
pub const POINT: (f64, f64) = (PFAL_RAMPS_NS[1], LOADS_FF[1]);
/// Allowed growth of the VPC -> output delay (relative).
pub const PUSHOUT: f64 = 0.10;
/// Bisection steps (the search spans ramp + hold: 5 ns / 2^9 < 10 ps).
pub const STEPS: usize = 9;
/// The check of a stated value runs this far (at least) on either side of it: the larger of
/// this and [`RESIM_TOL`] of the value (ns).
pub const MIN_MARGIN_NS: f64 = 0.05;
const TSTEP: &str = "10p";
const TMAX: &str = "20p";

/// One rail's constraints (ns).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SetupHold {
    pub setup_ns: f64,
    pub hold_ns: f64,
}

/// A rail's nominal pulse and its VPC edge at [`POINT`] (ns from the deck's start).
#[derive(Clone, Copy, Debug)]
pub struct Edges {
    pub rise: (f64, f64),
    pub fall: (f64, f64),
    /// VPC's 50 % crossing the rail is timed against (rising for forward, falling for recovery).
    pub vpc_50: f64,
}

/// A static input (interface cells) keeps its value this long after VPC has fallen to 0 in the
/// nominal run, then changes over [`crate::deck::STATIC_EDGE_NS`] (ns).
pub const STATIC_AFTER_NS: f64 = 0.5;

/// The preset cycle of a static-output cell's deck, before the measured one (ns): VPC
/// (0.6 - 1.1 up, 1.6 - 2.1 down) samples the opposite value, whose rails are up from 0.1 - 0.3
/// to 2.2 - 2.7, so the measured value must flip the held output.
const PRESET_VPC: &str = "0 0 0.6n 0 1.1n {V} 1.6n {V} 2.1n 0";
const PRESET_RAIL: &str = "-1e3,0, 0.1,0, 0.3,1, 2.2,1, 2.7,0, 1e3,0";
/// A run judged once VPC has fallen goes on this long after it (a measurement at the very end
/// of a run fails) (ns).
const TAIL_NS: f64 = 0.2;
/// Delay measurements of a static-output deck start after the preset cycle (ns).
const PRESET_END_NS: f64 = 3.0;

impl Edges {
    /// The edges of measured rail `s`: a static input's value is held from one ramp before VPC
    /// rises until VPC has fallen ([`STATIC_AFTER_NS`]), a rail's as [`Edges::of`].
    pub fn of_rail(s: &Sensitized) -> Edges {
        if s.static_in { Edges::of_static() } else { Edges::of(s.recovery) }
    }

    /// A static input's value: it arrives one ramp before VPC rises and leaves
    /// [`STATIC_AFTER_NS`] after VPC is back at 0.
    pub fn of_static() -> Edges {
        let (d, r, h, e) = (PFAL_VPC_START_NS, POINT.0, PFAL_HOLD_NS, crate::deck::STATIC_EDGE_NS);
        let off = d + 2.0 * r + h + STATIC_AFTER_NS;
        Edges { rise: (d - r, d - r + e), fall: (off, off + e), vpc_50: d + r / 2.0 }
    }

    pub fn of(recovery: bool) -> Edges {
        let (d, r, h) = (PFAL_VPC_START_NS, POINT.0, PFAL_HOLD_NS);
        if recovery {
            Edges { rise: (d + r, d + r + h), fall: (d + 2.0 * r + h, d + 3.0 * r + h), vpc_50: d + 1.5 * r + h }
        } else {
            Edges { rise: (d - r, d), fall: (d + r, d + r + h), vpc_50: d + r / 2.0 }
        }
    }
    fn mid(x: (f64, f64)) -> f64 {
        (x.0 + x.1) / 2.0
    }
    /// The setup at shift `s` and the shift of a setup (inverse).
    pub fn setup(&self, s: f64) -> f64 {
        self.vpc_50 - Self::mid(self.rise) - s
    }
    pub fn hold(&self, s: f64) -> f64 {
        Self::mid(self.fall) - self.vpc_50 - s
    }
    /// The largest shift either search tries (its bound must fail): ramp + hold.
    pub fn span() -> f64 {
        POINT.0 + PFAL_HOLD_NS
    }
}

fn src(rail: &str) -> String {
    rail.to_lowercase()
}

/// Behavioural rail: enable x rising edge (shifted later by SR ns) x falling edge (moved
/// earlier by SF ns). ngspice's pwl() extrapolates its end segments, hence the flat far points.
/// `preset`: plus the preset cycle's pulse ([`PRESET_RAIL`]) when PRE is set.
fn rail_source(rail: &str, e: Edges, vdd: f64, preset: bool) -> String {
    let s = src(rail);
    let pre = if preset { format!(" + {vdd} * v(PRE_{s}) * pwl(time*1e9, {PRESET_RAIL})") } else { String::new() };
    let pre_src = if preset { format!("Vpre_{s} PRE_{s} 0 0\n") } else { String::new() };
    format!("{}{pre_src}B_{s} {rail} 0 V = {vdd} * {}{pre}", rail_controls(&s), pulse(&s, e))
}

/// The DC sources that enable and shift one measured rail (`alter`ed by the searches).
fn rail_controls(s: &str) -> String {
    format!("Ven_{s} EN_{s} 0 0\nVsr_{s} SR_{s} 0 0\nVsf_{s} SF_{s} 0 0\n")
}

/// The enabled, shifted pulse of rail `s` (0 or 1).
fn pulse(s: &str, e: Edges) -> String {
    format!("v(EN_{s}) * pwl(time*1e9 - v(SR_{s}), -1e3,0, {},0, {},1, 1e3,1) * pwl(time*1e9 + v(SF_{s}), -1e3,1, {},1, {},0, 1e3,0)", e.rise.0, e.rise.1, e.fall.0, e.fall.1)
}

/// A static input `pin`: its value 1 is the `_H` "rail" (0 outside the pulse), its value 0 the
/// `_L` one (1 outside the pulse); one of the two is enabled per run.
fn static_source(pin: &str, e: Edges, vdd: f64) -> String {
    let (h, l) = (src(&format!("{pin}_H")), src(&format!("{pin}_L")));
    format!("{}{}B_{} {pin} 0 V = {vdd} * ({} + v(EN_{l}) * (1 - {}))", rail_controls(&h), rail_controls(&l), src(pin), pulse(&h, e), pulse(&l, e))
}

/// Control lines of one run judging output `out` (its rails `ya` asserted, `yo` the other);
/// `ok` set as the module's criteria say, `d` the delay (1 s when the crossing is missing).
/// A static input's run judges the other rail over the whole time VPC is up (the tree the
/// input would turn on fights the latch until VPC is back at 0); a static output (`ya` the
/// pin, `yo` "1" or "0", its expected value) is judged in the hold and again once VPC has
/// fallen (the held value), its delay from VPC rising after the preset cycle.
fn run_lines(rail: &Sensitized, io: Io, ya: &str, yo: &str, vdd: f64) -> String {
    let (d, r, h) = (PFAL_VPC_START_NS, POINT.0, PFAL_HOLD_NS);
    let m = vdd / 2.0;
    let hold_sample = d + r + 0.9 * h;
    let down = d + 2.0 * r + h;
    if io == Io::StaticOut && !rail.recovery {
        let (edge, cmp) = if yo == "1" { ("rise", format!(">= {}", 0.9 * vdd)) } else { ("fall", format!("<= {}", 0.1 * vdd)) };
        return format!(
            "  tran {TSTEP} {}n 0 {TMAX}\n  let d = 1\n  meas tran d trig v(VPC) val={m} rise=1 td={PRESET_END_NS}n targ v({ya}) val={m} {edge}=1 td={PRESET_END_NS}n\n  meas tran va find v({ya}) at={hold_sample}n\n  meas tran vo find v({ya}) at={down}n\n  let ok = (va {cmp}) & (vo {cmp}) & (d <= {} * $d0)\n",
            down + TAIL_NS,
            1.0 + PUSHOUT
        );
    }
    let (edge, tstop) = if rail.recovery { ("fall", d + 3.0 * r + h) } else if rail.static_in { ("rise", down + TAIL_NS) } else { ("rise", d + r + h) };
    let mut s = format!("  tran {TSTEP} {tstop}n 0 {TMAX}\n  let d = 1\n  meas tran d trig v(VPC) val={m} {edge}=1 targ v({ya}) val={m} {edge}=1\n  meas tran vh find v({ya}) at={hold_sample}n\n");
    if rail.recovery {
        let _ = write!(s, "  meas tran va find v({ya}) at={down}n\n  meas tran vo find v({yo}) at={down}n\n  let ok = (vh >= {}) & (va <= {RECOVERED_V}) & (vo <= {RECOVERED_V}) & (d <= {} * $d0)\n", 0.9 * vdd, 1.0 + PUSHOUT);
    } else {
        // The other rail at the sample, or (static input) its highest level while VPC is up.
        let vo = if rail.static_in { format!("max v({yo}) from={d}n to={down}n") } else { format!("find v({yo}) at={hold_sample}n") };
        let _ = write!(s, "  let va = vh\n  meas tran vo {vo}\n  let ok = (va >= {}) & (vo <= {}) & (d <= {} * $d0)\n", 0.9 * vdd, 0.1 * vdd, 1.0 + PUSHOUT);
    }
    s
}

/// The bisection of `what` (SETUP or HOLD) of `rail` for measurement `k`; prints
/// `<what> k ok_at_hi lo hi`.
fn search(what: &str, k: usize, rail: &str, hi: f64, run: &str) -> String {
    let mut b = String::new();
    let _ = write!(b, "{}{run}  set okhi = \"$&ok\"\n  destroy all\n", alters_at(rail, what, hi));
    let _ = write!(b, "  set lo = 0\n  set hi = {hi}\n  repeat {STEPS}\n    let tmp = ($lo + $hi) / 2\n    set mid = \"$&tmp\"\n    let ntmp = 0 - tmp\n    set nmid = \"$&ntmp\"\n");
    let _ = write!(b, "{}", alters(rail, what, "$mid", "$nmid").lines().map(|l| format!("  {l}\n")).collect::<String>());
    let _ = write!(b, "{}", run.lines().map(|l| format!("  {l}\n")).collect::<String>());
    let _ = write!(b, "    if ok\n      set lo = $mid\n    else\n      set hi = $mid\n    end\n    destroy all\n  end\n");
    let _ = writeln!(b, "  echo \"{what} {k} $okhi $lo $hi\"\n{}", alters_at(rail, what, 0.0));
    b
}

/// The alters of shift `v` (its negative `nv`, as ngspice's alter takes a value, not an
/// expression): setup moves the whole pulse later, hold the fall earlier.
fn alters(rail: &str, what: &str, v: &str, nv: &str) -> String {
    let s = src(rail);
    if what == "SETUP" { format!("alter vsr_{s} dc = {v}\nalter vsf_{s} dc = {nv}\n") } else { format!("alter vsf_{s} dc = {v}\n") }
}

/// [`alters`] of a number.
fn alters_at(rail: &str, what: &str, v: f64) -> String {
    alters(rail, what, &v.to_string(), &(-v).to_string())
}

/// The deck's head (sources, DUT, loads) and, per measured rail, the lines that set its
/// vectors, run the nominal input (echo `NOM k ok d va vo`) and define `run` for the rail.
fn deck_with(c: &Clocked, netlist: &Path, top: &str, corner: (&str, f64, f64), want: impl Fn(&str) -> bool, body: impl Fn(usize, &Sensitized, &str) -> String) -> Result<(String, Vec<Sensitized>)> {
    let (cname, temp, vdd) = corner;
    let (ramp, load) = POINT;
    let sz: Vec<Sensitized> = c.sensitized()?.into_iter().filter(|s| want(&s.rail)).collect();
    let mut d = String::new();
    writeln!(d, "* Setup/hold of {top} ({}), corner {cname}, {temp} C, {vdd} V: see crates/char/src/constraint.rs.", netlist.display())?;
    writeln!(d, ".lib \"{}\" {cname}\n.include \"{}\"\n.temp {temp}\n.option method=gear", olrow_flow::combined_lib().display(), netlist.display())?;
    writeln!(d, "Vpwr VPWR 0 {vdd}\nVgnd VGND 0 0")?;
    let preset = c.io == Io::StaticOut;
    if preset {
        let pre = PRESET_VPC.replace("{V}", &vdd.to_string());
        let t0 = PFAL_VPC_START_NS;
        writeln!(d, "Vvpc VPC 0 PWL({pre} {t0}n 0 {}n {vdd} {}n {vdd} {}n 0)", t0 + ramp, t0 + ramp + PFAL_HOLD_NS, t0 + 2.0 * ramp + PFAL_HOLD_NS)?;
    } else {
        writeln!(d, "Vvpc VPC 0 PULSE(0 {vdd} {}n {ramp}n {ramp}n {}n 100n)", PFAL_VPC_START_NS, PFAL_HOLD_NS)?;
    }
    let all: Vec<(String, bool)> = crate::clocked::rails(&c.inputs).into_iter().map(|r| (r, false)).chain(crate::clocked::rails(&c.recs).into_iter().map(|r| (r, true))).collect();
    if c.io == Io::StaticIn {
        for b in &c.inputs {
            writeln!(d, "{}", static_source(b, Edges::of_static(), vdd))?;
        }
        for (r, _) in all.iter().filter(|x| x.1) {
            writeln!(d, "{}", rail_source(r, Edges::of(true), vdd, false))?;
        }
    } else {
        for (r, rec) in &all {
            writeln!(d, "{}", rail_source(r, Edges::of(*rec), vdd, preset && !rec))?;
        }
    }
    let mut pins: Vec<(String, String)> = c.input_pins().into_iter().map(|r| (r.clone(), r)).collect();
    for o in 0..c.outputs.len() {
        for q in c.output_pins(o) {
            pins.push((q.clone(), q.clone()));
            writeln!(d, "C{} {q} 0 {load}f", q.replace('_', ""))?;
        }
    }
    for p in ["VPC", "VPWR", "VGND"] {
        pins.push((p.into(), p.into()));
    }
    let pr: Vec<(&str, &str)> = pins.iter().map(|(a, b)| (a.as_str(), b.as_str())).collect();
    writeln!(d, "{}", olrow_flow::instance_by_pins("Xdut", netlist, top, &pr)?)?;
    writeln!(d, ".control\nset noaskquit")?;
    let (ni, nr) = (c.inputs.len(), c.recs.len());
    for (k, s) in sz.iter().enumerate() {
        // The preset cycle (static output) asserts the vector with the measured bit flipped.
        let bit = s.rail.rsplit_once('_').map_or(s.rail.as_str(), |x| x.0);
        let flipped: Vec<bool> = s.fwd.iter().zip(&c.inputs).map(|(&b, name)| b != (!s.recovery && name == bit)).collect();
        for (j, (other, _)) in all.iter().enumerate() {
            let bit = if j < 2 * ni { s.fwd[j / 2] } else { s.rec[(j - 2 * ni) / 2] };
            writeln!(d, "alter ven_{} dc = {}", src(other), (bit == (j % 2 == 0)) as u8)?;
            if preset && j < 2 * ni {
                writeln!(d, "alter vpre_{} dc = {}", src(other), (flipped[j / 2] == (j % 2 == 0)) as u8)?;
            }
        }
        debug_assert!(all.len() == 2 * (ni + nr));
        let out = &c.outputs[s.output];
        let f = c.forward(&s.fwd)[s.output];
        let (ya, yo) = match (c.io, f) {
            (Io::StaticOut, _) => (out.clone(), (f as u8).to_string()),
            (_, true) => (format!("{out}_H"), format!("{out}_L")),
            (_, false) => (format!("{out}_L"), format!("{out}_H")),
        };
        let run = run_lines(s, c.io, &ya, &yo, vdd);
        writeln!(d, "set d0 = 1\n{run}set d0 = \"$&d\"\necho \"NOM {k} $&ok $&d $&va $&vo\"\ndestroy all")?;
        d.push_str(&body(k, s, &run));
    }
    writeln!(d, ".endc\n.end")?;
    Ok((d, sz))
}

/// The search deck for every input rail of `c` (subckt `top` of `netlist`) at `corner`;
/// returns the deck and the rails in measurement order.
pub fn deck(c: &Clocked, netlist: &Path, top: &str, corner: (&str, f64, f64)) -> Result<(String, Vec<Sensitized>)> {
    deck_with(c, netlist, top, corner, |_| true, |k, s, run| ["SETUP", "HOLD"].iter().map(|w| search(w, k, &s.rail, Edges::span(), run)).collect())
}

/// Nominal runs: (ok, delay) per measurement index; an error when one fails.
fn nominal(out: &str, rails: &[Sensitized]) -> Result<BTreeMap<usize, f64>> {
    let mut nom = BTreeMap::new();
    for l in out.lines() {
        if let ["NOM", k, ok, d, ..] = l.split_whitespace().collect::<Vec<_>>().as_slice() {
            let (k, ok, d): (usize, f64, f64) = (k.parse()?, ok.parse()?, d.parse()?);
            if ok != 1.0 || d >= 1.0 {
                bail!("{}: the nominal input fails (delay {d} s)", rails[k].rail);
            }
            nom.insert(k, d);
        }
    }
    Ok(nom)
}

/// Parses the echo lines of the search deck into per-rail constraints; fails when a nominal
/// run fails or a search bound passes (the search did not bracket the limit).
pub fn parse(out: &str, rails: &[Sensitized]) -> Result<BTreeMap<String, SetupHold>> {
    let nom = nominal(out, rails)?;
    let mut found: BTreeMap<(String, usize), f64> = BTreeMap::new();
    for l in out.lines() {
        if let [what @ ("SETUP" | "HOLD"), k, okhi, lo, _hi] = l.split_whitespace().collect::<Vec<_>>().as_slice() {
            let k: usize = k.parse()?;
            if okhi.parse::<f64>()? == 1.0 {
                bail!("{what} of {}: the search bound still passes", rails[k].rail);
            }
            found.insert((what.to_string(), k), lo.parse()?);
        }
    }
    let mut res = BTreeMap::new();
    for (k, s) in rails.iter().enumerate() {
        nom.get(&k).ok_or_else(|| anyhow!("no nominal run for {}", s.rail))?;
        let g = |w: &str| found.get(&(w.to_string(), k)).copied().ok_or_else(|| anyhow!("no {w} result for {}", s.rail));
        let e = Edges::of_rail(s);
        res.insert(s.rail.clone(), SetupHold { setup_ns: crate::round(e.setup(g("SETUP")?)), hold_ns: crate::round(e.hold(g("HOLD")?)) });
    }
    Ok(res)
}

fn run_deck(text: &str, dir: &Path, name: &str, what: &str) -> Result<String> {
    olrow_flow::spice_init(dir)?;
    let path = dir.join(format!("{what}.sp"));
    std::fs::write(&path, text)?;
    let mut cmd = std::process::Command::new("ngspice");
    cmd.arg("-b").arg(&path);
    olrow_flow::run_checked(cmd, dir, &dir.join(format!("{what}.log")), &format!("ngspice {what} of {name}")).with_context(|| format!("{}", path.display()))
}

/// Runs the search deck of `c` in `work/<name>_<corner>_sh/`.
pub fn measure(c: &Clocked, name: &str, netlist: &Path, top: &str, corner: (&str, f64, f64), work: &Path) -> Result<BTreeMap<String, SetupHold>> {
    let (text, rails) = deck(c, netlist, top, corner)?;
    let out = run_deck(&text, &work.join(format!("{name}_{}_sh", corner.0)), name, "setup_hold")?;
    parse(&out, &rails)
}

/// How far from a stated value the check runs (ns).
pub fn margin(v: f64) -> f64 {
    (RESIM_TOL * v.abs()).max(MIN_MARGIN_NS)
}

/// The check of one rail's stated setup and hold: each must pass a margin looser than stated
/// and fail a margin tighter (so a value off by more than [`margin`] either way is caught).
#[derive(Clone, Debug)]
pub struct Verdict {
    pub rail: String,
    /// (stated, passes at stated + margin, fails at stated - margin) for setup, then hold.
    pub setup: (f64, bool, bool),
    pub hold: (f64, bool, bool),
}

impl Verdict {
    pub fn pass(&self) -> bool {
        self.setup.1 && self.setup.2 && self.hold.1 && self.hold.2
    }
}

/// Checks the stated constraints `claims` (rail -> setup/hold) of `c` by simulation: per rail
/// four runs, at stated +/- [`margin`] for setup and for hold.
pub fn verify(c: &Clocked, name: &str, netlist: &Path, top: &str, corner: (&str, f64, f64), claims: &BTreeMap<String, SetupHold>, work: &Path) -> Result<Vec<Verdict>> {
    let body = |k: usize, s: &Sensitized, run: &str| {
        let Some(v) = claims.get(&s.rail) else { return String::new() };
        let e = Edges::of_rail(s);
        let mut b = String::new();
        for (what, stated, shift) in [("SETUP", v.setup_ns, e.setup(0.0)), ("HOLD", v.hold_ns, e.hold(0.0))] {
            for (side, val) in [("loose", stated + margin(stated)), ("tight", stated - margin(stated))] {
                let _ = write!(b, "{}{run}echo \"CHECK {k} {what} {side} $&ok\"\ndestroy all\n{}", alters_at(&s.rail, what, shift - val), alters_at(&s.rail, what, 0.0));
            }
        }
        b
    };
    let (text, rails) = deck_with(c, netlist, top, corner, |r| claims.contains_key(r), body)?;
    let out = run_deck(&text, &work.join(format!("{name}_{}_check", corner.0)), name, "constraint_check")?;
    nominal(&out, &rails)?;
    let mut ok: BTreeMap<(usize, String, String), bool> = BTreeMap::new();
    for l in out.lines() {
        if let ["CHECK", k, what, side, v] = l.split_whitespace().collect::<Vec<_>>().as_slice() {
            ok.insert((k.parse()?, what.to_string(), side.to_string()), v.parse::<f64>()? == 1.0);
        }
    }
    let mut res = vec![];
    for (k, s) in rails.iter().enumerate() {
        let Some(v) = claims.get(&s.rail) else { continue };
        let g = |w: &str, side: &str| ok.get(&(k, w.to_string(), side.to_string())).copied().ok_or_else(|| anyhow!("{}: no {w} {side} run", s.rail));
        res.push(Verdict { rail: s.rail.clone(), setup: (v.setup_ns, g("SETUP", "loose")?, !g("SETUP", "tight")?), hold: (v.hold_ns, g("HOLD", "loose")?, !g("HOLD", "tight")?) });
    }
    if res.len() != claims.len() {
        bail!("{name}: claims for rails the cell does not have: {:?}", claims.keys().collect::<Vec<_>>());
    }
    Ok(res)
}

/// The setup and hold a Liberty text states for `rail` of `cell`: against VPC falling for a
/// recovery rail, rising otherwise.
pub fn stated(text: &str, cell: &str, rail: &str, recovery: bool) -> Result<SetupHold> {
    let edge = if recovery { "falling" } else { "rising" };
    let g = |w: &str| crate::liberty::constraint_value(text, cell, rail, &format!("{w}_{edge}"));
    Ok(SetupHold { setup_ns: g("setup")?, hold_ns: g("hold")? })
}

/// Checks what the Liberty `text` states for input rail number `k` (in [`Clocked::sensitized`]
/// order) of `name` by simulation on its netlist.
pub fn check_stated(c: &Clocked, name: &str, netlist: &Path, top: &str, corner: (&str, f64, f64), text: &str, k: usize, work: &Path) -> Result<Verdict> {
    let s = c.sensitized()?.into_iter().nth(k).ok_or_else(|| anyhow!("{name}: no input rail {k}"))?;
    let claims = BTreeMap::from([(s.rail.clone(), stated(text, name, &s.rail, s.recovery)?)]);
    verify(c, name, netlist, top, corner, &claims, work)?.pop().ok_or_else(|| anyhow!("{name}: no verdict"))
}

#[cfg(test)]
mod unit {
    use super::*;
    use olrow_signoff::pfal;

    #[test]
    fn edges_give_the_old_forward_formulas_and_the_recovery_ones() {
        let (r, h) = (POINT.0, PFAL_HOLD_NS);
        let (f, b) = (Edges::of(false), Edges::of(true));
        assert!((f.setup(0.3) - (r - 0.3)).abs() < 1e-12 && (f.hold(0.3) - (r / 2.0 + h / 2.0 - 0.3)).abs() < 1e-12);
        // Recovery: VPC 50 % falling at d + 1.5 r + h; the rail rises during the hold and
        // falls over one ramp after VPC reached 0.
        assert!((b.setup(0.0) - (r / 2.0 + h / 2.0)).abs() < 1e-12 && (b.hold(0.0) - r).abs() < 1e-12);
        // A static input: arrives one ramp before VPC rises, leaves after VPC is back at 0.
        let (st, e) = (Edges::of_static(), crate::deck::STATIC_EDGE_NS);
        assert!((st.setup(0.0) - (1.5 * r - e / 2.0)).abs() < 1e-12 && (st.hold(0.0) - (1.5 * r + h + STATIC_AFTER_NS + e / 2.0)).abs() < 1e-12);
    }

    #[test]
    fn parsing() {
        let c = Clocked::of_pfal(pfal::find("pbuf_1").unwrap());
        let rails = c.sensitized().unwrap();
        let out = "NOM 0 1 1.2e-10 1.8 0\nSETUP 0 0 1.25 1.26\nHOLD 0 0 1.2 1.21\nNOM 1 1 1.2e-10 1.8 0\nSETUP 1 0 1 1.1\nHOLD 1 0 1 1.1\n";
        let r = parse(out, &rails).unwrap();
        assert_eq!(r["A_H"], SetupHold { setup_ns: 1.25, hold_ns: 1.3 });
        assert!(parse(&out.replace("SETUP 1 0", "SETUP 1 1"), &rails).is_err());
        assert!(parse(&out.replace("NOM 1 1", "NOM 1 0"), &rails).is_err());
        assert!(parse("NOM 0 1 1e-10 1 0\n", &rails).is_err());
    }
}
