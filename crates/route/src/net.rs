//! The routing problem's terms and the router's answers: terminals, obstacles, options,
//! routed nets and errors.

use olrow_geom::{Cell, Layer, Rect};
use serde::Serialize;

/// One terminal of a net: a set of shapes already drawn (e.g. li1 pads over licons).
#[derive(Clone, Debug, PartialEq, Eq, Serialize)]
pub struct Terminal {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
}

impl Terminal {
    pub fn new(name: impl Into<String>, shapes: Vec<(Layer, Rect)>) -> Terminal {
        Terminal { name: name.into(), shapes }
    }
}

/// A shape that blocks routing: its layer, rectangle and owning net (None blocks all).
#[derive(Clone, Debug, PartialEq, Eq, Serialize)]
pub struct Obstacle {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

impl std::fmt::Display for Obstacle {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match &self.net {
            Some(n) => write!(f, "{} {} of net {n}", self.layer, self.rect),
            None => write!(f, "{} {} (no net)", self.layer, self.rect),
        }
    }
}

/// Why a problem could not be routed.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub enum RouteError {
    /// The grid is malformed (off the 5 nm grid, missing layers, ...).
    Grid(String),
    UnknownNet(String),
    /// No grid node of the terminal's layers lies inside any of its shapes.
    OffGrid { net: String, terminal: String },
    /// The terminal is reachable on the grid only through other nets' shapes: `blocker`
    /// is the first one met on the least-conflicting path (from the net's tree towards
    /// the terminal), `blockers` all of them on that path, in order.
    Blocked { net: String, terminal: String, blocker: Obstacle, blockers: Vec<Obstacle> },
    /// No path on the grid at all, even through other nets' shapes.
    Unreachable { net: String, terminal: String },
    /// Two pieces of the net's own metal (routed or its own shapes) end up closer than the
    /// spacing without touching (a same-net notch the search rules did not prevent).
    SameNetGap { net: String, layer: Layer, a: Rect, b: Rect },
    /// A routed piece is under the layer's minimum area and no legal extension exists.
    MinArea { net: String, layer: Layer, rect: Rect, area: i64, need: i64 },
}

impl std::fmt::Display for RouteError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match self {
            RouteError::Grid(s) => write!(f, "bad routing grid: {s}"),
            RouteError::UnknownNet(n) => write!(f, "unknown net {n}"),
            RouteError::OffGrid { net, terminal } => {
                write!(f, "net {net}: terminal {terminal} has no routing-grid node inside its shapes")
            }
            RouteError::Blocked { net, terminal, blocker, blockers } => write!(
                f,
                "net {net}: terminal {terminal} cannot be reached; blocked by {blocker} ({} blocking shape(s) on the best path)",
                blockers.len()
            ),
            RouteError::Unreachable { net, terminal } => {
                write!(f, "net {net}: terminal {terminal} is unreachable on the grid (even ignoring other nets)")
            }
            RouteError::SameNetGap { net, layer, a, b } => {
                write!(f, "net {net}: {layer} pieces {a} and {b} are closer than the spacing without touching")
            }
            RouteError::MinArea { net, layer, rect, area, need } => write!(
                f,
                "net {net}: {layer} piece around {rect} has area {area} nm^2 < {need} nm^2 and cannot be extended legally"
            ),
        }
    }
}

impl std::error::Error for RouteError {}

/// Options of `Router::route_all`.
#[derive(Clone, Debug)]
pub struct RouteOptions {
    /// When a net fails, move it to the front of the order and start again, at most this
    /// many times (0 = route once in the given order).
    pub max_reorders: usize,
}

impl Default for RouteOptions {
    fn default() -> Self {
        RouteOptions { max_reorders: 8 }
    }
}

/// The routed shapes of one net (new shapes only: terminals are not repeated).
#[derive(Clone, Debug, PartialEq, Eq, Serialize)]
pub struct RoutedNet {
    pub name: String,
    /// Wires, via cuts and via pads, merged where collinear, at the layer widths, with
    /// min-area extensions applied.
    pub shapes: Vec<(Layer, Rect)>,
    /// Centre-line wire length in nm (sum of the grid steps taken).
    pub wirelength: i64,
    pub vias: usize,
}

#[derive(Clone, Debug, PartialEq, Eq, Serialize)]
pub struct Routing {
    pub nets: Vec<RoutedNet>,
    /// The net order that succeeded.
    pub order: Vec<String>,
    pub reorders: usize,
}

impl Routing {
    pub fn net(&self, name: &str) -> Option<&RoutedNet> {
        self.nets.iter().find(|n| n.name == name)
    }
    /// Draws every routed shape into `cell` (drawing purpose).
    pub fn add_to(&self, cell: &mut Cell) {
        for n in &self.nets {
            for (l, r) in &n.shapes {
                cell.rect(*l, *r);
            }
        }
    }
}

#[derive(Clone, Debug)]
pub(crate) struct NetSpec {
    pub name: String,
    pub id: u32,
    pub terminals: Vec<Terminal>,
}
