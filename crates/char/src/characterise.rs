// ==============================================================================
// characterise.rs  jobs, runs and tables for a set of cells
// ==============================================================================

use std::collections::BTreeMap;
use std::path::PathBuf;

use crate::corner::Corner;
use crate::deck::{self, Point, Setup};
use crate::liberty::{self, ArcTables, CellTables, EdgeTables, Grid};
use crate::measure::{self, Probes, Transition};
use crate::model::{ArcKind, CellModel, Edge, Sequence};
use crate::runner::{self, Done, Job};
use crate::wave::Wave;

pub struct Options {
    pub cells: Vec<String>,
    pub corners: Vec<Corner>,
    pub pdk: PathBuf,
    pub extracted: PathBuf,
    pub lef: PathBuf,
    pub runs: PathBuf,
    pub workers: usize,
}

/// Runs and CPU time of one cell at one corner.
#[derive(Clone, Debug, Default)]
pub struct Effort {
    pub runs: usize,
    pub simulations: usize,
    pub cpu_seconds: f64,
}

pub struct Outcome {
    pub libraries: Vec<(Corner, Vec<CellTables>)>,
    pub effort: BTreeMap<(String, String), Effort>,
}

/// Ports of a netlist's .subckt line for `cell`.
pub fn subckt_ports(text: &str, cell: &str) -> Result<Vec<String>, String> {
    text.lines()
        .map(|l| l.split_whitespace().collect::<Vec<_>>())
        .find(|w| w.len() > 2 && w[0].eq_ignore_ascii_case(".subckt") && w[1] == cell)
        .map(|w| w[2..].iter().map(|s| s.to_string()).collect())
        .ok_or_else(|| format!("no .subckt {cell}"))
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
    Leakage { cell: usize, states: Vec<(crate::model::Vector, Vec<(String, bool)>)> },
    Off { cell: usize, pin: String, sequence: Sequence },
}

struct CellInput {
    model: CellModel,
    setup_of: Box<dyn Fn(&Corner) -> Setup>,
    area: f64,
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
        let area = lef_area(&std::fs::read_to_string(&lef_path).map_err(|e| format!("{}: {e}", lef_path.display()))?)
            .map_err(|e| format!("{}: {e}", lef_path.display()))?;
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
        inputs.push(CellInput { model, setup_of, area });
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
                    let load = match arc.kind {
                        ArcKind::Combinational => deck::Load::Capacitor,
                        ArcKind::Enable => deck::Load::HeldAt(edge == Edge::Fall),
                        ArcKind::Disable => deck::Load::Hold,
                    };
                    let sequence = model.sequence(text)?;
                    let name = format!("{}_{}_{}_{}", arc.related, arc.output, kind_word(arc.kind), edge.word());
                    let deck = deck::table_deck(&setup, &sequence, arc.output, &points, model.drive, load)?;
                    jobs.push(Job { name: format!("{}/{}/{name}", corner.name, model.name), dir: folder.join(&name), deck });
                    tasks.push((corner.clone(), Task::Table { cell: c, arc: a, edge, sequence }));
                }
            }
            let states: Vec<_> = model.leakage.iter().map(|s| model.leakage_state(s)).collect::<Result<_, _>>()?;
            let deck = deck::leakage_deck(&setup, &states)?;
            jobs.push(Job { name: format!("{}/{}/leakage", corner.name, model.name), dir: folder.join("leakage"), deck });
            tasks.push((corner.clone(), Task::Leakage { cell: c, states }));
            if let Some(text) = model.off_state {
                for output in model.outputs.iter().filter(|o| o.three_state.is_some()) {
                    let sequence = model.sequence(text)?;
                    let deck = deck::pin_charge_deck(&setup, &sequence, output.name, OFF_SLEW)?;
                    let name = format!("{}_off", output.name);
                    jobs.push(Job { name: format!("{}/{}/{name}", corner.name, model.name), dir: folder.join(&name), deck });
                    tasks.push((corner.clone(), Task::Off { cell: c, pin: output.name.to_string(), sequence }));
                }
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
    for ((corner, task), finished) in tasks.iter().zip(done.iter()) {
        let finished = finished.as_ref().unwrap();
        let partials = per_corner.get_mut(&corner.name).unwrap();
        let (cell, simulations) = match task {
            Task::Table { cell, arc, edge, sequence } => {
                let model = &inputs[*cell].model;
                let measured = read_table(finished, model, *arc, *edge, sequence, corner)
                    .map_err(|e| format!("{}: {e}", finished.name))?;
                let count = measured.len();
                partials[*cell].tables.insert((*arc, *edge), measured);
                (*cell, count)
            }
            Task::Leakage { cell, states } => {
                let path = finished.dir.join("leakage.txt");
                let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
                let names: Vec<String> = (0..states.len()).map(|i| format!("i(vvdd_s{i})")).collect();
                let currents = deck::read_printed(&text, &names).map_err(|e| format!("{}: {e}", path.display()))?;
                partials[*cell].leakage = currents.iter().map(|i| -i * corner.vdd).collect();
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

    let mut libraries = Vec::new();
    for corner in &options.corners {
        let partials = per_corner.remove(&corner.name).unwrap();
        let mut cells = Vec::new();
        for (input, partial) in inputs.iter().zip(partials) {
            cells.push(partial.finish(&input.model, input.area, corner)?);
        }
        libraries.push((corner.clone(), cells));
    }
    Ok(Outcome { libraries, effort })
}

fn kind_word(kind: ArcKind) -> &'static str {
    match kind {
        ArcKind::Combinational => "comb",
        ArcKind::Enable => "enable",
        ArcKind::Disable => "disable",
    }
}

fn read_table(done: &Done, model: &CellModel, arc: usize, edge: Edge, sequence: &Sequence, corner: &Corner) -> Result<Vec<Transition>, String> {
    let arc = &model.arcs[arc];
    let (pin, input_edge) = sequence.edge.clone().ok_or("table without an edge")?;
    let input = format!("v({})", pin.to_ascii_lowercase());
    let output = format!("v({})", arc.output.to_ascii_lowercase());
    let source = format!("i(v{})", pin.to_ascii_lowercase());
    let probes = Probes { input: &input, output: &output, supply: "i(vvdd)", input_source: &source };
    let start = deck::edge_time(sequence);
    let mut measured = Vec::new();
    for (index, point) in arc_grid(model, arc.kind).iter().enumerate() {
        let wave = Wave::read(&done.dir.join(deck::point_file(index)))?;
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
    if arc.kind == ArcKind::Disable {
        measured = measured.iter().flat_map(|t| std::iter::repeat(*t).take(liberty::LOADS_PF.len())).collect();
    }
    Ok(measured)
}

/// What is known of one cell at one corner while the results come in.
struct Partial {
    tables: BTreeMap<(usize, Edge), Vec<Transition>>,
    leakage: Vec<f64>,
    off: Vec<(String, f64)>,
}

impl Partial {
    fn new(_model: &CellModel) -> Partial {
        Partial { tables: BTreeMap::new(), leakage: Vec::new(), off: Vec::new() }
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
            arcs.push(ArcTables { related: arc.related.into(), output: arc.output.into(), kind: arc.kind, sense: arc.sense, rise, fall });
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
        Ok(CellTables { model: model.clone(), area_um2: area, input_capacitance, off_capacitance, leakage_pw, arcs })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ports_and_area_are_read() {
        let netlist = "* x\n.subckt crt_ce2_x1 A B Y VDD VSS\nX0 Y x VDD VDD sg13_lv_pmos\n.ends\n";
        assert_eq!(subckt_ports(netlist, "crt_ce2_x1").unwrap(), ["A", "B", "Y", "VDD", "VSS"]);
        assert!(subckt_ports(netlist, "crt_rdz_x2").is_err());
        assert!((lef_area("MACRO x\n  SIZE 3.36 BY 3.78 ;\n").unwrap() - 12.7008).abs() < 1e-9);
        assert!(lef_area("MACRO x\n  SIZE 3.36 3.78 ;\n").is_err());
        assert!(lef_area("MACRO x\n  SIZE a BY 3.78 ;\n").is_err());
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
    fn missing_inputs_fail_before_any_run() {
        let options = Options {
            cells: vec!["crt_ce2_x1".into()],
            corners: vec![Corner { name: "typ".into(), process: "tt".into(), vdd: 1.2, temp: 25.0 }],
            pdk: PathBuf::from("/nonexistent/pdk"),
            extracted: PathBuf::from("/nonexistent/extracted"),
            lef: PathBuf::from("/nonexistent/lef"),
            runs: std::env::temp_dir().join("crest-char-none"),
            workers: 1,
        };
        assert!(characterise(&options).is_err());
        let mut unknown = options;
        unknown.cells = vec!["crt_nosuch_x1".into()];
        assert!(characterise(&unknown).is_err());
    }
}
