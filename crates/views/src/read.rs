//! The LEF reader for the QA kit: any cell LEF, read with lef21, into integer-nm views.

use crate::write::Direction;
use anyhow::{anyhow, bail, Context, Result};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacroClass, LefPoint, LefShape,
};
use olrow_geom::{Point, Polygon, Rect};
use serde::Serialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The shapes of one layer, in nm, sorted.
#[derive(Clone, Debug, Default, PartialEq, Eq, Serialize)]
pub struct LayerGeoms {
    pub layer: String,
    pub rects: Vec<Rect>,
    pub polys: Vec<Polygon>,
}

#[derive(Clone, Debug, PartialEq, Eq, Serialize)]
pub struct PinView {
    pub name: String,
    pub direction: Option<Direction>,
    /// LEF USE as written (SIGNAL, POWER, GROUND, CLOCK, ANALOG).
    pub use_: Option<String>,
    /// All ports' shapes merged per layer, layers sorted by name.
    pub layers: Vec<LayerGeoms>,
}

impl PinView {
    /// The pin's rectangles on `layer` (empty if none).
    pub fn rects_on(&self, layer: &str) -> &[Rect] {
        self.layers
            .iter()
            .find(|l| l.layer == layer)
            .map(|l| &l.rects[..])
            .unwrap_or(&[])
    }
    /// The layer names the pin has shapes on.
    pub fn layer_names(&self) -> Vec<&str> {
        self.layers.iter().map(|l| l.layer.as_str()).collect()
    }
}

#[derive(Clone, Debug, PartialEq, Eq, Serialize)]
pub struct MacroView {
    pub name: String,
    /// CLASS as written, e.g. "CORE", "CORE WELLTAP".
    pub class: Option<String>,
    pub site: Option<String>,
    /// ORIGIN in nm.
    pub origin: Option<Point>,
    /// SIZE (width, height) in nm.
    pub size: Option<(i64, i64)>,
    /// Pins sorted by name.
    pub pins: Vec<PinView>,
    /// Obstructions per layer, layers sorted by name.
    pub obs: Vec<LayerGeoms>,
}

impl MacroView {
    pub fn pin(&self, name: &str) -> Option<&PinView> {
        self.pins.iter().find(|p| p.name == name)
    }
    /// SIZE in microns.
    pub fn size_um(&self) -> Option<(f64, f64)> {
        self.size
            .map(|(w, h)| (w as f64 / 1000.0, h as f64 / 1000.0))
    }
}

#[derive(Clone, Debug, PartialEq, Eq, Serialize)]
pub struct SiteView {
    pub name: String,
    pub class: String,
    pub size: (i64, i64),
}

#[derive(Clone, Debug, PartialEq, Eq, Serialize)]
pub struct LefLib {
    pub path: PathBuf,
    pub sites: Vec<SiteView>,
    /// Macros in file order.
    pub macros: Vec<MacroView>,
}

impl LefLib {
    pub fn get(&self, name: &str) -> Option<&MacroView> {
        self.macros.iter().find(|m| m.name == name)
    }
}

/// Microns to integer nm; fails on a value that is not a whole nm.
fn nm(v: &LefDecimal) -> Result<i64> {
    let x = *v * LefDecimal::from(1000);
    if !x.fract().is_zero() {
        bail!("{v} um is not a whole number of nm");
    }
    i64::try_from(x.trunc()).map_err(|e| anyhow!("{v} um: {e}"))
}
fn point(p: &LefPoint) -> Result<Point> {
    Ok(Point::new(nm(&p.x)?, nm(&p.y)?))
}

/// Converts one LAYER block. PATH shapes (none in our LEF or the kit's) become one rectangle
/// per Manhattan segment, WIDTH wide with half-width end extensions, as LEF defines them;
/// a PATH with no WIDTH, a diagonal segment or an ITERATE is an error. VIA statements are
/// ignored (cell LEFs of both libraries have none).
fn add_layer(into: &mut BTreeMap<String, LayerGeoms>, l: &LefLayerGeometries) -> Result<()> {
    let e = into
        .entry(l.layer_name.clone())
        .or_insert_with(|| LayerGeoms {
            layer: l.layer_name.clone(),
            ..Default::default()
        });
    for g in &l.geometries {
        match g {
            LefGeometry::Shape(LefShape::Rect(a, b)) => {
                let (a, b) = (point(a)?, point(b)?);
                e.rects.push(Rect::new(a.x, a.y, b.x, b.y));
            }
            LefGeometry::Shape(LefShape::Polygon(ps)) => {
                let ps = ps.iter().map(point).collect::<Result<Vec<_>>>()?;
                let poly = Polygon(ps);
                match poly.as_rect() {
                    Some(r) => e.rects.push(r),
                    None => e.polys.push(poly),
                }
            }
            LefGeometry::Shape(LefShape::Path(ps)) => {
                let w = l
                    .width
                    .as_ref()
                    .ok_or_else(|| anyhow!("layer {}: PATH without WIDTH", l.layer_name))?;
                let hw = nm(w)? / 2;
                let ps = ps.iter().map(point).collect::<Result<Vec<_>>>()?;
                for s in ps.windows(2) {
                    if s[0].x != s[1].x && s[0].y != s[1].y {
                        bail!("layer {}: diagonal PATH segment", l.layer_name);
                    }
                    e.rects
                        .push(Rect::new(s[0].x, s[0].y, s[1].x, s[1].y).grow(hw));
                }
            }
            LefGeometry::Iterate { .. } => {
                bail!("layer {}: ITERATE is not supported", l.layer_name)
            }
        }
    }
    Ok(())
}

fn finish(m: BTreeMap<String, LayerGeoms>) -> Vec<LayerGeoms> {
    m.into_values()
        .map(|mut l| {
            l.rects.sort();
            l.polys.sort_by(|a, b| a.0.cmp(&b.0));
            l
        })
        .collect()
}

fn class_text(c: &LefMacroClass) -> String {
    let opt = |s: Option<String>| s.map(|s| format!(" {s}")).unwrap_or_default();
    match c {
        LefMacroClass::Cover { bump } => format!("COVER{}", if *bump { " BUMP" } else { "" }),
        LefMacroClass::Ring => "RING".into(),
        LefMacroClass::Block { tp } => format!("BLOCK{}", opt(tp.as_ref().map(|t| t.to_string()))),
        LefMacroClass::Pad { tp } => format!("PAD{}", opt(tp.as_ref().map(|t| t.to_string()))),
        LefMacroClass::Core { tp } => format!("CORE{}", opt(tp.as_ref().map(|t| t.to_string()))),
        LefMacroClass::EndCap { tp } => format!("ENDCAP {tp}"),
    }
}

fn convert(path: &Path, lib: &LefLibrary) -> Result<LefLib> {
    let mut macros = vec![];
    for m in &lib.macros {
        let ctx = || format!("{}: MACRO {}", path.display(), m.name);
        let mut pins = vec![];
        for p in &m.pins {
            let mut layers = BTreeMap::new();
            for port in &p.ports {
                for l in &port.layers {
                    add_layer(&mut layers, l)
                        .with_context(|| format!("{}: PIN {}", ctx(), p.name))?;
                }
            }
            pins.push(PinView {
                name: p.name.clone(),
                direction: p.direction.as_ref().map(Direction::from_lef),
                use_: p.use_.as_ref().map(|u| u.to_string()),
                layers: finish(layers),
            });
        }
        pins.sort_by(|a, b| a.name.cmp(&b.name));
        let mut obs = BTreeMap::new();
        for l in &m.obs {
            add_layer(&mut obs, l).with_context(|| format!("{}: OBS", ctx()))?;
        }
        let size = match &m.size {
            Some((w, h)) => Some((nm(w).with_context(ctx)?, nm(h).with_context(ctx)?)),
            None => None,
        };
        macros.push(MacroView {
            name: m.name.clone(),
            class: m.class.as_ref().map(class_text),
            site: m.site.clone(),
            origin: m.origin.as_ref().map(point).transpose().with_context(ctx)?,
            size,
            pins,
            obs: finish(obs),
        });
    }
    let sites = lib
        .sites
        .iter()
        .map(|s| {
            Ok(SiteView {
                name: s.name.clone(),
                class: s.class.to_string(),
                size: (nm(&s.size.0)?, nm(&s.size.1)?),
            })
        })
        .collect::<Result<Vec<_>>>()
        .with_context(|| format!("{}: SITE", path.display()))?;
    Ok(LefLib {
        path: path.to_path_buf(),
        sites,
        macros,
    })
}

/// Reads a cell LEF (ours, or another library's such as sky130_fd_sc_hd) with lef21's parser.
/// Errors name the file and what failed (lef21's parser state: line number, line text,
/// token). Sizes and coordinates are returned in integer nm.
pub fn read_lef(path: impl AsRef<Path>) -> Result<LefLib> {
    let path = path.as_ref();
    if !path.is_file() {
        bail!("{}: no such LEF file", path.display());
    }
    let lib = LefLibrary::open(path)
        .map_err(|e| anyhow!("{}: lef21 could not parse the LEF: {e}", path.display()))?;
    convert(path, &lib)
}

fn fmt_rects(v: &[Rect]) -> String {
    v.iter()
        .map(|r| r.to_string())
        .collect::<Vec<_>>()
        .join(", ")
}

fn diff_layers(what: &str, a: &[LayerGeoms], b: &[LayerGeoms], out: &mut Vec<String>) {
    let names: std::collections::BTreeSet<&str> =
        a.iter().chain(b).map(|l| l.layer.as_str()).collect();
    let empty = LayerGeoms::default();
    for n in names {
        let la = a.iter().find(|l| l.layer == n).unwrap_or(&empty);
        let lb = b.iter().find(|l| l.layer == n).unwrap_or(&empty);
        if la.rects != lb.rects {
            out.push(format!(
                "{what} layer {n}: rects differ: [{}] vs [{}]",
                fmt_rects(&la.rects),
                fmt_rects(&lb.rects)
            ));
        }
        if la.polys != lb.polys {
            out.push(format!("{what} layer {n}: polygons differ"));
        }
    }
}

/// Every difference between two LEFs, one line each, in terms of macros (present, CLASS,
/// SITE, ORIGIN, SIZE), pins (present, DIRECTION, USE, shapes per layer) and OBS shapes per
/// layer. Empty when they describe the same cells. Site definitions are compared too.
pub fn diff(a: &LefLib, b: &LefLib) -> Vec<String> {
    let mut out = vec![];
    if a.sites != b.sites {
        out.push(format!(
            "site definitions differ: {:?} vs {:?}",
            a.sites, b.sites
        ));
    }
    for ma in &a.macros {
        let Some(mb) = b.get(&ma.name) else {
            out.push(format!("MACRO {}: only in {}", ma.name, a.path.display()));
            continue;
        };
        let w = format!("MACRO {}", ma.name);
        if ma.class != mb.class {
            out.push(format!("{w}: CLASS {:?} vs {:?}", ma.class, mb.class));
        }
        if ma.site != mb.site {
            out.push(format!("{w}: SITE {:?} vs {:?}", ma.site, mb.site));
        }
        if ma.origin != mb.origin {
            out.push(format!("{w}: ORIGIN {:?} vs {:?}", ma.origin, mb.origin));
        }
        if ma.size != mb.size {
            out.push(format!("{w}: SIZE {:?} vs {:?} nm", ma.size, mb.size));
        }
        for pa in &ma.pins {
            let Some(pb) = mb.pin(&pa.name) else {
                out.push(format!("{w} PIN {}: only in {}", pa.name, a.path.display()));
                continue;
            };
            let wp = format!("{w} PIN {}", pa.name);
            if pa.direction != pb.direction {
                out.push(format!(
                    "{wp}: DIRECTION {:?} vs {:?}",
                    pa.direction, pb.direction
                ));
            }
            if pa.use_ != pb.use_ {
                out.push(format!("{wp}: USE {:?} vs {:?}", pa.use_, pb.use_));
            }
            diff_layers(&wp, &pa.layers, &pb.layers, &mut out);
        }
        for pb in &mb.pins {
            if ma.pin(&pb.name).is_none() {
                out.push(format!("{w} PIN {}: only in {}", pb.name, b.path.display()));
            }
        }
        diff_layers(&format!("{w} OBS"), &ma.obs, &mb.obs, &mut out);
    }
    for mb in &b.macros {
        if a.get(&mb.name).is_none() {
            out.push(format!("MACRO {}: only in {}", mb.name, b.path.display()));
        }
    }
    out
}
