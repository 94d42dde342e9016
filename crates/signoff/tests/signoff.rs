//! The library signs off, and every damaged copy of tests/cases/ is caught by its check.

fn build_dir(name: &str) -> std::path::PathBuf {
    olrow_tech::root().join("build/test").join(name)
}

#[test]
fn library_signs_off() {
    let out = olrow_signoff::run(&build_dir("signoff")).unwrap();
    print!("{}", olrow_signoff::summary(&out));
    let failed: Vec<_> = out.iter().filter(|o| !o.pass).collect();
    assert!(failed.is_empty(), "failing checks: {failed:#?}");
    for check in ["drc_magic", "drc_klayout", "lvs", "lvs_alone", "sim", "pfal_truth", "rpfal_truth", "sim_model", "caps_once"] {
        assert!(out.iter().any(|o| o.check == check), "no {check} check ran");
    }
    // Every cell with devices passes LVS between taps and extracted alone (its body pins).
    let count = |c: &str| out.iter().filter(|o| o.check == c).count();
    // Every cell's simulation netlist counts each capacitance once (one DRC run per cell and
    // one for the abutment array).
    assert_eq!(count("caps_once") + 1, count("drc_magic"), "every cell's capacitance checked");
    assert_eq!(count("lvs_alone"), count("lvs"), "cells checked alone and between taps");
    // Every cell with logic is compared with its Verilog model: the PFAL cells, the reversible
    // cells and blocks, the inverters, buffers and ties.
    let (t, _) = olrow_tech::ours().unwrap();
    let reversible = olrow_signoff::rpfal::cells(&t).unwrap().len();
    assert!(reversible >= 7, "expected the shipped reversible cells, found {reversible}");
    let models = out.iter().filter(|o| o.check == "sim_model").count();
    use olrow_signoff::sims::{Test, TESTS};
    let static_logic = TESTS.iter().filter(|(_, t)| matches!(t, Test::Logic { .. } | Test::Tie { .. })).count();
    assert_eq!(static_logic, 8, "inv_1/2/4, buf_1/2/4, tiehi_1, tielo_1");
    assert_eq!(models, olrow_signoff::pfal::CELLS.len() + reversible + static_logic, "cells compared with their Verilog model");
}

#[test]
fn damaged_copies_are_caught() {
    let out = olrow_signoff::damaged(&build_dir("damaged")).unwrap();
    print!("{}", olrow_signoff::summary(&out));
    assert!(out.len() >= 2, "expected the DRC and LVS damaged cases, found {}", out.len());
    for case in ["sim_andxor_swap_ca", "sim_pandxor_1_inner_node_cut", "lvs_alone_body_pins_swapped", "rsim_prbuf_1_recovery_rails_swapped", "rsim_prmaj3_1_pre_wrong_next_stage_rails", "rsim_ptoffoli_1_pre_wrong_next_stage_rails"] {
        assert!(out.iter().any(|o| o.target == case), "damaged case {case} did not run");
    }
    let missed: Vec<_> = out.iter().filter(|o| !o.pass).collect();
    assert!(missed.is_empty(), "damaged copies not caught: {missed:#?}");
}
