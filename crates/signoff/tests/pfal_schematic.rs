//! Every PFAL cell's hand-written schematic passes its truth table at tt, ss and ff under the
//! four-phase bench; the AND-XOR with its C and A input rails exchanged
//! (tests/cases/olrow_pfal__pandxor_1_swapped_ca.cdl) fails it with a wrong output, and the
//! PFAL -> static cell with its sampling unclocked (tests/cases/olrow_pfal__p2s_1_unclocked.cdl)
//! fails its held samples.
//! All runs (cells x corners, plus the damaged copy) go through one parallel job pool.

use olrow_signoff::{jobs, pfal, sims::CORNERS};

#[test]
fn pfal_schematics_and_swapped_andxor() {
    let (t, _) = olrow_tech::ours().unwrap();
    let root = olrow_tech::root();
    let lib = t.library.name.clone();
    let work = root.join("build/test_pfal_schematic");
    let t0 = std::time::Instant::now();

    let mut js = vec![];
    for cell in pfal::CELLS {
        let name = format!("{lib}__{}", cell.stem);
        for &c in CORNERS.iter() {
            js.push(pfal::corner_job(cell, pfal::schematic(&root, &lib, cell.stem), name.clone(), c, name.clone(), work.clone()));
        }
    }
    let andxor = pfal::find("pandxor_1").unwrap();
    let damaged = root.join("tests/cases/olrow_pfal__pandxor_1_swapped_ca.cdl");
    let dname = format!("{lib}__pandxor_1");
    for &c in CORNERS.iter() {
        js.push(pfal::corner_job(andxor, damaged.clone(), dname.clone(), c, "swapped_ca".into(), work.clone()));
    }
    let p2s = pfal::find("p2s_1").unwrap();
    let unclocked = root.join("tests/cases/olrow_pfal__p2s_1_unclocked.cdl");
    for &c in CORNERS.iter() {
        js.push(pfal::corner_job(p2s, unclocked.clone(), format!("{lib}__p2s_1"), c, "p2s_unclocked".into(), work.clone()));
    }
    let mut res = jobs::run_all("pfal test", js).into_iter().map(|(_, r)| r);

    let mut bad = vec![];
    for cell in pfal::CELLS {
        let runs: Vec<_> = CORNERS.iter().map(|_| res.next().unwrap()).collect();
        let o = pfal::outcome(cell, &format!("{lib}__{}", cell.stem), &runs);
        eprintln!("{} {}: {}", if o.pass { "PASS" } else { "FAIL" }, o.target, o.detail);
        if !o.pass {
            bad.push(o.target.clone());
        }
    }

    // The damaged copy: it must run, and fail the truth table with a wrong output (not a weak
    // level, not a crash) at every corner, and only on vectors where C and A differ.
    for r in res.by_ref().take(CORNERS.len()) {
        let r = r.expect("the damaged copy must simulate");
        eprintln!("damaged swapped_ca: {}", r.detail(andxor));
        assert!(!r.pass(), "swapped C/A AND-XOR passed the truth table at {}", r.corner);
        assert!(r.fails.iter().any(|f| f.wrong), "swapped C/A AND-XOR failed only on levels at {}: {}", r.corner, r.detail(andxor));
        for f in &r.fails {
            assert_ne!(f.vector[0], f.vector[2], "a vector with A = C cannot differ under a C/A swap: {}", r.detail(andxor));
        }
    }
    // The unclocked sampler: each held sample (y_l, just before VPC rises again) already shows
    // the next vector, at every corner.
    for r in res {
        let r = r.expect("the unclocked p2s_1 must simulate");
        eprintln!("damaged p2s_unclocked: {}", r.detail(p2s));
        assert!(!r.pass(), "the unclocked p2s_1 passed at {}", r.corner);
        assert!(r.fails.iter().any(|f| (f.y_l > 0.5 * r.vdd) != f.expect), "the unclocked p2s_1 failed, but not on a held sample, at {}: {}", r.corner, r.detail(p2s));
    }
    eprintln!("pfal schematic test: {:.1} s", t0.elapsed().as_secs_f64());
    assert!(bad.is_empty(), "PFAL schematics failing: {bad:?}");
}
