//! The PFAL cells under the pfet_01v8 pull-up variant (template `pfal_pullup = "pfet"`, the
//! product's requirement; the library ships "pfet_lvt"), and reports/pullup.md against what
//! this test measures.
//!
//! Every PFAL cell is drawn from its committed source under the committed template (lvt) and
//! under a copy of it with that one parameter changed (pfet). Under pfet each cell between taps
//! is clean in Magic DRC (full) and the kit's KLayout deck, matches its hand-written CDL as the
//! variant reads it (LVS, the cell alone), passes the PFAL bench on its RC-extracted layout at
//! tt, ss and ff unless UNMET.md's pull-up row names it as failing (`<cell> fails`; the report's
//! table then states its vector counts), and has its energy at two VPC ramps measured (the
//! characterization's deck).
//! Under lvt the bench runs at every corner (the report's lvt margins); the lvt energies at two
//! ramps are the committed characterization's. Every number of the report's two tables
//! (pfet per cell; both variants side by side) must equal the measurement (within its rounding).
//! The damaged copy tests/cases/pullup_pxor3_1_no_diodes.sym (pxor3_1 without the variant's
//! discharge diodes) must fail both LVS against the variant's CDL and the bench, with a wrong
//! output. Its own test binary: it sets OLROW_TEMPLATE for the whole process (after the lvt
//! runs, which read the committed template).

use olrow_signoff::{jobs, layout, pfal, sims::CORNERS};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The two VPC ramps (ns) of the report's energy columns, at the sweep's load, tt.
const RAMPS_NS: [f64; 2] = [2.5, 10.0];

/// A copy of the committed template with `pfal_pullup = "pfet"`, under build/.
fn pfet_template(root: &Path) -> PathBuf {
    let text = std::fs::read_to_string(root.join("tech/olrow_pfal.toml")).unwrap();
    let line = text.lines().find(|l| l.starts_with("pfal_pullup")).expect("the template names its pull-up");
    let pfet = text.replace(line, "pfal_pullup = \"pfet\"");
    let p = root.join("build/test_pullup/olrow_pfal_pfet.toml");
    std::fs::create_dir_all(p.parent().unwrap()).unwrap();
    std::fs::write(&p, pfet).unwrap();
    p
}

struct Run {
    label: String,
    width_um: f64,
    /// Both DRC tools on the placement between taps: clean, or the findings.
    drc: Result<(), String>,
    lvs: Result<bool, String>,
    corners: Vec<anyhow::Result<pfal::CornerRun>>,
    /// Energy per cycle (fJ) at `RAMPS_NS`, when asked for.
    ramps: Option<anyhow::Result<Vec<f64>>>,
}

impl Run {
    fn corner(&self, c: &str) -> &pfal::CornerRun {
        self.corners.iter().flatten().find(|r| r.corner == c).unwrap_or_else(|| panic!("{}: no {c} run", self.label))
    }
}

fn drc(gds: &Path, top: &str, wk: &Path) -> Result<(), String> {
    [olrow_signoff::magic_drc(gds, top, &wk.join("drc_magic")), olrow_signoff::klayout_drc(gds, top, &wk.join("drc_klayout"))]
        .into_iter()
        .map(|o| match o {
            Ok(o) if o.pass => Ok(()),
            Ok(o) => Err(format!("{}: {}", o.check, o.detail)),
            Err(e) => Err(format!("{e:#}")),
        })
        .collect::<Result<Vec<()>, String>>()
        .map(|_| ())
}

/// Draws `src` as cell `stem` under the template in use; with `full`, DRC between taps, LVS of
/// the cell alone against the variant's CDL and the energy at `RAMPS_NS`; the bench at every
/// corner on the RC-extracted placement.
fn run(stem: &'static str, src: PathBuf, label: String, work: PathBuf, full: bool) -> Run {
    let (t, r) = olrow_tech::ours().unwrap();
    let cell = pfal::find(stem).unwrap();
    let name = olrow_gen::cell_name(&t, stem);
    let wk = work.join(&label);
    let (gds, top, width) = match layout::write_source(&t, &r, &src, &name, &wk) {
        Ok(x) => x,
        Err(e) => return Run { label, width_um: 0.0, drc: Err(format!("{e:#}")), lvs: Err(format!("{e:#}")), corners: vec![], ramps: None },
    };
    let (drc, lvs) = if full {
        let cdl = olrow_signoff::cdl_path(&olrow_tech::root(), &t, &name);
        (drc(&gds, &top, &wk), olrow_signoff::lvs(&gds, &name, &cdl, &name, &wk.join("lvs")).map(|o| o.pass).map_err(|e| format!("{e:#}")))
    } else {
        (Ok(()), Ok(true))
    };
    let (corners, ramps) = match olrow_flow::extract(&gds, &top, &wk, olrow_flow::ExtractMode::Rc, false) {
        Ok(net) => {
            let corners = CORNERS.iter().map(|&c| pfal::run_corner(cell, &net, &top, c, &label, &wk)).collect();
            let pts: Vec<olrow_char::Point> = RAMPS_NS.iter().map(|&x| (x, olrow_char::SWEEP_LOAD_FF)).collect();
            let ramps = full.then(|| {
                olrow_char::run_points(olrow_char::Kind::Pfal(cell), &name, &net, &top, CORNERS[0], &pts, pts.len(), &wk.join("ramps"))
                    .map(|d| (0..pts.len()).map(|i| d.arcs.iter().map(|a| a.energy_fj[i][0]).sum::<f64>() / d.arcs.len() as f64).collect())
            });
            (corners, ramps)
        }
        Err(e) => (vec![Err(e)], None),
    };
    Run { label, width_um: width as f64 / 1000.0, drc, lvs, corners, ramps }
}

/// Runs every PFAL cell's committed source (and, if given, the damaged copy) under the template
/// in use.
fn run_all(root: &Path, work: &Path, full: bool, damaged: Option<PathBuf>) -> Vec<Run> {
    let (t, _) = olrow_tech::ours().unwrap();
    let mut js: Vec<jobs::Job<Run>> = vec![];
    for cell in pfal::CELLS {
        let (s, w) = (root.join("cells").join(cell.stem).join(format!("{}.toml", olrow_gen::cell_name(&t, cell.stem))), work.to_path_buf());
        js.push((format!("pullup {} {}", t.devices.pfal_pullup, cell.stem), Box::new(move || run(cell.stem, s, cell.stem.to_string(), w, full))));
    }
    if let Some(d) = damaged {
        let w = work.to_path_buf();
        js.push(("pullup damaged".into(), Box::new(move || run("pxor3_1", d, "pxor3_1_no_diodes".into(), w, true))));
    }
    jobs::run_all("pullup", js).into_iter().map(|(_, r)| r).collect()
}

/// The rows of the Markdown table whose header line starts with `header`, cells trimmed.
fn table(md: &str, header: &str) -> Vec<Vec<String>> {
    let lines: Vec<&str> = md.lines().skip_while(|l| !l.starts_with(header)).skip(2).take_while(|l| l.starts_with('|')).collect();
    assert!(!lines.is_empty(), "reports/pullup.md: no table `{header}`");
    lines.iter().map(|l| l.trim().trim_matches('|').split('|').map(|c| c.trim().to_string()).collect()).collect()
}

/// The numbers of a cell such as "0.160 (ss) / 0.158 (ss)" or "1.801 / 1.601 / 1.951".
fn numbers(cell: &str) -> Vec<f64> {
    cell.split('/').map(|p| p.trim().split_whitespace().next().unwrap_or("").parse().unwrap_or_else(|_| panic!("not a number in `{cell}`"))).collect()
}

/// Checks that `stated` equals `measured` within `tol` (absolute, so a relative bound is taken
/// of the measurement's magnitude: an energy can be negative), collecting mismatches.
fn same(bad: &mut Vec<String>, what: &str, stated: f64, measured: f64, tol: f64) {
    if (stated - measured).abs() > tol {
        bad.push(format!("{what}: report {stated}, measured {measured:.4}"));
    }
}

/// The worst level margin over corners (V): min of (asserted - 90 % peak, 10 % peak - other).
fn level_margin(r: &Run) -> f64 {
    CORNERS.iter().map(|c| r.corner(c.0)).map(|c| (c.high_min - pfal::HIGH_FRAC * c.vpc_peak).min(pfal::LOW_FRAC * c.vpc_peak - c.low_max)).fold(f64::INFINITY, f64::min)
}

fn residual(r: &Run) -> f64 {
    CORNERS.iter().map(|c| r.corner(c.0).residual_max).fold(0.0, f64::max)
}

/// The committed characterization's energy at `RAMPS_NS` (tt sweep) of each PFAL cell.
fn committed_ramps(root: &Path) -> BTreeMap<String, Vec<f64>> {
    let data = olrow_char::load(root, "olrow_pfal").unwrap();
    let tt = data.iter().find(|c| c.corner == "tt").unwrap();
    tt.cells
        .iter()
        .filter(|c| !c.energy_vs_ramp.is_empty())
        .map(|c| (c.cell.rsplit("__").next().unwrap().to_string(), RAMPS_NS.iter().map(|r| c.energy_vs_ramp.iter().find(|p| p.0 == *r).expect("a sweep ramp").1).collect()))
        .collect()
}

/// Does UNMET.md's row of the pfet_01v8 pull-ups name `cell` as failing under them?
fn unmet_names(root: &Path, cell: &str) -> bool {
    let text = std::fs::read_to_string(root.join("UNMET.md")).unwrap();
    text.lines().filter(|l| l.starts_with("| PFAL pull-ups on sky130_fd_pr__pfet_01v8")).any(|l| l.contains(&format!("{cell} fails")))
}

/// An energy as the report writes it: 2 decimals from 1 fJ up, else 4.
fn fj(x: f64) -> String {
    if x.abs() >= 1.0 { format!("{x:.2}") } else { format!("{x:.4}") }
}

/// The corner of the worst value of `f` (smallest with `min`, else largest) and that value.
fn worst(r: &Run, f: impl Fn(&pfal::CornerRun) -> f64, min: bool) -> (f64, &'static str) {
    let v = CORNERS.iter().map(|c| (f(r.corner(c.0)), c.0));
    // The first corner of the extreme value (tt before ss before ff on a tie).
    v.reduce(|a, b| if (min && b.0 < a.0) || (!min && b.0 > a.0) { b } else { a }).unwrap()
}

/// The report's two tables as measured now (written to build/test_pullup/tables.md), so a
/// report that differs can be brought up to date from the run that found it.
fn tables(lvt: &[Run], pfet: &[Run], committed: &BTreeMap<String, Vec<f64>>, h: f64) -> String {
    let join = |v: Vec<String>| v.join(" / ");
    let mut a = vec!["| cell | width (um) | tt | ss | ff | asserted min tt/ss/ff (V) | other max tt/ss/ff (V) | residual tt/ss/ff (V) | energy tt/ss/ff (fJ) |".to_string(), "|---|---|---|---|---|---|---|---|---|".to_string()];
    for p in pfet {
        let n = pfal::cycles(pfal::find(&p.label).unwrap());
        let cs: Vec<&pfal::CornerRun> = CORNERS.iter().map(|c| p.corner(c.0)).collect();
        let passes: Vec<String> = cs.iter().map(|c| format!("{}/{n}", n - c.fails.len())).collect();
        a.push(format!(
            "| {} | {:.2} | {} | {} | {} | {} | {} |",
            p.label,
            p.width_um,
            passes.join(" | "),
            join(cs.iter().map(|c| format!("{:.3}", c.high_min)).collect()),
            join(cs.iter().map(|c| format!("{:.3}", c.low_max)).collect()),
            join(cs.iter().map(|c| format!("{:.3}", c.residual_max)).collect()),
            join(cs.iter().map(|c| fj(c.energy_fj)).collect())
        ));
    }
    let mut b = vec!["| cell | area lvt (um^2) | area pfet (um^2) | energy lvt 2.5 / 10 ns (fJ) | energy pfet 2.5 / 10 ns (fJ) | level margin lvt / pfet (V, worst corner) | highest residual lvt / pfet (V, corner) | bench energy tt lvt / pfet (fJ) |".to_string(), "|---|---|---|---|---|---|---|---|".to_string()];
    for (l, p) in lvt.iter().zip(pfet) {
        let margin = |r: &Run| worst(r, |c| (c.high_min - pfal::HIGH_FRAC * c.vpc_peak).min(pfal::LOW_FRAC * c.vpc_peak - c.low_max), true);
        let resid = |r: &Run| worst(r, |c| c.residual_max, false);
        let (ml, mp, rl, rp) = (margin(l), margin(p), resid(l), resid(p));
        let ramps = p.ramps.as_ref().and_then(|r| r.as_ref().ok()).cloned().unwrap_or_default();
        b.push(format!(
            "| {} | {:.2} | {:.2} | {} | {} | {:.3} ({}) / {:.3} ({}) | {:.3} ({}) / {:.3} ({}) | {} / {} |",
            p.label,
            l.width_um * h,
            p.width_um * h,
            join(committed.get(&p.label).map(|v| v.iter().map(|x| fj(*x)).collect()).unwrap_or_default()),
            join(ramps.iter().map(|x| fj(*x)).collect()),
            ml.0, ml.1, mp.0, mp.1, rl.0, rl.1, rp.0, rp.1,
            fj(l.corner("tt").energy_fj),
            fj(p.corner("tt").energy_fj)
        ));
    }
    format!("{}\n\n{}\n", a.join("\n"), b.join("\n"))
}

#[test]
fn pfal_cells_under_pfet_pullups_and_the_report() {
    let root = olrow_tech::root();
    let t0 = std::time::Instant::now();
    let work = root.join("build/test_pullup");
    // lvt first: the committed template (OLROW_TEMPLATE not set yet).
    assert_eq!(olrow_tech::ours().unwrap().0.devices.pfal_pullup, "pfet_lvt", "the committed template ships lvt pull-ups");
    let lvt = run_all(&root, &work.join("lvt"), false, None);
    std::env::set_var("OLROW_TEMPLATE", pfet_template(&root));
    assert_eq!(olrow_tech::ours().unwrap().0.devices.pfal_pullup, "pfet");
    let mut pfet = run_all(&root, &work.join("pfet"), true, Some(root.join("tests/cases/pullup_pxor3_1_no_diodes.sym")));
    let dmg = pfet.pop().unwrap();

    let mut bad = vec![];
    for (cell, (l, p)) in pfal::CELLS.iter().zip(lvt.iter().zip(&pfet)) {
        for (v, r) in [("lvt", l), ("pfet", p)] {
            let o = pfal::outcome(cell, &r.label, &r.corners);
            let ok = o.pass && r.lvs == Ok(true) && r.drc.is_ok();
            eprintln!("{} {} ({v}, {:.2} um): drc {:?}; lvs {:?}; ramps {:?}; {}", if ok { "PASS" } else { "FAIL" }, r.label, r.width_um, r.drc, r.lvs, r.ramps.as_ref().map(|x| x.as_ref().map_err(|e| format!("{e:#}"))), o.detail);
            // The shipped (lvt) cells pass everything; under pfet, DRC and LVS always, and a
            // bench failure only where UNMET.md's pull-up row names the cell (the variant's
            // requirement is a figure not met yet: issue 15).
            let bench_only = v == "pfet" && r.lvs == Ok(true) && r.drc.is_ok();
            if !ok && !(bench_only && unmet_names(&root, &r.label)) {
                bad.push(format!("{} fails under {v}", r.label));
            }
        }
    }
    let cell = pfal::find("pxor3_1").unwrap();
    eprintln!("damaged {}: lvs {:?}", dmg.label, dmg.lvs);
    for c in dmg.corners.iter() {
        eprintln!("damaged {}: {}", dmg.label, c.as_ref().expect("the damaged copy must simulate").detail(cell));
    }
    assert_eq!(dmg.lvs, Ok(false), "pxor3_1 without its diodes must not match the pfet variant's CDL");
    assert!(dmg.corners.iter().flatten().any(|c| c.fails.iter().any(|f| f.wrong)), "pxor3_1 without its diodes gave no wrong output under pfet pull-ups");
    eprintln!("pull-up test runs: {:.1} s", t0.elapsed().as_secs_f64());
    assert!(bad.is_empty(), "PFAL cells failing: {bad:?}");

    // The report against the measurements.
    let committed = committed_ramps(&root);
    let h = (olrow_tech::ours().unwrap().0.site.height) as f64 / 1000.0;
    let measured = tables(&lvt, &pfet, &committed, h);
    std::fs::write(work.join("tables.md"), &measured).unwrap();
    eprintln!("measured tables (also {}):\n{measured}", work.join("tables.md").display());
    let md = std::fs::read_to_string(root.join("reports/pullup.md")).unwrap();
    let by = |runs: &[Run], s: &str| runs.iter().position(|r| r.label == s).unwrap_or_else(|| panic!("reports/pullup.md: no cell {s}"));
    let rows = table(&md, "| cell | width (um) | tt | ss | ff |");
    assert_eq!(rows.len(), pfal::CELLS.len(), "one pfet row per PFAL cell");
    for row in &rows {
        let p = &pfet[by(&pfet, &row[0])];
        same(&mut bad, &format!("{} width", row[0]), numbers(&row[1])[0], p.width_um, 0.005);
        for (k, c) in CORNERS.iter().enumerate() {
            let m = p.corner(c.0);
            let n = pfal::cycles(pfal::find(&row[0]).unwrap());
            if row[2 + k] != format!("{}/{n}", n - m.fails.len()) {
                bad.push(format!("{} {}: report {}, measured {}/{n}", row[0], c.0, row[2 + k], n - m.fails.len()));
            }
            same(&mut bad, &format!("{} {} asserted", row[0], c.0), numbers(&row[5])[k], m.high_min, 0.002);
            same(&mut bad, &format!("{} {} other", row[0], c.0), numbers(&row[6])[k], m.low_max, 0.002);
            same(&mut bad, &format!("{} {} residual", row[0], c.0), numbers(&row[7])[k], m.residual_max, 0.002);
            same(&mut bad, &format!("{} {} energy", row[0], c.0), numbers(&row[8])[k], m.energy_fj, 0.01 * m.energy_fj.abs());
        }
    }
    let rows = table(&md, "| cell | area lvt (um^2) | area pfet (um^2) |");
    assert_eq!(rows.len(), pfal::CELLS.len(), "one side-by-side row per PFAL cell");
    for row in &rows {
        let (l, p) = (&lvt[by(&lvt, &row[0])], &pfet[by(&pfet, &row[0])]);
        let s = &row[0];
        same(&mut bad, &format!("{s} area lvt"), numbers(&row[1])[0], l.width_um * h, 0.006);
        same(&mut bad, &format!("{s} area pfet"), numbers(&row[2])[0], p.width_um * h, 0.006);
        let ramps = p.ramps.as_ref().and_then(|r| r.as_ref().ok()).cloned().unwrap_or_default();
        for k in 0..RAMPS_NS.len() {
            same(&mut bad, &format!("{s} energy lvt at {} ns (committed characterization)", RAMPS_NS[k]), numbers(&row[3])[k], committed[s.as_str()][k], 0.01 * committed[s.as_str()][k].abs());
            same(&mut bad, &format!("{s} energy pfet at {} ns", RAMPS_NS[k]), numbers(&row[4])[k], ramps.get(k).copied().unwrap_or(f64::NAN), 0.01 * ramps.get(k).copied().unwrap_or(0.0).abs());
        }
        let (ml, mp) = (numbers(&row[5]), numbers(&row[6]));
        same(&mut bad, &format!("{s} level margin lvt"), ml[0], level_margin(l), 0.002);
        same(&mut bad, &format!("{s} level margin pfet"), ml[1], level_margin(p), 0.002);
        same(&mut bad, &format!("{s} residual lvt"), mp[0], residual(l), 0.002);
        same(&mut bad, &format!("{s} residual pfet"), mp[1], residual(p), 0.002);
        let e = numbers(&row[7]);
        same(&mut bad, &format!("{s} bench energy tt lvt"), e[0], l.corner("tt").energy_fj, 0.01 * l.corner("tt").energy_fj.abs());
        same(&mut bad, &format!("{s} bench energy tt pfet"), e[1], p.corner("tt").energy_fj, 0.01 * p.corner("tt").energy_fj.abs());
    }
    eprintln!("pull-up test: {:.1} s", t0.elapsed().as_secs_f64());
    assert!(bad.is_empty(), "reports/pullup.md differs from the measurement:\n{}", bad.join("\n"));
}
