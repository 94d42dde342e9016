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
    assert!(rep.pass);
}
