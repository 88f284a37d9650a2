// ==============================================================================
// grid.rs  device grid for the larger row cells
// ==============================================================================

use std::collections::BTreeMap;

use geom::builders::snap_up;
use geom::{Cell, Coord, Point, Rect};
use sg13g2::devices::{contact_column, contact_strap, row_frame, Layers, Rules};
use sg13g2::Tech;

use crate::router::{Board, Level, Net, Piece, RouteRules, Router, Terminal};
use crate::{Direction, Pin, RowCell};

// ------------------------------------------------------------------------------
// Devices of the schematic
// ------------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub pmos: bool,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub width: Coord,
    pub length: Coord,
}

fn size_nm(word: &str, key: &str, line: &str) -> Result<Coord, String> {
    let value = word.strip_prefix(key).and_then(|v| v.strip_suffix('u')).ok_or_else(|| format!("'{line}': no {key} in um"))?;
    let um: f64 = value.parse().map_err(|_| format!("'{line}': {key} is not a number"))?;
    Ok((um * 1000.0).round() as Coord)
}

/// The kit MOS devices of `cell` in a SPICE file, in file order.
pub fn read_devices(text: &str, cell: &str) -> Result<Vec<Device>, String> {
    let mut inside = false;
    let mut devices = Vec::new();
    for line in text.lines().map(str::trim) {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first().map(|w| w.to_ascii_lowercase()) {
            Some(w) if w == ".subckt" => inside = words.get(1) == Some(&cell),
            Some(w) if w == ".ends" => inside = false,
            Some(w) if inside && w.starts_with('+') => return Err(format!("{cell}: continuation lines are not read: '{line}'")),
            Some(w) if inside && (w.starts_with('x') || w.starts_with('m')) => {
                let [name, drain, gate, source, _bulk, model, parameters @ ..] = words.as_slice() else {
                    return Err(format!("{cell}: short device line '{line}'"));
                };
                let pmos = match *model {
                    "sg13_lv_pmos" => true,
                    "sg13_lv_nmos" => false,
                    other => return Err(format!("{cell}: {name} uses {other}, which the grid does not draw")),
                };
                let find = |key: &str| parameters.iter().find(|p| p.starts_with(key)).ok_or_else(|| format!("'{line}': no {key}"));
                if let Ok(fingers) = find("ng=") {
                    if *fingers != "ng=1" {
                        return Err(format!("'{line}': the grid draws fingers as columns, so ng must be 1"));
                    }
                }
                let name = name.strip_prefix('X').or_else(|| name.strip_prefix('x')).unwrap_or(name);
                devices.push(Device {
                    name: name.to_string(),
                    pmos,
                    drain: drain.to_string(),
                    gate: gate.to_string(),
                    source: source.to_string(),
                    width: size_nm(find("w=")?, "w=", line)?,
                    length: size_nm(find("l=")?, "l=", line)?,
                });
            }
            _ => {}
        }
    }
    if devices.is_empty() {
        return Err(format!("no devices of {cell} were found"));
    }
    Ok(devices)
}

// ------------------------------------------------------------------------------
// Columns
// ------------------------------------------------------------------------------

/// What one column holds on one row: nothing, a gate, a contacted diffusion
/// or a diffusion shared by two gates without a contact.
#[derive(Clone, Debug, PartialEq)]
enum Entry {
    Empty,
    Gate(usize),
    Contact(String),
    Shared(String),
}

/// One row of a cell's description: "." is nothing, a device name a gate,
/// "~net" a shared diffusion without contact, any other word a contacted
/// diffusion of that net.
fn entry(word: &str, devices: &[Device], pmos: bool) -> Result<Entry, String> {
    if word == "." {
        return Ok(Entry::Empty);
    }
    if let Some(net) = word.strip_prefix('~') {
        return Ok(Entry::Shared(net.to_string()));
    }
    if word.starts_with('M') {
        let index = devices.iter().position(|d| d.name == word).ok_or_else(|| format!("column names {word}, which is not in the schematic"))?;
        if devices[index].pmos != pmos {
            return Err(format!("{word} is placed on the wrong row"));
        }
        return Ok(Entry::Gate(index));
    }
    Ok(Entry::Contact(word.to_string()))
}

#[derive(Clone, Debug)]
struct Row {
    pmos: bool,
    entries: Vec<Entry>,
}

// ------------------------------------------------------------------------------
// Geometry of the grid
// ------------------------------------------------------------------------------

/// Vertical plan of a grid cell, from the row template and the rules.
#[derive(Clone, Debug)]
pub struct Plan {
    pub n_base: Coord,
    pub p_top: Coord,
    pub tracks: Vec<Coord>,
    pub gap_tracks: Vec<usize>,
    pub strap_min: Coord,
    pub pad: Coord,
    pub metal1_pad: (Coord, Coord),
    /// least distance between a gate and a contact column, so that a via
    /// on one keeps its space from a wire on the other
    pub column_pitch: Coord,
}

impl Plan {
    pub fn new(tech: &Tech) -> Result<Plan, String> {
        let rules = Rules::new(tech);
        let row = &tech.row;
        let clearance = rules.gate_to_activ + rules.gate_endcap;
        let n_base = (row.tap_half_height + clearance).max(row.tap_psd_half_height + tech.nm("pSD_j")) + 20;
        let p_top = (row.height - row.tap_half_height - clearance).min(row.psd_top - tech.nm("pSD_i")) - 20;

        // Metal2 tracks on a 0.42 um pitch, half a pitch off the Metal1 pin
        // tracks, so that a pin's access point sits between two of them
        let metal2_pitch = tech.nm("Mn_a") + tech.nm("Mn_b") + 10;
        let first = metal2_pitch / 2;
        let mut tracks = Vec::new();
        let mut y = first;
        while y + first <= row.height {
            tracks.push(y);
            y += metal2_pitch;
        }
        let pad = rules.cont_size + 2 * rules.poly_over_cont;

        // A gate's Metal1 pad is a via pad, so that vias beside it keep their
        // space. The router's strap through the pad gives it its area.
        let via_width = tech.nm("V1_a") + 2 * tech.nm("V1_c");
        let metal1_pad = (via_width, tech.nm("V1_a") + 2 * tech.nm("V1_c1"));
        let column_pitch = half(via_width) + rules.metal1_space + half(rules.metal1_width);
        let strap_min = snap_up((rules.metal1_area_nm2 + rules.metal1_width - 1) / rules.metal1_width, rules.grid);

        // pads fit where they keep the contact's space from both rows
        let widest_n = 600;
        let widest_p = 640;
        let n_top = n_base + widest_n;
        let p_bottom = p_top - widest_p;
        let gap_tracks = tracks
            .iter()
            .enumerate()
            .filter(|(_, &y)| y - rules.cont_size / 2 >= n_top + rules.poly_cont_to_activ && y + rules.cont_size / 2 <= p_bottom - rules.poly_cont_to_activ)
            .map(|(j, _)| j)
            .collect();
        Ok(Plan { n_base, p_top, tracks, gap_tracks, strap_min, pad, metal1_pad, column_pitch })
    }
}

/// A cell on the grid, as its generator describes it.
pub struct Description<'a> {
    pub name: &'a str,
    pub schematic: &'a str,
    /// column by column, the NMOS row and the PMOS row
    pub columns: &'a [(&'a str, &'a str)],
    /// pins in port order with their direction, and the x of each pin's track
    pub pins: &'a [(&'a str, Direction)],
    pub tracks: &'a crate::PinTracks,
    pub sites: u32,
}

/// Causes that widen a grid cell beyond its device rules.
#[derive(Clone, Copy, Debug)]
struct Widening {
    pads: bool,
    via_pitch: bool,
    empty: bool,
    pins: bool,
}

impl Widening {
    const ALL: Widening = Widening { pads: true, via_pitch: true, empty: true, pins: true };

    /// The causes in the order in which the width table adds them.
    const STEPS: [(&'static str, Widening); 5] = [
        ("device rules", Widening { pads: false, via_pitch: false, empty: false, pins: false }),
        ("gate pads", Widening { pads: true, via_pitch: false, empty: false, pins: false }),
        ("via pitch", Widening { pads: true, via_pitch: true, empty: false, pins: false }),
        ("empty columns", Widening { pads: true, via_pitch: true, empty: true, pins: false }),
        ("pin tracks", Widening::ALL),
    ];
}

/// Contacted diffusion of one row, with its strap.
#[derive(Clone, Debug)]
struct Strap {
    column: usize,
    net: String,
    rect: Rect,
}

#[derive(Clone, Debug)]
struct GatePad {
    column: usize,
    net: String,
    centre: Point,
}

fn half(value: Coord) -> Coord {
    value / 2
}

pub fn build(tech: &Tech, description: &Description) -> Result<RowCell, String> {
    let name = description.name;
    let fail = |what: String| format!("{name}: {what}");
    let rules = Rules::new(tech);
    let layers = Layers::new(tech);
    let route_rules = RouteRules::from_tech(tech);
    let plan = Plan::new(tech)?;
    let row = &tech.row;
    let devices = read_devices(description.schematic, name).map_err(&fail)?;

    // ------------------------------------------------------------------------
    // Rows and their devices
    // ------------------------------------------------------------------------

    let mut rows = [Row { pmos: false, entries: Vec::new() }, Row { pmos: true, entries: Vec::new() }];
    for (index, (n, p)) in description.columns.iter().enumerate() {
        let n = entry(n, &devices, false).map_err(|e| fail(format!("column {index}: {e}")))?;
        let p = entry(p, &devices, true).map_err(|e| fail(format!("column {index}: {e}")))?;
        let gate = |e: &Entry| matches!(e, Entry::Gate(_));
        let diffusion = |e: &Entry| matches!(e, Entry::Contact(_) | Entry::Shared(_));
        if (gate(&n) && diffusion(&p)) || (diffusion(&n) && gate(&p)) || (index == 0 && n == Entry::Empty && p == Entry::Empty) {
            return Err(fail(format!("column {index} mixes a gate with a diffusion, or the cell begins with an empty column")));
        }
        rows[0].entries.push(n);
        rows[1].entries.push(p);
    }
    let columns = description.columns.len();

    // fingers share the schematic width equally
    let mut fingers: BTreeMap<usize, Coord> = BTreeMap::new();
    for row in &rows {
        for e in &row.entries {
            if let Entry::Gate(d) = e {
                *fingers.entry(*d).or_default() += 1;
            }
        }
    }
    for (index, device) in devices.iter().enumerate() {
        let count = fingers.get(&index).copied().ok_or_else(|| fail(format!("{} of the schematic has no column", device.name)))?;
        if device.width % (count * rules.grid) != 0 {
            return Err(fail(format!("{} cannot be split into {count} fingers on the grid", device.name)));
        }
    }
    let finger_width = |d: usize| devices[d].width / fingers[&d];

    // each gate sits between the diffusions of its drain and source
    let elements: Vec<Vec<usize>> = rows.iter().map(|r| (0..columns).filter(|&c| r.entries[c] != Entry::Empty).collect()).collect();
    for (r, row_elements) in elements.iter().enumerate() {
        let entries = &rows[r].entries;
        let row_name = if r == 0 { "NMOS" } else { "PMOS" };
        let first = row_elements.first().ok_or_else(|| fail(format!("the {row_name} row is empty")))?;
        let last = row_elements.last().unwrap();
        for end in [first, last] {
            if !matches!(entries[*end], Entry::Contact(_)) {
                return Err(fail(format!("the {row_name} row must begin and end with a contacted diffusion")));
            }
        }
        for (k, &c) in row_elements.iter().enumerate() {
            let net_of = |c: usize| match &entries[c] {
                Entry::Contact(n) | Entry::Shared(n) => Some(n.clone()),
                _ => None,
            };
            match &entries[c] {
                Entry::Gate(d) => {
                    let (left, right) = (net_of(row_elements[k - 1]), net_of(row_elements[k + 1]));
                    let device = &devices[*d];
                    let sides = [left.clone().unwrap_or_default(), right.clone().unwrap_or_default()];
                    let wanted = [device.drain.clone(), device.source.clone()];
                    let ok = (sides[0] == wanted[0] && sides[1] == wanted[1]) || (sides[0] == wanted[1] && sides[1] == wanted[0]);
                    if left.is_none() || right.is_none() || !ok {
                        return Err(fail(format!(
                            "{} at column {c} lies between {} and {}, not its drain {} and source {}",
                            device.name, sides[0], sides[1], device.drain, device.source
                        )));
                    }
                }
                Entry::Shared(net) => {
                    let gates = k > 0 && k + 1 < row_elements.len()
                        && matches!(entries[row_elements[k - 1]], Entry::Gate(_))
                        && matches!(entries[row_elements[k + 1]], Entry::Gate(_));
                    if !gates {
                        return Err(fail(format!("shared diffusion {net} at column {c} is not between two gates")));
                    }
                }
                _ => {}
            }
        }
    }

    // ------------------------------------------------------------------------
    // Column positions
    // ------------------------------------------------------------------------

    let cont = rules.cont_size;
    let to_gate = rules.cont_to_gate;
    let enclosure = rules.activ_over_cont;
    let length_of = |e: &Entry| match e {
        Entry::Gate(d) => devices[*d].length,
        _ => 0,
    };
    let width_of = |e: &Entry| match e {
        Entry::Gate(d) => finger_width(*d),
        _ => 0,
    };

    // A contact's diffusion is as tall as the narrower device beside it, and
    // never shorter than one contact. Beside a narrower device it stands out,
    // so that device's gate keeps the poly-to-Activ space from it.
    let contacted = cont + 2 * enclosure;
    let mut slot_height: BTreeMap<(usize, usize), Coord> = BTreeMap::new();
    for (r, row_elements) in elements.iter().enumerate() {
        for (k, &c) in row_elements.iter().enumerate() {
            if let Entry::Contact(_) = rows[r].entries[c] {
                let beside = [k.checked_sub(1), Some(k + 1).filter(|&k2| k2 < row_elements.len())];
                let narrowest = beside
                    .iter()
                    .flatten()
                    .map(|&k2| width_of(&rows[r].entries[row_elements[k2]]))
                    .filter(|&w| w > 0)
                    .min()
                    .unwrap_or(contacted);
                slot_height.insert((r, c), narrowest.max(contacted));
            }
        }
    }
    let distance = |r: usize, ca: usize, cb: usize, via_pitch: bool| -> Coord {
        let (a, b) = (&rows[r].entries[ca], &rows[r].entries[cb]);
        let dogbone = |contact: usize, gate: &Entry| slot_height[&(r, contact)] > width_of(gate);
        match (a, b) {
            (Entry::Contact(_), Entry::Gate(_)) | (Entry::Gate(_), Entry::Contact(_)) => {
                let (contact, gate) = if matches!(a, Entry::Contact(_)) { (ca, b) } else { (cb, a) };
                let clearance = if dogbone(contact, gate) { rules.gate_to_activ + enclosure } else { to_gate };
                let rule = half(cont) + clearance + half(length_of(a) + length_of(b));
                if via_pitch { rule.max(plan.column_pitch) } else { rule }
            }
            (Entry::Shared(_), Entry::Gate(_)) | (Entry::Gate(_), Entry::Shared(_)) => half(rules.gate_space) + half(length_of(a) + length_of(b)),
            (Entry::Contact(x), Entry::Contact(y)) if x == y => cont + rules.cont_space,
            (Entry::Contact(_), Entry::Contact(_)) => cont + 2 * enclosure + rules.activ_space,
            _ => Coord::MAX,
        }
    };
    // Activ keeps half its space from the side edge, and the pSD edge there its enclosure
    let edge = half(rules.activ_space).max(tech.nm("pSD_c") - row.psd_overhang) + enclosure + half(cont);

    // the column of each pin lands on its track
    let mut pin_columns: BTreeMap<usize, (&str, Coord)> = BTreeMap::new();
    for (pin, _) in description.pins {
        let x = *description.tracks.get(*pin).ok_or_else(|| fail(format!("the spec gives no track for pin {pin}")))?;
        // an output on a contacted diffusion of its net on both rows, an input
        // on a gate of its net
        let direction = description.pins.iter().find(|(p, _)| p == pin).unwrap().1;
        let rank = |c: usize| -> Option<u8> {
            let kind = |e: &Entry| match e {
                Entry::Contact(n) if n == pin => Some(0u8),
                Entry::Gate(d) if devices[*d].gate == *pin => Some(2),
                Entry::Empty => Some(1),
                _ => None,
            };
            let (n, p) = (kind(&rows[0].entries[c])?, kind(&rows[1].entries[c])?);
            match (n, p, direction) {
                (0, 0, Direction::Output) | (2, 2, Direction::Input) => Some(0),
                (0, 1, Direction::Output) | (1, 0, Direction::Output) | (2, 1, Direction::Input) | (1, 2, Direction::Input) => Some(1),
                _ => None,
            }
        };
        let column = (0..columns)
            .filter_map(|c| rank(c).map(|r| (r, c)))
            .min()
            .map(|(_, c)| c)
            .ok_or_else(|| fail(format!("no column carries pin {pin} on both rows")))?;
        pin_columns.insert(column, (pin, x));
    }

    // Column positions with some of the causes that widen a cell beyond its
    // device rules, so that the width can be told by cause.
    let is_empty = |c: usize| rows[0].entries[c] == Entry::Empty && rows[1].entries[c] == Entry::Empty;
    let place = |widening: Widening| -> Result<Vec<Coord>, String> {
        let mut xs: Vec<Coord> = vec![0; columns];
        let mut last_gate: Option<usize> = None;
        let mut previous: Option<usize> = None;
        for c in 0..columns {
            if is_empty(c) && !widening.empty {
                xs[c] = previous.map_or(edge, |p| xs[p]);
                continue;
            }
            // every column keeps a via's distance from the one before, so that
            // the router sees its columns evenly spaced
            let mut x = match previous {
                None => edge,
                Some(p) if widening.via_pitch => xs[p] + plan.column_pitch,
                Some(p) => xs[p],
            };
            for (r, row_elements) in elements.iter().enumerate() {
                let Some(k) = row_elements.iter().position(|&e| e == c) else { continue };
                if k == 0 {
                    x = x.max(edge);
                    continue;
                }
                let before = row_elements[k - 1];
                let step = distance(r, before, c, widening.via_pitch);
                if step == Coord::MAX {
                    return Err(fail(format!("column {c} cannot follow column {before} on one row")));
                }
                x = x.max(xs[before] + step);
            }
            let length = length_of(&rows[0].entries[c]).max(length_of(&rows[1].entries[c]));
            if length > 0 {
                if let Some(g) = last_gate {
                    let before = length_of(&rows[0].entries[g]).max(length_of(&rows[1].entries[g]));
                    x = x.max(xs[g] + half(before) + rules.gate_space + half(length));
                    // gates of two rows side by side keep room for both pads at one height
                    let side_by_side = if widening.empty { g + 1 == c } else { previous == Some(g) };
                    if widening.pads && side_by_side {
                        x = x.max(xs[g] + plan.pad + rules.gate_space);
                    }
                }
                last_gate = Some(c);
            }
            if widening.pins {
                if let Some((pin, track)) = pin_columns.get(&c) {
                    if x > *track {
                        return Err(fail(format!("pin {pin} cannot reach its track at x = {track} nm, its column needs x >= {x} nm")));
                    }
                    x = *track;
                }
            }
            xs[c] = x;
            previous = Some(c);
        }
        Ok(xs)
    };
    let xs = place(Widening::ALL)?;

    // width by cause, each cause added to those before it
    let mut widths: Vec<(&'static str, Coord)> = Vec::new();
    for (cause, widening) in Widening::STEPS {
        let partial = place(widening)?;
        widths.push((cause, partial[columns - 1] + edge));
    }
    let needed = snap_up(xs[columns - 1] + edge, row.site_width);
    let width = description.sites as Coord * row.site_width;
    widths.push(("rounding to sites", needed));
    widths.push(("spec margin", width));
    if needed > width {
        return Err(fail(format!("{needed} nm of columns do not fit {} sites", description.sites)));
    }

    // ------------------------------------------------------------------------
    // Diffusions, gates and contacts
    // ------------------------------------------------------------------------

    let mut cell = Cell::new(name);
    row_frame(&mut cell, tech, width)?;
    let mut board = Board::default();
    let half_rail = row.rail_width / 2;
    for (net, y) in [("VSS", 0), ("VDD", row.height)] {
        board.add(Piece { level: Level::Metal1, rect: Rect::new(0, y - half_rail, width, y + half_rail), net: Some(net.into()) });
    }
    let tap = row.tap_half_height;
    board.add(Piece { level: Level::Activ, rect: Rect::new(0, -tap, width, tap), net: Some("VSS".into()) });
    board.add(Piece { level: Level::Activ, rect: Rect::new(0, row.height - tap, width, row.height + tap), net: Some("VDD".into()) });

    let span = |pmos: bool, w: Coord| if pmos { (plan.p_top - w, plan.p_top) } else { (plan.n_base, plan.n_base + w) };
    let mut straps: Vec<Strap> = Vec::new();
    let mut gate_rects: Vec<(usize, bool, Rect)> = Vec::new();
    for (r, row_elements) in elements.iter().enumerate() {
        let entries = &rows[r].entries;
        let pmos = rows[r].pmos;
        for (k, &c) in row_elements.iter().enumerate() {
            let x = xs[c];
            match &entries[c] {
                Entry::Gate(d) => {
                    let w = finger_width(*d);
                    let (y0, y1) = span(pmos, w);
                    let (left, right) = (xs[row_elements[k - 1]], xs[row_elements[k + 1]]);
                    let activ = Rect::new(left, y0, right, y1);
                    cell.rect(layers.activ, activ);
                    board.add(Piece { level: Level::Activ, rect: activ, net: None });
                    let l = devices[*d].length;
                    let poly = Rect::new(x - half(l), y0 - rules.gate_endcap, x - half(l) + l, y1 + rules.gate_endcap);
                    gate_rects.push((c, pmos, poly));
                }
                Entry::Contact(net) => {
                    let (y0, y1) = span(pmos, slot_height[&(r, c)]);
                    let activ = Rect::new(x - half(contacted), y0, x + half(contacted), y1);
                    cell.net_rect(layers.activ, activ, net);
                    board.add(Piece { level: Level::Activ, rect: activ, net: Some(net.clone()) });

                    // same net on the next contact: one diffusion under both
                    if let Some(&next) = row_elements.get(k + 1) {
                        if entries[next] == Entry::Contact(net.clone()) {
                            let bridge = Rect::new(x, y0, xs[next], y0 + contacted);
                            let bridge = if pmos { bridge.moved(0, y1 - y0 - contacted) } else { bridge };
                            cell.rect(layers.activ, bridge);
                            board.add(Piece { level: Level::Activ, rect: bridge, net: Some(net.clone()) });
                        }
                    }

                    let cuts = contact_column(&rules, x - half(cont), y0, y1);
                    let strap = contact_strap(&rules, &cuts).ok_or_else(|| fail(format!("no room for a contact of {net} at column {c}")))?;
                    for cut in &cuts {
                        cell.net_rect(layers.cont, *cut, net);
                    }
                    // a short strap grows toward its rail first, to keep the gap free
                    let rail_clear = half_rail + route_rules.metal1_wide_space;
                    let mut strap = if pmos {
                        let top = (row.height - rail_clear).max(strap.y1).min(strap.y0 + plan.strap_min);
                        Rect::new(strap.x0, strap.y0.min(top.max(strap.y1) - plan.strap_min), strap.x1, top.max(strap.y1))
                    } else {
                        let bottom = rail_clear.min(strap.y0).max(strap.y1 - plan.strap_min);
                        Rect::new(strap.x0, bottom.min(strap.y0), strap.x1, strap.y1.max(bottom.min(strap.y0) + plan.strap_min))
                    };
                    if net == "VSS" {
                        strap.y0 = 0;
                    } else if net == "VDD" {
                        strap.y1 = row.height;
                    }
                    board.add(Piece { level: Level::Metal1, rect: strap, net: Some(net.clone()) });
                    straps.push(Strap { column: c, net: net.clone(), rect: strap });
                }
                Entry::Shared(_) | Entry::Empty => {}
            }
        }
    }

    // one poly through both rows where a column's two gates share net and length
    let mut gate_nets: BTreeMap<usize, Vec<(bool, String, Rect)>> = BTreeMap::new();
    for (c, pmos, poly) in &gate_rects {
        let d = match if *pmos { &rows[1].entries[*c] } else { &rows[0].entries[*c] } {
            Entry::Gate(d) => *d,
            _ => unreachable!(),
        };
        gate_nets.entry(*c).or_default().push((*pmos, devices[d].gate.clone(), *poly));
    }
    let mut polys: Vec<(usize, String, Rect, Option<bool>)> = Vec::new();
    for (c, gates) in &gate_nets {
        match gates.as_slice() {
            [(_, a, ra), (_, b, rb)] if a == b && ra.width() == rb.width() => polys.push((*c, a.clone(), ra.union(rb), None)),
            _ => {
                for (pmos, net, rect) in gates {
                    polys.push((*c, net.clone(), *rect, Some(*pmos)));
                }
            }
        }
    }
    for (_, net, rect, _) in &polys {
        cell.net_rect(layers.gatpoly, *rect, net);
        board.add(Piece { level: Level::Poly, rect: *rect, net: Some(net.clone()) });
    }

    // ------------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------------

    let metal1_tracks = tech.tracks("Metal1")?;
    // a pin is as wide as a via pad standing upright, and reaches two tracks
    let via_pad = (tech.nm("V1_a") + 2 * tech.nm("V1_c"), tech.nm("V1_a") + 2 * tech.nm("V1_c1"));
    let mut pin_rects: Vec<(String, Direction, Rect)> = Vec::new();
    for (column, (pin, x)) in &pin_columns {
        let direction = description.pins.iter().find(|(p, _)| p == pin).unwrap().1;
        let is_gate = matches!(rows[0].entries[*column], Entry::Gate(_)) || matches!(rows[1].entries[*column], Entry::Gate(_));
        // access on two Metal1 tracks in the gap; a drain pin also joins its two straps
        let first = metal1_tracks.at_or_above(plan.tracks[plan.gap_tracks[0]] + via_pad.1 / 2);
        let mut rect = Rect::new(x - half(via_pad.0), first - half(via_pad.1), x - half(via_pad.0) + via_pad.0, first + metal1_tracks.pitch + half(via_pad.1));
        if !is_gate {
            for strap in straps.iter().filter(|s| s.column == *column) {
                rect = Rect::new(rect.x0, rect.y0.min(strap.rect.y0), rect.x1, rect.y1.max(strap.rect.y1));
            }
        }
        board.add(Piece { level: Level::Metal1, rect, net: Some(pin.to_string()) });
        // The upper access point stays free of Metal2 and Metal3, for the
        // block's router to stack its vias on. The lower one may carry the
        // pin net's own via.
        let landing = tech.nm("V1_a") / 2 + tech.nm("Vn_c1");
        let upper = first + metal1_tracks.pitch;
        for level in [Level::Metal2, Level::Metal3] {
            board.add(Piece { level, rect: Rect::new(x - landing, upper - landing, x + landing, upper + landing), net: None });
        }
        pin_rects.push((pin.to_string(), direction, rect));
    }

    // ------------------------------------------------------------------------
    // Gate pads
    // ------------------------------------------------------------------------

    let mut pads: Vec<GatePad> = Vec::new();
    for (c, net, poly, row_of) in &polys {
        let x = xs[*c];
        let mut order: Vec<usize> = plan.gap_tracks.clone();
        let split = polys.iter().filter(|(c2, _, _, _)| c2 == c).count() == 2;
        // the middle track first, so that the two beside it stay free for wires
        let middle = plan.gap_tracks[plan.gap_tracks.len() / 2] as i64;
        order.sort_by_key(|&j| ((j as i64 - middle).abs(), if *row_of == Some(true) { -(j as i64) } else { j as i64 }));
        // two gates of one column take the lowest and the highest gap track
        if split {
            order.truncate(1);
        }
        // a gate pin's pad lies inside its pin
        if let Some((_, _, rect)) = pin_rects.iter().find(|(p, _, r)| p == net && r.x0 < x && x < r.x1) {
            order.retain(|&j| rect.y0 < plan.tracks[j] && plan.tracks[j] < rect.y1);
        }
        let mut placed = false;
        let mut blocked: Vec<String> = Vec::new();
        // over the gate first, then over a neighbouring diffusion column, where
        // a poly bar reaches it
        let mut candidates: Vec<(usize, usize)> = order.iter().map(|&j| (*c, j)).collect();
        for neighbour in [c.checked_sub(1), Some(c + 1).filter(|&n| n < columns)].into_iter().flatten() {
            candidates.extend(order.iter().map(|&j| (neighbour, j)));
        }
        for (pad_column, j) in candidates {
            let y = plan.tracks[j];
            let pad_x = xs[pad_column];
            let pad = Rect::new(x.min(pad_x) - half(plan.pad), y - half(plan.pad), x.max(pad_x) + half(plan.pad), y + half(plan.pad));
            let stem = Rect::new(poly.x0, poly.y0.min(y), poly.x1, poly.y1.max(y));
            let cut = Rect::centred(pad_x, y, cont, cont);
            let metal = Rect::centred(pad_x, y, plan.metal1_pad.0, plan.metal1_pad.1);
            let pieces = [(Level::Poly, stem), (Level::Poly, pad), (Level::Cont, cut), (Level::Metal1, metal)];
            // the stem goes first, so that the pad meets its own gate through it
            let mut trial = board.clone();
            let mut conflict = None;
            for (level, rect) in pieces {
                let piece = Piece { level, rect, net: Some(net.clone()) };
                let found = if rect == stem && level == Level::Poly {
                    conflict_outside(&trial, &piece, poly, &route_rules)
                } else {
                    trial.conflict(&piece, &route_rules).cloned()
                };
                if found.is_some() {
                    conflict = found;
                    break;
                }
                trial.add(piece);
            }
            if let Some(other) = conflict {
                blocked.push(format!("{:?} of {} at y = {y}", other.level, other.net.as_deref().unwrap_or("a blockage")));
                continue;
            }
            board = trial;
            cell.net_rect(layers.gatpoly, pad, net);
            cell.net_rect(layers.gatpoly, stem, net);
            cell.net_rect(layers.cont, cut, net);
            pads.push(GatePad { column: pad_column, net: net.clone(), centre: Point::new(pad_x, y) });
            placed = true;
            break;
        }
        if !placed {
            return Err(fail(format!("gate {net} at column {c} has no room for its contact ({})", blocked.join(", "))));
        }
    }

    // ------------------------------------------------------------------------
    // Routing
    // ------------------------------------------------------------------------

    let router = Router { xs: xs.clone(), tracks: plan.tracks.clone(), rules: route_rules, metal3: true };
    let mut terminals: BTreeMap<String, Vec<Terminal>> = BTreeMap::new();
    for strap in &straps {
        if strap.net != "VSS" && strap.net != "VDD" {
            terminals.entry(strap.net.clone()).or_default().push(Terminal { column: strap.column, y0: strap.rect.y0, y1: strap.rect.y1 });
        }
    }
    for pad in &pads {
        let half_pad = half(plan.metal1_pad.1);
        terminals.entry(pad.net.clone()).or_default().push(Terminal { column: pad.column, y0: pad.centre.y - half_pad, y1: pad.centre.y + half_pad });
    }
    for (column, (pin, _)) in &pin_columns {
        let rect = pin_rects.iter().find(|(p, _, _)| p == pin).unwrap().2;
        terminals.entry(pin.to_string()).or_default().push(Terminal { column: *column, y0: rect.y0, y1: rect.y1 });
    }
    let nets: Vec<Net> = terminals
        .into_iter()
        .filter(|(_, t)| t.len() > 1)
        .map(|(name, terminals)| Net { name, terminals })
        .collect();

    // nets that cross the busiest cut between two columns, against the tracks
    let spans: Vec<(usize, usize)> = nets
        .iter()
        .map(|net| {
            let columns = net.terminals.iter().map(|t| t.column);
            (columns.clone().min().unwrap_or(0), columns.max().unwrap_or(0))
        })
        .collect();
    let routing = Some((busiest_cut(&spans, columns), plan.tracks.len()));

    let board = router.route(&board, &nets).map_err(&fail)?;

    // ------------------------------------------------------------------------
    // Metal, pins and labels
    // ------------------------------------------------------------------------

    let metal2 = tech.layer("Metal2.drawing");
    let via1 = tech.layer("Via1.drawing");
    for piece in &board.pieces {
        let Some(net) = &piece.net else { continue };
        let layer = match piece.level {
            Level::Metal1 if net == "VSS" || net == "VDD" => {
                if piece.rect.height() == row.rail_width {
                    continue;
                }
                layers.metal1
            }
            Level::Metal1 => layers.metal1,
            Level::Metal2 => metal2,
            Level::Via1 => via1,
            Level::Metal3 => tech.layer("Metal3.drawing"),
            Level::Via2 => tech.layer("Via2.drawing"),
            _ => continue,
        };
        cell.net_rect(layer, piece.rect, net);
    }

    let mut signals = Vec::new();
    for (pin, direction) in description.pins {
        let (_, _, rect) = pin_rects.iter().find(|(p, _, _)| p == pin).unwrap();
        let gate_area: i64 = devices.iter().filter(|d| d.gate == *pin).map(|d| d.width * d.length).sum();
        let diffusion_area: i64 = straps.iter().filter(|s| s.net == *pin).map(|s| (s.rect.height().min(plan.p_top - plan.n_base)) * contacted).sum();
        let diffusion_area = if *direction == Direction::Input { 0 } else { diffusion_area };
        signals.push((*pin, *direction, *rect, gate_area, diffusion_area));
    }
    let pins: Vec<Pin> = crate::pins(&mut cell, tech, width, &signals);

    // every inner net is labelled, so that benches can probe it by name
    let mut inner: Vec<&str> = devices.iter().flat_map(|d| [d.drain.as_str(), d.gate.as_str(), d.source.as_str()]).collect();
    inner.sort_unstable();
    inner.dedup();
    for net in inner.into_iter().filter(|n| !description.pins.iter().any(|(p, _)| p == n) && *n != "VSS" && *n != "VDD") {
        let piece = board
            .pieces
            .iter()
            .find(|p| p.level == Level::Metal1 && p.net.as_deref() == Some(net))
            .ok_or_else(|| fail(format!("net {net} has no Metal1 to carry its label")))?;
        cell.label(layers.metal1_text, piece.rect.centre(), net);
    }

    Ok(RowCell { cell, width, height: row.height, pins, widths, routing })
}

/// Most nets crossing one cut between neighbouring columns, for nets that
/// span the given first and last columns.
fn busiest_cut(spans: &[(usize, usize)], columns: usize) -> usize {
    (0..columns.saturating_sub(1)).map(|c| spans.iter().filter(|&&(first, last)| first <= c && c < last).count()).max().unwrap_or(0)
}

/// A stem from a gate to its pad overlaps the gate's own poly and runs on
/// from it, so only the part beyond the gate is held to the rules.
fn conflict_outside(board: &Board, stem: &Piece, gate: &Rect, rules: &RouteRules) -> Option<Piece> {
    let beyond = if stem.rect.y1 > gate.y1 {
        Rect::new(stem.rect.x0, gate.y1, stem.rect.x1, stem.rect.y1)
    } else {
        Rect::new(stem.rect.x0, stem.rect.y0, stem.rect.x1, gate.y0)
    };
    if beyond.height() <= 0 {
        return None;
    }
    board.conflict(&Piece { rect: beyond, ..stem.clone() }, rules).cloned()
}

// ------------------------------------------------------------------------------
// Tests
// ------------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const INVERTER: &str = "* inv\n.subckt crt_inv_x1 A Y VDD VSS\nXMN1 Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1\nXMP1 Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1\n.ends crt_inv_x1\n";

    fn tech() -> Tech {
        Tech::load(&Tech::pdk_dir().unwrap()).unwrap()
    }

    fn inverter(columns: &[(&str, &str)], tracks: &[(&str, Coord)]) -> Result<RowCell, String> {
        let tracks: crate::PinTracks = tracks.iter().map(|(p, x)| (p.to_string(), *x)).collect();
        let description = Description {
            name: "crt_inv_x1",
            schematic: INVERTER,
            columns,
            pins: &[("A", Direction::Input), ("Y", Direction::Output)],
            tracks: &tracks,
            sites: 8,
        };
        build(&tech(), &description)
    }

    #[test]
    fn devices_are_read_with_their_terminals_and_sizes() {
        let devices = read_devices(INVERTER, "crt_inv_x1").unwrap();
        assert_eq!(devices.len(), 2);
        assert_eq!(devices[0], Device { name: "MN1".into(), pmos: false, drain: "Y".into(), gate: "A".into(), source: "VSS".into(), width: 600, length: 130 });
        assert!(devices[1].pmos);
    }

    #[test]
    fn unreadable_devices_fail() {
        assert!(read_devices(INVERTER, "crt_other_x1").unwrap_err().contains("no devices"));
        let fingers = INVERTER.replace("ng=1\nXMP1", "ng=2\nXMP1");
        assert!(read_devices(&fingers, "crt_inv_x1").unwrap_err().contains("ng must be 1"));
        let model = INVERTER.replace("sg13_lv_pmos", "sg13_hv_pmos");
        assert!(read_devices(&model, "crt_inv_x1").unwrap_err().contains("sg13_hv_pmos"));
        let width = INVERTER.replace("w=0.6u l=0.13u ng=1\nXMP1", "l=0.13u ng=1\nXMP1");
        assert!(read_devices(&width, "crt_inv_x1").unwrap_err().contains("no w="));
        let continued = INVERTER.replace(".ends", "+ m=2\n.ends");
        assert!(read_devices(&continued, "crt_inv_x1").unwrap_err().contains("continuation"));
    }

    #[test]
    fn an_inverter_is_drawn_on_the_grid_and_joined() {
        let cell = inverter(&[("VSS", "VDD"), ("MN1", "MP1"), ("Y", "Y")], &[("A", 960), ("Y", 1440)]).unwrap();
        let names: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ["A", "Y", "VDD", "VSS"]);
        assert_eq!(cell.width, 8 * 480);
    }

    #[test]
    fn a_gate_between_the_wrong_nets_is_refused_by_name() {
        let error = inverter(&[("VSS", "VDD"), ("MN1", "MP1"), ("X", "Y")], &[("A", 960), ("Y", 1440)]).unwrap_err();
        assert!(error.contains("MN1") && error.contains("not its drain"), "{error}");
    }

    #[test]
    fn a_device_on_the_wrong_row_or_missing_is_refused() {
        let error = inverter(&[("VSS", "VDD"), ("MP1", "MN1"), ("Y", "Y")], &[("A", 960), ("Y", 1440)]).unwrap_err();
        assert!(error.contains("wrong row"), "{error}");
        let error = inverter(&[("VSS", "VDD"), ("MN1", "."), ("Y", "Y")], &[("A", 960), ("Y", 1440)]).unwrap_err();
        assert!(error.contains("MP1") && error.contains("no column"), "{error}");
    }

    #[test]
    fn a_shared_diffusion_must_lie_between_gates() {
        let error = inverter(&[("VSS", "VDD"), ("MN1", "MP1"), ("~Y", "Y")], &[("A", 960), ("Y", 1440)]).unwrap_err();
        assert!(error.contains("begin and end") || error.contains("not between two gates"), "{error}");
    }

    // hand figures: the edge is 0.26 um (half the Activ space, or the pSD
    // enclosure less its overhang, plus the contact's enclosure and half the
    // contact), a contact and a 0.13 um gate are 0.255 um apart by the rules
    // and 0.365 um at the via pitch, and A and Y are pulled to 0.96 and 1.44
    #[test]
    fn an_inverter_is_as_wide_as_its_causes_add_up() {
        let cell = inverter(&[("VSS", "VDD"), ("MN1", "MP1"), ("Y", "Y")], &[("A", 960), ("Y", 1440)]).unwrap();
        let widths: Vec<Coord> = cell.widths.iter().map(|(_, w)| *w).collect();
        assert_eq!(widths, [1030, 1030, 1250, 1250, 1700, 1920, 3840]);
        let causes: Vec<&str> = cell.widths.iter().map(|(c, _)| *c).collect();
        assert_eq!(causes, ["device rules", "gate pads", "via pitch", "empty columns", "pin tracks", "rounding to sites", "spec margin"]);
    }

    #[test]
    fn an_empty_column_widens_by_the_via_pitch() {
        let cell = inverter(&[("VSS", "VDD"), ("MN1", "MP1"), (".", "."), ("Y", "Y")], &[("A", 960), ("Y", 1920)]).unwrap();
        let width = |cause: &str| cell.widths.iter().find(|(c, _)| *c == cause).unwrap().1;
        assert_eq!(width("empty columns") - width("via pitch"), 365);
    }

    #[test]
    fn the_busiest_cut_is_found_in_either_order() {
        // two nets over columns 0 to 4 and one over 2 to 3: three cross the cut after column 2
        let spans = [(0, 4), (0, 4), (2, 3)];
        assert_eq!(busiest_cut(&spans, 5), 3);
        let reversed: Vec<(usize, usize)> = spans.iter().rev().copied().collect();
        assert_eq!(busiest_cut(&reversed, 5), 3);
        assert_eq!(busiest_cut(&[(1, 1)], 5), 0);
        assert_eq!(busiest_cut(&[], 0), 0);
    }

    #[test]
    fn a_pin_track_left_of_its_column_is_refused() {
        let error = inverter(&[("VSS", "VDD"), ("MN1", "MP1"), ("Y", "Y")], &[("A", 0), ("Y", 1440)]).unwrap_err();
        assert!(error.contains("pin A cannot reach its track"), "{error}");
    }
}
