//! `olrow views`: writes the committed views (LEF) from the generated layout;
//! `--check` instead compares the committed files with freshly generated ones.

use anyhow::{Context, Result};
use std::path::{Path, PathBuf};

/// Every committed view: (path under the repository root, contents).
pub fn generate(root: &Path) -> Result<Vec<(PathBuf, Vec<u8>)>> {
    Ok(generate_text(root)?.into_iter().map(|(p, t)| (p, t.into_bytes())).chain(pictures(root)?).collect())
}

/// The text views.
fn generate_text(root: &Path) -> Result<Vec<(PathBuf, String)>> {
    let (t, r) = olrow_tech::ours()?;
    let lib = olrow_gen::build(&t, &r)?.lib;
    let names: Vec<&str> = lib.cells.iter().map(|c| c.name.as_str()).collect();
    let mut out = vec![(root.join("lef").join(format!("{}.lef", t.library.name)), olrow_views::lef(&lib, &t, &names)?)];
    let prefix = format!("{}__", t.library.name);
    let rev = crate::rpfal::load(root, &t.library.name)?;
    let mut cells_md = crate::report::cells_md(&lib, &prefix)?;
    if !rev.is_empty() {
        cells_md.push_str(&crate::rpfal::cells_md(&rev));
    }
    cells_md.push_str(&crate::report::drives_md(&lib, &olrow_char::load(root, &t.library.name)?)?);
    out.push((root.join("reports").join("cells.md"), cells_md));
    for n in &names {
        let stem = n.strip_prefix(&format!("{}__", t.library.name)).unwrap_or(n);
        out.push((root.join("cells").join(stem).join(format!("{n}.lef")), olrow_views::lef(&lib, &t, &[n])?));
    }
    // Verilog models: from each cell's symbolic source (cells without one: no logic).
    let sources: std::collections::BTreeMap<String, olrow_gen::symbolic::Source> = olrow_gen::library::load_all(root)?.into_iter().collect();
    for n in &names {
        let stem = n.strip_prefix(&prefix).unwrap_or(n);
        let text = match sources.get(*n) {
            Some(s) if s.kind == "rpfal" => olrow_views::verilog_rev::model(n, &s.function, s.recovery.as_deref().unwrap_or_default(), &s.pins, crate::char::spec_delay(root, n)?, has_body(&lib, n))?,
            Some(s) => olrow_views::verilog::model_with(n, &s.kind, Some(&s.function), &s.pins, crate::char::spec_delay(root, n)?, has_body(&lib, n))?,
            None => olrow_views::verilog::model_with(n, "cmos", None, &[], None, has_body(&lib, n))?,
        };
        out.push((root.join("cells").join(stem).join(format!("{n}.v")), text));
    }
    // Datasheets and the PFAL-vs-static table (olrow_views::datasheet).
    out.extend(datasheets(root, &lib, &prefix, &sources)?);
    Ok(out)
}

/// Does the generated cell carry the body pins (VPB, VNB)?
fn has_body(lib: &olrow_geom::Library, cell: &str) -> bool {
    lib.cell(cell).is_some_and(|c| c.labels.iter().any(|l| l.pin && l.text == "VPB"))
}

/// Writes the views, or with `check` lists every committed view that differs from its
/// regenerated text. Returns true when nothing differs.
pub fn run(check: bool) -> Result<bool> {
    let root = olrow_tech::root();
    let mut stale = vec![];
    for (path, text) in generate(&root)? {
        let old = std::fs::read(&path).unwrap_or_default();
        if old == text {
            continue;
        }
        if check {
            stale.push(path);
        } else {
            std::fs::create_dir_all(path.parent().unwrap())?;
            // write_lef is a plain atomic text write, used for every view.
            olrow_flow::write_atomic(&path, &text).with_context(|| format!("writing {}", path.display()))?;
            eprintln!("olrow views: wrote {}", path.display());
        }
    }
    for p in &stale {
        eprintln!("olrow views: {} differs from the regenerated view (run `olrow views`)", p.display());
    }
    if check && stale.is_empty() {
        eprintln!("olrow views: committed views equal the regenerated ones");
    }
    Ok(stale.is_empty())
}

/// The kit's Liberty file for one of our corners (tt 25 C 1.8 V, ss 100 C 1.6 V, ff -40 C
/// 1.95 V), read where it lies.
fn kit_liberty(corner: &str) -> Result<std::path::PathBuf> {
    let k = crate::report::KIT;
    let f = match corner {
        "tt" => "tt_025C_1v80",
        "ss" => "ss_100C_1v60",
        "ff" => "ff_n40C_1v95",
        c => anyhow::bail!("no kit Liberty for corner {c}"),
    };
    Ok(olrow_flow::pdk_dir().join(format!("libs.ref/{k}/lib/{k}__{f}.lib")))
}

/// A PFAL cell's energy-vs-ramp curve beside its kit cells (summed), each driven by its own kind.
fn energy_curve(d: &olrow_char::CellData, corner: &olrow_char::CornerData, near: &[String], kit: &std::collections::BTreeMap<String, olrow_views::datasheet::Group>, cell: &str) -> Result<olrow_views::datasheet::EnergyCurve> {
    let load = olrow_char::SWEEP_LOAD_FF / 1000.0;
    let (mut e, mut trs) = (0.0, vec![]);
    for n in near {
        let g = kit.get(n).ok_or_else(|| anyhow::anyhow!("kit cell {n} not read"))?;
        let (tr, x) = olrow_views::datasheet::kit_self_driven(g, load, corner.vdd)?;
        e += x;
        trs.push(tr);
    }
    if near.is_empty() {
        anyhow::bail!("{cell}: no kit cell to compare with");
    }
    let corner_label = format!("{} ({} C, {} V)", corner.corner, corner.temp, corner.vdd);
    Ok(olrow_views::datasheet::EnergyCurve { corner: corner_label, load_pf: load, hold_ns: olrow_char::PFAL_HOLD_NS, points: d.energy_vs_ramp.clone(), static_fj: e, static_tr_ns: trs, png: format!("{cell}_energy.png") })
}

/// The pictures beside the datasheets: each cell's layout (KLayout, the kit's layer colours)
/// and each PFAL cell's energy-vs-ramp plot.
fn pictures(root: &Path) -> Result<Vec<(PathBuf, Vec<u8>)>> {
    let (t, r) = olrow_tech::ours()?;
    let prefix = format!("{}__", t.library.name);
    let dir = root.join("build/views");
    let w = olrow_signoff::layout::write_all(&t, &r, &dir)?;
    let names: Vec<String> = w.cells.clone();
    let png_dir = olrow_flow::make_dir(&dir.join("png"))?;
    olrow_flow::klayout_png(&w.gds, &names, &png_dir)?;
    let mut out = vec![];
    for n in &names {
        let stem = n.strip_prefix(&prefix).unwrap_or(n);
        let p = png_dir.join(format!("{n}.png"));
        let bytes = std::fs::read(&p).with_context(|| format!("reading {}", p.display()))?;
        out.push((root.join("cells").join(stem).join(format!("{n}.png")), olrow_views::plot::indexed_png(&bytes)?));
    }
    for (n, e) in curves(root)? {
        let stem = n.strip_prefix(&prefix).unwrap_or(&n).to_string();
        let plot = olrow_views::plot::EnergyPlot { title: format!("{n}, {}, {:.0} fF", e.corner, e.load_pf * 1000.0), curve: &e.points, static_fj: e.static_fj, static_label: "static (kit), per toggle".into() };
        out.push((root.join("cells").join(stem).join(&e.png), olrow_views::plot::energy_png(&plot)?));
    }
    Ok(out)
}

/// (cell, curve) of every PFAL cell with an energy sweep.
fn curves(root: &Path) -> Result<Vec<(String, olrow_views::datasheet::EnergyCurve)>> {
    let (t, r) = olrow_tech::ours()?;
    let lib = olrow_gen::build(&t, &r)?.lib;
    let sources: std::collections::BTreeMap<String, olrow_gen::symbolic::Source> = olrow_gen::library::load_all(root)?.into_iter().collect();
    Ok(datasheet_sheets(root, &lib, &sources)?.into_iter().filter_map(|s| s.energy_curve.map(|e| (s.cell, e))).collect())
}

/// cells/<stem>/<cell>.md for every cell and reports/pfal_vs_static.md.
fn datasheets(root: &Path, lib: &olrow_geom::Library, prefix: &str, sources: &std::collections::BTreeMap<String, olrow_gen::symbolic::Source>) -> Result<Vec<(PathBuf, String)>> {
    use olrow_views::datasheet as ds;
    let sheets = datasheet_sheets(root, lib, sources)?;
    let rev = crate::rpfal::load(root, &olrow_tech::ours()?.0.library.name)?;
    let mut out = vec![];
    for s in &sheets {
        let stem = s.cell.strip_prefix(prefix).unwrap_or(&s.cell);
        let mut text = ds::datasheet(s)?;
        if let Some(sec) = crate::rpfal::section(&rev, &s.cell) {
            text.push_str(&sec);
        }
        out.push((root.join("cells").join(stem).join(format!("{}.md", s.cell)), text));
    }
    out.push((root.join("reports").join("pfal_vs_static.md"), ds::pfal_vs_static(&sheets, PFAL_VS_STATIC)?));
    Ok(out)
}

/// Every cell's datasheet contents.
fn datasheet_sheets(root: &Path, lib: &olrow_geom::Library, sources: &std::collections::BTreeMap<String, olrow_gen::symbolic::Source>) -> Result<Vec<olrow_views::datasheet::Sheet>> {
    use olrow_views::datasheet::{self as ds, Figures, Sheet};
    let k = crate::report::KIT;
    let kit_lef = olrow_views::read_lef(&olrow_flow::pdk_dir().join(format!("libs.ref/{k}/lef/{k}.lef")))?;
    let (t, _) = olrow_tech::ours()?;
    let data = olrow_char::load(root, &t.library.name)?;
    let want: Vec<String> = sources.values().flat_map(|s| s.kit_nearest.clone()).collect::<std::collections::BTreeSet<_>>().into_iter().collect();
    let mut kit_cells = std::collections::BTreeMap::new();
    for c in &data {
        let text = std::fs::read_to_string(kit_liberty(&c.corner)?)?;
        kit_cells.insert(c.corner.clone(), ds::liberty_cells(&text, &want)?);
    }
    let mut sheets = vec![];
    for c in &lib.cells {
        let b = c.boundary.ok_or_else(|| anyhow::anyhow!("cell {} has no boundary", c.name))?;
        let src = sources.get(&c.name);
        let kind = src.map(|s| s.kind.clone()).unwrap_or_else(|| "physical".into());
        let mut pins: Vec<(String, String)> = vec![];
        if let Some(s) = src {
            let outs: Vec<String> = s.function.split(';').filter_map(|f| olrow_views::verilog::split_function(f).ok()).map(|x| x.0).collect();
            let names: Vec<String> = if s.pins.is_empty() { olrow_views::verilog::split_function(&s.function).map(|(o, r)| { let mut v = olrow_views::verilog::identifiers(&r); v.push(o); v }).unwrap_or_default() } else { s.pins.clone() };
            for p in names {
                let base = p.trim_end_matches("_H").trim_end_matches("_L");
                let recovery: Vec<String> = s.recovery.as_deref().unwrap_or_default().split(';').filter_map(|r| olrow_views::verilog::split_function(r).ok()).flat_map(|x| olrow_views::verilog::identifiers(&x.1)).collect();
                let role = if outs.iter().any(|o| o == base) { "output" } else if recovery.iter().any(|r| r == base) { "recovery input (the next stage's output)" } else { "input" };
                let rail = if p.ends_with("_H") { " (true rail)" } else if p.ends_with("_L") { " (complement rail)" } else { "" };
                pins.push((p.clone(), format!("{role}{rail}, li1")));
            }
            if s.kind == "pfal" || s.kind == "rpfal" {
                pins.push(("VPC".into(), "power clock (trapezoidal supply of the outputs)".into()));
            }
            if s.kind == "iface" {
                pins.push(("VPC".into(), "power clock: supplies a dual-rail output, clocks a static one's sampling".into()));
            }
        }
        pins.push(("VPWR".into(), "power (n-well)".into()));
        pins.push(("VGND".into(), "ground".into()));
        if has_body(lib, &c.name) {
            pins.push(("VPB".into(), "n-well (pfet bodies); a row's taps tie it to VPWR".into()));
            pins.push(("VNB".into(), "substrate (nfet bodies); a row's taps tie it to VGND".into()));
        }
        let near = src.map(|s| s.kit_nearest.clone()).unwrap_or_default();
        let areas: Option<Vec<f64>> = near.iter().map(|n| kit_lef.get(n).and_then(|m| m.size).map(|(x, y)| x as f64 * y as f64 / 1e6)).collect();
        let kit_area = areas.filter(|a| !a.is_empty()).map(|a| a.iter().sum());
        let mut figures = vec![];
        for corner in &data {
            let Some(d) = corner.cells.iter().find(|d| d.cell == c.name) else { continue };
            if d.arcs.is_empty() {
                continue;
            }
            // The stated point: the middle of the characterization grid.
            let (i, j) = (d.index1_ns.len() / 2, d.index2_pf.len() / 2);
            let (tr, load) = (d.index1_ns[i], d.index2_pf[j]);
            // PFAL and reversible PFAL alike: arcs from VPC.
            let pfal = d.kind != "cmos";
            let mut delays = vec![];
            let mut energies = vec![];
            let static_out = |a: &olrow_char::Arc| !a.output.ends_with("_H") && !a.output.ends_with("_L");
            for a in &d.arcs {
                if pfal && static_out(a) {
                    // A static output (PFAL -> static): both edges follow VPC rising.
                    delays.push((format!("VPC rise -> {} rise (sample 1)", a.output), a.cell_rise[i][j]));
                    delays.push((format!("VPC rise -> {} fall (sample 0)", a.output), a.cell_fall[i][j]));
                    if let Some(e) = a.energy_fj.get(i).and_then(|r| r.get(j)) {
                        energies.push((format!("per VPC cycle from VPC and VPWR, mean of {} rising and falling", a.output), *e));
                    }
                } else if pfal {
                    delays.push((format!("VPC rise -> {} rise (evaluate)", a.output), a.cell_rise[i][j]));
                    if let Some(e) = a.energy_fj.get(i).and_then(|r| r.get(j)) {
                        energies.push((format!("per VPC cycle, vectors with {} asserted", a.output), *e));
                    }
                } else {
                    delays.push((format!("{} -> {} (mean of rise and fall)", a.related, a.output), (a.cell_rise[i][j] + a.cell_fall[i][j]) / 2.0));
                    if let Some(e) = a.energy_fj.get(i).and_then(|r| r.get(j)) {
                        energies.push((format!("{} -> {} per output transition", a.related, a.output), *e));
                    }
                }
            }
            let kc = kit_cells.get(&corner.corner);
            let kit = if near.is_empty() { None } else {
                let mut sum = (0.0, 0.0);
                let mut ok = true;
                for n in &near {
                    match kc.and_then(|m| m.get(n)) {
                        Some(g) => { let (dl, e) = ds::kit_figures(g, tr, load, corner.vdd)?; sum.0 += dl; sum.1 += e; }
                        None => ok = false,
                    }
                }
                ok.then_some(sum)
            };
            let edge = |p: &String| if d.recovery_pins.contains(p) { "falling" } else { "rising" };
            let constraints = d.setup_ns.iter().map(|(p, su)| (format!("{p} (VPC {})", edge(p)), *su, d.hold_ns.get(p).copied().unwrap_or(f64::NAN))).collect();
            figures.push(Figures { corner: format!("{} ({} C, {} V)", corner.corner, corner.temp, corner.vdd), tr_ns: tr, load_pf: load, delays, energies, kit, constraints });
        }
        let note = if kind == "rpfal" {
            "Measured on the RC-extracted layout (`lib/olrow_pfal.char.json`), at the middle point of the characterization grid, as for the PFAL cells: VPC transition (20-80 %) and output load (capacitors) as tabulated; delay 50 % VPC to 50 % output; energy drawn from VPC alone per power-clock cycle, per output rail asserted. Forward inputs in the four-phase protocol; recovery inputs (the next stage's outputs, carrying the values whose recovery function gives back the outputs) rise during VPC's hold and stay until VPC is at 0, so every rail returns into VPC. Setup/hold at the same point: forward rails against VPC rising (10 % delay pushout), recovery rails against VPC falling (both rails of the output at most 0.1 V when VPC reaches 0, 10 % pushout of the fall); see the Liberty header. Kit: its Liberty at the same input transition and load; delay = worst arc's mean of cell_rise and cell_fall; energy per operation = mean internal_power (rise, fall) + 1/2 C_load V^2."
        } else if kind == "iface" {
            "Measured on the RC-extracted layout (`lib/olrow_pfal.char.json`), at the middle point of the characterization grid, with the PFAL cells' deck: VPC transition (20-80 %) and output load (capacitors) as tabulated; delay 50 % VPC to 50 % output; a static input changes while VPC is low (one ramp before it rises), a static output is sampled while VPC rises and held. Energy per power-clock cycle drawn from VPC and from the cell's VPWR (its static side). Setup/hold against VPC rising at the same point: a static input's value 1 (`A_H`) and 0 (`A_L`) must hold until the other rail stays under 10 % while VPC is up; dual-rail inputs as PFAL rails, the held output also checked after VPC has fallen (see the Liberty header). Kit: its Liberty at the same input transition and load; delay = worst arc's mean of cell_rise and cell_fall; energy per operation = mean internal_power (rise, fall) + 1/2 C_load V^2."
        } else if kind == "pfal" {
            "Measured on the RC-extracted layout (`lib/olrow_pfal.char.json`), at the middle point of the characterization grid: VPC transition (20-80 %) and output load (capacitors) as tabulated; delay 50 % VPC to 50 % output; energy drawn from VPC alone per power-clock cycle (inputs in the four-phase protocol: gone while VPC ramps down), per vector class; ours = the worse delay and the mean energy of the two classes. Setup/hold of each input rail against VPC rising at the same point (10 % delay pushout; see the Liberty header). Kit: its Liberty (tt_025C_1v80 / ss_100C_1v60) at the same input transition and load; delay = worst arc's mean of cell_rise and cell_fall; energy per operation = mean internal_power (rise, fall) + 1/2 C_load V^2; several kit cells are summed."
        } else {
            "Measured on the RC-extracted layout (`lib/olrow_pfal.char.json`), at the middle point of the characterization grid (input transition 20-80 %, output load). Kit: its Liberty at the same input transition and load; delay = worst arc's mean of cell_rise and cell_fall; energy per operation = mean internal_power (rise, fall) + 1/2 C_load V^2."
        };
        let pfal_data = |corner: &olrow_char::CornerData| corner.cells.iter().find(|d| d.cell == c.name && !d.vpc_cap_pf.is_empty()).cloned();
        let vpc_load = data.iter().filter_map(|k| pfal_data(k).map(|d| (k.corner.clone(), d.vpc_cap_pf[1][1]))).collect();
        let tt = data.first().and_then(pfal_data);
        let vpc_table = tt.as_ref().map(|d| (olrow_char::PFAL_RAMPS_NS.to_vec(), d.index2_pf.clone(), d.vpc_cap_pf.clone()));
        let energy_curve = match (&tt, kit_cells.get("tt")) {
            (Some(d), Some(kc)) if !d.energy_vs_ramp.is_empty() => Some(energy_curve(d, &data[0], &near, kc, &c.name)?),
            _ => None,
        };
        let sheet = Sheet { cell: c.name.clone(), clocking: src.and_then(|s| s.clocking.clone()), layout_png: Some(format!("{}.png", c.name)), vpc_load, vpc_table, energy_curve, kind, function: src.map(|s| s.function.clone()), recovery: src.and_then(|s| s.recovery.clone()), pins, size_um: (b.width() as f64 / 1000.0, b.height() as f64 / 1000.0), transistors: crate::report::device_count(c), kit_nearest: near, kit_area_um2: kit_area, figures, note: note.into() };
        sheets.push(sheet);
    }
    Ok(sheets)
}

/// The header of reports/pfal_vs_static.md.
const PFAL_VS_STATIC: &str = "PFAL: delay = VPC rising (50 %) to the evaluated output rail (50 %), the worse of Y_H and Y_L; energy = drawn from VPC alone per power-clock cycle with capacitive loads and four-phase inputs (each rail rises before VPC and falls during its hold, so the tree is off while VPC ramps down; the previous cycle's residual included), mean of the two vector classes (f = 1, f = 0); the sign-off bench (bench/pfal_tran.sp, period 10 ns, all vectors) agrees within 10 % for pbuf_1 at tt when it too has only capacitive loads (test `char_and_bench_energy_agree`), and reports less with its PFAL buffer load, part of whose gate charge its own power clock supplies; RC-extracted layout, `lib/olrow_pfal.char.json`, at the middle point of its grid (VPC transition 20-80 % and load as listed). Kit static equivalent (sky130_fd_sc_hd, from its Liberty at the same corner: tt_025C_1v80, ss_100C_1v60), at an input transition equal to the VPC transition and the same load: delay = worst input-to-output arc's mean of cell_rise and cell_fall; energy per operation = mean of the output arcs' internal_power (rise_power, fall_power) + 1/2 C_load V^2 (the load's share per output transition); several kit cells (AND-XOR) are summed. Ratio = PFAL / kit.";
