//! Tool-flow tests: need magic, klayout, netgen and ngspice on PATH and the kit at $PDK_ROOT.
//! Inputs are written by the tests themselves (GDS via gds21, .mag, decks, schematics) or read
//! from the kit where it lies. Every test works in its own folder under CARGO_TARGET_TMPDIR.

mod common;

use common::*;
use olrow_flow::*;
use std::fs;
use std::path::{Path, PathBuf};

const MET1: i16 = 68;

/// Two 1 x 1 um met1 squares `gap_nm` apart (flat), and the same as two instances of a
/// one-square sub-cell (hierarchical).
fn spacing_gds(dir: &Path, gap_nm: i32) -> PathBuf {
    let p = dir.join(format!("sp{gap_nm}.gds"));
    let x2 = 1000 + gap_nm;
    save(
        &p,
        vec![
            cell(
                "flat",
                vec![
                    rect(MET1, 20, 0, 0, 1000, 1000),
                    rect(MET1, 20, x2, 0, x2 + 1000, 1000),
                ],
            ),
            cell("sq", vec![rect(MET1, 20, 0, 0, 1000, 1000)]),
            cell("hier", vec![sref("sq", 0, 0), sref("sq", x2, 0)]),
        ],
    );
    p
}

fn has_rule(r: &DrcResult, s: &str) -> bool {
    r.errors.iter().any(|e| e.rule.contains(s))
}

#[test]
fn magic_drc_met1_spacing() {
    let w = work("magic_drc_met1_spacing");
    let bad = spacing_gds(&w, 100);
    let good = spacing_gds(&w, 300);
    for top in ["flat", "hier"] {
        let r = magic_drc(&bad, top, &w.join(format!("bad_{top}"))).unwrap();
        assert!(r.count > 0, "{top}: {r:?}");
        assert!(has_rule(&r, "(met1.2)"), "{top}: {r:?}");
        // The error lies in the 0.1 um gap.
        assert!(
            r.errors
                .iter()
                .all(|e| e.box_um[0] >= 0.95 && e.box_um[2] <= 1.15),
            "{r:?}"
        );
        let r = magic_drc(&good, top, &w.join(format!("good_{top}"))).unwrap();
        assert!(r.is_clean(), "{top}: {r:?}");
    }
    // JSON round trip of the result type.
    let r = magic_drc(&bad, "flat", &w.join("json")).unwrap();
    let j = serde_json::to_string(&r).unwrap();
    assert_eq!(serde_json::from_str::<DrcResult>(&j).unwrap(), r);
    // A missing cell is an error naming the cell and file.
    let e = magic_drc(&bad, "nosuchcell", &w.join("missing"))
        .unwrap_err()
        .to_string();
    assert!(e.contains("nosuchcell") && e.contains("sp100.gds"), "{e}");
}

#[test]
fn klayout_drc_met1_spacing() {
    let w = work("klayout_drc_met1_spacing");
    let bad = spacing_gds(&w, 100);
    let good = spacing_gds(&w, 300);
    // Off-grid vertex (1 nm): Magic snaps it on read, KLayout's offgrid check must flag it.
    let og = w.join("offgrid.gds");
    save(
        &og,
        vec![cell("og", vec![rect(MET1, 20, 0, 0, 1001, 1000)])],
    );
    // Independent KLayout runs in parallel (each costs ~2 s of start-up).
    let (rb, rg, ro) = std::thread::scope(|s| {
        let a = s.spawn(|| klayout_drc(&bad, "hier", &w.join("bad")).unwrap());
        let b = s.spawn(|| klayout_drc(&good, "hier", &w.join("good")).unwrap());
        let c = s.spawn(|| klayout_drc(&og, "og", &w.join("og")).unwrap());
        (a.join().unwrap(), b.join().unwrap(), c.join().unwrap())
    });
    assert!(rb.count > 0 && rb.count == rb.errors.len(), "{rb:?}");
    assert!(has_rule(&rb, "m1.2"), "{rb:?}");
    assert!(
        rb.errors
            .iter()
            .all(|e| e.box_um[0] >= 0.95 && e.box_um[2] <= 1.15),
        "{rb:?}"
    );
    assert!(rg.is_clean(), "{rg:?}");
    assert!(ro.count > 0, "{ro:?}");
    let e = klayout_drc(&bad, "nosuchcell", &w.join("missing"))
        .unwrap_err()
        .to_string();
    assert!(e.contains("nosuchcell"), "{e}");
}

/// Magic loads a .mag file (as our generator writes them) and checks it.
#[test]
fn magic_drc_of_mag() {
    let w = work("magic_drc_of_mag");
    let mag = w.join("mag");
    fs::create_dir_all(&mag).unwrap();
    // magscale 1 2: one unit is 0.005 um. 1 x 1 um squares, 0.10 um and 0.30 um apart.
    for (name, x2) in [("bad", 220), ("good", 260)] {
        let t = format!(
            "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< metal1 >>\nrect 0 0 200 200\nrect {x2} 0 {} 200\n<< end >>\n",
            x2 + 200
        );
        fs::write(mag.join(format!("{name}.mag")), t).unwrap();
    }
    let r = magic_drc_mag(&mag, "bad", &w.join("bad")).unwrap();
    assert!(r.count > 0 && has_rule(&r, "(met1.2)"), "{r:?}");
    let r = magic_drc_mag(&mag, "good", &w.join("good")).unwrap();
    assert!(r.is_clean(), "{r:?}");
}

fn kit_gds() -> PathBuf {
    pdk_dir().join("libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
}

/// (w, l) of the n and p devices of inv_1, read from the kit's CDL.
fn inv1_sizes() -> ((String, String), (String, String)) {
    let cdl =
        fs::read_to_string(pdk_dir().join("libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl"))
            .unwrap();
    let start = cdl.find(".SUBCKT sky130_fd_sc_hd__inv_1 ").unwrap();
    let body = &cdl[start..start + cdl[start..].find(".ENDS").unwrap()];
    let get = |dev: &str| {
        let line = body.lines().find(|l| l.contains(dev)).unwrap();
        let kv = |k: &str| {
            line.split_whitespace()
                .find_map(|t| t.strip_prefix(&format!("{k}=")))
                .unwrap()
                .to_string()
        };
        (kv("w"), kv("l"))
    };
    (get("nfet_01v8"), get("pfet_01v8_hvt"))
}

fn inv1_schematic(path: &Path, n: &(String, String), p: &(String, String), swap: bool) {
    // Pins in an order of our own; X instances of the full model names.
    let (a, y) = if swap { ("Y", "A") } else { ("A", "Y") };
    let t = format!(
        "* inv_1 written by the test\n.subckt sky130_fd_sc_hd__inv_1 Y A VPWR VGND VPB VNB\n\
         XN {y} {a} VGND VNB sky130_fd_pr__nfet_01v8 w={} l={}\n\
         XP {y} A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={} l={}\n.ends\n",
        n.0, n.1, p.0, p.1
    );
    fs::write(path, t).unwrap();
}

#[test]
fn extract_and_lvs_kit_inv() {
    let w = work("extract_and_lvs_kit_inv");
    let cellname = "sky130_fd_sc_hd__inv_1";
    let (n, p) = inv1_sizes();
    let sch = w.join("inv_1.spice");
    inv1_schematic(&sch, &n, &p, false);
    let bad = w.join("inv_1_bad.spice");
    inv1_schematic(&bad, &n, &p, true);
    let badw = w.join("inv_1_badw.spice");
    inv1_schematic(&badw, &("0.42".to_string(), n.1.clone()), &p, false);

    let net = extract(&kit_gds(), cellname, &w, ExtractMode::Lvs, false).unwrap();
    let mut ports = subckt_ports(&net, cellname).unwrap();
    ports.sort();
    assert_eq!(ports, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);

    let r = lvs(&net, cellname, &sch, cellname, &w.join("lvs_good")).unwrap();
    assert!(r.matched_uniquely, "{}", r.summary);
    assert!(r.report.is_file());
    let r = lvs(&net, cellname, &bad, cellname, &w.join("lvs_bad")).unwrap();
    assert!(!r.matched_uniquely, "{}", r.summary);
    // Wrong width: topology matches, properties do not: must not count as a match.
    let r = lvs(&net, cellname, &badw, cellname, &w.join("lvs_badw")).unwrap();
    assert!(!r.matched_uniquely, "{}", r.summary);
    assert!(r.summary.contains("Property errors"), "{}", r.summary);

    // C netlist: capacitors present, LVS with the ignore-C setup still matches.
    let cnet = extract(&kit_gds(), cellname, &w, ExtractMode::C, false).unwrap();
    let ctext = fs::read_to_string(&cnet).unwrap();
    assert!(ctext.lines().any(|l| l.starts_with('C')), "{ctext}");
    let r = lvs_with(
        &cnet,
        cellname,
        &sch,
        cellname,
        &w.join("lvs_c"),
        &LvsSetup::IgnoreC,
    )
    .unwrap();
    assert!(r.matched_uniquely, "{}", r.summary);
}

#[test]
fn extract_rc_and_simulate_kit_inv() {
    let w = work("extract_rc_and_simulate_kit_inv");
    let cellname = "sky130_fd_sc_hd__inv_1";
    let net = extract(&kit_gds(), cellname, &w, ExtractMode::Rc, false).unwrap();
    let text = fs::read_to_string(&net).unwrap();
    assert!(text.lines().any(|l| l.starts_with('R')), "{text}");
    // Ideal supplies: no resistor on VPWR or VGND, the others kept, each capacitance once.
    let r_on = |t: &str, n: &str| t.lines().filter(|l| l.starts_with('R') && l.split_whitespace().skip(1).take(2).any(|x| x.starts_with(&format!("{n}.")))).count();
    assert!(r_on(&text, "VPWR") + r_on(&text, "VGND") > 0, "{text}");
    let x = extract_with(&kit_gds(), cellname, &w.join("ideal"), ExtractMode::Rc, Flatten::No, &["VPWR", "VGND"]).unwrap();
    let ideal = fs::read_to_string(&x.netlist).unwrap();
    assert_eq!(r_on(&ideal, "VPWR") + r_on(&ideal, "VGND"), 0, "{ideal}");
    assert!(r_on(&ideal, "A") + r_on(&ideal, "Y") > 0 && x.caps.as_ref().unwrap().pass(), "{ideal}");
    let inst = instance_by_pins(
        "Xdut",
        &net,
        cellname,
        &[
            ("A", "a"),
            ("Y", "y"),
            ("VPWR", "vdd"),
            ("VPB", "vdd"),
            ("VGND", "0"),
            ("VNB", "0"),
        ],
    )
    .unwrap();
    // A pin name the cell does not have is an error.
    assert!(instance_by_pins("X1", &net, cellname, &[("Q", "q")]).is_err());
    let deck = w.join("inv_tran.spice");
    fs::write(
        &deck,
        format!(
            "* inverter transient\n.lib {} tt\n.include {}\n{inst}\nVDD vdd 0 1.8\n\
             VA a 0 PULSE(0 1.8 1n 50p 50p 2n 4n)\nCL y 0 5f\n.tran 10p 6n\n\
             .meas tran tphl trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1\n\
             .meas tran tplh trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1\n\
             .meas tran vhigh max v(y)\n.end\n",
            combined_lib().display(),
            net.display()
        ),
    )
    .unwrap();
    let m = ngspice(&deck, &w.join("sim")).unwrap();
    assert!(m["tphl"] > 1e-12 && m["tphl"] < 1e-9, "{m:?}");
    assert!(m["tplh"] > 1e-12 && m["tplh"] < 1e-9, "{m:?}");
    assert!(m["vhigh"] > 1.7, "{m:?}");
}

#[test]
fn ngspice_failures_are_errors() {
    let w = work("ngspice_failures_are_errors");
    let deck = w.join("rc.spice");
    // No kit models: fast. The second measurement asks for a 5th rise that never happens.
    fs::write(
        &deck,
        "* rc\nV1 a 0 PULSE(0 1 1n 10p 10p 2n 4n)\nR1 a b 1k\nC1 b 0 1p\n.tran 10p 6n\n\
         .meas tran tr trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1\n\
         .meas tran never trig v(a) val=0.5 rise=5 targ v(b) val=0.5 rise=5\n.end\n",
    )
    .unwrap();
    let e = ngspice(&deck, &w).unwrap_err().to_string();
    assert!(e.contains("never") && e.contains("rc.spice"), "{e}");
    let good = w.join("rc_ok.spice");
    fs::write(
        &good,
        "* rc\nV1 a 0 PULSE(0 1 1n 10p 10p 2n 4n)\nR1 a b 1k\nC1 b 0 1p\n.tran 10p 6n\n\
         .meas tran tr trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1\n.end\n",
    )
    .unwrap();
    let m = ngspice(&good, &w).unwrap();
    // RC delay to 50 %: ln 2 * 1 ns.
    assert!((m["tr"] - 0.693e-9).abs() < 0.02e-9, "{m:?}");
    let bad = w.join("syntax.spice");
    fs::write(
        &bad,
        "* bad\nX1 a b nosuchsubckt\nV1 a 0 1\n.tran 1n 2n\n.end\n",
    )
    .unwrap();
    assert!(ngspice(&bad, &w).is_err());
}

/// Pin labels (pin shape 67/16 or 68/16 plus text 67/5 or 68/5) become ports on GDS read;
/// a text without a pin shape is only a node name; ports are listed in the order of the text
/// records in the GDS stream (not by layer, not by name).
#[test]
fn gds_pin_labels_become_ports_in_stream_order() {
    let w = work("gds_pin_labels");
    let gds = w.join("pins.gds");
    let mut e = Vec::new();
    // Stream order: Z(met1) A(li1) Y(met1) B(li1), then a text-only label C on met1.
    for (i, (name, layer)) in [("Z", 68i16), ("A", 67), ("Y", 68), ("B", 67)]
        .iter()
        .enumerate()
    {
        let x = i as i32 * 1000;
        e.push(rect(*layer, 20, x, 0, x + 500, 2000));
        e.push(rect(*layer, 16, x, 0, x + 500, 2000));
        e.push(text(*layer, 5, name, x + 250, 1000));
    }
    e.push(rect(68, 20, 7000, 0, 7500, 2000));
    e.push(text(68, 5, "C", 7250, 1000));
    save(&gds, vec![cell("pins", e)]);
    let x = extract_full(&gds, "pins", &w, ExtractMode::Lvs, false).unwrap();
    assert!(x.warnings.is_empty(), "{:?}", x.warnings);
    assert_eq!(
        subckt_ports(&x.netlist, "pins").unwrap(),
        ["Z", "A", "Y", "B"]
    );
}

/// Two unconnected li1 pins with the same name: Magic warns and ext2spice joins them into
/// one net, hiding the open. `extract` must refuse; `extract_full` returns the warning.
#[test]
fn same_named_labels_on_unconnected_nodes() {
    let w = work("same_named_labels");
    let gds = w.join("dup.gds");
    let mut e = Vec::new();
    for x in [0, 2000] {
        e.push(rect(67, 20, x, 0, x + 500, 2000));
        e.push(rect(67, 16, x, 0, x + 500, 2000));
        e.push(text(67, 5, "A", x + 250, 1000));
    }
    save(&gds, vec![cell("dup", e)]);
    let x = extract_full(&gds, "dup", &w, ExtractMode::Lvs, false).unwrap();
    assert!(
        x.warnings
            .iter()
            .any(|s| s.contains(OPEN_LABEL_WARNING) && s.contains("\"A\"")),
        "{:?}",
        x.warnings
    );
    assert_eq!(subckt_ports(&x.netlist, "dup").unwrap(), ["A"]);
    let e = extract(&gds, "dup", &w, ExtractMode::Lvs, false)
        .unwrap_err()
        .to_string();
    assert!(e.contains("\"A\"") && e.contains("dup"), "{e}");
}

/// Flattened extraction of a composite "tap + cell + tap" keeps plain pin names and ports
/// (the composite references kit cells through a run-time copy under the test folder).
#[test]
fn flattened_composite_extraction() {
    let w = work("flattened_composite");
    let comp = w.join("comp.gds");
    let rb = w.join("comp.rb");
    fs::write(
        &rb,
        format!(
            "ly = RBA::Layout.new\nly.read('{}')\n\
             tap = ly.cell('sky130_fd_sc_hd__tapvpwrvgnd_1')\ninv = ly.cell('sky130_fd_sc_hd__inv_1')\n\
             top = ly.create_cell('comp')\n\
             [[tap, 0.0], [inv, 0.46], [tap, 1.84]].each {{ |c, x| top.insert(RBA::DCellInstArray.new(c.cell_index, RBA::DTrans.new(RBA::DVector.new(x, 0.0)))) }}\n\
             o = RBA::SaveLayoutOptions.new\no.select_cell(top.cell_index)\nly.write('{}', o)\n",
            kit_gds().display(),
            comp.display()
        ),
    )
    .unwrap();
    let st = std::process::Command::new("klayout")
        .arg("-b")
        .arg("-r")
        .arg(&rb)
        .status()
        .unwrap();
    assert!(st.success());
    let net = extract(&comp, "comp", &w, ExtractMode::Lvs, true).unwrap();
    let mut ports = subckt_ports(&net, "comp").unwrap();
    ports.sort();
    // The taps tie VPWR to the n-well and VGND to the substrate: one node each, and
    // ext2spice names each node once (here VPB and VNB).
    assert_eq!(
        ports,
        ["A", "VNB", "VPB", "Y"],
        "{}",
        fs::read_to_string(&net).unwrap()
    );
    let text = fs::read_to_string(&net).unwrap();
    assert_eq!(
        text.lines().filter(|l| l.starts_with('X')).count(),
        2,
        "{text}"
    );
    // Magic DRC of the composite (hierarchical input) is clean.
    let r = magic_drc(&comp, "comp", &w.join("drc")).unwrap();
    assert!(r.is_clean(), "{r:?}");
}

/// A flattened block keeps its top cell's labels only: the same pin label in two unconnected
/// instances of a sub-cell would name both nodes alike (Magic warns, ext2spice joins them),
/// so the sub-cells' labels are dropped and the top cell's label alone names a port.
#[test]
fn flattened_block_keeps_top_labels_only() {
    let w = work("flattened_block");
    let gds = w.join("blk.gds");
    let pin = cell("pin", vec![rect(67, 20, 0, 0, 500, 2000), rect(67, 16, 0, 0, 500, 2000), text(67, 5, "A", 250, 1000)]);
    let top = cell("blk", vec![sref("pin", 0, 0), sref("pin", 2000, 0), text(67, 5, "IN", 250, 1000)]);
    save(&gds, vec![pin, top]);
    let all = extract_full(&gds, "blk", &w, ExtractMode::Lvs, Flatten::KeepLabels).unwrap();
    assert!(all.warnings.iter().any(|s| s.contains(OPEN_LABEL_WARNING) && s.contains("\"A\"")), "{:?}", all.warnings);
    let x = extract_full(&gds, "blk", &w, ExtractMode::Lvs, Flatten::TopLabels).unwrap();
    assert!(x.warnings.is_empty(), "{:?}", x.warnings);
    assert!(x.dir.ends_with("extract_blk_lvs_flat_top"), "{}", x.dir.display());
    assert_eq!(subckt_ports(&x.netlist, "blk").unwrap(), ["IN"], "{}", fs::read_to_string(&x.netlist).unwrap());
}
