// ==============================================================================
// capture.rs  the latch at its own setup, settled at the old level
// ==============================================================================

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use spice::runner::{self, Job};
use spice::spice_number;
use upset::cases::{fill, read_measures, Latch, PIN, TNUL};

use crate::liberty_reader::{Group, Table};
use crate::measure::{storage_probe, RAIL_SHARE};

// ------------------------------------------------------------------------------
// Protocol
// ------------------------------------------------------------------------------

/// 50% point of the earlier of the two edges.
pub const FIRST_EDGE: f64 = 1e-9;
/// The storage nodes and Q are judged this long after the later edge.
pub const SETTLE: f64 = 50e-9;
/// Start levels are read this long before the earlier edge begins.
pub const BEFORE: f64 = 10e-12;
pub const LONGEST_STEP: f64 = 5e-12;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Gate {
    One,
    Two,
}

impl Gate {
    pub fn pin(self) -> &'static str {
        match self {
            Gate::One => "GATE1",
            Gate::Two => "GATE2",
        }
    }
}

/// D moves to `rising` against the falling edge of `gate`, the other gate held high.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Case {
    pub gate: Gate,
    pub rising: bool,
}

impl Case {
    pub fn name(&self) -> String {
        format!("d_{}_{}", if self.rising { "rise" } else { "fall" }, self.gate.pin().to_ascii_lowercase())
    }

    /// The value written into the latch, the one D moves to.
    pub fn new_value(&self) -> bool {
        self.rising
    }
}

pub fn cases() -> Vec<Case> {
    let mut cases = Vec::new();
    for gate in [Gate::One, Gate::Two] {
        for rising in [true, false] {
            cases.push(Case { gate, rising });
        }
    }
    cases
}

// ------------------------------------------------------------------------------
// Table value
// ------------------------------------------------------------------------------

/// The table's setup of D against the case's gate at its first slew of both pins,
/// as (slew, setup) in ns.
pub fn table_setup(library: &Group, cell: &str, case: &Case) -> Result<(f64, f64), String> {
    let timing = library.group("cell", cell)?.group("pin", "D")?.timing(case.gate.pin(), "setup_falling")?;
    let kind = if case.rising { "rise_constraint" } else { "fall_constraint" };
    let group = timing.groups.iter().find(|g| g.kind == kind).ok_or_else(|| format!("setup of D against {}: no {kind}", case.gate.pin()))?;
    let table = Table::from_group(group)?;
    let (Some(&pin), Some(&related)) = (table.index_1.first(), table.index_2.first()) else {
        return Err(format!("setup of D against {}: {kind} has an empty axis", case.gate.pin()));
    };
    if pin != related {
        return Err(format!("setup of D against {}: {kind} starts at slews {pin} and {related} ns, not one slew", case.gate.pin()));
    }
    let value = table.values.first().and_then(|row| row.first()).ok_or_else(|| format!("setup of D against {}: {kind} has no values", case.gate.pin()))?;
    Ok((pin, *value))
}

// ------------------------------------------------------------------------------
// Deck
// ------------------------------------------------------------------------------

/// 50% times of D and of the closing gate, the check and the end of the run, in s.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Times {
    pub data: f64,
    pub gate: f64,
    pub check: f64,
    pub stop: f64,
}

/// D's 50% point `setup` before the gate's, the earlier of the two at FIRST_EDGE.
pub fn times(setup: f64) -> Times {
    let (data, gate) = if setup >= 0.0 { (FIRST_EDGE, FIRST_EDGE + setup) } else { (FIRST_EDGE - setup, FIRST_EDGE) };
    let check = data.max(gate) + SETTLE;
    Times { data, gate, check, stop: check + BEFORE }
}

fn ramp_pwl(start: f64, end: f64, at: f64, ramp: f64) -> String {
    let points = [(0.0, start), (at - ramp / 2.0, start), (at + ramp / 2.0, end)];
    let words: Vec<String> = points.iter().map(|(t, v)| format!("{} {}", spice_number(*t), spice_number(*v))).collect();
    format!("pwl({})", words.join(" "))
}

fn probe(node: &str) -> String {
    if node == PIN { "v(q)".to_string() } else { storage_probe(node) }
}

/// The deck of one case, D's and the gate's ramps both `ramp` from 0 to 100%.
pub fn deck(template: &str, header: &Path, netlist: &Path, latch: Latch, case: &Case, setup: f64, ramp: f64, vdd: f64) -> Result<String, String> {
    if !(vdd > 0.0 && vdd.is_finite()) || !(ramp > 0.0 && ramp < FIRST_EDGE) || !setup.is_finite() {
        return Err(format!("{}: vdd {vdd}, ramp {ramp} and setup {setup} are not usable", case.name()));
    }
    let at = times(setup);
    let (old, new) = if case.rising { (0.0, vdd) } else { (vdd, 0.0) };
    let (gate1, gate2) = match case.gate {
        Gate::One => (ramp_pwl(vdd, 0.0, at.gate, ramp), spice_number(vdd)),
        Gate::Two => (spice_number(vdd), ramp_pwl(vdd, 0.0, at.gate, ramp)),
    };
    let before = at.data.min(at.gate) - ramp / 2.0 - BEFORE;
    let mut measures = String::new();
    for node in latch.storage_nodes().into_iter().chain([PIN]) {
        writeln!(measures, "meas tran b_{node} find {} at={}", probe(node), spice_number(before)).unwrap();
        writeln!(measures, "meas tran a_{node} find {} at={}", probe(node), spice_number(at.check)).unwrap();
    }
    let fields = [
        ("HEADER", header.display().to_string()),
        ("NETLIST", netlist.display().to_string()),
        ("VDD", spice_number(vdd)),
        ("D", ramp_pwl(old, new, at.data, ramp)),
        ("GATE1", gate1),
        ("GATE2", gate2),
        ("STOP", spice_number(at.stop)),
        ("STEP", spice_number(LONGEST_STEP)),
        ("MEASURES", measures.trim_end().to_string()),
    ];
    fill(template, "capture", &case.name(), &fields)
}

// ------------------------------------------------------------------------------
// Judge
// ------------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Verdict {
    /// Q within RAIL_SHARE of the new rail and every storage node on its new side
    pub captured: bool,
    pub q: f64,
    /// storage nodes left on the old side of VDD/2, with their level
    pub wrong: Vec<(String, f64)>,
}

fn measured(values: &BTreeMap<String, f64>, name: &str) -> Result<f64, String> {
    values.get(name).copied().ok_or_else(|| format!("measure {name} is missing"))
}

/// Judges one run. A run whose start is not the old stored value, on every
/// storage node and on Q, judges nothing and is an error.
pub fn judge(values: &BTreeMap<String, f64>, latch: Latch, case: &Case, vdd: f64) -> Result<Verdict, String> {
    let half = vdd / 2.0;
    let old = !case.new_value();
    let mut unsettled = Vec::new();
    for node in latch.storage_nodes().into_iter().chain([PIN]) {
        let level = measured(values, &format!("b_{node}"))?;
        let high = latch.stored_high(node, old)?;
        let off = if node == PIN { (level - if high { vdd } else { 0.0 }).abs() > RAIL_SHARE * vdd } else { (level > half) != high };
        if off {
            unsettled.push(format!("{node} {level:.3} V"));
        }
    }
    if !unsettled.is_empty() {
        return Err(format!("{}: the start does not hold {} ({})", case.name(), u8::from(old), unsettled.join(", ")));
    }

    let mut wrong = Vec::new();
    for node in latch.storage_nodes() {
        let level = measured(values, &format!("a_{node}"))?;
        if (level > half) != latch.stored_high(node, case.new_value())? {
            wrong.push((node.to_string(), level));
        }
    }
    let q = measured(values, &format!("a_{PIN}"))?;
    let rail = if case.new_value() { vdd } else { 0.0 };
    let captured = wrong.is_empty() && (q - rail).abs() <= RAIL_SHARE * vdd;
    Ok(Verdict { captured, q, wrong })
}

/// 1 when every case captured, each case judged exactly once.
pub fn setup_at_table(verdicts: &[(Case, Verdict)]) -> Result<u8, String> {
    for case in cases() {
        let count = verdicts.iter().filter(|(c, _)| *c == case).count();
        if count != 1 {
            return Err(format!("case {} has {count} verdicts, not one", case.name()));
        }
    }
    if verdicts.len() != cases().len() {
        return Err(format!("{} verdicts for {} cases", verdicts.len(), cases().len()));
    }
    Ok(u8::from(verdicts.iter().all(|(_, verdict)| verdict.captured)))
}

// ------------------------------------------------------------------------------
// Bench
// ------------------------------------------------------------------------------

pub struct Bench {
    pub template: String,
    pub header: PathBuf,
    pub netlist: PathBuf,
    pub library: Group,
    pub vdd: f64,
    pub runs: PathBuf,
    pub spiceinit: String,
}

pub struct Outcome {
    pub case: Case,
    pub slew_ns: f64,
    pub setup_ns: f64,
    pub verdict: Verdict,
    pub cpu_seconds: f64,
}

impl Bench {
    pub fn run(&self, workers: usize) -> Result<Vec<Outcome>, String> {
        let mut jobs = Vec::new();
        let mut points = Vec::new();
        for case in cases() {
            let (slew_ns, setup_ns) = table_setup(&self.library, TNUL.cell, &case)?;
            let ramp = slew_ns * 1e-9 / crate::deck::SLEW_SHARE;
            let deck = deck(&self.template, &self.header, &self.netlist, TNUL, &case, setup_ns * 1e-9, ramp, self.vdd)?;
            jobs.push(Job { name: case.name(), dir: self.runs.join(case.name()), deck });
            points.push((case, slew_ns, setup_ns));
        }
        let mut outcomes = Vec::new();
        for ((case, slew_ns, setup_ns), result) in points.into_iter().zip(runner::run_all(&jobs, workers, &self.spiceinit)) {
            let done = result?;
            let log = std::fs::read_to_string(done.dir.join("ngspice.log")).map_err(|e| format!("{}: {e}", done.dir.display()))?;
            let values = read_measures(&log, &["a_", "b_"]).map_err(|e| format!("{}: {e}", done.name))?;
            let verdict = judge(&values, TNUL, &case, self.vdd)?;
            outcomes.push(Outcome { case, slew_ns, setup_ns, verdict, cpu_seconds: done.cpu_seconds });
        }
        Ok(outcomes)
    }
}

pub fn describe(outcome: &Outcome) -> String {
    let verdict = &outcome.verdict;
    let mut text = format!(
        "{:<12} setup {:.4} ns at slew {} ns  {:<8} Q {:.3} V",
        outcome.case.name(),
        outcome.setup_ns,
        outcome.slew_ns,
        if verdict.captured { "captures" } else { "FAILS" },
        verdict.q
    );
    if !verdict.wrong.is_empty() {
        let nodes: Vec<String> = verdict.wrong.iter().map(|(node, level)| format!("{node} {level:.3} V")).collect();
        text.push_str(&format!(", old side [{}]", nodes.join(", ")));
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEMPLATE: &str = ".include \"@HEADER@\"\n.include \"@NETLIST@\"\nvvdd vdd 0 @VDD@\nvd d 0 @D@\n\
        vg1 gate1 0 @GATE1@\nvg2 gate2 0 @GATE2@\n.control\ntran 1p @STOP@ 0 @STEP@\n@MEASURES@\n.endc\n.end\n";

    /// Every node at the side of `before` at the start and of `after` at the end.
    fn values(before: bool, after: bool, vdd: f64) -> BTreeMap<String, f64> {
        let mut values = BTreeMap::new();
        for node in TNUL.storage_nodes().into_iter().chain([PIN]) {
            let level = |stored: bool| if TNUL.stored_high(node, stored).unwrap() { vdd } else { 0.0 };
            values.insert(format!("b_{node}"), level(before));
            values.insert(format!("a_{node}"), level(after));
        }
        values
    }

    #[test]
    fn a_clean_capture_passes_and_a_lost_one_fails() {
        let case = Case { gate: Gate::One, rising: true };
        let verdict = judge(&values(false, true, 1.2), TNUL, &case, 1.2).unwrap();
        assert!(verdict.captured && verdict.wrong.is_empty());
        let lost = judge(&values(false, false, 1.2), TNUL, &case, 1.2).unwrap();
        assert!(!lost.captured);
        assert_eq!(lost.wrong.len(), TNUL.storage_nodes().len());
    }

    #[test]
    fn a_storage_node_just_past_half_the_supply_decides() {
        // n6 is high at 0, so after a write of 1 it must end below 0.6 V
        let case = Case { gate: Gate::Two, rising: true };
        let mut run = values(false, true, 1.2);
        run.insert("a_n6".into(), 0.59);
        assert!(judge(&run, TNUL, &case, 1.2).unwrap().captured);
        run.insert("a_n6".into(), 0.61);
        let verdict = judge(&run, TNUL, &case, 1.2).unwrap();
        assert!(!verdict.captured);
        assert_eq!(verdict.wrong, [("n6".to_string(), 0.61)]);
    }

    #[test]
    fn q_is_judged_at_a_tenth_of_the_supply() {
        let case = Case { gate: Gate::One, rising: false };
        let mut run = values(true, false, 1.0);
        run.insert("a_q".into(), 0.095);
        assert!(judge(&run, TNUL, &case, 1.0).unwrap().captured);
        run.insert("a_q".into(), 0.105);
        assert!(!judge(&run, TNUL, &case, 1.0).unwrap().captured);
    }

    #[test]
    fn a_start_away_from_the_old_value_is_an_error() {
        let case = Case { gate: Gate::One, rising: true };
        let mut run = values(false, true, 1.2);
        run.insert("b_n9".into(), 0.65);
        assert!(judge(&run, TNUL, &case, 1.2).unwrap_err().contains("n9"));
        let mut run = values(false, true, 1.2);
        run.insert("b_q".into(), 0.13);
        assert!(judge(&run, TNUL, &case, 1.2).unwrap_err().contains("start"));
        let mut run = values(false, true, 1.2);
        run.remove("a_qs");
        assert!(judge(&run, TNUL, &case, 1.2).unwrap_err().contains("a_qs"));
    }

    #[test]
    fn one_failed_case_fails_the_row_in_either_order() {
        let good = Verdict { captured: true, q: 1.2, wrong: Vec::new() };
        let bad = Verdict { captured: false, q: 0.0, wrong: vec![("n1".into(), 0.1)] };
        let mut verdicts: Vec<(Case, Verdict)> = cases().into_iter().map(|c| (c, good.clone())).collect();
        assert_eq!(setup_at_table(&verdicts).unwrap(), 1);
        verdicts[0].1 = bad.clone();
        assert_eq!(setup_at_table(&verdicts).unwrap(), 0);
        verdicts[0].1 = good.clone();
        verdicts[3].1 = bad;
        assert_eq!(setup_at_table(&verdicts).unwrap(), 0);
        verdicts.pop();
        assert!(setup_at_table(&verdicts).is_err());
        let mut twice: Vec<(Case, Verdict)> = cases().into_iter().map(|c| (c, good.clone())).collect();
        twice[1].0 = twice[0].0;
        assert!(setup_at_table(&twice).is_err());
    }

    #[test]
    fn the_earlier_edge_is_at_the_first_edge_time() {
        let positive = times(80e-12);
        assert!((positive.data - FIRST_EDGE).abs() < 1e-18 && (positive.gate - positive.data - 80e-12).abs() < 1e-18);
        let negative = times(-43e-12);
        assert!((negative.gate - FIRST_EDGE).abs() < 1e-18 && (negative.data - negative.gate - 43e-12).abs() < 1e-18);
        assert!((negative.check - negative.data - SETTLE).abs() < 1e-18);
        assert!(negative.stop > negative.check);
    }

    #[test]
    fn the_deck_moves_d_and_closes_one_gate() {
        let case = Case { gate: Gate::Two, rising: false };
        let text = deck(TEMPLATE, Path::new("/h.spice"), Path::new("/n.spice"), TNUL, &case, 50e-12, 40e-12, 1.2).unwrap();
        assert!(text.starts_with("* d_fall_gate2\n"), "{text}");
        assert!(text.contains("vd d 0 pwl(0.000000e0 1.200000e0 9.800000e-10 1.200000e0 1.020000e-9 0.000000e0)"), "{text}");
        assert!(text.contains("vg1 gate1 0 1.200000e0\n"), "{text}");
        assert!(text.contains("vg2 gate2 0 pwl(0.000000e0 1.200000e0 1.030000e-9 1.200000e0 1.070000e-9 0.000000e0)"), "{text}");
        assert!(text.contains("meas tran b_n4 find v(xdut.n4) at=9.700000e-10"), "{text}");
        assert!(text.contains("meas tran a_q find v(q) at=5.105000e-8"), "{text}");
        assert!(deck(TEMPLATE, Path::new("/h"), Path::new("/n"), TNUL, &case, f64::NAN, 40e-12, 1.2).is_err());
        assert!(deck("no fields\n", Path::new("/h"), Path::new("/n"), TNUL, &case, 0.0, 40e-12, 1.2).is_err());
    }

    fn library(rise: &str, index: &str) -> Group {
        let text = format!(
            "library (l) {{ cell (crt_tnul_x1) {{ pin (D) {{ timing () {{ related_pin : \"GATE1\"; timing_type : setup_falling; \
             rise_constraint (c) {{ index_1 (\"{index}\"); index_2 (\"0.0186, 0.5\"); values (\"{rise}\", \"0.3, 0.4\"); }} \
             fall_constraint (c) {{ index_1 (\"0.0186, 0.5\"); index_2 (\"0.0186, 0.5\"); values (\"-0.04, 0.1\", \"0.1, 0.2\"); }} }} }} }} }}"
        );
        crate::liberty_reader::parse(&text).unwrap()
    }

    #[test]
    fn the_table_is_read_at_its_first_slews() {
        let rise = Case { gate: Gate::One, rising: true };
        let fall = Case { gate: Gate::One, rising: false };
        assert_eq!(table_setup(&library("0.08, 0.2", "0.0186, 0.5"), "crt_tnul_x1", &rise).unwrap(), (0.0186, 0.08));
        assert_eq!(table_setup(&library("0.08, 0.2", "0.0186, 0.5"), "crt_tnul_x1", &fall).unwrap(), (0.0186, -0.04));
        assert!(table_setup(&library("0.08, 0.2", "0.03, 0.5"), "crt_tnul_x1", &rise).unwrap_err().contains("not one slew"));
        let other = Case { gate: Gate::Two, rising: true };
        assert!(table_setup(&library("0.08, 0.2", "0.0186, 0.5"), "crt_tnul_x1", &other).is_err());
        assert!(table_setup(&library("0.08, 0.2", "0.0186, 0.5"), "crt_nosuch_x1", &rise).is_err());
    }
}
