// ==============================================================================
// rails.rs  crest rails, the one-rail bench of crt_tnul_x1
// ==============================================================================

use std::path::{Path, PathBuf};

use upset::rails::{self, Bench, Setup, Test, CELL};
use spice::runner;

use crate::args::{options, workers};
use crate::place::place;

pub const TEMPLATE: &str = "benches/rails.sp";

const OPTIONS: [&str; 7] = ["--corner", "--netlist", "--limits", "--template", "--runs", "--jobs", "--pdk"];

fn read(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))
}

// ------------------------------------------------------------------------------
// crest rails
// ------------------------------------------------------------------------------

pub fn run(args: &[String]) -> Result<(), String> {
    let found = options(args, &OPTIONS)?;
    let pdk = match found.get("--pdk") {
        Some(path) => PathBuf::from(path),
        None => sg13g2::Tech::pdk_dir()?,
    };
    let place = place(&found, &pdk, "build/runs/rails", &format!("cells/{CELL}/{CELL}.spice"))?;
    let template = read(Path::new(found.get("--template").map_or(TEMPLATE, String::as_str)))?;
    let inner = rails::inner_nets(&read(&place.netlist)?).map_err(|e| format!("{}: {e}", place.netlist.display()))?;

    let bench = Bench {
        setup: Setup { template, header: place.header.clone(), netlist: place.netlist.clone(), vdd: place.vdd },
        inner,
        runs: place.runs.clone(),
        spiceinit: runner::spiceinit(&pdk),
    };
    let outcomes = bench.run(workers(found.get("--jobs"))?)?;
    let cpu: f64 = outcomes.iter().map(|o| o.cpu_seconds).sum();
    let runs = outcomes.len() + outcomes.iter().filter(|o| o.case.test == Test::Dc).count();

    println!("rails bench of {CELL} at {}, vdd {} V, {} cases, {runs} runs, {cpu:.1} s of CPU", place.corner, place.vdd, outcomes.len());
    println!("  netlist {}", place.netlist.display());
    for outcome in &outcomes {
        println!("  {}", rails::describe(outcome, place.vdd));
    }
    let verdicts: Vec<_> = outcomes.iter().map(|o| (o.case, o.verdict.clone())).collect();
    println!("one_rail = {}", rails::one_rail(&verdicts)?);
    Ok(())
}
