// ==============================================================================
// datasheet.rs  one-page cell datasheet beside the kit cell
// ==============================================================================

use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::process::Command;

use ::char::liberty::LOADS_PF;
use ::char::liberty_reader::{self, Group, Table};

// ------------------------------------------------------------------------------
// Conditions and pairings
// ------------------------------------------------------------------------------

/// Input slew (20 to 80%) of the reported point, a grid point of every table.
pub const SLEW_NS: f64 = 0.0966;
/// Load of the reported point for a cell of drive 1; a stronger cell gets a multiple.
pub const LOAD_PF: f64 = 0.0234;

pub struct Corner {
    pub key: &'static str,
    pub title: &'static str,
    pub process: &'static str,
    pub vdd: f64,
    pub temp: f64,
    pub suffix: &'static str,
}

pub const CORNERS: [Corner; 2] = [
    Corner { key: "typ",  title: "Typical", process: "tt", vdd: 1.2,  temp: 25.0,  suffix: "typ_1p20V_25C" },
    Corner { key: "slow", title: "Slow",    process: "ss", vdd: 1.08, temp: 125.0, suffix: "slow_1p08V_125C" },
];

/// One arc of a crest cell and the arc of its kit cell that it is reported beside.
pub struct Pairing {
    pub cell: &'static str,
    pub name: &'static str,
    pub related: &'static str,
    pub output: &'static str,
    pub timing_type: &'static str,
    /// The `when` of the crest arc, if it has one.
    pub condition: &'static str,
    pub kit_related: &'static str,
    pub kit_output: &'static str,
    pub kit_timing_type: &'static str,
    pub kit_condition: &'static str,
    pub energy: bool,
}

// A disable books no energy, so it has none to compare.
pub const PAIRINGS: [Pairing; 7] = [
    Pairing { cell: "crt_ce2_x1",  name: "A_Y",          related: "A",     output: "Y", timing_type: "combinational",       condition: "",
              kit_related: "D",    kit_output: "Q", kit_timing_type: "combinational",       kit_condition: "latch transparent", energy: true },
    Pairing { cell: "crt_rdz_x2",  name: "A_Z",          related: "A",     output: "Z", timing_type: "combinational",       condition: "",
              kit_related: "A",    kit_output: "Z", kit_timing_type: "combinational",       kit_condition: "",                  energy: true },
    Pairing { cell: "crt_rdz_x2",  name: "OE_Z_enable",  related: "OE",    output: "Z", timing_type: "three_state_enable",  condition: "",
              kit_related: "TE_B", kit_output: "Z", kit_timing_type: "three_state_enable",  kit_condition: "",                  energy: true },
    Pairing { cell: "crt_rdz_x2",  name: "OE_Z_disable", related: "OE",    output: "Z", timing_type: "three_state_disable", condition: "",
              kit_related: "TE_B", kit_output: "Z", kit_timing_type: "three_state_disable", kit_condition: "",                  energy: false },
    Pairing { cell: "crt_tnul_x1", name: "D_Q",          related: "D",     output: "Q", timing_type: "combinational",       condition: "",
              kit_related: "D",    kit_output: "Q", kit_timing_type: "combinational",       kit_condition: "",                  energy: true },
    Pairing { cell: "crt_tnul_x1", name: "GATE1_Q",      related: "GATE1", output: "Q", timing_type: "rising_edge",         condition: "GATE2",
              kit_related: "GATE", kit_output: "Q", kit_timing_type: "rising_edge",         kit_condition: "",                  energy: true },
    Pairing { cell: "crt_tnul_x1", name: "GATE2_Q",      related: "GATE2", output: "Q", timing_type: "rising_edge",         condition: "GATE1",
              kit_related: "GATE", kit_output: "Q", kit_timing_type: "rising_edge",         kit_condition: "",                  energy: true },
];

/// One setup or hold check of a crest cell and the check of its kit cell that it is
/// reported beside, of the same timing type.
pub struct CheckPairing {
    pub cell: &'static str,
    pub name: &'static str,
    pub pin: &'static str,
    pub related: &'static str,
    pub timing_type: &'static str,
    pub condition: &'static str,
    pub kit_pin: &'static str,
    pub kit_related: &'static str,
}

pub const CHECK_PAIRINGS: [CheckPairing; 4] = [
    CheckPairing { cell: "crt_tnul_x1", name: "D_GATE1_setup", pin: "D", related: "GATE1", timing_type: "setup_falling", condition: "GATE2", kit_pin: "D", kit_related: "GATE" },
    CheckPairing { cell: "crt_tnul_x1", name: "D_GATE2_setup", pin: "D", related: "GATE2", timing_type: "setup_falling", condition: "GATE1", kit_pin: "D", kit_related: "GATE" },
    CheckPairing { cell: "crt_tnul_x1", name: "D_GATE1_hold",  pin: "D", related: "GATE1", timing_type: "hold_falling",  condition: "GATE2", kit_pin: "D", kit_related: "GATE" },
    CheckPairing { cell: "crt_tnul_x1", name: "D_GATE2_hold",  pin: "D", related: "GATE2", timing_type: "hold_falling",  condition: "GATE1", kit_pin: "D", kit_related: "GATE" },
];

/// The least high time of a pin of a crest cell, with its condition true, and the
/// kit cell's pin whose min_pulse_width it is reported beside.
pub struct PulsePairing {
    pub cell: &'static str,
    pub pin: &'static str,
    pub condition: &'static str,
    pub kit_pin: &'static str,
}

pub const PULSE_PAIRINGS: [PulsePairing; 2] = [
    PulsePairing { cell: "crt_tnul_x1", pin: "GATE1", condition: "GATE2", kit_pin: "GATE" },
    PulsePairing { cell: "crt_tnul_x1", pin: "GATE2", condition: "GATE1", kit_pin: "GATE" },
];

/// The latch has four times the transistors of the kit latch, so its area is also
/// given per transistor.
const PER_TRANSISTOR: [&str; 1] = ["crt_tnul_x1"];

const SUMMARIES: [(&str, &str); 3] = [
    ("crt_ce2_x1", "is a two-input C-element of drive strength 1. Its output Y rises once A and B are both high, \
                    falls once both are low, and keeps its level while they differ."),
    ("crt_rdz_x2", "is a non-inverting three-state driver of drive strength 2. Its output Z follows A while OE is high \
                    and is released while OE is low."),
    ("crt_tnul_x1", "is a latch of drive strength 1 that recovers from an upset of up to three of its nodes. \
                     Its output Q follows D while GATE1 and GATE2 are both high, and keeps its level once either gate falls."),
];

/// What a pin's capacitance stands for where it is not a lumped load, given before
/// the pin table.
const PIN_NOTES: [(&str, &str); 1] = [
    ("crt_tnul_x1", "For the D pin of crt_tnul_x1 this is the charge of a transparent write, most of it drawn through \
                     the write devices after the edge, so a timing tool overstates the delay of the cell that drives D, \
                     which is pessimistic for setup and optimistic for hold."),
];

/// What the slow Liberty file does not bound at the other conditions, given before
/// the table of pulse widths at those conditions.
const OTHER_CONDITION_NOTES: [(&str, &str); 1] = [
    ("crt_tnul_x1", "The slow Liberty file does not bound crt_tnul_x1 at the slow process and 25 °C, where D rising \
                     is not stored at the file's own setup values, and no setup is characterised there."),
];

#[derive(Clone, Copy, PartialEq)]
enum Source {
    Timing,
    Power,
}

struct Quantity {
    name: &'static str,
    title: &'static str,
    group: &'static str,
    unit: &'static str,
    source: Source,
}

const QUANTITIES: [Quantity; 6] = [
    Quantity { name: "rise_delay",      title: "Rise delay",      group: "cell_rise",       unit: "ns", source: Source::Timing },
    Quantity { name: "fall_delay",      title: "Fall delay",      group: "cell_fall",       unit: "ns", source: Source::Timing },
    Quantity { name: "rise_transition", title: "Rise transition", group: "rise_transition", unit: "ns", source: Source::Timing },
    Quantity { name: "fall_transition", title: "Fall transition", group: "fall_transition", unit: "ns", source: Source::Timing },
    Quantity { name: "rise_energy",     title: "Rise energy",     group: "rise_power",      unit: "pj", source: Source::Power },
    Quantity { name: "fall_energy",     title: "Fall energy",     group: "fall_power",      unit: "pj", source: Source::Power },
];

struct Constraint {
    name: &'static str,
    title: &'static str,
    group: &'static str,
}

const CONSTRAINTS: [Constraint; 2] = [
    Constraint { name: "rise", title: "rising",  group: "rise_constraint" },
    Constraint { name: "fall", title: "falling", group: "fall_constraint" },
];

fn unit_title(unit: &str) -> &str {
    match unit {
        "pj" => "pJ",
        "pw" => "pW",
        "pf" => "pF",
        "um2" => "um²",
        other => other,
    }
}

// ------------------------------------------------------------------------------
// Libraries
// ------------------------------------------------------------------------------

pub struct Library {
    pub path: PathBuf,
    pub group: Group,
}

pub struct CornerLibraries {
    pub corner: &'static Corner,
    pub ours: Library,
    pub kit: Library,
}

pub fn our_library_path(dir: &Path, corner: &Corner) -> PathBuf {
    dir.join(format!("crest_{}.lib", corner.suffix))
}

pub fn kit_library_path(dir: &Path, corner: &Corner) -> PathBuf {
    dir.join(format!("sg13g2_stdcell_{}.lib", corner.suffix))
}

/// A library must have been made at the corner it is read for.
fn check_corner(library: &Library, corner: &Corner) -> Result<(), String> {
    for (name, expected) in [("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)] {
        let value = library.group.number(name).map_err(|e| format!("{}: {e}", library.path.display()))?;
        if (value - expected).abs() > 1e-6 {
            return Err(format!("{}: {name} is {value}, not {expected} as the {} corner needs", library.path.display(), corner.key));
        }
    }
    Ok(())
}

pub fn read_libraries(ours: &Path, kit: &Path) -> Result<Vec<CornerLibraries>, String> {
    let mut libraries = Vec::new();
    for corner in &CORNERS {
        let read = |path: PathBuf| -> Result<Library, String> {
            let group = liberty_reader::read(&path)?;
            let library = Library { path, group };
            check_corner(&library, corner)?;
            Ok(library)
        };
        libraries.push(CornerLibraries {
            corner,
            ours: read(our_library_path(ours, corner))?,
            kit: read(kit_library_path(kit, corner))?,
        });
    }
    Ok(libraries)
}

fn cell<'a>(library: &'a Library, name: &str) -> Result<&'a Group, String> {
    library.group.group("cell", name).map_err(|_| format!("{}: no cell {name}", library.path.display()))
}

fn internal_power<'a>(pin: &'a Group, related: &str) -> Result<&'a Group, String> {
    pin.groups_of("internal_power")
        .find(|g| g.simple("related_pin") == Some(related) && g.simple("when").is_none())
        .ok_or_else(|| format!("pin {}: no internal_power from {related}", pin.name()))
}

/// The kit counts a three-state output's own capacitance in the load index of its
/// tables, so such a table is read at the load plus that capacitance to compare
/// both cells driving the same capacitor.
fn own_capacitance(pin: &Group, table: &Table) -> f64 {
    let offset = table.index_2[0] - LOADS_PF[0];
    let own = ["rise_capacitance", "fall_capacitance", "capacitance"].iter().filter_map(|n| pin.number(n).ok());
    if offset.abs() > 1e-9 && own.clone().any(|c| (c - offset).abs() < 1e-6) {
        offset
    } else {
        0.0
    }
}

/// The timing group of an arc, which must carry exactly the given `when` if one is given.
fn timing<'a>(pin: &'a Group, related: &str, timing_type: &str, condition: &str) -> Result<&'a Group, String> {
    if condition.is_empty() {
        return pin.timing(related, timing_type);
    }
    pin.groups_of("timing")
        .find(|t| {
            t.simple("related_pin") == Some(related)
                && t.simple("timing_type").unwrap_or("combinational") == timing_type
                && t.simple("when") == Some(condition)
        })
        .ok_or_else(|| format!("pin {}: no {timing_type} timing from {related} when {condition}", pin.name()))
}

/// One table value of an arc at the reported point, and the load index it was read at.
#[allow(clippy::too_many_arguments)]
fn arc_value(library: &Library, cell_name: &str, output: &str, related: &str, timing_type: &str, condition: &str, quantity: &Quantity, load: f64) -> Result<(f64, f64), String> {
    let context = |e: String| format!("{}: cell {cell_name}: {e}", library.path.display());
    let pin = cell(library, cell_name)?.group("pin", output).map_err(context)?;
    let holder = match quantity.source {
        Source::Timing => timing(pin, related, timing_type, condition),
        Source::Power => internal_power(pin, related),
    }
    .map_err(context)?;
    let group = holder.groups_of(quantity.group).next()
        .ok_or_else(|| context(format!("pin {output}: no {} in its {timing_type} arc from {related}", quantity.group)))?;
    let table = Table::from_group(group).map_err(context)?;
    let index = load + own_capacitance(pin, &table);
    let value = table.at(SLEW_NS, index)
        .map_err(|e| context(format!("pin {output}: {} from {related} at {SLEW_NS} ns, {index} pF: {e}", quantity.group)))?;
    Ok((value, index))
}

/// Grid points on either side of a slew that is not itself a grid point.
fn bracket(axis: &[f64], slew: f64) -> Option<(f64, f64)> {
    if axis.iter().any(|a| (a - slew).abs() < 1e-9) {
        return None;
    }
    axis.windows(2).find(|w| w[0] < slew && slew < w[1]).map(|w| (w[0], w[1]))
}

/// One constraint value of a check, at the reported slew on both the pin and the
/// related pin, with the grid points around that slew where it falls between them.
fn check_value(library: &Library, cell_name: &str, pin: &str, related: &str, timing_type: &str, condition: &str, name: &str) -> Result<(f64, Vec<(f64, f64)>), String> {
    let context = |e: String| format!("{}: cell {cell_name}: {e}", library.path.display());
    let pin_group = cell(library, cell_name)?.group("pin", pin).map_err(context)?;
    let holder = timing(pin_group, related, timing_type, condition).map_err(context)?;
    let group = holder.groups_of(name).next()
        .ok_or_else(|| context(format!("pin {pin}: no {name} in its {timing_type} check from {related}")))?;
    let table = Table::from_group(group).map_err(context)?;
    let value = table.at(SLEW_NS, SLEW_NS)
        .map_err(|e| context(format!("pin {pin}: {name} from {related} at {SLEW_NS} ns: {e}")))?;
    let brackets = [bracket(&table.index_1, SLEW_NS), bracket(&table.index_2, SLEW_NS)].into_iter().flatten().collect();
    Ok((value, brackets))
}

/// A min_pulse_width table's value at the reported slew.
fn pulse_value(library: &Library, cell_name: &str, pin: &str, condition: &str) -> Result<f64, String> {
    let context = |e: String| format!("{}: cell {cell_name}: {e}", library.path.display());
    let pin_group = cell(library, cell_name)?.group("pin", pin).map_err(context)?;
    let holder = timing(pin_group, pin, "min_pulse_width", condition).map_err(context)?;
    let group = holder.groups_of("rise_constraint").next().ok_or_else(|| context(format!("pin {pin}: no rise_constraint in its min_pulse_width")))?;
    let table = Table::from_group(group).map_err(context)?;
    table.along(SLEW_NS).map_err(|e| context(format!("pin {pin}: min_pulse_width at {SLEW_NS} ns: {e}")))
}

/// Pulse widths at corners that have no Liberty file, from crest char.
pub struct Widths {
    pub path: PathBuf,
    pub entries: Vec<::char::characterise::PulseWidths>,
}

pub fn read_widths(dir: &Path) -> Result<Widths, String> {
    let path = dir.join(::char::widths::FILE);
    let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
    let entries = ::char::widths::read(&text).map_err(|e| format!("{}: {e}", path.display()))?;
    Ok(Widths { path, entries })
}

/// A pulse width at a corner outside the Liberty files, read at the reported slew.
#[derive(Clone, Debug, PartialEq)]
pub struct ExtraWidth {
    pub pin: String,
    pub corner: spice::corner::Corner,
    pub width: f64,
}

fn extra_widths(cell_name: &str, widths: &Widths) -> Result<Vec<ExtraWidth>, String> {
    let mut found = Vec::new();
    for pairing in PULSE_PAIRINGS.iter().filter(|p| p.cell == cell_name) {
        let entries: Vec<_> = widths.entries.iter().filter(|w| w.cell == cell_name && w.pin == pairing.pin).collect();
        if entries.is_empty() {
            return Err(format!("{}: no pulse width of {cell_name} {}", widths.path.display(), pairing.pin));
        }
        for entry in entries {
            if entry.when != pairing.condition {
                return Err(format!("{}: the width of {cell_name} {} is taken with {} high, not {}", widths.path.display(), pairing.pin, entry.when, pairing.condition));
            }
            let column: Vec<Vec<f64>> = entry.high_ns.iter().map(|w| vec![*w]).collect();
            let table = Table { index_1: ::char::liberty::CHECK_SLEWS_NS.to_vec(), index_2: vec![0.0], values: column };
            found.push(ExtraWidth { pin: pairing.pin.to_string(), corner: entry.corner.clone(), width: table.along(SLEW_NS)? });
        }
    }
    Ok(found)
}

// ------------------------------------------------------------------------------
// Transistors
// ------------------------------------------------------------------------------

/// Where the transistors of both cells are counted: the schematics under `cells` and
/// the kit's SPICE netlist.
pub struct Netlists {
    pub cells: PathBuf,
    pub kit: PathBuf,
}

impl Netlists {
    /// cells/ of the working directory, and the kit's spice/ folder beside its lib/.
    pub fn standard(libraries: &[CornerLibraries]) -> Netlists {
        let kit = libraries.first().and_then(|l| l.kit.path.parent()).and_then(Path::parent).unwrap_or(Path::new(""));
        Netlists { cells: PathBuf::from("cells"), kit: kit.join("spice/sg13g2_stdcell.spice") }
    }

    pub fn schematic(&self, cell_name: &str) -> PathBuf {
        self.cells.join(cell_name).join(format!("{cell_name}.spice"))
    }
}

/// MOS transistors of one .subckt, each counted m times. Any other subcircuit call
/// fails, because its transistors would go uncounted.
pub fn count_transistors(path: &Path, cell_name: &str) -> Result<usize, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    let fail = |e: String| format!("{}: {e}", path.display());
    let mut inside = false;
    let mut found = false;
    let mut count = 0;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(card) = words.first().map(|w| w.to_ascii_lowercase()) else { continue };
        if card == ".subckt" {
            inside = words.get(1) == Some(&cell_name);
            found |= inside;
            continue;
        }
        if !inside || card.starts_with('*') {
            continue;
        }
        if card == ".ends" {
            inside = false;
        } else if card.starts_with('+') {
            return Err(fail(format!("{cell_name}: continuation lines are not read: '{}'", line.trim())));
        } else if card.starts_with('x') || card.starts_with('m') {
            let model = words.get(5).copied().unwrap_or("");
            if !(model.starts_with("sg13_") && model.ends_with("mos")) {
                return Err(fail(format!("{cell_name}: {} is no transistor of the kit ('{}')", words[0], line.trim())));
            }
            let multiplier = match words[6..].iter().find_map(|w| w.to_ascii_lowercase().strip_prefix("m=").map(str::to_string)) {
                Some(text) => text.parse::<usize>().ok().filter(|m| *m > 0)
                    .ok_or_else(|| fail(format!("{cell_name}: {} has the multiplier m={text}", words[0])))?,
                None => 1,
            };
            count += multiplier;
        }
    }
    if !found {
        return Err(fail(format!("no .subckt {cell_name}")));
    }
    if count == 0 {
        return Err(fail(format!("{cell_name} has no transistors")));
    }
    Ok(count)
}

// ------------------------------------------------------------------------------
// Figures
// ------------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Comparison {
    pub ours: f64,
    pub kit: f64,
    pub ratio: f64,
}

impl Comparison {
    fn new(ours: f64, kit: f64, what: &str) -> Result<Comparison, String> {
        if kit == 0.0 || !kit.is_finite() || !ours.is_finite() {
            return Err(format!("{what}: no ratio of {ours} to {kit}"));
        }
        Ok(Comparison { ours, kit, ratio: ours / kit })
    }
}

pub struct ArcFigures {
    pub pairing: &'static Pairing,
    pub values: Vec<(&'static str, &'static str, Comparison)>,
    /// Load indices of the kit's tables that differ from the stated load, by table.
    pub kit_loads: Vec<(&'static str, f64)>,
}

/// A setup or hold time beside the kit's, compared by difference because either can
/// be near zero or negative.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Difference {
    pub ours: f64,
    pub kit: f64,
    pub difference: f64,
}

pub struct CheckFigures {
    pub pairing: &'static CheckPairing,
    pub values: Vec<(&'static str, Difference)>,
}

pub struct CornerFigures {
    pub corner: &'static Corner,
    pub arcs: Vec<ArcFigures>,
    pub checks: Vec<CheckFigures>,
    pub pulses: Vec<(&'static PulsePairing, Comparison)>,
    pub leakage: Comparison,
}

pub struct Density {
    pub transistors: Comparison,
    pub area_per_transistor: Comparison,
    pub schematic: PathBuf,
    pub kit_netlist: PathBuf,
}

pub struct Pin {
    pub name: String,
    pub direction: String,
    pub three_state: bool,
    /// By corner, in pF.
    pub capacitance: Vec<Option<f64>>,
}

pub struct Figures {
    pub cell: String,
    pub kit_cell: String,
    pub load_pf: f64,
    pub area: Comparison,
    pub density: Option<Density>,
    pub function: FunctionTable,
    pub pins: Vec<Pin>,
    pub corners: Vec<CornerFigures>,
    /// Grid points around the reported slew in the check tables that lack it.
    pub check_brackets: Vec<(f64, f64)>,
    /// Pulse widths at corners outside the Liberty files, and the file they are read from.
    pub extra_widths: Vec<ExtraWidth>,
    pub widths_path: Option<PathBuf>,
}

pub fn pairings(cell_name: &str) -> Vec<&'static Pairing> {
    PAIRINGS.iter().filter(|p| p.cell == cell_name).collect()
}

pub fn check_pairings(cell_name: &str) -> Vec<&'static CheckPairing> {
    CHECK_PAIRINGS.iter().filter(|p| p.cell == cell_name).collect()
}

pub fn pulse_pairings(cell_name: &str) -> Vec<&'static PulsePairing> {
    PULSE_PAIRINGS.iter().filter(|p| p.cell == cell_name).collect()
}

pub fn figures(cell_name: &str, libraries: &[CornerLibraries], widths: &Widths) -> Result<Figures, String> {
    figures_from(cell_name, libraries, &Netlists::standard(libraries), widths)
}

pub fn figures_from(cell_name: &str, libraries: &[CornerLibraries], netlists: &Netlists, widths: &Widths) -> Result<Figures, String> {
    let model = ::char::model::model(cell_name)?;
    let kit_cell = model.kit_reference.to_string();
    let arcs = pairings(cell_name);
    if arcs.is_empty() {
        return Err(format!("{cell_name}: no arc is paired with the kit cell {kit_cell}"));
    }
    let first = libraries.first().ok_or("no libraries were read")?;
    let load = LOAD_PF * model.drive;

    let area = Comparison::new(
        cell(&first.ours, cell_name)?.number("area").map_err(|e| format!("{}: {e}", first.ours.path.display()))?,
        cell(&first.kit, &kit_cell)?.number("area").map_err(|e| format!("{}: {e}", first.kit.path.display()))?,
        "area",
    )?;
    let function = function_table(cell(&first.ours, cell_name)?).map_err(|e| format!("{}: {e}", first.ours.path.display()))?;

    // transistors
    let density = if PER_TRANSISTOR.contains(&cell_name) {
        let schematic = netlists.schematic(cell_name);
        let ours = count_transistors(&schematic, cell_name)? as f64;
        let kit = count_transistors(&netlists.kit, &kit_cell)? as f64;
        Some(Density {
            transistors: Comparison::new(ours, kit, "transistors")?,
            area_per_transistor: Comparison::new(area.ours / ours, area.kit / kit, "area per transistor")?,
            schematic,
            kit_netlist: netlists.kit.clone(),
        })
    } else {
        None
    };

    // pins
    let mut pins: Vec<Pin> = Vec::new();
    for group in cell(&first.ours, cell_name)?.groups_of("pin") {
        pins.push(Pin {
            name: group.name().to_string(),
            direction: group.simple("direction").unwrap_or("").to_string(),
            three_state: group.simple("three_state").is_some(),
            capacitance: Vec::new(),
        });
    }
    for corner in libraries {
        let ours = cell(&corner.ours, cell_name)?;
        for pin in &mut pins {
            let group = ours.group("pin", &pin.name).map_err(|e| format!("{}: {e}", corner.ours.path.display()))?;
            pin.capacitance.push(group.number("capacitance").ok());
        }
    }
    pins.sort_by_key(|p| (p.direction != "input", p.name.clone()));

    // arcs, checks and leakage
    let mut corners = Vec::new();
    let mut check_brackets = Vec::new();
    for corner in libraries {
        let key = corner.corner.key;
        let mut arc_figures = Vec::new();
        for pairing in &arcs {
            let mut values = Vec::new();
            let mut kit_loads = Vec::new();
            for quantity in QUANTITIES.iter().filter(|q| q.source == Source::Timing || pairing.energy) {
                let (ours, _) = arc_value(&corner.ours, cell_name, pairing.output, pairing.related, pairing.timing_type, pairing.condition, quantity, load)?;
                let (kit, index) = arc_value(&corner.kit, &kit_cell, pairing.kit_output, pairing.kit_related, pairing.kit_timing_type, "", quantity, load)?;
                if (index - load).abs() > 1e-9 {
                    kit_loads.push((quantity.group, index));
                }
                let what = format!("{key} {} {}", pairing.name, quantity.name);
                values.push((quantity.name, quantity.unit, Comparison::new(ours, kit, &what)?));
            }
            arc_figures.push(ArcFigures { pairing, values, kit_loads });
        }
        let mut checks = Vec::new();
        for pairing in check_pairings(cell_name) {
            let mut values = Vec::new();
            for constraint in &CONSTRAINTS {
                let (ours, ours_brackets) = check_value(&corner.ours, cell_name, pairing.pin, pairing.related, pairing.timing_type, pairing.condition, constraint.group)?;
                let (kit, kit_brackets) = check_value(&corner.kit, &kit_cell, pairing.kit_pin, pairing.kit_related, pairing.timing_type, "", constraint.group)?;
                for found in ours_brackets.into_iter().chain(kit_brackets) {
                    if !check_brackets.contains(&found) {
                        check_brackets.push(found);
                    }
                }
                values.push((constraint.name, Difference { ours, kit, difference: ours - kit }));
            }
            checks.push(CheckFigures { pairing, values });
        }
        let leakage = |library: &Library, name: &str| -> Result<f64, String> {
            cell(library, name)?.number("cell_leakage_power").map_err(|e| format!("{}: {e}", library.path.display()))
        };
        let leakage = Comparison::new(leakage(&corner.ours, cell_name)?, leakage(&corner.kit, &kit_cell)?, "leakage")?;
        let mut pulses = Vec::new();
        for pairing in pulse_pairings(cell_name) {
            let ours = pulse_value(&corner.ours, cell_name, pairing.pin, pairing.condition)?;
            let kit = pulse_value(&corner.kit, &kit_cell, pairing.kit_pin, "")?;
            pulses.push((pairing, Comparison::new(ours, kit, &format!("{key} {} pulse width", pairing.pin))?));
        }
        corners.push(CornerFigures { corner: corner.corner, arcs: arc_figures, checks, pulses, leakage });
    }
    let (extra_widths, widths_path) = if pulse_pairings(cell_name).is_empty() {
        (Vec::new(), None)
    } else {
        (extra_widths(cell_name, widths)?, Some(widths.path.clone()))
    };

    Ok(Figures { cell: cell_name.to_string(), kit_cell, load_pf: load, area, density, function, pins, corners, check_brackets, extra_widths, widths_path })
}

// ------------------------------------------------------------------------------
// Function table
// ------------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct FunctionTable {
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub rows: Vec<Vec<String>>,
}

#[derive(Clone, Debug, PartialEq)]
enum Expression {
    Constant(bool),
    Pin(String),
    Not(Box<Expression>),
    And(Box<Expression>, Box<Expression>),
    Or(Box<Expression>, Box<Expression>),
    Xor(Box<Expression>, Box<Expression>),
}

impl Expression {
    fn value(&self, levels: &[(String, bool)]) -> Result<bool, String> {
        Ok(match self {
            Expression::Constant(level) => *level,
            Expression::Pin(name) => levels.iter().find(|(n, _)| n == name).map(|(_, l)| *l).ok_or_else(|| format!("the function names {name}, which is no input"))?,
            Expression::Not(a) => !a.value(levels)?,
            Expression::And(a, b) => a.value(levels)? && b.value(levels)?,
            Expression::Or(a, b) => a.value(levels)? || b.value(levels)?,
            Expression::Xor(a, b) => a.value(levels)? ^ b.value(levels)?,
        })
    }
}

/// Liberty's function syntax: inversion binds first, then XOR, AND and OR.
struct ExpressionParser {
    chars: Vec<char>,
    at: usize,
    text: String,
}

impl ExpressionParser {
    fn parse(text: &str) -> Result<Expression, String> {
        let mut parser = ExpressionParser { chars: text.chars().collect(), at: 0, text: text.to_string() };
        let expression = parser.or()?;
        parser.skip();
        if parser.at != parser.chars.len() {
            return Err(parser.fail());
        }
        Ok(expression)
    }

    fn fail(&self) -> String {
        format!("cannot read the function '{}'", self.text)
    }

    fn skip(&mut self) {
        while self.chars.get(self.at).is_some_and(|c| c.is_whitespace()) {
            self.at += 1;
        }
    }

    fn peek(&mut self) -> Option<char> {
        self.skip();
        self.chars.get(self.at).copied()
    }

    fn or(&mut self) -> Result<Expression, String> {
        let mut left = self.and()?;
        while matches!(self.peek(), Some('|') | Some('+')) {
            self.at += 1;
            left = Expression::Or(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expression, String> {
        let mut left = self.xor()?;
        loop {
            match self.peek() {
                Some('&') | Some('*') => self.at += 1,
                Some(c) if c == '!' || c == '(' || c.is_ascii_alphanumeric() || c == '_' => {}
                _ => return Ok(left),
            }
            left = Expression::And(Box::new(left), Box::new(self.xor()?));
        }
    }

    fn xor(&mut self) -> Result<Expression, String> {
        let mut left = self.unary()?;
        while self.peek() == Some('^') {
            self.at += 1;
            left = Expression::Xor(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expression, String> {
        let mut expression = match self.peek() {
            Some('!') => {
                self.at += 1;
                return Ok(Expression::Not(Box::new(self.unary()?)));
            }
            Some('(') => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(')') {
                    return Err(self.fail());
                }
                self.at += 1;
                inner
            }
            Some(c) if c.is_ascii_alphanumeric() || c == '_' => {
                let start = self.at;
                while self.chars.get(self.at).is_some_and(|c| c.is_ascii_alphanumeric() || *c == '_') {
                    self.at += 1;
                }
                let word: String = self.chars[start..self.at].iter().collect();
                match word.as_str() {
                    "0" => Expression::Constant(false),
                    "1" => Expression::Constant(true),
                    _ => Expression::Pin(word),
                }
            }
            _ => return Err(self.fail()),
        };
        while self.chars.get(self.at) == Some(&'\'') {
            self.at += 1;
            expression = Expression::Not(Box::new(expression));
        }
        Ok(expression)
    }
}

fn level_word(level: bool) -> String {
    if level { "1" } else { "0" }.to_string()
}

/// Rows of a statetable as written, or every input vector of the output functions.
pub fn function_table(cell: &Group) -> Result<FunctionTable, String> {
    let outputs: Vec<&Group> = cell.groups_of("pin").filter(|p| p.simple("direction") == Some("output")).collect();
    if outputs.is_empty() {
        return Err(format!("cell {}: no output pin", cell.name()));
    }
    let output_names = outputs.iter().map(|p| p.name().to_string()).collect();

    if let Some(statetable) = cell.groups_of("statetable").next() {
        let inputs: Vec<String> = statetable.args.first().map(|a| a.split_whitespace().map(String::from).collect()).unwrap_or_default();
        let node = statetable.args.get(1).map(String::as_str).unwrap_or("");
        for pin in &outputs {
            let function = pin.simple("state_function").or(pin.simple("function")).unwrap_or("");
            if function != node {
                return Err(format!("cell {}: pin {} is '{function}', not the statetable's node {node}", cell.name(), pin.name()));
            }
        }
        let text = statetable.simple("table").ok_or_else(|| format!("cell {}: the statetable has no table", cell.name()))?;
        let mut rows = Vec::new();
        for row in text.split(',') {
            let fields: Vec<&str> = row.split(':').map(str::trim).collect();
            let levels: Vec<&str> = fields.first().map(|f| f.split_whitespace().collect()).unwrap_or_default();
            if fields.len() != 3 || levels.len() != inputs.len() {
                return Err(format!("cell {}: statetable row '{}' does not fit inputs '{}'", cell.name(), row.trim(), inputs.join(" ")));
            }
            let word = |symbol: &str| -> Result<String, String> {
                Ok(match symbol {
                    "L" => "0",
                    "H" => "1",
                    "-" => "x",
                    "N" => "no change",
                    "X" => "unknown",
                    _ => return Err(format!("cell {}: statetable symbol '{symbol}' is not read here", cell.name())),
                }
                .to_string())
            };
            let mut line = levels.iter().map(|s| word(s)).collect::<Result<Vec<_>, _>>()?;
            let next = word(fields[2])?;
            line.extend(outputs.iter().map(|_| next.clone()));
            rows.push(line);
        }
        return Ok(FunctionTable { inputs, outputs: output_names, rows });
    }

    let inputs: Vec<String> = cell.groups_of("pin").filter(|p| p.simple("direction") == Some("input")).map(|p| p.name().to_string()).collect();

    if let Some(latch) = cell.groups_of("latch").next() {
        let fail = |e: String| format!("cell {}: latch: {e}", cell.name());
        let parse = |name: &str| -> Result<Expression, String> {
            ExpressionParser::parse(latch.simple(name).ok_or_else(|| fail(format!("no {name}")))?).map_err(fail)
        };
        let (enable, data) = (parse("enable")?, parse("data_in")?);
        let mut inverted = Vec::new();
        for pin in &outputs {
            let function = pin.simple("function").unwrap_or("");
            match latch.args.iter().position(|a| a == function) {
                Some(position @ (0 | 1)) => inverted.push(position == 1),
                _ => return Err(fail(format!("pin {} is '{function}', not a node of the latch ({})", pin.name(), latch.args.join(",")))),
            }
        }
        let mut rows = Vec::new();
        for vector in 0..(1usize << inputs.len()) {
            let levels: Vec<(String, bool)> = inputs.iter().enumerate().map(|(i, n)| (n.clone(), vector >> (inputs.len() - 1 - i) & 1 == 1)).collect();
            let mut line: Vec<String> = levels.iter().map(|(_, l)| level_word(*l)).collect();
            let open = enable.value(&levels).map_err(fail)?;
            let level = data.value(&levels).map_err(fail)?;
            for inverted in &inverted {
                line.push(if open { level_word(level != *inverted) } else { "no change".to_string() });
            }
            rows.push(line);
        }
        return Ok(FunctionTable { inputs, outputs: output_names, rows });
    }

    let mut functions = Vec::new();
    for pin in &outputs {
        let parse = |name: &str| pin.simple(name).map(ExpressionParser::parse).transpose();
        let function = parse("function").map_err(|e| format!("cell {} pin {}: {e}", cell.name(), pin.name()))?
            .ok_or_else(|| format!("cell {} pin {}: no function", cell.name(), pin.name()))?;
        let off = parse("three_state").map_err(|e| format!("cell {} pin {}: {e}", cell.name(), pin.name()))?;
        functions.push((function, off));
    }
    let mut rows = Vec::new();
    for vector in 0..(1usize << inputs.len()) {
        let levels: Vec<(String, bool)> = inputs.iter().enumerate().map(|(i, n)| (n.clone(), vector >> (inputs.len() - 1 - i) & 1 == 1)).collect();
        let mut line: Vec<String> = levels.iter().map(|(_, l)| level_word(*l)).collect();
        for (function, off) in &functions {
            let released = match off {
                Some(off) => off.value(&levels)?,
                None => false,
            };
            line.push(if released { "Z".to_string() } else { level_word(function.value(&levels)?) });
        }
        rows.push(line);
    }
    Ok(FunctionTable { inputs, outputs: output_names, rows })
}

// ------------------------------------------------------------------------------
// Provenance
// ------------------------------------------------------------------------------

pub struct Provenance {
    pub command: String,
    pub commit: String,
}

/// The command line and the commit of the working tree it ran in.
pub fn provenance(command: &str) -> Provenance {
    let git = |args: &[&str]| -> Option<String> {
        let output = Command::new("git").args(args).output().ok()?;
        output.status.success().then(|| String::from_utf8_lossy(&output.stdout).trim().to_string())
    };
    // the pages and pictures themselves are left out, so that a regenerated set still names a clean commit
    let commit = match (git(&["rev-parse", "--short", "HEAD"]), git(&["status", "--porcelain", "--", ".", ":(exclude)doc/datasheets"])) {
        (Some(hash), Some(status)) if status.is_empty() => hash,
        (Some(hash), Some(_)) => format!("{hash} plus uncommitted changes"),
        _ => "an unknown commit (git did not answer)".to_string(),
    };
    Provenance { command: command.to_string(), commit }
}

// ------------------------------------------------------------------------------
// Figures file
// ------------------------------------------------------------------------------

/// Six significant digits, trailing zeros dropped.
fn figure(value: f64) -> String {
    if value == 0.0 || !value.is_finite() {
        return format!("{value}");
    }
    let magnitude = value.abs().log10().floor() as i32;
    let places = (5 - magnitude).max(0) as usize;
    let text = format!("{value:.places$}");
    if text.contains('.') { text.trim_end_matches('0').trim_end_matches('.').to_string() } else { text }
}

fn comparison_lines(out: &mut String, name: &str, unit: &str, comparison: &Comparison) {
    let width = 44;
    writeln!(out, "{:<width$} = {}", format!("{name}_{unit}"), figure(comparison.ours)).unwrap();
    writeln!(out, "{:<width$} = {}", format!("{name}_kit_{unit}"), figure(comparison.kit)).unwrap();
    writeln!(out, "{:<width$} = {}", format!("{name}_ratio"), figure(comparison.ratio)).unwrap();
}

pub fn figures_text(figures: &Figures, provenance: &Provenance) -> String {
    let mut out = String::new();
    writeln!(out, "# Generated by {} at commit {}; do not edit.", provenance.command, provenance.commit).unwrap();
    let width = 44;
    writeln!(out, "{:<width$} = {}", "cell", figures.cell).unwrap();
    writeln!(out, "{:<width$} = {}", "kit_cell", figures.kit_cell).unwrap();
    writeln!(out, "{:<width$} = {}", "slew_ns", figure(SLEW_NS)).unwrap();
    writeln!(out, "{:<width$} = {}", "load_pf", figure(figures.load_pf)).unwrap();
    comparison_lines(&mut out, "area", "um2", &figures.area);
    if let Some(density) = &figures.density {
        comparison_lines(&mut out, "transistors", "count", &density.transistors);
        comparison_lines(&mut out, "area_per_transistor", "um2", &density.area_per_transistor);
    }
    for (index, corner) in figures.corners.iter().enumerate() {
        let key = corner.corner.key;
        writeln!(out, "{:<width$} = {}", format!("{key}.vdd_v"), figure(corner.corner.vdd)).unwrap();
        writeln!(out, "{:<width$} = {}", format!("{key}.temp_c"), figure(corner.corner.temp)).unwrap();
        for pin in &figures.pins {
            if let Some(capacitance) = pin.capacitance[index] {
                writeln!(out, "{:<width$} = {}", format!("{key}.pin.{}.capacitance_pf", pin.name), figure(capacitance)).unwrap();
            }
        }
        for arc in &corner.arcs {
            for (name, unit, comparison) in &arc.values {
                comparison_lines(&mut out, &format!("{key}.{}.{name}", arc.pairing.name), unit, comparison);
            }
        }
        for check in &corner.checks {
            for (name, difference) in &check.values {
                let stem = format!("{key}.{}.{name}", check.pairing.name);
                writeln!(out, "{:<width$} = {}", format!("{stem}_ns"), figure(difference.ours)).unwrap();
                writeln!(out, "{:<width$} = {}", format!("{stem}_kit_ns"), figure(difference.kit)).unwrap();
                writeln!(out, "{:<width$} = {}", format!("{stem}_difference_ns"), figure(difference.difference)).unwrap();
            }
        }
        for (pairing, comparison) in &corner.pulses {
            comparison_lines(&mut out, &format!("{key}.{}_pulse.width", pairing.pin), "ns", comparison);
        }
        comparison_lines(&mut out, &format!("{key}.leakage"), "pw", &corner.leakage);
    }
    for extra in &figures.extra_widths {
        writeln!(out, "{:<width$} = {}", format!("{}.{}_pulse.width_ns", extra.corner.name, extra.pin), figure(extra.width)).unwrap();
    }
    out
}

// ------------------------------------------------------------------------------
// Page
// ------------------------------------------------------------------------------

/// A Markdown table with its columns padded to line up in the source.
fn table(header: &[&str], rows: &[Vec<String>], right: &[bool]) -> String {
    let mut widths: Vec<usize> = header.iter().map(|h| h.chars().count().max(3)).collect();
    for row in rows {
        for (width, cell) in widths.iter_mut().zip(row) {
            *width = (*width).max(cell.chars().count());
        }
    }
    let line = |cells: Vec<String>| -> String {
        let padded: Vec<String> = cells
            .iter()
            .zip(&widths)
            .zip(right)
            .map(|((c, &w), &r)| {
                let pad = " ".repeat(w.saturating_sub(c.chars().count()));
                if r { format!("{pad}{c}") } else { format!("{c}{pad}") }
            })
            .collect();
        format!("| {} |\n", padded.join(" | "))
    };
    let mut out = line(header.iter().map(|h| h.to_string()).collect());
    let rules = widths.iter().zip(right).map(|(&w, &r)| if r { format!("{}:", "-".repeat(w - 1)) } else { "-".repeat(w) });
    out.push_str(&format!("| {} |\n", rules.collect::<Vec<_>>().join(" | ")));
    for row in rows {
        out.push_str(&line(row.clone()));
    }
    out
}

/// Four significant digits, kept as written so that a column lines up.
fn shown(value: f64) -> String {
    if value == 0.0 || !value.is_finite() {
        return format!("{value}");
    }
    let magnitude = value.abs().log10().floor() as i32;
    let places = (3 - magnitude).max(0) as usize;
    format!("{value:.places$}")
}

fn arc_title(related: &str, output: &str, timing_type: &str) -> String {
    match timing_type {
        "three_state_enable" => format!("{related} to {output}, enable"),
        "three_state_disable" => format!("{related} to {output}, disable"),
        "rising_edge" => format!("{related} rising to {output}"),
        _ => format!("{related} to {output}"),
    }
}

fn check_title(pin: &str, related: &str, timing_type: &str) -> String {
    match timing_type.split_once('_') {
        Some((check, edge)) => format!("{pin} {check} to {related} {edge}"),
        None => format!("{pin} {timing_type} to {related}"),
    }
}

/// "GATE2 high" for the condition "GATE2", or the condition as written.
fn condition_title(condition: &str) -> String {
    if condition.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        format!("{condition} high")
    } else {
        condition.to_string()
    }
}

fn display(path: &Path) -> String {
    let text = path.display().to_string();
    match std::env::var("PDK_ROOT") {
        Ok(root) if !root.is_empty() && text.starts_with(&root) => format!("$PDK_ROOT{}", &text[root.len()..]),
        _ => text,
    }
}

pub fn markdown(figures: &Figures, libraries: &[CornerLibraries], provenance: &Provenance, picture: &str) -> String {
    let cell = &figures.cell;
    let kit = &figures.kit_cell;
    let summary = SUMMARIES.iter().find(|(c, _)| c == cell).map(|(_, s)| s.split_whitespace().collect::<Vec<_>>().join(" "));
    let mut out = String::new();
    writeln!(out, "<!-- Generated by crest datasheet; do not edit. -->").unwrap();
    writeln!(out, "# {cell}\n").unwrap();
    match summary {
        Some(summary) => writeln!(out, "{cell} {summary}").unwrap(),
        None => writeln!(out, "{cell} is a cell of the crest library.").unwrap(),
    }
    writeln!(out, "It is reported beside the kit cell {kit}, at the typical (tt, 1.20 V, 25 °C) and slow (ss, 1.08 V, 125 °C) corners.\n").unwrap();

    // function
    writeln!(out, "## 1. Function\n").unwrap();
    let table_of_function = &figures.function;
    writeln!(out, "The output levels for each input vector are listed below.\n").unwrap();
    let header: Vec<&str> = table_of_function.inputs.iter().chain(&table_of_function.outputs).map(String::as_str).collect();
    let right = vec![false; header.len()];
    writeln!(out, "{}", table(&header, &table_of_function.rows, &right)).unwrap();

    // pins
    writeln!(out, "## 2. Pins\n").unwrap();
    let three_state = figures.pins.iter().any(|p| p.three_state);
    let mut intro = String::from("The pins and their capacitance are listed below.");
    if three_state {
        intro.push_str(" A three-state output is given its capacitance with the driver off.");
    }
    if let Some((_, note)) = PIN_NOTES.iter().find(|(c, _)| c == cell) {
        intro.push(' ');
        intro.push_str(&note.split_whitespace().collect::<Vec<_>>().join(" "));
    }
    writeln!(out, "{intro}\n").unwrap();
    let rows: Vec<Vec<String>> = figures
        .pins
        .iter()
        .map(|p| {
            let mut row = vec![p.name.clone(), if p.three_state { format!("{} (three-state)", p.direction) } else { p.direction.clone() }];
            row.extend(p.capacitance.iter().map(|c| c.map(shown).unwrap_or_else(|| "-".into())));
            row
        })
        .collect();
    let titles: Vec<String> = libraries.iter().map(|l| format!("{} capacitance (pF)", l.corner.title)).collect();
    let mut header = vec!["Pin", "Direction"];
    header.extend(titles.iter().map(String::as_str));
    let mut right = vec![false, false];
    right.extend(titles.iter().map(|_| true));
    writeln!(out, "{}", table(&header, &rows, &right)).unwrap();

    // area
    writeln!(out, "## 3. Area\n").unwrap();
    writeln!(out, "The area of the cell is compared with that of {kit} below.\n").unwrap();
    let rows = vec![vec![shown(figures.area.ours), shown(figures.area.kit), format!("{:.2}", figures.area.ratio)]];
    writeln!(out, "{}", table(&[&format!("{cell} (um²)"), &format!("{kit} (um²)"), "Ratio"], &rows, &[true, true, true])).unwrap();
    if let Some(density) = &figures.density {
        writeln!(
            out,
            "The transistors are counted in {} and {}, each multiplier m counted as that many devices, \
             and the area per transistor is compared below.\n",
            display(&density.schematic),
            display(&density.kit_netlist)
        )
        .unwrap();
        let rows = vec![
            vec![
                "Transistors".to_string(),
                format!("{:.0}", density.transistors.ours),
                format!("{:.0}", density.transistors.kit),
                format!("{:.2}", density.transistors.ratio),
            ],
            vec![
                "Area per transistor (um²)".to_string(),
                shown(density.area_per_transistor.ours),
                shown(density.area_per_transistor.kit),
                format!("{:.2}", density.area_per_transistor.ratio),
            ],
        ];
        writeln!(out, "{}", table(&["Figure", cell, kit, "Ratio"], &rows, &[false, true, true, true])).unwrap();
    }

    // timing and power
    writeln!(out, "## 4. Timing and power\n").unwrap();
    writeln!(
        out,
        "Every figure is read from the Liberty tables at an input slew of {} ns (20 to 80%) and a load of {} pF. \
         Energy is the internal energy of one output transition, and the ratio is {cell} over {kit}. \
         The arcs are paired with those of {kit} as follows.\n",
        figure(SLEW_NS),
        figure(figures.load_pf)
    )
    .unwrap();
    let mut rows: Vec<Vec<String>> = pairings(cell)
        .iter()
        .map(|p| {
            let mut arc = arc_title(p.related, p.output, p.timing_type);
            if !p.condition.is_empty() {
                arc = format!("{arc} ({})", condition_title(p.condition));
            }
            let mut kit_arc = arc_title(p.kit_related, p.kit_output, p.kit_timing_type);
            if !p.kit_condition.is_empty() {
                kit_arc = format!("{kit_arc} ({})", p.kit_condition);
            }
            vec![arc, kit_arc]
        })
        .collect();
    for p in check_pairings(cell) {
        let mut check = check_title(p.pin, p.related, p.timing_type);
        if !p.condition.is_empty() {
            check = format!("{check} ({})", condition_title(p.condition));
        }
        rows.push(vec![check, check_title(p.kit_pin, p.kit_related, p.timing_type)]);
    }
    writeln!(out, "{}", table(&[cell, kit], &rows, &[false, false])).unwrap();
    if !check_pairings(cell).is_empty() {
        let mut text = format!(
            "Setup and hold are compared by their difference, {cell} less {kit}, because either time can be near zero or negative. \
             Each is read at a slew of {} ns on both pins.",
            figure(SLEW_NS)
        );
        if !figures.check_brackets.is_empty() {
            let points: Vec<String> = figures.check_brackets.iter().map(|(low, high)| format!("{} and {} ns", figure(*low), figure(*high))).collect();
            text.push_str(&format!(
                " Their tables have no point at that slew, so the value is interpolated linearly between the points at {}, as a timing tool reads it.",
                points.join(", ")
            ));
        }
        writeln!(out, "{text}\n").unwrap();
    }
    if let Some(first) = pulse_pairings(cell).first() {
        let pins: Vec<&str> = pulse_pairings(cell).iter().map(|p| p.pin).collect();
        writeln!(
            out,
            "A pulse width is the least time, between 50% points, for which {} must be high together to write either value, \
             read at a slew of {} ns. Each gate's figure is measured with the other gate held high and is compared with the \
             least high pulse of {} of {kit}. A timing tool checks the pulse of each pin alone, so where the two gates are \
             skewed their overlap must itself be as long as the figure.\n",
            pins.join(" and "),
            figure(SLEW_NS),
            first.kit_pin
        )
        .unwrap();
    }
    if pairings(cell).iter().any(|p| p.timing_type == "three_state_disable") {
        writeln!(out, "For a disable, rise is the output leaving a low level and fall is the output leaving a high level, as Liberty has it.\n").unwrap();
    }
    let mut shifted: Vec<String> = Vec::new();
    for corner in &figures.corners {
        let mut loads: Vec<String> = corner.arcs.iter().flat_map(|a| a.kit_loads.iter().map(|(_, load)| shown(*load))).collect();
        loads.sort();
        loads.dedup();
        if !loads.is_empty() {
            shifted.push(format!("{} pF at the {} corner", loads.join(" and "), corner.corner.title.to_lowercase()));
        }
    }
    if !shifted.is_empty() {
        writeln!(
            out,
            "Note that the tables of {kit} count the output's own capacitance in their load index, \
             so they are read at the load plus that capacitance ({}).\n",
            shifted.join(", ")
        )
        .unwrap();
    }
    for (number, corner) in figures.corners.iter().enumerate() {
        let c = corner.corner;
        writeln!(out, "### 4.{} {} corner\n", number + 1, c.title).unwrap();
        writeln!(out, "The {} corner is {}, {:.2} V and {} °C.\n", c.title.to_lowercase(), c.process, c.vdd, c.temp).unwrap();
        let mut rows = Vec::new();
        for arc in &corner.arcs {
            let p = arc.pairing;
            for (name, unit, comparison) in &arc.values {
                let title = QUANTITIES.iter().find(|q| q.name == *name).map(|q| q.title).unwrap_or(name);
                rows.push(vec![
                    arc_title(p.related, p.output, p.timing_type),
                    format!("{title} ({})", unit_title(unit)),
                    shown(comparison.ours),
                    shown(comparison.kit),
                    format!("{:.2}", comparison.ratio),
                ]);
            }
        }
        rows.push(vec!["".into(), "Leakage (pW)".into(), shown(corner.leakage.ours), shown(corner.leakage.kit), format!("{:.2}", corner.leakage.ratio)]);
        writeln!(out, "{}", table(&["Arc", "Figure", cell, kit, "Ratio"], &rows, &[false, false, true, true, true])).unwrap();
        if !corner.checks.is_empty() {
            writeln!(out, "The setup and hold times at the {} corner are listed below.\n", c.title.to_lowercase()).unwrap();
            let mut rows = Vec::new();
            for check in &corner.checks {
                let p = check.pairing;
                for (name, difference) in &check.values {
                    let edge = CONSTRAINTS.iter().find(|q| q.name == *name).map(|q| q.title).unwrap_or(name);
                    rows.push(vec![
                        check_title(p.pin, p.related, p.timing_type),
                        format!("{} {edge} (ns)", p.pin),
                        shown(difference.ours),
                        shown(difference.kit),
                        format!("{:+.4}", difference.difference),
                    ]);
                }
            }
            writeln!(out, "{}", table(&["Check", "Figure", cell, kit, "Difference (ns)"], &rows, &[false, false, true, true, true])).unwrap();
        }
        if !corner.pulses.is_empty() {
            writeln!(out, "The least pulse widths at the {} corner are listed below.\n", c.title.to_lowercase()).unwrap();
            let rows: Vec<Vec<String>> = corner
                .pulses
                .iter()
                .map(|(p, comparison)| {
                    vec![
                        format!("{} ({})", p.pin, condition_title(p.condition)),
                        "High pulse (ns)".to_string(),
                        shown(comparison.ours),
                        shown(comparison.kit),
                        format!("{:.2}", comparison.ratio),
                    ]
                })
                .collect();
            writeln!(out, "{}", table(&["Pin", "Figure", cell, kit, "Ratio"], &rows, &[false, false, true, true, true])).unwrap();
        }
    }
    if !figures.extra_widths.is_empty() {
        let number = figures.corners.len() + 1;
        writeln!(out, "### 4.{number} Pulse widths at other conditions\n").unwrap();
        let slow = figures.corners.iter().find(|c| c.corner.key == "slow");
        let at_slow = |pin: &str| slow.and_then(|c| c.pulses.iter().find(|(p, _)| p.pin == pin)).map(|(_, comparison)| comparison.ours);
        let longer = figures.extra_widths.iter().all(|extra| at_slow(&extra.pin).is_some_and(|w| extra.width > w));
        let conditions: Vec<String> = figures.extra_widths.iter().map(|e| format!("{}, {:.2} V, {} °C", e.corner.process, e.corner.vdd, e.corner.temp)).collect();
        let mut conditions_named = conditions.clone();
        conditions_named.dedup();
        let mut text = format!(
            "The least pulse widths at {} are given below, read at a slew of {} ns",
            conditions_named.join(" and "),
            figure(SLEW_NS)
        );
        if longer {
            text.push_str(", and each is longer than at the slow corner");
        }
        text.push_str(
            ". They are judged on Q alone, 100 ns after the pulse, because at this temperature a write leaves module two \
             on the old side until the other two modules restore it, which can take longer than 100 ns.",
        );
        writeln!(out, "{text}\n").unwrap();
        if let Some((_, note)) = OTHER_CONDITION_NOTES.iter().find(|(c, _)| c == cell) {
            writeln!(out, "{}\n", note.split_whitespace().collect::<Vec<_>>().join(" ")).unwrap();
        }
        let rows: Vec<Vec<String>> = figures
            .extra_widths
            .iter()
            .map(|extra| {
                let c = &extra.corner;
                let at_slow = at_slow(&extra.pin).map(shown).unwrap_or_else(|| "-".into());
                vec![extra.pin.clone(), format!("{}, {:.2} V, {} °C", c.process, c.vdd, c.temp), shown(extra.width), at_slow]
            })
            .collect();
        writeln!(out, "{}", table(&["Pin", "Condition", "High pulse (ns)", "Slow corner (ns)"], &rows, &[false, false, true, true])).unwrap();
    }

    // layout
    writeln!(out, "## 5. Layout\n").unwrap();
    writeln!(out, "The layout is drawn below in the kit's layer colours.\n").unwrap();
    writeln!(out, "![Layout of {cell}]({picture})\n").unwrap();

    // provenance
    writeln!(out, "## 6. Source of this page\n").unwrap();
    let mut files: Vec<String> = Vec::new();
    for library in libraries {
        files.push(display(&library.ours.path));
    }
    for library in libraries {
        files.push(display(&library.kit.path));
    }
    if let Some(path) = &figures.widths_path {
        files.push(display(path));
    }
    writeln!(
        out,
        "This page is generated by `{}` from {}, at commit {}. \
         The picture is made by scripts/cell_picture.py from build/gds/{cell}.gds.",
        provenance.command,
        files.join(", "),
        provenance.commit
    )
    .unwrap();
    out
}

// ------------------------------------------------------------------------------
// Writing
// ------------------------------------------------------------------------------

fn write_file(path: &Path, text: &str) -> Result<(), String> {
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|e| format!("{}: {e}", parent.display()))?;
    }
    std::fs::write(path, text).map_err(|e| format!("{}: {e}", path.display()))
}

/// Writes OUT/CELL.md and FIGURES/CELL.figures, and returns their paths.
pub fn write(cell_name: &str, libraries: &[CornerLibraries], widths: &Widths, provenance: &Provenance, out: &Path, figures_dir: &Path) -> Result<(PathBuf, PathBuf), String> {
    let figures = figures(cell_name, libraries, widths)?;
    let page = out.join(format!("{cell_name}.md"));
    let numbers = figures_dir.join(format!("{cell_name}.figures"));
    write_file(&page, &markdown(&figures, libraries, provenance, &format!("{cell_name}.png")))?;
    write_file(&numbers, &figures_text(&figures, provenance))?;
    Ok((page, numbers))
}

#[cfg(test)]
mod tests {
    use super::*;

    const OURS: &str = r#"library (ours) {
  nom_voltage : VDD;
  nom_temperature : TEMP;
  cell (crt_ce2_x1) {
    area : 12.7008;
    cell_leakage_power : 150;
    pin (Y) {
      direction : "output";
      state_function : "IQ";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (T) { index_1 ("0.0186, 0.174"); index_2 ("0.001, 0.039"); values ("0.1, 0.3", "0.2, 0.5"); }
        cell_fall (T) { index_1 ("0.0186, 0.174"); index_2 ("0.001, 0.039"); values ("0.2, 0.4", "0.3, 0.6"); }
        rise_transition (T) { index_1 ("0.0186, 0.174"); index_2 ("0.001, 0.039"); values ("0.05, 0.25", "0.07, 0.27"); }
        fall_transition (T) { index_1 ("0.0186, 0.174"); index_2 ("0.001, 0.039"); values ("0.04, 0.2", "0.06, 0.22"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (P) { index_1 ("0.0186, 0.174"); index_2 ("0.001, 0.039"); values ("0.006, 0.008", "0.007, 0.009"); }
        fall_power (P) { index_1 ("0.0186, 0.174"); index_2 ("0.001, 0.039"); values ("0.012, 0.016", "0.014, 0.018"); }
      }
    }
    pin (A) { direction : "input"; capacitance : 0.0026; }
    pin (B) { direction : "input"; capacitance : 0.0032; }
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
               H H : - : H, \
               L H : - : N, \
               H L : - : N";
    }
  }
}
"#;

    const KIT: &str = r#"library (kit) {
  nom_voltage : VDD;
  nom_temperature : TEMP;
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    cell_leakage_power : 300;
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        cell_rise (T) { index_1 ("0.0186, 0.174"); index_2 ("0.001, 0.039"); values ("9, 9", "9, 9"); }
      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        cell_rise (T) { index_1 ("0.0186, 0.174"); index_2 ("0.001, 0.039"); values ("0.2, 0.2", "0.2, 0.2"); }
        cell_fall (T) { index_1 ("0.0186, 0.174"); index_2 ("0.001, 0.039"); values ("0.1, 0.3", "0.3, 0.5"); }
        rise_transition (T) { index_1 ("0.0186, 0.174"); index_2 ("0.001, 0.039"); values ("0.1, 0.1", "0.1, 0.1"); }
        fall_transition (T) { index_1 ("0.0186, 0.174"); index_2 ("0.001, 0.039"); values ("0.1, 0.1", "0.1, 0.1"); }
      }
      internal_power () {
        related_pin : "D";
        rise_power (P) { index_1 ("0.0186, 0.174"); index_2 ("0.001, 0.039"); values ("0.01, 0.01", "0.01, 0.01"); }
        fall_power (P) { index_1 ("0.0186, 0.174"); index_2 ("0.001, 0.039"); values ("0.02, 0.02", "0.02, 0.02"); }
      }
    }
  }
}
"#;

    fn library(text: &str, corner: &Corner, name: &str) -> Library {
        let text = text.replace("VDD", &corner.vdd.to_string()).replace("TEMP", &corner.temp.to_string());
        Library { path: PathBuf::from(format!("{name}_{}.lib", corner.key)), group: liberty_reader::parse(&text).unwrap() }
    }

    fn libraries(ours: &str, kit: &str) -> Vec<CornerLibraries> {
        CORNERS.iter().map(|c| CornerLibraries { corner: c, ours: library(ours, c, "ours"), kit: library(kit, c, "kit") }).collect()
    }

    fn no_widths() -> Widths {
        Widths { path: PathBuf::from("widths.txt"), entries: Vec::new() }
    }

    /// GATE1 and GATE2 at the slow process and room temperature, 1.6 and 1.7 ns at the
    /// first slew and 0.5 ns more at the second.
    fn latch_widths() -> Widths {
        let corner = spice::corner::Corner { name: "slow_1p08V_25C".into(), process: "ss".into(), vdd: 1.08, temp: 25.0 };
        let entry = |pin: &str, when: &str, first: f64| ::char::characterise::PulseWidths {
            corner: corner.clone(),
            cell: "crt_tnul_x1".into(),
            pin: pin.into(),
            when: when.into(),
            high_ns: vec![first, first + 0.5, first + 1.5, first + 3.0],
        };
        Widths { path: PathBuf::from("build/lib/crest_pulse_widths.txt"), entries: vec![entry("GATE1", "GATE2", 1.6), entry("GATE2", "GATE1", 1.7)] }
    }

    fn value(figures: &Figures, corner: usize, name: &str) -> Comparison {
        figures.corners[corner].arcs[0].values.iter().find(|(n, _, _)| *n == name).unwrap().2
    }

    #[test]
    fn figures_are_read_at_the_stated_point() {
        let figures = figures("crt_ce2_x1", &libraries(OURS, KIT), &no_widths()).unwrap();
        assert_eq!(figures.load_pf, 0.0234);
        // slew share (0.0966 - 0.0186) / 0.1554 = 0.5019305, load share 0.0224 / 0.038 = 0.5894737
        let (u, v) = ((0.0966 - 0.0186) / (0.174 - 0.0186), (0.0234 - 0.001) / (0.039 - 0.001));
        let by_hand = (1.0 - u) * (1.0 - v) * 0.1 + u * (1.0 - v) * 0.2 + (1.0 - u) * v * 0.3 + u * v * 0.5;
        let rise = value(&figures, 0, "rise_delay");
        assert!((rise.ours - by_hand).abs() < 1e-12, "{} {by_hand}", rise.ours);
        assert!((rise.ours - 0.297676).abs() < 1e-6);
        assert_eq!(rise.kit, 0.2);
        // the fall table is the rise table plus 0.1, so a swapped pair shows
        let fall = value(&figures, 0, "fall_delay");
        assert!((fall.ours - 0.397676).abs() < 1e-6);
        assert_eq!(figures.corners.len(), 2);
        assert_eq!(figures.corners[0].arcs[0].values.len(), 6);
        assert!(figures.corners[0].arcs[0].kit_loads.is_empty());
    }

    #[test]
    fn ratio_by_hand() {
        let figures = figures("crt_ce2_x1", &libraries(OURS, KIT), &no_widths()).unwrap();
        // kit fall delay at the same point: 0.1 + 0.2 u + 0.2 v, with u and v as above
        let (u, v) = (0.501930502, 0.589473684);
        let kit = 0.1 + 0.2 * u + 0.2 * v;
        let fall = value(&figures, 0, "fall_delay");
        assert!((fall.kit - kit).abs() < 1e-8, "{} {kit}", fall.kit);
        let ours = 0.2 + 0.1 * u + 0.2 * v + 0.1 * u * v;
        assert!((fall.ratio - ours / kit).abs() < 1e-8, "{} {}", fall.ratio, ours / kit);
        assert!((figures.area.ratio - 12.7008 / 30.8448).abs() < 1e-12);
        assert!((figures.corners[1].leakage.ratio - 0.5).abs() < 1e-12);
        let energy = value(&figures, 0, "fall_energy");
        assert!((energy.kit - 0.02).abs() < 1e-12);
        assert!(energy.ratio > 0.7 && energy.ratio < 0.8, "{}", energy.ratio);
    }

    #[test]
    fn the_figures_file_holds_every_figure() {
        let figures = figures("crt_ce2_x1", &libraries(OURS, KIT), &no_widths()).unwrap();
        let provenance = Provenance { command: "crest datasheet crt_ce2_x1".into(), commit: "abc1234".into() };
        let text = figures_text(&figures, &provenance);
        let lines: Vec<(&str, &str)> = text.lines().filter(|l| !l.starts_with('#')).map(|l| l.split_once(" = ").unwrap()).map(|(n, v)| (n.trim(), v)).collect();
        let get = |name: &str| lines.iter().find(|(n, _)| *n == name).map(|(_, v)| *v).unwrap_or_else(|| panic!("no {name}"));
        assert_eq!(get("typ.A_Y.rise_delay_kit_ns"), "0.2");
        assert_eq!(get("slow.leakage_ratio"), "0.5");
        assert_eq!(get("load_pf"), "0.0234");
        assert_eq!(get("typ.pin.A.capacitance_pf"), "0.0026");
        assert!(get("typ.A_Y.fall_energy_pj").starts_with("0.01"));
        assert_eq!(lines.iter().filter(|(n, _)| n.ends_with("_ratio")).count(), 1 + 2 * 7);
        let page = markdown(&figures, &libraries(OURS, KIT), &provenance, "crt_ce2_x1.png");
        assert!(page.contains("## 4. Timing and power"));
        assert!(page.contains("![Layout of crt_ce2_x1](crt_ce2_x1.png)"));
        assert!(page.contains("at commit abc1234"));
        assert!(page.contains("| 0   | 0   | 0         |"), "{page}");
    }

    #[test]
    fn a_missing_cell_arc_or_file_fails_with_a_message() {
        let error = figures("crt_ce2_x1", &libraries(&OURS.replace("crt_ce2_x1", "other"), KIT), &no_widths()).err().unwrap();
        assert!(error.contains("no cell crt_ce2_x1") && error.contains("ours_typ.lib"), "{error}");
        let error = figures("crt_ce2_x1", &libraries(OURS, &KIT.replace("sg13g2_dlhq_1", "other")), &no_widths()).err().unwrap();
        assert!(error.contains("no cell sg13g2_dlhq_1"), "{error}");
        let error = figures("crt_ce2_x1", &libraries(&OURS.replace("related_pin : \"A\";\n        timing_type", "related_pin : \"B\";\n        timing_type"), KIT), &no_widths()).err().unwrap();
        assert!(error.contains("no combinational timing from A"), "{error}");
        let error = figures("crt_ce2_x1", &libraries(OURS, &KIT.replace("fall_power", "other_power")), &no_widths()).err().unwrap();
        assert!(error.contains("no fall_power"), "{error}");
        let error = figures("crt_nosuch_x1", &libraries(OURS, KIT), &no_widths()).err().unwrap();
        assert!(error.contains("crt_nosuch_x1"), "{error}");
        assert!(read_libraries(Path::new("/nonexistent/lib"), Path::new("/nonexistent/kit")).is_err());
    }

    #[test]
    fn a_garbled_library_fails() {
        let folder = std::env::temp_dir().join(format!("crest-datasheet-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        for corner in &CORNERS {
            let text = OURS.replace("VDD", &corner.vdd.to_string()).replace("TEMP", &corner.temp.to_string());
            std::fs::write(our_library_path(&folder, corner), &text).unwrap();
            std::fs::write(kit_library_path(&folder, corner), KIT.replace("VDD", &corner.vdd.to_string()).replace("TEMP", &corner.temp.to_string())).unwrap();
        }
        assert!(read_libraries(&folder, &folder).is_ok());
        std::fs::write(our_library_path(&folder, &CORNERS[1]), OURS.replace("pin (B) {", "pin (B)")).unwrap();
        let error = read_libraries(&folder, &folder).err().unwrap();
        assert!(error.contains("crest_slow_1p08V_125C.lib") && error.contains("line"), "{error}");
        std::fs::write(our_library_path(&folder, &CORNERS[1]), OURS.replace("VDD", "1.2").replace("TEMP", "25")).unwrap();
        let error = read_libraries(&folder, &folder).err().unwrap();
        assert!(error.contains("nom_voltage is 1.2, not 1.08"), "{error}");
        let bad_values = OURS.replace("\"0.2, 0.5\"", "\"0.2\"");
        let error = figures("crt_ce2_x1", &libraries(&bad_values, KIT), &no_widths()).err().unwrap();
        assert!(error.contains("values do not fill"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_point_off_the_table_is_refused() {
        let narrow = OURS.replace("0.001, 0.039", "0.03, 0.039");
        let error = figures("crt_ce2_x1", &libraries(&narrow, KIT), &no_widths()).err().unwrap();
        assert!(error.contains("outside index_2"), "{error}");
    }

    #[test]
    fn a_table_that_counts_the_pin_is_read_past_it() {
        let kit = KIT
            .replace("function : \"IQ\";", "function : \"IQ\";\n      rise_capacitance : 0.0045;")
            .replacen("index_2 (\"0.001, 0.039\"); values (\"0.2, 0.2\", \"0.2, 0.2\")", "index_2 (\"0.0055, 0.0435\"); values (\"0.1, 0.3\", \"0.1, 0.3\")", 1);
        let figures = figures("crt_ce2_x1", &libraries(OURS, &kit), &no_widths()).unwrap();
        let rise = value(&figures, 0, "rise_delay");
        // read at 0.0234 + 0.0045 pF, the same share of the way as 0.0234 on the plain axis
        assert!((rise.kit - (0.1 + 0.2 * 0.589473684)).abs() < 1e-8, "{}", rise.kit);
        assert_eq!(figures.corners[0].arcs[0].kit_loads.len(), 1);
    }

    #[test]
    fn function_tables() {
        let group = liberty_reader::parse(&OURS.replace("VDD", "1.2").replace("TEMP", "25")).unwrap();
        let table = function_table(group.group("cell", "crt_ce2_x1").unwrap()).unwrap();
        assert_eq!(table.inputs, ["A", "B"]);
        assert_eq!(table.outputs, ["Y"]);
        assert_eq!(table.rows[1], ["1", "1", "1"]);
        assert_eq!(table.rows[2], ["0", "1", "no change"]);

        let driver = r#"library (x) { cell (d) {
          pin (Z) { direction : "output"; function : "A"; three_state : "!OE"; }
          pin (A) { direction : "input"; }
          pin (OE) { direction : "input"; } } }"#;
        let group = liberty_reader::parse(driver).unwrap();
        let table = function_table(group.group("cell", "d").unwrap()).unwrap();
        assert_eq!(table.rows, [["0", "0", "Z"], ["0", "1", "0"], ["1", "0", "Z"], ["1", "1", "1"]]);

        let levels = |a: bool, b: bool, c: bool| vec![("A".to_string(), a), ("B".to_string(), b), ("C".to_string(), c)];
        let expression = ExpressionParser::parse("A B + !C").unwrap();
        assert!(expression.value(&levels(true, true, true)).unwrap());
        assert!(!expression.value(&levels(true, false, true)).unwrap());
        assert!(ExpressionParser::parse("(A^B)'").unwrap().value(&levels(true, true, false)).unwrap());
        assert!(ExpressionParser::parse("A &").is_err());
        assert!(ExpressionParser::parse("(A").is_err());
        assert!(ExpressionParser::parse("Q").unwrap().value(&levels(true, true, true)).is_err());
    }

    // ------------------------------------------------------------------------------
    // Latch beside the kit latch
    // ------------------------------------------------------------------------------

    const DELAY_INDEX: &str = r#"index_1 ("0.0186, 0.174"); index_2 ("0.001, 0.039");"#;
    const CHECK_INDEX: &str = r#"index_1 ("0.0186, 0.51636"); index_2 ("0.0186, 0.51636");"#;

    /// Four delay tables of one arc, each a base value plus a fixed pattern, so that
    /// every arc and table reads back a value of its own.
    fn delay_tables(base: f64) -> String {
        ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
            .iter()
            .enumerate()
            .map(|(i, name)| {
                let b = base + 0.01 * i as f64;
                format!("        {name} (T) {{ {DELAY_INDEX} values (\"{}, {}\", \"{}, {}\"); }}\n", b + 0.1, b + 0.3, b + 0.2, b + 0.5)
            })
            .collect()
    }

    fn arc(related: &str, timing_type: &str, when: &str, base: f64) -> String {
        let when = if when.is_empty() { String::new() } else { format!("        when : \"{when}\";\n") };
        format!("      timing () {{\n        related_pin : \"{related}\";\n        timing_type : {timing_type};\n{when}{}      }}\n", delay_tables(base))
    }

    fn power(related: &str, rise: f64, fall: f64) -> String {
        format!(
            "      internal_power () {{\n        related_pin : \"{related}\";\n        \
             rise_power (P) {{ {DELAY_INDEX} values (\"{rise}, {rise}\", \"{rise}, {rise}\"); }}\n        \
             fall_power (P) {{ {DELAY_INDEX} values (\"{fall}, {fall}\", \"{fall}, {fall}\"); }}\n      }}\n"
        )
    }

    fn check(related: &str, timing_type: &str, when: &str, rise: [f64; 4], fall: [f64; 4]) -> String {
        let when = if when.is_empty() { String::new() } else { format!("        when : \"{when}\";\n") };
        let values = |v: [f64; 4]| format!("values (\"{}, {}\", \"{}, {}\");", v[0], v[1], v[2], v[3]);
        format!(
            "      timing () {{\n        related_pin : \"{related}\";\n        timing_type : {timing_type};\n{when}        \
             rise_constraint (C) {{ {CHECK_INDEX} {} }}\n        fall_constraint (C) {{ {CHECK_INDEX} {} }}\n      }}\n",
            values(rise),
            values(fall)
        )
    }

    fn width(pin: &str, when: &str, values: [f64; 4]) -> String {
        let when = if when.is_empty() { String::new() } else { format!("        when : \"{when}\";\n") };
        format!(
            "      timing () {{\n        related_pin : \"{pin}\";\n        timing_type : min_pulse_width;\n{when}        \
             rise_constraint (M) {{ index_1 (\"0.0186, 0.51636, 1.263, 2.5074\"); values (\"{}, {}, {}, {}\"); }}\n      }}\n",
            values[0], values[1], values[2], values[3]
        )
    }

    fn latch_texts() -> (String, String) {
        let ours = format!(
            "library (ours) {{\n  nom_voltage : VDD;\n  nom_temperature : TEMP;\n  cell (crt_tnul_x1) {{\n    area : 152.4096;\n    \
             cell_leakage_power : 600;\n    pin (Q) {{\n      direction : \"output\";\n      function : \"IQ\";\n{}{}{}{}{}{}    }}\n    \
             pin (D) {{\n      direction : \"input\";\n      capacitance : 0.028;\n{}{}{}{}    }}\n    \
             pin (GATE1) {{ direction : \"input\"; clock : true; capacitance : 0.0021;\n{}    }}\n    \
             pin (GATE2) {{ direction : \"input\"; clock : true; capacitance : 0.0022;\n{}    }}\n    \
             latch (IQ,IQN) {{ data_in : \"D\"; enable : \"GATE1&GATE2\"; }}\n  }}\n}}\n",
            arc("D", "combinational", "", 0.0),
            arc("GATE1", "rising_edge", "GATE2", 1.0),
            arc("GATE2", "rising_edge", "GATE1", 2.0),
            power("D", 0.03, 0.07),
            power("GATE1", 0.045, 0.072),
            power("GATE2", 0.044, 0.067),
            check("GATE1", "setup_falling", "GATE2", [0.03, -0.03, 0.2, 0.14], [-0.02, -0.14, 0.1, -0.02]),
            check("GATE2", "setup_falling", "GATE1", [0.15, 0.05, 0.36, 0.25], [0.16, 0.03, 0.41, 0.29]),
            check("GATE1", "hold_falling", "GATE2", [-0.02, 0.05, -0.16, -0.11], [0.03, 0.16, -0.08, 0.03]),
            check("GATE2", "hold_falling", "GATE1", [-0.05, 0.0, -0.21, -0.14], [0.0, 0.14, -0.18, -0.05]),
            width("GATE1", "GATE2", [0.8, 1.3, 2.0, 3.5]),
            width("GATE2", "GATE1", [0.9, 1.4, 2.1, 3.6]),
        );
        let kit = format!(
            "library (kit) {{\n  nom_voltage : VDD;\n  nom_temperature : TEMP;\n  cell (sg13g2_dlhq_1) {{\n    area : 30.8448;\n    \
             cell_leakage_power : 368.5;\n    pin (Q) {{\n      direction : \"output\";\n      function : \"IQ\";\n{}{}{}{}    }}\n    \
             pin (D) {{\n      direction : \"input\";\n{}{}    }}\n    \
             pin (GATE) {{\n      direction : \"input\";\n{}    }}\n  }}\n}}\n",
            arc("D", "combinational", "", 5.0),
            arc("GATE", "rising_edge", "", 6.0),
            power("D", 0.0148, 0.0157),
            power("GATE", 0.0127, 0.0140),
            check("GATE", "hold_falling", "", [-0.05, 0.06, -0.2, -0.1], [-0.04, 0.08, -0.15, -0.03]),
            check("GATE", "setup_falling", "", [0.1, 0.09, 0.21, 0.19], [0.05, -0.07, 0.15, 0.03]),
            width("GATE", "", [0.12, 0.85, 2.08, 4.14]),
        );
        (ours, kit)
    }

    fn latch_libraries() -> Vec<CornerLibraries> {
        let (ours, kit) = latch_texts();
        libraries(&ours, &kit)
    }

    fn latch_folder(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("crest-datasheet-{name}-{}", std::process::id()));
        std::fs::create_dir_all(folder.join("cells/crt_tnul_x1")).unwrap();
        folder
    }

    const SCHEMATIC: &str = "* test\n.subckt crt_tnul_x1 D GATE1 GATE2 Q VDD VSS\n\
        XM1 a D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1\n\
        XM2 a D VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=2\n\
        * a comment, not a device\n\
        XM3 Q a VDD VDD sg13_lv_pmos w=0.64u l=0.13u M=3\n\
        R1 a b 10\n\
        .ends crt_tnul_x1\n\
        .subckt other A Y VDD VSS\nXM9 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n";

    const KIT_NETLIST: &str = ".subckt sg13g2_dlhq_1 Q D GATE VDD VSS\n\
        XP8 Q qint_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1\n\
        XN8 Q qint_b VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1\n.ends\n";

    fn netlists(folder: &Path, schematic: &str, kit: &str) -> Netlists {
        std::fs::write(folder.join("cells/crt_tnul_x1/crt_tnul_x1.spice"), schematic).unwrap();
        std::fs::write(folder.join("kit.spice"), kit).unwrap();
        Netlists { cells: folder.join("cells"), kit: folder.join("kit.spice") }
    }

    fn arc_figure(figures: &Figures, corner: usize, arc: &str, name: &str) -> Comparison {
        let arc = figures.corners[corner].arcs.iter().find(|a| a.pairing.name == arc).unwrap();
        arc.values.iter().find(|(n, _, _)| *n == name).unwrap().2
    }

    fn check_figure(figures: &Figures, corner: usize, check: &str, name: &str) -> Difference {
        let check = figures.corners[corner].checks.iter().find(|c| c.pairing.name == check).unwrap();
        check.values.iter().find(|(n, _)| *n == name).unwrap().1
    }

    #[test]
    fn each_gate_reads_its_own_arc() {
        let folder = latch_folder("arcs");
        let figures = figures_from("crt_tnul_x1", &latch_libraries(), &netlists(&folder, SCHEMATIC, KIT_NETLIST), &latch_widths()).unwrap();
        let (u, v) = (0.501930502, 0.589473684);
        let by_hand = |base: f64| (1.0 - u) * (1.0 - v) * (base + 0.1) + u * (1.0 - v) * (base + 0.2) + (1.0 - u) * v * (base + 0.3) + u * v * (base + 0.5);
        // bases 0, 1 and 2 for D, GATE1 and GATE2, plus 0.01 per table, so a swap shows
        assert!((arc_figure(&figures, 0, "D_Q", "rise_delay").ours - by_hand(0.0)).abs() < 1e-8);
        assert!((arc_figure(&figures, 0, "GATE1_Q", "rise_delay").ours - by_hand(1.0)).abs() < 1e-8);
        assert!((arc_figure(&figures, 0, "GATE1_Q", "fall_delay").ours - by_hand(1.01)).abs() < 1e-8);
        assert!((arc_figure(&figures, 1, "GATE2_Q", "fall_transition").ours - by_hand(2.03)).abs() < 1e-8);
        let gate = arc_figure(&figures, 0, "GATE2_Q", "rise_delay");
        assert!((gate.kit - by_hand(6.0)).abs() < 1e-8 && (gate.ratio - by_hand(2.0) / by_hand(6.0)).abs() < 1e-8);
        let energy = arc_figure(&figures, 0, "GATE1_Q", "fall_energy");
        assert!((energy.ours - 0.072).abs() < 1e-12 && (energy.kit - 0.0140).abs() < 1e-12);
        assert_eq!(figures.corners[0].arcs.len(), 3);
        assert_eq!(figures.corners[0].arcs[0].values.len(), 6);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn checks_are_interpolated_and_differenced_both_ways() {
        let folder = latch_folder("checks");
        let figures = figures_from("crt_tnul_x1", &latch_libraries(), &netlists(&folder, SCHEMATIC, KIT_NETLIST), &latch_widths()).unwrap();
        // 0.0966 ns lies 0.156702 of the way from 0.0186 to 0.51636 ns, on both axes
        let w = (0.0966 - 0.0186) / (0.51636 - 0.0186);
        let at = |v: [f64; 4]| (1.0 - w) * (1.0 - w) * v[0] + w * (1.0 - w) * v[2] + (1.0 - w) * w * v[1] + w * w * v[3];
        let setup = check_figure(&figures, 0, "D_GATE1_setup", "rise");
        assert!((setup.ours - at([0.03, -0.03, 0.2, 0.14])).abs() < 1e-12, "{}", setup.ours);
        assert!((setup.kit - at([0.1, 0.09, 0.21, 0.19])).abs() < 1e-12, "{}", setup.kit);
        // the crest setup is the shorter, the crest hold the longer
        assert!(setup.difference < 0.0 && (setup.difference - (setup.ours - setup.kit)).abs() < 1e-15);
        let hold = check_figure(&figures, 0, "D_GATE1_hold", "fall");
        assert!((hold.ours - at([0.03, 0.16, -0.08, 0.03])).abs() < 1e-12, "{}", hold.ours);
        assert!((hold.kit - at([-0.04, 0.08, -0.15, -0.03])).abs() < 1e-12, "{}", hold.kit);
        assert!(hold.difference > 0.0);
        // GATE2 reads its own check, not that of GATE1
        let other = check_figure(&figures, 0, "D_GATE2_setup", "rise");
        assert!((other.ours - at([0.15, 0.05, 0.36, 0.25])).abs() < 1e-12);
        assert_eq!(figures.corners[1].checks.len(), 4);
        assert_eq!(figures.check_brackets, [(0.0186, 0.51636)]);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn an_arc_or_check_of_the_wrong_gate_fails() {
        let folder = latch_folder("conditions");
        let netlists = netlists(&folder, SCHEMATIC, KIT_NETLIST);
        let (ours, kit) = latch_texts();
        let gate1 = "related_pin : \"GATE1\";\n        timing_type : rising_edge;\n        when : \"GATE2\";";
        let broken = ours.replace(gate1, &gate1.replace("\"GATE2\"", "\"GATE1\""));
        assert_ne!(broken, ours);
        let error = figures_from("crt_tnul_x1", &libraries(&broken, &kit), &netlists, &latch_widths()).err().unwrap();
        assert!(error.contains("no rising_edge timing from GATE1 when GATE2"), "{error}");
        let hold = "related_pin : \"GATE2\";\n        timing_type : hold_falling;";
        let broken = ours.replace(hold, &hold.replace("falling", "rising"));
        assert_ne!(broken, ours);
        let error = figures_from("crt_tnul_x1", &libraries(&broken, &kit), &netlists, &latch_widths()).err().unwrap();
        assert!(error.contains("no hold_falling timing from GATE2 when GATE1"), "{error}");
        let error = figures_from("crt_tnul_x1", &libraries(&ours, &kit.replace("setup_falling", "setup_rising")), &netlists, &latch_widths()).err().unwrap();
        assert!(error.contains("no setup_falling timing from GATE"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn pulse_widths_are_read_for_each_gate() {
        let folder = latch_folder("pulses");
        let figures = figures_from("crt_tnul_x1", &latch_libraries(), &netlists(&folder, SCHEMATIC, KIT_NETLIST), &latch_widths()).unwrap();
        let w = (0.0966 - 0.0186) / (0.51636 - 0.0186);
        let (gate1, gate2) = (figures.corners[0].pulses[0], figures.corners[0].pulses[1]);
        assert_eq!((gate1.0.pin, gate2.0.pin), ("GATE1", "GATE2"));
        assert!((gate1.1.ours - (0.8 + 0.5 * w)).abs() < 1e-12, "{}", gate1.1.ours);
        assert!((gate2.1.ours - (0.9 + 0.5 * w)).abs() < 1e-12, "{}", gate2.1.ours);
        assert!((gate1.1.kit - (0.12 + 0.73 * w)).abs() < 1e-12 && (gate1.1.ratio - gate1.1.ours / gate1.1.kit).abs() < 1e-12);
        assert_eq!(figures.extra_widths.len(), 2);
        assert!((figures.extra_widths[1].width - (1.7 + 0.5 * w)).abs() < 1e-12);
        assert_eq!(figures.extra_widths[1].corner.temp, 25.0);

        // a width missing from the file, or taken with the wrong gate high, fails
        let mut widths = latch_widths();
        widths.entries.pop();
        let error = figures_from("crt_tnul_x1", &latch_libraries(), &netlists(&folder, SCHEMATIC, KIT_NETLIST), &widths).err().unwrap();
        assert!(error.contains("no pulse width of crt_tnul_x1 GATE2"), "{error}");
        let mut widths = latch_widths();
        widths.entries[0].when = "GATE1".into();
        let error = figures_from("crt_tnul_x1", &latch_libraries(), &netlists(&folder, SCHEMATIC, KIT_NETLIST), &widths).err().unwrap();
        assert!(error.contains("not GATE2"), "{error}");
        let (ours, kit) = latch_texts();
        let broken = ours.replace("timing_type : min_pulse_width;\n        when : \"GATE1\";", "timing_type : min_pulse_width;\n        when : \"GATE2\";");
        assert_ne!(broken, ours);
        let error = figures_from("crt_tnul_x1", &libraries(&broken, &kit), &netlists(&folder, SCHEMATIC, KIT_NETLIST), &latch_widths()).err().unwrap();
        assert!(error.contains("no min_pulse_width timing from GATE2 when GATE1"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn transistors_are_counted_with_their_multipliers() {
        let folder = latch_folder("count");
        let netlists = netlists(&folder, SCHEMATIC, KIT_NETLIST);
        // XM1, XM2 (two fingers, one device) and XM3 three times; the resistor and the other cell are left out
        assert_eq!(count_transistors(&netlists.schematic("crt_tnul_x1"), "crt_tnul_x1").unwrap(), 5);
        assert_eq!(count_transistors(&netlists.kit, "sg13g2_dlhq_1").unwrap(), 2);
        let figures = figures_from("crt_tnul_x1", &latch_libraries(), &netlists, &latch_widths()).unwrap();
        let density = figures.density.as_ref().unwrap();
        assert_eq!((density.transistors.ours, density.transistors.kit), (5.0, 2.0));
        assert!((density.area_per_transistor.ours - 152.4096 / 5.0).abs() < 1e-12);
        assert!((density.area_per_transistor.ratio - (152.4096 / 5.0) / (30.8448 / 2.0)).abs() < 1e-12);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn an_unreadable_netlist_fails() {
        let folder = latch_folder("netlists");
        let path = folder.join("cells/crt_tnul_x1/crt_tnul_x1.spice");
        let count = |text: &str| {
            std::fs::write(&path, text).unwrap();
            count_transistors(&path, "crt_tnul_x1")
        };
        let error = count(&SCHEMATIC.replace("R1 a b 10", "X5 a b inverter")).err().unwrap();
        assert!(error.contains("X5 is no transistor"), "{error}");
        let error = count(&SCHEMATIC.replace("ng=1\n", "ng=1\n+ m=2\n")).err().unwrap();
        assert!(error.contains("continuation"), "{error}");
        assert!(count(&SCHEMATIC.replace("M=3", "M=0")).err().unwrap().contains("m=0"));
        assert!(count(&SCHEMATIC.replace("M=3", "m=three")).err().unwrap().contains("m=three"));
        assert!(count(&SCHEMATIC.replace(".subckt crt_tnul_x1", ".subckt crt_other")).err().unwrap().contains("no .subckt crt_tnul_x1"));
        assert!(count(".subckt crt_tnul_x1 A\nR1 A 0 1\n.ends\n").err().unwrap().contains("has no transistors"));
        assert!(count_transistors(&folder.join("none.spice"), "crt_tnul_x1").err().unwrap().contains("none.spice"));
        std::fs::write(&path, SCHEMATIC).unwrap();
        let error = figures_from("crt_tnul_x1", &latch_libraries(), &Netlists { cells: folder.join("cells"), kit: folder.join("none.spice") }, &latch_widths()).err().unwrap();
        assert!(error.contains("none.spice"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_latch_function_table() {
        let libraries = latch_libraries();
        let cell = libraries[0].ours.group.group("cell", "crt_tnul_x1").unwrap();
        let table = function_table(cell).unwrap();
        assert_eq!(table.inputs, ["D", "GATE1", "GATE2"]);
        assert_eq!(table.rows.len(), 8);
        assert_eq!(table.rows[3], ["0", "1", "1", "0"]);
        assert_eq!(table.rows[7], ["1", "1", "1", "1"]);
        assert!(table.rows.iter().filter(|r| r[3] == "no change").count() == 6);

        let inverted = r#"library (x) { cell (l) {
          pin (QN) { direction : "output"; function : "IQN"; }
          pin (D) { direction : "input"; }
          pin (G) { direction : "input"; }
          latch (IQ,IQN) { data_in : "D"; enable : "!G"; } } }"#;
        let group = liberty_reader::parse(inverted).unwrap();
        let table = function_table(group.group("cell", "l").unwrap()).unwrap();
        assert_eq!(table.rows, [["0", "0", "1"], ["0", "1", "no change"], ["1", "0", "0"], ["1", "1", "no change"]]);

        let group = liberty_reader::parse(&inverted.replace("\"IQN\"", "\"D\"")).unwrap();
        assert!(function_table(group.group("cell", "l").unwrap()).err().unwrap().contains("not a node of the latch"));
        let group = liberty_reader::parse(&inverted.replace("enable : \"!G\";", "")).unwrap();
        assert!(function_table(group.group("cell", "l").unwrap()).err().unwrap().contains("no enable"));
        let group = liberty_reader::parse(&inverted.replace("\"!G\"", "\"G &\"")).unwrap();
        assert!(function_table(group.group("cell", "l").unwrap()).is_err());
    }

    #[test]
    fn the_latch_page_and_figures() {
        let folder = latch_folder("page");
        let latch = latch_libraries();
        let sheet = figures_from("crt_tnul_x1", &latch, &netlists(&folder, SCHEMATIC, KIT_NETLIST), &latch_widths()).unwrap();
        let provenance = Provenance { command: "crest datasheet crt_tnul_x1".into(), commit: "abc1234".into() };
        let text = figures_text(&sheet, &provenance);
        for name in ["transistors_count", "area_per_transistor_ratio", "typ.GATE1_Q.rise_delay_ratio", "slow.D_GATE2_hold.fall_difference_ns", "typ.D_GATE1_setup.rise_kit_ns"] {
            assert!(text.lines().any(|l| l.starts_with(&format!("{name} "))), "no {name} in\n{text}");
        }
        assert!(text.lines().filter(|l| !l.starts_with('#')).all(|l| l.find(" = ") == Some(44)), "{text}");
        let page = markdown(&sheet, &latch, &provenance, "crt_tnul_x1.png");
        let note = page.find("For the D pin of crt_tnul_x1 this is the charge of a transparent write, most of it drawn through the write devices after the edge").expect("the D pin's note");
        assert!(note < page.find("| Pin ").unwrap() && page.contains("pessimistic for setup and optimistic for hold.\n\n| Pin"), "{page}");
        assert!(page.contains("| GATE1 rising to Q (GATE2 high)        | GATE rising to Q        |"), "{page}");
        assert!(page.contains("| D setup to GATE2 falling (GATE1 high) | D setup to GATE falling |"), "{page}");
        assert!(page.contains("between the points at 0.0186 and 0.51636 ns"), "{page}");
        assert!(page.contains("| Transistors               |           5 |             2 |  2.50 |"), "{page}");
        assert!(page.contains("Difference (ns)"));
        assert_eq!(page.matches("The setup and hold times at the").count(), 2);
        assert_eq!(page.matches("The least pulse widths at the").count(), 2);
        assert!(page.contains("| GATE2 (GATE1 high) | High pulse (ns) |"), "{page}");
        assert!(page.contains("### 4.3 Pulse widths at other conditions"), "{page}");
        assert!(page.contains("| GATE1 | ss, 1.08 V, 25 °C |"), "{page}");
        assert!(
            page.contains(
                "The slow Liberty file does not bound crt_tnul_x1 at the slow process and 25 °C, where D rising is not \
                 stored at the file's own setup values, and no setup is characterised there.\n\n| Pin   | Condition"
            ),
            "{page}"
        );
        assert!(page.find("### 4.3").unwrap() < page.find("The slow Liberty file does not bound").unwrap(), "{page}");
        assert!(page.contains("build/lib/crest_pulse_widths.txt"), "{page}");
        for name in ["typ.GATE1_pulse.width_ns", "slow.GATE2_pulse.width_ratio", "slow_1p08V_25C.GATE2_pulse.width_ns"] {
            assert!(text.lines().any(|l| l.starts_with(&format!("{name} "))), "no {name} in\n{text}");
        }

        // the other cells keep their pages
        let element = libraries(OURS, KIT);
        let sheet = figures("crt_ce2_x1", &element, &no_widths()).unwrap();
        assert!(sheet.density.is_none() && sheet.corners.iter().all(|c| c.checks.is_empty()));
        let page = markdown(&sheet, &element, &provenance, "crt_ce2_x1.png");
        assert!(!page.contains("setup") && !page.contains("Transistors") && !page.contains("rising to") && !page.contains("pulse"), "{page}");
        assert!(page.contains("The pins and their capacitance are listed below.\n\n| Pin"), "{page}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn figures_keep_six_digits() {
        assert_eq!(figure(0.164607), "0.164607");
        assert_eq!(figure(0.00715290), "0.0071529");
        assert_eq!(figure(156.2954), "156.295");
        assert_eq!(figure(0.5), "0.5");
        assert_eq!(shown(0.164607), "0.1646");
        assert_eq!(shown(12.7008), "12.70");
    }
}
