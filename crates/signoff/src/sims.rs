//! ngspice on the RC-extracted placements at the tt, ss and ff corners.

pub use crate::deck::{model_outcome, render, CORNERS};
use crate::{jobs::Job, layout::Written, Outcome};
use anyhow::{anyhow, Context, Result};
use olrow_flow::ExtractMode;
use olrow_tech::Template;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};


/// What a cell's simulation is and what it must show.
#[derive(Clone, Copy, Debug)]
pub enum Test {
    /// Static logic: input pin, output pin, output inverted?
    Logic { input: &'static str, output: &'static str, inverting: bool },
    /// Tie cell: output pin and its level (true = high).
    Tie { output: &'static str, high: bool },
    /// Decap: measured capacitance must exceed `min_ff`.
    Decap { min_ff: f64 },
    /// No logic: supply current must stay under `max_na`.
    Leak { max_na: f64 },
}

/// The test of each helper cell, by name stem.
pub const TESTS: &[(&str, Test)] = &[
    ("inv_1", Test::Logic { input: "A", output: "Y", inverting: true }),
    ("buf_1", Test::Logic { input: "A", output: "X", inverting: false }),
    ("inv_2", Test::Logic { input: "A", output: "Y", inverting: true }),
    ("inv_4", Test::Logic { input: "A", output: "Y", inverting: true }),
    ("buf_2", Test::Logic { input: "A", output: "X", inverting: false }),
    ("buf_4", Test::Logic { input: "A", output: "X", inverting: false }),
    ("tiehi_1", Test::Tie { output: "HI", high: true }),
    ("tielo_1", Test::Tie { output: "LO", high: false }),
    // Decaps: at least half the oxide capacitance of their gates (gate area x 8.4 fF/um^2, tox
    // 4.1 nm; decap_4 1.0 um^2, decap_8 2.0 um^2): a tie pair that powered up with both devices
    // off keeps little more than its overlap capacitance (a one-pair decap_8 of 2.4 um gates:
    // 4.9 fF of ~35).
    ("decap_4", Test::Decap { min_ff: 4.0 }),
    ("decap_8", Test::Decap { min_ff: 8.0 }),
    ("tap_2", Test::Leak { max_na: 1.0 }),
    ("fill_1", Test::Leak { max_na: 1.0 }),
    ("fill_2", Test::Leak { max_na: 1.0 }),
    ("fill_4", Test::Leak { max_na: 1.0 }),
];

/// Logic levels: asserted output beyond 90 % of the supply, the other under 10 %.
const SWING: f64 = 0.9;
/// Tie levels: unloaded within 1 % of the rail; under a 10 uA DC load towards the other
/// rail within 5 % of it (the pull-up's on-resistance, ~5 kohm at ss, drops ~60 mV).
const TIE_UNLOADED: f64 = 0.99;
const TIE_LOADED: f64 = 0.95;
const VSTEP: f64 = 0.05;
/// Decap: the supply current before the step, under which the cell is at rest (as the leak bound).
const SETTLED_NA: f64 = 1.0;


fn template(name: &str) -> Result<String> {
    let p = olrow_tech::root().join("bench").join(name);
    std::fs::read_to_string(&p).with_context(|| format!("reading bench template {}", p.display()))
}


fn deck_name(t: Test) -> &'static str {
    match t {
        Test::Logic { .. } => "static_tran.sp",
        Test::Tie { .. } => "tie_dc.sp",
        Test::Decap { .. } => "decap_c.sp",
        Test::Leak { .. } => "leak_dc.sp",
    }
}

fn pins(t: Test) -> Vec<(&'static str, &'static str)> {
    let mut p = vec![("VPWR", "VPWR"), ("VGND", "VGND"), ("VPC", "VPC")];
    match t {
        Test::Logic { input, output, .. } => p.extend([(input, "IN"), (output, "OUT")]),
        Test::Tie { output, .. } => p.push((output, "OUT")),
        _ => {}
    }
    p
}

/// Judges one corner's measurements: (pass, detail).
fn judge(t: Test, vdd: f64, m: &BTreeMap<String, f64>) -> Result<(bool, String)> {
    let g = |k: &str| m.get(k).copied().ok_or_else(|| anyhow!("no measurement {k}"));
    Ok(match t {
        Test::Logic { inverting, .. } => {
            let (hi_in, lo_in) = (g("v_in_high")?.min(g("v_in_high2")?), g("v_in_low")?.max(g("v_in_low2")?));
            let (hi_in_max, lo_in_min) = (g("v_in_high")?.max(g("v_in_high2")?), g("v_in_low")?.min(g("v_in_low2")?));
            let ok = if inverting {
                hi_in_max < (1.0 - SWING) * vdd && lo_in_min > SWING * vdd
            } else {
                hi_in > SWING * vdd && lo_in < (1.0 - SWING) * vdd
            };
            let d = format!(
                "out {:.3}/{:.3} V with input high, {:.3}/{:.3} V low; tpd {:.1}/{:.1} ps",
                g("v_in_high")?, g("v_in_high2")?, g("v_in_low")?, g("v_in_low2")?,
                g("tpd_in_rise")? * 1e12, g("tpd_in_fall")? * 1e12
            );
            (ok, d)
        }
        Test::Tie { high, .. } => {
            let (v0, v1) = (g("v_unloaded")?, g("v_out")?);
            let within = |v: f64, k: f64| if high { v > k * vdd } else { v < (1.0 - k) * vdd };
            let ok = within(v0, TIE_UNLOADED) && within(v1, TIE_LOADED);
            (ok, format!("output {v0:.4} V unloaded (bound 1 % of the rail), {v1:.4} V at 10 uA (bound 5 %)"))
        }
        Test::Decap { min_ff } => {
            // The step's charge less the charge of an equal window before it (leakage).
            let c = -(g("q_step")? - g("q_before")?) / VSTEP * 1e15;
            let i = g("i_settled")?.abs() * 1e9;
            let ok = c > min_ff && i < SETTLED_NA;
            (ok, format!("C = {c:.2} fF (bound > {min_ff} fF); |I(VPWR)| before the step {i:.4} nA (bound < {SETTLED_NA} nA: at rest)"))
        }
        Test::Leak { max_na } => {
            let i = g("i_vpwr")?.abs() * 1e9;
            (i < max_na, format!("|I(VPWR)| = {i:.4} nA (bound < {max_na} nA)"))
        }
    })
}

/// The digital twin of bench/static_tran.sp for the Verilog model: the input's 50 % crossings
/// (ns, level) of `PULSE(0 VDD 1n 100p 100p 4.9n 10n)` and the sampled measurements (name, ns).
const STATIC_EDGES: [(f64, bool); 4] = [(1.05, true), (6.05, false), (11.05, true), (16.05, false)];
const STATIC_SAMPLES: [(&str, f64); 4] = [("v_in_high", 5.5), ("v_in_low", 10.5), ("v_in_high2", 15.5), ("v_in_low2", 20.5)];
/// bench/tie_dc.sp: the output unloaded and under the DC load.
const TIE_SAMPLES: [(&str, f64); 2] = [("v_unloaded", 9.0), ("v_out", 20.0)];

/// The model stimulus of a cell with logic and the measurement behind each sample.
fn model_stimulus(t: Test) -> Option<(crate::model::Stimulus, Vec<&'static str>)> {
    let mut s = crate::model::Stimulus::default();
    let samples: &[(&str, f64)] = match t {
        Test::Logic { input, output, .. } => {
            s.inputs.push(input.into());
            s.outputs.push(output.into());
            s.events = STATIC_EDGES.iter().map(|&(t, v)| (t, input.to_string(), v)).collect();
            &STATIC_SAMPLES
        }
        Test::Tie { output, .. } => {
            s.outputs.push(output.into());
            &TIE_SAMPLES
        }
        _ => return None,
    };
    s.samples = samples.iter().map(|x| x.1).collect();
    Some((s, samples.iter().map(|x| x.0).collect()))
}

/// Runs the committed Verilog model of `cell` on the bench's input events and compares it
/// with one corner's measurements (digitized against the supply): None for cells without logic.
fn static_model_check(t: Test, cell: &str, vdd: f64, m: &BTreeMap<String, f64>, dir: &Path) -> Option<Result<(bool, String)>> {
    let (s, keys) = model_stimulus(t)?;
    Some((|| {
        let spice = keys.iter().map(|k| m.get(*k).map(|v| vec![crate::model::digitize(*v, vdd)]).ok_or_else(|| anyhow!("no measurement {k}"))).collect::<Result<Vec<_>>>()?;
        let model = crate::model::simulate(&crate::model::model_path(&olrow_tech::root(), cell), cell, &s, dir)?;
        let c = crate::model::compare(&spice, &model)?;
        let labels: Vec<String> = keys.iter().map(|k| k.to_string()).collect();
        Ok((c.pass(), c.detail(&s.outputs, &labels)))
    })())
}

/// Extracts the placement with R and C, then simulates it at every corner; returns the
/// corner outcomes and, for cells with logic, the comparisons with the Verilog model.
fn simulate(placements: &Path, cell: &str, t: Test, work: &Path) -> Result<(Vec<Outcome>, Vec<Result<(bool, String)>>)> {
    let top = format!("tb_{cell}");
    let net = olrow_flow::extract(placements, &top, work, ExtractMode::Rc, false)?;
    let dut = olrow_flow::instance_by_pins("Xdut", &net, &top, &pins(t))?;
    let (mut out, mut models) = (vec![], vec![]);
    for (corner, temp, vdd) in CORNERS {
        let vars: BTreeMap<&str, String> = [
            ("CELL", cell.to_string()),
            ("CORNER", corner.to_string()),
            ("LIB", olrow_flow::combined_lib().display().to_string()),
            ("NETLIST", net.display().to_string()),
            ("TEMP", temp.to_string()),
            ("VDD", vdd.to_string()),
            ("VHALF", (vdd / 2.0).to_string()),
            ("VSTEP", (vdd + VSTEP).to_string()),
            // The load pulls towards the other rail: out of a high output, into a low one.
            ("ILOAD", if matches!(t, Test::Tie { high: true, .. }) { "OUT 0".into() } else { "0 OUT".into() }),
            ("DUT", dut.clone()),
        ]
        .into_iter()
        .collect();
        let deck = render(&template(deck_name(t))?, &vars).with_context(|| format!("bench {} for {cell}", deck_name(t)))?;
        let dir = work.join(format!("{cell}_{corner}"));
        olrow_flow::spice_init(&dir)?;
        let path = dir.join(deck_name(t));
        std::fs::write(&path, deck)?;
        let m = olrow_flow::ngspice(&path, &dir)?;
        let (pass, detail) = judge(t, vdd, &m).with_context(|| format!("{}", path.display()))?;
        if let Some(r) = static_model_check(t, cell, vdd, &m, &dir.join("model")) {
            models.push(r.map(|(p, d)| (p, format!("{corner}: {d}"))));
        }
        let mut o = Outcome::new(&format!("sim_{corner}"), cell, pass, detail);
        o.values = m.into_iter().collect();
        out.push(o);
    }
    Ok((out, models))
}

/// The PFAL truth-table bench on the RC-extracted placement of `cell`, both corners, and the
/// same runs against the Verilog model: outcomes `pfal_truth` and `sim_model`.
fn pfal_on_layout(placements: &Path, cell: &'static crate::pfal::Cell, name: &str, work: &Path) -> Vec<Outcome> {
    let top = format!("tb_{name}");
    let runs: Vec<Result<crate::pfal::CornerRun>> = match olrow_flow::extract(placements, &top, work, ExtractMode::Rc, false) {
        Ok(net) => CORNERS
            .iter()
            .map(|&c| crate::pfal::run_corner(cell, &net, &top, c, name, work))
            .collect(),
        Err(e) => vec![Err(e)],
    };
    let model = runs.iter().map(|r| match r {
        Ok(c) => crate::pfal::model_check(cell, name, c, &work.join(format!("{name}_{}_model", c.corner))),
        Err(e) => Err(anyhow!("no ngspice run to compare: {e:#}")),
    });
    let model = model_outcome(name, model.collect());
    vec![crate::pfal::outcome(cell, name, &runs), model]
}


/// The PFAL bench on a damaged copy of `name` (written between taps into `placements`):
/// the `pfal_truth` and `sim_model` outcomes.
pub fn pfal_damaged(placements: &Path, name: &str, work: &Path) -> Result<Vec<Outcome>> {
    let stem = name.rsplit("__").next().unwrap_or(name);
    let cell = crate::pfal::find(stem).ok_or_else(|| anyhow!("{name} is not a PFAL cell with a bench"))?;
    Ok(pfal_on_layout(placements, cell, name, work))
}

/// The reversible bench on a damaged copy of `name` (written between taps into `placements`).
pub fn rpfal_damaged(placements: &Path, name: &str, work: &Path) -> Result<Vec<Outcome>> {
    let (t, _) = olrow_tech::ours()?;
    let cell = crate::rpfal::cells(&t)?.into_iter().find(|c| c.name == name).ok_or_else(|| anyhow!("{name} is not a reversible PFAL cell"))?;
    Ok(crate::rpfal::on_layout(placements, &cell, work))
}

/// One job per simulated cell (extraction, then both corners).
pub fn jobs<'a>(t: &Template, w: &Written, work: &Path) -> Vec<Job<'a, Vec<Outcome>>> {
    let mut out: Vec<Job<Vec<Outcome>>> = vec![];
    match crate::rpfal::cells(t) {
        Ok(cells) => {
            for cell in cells.into_iter().filter(|c| w.cells.contains(&c.name)) {
                let (g, wk) = (w.placements.clone(), work.to_path_buf());
                out.push((format!("rpfal {}", cell.name), Box::new(move || crate::rpfal::on_layout(&g, &cell, &wk))));
            }
        }
        Err(e) => out.push(("rpfal sources".into(), Box::new(move || vec![Outcome::new("rpfal_truth", "sources", false, format!("{e:#}"))]))),
    }
    for cell in crate::pfal::CELLS {
        let name = olrow_gen::cell_name(t, cell.stem);
        if w.cells.contains(&name) {
            let (g, wk) = (w.placements.clone(), work.to_path_buf());
            out.push((format!("pfal {name}"), Box::new(move || pfal_on_layout(&g, cell, &name, &wk))));
        }
    }
    for (stem, test) in TESTS {
        let cell = olrow_gen::cell_name(t, stem);
        if !w.cells.contains(&cell) {
            continue;
        }
        let (g, wk): (PathBuf, PathBuf) = (w.placements.clone(), work.to_path_buf());
        let test = *test;
        out.push((
            format!("sim {cell}"),
            Box::new(move || {
                // Corner outcomes are joined into one per check.
                match simulate(&g, &cell, test, &wk) {
                    Ok((v, models)) => {
                        let pass = v.iter().all(|o| o.pass);
                        let detail = v.iter().map(|o| format!("{}: {}", o.check, o.detail)).collect::<Vec<_>>().join(" | ");
                        let mut o = Outcome::new("sim", &cell, pass, detail);
                        for c in v {
                            o.values.extend(c.values.into_iter().map(|(k, x)| (format!("{}.{k}", c.check), x)));
                        }
                        let model = (!models.is_empty()).then(|| model_outcome(&cell, models));
                        std::iter::once(o).chain(model).collect()
                    }
                    Err(e) => vec![Outcome::new("sim", &cell, false, format!("{e:#}"))],
                }
            }),
        ));
    }
    out
}

#[cfg(test)]
mod unit {
    use super::*;

    /// The model stimulus mirrors the bench text: a changed deck must change the twin too.
    #[test]
    fn model_twins_match_the_benches() {
        let st = template("static_tran.sp").unwrap();
        assert!(st.contains("Vin IN 0 PULSE(0 {{VDD}} 1n 100p 100p 4.9n 10n)"), "static_tran.sp input changed");
        for (k, t) in STATIC_SAMPLES {
            assert!(st.contains(&format!(".meas tran {k} FIND v(OUT) AT={t}n")), "{k} at {t} ns");
        }
        let tie = template("tie_dc.sp").unwrap();
        for (k, t) in TIE_SAMPLES {
            assert!(tie.contains(&format!(".meas tran {k} FIND v(OUT) AT={t}n")), "{k} at {t} ns");
        }
        let (s, keys) = model_stimulus(Test::Logic { input: "A", output: "Y", inverting: true }).unwrap();
        assert_eq!((s.events.len(), s.samples.len(), keys.len()), (4, 4, 4));
        assert!(model_stimulus(Test::Leak { max_na: 1.0 }).is_none());
    }

    /// The decap's capacitance is the step's charge less the window before it, and a cell
    /// still drawing current before the step (a tie pair resolving late) fails: the old
    /// measurement read such a decap_4 at tt as 194 fF (these are its charges, fC); so does a
    /// decap whose pair rests in the wrong state (under its bound).
    #[test]
    fn decap_needs_a_settled_supply() {
        let deck = template("decap_c.sp").unwrap();
        for k in ["q_step", "q_before", "i_settled"] {
            assert!(deck.contains(&format!(".meas tran {k} ")), "{k} measured");
        }
        let m = |q: f64, qb: f64, i: f64| BTreeMap::from([("q_step".to_string(), q), ("q_before".to_string(), qb), ("i_settled".to_string(), i)]);
        let t = Test::Decap { min_ff: 1.0 };
        let (ok, d) = judge(t, 1.8, &m(-0.5404e-15, -0.0002e-15, -1.8e-14)).unwrap();
        assert!(ok && d.starts_with("C = 10.80 fF"), "{d}");
        let (late, d) = judge(t, 1.8, &m(-9.681e-15, -0.4e-15, -3.7e-8)).unwrap();
        assert!(!late, "a pair resolving during the windows must fail: {d}");
        // A decap_8 of one pair of 2.4 um gates powered up with both devices off: 4.9 fF.
        let d8 = TESTS.iter().find(|x| x.0 == "decap_8").unwrap().1;
        let (off, d) = judge(d8, 1.8, &m(-2.458e-16, -1.8e-19, -1.75e-11)).unwrap();
        assert!(!off, "a pair at rest in the wrong state must fail: {d}");
    }
}
