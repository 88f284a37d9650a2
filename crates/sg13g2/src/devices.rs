// ==============================================================================
// devices.rs  row frame, contacts and gate pads on SG13G2
// ==============================================================================

use geom::builders::{cut_array, CutRule};
use geom::{Cell, Coord, Layer, Point, Rect};

use crate::kit::Tech;

/// Rule values that the cell builders use, in nm, under the deck's own names.
#[derive(Clone, Copy, Debug)]
pub struct Rules {
    pub grid: Coord,
    pub activ_width: Coord,
    pub activ_space: Coord,
    pub activ_extension: Coord,
    pub gate_width: Coord,
    pub gate_space: Coord,
    pub gate_endcap: Coord,
    pub gate_to_activ: Coord,
    pub cont_size: Coord,
    pub cont_space: Coord,
    pub activ_over_cont: Coord,
    pub poly_over_cont: Coord,
    pub poly_cont_to_activ: Coord,
    pub cont_to_gate: Coord,
    pub metal1_width: Coord,
    pub metal1_space: Coord,
    pub metal1_end_over_cont: Coord,
    pub metal1_area_nm2: i64,
}

impl Rules {
    pub fn new(tech: &Tech) -> Rules {
        Rules {
            grid: tech.nm("grid"),
            activ_width: tech.nm("Act_a"),
            activ_space: tech.nm("Act_b"),
            activ_extension: tech.nm("Act_c"),
            gate_width: tech.nm("Gat_a"),
            gate_space: tech.nm("Gat_b"),
            gate_endcap: tech.nm("Gat_c"),
            gate_to_activ: tech.nm("Gat_d"),
            cont_size: tech.nm("Cnt_a"),
            cont_space: tech.nm("Cnt_b"),
            activ_over_cont: tech.nm("Cnt_c"),
            poly_over_cont: tech.nm("Cnt_d"),
            poly_cont_to_activ: tech.nm("Cnt_e"),
            cont_to_gate: tech.nm("Cnt_f"),
            metal1_width: tech.nm("M1_a"),
            metal1_space: tech.nm("M1_b"),
            metal1_end_over_cont: tech.nm("M1_c1"),
            metal1_area_nm2: (tech.rules["M1_d"] * 1e6).round() as i64,
        }
    }

    /// Contacts on Activ, spaced and enclosed by the deck's values.
    pub fn activ_contacts(&self) -> CutRule {
        CutRule { size: self.cont_size, space: self.cont_space, enclosure: self.activ_over_cont, grid: self.grid }
    }
}

/// Kit layers that the cells draw on.
#[derive(Clone, Copy, Debug)]
pub struct Layers {
    pub activ: Layer,
    pub gatpoly: Layer,
    pub cont: Layer,
    pub nwell: Layer,
    pub psd: Layer,
    pub metal1: Layer,
    pub metal1_pin: Layer,
    pub metal1_text: Layer,
    pub boundary: Layer,
}

impl Layers {
    pub fn new(tech: &Tech) -> Layers {
        Layers {
            activ: tech.layer("Activ.drawing"),
            gatpoly: tech.layer("GatPoly.drawing"),
            cont: tech.layer("Cont.drawing"),
            nwell: tech.layer("NWell.drawing"),
            psd: tech.layer("pSD.drawing"),
            metal1: tech.layer("Metal1.drawing"),
            metal1_pin: tech.layer("Metal1.pin"),
            metal1_text: tech.layer("Metal1.text"),
            boundary: tech.layer("prBoundary.boundary"),
        }
    }
}

// ------------------------------------------------------------------------------
// Row frame
// ------------------------------------------------------------------------------

/// Rails, tap strips, NWell and pSD of a row cell `width` wide, placed as in the kit's inverter.
pub fn row_frame(cell: &mut Cell, tech: &Tech, width: Coord) -> Result<(), String> {
    let row = &tech.row;
    if width <= 0 || width % row.site_width != 0 {
        return Err(format!("{}: width {width} nm is not a whole number of sites", cell.name));
    }
    let layers = Layers::new(tech);
    let rules = Rules::new(tech);
    let height = row.height;
    let half_rail = row.rail_width / 2;

    // rails
    let vss = Rect::new(0, -half_rail, width, half_rail);
    let vdd = Rect::new(0, height - half_rail, width, height + half_rail);
    for (rect, net) in [(vss, "VSS"), (vdd, "VDD")] {
        cell.net_rect(layers.metal1, rect, net);
        cell.net_rect(layers.metal1_pin, rect, net);
        cell.label(layers.metal1_text, rect.centre(), net);
    }

    // tap strips, p+ under VSS and n+ under VDD
    let half_tap = row.tap_half_height;
    let vss_tap = Rect::new(0, -half_tap, width, half_tap);
    let vdd_tap = Rect::new(0, height - half_tap, width, height + half_tap);
    cell.net_rect(layers.activ, vss_tap, "VSS");
    cell.net_rect(layers.activ, vdd_tap, "VDD");
    let cont = rules.cont_size;
    let mut x = row.tap_contact_offset;
    while x + cont + rules.activ_over_cont <= width {
        cell.net_rect(layers.cont, Rect::new(x, -cont / 2, x + cont, cont / 2), "VSS");
        cell.net_rect(layers.cont, Rect::new(x, height - cont / 2, x + cont, height + cont / 2), "VDD");
        x += row.tap_contact_pitch;
    }

    // wells and implant
    cell.rect(layers.nwell, Rect::new(-row.nwell_overhang, row.nwell_bottom, width + row.nwell_overhang, row.nwell_top));
    cell.rect(layers.psd, Rect::new(-row.psd_overhang, row.psd_bottom, width + row.psd_overhang, row.psd_top));
    let tap_psd = row.tap_psd_half_height;
    cell.rect(layers.psd, Rect::new(-row.tap_psd_overhang, -tap_psd, width + row.tap_psd_overhang, tap_psd));

    cell.rect(layers.boundary, Rect::new(0, 0, width, height));
    Ok(())
}

// ------------------------------------------------------------------------------
// Contacts and pads
// ------------------------------------------------------------------------------

/// One column of contacts on Activ between `y0` and `y1`, its left edge at `x0`.
pub fn contact_column(rules: &Rules, x0: Coord, y0: Coord, y1: Coord) -> Vec<Rect> {
    let region = Rect::new(x0 - rules.activ_over_cont, y0, x0 + rules.cont_size + rules.activ_over_cont, y1);
    cut_array(&region, &rules.activ_contacts())
}

/// Metal1 over a column of contacts, extended at both ends as the deck asks.
pub fn contact_strap(rules: &Rules, cuts: &[Rect]) -> Option<Rect> {
    let span = cuts.iter().copied().reduce(|a, b| a.union(&b))?;
    Some(span.grow(0, rules.metal1_end_over_cont))
}

/// A poly contact whose lower left corner is `at`, with its poly pad.
pub fn poly_contact(rules: &Rules, at: Point) -> (Rect, Rect) {
    let cut = Rect::new(at.x, at.y, at.x + rules.cont_size, at.y + rules.cont_size);
    (cut, cut.grow(rules.poly_over_cont, rules.poly_over_cont))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rules() -> Rules {
        Rules {
            grid: 5,
            activ_width: 150,
            activ_space: 210,
            activ_extension: 230,
            gate_width: 130,
            gate_space: 180,
            gate_endcap: 180,
            gate_to_activ: 70,
            cont_size: 160,
            cont_space: 180,
            activ_over_cont: 70,
            poly_over_cont: 70,
            poly_cont_to_activ: 140,
            cont_to_gate: 110,
            metal1_width: 160,
            metal1_space: 180,
            metal1_end_over_cont: 50,
            metal1_area_nm2: 90_000,
        }
    }

    #[test]
    fn contact_column_fits_the_diffusion() {
        let r = rules();
        assert_eq!(contact_column(&r, 0, 450, 1190).len(), 2);
        assert_eq!(contact_column(&r, 0, 2240, 3360).len(), 3);
        // one nm short of room for three
        assert_eq!(contact_column(&r, 0, 2240, 2240 + 979).len(), 2);
        for cut in contact_column(&r, 0, 450, 1190) {
            assert!(cut.y0 >= 450 + 70 && cut.y1 <= 1190 - 70);
        }
    }

    #[test]
    fn strap_covers_its_contacts_with_end_extension() {
        let r = rules();
        let cuts = contact_column(&r, 0, 450, 1190);
        let strap = contact_strap(&r, &cuts).unwrap();
        for cut in &cuts {
            assert!(strap.encloses(cut));
        }
        assert_eq!(cuts[0].y0 - strap.y0, 50);
        assert!(contact_strap(&r, &[]).is_none());
    }

    #[test]
    fn poly_pad_encloses_its_cut() {
        let (cut, pad) = poly_contact(&rules(), Point::new(100, 100));
        assert_eq!(pad, cut.grow(70, 70));
        assert_eq!(cut.width(), 160);
    }
}
