//! Geometry core: the kit's layer/purpose pairs by name, rectangles and polygons in
//! integer nanometres, cells with labels and instances in the eight orientations.
//! Writes and reads GDS (via gds21) and writes Magic `.mag`.

pub mod edit;
pub mod gds;
pub mod layer;
pub mod mag;
pub mod shape;

pub use layer::{Layer, Purpose};
pub use shape::{Orient, Point, Polygon, Rect};

use serde::{Deserialize, Serialize};

/// The manufacturing grid of sky130, in nm.
pub const GRID: i64 = 5;

#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum Geom {
    Rect(Rect),
    Poly(Polygon),
}

impl Geom {
    pub fn bbox(&self) -> Rect {
        match self {
            Geom::Rect(r) => *r,
            Geom::Poly(p) => p.bbox(),
        }
    }
    pub fn points(&self) -> Vec<Point> {
        match self {
            Geom::Rect(r) => r.corners().to_vec(),
            Geom::Poly(p) => p.0.clone(),
        }
    }
    pub fn transformed(&self, o: Orient, at: Point) -> Geom {
        match self {
            Geom::Rect(r) => Geom::Rect(r.transformed(o, at)),
            Geom::Poly(p) => Geom::Poly(p.transformed(o, at)),
        }
    }
}

#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Shape {
    pub layer: Layer,
    pub purpose: Purpose,
    pub geom: Geom,
}

/// A text label. Pin labels are written on the layer's pin purpose so that Magic makes
/// them ports; `pin` false writes it as plain text on the label purpose.
#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub at: Point,
    pub pin: bool,
}

#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub at: Point,
    pub orient: Orient,
}

#[derive(Clone, Debug, Default, PartialEq, Eq, Serialize, Deserialize)]
pub struct Cell {
    pub name: String,
    /// The placement boundary (LEF SIZE), origin at (0, 0) for library cells.
    pub boundary: Option<Rect>,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Self {
        Cell { name: name.into(), ..Default::default() }
    }
    pub fn rect(&mut self, layer: Layer, r: Rect) {
        self.shapes.push(Shape { layer, purpose: Purpose::Drawing, geom: Geom::Rect(r) });
    }
    /// A pin: the drawing shape, the pin-purpose shape over it and a port label at its centre.
    pub fn pin(&mut self, layer: Layer, r: Rect, name: &str) {
        self.rect(layer, r);
        self.shapes.push(Shape { layer, purpose: Purpose::Pin, geom: Geom::Rect(r) });
        let c = r.center();
        let at = Point::new(c.x / GRID * GRID, c.y / GRID * GRID);
        self.labels.push(Label { layer, text: name.into(), at, pin: true });
    }
    /// A pin shape and its port label without a drawn shape (a body pin on a well or the
    /// substrate, which the cell's own well or substrate already is).
    pub fn pin_mark(&mut self, layer: Layer, r: Rect, name: &str) {
        self.shapes.push(Shape { layer, purpose: Purpose::Pin, geom: Geom::Rect(r) });
        let c = r.center();
        self.labels.push(Label { layer, text: name.into(), at: Point::new(c.x / GRID * GRID, c.y / GRID * GRID), pin: true });
    }
    pub fn place(&mut self, name: impl Into<String>, cell: &str, at: Point, orient: Orient) {
        self.instances.push(Instance { name: name.into(), cell: cell.into(), at, orient });
    }
    pub fn drawn(&self, layer: Layer) -> impl Iterator<Item = Rect> + '_ {
        self.shapes
            .iter()
            .filter(move |s| s.layer == layer && s.purpose == Purpose::Drawing)
            .map(|s| s.geom.bbox())
    }
    /// Every vertex not on the 5 nm grid, with its layer.
    pub fn offgrid(&self) -> Vec<(Layer, Point)> {
        let mut out = vec![];
        for s in &self.shapes {
            for p in s.geom.points() {
                if p.x % GRID != 0 || p.y % GRID != 0 {
                    out.push((s.layer, p));
                }
            }
        }
        for l in &self.labels {
            if l.at.x % GRID != 0 || l.at.y % GRID != 0 {
                out.push((l.layer, l.at));
            }
        }
        out
    }
}

/// A set of cells written together (a GDS library or a folder of .mag files).
#[derive(Clone, Debug, Default, PartialEq, Eq, Serialize, Deserialize)]
pub struct Library {
    pub name: String,
    pub cells: Vec<Cell>,
}

impl Library {
    pub fn new(name: impl Into<String>) -> Self {
        Library { name: name.into(), cells: vec![] }
    }
    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|c| c.name == name)
    }
    /// Adds a cell, replacing one of the same name.
    pub fn add(&mut self, cell: Cell) {
        self.cells.retain(|c| c.name != cell.name);
        self.cells.push(cell);
    }
    /// The cells of `top` and everything it instantiates, children first.
    pub fn closure(&self, top: &str) -> anyhow::Result<Vec<&Cell>> {
        let mut out: Vec<&Cell> = vec![];
        self.visit(top, &mut out)?;
        Ok(out)
    }
    fn visit<'a>(&'a self, name: &str, out: &mut Vec<&'a Cell>) -> anyhow::Result<()> {
        if out.iter().any(|c| c.name == name) {
            return Ok(());
        }
        let cell = self
            .cell(name)
            .ok_or_else(|| anyhow::anyhow!("library {}: no cell named {name}", self.name))?;
        for i in &cell.instances {
            self.visit(&i.cell, out)?;
        }
        out.push(cell);
        Ok(())
    }
    /// All shapes of `top`, flattened to its coordinates (labels included).
    pub fn flatten(&self, top: &str) -> anyhow::Result<Cell> {
        let cell = self
            .cell(top)
            .ok_or_else(|| anyhow::anyhow!("library {}: no cell named {top}", self.name))?;
        let mut flat = Cell { name: cell.name.clone(), boundary: cell.boundary, ..Default::default() };
        flat.shapes.extend(cell.shapes.iter().cloned());
        flat.labels.extend(cell.labels.iter().cloned());
        for i in &cell.instances {
            let sub = self.flatten(&i.cell)?;
            for s in sub.shapes {
                flat.shapes.push(Shape { geom: s.geom.transformed(i.orient, i.at), ..s });
            }
            for l in sub.labels {
                flat.labels.push(Label { at: l.at.transformed(i.orient, i.at), ..l });
            }
        }
        Ok(flat)
    }
}
