//! Adiabatic bench (SPEC 6, issue 6): the setup of ref 000 (Toffoli gate in reversible and
//! irreversible PFAL, and static CMOS) on sky130 at 1.8 V, tt, 27 C.
//!
//! Bench (numbers stated here, used by bench/toffoli_tran.sp):
//! - 11 stages, three bits (A, B, C) wide; the Toffoli P = A, Q = B, R = (A.B) xor C at stage 6,
//!   buffers elsewhere. Every stage has its own source: PFAL stage k its power clock VPCk on
//!   phase k mod 4; static CMOS stage k its VDDk (DC).
//! - four-phase trapezoid, period T = 10 ns: ramp up, hold, ramp down, idle, each T/4 = 2.5 ns;
//!   phase p delayed by p*T/4. Stage-1 inputs: ideal phase-0 dual-rail trapezoids (PFAL) or
//!   steps with 100 ps edges at the cycle start (CMOS). 5 fF of wiring on every output rail.
//! - inputs: the de Bruijn sequence B(8,2), 64 symbols, read cyclically (the 64 transitions
//!   s[i] -> s[i+1 mod 64] take every three-bit value to every value, itself included), applied
//!   for 64*2 + 3 cycles (two passes plus the pipeline's latency). PFAL stage k handles vector n
//!   in cycle n + k/4 (integer division).
//! - measured on the second pass: for stage k, over the 64 cycles in which it handles vectors
//!   64..127 (from cycle start + phase delay), charge Q_k = integ(-i(source)) and energy
//!   E_k = integ(-v*i); mean current I_k = Q_k / (64 T) (ref 000 eq. 4, the arithmetic mean over
//!   the 64 transitions), energy per cycle E_k / 64.
//! - functional: stage 6's three outputs for every vector of both passes, sampled at 90 % of
//!   stage 6's hold (PFAL) or at 90 % of the cycle (CMOS): asserted rail >= 90 % of 1.8 V, the
//!   other <= 10 % (dual rail), single rail likewise; expected Toffoli(P, Q, R).
//! - energy accounting: sum_k E_k (each stage on its own aligned window) against the energy of
//!   all power-clock (or VDD) sources together over one common window of 64 cycles in steady
//!   state (cycles 66..130); the input stream is periodic there, so they agree within 1 %
//!   unless a stage's window misses part of its work or a source is left out.

use olrow_flow::ns as n;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::time::Instant;

pub mod png;

pub const STAGES: usize = 11;
pub const GATE_STAGE: usize = 6;
pub const PERIOD_NS: f64 = 10.0;
pub const VDD: f64 = 1.8;
pub const TSTEP_PS: f64 = 50.0;
pub const CORNER: &str = "tt";
pub const TEMP: f64 = 27.0;
pub const NSEQ: usize = 64;
/// Input cycles: two passes plus the latency of stages 4..11.
pub const NIN: usize = 2 * NSEQ + 3;
pub const CAP_FF: f64 = 5.0;
pub const HIGH_FRAC: f64 = 0.9;
pub const LOW_FRAC: f64 = 0.1;
pub const ACCOUNT_TOL: f64 = 0.01;
pub const TEMPLATE: &str = "toffoli_tran.sp";

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Variant {
    /// (a) irreversible PFAL: pbuf_1 everywhere, pandxor_1 for R at stage 6.
    Irreversible,
    /// (b) reversible PFAL: prbuf_1 everywhere; the C bit is ptoffoli_1_pre (inverse-Toffoli
    /// recovery) at stage 5 and ptoffoli_1 (Toffoli target) at stage 6.
    Reversible,
    /// (c) static CMOS: the kit's buf_1, and2_1 + xor2_1 at stage 6.
    Cmos,
    /// (d) reversible PFAL Peres gate at stage 6 (P = A, Q = A xor B, R = (A.B) xor C):
    /// prxor2_1 and ptoffoli_1 at stage 6, the inverse Peres (B = P xor Q: prxor2_1_pre;
    /// C = (P.!Q) xor R: ptoffoli_1_pre with Q's rails exchanged) at stage 5.
    Peres,
}

impl Variant {
    pub const ALL: [Variant; 4] = [Variant::Irreversible, Variant::Reversible, Variant::Cmos, Variant::Peres];
    pub fn name(self) -> &'static str {
        match self {
            Variant::Irreversible => "irreversible",
            Variant::Reversible => "reversible",
            Variant::Cmos => "cmos",
            Variant::Peres => "peres",
        }
    }
    pub fn label(self) -> &'static str {
        match self {
            Variant::Irreversible => "(a) irreversible PFAL",
            Variant::Reversible => "(b) reversible PFAL",
            Variant::Cmos => "(c) static CMOS sky130_fd_sc_hd",
            Variant::Peres => "(d) reversible PFAL Peres",
        }
    }
    fn pfal(self) -> bool {
        self != Variant::Cmos
    }
    /// Stage 6's outputs for a three-bit input value.
    pub fn gate(self, v: usize) -> [bool; 3] {
        match self {
            Variant::Peres => peres(v),
            _ => toffoli(v),
        }
    }
}

/// Which netlists a run uses.
#[derive(Clone, Debug)]
pub struct Setup {
    pub root: PathBuf,
    /// The netlist holding olrow_pfal__pandxor_1 (the library's CDL, or a damaged copy).
    pub andxor: PathBuf,
    pub tstep_ps: f64,
    /// PFAL cells by stem -> (netlist, subcircuit): the RC-extracted placement `tb_<cell>` of
    /// the layout. A stem not listed uses its hand-written CDL (pandxor_1: `andxor`).
    pub extracted: BTreeMap<String, (PathBuf, String)>,
}

impl Setup {
    pub fn new(root: &Path) -> Setup {
        Setup { root: root.to_path_buf(), andxor: cdl(root, "pandxor_1"), tstep_ps: TSTEP_PS, extracted: BTreeMap::new() }
    }

    /// The netlist and subcircuit of the library's PFAL cell `stem`.
    pub fn netlist(&self, stem: &str) -> (PathBuf, String) {
        if let Some(x) = self.extracted.get(stem) {
            return x.clone();
        }
        let path = if stem == "pandxor_1" { self.andxor.clone() } else { cdl(&self.root, stem) };
        (path, format!("olrow_pfal__{stem}"))
    }
}

/// The PFAL cells each variant instantiates.
pub fn cells_of(v: Variant) -> &'static [&'static str] {
    match v {
        Variant::Irreversible => &["pbuf_1", "pandxor_1"],
        Variant::Reversible => &["prbuf_1", "ptoffoli_1", "ptoffoli_1_pre"],
        Variant::Peres => &["prbuf_1", "ptoffoli_1", "ptoffoli_1_pre", "prxor2_1", "prxor2_1_pre"],
        Variant::Cmos => &[],
    }
}

pub fn cdl(root: &Path, stem: &str) -> PathBuf {
    root.join("cells").join(stem).join(format!("olrow_pfal__{stem}.cdl"))
}

/// The kit's sky130_fd_sc_hd spice netlist, read where it lies.
pub fn kit_spice() -> PathBuf {
    olrow_flow::pdk_root().join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
}

/// The de Bruijn sequence B(k, n) (Ruskey's algorithm), length k^n.
pub fn de_bruijn(k: usize, n: usize) -> Vec<usize> {
    fn db(t: usize, p: usize, k: usize, n: usize, a: &mut Vec<usize>, out: &mut Vec<usize>) {
        if t > n {
            if n % p == 0 {
                out.extend_from_slice(&a[1..=p]);
            }
        } else {
            a[t] = a[t - p];
            db(t + 1, p, k, n, a, out);
            for j in a[t - p] + 1..k {
                a[t] = j;
                db(t + 1, t, k, n, a, out);
            }
        }
    }
    let mut a = vec![0; k * n + 1];
    let mut out = Vec::new();
    db(1, 1, k, n, &mut a, &mut out);
    out
}

/// Input vector of cycle `c` (A = bit 2, B = bit 1, C = bit 0).
pub fn vector(seq: &[usize], c: usize) -> usize {
    seq[c % seq.len()]
}

/// Peres: (P, Q, R) = (A, A xor B, (A.B) xor C) of a three-bit value (ref 002).
pub fn peres(v: usize) -> [bool; 3] {
    let (a, b, c) = (v >> 2 & 1 == 1, v >> 1 & 1 == 1, v & 1 == 1);
    [a, a ^ b, (a && b) ^ c]
}

/// Toffoli: (P, Q, R) of a three-bit value.
pub fn toffoli(v: usize) -> [bool; 3] {
    let (a, b, c) = (v >> 2 & 1 == 1, v >> 1 & 1 == 1, v & 1 == 1);
    [a, b, (a && b) ^ c]
}

const BITS: [&str; 3] = ["A", "B", "C"];

fn q_ns() -> f64 {
    PERIOD_NS / 4.0
}
/// Phase of PFAL stage k.
pub fn phase(k: usize) -> usize {
    k % 4
}
/// The cycle offset at which PFAL stage k handles vector n (n + delay(k)).
pub fn delay(k: usize) -> usize {
    k / 4
}
/// Measurement window (ns) of stage k on the second pass.
pub fn window(v: Variant, k: usize) -> (f64, f64) {
    let t0 = if v.pfal() {
        (NSEQ + delay(k)) as f64 * PERIOD_NS + phase(k) as f64 * q_ns()
    } else {
        NSEQ as f64 * PERIOD_NS
    };
    (t0, t0 + NSEQ as f64 * PERIOD_NS)
}
/// The common window (ns) of the accounting check.
pub fn common_window(v: Variant) -> (f64, f64) {
    let c0 = if v.pfal() { NSEQ + 2 } else { NSEQ };
    (c0 as f64 * PERIOD_NS, (c0 + NSEQ) as f64 * PERIOD_NS)
}
/// Sample time (ns) of stage 6 for vector n.
pub fn sample_ns(v: Variant, vec_n: usize) -> f64 {
    if v.pfal() {
        let p = phase(GATE_STAGE) as f64;
        (vec_n + delay(GATE_STAGE)) as f64 * PERIOD_NS + (p + 1.0 + HIGH_FRAC) * q_ns()
    } else {
        (vec_n as f64 + 0.9) * PERIOD_NS
    }
}
pub fn tstop_ns(v: Variant) -> f64 {
    if v.pfal() {
        (NIN + 1) as f64 * PERIOD_NS
    } else {
        NIN as f64 * PERIOD_NS
    }
}

fn pwl(name: &str, node: &str, pts: &[(f64, f64)]) -> String {
    let mut s = format!("V{name} {node} 0 PWL(");
    for (i, (t, v)) in pts.iter().enumerate() {
        if i % 6 == 0 {
            s.push_str("\n+");
        }
        write!(s, " {} {}", n(*t), v).unwrap();
    }
    s.push_str(")\n");
    s
}

/// A dual-rail input rail on phase 0, asserted in the cycles where `on(c)`.
fn rail(name: &str, node: &str, tstop: f64, on: impl Fn(usize) -> bool) -> String {
    pwl(name, node, &olrow_flow::phase0_rail(PERIOD_NS, VDD, (0..NIN).filter(|&c| on(c)), tstop))
}

/// A single-rail static input: steps with 100 ps edges at each cycle start.
fn step(name: &str, node: &str, tstop: f64, on: impl Fn(usize) -> bool) -> String {
    let e = 0.1;
    let mut pts: Vec<(f64, f64)> = vec![(0.0, if on(0) { VDD } else { 0.0 })];
    for c in 1..NIN {
        if on(c) != on(c - 1) {
            let t0 = c as f64 * PERIOD_NS;
            pts.push((t0, if on(c - 1) { VDD } else { 0.0 }));
            pts.push((t0 + e, if on(c) { VDD } else { 0.0 }));
        }
    }
    pts.push((tstop, if on(NIN - 1) { VDD } else { 0.0 }));
    pwl(name, node, &pts)
}

fn node(k: usize, bit: &str, r: &str) -> String {
    if r.is_empty() {
        format!("s{k}_{bit}")
    } else {
        format!("s{k}_{bit}_{r}")
    }
}

/// The name of the supply of stage k.
fn src(v: Variant, k: usize) -> (String, String) {
    if v.pfal() {
        (format!("Vvpc{k}"), format!("VPC{k}"))
    } else {
        (format!("Vdd{k}"), format!("VDD{k}"))
    }
}

/// The dual-rail pin `pin` of a cell on stage k's rails of `bit` (`swap`: rails exchanged,
/// the complement).
fn rails(pin: &str, k: usize, bit: &str, swap: bool) -> [(String, String); 2] {
    let (h, l) = if swap { ("L", "H") } else { ("H", "L") };
    [(format!("{pin}_H"), node(k, bit, h)), (format!("{pin}_L"), node(k, bit, l))]
}

/// The PFAL cell of bit `b` at stage `k` of variant `v` and its signal connections (pin, net).
/// Reversible cells take their recovery inputs from stage k + 1.
fn pfal_cell(v: Variant, k: usize, b: &str) -> (&'static str, Vec<(String, String)>) {
    let g = GATE_STAGE;
    let fwd = |pins: &[(&str, &str)]| pins.iter().flat_map(|(p, bit)| rails(p, k - 1, bit, false)).collect::<Vec<_>>();
    let rec = |pins: &[(&str, &str, bool)]| pins.iter().flat_map(|(p, bit, sw)| rails(p, k + 1, bit, *sw)).collect::<Vec<_>>();
    let out = rails("Y", k, b, false);
    let join = |a: Vec<(String, String)>, r: Vec<(String, String)>| a.into_iter().chain(r).chain(out.clone()).collect::<Vec<_>>();
    match (v, k, b) {
        (Variant::Irreversible, _, "C") if k == g => ("pandxor_1", join(fwd(&[("A", "A"), ("B", "B"), ("C", "C")]), vec![])),
        (Variant::Irreversible, _, _) => ("pbuf_1", join(fwd(&[("A", b)]), vec![])),
        (Variant::Reversible | Variant::Peres, _, "C") if k == g => ("ptoffoli_1", join(fwd(&[("A", "A"), ("B", "B"), ("C", "C")]), rec(&[("P", "C", false)]))),
        (Variant::Reversible, _, "C") if k == g - 1 => ("ptoffoli_1_pre", join(fwd(&[("C", "C")]), rec(&[("P", "A", false), ("Q", "B", false), ("R", "C", false)]))),
        // Inverse Peres: C = (P.B) xor R with B = P xor Q, i.e. (P.!Q) xor R: the inverse Toffoli
        // tree with Q's rails exchanged.
        (Variant::Peres, _, "C") if k == g - 1 => ("ptoffoli_1_pre", join(fwd(&[("C", "C")]), rec(&[("P", "A", false), ("Q", "B", true), ("R", "C", false)]))),
        (Variant::Peres, _, "B") if k == g => ("prxor2_1", join(fwd(&[("A", "A"), ("B", "B")]), rec(&[("P", "B", false)]))),
        (Variant::Peres, _, "B") if k == g - 1 => ("prxor2_1_pre", join(fwd(&[("B", "B")]), rec(&[("P", "A", false), ("Q", "B", false)]))),
        _ => ("prbuf_1", join(fwd(&[("A", b)]), rec(&[("P", b, false)]))),
    }
}

/// The whole deck of a variant.
pub fn deck(v: Variant, setup: &Setup) -> Result<String> {
    let tpl_path = setup.root.join("bench").join(TEMPLATE);
    let tpl = std::fs::read_to_string(&tpl_path)
        .with_context(|| format!("cannot read {}", tpl_path.display()))?;
    let seq = de_bruijn(8, 2);
    if seq.len() != NSEQ {
        bail!("de Bruijn sequence has {} symbols, want {NSEQ}", seq.len());
    }
    let tstop = tstop_ns(v);
    let q = q_ns();
    let mut inc = String::new();
    let mut body = String::new();
    if v.pfal() {
        let mut seen = std::collections::BTreeSet::new();
        for stem in cells_of(v) {
            let (path, _) = setup.netlist(stem);
            if seen.insert(path.clone()) {
                writeln!(inc, ".include \"{}\"", path.display())?;
            }
        }
    } else {
        writeln!(inc, ".include \"{}\"", kit_spice().display())?;
    }
    if v.pfal() {
        writeln!(body, "Vpwr VPWR 0 {VDD}\nVgnd VGND 0 0")?;
        writeln!(body, "* Power clocks: PULSE(v1 v2 delay rise fall width period), one per stage")?;
        for k in 1..=STAGES {
            let d = phase(k) as f64 * q;
            writeln!(
                body,
                "Vvpc{k} VPC{k} 0 PULSE(0 {VDD} {} {} {} {} {})",
                n(d),
                n(q),
                n(q),
                n(q),
                n(PERIOD_NS)
            )?;
        }
        writeln!(body, "* Stage-1 inputs (stage 0 outputs), phase-0 trapezoids")?;
        for (i, b) in BITS.iter().enumerate() {
            let sh = 2 - i;
            body.push_str(&rail(&format!("in{b}h"), &node(0, b, "H"), tstop, |c| {
                vector(&seq, c) >> sh & 1 == 1
            }));
            body.push_str(&rail(&format!("in{b}l"), &node(0, b, "L"), tstop, |c| {
                vector(&seq, c) >> sh & 1 == 0
            }));
        }
        writeln!(body, "* Last stage's recovery inputs tied inactive")?;
        for b in BITS {
            writeln!(body, "Vtie{b}h {} 0 0\nVtie{b}l {} 0 0", node(STAGES + 1, b, "H"), node(STAGES + 1, b, "L"))?;
        }
        for k in 1..=STAGES {
            writeln!(body, "* stage {k}, phase {}", phase(k))?;
            for b in BITS {
                let (stem, conns) = pfal_cell(v, k, b);
                let (path, subckt) = setup.netlist(stem);
                let mut pins: Vec<(String, String)> = conns;
                pins.extend([("VPC".to_string(), format!("VPC{k}")), ("VPWR".into(), "VPWR".into()), ("VGND".into(), "VGND".into())]);
                let pr: Vec<(&str, &str)> = pins.iter().map(|(a, b)| (a.as_str(), b.as_str())).collect();
                writeln!(body, "{}", olrow_flow::instance_by_pins(&format!("Xs{k}{b}"), &path, &subckt, &pr)?)?;
            }
            for b in BITS {
                for r in ["H", "L"] {
                    writeln!(body, "Cw{k}{b}{r} {} 0 {CAP_FF}f", node(k, b, r))?;
                }
            }
        }
    } else {
        writeln!(body, "* One DC supply per stage (VPWR/VPB), ground VGND/VNB = 0")?;
        for k in 1..=STAGES {
            writeln!(body, "Vdd{k} VDD{k} 0 {VDD}")?;
        }
        for (i, b) in BITS.iter().enumerate() {
            let sh = 2 - i;
            body.push_str(&step(&format!("in{b}"), &node(0, b, ""), tstop, |c| vector(&seq, c) >> sh & 1 == 1));
        }
        for k in 1..=STAGES {
            writeln!(body, "* stage {k}")?;
            let pw = format!("0 0 VDD{k} VDD{k}");
            for b in BITS {
                if k == GATE_STAGE && b == "C" {
                    writeln!(body, "Xs{k}and {} {} {pw} s{k}_ab sky130_fd_sc_hd__and2_1", node(k - 1, "A", ""), node(k - 1, "B", ""))?;
                    writeln!(body, "Xs{k}xor s{k}_ab {} {pw} {} sky130_fd_sc_hd__xor2_1", node(k - 1, "C", ""), node(k, "C", ""))?;
                } else {
                    writeln!(body, "Xs{k}{b} {} {pw} {} sky130_fd_sc_hd__buf_1", node(k - 1, b, ""), node(k, b, ""))?;
                }
                writeln!(body, "Cw{k}{b} {} 0 {CAP_FF}f", node(k, b, ""))?;
            }
        }
    }
    // Measurements.
    let mut meas = String::new();
    for k in 1..=STAGES {
        let (vs, nd) = src(v, k);
        let (a, b) = window(v, k);
        writeln!(meas, ".meas tran q{k} INTEG par('-i({vs})') FROM={} TO={}", n(a), n(b))?;
        writeln!(meas, ".meas tran e{k} INTEG par('-v({nd})*i({vs})') FROM={} TO={}", n(a), n(b))?;
    }
    let (a, b) = common_window(v);
    let sum: Vec<String> = (1..=STAGES)
        .map(|k| {
            let (vs, nd) = src(v, k);
            format!("v({nd})*i({vs})")
        })
        .collect();
    writeln!(meas, ".meas tran etot INTEG par('-({})') FROM={} TO={}", sum.join("+"), n(a), n(b))?;
    if v.pfal() {
        writeln!(meas, ".meas tran epwr INTEG par('-v(VPWR)*i(Vpwr)') FROM={} TO={}", n(a), n(b))?;
    }
    for vn in 0..2 * NSEQ {
        let t = n(sample_ns(v, vn));
        for b in BITS {
            if v.pfal() {
                for r in ["H", "L"] {
                    writeln!(meas, ".meas tran o{vn}_{b}{r} FIND v({}) AT={t}", node(GATE_STAGE, b, r))?;
                }
            } else {
                writeln!(meas, ".meas tran o{vn}_{b} FIND v({}) AT={t}", node(GATE_STAGE, b, ""))?;
            }
        }
    }
    let out = tpl
        .replace("{{VARIANT}}", v.label())
        .replace("{{PERIOD}}", &n(PERIOD_NS))
        .replace("{{QUARTER}}", &n(q))
        .replace("{{NCYCLES}}", &NIN.to_string())
        .replace("{{CORNER}}", CORNER)
        .replace("{{TEMP}}", &TEMP.to_string())
        .replace("{{VDD}}", &VDD.to_string())
        .replace("{{TSTEP}}", &format!("{}p", setup.tstep_ps))
        .replace("{{TSTOP}}", &n(tstop))
        .replace("{{LIB}}", &olrow_flow::combined_lib().display().to_string())
        .replace("{{INCLUDES}}", inc.trim_end())
        .replace("{{BODY}}", body.trim_end())
        .replace("{{MEAS}}", meas.trim_end());
    if out.contains("{{") {
        bail!("unfilled placeholder in {}", tpl_path.display());
    }
    Ok(out)
}

/// The results of one variant.
#[derive(Clone, Debug)]
pub struct Run {
    pub variant: Variant,
    /// Mean current (A) per stage 1..=11, second pass.
    pub current: Vec<f64>,
    /// Energy (J) per stage per cycle, second pass.
    pub energy: Vec<f64>,
    /// Sum of the per-stage energies (J, 64 cycles).
    pub e_sum: f64,
    /// Energy of all sources together over the common window (J, 64 cycles).
    pub e_tot: f64,
    /// PFAL: energy from the DC VPWR (pfet bulks) over the common window.
    pub e_vpwr: Option<f64>,
    /// Functional failures at stage 6 (empty = pass), one line each.
    pub failures: Vec<String>,
    pub wall_s: f64,
}

impl Run {
    pub fn accounting_error(&self) -> f64 {
        (self.e_sum - self.e_tot).abs() / self.e_tot.abs()
    }
    pub fn accounting_ok(&self) -> bool {
        self.accounting_error() <= ACCOUNT_TOL
    }
}

/// Judge stage 6's sampled outputs against the Toffoli truth table.
pub fn check(v: Variant, m: &BTreeMap<String, f64>) -> Result<Vec<String>> {
    let seq = de_bruijn(8, 2);
    let get = |k: &str| m.get(&k.to_ascii_lowercase()).copied().ok_or_else(|| anyhow!("no measurement {k}"));
    let mut bad = Vec::new();
    for vn in 0..2 * NSEQ {
        let x = vector(&seq, vn);
        let want = v.gate(x);
        for (i, b) in BITS.iter().enumerate() {
            let out = ["P", "Q", "R"][i];
            let ok = if v.pfal() {
                let (h, l) = (get(&format!("o{vn}_{b}h"))?, get(&format!("o{vn}_{b}l"))?);
                let (hi, lo) = if want[i] { (h, l) } else { (l, h) };
                let ok = hi >= HIGH_FRAC * VDD && lo <= LOW_FRAC * VDD;
                if !ok {
                    bad.push(format!(
                        "vector {vn} (ABC={x:03b}, previous {:03b}): {out} want {} got {out}_H={h:.3} V {out}_L={l:.3} V",
                        vector(&seq, vn + NSEQ - 1),
                        want[i] as u8
                    ));
                }
                ok
            } else {
                let y = get(&format!("o{vn}_{b}"))?;
                let ok = if want[i] { y >= HIGH_FRAC * VDD } else { y <= LOW_FRAC * VDD };
                if !ok {
                    bad.push(format!("vector {vn} (ABC={x:03b}): {out} want {} got {y:.3} V", want[i] as u8));
                }
                ok
            };
            let _ = ok;
        }
    }
    Ok(bad)
}

/// Generate the deck into `work` and run it in one ngspice session.
pub fn run(v: Variant, setup: &Setup, work: &Path) -> Result<Run> {
    std::fs::create_dir_all(work).with_context(|| format!("cannot create {}", work.display()))?;
    let deck_path = work.join(format!("toffoli_{}.sp", v.name()));
    std::fs::write(&deck_path, deck(v, setup)?)?;
    let t = Instant::now();
    let m = olrow_flow::ngspice(&deck_path, work)?;
    let wall_s = t.elapsed().as_secs_f64();
    let get = |k: &str| m.get(k).copied().ok_or_else(|| anyhow!("no measurement {k}"));
    let span = NSEQ as f64 * PERIOD_NS * 1e-9;
    let mut current = Vec::new();
    let mut energy = Vec::new();
    let mut e_sum = 0.0;
    for k in 1..=STAGES {
        current.push(get(&format!("q{k}"))? / span);
        let e = get(&format!("e{k}"))?;
        e_sum += e;
        energy.push(e / NSEQ as f64);
    }
    Ok(Run {
        variant: v,
        current,
        energy,
        e_sum,
        e_tot: get("etot")?,
        e_vpwr: m.get("epwr").copied(),
        failures: check(v, &m)?,
        wall_s,
    })
}

/// Ref 000 Table I (reversible, irreversible) and Table II (static CMOS) mean currents (A),
/// AMIS 0.35 um at 3.3 V: printed beside ours for comparison only, never a pass mark.
pub const PAPER_REV: [f64; 11] = [
    1.2917e-15, 1.0621e-15, 1.2866e-15, 1.4049e-15, 3.1372e-15, 6.1793e-16, 1.6027e-15, 1.3997e-15,
    1.0849e-15, 1.9549e-15, 5.5129e-15,
];
pub const PAPER_IRREV: [f64; 11] = [
    4.0169e-15, 4.0478e-15, 4.1259e-15, 4.2877e-15, 4.6673e-15, 5.4671e-15, 4.3141e-15, 4.2985e-15,
    3.9443e-15, 4.0166e-15, 4.2376e-15,
];
pub const PAPER_CMOS: [f64; 11] = [
    4.0186e-14, 2.2993e-14, 2.2875e-14, 2.2847e-14, 3.0000e-14, 4.0447e-14, 2.5807e-14, 2.2881e-14,
    2.2868e-14, 2.2845e-14, 1.7876e-14,
];

fn saving(rev: f64, other: f64) -> f64 {
    100.0 * (other - rev) / other
}

/// reports/bench.md from the four runs (in the order of Variant::ALL).
pub fn report(runs: &[Run], png_note: &str) -> String {
    let (a, b, c, d) = (&runs[0], &runs[1], &runs[2], &runs[3]);
    let mut s = String::new();
    let _ = writeln!(s, "# Adiabatic bench: reversible vs irreversible PFAL Toffoli, and static CMOS\n");
    let _ = writeln!(s, "Generated by `olrow bench` (crates/bench, bench/{TEMPLATE}); do not edit.\n");
    let _ = writeln!(
        s,
        "Setup: sky130 {CORNER}, {TEMP} C, {VDD} V; 11 stages x 3 bits, Toffoli (P=A, Q=B, R=(A.B) xor C) at stage {GATE_STAGE}; \
four-phase trapezoid T = {PERIOD_NS} ns (ramp up / hold / ramp down / idle {} ns each), stage k on phase k mod 4, \
one source per stage; de Bruijn B(8,2) sequence (64 transitions) run twice, measured on the second pass; \
5 fF per output rail; tstep {} ps. Mean current = integral of the stage source's current over its 64 cycles / (64 T) \
(ref 000 eq. 4; signed: charge returned to the power clock counts negative). Energy per cycle = integral of v*i / 64.\n",
        q_ns(),
        TSTEP_PS
    );
    let _ = writeln!(s, "Cells (PFAL variants: each cell's RC-extracted layout, `tb_<cell>` placed between taps, Magic RC \
extraction with each capacitance of the C netlist once (olrow_flow, README \"Extraction for simulation\"); (a) has no recovery paths): (a) olrow_pfal__pbuf_1 + olrow_pfal__pandxor_1; (b) olrow_pfal__prbuf_1 for every \
bit except C at stages 5 and 6: olrow_pfal__ptoffoli_1_pre (stage 5: forward buffer, inverse-Toffoli recovery tree on stage 6's \
outputs) and olrow_pfal__ptoffoli_1 (stage 6: R = (A.B) xor C); last stage's recovery inputs tied to 0 V; (c) the kit's \
sky130_fd_sc_hd__buf_1, and2_1 + xor2_1 at stage 6 (read from $PDK_ROOT), current from each stage's VPWR; (d) the Peres gate \
(ref 002: P = A, Q = A xor B, R = (A.B) xor C) at stage 6 as (b) with olrow_pfal__prxor2_1 for Q, and the inverse Peres at \
stage 5: olrow_pfal__prxor2_1_pre (B = P xor Q) and olrow_pfal__ptoffoli_1_pre with Q's rails exchanged (C = (P.!Q) xor R).\n");
    let _ = writeln!(s, "## Mean current per stage (ours)\n");
    let _ = writeln!(s, "| stage | (b) reversible (A) | (a) irreversible (A) | saving b vs a (%) | (c) static CMOS (A) | saving b vs c (%) | (d) reversible Peres (A) |");
    let _ = writeln!(s, "|---|---|---|---|---|---|---|");
    for k in 0..STAGES {
        let st = if k + 1 == GATE_STAGE { format!("**{}**", k + 1) } else if k + 2 == GATE_STAGE { format!("*{}*", k + 1) } else { (k + 1).to_string() };
        let _ = writeln!(
            s,
            "| {st} | {:.4e} | {:.4e} | {:.1} | {:.4e} | {:.1} | {:.4e} |",
            b.current[k],
            a.current[k],
            saving(b.current[k], a.current[k]),
            c.current[k],
            saving(b.current[k], c.current[k]),
            d.current[k]
        );
    }
    let sa: f64 = a.current.iter().sum();
    let sb: f64 = b.current.iter().sum();
    let sc: f64 = c.current.iter().sum();
    let sd: f64 = d.current.iter().sum();
    let _ = writeln!(s, "| all | {sb:.4e} | {sa:.4e} | {:.1} | {sc:.4e} | {:.1} | {sd:.4e} |\n", saving(sb, sa), saving(sb, sc));
    let g = GATE_STAGE - 1;
    let _ = writeln!(
        s,
        "Stage 6: reversible draws {:.1} % of irreversible, {:.2} % of static CMOS; stages 5+6 combined saving vs irreversible {:.1} %.\n",
        100.0 * b.current[g] / a.current[g],
        100.0 * b.current[g] / c.current[g],
        saving(b.current[g] + b.current[g - 1], a.current[g] + a.current[g - 1])
    );
    let mean = |r: &Run| r.energy.iter().sum::<f64>() / STAGES as f64 * 1e15;
    let _ = writeln!(
        s,
        "Mean stage energy per cycle: (b) {:.3} fJ against (a) {:.3} fJ ({:.1} % of it); (d) {:.3} fJ; (c) {:.3} fJ.\n",
        mean(b),
        mean(a),
        100.0 * mean(b) / mean(a),
        mean(d),
        mean(c)
    );
    let _ = writeln!(s, "## Energy per stage per cycle (ours, fJ)\n");
    let _ = writeln!(s, "| stage | (b) reversible | (a) irreversible | (c) static CMOS | (d) reversible Peres |\n|---|---|---|---|---|");
    for k in 0..STAGES {
        let _ = writeln!(s, "| {} | {:.3} | {:.3} | {:.3} | {:.3} |", k + 1, b.energy[k] * 1e15, a.energy[k] * 1e15, c.energy[k] * 1e15, d.energy[k] * 1e15);
    }
    let _ = writeln!(s, "\n## The paper's figures (ref 000 Tables I and II; AMIS 0.35 um, 3.3 V, Eldo) — for comparison only, not pass marks\n");
    let _ = writeln!(s, "| stage | paper reversible (A) | paper irreversible (A) | paper saving (%) | paper static CMOS (A) | paper saving vs CMOS (%) |");
    let _ = writeln!(s, "|---|---|---|---|---|---|");
    for k in 0..STAGES {
        let _ = writeln!(
            s,
            "| {} | {:.4e} | {:.4e} | {:.1} | {:.4e} | {:.1} |",
            k + 1,
            PAPER_REV[k],
            PAPER_IRREV[k],
            saving(PAPER_REV[k], PAPER_IRREV[k]),
            PAPER_CMOS[k],
            saving(PAPER_REV[k], PAPER_CMOS[k])
        );
    }
    let _ = writeln!(s, "\n(Table II of the paper prints stage 6 reversible as 6.1793e-15 where Table I has 6.1793e-16; Table I's value is used above.)\n");
    let _ = writeln!(s, "## Checks and wall time\n");
    let _ = writeln!(s, "| variant | stage-6 truth table (Toffoli; Peres for (d); 128 vectors, 64 transitions x 2 passes) | energy accounting: sum of stages / all sources (common window) | VPWR (bulk) energy per cycle | ngspice wall time (s) |");
    let _ = writeln!(s, "|---|---|---|---|---|");
    for r in runs {
        let _ = writeln!(
            s,
            "| {} | {} | {:.4e} J / {:.4e} J, diff {:.3} % ({}) | {} | {:.1} |",
            r.variant.label(),
            if r.failures.is_empty() { "pass".to_string() } else { format!("FAIL ({} wrong outputs)", r.failures.len()) },
            r.e_sum,
            r.e_tot,
            100.0 * r.accounting_error(),
            if r.accounting_ok() { "pass, <= 1 %" } else { "FAIL, > 1 %" },
            r.e_vpwr.map(|e| format!("{:.3} fJ", e / NSEQ as f64 * 1e15)).unwrap_or_else(|| "-".into()),
            r.wall_s
        );
    }
    for r in runs {
        for f in r.failures.iter().take(10) {
            let _ = writeln!(s, "- {}: {f}", r.variant.name());
        }
    }
    let _ = writeln!(s, "\n## Plot\n\n{png_note}");
    s
}
