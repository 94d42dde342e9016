//! The grid check's stub test: each signal pin's access stub (the template's `[qa] stub`)
//! centred on its tracks. Coordinates are doubled so that centres of shapes on the 5 nm
//! grid stay integers; an offset counts when it exceeds half the manufacturing grid
//! (a centre can only be rounded that far), so a shift by any whole grid step is caught.

use crate::desc::{Desc, Stub};
use olrow_geom::{Rect, GRID};

/// Signed offset (nm, doubled) of doubled coordinate `v2` from the nearest track of any
/// of `sets` (pitch, offset).
fn off2(v2: i64, sets: &[[i64; 2]]) -> i64 {
    sets.iter()
        .map(|[p, o]| {
            let r = (v2 - 2 * o).rem_euclid(2 * p);
            if r > *p {
                r - 2 * p
            } else {
                r
            }
        })
        .min_by_key(|d| d.abs())
        .unwrap_or(i64::MAX)
}

/// The x track sets a via to the stub may sit on (li1 x, and met1 x when placement-independent).
fn x_sets(d: &Desc) -> Vec<[i64; 2]> {
    let mut v = vec![d.tracks.li1_x];
    v.extend(d.track_grid().met1_x);
    v
}

/// How far `r` is from a stub centred on its tracks: (across, end0, end1) offsets in nm
/// (doubled), or None when `r` does not have the stub's width either way.
fn offsets(d: &Desc, s: &Stub, r: &Rect) -> Option<(&'static str, [i64; 3])> {
    let (xs, ys) = (x_sets(d), [d.tracks.met1_y]);
    if r.height() == s.width && r.width() > 2 * s.end {
        Some(("horizontal", [off2(r.y0 + r.y1, &ys), off2(2 * (r.x0 + s.end), &xs), off2(2 * (r.x1 - s.end), &xs)]))
    } else if r.width() == s.width && r.height() > 2 * s.end {
        Some(("vertical", [off2(r.x0 + r.x1, &xs), off2(2 * (r.y0 + s.end), &ys), off2(2 * (r.y1 - s.end), &ys)]))
    } else {
        None
    }
}

/// None when `r` is a stub centred on its tracks, else why not.
pub fn check(d: &Desc, s: &Stub, r: &Rect) -> Option<String> {
    let Some((dir, o)) = offsets(d, s, r) else {
        return Some(format!("{r} is not a stub ({} um across)", s.width as f64 / 1000.0));
    };
    if o.iter().all(|v| v.abs() <= GRID) {
        return None;
    }
    let um = |v: i64| v as f64 / 2000.0;
    Some(format!(
        "{dir} stub {r} is off its tracks: centre line {} um, ends {} / {} um from a track crossing + {} um",
        um(o[0]),
        um(o[1]),
        um(o[2]),
        s.end as f64 / 1000.0
    ))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ours() -> Desc {
        Desc::load(&olrow_tech::root().join("tech/olrow_pfal.toml")).unwrap()
    }

    #[test]
    fn centred_stubs_pass_and_any_grid_step_off_fails() {
        let d = ours();
        let s = d.qa.stub.clone().expect("our template states the stub");
        // Horizontal: tracks x 0.23 / 0.69, y 1.53; vertical: x 2.99, y 3.91 .. 4.59.
        let h = Rect::new(145, 1445, 775, 1615);
        let v = Rect::new(2905, 3825, 3075, 4675);
        assert_eq!(check(&d, &s, &h), None);
        assert_eq!(check(&d, &s, &v), None);
        for (dx, dy) in [(5, 0), (0, 5), (70, 0), (0, -70)] {
            assert!(check(&d, &s, &h.translated(dx, dy)).is_some(), "horizontal stub moved by ({dx}, {dy})");
            assert!(check(&d, &s, &v.translated(dx, dy)).is_some(), "vertical stub moved by ({dx}, {dy})");
        }
        assert!(check(&d, &s, &Rect::new(145, 1445, 775, 1715)).is_some(), "not 0.17 um across");
    }
}
