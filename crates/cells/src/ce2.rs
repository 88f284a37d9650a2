// ==============================================================================
// ce2.rs  crt_ce2_x1, two-input C-element with keeper
// ==============================================================================

use geom::{Cell, Coord, Point, Rect};
use sg13g2::devices::{contact_column, contact_strap, poly_contact, row_frame, Layers, Rules};
use sg13g2::Tech;

use crate::{Direction, RowCell};

// ------------------------------------------------------------------------------
// Device sizes, as in the schematic
// ------------------------------------------------------------------------------

const NMOS_WIDTH: Coord = 740;
const PMOS_WIDTH: Coord = 1120;
const KEEPER_WIDTH: Coord = 150;
const KEEPER_LENGTH: Coord = 500;

pub const NAME: &str = "crt_ce2_x1";

// Columns left to right, on both diffusions (N shown, P alike):
//   VSS |A| n1 |B| x |keeper Y| VSS |x| Y
pub fn build(tech: &Tech, sites: u32) -> Result<RowCell, String> {
    let rules = Rules::new(tech);
    let layers = Layers::new(tech);
    let row = &tech.row;
    let width = sites as Coord * row.site_width;
    let mut cell = Cell::new(NAME);
    row_frame(&mut cell, tech, width)?;

    let cont = rules.cont_size;
    let gate = rules.gate_width;
    let pad = cont + 2 * rules.poly_over_cont;

    // ------------------------------------------------------------------------
    // Rows of the cell
    // ------------------------------------------------------------------------

    // gates keep their endcap off the taps and their distance from the pSD
    // edges, with 20 nm to spare
    let clearance = rules.gate_to_activ + rules.gate_endcap;
    let n_bottom = (row.tap_half_height + clearance).max(row.tap_psd_half_height + tech.nm("pSD_j")) + 20;
    let n_top = n_bottom + NMOS_WIDTH;
    let p_top = (row.height - row.tap_half_height - clearance).min(row.psd_top - tech.nm("pSD_i")) - 20;
    let p_bottom = p_top - PMOS_WIDTH;
    if p_bottom < row.nwell_bottom + tech.nm("NW_c") || n_top > row.nwell_bottom - tech.nm("NW_d") {
        return Err(format!("{NAME}: diffusions do not fit the kit's well edges"));
    }

    // two Metal1 tracks across the gap between the diffusions
    let lower = n_top + rules.poly_cont_to_activ + 20;
    let upper = lower + cont + rules.metal1_space;
    if upper + cont + rules.poly_cont_to_activ > p_bottom {
        return Err(format!("{NAME}: no room for two poly contact rows"));
    }

    // ------------------------------------------------------------------------
    // Columns of the cell
    // ------------------------------------------------------------------------

    // Set so that the Y strap is centred on the 2.88 um track; the other columns
    // follow from the rules, and the track check catches any drift.
    let activ_left: Coord = 290;
    let rail_cont = activ_left + rules.activ_over_cont;
    let gate_a = rail_cont + cont + rules.cont_to_gate;
    // room between A and B for B's pad on the left of its gate
    let gate_b = gate_a + rules.gate_space + pad;
    let x_cont = gate_b + gate + rules.cont_to_gate;
    let neck_left = x_cont + cont + rules.activ_over_cont;
    let gate_keeper = neck_left + rules.gate_to_activ;
    let neck_right = gate_keeper + KEEPER_LENGTH + rules.gate_to_activ;
    let inner_rail_cont = neck_right + rules.activ_over_cont;
    let gate_x = inner_rail_cont + cont + rules.cont_to_gate;
    let y_cont = gate_x + gate + rules.cont_to_gate;
    let activ_right = y_cont + cont + rules.activ_over_cont;
    if activ_right + rules.activ_space / 2 > width {
        return Err(format!("{NAME}: {activ_right} nm of devices do not fit {sites} sites"));
    }

    // ------------------------------------------------------------------------
    // Diffusions, narrowed under the keeper
    // ------------------------------------------------------------------------

    let n_neck_top = n_bottom + KEEPER_WIDTH;
    let p_neck_bottom = p_top - KEEPER_WIDTH;
    let n_activ = vec![
        Point::new(activ_left, n_bottom),
        Point::new(activ_left, n_top),
        Point::new(neck_left, n_top),
        Point::new(neck_left, n_neck_top),
        Point::new(neck_right, n_neck_top),
        Point::new(neck_right, n_top),
        Point::new(activ_right, n_top),
        Point::new(activ_right, n_bottom),
    ];
    let p_activ = vec![
        Point::new(activ_left, p_bottom),
        Point::new(activ_left, p_top),
        Point::new(activ_right, p_top),
        Point::new(activ_right, p_bottom),
        Point::new(neck_right, p_bottom),
        Point::new(neck_right, p_neck_bottom),
        Point::new(neck_left, p_neck_bottom),
        Point::new(neck_left, p_bottom),
    ];
    cell.polygon(layers.activ, n_activ, None);
    cell.polygon(layers.activ, p_activ, None);

    // ------------------------------------------------------------------------
    // Gates, each running from the N endcap to the P endcap
    // ------------------------------------------------------------------------

    let poly_bottom = n_bottom - rules.gate_endcap;
    let poly_top = p_top + rules.gate_endcap;
    for (x, length, net) in [(gate_a, gate, "A"), (gate_b, gate, "B"), (gate_keeper, KEEPER_LENGTH, "Y"), (gate_x, gate, "x")] {
        cell.net_rect(layers.gatpoly, Rect::new(x, poly_bottom, x + length, poly_top), net);
    }

    // pads: A and B reach left of their gates, the keeper is wide enough,
    // and x reaches left so that its metal clears the Y strap
    let a_pad = poly_contact(&rules, Point::new(gate_a + gate - pad + rules.poly_over_cont, lower));
    let b_pad = poly_contact(&rules, Point::new(gate_b + gate - pad + rules.poly_over_cont, lower));
    let keeper_pad = poly_contact(&rules, Point::new(gate_keeper + (KEEPER_LENGTH - cont) / 2, lower));
    let x_pad_cut = Rect::new(gate_x - cont, upper, gate_x, upper + cont);
    let x_pad = (x_pad_cut, Rect::new(x_pad_cut.x0 - rules.poly_over_cont, upper - rules.poly_over_cont, gate_x + gate, upper + cont + rules.poly_over_cont));
    for ((cut, poly), net) in [(a_pad, "A"), (b_pad, "B"), (keeper_pad, "Y"), (x_pad, "x")] {
        cell.net_rect(layers.gatpoly, poly, net);
        cell.net_rect(layers.cont, cut, net);
    }

    // ------------------------------------------------------------------------
    // Diffusion contacts and straps
    // ------------------------------------------------------------------------

    let strap = |cell: &mut Cell, x: Coord, y0: Coord, y1: Coord, net: &str| -> Rect {
        let cuts = contact_column(&rules, x, y0, y1);
        for cut in &cuts {
            cell.net_rect(layers.cont, *cut, net);
        }
        contact_strap(&rules, &cuts).expect("diffusion too short for a contact")
    };
    let half_rail = row.rail_width / 2;
    for x in [rail_cont, inner_rail_cont] {
        let n = strap(&mut cell, x, n_bottom, n_top, "VSS");
        let p = strap(&mut cell, x, p_bottom, p_top, "VDD");
        cell.net_rect(layers.metal1, Rect::new(n.x0, 0, n.x1, n.y1), "VSS");
        cell.net_rect(layers.metal1, Rect::new(p.x0, p.y0, p.x1, row.height - half_rail), "VDD");
    }
    let x_n = strap(&mut cell, x_cont, n_bottom, n_top, "x");
    let x_p = strap(&mut cell, x_cont, p_bottom, p_top, "x");
    let y_n = strap(&mut cell, y_cont, n_bottom, n_top, "Y");
    let y_p = strap(&mut cell, y_cont, p_bottom, p_top, "Y");
    let x_strap = x_n.union(&x_p);
    let y_strap = y_n.union(&y_p);
    cell.net_rect(layers.metal1, x_strap, "x");
    cell.net_rect(layers.metal1, y_strap, "Y");

    // ------------------------------------------------------------------------
    // Metal1 across the gap
    // ------------------------------------------------------------------------

    let end = rules.metal1_end_over_cont;
    let x_link = Rect::new(x_strap.x0, upper, x_pad.0.x1 + end, upper + cont);
    let y_link = Rect::new(keeper_pad.0.x0 - end, lower, y_strap.x1, lower + cont);
    cell.net_rect(layers.metal1, x_link, "x");
    cell.net_rect(layers.metal1, y_link, "Y");

    // input pads, tall enough for a via and wide enough to cover a track
    let pad_bottom = lower - end;
    let pad_top = upper + cont;
    let a_metal = Rect::new(a_pad.0.x0 - 120, pad_bottom, a_pad.0.x1, pad_top);
    let b_metal = Rect::new(b_pad.0.x0 - 120, pad_bottom, b_pad.0.x1, pad_top);
    cell.net_rect(layers.metal1, a_metal, "A");
    cell.net_rect(layers.metal1, b_metal, "B");

    // ------------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------------

    let input_gate = (NMOS_WIDTH + PMOS_WIDTH) * gate;
    let output_drain = (activ_right - gate_x - gate) * (NMOS_WIDTH + PMOS_WIDTH);
    let signals = [
        ("A", Direction::Input, a_metal, input_gate, 0),
        ("B", Direction::Input, b_metal, input_gate, 0),
        ("Y", Direction::Output, y_strap, 0, output_drain),
    ];
    let pins = crate::pins(&mut cell, tech, width, &signals);

    Ok(RowCell { cell, width, height: row.height, pins, widths: Vec::new(), routing: None })
}
