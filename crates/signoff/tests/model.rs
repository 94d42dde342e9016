//! The Verilog side of the extracted-simulation check, without ngspice: under the digital twin
//! of the PFAL bench (`pfal::stimulus`) every committed PFAL model (iverilog + vvp) gives the
//! bench's truth table in every cycle, and a model with its C and A inputs exchanged (written
//! under build/, never committed) compares unequal with the correct outputs.

use olrow_signoff::{model, pfal};

fn work(name: &str) -> std::path::PathBuf {
    olrow_tech::root().join("build/test/model").join(name)
}

/// The outputs the bench expects, as the model would print them: both rails per cycle, or a
/// static output sampled and held (two samples per cycle).
fn expected(cell: &pfal::Cell) -> model::Levels {
    let v = cell.vectors();
    let mut out = vec![];
    for n in 0..pfal::cycles(cell) {
        let y = cell.eval(&v[n % v.len()]);
        match cell.io {
            pfal::Io::StaticOut => out.extend(std::iter::repeat_n(vec![if y { '1' } else { '0' }], 2)),
            _ => out.push(if y { vec!['1', '0'] } else { vec!['0', '1'] }),
        }
    }
    out
}

#[test]
fn pfal_models_follow_the_bench_vectors() {
    let root = olrow_tech::root();
    for cell in pfal::CELLS {
        let name = format!("olrow_pfal__{}", cell.stem);
        let s = pfal::stimulus(cell);
        let m = model::simulate(&model::model_path(&root, &name), &name, &s, &work(cell.stem)).unwrap();
        let c = model::compare(&expected(cell), &m).unwrap();
        assert!(c.pass(), "{name}: {}", c.detail(&s.outputs, &[]));
    }
}

#[test]
fn swapped_model_is_caught() {
    let root = olrow_tech::root();
    let name = "olrow_pfal__pandxor_1";
    let text = std::fs::read_to_string(model::model_path(&root, name)).unwrap();
    let bad = text.replace("wire f = (A_H & B_H) ^ C_H;", "wire f = (C_H & B_H) ^ A_H;");
    assert_ne!(bad, text, "the model's function line changed: update this damaged copy");
    let dir = work("swapped");
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join(format!("{name}.v"));
    std::fs::write(&path, bad).unwrap();
    let cell = pfal::find("pandxor_1").unwrap();
    let s = pfal::stimulus(cell);
    let m = model::simulate(&path, name, &s, &dir).unwrap();
    let c = model::compare(&expected(cell), &m).unwrap();
    assert!(!c.pass(), "the swapped model matched the truth table");
    // (A.B)^C and (C.B)^A differ exactly where B = 1 and A != C: 2 vectors per pass.
    assert_eq!(c.mismatches.len(), 2 * pfal::PASSES, "{}", c.detail(&s.outputs, &[]));
}
