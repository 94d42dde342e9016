//! The routed block end to end: library built from source, OpenROAD place and route, merged
//! GDS, and every check of `olrow block`, each with its damaged copy (tests/cases/block_*.toml).

#[test]
fn adder_block_routes_and_passes_every_check() {
    let out = olrow_tech::root().join("build/test/block");
    let (t, r) = olrow_tech::ours().unwrap();
    let w = olrow_signoff::layout::write_all(&t, &r, &out).unwrap();
    let rep = olrow_block::flow::run(&w.gds, &out, &olrow_block::flow::Params::default()).unwrap();
    for s in &rep.stages {
        assert!(s.pass, "stage `{}` failed: {}", s.name, s.detail);
    }
    assert_eq!((rep.router_drc, rep.magic_drc, rep.klayout_drc), (0, 0, 0));
    assert!(rep.lvs.contains("match uniquely"), "LVS: {}", rep.lvs);
    let ph = rep.phase.as_ref().unwrap();
    assert!(ph.per_phase.iter().all(|n| *n > 0), "a phase without instances: {:?}", ph.per_phase);
    for c in ["pbuf_1", "pbuf_2", "pbuf_4", "pand2_1", "por2_1", "pxor2_1", "pandxor_1", "pmaj3_1", "pxor3_1", "inv_1", "buf_1", "tiehi_1", "tielo_1", "decap_4"] {
        assert!(rep.cells_used.iter().any(|u| u.ends_with(c)), "{c} not in the block");
    }
    let kinds: Vec<&str> = rep.damaged.iter().map(|d| d.caught_by.as_str()).collect();
    for k in ["block.phase", "block.gate", "block.spice", "block.sta"] {
        assert!(kinds.contains(&k), "no damaged copy for {k}");
    }
    for d in &rep.damaged {
        assert!(d.caught, "damaged copy {} not caught by {}: {}", d.case, d.caught_by, d.detail);
    }
    check_vpc_load(&rep);
    assert_eq!(rep.sta.len(), 3, "STA at tt, ss and ff: {:?}", rep.sta);
    assert!(rep.pass);
}

/// The power-clock load of each phase equals, per corner, the sum over that phase's PFAL
/// instances (counted here from the netlist's cell names) of the Liberty's VPC capacitance
/// (read from the committed Liberty text, not the characterization data).
fn check_vpc_load(rep: &olrow_block::flow::BlockReport) {
    let root = olrow_tech::root();
    let design = olrow_block::netlist::adder4();
    assert_eq!(rep.vpc_load.len(), olrow_block::netlist::PHASES);
    for (ph, l) in rep.vpc_load.iter().enumerate() {
        let pfal: Vec<&olrow_block::netlist::Inst> = design.insts.iter().filter(|i| i.phase == ph && i.cell.starts_with("olrow_pfal__p")).collect();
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
