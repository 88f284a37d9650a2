// ==============================================================================
// cell.rs  cells, instances, arrays and libraries
// ==============================================================================

use std::collections::BTreeMap;

use crate::shapes::{Geometry, Label, Layer, Point, Rect, Shape};
use crate::transform::Transform;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub cell: String,
    pub transform: Transform,
}

/// Columns step along `column_step` and rows along `row_step`, both from the origin of the transform.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct InstanceArray {
    pub cell: String,
    pub transform: Transform,
    pub columns: u16,
    pub rows: u16,
    pub column_step: Point,
    pub row_step: Point,
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
    pub arrays: Vec<InstanceArray>,
}

impl Cell {
    pub fn new(name: &str) -> Self {
        Cell { name: name.to_string(), ..Default::default() }
    }

    pub fn rect(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, geometry: Geometry::Rect(rect), net: None });
    }

    pub fn net_rect(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.shapes.push(Shape { layer, geometry: Geometry::Rect(rect), net: Some(net.to_string()) });
    }

    pub fn polygon(&mut self, layer: Layer, points: Vec<Point>, net: Option<&str>) {
        self.shapes.push(Shape { layer, geometry: Geometry::Polygon(points), net: net.map(str::to_string) });
    }

    pub fn path(&mut self, layer: Layer, points: Vec<Point>, width: i64, extension: i64, net: Option<&str>) {
        let geometry = Geometry::Path { points, width, extension };
        self.shapes.push(Shape { layer, geometry, net: net.map(str::to_string) });
    }

    pub fn label(&mut self, layer: Layer, at: Point, text: &str) {
        self.labels.push(Label { layer, at, text: text.to_string() });
    }

    pub fn place(&mut self, cell: &str, transform: Transform) {
        self.instances.push(Instance { cell: cell.to_string(), transform });
    }

    pub fn array(&mut self, array: InstanceArray) {
        self.arrays.push(array);
    }

    pub fn on_layer(&self, layer: Layer) -> impl Iterator<Item = &Shape> {
        self.shapes.iter().filter(move |s| s.layer == layer)
    }

    /// Bounding box of the cell's own shapes, without its instances.
    pub fn own_bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|s| s.geometry.bbox()).reduce(|a, b| a.union(&b))
    }

    /// Net names of the cell's shapes and labels.
    pub fn nets(&self) -> Vec<String> {
        let mut nets: Vec<String> = self.shapes.iter().filter_map(|s| s.net.clone()).collect();
        nets.extend(self.labels.iter().map(|l| l.text.clone()));
        nets.sort();
        nets.dedup();
        nets
    }

    /// SPICE folds case, so two nets that differ only in case would be joined in every netlist.
    pub fn check_net_names(&self) -> Result<(), String> {
        check_case_clash(&self.name, self.nets().iter().map(String::as_str))
    }
}

pub fn check_case_clash<'a>(owner: &str, names: impl Iterator<Item = &'a str>) -> Result<(), String> {
    let mut folded: BTreeMap<String, &str> = BTreeMap::new();
    for name in names {
        if let Some(other) = folded.insert(name.to_ascii_lowercase(), name) {
            if other != name {
                return Err(format!("{owner}: nets '{other}' and '{name}' differ only in case"));
            }
        }
    }
    Ok(())
}

#[derive(Clone, Debug, Default)]
pub struct Library {
    pub name: String,
    pub cells: Vec<Cell>,
}

impl Library {
    pub fn new(name: &str) -> Self {
        Library { name: name.to_string(), cells: Vec::new() }
    }

    pub fn add(&mut self, cell: Cell) {
        self.cells.push(cell);
    }

    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|c| c.name == name)
    }

    /// Every referenced cell must be in the library, and every cell must pass its net-name check.
    pub fn check(&self) -> Result<(), String> {
        for cell in &self.cells {
            cell.check_net_names()?;
            let refs = cell.instances.iter().map(|i| &i.cell).chain(cell.arrays.iter().map(|a| &a.cell));
            for name in refs {
                if self.cell(name).is_none() {
                    return Err(format!("{}: instance of missing cell '{name}'", cell.name));
                }
            }
        }
        Ok(())
    }

    /// Bounding box of a cell with everything placed in it.
    pub fn bbox(&self, name: &str) -> Result<Option<Rect>, String> {
        Ok(self.flatten(name)?.iter().map(|s| s.geometry.bbox()).reduce(|a, b| a.union(&b)))
    }

    /// Shapes of `name` and everything below it, in the top cell's coordinates.
    pub fn flatten(&self, name: &str) -> Result<Vec<Shape>, String> {
        let cell = self.cell(name).ok_or_else(|| format!("no cell '{name}'"))?;
        let mut out = cell.shapes.clone();
        let mut placed: Vec<(String, Transform)> =
            cell.instances.iter().map(|i| (i.cell.clone(), i.transform)).collect();
        for array in &cell.arrays {
            for row in 0..array.rows as i64 {
                for column in 0..array.columns as i64 {
                    let mut t = array.transform;
                    t.offset.x += column * array.column_step.x + row * array.row_step.x;
                    t.offset.y += column * array.column_step.y + row * array.row_step.y;
                    placed.push((array.cell.clone(), t));
                }
            }
        }
        for (child, t) in placed {
            for shape in self.flatten(&child)? {
                out.push(transform_shape(&shape, &t));
            }
        }
        Ok(out)
    }
}

pub fn transform_shape(shape: &Shape, t: &Transform) -> Shape {
    let geometry = match &shape.geometry {
        Geometry::Rect(r) => Geometry::Rect(t.apply_rect(r)),
        Geometry::Polygon(points) => Geometry::Polygon(points.iter().map(|p| t.apply(*p)).collect()),
        Geometry::Path { points, width, extension } => Geometry::Path {
            points: points.iter().map(|p| t.apply(*p)).collect(),
            width: *width,
            extension: *extension,
        },
    };
    Shape { layer: shape.layer, geometry, net: shape.net.clone() }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::transform::Orientation;

    fn leaf() -> Cell {
        let mut cell = Cell::new("leaf");
        cell.net_rect(Layer::new(8, 0), Rect::new(0, 0, 100, 50), "A");
        cell
    }

    #[test]
    fn arrays_place_every_copy() {
        let mut top = Cell::new("top");
        top.array(InstanceArray {
            cell: "leaf".into(),
            transform: Transform::new(10, 20, Orientation::R0),
            columns: 3,
            rows: 2,
            column_step: Point::new(480, 0),
            row_step: Point::new(0, 3780),
        });
        let mut library = Library::new("test");
        library.add(leaf());
        library.add(top);
        let shapes = library.flatten("top").unwrap();
        let mut origins: Vec<(i64, i64)> =
            shapes.iter().map(|s| { let b = s.geometry.bbox(); (b.x0, b.y0) }).collect();
        origins.sort();
        assert_eq!(origins, vec![(10, 20), (10, 3800), (490, 20), (490, 3800), (970, 20), (970, 3800)]);
    }

    #[test]
    fn mirrored_instance_flips_its_shapes() {
        let mut top = Cell::new("top");
        top.place("leaf", Transform::new(0, 3780, Orientation::MX));
        let mut library = Library::new("test");
        library.add(leaf());
        library.add(top);
        let shapes = library.flatten("top").unwrap();
        assert_eq!(shapes[0].geometry.bbox(), Rect::new(0, 3730, 100, 3780));
        assert_eq!(shapes[0].net.as_deref(), Some("A"));
    }

    #[test]
    fn bounding_box_covers_turned_instances() {
        let mut top = Cell::new("top");
        top.place("leaf", Transform::new(0, 0, Orientation::R90));
        top.place("leaf", Transform::new(1000, 0, Orientation::R0));
        let mut library = Library::new("test");
        library.add(leaf());
        library.add(top);
        assert_eq!(library.bbox("top").unwrap(), Some(Rect::new(-50, 0, 1100, 100)));
        assert_eq!(library.bbox("leaf").unwrap(), Some(Rect::new(0, 0, 100, 50)));
        assert!(library.bbox("nothere").is_err());
    }

    #[test]
    fn missing_child_is_an_error() {
        let mut top = Cell::new("top");
        top.place("nothere", Transform::identity());
        let mut library = Library::new("test");
        library.add(top);
        assert!(library.check().is_err());
    }

    #[test]
    fn nets_differing_only_in_case_are_rejected() {
        let mut cell = Cell::new("latch");
        cell.net_rect(Layer::new(8, 0), Rect::new(0, 0, 10, 10), "q");
        cell.label(Layer::new(8, 25), Point::new(0, 0), "Q");
        let error = cell.check_net_names().unwrap_err();
        assert!(error.contains("'Q'") && error.contains("'q'"), "{error}");

        let mut good = Cell::new("latch");
        good.net_rect(Layer::new(8, 0), Rect::new(0, 0, 10, 10), "qs");
        good.label(Layer::new(8, 25), Point::new(0, 0), "Q");
        assert!(good.check_net_names().is_ok());
    }

    #[test]
    fn gds_writer_refuses_a_case_clash() {
        let mut cell = Cell::new("latch");
        cell.net_rect(Layer::new(8, 0), Rect::new(0, 0, 10, 10), "n1");
        cell.net_rect(Layer::new(8, 0), Rect::new(20, 0, 30, 10), "N1");
        let mut library = Library::new("test");
        library.add(cell);
        assert!(crate::gds::to_bytes(&library).is_err());
    }
}
