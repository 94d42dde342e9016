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

/// The stretches of a cell without a tap of its own: from its left edge to its first tap
/// instance, the widest between two of its taps, and from its last tap to its right edge.
/// A cell without taps is one stretch of its width (`None`).
fn tap_free(t: &Template, lib: &Library, name: &str) -> anyhow::Result<(i64, Option<(i64, i64)>)> {
    let w = width(lib, name)?;
    let tap = tap_name(t);
    let tw = width(lib, &tap)?;
    let mut xs: Vec<i64> = lib.cell(name).into_iter().flat_map(|c| c.instances.iter()).filter(|i| i.cell == tap).map(|i| i.at.x).collect();
    xs.sort();
    let (Some(first), Some(last)) = (xs.first(), xs.last()) else { return Ok((w, None)) };
    let inner = xs.windows(2).map(|p| p[1] - p[0] - tw).max().unwrap_or(0);
    Ok((*first, Some((inner, w - last - tw))))
}

/// `names` with tap cells inserted so that no run of other cells between two taps is
/// wider than the template's maximum tap spacing (and a tap at each end). A cell holding
/// tap cells of its own (a block with a tap at each end) ends the run at its first tap and
/// starts the next at its last.
pub fn with_taps(t: &Template, lib: &Library, names: &[String]) -> anyhow::Result<Vec<String>> {
    let tap = tap_name(t);
    let mut out = vec![tap.clone()];
    let mut run = 0;
    for n in names {
        let (left, inner) = tap_free(t, lib, n)?;
        let widest = inner.map_or(left, |(i, r)| left.max(i).max(r));
        if widest > t.tap.max_spacing {
            anyhow::bail!("cell {n} has {widest} nm without a tap, more than the maximum tap spacing {} nm", t.tap.max_spacing);
        }
        if run + left > t.tap.max_spacing {
            out.push(tap.clone());
            run = 0;
        }
        out.push(n.clone());
        run = match inner {
            Some((_, right)) => right,
            None => run + left,
        };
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

#[cfg(test)]
mod unit {
    use super::*;

    /// A block wider than the tap spacing with a tap instance at each end takes no tap of the
    /// row's around it; the same width without taps is refused; cells after a block start a
    /// new run at its last tap.
    #[test]
    fn with_taps_reads_a_cells_own_taps() {
        let (t, r) = olrow_tech::ours().unwrap();
        let mut lib = crate::build_structural(&t, &r).lib;
        let tap = tap_name(&t);
        let tw = width(&lib, &tap).unwrap();
        let w = t.tap.max_spacing + 2 * tw;
        let mut block = Cell::new("block");
        block.boundary = Some(Rect::new(0, 0, w, t.site.height));
        block.place("t0", &tap, Point::new(0, 0), Orient::N);
        block.place("t1", &tap, Point::new(w - tw, 0), Orient::N);
        lib.add(block);
        let mut bare = Cell::new("bare");
        bare.boundary = Some(Rect::new(0, 0, w - 2 * tw + 460, t.site.height));
        lib.add(bare);
        let mut small = Cell::new("small");
        small.boundary = Some(Rect::new(0, 0, t.tap.max_spacing / 2, t.site.height));
        lib.add(small);
        let names = |v: &[&str]| v.iter().map(|s| s.to_string()).collect::<Vec<_>>();
        let row = with_taps(&t, &lib, &names(&["block", "small", "small", "block"])).unwrap();
        assert_eq!(row, names(&[&tap, "block", "small", "small", "block", &tap]));
        let row = with_taps(&t, &lib, &names(&["small", "small", "small"])).unwrap();
        assert_eq!(row, names(&[&tap, "small", "small", &tap, "small", &tap]));
        assert!(with_taps(&t, &lib, &names(&["bare"])).is_err());
    }
}
