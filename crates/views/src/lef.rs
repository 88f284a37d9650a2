// ==============================================================================
// lef.rs  LEF abstract of a row cell
// ==============================================================================

use std::fmt::Write;

use cells::{Direction, RowCell};
use geom::{Coord, Geometry, Layer, Rect};

fn um(value: Coord) -> String {
    let text = format!("{:.3}", value as f64 / 1000.0);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" { "0".to_string() } else { text.to_string() }
}

/// nm² as um², to the 0.0001 um² that the kit's LEF uses.
fn area(value: i64) -> String {
    let text = format!("{:.4}", value as f64 / 1e6);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

fn rect_line(out: &mut String, r: &Rect) {
    writeln!(out, "        RECT {} {} {} {} ;", um(r.x0), um(r.y0), um(r.x1), um(r.y1)).unwrap();
}

/// Routing layers that a cell may draw on, by drawing layer and LEF name.
pub struct MetalLayer {
    pub drawing: Layer,
    pub name: &'static str,
    /// false where every shape is an obstruction, pin nets' too
    pub pins: bool,
}

/// A row cell's MACRO, with pins in `ports` order and every other metal shape as OBS.
pub fn write_macro(cell: &RowCell, ports: &[String], metals: &[MetalLayer]) -> Result<String, String> {
    let name = &cell.cell.name;
    let mut out = String::new();
    writeln!(out, "MACRO {name}").unwrap();
    writeln!(out, "  CLASS CORE ;").unwrap();
    writeln!(out, "  ORIGIN 0 0 ;").unwrap();
    writeln!(out, "  FOREIGN {name} 0 0 ;").unwrap();
    writeln!(out, "  SIZE {} BY {} ;", um(cell.width), um(cell.height)).unwrap();
    writeln!(out, "  SYMMETRY X Y ;").unwrap();
    writeln!(out, "  SITE CoreSite ;").unwrap();

    let mut pin_nets = Vec::new();
    for port in ports {
        let pin = cell.pins.iter().find(|p| &p.name == port)
            .ok_or_else(|| format!("{name}: port {port} of the schematic has no pin in the layout"))?;
        let (direction, usage) = match (pin.direction, pin.name.as_str()) {
            (_, "VDD") => ("INOUT", "POWER"),
            (_, "VSS") => ("INOUT", "GROUND"),
            (Direction::Input, _) => ("INPUT", "SIGNAL"),
            (Direction::Output, _) => ("OUTPUT", "SIGNAL"),
            (Direction::Inout, _) => ("INOUT", "SIGNAL"),
        };
        writeln!(out, "  PIN {}", pin.name).unwrap();
        writeln!(out, "    DIRECTION {direction} ;").unwrap();
        writeln!(out, "    USE {usage} ;").unwrap();
        if usage != "SIGNAL" {
            writeln!(out, "    SHAPE ABUTMENT ;").unwrap();
        }
        if pin.gate_area > 0 {
            writeln!(out, "    ANTENNAMODEL OXIDE1 ;").unwrap();
            writeln!(out, "      ANTENNAGATEAREA {} LAYER Metal1 ;", area(pin.gate_area)).unwrap();
        }
        if pin.diffusion_area > 0 {
            writeln!(out, "    ANTENNADIFFAREA {} LAYER Metal1 ;", area(pin.diffusion_area)).unwrap();
        }
        // every piece of the pin's net, so that no metal is left outside PIN and OBS
        writeln!(out, "    PORT").unwrap();
        for metal in metals.iter().filter(|m| m.pins) {
            let mut shapes: Vec<Rect> = pin.shapes.iter().filter(|(l, _)| *l == metal.drawing).map(|(_, r)| *r).collect();
            for shape in cell.cell.on_layer(metal.drawing) {
                let rect = shape.geometry.bbox();
                if shape.net.as_deref() == Some(pin.name.as_str()) && !shapes.contains(&rect) {
                    if !matches!(shape.geometry, Geometry::Rect(_)) {
                        return Err(format!("{name}: pin {} has a non-rectangular Metal shape", pin.name));
                    }
                    shapes.push(rect);
                }
            }
            if !shapes.is_empty() {
                writeln!(out, "      LAYER {} ;", metal.name).unwrap();
                for r in &shapes {
                    rect_line(&mut out, r);
                }
            }
        }
        writeln!(out, "    END").unwrap();
        writeln!(out, "  END {}", pin.name).unwrap();
        pin_nets.push(pin.name.clone());
    }
    for pin in &cell.pins {
        if !ports.contains(&pin.name) {
            return Err(format!("{name}: pin {} is not a port of the schematic", pin.name));
        }
    }

    // metal of inner nets
    let mut obstructions = String::new();
    for metal in metals {
        let mut rects: Vec<Rect> = Vec::new();
        for shape in cell.cell.on_layer(metal.drawing) {
            if metal.pins && shape.net.as_ref().is_some_and(|n| pin_nets.contains(n)) {
                continue;
            }
            match &shape.geometry {
                Geometry::Rect(r) => rects.push(*r),
                _ => return Err(format!("{name}: a non-rectangular {} shape cannot be written as OBS", metal.name)),
            }
        }
        if !rects.is_empty() {
            writeln!(obstructions, "    LAYER {} ;", metal.name).unwrap();
            for r in &rects {
                rect_line(&mut obstructions, r);
            }
        }
    }
    if !obstructions.is_empty() {
        writeln!(out, "  OBS").unwrap();
        out.push_str(&obstructions);
        writeln!(out, "  END").unwrap();
    }
    writeln!(out, "END {name}").unwrap();
    Ok(out)
}

pub fn write_library(macros: &[String]) -> String {
    let mut out = String::new();
    writeln!(out, "# Generated by crest build from the cell generators; do not edit.").unwrap();
    writeln!(out, "VERSION 5.7 ;").unwrap();
    writeln!(out, "BUSBITCHARS \"[]\" ;").unwrap();
    writeln!(out, "DIVIDERCHAR \"/\" ;").unwrap();
    writeln!(out).unwrap();
    for m in macros {
        out.push_str(m);
        writeln!(out).unwrap();
    }
    writeln!(out, "END LIBRARY").unwrap();
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn micron_formatting() {
        assert_eq!(um(3360), "3.36");
        assert_eq!(um(-220), "-0.22");
        assert_eq!(um(0), "0");
        assert_eq!(um(4005), "4.005");
        assert_eq!(area(241_800), "0.2418");
        assert_eq!(area(632_400), "0.6324");
    }
}
