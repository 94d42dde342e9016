//! Small rectangle-set helpers: union area, coverage, collinear merging, connectivity.

use olrow_geom::{Polygon, Rect};

/// Area of the union of `rs` (coordinate compression; the sets here are small).
pub fn union_area(rs: &[Rect]) -> i64 {
    let rs: Vec<Rect> = rs.iter().copied().filter(|r| r.width() > 0 && r.height() > 0).collect();
    if rs.is_empty() {
        return 0;
    }
    let mut xs: Vec<i64> = rs.iter().flat_map(|r| [r.x0, r.x1]).collect();
    xs.sort_unstable();
    xs.dedup();
    let mut area = 0;
    for w in xs.windows(2) {
        let (a, b) = (w[0], w[1]);
        let mut ivs: Vec<(i64, i64)> =
            rs.iter().filter(|r| r.x0 <= a && r.x1 >= b).map(|r| (r.y0, r.y1)).collect();
        ivs.sort_unstable();
        let mut len = 0;
        let mut cur: Option<(i64, i64)> = None;
        for (lo, hi) in ivs {
            match cur {
                Some((c0, c1)) if lo <= c1 => cur = Some((c0, c1.max(hi))),
                Some((c0, c1)) => {
                    len += c1 - c0;
                    cur = Some((lo, hi));
                }
                None => cur = Some((lo, hi)),
            }
        }
        if let Some((c0, c1)) = cur {
            len += c1 - c0;
        }
        area += len * (b - a);
    }
    area
}

/// True if `r` lies entirely inside the union of `by`.
pub fn covered(r: &Rect, by: &[Rect]) -> bool {
    let clipped: Vec<Rect> = by.iter().filter_map(|b| b.intersect(r)).collect();
    union_area(&clipped) == r.area()
}

/// Merges rectangles that are collinear (same cross extent) and overlap or abut along
/// their run, and drops rectangles contained in another. The union is unchanged.
pub fn merge_rects(rs: &[Rect]) -> Vec<Rect> {
    let mut v: Vec<Rect> = rs.to_vec();
    v.sort();
    v.dedup();
    loop {
        let mut changed = false;
        'outer: for i in 0..v.len() {
            for j in 0..v.len() {
                if i == j {
                    continue;
                }
                let (a, b) = (v[i], v[j]);
                let merged = if a.contains(&b) {
                    Some(a)
                } else if (a.y0 == b.y0 && a.y1 == b.y1 && a.x0 <= b.x1 && b.x0 <= a.x1)
                    || (a.x0 == b.x0 && a.x1 == b.x1 && a.y0 <= b.y1 && b.y0 <= a.y1)
                {
                    Some(a.union(&b))
                } else {
                    None
                };
                if let Some(m) = merged {
                    v[i] = m;
                    v.remove(j);
                    changed = true;
                    break 'outer;
                }
            }
        }
        if !changed {
            break;
        }
    }
    v.sort();
    v
}

/// True if two same-layer shapes are electrically joined (overlap or share an edge).
pub fn joined(a: &Rect, b: &Rect) -> bool {
    a.intersect(b).is_some() || a.touches(b)
}

/// Connected components of `rs` (indices), by `joined`.
pub fn components(rs: &[Rect]) -> Vec<Vec<usize>> {
    let n = rs.len();
    let mut parent: Vec<usize> = (0..n).collect();
    fn find(p: &mut [usize], mut i: usize) -> usize {
        while p[i] != i {
            p[i] = p[p[i]];
            i = p[i];
        }
        i
    }
    for i in 0..n {
        for j in i + 1..n {
            if joined(&rs[i], &rs[j]) {
                let (a, b) = (find(&mut parent, i), find(&mut parent, j));
                parent[a] = b;
            }
        }
    }
    let mut groups: std::collections::BTreeMap<usize, Vec<usize>> = Default::default();
    for i in 0..n {
        let r = find(&mut parent, i);
        groups.entry(r).or_default().push(i);
    }
    groups.into_values().collect()
}

/// A rectilinear polygon cut into horizontal slabs (even-odd rule); its union is the
/// polygon. Non-rectilinear edges are not supported (their slabs are approximate).
pub fn polygon_rects(p: &Polygon) -> Vec<Rect> {
    let pts = &p.0;
    let n = pts.len();
    if n < 3 {
        return vec![];
    }
    let mut ys: Vec<i64> = pts.iter().map(|q| q.y).collect();
    ys.sort_unstable();
    ys.dedup();
    let mut out = vec![];
    for w in ys.windows(2) {
        let (y0, y1) = (w[0], w[1]);
        let mid2 = y0 + y1; // twice the slab's middle y
        let mut xs: Vec<i64> = (0..n)
            .filter_map(|i| {
                let (a, b) = (pts[i], pts[(i + 1) % n]);
                (a.x == b.x && (2 * a.y.min(b.y) < mid2) && (mid2 < 2 * a.y.max(b.y))).then_some(a.x)
            })
            .collect();
        xs.sort_unstable();
        for c in xs.chunks(2) {
            if let [a, b] = c {
                if a < b {
                    out.push(Rect::new(*a, y0, *b, y1));
                }
            }
        }
    }
    merge_rects(&out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use olrow_geom::Point;

    #[test]
    fn l_shape_slabs() {
        let l = Polygon(
            [(0, 0), (300, 0), (300, 100), (100, 100), (100, 400), (0, 400)].map(|(x, y)| Point::new(x, y)).to_vec(),
        );
        let rs = polygon_rects(&l);
        assert_eq!(union_area(&rs), 300 * 100 + 100 * 300);
        assert_eq!(rs.len(), 2);
    }

    #[test]
    fn union_area_counts_overlap_once() {
        let a = Rect::new(0, 0, 100, 100);
        let b = Rect::new(50, 50, 150, 150);
        assert_eq!(union_area(&[a, b]), 20000 - 2500);
        assert!(covered(&Rect::new(10, 10, 140, 40), &[a, Rect::new(100, 0, 200, 50)]));
        assert!(!covered(&Rect::new(10, 10, 140, 60), &[a, Rect::new(100, 0, 200, 50)]));
    }

    #[test]
    fn merge_collinear() {
        let m = merge_rects(&[Rect::new(0, 0, 100, 10), Rect::new(100, 0, 200, 10), Rect::new(50, 2, 60, 8)]);
        assert_eq!(m, vec![Rect::new(0, 0, 200, 10)]);
        let m = merge_rects(&[Rect::new(0, 0, 100, 10), Rect::new(0, 20, 100, 30)]);
        assert_eq!(m.len(), 2);
        assert_eq!(components(&[Rect::new(0, 0, 10, 10), Rect::new(10, 0, 20, 10), Rect::new(20, 10, 30, 20)]).len(), 2);
    }
}
