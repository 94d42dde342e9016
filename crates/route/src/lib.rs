//! `olrow-route`: a grid maze router (A*, i.e. Lee with a distance bound) used twice:
//! by the cell generator for all in-cell li1/met1 routing, and by the QA kit's
//! pin-access check (how many met1/met2 access points each li1 pin has).
//!
//! # Building a problem
//! A [`Grid`] lists routing layers bottom-up ([`RouteLayer`]: node x and y coordinates
//! in nm, wire width, spacing to other nets, minimum area, optional preferred direction)
//! and the vias between neighbouring layers ([`ViaSpec`]: cut layer, cut size, cut
//! spacing, [`Enclosure`] below and above, cost). A via exists at every node present on
//! both layers. [`Grid::in_cell`] builds li1 + met1 + mcon from `tech/rules.toml` on a
//! caller-chosen node set; [`Grid::tracks`] builds the symbolic track grid ([`TrackGrid`]:
//! li1 x, optional met1 x, met1 y, met2 x; `From<&olrow_tech::Tracks>` for our template)
//! for the access check (met2 only if the rule table has met2/via entries);
//! [`Grid::at_kit_minimum`] switches a grid to the kit's minimum rules for checking
//! another library. Then:
//! ```
//! use olrow_geom::{Layer, Rect};
//! use olrow_route::*;
//! let (_, rules) = olrow_tech::ours().unwrap();
//! let xs: Vec<i64> = (0..=20).map(|k| k * 115).collect();
//! let mut r = Router::new(Grid::in_cell(&rules, xs.clone(), xs)).unwrap();
//! r.set_bounds(Rect::new(-100, -100, 2400, 2400));            // optional keep-in
//! r.add_obstacle(Layer::li1, Rect::new(-100, 1100, 2400, 1200), None); // blocks every net
//! let pad = |x, y| (Layer::li1, Rect::centered(x, y, 170, 170));
//! r.add_net("X_H", vec![Terminal::new("a", vec![pad(230, 230)]), Terminal::new("b", vec![pad(230, 2070)])]);
//! let routing = r.route_all(&RouteOptions::default()).unwrap();
//! assert_eq!(routing.net("X_H").unwrap().vias, 2);             // over the wall on met1
//! assert!(r.verify(&routing).is_empty());
//! let mut cell = olrow_geom::Cell::new("demo");
//! routing.add_to(&mut cell);
//! ```
//! Terminal shapes become obstacles owned by their net.
//!
//! # Routing
//! [`Router::route_all`] routes the nets in the order added; a net that fails for
//! congestion is moved to the front and everything is routed again, at most
//! [`RouteOptions::max_reorders`] times. [`Router::route_in_order`] routes once in a
//! given order. Each net grows a tree from its first terminal, connecting the nearest
//! remaining terminal by an A* search from all tree nodes (wire length, times
//! `wrong_way` against the preferred direction, plus a cost per bend and per via).
//!
//! Correct by construction: a wire step, or a via (cut plus both pads, either pad
//! orientation), is used by net N only if every drawn rectangle keeps the layer's spacing
//! (Euclidean) from every shape of another net or of no net; cuts keep the cut spacing
//! from every other cut, whatever its net (a path whose own cuts clash is searched again
//! without the offending via). Same-net shapes may touch or overlap, but cleanly: a path
//! starts and ends only at nodes whose wire square lies inside the tree / the terminal,
//! leaves the tree strictly moving away from it and approaches the terminal strictly
//! moving towards it, so no same-net notch or half-overlapping sliver appears (Magic
//! reports those as spacing / width errors); anything left is refused as
//! [`RouteError::SameNetGap`]. Wires are drawn at the layer width centred on the node
//! line; each connected piece below the layer's `min_area` ([`KIT_MIN_AREA`]: li.6, m1.6,
//! m2.6; the rule table has no area rows) is extended along a routed rectangle, legally,
//! or the net fails with [`RouteError::MinArea`]. [`Router::verify`] re-checks a result
//! independently (spacing, same-net gaps, cut spacing, min area, 5 nm grid).
//!
//! The result, [`Routing`], has per net the new shapes as `(Layer, Rect)` on the routing
//! and cut layers, merged where collinear; [`Routing::add_to`] draws them into a
//! `olrow_geom::Cell`.
//!
//! # Failures
//! [`RouteError::Blocked`] names the net, the terminal that could not be reached and the
//! blocking shape: the search is re-run with other nets' shapes allowed at a large cost,
//! and the first foreign shape on that least-conflicting path (walking from the tree to
//! the terminal) is `blocker` (all of them: `blockers`). [`RouteError::Unreachable`]
//! says even that search found no path; [`RouteError::OffGrid`] that no grid node lies
//! in a terminal.
//!
//! # Pin access (QA)
//! Build a [`Router`] on the track grid, add every shape of the cell as an obstacle with
//! its net (the pin's own net never blocks it), then
//! [`Router::access_points`]`(net, pin_shapes, &AccessOptions::default())` lists the
//! [`AccessPoint`]s: grid nodes inside the pin where the via (and, one layer higher, the
//! next via) is legal, the via's landing lies inside the pin, and a wire step on the
//! upper layer to a neighbouring node is legal. [`distinct_positions`] counts distinct
//! (x, y); the check wants >= 2 per pin.
//!
//! # Limits
//! Nets are routed one after another (no negotiation); reordering only moves the failed
//! net to the front. Vias join neighbouring layers only, at nodes present on both, and
//! stacked vias need a node on all three layers. The blocker is the first foreign shape on
//! the path with the fewest conflicting grid steps, which is one good witness, not a
//! minimum cut. The own-net rules can refuse a route a human would find (e.g. a turn
//! right at a pad's edge). Spacing is one value per layer (no wide-metal or end-of-line
//! rules). met2 and via come in only when the rule table (or the caller) supplies them.

// Route errors carry the blocking shapes by value; they are rare and small enough.
#![allow(clippy::result_large_err)]

mod access;
mod db;
pub mod geo;
mod grid;
mod net;
mod own;
mod repair;
mod router;

pub use access::{distinct_positions, AccessOptions, AccessPoint};
pub use grid::{kit_min_area, Dir, Enclosure, Grid, RouteLayer, TrackGrid, ViaSpec, DEFAULT_BEND_COST, DEFAULT_VIA_COST, KIT_MIN_AREA};
pub use net::{Obstacle, RouteError, RouteOptions, RoutedNet, Routing, Terminal};
pub use router::Router;
