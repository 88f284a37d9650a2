// ==============================================================================
// flip_second_method.rs  flip charge of n3 against a forced ramp
// ==============================================================================

use std::path::{Path, PathBuf};

use spice::corner::at_corner;
use spice::runner::{self, Job};
use upset::cases::{self, Bench, Case};
use upset::strike::{Outcome, Polarity, Shape};

// ------------------------------------------------------------------------------
// Target
// ------------------------------------------------------------------------------

const CORNER:     &str     = "typ_1p20V_25C";
const NODE:       &str     = "n3";
const STORED_ONE: bool     = false;
const POLARITY:   Polarity = Polarity::Up;
const SHAPE:      Shape    = Shape::Short;

/// Largest factor between the flip charge and the estimate, either way round.
/// The estimate is expected 5% to 20% low, so 1.35 leaves room for that and
/// still fails a factor of 2 in either direction.
const AGREEMENT: f64 = 1.35;

/// Ramp and hold are cut into steps of this many seconds, so that every step is a
/// breakpoint of the forcing source.
const FORCE_STEP: f64 = 0.1e-12;

const SWITCH_LEAD:  f64 = 20e-15;
const SWITCH_RISE:  f64 = 10e-15;
const LEVEL_SLACK:  f64 = 1e-3;

const NETLIST_VARIABLE: &str = "CREST_FLIP_NETLIST";
const NETLIST_DEFAULT:  &str = "build/extracted/crt_tnul_x1.spice";

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap()
}

fn pdk() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is not set")).join("ihp-sg13g2")
}

/// The extracted netlist, from the variable's value when it is set, resolved
/// from the workspace root. A netlist that is not there is an error.
fn netlist_path(root: &Path, value: Option<&str>) -> Result<PathBuf, String> {
    let path = root.join(value.unwrap_or(NETLIST_DEFAULT));
    if !path.is_file() {
        return Err(format!("{} is missing: run make extract, or set {NETLIST_VARIABLE}", path.display()));
    }
    Ok(path)
}

// ------------------------------------------------------------------------------
// Comparison
// ------------------------------------------------------------------------------

/// Ratio of `flip` to `estimate` when neither is more than `factor` times the
/// other, and an error otherwise or when either charge is unusable.
fn agreement(flip: f64, estimate: f64, factor: f64) -> Result<f64, String> {
    if !(factor.is_finite() && factor > 1.0) {
        return Err(format!("agreement factor {factor} must be above 1"));
    }
    for (what, charge) in [("flip charge", flip), ("estimate", estimate)] {
        if !(charge.is_finite() && charge > 0.0) {
            return Err(format!("{what} {charge:e} C is not a charge"));
        }
    }
    let ratio = flip / estimate;
    if ratio.max(1.0 / ratio) > factor {
        return Err(format!("flip charge {:.3} fC and estimate {:.3} fC are {ratio:.3} apart, past a factor of {factor}", flip * 1e15, estimate * 1e15));
    }
    Ok(ratio)
}

// ------------------------------------------------------------------------------
// Forced deck
// ------------------------------------------------------------------------------

/// Times and levels of the forcing source, from `start_level` at the strike
/// time through a ramp of tf to VDD/2 and a hold of tf there.
fn force_points(start_level: f64, half: f64, strike: f64, fall: f64) -> Vec<(f64, f64)> {
    let steps = (fall / FORCE_STEP).round().max(1.0) as usize;
    let mut points = vec![(0.0, start_level), (strike, start_level)];
    for step in 1..=steps {
        let share = step as f64 / steps as f64;
        points.push((strike + share * fall, start_level + share * (half - start_level)));
    }
    for step in 1..=steps {
        points.push((strike + fall + step as f64 / steps as f64 * fall, half));
    }
    points
}

/// Lines of the forcing source on `node`. An ideal source follows the points
/// behind a switch, which closes just before the strike time when `close` is set
/// and stays open otherwise.
fn force_lines(node: &str, points: &[(f64, f64)], strike: f64, close: bool) -> String {
    let pairs: Vec<String> = points.iter().map(|(time, level)| format!("{time:.12e} {level:.9e}")).collect();
    let closed = if close { 1.0 } else { 0.0 };
    let mut lines = vec![format!("* {node} forced from its written level to VDD/2")];
    lines.push(format!("vforce force 0 pwl({})", pairs.chunks(4).map(|chunk| chunk.join(" ")).collect::<Vec<_>>().join("\n+ ")));
    lines.push("vforce_sense force forced 0".to_string());
    lines.push(format!("sforce forced xdut.{node} force_gate 0 forcing"));
    lines.push(format!(
        "vforce_gate force_gate 0 pwl(0 0 {:.12e} 0 {:.12e} {closed})",
        strike - SWITCH_LEAD,
        strike - SWITCH_LEAD + SWITCH_RISE
    ));
    lines.push(".model forcing sw vt=0.5 vh=0.1 ron=0.1 roff=1e15".to_string());
    lines.join("\n")
}

/// Measures of the forced node and of the charge through the sense source,
/// printed to forced.txt.
fn force_measures(node: &str, strike: f64, fall: f64) -> String {
    let ramp_end = strike + fall;
    let hold_end = strike + 2.0 * fall;
    [
        format!("meas tran force_start find v(xdut.{node}) at={strike:.12e}"),
        format!("meas tran force_end find v(xdut.{node}) at={ramp_end:.12e}"),
        format!("meas tran force_ramp integ i(vforce_sense) from={strike:.12e} to={ramp_end:.12e}"),
        format!("meas tran force_hold integ i(vforce_sense) from={ramp_end:.12e} to={hold_end:.12e}"),
        "print force_start force_end force_ramp force_hold > forced.txt".to_string(),
    ]
    .join("\n")
}

/// The bench deck of an unstruck written case with the forcing source and its
/// measures added, so that the forced run starts exactly as the flip trials do.
fn forced_deck(template: &str, header: &Path, netlist: &Path, vdd: f64, start_level: f64, close: bool) -> Result<String, String> {
    for field in ["@STRIKES@", "@MEASURES@"] {
        if template.matches(field).count() != 1 {
            return Err(format!("the strike template holds {field} {} times, not once", template.matches(field).count()));
        }
    }
    let strike = cases::strike_time();
    let points = force_points(start_level, vdd / 2.0, strike, SHAPE.fall());
    let template = template
        .replace("@STRIKES@", &format!("@STRIKES@\n{}", force_lines(NODE, &points, strike, close)))
        .replace("@MEASURES@", &format!("@MEASURES@\n{}", force_measures(NODE, strike, SHAPE.fall())));
    let name = if close { "forced" } else { "unforced" };
    let case = Case::new(&format!("{name}_d{}_{NODE}", u8::from(STORED_ONE)), STORED_ONE, &[], SHAPE, 0.0);
    cases::deck(&template, header, netlist, &case, vdd)
}

// ------------------------------------------------------------------------------
// Results
// ------------------------------------------------------------------------------

/// The "name = value" lines of a printed figures file.
fn read_figures(text: &str) -> Result<Vec<(String, f64)>, String> {
    let mut figures = Vec::new();
    for line in text.lines().filter(|l| !l.trim().is_empty()) {
        let (name, value) = line.split_once('=').ok_or_else(|| format!("'{line}' is no figure"))?;
        let value: f64 = value.trim().parse().map_err(|_| format!("'{}' is no number", value.trim()))?;
        if !value.is_finite() {
            return Err(format!("{} is {value}", name.trim()));
        }
        figures.push((name.trim().to_string(), value));
    }
    Ok(figures)
}

fn figure(figures: &[(String, f64)], name: &str) -> Result<f64, String> {
    figures.iter().find(|(n, _)| n == name).map(|f| f.1).ok_or_else(|| format!("{name} was not printed"))
}

/// Charge delivered into the node for an Up strike, drawn from it for a Down one.
fn delivered(polarity: Polarity, through_sense: f64) -> f64 {
    match polarity {
        Polarity::Up   => through_sense,
        Polarity::Down => -through_sense,
    }
}

struct Forced {
    start_level: f64,
    end_level: f64,
    ramp: f64,
    hold: f64,
    cpu_seconds: f64,
}

/// One run of the forced or unforced deck, with the write of its written start
/// checked on the bench's own measures.
fn run_forced(bench: &Bench, start_level: f64, close: bool) -> Result<Forced, String> {
    let deck = forced_deck(&bench.template, &bench.header, &bench.netlist, bench.vdd, start_level, close)?;
    let name = if close { "forced" } else { "unforced" };
    let job = Job { name: name.into(), dir: bench.runs.join(name), deck };
    let done = runner::run_all(std::slice::from_ref(&job), 1, &bench.spiceinit).remove(0)?;

    let log_path = done.dir.join("ngspice.log");
    let log = std::fs::read_to_string(&log_path).map_err(|e| format!("{}: {e}", log_path.display()))?;
    let values = cases::read_values(&log).map_err(|e| format!("{name}: {e}"))?;
    let case = Case::new(name, STORED_ONE, &[], SHAPE, 0.0);
    let judgement = cases::judge(&values, &values, &case, bench.vdd).map_err(|e| format!("{name}: {e}"))?;
    if !judgement.untoggled.is_empty() {
        return Err(format!("{name}: the write did not toggle {}", judgement.untoggled.join(" ")));
    }

    let path = done.dir.join("forced.txt");
    let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
    let figures = read_figures(&text).map_err(|e| format!("{}: {e}", path.display()))?;
    Ok(Forced {
        start_level: figure(&figures, "force_start")?,
        end_level: figure(&figures, "force_end")?,
        ramp: delivered(POLARITY, figure(&figures, "force_ramp")?),
        hold: delivered(POLARITY, figure(&figures, "force_hold")?),
        cpu_seconds: done.cpu_seconds,
    })
}

// ------------------------------------------------------------------------------
// Flip charge against the forced estimate
// ------------------------------------------------------------------------------

// The flip charge Q is the least collected charge that brings the node to VDD/2.
// Up to the peak at tp, Q fills the node's capacitance over the swing and feeds
// the restoring devices. After tp only the exponential tail of the strike is
// left, worth I(tp) tf, and at the peak I(tp) is the current that the node loses
// at VDD/2. The forced run stands an ideal source in for the strike: a ramp from
// the written level to VDD/2 over tf gives the rise, and a hold at VDD/2 for tf
// gives the tail.
//
// The estimate errs low. The strike takes longer than tf to bring the node to
// VDD/2 (tp is tf ln(Q / (tf I)), several tf when I is small beside Q / tf) and
// dwells near the top, where the restoring current is largest, so the restoring
// devices conduct more before the peak than along the ramp. The search also
// returns the upper end of its last bracket, up to 2% above the threshold.
#[test]
#[ignore]
fn flip_charge_agrees_with_a_forced_ramp() {
    let root = root();
    let netlist = netlist_path(&root, std::env::var(NETLIST_VARIABLE).ok().as_deref()).unwrap();
    let template = std::fs::read_to_string(root.join("benches/paper.sp")).unwrap();
    let pdk = pdk();
    let limits = root.join("signoff/crest.limits.toml");
    let (corner, runs, header) = at_corner(&limits, Some(CORNER), &root.join("build/runs/flip_second_method"), &pdk).unwrap();
    let bench = Bench { template, header, netlist: netlist.clone(), vdd: corner.vdd, runs, spiceinit: runner::spiceinit(&pdk) };
    let half = corner.vdd / 2.0;
    println!("{} at {}, netlist {}", cases::CELL, corner.name, netlist.display());

    // flip search
    let name = format!("d{}_{NODE}_{}", u8::from(STORED_ONE), SHAPE.name());
    let case = Case::new(&name, STORED_ONE, &[(NODE, POLARITY)], SHAPE, 0.0);
    let (search, search_cpu) = bench.flip_charges(&[(case, None)], 1).unwrap().remove(0);
    let Outcome::Flips(flip) = search.outcome else { panic!("{name}: no flip charge, {search:?}") };
    println!("flip search: {:.3} fC in {} runs, {search_cpu:.1} s of CPU", flip * 1e15, search.runs);

    // written level, then the forced run from it
    let unforced = run_forced(&bench, 0.0, false).unwrap();
    let stored_high = cases::stored_high(NODE, STORED_ONE).unwrap();
    assert_eq!(unforced.start_level > half, stored_high, "{NODE} stands at {:.4} V before the strike", unforced.start_level);
    let forced = run_forced(&bench, unforced.start_level, true).unwrap();
    assert!(
        (forced.start_level - unforced.start_level).abs() <= LEVEL_SLACK,
        "{NODE} stands at {:.4} V when the forcing starts, not at its written {:.4} V",
        forced.start_level,
        unforced.start_level
    );
    assert!((forced.end_level - half).abs() <= LEVEL_SLACK, "{NODE} reached {:.4} V at the end of the ramp, not {half} V", forced.end_level);
    let estimate = forced.ramp + forced.hold;
    let forced_cpu = unforced.cpu_seconds + forced.cpu_seconds;
    println!(
        "forced ramp: written level {:.4} V, ramp {:.3} fC, hold {:.3} fC, estimate {:.3} fC, {forced_cpu:.1} s of CPU",
        unforced.start_level,
        forced.ramp * 1e15,
        forced.hold * 1e15,
        estimate * 1e15
    );
    println!("ramp alone: flip charge is {:.3} times it (not compared)", flip / forced.ramp);

    // comparison
    let verdict = agreement(flip, estimate, AGREEMENT);
    let ratio = flip / estimate;
    println!("flip charge / estimate = {ratio:.3}, bound a factor of {AGREEMENT} either way");
    println!("CPU: {:.1} s", search_cpu + forced_cpu);
    verdict.unwrap();
}

// ------------------------------------------------------------------------------
// Tests of the parts
// ------------------------------------------------------------------------------

const FLIP: f64 = 8.4e-15;

#[test]
fn agreement_holds_just_inside_the_factor_either_way() {
    for factor in [1.349, 1.0 / 1.349, 1.0] {
        let ratio = agreement(FLIP * factor, FLIP, AGREEMENT).unwrap();
        assert!((ratio / factor - 1.0).abs() < 1e-12, "{factor}: {ratio}");
    }
}

#[test]
fn agreement_fails_just_past_the_factor_either_way() {
    for factor in [1.351, 1.0 / 1.351, 2.0, 0.5, 1e3] {
        assert!(agreement(FLIP * factor, FLIP, AGREEMENT).is_err(), "{factor}");
    }
}

#[test]
fn agreement_is_the_same_in_both_argument_orders() {
    for factor in [1.2, 1.349, 1.351, 2.0] {
        let (larger, smaller) = (FLIP * factor, FLIP);
        assert_eq!(agreement(larger, smaller, AGREEMENT).is_ok(), agreement(smaller, larger, AGREEMENT).is_ok(), "{factor}");
    }
    let ratio = agreement(FLIP * 1.2, FLIP, AGREEMENT).unwrap();
    let inverse = agreement(FLIP, FLIP * 1.2, AGREEMENT).unwrap();
    assert!((ratio * inverse - 1.0).abs() < 1e-12);
}

#[test]
fn unusable_charges_and_factors_fail() {
    for bad in [0.0, -FLIP, f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
        assert!(agreement(bad, FLIP, AGREEMENT).is_err(), "flip {bad}");
        assert!(agreement(FLIP, bad, AGREEMENT).is_err(), "estimate {bad}");
    }
    for factor in [1.0, 0.5, 0.0, -1.35, f64::NAN, f64::INFINITY] {
        assert!(agreement(FLIP, FLIP, factor).is_err(), "factor {factor}");
    }
}

#[test]
fn figures_are_read_and_garbage_fails() {
    let figures = read_figures("force_start = 1.234e-03\n\nforce_ramp = 6.5e-15\n").unwrap();
    assert_eq!(figure(&figures, "force_start").unwrap(), 1.234e-3);
    assert_eq!(figure(&figures, "force_ramp").unwrap(), 6.5e-15);
    assert!(figure(&figures, "force_hold").unwrap_err().contains("force_hold"));
    for garbled in ["force_ramp = failed\n", "force_ramp 6.5e-15\n", "force_ramp = nan\n", "force_ramp = inf\n", "force_ramp =\n"] {
        assert!(read_figures(garbled).is_err(), "{garbled}");
    }
}

#[test]
fn delivered_charge_follows_the_polarity() {
    assert_eq!(delivered(Polarity::Up, 6.5e-15), 6.5e-15);
    assert_eq!(delivered(Polarity::Down, -6.5e-15), 6.5e-15);
}

#[test]
fn a_missing_netlist_fails() {
    let root = root();
    assert!(netlist_path(&root, Some("build/extracted/nokit.spice")).unwrap_err().contains("nokit.spice"));
    assert!(netlist_path(&root, Some("/nonexistent/crt_tnul_x1.spice")).is_err());
    assert_eq!(netlist_path(&root, Some("benches/paper.sp")).unwrap(), root.join("benches/paper.sp"));
}

#[test]
fn force_ramps_to_half_the_supply_and_holds_for_the_fall_constant() {
    let strike = cases::strike_time();
    let fall = SHAPE.fall();
    let points = force_points(0.004, 0.6, strike, fall);
    assert_eq!(points[..2], [(0.0, 0.004), (strike, 0.004)]);
    let ramp_end = points.iter().position(|&(time, _)| (time - strike - fall).abs() < 1e-18).unwrap();
    assert!((points[ramp_end].1 - 0.6).abs() < 1e-12);
    assert!(points[ramp_end..].iter().all(|&(_, level)| (level - 0.6).abs() < 1e-12));
    assert!(((points.last().unwrap().0 - strike) / (2.0 * fall) - 1.0).abs() < 1e-9);
    for pair in points[1..].windows(2) {
        let step = pair[1].0 - pair[0].0;
        assert!(step > 0.0 && step <= FORCE_STEP * 1.001, "{step:e}");
        assert!(pair[1].1 >= pair[0].1);
    }
}

#[test]
fn forced_deck_closes_the_switch_only_when_asked() {
    let template = std::fs::read_to_string(root().join("benches/paper.sp")).unwrap();
    let strike = cases::strike_time();
    for close in [false, true] {
        let text = forced_deck(&template, Path::new("h.spice"), Path::new("c.spice"), 1.2, 0.004, close).unwrap();
        assert!(!text.contains('@'), "{text}");
        assert!(text.contains("\nsforce forced xdut.n3 force_gate 0 forcing\n"), "{text}");
        assert!(text.contains("\nvforce force 0 pwl(0.000000000000e0 4.000000000e-3 "), "{text}");
        let gate = text.lines().find(|l| l.starts_with("vforce_gate ")).unwrap();
        assert!(gate.ends_with(&format!(" {})", if close { 1 } else { 0 })), "{gate}");
        assert!(text.contains(&format!("meas tran force_ramp integ i(vforce_sense) from={strike:.12e} to=")), "{text}");
        assert!(!text.contains("Fstrike"));
        let tran = text.find("\ntran ").unwrap();
        assert!(text.find("meas tran force_start").unwrap() > tran);
    }
}

#[test]
fn forced_deck_needs_the_template_fields() {
    let template = std::fs::read_to_string(root().join("benches/paper.sp")).unwrap();
    for field in ["@STRIKES@", "@MEASURES@"] {
        let missing = template.replace(field, "");
        assert!(forced_deck(&missing, Path::new("h"), Path::new("c"), 1.2, 0.0, true).unwrap_err().contains(field));
        let twice = format!("{template}* {field}\n");
        assert!(forced_deck(&twice, Path::new("h"), Path::new("c"), 1.2, 0.0, true).unwrap_err().contains(field));
    }
    assert!(forced_deck(&template, Path::new("h"), Path::new("c"), 0.0, 0.0, true).is_err());
}
