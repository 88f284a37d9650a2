// ==============================================================================
// bands.rs  Metal2 and Metal3 clear of the power grid's rail stacks
// ==============================================================================

use geom::{Cell, Coord};
use sg13g2::Tech;

// The platform's power grid drops a via stack on both rails under every
// TopMetal1 stripe, wherever a stripe falls over the cell. Its shapes reach
// this far from the rail line (pdngen on a test floorplan of the ihp-sg13g2
// platform), and a cell's own Metal2 and Metal3 keep the layer's space from them.
pub const STACK_REACH: [(&str, Coord); 2] = [("Metal2", 145), ("Metal3", 100)];

fn reach(layer: &str) -> Result<Coord, String> {
    STACK_REACH.iter().find(|(name, _)| *name == layer).map(|(_, r)| *r).ok_or_else(|| format!("no rail stack reach is known on {layer}"))
}

/// Lowest and highest y that a shape on `layer` may reach inside a row cell.
pub fn band(tech: &Tech, layer: &str) -> Result<(Coord, Coord), String> {
    let clear = reach(layer)? + tech.nm("Mn_b");
    Ok((clear, tech.row.height - clear))
}

/// Every Metal2 and Metal3 shape of `cell` lies inside its layer's band.
pub fn check(cell: &Cell, tech: &Tech) -> Result<(), String> {
    let boundary = cell.on_layer(tech.layer("prBoundary.boundary")).map(|s| s.geometry.bbox()).next();
    match boundary {
        Some(frame) if frame.y0 == 0 && frame.y1 == tech.row.height => {}
        Some(frame) => return Err(format!("{}: boundary {frame:?} is not one row high", cell.name)),
        None => return Err(format!("{}: no prBoundary, so the rails cannot be placed", cell.name)),
    }
    let mut faults = Vec::new();
    for (layer_name, _) in STACK_REACH {
        let layer = tech.layer(&format!("{layer_name}.drawing"));
        let (low, high) = band(tech, layer_name)?;
        for shape in cell.shapes.iter().filter(|s| s.layer.layer == layer.layer) {
            let rect = shape.geometry.bbox();
            if rect.y0 < low || rect.y1 > high {
                faults.push(format!("{layer_name} of {} at {rect:?} leaves y = {low} to {high} nm", shape.net.as_deref().unwrap_or("no net")));
            }
        }
    }
    if faults.is_empty() {
        Ok(())
    } else {
        Err(format!("{}: {}", cell.name, faults.join("; ")))
    }
}

// ------------------------------------------------------------------------------
// Tests
// ------------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use geom::Rect;

    fn tech() -> Tech {
        Tech::load(&Tech::pdk_dir().unwrap()).unwrap()
    }

    /// An empty row cell four sites wide, with its rails and boundary.
    fn frame(tech: &Tech) -> Cell {
        let mut cell = Cell::new("crt_test_x1");
        sg13g2::devices::row_frame(&mut cell, tech, 4 * tech.row.site_width).unwrap();
        cell
    }

    #[test]
    fn bands_are_the_platform_figures() {
        let tech = tech();
        assert_eq!(band(&tech, "Metal2").unwrap(), (355, 3425));
        assert_eq!(band(&tech, "Metal3").unwrap(), (310, 3470));
        assert!(band(&tech, "Metal4").is_err());
    }

    // A row cell with one shape of each layer at the edge of its band passes,
    // and fails with the shape 5 nm past that edge, toward either rail.
    #[test]
    fn a_shape_moved_into_a_band_fails() {
        let tech = tech();
        for (layer_name, _) in STACK_REACH {
            let layer = tech.layer(&format!("{layer_name}.drawing"));
            let (low, high) = band(&tech, layer_name).unwrap();
            for (y0, y1, passes) in [(low, low + 200, true), (low - 5, low + 195, false), (high - 200, high, true), (high - 195, high + 5, false)] {
                let mut cell = frame(&tech);
                cell.net_rect(layer, Rect::new(200, y0, 1200, y1), "a");
                assert_eq!(check(&cell, &tech).is_ok(), passes, "{layer_name} from {y0} to {y1}");
            }
        }
    }

    #[test]
    fn a_cell_off_the_row_fails() {
        let tech = tech();
        let mut drawn = frame(&tech);
        let boundary = tech.layer("prBoundary.boundary");
        drawn.shapes.retain(|s| s.layer != boundary);
        assert!(check(&drawn, &tech).unwrap_err().contains("no prBoundary"));
        drawn.rect(boundary, Rect::new(0, 0, 3360, 7560));
        assert!(check(&drawn, &tech).unwrap_err().contains("not one row high"));
    }
}
