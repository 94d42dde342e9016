//! Timing of a synthetic in-cell case: 30 two- and three-terminal nets of li1 pads on a
//! 6 um x 5.44 um cell (the template's row height) with the template's met1 rails and li1
//! straps as obstacles, routed on li1 + met1 + mcon on a fine grid.
//!
//!     cargo run --release -p olrow-route --example route_bench [step_nm] [nets] [seed] [max_reorders]
//!
//! Prints the grid size, the wall time of `route_all`, wire length, vias, reorders and the
//! result of the independent spacing check. No pass/fail: a measurement.

use olrow_geom::{Layer, Rect};
use olrow_route::*;
use std::time::Instant;

fn main() {
    let args: Vec<String> = std::env::args().collect();
    let step: i64 = args.get(1).and_then(|s| s.parse().ok()).unwrap_or(115);
    let nets: usize = args.get(2).and_then(|s| s.parse().ok()).unwrap_or(30);
    let mut seed: u64 = args.get(3).and_then(|s| s.parse().ok()).unwrap_or(1);
    let max_reorders: usize = args.get(4).and_then(|s| s.parse().ok()).unwrap_or(RouteOptions::default().max_reorders);
    let (t, rules) = olrow_tech::ours().expect("tech files");
    let (w, h) = (6000, t.site.height);
    let grid_xs: Vec<i64> = (0..).map(|k| k * step).take_while(|x| *x <= w).collect();
    let grid_ys: Vec<i64> = (0..).map(|k| k * step).take_while(|y| *y <= h).collect();
    let grid = Grid::in_cell(&rules, grid_xs.clone(), grid_ys.clone());
    let mut rt = Router::new(grid).unwrap();
    rt.set_bounds(Rect::new(0, 0, w, h));
    // Rails and straps of the template.
    let rw = t.rails.width;
    for (name, y) in [("VGND", t.rails.VGND), ("VPC", t.rails.VPC), ("VPWR", t.rails.VPWR)] {
        rt.add_obstacle(Layer::met1, Rect::new(0, y - rw / 2, w, y + rw / 2), Some(name));
    }
    for (name, y) in [("VGND", t.rails.VGND), ("VPWR", t.rails.VPWR)] {
        let lw = t.rails.li1_width;
        rt.add_obstacle(Layer::li1, Rect::new(0, y - lw / 2, w, y + lw / 2), Some(name));
    }
    // Pads: li1 squares at the li1 track x positions in the device bands, on grid nodes.
    let pw = rules.width("li1");
    let snap = |v: i64| (v + step / 2) / step * step;
    let mut sites = vec![];
    let bands = [t.bands.ndiff, t.bands.pdiff];
    for b in bands {
        for k in 0..3 {
            let y = snap(b[0] + 170 + k * (b[1] - b[0] - 340) / 2);
            for x in olrow_tech::Template::tracks_in(t.tracks.li1_x, 200, w - 200) {
                sites.push((snap(x), y));
            }
        }
    }
    let mut rnd = || {
        seed = seed.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
        (seed >> 33) as usize
    };
    // Shuffle, then each net takes a site and its nearest free neighbours (local nets).
    for i in (1..sites.len()).rev() {
        let j = rnd() % (i + 1);
        sites.swap(i, j);
    }
    let mut used = vec![false; sites.len()];
    let mut made = 0;
    for k in 0..sites.len() {
        if made == nets {
            break;
        }
        if used[k] {
            continue;
        }
        used[k] = true;
        let mut members = vec![sites[k]];
        let want = if rnd() % 3 == 0 { 3 } else { 2 };
        while members.len() < want {
            let near = (0..sites.len())
                .filter(|i| !used[*i])
                .min_by_key(|i| (sites[*i].0 - sites[k].0).abs() + (sites[*i].1 - sites[k].1).abs());
            let Some(i) = near else { break };
            used[i] = true;
            members.push(sites[i]);
        }
        let terms = members
            .iter()
            .enumerate()
            .map(|(i, (x, y))| Terminal::new(format!("t{i}"), vec![(Layer::li1, Rect::centered(*x, *y, pw, 2 * pw))]))
            .collect();
        rt.add_net(&format!("n{made}"), terms);
        made += 1;
    }
    let nodes = 2 * grid_xs.len() * grid_ys.len();
    println!("grid: step {step} nm, {} x {} nodes per layer, {nodes} nodes; {made} nets, {} pad sites", grid_xs.len(), grid_ys.len(), sites.len());
    let t0 = Instant::now();
    let res = rt.route_all(&RouteOptions { max_reorders });
    let dt = t0.elapsed();
    match res {
        Ok(r) => {
            let wl: i64 = r.nets.iter().map(|n| n.wirelength).sum();
            let vias: usize = r.nets.iter().map(|n| n.vias).sum();
            let shapes: usize = r.nets.iter().map(|n| n.shapes.len()).sum();
            println!("routed all {} nets in {:.1} ms (wall): wirelength {wl} nm, {vias} vias, {shapes} shapes, {} reorders", r.nets.len(), dt.as_secs_f64() * 1e3, r.reorders);
            let t1 = Instant::now();
            let v = rt.verify(&r);
            println!("independent spacing check: {} violations ({:.1} ms)", v.len(), t1.elapsed().as_secs_f64() * 1e3);
            for l in v.iter().take(10) {
                println!("  {l}");
            }
        }
        Err(e) => println!("failed after {:.1} ms (wall): {e}", dt.as_secs_f64() * 1e3),
    }
}
