// ==============================================================================
// lib.rs  leaf cells of the crest library
// ==============================================================================

use std::collections::BTreeMap;

use geom::{Cell, Coord, Layer, Rect};
use sg13g2::Tech;

pub mod bands;
pub mod ce2;
pub mod grid;
pub mod rdz;
pub mod router;
pub mod tnul;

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
    /// Gate area behind an input and drain area behind an output, in nm², for the router's antenna check.
    pub gate_area: i64,
    pub diffusion_area: i64,
}

/// A drawn row cell with its pins, in the port order of its schematic.
#[derive(Clone, Debug)]
pub struct RowCell {
    pub cell: Cell,
    pub width: Coord,
    pub height: Coord,
    pub pins: Vec<Pin>,
    /// width of a grid cell's columns as each widening cause is added, in nm;
    /// empty for a cell whose generator places its devices by coordinates
    pub widths: Vec<(&'static str, Coord)>,
    /// nets that cross the busiest cut between two columns of a grid cell,
    /// and the horizontal tracks of each routing layer
    pub routing: Option<(usize, usize)>,
}

pub type PinTracks = BTreeMap<String, Coord>;

/// A signal pin as drawn: name, direction, its Metal1 rectangle, and the gate and drain
/// areas behind it in nm².
pub type SignalPin<'a> = (&'a str, Direction, Rect, i64, i64);

/// Marks each signal's Metal1 rectangle as a pin with its label, and adds the two rails,
/// in the order given, which must be the schematic's.
pub fn pins(cell: &mut Cell, tech: &Tech, width: Coord, signals: &[SignalPin]) -> Vec<Pin> {
    let layers = sg13g2::devices::Layers::new(tech);
    let row = &tech.row;
    let mut pins = Vec::new();
    for &(name, direction, rect, gate_area, diffusion_area) in signals {
        cell.net_rect(layers.metal1_pin, rect, name);
        cell.label(layers.metal1_text, rect.centre(), name);
        pins.push(Pin { name: name.to_string(), direction, shapes: vec![(layers.metal1, rect)], gate_area, diffusion_area });
    }
    let half = row.rail_width / 2;
    for (name, y) in [("VDD", row.height), ("VSS", 0)] {
        let rail = Rect::new(0, y - half, width, y + half);
        pins.push(Pin { name: name.to_string(), direction: Direction::Inout, shapes: vec![(layers.metal1, rail)], gate_area: 0, diffusion_area: 0 });
    }
    pins
}

pub const CELLS: [&str; 3] = ["crt_ce2_x1", "crt_rdz_x2", "crt_tnul_x1"];

pub fn build(name: &str, tech: &Tech, sites: u32, tracks: &PinTracks) -> Result<RowCell, String> {
    let cell = match name {
        "crt_ce2_x1" => ce2::build(tech, sites)?,
        "crt_rdz_x2" => rdz::build(tech, sites)?,
        "crt_tnul_x1" => tnul::build(tech, sites, tracks)?,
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

#[cfg(test)]
mod tests {
    use super::*;

    fn tech() -> Tech {
        Tech::load(&Tech::pdk_dir().unwrap()).unwrap()
    }

    fn tracks(a: Coord, b: Coord, y: Coord) -> PinTracks {
        [("A".to_string(), a), ("B".to_string(), b), ("Y".to_string(), y)].into_iter().collect()
    }

    #[test]
    fn ce2_builds_on_its_tracks() {
        let cell = build("crt_ce2_x1", &tech(), 7, &tracks(480, 960, 2880)).unwrap();
        assert_eq!(cell.width, 7 * 480);
        let names: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ["A", "B", "Y", "VDD", "VSS"]);
    }

    #[test]
    fn ce2_is_the_same_every_time() {
        let tech = tech();
        let first = build("crt_ce2_x1", &tech, 7, &tracks(480, 960, 2880)).unwrap();
        let second = build("crt_ce2_x1", &tech, 7, &tracks(480, 960, 2880)).unwrap();
        assert_eq!(first.cell, second.cell);
    }

    #[test]
    fn a_track_next_to_the_pin_is_refused() {
        let error = build("crt_ce2_x1", &tech(), 7, &tracks(480, 1440, 2880)).unwrap_err();
        assert!(error.contains("pin B"), "{error}");
        let error = build("crt_ce2_x1", &tech(), 7, &tracks(480, 960, 2400)).unwrap_err();
        assert!(error.contains("pin Y"), "{error}");
    }

    #[test]
    fn missing_and_extra_tracks_are_refused() {
        let mut short = tracks(480, 960, 2880);
        short.remove("B");
        assert!(build("crt_ce2_x1", &tech(), 7, &short).unwrap_err().contains("no track for pin B"));
        let mut extra = tracks(480, 960, 2880);
        extra.insert("C".into(), 1920);
        assert!(build("crt_ce2_x1", &tech(), 7, &extra).unwrap_err().contains("pin C"));
    }

    #[test]
    fn too_few_sites_are_refused() {
        let error = build("crt_ce2_x1", &tech(), 6, &tracks(480, 960, 2400)).unwrap_err();
        assert!(error.contains("do not fit"), "{error}");
    }

    // hand figures: both input gates are 0.74 + 1.12 um wide and 0.13 um long; the
    // output drains run 0.34 um from gate to diffusion edge over the same widths
    #[test]
    fn antenna_areas_match_a_hand_calculation() {
        let cell = build("crt_ce2_x1", &tech(), 7, &tracks(480, 960, 2880)).unwrap();
        let pin = |name: &str| cell.pins.iter().find(|p| p.name == name).unwrap().clone();
        assert_eq!(pin("A").gate_area, 241_800);
        assert_eq!(pin("B").gate_area, 241_800);
        assert_eq!(pin("Y").diffusion_area, 632_400);
        assert_eq!(pin("Y").gate_area, 0);
    }

    // ------------------------------------------------------------------------
    // crt_tnul_x1
    // ------------------------------------------------------------------------

    fn tnul_tracks() -> PinTracks {
        [("D", 1440), ("GATE1", 2400), ("GATE2", 67200), ("Q", 71520)].into_iter().map(|(p, x)| (p.to_string(), x)).collect()
    }

    #[test]
    fn tnul_is_drawn_as_specified() {
        let tech = tech();
        let cell = build("crt_tnul_x1", &tech, 151, &tnul_tracks()).unwrap();
        let names: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ["D", "GATE1", "GATE2", "Q", "VDD", "VSS"]);

        // every storage net carries its label in the top cell
        for net in ["n1", "n2", "n3", "n4", "n5", "n6", "n7", "n8", "n9", "n10", "n11", "qs"]
            .into_iter()
            .chain(["h1", "h2", "h3", "h4", "h5", "h6", "h7", "h8", "h9", "h10", "h11", "h12"])
        {
            assert!(cell.cell.labels.iter().any(|l| l.text == net), "{net} has no label");
        }

        // rail-1 and rail-2 diffusions at least 3 um apart
        let activ = tech.layer("Activ.drawing");
        let rail = |nets: [&str; 2]| -> Vec<Rect> {
            cell.cell.on_layer(activ).filter(|s| s.net.as_deref().is_some_and(|n| nets.contains(&n))).map(|s| s.geometry.bbox()).collect()
        };
        let (one, two) = (rail(["nck1", "clk1"]), rail(["nck2", "clk2"]));
        assert!(!one.is_empty() && !two.is_empty());
        let nearest = one.iter().flat_map(|a| two.iter().map(move |b| a.gap(b))).fold(f64::MAX, f64::min);
        assert!(nearest >= 3000.0, "rail diffusions {nearest} nm apart");

        // the upper access point of every pin is free of Metal2 and Metal3
        let metal1_tracks = tech.tracks("Metal1").unwrap();
        for pin in cell.pins.iter().filter(|p| p.name != "VDD" && p.name != "VSS") {
            let rect = pin.shapes[0].1;
            let upper = metal1_tracks.at_or_above(rect.y1 - 145 - metal1_tracks.pitch) + metal1_tracks.pitch;
            let x = (rect.x0 + rect.x1) / 2;
            let landing = Rect::new(x - 145, upper - 145, x + 145, upper + 145);
            for layer in [tech.layer("Metal2.drawing"), tech.layer("Metal3.drawing")] {
                for shape in cell.cell.on_layer(layer) {
                    assert!(shape.geometry.bbox().gap(&landing) >= 210.0, "{} near the access point of pin {}", layer, pin.name);
                }
            }
        }
    }

    #[test]
    fn tnul_is_the_same_every_time() {
        let tech = tech();
        assert_eq!(build("crt_tnul_x1", &tech, 151, &tnul_tracks()).unwrap().cell, build("crt_tnul_x1", &tech, 151, &tnul_tracks()).unwrap().cell);
    }

    #[test]
    fn unknown_cell_is_refused() {
        assert!(build("crt_nosuch_x1", &tech(), 7, &PinTracks::new()).is_err());
    }

    #[test]
    fn every_metal1_shape_carries_a_net() {
        let tech = tech();
        let metal1 = tech.layer("Metal1.drawing");
        for cell in [build("crt_ce2_x1", &tech, 7, &tracks(480, 960, 2880)).unwrap(), rdz(&tech, 9, 480, 2880, 2400).unwrap()] {
            assert!(cell.cell.on_layer(metal1).all(|s| s.net.is_some()), "{}", cell.cell.name);
        }
    }

    // ------------------------------------------------------------------------
    // crt_rdz_x2
    // ------------------------------------------------------------------------

    fn rdz(tech: &Tech, sites: u32, a: Coord, oe: Coord, z: Coord) -> Result<RowCell, String> {
        let tracks = [("A".to_string(), a), ("OE".to_string(), oe), ("Z".to_string(), z)].into_iter().collect();
        build("crt_rdz_x2", tech, sites, &tracks)
    }

    fn rects(cell: &RowCell, layer: Layer) -> Vec<(Rect, String)> {
        cell.cell.on_layer(layer).map(|s| (s.geometry.bbox(), s.net.clone().unwrap_or_default())).collect()
    }

    #[test]
    fn rdz_builds_on_its_tracks() {
        let cell = rdz(&tech(), 9, 480, 2880, 2400).unwrap();
        assert_eq!(cell.width, 9 * 480);
        let names: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ["A", "OE", "Z", "VDD", "VSS"]);
    }

    #[test]
    fn rdz_is_the_same_every_time() {
        let tech = tech();
        assert_eq!(rdz(&tech, 9, 480, 2880, 2400).unwrap().cell, rdz(&tech, 9, 480, 2880, 2400).unwrap().cell);
    }

    #[test]
    fn rdz_refuses_a_track_next_to_the_pin() {
        let tech = tech();
        assert!(rdz(&tech, 9, 960, 2880, 2400).unwrap_err().contains("pin A"));
        assert!(rdz(&tech, 9, 480, 3360, 2400).unwrap_err().contains("pin OE"));
        assert!(rdz(&tech, 9, 480, 2880, 1920).unwrap_err().contains("pin Z"));
    }

    #[test]
    fn rdz_refuses_too_few_sites() {
        let error = rdz(&tech(), 8, 480, 2880, 2400).unwrap_err();
        assert!(error.contains("do not fit"), "{error}");
    }

    #[test]
    fn rdz_is_wider_only_on_request() {
        let tech = tech();
        let narrow = rdz(&tech, 9, 480, 2880, 2400).unwrap();
        let wide = rdz(&tech, 11, 480, 2880, 2400).unwrap();
        assert_eq!(wide.width, 11 * 480);
        let metal1 = tech.layer("Metal1.drawing");
        // everything but the rails, which start at the left edge
        let inner = |cell: &RowCell| -> Vec<(Rect, String)> {
            rects(cell, metal1).into_iter().filter(|(r, _)| r.x0 > 0).collect()
        };
        assert_eq!(inner(&narrow), inner(&wide));
    }

    // hand figures: A drives one N and one P gate, OE three N gates and one P
    // gate, all 0.13 um long; Z owns the 0.38 um of diffusion between the two
    // data gates on both rows
    #[test]
    fn rdz_antenna_areas_match_a_hand_calculation() {
        let cell = rdz(&tech(), 9, 480, 2880, 2400).unwrap();
        let pin = |name: &str| cell.pins.iter().find(|p| p.name == name).unwrap().clone();
        assert_eq!(pin("A").gate_area, 241_800);
        assert_eq!(pin("OE").gate_area, 434_200);
        assert_eq!(pin("Z").diffusion_area, 706_800);
        assert_eq!(pin("Z").gate_area, 0);
        assert_eq!(pin("A").diffusion_area, 0);
    }

    #[test]
    fn rdz_pins_reach_two_tracks_with_via_pads() {
        let tech = tech();
        let cell = rdz(&tech, 9, 480, 2880, 2400).unwrap();
        let metal1 = tech.layer("Metal1.drawing");
        let metal1_tracks = tech.tracks("Metal1").unwrap();
        let via = tech.nm("V1_a");
        let (half_width, half_height) = (via / 2 + tech.nm("V1_c1"), via / 2 + tech.nm("V1_c"));
        for (name, x) in [("A", 480), ("OE", 2880), ("Z", 2400)] {
            let pin = cell.pins.iter().find(|p| p.name == name).unwrap();
            let [(layer, rect)] = pin.shapes[..] else { panic!("pin {name} is not one rectangle") };
            assert_eq!(layer, metal1);
            let pads = (0..)
                .map(|k| metal1_tracks.offset + k * metal1_tracks.pitch)
                .take_while(|y| *y <= tech.row.height)
                .filter(|y| rect.encloses(&Rect::new(x - half_width, y - half_height, x + half_width, y + half_height)))
                .count();
            assert!(pads >= 2, "pin {name} covers {pads} via pads");
            assert!([rect.x0, rect.y0, rect.x1, rect.y1].iter().all(|v| v % tech.grid() == 0));
        }
    }

    // shapes of one net may lie closer, since other shapes of the net can fill
    // the gap; the kit's deck judges those
    fn assert_nets_apart(cell: &RowCell, layer: Layer, space: Coord) {
        let shapes = rects(cell, layer);
        for (i, (a, net_a)) in shapes.iter().enumerate() {
            for (b, net_b) in shapes[i + 1..].iter().filter(|(_, net)| net != net_a) {
                let gap = a.gap(b);
                assert!(gap >= space as f64, "{net_a} {a:?} and {net_b} {b:?} are {gap} nm apart");
            }
        }
    }

    #[test]
    fn rdz_nets_keep_their_spacing() {
        let tech = tech();
        let cell = rdz(&tech, 9, 480, 2880, 2400).unwrap();
        assert_nets_apart(&cell, tech.layer("Metal1.drawing"), tech.nm("M1_b"));
        assert_nets_apart(&cell, tech.layer("GatPoly.drawing"), tech.nm("Gat_b"));
    }
}
