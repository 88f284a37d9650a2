// ==============================================================================
// rails.rs  crest rails, the one-rail bench of crt_tnul_x1
// ==============================================================================

use std::path::{Path, PathBuf};

use upset::rails::{self, Bench, Setup, Test, CELL};
use spice::runner;

use crate::args::{options, workers};
use spice::corner::at_corner;

pub const TEMPLATE: &str = "benches/rails.sp";

const OPTIONS: [&str; 7] = ["--corner", "--netlist", "--limits", "--template", "--runs", "--jobs", "--pdk"];

fn read(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))
}

fn absolute(path: &Path) -> Result<PathBuf, String> {
    path.canonicalize().map_err(|e| format!("{}: {e}", path.display()))
}

fn variable(name: &str) -> Result<String, String> {
    std::env::var(name).map_err(|_| format!("{name} is not set; crest rails runs as a signoff command bench, or with --corner"))
}

struct Place {
    corner: String,
    header: PathBuf,
    netlist: PathBuf,
    vdd: f64,
    runs: PathBuf,
}

// ------------------------------------------------------------------------------
// Corner, header and netlist
// ------------------------------------------------------------------------------

/// From signoff's variables, or for --corner from the limits file with a header written here.
fn place(found: &std::collections::BTreeMap<String, String>, pdk: &Path) -> Result<Place, String> {
    let given_netlist = found.get("--netlist").map(PathBuf::from);

    let Some(name) = found.get("--corner") else {
        let vdd_text = variable("SIGNOFF_VDD")?;
        let vdd: f64 = vdd_text.parse().map_err(|_| format!("SIGNOFF_VDD = {vdd_text} is not a number"))?;
        let netlist = match given_netlist {
            Some(path) => path,
            None => PathBuf::from(variable("SIGNOFF_NETLIST")?),
        };
        return Ok(Place {
            corner: variable("SIGNOFF_CORNER")?,
            header: absolute(Path::new(&variable("SIGNOFF_HEADER")?))?,
            netlist: absolute(&netlist)?,
            vdd,
            runs: match found.get("--runs") {
                Some(path) => PathBuf::from(path),
                None => PathBuf::from(variable("SIGNOFF_DIR")?).join("runs"),
            },
        });
    };

    let limits = PathBuf::from(found.get("--limits").map_or("signoff/crest.limits.toml", String::as_str));
    let runs = PathBuf::from(found.get("--runs").map_or("build/runs/rails", String::as_str));
    let (corner, runs, header) = at_corner(&limits, Some(name), &runs, pdk)?;
    let netlist = given_netlist.unwrap_or_else(|| PathBuf::from(format!("cells/{CELL}/{CELL}.spice")));
    Ok(Place { corner: corner.name.clone(), header, netlist: absolute(&netlist)?, vdd: corner.vdd, runs })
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
    let place = place(&found, &pdk)?;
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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn an_unknown_corner_fails() {
        let limits = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../signoff/crest.limits.toml");
        let found = std::collections::BTreeMap::from([
            ("--corner".to_string(), "nokit".to_string()),
            ("--limits".to_string(), limits.display().to_string()),
        ]);
        let error = place(&found, Path::new("/nonexistent")).err().unwrap();
        assert!(error.contains("nokit"), "{error}");
    }
}
