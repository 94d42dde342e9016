//! The PFAL cells under the pfet_01v8 pull-up variant (template `pfal_pullup = "pfet"`, the
//! product's requirement; the library ships "pfet_lvt"): every PFAL cell drawn from its source
//! under a copy of the committed template with that one parameter changed, between taps, is
//! clean in Magic DRC (full) and the kit's KLayout deck, matches its hand-written CDL as that
//! variant reads it (LVS, the cell alone) and passes the PFAL bench on its RC-extracted layout
//! at tt, ss and ff. The damaged copy
//! tests/cases/pullup_pxor3_1_no_diodes.sym (pxor3_1 without the variant's discharge diodes)
//! must fail both: LVS against the variant's CDL, and the bench with a wrong output.
//! Its own test binary: it sets OLROW_TEMPLATE for the whole process.

use olrow_signoff::{jobs, layout, pfal, sims::CORNERS};
use std::path::{Path, PathBuf};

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
    /// Both DRC tools on the placement between taps: clean, or the findings.
    drc: Result<(), String>,
    lvs: Result<bool, String>,
    corners: Vec<anyhow::Result<pfal::CornerRun>>,
}

/// Draws `src` as cell `stem`, LVS of the cell alone against the variant's CDL, then the bench
/// at every corner on the RC-extracted placement.
fn run(stem: &'static str, src: PathBuf, label: String, work: PathBuf) -> Run {
    let (t, r) = olrow_tech::ours().unwrap();
    let cell = pfal::find(stem).unwrap();
    let name = olrow_gen::cell_name(&t, stem);
    let wk = work.join(&label);
    let drawn = layout::write_source(&t, &r, &src, &name, &wk);
    let (gds, top, _) = match drawn {
        Ok(x) => x,
        Err(e) => return Run { label, drc: Err(format!("{e:#}")), lvs: Err(format!("{e:#}")), corners: vec![] },
    };
    let drc = [olrow_signoff::magic_drc(&gds, &top, &wk.join("drc_magic")), olrow_signoff::klayout_drc(&gds, &top, &wk.join("drc_klayout"))]
        .into_iter()
        .map(|o| match o {
            Ok(o) if o.pass => Ok(()),
            Ok(o) => Err(format!("{}: {}", o.check, o.detail)),
            Err(e) => Err(format!("{e:#}")),
        })
        .collect::<Result<Vec<()>, String>>()
        .map(|_| ());
    let cdl = olrow_signoff::cdl_path(&olrow_tech::root(), &t, &name);
    let lvs = olrow_signoff::lvs(&gds, &name, &cdl, &name, &wk.join("lvs")).map(|o| o.pass).map_err(|e| format!("{e:#}"));
    let corners = match olrow_flow::extract(&gds, &top, &wk, olrow_flow::ExtractMode::Rc, false) {
        Ok(net) => CORNERS.iter().map(|&c| pfal::run_corner(cell, &net, &top, c, &label, &wk)).collect(),
        Err(e) => vec![Err(e)],
    };
    Run { label, drc, lvs, corners }
}

#[test]
fn pfal_cells_under_pfet_pullups() {
    let root = olrow_tech::root();
    std::env::set_var("OLROW_TEMPLATE", pfet_template(&root));
    let (t, _) = olrow_tech::ours().unwrap();
    assert_eq!(t.devices.pfal_pullup, "pfet");
    let work = root.join("build/test_pullup");
    let t0 = std::time::Instant::now();
    let src = |stem: &str| root.join("cells").join(stem).join(format!("{}.toml", olrow_gen::cell_name(&t, stem)));
    let mut js: Vec<jobs::Job<Run>> = vec![];
    for cell in pfal::CELLS {
        let (s, w) = (src(cell.stem), work.clone());
        js.push((format!("pullup pfet {}", cell.stem), Box::new(move || run(cell.stem, s, cell.stem.to_string(), w))));
    }
    let damaged = root.join("tests/cases/pullup_pxor3_1_no_diodes.sym");
    let w = work.clone();
    js.push(("pullup pfet damaged".into(), Box::new(move || run("pxor3_1", damaged, "pxor3_1_no_diodes".into(), w))));
    let mut res: Vec<Run> = jobs::run_all("pullup", js).into_iter().map(|(_, r)| r).collect();
    let dmg = res.pop().unwrap();

    let mut bad = vec![];
    for (cell, r) in pfal::CELLS.iter().zip(&res) {
        let o = pfal::outcome(cell, &r.label, &r.corners);
        let ok = o.pass && r.lvs == Ok(true) && r.drc.is_ok();
        eprintln!("{} {} (pfet): drc {:?}; lvs {:?}; {}", if ok { "PASS" } else { "FAIL" }, r.label, r.drc, r.lvs, o.detail);
        if !ok {
            bad.push(r.label.clone());
        }
    }
    let cell = pfal::find("pxor3_1").unwrap();
    eprintln!("damaged {}: lvs {:?}", dmg.label, dmg.lvs);
    assert_eq!(dmg.lvs, Ok(false), "pxor3_1 without its diodes must not match the pfet variant's CDL");
    let wrong = dmg.corners.iter().any(|c| c.as_ref().is_ok_and(|c| c.fails.iter().any(|f| f.wrong)));
    for c in &dmg.corners {
        let c = c.as_ref().expect("the damaged copy must simulate");
        eprintln!("damaged {}: {}", dmg.label, c.detail(cell));
    }
    assert!(wrong, "pxor3_1 without its diodes gave no wrong output under pfet pull-ups");
    eprintln!("pull-up test: {:.1} s", t0.elapsed().as_secs_f64());
    assert!(bad.is_empty(), "PFAL cells failing under pfet pull-ups: {bad:?}");
}
