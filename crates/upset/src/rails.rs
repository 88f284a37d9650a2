// ==============================================================================
// rails.rs  one-rail rule of crt_tnul_x1
// ==============================================================================

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::PathBuf;

use spice::netlist::subckt_ports;
use spice::runner::{self, Job};
use spice::spice_number;

use crate::cases::{fill, probe, read_measures, usable_node};
use crate::polarity;
pub use crate::cases::{stored_high, CELL, PIN, TNUL};

// ------------------------------------------------------------------------------
// Protocol
// ------------------------------------------------------------------------------

pub const PORTS: [&str; 6] = ["D", "GATE1", "GATE2", "Q", "VDD", "VSS"];

// write, then one gate alone
pub const PRESET_CLOSE: f64 = 0.3e-9;
pub const D_WRITE:      f64 = 0.4e-9;
pub const GATE_RISE:    f64 = 0.5e-9;
pub const GATE_HIGH:    f64 = 2e-9;
pub const EDGE:         f64 = 20e-12;
pub const D_FLIP_DELAY: f64 = 0.2e-9;
pub const TAKE_DELAY:   f64 = 2e-9;
pub const PULSE_DELAY:  f64 = 0.5e-9;
pub const PULSE_HIGH:   f64 = 20e-9;
pub const CHECK_DELAY:  f64 = 1e-9;
pub const BEFORE:       f64 = 10e-12;

// An operating point seeded straight from the written levels fell back to gmin
// stepping, which drops the nodesets, and landed in either state. The DC case
// therefore holds its gate high for 0.1 s and seeds the op from the end of that.
pub const HOLD:      f64 = 0.1;
pub const HOLD_STEP: f64 = 10e-6;

// limits, V and share of VDD
pub const SETTLE_TOLERANCE: f64 = 0.01;
pub const RAIL_SHARE:       f64 = 0.1;

pub const OUTPUTS: [&str; 2] = ["qs", PIN];

pub fn gate_fall() -> f64 {
    GATE_RISE + GATE_HIGH
}

pub fn take_time() -> f64 {
    gate_fall() + TAKE_DELAY
}

pub fn pulse_rise() -> f64 {
    take_time() + PULSE_DELAY
}

pub fn pulse_fall() -> f64 {
    pulse_rise() + PULSE_HIGH
}

pub fn check_time() -> f64 {
    pulse_fall() + EDGE + CHECK_DELAY
}

pub fn hold_end() -> f64 {
    pulse_rise() + HOLD
}

// ------------------------------------------------------------------------------
// Cases
// ------------------------------------------------------------------------------

// gate high alone
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Rail {
    One,
    Two,
}

impl Rail {
    pub fn gate(self) -> &'static str {
        match self {
            Rail::One => "gate1",
            Rail::Two => "gate2",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Test {
    Dc,
    Pulse,
}

impl Test {
    pub fn name(self) -> &'static str {
        match self {
            Test::Dc    => "dc",
            Test::Pulse => "pulse",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Case {
    pub stored_one: bool,
    pub rail: Rail,
    pub test: Test,
}

impl Case {
    pub fn name(&self) -> String {
        format!("d{}_{}_{}", u8::from(self.stored_one), self.rail.gate(), self.test.name())
    }
}

pub fn cases() -> Vec<Case> {
    let mut cases = Vec::new();
    for stored_one in [false, true] {
        for rail in [Rail::One, Rail::Two] {
            for test in [Test::Dc, Test::Pulse] {
                cases.push(Case { stored_one, rail, test });
            }
        }
    }
    cases
}

// ------------------------------------------------------------------------------
// Decks
// ------------------------------------------------------------------------------

fn pwl(points: &[(f64, f64)]) -> String {
    let pairs: Vec<String> = points.iter().map(|(t, v)| format!("{} {}", spice_number(*t), spice_number(*v))).collect();
    format!("pwl({})", pairs.join(" "))
}

fn judged() -> Vec<&'static str> {
    let mut nodes = TNUL.storage_nodes();
    nodes.push(PIN);
    nodes
}

#[derive(Clone, Debug)]
pub struct Setup {
    pub template: String,
    pub header: PathBuf,
    pub netlist: PathBuf,
    pub vdd: f64,
}

impl Setup {
    fn check(&self, case: &Case) -> Result<(), String> {
        if !(self.vdd > 0.0 && self.vdd.is_finite()) {
            return Err(format!("{}: vdd = {} is not a supply", case.name(), self.vdd));
        }
        Ok(())
    }

    fn common(&self) -> Vec<(&'static str, String)> {
        vec![
            ("HEADER",  self.header.display().to_string()),
            ("NETLIST", self.netlist.display().to_string()),
            ("VDD",     spice_number(self.vdd)),
        ]
    }

    pub fn tran_deck(&self, case: &Case, inner: &[String]) -> Result<String, String> {
        self.check(case)?;
        let vdd = self.vdd;
        let (stored, complement) = if case.stored_one { (vdd, 0.0) } else { (0.0, vdd) };

        // transparent at the complement, write, one gate alone
        let flip = gate_fall() + D_FLIP_DELAY;
        let data = [(0.0, complement), (D_WRITE, complement), (D_WRITE + EDGE, stored), (flip, stored), (flip + EDGE, complement)];
        let write = vec![
            (0.0, vdd),
            (PRESET_CLOSE, vdd),
            (PRESET_CLOSE + EDGE, 0.0),
            (GATE_RISE, 0.0),
            (GATE_RISE + EDGE, vdd),
            (gate_fall(), vdd),
            (gate_fall() + EDGE, 0.0),
        ];
        let mut alone = write.clone();
        alone.extend([(pulse_rise(), 0.0), (pulse_rise() + EDGE, vdd)]);
        if case.test == Test::Pulse {
            alone.extend([(pulse_fall(), vdd), (pulse_fall() + EDGE, 0.0)]);
        }
        let (gate1, gate2) = match case.rail {
            Rail::One => (pwl(&alone), pwl(&write)),
            Rail::Two => (pwl(&write), pwl(&alone)),
        };

        // preset and written levels
        let mut measures = String::new();
        for node in judged() {
            writeln!(measures, "meas tran p_{node} find {} at={}", probe(node), spice_number(D_WRITE - BEFORE)).unwrap();
            writeln!(measures, "meas tran w_{node} find {} at={}", probe(node), spice_number(take_time())).unwrap();
        }

        // after the pulse, or at the end of the hold
        let analysis = match case.test {
            Test::Pulse => {
                for node in judged() {
                    writeln!(measures, "meas tran e_{node} find {} at={}", probe(node), spice_number(check_time())).unwrap();
                }
                format!("tran 20p {}", spice_number(check_time() + BEFORE))
            }
            Test::Dc => {
                let mut held: Vec<String> = inner.to_vec();
                held.push(PIN.to_string());
                for node in &held {
                    if !usable_node(node) {
                        return Err(format!("{}: net '{node}' cannot be probed", case.name()));
                    }
                    writeln!(measures, "meas tran h_{node} find {} at={}", probe(node), spice_number(hold_end())).unwrap();
                }
                format!("tran 20p {} 0 {}", spice_number(hold_end() + HOLD_STEP), spice_number(HOLD_STEP))
            }
        };

        let mut fields = self.common();
        fields.extend([
            ("D",        pwl(&data)),
            ("GATE1",    gate1),
            ("GATE2",    gate2),
            ("NODESETS", "* none".to_string()),
            ("ANALYSIS", analysis),
            ("MEASURES", measures.trim_end().to_string()),
        ]);
        fill(&self.template, "rails", &case.name(), &fields)
    }

    pub fn dc_deck(&self, case: &Case, nodesets: &BTreeMap<String, f64>) -> Result<String, String> {
        self.check(case)?;
        let vdd = self.vdd;
        let complement = if case.stored_one { 0.0 } else { vdd };
        let (gate1, gate2) = match case.rail {
            Rail::One => (vdd, 0.0),
            Rail::Two => (0.0, vdd),
        };

        let mut lines = String::new();
        for (node, level) in nodesets {
            if !usable_node(node) || node == PIN {
                return Err(format!("{}: net '{node}' cannot take a nodeset", case.name()));
            }
            if !level.is_finite() {
                return Err(format!("{}: nodeset of {node} is {level}", case.name()));
            }
            writeln!(lines, ".nodeset v(xdut.{node})={}", spice_number(*level)).unwrap();
        }
        if lines.is_empty() {
            return Err(format!("{}: no nodesets were given", case.name()));
        }

        let mut measures = String::new();
        for node in judged() {
            writeln!(measures, "let o_{node} = {}", probe(node)).unwrap();
            writeln!(measures, "print o_{node}").unwrap();
        }

        let mut fields = self.common();
        fields.extend([
            ("D",        format!("dc {}", spice_number(complement))),
            ("GATE1",    format!("dc {}", spice_number(gate1))),
            ("GATE2",    format!("dc {}", spice_number(gate2))),
            ("NODESETS", lines.trim_end().to_string()),
            ("ANALYSIS", "op".to_string()),
            ("MEASURES", measures.trim_end().to_string()),
        ]);
        fill(&self.template, "rails", &case.name(), &fields)
    }
}

/// Inner nets in lower case, once the pins are the two-rail ones.
pub fn inner_nets(netlist: &str) -> Result<Vec<String>, String> {
    let ports = subckt_ports(netlist, CELL)?;
    let same = ports.len() == PORTS.len() && ports.iter().zip(PORTS).all(|(port, pin)| port.eq_ignore_ascii_case(pin));
    if !same {
        return Err(format!("{CELL} has pins {}, not {}", ports.join(" "), PORTS.join(" ")));
    }
    let nets = polarity::diffusions(netlist, CELL)?;
    let inner: Vec<String> = nets
        .keys()
        .filter(|net| !PORTS.iter().any(|pin| pin.eq_ignore_ascii_case(net)))
        .map(|net| net.to_ascii_lowercase())
        .collect();
    for node in TNUL.storage_nodes() {
        if !inner.iter().any(|net| net == node) {
            return Err(format!("{CELL} has no net {node}"));
        }
    }
    Ok(inner)
}

// ------------------------------------------------------------------------------
// Measures
// ------------------------------------------------------------------------------

const PREFIXES: [&str; 5] = ["p_", "w_", "e_", "h_", "o_"];

pub fn read_values(log: &str) -> Result<BTreeMap<String, f64>, String> {
    read_measures(log, &PREFIXES)
}

fn value(values: &BTreeMap<String, f64>, prefix: &str, node: &str) -> Result<f64, String> {
    let name = format!("{prefix}{node}");
    values.get(&name).copied().ok_or_else(|| format!("measure {name} is missing"))
}

pub fn held_levels(values: &BTreeMap<String, f64>, inner: &[String]) -> Result<BTreeMap<String, f64>, String> {
    inner.iter().map(|node| Ok((node.clone(), value(values, "h_", node)?))).collect()
}

// ------------------------------------------------------------------------------
// Judge
// ------------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Level {
    pub node: String,
    pub volts: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Verdict {
    pub holds: bool,
    /// least margin past VDD/2 (DC), or qs or Q farther from its rail (pulse)
    pub worst: Level,
    pub wrong_side: Vec<Level>,
    pub unwritten: Vec<Level>,
}

// zero or less is the wrong side of VDD/2
fn margin(level: f64, high: bool, vdd: f64) -> f64 {
    if high { level - vdd / 2.0 } else { vdd / 2.0 - level }
}

pub fn judge_dc(values: &BTreeMap<String, f64>, stored_one: bool, vdd: f64) -> Result<Verdict, String> {
    let mut worst: Option<(Level, f64)> = None;
    let mut wrong_side = Vec::new();
    for node in judged() {
        let volts = value(values, "o_", node)?;
        let left = margin(volts, stored_high(node, stored_one)?, vdd);
        let level = Level { node: node.to_string(), volts };
        if left <= 0.0 {
            wrong_side.push(level.clone());
        }
        if worst.as_ref().map_or(true, |(_, least)| left < *least) {
            worst = Some((level, left));
        }
    }
    let worst = worst.expect("the judged set is not empty").0;
    Ok(Verdict { holds: wrong_side.is_empty(), worst, wrong_side, unwritten: Vec::new() })
}

pub fn judge_pulse(values: &BTreeMap<String, f64>, stored_one: bool, vdd: f64) -> Result<Verdict, String> {
    let unwritten = unwritten(values, stored_one, vdd)?;

    let mut wrong_side = Vec::new();
    for node in judged() {
        let volts = value(values, "e_", node)?;
        if margin(volts, stored_high(node, stored_one)?, vdd) <= 0.0 {
            wrong_side.push(Level { node: node.to_string(), volts });
        }
    }

    let mut worst: Option<(Level, f64)> = None;
    for node in OUTPUTS {
        let volts = value(values, "e_", node)?;
        let rail = if stored_high(node, stored_one)? { vdd } else { 0.0 };
        let distance = (volts - rail).abs();
        if worst.as_ref().map_or(true, |(_, largest)| distance > *largest) {
            worst = Some((Level { node: node.to_string(), volts }, distance));
        }
    }
    let (worst, distance) = worst.expect("qs and Q are judged");

    let holds = unwritten.is_empty() && distance <= RAIL_SHARE * vdd;
    Ok(Verdict { holds, worst, wrong_side, unwritten })
}

/// Judged nodes that did not cross VDD/2 during the write, with their written level.
pub fn unwritten(values: &BTreeMap<String, f64>, stored_one: bool, vdd: f64) -> Result<Vec<Level>, String> {
    let mut found = Vec::new();
    for node in judged() {
        let high = stored_high(node, stored_one)?;
        let preset = value(values, "p_", node)?;
        let written = value(values, "w_", node)?;
        if margin(preset, !high, vdd) <= 0.0 || margin(written, high, vdd) <= 0.0 {
            found.push(Level { node: node.to_string(), volts: written });
        }
    }
    Ok(found)
}

pub fn with_write(verdict: Verdict, unwritten: Vec<Level>) -> Verdict {
    Verdict { holds: verdict.holds && unwritten.is_empty(), unwritten, ..verdict }
}

pub fn settle_gap(values: &BTreeMap<String, f64>) -> Result<(String, f64), String> {
    let mut widest: Option<(String, f64)> = None;
    for node in judged() {
        let gap = (value(values, "o_", node)? - value(values, "h_", node)?).abs();
        if widest.as_ref().map_or(true, |(_, largest)| gap > *largest) {
            widest = Some((node.to_string(), gap));
        }
    }
    Ok(widest.expect("the judged set is not empty"))
}

/// A gap past SETTLE_TOLERANCE means that ngspice left the held state on its
/// way to the operating point, so the case has no verdict and the bench fails.
pub fn check_settled(values: &BTreeMap<String, f64>) -> Result<(), String> {
    let (node, gap) = settle_gap(values)?;
    if gap > SETTLE_TOLERANCE {
        let at = |prefix: &str| values.get(&format!("{prefix}{node}")).copied().unwrap_or(f64::NAN);
        return Err(format!(
            "the operating point has {node} at {:.3} V and the end of the hold {:.3} V, more than {:.0} mV apart",
            at("o_"),
            at("h_"),
            SETTLE_TOLERANCE * 1e3
        ));
    }
    Ok(())
}

pub fn one_rail(outcomes: &[(Case, Verdict)]) -> Result<u8, String> {
    for case in cases() {
        let count = outcomes.iter().filter(|(c, _)| *c == case).count();
        if count != 1 {
            return Err(format!("case {} has {count} verdicts, not one", case.name()));
        }
    }
    if outcomes.len() != cases().len() {
        return Err(format!("{} verdicts for {} cases", outcomes.len(), cases().len()));
    }
    Ok(u8::from(outcomes.iter().all(|(_, verdict)| verdict.holds)))
}

// ------------------------------------------------------------------------------
// Runs
// ------------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Bench {
    pub setup: Setup,
    pub inner: Vec<String>,
    pub runs: PathBuf,
    pub spiceinit: String,
}

#[derive(Clone, Debug)]
pub struct Outcome {
    pub case: Case,
    pub values: BTreeMap<String, f64>,
    pub verdict: Verdict,
    pub cpu_seconds: f64,
}

impl Bench {
    fn simulate(&self, jobs: &[(Case, Job)], workers: usize) -> Result<Vec<(BTreeMap<String, f64>, f64)>, String> {
        let plain: Vec<Job> = jobs.iter().map(|(_, job)| job.clone()).collect();
        let done = runner::run_all(&plain, workers, &self.spiceinit);
        jobs.iter()
            .zip(done)
            .map(|((case, _), done)| {
                let done = done?;
                let log_path = done.dir.join("ngspice.log");
                let log = std::fs::read_to_string(&log_path).map_err(|e| format!("{}: {e}", log_path.display()))?;
                let values = read_values(&log).map_err(|e| format!("{}: {e}", case.name()))?;
                Ok((values, done.cpu_seconds))
            })
            .collect()
    }

    /// Any run that fails or lacks a measure fails the bench.
    pub fn run(&self, workers: usize) -> Result<Vec<Outcome>, String> {
        let job = |name: String, deck: String| Job { dir: self.runs.join(&name), name, deck };

        // transients of every case
        let jobs = cases()
            .iter()
            .map(|case| Ok((*case, job(format!("{}_tran", case.name()), self.setup.tran_deck(case, &self.inner)?))))
            .collect::<Result<Vec<_>, String>>()?;
        let transients = self.simulate(&jobs, workers)?;

        let mut outcomes = Vec::new();
        let mut points = Vec::new();
        for ((case, _), (values, cpu_seconds)) in jobs.iter().zip(transients) {
            let named = |e: String| format!("{}: {e}", case.name());
            match case.test {
                Test::Pulse => {
                    let verdict = judge_pulse(&values, case.stored_one, self.setup.vdd).map_err(named)?;
                    outcomes.push(Outcome { case: *case, values, verdict, cpu_seconds });
                }
                Test::Dc => {
                    let nodesets = held_levels(&values, &self.inner).map_err(named)?;
                    let deck = self.setup.dc_deck(case, &nodesets)?;
                    points.push(((*case, job(format!("{}_op", case.name()), deck)), values, cpu_seconds));
                }
            }
        }

        // operating points from the ends of the holds
        let jobs: Vec<(Case, Job)> = points.iter().map(|(job, _, _)| job.clone()).collect();
        for (((case, _), held, tran_cpu), (values, cpu_seconds)) in points.into_iter().zip(self.simulate(&jobs, workers)?) {
            let named = |e: String| format!("{}: {e}", case.name());
            let mut values = values;
            for (name, level) in held {
                if values.insert(name.clone(), level).is_some() {
                    return Err(named(format!("measure {name} came from both runs")));
                }
            }
            let unwritten = unwritten(&values, case.stored_one, self.setup.vdd).map_err(named)?;
            check_settled(&values).map_err(named)?;
            let verdict = with_write(judge_dc(&values, case.stored_one, self.setup.vdd).map_err(named)?, unwritten);
            outcomes.push(Outcome { case, values, verdict, cpu_seconds: tran_cpu + cpu_seconds });
        }

        outcomes.sort_by_key(|o| o.case);
        Ok(outcomes)
    }
}

// ------------------------------------------------------------------------------
// Tests
// ------------------------------------------------------------------------------

// ------------------------------------------------------------------------------
// Case lines
// ------------------------------------------------------------------------------

fn listed(levels: &[Level]) -> String {
    levels.iter().map(|l| format!("{} {:.3} V", l.node, l.volts)).collect::<Vec<_>>().join(", ")
}

pub fn describe(outcome: &Outcome, vdd: f64) -> String {
    let verdict = &outcome.verdict;
    let worst = &verdict.worst;
    let mut text = format!("{:<16} {:<6} worst {} {:.3} V", outcome.case.name(), if verdict.holds { "holds" } else { "FAILS" }, worst.node, worst.volts);
    match outcome.case.test {
        Test::Pulse => {
            let rail = if stored_high(&worst.node, outcome.case.stored_one).unwrap_or(false) { vdd } else { 0.0 };
            text.push_str(&format!(" ({:.3} V from its rail)", (worst.volts - rail).abs()));
        }
        Test::Dc => {
            if let Ok((node, gap)) = settle_gap(&outcome.values) {
                text.push_str(&format!(", op within {:.1} mV of the hold ({node})", gap * 1e3));
            }
        }
    }
    if !verdict.wrong_side.is_empty() {
        text.push_str(&format!(", wrong side [{}]", listed(&verdict.wrong_side)));
    }
    if !verdict.unwritten.is_empty() {
        text.push_str(&format!(", NOT WRITTEN [{}]", listed(&verdict.unwritten)));
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEMPLATE: &str = ".include \"@HEADER@\"\n.include \"@NETLIST@\"\nxdut d gate1 gate2 q vdd vss crt_tnul_x1\n\
        vvdd vdd 0 @VDD@\nvd d 0 @D@\nvg1 gate1 0 @GATE1@\nvg2 gate2 0 @GATE2@\n@NODESETS@\n\
        .control\n@ANALYSIS@\n@MEASURES@\n.endc\n.end\n";

    const VDD: f64 = 1.2;

    fn setup() -> Setup {
        Setup { template: TEMPLATE.to_string(), header: "h.sp".into(), netlist: "c.sp".into(), vdd: VDD }
    }

    fn case(stored_one: bool, rail: Rail, test: Test) -> Case {
        Case { stored_one, rail, test }
    }

    fn rail_of(node: &str, stored_one: bool) -> f64 {
        if stored_high(node, stored_one).unwrap() { VDD } else { 0.0 }
    }

    /// Every judged node at its stored rail under `prefix`, and p_ and w_ of a clean write.
    fn settled(prefix: &str, stored_one: bool) -> BTreeMap<String, f64> {
        let mut values = BTreeMap::new();
        for node in judged() {
            let rail = rail_of(node, stored_one);
            values.insert(format!("{prefix}{node}"), rail);
            values.insert(format!("p_{node}"), VDD - rail);
            values.insert(format!("w_{node}"), rail);
        }
        values
    }

    #[test]
    fn eight_cases_with_distinct_names() {
        let names: std::collections::BTreeSet<String> = cases().iter().map(Case::name).collect();
        assert_eq!(names.len(), 8);
        assert!(names.contains("d0_gate1_dc") && names.contains("d1_gate2_pulse"));
    }

    #[test]
    fn pulse_deck_writes_then_pulses_one_gate() {
        let inner = vec!["n1".to_string(), "clk1".to_string()];
        let text = setup().tran_deck(&case(false, Rail::Two, Test::Pulse), &inner).unwrap();
        assert!(!text.contains('@'), "{text}");
        assert!(text.starts_with("* d0_gate2_pulse\n"));
        assert!(text.contains("vd d 0 pwl(0.000000e0 1.200000e0 4.000000e-10 1.200000e0 4.200000e-10 0.000000e0 2.700000e-9 0.000000e0 2.720000e-9 1.200000e0)"));
        let write = "pwl(0.000000e0 1.200000e0 3.000000e-10 1.200000e0 3.200000e-10 0.000000e0 5.000000e-10 0.000000e0 \
                     5.200000e-10 1.200000e0 2.500000e-9 1.200000e0 2.520000e-9 0.000000e0";
        assert!(text.contains(&format!("vg1 gate1 0 {write})")), "{text}");
        assert!(text.contains(&format!("vg2 gate2 0 {write} 5.000000e-9 0.000000e0 5.020000e-9 1.200000e0 2.500000e-8 1.200000e0 2.502000e-8 0.000000e0)")));
        assert!(text.contains("meas tran w_q find v(q) at=4.500000e-9"));
        assert!(text.contains("meas tran p_n4 find v(xdut.n4) at=3.900000e-10"));
        assert!(text.contains("meas tran e_qs find v(xdut.qs) at=2.602000e-8"));
        assert!(text.contains("tran 20p 2.603000e-8\n"));
        assert!(!text.contains("h_"));
    }

    #[test]
    fn hold_deck_keeps_one_gate_high_and_takes_every_net() {
        let inner = vec!["n1".to_string(), "clk1".to_string()];
        let text = setup().tran_deck(&case(true, Rail::One, Test::Dc), &inner).unwrap();
        assert!(text.contains("vd d 0 pwl(0.000000e0 0.000000e0 4.000000e-10 0.000000e0 4.200000e-10 1.200000e0"));
        assert!(text.contains("2.520000e-9 0.000000e0 5.000000e-9 0.000000e0 5.020000e-9 1.200000e0)\nvg2"), "{text}");
        assert!(text.contains("meas tran h_clk1 find v(xdut.clk1) at=1.000000e-1"));
        assert!(text.contains("meas tran h_q find v(q) at=1.000000e-1"));
        assert!(text.contains("tran 20p 1.000100e-1 0 1.000000e-5"));
        assert!(!text.contains("e_"));
        assert!(setup().tran_deck(&case(true, Rail::One, Test::Dc), &["a b".to_string()]).is_err());
    }

    #[test]
    fn dc_deck_holds_one_gate_and_sets_the_nodes() {
        let nodesets = BTreeMap::from([("n4".to_string(), 1.19), ("clk1".to_string(), 0.0)]);
        let text = setup().dc_deck(&case(true, Rail::One, Test::Dc), &nodesets).unwrap();
        assert!(text.contains("vd d 0 dc 0.000000e0"));
        assert!(text.contains("vg1 gate1 0 dc 1.200000e0"));
        assert!(text.contains("vg2 gate2 0 dc 0.000000e0"));
        assert!(text.contains(".nodeset v(xdut.n4)=1.190000e0"));
        assert!(text.contains("\nop\n"));
        assert!(text.contains("let o_q = v(q)\nprint o_q"));
        assert!(setup().dc_deck(&case(true, Rail::One, Test::Dc), &BTreeMap::new()).is_err());
        let odd = BTreeMap::from([("n4 0".to_string(), 1.0)]);
        assert!(setup().dc_deck(&case(true, Rail::One, Test::Dc), &odd).is_err());
        let bad = BTreeMap::from([("n4".to_string(), f64::NAN)]);
        assert!(setup().dc_deck(&case(true, Rail::One, Test::Dc), &bad).is_err());
    }

    #[test]
    fn broken_templates_and_supplies_fail() {
        let dc = case(false, Rail::One, Test::Dc);
        let nodesets = BTreeMap::from([("n1".to_string(), 0.0)]);
        let missing = Setup { template: TEMPLATE.replace("@NODESETS@", ""), ..setup() };
        assert!(missing.dc_deck(&dc, &nodesets).unwrap_err().contains("@NODESETS@"));
        let unknown = Setup { template: format!("{TEMPLATE}* @CLOCK@\n"), ..setup() };
        assert!(unknown.dc_deck(&dc, &nodesets).unwrap_err().contains("@CLOCK@"));
        let dead = Setup { vdd: 0.0, ..setup() };
        assert!(dead.dc_deck(&dc, &nodesets).is_err());
        assert!(dead.tran_deck(&case(false, Rail::One, Test::Pulse), &[]).is_err());
    }

    #[test]
    fn inner_nets_need_the_two_rail_pins() {
        let cell = ".subckt crt_tnul_x1 D GATE1 GATE2 Q VDD VSS\n".to_string()
            + &TNUL.storage_nodes().iter().map(|n| format!("XM{n} {n} D VSS VSS sg13_lv_nmos w=1u l=0.13u\n")).collect::<String>()
            + "XMC clk1 GATE1 VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n";
        let inner = inner_nets(&cell).unwrap();
        assert_eq!(inner.len(), TNUL.storage.len() + 1);
        assert!(inner.contains(&"clk1".to_string()) && !inner.contains(&"d".to_string()));

        let one_gate = cell.replace("D GATE1 GATE2 Q", "D GATE Q").replace("GATE1 VSS", "GATE VSS");
        assert!(inner_nets(&one_gate).unwrap_err().contains("pins"));
        let no_n4 = cell.replace("XMn4 n4", "XMn4 n44");
        assert!(inner_nets(&no_n4).unwrap_err().contains("n4"));
        assert!(inner_nets("* nothing\n").is_err());
    }

    #[test]
    fn measures_are_read_and_garbage_fails() {
        let log = "Note: ok\no_n1 = 1.200000e+00\nw_clk1               =  0.000000e+00\ntrr = 5\n";
        let values = read_values(log).unwrap();
        assert_eq!(values["o_n1"], 1.2);
        assert_eq!(values["w_clk1"], 0.0);
        assert_eq!(values.len(), 2);
        assert!(read_values("e_qs = failed\n").is_err());
        assert!(read_values("o_n1 = nan\n").is_err());
        assert!(read_values("o_n1 =\n").is_err());
        assert!(read_values("o_n1 = 1\no_n1 = 2\n").is_err());
    }

    #[test]
    fn dc_level_just_past_half_vdd_on_each_side() {
        for stored_one in [false, true] {
            // n4 is high when 0 is stored, n1 low
            for node in ["n4", "n1"] {
                let high = stored_high(node, stored_one).unwrap();
                let toward = if high { 1.0 } else { -1.0 };
                let mut values = settled("o_", stored_one);
                values.insert(format!("o_{node}"), VDD / 2.0 + toward * 0.001);
                let verdict = judge_dc(&values, stored_one, VDD).unwrap();
                assert!(verdict.holds, "{node} at D = {stored_one}");
                assert_eq!(verdict.worst.node, node);

                values.insert(format!("o_{node}"), VDD / 2.0 - toward * 0.001);
                let verdict = judge_dc(&values, stored_one, VDD).unwrap();
                assert!(!verdict.holds, "{node} at D = {stored_one}");
                assert_eq!(verdict.wrong_side, vec![Level { node: node.to_string(), volts: VDD / 2.0 - toward * 0.001 }]);
            }
        }
    }

    #[test]
    fn dc_worst_is_the_least_margin_in_either_order() {
        let mut values = settled("o_", false);
        values.insert("o_n4".into(), 0.90);
        values.insert("o_qs".into(), 0.20);
        assert_eq!(judge_dc(&values, false, VDD).unwrap().worst.node, "n4");
        values.insert("o_n4".into(), 1.00);
        values.insert("o_qs".into(), 0.40);
        assert_eq!(judge_dc(&values, false, VDD).unwrap().worst.node, "qs");
    }

    #[test]
    fn dc_lists_every_node_on_the_wrong_side() {
        let mut values = settled("o_", true);
        values.insert("o_n4".into(), 1.1);
        values.insert("o_q".into(), 0.2);
        let verdict = judge_dc(&values, true, VDD).unwrap();
        assert!(!verdict.holds);
        let nodes: Vec<&str> = verdict.wrong_side.iter().map(|l| l.node.as_str()).collect();
        assert_eq!(nodes, ["n4", "q"]);
        assert_eq!(verdict.worst.node, "n4");
    }

    #[test]
    fn pulse_band_is_ten_percent_of_vdd_on_each_side() {
        let band = RAIL_SHARE * VDD;
        for stored_one in [false, true] {
            for node in OUTPUTS {
                let rail = rail_of(node, stored_one);
                let inward = if rail > 0.0 { -1.0 } else { 1.0 };
                let mut values = settled("e_", stored_one);
                values.insert(format!("e_{node}"), rail + inward * (band - 0.001));
                let verdict = judge_pulse(&values, stored_one, VDD).unwrap();
                assert!(verdict.holds, "{node} at D = {stored_one}");
                assert_eq!(verdict.worst.node, node);

                values.insert(format!("e_{node}"), rail + inward * (band + 0.001));
                let verdict = judge_pulse(&values, stored_one, VDD).unwrap();
                assert!(!verdict.holds, "{node} at D = {stored_one}");
                assert!(verdict.wrong_side.is_empty());
            }
        }
    }

    #[test]
    fn pulse_worst_is_the_farther_output_in_either_order() {
        let mut values = settled("e_", true);
        values.insert("e_qs".into(), VDD - 0.05);
        values.insert("e_q".into(), VDD - 0.02);
        assert_eq!(judge_pulse(&values, true, VDD).unwrap().worst.node, "qs");
        values.insert("e_qs".into(), VDD - 0.02);
        values.insert("e_q".into(), VDD - 0.05);
        assert_eq!(judge_pulse(&values, true, VDD).unwrap().worst.node, "q");
    }

    #[test]
    fn pulse_prints_storage_nodes_that_ended_on_the_wrong_side() {
        let mut values = settled("e_", false);
        values.insert("e_n4".into(), 0.3);
        let verdict = judge_pulse(&values, false, VDD).unwrap();
        assert!(verdict.holds);
        assert_eq!(verdict.wrong_side, vec![Level { node: "n4".into(), volts: 0.3 }]);
    }

    #[test]
    fn a_write_that_did_not_toggle_never_holds() {
        let mut values = settled("e_", false);
        values.insert("p_n7".into(), 0.0);
        let verdict = judge_pulse(&values, false, VDD).unwrap();
        assert!(!verdict.holds);
        assert_eq!(verdict.unwritten[0].node, "n7");

        let mut values = settled("e_", true);
        values.insert("w_q".into(), 0.5);
        assert!(!judge_pulse(&values, true, VDD).unwrap().holds);

        let dc = judge_dc(&settled("o_", true), true, VDD).unwrap();
        assert!(dc.holds);
        assert!(!with_write(dc.clone(), vec![Level { node: "q".into(), volts: 0.5 }]).holds);
        assert!(with_write(dc, Vec::new()).holds);
    }

    #[test]
    fn missing_measures_fail() {
        let mut values = settled("o_", false);
        values.remove("o_n7");
        assert!(judge_dc(&values, false, VDD).unwrap_err().contains("o_n7"));
        let mut values = settled("e_", false);
        values.remove("e_q");
        assert!(judge_pulse(&values, false, VDD).unwrap_err().contains("e_q"));
        let mut values = settled("e_", false);
        values.remove("p_n3");
        assert!(judge_pulse(&values, false, VDD).unwrap_err().contains("p_n3"));
        let values = settled("e_", false);
        assert!(held_levels(&values, &["clk1".to_string()]).unwrap_err().contains("h_clk1"));
        let mut values = settled("o_", false);
        for node in judged() {
            values.insert(format!("h_{node}"), values[&format!("o_{node}")]);
        }
        values.remove("h_n9");
        assert!(check_settled(&values).unwrap_err().contains("h_n9"));
    }

    fn held(stored_one: bool) -> BTreeMap<String, f64> {
        let mut values = settled("o_", stored_one);
        for node in judged() {
            values.insert(format!("h_{node}"), values[&format!("o_{node}")]);
        }
        values
    }

    #[test]
    fn operating_point_must_stay_at_the_end_of_the_hold() {
        for sign in [1.0, -1.0] {
            let mut values = held(false);
            values.insert("h_n4".into(), VDD + sign * (SETTLE_TOLERANCE - 0.001));
            check_settled(&values).unwrap();
            values.insert("h_n4".into(), VDD + sign * (SETTLE_TOLERANCE + 0.001));
            assert!(check_settled(&values).unwrap_err().contains("n4"));
        }
    }

    #[test]
    fn settle_gap_is_the_widest_in_either_order() {
        let mut values = held(true);
        values.insert("h_n4".into(), 0.004);
        values.insert("h_qs".into(), VDD - 0.002);
        assert_eq!(settle_gap(&values).unwrap().0, "n4");
        values.insert("h_n4".into(), 0.002);
        values.insert("h_qs".into(), VDD - 0.004);
        assert_eq!(settle_gap(&values).unwrap().0, "qs");
    }

    #[test]
    fn figure_needs_every_case_once() {
        let good = judge_dc(&settled("o_", false), false, VDD).unwrap();
        let mut outcomes: Vec<(Case, Verdict)> = cases().into_iter().map(|c| (c, good.clone())).collect();
        assert_eq!(one_rail(&outcomes).unwrap(), 1);
        outcomes[5].1.holds = false;
        assert_eq!(one_rail(&outcomes).unwrap(), 0);
        outcomes.pop();
        assert!(one_rail(&outcomes).is_err());
        let mut doubled: Vec<(Case, Verdict)> = cases().into_iter().map(|c| (c, good.clone())).collect();
        doubled.push(doubled[0].clone());
        assert!(one_rail(&doubled).is_err());
    }

    fn outcome(test: Test, holds: bool) -> Outcome {
        let verdict = Verdict {
            holds,
            worst: Level { node: "qs".into(), volts: 0.2 },
            wrong_side: vec![Level { node: "n4".into(), volts: 0.31 }],
            unwritten: Vec::new(),
        };
        Outcome { case: Case { stored_one: false, rail: Rail::One, test }, values: Default::default(), verdict, cpu_seconds: 0.0 }
    }

    #[test]
    fn case_lines_give_the_verdict_and_the_levels() {
        let line = describe(&outcome(Test::Pulse, false), 1.2);
        assert!(line.starts_with("d0_gate1_pulse   FAILS  worst qs 0.200 V (0.200 V from its rail)"), "{line}");
        assert!(line.ends_with("wrong side [n4 0.310 V]"), "{line}");
        let line = describe(&outcome(Test::Dc, true), 1.2);
        assert!(line.contains("holds") && !line.contains("from its rail"), "{line}");
        assert!(!line.contains('='), "a case line must not read as a figure: {line}");
    }
}
