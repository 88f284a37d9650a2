// ==============================================================================
// characterise.rs  jobs, runs and tables for a set of cells
// ==============================================================================

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use spice::corner::Corner;
use spice::netlist::subckt_ports;
use crate::deck::{self, Point, PulseTrial, Setup, Trial};
use crate::liberty::{self, ArcTables, CellTables, CheckTables, EdgeTables, Grid, PulseTables};
use crate::measure::{self, Probes, Transition};
use crate::model::{ArcKind, CellModel, Check, Edge, Sequence};
use spice::runner::{self, Done, Job};
use spice::wave::Wave;

pub struct Options {
    pub cells: Vec<String>,
    pub corners: Vec<Corner>,
    pub pdk: PathBuf,
    pub extracted: PathBuf,
    pub lef: PathBuf,
    pub runs: PathBuf,
    pub workers: usize,
    /// Corners at which only the pulse widths are found, for the datasheet, judged on
    /// the output alone.
    pub pulse_corners: Vec<Corner>,
}

/// Runs and CPU time of one cell at one corner, and how often a table value was
/// raised after its confirming run failed.
#[derive(Clone, Debug, Default)]
pub struct Effort {
    pub runs: usize,
    pub simulations: usize,
    pub cpu_seconds: f64,
    pub raised: usize,
}

pub struct Outcome {
    pub libraries: Vec<(Corner, Vec<CellTables>)>,
    /// Pulse widths at the pulse-only corners.
    pub widths: Vec<PulseWidths>,
    pub effort: BTreeMap<(String, String), Effort>,
}

/// Least high time of one pin at each slew of the constraint axis, in ns.
#[derive(Clone, Debug, PartialEq)]
pub struct PulseWidths {
    pub corner: Corner,
    pub cell: String,
    pub pin: String,
    pub when: String,
    pub high_ns: Vec<f64>,
}

/// SIZE of a LEF macro, as an area in um².
pub fn lef_area(text: &str) -> Result<f64, String> {
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 4 && words[0] == "SIZE" && words[2] == "BY" {
            let width: f64 = words[1].parse().map_err(|_| format!("bad SIZE line '{}'", line.trim()))?;
            let height: f64 = words[3].trim_end_matches(';').parse().map_err(|_| format!("bad SIZE line '{}'", line.trim()))?;
            return Ok(width * height);
        }
    }
    Err("no SIZE line".into())
}

/// The grid of one table: every slew with every load of the cell's drive.
pub fn grid(drive: f64) -> Vec<Point> {
    let loads = liberty::loads_pf(drive);
    let mut points = Vec::new();
    for slew in liberty::SLEWS_NS {
        for load in &loads {
            points.push(Point { slew: slew * 1e-9, load: load * 1e-12 });
        }
    }
    points
}

/// Points that are simulated for an arc. A disable does not depend on the load,
/// so only the lightest load is run and its values fill the row.
pub fn arc_grid(model: &CellModel, kind: ArcKind) -> Vec<Point> {
    let points = grid(model.drive);
    if kind == ArcKind::Disable {
        points.into_iter().step_by(liberty::LOADS_PF.len()).collect()
    } else {
        points
    }
}

enum Task {
    Table { cell: usize, arc: usize, edge: Edge, sequence: Sequence },
    Leakage { cell: usize, states: Vec<(crate::model::Vector, Vec<(String, bool)>)>, sweep: bool },
    Off { cell: usize, pin: String, sequence: Sequence },
    Charge { cell: usize, sequence: Sequence },
}

struct CellInput {
    model: CellModel,
    setup_of: Box<dyn Fn(&Corner) -> Setup>,
    area: f64,
    storage: Option<measure::Storage>,
}

/// Slew of the ramp that measures a three-state output's capacitance.
const OFF_SLEW: f64 = 100e-12;

pub fn characterise(options: &Options) -> Result<Outcome, String> {
    let models_lib = options.pdk.join("libs.tech/ngspice/models/cornerMOSlv.lib");

    // cells and their netlists
    let mut inputs = Vec::new();
    for name in &options.cells {
        let model = crate::model::model(name)?;
        model.check()?;
        let netlist = std::fs::canonicalize(options.extracted.join(format!("{name}.spice")))
            .map_err(|e| format!("{}/{name}.spice: {e} (run signoff extract first)", options.extracted.display()))?;
        let text = std::fs::read_to_string(&netlist).map_err(|e| format!("{}: {e}", netlist.display()))?;
        let ports = subckt_ports(&text, name).map_err(|e| format!("{}: {e}", netlist.display()))?;
        for pin in model.inputs.iter().copied().chain(model.outputs.iter().map(|o| o.name)).chain(["VDD", "VSS"]) {
            if !ports.iter().any(|p| p == pin) {
                return Err(format!("{}: port {pin} is missing", netlist.display()));
            }
        }
        let lef_path = options.lef.join(format!("{name}.lef"));
        let lef_text = std::fs::read_to_string(&lef_path)
            .map_err(|e| format!("{}: {e}; the area of {name} is read from its LEF, so the cell must be drawn first", lef_path.display()))?;
        let area = lef_area(&lef_text).map_err(|e| format!("{}: {e}", lef_path.display()))?;
        let storage = match model.storage {
            Some(latch) => Some(measure::Storage::from_netlist(latch, &text).map_err(|e| format!("{}: {e}", netlist.display()))?),
            None => None,
        };
        let cell = name.clone();
        let cell_inputs: Vec<String> = model.inputs.iter().map(|s| s.to_string()).collect();
        let models_lib = models_lib.clone();
        let setup_of = Box::new(move |corner: &Corner| Setup {
            corner: corner.clone(),
            models: models_lib.clone(),
            netlist: netlist.clone(),
            cell: cell.clone(),
            ports: ports.clone(),
            inputs: cell_inputs.clone(),
        });
        inputs.push(CellInput { model, setup_of, area, storage });
    }

    if !models_lib.is_file() {
        return Err(format!("{}: no such file", models_lib.display()));
    }

    // jobs
    let mut jobs = Vec::new();
    let mut tasks = Vec::new();
    for corner in &options.corners {
        for (c, input) in inputs.iter().enumerate() {
            let model = &input.model;
            let setup = (input.setup_of)(corner);
            let folder = options.runs.join(&corner.name).join(model.name);
            for (a, arc) in model.arcs.iter().enumerate() {
                let points = arc_grid(model, arc.kind);
                for (edge, text) in [(Edge::Rise, arc.rise), (Edge::Fall, arc.fall)] {
                    let sequence = model.sequence(text)?;
                    let name = format!("{}_{}_{}_{}", arc.related, arc.output, kind_word(arc.kind), edge.word());
                    let deck = deck::table_deck(&setup, &sequence, arc.output, &points, model.drive, table_load(arc.kind, edge))?;
                    jobs.push(Job { name: format!("{}/{}/{name}", corner.name, model.name), dir: folder.join(&name), deck });
                    tasks.push((corner.clone(), Task::Table { cell: c, arc: a, edge, sequence }));
                }
            }
            let states: Vec<_> = model.leakage.iter().map(|s| model.leakage_state(s)).collect::<Result<_, _>>()?;
            if model.sweep_leakage {
                // one state to a run, because ngspice loses its way in a sweep of several
                for (index, (leakage, state)) in model.leakage.iter().zip(states).enumerate() {
                    let deck = deck::leakage_sweep_deck(&setup, &[(model.sequence(leakage.sequence)?, state.1.clone())])?;
                    let name = format!("leakage_{index:02}");
                    jobs.push(Job { name: format!("{}/{}/{name}", corner.name, model.name), dir: folder.join(&name), deck });
                    tasks.push((corner.clone(), Task::Leakage { cell: c, states: vec![state], sweep: true }));
                }
            } else {
                let deck = deck::leakage_deck(&setup, &states)?;
                jobs.push(Job { name: format!("{}/{}/leakage", corner.name, model.name), dir: folder.join("leakage"), deck });
                tasks.push((corner.clone(), Task::Leakage { cell: c, states, sweep: false }));
            }
            if let Some(text) = model.off_state {
                for output in model.outputs.iter().filter(|o| o.three_state.is_some()) {
                    let sequence = model.sequence(text)?;
                    let deck = deck::pin_charge_deck(&setup, &sequence, output.name, OFF_SLEW)?;
                    let name = format!("{}_off", output.name);
                    jobs.push(Job { name: format!("{}/{}/{name}", corner.name, model.name), dir: folder.join(&name), deck });
                    tasks.push((corner.clone(), Task::Off { cell: c, pin: output.name.to_string(), sequence }));
                }
            }
            for text in &model.charges {
                let sequence = model.sequence(text)?;
                let (pin, edge) = sequence.edge.clone().unwrap();
                let output = model.outputs[0].name;
                let deck = deck::table_deck(&setup, &sequence, output, &grid(model.drive)[..1], model.drive, deck::Load::Capacitor)?;
                let name = format!("{pin}_{}_charge", edge.word());
                jobs.push(Job { name: format!("{}/{}/{name}", corner.name, model.name), dir: folder.join(&name), deck });
                tasks.push((corner.clone(), Task::Charge { cell: c, sequence }));
            }
        }
    }

    let spiceinit = runner::spiceinit(&options.pdk);
    let results = runner::run_all(&jobs, options.workers, &spiceinit);
    let mut failures = Vec::new();
    let mut done: Vec<Option<Done>> = Vec::new();
    for result in results {
        match result {
            Ok(d) => done.push(Some(d)),
            Err(e) => {
                failures.push(e);
                done.push(None);
            }
        }
    }
    if !failures.is_empty() {
        return Err(format!("{} of {} ngspice runs failed:\n  {}", failures.len(), jobs.len(), failures.join("\n  ")));
    }

    // tables
    let mut effort: BTreeMap<(String, String), Effort> = BTreeMap::new();
    let mut per_corner: BTreeMap<String, Vec<Partial>> = BTreeMap::new();
    for corner in &options.corners {
        per_corner.insert(corner.name.clone(), inputs.iter().map(|i| Partial::new(&i.model)).collect());
    }
    let mut bounded_jobs = Vec::new();
    let mut bounded_tasks = Vec::new();
    for ((corner, task), finished) in tasks.iter().zip(done.iter()) {
        let finished = finished.as_ref().unwrap();
        let partials = per_corner.get_mut(&corner.name).unwrap();
        let (cell, simulations) = match task {
            Task::Table { cell, arc, edge, sequence } => {
                let model = &inputs[*cell].model;
                let grid = arc_grid(model, model.arcs[*arc].kind);
                let all: Vec<usize> = (0..grid.len()).collect();
                let measured = read_points(&finished.dir, model, *arc, *edge, sequence, corner, &all)
                    .map_err(|e| format!("{}: {e}", finished.name))?;
                let runs = bounded_runs(&grid, &measured).map_err(|e| format!("{}: {e}", finished.name))?;
                if !runs.is_empty() {
                    let setup = (inputs[*cell].setup_of)(corner);
                    let arc_model = &model.arcs[*arc];
                    let deck = deck::table_runs_deck(&setup, sequence, arc_model.output, &runs, model.drive, table_load(arc_model.kind, *edge))?;
                    let dir = finished.dir.with_file_name(format!("{}_bounded", finished.dir.file_name().unwrap().to_string_lossy()));
                    bounded_jobs.push(Job { name: format!("{}_bounded", finished.name), dir, deck });
                    bounded_tasks.push((corner.clone(), *cell, *arc, *edge, sequence.clone(), runs));
                }
                let count = measured.len();
                partials[*cell].tables.insert((*arc, *edge), measured);
                (*cell, count)
            }
            Task::Leakage { cell, states, sweep } => {
                let path = finished.dir.join("leakage.txt");
                let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
                let names: Vec<String> = (0..states.len()).map(|i| deck::supply_name(i, *sweep)).collect();
                let currents = deck::read_printed(&text, &names).map_err(|e| format!("{}: {e}", path.display()))?;
                check_states(&text, states, corner.vdd, *sweep).map_err(|e| format!("{}: {e}", path.display()))?;
                partials[*cell].leakage.extend(currents.iter().map(|i| -i * corner.vdd));
                (*cell, 1)
            }
            Task::Charge { cell, sequence } => {
                let (pin, edge) = sequence.edge.clone().unwrap();
                let node = format!("v({})", pin.to_ascii_lowercase());
                let source = format!("i(v{})", pin.to_ascii_lowercase());
                let probes = Probes { input: &node, output: &node, supply: "i(vvdd)", input_source: &source };
                let wave = Wave::read(&finished.dir.join(deck::point_file(0))).map_err(|e| format!("{}: {e}", finished.name))?;
                let charge = measure::input_charge(&wave, &probes, deck::edge_time(sequence), edge).map_err(|e| format!("{}: {e}", finished.name))?;
                partials[*cell].charges.push((pin, edge, charge / corner.vdd));
                (*cell, 1)
            }
            Task::Off { cell, pin, sequence } => {
                let wave = Wave::read(&finished.dir.join("charge.txt")).map_err(|e| format!("{}: {e}", finished.name))?;
                let up = deck::edge_time(sequence);
                let node = format!("v({})", pin.to_ascii_lowercase());
                let (rise, fall) = measure::pin_capacitance(&wave, &node, "i(vpin)", corner.vdd, up, up + deck::VECTOR_TIME)
                    .map_err(|e| format!("{}: {e}", finished.name))?;
                partials[*cell].off.push((pin.clone(), 0.5 * (rise + fall)));
                (*cell, 1)
            }
        };
        let entry = effort.entry((inputs[cell].model.name.to_string(), corner.name.clone())).or_default();
        entry.runs += 1;
        entry.simulations += simulations;
        entry.cpu_seconds += finished.cpu_seconds;
    }

    // Table points whose output edge is shorter than their ramp's steps allow, run
    // again on steps bounded by that edge
    let results = runner::run_all(&bounded_jobs, options.workers, &spiceinit);
    for ((corner, cell, arc, edge, sequence, runs), result) in bounded_tasks.iter().zip(results) {
        let finished = result?;
        let model = &inputs[*cell].model;
        let indices: Vec<usize> = runs.iter().map(|r| r.index).collect();
        let measured = read_points(&finished.dir, model, *arc, *edge, sequence, corner, &indices).map_err(|e| format!("{}: {e}", finished.name))?;
        let table = per_corner.get_mut(&corner.name).unwrap()[*cell].tables.get_mut(&(*arc, *edge)).unwrap();
        for (index, transition) in indices.into_iter().zip(measured) {
            table[index] = transition;
        }
        let entry = effort.entry((model.name.to_string(), corner.name.clone())).or_default();
        entry.runs += 1;
        entry.simulations += runs.len();
        entry.cpu_seconds += finished.cpu_seconds;
    }
    for corner in &options.corners {
        for (partial, input) in per_corner.get_mut(&corner.name).unwrap().iter_mut().zip(&inputs) {
            for ((arc, _), table) in partial.tables.iter_mut() {
                *table = fill_rows(std::mem::take(table), input.model.arcs[*arc].kind);
            }
        }
    }

    // setup, hold and pulse width
    let mut searches = Vec::new();
    for corner in &options.corners {
        for (c, input) in inputs.iter().enumerate() {
            for k in 0..input.model.constraints.len() {
                for edge in [Edge::Rise, Edge::Fall] {
                    searches.push(Search::check(corner, c, k, edge, (input.setup_of)(corner), &input.model)?);
                }
            }
        }
    }
    let pulse_corners = options.corners.iter().map(|c| (c, false)).chain(options.pulse_corners.iter().map(|c| (c, true)));
    for (corner, q_alone) in pulse_corners {
        for (c, input) in inputs.iter().enumerate() {
            for k in 0..input.model.pulses.len() {
                for start in 0..2 {
                    let mut search = Search::pulse(corner, c, k, start, (input.setup_of)(corner), &input.model)?;
                    search.q_alone = q_alone;
                    searches.push(search);
                }
            }
        }
    }
    let count_run = |runs: Vec<Result<Done, String>>, active: &[usize], searches: &mut [Search], effort: &mut BTreeMap<(String, String), Effort>, last: bool| -> Result<(), String> {
        for (&k, result) in active.iter().zip(runs) {
            let finished = result?;
            let search = &mut searches[k];
            let model = &inputs[search.cell].model;
            let simulations = search.judge(&finished, model, inputs[search.cell].storage.as_ref(), last).map_err(|e| format!("{}: {e}", finished.name))?;
            let entry = effort.entry((model.name.to_string(), search.corner.name.clone())).or_default();
            entry.runs += 1;
            entry.simulations += simulations;
            entry.cpu_seconds += finished.cpu_seconds;
        }
        Ok(())
    };
    for _ in 0..CHECK_ROUNDS {
        let active: Vec<usize> = (0..searches.len()).filter(|&k| !searches[k].settled()).collect();
        if active.is_empty() {
            break;
        }
        let jobs: Vec<Job> = active.iter().map(|&k| searches[k].job(&options.runs, &inputs[searches[k].cell].model, false)).collect::<Result<_, _>>()?;
        count_run(runner::run_all(&jobs, options.workers, &spiceinit), &active, &mut searches, &mut effort, false)?;
    }
    // Every table value is confirmed by a longer run that judges the storage nodes
    // too. One that fails there is raised by the guard and run again.
    let models: Vec<&CellModel> = inputs.iter().map(|i| &i.model).collect();
    confirm_values(&mut searches, &models)?;
    for round in 0..=CONFIRM_RAISES {
        let active: Vec<usize> = (0..searches.len()).filter(|&k| !searches[k].pending.is_empty()).collect();
        if active.is_empty() {
            break;
        }
        if round == CONFIRM_RAISES {
            let search = &searches[active[0]];
            let model = models[search.cell];
            let index = search.pending[0];
            let (pin, related) = search.trials[index];
            return Err(format!(
                "{}/{}/{}: the cell still fails at {:.1} ps (slews {:.4} and {:.4} ns) after {CONFIRM_RAISES} raises of its table value",
                search.corner.name,
                model.name,
                search.name(model),
                search.confirm[index] * 1e12,
                pin * 1e9,
                related * 1e9
            ));
        }
        let jobs: Vec<Job> = active.iter().map(|&k| searches[k].job(&options.runs, models[searches[k].cell], true)).collect::<Result<_, _>>()?;
        count_run(runner::run_all(&jobs, options.workers, &spiceinit), &active, &mut searches, &mut effort, true)?;
        raise_failed(&mut searches);
        for search in searches.iter().filter(|s| !s.pending.is_empty()) {
            let entry = effort.entry((models[search.cell].name.to_string(), search.corner.name.clone())).or_default();
            entry.raised += search.pending.len();
        }
    }

    let mut widths = Vec::new();
    for search in &searches {
        let model = &inputs[search.cell].model;
        match search.kind {
            Kind::Check { constraint, edge } => {
                let partials = per_corner.get_mut(&search.corner.name).unwrap();
                partials[search.cell].checks.insert((constraint, edge), search.grid());
            }
            // both starts of a pulse confirm the same values, so the first gives them
            Kind::Pulse { pulse, start: 0 } => {
                let high_ns: Vec<f64> = search.confirm.iter().map(|v| v * 1e9).collect();
                match per_corner.get_mut(&search.corner.name) {
                    Some(partials) => {
                        partials[search.cell].pulses.insert(pulse, high_ns);
                    }
                    None => widths.push(PulseWidths {
                        corner: search.corner.clone(),
                        cell: model.name.to_string(),
                        pin: model.pulses[pulse].pin.to_string(),
                        when: model.pulses[pulse].when.to_string(),
                        high_ns,
                    }),
                }
            }
            Kind::Pulse { .. } => {}
        }
    }

    let mut libraries = Vec::new();
    for corner in &options.corners {
        let partials = per_corner.remove(&corner.name).unwrap();
        let mut cells = Vec::new();
        for (input, partial) in inputs.iter().zip(partials) {
            cells.push(partial.finish(&input.model, input.area, corner)?);
        }
        libraries.push((corner.clone(), cells));
    }
    Ok(Outcome { libraries, widths, effort })
}

/// What a table's output sees, by the kind of arc and the output's edge.
pub fn table_load(kind: ArcKind, edge: Edge) -> deck::Load {
    match kind {
        ArcKind::Combinational | ArcKind::RisingEdge => deck::Load::Capacitor,
        ArcKind::Enable => deck::Load::HeldAt(edge == Edge::Fall),
        ArcKind::Disable => deck::Load::Hold,
    }
}

fn kind_word(kind: ArcKind) -> &'static str {
    match kind {
        ArcKind::Combinational => "comb",
        ArcKind::Enable => "enable",
        ArcKind::Disable => "disable",
        ArcKind::RisingEdge => "edge",
    }
}

/// Every output that a leakage state names must have settled at its level.
fn check_states(text: &str, states: &[(crate::model::Vector, Vec<(String, bool)>)], vdd: f64, sweep: bool) -> Result<(), String> {
    for (index, (_, outputs)) in states.iter().enumerate() {
        for (pin, high) in outputs {
            let name = deck::level_name(pin, index, sweep);
            let level = deck::read_printed(text, std::slice::from_ref(&name))?[0];
            let rail = if *high { vdd } else { 0.0 };
            if (level - rail).abs() > measure::RAIL_SHARE * vdd {
                return Err(format!("leakage state {index}: {pin} settled at {level:.3} V, not at {rail} V"));
            }
        }
    }
    Ok(())
}

/// The transitions of the given points of a table, read from the point files in `dir`.
fn read_points(dir: &Path, model: &CellModel, arc: usize, edge: Edge, sequence: &Sequence, corner: &Corner, indices: &[usize]) -> Result<Vec<Transition>, String> {
    let arc = &model.arcs[arc];
    let (pin, input_edge) = sequence.edge.clone().ok_or("table without an edge")?;
    let input = format!("v({})", pin.to_ascii_lowercase());
    let output = format!("v({})", arc.output.to_ascii_lowercase());
    let source = format!("i(v{})", pin.to_ascii_lowercase());
    let probes = Probes { input: &input, output: &output, supply: "i(vvdd)", input_source: &source };
    let start = deck::edge_time(sequence);
    let grid = arc_grid(model, arc.kind);
    let mut measured = Vec::new();
    for &index in indices {
        let point = grid.get(index).ok_or_else(|| format!("point {index} is not on the grid of {} points", grid.len()))?;
        let wave = Wave::read(&dir.join(deck::point_file(index)))?;
        let expected = start + deck::settle_time(point, model.drive);
        if (wave.end() - expected).abs() > 1e-12 {
            return Err(format!("point {index} stopped at {:e} s, not {:e} s", wave.end(), expected));
        }
        let transition = match arc.kind {
            ArcKind::Disable => measure::disable(&wave, &probes, "i(vhold)", corner.vdd, start, input_edge),
            _ => measure::transition(&wave, &probes, corner.vdd, start, input_edge, edge, point),
        }
        .map_err(|e| format!("point {index} (slew {:.4} ns, load {:.4} pF): {e}", point.slew * 1e9, point.load * 1e12))?;
        measured.push(transition);
    }
    Ok(measured)
}

/// Points of a table whose ramp's steps are longer than their output edge allows,
/// with that edge, to be run again on bounded steps.
pub fn bounded_runs(grid: &[Point], measured: &[Transition]) -> Result<Vec<deck::TableRun>, String> {
    if grid.len() != measured.len() {
        return Err(format!("{} points measured on a grid of {}", measured.len(), grid.len()));
    }
    let mut runs = Vec::new();
    for (index, (point, transition)) in grid.iter().zip(measured).enumerate() {
        if !(transition.slew > 0.0 && transition.slew.is_finite()) {
            return Err(format!("point {index} has an output edge of {:e} s", transition.slew));
        }
        if deck::needs_bound(point, transition.slew) {
            runs.push(deck::TableRun { index, point: *point, output_edge: Some(transition.slew) });
        }
    }
    Ok(runs)
}

/// A disable does not depend on the load, so its lightest load fills each row.
fn fill_rows(measured: Vec<Transition>, kind: ArcKind) -> Vec<Transition> {
    if kind == ArcKind::Disable {
        measured.iter().flat_map(|t| std::iter::repeat(*t).take(liberty::LOADS_PF.len())).collect()
    } else {
        measured
    }
}

/// What is known of one cell at one corner while the results come in.
struct Partial {
    tables: BTreeMap<(usize, Edge), Vec<Transition>>,
    leakage: Vec<f64>,
    off: Vec<(String, f64)>,
    /// Pin charges over the supply from runs that only move the pin, in F.
    charges: Vec<(String, Edge, f64)>,
    checks: BTreeMap<(usize, Edge), Grid>,
    pulses: BTreeMap<usize, Vec<f64>>,
}

impl Partial {
    fn new(_model: &CellModel) -> Partial {
        Partial { tables: BTreeMap::new(), leakage: Vec::new(), off: Vec::new(), charges: Vec::new(), checks: BTreeMap::new(), pulses: BTreeMap::new() }
    }

    fn finish(mut self, model: &CellModel, area: f64, corner: &Corner) -> Result<CellTables, String> {
        let side = liberty::SLEWS_NS.len();
        let shape = |values: &[Transition], pick: fn(&Transition) -> f64, scale: f64| -> Grid {
            values.chunks(side).map(|row| row.iter().map(|t| pick(t) * scale).collect()).collect()
        };
        let mut arcs = Vec::new();
        let mut charges: BTreeMap<&str, (Vec<f64>, Vec<f64>)> = BTreeMap::new();
        for (a, arc) in model.arcs.iter().enumerate() {
            let mut edges = Vec::new();
            for (edge, text) in [(Edge::Rise, arc.rise), (Edge::Fall, arc.fall)] {
                let values = self.tables.remove(&(a, edge)).ok_or_else(|| format!("{}: no table for arc {a} {}", model.name, edge.word()))?;
                let (_, input_edge) = model.sequence(text)?.edge.unwrap();
                // the lightest point, where the output least disturbs the input's charge
                let entry = charges.entry(arc.related).or_default();
                let charge = values[0].input_charge / corner.vdd;
                if input_edge == Edge::Rise { entry.0.push(charge) } else { entry.1.push(charge) }
                edges.push(EdgeTables {
                    delay_ns: shape(&values, |t| t.delay, 1e9),
                    slew_ns: shape(&values, |t| t.slew, 1e9),
                    energy_pj: shape(&values, |t| t.energy, 1e12),
                });
            }
            let fall = edges.pop().unwrap();
            let rise = edges.pop().unwrap();
            arcs.push(ArcTables {
                related: arc.related.into(),
                output: arc.output.into(),
                kind: arc.kind,
                sense: arc.sense,
                when: arc.when.map(str::to_string),
                rise,
                fall,
            });
        }
        for (pin, edge, charge) in &self.charges {
            let entry = charges.entry(model.inputs.iter().find(|p| *p == pin).copied().ok_or_else(|| format!("{}: {pin} is no input", model.name))?).or_default();
            if *edge == Edge::Rise { entry.0.push(*charge) } else { entry.1.push(*charge) }
        }
        let mut input_capacitance = Vec::new();
        for pin in model.inputs {
            let (rises, falls) = charges.get(pin).ok_or_else(|| format!("{}: no arc starts at {pin}", model.name))?;
            let mean = |v: &Vec<f64>| -> Result<f64, String> {
                if v.is_empty() {
                    return Err(format!("{}: {pin} never moves both ways in an arc", model.name));
                }
                Ok(v.iter().sum::<f64>() / v.len() as f64 * 1e12)
            };
            input_capacitance.push((pin.to_string(), mean(rises)?, mean(falls)?));
        }
        if self.leakage.len() != model.leakage.len() {
            return Err(format!("{}: leakage not measured", model.name));
        }
        let leakage_pw = model.leakage.iter().zip(&self.leakage).map(|(s, p)| (s.when.to_string(), p * 1e12)).collect();
        let off_capacitance = self.off.iter().map(|(pin, c)| (pin.clone(), c * 1e12)).collect();
        let mut constraints = Vec::new();
        for (k, constraint) in model.constraints.iter().enumerate() {
            let mut take = |edge: Edge| {
                self.checks.remove(&(k, edge)).ok_or_else(|| format!("{}: no {} table of {} against {}", model.name, constraint.check.word(), constraint.pin, constraint.related))
            };
            let (rise_ns, fall_ns) = (take(Edge::Rise)?, take(Edge::Fall)?);
            constraints.push(CheckTables {
                pin: constraint.pin.into(),
                related: constraint.related.into(),
                related_edge: constraint.related_edge,
                check: constraint.check,
                when: constraint.when.into(),
                rise_ns,
                fall_ns,
            });
        }
        let mut pulses = Vec::new();
        for (k, pulse) in model.pulses.iter().enumerate() {
            let high_ns = self.pulses.remove(&k).ok_or_else(|| format!("{}: no pulse width of {}", model.name, pulse.pin))?;
            pulses.push(PulseTables { pin: pulse.pin.into(), when: pulse.when.into(), high_ns });
        }
        Ok(CellTables { model: model.clone(), area_um2: area, input_capacitance, off_capacitance, leakage_pw, arcs, constraints, pulses })
    }
}

// ------------------------------------------------------------------------------
// Setup and hold
// ------------------------------------------------------------------------------

/// Most bisection rounds of a setup, hold or pulse width point, after which every
/// point is confirmed at its table value.
pub const CHECK_ROUNDS: usize = 12;
/// Half the first bracket, beyond half the two ramps' sum.
pub const CHECK_SPAN: f64 = 1e-9;
/// The first bracket of a pulse width runs from zero to this plus both ramps.
pub const PULSE_SPAN: f64 = 3e-9;
/// A point stops once its bracket is narrower than this plus a share of its value.
pub const CHECK_RESOLUTION: f64 = 1e-12;
pub const CHECK_RESOLUTION_SHARE: f64 = 0.02;
/// The table holds the boundary plus this guard, so that a run with other time steps
/// still sees the cell work at the table value. The guard stays well inside the 30%
/// by which a value that is too long would show.
pub const CHECK_GUARD: f64 = 2e-12;
/// Most times a table value that fails its confirming run is raised by the guard.
pub const CONFIRM_RAISES: usize = 6;
pub const CHECK_GUARD_SHARE: f64 = 0.05;

pub fn guarded(boundary: f64) -> f64 {
    boundary + CHECK_GUARD + CHECK_GUARD_SHARE * boundary.abs()
}

/// The trials of one table: every constrained-pin slew with every related-pin slew.
pub fn check_grid() -> Vec<(f64, f64)> {
    let mut slews = Vec::new();
    for pin in liberty::CHECK_SLEWS_NS {
        for related in liberty::CHECK_SLEWS_NS {
            slews.push((pin * 1e-9, related * 1e-9));
        }
    }
    slews
}

/// A bracket per point: the longest value that failed and the shortest that worked.
#[derive(Clone, Debug, PartialEq)]
pub struct Bracket {
    pub low: f64,
    pub high: f64,
    pub failed: bool,
    pub worked: bool,
}

impl Bracket {
    pub fn new(pin_slew: f64, related_slew: f64) -> Bracket {
        let half = CHECK_SPAN + 0.5 * (pin_slew + related_slew) / deck::SLEW_SHARE;
        Bracket { low: -half, high: half, failed: false, worked: false }
    }

    /// A pulse width, which is never negative.
    pub fn pulse(slew: f64) -> Bracket {
        Bracket { low: 0.0, high: PULSE_SPAN + 2.0 * slew / deck::SLEW_SHARE, failed: false, worked: false }
    }

    pub fn middle(&self) -> f64 {
        0.5 * (self.low + self.high)
    }

    /// Narrow enough to stop, once both sides have been seen.
    pub fn settled(&self) -> bool {
        self.failed && self.worked && self.high - self.low < CHECK_RESOLUTION + CHECK_RESOLUTION_SHARE * self.middle().abs()
    }

    pub fn record(&mut self, value: f64, works: bool) {
        if works {
            self.high = value;
            self.worked = true;
        } else {
            self.low = value;
            self.failed = true;
        }
    }

    /// The shortest value that worked, once both sides have been seen.
    pub fn boundary(&self) -> Result<f64, String> {
        match (self.failed, self.worked) {
            (true, true) => Ok(self.high),
            (false, _) => Err(format!("it works at every trial down to {:.1} ps, so the search never saw it fail", self.low * 1e12)),
            (_, false) => Err(format!("it fails at every trial up to {:.1} ps, so the search never saw it work", self.high * 1e12)),
        }
    }
}

/// A setup or hold of one constrained edge, or the pulse width of one pin from one
/// of its two starts.
#[derive(Clone, Copy, Debug, PartialEq)]
enum Kind {
    Check { constraint: usize, edge: Edge },
    Pulse { pulse: usize, start: usize },
}

struct Search {
    corner: Corner,
    cell: usize,
    kind: Kind,
    setup: Setup,
    start: Sequence,
    trials: Vec<(f64, f64)>,
    brackets: Vec<Bracket>,
    /// The values that the last round runs and the table holds, and the points whose
    /// value is still to be confirmed.
    confirm: Vec<f64>,
    pending: Vec<usize>,
    /// Judged on the output alone, as the pulse widths at the pulse-only corners are.
    q_alone: bool,
}

impl Search {
    fn check(corner: &Corner, cell: usize, constraint: usize, edge: Edge, setup: Setup, model: &CellModel) -> Result<Search, String> {
        let start = model.sequence(model.constraints[constraint].start(edge))?;
        let trials = check_grid();
        let brackets = trials.iter().map(|(pin, related)| Bracket::new(*pin, *related)).collect();
        Ok(Search { corner: corner.clone(), cell, kind: Kind::Check { constraint, edge }, setup, start, trials, brackets, confirm: Vec::new(), pending: Vec::new(), q_alone: false })
    }

    fn pulse(corner: &Corner, cell: usize, pulse: usize, start: usize, setup: Setup, model: &CellModel) -> Result<Search, String> {
        let sequence = model.sequence(model.pulses[pulse].starts[start].1)?;
        let trials: Vec<(f64, f64)> = liberty::CHECK_SLEWS_NS.iter().map(|slew| (slew * 1e-9, 0.0)).collect();
        let brackets = trials.iter().map(|(slew, _)| Bracket::pulse(*slew)).collect();
        Ok(Search { corner: corner.clone(), cell, kind: Kind::Pulse { pulse, start }, setup, start: sequence, trials, brackets, confirm: Vec::new(), pending: Vec::new(), q_alone: false })
    }

    fn name(&self, model: &CellModel) -> String {
        match self.kind {
            Kind::Check { constraint, edge } => {
                let constraint = &model.constraints[constraint];
                format!("{}_{}_{}_{}", constraint.check.word(), constraint.pin, edge.word(), constraint.related)
            }
            Kind::Pulse { pulse, start } => {
                let pulse = &model.pulses[pulse];
                format!("width_{}_{}", pulse.pin, u8::from(pulse.starts[start].0))
            }
        }
    }

    fn settled(&self) -> bool {
        self.brackets.iter().all(Bracket::settled)
    }

    /// The points of a round and the value each is tried at: every point at its table
    /// value in the last round, else those still open at their bracket's middle.
    fn round(&self, last: bool) -> Vec<(usize, f64)> {
        if last {
            return self.pending.iter().map(|&index| (index, self.confirm[index])).collect();
        }
        self.brackets.iter().enumerate().filter(|(_, b)| !b.settled()).map(|(index, b)| (index, b.middle())).collect()
    }

    /// Search rounds integrate with the trapezoidal rule, which is about a fifth cheaper
    /// here, and a longest step of at least SEARCH_LONGEST_STEP. The last round runs
    /// with the tables' own gear options and steps, so every table value is confirmed
    /// by the method that the delays are measured with.
    fn job(&self, runs: &std::path::Path, model: &CellModel, last: bool) -> Result<Job, String> {
        let name = self.name(model);
        let points = self.round(last);
        if last && self.confirm.len() != self.trials.len() {
            return Err(format!("{}/{}/{name}: the table values are not set", self.corner.name, model.name));
        }
        let options = if last { None } else { Some("method=trap") };
        let probes: Vec<String> = model.storage.iter().flat_map(|latch| latch.storage_nodes()).map(measure::storage_probe).collect();
        let output = model.outputs[0].name;
        let deck = match self.kind {
            Kind::Check { constraint, edge } => {
                let constraint = &model.constraints[constraint];
                let trials: Vec<(usize, Trial)> = points
                    .iter()
                    .map(|&(index, value)| {
                        let (pin_slew, related_slew) = self.trials[index];
                        let (_, longest) = deck::steps(&Point { slew: pin_slew.min(related_slew), load: 0.0 });
                        let longest_step = if last { longest } else { longest.max(deck::SEARCH_LONGEST_STEP) };
                        (index, Trial { pin_slew, related_slew, value, longest_step })
                    })
                    .collect();
                let edges = ((constraint.pin, edge), (constraint.related, constraint.related_edge));
                deck::check_deck(&self.setup, &self.start, constraint.check, edges, output, &probes, &trials, options)?
            }
            Kind::Pulse { pulse, .. } => {
                let trials: Vec<(usize, PulseTrial)> = points.iter().map(|&(index, width)| (index, PulseTrial { slew: self.trials[index].0, width })).collect();
                deck::pulse_deck(&self.setup, &self.start, model.pulses[pulse].pin, output, &probes, &trials, options)?
            }
        };
        Ok(Job { name: format!("{}/{}/{name}", self.corner.name, model.name), dir: runs.join(&self.corner.name).join(model.name).join(&name), deck })
    }

    /// Reads a round's trials into the brackets and returns how many there were.
    fn judge(&mut self, done: &Done, model: &CellModel, storage: Option<&measure::Storage>, last: bool) -> Result<usize, String> {
        let output = format!("v({})", model.outputs[0].name.to_ascii_lowercase());
        // the stored level before a check is the one the pin holds before its edge
        let (held, expected) = match self.kind {
            Kind::Check { constraint, edge } => {
                let held = edge == Edge::Fall;
                match model.constraints[constraint].check {
                    Check::Setup => (held, !held),
                    Check::Hold => (held, held),
                }
            }
            Kind::Pulse { pulse, start } => {
                let value = model.pulses[pulse].starts[start].0;
                (!value, value)
            }
        };
        let ready = deck::check_ready(&self.start);
        let points = self.round(last);
        for &(index, value) in &points {
            let wave = Wave::read(&done.dir.join(deck::trial_file(index)))?;
            let context = |e: String| format!("trial {index} at {:.1} ps: {e}", value * 1e12);
            if let Some(storage) = storage {
                let off = measure::off_side(&wave, storage, self.corner.vdd, ready, held).map_err(context)?;
                if !off.is_empty() {
                    let nodes: Vec<String> = off.iter().map(|(node, level)| format!("{node} {level:.3} V")).collect();
                    return Err(context(format!("the start does not store {} when the check begins ({})", u8::from(held), nodes.join(", "))));
                }
            }
            // the pulse-only corners judge Q alone, because there module two is not
            // written by the pulse and is restored by the other two only about 100 ns
            // after it
            let judged = if self.q_alone { None } else { storage };
            let works = measure::check_works(&wave, &output, self.corner.vdd, ready, held, expected, judged).map_err(context)?;
            if last && works {
                self.pending.retain(|&p| p != index);
            }
            if !last {
                self.brackets[index].record(value, works);
            }
        }
        Ok(points.len())
    }

    /// Rows by the constrained pin's slew, columns by the related pin's, in ns.
    fn grid(&self) -> Grid {
        self.confirm.chunks(liberty::CHECK_SLEWS_NS.len()).map(|row| row.iter().map(|v| v * 1e9).collect()).collect()
    }
}

/// Sets the values that the last round confirms: each boundary with its guard, and
/// for a pulse width the longer of its two starts' at each slew, so that the table
/// writes both values.
fn confirm_values(searches: &mut [Search], models: &[&CellModel]) -> Result<(), String> {
    for search in searches.iter_mut() {
        let model = models[search.cell];
        let name = search.name(model);
        search.confirm = search
            .brackets
            .iter()
            .map(|b| b.boundary().map(guarded))
            .collect::<Result<_, _>>()
            .map_err(|e| format!("{}/{}/{name}: {e}", search.corner.name, model.name))?;
    }
    let mut longest: BTreeMap<(String, usize, usize), Vec<f64>> = BTreeMap::new();
    for search in searches.iter() {
        if let Kind::Pulse { pulse, .. } = search.kind {
            longest.entry((search.corner.name.clone(), search.cell, pulse)).and_modify(|values| {
                for (value, other) in values.iter_mut().zip(&search.confirm) {
                    *value = value.max(*other);
                }
            }).or_insert_with(|| search.confirm.clone());
        }
    }
    for search in searches.iter_mut() {
        if let Kind::Pulse { pulse, .. } = search.kind {
            search.confirm = longest[&(search.corner.name.clone(), search.cell, pulse)].clone();
        }
        search.pending = (0..search.confirm.len()).collect();
    }
    Ok(())
}

/// Raises every value that failed its confirming run by the guard. Both starts of a
/// pulse width hold the same values, so a raise of one is run again for both.
fn raise_failed(searches: &mut [Search]) {
    let mut raised: Vec<(String, usize, usize, usize, f64)> = Vec::new();
    for search in searches.iter_mut() {
        for &index in &search.pending {
            search.confirm[index] = guarded(search.confirm[index]);
            if let Kind::Pulse { pulse, .. } = search.kind {
                raised.push((search.corner.name.clone(), search.cell, pulse, index, search.confirm[index]));
            }
        }
    }
    for search in searches.iter_mut() {
        if let Kind::Pulse { pulse, .. } = search.kind {
            for (corner, cell, other, index, value) in &raised {
                if *corner == search.corner.name && *cell == search.cell && *other == pulse && search.confirm[*index] < *value {
                    search.confirm[*index] = *value;
                    if !search.pending.contains(index) {
                        search.pending.push(*index);
                    }
                }
            }
            search.pending.sort_unstable();
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    #[test]
    fn area_is_read() {
        assert!((lef_area("MACRO x\n  SIZE 3.36 BY 3.78 ;\n").unwrap() - 12.7008).abs() < 1e-9);
        assert!(lef_area("MACRO x\n  SIZE 3.36 3.78 ;\n").is_err());
        assert!(lef_area("MACRO x\n  SIZE a BY 3.78 ;\n").is_err());
    }

    fn edge(slew: f64) -> Transition {
        Transition { delay: 20e-12, slew, energy: 0.0, input_charge: 0.0 }
    }

    #[test]
    fn only_points_whose_output_edge_is_short_run_again() {
        // a 60 ps input slew steps up to 125 ps, which an output edge of 1.25 ns allows
        let grid = [Point { slew: 60e-12, load: 1e-15 }, Point { slew: 2.5074e-9, load: 1e-15 }, Point { slew: 60e-12, load: 3e-13 }];
        let runs = bounded_runs(&grid, &[edge(1.25e-9 - 1e-15), edge(2e-9), edge(1.25e-9 + 1e-15)]).unwrap();
        assert_eq!(runs.iter().map(|r| r.index).collect::<Vec<_>>(), [0, 1]);
        assert_eq!(runs[1].output_edge, Some(2e-9));
        assert_eq!(runs[1].point, grid[1]);
        // in the other order the other point runs again
        let runs = bounded_runs(&grid, &[edge(1.25e-9 + 1e-15), edge(2e-9), edge(1.25e-9 - 1e-15)]).unwrap();
        assert_eq!(runs.iter().map(|r| r.index).collect::<Vec<_>>(), [1, 2]);
    }

    #[test]
    fn a_table_without_an_output_edge_fails() {
        let grid = [Point { slew: 60e-12, load: 1e-15 }, Point { slew: 2.5074e-9, load: 1e-15 }];
        assert!(bounded_runs(&grid, &[edge(1e-10)]).is_err());
        for bad in [0.0, -1e-12, f64::NAN, f64::INFINITY] {
            assert!(bounded_runs(&grid, &[edge(1e-10), edge(bad)]).is_err(), "{bad}");
        }
    }

    #[test]
    fn a_disable_fills_its_rows_from_the_lightest_load() {
        let filled = fill_rows(vec![edge(1e-11), edge(2e-11)], ArcKind::Disable);
        assert_eq!(filled.len(), 2 * liberty::LOADS_PF.len());
        assert_eq!(filled[liberty::LOADS_PF.len()], edge(2e-11));
        assert_eq!(fill_rows(vec![edge(1e-11)], ArcKind::Enable), [edge(1e-11)]);
    }

    #[test]
    fn the_grid_runs_slew_by_slew() {
        let points = grid(1.0);
        assert_eq!(points.len(), 49);
        assert_eq!(points[1].slew, points[0].slew);
        assert!(points[1].load > points[0].load);
        assert!(points[7].slew > points[0].slew);
    }

    #[test]
    fn a_bracket_closes_on_the_boundary() {
        let mut bracket = Bracket::new(0.0186e-9, 0.0186e-9);
        let half = bracket.high;
        assert!((half - CHECK_SPAN - 0.0186e-9 / deck::SLEW_SHARE).abs() < 1e-18);
        // a cell that works from 23 ps
        for _ in 0..CHECK_ROUNDS {
            let value = bracket.middle();
            bracket.record(value, value >= 23e-12);
        }
        let boundary = bracket.boundary().unwrap();
        assert!(boundary >= 23e-12 && boundary - 23e-12 < 2.0 * half / 4096.0, "{boundary}");
        assert!((guarded(boundary) - boundary - CHECK_GUARD - CHECK_GUARD_SHARE * boundary).abs() < 1e-18);
        assert!((guarded(-40e-12) - (-40e-12 + CHECK_GUARD + CHECK_GUARD_SHARE * 40e-12)).abs() < 1e-18);
    }

    #[test]
    fn a_bracket_that_misses_the_boundary_fails() {
        let mut always = Bracket::new(0.0186e-9, 0.0186e-9);
        let mut never = always.clone();
        for _ in 0..CHECK_ROUNDS {
            let (a, n) = (always.middle(), never.middle());
            always.record(a, true);
            never.record(n, false);
        }
        assert!(always.boundary().unwrap_err().contains("never saw it fail"));
        assert!(never.boundary().unwrap_err().contains("never saw it work"));
        // results in both orders give the same bracket
        let (mut first, mut second) = (Bracket::new(0.0, 0.0), Bracket::new(0.0, 0.0));
        first.record(-10e-12, false);
        first.record(10e-12, true);
        second.record(10e-12, true);
        second.record(-10e-12, false);
        assert_eq!(first, second);
        assert_eq!(first.boundary().unwrap(), 10e-12);
    }

    #[test]
    fn a_bracket_settles_by_its_width() {
        let settled = |low: f64, high: f64| Bracket { low, high, failed: true, worked: true }.settled();
        // 1 ps plus 2% of the middle: 1.2 ps wide at 10 ps, 21 ps wide at -1 ns
        assert!(settled(9.41e-12, 10.59e-12));
        assert!(!settled(9.39e-12, 10.61e-12));
        assert!(settled(-1.0104e-9, -0.9896e-9));
        assert!(!settled(-1.0106e-9, -0.9894e-9));
        assert!(!Bracket { low: 9.9e-12, high: 10e-12, failed: false, worked: true }.settled());
    }

    fn latch_setup() -> Setup {
        Setup {
            corner: Corner { name: "typ".into(), process: "tt".into(), vdd: 1.2, temp: 25.0 },
            models: PathBuf::from("/kit/cornerMOSlv.lib"),
            netlist: PathBuf::from("/build/crt_tnul_x1.spice"),
            cell: "crt_tnul_x1".into(),
            ports: ["D", "GATE1", "GATE2", "Q", "VDD", "VSS"].map(String::from).to_vec(),
            inputs: ["D", "GATE1", "GATE2"].map(String::from).to_vec(),
        }
    }

    #[test]
    fn a_pulse_width_takes_the_longer_start_and_raises_both() {
        let model = crate::model::model("crt_tnul_x1").unwrap();
        let corner = latch_setup().corner;
        let mut searches: Vec<Search> = (0..2).map(|start| Search::pulse(&corner, 0, 0, start, latch_setup(), &model).unwrap()).collect();
        searches.push(Search::check(&corner, 0, 0, Edge::Rise, latch_setup(), &model).unwrap());
        let boundaries = [[0.60e-9, 1.0e-9, 2.0e-9, 3.0e-9], [0.70e-9, 0.9e-9, 2.1e-9, 2.9e-9]];
        for (search, values) in searches.iter_mut().zip(boundaries) {
            for (bracket, value) in search.brackets.iter_mut().zip(values) {
                bracket.record(value - 1e-12, false);
                bracket.record(value, true);
            }
        }
        for bracket in searches[2].brackets.iter_mut() {
            bracket.record(-10e-12, false);
            bracket.record(30e-12, true);
        }
        confirm_values(&mut searches, &[&model]).unwrap();
        // the longer of the two starts at each slew, in either order
        let expected: Vec<f64> = [0.70e-9, 1.0e-9, 2.1e-9, 3.0e-9].iter().map(|v| guarded(*v)).collect();
        assert_eq!(searches[0].confirm, expected);
        assert_eq!(searches[1].confirm, expected);
        assert_eq!(searches[2].confirm, vec![guarded(30e-12); 16]);
        assert_eq!(searches[0].pending, [0, 1, 2, 3]);

        // start 1 fails at the second slew and the setup at its fifth point; the rest confirm
        searches[0].pending.clear();
        searches[1].pending = vec![1];
        searches[2].pending = vec![4];
        raise_failed(&mut searches);
        assert_eq!(searches[1].confirm[1], guarded(expected[1]));
        assert_eq!(searches[0].confirm[1], guarded(expected[1]));
        assert_eq!((searches[0].pending.clone(), searches[1].pending.clone()), (vec![1], vec![1]));
        assert_eq!(searches[0].confirm[0], expected[0]);
        assert_eq!(searches[2].confirm[4], guarded(guarded(30e-12)));
        assert_eq!(searches[2].confirm[3], guarded(30e-12));
    }

    #[test]
    fn a_search_without_both_sides_has_no_table() {
        let model = crate::model::model("crt_tnul_x1").unwrap();
        let corner = latch_setup().corner;
        let mut searches = vec![Search::pulse(&corner, 0, 1, 0, latch_setup(), &model).unwrap()];
        let error = confirm_values(&mut searches, &[&model]).unwrap_err();
        assert!(error.contains("width_GATE2_1") && error.contains("never saw it"), "{error}");
    }

    #[test]
    fn check_grid_runs_the_related_slew_fastest() {
        let trials = check_grid();
        assert_eq!(trials.len(), 16);
        assert_eq!(trials[1].0, trials[0].0);
        assert!(trials[1].1 > trials[0].1);
        assert!(trials[4].0 > trials[0].0);
    }

    #[test]
    fn a_leakage_state_that_settled_elsewhere_fails() {
        let vector = crate::model::Vector::new();
        let states = vec![(vector.clone(), vec![]), (vector, vec![("Q".to_string(), true)])];
        let text = |q: f64| format!("i(vvdd_s0) = -1e-10\ni(vvdd_s1) = -2e-10\nv(q_s1) = {q}\n");
        assert!(check_states(&text(1.09), &states, 1.2, false).is_ok());
        assert!(check_states(&text(1.07), &states, 1.2, false).unwrap_err().contains("settled at"));
        assert!(check_states("i(vvdd_s0) = -1e-10\ni(vvdd_s1) = -2e-10\n", &states, 1.2, false).is_err());
        assert!(check_states("v(q_s1) = high\n", &states, 1.2, false).is_err());
        assert!(check_states("supply_s1 = -2e-10\nlevel_q_s1 = 0.05\n", &states, 1.2, true).unwrap_err().contains("settled at"));
        assert!(check_states(&text(1.2), &states, 1.2, true).is_err());
    }

    #[test]
    fn the_latch_leakage_sweep_builds() {
        let model = crate::model::model("crt_tnul_x1").unwrap();
        let setup = Setup {
            corner: Corner { name: "typ".into(), process: "tt".into(), vdd: 1.2, temp: 25.0 },
            models: PathBuf::from("/kit/cornerMOSlv.lib"),
            netlist: PathBuf::from("/build/crt_tnul_x1.spice"),
            cell: model.name.into(),
            ports: ["D", "GATE1", "GATE2", "Q", "VDD", "VSS"].map(String::from).to_vec(),
            inputs: model.inputs.iter().map(|p| p.to_string()).collect(),
        };
        let walks: Vec<_> = model
            .leakage
            .iter()
            .map(|s| (model.sequence(s.sequence).unwrap(), model.leakage_state(s).unwrap().1))
            .collect();
        let deck = deck::leakage_sweep_deck(&setup, &walks).unwrap();
        assert_eq!(deck.matches("\nxdut_s").count(), model.leakage.len());
        assert!(deck.contains("dc vstep 0 3 "), "{deck}");
    }

    #[test]
    fn a_cell_without_a_lef_fails_clearly() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
        let scratch = std::env::temp_dir().join(format!("crest-char-lef-{}", std::process::id()));
        let extracted = scratch.join("extracted");
        std::fs::create_dir_all(&extracted).unwrap();
        std::fs::copy(root.join("cells/crt_tnul_x1/crt_tnul_x1.spice"), extracted.join("crt_tnul_x1.spice")).unwrap();
        let options = Options {
            cells: vec!["crt_tnul_x1".into()],
            corners: vec![Corner { name: "typ".into(), process: "tt".into(), vdd: 1.2, temp: 25.0 }],
            pdk: PathBuf::from("/nonexistent/pdk"),
            extracted,
            lef: scratch.join("lef"),
            runs: scratch.join("runs"),
            workers: 1,
            pulse_corners: Vec::new(),
        };
        let error = characterise(&options).err().unwrap();
        std::fs::remove_dir_all(&scratch).unwrap();
        assert!(error.contains("crt_tnul_x1.lef") && error.contains("must be drawn first"), "{error}");
    }

    #[test]
    fn missing_inputs_fail_before_any_run() {
        let options = Options {
            cells: vec!["crt_ce2_x1".into()],
            corners: vec![Corner { name: "typ".into(), process: "tt".into(), vdd: 1.2, temp: 25.0 }],
            pdk: PathBuf::from("/nonexistent/pdk"),
            extracted: PathBuf::from("/nonexistent/extracted"),
            lef: PathBuf::from("/nonexistent/lef"),
            runs: std::env::temp_dir().join("crest-char-none"),
            workers: 1,
            pulse_corners: Vec::new(),
        };
        assert!(characterise(&options).is_err());
        let mut unknown = options;
        unknown.cells = vec!["crt_nosuch_x1".into()];
        assert!(characterise(&unknown).is_err());
    }
}
