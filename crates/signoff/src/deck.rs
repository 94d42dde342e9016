//! What every bench of the sign-off shares: the corners, deck templates' placeholders and the
//! model comparison's outcome. Kept apart so the benches (pfal, rpfal) and the runner (sims)
//! each depend on it one way.

use crate::Outcome;
use anyhow::{anyhow, Result};
use std::collections::BTreeMap;

/// (corner, temperature C, supply V)
/// ff at -40 C, 1.95 V is the kit's fast corner (sky130_fd_sc_hd__ff_n40C_1v95).
pub const CORNERS: [(&str, f64, f64); 3] = [("tt", 25.0, 1.8), ("ss", 100.0, 1.6), ("ff", -40.0, 1.95)];

/// Fills `{{KEY}}` placeholders; a placeholder left unfilled is an error.
pub fn render(text: &str, vars: &BTreeMap<&str, String>) -> Result<String> {
    let mut s = text.to_string();
    for (k, v) in vars {
        s = s.replace(&format!("{{{{{k}}}}}"), v);
    }
    if let Some(i) = s.find("{{") {
        return Err(anyhow!("unfilled placeholder near `{}`", &s[i..(i + 20).min(s.len())]));
    }
    Ok(s)
}

/// One `sim_model` outcome from the per-corner comparisons: passes when every corner compared
/// equal.
pub fn model_outcome(name: &str, corners: Vec<Result<(bool, String)>>) -> Outcome {
    let pass = !corners.is_empty() && corners.iter().all(|c| matches!(c, Ok((true, _))));
    let parts: Vec<String> = corners.into_iter().map(|c| c.map(|x| x.1).unwrap_or_else(|e| format!("{e:#}"))).collect();
    Outcome::new("sim_model", name, pass, parts.join(" | "))
}
