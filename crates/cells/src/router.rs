// ==============================================================================
// router.rs  track router on Metal1 and Metal2
// ==============================================================================

use std::collections::BTreeMap;

use geom::{Coord, Rect};

// ------------------------------------------------------------------------------
// Layers and rules
// ------------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Level {
    Poly,
    Activ,
    Cont,
    Metal1,
    Via1,
    Metal2,
    Via2,
    Metal3,
}

/// Widths, spaces and enclosures the router relies on, in nm.
#[derive(Clone, Copy, Debug)]
pub struct RouteRules {
    pub metal1_width: Coord,
    pub metal1_space: Coord,
    /// space to a Metal1 shape wider than `wide_width`, such as a rail
    pub metal1_wide_space: Coord,
    pub wide_width: Coord,
    pub metal2_width: Coord,
    pub metal2_space: Coord,
    pub via: Coord,
    pub via_space: Coord,
    /// Metal1 around Via1 on its sides and on its ends
    pub metal1_via_side: Coord,
    pub metal1_via_end: Coord,
    pub metal2_via_side: Coord,
    pub metal2_via_end: Coord,
    pub poly_space: Coord,
    pub poly_to_activ: Coord,
    pub cont_space: Coord,
    pub poly_cont_to_activ: Coord,
    /// least Metal1 and Metal2 areas, in nm²
    pub metal1_area: i64,
    pub metal2_area: i64,
}

impl RouteRules {
    pub fn from_tech(tech: &sg13g2::Tech) -> RouteRules {
        RouteRules {
            metal1_width: tech.nm("M1_a"),
            metal1_space: tech.nm("M1_b"),
            metal1_wide_space: tech.nm("M1_e"),
            wide_width: tech.nm("M1_e_w"),
            metal2_width: tech.nm("Mn_a"),
            metal2_space: tech.nm("Mn_b"),
            via: tech.nm("V1_a"),
            via_space: tech.nm("V1_b"),
            metal1_via_side: tech.nm("V1_c"),
            metal1_via_end: tech.nm("V1_c1"),
            metal2_via_side: tech.nm("Mn_c"),
            metal2_via_end: tech.nm("Vn_c1"),
            poly_space: tech.nm("Gat_b"),
            poly_to_activ: tech.nm("Gat_d"),
            cont_space: tech.nm("Cnt_b"),
            poly_cont_to_activ: tech.nm("Cnt_e"),
            metal1_area: (tech.rules["M1_d"] * 1e6).round() as i64,
            metal2_area: (tech.rules["Mn_d"] * 1e6).round() as i64,
        }
    }

    /// Via1 with its Metal1 pad, long in y, and its Metal2 pad, long in x.
    pub fn via_shapes(&self, x: Coord, y: Coord) -> [(Level, Rect); 3] {
        let half = self.via / 2;
        let metal1 = Rect::new(x - half - self.metal1_via_side, y - half - self.metal1_via_end, x + half + self.metal1_via_side, y + half + self.metal1_via_end);
        let metal2 = Rect::new(x - half - self.metal2_via_end, y - half - self.metal2_via_side, x + half + self.metal2_via_end, y + half + self.metal2_via_side);
        [(Level::Metal1, metal1), (Level::Via1, Rect::new(x - half, y - half, x + half, y + half)), (Level::Metal2, metal2)]
    }

    fn wire_width(&self, level: Level) -> Coord {
        match level {
            Level::Metal2 => self.metal2_width.max(self.via + 2 * self.metal2_via_side),
            _ => self.metal1_width,
        }
    }
}

// ------------------------------------------------------------------------------
// Shapes and their spacing
// ------------------------------------------------------------------------------

/// A drawn rectangle; `net` None is a blockage that no net may touch.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Piece {
    pub level: Level,
    pub rect: Rect,
    pub net: Option<String>,
}

const BIN: Coord = 1000;

/// Every shape the router must keep its distance from, binned along x.
#[derive(Clone, Debug, Default)]
pub struct Board {
    pub pieces: Vec<Piece>,
    bins: BTreeMap<(Level, Coord), Vec<usize>>,
}

fn touches(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

impl Board {
    pub fn add(&mut self, piece: Piece) {
        let index = self.pieces.len();
        for bin in piece.rect.x0.div_euclid(BIN)..=piece.rect.x1.div_euclid(BIN) {
            self.bins.entry((piece.level, bin)).or_default().push(index);
        }
        self.pieces.push(piece);
    }

    fn near<'a>(&'a self, level: Level, rect: &Rect, reach: Coord) -> impl Iterator<Item = &'a Piece> + 'a {
        let mut seen: Vec<usize> = Vec::new();
        for bin in (rect.x0 - reach).div_euclid(BIN)..=(rect.x1 + reach).div_euclid(BIN) {
            if let Some(list) = self.bins.get(&(level, bin)) {
                seen.extend(list);
            }
        }
        seen.sort_unstable();
        seen.dedup();
        seen.into_iter().map(move |i| &self.pieces[i])
    }

    /// Whether `piece` can be drawn: it may touch shapes of its own net only,
    /// and keeps the layer's space from every shape it does not touch, its own
    /// net's too, because two pieces of one net that nearly touch make a notch.
    pub fn fits(&self, piece: &Piece, rules: &RouteRules) -> bool {
        self.conflict(piece, rules).is_none()
    }

    pub fn conflict(&self, piece: &Piece, rules: &RouteRules) -> Option<&Piece> {
        self.conflict_with(piece, rules, true)
    }

    /// As `conflict`; with `notches` false a metal piece may come near its own
    /// net, as a wire does while it is drawn step by step. Gaps so left are
    /// filled afterwards.
    pub fn conflict_with(&self, piece: &Piece, rules: &RouteRules, notches: bool) -> Option<&Piece> {
        let checks: Vec<(Level, Coord)> = match piece.level {
            Level::Metal1 => vec![(Level::Metal1, rules.metal1_space.max(rules.metal1_wide_space))],
            Level::Metal2 => vec![(Level::Metal2, rules.metal2_space)],
            Level::Via1 => vec![(Level::Via1, rules.via_space)],
            Level::Metal3 => vec![(Level::Metal3, rules.metal2_space)],
            Level::Via2 => vec![(Level::Via2, rules.via_space)],
            Level::Poly => vec![(Level::Poly, rules.poly_space), (Level::Activ, rules.poly_to_activ)],
            Level::Cont => vec![(Level::Cont, rules.cont_space), (Level::Activ, rules.poly_cont_to_activ)],
            Level::Activ => vec![],
        };
        for (level, reach) in checks {
            for other in self.near(level, &piece.rect, reach) {
                let same_net = other.net.is_some() && other.net == piece.net;
                let touching = touches(&piece.rect, &other.rect);
                if touching {
                    // a contact lands on its own net's Activ, a poly pad never on Activ
                    let allowed = match (piece.level, level) {
                        (Level::Cont, Level::Activ) | (Level::Poly, Level::Activ) => false,
                        _ => same_net,
                    };
                    if !allowed {
                        return Some(other);
                    }
                    continue;
                }
                if same_net && !notches && matches!(level, Level::Metal1 | Level::Metal2 | Level::Metal3) {
                    continue;
                }
                // a shape of the net that touches both joins them into one polygon
                if same_net && level == piece.level {
                    let joined = self
                        .near(level, &piece.rect, 0)
                        .any(|bridge| bridge.net == piece.net && touches(&bridge.rect, &piece.rect) && touches(&bridge.rect, &other.rect));
                    if joined {
                        continue;
                    }
                }
                let space = match (piece.level, level) {
                    (Level::Metal1, Level::Metal1) => {
                        let wide = |r: &Rect| r.width().min(r.height()) > rules.wide_width;
                        if wide(&other.rect) || wide(&piece.rect) { rules.metal1_wide_space } else { rules.metal1_space }
                    }
                    (Level::Via1, Level::Via1) | (Level::Via2, Level::Via2) if same_net && other.rect == piece.rect => continue,
                    _ => reach,
                };
                if piece.rect.gap(&other.rect) < space as f64 {
                    return Some(other);
                }
            }
        }
        None
    }
}

// ------------------------------------------------------------------------------
// Track routing
// ------------------------------------------------------------------------------

/// One terminal of a net: its column and the y range of its Metal1.
#[derive(Clone, Debug, PartialEq)]
pub struct Terminal {
    pub column: usize,
    pub y0: Coord,
    pub y1: Coord,
}

#[derive(Clone, Debug)]
pub struct Net {
    pub name: String,
    pub terminals: Vec<Terminal>,
}

/// Every net takes one horizontal Metal2 trunk on one track, and each of its
/// terminals reaches the trunk by a vertical Metal1 strap in its own column.
#[derive(Clone, Debug)]
pub struct Router {
    pub xs: Vec<Coord>,
    pub tracks: Vec<Coord>,
    pub rules: RouteRules,
    /// runs may also take Metal3, over stacked vias
    pub metal3: bool,
}

/// Rounds of negotiation before the router gives up.
pub const ROUNDS: usize = 40;

const VIA_COST: i64 = 600;
const TURN_COST: i64 = 1500;
const METAL1_COST: i64 = 3;
const METAL3_COST: i64 = 2;
const ACCESS_COST: i64 = 3000;
const SHARE_COST: i64 = 2000;
const SHARE_GROWTH: f64 = 1.6;
/// A net is long when its span is more than a third of the cell's.
const LONG_SHARE: i64 = 2;
/// Track assignments tried for the long nets before the router gives up.
const ASSIGN_TRIES: usize = 20000;
const HISTORY_COST: i64 = 4000;

/// Layer of a horizontal run between two columns.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Run {
    Metal2,
    Metal1,
    Metal3,
}

/// A run's track and layer, and the tracks that have a via at its start.
type State = (usize, Run, u32);

/// Where a piece was chosen: its column, its track, and its layer as a run
/// (true) or as a column's link (false).
type Spot = (usize, usize, Run, bool);

fn describe(piece: &Piece) -> String {
    format!("{:?} of {} at {:?}", piece.level, piece.net.as_deref().unwrap_or("a blockage"), piece.rect)
}

/// What a net's search sees: the fixed shapes, which it must keep clear of,
/// the other nets' wiring, which it may share at a price, and the history of
/// spots that were shared before.
struct Field<'a> {
    fixed: &'a Board,
    others: &'a Board,
    history: &'a BTreeMap<Spot, i64>,
    share: i64,
    access: &'a BTreeMap<(usize, usize), Vec<String>>,
    /// a long net runs on this Metal3 track alone; the others may take the
    /// spare Metal3 tracks
    metal3: Option<usize>,
    spare: &'a [usize],
}

impl Router {
    /// Price of `pieces` at `spot`, or the fixed shape in their way.
    fn price(&self, field: &Field, pieces: &[Piece], spot: Spot) -> Result<i64, Piece> {
        let mut shared = 0;
        for piece in pieces {
            if let Some(other) = field.fixed.conflict_with(piece, &self.rules, false) {
                return Err(other.clone());
            }
            if field.others.conflict_with(piece, &self.rules, false).is_some() {
                shared += 1;
            }
        }
        let history = field.history.get(&spot).copied().unwrap_or(0);
        Ok(shared * field.share + history * HISTORY_COST)
    }

    /// Metal1 strap of one column from its terminals to the tracks it meets,
    /// with a via on every track whose run is above Metal1.
    fn column_pieces(&self, net: &str, x: Coord, terminals: &[&Terminal], links: &[(usize, Run)]) -> Vec<Piece> {
        let half_wire = self.rules.metal1_width / 2;
        let piece = |level: Level, rect: Rect| Piece { level, rect, net: Some(net.to_string()) };
        // the outermost tracks lie over the rails, so their vias sit one track
        // in and a stub of the run's own metal reaches out to them
        let outer = self.tracks.len() - 1;
        let via_track = |track: usize, run: Run| match (track, run) {
            (0, Run::Metal2 | Run::Metal3) => 1,
            (t, Run::Metal2 | Run::Metal3) if t == outer => outer - 1,
            (t, _) => t,
        };
        let mut low = terminals.iter().map(|t| t.y1).min().unwrap_or(Coord::MAX);
        let mut high = terminals.iter().map(|t| t.y0).max().unwrap_or(Coord::MIN);
        // a terminal smaller than the least Metal1 area gets a strap that has it
        let least = (self.rules.metal1_area + self.rules.metal1_width - 1) / self.rules.metal1_width;
        let half_least = (least / 2 / GRID + 1) * GRID;
        for t in terminals.iter().filter(|t| t.y1 - t.y0 < least) {
            let centre = (t.y0 + t.y1) / 2;
            low = low.min(centre - half_least);
            high = high.max(centre + half_least);
        }
        // a Metal1 run meets the strap along its whole width
        for &(track, run) in links {
            let reach = if run == Run::Metal1 { half_wire } else { 0 };
            low = low.min(self.tracks[via_track(track, run)] - reach);
            high = high.max(self.tracks[via_track(track, run)] + reach);
        }
        let mut pieces = Vec::new();
        if high > low {
            pieces.push(piece(Level::Metal1, Rect::new(x - half_wire, low, x + half_wire, high)));
        }
        for &(track, run) in links {
            let at = self.tracks[via_track(track, run)];
            let [(_, metal1), (_, cut), (_, metal2)] = self.rules.via_shapes(x, at);
            pieces.push(piece(Level::Metal1, metal1));
            if run == Run::Metal1 {
                continue;
            }
            pieces.push(piece(Level::Via1, cut));
            pieces.push(piece(Level::Metal2, metal2));

            // an outer track is reached by a Metal2 stub from the via one track in
            let end = self.tracks[track];
            if at != end {
                let half = self.rules.wire_width(Level::Metal2) / 2;
                pieces.push(piece(Level::Metal2, Rect::new(x - half, at.min(end) - half, x + half, at.max(end) + half)));
            }
            if run == Run::Metal3 {
                let [_, (_, cut), (_, pad)] = self.rules.via_shapes(x, end);
                pieces.push(piece(Level::Metal2, pad));
                pieces.push(piece(Level::Via2, cut));
                pieces.push(piece(Level::Metal3, pad));
            }
        }
        pieces
    }

    fn run_pieces(&self, net: &str, x0: Coord, x1: Coord, track: usize, run: Run) -> Vec<Piece> {
        let y = self.tracks[track];
        let (level, half) = match run {
            Run::Metal2 => (Level::Metal2, self.rules.wire_width(Level::Metal2) / 2),
            Run::Metal3 => (Level::Metal3, self.rules.wire_width(Level::Metal2) / 2),
            Run::Metal1 => (Level::Metal1, self.rules.metal1_width / 2),
        };
        let end = if run == Run::Metal1 { half } else { 0 };
        vec![Piece { level, rect: Rect::new(x0 - end, y - half, x1 + end, y + half), net: Some(net.to_string()) }]
    }

    /// The cheapest wiring of `net`, left to right: a run between each pair
    /// of neighbouring columns on some track and layer, and a vertical Metal1
    /// strap wherever the wiring meets a terminal or changes track.
    fn draw(&self, field: &Field, net: &Net) -> Result<Vec<(Spot, Piece)>, String> {
        let mut at: BTreeMap<usize, Vec<&Terminal>> = BTreeMap::new();
        for terminal in &net.terminals {
            at.entry(terminal.column).or_default().push(terminal);
        }
        let first = *at.keys().next().unwrap();
        let last = *at.keys().last().unwrap();
        let y = |t: usize| self.tracks[t];

        if first == last {
            let pieces = self.column_pieces(&net.name, self.xs[first], &at[&first], &[]);
            let spot = (first, 0, Run::Metal1, false);
            self.price(field, &pieces, spot).map_err(|other| describe(&other))?;
            return Ok(pieces.into_iter().map(|p| (spot, p)).collect());
        }

        let choices: Vec<(usize, Run)> = match field.metal3 {
            Some(track) => vec![(track, Run::Metal3)],
            None => (0..self.tracks.len())
                .flat_map(|t| [(t, Run::Metal2), (t, Run::Metal1)])
                .chain(field.spare.iter().map(|&t| (t, Run::Metal3)))
                .collect(),
        };
        let column_cost = |terminals: Option<&Vec<&Terminal>>, links: &[(usize, Run)]| -> i64 {
            let vias: i64 = links.iter().map(|(_, r)| match r { Run::Metal1 => 0, Run::Metal2 => VIA_COST, Run::Metal3 => 2 * VIA_COST }).sum();
            let mut low = links.iter().map(|&(t, _)| y(t)).min().unwrap();
            let mut high = links.iter().map(|&(t, _)| y(t)).max().unwrap();
            if let Some(terminals) = terminals {
                low = low.min(terminals.iter().map(|t| t.y1).min().unwrap());
                high = high.max(terminals.iter().map(|t| t.y0).max().unwrap());
            }
            let turn = if links.len() == 2 && links[0] != links[1] { TURN_COST } else { 0 };
            vias + (high - low).max(0) + turn
        };
        let column_pieces = |c: usize, links: &[(usize, Run)]| -> Vec<Piece> {
            match at.get(&c) {
                Some(terminals) => self.column_pieces(&net.name, self.xs[c], terminals, links),
                None if links.len() == 2 && links[0] == links[1] => Vec::new(),
                // a jog between runs above Metal1 stays above it: along Metal2
                // or Metal3, with a Via2 where the layer changes
                None if links.len() == 2 && links.iter().all(|&(_, r)| r != Run::Metal1) => {
                    let x = self.xs[c];
                    let half = self.rules.wire_width(Level::Metal2) / 2;
                    let piece = |level: Level, rect: Rect| Piece { level, rect, net: Some(net.name.clone()) };
                    let (low, high) = (y(links[0].0).min(y(links[1].0)), y(links[0].0).max(y(links[1].0)));
                    let mut pieces = Vec::new();
                    if high > low {
                        // the vertical part on the layer of the first run
                        let level = if links[0].1 == Run::Metal3 && links[1].1 == Run::Metal3 { Level::Metal3 } else { Level::Metal2 };
                        pieces.push(piece(level, Rect::new(x - half, low - half, x + half, high + half)));
                    }
                    if links[0].1 != links[1].1 {
                        let at = links.iter().find(|&&(_, r)| r == Run::Metal3).map(|&(t, _)| y(t)).unwrap();
                        let [_, (_, cut), (_, pad)] = self.rules.via_shapes(x, at);
                        pieces.push(piece(Level::Metal2, pad));
                        pieces.push(piece(Level::Via2, cut));
                        pieces.push(piece(Level::Metal3, pad));
                    }
                    pieces
                }
                None => {
                    let vias: Vec<(usize, Run)> = links.iter().copied().filter(|&(_, r)| r != Run::Metal1).collect();
                    let mut pieces = self.column_pieces(&net.name, self.xs[c], &[], &vias);
                    let half = self.rules.metal1_width / 2;
                    let low = links.iter().map(|&(t, _)| y(t)).min().unwrap() - half;
                    let high = links.iter().map(|&(t, _)| y(t)).max().unwrap() + half;
                    if high - low > 2 * half {
                        pieces.push(Piece { level: Level::Metal1, rect: Rect::new(self.xs[c] - half, low, self.xs[c] + half, high), net: Some(net.name.clone()) });
                    }
                    pieces
                }
            }
        };
        let link_spot = |c: usize, links: &[(usize, Run)]| -> Spot {
            let (track, run) = *links.last().unwrap();
            (c, track, run, false)
        };

        // Viterbi over the runs from column to column. A state is a run's
        // track and layer, and whether a via opens it, so that two vias of the
        // net never stand closer than their space.
        let via_reach = self.rules.via + self.rules.via_space;
        let via_mask = |pieces: &[Piece]| -> u32 {
            pieces.iter().filter(|p| p.level == Level::Via1).filter_map(|p| self.tracks.iter().position(|&t| t == p.rect.centre().y)).fold(0, |m, t| m | 1 << t)
        };
        let mut blocked: Option<Piece> = None;
        let mut best: Vec<BTreeMap<State, (i64, Option<State>)>> = Vec::new();
        for c in first..last {
            let (x0, x1) = (self.xs[c], self.xs[c + 1]);
            let mut here: BTreeMap<State, (i64, Option<State>)> = BTreeMap::new();
            for &choice in &choices {
                let wire = self.run_pieces(&net.name, x0, x1, choice.0, choice.1);
                let wire_price = match self.price(field, &wire, (c, choice.0, choice.1, true)) {
                    Ok(p) => p,
                    Err(other) => {
                        blocked = Some(other);
                        continue;
                    }
                };
                let length = (x1 - x0) * match choice.1 { Run::Metal1 => METAL1_COST, Run::Metal2 => 1, Run::Metal3 => METAL3_COST };
                // a Metal2 run over another net's way onto its terminal pays for it
                let others = |column: usize| field.access.get(&(column, choice.0)).is_some_and(|owners| owners.iter().any(|o| *o != net.name));
                let toll = if choice.1 == Run::Metal2 { ACCESS_COST * (others(c) as i64 + others(c + 1) as i64) } else { 0 };
                let before: Vec<(Option<State>, i64)> = match best.last() {
                    None => vec![(None, 0)],
                    Some(previous) => previous.iter().map(|(&p, &(cost, _))| (Some(p), cost)).collect(),
                };
                let mut found: BTreeMap<State, (i64, Option<State>)> = BTreeMap::new();
                for (previous, cost) in before {
                    let links: Vec<(usize, Run)> = previous.map(|(t, r, _)| (t, r)).into_iter().chain([choice]).collect();
                    let pieces = column_pieces(c, &links);
                    let mask = via_mask(&pieces);
                    if let Some((_, _, before_mask)) = previous {
                        if before_mask & mask != 0 && self.xs[c] - self.xs[c - 1] < via_reach {
                            continue;
                        }
                    }
                    let opened = mask;
                    let column_price = if pieces.is_empty() {
                        0
                    } else {
                        match self.price(field, &pieces, link_spot(c, &links)) {
                            Ok(p) => p + column_cost(at.get(&c), &links),
                            Err(other) => {
                                blocked = Some(other);
                                continue;
                            }
                        }
                    };
                    let total = cost + length + toll + wire_price + column_price;
                    let state = (choice.0, choice.1, opened);
                    if found.get(&state).map_or(true, |&(f, _)| total < f) {
                        found.insert(state, (total, previous));
                    }
                }
                here.extend(found);
            }
            if here.is_empty() {
                let why = blocked.as_ref().map_or(String::new(), describe);
                return Err(format!("the run from x = {x0} to {x1} nm, last by {why}"));
            }
            best.push(here);
        }

        // the last column closes the wiring
        let mut finish: Option<(i64, State)> = None;
        for (&state, &(cost, _)) in best.last().unwrap() {
            let link = (state.0, state.1);
            let pieces = column_pieces(last, &[link]);
            if state.2 & via_mask(&pieces) != 0 && self.xs[last] - self.xs[last - 1] < via_reach {
                continue;
            }
            match self.price(field, &pieces, link_spot(last, &[link])) {
                Ok(p) => {
                    let total = cost + p + column_cost(at.get(&last), &[link]);
                    if finish.map_or(true, |(f, _)| total < f) {
                        finish = Some((total, state));
                    }
                }
                Err(other) => blocked = Some(other),
            }
        }
        let Some((_, mut state)) = finish else {
            return Err(blocked.map_or("no track reaches the last column".to_string(), |b| describe(&b)));
        };

        let runs = last - first;
        let mut chosen = vec![(state.0, state.1); runs];
        for k in (0..runs).rev() {
            chosen[k] = (state.0, state.1);
            if let Some(previous) = best[k][&state].1 {
                state = previous;
            }
        }
        let mut pieces: Vec<(Spot, Piece)> = Vec::new();
        for k in 0..=runs {
            let c = first + k;
            let links: Vec<(usize, Run)> = [k.checked_sub(1).map(|j| chosen[j]), chosen.get(k).copied()].into_iter().flatten().collect();
            let spot = link_spot(c, &links);
            pieces.extend(column_pieces(c, &links).into_iter().map(|p| (spot, p)));
            if k < runs {
                let spot = (c, chosen[k].0, chosen[k].1, true);
                pieces.extend(self.run_pieces(&net.name, self.xs[c], self.xs[c + 1], chosen[k].0, chosen[k].1).into_iter().map(|p| (spot, p)));
            }
        }

        // the pieces of the net meet one another only as the rules allow
        let mut trial = field.fixed.clone();
        for (_, piece) in &pieces {
            if let Some(other) = trial.conflict_with(piece, &self.rules, false) {
                if other.net == piece.net {
                    return Err(format!("{} against its own {:?} at {:?}", describe(other), piece.level, piece.rect));
                }
            }
            trial.add(piece.clone());
        }
        Ok(pieces)
    }

    /// Routes every net onto a copy of `board` by negotiation. Each round
    /// routes every net again against the others' wiring, which it may share
    /// at a price that grows with the round and with the history of the spot,
    /// until no two nets share anything or ROUNDS rounds have passed.
    pub fn route(&self, board: &Board, nets: &[Net]) -> Result<Board, String> {
        let nets: Vec<&Net> = nets.iter().filter(|n| n.terminals.len() > 1).collect();

        // the tracks on which each terminal takes a via without a strap
        let mut access: BTreeMap<(usize, usize), Vec<String>> = BTreeMap::new();
        for net in &nets {
            for terminal in &net.terminals {
                for (track, &y) in self.tracks.iter().enumerate() {
                    if terminal.y0 <= y && y <= terminal.y1 {
                        access.entry((terminal.column, track)).or_default().push(net.name.clone());
                    }
                }
            }
        }

        // The longest nets take a Metal3 track each, for the whole cell, so
        // that Metal2 is left to the nets within a module.
        let span = |net: &Net| {
            let columns = net.terminals.iter().map(|t| self.xs[t.column]);
            columns.clone().max().unwrap_or(0) - columns.min().unwrap_or(0)
        };
        let width = self.xs.last().copied().unwrap_or(0) - self.xs.first().copied().unwrap_or(0);
        let mut long: Vec<usize> = (0..nets.len()).filter(|&k| self.metal3 && span(nets[k]) * LONG_SHARE > width).collect();
        long.sort_by_key(|&k| (std::cmp::Reverse(span(nets[k])), nets[k].name.clone()));
        // at most one long net for every inner track
        long.truncate(self.tracks.len().saturating_sub(3));
        let empty = Board::default();
        let no_history = BTreeMap::new();
        let draw_on = |fixed: &Board, index: usize, track: usize| {
            let field = Field { fixed, others: &empty, history: &no_history, share: 0, access: &access, metal3: Some(track), spare: &[] };
            self.draw(&field, nets[index])
        };

        // tracks each long net reaches at all, nearest first
        let mut options: Vec<(usize, Vec<usize>)> = Vec::new();
        for &index in &long {
            let net = nets[index];
            let reach = |track: usize| -> Coord {
                net.terminals.iter().map(|t| (t.y0 - self.tracks[track]).max(self.tracks[track] - t.y1).max(0)).sum()
            };
            let mut tracks: Vec<usize> = (1..self.tracks.len() - 1).filter(|&t| draw_on(board, index, t).is_ok()).collect();
            // the outer tracks last, since their links need a Metal2 stub
            let outer = |t: usize| t == 0 || t + 1 == self.tracks.len();
            tracks.sort_by_key(|&t| (outer(t), reach(t), t));
            if tracks.is_empty() {
                return Err(format!("net {} reaches no Metal3 track", net.name));
            }
            options.push((index, tracks));
        }
        options.sort_by_key(|(index, tracks)| (tracks.len(), std::cmp::Reverse(span(nets[*index]))));


        // one track each, by depth-first search with a bounded count of tries
        fn assign(
            options: &[(usize, Vec<usize>)],
            depth: usize,
            fixed: &Board,
            chosen: &mut BTreeMap<usize, usize>,
            tries: &mut usize,
            draw_on: &dyn Fn(&Board, usize, usize) -> Result<Vec<(Spot, Piece)>, String>,
        ) -> bool {
            if depth == options.len() {
                return true;
            }
            let (index, tracks) = &options[depth];
            for &track in tracks {
                if chosen.values().any(|&t| t == track) || *tries == 0 {
                    continue;
                }
                *tries -= 1;
                if let Ok(pieces) = draw_on(fixed, *index, track) {
                    let mut next = fixed.clone();
                    for (_, piece) in pieces {
                        next.add(piece);
                    }
                    chosen.insert(*index, track);
                    if assign(options, depth + 1, &next, chosen, tries, draw_on) {
                        return true;
                    }
                    chosen.remove(index);
                }
            }
            false
        }
        let mut metal3: BTreeMap<usize, usize> = BTreeMap::new();
        let mut tries = ASSIGN_TRIES;
        if !assign(&options, 0, board, &mut metal3, &mut tries, &draw_on) {
            let names: Vec<&str> = long.iter().map(|&k| nets[k].name.as_str()).collect();
            return Err(format!("the long nets {} find no Metal3 track each", names.join(" ")));
        }
        let spare: Vec<usize> = (0..self.tracks.len()).filter(|t| !metal3.values().any(|u| u == t)).collect();

        let mut wiring: Vec<Vec<(Spot, Piece)>> = vec![Vec::new(); nets.len()];
        let mut history: BTreeMap<Spot, i64> = BTreeMap::new();
        let mut shared_names = Vec::new();
        for round in 0..ROUNDS {
            for index in 0..nets.len() {
                let mut others = Board::default();
                for (k, pieces) in wiring.iter().enumerate() {
                    if k != index {
                        for (_, piece) in pieces {
                            others.add(piece.clone());
                        }
                    }
                }
                let share = (SHARE_COST as f64 * SHARE_GROWTH.powi(round as i32)).min(1e12) as i64;
                let field = Field { fixed: board, others: &others, history: &history, share, access: &access, metal3: metal3.get(&index).copied(), spare: &spare };
                wiring[index] = self.draw(&field, nets[index]).map_err(|why| format!("net {} cannot be routed, blocked by {why}", nets[index].name))?;
            }

            // spots whose pieces still meet another net's
            let mut all = Board::default();
            for pieces in &wiring {
                for (_, piece) in pieces {
                    all.add(piece.clone());
                }
            }
            let mut shared: Vec<Spot> = Vec::new();
            shared_names.clear();
            for pieces in &wiring {
                for (spot, piece) in pieces {
                    let met = all
                        .near(piece.level, &piece.rect, self.rules.metal1_wide_space.max(self.rules.via_space))
                        .find(|other| other.net != piece.net && {
                            let mut alone = Board::default();
                            alone.add((*other).clone());
                            alone.conflict_with(piece, &self.rules, false).is_some()
                        });
                    if met.is_some() {
                        shared.push(*spot);
                        shared_names.push(piece.net.clone().unwrap_or_default());
                    }
                }
            }
            if shared.is_empty() {
                let mut routed = board.clone();
                for pieces in wiring {
                    for (_, piece) in pieces {
                        routed.add(piece);
                    }
                }
                fill_notches(&mut routed, &self.rules)?;
                grow_to_area(&mut routed, &self.rules)?;
                fill_notches(&mut routed, &self.rules)?;
                return Ok(routed);
            }
            for spot in shared {
                *history.entry(spot).or_default() += 1;
            }
        }
        shared_names.sort();
        shared_names.dedup();
        Err(format!("nets {} still meet after {ROUNDS} rounds of routing", shared_names.join(" ")))
    }
}

/// Closes every gap narrower than the layer's space between two metal pieces
/// of one net, which the deck would flag as a notch.
pub fn fill_notches(board: &mut Board, rules: &RouteRules) -> Result<(), String> {
    for _ in 0..NOTCH_ROUNDS {
        let mut fills: Vec<Piece> = Vec::new();
        for (index, piece) in board.pieces.iter().enumerate() {
            let space = match piece.level {
                Level::Metal1 => rules.metal1_space,
                Level::Metal2 | Level::Metal3 => rules.metal2_space,
                _ => continue,
            };
            for other in board.near(piece.level, &piece.rect, space) {
                let same = other.net.is_some() && other.net == piece.net;
                if !same || std::ptr::eq(other, &board.pieces[index]) || touches(&piece.rect, &other.rect) {
                    continue;
                }
                if piece.rect.gap(&other.rect) >= space as f64 {
                    continue;
                }
                let (a, b) = (&piece.rect, &other.rect);
                let candidates: Vec<Vec<Rect>> = if a.x0.max(b.x0) < a.x1.min(b.x1) {
                    vec![vec![Rect::new(a.x0.max(b.x0), a.y1.min(b.y1), a.x1.min(b.x1), a.y0.max(b.y0))]]
                } else if a.y0.max(b.y0) < a.y1.min(b.y1) {
                    vec![vec![Rect::new(a.x1.min(b.x1), a.y0.max(b.y0), a.x0.max(b.x0), a.y1.min(b.y1))]]
                } else {
                    // pieces corner to corner: their box, or an L along either
                    let (left, right) = if a.x1 <= b.x0 { (a, b) } else { (b, a) };
                    let (low, high) = (left.y0.min(right.y0), left.y1.max(right.y1));
                    vec![
                        vec![a.union(b)],
                        vec![Rect::new(left.x1, left.y0, right.x1, left.y1), Rect::new(right.x0, low, right.x1, high)],
                        vec![Rect::new(left.x0, low, left.x1, high), Rect::new(left.x0, right.y0, right.x0, right.y1)],
                    ]
                };
                let fits = |rects: &Vec<Rect>| rects.iter().all(|r| board.conflict_with(&Piece { level: piece.level, rect: *r, net: piece.net.clone() }, rules, false).is_none());
                let chosen = candidates.iter().find(|c| fits(c)).unwrap_or(&candidates[0]);
                for fill in chosen {
                    let filled = board.near(piece.level, fill, 0).any(|f| f.net == piece.net && f.rect.encloses(fill)) || fills.iter().any(|f| f.rect == *fill);
                    if !filled {
                        fills.push(Piece { level: piece.level, rect: *fill, net: piece.net.clone() });
                    }
                }
            }
        }
        if fills.is_empty() {
            return Ok(());
        }
        for fill in fills {
            if let Some(other) = board.conflict_with(&fill, rules, false) {
                return Err(format!(
                    "a notch of net {} at {:?} cannot be filled, {:?} of {} is too near",
                    fill.net.as_deref().unwrap_or("?"),
                    fill.rect,
                    other.level,
                    other.net.as_deref().unwrap_or("a blockage")
                ));
            }
            board.add(fill);
        }
    }
    Err(format!("notches were still open after {NOTCH_ROUNDS} rounds of filling"))
}

const NOTCH_ROUNDS: usize = 4;

/// Manufacturing grid, which every drawn edge keeps.
const GRID: Coord = 5;

/// Area of a union of rectangles, in nm².
pub fn union_area(rects: &[Rect]) -> i64 {
    let mut xs: Vec<Coord> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    xs.sort_unstable();
    xs.dedup();
    let mut area = 0;
    for pair in xs.windows(2) {
        let (left, right) = (pair[0], pair[1]);
        let mut spans: Vec<(Coord, Coord)> = rects.iter().filter(|r| r.x0 <= left && r.x1 >= right).map(|r| (r.y0, r.y1)).collect();
        spans.sort_unstable();
        let mut covered = 0;
        let mut reach = Coord::MIN;
        for (y0, y1) in spans {
            let start = y0.max(reach);
            if y1 > start {
                covered += y1 - start;
            }
            reach = reach.max(y1);
        }
        area += covered * (right - left);
    }
    area
}

/// Pieces of one net and level that touch, as groups of indices.
fn groups(board: &Board, level: Level) -> Vec<Vec<usize>> {
    let members: Vec<usize> = (0..board.pieces.len()).filter(|&i| board.pieces[i].level == level && board.pieces[i].net.is_some()).collect();
    let mut root: Vec<usize> = (0..board.pieces.len()).collect();
    fn find(root: &mut Vec<usize>, i: usize) -> usize {
        let mut at = i;
        while root[at] != at {
            root[at] = root[root[at]];
            at = root[at];
        }
        at
    }
    for &a in &members {
        for b in board.near(level, &board.pieces[a].rect, 0) {
            let b_index = board.pieces.iter().position(|p| std::ptr::eq(p, b)).unwrap();
            if b.net == board.pieces[a].net && touches(&b.rect, &board.pieces[a].rect) {
                let (ra, rb) = (find(&mut root, a), find(&mut root, b_index));
                root[ra] = rb;
            }
        }
    }
    let mut by_root: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for &a in &members {
        let r = find(&mut root, a);
        by_root.entry(r).or_default().push(a);
    }
    by_root.into_values().collect()
}

/// Grows every Metal1 and Metal2 shape group below the least area of its
/// layer, by lengthening one of its pieces where the rules allow.
pub fn grow_to_area(board: &mut Board, rules: &RouteRules) -> Result<(), String> {
    for (level, least) in [(Level::Metal1, rules.metal1_area), (Level::Metal2, rules.metal2_area), (Level::Metal3, rules.metal2_area)] {
        for group in groups(board, level) {
            let rects: Vec<Rect> = group.iter().map(|&i| board.pieces[i].rect).collect();
            let area = union_area(&rects);
            if area >= least {
                continue;
            }
            let net = board.pieces[group[0]].net.clone();
            let mut grown = false;
            'pieces: for &i in &group {
                let rect = board.pieces[i].rect;
                let short = least - area;
                let up = ((short + rect.width() - 1) / rect.width() + 4) / 5 * 5;
                let across = ((short + rect.height() - 1) / rect.height() + 4) / 5 * 5;
                let candidates = [
                    Rect::new(rect.x0, rect.y1, rect.x1, rect.y1 + up),
                    Rect::new(rect.x0, rect.y0 - up, rect.x1, rect.y0),
                    Rect::new(rect.x0, rect.y0 - up / 2, rect.x1, rect.y0).union(&Rect::new(rect.x0, rect.y1, rect.x1, rect.y1 + up / 2 + 5)),
                    Rect::new(rect.x1, rect.y0, rect.x1 + across, rect.y1),
                    Rect::new(rect.x0 - across, rect.y0, rect.x0, rect.y1),
                ];
                for extra in candidates {
                    let piece = Piece { level, rect: extra, net: net.clone() };
                    if board.conflict_with(&piece, rules, false).is_none() {
                        board.add(piece);
                        grown = true;
                        break 'pieces;
                    }
                }
            }
            if !grown {
                return Err(format!("{level:?} of net {} near {:?} is below the least area and cannot grow", net.as_deref().unwrap_or("?"), rects[0]));
            }
        }
    }
    Ok(())
}

// ------------------------------------------------------------------------------
// Tests
// ------------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn rules() -> RouteRules {
        RouteRules {
            metal1_width: 160,
            metal1_space: 180,
            metal1_wide_space: 220,
            wide_width: 300,
            metal2_width: 200,
            metal2_space: 210,
            via: 190,
            via_space: 220,
            metal1_via_side: 10,
            metal1_via_end: 50,
            metal2_via_side: 5,
            metal2_via_end: 50,
            poly_space: 180,
            poly_to_activ: 70,
            cont_space: 180,
            poly_cont_to_activ: 140,
            metal1_area: 90_000,
            metal2_area: 144_000,
        }
    }

    fn router(columns: usize) -> Router {
        Router {
            xs: (0..columns).map(|i| 500 + 365 * i as Coord).collect(),
            tracks: (0..9).map(|j| 210 + 420 * j as Coord).collect(),
            rules: rules(),
            metal3: false,
        }
    }

    fn strap(board: &mut Board, x: Coord, y0: Coord, y1: Coord, net: &str) {
        board.add(Piece { level: Level::Metal1, rect: Rect::new(x - 80, y0, x + 80, y1), net: Some(net.into()) });
    }

    fn terminal(column: usize) -> Terminal {
        Terminal { column, y0: 440, y1: 1005 }
    }

    /// Groups of a net's pieces that touch, a via joining the metals above and below it.
    fn connected(board: &Board, net: &str) -> usize {
        let pieces: Vec<&Piece> = board.pieces.iter().filter(|p| p.net.as_deref() == Some(net)).collect();
        let mut group: Vec<usize> = (0..pieces.len()).collect();
        fn find(group: &mut Vec<usize>, i: usize) -> usize {
            if group[i] != i {
                let root = find(group, group[i]);
                group[i] = root;
            }
            group[i]
        }
        let joins = |a: Level, b: Level| {
            a == b || matches!((a, b), (Level::Via1, Level::Metal1 | Level::Metal2) | (Level::Metal1 | Level::Metal2, Level::Via1))
                || matches!((a, b), (Level::Via2, Level::Metal2 | Level::Metal3) | (Level::Metal2 | Level::Metal3, Level::Via2))
        };
        for a in 0..pieces.len() {
            for b in a + 1..pieces.len() {
                if touches(&pieces[a].rect, &pieces[b].rect) && joins(pieces[a].level, pieces[b].level) {
                    let (ra, rb) = (find(&mut group, a), find(&mut group, b));
                    group[ra] = rb;
                }
            }
        }
        let mut roots: Vec<usize> = (0..pieces.len()).map(|i| find(&mut group, i)).collect();
        roots.sort_unstable();
        roots.dedup();
        roots.len()
    }

    #[test]
    fn a_net_on_two_columns_becomes_one_wire() {
        let router = router(8);
        let mut board = Board::default();
        strap(&mut board, 500, 440, 1005, "a");
        strap(&mut board, 500 + 365 * 6, 440, 1005, "a");
        let net = Net { name: "a".into(), terminals: vec![terminal(0), terminal(6)] };
        let routed = router.route(&board, &[net]).unwrap();
        assert_eq!(connected(&routed, "a"), 1);
        assert!(routed.pieces.iter().any(|p| p.level == Level::Metal2 && p.net.as_deref() == Some("a")));
    }

    #[test]
    fn two_nets_never_share_a_track_segment() {
        let router = router(10);
        let mut board = Board::default();
        // interleaved, so that both want the same tracks over the same columns
        for (column, net) in [(0, "a"), (2, "b"), (6, "a"), (8, "b")] {
            strap(&mut board, 500 + 365 * column as Coord, 440, 1005, net);
        }
        let nets = [
            Net { name: "a".into(), terminals: vec![terminal(0), terminal(6)] },
            Net { name: "b".into(), terminals: vec![terminal(2), terminal(8)] },
        ];
        let routed = router.route(&board, &nets).unwrap();
        assert_eq!(connected(&routed, "a"), 1);
        assert_eq!(connected(&routed, "b"), 1);
        for level in [Level::Metal1, Level::Via1, Level::Metal2] {
            let of = |net: &str| routed.pieces.iter().filter(|p| p.level == level && p.net.as_deref() == Some(net)).cloned().collect::<Vec<_>>();
            let mut alone = Board::default();
            for piece in of("b") {
                alone.add(piece);
            }
            for piece in of("a") {
                assert!(alone.conflict_with(&piece, &rules(), false).is_none(), "{piece:?} meets net b");
            }
        }
    }

    #[test]
    fn a_net_that_cannot_be_routed_fails_with_its_name() {
        let router = router(3);
        let mut board = Board::default();
        strap(&mut board, 500, 440, 1005, "n7");
        strap(&mut board, 1230, 440, 1005, "n7");
        // a wall over the middle column on every layer the router uses
        for level in [Level::Metal1, Level::Metal2] {
            board.add(Piece { level, rect: Rect::new(780, -5000, 950, 9000), net: None });
        }
        let net = Net { name: "n7".into(), terminals: vec![terminal(0), terminal(2)] };
        let error = router.route(&board, &[net]).unwrap_err();
        assert!(error.contains("net n7 cannot be routed"), "{error}");
    }

    #[test]
    fn long_nets_take_metal3_and_leave_metal2() {
        let mut router = router(12);
        router.metal3 = true;
        let mut board = Board::default();
        strap(&mut board, 500, 440, 1005, "long");
        strap(&mut board, 500 + 365 * 11, 440, 1005, "long");
        strap(&mut board, 500 + 365 * 2, 440, 1005, "short");
        strap(&mut board, 500 + 365 * 4, 440, 1005, "short");
        let nets = [
            Net { name: "long".into(), terminals: vec![terminal(0), terminal(11)] },
            Net { name: "short".into(), terminals: vec![terminal(2), terminal(4)] },
        ];
        let routed = router.route(&board, &nets).unwrap();
        let on = |net: &str, level: Level| routed.pieces.iter().any(|p| p.level == level && p.net.as_deref() == Some(net));
        assert!(on("long", Level::Metal3) && on("long", Level::Via2));
        assert!(!on("short", Level::Metal3));
        assert_eq!(connected(&routed, "long"), 1);
    }

    #[test]
    fn a_small_terminal_gets_the_least_metal1_area() {
        let router = router(6);
        let board = Board::default();
        let pad = |column: usize| Terminal { column, y0: 1745, y1: 2035 };
        let net = Net { name: "g".into(), terminals: vec![pad(0), pad(4)] };
        let routed = router.route(&board, &[net]).unwrap();
        for group in groups(&routed, Level::Metal1) {
            let rects: Vec<Rect> = group.iter().map(|&i| routed.pieces[i].rect).collect();
            assert!(union_area(&rects) >= 90_000, "{rects:?}");
        }
    }

    #[test]
    fn union_area_counts_overlaps_once() {
        assert_eq!(union_area(&[Rect::new(0, 0, 100, 100)]), 10_000);
        assert_eq!(union_area(&[Rect::new(0, 0, 100, 100), Rect::new(50, 0, 150, 100)]), 15_000);
        assert_eq!(union_area(&[Rect::new(0, 0, 100, 100), Rect::new(200, 0, 300, 100)]), 20_000);
        assert_eq!(union_area(&[]), 0);
    }

    #[test]
    fn a_notch_of_one_net_is_filled_and_one_of_two_nets_is_left() {
        let rules = rules();
        let mut board = Board::default();
        strap(&mut board, 0, 0, 1000, "a");
        strap(&mut board, 330, 0, 1000, "a");
        fill_notches(&mut board, &rules).unwrap();
        assert_eq!(union_area(&board.pieces.iter().map(|p| p.rect).collect::<Vec<_>>()), 490 * 1000);

        let mut board = Board::default();
        strap(&mut board, 0, 0, 1000, "a");
        strap(&mut board, 330, 0, 1000, "b");
        fill_notches(&mut board, &rules).unwrap();
        assert_eq!(board.pieces.len(), 2);
    }

    #[test]
    fn spacing_holds_at_the_rule_and_fails_one_grid_step_short() {
        let rules = rules();
        let mut board = Board::default();
        strap(&mut board, 0, 0, 1000, "a");
        let at = |gap: Coord, level: Level, width: Coord| Piece { level, rect: Rect::new(80 + gap, 0, 80 + gap + width, 1000), net: Some("b".into()) };
        assert!(board.fits(&at(180, Level::Metal1, 160), &rules));
        assert!(!board.fits(&at(175, Level::Metal1, 160), &rules));
        // a piece of the same net that nearly touches makes a notch
        let own = |gap: Coord| Piece { net: Some("a".into()), ..at(gap, Level::Metal1, 160) };
        assert!(board.fits(&own(180), &rules));
        assert!(!board.fits(&own(175), &rules));
        assert!(board.fits(&own(0), &rules));

        // wide metal keeps the larger space
        board.add(Piece { level: Level::Metal1, rect: Rect::new(-5000, -3000, 5000, -2560), net: Some("VSS".into()) });
        let above = |gap: Coord| Piece { level: Level::Metal1, rect: Rect::new(2000, -2560 + gap, 2160, -1000), net: Some("b".into()) };
        assert!(board.fits(&above(220), &rules));
        assert!(!board.fits(&above(215), &rules));

        let mut board = Board::default();
        board.add(Piece { level: Level::Metal2, rect: Rect::new(0, 0, 1000, 200), net: Some("a".into()) });
        let m2 = |gap: Coord| Piece { level: Level::Metal2, rect: Rect::new(0, 200 + gap, 1000, 400 + gap), net: Some("b".into()) };
        assert!(board.fits(&m2(210), &rules));
        assert!(!board.fits(&m2(205), &rules));
        board.add(Piece { level: Level::Via1, rect: Rect::new(0, 0, 190, 190), net: Some("a".into()) });
        let via = |gap: Coord| Piece { level: Level::Via1, rect: Rect::new(190 + gap, 0, 380 + gap, 190), net: Some("a".into()) };
        assert!(board.fits(&via(220), &rules));
        assert!(!board.fits(&via(215), &rules));

        let mut board = Board::default();
        board.add(Piece { level: Level::Activ, rect: Rect::new(0, 0, 1000, 600), net: Some("x".into()) });
        board.add(Piece { level: Level::Poly, rect: Rect::new(2000, 0, 2130, 600), net: Some("g".into()) });
        let pad = |gap: Coord| Piece { level: Level::Poly, rect: Rect::new(0, 600 + gap, 300, 900 + gap), net: Some("g".into()) };
        assert!(board.fits(&pad(70), &rules));
        assert!(!board.fits(&pad(65), &rules));
        let poly = |gap: Coord| Piece { level: Level::Poly, rect: Rect::new(2130 + gap, 300, 2430 + gap, 600), net: Some("h".into()) };
        assert!(board.fits(&poly(180), &rules));
        assert!(!board.fits(&poly(175), &rules));
        let cut = |gap: Coord| Piece { level: Level::Cont, rect: Rect::new(0, 600 + gap, 160, 760 + gap), net: Some("g".into()) };
        assert!(board.fits(&cut(140), &rules));
        assert!(!board.fits(&cut(135), &rules));
    }

    #[test]
    fn a_via_pad_meets_the_enclosures() {
        let rules = rules();
        let [(_, metal1), (_, cut), (_, metal2)] = rules.via_shapes(1000, 1000);
        assert_eq!(cut.width(), 190);
        assert_eq!((metal1.width(), metal1.height()), (210, 290));
        assert_eq!((metal2.width(), metal2.height()), (290, 200));
    }
}
