// ==============================================================================
// shapes.rs  points, rectangles, layers and shapes in nanometres
// ==============================================================================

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

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub layer: i16,
    pub datatype: i16,
}

impl Layer {
    pub const fn new(layer: i16, datatype: i16) -> Self {
        Layer { layer, datatype }
    }
}

impl std::fmt::Display for Layer {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "{}/{}", self.layer, self.datatype)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Coord,
    pub y0: Coord,
    pub x1: Coord,
    pub y1: Coord,
}

impl Rect {
    pub fn new(xa: Coord, ya: Coord, xb: Coord, yb: Coord) -> Self {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    pub fn centred(cx: Coord, cy: Coord, width: Coord, height: Coord) -> Self {
        Rect::new(cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height)
    }

    pub fn width(&self) -> Coord {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Coord {
        self.y1 - self.y0
    }

    pub fn centre(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grow(&self, dx: Coord, dy: Coord) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn moved(&self, dx: Coord, dy: Coord) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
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

    /// True where the two touch or overlap, so that they are one piece of metal.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
            && !((self.x0 == other.x1 || other.x0 == self.x1) && (self.y0 == other.y1 || other.y0 == self.y1))
    }

    pub fn contains(&self, p: Point) -> bool {
        self.x0 <= p.x && p.x <= self.x1 && self.y0 <= p.y && p.y <= self.y1
    }

    pub fn encloses(&self, inner: &Rect) -> bool {
        self.x0 <= inner.x0 && self.y0 <= inner.y0 && inner.x1 <= self.x1 && inner.y1 <= self.y1
    }

    pub fn corners(&self) -> [Point; 4] {
        [
            Point::new(self.x0, self.y0),
            Point::new(self.x0, self.y1),
            Point::new(self.x1, self.y1),
            Point::new(self.x1, self.y0),
        ]
    }

    /// Euclidean gap between two rectangles, zero where they touch or overlap.
    pub fn gap(&self, other: &Rect) -> f64 {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0) as f64;
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0) as f64;
        (dx * dx + dy * dy).sqrt()
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Geometry {
    Rect(Rect),
    Polygon(Vec<Point>),
    Path { points: Vec<Point>, width: Coord, extension: Coord },
}

impl Geometry {
    pub fn bbox(&self) -> Rect {
        match self {
            Geometry::Rect(r) => *r,
            Geometry::Polygon(points) => points_bbox(points),
            Geometry::Path { points, width, extension } => {
                let half = width / 2;
                points_bbox(points).grow(half.max(*extension), half.max(*extension))
            }
        }
    }
}

pub fn points_bbox(points: &[Point]) -> Rect {
    let x0 = points.iter().map(|p| p.x).min().unwrap_or(0);
    let y0 = points.iter().map(|p| p.y).min().unwrap_or(0);
    let x1 = points.iter().map(|p| p.x).max().unwrap_or(0);
    let y1 = points.iter().map(|p| p.y).max().unwrap_or(0);
    Rect::new(x0, y0, x1, y1)
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub geometry: Geometry,
    pub net: Option<String>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub at: Point,
    pub text: String,
}
