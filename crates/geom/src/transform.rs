// ==============================================================================
// transform.rs  the eight orientations and placement transforms
// ==============================================================================

use crate::shapes::{Point, Rect};

/// GDS order: mirror about the x axis first, then rotate counter-clockwise.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Orientation {
    R0,
    R90,
    R180,
    R270,
    MX,
    MXR90,
    MY,
    MYR90,
}

impl Orientation {
    pub const ALL: [Orientation; 8] = [
        Orientation::R0,
        Orientation::R90,
        Orientation::R180,
        Orientation::R270,
        Orientation::MX,
        Orientation::MXR90,
        Orientation::MY,
        Orientation::MYR90,
    ];

    /// Reflection about x and rotation in degrees, as GDS STRANS and ANGLE hold them.
    pub fn gds(self) -> (bool, i32) {
        match self {
            Orientation::R0 => (false, 0),
            Orientation::R90 => (false, 90),
            Orientation::R180 => (false, 180),
            Orientation::R270 => (false, 270),
            Orientation::MX => (true, 0),
            Orientation::MXR90 => (true, 90),
            Orientation::MY => (true, 180),
            Orientation::MYR90 => (true, 270),
        }
    }

    pub fn apply(self, p: Point) -> Point {
        let (mirror, angle) = self.gds();
        let q = if mirror { Point::new(p.x, -p.y) } else { p };
        match angle {
            0 => q,
            90 => Point::new(-q.y, q.x),
            180 => Point::new(-q.x, -q.y),
            _ => Point::new(q.y, -q.x),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Transform {
    pub offset: Point,
    pub orientation: Orientation,
}

impl Transform {
    pub fn new(x: i64, y: i64, orientation: Orientation) -> Self {
        Transform { offset: Point::new(x, y), orientation }
    }

    pub fn identity() -> Self {
        Transform::new(0, 0, Orientation::R0)
    }

    pub fn apply(&self, p: Point) -> Point {
        let q = self.orientation.apply(p);
        Point::new(q.x + self.offset.x, q.y + self.offset.y)
    }

    pub fn apply_rect(&self, r: &Rect) -> Rect {
        let a = self.apply(Point::new(r.x0, r.y0));
        let b = self.apply(Point::new(r.x1, r.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn orientations_move_a_point_as_gds_does() {
        let p = Point::new(3, 1);
        let expected = [
            (Orientation::R0, Point::new(3, 1)),
            (Orientation::R90, Point::new(-1, 3)),
            (Orientation::R180, Point::new(-3, -1)),
            (Orientation::R270, Point::new(1, -3)),
            (Orientation::MX, Point::new(3, -1)),
            (Orientation::MXR90, Point::new(1, 3)),
            (Orientation::MY, Point::new(-3, 1)),
            (Orientation::MYR90, Point::new(-1, -3)),
        ];
        for (orientation, q) in expected {
            assert_eq!(orientation.apply(p), q, "{orientation:?}");
        }
    }

    #[test]
    fn the_eight_orientations_are_distinct() {
        let p = Point::new(5, 2);
        let mut seen: Vec<Point> = Orientation::ALL.iter().map(|o| o.apply(p)).collect();
        seen.sort();
        seen.dedup();
        assert_eq!(seen.len(), 8);
    }

    #[test]
    fn transform_offsets_after_turning() {
        let t = Transform::new(100, 200, Orientation::MX);
        assert_eq!(t.apply_rect(&Rect::new(0, 0, 10, 20)), Rect::new(100, 180, 110, 200));
    }
}
