//! The tables of reports/extraction.md: for pbuf_1, pand2_2, ptoffoli_1, prbuf_1 and inv_2 at
//! tt, the characterization before and after the extraction counted each capacitance once
//! (the first arc's cell_rise and energy at the table's middle point, VPC capacitance there,
//! the first input pin's capacitance), and the per-net totals of two nets in extresist's own
//! netlist (the old simulation netlist), the simulation netlist and the C netlist.
//! `cargo run --release -p olrow-char --example extraction_table -- OLD.char.json [STEM..]` (the
//! old data, e.g. `git show 7bfce3d:lib/olrow_pfal.char.json`; STEMs: cells left out of the
//! shift table, e.g. one redrawn meanwhile); extractions under build/extraction_table/.
use olrow_char::CellData;
use olrow_flow::parasitics::{net_names, net_totals, rc_parts};
use std::collections::BTreeMap;

const CELLS: [&str; 5] = ["pbuf_1", "pand2_2", "ptoffoli_1", "prbuf_1", "inv_2"];

fn tt<'a>(data: &'a [olrow_char::CornerData], name: &str) -> anyhow::Result<&'a CellData> {
    let c = data.iter().find(|c| c.corner == "tt").ok_or_else(|| anyhow::anyhow!("no tt corner"))?;
    c.cells.iter().find(|x| x.cell == name).ok_or_else(|| anyhow::anyhow!("no tt data of {name}"))
}

/// (cell_rise ns, energy fJ, VPC cap fF, pin, pin cap fF) at the middle of the table (CMOS
/// cells have neither energy tables nor VPC).
fn figures(d: &CellData) -> (f64, Option<f64>, Option<f64>, String, f64) {
    let a = &d.arcs[0];
    let (pin, cap) = d.pin_cap_pf.iter().next().map(|(p, c)| (p.clone(), *c)).unwrap_or_default();
    (a.cell_rise[1][1], a.energy_fj.get(1).and_then(|r| r.get(1)).copied(), d.vpc_cap_pf.get(1).and_then(|r| r.get(1)).map(|v| 1000.0 * v), pin, 1000.0 * cap)
}

/// new / old - 1 over every cell both data sets hold, per corner and figure: the middle point
/// of each arc's cell_rise and energy, the VPC capacitance there, each input pin's capacitance;
/// as a table of min / median / max (%).
fn shifts(old: &[olrow_char::CornerData], new: &[olrow_char::CornerData], except: &[String]) -> String {
    let mut out = vec!["| corner | figure | values | min (%) | median (%) | max (%) |".to_string(), "|---|---|---|---|---|---|".to_string()];
    for n in new {
        let Some(o) = old.iter().find(|o| o.corner == n.corner) else { continue };
        let mut by: BTreeMap<&str, Vec<f64>> = BTreeMap::new();
        for nc in n.cells.iter().filter(|c| !except.iter().any(|e| c.cell.ends_with(&format!("__{e}")))) {
            let Some(oc) = o.cells.iter().find(|c| c.cell == nc.cell) else { continue };
            let mid = |t: &Vec<Vec<f64>>| t.get(1).and_then(|r| r.get(1)).copied();
            let mut push = |k: &'static str, a: Option<f64>, b: Option<f64>| {
                if let (Some(a), Some(b)) = (a, b) {
                    if a > 0.0 {
                        by.entry(k).or_default().push(100.0 * (b / a - 1.0));
                    }
                }
            };
            for (oa, na) in oc.arcs.iter().zip(&nc.arcs) {
                push("cell_rise", mid(&oa.cell_rise), mid(&na.cell_rise));
                push("energy", mid(&oa.energy_fj), mid(&na.energy_fj));
            }
            push("VPC capacitance", mid(&oc.vpc_cap_pf), mid(&nc.vpc_cap_pf));
            for (p, c) in &nc.pin_cap_pf {
                push("pin capacitance", oc.pin_cap_pf.get(p).copied(), Some(*c));
            }
        }
        for (k, mut v) in by {
            v.sort_by(f64::total_cmp);
            out.push(format!("| {} | {k} | {} | {:+.1} | {:+.1} | {:+.1} |", n.corner, v.len(), v[0], v[v.len() / 2], v[v.len() - 1]));
        }
    }
    out.join("\n")
}

fn main() -> anyhow::Result<()> {
    let old_path = std::env::args().nth(1).ok_or_else(|| anyhow::anyhow!("usage: extraction_table OLD.char.json"))?;
    let old: Vec<olrow_char::CornerData> = serde_json::from_str(&std::fs::read_to_string(&old_path)?)?;
    let (t, r) = olrow_tech::ours()?;
    let new = olrow_char::load(&olrow_tech::root(), &t.library.name)?;
    let build = olrow_tech::root().join("build/extraction_table");
    let w = olrow_signoff::layout::write_all(&t, &r, &build)?;
    println!("| cell | arc | cell_rise old / new (ns) | energy old / new (fJ) | VPC cap old / new (fF) | pin cap old / new (fF) |");
    println!("|---|---|---|---|---|---|");
    let mut nets_rows = vec![];
    for stem in CELLS {
        let name = olrow_gen::cell_name(&t, stem);
        let (o, n) = (tt(&old, &name)?, tt(&new, &name)?);
        let (fo, f_n) = (figures(o), figures(n));
        let arc = &n.arcs[0];
        let pair = |a: Option<f64>, b: Option<f64>| match (a, b) {
            (Some(a), Some(b)) => format!("{a:.2} / {b:.2}"),
            _ => "-".into(),
        };
        println!(
            "| {stem} | {} -> {} | {:.4} / {:.4} | {} | {} | {} {:.2} / {:.2} |",
            arc.related, arc.output, fo.0, f_n.0, pair(fo.1, f_n.1), pair(fo.2, f_n.2), f_n.3, fo.4, f_n.4
        );
        let top = format!("tb_{name}");
        let sim = olrow_flow::extract(&w.placements, &top, &build.join("extract"), olrow_flow::ExtractMode::Rc, false)?;
        let [c, _, raw] = rc_parts(&sim);
        let read = |p: &std::path::Path| std::fs::read_to_string(p);
        let c_text = read(&c)?;
        let all = net_names(&c_text, &top)?;
        let totals = |text: &str| net_totals(text, &top, &all, &BTreeMap::new());
        let (tr, ts, tc) = (totals(&read(&raw)?)?, totals(&read(&sim)?)?, totals(&c_text)?);
        let pick: [&str; 2] = if stem == "inv_2" { ["Y", "VPWR"] } else { ["Y_H", "VPC"] };
        for net in pick {
            nets_rows.push(format!("| {stem} | {net} | {:.3} | {:.3} | {:.3} |", tr[net], ts[net], tc[net]));
        }
    }
    let except: Vec<String> = std::env::args().skip(2).collect();
    println!("\n{}", shifts(&old, &new, &except));
    println!("\n| cell | net | extresist's netlist (fF) | simulation netlist (fF) | C netlist (fF) |");
    println!("|---|---|---|---|---|");
    println!("{}", nets_rows.join("\n"));
    Ok(())
}
