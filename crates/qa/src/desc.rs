//! The template description a library is checked against: one TOML file. Our own
//! `tech/olrow_pfal.toml` is one (the QA kit reads the fields it needs and ignores the
//! rest); another library states the same fields in its own file, e.g.
//! `tech/sky130_fd_sc_hd.toml`. Lengths in nm.

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

#[derive(Clone, Debug, Deserialize, Serialize)]
pub struct Desc {
    pub library: LibraryInfo,
    pub site: Site,
    pub tracks: Tracks,
    pub rails: Rails,
    pub wells: Wells,
    pub tap: Tap,
    #[serde(default)]
    pub qa: Qa,
}

#[derive(Clone, Debug, Deserialize, Serialize)]
pub struct LibraryInfo {
    pub name: String,
}

#[derive(Clone, Debug, Deserialize, Serialize)]
pub struct Site {
    pub name: String,
    pub width: i64,
    pub height: i64,
}

/// Routing tracks, (pitch, offset) in nm. `met1_x` is optional (our template puts met1
/// access on the li1 x tracks).
#[derive(Clone, Debug, Deserialize, Serialize)]
pub struct Tracks {
    pub li1_x: [i64; 2],
    #[serde(default)]
    pub met1_x: Option<[i64; 2]>,
    pub met1_y: [i64; 2],
    pub met2_x: [i64; 2],
}

/// Rail centres (y) and the rail width. `VPC` absent: the library has no power-clock
/// rail and the VPC check reports "not applicable".
#[derive(Clone, Debug, Deserialize, Serialize)]
#[allow(non_snake_case)]
pub struct Rails {
    pub width: i64,
    pub VGND: i64,
    pub VPWR: i64,
    #[serde(default)]
    pub VPC: Option<i64>,
}

#[derive(Clone, Debug, Deserialize, Serialize)]
pub struct Wells {
    pub nwell: [i64; 2],
    pub nsdm: [i64; 2],
    pub psdm: [i64; 2],
}

#[derive(Clone, Debug, Deserialize, Serialize)]
pub struct Tap {
    /// The tap cell the tap-reach row is built with; default: the first LEF macro of
    /// CLASS CORE WELLTAP.
    #[serde(default)]
    pub cell: Option<String>,
    /// Largest distance between the facing edges of two neighbouring tap cells in a row.
    pub max_spacing: i64,
    /// LU.2 / LU.3 distance limit.
    pub lu_limit: i64,
}

/// QA-only settings (all optional).
#[derive(Clone, Debug, Default, Deserialize, Serialize)]
pub struct Qa {
    /// GDS and LEF of the library; `${PDK_ROOT}` is expanded, relative paths are taken from
    /// the repository root. Defaults: build/gds/<name>.gds and lef/<name>.lef.
    #[serde(default)]
    pub gds: Option<String>,
    #[serde(default)]
    pub lef: Option<String>,
    /// The relaxed-rule table (default tech/rules.toml).
    #[serde(default)]
    pub rules: Option<String>,
    /// Which column of the rule table the library is drawn to: "relaxed" (ours, the
    /// default) or "min" (a library drawn to the kit's rules). Sets the access router's
    /// widths, spacings and enclosures. The yield check always measures against "relaxed".
    #[serde(default)]
    pub drawn_to: Option<String>,
    /// Cells whose every ordered pair the abutment check places (default: every cell).
    #[serde(default)]
    pub abut_cells: Option<Vec<String>>,
    /// Why this subset (printed in the report).
    #[serde(default)]
    pub abut_note: Option<String>,
    /// Minimum spacing of nsdm / psdm (kit rules nsd.1 / psd.1, KLayout nsdm.1 / psdm.1).
    #[serde(default)]
    pub implant_space: Option<i64>,
    /// Cut layers the yield check covers (licon, mcon, via); default all three.
    #[serde(default)]
    pub cuts: Option<Vec<String>>,
    /// Pin access stub the library draws (ours: an li1 bar between two track crossings);
    /// absent: the grid check's stub test does not apply.
    #[serde(default)]
    pub stub: Option<Stub>,
    /// Lines printed at the top of the Markdown findings report (how to read it).
    #[serde(default)]
    pub report_notes: Vec<String>,
}

/// The pin access stub: a bar of `layer`, `width` across, lying along one track (an
/// li1 / met1 x track for a vertical bar, a met1 y track for a horizontal one) from one
/// track crossing to another, `end` beyond each end crossing. Centred on its tracks: the
/// bar's centre line on its track and both ends `end` past a crossing, to the grid.
#[derive(Clone, Debug, Deserialize, Serialize)]
pub struct Stub {
    pub layer: String,
    pub width: i64,
    pub end: i64,
}

/// Whether tracks (pitch, offset) keep their positions in a cell's coordinates under
/// placement steps of `step` and flips (see [`Desc::track_grid`]).
pub fn stable(po: [i64; 2], step: i64) -> bool {
    po[0] > 0 && step % po[0] == 0 && (2 * po[1]) % po[0] == 0
}

/// `${PDK_ROOT}` / `$PDK_ROOT` expanded (default /opt/pdk); relative paths from `root`.
pub fn expand(p: &str, root: &Path) -> PathBuf {
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let s = p.replace("${PDK_ROOT}", &pdk).replace("$PDK_ROOT", &pdk);
    let pb = PathBuf::from(s);
    if pb.is_absolute() {
        pb
    } else {
        root.join(pb)
    }
}

impl Desc {
    pub fn load(path: &Path) -> Result<Desc> {
        let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read the template description", path.display()))?;
        let d: Desc = toml::from_str(&text).map_err(|e| anyhow!("{}: not a template description: {e}", path.display()))?;
        d.validate().with_context(|| format!("{}: bad template description", path.display()))?;
        Ok(d)
    }

    fn validate(&self) -> Result<()> {
        if self.site.width <= 0 || self.site.height <= 0 {
            bail!("site size must be positive");
        }
        if let Some(v) = self.rails.VPC {
            if v != self.site.height / 2 {
                bail!("VPC rail at y = {v} is not at mid-height ({})", self.site.height / 2);
            }
        }
        if self.tap.max_spacing / 2 >= self.tap.lu_limit {
            bail!("tap max_spacing {} leaves diffusion beyond the LU limit {}", self.tap.max_spacing, self.tap.lu_limit);
        }
        match self.qa.drawn_to.as_deref() {
            None | Some("relaxed") | Some("min") => {}
            Some(o) => bail!("qa.drawn_to = {o:?}: must be \"relaxed\" or \"min\""),
        }
        Ok(())
    }

    pub fn drawn_to_min(&self) -> bool {
        self.qa.drawn_to.as_deref() == Some("min")
    }

    pub fn cuts(&self) -> Vec<String> {
        self.qa.cuts.clone().unwrap_or_else(|| ["licon", "mcon", "via"].map(String::from).to_vec())
    }

    pub fn implant_space(&self) -> i64 {
        self.qa.implant_space.unwrap_or(380)
    }

    pub fn gds_path(&self, root: &Path) -> PathBuf {
        match &self.qa.gds {
            Some(p) => expand(p, root),
            None => root.join("build/gds").join(format!("{}.gds", self.library.name)),
        }
    }

    pub fn lef_path(&self, root: &Path) -> PathBuf {
        match &self.qa.lef {
            Some(p) => expand(p, root),
            None => root.join("lef").join(format!("{}.lef", self.library.name)),
        }
    }

    pub fn rules_path(&self, root: &Path) -> PathBuf {
        match &self.qa.rules {
            Some(p) => expand(p, root),
            None => root.join("tech/rules.toml"),
        }
    }

    /// The placement-independent routing grid: the template's tracks that fall on the
    /// same positions in a cell's own coordinates wherever a placer puts the cell. Cells
    /// are placed at whole sites and rows at whole row heights, and flipped (FN about
    /// x = width / 2, FS about the row's middle), so a track set (pitch p, offset o) is
    /// kept in x when p divides the site width and 2o is a multiple of p (the flip maps
    /// the set onto itself), in y likewise with the row height. The kit's met1 x tracks
    /// (0.34 um against a 0.46 um site) fail this and are dropped; li1 x, met2 x (0.46)
    /// and met1 y (0.34 against a 2.72 / 5.44 um row) pass. A set the router cannot do
    /// without (li1 x, met1 y, met2 x) that fails is kept and named in `unstable_tracks`.
    pub fn track_grid(&self) -> olrow_route::TrackGrid {
        olrow_route::TrackGrid {
            li1_x: self.tracks.li1_x,
            met1_x: self.tracks.met1_x.filter(|m| stable(*m, self.site.width)),
            met1_y: self.tracks.met1_y,
            met2_x: self.tracks.met2_x,
        }
    }

    /// Track sets that are not placement-independent (name, pitch, offset).
    pub fn unstable_tracks(&self) -> Vec<(&'static str, [i64; 2])> {
        let t = &self.tracks;
        let (w, h) = (self.site.width, self.site.height);
        let mut v: Vec<(&'static str, [i64; 2], i64)> = vec![("li1_x", t.li1_x, w), ("met1_y", t.met1_y, h), ("met2_x", t.met2_x, w)];
        if let Some(m) = t.met1_x {
            v.push(("met1_x", m, w));
        }
        v.into_iter().filter(|(_, po, step)| !stable(*po, *step)).map(|(n, po, _)| (n, po)).collect()
    }

    /// x positions of the placement-independent tracks a via to li1 may sit on (li1 x,
    /// and met1 x when it is placement-independent).
    pub fn via_xs(&self, lo: i64, hi: i64) -> Vec<i64> {
        let mut v = olrow_tech::Template::tracks_in(self.tracks.li1_x, lo, hi);
        if let Some(m) = self.track_grid().met1_x {
            v.extend(olrow_tech::Template::tracks_in(m, lo, hi));
        }
        v.sort_unstable();
        v.dedup();
        v
    }
}

#[cfg(test)]
mod tests {
    use super::stable;

    #[test]
    fn placement_independent_tracks() {
        assert!(stable([460, 230], 460), "li1 x on a 0.46 site");
        assert!(stable([340, 170], 5440) && stable([340, 170], 2720), "met1 y on our row and hd's");
        assert!(!stable([340, 170], 460), "hd's met1 x moves with whole-site placement");
        assert!(!stable([460, 100], 460), "an offset the FN flip does not map onto itself");
    }
}
