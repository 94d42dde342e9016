//! The cell LEF writer.

use anyhow::{anyhow, bail, Context, Result};
use lef21::{
    LefCoreClassType, LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro,
    LefMacroClass, LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefSite,
    LefSiteClass, LefSymmetry,
};
use olrow_geom::{Cell, Geom, Layer, Library, Point, Polygon, Purpose, Rect};
use olrow_tech::Template;
use serde::Serialize;
use std::collections::BTreeMap;
use std::path::Path;

/// A pin's LEF DIRECTION.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, Serialize)]
pub enum Direction {
    Input,
    Output,
    Inout,
    Feedthru,
}

impl Direction {
    fn lef(self) -> LefPinDirection {
        match self {
            Direction::Input => LefPinDirection::Input,
            Direction::Output => LefPinDirection::Output { tristate: false },
            Direction::Inout => LefPinDirection::Inout,
            Direction::Feedthru => LefPinDirection::FeedThru,
        }
    }
    pub(crate) fn from_lef(d: &LefPinDirection) -> Direction {
        match d {
            LefPinDirection::Input => Direction::Input,
            LefPinDirection::Output { .. } => Direction::Output,
            LefPinDirection::Inout => Direction::Inout,
            LefPinDirection::FeedThru => Direction::Feedthru,
        }
    }
}

/// A pin's LEF USE.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, Serialize)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

/// USE by name: VPWR, VPC (the power-clock) and VPB are POWER; VGND and VNB are GROUND;
/// everything else is SIGNAL.
pub fn pin_use(pin: &str) -> PinUse {
    match pin {
        "VPWR" | "VPC" | "VPB" => PinUse::Power,
        "VGND" | "VNB" => PinUse::Ground,
        _ => PinUse::Signal,
    }
}

/// Output stems of the default direction rule (after removing a dual-rail `_H` / `_L`).
const OUTPUT_STEMS: &[&str] = &[
    "X", "Y", "Z", "Q", "R", "S", "HI", "LO", "CO", "COUT", "SUM",
];

/// The default direction rule:
/// 1. power and ground pins ([`pin_use`] not SIGNAL) are INOUT;
/// 2. otherwise strip one trailing `_H` or `_L` (dual-rail pair) to get the stem; the pin is
///    OUTPUT if the stem is one of X, Y, Z, Q, R, S, HI, LO, CO, COUT, SUM;
/// 3. everything else (A, B, C, D, CIN, P, ...) is INPUT.
///
/// Cells whose pins do not follow this (e.g. a reversible gate whose P_H/P_L are recovery
/// inputs but whose R is an output, or a cell with an input named S) pass an override to
/// [`lef_with`].
pub fn default_direction(pin: &str) -> Direction {
    if pin_use(pin) != PinUse::Signal {
        return Direction::Inout;
    }
    let stem = pin
        .strip_suffix("_H")
        .or_else(|| pin.strip_suffix("_L"))
        .unwrap_or(pin);
    if OUTPUT_STEMS.contains(&stem) {
        Direction::Output
    } else {
        Direction::Input
    }
}

/// MACRO CLASS from the cell-name stem (the part after the last `__`): `tap*` is
/// CORE WELLTAP, `fill*` and `decap*` are CORE SPACER, everything else CORE.
pub fn macro_class(cell: &str) -> LefMacroClass {
    let stem = cell.rsplit("__").next().unwrap_or(cell);
    let tp = if stem.starts_with("tap") {
        Some(LefCoreClassType::WellTap)
    } else if stem.starts_with("fill") || stem.starts_with("decap") {
        Some(LefCoreClassType::Spacer)
    } else {
        None
    };
    LefMacroClass::Core { tp }
}

/// One pin of a cell: its name and every pin-purpose shape of its net.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CellPin {
    pub name: String,
    pub shapes: Vec<(Layer, Geom)>,
}

/// The pins of a (flattened) cell. Each pin label (`Label.pin`) names the pin-purpose shapes
/// on its layer that contain its point (bounding box for polygons); pin-purpose shapes that
/// touch an already-named pin shape on the same layer join that net. A pin shape that ends
/// up with no name or two names, or a pin label on no pin shape, is an error.
pub fn pins(cell: &Cell) -> Result<Vec<CellPin>> {
    let pin_shapes: Vec<(Layer, &Geom)> = cell
        .shapes
        .iter()
        .filter(|s| s.purpose == Purpose::Pin)
        .map(|s| (s.layer, &s.geom))
        .collect();
    let mut net: Vec<Option<String>> = vec![None; pin_shapes.len()];
    for l in cell.labels.iter().filter(|l| l.pin) {
        let mut hit = false;
        for (i, (layer, g)) in pin_shapes.iter().enumerate() {
            if *layer == l.layer && g.bbox().contains_point(l.at) {
                hit = true;
                match &net[i] {
                    Some(n) if *n != l.text => bail!(
                        "cell {}: pin shape {} on {} carries two pin labels, {n} and {}",
                        cell.name,
                        g.bbox(),
                        layer,
                        l.text
                    ),
                    _ => net[i] = Some(l.text.clone()),
                }
            }
        }
        if !hit {
            bail!(
                "cell {}: pin label {} on {} at ({}, {}) nm lies on no pin shape",
                cell.name,
                l.text,
                l.layer,
                l.at.x,
                l.at.y
            );
        }
    }
    // Unlabelled pin shapes join the net of a touching pin shape on the same layer.
    loop {
        let mut changed = false;
        for i in 0..pin_shapes.len() {
            if net[i].is_some() {
                continue;
            }
            let (li, gi) = pin_shapes[i];
            let found = (0..pin_shapes.len()).find_map(|j| {
                let (lj, gj) = pin_shapes[j];
                (lj == li && net[j].is_some() && gi.bbox().touches(&gj.bbox()))
                    .then(|| net[j].clone())
            });
            if let Some(n) = found {
                net[i] = n;
                changed = true;
            }
        }
        if !changed {
            break;
        }
    }
    let mut by_name: BTreeMap<String, Vec<(Layer, Geom)>> = BTreeMap::new();
    for (i, (layer, g)) in pin_shapes.iter().enumerate() {
        let n = net[i].clone().ok_or_else(|| {
            anyhow!(
                "cell {}: pin shape {} on {} has no pin label",
                cell.name,
                g.bbox(),
                layer
            )
        })?;
        by_name.entry(n).or_default().push((*layer, (*g).clone()));
    }
    Ok(by_name
        .into_iter()
        .map(|(name, mut shapes)| {
            shapes.sort_by_key(|(l, g)| (*l, g.bbox(), g.points()));
            shapes.dedup();
            CellPin { name, shapes }
        })
        .collect())
}

/// `a` minus `b`, as up to four rectangles.
fn subtract(a: Rect, b: &Rect) -> Vec<Rect> {
    let Some(i) = a.intersect(b) else {
        return vec![a];
    };
    let mut out = vec![];
    if i.y0 > a.y0 {
        out.push(Rect::new(a.x0, a.y0, a.x1, i.y0));
    }
    if i.y1 < a.y1 {
        out.push(Rect::new(a.x0, i.y1, a.x1, a.y1));
    }
    if i.x0 > a.x0 {
        out.push(Rect::new(a.x0, i.y0, i.x0, i.y1));
    }
    if i.x1 < a.x1 {
        out.push(Rect::new(i.x1, i.y0, a.x1, i.y1));
    }
    out
}

/// The obstructions of a (flattened) cell: every drawing shape on li1, met1 and met2 minus the
/// pin-purpose rectangles of the same layer (any net). What is left of a rectangle is cut
/// into rectangles; a non-rectangular polygon is kept whole unless it lies entirely inside a
/// pin rectangle (so an OBS polygon may overlap a pin; our generator draws none). The result
/// is deduplicated, rectangles inside another obstruction rectangle of the same layer are
/// dropped, and it is sorted by layer, then coordinates.
pub fn obstructions(cell: &Cell) -> Vec<(Layer, Geom)> {
    let pin_rects = |layer: Layer| -> Vec<Rect> {
        cell.shapes
            .iter()
            .filter(|s| s.purpose == Purpose::Pin && s.layer == layer)
            .filter_map(|s| match &s.geom {
                Geom::Rect(r) => Some(*r),
                Geom::Poly(p) => p.as_rect(),
            })
            .collect()
    };
    let mut out: Vec<(Layer, Geom)> = vec![];
    for layer in [Layer::li1, Layer::met1, Layer::met2] {
        let pr = pin_rects(layer);
        for s in cell
            .shapes
            .iter()
            .filter(|s| s.layer == layer && s.purpose == Purpose::Drawing)
        {
            let rect = match &s.geom {
                Geom::Rect(r) => Some(*r),
                Geom::Poly(p) => p.as_rect(),
            };
            match rect {
                Some(r) => {
                    let mut pieces = vec![r];
                    for p in &pr {
                        pieces = pieces.into_iter().flat_map(|a| subtract(a, p)).collect();
                    }
                    out.extend(pieces.into_iter().map(|r| (layer, Geom::Rect(r))));
                }
                None => {
                    let bb = s.geom.bbox();
                    if !pr.iter().any(|p| p.contains(&bb)) {
                        out.push((layer, s.geom.clone()));
                    }
                }
            }
        }
    }
    out.sort_by_key(|(l, g)| (*l, g.bbox(), g.points()));
    out.dedup();
    // Drop rectangles lying inside another obstruction rectangle of the same layer.
    let rects: Vec<(Layer, Rect)> = out
        .iter()
        .filter_map(|(l, g)| match g {
            Geom::Rect(r) => Some((*l, *r)),
            Geom::Poly(_) => None,
        })
        .collect();
    out.retain(|(l, g)| match g {
        Geom::Rect(r) => !rects
            .iter()
            .any(|(l2, r2)| l2 == l && r2 != r && r2.contains(r)),
        Geom::Poly(_) => true,
    });
    out
}

fn um(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}
fn pt(p: Point) -> LefPoint {
    LefPoint::new(um(p.x), um(p.y))
}
fn shape(g: &Geom) -> LefGeometry {
    LefGeometry::Shape(match g {
        Geom::Rect(r) => LefShape::Rect(pt(Point::new(r.x0, r.y0)), pt(Point::new(r.x1, r.y1))),
        Geom::Poly(Polygon(ps)) => LefShape::Polygon(ps.iter().map(|p| pt(*p)).collect()),
    })
}
/// Groups (layer, shape) pairs, already sorted by layer, into LEF LAYER blocks.
fn layer_blocks(shapes: &[(Layer, Geom)]) -> Vec<LefLayerGeometries> {
    let mut out: Vec<LefLayerGeometries> = vec![];
    for (l, g) in shapes {
        if out.last().map(|b| b.layer_name != l.name()).unwrap_or(true) {
            out.push(LefLayerGeometries {
                layer_name: l.name().to_string(),
                ..Default::default()
            });
        }
        out.last_mut().unwrap().geometries.push(shape(g));
    }
    out
}

/// The cell LEF of `cells` (in the order given) with the default direction rule
/// ([`default_direction`]).
pub fn lef(lib: &Library, t: &Template, cells: &[&str]) -> Result<String> {
    lef_with(lib, t, cells, &|_, _| None)
}

/// The cell LEF of `cells`; `dir(cell, pin)` overrides the direction of a pin (None: use
/// [`default_direction`]).
///
/// Contents: VERSION 5.8, BUSBITCHARS "[]", DIVIDERCHAR "/", the SITE of the template
/// (CLASS CORE, SYMMETRY X Y, its size), then per cell a MACRO with CLASS ([`macro_class`]),
/// ORIGIN 0 0, SIZE of the cell boundary, SYMMETRY X Y, SITE, its PINs ([`pins`]; each one
/// PORT holding all pin shapes of the net, DIRECTION and USE from [`pin_use`]) sorted by
/// name, and OBS ([`obstructions`]). No PROPERTY, no FOREIGN. Coordinates are microns with
/// three decimals. Cells are flattened first; a cell without a boundary, or whose boundary
/// does not start at (0, 0), is an error.
pub fn lef_with(
    lib: &Library,
    t: &Template,
    cells: &[&str],
    dir: &dyn Fn(&str, &str) -> Option<Direction>,
) -> Result<String> {
    let mut out = LefLibrary::new();
    out.version = Some(LefDecimal::new(58, 1));
    out.bus_bit_chars = Some(('[', ']'));
    out.divider_char = Some('/');
    out.sites.push(LefSite {
        name: t.site.name.clone(),
        class: LefSiteClass::Core,
        size: (um(t.site.width), um(t.site.height)),
        symmetry: Some(vec![LefSymmetry::X, LefSymmetry::Y]),
        row_pattern: None,
    });
    for name in cells {
        let cell = lib.flatten(name)?;
        let b = cell
            .boundary
            .ok_or_else(|| anyhow!("cell {name}: no boundary, so no LEF SIZE"))?;
        if (b.x0, b.y0) != (0, 0) {
            bail!("cell {name}: boundary {b} does not start at the origin");
        }
        let mut m = LefMacro::new(cell.name.clone());
        m.class = Some(macro_class(&cell.name));
        m.origin = Some(pt(Point::new(0, 0)));
        m.size = Some((um(b.x1), um(b.y1)));
        m.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
        m.site = Some(t.site.name.clone());
        for p in pins(&cell).with_context(|| format!("LEF of cell {name}"))? {
            let d = dir(&cell.name, &p.name).unwrap_or_else(|| default_direction(&p.name));
            let u = match pin_use(&p.name) {
                PinUse::Signal => LefPinUse::Signal,
                PinUse::Power => LefPinUse::Power,
                PinUse::Ground => LefPinUse::Ground,
            };
            let port = LefPort {
                class: None,
                layers: layer_blocks(&p.shapes),
            };
            let mut lp = LefPin {
                name: p.name.clone(),
                ports: vec![port],
                ..Default::default()
            };
            lp.direction = Some(d.lef());
            lp.use_ = Some(u);
            m.pins.push(lp);
        }
        m.obs = layer_blocks(&obstructions(&cell));
        out.macros.push(m);
    }
    to_lef_text(&out)
}

fn check_geoms(where_: &str, layers: &[LefLayerGeometries]) -> Result<()> {
    for l in layers {
        for g in &l.geometries {
            match g {
                LefGeometry::Iterate { .. } => {
                    bail!("{where_}: layer {}: ITERATE shapes cannot be written (lef21 panics on them)", l.layer_name)
                }
                LefGeometry::Shape(LefShape::Path(_)) => {
                    bail!(
                        "{where_}: layer {}: PATH shapes cannot be written (lef21 rejects them)",
                        l.layer_name
                    )
                }
                LefGeometry::Shape(_) => {}
            }
        }
    }
    Ok(())
}

/// Writes a [`LefLibrary`] to text with lef21's writer, working around its defects:
/// * it refuses (returns an error, before lef21 is called) any `Path` or `Iterate` geometry,
///   on which lef21 3.0.0-pre.2 fails or panics (`unimplemented!`); [`lef_with`] only ever
///   builds RECT and POLYGON shapes;
/// * lef21 writes the opening line of a macro as `MACRO name ;`, and a site definition as
///   `SITE name ;` ... `END name ;`; LEF has no semicolon on these lines (and lef21's own
///   reader rejects them), so every unindented line of exactly the form `MACRO <name> ;`,
///   `SITE <name> ;` or `END <name> ;` loses its ` ;`;
/// * lef21 writes the site's class as `CLASS CORE;`, which its own lexer reads as the one
///   word `CORE;`; a `;` glued to the last word gets a blank before it;
/// * trailing blanks are trimmed from every line and `CLASS CORE  ;` (double blank when the
///   class has no sub-type) becomes `CLASS CORE ;`.
pub fn to_lef_text(lib: &LefLibrary) -> Result<String> {
    for m in &lib.macros {
        check_geoms(&format!("MACRO {} OBS", m.name), &m.obs)?;
        for p in &m.pins {
            for port in &p.ports {
                check_geoms(&format!("MACRO {} PIN {}", m.name, p.name), &port.layers)?;
            }
        }
    }
    let raw = lib
        .to_string()
        .map_err(|e| anyhow!("lef21 could not write the LEF: {e}"))?;
    let mut out = String::with_capacity(raw.len());
    for line in raw.lines() {
        let line = line.trim_end();
        let words: Vec<&str> = line.split_whitespace().collect();
        let fixed = if !line.starts_with(' ')
            && words.len() == 3
            && matches!(words[0], "MACRO" | "SITE" | "END")
            && words[2] == ";"
        {
            format!("{} {}", words[0], words[1])
        } else if line.ends_with(';') && !line.ends_with(" ;") {
            format!("{} ;", &line[..line.len() - 1])
        } else {
            line.replace("  ;", " ;")
        };
        out.push_str(&fixed);
        out.push('\n');
    }
    Ok(out)
}

/// Writes `text` to `path` through a temporary file in the same folder and a rename, so a
/// reader never sees a half-written LEF. Creates the folder if needed.
pub fn write_lef(path: impl AsRef<Path>, text: &str) -> Result<()> {
    let path = path.as_ref();
    let dir = path
        .parent()
        .filter(|d| !d.as_os_str().is_empty())
        .unwrap_or(Path::new("."));
    std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
    let fname = path
        .file_name()
        .ok_or_else(|| anyhow!("{}: not a file path", path.display()))?
        .to_string_lossy();
    let tmp = dir.join(format!(".{fname}.tmp{}", std::process::id()));
    std::fs::write(&tmp, text).with_context(|| format!("writing {}", tmp.display()))?;
    std::fs::rename(&tmp, path).with_context(|| {
        let _ = std::fs::remove_file(&tmp);
        format!("renaming {} to {}", tmp.display(), path.display())
    })?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use olrow_geom::Cell;

    #[test]
    fn direction_rule() {
        for (p, d) in [
            ("A", Direction::Input),
            ("A_H", Direction::Input),
            ("C_L", Direction::Input),
            ("P_H", Direction::Input),
            ("Y", Direction::Output),
            ("X", Direction::Output),
            ("Y_L", Direction::Output),
            ("R_H", Direction::Output),
            ("HI", Direction::Output),
            ("LO", Direction::Output),
            ("VPWR", Direction::Inout),
            ("VPC", Direction::Inout),
            ("VGND", Direction::Inout),
        ] {
            assert_eq!(default_direction(p), d, "{p}");
        }
        assert_eq!(pin_use("VPC"), PinUse::Power);
        assert_eq!(pin_use("VGND"), PinUse::Ground);
    }

    #[test]
    fn classes_from_stem() {
        let c = |n| macro_class(n);
        assert_eq!(
            c("olrow_pfal__tap_2"),
            LefMacroClass::Core {
                tp: Some(LefCoreClassType::WellTap)
            }
        );
        assert_eq!(
            c("olrow_pfal__fill_1"),
            LefMacroClass::Core {
                tp: Some(LefCoreClassType::Spacer)
            }
        );
        assert_eq!(
            c("olrow_pfal__decap_4"),
            LefMacroClass::Core {
                tp: Some(LefCoreClassType::Spacer)
            }
        );
        assert_eq!(c("olrow_pfal__inv_1"), LefMacroClass::Core { tp: None });
    }

    #[test]
    fn obs_is_metal_minus_pins() {
        let mut c = Cell::new("x");
        c.pin(Layer::li1, Rect::new(0, 0, 100, 100), "A");
        c.rect(Layer::li1, Rect::new(0, 0, 100, 300)); // pin strip extended upwards
        c.rect(Layer::poly, Rect::new(0, 0, 500, 500)); // not metal
        c.rect(Layer::met1, Rect::new(0, 0, 100, 100)); // same place, other layer
        let obs = obstructions(&c);
        assert_eq!(
            obs,
            vec![
                (Layer::li1, Geom::Rect(Rect::new(0, 100, 100, 300))),
                (Layer::met1, Geom::Rect(Rect::new(0, 0, 100, 100))),
            ]
        );
        let p = pins(&c).unwrap();
        assert_eq!(p.len(), 1);
        assert_eq!(
            p[0].shapes,
            vec![(Layer::li1, Geom::Rect(Rect::new(0, 0, 100, 100)))]
        );
    }

    #[test]
    fn unlabelled_pin_shape_joins_touching_net_or_fails() {
        let mut c = Cell::new("x");
        c.pin(Layer::li1, Rect::new(0, 0, 100, 100), "A");
        c.shapes.push(olrow_geom::Shape {
            layer: Layer::li1,
            purpose: Purpose::Pin,
            geom: Geom::Rect(Rect::new(100, 0, 200, 100)),
        });
        assert_eq!(pins(&c).unwrap()[0].shapes.len(), 2);
        c.shapes.push(olrow_geom::Shape {
            layer: Layer::li1,
            purpose: Purpose::Pin,
            geom: Geom::Rect(Rect::new(500, 0, 600, 100)),
        });
        let e = pins(&c).unwrap_err().to_string();
        assert!(e.contains("no pin label"), "{e}");
    }

    #[test]
    fn path_and_iterate_are_refused_not_panicking() {
        let mk = |g: LefGeometry| {
            let mut m = LefMacro::new("m");
            m.obs.push(LefLayerGeometries {
                layer_name: "met1".into(),
                geometries: vec![g],
                ..Default::default()
            });
            let mut l = LefLibrary::new();
            l.macros.push(m);
            l
        };
        let p = LefShape::Path(vec![pt(Point::new(0, 0)), pt(Point::new(0, 100))]);
        assert!(to_lef_text(&mk(LefGeometry::Shape(p.clone()))).is_err());
        let it = LefGeometry::Iterate {
            shape: p,
            pattern: None,
        };
        assert!(to_lef_text(&mk(it))
            .unwrap_err()
            .to_string()
            .contains("ITERATE"));
    }

    #[test]
    fn macro_and_site_lines_fixed() {
        let mut l = LefLibrary::new();
        l.sites.push(LefSite {
            name: "s".into(),
            class: LefSiteClass::Core,
            size: (um(460), um(5440)),
            symmetry: None,
            row_pattern: None,
        });
        l.macros.push(LefMacro::new("m"));
        let t = to_lef_text(&l).unwrap();
        let lines: Vec<&str> = t.lines().collect();
        assert!(
            lines
                .windows(2)
                .any(|w| w == ["SITE s", "    CLASS CORE ;"]),
            "{t}"
        );
        assert!(
            lines.contains(&"END s") && lines.contains(&"MACRO m"),
            "{t}"
        );
        assert!(!t.lines().any(|l| l != l.trim_end()));
    }
}
