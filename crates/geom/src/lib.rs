// ==============================================================================
// lib.rs  geometry core of the crest generator
// ==============================================================================

pub mod builders;
pub mod cell;
pub mod dump;
pub mod gds;
pub mod shapes;
pub mod transform;

pub use cell::{Cell, Instance, InstanceArray, Library};
pub use shapes::{Coord, Geometry, Label, Layer, Point, Rect, Shape};
pub use transform::{Orientation, Transform};
