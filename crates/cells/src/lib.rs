// ==============================================================================
// lib.rs  leaf cells of the crest library
// ==============================================================================

use std::collections::BTreeMap;

use geom::{Cell, Coord, Layer, Rect};
use sg13g2::Tech;

pub mod ce2;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Debug)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub shapes: Vec<(Layer, Rect)>,
}

/// A drawn row cell with its pins, in the port order of its schematic.
#[derive(Clone, Debug)]
pub struct RowCell {
    pub cell: Cell,
    pub width: Coord,
    pub height: Coord,
    pub pins: Vec<Pin>,
}

pub type PinTracks = BTreeMap<String, Coord>;

pub const CELLS: [&str; 1] = ["crt_ce2_x1"];

pub fn build(name: &str, tech: &Tech, sites: u32, tracks: &PinTracks) -> Result<RowCell, String> {
    let cell = match name {
        "crt_ce2_x1" => ce2::build(tech, sites)?,
        _ => return Err(format!("no generator for cell {name}")),
    };
    check_tracks(&cell, tracks)?;
    cell.cell.check_net_names()?;
    Ok(cell)
}

/// Every signal pin must have a shape on its stated Metal1 track, and every stated pin must exist.
pub fn check_tracks(cell: &RowCell, tracks: &PinTracks) -> Result<(), String> {
    let name = &cell.cell.name;
    for pin in cell.pins.iter().filter(|p| p.name != "VDD" && p.name != "VSS") {
        let x = *tracks.get(&pin.name).ok_or_else(|| format!("{name}: the spec gives no track for pin {}", pin.name))?;
        if !pin.shapes.iter().any(|(_, r)| r.x0 < x && x < r.x1) {
            return Err(format!("{name}: pin {} does not cover its track at x = {x} nm", pin.name));
        }
    }
    for track in tracks.keys() {
        if !cell.pins.iter().any(|p| &p.name == track) {
            return Err(format!("{name}: the spec places pin {track}, which the cell does not have"));
        }
    }
    Ok(())
}
