// ==============================================================================
// bench.rs  crest paper and crest strike, the latch's strike benches
// ==============================================================================

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use ::char::corner::{read_corners, Corner};
use ::char::polarity;
use ::char::runner;
use ::char::strike::{self, Polarity, Search, Shape};
use ::char::upset::{self, Bench, Case, Outcome, CELL};

use crate::args::{options, workers};
use crate::spec;

pub const TEMPLATE: &str = "benches/paper.sp";

/// The paper's two triples with D = 0, in the paper's directions.
pub const PAPER_TRIPLES: [(&str, [(&str, Polarity); 3]); 2] = [
    ("n2n3n4", [("n2", Polarity::Down), ("n3", Polarity::Up), ("n4", Polarity::Down)]),
    ("n6n8q",  [("n6", Polarity::Down), ("n8", Polarity::Down), ("qs", Polarity::Up)]),
];

fn read(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))
}

fn paper_cases(charges: &spec::Inject) -> Vec<Case> {
    let mut cases = Vec::new();
    for (name, hits) in PAPER_TRIPLES {
        for shape in Shape::all() {
            let charge = charges.charge(shape == Shape::Long);
            cases.push(Case::new(&format!("{name}_{}", shape.name()), false, &hits, shape, charge));
        }
    }
    cases
}

fn describe(outcome: &Outcome) -> String {
    let judgement = &outcome.judgement;
    let verdict = if judgement.recovered { "recovered" } else { "NOT RECOVERED" };
    let logic = if judgement.logic_kept { "logic kept" } else { "logic lost" };
    let mut text = format!(
        "{:<24} {:<13} {:<10} largest change {} {:.3} V, flipped [{}]",
        outcome.case.name,
        verdict,
        logic,
        judgement.worst.0,
        judgement.worst.1,
        judgement.flipped.join(" ")
    );
    if !judgement.unwritten.is_empty() {
        text.push_str(&format!(", NOT WRITTEN [{}]", judgement.unwritten.join(" ")));
    }
    if !judgement.held.is_empty() {
        text.push_str(&format!(", not flipped [{}]", judgement.held.join(" ")));
    }
    for (node, level) in &judgement.leftover {
        text.push_str(&format!(", {node} left at {level:.3} V"));
    }
    text
}

/// 1 when the triple recovered with both shapes. A triple without exactly one
/// outcome for each shape is an error, never a pass.
fn triple_figures(outcomes: &[Outcome]) -> Result<Vec<(&'static str, u8)>, String> {
    PAPER_TRIPLES
        .iter()
        .map(|(name, _)| {
            let prefix = format!("{name}_");
            let cases: Vec<&Outcome> = outcomes.iter().filter(|o| o.case.name.starts_with(&prefix)).collect();
            let shapes = Shape::all().filter(|shape| cases.iter().filter(|o| o.case.shape == *shape).count() == 1).count();
            if cases.len() != Shape::ALL.len() || shapes != Shape::ALL.len() {
                return Err(format!("triple {name} has {} outcomes, not one for each shape", cases.len()));
            }
            Ok((*name, u8::from(cases.iter().all(|o| o.judgement.recovered))))
        })
        .collect()
}

// ------------------------------------------------------------------------------
// crest paper, the signoff command bench
// ------------------------------------------------------------------------------

const PAPER_OPTIONS: [&str; 3] = ["--spec", "--template", "--jobs"];

pub fn paper(args: &[String]) -> Result<(), String> {
    let found = options(args, &PAPER_OPTIONS)?;
    let spec = spec::load(Path::new(found.get("--spec").map_or("spec/hitcnt.toml", String::as_str)))?;
    let template_path = PathBuf::from(found.get("--template").map_or(TEMPLATE, String::as_str));
    let workers = workers(found.get("--jobs"))?;

    let variable = |name: &str| std::env::var(name).map_err(|_| format!("{name} is not set; crest paper runs as a signoff command bench"));
    let header = PathBuf::from(variable("SIGNOFF_HEADER")?);
    let netlist = PathBuf::from(variable("SIGNOFF_NETLIST")?);
    let dir = PathBuf::from(variable("SIGNOFF_DIR")?);
    let vdd_text = variable("SIGNOFF_VDD")?;
    let vdd: f64 = vdd_text.parse().map_err(|_| format!("SIGNOFF_VDD = {vdd_text} is not a number"))?;

    let bench = Bench {
        template: read(&template_path)?,
        header,
        netlist,
        vdd,
        runs: dir.join("runs"),
        spiceinit: runner::spiceinit(&sg13g2::Tech::pdk_dir()?),
    };
    let outcomes = bench.run(&paper_cases(&spec.inject), workers)?;
    let cpu: f64 = outcomes.iter().map(|o| o.cpu_seconds).sum();

    println!("paper bench of {CELL}, stored 0, {} runs, {cpu:.1} s of CPU", outcomes.len());
    for outcome in &outcomes {
        println!("  {} at {:.1} fC", describe(outcome), outcome.case.charge * 1e15);
    }
    for (name, figure) in triple_figures(&outcomes)? {
        println!("{name} = {figure}");
    }
    Ok(())
}

// ------------------------------------------------------------------------------
// crest strike, the same cases outside signoff
// ------------------------------------------------------------------------------

const STRIKE_OPTIONS: [&str; 9] = ["--corner", "--limits", "--netlist", "--spec", "--template", "--runs", "--jobs", "--pdk", "--nodes"];
const SETS: [&str; 5] = ["levels", "paper", "section4", "flip", "degraded"];

struct Setup {
    bench: Bench,
    nodes: Option<Vec<String>>,
    corner: Corner,
    netlist_text: String,
    spec: spec::Spec,
    workers: usize,
}

fn setup(args: &[String], set: &str) -> Result<Setup, String> {
    let found = options(args, &STRIKE_OPTIONS)?;
    let get = |name: &str, default: &str| found.get(name).cloned().unwrap_or_else(|| default.to_string());
    let corners = read_corners(Path::new(&get("--limits", "signoff/crest.limits.toml")))?;
    let name = get("--corner", &corners[0].name);
    let corner = corners
        .iter()
        .find(|c| c.name == name)
        .cloned()
        .ok_or_else(|| format!("--corner {name} is not a corner of the limits file"))?;
    let netlist = PathBuf::from(get("--netlist", &format!("cells/{CELL}/{CELL}.spice")));
    let netlist = netlist.canonicalize().map_err(|e| format!("{}: {e}", netlist.display()))?;
    let runs = PathBuf::from(get("--runs", "build/runs/strike")).join(set).join(&corner.name);
    let pdk = match found.get("--pdk") {
        Some(path) => PathBuf::from(path),
        None => sg13g2::Tech::pdk_dir()?,
    };
    std::fs::create_dir_all(&runs).map_err(|e| format!("{}: {e}", runs.display()))?;
    let runs = runs.canonicalize().map_err(|e| format!("{}: {e}", runs.display()))?;
    let header = runs.join("header.spice");
    Bench::write_header(&corner, &pdk, &header)?;

    Ok(Setup {
        bench: Bench {
            template: read(Path::new(&get("--template", TEMPLATE)))?,
            header,
            netlist: netlist.clone(),
            vdd: corner.vdd,
            runs,
            spiceinit: runner::spiceinit(&pdk),
        },
        netlist_text: read(&netlist)?,
        spec: spec::load(Path::new(&get("--spec", "spec/hitcnt.toml")))?,
        corner,
        nodes: found.get("--nodes").map(|list| list.split(',').map(str::to_string).collect()),
        workers: workers(found.get("--jobs"))?,
    })
}

pub fn strike(args: &[String]) -> Result<(), String> {
    let set = args.first().filter(|s| SETS.contains(&s.as_str())).ok_or_else(|| format!("crest strike needs one of {}", SETS.join(", ")))?;
    let setup = setup(&args[1..], set)?;
    println!("{set} of {CELL} at {}, netlist {}", setup.corner.name, setup.bench.netlist.display());
    match set.as_str() {
        "levels" => levels(&setup),
        "paper" => {
            let outcomes = setup.bench.run(&paper_cases(&setup.spec.inject), setup.workers)?;
            for outcome in &outcomes {
                println!("  {} at {:.1} fC", describe(outcome), outcome.case.charge * 1e15);
            }
            for (name, figure) in triple_figures(&outcomes)? {
                println!("{name} = {figure}");
            }
            Ok(())
        }
        "section4" => section4(&setup),
        "flip" => flip(&setup),
        "degraded" => degraded(&setup),
        _ => unreachable!(),
    }
}

// ------------------------------------------------------------------------------
// Levels and polarity
// ------------------------------------------------------------------------------

fn levels(setup: &Setup) -> Result<(), String> {
    let derived = upset::derived_strikes(&setup.bench, &setup.netlist_text, setup.workers)?;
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

// ------------------------------------------------------------------------------
// Section IV cases
// ------------------------------------------------------------------------------

fn section4(setup: &Setup) -> Result<(), String> {
    let derived = upset::derived_strikes(&setup.bench, &setup.netlist_text, setup.workers)?;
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
            cases.push(Case::new(&name, paper_case.stored_one, &hits, shape, setup.spec.inject.charge(shape == Shape::Long)));
        }
    }
    for line in &dropped {
        println!("  left out: {line}");
    }
    let outcomes = setup.bench.run(&cases, setup.workers)?;
    let missed = outcomes.iter().filter(|o| !o.judgement.recovered).count();
    let lost = outcomes.iter().filter(|o| !o.judgement.logic_kept).count();
    for outcome in &outcomes {
        println!("  {} ({})", describe(outcome), outcome.case.nodes());
    }
    println!("section IV cases: {} runs, {missed} not recovered, {lost} with a node on the wrong side of VDD/2", outcomes.len());
    Ok(())
}

// ------------------------------------------------------------------------------
// Node-flip charges
// ------------------------------------------------------------------------------

fn flip(setup: &Setup) -> Result<(), String> {
    let derived = upset::derived_strikes(&setup.bench, &setup.netlist_text, setup.workers)?;
    let mut targets = Vec::new();
    for (stored_one, (_, strikes)) in [false, true].into_iter().zip(&derived) {
        let chosen = |node: &str| setup.nodes.as_ref().map_or(upset::STORAGE.contains(&node), |list| list.iter().any(|n| n == node));
        for strike in strikes.iter().filter(|s| chosen(&s.node)) {
            if let Some(polarity) = strike.polarity {
                targets.push((stored_one, strike.node.clone(), polarity));
            }
        }
    }
    for node in setup.nodes.iter().flatten() {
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
        for ((stored_one, node, _), (search, seconds)) in targets.iter().zip(setup.bench.flip_charges(&cases, setup.workers)?) {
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
        let (charge, at) = largest_flip(&searches, shape)?;
        let spec_charge = setup.spec.inject.charge(shape == Shape::Long);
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

/// Largest flip charge of a shape and where it was found. A node that never
/// flipped within the search leaves the largest unknown, which is an error.
fn largest_flip(searches: &BTreeMap<(bool, String, Shape), Search>, shape: Shape) -> Result<(f64, String), String> {
    let mut largest: Option<(f64, String)> = None;
    for ((stored_one, node, _), search) in searches.iter().filter(|((_, _, s), _)| *s == shape) {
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
    largest.ok_or_else(|| format!("no node was searched with the {} shape", shape.name()))
}

// ------------------------------------------------------------------------------
// Levels of the nodes pulled up through a stacked NMOS
// ------------------------------------------------------------------------------

/// DC levels of the storage nodes and the pin in each stored state, with the gate
/// closed and D at the complement. Nodesets steer the operating point to the state.
/// A stacked node is set below VDD and every other high node at VDD, because with
/// every high node at 0.75 VDD the slow corner's point fell into the other state.
fn dc_levels(setup: &Setup, high: &[BTreeMap<String, bool>; 2]) -> Result<[BTreeMap<String, f64>; 2], String> {
    let bench = &setup.bench;
    let nets = polarity::diffusions(&setup.netlist_text, CELL)?;
    let stacked = |node: &str| nets.get(node).is_some_and(|d| d.nmos && !d.pmos);
    let mut result = [BTreeMap::new(), BTreeMap::new()];
    for (index, stored_one) in [false, true].into_iter().enumerate() {
        let vdd = bench.vdd;
        let mut deck = format!("* {CELL} held at D = {}\n", u8::from(stored_one));
        deck += &format!(".include \"{}\"\n.include \"{}\"\n", bench.header.display(), bench.netlist.display());
        deck += &format!("xdut d gate q vdd vss {CELL}\nvvdd vdd 0 {vdd}\nvvss vss 0 0\n");
        deck += &format!("vd d 0 {}\nvg gate 0 0\n", if stored_one { 0.0 } else { vdd });
        let nodesets: Vec<String> = high[index]
            .iter()
            .map(|(node, level)| {
                let volts = match (*level, stacked(node)) {
                    (false, _) => 0.0,
                    (true, true) => 0.75 * vdd,
                    (true, false) => vdd,
                };
                format!("v(xdut.{node})={volts}")
            })
            .collect();
        deck += &format!(".nodeset {}\n.control\nop\n", nodesets.join(" "));
        let mut names = Vec::new();
        for node in upset::STORAGE.iter().chain([&upset::PIN]) {
            let probe = if *node == upset::PIN { "v(q)".to_string() } else { format!("v(xdut.{node})") };
            deck += &format!("print {probe} > {node}.txt\n");
            names.push(node.to_string());
        }
        deck += ".endc\n.end\n";
        let job = runner::Job { name: format!("dc_d{}", u8::from(stored_one)), dir: bench.runs.join(format!("dc_d{}", u8::from(stored_one))), deck };
        let done = runner::run_all(std::slice::from_ref(&job), 1, &bench.spiceinit).remove(0)?;
        for name in names {
            let path = done.dir.join(format!("{name}.txt"));
            let text = read(&path)?;
            let value = text
                .split('=')
                .nth(1)
                .and_then(|v| v.trim().parse::<f64>().ok())
                .filter(|v| v.is_finite())
                .ok_or_else(|| format!("{}: no level in '{}'", path.display(), text.trim()))?;
            result[index].insert(name, value);
        }
    }
    Ok(result)
}

fn degraded(setup: &Setup) -> Result<(), String> {
    let nets = polarity::diffusions(&setup.netlist_text, CELL)?;
    let loads = polarity::gate_loads(&setup.netlist_text, CELL)?;
    let derived = upset::derived_strikes(&setup.bench, &setup.netlist_text, setup.workers)?;
    let vdd = setup.bench.vdd;

    let high: [BTreeMap<String, bool>; 2] = [0, 1].map(|index| {
        upset::STORAGE.iter().map(|node| (node.to_string(), derived[index].0[*node] > vdd / 2.0)).collect()
    });
    let dc = dc_levels(setup, &high)?;

    // nodes at 1 with NMOS diffusion alone
    let mut stacked = Vec::new();
    for (index, stored_one) in [false, true].into_iter().enumerate() {
        for node in upset::STORAGE {
            let diffusion = nets.get(node).copied().unwrap_or_default();
            if high[index][node] && diffusion.nmos && !diffusion.pmos {
                stacked.push((stored_one, node));
            }
        }
    }

    // each struck alone at the spec charge
    let mut cases = Vec::new();
    for (stored_one, node) in &stacked {
        for shape in Shape::all() {
            let name = format!("d{}_{node}_{}", u8::from(*stored_one), shape.name());
            cases.push(Case::new(&name, *stored_one, &[(node, Polarity::Down)], shape, setup.spec.inject.charge(shape == Shape::Long)));
        }
    }
    let outcomes = setup.bench.run(&cases, setup.workers)?;
    let after = |stored_one: bool, node: &str, shape: Shape| -> Result<f64, String> {
        let name = format!("d{}_{node}_{}", u8::from(stored_one), shape.name());
        let outcome = outcomes.iter().find(|o| o.case.name == name).ok_or_else(|| format!("no run {name}"))?;
        outcome.values.get(&format!("a_{node}")).copied().ok_or_else(|| format!("{name}: no level at the check"))
    };

    println!("{:<3} {:<5} {:>9} {:>8} {:>10} {:>10}  gates", "D", "node", "written V", "DC V", "long 3ns V", "short 1ns V");
    let mut pmos_gates = Vec::new();
    for (stored_one, node) in &stacked {
        let index = usize::from(*stored_one);
        let gates = loads.get(*node).cloned().unwrap_or_default();
        for (device, pmos) in &gates {
            if *pmos {
                pmos_gates.push(format!("{node} drives the gate of PMOS {device}"));
            }
        }
        let names: Vec<&str> = gates.iter().map(|(device, _)| device.as_str()).collect();
        println!(
            "{:<3} {:<5} {:>9.3} {:>8.3} {:>10.3} {:>10.3}  {}",
            index,
            node,
            derived[index].0[*node],
            dc[index][*node],
            after(*stored_one, node, Shape::Long)?,
            after(*stored_one, node, Shape::Short)?,
            names.join(" ")
        );
    }
    for (index, levels) in dc.iter().enumerate() {
        let pin = levels[upset::PIN];
        let rail = if high[index]["qs"] { vdd } else { 0.0 };
        println!("Q at D = {index}: {pin:.3} V DC, {:.1}% of VDD from its rail", 100.0 * (pin - rail).abs() / vdd);
        if (pin - rail).abs() > 0.1 * vdd {
            return Err(format!("Q at D = {index} is {pin:.3} V, more than 10% of VDD from its rail"));
        }
        for node in upset::STORAGE {
            if (levels[node] > vdd / 2.0) != high[index][node] {
                return Err(format!("the DC point at D = {index} left {node} at {:.3} V, off its stored level", levels[node]));
            }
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
    use ::char::upset::Judgement;

    fn search(outcome: strike::Outcome) -> Search {
        Search { outcome, runs: 7 }
    }

    fn searches(entries: &[(&str, Shape, strike::Outcome)]) -> BTreeMap<(bool, String, Shape), Search> {
        entries.iter().map(|(node, shape, outcome)| ((false, node.to_string(), *shape), search(*outcome))).collect()
    }

    #[test]
    fn largest_flip_is_found_in_either_order() {
        let first = searches(&[("n3", Shape::Long, strike::Outcome::Flips(5e-14)), ("n4", Shape::Long, strike::Outcome::Flips(2e-14))]);
        assert_eq!(largest_flip(&first, Shape::Long).unwrap().1, "n3 at D = 0");
        let second = searches(&[("n3", Shape::Long, strike::Outcome::Flips(2e-14)), ("n4", Shape::Long, strike::Outcome::Flips(5e-14))]);
        assert_eq!(largest_flip(&second, Shape::Long).unwrap().1, "n4 at D = 0");
    }

    #[test]
    fn a_node_that_never_flips_or_no_node_at_all_fails() {
        let never = searches(&[("n3", Shape::Long, strike::Outcome::Flips(5e-14)), ("n4", Shape::Long, strike::Outcome::NeverFlips)]);
        assert!(largest_flip(&never, Shape::Long).unwrap_err().contains("n4"));
        assert!(largest_flip(&never, Shape::Short).is_err());
        let low = searches(&[("n2", Shape::Short, strike::Outcome::FlipsAtLow)]);
        assert_eq!(largest_flip(&low, Shape::Short).unwrap().0, strike::LOWEST_CHARGE);
    }

    fn outcome(name: &str, shape: Shape, recovered: bool) -> Outcome {
        let judgement = Judgement {
            recovered,
            unwritten: Vec::new(),
            worst: ("n2".to_string(), 0.0),
            logic_kept: true,
            flipped: Vec::new(),
            held: Vec::new(),
            leftover: Vec::new(),
        };
        Outcome { case: Case::new(name, false, &[], shape, 1e-15), values: BTreeMap::new(), judgement, cpu_seconds: 0.0 }
    }

    #[test]
    fn a_triple_passes_only_with_both_shapes_recovered() {
        let all = vec![
            outcome("n2n3n4_long", Shape::Long, true),
            outcome("n2n3n4_short", Shape::Short, false),
            outcome("n6n8q_long", Shape::Long, true),
            outcome("n6n8q_short", Shape::Short, true),
        ];
        assert_eq!(triple_figures(&all).unwrap(), vec![("n2n3n4", 0), ("n6n8q", 1)]);
        assert!(triple_figures(&all[1..]).unwrap_err().contains("n2n3n4"));
        let doubled = vec![outcome("n2n3n4_long", Shape::Long, true), outcome("n2n3n4_short", Shape::Long, true)];
        assert!(triple_figures(&doubled).is_err());
    }
}
