//! KLayout: the kit's DRC deck on a flattened copy of the top cell, and its `.lyrdb` report.

use crate::*;
use anyhow::{anyhow, bail, Context, Result};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Flatten `top` of `gds` into a one-cell GDS `out` (KLayout, `flow/klayout/flatten.rb`).
/// Labels keep their plain names and layers (unlike Magic's `flatten`); with
/// `top_labels_only`, only the top cell's own labels are kept (the sub-cells' are dropped).
pub fn klayout_flatten(gds: &Path, top: &str, out: &Path, top_labels_only: bool) -> Result<()> {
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
    cmd.arg("-rd").arg(format!("labels={}", if top_labels_only { "top" } else { "all" }));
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

fn child<'a, 'i>(n: roxmltree::Node<'a, 'i>, tag: &str) -> Option<roxmltree::Node<'a, 'i>> {
    n.children().find(|c| c.has_tag_name(tag))
}

/// Parse a KLayout report database (`.lyrdb`): one [`DrcError`] per `<item>`, rule = the
/// category name (quotes removed), box = bounding box of the item's geometric values.
/// An item with no geometric value gets the box `[0, 0, 0, 0]` (none seen with the kit deck).
pub fn parse_lyrdb(text: &str) -> Result<DrcResult> {
    let doc = roxmltree::Document::parse(text).context("not a KLayout report database (XML)")?;
    let root = doc.root_element();
    if !root.has_tag_name("report-database") {
        bail!("not a KLayout report database (root <{}>)", root.tag_name().name());
    }
    let mut errors = Vec::new();
    for item in child(root, "items").into_iter().flat_map(|i| i.children()).filter(|c| c.has_tag_name("item")) {
        let cat = child(item, "category").and_then(|c| c.text()).unwrap_or_default();
        let rule: String = cat.chars().filter(|&c| c != '\'' && c != '"').collect();
        let values = child(item, "values").into_iter().flat_map(|v| v.children()).filter(|c| c.has_tag_name("value"));
        let mut bb: Option<[f64; 4]> = None;
        for v in values.filter_map(|v| v.text()) {
            let Some((kind, geo)) = v.split_once(':') else {
                continue;
            };
            if !matches!(kind.trim(), "edge-pair" | "edge" | "box" | "polygon" | "path" | "point") {
                continue;
            }
            for (x, y) in coord_pairs(geo) {
                bb = Some(match bb {
                    None => [x, y, x, y],
                    Some(b) => [b[0].min(x), b[1].min(y), b[2].max(x), b[3].max(y)],
                });
            }
        }
        errors.push(DrcError { rule, box_um: bb.unwrap_or([0.0; 4]) });
    }
    Ok(DrcResult { count: errors.len(), errors })
}

/// All `x,y` number pairs in a KLayout geometry string like `(1,0;1,1)/(2,1;2,0)`.
pub(crate) fn coord_pairs(s: &str) -> Vec<(f64, f64)> {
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
        let esc = "<report-database><items><item><category>&apos;li.3&apos;</category><values>\
                   <value>box: (0,0;1,1)</value></values></item></items></report-database>";
        assert_eq!(parse_lyrdb(esc).unwrap().errors[0].rule, "li.3");
        assert!(parse_lyrdb("<other/>").is_err());
        assert!(parse_lyrdb("<report-database><items>").is_err(), "a truncated report is an error");
    }
}
