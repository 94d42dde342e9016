//! OpenSTA reads every committed Liberty file and reports a path through a small PFAL chain
//! (pbuf -> pand2 -> pbuf on phases 0, 1, 2 of a four-phase power clock), and times the
//! recovery input of a reversible buffer against its power clock's fall.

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

/// Runs OpenSTA on `tcl` (written to `dir`/run.tcl); its stdout and stderr.
fn run_sta(dir: &std::path::Path, tcl: &str) -> String {
    std::fs::write(dir.join("run.tcl"), tcl).unwrap();
    let out = Command::new("sta").args(["-no_init", "-exit"]).arg(dir.join("run.tcl")).output().expect("sta on PATH");
    String::from_utf8_lossy(&out.stdout).to_string() + &String::from_utf8_lossy(&out.stderr)
}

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
        let s = run_sta(&dir, &tcl);
        assert!(!s.contains("Error"), "{}: {s}", lib.display());
        assert!(s.contains("s2/VPC (olrow_pfal__pand2_1)") && s.contains("^ s2/Y_H") && s.contains("slack (MET)"), "{}: {s}", lib.display());
    }
}

/// A reversible buffer between two PFAL buffers: its recovery rails P_H/P_L are the next
/// stage's outputs (phase 2), checked against its own power clock's falling edge (phase 1).
const RCHAIN: &str = "module rchain (a, y, vpc0, vpc1, vpc2);
  input a, vpc0, vpc1, vpc2; output y;
  wire al, y1h, y1l, y2h, y2l, y3l;
  olrow_pfal__inv_1 i0 (.A(a), .Y(al));
  olrow_pfal__pbuf_1 s1 (.A_H(a), .A_L(al), .Y_H(y1h), .Y_L(y1l), .VPC(vpc0));
  olrow_pfal__prbuf_1 s2 (.A_H(y1h), .A_L(y1l), .P_H(y), .P_L(y3l), .Y_H(y2h), .Y_L(y2l), .VPC(vpc1));
  olrow_pfal__pbuf_1 s3 (.A_H(y2h), .A_L(y2l), .Y_H(y), .Y_L(y3l), .VPC(vpc2));
endmodule
";

/// OpenSTA reads the reversible cells' constraints as Liberty says them (report_lib_cell: setup
/// and hold of P_H from VPC falling, of A_H from VPC rising) and times the recovery path: the
/// next stage's output (launched by VPC2 rising) must be at s2/P_H before VPC1 falls.
#[test]
fn sta_times_a_reversible_recovery_input() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap();
    let dir = root.join("build/test/sta_rev");
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join("rchain.v"), RCHAIN).unwrap();
    for corner in ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"] {
        let lib = root.join(format!("lib/olrow_pfal__{corner}.lib"));
        let tcl = format!(
            "read_liberty {}\nreport_lib_cell olrow_pfal__{corner}/olrow_pfal__prbuf_1\nread_verilog {}\nlink_design rchain\n\
             create_clock -name vpc0 -period 10 -waveform {{0 5}} [get_ports vpc0]\n\
             create_clock -name vpc1 -period 10 -waveform {{2.5 7.5}} [get_ports vpc1]\n\
             create_clock -name vpc2 -period 10 -waveform {{5 10}} [get_ports vpc2]\n\
             report_checks -path_delay max -to [get_pins s2/P_H]\nreport_checks -path_delay min -to [get_pins s2/P_H]\nexit\n",
            lib.display(),
            dir.join("rchain.v").display()
        );
        let s = run_sta(&dir, &tcl);
        println!("{corner}:\n{s}");
        assert!(!s.contains("Error"), "{corner}: {s}");
        let arcs: Vec<&str> = s.lines().map(str::trim).collect();
        let has = |pin: &str, what: &str, edge: &str| arcs.windows(3).any(|w| w[0] == format!("VPC -> {pin}") && w[1] == what && w[2] == edge);
        assert!(has("P_H", "setup", "v -> ^") && has("P_H", "hold", "v -> v") && has("A_H", "setup", "^ -> ^"), "{corner}: report_lib_cell lacks the constraints:\n{s}");
        assert!(has("Y_H", "Reg Clk to Q", "^ -> ^"), "{corner}: no VPC -> Y_H arc:\n{s}");
        // The max path ends at s2/P_H against vpc1's fall (7.5 ns), the min path against the hold.
        assert!(s.contains("library setup time") && s.contains("library hold time") && s.contains("vpc1 (fall edge)") && !s.contains("VIOLATED"), "{corner}: {s}");
    }
}
