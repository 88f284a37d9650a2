// ==============================================================================
// inject.rs  singles, pairs, triples and flip charges of a latch
// ==============================================================================

use std::collections::BTreeMap;

use crate::cases::{self, Bench, Case, Chunk, Latch, Outcome, Start};
use crate::paper::describe;
use crate::polarity::{self, Strike};
use crate::strike::{self, Charges, Polarity, Search, Shape};

// ------------------------------------------------------------------------------
// Sets
// ------------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Set {
    /// every strikeable node alone
    Singles,
    /// every pair of strikeable storage nodes, and the paper's pairs with h nodes
    Pairs,
    /// every triple of strikeable storage nodes, and the paper's triples with h nodes
    Triples,
    /// every triple of strikeable nodes, h nodes included
    Full,
}

impl Set {
    pub const ROWS: [Set; 3] = [Set::Singles, Set::Pairs, Set::Triples];

    pub fn name(self) -> &'static str {
        match self {
            Set::Singles => "singles",
            Set::Pairs   => "pairs",
            Set::Triples => "triples",
            Set::Full    => "full",
        }
    }
}

/// Strikeable nodes of both stored values, D = 0 first.
pub type Strikeable = [Vec<Strike>; 2];

fn with_polarity(strikes: &[Strike]) -> Vec<(&str, Polarity)> {
    strikes.iter().filter_map(|s| s.polarity.map(|p| (s.node.as_str(), p))).collect()
}

fn combinations<T: Copy>(items: &[T], size: usize) -> Vec<Vec<T>> {
    if size == 0 {
        return vec![Vec::new()];
    }
    let mut out = Vec::new();
    for (index, item) in items.iter().enumerate() {
        for mut rest in combinations(&items[index + 1..], size - 1) {
            rest.insert(0, *item);
            out.push(rest);
        }
    }
    out
}

/// The paper's cases of `size` nodes with an h node, which the sets add to the
/// storage-node combinations of crt_tnul_x1.
fn paper_stack_cases(size: usize) -> Vec<(bool, Vec<&'static str>)> {
    polarity::paper_cases()
        .into_iter()
        .filter(|case| case.nodes.len() == size && case.nodes.iter().any(|node| node.starts_with('h')))
        .map(|case| (case.stored_one, case.nodes))
        .collect()
}

/// Node groups of a set, each with its stored value and polarities, and the
/// paper's groups that name a node that is not strikeable in their state.
pub fn groups(set: Set, latch: Latch, strikeable: &Strikeable) -> (Vec<(bool, Vec<(String, Polarity)>)>, Vec<String>) {
    let mut groups = Vec::new();
    let mut left_out = Vec::new();
    let storage = latch.storage_nodes();
    for (stored_one, strikes) in [false, true].into_iter().zip(strikeable) {
        let all = with_polarity(strikes);
        let stored: Vec<(&str, Polarity)> = all.iter().copied().filter(|(node, _)| storage.contains(node)).collect();
        let chosen = match set {
            Set::Singles => combinations(&all, 1),
            Set::Pairs   => combinations(&stored, 2),
            Set::Triples => combinations(&stored, 3),
            Set::Full    => combinations(&all, 3),
        };
        for group in chosen {
            groups.push((stored_one, group.into_iter().map(|(node, polarity)| (node.to_string(), polarity)).collect()));
        }

        // the paper's cases with stack nodes, on its own latch only
        let size = match set {
            Set::Pairs   => 2,
            Set::Triples => 3,
            _ => continue,
        };
        if latch != cases::TNUL {
            continue;
        }
        for (paper_one, nodes) in paper_stack_cases(size).into_iter().filter(|(one, _)| *one == stored_one) {
            let found: Vec<Option<(String, Polarity)>> =
                nodes.iter().map(|node| all.iter().find(|(name, _)| name == node).map(|(name, polarity)| (name.to_string(), *polarity))).collect();
            if found.iter().all(Option::is_some) {
                groups.push((paper_one, found.into_iter().flatten().collect()));
            } else {
                let missing: Vec<&str> = nodes.iter().zip(&found).filter(|(_, f)| f.is_none()).map(|(node, _)| *node).collect();
                left_out.push(format!("{} at D = {}: {} not strikeable", nodes.join(" "), u8::from(paper_one), missing.join(" ")));
            }
        }
    }
    (groups, left_out)
}

pub fn case_name(set: Set, stored_one: bool, nodes: &[(String, Polarity)], shape: Shape, start: Start) -> String {
    let names: Vec<&str> = nodes.iter().map(|(node, _)| node.as_str()).collect();
    format!("{}_d{}_{}_{}_{}", set.name(), u8::from(stored_one), names.join("_"), shape.name(), start.name())
}

/// Cases of a set with both shapes from both starts, at the spec charges.
pub fn set_cases(set: Set, latch: Latch, strikeable: &Strikeable, charges: &Charges) -> (Vec<Case>, Vec<String>) {
    let (groups, left_out) = groups(set, latch, strikeable);
    let mut cases = Vec::new();
    for start in Start::ALL {
        for shape in Shape::all() {
            for (stored_one, nodes) in &groups {
                let hits: Vec<(&str, Polarity)> = nodes.iter().map(|(node, polarity)| (node.as_str(), *polarity)).collect();
                let name = case_name(set, *stored_one, nodes, shape, start);
                cases.push(Case { latch, start, ..Case::new(&name, *stored_one, &hits, shape, charges.of(shape)) });
            }
        }
    }
    (cases, left_out)
}

/// Strikeable nodes of both values from the written chunks' levels.
pub fn strikeable(netlist: &str, chunks: &[Chunk], vdd: f64) -> Result<Strikeable, String> {
    let mut both: Strikeable = [Vec::new(), Vec::new()];
    for (index, stored_one) in [false, true].into_iter().enumerate() {
        let chunk = chunks
            .iter()
            .find(|c| c.stored_one == stored_one && c.start == Start::Written)
            .ok_or_else(|| format!("no written chunk at D = {}", u8::from(stored_one)))?;
        let nets = polarity::diffusions(netlist, chunk.latch.cell)?;
        let levels = cases::inner_levels(&chunk.nets, &chunk.values)?;
        both[index] = polarity::strikeable(&nets, &levels, vdd)?;
    }
    Ok(both)
}

// ------------------------------------------------------------------------------
// Figures
// ------------------------------------------------------------------------------

/// Share of a set's cases at one shape that recovered, in %. A set with no case
/// at that shape, or a case counted twice, is an error.
pub fn recovered_pct(outcomes: &[Outcome], set: Set, shape: Shape) -> Result<f64, String> {
    let prefix = format!("{}_", set.name());
    let chosen: Vec<&Outcome> = outcomes.iter().filter(|o| o.case.name.starts_with(&prefix) && o.case.shape == shape).collect();
    if chosen.is_empty() {
        return Err(format!("no {} case ran with the {} shape", set.name(), shape.name()));
    }
    let mut names: Vec<&str> = chosen.iter().map(|o| o.case.name.as_str()).collect();
    names.sort_unstable();
    if let Some(pair) = names.windows(2).find(|pair| pair[0] == pair[1]) {
        return Err(format!("case {} ran twice", pair[0]));
    }
    let recovered = chosen.iter().filter(|o| o.judgement.recovered).count();
    Ok(100.0 * recovered as f64 / chosen.len() as f64)
}

/// Class of a struck group of crt_tnul_x1 by the modules it reaches: "one
/// module", "two modules" or "three modules", or "outside the modules" when a
/// node belongs to none (a clock phase or a write-path node).
pub fn module_class(nodes: &[&str]) -> &'static str {
    let mut modules: Vec<u8> = Vec::new();
    for node in nodes {
        match polarity::module(node) {
            Some(module) if !modules.contains(&module) => modules.push(module),
            Some(_) => {}
            None => return "outside the modules",
        }
    }
    match modules.len() {
        1 => "one module",
        2 => "two modules",
        _ => "three modules",
    }
}

/// Recovered and run cases of a multi-node set by shape and module class.
pub fn by_class(outcomes: &[Outcome], set: Set) -> BTreeMap<(Shape, &'static str), (usize, usize)> {
    let prefix = format!("{}_", set.name());
    let mut classes: BTreeMap<(Shape, &'static str), (usize, usize)> = BTreeMap::new();
    for outcome in outcomes.iter().filter(|o| o.case.name.starts_with(&prefix)) {
        let nodes: Vec<&str> = outcome.case.hits.iter().map(|hit| hit.node.as_str()).collect();
        let entry = classes.entry((outcome.case.shape, module_class(&nodes))).or_default();
        entry.0 += usize::from(outcome.judgement.recovered);
        entry.1 += 1;
    }
    classes
}

/// Flip searches by stored value, node and shape.
pub type Searches = BTreeMap<(bool, String, Shape), Search>;

/// Largest flip charge of a shape among the chosen nodes and where it was
/// found. A node that never flipped within the search leaves the largest
/// unknown, which is an error.
pub fn largest_flip(searches: &Searches, shape: Shape, chosen: impl Fn(bool, &str) -> bool) -> Result<(f64, String), String> {
    let mut largest: Option<(f64, String)> = None;
    for ((stored_one, node, _), search) in searches.iter().filter(|((one, node, s), _)| *s == shape && chosen(*one, node)) {
        let at = format!("{node} at D = {}", u8::from(*stored_one));
        let charge = match search.outcome {
            strike::Outcome::Flips(charge) => charge,
            strike::Outcome::FlipsAtLow => strike::LOWEST_CHARGE,
            strike::Outcome::NeverFlips => {
                return Err(format!("{at} never flipped with the {} shape up to {:.0} fC", shape.name(), strike::HIGHEST_CHARGE * 1e15))
            }
        };
        if largest.as_ref().map_or(true, |(best, _)| charge > *best) {
            largest = Some((charge, at));
        }
    }
    largest.ok_or_else(|| format!("no chosen node was searched with the {} shape", shape.name()))
}

pub fn shown_charge(search: &Search) -> String {
    match search.outcome {
        strike::Outcome::Flips(charge) => format!("{:.2}", charge * 1e15),
        strike::Outcome::NeverFlips => format!("> {:.0}", strike::HIGHEST_CHARGE * 1e15),
        strike::Outcome::FlipsAtLow => format!("< {:.1}", strike::LOWEST_CHARGE * 1e15),
    }
}

// ------------------------------------------------------------------------------
// Bench
// ------------------------------------------------------------------------------

/// One latch at one corner, with its restart template.
pub struct Inject {
    pub bench: Bench,
    pub restart: String,
    pub latch: Latch,
    pub netlist_text: String,
    pub charges: Charges,
    pub workers: usize,
}

#[derive(Default)]
pub struct Report {
    /// cases of each set that ran, none for a set that the latch cannot form
    pub sizes: Vec<(Set, usize)>,
    pub outcomes: Vec<Outcome>,
    pub left_out: Vec<String>,
    pub searches: Searches,
    /// sense of each searched node, by stored value and node
    pub polarities: BTreeMap<(bool, String), Polarity>,
    /// stored values whose write did not toggle, which no flip search starts from
    pub unsearched: Vec<(bool, Vec<String>)>,
    pub two_pc: Vec<Outcome>,
    pub chunks: Vec<Chunk>,
    pub cpu_seconds: f64,
    pub runs: usize,
}

impl Inject {
    pub fn chunks(&self) -> Result<Vec<Chunk>, String> {
        self.bench.chunks(self.latch, self.workers)
    }

    /// Runs the sets' cases, the flip searches of every strikeable node and the
    /// single strikes at the highest charge.
    pub fn run(&self, sets: &[Set], flips: bool) -> Result<Report, String> {
        let chunks = self.chunks()?;
        let strikeable = strikeable(&self.netlist_text, &chunks, self.bench.vdd)?;
        let mut report = Report { cpu_seconds: chunks.iter().map(|c| c.cpu_seconds).sum(), runs: chunks.len(), ..Report::default() };

        for &set in sets {
            let (cases, left_out) = set_cases(set, self.latch, &strikeable, &self.charges);
            report.left_out.extend(left_out.into_iter().map(|line| format!("{}: {line}", set.name())));
            let outcomes = self.bench.run_restarted(&self.restart, &cases, &chunks, self.workers)?;
            report.cpu_seconds += outcomes.iter().map(|o| o.cpu_seconds).sum::<f64>();
            report.runs += outcomes.len();
            report.sizes.push((set, outcomes.len()));
            report.outcomes.extend(outcomes);
        }

        if flips {
            self.flip_charges(&strikeable, &chunks, &mut report)?;
            self.two_pc(&strikeable, &chunks, &mut report)?;
        }
        report.chunks = chunks;
        Ok(report)
    }

    /// Long shape first, then the short one bracketed from it. A stored value
    /// whose write did not toggle is left unsearched.
    fn flip_charges(&self, strikeable: &Strikeable, chunks: &[Chunk], report: &mut Report) -> Result<(), String> {
        let mut targets = Vec::new();
        for (stored_one, strikes) in [false, true].into_iter().zip(strikeable) {
            let chunk = cases::chunk_of(&Case { latch: self.latch, ..Case::new("flip", stored_one, &[], Shape::Long, 0.0) }, chunks)?;
            if !chunk.judgement.untoggled.is_empty() {
                report.unsearched.push((stored_one, chunk.judgement.untoggled.clone()));
                continue;
            }
            for (node, polarity) in with_polarity(strikes) {
                targets.push((stored_one, node.to_string(), polarity));
                report.polarities.insert((stored_one, node.to_string()), polarity);
            }
        }
        for shape in Shape::all() {
            let cases: Vec<(Case, Option<f64>)> = targets
                .iter()
                .map(|(stored_one, node, polarity)| {
                    let name = format!("flip_d{}_{node}_{}", u8::from(*stored_one), shape.name());
                    let hint = report.searches.get(&(*stored_one, node.clone(), Shape::Long)).and_then(Search::charge).filter(|_| shape == Shape::Short);
                    (Case { latch: self.latch, ..Case::new(&name, *stored_one, &[(node, *polarity)], shape, 0.0) }, hint)
                })
                .collect();
            let found = self.bench.flip_charges_restarted(&self.restart, &cases, chunks, self.workers)?;
            for ((stored_one, node, _), (search, seconds)) in targets.iter().zip(found) {
                report.cpu_seconds += seconds;
                report.runs += search.runs;
                report.searches.insert((*stored_one, node.clone(), shape), search);
            }
        }
        Ok(())
    }

    /// Every strikeable node alone at the highest charge of the search, from the
    /// written start, judged as any case is.
    fn two_pc(&self, strikeable: &Strikeable, chunks: &[Chunk], report: &mut Report) -> Result<(), String> {
        let (groups, _) = groups(Set::Singles, self.latch, strikeable);
        let mut cases = Vec::new();
        for shape in Shape::all() {
            for (stored_one, nodes) in &groups {
                let hits: Vec<(&str, Polarity)> = nodes.iter().map(|(node, polarity)| (node.as_str(), *polarity)).collect();
                let name = format!("2pc_d{}_{}_{}", u8::from(*stored_one), nodes[0].0, shape.name());
                cases.push(Case { latch: self.latch, ..Case::new(&name, *stored_one, &hits, shape, strike::HIGHEST_CHARGE) });
            }
        }
        let outcomes = self.bench.run_restarted(&self.restart, &cases, chunks, self.workers)?;
        report.cpu_seconds += outcomes.iter().map(|o| o.cpu_seconds).sum::<f64>();
        report.runs += outcomes.len();
        report.two_pc = outcomes;
        Ok(())
    }
}

// ------------------------------------------------------------------------------
// Printing
// ------------------------------------------------------------------------------

fn state_of(outcome: &Outcome) -> String {
    format!("D = {}, {} start", u8::from(outcome.case.stored_one), outcome.case.start.name())
}

/// The chunks, every miss, the flip charges and the figures that signoff reads.
pub fn print_report(report: &Report, charges: &Charges, corner: &str) -> Result<(), String> {
    let sets: Vec<Set> = report.sizes.iter().map(|(set, _)| *set).collect();
    for chunk in &report.chunks {
        let verdict = if chunk.judgement.recovered { "in its state".to_string() } else { quiet_fault(&chunk.judgement) };
        println!("  chunk D = {} {:<7} {verdict}", u8::from(chunk.stored_one), chunk.start.name());
    }
    for line in &report.left_out {
        println!("  left out: {line}");
    }

    for &set in &sets {
        for shape in Shape::all() {
            let misses: Vec<&Outcome> =
                report.outcomes.iter().filter(|o| o.case.name.starts_with(&format!("{}_", set.name())) && o.case.shape == shape && !o.judgement.recovered).collect();
            for outcome in &misses {
                println!("  miss {} [{}] {}, {}, {corner}: {}", set.name(), outcome.case.nodes(), state_of(outcome), shape.name(), describe(outcome));
            }
        }
    }

    if report.chunks.first().is_some_and(|c| c.latch == cases::TNUL) {
        for &set in sets.iter().filter(|set| **set != Set::Singles) {
            for ((shape, class), (recovered, total)) in by_class(&report.outcomes, set) {
                println!("  {} {}, {class}: {recovered} of {total} recovered", set.name(), shape.name());
            }
        }
    }

    if !report.searches.is_empty() || !report.unsearched.is_empty() {
        println!("  {:<4} {:<5} {:<5} {:>10} {:>10}", "D", "node", "sense", "long fC", "short fC");
        let mut keys: Vec<(bool, &String)> = report.searches.keys().map(|(one, node, _)| (*one, node)).collect();
        keys.dedup();
        for (stored_one, node) in keys {
            let long = &report.searches[&(stored_one, node.clone(), Shape::Long)];
            let short = report.searches.get(&(stored_one, node.clone(), Shape::Short)).map_or("-".to_string(), shown_charge);
            let sense = match report.polarities.get(&(stored_one, node.clone())) {
                Some(Polarity::Down) => "down",
                Some(Polarity::Up) => "up",
                None => "",
            };
            println!("  {:<4} {:<5} {:<5} {:>10} {:>10}", u8::from(stored_one), node, sense, shown_charge(long), short);
        }
        for (stored_one, untoggled) in &report.unsearched {
            println!("  no flip search at D = {}: the write did not toggle {}", u8::from(*stored_one), untoggled.join(" "));
        }
        for outcome in report.two_pc.iter().filter(|o| !o.judgement.recovered) {
            println!("  2 pC leaves the latch off its state: [{}] {}, {}", outcome.case.nodes(), state_of(outcome), outcome.case.shape.name());
        }
        let wrong = report.two_pc.iter().filter(|o| !o.judgement.sides_kept).count();
        println!("  2 pC single strikes: {} runs, {} not recovered, {wrong} with a node off its stored side", report.two_pc.len(), report.two_pc.iter().filter(|o| !o.judgement.recovered).count());
    }

    println!("  {} runs, {:.1} s of CPU ({:.2} CPU min) at {corner}", report.runs, report.cpu_seconds, report.cpu_seconds / 60.0);

    for &(set, size) in &report.sizes {
        if size == 0 {
            println!("  {}: {} has too few strikeable storage nodes to form one", set.name(), report.chunks.first().map_or("the latch", |c| c.latch.cell));
            continue;
        }
        for shape in Shape::all() {
            println!("{}_{}_pct = {:.2}", set.name(), shape.name(), recovered_pct(&report.outcomes, set, shape)?);
        }
    }
    if !report.searches.is_empty() || !report.unsearched.is_empty() {
        let struck = multi_node_targets(&report.outcomes);
        for shape in Shape::all() {
            let name = format!("qinj_margin_{}", shape.name());
            if let Ok((charge, at)) = largest_flip(&report.searches, shape, |_, _| true) {
                println!("  largest {} flip charge of any strikeable node {:.2} fC ({at})", shape.name(), charge * 1e15);
            }
            if !report.unsearched.is_empty() {
                println!("  {name} not measured: the flip charges of a stored value whose write did not toggle are unknown");
                continue;
            }
            match largest_flip(&report.searches, shape, |one, node| struck.contains(&(one, node.to_string()))) {
                Ok((charge, at)) => {
                    println!("  largest {} flip charge of a node that the pairs and triples strike {:.2} fC ({at}), spec charge {:.2} fC", shape.name(), charge * 1e15, charges.of(shape) * 1e15);
                    println!("{name} = {:.3}", charges.of(shape) / charge);
                }
                Err(error) => println!("  {name} not measured: {error}"),
            }
        }
    }
    Ok(())
}

/// One line per case of the sets: set, stored value, struck nodes, shape,
/// start, corner and whether it recovered.
pub fn outcome_table(report: &Report, corner: &str) -> String {
    let mut text = String::from("set,stored,nodes,shape,start,corner,recovered\n");
    for outcome in &report.outcomes {
        let set = outcome.case.name.split('_').next().unwrap_or("");
        text.push_str(&format!(
            "{set},{},{},{},{},{corner},{}\n",
            u8::from(outcome.case.stored_one),
            outcome.case.nodes(),
            outcome.case.shape.name(),
            outcome.case.start.name(),
            u8::from(outcome.judgement.recovered)
        ));
    }
    text
}

/// Nodes that a pair or triple strikes, by stored value: the nodes whose flip
/// the spec charge must make sure of.
pub fn multi_node_targets(outcomes: &[Outcome]) -> Vec<(bool, String)> {
    let mut targets: Vec<(bool, String)> = outcomes
        .iter()
        .filter(|o| o.case.hits.len() > 1)
        .flat_map(|o| o.case.hits.iter().map(move |hit| (o.case.stored_one, hit.node.clone())))
        .collect();
    targets.sort();
    targets.dedup();
    targets
}

fn quiet_fault(judgement: &cases::Judgement) -> String {
    let mut parts = Vec::new();
    if !judgement.untoggled.is_empty() {
        parts.push(format!("WRITE DID NOT TOGGLE [{}]", judgement.untoggled.join(" ")));
    }
    if !judgement.misheld.is_empty() {
        parts.push(format!("HELD POINT OFF ITS STATE [{}]", judgement.misheld.join(" ")));
    }
    if parts.is_empty() {
        parts.push(format!("off its level at the check, {} by {:.3} V", judgement.worst.0, judgement.worst.1));
    }
    parts.join(", ")
}

// ------------------------------------------------------------------------------
// Tests
// ------------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cases::Judgement;

    fn strike(node: &str, polarity: Option<Polarity>) -> Strike {
        Strike { node: node.to_string(), high: polarity == Some(Polarity::Down), polarity }
    }

    fn strikeable_tnul() -> Strikeable {
        let zero = vec![
            strike("h2", None),
            strike("h4", Some(Polarity::Up)),
            strike("h6", None),
            strike("h8", Some(Polarity::Down)),
            strike("h12", Some(Polarity::Down)),
            strike("n1", None),
            strike("n2", Some(Polarity::Down)),
            strike("n3", Some(Polarity::Up)),
            strike("n4", Some(Polarity::Down)),
            strike("clk1", Some(Polarity::Up)),
        ];
        let one = vec![strike("n1", Some(Polarity::Down)), strike("n3", Some(Polarity::Down)), strike("n4", Some(Polarity::Up)), strike("qs", Some(Polarity::Down))];
        [zero, one]
    }

    #[test]
    fn combinations_count_as_binomials() {
        let items: Vec<u8> = (0..9).collect();
        assert_eq!(combinations(&items, 1).len(), 9);
        assert_eq!(combinations(&items, 2).len(), 36);
        assert_eq!(combinations(&items, 3).len(), 84);
        assert_eq!(combinations(&items[..2], 3).len(), 0);
    }

    #[test]
    fn singles_take_every_strikeable_node_and_pairs_only_storage() {
        let strikeable = strikeable_tnul();
        let (singles, _) = groups(Set::Singles, cases::TNUL, &strikeable);
        assert_eq!(singles.len(), 7 + 4);
        let (pairs, left_out) = groups(Set::Pairs, cases::TNUL, &strikeable);
        // n2 n3 n4 at D = 0 and n1 n3 n4 qs at D = 1, then n3 h4 of the paper
        assert_eq!(pairs.len(), 3 + 6 + 1);
        assert!(pairs.iter().any(|(one, nodes)| !one && nodes.iter().map(|n| n.0.as_str()).collect::<Vec<_>>() == ["n3", "h4"]));
        assert_eq!(left_out, ["h2 h4 at D = 0: h2 not strikeable"]);
    }

    #[test]
    fn triples_add_the_paper_stack_triples_that_can_be_struck() {
        let (triples, left_out) = groups(Set::Triples, cases::TNUL, &strikeable_tnul());
        assert_eq!(triples.len(), 1 + 4 + 1);
        assert!(triples.iter().any(|(_, nodes)| nodes.iter().map(|n| n.0.as_str()).collect::<Vec<_>>() == ["h4", "h8", "h12"]));
        assert_eq!(left_out, ["h6 h8 n4 at D = 0: h6 not strikeable"]);
        let (kit, kit_left_out) = groups(Set::Triples, cases::KIT_LATCH, &strikeable_tnul());
        assert!(kit.is_empty() && kit_left_out.is_empty());
    }

    #[test]
    fn full_set_strikes_every_triple_of_strikeable_nodes() {
        let (full, _) = groups(Set::Full, cases::TNUL, &strikeable_tnul());
        assert_eq!(full.len(), 35 + 4);
    }

    #[test]
    fn set_cases_run_both_shapes_from_both_starts_with_distinct_names() {
        let charges = Charges { long: 84e-15, short: 9.9e-15 };
        let (cases, _) = set_cases(Set::Pairs, cases::TNUL, &strikeable_tnul(), &charges);
        assert_eq!(cases.len(), 10 * 4);
        let mut names: Vec<&str> = cases.iter().map(|c| c.name.as_str()).collect();
        names.sort_unstable();
        names.dedup();
        assert_eq!(names.len(), 40);
        assert!(cases.iter().filter(|c| c.shape == Shape::Short).all(|c| (c.charge - 9.9e-15).abs() < 1e-20));
        assert_eq!(cases.iter().filter(|c| c.start == Start::Held).count(), 20);
        assert!(names.contains(&"pairs_d0_n3_h4_long_held"));
    }

    fn outcome(name: &str, shape: Shape, recovered: bool) -> Outcome {
        let judgement = Judgement {
            recovered,
            untoggled: Vec::new(),
            misheld: Vec::new(),
            worst: ("n2".to_string(), 0.0),
            sides_kept: recovered,
            flipped: Vec::new(),
            unflipped: Vec::new(),
            leftover: Vec::new(),
        };
        Outcome { case: Case::new(name, false, &[], shape, 1e-15), values: BTreeMap::new(), judgement, cpu_seconds: 0.0 }
    }

    #[test]
    fn percent_counts_one_set_and_shape() {
        let outcomes = vec![
            outcome("pairs_a", Shape::Long, true),
            outcome("pairs_b", Shape::Long, false),
            outcome("pairs_c", Shape::Long, true),
            outcome("pairs_d", Shape::Short, false),
            outcome("triples_a", Shape::Long, false),
        ];
        assert!((recovered_pct(&outcomes, Set::Pairs, Shape::Long).unwrap() - 200.0 / 3.0).abs() < 1e-9);
        assert_eq!(recovered_pct(&outcomes, Set::Pairs, Shape::Short).unwrap(), 0.0);
        assert_eq!(recovered_pct(&outcomes, Set::Triples, Shape::Long).unwrap(), 0.0);
        assert!(recovered_pct(&outcomes, Set::Singles, Shape::Long).is_err());
        assert!(recovered_pct(&outcomes, Set::Triples, Shape::Short).is_err());
    }

    #[test]
    fn outcome_table_has_a_line_per_case() {
        let report = Report { outcomes: vec![outcome("pairs_d0_n2_n3_long_written", Shape::Long, true), outcome("triples_d0_n2_n3_n4_short_held", Shape::Short, false)], ..Report::default() };
        let table = outcome_table(&report, "typ");
        let lines: Vec<&str> = table.lines().collect();
        assert_eq!(lines[0], "set,stored,nodes,shape,start,corner,recovered");
        assert_eq!(lines[1], "pairs,0,,long,written,typ,1");
        assert!(lines[2].starts_with("triples,0,,short,"));
        assert!(lines[2].ends_with(",typ,0"));
    }

    #[test]
    fn groups_are_classed_by_the_modules_they_reach() {
        assert_eq!(module_class(&["n1", "n4"]), "one module");
        assert_eq!(module_class(&["n1", "h5"]), "two modules");
        assert_eq!(module_class(&["n2", "n6", "n10"]), "three modules");
        assert_eq!(module_class(&["qs", "n9", "h12"]), "one module");
        assert_eq!(module_class(&["n2", "clk1"]), "outside the modules");
        assert_eq!(module_class(&["clk1", "n2"]), "outside the modules");
    }

    #[test]
    fn classes_count_recovered_and_run_cases() {
        let mut cases = Vec::new();
        for (name, nodes, recovered) in [("pairs_a", ["n1", "n2"], true), ("pairs_b", ["n1", "n5"], false), ("pairs_c", ["n3", "n4"], false), ("triples_d", ["n1", "n2"], false)] {
            let mut o = outcome(name, Shape::Long, recovered);
            o.case.hits = Case::new("x", false, &[(nodes[0], Polarity::Down), (nodes[1], Polarity::Down)], Shape::Long, 1e-15).hits;
            cases.push(o);
        }
        let classes = by_class(&cases, Set::Pairs);
        assert_eq!(classes[&(Shape::Long, "one module")], (1, 2));
        assert_eq!(classes[&(Shape::Long, "two modules")], (0, 1));
        assert_eq!(classes.len(), 2);
    }

    #[test]
    fn percent_refuses_a_case_counted_twice() {
        let outcomes = vec![outcome("singles_a", Shape::Long, true), outcome("singles_a", Shape::Long, true)];
        assert!(recovered_pct(&outcomes, Set::Singles, Shape::Long).unwrap_err().contains("twice"));
    }

    #[test]
    fn ninety_percent_is_told_from_just_below() {
        let mut outcomes: Vec<Outcome> = (0..9).map(|i| outcome(&format!("triples_{i}"), Shape::Long, true)).collect();
        outcomes.push(outcome("triples_9", Shape::Long, false));
        assert_eq!(recovered_pct(&outcomes, Set::Triples, Shape::Long).unwrap(), 90.0);
        outcomes.push(outcome("triples_10", Shape::Long, false));
        assert!(recovered_pct(&outcomes, Set::Triples, Shape::Long).unwrap() < 90.0);
    }

    fn search(outcome: strike::Outcome) -> Search {
        Search { outcome, runs: 7 }
    }

    fn searches(entries: &[(&str, Shape, strike::Outcome)]) -> Searches {
        entries.iter().map(|(node, shape, outcome)| ((false, node.to_string(), *shape), search(*outcome))).collect()
    }

    #[test]
    fn largest_flip_is_found_in_either_order() {
        let first = searches(&[("n3", Shape::Long, strike::Outcome::Flips(5e-14)), ("n4", Shape::Long, strike::Outcome::Flips(2e-14))]);
        assert_eq!(largest_flip(&first, Shape::Long, |_, _| true).unwrap().1, "n3 at D = 0");
        let second = searches(&[("n3", Shape::Long, strike::Outcome::Flips(2e-14)), ("n4", Shape::Long, strike::Outcome::Flips(5e-14))]);
        assert_eq!(largest_flip(&second, Shape::Long, |_, _| true).unwrap().1, "n4 at D = 0");
    }

    #[test]
    fn a_node_that_never_flips_or_no_node_at_all_fails() {
        let never = searches(&[("n3", Shape::Long, strike::Outcome::Flips(5e-14)), ("n4", Shape::Long, strike::Outcome::NeverFlips)]);
        assert!(largest_flip(&never, Shape::Long, |_, _| true).unwrap_err().contains("n4"));
        assert!(largest_flip(&never, Shape::Short, |_, _| true).is_err());
        let low = searches(&[("n2", Shape::Short, strike::Outcome::FlipsAtLow)]);
        assert_eq!(largest_flip(&low, Shape::Short, |_, _| true).unwrap().0, strike::LOWEST_CHARGE);
    }

    #[test]
    fn largest_flip_counts_only_the_chosen_nodes_in_either_order() {
        for (first, second) in [("clk1", "n4"), ("n4", "clk1")] {
            let charge = |node: &str| if node == "clk1" { 8e-14 } else { 3e-14 };
            let found = searches(&[(first, Shape::Long, strike::Outcome::Flips(charge(first))), (second, Shape::Long, strike::Outcome::Flips(charge(second)))]);
            assert_eq!(largest_flip(&found, Shape::Long, |_, node| node != "clk1").unwrap(), (3e-14, "n4 at D = 0".to_string()));
            assert_eq!(largest_flip(&found, Shape::Long, |_, _| true).unwrap().1, "clk1 at D = 0");
        }
        let never = searches(&[("clk1", Shape::Long, strike::Outcome::NeverFlips), ("n4", Shape::Long, strike::Outcome::Flips(3e-14))]);
        assert!(largest_flip(&never, Shape::Long, |_, node| node == "n4").is_ok());
        assert!(largest_flip(&never, Shape::Long, |_, node| node == "n9").is_err());
    }

    #[test]
    fn multi_node_targets_leave_out_the_singles() {
        let mut pair = outcome("pairs_d0_n2_n3_long_written", Shape::Long, true);
        pair.case.hits = Case::new("p", false, &[("n2", Polarity::Down), ("n3", Polarity::Up)], Shape::Long, 1e-15).hits;
        let mut single = outcome("singles_d0_clk1_long_written", Shape::Long, true);
        single.case.hits = Case::new("s", false, &[("clk1", Polarity::Up)], Shape::Long, 1e-15).hits;
        assert_eq!(multi_node_targets(&[single, pair.clone(), pair]), [(false, "n2".to_string()), (false, "n3".to_string())]);
    }
}
