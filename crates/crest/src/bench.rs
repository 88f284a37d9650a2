// ==============================================================================
// bench.rs  crest paper and crest strike
// ==============================================================================

use std::path::{Path, PathBuf};

use spice::corner::at_corner;
use spice::runner;
use upset::cases::{Bench, CELL};
use upset::paper::{self, Study, SETS};
use upset::strike::Charges;

use crate::args::{options, workers};
use crate::spec;

pub const TEMPLATE: &str = "benches/paper.sp";

fn read(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))
}

fn charges(spec: &spec::Spec) -> Charges {
    Charges { long: spec.inject.charge(true), short: spec.inject.charge(false) }
}

// ------------------------------------------------------------------------------
// crest paper, the signoff command bench
// ------------------------------------------------------------------------------

const PAPER_OPTIONS: [&str; 3] = ["--spec", "--template", "--jobs"];

pub fn paper(args: &[String]) -> Result<(), String> {
    let found = options(args, &PAPER_OPTIONS)?;
    let spec = spec::load(Path::new(found.get("--spec").map_or("spec/hitcnt.toml", String::as_str)))?;
    let template_path = PathBuf::from(found.get("--template").map_or(TEMPLATE, String::as_str));
    let workers = workers(found.get("--jobs"))?;

    let variable = |name: &str| std::env::var(name).map_err(|_| format!("{name} is not set; crest paper runs as a signoff command bench"));
    let header = PathBuf::from(variable("SIGNOFF_HEADER")?);
    let netlist = PathBuf::from(variable("SIGNOFF_NETLIST")?);
    let dir = PathBuf::from(variable("SIGNOFF_DIR")?);
    let corner = variable("SIGNOFF_CORNER")?;
    let vdd_text = variable("SIGNOFF_VDD")?;
    let vdd: f64 = vdd_text.parse().map_err(|_| format!("SIGNOFF_VDD = {vdd_text} is not a number"))?;

    let bench = Bench {
        template: read(&template_path)?,
        header,
        netlist,
        vdd,
        runs: dir.join("runs"),
        spiceinit: runner::spiceinit(&sg13g2::Tech::pdk_dir()?),
    };
    let outcomes = bench.run_both(&paper::paper_cases(&charges(&spec)), workers)?;
    let cpu: f64 = outcomes.iter().map(|o| o.cpu_seconds).sum();

    println!("paper bench of {CELL} at {corner}, stored 0, {} runs, {cpu:.1} s of CPU", outcomes.len());
    paper::print_paper(&outcomes)
}

// ------------------------------------------------------------------------------
// crest strike, the same cases outside signoff
// ------------------------------------------------------------------------------

const STRIKE_OPTIONS: [&str; 9] = ["--corner", "--limits", "--netlist", "--spec", "--template", "--runs", "--jobs", "--pdk", "--nodes"];

pub fn strike(args: &[String]) -> Result<(), String> {
    let set = args.first().filter(|s| SETS.contains(&s.as_str())).ok_or_else(|| format!("crest strike needs one of {}", SETS.join(", ")))?;
    let found = options(&args[1..], &STRIKE_OPTIONS)?;
    let get = |name: &str, default: &str| found.get(name).cloned().unwrap_or_else(|| default.to_string());
    let limits = PathBuf::from(get("--limits", "signoff/crest.limits.toml"));
    let netlist = PathBuf::from(get("--netlist", &format!("cells/{CELL}/{CELL}.spice")));
    let netlist = netlist.canonicalize().map_err(|e| format!("{}: {e}", netlist.display()))?;
    let pdk = match found.get("--pdk") {
        Some(path) => PathBuf::from(path),
        None => sg13g2::Tech::pdk_dir()?,
    };
    let runs = PathBuf::from(get("--runs", "build/runs/strike")).join(set);
    let (corner, runs, header) = at_corner(&limits, found.get("--corner").map(String::as_str), &runs, &pdk)?;

    let study = Study {
        bench: Bench {
            template: read(Path::new(&get("--template", TEMPLATE)))?,
            header,
            netlist: netlist.clone(),
            vdd: corner.vdd,
            runs,
            spiceinit: runner::spiceinit(&pdk),
        },
        netlist_text: read(&netlist)?,
        charges: charges(&spec::load(Path::new(&get("--spec", "spec/hitcnt.toml")))?),
        workers: workers(found.get("--jobs"))?,
        nodes: found.get("--nodes").map(|list| list.split(',').map(str::to_string).collect()),
    };
    println!("{set} of {CELL} at {}, netlist {}", corner.name, netlist.display());
    paper::run_set(set, &study)
}
