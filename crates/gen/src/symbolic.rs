//! The symbolic cell source (`cells/<stem>/<cell>.toml`): devices with their nets, their
//! order in the diffusion rows, and the pins. Read by a person, drawn by [`crate::synth`].

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Source {
    /// "pfal" (dual-rail, power-clocked) or "cmos" (static helper).
    pub kind: String,
    /// The function in words, for datasheets and models, e.g. "Y = (A & B) ^ C".
    pub function: String,
    /// Signal pins, in the schematic's order.
    pub pins: Vec<String>,
    pub devices: BTreeMap<String, Device>,
    pub rows: Rows,
    /// The kit's nearest static cell(s) for the same function, for comparison.
    #[serde(default)]
    pub kit_nearest: Vec<String>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Device {
    /// "nfet", "pfet", or "pullup" (the template's PFAL pull-up: pfet or pfet_lvt).
    #[serde(rename = "type")]
    pub kind: String,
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

fn one() -> i64 {
    1
}

/// Devices in diffusion order: each inner list is one unbroken diffusion strip (a chain),
/// neighbours sharing a source/drain net; chains are separated by diffusion breaks.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Rows {
    #[serde(default)]
    pub n: Vec<Vec<String>>,
    #[serde(default)]
    pub p: Vec<Vec<String>>,
}

impl Source {
    pub fn load(path: &Path) -> Result<Source> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        let s: Source = toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
        s.validate().with_context(|| format!("{}", path.display()))?;
        Ok(s)
    }

    fn validate(&self) -> Result<()> {
        if !["pfal", "cmos"].contains(&self.kind.as_str()) {
            bail!("kind `{}`: expected pfal or cmos", self.kind);
        }
        let mut placed: BTreeMap<&str, usize> = BTreeMap::new();
        for (row, chains, types) in [("n", &self.rows.n, &["nfet"][..]), ("p", &self.rows.p, &["pfet", "pullup"][..])] {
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
        }
        Ok(())
    }
}
