//! The block's structural netlist: a four-phase PFAL ripple-carry adder of `bits` bits (a
//! multiple of four; 4 for CI, 16 for the realistic block) between static inputs and outputs.
//!
//! The static inputs A[i], B[i] enter through `s2p_1` on stage 0 (phase 0), which makes them
//! dual-rail. Bit i's full adder (`pmaj3_1` carry, `pxor3_1` sum) sits on pipeline stage i + 1
//! (phase (i + 1) mod 4); A[i], B[i] reach it through i phase-balancing buffers (stages
//! 1..i) and each sum is delayed to the last PFAL stage `bits` (phase 0), where `p2s_1` on
//! stage `bits + 1` (the phase after it) samples every sum and the carry out into a static
//! output. The carry-in is 0 from tie cells. Stage 1 also computes bit-0 flags with the
//! two-input cells (G0 = A0.B0, T0 = A0+B0, P0 = A0^B0, X0 = (A0.B0)^CIN), left static by
//! `p2s_1` on stage 2, and the CMOS helpers read static outputs (COUTN = !COUT, S3B = S3): so
//! every logic cell of the library is used; each phase holds one `decap_4`, and the flow adds
//! taps and fill. Every instance name starts with `p<phase>_`, which is how the flow binds its
//! VPC pin to that phase's rail.

use std::collections::BTreeMap;
use std::fmt::Write;

pub const PHASES: usize = 4;
pub const LIB: &str = "olrow_pfal";

#[derive(Clone, Debug)]
pub struct Inst {
    pub name: String,
    pub cell: String,
    pub phase: usize,
    /// Pipeline stage (phase = stage mod 4): where the layered placement wants it.
    pub stage: usize,
    /// (pin, net)
    pub conns: Vec<(String, String)>,
}

/// What a design computes from its inputs A and B.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub enum Kind {
    /// The irreversible PFAL adder: sums and carry on the last stage, bit-0 flags on stage 0,
    /// two static outputs after the last stage.
    #[default]
    Adder,
    /// The reversible MAJ/UMA adder (crate::radder): sums and carry on the last stage.
    Reversible,
}

#[derive(Clone, Debug, Default)]
pub struct Design {
    pub name: String,
    pub kind: Kind,
    /// Adder width.
    pub bits: usize,
    /// Pipeline stage of the sums and the carry out.
    pub last_stage: usize,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub insts: Vec<Inst>,
}

/// Which power nets a written netlist connects.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Power {
    /// None: OpenROAD binds VPWR, VGND and VPC by global connections.
    None,
    /// VPC of PFAL cells to the phase's clock port (for OpenSTA and logic simulation).
    Clocks,
}

/// Is `cell`'s VPC a power clock (PFAL, reversible PFAL and interface cells, by the kind of
/// their symbolic sources)? The CMOS helpers only pass the rail through.
pub fn power_clocked(cell: &str) -> bool {
    static KINDS: std::sync::OnceLock<BTreeMap<String, String>> = std::sync::OnceLock::new();
    let kinds = KINDS.get_or_init(|| {
        let all = olrow_gen::library::load_all(&olrow_tech::root()).expect("the library's symbolic sources (cells/*/*.toml)");
        all.into_iter().map(|(n, s)| (n, s.kind)).collect()
    });
    kinds.get(cell).is_some_and(|k| k != "cmos")
}

pub fn vpc_net(phase: usize) -> String {
    format!("VPC{phase}")
}

pub(crate) fn rails(sig: &str) -> [String; 2] {
    [format!("{sig}_H"), format!("{sig}_L")]
}

impl Design {
    pub(crate) fn add(&mut self, cell: &str, stage: usize, tag: &str, conns: Vec<(String, String)>) {
        let phase = stage % PHASES;
        self.insts.push(Inst { name: format!("p{phase}_{tag}"), cell: format!("{LIB}__{cell}"), phase, stage, conns });
    }

    /// A PFAL gate: inputs A, B, C... in order, output Y; `out` names the dual-rail signal.
    fn pfal(&mut self, cell: &str, stage: usize, ins: &[&str], out: &str) {
        let mut conns = vec![];
        for (pin, sig) in ["A", "B", "C"].iter().zip(ins) {
            for (r, net) in ["H", "L"].iter().zip(rails(sig)) {
                conns.push((format!("{pin}_{r}"), net));
            }
        }
        for (r, net) in ["H", "L"].iter().zip(rails(out)) {
            conns.push((format!("Y_{r}"), net));
        }
        self.add(cell, stage, &out.to_lowercase(), conns);
    }

    /// Static input port `port` made the dual-rail signal `sig` (`<sig>_H`, `<sig>_L`) by
    /// `s2p_1` on `stage`.
    fn iface_in(&mut self, port: &str, sig: &str, stage: usize) {
        let [h, l] = rails(sig);
        self.add("s2p_1", stage, &format!("in_{}", sig.to_lowercase()), Design::pin_conns(&[("A", port), ("Y_H", &h), ("Y_L", &l)]));
    }

    /// Dual-rail `sig` sampled into the static output `sig` by `p2s_1` on `stage` (the stage
    /// after its driver).
    fn iface_out(&mut self, sig: &str, stage: usize) {
        let [h, l] = rails(sig);
        self.add("p2s_1", stage, &format!("out_{}", sig.to_lowercase()), Design::pin_conns(&[("A_H", &h), ("A_L", &l), ("Y", sig)]));
    }

    pub(crate) fn pin_conns(pairs: &[(&str, &str)]) -> Vec<(String, String)> {
        pairs.iter().map(|(p, n)| (p.to_string(), n.to_string())).collect()
    }

    /// Every net an instance pin touches, and the ports.
    pub fn nets(&self) -> Vec<String> {
        let mut v: Vec<String> = self.insts.iter().flat_map(|i| i.conns.iter().map(|c| c.1.clone())).collect();
        v.sort();
        v.dedup();
        v.retain(|n| !self.inputs.contains(n) && !self.outputs.contains(n));
        v
    }

    pub fn cells_used(&self) -> Vec<String> {
        let mut v: Vec<String> = self.insts.iter().map(|i| i.cell.clone()).collect();
        v.sort();
        v.dedup();
        v
    }

    /// Structural Verilog of the design.
    pub fn verilog(&self, power: Power) -> String {
        let clocks: Vec<String> = match power {
            Power::None => vec![],
            Power::Clocks => (0..PHASES).map(vpc_net).collect(),
        };
        let mut ports: Vec<String> = clocks.clone();
        ports.extend(self.inputs.iter().cloned());
        ports.extend(self.outputs.iter().cloned());
        let mut v = format!("// {}: generated by `olrow block`; do not edit.\nmodule {} (\n  {}\n);\n", self.name, self.name, ports.join(",\n  "));
        for p in clocks.iter().chain(&self.inputs) {
            let _ = writeln!(v, "  input {p};");
        }
        for p in &self.outputs {
            let _ = writeln!(v, "  output {p};");
        }
        for n in self.nets() {
            let _ = writeln!(v, "  wire {n};");
        }
        for i in &self.insts {
            let mut c: Vec<String> = i.conns.iter().map(|(p, n)| format!(".{p}({n})")).collect();
            if power == Power::Clocks && power_clocked(&i.cell) {
                c.push(format!(".VPC({})", vpc_net(i.phase)));
            }
            let _ = writeln!(v, "  {} {} ({});", i.cell, i.name, c.join(", "));
        }
        v.push_str("endmodule\n");
        v
    }
}

/// The four-phase PFAL 4-bit adder (the CI block).
pub fn adder4() -> Design {
    adder(4).expect("4 is a valid width")
}

/// The four-phase PFAL adder of `bits` bits (a positive multiple of the phase count, so the
/// outputs land on phase 3 like the 4-bit block's).
pub fn adder(bits: usize) -> anyhow::Result<Design> {
    if bits == 0 || bits % PHASES != 0 || bits > 28 {
        anyhow::bail!("adder width {bits}: must be a multiple of {PHASES} from {PHASES} to 28");
    }
    let mut d = Design { name: format!("olrow_adder{bits}"), bits, last_stage: bits, ..Default::default() };
    for i in 0..bits {
        for x in ["A", "B"] {
            let sig = format!("{x}{i}");
            d.inputs.push(sig.clone());
            d.iface_in(&sig, &sig, 0);
        }
    }
    // The bit-0 flags read A0 and B0 through their own s2p_1 (A0F, B0F): one s2p_1 driving the
    // full adder and the four flag cells lagged VPC0 enough for the bit-0 sum (pxor3_1) to lose
    // to its previous cycle's residual at ss.
    for x in ["A", "B"] {
        d.iface_in(&format!("{x}0"), &format!("{x}0F"), 0);
    }
    d.add("tielo_1", 1, "tielo", Design::pin_conns(&[("LO", "CIN_H")]));
    d.add("tiehi_1", 1, "tiehi", Design::pin_conns(&[("HI", "CIN_L")]));
    let mut carry = "CIN".to_string();
    for i in 0..bits {
        let mut ab = [format!("A{i}"), format!("B{i}")];
        for k in 1..=i {
            let cell = if k == i { "pbuf_2" } else { "pbuf_1" };
            for s in ab.iter_mut() {
                let base = s.split('_').next().unwrap_or(s).to_string();
                let out = format!("{base}_D{k}");
                d.pfal(cell, k, &[s], &out);
                *s = out;
            }
        }
        let next = if i + 1 == bits { "COUT".to_string() } else { format!("C{}", i + 1) };
        let mut sum = if i + 1 == bits { format!("S{i}") } else { format!("S{i}_D{}", i + 1) };
        d.pfal("pmaj3_1", i + 1, &[&ab[0], &ab[1], &carry], &next);
        d.pfal("pxor3_1", i + 1, &[&ab[0], &ab[1], &carry], &sum);
        for k in i + 2..=bits {
            let out = if k == bits { format!("S{i}") } else { format!("S{i}_D{k}") };
            let cell = if i == 0 && k == bits { "pbuf_4" } else { "pbuf_1" };
            d.pfal(cell, k, &[&sum], &out);
            sum = out;
        }
        carry = next;
    }
    for (cell, out) in [("pand2_1", "G0"), ("por2_1", "T0"), ("pxor2_1", "P0")] {
        d.pfal(cell, 1, &["A0F", "B0F"], out);
    }
    d.pfal("pandxor_1", 1, &["A0F", "B0F", "CIN"], "X0");
    for (stage, sig) in d.statics().into_iter().flat_map(|(s, v)| v.into_iter().map(move |x| (s, x))).filter(|(_, x)| x != "COUTN" && x != "S3B") {
        d.iface_out(&sig, stage);
    }
    d.add("inv_1", bits + 1, "coutn", Design::pin_conns(&[("A", "COUT"), ("Y", "COUTN")]));
    d.add("buf_1", bits + 1, "s3b", Design::pin_conns(&[("A", "S3"), ("X", "S3B")]));
    // A decap per phase, placed and routed around like any cell (its met1 is not a filler's).
    let mid_band = (bits / PHASES - 1) / 2 * PHASES;
    for k in 0..PHASES {
        d.add("decap_4", mid_band + k, "decap", vec![]);
    }
    d.outputs = d.statics().into_iter().flat_map(|x| x.1).collect();
    Ok(d)
}

impl Design {
    /// What the design is, in a sentence (for reports).
    pub fn description(&self) -> String {
        match self.kind {
            Kind::Adder => format!(
                "A four-phase PFAL {}-bit ripple-carry adder pipeline between static inputs and outputs (A, B through s2p_1 on \
                 stage 0, bit i on stage i + 1, phase (i + 1) mod 4, phase-balancing buffers, carry-in 0 from tie cells, sums, \
                 carry and bit-0 flags left static by p2s_1 on the stage after theirs, CMOS helpers on static outputs)",
                self.bits
            ),
            Kind::Reversible => format!(
                "The reversible {}-bit ripple-carry adder of ref 003 in four-phase reversible PFAL: a MAJ block per bit down the \
                 carry chain (bit i on stage 2i + 1), a UMA block per bit back up it (bit i on stage {} - 2i), each block behind \
                 its recovery companion (prmaj_1_pre, pruma_1_pre) and expanded into its reversible gates, operands, waiting MAJ \
                 outputs, sums and carry carried by reversible buffers; every rail recovers from its copy on the next stage, the \
                 last stage and the unused restored bits from a tie-low net; carry-in 0 from tie cells",
                self.bits, self.last_stage
            ),
        }
    }

    /// Dual-rail outputs sampled in the hold of their stage: (stage, names).
    pub fn sampled(&self) -> Vec<(usize, Vec<String>)> {
        let mut last: Vec<String> = (0..self.bits).map(|i| format!("S{i}")).collect();
        last.push("COUT".into());
        match self.kind {
            Kind::Adder => vec![],
            Kind::Reversible => vec![(self.last_stage, last)],
        }
    }

    /// Static outputs, sampled in the hold of the stage that makes them (the `p2s_1` after the
    /// flags' stage and after the last stage; the CMOS helpers behind the latter): (stage, names).
    pub fn statics(&self) -> Vec<(usize, Vec<String>)> {
        let mut last: Vec<String> = (0..self.bits).map(|i| format!("S{i}")).collect();
        last.extend(["COUT", "COUTN", "S3B"].map(String::from));
        match self.kind {
            Kind::Adder => vec![(2, ["G0", "T0", "P0", "X0"].map(String::from).to_vec()), (self.last_stage + 1, last)],
            Kind::Reversible => vec![],
        }
    }

    /// Are the primary inputs static (one port per bit, through `s2p_1`) rather than dual-rail?
    pub fn static_inputs(&self) -> bool {
        self.kind == Kind::Adder
    }

    /// The last stage any output is sampled on.
    pub fn last_sample_stage(&self) -> usize {
        self.sampled().into_iter().chain(self.statics()).map(|x| x.0).max().unwrap_or(self.last_stage)
    }

    /// What every output must be for inputs a, b: name -> value of the asserted rail (`_H`;
    /// `_L` is the complement) or of the static output.
    pub fn want(&self, a: u32, b: u32) -> std::collections::BTreeMap<String, bool> {
        let s = a + b;
        let bit = |x: u32, i: usize| (x >> i) & 1 == 1;
        let mut m = std::collections::BTreeMap::new();
        for i in 0..self.bits {
            m.insert(format!("S{i}"), bit(s, i));
        }
        m.insert("COUT".into(), bit(s, self.bits));
        if self.kind == Kind::Adder {
            let (a0, b0) = (bit(a, 0), bit(b, 0));
            for (k, v) in [("G0", a0 & b0), ("T0", a0 | b0), ("P0", a0 ^ b0), ("X0", a0 & b0), ("COUTN", !bit(s, self.bits)), ("S3B", bit(s, 3))] {
                m.insert(k.into(), v);
            }
        }
        m
    }
}

#[cfg(test)]
mod unit {
    use super::*;

    #[test]
    fn every_phase_input_comes_from_the_previous_phase() {
        for bits in [4, 16] {
            check_phases(&adder(bits).unwrap());
        }
        assert!(adder(6).is_err());
    }

    fn check_phases(d: &Design) {
        let mut driver = std::collections::HashMap::new();
        for i in &d.insts {
            for (p, n) in &i.conns {
                if p.starts_with('Y') {
                    driver.insert(n.clone(), i.phase);
                }
            }
        }
        for i in d.insts.iter().filter(|i| power_clocked(&i.cell)) {
            for (p, n) in i.conns.iter().filter(|c| !c.0.starts_with('Y')) {
                let want = (i.phase + PHASES - 1) % PHASES;
                if let Some(&ph) = driver.get(n) {
                    assert_eq!(ph, want, "{} pin {p} net {n}", i.name);
                } else if d.inputs.contains(n) {
                    assert!(i.phase == 0 && i.cell.ends_with("s2p_1"), "{} pin {p}: primary input {n} not into s2p_1 on phase 0", i.name);
                } else {
                    assert!(n.starts_with("CIN"), "{} pin {p}: net {n} has no driver", i.name);
                }
            }
        }
        // Every output is static, from p2s_1 or a CMOS helper behind it.
        for o in &d.outputs {
            let drv = d.insts.iter().find(|i| i.conns.iter().any(|(p, n)| n == o && (p == "Y" || p == "X"))).unwrap_or_else(|| panic!("output {o}: no driver"));
            assert!(drv.cell.ends_with("p2s_1") || !power_clocked(&drv.cell), "output {o} driven by {}", drv.cell);
        }
    }

    #[test]
    fn uses_every_logic_cell() {
        let used = adder4().cells_used();
        for c in ["pbuf_1", "pbuf_2", "pbuf_4", "pand2_1", "por2_1", "pxor2_1", "pandxor_1", "pmaj3_1", "pxor3_1", "inv_1", "buf_1", "tiehi_1", "tielo_1", "decap_4", "s2p_1", "p2s_1"] {
            assert!(used.contains(&format!("{LIB}__{c}")), "{c} unused");
        }
    }
}
