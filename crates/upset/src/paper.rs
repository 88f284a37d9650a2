// ==============================================================================
// paper.rs  the paper bench and the strike sets of crt_tnul_x1
// ==============================================================================

use std::collections::BTreeMap;

use crate::cases::{self, Bench, Case, Outcome, Start, CELL};
use crate::polarity;
use crate::strike::{self, Charges, Polarity, Search, Shape};

/// The paper's two triples with D = 0, in the paper's directions.
pub const PAPER_TRIPLES: [(&str, [(&str, Polarity); 3]); 2] = [
    ("n2n3n4", [("n2", Polarity::Down), ("n3", Polarity::Up), ("n4", Polarity::Down)]),
    ("n6n8q",  [("n6", Polarity::Down), ("n8", Polarity::Down), ("qs", Polarity::Up)]),
];

pub fn paper_cases(charges: &Charges) -> Vec<Case> {
    let mut cases = Vec::new();
    for (name, hits) in PAPER_TRIPLES {
        for shape in Shape::all() {
            let charge = charges.of(shape);
            cases.push(Case::new(&format!("{name}_{}", shape.name()), false, &hits, shape, charge));
        }
    }
    cases
}

pub fn describe(outcome: &Outcome) -> String {
    let judgement = &outcome.judgement;
    let verdict = if judgement.recovered { "recovered" } else { "NOT RECOVERED" };
    let sides = if judgement.sides_kept { "sides kept" } else { "sides lost" };
    let mut text = format!(
        "{:<30} {:<13} {:<10} largest deviation {} {:.3} V, flipped [{}]",
        outcome.case.name,
        verdict,
        sides,
        judgement.worst.0,
        judgement.worst.1,
        judgement.flipped.join(" ")
    );
    if !judgement.untoggled.is_empty() {
        text.push_str(&format!(", WRITE DID NOT TOGGLE [{}]", judgement.untoggled.join(" ")));
    }
    if !judgement.misheld.is_empty() {
        text.push_str(&format!(", HELD POINT OFF ITS STATE [{}]", judgement.misheld.join(" ")));
    }
    if !judgement.unflipped.is_empty() {
        text.push_str(&format!(", not flipped [{}]", judgement.unflipped.join(" ")));
    }
    for (node, level) in &judgement.leftover {
        text.push_str(&format!(", {node} left at {level:.3} V"));
    }
    text
}

/// 1 when the triple recovered with both shapes from both starts. A triple
/// without exactly one outcome for each shape and start is an error, never a pass.
fn triple_figures(outcomes: &[Outcome]) -> Result<Vec<(&'static str, u8)>, String> {
    PAPER_TRIPLES
        .iter()
        .map(|(name, _)| {
            let prefix = format!("{name}_");
            let cases: Vec<&Outcome> = outcomes.iter().filter(|o| o.case.name.starts_with(&prefix)).collect();
            let expected = Shape::ALL.len() * Start::ALL.len();
            let mut complete = cases.len() == expected;
            for shape in Shape::all() {
                for start in Start::ALL {
                    complete &= cases.iter().filter(|o| o.case.shape == shape && o.case.start == start).count() == 1;
                }
            }
            if !complete {
                return Err(format!("triple {name} has {} outcomes, not one for each shape and start", cases.len()));
            }
            Ok((*name, u8::from(cases.iter().all(|o| o.judgement.recovered))))
        })
        .collect()
}

pub fn print_paper(outcomes: &[Outcome]) -> Result<(), String> {
    for outcome in outcomes {
        println!("  {} at {:.1} fC", describe(outcome), outcome.case.charge * 1e15);
    }
    for (name, figure) in triple_figures(outcomes)? {
        println!("{name} = {figure}");
    }
    Ok(())
}

// ------------------------------------------------------------------------------
// Strike sets outside signoff
// ------------------------------------------------------------------------------

/// Sets that `crest strike` runs.
pub const SETS: [&str; 6] = ["levels", "write", "paper", "section4", "flip", "degraded"];

/// One corner's bench with what the sets need beside it.
pub struct Study {
    pub bench: Bench,
    pub netlist_text: String,
    pub charges: Charges,
    pub workers: usize,
    /// nodes of the flip search, the storage nodes when none are named
    pub nodes: Option<Vec<String>>,
}

pub fn run_set(set: &str, study: &Study) -> Result<(), String> {
    match set {
        "levels" => levels(study),
        "write" => write(study),
        "paper" => print_paper(&study.bench.run_both(&paper_cases(&study.charges), study.workers)?),
        "section4" => section4(study),
        "flip" => flip(study),
        "degraded" => degraded(study),
        other => Err(format!("no strike set {other}; the sets are {}", SETS.join(", "))),
    }
}

// ------------------------------------------------------------------------------
// Levels and polarity
// ------------------------------------------------------------------------------

fn levels(study: &Study) -> Result<(), String> {
    let derived = cases::derived_strikes(&study.bench, cases::TNUL, &study.netlist_text, study.workers)?;
    for (stored_one, (levels, strikes)) in [false, true].into_iter().zip(&derived) {
        println!("D = {}", u8::from(stored_one));
        for strike in strikes {
            let sense = match strike.polarity {
                Some(Polarity::Down) => "down",
                Some(Polarity::Up) => "up",
                None => "-",
            };
            println!("  {:<5} {:>7.3} V  {sense}", strike.node, levels[&strike.node]);
        }
        for difference in polarity::compare(strikes, stored_one) {
            println!("  difference: {difference}");
        }
    }
    Ok(())
}

/// Every storage node at the check of a write of each value, with its margin
/// past VDD/2 toward the stored side, printed also when the write failed.
fn write(study: &Study) -> Result<(), String> {
    let cases: Vec<Case> = [false, true]
        .into_iter()
        .map(|stored_one| Case::new(&format!("written_d{}", u8::from(stored_one)), stored_one, &[], Shape::Long, 0.0))
        .collect();
    let half = study.bench.vdd / 2.0;
    for outcome in study.bench.run(&cases, study.workers)? {
        println!("D = {}", u8::from(outcome.case.stored_one));
        for (node, level) in cases::checked_levels(&outcome)? {
            let high = cases::stored_high(&node, outcome.case.stored_one)?;
            let margin = if high { level - half } else { half - level };
            let verdict = if outcome.judgement.untoggled.contains(&node) { "not written" } else { "written" };
            println!("  {node:<5} {level:>7.3} V  {:>+7.0} mV past VDD/2  {verdict}", margin * 1000.0);
        }
    }
    Ok(())
}

// ------------------------------------------------------------------------------
// Section IV cases
// ------------------------------------------------------------------------------

fn section4(study: &Study) -> Result<(), String> {
    let derived = cases::derived_strikes(&study.bench, cases::TNUL, &study.netlist_text, study.workers)?;
    let mut cases = Vec::new();
    let mut dropped = Vec::new();
    for (index, paper_case) in polarity::paper_cases().iter().enumerate() {
        let strikes = &derived[usize::from(paper_case.stored_one)].1;
        let mut hits = Vec::new();
        for node in &paper_case.nodes {
            match strikes.iter().find(|s| s.node == *node).and_then(|s| s.polarity) {
                Some(polarity) => hits.push((*node, polarity)),
                None => dropped.push(format!("case {index} ({}) at D = {}: {node} is not strikeable", paper_case.nodes.join(" "), u8::from(paper_case.stored_one))),
            }
        }
        if hits.is_empty() {
            continue;
        }
        for shape in Shape::all() {
            let name = format!("c{index:02}_d{}_{}_{}", u8::from(paper_case.stored_one), paper_case.nodes.join(""), shape.name());
            cases.push(Case::new(&name, paper_case.stored_one, &hits, shape, study.charges.of(shape)));
        }
    }
    for line in &dropped {
        println!("  left out: {line}");
    }
    let outcomes = study.bench.run_both(&cases, study.workers)?;
    for outcome in &outcomes {
        println!("  {} ({})", describe(outcome), outcome.case.nodes());
    }
    for start in Start::ALL {
        let started: Vec<&Outcome> = outcomes.iter().filter(|o| o.case.start == start).collect();
        let missed = started.iter().filter(|o| !o.judgement.recovered).count();
        let lost = started.iter().filter(|o| !o.judgement.sides_kept).count();
        println!(
            "section IV cases from the {} start: {} runs, {missed} not recovered, {lost} with a node off its stored side of VDD/2",
            start.name(),
            started.len()
        );
    }
    Ok(())
}

// ------------------------------------------------------------------------------
// Node-flip charges
// ------------------------------------------------------------------------------

fn flip(study: &Study) -> Result<(), String> {
    let derived = cases::derived_strikes(&study.bench, cases::TNUL, &study.netlist_text, study.workers)?;
    let mut targets = Vec::new();
    for (stored_one, (_, strikes)) in [false, true].into_iter().zip(&derived) {
        let chosen = |node: &str| study.nodes.as_ref().map_or(cases::TNUL.storage_nodes().contains(&node), |list| list.iter().any(|n| n == node));
        for strike in strikes.iter().filter(|s| chosen(&s.node)) {
            if let Some(polarity) = strike.polarity {
                targets.push((stored_one, strike.node.clone(), polarity));
            }
        }
    }
    for node in study.nodes.iter().flatten() {
        if !targets.iter().any(|(_, target, _)| target == node) {
            return Err(format!("--nodes names {node}, which is strikeable in neither state"));
        }
    }

    // long shape first, then the short one bracketed from it
    let mut searches: BTreeMap<(bool, String, Shape), Search> = BTreeMap::new();
    let mut cpu = 0.0;
    let mut runs = 0;
    for shape in Shape::all() {
        let cases: Vec<(Case, Option<f64>)> = targets
            .iter()
            .map(|(stored_one, node, polarity)| {
                let name = format!("d{}_{node}_{}", u8::from(*stored_one), shape.name());
                let long = searches.get(&(*stored_one, node.clone(), Shape::Long));
                let hint = long.and_then(Search::charge).filter(|_| shape == Shape::Short);
                (Case::new(&name, *stored_one, &[(node, *polarity)], shape, 0.0), hint)
            })
            .collect();
        for ((stored_one, node, _), (search, seconds)) in targets.iter().zip(study.bench.flip_charges(&cases, study.workers)?) {
            searches.insert((*stored_one, node.clone(), shape), search);
            cpu += seconds;
            runs += search.runs;
        }
    }

    println!("{:<4} {:<5} {:<5} {:>10} {:>10}", "D", "node", "sense", "long fC", "short fC");
    for (stored_one, node, polarity) in &targets {
        let shown = |shape: Shape| match searches[&(*stored_one, node.clone(), shape)].outcome {
            strike::Outcome::Flips(charge) => format!("{:.2}", charge * 1e15),
            strike::Outcome::NeverFlips => format!("> {:.0}", strike::HIGHEST_CHARGE * 1e15),
            strike::Outcome::FlipsAtLow => format!("< {:.1}", strike::LOWEST_CHARGE * 1e15),
        };
        let sense = if *polarity == Polarity::Down { "down" } else { "up" };
        println!("{:<4} {:<5} {:<5} {:>10} {:>10}", u8::from(*stored_one), node, sense, shown(Shape::Long), shown(Shape::Short));
    }
    for shape in Shape::all() {
        let (charge, at) = crate::inject::largest_flip(&searches, shape, |_, _| true)?;
        let spec_charge = study.charges.of(shape);
        println!(
            "largest {} flip charge {:.2} fC ({at}); spec charge {:.1} fC is {:.2} times it",
            shape.name(),
            charge * 1e15,
            spec_charge * 1e15,
            spec_charge / charge
        );
    }
    println!("{runs} runs, {cpu:.1} s of CPU");
    Ok(())
}

// ------------------------------------------------------------------------------
// Levels of the nodes pulled up through a stacked NMOS
// ------------------------------------------------------------------------------

fn degraded(study: &Study) -> Result<(), String> {
    let nets = polarity::diffusions(&study.netlist_text, CELL)?;
    let loads = polarity::gate_loads(&study.netlist_text, CELL)?;
    let vdd = study.bench.vdd;

    // written levels and held points with no strike
    let quiet: Vec<Case> = [false, true].into_iter().map(|one| Case::new(&format!("quiet_d{}", u8::from(one)), one, &[], Shape::Long, 0.0)).collect();
    let quiet = study.bench.run_both(&quiet, study.workers)?;
    for outcome in &quiet {
        if !outcome.judgement.recovered {
            return Err(format!("{} with no strike: {}", outcome.case.name, describe(outcome)));
        }
    }
    let level = |stored_one: bool, start: Start, node: &str| -> Result<f64, String> {
        let outcome = quiet.iter().find(|o| o.case.stored_one == stored_one && o.case.start == start).ok_or("no quiet run")?;
        let prefix = if start == Start::Held { "p" } else { "b" };
        outcome.values.get(&format!("{prefix}_{node}")).copied().ok_or_else(|| format!("{}: no level of {node}", outcome.case.name))
    };

    // nodes at 1 with NMOS diffusion alone
    let mut stacked = Vec::new();
    for stored_one in [false, true] {
        for node in cases::TNUL.storage_nodes() {
            let diffusion = nets.get(node).copied().unwrap_or_default();
            if level(stored_one, Start::Written, node)? > vdd / 2.0 && diffusion.nmos && !diffusion.pmos {
                stacked.push((stored_one, node));
            }
        }
    }

    // each struck alone at the spec charge, from both starts
    let mut cases = Vec::new();
    for (stored_one, node) in &stacked {
        for shape in Shape::all() {
            let name = format!("d{}_{node}_{}", u8::from(*stored_one), shape.name());
            cases.push(Case::new(&name, *stored_one, &[(node, Polarity::Down)], shape, study.charges.of(shape)));
        }
    }
    let outcomes = study.bench.run_both(&cases, study.workers)?;
    let after = |stored_one: bool, node: &str, shape: Shape, start: Start| -> Result<f64, String> {
        let name = format!("d{}_{node}_{}_{}", u8::from(stored_one), shape.name(), start.name());
        let outcome = outcomes.iter().find(|o| o.case.name == name).ok_or_else(|| format!("no run {name}"))?;
        outcome.values.get(&format!("a_{node}")).copied().ok_or_else(|| format!("{name}: no level at the check"))
    };

    println!(
        "{:<3} {:<5} {:>9} {:>8} {:>9} {:>9} {:>9} {:>9}  gates",
        "D", "node", "written V", "held V", "long w V", "long h V", "short w V", "short h V"
    );
    let mut pmos_gates = Vec::new();
    for (stored_one, node) in &stacked {
        let gates = loads.get(*node).cloned().unwrap_or_default();
        for (device, pmos) in &gates {
            if *pmos {
                pmos_gates.push(format!("{node} drives the gate of PMOS {device}"));
            }
        }
        let names: Vec<&str> = gates.iter().map(|(device, _)| device.as_str()).collect();
        println!(
            "{:<3} {:<5} {:>9.3} {:>8.3} {:>9.3} {:>9.3} {:>9.3} {:>9.3}  {}",
            u8::from(*stored_one),
            node,
            level(*stored_one, Start::Written, node)?,
            level(*stored_one, Start::Held, node)?,
            after(*stored_one, node, Shape::Long, Start::Written)?,
            after(*stored_one, node, Shape::Long, Start::Held)?,
            after(*stored_one, node, Shape::Short, Start::Written)?,
            after(*stored_one, node, Shape::Short, Start::Held)?,
            names.join(" ")
        );
    }
    for outcome in &outcomes {
        println!("  {}", describe(outcome));
    }

    for stored_one in [false, true] {
        let index = u8::from(stored_one);
        let pin = level(stored_one, Start::Held, cases::PIN)?;
        let rail = if stored_one { vdd } else { 0.0 };
        println!("Q at D = {index}: {pin:.3} V at the held point, {:.1}% of VDD from its rail", 100.0 * (pin - rail).abs() / vdd);
        if (pin - rail).abs() > 0.1 * vdd {
            return Err(format!("Q at D = {index} is {pin:.3} V at the held point, more than 10% of VDD from its rail"));
        }
    }
    if !pmos_gates.is_empty() {
        return Err(format!("a node pulled up through a stacked NMOS drives a PMOS: {}", pmos_gates.join(", ")));
    }
    println!("no node pulled up through a stacked NMOS drives a PMOS gate, so none leaves a static PMOS current");
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cases::Judgement;

    fn outcome(triple: &str, shape: Shape, start: Start, recovered: bool) -> Outcome {
        let judgement = Judgement {
            recovered,
            untoggled: Vec::new(),
            misheld: Vec::new(),
            worst: ("n2".to_string(), 0.0),
            sides_kept: true,
            flipped: Vec::new(),
            unflipped: Vec::new(),
            leftover: Vec::new(),
        };
        let name = format!("{triple}_{}_{}", shape.name(), start.name());
        let case = Case { start, ..Case::new(&name, false, &[], shape, 1e-15) };
        Outcome { case, values: BTreeMap::new(), judgement, cpu_seconds: 0.0 }
    }

    fn all_recovered() -> Vec<Outcome> {
        let mut outcomes = Vec::new();
        for start in Start::ALL {
            for (triple, _) in PAPER_TRIPLES {
                for shape in Shape::all() {
                    outcomes.push(outcome(triple, shape, start, true));
                }
            }
        }
        outcomes
    }

    #[test]
    fn a_triple_passes_only_with_both_shapes_from_both_starts() {
        assert_eq!(triple_figures(&all_recovered()).unwrap(), vec![("n2n3n4", 1), ("n6n8q", 1)]);
        for index in 0..8 {
            let mut outcomes = all_recovered();
            outcomes[index].judgement.recovered = false;
            let triple = outcomes[index].case.name.split('_').next().unwrap().to_string();
            let figures = triple_figures(&outcomes).unwrap();
            for (name, figure) in figures {
                assert_eq!(figure, u8::from(name != triple), "{} failed, {name}", outcomes[index].case.name);
            }
        }
    }

    #[test]
    fn a_triple_with_a_missing_or_doubled_run_fails() {
        for index in 0..8 {
            let mut outcomes = all_recovered();
            let removed = outcomes.remove(index);
            let triple = removed.case.name.split('_').next().unwrap().to_string();
            assert!(triple_figures(&outcomes).unwrap_err().contains(&triple));
        }
        let mut doubled = all_recovered();
        doubled[1] = outcome("n2n3n4", Shape::Long, Start::Written, true);
        assert!(triple_figures(&doubled).unwrap_err().contains("n2n3n4"));
        let mut restarted = all_recovered();
        restarted[4] = outcome("n2n3n4", Shape::Long, Start::Written, true);
        assert!(triple_figures(&restarted).is_err());
        assert!(triple_figures(&[]).is_err());
    }

    #[test]
    fn paper_cases_are_the_two_triples_with_both_shapes_at_d0() {
        let charges = Charges { long: 84e-15, short: 6.9e-15 };
        let cases = paper_cases(&charges);
        let names: Vec<&str> = cases.iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names, ["n2n3n4_long", "n2n3n4_short", "n6n8q_long", "n6n8q_short"]);
        assert!(cases.iter().all(|c| !c.stored_one && c.start == Start::Written && c.hits.len() == 3));
        assert!((cases[1].charge - 6.9e-15).abs() < 1e-20);
    }
}
