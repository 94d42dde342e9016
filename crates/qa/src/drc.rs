//! `drc`: every cell alone between the library's tap cells through Magic DRC
//! (drc(full)) and the kit's KLayout deck (feol, beol, offgrid), batched like `abut`:
//! all placements go into one array per chunk, each chunk is one run per tool, and every
//! error is mapped back to its placement by location.
//!
//! A placement is the cell in a row `tap cell tap` (N) with the flipped row above it
//! (FS), sharing their VPWR edge as a block's rows do, so the cell is seen in both row
//! orientations with its wells tied (Magic's nwell.4 / LU rules see a legal row). A cell
//! k rows tall (the kit's double-height cells) is placed once, in N, beside a column of
//! k taps on each side (alternately N and FS), the rows it spans.
//! Unlike `abut`, no pairs: `--cells` asks for single cells only.

use crate::abut::{err_rect, oname, place, run_tools, Block, Inst, Plan, GAP};
use crate::report::{um, Report, Severity, Sink};
use crate::Lib;
use anyhow::{bail, Context, Result};
use olrow_geom::{Orient, Rect};
use serde_json::json;
use std::collections::BTreeMap;
use std::path::Path;

pub const NAME: &str = "drc";

/// Rows a cell spans (1 for a cell of the row height).
fn rows_of(lib: &Lib, cell: &str) -> Result<i64> {
    let (hc, h) = (lib.boundary(cell).height(), lib.desc.site.height);
    if hc <= 0 || hc % h != 0 {
        bail!("cell {cell}: height {} um is not a whole number of {} um rows, it cannot be placed between taps", um(hc), um(h));
    }
    Ok(hc / h)
}

/// Row orientation of row `r` of a block (rows flip about their shared edges).
fn row_orient(r: i64) -> Orient {
    if r % 2 == 0 {
        Orient::N
    } else {
        Orient::FS
    }
}

/// The instances of one placement with its lower left corner at (x, y): per row a tap on
/// each side; the cell in every row (1 row tall) or once at the bottom (taller).
fn block_insts(lib: &Lib, tap: &str, cell: &str, x: i64, y: i64) -> Result<(Vec<Inst>, i64, i64)> {
    let h = lib.desc.site.height;
    let k = rows_of(lib, cell)?;
    let (tw, cw) = (lib.boundary(tap).width(), lib.boundary(cell).width());
    let rows = k.max(2);
    let mut insts = vec![];
    for r in 0..rows {
        let (o, yr) = (row_orient(r), y + r * h);
        insts.push(place(lib, tap, o, x, yr));
        if k == 1 || r == 0 {
            insts.push(place(lib, cell, o, x + tw, yr));
        }
        insts.push(place(lib, tap, o, x + tw + cw, yr));
    }
    Ok((insts, 2 * tw + cw, rows * h))
}

/// One placement per cell, in shelves about `width` nm wide.
pub fn plan(lib: &Lib, cells: &[String], width: i64) -> Result<Plan> {
    let tap = lib.tap_cell()?;
    let tw = lib.boundary(&tap).width();
    let (mut blocks, mut insts) = (vec![], vec![]);
    let (mut x, mut y, mut shelf_h) = (0i64, 0i64, 0i64);
    for c in cells {
        let bw = 2 * tw + lib.boundary(c).width();
        if x > 0 && x + bw > width {
            (x, y, shelf_h) = (0, y + shelf_h + GAP, 0);
        }
        let (bi, bw, bh) = block_insts(lib, &tap, c, x, y)?;
        let first = insts.len();
        insts.extend(bi);
        let spans = vec![("tap".into(), 0, tw), ("cell".into(), tw, bw - tw), ("tap".into(), bw - tw, bw)];
        blocks.push(Block { cells: vec![c.clone()], orients: vec![Orient::N], bbox: Rect::new(x, y, x + bw, y + bh), spans, insts: first..insts.len() });
        shelf_h = shelf_h.max(bh);
        x += bw + GAP;
    }
    Ok(Plan { blocks, insts })
}

/// Where in the placement an error lies: the row (and its orientation) and the part of
/// the row (the cell, a tap, or an abutment of the cell with a tap).
fn locate(lib: &Lib, b: &Block, bx: Rect) -> String {
    let h = lib.desc.site.height;
    let (r0, r1) = (bx.y0.div_euclid(h), (bx.y1 - 1).max(bx.y0).div_euclid(h));
    let row = |r: i64| format!("row {} ({})", r + 1, oname(row_orient(r)));
    let rows = if r0 == r1 { row(r0) } else { format!("{} to {}", row(r0), row(r1)) };
    let (tw, cw) = (b.spans[1].1, b.spans[1].2 - b.spans[1].1);
    let near = 500;
    let at_left = bx.x0 - near <= tw && bx.x1 + near >= tw;
    let at_right = bx.x0 - near <= tw + cw && bx.x1 + near >= tw + cw;
    let part = if bx.x1 <= tw || bx.x0 >= tw + cw {
        "in a tap cell".to_string()
    } else if at_left || at_right {
        format!("in the cell, near its {} edge (a tap beside it)", if at_left { "left" } else { "right" })
    } else {
        "in the cell".to_string()
    };
    format!("{rows}, {part}")
}

/// A box of the placement in the cell's own coordinates: the cell sits one tap width in,
/// in N in the bottom row and in FS (mirrored about the shared edge) in the row above.
fn cell_box(lib: &Lib, b: &Block, rel: Rect) -> Rect {
    let (h, tw) = (lib.desc.site.height, b.spans[1].1);
    let single = lib.boundary(&b.cells[0]).height() == h;
    if single && rel.y0 >= h {
        Rect::new(rel.x0 - tw, 2 * h - rel.y1, rel.x1 - tw, 2 * h - rel.y0)
    } else {
        rel.translated(-tw, 0)
    }
}

pub fn run(lib: &Lib, cells: &[String], work: &Path) -> Result<Report> {
    let t0 = std::time::Instant::now();
    let tap = lib.tap_cell()?;
    let plan = plan(lib, cells, 400_000)?;
    let (mc, kc) = crate::abut::default_chunks(plan.blocks.len());
    if work.exists() {
        std::fs::remove_dir_all(work).with_context(|| format!("cannot clear {}", work.display()))?;
    }
    let rr = run_tools(lib, &plan, mc, kc, work, &format!("drc_{}", lib.name))?;
    let mut s = Sink::new(NAME, &lib.name);
    let mut per_cell: BTreeMap<String, usize> = BTreeMap::new();
    for m in &rr.mapped {
        let rule = format!("drc.{}.{}", m.tool, crate::abut::rule_name(m.tool, &m.err.rule));
        let ab = err_rect(&m.err);
        let Some(k) = m.block else {
            s.add(&[], &rule, Severity::Error, None, Some(ab), format!("{}: {} at {ab} of the array, outside every placement", m.tool, m.err.rule), vec![]);
            continue;
        };
        let b = &plan.blocks[k];
        let rel = ab.translated(-b.bbox.x0, -b.bbox.y0);
        let cb = cell_box(lib, b, rel);
        *per_cell.entry(b.cells[0].clone()).or_insert(0) += 1;
        s.add(
            &[b.cells[0].as_str()],
            &rule,
            Severity::Error,
            None,
            Some(cb),
            format!("{}: {} — {} alone between {tap} cells, box {cb} in the cell: {}", m.tool, m.err.rule, b.cells[0], locate(lib, b, rel)),
            vec![
                ("placement_box_um", json!(rel.um())),
                ("array_box_um", json!(m.err.box_um)),
                ("tool", json!(m.tool)),
                ("kit_rule", json!(crate::abut::rule_name(m.tool, &m.err.rule))),
            ],
        );
    }
    let tall = cells.iter().filter(|c| rows_of(lib, c).is_ok_and(|k| k > 1)).count();
    let notes = vec![
        format!(
            "{} cells, each alone between {tap} cells in a row (N) and its flipped row above (FS){}; {} placements, gap {} um, in {mc} Magic drc(full) array run(s) and {kc} KLayout sky130A_mr.drc (feol, beol, offgrid) array run(s)",
            cells.len(),
            if tall > 0 { format!(", {tall} multi-row cell(s) once in N beside a column of taps") } else { String::new() },
            plan.blocks.len(),
            um(GAP),
        ),
        "box_um: in the cell's coordinates (the row's orientation undone); placement_box_um: in the placement's (origin at the lower left of its left tap cell); array_box_um: in the array's".into(),
    ];
    let details = json!({ "runs": rr.runs, "placements": plan.blocks.len(), "errors_per_cell": per_cell });
    Ok(Report::new(NAME, lib, cells.to_vec(), s.findings, notes, details, t0))
}
