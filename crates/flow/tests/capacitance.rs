//! Capacitance the flow's extraction must give on structures drawn here, without devices,
//! whose values follow by hand from the coefficients of the kit's Magic extraction rules (the
//! `extract` section of `$PDK_ROOT/$PDK/libs.tech/magic/$PDK.tech`, read where it lies):
//! a met1 line over the substrate, two parallel li1 lines and two parallel met1 lines at the
//! relaxed spacings of tech/rules.toml, and a met1 line crossing an li1 line. Every net and
//! every pair (coupling, and each net to the substrate) must match within the flow's 2 %
//! gate (`olrow_flow::parasitics::CAP_LIMIT`), in the simulation netlist (mode rc) and in the
//! C netlist; extresist's own netlist (the recipe that counts coupling twice, kept beside it as
//! `*.rc_raw.spice`) must fail wherever there is coupling.
//!
//! Magic's model for these shapes (its extract/ExtCouple.c): a net's capacitance to the
//! substrate is area x areacap + perimeter x perimeter cap; two same-layer edges at spacing s
//! couple by sidewall x length / (s + offset), and each shields the other's fringe to the
//! substrate but a fraction F(areacap, s); an edge over another layer couples to it by
//! sideoverlap x length x F(overlap, halo) (the other layer reaching past the side halo), and
//! an upper edge loses the same fraction F(areacap, halo) of its fringe to the substrate;
//! F(c, d) = 0.6366 atan(0.02 c d) with c in aF/um^2 and d in um. An overlap adds
//! overlap x area and removes the upper layer's area capacitance there.

mod common;

use common::*;
use olrow_flow::parasitics::{value_ff, CapCheck, CAP_LIMIT};
use olrow_flow::{extract, extract_full, ExtractMode};
use std::collections::BTreeMap;
use std::path::Path;

const LI1: i16 = 67;
const MET1: i16 = 68;

/// Coefficients of one conductor (aF/um^2, aF/um, aF/um, um).
#[derive(Debug, Default, Clone, Copy)]
struct Layer {
    area: f64,
    perimeter: f64,
    sidewall: f64,
    sidewall_offset: f64,
}

#[derive(Debug, Default)]
struct Rules {
    li1: Layer,
    met1: Layer,
    overlap_met1_li1: f64,
    sideoverlap_met1_li1: f64,
    sideoverlap_li1_met1: f64,
    side_halo: f64,
}

/// The coefficients of the default extraction style (variant "()") of the kit's Magic tech file.
fn rules() -> Rules {
    let path = olrow_flow::pdk_dir().join("libs.tech/magic").join(format!("{}.tech", olrow_flow::pdk()));
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let section: Vec<&str> = text.lines().skip_while(|l| l.trim() != "extract").take_while(|l| l.trim() != "end").collect();
    assert!(!section.is_empty(), "{}: no extract section", path.display());
    let mut r = Rules::default();
    let mut active = true;
    let mut units = false;
    for line in section {
        let t: Vec<&str> = line.split_whitespace().collect();
        match t.as_slice() {
            ["variants", v] => active = *v == "*" || v.split(',').any(|x| x == "()"),
            _ if !active => {}
            ["units", "microns"] => units = true,
            ["sidehalo", h] => r.side_halo = h.parse().unwrap(),
            ["defaultoverlap", "allm1", "metal1", "allli", "locali", v] => r.overlap_met1_li1 = v.parse().unwrap(),
            ["defaultsideoverlap", "allm1", "metal1", "allli", "locali", v] => r.sideoverlap_met1_li1 = v.parse().unwrap(),
            ["defaultsideoverlap", "allli", "locali", "allm1", "metal1", v] => r.sideoverlap_li1_met1 = v.parse().unwrap(),
            [k, ty, _plane, v, rest @ ..] if ["allli", "allm1"].contains(ty) => {
                let l = if *ty == "allli" { &mut r.li1 } else { &mut r.met1 };
                let v: f64 = match v.parse() {
                    Ok(v) => v,
                    Err(_) => continue,
                };
                match (*k, rest) {
                    ("defaultareacap", []) => l.area = v,
                    ("defaultperimeter", []) => l.perimeter = v,
                    ("defaultsidewall", [off]) => (l.sidewall, l.sidewall_offset) = (v, off.parse().unwrap()),
                    ("defaultsidewall", []) => l.sidewall = v,
                    _ => {}
                }
            }
            _ => {}
        }
    }
    assert!(units, "{}: the extract section is not in microns", path.display());
    for (what, v) in [
        ("li1 areacap", r.li1.area),
        ("li1 perimeter", r.li1.perimeter),
        ("li1 sidewall", r.li1.sidewall),
        ("met1 areacap", r.met1.area),
        ("met1 perimeter", r.met1.perimeter),
        ("met1 sidewall", r.met1.sidewall),
        ("met1/li1 overlap", r.overlap_met1_li1),
        ("met1/li1 sideoverlap", r.sideoverlap_met1_li1),
        ("li1/met1 sideoverlap", r.sideoverlap_li1_met1),
        ("sidehalo", r.side_halo),
    ] {
        assert!(v > 0.0, "{}: no {what} in the default style", path.display());
    }
    r
}

/// Magic's fringe fraction within distance `d` (um) of an edge, for coefficient `c` (aF/um^2).
fn fringe(c: f64, d: f64) -> f64 {
    0.6366 * (0.02 * c * d).atan()
}

/// A line (nm) on `layer` named `net`: drawn, with a pin and a label at each end so that the
/// net is a port that extresist gives a resistor network.
fn line(layer: i16, net: &str, x1: i32, y1: i32, x2: i32, y2: i32) -> Vec<gds21::GdsElement> {
    let w = (x2 - x1).min(y2 - y1);
    let ends = if x2 - x1 > y2 - y1 { [(x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2)] } else { [(x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2)] };
    let mut v = vec![rect(layer, 20, x1, y1, x2, y2)];
    for (a, b, c, d) in ends {
        v.push(rect(layer, 16, a, b, c, d));
        v.push(text(layer, 5, net, (a + c) / 2, (b + d) / 2));
    }
    v
}

/// A structure: its cell, and the hand values (fF) of each net, each pair (`A-B`) and each
/// net to the substrate (`A-sub`).
struct Structure {
    name: &'static str,
    elems: Vec<gds21::GdsElement>,
    hand: BTreeMap<String, f64>,
}

fn hand(pairs: &[(&str, f64)]) -> BTreeMap<String, f64> {
    let mut m: BTreeMap<String, f64> = pairs.iter().map(|(k, v)| (k.to_string(), v / 1000.0)).collect();
    for (k, v) in pairs {
        for net in k.split('-').filter(|n| *n != "sub") {
            *m.entry(net.to_string()).or_default() += v / 1000.0;
        }
    }
    m
}

fn structures(r: &Rules) -> Vec<Structure> {
    let l = 20.0;
    let (m1, li) = (r.met1, r.li1);
    // A met1 line 0.5 x 20 um alone over the substrate.
    let (w, len) = (0.5, l);
    let line_m1 = hand(&[("A-sub", m1.area * w * len + m1.perimeter * 2.0 * (w + len))]);
    // Two parallel lines of width w at spacing s, 20 um long.
    let pair = |c: Layer, w: f64, s: f64| {
        let sub = c.area * w * l + c.perimeter * 2.0 * (w + l) - c.perimeter * l * (1.0 - fringe(c.area, s));
        hand(&[("A-B", c.sidewall * l / (s + c.sidewall_offset)), ("A-sub", sub), ("B-sub", sub)])
    };
    // met1 A (0.5 x 20, horizontal) crossing li1 B (0.17 x 20, vertical) at their middles.
    let (w1, w2, h) = (0.5, 0.17, r.side_halo);
    let f = fringe(r.overlap_met1_li1, h);
    let cross = hand(&[
        ("A-B", r.overlap_met1_li1 * w1 * w2 + 2.0 * w2 * r.sideoverlap_met1_li1 * f + 2.0 * w1 * r.sideoverlap_li1_met1 * f),
        ("A-sub", m1.area * (w1 * l - w1 * w2) + m1.perimeter * 2.0 * (w1 + l) - 2.0 * w2 * m1.perimeter * fringe(m1.area, h)),
        ("B-sub", li.area * w2 * l + li.perimeter * 2.0 * (w2 + l)),
    ]);
    vec![
        Structure { name: "cap_met1_line", elems: line(MET1, "A", 0, 0, 20000, 500), hand: line_m1 },
        // li.3 relaxed: 0.20 um spacing; li.1: 0.17 um wide.
        Structure { name: "cap_li1_pair", elems: [line(LI1, "A", 0, 0, 20000, 170), line(LI1, "B", 0, 370, 20000, 540)].concat(), hand: pair(li, 0.17, 0.20) },
        // m1.2 relaxed: 0.17 um spacing; m1.1: 0.14 um wide.
        Structure { name: "cap_met1_pair", elems: [line(MET1, "A", 0, 0, 20000, 140), line(MET1, "B", 0, 310, 20000, 450)].concat(), hand: pair(m1, 0.14, 0.17) },
        Structure { name: "cap_met1_li1_cross", elems: [line(MET1, "A", 0, 0, 20000, 500), line(LI1, "B", 9915, -9750, 10085, 10250)].concat(), hand: cross },
    ]
}

/// Each net's, each pair's and each net-to-substrate capacitance (fF) of a netlist of a
/// structure: nodes of net A are `A` and its pieces `A.tN`/`A.nN` (likewise B); any other node
/// is the substrate.
fn measured(netlist: &Path) -> BTreeMap<String, f64> {
    let text = std::fs::read_to_string(netlist).unwrap();
    let net = |n: &str| match n.split('.').next().unwrap() {
        x @ ("A" | "B") => x.to_string(),
        _ => "sub".to_string(),
    };
    let mut m = BTreeMap::new();
    for l in text.lines().filter(|l| l.starts_with('C')) {
        let t: Vec<&str> = l.split_whitespace().collect();
        let (a, b, v) = (net(t[1]), net(t[2]), value_ff(t[3]).unwrap());
        if a == b {
            continue;
        }
        let mut k = [a.clone(), b.clone()];
        k.sort();
        *m.entry(k.join("-")).or_default() += v;
        for n in [a, b].into_iter().filter(|n| n != "sub") {
            *m.entry(n).or_default() += v;
        }
    }
    m.retain(|k, _| k != "sub");
    m
}

fn write(dir: &Path, s: &Structure) -> std::path::PathBuf {
    let gds = dir.join(format!("{}.gds", s.name));
    save(&gds, vec![cell(s.name, s.elems.clone())]);
    gds
}

/// The rows of the Markdown table of reports/extraction.md whose header starts with `header`.
fn report_rows(header: &str) -> Vec<Vec<String>> {
    let p = olrow_flow::workspace_root().join("reports/extraction.md");
    let md = std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()));
    let rows: Vec<Vec<String>> = md
        .lines()
        .skip_while(|l| !l.starts_with(header))
        .skip(2)
        .take_while(|l| l.starts_with('|'))
        .map(|l| l.trim().trim_matches('|').split('|').map(|c| c.trim().to_string()).collect())
        .collect();
    assert!(!rows.is_empty(), "{}: no table `{header}`", p.display());
    rows
}

const TABLE: &str = "| structure | net or pair | hand (fF) | simulation netlist (fF) | C netlist (fF) | extresist's netlist (fF) |";

#[test]
fn structures_match_the_hand_values() {
    let r = rules();
    eprintln!("coefficients of the default style: {r:?}");
    let w = work("capacitance_structures");
    let mut table = vec![TABLE.to_string(), "|---|---|---|---|---|---|".to_string()];
    for s in structures(&r) {
        let gds = write(&w, &s);
        let sim = extract(&gds, s.name, &w, ExtractMode::Rc, false).unwrap_or_else(|e| panic!("{}: {e:#}", s.name));
        let c = extract(&gds, s.name, &w, ExtractMode::C, false).unwrap();
        let raw = olrow_flow::parasitics::rc_parts(&sim)[2].clone();
        let (ms, mc, mr) = (measured(&sim), measured(&c), measured(&raw));
        for (k, v) in &s.hand {
            let g = |m: &BTreeMap<String, f64>| format!("{:.4}", m.get(k).copied().unwrap_or(f64::NAN));
            table.push(format!("| {} | {k} | {v:.4} | {} | {} | {} |", s.name, g(&ms), g(&mc), g(&mr)));
        }
        // extresist's netlist doubles coupling: only the lone line, which has none, survives it.
        let coupled = s.hand.contains_key("A-B");
        for (what, netlist, ok) in [("simulation netlist", &sim, true), ("C netlist", &c, true), ("extresist's netlist", &raw, !coupled)] {
            let got = measured(netlist);
            let check = CapCheck::new(&got, &s.hand, CAP_LIMIT);
            let line = format!("{} {what}: {}", s.name, check.describe(what, "hand value"));
            eprintln!("{line}");
            assert_eq!(check.nets.len(), s.hand.len(), "{line}: every net and pair is extracted ({got:?})");
            assert_eq!(check.pass(), ok, "{line}\n{}", std::fs::read_to_string(netlist).unwrap());
        }
    }
    // The report's table is this measurement (to its 4 decimals).
    let table = table.join("\n");
    eprintln!("{table}");
    let now: Vec<Vec<String>> = table.lines().skip(2).map(|l| l.trim().trim_matches('|').split('|').map(|c| c.trim().to_string()).collect()).collect();
    assert_eq!(report_rows(TABLE), now, "reports/extraction.md: the structure table differs from this run:\n{table}");
}

/// Just past the gate on each side the check fails; just inside it passes: the met1 line's
/// hand value scaled by 1 +- 1.9 % and 1 +- 2.1 % against its extraction.
#[test]
fn the_two_percent_gate_on_a_structure() {
    let r = rules();
    let w = work("capacitance_gate");
    let s = structures(&r).remove(0);
    let gds = write(&w, &s);
    let got = measured(&extract(&gds, s.name, &w, ExtractMode::Rc, false).unwrap());
    for (k, pass) in [(1.019, true), (0.981, true), (1.021, false), (0.979, false)] {
        let scaled: BTreeMap<String, f64> = s.hand.iter().map(|(n, v)| (n.clone(), v * k)).collect();
        assert_eq!(CapCheck::new(&got, &scaled, CAP_LIMIT).pass(), pass, "hand x {k}: {}", CapCheck::new(&got, &scaled, CAP_LIMIT).describe("extraction", "hand"));
    }
}

/// The extraction refuses a simulation netlist whose per-net totals leave the C netlist's,
/// naming the cell, the net and both totals: the met1 pair's check with its coupling doubled.
#[test]
fn extraction_names_the_net_that_is_off() {
    let r = rules();
    let w = work("capacitance_refused");
    let s = structures(&r).remove(2);
    let gds = write(&w, &s);
    let mut x = extract_full(&gds, s.name, &w, ExtractMode::Rc, false).unwrap();
    olrow_flow::accept(&x, &gds, s.name).unwrap();
    let caps = x.caps.as_mut().expect("mode rc checks the capacitance");
    let a = caps.nets.iter_mut().find(|n| n.net == "A").unwrap();
    a.checked_ff *= 1.5;
    let want = format!("net A: {:.4} fF", a.checked_ff);
    let e = format!("{:#}", olrow_flow::accept(&x, &gds, s.name).unwrap_err());
    assert!(e.contains("cap_met1_pair") && e.contains(&want) && e.contains("(+50.00 %)"), "{e}");
}
