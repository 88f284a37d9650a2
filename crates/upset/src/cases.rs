// ==============================================================================
// cases.rs  strike cases of crt_tnul_x1 and their judge
// ==============================================================================

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use spice::netlist::subckt_ports;
use spice::runner::{self, Job};
use spice::spice_number;

use crate::strike::{self, Polarity, Search, Shape};

// ------------------------------------------------------------------------------
// Protocol
// ------------------------------------------------------------------------------

pub const CELL: &str = TNUL.cell;

pub const PRESET_CLOSE: f64 = 0.3e-9;
pub const D_WRITE:      f64 = 1.4e-9;
pub const GATE_RISE:    f64 = 1.5e-9;
pub const GATE_HIGH:    f64 = 2e-9;
pub const EDGE:         f64 = 20e-12;
pub const D_FLIP_DELAY: f64 = 0.2e-9;
pub const STRIKE_DELAY: f64 = 2e-9;
pub const BEFORE:       f64 = 10e-12;

/// Largest distance of a judged node at the check from the range between its
/// written level and its level before the strike, as a share of VDD.
pub const RECOVERY_SHARE: f64 = 0.1;

pub const PIN: &str = "q";

// ------------------------------------------------------------------------------
// Latches
// ------------------------------------------------------------------------------

/// A latch under strike: its cell and its storage nodes, each with its level
/// while the latch stores 0. Every case judges these nodes and the pin Q.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Latch {
    pub cell: &'static str,
    pub storage: &'static [(&'static str, bool)],
}

pub const TNUL: Latch = Latch { cell: "crt_tnul_x1", storage: &crate::polarity::STORED_AT_ZERO };

/// The kit's latch, struck for comparison. Its qint follows D through the
/// transmission gate and qint_b is the keeper's complement.
pub const KIT_LATCH: Latch = Latch { cell: "sg13g2_dlhq_1", storage: &[("qint", false), ("qint_b", true)] };

impl Latch {
    pub fn storage_nodes(&self) -> Vec<&'static str> {
        self.storage.iter().map(|(node, _)| *node).collect()
    }

    /// Whether a storage node or the pin is high while the latch stores `stored_one`.
    pub fn stored_high(&self, node: &str, stored_one: bool) -> Result<bool, String> {
        if node == PIN {
            return Ok(stored_one);
        }
        let &(_, high_at_zero) = self.storage.iter().find(|(name, _)| *name == node).ok_or_else(|| format!("{node} is no storage node of {}", self.cell))?;
        Ok(high_at_zero != stored_one)
    }
}

pub fn gate_fall() -> f64 {
    GATE_RISE + GATE_HIGH
}

pub fn strike_time() -> f64 {
    gate_fall() + STRIKE_DELAY
}

/// Time from the strike to the check.
pub fn check_delay(shape: Shape) -> f64 {
    match shape {
        Shape::Long  => 3e-9,
        Shape::Short => 1e-9,
    }
}

/// How the latch holds its value when the strike lands.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Start {
    /// 2 ns after a write that toggled the latch
    Written,
    /// at the DC point of the closed latch with D at the complement
    Held,
}

impl Start {
    pub const ALL: [Start; 2] = [Start::Written, Start::Held];

    pub fn name(self) -> &'static str {
        match self {
            Start::Written => "written",
            Start::Held    => "held",
        }
    }
}

// ------------------------------------------------------------------------------
// Cases
// ------------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Hit {
    pub node: String,
    pub polarity: Polarity,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Case {
    pub name: String,
    pub latch: Latch,
    pub stored_one: bool,
    pub hits: Vec<Hit>,
    pub shape: Shape,
    pub charge: f64,
    pub start: Start,
    /// further nodes whose level before the strike is printed
    pub probes: Vec<String>,
    /// levels that steer the held start's operating point, by node (the pin as q)
    pub nodesets: BTreeMap<String, f64>,
}

impl Case {
    /// A case from the written start.
    pub fn new(name: &str, stored_one: bool, hits: &[(&str, Polarity)], shape: Shape, charge: f64) -> Case {
        Case {
            name: name.to_string(),
            latch: TNUL,
            stored_one,
            hits: hits.iter().map(|&(node, polarity)| Hit { node: node.to_string(), polarity }).collect(),
            shape,
            charge,
            start: Start::Written,
            probes: Vec::new(),
            nodesets: BTreeMap::new(),
        }
    }

    pub fn nodes(&self) -> String {
        self.hits.iter().map(|hit| hit.node.as_str()).collect::<Vec<_>>().join(" ")
    }
}

fn measure_name(prefix: &str, node: &str) -> String {
    format!("{prefix}_{node}")
}

pub(crate) fn probe(node: &str) -> String {
    if node.eq_ignore_ascii_case(PIN) {
        "v(q)".to_string()
    } else {
        format!("v(xdut.{node})")
    }
}

pub(crate) fn usable_node(node: &str) -> bool {
    !node.is_empty() && node.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
}

/// Judged nodes first, then every struck node outside them.
fn judged_and_struck(case: &Case) -> Vec<&str> {
    let mut nodes: Vec<&str> = case.latch.storage_nodes();
    nodes.push(PIN);
    for hit in &case.hits {
        if !nodes.contains(&hit.node.as_str()) {
            nodes.push(&hit.node);
        }
    }
    nodes
}

fn nodeset_lines(case: &Case) -> Result<String, String> {
    match case.start {
        Start::Written if case.nodesets.is_empty() => return Ok("* written start, no nodesets".to_string()),
        Start::Written => return Err(format!("{}: the written start takes no nodesets", case.name)),
        Start::Held if case.nodesets.is_empty() => return Err(format!("{}: the held start needs the written run's levels", case.name)),
        Start::Held => {}
    }
    let mut entries = Vec::new();
    for (node, level) in &case.nodesets {
        if !usable_node(node) {
            return Err(format!("{}: '{node}' cannot take a nodeset", case.name));
        }
        if !level.is_finite() {
            return Err(format!("{}: nodeset of {node} is {level}", case.name));
        }
        entries.push(format!("{}={}", probe(node), spice_number(*level)));
    }
    Ok(card(".nodeset", &entries))
}

/// A card of `node=level` entries, six to a line.
fn card(keyword: &str, entries: &[String]) -> String {
    let lines: Vec<String> = entries.chunks(6).map(|chunk| chunk.join(" ")).collect();
    format!("{keyword} {}", lines.join("\n+ "))
}

fn check_usable(case: &Case, vdd: f64) -> Result<(), String> {
    if !(vdd > 0.0 && vdd.is_finite()) {
        return Err(format!("{}: vdd = {vdd} is not a supply", case.name));
    }
    if !(case.charge >= 0.0 && case.charge.is_finite()) {
        return Err(format!("{}: charge {} is not usable", case.name, case.charge));
    }
    Ok(())
}

/// Sources of every hit of a case, striking at `strike`.
fn strike_lines(case: &Case, strike: f64) -> Result<String, String> {
    let mut strikes = String::new();
    for (index, hit) in case.hits.iter().enumerate() {
        if !usable_node(&hit.node) || hit.node.eq_ignore_ascii_case(PIN) {
            return Err(format!("{}: '{}' cannot be struck", case.name, hit.node));
        }
        let node = format!("xdut.{}", hit.node);
        let lines = strike::source(&format!("strike{index}"), &node, hit.polarity, case.shape, case.charge, strike).map_err(|e| format!("{}: {e}", case.name))?;
        writeln!(strikes, "{lines}").unwrap();
    }
    if strikes.is_empty() {
        strikes.push_str("* none\n");
    }
    Ok(strikes.trim_end().to_string())
}

/// Levels at the check of every judged and struck node, and the extreme that
/// each struck node reached between the strike and the check.
fn check_measures(case: &Case, strike: f64, check: f64) -> String {
    let mut measures = String::new();
    for node in judged_and_struck(case) {
        writeln!(measures, "meas tran {} find {} at={}", measure_name("a", node), probe(node), spice_number(check)).unwrap();
    }
    for hit in &case.hits {
        let extreme = match hit.polarity {
            Polarity::Down => "min",
            Polarity::Up   => "max",
        };
        writeln!(
            measures,
            "meas tran {} {extreme} {} from={} to={}",
            measure_name("x", &hit.node),
            probe(&hit.node),
            spice_number(strike),
            spice_number(check)
        )
        .unwrap();
    }
    measures
}

/// The deck of one case from the template's @NAME@ fields.
pub fn deck(template: &str, header: &Path, netlist: &Path, case: &Case, vdd: f64) -> Result<String, String> {
    check_usable(case, vdd)?;
    let strike = strike_time();
    let check = strike + check_delay(case.shape);
    let (stored, complement) = if case.stored_one { (vdd, 0.0) } else { (0.0, vdd) };

    // The held start keeps both gates low and D at the complement from time 0,
    // so the same template gives it a run with no write at all.
    let (data, gate_high) = match case.start {
        Start::Written => (stored, vdd),
        Start::Held    => (complement, 0.0),
    };
    let strikes = strike_lines(case, strike)?;

    // measures
    let mut measures = String::new();
    let judged = judged_and_struck(case);
    for node in case.latch.storage_nodes() {
        writeln!(measures, "meas tran {} find {} at={}", measure_name("o", node), probe(node), spice_number(GATE_RISE - BEFORE)).unwrap();
    }
    if case.start == Start::Held {
        for node in case.latch.storage_nodes().into_iter().chain([PIN]) {
            writeln!(measures, "meas tran {} find {} at=0", measure_name("p", node), probe(node)).unwrap();
        }
    }
    for node in &judged {
        writeln!(measures, "meas tran {} find {} at={}", measure_name("b", node), probe(node), spice_number(strike - BEFORE)).unwrap();
    }
    for node in &case.probes {
        if !usable_node(node) {
            return Err(format!("{}: '{node}' cannot be probed", case.name));
        }
        if !judged.iter().any(|judged| judged.eq_ignore_ascii_case(node)) {
            writeln!(measures, "meas tran {} find {} at={}", measure_name("b", node), probe(node), spice_number(strike - BEFORE)).unwrap();
        }
    }
    measures.push_str(&check_measures(case, strike, check));

    let fields = [
        ("HEADER",           header.display().to_string()),
        ("NETLIST",          netlist.display().to_string()),
        ("VDD",              spice_number(vdd)),
        ("D_HOLD",           spice_number(complement)),
        ("D_DATA",           spice_number(data)),
        ("GATE_HIGH",        spice_number(gate_high)),
        ("D_WRITE",          spice_number(D_WRITE)),
        ("D_WRITE_END",      spice_number(D_WRITE + EDGE)),
        ("PRESET_CLOSE",     spice_number(PRESET_CLOSE)),
        ("PRESET_CLOSE_END", spice_number(PRESET_CLOSE + EDGE)),
        ("D_FLIP",           spice_number(gate_fall() + D_FLIP_DELAY)),
        ("D_FLIP_END",       spice_number(gate_fall() + D_FLIP_DELAY + EDGE)),
        ("GATE_RISE",        spice_number(GATE_RISE)),
        ("GATE_RISE_END",    spice_number(GATE_RISE + EDGE)),
        ("GATE_FALL",        spice_number(gate_fall())),
        ("GATE_FALL_END",    spice_number(gate_fall() + EDGE)),
        ("STOP",             spice_number(check + BEFORE)),
        ("NODESETS",         nodeset_lines(case)?),
        ("STRIKES",          strikes),
        ("MEASURES",         measures.trim_end().to_string()),
    ];
    fill(template, "strike", &case.name, &fields)
}

/// The `.option` lines and the step word of the one `tran` line of a template,
/// with which the source tests run.
pub fn template_options(template: &str) -> Result<(Vec<String>, String), String> {
    let mut options = Vec::new();
    let mut steps = Vec::new();
    for line in template.lines().map(str::trim) {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first().map(|w| w.to_ascii_lowercase()) {
            Some(word) if word == ".option" || word == ".options" => options.push(line.to_string()),
            Some(word) if word == "tran" => match words.len() {
                3 => steps.push(words[1].to_string()),
                _ => return Err(format!("tran line '{line}' is not 'tran STEP STOP'")),
            },
            _ => {}
        }
    }
    if steps.len() != 1 {
        return Err(format!("the template has {} tran lines, not one", steps.len()));
    }
    if options.is_empty() {
        return Err("the template has no .option line".into());
    }
    Ok((options, steps.remove(0)))
}

/// A deck from a `kind` template: every field filled, and no field left unknown.
pub fn fill(template: &str, kind: &str, title: &str, fields: &[(&str, String)]) -> Result<String, String> {
    let mut text = format!("* {title}\n{template}");
    for (name, value) in fields {
        let field = format!("@{name}@");
        if !text.contains(&field) {
            return Err(format!("the {kind} template has no {field}"));
        }
        text = text.replace(&field, value);
    }
    if let Some(start) = text.find('@') {
        let rest = &text[start..];
        let end = rest[1..].find('@').map(|e| e + 2).unwrap_or(rest.len().min(20));
        return Err(format!("the {kind} template has an unknown field {}", &rest[..end]));
    }
    Ok(text)
}

// ------------------------------------------------------------------------------
// Results
// ------------------------------------------------------------------------------

const PREFIXES: [&str; 5] = ["o_", "p_", "b_", "a_", "x_"];

/// The measures of a case that ngspice printed, as "name = value ...".
pub fn read_values(log: &str) -> Result<BTreeMap<String, f64>, String> {
    read_measures(log, &PREFIXES)
}

/// The lines "name = value ..." of a log whose name starts with one of `prefixes`.
pub fn read_measures(log: &str, prefixes: &[&str]) -> Result<BTreeMap<String, f64>, String> {
    let mut values = BTreeMap::new();
    for line in log.lines() {
        let Some((name, rest)) = line.split_once('=') else { continue };
        let name = name.trim().to_ascii_lowercase();
        let ours = prefixes.iter().any(|prefix| name.starts_with(prefix));
        if !ours || name.contains(char::is_whitespace) {
            continue;
        }
        let word = rest.split_whitespace().next().unwrap_or("");
        let value: f64 = word.parse().map_err(|_| format!("measure {name} has no number: '{}'", line.trim()))?;
        if !value.is_finite() {
            return Err(format!("measure {name} is not finite: '{}'", line.trim()));
        }
        if values.insert(name.clone(), value).is_some() {
            return Err(format!("measure {name} was printed twice"));
        }
    }
    Ok(values)
}

#[derive(Clone, Debug, PartialEq)]
pub struct Judgement {
    /// every judged node ends on its stored side of VDD/2 and within RECOVERY_SHARE
    /// of VDD of its range, after a write that toggled and from a held point in
    /// the stored state
    pub recovered: bool,
    /// storage nodes that did not cross VDD/2 during the write of the written run
    pub untoggled: Vec<String>,
    /// judged nodes off their stored side at the held point or before the strike
    pub misheld: Vec<String>,
    /// judged node furthest outside its range at the check, and the distance in V
    pub worst: (String, f64),
    /// every judged node ends on its stored side of VDD/2
    pub sides_kept: bool,
    /// struck nodes that passed VDD/2, and those that did not
    pub flipped: Vec<String>,
    pub unflipped: Vec<String>,
    /// struck nodes outside the judged set, with their level at the check
    pub leftover: Vec<(String, f64)>,
}

fn value(values: &BTreeMap<String, f64>, prefix: &str, node: &str) -> Result<f64, String> {
    let name = measure_name(prefix, node);
    values.get(&name).copied().ok_or_else(|| format!("measure {name} is missing"))
}

/// Whether a node of crt_tnul_x1 or the pin is high while it stores `stored_one`.
pub fn stored_high(node: &str, stored_one: bool) -> Result<bool, String> {
    TNUL.stored_high(node, stored_one)
}

/// Distance of `level` outside the range between `first` and `second`, zero inside.
pub fn outside(level: f64, first: f64, second: f64) -> f64 {
    (first.min(second) - level).max(level - first.max(second)).max(0.0)
}

/// Judges one run. `written` holds the measures of the written run of the same
/// stored value at the same corner, which is the run itself for a written start.
pub fn judge(values: &BTreeMap<String, f64>, written: &BTreeMap<String, f64>, case: &Case, vdd: f64) -> Result<Judgement, String> {
    let half = vdd / 2.0;
    let latch = case.latch;
    let storage = latch.storage_nodes();
    let mut judged = storage.clone();
    judged.push(PIN);

    // write of the written run
    let mut untoggled = Vec::new();
    for node in storage {
        let high = latch.stored_high(node, case.stored_one)?;
        let opened = value(written, "o", node)?;
        let closed = value(written, "b", node)?;
        if (opened > half) == high || (closed > half) != high {
            untoggled.push(node.to_string());
        }
    }

    // held point
    let mut misheld = Vec::new();
    if case.start == Start::Held {
        for node in &judged {
            let high = latch.stored_high(node, case.stored_one)?;
            let point = value(values, "p", node)?;
            let before = value(values, "b", node)?;
            if (point > half) != high || (before > half) != high {
                misheld.push(node.to_string());
            }
        }
    }

    // judged nodes at the check
    let mut worst: Option<(String, f64)> = None;
    let mut sides_kept = true;
    for node in &judged {
        let high = latch.stored_high(node, case.stored_one)?;
        let level = value(written, "b", node)?;
        let before = value(values, "b", node)?;
        let after = value(values, "a", node)?;
        let distance = outside(after, level, before);
        if worst.as_ref().map_or(true, |(_, largest)| distance > *largest) {
            worst = Some((node.to_string(), distance));
        }
        if (after > half) != high {
            sides_kept = false;
        }
    }
    let worst = worst.expect("the judged set is not empty");

    // struck nodes
    let mut flipped = Vec::new();
    let mut unflipped = Vec::new();
    let mut leftover = Vec::new();
    for hit in &case.hits {
        let extreme = value(values, "x", &hit.node)?;
        let passed = match hit.polarity {
            Polarity::Down => extreme < half,
            Polarity::Up   => extreme > half,
        };
        if passed { flipped.push(hit.node.clone()) } else { unflipped.push(hit.node.clone()) }
        if !judged.contains(&hit.node.as_str()) {
            leftover.push((hit.node.clone(), value(values, "a", &hit.node)?));
        }
    }

    let recovered = untoggled.is_empty() && misheld.is_empty() && sides_kept && worst.1 <= RECOVERY_SHARE * vdd;
    Ok(Judgement { recovered, untoggled, misheld, worst, sides_kept, flipped, unflipped, leftover })
}

/// Whether the struck node of a flip trial passed VDD/2. A trial whose write did
/// not toggle the latch gives no flip charge and is an error.
pub fn struck_node_flipped(judgement: &Judgement) -> Result<bool, String> {
    if !judgement.untoggled.is_empty() {
        return Err(format!("the write did not toggle {}", judgement.untoggled.join(" ")));
    }
    Ok(!judgement.flipped.is_empty())
}

/// Levels before the strike of every node that a case printed, by node name.
pub fn levels_before(values: &BTreeMap<String, f64>) -> BTreeMap<String, f64> {
    values
        .iter()
        .filter_map(|(name, value)| name.strip_prefix("b_").map(|node| (node.to_string(), *value)))
        .filter(|(node, _)| node != PIN)
        .collect()
}

/// Levels before the strike of `nodes`, spelt as the netlist spells them. ngspice
/// prints names in lower case, so they are matched without case, and a node with
/// no printed level is an error.
pub fn inner_levels(nodes: &[String], values: &BTreeMap<String, f64>) -> Result<BTreeMap<String, f64>, String> {
    let printed = levels_before(values);
    nodes
        .iter()
        .map(|node| {
            let level = printed.get(&node.to_ascii_lowercase()).copied().ok_or_else(|| format!("no level was printed for {node}"))?;
            Ok((node.clone(), level))
        })
        .collect()
}

/// The held twin of a written case, steered by the written run's levels of every
/// inner net and of the pin.
pub fn held_case(written: &Case, nets: &[String], values: &BTreeMap<String, f64>) -> Result<Case, String> {
    if written.start != Start::Written {
        return Err(format!("{}: a held case is made from a written one", written.name));
    }
    let mut nodesets = inner_levels(nets, values).map_err(|e| format!("{}: {e}", written.name))?;
    nodesets.insert(PIN.to_string(), value(values, "b", PIN).map_err(|e| format!("{}: {e}", written.name))?);
    let name = match written.name.strip_suffix(Start::Written.name()) {
        Some(base) => format!("{base}{}", Start::Held.name()),
        None => format!("{}_{}", written.name, Start::Held.name()),
    };
    Ok(Case { name, start: Start::Held, nodesets, ..written.clone() })
}

/// Nets inside the cell, the ports left out, as the netlist spells them.
pub fn inner_nets(netlist: &str, cell: &str) -> Result<Vec<String>, String> {
    let nets = crate::polarity::diffusions(netlist, cell)?;
    let ports = subckt_ports(netlist, cell)?;
    Ok(nets.keys().filter(|net| !ports.iter().any(|port| port.eq_ignore_ascii_case(net))).cloned().collect())
}

// ------------------------------------------------------------------------------
// Runs
// ------------------------------------------------------------------------------

/// Where and how the cases of one corner run.
#[derive(Clone, Debug)]
pub struct Bench {
    pub template: String,
    pub header: PathBuf,
    pub netlist: PathBuf,
    pub vdd: f64,
    pub runs: PathBuf,
    pub spiceinit: String,
}

#[derive(Clone, Debug)]
pub struct Outcome {
    pub case: Case,
    pub values: BTreeMap<String, f64>,
    pub judgement: Judgement,
    pub cpu_seconds: f64,
}

fn folder_name(name: &str) -> String {
    name.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' || c == '-' { c } else { '_' }).collect()
}

/// The measures and the CPU time of a finished run.
fn measures(case: &Case, done: Result<runner::Done, String>) -> Result<(BTreeMap<String, f64>, f64), String> {
    let done = done?;
    let log_path = done.dir.join("ngspice.log");
    let log = std::fs::read_to_string(&log_path).map_err(|e| format!("{}: {e}", log_path.display()))?;
    let values = read_values(&log).map_err(|e| format!("{}: {e}", case.name))?;
    Ok((values, done.cpu_seconds))
}

impl Bench {
    fn job(&self, case: &Case, deck: String) -> Job {
        Job { name: case.name.clone(), dir: self.runs.join(folder_name(&case.name)), deck }
    }

    fn full_job(&self, case: &Case) -> Result<Job, String> {
        Ok(self.job(case, deck(&self.template, &self.header, &self.netlist, case, self.vdd)?))
    }

    fn outcome(&self, case: &Case, done: Result<runner::Done, String>, written: Option<&BTreeMap<String, f64>>) -> Result<Outcome, String> {
        let (values, cpu_seconds) = measures(case, done)?;
        let written = match (case.start, written) {
            (Start::Written, None) => &values,
            (Start::Held, Some(written)) => written,
            (Start::Written, Some(_)) => return Err(format!("{}: a written run is judged on its own levels", case.name)),
            (Start::Held, None) => return Err(format!("{}: a held run needs its written run", case.name)),
        };
        let judgement = judge(&values, written, case, self.vdd).map_err(|e| format!("{}: {e}", case.name))?;
        Ok(Outcome { case: case.clone(), values, judgement, cpu_seconds })
    }

    /// Runs written cases on `workers` threads. Any failed run fails the whole set.
    pub fn run(&self, cases: &[Case], workers: usize) -> Result<Vec<Outcome>, String> {
        let jobs = cases.iter().map(|case| self.full_job(case)).collect::<Result<Vec<_>, _>>()?;
        let done = runner::run_all(&jobs, workers, &self.spiceinit);
        cases.iter().zip(done).map(|(case, done)| self.outcome(case, done, None)).collect()
    }

    /// Runs every case from the written start, then from the held start with the
    /// written run's levels as nodesets. The outcomes come in that order.
    pub fn run_both(&self, cases: &[Case], workers: usize) -> Result<Vec<Outcome>, String> {
        let text = read_text(&self.netlist)?;
        let cells: Vec<&str> = cases.iter().map(|case| case.latch.cell).collect();
        if cells.windows(2).any(|pair| pair[0] != pair[1]) {
            return Err(format!("one run holds one latch, not {}", cells.join(" and ")));
        }
        let nets = match cells.first() {
            Some(cell) => inner_nets(&text, cell)?,
            None => Vec::new(),
        };
        let written_cases: Vec<Case> = cases
            .iter()
            .map(|case| {
                let mut written = Case { start: Start::Written, nodesets: BTreeMap::new(), ..case.clone() };
                written.name = format!("{}_{}", case.name, Start::Written.name());
                written.probes.extend(nets.iter().cloned());
                written
            })
            .collect();
        let mut outcomes = self.run(&written_cases, workers)?;

        let held_cases = outcomes.iter().map(|o| held_case(&o.case, &nets, &o.values)).collect::<Result<Vec<_>, _>>()?;
        let jobs = held_cases.iter().map(|case| self.full_job(case)).collect::<Result<Vec<_>, _>>()?;
        let done = runner::run_all(&jobs, workers, &self.spiceinit);
        let mut held = Vec::new();
        for ((case, done), written) in held_cases.iter().zip(done).zip(&outcomes) {
            held.push(self.outcome(case, done, Some(&written.values))?);
        }
        outcomes.extend(held);
        Ok(outcomes)
    }


    /// Least charge that flips each case's single struck node past VDD/2, one
    /// search per case on `workers` threads. A hint is the same node's charge at
    /// the other shape.
    pub fn flip_charges(&self, cases: &[(Case, Option<f64>)], workers: usize) -> Result<Vec<(Search, f64)>, String> {
        check_flip_cases(cases)?;
        runner::map_indexed(cases.len(), workers, |index| {
            flip_search(&cases[index].0, cases[index].1, |trial| {
                let done = runner::run_all(std::slice::from_ref(&self.full_job(trial)?), 1, &self.spiceinit).remove(0);
                self.outcome(trial, done, None)
            })
        })
        .into_iter()
        .collect()
    }

    // --------------------------------------------------------------------------
    // Restarts
    // --------------------------------------------------------------------------

    /// The quiet written and held runs of both stored values, from which the
    /// cases of `latch` restart. Each probes every inner net.
    pub fn chunks(&self, latch: Latch, workers: usize) -> Result<Vec<Chunk>, String> {
        let nets = inner_nets(&read_text(&self.netlist)?, latch.cell)?;
        let quiet: Vec<Case> = [false, true]
            .into_iter()
            .map(|stored_one| Case { latch, ..Case::new(&format!("chunk_d{}", u8::from(stored_one)), stored_one, &[], Shape::Long, 0.0) })
            .collect();
        let outcomes = self.run_both(&quiet, workers)?;
        let written_of = |stored_one: bool| outcomes.iter().find(|o| o.case.start == Start::Written && o.case.stored_one == stored_one).map(|o| o.values.clone());
        outcomes
            .iter()
            .map(|outcome| {
                Ok(Chunk {
                    latch,
                    stored_one: outcome.case.stored_one,
                    start: outcome.case.start,
                    values: outcome.values.clone(),
                    written: written_of(outcome.case.stored_one).ok_or("no written chunk")?,
                    nets: nets.clone(),
                    judgement: outcome.judgement.clone(),
                    cpu_seconds: outcome.cpu_seconds,
                })
            })
            .collect()
    }

    fn restart_job(&self, template: &str, case: &Case, chunk: &Chunk) -> Result<Job, String> {
        Ok(self.job(case, restart_deck(template, &self.header, &self.netlist, case, chunk, self.vdd)?))
    }

    /// A restarted run's measures on top of its chunk's levels, judged as a full run is.
    fn restart_outcome(&self, case: &Case, chunk: &Chunk, done: Result<runner::Done, String>) -> Result<Outcome, String> {
        let (measured, cpu_seconds) = measures(case, done)?;
        let mut values: BTreeMap<String, f64> =
            chunk.values.iter().filter(|(name, _)| ["o_", "p_", "b_"].iter().any(|prefix| name.starts_with(prefix))).map(|(name, value)| (name.clone(), *value)).collect();
        values.extend(measured);
        let written = match case.start {
            Start::Written => &values,
            Start::Held => &chunk.written,
        };
        let judgement = judge(&values, written, case, self.vdd).map_err(|e| format!("{}: {e}", case.name))?;
        Ok(Outcome { case: case.clone(), values, judgement, cpu_seconds })
    }

    /// Runs every case from its chunk's levels with the restart template.
    pub fn run_restarted(&self, template: &str, cases: &[Case], chunks: &[Chunk], workers: usize) -> Result<Vec<Outcome>, String> {
        let chosen = cases.iter().map(|case| chunk_of(case, chunks)).collect::<Result<Vec<_>, _>>()?;
        let jobs = cases.iter().zip(&chosen).map(|(case, chunk)| self.restart_job(template, case, chunk)).collect::<Result<Vec<_>, _>>()?;
        let done = runner::run_all(&jobs, workers, &self.spiceinit);
        cases.iter().zip(&chosen).zip(done).map(|((case, chunk), done)| self.restart_outcome(case, chunk, done)).collect()
    }

    /// Flip searches as `flip_charges` makes them, each trial restarted from its chunk.
    pub fn flip_charges_restarted(&self, template: &str, cases: &[(Case, Option<f64>)], chunks: &[Chunk], workers: usize) -> Result<Vec<(Search, f64)>, String> {
        check_flip_cases(cases)?;
        runner::map_indexed(cases.len(), workers, |index| {
            let chunk = chunk_of(&cases[index].0, chunks)?;
            flip_search(&cases[index].0, cases[index].1, |trial| {
                let done = runner::run_all(std::slice::from_ref(&self.restart_job(template, trial, chunk)?), 1, &self.spiceinit).remove(0);
                self.restart_outcome(trial, chunk, done)
            })
        })
        .into_iter()
        .collect()
    }
}

fn check_flip_cases(cases: &[(Case, Option<f64>)]) -> Result<(), String> {
    for (case, _) in cases {
        if case.hits.len() != 1 {
            return Err(format!("{}: a flip search strikes exactly one node", case.name));
        }
        if case.start != Start::Written {
            return Err(format!("{}: a flip search runs from the written start", case.name));
        }
    }
    Ok(())
}

/// Bisects one case's charge, each trial run by `trial`.
fn flip_search(case: &Case, hint: Option<f64>, trial: impl Fn(&Case) -> Result<Outcome, String>) -> Result<(Search, f64), String> {
    let mut cpu = 0.0;
    let mut runs = 0;
    let search = strike::search(strike::LOWEST_CHARGE, strike::HIGHEST_CHARGE, hint, strike::CHARGE_TOLERANCE, FLIP_RUNS, |charge| {
        runs += 1;
        let outcome = trial(&Case { name: format!("{}_{runs}", case.name), charge, ..case.clone() })?;
        cpu += outcome.cpu_seconds;
        struck_node_flipped(&outcome.judgement)
    })
    .map_err(|e| format!("{}: {e}", case.name))?;
    Ok((search, cpu))
}

// ------------------------------------------------------------------------------
// Restarted cases
// ------------------------------------------------------------------------------

/// Time from the restart to the strike. A case restarts from its chunk's
/// levels before the strike, so the lead is the time at which they were read.
pub const RESTART_LEAD: f64 = BEFORE;

/// A quiet run of one latch, stored value and start, whose levels before the
/// strike time start every case of the same three.
#[derive(Clone, Debug)]
pub struct Chunk {
    pub latch: Latch,
    pub stored_one: bool,
    pub start: Start,
    /// measures of the quiet run, with every inner net's level before the strike
    pub values: BTreeMap<String, f64>,
    /// measures of the written run of the same value, which judges a held case
    pub written: BTreeMap<String, f64>,
    pub nets: Vec<String>,
    pub judgement: Judgement,
    pub cpu_seconds: f64,
}

pub fn chunk_of<'a>(case: &Case, chunks: &'a [Chunk]) -> Result<&'a Chunk, String> {
    let mut found = chunks.iter().filter(|c| c.latch == case.latch && c.stored_one == case.stored_one && c.start == case.start);
    match (found.next(), found.next()) {
        (Some(chunk), None) => Ok(chunk),
        (None, _) => Err(format!("{}: no chunk holds {} at D = {} from the {} start", case.name, case.latch.cell, u8::from(case.stored_one), case.start.name())),
        (Some(_), Some(_)) => Err(format!("{}: two chunks hold the same value and start", case.name)),
    }
}

/// The deck of a case that starts from its chunk's level of every net, with
/// the sources at their values after the write and the strike RESTART_LEAD in.
pub fn restart_deck(template: &str, header: &Path, netlist: &Path, case: &Case, chunk: &Chunk, vdd: f64) -> Result<String, String> {
    check_usable(case, vdd)?;
    if case.latch != chunk.latch || case.stored_one != chunk.stored_one || case.start != chunk.start {
        return Err(format!("{}: its chunk holds another latch, value or start", case.name));
    }
    let strike = RESTART_LEAD;
    let check = strike + check_delay(case.shape);
    let complement = if case.stored_one { 0.0 } else { vdd };

    let mut entries = Vec::new();
    for net in chunk.nets.iter().map(String::as_str).chain([PIN]) {
        if !usable_node(net) {
            return Err(format!("{}: '{net}' cannot take an initial level", case.name));
        }
        let level = value(&chunk.values, "b", &net.to_ascii_lowercase()).map_err(|e| format!("{}: chunk: {e}", case.name))?;
        entries.push(format!("{}={}", probe(net), spice_number(level)));
    }

    let fields = [
        ("HEADER",  header.display().to_string()),
        ("NETLIST", netlist.display().to_string()),
        ("VDD",     spice_number(vdd)),
        ("D_HOLD",  spice_number(complement)),
        ("INITIAL", card(".ic", &entries)),
        ("STRIKES", strike_lines(case, strike)?),
        ("STOP",    spice_number(check + BEFORE)),
        ("MEASURES", check_measures(case, strike, check).trim_end().to_string()),
    ];
    fill(template, "restart", &case.name, &fields)
}

fn read_text(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))
}

/// Level of every storage node of `outcome`'s written run at the check of its
/// write, 10 ps before the strike time, whether or not the write toggled.
pub fn checked_levels(outcome: &Outcome) -> Result<Vec<(String, f64)>, String> {
    outcome.case.latch.storage_nodes().iter().map(|node| Ok((node.to_string(), value(&outcome.values, "b", node)?))).collect()
}

/// Levels of every inner net in both stored states, 10 ps before the strike
/// time of a written run with no strike.
pub fn written_levels(bench: &Bench, latch: Latch, netlist: &str, workers: usize) -> Result<[BTreeMap<String, f64>; 2], String> {
    let inner = inner_nets(netlist, latch.cell)?;
    let cases: Vec<Case> = [false, true]
        .iter()
        .map(|&stored_one| Case {
            probes: inner.clone(),
            latch,
            ..Case::new(&format!("written_d{}", u8::from(stored_one)), stored_one, &[], Shape::Long, 0.0)
        })
        .collect();
    let outcomes = bench.run(&cases, workers)?;
    for outcome in &outcomes {
        if !outcome.judgement.untoggled.is_empty() {
            return Err(format!("{}: the write did not toggle {}", outcome.case.name, outcome.judgement.untoggled.join(" ")));
        }
    }
    Ok([inner_levels(&inner, &outcomes[0].values)?, inner_levels(&inner, &outcomes[1].values)?])
}

/// Strikeable nodes of both states, from the levels of a written run with no strike.
pub fn derived_strikes(bench: &Bench, latch: Latch, netlist: &str, workers: usize) -> Result<[(BTreeMap<String, f64>, Vec<crate::polarity::Strike>); 2], String> {
    let nets = crate::polarity::diffusions(netlist, latch.cell)?;
    let [zero, one] = written_levels(bench, latch, netlist, workers)?;
    let zero_strikes = crate::polarity::strikeable(&nets, &zero, bench.vdd)?;
    let one_strikes = crate::polarity::strikeable(&nets, &one, bench.vdd)?;
    Ok([(zero, zero_strikes), (one, one_strikes)])
}

/// Runs allowed to one flip search, from 0.1 fC to 2 pC without a hint.
pub const FLIP_RUNS: usize = 14;

// ------------------------------------------------------------------------------
// Tests
// ------------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const TEMPLATE: &str = "* t\n.include \"@HEADER@\"\n.include \"@NETLIST@\"\nvvdd vdd 0 @VDD@\n\
        vd d 0 pwl(0 @D_HOLD@ @D_WRITE@ @D_HOLD@ @D_WRITE_END@ @D_DATA@ \
        @D_FLIP@ @D_DATA@ @D_FLIP_END@ @D_HOLD@)\n\
        vg1 gate1 0 pwl(0 @GATE_HIGH@ @PRESET_CLOSE@ @GATE_HIGH@ @PRESET_CLOSE_END@ 0 \
        @GATE_RISE@ 0 @GATE_RISE_END@ @GATE_HIGH@ @GATE_FALL@ @GATE_HIGH@ @GATE_FALL_END@ 0)\n\
        @NODESETS@\n@STRIKES@\n.control\ntran 20p @STOP@\n@MEASURES@\n.endc\n.end\n";

    const VDD: f64 = 1.2;
    const HIGH_AT_ZERO: [&str; 6] = ["n2", "n4", "n6", "n8", "n10", "n11"];

    fn case() -> Case {
        Case::new("n2n3n4_long", false, &[("n2", Polarity::Down), ("n3", Polarity::Up)], Shape::Long, 30e-15)
    }

    fn held(written: &Case) -> Case {
        let nodesets = [("n2".to_string(), 0.75), ("q".to_string(), 0.0)].into_iter().collect();
        Case { name: "n2n3n4_long_held".into(), start: Start::Held, nodesets, ..written.clone() }
    }

    /// Measures of a written run at D = 0 that toggled and recovered exactly.
    fn settled() -> BTreeMap<String, f64> {
        let mut values = BTreeMap::new();
        for node in TNUL.storage_nodes().into_iter().chain([PIN]) {
            let level = if HIGH_AT_ZERO.contains(&node) { VDD } else { 0.0 };
            values.insert(format!("o_{node}"), VDD - level);
            values.insert(format!("b_{node}"), level);
            values.insert(format!("a_{node}"), level);
        }
        values.remove("o_q");
        values.insert("x_n2".into(), 0.1);
        values.insert("x_n3".into(), 1.0);
        values
    }

    /// Measures of a held run whose point stands where the written run ended.
    fn settled_held() -> BTreeMap<String, f64> {
        let mut values = settled();
        for node in TNUL.storage_nodes().into_iter().chain([PIN]) {
            let level = values[&format!("b_{node}")];
            values.insert(format!("p_{node}"), level);
        }
        values
    }

    fn written_judge(values: &BTreeMap<String, f64>) -> Judgement {
        judge(values, values, &case(), VDD).unwrap()
    }

    // decks

    #[test]
    fn deck_fills_every_field() {
        let text = deck(TEMPLATE, Path::new("h.sp"), Path::new("c.sp"), &case(), VDD).unwrap();
        assert!(!text.contains('@'), "{text}");
        assert!(text.contains("\nFstrike0 xdut.n2 0 Vstrike0_sense "));
        assert!(text.contains("\nFstrike1 0 xdut.n3 Vstrike1_sense "));
        assert!(text.contains("meas tran o_n1 find v(xdut.n1) at=1.490000e-9"));
        assert!(text.contains("meas tran b_n1 find v(xdut.n1) at=5.490000e-9"));
        assert!(text.contains("meas tran a_q find v(q) at=8.500000e-9"));
        assert!(text.contains("meas tran x_n3 max v(xdut.n3) from=5.500000e-9 to=8.500000e-9"));
        assert!(text.contains("vd d 0 pwl(0 1.200000e0 1.400000e-9 1.200000e0 1.420000e-9 0.000000e0 3.700000e-9 0.000000e0 3.720000e-9 1.200000e0)"));
        assert!(text.contains("vg1 gate1 0 pwl(0 1.200000e0 3.000000e-10 1.200000e0 3.200000e-10 0 1.500000e-9 0 1.520000e-9 1.200000e0"));
        assert!(text.contains("* written start, no nodesets"));
        assert!(!text.contains("p_n1"));
    }

    #[test]
    fn held_deck_keeps_the_gates_low_and_sets_the_nodes() {
        let text = deck(TEMPLATE, Path::new("h.sp"), Path::new("c.sp"), &held(&case()), VDD).unwrap();
        assert!(text.contains("vd d 0 pwl(0 1.200000e0 1.400000e-9 1.200000e0 1.420000e-9 1.200000e0 3.700000e-9 1.200000e0 3.720000e-9 1.200000e0)"), "{text}");
        assert!(text.contains("vg1 gate1 0 pwl(0 0.000000e0 3.000000e-10 0.000000e0 3.200000e-10 0 1.500000e-9 0 1.520000e-9 0.000000e0"));
        assert!(text.contains(".nodeset v(xdut.n2)=7.500000e-1 v(q)=0.000000e0"));
        assert!(text.contains("meas tran p_q find v(q) at=0"));
        assert!(text.contains("meas tran p_n11 find v(xdut.n11) at=0"));
        assert!(text.contains("Vstrike0_step strike0_step 0 PWL(0 0 5.500000000000e-9 0 "));
    }

    #[test]
    fn long_nodesets_are_continued() {
        let mut many = held(&case());
        many.nodesets = (1..=13).map(|index| (format!("h{index}"), 0.5)).collect();
        let text = deck(TEMPLATE, Path::new("h.sp"), Path::new("c.sp"), &many, VDD).unwrap();
        let line = text.lines().position(|l| l.starts_with(".nodeset")).unwrap();
        let lines: Vec<&str> = text.lines().skip(line).take(4).collect();
        assert_eq!(lines[1].matches('=').count(), 6, "{text}");
        assert!(lines[1].starts_with("+ ") && lines[2].starts_with("+ ") && !lines[3].starts_with('+'));
    }

    #[test]
    fn starts_and_nodesets_must_agree() {
        let mut written = case();
        written.nodesets.insert("n2".into(), 0.7);
        assert!(deck(TEMPLATE, Path::new("h"), Path::new("c"), &written, VDD).unwrap_err().contains("no nodesets"));
        let mut bare = held(&case());
        bare.nodesets.clear();
        assert!(deck(TEMPLATE, Path::new("h"), Path::new("c"), &bare, VDD).unwrap_err().contains("written run"));
        let mut garbled = held(&case());
        garbled.nodesets.insert("n2 0".into(), 0.7);
        assert!(deck(TEMPLATE, Path::new("h"), Path::new("c"), &garbled, VDD).is_err());
        let mut infinite = held(&case());
        infinite.nodesets.insert("n3".into(), f64::NAN);
        assert!(deck(TEMPLATE, Path::new("h"), Path::new("c"), &infinite, VDD).is_err());
    }

    #[test]
    fn short_shape_is_checked_after_one_nanosecond() {
        let mut short = case();
        short.shape = Shape::Short;
        let text = deck(TEMPLATE, Path::new("h.sp"), Path::new("c.sp"), &short, 1.08).unwrap();
        assert!(text.contains("at=6.500000e-9"));
        assert!(text.contains("tran 20p 6.510000e-9"));
    }

    #[test]
    fn broken_templates_and_cases_fail() {
        let missing = TEMPLATE.replace("@STRIKES@", "");
        assert!(deck(&missing, Path::new("h"), Path::new("c"), &case(), VDD).unwrap_err().contains("@STRIKES@"));
        let no_nodesets = TEMPLATE.replace("@NODESETS@", "");
        assert!(deck(&no_nodesets, Path::new("h"), Path::new("c"), &case(), VDD).unwrap_err().contains("@NODESETS@"));
        let unknown = format!("{TEMPLATE}* @CLOCK@\n");
        assert!(deck(&unknown, Path::new("h"), Path::new("c"), &case(), VDD).unwrap_err().contains("@CLOCK@"));
        let mut pin = case();
        pin.hits[0].node = "q".into();
        assert!(deck(TEMPLATE, Path::new("h"), Path::new("c"), &pin, VDD).is_err());
        let mut odd = case();
        odd.hits[0].node = "n2 0".into();
        assert!(deck(TEMPLATE, Path::new("h"), Path::new("c"), &odd, VDD).is_err());
        let mut negative = case();
        negative.charge = -1e-15;
        assert!(deck(TEMPLATE, Path::new("h"), Path::new("c"), &negative, VDD).is_err());
        assert!(deck(TEMPLATE, Path::new("h"), Path::new("c"), &case(), 0.0).is_err());
    }

    #[test]
    fn benches_template_fills() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../benches/paper.sp");
        let template = std::fs::read_to_string(&path).unwrap();
        for start in [case(), held(&case())] {
            let text = deck(&template, Path::new("h.sp"), Path::new("c.sp"), &start, VDD).unwrap();
            assert!(text.contains("gate1 gate2 q vdd vss crt_tnul_x1"), "{text}");
            let pulse = |name: &str| {
                let start = text.find(&format!("{name} ")).unwrap();
                text[start..].split_once("pwl(").unwrap().1.split_once(')').unwrap().0.split_whitespace().filter(|word| *word != "+").collect::<Vec<_>>()
            };
            assert_eq!(pulse("vg1"), pulse("vg2"));
            assert_eq!(pulse("vg1").len(), 14);
        }
    }

    #[test]
    fn template_options_are_read_and_odd_templates_fail() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../benches/paper.sp");
        let (options, step) = template_options(&std::fs::read_to_string(&path).unwrap()).unwrap();
        assert_eq!(options, [".option method=gear"]);
        assert_eq!(step, "20p");
        assert_eq!(template_options(TEMPLATE).unwrap_err(), "the template has no .option line");
        let with_option = format!(".option method=trap\n{TEMPLATE}");
        assert_eq!(template_options(&with_option).unwrap(), (vec![".option method=trap".to_string()], "20p".to_string()));
        assert!(template_options(&with_option.replace("tran 20p @STOP@", "")).unwrap_err().contains("0 tran"));
        assert!(template_options(&format!("{with_option}tran 1p 2n\n")).unwrap_err().contains("2 tran"));
        assert!(template_options(&with_option.replace("tran 20p @STOP@", "tran 20p @STOP@ 0 1p")).is_err());
    }

    // measures

    #[test]
    fn measures_are_read_and_garbage_fails() {
        let log = "Note: ok\nb_n1                =  1.200000e+00\nx_n2 = -3.0e-01 at= 4.6e-09\np_q = 0\no_n4 = 1e-3\ntrr = 5\n";
        let values = read_values(log).unwrap();
        assert_eq!(values["b_n1"], 1.2);
        assert_eq!(values["x_n2"], -0.3);
        assert_eq!(values["p_q"], 0.0);
        assert_eq!(values["o_n4"], 1e-3);
        assert_eq!(values.len(), 4);
        assert!(read_values("a_n1 = failed\n").is_err());
        assert!(read_values("a_n1 = nan\n").is_err());
        assert!(read_values("a_n1 = 1\na_n1 = 2\n").is_err());
        assert!(read_values("p_n1 =\n").is_err());
    }

    #[test]
    fn missing_measures_fail() {
        for name in ["a_n7", "b_q", "o_qs", "x_n3"] {
            let mut values = settled();
            values.remove(name);
            assert!(judge(&values, &values, &case(), VDD).unwrap_err().contains(name), "{name}");
        }
        let written = settled();
        let mut values = settled_held();
        values.remove("p_n10");
        assert!(judge(&values, &written, &held(&case()), VDD).unwrap_err().contains("p_n10"));
        let mut reference = settled();
        reference.remove("b_n4");
        assert!(judge(&settled_held(), &reference, &held(&case()), VDD).unwrap_err().contains("b_n4"));
    }

    // band

    #[test]
    fn distance_outside_a_range_either_way_round() {
        assert_eq!(outside(0.5, 0.4, 0.6), 0.0);
        assert_eq!(outside(0.5, 0.6, 0.4), 0.0);
        assert!((outside(0.3, 0.6, 0.4) - 0.1).abs() < 1e-12);
        assert!((outside(0.9, 0.4, 0.6) - 0.3).abs() < 1e-12);
        assert_eq!(outside(0.7, 0.7, 0.7), 0.0);
    }

    #[test]
    fn written_band_is_ten_percent_of_vdd_on_each_side() {
        let mut values = settled();
        values.insert("b_n2".into(), 0.80);
        values.insert("a_n2".into(), 0.80 - 0.119);
        let judgement = written_judge(&values);
        assert!(judgement.recovered, "{judgement:?}");
        assert_eq!(judgement.worst.0, "n2");
        values.insert("a_n2".into(), 0.80 - 0.121);
        assert!(!written_judge(&values).recovered);

        values.insert("a_n2".into(), 0.80 + 0.119);
        assert!(written_judge(&values).recovered);
        values.insert("a_n2".into(), 0.80 + 0.121);
        let judgement = written_judge(&values);
        assert!(!judgement.recovered && judgement.sides_kept);
    }

    fn held_judge(written_level: f64, held_level: f64, after: f64) -> Judgement {
        let mut written = settled();
        written.insert("b_n2".into(), written_level);
        let mut values = settled_held();
        values.insert("p_n2".into(), held_level);
        values.insert("b_n2".into(), held_level);
        values.insert("a_n2".into(), after);
        judge(&values, &written, &held(&case()), VDD).unwrap()
    }

    #[test]
    fn held_above_written_spans_the_band() {
        let (written, held) = (0.75, 0.96);
        assert!(held_judge(written, held, written - 0.119).recovered);
        assert!(!held_judge(written, held, written - 0.121).recovered);
        assert!(held_judge(written, held, 0.85).recovered);
        assert!(held_judge(written, held, held + 0.119).recovered);
        let judgement = held_judge(written, held, held + 0.121);
        assert!(!judgement.recovered);
        assert_eq!(judgement.worst.0, "n2");
        assert!((judgement.worst.1 - 0.121).abs() < 1e-9);
    }

    #[test]
    fn held_below_written_spans_the_band() {
        let (written, held) = (0.96, 0.75);
        assert!(held_judge(written, held, held - 0.119).recovered);
        assert!(!held_judge(written, held, held - 0.121).recovered);
        assert!(held_judge(written, held, written + 0.119).recovered);
        assert!(!held_judge(written, held, written + 0.121).recovered);
    }

    #[test]
    fn wrong_side_inside_the_band_fails() {
        let judgement = held_judge(0.65, 0.70, 0.58);
        assert!(judgement.worst.1 <= RECOVERY_SHARE * VDD);
        assert!(!judgement.sides_kept && !judgement.recovered);

        let mut values = settled();
        values.insert("b_qs".into(), 0.55);
        values.insert("a_qs".into(), 0.61);
        let judgement = written_judge(&values);
        assert!(judgement.worst.1 <= RECOVERY_SHARE * VDD);
        assert!(!judgement.sides_kept && !judgement.recovered);
    }

    #[test]
    fn pin_on_the_wrong_side_fails() {
        let mut values = settled();
        values.insert("a_q".into(), 0.61);
        let judgement = written_judge(&values);
        assert!(!judgement.sides_kept && !judgement.recovered);
        assert_eq!(judgement.worst.0, "q");
    }

    #[test]
    fn worst_node_is_the_furthest_out_in_either_order() {
        let mut values = settled();
        values.insert("a_n3".into(), 0.05);
        values.insert("a_qs".into(), 0.30);
        assert_eq!(written_judge(&values).worst.0, "qs");
        values.insert("a_n3".into(), 0.30);
        values.insert("a_qs".into(), 0.05);
        assert_eq!(written_judge(&values).worst.0, "n3");
    }

    #[test]
    fn worst_node_is_measured_from_the_range_not_the_written_level() {
        let mut written = settled();
        written.insert("b_n2".into(), 0.75);
        written.insert("b_n6".into(), 0.75);
        let mut values = settled_held();
        for (node, held_level, after) in [("n2", 0.96, 0.95), ("n6", 0.75, 0.70)] {
            values.insert(format!("p_{node}"), held_level);
            values.insert(format!("b_{node}"), held_level);
            values.insert(format!("a_{node}"), after);
        }
        let judgement = judge(&values, &written, &held(&case()), VDD).unwrap();
        assert_eq!(judgement.worst.0, "n6");
        assert!(judgement.recovered);
    }

    // write and held point

    #[test]
    fn a_write_that_did_not_toggle_is_never_recovered() {
        let mut values = settled();
        values.insert("o_n7".into(), 0.0);
        let judgement = written_judge(&values);
        assert!(!judgement.recovered);
        assert_eq!(judgement.untoggled, vec!["n7".to_string()]);

        let mut values = settled();
        values.insert("b_n8".into(), 0.2);
        values.insert("a_n8".into(), 0.2);
        assert_eq!(written_judge(&values).untoggled, vec!["n8".to_string()]);

        let mut written = settled();
        written.insert("o_qs".into(), 0.1);
        let judgement = judge(&settled_held(), &written, &held(&case()), VDD).unwrap();
        assert!(!judgement.recovered);
        assert_eq!(judgement.untoggled, vec!["qs".to_string()]);
    }

    #[test]
    fn a_flip_trial_after_a_write_that_did_not_toggle_fails() {
        let judgement = written_judge(&settled());
        assert_eq!(struck_node_flipped(&judgement), Ok(true));
        let mut values = settled();
        values.insert("x_n2".into(), 0.9);
        values.insert("x_n3".into(), 0.2);
        assert_eq!(struck_node_flipped(&written_judge(&values)), Ok(false));
        values.insert("o_n6".into(), 1.2);
        assert!(struck_node_flipped(&written_judge(&values)).unwrap_err().contains("n6"));
    }

    #[test]
    fn a_held_point_in_the_wrong_state_fails() {
        let written = settled();
        let mut values = settled_held();
        for node in TNUL.storage_nodes().into_iter().chain([PIN]) {
            let level = VDD - values[&format!("p_{node}")];
            for prefix in ["p", "b", "a"] {
                values.insert(format!("{prefix}_{node}"), level);
            }
        }
        let judgement = judge(&values, &written, &held(&case()), VDD).unwrap();
        assert!(!judgement.recovered);
        assert_eq!(judgement.misheld.len(), TNUL.storage.len() + 1);

        let mut values = settled_held();
        values.insert("p_q".into(), 0.61);
        let judgement = judge(&values, &written, &held(&case()), VDD).unwrap();
        assert!(!judgement.recovered && judgement.sides_kept);
        assert_eq!(judgement.misheld, vec!["q".to_string()]);

        let mut values = settled_held();
        values.insert("b_n5".into(), 0.61);
        values.insert("a_n5".into(), 0.0);
        assert_eq!(judge(&values, &written, &held(&case()), VDD).unwrap().misheld, vec!["n5".to_string()]);
    }

    #[test]
    fn a_settled_held_run_recovers() {
        let judgement = judge(&settled_held(), &settled(), &held(&case()), VDD).unwrap();
        assert!(judgement.recovered, "{judgement:?}");
        assert!(judgement.misheld.is_empty() && judgement.untoggled.is_empty());
    }

    // struck nodes

    #[test]
    fn flips_follow_the_polarity() {
        let mut values = settled();
        values.insert("x_n2".into(), 0.59);
        values.insert("x_n3".into(), 0.59);
        let judgement = written_judge(&values);
        assert_eq!(judgement.flipped, vec!["n2".to_string()]);
        assert_eq!(judgement.unflipped, vec!["n3".to_string()]);
    }

    #[test]
    fn struck_h_or_middle_node_is_left_out_of_the_judge() {
        for node in ["h2", "w4", "mq"] {
            let mut values = settled();
            let struck = Case::new(node, false, &[(node, Polarity::Down)], Shape::Short, 5e-15);
            values.insert(format!("x_{node}"), -0.2);
            values.insert(format!("b_{node}"), 1.2);
            values.insert(format!("a_{node}"), 0.1);
            let judgement = judge(&values, &values, &struck, VDD).unwrap();
            assert!(judgement.recovered, "{node}");
            assert_eq!(judgement.leftover, vec![(node.to_string(), 0.1)]);
        }
    }

    // held twins

    #[test]
    fn held_twin_takes_every_written_level() {
        let mut values = settled();
        values.insert("b_ck1".into(), 0.0);
        values.insert("b_h3".into(), 0.8);
        let nets = vec!["CK1".to_string(), "h3".to_string(), "n2".to_string()];
        let mut written = case();
        written.name = "n2n3n4_long_written".into();
        written.probes = nets.clone();
        let twin = held_case(&written, &nets, &values).unwrap();
        assert_eq!(twin.name, "n2n3n4_long_held");
        assert_eq!(twin.start, Start::Held);
        assert_eq!(twin.probes, nets, "the held run reads the same nets, so that its cases can restart from it");
        assert_eq!(twin.hits, written.hits);
        assert_eq!(twin.nodesets.len(), 4);
        assert_eq!(twin.nodesets["CK1"], 0.0);
        assert_eq!(twin.nodesets["h3"], 0.8);
        assert_eq!(twin.nodesets["q"], 0.0);

        let missing = vec!["h7".to_string()];
        assert!(held_case(&written, &missing, &values).unwrap_err().contains("h7"));
        assert!(held_case(&twin, &nets, &values).is_err());
    }

    #[test]
    fn inner_levels_keep_the_netlist_spelling_and_miss_nothing() {
        let mut values = settled();
        values.insert("b_ck".into(), 0.0);
        let levels = inner_levels(&["CK".to_string(), "n2".to_string()], &values).unwrap();
        assert_eq!(levels["CK"], 0.0);
        assert_eq!(levels["n2"], 1.2);
        assert!(inner_levels(&["h7".to_string()], &values).unwrap_err().contains("h7"));
    }

    #[test]
    fn levels_leave_out_the_pin() {
        let values = settled();
        let levels = levels_before(&values);
        assert_eq!(levels.len(), TNUL.storage.len());
        assert!(!levels.contains_key("q"));
    }

    #[test]
    fn inner_nets_leave_out_the_ports() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../cells/crt_tnul_x1/crt_tnul_x1.spice");
        let nets = inner_nets(&std::fs::read_to_string(path).unwrap(), CELL).unwrap();
        for port in ["D", "GATE1", "GATE2", "Q", "VDD", "VSS"] {
            assert!(!nets.iter().any(|net| net.eq_ignore_ascii_case(port)), "{port}");
        }
        for net in ["n1", "qs", "h12", "clk1", "nck2", "m4", "mq", "w6"] {
            assert!(nets.iter().any(|n| n == net), "{net}");
        }
        assert!(inner_nets(".subckt other a\n.ends\n", CELL).is_err());
    }
}
