//! The routed block end to end: library built from source, OpenROAD place and route, merged
//! GDS, and every check of `olrow block`, each with its damaged copy (tests/cases/block_*.toml).

use olrow_block::flow::{BlockReport, Params};
use olrow_block::netlist::Kind;

/// Does UNMET.md hold a row on `design`'s extracted simulation (a figure not met yet)?
fn unmet_row(design: &str) -> bool {
    let text = std::fs::read_to_string(olrow_tech::root().join("UNMET.md")).unwrap();
    text.lines().any(|l| l.starts_with('|') && l.contains(&format!("`olrow probe spice {design} ")))
}

/// The library built from source into `build/test/<sub>`, then `olrow block` with `params`;
/// every stage must pass, every damaged copy of the check kinds `kinds` be caught. Only an
/// extracted simulation may fail, and only while UNMET.md has its design's row (whose figure
/// the unmet test compares with the report).
fn routed(sub: &str, params: &Params, kinds: &[&str]) -> BlockReport {
    let out = olrow_tech::root().join("build/test").join(sub);
    let (t, r) = olrow_tech::ours().unwrap();
    let w = olrow_signoff::layout::write_all(&t, &r, &out).unwrap();
    let rep = olrow_block::flow::run(&w.gds, &out, params).unwrap();
    for s in &rep.stages {
        let unmet = s.name.starts_with("extracted simulation (ngspice,") && unmet_row(&rep.design);
        assert!(s.pass || unmet, "stage `{}` failed: {}", s.name, s.detail);
        if !s.pass {
            eprintln!("stage `{}` failed, a figure of UNMET.md: {}", s.name, s.detail);
        }
    }
    assert_eq!((rep.router_drc, rep.magic_drc, rep.klayout_drc), (0, 0, 0));
    assert!(rep.lvs.contains("match uniquely"), "LVS: {}", rep.lvs);
    let ph = rep.phase.as_ref().unwrap();
    assert!(ph.per_phase.iter().all(|n| *n > 0), "a phase without instances: {:?}", ph.per_phase);
    let seen: Vec<&str> = rep.damaged.iter().map(|d| d.caught_by.as_str()).collect();
    for k in kinds {
        assert!(seen.contains(k), "no damaged copy for {k}");
    }
    for d in &rep.damaged {
        assert!(d.caught, "damaged copy {} not caught by {}: {}", d.case, d.caught_by, d.detail);
    }
    assert_eq!(rep.sta.len(), 3, "STA at tt, ss and ff: {:?}", rep.sta);
    // The extracted simulations run on the RC netlist of the flattened block (its capacitance
    // check passed, or the run would have ended).
    let n = rep.extracted.expect("the CI block is extracted");
    assert!(n.devices > 0 && n.resistors > 0 && n.capacitors > 0, "simulation netlist: {n}");
    assert!(rep.stages.iter().any(|s| s.name.starts_with("RC extraction, flattened")), "no RC extraction stage");
    check_vpc_load(&rep, &params.design().unwrap());
    assert!(rep.pass || unmet_row(&rep.design), "{} fails and UNMET.md has no row for it", rep.design);
    rep
}

/// The reversible MAJ/UMA adder: every check; the sums of the extracted block are a figure of
/// UNMET.md (issue 11: bit 0's sum fails on the extracted layout).
#[test]
fn reversible_adder_block_routes_and_passes_every_check() {
    let params = Params { kind: Kind::Reversible, ..Params::default() };
    let rep = routed("rblock", &params, &["block.phase", "block.gate", "block.sta"]);
    assert_eq!(rep.design, "olrow_radder4");
    assert!(rep.spice_vectors >= 5, "extracted simulation: {} pairs", rep.spice_vectors);
    let e = rep.spice_energy_fj.unwrap();
    assert!(e > 0.0, "energy per addition {e} fJ");
}

#[test]
fn adder_block_routes_and_passes_every_check() {
    let rep = routed("block", &Params::default(), &["block.phase", "block.gate", "block.spice", "block.sta"]);
    // The extracted block with static inputs and outputs passes at tt and ss.
    for c in ["tt", "ss"] {
        assert!(rep.stages.iter().any(|s| s.name == format!("extracted simulation (ngspice, {c})")), "no extracted simulation at {c}");
    }
    // Static in, static out: every input port is an s2p_1's, every output a static pin.
    let d = Params::default().design().unwrap();
    assert!(d.static_inputs() && d.inputs.iter().all(|p| !p.ends_with("_H") && !p.ends_with("_L")), "{:?}", d.inputs);
    assert!(d.sampled().is_empty() && !d.statics().is_empty(), "dual-rail outputs left: {:?}", d.sampled());
    for c in ["pbuf_1", "pbuf_2", "pbuf_4", "pand2_1", "por2_1", "pxor2_1", "pandxor_1", "pmaj3_1", "pxor3_1", "inv_1", "buf_1", "tiehi_1", "tielo_1", "decap_4", "s2p_1", "p2s_1"] {
        assert!(rep.cells_used.iter().any(|u| u.ends_with(c)), "{c} not in the block");
    }
}

/// The power-clock load of each phase equals, per corner, the sum over that phase's
/// power-clocked instances (PFAL and interface cells, by their sources' kind) of the Liberty's VPC capacitance
/// (read from the committed Liberty text, not the characterization data).
fn check_vpc_load(rep: &BlockReport, design: &olrow_block::netlist::Design) {
    let root = olrow_tech::root();
    assert_eq!(rep.vpc_load.len(), olrow_block::netlist::PHASES);
    for (ph, l) in rep.vpc_load.iter().enumerate() {
        let pfal: Vec<&olrow_block::netlist::Inst> = design.insts.iter().filter(|i| i.phase == ph && olrow_block::netlist::power_clocked(&i.cell)).collect();
        assert_eq!(l.cells, pfal.len(), "{}: PFAL cells", l.net);
        assert_eq!(l.load_pf.len(), 3, "{}: corners", l.net);
        for (corner, pf) in &l.load_pf {
            let tag = olrow_block::flow::CORNERS.iter().find(|c| c.0 == corner).unwrap().3;
            let lib = std::fs::read_to_string(root.join(format!("lib/olrow_pfal__{tag}.lib"))).unwrap();
            let want: f64 = pfal.iter().map(|i| vpc_cap(&lib, &i.cell)).sum();
            assert!((pf - want).abs() <= 1e-4 * want, "{} {corner}: {pf} pF, Liberty sum {want} pF", l.net);
        }
    }
}

/// The VPC pin's capacitance of `cell` in a Liberty text.
fn vpc_cap(lib: &str, cell: &str) -> f64 {
    let c = lib.find(&format!("cell ({cell})")).unwrap();
    let p = c + lib[c..].find("pin (VPC)").unwrap();
    let k = p + lib[p..].find("capacitance : ").unwrap() + "capacitance : ".len();
    lib[k..].split(';').next().unwrap().trim().parse().unwrap()
}
