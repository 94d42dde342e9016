//! Edits that damage a cell on purpose: each test case in tests/cases/ names a cell, the
//! check that must catch the damage, and the edits that make it.

use crate::{Cell, Geom, Layer, Point, Purpose};
use anyhow::{anyhow, bail, Result};
use serde::Deserialize;

#[derive(Clone, Debug, Deserialize)]
#[serde(tag = "op", rename_all = "snake_case")]
pub enum Edit {
    /// Moves every shape (drawing and pin) of `layer` containing point `at` (nm) by (dx, dy).
    Move { layer: String, at: [i64; 2], dx: i64, dy: i64 },
    /// Deletes every shape of `layer` containing point `at`.
    Delete { layer: String, at: [i64; 2] },
    /// Exchanges the positions of two labels (swaps two pins' nets).
    SwapLabels { a: String, b: String },
    /// Moves the label `text` and its pin shapes by (dx, dy).
    MovePin { text: String, dx: i64, dy: i64 },
    /// Moves the label `text` alone (its pin shapes stay) by (dx, dy).
    MoveLabel { text: String, dx: i64, dy: i64 },
    /// Adds a drawing rectangle [x0, y0, x1, y1] on `layer`.
    Add { layer: String, rect: [i64; 4] },
}

fn layer(name: &str) -> Result<Layer> {
    Layer::by_name(name).ok_or_else(|| anyhow!("unknown layer `{name}`"))
}

fn hits(g: &Geom, p: Point) -> bool {
    g.bbox().contains_point(p)
}

impl Edit {
    /// Applies the edit; an edit that touches nothing is an error (a stale test case).
    pub fn apply(&self, cell: &mut Cell) -> Result<()> {
        let touched = match self {
            Edit::Move { layer: l, at, dx, dy } => {
                let (l, p) = (layer(l)?, Point::new(at[0], at[1]));
                let mut n = 0;
                for s in cell.shapes.iter_mut().filter(|s| s.layer == l && hits(&s.geom, p)) {
                    s.geom = s.geom.transformed(crate::Orient::N, Point::new(*dx, *dy));
                    n += 1;
                }
                n
            }
            Edit::Delete { layer: l, at } => {
                let (l, p) = (layer(l)?, Point::new(at[0], at[1]));
                let before = cell.shapes.len();
                cell.shapes.retain(|s| !(s.layer == l && hits(&s.geom, p)));
                before - cell.shapes.len()
            }
            Edit::SwapLabels { a, b } => {
                let ia = cell.labels.iter().position(|l| &l.text == a);
                let ib = cell.labels.iter().position(|l| &l.text == b);
                let (Some(ia), Some(ib)) = (ia, ib) else { bail!("cell {}: labels {a} and {b} not both found", cell.name) };
                let (pa, pb) = (cell.labels[ia].at, cell.labels[ib].at);
                cell.labels[ia].at = pb;
                cell.labels[ib].at = pa;
                // Pin shapes follow their labels.
                let (la, lb) = (cell.labels[ia].layer, cell.labels[ib].layer);
                for s in cell.shapes.iter_mut().filter(|s| s.purpose == Purpose::Pin) {
                    if s.layer == la && hits(&s.geom, pa) {
                        s.geom = s.geom.transformed(crate::Orient::N, Point::new(pb.x - pa.x, pb.y - pa.y));
                    } else if s.layer == lb && hits(&s.geom, pb) {
                        s.geom = s.geom.transformed(crate::Orient::N, Point::new(pa.x - pb.x, pa.y - pb.y));
                    }
                }
                2
            }
            Edit::MovePin { text, dx, dy } => {
                let i = cell.labels.iter().position(|l| &l.text == text).ok_or_else(|| anyhow!("cell {}: no label {text}", cell.name))?;
                let (at, l) = (cell.labels[i].at, cell.labels[i].layer);
                let d = Point::new(*dx, *dy);
                for s in cell.shapes.iter_mut().filter(|s| s.layer == l && hits(&s.geom, at)) {
                    s.geom = s.geom.transformed(crate::Orient::N, d);
                }
                cell.labels[i].at = Point::new(at.x + dx, at.y + dy);
                1
            }
            Edit::MoveLabel { text, dx, dy } => {
                let l = cell.labels.iter_mut().find(|l| &l.text == text).ok_or_else(|| anyhow!("cell {}: no label {text}", cell.name))?;
                l.at = Point::new(l.at.x + dx, l.at.y + dy);
                1
            }
            Edit::Add { layer: l, rect } => {
                cell.rect(layer(l)?, crate::Rect::new(rect[0], rect[1], rect[2], rect[3]));
                1
            }
        };
        if touched == 0 {
            bail!("cell {}: edit {self:?} touched no shape", cell.name)
        }
        Ok(())
    }
}

/// A damaged copy: the cell, what must catch it, and the edits.
#[derive(Clone, Debug, Deserialize)]
pub struct Case {
    pub cell: String,
    pub caught_by: String,
    #[serde(default)]
    pub note: String,
    /// The LEF view follows the GDS edits (`move_pin` moves the LEF pin too); applied by
    /// the QA tests, which hold the LEF.
    #[serde(default)]
    pub lef_too: bool,
    /// The finding rule the check must report (when stated), e.g. `yield.single_mcon`.
    #[serde(default)]
    pub rule: Option<String>,
    pub edits: Vec<Edit>,
}

impl Case {
    pub fn load(path: &std::path::Path) -> Result<Case> {
        let text = std::fs::read_to_string(path).map_err(|e| anyhow!("{}: {e}", path.display()))?;
        toml::from_str(&text).map_err(|e| anyhow!("{}: {e}", path.display()))
    }
    pub fn apply(&self, cell: &mut Cell) -> Result<()> {
        self.edits.iter().try_for_each(|e| e.apply(cell))
    }
}
