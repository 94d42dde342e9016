//! The power-clocked cells as the characterization sees them, one description for both kinds:
//! PFAL (forward trees evaluated while VPC rises) and reversible PFAL (`kind = "rpfal"`: the
//! same forward trees, plus recovery trees gated by the next stage's rails, which must be valid
//! while VPC falls so that every output rail returns into VPC down to 0 V). A cell is its
//! forward input bits, recovery input bits (none for PFAL), outputs and truth tables, so a new
//! reversible cell is characterized from its symbolic source with no code of its own.

use anyhow::{anyhow, Result};
use olrow_signoff::pfal::{self, Io};
use olrow_signoff::rpfal;

#[derive(Clone, Debug)]
pub struct Clocked {
    pub inputs: Vec<String>,
    /// Recovery input bits (the next stage's outputs); empty for PFAL.
    pub recs: Vec<String>,
    pub outputs: Vec<String>,
    /// Outputs per forward vector (counting order, first input most significant).
    fwd: Vec<Vec<bool>>,
    /// Outputs the recovery inputs give back, per recovery vector (counting order).
    rec: Vec<Vec<bool>>,
    /// Which side is static (the interface cells): a static bit is one pin, and its "rails"
    /// `<X>_H` / `<X>_L` in the measurements name its values 1 / 0.
    pub io: Io,
}

/// Every vector of `n` bits in counting order (first bit most significant).
pub fn vectors(n: usize) -> Vec<Vec<bool>> {
    (0..1usize << n).map(|k| (0..n).map(|i| k >> (n - 1 - i) & 1 == 1).collect()).collect()
}

fn index(v: &[bool]) -> usize {
    v.iter().fold(0, |k, &b| k << 1 | b as usize)
}

/// Input rails of bits `bits`, in pin order (`A` -> `A_H`, `A_L`).
pub fn rails(bits: &[String]) -> Vec<String> {
    bits.iter().flat_map(|b| [format!("{b}_H"), format!("{b}_L")]).collect()
}

/// One measured input rail: which bit, which rail, whether it is a recovery input, and the
/// vectors that make an output depend on it.
#[derive(Clone, Debug, PartialEq)]
pub struct Sensitized {
    pub rail: String,
    pub recovery: bool,
    pub fwd: Vec<bool>,
    pub rec: Vec<bool>,
    /// The output that depends on the rail.
    pub output: usize,
    /// The rail is a value (1 for `_H`, 0 for `_L`) of a static input pin.
    pub static_in: bool,
}

impl Clocked {
    pub fn of_pfal(c: &pfal::Cell) -> Clocked {
        let fwd = vectors(c.inputs.len()).iter().map(|v| vec![c.eval(v)]).collect();
        Clocked { inputs: c.inputs.iter().map(|s| s.to_string()).collect(), recs: vec![], outputs: vec![c.output.to_string()], fwd, rec: vec![vec![]], io: c.io }
    }

    pub fn of_rpfal(c: &rpfal::RCell) -> Result<Clocked> {
        let fwd = vectors(c.inputs.len()).iter().map(|v| c.forward(v)).collect::<Result<_>>()?;
        let rec = vectors(c.recs.len()).iter().map(|r| c.recover(r)).collect::<Result<_>>()?;
        Ok(Clocked { inputs: c.inputs.clone(), recs: c.recs.clone(), outputs: c.outputs.iter().map(|o| o.0.clone()).collect(), fwd, rec, io: Io::DualRail })
    }

    pub fn forward(&self, v: &[bool]) -> &[bool] {
        &self.fwd[index(v)]
    }

    /// The first recovery vector that gives back `out` (the empty vector for PFAL).
    pub fn recovery_for(&self, out: &[bool]) -> Option<Vec<bool>> {
        vectors(self.recs.len()).into_iter().find(|r| self.recs.is_empty() || self.rec[index(r)] == out)
    }

    /// Every input rail: forward, then recovery (the values 1 / 0 of a static bit).
    pub fn input_rails(&self) -> Vec<String> {
        rails(&self.inputs).into_iter().chain(rails(&self.recs)).collect()
    }

    /// Every input pin: a static bit's one pin, or a dual-rail bit's two rails.
    pub fn input_pins(&self) -> Vec<String> {
        if self.io == Io::StaticIn {
            return self.inputs.clone();
        }
        self.input_rails()
    }

    /// The pins of output `o`: its static pin, or its two rails.
    pub fn output_pins(&self, o: usize) -> Vec<String> {
        let out = &self.outputs[o];
        if self.io == Io::StaticOut {
            vec![out.clone()]
        } else {
            vec![format!("{out}_H"), format!("{out}_L")]
        }
    }

    /// The characterization's cycles (forward vector, recovery vector): a warm-up, then per
    /// output one cycle asserting its _H rail and one asserting its _L rail (the first such
    /// vectors in counting order). Output k's _H cycle is 2 + 2k, its _L cycle 3 + 2k (1-based).
    pub fn sequence(&self) -> Result<Vec<(Vec<bool>, Vec<bool>)>> {
        let mut seq = vec![];
        for k in 0..self.outputs.len() {
            let first = |x: bool| vectors(self.inputs.len()).into_iter().find(|v| self.forward(v)[k] == x).ok_or_else(|| anyhow!("output {} is never {}", self.outputs[k], x as u8));
            let (v1, v0) = (first(true)?, first(false)?);
            if k == 0 {
                seq.push(v0.clone());
            }
            seq.extend([v1, v0]);
        }
        seq.into_iter().map(|v| Ok((v.clone(), self.recovery_for(self.forward(&v)).ok_or_else(|| anyhow!("no recovery input gives back {:?}", self.forward(&v)))?))).collect()
    }

    /// The vectors measuring each input rail: a vector asserting the rail on which flipping its
    /// bit flips an output (the first in counting order), for forward rails with the recovery
    /// inputs that give back its outputs, for recovery rails with a forward vector whose
    /// outputs they give back. Forward rails first.
    pub fn sensitized(&self) -> Result<Vec<Sensitized>> {
        let mut out = self.sensitize(false)?;
        out.extend(self.sensitize(true)?);
        Ok(out)
    }

    fn sensitize(&self, recovery: bool) -> Result<Vec<Sensitized>> {
        let (bits, table) = if recovery { (&self.recs, &self.rec) } else { (&self.inputs, &self.fwd) };
        let mut out = vec![];
        for (i, b) in bits.iter().enumerate() {
            for high in [true, false] {
                let found = vectors(bits.len()).into_iter().find_map(|v| {
                    if v[i] != high {
                        return None;
                    }
                    let output = flips(table, &v, i)?;
                    let (fwd, rec) = if recovery {
                        (vectors(self.inputs.len()).into_iter().find(|f| self.forward(f) == table[index(&v)].as_slice())?, v)
                    } else {
                        (v.clone(), self.recovery_for(self.forward(&v))?)
                    };
                    Some(Sensitized { rail: rail(b, high), recovery, fwd, rec, output, static_in: !recovery && self.io == Io::StaticIn })
                });
                out.push(found.ok_or_else(|| anyhow!("no vector sensitizes {}", rail(b, high)))?);
            }
        }
        Ok(out)
    }
}

fn rail(bit: &str, high: bool) -> String {
    format!("{bit}_{}", if high { "H" } else { "L" })
}

/// The first output of `table` that flips when bit `i` of `v` flips.
fn flips(table: &[Vec<bool>], v: &[bool], i: usize) -> Option<usize> {
    let mut w = v.to_vec();
    w[i] = !w[i];
    (0..table[index(v)].len()).find(|&k| table[index(v)][k] != table[index(&w)][k])
}

#[cfg(test)]
mod unit {
    use super::*;

    fn source(stem: &str) -> rpfal::RCell {
        let p = olrow_tech::root().join(format!("cells/{stem}/olrow_pfal__{stem}.toml"));
        rpfal::RCell::from_source(stem, &olrow_gen::symbolic::Source::load(&p).unwrap()).unwrap()
    }

    #[test]
    fn pfal_sequence_is_warm_up_then_both_classes() {
        let c = Clocked::of_pfal(pfal::find("pand2_1").unwrap());
        let s = c.sequence().unwrap();
        // f = 0 first (A=0 B=0), f = 1 first (A=1 B=1).
        assert_eq!(s.iter().map(|x| x.0.clone()).collect::<Vec<_>>(), vec![vec![false, false], vec![true, true], vec![false, false]]);
        let sz = c.sensitized().unwrap();
        assert_eq!(sz[0], Sensitized { rail: "A_H".into(), recovery: false, fwd: vec![true, true], rec: vec![], output: 0, static_in: false });
    }

    /// A block with three outputs (the Peres gate, wherever its source lies now): a warm-up and
    /// two cycles per output, every cycle's recovery inputs giving back its outputs.
    #[test]
    fn several_outputs_each_get_their_cycles() {
        let root = olrow_tech::root();
        let p = ["cells", "cells_pending"].iter().map(|d| root.join(format!("{d}/pperes_1/olrow_pfal__pperes_1.toml"))).find(|p| p.exists()).expect("pperes_1 source");
        let c = Clocked::of_rpfal(&rpfal::RCell::from_source("pperes_1", &olrow_gen::symbolic::Source::load(&p).unwrap()).unwrap()).unwrap();
        let s = c.sequence().unwrap();
        assert_eq!((c.outputs.len(), s.len()), (3, 7));
        for (k, (v, r)) in s.iter().enumerate().skip(1) {
            assert_eq!(c.forward(v), c.rec[index(r)].as_slice());
            // Cycle k (0-based) asserts output (k - 1) / 2's _H rail when k is odd.
            assert_eq!(c.forward(v)[(k - 1) / 2], k % 2 == 1);
        }
        let sz = c.sensitized().unwrap();
        assert_eq!(sz.len(), 6 + 6);
        assert!(sz.iter().filter(|x| x.recovery).all(|x| x.rail.starts_with('N')));
    }

    #[test]
    fn recovery_rails_come_with_matching_forward_vectors() {
        let c = Clocked::of_rpfal(&source("prmaj3_1_pre")).unwrap();
        let s = c.sequence().unwrap();
        for (v, r) in &s {
            assert_eq!(c.forward(v), c.rec[index(r)].as_slice());
        }
        let sz = c.sensitized().unwrap();
        assert_eq!(sz.len(), 2 + 6);
        // P_H: P=1 with Q != R (MAJ depends on P), forward D = MAJ.
        let p = sz.iter().find(|x| x.rail == "P_H").unwrap();
        assert!(p.recovery && p.rec[0] && p.rec[1] != p.rec[2] && c.forward(&p.fwd) == c.rec[index(&p.rec)].as_slice());
    }
}
