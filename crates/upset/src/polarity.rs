// ==============================================================================
// polarity.rs  strikeable nodes of a netlist in a stored state
// ==============================================================================

use std::cmp::Ordering;
use std::collections::BTreeMap;
use std::fmt;

use crate::strike::Polarity;

// ------------------------------------------------------------------------------
// Diffusion per net
// ------------------------------------------------------------------------------

const NMOS_MODELS: [&str; 2] = ["sg13_lv_nmos", "sg13_hv_nmos"];
const PMOS_MODELS: [&str; 2] = ["sg13_lv_pmos", "sg13_hv_pmos"];

/// Device types with a drain or source on a net.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Diffusion {
    pub nmos: bool,
    pub pmos: bool,
}

/// Diffusion of every net in the flat `.subckt` block of `cell`, keyed by the
/// net names as written.
pub fn diffusions(netlist: &str, cell: &str) -> Result<BTreeMap<String, Diffusion>, String> {
    Ok(read_block(netlist, cell)?.diffusion)
}

/// Transistors whose gate is on each net, as device name and whether it is a PMOS.
pub fn gate_loads(netlist: &str, cell: &str) -> Result<BTreeMap<String, Vec<(String, bool)>>, String> {
    Ok(read_block(netlist, cell)?.gates)
}

fn read_block(netlist: &str, cell: &str) -> Result<Nets, String> {
    let statements = statements(netlist)?;

    // locate the block
    let starts: Vec<usize> = (0..statements.len())
        .filter(|&index| {
            let statement = &statements[index];
            statement.keyword() == ".subckt"
                && statement.tokens.get(1).is_some_and(|name| name.eq_ignore_ascii_case(cell))
        })
        .collect();
    let start = match starts.as_slice() {
        [] => return Err(format!("cell {cell} has no .subckt in the netlist")),
        [one] => *one,
        [first, second, ..] => {
            return Err(format!(
                "cell {cell} is defined twice, on lines {} and {}",
                statements[*first].line, statements[*second].line
            ))
        }
    };
    let header = &statements[start];

    // ports
    let mut nets = Nets::default();
    for port in header.tokens[2..].iter().take_while(|token| !is_parameter(token)) {
        if port.eq_ignore_ascii_case("params:") {
            break;
        }
        nets.add(port, header.line)?;
    }

    // body
    let mut devices = 0;
    let mut closed = false;
    for statement in &statements[start + 1..] {
        let keyword = statement.keyword();
        match keyword.chars().next() {
            Some('.') if keyword == ".ends" => {
                if let Some(name) = statement.tokens.get(1) {
                    if !name.eq_ignore_ascii_case(cell) {
                        return Err(format!(
                            "line {}: .ends {name} closes cell {cell}",
                            statement.line
                        ));
                    }
                }
                closed = true;
                break;
            }
            Some('.') if keyword == ".end" => {
                return Err(format!(
                    "line {}: .end reached before the .ends of cell {cell}",
                    statement.line
                ))
            }
            Some('.') => {
                return Err(format!(
                    "line {}: {} inside cell {cell} is not supported in a flat netlist",
                    statement.line, statement.tokens[0]
                ))
            }
            Some('x') | Some('m') => {
                transistor(statement, &mut nets)?;
                devices += 1;
            }
            Some('c') | Some('r') => {
                if statement.tokens.len() < 4 {
                    return Err(format!(
                        "line {}: {} needs two nets and a value",
                        statement.line, statement.tokens[0]
                    ));
                }
                nets.add(&statement.tokens[1], statement.line)?;
                nets.add(&statement.tokens[2], statement.line)?;
            }
            _ => {
                return Err(format!(
                    "line {}: element {} is not supported in cell {cell}",
                    statement.line, statement.tokens[0]
                ))
            }
        }
    }

    if !closed {
        return Err(format!("cell {cell} has no .ends"));
    }
    if devices == 0 {
        return Err(format!("cell {cell} contains no MOS devices"));
    }
    Ok(nets)
}

/// An X or M line on a kit MOS model, terminals drain, gate, source and bulk.
fn transistor(statement: &Statement, nets: &mut Nets) -> Result<(), String> {
    let line = statement.line;
    let name = &statement.tokens[0];
    let positional: Vec<&String> =
        statement.tokens[1..].iter().take_while(|token| !is_parameter(token)).collect();

    for token in &statement.tokens[1 + positional.len()..] {
        let (key, value) = token.split_once('=').unwrap_or((token, ""));
        if key.is_empty() || value.is_empty() {
            return Err(format!("line {line}: {name} has a garbled parameter {token}"));
        }
    }

    let Some((model, terminals)) = positional.split_last() else {
        return Err(format!("line {line}: {name} names no model"));
    };
    let folded = model.to_ascii_lowercase();
    let nmos = NMOS_MODELS.contains(&folded.as_str());
    let pmos = PMOS_MODELS.contains(&folded.as_str());
    if !nmos && !pmos {
        return Err(if name.starts_with(['x', 'X']) {
            format!("line {line}: {name} instantiates subcircuit {model} in a flat netlist")
        } else {
            format!("line {line}: {name} uses {model}, which is not a MOS model of the kit")
        });
    }
    let [drain, gate, source, bulk] = terminals else {
        return Err(format!(
            "line {line}: {name} has {} terminals, not drain, gate, source and bulk",
            terminals.len()
        ));
    };

    for diffusion in [drain, source] {
        let net = nets.add(diffusion, line)?;
        net.nmos |= nmos;
        net.pmos |= pmos;
    }
    nets.add(gate, line)?;
    nets.gates.entry(gate.to_string()).or_default().push((name.to_string(), pmos));
    nets.add(bulk, line)?;
    Ok(())
}

/// Nets of a block, refusing two spellings that SPICE would merge.
#[derive(Default)]
struct Nets {
    diffusion: BTreeMap<String, Diffusion>,
    gates: BTreeMap<String, Vec<(String, bool)>>,
    spelling: BTreeMap<String, String>,
}

impl Nets {
    fn add(&mut self, name: &str, line: usize) -> Result<&mut Diffusion, String> {
        let folded = name.to_ascii_lowercase();
        match self.spelling.get(&folded) {
            Some(written) if written != name => {
                return Err(format!(
                    "line {line}: nets {written} and {name} differ only in case, which SPICE ignores"
                ))
            }
            Some(_) => {}
            None => {
                self.spelling.insert(folded, name.to_string());
            }
        }
        Ok(self.diffusion.entry(name.to_string()).or_default())
    }
}

// ------------------------------------------------------------------------------
// Netlist text
// ------------------------------------------------------------------------------

/// One statement with its continuation lines joined, numbered by its first line.
struct Statement {
    line: usize,
    tokens: Vec<String>,
}

impl Statement {
    fn keyword(&self) -> String {
        self.tokens[0].to_ascii_lowercase()
    }
}

fn statements(netlist: &str) -> Result<Vec<Statement>, String> {
    let mut joined: Vec<(usize, String)> = Vec::new();
    for (index, raw) in netlist.lines().enumerate() {
        let text = strip_comment(raw).trim();
        if text.is_empty() || text.starts_with('*') {
            continue;
        }
        match text.strip_prefix('+') {
            Some(rest) => match joined.last_mut() {
                Some((_, statement)) => {
                    statement.push(' ');
                    statement.push_str(rest);
                }
                None => return Err(format!("line {}: continuation with no statement", index + 1)),
            },
            None => joined.push((index + 1, text.to_string())),
        }
    }

    Ok(joined
        .into_iter()
        .map(|(line, text)| Statement { line, tokens: tokens(&text) })
        .filter(|statement| !statement.tokens.is_empty())
        .collect())
}

/// Cuts a `;` comment anywhere and a `$` comment at the start of a word.
fn strip_comment(line: &str) -> &str {
    let bytes = line.as_bytes();
    let end = line.find(';').unwrap_or(line.len());
    let dollar = (0..end)
        .find(|&at| bytes[at] == b'$' && (at == 0 || bytes[at - 1].is_ascii_whitespace()));
    &line[..dollar.unwrap_or(end)]
}

/// Splits on white space, keeping `w = 1u` together as `w=1u`.
fn tokens(text: &str) -> Vec<String> {
    let mut tokens: Vec<String> = Vec::new();
    let mut glue = false;
    for word in text.split_whitespace() {
        match tokens.last_mut() {
            Some(last) if glue || word.starts_with('=') => last.push_str(word),
            _ => tokens.push(word.to_string()),
        }
        glue = word.ends_with('=');
    }
    tokens
}

fn is_parameter(token: &str) -> bool {
    token.contains('=')
}

// ------------------------------------------------------------------------------
// Strikeable nodes
// ------------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Strike {
    pub node: String,
    pub high: bool,
    /// None when the node has no diffusion that can move it off its level.
    pub polarity: Option<Polarity>,
}

/// Strike polarity of each node in `levels` (V), sorted in natural order.
pub fn strikeable(
    diffusions: &BTreeMap<String, Diffusion>,
    levels: &BTreeMap<String, f64>,
    vdd: f64,
) -> Result<Vec<Strike>, String> {
    if !(vdd.is_finite() && vdd > 0.0) {
        return Err(format!("supply of {vdd} V is not a positive voltage"));
    }

    let mut strikes = Vec::with_capacity(levels.len());
    for (node, &level) in levels {
        if !level.is_finite() {
            return Err(format!("level of node {node} is {level}"));
        }
        let Some(diffusion) = diffusions.get(node) else {
            return Err(match diffusions.keys().find(|net| net.eq_ignore_ascii_case(node)) {
                Some(net) => format!("node {node} is not in the netlist, which spells it {net}"),
                None => format!("node {node} is not in the netlist"),
            });
        };

        let high = level > vdd / 2.0;
        let polarity = match (high, diffusion.nmos, diffusion.pmos) {
            (true, true, _) => Some(Polarity::Down),
            (false, _, true) => Some(Polarity::Up),
            _ => None,
        };
        strikes.push(Strike { node: node.clone(), high, polarity });
    }

    strikes.sort_by(|a, b| natural_order(&a.node, &b.node));
    Ok(strikes)
}

/// Orders digit runs by value, so n2 sorts before n10.
fn natural_order(a: &str, b: &str) -> Ordering {
    let (mut left, mut right) = (a, b);
    loop {
        match (split_run(left), split_run(right)) {
            (None, None) => return a.cmp(b),
            (None, Some(_)) => return Ordering::Less,
            (Some(_), None) => return Ordering::Greater,
            (Some((x, x_rest)), Some((y, y_rest))) => {
                let digits = x.as_bytes()[0].is_ascii_digit() && y.as_bytes()[0].is_ascii_digit();
                let order = if digits {
                    let (x, y) = (x.trim_start_matches('0'), y.trim_start_matches('0'));
                    x.len().cmp(&y.len()).then_with(|| x.cmp(y))
                } else {
                    x.to_ascii_lowercase().cmp(&y.to_ascii_lowercase())
                };
                if order != Ordering::Equal {
                    return order;
                }
                left = x_rest;
                right = y_rest;
            }
        }
    }
}

fn split_run(text: &str) -> Option<(&str, &str)> {
    let digit = text.chars().next()?.is_ascii_digit();
    let end = text.find(|c: char| c.is_ascii_digit() != digit).unwrap_or(text.len());
    Some(text.split_at(end))
}

// ------------------------------------------------------------------------------
// Struck nodes of the paper
// ------------------------------------------------------------------------------

// Source: "A Low Area-Overhead and Low Delay Triple-Node-Upset Self-Recoverable
// Design Based on Stacked Transistors", sections III and IV, in the node names of
// crt_tnul_x1 (the paper's Q is qs).

/// Storage node values at D = 0 (section III), all inverted at D = 1.
pub const STORED_AT_ZERO: [(&str, bool); 12] = [
    ("n1",  false),
    ("n2",  true),
    ("n3",  false),
    ("n4",  true),
    ("n5",  false),
    ("n6",  true),
    ("n7",  false),
    ("n8",  true),
    ("n9",  false),
    ("n10", true),
    ("n11", true),
    ("qs",  false),
];

/// Module of each storage and stack node, from the role table of the
/// reconstruction (doc/tnul_reconstruction.rst, section 2).
pub fn module(node: &str) -> Option<u8> {
    const MODULES: [(&str, u8); 24] = [
        ("n1", 1), ("n2", 1), ("n3", 1), ("n4", 1), ("h1", 1), ("h2", 1), ("h3", 1), ("h4", 1),
        ("n5", 2), ("n6", 2), ("n7", 2), ("n8", 2), ("h5", 2), ("h6", 2), ("h7", 2), ("h8", 2),
        ("n9", 3), ("n10", 3), ("n11", 3), ("qs", 3), ("h9", 3), ("h10", 3), ("h11", 3), ("h12", 3),
    ];
    MODULES.iter().find(|(name, _)| *name == node).map(|(_, module)| *module)
}

/// Nodes that section III considers for D = 0.
const CONSIDERED_AT_ZERO: [&str; 15] = [
    "n2", "n3", "n4", "n6", "n7", "n8", "n10", "n11", "qs",
    "h2", "h4", "h6", "h8", "h10", "h12",
];

/// Injections of section IV as stored one, figure and nodes.
const CASES: [(bool, &str, &[&str]); 30] = [
    // single nodes
    (false, "IV, Fig. 8",  &["n2"]),
    (false, "IV, Fig. 8",  &["n3"]),
    (false, "IV, Fig. 8",  &["n4"]),
    (false, "IV, Fig. 8",  &["qs"]),
    (true,  "IV, Fig. 8",  &["n1"]),
    (true,  "IV, Fig. 8",  &["qs"]),

    // node pairs
    (false, "IV, Fig. 9",  &["n2", "n3"]),
    (false, "IV, Fig. 9",  &["n2", "n4"]),
    (false, "IV, Fig. 9",  &["n3", "n4"]),
    (false, "IV, Fig. 9",  &["n6", "n10"]),
    (false, "IV, Fig. 9",  &["n7", "n11"]),
    (false, "IV, Fig. 9",  &["n8", "qs"]),
    (true,  "IV, Fig. 9",  &["n1", "n3"]),
    (true,  "IV, Fig. 9",  &["n1", "n4"]),
    (true,  "IV, Fig. 9",  &["n7", "n11"]),
    (true,  "IV, Fig. 9",  &["n4", "qs"]),

    // node triples
    (false, "IV, Fig. 10", &["n2", "n3", "n4"]),
    (false, "IV, Fig. 10", &["n6", "n7", "n10"]),
    (false, "IV, Fig. 10", &["n6", "n8", "qs"]),
    (false, "IV, Fig. 10", &["n7", "n8", "n11"]),
    (false, "IV, Fig. 10", &["n2", "n6", "n10"]),
    (false, "IV, Fig. 10", &["n3", "n8", "qs"]),
    (true,  "IV, Fig. 10", &["n1", "n3", "n5"]),
    (true,  "IV, Fig. 10", &["n1", "n5", "qs"]),

    // high-impedance nodes
    (false, "IV, Fig. 11", &["h2"]),
    (false, "IV, Fig. 11", &["h4"]),
    (false, "IV, Fig. 11", &["n3", "h4"]),
    (false, "IV, Fig. 11", &["h2", "h4"]),
    (false, "IV, Fig. 11", &["h4", "h8", "h12"]),
    (false, "IV, Fig. 11", &["h6", "h8", "n4"]),
];

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct PaperCase {
    pub stored_one: bool,
    pub nodes: Vec<&'static str>,
    pub section: &'static str,
}

/// Every single, pair and triple injection of the paper.
pub fn paper_cases() -> Vec<PaperCase> {
    CASES
        .iter()
        .map(|&(stored_one, section, nodes)| PaperCase {
            stored_one,
            nodes: nodes.to_vec(),
            section,
        })
        .collect()
}

/// Every node the paper strikes or considers in a state, with its stated direction.
pub fn paper_struck(stored_one: bool) -> Vec<(&'static str, Option<Polarity>)> {
    let mut nodes: Vec<&'static str> = CASES
        .iter()
        .filter(|case| case.0 == stored_one)
        .flat_map(|case| case.2.iter().copied())
        .collect();
    if !stored_one {
        nodes.extend(CONSIDERED_AT_ZERO);
    }
    nodes.sort_by(|a, b| natural_order(a, b));
    nodes.dedup();

    nodes.into_iter().map(|node| (node, paper_direction(node, stored_one))).collect()
}

/// The paper's level of a storage node in a stored state, none for other nodes.
pub fn stored_level(node: &str, stored_one: bool) -> Option<bool> {
    STORED_AT_ZERO.iter().find(|(name, _)| *name == node).map(|&(_, high_at_zero)| high_at_zero != stored_one)
}

/// A storage node at 1 is struck down and one at 0 up; h nodes have no stated direction.
fn paper_direction(node: &str, stored_one: bool) -> Option<Polarity> {
    let &(_, high_at_zero) = STORED_AT_ZERO.iter().find(|(name, _)| *name == node)?;
    Some(if high_at_zero != stored_one { Polarity::Down } else { Polarity::Up })
}

// ------------------------------------------------------------------------------
// Comparison
// ------------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum DifferenceKind {
    /// named by the paper, but the rule finds no diffusion to strike
    NotStrikeable,
    /// named by the paper with the opposite direction
    Direction { paper: Polarity, derived: Polarity },
    /// strikeable, but not named by the paper in this state
    Unlisted(Polarity),
    /// named by the paper, but no level was given for it
    NotEvaluated,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Difference {
    pub stored_one: bool,
    pub node: String,
    pub kind: DifferenceKind,
}

impl fmt::Display for Difference {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "D = {}  {:<4} ", u8::from(self.stored_one), self.node)?;
        match self.kind {
            DifferenceKind::NotStrikeable => {
                write!(f, "struck in the paper, not strikeable by the rule")
            }
            DifferenceKind::Direction { paper, derived } => {
                write!(f, "struck {paper:?} in the paper, {derived:?} by the rule")
            }
            DifferenceKind::Unlisted(derived) => {
                write!(f, "strikeable {derived:?} by the rule, not struck in the paper")
            }
            DifferenceKind::NotEvaluated => write!(f, "struck in the paper, no level given"),
        }
    }
}

/// Differences between derived strikes and the paper's struck nodes for one state.
pub fn compare(derived: &[Strike], stored_one: bool) -> Vec<Difference> {
    let paper = paper_struck(stored_one);
    let mut differences = Vec::new();

    // paper nodes
    for &(node, stated) in &paper {
        let kind = match derived.iter().find(|strike| strike.node == node) {
            None => Some(DifferenceKind::NotEvaluated),
            Some(Strike { polarity: None, .. }) => Some(DifferenceKind::NotStrikeable),
            Some(Strike { polarity: Some(found), .. }) => match stated {
                Some(paper) if paper != *found => {
                    Some(DifferenceKind::Direction { paper, derived: *found })
                }
                _ => None,
            },
        };
        if let Some(kind) = kind {
            differences.push(Difference { stored_one, node: node.to_string(), kind });
        }
    }

    // nodes the paper leaves out
    for strike in derived {
        if let Some(found) = strike.polarity {
            if !paper.iter().any(|(node, _)| *node == strike.node) {
                differences.push(Difference {
                    stored_one,
                    node: strike.node.clone(),
                    kind: DifferenceKind::Unlisted(found),
                });
            }
        }
    }

    differences.sort_by(|a, b| natural_order(&a.node, &b.node));
    differences
}

// ------------------------------------------------------------------------------
// Tests
// ------------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    const VDD: f64 = 1.2;

    const INVERTER: &str = "\
.subckt inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
MN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends inv
";

    const STACK: &str = "\
.subckt stack a b y VSS sub
XN1 y   a mid sub sg13_lv_nmos w=1u l=0.13u
XN2 mid b VSS sub sg13_hv_nmos w=1u l=0.45u
.ends stack
";

    fn levels(pairs: &[(&str, f64)]) -> BTreeMap<String, f64> {
        pairs.iter().map(|&(node, level)| (node.to_string(), level)).collect()
    }

    fn strike(netlist: &str, cell: &str, node: &str, level: f64) -> Strike {
        let nets = diffusions(netlist, cell).unwrap();
        strikeable(&nets, &levels(&[(node, level)]), VDD).unwrap().remove(0)
    }

    fn error(netlist: &str, cell: &str) -> String {
        diffusions(netlist, cell).unwrap_err()
    }

    const NMOS_ONLY: Diffusion = Diffusion { nmos: true,  pmos: false };
    const PMOS_ONLY: Diffusion = Diffusion { nmos: false, pmos: true  };
    const BOTH:      Diffusion = Diffusion { nmos: true,  pmos: true  };
    const NEITHER:   Diffusion = Diffusion { nmos: false, pmos: false };

    // parsing

    #[test]
    fn inverter_drains_and_sources() {
        let nets = diffusions(INVERTER, "inv").unwrap();
        assert_eq!(nets["Y"], BOTH);
        assert_eq!(nets["A"], NEITHER);
        assert_eq!(nets["VDD"], PMOS_ONLY);
        assert_eq!(nets["VSS"], NMOS_ONLY);
    }

    #[test]
    fn gate_loads_name_each_device_and_type() {
        let loads = gate_loads(INVERTER, "inv").unwrap();
        assert_eq!(loads["A"].len(), 2);
        assert_eq!(loads["A"].iter().filter(|(_, pmos)| *pmos).count(), 1);
        assert!(!loads.contains_key("Y"));
    }

    #[test]
    fn stack_gates_and_bulk_are_not_diffusion() {
        let nets = diffusions(STACK, "stack").unwrap();
        for node in ["y", "mid", "VSS"] {
            assert_eq!(nets[node], NMOS_ONLY, "{node}");
        }
        for node in ["a", "b", "sub"] {
            assert_eq!(nets[node], NEITHER, "{node}");
        }
    }

    #[test]
    fn continuation_lines_and_comments() {
        let netlist = "\
* title
.SUBCKT Inv A Y VDD VSS $ ports
XP Y A
* comment inside a statement
+ VDD VDD SG13_LV_PMOS
+ w = 1u l=0.13u ; trailing
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ trailing
.ENDS
";
        let nets = diffusions(netlist, "inv").unwrap();
        assert_eq!(nets.len(), 4);
        assert_eq!(nets["Y"], BOTH);
        assert_eq!(nets["VDD"], PMOS_ONLY);
    }

    #[test]
    fn extracted_form_with_wiring_capacitors() {
        let netlist = "\
* crt_ce2_x1, extracted by Magic
.subckt crt_ce2_x1 A B Y VDD VSS
X0 Y x VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.19565p ps=1.53u w=1.12u l=0.13u pre_layout=0
X4 VDD Y x VDD sg13_lv_pmos ad=0.19565p pd=1.53u as=0.19565p ps=1.53u w=0.15u l=0.5u pre_layout=0
X6 x B n1 VSS sg13_lv_nmos ad=0.13105p pd=1.15u as=0.1295p ps=1.09u w=0.74u l=0.13u pre_layout=0
Cw0 A B 1.6544e-16
Cw18 n1 x 6.28e-18
.ends crt_ce2_x1
";
        let nets = diffusions(netlist, "crt_ce2_x1").unwrap();
        assert_eq!(nets["x"], BOTH);
        assert_eq!(nets["n1"], NMOS_ONLY);
        assert_eq!(nets["A"], NEITHER);
        assert_eq!(nets["B"], NEITHER);
    }

    // levels

    #[test]
    fn half_supply_splits_levels() {
        let above = strike(INVERTER, "inv", "Y", VDD / 2.0 + 1e-6);
        let at = strike(INVERTER, "inv", "Y", VDD / 2.0);
        assert!(above.high);
        assert!(!at.high);
    }

    #[test]
    fn wrong_diffusion_is_not_strikeable() {
        assert_eq!(strike(INVERTER, "inv", "VDD", VDD).polarity, None);
        assert_eq!(strike(STACK, "stack", "mid", 0.0).polarity, None);
    }

    #[test]
    fn both_types_follow_level() {
        assert_eq!(strike(INVERTER, "inv", "Y", VDD).polarity, Some(Polarity::Down));
        assert_eq!(strike(INVERTER, "inv", "Y", 0.0).polarity, Some(Polarity::Up));
    }

    #[test]
    fn nodes_sort_in_natural_order() {
        let mut nodes = vec!["n10", "h12", "qs", "n2", "h1", "Q", "n1"];
        nodes.sort_by(|a, b| natural_order(a, b));
        assert_eq!(nodes, ["h1", "h12", "n1", "n2", "n10", "Q", "qs"]);
    }

    // errors

    #[test]
    fn missing_cell_fails() {
        assert!(error(INVERTER, "nand2").contains("nand2"));
    }

    #[test]
    fn missing_ends_fails() {
        let open = INVERTER.replace(".ends inv", "");
        assert!(error(&open, "inv").contains(".ends"));
    }

    #[test]
    fn subcircuit_instance_fails() {
        let nested = INVERTER.replace("MN Y A VSS VSS sg13_lv_nmos", "XB Y A VSS VSS nokit_buf");
        assert!(error(&nested, "inv").contains("nokit_buf"));
    }

    #[test]
    fn no_devices_fails() {
        let empty = ".subckt cap A B\nC1 A B 1f\n.ends\n";
        assert!(error(empty, "cap").contains("no MOS"));
    }

    #[test]
    fn too_few_terminals_fails() {
        let short = INVERTER.replace("XP Y A VDD VDD", "XP Y A VDD");
        assert!(error(&short, "inv").contains("3 terminals"));
    }

    #[test]
    fn case_clash_fails() {
        let clash = INVERTER.replace("MN Y A", "MN y A");
        let message = error(&clash, "inv");
        assert!(message.contains("Y") && message.contains("y"), "{message}");
    }

    #[test]
    fn unknown_node_level_fails() {
        let nets = diffusions(INVERTER, "inv").unwrap();
        assert!(strikeable(&nets, &levels(&[("Z", 0.0)]), VDD).is_err());
        assert!(strikeable(&nets, &levels(&[("y", 0.0)]), VDD).unwrap_err().contains("Y"));
    }

    #[test]
    fn bad_level_or_supply_fails() {
        let nets = diffusions(INVERTER, "inv").unwrap();
        assert!(strikeable(&nets, &levels(&[("Y", f64::NAN)]), VDD).is_err());
        assert!(strikeable(&nets, &levels(&[("Y", f64::INFINITY)]), VDD).is_err());
        assert!(strikeable(&nets, &levels(&[("Y", 0.0)]), 0.0).is_err());
    }

    // paper

    #[test]
    fn paper_sets_and_directions() {
        let zero = paper_struck(false);
        assert_eq!(zero.len(), 15);
        assert!(zero.contains(&("n4", Some(Polarity::Down))));
        assert!(zero.contains(&("qs", Some(Polarity::Up))));
        assert!(zero.contains(&("h10", None)));

        let one: Vec<&str> = paper_struck(true).iter().map(|(node, _)| *node).collect();
        assert_eq!(one, ["n1", "n3", "n4", "n5", "n7", "n11", "qs"]);
        assert_eq!(paper_direction("n4", true), Some(Polarity::Up));
    }

    #[test]
    fn compare_reports_each_kind() {
        use Polarity::{Down, Up};
        let derived = [
            Strike { node: "n1".into(), high: true,  polarity: None },
            Strike { node: "n3".into(), high: false, polarity: Some(Up) },
            Strike { node: "n8".into(), high: false, polarity: Some(Up) },
        ];
        let differences = compare(&derived, true);
        let kind = |node: &str| differences.iter().find(|d| d.node == node).map(|d| d.kind);
        assert_eq!(differences.len(), 8);
        assert_eq!(kind("n1"), Some(DifferenceKind::NotStrikeable));
        assert_eq!(kind("n3"), Some(DifferenceKind::Direction { paper: Down, derived: Up }));
        assert_eq!(kind("n4"), Some(DifferenceKind::NotEvaluated));
        assert_eq!(kind("n8"), Some(DifferenceKind::Unlisted(Up)));
        let line = "D = 1  n3   struck Down in the paper, Up by the rule";
        assert_eq!(differences[1].to_string(), line);
    }

    // crt_tnul_x1

    fn tnul() -> BTreeMap<String, Diffusion> {
        let path = Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("../../cells/crt_tnul_x1/crt_tnul_x1.spice");
        let text = std::fs::read_to_string(&path)
            .unwrap_or_else(|e| panic!("{}: {e}", path.display()));
        diffusions(&text, "crt_tnul_x1").unwrap()
    }

    fn tnul_storage(stored_one: bool) -> Vec<(String, Option<Polarity>)> {
        let low_at_zero = ["n1", "n5", "n9", "qs", "n3", "n7"];
        let nodes = ["n1", "n2", "n3", "n4", "n5", "n6", "n7", "n8", "n9", "n10", "n11", "qs"];
        let levels = nodes
            .iter()
            .map(|node| {
                let high = low_at_zero.contains(node) == stored_one;
                (node.to_string(), if high { VDD } else { 0.0 })
            })
            .collect();
        strikeable(&tnul(), &levels, VDD)
            .unwrap()
            .into_iter()
            .map(|strike| (strike.node, strike.polarity))
            .collect()
    }

    fn expected(list: &[(&str, Option<Polarity>)]) -> Vec<(String, Option<Polarity>)> {
        list.iter().map(|&(node, polarity)| (node.to_string(), polarity)).collect()
    }

    #[test]
    fn tnul_storage_nodes_at_d0() {
        use Polarity::{Down, Up};
        let want = expected(&[
            ("n1",  None),       ("n2",  Some(Down)), ("n3",  Some(Up)),
            ("n4",  Some(Down)), ("n5",  None),       ("n6",  Some(Down)),
            ("n7",  Some(Up)),   ("n8",  Some(Down)), ("n9",  None),
            ("n10", Some(Down)), ("n11", Some(Down)), ("qs",  Some(Up)),
        ]);
        assert_eq!(tnul_storage(false), want);
    }

    #[test]
    fn tnul_storage_nodes_at_d1() {
        use Polarity::{Down, Up};
        let want = expected(&[
            ("n1",  Some(Down)), ("n2",  None),       ("n3",  Some(Down)),
            ("n4",  Some(Up)),   ("n5",  Some(Down)), ("n6",  None),
            ("n7",  Some(Down)), ("n8",  Some(Up)),   ("n9",  Some(Down)),
            ("n10", None),       ("n11", Some(Up)),   ("qs",  Some(Down)),
        ]);
        assert_eq!(tnul_storage(true), want);
    }
}
