//! Every committed Verilog model (cells/*/*.v) compiles with Icarus (`iverilog -gspecify`,
//! with and without USE_POWER_PINS), and the PFAL model of the AND-XOR follows its truth table:
//! outputs valid after VPC rises, both rails low after VPC falls.

use std::path::PathBuf;
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap()
}

fn models() -> Vec<PathBuf> {
    let mut v = vec![];
    for d in std::fs::read_dir(root().join("cells")).unwrap() {
        for f in std::fs::read_dir(d.unwrap().path()).unwrap() {
            let p = f.unwrap().path();
            if p.extension().is_some_and(|x| x == "v") {
                v.push(p);
            }
        }
    }
    v.sort();
    v
}

#[test]
fn all_models_compile() {
    let m = models();
    assert!(m.len() >= 17, "expected a model per cell, found {}", m.len());
    let dir = root().join("build/test/verilog");
    std::fs::create_dir_all(&dir).unwrap();
    for defs in [&[][..], &["-DUSE_POWER_PINS"][..]] {
        let out = Command::new("iverilog").arg("-gspecify").args(defs).arg("-o").arg(dir.join("all.vvp")).args(&m).output().expect("iverilog on PATH");
        assert!(out.status.success(), "iverilog {defs:?}: {}", String::from_utf8_lossy(&out.stderr));
    }
}

#[test]
fn pfal_model_truth_table() {
    let dir = root().join("build/test/verilog");
    std::fs::create_dir_all(&dir).unwrap();
    let tb = r#"
`timescale 1ns/1ps
module tb;
  reg a, b, c, vpc; wire yh, yl; integer i, bad;
  olrow_pfal__pandxor_1 dut(.A_H(a), .A_L(~a), .B_H(b), .B_L(~b), .C_H(c), .C_L(~c), .Y_H(yh), .Y_L(yl), .VPC(vpc));
  initial begin
    bad = 0; vpc = 0;
    for (i = 0; i < 8; i = i + 1) begin
      {a, b, c} = i[2:0]; #2 vpc = 1; #3;
      if (yh !== ((a & b) ^ c) || yl !== ~((a & b) ^ c)) bad = bad + 1;
      vpc = 0; #3;
      if (yh !== 0 || yl !== 0) bad = bad + 1;
    end
    $display("BAD=%0d", bad); $finish;
  end
endmodule
"#;
    std::fs::write(dir.join("tb.v"), tb).unwrap();
    let model = root().join("cells/pandxor_1/olrow_pfal__pandxor_1.v");
    let st = Command::new("iverilog").arg("-gspecify").arg("-o").arg(dir.join("tb.vvp")).arg(dir.join("tb.v")).arg(&model).status().unwrap();
    assert!(st.success());
    let out = Command::new("vvp").arg(dir.join("tb.vvp")).output().unwrap();
    let s = String::from_utf8_lossy(&out.stdout);
    assert!(s.contains("BAD=0"), "{s}");
}
