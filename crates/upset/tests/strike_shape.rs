// ==============================================================================
// strike_shape.rs  strike sources and a lone inverter in ngspice
// ==============================================================================

use std::path::{Path, PathBuf};

use spice::runner::{self, Job};
use upset::cases;
use upset::strike::{self, Outcome, Polarity, Shape};

const VDD: f64 = 1.2;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap()
}

fn pdk() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is not set")).join("ihp-sg13g2")
}

fn job(name: &str, deck: String) -> Job {
    Job { name: name.into(), dir: root().join("build/runs/strike_shape").join(name), deck }
}

/// The "name = value" lines that a finished job's control block printed.
fn figures(done: &runner::Done) -> Result<Vec<(String, f64)>, String> {
    let path = done.dir.join("figures.txt");
    let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
    let mut figures = Vec::new();
    for line in text.lines().filter(|l| !l.trim().is_empty()) {
        let (name, value) = line.split_once('=').ok_or_else(|| format!("{}: '{line}' is no figure", done.name))?;
        let value = value.trim().parse::<f64>().map_err(|_| format!("{}: '{}' is no number", done.name, value.trim()))?;
        if !value.is_finite() {
            return Err(format!("{}: {} is {value}", done.name, name.trim()));
        }
        figures.push((name.trim().to_string(), value));
    }
    Ok(figures)
}

fn figure(figures: &[(String, f64)], name: &str) -> Result<f64, String> {
    figures.iter().find(|(n, _)| n == name).map(|f| f.1).ok_or_else(|| format!("{name} was not printed"))
}

/// The `.option` lines and transient step of the strike benches' template.
fn bench_options() -> (Vec<String>, String) {
    let template = std::fs::read_to_string(root().join("benches/paper.sp")).unwrap();
    cases::template_options(&template).unwrap()
}

fn simulate(job: Job) -> Result<Vec<(String, f64)>, String> {
    let done = runner::run_all(&[job], 1, &runner::spiceinit(&pdk())).pop().unwrap()?;
    figures(&done)
}

// ------------------------------------------------------------------------------
// Charge into a resistor
// ------------------------------------------------------------------------------

const LOAD_OHMS: f64 = 1e3;
const START:     f64 = 100e-12;

fn resistor_deck(polarity: Polarity, shape: Shape, charge: f64) -> String {
    let stop = START + 20.0 * shape.fall();
    let mut deck = format!("* {} strike of {charge:e} C into 1 kOhm\n", shape.name());
    deck += &strike::source("strike", "n", polarity, shape, charge, START).unwrap();
    deck += &format!("\nrload n 0 {LOAD_OHMS}\n.control\ntran {:e} {stop:e}\n", shape.fall() / 10.0);
    deck += &format!("meas tran area integ v(n) from=0 to={stop:e}\nlet charge = area / {LOAD_OHMS}\n");
    deck += &format!("meas tran top max v(n) from=0 to={stop:e}\nmeas tran bottom min v(n) from=0 to={stop:e}\n");
    deck += &format!("let peak = (top - bottom) / {LOAD_OHMS}\n");
    deck += "print charge peak > figures.txt\n.endc\n.end\n";
    deck
}

/// The resistor's voltage is -I R for a Down strike and I R for an Up one, so the sign
/// of the integral checks the node order too.
#[test]
#[ignore]
fn sources_deliver_their_charge_into_a_resistor() {
    let mut cases = Vec::new();
    for shape in Shape::all() {
        for polarity in [Polarity::Down, Polarity::Up] {
            for charge in [10e-15, 200e-15] {
                cases.push((shape, polarity, charge));
            }
        }
    }
    let jobs: Vec<Job> = cases
        .iter()
        .map(|&(shape, polarity, charge)| {
            let name = format!("resistor_{}_{polarity:?}_{:.0}f", shape.name(), charge * 1e15).to_lowercase();
            job(&name, resistor_deck(polarity, shape, charge))
        })
        .collect();
    let workers = std::thread::available_parallelism().map_or(1, |n| n.get()).min(jobs.len());
    let results = runner::run_all(&jobs, workers, &runner::spiceinit(&pdk()));

    for ((shape, polarity, charge), result) in cases.into_iter().zip(results) {
        let done = result.unwrap();
        let printed = figures(&done).unwrap();
        let measured = figure(&printed, "charge").unwrap();
        let delivered = if polarity == Polarity::Down { -measured } else { measured };
        let peak = figure(&printed, "peak").unwrap();
        let expected_peak = strike::peak(shape, charge);
        println!(
            "{} {polarity:?} {:.0} fC: {:.4} fC, peak {:.4} uA against {:.4} uA",
            shape.name(),
            charge * 1e15,
            delivered * 1e15,
            peak * 1e6,
            expected_peak * 1e6
        );
        strike::charge_within(delivered, charge, 0.01).map_err(|e| format!("{}: {e}", done.name)).unwrap();
        assert!((peak / expected_peak - 1.0).abs() < 0.03, "{}: peak {peak:e} A against {expected_peak:e} A", done.name);
    }
}

// ------------------------------------------------------------------------------
// Charge into a capacitor
// ------------------------------------------------------------------------------

const CAPACITOR_FARADS: f64 = 1e-12;

/// Largest step of each setting: none beyond the benches' own, 10 ps and 1 ps.
const STEP_SETTINGS: [(&str, Option<&str>); 3] = [("bench", None), ("10ps", Some("10p")), ("1ps", Some("1p"))];

/// A strike at the benches' strike time into a capacitor, read at their check
/// time, with the benches' options and transient step.
fn capacitor_deck(polarity: Polarity, shape: Shape, charge: f64, largest_step: Option<&str>) -> String {
    let (options, step) = bench_options();
    let start = cases::strike_time();
    let check = start + cases::check_delay(shape);
    let stop = check + cases::BEFORE;
    let mut deck = format!("* {} strike of {charge:e} C into 1 pF\n{}\n", shape.name(), options.join("\n"));
    deck += &strike::source("strike", "n", polarity, shape, charge, start).unwrap();
    deck += &format!("\ncload n 0 {CAPACITOR_FARADS:e}\nrleak n 0 1e15\n.control\n");
    match largest_step {
        None => deck += &format!("tran {step} {stop:e}\n"),
        Some(largest) => deck += &format!("tran {step} {stop:e} 0 {largest}\n"),
    }
    deck += &format!("meas tran level find v(n) at={check:e}\nlet charge = level * {CAPACITOR_FARADS:e}\n");
    deck += "print charge > figures.txt\n.endc\n.end\n";
    deck
}

/// The capacitor's voltage holds the integral of the current whatever steps ngspice
/// took, so a source that loses its corners to the steps shows here.
#[test]
#[ignore]
fn sources_deliver_their_charge_into_a_capacitor() {
    let mut cases = Vec::new();
    for shape in Shape::all() {
        for polarity in [Polarity::Down, Polarity::Up] {
            for charge in [6.9e-15, 84e-15] {
                for (setting, largest) in STEP_SETTINGS {
                    cases.push((shape, polarity, charge, setting, largest));
                }
            }
        }
    }
    let jobs: Vec<Job> = cases
        .iter()
        .map(|&(shape, polarity, charge, setting, largest)| {
            let name = format!("capacitor_{}_{polarity:?}_{:.1}f_{setting}", shape.name(), charge * 1e15).to_lowercase();
            job(&name, capacitor_deck(polarity, shape, charge, largest))
        })
        .collect();
    let workers = std::thread::available_parallelism().map_or(1, |n| n.get()).min(jobs.len());
    let results = runner::run_all(&jobs, workers, &runner::spiceinit(&pdk()));

    let mut failures = Vec::new();
    for ((shape, polarity, charge, setting, _), result) in cases.into_iter().zip(results) {
        let done = result.unwrap();
        let measured = figure(&figures(&done).unwrap(), "charge").unwrap();
        let delivered = if polarity == Polarity::Down { -measured } else { measured };
        println!(
            "{:<5} {:<4} {:>5.1} fC, step {setting:<5}: {:.5} fC ({:+.3}%)",
            shape.name(),
            format!("{polarity:?}").to_lowercase(),
            charge * 1e15,
            delivered * 1e15,
            100.0 * (delivered / charge - 1.0)
        );
        if let Err(e) = strike::charge_within(delivered, charge, 0.01) {
            failures.push(format!("{}: {e}", done.name));
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

// ------------------------------------------------------------------------------
// Flip charge of a lone inverter
// ------------------------------------------------------------------------------

const LOAD_FARADS: f64 = 10e-15;
const STRIKE_TIME: f64 = 20e-12;

fn inverter_header(title: &str) -> String {
    let models = pdk().join("libs.tech/ngspice/models/cornerMOSlv.lib");
    let (options, _) = bench_options();
    let mut deck = format!("* {title}\n.lib {} mos_tt\n{}\n.temp 25\n", models.display(), options.join("\n"));
    deck += "xn out in 0 0 sg13_lv_nmos w=0.74u l=0.13u\nxp out in vdd vdd sg13_lv_pmos w=1.12u l=0.13u\n";
    deck += &format!("vvdd vdd 0 {VDD}\nvin in 0 0\n");
    deck
}

/// Current that the PMOS gives an output held at 0 V, with its gate at 0 V.
fn pmos_saturation_current() -> f64 {
    let mut deck = inverter_header("inverter PMOS saturation current");
    deck += "vout out 0 0\n.control\nop\nlet restore = i(vout)\nprint restore > figures.txt\n.endc\n.end\n";
    figure(&simulate(job("inverter_idsat", deck)).unwrap(), "restore").unwrap()
}

fn inverter_flips(run: &mut usize, charge: f64) -> Result<bool, String> {
    *run += 1;
    let stop = STRIKE_TIME + 100e-12;
    let mut deck = inverter_header(&format!("inverter output struck with {charge:e} C"));
    deck += &format!("cload out 0 {LOAD_FARADS:e}\n");
    deck += &strike::source("strike", "out", Polarity::Down, Shape::Short, charge, STRIKE_TIME)?;
    deck += &format!("\n.control\ntran 0.5p {stop:e}\nmeas tran lowest min v(out) from={STRIKE_TIME:e} to={stop:e}\n");
    deck += "print lowest > figures.txt\n.endc\n.end\n";
    let lowest = figure(&simulate(job(&format!("inverter_{run:02}"), deck))?, "lowest")?;
    Ok(lowest < VDD / 2.0)
}

#[test]
#[ignore]
fn inverter_flip_charge_agrees_with_a_hand_estimate() {
    let mut run = 0;
    let found = strike::search(
        strike::LOWEST_CHARGE,
        strike::HIGHEST_CHARGE,
        None,
        strike::CHARGE_TOLERANCE,
        20,
        |charge| inverter_flips(&mut run, charge),
    )
    .unwrap();
    let Outcome::Flips(simulated) = found.outcome else { panic!("no flip charge: {found:?}") };

    // Zero-bias drain junctions from sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp at
    // mos_tt. With SWJUNCAP = 3 the kit's models take the bottom area as AD, the STI
    // edge as PD - W and the gate edge as W, and the subcircuit's own AD = W z1 and
    // PD = 2 (W + z1) apply because the instances give none.
    let z1 = 0.34e-6;                     // drain length, the subcircuit's z1
    let nmos_width = 0.74e-6;
    let pmos_width = 1.12e-6;
    let nmos_bottom = 9.7636e-4;          // CJORBOT in F/m2
    let nmos_sti = 2.5279e-11;            // CJORSTI in F/m
    let nmos_gate = 3.0e-11;              // CJORGAT in F/m
    let pmos_bottom = 8.6306e-4;          // CJORBOT in F/m2
    let pmos_sti = 3.1915e-11;            // CJORSTI in F/m
    let pmos_gate = 2.7474e-11;           // CJORGAT in F/m
    let junction = |width: f64, bottom: f64, sti: f64, gate: f64| {
        bottom * width * z1 + sti * (2.0 * (width + z1) - width) + gate * width
    };

    // Hand estimate
    let c_drain = junction(nmos_width, nmos_bottom, nmos_sti, nmos_gate)
        + junction(pmos_width, pmos_bottom, pmos_sti, pmos_gate); // both drains on the output
    let i_restore = pmos_saturation_current();                   // PMOS current into the output at 0 V
    let t_pulse = Shape::Short.fall();                           // fall constant of the short shape
    let discharge = (LOAD_FARADS + c_drain) * VDD / 2.0;         // charge that takes the output to half the supply
    let restored = i_restore * t_pulse;                          // charge the PMOS gives back during the pulse
    let estimate = discharge + restored;

    // The load capacitor dominates with about 84% of the estimate, against 10% for the
    // restoring term and 6% for the junctions. The simulation comes out about a quarter
    // higher, mostly because the PMOS keeps restoring for nearly three fall constants
    // before the strike current drops below its own.
    println!("drain junctions {:.3} fF, PMOS saturation current {:.1} uA", c_drain * 1e15, i_restore * 1e6);
    println!("load {:.3} fC, junctions {:.3} fC, restored {:.3} fC", LOAD_FARADS * VDD / 2.0 * 1e15,
        c_drain * VDD / 2.0 * 1e15, restored * 1e15);
    println!("flip charge: simulated {:.3} fC in {} runs, hand estimate {:.3} fC", simulated * 1e15, found.runs,
        estimate * 1e15);
    assert!(i_restore > 0.0, "the PMOS does not pull the output up");
    assert!((simulated / estimate - 1.0).abs() < 0.3, "simulated {simulated:e} C against {estimate:e} C");
}
