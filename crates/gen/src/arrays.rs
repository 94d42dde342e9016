//! Test placements: a cell between two taps, and abutment arrays of whole rows.

use olrow_geom::{Cell, Library, Orient, Point, Rect};
use olrow_tech::Template;

fn width(lib: &Library, name: &str) -> anyhow::Result<i64> {
    let c = lib.cell(name).ok_or_else(|| anyhow::anyhow!("no cell {name} in library {}", lib.name))?;
    Ok(c.boundary.ok_or_else(|| anyhow::anyhow!("cell {name} has no boundary"))?.width())
}

/// Places `names` left to right in one row whose bottom edge is at `y`. Rows flipped
/// about x (FS, S) are mirrored into the same band. Returns the row width.
pub fn place_row(top: &mut Cell, lib: &Library, names: &[String], y: i64, flip_y: bool, flip_x: bool, h: i64) -> anyhow::Result<i64> {
    let mut x = 0;
    for (k, n) in names.iter().enumerate() {
        let w = width(lib, n)?;
        let (orient, at) = match (flip_y, flip_x) {
            (false, false) => (Orient::N, Point::new(x, y)),
            (false, true) => (Orient::FN, Point::new(x + w, y)),
            (true, false) => (Orient::FS, Point::new(x, y + h)),
            (true, true) => (Orient::S, Point::new(x + w, y + h)),
        };
        top.place(format!("r{y}_{k}"), n, at, orient);
        x += w;
    }
    Ok(x)
}

pub fn tap_name(t: &Template) -> String {
    crate::cell_name(t, "tap_2")
}

/// `cell` between two tap cells, as top cell `tb_<cell>`.
pub fn between_taps(t: &Template, lib: &Library, cell: &str) -> anyhow::Result<Cell> {
    let mut top = Cell::new(format!("tb_{cell}"));
    let tap = tap_name(t);
    let w = place_row(&mut top, lib, &[tap.clone(), cell.to_string(), tap], 0, false, false, t.site.height)?;
    top.boundary = Some(Rect::new(0, 0, w, t.site.height));
    Ok(top)
}

/// `names` with tap cells inserted so that no run of other cells between two taps is
/// wider than the template's maximum tap spacing (and a tap at each end).
pub fn with_taps(t: &Template, lib: &Library, names: &[String]) -> anyhow::Result<Vec<String>> {
    let tap = tap_name(t);
    let mut out = vec![tap.clone()];
    let mut run = 0;
    for n in names {
        let w = width(lib, n)?;
        if w > t.tap.max_spacing {
            anyhow::bail!("cell {n} ({w} nm) is wider than the maximum tap spacing {} nm", t.tap.max_spacing);
        }
        if run + w > t.tap.max_spacing {
            out.push(tap.clone());
            run = 0;
        }
        out.push(n.clone());
        run += w;
    }
    out.push(tap);
    Ok(out)
}

/// Four rows sharing edges as in a block (N, FS, N, FS): every cell in each, with taps
/// at the template's spacing, the order rotated from row to row and rows 2 and 3
/// mirrored in x, so that many different pairs and orientations meet.
pub fn abutment_array(t: &Template, lib: &Library, cells: &[String], name: &str) -> anyhow::Result<Cell> {
    let mut top = Cell::new(name);
    let h = t.site.height;
    let mut wmax = 0;
    for row in 0..4usize {
        let k = row * cells.len() / 4;
        let rotated: Vec<String> = cells[k..].iter().chain(cells[..k].iter()).cloned().collect();
        let names = with_taps(t, lib, &rotated)?;
        let w = place_row(&mut top, lib, &names, row as i64 * h, row % 2 == 1, row >= 2, h)?;
        wmax = wmax.max(w);
    }
    top.boundary = Some(Rect::new(0, 0, wmax, 4 * h));
    Ok(top)
}
