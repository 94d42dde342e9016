//! The Verilog models of the reversible cells and blocks, without ngspice: under the digital twin
//! of the reversible bench (`rpfal::stimulus`) every committed model gives the forward function
//! in the hold and both rails low at the end of each recovery; fed recovery inputs that do not
//! give back its outputs (the complement of each recovery rail pair: the next stage's wrong
//! rails), a model must show x there instead.

use olrow_signoff::{model, rpfal};

fn work(name: &str) -> std::path::PathBuf {
    olrow_tech::root().join("build/test/rpfal_model").join(name)
}

/// Forward outputs in the hold, 0/0 at the end of the recovery.
fn expected(cell: &rpfal::RCell) -> model::Levels {
    let mut out = vec![];
    for n in 0..cell.cycles() {
        let (_, o, _) = cell.cycle(n).unwrap();
        out.push(o.iter().flat_map(|b| if *b { ['1', '0'] } else { ['0', '1'] }).collect());
        out.push(vec!['0'; 2 * o.len()]);
    }
    out
}

fn cells() -> Vec<rpfal::RCell> {
    let (t, _) = olrow_tech::ours().unwrap();
    rpfal::cells(&t).unwrap()
}

#[test]
fn reversible_models_follow_the_bench() {
    let root = olrow_tech::root();
    let cells = cells();
    assert_eq!(cells.len(), 12, "the shipped reversible cells: prbuf_1, prxor2_1(_pre), prmaj3_1(_pre), prmux2_1(_pre), ptoffoli_1(_pre), pperes_1(_pre), prmaj_1");
    for cell in &cells {
        let s = rpfal::stimulus(cell).unwrap();
        let m = model::simulate(&model::model_path(&root, &cell.name), &cell.name, &s, &work(&cell.name)).unwrap();
        let c = model::compare(&expected(cell), &m).unwrap();
        assert!(c.pass(), "{}: {}", cell.name, c.detail(&s.outputs, &[]));
    }
}

#[test]
fn wrong_recovery_rails_give_x() {
    let root = olrow_tech::root();
    let cell = cells().into_iter().find(|c| c.name == "olrow_pfal__prmaj3_1_pre").unwrap();
    let mut s = rpfal::stimulus(&cell).unwrap();
    // The next stage's rails exchanged: every recovery event moves to the other rail.
    for (_, port, _) in s.events.iter_mut() {
        for r in &cell.recs {
            let (h, l) = (format!("{r}_H"), format!("{r}_L"));
            if *port == h {
                *port = l;
            } else if *port == l {
                *port = h;
            }
        }
    }
    let m = model::simulate(&model::model_path(&root, &cell.name), &cell.name, &s, &work("wrong")).unwrap();
    // On the complements the tree computes MAJ(!P, !Q, !R) = !MAJ(P, Q, R), never the held
    // output: those recoveries must be x.
    let recovered: Vec<&Vec<char>> = m.iter().skip(1).step_by(2).collect();
    assert!(recovered.iter().any(|v| v.iter().all(|c| *c == 'x')), "no recovery gave x: {m:?}");
    assert!(!model::compare(&expected(&cell), &m).unwrap().pass());
}
