// ==============================================================================
// paper_polarity.rs  strikeable nodes of crt_tnul_x1 against the paper
// ==============================================================================

// These run ngspice on the circuit source, so `make strike-check` runs them with
// --ignored. The differences below are the ones the reconstruction document
// explains, and a change in any of them fails the test until both are updated.

use std::path::{Path, PathBuf};

use ::char::corner::read_corners;
use ::char::polarity::{self, DifferenceKind};
use ::char::runner;
use ::char::upset::{self, Bench, CELL};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap()
}

fn pdk() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is not set")).join("ihp-sg13g2")
}

/// Differences that the reconstruction document explains, by stored value. They are
/// the same at both corners.
const EXPECTED: &[(bool, &[&str])] = &[
    (false, &[
        "D = 0  clk  strikeable Up by the rule, not struck in the paper",
        "D = 0  dn   strikeable Up by the rule, not struck in the paper",
        "D = 0  h2   struck in the paper, not strikeable by the rule",
        "D = 0  h3   strikeable Down by the rule, not struck in the paper",
        "D = 0  h6   struck in the paper, not strikeable by the rule",
        "D = 0  h7   strikeable Down by the rule, not struck in the paper",
        "D = 0  h10  struck in the paper, not strikeable by the rule",
        "D = 0  h11  strikeable Down by the rule, not struck in the paper",
        "D = 0  k1n  strikeable Down by the rule, not struck in the paper",
        "D = 0  k3p  strikeable Up by the rule, not struck in the paper",
        "D = 0  nck  strikeable Down by the rule, not struck in the paper",
        "D = 0  qn   strikeable Down by the rule, not struck in the paper",
    ]),
    (true, &[
        "D = 1  clk  strikeable Up by the rule, not struck in the paper",
        "D = 1  dn   strikeable Down by the rule, not struck in the paper",
        "D = 1  h3   strikeable Down by the rule, not struck in the paper",
        "D = 1  h4   strikeable Down by the rule, not struck in the paper",
        "D = 1  h7   strikeable Down by the rule, not struck in the paper",
        "D = 1  h8   strikeable Down by the rule, not struck in the paper",
        "D = 1  h11  strikeable Up by the rule, not struck in the paper",
        "D = 1  h12  strikeable Down by the rule, not struck in the paper",
        "D = 1  k1p  strikeable Up by the rule, not struck in the paper",
        "D = 1  k3n  strikeable Down by the rule, not struck in the paper",
        "D = 1  n8   strikeable Up by the rule, not struck in the paper",
        "D = 1  n9   strikeable Down by the rule, not struck in the paper",
        "D = 1  nck  strikeable Down by the rule, not struck in the paper",
        "D = 1  qn   strikeable Up by the rule, not struck in the paper",
    ]),
];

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
        Bench::write_header(corner, &pdk(), &header).unwrap();
        let bench = Bench {
            template: std::fs::read_to_string(root.join("benches/paper.sp")).unwrap(),
            header,
            netlist: netlist.clone(),
            vdd: corner.vdd,
            runs,
            spiceinit: runner::spiceinit(&pdk()),
        };
        let derived = upset::derived_strikes(&bench, &text, 2).unwrap();

        for (stored_one, (_, strikes)) in [false, true].into_iter().zip(&derived) {
            let differences = polarity::compare(strikes, stored_one);
            println!("{} D = {}", corner.name, u8::from(stored_one));
            for difference in &differences {
                println!("  {difference}");
            }

            // the paper's storage nodes must come out exactly as the paper strikes them
            for difference in &differences {
                let storage = upset::STORAGE.contains(&difference.node.as_str());
                let against_paper = !matches!(difference.kind, DifferenceKind::Unlisted(_));
                if storage && against_paper {
                    failures.push(format!("{}: {difference}", corner.name));
                }
            }

            let found: Vec<String> = differences.iter().map(|d| d.to_string()).collect();
            let expected = EXPECTED
                .iter()
                .find(|(one, _)| *one == stored_one)
                .map(|(_, lines)| lines.iter().map(|l| l.to_string()).collect::<Vec<_>>())
                .unwrap_or_default();
            if found != expected {
                failures.push(format!("{} D = {}: differences are\n    {}\n  and the document lists\n    {}", corner.name, u8::from(stored_one), found.join("\n    "), expected.join("\n    ")));
            }
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}
