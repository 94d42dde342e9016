//! The router: problem building, A* search, net-by-net routing with reordering,
//! failure diagnosis, min-area repair.

use crate::db::{ShapeDb, NO_NET};
use crate::geo::{joined, merge_rects};
use crate::grid::{pad, Compiled, Dir, Grid, NONE};
use crate::net::{NetSpec, RouteError, RouteOptions, RoutedNet, Routing, Terminal, Obstacle};
use crate::own::{Own, Space, COVERED};
use olrow_geom::{Layer, Rect};
use std::cmp::Reverse;
use std::collections::{BinaryHeap, HashSet};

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

    pub(crate) fn in_bounds(&self, r: &Rect) -> bool {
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
                if !own.step_ok(&self.space(), u, v, var) {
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
    fn space(&self) -> Space<'_> {
        Space { grid: &self.grid, c: &self.c, variants: &self.variants }
    }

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
                let sp = self.space();
                // Start and end only where a wire square lies wholly inside the tree or the
                // terminal (clean junctions), unless there is no such node.
                let mut sources: Vec<usize> = (0..self.c.n).filter(|v| tree[*v] && own.node_level(&sp, *v, false) == COVERED).collect();
                if sources.is_empty() {
                    sources = (0..self.c.n).filter(|v| tree[*v]).collect();
                }
                if tnodes[k].iter().any(|v| own.node_level(&sp, *v, true) == COVERED) {
                    for &v in &tnodes[k] {
                        target[v] = own.node_level(&sp, v, true) == COVERED;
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
}

fn is_congestion(e: &RouteError) -> bool {
    matches!(e, RouteError::Blocked { .. } | RouteError::MinArea { .. })
}
