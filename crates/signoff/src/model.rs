//! The Verilog side of the extracted-simulation check: the committed model of a cell
//! (cells/<stem>/<cell>.v) run in Icarus (iverilog + vvp) on the same input events as the
//! ngspice bench, its outputs printed at the bench's sample times and compared, sample by
//! sample, with the digitized ngspice outputs.

use anyhow::{anyhow, bail, Context, Result};
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Digital stimulus mirroring an analog bench: each event is the time (ns) at which a source
/// crosses 50 % of its swing.
#[derive(Clone, Debug, Default)]
pub struct Stimulus {
    /// Module ports driven by the testbench (initially 0).
    pub inputs: Vec<String>,
    /// Module ports printed at each sample.
    pub outputs: Vec<String>,
    /// (time ns, port, level)
    pub events: Vec<(f64, String, bool)>,
    /// Sample times (ns), one line of output each.
    pub samples: Vec<f64>,
}

/// Per sample, per output: '0', '1', 'x' or 'z'.
pub type Levels = Vec<Vec<char>>;

/// Fraction of the full swing above which an analog level reads 1, and below whose
/// complement it reads 0; between the two it reads x (a weak level never matches a model).
pub const HIGH_FRAC: f64 = 0.9;
pub const LOW_FRAC: f64 = 0.1;

pub fn digitize(v: f64, full: f64) -> char {
    if v >= HIGH_FRAC * full {
        '1'
    } else if v <= LOW_FRAC * full {
        '0'
    } else {
        'x'
    }
}

/// The committed model of `cell` (`<lib>__<stem>`): cells/<stem>/<cell>.v.
pub fn model_path(root: &Path, cell: &str) -> PathBuf {
    let stem = cell.rsplit("__").next().unwrap_or(cell);
    root.join("cells").join(stem).join(format!("{cell}.v"))
}

/// Icarus delays need whole picoseconds (the timescale's precision).
fn ps(t_ns: f64) -> i64 {
    (t_ns * 1000.0).round() as i64
}

/// The testbench text: `module` instantiated by named ports, events and samples in time order
/// (events before a sample at the same time).
pub fn testbench(module: &str, s: &Stimulus) -> String {
    let mut steps: Vec<(i64, u8, String)> = vec![];
    for (t, port, v) in &s.events {
        steps.push((ps(*t), 0, format!("{port} = 1'b{};", *v as u8)));
    }
    for (k, t) in s.samples.iter().enumerate() {
        let fmt = " %b".repeat(s.outputs.len());
        steps.push((ps(*t), 1, format!("$display(\"S {k}{fmt}\", {});", s.outputs.join(", "))));
    }
    steps.sort_by_key(|x| (x.0, x.1));
    let mut b = String::new();
    let _ = writeln!(b, "`timescale 1ns/1ps\nmodule tb;");
    if !s.inputs.is_empty() {
        let _ = writeln!(b, "  reg {};", s.inputs.join(", "));
    }
    let _ = writeln!(b, "  wire {};", s.outputs.join(", "));
    let ports: Vec<String> = s.inputs.iter().chain(&s.outputs).map(|p| format!(".{p}({p})")).collect();
    let _ = writeln!(b, "  {module} dut ({});", ports.join(", "));
    let _ = writeln!(b, "  initial begin");
    for p in &s.inputs {
        let _ = writeln!(b, "    {p} = 1'b0;");
    }
    let mut now = 0;
    for (t, _, stmt) in steps {
        if t > now {
            let _ = writeln!(b, "    #({}) ;", (t - now) as f64 / 1000.0);
            now = t;
        }
        let _ = writeln!(b, "    {stmt}");
    }
    let _ = writeln!(b, "    $display(\"END\");\n    $finish;\n  end\nendmodule");
    b
}

/// Parses the `S <k> <b>...` lines; every sample must be present exactly once.
pub fn parse(out: &str, samples: usize, outputs: usize) -> Result<Levels> {
    let mut lv: Vec<Option<Vec<char>>> = vec![None; samples];
    for l in out.lines().filter_map(|l| l.strip_prefix("S ")) {
        let mut w = l.split_whitespace();
        let k: usize = w.next().ok_or_else(|| anyhow!("empty sample line"))?.parse()?;
        let v: Vec<char> = w.map(|x| x.chars().next().unwrap_or('?').to_ascii_lowercase()).collect();
        if k >= samples || v.len() != outputs || lv[k].is_some() {
            bail!("unexpected sample line `S {l}`");
        }
        lv[k] = Some(v);
    }
    if !out.lines().any(|l| l == "END") {
        bail!("the testbench did not finish:\n{out}");
    }
    lv.into_iter().enumerate().map(|(k, v)| v.ok_or_else(|| anyhow!("sample {k} not printed"))).collect()
}

/// Runs the model of `module` at `model` under `s` in `dir` (iverilog -gspecify, vvp).
pub fn simulate(model: &Path, module: &str, s: &Stimulus, dir: &Path) -> Result<Levels> {
    std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
    let (tb, vvp) = (dir.join("tb.v"), dir.join("tb.vvp"));
    std::fs::write(&tb, testbench(module, s))?;
    let c = Command::new("iverilog").arg("-gspecify").arg("-o").arg(&vvp).arg(&tb).arg(model).output().context("running iverilog (on PATH?)")?;
    if !c.status.success() {
        bail!("iverilog on {}: {}", tb.display(), String::from_utf8_lossy(&c.stderr));
    }
    let r = Command::new("vvp").arg("-n").arg(&vvp).output().context("running vvp")?;
    let out = String::from_utf8_lossy(&r.stdout).into_owned();
    std::fs::write(dir.join("vvp.log"), &out)?;
    if !r.status.success() {
        bail!("vvp {}: {}", vvp.display(), String::from_utf8_lossy(&r.stderr));
    }
    parse(&out, s.samples.len(), s.outputs.len()).with_context(|| format!("output of {}", vvp.display()))
}

/// Sample-by-sample comparison of the analog (digitized) and model outputs.
#[derive(Clone, Debug)]
pub struct Comparison {
    pub samples: usize,
    /// (sample, ngspice levels, model levels)
    pub mismatches: Vec<(usize, Vec<char>, Vec<char>)>,
}

impl Comparison {
    pub fn pass(&self) -> bool {
        self.samples > 0 && self.mismatches.is_empty()
    }
    /// `labels[k]` names sample k (e.g. the input vector).
    pub fn detail(&self, outputs: &[String], labels: &[String]) -> String {
        let mut s = format!("{}/{} samples equal to the Verilog model", self.samples - self.mismatches.len(), self.samples);
        for (k, a, m) in self.mismatches.iter().take(4) {
            let show = |v: &Vec<char>| outputs.iter().zip(v).map(|(o, c)| format!("{o}={c}")).collect::<Vec<_>>().join(" ");
            let at = labels.get(*k).cloned().unwrap_or_default();
            s.push_str(&format!("; sample {k} ({at}): ngspice {} vs model {}", show(a), show(m)));
        }
        if self.mismatches.len() > 4 {
            s.push_str(&format!("; {} more", self.mismatches.len() - 4));
        }
        s
    }
}

pub fn compare(spice: &Levels, model: &Levels) -> Result<Comparison> {
    if spice.len() != model.len() {
        bail!("{} ngspice samples vs {} model samples", spice.len(), model.len());
    }
    let mismatches = spice.iter().zip(model).enumerate().filter(|(_, (a, m))| a != m).map(|(k, (a, m))| (k, a.clone(), m.clone())).collect();
    Ok(Comparison { samples: spice.len(), mismatches })
}

#[cfg(test)]
mod unit {
    use super::*;

    #[test]
    fn digitizing_and_parsing() {
        assert_eq!(digitize(1.75, 1.8), '1');
        assert_eq!(digitize(0.1, 1.8), '0');
        assert_eq!(digitize(0.9, 1.8), 'x');
        let l = parse("S 1 0 1\nS 0 x 1\nEND\n", 2, 2).unwrap();
        assert_eq!(l, vec![vec!['x', '1'], vec!['0', '1']]);
        assert!(parse("S 0 1 1\nEND\n", 2, 2).is_err());
        assert!(parse("S 0 1 1\nS 1 1 1\n", 2, 2).is_err());
        let c = compare(&l, &vec![vec!['1', '1'], vec!['0', '1']]).unwrap();
        assert!(!c.pass() && c.mismatches.len() == 1 && c.mismatches[0].0 == 0);
    }

    #[test]
    fn testbench_orders_events_before_samples() {
        let s = Stimulus {
            inputs: vec!["A".into()],
            outputs: vec!["Y".into()],
            events: vec![(1.05, "A".into(), true), (2.0, "A".into(), false)],
            samples: vec![2.0],
        };
        let tb = testbench("m", &s);
        assert!(tb.rfind("A = 1'b0;").unwrap() < tb.find("$display(\"S 0").unwrap(), "{tb}");
        assert!(tb.contains("#(1.05)") && tb.contains("#(0.95)"), "{tb}");
    }
}
