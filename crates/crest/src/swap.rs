// ==============================================================================
// swap.rs  crest swap, crt_ce2_x1 against its Verilog model when A and B swap
// ==============================================================================

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use char::swap::{self, Case, Miss, Window, CELL};
use spice::runner::{self, Job};
use upset::cases::read_measures;

use crate::args::{options, workers};
use crate::place::place;

pub const TEMPLATE: &str = "benches/swap.sp";
pub const MODEL: &str = "build/verilog/crt_ce2_x1.v";

const OPTIONS: [&str; 8] = ["--corner", "--netlist", "--model", "--limits", "--template", "--runs", "--jobs", "--pdk"];

fn read(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))
}

/// Runs a tool in `dir`; a failure prints its output.
fn tool(dir: &Path, program: &str, args: &[&str]) -> Result<String, String> {
    let output = Command::new(program).args(args).current_dir(dir).output().map_err(|e| format!("{program}: {e}"))?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    if !output.status.success() {
        return Err(format!("{program} {} failed in {}:\n{text}", args.join(" "), dir.display()));
    }
    Ok(text)
}

/// The model's windows of every case, from one Icarus run.
fn model_windows(model: &Path, dir: &Path, cases: &[Case]) -> Result<BTreeMap<String, Vec<Window>>, String> {
    std::fs::create_dir_all(dir).map_err(|e| format!("{}: {e}", dir.display()))?;
    std::fs::write(dir.join("swap_tb.v"), swap::testbench(cases)).map_err(|e| format!("{}: {e}", dir.display()))?;
    let model = model.canonicalize().map_err(|e| format!("{}: {e}", model.display()))?;
    tool(dir, "iverilog", &["-g2012", "-o", "swap_tb.vvp", "swap_tb.v", &model.display().to_string()])?;
    let output = tool(dir, "vvp", &["-n", "swap_tb.vvp"])?;
    std::fs::write(dir.join("vvp.log"), &output).map_err(|e| format!("{}: {e}", dir.display()))?;
    swap::model_windows(&output, cases)
}

// ------------------------------------------------------------------------------
// crest swap
// ------------------------------------------------------------------------------

pub fn run(args: &[String]) -> Result<(), String> {
    let found = options(args, &OPTIONS)?;
    let pdk = match found.get("--pdk") {
        Some(path) => PathBuf::from(path),
        None => sg13g2::Tech::pdk_dir()?,
    };
    let place = place(&found, &pdk, "build/runs/swap", &format!("build/extracted/{CELL}.spice"))?;
    let template = read(Path::new(found.get("--template").map_or(TEMPLATE, String::as_str)))?;
    let model = PathBuf::from(found.get("--model").map_or(MODEL, String::as_str));
    let cases = swap::cases();

    // the extracted cell, one run for each deck
    let mut jobs: Vec<Job> = Vec::new();
    for case in &cases {
        if jobs.iter().any(|j| j.name == case.deck_name()) {
            continue;
        }
        let deck = swap::deck(&template, &place.header, &place.netlist, case, place.vdd)?;
        jobs.push(Job { name: case.deck_name(), dir: place.runs.join(case.deck_name()), deck });
    }
    let mut cell: BTreeMap<String, String> = BTreeMap::new();
    let mut cpu = 0.0;
    for result in runner::run_all(&jobs, workers(found.get("--jobs"))?, &runner::spiceinit(&pdk)) {
        let done = result?;
        cpu += done.cpu_seconds;
        cell.insert(done.name.clone(), read(&done.dir.join("ngspice.log"))?);
    }
    let model_runs = model_windows(&model, &place.runs.join("model"), &cases)?;

    println!("swap bench of {CELL} at {}, vdd {} V, {} cases, {cpu:.1} s of CPU", place.corner, place.vdd, cases.len());
    println!("  netlist {}", place.netlist.display());
    println!("  model {}", model.display());
    let mut judged: Vec<(Case, Vec<Miss>)> = Vec::new();
    for case in &cases {
        let values = read_measures(&cell[&case.deck_name()], &["s_", "n_", "x_", "e_"]).map_err(|e| format!("{}: {e}", case.deck_name()))?;
        let cell_windows = swap::cell_windows(&values, case, place.vdd)?;
        let model_windows = &model_runs[&case.name()];
        let misses = swap::misses(case, &cell_windows, model_windows)?;
        let moves: Vec<String> = (0..swap::MOVES)
            .map(|k| format!("{} / {}", swap::describe(&cell_windows[k]), swap::describe(&model_windows[k])))
            .collect();
        println!("  {:<22} {:<6} cell / model: {}", case.name(), if misses.is_empty() { "agrees" } else { "MISSES" }, moves.join("; "));
        judged.push((*case, misses));
    }
    println!("same_instant = {}", swap::figure(&judged, |c| c.skew == 0.0)?);
    println!("skewed = {}", swap::figure(&judged, |c| c.skew > 0.0)?);
    Ok(())
}
