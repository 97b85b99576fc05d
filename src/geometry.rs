//! Integer geometry in database units (1 nm).

pub type Coord = i64;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Point {
    pub x: Coord,
    pub y: Coord,
}

impl Point {
    pub const fn new(x: Coord, y: Coord) -> Self {
        Point { x, y }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Coord,
    pub y0: Coord,
    pub x1: Coord,
    pub y1: Coord,
}

impl Rect {
    /// Corners in any order.
    pub fn new(xa: Coord, ya: Coord, xb: Coord, yb: Coord) -> Self {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    pub fn from_center(center: Point, width: Coord, height: Coord) -> Self {
        assert!(width % 2 == 0 && height % 2 == 0, "odd size off the grid");
        Rect::new(center.x - width / 2, center.y - height / 2, center.x + width / 2, center.y + height / 2)
    }

    pub fn width(&self) -> Coord {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Coord {
        self.y1 - self.y0
    }

    pub fn area(&self) -> Coord {
        self.width() * self.height()
    }

    pub fn center(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect {
            x0: self.x0.min(other.x0),
            y0: self.y0.min(other.y0),
            x1: self.x1.max(other.x1),
            y1: self.y1.max(other.y1),
        }
    }

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let r = Rect {
            x0: self.x0.max(other.x0),
            y0: self.y0.max(other.y0),
            x1: self.x1.min(other.x1),
            y1: self.y1.min(other.y1),
        };
        (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
    }

    pub fn expand(&self, by: Coord) -> Rect {
        self.expand_xy(by, by)
    }

    pub fn expand_xy(&self, dx: Coord, dy: Coord) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn translate(&self, dx: Coord, dy: Coord) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn contains_point(&self, p: Point) -> bool {
        self.x0 <= p.x && p.x <= self.x1 && self.y0 <= p.y && p.y <= self.y1
    }
}

/// Orientation of a placed cell, applied before the offset.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Orientation {
    R0,
    /// Mirrored about the x axis (y becomes -y).
    MX,
    /// Mirrored about the y axis (x becomes -x).
    MY,
    R180,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Transform {
    pub orientation: Orientation,
    pub offset: Point,
}

impl Transform {
    pub const IDENTITY: Transform = Transform { orientation: Orientation::R0, offset: Point::new(0, 0) };

    pub fn new(orientation: Orientation, x: Coord, y: Coord) -> Self {
        Transform { orientation, offset: Point::new(x, y) }
    }

    pub fn apply(&self, p: Point) -> Point {
        let (x, y) = match self.orientation {
            Orientation::R0 => (p.x, p.y),
            Orientation::MX => (p.x, -p.y),
            Orientation::MY => (-p.x, p.y),
            Orientation::R180 => (-p.x, -p.y),
        };
        Point::new(x + self.offset.x, y + self.offset.y)
    }

    pub fn apply_rect(&self, r: &Rect) -> Rect {
        let a = self.apply(Point::new(r.x0, r.y0));
        let b = self.apply(Point::new(r.x1, r.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }

    /// The transform that applies `inner` first, then `self`.
    pub fn compose(&self, inner: &Transform) -> Transform {
        use Orientation::*;
        let orientation = match (self.orientation, inner.orientation) {
            (R0, o) | (o, R0) => o,
            (MX, MX) | (MY, MY) | (R180, R180) => R0,
            (MX, MY) | (MY, MX) => R180,
            (MX, R180) | (R180, MX) => MY,
            (MY, R180) | (R180, MY) => MX,
        };
        Transform { orientation, offset: self.apply(inner.offset) }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rect_normalises_corners() {
        let r = Rect::new(10, 20, 0, 5);
        assert_eq!((r.x0, r.y0, r.x1, r.y1), (0, 5, 10, 20));
        assert_eq!(r.area(), 150);
    }

    #[test]
    fn union_and_intersection() {
        let a = Rect::new(0, 0, 10, 10);
        let b = Rect::new(5, 5, 20, 8);
        assert_eq!(a.union(&b), Rect::new(0, 0, 20, 10));
        assert_eq!(a.intersection(&b), Some(Rect::new(5, 5, 10, 8)));
        assert_eq!(a.intersection(&Rect::new(10, 0, 12, 3)), None);
    }

    #[test]
    fn mirrors_keep_the_box_in_place_after_offset() {
        let tile = Rect::new(0, 0, 4000, 2000);
        let mx = Transform::new(Orientation::MX, 0, 4000);
        assert_eq!(mx.apply_rect(&tile), Rect::new(0, 2000, 4000, 4000));
        let my = Transform::new(Orientation::MY, 8000, 0);
        assert_eq!(my.apply_rect(&tile), Rect::new(4000, 0, 8000, 2000));
        let r180 = Transform::new(Orientation::R180, 8000, 4000);
        assert_eq!(r180.apply_rect(&tile), Rect::new(4000, 2000, 8000, 4000));
    }

    #[test]
    fn composition_matches_applying_twice() {
        let orientations = [Orientation::R0, Orientation::MX, Orientation::MY, Orientation::R180];
        let p = Point::new(123, -45);
        for a in orientations {
            for b in orientations {
                let outer = Transform::new(a, 7, 11);
                let inner = Transform::new(b, -3, 5);
                assert_eq!(outer.compose(&inner).apply(p), outer.apply(inner.apply(p)));
            }
        }
    }
}
