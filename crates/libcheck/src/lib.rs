//! Liberty sanity check, on Liberty files read with a real parser (`liberty-io`), across the
//! corners of one library:
//!
//! * `area`: every cell's `area` equals its LEF MACRO SIZE (width x height), within
//!   [`AREA_TOL_REL`] (the 5 significant digits our Liberty writes);
//! * `monotonic`: every delay table (`cell_rise`, `cell_fall`) non-decreasing along its load
//!   axis (`total_output_net_capacitance`): the same drive takes longer to move more charge to
//!   the 50 % point. On power-clocked arcs (related pin = the power clock) the energy
//!   (`rise_power`) too: every unit of load charge is drawn from the power clock. Transitions
//!   are not held to it: a 20-80 % time depends on the waveform's shape, which load changes (the
//!   kit's own tables have 11 transitions that fall with load by up to 4.6 %, fahcon_1 at ff;
//!   a PFAL rail's fall spans supply -> its residual, and the residual rises with load);
//! * `transition`: on power-clocked arcs (the output follows the power clock's ramp), no
//!   transition above [`TR_FACTOR`] x the table's power-clock ramp: the 0-100 % ramp time of
//!   the (linear) power clock, index_1 (its transition between the library's slew thresholds)
//!   divided by the thresholds' span;
//! * `capacitance`: every input or inout pin has a capacitance above zero (a missing one is zero);
//! * `corners`: every cell of any corner is present in every corner;
//! * `drive` (when a load is given): every higher drive `<base>_<n>` (n > 1) of a cell
//!   `<base>_1` in the same file is faster than it at that load: its worst delay (the largest
//!   `cell_rise` / `cell_fall` entry over its arcs, at the middle of the other axis) is below
//!   the x1's.

pub mod damage;

use anyhow::{anyhow, bail, Context, Result};
use liberty_io::{Group, Value};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

/// Relative tolerance of the area comparison: our Liberty rounds to 5 significant digits.
pub const AREA_TOL_REL: f64 = 1e-4;
/// A power-clocked output's transition may be at most this times the power clock's ramp time:
/// the rail follows the ramp, slowed only by its load and the tree's and pull-up's resistance.
pub const TR_FACTOR: f64 = 2.0;

/// One Liberty file, parsed.
pub struct Lib {
    pub path: PathBuf,
    pub group: Group,
}

pub fn read(path: &Path) -> Result<Lib> {
    let f = std::fs::File::open(path).with_context(|| format!("opening {}", path.display()))?;
    let group = liberty_io::read_liberty_bytes(&mut std::io::BufReader::new(f)).map_err(|e| anyhow!("{}: Liberty parse error: {e:?}", path.display()))?;
    if group.name != "library" {
        bail!("{}: top group is {}, not library", path.display(), group.name);
    }
    Ok(Lib { path: path.to_path_buf(), group })
}

/// A finding: file, cell, rule, what is wrong.
#[derive(Clone, Debug, serde::Serialize)]
pub struct Finding {
    pub file: String,
    pub cell: String,
    pub rule: &'static str,
    pub message: String,
}

/// What was checked (so a pass on nothing is visible).
#[derive(Clone, Debug, Default, serde::Serialize)]
pub struct Counts {
    pub files: usize,
    pub cells: usize,
    pub tables: usize,
    pub power_clocked_arcs: usize,
    pub input_pins: usize,
    /// Drive pairs (x_n against x1, per file) compared by the `drive` rule.
    pub drive_pairs: usize,
}

#[derive(Clone, Debug, Default, serde::Serialize)]
pub struct Report {
    pub findings: Vec<Finding>,
    pub counts: Counts,
}

/// The first argument of a group as a name (`cell (x)` or `cell ("x")`).
pub fn arg(g: &Group) -> Option<&str> {
    g.arguments.first().and_then(|v| v.as_str())
}

pub fn cells(lib: &Group) -> impl Iterator<Item = &Group> {
    lib.groups.iter().filter(|g| g.name == "cell")
}

fn float(g: &Group, attr: &str) -> Option<f64> {
    match g.get_simple_attribute(attr)? {
        Value::QuotedString(s) | Value::String(s) => s.trim().parse().ok(),
        v => v.as_float(),
    }
}

fn text<'a>(g: &'a Group, attr: &str) -> Option<&'a str> {
    g.get_simple_attribute(attr).and_then(|v| v.as_str())
}

/// A list of numbers, written either as one quoted list or as a float array.
fn numbers(v: &Value) -> Result<Vec<f64>> {
    match v {
        Value::FloatArray(a) => Ok(a.clone()),
        // liberty-io keeps a quoted list as one string (its own splitter trims one blank only).
        Value::QuotedString(s) | Value::String(s) => s.split(',').map(|x| x.trim().parse::<f64>().map_err(|e| anyhow!("{s:?}: {e}"))).collect(),
        Value::Float(_) | Value::Integer(_) => Ok(vec![v.as_float().unwrap()]),
        _ => bail!("not a number list: {v:?}"),
    }
}

/// Rows of a table's `values`.
pub fn values(t: &Group) -> Result<Vec<Vec<f64>>> {
    let v = t.get_attribute("values").ok_or_else(|| anyhow!("table without values"))?;
    v.iter().map(numbers).collect()
}

fn index(g: &Group, k: usize) -> Option<Vec<f64>> {
    g.get_attribute(&format!("index_{k}")).and_then(|v| v.first()).and_then(|v| numbers(v).ok())
}

/// A table with its axes resolved against its template.
pub struct Table {
    pub kind: String,
    pub vars: Vec<String>,
    pub index: Vec<Vec<f64>>,
    pub values: Vec<Vec<f64>>,
}

fn templates(lib: &Group) -> BTreeMap<String, &Group> {
    lib.groups.iter().filter(|g| g.name.ends_with("_template")).filter_map(|g| Some((arg(g)?.to_string(), g))).collect()
}

fn table(t: &Group, tmpls: &BTreeMap<String, &Group>) -> Result<Option<Table>> {
    let name = arg(t).unwrap_or("scalar");
    if name == "scalar" {
        return Ok(None);
    }
    let tm = tmpls.get(name).ok_or_else(|| anyhow!("{}: unknown template {name}", t.name))?;
    let vars: Vec<String> = (1..=3).map_while(|k| text(tm, &format!("variable_{k}")).map(String::from)).collect();
    let index: Vec<Vec<f64>> = (1..=vars.len()).map(|k| index(t, k).or_else(|| index(tm, k)).ok_or_else(|| anyhow!("{}: no index_{k}", t.name))).collect::<Result<_>>()?;
    Ok(Some(Table { kind: t.name.clone(), vars, index, values: values(t)? }))
}

const DELAY_TABLES: [&str; 2] = ["cell_rise", "cell_fall"];
const LOAD: &str = "total_output_net_capacitance";

/// Entries along the load axis, as sequences that must not decrease.
fn load_runs(t: &Table) -> Vec<Vec<f64>> {
    match t.vars.iter().position(|v| v == LOAD) {
        Some(0) if t.vars.len() == 1 => t.values.clone(),
        Some(0) => (0..t.values.first().map_or(0, |r| r.len())).map(|j| t.values.iter().map(|r| r[j]).collect()).collect(),
        Some(1) => t.values.clone(),
        _ => vec![],
    }
}

/// The per-file context of one cell's check.
struct Ctx<'a> {
    /// The library's slew thresholds' span (fraction of the swing), if it states them.
    slew_span: Option<f64>,
    file: &'a str,
    cell: &'a str,
    out: &'a mut Report,
}

impl Ctx<'_> {
    fn find(&mut self, rule: &'static str, message: String) {
        self.out.findings.push(Finding { file: self.file.into(), cell: self.cell.into(), rule, message });
    }
}

fn check_monotonic(c: &mut Ctx, what: &str, t: &Table) {
    for run in load_runs(t) {
        if let Some(w) = run.windows(2).find(|w| w[1] < w[0]) {
            c.find("monotonic", format!("{what} {}: falls with load ({} then {})", t.kind, w[0], w[1]));
            return;
        }
    }
}

fn check_transition(c: &mut Ctx, what: &str, t: &Table) {
    if t.vars.first().map(String::as_str) != Some("input_net_transition") {
        c.find("transition", format!("{what} {}: index_1 is not the power clock's transition", t.kind));
        return;
    }
    let Some(span) = c.slew_span else {
        c.find("transition", "the library states no slew thresholds: the power clock's ramp is unknown".into());
        return;
    };
    for (i, row) in t.values.iter().enumerate() {
        let ramp = t.index[0][i] / span;
        let bound = TR_FACTOR * ramp;
        if let Some(v) = row.iter().find(|&&v| v > bound) {
            c.find("transition", format!("{what} {}: {v} above {TR_FACTOR} x power-clock ramp {ramp} (transition {}) = {bound}", t.kind, t.index[0][i]));
        }
    }
}

/// The timing and power tables of one output pin.
fn check_pin_tables(c: &mut Ctx, pin: &Group, tmpls: &BTreeMap<String, &Group>, power_clock: Option<&str>) -> Result<()> {
    let pname = arg(pin).unwrap_or("?").to_string();
    for tg in pin.groups.iter().filter(|g| g.name == "timing" || g.name == "internal_power") {
        let related = text(tg, "related_pin").unwrap_or("");
        let clocked = power_clock == Some(related);
        if clocked && tg.name == "timing" {
            c.out.counts.power_clocked_arcs += 1;
        }
        let what = format!("{pname} ({} from {related})", tg.name);
        for t in &tg.groups {
            let Some(tab) = table(t, tmpls)? else { continue };
            let delay = tg.name == "timing" && DELAY_TABLES.contains(&t.name.as_str());
            let energy = clocked && tg.name == "internal_power" && t.name == "rise_power";
            let transition = clocked && tg.name == "timing" && t.name.ends_with("_transition");
            c.out.counts.tables += (delay || energy || transition) as usize;
            if delay || energy {
                check_monotonic(c, &what, &tab);
            }
            if transition {
                check_transition(c, &what, &tab);
            }
        }
    }
    Ok(())
}

fn check_cell(c: &mut Ctx, cell: &Group, lef_area: &BTreeMap<String, f64>, tmpls: &BTreeMap<String, &Group>, power_clock: Option<&str>) -> Result<()> {
    match (float(cell, "area"), lef_area.get(c.cell)) {
        (Some(a), Some(&l)) if (a - l).abs() <= AREA_TOL_REL * l => {}
        (Some(a), Some(&l)) => c.find("area", format!("area {a} but the LEF's SIZE gives {l}")),
        (None, _) => c.find("area", "no area".into()),
        (_, None) => c.find("area", "no LEF MACRO for this cell".into()),
    }
    for pin in cell.groups.iter().filter(|g| g.name == "pin") {
        let dir = text(pin, "direction").unwrap_or("");
        if dir == "input" || dir == "inout" {
            c.out.counts.input_pins += 1;
            let cap = float(pin, "capacitance").unwrap_or(0.0);
            if cap <= 0.0 {
                c.find("capacitance", format!("{dir} pin {}: capacitance {cap}", arg(pin).unwrap_or("?")));
            }
        }
        check_pin_tables(c, pin, tmpls, power_clock)?;
    }
    Ok(())
}

/// The span of the library's rising slew thresholds (fraction), e.g. 0.6 for 20-80 %.
fn slew_span(lib: &Group) -> Option<f64> {
    let (lo, hi) = (float(lib, "slew_lower_threshold_pct_rise")?, float(lib, "slew_upper_threshold_pct_rise")?);
    (hi > lo).then_some((hi - lo) / 100.0)
}

/// A table's entry at the load `load_pf` (an index of its load axis) and the middle of its
/// other axis; None when the load axis does not hold that load.
fn at_load(t: &Table, load_pf: f64) -> Option<f64> {
    let k = t.vars.iter().position(|v| v == LOAD)?;
    let j = t.index[k].iter().position(|x| (x - load_pf).abs() <= 1e-6 * load_pf.abs().max(1e-9))?;
    match (t.vars.len(), k) {
        (1, _) => t.values.first()?.get(j).copied(),
        (_, 0) => t.values.get(j)?.get(t.index[1].len() / 2).copied(),
        _ => t.values.get(t.index[0].len() / 2)?.get(j).copied(),
    }
}

/// A cell's worst delay at `load_pf` (the largest `cell_rise` / `cell_fall` entry over its
/// arcs), None for a cell without delay tables; an error names a table without that load.
fn worst_delay(cell: &Group, tmpls: &BTreeMap<String, &Group>, load_pf: f64) -> Result<Option<f64>> {
    let mut worst: Option<f64> = None;
    let timings = cell.groups.iter().filter(|g| g.name == "pin").flat_map(|p| p.groups.iter().filter(|g| g.name == "timing"));
    for t in timings.flat_map(|tg| tg.groups.iter().filter(|t| DELAY_TABLES.contains(&t.name.as_str()))) {
        let Some(tab) = table(t, tmpls)? else { continue };
        let v = at_load(&tab, load_pf).ok_or_else(|| anyhow!("{}: no load {load_pf} pF on its load axis", t.name))?;
        worst = Some(worst.map_or(v, |w: f64| w.max(v)));
    }
    Ok(worst)
}

/// The `drive` rule on one file: each `<base>_<n>` (n > 1) against `<base>_1`.
fn check_drives(file: &str, lib: &Group, load_pf: f64, out: &mut Report) -> Result<()> {
    let tmpls = templates(lib);
    let mut delays: BTreeMap<String, f64> = BTreeMap::new();
    for cell in cells(lib) {
        let name = arg(cell).unwrap_or("?").to_string();
        match worst_delay(cell, &tmpls, load_pf) {
            Ok(Some(d)) => {
                delays.insert(name, d);
            }
            Ok(None) => {}
            Err(e) => out.findings.push(Finding { file: file.into(), cell: name, rule: "drive", message: format!("{e:#}") }),
        }
    }
    for (name, d) in &delays {
        let Some((base, n)) = name.rsplit_once('_') else { continue };
        if n == "1" || !n.chars().all(|c| c.is_ascii_digit()) {
            continue;
        }
        let Some(d1) = delays.get(&format!("{base}_1")) else { continue };
        out.counts.drive_pairs += 1;
        if d >= d1 {
            out.findings.push(Finding { file: file.into(), cell: name.clone(), rule: "drive", message: format!("worst delay {d} ns at {load_pf} pF, not below {base}_1's {d1} ns") });
        }
    }
    Ok(())
}

/// Checks the corners `libs` of one library against the LEF areas (cell -> um^2).
/// `power_clock`: the name of the power-clock pin, if the library has one; `drive_load_pf`:
/// the load at which the `drive` rule compares drives (the rule is off without it).
pub fn check(libs: &[Lib], lef_area: &BTreeMap<String, f64>, power_clock: Option<&str>, drive_load_pf: Option<f64>) -> Result<Report> {
    let mut out = Report::default();
    let mut names: Vec<(String, BTreeSet<String>)> = vec![];
    for l in libs {
        let file = l.path.file_name().map(|f| f.to_string_lossy().into_owned()).unwrap_or_default();
        let tmpls = templates(&l.group);
        let mut set = BTreeSet::new();
        for cell in cells(&l.group) {
            let name = arg(cell).ok_or_else(|| anyhow!("{file}: cell without a name"))?.to_string();
            let mut c = Ctx { slew_span: slew_span(&l.group), file: &file, cell: &name, out: &mut out };
            check_cell(&mut c, cell, lef_area, &tmpls, power_clock).with_context(|| format!("{file}: cell {name}"))?;
            out.counts.cells += 1;
            set.insert(name);
        }
        if let Some(load) = drive_load_pf {
            check_drives(&file, &l.group, load, &mut out)?;
        }
        names.push((file, set));
    }
    out.counts.files = libs.len();
    let all: BTreeSet<&String> = names.iter().flat_map(|(_, s)| s.iter()).collect();
    for (file, set) in &names {
        for missing in all.iter().filter(|n| !set.contains(**n)) {
            out.findings.push(Finding { file: file.clone(), cell: missing.to_string(), rule: "corners", message: "cell present in another corner, missing here".into() });
        }
    }
    Ok(out)
}

/// Cell areas (um^2) from LEF files (every MACRO with a SIZE).
pub fn lef_areas(lefs: &[PathBuf]) -> Result<BTreeMap<String, f64>> {
    let mut m = BTreeMap::new();
    for p in lefs {
        let l = olrow_views::read_lef(p).with_context(|| format!("reading {}", p.display()))?;
        for mac in &l.macros {
            if let Some((w, h)) = mac.size_um() {
                m.insert(mac.name.clone(), w * h);
            }
        }
    }
    Ok(m)
}

/// A one-screen summary: counts, findings per rule, the first findings.
pub fn summary(r: &Report) -> String {
    let c = &r.counts;
    let mut s = format!("{} files, {} cells, {} tables, {} power-clocked arcs, {} input pins, {} drive pairs: {} findings\n", c.files, c.cells, c.tables, c.power_clocked_arcs, c.input_pins, c.drive_pairs, r.findings.len());
    let mut per: BTreeMap<&str, usize> = BTreeMap::new();
    for f in &r.findings {
        *per.entry(f.rule).or_default() += 1;
    }
    for (rule, n) in per {
        s += &format!("  {rule}: {n}\n");
    }
    for f in r.findings.iter().take(30) {
        s += &format!("  {} {} [{}] {}\n", f.file, f.cell, f.rule, f.message);
    }
    s
}
