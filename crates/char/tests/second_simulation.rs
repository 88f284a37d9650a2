// ==============================================================================
// second_simulation.rs  Liberty figures that sign-off never simulates
// ==============================================================================

// These need the built library and the extracted netlists, so `make char-check`
// runs them with --ignored after `make models`.

use std::path::{Path, PathBuf};

use ::char::liberty_reader::{self, Group, Table};
use ::char::runner::{self, Job};

const CORNER: &str = "typ_1p20V_25C";
const VDD: f64 = 1.2;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap()
}

fn pdk() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is not set")).join("ihp-sg13g2")
}

fn library() -> Group {
    liberty_reader::read(&root().join(format!("build/lib/crest_{CORNER}.lib"))).unwrap()
}

fn header(title: &str, cell: &str) -> String {
    let netlist = root().join(format!("build/extracted/{cell}.spice"));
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
