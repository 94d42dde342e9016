//! Reduced but real CI check of the adiabatic bench: variant (a) (irreversible PFAL, the
//! library's pbuf_1 + pandxor_1) passes the stage-6 Toffoli truth table for all 128 vectors
//! (64 transitions x 2 passes) and the 1 % energy accounting; the damaged copy
//! tests/cases/bench_pandxor_1_swapped_ca.cdl (C and A exchanged in the AND-XOR) fails the
//! truth table. The full bench (three variants) is `olrow bench`.

use olrow_bench::{self as b, Variant};

#[test]
fn de_bruijn_covers_every_transition() {
    let s = b::de_bruijn(8, 2);
    assert_eq!(s.len(), 64);
    let mut seen = std::collections::BTreeSet::new();
    for i in 0..64 {
        seen.insert((s[i], s[(i + 1) % 64]));
    }
    assert_eq!(seen.len(), 64);
}

#[test]
fn irreversible_passes_and_damaged_copy_fails() {
    let root = olrow_flow::workspace_root();
    let good = b::Setup::new(&root);
    let mut bad = b::Setup::new(&root);
    bad.andxor = root.join("tests/cases/bench_pandxor_1_swapped_ca.cdl");
    let work = root.join("build/test_bench");
    let (g, d) = std::thread::scope(|s| {
        let g = s.spawn(|| b::run(Variant::Irreversible, &good, &work.join("good")));
        let d = s.spawn(|| b::run(Variant::Irreversible, &bad, &work.join("damaged")));
        (g.join().unwrap(), d.join().unwrap())
    });
    let g = g.expect("bench run (a)");
    assert!(g.failures.is_empty(), "library cells fail the Toffoli table: {:?}", g.failures);
    assert!(g.accounting_ok(), "energy accounting off by {:.3} %", 100.0 * g.accounting_error());
    assert!(g.current.iter().all(|i| *i > 0.0), "irreversible stages must draw current: {:?}", g.current);
    let d = d.expect("bench run (a), damaged");
    // (C.B) xor A differs from (A.B) xor C on 2 of the 8 values (A != C, B = 0); every value occurs 16 times
    // in the 128 vectors.
    assert!(d.failures.len() >= 32, "damaged AND-XOR not caught: {} failures", d.failures.len());
}
