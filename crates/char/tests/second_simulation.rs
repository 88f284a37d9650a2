// ==============================================================================
// second_simulation.rs  Liberty figures against a second simulation
// ==============================================================================

// These need the built library and the extracted netlists, so `make char-check`
// runs them with --ignored after `make models`. CREST_CHAR_LIB and
// CREST_CHAR_NETLISTS name other folders for them, such as a development
// library made from a schematic.

use std::path::{Path, PathBuf};

use ::char::deck::Setup;
use ::char::liberty_reader::{self, Group, Table};
use ::char::measure::{self, Probes};
use ::char::model::{ArcKind, Edge};
use spice::runner::{self, Job};
use spice::wave::Wave;

const CORNER: &str = "typ_1p20V_25C";
const VDD: f64 = 1.2;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap()
}

fn pdk() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is not set")).join("ihp-sg13g2")
}

fn folder(variable: &str, default: &str) -> PathBuf {
    root().join(std::env::var(variable).unwrap_or_else(|_| default.to_string()))
}

fn library() -> Group {
    liberty_reader::read(&folder("CREST_CHAR_LIB", "build/lib").join(format!("crest_{CORNER}.lib"))).unwrap()
}

fn header(title: &str, cell: &str) -> String {
    let netlist = folder("CREST_CHAR_NETLISTS", "build/extracted").join(format!("{cell}.spice"));
    assert!(netlist.is_file(), "{} is missing: run make models first", netlist.display());
    format!(
        "* {title}\n.lib {} mos_tt\n.option method=gear trtol=0.15 reltol=1e-4\n.temp 25\n.include \"{}\"\n",
        pdk().join("libs.tech/ngspice/models/cornerMOSlv.lib").display(),
        netlist.display()
    )
}

/// Runs one deck and returns the "name = value" lines that its control block printed.
fn simulate(name: &str, deck: String) -> Vec<(String, f64)> {
    let dir = root().join("build/runs/second").join(name);
    let job = Job { name: name.into(), dir: dir.clone(), deck };
    let result = runner::run_all(&[job], 1, &runner::spiceinit(&pdk()));
    result.into_iter().next().unwrap().unwrap();
    let text = std::fs::read_to_string(dir.join("figures.txt")).unwrap();
    text.lines()
        .filter_map(|l| l.split_once('='))
        .map(|(n, v)| (n.trim().to_string(), v.trim().parse::<f64>().unwrap_or_else(|_| panic!("{name}: '{v}' is no number"))))
        .collect()
}

fn figure(figures: &[(String, f64)], name: &str) -> f64 {
    figures.iter().find(|(n, _)| n == name).unwrap_or_else(|| panic!("{name} was not printed")).1
}

fn close(what: &str, liberty: f64, simulated: f64, share: f64, floor: f64) {
    let error = (liberty - simulated).abs();
    println!("{what}: Liberty {liberty:.5}, second simulation {simulated:.5}");
    assert!(error <= (share * simulated.abs()).max(floor), "{what}: Liberty {liberty} against {simulated}");
}

// ------------------------------------------------------------------------------
// Disable of crt_rdz_x2
// ------------------------------------------------------------------------------

/// OE falls with Z held at half the supply; ngspice's own measure finds when the
/// hold current is down to a tenth of what the driver gave.
fn disable_deck(a_high: bool, slew_ns: f64) -> String {
    let ramp = slew_ns * 1e-9 / 0.6;
    let a = if a_high { VDD } else { 0.0 };
    let mut deck = header("crt_rdz_x2 disable, measured by ngspice", "crt_rdz_x2");
    deck += "xdut a oe z vdd 0 crt_rdz_x2\nvvdd vdd 0 1.2\n";
    deck += &format!("va a 0 {a}\nvoe oe 0 pwl(0 1.2 2n 1.2 {:e} 0)\nvhold z 0 0.6\n", 2e-9 + ramp);
    deck += ".control\ntran 1p 4n 0 2p\nmeas tran driven find i(vhold) at=1.9n\n";
    deck += "let released = 0.1 * abs(driven)\nlet current = abs(i(vhold))\n";
    deck += "meas tran input when v(oe)=0.6 fall=1\nmeas tran off when current=$&released fall=last\n";
    deck += "let delay = off - input\nprint delay driven > figures.txt\n.endc\n.end\n";
    deck
}

#[test]
#[ignore]
fn disable_delays_agree_with_ngspice_measures() {
    let library = library();
    let pin = library.group("cell", "crt_rdz_x2").unwrap().group("pin", "Z").unwrap();
    let timing = pin.timing("OE", "three_state_disable").unwrap();
    let table = |kind: &str| Table::from_group(timing.groups.iter().find(|g| g.kind == kind).unwrap()).unwrap();
    let slew = table("cell_rise").index_1[1];

    // cell_rise is Z going from 0 to off, so A is low; cell_fall from 1, A high
    let low = simulate("disable_low", disable_deck(false, slew));
    let high = simulate("disable_high", disable_deck(true, slew));
    assert!(figure(&low, "driven") < 0.0 && figure(&high, "driven") > 0.0, "the driver pulls Z the wrong way");
    close("disable from 0 (ns)", table("cell_rise").values[1][1], figure(&low, "delay") * 1e9, 0.05, 0.002);
    close("disable from 1 (ns)", table("cell_fall").values[1][1], figure(&high, "delay") * 1e9, 0.05, 0.002);
}

// ------------------------------------------------------------------------------
// Capacitance of Z with the driver off
// ------------------------------------------------------------------------------

/// A small-signal measure at half the supply, against the characteriser's charge over
/// a full swing, so the two differ by the junctions' bias dependence.
#[test]
#[ignore]
fn off_capacitance_agrees_with_an_ac_run() {
    let library = library();
    let pin = library.group("cell", "crt_rdz_x2").unwrap().group("pin", "Z").unwrap();
    let liberty_pf = pin.number("capacitance").unwrap();

    let mut deck = header("crt_rdz_x2 Z with the driver off, AC", "crt_rdz_x2");
    deck += "xdut a oe z vdd 0 crt_rdz_x2\nvvdd vdd 0 1.2\nva a 0 0\nvoe oe 0 0\nvz z 0 dc 0.6 ac 1\n";
    deck += ".control\nac lin 1 1e6 1e6\nlet farad = -imag(i(vz)) / (2 * pi * 1e6)\n";
    deck += "print farad > figures.txt\n.endc\n.end\n";
    let figures = simulate("off_capacitance", deck);
    let farad = figures.first().expect("no capacitance printed").1;
    close("Z off capacitance (pF)", liberty_pf, farad * 1e12, 0.2, 0.0);
}

// ------------------------------------------------------------------------------
// Opening and setup of crt_tnul_x1
// ------------------------------------------------------------------------------

// Sign-off judges these once the latch is drawn and extracted. Until then its
// Liberty comes from the schematic, and only these runs hold it to ngspice.

fn latch() -> Group {
    let library = library();
    let cell = library.group("cell", "crt_tnul_x1");
    assert!(cell.is_ok(), "crt_tnul_x1 is not in the library: it is characterised once its netlist exists");
    cell.unwrap().clone()
}

/// Q written low, GATE2 closes, D goes high, then GATE2 opens with GATE1 high.
/// ngspice measures from GATE2's 50% point to Q's on a fixed 1 ps step.
fn opening_deck(slew_ns: f64, load_pf: f64) -> String {
    let ramp = slew_ns * 1e-9 / 0.6;
    let mut deck = header("crt_tnul_x1 GATE2 opening, measured by ngspice", "crt_tnul_x1");
    deck += "xdut d gate1 gate2 q vdd 0 crt_tnul_x1\nvvdd vdd 0 1.2\nvgate1 gate1 0 1.2\n";
    deck += &format!("cq q 0 {load_pf}p\nvd d 0 pwl(0 0 3n 0 3.05n 1.2)\n");
    deck += &format!("vgate2 gate2 0 pwl(0 1.2 1n 1.2 1.05n 0 5n 0 {:e} 1.2)\n", 5e-9 + ramp);
    deck += ".control\ntran 1p 9n 0 1p\nmeas tran opened when v(gate2)=0.6 rise=1\n";
    deck += "meas tran passed when v(q)=0.6 rise=1\nmeas tran before find v(q) at=4.9n\n";
    deck += "let delay = passed - opened\nprint delay before > figures.txt\n.endc\n.end\n";
    deck
}

#[test]
#[ignore]
fn latch_opening_agrees_with_ngspice_measures() {
    let cell = latch();
    let timing = cell.group("pin", "Q").unwrap().timing("GATE2", "rising_edge").unwrap();
    assert_eq!(timing.simple("when"), Some("GATE1"));
    let table = Table::from_group(timing.groups.iter().find(|g| g.kind == "cell_rise").unwrap()).unwrap();
    let figures = simulate("latch_opening", opening_deck(table.index_1[1], table.index_2[1]));
    assert!(figure(&figures, "before") < 0.1 * VDD, "Q was not held low before GATE2 opened");
    close("GATE2 opening, Q rising (ns)", table.values[1][1], figure(&figures, "delay") * 1e9, 0.05, 0.002);
}

/// D held low with both gates high from the operating point, so that the latch has
/// settled at 0, then D rises `setup_ns` before GATE1 falls, both with the fastest
/// slew of the table; Q is read 50 ns after GATE1 falls.
fn setup_deck(setup_ns: f64, slew_ns: f64) -> String {
    let ramp = slew_ns * 1e-9 / 0.6;
    let close = 3e-9;
    let d = close - setup_ns * 1e-9;
    let mut deck = header("crt_tnul_x1 setup of D against GATE1, read by ngspice", "crt_tnul_x1");
    deck += "xdut d gate1 gate2 q vdd 0 crt_tnul_x1\nvvdd vdd 0 1.2\nvgate2 gate2 0 1.2\ncq q 0 0.001p\n";
    deck += &format!("vd d 0 pwl(0 0 {:e} 0 {:e} 1.2)\n", d - ramp / 2.0, d + ramp / 2.0);
    deck += &format!("vgate1 gate1 0 pwl(0 1.2 {:e} 1.2 {:e} 0)\n", close - ramp / 2.0, close + ramp / 2.0);
    deck += ".control\ntran 1p 53n 0 5p\nmeas tran stored find v(q) at=53n\nmeas tran written find v(q) at=1n\n";
    deck += "print stored written > figures.txt\n.endc\n.end\n";
    deck
}

/// The cell must store D at the table's setup and lose it 30% short of it, which
/// catches a table off by a factor of 2 or taken from the other edge.
#[test]
#[ignore]
fn latch_setup_holds_at_its_table_value_only() {
    let cell = latch();
    let timing = cell.group("pin", "D").unwrap().timing("GATE1", "setup_falling").unwrap();
    assert_eq!(timing.simple("when"), Some("GATE2"));
    let table = Table::from_group(timing.groups.iter().find(|g| g.kind == "rise_constraint").unwrap()).unwrap();
    let (slew, setup) = (table.index_1[0], table.values[0][0]);
    assert_eq!(table.index_2[0], slew);
    assert!(setup > 0.005, "a setup of {setup} ns is too short to show a 30% change");

    let at = simulate("latch_setup_at", setup_deck(setup, slew));
    let short = simulate("latch_setup_short", setup_deck(0.7 * setup, slew));
    println!("D rising {setup:.4} ns before GATE1 falls: Q {:.3} V; {:.4} ns before: Q {:.3} V", figure(&at, "stored"), 0.7 * setup, figure(&short, "stored"));
    assert!(figure(&at, "written") < 0.1 * VDD && figure(&short, "written") < 0.1 * VDD, "Q did not start low");
    assert!(figure(&at, "stored") > 0.9 * VDD, "the cell does not store D at its setup of {setup} ns");
    assert!(figure(&short, "stored") < 0.1 * VDD, "the cell still stores D 30% short of its setup of {setup} ns");
}

// ------------------------------------------------------------------------------
// Pulse width of crt_tnul_x1
// ------------------------------------------------------------------------------

/// The latch settled at the complement of `value` with both gates high, GATE2 then
/// held high while GATE1 closes, D moves to `value`, and GATE1 opens for `width_ns`
/// between its 50% points, with the fastest slew of the table. Q is read 100 ns
/// after the pulse, from a run whose longest step is 10 ps.
fn pulse_deck(value: bool, width_ns: f64, slew_ns: f64) -> String {
    let ramp = slew_ns * 1e-9 / 0.6;
    let (old, new) = if value { (0.0, VDD) } else { (VDD, 0.0) };
    let open = 3e-9;
    let shut = open + width_ns * 1e-9;
    let mut deck = header("crt_tnul_x1 pulse on GATE1, read by ngspice", "crt_tnul_x1");
    deck += "xdut d gate1 gate2 q vdd 0 crt_tnul_x1\nvvdd vdd 0 1.2\nvgate2 gate2 0 1.2\ncq q 0 0.001p\n";
    deck += &format!("vd d 0 pwl(0 {old} 2n {old} 2.02n {new})\n");
    deck += &format!(
        "vgate1 gate1 0 pwl(0 1.2 1n 1.2 1.02n 0 {:e} 0 {:e} 1.2 {:e} 1.2 {:e} 0)\n",
        open - ramp / 2.0,
        open + ramp / 2.0,
        shut - ramp / 2.0,
        shut + ramp / 2.0
    );
    let read = shut + 100e-9;
    deck += &format!(".control\ntran 1p {:e} 0 10p\nmeas tran stored find v(q) at={read:e}\nmeas tran before find v(q) at=2.9n\n", read + 10e-12);
    deck += "print stored before > figures.txt\n.endc\n.end\n";
    deck
}

/// The cell must write both values at the table's pulse width, and lose one of them
/// 30% short of it.
#[test]
#[ignore]
fn latch_pulse_width_writes_at_its_table_value_only() {
    let cell = latch();
    let timing = cell.group("pin", "GATE1").unwrap().timing("GATE1", "min_pulse_width").unwrap();
    assert_eq!(timing.simple("when"), Some("GATE2"));
    let table = Table::from_group(timing.groups.iter().find(|g| g.kind == "rise_constraint").unwrap()).unwrap();
    let (slew, width) = (table.index_1[0], table.values[0][0]);
    assert!(width > 0.05, "a width of {width} ns is too short to show a 30% change");

    let mut short_stored = Vec::new();
    for value in [false, true] {
        let at_rail = |level: f64, high: bool| (level - if high { VDD } else { 0.0 }).abs() < 0.1 * VDD;
        let written = |level: f64| at_rail(level, value);
        let held = |level: f64| at_rail(level, !value);
        let at = simulate(&format!("latch_pulse_at_{}", u8::from(value)), pulse_deck(value, width, slew));
        let short = simulate(&format!("latch_pulse_short_{}", u8::from(value)), pulse_deck(value, 0.7 * width, slew));
        println!(
            "write of {}: {width:.4} ns pulse leaves Q at {:.3} V, {:.4} ns at {:.3} V",
            u8::from(value),
            figure(&at, "stored"),
            0.7 * width,
            figure(&short, "stored")
        );
        assert!(held(figure(&at, "before")) && held(figure(&short, "before")), "Q did not start at {}", u8::from(!value));
        assert!(written(figure(&at, "stored")), "a pulse of {width} ns does not write {}", u8::from(value));
        short_stored.push(written(figure(&short, "stored")));
    }
    assert!(short_stored.contains(&false), "both values are still written 30% short of a width of {width} ns");
}

// ------------------------------------------------------------------------------
// Time step of the table decks
// ------------------------------------------------------------------------------

/// The characteriser's table deck of one point with its transient on a fixed 1 ps
/// step, measured as the characteriser measures; returns the Liberty's delay at the
/// point and that run's, in ns.
fn table_point_against_fixed_step(corner_name: &str, cell: &str, related: &str, kind: ArcKind, edge: Edge, slew: usize, load: usize) -> (f64, f64) {
    let corners = spice::corner::read_corners(&root().join("signoff/crest.limits.toml")).unwrap();
    let corner = corners.iter().find(|c| c.name == corner_name).unwrap_or_else(|| panic!("no corner {corner_name}")).clone();
    let model = ::char::model::model(cell).unwrap();
    let arc = model.arcs.iter().find(|a| a.related == related && a.kind == kind).expect("no such arc");
    let netlist = folder("CREST_CHAR_NETLISTS", "build/extracted").join(format!("{cell}.spice"));
    let text = std::fs::read_to_string(&netlist).unwrap_or_else(|e| panic!("{}: {e}; run make models first", netlist.display()));
    let setup = Setup {
        corner: corner.clone(),
        models: pdk().join("libs.tech/ngspice/models/cornerMOSlv.lib"),
        netlist: netlist.clone(),
        cell: cell.to_string(),
        ports: spice::netlist::subckt_ports(&text, cell).unwrap(),
        inputs: model.inputs.iter().map(|s| s.to_string()).collect(),
    };
    let sequence = model.sequence(if edge == Edge::Rise { arc.rise } else { arc.fall }).unwrap();
    let points = ::char::characterise::arc_grid(&model, kind);
    let point = points[slew * ::char::liberty::LOADS_PF.len() + load];

    // the Liberty's value at the point
    let library = liberty_reader::read(&folder("CREST_CHAR_LIB", "build/lib").join(format!("crest_{corner_name}.lib"))).unwrap();
    let pin = library.group("cell", cell).unwrap().group("pin", arc.output).unwrap();
    let word = match kind {
        ArcKind::Enable => "three_state_enable",
        _ => "combinational",
    };
    let timing = pin.timing(related, word).unwrap();
    let table = Table::from_group(timing.groups.iter().find(|g| g.kind == if edge == Edge::Rise { "cell_rise" } else { "cell_fall" }).unwrap()).unwrap();
    assert!((table.index_1[slew] * 1e-9 - point.slew).abs() < 1e-15 && (table.index_2[load] * 1e-12 - point.load).abs() < 1e-18, "the grid and the Liberty's axes differ");
    let liberty_ns = table.values[slew][load];

    let deck = ::char::deck::table_deck(&setup, &sequence, arc.output, &[point], model.drive, ::char::characterise::table_load(kind, edge)).unwrap();
    let tran = deck.lines().find(|l| l.starts_with("tran ")).expect("the table deck has no tran line").to_string();
    let words: Vec<&str> = tran.split_whitespace().collect();
    let fixed = deck.replace(&tran, &format!("tran 1p {} 0 1p", words[2]));
    let (pin_name, input_edge) = sequence.edge.clone().unwrap();
    let measure = |name: &str, deck: String| -> f64 {
        let dir = root().join("build/runs/second").join(name);
        let job = Job { name: name.into(), dir: dir.clone(), deck };
        runner::run_all(&[job], 1, &runner::spiceinit(&pdk())).into_iter().next().unwrap().unwrap();
        let wave = Wave::read(&dir.join(::char::deck::point_file(0))).unwrap();
        let input = format!("v({})", pin_name.to_ascii_lowercase());
        let output = format!("v({})", arc.output.to_ascii_lowercase());
        let source = format!("i(v{})", pin_name.to_ascii_lowercase());
        let probes = Probes { input: &input, output: &output, supply: "i(vvdd)", input_source: &source };
        let start = ::char::deck::edge_time(&sequence);
        measure::transition(&wave, &probes, corner.vdd, start, input_edge, edge, &point).unwrap().delay * 1e9
    };
    (liberty_ns, measure(&format!("{cell}_fixed_step"), fixed))
}

/// The slowest enable edge into the lightest load at the slow corner: Z falls in
/// about 0.3 ns inside an OE ramp of 4.2 ns.
#[test]
#[ignore]
fn enable_at_the_slowest_ramp_agrees_with_a_fixed_step() {
    let (liberty, fixed) = table_point_against_fixed_step("slow_1p08V_125C", "crt_rdz_x2", "OE", ArcKind::Enable, Edge::Fall, 6, 0);
    close("slow enable of Z falling, fixed 1 ps step (ns)", liberty, fixed, 0.05, 0.002);
}
