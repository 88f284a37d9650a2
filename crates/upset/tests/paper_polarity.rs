// ==============================================================================
// paper_polarity.rs  strikeable nodes of crt_tnul_x1 against the paper
// ==============================================================================

// These run ngspice on the circuit source, so `make strike-check` runs them with
// --ignored. The differences below are the ones the reconstruction document
// explains, and a change in any of them fails the test until both are updated.

use std::path::{Path, PathBuf};

use spice::corner::{read_corners, write_header};
use spice::runner;
use upset::cases::{self, Bench, CELL};
use upset::polarity::{self, Difference, DifferenceKind};
use upset::strike::Polarity;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap()
}

fn pdk() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is not set")).join("ihp-sg13g2")
}

// ------------------------------------------------------------------------------
// Nets of the cell
// ------------------------------------------------------------------------------

/// Stack nodes of the paper, beside its storage nodes (cases::TNUL).
const PAPER_STACK: [&str; 12] = ["h1", "h2", "h3", "h4", "h5", "h6", "h7", "h8", "h9", "h10", "h11", "h12"];

/// Nets that the project adds to the paper's latch.
const PROJECT_NODES: [(&str, &str); 18] = [
    ("clk1", "rail 1 phase"),
    ("nck1", "rail 1 phase"),
    ("clk2", "rail 2 phase"),
    ("nck2", "rail 2 phase"),
    ("dn",   "inverted data"),
    ("mq",   "middle of the series write path to qs"),
    ("m4",   "middle of the series write path to n4"),
    ("w1",   "middle of the series write path to n1"),
    ("w2",   "middle of the series write path to n5"),
    ("w3",   "middle of the series write path to n9"),
    ("w4",   "middle of the series write path to n2"),
    ("w5",   "middle of the series write path to n6"),
    ("w6",   "middle of the series write path to n10"),
    ("k1p",  "inner node of the clocked element of module one"),
    ("k1n",  "inner node of the clocked element of module one"),
    ("k3p",  "inner node of the clocked element of module three"),
    ("k3n",  "inner node of the clocked element of module three"),
    ("qn",   "inner node of the output pair"),
];

fn paper_node(node: &str) -> bool {
    cases::TNUL.storage_nodes().contains(&node) || PAPER_STACK.contains(&node)
}

fn project_node(node: &str) -> bool {
    PROJECT_NODES.iter().any(|(name, _)| *name == node)
}

// ------------------------------------------------------------------------------
// Expected differences, the same at both corners
// ------------------------------------------------------------------------------

/// Differences on the paper's own nodes, by stored value.
const PAPER_DIFFERENCES: &[(bool, &[&str])] = &[
    (false, &[
        "D = 0  h2   struck in the paper, not strikeable by the rule",
        "D = 0  h3   strikeable Down by the rule, not struck in the paper",
        "D = 0  h6   struck in the paper, not strikeable by the rule",
        "D = 0  h7   strikeable Down by the rule, not struck in the paper",
        "D = 0  h10  struck in the paper, not strikeable by the rule",
        "D = 0  h11  strikeable Down by the rule, not struck in the paper",
    ]),
    (true, &[
        "D = 1  h3   strikeable Down by the rule, not struck in the paper",
        "D = 1  h4   strikeable Down by the rule, not struck in the paper",
        "D = 1  h7   strikeable Down by the rule, not struck in the paper",
        "D = 1  h8   strikeable Down by the rule, not struck in the paper",
        "D = 1  h11  strikeable Up by the rule, not struck in the paper",
        "D = 1  h12  strikeable Down by the rule, not struck in the paper",
        "D = 1  n8   strikeable Up by the rule, not struck in the paper",
        "D = 1  n9   strikeable Down by the rule, not struck in the paper",
    ]),
];

/// Strikeable project nets, by stored value. The middle nodes w1 to w6 stand
/// low after the write in both states and carry NMOS diffusion alone, so none
/// of them is strikeable.
const PROJECT_STRIKES: &[(bool, &[&str])] = &[
    (false, &[
        "D = 0  clk1 strikeable Up by the rule, not struck in the paper",
        "D = 0  clk2 strikeable Up by the rule, not struck in the paper",
        "D = 0  dn   strikeable Up by the rule, not struck in the paper",
        "D = 0  k1n  strikeable Down by the rule, not struck in the paper",
        "D = 0  k3p  strikeable Up by the rule, not struck in the paper",
        "D = 0  m4   strikeable Down by the rule, not struck in the paper",
        "D = 0  mq   strikeable Up by the rule, not struck in the paper",
        "D = 0  nck1 strikeable Down by the rule, not struck in the paper",
        "D = 0  nck2 strikeable Down by the rule, not struck in the paper",
        "D = 0  qn   strikeable Down by the rule, not struck in the paper",
    ]),
    (true, &[
        "D = 1  clk1 strikeable Up by the rule, not struck in the paper",
        "D = 1  clk2 strikeable Up by the rule, not struck in the paper",
        "D = 1  dn   strikeable Down by the rule, not struck in the paper",
        "D = 1  k1p  strikeable Up by the rule, not struck in the paper",
        "D = 1  k3n  strikeable Down by the rule, not struck in the paper",
        "D = 1  m4   strikeable Up by the rule, not struck in the paper",
        "D = 1  mq   strikeable Down by the rule, not struck in the paper",
        "D = 1  nck1 strikeable Down by the rule, not struck in the paper",
        "D = 1  nck2 strikeable Down by the rule, not struck in the paper",
        "D = 1  qn   strikeable Up by the rule, not struck in the paper",
    ]),
];

fn lines(table: &[(bool, &[&str])], stored_one: bool) -> Vec<String> {
    table.iter().find(|(one, _)| *one == stored_one).map(|(_, lines)| lines.iter().map(|l| l.to_string()).collect()).unwrap_or_default()
}

// ------------------------------------------------------------------------------
// Sorting of the differences
// ------------------------------------------------------------------------------

/// Paper differences, project differences and those on nets of neither kind.
fn sort(differences: &[Difference]) -> [Vec<String>; 3] {
    let mut sorted = [Vec::new(), Vec::new(), Vec::new()];
    for difference in differences {
        let index = if paper_node(&difference.node) {
            0
        } else if project_node(&difference.node) {
            1
        } else {
            2
        };
        sorted[index].push(difference.to_string());
    }
    sorted
}

fn unlisted(node: &str) -> Difference {
    Difference { stored_one: false, node: node.to_string(), kind: DifferenceKind::Unlisted(Polarity::Down) }
}

#[test]
fn differences_are_sorted_by_the_kind_of_net() {
    let [paper, project, unknown] = sort(&[unlisted("h3"), unlisted("w4"), unlisted("clk"), unlisted("qs"), unlisted("nck2")]);
    assert_eq!(paper.len(), 2);
    assert_eq!(project.len(), 2);
    assert_eq!(unknown, vec![unlisted("clk").to_string()]);
}

#[test]
fn every_net_of_the_schematic_is_the_paper_s_or_the_project_s() {
    let text = std::fs::read_to_string(root().join(format!("cells/{CELL}/{CELL}.spice"))).unwrap();
    let nets = cases::inner_nets(&text, cases::CELL).unwrap();
    let unknown: Vec<&String> = nets.iter().filter(|net| !paper_node(net) && !project_node(net)).collect();
    assert!(unknown.is_empty(), "nets of neither the paper nor the project: {unknown:?}");
    let absent: Vec<&str> = PROJECT_NODES.iter().map(|(name, _)| *name).filter(|name| !nets.iter().any(|net| net == name)).collect();
    assert!(absent.is_empty(), "project nets that the schematic no longer has: {absent:?}");
    assert!(PROJECT_NODES.iter().all(|(name, _)| !paper_node(name)));
}

// ------------------------------------------------------------------------------
// Derived strikes
// ------------------------------------------------------------------------------

#[test]
#[ignore]
fn schematic_strikes_match_the_paper_lists() {
    let root = root();
    let netlist = root.join(format!("cells/{CELL}/{CELL}.spice"));
    let text = std::fs::read_to_string(&netlist).unwrap();
    let corners = read_corners(&root.join("signoff/crest.limits.toml")).unwrap();
    assert_eq!(corners.len(), 2, "the test expects a typical and a slow corner");

    let mut failures = Vec::new();
    for corner in &corners {
        let runs = root.join("build/runs/paper_polarity").join(&corner.name);
        let header = runs.join("header.spice");
        write_header(corner, &pdk(), &header).unwrap();
        let bench = Bench {
            template: std::fs::read_to_string(root.join("benches/paper.sp")).unwrap(),
            header,
            netlist: netlist.clone(),
            vdd: corner.vdd,
            runs,
            spiceinit: runner::spiceinit(&pdk()),
        };
        let derived = cases::derived_strikes(&bench, cases::TNUL, &text, 2).unwrap();

        for (stored_one, (levels, strikes)) in [false, true].into_iter().zip(&derived) {
            let differences = polarity::compare(strikes, stored_one);
            let [paper, project, unknown] = sort(&differences);
            let state = format!("{} D = {}", corner.name, u8::from(stored_one));
            println!("{state}, the paper's nodes");
            for line in &paper {
                println!("  {line}");
            }
            println!("{state}, the project's nets");
            for (name, role) in PROJECT_NODES {
                let sense = match strikes.iter().find(|s| s.node == name).map(|s| s.polarity) {
                    Some(Some(polarity)) => format!("strikeable {polarity:?}"),
                    Some(None) => "not strikeable".to_string(),
                    None => "no level".to_string(),
                };
                let level = levels.get(name).map_or("-".to_string(), |v| format!("{v:.3} V"));
                println!("  {name:<5} {level:>9}  {sense:<15} {role}");
            }

            // the paper's storage nodes must come out exactly as the paper strikes them
            for difference in &differences {
                let storage = cases::TNUL.storage_nodes().contains(&difference.node.as_str());
                let against_paper = !matches!(difference.kind, DifferenceKind::Unlisted(_));
                if storage && against_paper {
                    failures.push(format!("{}: {difference}", corner.name));
                }
            }

            if !unknown.is_empty() {
                failures.push(format!("{state}: strikeable nets of neither the paper nor the project\n    {}", unknown.join("\n    ")));
            }
            for (found, expected, what) in [
                (&paper, lines(PAPER_DIFFERENCES, stored_one), "paper differences"),
                (&project, lines(PROJECT_STRIKES, stored_one), "strikeable project nets"),
            ] {
                if *found != expected {
                    failures.push(format!("{state}: {what} are\n    {}\n  and the document lists\n    {}", found.join("\n    "), expected.join("\n    ")));
                }
            }
            for (name, _) in PROJECT_NODES {
                if !levels.contains_key(name) {
                    failures.push(format!("{state}: project net {name} has no level"));
                }
            }
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}
