// ==============================================================================
// capture.rs  crest capture, crt_tnul_x1 at its own setup
// ==============================================================================

use std::path::{Path, PathBuf};

use char::capture::{self, Bench};
use char::liberty_reader;
use spice::runner;
use upset::cases::CELL;

use crate::args::{options, workers};
use crate::place::place;

pub const TEMPLATE: &str = "benches/capture.sp";

const OPTIONS: [&str; 8] = ["--corner", "--netlist", "--limits", "--template", "--lib", "--runs", "--jobs", "--pdk"];

pub fn run(args: &[String]) -> Result<(), String> {
    let found = options(args, &OPTIONS)?;
    let pdk = match found.get("--pdk") {
        Some(path) => PathBuf::from(path),
        None => sg13g2::Tech::pdk_dir()?,
    };
    let place = place(&found, &pdk, "build/runs/capture", &format!("build/extracted/{CELL}.spice"))?;
    let template_path = Path::new(found.get("--template").map_or(TEMPLATE, String::as_str));
    let template = std::fs::read_to_string(template_path).map_err(|e| format!("{}: {e}", template_path.display()))?;
    let library_path = Path::new(found.get("--lib").map_or("build/lib", String::as_str)).join(format!("crest_{}.lib", place.corner));
    let library = liberty_reader::read(&library_path)?;

    let bench = Bench {
        template,
        header: place.header.clone(),
        netlist: place.netlist.clone(),
        library,
        vdd: place.vdd,
        runs: place.runs.clone(),
        spiceinit: runner::spiceinit(&pdk),
    };
    let outcomes = bench.run(workers(found.get("--jobs"))?)?;
    let cpu: f64 = outcomes.iter().map(|o| o.cpu_seconds).sum();

    println!("capture bench of {CELL} at {}, vdd {} V, {} cases, {cpu:.1} s of CPU", place.corner, place.vdd, outcomes.len());
    println!("  setup from {}", library_path.display());
    println!("  netlist {}", place.netlist.display());
    for outcome in &outcomes {
        println!("  {}", capture::describe(outcome));
    }
    let verdicts: Vec<_> = outcomes.iter().map(|o| (o.case, o.verdict.clone())).collect();
    println!("setup_at_table = {}", capture::setup_at_table(&verdicts)?);
    Ok(())
}
