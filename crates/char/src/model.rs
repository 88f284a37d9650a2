// ==============================================================================
// model.rs  logic, arcs and states of each characterised cell
// ==============================================================================

use std::collections::BTreeMap;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn word(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum ArcKind {
    Combinational,
    Enable,
    Disable,
    /// A latch opening on the related pin's rising edge.
    RisingEdge,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
    NonUnate,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Check {
    Setup,
    Hold,
}

impl Check {
    pub fn word(self) -> &'static str {
        match self {
            Check::Setup => "setup",
            Check::Hold => "hold",
        }
    }
}

/// Input levels, by pin.
pub type Vector = BTreeMap<String, bool>;

/// Vectors that set up a state, then one edge on one pin, written as
/// "A=0 B=0; A=0 B=1; A+" (the edge may be left out).
#[derive(Clone, Debug, PartialEq)]
pub struct Sequence {
    pub vectors: Vec<Vector>,
    pub edge: Option<(String, Edge)>,
}

impl Sequence {
    pub fn parse(text: &str, inputs: &[&str]) -> Result<Sequence, String> {
        let mut vectors = Vec::new();
        let mut edge = None;
        let steps: Vec<&str> = text.split(';').map(str::trim).collect();
        for (index, step) in steps.iter().enumerate() {
            if let Some(pin) = step.strip_suffix('+').or_else(|| step.strip_suffix('-')) {
                if index + 1 != steps.len() {
                    return Err(format!("sequence '{text}': the edge {step} must come last"));
                }
                if !inputs.contains(&pin) {
                    return Err(format!("sequence '{text}': {pin} is not an input"));
                }
                let rising = step.ends_with('+');
                edge = Some((pin.to_string(), if rising { Edge::Rise } else { Edge::Fall }));
                continue;
            }
            let mut vector = Vector::new();
            for word in step.split_whitespace() {
                let (pin, level) = word.split_once('=').ok_or_else(|| format!("sequence '{text}': '{word}' is not PIN=0 or PIN=1"))?;
                let level = match level {
                    "0" => false,
                    "1" => true,
                    _ => return Err(format!("sequence '{text}': '{word}' is not PIN=0 or PIN=1")),
                };
                if !inputs.contains(&pin) {
                    return Err(format!("sequence '{text}': {pin} is not an input"));
                }
                vector.insert(pin.to_string(), level);
            }
            if vector.len() != inputs.len() {
                return Err(format!("sequence '{text}': '{step}' does not set every input"));
            }
            vectors.push(vector);
        }
        if vectors.is_empty() {
            return Err(format!("sequence '{text}' sets no vector"));
        }
        if let Some((pin, edge)) = &edge {
            let before = vectors.last().unwrap()[pin];
            if before != (*edge == Edge::Fall) {
                return Err(format!("sequence '{text}': {pin} cannot {} from {}", edge.word(), before as u8));
            }
        }
        Ok(Sequence { vectors, edge })
    }

    pub fn last(&self) -> &Vector {
        self.vectors.last().unwrap()
    }
}

/// The literals of a condition such as "A&!B&Y", by pin.
pub fn literals(condition: &str) -> Result<Vec<(String, bool)>, String> {
    condition
        .split('&')
        .map(|term| {
            let term = term.trim();
            let (name, level) = match term.strip_prefix('!') {
                Some(name) => (name, false),
                None => (term, true),
            };
            if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                return Err(format!("'{condition}' is not a product of pins"));
            }
            Ok((name.to_string(), level))
        })
        .collect()
}

/// One timing arc, with the sequence that moves its output up and down.
/// For a disable arc "rise" is the output going from 0 to off, as Liberty has it.
#[derive(Clone, Debug)]
pub struct Arc {
    pub related: &'static str,
    pub output: &'static str,
    pub kind: ArcKind,
    pub sense: Sense,
    pub when: Option<&'static str>,
    pub rise: &'static str,
    pub fall: &'static str,
}

/// Setup or hold of `pin` against an edge of `related`. The start is one vector,
/// which holds the stored value opposite to the one that `pin`'s edge brings, and
/// the check starts from its operating point, where that value has settled as it
/// does when `pin` has held it for a long time.
#[derive(Clone, Debug)]
pub struct Constraint {
    pub pin: &'static str,
    pub related: &'static str,
    pub related_edge: Edge,
    pub check: Check,
    pub when: &'static str,
    /// Before `pin` rises (rise_constraint) and before it falls (fall_constraint).
    pub rise_start: &'static str,
    pub fall_start: &'static str,
}

impl Constraint {
    pub fn start(&self, edge: Edge) -> &'static str {
        match edge {
            Edge::Rise => self.rise_start,
            Edge::Fall => self.fall_start,
        }
    }
}

/// Least high time of `pin` with `when` true, found for each stored value. Each
/// start stores the complement and ends with `pin` low and the data at the value,
/// and the pulse follows its last vector.
#[derive(Clone, Debug)]
pub struct Pulse {
    pub pin: &'static str,
    pub when: &'static str,
    pub starts: [(bool, &'static str); 2],
}

/// A latch group: the node that holds the state, its enable and its data.
#[derive(Clone, Debug)]
pub struct Latch {
    pub node: &'static str,
    pub node_inverted: &'static str,
    pub enable: &'static str,
    pub data_in: &'static str,
}

#[derive(Clone, Debug)]
pub struct Output {
    pub name: &'static str,
    /// Liberty function; a state-holding output names the statetable's node.
    pub function: &'static str,
    pub three_state: Option<&'static str>,
}

#[derive(Clone, Debug)]
pub struct StateTable {
    pub inputs: &'static str,
    pub node: &'static str,
    pub rows: &'static [&'static str],
}

#[derive(Clone, Debug)]
pub struct LeakageState {
    pub when: &'static str,
    pub sequence: &'static str,
}

#[derive(Clone, Debug)]
pub struct CellModel {
    pub name: &'static str,
    pub footprint: &'static str,
    pub kit_reference: &'static str,
    pub inputs: &'static [&'static str],
    pub outputs: Vec<Output>,
    pub statetable: Option<StateTable>,
    pub latch: Option<Latch>,
    pub arcs: Vec<Arc>,
    pub constraints: Vec<Constraint>,
    pub pulses: Vec<Pulse>,
    /// Storage nodes, which a constraint or pulse trial must leave on the side of the
    /// value it expects, as well as the output.
    pub storage: Option<upset::cases::Latch>,
    /// Input edges that no arc makes, run only for the pin's charge.
    pub charges: Vec<&'static str>,
    /// Leakage states are reached by a DC sweep along their sequences, for a cell whose
    /// stored level a nodeset on its outputs cannot steer.
    pub sweep_leakage: bool,
    pub leakage: Vec<LeakageState>,
    /// Vectors that turn a three-state output off, for its capacitance.
    pub off_state: Option<&'static str>,
    /// Multiplies the kit's load axis and largest load.
    pub drive: f64,
}

impl CellModel {
    pub fn sequence(&self, text: &str) -> Result<Sequence, String> {
        Sequence::parse(text, self.inputs).map_err(|e| format!("{}: {e}", self.name))
    }

    /// The inputs of a leakage state and the outputs that its condition names. The
    /// condition must agree with the sequence's last vector and name every input.
    pub fn leakage_state(&self, state: &LeakageState) -> Result<(Vector, Vec<(String, bool)>), String> {
        let sequence = self.sequence(state.sequence)?;
        if sequence.edge.is_some() {
            return Err(format!("{}: leakage state {} ends on an edge", self.name, state.when));
        }
        let mut outputs = Vec::new();
        let mut named = 0;
        for (pin, level) in literals(state.when).map_err(|e| format!("{}: {e}", self.name))? {
            if let Some(&input) = sequence.last().get(&pin) {
                if input != level {
                    return Err(format!("{}: leakage state {} does not match '{}'", self.name, state.when, state.sequence));
                }
                named += 1;
            } else if self.outputs.iter().any(|o| o.name == pin) {
                outputs.push((pin, level));
            } else {
                return Err(format!("{}: leakage state {} names {pin}, which is no pin", self.name, state.when));
            }
        }
        if named != self.inputs.len() {
            return Err(format!("{}: leakage state {} does not name every input", self.name, state.when));
        }
        Ok((sequence.last().clone(), outputs))
    }

    /// Every sequence of the model, parsed, so that a typing slip fails before any run.
    pub fn check(&self) -> Result<(), String> {
        for arc in &self.arcs {
            for text in [arc.rise, arc.fall] {
                let sequence = self.sequence(text)?;
                match &sequence.edge {
                    Some((pin, _)) if pin == arc.related => {}
                    _ => return Err(format!("{}: arc {} to {}: '{text}' does not end on an edge of {}", self.name, arc.related, arc.output, arc.related)),
                }
            }
            if !self.outputs.iter().any(|o| o.name == arc.output) {
                return Err(format!("{}: arc to {}, which is not an output", self.name, arc.output));
            }
        }
        for state in &self.leakage {
            self.leakage_state(state)?;
        }
        if let Some(text) = self.off_state {
            self.sequence(text)?;
        }
        for constraint in &self.constraints {
            self.check_constraint(constraint)?;
        }
        for pulse in &self.pulses {
            self.check_pulse(pulse)?;
        }
        for text in &self.charges {
            if self.sequence(text)?.edge.is_none() {
                return Err(format!("{}: charge sequence '{text}' does not end on an edge", self.name));
            }
        }
        Ok(())
    }

    fn check_constraint(&self, constraint: &Constraint) -> Result<(), String> {
        let label = format!("{}: {} of {} against {}", self.name, constraint.check.word(), constraint.pin, constraint.related);
        if constraint.pin == constraint.related || !self.inputs.contains(&constraint.pin) || !self.inputs.contains(&constraint.related) {
            return Err(format!("{label}: both pins must be inputs, and differ"));
        }
        let when = literals(constraint.when).map_err(|e| format!("{label}: {e}"))?;
        for edge in [Edge::Rise, Edge::Fall] {
            let text = constraint.start(edge);
            let sequence = self.sequence(text)?;
            if sequence.edge.is_some() {
                return Err(format!("{label}: start '{text}' ends on an edge"));
            }
            let last = sequence.last();
            if last[constraint.pin] != (edge == Edge::Fall) {
                return Err(format!("{label}: start '{text}' leaves {} where it cannot {}", constraint.pin, edge.word()));
            }
            if last[constraint.related] != (constraint.related_edge == Edge::Fall) {
                return Err(format!("{label}: start '{text}' leaves {} where it cannot {}", constraint.related, constraint.related_edge.word()));
            }
            if sequence.vectors.len() != 1 {
                return Err(format!("{label}: start '{text}' must be one vector, whose operating point is settled"));
            }
            for (pin, level) in &when {
                if pin == constraint.pin || pin == constraint.related || last.get(pin) != Some(level) {
                    return Err(format!("{label}: start '{text}' does not meet its condition {}", constraint.when));
                }
            }
        }
        Ok(())
    }

    fn check_pulse(&self, pulse: &Pulse) -> Result<(), String> {
        let label = format!("{}: pulse width of {}", self.name, pulse.pin);
        let latch = self.latch.as_ref().ok_or_else(|| format!("{label}: only a latch has a pulse width"))?;
        if !self.inputs.contains(&pulse.pin) {
            return Err(format!("{label}: {} is no input", pulse.pin));
        }
        let when = literals(pulse.when).map_err(|e| format!("{label}: {e}"))?;
        if pulse.starts[0].0 == pulse.starts[1].0 {
            return Err(format!("{label}: both starts write {}", u8::from(pulse.starts[0].0)));
        }
        for (value, text) in pulse.starts {
            let sequence = self.sequence(text)?;
            if sequence.edge.is_some() {
                return Err(format!("{label}: start '{text}' ends on an edge"));
            }
            let last = sequence.last();
            if last[pulse.pin] || last.get(latch.data_in) != Some(&value) {
                return Err(format!("{label}: start '{text}' must end with {} low and {} at {}", pulse.pin, latch.data_in, u8::from(value)));
            }
            if sequence.vectors[0].get(latch.data_in) == Some(&value) {
                return Err(format!("{label}: start '{text}' does not store the complement of {}", u8::from(value)));
            }
            for (pin, level) in &when {
                if pin == pulse.pin || last.get(pin) != Some(level) {
                    return Err(format!("{label}: start '{text}' does not meet its condition {}", pulse.when));
                }
            }
        }
        Ok(())
    }
}

// ------------------------------------------------------------------------------
// Cells
// ------------------------------------------------------------------------------

pub fn models() -> Vec<CellModel> {
    vec![ce2(), rdz(), tnul()]
}

pub fn model(name: &str) -> Result<CellModel, String> {
    models().into_iter().find(|m| m.name == name).ok_or_else(|| format!("no characterisation model for cell {name}"))
}

fn ce2() -> CellModel {
    CellModel {
        name: "crt_ce2_x1",
        footprint: "crt_ce2",
        kit_reference: "sg13g2_dlhq_1",
        inputs: &["A", "B"],
        outputs: vec![Output { name: "Y", function: "IQ", three_state: None }],
        statetable: Some(StateTable {
            inputs: "A B",
            node: "IQ",
            rows: &["L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"],
        }),
        latch: None,
        arcs: vec![
            Arc { related: "A", output: "Y", kind: ArcKind::Combinational, sense: Sense::Positive, when: None,
                  rise: "A=0 B=0; A=0 B=1; A+", fall: "A=1 B=1; A=1 B=0; A-" },
            Arc { related: "B", output: "Y", kind: ArcKind::Combinational, sense: Sense::Positive, when: None,
                  rise: "A=0 B=0; A=1 B=0; B+", fall: "A=1 B=1; A=0 B=1; B-" },
        ],
        leakage: vec![
            LeakageState { when: "!A&!B&!Y", sequence: "A=0 B=0" },
            LeakageState { when: "!A&B&!Y", sequence: "A=0 B=0; A=0 B=1" },
            LeakageState { when: "!A&B&Y", sequence: "A=1 B=1; A=0 B=1" },
            LeakageState { when: "A&!B&!Y", sequence: "A=0 B=0; A=1 B=0" },
            LeakageState { when: "A&!B&Y", sequence: "A=1 B=1; A=1 B=0" },
            LeakageState { when: "A&B&Y", sequence: "A=1 B=1" },
        ],
        constraints: Vec::new(),
        pulses: Vec::new(),
        storage: None,
        charges: Vec::new(),
        sweep_leakage: false,
        off_state: None,
        drive: 1.0,
    }
}

fn rdz() -> CellModel {
    CellModel {
        name: "crt_rdz_x2",
        footprint: "crt_rdz",
        kit_reference: "sg13g2_ebufn_2",
        inputs: &["A", "OE"],
        outputs: vec![Output { name: "Z", function: "A", three_state: Some("!OE") }],
        statetable: None,
        latch: None,
        // an enabled output is held at the other rail until the edge begins
        arcs: vec![
            Arc { related: "A", output: "Z", kind: ArcKind::Combinational, sense: Sense::Positive, when: None,
                  rise: "A=0 OE=1; A+", fall: "A=1 OE=1; A-" },
            Arc { related: "OE", output: "Z", kind: ArcKind::Enable, sense: Sense::Positive, when: None,
                  rise: "A=1 OE=0; OE+", fall: "A=0 OE=0; OE+" },
            Arc { related: "OE", output: "Z", kind: ArcKind::Disable, sense: Sense::Negative, when: None,
                  rise: "A=0 OE=1; OE-", fall: "A=1 OE=1; OE-" },
        ],
        leakage: vec![
            LeakageState { when: "!A&!OE", sequence: "A=0 OE=0" },
            LeakageState { when: "!A&OE", sequence: "A=0 OE=1" },
            LeakageState { when: "A&!OE", sequence: "A=1 OE=0" },
            LeakageState { when: "A&OE", sequence: "A=1 OE=1" },
        ],
        constraints: Vec::new(),
        pulses: Vec::new(),
        storage: None,
        charges: Vec::new(),
        sweep_leakage: false,
        off_state: Some("A=0 OE=0"),
        drive: 2.0,
    }
}

fn tnul() -> CellModel {
    CellModel {
        name: "crt_tnul_x1",
        footprint: "crt_tnul",
        kit_reference: "sg13g2_dlhq_1",
        inputs: &["D", "GATE1", "GATE2"],
        outputs: vec![Output { name: "Q", function: "IQ", three_state: None }],
        statetable: None,
        latch: Some(Latch { node: "IQ", node_inverted: "IQN", enable: "GATE1&GATE2", data_in: "D" }),
        // each gate opens the latch only while the other is high
        arcs: vec![
            Arc { related: "D", output: "Q", kind: ArcKind::Combinational, sense: Sense::Positive, when: None,
                  rise: "D=0 GATE1=1 GATE2=1; D+",
                  fall: "D=1 GATE1=1 GATE2=1; D-" },
            Arc { related: "GATE1", output: "Q", kind: ArcKind::RisingEdge, sense: Sense::NonUnate, when: Some("GATE2"),
                  rise: "D=0 GATE1=1 GATE2=1; D=0 GATE1=0 GATE2=1; D=1 GATE1=0 GATE2=1; GATE1+",
                  fall: "D=1 GATE1=1 GATE2=1; D=1 GATE1=0 GATE2=1; D=0 GATE1=0 GATE2=1; GATE1+" },
            Arc { related: "GATE2", output: "Q", kind: ArcKind::RisingEdge, sense: Sense::NonUnate, when: Some("GATE1"),
                  rise: "D=0 GATE1=1 GATE2=1; D=0 GATE1=1 GATE2=0; D=1 GATE1=1 GATE2=0; GATE2+",
                  fall: "D=1 GATE1=1 GATE2=1; D=1 GATE1=1 GATE2=0; D=0 GATE1=1 GATE2=0; GATE2+" },
        ],
        constraints: [Check::Setup, Check::Hold]
            .into_iter()
            .flat_map(|check| {
                [
                    Constraint { pin: "D", related: "GATE1", related_edge: Edge::Fall, check, when: "GATE2",
                                 rise_start: "D=0 GATE1=1 GATE2=1", fall_start: "D=1 GATE1=1 GATE2=1" },
                    Constraint { pin: "D", related: "GATE2", related_edge: Edge::Fall, check, when: "GATE1",
                                 rise_start: "D=0 GATE1=1 GATE2=1", fall_start: "D=1 GATE1=1 GATE2=1" },
                ]
            })
            .collect(),
        pulses: vec![
            Pulse { pin: "GATE1", when: "GATE2", starts: [
                (true, "D=0 GATE1=1 GATE2=1; D=0 GATE1=0 GATE2=1; D=1 GATE1=0 GATE2=1"),
                (false, "D=1 GATE1=1 GATE2=1; D=1 GATE1=0 GATE2=1; D=0 GATE1=0 GATE2=1"),
            ] },
            Pulse { pin: "GATE2", when: "GATE1", starts: [
                (true, "D=0 GATE1=1 GATE2=1; D=0 GATE1=1 GATE2=0; D=1 GATE1=1 GATE2=0"),
                (false, "D=1 GATE1=1 GATE2=1; D=1 GATE1=1 GATE2=0; D=0 GATE1=1 GATE2=0"),
            ] },
        ],
        storage: Some(upset::cases::TNUL),
        charges: vec!["D=0 GATE1=1 GATE2=1; GATE1-", "D=0 GATE1=1 GATE2=1; GATE2-"],
        sweep_leakage: true,
        // With one gate high, qs or n4 has no driver and its DC level comes from leakage
        // alone, so those states are left to cell_leakage_power. The gates close
        // together in each sequence, because the DC sweep would lose the stored level
        // on the way through such a state.
        leakage: vec![
            LeakageState { when: "!D&!GATE1&!GATE2&!Q", sequence: "D=0 GATE1=1 GATE2=1; D=0 GATE1=0 GATE2=0" },
            LeakageState { when: "!D&!GATE1&!GATE2&Q", sequence: "D=1 GATE1=1 GATE2=1; D=1 GATE1=0 GATE2=0; D=0 GATE1=0 GATE2=0" },
            LeakageState { when: "!D&GATE1&GATE2&!Q", sequence: "D=0 GATE1=1 GATE2=1" },
            LeakageState { when: "D&!GATE1&!GATE2&!Q", sequence: "D=0 GATE1=1 GATE2=1; D=0 GATE1=0 GATE2=0; D=1 GATE1=0 GATE2=0" },
            LeakageState { when: "D&!GATE1&!GATE2&Q", sequence: "D=1 GATE1=1 GATE2=1; D=1 GATE1=0 GATE2=0" },
            LeakageState { when: "D&GATE1&GATE2&Q", sequence: "D=1 GATE1=1 GATE2=1" },
        ],
        off_state: None,
        drive: 1.0,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_model_checks() {
        for model in models() {
            model.check().unwrap();
        }
    }

    #[test]
    fn sequences_parse() {
        let sequence = Sequence::parse("A=0 B=0; A=0 B=1; A+", &["A", "B"]).unwrap();
        assert_eq!(sequence.vectors.len(), 2);
        assert_eq!(sequence.edge, Some(("A".to_string(), Edge::Rise)));
        assert!(sequence.last()["B"]);
        let state = Sequence::parse("A=1 B=0", &["A", "B"]).unwrap();
        assert_eq!(state.edge, None);
    }

    #[test]
    fn bad_sequences_fail() {
        let inputs = ["A", "B"];
        for text in ["", "A+", "A=0; A+", "A=0 B=2; A+", "A=0 C=1; A+", "A=0 B=0; A+; B+", "A=1 B=0; A+", "A=0 B=0; C+", "A0 B=0"] {
            assert!(Sequence::parse(text, &inputs).is_err(), "{text}");
        }
    }

    #[test]
    fn leakage_states_must_match_their_sequence() {
        let mut model = ce2();
        let (vector, outputs) = model.leakage_state(&model.leakage[2].clone()).unwrap();
        assert!(!vector["A"] && vector["B"]);
        assert_eq!(outputs, [("Y".to_string(), true)]);
        model.leakage[2].when = "A&B&Y";
        assert!(model.check().unwrap_err().contains("does not match"));
        model.leakage[2].when = "!A&Y";
        assert!(model.check().unwrap_err().contains("every input"));
        model.leakage[2].when = "!A&B&Q";
        assert!(model.check().unwrap_err().contains("no pin"));
        model.leakage[2].when = "!A&B|Y";
        assert!(model.check().is_err());
    }

    #[test]
    fn latch_checks_start_settled() {
        let model = tnul();
        assert_eq!(model.constraints.len(), 4);
        for constraint in &model.constraints {
            for edge in [Edge::Rise, Edge::Fall] {
                let start = model.sequence(constraint.start(edge)).unwrap();
                assert_eq!(start.last()["D"], edge == Edge::Fall);
                assert!(start.last()["GATE1"] && start.last()["GATE2"]);
                assert_eq!(start.vectors.len(), 1);
            }
        }
    }

    #[test]
    fn bad_latch_checks_fail() {
        let hold = |model: &CellModel| model.constraints.iter().position(|c| c.check == Check::Hold).unwrap();
        let mut model = tnul();
        let k = hold(&model);
        model.constraints[k].rise_start = "D=0 GATE1=1 GATE2=0";
        assert!(model.check().unwrap_err().contains("does not meet its condition"));
        let mut model = tnul();
        model.constraints[0].fall_start = "D=0 GATE1=1 GATE2=1";
        assert!(model.check().unwrap_err().contains("where it cannot fall"));
        for check in [Check::Setup, Check::Hold] {
            let mut model = tnul();
            let k = model.constraints.iter().position(|c| c.check == check).unwrap();
            model.constraints[k].rise_start = "D=1 GATE1=1 GATE2=1; D=0 GATE1=1 GATE2=1";
            assert!(model.check().unwrap_err().contains("must be one vector"));
        }
        let mut model = tnul();
        model.constraints[0].related = "D";
        assert!(model.check().unwrap_err().contains("must be inputs"));
        let mut model = tnul();
        model.charges[0] = "D=0 GATE1=1 GATE2=1";
        assert!(model.check().unwrap_err().contains("does not end on an edge"));
    }

    #[test]
    fn bad_pulses_fail() {
        let mut model = tnul();
        model.pulses[0].starts[1].0 = true;
        assert!(model.check().unwrap_err().contains("both starts"));
        let mut model = tnul();
        model.pulses[0].starts[0].1 = "D=0 GATE1=1 GATE2=1; D=1 GATE1=1 GATE2=1";
        assert!(model.check().unwrap_err().contains("must end with GATE1 low"));
        let mut model = tnul();
        model.pulses[0].starts[0].1 = "D=1 GATE1=1 GATE2=1; D=1 GATE1=0 GATE2=1";
        assert!(model.check().unwrap_err().contains("complement"));
        let mut model = tnul();
        model.pulses[1].starts[1].1 = "D=1 GATE1=1 GATE2=1; D=1 GATE1=0 GATE2=0; D=0 GATE1=0 GATE2=0";
        assert!(model.check().unwrap_err().contains("condition GATE1"));
        let mut model = ce2();
        model.pulses = tnul().pulses;
        assert!(model.check().unwrap_err().contains("only a latch"));
    }

    #[test]
    fn an_arc_that_ends_on_another_pin_fails() {
        let mut model = ce2();
        model.arcs[0].rise = "A=0 B=0; B+";
        assert!(model.check().unwrap_err().contains("does not end on an edge of A"));
    }
}
