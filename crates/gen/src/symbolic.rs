//! The symbolic cell source (`cells/<stem>/<cell>.toml`): devices with their nets, their
//! order in the diffusion rows, and the pins. Read by a person, drawn by [`crate::synth`].

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Source {
    /// "pfal" (dual-rail, power-clocked), "rpfal" (reversible PFAL: forward trees from the
    /// previous stage and recovery trees from the next), "iface" (power-clocked, one side static:
    /// the static <-> PFAL interface cells) or "cmos" (static helper).
    pub kind: String,
    /// The function in words, for datasheets and models, e.g. "Y = (A & B) ^ C".
    pub function: String,
    /// Reversible cells: each output as a function of the recovery inputs (the next stage's
    /// outputs), e.g. "Y = P"; several outputs separated by `;` as in `function`.
    #[serde(default)]
    pub recovery: Option<String>,
    /// Signal pins, in the schematic's order.
    pub pins: Vec<String>,
    #[serde(default)]
    pub devices: BTreeMap<String, Device>,
    #[serde(default)]
    pub rows: Rows,
    /// A block (no devices of its own): cells of the library side by side, left to right,
    /// drawn by [`crate::compose`].
    #[serde(default)]
    pub parts: Vec<Part>,
    /// The kit's nearest static cell(s) for the same function, for comparison.
    #[serde(default)]
    pub kit_nearest: Vec<String>,
    /// Interface cells (`kind = "iface"`): how the cell is clocked (which VPC, where it sits in
    /// the pipeline, when its static side may change), stated in its datasheet.
    #[serde(default)]
    pub clocking: Option<String>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Device {
    /// "nfet", "nfet_lvt" (sky130_fd_pr__nfet_01v8_lvt, lvtn drawn over its strip), "pfet",
    /// or "pullup" (the template's PFAL pull-up: pfet or pfet_lvt).
    #[serde(rename = "type")]
    pub kind: String,
    /// The pull-up variant (the template's `pfal_pullup`) this device belongs to; absent:
    /// every variant. A circuit change that only one pull-up needs lives here, so the other
    /// variant's cell stays as it is.
    #[serde(default)]
    pub variant: Option<String>,
    /// Width per finger, nm.
    pub w: i64,
    /// Gate length, nm (default: the template's for the device type).
    #[serde(default)]
    pub l: Option<i64>,
    /// Fingers (gates in parallel, sharing diffusion), default 1.
    #[serde(default = "one")]
    pub nf: i64,
    pub g: String,
    pub s: String,
    pub d: String,
}

/// The values of the template's `pfal_pullup`.
pub const PULLUPS: [&str; 2] = ["pfet", "pfet_lvt"];

fn one() -> i64 {
    1
}

/// One cell of a block: its stem and, for each of its dual-rail bits, the block's bit it is
/// tied to (`"!Q"`: Q's rails exchanged, the complement).
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Part {
    pub cell: String,
    /// None for a cell without signal pins (a tap).
    #[serde(default)]
    pub nets: BTreeMap<String, String>,
}

/// Devices in diffusion order: each inner list is one unbroken diffusion strip (a chain),
/// neighbours sharing a source/drain net; chains are separated by diffusion breaks.
#[derive(Clone, Debug, Default, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Rows {
    #[serde(default)]
    pub n: Vec<Vec<String>>,
    #[serde(default)]
    pub p: Vec<Vec<String>>,
    /// Start each p chain no further left than the first n column carrying one of its
    /// signal nets (a wide cell with one latch per output keeps each latch above its own
    /// trees, so only shared inputs cross the cell). Off: p chains are packed from the left.
    #[serde(default)]
    pub align_p: bool,
}

impl Source {
    pub fn load(path: &Path) -> Result<Source> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        let s: Source = toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
        s.validate().with_context(|| format!("{}", path.display()))?;
        Ok(s)
    }

    fn validate(&self) -> Result<()> {
        if !["pfal", "rpfal", "cmos", "iface"].contains(&self.kind.as_str()) {
            bail!("kind `{}`: expected pfal, rpfal, cmos or iface", self.kind);
        }
        if (self.kind == "iface") != self.clocking.is_some() {
            bail!("kind `{}`: `clocking` is given for iface cells and only for them", self.kind);
        }
        if (self.kind == "rpfal") != self.recovery.is_some() {
            bail!("kind `{}`: `recovery` is given for rpfal cells and only for them", self.kind);
        }
        if !self.parts.is_empty() && (!self.devices.is_empty() || !self.rows.n.is_empty() || !self.rows.p.is_empty()) {
            bail!("a block (`parts`) has no devices or rows of its own");
        }
        let mut placed: BTreeMap<&str, usize> = BTreeMap::new();
        for (row, chains, types) in [("n", &self.rows.n, &["nfet", "nfet_lvt"][..]), ("p", &self.rows.p, &["pfet", "pullup"][..])] {
            for chain in chains {
                for name in chain {
                    let d = self.devices.get(name).ok_or_else(|| anyhow!("row {row}: no device {name}"))?;
                    if !types.contains(&d.kind.as_str()) {
                        bail!("device {name} ({}) placed in the {row} row", d.kind);
                    }
                    *placed.entry(name).or_default() += 1;
                }
            }
        }
        for (name, d) in &self.devices {
            if placed.get(name.as_str()) != Some(&1) {
                bail!("device {name} must be placed exactly once in the rows");
            }
            if d.nf < 1 || d.w <= 0 {
                bail!("device {name}: nf and w must be positive");
            }
            if let Some(v) = d.variant.as_deref().filter(|v| !PULLUPS.contains(v)) {
                bail!("device {name}: variant `{v}`, expected one of {PULLUPS:?}");
            }
        }
        Ok(())
    }

    /// The source as drawn under pull-up variant `pullup`: devices of another variant left
    /// out of the devices and the rows (a strip left empty disappears).
    pub fn for_pullup(&self, pullup: &str) -> Source {
        let mut s = self.clone();
        s.devices.retain(|_, d| d.variant.as_deref().map_or(true, |v| v == pullup));
        for rows in [&mut s.rows.n, &mut s.rows.p] {
            for chain in rows.iter_mut() {
                chain.retain(|n| s.devices.contains_key(n));
            }
            rows.retain(|c| !c.is_empty());
        }
        s
    }
}

#[cfg(test)]
mod unit {
    use super::*;

    #[test]
    fn variant_devices_leave_the_other_variant() {
        let text = r#"
kind = "pfal"
function = "Y = A"
pins = ["A_H", "A_L", "Y_H", "Y_L"]
[devices]
PH = { type = "pullup", w = 840, g = "Y_L", s = "VPC", d = "Y_H" }
NH = { type = "nfet", w = 840, g = "Y_L", s = "VGND", d = "Y_H" }
DH = { type = "nfet_lvt", w = 840, g = "Y_H", s = "VPC", d = "Y_H", variant = "pfet" }
[rows]
p = [["PH"]]
n = [["NH"], ["DH"]]
"#;
        let s: Source = toml::from_str(text).unwrap();
        s.validate().unwrap();
        let lvt = s.for_pullup("pfet_lvt");
        assert_eq!((lvt.devices.len(), lvt.rows.n.len()), (2, 1));
        let pfet = s.for_pullup("pfet");
        assert_eq!((pfet.devices.len(), pfet.rows.n.len()), (3, 2));
        let bad: Source = toml::from_str(&text.replace("variant = \"pfet\"", "variant = \"hvt\"")).unwrap();
        assert!(bad.validate().is_err());
    }
}
