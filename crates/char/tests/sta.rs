//! OpenSTA reads every committed Liberty file and reports a path through a small PFAL chain
//! (pbuf -> pand2 -> pbuf on phases 0, 1, 2 of a four-phase power clock).

use std::path::PathBuf;
use std::process::Command;

const CHAIN: &str = "module chain (a, y, vpc0, vpc1, vpc2);
  input a, vpc0, vpc1, vpc2; output y;
  wire al, y1h, y1l, y2h, y2l, y3l;
  olrow_pfal__inv_1 i0 (.A(a), .Y(al));
  olrow_pfal__pbuf_1 s1 (.A_H(a), .A_L(al), .Y_H(y1h), .Y_L(y1l), .VPC(vpc0));
  olrow_pfal__pand2_1 s2 (.A_H(y1h), .A_L(y1l), .B_H(y1l), .B_L(y1h), .Y_H(y2h), .Y_L(y2l), .VPC(vpc1));
  olrow_pfal__pbuf_1 s3 (.A_H(y2h), .A_L(y2l), .Y_H(y), .Y_L(y3l), .VPC(vpc2));
endmodule
";

#[test]
fn sta_reads_every_liberty_and_times_a_pfal_chain() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap();
    let dir = root.join("build/test/sta");
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join("chain.v"), CHAIN).unwrap();
    let mut libs: Vec<PathBuf> = std::fs::read_dir(root.join("lib")).unwrap().map(|e| e.unwrap().path()).filter(|p| p.extension().is_some_and(|x| x == "lib")).collect();
    libs.sort();
    assert_eq!(libs.len(), 3, "expected tt, ss and ff Liberty files: {libs:?}");
    for lib in libs {
        let tcl = format!(
            "read_liberty {}\nread_verilog {}\nlink_design chain\n\
             create_clock -name vpc0 -period 10 -waveform {{0 5}} [get_ports vpc0]\n\
             create_clock -name vpc1 -period 10 -waveform {{2.5 7.5}} [get_ports vpc1]\n\
             create_clock -name vpc2 -period 10 -waveform {{5 10}} [get_ports vpc2]\n\
             report_checks -path_delay max -through [get_pins s2/Y_H]\nexit\n",
            lib.display(),
            dir.join("chain.v").display()
        );
        std::fs::write(dir.join("run.tcl"), tcl).unwrap();
        let out = Command::new("sta").args(["-no_init", "-exit"]).arg(dir.join("run.tcl")).output().expect("sta on PATH");
        let s = String::from_utf8_lossy(&out.stdout).to_string() + &String::from_utf8_lossy(&out.stderr);
        assert!(!s.contains("Error"), "{}: {s}", lib.display());
        assert!(s.contains("s2/VPC (olrow_pfal__pand2_1)") && s.contains("^ s2/Y_H") && s.contains("slack (MET)"), "{}: {s}", lib.display());
    }
}
