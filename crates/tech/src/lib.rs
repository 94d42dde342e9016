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

/// The committed template and rule table of our library.
pub fn ours() -> Result<(Template, Rules)> {
    let r = root();
    Ok((load_template(&r.join("tech/olrow_pfal.toml"))?, load_rules(&r.join("tech/rules.toml"))?))
}

#[cfg(test)]
mod tests {
    use super::*;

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
