// ==============================================================================
// restart.rs  restarted strike cases against full runs
// ==============================================================================

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use spice::corner::at_corner;
use spice::runner;
use upset::cases::{self, Bench, Case, Outcome, Start};
use upset::strike::{Polarity, Shape};

const CORNER: &str = "typ_1p20V_25C";
const NETLIST_VARIABLE: &str = "CREST_INJECT_NETLIST";
const NETLIST_DEFAULT: &str = "build/extracted/crt_tnul_x1.spice";

/// Largest difference of a level at the check or a struck node's extreme
/// between a restarted case and its full run.
const AGREEMENT: f64 = 10e-3;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap()
}

// ------------------------------------------------------------------------------
// Comparison
// ------------------------------------------------------------------------------

/// The measures that a restarted and a full run both print at and after the
/// strike, with the largest difference, or an error when one lacks a measure
/// that the other has or they differ by more than `limit`.
fn compare(full: &BTreeMap<String, f64>, restarted: &BTreeMap<String, f64>, limit: f64) -> Result<(String, f64), String> {
    let after = |values: &BTreeMap<String, f64>| -> Vec<String> { values.keys().filter(|k| k.starts_with("a_") || k.starts_with("x_")).cloned().collect() };
    let (names, others) = (after(full), after(restarted));
    if names.is_empty() {
        return Err("no measure after the strike".into());
    }
    if names != others {
        return Err(format!("the runs print different measures: {names:?} against {others:?}"));
    }
    let mut largest = (String::new(), -1.0);
    for name in names {
        let difference = (full[&name] - restarted[&name]).abs();
        if !difference.is_finite() {
            return Err(format!("{name} is not finite"));
        }
        if difference > largest.1 {
            largest = (name, difference);
        }
    }
    if largest.1 > limit {
        return Err(format!("{} differs by {:.1} mV", largest.0, largest.1 * 1e3));
    }
    Ok(largest)
}

fn values(entries: &[(&str, f64)]) -> BTreeMap<String, f64> {
    entries.iter().map(|(name, value)| (name.to_string(), *value)).collect()
}

#[test]
fn agreement_holds_just_inside_the_limit_and_fails_just_past_it() {
    let full = values(&[("a_n1", 0.0), ("a_n2", 1.2), ("x_n2", 0.3), ("b_n2", 1.2)]);
    let inside = values(&[("a_n1", 0.0099), ("a_n2", 1.2), ("x_n2", 0.3)]);
    assert_eq!(compare(&full, &inside, AGREEMENT).unwrap().0, "a_n1");
    let past = values(&[("a_n1", 0.0), ("a_n2", 1.2), ("x_n2", 0.3101)]);
    assert!(compare(&full, &past, AGREEMENT).unwrap_err().contains("x_n2"));
    assert!(compare(&past, &full, AGREEMENT).unwrap_err().contains("x_n2"));
}

#[test]
fn largest_difference_is_found_in_either_order() {
    let full = values(&[("a_n1", 0.0), ("a_n2", 1.2)]);
    let first = values(&[("a_n1", 0.005), ("a_n2", 1.198)]);
    let second = values(&[("a_n1", 0.002), ("a_n2", 1.195)]);
    assert_eq!(compare(&full, &first, AGREEMENT).unwrap().0, "a_n1");
    assert_eq!(compare(&full, &second, AGREEMENT).unwrap().0, "a_n2");
}

#[test]
fn missing_or_garbled_measures_fail() {
    let full = values(&[("a_n1", 0.0), ("a_n2", 1.2)]);
    assert!(compare(&full, &values(&[("a_n1", 0.0)]), AGREEMENT).is_err());
    assert!(compare(&values(&[("b_n1", 0.0)]), &values(&[("b_n1", 0.0)]), AGREEMENT).is_err());
    assert!(compare(&full, &values(&[("a_n1", f64::NAN), ("a_n2", 1.2)]), AGREEMENT).is_err());
}

// ------------------------------------------------------------------------------
// Runs
// ------------------------------------------------------------------------------

fn case(name: &str, stored_one: bool, hits: &[(&str, Polarity)], shape: Shape, charge: f64) -> Case {
    Case::new(name, stored_one, hits, shape, charge)
}

/// A single, a pair and the paper's first triple, with both shapes and both
/// stored values, each from both starts, restarted and in full.
#[test]
#[ignore]
fn restarted_cases_end_as_their_full_runs() {
    let root = root();
    let netlist = root.join(std::env::var(NETLIST_VARIABLE).unwrap_or_else(|_| NETLIST_DEFAULT.to_string()));
    assert!(netlist.is_file(), "{} is missing: run make extract, or set {NETLIST_VARIABLE}", netlist.display());
    let pdk = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is not set")).join("ihp-sg13g2");
    let runs = root.join("build/runs/restart");
    let (corner, runs, header) = at_corner(&root.join("signoff/crest.limits.toml"), Some(CORNER), &runs, &pdk).unwrap();
    let bench = Bench {
        template: std::fs::read_to_string(root.join("benches/paper.sp")).unwrap(),
        header,
        netlist,
        vdd: corner.vdd,
        runs,
        spiceinit: runner::spiceinit(&pdk),
    };
    let restart = std::fs::read_to_string(root.join("benches/inject.sp")).unwrap();

    let cases = [
        case("n3", false, &[("n3", Polarity::Up)], Shape::Short, 9.9e-15),
        case("n1_n4", true, &[("n1", Polarity::Down), ("n4", Polarity::Up)], Shape::Long, 84e-15),
        case("n2n3n4", false, &[("n2", Polarity::Down), ("n3", Polarity::Up), ("n4", Polarity::Down)], Shape::Long, 84e-15),
        case("qs", true, &[("qs", Polarity::Down)], Shape::Short, 9.9e-15),
    ];
    let full = bench.run_both(&cases, 4).unwrap();
    let chunks = bench.chunks(cases::TNUL, 4).unwrap();
    let restarted_cases: Vec<Case> = full.iter().map(|o| Case { name: format!("{}_restarted", o.case.name), nodesets: BTreeMap::new(), ..o.case.clone() }).collect();
    let restarted = bench.run_restarted(&restart, &restarted_cases, &chunks, 4).unwrap();

    let mut failures = Vec::new();
    let mut cpu = [0.0, 0.0];
    for (full, restarted) in full.iter().zip(&restarted) {
        let verdicts = |o: &Outcome| (o.judgement.recovered, o.judgement.sides_kept, o.judgement.flipped.clone());
        let result = compare(&full.values, &restarted.values, AGREEMENT);
        println!(
            "{:<24} {:<7} full {:<5} restarted {:<5} {:>6.2} s against {:>5.2} s of CPU, {}",
            full.case.name,
            full.case.start.name(),
            full.judgement.recovered,
            restarted.judgement.recovered,
            full.cpu_seconds,
            restarted.cpu_seconds,
            match &result {
                Ok((name, difference)) => format!("largest difference {name} {:.2} mV", difference * 1e3),
                Err(error) => error.clone(),
            }
        );
        cpu[0] += full.cpu_seconds;
        cpu[1] += restarted.cpu_seconds;
        if let Err(error) = result {
            failures.push(format!("{}: {error}", full.case.name));
        }
        if verdicts(full) != verdicts(restarted) {
            failures.push(format!("{}: the verdicts differ", full.case.name));
        }
    }
    assert!(full.iter().any(|o| o.case.start == Start::Held));
    println!("{} cases, {:.1} s of CPU in full, {:.1} s restarted", full.len(), cpu[0], cpu[1]);
    assert!(failures.is_empty(), "{failures:#?}");
}
