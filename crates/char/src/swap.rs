// ==============================================================================
// swap.rs  crt_ce2_x1 and its Verilog model when A and B swap
// ==============================================================================

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use spice::spice_number;
use upset::cases::fill;

use crate::measure::RAIL_SHARE;

pub const CELL: &str = "crt_ce2_x1";

// ------------------------------------------------------------------------------
// Protocol
// ------------------------------------------------------------------------------

/// Ramp of A and B from 0 to 100%.
pub const EDGE: f64 = 0.1e-9;
/// 50% point of the first move; the later moves follow at MOVE_STEP.
pub const FIRST_MOVE: f64 = 1e-9;
pub const MOVE_STEP: f64 = 5e-9;
/// A window of the judged sequence begins this long before its move.
pub const LEAD: f64 = 0.5e-9;
pub const LOAD: f64 = 1e-15;
pub const LONGEST_STEP: f64 = 1e-12;
/// Skews between the two pins of a swap: a few picoseconds, which the cell
/// rides through, and a long one, over which the cell follows the inputs.
pub const SHORT_SKEW: f64 = 5e-12;
pub const LONG_SKEW: f64 = 0.5e-9;
/// Judged moves: B leaves agreement, the swap and the swap back.
pub const MOVES: usize = 3;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Order {
    AFirst,
    BFirst,
}

/// Y settled at `held`; at every swap the first pin of `order` moves `skew`
/// before the other, and with no skew the model takes them in that order.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Case {
    pub held: bool,
    pub skew: f64,
    pub order: Order,
}

impl Case {
    pub fn name(&self) -> String {
        let order = match self.order {
            Order::AFirst => "a_first",
            Order::BFirst => "b_first",
        };
        format!("y{}_skew{}ps_{order}", u8::from(self.held), (self.skew * 1e12).round())
    }

    /// The cell sees the same ramps in either order when the pins move together.
    pub fn deck_name(&self) -> String {
        if self.skew == 0.0 { format!("y{}_skew0ps", u8::from(self.held)) } else { self.name() }
    }
}

pub fn cases() -> Vec<Case> {
    let mut cases = Vec::new();
    for held in [false, true] {
        for skew in [0.0, SHORT_SKEW, LONG_SKEW] {
            for order in [Order::AFirst, Order::BFirst] {
                cases.push(Case { held, skew, order });
            }
        }
    }
    cases
}

/// One pin reaching its 50% point at `at`, in s.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Event {
    pub at: f64,
    pub pin: char,
    pub level: bool,
}

/// The pins' moves after the start at A = B = held, in the order the model takes them.
pub fn events(case: &Case) -> Vec<Event> {
    let v = case.held;
    let mut events = vec![Event { at: FIRST_MOVE, pin: 'B', level: !v }];
    for (index, a_level) in [(1, !v), (2, v)] {
        let at = FIRST_MOVE + index as f64 * MOVE_STEP;
        let a = Event { at, pin: 'A', level: a_level };
        let b = Event { at, pin: 'B', level: !a_level };
        let (first, mut second) = match case.order {
            Order::AFirst => (a, b),
            Order::BFirst => (b, a),
        };
        second.at += case.skew;
        events.extend([first, second]);
    }
    events
}

/// Start and end of each judged window, in s.
pub fn windows() -> Vec<(f64, f64)> {
    (0..MOVES)
        .map(|k| {
            let start = FIRST_MOVE + k as f64 * MOVE_STEP - LEAD;
            (start, start + MOVE_STEP)
        })
        .collect()
}

// ------------------------------------------------------------------------------
// Deck of the extracted cell
// ------------------------------------------------------------------------------

fn pwl(held: bool, events: &[Event], pin: char, vdd: f64) -> String {
    let level = |high: bool| if high { vdd } else { 0.0 };
    let mut now = held;
    let mut words = vec![format!("0 {}", spice_number(level(held)))];
    for event in events.iter().filter(|e| e.pin == pin) {
        words.push(format!("{} {}", spice_number(event.at - EDGE / 2.0), spice_number(level(now))));
        words.push(format!("{} {}", spice_number(event.at + EDGE / 2.0), spice_number(level(event.level))));
        now = event.level;
    }
    format!("pwl({})", words.join(" "))
}

pub fn deck(template: &str, header: &Path, netlist: &Path, case: &Case, vdd: f64) -> Result<String, String> {
    if !(vdd > 0.0 && vdd.is_finite()) {
        return Err(format!("{}: vdd {vdd} is not usable", case.name()));
    }
    let events = events(case);
    let mut measures = String::new();
    for (k, (start, end)) in windows().into_iter().enumerate() {
        let (start, end) = (spice_number(start), spice_number(end));
        writeln!(measures, "meas tran s_{k} find v(y) at={start}").unwrap();
        writeln!(measures, "meas tran n_{k} min v(y) from={start} to={end}").unwrap();
        writeln!(measures, "meas tran x_{k} max v(y) from={start} to={end}").unwrap();
        writeln!(measures, "meas tran e_{k} find v(y) at={end}").unwrap();
    }
    let stop = windows().last().unwrap().1 + LEAD;
    let fields = [
        ("HEADER", header.display().to_string()),
        ("NETLIST", netlist.display().to_string()),
        ("VDD", spice_number(vdd)),
        ("LOAD", spice_number(LOAD)),
        ("A", pwl(case.held, &events, 'A', vdd)),
        ("B", pwl(case.held, &events, 'B', vdd)),
        ("STOP", spice_number(stop)),
        ("STEP", spice_number(LONGEST_STEP)),
        ("MEASURES", measures.trim_end().to_string()),
    ];
    fill(template, "swap", &case.deck_name(), &fields)
}

// ------------------------------------------------------------------------------
// Testbench of the model
// ------------------------------------------------------------------------------

fn bit(level: bool) -> &'static str {
    if level { "1'b1" } else { "1'b0" }
}

/// One Icarus testbench with an instance of the model for every case. It
/// prints "case NAME window K y=V changes=N" at the end of each window.
pub fn testbench(cases: &[Case]) -> String {
    let ns = |t: f64| format!("{:.3}", t * 1e9);
    let mut out = String::from("`timescale 1ns / 1ps\n\nmodule swap_tb;\n");
    for (i, case) in cases.iter().enumerate() {
        let name = case.name();
        writeln!(out, "\n    // {name}").unwrap();
        writeln!(out, "    reg a{i} = {0}, b{i} = {0};", bit(case.held)).unwrap();
        writeln!(out, "    wire y{i};\n    integer changes{i} = 0;").unwrap();
        writeln!(out, "    {CELL} dut{i} (.A(a{i}), .B(b{i}), .Y(y{i}));").unwrap();
        writeln!(out, "    always @(y{i}) changes{i} = changes{i} + 1;").unwrap();
        writeln!(out, "    initial begin").unwrap();
        let mut now = 0.0;
        for event in events(case) {
            if event.at > now {
                writeln!(out, "        #({});", ns(event.at - now)).unwrap();
                now = event.at;
            }
            writeln!(out, "        {}{i} = {};", event.pin.to_ascii_lowercase(), bit(event.level)).unwrap();
        }
        writeln!(out, "    end").unwrap();
        writeln!(out, "    initial begin").unwrap();
        let mut now = 0.0;
        for (k, (start, end)) in windows().into_iter().enumerate() {
            if k == 0 {
                writeln!(out, "        #({}) changes{i} = 0;", ns(start)).unwrap();
                now = start;
            }
            writeln!(out, "        #({});", ns(end - now)).unwrap();
            writeln!(out, "        $display(\"case {name} window {k} y=%b changes=%0d\", y{i}, changes{i});").unwrap();
            writeln!(out, "        changes{i} = 0;").unwrap();
            now = end;
        }
        writeln!(out, "    end").unwrap();
    }
    writeln!(out, "\n    initial #({}) $finish;\nendmodule", ns(windows().last().unwrap().1 + LEAD)).unwrap();
    out
}

// ------------------------------------------------------------------------------
// Judge
// ------------------------------------------------------------------------------

/// What Y did in one window: whether it passed VDD/2 (or changed, in the
/// model) and the level it ended at, None when that is no logic level.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Window {
    pub moved: bool,
    pub level: Option<bool>,
}

fn measured(values: &BTreeMap<String, f64>, name: &str) -> Result<f64, String> {
    values.get(name).copied().ok_or_else(|| format!("measure {name} is missing"))
}

/// The cell's windows from its measures. Y must start the first window within
/// RAIL_SHARE of the held rail; an end off both rails is no level.
pub fn cell_windows(values: &BTreeMap<String, f64>, case: &Case, vdd: f64) -> Result<Vec<Window>, String> {
    let half = vdd / 2.0;
    let near = |level: f64| -> Option<bool> {
        if level >= vdd * (1.0 - RAIL_SHARE) {
            Some(true)
        } else if level <= vdd * RAIL_SHARE {
            Some(false)
        } else {
            None
        }
    };
    let start = measured(values, "s_0")?;
    if near(start) != Some(case.held) {
        return Err(format!("{}: Y starts at {start:.3} V, not at the held level {}", case.name(), u8::from(case.held)));
    }
    let mut windows = Vec::new();
    for k in 0..MOVES {
        let start = measured(values, &format!("s_{k}"))?;
        let low = measured(values, &format!("n_{k}"))?;
        let high = measured(values, &format!("x_{k}"))?;
        let end = measured(values, &format!("e_{k}"))?;
        let moved = if start > half { low < half } else { high > half };
        windows.push(Window { moved, level: near(end) });
    }
    Ok(windows)
}

/// The model's windows of every case from the testbench's output. Each case
/// must print each window once; any other line that names a case is an error.
pub fn model_windows(output: &str, cases: &[Case]) -> Result<BTreeMap<String, Vec<Window>>, String> {
    let mut seen: BTreeMap<String, Vec<Option<Window>>> = cases.iter().map(|c| (c.name(), vec![None; MOVES])).collect();
    for line in output.lines().map(str::trim).filter(|l| l.starts_with("case ")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let [_, name, "window", k, y, changes] = words.as_slice() else {
            return Err(format!("testbench line '{line}' is not 'case NAME window K y=V changes=N'"));
        };
        let slots = seen.get_mut(*name).ok_or_else(|| format!("testbench line '{line}' names no case"))?;
        let k: usize = k.parse().ok().filter(|&k| k < MOVES).ok_or_else(|| format!("testbench line '{line}': no window {k}"))?;
        let level = match y.strip_prefix("y=") {
            Some("0") => Some(false),
            Some("1") => Some(true),
            Some("x" | "z") => None,
            _ => return Err(format!("testbench line '{line}': '{y}' is not y=0, 1, x or z")),
        };
        let changes: u32 = changes.strip_prefix("changes=").and_then(|n| n.parse().ok()).ok_or_else(|| format!("testbench line '{line}': '{changes}' is not changes=N"))?;
        if slots[k].replace(Window { moved: changes > 0, level }).is_some() {
            return Err(format!("testbench printed window {k} of {name} twice"));
        }
    }
    let mut windows = BTreeMap::new();
    for (name, slots) in seen {
        let got: Option<Vec<Window>> = slots.into_iter().collect();
        windows.insert(name.clone(), got.ok_or_else(|| format!("testbench printed no line for some window of {name}"))?);
    }
    Ok(windows)
}

/// A case whose model and cell differ in any window, with both.
#[derive(Clone, Debug, PartialEq)]
pub struct Miss {
    pub case: Case,
    pub window: usize,
    pub cell: Window,
    pub model: Window,
}

/// The windows in which the model does not do what the cell does.
pub fn misses(case: &Case, cell: &[Window], model: &[Window]) -> Result<Vec<Miss>, String> {
    if cell.len() != MOVES || model.len() != MOVES {
        return Err(format!("{}: {} windows of the cell and {} of the model, not {MOVES}", case.name(), cell.len(), model.len()));
    }
    Ok((0..MOVES)
        .filter(|&k| cell[k] != model[k])
        .map(|k| Miss { case: *case, window: k, cell: cell[k], model: model[k] })
        .collect())
}

/// 1 when the model matches the cell in every window of every case that `pick`
/// takes, each such case judged exactly once.
pub fn figure(judged: &[(Case, Vec<Miss>)], pick: impl Fn(&Case) -> bool) -> Result<u8, String> {
    for case in cases().into_iter().filter(|c| pick(c)) {
        let count = judged.iter().filter(|(c, _)| *c == case).count();
        if count != 1 {
            return Err(format!("case {} was judged {count} times, not once", case.name()));
        }
    }
    Ok(u8::from(judged.iter().filter(|(c, _)| pick(c)).all(|(_, m)| m.is_empty())))
}

pub fn describe(window: &Window) -> String {
    let level = match window.level {
        Some(true) => "1",
        Some(false) => "0",
        None => "no level",
    };
    format!("{} at {level}", if window.moved { "moves" } else { "holds" })
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEMPLATE: &str = ".include \"@HEADER@\"\n.include \"@NETLIST@\"\nxdut a b y vdd vss crt_ce2_x1\nvvdd vdd 0 @VDD@\n\
        cy y 0 @LOAD@\nva a 0 @A@\nvb b 0 @B@\n.control\ntran 1p @STOP@ 0 @STEP@\n@MEASURES@\n.endc\n.end\n";

    fn held_values(held: bool, vdd: f64) -> BTreeMap<String, f64> {
        let level = if held { vdd } else { 0.0 };
        let mut values = BTreeMap::new();
        for k in 0..MOVES {
            for prefix in ["s", "n", "x", "e"] {
                values.insert(format!("{prefix}_{k}"), level);
            }
        }
        values
    }

    #[test]
    fn every_swap_moves_both_pins_in_the_order_of_the_case() {
        let case = Case { held: true, skew: SHORT_SKEW, order: Order::BFirst };
        let moves = events(&case);
        assert_eq!(moves.len(), 5);
        assert_eq!(moves[0], Event { at: FIRST_MOVE, pin: 'B', level: false });
        assert_eq!((moves[1].pin, moves[1].level), ('B', true));
        assert_eq!((moves[2].pin, moves[2].level), ('A', false));
        assert!((moves[2].at - moves[1].at - SHORT_SKEW).abs() < 1e-18);
        assert_eq!((moves[3].pin, moves[3].level, moves[4].pin, moves[4].level), ('B', false, 'A', true));
        let same = events(&Case { held: false, skew: 0.0, order: Order::AFirst });
        assert_eq!((same[1].pin, same[2].pin), ('A', 'B'));
        assert_eq!(same[1].at, same[2].at);
    }

    #[test]
    fn the_deck_ramps_both_pins_and_measures_every_window() {
        let case = Case { held: false, skew: 0.0, order: Order::BFirst };
        let text = deck(TEMPLATE, Path::new("/h.spice"), Path::new("/n.spice"), &case, 1.2).unwrap();
        assert!(text.starts_with("* y0_skew0ps\n"), "{text}");
        // A rises at the swap and falls at the swap back
        assert!(text.contains("va a 0 pwl(0 0.000000e0 5.950000e-9 0.000000e0 6.050000e-9 1.200000e0 1.095000e-8 1.200000e0 1.105000e-8 0.000000e0)"), "{text}");
        assert!(text.contains("vb b 0 pwl(0 0.000000e0 9.500000e-10 0.000000e0 1.050000e-9 1.200000e0 5.950000e-9"), "{text}");
        assert!(text.contains("meas tran n_2 min v(y) from=1.050000e-8 to=1.550000e-8"), "{text}");
        assert!(text.contains("meas tran e_0 find v(y) at=5.500000e-9"), "{text}");
        assert!(deck("no fields\n", Path::new("/h"), Path::new("/n"), &case, 1.2).is_err());
        assert!(deck(TEMPLATE, Path::new("/h"), Path::new("/n"), &case, f64::NAN).is_err());
    }

    #[test]
    fn the_cell_moves_only_when_y_passes_half_the_supply() {
        let case = Case { held: true, skew: 0.0, order: Order::AFirst };
        let mut values = held_values(true, 1.2);
        values.insert("n_1".into(), 0.61);
        let windows = cell_windows(&values, &case, 1.2).unwrap();
        assert_eq!(windows[1], Window { moved: false, level: Some(true) });
        values.insert("n_1".into(), 0.59);
        assert!(cell_windows(&values, &case, 1.2).unwrap()[1].moved);
        // a low Y moves when its maximum passes half the supply
        let mut low = held_values(false, 1.0);
        low.insert("x_2".into(), 0.51);
        let low_case = Case { held: false, ..case };
        assert_eq!(cell_windows(&low, &low_case, 1.0).unwrap()[2], Window { moved: true, level: Some(false) });
    }

    #[test]
    fn an_end_off_both_rails_is_no_level() {
        let case = Case { held: false, skew: 0.0, order: Order::AFirst };
        let mut values = held_values(false, 1.0);
        values.insert("e_0".into(), 0.099);
        assert_eq!(cell_windows(&values, &case, 1.0).unwrap()[0].level, Some(false));
        values.insert("e_0".into(), 0.101);
        assert_eq!(cell_windows(&values, &case, 1.0).unwrap()[0].level, None);
        values.insert("e_0".into(), 0.901);
        assert_eq!(cell_windows(&values, &case, 1.0).unwrap()[0].level, Some(true));
    }

    #[test]
    fn a_start_off_the_held_rail_or_a_missing_measure_fails() {
        let case = Case { held: true, skew: 0.0, order: Order::AFirst };
        let mut values = held_values(true, 1.2);
        values.insert("s_0".into(), 1.0);
        assert!(cell_windows(&values, &case, 1.2).unwrap_err().contains("starts"));
        let mut values = held_values(true, 1.2);
        values.remove("x_2");
        assert!(cell_windows(&values, &case, 1.2).unwrap_err().contains("x_2"));
    }

    fn model_output(cases: &[Case], line: impl Fn(&Case, usize) -> String) -> String {
        let mut out = String::new();
        for case in cases {
            for k in 0..MOVES {
                out.push_str(&line(case, k));
                out.push('\n');
            }
        }
        out
    }

    #[test]
    fn model_lines_are_read_and_every_window_is_needed() {
        let cases = cases();
        let good = model_output(&cases, |c, k| format!("case {} window {k} y={} changes=0", c.name(), u8::from(c.held)));
        let windows = model_windows(&good, &cases).unwrap();
        assert_eq!(windows.len(), cases.len());
        assert_eq!(windows[&cases[0].name()][2], Window { moved: false, level: Some(false) });
        let x = good.replacen("y=0 changes=0", "y=x changes=2", 1);
        assert_eq!(model_windows(&x, &cases).unwrap()[&cases[0].name()][0], Window { moved: true, level: None });
        let missing: String = good.lines().skip(1).map(|l| format!("{l}\n")).collect();
        assert!(model_windows(&missing, &cases).unwrap_err().contains("no line"));
        let twice = format!("{good}{}\n", good.lines().next().unwrap());
        assert!(model_windows(&twice, &cases).unwrap_err().contains("twice"));
        assert!(model_windows(&good.replacen("changes=0", "changes=many", 1), &cases).is_err());
        assert!(model_windows(&good.replacen("y=0", "y=2", 1), &cases).is_err());
        assert!(model_windows(&format!("{good}case nosuch window 0 y=0 changes=0\n"), &cases).is_err());
        assert!(model_windows(&format!("{good}case {} window 3 y=0 changes=0\n", cases[0].name()), &cases).is_err());
    }

    #[test]
    fn one_miss_fails_its_figure_in_either_place() {
        let held = Window { moved: false, level: Some(true) };
        let moved = Window { moved: true, level: Some(false) };
        let all = cases();
        let judged = |bad: Option<usize>| -> Vec<(Case, Vec<Miss>)> {
            all.iter()
                .enumerate()
                .map(|(i, c)| {
                    let model = if Some(i) == bad { [held, moved, held] } else { [held; 3] };
                    (*c, misses(c, &[held; 3], &model).unwrap())
                })
                .collect()
        };
        let same = |c: &Case| c.skew == 0.0;
        let skewed = |c: &Case| c.skew > 0.0;
        assert_eq!(figure(&judged(None), same).unwrap(), 1);
        let first_same = all.iter().position(|c| same(c)).unwrap();
        let last_same = all.iter().rposition(|c| same(c)).unwrap();
        assert_eq!(figure(&judged(Some(first_same)), same).unwrap(), 0);
        assert_eq!(figure(&judged(Some(last_same)), same).unwrap(), 0);
        assert_eq!(figure(&judged(Some(first_same)), skewed).unwrap(), 1);
        let last_skewed = all.iter().rposition(|c| skewed(c)).unwrap();
        assert_eq!(figure(&judged(Some(last_skewed)), skewed).unwrap(), 0);
        let mut short = judged(None);
        short.remove(first_same);
        assert!(figure(&short, same).is_err());
        assert!(misses(&all[0], &[held; 2], &[held; 3]).is_err());
    }

    #[test]
    fn the_testbench_drives_each_case_and_reports_each_window() {
        let case = Case { held: true, skew: SHORT_SKEW, order: Order::BFirst };
        let text = testbench(&[case]);
        assert!(text.contains("reg a0 = 1'b1, b0 = 1'b1;"), "{text}");
        assert!(text.contains("        #(1.000);\n        b0 = 1'b0;\n        #(5.000);\n        b0 = 1'b1;\n        #(0.005);\n        a0 = 1'b0;\n"), "{text}");
        assert!(text.contains("#(0.500) changes0 = 0;"), "{text}");
        assert_eq!(text.matches("$display(\"case y1_skew5ps_b_first window").count(), MOVES);
        let same = Case { held: false, skew: 0.0, order: Order::BFirst };
        let text = testbench(&[same]);
        assert!(text.contains("        #(5.000);\n        b0 = 1'b0;\n        a0 = 1'b1;\n"), "{text}");
    }
}
