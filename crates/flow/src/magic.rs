//! Magic: DRC (full style) and extraction (LVS, C and RC netlists), scripts `flow/magic/*.tcl`.

use crate::*;
use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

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

pub(crate) fn run_magic_drc(input: (&str, &Path), top: &str, work: &Path, what: &str) -> Result<DrcResult> {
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

/// Extraction modes of `flow/magic/extract.tcl`.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum ExtractMode {
    /// `ext2spice lvs`: devices only, for netgen.
    Lvs,
    /// `ext2spice lvs` + `cthresh 0`: devices and every parasitic capacitor (netgen with
    /// [`LvsSetup::IgnoreC`], or simulation).
    C,
    /// The simulation netlist: extresist's resistors and devices with the C netlist's
    /// capacitors, each once ([`crate::parasitics`]); every net's total is checked against a
    /// plain C extraction (resistors split nets into `NET.tN`/`NET.nN` pieces; LVS cannot
    /// compare it).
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
    /// Mode rc: each net's total capacitance in the netlist against the plain C netlist.
    pub caps: Option<crate::parasitics::CapCheck>,
}

/// Whether an extraction flattens its input first, with KLayout (`flow/klayout/flatten.rb`,
/// so labels and pin layers survive, unlike Magic's `flatten`). `false` and `true` convert to
/// [`Flatten::No`] and [`Flatten::KeepLabels`].
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Flatten {
    /// The hierarchy as it is.
    No,
    /// A flat copy with every label under its plain name: a composite "tap + cell + tap",
    /// whose ports are its cell's pins, so the wells and substrate take their ties from the taps.
    KeepLabels,
    /// A flat copy with the top cell's own labels only: a routed block. Its cells' pin labels
    /// (`Y_H`, `VPC`, ... in every instance) would name nets of many instances alike, and
    /// ext2spice would join them; the block's ports are the top cell's labels.
    TopLabels,
}

impl From<bool> for Flatten {
    fn from(flat: bool) -> Flatten {
        if flat {
            Flatten::KeepLabels
        } else {
            Flatten::No
        }
    }
}

impl Flatten {
    /// The ending of the extraction folder's name.
    fn tag(self) -> &'static str {
        match self {
            Flatten::No => "",
            Flatten::KeepLabels => "_flat",
            Flatten::TopLabels => "_flat_top",
        }
    }
}

/// Marker of the Magic warning about same-named labels on unconnected nodes. ext2spice then
/// writes ONE net of that name, silently joining the pieces: an open becomes invisible to LVS.
pub const OPEN_LABEL_WARNING: &str = "attached to more than one unconnected node";

/// Extract `top` from `gds` into a SPICE netlist in the folder
/// `work/extract_<top>_<mode>[_flat|_flat_top]` (emptied first; Magic writes its files to the
/// cwd). With `flatten` other than [`Flatten::No`], a flattened one-cell copy
/// (`<top>.flat.gds`) is extracted instead, both sides of mode rc's capacitance check
/// included. Returns warnings without judging.
pub fn extract_full(
    gds: &Path,
    top: &str,
    work: &Path,
    mode: ExtractMode,
    flatten: impl Into<Flatten>,
) -> Result<Extraction> {
    extract_with(gds, top, work, mode, flatten.into(), &[])
}

/// As [`extract_full`]; in mode rc the nets `ideal` get no resistor network (each stays one
/// node holding its capacitors): a routed block's static supplies, whose rails and straps make
/// two thirds of its resistors (`olrow_block::extracted::STATIC_SUPPLIES`).
pub fn extract_with(
    gds: &Path,
    top: &str,
    work: &Path,
    mode: ExtractMode,
    flatten: Flatten,
    ideal: &[&str],
) -> Result<Extraction> {
    let gds = need_file(gds, "GDS")?;
    let work = make_dir(work)?;
    let script = script("magic/extract.tcl")?;
    let dir = work.join(format!("extract_{}_{}{}", stem(top), mode.tag(), flatten.tag()));
    if dir.exists() {
        fs::remove_dir_all(&dir).with_context(|| format!("cannot empty {}", dir.display()))?;
    }
    let dir = make_dir(&dir)?;
    let input = if flatten == Flatten::No {
        gds.clone()
    } else {
        let flat = dir.join(format!("{}.flat.gds", stem(top)));
        klayout_flatten(&gds, top, &flat, flatten == Flatten::TopLabels)?;
        flat
    };
    let out = dir.join(format!("{}.spice", stem(top)));
    let log = dir.join(format!("{}.extract.log", stem(top)));
    let what = format!(
        "Magic extraction ({}{}) of cell `{top}` in {}",
        mode.tag(),
        match flatten {
            Flatten::No => "",
            Flatten::KeepLabels => ", flattened",
            Flatten::TopLabels => ", flattened, top labels only",
        },
        gds.display()
    );
    let mut cmd = magic_cmd(&script);
    cmd.env("OLROW_GDS", &input)
        .env("OLROW_TOP", top)
        .env("OLROW_OUT", &out)
        .env("OLROW_MODE", mode.tag())
        .env("OLROW_RC_IDEAL", ideal.join(" "));
    let r = run(cmd, &dir, &log, &what)?;
    check(&r, &what, &log)?;
    let caps = if mode == ExtractMode::Rc {
        let (text, caps) = crate::parasitics::simulation_netlist(&out, top).with_context(|| what.clone())?;
        write_atomic(&out, text.as_bytes())?;
        Some(caps)
    } else {
        None
    };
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
        caps,
    })
}

/// As [`extract_full`], but fails when Magic reports a label on more than one unconnected
/// node (which ext2spice would silently short) or when the simulation netlist of mode rc does
/// not count each capacitance once. Returns the netlist path.
pub fn extract(
    gds: &Path,
    top: &str,
    work: &Path,
    mode: ExtractMode,
    flatten: impl Into<Flatten>,
) -> Result<PathBuf> {
    let x = extract_full(gds, top, work, mode, flatten)?;
    accept(&x, gds, top)?;
    Ok(x.netlist)
}

/// The judgement of [`extract`] on an extraction of cell `top` from `gds`: an error naming the
/// cell and each open label, or each net whose total capacitance left the C netlist's.
pub fn accept(x: &Extraction, gds: &Path, top: &str) -> Result<()> {
    if let Some(c) = x.caps.as_ref().filter(|c| !c.pass()) {
        bail!(
            "Magic extraction of cell `{top}` in {}: the simulation netlist does not count each capacitance once: {}",
            gds.display(),
            c.describe(&x.netlist.display().to_string(), "the C netlist")
        );
    }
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
    Ok(())
}

/// Texts of `feedback add "..."` lines written by Magic's `feedback save`.
pub(crate) fn parse_feedback(text: &str) -> Vec<String> {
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

#[cfg(test)]
mod unit {
    use super::*;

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
    fn feedback() {
        let w = parse_feedback("box 1 2 3 4\nfeedback add \"Label \\\"A\\\" attached to more than one unconnected node: li_1#\" pale\n");
        assert_eq!(
            w,
            ["Label \"A\" attached to more than one unconnected node: li_1#"]
        );
    }
}
