//! Router tests on small grids, with the committed rule table.
#![allow(clippy::result_large_err)]

use olrow_geom::{Layer, Rect};
use olrow_route::geo::{components, union_area};
use olrow_route::*;
use olrow_tech::{ours, Rules};

fn rules() -> Rules {
    ours().unwrap().1
}

fn steps(lo: i64, hi: i64, step: i64) -> Vec<i64> {
    (0..).map(|k| lo + k * step).take_while(|v| *v <= hi).collect()
}

fn pad(x: i64, y: i64, rules: &Rules) -> (Layer, Rect) {
    let w = rules.width("li1");
    (Layer::li1, Rect::centered(x, y, w, w))
}

fn li1_only(rules: &Rules, xs: Vec<i64>, ys: Vec<i64>) -> Grid {
    Grid { layers: vec![RouteLayer::from_rules(rules, Layer::li1, xs, ys)], vias: vec![] }
}

fn shapes_on(n: &RoutedNet, l: Layer) -> Vec<Rect> {
    n.shapes.iter().filter(|s| s.0 == l).map(|s| s.1).collect()
}

#[test]
fn open_route_is_shortest() {
    let r = rules();
    let mut rt = Router::new(Grid::in_cell(&r, steps(0, 2000, 100), steps(0, 1200, 100))).unwrap();
    let a = pad(200, 200, &r);
    let b = pad(1800, 1000, &r);
    rt.add_net("N", vec![Terminal::new("a", vec![a]), Terminal::new("b", vec![b])]);
    let res = rt.route_all(&RouteOptions::default()).unwrap();
    let n = res.net("N").unwrap();
    assert_eq!(n.wirelength, 1600 + 800);
    assert_eq!(n.vias, 0);
    // An L: two li1 rectangles at the li1 width, joined with both pads into one piece.
    let li = shapes_on(n, Layer::li1);
    assert_eq!(li.len(), 2, "{li:?}");
    assert!(li.iter().all(|s| s.width().min(s.height()) == r.width("li1")));
    let mut all = li.clone();
    all.extend([a.1, b.1]);
    assert_eq!(components(&all).len(), 1);
}

#[test]
fn blocked_route_names_the_blocker_and_reordering_fixes_it() {
    let r = rules();
    let mut rt = Router::new(li1_only(&r, steps(0, 2000, 100), steps(0, 2000, 100))).unwrap();
    rt.add_net("A", vec![Terminal::new("a0", vec![pad(0, 1000, &r)]), Terminal::new("a1", vec![pad(2000, 1000, &r)])]);
    rt.add_net("B", vec![Terminal::new("b0", vec![pad(1000, 500, &r)]), Terminal::new("b1", vec![pad(1000, 1500, &r)])]);
    // A first runs straight across at y = 1000 and cuts B off on the only layer.
    let e = rt.route_in_order(&["A", "B"]).unwrap_err();
    match &e {
        RouteError::Blocked { net, terminal, blocker, .. } => {
            assert_eq!(net, "B");
            assert_eq!(terminal, "b1");
            assert_eq!(blocker.layer, Layer::li1);
            assert_eq!(blocker.net.as_deref(), Some("A"));
            let h = r.width("li1") / 2;
            assert_eq!(blocker.rect, Rect::new(-h, 1000 - h, 2000 + h, 1000 + h));
        }
        other => panic!("expected Blocked, got {other:?}"),
    }
    assert!(e.to_string().contains("net A"), "{e}");
    // With reordering, B goes first and A detours around it.
    let res = rt.route_all(&RouteOptions::default()).unwrap();
    assert_eq!(res.order, vec!["B", "A"]);
    assert_eq!(res.reorders, 1);
    assert!(res.net("A").unwrap().wirelength > 2000);
    // Without reordering the error stays.
    assert!(matches!(rt.route_all(&RouteOptions { max_reorders: 0 }), Err(RouteError::Blocked { .. })));
}

#[test]
fn unowned_wall_is_reported_and_offgrid_terminal_refused() {
    let r = rules();
    let mut rt = Router::new(li1_only(&r, steps(0, 1000, 50), steps(0, 1000, 50))).unwrap();
    let wall = Rect::new(-500, 480, 1500, 520);
    rt.add_obstacle(Layer::li1, wall, None);
    rt.add_net("N", vec![Terminal::new("s", vec![pad(500, 100, &r)]), Terminal::new("t", vec![pad(500, 900, &r)])]);
    match rt.route_all(&RouteOptions::default()).unwrap_err() {
        RouteError::Blocked { blocker, blockers, .. } => {
            assert_eq!(blocker, Obstacle { layer: Layer::li1, rect: wall, net: None });
            assert_eq!(blockers.len(), 1);
        }
        e => panic!("{e:?}"),
    }
    let mut rt = Router::new(li1_only(&r, steps(0, 1000, 500), steps(0, 1000, 500))).unwrap();
    rt.add_net("N", vec![Terminal::new("s", vec![pad(0, 0, &r)]), Terminal::new("t", vec![pad(250, 250, &r)])]);
    assert_eq!(
        rt.route_all(&RouteOptions::default()).unwrap_err(),
        RouteError::OffGrid { net: "N".into(), terminal: "t".into() }
    );
    // A terminal on the grid but outside the keep-in bounds cannot be reached at all.
    let mut rt = Router::new(li1_only(&r, steps(0, 1000, 50), steps(0, 1000, 50))).unwrap();
    rt.set_bounds(Rect::new(0, 0, 1000, 600));
    rt.add_net("N", vec![Terminal::new("s", vec![pad(500, 100, &r)]), Terminal::new("t", vec![pad(500, 900, &r)])]);
    assert!(matches!(rt.route_all(&RouteOptions::default()), Err(RouteError::Unreachable { .. })));
}

#[test]
fn spacing_to_foreign_shapes_is_kept() {
    let r = rules();
    let mut rt = Router::new(li1_only(&r, steps(0, 2000, 50), steps(0, 1000, 50))).unwrap();
    let obs = Rect::new(900, 300, 1100, 700);
    rt.add_obstacle(Layer::li1, obs, Some("X"));
    rt.add_net("N", vec![Terminal::new("s", vec![pad(100, 500, &r)]), Terminal::new("t", vec![pad(1900, 500, &r)])]);
    let res = rt.route_all(&RouteOptions::default()).unwrap();
    let n = res.net("N").unwrap();
    assert!(n.wirelength > 1800, "it must detour: {}", n.wirelength);
    let li = shapes_on(n, Layer::li1);
    let dmin = li.iter().map(|s| s.distance(&obs)).fold(f64::INFINITY, f64::min);
    assert!(dmin >= r.space("li1") as f64, "min distance {dmin}");
    // It hugs the obstacle as closely as the 50 nm grid allows.
    assert!(dmin < (r.space("li1") + 50) as f64, "min distance {dmin}");
    assert!(li.iter().all(|s| s.width().min(s.height()) >= r.width("li1")));
}

fn via_case(rules: &Rules, met1_min_area: Option<i64>, bounded: bool) -> Result<(RoutedNet, Rect), RouteError> {
    let mut g = Grid::in_cell(rules, steps(0, 1000, 50), steps(0, 1600, 50));
    if let Some(a) = met1_min_area {
        g.layers[1].min_area = a;
    }
    let mut rt = Router::new(g).unwrap();
    if bounded {
        rt.set_bounds(Rect::new(-200, -200, 1200, 1800));
    }
    let wall = Rect::new(-1000, 750, 3000, 850);
    rt.add_obstacle(Layer::li1, wall, None);
    rt.add_net("N", vec![Terminal::new("s", vec![pad(500, 200, rules)]), Terminal::new("t", vec![pad(500, 1400, rules)])]);
    let res = rt.route_all(&RouteOptions::default())?;
    Ok((res.net("N").unwrap().clone(), wall))
}

#[test]
fn via_is_used_when_li1_is_blocked() {
    let r = rules();
    let (n, wall) = via_case(&r, None, false).unwrap();
    assert_eq!(n.vias, 2);
    let cuts = shapes_on(&n, Layer::mcon);
    let m1 = shapes_on(&n, Layer::met1);
    let li = shapes_on(&n, Layer::li1);
    assert_eq!(cuts.len(), 2);
    assert!(li.iter().all(|s| s.distance(&wall) >= r.space("li1") as f64));
    let (side, end) = (r.enc("met1_mcon"), r.enc("met1_mcon_end"));
    for c in &cuts {
        assert_eq!((c.width(), c.height()), (r.width("mcon"), r.width("mcon")));
        assert!(m1.iter().any(|m| m.contains(&c.grow_xy(side, end)) || m.contains(&c.grow_xy(end, side))), "cut {c} not enclosed");
        assert!(li.iter().any(|l| l.contains(c)) || c.distance(&Rect::centered(500, 200, 170, 170)) == 0.0);
    }
    assert!(cuts[0].distance(&cuts[1]) >= r.space("mcon") as f64);
    for comp in components(&m1) {
        let rs: Vec<Rect> = comp.iter().map(|i| m1[*i]).collect();
        assert!(union_area(&rs) >= kit_min_area(Layer::met1));
    }
}

#[test]
fn min_area_extends_or_refuses() {
    let r = rules();
    let need = 400_000;
    let (n, _) = via_case(&r, Some(need), false).unwrap();
    let m1 = shapes_on(&n, Layer::met1);
    let comps = components(&m1);
    assert_eq!(comps.len(), 1);
    assert!(union_area(&m1) >= need, "{}", union_area(&m1));
    // Without room to extend inside the bounds, the router refuses.
    match via_case(&r, Some(20_000_000), true).unwrap_err() {
        RouteError::MinArea { net, layer, need, area, .. } => {
            assert_eq!((net.as_str(), layer, need), ("N", Layer::met1, 20_000_000));
            assert!(area < need);
        }
        e => panic!("{e:?}"),
    }
}

#[test]
fn access_points_counted_and_blocked_one_drops() {
    let (t, r) = ours().unwrap();
    let area = Rect::new(0, 0, 1380, 1360);
    let pin = vec![(Layer::li1, Rect::new(605, 150, 775, 1300))];
    let count = |extra: Option<Rect>| {
        let mut rt = Router::new(Grid::tracks(&(&t.tracks).into(), &r, area)).unwrap();
        rt.add_obstacle(Layer::li1, pin[0].1, Some("A"));
        if let Some(o) = extra {
            rt.add_obstacle(Layer::met1, o, None);
        }
        // The rule table has met2/via rows: every via site reaches met2 too; the met1 points
        // are the ones this test counts.
        rt.access_points("A", &pin, &AccessOptions::default()).into_iter().filter(|a| a.layer == Layer::met1).collect::<Vec<_>>()
    };
    let aps = count(None);
    // The pin lies on li1 track x = 690 and covers met1 tracks 170 to 1190, but the mcon at
    // y = 170 would stick out below it (85 < 150).
    let pos: Vec<(i64, i64)> = aps.iter().map(|a| (a.x, a.y)).collect();
    assert_eq!(pos, vec![(690, 510), (690, 850), (690, 1190)]);
    assert!(aps.iter().all(|a| a.layer == Layer::met1));
    assert_eq!(distinct_positions(&aps), 3);
    // A met1 shape of no net over track 850 drops that point.
    let aps = count(Some(Rect::new(0, 800, 1380, 900)));
    assert_eq!(aps.iter().map(|a| a.y).collect::<Vec<_>>(), vec![510, 1190]);
    // Landing may stick out of the pin when allowed.
    let mut rt = Router::new(Grid::tracks(&(&t.tracks).into(), &r, area)).unwrap();
    rt.add_obstacle(Layer::li1, pin[0].1, Some("A"));
    let outside = rt.access_points("A", &pin, &AccessOptions { landing_inside_pin: false });
    assert_eq!(outside.iter().filter(|a| a.layer == Layer::met1).count(), 4);
    // With met2 in the rule table, each met1 point has its met2 point above it.
    assert_eq!(distinct_positions(&outside), 4);
}

#[test]
fn access_point_needs_a_way_out() {
    let (t, r) = ours().unwrap();
    let area = Rect::new(0, 0, 1380, 700);
    let pin = vec![(Layer::li1, Rect::new(605, 400, 775, 620))];
    let mut rt = Router::new(Grid::tracks(&(&t.tracks).into(), &r, area)).unwrap();
    let met1 = |rt: &Router| rt.access_points("A", &pin, &AccessOptions::default()).into_iter().filter(|a| a.layer == Layer::met1).count();
    assert_eq!(met1(&rt), 1);
    // Foreign met1 left and right of the via pad, leaving room for the pad but not for
    // a wire step to either neighbouring node (230 / 1150) or up/down.
    rt.add_obstacle(Layer::met1, Rect::new(0, 0, 400, 700), Some("B"));
    rt.add_obstacle(Layer::met1, Rect::new(980, 0, 1380, 700), Some("B"));
    rt.add_obstacle(Layer::met1, Rect::new(0, 0, 1380, 100), Some("B"));
    assert_eq!(met1(&rt), 0);
    // Without a way out on met1 there is none on met2 either: the via stack starts on met1.
    assert_eq!(rt.access_points("A", &pin, &AccessOptions::default()).len(), 0);
}

#[test]
fn met2_access_through_via_when_met1_is_boxed_in() {
    let (t, r) = ours().unwrap();
    let area = Rect::new(0, 0, 1380, 700);
    let pin = vec![(Layer::li1, Rect::new(605, 400, 775, 620))];
    let mut g = Grid::tracks(&(&t.tracks).into(), &r, area);
    if g.layers.len() == 2 {
        // The rule table has no met2/via rows yet: test data, the kit's m2.1/m2.2, via.1a/
        // via.2, via.4a/via.5a (met1) and m2.4/m2.5 (met2) values.
        let m1 = g.layers[1].clone();
        g.layers.push(RouteLayer { layer: Layer::met2, xs: vec![230, 690, 1150], width: 140, space: 140, min_area: 0, ..m1 });
        let e = Enclosure { side: 55, end: 85 };
        g.vias.push(ViaSpec { cut: Layer::via, size: 150, space: 170, below: e, above: e, cost: DEFAULT_VIA_COST });
    }
    let mut rt = Router::new(g).unwrap();
    let aps = rt.access_points("A", &pin, &AccessOptions::default());
    assert_eq!(aps.iter().map(|a| a.layer).collect::<Vec<_>>(), vec![Layer::met1, Layer::met2]);
    assert_eq!(distinct_positions(&aps), 1);
    let stack = &aps[1].stack;
    assert_eq!(stack.iter().map(|s| s.0).collect::<Vec<_>>(), vec![Layer::mcon, Layer::li1, Layer::met1, Layer::via, Layer::met1, Layer::met2]);
    rt.add_obstacle(Layer::met1, Rect::new(0, 0, 380, 700), Some("B"));
    rt.add_obstacle(Layer::met1, Rect::new(1000, 0, 1380, 700), Some("B"));
    rt.add_obstacle(Layer::met1, Rect::new(0, 0, 1380, 100), Some("B"));
    let aps = rt.access_points("A", &pin, &AccessOptions::default());
    assert_eq!(aps.iter().map(|a| (a.layer, a.x, a.y)).collect::<Vec<_>>(), vec![(Layer::met2, 690, 510)]);
    // A met2 shape of another net over the node removes that one too.
    rt.add_obstacle(Layer::met2, Rect::new(600, 300, 780, 700), Some("C"));
    assert!(rt.access_points("A", &pin, &AccessOptions::default()).is_empty());
}

#[test]
fn many_nets_route_clean_and_verify_catches_a_cut() {
    let r = rules();
    let mut rt = Router::new(Grid::in_cell(&r, steps(0, 3000, 115), steps(0, 2300, 115))).unwrap();
    rt.set_bounds(Rect::new(-100, -100, 3100, 2400));
    // Four vertical and three horizontal two-pin nets that all cross each other: every
    // crossing needs met1 for one of the two.
    for k in 0..4 {
        let x = 460 + 690 * k;
        rt.add_net(&format!("v{k}"), vec![Terminal::new("s", vec![pad(x, 115, &r)]), Terminal::new("t", vec![pad(x, 2185, &r)])]);
    }
    for k in 0..3 {
        let y = 690 + 460 * k;
        rt.add_net(&format!("h{k}"), vec![Terminal::new("s", vec![pad(0, y, &r)]), Terminal::new("t", vec![pad(2990, y, &r)])]);
    }
    let mut res = rt.route_all(&RouteOptions::default()).unwrap();
    assert_eq!(res.nets.len(), 7);
    assert!(res.nets.iter().map(|n| n.vias).sum::<usize>() >= 6, "crossings need vias");
    assert_eq!(rt.verify(&res), Vec::<String>::new());
    // A foreign shape dropped onto another net's wire is caught.
    let victim = res.nets[1].shapes.iter().find(|s| s.0 == Layer::li1).unwrap().1;
    res.nets[0].shapes.push((Layer::li1, victim.translated(0, r.space("li1") - 10 + victim.height())));
    assert!(!rt.verify(&res).is_empty());
}
