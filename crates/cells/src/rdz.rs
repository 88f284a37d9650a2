// ==============================================================================
// rdz.rs  crt_rdz_x2, three-state column read-out driver
// ==============================================================================

use geom::builders::snap_up;
use geom::{Cell, Coord, Point, Rect};
use sg13g2::devices::{contact_column, contact_strap, poly_contact, row_frame, Layers, Rules};
use sg13g2::Tech;

use crate::{Direction, RowCell};

// ------------------------------------------------------------------------------
// Device sizes, as in the schematic
// ------------------------------------------------------------------------------

const NMOS_WIDTH: Coord = 740;
const PMOS_WIDTH: Coord = 1120;

pub const NAME: &str = "crt_rdz_x2";

/// Least sideways offset between two corners `rise` apart in y that keeps them `space` apart.
fn corner_offset(space: Coord, rise: Coord, grid: Coord) -> Coord {
    if rise >= space {
        return 0;
    }
    let offset = ((space * space - rise * rise) as f64).sqrt().ceil() as Coord;
    snap_up(offset, grid)
}

// Columns left to right, on the N row (the P row has oen where N has OE):
//   VSS |A| an   gap   VSS |OE| n1 |an| Z |an| n2 |OE| VSS |OE| oen
// The enable gates are split between the rows. OE joins its gates in a channel
// under the N row, oen crosses over Z above the P contacts, and an leaves the
// stage through the gap between the rows.
pub fn build(tech: &Tech, sites: u32) -> Result<RowCell, String> {
    let rules = Rules::new(tech);
    let layers = Layers::new(tech);
    let row = &tech.row;
    let width = sites as Coord * row.site_width;
    let mut cell = Cell::new(NAME);
    row_frame(&mut cell, tech, width)?;
    let tracks = tech.tracks("Metal1")?;

    let cont = rules.cont_size;
    let gate = rules.gate_width;
    let wire = rules.metal1_width;
    let space = rules.metal1_space;
    let end = rules.metal1_end_over_cont;
    let enclosure = rules.activ_over_cont;
    let pad_over = rules.poly_over_cont;
    let to_gate = rules.cont_to_gate;
    let cont_to_activ = rules.poly_cont_to_activ;
    let endcap = rules.gate_endcap;
    let rail_space = tech.nm("M1_e");
    let via_width = tech.nm("V1_a") + 2 * tech.nm("V1_c1");
    let via_height = tech.nm("V1_a") + 2 * tech.nm("V1_c");
    let half_rail = row.rail_width / 2;
    let site = row.site_width;
    let fail = |what: &str| Err(format!("{NAME}: {what}"));

    // ------------------------------------------------------------------------
    // Rows of the cell
    // ------------------------------------------------------------------------

    // The N row sits as high as the NWell allows, so that the OE gate contacts
    // fit under it and OE can cross the cell above the VSS rail.
    let low_cut = half_rail + space;
    let n_bottom = low_cut + cont + cont_to_activ;
    let n_top = n_bottom + NMOS_WIDTH;
    let p_top = row.psd_top - tech.nm("pSD_i");
    let p_bottom = p_top - PMOS_WIDTH;
    if n_bottom < row.tap_psd_half_height + tech.nm("pSD_j")
        || low_cut - pad_over < row.tap_half_height + rules.gate_to_activ
        || n_top > row.nwell_bottom - tech.nm("NW_d")
        || n_top > row.psd_bottom - tech.nm("pSD_j")
        || p_bottom < row.nwell_bottom + tech.nm("NW_c")
        || p_top + endcap + rules.gate_to_activ > row.height - row.tap_half_height
    {
        return fail("diffusions do not fit the kit's well and implant edges");
    }

    // long Metal1 runs beside a rail keep the wide-metal space
    let oe_wire = (half_rail + rail_space, half_rail + rail_space + wire);
    let oen_lane = (row.height - half_rail - rail_space - wire, row.height - half_rail - rail_space);

    // gap between the rows: oen contacts high, the an wire under them
    let upper_cut = p_bottom - cont_to_activ - cont;
    let an_wire = (upper_cut - space - wire, upper_cut - space);
    let an_cut = n_top + cont_to_activ;
    if an_cut >= an_wire.1 || n_top + endcap + rules.gate_space > upper_cut - pad_over {
        return fail("no room for the gate contacts between the rows");
    }

    // OE2 reaches OE6 by a poly bar under the VSS contacts between them
    let bar = (n_bottom - rules.gate_to_activ - gate, n_bottom - rules.gate_to_activ);
    if n_bottom - bar.0 < endcap {
        return fail("the OE bar leaves too short an endcap");
    }

    // spans open to diffusion contacts, by column kind
    let strap_span = |span: (Coord, Coord)| -> Result<(Coord, Coord), String> {
        let cuts = contact_column(&rules, 0, span.0 - enclosure, span.1 + enclosure);
        let strap = contact_strap(&rules, &cuts).ok_or_else(|| format!("{NAME}: no room for a diffusion contact"))?;
        Ok((strap.y0, strap.y1))
    };
    let n_span = (n_bottom + enclosure, (n_top - enclosure).min(an_wire.0 - space - end));
    let p_span = (upper_cut + cont + space + end, p_top - enclosure);
    let z_n_span = (oe_wire.1 + space + end, n_top - enclosure);
    let z_p_span = (p_bottom + enclosure, oen_lane.0 - space - end);
    let n_strap = strap_span(n_span)?;

    // pins reach two Metal1 tracks, each with room for a via pad
    let pin_span = |floor: Coord| -> (Coord, Coord) {
        let first = tracks.at_or_above(floor + via_height / 2);
        (first - via_height / 2, first + tracks.pitch + via_height / 2)
    };
    let a_span = pin_span(n_strap.1 + space);
    let z_span = pin_span(an_cut + cont + space);
    let oe_span = (oe_wire.0, pin_span(oe_wire.0).1);
    let vdd_a_span = (a_span.1 + space + end, p_top - enclosure);
    if z_span.1 + space > oen_lane.0 || oe_span.1 + space > upper_cut {
        return fail("pins do not fit between the wires");
    }

    // ------------------------------------------------------------------------
    // Columns of the cell
    // ------------------------------------------------------------------------

    // the A pin ends a space short of the an strap and is centred on a track
    let a_pin_reach = enclosure + cont + to_gate + gate + to_gate - space;
    let a_track = snap_up((rules.activ_space / 2 + a_pin_reach).max(space / 2 + via_width) - via_width / 2, site);
    let a_left = a_track + via_width / 2 - a_pin_reach;
    let vss_a = a_left + enclosure;
    let gate_a = vss_a + cont + to_gate;
    let an_cont = gate_a + gate + to_gate;
    let a_right = an_cont + cont + enclosure;

    let stage_left = a_right + rules.activ_space;
    let vss_left = stage_left + enclosure;
    let gate_oe_left = vss_left + cont + to_gate;

    // n1 is long: the OE pad under the row must clear the VSS strap and the an
    // endcap, and the an contact must clear the oen riser at its corner
    let under_pad = space + end + cont + pad_over;
    let an_pad_back = under_pad - to_gate - gate;
    let an_metal_back = an_pad_back - pad_over + end;
    let riser_edge = vss_left + cont + space + wire;
    let corner = corner_offset(space, upper_cut - an_cut - cont, rules.grid);
    let mut gate_an_left = (gate_oe_left + gate + rules.activ_extension)
        .max(vss_left + cont + under_pad + rules.gate_space)
        .max(gate_oe_left + gate + rules.gate_space + an_pad_back)
        .max(riser_edge + corner + an_metal_back);

    // the Z pin covers the Z strap and sits on a track
    let z_track = snap_up(gate_an_left + gate + to_gate + cont - via_width / 2, site);
    gate_an_left += (z_track - via_width / 2 - gate_an_left - gate - to_gate).max(0);
    let z_cont = gate_an_left + gate + to_gate;
    let gate_an_right = z_cont + cont + to_gate;

    // n2 is long for the OE pad under the row, and the OE pin needs a track
    let oe_track = snap_up(z_cont + cont + space + via_width / 2, site);
    let gate_oe_right = (gate_an_right + gate + rules.activ_extension)
        .max(gate_an_right + gate + rules.gate_space + under_pad - to_gate - gate)
        .max(oe_track + via_width / 2 + space - to_gate - gate);
    let vss_right = gate_oe_right + gate + to_gate;
    let gate_oe2 = vss_right + cont + to_gate;
    let oen_cont = gate_oe2 + gate + to_gate;
    let stage_right = oen_cont + cont + enclosure;
    if stage_right + rules.activ_space / 2 > width {
        return Err(format!("{NAME}: {stage_right} nm of devices do not fit {sites} sites"));
    }

    // ------------------------------------------------------------------------
    // Diffusions
    // ------------------------------------------------------------------------

    for (left, right) in [(a_left, a_right), (stage_left, stage_right)] {
        cell.rect(layers.activ, Rect::new(left, n_bottom, right, n_top));
        cell.rect(layers.activ, Rect::new(left, p_bottom, right, p_top));
    }

    // ------------------------------------------------------------------------
    // Gates
    // ------------------------------------------------------------------------

    let n_end = n_bottom - endcap;
    let p_end = p_top + endcap;
    let under = low_cut - pad_over;
    let upper = upper_cut - pad_over;
    let gates = [
        (gate_a, n_end, p_end, "A"),
        (gate_oe_left, under, n_top + endcap, "OE"),
        (gate_oe_left, upper, p_end, "oen"),
        (gate_an_left, n_end, p_end, "an"),
        (gate_an_right, n_end, p_end, "an"),
        (gate_oe_right, under, n_top + endcap, "OE"),
        (gate_oe_right, upper, p_end, "oen"),
        (gate_oe2, bar.0, p_end, "OE"),
    ];
    for (x, y0, y1, net) in gates {
        cell.net_rect(layers.gatpoly, Rect::new(x, y0, x + gate, y1), net);
    }

    // an gates joined under the Z strap, OE6 and OE2 under the VSS strap
    let an_cut_x = z_cont - space - end - cont;
    let an_bridge = Rect::new(gate_an_left + gate, an_cut - pad_over, gate_an_right, an_cut - pad_over + gate);
    cell.net_rect(layers.gatpoly, an_bridge, "an");
    cell.net_rect(layers.gatpoly, Rect::new(gate_oe_right, bar.0, gate_oe2 + gate, bar.1), "OE");

    // pads: the A pad under its pin, OE pads under the N row, oen pads
    // outward of their gates so that they clear the an pad
    let a_pin_right = an_cont - space;
    let a_cut_y = (n_top + cont_to_activ).max(a_span.0 + end);
    let pads = [
        (Point::new(a_pin_right - cont, a_cut_y), "A"),
        (Point::new(vss_left + cont + space + end, low_cut), "OE"),
        (Point::new(vss_right - space - end - cont, low_cut), "OE"),
        (Point::new(gate_oe_left + gate - pad_over - cont, upper_cut), "oen"),
        (Point::new(gate_oe_right + pad_over, upper_cut), "oen"),
        (Point::new(an_cut_x, an_cut), "an"),
    ];
    let mut cuts = Vec::new();
    for (at, net) in pads {
        let (cut, poly) = poly_contact(&rules, at);
        cell.net_rect(layers.gatpoly, poly, net);
        cell.net_rect(layers.cont, cut, net);
        cuts.push(cut);
    }
    let [a_cut, oe_left_cut, oe_right_cut, _, oen_right_cut, an_pad_cut] = cuts[..] else {
        unreachable!("one cut per pad");
    };
    if gate_oe2 - (oen_right_cut.x1 + pad_over) < rules.gate_space || a_cut.x1 + pad_over < gate_a {
        return fail("gate pads collide");
    }

    // ------------------------------------------------------------------------
    // Diffusion contacts and straps
    // ------------------------------------------------------------------------

    let column = |cell: &mut Cell, x: Coord, span: (Coord, Coord), net: &str| -> Result<Rect, String> {
        let cuts = contact_column(&rules, x, span.0 - enclosure, span.1 + enclosure);
        for cut in &cuts {
            cell.net_rect(layers.cont, *cut, net);
        }
        contact_strap(&rules, &cuts).ok_or_else(|| format!("{NAME}: no room for a contact at x = {x} nm"))
    };
    let top_rail = row.height - half_rail;
    for x in [vss_a, vss_left, vss_right] {
        let strap = column(&mut cell, x, n_span, "VSS")?;
        cell.net_rect(layers.metal1, Rect::new(strap.x0, 0, strap.x1, strap.y1), "VSS");
    }
    for (x, span) in [(vss_a, vdd_a_span), (vss_left, p_span), (vss_right, p_span)] {
        let strap = column(&mut cell, x, span, "VDD")?;
        cell.net_rect(layers.metal1, Rect::new(strap.x0, strap.y0, strap.x1, top_rail), "VDD");
    }
    let mut straps = Vec::new();
    for (x, n, p, net) in [(an_cont, n_span, p_span, "an"), (z_cont, z_n_span, z_p_span, "Z"), (oen_cont, n_span, p_span, "oen")] {
        let strap = column(&mut cell, x, n, net)?.union(&column(&mut cell, x, p, net)?);
        cell.net_rect(layers.metal1, strap, net);
        straps.push(strap);
    }
    let [an_strap, z_strap, oen_strap] = straps[..] else {
        unreachable!("three output straps");
    };

    // ------------------------------------------------------------------------
    // Metal1 wiring
    // ------------------------------------------------------------------------

    // OE under the N row
    let oe_left = oe_left_cut.grow(end, 0);
    let oe_right = oe_right_cut.grow(end, 0);
    cell.net_rect(layers.metal1, oe_left, "OE");
    cell.net_rect(layers.metal1, oe_right, "OE");
    cell.net_rect(layers.metal1, Rect::new(oe_left.x0, oe_wire.0, oe_right.x1, oe_wire.1), "OE");

    // an from its pad across the gap to the A inverter
    let an_metal = an_pad_cut.grow(end, 0);
    cell.net_rect(layers.metal1, an_metal, "an");
    cell.net_rect(layers.metal1, Rect::new(an_strap.x0, an_wire.0, an_metal.x1, an_wire.1), "an");

    // oen rises on both sides of Z, crosses above it and leaves to the right
    let riser_left = Rect::new(riser_edge - wire, upper_cut, riser_edge, oen_lane.1);
    let riser_right = Rect::new(vss_right - space - wire, upper_cut, vss_right - space, oen_lane.1);
    let oen_left = Rect::new(gate_oe_left + gate - pad_over - cont - end, upper_cut, riser_left.x1, upper_cut + cont);
    cell.net_rect(layers.metal1, oen_left, "oen");
    cell.net_rect(layers.metal1, riser_left, "oen");
    cell.net_rect(layers.metal1, riser_right, "oen");
    cell.net_rect(layers.metal1, Rect::new(riser_left.x0, oen_lane.0, riser_right.x1, oen_lane.1), "oen");
    cell.net_rect(layers.metal1, Rect::new(riser_right.x0, upper_cut, oen_strap.x1, upper_cut + cont), "oen");
    if an_metal.x0 - riser_left.x1 < corner || oen_right_cut.x0 - riser_right.x0 < end {
        return fail("oen risers crowd the contacts");
    }

    // ------------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------------

    let a_pin = Rect::new(a_pin_right - via_width, a_span.0, a_pin_right, a_span.1);
    let oe_pin = Rect::new(oe_track - via_width / 2, oe_span.0, oe_track + via_width / 2, oe_span.1);
    let z_pin = Rect::new(z_track - via_width / 2, z_span.0, z_track + via_width / 2, z_span.1);
    if !z_pin.encloses(&Rect::new(z_strap.x0, z_span.0, z_strap.x1, z_span.1))
        || z_pin.x0 - riser_left.x1 < space
        || riser_right.x0 - z_pin.x1 < space
        || oe_pin.x0 - z_strap.x1 < space
    {
        return fail("pins crowd the wires around them");
    }

    let input_gate = (NMOS_WIDTH + PMOS_WIDTH) * gate;
    let enable_gate = (3 * NMOS_WIDTH + PMOS_WIDTH) * gate;
    let output_drain = (gate_an_right - gate_an_left - gate) * (NMOS_WIDTH + PMOS_WIDTH);
    let signals = [
        ("A", Direction::Input, a_pin, input_gate, 0),
        ("OE", Direction::Input, oe_pin, enable_gate, 0),
        ("Z", Direction::Output, z_pin, 0, output_drain),
    ];
    for &(name, _, rect, _, _) in &signals {
        cell.net_rect(layers.metal1, rect, name);
    }
    let pins = crate::pins(&mut cell, tech, width, &signals);

    Ok(RowCell { cell, width, height: row.height, pins, widths: Vec::new(), routing: None })
}
