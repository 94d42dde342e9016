//! `abut`: every ordered pair of cells, side by side in every orientation pair that rows
//! produce, through Magic DRC (drc(full)) and the kit's KLayout deck (feol, beol,
//! offgrid), batched: all placements go into one array layout per chunk, each chunk is
//! one Magic and one KLayout run, and each error is mapped back to its placement by
//! location.
//!
//! A placement ("block") of the ordered pair (A, B) is two rows sharing their VPWR
//! edge, as a block's rows do: the bottom row unflipped, `tap A B tap` with A and B in
//! N or FN, the top row flipped about x (FS / S), so each block holds two orientation
//! pairs and four blocks per pair hold all eight (N/FN x N/FN, FS/S x FS/S). Taps at both
//! row ends tie the wells (Magic's nwell.4 / LU rules see a legal row). Each cell also
//! gets one block alone between taps, so that errors a cell has on its own are told
//! apart from errors of the abutment. Blocks are a gap apart (larger than any
//! interaction distance of the deck's rules between the rows and cells of two blocks).

use crate::report::{um, Report, Severity, Sink};
use crate::Lib;
use anyhow::{anyhow, bail, Context, Result};
use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef};
use olrow_flow::DrcError;
use olrow_geom::{Orient, Rect};
use serde_json::json;
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

pub const NAME: &str = "abut";

/// Gap between blocks, nm.
pub const GAP: i64 = 3000;

/// Bottom-row orientation pairs; the top row uses their flips about x.
pub const ROW_PAIRS: [(Orient, Orient); 4] = [(Orient::N, Orient::N), (Orient::N, Orient::FN), (Orient::FN, Orient::N), (Orient::FN, Orient::FN)];

pub fn flip_x(o: Orient) -> Orient {
    match o {
        Orient::N => Orient::FS,
        Orient::FN => Orient::S,
        o => o,
    }
}

pub(crate) fn oname(o: Orient) -> &'static str {
    match o {
        Orient::N => "N",
        Orient::FN => "FN",
        Orient::FS => "FS",
        Orient::S => "S",
        Orient::W => "W",
        Orient::E => "E",
        Orient::FW => "FW",
        Orient::FE => "FE",
    }
}

/// One placement in the array.
#[derive(Clone, Debug)]
pub struct Block {
    /// [A, B], or [A] alone between taps.
    pub cells: Vec<String>,
    /// Bottom-row orientations (the top row flips them about x).
    pub orients: Vec<Orient>,
    /// Extent in the array (both rows, taps included).
    pub bbox: Rect,
    /// x spans of the row's cells relative to the block origin: (label, x0, x1).
    pub spans: Vec<(String, i64, i64)>,
    /// Its instances in `Plan::insts`.
    pub insts: std::ops::Range<usize>,
}

/// A placed instance: cell, orientation, position of the origin (nm).
#[derive(Clone, Debug)]
pub struct Inst {
    pub cell: String,
    pub orient: Orient,
    pub at: (i64, i64),
}

pub struct Plan {
    pub blocks: Vec<Block>,
    pub insts: Vec<Inst>,
}

/// Places one instance so that its transformed boundary's lower left lands on (x, y).
pub(crate) fn place(lib: &Lib, cell: &str, o: Orient, x: i64, y: i64) -> Inst {
    let tb = lib.boundary(cell).transformed(o, olrow_geom::Point::new(0, 0));
    Inst { cell: cell.to_string(), orient: o, at: (x - tb.x0, y - tb.y0) }
}

/// Lays out the blocks of `units` (each a list of cells, 1 or 2, and bottom orientations)
/// in shelves about `width` nm wide.
pub fn plan(lib: &Lib, units: &[(Vec<String>, Vec<Orient>)], width: i64) -> Result<Plan> {
    let tap = lib.tap_cell()?;
    let h = lib.desc.site.height;
    let tw = lib.boundary(&tap).width();
    let mut blocks = vec![];
    let mut insts = vec![];
    let (mut x, mut y) = (0i64, 0i64);
    for (cells, orients) in units {
        let bw: i64 = 2 * tw + cells.iter().map(|c| lib.boundary(c).width()).sum::<i64>();
        if x > 0 && x + bw > width {
            x = 0;
            y += 2 * h + GAP;
        }
        let mut spans = vec![];
        let first = insts.len();
        for (row, ybase) in [(0, y), (1, y + h)] {
            let mut cx = x;
            let mut row_cells: Vec<(String, Orient, String)> = vec![(tap.clone(), Orient::N, "tap".into())];
            for (k, (c, o)) in cells.iter().zip(orients).enumerate() {
                row_cells.push((c.clone(), *o, ["A", "B"][k].into()));
            }
            row_cells.push((tap.clone(), Orient::N, "tap".into()));
            for (c, o, label) in row_cells {
                let o = if row == 1 { flip_x(o) } else { o };
                let w = lib.boundary(&c).width();
                insts.push(place(lib, &c, o, cx, ybase));
                if row == 0 {
                    spans.push((label, cx - x, cx - x + w));
                }
                cx += w;
            }
        }
        blocks.push(Block { cells: cells.clone(), orients: orients.clone(), bbox: Rect::new(x, y, x + bw, y + 2 * h), spans, insts: first..insts.len() });
        x += bw + GAP;
    }
    Ok(Plan { blocks, insts })
}

fn strans(o: Orient) -> Option<GdsStrans> {
    let (reflected, angle) = o.gds();
    (reflected || angle != 0.0).then(|| GdsStrans { reflected, angle: (angle != 0.0).then_some(angle), ..Default::default() })
}

/// Names of every struct `top` uses in `g`, including itself.
fn closure(g: &GdsLibrary, names: &[String]) -> BTreeSet<String> {
    let mut seen = BTreeSet::new();
    let mut todo: Vec<String> = names.to_vec();
    while let Some(n) = todo.pop() {
        if !seen.insert(n.clone()) {
            continue;
        }
        if let Some(s) = g.structs.iter().find(|s| s.name == n) {
            for e in &s.elems {
                match e {
                    GdsElement::GdsStructRef(r) => todo.push(r.name.clone()),
                    GdsElement::GdsArrayRef(a) => todo.push(a.name.clone()),
                    _ => {}
                }
            }
        }
    }
    seen
}

/// Writes the array GDS: the library's cells copied from its GDS file (cells replaced in
/// memory written from the model) plus the top cell `top` holding `insts`. Run-time copy
/// under the build folder only.
pub fn write_array(lib: &Lib, src: &GdsLibrary, insts: &[Inst], top: &str, path: &Path) -> Result<()> {
    let scale = 1e-9 / src.units.db_unit(); // nm -> database units
    let db = |v: i64| -> Result<i32> {
        let f = v as f64 * scale;
        if (f - f.round()).abs() > 1e-6 {
            bail!("{} nm is not on the database grid of {}", v, lib.gds_path.display());
        }
        Ok(i32::try_from(f.round() as i64)?)
    };
    let used: Vec<String> = insts.iter().map(|i| i.cell.clone()).collect::<BTreeSet<_>>().into_iter().collect();
    let mut out = GdsLibrary::new(format!("{}_abut", lib.name));
    out.units = src.units.clone();
    let replaced: BTreeSet<&String> = lib.replaced.iter().collect();
    for n in closure(src, &used) {
        if replaced.contains(&n) {
            if (scale - 1.0).abs() > 1e-12 {
                bail!("replaced cell {n}: the source GDS is not in nm database units");
            }
            let one = olrow_geom::Library { name: "x".into(), cells: vec![lib.cell(&n).clone()] };
            out.structs.extend(olrow_geom::gds::to_gds(&one)?.structs);
        } else {
            let s = src.structs.iter().find(|s| s.name == n).ok_or_else(|| anyhow!("{}: no cell {n}", lib.gds_path.display()))?;
            out.structs.push(s.clone());
        }
    }
    let mut t = GdsStruct::new(top);
    for i in insts {
        t.elems.push(GdsStructRef { name: i.cell.clone(), xy: GdsPoint::new(db(i.at.0)?, db(i.at.1)?), strans: strans(i.orient), ..Default::default() }.into());
    }
    out.structs.push(t);
    let tmp = path.with_extension("gds.part");
    if let Some(d) = path.parent() {
        std::fs::create_dir_all(d)?;
    }
    out.save(&tmp).map_err(|e| anyhow!("writing {}: {e:?}", tmp.display()))?;
    std::fs::rename(&tmp, path).with_context(|| format!("renaming to {}", path.display()))
}

pub fn load_src(lib: &Lib) -> Result<GdsLibrary> {
    GdsLibrary::load(&lib.gds_path).map_err(|e| anyhow!("{}: not a readable GDS file: {e:?}", lib.gds_path.display()))
}

/// The units to place: every ordered pair in the four bottom-row orientation pairs, and
/// every cell alone.
pub fn units(cells: &[String]) -> Vec<(Vec<String>, Vec<Orient>)> {
    let mut u = vec![];
    for a in cells {
        u.push((vec![a.clone()], vec![Orient::N]));
    }
    for a in cells {
        for b in cells {
            for (oa, ob) in ROW_PAIRS {
                u.push((vec![a.clone(), b.clone()], vec![oa, ob]));
            }
        }
    }
    u
}

/// The short rule name: Magic's text ends in "(name)"; KLayout's category is the name.
pub fn rule_name(tool: &str, text: &str) -> String {
    if tool == "magic" {
        if let (Some(a), Some(b)) = (text.rfind('('), text.rfind(')')) {
            if a < b {
                return text[a + 1..b].to_string();
            }
        }
    }
    text.to_string()
}

/// One tool error mapped back to its block.
#[derive(Clone, Debug)]
pub struct Mapped {
    pub tool: &'static str,
    pub block: Option<usize>,
    pub err: DrcError,
}

/// A tool's error box in nm.
pub fn err_rect(e: &DrcError) -> Rect {
    let n = |v: f64| (v * 1000.0).round() as i64;
    Rect::new(n(e.box_um[0]), n(e.box_um[1]), n(e.box_um[2]), n(e.box_um[3]))
}

pub fn map_errors(blocks: &[Block], tool: &'static str, errs: &[DrcError], offset: (i64, i64)) -> Vec<Mapped> {
    errs.iter()
        .map(|e| {
            let cx = ((e.box_um[0] + e.box_um[2]) / 2.0 * 1000.0).round() as i64 - offset.0;
            let cy = ((e.box_um[1] + e.box_um[3]) / 2.0 * 1000.0).round() as i64 - offset.1;
            let block = blocks.iter().position(|b| b.bbox.grow(GAP / 2).contains_point(olrow_geom::Point::new(cx, cy)));
            Mapped { tool, block, err: e.clone() }
        })
        .collect()
}

/// Where in the block's row an error lies: the cells (and edges) its box overlaps.
fn locate(b: &Block, bx: Rect) -> String {
    let near = 500;
    let mut hits = vec![];
    for (k, (_, x0, x1)) in b.spans.iter().enumerate() {
        if bx.x1 >= *x0 && bx.x0 <= *x1 {
            hits.push(k);
        }
    }
    // An edge between two spans within `near` of the box.
    let mut edges = vec![];
    for k in 1..b.spans.len() {
        let ex = b.spans[k].1;
        if bx.x0 - near <= ex && bx.x1 + near >= ex {
            edges.push(format!("{}|{}", b.spans[k - 1].0, b.spans[k].0));
        }
    }
    let row = if bx.y1 <= lib_h(b) { "bottom row" } else if bx.y0 >= lib_h(b) { "top (flipped) row" } else { "across the rows' shared edge" };
    let cells: Vec<&str> = hits.iter().map(|k| b.spans[*k].0.as_str()).collect();
    if edges.is_empty() {
        format!("{row}, in {}", cells.join("+"))
    } else {
        format!("{row}, at the {} abutment", edges.join(" / "))
    }
}

fn lib_h(b: &Block) -> i64 {
    b.bbox.height() / 2
}

pub struct RunResult {
    pub mapped: Vec<Mapped>,
    pub runs: Vec<String>,
}

fn split(plan: &Plan, chunks: usize) -> Vec<std::ops::Range<usize>> {
    let chunks = chunks.max(1).min(plan.blocks.len().max(1));
    // Contiguous block ranges of about equal area.
    let total: i64 = plan.blocks.iter().map(|b| b.bbox.area()).sum();
    let mut ranges = vec![];
    let mut start = 0;
    let mut acc = 0;
    for (i, b) in plan.blocks.iter().enumerate() {
        acc += b.bbox.area();
        if acc * chunks as i64 >= total * (ranges.len() as i64 + 1) && ranges.len() + 1 < chunks {
            ranges.push(start..i + 1);
            start = i + 1;
        }
    }
    ranges.push(start..plan.blocks.len());
    ranges.retain(|r| !r.is_empty());
    ranges
}

/// Splits the blocks into `magic_chunks` arrays for Magic and `klayout_chunks` for
/// KLayout (Magic is single-threaded, the deck runs on several threads), writes them and
/// runs every tool run in parallel on the job pool.
pub fn run_tools(lib: &Lib, plan: &Plan, magic_chunks: usize, klayout_chunks: usize, work: &Path, tag: &str) -> Result<RunResult> {
    let src = load_src(lib)?;
    type R = Result<olrow_flow::DrcResult>;
    let mut jobs: Vec<olrow_signoff::jobs::Job<R>> = vec![];
    for (tool, n) in [("magic", magic_chunks), ("klayout", klayout_chunks)] {
        for (k, r) in split(plan, n).into_iter().enumerate() {
            let insts: Vec<Inst> = plan.blocks[r].iter().flat_map(|b| plan.insts[b.insts.clone()].iter().cloned()).collect();
            let top = format!("qa_abut_{tag}_{tool}{k}");
            let path = work.join(format!("{top}.gds"));
            write_array(lib, &src, &insts, &top, &path)?;
            let w = work.join(tool);
            if tool == "magic" {
                jobs.push((format!("magic {top}"), Box::new(move || olrow_flow::magic_drc(&path, &top, &w))));
            } else {
                jobs.push((format!("klayout {top}"), Box::new(move || olrow_flow::klayout_drc(&path, &top, &w))));
            }
        }
    }
    let results = olrow_signoff::jobs::run_all(&format!("qa {tag}"), jobs);
    let mut mapped = vec![];
    let mut runs = vec![];
    for (name, r) in results {
        let r = r.with_context(|| format!("abutment array run `{name}`"))?;
        let tool: &'static str = if name.starts_with("magic") { "magic" } else { "klayout" };
        runs.push(format!("{name}: {} error(s)", r.errors.len()));
        if tool == "magic" && r.count > 0 && r.errors.is_empty() {
            bail!("{name}: Magic counts {} error tiles but lists none", r.count);
        }
        mapped.extend(map_errors(&plan.blocks, tool, &r.errors, (0, 0)));
    }
    Ok(RunResult { mapped, runs })
}

/// Default numbers of arrays (Magic, KLayout), one tool run each: Magic runs
/// single-threaded, one array per worker; KLayout's deck runs multi-threaded, one array
/// per four workers (measured best of a few splits on 8 cores). Small jobs stay one array
/// per tool (about 300 placements per array at least).
pub fn default_chunks(blocks: usize) -> (usize, usize) {
    let w = olrow_signoff::jobs::workers();
    let by_size = blocks.div_ceil(300).max(1);
    let k = (w / 4).max(1);
    let m = w;
    (by_size.min(m), by_size.min(k))
}

pub fn run(lib: &Lib, cells: &[String], work: &Path) -> Result<Report> {
    let t0 = std::time::Instant::now();
    let tap = lib.tap_cell()?;
    let u = units(cells);
    let plan = plan(lib, &u, 400_000)?;
    let (mc, kc) = default_chunks(plan.blocks.len());
    if work.exists() {
        std::fs::remove_dir_all(work).with_context(|| format!("cannot clear {}", work.display()))?;
    }
    let rr = run_tools(lib, &plan, mc, kc, work, &lib.name)?;
    let mut s = Sink::new(NAME, &lib.name);
    let mut per_pair: BTreeMap<String, usize> = BTreeMap::new();
    for m in &rr.mapped {
        let rule = format!("abut.{}.{}", m.tool, rule_name(m.tool, &m.err.rule));
        let ab = err_rect(&m.err);
        match m.block {
            None => s.add(&[], &rule, Severity::Error, None, Some(ab), format!("{}: {} at {ab} of the array, outside every placement", m.tool, m.err.rule), vec![]),
            Some(k) => {
                let b = &plan.blocks[k];
                let rel = ab.translated(-b.bbox.x0, -b.bbox.y0);
                let cells: Vec<&str> = b.cells.iter().map(String::as_str).collect();
                let ors: Vec<&str> = b.orients.iter().map(|o| oname(*o)).collect();
                let fors: Vec<&str> = b.orients.iter().map(|o| oname(flip_x(*o))).collect();
                let what = if b.cells.len() == 1 { format!("{} alone between taps", b.cells[0]) } else { format!("{} ({}) | {} ({})", b.cells[0], ors[0], b.cells[1], ors[1]) };
                *per_pair.entry(b.cells.join(" | ")).or_insert(0) += 1;
                s.add(
                    &cells,
                    &rule,
                    Severity::Error,
                    None,
                    Some(rel),
                    format!("{}: {} — {what}, rows {} / {}: {}", m.tool, m.err.rule, ors.join("+"), fors.join("+"), locate(b, rel)),
                    vec![("array_box_um", json!(m.err.box_um)), ("bottom_row", json!(ors)), ("top_row", json!(fors)), ("tool", json!(m.tool))],
                );
            }
        }
    }
    let pairs = cells.len() * cells.len();
    let notes = vec![
        format!(
            "{} cells, {pairs} ordered pairs x 4 blocks (bottom row N/FN x N/FN, top row flipped FS/S x FS/S) + {} single-cell blocks = {} placements between {tap} cells, gap {} um, in {mc} Magic drc(full) array run(s) and {kc} KLayout sky130A_mr.drc (feol, beol, offgrid) array run(s)",
            cells.len(),
            cells.len(),
            plan.blocks.len(),
            um(GAP),
        ),
        format!("box_um: in the placement's coordinates (origin at the lower left of its left tap cell); array_box_um: in the array's"),
    ];
    let mut notes = notes;
    if let Some(n) = &lib.desc.qa.abut_note {
        notes.push(n.clone());
    }
    let details = json!({ "runs": rr.runs, "placements": plan.blocks.len(), "errors_per_pair": per_pair });
    Ok(Report::new(NAME, lib, cells.to_vec(), s.findings, notes, details, t0))
}

/// Benchmark helper: each of `pairs` as its own array (its four blocks), with one Magic
/// and one KLayout process per pair, all on the same job pool as the batched run.
/// Returns the wall time in seconds and the number of errors found.
pub fn per_pair(lib: &Lib, pairs: &[(String, String)], work: &Path) -> Result<(f64, usize)> {
    let t0 = std::time::Instant::now();
    let src = load_src(lib)?;
    type R = Result<olrow_flow::DrcResult>;
    let mut jobs: Vec<olrow_signoff::jobs::Job<R>> = vec![];
    for (k, (a, b)) in pairs.iter().enumerate() {
        let u: Vec<(Vec<String>, Vec<Orient>)> = ROW_PAIRS.iter().map(|(oa, ob)| (vec![a.clone(), b.clone()], vec![*oa, *ob])).collect();
        let p = plan(lib, &u, 400_000)?;
        let top = format!("qa_pair_{k}");
        let path: PathBuf = work.join(format!("{top}.gds"));
        write_array(lib, &src, &p.insts, &top, &path)?;
        let (t1, p1, w1) = (top.clone(), path.clone(), work.join("magic"));
        jobs.push((format!("magic {top}"), Box::new(move || olrow_flow::magic_drc(&p1, &t1, &w1))));
        let (t2, p2, w2) = (top, path, work.join("klayout"));
        jobs.push((format!("klayout {t2}"), Box::new(move || olrow_flow::klayout_drc(&p2, &t2, &w2))));
    }
    let mut errors = 0;
    for (name, r) in olrow_signoff::jobs::run_all("per-pair", jobs) {
        errors += r.with_context(|| format!("run `{name}`"))?.errors.len();
    }
    Ok((t0.elapsed().as_secs_f64(), errors))
}

/// Benchmark helper: the same pairs batched (one array, one run per tool).
pub fn batched(lib: &Lib, pairs: &[(String, String)], work: &Path) -> Result<(f64, usize)> {
    let t0 = std::time::Instant::now();
    let u: Vec<(Vec<String>, Vec<Orient>)> = pairs.iter().flat_map(|(a, b)| ROW_PAIRS.iter().map(move |(oa, ob)| (vec![a.clone(), b.clone()], vec![*oa, *ob]))).collect();
    let p = plan(lib, &u, 400_000)?;
    let rr = run_tools(lib, &p, 1, 1, work, "bench")?;
    Ok((t0.elapsed().as_secs_f64(), rr.mapped.len()))
}
