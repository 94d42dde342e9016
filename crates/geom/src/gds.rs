//! GDS output and input through gds21. Database unit 1 nm, user unit 1 um.

use crate::{Cell, Geom, Instance, Label, Layer, Library, Orient, Point, Polygon, Purpose, Rect, Shape};
use anyhow::{anyhow, bail, Context, Result};
use gds21::{
    GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem,
    GdsUnits,
};
use std::path::Path;

fn gpt(p: Point) -> Result<GdsPoint> {
    Ok(GdsPoint::new(i32::try_from(p.x)?, i32::try_from(p.y)?))
}

fn boundary(layer: (i16, i16), pts: &[Point]) -> Result<GdsElement> {
    let mut xy = pts.iter().map(|p| gpt(*p)).collect::<Result<Vec<_>>>()?;
    xy.push(xy[0].clone());
    Ok(GdsBoundary { layer: layer.0, datatype: layer.1, xy, ..Default::default() }.into())
}

fn strans(o: Orient) -> Option<GdsStrans> {
    let (reflected, angle) = o.gds();
    (reflected || angle != 0.0).then(|| GdsStrans {
        reflected,
        angle: (angle != 0.0).then_some(angle),
        ..Default::default()
    })
}

fn to_struct(cell: &Cell) -> Result<GdsStruct> {
    if let Some((layer, p)) = cell.offgrid().first() {
        bail!("cell {}: {layer} vertex ({:.3}, {:.3}) um is off the {} nm grid", cell.name, p.x as f64 / 1000.0, p.y as f64 / 1000.0, crate::GRID);
    }
    let mut s = GdsStruct::new(&cell.name);
    // The placement boundary travels as the kit's prBoundary shape.
    if let Some(b) = cell.boundary {
        s.elems.push(boundary(Layer::prBoundary.gds(Purpose::Drawing).expect("prBoundary"), &b.corners())?);
    }
    for sh in &cell.shapes {
        let lp = sh.layer.gds(sh.purpose).ok_or_else(|| {
            anyhow!("cell {}: layer {} has no {:?} purpose in the kit", cell.name, sh.layer, sh.purpose)
        })?;
        s.elems.push(boundary(lp, &sh.geom.points())?);
    }
    for l in &cell.labels {
        let purpose = if l.pin { Purpose::Pin } else { Purpose::Label };
        let (layer, texttype) = l
            .layer
            .gds(purpose)
            .ok_or_else(|| anyhow!("cell {}: label {} on {} has no text purpose", cell.name, l.text, l.layer))?;
        let t = GdsTextElem { string: l.text.clone(), layer, texttype, xy: gpt(l.at)?, ..Default::default() };
        s.elems.push(t.into());
    }
    for i in &cell.instances {
        let r = GdsStructRef { name: i.cell.clone(), xy: gpt(i.at)?, strans: strans(i.orient), ..Default::default() };
        s.elems.push(r.into());
    }
    Ok(s)
}

pub fn to_gds(lib: &Library) -> Result<GdsLibrary> {
    let mut g = GdsLibrary::new(&lib.name);
    g.units = GdsUnits::new(1e-3, 1e-9);
    for c in &lib.cells {
        g.structs.push(to_struct(c)?);
    }
    Ok(g)
}

/// Writes the library to `path` through a temporary file, so a failed write leaves nothing.
pub fn write(lib: &Library, path: &Path) -> Result<()> {
    let g = to_gds(lib)?;
    let tmp = path.with_extension("gds.part");
    g.save(&tmp).map_err(|e| anyhow!("writing {}: {e:?}", tmp.display()))?;
    std::fs::rename(&tmp, path).with_context(|| format!("renaming to {}", path.display()))
}

fn point(p: &GdsPoint, scale: f64) -> Point {
    Point::new((p.x as f64 * scale).round() as i64, (p.y as f64 * scale).round() as i64)
}

/// Reads a GDS file into our model. Shapes on layers outside the kit table are skipped;
/// paths and arrays are reported as errors (our cells and the kit's have none we need).
pub fn read(path: &Path) -> Result<Library> {
    let g = GdsLibrary::load(path).map_err(|e| anyhow!("{}: not a readable GDS file: {e:?}", path.display()))?;
    // Scale database units to nm.
    let scale = g.units.db_unit() / 1e-9;
    let mut lib = Library::new(&g.name);
    for s in &g.structs {
        lib.cells.push(from_struct(s, scale).with_context(|| format!("{}: cell {}", path.display(), s.name))?);
    }
    Ok(lib)
}

fn from_struct(s: &GdsStruct, scale: f64) -> Result<Cell> {
    let mut cell = Cell::new(&s.name);
    for (n, e) in s.elems.iter().enumerate() {
        match e {
            GdsElement::GdsBoundary(b) => {
                let Some((layer, purpose)) = Layer::from_gds(b.layer, b.datatype) else { continue };
                let mut pts: Vec<Point> = b.xy.iter().map(|p| point(p, scale)).collect();
                if pts.len() > 1 && pts.first() == pts.last() {
                    pts.pop();
                }
                let poly = Polygon(pts);
                let geom = poly.as_rect().map(Geom::Rect).unwrap_or(Geom::Poly(poly));
                if layer == Layer::prBoundary {
                    cell.boundary = Some(cell.boundary.map_or(geom.bbox(), |b| b.union(&geom.bbox())));
                    continue;
                }
                cell.shapes.push(Shape { layer, purpose, geom });
            }
            GdsElement::GdsTextElem(t) => {
                let Some((layer, purpose)) = Layer::from_gds(t.layer, t.texttype) else { continue };
                cell.labels.push(Label {
                    layer,
                    text: t.string.clone(),
                    at: point(&t.xy, scale),
                    pin: purpose == Purpose::Pin,
                });
            }
            GdsElement::GdsStructRef(r) => {
                let (refl, ang) = r.strans.as_ref().map(|s| (s.reflected, s.angle.unwrap_or(0.0))).unwrap_or((false, 0.0));
                let orient = Orient::from_gds(refl, ang)
                    .ok_or_else(|| anyhow!("instance {} of {}: angle {ang} is not a multiple of 90", n, r.name))?;
                cell.instances.push(Instance { name: format!("i{n}"), cell: r.name.clone(), at: point(&r.xy, scale), orient });
            }
            GdsElement::GdsPath(p) => {
                let Some((layer, purpose)) = Layer::from_gds(p.layer, p.datatype) else { continue };
                for r in path_rects(p, scale).with_context(|| format!("element {n}: path on {layer}"))? {
                    cell.shapes.push(Shape { layer, purpose, geom: Geom::Rect(r) });
                }
            }
            GdsElement::GdsArrayRef(a) => bail!("element {n}: array of {} is not supported", a.name),
            _ => {}
        }
    }
    Ok(cell)
}

/// A Manhattan path as one rectangle per segment. Square ends (type 0) stop at the end
/// points; extended ends (type 2) and explicit extensions (type 4) reach beyond them.
fn path_rects(p: &gds21::GdsPath, scale: f64) -> Result<Vec<Rect>> {
    let w = (p.width.unwrap_or(0) as f64 * scale).round() as i64;
    let (b, e) = match p.path_type.unwrap_or(0) {
        0 => (0, 0),
        2 => (w / 2, w / 2),
        4 => ((p.begin_extn.unwrap_or(0) as f64 * scale).round() as i64, (p.end_extn.unwrap_or(0) as f64 * scale).round() as i64),
        t => bail!("path type {t} (round ends) is not supported"),
    };
    let pts: Vec<Point> = p.xy.iter().map(|q| point(q, scale)).collect();
    let last = pts.len().saturating_sub(2);
    let mut out = vec![];
    for (i, s) in pts.windows(2).enumerate() {
        let (a, c) = (s[0], s[1]);
        if a.x != c.x && a.y != c.y {
            bail!("non-Manhattan path segment {a:?}-{c:?}");
        }
        // Inner joints get half the width so that consecutive segments overlap.
        let ea = if i == 0 { b } else { w / 2 };
        let ec = if i == last { e } else { w / 2 };
        let r = if a.y == c.y {
            let (x0, x1) = if a.x <= c.x { (a.x - ea, c.x + ec) } else { (c.x - ec, a.x + ea) };
            Rect::new(x0, a.y - w / 2, x1, a.y + w / 2)
        } else {
            let (y0, y1) = if a.y <= c.y { (a.y - ea, c.y + ec) } else { (c.y - ec, a.y + ea) };
            Rect::new(a.x - w / 2, y0, a.x + w / 2, y1)
        };
        out.push(r);
    }
    Ok(out)
}

/// The placement boundary of a cell read from the kit, which marks it on prBoundary or
/// not at all: falls back to the bounding box of its areaid.sc shape.
pub fn boundary_of(cell: &Cell) -> Option<Rect> {
    cell.boundary.or_else(|| cell.drawn(Layer::areaid_sc).reduce(|a, b| a.union(&b)))
}
