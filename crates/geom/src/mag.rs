//! Magic `.mag` output for sky130A (magscale 1 2: one unit is 5 nm).
//!
//! Magic has no implant or contact-cut layers of its own: device types are inferred here
//! from the drawn layers, as Magic's GDS reader does (diff under psdm is pdiff, a licon
//! over poly is a polycont, poly across diff is a gate), so the .mag and the GDS of a cell
//! describe the same devices.

use crate::{Cell, Layer, Library, Rect, GRID};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

fn inside_any(r: &Rect, of: &[Rect]) -> bool {
    let c = r.center();
    of.iter().any(|o| o.contains_point(c))
}

/// Magic paint layers of one cell, in the order they are written (later ones paint over).
fn paint(cell: &Cell) -> Vec<(&'static str, Rect)> {
    let get = |l: Layer| cell.drawn(l).collect::<Vec<_>>();
    let (psdm, lvtn, poly, diff, tap) = (get(Layer::psdm), get(Layer::lvtn), get(Layer::poly), get(Layer::diff), get(Layer::tap));
    let mut out = vec![];
    for r in get(Layer::nwell) {
        out.push(("nwell", r));
    }
    for r in &diff {
        out.push((if inside_any(r, &psdm) { "pdiff" } else { "ndiff" }, *r));
    }
    for r in &tap {
        out.push((if inside_any(r, &psdm) { "psubdiff" } else { "nsubdiff" }, *r));
    }
    for r in &poly {
        out.push(("poly", *r));
    }
    for d in &diff {
        for p in &poly {
            if let Some(g) = d.intersect(p) {
                let gate = match (inside_any(&g, &psdm), inside_any(&g, &lvtn)) {
                    (true, true) => "pmoslvt",
                    (true, false) => "pmos",
                    (false, true) => "nmoslvt",
                    (false, false) => "nmos",
                };
                out.push((gate, g));
            }
        }
    }
    for c in get(Layer::licon1) {
        let kind = if inside_any(&c, &poly) {
            "polycont"
        } else if inside_any(&c, &diff) {
            if inside_any(&c, &psdm) { "pdiffc" } else { "ndiffc" }
        } else if inside_any(&c, &psdm) {
            "psubdiffcont"
        } else {
            "nsubdiffcont"
        };
        out.push((kind, c));
    }
    for (l, t) in [(Layer::li1, "locali"), (Layer::mcon, "viali"), (Layer::met1, "metal1"), (Layer::via, "via1"), (Layer::met2, "metal2")] {
        for r in get(l) {
            out.push((t, r));
        }
    }
    out
}

fn magic_type(l: Layer) -> &'static str {
    match l {
        Layer::li1 => "locali",
        Layer::met1 => "metal1",
        Layer::met2 => "metal2",
        Layer::poly => "poly",
        Layer::nwell => "nwell",
        Layer::pwell => "pwell",
        _ => "space",
    }
}

fn units(v: i64, cell: &Cell) -> Result<i64> {
    if v % GRID != 0 {
        bail!("cell {}: coordinate {v} nm is off the {GRID} nm grid", cell.name)
    }
    Ok(v / GRID)
}

fn rect_text(r: &Rect, cell: &Cell) -> Result<String> {
    Ok(format!("{} {} {} {}", units(r.x0, cell)?, units(r.y0, cell)?, units(r.x1, cell)?, units(r.y1, cell)?))
}

/// The text of one cell's .mag file (polygons other than rectangles are not written:
/// our generator draws rectangles only).
pub fn to_mag(cell: &Cell) -> Result<String> {
    let mut s = String::from("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n");
    let mut by_type: BTreeMap<usize, (&str, Vec<Rect>)> = BTreeMap::new();
    let mut order: Vec<&str> = vec![];
    for (t, r) in paint(cell) {
        let i = order.iter().position(|o| *o == t).unwrap_or_else(|| {
            order.push(t);
            order.len() - 1
        });
        by_type.entry(i).or_insert((t, vec![])).1.push(r);
    }
    for (_, (t, rects)) in by_type {
        writeln!(s, "<< {t} >>")?;
        for r in rects {
            writeln!(s, "rect {}", rect_text(&r, cell)?)?;
        }
    }
    if !cell.labels.is_empty() {
        s.push_str("<< labels >>\n");
        let mut ports: Vec<&str> = vec![];
        for l in &cell.labels {
            let at = crate::Rect::new(l.at.x, l.at.y, l.at.x, l.at.y);
            writeln!(s, "rlabel {} s {} 0 {}", magic_type(l.layer), rect_text(&at, cell)?, l.text)?;
            if l.pin {
                let n = ports.iter().position(|p| *p == l.text).unwrap_or_else(|| {
                    ports.push(&l.text);
                    ports.len() - 1
                });
                writeln!(s, "port {} nsew", n + 1)?;
            }
        }
    }
    for i in &cell.instances {
        let [a, b, d, e] = i.orient.matrix();
        writeln!(s, "use {} {}", i.cell, i.name)?;
        writeln!(s, "transform {a} {b} {} {d} {e} {}", units(i.at.x, cell)?, units(i.at.y, cell)?)?;
        writeln!(s, "box 0 0 0 0")?;
    }
    if let Some(b) = cell.boundary {
        writeln!(s, "<< properties >>\nstring FIXED_BBOX {}", rect_text(&b, cell)?)?;
    }
    s.push_str("<< end >>\n");
    Ok(s)
}

/// Writes one .mag per cell into `dir` (each through a temporary name).
pub fn write(lib: &Library, dir: &Path) -> Result<()> {
    std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
    for c in &lib.cells {
        let text = to_mag(c)?;
        let path = dir.join(format!("{}.mag", c.name));
        let tmp = dir.join(format!(".{}.mag.part", c.name));
        std::fs::write(&tmp, text).with_context(|| format!("writing {}", tmp.display()))?;
        std::fs::rename(&tmp, &path).with_context(|| format!("renaming to {}", path.display()))?;
    }
    Ok(())
}
