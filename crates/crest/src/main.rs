// ==============================================================================
// main.rs  the crest command
// ==============================================================================

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use sg13g2::devices::Layers;
use sg13g2::Tech;
use views::lef::MetalLayer;

mod args;
mod bench;
mod block;
mod budget;
mod capture;
mod inject;
mod place;
mod rails;
mod spec;
mod swap;

const USAGE: &str = "usage:
  crest kit                               print what was read from the PDK
  crest cells                             list the cells that have a generator
  crest build [--spec FILE] [--out DIR]   draw every cell and write its views
  crest char [--limits FILE] [--extracted DIR] [--lef DIR] [--out DIR] [--runs DIR] [--jobs N] [--cells A,B]
                                          characterise every cell with ngspice into Liberty
  crest verilog [--lib FILE] [--out DIR]  write the Verilog model of every cell in a Liberty file
  crest datasheet [--lib DIR] [--out DIR] [--figures DIR] [CELL ...]
                                          write each cell's datasheet beside its kit cell
  crest paper [--spec FILE] [--template FILE] [--jobs N]
                                          the paper bench of crt_tnul_x1, run by signoff
  crest strike levels|write|paper|section4|flip|degraded [--corner NAME] [--netlist FILE] [--spec FILE]
               [--limits FILE] [--template FILE] [--runs DIR] [--jobs N] [--pdk DIR]
                                          strike cases of crt_tnul_x1 outside signoff
  crest rails [--corner NAME] [--netlist FILE] [--limits FILE] [--template FILE] [--runs DIR] [--jobs N] [--pdk DIR]
                                          one-rail bench of crt_tnul_x1, run by signoff or at --corner
  crest capture [--corner NAME] [--netlist FILE] [--lib DIR] [--limits FILE] [--template FILE] [--runs DIR] [--jobs N] [--pdk DIR]
                                          crt_tnul_x1 at its own setup from a settled start, run by signoff or at --corner
  crest swap [--corner NAME] [--netlist FILE] [--model FILE] [--limits FILE] [--template FILE] [--runs DIR] [--jobs N] [--pdk DIR]
                                          crt_ce2_x1 against its Verilog model when A and B swap, run by signoff or at --corner
  crest inject [--latch tnul|kit] [--sets rows|full] [--outcomes FILE] [--corner NAME] [--netlist FILE] [--limits FILE] [--spec FILE]
               [--template FILE] [--restart FILE] [--runs DIR] [--jobs N] [--pdk DIR]
                                          singles, pairs, triples and flip charges of a latch, run by signoff or at --corner
  crest budget --logs DIR                 CPU time of the strike benches in signoff's command logs
  crest block --placement FILE --design-area-log FILE --min-utilisation X
                                          cell counts, flips and utilisation of the routed block
  crest dump FILE.gds                     canonical dump of a GDS, read with gds21";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(String::as_str) {
        Some("kit") => kit(),
        Some("cells") => {
            println!("{}", cells::CELLS.join("\n"));
            Ok(())
        }
        Some("build") => build(&args[1..]),
        Some("char") => characterise(&args[1..]),
        Some("verilog") => verilog(&args[1..]),
        Some("datasheet") => datasheet(&args[1..]),
        Some("paper") => bench::paper(&args[1..]),
        Some("strike") => bench::strike(&args[1..]),
        Some("rails") => rails::run(&args[1..]),
        Some("capture") => capture::run(&args[1..]),
        Some("swap") => swap::run(&args[1..]),
        Some("inject") => inject::run(&args[1..]),
        Some("budget") => budget::run(&args[1..]),
        Some("block") => block(&args[1..]),
        Some("dump") => dump(&args[1..]),
        _ => Err(USAGE.to_string()),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("crest: {message}");
            ExitCode::FAILURE
        }
    }
}

const BUILD_OPTIONS: [&str; 2] = ["--spec", "--out"];
const VERILOG_OPTIONS: [&str; 2] = ["--lib", "--out"];
const CHAR_OPTIONS: [&str; 7] = ["--limits", "--extracted", "--lef", "--out", "--runs", "--jobs", "--cells"];

/// The value of `name` among `args`, every one of which must be a known option with a value.
fn option(args: &[String], known: &[&str], name: &str, default: &str) -> Result<PathBuf, String> {
    let found = args::options(args, known).map_err(|e| format!("{e}\n{USAGE}"))?;
    Ok(PathBuf::from(found.get(name).map_or(default, String::as_str)))
}

fn load_tech() -> Result<Tech, String> {
    Tech::load(&Tech::pdk_dir()?)
}

// ------------------------------------------------------------------------------
// crest kit
// ------------------------------------------------------------------------------

fn kit() -> Result<(), String> {
    let tech = load_tech()?;
    let row = &tech.row;
    println!("kit      {}", tech.root.display());
    println!("rules    {} values from {}", tech.rules.len(), sg13g2::kit::RULES_FILE);
    println!("layers   {} from {} and {}", tech.layers.len(), sg13g2::kit::LAYER_PROPERTIES_FILE, sg13g2::kit::MAP_FILE);
    println!("template {} in {}", sg13g2::kit::TEMPLATE_CELL, sg13g2::kit::CELL_GDS_FILE);
    let rows = [
        ("row height", row.height),
        ("site width", row.site_width),
        ("rail width", row.rail_width),
        ("NWell bottom", row.nwell_bottom),
        ("NWell top", row.nwell_top),
        ("NWell past side", row.nwell_overhang),
        ("pSD bottom", row.psd_bottom),
        ("pSD top", row.psd_top),
        ("pSD past side", row.psd_overhang),
        ("tap pSD half height", row.tap_psd_half_height),
        ("tap pSD past side", row.tap_psd_overhang),
        ("tap Activ half height", row.tap_half_height),
        ("tap contact pitch", row.tap_contact_pitch),
        ("tap contact offset", row.tap_contact_offset),
    ];
    for (name, value) in rows {
        println!("  {name:<22} {:>8.3} um", value as f64 / 1000.0);
    }
    for name in ["Activ.drawing", "GatPoly.drawing", "Cont.drawing", "NWell.drawing", "pSD.drawing", "Metal1.drawing", "Metal1.pin", "Metal1.text", "prBoundary.boundary"] {
        println!("  {name:<22} {}", tech.layer(name));
    }
    Ok(())
}

// ------------------------------------------------------------------------------
// crest build
// ------------------------------------------------------------------------------

fn write(path: &Path, text: &str) -> Result<(), String> {
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|e| format!("{}: {e}", parent.display()))?;
    }
    std::fs::write(path, text).map_err(|e| format!("{}: {e}", path.display()))
}

fn build(args: &[String]) -> Result<(), String> {
    let spec_path = option(args, &BUILD_OPTIONS, "--spec", "spec/hitcnt.toml")?;
    let out = option(args, &BUILD_OPTIONS, "--out", "build")?;
    let spec = spec::load(&spec_path)?;
    let tech = load_tech()?;
    let layers = Layers::new(&tech);
    let metals = [
        MetalLayer { drawing: layers.metal1, name: "Metal1", pins: true },
        MetalLayer { drawing: tech.layer("Metal2.drawing"), name: "Metal2", pins: false },
        MetalLayer { drawing: tech.layer("Metal3.drawing"), name: "Metal3", pins: false },
    ];

    for name in spec.cells.keys() {
        if !cells::CELLS.contains(&name.as_str()) {
            return Err(format!("{}: [cell.{name}] names a cell that has no generator", spec_path.display()));
        }
    }

    let mut macros = Vec::new();
    for name in cells::CELLS {
        let cell_spec = spec.cells.get(name).ok_or_else(|| format!("{}: no [cell.{name}]", spec_path.display()))?;
        let started = std::time::Instant::now();
        let drawn = cells::build(name, &tech, cell_spec.sites, &cell_spec.pins)?;
        let seconds = started.elapsed().as_secs_f64();

        let schematic_path = PathBuf::from(format!("cells/{name}/{name}.spice"));
        let schematic = std::fs::read_to_string(&schematic_path)
            .map_err(|e| format!("{}: {e}", schematic_path.display()))?;
        let ports = views::cdl::subckt_ports(&schematic, name)?;

        let mut library = geom::Library::new(name);
        library.add(drawn.cell.clone());
        geom::gds::write(&library, &out.join("gds").join(format!("{name}.gds")))?;

        let lef = views::lef::write_macro(&drawn, &ports, &metals)?;
        write(&out.join("lef").join(format!("{name}.lef")), &views::lef::write_library(&[lef.clone()]))?;
        macros.push(lef);
        write(&out.join("cdl").join(format!("{name}.cdl")), &views::cdl::to_cdl(&schematic, &drawn)?)?;

        let area = drawn.width as f64 * drawn.height as f64 / 1e6;
        println!("{name:<14} {:>2} sites  {:>7.3} um2  {} shapes  drawn in {seconds:.2} s", cell_spec.sites, area, drawn.cell.shapes.len());
        let mut before = 0;
        for (cause, width) in &drawn.widths {
            println!("  {cause:<18} {:>7.3} um  (+{:.3})", *width as f64 / 1000.0, (width - before) as f64 / 1000.0);
            before = *width;
        }
        if let Some((busiest, tracks)) = drawn.routing {
            println!("  {busiest} nets cross the busiest cut, on {tracks} tracks of Metal2 and of Metal3");
        }
    }
    write(&out.join("lef").join("crest.lef"), &views::lef::write_library(&macros))?;
    Ok(())
}

// ------------------------------------------------------------------------------
// crest char
// ------------------------------------------------------------------------------

/// The slow process and supply at room temperature, where the latch writes more
/// slowly than at the slow corner, so its pulse widths go into the datasheet.
fn cold_slow_corner() -> spice::corner::Corner {
    spice::corner::Corner { name: "slow_1p08V_25C".into(), process: "ss".into(), vdd: 1.08, temp: 25.0 }
}

fn characterise(args: &[String]) -> Result<(), String> {
    let limits = option(args, &CHAR_OPTIONS, "--limits", "signoff/crest.limits.toml")?;
    let extracted = option(args, &CHAR_OPTIONS, "--extracted", "build/extracted")?;
    let lef = option(args, &CHAR_OPTIONS, "--lef", "build/lef")?;
    let out = option(args, &CHAR_OPTIONS, "--out", "build/lib")?;
    let runs = option(args, &CHAR_OPTIONS, "--runs", "build/runs/char")?;
    let workers = args::workers(args::options(args, &CHAR_OPTIONS)?.get("--jobs"))?;

    let every = cells::CELLS.join(",");
    let chosen = option(args, &CHAR_OPTIONS, "--cells", &every)?;
    let chosen: Vec<String> = chosen.to_string_lossy().split(',').map(str::to_string).collect();
    if let Some(unknown) = chosen.iter().find(|c| !cells::CELLS.contains(&c.as_str()) && ::char::model::model(c).is_err()) {
        return Err(format!("--cells names {unknown}, which has no generator and no characterisation model"));
    }

    let corners = spice::corner::read_corners(&limits)?;
    let options = ::char::characterise::Options {
        cells: chosen,
        corners,
        pdk: Tech::pdk_dir()?,
        extracted,
        lef,
        runs,
        workers,
        pulse_corners: vec![cold_slow_corner()],
    };
    let outcome = ::char::characterise::characterise(&options)?;

    let generator = if options.extracted == Path::new("build/extracted") {
        "crest char from the netlists of signoff extract".to_string()
    } else {
        format!("crest char from the netlists in {}", options.extracted.display())
    };
    for (corner, cells) in &outcome.libraries {
        let path = out.join(format!("{}.lib", ::char::liberty::library_name(corner)));
        write(&path, &::char::liberty::write_library(corner, &generator, cells))?;
        println!("wrote {}", path.display());
    }
    let path = out.join(::char::widths::FILE);
    write(&path, &::char::widths::write(&outcome.widths, &generator))?;
    println!("wrote {}", path.display());
    println!("{:<14} {:<18} {:>5} {:>12} {:>9} {:>7}", "cell", "corner", "runs", "simulations", "cpu (s)", "raised");
    for ((cell, corner), effort) in &outcome.effort {
        println!("{cell:<14} {corner:<18} {:>5} {:>12} {:>9.1} {:>7}", effort.runs, effort.simulations, effort.cpu_seconds, effort.raised);
    }
    Ok(())
}

// ------------------------------------------------------------------------------
// crest verilog
// ------------------------------------------------------------------------------

fn verilog(args: &[String]) -> Result<(), String> {
    let lib = option(args, &VERILOG_OPTIONS, "--lib", "build/lib/crest_typ_1p20V_25C.lib")?;
    let out = option(args, &VERILOG_OPTIONS, "--out", "build/verilog")?;
    let library = ::char::liberty_reader::read(&lib)?;
    let source = lib.file_name().map(|n| n.to_string_lossy().to_string()).unwrap_or_default();
    let mut names: Vec<String> = cells::CELLS.iter().map(|c| c.to_string()).collect();
    names.extend(library.groups_of("cell").map(|c| c.name().to_string()).filter(|c| !cells::CELLS.contains(&c.as_str())));
    for name in &names {
        let schematic_path = PathBuf::from(format!("cells/{name}/{name}.spice"));
        let schematic = std::fs::read_to_string(&schematic_path).map_err(|e| format!("{}: {e}", schematic_path.display()))?;
        let ports = views::cdl::subckt_ports(&schematic, name)?;
        let text = views::verilog::model(&library, name, &ports, &source).map_err(|e| format!("{}: {e}", lib.display()))?;
        let path = out.join(format!("{name}.v"));
        write(&path, &text)?;
        println!("wrote {}", path.display());
    }
    Ok(())
}

// ------------------------------------------------------------------------------
// crest datasheet
// ------------------------------------------------------------------------------

fn datasheet(args: &[String]) -> Result<(), String> {
    let mut folders = [
        ("--lib",     PathBuf::from("build/lib")),
        ("--out",     PathBuf::from("doc/datasheets")),
        ("--figures", PathBuf::from("build/datasheets")),
    ];
    let mut chosen = Vec::new();
    let mut i = 0;
    while i < args.len() {
        if let Some(folder) = folders.iter_mut().find(|(name, _)| *name == args[i]) {
            folder.1 = PathBuf::from(args.get(i + 1).ok_or_else(|| format!("{} needs a value", args[i]))?);
            i += 2;
        } else if args[i].starts_with('-') {
            return Err(format!("unknown argument '{}'\n{USAGE}", args[i]));
        } else {
            chosen.push(args[i].clone());
            i += 1;
        }
    }
    let [(_, lib), (_, out), (_, figures)] = folders;
    if chosen.is_empty() {
        chosen = cells::CELLS.iter().map(|c| c.to_string()).collect();
    }
    if let Some(unknown) = chosen.iter().find(|c| !cells::CELLS.contains(&c.as_str())) {
        return Err(format!("{unknown} is not a cell of the library"));
    }

    let kit = Tech::pdk_dir()?.join("libs.ref/sg13g2_stdcell/lib");
    let libraries = views::datasheet::read_libraries(&lib, &kit)?;
    let widths = views::datasheet::read_widths(&lib)?;
    let command: Vec<String> = std::iter::once("crest".to_string()).chain(std::env::args().skip(1)).collect();
    let provenance = views::datasheet::provenance(&command.join(" "));
    for name in &chosen {
        let (page, numbers) = views::datasheet::write(name, &libraries, &widths, &provenance, &out, &figures)?;
        println!("wrote {} and {}", page.display(), numbers.display());
        let picture = out.join(format!("{name}.png"));
        if !picture.is_file() {
            println!("  no picture yet: klayout -zz -r scripts/cell_picture.py -rd gds=build/gds/{name}.gds -rd cell={name} -rd out={}", picture.display());
        }
    }
    Ok(())
}

// ------------------------------------------------------------------------------
// crest block
// ------------------------------------------------------------------------------

fn block(args: &[String]) -> Result<(), String> {
    let known = ["--placement", "--design-area-log", "--min-utilisation"];
    let found = args::options(args, &known).map_err(|e| format!("{e}\n{USAGE}"))?;
    let path = found.get("--placement").ok_or_else(|| format!("--placement is needed\n{USAGE}"))?;
    let log_path = found.get("--design-area-log").ok_or_else(|| format!("--design-area-log is needed\n{USAGE}"))?;
    let text = found.get("--min-utilisation").ok_or_else(|| format!("--min-utilisation is needed\n{USAGE}"))?;
    let minimum: f64 = text
        .parse()
        .ok()
        .filter(|v: &f64| (0.0..=1.0).contains(v))
        .ok_or_else(|| format!("--min-utilisation {text} is not a fraction"))?;
    let text = std::fs::read_to_string(path).map_err(|e| format!("{path}: {e}"))?;
    let placement = block::parse(&text).map_err(|e| format!("{path}: {e}"))?;
    let summary = block::summarise(&placement).map_err(|e| format!("{path}: {e}"))?;
    print!("{}", block::report(&summary, minimum));

    // second calculation of the same figure
    let log = std::fs::read_to_string(log_path).map_err(|e| format!("{log_path}: {e}"))?;
    let (area, percent) = block::design_area(&log).map_err(|e| format!("{log_path}: {e}"))?;
    println!("openroad     {area} um2 used, {percent}%");
    let mut faults = block::judge(&summary, &cells::CELLS, minimum);
    if let Err(difference) = block::compare_design_area(&summary, area, percent) {
        faults.push(difference);
    }
    if faults.is_empty() {
        Ok(())
    } else {
        Err(format!("{path}:\n  {}", faults.join("\n  ")))
    }
}

// ------------------------------------------------------------------------------
// crest dump
// ------------------------------------------------------------------------------

fn dump(args: &[String]) -> Result<(), String> {
    let [file] = args else {
        return Err(USAGE.to_string());
    };
    print!("{}", geom::dump::dump_gds(Path::new(file))?);
    Ok(())
}

// ------------------------------------------------------------------------------
// Tests
// ------------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const PENDING: &str = include_str!("../../../signoff/pending");

    // Every cell of the default spec, drawn at its sites and pin tracks, keeps
    // its Metal2 and Metal3 inside the rail bands. A cell that does not yet
    // stands in the pending list as cell:CELL:rails, and must fail until the
    // row is removed.
    #[test]
    fn every_built_cell_keeps_its_metal_in_the_bands_or_is_listed() {
        let tech = load_tech().unwrap();
        let spec = spec::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../spec/hitcnt.toml")).unwrap();
        for name in cells::CELLS {
            let cell_spec = &spec.cells[name];
            let drawn = cells::build(name, &tech, cell_spec.sites, &cell_spec.pins).unwrap();
            let listed = PENDING.lines().any(|line| line.split_whitespace().next() == Some(&format!("cell:{name}:rails")));
            let result = cells::bands::check(&drawn.cell, &tech);
            assert_eq!(result.is_err(), listed, "{name}: {result:?}");
        }
    }
}
