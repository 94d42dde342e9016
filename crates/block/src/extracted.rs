//! ngspice on the RC-extracted block: the simulation netlist every flow that simulates layout
//! uses (extresist's resistors and devices, the C netlist's capacitors each once, every net's
//! total checked against a plain C extraction: `olrow_flow::parasitics`), of a flat copy of the
//! merged block GDS (extresist is not reliable on a hierarchy); one run of a list of input
//! pairs, and every input pair of a 4-bit block split over the job pool's workers
//! (`olrow block --every-pair`).

use crate::flow::{spice_vectors, Ctx, CORNERS};
use crate::sim;
use anyhow::{anyhow, Context, Result};
use olrow_flow as fl;
use serde::Serialize;
use std::path::{Path, PathBuf};

/// The block's simulation netlist: its file, its subcircuit's ports, its size and the
/// per-net capacitance check it passed.
#[derive(Clone, Debug, Serialize)]
pub struct Extracted {
    pub netlist: PathBuf,
    pub ports: Vec<String>,
    pub size: NetlistSize,
    pub caps: fl::parasitics::CapCheck,
}

/// Cards of a flat netlist.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Serialize)]
pub struct NetlistSize {
    /// Transistors (`X`/`M` cards: a flat netlist has no sub-circuit instances).
    pub devices: usize,
    pub resistors: usize,
    pub capacitors: usize,
}

impl NetlistSize {
    /// Counts the cards of a flat netlist's text (continuations and comments skipped).
    pub fn of(text: &str) -> NetlistSize {
        let mut n = NetlistSize::default();
        for l in text.lines() {
            match l.trim_start().chars().next().map(|c| c.to_ascii_uppercase()) {
                Some('X' | 'M') => n.devices += 1,
                Some('R') => n.resistors += 1,
                Some('C') => n.capacitors += 1,
                _ => {}
            }
        }
        n
    }
}

impl std::fmt::Display for NetlistSize {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(f, "{} devices, {} resistors, {} capacitors", self.devices, self.resistors, self.capacitors)
    }
}

/// The block's static supplies, simulated as ideal nodes (no resistor network; capacitance
/// kept): their rails and straps held two thirds of the blocks' resistors; with them the
/// energy per addition at tt was 974 against 971 fJ (4-bit adder) and 1224 against 1189 fJ
/// (reversible adder), the outputs the same, and the reversible adder's run took 673 against
/// 296 s. The power-clocks and every signal keep their resistance.
pub const STATIC_SUPPLIES: [&str; 2] = ["VPWR", "VGND"];

/// The RC-extracted simulation netlist of the block in `work`: Magic's rc extraction of a flat
/// copy of `gds` that keeps the top cell's labels only (its cells' pin labels would join the nets
/// of many instances), both sides of the capacitance check from that same flat copy. Fails,
/// naming the net, when a net's total capacitance leaves the plain C netlist's (or on an open
/// label). The static supplies are ideal nodes ([`STATIC_SUPPLIES`]).
pub fn extracted(c: &Ctx, gds: &Path, work: &Path) -> Result<Extracted> {
    let work = fl::make_dir(work)?;
    let x = fl::extract_with(gds, c.top(), &work, fl::ExtractMode::Rc, fl::Flatten::TopLabels, &STATIC_SUPPLIES)?;
    fl::accept(&x, gds, c.top())?;
    let caps = x.caps.ok_or_else(|| anyhow!("rc extraction of {}: no capacitance check", gds.display()))?;
    let text = std::fs::read_to_string(&x.netlist).with_context(|| format!("cannot read {}", x.netlist.display()))?;
    let ports = fl::subckt_ports_in(&text, c.top()).with_context(|| format!("netlist {}", x.netlist.display()))?;
    Ok(Extracted { size: NetlistSize::of(&text), netlist: x.netlist, ports, caps })
}

/// One ngspice run of `vectors` on the extracted block at `corner`: the mismatches and the
/// energy per addition (fJ). Deck `work/<deck>.sp`.
fn spice_run(c: &Ctx, netlist: &Path, ports: &[String], corner: (&str, f64, f64), vectors: &[(u32, u32)], work: &Path, deck: &str) -> Result<(Vec<String>, f64)> {
    let text = sim::spice_deck(&fl::combined_lib().display().to_string(), &netlist.display().to_string(), &c.design, ports, corner, vectors)?;
    let dp = work.join(format!("{deck}.sp"));
    fl::write_atomic(&dp, text.as_bytes())?;
    let meas = fl::ngspice(&dp, work)?;
    let e = sim::energy_per_add_fj(&meas, vectors.len(), &c.design).ok_or_else(|| anyhow!("ngspice on {}: no energy measurements", dp.display()))?;
    Ok((sim::judge(vectors, &sim::parse_spice(&meas, vectors.len(), corner.2, &c.design), &c.design), e))
}

/// ngspice on the extracted block `x` at `corner` (an entry of [`CORNERS`]), deck and log in
/// `work`. With `swap`, the block is instantiated with the nets of those two ports exchanged.
/// Returns the mismatches and the energy per addition (fJ).
pub fn spice_sim(c: &Ctx, x: &Extracted, work: &Path, swap: Option<&[String; 2]>, corner: (&str, f64, f64, &str)) -> Result<(Vec<String>, f64)> {
    let mut ports = x.ports.clone();
    if let Some([a, b]) = swap {
        let find = |p: &str| ports.iter().position(|q| q == p).ok_or_else(|| anyhow!("block netlist {}: no port {p}", x.netlist.display()));
        let (i, j) = (find(a)?, find(b)?);
        ports.swap(i, j);
    }
    let (cname, temp, vdd, _) = corner;
    let work = fl::make_dir(work)?;
    spice_run(c, &x.netlist, &ports, (cname, temp, vdd), &spice_vectors(&c.design), &work, &format!("block_{cname}"))
}

/// Every input pair of a block on the extracted netlist at one corner.
#[derive(Clone, Debug, Serialize)]
pub struct EveryPair {
    pub corner: String,
    pub pairs: usize,
    pub correct: usize,
    /// Parallel ngspice runs the pairs were split into (each fills its own pipeline).
    pub runs: usize,
    pub mismatches: Vec<String>,
}

/// Corners of the every-pair simulation.
pub const EVERY_PAIR_CORNERS: [&str; 2] = ["tt", "ss"];

/// Every input pair (a, b) of an adder `bits` wide, a-major.
pub fn all_pairs(bits: usize) -> Vec<(u32, u32)> {
    let n = 1u32 << bits;
    (0..n).flat_map(|a| (0..n).map(move |b| (a, b))).collect()
}

/// `v` in `runs` consecutive pieces of nearly equal length.
pub fn chunks<T: Clone>(v: &[T], runs: usize) -> Vec<Vec<T>> {
    let runs = runs.clamp(1, v.len().max(1));
    let (q, r) = (v.len() / runs, v.len() % runs);
    let mut out = vec![];
    let mut at = 0;
    for k in 0..runs {
        let n = q + usize::from(k < r);
        out.push(v[at..at + n].to_vec());
        at += n;
    }
    out
}

/// Every input pair on the extracted block at `corner`, the pairs split over the job pool's
/// workers (one ngspice run each, streaming one pair per period after its own pipeline fill).
pub fn every_pair_sim(c: &Ctx, netlist: &Path, ports: &[String], corner: &str, work: &Path) -> Result<EveryPair> {
    let (cname, temp, vdd, _) = *CORNERS.iter().find(|k| k.0 == corner).ok_or_else(|| anyhow!("no corner {corner}"))?;
    let pairs = all_pairs(c.params.bits);
    // Each run fills its own pipeline and measures energy after it: at least one pair more.
    let most = pairs.len() / (sim::fill_periods(&c.design) + 1);
    let pieces = chunks(&pairs, olrow_signoff::jobs::workers().min(most));
    let work = fl::make_dir(work)?;
    // Each run returns its wrong pairs and their mismatches.
    type Out = Result<(usize, Vec<String>)>;
    let jobs: Vec<olrow_signoff::jobs::Job<Out>> = pieces
        .iter()
        .enumerate()
        .map(|(k, v)| {
            let (work, deck) = (work.clone(), format!("pairs_{corner}_{k}"));
            let f = move || -> Out {
                let (bad, _) = spice_run(c, netlist, ports, (cname, temp, vdd), v, &work, &deck)?;
                // judge names each mismatch "vector n (A=a, B=b): output ...".
                let pairs: std::collections::BTreeSet<&str> = bad.iter().filter_map(|b| b.split_once(':').map(|x| x.0)).collect();
                Ok((pairs.len(), bad.iter().map(|b| format!("run {k}, {b}")).collect()))
            };
            (format!("{} {corner} run {k} ({} pairs)", c.top(), v.len()), Box::new(f) as Box<dyn FnOnce() -> Out + Send>)
        })
        .collect();
    let (mut wrong, mut mismatches) = (0, vec![]);
    for (_, r) in olrow_signoff::jobs::run_all("every pair", jobs) {
        let (n, m) = r?;
        wrong += n;
        mismatches.extend(m);
    }
    Ok(EveryPair { corner: corner.into(), pairs: pairs.len(), correct: pairs.len() - wrong, runs: pieces.len(), mismatches })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_pair_is_split_into_runs_that_cover_it_once() {
        let p = all_pairs(4);
        assert_eq!(p.len(), 256);
        assert_eq!(p.iter().collect::<std::collections::BTreeSet<_>>().len(), 256);
        for runs in [1, 2, 3, 7, 8, 300] {
            let c = chunks(&p, runs);
            assert_eq!(c.len(), runs.min(256));
            assert_eq!(c.concat(), p, "{runs} runs");
            let (lo, hi) = (c.iter().map(Vec::len).min().unwrap(), c.iter().map(Vec::len).max().unwrap());
            assert!(hi - lo <= 1, "{runs} runs: pieces of {lo} to {hi}");
        }
    }

    #[test]
    fn wrong_pairs_counts_each_pair_once() {
        let bad = ["vector 1 (A=5, B=10): S0 = x".to_string(), "vector 1 (A=5, B=10): S1 = x".into(), "vector 3 (A=0, B=1): COUT = x".into()];
        assert_eq!(crate::flow::wrong_pairs(&bad), 2);
        assert_eq!(crate::flow::wrong_pairs(&[]), 0);
    }

    #[test]
    fn netlist_size_counts_cards() {
        let t = "* c\n.subckt b A Y\nX0 Y.t0 A VGND VGND sky130_fd_pr__nfet_01v8\n+ w=1 l=0.15\nR0 Y Y.t0 10\nR1 A A.t0 5\nC0 A Y 0.5f\n.ends\n";
        assert_eq!(NetlistSize::of(t), NetlistSize { devices: 1, resistors: 2, capacitors: 1 });
    }

    #[test]
    fn every_pair_only_on_4_bit_blocks() {
        use crate::flow::Params;
        let p = Params { bits: 8, every_pair: true, ..Params::default() };
        let e = Ctx::new(Path::new("x.gds"), &std::env::temp_dir().join("olrow_every_pair_test"), &p).err().expect("8 bits refused");
        assert!(format!("{e:#}").contains("4-bit blocks only"), "{e:#}");
    }
}
