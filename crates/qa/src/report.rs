//! The JSON report every check writes (schema `olrow-qa/1`, documented in the README).

use anyhow::{Context, Result};
use olrow_geom::Rect;
use serde::{Deserialize, Serialize};
use serde_json::Value;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub const SCHEMA: &str = "olrow-qa/1";

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Severity {
    /// Breaks a rule of the kit or of the template.
    Error,
    /// Legal for the kit but under the project's yield margin.
    Warning,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Status {
    Pass,
    Fail,
    NotApplicable,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Finding {
    pub check: String,
    pub library: String,
    /// The cell, or for the abutment check the two cells of the pair (left, right).
    pub cells: Vec<String>,
    pub rule: String,
    pub severity: Severity,
    /// Kit layer name, when the finding is about one layer.
    pub layer: Option<String>,
    /// [x0, y0, x1, y1] in um, in the cell's coordinates (abut: the pair placement's,
    /// origin at the lower left corner of the left tap cell).
    pub box_um: Option<[f64; 4]>,
    pub message: String,
    /// Measured values and limits (um unless named otherwise).
    #[serde(default, skip_serializing_if = "BTreeMap::is_empty")]
    pub values: BTreeMap<String, Value>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Report {
    pub schema: String,
    pub check: String,
    pub library: String,
    pub status: Status,
    pub inputs: Inputs,
    /// Cells checked (abut: cells whose pairs were placed).
    pub cells: Vec<String>,
    /// Findings per rule.
    pub counts: BTreeMap<String, usize>,
    pub findings: Vec<Finding>,
    /// What the check did, limits, and why a check is not applicable.
    pub notes: Vec<String>,
    /// Check-specific data (e.g. access points per pin).
    #[serde(default)]
    pub details: Value,
    pub elapsed_s: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Inputs {
    pub gds: PathBuf,
    pub lef: PathBuf,
    pub template: PathBuf,
}

pub fn um(v: i64) -> f64 {
    v as f64 / 1000.0
}

/// A finding builder for one check of one library.
pub struct Sink {
    pub check: &'static str,
    pub library: String,
    pub findings: Vec<Finding>,
}

impl Sink {
    pub fn new(check: &'static str, library: &str) -> Sink {
        Sink { check, library: library.to_string(), findings: vec![] }
    }
    #[allow(clippy::too_many_arguments)]
    pub fn add(&mut self, cells: &[&str], rule: &str, sev: Severity, layer: Option<&str>, at: Option<Rect>, message: String, values: Vec<(&str, Value)>) {
        self.findings.push(Finding {
            check: self.check.to_string(),
            library: self.library.clone(),
            cells: cells.iter().map(|s| s.to_string()).collect(),
            rule: rule.to_string(),
            severity: sev,
            layer: layer.map(str::to_string),
            box_um: at.map(|r| r.um()),
            message,
            values: values.into_iter().map(|(k, v)| (k.to_string(), v)).collect(),
        });
    }
}

impl Report {
    pub fn new(check: &str, lib: &crate::Lib, cells: Vec<String>, findings: Vec<Finding>, notes: Vec<String>, details: Value, t0: std::time::Instant) -> Report {
        let mut counts = BTreeMap::new();
        for f in &findings {
            *counts.entry(f.rule.clone()).or_insert(0) += 1;
        }
        Report {
            schema: SCHEMA.into(),
            check: check.into(),
            library: lib.name.clone(),
            status: if findings.is_empty() { Status::Pass } else { Status::Fail },
            inputs: Inputs { gds: lib.gds_path.clone(), lef: lib.lef_path.clone(), template: lib.desc_path.clone() },
            cells,
            counts,
            findings,
            notes,
            details,
            elapsed_s: (t0.elapsed().as_secs_f64() * 100.0).round() / 100.0,
        }
    }

    pub fn passed(&self) -> bool {
        self.status != Status::Fail
    }

    /// The one-line human summary.
    pub fn summary(&self) -> String {
        let st = match self.status {
            Status::Pass => "PASS",
            Status::Fail => "FAIL",
            Status::NotApplicable => "N/A",
        };
        let mut s = format!("qa {:<6} {}: {st}, {} cells, {} findings", self.check, self.library, self.cells.len(), self.findings.len());
        if !self.counts.is_empty() {
            let c: Vec<String> = self.counts.iter().map(|(k, v)| format!("{k} {v}")).collect();
            s.push_str(&format!(" ({})", c.join(", ")));
        }
        if self.status == Status::NotApplicable {
            if let Some(n) = self.notes.first() {
                s.push_str(&format!(": {n}"));
            }
        }
        s.push_str(&format!(" [{:.1} s]", self.elapsed_s));
        s
    }

    pub fn path(dir: &Path, library: &str, check: &str) -> PathBuf {
        dir.join(library).join(format!("{check}.json"))
    }
}

/// Writes `text` to `path` through a temporary file and a rename.
pub fn write_atomic(path: &Path, text: &str) -> Result<()> {
    if let Some(d) = path.parent() {
        std::fs::create_dir_all(d).with_context(|| format!("cannot create {}", d.display()))?;
    }
    let mut tmp = path.as_os_str().to_owned();
    tmp.push(".part");
    let tmp = PathBuf::from(tmp);
    std::fs::write(&tmp, text).with_context(|| format!("cannot write {}", tmp.display()))?;
    std::fs::rename(&tmp, path).with_context(|| format!("cannot rename {} to {}", tmp.display(), path.display()))
}

/// Writes every report (all computed before anything is written), then returns their paths.
pub fn write_all(dir: &Path, reports: &[Report]) -> Result<Vec<PathBuf>> {
    let mut out = vec![];
    for r in reports {
        let p = Report::path(dir, &r.library, &r.check);
        write_atomic(&p, &serde_json::to_string_pretty(r)?)?;
        out.push(p);
    }
    Ok(out)
}

/// A short machine-readable summary of several reports: per check its status, cell count
/// and findings per rule.
pub fn summary_json(reports: &[&Report]) -> Value {
    let mut m = serde_json::Map::new();
    for r in reports {
        m.insert(
            r.check.clone(),
            serde_json::json!({ "status": r.status, "cells": r.cells.len(), "findings": r.findings.len(), "counts": r.counts }),
        );
    }
    serde_json::json!({ "schema": SCHEMA, "library": reports.first().map(|r| r.library.clone()), "checks": m })
}

/// A Markdown findings report: per check the status, the counts per rule, the check's
/// notes and a few examples per rule.
pub fn markdown(reports: &[&Report], intro: &[String], examples: usize) -> String {
    let Some(first) = reports.first() else { return String::new() };
    let mut s = format!("# QA findings: {}\n\n", first.library);
    s.push_str(&format!(
        "Inputs: GDS `{}`, LEF `{}`, template `{}`. Written by `olrow qa all --md`; the full JSON reports are under `build/qa/{}/` (not committed).\n\n",
        rel(&first.inputs.gds),
        rel(&first.inputs.lef),
        rel(&first.inputs.template),
        first.library
    ));
    for l in intro {
        s.push_str(&format!("- {l}\n"));
    }
    if !intro.is_empty() {
        s.push('\n');
    }
    s.push_str("| check | status | cells | findings |\n|---|---|---|---|\n");
    for r in reports {
        s.push_str(&format!("| {} | {} | {} | {} |\n", r.check, status(r.status), r.cells.len(), r.findings.len()));
    }
    for r in reports {
        s.push_str(&format!("\n## {} — {}\n\n", r.check, status(r.status)));
        for n in &r.notes {
            s.push_str(&format!("- {n}\n"));
        }
        if r.counts.is_empty() {
            if r.status != Status::NotApplicable {
                s.push_str("\nNo findings.\n");
            }
            continue;
        }
        s.push_str("\n| rule | findings | cells | severity |\n|---|---|---|---|\n");
        for (rule, n) in &r.counts {
            let fs: Vec<&Finding> = r.findings.iter().filter(|f| &f.rule == rule).collect();
            let cells: std::collections::BTreeSet<&str> = fs.iter().flat_map(|f| f.cells.iter().map(String::as_str)).collect();
            let sev = if fs.iter().any(|f| f.severity == Severity::Error) { "error" } else { "warning" };
            s.push_str(&format!("| `{rule}` | {n} | {} | {sev} |\n", cells.len()));
        }
        s.push_str(&listed(r));
        if examples > 0 {
            // Every finding when there are few, else `examples` per rule.
            let take = if r.findings.len() <= 40 { usize::MAX } else { examples };
            s.push_str(if take == usize::MAX { "\nFindings:\n\n" } else { "\nExamples:\n\n" });
            for rule in r.counts.keys() {
                for f in r.findings.iter().filter(|f| &f.rule == rule).take(take) {
                    s.push_str(&format!("- `{rule}` {}: {}\n", f.cells.join(" | "), f.message));
                }
            }
        }
    }
    s
}

/// What a findings report must name in full: for `drc` every failing cell (its rules and
/// counts), for `pins` every label outside its pin (cell, net, layer, point).
fn listed(r: &Report) -> String {
    let mut s = String::new();
    if r.check == "drc" {
        let mut per: BTreeMap<&str, BTreeMap<&str, usize>> = BTreeMap::new();
        for f in &r.findings {
            *per.entry(f.cells.first().map_or("(none)", String::as_str)).or_default().entry(f.rule.as_str()).or_insert(0) += 1;
        }
        s.push_str("\nEvery cell failing DRC alone between taps:\n\n| cell | findings per rule |\n|---|---|\n");
        for (c, rules) in per {
            let v: Vec<String> = rules.iter().map(|(k, n)| format!("`{k}` {n}")).collect();
            s.push_str(&format!("| {c} | {} |\n", v.join(", ")));
        }
    }
    if r.check == "pins" {
        let labels: Vec<&Finding> = r.findings.iter().filter(|f| f.rule.starts_with("pins.label_outside")).collect();
        if !labels.is_empty() {
            s.push_str("\nEvery label outside its pin:\n\n| cell | net | layer | point (um) | rule |\n|---|---|---|---|---|\n");
        }
        for f in labels {
            let v = |k: &str| f.values.get(k).map(|x| x.to_string().trim_matches('"').to_string()).unwrap_or_default();
            s.push_str(&format!("| {} | {} | {} | {} | `{}` |\n", f.cells.join(" "), v("net"), v("layer"), v("point_um"), f.rule));
        }
    }
    s
}

fn status(s: Status) -> &'static str {
    match s {
        Status::Pass => "pass",
        Status::Fail => "findings",
        Status::NotApplicable => "not applicable",
    }
}

fn rel(p: &Path) -> String {
    let root = olrow_tech::root();
    p.strip_prefix(&root).map(|q| q.display().to_string()).unwrap_or_else(|_| p.display().to_string())
}
