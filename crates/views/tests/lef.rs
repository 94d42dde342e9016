use olrow_views::{diff, lef, read_lef, write_lef, Direction};
use std::path::PathBuf;

fn tmp(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join("olrow-views")
        .join(name)
}

fn ours() -> (olrow_geom::Library, olrow_tech::Template) {
    let (t, r) = olrow_tech::ours().unwrap();
    (olrow_gen::build(&t, &r).unwrap().lib, t)
}

fn kit_lef() -> PathBuf {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    PathBuf::from(root).join("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
}

#[test]
fn kit_lef_loads() {
    let lib = read_lef(kit_lef()).unwrap();
    assert!(lib.macros.len() > 400, "{} macros", lib.macros.len());
    let inv = lib.get("sky130_fd_sc_hd__inv_1").unwrap();
    assert_eq!(inv.size, Some((1380, 2720)));
    assert_eq!(inv.site.as_deref(), Some("unithd"));
    let a = inv.pin("A").unwrap();
    let y = inv.pin("Y").unwrap();
    assert_eq!(a.direction, Some(Direction::Input));
    assert_eq!(y.direction, Some(Direction::Output));
    assert!(!a.rects_on("li1").is_empty() && !y.rects_on("li1").is_empty());
    assert!(!inv.obs.is_empty());
}

#[test]
fn round_trip_ours() {
    let (lib, t) = ours();
    let names: Vec<&str> = lib.cells.iter().map(|c| c.name.as_str()).collect();
    let text = lef(&lib, &t, &names).unwrap();
    println!("{text}");
    let p = tmp("ours.lef");
    write_lef(&p, &text).unwrap();
    let back = read_lef(&p).unwrap();
    assert_eq!(back.sites.len(), 1);
    assert_eq!(back.sites[0].name, t.site.name);
    assert_eq!(back.sites[0].size, (t.site.width, t.site.height));
    assert_eq!(back.macros.len(), lib.cells.len());
    for c in &lib.cells {
        let m = back.get(&c.name).unwrap();
        let b = c.boundary.unwrap();
        assert_eq!(m.size, Some((b.x1, b.y1)), "{}", c.name);
        let want = olrow_views::pins(c).unwrap();
        assert_eq!(m.pins.len(), want.len(), "{}", c.name);
        for p in want {
            let got = m.pin(&p.name).unwrap();
            for (l, g) in &p.shapes {
                assert!(
                    got.rects_on(l.name()).contains(&g.bbox()),
                    "{} {}",
                    c.name,
                    p.name
                );
            }
        }
    }
    // Same input, same bytes.
    assert_eq!(text, lef(&lib, &t, &names).unwrap());
    assert!(!text
        .lines()
        .any(|l| l.starts_with("MACRO") && l.ends_with(';')));
}

#[test]
fn moved_pin_is_different() {
    let (lib, t) = ours();
    let name = format!("{}__inv_1", t.library.name);
    let text = lef(&lib, &t, &[&name]).unwrap();
    let p0 = tmp("inv.lef");
    write_lef(&p0, &text).unwrap();
    let mut moved = lib.clone();
    let cell = moved.cells.iter_mut().find(|c| c.name == name).unwrap();
    for s in cell.shapes.iter_mut() {
        if s.purpose == olrow_geom::Purpose::Pin && s.layer == olrow_geom::Layer::li1 {
            if let olrow_geom::Geom::Rect(r) = &mut s.geom {
                *r = r.translated(0, 340);
            }
        }
    }
    for l in cell
        .labels
        .iter_mut()
        .filter(|l| l.layer == olrow_geom::Layer::li1)
    {
        l.at.y += 340;
    }
    let p1 = tmp("inv_moved.lef");
    write_lef(&p1, &lef(&moved, &t, &[&name]).unwrap()).unwrap();
    let d = diff(&read_lef(&p0).unwrap(), &read_lef(&p1).unwrap());
    println!("{d:#?}");
    assert!(d.iter().any(|l| l.contains("PIN")), "{d:?}");
    assert!(diff(&read_lef(&p0).unwrap(), &read_lef(&p0).unwrap()).is_empty());
}

#[test]
fn site_block_and_errors_name_the_file() {
    let (lib, t) = ours();
    let text = lef(&lib, &t, &[]).unwrap();
    assert!(text.contains("SITE olrow_pfal_site\n    CLASS CORE ;\n    SYMMETRY X Y ;\n    SIZE 0.460 BY 5.440 ;\nEND olrow_pfal_site\n"), "{text}");
    assert!(text.starts_with("VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n"));
    // A broken file: the error names it and the line.
    let bad = tmp("bad.lef");
    write_lef(&bad, &text.replace("SIZE 0.460 BY", "SIZE 0.460 XX")).unwrap();
    let e = read_lef(&bad).unwrap_err().to_string();
    assert!(e.contains("bad.lef") && e.contains("line_num"), "{e}");
    let e = read_lef(tmp("missing.lef")).unwrap_err().to_string();
    assert!(e.contains("missing.lef"), "{e}");
    // No cell boundary: error names the cell.
    let mut l2 = lib.clone();
    l2.cells[0].boundary = None;
    let n = l2.cells[0].name.clone();
    let e = lef(&l2, &t, &[&n]).unwrap_err().to_string();
    assert!(e.contains(&n) && e.contains("boundary"), "{e}");
}
