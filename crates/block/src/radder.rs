//! The reversible ripple-carry adder of ref 003 (MAJ blocks down the carry chain, UMA blocks
//! back up it) as a four-phase reversible PFAL pipeline.
//!
//! Every block sits on a stage of its own and is preceded by its recovery-side companion
//! (`prmaj_1_pre`, `pruma_1_pre`: buffers forward, the block's inverse as recovery), so every
//! rail of the pipeline is discharged through an nfet path as its power-clock falls. Bit i's
//! MAJ block is on stage 2i + 1, its UMA block on stage L - 2i (L = 4 bits - 1, the last
//! stage, phase 3); operands, the MAJ outputs waiting for their UMA block, the sums and the
//! carry out are carried by reversible buffers (`prbuf_1`). Blocks are expanded into their parts
//! (the library's reversible gates, as each block's source lists them), so the placer sees
//! gates, not 27 um blocks.
//!
//! Recovery inputs: the driver of a signal X recovers from X's copy on the next stage (the
//! buffer or companion that passes X on). Outputs without a copy (the last stage, and the
//! UMA blocks' restored a and carry-in, which the adder does not use) recover from a tie-low
//! net: their rails are left to the pull-ups' threshold, as the bench's last stage.

use crate::netlist::{rails, Design, Kind, PHASES};
use anyhow::{anyhow, bail, Context, Result};
use olrow_gen::symbolic::Source;
use std::collections::BTreeMap;
use std::path::Path;

/// A placeholder net for the copy of signal `sig`, resolved once the whole pipeline exists.
fn copy_of(sig: &str) -> String {
    format!("@{sig}")
}

struct Builder<'a> {
    d: Design,
    root: &'a Path,
    /// Signal -> its copy on the next stage.
    copy: BTreeMap<String, String>,
    /// Source of each block stem read so far.
    sources: BTreeMap<String, Source>,
}

impl Builder<'_> {
    fn source(&mut self, stem: &str) -> Result<Source> {
        if let Some(s) = self.sources.get(stem) {
            return Ok(s.clone());
        }
        let file = format!("{}__{stem}.toml", crate::netlist::LIB);
        let path = ["cells", "cells_pending"]
            .iter()
            .map(|d| self.root.join(d).join(stem).join(&file))
            .find(|p| p.is_file())
            .ok_or_else(|| anyhow!("block {stem}: no source {file} in cells/ or cells_pending/"))?;
        let s = Source::load(&path).with_context(|| format!("reading {}", path.display()))?;
        if s.parts.is_empty() {
            bail!("{}: not a block (no parts)", path.display());
        }
        self.sources.insert(stem.into(), s.clone());
        Ok(s)
    }

    /// Block `stem` on `stage`, its bits tied to the design's signals `bits` (bit, signal).
    fn block(&mut self, stem: &str, stage: usize, tag: &str, bits: &[(&str, String)]) -> Result<()> {
        let src = self.source(stem)?;
        // A part without signal pins (the block's own taps) is left to the flow's tap placement.
        for (k, part) in src.parts.iter().enumerate().filter(|(_, p)| !p.nets.is_empty()) {
            let mut conns = vec![];
            for (pin, spec) in &part.nets {
                let (neg, bit) = spec.strip_prefix('!').map_or((false, spec.as_str()), |b| (true, b));
                let sig = bits.iter().find(|b| b.0 == bit).ok_or_else(|| anyhow!("block {stem}: bit {bit} not tied"))?;
                let [h, l] = rails(&sig.1);
                let (h, l) = if neg { (l, h) } else { (h, l) };
                conns.push((format!("{pin}_H"), h));
                conns.push((format!("{pin}_L"), l));
            }
            self.d.add(&part.cell, stage, &format!("{tag}_{k}"), conns);
        }
        Ok(())
    }

    /// A reversible buffer on `stage` from `input` to `out`; the copy of `input` unless a
    /// companion block already is.
    fn buf(&mut self, stage: usize, input: &str, out: &str) {
        let mut conns = vec![];
        for (pin, sig) in [("A", input.to_string()), ("P", copy_of(out)), ("Y", out.to_string())] {
            let [h, l] = rails(&sig);
            conns.push((format!("{pin}_H"), h));
            conns.push((format!("{pin}_L"), l));
        }
        self.d.add("prbuf_1", stage, &out.to_lowercase(), conns);
        self.copy.entry(input.to_string()).or_insert_with(|| out.to_string());
    }

    /// `sig` carried by buffers from stage `from` up to stage `to` (exclusive); the last
    /// buffer's output is `last` when given. Returns the signal that reaches stage `to`.
    fn delay(&mut self, sig: &str, from: usize, to: usize, last: Option<&str>) -> String {
        let mut s = sig.to_string();
        for k in from..to {
            let out = match last {
                Some(l) if k + 1 == to => l.to_string(),
                _ => format!("{sig}_D{k}"),
            };
            self.buf(k, &s, &out);
            s = out;
        }
        s
    }

    /// The companion on `stage` of the block on the next stage: buffers `ins` forward to
    /// `outs` (each out the copy of its in), recovering from `next` (the block's outputs).
    fn companion(&mut self, stem: &str, stage: usize, tag: &str, ins: [String; 3], next: [String; 3], outs: [String; 3]) -> Result<()> {
        for (i, o) in ins.iter().zip(&outs) {
            self.copy.insert(i.clone(), o.clone());
        }
        let [a, b, c] = ins;
        let [p, q, r] = next;
        let [ya, yb, yc] = outs;
        self.block(stem, stage, tag, &[("A", a), ("B", b), ("C", c), ("P", p), ("Q", q), ("R", r), ("YA", ya), ("YB", yb), ("YC", yc)])
    }

    /// Block `stem` on `stage` from `ins` to `outs`, recovering from the outputs' copies.
    fn gate(&mut self, stem: &str, stage: usize, tag: &str, ins: [String; 3], outs: [String; 3]) -> Result<()> {
        let [a, b, c] = ins;
        let rec = outs.clone().map(|o| copy_of(&o));
        let [np, nq, nr] = rec;
        let [p, q, r] = outs;
        self.block(stem, stage, tag, &[("A", a), ("B", b), ("C", c), ("NP", np), ("NQ", nq), ("NR", nr), ("P", p), ("Q", q), ("R", r)])
    }

    /// Every copy placeholder becomes its copy's rail, or the tie-low net of its stage.
    fn resolve(&mut self) {
        let mut ties = std::collections::BTreeSet::new();
        for inst in &mut self.d.insts {
            for (_, net) in inst.conns.iter_mut() {
                let Some(rest) = net.strip_prefix('@') else { continue };
                let (sig, rail) = rest.rsplit_once('_').unwrap_or((rest, "H"));
                *net = match self.copy.get(sig) {
                    Some(c) => format!("{c}_{rail}"),
                    None => {
                        ties.insert(inst.stage);
                        format!("RLO{}", inst.stage)
                    }
                };
            }
        }
        for s in ties {
            self.d.add("tielo_1", s, &format!("rlo{s}"), Design::pin_conns(&[("LO", &format!("RLO{s}"))]));
        }
    }
}

/// The reversible adder of `bits` bits (1 to 16), block sources read under `root`.
pub fn radder(root: &Path, bits: usize) -> Result<Design> {
    if !(1..=16).contains(&bits) {
        bail!("reversible adder width {bits}: must be from 1 to 16");
    }
    let last = PHASES * bits - 1;
    let d = Design { name: format!("olrow_radder{bits}"), kind: Kind::Reversible, bits, last_stage: last, ..Default::default() };
    let mut b = Builder { d, root, copy: BTreeMap::new(), sources: BTreeMap::new() };
    b.d.add("tielo_1", 0, "tielo", Design::pin_conns(&[("LO", "CIN_H")]));
    b.d.add("tiehi_1", 0, "tiehi", Design::pin_conns(&[("HI", "CIN_L")]));
    let mut carry = "CIN".to_string();
    for i in 0..bits {
        let a = b.delay(&format!("A{i}"), 0, 2 * i, None);
        let bb = b.delay(&format!("B{i}"), 0, 2 * i, None);
        let ins = [a, bb, carry];
        let maj = [format!("PM{i}"), format!("QM{i}"), format!("C{}", i + 1)];
        let pre = [format!("AP{i}"), format!("BP{i}"), format!("CP{i}")];
        b.companion("prmaj_1_pre", 2 * i, &format!("mpre{i}"), ins, maj.clone(), pre.clone())?;
        b.gate("prmaj_1", 2 * i + 1, &format!("maj{i}"), pre, maj)?;
        carry = format!("C{}", i + 1);
    }
    b.delay(&carry, 2 * bits, last + 1, Some("COUT"));
    for i in (0..bits).rev() {
        let (pre_stage, uma_stage) = (last - 1 - 2 * i, last - 2 * i);
        let p = b.delay(&format!("PM{i}"), 2 * i + 2, pre_stage, None);
        let q = b.delay(&format!("QM{i}"), 2 * i + 2, pre_stage, None);
        let sum = if uma_stage == last { format!("S{i}") } else { format!("SU{i}") };
        let uma = [format!("CU{i}"), sum.clone(), format!("AU{i}")];
        let pre = [format!("PU{i}"), format!("QU{i}"), format!("CQ{i}")];
        b.companion("pruma_1_pre", pre_stage, &format!("upre{i}"), [p, q, carry], uma.clone(), pre.clone())?;
        b.gate("pruma_1", uma_stage, &format!("uma{i}"), pre, uma)?;
        b.delay(&sum, uma_stage + 1, last + 1, Some(&format!("S{i}")));
        carry = format!("CU{i}");
    }
    b.resolve();
    let mut d = b.d;
    for i in 0..bits {
        d.inputs.extend(rails(&format!("A{i}")));
        d.inputs.extend(rails(&format!("B{i}")));
    }
    for i in 0..bits {
        d.outputs.extend(rails(&format!("S{i}")));
    }
    d.outputs.extend(rails("COUT"));
    Ok(d)
}

#[cfg(test)]
mod unit {
    use super::*;
    use std::collections::HashMap;

    fn root() -> std::path::PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
    }

    /// Pins of a leaf cell that its recovery trees read (the variables of `recovery`).
    fn recovery_pins(stem: &str) -> Vec<String> {
        let p = root().join("cells").join(stem).join(format!("{}__{stem}.toml", crate::netlist::LIB));
        let s = Source::load(&p).unwrap();
        let rec = s.recovery.unwrap_or_default();
        let rhs: String = rec.split(';').filter_map(|e| e.split_once('=').map(|x| x.1.to_string())).collect::<Vec<_>>().join(" ");
        rhs.split(|c: char| !c.is_ascii_alphanumeric()).filter(|w| !w.is_empty()).map(String::from).collect()
    }

    /// Forward inputs come from the previous stage, recovery inputs from the next (or a tie),
    /// and every signal has one driver.
    #[test]
    fn stages_and_recovery_line_up() {
        for bits in [1, 4] {
            let d = radder(&root(), bits).unwrap();
            let mut driver: HashMap<String, usize> = HashMap::new();
            for i in &d.insts {
                for (p, n) in i.conns.iter().filter(|c| c.0.starts_with('Y') || ["LO", "HI"].contains(&c.0.as_str())) {
                    assert!(driver.insert(n.clone(), i.stage).is_none(), "{} pin {p}: {n} driven twice", i.name);
                }
            }
            let mut rec = HashMap::new();
            for i in d.insts.iter().filter(|i| i.cell.contains("__pr")) {
                let stem = i.cell.split("__").nth(1).unwrap().to_string();
                let r = rec.entry(stem.clone()).or_insert_with(|| recovery_pins(&stem)).clone();
                for (p, n) in i.conns.iter().filter(|c| !c.0.starts_with('Y')) {
                    let base = p.split('_').next().unwrap();
                    let from = driver.get(n).copied();
                    if r.iter().any(|x| x == base) {
                        assert!(from == Some(i.stage + 1) || n.starts_with("RLO"), "{} recovery pin {p} on {n} from {from:?}", i.name);
                    } else if from.is_some() && !n.starts_with("CIN") {
                        assert_eq!(from, Some(i.stage.wrapping_sub(1)), "{} pin {p} on {n}", i.name);
                    } else {
                        assert!(i.stage == 0, "{} pin {p}: input {n} off stage 0", i.name);
                    }
                }
            }
            assert_eq!(d.last_stage % PHASES, PHASES - 1);
            for o in &d.outputs {
                assert_eq!(driver.get(o), Some(&d.last_stage), "output {o}");
            }
        }
    }

    #[test]
    fn wrong_widths_are_refused() {
        assert!(radder(&root(), 0).is_err());
        assert!(radder(&root(), 17).is_err());
    }
}
