// ==============================================================================
// upset.rs  write-then-strike cases of crt_tnul_x1 and their judge
// ==============================================================================

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use crate::corner::Corner;
use crate::deck::spice_number;
use crate::runner::{self, Job};
use crate::strike::{self, Polarity, Search, Shape};

// ------------------------------------------------------------------------------
// Protocol
// ------------------------------------------------------------------------------

pub const CELL: &str = "crt_tnul_x1";

pub const PRESET_CLOSE: f64 = 0.3e-9;
pub const D_WRITE:      f64 = 0.4e-9;
pub const GATE_RISE:    f64 = 0.5e-9;
pub const GATE_HIGH:    f64 = 2e-9;
pub const EDGE:         f64 = 20e-12;
pub const D_FLIP_DELAY: f64 = 0.2e-9;
pub const STRIKE_DELAY: f64 = 2e-9;
pub const BEFORE:       f64 = 10e-12;

/// Largest change of a judged node between just before the strike and the check,
/// as a share of VDD.
pub const RECOVERY_SHARE: f64 = 0.1;

/// Storage nodes that every case judges, with the pin Q.
pub const STORAGE: [&str; 12] = ["n1", "n2", "n3", "n4", "n5", "n6", "n7", "n8", "n9", "n10", "n11", "qs"];
pub const PIN: &str = "q";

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
    pub stored_one: bool,
    pub hits: Vec<Hit>,
    pub shape: Shape,
    pub charge: f64,
    /// further nodes whose level before the strike is printed
    pub probes: Vec<String>,
}

impl Case {
    pub fn new(name: &str, stored_one: bool, hits: &[(&str, Polarity)], shape: Shape, charge: f64) -> Case {
        Case {
            name: name.to_string(),
            stored_one,
            hits: hits.iter().map(|&(node, polarity)| Hit { node: node.to_string(), polarity }).collect(),
            shape,
            charge,
            probes: Vec::new(),
        }
    }

    pub fn nodes(&self) -> String {
        self.hits.iter().map(|hit| hit.node.as_str()).collect::<Vec<_>>().join(" ")
    }
}

fn measure_name(prefix: &str, node: &str) -> String {
    format!("{prefix}_{node}")
}

fn probe(node: &str) -> String {
    if node == PIN {
        "v(q)".to_string()
    } else {
        format!("v(xdut.{node})")
    }
}

fn usable_node(node: &str) -> bool {
    !node.is_empty() && node.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
}

/// The deck of one case from the template's @NAME@ fields.
pub fn deck(template: &str, header: &Path, netlist: &Path, case: &Case, vdd: f64) -> Result<String, String> {
    if !(vdd > 0.0 && vdd.is_finite()) {
        return Err(format!("{}: vdd = {vdd} is not a supply", case.name));
    }
    if !(case.charge >= 0.0 && case.charge.is_finite()) {
        return Err(format!("{}: charge {} is not usable", case.name, case.charge));
    }
    let strike = strike_time();
    let check = strike + check_delay(case.shape);
    let (stored, complement) = if case.stored_one { (vdd, 0.0) } else { (0.0, vdd) };

    let mut strikes = String::new();
    for (index, hit) in case.hits.iter().enumerate() {
        if !usable_node(&hit.node) || hit.node == PIN {
            return Err(format!("{}: '{}' cannot be struck", case.name, hit.node));
        }
        let node = format!("xdut.{}", hit.node);
        writeln!(strikes, "{}", strike::source(&format!("strike{index}"), &node, hit.polarity, case.shape, case.charge, strike)).unwrap();
    }
    if strikes.is_empty() {
        strikes.push_str("* none\n");
    }

    let mut measures = String::new();
    let mut judged: Vec<&str> = STORAGE.to_vec();
    judged.push(PIN);
    for hit in &case.hits {
        if !judged.contains(&hit.node.as_str()) {
            judged.push(&hit.node);
        }
    }
    for node in &judged {
        writeln!(measures, "meas tran {} find {} at={}", measure_name("b", node), probe(node), spice_number(strike - BEFORE)).unwrap();
        writeln!(measures, "meas tran {} find {} at={}", measure_name("a", node), probe(node), spice_number(check)).unwrap();
    }
    for node in &case.probes {
        if !usable_node(node) {
            return Err(format!("{}: '{node}' cannot be probed", case.name));
        }
        if !judged.contains(&node.as_str()) {
            writeln!(measures, "meas tran {} find {} at={}", measure_name("b", node), probe(node), spice_number(strike - BEFORE)).unwrap();
        }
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

    let fields = [
        ("HEADER",        header.display().to_string()),
        ("NETLIST",       netlist.display().to_string()),
        ("VDD",           spice_number(vdd)),
        ("D_STORED",      spice_number(stored)),
        ("D_COMPLEMENT",  spice_number(complement)),
        ("D_WRITE",       spice_number(D_WRITE)),
        ("D_WRITE_END",   spice_number(D_WRITE + EDGE)),
        ("PRESET_CLOSE",  spice_number(PRESET_CLOSE)),
        ("PRESET_CLOSE_END", spice_number(PRESET_CLOSE + EDGE)),
        ("D_FLIP",        spice_number(gate_fall() + D_FLIP_DELAY)),
        ("D_FLIP_END",    spice_number(gate_fall() + D_FLIP_DELAY + EDGE)),
        ("GATE_RISE",     spice_number(GATE_RISE)),
        ("GATE_RISE_END", spice_number(GATE_RISE + EDGE)),
        ("GATE_FALL",     spice_number(gate_fall())),
        ("GATE_FALL_END", spice_number(gate_fall() + EDGE)),
        ("STOP",          spice_number(check + BEFORE)),
        ("STRIKES",       strikes.trim_end().to_string()),
        ("MEASURES",      measures.trim_end().to_string()),
    ];
    let mut text = format!("* {}\n{template}", case.name);
    for (name, value) in fields {
        let field = format!("@{name}@");
        if !text.contains(&field) {
            return Err(format!("the strike template has no {field}"));
        }
        text = text.replace(&field, &value);
    }
    if let Some(start) = text.find('@') {
        let rest = &text[start..];
        let end = rest[1..].find('@').map(|e| e + 2).unwrap_or(rest.len().min(20));
        return Err(format!("the strike template has an unknown field {}", &rest[..end]));
    }
    Ok(text)
}

// ------------------------------------------------------------------------------
// Results
// ------------------------------------------------------------------------------

/// The b_, a_ and x_ measures that ngspice printed, as "name = value ...".
pub fn read_values(log: &str) -> Result<BTreeMap<String, f64>, String> {
    let mut values = BTreeMap::new();
    for line in log.lines() {
        let Some((name, rest)) = line.split_once('=') else { continue };
        let name = name.trim().to_ascii_lowercase();
        let ours = ["b_", "a_", "x_"].iter().any(|prefix| name.starts_with(prefix));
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
    /// every judged node within RECOVERY_SHARE of VDD of its level before the strike,
    /// after a write that left every storage node at its stored level
    pub recovered: bool,
    /// storage nodes off their stored level just before the strike
    pub unwritten: Vec<String>,
    /// judged node with the largest change, and the change in V
    pub worst: (String, f64),
    /// every judged node ends on the side of VDD/2 where it started
    pub logic_kept: bool,
    /// struck nodes that passed VDD/2, and those that did not
    pub flipped: Vec<String>,
    pub held: Vec<String>,
    /// struck nodes outside the judged set, with their level at the check
    pub leftover: Vec<(String, f64)>,
}

fn value(values: &BTreeMap<String, f64>, prefix: &str, node: &str) -> Result<f64, String> {
    let name = measure_name(prefix, node);
    values.get(&name).copied().ok_or_else(|| format!("measure {name} is missing"))
}

pub fn judge(values: &BTreeMap<String, f64>, case: &Case, vdd: f64) -> Result<Judgement, String> {
    let mut judged: Vec<&str> = STORAGE.to_vec();
    judged.push(PIN);

    let mut worst: Option<(String, f64)> = None;
    let mut logic_kept = true;
    let mut unwritten = Vec::new();
    for node in &judged {
        let before = value(values, "b", node)?;
        let stored = if *node == PIN { Some(case.stored_one) } else { crate::polarity::stored_level(node, case.stored_one) };
        if stored.is_some_and(|high| (before > vdd / 2.0) != high) {
            unwritten.push(node.to_string());
        }
        let after = value(values, "a", node)?;
        let change = (after - before).abs();
        if worst.as_ref().map_or(true, |(_, largest)| change > *largest) {
            worst = Some((node.to_string(), change));
        }
        if (before > vdd / 2.0) != (after > vdd / 2.0) {
            logic_kept = false;
        }
    }
    let worst = worst.expect("the judged set is not empty");

    let mut flipped = Vec::new();
    let mut held = Vec::new();
    let mut leftover = Vec::new();
    for hit in &case.hits {
        let extreme = value(values, "x", &hit.node)?;
        let passed = match hit.polarity {
            Polarity::Down => extreme < vdd / 2.0,
            Polarity::Up   => extreme > vdd / 2.0,
        };
        if passed { flipped.push(hit.node.clone()) } else { held.push(hit.node.clone()) }
        if !judged.contains(&hit.node.as_str()) {
            leftover.push((hit.node.clone(), value(values, "a", &hit.node)?));
        }
    }

    let recovered = unwritten.is_empty() && worst.1 <= RECOVERY_SHARE * vdd;
    Ok(Judgement { recovered, unwritten, worst, logic_kept, flipped, held, leftover })
}

/// Levels before the strike of every node that a case printed, by node name.
pub fn levels_before(values: &BTreeMap<String, f64>) -> BTreeMap<String, f64> {
    values
        .iter()
        .filter_map(|(name, value)| name.strip_prefix("b_").map(|node| (node.to_string(), *value)))
        .filter(|(node, _)| node != PIN)
        .collect()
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

impl Bench {
    /// The header file of a corner for runs outside signoff: models, temperature, vdd.
    pub fn write_header(corner: &Corner, pdk: &Path, path: &Path) -> Result<(), String> {
        let models = pdk.join("libs.tech/ngspice/models/cornerMOSlv.lib");
        if !models.is_file() {
            return Err(format!("{} is missing", models.display()));
        }
        let text = format!(
            "* {}\n.lib {} {}\n.temp {}\n.param vdd={}\n",
            corner.name,
            models.display(),
            corner.model_section()?,
            corner.temp,
            corner.vdd
        );
        if let Some(parent) = path.parent() {
            std::fs::create_dir_all(parent).map_err(|e| format!("{}: {e}", parent.display()))?;
        }
        std::fs::write(path, text).map_err(|e| format!("{}: {e}", path.display()))
    }

    fn job(&self, case: &Case) -> Result<Job, String> {
        Ok(Job {
            name: case.name.clone(),
            dir: self.runs.join(folder_name(&case.name)),
            deck: deck(&self.template, &self.header, &self.netlist, case, self.vdd)?,
        })
    }

    fn outcome(&self, case: &Case, done: Result<runner::Done, String>) -> Result<Outcome, String> {
        let done = done?;
        let log_path = done.dir.join("ngspice.log");
        let log = std::fs::read_to_string(&log_path).map_err(|e| format!("{}: {e}", log_path.display()))?;
        let values = read_values(&log).map_err(|e| format!("{}: {e}", case.name))?;
        let judgement = judge(&values, case, self.vdd).map_err(|e| format!("{}: {e}", case.name))?;
        Ok(Outcome { case: case.clone(), values, judgement, cpu_seconds: done.cpu_seconds })
    }

    /// Runs every case on `workers` threads. Any failed run fails the whole set.
    pub fn run(&self, cases: &[Case], workers: usize) -> Result<Vec<Outcome>, String> {
        let jobs = cases.iter().map(|case| self.job(case)).collect::<Result<Vec<_>, _>>()?;
        let done = runner::run_all(&jobs, workers, &self.spiceinit);
        cases.iter().zip(done).map(|(case, done)| self.outcome(case, done)).collect()
    }

    /// Least charge that flips each case's single struck node past VDD/2, one
    /// search per case on `workers` threads. A hint is the same node's charge at
    /// the other shape.
    pub fn flip_charges(&self, cases: &[(Case, Option<f64>)], workers: usize) -> Result<Vec<(Search, f64)>, String> {
        for (case, _) in cases {
            if case.hits.len() != 1 {
                return Err(format!("{}: a flip search strikes exactly one node", case.name));
            }
        }
        runner::map_indexed(cases.len(), workers, |index| self.flip_search(&cases[index].0, cases[index].1)).into_iter().collect()
    }

    fn flip_search(&self, case: &Case, hint: Option<f64>) -> Result<(Search, f64), String> {
        let mut cpu = 0.0;
        let mut runs = 0;
        let search = strike::search(
            strike::LOWEST_CHARGE,
            strike::HIGHEST_CHARGE,
            hint,
            strike::CHARGE_TOLERANCE,
            FLIP_RUNS,
            |charge| {
                runs += 1;
                let trial = Case { name: format!("{}_{runs}", case.name), charge, ..case.clone() };
                let job = self.job(&trial)?;
                let done = runner::run_all(std::slice::from_ref(&job), 1, &self.spiceinit).remove(0);
                let outcome = self.outcome(&trial, done)?;
                cpu += outcome.cpu_seconds;
                Ok(!outcome.judgement.flipped.is_empty())
            },
        )
        .map_err(|e| format!("{}: {e}", case.name))?;
        Ok((search, cpu))
    }
}

/// Node levels of both stored states, just before the strike time, with no strike.
pub fn held_levels(bench: &Bench, netlist: &str, workers: usize) -> Result<[BTreeMap<String, f64>; 2], String> {
    let nets = crate::polarity::diffusions(netlist, CELL)?;
    let ports = crate::characterise::subckt_ports(netlist, CELL)?;
    let inner: Vec<String> = nets.keys().filter(|net| !ports.iter().any(|p| p.eq_ignore_ascii_case(net))).cloned().collect();
    let cases: Vec<Case> = [false, true]
        .iter()
        .map(|&stored_one| Case {
            probes: inner.clone(),
            ..Case::new(&format!("held_d{}", u8::from(stored_one)), stored_one, &[], Shape::Long, 0.0)
        })
        .collect();
    let outcomes = bench.run(&cases, workers)?;
    Ok([inner_levels(&inner, &outcomes[0].values)?, inner_levels(&inner, &outcomes[1].values)?])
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

/// Strikeable nodes of both states, from the levels of a run with no strike.
pub fn derived_strikes(bench: &Bench, netlist: &str, workers: usize) -> Result<[(BTreeMap<String, f64>, Vec<crate::polarity::Strike>); 2], String> {
    let nets = crate::polarity::diffusions(netlist, CELL)?;
    let [zero, one] = held_levels(bench, netlist, workers)?;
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
        vd d 0 pwl(0 @D_COMPLEMENT@ @D_WRITE@ @D_COMPLEMENT@ @D_WRITE_END@ @D_STORED@ \
        @D_FLIP@ @D_STORED@ @D_FLIP_END@ @D_COMPLEMENT@)\n\
        vg gate 0 pwl(0 @VDD@ @PRESET_CLOSE@ @VDD@ @PRESET_CLOSE_END@ 0 \
        @GATE_RISE@ 0 @GATE_RISE_END@ @VDD@ @GATE_FALL@ @VDD@ @GATE_FALL_END@ 0)\n\
        @STRIKES@\n.control\ntran 20p @STOP@\n@MEASURES@\n.endc\n.end\n";

    fn case() -> Case {
        Case::new("n2n3n4_long", false, &[("n2", Polarity::Down), ("n3", Polarity::Up)], Shape::Long, 30e-15)
    }

    fn settled(vdd: f64) -> BTreeMap<String, f64> {
        let mut values = BTreeMap::new();
        for node in STORAGE.iter().chain([&PIN]) {
            let level = if ["n2", "n4", "n6", "n8", "n10", "n11"].contains(node) { vdd } else { 0.0 };
            values.insert(format!("b_{node}"), level);
            values.insert(format!("a_{node}"), level);
        }
        values.insert("x_n2".into(), 0.1);
        values.insert("x_n3".into(), 1.0);
        values
    }

    #[test]
    fn deck_fills_every_field() {
        let text = deck(TEMPLATE, Path::new("h.sp"), Path::new("c.sp"), &case(), 1.2).unwrap();
        assert!(!text.contains('@'), "{text}");
        assert!(text.contains("Istrike0 xdut.n2 0 PWL("));
        assert!(text.contains("Istrike1 0 xdut.n3 PWL("));
        assert!(text.contains("meas tran b_n1 find v(xdut.n1) at=4.490000e-9"));
        assert!(text.contains("meas tran a_q find v(q) at=7.500000e-9"));
        assert!(text.contains("meas tran x_n3 max v(xdut.n3) from=4.500000e-9 to=7.500000e-9"));
        assert!(text.contains("vd d 0 pwl(0 1.200000e0 4.000000e-10 1.200000e0 4.200000e-10 0.000000e0 2.700000e-9 0.000000e0 2.720000e-9 1.200000e0)"));
    }

    #[test]
    fn short_shape_is_checked_after_one_nanosecond() {
        let mut short = case();
        short.shape = Shape::Short;
        let text = deck(TEMPLATE, Path::new("h.sp"), Path::new("c.sp"), &short, 1.08).unwrap();
        assert!(text.contains("at=5.500000e-9"));
        assert!(text.contains("tran 20p 5.510000e-9"));
    }

    #[test]
    fn broken_templates_and_cases_fail() {
        let missing = TEMPLATE.replace("@STRIKES@", "");
        assert!(deck(&missing, Path::new("h"), Path::new("c"), &case(), 1.2).unwrap_err().contains("@STRIKES@"));
        let unknown = format!("{TEMPLATE}* @CLOCK@\n");
        assert!(deck(&unknown, Path::new("h"), Path::new("c"), &case(), 1.2).unwrap_err().contains("@CLOCK@"));
        let mut pin = case();
        pin.hits[0].node = "q".into();
        assert!(deck(TEMPLATE, Path::new("h"), Path::new("c"), &pin, 1.2).is_err());
        let mut odd = case();
        odd.hits[0].node = "n2 0".into();
        assert!(deck(TEMPLATE, Path::new("h"), Path::new("c"), &odd, 1.2).is_err());
        let mut negative = case();
        negative.charge = -1e-15;
        assert!(deck(TEMPLATE, Path::new("h"), Path::new("c"), &negative, 1.2).is_err());
        assert!(deck(TEMPLATE, Path::new("h"), Path::new("c"), &case(), 0.0).is_err());
    }

    #[test]
    fn measures_are_read_and_garbage_fails() {
        let log = "Note: ok\nb_n1                =  1.200000e+00\nx_n2 = -3.0e-01 at= 4.6e-09\ntrr = 5\n";
        let values = read_values(log).unwrap();
        assert_eq!(values["b_n1"], 1.2);
        assert_eq!(values["x_n2"], -0.3);
        assert_eq!(values.len(), 2);
        assert!(read_values("a_n1 = failed\n").is_err());
        assert!(read_values("a_n1 = nan\n").is_err());
        assert!(read_values("a_n1 = 1\na_n1 = 2\n").is_err());
    }

    #[test]
    fn recovery_limit_is_ten_percent_of_vdd() {
        let vdd = 1.2;
        let mut values = settled(vdd);
        values.insert("a_n2".into(), vdd - 0.119);
        let judgement = judge(&values, &case(), vdd).unwrap();
        assert!(judgement.recovered);
        assert_eq!(judgement.worst.0, "n2");

        values.insert("a_n2".into(), vdd - 0.121);
        let judgement = judge(&values, &case(), vdd).unwrap();
        assert!(!judgement.recovered);
        assert!(judgement.logic_kept);
    }

    #[test]
    fn worst_node_is_the_largest_change_in_either_order() {
        let vdd = 1.2;
        let mut values = settled(vdd);
        values.insert("a_n3".into(), 0.05);
        values.insert("a_qs".into(), 0.30);
        assert_eq!(judge(&values, &case(), vdd).unwrap().worst.0, "qs");
        values.insert("a_n3".into(), 0.30);
        values.insert("a_qs".into(), 0.05);
        assert_eq!(judge(&values, &case(), vdd).unwrap().worst.0, "n3");
    }

    #[test]
    fn a_node_on_the_wrong_side_breaks_the_logic() {
        let vdd = 1.2;
        let mut values = settled(vdd);
        values.insert("a_q".into(), 0.61);
        let judgement = judge(&values, &case(), vdd).unwrap();
        assert!(!judgement.logic_kept && !judgement.recovered);
        assert_eq!(judgement.worst.0, "q");
    }

    #[test]
    fn flips_follow_the_polarity() {
        let vdd = 1.2;
        let mut values = settled(vdd);
        values.insert("x_n2".into(), 0.59);
        values.insert("x_n3".into(), 0.59);
        let judgement = judge(&values, &case(), vdd).unwrap();
        assert_eq!(judgement.flipped, vec!["n2".to_string()]);
        assert_eq!(judgement.held, vec!["n3".to_string()]);
    }

    #[test]
    fn struck_h_node_is_left_out_of_the_judge() {
        let vdd = 1.2;
        let mut values = settled(vdd);
        let h = Case::new("h2", false, &[("h2", Polarity::Down)], Shape::Short, 5e-15);
        values.insert("x_h2".into(), -0.2);
        values.insert("b_h2".into(), 1.2);
        values.insert("a_h2".into(), 0.1);
        let judgement = judge(&values, &h, vdd).unwrap();
        assert!(judgement.recovered);
        assert_eq!(judgement.leftover, vec![("h2".to_string(), 0.1)]);
    }

    #[test]
    fn a_failed_write_is_never_recovered() {
        let vdd = 1.2;
        let mut values = settled(vdd);
        values.insert("b_n7".into(), vdd);
        values.insert("a_n7".into(), vdd);
        let judgement = judge(&values, &case(), vdd).unwrap();
        assert!(!judgement.recovered);
        assert_eq!(judgement.unwritten, vec!["n7".to_string()]);
    }

    #[test]
    fn missing_measures_fail() {
        let vdd = 1.2;
        let mut values = settled(vdd);
        values.remove("a_n7");
        assert!(judge(&values, &case(), vdd).unwrap_err().contains("a_n7"));
        let mut values = settled(vdd);
        values.remove("x_n3");
        assert!(judge(&values, &case(), vdd).unwrap_err().contains("x_n3"));
    }

    #[test]
    fn inner_levels_keep_the_netlist_spelling_and_miss_nothing() {
        let mut values = settled(1.2);
        values.insert("b_ck".into(), 0.0);
        let levels = inner_levels(&["CK".to_string(), "n2".to_string()], &values).unwrap();
        assert_eq!(levels["CK"], 0.0);
        assert_eq!(levels["n2"], 1.2);
        assert!(inner_levels(&["h7".to_string()], &values).unwrap_err().contains("h7"));
    }

    #[test]
    fn levels_leave_out_the_pin() {
        let values = settled(1.2);
        let levels = levels_before(&values);
        assert_eq!(levels.len(), STORAGE.len());
        assert!(!levels.contains_key("q"));
    }
}
