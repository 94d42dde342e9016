//! The numbers and pictures the datasheets carry, against their sources: the VPC capacitance
//! per corner against the committed Liberty text, the energy-vs-ramp table against the
//! characterization data, the stated 1/3 crossover against the table it interpolates, and
//! the pictures (valid PNGs, the layout at 90 px/um of the cell's drawn extent, under 60 kB).
//! Damaged copies tests/cases/datasheet_*.toml (a datasheet with one number changed) must be
//! caught. Likewise reports/cells.md's drive table (each higher drive beside its x1: area
//! against the LEF, delays against each corner's Liberty text, energies against the data),
//! damaged copies tests/cases/cellsmd_*.toml.

use std::path::Path;

fn liberty_vpc_cap(lib: &str, cell: &str) -> f64 {
    let c = lib.find(&format!("cell ({cell})")).unwrap();
    let p = c + lib[c..].find("pin (VPC)").unwrap();
    let k = p + lib[p..].find("capacitance : ").unwrap() + "capacitance : ".len();
    lib[k..].split(';').next().unwrap().trim().parse().unwrap()
}

fn png_size(p: &Path) -> (u32, u32, usize) {
    let bytes = std::fs::read(p).unwrap_or_else(|e| panic!("{}: {e}", p.display()));
    let d = png::Decoder::new(std::io::Cursor::new(&bytes)).read_info().unwrap();
    (d.info().width, d.info().height, bytes.len())
}

/// Rows `| a | b | ... |` of the section starting at `head` (up to the next heading).
fn rows<'a>(md: &'a str, head: &str) -> Vec<Vec<&'a str>> {
    let Some(i) = md.find(head) else { return vec![] };
    let s = &md[i..];
    let s = &s[..s[3..].find("\n## ").map_or(s.len(), |e| e + 3)];
    s.lines().filter(|l| l.starts_with("| ") && !l.contains("---")).map(|l| l.trim_matches('|').split('|').map(str::trim).collect()).collect()
}

struct Sources {
    data: Vec<olrow_char::CornerData>,
    libs: Vec<(String, String)>,
}

fn sources() -> Sources {
    let root = olrow_tech::root();
    let data = olrow_char::load(&root, "olrow_pfal").unwrap();
    let libs = data.iter().map(|c| (c.corner.clone(), std::fs::read_to_string(root.join("lib").join(olrow_char::liberty::file_name("olrow_pfal", c))).unwrap())).collect();
    Sources { data, libs }
}

/// What is wrong with the setup/hold rows of `md` (every input rail at every corner, forward
/// rails to VPC rising, recovery rails to VPC falling) against each corner's Liberty.
fn constraint_errors(md: &str, cell: &str, s: &Sources) -> Vec<String> {
    let mut err = vec![];
    let rows: Vec<Vec<&str>> = rows(md, "## Delay and energy").into_iter().filter(|r| r.len() == 4 && r[1].contains(" (VPC ") && r[0] != "corner").collect();
    // One row per constrained rail: every dual-rail input rail, both values of a static input.
    let rails = s.data[0].cells.iter().find(|d| d.cell == cell).map_or(0, |d| d.setup_ns.len());
    if rows.len() != rails * s.libs.len() {
        err.push(format!("{cell}: {} setup/hold rows for {rails} input rails at {} corners", rows.len(), s.libs.len()));
    }
    for r in rows {
        let corner = r[0].split(' ').next().unwrap_or("");
        let (rail, edge) = r[1].split_once(" (VPC ").unwrap();
        let edge = edge.trim_end_matches(')');
        let Some((_, lib)) = s.libs.iter().find(|l| l.0 == corner) else { err.push(format!("{cell}: corner {corner}?")); continue };
        for (what, got) in [("setup", r[2]), ("hold", r[3])] {
            let want = olrow_char::liberty::constraint_value(lib, cell, rail, &format!("{what}_{edge}")).map(|v| format!("{v:.3}"));
            if want.as_deref().ok() != Some(got) {
                err.push(format!("{cell} {corner} {rail}: {what} {got} ns, Liberty {want:?}"));
            }
        }
    }
    err
}

/// What is wrong with the PFAL datasheet `md` of `cell` against the sources.
fn pfal_sheet_errors(md: &str, cell: &str, s: &Sources) -> Vec<String> {
    let mut err = constraint_errors(md, cell, s);
    let Some(tt) = s.data[0].cells.iter().find(|d| d.cell == cell && !d.energy_vs_ramp.is_empty()) else { return vec![format!("{cell}: no energy sweep")] };
    let caps: Vec<Vec<&str>> = rows(md, "## Power-clock load").into_iter().filter(|r| r.len() == 2 && r[0] != "corner").collect();
    if caps.len() != s.libs.len() {
        err.push(format!("{cell}: {} VPC capacitance rows", caps.len()));
    }
    for r in caps {
        let want = s.libs.iter().find(|l| l.0 == r[0]).map(|l| format!("{:.2}", liberty_vpc_cap(&l.1, cell) * 1000.0));
        if want.as_deref() != Some(r[1]) {
            err.push(format!("{cell} {}: VPC capacitance {} fF, Liberty {want:?}", r[0], r[1]));
        }
    }
    let table: Vec<(f64, f64)> = rows(md, "## Energy against").iter().filter(|r| r.len() == 3 && r[0] != "VPC ramp (ns)").filter_map(|r| Some((r[0].parse().ok()?, r[1].parse().ok()?))).collect();
    // Each energy as the data's value to the sheet's 3 decimals (a difference of a rounding
    // half-unit in floating point would not tell a wrong digit from a right one).
    let texts: Vec<String> = rows(md, "## Energy against").iter().filter(|r| r.len() == 3 && r[0] != "VPC ramp (ns)").map(|r| r[1].to_string()).collect();
    if table.len() != tt.energy_vs_ramp.len() || table.iter().zip(&tt.energy_vs_ramp).zip(&texts).any(|(((r, _), (dr, de)), t)| r != dr || *t != format!("{de:.3}")) {
        err.push(format!("{cell}: energy table {table:?} vs data {:?}", tt.energy_vs_ramp));
    }
    let stat: Option<f64> = md.split("Static (").nth(1).and_then(|x| x.split("): ").nth(1)).and_then(|x| x.split(' ').next()).and_then(|x| x.parse().ok());
    let line = md.lines().find(|l| l.contains("1/3 of the static cell")).unwrap_or("");
    if let (Some(stat), false) = (stat, table.is_empty()) {
        let reached = table.iter().position(|&(_, e)| e <= stat / 3.0);
        let x: Option<f64> = line.split("VPC ramp of ").nth(1).and_then(|x| x.split(' ').next()).and_then(|x| x.parse().ok());
        let ok = match (reached, x) {
            (None, None) => line.contains("does not reach"),
            (Some(0), Some(x)) => x == table[0].0,
            (Some(k), Some(x)) => table[k - 1].0 < x && x <= table[k].0,
            _ => false,
        };
        if !ok {
            err.push(format!("{cell}: `{line}` disagrees with the table (static {stat} fJ)"));
        }
    } else {
        err.push(format!("{cell}: no static energy or no table"));
    }
    err
}

#[test]
fn datasheet_numbers_and_pictures_match_their_sources() {
    let root = olrow_tech::root();
    let s = sources();
    let lef = olrow_views::read_lef(root.join("lef/olrow_pfal.lef")).unwrap();
    let mut pfal = 0;
    for m in &lef.macros {
        let dir = root.join("cells").join(m.name.strip_prefix("olrow_pfal__").unwrap());
        let md = std::fs::read_to_string(dir.join(format!("{}.md", m.name))).unwrap();
        let (w, h, n) = png_size(&dir.join(format!("{}.png", m.name)));
        let (lw, lh) = m.size_um().unwrap();
        // 90 px/um of the drawn extent: the LEF width, and the height plus the n-well and rail
        // overhangs past the row edges.
        assert!(w == (lw * 90.0).round() as u32 && h >= (lh * 90.0).round() as u32 && h <= ((lh + 0.5) * 90.0) as u32, "{}: layout picture {w} x {h}", m.name);
        assert!(n < 60_000 && md.contains(&format!("]({}.png)", m.name)), "{}: picture {n} bytes or not linked", m.name);
        if !md.contains("## Energy against") {
            continue;
        }
        pfal += 1;
        let e = pfal_sheet_errors(&md, &m.name, &s);
        assert!(e.is_empty(), "{e:#?}");
        let (pw, ph, _) = png_size(&dir.join(format!("{}_energy.png", m.name)));
        assert_eq!((pw, ph), olrow_views::plot::SIZE, "{}: plot size", m.name);
    }
    // Every characterized power-clocked cell: 12 PFAL (9 x1 and 3 x2), 9 reversible PFAL, the 3
    // reversible blocks pperes_1, pperes_1_pre and prmaj_1, and the 2 interface cells, each with
    // its energy sweep.
    let swept = s.data[0].cells.iter().filter(|d| !d.energy_vs_ramp.is_empty()).count();
    assert_eq!((pfal, swept), (26, 26), "PFAL, reversible PFAL and interface datasheets with an energy curve, cells swept");
}

#[derive(serde::Deserialize)]
struct Case {
    cell: String,
    find: String,
    replace: String,
}

/// The damaged copies tests/cases/<prefix>*.toml.
fn cases(prefix: &str) -> Vec<(std::path::PathBuf, Case)> {
    let mut out = vec![];
    for e in std::fs::read_dir(olrow_tech::root().join("tests/cases")).unwrap() {
        let p = e.unwrap().path();
        if p.file_name().unwrap().to_string_lossy().starts_with(prefix) {
            let c: Case = toml::from_str(&std::fs::read_to_string(&p).unwrap()).unwrap();
            out.push((p, c));
        }
    }
    out
}

#[test]
fn damaged_datasheets_are_caught() {
    let root = olrow_tech::root();
    let s = sources();
    let mut n = 0;
    for (p, c) in cases("datasheet_") {
        let md = std::fs::read_to_string(root.join("cells").join(c.cell.strip_prefix("olrow_pfal__").unwrap()).join(format!("{}.md", c.cell))).unwrap();
        assert!(md.contains(&c.find), "{}: `{}` not in the datasheet", p.display(), c.find);
        let bad = md.replacen(&c.find, &c.replace, 1);
        assert!(pfal_sheet_errors(&md, &c.cell, &s).is_empty());
        let e = pfal_sheet_errors(&bad, &c.cell, &s);
        println!("{}: {e:?}", p.display());
        assert!(!e.is_empty(), "{} not caught", p.display());
        n += 1;
    }
    assert!(n >= 2, "damaged datasheets: {n}");
}

/// The higher drives the library ships, each beside its x1 in reports/cells.md.
const DRIVES: [&str; 9] = ["pbuf_2", "pbuf_4", "pand2_2", "por2_2", "pxor2_2", "inv_2", "inv_4", "buf_2", "buf_4"];

/// "x / y" as two numbers.
fn pair(s: &str) -> Option<(f64, f64)> {
    let (a, b) = s.split_once(" / ")?;
    Some((a.trim().parse().ok()?, b.trim().parse().ok()?))
}

/// What is wrong with the drive table of cells.md `md` against the LEF, the Liberty and the data.
fn drive_errors(md: &str, s: &Sources) -> Vec<String> {
    let root = olrow_tech::root();
    let lef = olrow_views::read_lef(root.join("lef/olrow_pfal.lef")).unwrap();
    let n = s.libs.len();
    let rows: Vec<Vec<&str>> = rows(md, "## Drives").into_iter().filter(|r| r.len() == 3 + 2 * n && r[0] != "cell").collect();
    let mut err = vec![];
    let names: Vec<&str> = rows.iter().map(|r| r[0].trim_start_matches("olrow_pfal__")).collect();
    if names.iter().copied().collect::<std::collections::BTreeSet<_>>() != DRIVES.into_iter().collect() || names.len() != DRIVES.len() {
        err.push(format!("drive rows {names:?}, expected {DRIVES:?}"));
    }
    // Table entry (middle VPC/input transition, 15 fF) of the Liberty text.
    let (i, j) = (1, 2);
    for r in rows {
        let (cell, one) = (r[0], r[1]);
        let area = |c: &str| lef.get(c).and_then(|m| m.size_um()).map(|(w, h)| format!("{:.2}", w * h)).unwrap_or_default();
        if r[2] != format!("{} / {}", area(cell), area(one)) {
            err.push(format!("{cell}: area {} against the LEF's {} / {}", r[2], area(cell), area(one)));
        }
        for (k, (corner, lib)) in s.libs.iter().enumerate() {
            let data = &s.data.iter().find(|c| &c.corner == corner).unwrap().cells;
            let worst = |c: &str| -> Option<f64> {
                let d = data.iter().find(|d| d.cell == c)?;
                d.arcs.iter().flat_map(|a| ["cell_rise", "cell_fall"].map(|t| olrow_char::liberty::table_value(lib, c, &a.output, t, i, j).ok())).collect::<Option<Vec<f64>>>()?.into_iter().reduce(f64::max)
            };
            let want = match (worst(cell), worst(one)) {
                (Some(a), Some(b)) => format!("{a:.3} / {b:.3}"),
                _ => "no Liberty delay".into(),
            };
            if r[3 + k] != want {
                err.push(format!("{cell} {corner}: delay {} against the Liberty's {want}", r[3 + k]));
            }
            if pair(&r[3 + k]).is_none_or(|(a, b)| a >= b) {
                err.push(format!("{cell} {corner}: delay {} not below its x1's", r[3 + k]));
            }
            let energy = |c: &str| -> Option<f64> {
                let e: Vec<f64> = data.iter().find(|d| d.cell == c)?.arcs.iter().filter_map(|a| a.energy_fj.get(i).and_then(|r| r.get(j)).copied()).collect();
                (!e.is_empty()).then(|| e.iter().sum::<f64>() / e.len() as f64)
            };
            let want = match (energy(cell), energy(one)) {
                (Some(a), Some(b)) => format!("{a:.2} / {b:.2}"),
                _ => "-".into(),
            };
            if r[3 + n + k] != want {
                err.push(format!("{cell} {corner}: energy {} against the data's {want}", r[3 + n + k]));
            }
        }
    }
    err
}

#[test]
fn drive_table_matches_its_sources() {
    let md = std::fs::read_to_string(olrow_tech::root().join("reports/cells.md")).unwrap();
    let e = drive_errors(&md, &sources());
    assert!(e.is_empty(), "{e:#?}");
}

#[test]
fn damaged_drive_tables_are_caught() {
    let root = olrow_tech::root();
    let s = sources();
    let md = std::fs::read_to_string(root.join("reports/cells.md")).unwrap();
    let mut n = 0;
    for (p, c) in cases("cellsmd_") {
        assert!(md.contains(&c.find), "{}: `{}` not in reports/cells.md", p.display(), c.find);
        let e = drive_errors(&md.replacen(&c.find, &c.replace, 1), &s);
        println!("{} ({}): {e:?}", p.display(), c.cell);
        assert!(e.iter().any(|x| x.contains(&c.cell)), "{} not caught", p.display());
        n += 1;
    }
    assert!(n >= 1, "damaged drive tables: {n}");
}
