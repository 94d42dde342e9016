//! The sign-off checks of the reversible cells and blocks only (a development aid, when the
//! whole `olrow signoff` is too slow on a busy machine): each between taps through Magic DRC and
//! KLayout, the abutment array of the whole library through both, LVS against the CDL, and the
//! reversible bench with its model comparison at tt and ss.
//! `cargo run --release -p olrow-signoff --example signoff_reversible`
use olrow_signoff::{jobs, layout, rpfal, Outcome};

fn main() -> anyhow::Result<()> {
    let (t, r) = olrow_tech::ours()?;
    let root = olrow_tech::root();
    let build = root.join("build/signoff_reversible");
    let w = layout::write_all(&t, &r, &build)?;
    let work = build.join("work");
    let cells = rpfal::cells(&t)?;
    let mut js: Vec<jobs::Job<Vec<Outcome>>> = vec![];
    let mut tops: Vec<String> = cells.iter().map(|c| format!("tb_{}", c.name)).collect();
    tops.push(layout::ARRAY.to_string());
    for top in tops {
        let (g, wk) = (w.placements.clone(), work.clone());
        js.push((format!("drc {top}"), Box::new(move || vec![olrow_signoff::magic_drc(&g, &top, &wk.join("magic")).unwrap_or_else(|e| Outcome::new("drc_magic", &top, false, format!("{e:#}"))), olrow_signoff::klayout_drc(&g, &top, &wk.join("klayout")).unwrap_or_else(|e| Outcome::new("drc_klayout", &top, false, format!("{e:#}")))])));
    }
    for c in cells {
        let (g, wk) = (w.placements.clone(), work.clone());
        let cdl = olrow_signoff::cdl_path(&root, &t, &c.name);
        js.push((format!("lvs+sim {}", c.name), Box::new(move || {
            let mut v = vec![olrow_signoff::lvs(&g, &format!("tb_{}", c.name), &cdl, &c.name, &wk.join("lvs")).unwrap_or_else(|e| Outcome::new("lvs", &c.name, false, format!("{e:#}")))];
            v.extend(rpfal::on_layout(&g, &c, &wk.join("sim")));
            v
        })));
    }
    let out: Vec<Outcome> = jobs::run_all("reversible signoff", js).into_iter().flat_map(|(_, v)| v).collect();
    olrow_signoff::write_json(&out, &build.join("signoff.json"))?;
    print!("{}", olrow_signoff::summary(&out));
    Ok(())
}
