// ==============================================================================
// main.rs  the crest command
// ==============================================================================

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use sg13g2::devices::Layers;
use sg13g2::Tech;
use views::lef::MetalLayer;

mod spec;

const USAGE: &str = "usage:
  crest kit                               print what was read from the PDK
  crest build [--spec FILE] [--out DIR]   draw every cell and write its views
  crest dump FILE.gds                     canonical dump of a GDS, read with gds21";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(String::as_str) {
        Some("kit") => kit(),
        Some("build") => build(&args[1..]),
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

fn option(args: &[String], name: &str, default: &str) -> Result<PathBuf, String> {
    let mut value = PathBuf::from(default);
    let mut i = 0;
    while i < args.len() {
        if args[i] == name {
            value = PathBuf::from(args.get(i + 1).ok_or_else(|| format!("{name} needs a value"))?);
            i += 2;
        } else if args[i].starts_with("--") && (args[i] == "--spec" || args[i] == "--out") {
            i += 2;
        } else {
            return Err(format!("unknown argument '{}'\n{USAGE}", args[i]));
        }
    }
    Ok(value)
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
    let spec_path = option(args, "--spec", "spec/hitcnt.toml")?;
    let out = option(args, "--out", "build")?;
    let spec = spec::load(&spec_path)?;
    let tech = load_tech()?;
    let layers = Layers::new(&tech);
    let metals = [MetalLayer { drawing: layers.metal1, name: "Metal1" }];

    for name in spec.cells.keys() {
        if !cells::CELLS.contains(&name.as_str()) {
            return Err(format!("{}: [cell.{name}] names a cell that has no generator", spec_path.display()));
        }
    }

    let mut macros = Vec::new();
    for name in cells::CELLS {
        let cell_spec = spec.cells.get(name).ok_or_else(|| format!("{}: no [cell.{name}]", spec_path.display()))?;
        let drawn = cells::build(name, &tech, cell_spec.sites, &cell_spec.pins)?;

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
        println!("{name:<14} {:>2} sites  {:>7.3} um2  {} shapes", cell_spec.sites, area, drawn.cell.shapes.len());
    }
    write(&out.join("lef").join("crest.lef"), &views::lef::write_library(&macros))?;
    Ok(())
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
