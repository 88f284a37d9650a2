// ==============================================================================
// inject.rs  crest inject, the strike sets of a latch
// ==============================================================================

use std::path::{Path, PathBuf};

use spice::runner;
use upset::cases::{Bench, Latch, KIT_LATCH, TNUL};
use upset::inject::{outcome_table, print_report, Inject, Set};
use upset::strike::Charges;

use crate::args::{options, workers};
use crate::place::place;
use crate::spec;

const OPTIONS: [&str; 12] = ["--latch", "--sets", "--outcomes", "--corner", "--netlist", "--limits", "--spec", "--template", "--restart", "--runs", "--jobs", "--pdk"];

/// Templates of each latch: the full run and the restarted case.
fn latch(name: &str) -> Result<(Latch, &'static str, &'static str), String> {
    match name {
        "tnul" => Ok((TNUL, "benches/paper.sp", "benches/inject.sp")),
        "kit" => Ok((KIT_LATCH, "benches/kit_latch.sp", "benches/kit_latch_restart.sp")),
        other => Err(format!("--latch {other}: the latches are tnul and kit")),
    }
}

/// The sets of the CI rows with the flip searches, or every triple of strikeable nodes.
fn sets(name: &str) -> Result<(Vec<Set>, bool), String> {
    match name {
        "rows" => Ok((Set::ROWS.to_vec(), true)),
        "full" => Ok((vec![Set::Full], false)),
        other => Err(format!("--sets {other}: the choices are rows and full")),
    }
}

fn read(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))
}

pub fn run(args: &[String]) -> Result<(), String> {
    let found = options(args, &OPTIONS)?;
    let (latch, template, restart) = latch(found.get("--latch").map_or("tnul", String::as_str))?;
    let (sets, flips) = sets(found.get("--sets").map_or("rows", String::as_str))?;
    let pdk = match found.get("--pdk") {
        Some(path) => PathBuf::from(path),
        None => sg13g2::Tech::pdk_dir()?,
    };
    let default_netlist = format!("build/extracted/{}.spice", latch.cell);
    let place = place(&found, &pdk, "build/runs/inject", &default_netlist)?;
    let spec = spec::load(Path::new(found.get("--spec").map_or("spec/hitcnt.toml", String::as_str)))?;

    let inject = Inject {
        bench: Bench {
            template: read(Path::new(found.get("--template").map_or(template, String::as_str)))?,
            header: place.header.clone(),
            netlist: place.netlist.clone(),
            vdd: place.vdd,
            runs: place.runs.clone(),
            spiceinit: runner::spiceinit(&pdk),
        },
        restart: read(Path::new(found.get("--restart").map_or(restart, String::as_str)))?,
        latch,
        netlist_text: read(&place.netlist)?,
        charges: Charges { long: spec.inject.charge(true), short: spec.inject.charge(false) },
        workers: workers(found.get("--jobs"))?,
    };

    println!("inject bench of {} at {}, vdd {} V", latch.cell, place.corner, place.vdd);
    println!("  netlist {}", place.netlist.display());
    let report = inject.run(&sets, flips)?;
    if let Some(path) = found.get("--outcomes") {
        std::fs::write(path, outcome_table(&report, &place.corner)).map_err(|e| format!("{path}: {e}"))?;
    }
    print_report(&report, &inject.charges, &place.corner)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn latches_and_sets_are_named() {
        assert_eq!(latch("kit").unwrap().0.cell, "sg13g2_dlhq_1");
        assert!(latch("nokit").unwrap_err().contains("nokit"));
        assert_eq!(sets("rows").unwrap(), (Set::ROWS.to_vec(), true));
        assert!(sets("all").is_err());
    }
}
