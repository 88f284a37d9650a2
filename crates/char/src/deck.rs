// ==============================================================================
// deck.rs  ngspice decks for tables, leakage and capacitance
// ==============================================================================

use std::fmt::Write;
use std::path::PathBuf;

use spice::corner::Corner;
use spice::spice_number;
use crate::model::{Check, Edge, Sequence, Vector};

/// Time each set-up vector is held before the next one.
pub const VECTOR_TIME: f64 = 2e-9;
/// 0 to 100% time of the set-up edges.
pub const SETUP_EDGE: f64 = 20e-12;
/// Share of a straight ramp between the slew thresholds (20% and 80%).
pub const SLEW_SHARE: f64 = 0.6;

/// What every deck of one cell at one corner shares.
#[derive(Clone, Debug)]
pub struct Setup {
    pub corner: Corner,
    pub models: PathBuf,
    pub netlist: PathBuf,
    pub cell: String,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
}

/// One grid point: input slew (20 to 80%) and output load, in s and F.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub slew: f64,
    pub load: f64,
}

impl Point {
    /// 0 to 100% time of a straight ramp with this slew.
    pub fn ramp(&self) -> f64 {
        self.slew / SLEW_SHARE
    }
}

fn node(name: &str) -> String {
    name.to_ascii_lowercase()
}

impl Setup {
    fn header(&self, title: &str) -> Result<String, String> {
        let mut deck = String::new();
        writeln!(deck, "* {title}").unwrap();
        writeln!(deck, ".lib {} {}", self.models.display(), self.corner.model_section()?).unwrap();
        writeln!(deck, "{OPTIONS}").unwrap();
        writeln!(deck, ".temp {}", self.corner.temp).unwrap();
        writeln!(deck, ".param vdd={} ramp=1e-10 cload=1e-15", self.corner.vdd).unwrap();
        writeln!(deck, ".include \"{}\"", self.netlist.display()).unwrap();
        Ok(deck)
    }

    /// The cell and its supply, with every node name carrying `suffix`.
    fn instance(&self, deck: &mut String, suffix: &str) {
        let nodes: Vec<String> = self.ports.iter().map(|p| format!("{}{suffix}", node(p))).collect();
        writeln!(deck, "xdut{suffix} {} {}", nodes.join(" "), self.cell).unwrap();
        writeln!(deck, "vvdd{suffix} vdd{suffix} 0 {{vdd}}").unwrap();
        writeln!(deck, "vvss{suffix} vss{suffix} 0 0").unwrap();
    }

    /// Sources that walk the inputs through the sequence's vectors, then make its edge
    /// with the ramp parameter at edge_time(sequence).
    fn sources(&self, deck: &mut String, sequence: &Sequence, suffix: &str) -> Result<(), String> {
        for pin in &self.inputs {
            let level = |vector: &crate::model::Vector| -> Result<bool, String> {
                vector.get(pin).copied().ok_or_else(|| format!("{}: the sequence does not set {pin}", self.cell))
            };
            let mut value = level(&sequence.vectors[0])?;
            let mut points = vec![format!("0 {}", volts(value))];
            for (k, vector) in sequence.vectors.iter().enumerate().skip(1) {
                let next = level(vector)?;
                if next != value {
                    let t = k as f64 * VECTOR_TIME;
                    points.push(format!("{} {}", spice_number(t), volts(value)));
                    points.push(format!("{} {}", spice_number(t + SETUP_EDGE), volts(next)));
                    value = next;
                }
            }
            if let Some((edge_pin, edge)) = &sequence.edge {
                if edge_pin == pin {
                    let t = edge_time(sequence);
                    points.push(format!("{} {}", spice_number(t), volts(value)));
                    points.push(format!("{{{}+ramp}} {}", spice_number(t), volts(*edge == Edge::Rise)));
                }
            }
            writeln!(deck, "v{}{suffix} {}{suffix} 0 pwl({})", node(pin), node(pin), points.join(" ")).unwrap();
        }
        Ok(())
    }
}

fn volts(high: bool) -> &'static str {
    if high { "{vdd}" } else { "0" }
}

/// Start of the measured edge: after every set-up vector has been held.
pub fn edge_time(sequence: &Sequence) -> f64 {
    sequence.vectors.len() as f64 * VECTOR_TIME
}

/// Print step and longest internal step of a point's transient: an eighth of the
/// input ramp and ten times that.
pub fn steps(point: &Point) -> (f64, f64) {
    let step = point.ramp() / 8.0;
    (step, 10.0 * step)
}

/// Steps that a table point's output edge (20 to 80%) spans at the least.
pub const OUTPUT_EDGE_STEPS: f64 = 10.0;

/// The steps of a table point whose output edge an earlier run measured: those of
/// the input ramp, neither longer than a tenth of that edge, because an output that
/// moves inside a slow input ramp is otherwise crossed in a few long steps.
pub fn bounded_steps(point: &Point, output_edge: f64) -> (f64, f64) {
    let (step, longest) = steps(point);
    let bound = output_edge / OUTPUT_EDGE_STEPS;
    (step.min(bound), longest.min(bound))
}

/// A point whose ramp's steps are longer than its output edge allows.
pub fn needs_bound(point: &Point, output_edge: f64) -> bool {
    steps(point).1 > output_edge / OUTPUT_EDGE_STEPS
}

pub const OPTIONS: &str = ".option method=gear trtol=0.15 reltol=1e-4";

/// Simulated time after the edge begins, long enough for the largest load to settle.
pub fn settle_time(point: &Point, drive: f64) -> f64 {
    point.ramp() + 2e-9 + 50e-9 * point.load / 1e-12 / drive
}

// ------------------------------------------------------------------------------
// Decks
// ------------------------------------------------------------------------------

/// What the output sees: the point's load, the load with the output held at a rail
/// until the edge begins (for an enable), or a source at half the supply whose current
/// shows when a three-state driver lets go.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Load {
    Capacitor,
    HeldAt(bool),
    Hold,
}

/// Time before the edge over which the hold on an output is let go.
pub const RELEASE_TIME: f64 = 20e-12;

/// One table: every point in one ngspice process, each written to pNN.txt, on the
/// steps of its input ramp.
pub fn table_deck(setup: &Setup, sequence: &Sequence, output: &str, points: &[Point], drive: f64, load: Load) -> Result<String, String> {
    let runs: Vec<TableRun> = points.iter().enumerate().map(|(index, point)| TableRun { index, point: *point, output_edge: None }).collect();
    table_runs_deck(setup, sequence, output, &runs, drive, load)
}

/// A point of a table deck: its index in the table, which names its file, and the
/// output edge (20 to 80%) of an earlier run, which bounds its steps.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct TableRun {
    pub index: usize,
    pub point: Point,
    pub output_edge: Option<f64>,
}

/// Points of one table in one ngspice process, each written to the file of its index.
pub fn table_runs_deck(setup: &Setup, sequence: &Sequence, output: &str, runs: &[TableRun], drive: f64, load: Load) -> Result<String, String> {
    let (pin, edge) = sequence.edge.as_ref().ok_or("a table needs a sequence that ends on an edge")?;
    let title = format!("{} {} {} to {}, {}", setup.cell, pin, edge.word(), output, setup.corner.name);
    let mut deck = setup.header(&title)?;
    setup.instance(&mut deck, "");
    setup.sources(&mut deck, sequence, "")?;
    let start = edge_time(sequence);
    let extra = match load {
        Load::Capacitor => {
            writeln!(deck, "cload {} 0 {{cload}}", node(output)).unwrap();
            String::new()
        }
        Load::HeldAt(high) => {
            let out = node(output);
            writeln!(deck, "cload {out} 0 {{cload}}").unwrap();
            writeln!(deck, "vrelease release 0 pwl(0 1 {} 1 {} 0)", spice_number(start - RELEASE_TIME), spice_number(start)).unwrap();
            writeln!(deck, "bhold {out} 0 i=v(release)*(v({out})-{})", volts(high)).unwrap();
            String::new()
        }
        Load::Hold => {
            writeln!(deck, "vhold {} 0 {{vdd/2}}", node(output)).unwrap();
            " i(vhold)".to_string()
        }
    };

    writeln!(deck, ".control").unwrap();
    writeln!(deck, "set wr_singlescale\nset wr_vecnames").unwrap();
    for run in runs {
        let point = &run.point;
        writeln!(deck, "destroy all").unwrap();
        writeln!(deck, "alterparam ramp={}", spice_number(point.ramp())).unwrap();
        writeln!(deck, "alterparam cload={}", spice_number(point.load)).unwrap();
        writeln!(deck, "reset").unwrap();
        let stop = start + settle_time(point, drive);
        let (step, longest) = match run.output_edge {
            Some(edge) if edge > 0.0 && edge.is_finite() => bounded_steps(point, edge),
            Some(edge) => return Err(format!("point {}: an output edge of {edge:e} s bounds no step", run.index)),
            None => steps(point),
        };
        writeln!(deck, "tran {} {} 0 {}", spice_number(step), spice_number(stop), spice_number(longest)).unwrap();
        writeln!(deck, "wrdata {} v({}) v({}) i(vvdd) i(v{}){extra}", point_file(run.index), node(pin), node(output), node(pin)).unwrap();
    }
    writeln!(deck, ".endc\n.end").unwrap();
    Ok(deck)
}

pub fn point_file(index: usize) -> String {
    format!("p{index:02}.txt")
}

/// Every state as one instance at a DC operating point. A stored level is steered by
/// a nodeset on the outputs that the state's condition names, because a transient
/// leaves floating stack nodes far from their leakage balance for microseconds. The
/// named outputs are printed beside the currents, so that a state that settled
/// elsewhere is seen.
pub fn leakage_deck(setup: &Setup, states: &[(Vector, Vec<(String, bool)>)]) -> Result<String, String> {
    let title = format!("{} leakage, {}", setup.cell, setup.corner.name);
    let mut deck = setup.header(&title)?;
    let mut printed = Vec::new();
    let mut nodesets = Vec::new();
    for (index, (vector, outputs)) in states.iter().enumerate() {
        let suffix = format!("_s{index}");
        setup.instance(&mut deck, &suffix);
        for pin in &setup.inputs {
            let level = vector.get(pin).ok_or_else(|| format!("{}: a leakage state does not set {pin}", setup.cell))?;
            writeln!(deck, "v{}{suffix} {}{suffix} 0 {}", node(pin), node(pin), volts(*level)).unwrap();
        }
        printed.push(supply_name(index, false));
        for (pin, high) in outputs {
            nodesets.push(format!("v({}{suffix})={}", node(pin), if *high { setup.corner.vdd } else { 0.0 }));
            printed.push(level_name(pin, index, false));
        }
    }
    if !nodesets.is_empty() {
        writeln!(deck, ".nodeset {}", nodesets.join(" ")).unwrap();
    }
    writeln!(deck, ".control").unwrap();
    writeln!(deck, "op").unwrap();
    writeln!(deck, "print {} > leakage.txt", printed.join(" ")).unwrap();
    writeln!(deck, ".endc\n.end").unwrap();
    Ok(deck)
}

/// Steps of a leakage sweep per change of one input.
pub const SWEEP_STEPS: usize = 50;

/// Every state as one instance whose inputs walk through its sequence in a DC sweep.
/// Each point starts from the last one's solution, so a latch keeps the level that its
/// sequence wrote, and the last point is its DC operating point in that state. A
/// nodeset cannot do this for a cell with many inner nodes, because ngspice drops the
/// nodesets once it falls back to gmin stepping. The path between two vectors must
/// hold the state at DC, which the sequence has to see to.
pub fn leakage_sweep_deck(setup: &Setup, states: &[(Sequence, Vec<(String, bool)>)]) -> Result<String, String> {
    let title = format!("{} leakage by a DC sweep, {}", setup.cell, setup.corner.name);
    let mut deck = setup.header(&title)?;
    // one step past the last change, so that the sweep's last point has every input
    // at its final level whatever the rounding of its step
    let steps = states.iter().map(|(sequence, _)| sequence.vectors.len()).max().unwrap_or(1);
    writeln!(deck, "vstep step 0 0").unwrap();
    for (index, (sequence, _)) in states.iter().enumerate() {
        if sequence.edge.is_some() {
            return Err(format!("{}: a leakage sequence ends on an edge", setup.cell));
        }
        let suffix = format!("_s{index}");
        setup.instance(&mut deck, &suffix);
        for pin in &setup.inputs {
            let mut points = Vec::new();
            for (k, vector) in sequence.vectors.iter().enumerate() {
                let level = vector.get(pin).ok_or_else(|| format!("{}: a leakage state does not set {pin}", setup.cell))?;
                points.push(format!("{k}, {}", volts(*level)));
            }
            points.push(format!("{steps}, {}", volts(sequence.last()[pin])));
            writeln!(deck, "b{}{suffix} {}{suffix} 0 v=pwl(v(step), {})", node(pin), node(pin), points.join(", ")).unwrap();
        }
    }
    writeln!(deck, ".control").unwrap();
    writeln!(deck, "dc vstep 0 {steps} {}", spice_number(1.0 / SWEEP_STEPS as f64)).unwrap();
    writeln!(deck, "let last = length(v(step)) - 1").unwrap();
    let mut printed = Vec::new();
    for (index, (_, outputs)) in states.iter().enumerate() {
        writeln!(deck, "let {} = i(vvdd_s{index})[last]", supply_name(index, true)).unwrap();
        printed.push(supply_name(index, true));
        for (pin, _) in outputs {
            writeln!(deck, "let {} = v({}_s{index})[last]", level_name(pin, index, true), node(pin)).unwrap();
            printed.push(level_name(pin, index, true));
        }
    }
    writeln!(deck, "print {} > leakage.txt", printed.join(" ")).unwrap();
    writeln!(deck, ".endc\n.end").unwrap();
    Ok(deck)
}

/// The name under which a leakage deck prints the supply current of state `index`.
pub fn supply_name(index: usize, sweep: bool) -> String {
    if sweep { format!("supply_s{index}") } else { format!("i(vvdd_s{index})") }
}

/// The name under which a leakage deck prints the level of output `pin` in state `index`.
pub fn level_name(pin: &str, index: usize, sweep: bool) -> String {
    if sweep { format!("level_{}_s{index}", node(pin)) } else { format!("v({}_s{index})", node(pin)) }
}

/// Values of a file of "name = value" lines that ngspice's print writes after an op.
pub fn read_printed(text: &str, names: &[String]) -> Result<Vec<f64>, String> {
    let mut found = std::collections::BTreeMap::new();
    for line in text.lines().filter(|l| !l.trim().is_empty()) {
        let (name, value) = line.split_once('=').ok_or_else(|| format!("'{}' is not name = value", line.trim()))?;
        let value: f64 = value.trim().parse().map_err(|_| format!("'{}' has no number", line.trim()))?;
        if !value.is_finite() {
            return Err(format!("'{}' is not finite", line.trim()));
        }
        found.insert(name.trim().to_ascii_lowercase(), value);
    }
    names
        .iter()
        .map(|n| found.get(&n.to_ascii_lowercase()).copied().ok_or_else(|| format!("{n} was not printed")))
        .collect()
}

/// A ramp up and down on a pin whose driver is off, for its capacitance.
pub fn pin_charge_deck(setup: &Setup, state: &Sequence, pin: &str, slew: f64) -> Result<String, String> {
    let title = format!("{} {} capacitance, {}", setup.cell, pin, setup.corner.name);
    let mut deck = setup.header(&title)?;
    setup.instance(&mut deck, "");
    setup.sources(&mut deck, state, "")?;
    let ramp = slew / SLEW_SHARE;
    let up = edge_time(state);
    let down = up + VECTOR_TIME;
    writeln!(
        deck,
        "vpin {} 0 pwl(0 0 {} 0 {} {{vdd}} {} {{vdd}} {} 0)",
        node(pin),
        spice_number(up),
        spice_number(up + ramp),
        spice_number(down),
        spice_number(down + ramp)
    )
    .unwrap();
    writeln!(deck, ".control").unwrap();
    writeln!(deck, "set wr_singlescale\nset wr_vecnames").unwrap();
    writeln!(deck, "tran 1e-12 {} 0 {}", spice_number(down + VECTOR_TIME), spice_number(ramp / 20.0)).unwrap();
    writeln!(deck, "wrdata charge.txt v({}) i(vpin)", node(pin)).unwrap();
    writeln!(deck, ".endc\n.end").unwrap();
    Ok(deck)
}

// ------------------------------------------------------------------------------
// Constraint decks
// ------------------------------------------------------------------------------

/// Time from the DC point of a check's first start vector to the next one, or to its
/// edges when it has no other. Each later vector is held for VECTOR_TIME.
pub const WRITE_LEAD: f64 = 0.2e-9;
/// Simulated time after the later edge of a check ends. Near its setup boundary the
/// latch from a settled start passes the error round its three modules for up to
/// 18 ns at the typical corner, and Q moves each time, so a shorter run passes
/// setups at which the cell in the end keeps the old value.
pub const CHECK_SETTLE: f64 = 20e-9;
/// Least of the longest time step of a search trial. Over 30 ns from the settled start
/// at the fastest slews, Q made the same crossings to 0.2 ns with a longest step of
/// 10 ps, 39 ps, 0.1 ns and 0.3 ns, at a quarter of the time of the first.
pub const SEARCH_LONGEST_STEP: f64 = 0.3e-9;

/// One simulated check: the slews (20 to 80%) of the constrained and the related pin,
/// the setup or hold time tried, and the longest time step, in s.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Trial {
    pub pin_slew: f64,
    pub related_slew: f64,
    pub value: f64,
    pub longest_step: f64,
}

/// The edges of one trial: 50% times of the constrained and related pins and the end.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct TrialTimes {
    pub pin: f64,
    pub related: f64,
    pub stop: f64,
}

/// A check starts from `ready`, the first time after the write at which either edge
/// may begin. A setup puts the constrained pin's 50% point `value` before the related
/// pin's, a hold `value` after it.
pub fn trial_times(trial: &Trial, check: Check, ready: f64) -> TrialTimes {
    let (pin_ramp, related_ramp) = (trial.pin_slew / SLEW_SHARE, trial.related_slew / SLEW_SHARE);
    let lead = match check {
        Check::Setup => trial.value,
        Check::Hold => -trial.value,
    };
    let related = ready + (related_ramp / 2.0).max(pin_ramp / 2.0 + lead);
    let pin = related - lead;
    let stop = (pin + pin_ramp / 2.0).max(related + related_ramp / 2.0) + CHECK_SETTLE;
    TrialTimes { pin, related, stop }
}

/// The earliest time at which a check's edges may begin: WRITE_LEAD after the DC point,
/// and VECTOR_TIME more for each later start vector.
pub fn check_ready(start: &Sequence) -> f64 {
    WRITE_LEAD + (start.vectors.len() - 1) as f64 * VECTOR_TIME
}

/// Trials of a setup or hold in one ngspice process, each written to cNN.txt by the
/// number it comes with. The run starts at the operating point of the first start
/// vector, the later ones write the stored level, then the constrained pin moves in
/// `pin_edge` and the related pin in `related_edge`, their 50% points set by the
/// trial. `probes` are written beside the pins and the output. `options` replace
/// those of the header.
#[allow(clippy::too_many_arguments)]
pub fn check_deck(
    setup: &Setup,
    start: &Sequence,
    check: Check,
    edges: ((&str, Edge), (&str, Edge)),
    output: &str,
    probes: &[String],
    trials: &[(usize, Trial)],
    options: Option<&str>,
) -> Result<String, String> {
    let ((pin, pin_edge), (related, related_edge)) = edges;
    if start.edge.is_some() || start.vectors.is_empty() {
        return Err(format!("{}: a check starts from one or more vectors and no edge", setup.cell));
    }
    let title = format!("{} {} of {} {} against {} {}, {}", setup.cell, check.word(), pin, pin_edge.word(), related, related_edge.word(), setup.corner.name);
    let mut deck = setup.header(&title)?;
    if let Some(options) = options {
        writeln!(deck, ".option {options}").unwrap();
    }
    writeln!(deck, ".param tpin=1e-9 rpin=1e-10 trel=1e-9 rrel=1e-10").unwrap();
    setup.instance(&mut deck, "");

    for input in &setup.inputs {
        let (mut points, value) = start_points(setup, start, input)?;
        for (moving, edge, time, ramp) in [(pin, pin_edge, "tpin", "rpin"), (related, related_edge, "trel", "rrel")] {
            if moving == input {
                if value != (edge == Edge::Fall) {
                    return Err(format!("{}: {input} cannot {} from {}", setup.cell, edge.word(), value as u8));
                }
                points.push(format!("{{{time}-{ramp}/2}} {}", volts(value)));
                points.push(format!("{{{time}+{ramp}/2}} {}", volts(edge == Edge::Rise)));
            }
        }
        writeln!(deck, "v{} {} 0 pwl({})", node(input), node(input), points.join(" ")).unwrap();
    }
    writeln!(deck, "cload {} 0 {}", node(output), spice_number(crate::liberty::LOADS_PF[0] * 1e-12)).unwrap();

    let ready = check_ready(start);
    let written: Vec<String> = [pin, related, output].iter().map(|p| format!("v({})", node(p))).chain(probes.iter().cloned()).collect();
    writeln!(deck, ".control").unwrap();
    writeln!(deck, "set wr_singlescale\nset wr_vecnames").unwrap();
    for (index, trial) in trials {
        let times = trial_times(trial, check, ready);
        writeln!(deck, "destroy all").unwrap();
        for (name, value) in [("tpin", times.pin), ("rpin", trial.pin_slew / SLEW_SHARE), ("trel", times.related), ("rrel", trial.related_slew / SLEW_SHARE)] {
            writeln!(deck, "alterparam {name}={}", spice_number(value)).unwrap();
        }
        writeln!(deck, "reset").unwrap();
        let (step, _) = steps(&Point { slew: trial.pin_slew.min(trial.related_slew), load: 0.0 });
        writeln!(deck, "tran {} {} 0 {}", spice_number(step), spice_number(times.stop), spice_number(trial.longest_step)).unwrap();
        writeln!(deck, "wrdata {} {}", trial_file(*index), written.join(" ")).unwrap();
    }
    writeln!(deck, ".endc\n.end").unwrap();
    Ok(deck)
}

/// PWL points of an input through the start vectors, and its level after the last.
fn start_points(setup: &Setup, start: &Sequence, input: &str) -> Result<(Vec<String>, bool), String> {
    let level = |vector: &Vector| -> Result<bool, String> {
        vector.get(input).copied().ok_or_else(|| format!("{}: the start does not set {input}", setup.cell))
    };
    let mut value = level(&start.vectors[0])?;
    let mut points = vec![format!("0 {}", volts(value))];
    for (k, vector) in start.vectors.iter().enumerate().skip(1) {
        let next = level(vector)?;
        if next != value {
            let t = WRITE_LEAD + (k - 1) as f64 * VECTOR_TIME;
            points.push(format!("{} {}", spice_number(t), volts(value)));
            points.push(format!("{} {}", spice_number(t + SETUP_EDGE), volts(next)));
            value = next;
        }
    }
    Ok((points, value))
}

pub fn trial_file(index: usize) -> String {
    format!("c{index:02}.txt")
}

// ------------------------------------------------------------------------------
// Pulse width decks
// ------------------------------------------------------------------------------

/// Simulated time after a pulse ends, for every storage node to settle. At the slow
/// process and room temperature a write leaves module two on the old side until the
/// other two modules restore it, some 50 to 100 ns after the pulse.
pub const PULSE_SETTLE: f64 = 100e-9;
/// Longest time step of a pulse trial at every slew. At the typical corner's fastest
/// slew the least width fell between the same two 10 ps steps with a longest step of
/// 10 ps, 39 ps and 0.3 ns, and the last runs the 100 ns in under half the time.
pub const PULSE_LONGEST_STEP: f64 = 0.3e-9;

/// One simulated pulse: the slew (20 to 80%) of both its edges and the time between
/// their 50% points, in s.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PulseTrial {
    pub slew: f64,
    pub width: f64,
}

/// Corners of a pulse that starts at `ready`: the foot of its rising edge, the two
/// ends of its top, the foot of its falling edge and the end of the run. A pulse
/// narrower than its ramp is a triangle, whose top is given a femtosecond so that
/// the PWL times rise.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PulseTimes {
    pub foot: f64,
    pub top: f64,
    pub top_end: f64,
    pub end: f64,
    pub peak: f64,
    pub stop: f64,
}

pub fn pulse_times(trial: &PulseTrial, ready: f64, vdd: f64) -> PulseTimes {
    let ramp = trial.slew / SLEW_SHARE;
    let (foot, end) = (ready, ready + ramp + trial.width);
    let middle = 0.5 * (foot + end);
    let top = (foot + ramp).min(middle);
    let top_end = (end - ramp).max(top + 1e-15);
    let peak = vdd * ((top - foot) / ramp).min(1.0);
    PulseTimes { foot, top, top_end, end, peak, stop: end + PULSE_SETTLE }
}

/// Trials of a pulse width in one ngspice process, each written to cNN.txt by the
/// number it comes with. The start vectors store the complement and leave `pin`
/// low, then `pin` rises and falls by the trial.
pub fn pulse_deck(setup: &Setup, start: &Sequence, pin: &str, output: &str, probes: &[String], trials: &[(usize, PulseTrial)], options: Option<&str>) -> Result<String, String> {
    if start.edge.is_some() || start.vectors.is_empty() {
        return Err(format!("{}: a pulse starts from one or more vectors and no edge", setup.cell));
    }
    let title = format!("{} pulse width of {}, {}", setup.cell, pin, setup.corner.name);
    let mut deck = setup.header(&title)?;
    if let Some(options) = options {
        writeln!(deck, ".option {options}").unwrap();
    }
    writeln!(deck, ".param tfoot=1e-9 ttop=2e-9 ttopend=3e-9 tend=4e-9 peak=0").unwrap();
    setup.instance(&mut deck, "");
    for input in &setup.inputs {
        let (mut points, value) = start_points(setup, start, input)?;
        if input == pin {
            if value {
                return Err(format!("{}: {pin} is high when its pulse should begin", setup.cell));
            }
            points.push("{tfoot} 0 {ttop} {peak} {ttopend} {peak} {tend} 0".to_string());
        }
        writeln!(deck, "v{} {} 0 pwl({})", node(input), node(input), points.join(" ")).unwrap();
    }
    writeln!(deck, "cload {} 0 {}", node(output), spice_number(crate::liberty::LOADS_PF[0] * 1e-12)).unwrap();

    let ready = check_ready(start);
    let written: Vec<String> = [pin, output].iter().map(|p| format!("v({})", node(p))).chain(probes.iter().cloned()).collect();
    writeln!(deck, ".control").unwrap();
    writeln!(deck, "set wr_singlescale\nset wr_vecnames").unwrap();
    for (index, trial) in trials {
        let times = pulse_times(trial, ready, setup.corner.vdd);
        writeln!(deck, "destroy all").unwrap();
        for (name, value) in [("tfoot", times.foot), ("ttop", times.top), ("ttopend", times.top_end), ("tend", times.end), ("peak", times.peak)] {
            writeln!(deck, "alterparam {name}={}", spice_number(value)).unwrap();
        }
        writeln!(deck, "reset").unwrap();
        let (step, _) = steps(&Point { slew: trial.slew, load: 0.0 });
        writeln!(deck, "tran {} {} 0 {}", spice_number(step), spice_number(times.stop), spice_number(PULSE_LONGEST_STEP)).unwrap();
        writeln!(deck, "wrdata {} {}", trial_file(*index), written.join(" ")).unwrap();
    }
    writeln!(deck, ".endc\n.end").unwrap();
    Ok(deck)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn setup() -> Setup {
        Setup {
            corner: Corner { name: "typ".into(), process: "tt".into(), vdd: 1.2, temp: 25.0 },
            models: PathBuf::from("/kit/cornerMOSlv.lib"),
            netlist: PathBuf::from("/build/extracted/crt_ce2_x1.spice"),
            cell: "crt_ce2_x1".into(),
            ports: ["A", "B", "Y", "VDD", "VSS"].map(String::from).to_vec(),
            inputs: vec!["A".into(), "B".into()],
        }
    }

    #[test]
    fn table_deck_walks_the_sequence() {
        let sequence = Sequence::parse("A=0 B=0; A=0 B=1; A+", &["A", "B"]).unwrap();
        let points = [Point { slew: 60e-12, load: 1e-15 }, Point { slew: 120e-12, load: 2e-15 }];
        let deck = table_deck(&setup(), &sequence, "Y", &points, 1.0, Load::Capacitor).unwrap();
        assert!(deck.contains("xdut a b y vdd vss crt_ce2_x1"));
        assert!(deck.contains("vb b 0 pwl(0 0 2.000000e-9 0 2.020000e-9 {vdd})"), "{deck}");
        assert!(deck.contains("va a 0 pwl(0 0 4.000000e-9 0 {4.000000e-9+ramp} {vdd})"), "{deck}");
        assert!(deck.contains("alterparam ramp=1.000000e-10"));
        assert!(deck.contains("alterparam cload=2.000000e-15"));
        assert!(deck.contains("wrdata p01.txt v(a) v(y) i(vvdd) i(va)"));
        assert!(deck.contains(".lib /kit/cornerMOSlv.lib mos_tt"));
    }

    #[test]
    fn an_output_edge_bounds_the_steps_where_it_is_short() {
        // ramp 4.179 ns: steps of 522 ps and 5.22 ns, bounded to 29 ps by a 290 ps edge
        let slow = Point { slew: 2.5074e-9, load: 1e-15 };
        assert!(needs_bound(&slow, 290e-12));
        let (step, longest) = bounded_steps(&slow, 290e-12);
        assert!((step - 29e-12).abs() < 1e-18 && (longest - 29e-12).abs() < 1e-18);
        // just past the limit: longest 125 ps from a 60 ps slew, an edge of 1.25 ns allows it
        let fast = Point { slew: 60e-12, load: 1e-15 };
        assert!(!needs_bound(&fast, 1.25e-9 + 1e-15));
        assert!(needs_bound(&fast, 1.25e-9 - 1e-15));
        assert_eq!(bounded_steps(&fast, 2e-9), steps(&fast));
        // the print step is bounded only once the bound is below it
        let (step, longest) = bounded_steps(&fast, 500e-12);
        assert!((step - 12.5e-12).abs() < 1e-18 && (longest - 50e-12).abs() < 1e-18);
    }

    #[test]
    fn a_bounded_run_writes_its_own_index_and_steps() {
        let sequence = Sequence::parse("A=1 B=1; A=1 B=0; A-", &["A", "B"]).unwrap();
        let runs = [TableRun { index: 42, point: Point { slew: 2.5074e-9, load: 1e-15 }, output_edge: Some(290e-12) }];
        let deck = table_runs_deck(&setup(), &sequence, "Y", &runs, 1.0, Load::Capacitor).unwrap();
        assert!(deck.contains("wrdata p42.txt"), "{deck}");
        assert!(deck.contains("tran 2.900000e-11 "), "{deck}");
        assert!(deck.contains(" 0 2.900000e-11\n"), "{deck}");
        for edge in [0.0, -1e-12, f64::NAN] {
            let bad = [TableRun { output_edge: Some(edge), ..runs[0] }];
            assert!(table_runs_deck(&setup(), &sequence, "Y", &bad, 1.0, Load::Capacitor).is_err());
        }
    }

    #[test]
    fn a_falling_edge_ends_low() {
        let sequence = Sequence::parse("A=1 B=1; A=1 B=0; A-", &["A", "B"]).unwrap();
        let deck = table_deck(&setup(), &sequence, "Y", &[Point { slew: 60e-12, load: 1e-15 }], 1.0, Load::Capacitor).unwrap();
        assert!(deck.contains("va a 0 pwl(0 {vdd} 4.000000e-9 {vdd} {4.000000e-9+ramp} 0)"), "{deck}");
    }

    #[test]
    fn a_table_needs_an_edge() {
        let state = Sequence::parse("A=1 B=1", &["A", "B"]).unwrap();
        assert!(table_deck(&setup(), &state, "Y", &[], 1.0, Load::Capacitor).is_err());
    }

    #[test]
    fn a_held_output_writes_the_hold_current() {
        let sequence = Sequence::parse("A=1 B=1; A-", &["A", "B"]).unwrap();
        let deck = table_deck(&setup(), &sequence, "Y", &[Point { slew: 60e-12, load: 1e-15 }], 1.0, Load::Hold).unwrap();
        assert!(deck.contains("vhold y 0 {vdd/2}"));
        assert!(!deck.contains("cload y"));
        assert!(deck.contains("i(va) i(vhold)"));
    }

    #[test]
    fn an_enabled_output_is_held_until_the_edge() {
        let sequence = Sequence::parse("A=1 B=0; B+", &["A", "B"]).unwrap();
        let deck = table_deck(&setup(), &sequence, "Y", &[Point { slew: 60e-12, load: 1e-15 }], 1.0, Load::HeldAt(false)).unwrap();
        assert!(deck.contains("cload y 0 {cload}"));
        assert!(deck.contains("vrelease release 0 pwl(0 1 1.980000e-9 1 2.000000e-9 0)"), "{deck}");
        assert!(deck.contains("bhold y 0 i=v(release)*(v(y)-0)"), "{deck}");
    }

    #[test]
    fn leakage_deck_has_one_instance_per_state() {
        let vector = |a: bool, b: bool| Vector::from([("A".to_string(), a), ("B".to_string(), b)]);
        let states = vec![(vector(false, false), vec![]), (vector(false, true), vec![("Y".to_string(), true)])];
        let deck = leakage_deck(&setup(), &states).unwrap();
        assert!(deck.contains("xdut_s1 a_s1 b_s1 y_s1 vdd_s1 vss_s1 crt_ce2_x1"));
        assert!(deck.contains("vb_s1 b_s1 0 {vdd}"));
        assert!(deck.contains(".nodeset v(y_s1)=1.2\n"), "{deck}");
        assert!(deck.contains("print i(vvdd_s0) i(vvdd_s1) v(y_s1) > leakage.txt"), "{deck}");
    }

    #[test]
    fn a_leakage_sweep_walks_each_sequence() {
        let sequence = |text: &str| Sequence::parse(text, &["A", "B"]).unwrap();
        let states = vec![
            (sequence("A=1 B=1; A=0 B=1; A=0 B=0"), vec![("Y".to_string(), true)]),
            (sequence("A=0 B=0"), vec![]),
        ];
        let deck = leakage_sweep_deck(&setup(), &states).unwrap();
        assert!(deck.contains("ba_s0 a_s0 0 v=pwl(v(step), 0, {vdd}, 1, 0, 2, 0, 3, 0)"), "{deck}");
        assert!(deck.contains("bb_s0 b_s0 0 v=pwl(v(step), 0, {vdd}, 1, {vdd}, 2, 0, 3, 0)"), "{deck}");
        assert!(deck.contains("bb_s1 b_s1 0 v=pwl(v(step), 0, 0, 3, 0)"), "{deck}");
        assert!(deck.contains("dc vstep 0 3 2.000000e-2"), "{deck}");
        assert!(deck.contains("let level_y_s0 = v(y_s0)[last]"), "{deck}");
        assert!(deck.contains("print supply_s0 level_y_s0 supply_s1 > leakage.txt"), "{deck}");
        let edge = vec![(sequence("A=1 B=1; A-"), vec![])];
        assert!(leakage_sweep_deck(&setup(), &edge).is_err());
    }

    fn check_start() -> Sequence {
        Sequence::parse("A=1 B=1; A=0 B=1", &["A", "B"]).unwrap()
    }

    #[test]
    fn trial_times_order_the_edges() {
        let ready = check_ready(&check_start());
        assert!((ready - 2.2e-9).abs() < 1e-18);
        let trial = Trial { pin_slew: 60e-12, related_slew: 120e-12, value: 30e-12, longest_step: 125e-12 };
        let setup = trial_times(&trial, Check::Setup, ready);
        assert!((setup.related - setup.pin - 30e-12).abs() < 1e-18);
        let hold = trial_times(&trial, Check::Hold, ready);
        assert!((hold.pin - hold.related - 30e-12).abs() < 1e-18);
        // neither edge begins before ready, and one of them begins exactly there
        for times in [setup, hold] {
            let starts = [times.pin - 50e-12, times.related - 100e-12];
            assert!(starts.iter().all(|t| *t >= ready - 1e-18));
            assert!(starts.iter().any(|t| (*t - ready).abs() < 1e-18));
            assert!((times.stop - times.pin.max(times.related) - 100e-12 - CHECK_SETTLE).abs() < 60e-12);
        }
        let early = trial_times(&Trial { value: -400e-12, ..trial }, Check::Setup, ready);
        assert!(early.pin > early.related && early.related - 100e-12 >= ready - 1e-18);
    }

    #[test]
    fn check_deck_writes_then_moves_both_pins() {
        let trial = Trial { pin_slew: 60e-12, related_slew: 60e-12, value: 20e-12, longest_step: 125e-12 };
        let trials = [(3, trial), (7, Trial { value: -20e-12, ..trial })];
        let deck = check_deck(&setup(), &check_start(), Check::Setup, (("A", Edge::Rise), ("B", Edge::Fall)), "Y", &[], &trials, None).unwrap();
        assert!(deck.contains("va a 0 pwl(0 {vdd} 2.000000e-10 {vdd} 2.200000e-10 0 {tpin-rpin/2} 0 {tpin+rpin/2} {vdd})"), "{deck}");
        assert!(deck.contains("vb b 0 pwl(0 {vdd} {trel-rrel/2} {vdd} {trel+rrel/2} 0)"), "{deck}");
        assert!(deck.contains("wrdata c07.txt v(a) v(b) v(y)"), "{deck}");
        assert_eq!(deck.matches("\ntran ").count(), 2);
        assert!(!deck.contains("method=trap"));
        let trap = check_deck(&setup(), &check_start(), Check::Setup, (("A", Edge::Rise), ("B", Edge::Fall)), "Y", &[], &trials, Some("method=trap")).unwrap();
        assert!(trap.contains(".option method=trap\n.param tpin="), "{trap}");
        // the pin must be able to make its edge from the start's last vector
        assert!(check_deck(&setup(), &check_start(), Check::Setup, (("A", Edge::Fall), ("B", Edge::Fall)), "Y", &[], &trials, None).is_err());
        // one vector starts from its own operating point
        let one = Sequence::parse("A=0 B=1", &["A", "B"]).unwrap();
        let settled = check_deck(&setup(), &one, Check::Setup, (("A", Edge::Rise), ("B", Edge::Fall)), "Y", &["v(xdut.x)".to_string()], &trials, None).unwrap();
        assert!(settled.contains("va a 0 pwl(0 0 {tpin-rpin/2} 0 {tpin+rpin/2} {vdd})"), "{settled}");
        assert!(settled.contains("wrdata c03.txt v(a) v(b) v(y) v(xdut.x)"), "{settled}");
        let edge = Sequence::parse("A=1 B=1; A=0 B=1; B-", &["A", "B"]).unwrap();
        assert!(check_deck(&setup(), &edge, Check::Hold, (("A", Edge::Rise), ("B", Edge::Fall)), "Y", &[], &trials, None).is_err());
    }

    #[test]
    fn a_pulse_is_a_trapezoid_or_a_triangle() {
        let wide = pulse_times(&PulseTrial { slew: 60e-12, width: 500e-12 }, 1e-9, 1.2);
        // 100 ps ramps: 50% points at 1.05 and 1.55 ns
        assert!((wide.top - 1.1e-9).abs() < 1e-18 && (wide.top_end - 1.5e-9).abs() < 1e-18 && (wide.end - 1.6e-9).abs() < 1e-18);
        assert_eq!(wide.peak, 1.2);
        assert!((wide.stop - wide.end - PULSE_SETTLE).abs() < 1e-18);
        // 40 ps between the 50% points of 100 ps ramps: the top is 0.7 of the supply
        let narrow = pulse_times(&PulseTrial { slew: 60e-12, width: 40e-12 }, 1e-9, 1.0);
        assert!((narrow.top - 1.07e-9).abs() < 1e-18 && narrow.top_end > narrow.top);
        assert!((narrow.peak - 0.7).abs() < 1e-9, "{}", narrow.peak);
        let up = |t: f64| (t - narrow.foot) / 100e-12;
        let down = |t: f64| (narrow.end - t) / 100e-12;
        assert!((up(1.05e-9) - 0.5).abs() < 1e-6 && (down(1.09e-9) - 0.5).abs() < 1e-6);
    }

    #[test]
    fn pulse_deck_writes_then_pulses_the_pin() {
        let start = Sequence::parse("A=1 B=1; A=0 B=1", &["A", "B"]).unwrap();
        let trials = [(2, PulseTrial { slew: 60e-12, width: 500e-12 })];
        let deck = pulse_deck(&setup(), &start, "A", "Y", &["v(xdut.x)".to_string()], &trials, None).unwrap();
        assert!(deck.contains("va a 0 pwl(0 {vdd} 2.000000e-10 {vdd} 2.200000e-10 0 {tfoot} 0 {ttop} {peak} {ttopend} {peak} {tend} 0)"), "{deck}");
        assert!(deck.contains("vb b 0 pwl(0 {vdd})"), "{deck}");
        assert!(deck.contains("alterparam tfoot=2.200000e-9\nalterparam ttop=2.300000e-9"), "{deck}");
        assert!(deck.contains("wrdata c02.txt v(a) v(y) v(xdut.x)"), "{deck}");
        // the pin must be low when its pulse begins
        assert!(pulse_deck(&setup(), &start, "B", "Y", &[], &trials, None).is_err());
        let edge = Sequence::parse("A=1 B=1; A-", &["A", "B"]).unwrap();
        assert!(pulse_deck(&setup(), &edge, "A", "Y", &[], &trials, None).is_err());
    }

    #[test]
    fn printed_values_are_read_and_checked() {
        let names = vec!["i(vvdd_s0)".to_string(), "i(vvdd_s1)".to_string()];
        let values = read_printed("i(vvdd_s0) = -1.3e-10\ni(vvdd_s1) = -2.0e-10\n", &names).unwrap();
        assert_eq!(values, [-1.3e-10, -2.0e-10]);
        assert!(read_printed("i(vvdd_s0) = -1.3e-10\n", &names).is_err());
        assert!(read_printed("i(vvdd_s0) = x\ni(vvdd_s1) = 1\n", &names).is_err());
        assert!(read_printed("i(vvdd_s0) -1.3e-10\n", &names).is_err());
        assert!(read_printed("", &names).is_err());
    }

    #[test]
    fn steps_and_settling_follow_the_point() {
        let (step, longest) = steps(&Point { slew: 60e-12, load: 0.0 });
        assert!((step - 12.5e-12).abs() < 1e-18 && (longest - 125e-12).abs() < 1e-18);
        let light = settle_time(&Point { slew: 60e-12, load: 1e-15 }, 1.0);
        let heavy = settle_time(&Point { slew: 60e-12, load: 300e-15 }, 1.0);
        assert!(heavy > light + 10e-9);
        assert!(settle_time(&Point { slew: 60e-12, load: 300e-15 }, 2.0) < heavy);
    }
}
