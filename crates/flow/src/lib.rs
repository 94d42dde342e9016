//! `olrow-flow`: drives the peer tools through the scripts in `flow/` and parses their results.
//!
//! * Magic DRC (full style, euclidean on, whole hierarchy flattened): [`magic_drc`],
//!   [`magic_drc_mag`] — script `flow/magic/drc.tcl`.
//! * KLayout DRC with the kit deck `sky130A_mr.drc` (feol, beol, offgrid on) on a flattened copy
//!   of the top cell: [`klayout_drc`] — flattening script `flow/klayout/flatten.rb`.
//! * Magic extraction (LVS / C / RC netlists), optionally of a flattened copy: [`extract`],
//!   [`extract_full`] — script `flow/magic/extract.tcl`.
//! * netgen LVS with the kit setup or `flow/netgen/setup_c.tcl`: [`lvs`], [`lvs_with`].
//! * ngspice batch runs collecting `.meas` results: [`ngspice`]; port order of extracted
//!   subcircuits: [`subckt_ports`], [`instance_by_pins`].
//!
//! Scripts are found under the workspace root: `$OLROW_ROOT` if set, else
//! `CARGO_MANIFEST_DIR/../..`. The kit is `$PDK_ROOT/$PDK` (defaults `/opt/pdk`, `sky130A`).
//! Every tool run leaves a log next to its outputs; outputs are written under a temporary
//! name and renamed when complete. Errors name the input file, the cell, what failed, the
//! tool's exit status and the tail of its log.

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

// ---------------------------------------------------------------------------------------------
// Locations
// ---------------------------------------------------------------------------------------------

/// Workspace root: `$OLROW_ROOT`, else two levels above this crate's manifest.
pub fn workspace_root() -> PathBuf {
    if let Some(r) = std::env::var_os("OLROW_ROOT") {
        return PathBuf::from(r);
    }
    let p = Path::new(env!("CARGO_MANIFEST_DIR")).join("..").join("..");
    p.canonicalize().unwrap_or(p)
}

/// `$PDK_ROOT` or `/opt/pdk`.
pub fn pdk_root() -> PathBuf {
    std::env::var_os("PDK_ROOT")
        .map(PathBuf::from)
        .unwrap_or_else(|| PathBuf::from("/opt/pdk"))
}

/// `$PDK` or `sky130A`.
pub fn pdk() -> String {
    std::env::var("PDK").unwrap_or_else(|_| "sky130A".to_string())
}

/// The kit folder `$PDK_ROOT/$PDK`.
pub fn pdk_dir() -> PathBuf {
    pdk_root().join(pdk())
}

/// The kit's Magic rc file.
pub fn magicrc() -> PathBuf {
    pdk_dir()
        .join("libs.tech/magic")
        .join(format!("{}.magicrc", pdk()))
}

/// The kit's KLayout DRC deck (`sky130A_mr.drc`).
pub fn klayout_deck() -> PathBuf {
    pdk_dir()
        .join("libs.tech/klayout/drc")
        .join(format!("{}_mr.drc", pdk()))
}

/// The kit's netgen setup file.
pub fn netgen_setup() -> PathBuf {
    pdk_dir()
        .join("libs.tech/netgen")
        .join(format!("{}_setup.tcl", pdk()))
}

/// The kit's ngspice init file (`libs.tech/combined/spinit`).
pub fn spinit() -> PathBuf {
    pdk_dir().join("libs.tech/combined/spinit")
}

/// The fast combined ngspice model library (`libs.tech/combined/sky130.lib.spice`).
pub fn combined_lib() -> PathBuf {
    pdk_dir().join("libs.tech/combined/sky130.lib.spice")
}

/// A script of ours under `flow/`, checked to exist.
pub fn script(rel: &str) -> Result<PathBuf> {
    let p = workspace_root().join("flow").join(rel);
    if !p.is_file() {
        bail!(
            "flow script {} not found (workspace root {}; set OLROW_ROOT)",
            p.display(),
            workspace_root().display()
        );
    }
    Ok(p)
}

fn need_file(p: &Path, what: &str) -> Result<PathBuf> {
    if !p.is_file() {
        bail!("{what} {} not found", p.display());
    }
    Ok(absolute(p))
}

fn absolute(p: &Path) -> PathBuf {
    if let Ok(c) = p.canonicalize() {
        return c;
    }
    if p.is_absolute() {
        p.to_path_buf()
    } else {
        std::env::current_dir()
            .map(|d| d.join(p))
            .unwrap_or_else(|_| p.to_path_buf())
    }
}

/// Creates a folder and its parents; returns its absolute path.
pub fn make_dir(p: &Path) -> Result<PathBuf> {
    fs::create_dir_all(p).with_context(|| format!("cannot create work folder {}", p.display()))?;
    Ok(absolute(p))
}

/// A name usable as a file stem (cell names are already safe; be defensive anyway).
fn stem(s: &str) -> String {
    s.chars()
        .map(|c| {
            if c.is_ascii_alphanumeric() || "_-.".contains(c) {
                c
            } else {
                '_'
            }
        })
        .collect()
}

/// Write `data` to `path` through `path.tmp` and a rename.
pub fn write_atomic(path: &Path, data: &[u8]) -> Result<()> {
    let tmp = tmp_name(path);
    fs::write(&tmp, data).with_context(|| format!("cannot write {}", tmp.display()))?;
    fs::rename(&tmp, path)
        .with_context(|| format!("cannot rename {} to {}", tmp.display(), path.display()))
}

fn tmp_name(path: &Path) -> PathBuf {
    let mut s = path.as_os_str().to_owned();
    s.push(".tmp");
    PathBuf::from(s)
}

// ---------------------------------------------------------------------------------------------
// Running tools
// ---------------------------------------------------------------------------------------------

fn tail(text: &str, n: usize) -> String {
    let lines: Vec<&str> = text.lines().collect();
    let start = lines.len().saturating_sub(n);
    let mut out = String::new();
    // Our scripts mark their own failures: always show those first.
    for l in lines.iter().filter(|l| l.contains("OLROW-ERROR")) {
        out.push_str(l);
        out.push('\n');
    }
    out.push_str("--- log tail ---\n");
    for l in &lines[start..] {
        out.push_str(l);
        out.push('\n');
    }
    out
}

/// Output of one tool run: combined stdout+stderr (also saved to `log`).
struct Run {
    text: String,
    ok: bool,
    status: String,
}

/// Run `cmd` in `cwd`, stdin closed, stdout+stderr saved to `log`. Fails only when the
/// program cannot be started; the caller judges the status (via [`Run::ok`]).
fn run(mut cmd: Command, cwd: &Path, log: &Path, what: &str) -> Result<Run> {
    let prog = cmd.get_program().to_string_lossy().into_owned();
    cmd.current_dir(cwd).stdin(Stdio::null());
    let out = cmd
        .output()
        .with_context(|| format!("{what}: cannot start `{prog}` (is it on PATH?)"))?;
    let mut text = String::from_utf8_lossy(&out.stdout).into_owned();
    let err = String::from_utf8_lossy(&out.stderr);
    if !err.is_empty() {
        text.push_str("\n--- stderr ---\n");
        text.push_str(&err);
    }
    write_atomic(log, text.as_bytes())?;
    Ok(Run {
        ok: out.status.success(),
        status: out.status.to_string(),
        text,
    })
}

/// Runs `cmd` in `cwd`, logging its output to `log`; fails naming `what`, the exit status and
/// the log's tail. Returns the output text.
pub fn run_checked(cmd: Command, cwd: &Path, log: &Path, what: &str) -> Result<String> {
    let r = run(cmd, cwd, log, what)?;
    check(&r, what, log)?;
    Ok(r.text)
}

/// The kit's technology LEF (sky130_fd_sc_hd, nominal), which OpenROAD and Magic's DEF reader use.
pub fn tech_lef() -> PathBuf {
    pdk_dir().join("libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
}

fn check(r: &Run, what: &str, log: &Path) -> Result<()> {
    if !r.ok {
        bail!(
            "{what} failed ({}); log {}:\n{}",
            r.status,
            log.display(),
            tail(&r.text, 25)
        );
    }
    Ok(())
}

/// A Magic batch command (kit rc file) running `script`.
pub fn magic_cmd(script: &Path) -> Command {
    let mut c = Command::new("magic");
    c.arg("-dnull")
        .arg("-noconsole")
        .arg("-rcfile")
        .arg(magicrc())
        .arg(script);
    c
}

// ---------------------------------------------------------------------------------------------
// DRC
// ---------------------------------------------------------------------------------------------

/// One DRC error: the rule (Magic: the rule text with its name in parentheses, e.g.
/// `Metal1 spacing < 0.14 (met1.2)`; KLayout: the deck's category, e.g. `m1.2`) and the
/// error's bounding box in microns, top-cell coordinates: `[x1, y1, x2, y2]`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct DrcError {
    pub rule: String,
    pub box_um: [f64; 4],
}

/// A DRC result. `count` is the tool's own total: for Magic `drc list count total` (error
/// tiles, which need not equal `errors.len()`: one rule's error can be several boxes), for
/// KLayout the number of `<item>`s in the report (equal to `errors.len()`).
/// A layout is clean when `count == 0 && errors.is_empty()`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct DrcResult {
    pub count: usize,
    pub errors: Vec<DrcError>,
}

impl DrcResult {
    pub fn is_clean(&self) -> bool {
        self.count == 0 && self.errors.is_empty()
    }
}

/// Magic DRC (style `drc(full)`, euclidean on) of `top` read from `gds`; the top cell is
/// flattened so every interaction across the hierarchy is checked. Outputs in `work`:
/// `<top>.magic_drc.txt` (raw result) and `<top>.magic_drc.log`.
pub fn magic_drc(gds: &Path, top: &str, work: &Path) -> Result<DrcResult> {
    let gds = need_file(gds, "GDS")?;
    run_magic_drc(
        ("OLROW_GDS", &gds),
        top,
        work,
        &format!("Magic DRC of cell `{top}` in {}", gds.display()),
    )
}

/// As [`magic_drc`], loading `<mag_dir>/<top>.mag` (and its sub-cells from `mag_dir`).
pub fn magic_drc_mag(mag_dir: &Path, top: &str, work: &Path) -> Result<DrcResult> {
    let mag = mag_dir.join(format!("{top}.mag"));
    need_file(&mag, "Magic cell")?;
    let dir = absolute(mag_dir);
    run_magic_drc(
        ("OLROW_MAG", &dir),
        top,
        work,
        &format!("Magic DRC of cell `{top}` in {}", mag.display()),
    )
}

fn run_magic_drc(input: (&str, &Path), top: &str, work: &Path, what: &str) -> Result<DrcResult> {
    let work = make_dir(work)?;
    let script = script("magic/drc.tcl")?;
    let out = work.join(format!("{}.magic_drc.txt", stem(top)));
    let log = work.join(format!("{}.magic_drc.log", stem(top)));
    let _ = fs::remove_file(&out);
    let mut cmd = magic_cmd(&script);
    cmd.env(input.0, input.1)
        .env("OLROW_TOP", top)
        .env("OLROW_OUT", &out);
    let r = run(cmd, &work, &log, what)?;
    check(&r, what, &log)?;
    let text = fs::read_to_string(&out).map_err(|e| {
        anyhow!(
            "{what}: no result file {} ({e}); log {}:\n{}",
            out.display(),
            log.display(),
            tail(&r.text, 25)
        )
    })?;
    parse_magic_drc(&text).with_context(|| format!("{what}: bad result file {}", out.display()))
}

/// Parse the result file written by `flow/magic/drc.tcl`.
pub fn parse_magic_drc(text: &str) -> Result<DrcResult> {
    let mut count = None;
    let mut errors = Vec::new();
    let mut done = false;
    for (i, line) in text.lines().enumerate() {
        let line = line.trim_end();
        if line.is_empty() {
            continue;
        }
        if let Some(rest) = line.strip_prefix("count ") {
            count = Some(
                rest.trim()
                    .parse::<usize>()
                    .with_context(|| format!("line {}: bad count", i + 1))?,
            );
        } else if let Some(rest) = line.strip_prefix("error ") {
            let mut it = rest.splitn(5, ' ');
            let mut b = [0.0; 4];
            for v in b.iter_mut() {
                let t = it
                    .next()
                    .ok_or_else(|| anyhow!("line {}: short error line", i + 1))?;
                *v = t
                    .parse()
                    .with_context(|| format!("line {}: bad coordinate `{t}`", i + 1))?;
            }
            let rule = it.next().unwrap_or("").trim().to_string();
            errors.push(DrcError { rule, box_um: b });
        } else if line == "done" {
            done = true;
        } else {
            bail!("line {}: unexpected `{line}`", i + 1);
        }
    }
    if !done {
        bail!("result file incomplete (no `done` line)");
    }
    let count = count.ok_or_else(|| anyhow!("no `count` line"))?;
    Ok(DrcResult { count, errors })
}

/// Flatten `top` of `gds` into a one-cell GDS `out` (KLayout, `flow/klayout/flatten.rb`).
/// Labels keep their plain names and layers (unlike Magic's `flatten`).
pub fn klayout_flatten(gds: &Path, top: &str, out: &Path) -> Result<()> {
    let gds = need_file(gds, "GDS")?;
    let script = script("klayout/flatten.rb")?;
    let out = absolute(out);
    let dir = out
        .parent()
        .map(Path::to_path_buf)
        .unwrap_or_else(|| PathBuf::from("."));
    let dir = make_dir(&dir)?;
    let log = tmp_log(&out, "flatten");
    let what = format!("KLayout flatten of cell `{top}` in {}", gds.display());
    let mut cmd = Command::new("klayout");
    cmd.arg("-b").arg("-r").arg(&script);
    cmd.arg("-rd").arg(format!("input={}", gds.display()));
    cmd.arg("-rd").arg(format!("top_cell={top}"));
    cmd.arg("-rd").arg(format!("output={}", out.display()));
    let r = run(cmd, &dir, &log, &what)?;
    check(&r, &what, &log)?;
    if !out.is_file() {
        bail!(
            "{what}: no output {}; log {}:\n{}",
            out.display(),
            log.display(),
            tail(&r.text, 25)
        );
    }
    Ok(())
}

fn tmp_log(out: &Path, tag: &str) -> PathBuf {
    let mut s = out.as_os_str().to_owned();
    s.push(format!(".{tag}.log"));
    PathBuf::from(s)
}

/// Pixels per um of the datasheets' layout pictures.
pub const PNG_PIXELS_PER_UM: f64 = 90.0;

/// Renders `cells` of `gds` to `<out>/<cell>.png` in one KLayout run (`flow/klayout/png.py`):
/// the kit's layer colours (its `.lyp`, read where it lies), pin labels drawn.
pub fn klayout_png(gds: &Path, cells: &[String], out: &Path) -> Result<()> {
    let gds = need_file(gds, "GDS")?;
    let out = make_dir(out)?;
    let lyp = need_file(&pdk_dir().join("libs.tech/klayout/tech").join(format!("{}.lyp", pdk())), "kit layer properties")?;
    let log = out.join("png.klayout.log");
    let what = format!("KLayout pictures of {} cells of {}", cells.len(), gds.display());
    let mut cmd = Command::new("klayout");
    cmd.arg("-b").arg("-r").arg(script("klayout/png.py")?);
    for (k, v) in [("input", gds.display().to_string()), ("lyp", lyp.display().to_string()), ("cells", cells.join(",")), ("outdir", out.display().to_string()), ("ppu", PNG_PIXELS_PER_UM.to_string())] {
        cmd.arg("-rd").arg(format!("{k}={v}"));
    }
    let r = run(cmd, &out, &log, &what)?;
    check(&r, &what, &log)?;
    for c in cells {
        need_file(&out.join(format!("{c}.png")), "layout picture")?;
    }
    Ok(())
}

/// KLayout DRC with the kit deck (`feol=1 beol=1 offgrid=1`, absolute paths) of `top` in
/// `gds`, run on a flattened copy so that every error is reported once per occurrence in
/// top-cell coordinates (the deck runs in deep mode: on a hierarchy it would report an error
/// inside a sub-cell once, in that sub-cell's coordinates). Flattening and the deck run in one
/// KLayout process (`flow/klayout/drc.rb`; KLayout's start costs ~2 s). Outputs in `work`:
/// `<top>.flat.gds`, `<top>.lyrdb`, `<top>.klayout_drc.log`.
/// Threads: `$OLROW_KLAYOUT_THREADS` if set (the deck's default is 4).
pub fn klayout_drc(gds: &Path, top: &str, work: &Path) -> Result<DrcResult> {
    let gds = need_file(gds, "GDS")?;
    let work = make_dir(work)?;
    let deck = need_file(&klayout_deck(), "KLayout deck")?;
    let script = script("klayout/drc.rb")?;
    let flat = work.join(format!("{}.flat.gds", stem(top)));
    let report = work.join(format!("{}.lyrdb", stem(top)));
    let report_tmp = work.join(format!("{}.tmp.lyrdb", stem(top)));
    let log = work.join(format!("{}.klayout_drc.log", stem(top)));
    let _ = fs::remove_file(&report_tmp);
    let what = format!("KLayout DRC of cell `{top}` in {}", gds.display());
    let mut cmd = Command::new("klayout");
    cmd.arg("-b").arg("-r").arg(&script);
    for (k, v) in [
        ("input", gds.display().to_string()),
        ("top_cell", top.to_string()),
        ("flat", flat.display().to_string()),
        ("deck", deck.display().to_string()),
        ("report", report_tmp.display().to_string()),
        ("feol", "1".into()),
        ("beol", "1".into()),
        ("offgrid", "1".into()),
    ] {
        cmd.arg("-rd").arg(format!("{k}={v}"));
    }
    if let Ok(t) = std::env::var("OLROW_KLAYOUT_THREADS") {
        cmd.arg("-rd").arg(format!("thr={t}"));
    }
    let r = run(cmd, &work, &log, &what)?;
    check(&r, &what, &log)?;
    let text = fs::read_to_string(&report_tmp).map_err(|e| {
        anyhow!(
            "{what}: no report {} ({e}); log {}:\n{}",
            report_tmp.display(),
            log.display(),
            tail(&r.text, 25)
        )
    })?;
    let res = parse_lyrdb(&text)
        .with_context(|| format!("{what}: bad report {}", report_tmp.display()))?;
    fs::rename(&report_tmp, &report)
        .with_context(|| format!("cannot rename to {}", report.display()))?;
    Ok(res)
}

fn xml_unescape(s: &str) -> String {
    s.replace("&lt;", "<")
        .replace("&gt;", ">")
        .replace("&quot;", "\"")
        .replace("&apos;", "'")
        .replace("&amp;", "&")
}

/// Text of every `<tag>...</tag>` (exact tag name, no attributes) in `s`.
fn xml_all<'a>(s: &'a str, tag: &str) -> Vec<&'a str> {
    let open = format!("<{tag}>");
    let close = format!("</{tag}>");
    let mut out = Vec::new();
    let mut rest = s;
    while let Some(i) = rest.find(&open) {
        let after = &rest[i + open.len()..];
        match after.find(&close) {
            Some(j) => {
                out.push(&after[..j]);
                rest = &after[j + close.len()..];
            }
            None => break,
        }
    }
    out
}

/// Parse a KLayout report database (`.lyrdb`): one [`DrcError`] per `<item>`, rule = the
/// category name (quotes removed), box = bounding box of the item's geometric values.
/// An item with no geometric value gets the box `[0, 0, 0, 0]` (none seen with the kit deck).
pub fn parse_lyrdb(text: &str) -> Result<DrcResult> {
    if !text.contains("<report-database>") {
        bail!("not a KLayout report database");
    }
    let items_sec = match text.find("<items>") {
        Some(i) => &text[i..],
        None => "",
    };
    let mut errors = Vec::new();
    for item in xml_all(items_sec, "item") {
        let cat = xml_all(item, "category")
            .first()
            .map(|c| xml_unescape(c))
            .unwrap_or_default();
        let rule: String = cat.chars().filter(|&c| c != '\'' && c != '"').collect();
        let mut bb: Option<[f64; 4]> = None;
        for v in xml_all(item, "value") {
            let v = xml_unescape(v);
            let Some((kind, geo)) = v.split_once(':') else {
                continue;
            };
            let kind = kind.trim();
            if !matches!(
                kind,
                "edge-pair" | "edge" | "box" | "polygon" | "path" | "point"
            ) {
                continue;
            }
            for (x, y) in coord_pairs(geo) {
                bb = Some(match bb {
                    None => [x, y, x, y],
                    Some(b) => [b[0].min(x), b[1].min(y), b[2].max(x), b[3].max(y)],
                });
            }
        }
        errors.push(DrcError {
            rule,
            box_um: bb.unwrap_or([0.0; 4]),
        });
    }
    Ok(DrcResult {
        count: errors.len(),
        errors,
    })
}

/// All `x,y` number pairs in a KLayout geometry string like `(1,0;1,1)/(2,1;2,0)`.
fn coord_pairs(s: &str) -> Vec<(f64, f64)> {
    let mut out = Vec::new();
    for tok in s.split(['(', ')', ';', '/', '|']) {
        let tok = tok.trim();
        if let Some((a, b)) = tok.split_once(',') {
            if let (Ok(x), Ok(y)) = (a.trim().parse::<f64>(), b.trim().parse::<f64>()) {
                out.push((x, y));
            }
        }
    }
    out
}

// ---------------------------------------------------------------------------------------------
// Extraction
// ---------------------------------------------------------------------------------------------

/// Extraction modes of `flow/magic/extract.tcl`.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum ExtractMode {
    /// `ext2spice lvs`: devices only, for netgen.
    Lvs,
    /// `ext2spice lvs` + `cthresh 0`: devices and every parasitic capacitor (netgen with
    /// [`LvsSetup::IgnoreC`], or simulation).
    C,
    /// `extract do resistance` + `extresist`: R and C, for simulation only (resistors split
    /// nets into `NET.tN`/`NET.nN` pieces; LVS cannot compare it).
    Rc,
}

impl ExtractMode {
    fn tag(self) -> &'static str {
        match self {
            ExtractMode::Lvs => "lvs",
            ExtractMode::C => "c",
            ExtractMode::Rc => "rc",
        }
    }
}

/// An extraction: the netlist (subcircuit named like the top cell), Magic's extraction
/// warnings (feedback texts, e.g. `Label "A" attached to more than one unconnected node: ...`)
/// and the folder holding the .ext files and logs.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Extraction {
    pub netlist: PathBuf,
    pub warnings: Vec<String>,
    pub dir: PathBuf,
}

/// Marker of the Magic warning about same-named labels on unconnected nodes. ext2spice then
/// writes ONE net of that name, silently joining the pieces: an open becomes invisible to LVS.
pub const OPEN_LABEL_WARNING: &str = "attached to more than one unconnected node";

/// Extract `top` from `gds` into a SPICE netlist in the folder
/// `work/extract_<top>_<mode>[_flat]` (emptied first; Magic writes its files to the cwd).
/// With `flatten`, a flattened one-cell copy (`<top>.flat.gds`, made by KLayout so labels and
/// pin layers survive) is extracted instead: use it for a composite "tap + cell + tap" top so
/// the wells and substrate take their ties from the taps. Returns warnings without judging.
pub fn extract_full(
    gds: &Path,
    top: &str,
    work: &Path,
    mode: ExtractMode,
    flatten: bool,
) -> Result<Extraction> {
    let gds = need_file(gds, "GDS")?;
    let work = make_dir(work)?;
    let script = script("magic/extract.tcl")?;
    let dir = work.join(format!(
        "extract_{}_{}{}",
        stem(top),
        mode.tag(),
        if flatten { "_flat" } else { "" }
    ));
    if dir.exists() {
        fs::remove_dir_all(&dir).with_context(|| format!("cannot empty {}", dir.display()))?;
    }
    let dir = make_dir(&dir)?;
    let input = if flatten {
        let flat = dir.join(format!("{}.flat.gds", stem(top)));
        klayout_flatten(&gds, top, &flat)?;
        flat
    } else {
        gds.clone()
    };
    let out = dir.join(format!("{}.spice", stem(top)));
    let log = dir.join(format!("{}.extract.log", stem(top)));
    let what = format!(
        "Magic extraction ({}{}) of cell `{top}` in {}",
        mode.tag(),
        if flatten { ", flattened" } else { "" },
        gds.display()
    );
    let mut cmd = magic_cmd(&script);
    cmd.env("OLROW_GDS", &input)
        .env("OLROW_TOP", top)
        .env("OLROW_OUT", &out)
        .env("OLROW_MODE", mode.tag());
    let r = run(cmd, &dir, &log, &what)?;
    check(&r, &what, &log)?;
    if !out.is_file() {
        bail!(
            "{what}: no netlist {}; log {}:\n{}",
            out.display(),
            log.display(),
            tail(&r.text, 25)
        );
    }
    let wfile = dir.join(format!("{}.spice.warnings", stem(top)));
    let warnings = match fs::read_to_string(&wfile) {
        Ok(t) => parse_feedback(&t),
        Err(e) => bail!("{what}: no warnings file {} ({e})", wfile.display()),
    };
    Ok(Extraction {
        netlist: out,
        warnings,
        dir,
    })
}

/// As [`extract_full`], but fails when Magic reports a label on more than one unconnected
/// node (which ext2spice would silently short). Returns the netlist path.
pub fn extract(
    gds: &Path,
    top: &str,
    work: &Path,
    mode: ExtractMode,
    flatten: bool,
) -> Result<PathBuf> {
    let x = extract_full(gds, top, work, mode, flatten)?;
    let opens: Vec<&String> = x
        .warnings
        .iter()
        .filter(|w| w.contains(OPEN_LABEL_WARNING))
        .collect();
    if !opens.is_empty() {
        bail!(
            "Magic extraction of cell `{top}` in {}: same-named labels on unconnected nodes (an open \
             that the netlist {} hides):\n{}",
            gds.display(),
            x.netlist.display(),
            opens.iter().map(|s| s.as_str()).collect::<Vec<_>>().join("\n")
        );
    }
    Ok(x.netlist)
}

/// Texts of `feedback add "..."` lines written by Magic's `feedback save`.
fn parse_feedback(text: &str) -> Vec<String> {
    let mut out = Vec::new();
    for line in text.lines() {
        let Some(rest) = line.trim_start().strip_prefix("feedback add \"") else {
            continue;
        };
        let mut s = String::new();
        let mut chars = rest.chars();
        while let Some(c) = chars.next() {
            match c {
                '\\' => {
                    if let Some(n) = chars.next() {
                        s.push(n);
                    }
                }
                '"' => break,
                _ => s.push(c),
            }
        }
        out.push(s);
    }
    out
}

// ---------------------------------------------------------------------------------------------
// LVS
// ---------------------------------------------------------------------------------------------

/// netgen setup to use.
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum LvsSetup {
    /// The kit's `sky130A_setup.tcl`.
    Kit,
    /// `flow/netgen/setup_c.tcl`: the kit's setup plus `ignore class c` (C netlists).
    IgnoreC,
    /// Any other setup file.
    Custom(PathBuf),
}

/// LVS outcome. `matched_uniquely` is true only when netgen's final result is exactly
/// "Circuits match uniquely." (no property errors, no pin-matching failure).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct LvsResult {
    pub matched_uniquely: bool,
    /// The report text from `Final result:` to its end.
    pub summary: String,
    /// netgen's report (`<layout_cell>.lvs.txt`; a `.json` sits beside it).
    pub report: PathBuf,
}

/// netgen LVS with the kit setup.
pub fn lvs(
    layout_netlist: &Path,
    layout_cell: &str,
    schematic: &Path,
    schematic_cell: &str,
    work: &Path,
) -> Result<LvsResult> {
    lvs_with(
        layout_netlist,
        layout_cell,
        schematic,
        schematic_cell,
        work,
        &LvsSetup::Kit,
    )
}

/// netgen LVS (`netgen -batch lvs "<layout> <cell>" "<schematic> <cell>" <setup> <report> -json`).
/// A mismatch is an `Ok` with `matched_uniquely == false`; an `Err` means netgen did not run
/// to a final result.
pub fn lvs_with(
    layout_netlist: &Path,
    layout_cell: &str,
    schematic: &Path,
    schematic_cell: &str,
    work: &Path,
    setup: &LvsSetup,
) -> Result<LvsResult> {
    let lay = need_file(layout_netlist, "layout netlist")?;
    let sch = need_file(schematic, "schematic netlist")?;
    let setup = match setup {
        LvsSetup::Kit => need_file(&netgen_setup(), "netgen setup")?,
        LvsSetup::IgnoreC => script("netgen/setup_c.tcl")?,
        LvsSetup::Custom(p) => need_file(p, "netgen setup")?,
    };
    let work = make_dir(work)?;
    for (p, c) in [(&lay, layout_cell), (&sch, schematic_cell)] {
        let s = format!("{} {}", p.display(), c);
        if s.contains(|ch: char| "{}\"[]$\\".contains(ch))
            || p.display().to_string().contains(char::is_whitespace)
            || c.contains(char::is_whitespace)
        {
            bail!("netgen LVS: path or cell name unusable in a Tcl list: `{s}`");
        }
    }
    let base = stem(layout_cell);
    let rep_tmp = work.join(format!("{base}.lvs.tmp.txt"));
    let json_tmp = work.join(format!("{base}.lvs.tmp.json"));
    let report = work.join(format!("{base}.lvs.txt"));
    let json = work.join(format!("{base}.lvs.json"));
    let log = work.join(format!("{base}.netgen.log"));
    let _ = fs::remove_file(&rep_tmp);
    let _ = fs::remove_file(&json_tmp);
    let what = format!(
        "netgen LVS of cell `{layout_cell}` ({}) against `{schematic_cell}` ({})",
        lay.display(),
        sch.display()
    );
    let mut cmd = Command::new("netgen");
    cmd.arg("-batch")
        .arg("lvs")
        .arg(format!("{} {}", lay.display(), layout_cell))
        .arg(format!("{} {}", sch.display(), schematic_cell))
        .arg(&setup)
        .arg(&rep_tmp)
        .arg("-json");
    let r = run(cmd, &work, &log, &what)?;
    check(&r, &what, &log)?;
    let text = fs::read_to_string(&rep_tmp).map_err(|e| {
        anyhow!(
            "{what}: no report {} ({e}); log {}:\n{}",
            rep_tmp.display(),
            log.display(),
            tail(&r.text, 25)
        )
    })?;
    let Some(i) = text.rfind("Final result:") else {
        bail!(
            "{what}: no `Final result:` in {}; log {}:\n{}",
            rep_tmp.display(),
            log.display(),
            tail(&r.text, 25)
        );
    };
    let summary = text[i..].trim().to_string();
    let matched_uniquely = summary_matches(&summary);
    fs::rename(&rep_tmp, &report)
        .with_context(|| format!("cannot rename to {}", report.display()))?;
    if json_tmp.exists() {
        fs::rename(&json_tmp, &json)
            .with_context(|| format!("cannot rename to {}", json.display()))?;
    }
    Ok(LvsResult {
        matched_uniquely,
        summary,
        report,
    })
}

fn summary_matches(summary: &str) -> bool {
    let body = summary.trim_start_matches("Final result:");
    let lines: Vec<&str> = body
        .lines()
        .map(str::trim)
        .filter(|l| !l.is_empty() && *l != ".")
        .collect();
    lines == ["Circuits match uniquely."]
}

// ---------------------------------------------------------------------------------------------
// ngspice
// ---------------------------------------------------------------------------------------------

/// A time in ns as SPICE text (`1.25n`), rounded to the femtosecond.
pub fn ns(x: f64) -> String {
    format!("{}n", (x * 1e6).round() / 1e6)
}

/// Breakpoints (ns, V) of a dual-rail input rail driven like a phase-0 power clock of period
/// `period`: in each `asserted` cycle n it ramps up over [nT, nT + T/4], holds for T/4 and ramps
/// down over the next T/4; it is 0 otherwise, up to `tstop`.
pub fn phase0_rail(period: f64, vdd: f64, asserted: impl IntoIterator<Item = usize>, tstop: f64) -> Vec<(f64, f64)> {
    let q = period / 4.0;
    let mut pts: Vec<(f64, f64)> = vec![(0.0, 0.0)];
    for n in asserted {
        let t0 = n as f64 * period;
        for (t, v) in [(t0, 0.0), (t0 + q, vdd), (t0 + 2.0 * q, vdd), (t0 + 3.0 * q, 0.0)] {
            if t > pts.last().unwrap().0 {
                pts.push((t, v));
            }
        }
    }
    if tstop > pts.last().unwrap().0 {
        pts.push((tstop, 0.0));
    }
    pts
}

/// A PWL voltage source `V<node> <node> 0 PWL(...)` through `pts` (ns, V).
pub fn pwl_source(node: &str, pts: &[(f64, f64)]) -> String {
    let p: Vec<String> = pts.iter().map(|(t, v)| format!("{} {v}", ns(*t))).collect();
    format!("V{node} {node} 0 PWL({})", p.join(" "))
}

/// Prepares `dir` for ngspice runs: the kit's spinit as `.spiceinit` plus one OpenMP thread.
/// ngspice defaults to two threads that spin at their barriers; with a run per worker on
/// every core they are descheduled mid-barrier and a run takes many times longer.
pub fn spice_init(dir: &Path) -> Result<()> {
    let dir = make_dir(dir)?;
    let src = need_file(&spinit(), "kit spinit")?;
    let kit = fs::read_to_string(&src).with_context(|| format!("cannot read {}", src.display()))?;
    write_atomic(&dir.join(".spiceinit"), format!("{kit}\n* olrow: one thread per ngspice run\nset num_threads=1\n").as_bytes())
}

/// Run `deck` with `ngspice -b` in `work` (preparing `work` with [`spice_init`] if it
/// has no `.spiceinit`) and return every `.meas` / `meas` result of the deck
/// (names lower-case, as ngspice prints them). Fails, naming the deck, when ngspice exits
/// non-zero, prints an `Error` line, a measurement fails, or a declared measurement has no
/// value. Log: `work/<deck stem>.ngspice.log`.
pub fn ngspice(deck: &Path, work: &Path) -> Result<BTreeMap<String, f64>> {
    let deck = need_file(deck, "ngspice deck")?;
    let work = make_dir(work)?;
    if !work.join(".spiceinit").exists() {
        spice_init(&work)?;
    }
    let deck_text =
        fs::read_to_string(&deck).with_context(|| format!("cannot read {}", deck.display()))?;
    let declared = declared_meas(&deck_text);
    let dstem = deck
        .file_stem()
        .map(|s| s.to_string_lossy().into_owned())
        .unwrap_or_else(|| "deck".into());
    let log = work.join(format!("{}.ngspice.log", stem(&dstem)));
    let what = format!("ngspice run of {}", deck.display());
    let mut cmd = Command::new("ngspice");
    cmd.arg("-b").arg(&deck);
    let r = run(cmd, &work, &log, &what)?;
    check(&r, &what, &log)?;
    parse_ngspice_log(&r.text, &declared)
        .map_err(|e| anyhow!("{what}: {e}; log {}:\n{}", log.display(), tail(&r.text, 25)))
}

/// Names of the measurements a deck declares (`.meas[ure] <an> <name> ...` and control-block
/// `meas[ure] <an> <name> ...`), lower-case.
pub fn declared_meas(deck: &str) -> BTreeSet<String> {
    let mut out = BTreeSet::new();
    for line in deck.lines() {
        let l = line.trim().to_ascii_lowercase();
        let toks: Vec<&str> = l.split_whitespace().collect();
        if toks.len() >= 3 && matches!(toks[0], ".meas" | ".measure" | "meas" | "measure") {
            out.insert(toks[2].to_string());
        }
    }
    out
}

/// Collect `name = value` lines for the declared measurements from ngspice output.
pub fn parse_ngspice_log(text: &str, declared: &BTreeSet<String>) -> Result<BTreeMap<String, f64>> {
    let mut problems = Vec::new();
    let mut res = BTreeMap::new();
    for line in text.lines() {
        let t = line.trim();
        if t.starts_with("Error")
            || t.starts_with("ERROR")
            || t.contains("failed!")
            || t.contains("Timestep too small")
            || t.contains("simulation(s) aborted")
        {
            problems.push(t.to_string());
        }
        if let Some((name, rest)) = t.split_once('=') {
            let name = name.trim().to_ascii_lowercase();
            if declared.contains(&name) {
                if let Some(v) = rest.split_whitespace().next() {
                    if let Ok(x) = v.parse::<f64>() {
                        res.insert(name, x);
                    }
                }
            }
        }
    }
    if !problems.is_empty() {
        bail!("ngspice reported:\n{}", problems.join("\n"));
    }
    let missing: Vec<&String> = declared.iter().filter(|n| !res.contains_key(*n)).collect();
    if !missing.is_empty() {
        bail!("no value for measurement(s) {:?}", missing);
    }
    Ok(res)
}

// ---------------------------------------------------------------------------------------------
// Netlists
// ---------------------------------------------------------------------------------------------

/// Logical lines of a SPICE file: `+` continuations joined, comments (`*`) dropped.
fn spice_lines(text: &str) -> Vec<String> {
    let mut out: Vec<String> = Vec::new();
    for line in text.lines() {
        let t = line.trim_end();
        if let Some(rest) = t.trim_start().strip_prefix('+') {
            if let Some(last) = out.last_mut() {
                last.push(' ');
                last.push_str(rest.trim());
                continue;
            }
        }
        if t.trim_start().starts_with('*') {
            continue;
        }
        out.push(t.trim().to_string());
    }
    out
}

/// The ports of `.subckt <name> p1 p2 ...` in `netlist`, in order (parameters `k=v` and
/// `PARAMS:` dropped). The name matches exactly, else case-insensitively.
pub fn subckt_ports(netlist: &Path, name: &str) -> Result<Vec<String>> {
    let text = fs::read_to_string(netlist)
        .with_context(|| format!("cannot read netlist {}", netlist.display()))?;
    subckt_ports_in(&text, name).with_context(|| format!("netlist {}", netlist.display()))
}

/// As [`subckt_ports`], on netlist text.
pub fn subckt_ports_in(text: &str, name: &str) -> Result<Vec<String>> {
    let mut found: Vec<(String, Vec<String>)> = Vec::new();
    for l in spice_lines(text) {
        let toks: Vec<&str> = l.split_whitespace().collect();
        if toks.len() >= 2 && toks[0].eq_ignore_ascii_case(".subckt") {
            let ports = toks[2..]
                .iter()
                .take_while(|t| !t.contains('=') && !t.eq_ignore_ascii_case("params:"))
                .map(|s| s.to_string())
                .collect();
            found.push((toks[1].to_string(), ports));
        }
    }
    if let Some((_, p)) = found.iter().find(|(n, _)| n == name) {
        return Ok(p.clone());
    }
    if let Some((_, p)) = found.iter().find(|(n, _)| n.eq_ignore_ascii_case(name)) {
        return Ok(p.clone());
    }
    bail!(
        "no .subckt `{name}` (found: {})",
        found
            .iter()
            .map(|(n, _)| n.as_str())
            .collect::<Vec<_>>()
            .join(" ")
    )
}

/// Body pins and the rails a row's taps tie them to.
pub const BODY_TIES: [(&str, &str); 2] = [("VPB", "VPWR"), ("VNB", "VGND")];

/// An `X` instance line of subcircuit `subckt` from `netlist`, with its connections given by
/// pin NAME (`conns`: pin -> net) and written in the subcircuit's own port order. Every port
/// must be connected and every named pin must be a port; body pins (VPB, VNB) left out go
/// to the nets given for VPWR and VGND ([`BODY_TIES`]).

pub fn instance_by_pins(
    inst: &str,
    netlist: &Path,
    subckt: &str,
    conns: &[(&str, &str)],
) -> Result<String> {
    let ports = subckt_ports(netlist, subckt)?;
    let what = || format!("instance {inst} of `{subckt}` ({})", netlist.display());
    let mut map: BTreeMap<&str, &str> = conns.iter().copied().collect();
    // Body pins not given go where a row's taps put them: VPB on VPWR's net, VNB on VGND's.
    for (body, rail) in BODY_TIES {
        if ports.iter().any(|q| q == body) && !map.contains_key(body) {
            if let Some(n) = map.get(rail).copied() {
                map.insert(body, n);
            }
        }
    }
    for p in map.keys() {
        if !ports.iter().any(|q| q == p) {
            bail!(
                "{}: `{p}` is not a port (ports: {})",
                what(),
                ports.join(" ")
            );
        }
    }
    let mut nets = Vec::new();
    for p in &ports {
        match map.get(p.as_str()) {
            Some(n) => nets.push(n.to_string()),
            None => bail!(
                "{}: port `{p}` not connected (ports: {})",
                what(),
                ports.join(" ")
            ),
        }
    }
    let name = if inst.starts_with(['x', 'X']) {
        inst.to_string()
    } else {
        format!("X{inst}")
    };
    Ok(format!("{name} {} {subckt}", nets.join(" ")))
}

#[cfg(test)]
mod unit {
    use super::*;

    #[test]
    fn lyrdb_items() {
        let t = "<report-database><categories/><items><item><category>'m1.2'</category><cell>t</cell>\
                 <values><value>edge-pair: (1.1,0;1.1,1)/(1,1;1,0)</value></values></item>\
                 <item><category>'x'.'y'</category><values><value>polygon: (0,0;0,2;3,2;3,0)</value>\
                 <value>float: 7</value></values></item></items></report-database>";
        let r = parse_lyrdb(t).unwrap();
        assert_eq!(r.count, 2);
        assert_eq!(r.errors[0].rule, "m1.2");
        assert_eq!(r.errors[0].box_um, [1.0, 0.0, 1.1, 1.0]);
        assert_eq!(r.errors[1].rule, "x.y");
        assert_eq!(r.errors[1].box_um, [0.0, 0.0, 3.0, 2.0]);
    }

    #[test]
    fn magic_result() {
        let r =
            parse_magic_drc("count 2\nerror 1.1 0 1.14 1 Metal1 spacing < 0.14 (met1.2)\ndone\n")
                .unwrap();
        assert_eq!(r.count, 2);
        assert_eq!(r.errors[0].rule, "Metal1 spacing < 0.14 (met1.2)");
        assert!(parse_magic_drc("count 2\n").is_err());
    }

    #[test]
    fn netgen_summary() {
        assert!(summary_matches(
            "Final result: Circuits match uniquely.\n.\n"
        ));
        assert!(!summary_matches(
            "Final result: Circuits match uniquely.\nProperty errors were found.\n"
        ));
        assert!(!summary_matches("Final result: Netlists do not match.\n"));
        assert!(!summary_matches(
            "Final result: Top level cell failed pin matching.\n"
        ));
    }

    #[test]
    fn ports_and_instances() {
        let t = "* x\n.subckt foo VPB VNB\n+ A Y w=1\nX0 a b c\n.ends\n.SUBCKT bar Q\n.ends\n";
        assert_eq!(subckt_ports_in(t, "foo").unwrap(), ["VPB", "VNB", "A", "Y"]);
        assert_eq!(subckt_ports_in(t, "BAR").unwrap(), ["Q"]);
        assert!(subckt_ports_in(t, "baz").is_err());
    }

    #[test]
    fn ngspice_parse() {
        let d: BTreeSet<String> =
            declared_meas(".meas tran tphl trig v(a) val=1\n.MEAS TRAN Vmax max v(y)\n");
        let log = "tphl                =  3.4e-11 targ=  1.0e-09 trig=  1.0e-09\nvmax = 1.87 at= 1e-9\nStack = 0 bytes\n";
        let r = parse_ngspice_log(log, &d).unwrap();
        assert_eq!(r["tphl"], 3.4e-11);
        assert_eq!(r["vmax"], 1.87);
        assert!(!r.contains_key("stack"));
        assert!(parse_ngspice_log("tphl = 1\n .meas tran vmax max v(y) failed!\n", &d).is_err());
        assert!(parse_ngspice_log("tphl = 1\n", &d).is_err());
    }

    #[test]
    fn feedback() {
        let w = parse_feedback("box 1 2 3 4\nfeedback add \"Label \\\"A\\\" attached to more than one unconnected node: li_1#\" pale\n");
        assert_eq!(
            w,
            ["Label \"A\" attached to more than one unconnected node: li_1#"]
        );
    }
}
