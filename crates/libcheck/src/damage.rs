//! Damaged copies of a parsed Liberty (tests/cases/libcheck_*.toml), made on the parsed groups:
//! each names the corner file, the cell and the edit, and the rule that must catch it.

use crate::{arg, Lib};
use anyhow::{anyhow, bail, Result};
use liberty_io::{Group, Value};
use std::path::Path;

#[derive(Clone, Debug, serde::Deserialize)]
pub struct Case {
    /// "libcheck.<rule>": the rule that must report it.
    pub caught_by: String,
    /// The corner whose file is damaged ("tt", "ss", "ff").
    pub corner: String,
    pub cell: String,
    /// "area_one_site", "set_transition", "zero_capacitance", "scale_delays" (every
    /// cell_rise / cell_fall entry of the cell times `value`) or "drop_cell".
    pub edit: String,
    #[serde(default)]
    pub pin: Option<String>,
    #[serde(default)]
    pub value: Option<f64>,
}

pub fn load(p: &Path) -> Result<Case> {
    Ok(toml::from_str(&std::fs::read_to_string(p)?)?)
}

/// The rule the case must be caught by.
pub fn rule(c: &Case) -> Result<&str> {
    c.caught_by.strip_prefix("libcheck.").ok_or_else(|| anyhow!("caught_by {} is not libcheck.<rule>", c.caught_by))
}

fn named<'a>(gs: &'a mut [Group], kind: &str, name: &str) -> Result<&'a mut Group> {
    gs.iter_mut().find(|g| g.name == kind && arg(g) == Some(name)).ok_or_else(|| anyhow!("no {kind} {name}"))
}

fn set(g: &mut Group, attr: &str, v: f64) {
    g.attributes.insert(attr.into(), vec![vec![Value::Float(v)]]);
}

/// Applies `c` to the file of its corner among `libs` (file names holding `__<corner>_`).
/// `site_area`: the area of one site (um^2), for "area_one_site".
pub fn apply(c: &Case, libs: &mut [Lib], site_area: f64) -> Result<()> {
    let tag = format!("__{}_", c.corner);
    let lib = libs.iter_mut().find(|l| l.path.file_name().is_some_and(|f| f.to_string_lossy().contains(&tag))).ok_or_else(|| anyhow!("no Liberty file of corner {}", c.corner))?;
    let g = &mut lib.group;
    if c.edit == "drop_cell" {
        let n = g.groups.len();
        g.groups.retain(|x| !(x.name == "cell" && arg(x) == Some(c.cell.as_str())));
        return if g.groups.len() < n { Ok(()) } else { Err(anyhow!("no cell {}", c.cell)) };
    }
    let cell = named(&mut g.groups, "cell", &c.cell)?;
    let pin = || c.pin.clone().ok_or_else(|| anyhow!("edit {} needs pin", c.edit));
    let value = || c.value.ok_or_else(|| anyhow!("edit {} needs value", c.edit));
    match c.edit.as_str() {
        "area_one_site" => set(cell, "area", site_area),
        "zero_capacitance" => set(named(&mut cell.groups, "pin", &pin()?)?, "capacitance", 0.0),
        "set_transition" => {
            let p = named(&mut cell.groups, "pin", &pin()?)?;
            let timing = p.groups.iter_mut().find(|t| t.name == "timing").ok_or_else(|| anyhow!("pin without timing"))?;
            let t = timing.groups.iter_mut().find(|t| t.name == "rise_transition").ok_or_else(|| anyhow!("no rise_transition"))?;
            let mut rows = crate::values(t)?;
            rows[0][0] = value()?;
            t.attributes.insert("values".into(), vec![rows.into_iter().map(Value::FloatArray).collect()]);
        }
        "scale_delays" => {
            let k = value()?;
            let timings = cell.groups.iter_mut().filter(|g| g.name == "pin").flat_map(|p| p.groups.iter_mut().filter(|g| g.name == "timing"));
            for t in timings.flat_map(|tg| tg.groups.iter_mut().filter(|t| t.name == "cell_rise" || t.name == "cell_fall")) {
                let rows: Vec<Vec<f64>> = crate::values(t)?.into_iter().map(|r| r.into_iter().map(|x| x * k).collect()).collect();
                t.attributes.insert("values".into(), vec![rows.into_iter().map(Value::FloatArray).collect()]);
            }
        }
        e => bail!("unknown edit {e}"),
    }
    Ok(())
}
