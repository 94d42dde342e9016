//! The two PFAL energy figures agree once defined alike. On the RC-extracted pbuf_1 at tt:
//! the characterization's energy per cycle from VPC (middle grid point: ramp 2.5 ns, 5 fF;
//! period 20 ns; four-phase inputs; mean of the f = 1 and f = 0 cycles) must lie within
//! `TOL` of the sign-off bench's (bench/pfal_tran.sp, period 10 ns, every vector, second pass)
//! run with the same capacitive load, i.e. without its PFAL buffer load. The bench with the
//! buffer load is reported beside them (part of the DUT's energy moves to the load's VPC).
//! Damaged copy: the characterization deck with its inputs held until VPC has fallen (the
//! definition the Liberty used before, whose tree returns the charge through the inputs)
//! must fall outside `TOL`.

use olrow_char::{run_points, Kind, LOADS_FF, PFAL_RAMPS_NS};
use olrow_signoff::{pfal, sims::CORNERS};

const TOL: f64 = 0.10;

fn mean_energy(d: &olrow_char::CellData) -> f64 {
    d.arcs.iter().map(|a| a.energy_fj[0][0]).sum::<f64>() / d.arcs.len() as f64
}

/// The char deck of `cell` with every input rail held high until `hold_to` ns into its cycle
/// (the rails' falls moved after VPC's fall).
fn held_inputs(deck: &str, hold_from: f64, hold_to: f64) -> String {
    deck.lines()
        .map(|l| {
            let is_rail = l.starts_with('V') && l.contains(" PWL(") && !l.starts_with("Vp_");
            if !is_rail {
                return l.to_string();
            }
            let (head, pts) = l.split_once(" PWL(").unwrap();
            let v: Vec<&str> = pts.trim_end_matches(')').split_whitespace().collect();
            // Points come in (t, v) pairs; within a cycle the hold ends at `hold_from` ns.
            let mut out = vec![];
            for p in v.chunks(2) {
                let t: f64 = p[0].trim_end_matches('n').parse().unwrap();
                let within = t % olrow_char::PFAL_PERIOD_NS;
                let moved = if (within - hold_from).abs() < 1e-6 { t - within + hold_to - 2.5 } else if (within - hold_from - 2.5).abs() < 1e-6 { t - within + hold_to } else { t };
                out.push(format!("{moved}n {}", p[1]));
            }
            format!("{head} PWL({})", out.join(" "))
        })
        .collect::<Vec<_>>()
        .join("\n")
}

#[test]
fn char_and_bench_energy_agree() {
    let (t, r) = olrow_tech::ours().unwrap();
    let build = olrow_tech::root().join("build/test/energy");
    let w = olrow_signoff::layout::write_all(&t, &r, &build).unwrap();
    let name = "olrow_pfal__pbuf_1";
    let top = format!("tb_{name}");
    let net = olrow_flow::extract(&w.placements, &top, &build.join("extract"), olrow_flow::ExtractMode::Rc, false).unwrap();
    let cell = pfal::find("pbuf_1").unwrap();
    let tt = CORNERS[0];
    let point = (PFAL_RAMPS_NS[1], LOADS_FF[1]);
    let ch = mean_energy(&run_points(Kind::Pfal(cell), name, &net, &top, tt, &[point], 1, &build).unwrap());
    let caps = pfal::run_corner_with(cell, &net, &top, tt, "caps", &build, false).unwrap();
    let buf = pfal::run_corner_with(cell, &net, &top, tt, "buf", &build, true).unwrap();
    println!("pbuf_1 tt energy per cycle from VPC: char {ch:.3} fJ; bench, 5 fF only {:.3} fJ; bench, 5 fF + pbuf_1 load {:.3} fJ", caps.energy_fj, buf.energy_fj);
    let rel = (ch - caps.energy_fj).abs() / caps.energy_fj;
    assert!(rel <= TOL, "char {ch} fJ vs bench (capacitive load) {} fJ: {:.1} % apart", caps.energy_fj, rel * 100.0);

    // Damaged copy: the inputs held through VPC's fall.
    let deck = olrow_char::deck(Kind::Pfal(cell), name, &net, &top, tt, &[point]).unwrap();
    let start = olrow_char::PFAL_VPC_START_NS;
    let held = held_inputs(&deck, start + point.0, start + 2.0 * point.0 + olrow_char::PFAL_HOLD_NS + 2.5);
    assert_ne!(held, deck, "no input rail was moved");
    let dir = build.join("held");
    olrow_flow::spice_init(&dir).unwrap();
    std::fs::write(dir.join("char.sp"), &held).unwrap();
    let m = olrow_flow::ngspice(&dir.join("char.sp"), &dir).unwrap();
    let bad = (m["e0h_0"] + m["e0l_0"]) / 2.0 * 1e15;
    let rel = (bad - caps.energy_fj).abs() / caps.energy_fj;
    println!("damaged (inputs held until VPC has fallen): char {bad:.3} fJ, {:.0} % from the bench", rel * 100.0);
    assert!(rel > TOL, "the held-input definition ({bad} fJ) was not told apart from the bench ({} fJ)", caps.energy_fj);
}
