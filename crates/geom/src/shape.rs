//! Points, rectangles, polygons and the eight orientations, in integer nm.

use serde::{Deserialize, Serialize};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub struct Point {
    pub x: i64,
    pub y: i64,
}

impl Point {
    pub const fn new(x: i64, y: i64) -> Self {
        Point { x, y }
    }
    /// Applies orientation `o` about the origin, then moves by `at`.
    pub fn transformed(self, o: Orient, at: Point) -> Point {
        let (x, y) = (self.x, self.y);
        let (x, y) = match o {
            Orient::N => (x, y),
            Orient::W => (-y, x),
            Orient::S => (-x, -y),
            Orient::E => (y, -x),
            Orient::FS => (x, -y),
            Orient::FN => (-x, y),
            Orient::FW => (-y, -x),
            Orient::FE => (y, x),
        };
        Point::new(x + at.x, y + at.y)
    }
}

/// An axis-parallel rectangle, (x0, y0) lower left, (x1, y1) upper right.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// Builds a rectangle from any two opposite corners.
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Self {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }
    /// A rectangle of size w x h centred on (cx, cy).
    pub fn centered(cx: i64, cy: i64, w: i64, h: i64) -> Self {
        Rect::new(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h)
    }
    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }
    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }
    pub fn center(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }
    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }
    pub fn corners(&self) -> [Point; 4] {
        [
            Point::new(self.x0, self.y0),
            Point::new(self.x1, self.y0),
            Point::new(self.x1, self.y1),
            Point::new(self.x0, self.y1),
        ]
    }
    pub fn grow(&self, d: i64) -> Rect {
        self.grow_xy(d, d)
    }
    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn union(&self, o: &Rect) -> Rect {
        Rect::new(self.x0.min(o.x0), self.y0.min(o.y0), self.x1.max(o.x1), self.y1.max(o.y1))
    }
    /// The common area, if the two overlap with positive area.
    pub fn intersect(&self, o: &Rect) -> Option<Rect> {
        let r = Rect {
            x0: self.x0.max(o.x0),
            y0: self.y0.max(o.y0),
            x1: self.x1.min(o.x1),
            y1: self.y1.min(o.y1),
        };
        (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
    }
    /// True if the two overlap or share an edge segment.
    pub fn touches(&self, o: &Rect) -> bool {
        let ox = self.x0.max(o.x0) <= self.x1.min(o.x1);
        let oy = self.y0.max(o.y0) <= self.y1.min(o.y1);
        let edge = (self.x0.max(o.x0) < self.x1.min(o.x1)) || (self.y0.max(o.y0) < self.y1.min(o.y1));
        ox && oy && edge
    }
    pub fn contains(&self, o: &Rect) -> bool {
        self.x0 <= o.x0 && self.y0 <= o.y0 && self.x1 >= o.x1 && self.y1 >= o.y1
    }
    pub fn contains_point(&self, p: Point) -> bool {
        self.x0 <= p.x && p.x <= self.x1 && self.y0 <= p.y && p.y <= self.y1
    }
    /// Edge-to-edge distance (0 if they touch or overlap), Euclidean at corners.
    pub fn distance(&self, o: &Rect) -> f64 {
        let dx = (o.x0 - self.x1).max(self.x0 - o.x1).max(0) as f64;
        let dy = (o.y0 - self.y1).max(self.y0 - o.y1).max(0) as f64;
        (dx * dx + dy * dy).sqrt()
    }
    pub fn translated(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn transformed(&self, o: Orient, at: Point) -> Rect {
        let a = Point::new(self.x0, self.y0).transformed(o, at);
        let b = Point::new(self.x1, self.y1).transformed(o, at);
        Rect::new(a.x, a.y, b.x, b.y)
    }
    /// In microns, for reports: [x0, y0, x1, y1].
    pub fn um(&self) -> [f64; 4] {
        [self.x0, self.y0, self.x1, self.y1].map(|v| v as f64 / 1000.0)
    }
}

impl std::fmt::Display for Rect {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        let [a, b, c, d] = self.um();
        write!(f, "({a:.3}, {b:.3})-({c:.3}, {d:.3}) um")
    }
}

/// A simple polygon as its vertex list (not repeated at the end).
#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Polygon(pub Vec<Point>);

impl Polygon {
    pub fn bbox(&self) -> Rect {
        let xs = self.0.iter().map(|p| p.x);
        let ys = self.0.iter().map(|p| p.y);
        Rect::new(
            xs.clone().min().unwrap_or(0),
            ys.clone().min().unwrap_or(0),
            xs.max().unwrap_or(0),
            ys.max().unwrap_or(0),
        )
    }
    pub fn transformed(&self, o: Orient, at: Point) -> Polygon {
        Polygon(self.0.iter().map(|p| p.transformed(o, at)).collect())
    }
    /// The rectangle it is, when it is one.
    pub fn as_rect(&self) -> Option<Rect> {
        let b = self.bbox();
        (self.0.len() == 4 && self.0.iter().all(|p| b.corners().contains(p))).then_some(b)
    }
}

/// The eight orientations, named as in LEF/DEF (N = R0, FS = MX, FN = MY, S = R180).
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, Serialize, Deserialize)]
pub enum Orient {
    N,
    W,
    S,
    E,
    FN,
    FW,
    FS,
    FE,
}

impl Orient {
    pub const ALL: [Orient; 8] =
        [Orient::N, Orient::W, Orient::S, Orient::E, Orient::FN, Orient::FW, Orient::FS, Orient::FE];

    /// GDS form: reflect about x first, then rotate counter-clockwise by degrees.
    pub fn gds(self) -> (bool, f64) {
        match self {
            Orient::N => (false, 0.0),
            Orient::W => (false, 90.0),
            Orient::S => (false, 180.0),
            Orient::E => (false, 270.0),
            Orient::FS => (true, 0.0),
            Orient::FE => (true, 90.0),
            Orient::FN => (true, 180.0),
            Orient::FW => (true, 270.0),
        }
    }
    pub fn from_gds(reflected: bool, angle: f64) -> Option<Orient> {
        let a = ((angle % 360.0 + 360.0) % 360.0).round() as i64;
        Orient::ALL.into_iter().find(|o| {
            let (r, d) = o.gds();
            r == reflected && d as i64 == a
        })
    }
    /// Magic `transform a b c d e f` matrix entries (a b d e) for this orientation.
    pub fn matrix(self) -> [i64; 4] {
        let px = Point::new(1, 0).transformed(self, Point::new(0, 0));
        let py = Point::new(0, 1).transformed(self, Point::new(0, 0));
        [px.x, py.x, px.y, py.y]
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn gds_and_point_transforms_agree() {
        // GDS applies reflection about x, then rotation; check against our point map.
        let p = Point::new(3, 7);
        for o in Orient::ALL {
            let (refl, ang) = o.gds();
            let (x, y) = if refl { (p.x, -p.y) } else { (p.x, p.y) };
            let (s, c) = (ang.to_radians().sin().round() as i64, ang.to_radians().cos().round() as i64);
            let want = Point::new(x * c - y * s, x * s + y * c);
            assert_eq!(p.transformed(o, Point::new(0, 0)), want, "{o:?}");
            assert_eq!(Orient::from_gds(refl, ang), Some(o));
        }
    }

    #[test]
    fn rect_distance_and_touch() {
        let a = Rect::new(0, 0, 100, 100);
        assert_eq!(a.distance(&Rect::new(130, 0, 200, 100)), 30.0);
        assert_eq!(a.distance(&Rect::new(130, 140, 200, 200)), 50.0);
        assert!(a.touches(&Rect::new(100, 50, 200, 60)));
        assert!(!a.touches(&Rect::new(100, 100, 200, 200)));
        assert_eq!(a.intersect(&Rect::new(50, 50, 150, 150)), Some(Rect::new(50, 50, 100, 100)));
    }
}
