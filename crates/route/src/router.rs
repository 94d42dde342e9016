//! The router: problem building, A* search, net-by-net routing with reordering,
//! failure diagnosis, min-area repair.

use crate::db::{ShapeDb, NO_NET};
use crate::geo::{components, joined, merge_rects, union_area};
use crate::grid::{pad, Compiled, Dir, Grid, NONE};
use crate::own::{Own, COVERED};
use olrow_geom::{Cell, Layer, Rect, GRID};
use serde::Serialize;
use std::cmp::Reverse;
use std::collections::{BinaryHeap, HashSet};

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

/// Result of checking one grid step for a net.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub(crate) enum Eval {
    /// Usable; for vias the variant index.
    Ok(u8),
    /// Too close to this shape (index in the shape store).
    Conflict(u32),
    /// Leaves the keep-in bounds: never usable.
    Hard,
}

/// Per-net cache of step legality: 3 slots per node (+x, +y, via up).
pub(crate) struct Cache {
    v: Vec<u8>,
}

impl Cache {
    pub fn new(n: usize) -> Cache {
        Cache { v: vec![0; 3 * n] }
    }
    fn clear_vias(&mut self) {
        for i in (2..self.v.len()).step_by(3) {
            self.v[i] = 0;
        }
    }
}

const PENALTY: u64 = 1 << 32;

/// The maze router. Build it from a `Grid`, add obstacles and nets, then route or query.
#[derive(Clone, Debug)]
pub struct Router {
    pub(crate) grid: Grid,
    pub(crate) c: Compiled,
    pub(crate) db: ShapeDb,
    pub(crate) names: Vec<String>,
    pub(crate) nets: Vec<NetSpec>,
    pub(crate) bounds: Option<Rect>,
    /// Per via: the (below, above) pad orientations to try, preferred first.
    pub(crate) variants: Vec<Vec<(u8, u8)>>,
}

impl Router {
    pub fn new(mut grid: Grid) -> Result<Router, RouteError> {
        grid.normalise().map_err(RouteError::Grid)?;
        let c = Compiled::new(&grid);
        let variants = grid
            .vias
            .iter()
            .enumerate()
            .map(|(i, v)| {
                let lo: Vec<u8> = if v.below.side == v.below.end { vec![0] } else { vec![0, 1] };
                let mut hi: Vec<u8> = if v.above.side == v.above.end { vec![0] } else { vec![0, 1] };
                // Prefer the upper pad long along the upper layer's preferred direction.
                if grid.layers[i + 1].pref == Some(Dir::Vertical) {
                    hi.reverse();
                }
                hi.iter().flat_map(|h| lo.iter().map(move |l| (*l, *h))).collect()
            })
            .collect();
        Ok(Router { grid, c, db: ShapeDb::default(), names: vec![], nets: vec![], bounds: None, variants })
    }

    pub fn grid(&self) -> &Grid {
        &self.grid
    }

    /// Every routed shape must stay inside `r` (e.g. the cell boundary less half a spacing).
    pub fn set_bounds(&mut self, r: Rect) {
        self.bounds = Some(r);
    }

    pub(crate) fn intern(&mut self, name: &str) -> u32 {
        match self.names.iter().position(|n| n == name) {
            Some(i) => i as u32,
            None => {
                self.names.push(name.to_string());
                (self.names.len() - 1) as u32
            }
        }
    }

    pub(crate) fn net_id(&self, name: &str) -> Option<u32> {
        self.names.iter().position(|n| n == name).map(|i| i as u32)
    }

    /// An obstacle on any layer (routing or cut). `net` None blocks every net; a named
    /// net's own shapes never block it.
    pub fn add_obstacle(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        let id = net.map(|n| self.intern(n)).unwrap_or(NO_NET);
        self.db.add(layer, rect, id);
    }

    /// A net to route. Its terminal shapes become obstacles owned by the net.
    pub fn add_net(&mut self, name: &str, terminals: Vec<Terminal>) {
        let id = self.intern(name);
        for t in &terminals {
            for (l, r) in &t.shapes {
                self.db.add(*l, *r, id);
            }
        }
        self.nets.push(NetSpec { name: name.to_string(), id, terminals });
    }

    pub(crate) fn obstacle(&self, db: &ShapeDb, i: u32) -> Obstacle {
        let s = &db.shapes[i as usize];
        Obstacle { layer: s.layer, rect: s.rect, net: self.names.get(s.net as usize).cloned() }
    }

    fn in_bounds(&self, r: &Rect) -> bool {
        self.bounds.is_none_or(|b| b.contains(r))
    }

    /// Wire rectangle of the step from node `a` to node `b` (same layer).
    pub(crate) fn wire(&self, a: usize, b: usize) -> Rect {
        let l = &self.grid.layers[self.c.info[a].0 as usize];
        let (xa, ya) = self.c.xy(a);
        let (xb, yb) = self.c.xy(b);
        let h = l.width / 2;
        Rect::new(xa.min(xb) - h, ya.min(yb) - h, xa.max(xb) + h, ya.max(yb) + h)
    }

    /// The three shapes of via `vi` at (x, y) in variant `var`: (cut, below pad, above pad).
    pub(crate) fn via_shapes(&self, vi: usize, x: i64, y: i64, var: u8) -> [(Layer, Rect); 3] {
        let v = &self.grid.vias[vi];
        let (lo, hi) = self.variants[vi][var as usize];
        let cut = Rect::centered(x, y, v.size, v.size);
        [
            (v.cut, cut),
            (self.grid.layers[vi].layer, pad(&cut, v.below, lo)),
            (self.grid.layers[vi + 1].layer, pad(&cut, v.above, hi)),
        ]
    }

    /// Legality of step `slot` owned by node `n` for net `net` against `db`.
    pub(crate) fn eval(&self, db: &ShapeDb, net: u32, n: usize, slot: u8) -> Eval {
        let li = self.c.info[n].0 as usize;
        if slot < 2 {
            let l = &self.grid.layers[li];
            let m = if slot == 0 { n + 1 } else { n + l.xs.len() };
            let r = self.wire(n, m);
            if !self.in_bounds(&r) {
                return Eval::Hard;
            }
            return match db.conflict(l.layer, &r, net, l.space) {
                None => Eval::Ok(0),
                Some(s) => Eval::Conflict(s),
            };
        }
        let (x, y) = self.c.xy(n);
        let v = &self.grid.vias[li];
        let mut first: Option<Eval> = None;
        for var in 0..self.variants[li].len() {
            let sh = self.via_shapes(li, x, y, var as u8);
            if !sh.iter().all(|(_, r)| self.in_bounds(r)) {
                continue;
            }
            let c = db
                .cut_conflict(sh[0].0, &sh[0].1, net, v.space)
                .or_else(|| db.conflict(sh[1].0, &sh[1].1, net, self.grid.layers[li].space))
                .or_else(|| db.conflict(sh[2].0, &sh[2].1, net, self.grid.layers[li + 1].space));
            match c {
                None => return Eval::Ok(var as u8),
                Some(s) => {
                    first.get_or_insert(Eval::Conflict(s));
                }
            }
        }
        first.unwrap_or(Eval::Hard)
    }

    pub(crate) fn eval_cached(&self, db: &ShapeDb, cache: &mut Cache, net: u32, n: usize, slot: u8) -> Option<u8> {
        let k = 3 * n + slot as usize;
        if cache.v[k] == 0 {
            cache.v[k] = match self.eval(db, net, n, slot) {
                Eval::Ok(v) => 2 + v,
                _ => 1,
            };
        }
        (cache.v[k] >= 2).then(|| cache.v[k] - 2)
    }

    /// The grid steps out of node `u`: (owner node, slot, other node, cost).
    pub(crate) fn steps(&self, u: usize) -> impl Iterator<Item = (usize, u8, usize, u64)> + '_ {
        let (li, ix, iy) = self.c.decode(u);
        let l = &self.grid.layers[li];
        let nx = l.xs.len();
        let cx = if l.pref == Some(Dir::Vertical) { l.wrong_way } else { 1 };
        let cy = if l.pref == Some(Dir::Horizontal) { l.wrong_way } else { 1 };
        let mut out: [Option<(usize, u8, usize, u64)>; 6] = [None; 6];
        if ix + 1 < nx {
            out[0] = Some((u, 0, u + 1, (l.xs[ix + 1] - l.xs[ix]) as u64 * cx));
        }
        if ix > 0 {
            out[1] = Some((u - 1, 0, u - 1, (l.xs[ix] - l.xs[ix - 1]) as u64 * cx));
        }
        if iy + 1 < l.ys.len() {
            out[2] = Some((u, 1, u + nx, (l.ys[iy + 1] - l.ys[iy]) as u64 * cy));
        }
        if iy > 0 {
            out[3] = Some((u - nx, 1, u - nx, (l.ys[iy] - l.ys[iy - 1]) as u64 * cy));
        }
        if self.c.up[u] != NONE {
            out[4] = Some((u, 2, self.c.up[u] as usize, self.grid.vias[li].cost));
        }
        if self.c.down[u] != NONE {
            let d = self.c.down[u] as usize;
            out[5] = Some((d, 2, d, self.grid.vias[li - 1].cost));
        }
        out.into_iter().flatten()
    }

    /// Grid nodes on `layer` inside `r` (inclusive).
    pub(crate) fn nodes_in(&self, layer: Layer, r: &Rect) -> Vec<usize> {
        let mut out = vec![];
        for (li, l) in self.grid.layers.iter().enumerate() {
            if l.layer != layer {
                continue;
            }
            let x0 = l.xs.partition_point(|x| *x < r.x0);
            let x1 = l.xs.partition_point(|x| *x <= r.x1);
            let y0 = l.ys.partition_point(|y| *y < r.y0);
            let y1 = l.ys.partition_point(|y| *y <= r.y1);
            for iy in y0..y1 {
                for ix in x0..x1 {
                    out.push(self.c.id(&self.grid, li, ix, iy));
                }
            }
        }
        out
    }

    /// A* from `sources` to any node with `target[node]`. Strict: only legal steps (via
    /// `cache`), never the banned via owners. Relaxed: other nets' shapes cost PENALTY.
    #[allow(clippy::too_many_arguments)]
    pub(crate) fn search(
        &self,
        db: &ShapeDb,
        cache: &mut Cache,
        net: u32,
        sources: &[usize],
        target: &[bool],
        tbox: Rect,
        relaxed: bool,
        banned: &HashSet<usize>,
        own: &mut Own,
    ) -> Option<Vec<usize>> {
        let n = self.c.n;
        let h = |v: usize| -> u64 {
            let (x, y) = self.c.xy(v);
            let dx = (tbox.x0 - x).max(x - tbox.x1).max(0);
            let dy = (tbox.y0 - y).max(y - tbox.y1).max(0);
            (dx + dy) as u64
        };
        // States: node * 3 + how it was entered (0 start/via, 1 along x, 2 along y), so
        // that bends can be charged.
        let mut dist = vec![u64::MAX; 3 * n];
        let mut prev = vec![NONE; 3 * n];
        let mut heap = BinaryHeap::new();
        for &s in sources {
            if dist[3 * s] != 0 {
                dist[3 * s] = 0;
                heap.push(Reverse((h(s), 0u64, 3 * s)));
            }
        }
        while let Some(Reverse((_, g, su))) = heap.pop() {
            if g > dist[su] {
                continue;
            }
            let (u, cu) = (su / 3, su % 3);
            if target[u] {
                let mut path = vec![u];
                let mut k = su;
                while prev[k] != NONE {
                    k = prev[k] as usize;
                    path.push(k / 3);
                }
                path.reverse();
                return Some(path);
            }
            let bend = self.grid.layers[self.c.info[u].0 as usize].bend;
            for (owner, slot, v, cost) in self.steps(u) {
                if slot == 2 && banned.contains(&owner) {
                    continue;
                }
                let (extra, var) = if relaxed {
                    match self.eval(db, net, owner, slot) {
                        Eval::Ok(var) => (0, var),
                        Eval::Conflict(_) => (PENALTY, 0),
                        Eval::Hard => continue,
                    }
                } else {
                    match self.eval_cached(db, cache, net, owner, slot) {
                        Some(var) => (0, var),
                        None => continue,
                    }
                };
                if !self.own_ok(own, u, v, var) {
                    continue;
                }
                let cv = if slot == 2 { 0 } else { slot as usize + 1 };
                let turn = if cu != 0 && cv != 0 && cu != cv { bend } else { 0 };
                let nd = g + cost + extra + turn;
                let sv = 3 * v + cv;
                if nd < dist[sv] {
                    dist[sv] = nd;
                    prev[sv] = su as u32;
                    heap.push(Reverse((nd + h(v), nd, sv)));
                }
            }
        }
        None
    }

    /// Own-shape sets of `net` for a search towards the terminal `tshapes`.
    pub(crate) fn own_for(&self, db: &ShapeDb, net: u32, tshapes: &[(Layer, Rect)]) -> Own {
        let mut o = vec![];
        let mut t = vec![];
        for l in &self.grid.layers {
            let ts: Vec<Rect> = tshapes.iter().filter(|s| s.0 == l.layer).map(|s| s.1).collect();
            o.push(db.of_net(l.layer, net).filter(|r| !ts.contains(r)).collect());
            t.push(ts);
        }
        Own::new(o, t, self.c.n)
    }

    /// The steps of a path as (owner node, slot).
    fn path_steps(&self, path: &[usize]) -> Vec<(usize, u8)> {
        path.windows(2)
            .map(|w| {
                let (a, b) = (w[0], w[1]);
                let (la, _, _) = self.c.decode(a);
                let (lb, _, _) = self.c.decode(b);
                if la != lb {
                    (a.min(b), 2)
                } else {
                    let nx = self.grid.layers[la].xs.len();
                    let (lo, hi) = (a.min(b), a.max(b));
                    (lo, if hi - lo == 1 && self.c.info[lo].2 == self.c.info[hi].2 && nx > 1 { 0 } else { 1 })
                }
            })
            .collect()
    }

    /// Routes every net in the order added, reordering on failure per `opts`.
    pub fn route_all(&self, opts: &RouteOptions) -> Result<Routing, RouteError> {
        let mut order: Vec<usize> = (0..self.nets.len()).collect();
        let mut tried: HashSet<Vec<usize>> = HashSet::new();
        let mut reorders = 0;
        loop {
            tried.insert(order.clone());
            match self.route_order(&order) {
                Ok(mut r) => {
                    r.reorders = reorders;
                    return Ok(r);
                }
                Err((pos, e)) => {
                    let mut next = order.clone();
                    let failed = next.remove(pos);
                    next.insert(0, failed);
                    if pos == 0 || reorders >= opts.max_reorders || tried.contains(&next) || !is_congestion(&e) {
                        return Err(e);
                    }
                    order = next;
                    reorders += 1;
                }
            }
        }
    }

    /// Routes the named nets in exactly this order (no reordering).
    pub fn route_in_order(&self, order: &[&str]) -> Result<Routing, RouteError> {
        let idx: Result<Vec<usize>, RouteError> = order
            .iter()
            .map(|n| self.nets.iter().position(|s| s.name == *n).ok_or_else(|| RouteError::UnknownNet(n.to_string())))
            .collect();
        self.route_order(&idx?).map_err(|(_, e)| e)
    }

    fn route_order(&self, order: &[usize]) -> Result<Routing, (usize, RouteError)> {
        let mut db = self.db.clone();
        let mut nets = vec![];
        for (pos, &ni) in order.iter().enumerate() {
            nets.push(self.route_net(&mut db, ni).map_err(|e| (pos, e))?);
        }
        Ok(Routing { nets, order: order.iter().map(|i| self.nets[*i].name.clone()).collect(), reorders: 0 })
    }

    /// Routes net `ni` into `db` (its shapes are added there), terminal by terminal.
    fn route_net(&self, db: &mut ShapeDb, ni: usize) -> Result<RoutedNet, RouteError> {
        let spec = &self.nets[ni];
        let net = spec.id;
        let mut out = RoutedNet { name: spec.name.clone(), shapes: vec![], wirelength: 0, vias: 0 };
        if spec.terminals.is_empty() {
            return Ok(out);
        }
        let tnodes: Vec<Vec<usize>> = spec
            .terminals
            .iter()
            .map(|t| t.shapes.iter().flat_map(|(l, r)| self.nodes_in(*l, r)).collect())
            .collect();
        if spec.terminals.len() > 1 {
            if let Some(k) = tnodes.iter().position(|v| v.is_empty()) {
                return Err(RouteError::OffGrid { net: spec.name.clone(), terminal: spec.terminals[k].name.clone() });
            }
        }
        let mut tree = vec![false; self.c.n];
        let mut tree_shapes: Vec<(Layer, Rect)> = spec.terminals[0].shapes.clone();
        for &v in &tnodes[0] {
            tree[v] = true;
        }
        let mut cache = Cache::new(self.c.n);
        let mut left: Vec<usize> = (1..spec.terminals.len()).collect();
        while !left.is_empty() {
            // Nearest remaining terminal to the tree first.
            let dist = |k: usize| {
                spec.terminals[k]
                    .shapes
                    .iter()
                    .flat_map(|(_, a)| tree_shapes.iter().map(move |(_, b)| a.distance(b)))
                    .fold(f64::INFINITY, f64::min)
            };
            let (pi, k) = left
                .iter()
                .enumerate()
                .min_by(|a, b| dist(*a.1).total_cmp(&dist(*b.1)))
                .map(|(i, k)| (i, *k))
                .expect("nonempty");
            left.remove(pi);
            let term = &spec.terminals[k];
            let touching = tnodes[k].iter().any(|v| tree[*v])
                || term.shapes.iter().any(|(l, a)| tree_shapes.iter().any(|(m, b)| l == m && joined(a, b)));
            if !touching {
                let mut target = vec![false; self.c.n];
                let mut tbox: Option<Rect> = None;
                for &v in &tnodes[k] {
                    target[v] = true;
                    let (x, y) = self.c.xy(v);
                    let p = Rect::new(x, y, x, y);
                    tbox = Some(tbox.map_or(p, |b| b.union(&p)));
                }
                let tbox = tbox.expect("terminal has nodes");
                let mut own = self.own_for(db, net, &term.shapes);
                // Start and end only where a wire square lies wholly inside the tree or the
                // terminal (clean junctions), unless there is no such node.
                let mut sources: Vec<usize> = (0..self.c.n).filter(|v| tree[*v] && self.node_level(&mut own, *v, false) == COVERED).collect();
                if sources.is_empty() {
                    sources = (0..self.c.n).filter(|v| tree[*v]).collect();
                }
                if tnodes[k].iter().any(|v| self.node_level(&mut own, *v, true) == COVERED) {
                    for &v in &tnodes[k] {
                        target[v] = self.node_level(&mut own, v, true) == COVERED;
                    }
                }
                let mut banned = HashSet::new();
                let path = loop {
                    let Some(path) = self.search(db, &mut cache, net, &sources, &target, tbox, false, &banned, &mut own) else {
                        return Err(self.diagnose(db, net, &spec.name, &term.name, &sources, &target, tbox, &mut own));
                    };
                    // Cuts on one path must keep the cut spacing from each other.
                    match self.cut_clash(&path, &mut cache, db, net) {
                        Some(owner) => {
                            banned.insert(owner);
                        }
                        None => break path,
                    }
                };
                let new = self.commit(db, &mut cache, net, &path, &mut out);
                for (l, r) in &new {
                    for v in self.nodes_in(*l, r) {
                        tree[v] = true;
                    }
                }
                tree_shapes.extend(new);
            }
            for &v in &tnodes[k] {
                tree[v] = true;
            }
            tree_shapes.extend(term.shapes.iter().copied());
        }
        // Merge collinear pieces per layer.
        let mut merged = vec![];
        let mut layers: Vec<Layer> = out.shapes.iter().map(|s| s.0).collect();
        layers.sort();
        layers.dedup();
        for l in layers {
            let rs: Vec<Rect> = out.shapes.iter().filter(|s| s.0 == l).map(|s| s.1).collect();
            merged.extend(merge_rects(&rs).into_iter().map(|r| (l, r)));
        }
        out.shapes = merged;
        self.fix_area(db, net, &spec.name, &mut out.shapes)?;
        self.close_gaps(db, net, &spec.name, &mut out.shapes)?;
        Ok(out)
    }

    /// Closes every gap narrower than the spacing between a new shape of the net and any
    /// shape of the same net (a notch DRC would flag) with the rectangle spanning it, when
    /// that bridge keeps the spacing from every other net; otherwise fails.
    fn close_gaps(&self, db: &mut ShapeDb, net: u32, name: &str, shapes: &mut Vec<(Layer, Rect)>) -> Result<(), RouteError> {
        for l in &self.grid.layers {
            let near = |a: &Rect, b: &Rect| {
                let d = a.distance(b);
                d > 0.0 && d < l.space as f64
            };
            let mine: Vec<Rect> = shapes.iter().filter(|s| s.0 == l.layer).map(|s| s.1).collect();
            let all: Vec<Rect> = db.of_net(l.layer, net).collect();
            let mut bridged: Vec<(Rect, Rect, Rect)> = vec![];
            for a in &mine {
                for b in all.iter().filter(|b| near(a, b)) {
                    if bridged.iter().any(|(x, y, _)| (x == b && y == a) || (x == a && y == b)) {
                        continue;
                    }
                    let br = bridge(a, b, l.width);
                    if db.conflict(l.layer, &br, net, l.space).is_some() {
                        return Err(RouteError::SameNetGap { net: name.to_string(), layer: l.layer, a: *a, b: *b });
                    }
                    bridged.push((*a, *b, br));
                }
            }
            for (_, _, br) in &bridged {
                db.add(l.layer, *br, net);
                shapes.push((l.layer, *br));
            }
            // A bridge must not open a gap of its own.
            let all: Vec<Rect> = db.of_net(l.layer, net).collect();
            for (a, b, br) in &bridged {
                if let Some(c) = all.iter().find(|c| *c != a && *c != b && near(br, c) && !bridged.iter().any(|(_, _, o)| o == *c)) {
                    return Err(RouteError::SameNetGap { net: name.to_string(), layer: l.layer, a: *br, b: *c });
                }
            }
        }
        Ok(())
    }

    /// The owner of the first via on `path` whose cut comes too close to an earlier cut
    /// of the same path.
    fn cut_clash(&self, path: &[usize], cache: &mut Cache, db: &ShapeDb, net: u32) -> Option<usize> {
        let mut cuts: Vec<(Layer, Rect, i64)> = vec![];
        for (owner, slot) in self.path_steps(path) {
            if slot != 2 {
                continue;
            }
            let li = self.c.info[owner].0 as usize;
            let var = self.eval_cached(db, cache, net, owner, 2).expect("path step is legal");
            let (x, y) = self.c.xy(owner);
            let (cl, cr) = self.via_shapes(li, x, y, var)[0];
            let sp = self.grid.vias[li].space;
            if cuts.iter().any(|(l, r, _)| *l == cl && *r != cr && r.distance(&cr) < sp as f64) {
                return Some(owner);
            }
            cuts.push((cl, cr, sp));
        }
        None
    }

    /// Draws `path` for `net` into `db` and `out`; returns the new shapes.
    fn commit(&self, db: &mut ShapeDb, cache: &mut Cache, net: u32, path: &[usize], out: &mut RoutedNet) -> Vec<(Layer, Rect)> {
        let steps = self.path_steps(path);
        let mut new = vec![];
        let mut i = 0;
        while i < steps.len() {
            let (owner, slot) = steps[i];
            if slot == 2 {
                let li = self.c.info[owner].0 as usize;
                let var = self.eval_cached(db, cache, net, owner, 2).expect("path step is legal");
                let (x, y) = self.c.xy(owner);
                new.extend(self.via_shapes(li, x, y, var));
                out.vias += 1;
                i += 1;
                continue;
            }
            // A straight run on one layer.
            let start = path[i];
            let mut j = i;
            while j + 1 < steps.len() && steps[j + 1].1 == slot {
                j += 1;
            }
            let end = path[j + 1];
            let r = self.wire(start, end);
            let (xa, ya) = self.c.xy(start);
            let (xb, yb) = self.c.xy(end);
            out.wirelength += (xa - xb).abs() + (ya - yb).abs();
            let li = self.c.info[start].0 as usize;
            new.push((self.grid.layers[li].layer, r));
            i = j + 1;
        }
        for (l, r) in &new {
            db.add(*l, *r, net);
        }
        cache.clear_vias();
        out.shapes.extend(new.iter().copied());
        new
    }

    #[allow(clippy::too_many_arguments)]
    fn diagnose(
        &self,
        db: &ShapeDb,
        net: u32,
        name: &str,
        term: &str,
        sources: &[usize],
        target: &[bool],
        tbox: Rect,
        own: &mut Own,
    ) -> RouteError {
        let mut dummy = Cache::new(0);
        let Some(path) = self.search(db, &mut dummy, net, sources, target, tbox, true, &HashSet::new(), own) else {
            return RouteError::Unreachable { net: name.into(), terminal: term.into() };
        };
        let mut seen = HashSet::new();
        let mut blockers = vec![];
        for (owner, slot) in self.path_steps(&path) {
            if let Eval::Conflict(s) = self.eval(db, net, owner, slot) {
                if seen.insert(s) {
                    blockers.push(self.obstacle(db, s));
                }
            }
        }
        match blockers.first() {
            Some(b) => RouteError::Blocked { net: name.into(), terminal: term.into(), blocker: b.clone(), blockers },
            // Strict search failed only through banned vias (cut-spacing repair).
            None => RouteError::Unreachable { net: name.into(), terminal: term.into() },
        }
    }

    /// Extends routed pieces under the minimum area of their layer, or refuses.
    fn fix_area(&self, db: &mut ShapeDb, net: u32, name: &str, shapes: &mut [(Layer, Rect)]) -> Result<(), RouteError> {
        for l in &self.grid.layers {
            if l.min_area <= 0 {
                continue;
            }
            for round in 0.. {
                if round > 4 * shapes.len() + 16 {
                    let bbox = shapes.iter().filter(|s| s.0 == l.layer).map(|s| s.1).reduce(|a, b| a.union(&b)).unwrap_or(Rect::new(0, 0, 0, 0));
                    return Err(RouteError::MinArea { net: name.into(), layer: l.layer, rect: bbox, area: 0, need: l.min_area });
                }
                let routed: Vec<usize> = (0..shapes.len()).filter(|i| shapes[*i].0 == l.layer).collect();
                if routed.is_empty() {
                    break;
                }
                let mut all: Vec<Rect> = routed.iter().map(|i| shapes[*i].1).collect();
                all.extend(db.of_net(l.layer, net));
                let comps = components(&all);
                let short = comps.iter().find_map(|c| {
                    let rs: Vec<Rect> = c.iter().map(|i| all[*i]).collect();
                    let a = union_area(&rs);
                    (a < l.min_area && c.iter().any(|i| *i < routed.len())).then(|| (c.clone(), a))
                });
                let Some((comp, area)) = short else { break };
                let mut done = false;
                'cand: for &ci in comp.iter().filter(|i| **i < routed.len()) {
                    let r = all[ci];
                    let dirs: [u8; 4] = if r.width() >= r.height() { [0, 1, 2, 3] } else { [2, 3, 0, 1] };
                    for dir in dirs {
                        let perp = if dir < 2 { r.height() } else { r.width() };
                        let mut d = 0;
                        let mut a = area;
                        for _ in 0..8 {
                            d += ceil_grid((l.min_area - a + perp - 1) / perp);
                            let cand = match dir {
                                0 => Rect::new(r.x0, r.y0, r.x1 + d, r.y1),
                                1 => Rect::new(r.x0 - d, r.y0, r.x1, r.y1),
                                2 => Rect::new(r.x0, r.y0, r.x1, r.y1 + d),
                                _ => Rect::new(r.x0, r.y0 - d, r.x1, r.y1),
                            };
                            if !self.in_bounds(&cand) || db.conflict(l.layer, &cand, net, l.space).is_some() {
                                break;
                            }
                            // The added strip must not come near an own shape it is not
                            // already merged with (no same-net notch).
                            let strip = match dir {
                                0 => Rect::new(r.x1, r.y0, cand.x1, r.y1),
                                1 => Rect::new(cand.x0, r.y0, r.x0, r.y1),
                                2 => Rect::new(r.x0, r.y1, r.x1, cand.y1),
                                _ => Rect::new(r.x0, cand.y0, r.x1, r.y0),
                            };
                            if db.of_net(l.layer, net).any(|s| s.intersect(&r).is_none() && s.distance(&strip) < l.space as f64) {
                                break;
                            }
                            let mut rs: Vec<Rect> = comp.iter().map(|i| all[*i]).collect();
                            rs.push(cand);
                            a = union_area(&rs);
                            if a >= l.min_area {
                                shapes[routed[ci]].1 = cand;
                                db.add(l.layer, cand, net);
                                done = true;
                                break 'cand;
                            }
                        }
                    }
                }
                if !done {
                    let bbox = comp.iter().map(|i| all[*i]).reduce(|a, b| a.union(&b)).expect("component");
                    return Err(RouteError::MinArea { net: name.into(), layer: l.layer, rect: bbox, area, need: l.min_area });
                }
            }
        }
        Ok(())
    }
}

impl Router {
    /// Independent check of a routing against this problem: every routed shape against
    /// every obstacle and every other net's routed shape (layer spacing on routing layers,
    /// cut spacing between distinct cuts of any net, same-net metal either touching or a
    /// spacing apart), every routed piece (with the net's
    /// own obstacles it touches) against the layer's minimum area, every vertex on the
    /// 5 nm grid. Returns one line per violation.
    pub fn verify(&self, routing: &Routing) -> Vec<String> {
        let mut space: std::collections::HashMap<Layer, (i64, bool)> = Default::default();
        for l in &self.grid.layers {
            space.insert(l.layer, (l.space, false));
        }
        for v in &self.grid.vias {
            space.insert(v.cut, (v.space, true));
        }
        let mut all: Vec<(Layer, Rect, u32, bool)> =
            self.db.shapes.iter().map(|s| (s.layer, s.rect, s.net, false)).collect();
        for n in &routing.nets {
            let id = self.net_id(&n.name).unwrap_or(NO_NET);
            all.extend(n.shapes.iter().map(|(l, r)| (*l, *r, id, true)));
        }
        let mut out = vec![];
        for n in &routing.nets {
            let id = self.net_id(&n.name).unwrap_or(NO_NET);
            for (l, r) in &n.shapes {
                if [r.x0, r.y0, r.x1, r.y1].iter().any(|v| v % GRID != 0) {
                    out.push(format!("net {}: {l} {r} is off the {GRID} nm grid", n.name));
                }
            }
            for l in self.grid.layers.iter().filter(|l| l.min_area > 0) {
                let own: Vec<Rect> = n.shapes.iter().filter(|s| s.0 == l.layer).map(|s| s.1).collect();
                let k = own.len();
                let mut rs = own;
                rs.extend(self.db.of_net(l.layer, id));
                for c in components(&rs) {
                    let piece: Vec<Rect> = c.iter().map(|i| rs[*i]).collect();
                    let a = union_area(&piece);
                    if c.iter().any(|i| *i < k) && a < l.min_area {
                        out.push(format!("net {}: {} piece of {a} nm^2 < {}", n.name, l.layer, l.min_area));
                    }
                }
            }
        }
        for (i, a) in all.iter().enumerate() {
            if !a.3 {
                continue;
            }
            let Some(&(sp, cut)) = space.get(&a.0) else { continue };
            for (j, b) in all.iter().enumerate() {
                if i == j || b.0 != a.0 || (b.3 && j < i) {
                    continue;
                }
                let same = a.2 == b.2 && a.2 != NO_NET;
                // Same-net metal: merged (touching) or a full spacing apart (no notch).
                let bad = if cut { !(same && a.1 == b.1) } else { !same || a.1.distance(&b.1) > 0.0 };
                let d = a.1.distance(&b.1);
                if bad && d < sp as f64 {
                    let name = |k: u32| self.names.get(k as usize).cloned().unwrap_or_else(|| "-".into());
                    out.push(format!("{} {} ({}) and {} ({}): {d:.0} < {sp}", a.0, a.1, name(a.2), b.1, name(b.2)));
                }
            }
        }
        out
    }
}

fn ceil_grid(v: i64) -> i64 {
    (v.max(1) + GRID - 1) / GRID * GRID
}

fn is_congestion(e: &RouteError) -> bool {
    matches!(e, RouteError::Blocked { .. } | RouteError::MinArea { .. })
}

/// The rectangle filling the gap between two disjoint rectangles: across the facing
/// edges where their projections overlap (widened to `w` where that overlap is
/// narrower), else the box joining them.
fn bridge(a: &Rect, b: &Rect, w: i64) -> Rect {
    // At least the layer width across, so that a bridge is never a sliver.
    let span = |lo: i64, hi: i64| {
        let c = (lo + hi).div_euclid(2 * GRID) * GRID;
        if hi - lo >= w { (lo, hi) } else { (c - w / 2, c - w / 2 + w) }
    };
    let (ox0, ox1) = (a.x0.max(b.x0), a.x1.min(b.x1));
    let (oy0, oy1) = (a.y0.max(b.y0), a.y1.min(b.y1));
    if ox0 <= ox1 {
        let (x0, x1) = span(ox0, ox1);
        Rect::new(x0, oy1, x1, oy0)
    } else if oy0 <= oy1 {
        let (y0, y1) = span(oy0, oy1);
        Rect::new(ox1, y0, ox0, y1)
    } else {
        a.union(b)
    }
}
