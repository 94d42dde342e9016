//! The row template (`tech/olrow_pfal.toml`) and the relaxed-rule table (`tech/rules.toml`).

use anyhow::{anyhow, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// A y or x range [from, to] in nm.
pub type Span = [i64; 2];

#[derive(Clone, Debug, Deserialize, Serialize)]
pub struct Template {
    pub library: LibraryInfo,
    pub site: Site,
    pub tracks: Tracks,
    pub rails: Rails,
    pub wells: Wells,
    pub bands: Bands,
    pub tap: Tap,
    pub devices: Devices,
}

#[derive(Clone, Debug, Deserialize, Serialize)]
pub struct LibraryInfo {
    pub name: String,
    pub technology: String,
}

#[derive(Clone, Debug, Deserialize, Serialize)]
pub struct Site {
    pub name: String,
    pub width: i64,
    pub height: i64,
}

/// (pitch, offset) pairs.
#[derive(Clone, Debug, Deserialize, Serialize)]
pub struct Tracks {
    pub li1_x: [i64; 2],
    pub met1_y: [i64; 2],
    pub met2_x: [i64; 2],
}

#[derive(Clone, Debug, Deserialize, Serialize)]
#[allow(non_snake_case)]
pub struct Rails {
    pub width: i64,
    pub VGND: i64,
    pub VPC: i64,
    pub VPWR: i64,
    pub li1_width: i64,
    pub mcon_pitch: i64,
}

#[derive(Clone, Debug, Deserialize, Serialize)]
pub struct Wells {
    pub nwell: Span,
    pub psdm: Span,
    pub nsdm: Span,
}

#[derive(Clone, Debug, Deserialize, Serialize)]
pub struct Bands {
    pub ndiff: Span,
    pub pdiff: Span,
    pub contact_levels_low: [i64; 2],
    pub contact_levels_high: [i64; 2],
}

#[derive(Clone, Debug, Deserialize, Serialize)]
pub struct Tap {
    pub sites: i64,
    pub tap_x: Span,
    pub ptap: Span,
    pub ntap: Span,
    pub psdm: Span,
    pub nsdm: Span,
    pub max_spacing: i64,
    pub lu_limit: i64,
}

#[derive(Clone, Debug, Deserialize, Serialize)]
pub struct Devices {
    pub nfet: String,
    pub pfet: String,
    pub pfet_lvt: String,
    pub l_min: i64,
    pub l_lvt: i64,
    pub pfal_pullup: String,
}

#[derive(Clone, Debug, Deserialize, Serialize)]
pub struct Rule {
    pub rule: String,
    pub min: i64,
    pub relaxed: i64,
}

#[derive(Clone, Debug, Deserialize, Serialize)]
pub struct Rules {
    pub spacing: BTreeMap<String, Rule>,
    pub width: BTreeMap<String, Rule>,
    pub enclosure: BTreeMap<String, Rule>,
    pub extension: BTreeMap<String, Rule>,
}

impl Rules {
    fn get<'a>(table: &'a BTreeMap<String, Rule>, kind: &str, name: &str) -> &'a Rule {
        table.get(name).unwrap_or_else(|| panic!("tech/rules.toml has no [{kind}] entry `{name}`"))
    }
    /// Relaxed spacing the generator draws to.
    pub fn space(&self, name: &str) -> i64 {
        Self::get(&self.spacing, "spacing", name).relaxed
    }
    pub fn width(&self, name: &str) -> i64 {
        Self::get(&self.width, "width", name).relaxed
    }
    pub fn enc(&self, name: &str) -> i64 {
        Self::get(&self.enclosure, "enclosure", name).relaxed
    }
    pub fn ext(&self, name: &str) -> i64 {
        Self::get(&self.extension, "extension", name).relaxed
    }
    pub fn spacing_rule(&self, name: &str) -> &Rule {
        Self::get(&self.spacing, "spacing", name)
    }
    /// Every rule must hold relaxed >= min.
    fn validate(&self) -> Result<()> {
        for (kind, t) in [("spacing", &self.spacing), ("width", &self.width), ("enclosure", &self.enclosure), ("extension", &self.extension)] {
            for (n, r) in t {
                if r.relaxed < r.min {
                    return Err(anyhow!("[{kind}] {n} ({}): relaxed {} is under the kit minimum {}", r.rule, r.relaxed, r.min));
                }
            }
        }
        Ok(())
    }
}

impl Template {
    pub fn row_height(&self) -> i64 {
        self.site.height
    }
    /// Track positions in [lo, hi] for a (pitch, offset) pair.
    pub fn tracks_in(po: [i64; 2], lo: i64, hi: i64) -> Vec<i64> {
        let [pitch, off] = po;
        let first = off + ((lo - off) as f64 / pitch as f64).ceil() as i64 * pitch;
        (0..).map(|k| first + k * pitch).take_while(|v| *v <= hi).collect()
    }
    fn validate(&self) -> Result<()> {
        if self.site.height != 16 * self.tracks.met1_y[0] {
            return Err(anyhow!("row height {} is not 16 met1 tracks of {}", self.site.height, self.tracks.met1_y[0]));
        }
        if self.tap.max_spacing / 2 >= self.tap.lu_limit {
            return Err(anyhow!("tap max_spacing {} leaves diffusion beyond LU limit {}", self.tap.max_spacing, self.tap.lu_limit));
        }
        Ok(())
    }
}

/// The repository root: $OLROW_ROOT, else two levels above this crate.
pub fn root() -> PathBuf {
    let p = std::env::var_os("OLROW_ROOT")
        .map(PathBuf::from)
        .unwrap_or_else(|| Path::new(env!("CARGO_MANIFEST_DIR")).join("../.."));
    p.canonicalize().unwrap_or(p)
}

fn load<T: for<'de> Deserialize<'de>>(path: &Path) -> Result<T> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))
}

pub fn load_template(path: &Path) -> Result<Template> {
    let t: Template = load(path)?;
    t.validate().with_context(|| path.display().to_string())?;
    Ok(t)
}

pub fn load_rules(path: &Path) -> Result<Rules> {
    let r: Rules = load(path)?;
    r.validate().with_context(|| path.display().to_string())?;
    Ok(r)
}

/// The template file: `$OLROW_TEMPLATE` (e.g. a copy with another `pfal_pullup`), else the
/// committed `tech/olrow_pfal.toml`.
pub fn template_path() -> PathBuf {
    std::env::var_os("OLROW_TEMPLATE").map(PathBuf::from).unwrap_or_else(|| root().join("tech/olrow_pfal.toml"))
}

/// The template and the committed rule table of our library.
pub fn ours() -> Result<(Template, Rules)> {
    Ok((load_template(&template_path())?, load_rules(&root().join("tech/rules.toml"))?))
}

/// The pull-up variant a hand-written CDL is written for: pfet_01v8_lvt at `l_lvt` is the
/// PFAL pull-up (no other device of the library is lvt p-type).
const CDL_PULLUP: &str = "pfet_lvt";
/// Marks a CDL line that belongs to one pull-up variant only: `*@pfet XD ...` is a device
/// of the "pfet" variant (a comment in the file as committed).
const CDL_VARIANT_MARK: &str = "*@";

/// The hand-written CDL `text` (written for the lvt pull-ups) as it reads under the
/// template's `pfal_pullup`: the pull-up lines take the variant's device and length, and
/// the lines marked `*@<variant> ` of this variant become devices. The symbolic source's
/// `variant` field is the layout side of the same mechanism.
pub fn cdl_for_pullup(t: &Template, text: &str) -> String {
    let v = t.devices.pfal_pullup.as_str();
    let (model, l) = if v == "pfet" { (&t.devices.pfet, t.devices.l_min) } else { (&t.devices.pfet_lvt, t.devices.l_lvt) };
    let lvt_l = format!("l={}", um(t.devices.l_lvt));
    let mut out = String::with_capacity(text.len());
    for line in text.lines() {
        let own = line.strip_prefix(CDL_VARIANT_MARK).and_then(|r| r.strip_prefix(v)).and_then(|r| r.strip_prefix(' '));
        let line = own.unwrap_or(line);
        let words: Vec<&str> = line.split_whitespace().collect();
        let pullup = !line.starts_with('*') && words.contains(&t.devices.pfet_lvt.as_str()) && words.contains(&lvt_l.as_str());
        if pullup && v != CDL_PULLUP {
            let w: Vec<String> = words.iter().map(|&x| if x == t.devices.pfet_lvt { model.clone() } else if x == lvt_l { format!("l={}", um(l)) } else { x.to_string() }).collect();
            out.push_str(&w.join(" "));
        } else {
            out.push_str(line);
        }
        out.push('\n');
    }
    out
}

/// nm as um, shortest form (350 -> "0.35").
fn um(nm: i64) -> String {
    let s = format!("{:.3}", nm as f64 / 1000.0);
    s.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// The CDL at `path` as the template's variant reads it: `path` itself when nothing changes,
/// else a copy under `<root>/build/cdl/<pfal_pullup>/`.
pub fn schematic(t: &Template, path: &Path) -> Result<PathBuf> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let v = cdl_for_pullup(t, &text);
    if v == text || v.trim_end() == text.trim_end() {
        return Ok(path.to_path_buf());
    }
    let dir = root().join("build/cdl").join(&t.devices.pfal_pullup);
    std::fs::create_dir_all(&dir).with_context(|| format!("creating {}", dir.display()))?;
    let out = dir.join(path.file_name().ok_or_else(|| anyhow!("{}: no file name", path.display()))?);
    // Through a temporary name of its own: parallel jobs (threads and processes) may write
    // the same schematic.
    static N: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
    let k = N.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
    let tmp = dir.join(format!(".{}.{}.{k}.tmp", out.file_name().unwrap().to_string_lossy(), std::process::id()));
    std::fs::write(&tmp, v)?;
    std::fs::rename(&tmp, &out)?;
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cdl_follows_the_pullup_variant() {
        let (mut t, _) = ours().unwrap();
        let text = "* cell\nXPH Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35\nXP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n*@pfet XDH Y_H Y_H VPC VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15\n";
        t.devices.pfal_pullup = "pfet_lvt".into();
        assert_eq!(cdl_for_pullup(&t, text), text);
        t.devices.pfal_pullup = "pfet".into();
        let p = cdl_for_pullup(&t, text);
        assert!(p.contains("XPH Y_H Y_L VPC VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n"), "{p}");
        assert!(p.contains("\nXDH Y_H Y_H VPC VNB sky130_fd_pr__nfet_01v8_lvt"), "{p}");
        // A CMOS pfet and comments stay as written.
        assert!(p.contains("XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15") && p.starts_with("* cell\n"));
        assert_eq!(um(350), "0.35");
        assert_eq!(um(150), "0.15");
        assert_eq!(um(1000), "1");
    }

    #[test]
    fn committed_files_load() {
        let (t, r) = ours().unwrap();
        assert_eq!(t.site.height, 5440);
        assert!(r.space("poly") > r.spacing_rule("poly").min);
    }

    #[test]
    fn tracks() {
        assert_eq!(Template::tracks_in([340, 170], 0, 1000), vec![170, 510, 850]);
    }

    #[test]
    fn relaxed_below_min_is_refused() {
        let bad = "[spacing]\npoly = { rule = \"poly.2\", min = 210, relaxed = 200 }\n[width]\n[enclosure]\n[extension]\n";
        let r: Rules = toml::from_str(bad).unwrap();
        assert!(r.validate().is_err());
    }
}
