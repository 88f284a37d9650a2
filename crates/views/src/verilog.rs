// ==============================================================================
// verilog.rs  Verilog models with specify blocks from Liberty
// ==============================================================================

use std::collections::BTreeMap;
use std::fmt::Write;

use ::char::liberty_reader::{Group, Table};

/// Specify delays are read at the second point of each axis, where every table has a
/// grid value: input slew 0.0966 ns and a load of 0.0234 pF per unit of drive.
pub const SLEW_INDEX: usize = 1;
pub const LOAD_INDEX: usize = 1;

/// A Liberty function such as "!(A&B)|C" as a Verilog expression.
pub fn expression(function: &str, pins: &[String]) -> Result<String, String> {
    let mut out = String::new();
    let chars: Vec<char> = function.chars().collect();
    let mut i = 0;
    let mut operand_last = false;
    while i < chars.len() {
        let c = chars[i];
        match c {
            ' ' => {
                i += 1;
                continue;
            }
            '!' => out.push('~'),
            '&' | '*' => out.push_str(" & "),
            '|' | '+' => out.push_str(" | "),
            '^' => out.push_str(" ^ "),
            '(' | ')' => out.push(c),
            '0' | '1' if !operand_last => out.push_str(if c == '1' { "1'b1" } else { "1'b0" }),
            _ if c.is_ascii_alphabetic() || c == '_' => {
                let start = i;
                while i + 1 < chars.len() && (chars[i + 1].is_ascii_alphanumeric() || chars[i + 1] == '_') {
                    i += 1;
                }
                let name: String = chars[start..=i].iter().collect();
                if operand_last {
                    return Err(format!("function '{function}': {name} follows an operand with no operator"));
                }
                if !pins.contains(&name) {
                    return Err(format!("function '{function}': {name} is not a pin"));
                }
                out.push_str(&name);
                operand_last = true;
                i += 1;
                continue;
            }
            _ => return Err(format!("function '{function}': '{c}' is not supported")),
        }
        operand_last = c == ')' || c == '0' || c == '1';
        i += 1;
    }
    if out.is_empty() {
        return Err("empty function".into());
    }
    Ok(out)
}

fn delay(timing: &Group, table: &str) -> Result<f64, String> {
    delay_at(timing, table, LOAD_INDEX)
}

/// A delay table's value at the specify slew and the given point of the load axis.
fn delay_at(timing: &Group, table: &str, load_index: usize) -> Result<f64, String> {
    let group = timing.groups.iter().find(|g| g.kind == table)
        .ok_or_else(|| format!("timing from {}: no {table}", timing.simple("related_pin").unwrap_or("?")))?;
    let table = Table::from_group(group)?;
    table.values.get(SLEW_INDEX).and_then(|row| row.get(load_index)).copied()
        .ok_or_else(|| format!("{} has no point {SLEW_INDEX},{load_index}", group.kind))
}

fn ns(value: f64) -> String {
    format!("{value:.3}")
}

/// The value of a Liberty function for the given levels, with the operators that
/// `expression` takes.
pub fn evaluate(function: &str, levels: &BTreeMap<String, bool>) -> Result<bool, String> {
    let tokens: Vec<char> = function.chars().filter(|c| !c.is_whitespace()).collect();
    let mut at = 0;
    let value = either(&tokens, &mut at, levels, function)?;
    if at != tokens.len() {
        return Err(format!("function '{function}': '{}' is left over", tokens[at..].iter().collect::<String>()));
    }
    Ok(value)
}

fn either(tokens: &[char], at: &mut usize, levels: &BTreeMap<String, bool>, function: &str) -> Result<bool, String> {
    let mut value = differ(tokens, at, levels, function)?;
    while matches!(tokens.get(*at), Some('|') | Some('+')) {
        *at += 1;
        value |= differ(tokens, at, levels, function)?;
    }
    Ok(value)
}

fn differ(tokens: &[char], at: &mut usize, levels: &BTreeMap<String, bool>, function: &str) -> Result<bool, String> {
    let mut value = both(tokens, at, levels, function)?;
    while tokens.get(*at) == Some(&'^') {
        *at += 1;
        value ^= both(tokens, at, levels, function)?;
    }
    Ok(value)
}

fn both(tokens: &[char], at: &mut usize, levels: &BTreeMap<String, bool>, function: &str) -> Result<bool, String> {
    let mut value = operand(tokens, at, levels, function)?;
    while matches!(tokens.get(*at), Some('&') | Some('*')) {
        *at += 1;
        value &= operand(tokens, at, levels, function)?;
    }
    Ok(value)
}

fn operand(tokens: &[char], at: &mut usize, levels: &BTreeMap<String, bool>, function: &str) -> Result<bool, String> {
    match tokens.get(*at) {
        Some('!') => {
            *at += 1;
            Ok(!operand(tokens, at, levels, function)?)
        }
        Some('(') => {
            *at += 1;
            let value = either(tokens, at, levels, function)?;
            if tokens.get(*at) != Some(&')') {
                return Err(format!("function '{function}': a bracket is not closed"));
            }
            *at += 1;
            Ok(value)
        }
        Some('0') | Some('1') => {
            *at += 1;
            Ok(tokens[*at - 1] == '1')
        }
        Some(c) if c.is_ascii_alphabetic() || *c == '_' => {
            let start = *at;
            while tokens.get(*at).is_some_and(|c| c.is_ascii_alphanumeric() || *c == '_') {
                *at += 1;
            }
            let name: String = tokens[start..*at].iter().collect();
            levels.get(&name).copied().ok_or_else(|| format!("function '{function}': {name} is not a pin"))
        }
        _ => Err(format!("function '{function}' ends or breaks off where an operand should be")),
    }
}

/// Pin names of a function, in order of first use.
fn names(function: &str) -> Vec<String> {
    let mut found: Vec<String> = Vec::new();
    let mut word = String::new();
    for c in function.chars().chain([' ']) {
        if c.is_ascii_alphanumeric() || c == '_' {
            word.push(c);
        } else {
            if !word.is_empty() && !word.chars().all(|c| c.is_ascii_digit()) && !found.contains(&word) {
                found.push(word.clone());
            }
            word.clear();
        }
    }
    found
}

/// A level-sensitive UDP for a latch group: the node takes data_in while enable holds.
fn latch_primitive(name: &str, latch: &Group, pins: &[String]) -> Result<(String, Vec<String>), String> {
    let node = latch.args.first().ok_or("latch without a node")?.trim().to_string();
    let data = latch.simple("data_in").ok_or("latch without data_in")?;
    let enable = latch.simple("enable").ok_or("latch without enable")?;
    if !pins.iter().any(|p| p == data) {
        return Err(format!("latch of {node}: data_in '{data}' must be one input pin"));
    }
    let controls = names(enable);
    if controls.is_empty() || controls.iter().any(|c| c == data || !pins.contains(c)) {
        return Err(format!("latch of {node}: enable '{enable}' must name input pins other than {data}"));
    }
    let mut inputs = vec![data.to_string()];
    inputs.extend(controls.iter().cloned());

    let mut out = String::new();
    writeln!(out, "primitive {name} ({node}, {});", inputs.join(", ")).unwrap();
    writeln!(out, "    output {node};\n    reg    {node};\n    input  {};", inputs.join(", ")).unwrap();
    writeln!(out, "\n    initial {node} = 1'b0;\n\n    table").unwrap();
    writeln!(out, "    // {} : {node} : next", inputs.join("  ")).unwrap();
    for combination in 0..1u32 << controls.len() {
        let levels: BTreeMap<String, bool> = controls.iter().enumerate().map(|(i, c)| (c.clone(), combination >> (controls.len() - 1 - i) & 1 == 1)).collect();
        let given: Vec<&str> = controls.iter().map(|c| if levels[c] { "1" } else { "0" }).collect();
        if evaluate(enable, &levels)? {
            for level in ["0", "1"] {
                writeln!(out, "        {level}  {} : ? : {level};", given.join("  ")).unwrap();
            }
        } else {
            writeln!(out, "        ?  {} : ? : -;", given.join("  ")).unwrap();
        }
    }
    writeln!(out, "    endtable\nendprimitive").unwrap();
    Ok((out, inputs))
}

/// A setup or hold table's value at the specify slew on both pins, rounded inwards so
/// that it stays within the table's range.
fn check_value(timing: &Group, table: &str) -> Result<String, String> {
    let group = timing.groups.iter().find(|g| g.kind == table)
        .ok_or_else(|| format!("timing from {}: no {table}", timing.simple("related_pin").unwrap_or("?")))?;
    let table = Table::from_group(group)?;
    Ok(inside(table.at(CHECK_SLEW_NS, CHECK_SLEW_NS)?, &table))
}

/// A min_pulse_width table's value at the specify slew, rounded inwards.
fn width_value(timing: &Group) -> Result<String, String> {
    let group = timing.groups.iter().find(|g| g.kind == "rise_constraint")
        .ok_or_else(|| format!("pulse width of {}: no rise_constraint", timing.simple("related_pin").unwrap_or("?")))?;
    let table = Table::from_group(group)?;
    let value = table.along(CHECK_SLEW_NS).map_err(|e| format!("pulse width of {}: {e}", timing.simple("related_pin").unwrap_or("?")))?;
    Ok(inside(value, &table))
}

/// A value in ns as the specify block writes it, moved to the nearest written number
/// within the table's range where rounding would leave it.
fn inside(value: f64, table: &Table) -> String {
    let (least, most) = table.values.iter().flatten().fold((f64::INFINITY, f64::NEG_INFINITY), |(l, m), v| (l.min(*v), m.max(*v)));
    let rounded: f64 = ns(value).parse().unwrap();
    if rounded < least {
        format!("{:.3}", (least * 1000.0).ceil() / 1000.0)
    } else if rounded > most {
        format!("{:.3}", (most * 1000.0).floor() / 1000.0)
    } else {
        ns(value)
    }
}

/// Setup and hold are read from their tables at this slew of both pins, in ns.
pub const CHECK_SLEW_NS: f64 = 0.0966;

/// A statetable's state moves once its inputs have matched a row for the cell's
/// delay at the specify slew and the table's least load, the least over the
/// output's arcs in that sense.
pub const AGREE_LOAD_INDEX: usize = 0;

/// The model of a statetable of one node that `port` follows: for each level
/// that rows move the node to, a net that rises only after the inputs have
/// matched one of those rows for the cell's delay into that level, and falls at
/// once; and a sequential UDP over those nets. Returns the body lines and the UDP.
fn statetable_model(name: &str, table: &Group, pin: &Group, port: &str) -> Result<(String, String), String> {
    let inputs: Vec<&str> = table.args.first().ok_or("statetable without inputs")?.split_whitespace().collect();
    let node = table.args.get(1).ok_or("statetable without a node")?.trim().to_string();
    if node.split_whitespace().count() != 1 {
        return Err(format!("statetable of {node}: only one node is supported"));
    }
    let rows = table.simple("table").ok_or("statetable without a table")?;

    // rows as (input levels, next), None for an input the row does not name
    let mut parsed: Vec<(Vec<Option<bool>>, Option<bool>)> = Vec::new();
    for row in rows.split(',') {
        let fields: Vec<&str> = row.split(':').map(str::trim).collect();
        let [given, _, next] = fields.as_slice() else {
            return Err(format!("statetable row '{}' is not INPUTS : NODE : NEXT", row.trim()));
        };
        let given: Vec<&str> = given.split_whitespace().collect();
        if given.len() != inputs.len() {
            return Err(format!("statetable row '{}' does not give every input", row.trim()));
        }
        let unsupported = |word: &str| format!("statetable row '{}': '{word}' is not supported", row.trim());
        let levels = given
            .iter()
            .map(|word| match *word {
                "L" => Ok(Some(false)),
                "H" => Ok(Some(true)),
                "-" => Ok(None),
                _ => Err(unsupported(word)),
            })
            .collect::<Result<Vec<_>, _>>()?;
        let next = match *next {
            "L" => Some(false),
            "H" => Some(true),
            "N" => None,
            _ => return Err(unsupported(next)),
        };
        parsed.push((levels, next));
    }

    // every combination of the inputs matches exactly one row
    for combination in 0..1u32 << inputs.len() {
        let level = |i: usize| combination >> (inputs.len() - 1 - i) & 1 == 1;
        let matched = parsed.iter().filter(|(levels, _)| levels.iter().enumerate().all(|(i, l)| l.is_none_or(|l| l == level(i)))).count();
        if matched != 1 {
            let word: Vec<&str> = (0..inputs.len()).map(|i| if level(i) { "H" } else { "L" }).collect();
            return Err(format!("statetable of {node}: inputs {} match {matched} rows, not one", word.join(" ")));
        }
    }

    let mut body = String::new();
    let mut nets: Vec<(String, bool)> = Vec::new();
    for target in [false, true] {
        let terms: Vec<String> = parsed
            .iter()
            .filter(|(_, next)| *next == Some(target))
            .map(|(levels, _)| {
                let factors: Vec<String> = levels
                    .iter()
                    .zip(&inputs)
                    .filter_map(|(level, input)| level.map(|high| if high { input.to_string() } else { format!("~{input}") }))
                    .collect();
                if factors.is_empty() { "1'b1".to_string() } else { factors.join(" & ") }
            })
            .collect();
        if terms.is_empty() {
            continue;
        }
        let net = format!("to_{}", u8::from(target));
        if inputs.contains(&net.as_str()) || port == net {
            return Err(format!("statetable of {node}: a pin is named {net}"));
        }
        let sense = if target { "cell_rise" } else { "cell_fall" };
        let mut least = f64::INFINITY;
        for timing in pin.groups_of("timing") {
            least = least.min(delay_at(timing, sense, AGREE_LOAD_INDEX)?);
        }
        if !least.is_finite() {
            return Err(format!("statetable of {node}: {port} has no {sense} to delay the state by"));
        }
        let condition = if terms.len() == 1 { terms[0].clone() } else { terms.iter().map(|t| format!("({t})")).collect::<Vec<_>>().join(" | ") };
        writeln!(body, "    assign #({}, 0) {net} = {condition};", ns(least)).unwrap();
        nets.push((net, target));
    }
    if nets.is_empty() {
        return Err(format!("statetable of {node}: no row moves the node"));
    }
    let names: Vec<&str> = nets.iter().map(|(n, _)| n.as_str()).collect();
    let mut header = format!("    // {node} moves once the inputs have matched a row for the cell's own delay
");
    writeln!(header, "    wire {};", names.join(", ")).unwrap();
    let body = format!("{header}{body}    {name} state ({port}, {});\n", names.join(", "));

    let mut out = String::new();
    writeln!(out, "primitive {name} ({node}, {});", names.join(", ")).unwrap();
    writeln!(out, "    output {node};\n    reg    {node};\n    input  {};", names.join(", ")).unwrap();
    writeln!(out, "\n    initial {node} = 1'b0;\n\n    table").unwrap();
    writeln!(out, "    // {} : {node} : next", names.join("  ")).unwrap();
    let line = |levels: Vec<&str>, now: &str, next: &str| format!("        {} : {now} : {next};\n", levels.join("  "));
    for (i, (_, target)) in nets.iter().enumerate() {
        let levels = (0..nets.len()).map(|j| if j == i { "1" } else { "0" }).collect();
        out.push_str(&line(levels, "?", if *target { "1" } else { "0" }));
    }
    out.push_str(&line(vec!["0"; nets.len()], "?", "-"));
    // a move whose condition is unknown leaves the node alone only where it already is
    for (i, (_, target)) in nets.iter().enumerate() {
        let levels = (0..nets.len()).map(|j| if j == i { "x" } else { "0" }).collect();
        let level = if *target { "1" } else { "0" };
        out.push_str(&line(levels, level, level));
    }
    writeln!(out, "    endtable\nendprimitive").unwrap();
    Ok((body, out))
}

/// The model of `cell` from a library, ports in the order given (supplies left out).
pub fn model(library: &Group, cell: &str, ports: &[String], source: &str) -> Result<String, String> {
    let group = library.group("cell", cell)?;
    let ports: Vec<String> = ports.iter().filter(|p| *p != "VDD" && *p != "VSS").cloned().collect();
    let mut out = String::new();
    writeln!(out, "// ==============================================================================").unwrap();
    writeln!(out, "// {cell}.v  behavioural model with Liberty delays").unwrap();
    writeln!(out, "// ==============================================================================").unwrap();
    writeln!(out, "// Generated by crest verilog from {source}; do not edit.").unwrap();
    writeln!(out, "// Specify delays are its tables at an input slew of 0.0966 ns and a load").unwrap();
    writeln!(out, "// of 0.0234 pF per unit of drive.").unwrap();
    let timing_types: Vec<&str> = group.groups_of("pin").flat_map(|p| p.groups_of("timing")).filter_map(|t| t.simple("timing_type")).collect();
    if timing_types.iter().any(|k| k.starts_with("setup") || k.starts_with("hold")) {
        writeln!(out, "// Setup and hold are read from their tables at {CHECK_SLEW_NS} ns on both pins.").unwrap();
    }
    if timing_types.contains(&"min_pulse_width") {
        writeln!(out, "// Pulse widths are read from their tables at {CHECK_SLEW_NS} ns.").unwrap();
    }
    if group.groups_of("statetable").next().is_some() {
        writeln!(out, "// The state moves only once the inputs have matched a row of the statetable").unwrap();
        writeln!(out, "// for the least delay into that level at 0.0966 ns and the tables' least load.").unwrap();
    }
    writeln!(out).unwrap();
    writeln!(out, "`timescale 1ns / 1ps\n").unwrap();
    writeln!(out, "module {cell} ({});", ports.join(", ")).unwrap();

    let mut body = String::new();
    let mut paths = String::new();
    let mut checks = String::new();
    let mut primitives = String::new();
    let latch = group.groups_of("latch").next();
    for port in &ports {
        let pin = group.group("pin", port)?;
        let direction = pin.simple("direction").ok_or_else(|| format!("{cell}: pin {port} has no direction"))?;
        match direction {
            "input" => writeln!(out, "    input  {port};").unwrap(),
            "output" => writeln!(out, "    output {port};").unwrap(),
            other => return Err(format!("{cell}: pin {port} is {other}, which the writer does not model")),
        }
        if direction != "output" {
            continue;
        }

        // function
        let inputs: Vec<String> = ports.iter().filter(|p| *p != port).cloned().collect();
        let follows_latch = |function: &str| latch.and_then(|l| l.args.first()).is_some_and(|node| node.trim() == function);
        if let Some(function) = pin.simple("function").filter(|f| follows_latch(f)) {
            let udp = format!("{cell}_latch");
            let (text, order) = latch_primitive(&udp, latch.unwrap(), &inputs)?;
            writeln!(body, "    {udp} state ({port}, {});", order.join(", ")).unwrap();
            if pin.simple("three_state").is_some() {
                return Err(format!("{cell}: {port} follows {function} and is three-state, which the writer does not model"));
            }
            primitives.push_str(&text);
        } else if let Some(node) = pin.simple("state_function") {
            let table = group.groups_of("statetable").next().ok_or_else(|| format!("{cell}: {port} has a state_function but no statetable"))?;
            let udp = format!("{cell}_state");
            if table.args.get(1).map(|n| n.trim()) != Some(node) {
                return Err(format!("{cell}: {port} follows {node}, which the statetable does not hold"));
            }
            let (lines, text) = statetable_model(&udp, table, pin, port)?;
            body.push_str(&lines);
            primitives.push_str(&text);
        } else {
            let function = pin.simple("function").ok_or_else(|| format!("{cell}: output {port} has no function"))?;
            let value = expression(function, &inputs)?;
            match pin.simple("three_state") {
                Some(off) => writeln!(body, "    assign {port} = ({}) ? 1'bz : ({value});", expression(off, &inputs)?).unwrap(),
                None => writeln!(body, "    assign {port} = {value};").unwrap(),
            }
        }

        // paths
        for timing in pin.groups_of("timing") {
            let related = timing.simple("related_pin").ok_or_else(|| format!("{cell}: a timing of {port} has no related_pin"))?;
            match timing.simple("timing_type").unwrap_or("combinational") {
                "combinational" => {
                    let (rise, fall) = (delay(timing, "cell_rise")?, delay(timing, "cell_fall")?);
                    writeln!(paths, "        ({related} => {port}) = ({}, {});", ns(rise), ns(fall)).unwrap();
                }
                "three_state_enable" => {
                    let disable = pin.timing(related, "three_state_disable")?;
                    let (to_high, to_low) = (delay(timing, "cell_rise")?, delay(timing, "cell_fall")?);
                    let (low_off, high_off) = (delay(disable, "cell_rise")?, delay(disable, "cell_fall")?);
                    // 01, 10, 0z, z1, 1z, z0; an enable pin moves the output only through z
                    let six = [to_high, to_low, low_off, to_high, high_off, to_low].map(ns);
                    writeln!(paths, "        ({related} => {port}) = ({});", six.join(", ")).unwrap();
                }
                "three_state_disable" => {}
                "rising_edge" => {
                    let data = latch.and_then(|l| l.simple("data_in")).ok_or_else(|| format!("{cell}: a rising_edge arc from {related} needs a latch's data_in"))?;
                    let condition = match timing.simple("when") {
                        Some(when) => format!("if ({}) ", expression(when, &inputs)?),
                        None => String::new(),
                    };
                    let (rise, fall) = (delay(timing, "cell_rise")?, delay(timing, "cell_fall")?);
                    writeln!(paths, "        {condition}(posedge {related} => ({port} : {data})) = ({}, {});", ns(rise), ns(fall)).unwrap();
                }
                other => return Err(format!("{cell}: timing type {other} from {related} is not modelled")),
            }
        }
    }

    // setup and hold
    for port in &ports {
        let pin = group.group("pin", port)?;
        let mut setups: Vec<&Group> = Vec::new();
        let mut holds: Vec<&Group> = Vec::new();
        for timing in pin.groups_of("timing") {
            match timing.simple("timing_type").unwrap_or("combinational") {
                "setup_rising" | "setup_falling" => setups.push(timing),
                "hold_rising" | "hold_falling" => holds.push(timing),
                _ => {}
            }
        }
        let others: Vec<String> = ports.iter().filter(|p| *p != port).cloned().collect();
        for setup in &setups {
            let related = setup.simple("related_pin").ok_or_else(|| format!("{cell}: a setup of {port} has no related_pin"))?;
            let kind = setup.simple("timing_type").unwrap();
            let edge_name = kind.trim_start_matches("setup_");
            let edge = if edge_name == "rising" { "posedge" } else { "negedge" };
            let when = setup.simple("when");
            let hold = holds
                .iter()
                .position(|h| h.simple("related_pin") == Some(related) && h.simple("when") == when && h.simple("timing_type").unwrap().ends_with(edge_name))
                .map(|i| holds.remove(i))
                .ok_or_else(|| format!("{cell}: the setup of {port} against {related} has no hold to pair with"))?;
            let condition = match when {
                Some(when) => format!(" &&& {}", expression(when, &others)?),
                None => String::new(),
            };
            for (data_edge, table) in [("posedge", "rise_constraint"), ("negedge", "fall_constraint")] {
                writeln!(
                    checks,
                    "        $setuphold ({edge} {related}{condition}, {data_edge} {port}, {}, {});",
                    check_value(setup, table)?,
                    check_value(hold, table)?
                )
                .unwrap();
            }
        }
        if let Some(hold) = holds.first() {
            return Err(format!("{cell}: the hold of {port} against {} has no setup to pair with", hold.simple("related_pin").unwrap_or("?")));
        }
        for width in pin.groups_of("timing").filter(|t| t.simple("timing_type") == Some("min_pulse_width")) {
            if width.simple("related_pin") != Some(port.as_str()) {
                return Err(format!("{cell}: the pulse width of {port} is related to another pin"));
            }
            let condition = match width.simple("when") {
                Some(when) => format!(" &&& {}", expression(when, &others)?),
                None => String::new(),
            };
            writeln!(checks, "        $width (posedge {port}{condition}, {});", width_value(width)?).unwrap();
        }
    }
    paths.push_str(&checks);
    writeln!(out).unwrap();
    out.push_str(&body);
    if !paths.is_empty() {
        writeln!(out, "\n    specify\n{paths}    endspecify").unwrap();
    }
    writeln!(out, "endmodule").unwrap();
    if !primitives.is_empty() {
        writeln!(out).unwrap();
        out.push_str(&primitives);
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use ::char::liberty_reader::parse;

    fn pins(names: &[&str]) -> Vec<String> {
        names.iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn functions_become_expressions() {
        let inputs = pins(&["A", "B", "OE"]);
        assert_eq!(expression("A", &inputs).unwrap(), "A");
        assert_eq!(expression("!OE", &inputs).unwrap(), "~OE");
        assert_eq!(expression("!(A*B)+OE", &inputs).unwrap(), "~(A & B) | OE");
        assert_eq!(expression("A^1", &inputs).unwrap(), "A ^ 1'b1");
        assert!(expression("A B", &inputs).is_err());
        assert!(expression("A'", &inputs).is_err());
        assert!(expression("C", &inputs).is_err());
        assert!(expression("", &inputs).is_err());
    }

    fn table(rows: [[f64; 2]; 2]) -> String {
        format!(
            "index_1 (\"0.0186, 0.0966\"); index_2 (\"0.001, 0.0234\"); values (\"{}, {}\", \"{}, {}\");",
            rows[0][0], rows[0][1], rows[1][0], rows[1][1]
        )
    }

    fn driver() -> String {
        format!(
            "library (x) {{ cell (drv) {{ pin (Z) {{ direction : output; function : \"A\"; three_state : \"!OE\";
               timing () {{ related_pin : \"A\"; cell_rise (t) {{ {} }} cell_fall (t) {{ {} }} }}
               timing () {{ related_pin : \"OE\"; timing_type : three_state_enable; cell_rise (t) {{ {} }} cell_fall (t) {{ {} }} }}
               timing () {{ related_pin : \"OE\"; timing_type : three_state_disable; cell_rise (t) {{ {} }} cell_fall (t) {{ {} }} }} }}
               pin (A) {{ direction : input; }} pin (OE) {{ direction : input; }} }} }}",
            table([[0.0, 0.0], [0.0, 0.011]]),
            table([[0.0, 0.0], [0.0, 0.022]]),
            table([[0.0, 0.0], [0.0, 0.033]]),
            table([[0.0, 0.0], [0.0, 0.044]]),
            table([[0.0, 0.0], [0.0, 0.055]]),
            table([[0.0, 0.0], [0.0, 0.066]]),
        )
    }

    #[test]
    fn a_three_state_driver_gets_six_delays_in_order() {
        let library = parse(&driver()).unwrap();
        let text = model(&library, "drv", &pins(&["A", "OE", "Z", "VDD", "VSS"]), "test.lib").unwrap();
        assert!(text.contains("module drv (A, OE, Z);"), "{text}");
        assert!(text.contains("assign Z = (~OE) ? 1'bz : (A);"), "{text}");
        assert!(text.contains("(A => Z) = (0.011, 0.022);"), "{text}");
        // 01, 10, 0z, z1, 1z, z0
        assert!(text.contains("(OE => Z) = (0.033, 0.044, 0.055, 0.033, 0.066, 0.044);"), "{text}");
    }

    /// A C-element whose arcs from A and B have the given unloaded delays
    /// (rise, fall) at the specify slew; loaded delays are 0.05 and 0.07 ns.
    fn c_element(a: (f64, f64), b: (f64, f64), rows: &str) -> Group {
        let arc = |pin: &str, (rise, fall): (f64, f64)| {
            format!(
                "timing () {{ related_pin : \"{pin}\"; cell_rise (t) {{ {} }} cell_fall (t) {{ {} }} }}",
                table([[0.0, 0.0], [rise, 0.05]]),
                table([[0.0, 0.0], [fall, 0.07]])
            )
        };
        let text = format!(
            "library (x) {{ cell (ce) {{ pin (Y) {{ direction : output; state_function : \"IQ\"; {} {} }}
               pin (A) {{ direction : input; }} pin (B) {{ direction : input; }}
               statetable (\"A B\", \"IQ\") {{ table : \"{rows}\"; }} }} }}",
            arc("A", a),
            arc("B", b)
        );
        parse(&text).unwrap()
    }

    const C_ROWS: &str = "L L : - : L, H H : - : H, L H : - : N, H L : - : N";

    #[test]
    fn a_statetable_moves_only_after_the_inputs_agree_for_the_cell_delay() {
        let verilog = model(&c_element((0.021, 0.032), (0.023, 0.031), C_ROWS), "ce", &pins(&["A", "B", "Y"]), "test.lib").unwrap();
        // the least unloaded delay into each level, over both arcs
        assert!(verilog.contains("assign #(0.031, 0) to_0 = ~A & ~B;"), "{verilog}");
        assert!(verilog.contains("assign #(0.021, 0) to_1 = A & B;"), "{verilog}");
        assert!(verilog.contains("ce_state state (Y, to_0, to_1);"), "{verilog}");
        assert!(verilog.contains("primitive ce_state (IQ, to_0, to_1);"), "{verilog}");
        for row in ["1  0 : ? : 0;", "0  1 : ? : 1;", "0  0 : ? : -;", "x  0 : 0 : 0;", "0  x : 1 : 1;"] {
            assert!(verilog.contains(row), "{row} in {verilog}");
        }
        assert!(verilog.contains("initial IQ = 1'b0;"), "{verilog}");
        // specify delays stay at the loaded point
        assert!(verilog.contains("(A => Y) = (0.050, 0.070);"), "{verilog}");
        // the other arc the lesser, in both senses
        let other = model(&c_element((0.023, 0.031), (0.021, 0.032), C_ROWS), "ce", &pins(&["A", "B", "Y"]), "test.lib").unwrap();
        assert!(other.contains("assign #(0.031, 0) to_0") && other.contains("assign #(0.021, 0) to_1"), "{other}");
    }

    /// Icarus on the model: an agreement 1 ps shorter than its delay leaves Y,
    /// one 1 ps longer moves it, into each level.
    #[test]
    fn the_model_moves_just_past_the_delay_in_icarus() {
        let verilog = model(&c_element((0.021, 0.032), (0.023, 0.031), C_ROWS), "ce", &pins(&["A", "B", "Y"]), "test.lib").unwrap();
        let bench = "`timescale 1ns / 1ps
module t;
    reg a = 1'b0, b = 1'b0;
    wire y;
    ce dut (.A(a), .B(b), .Y(y));
    initial begin
        #1 a = 1'b1;
        #1 b = 1'b1; #0.020 b = 1'b0;
        #1 $display(\"short_1 y=%b\", y);
        b = 1'b1; #0.022 b = 1'b0;
        #1 $display(\"long_1 y=%b\", y);
        b = 1'b1; #1 a = 1'b0;
        #1 b = 1'b0; #0.030 b = 1'b1;
        #1 $display(\"short_0 y=%b\", y);
        b = 1'b0; #0.032 b = 1'b1;
        #1 $display(\"long_0 y=%b\", y);
    end
endmodule
";
        let dir = std::env::temp_dir().join(format!("crest-verilog-test-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::write(dir.join("ce.v"), &verilog).unwrap();
        std::fs::write(dir.join("t.v"), bench).unwrap();
        let compiled = std::process::Command::new("iverilog").args(["-g2012", "-o", "t.vvp", "t.v", "ce.v"]).current_dir(&dir).output().expect("iverilog runs");
        assert!(compiled.status.success(), "{}", String::from_utf8_lossy(&compiled.stderr));
        let run = std::process::Command::new("vvp").args(["-n", "t.vvp"]).current_dir(&dir).output().expect("vvp runs");
        let text = String::from_utf8_lossy(&run.stdout).to_string();
        std::fs::remove_dir_all(&dir).ok();
        for line in ["short_1 y=0", "long_1 y=1", "short_0 y=1", "long_0 y=0"] {
            assert!(text.contains(line), "{line} in {text}");
        }
    }

    #[test]
    fn rows_of_one_level_are_joined_and_dont_care_inputs_left_out() {
        let rows = "L - : - : L, H H : - : H, H L : - : N";
        let verilog = model(&c_element((0.02, 0.03), (0.02, 0.03), rows), "ce", &pins(&["A", "B", "Y"]), "test.lib").unwrap();
        assert!(verilog.contains("to_0 = ~A;"), "{verilog}");
        let rows = "L L : - : L, L H : - : H, H H : - : H, H L : - : N";
        let verilog = model(&c_element((0.02, 0.03), (0.02, 0.03), rows), "ce", &pins(&["A", "B", "Y"]), "test.lib").unwrap();
        assert!(verilog.contains("to_1 = (~A & B) | (A & B);"), "{verilog}");
    }

    #[test]
    fn a_statetable_that_misses_or_repeats_a_combination_fails() {
        let missing = "L L : - : L, H H : - : H, L H : - : N";
        let error = model(&c_element((0.02, 0.03), (0.02, 0.03), missing), "ce", &pins(&["A", "B", "Y"]), "test.lib").unwrap_err();
        assert!(error.contains("H L match 0 rows"), "{error}");
        let twice = "L - : - : L, L L : - : N, H H : - : H, H L : - : N";
        let error = model(&c_element((0.02, 0.03), (0.02, 0.03), twice), "ce", &pins(&["A", "B", "Y"]), "test.lib").unwrap_err();
        assert!(error.contains("L L match 2 rows"), "{error}");
        let holds_only = "L - : - : N, H - : - : N";
        assert!(model(&c_element((0.02, 0.03), (0.02, 0.03), holds_only), "ce", &pins(&["A", "B", "Y"]), "test.lib").unwrap_err().contains("no row moves"));
        let garbled = C_ROWS.replace("H L : - : N", "H L : N");
        assert!(model(&c_element((0.02, 0.03), (0.02, 0.03), &garbled), "ce", &pins(&["A", "B", "Y"]), "test.lib").is_err());
        let unknown = C_ROWS.replace("H L : - : N", "H L : - : X");
        assert!(model(&c_element((0.02, 0.03), (0.02, 0.03), &unknown), "ce", &pins(&["A", "B", "Y"]), "test.lib").is_err());
    }

    #[test]
    fn functions_evaluate() {
        let levels = |a: bool, b: bool| BTreeMap::from([("A".to_string(), a), ("B".to_string(), b)]);
        assert!(evaluate("A&B", &levels(true, true)).unwrap());
        assert!(!evaluate("A&B", &levels(true, false)).unwrap());
        assert!(!evaluate("A&B", &levels(false, true)).unwrap());
        assert!(evaluate("!A|B", &levels(false, false)).unwrap());
        assert!(evaluate("A ^ B", &levels(false, true)).unwrap());
        assert!(!evaluate("(A+B)*!1", &levels(true, true)).unwrap());
        assert!(evaluate("A&C", &levels(true, true)).is_err());
        assert!(evaluate("(A&B", &levels(true, true)).is_err());
        assert!(evaluate("A&", &levels(true, true)).is_err());
        assert!(evaluate("A B", &levels(true, true)).is_err());
    }

    fn check(rows: [[f64; 2]; 2]) -> String {
        format!(
            "index_1 (\"0.0186, 0.51636\"); index_2 (\"0.0186, 0.51636\"); values (\"{}, {}\", \"{}, {}\");",
            rows[0][0], rows[0][1], rows[1][0], rows[1][1]
        )
    }

    fn latch(hold: &str) -> String {
        format!(
            "library (x) {{ cell (lat) {{ pin (Q) {{ direction : output; function : \"IQ\";
               timing () {{ related_pin : \"D\"; cell_rise (t) {{ {} }} cell_fall (t) {{ {} }} }}
               timing () {{ related_pin : \"G1\"; timing_type : rising_edge; when : \"G2\"; cell_rise (t) {{ {} }} cell_fall (t) {{ {} }} }} }}
               pin (D) {{ direction : input;
               timing () {{ related_pin : \"G1\"; timing_type : setup_falling; when : \"G2\"; rise_constraint (c) {{ {} }} fall_constraint (c) {{ {} }} }}
               timing () {{ related_pin : \"G1\"; timing_type : {hold}; when : \"G2\"; rise_constraint (c) {{ {} }} fall_constraint (c) {{ {} }} }} }}
               pin (G1) {{ direction : input; clock : true; }} pin (G2) {{ direction : input; clock : true; }}
               latch (IQ,IQN) {{ data_in : \"D\"; enable : \"G1&G2\"; }} }} }}",
            table([[0.0, 0.0], [0.0, 0.2]]),
            table([[0.0, 0.0], [0.0, 0.21]]),
            table([[0.0, 0.0], [0.0, 0.3]]),
            table([[0.0, 0.0], [0.0, 0.31]]),
            check([[0.03, 0.05], [0.07, 0.09]]),
            check([[0.04, 0.04], [0.04, 0.04]]),
            check([[-0.02, -0.02], [-0.02, -0.02]]),
            check([[0.0104, 0.0104], [0.0104, 0.0104]]),
        )
    }

    #[test]
    fn a_latch_gets_a_primitive_and_its_checks() {
        let text = model(&parse(&latch("hold_falling")).unwrap(), "lat", &pins(&["D", "G1", "G2", "Q"]), "test.lib").unwrap();
        assert!(text.contains("lat_latch state (Q, D, G1, G2);"), "{text}");
        for row in ["?  0  0 : ? : -;", "?  0  1 : ? : -;", "?  1  0 : ? : -;", "0  1  1 : ? : 0;", "1  1  1 : ? : 1;"] {
            assert!(text.contains(row), "{row} in {text}");
        }
        assert!(text.contains("(D => Q) = (0.200, 0.210);"), "{text}");
        assert!(text.contains("if (G2) (posedge G1 => (Q : D)) = (0.300, 0.310);"), "{text}");
        // setup interpolated at 0.0966 ns on both pins, then a flat hold
        let setup = 0.03 + (0.0966 - 0.0186) / (0.51636 - 0.0186) * 0.06;
        assert!(text.contains(&format!("$setuphold (negedge G1 &&& G2, posedge D, {setup:.3}, -0.020);")), "{text}");
        // 0.0104 rounds to 0.010, below the table, so it is rounded inwards
        assert!(text.contains("$setuphold (negedge G1 &&& G2, negedge D, 0.040, 0.011);"), "{text}");
        assert!(text.contains("// Setup and hold are read from their tables at 0.0966 ns on both pins."));
    }

    #[test]
    fn check_values_are_rounded_into_their_table() {
        let timing = |rows: [[f64; 2]; 2]| {
            let text = format!("library (x) {{ cell (c) {{ pin (D) {{ timing () {{ related_pin : \"G\"; rise_constraint (c) {{ {} }} }} }} }} }}", check(rows));
            parse(&text).unwrap().group("cell", "c").unwrap().group("pin", "D").unwrap().groups[0].clone()
        };
        // 0.0104 would round below the table and 0.0106 above it
        assert_eq!(check_value(&timing([[0.0104; 2]; 2]), "rise_constraint").unwrap(), "0.011");
        assert_eq!(check_value(&timing([[0.0106; 2]; 2]), "rise_constraint").unwrap(), "0.010");
        // a table that rises along either axis gives the same value at equal slews
        let down = check_value(&timing([[0.1, 0.3], [0.1, 0.3]]), "rise_constraint").unwrap();
        let across = check_value(&timing([[0.1, 0.1], [0.3, 0.3]]), "rise_constraint").unwrap();
        assert_eq!(down, across);
        assert_eq!(down, format!("{:.3}", 0.1 + 0.2 * (0.0966 - 0.0186) / (0.51636 - 0.0186)));
        assert!(check_value(&timing([[0.1; 2]; 2]), "fall_constraint").is_err());
    }

    fn with_width(values: &str, related: &str) -> String {
        latch("hold_falling").replace(
            "pin (G1) {{ direction : input; clock : true; }}".replace("{{", "{").replace("}}", "}").as_str(),
            &format!(
                "pin (G1) {{ direction : input; clock : true; timing () {{ related_pin : \"{related}\"; timing_type : min_pulse_width; when : \"G2\";
                 rise_constraint (m) {{ index_1 (\"0.0186, 0.51636\"); values (\"{values}\"); }} }} }}"
            ),
        )
    }

    #[test]
    fn a_pulse_width_becomes_a_width_check() {
        let text = model(&parse(&with_width("0.8, 1.3", "G1")).unwrap(), "lat", &pins(&["D", "G1", "G2", "Q"]), "test.lib").unwrap();
        let width = 0.8 + 0.5 * (0.0966 - 0.0186) / (0.51636 - 0.0186);
        assert!(text.contains(&format!("$width (posedge G1 &&& G2, {width:.3});")), "{text}");
        assert!(text.contains("// Pulse widths are read from their tables at 0.0966 ns."), "{text}");
        let flat = model(&parse(&with_width("0.8004, 0.8004", "G1")).unwrap(), "lat", &pins(&["D", "G1", "G2", "Q"]), "test.lib").unwrap();
        assert!(flat.contains("$width (posedge G1 &&& G2, 0.801);"), "{flat}");
        let other = model(&parse(&with_width("0.8, 1.3", "G2")).unwrap(), "lat", &pins(&["D", "G1", "G2", "Q"]), "test.lib");
        assert!(other.unwrap_err().contains("another pin"));
        let garbled = model(&parse(&with_width("0.8", "G1")).unwrap(), "lat", &pins(&["D", "G1", "G2", "Q"]), "test.lib");
        assert!(garbled.is_err());
    }

    #[test]
    fn unpaired_checks_fail() {
        let text = latch("hold_rising");
        assert!(model(&parse(&text).unwrap(), "lat", &pins(&["D", "G1", "G2", "Q"]), "test.lib").unwrap_err().contains("no hold"));
        let no_data = latch("hold_falling").replace("data_in : \"D\";", "");
        assert!(model(&parse(&no_data).unwrap(), "lat", &pins(&["D", "G1", "G2", "Q"]), "test.lib").is_err());
        let bad_enable = latch("hold_falling").replace("G1&G2\"", "G1&D\"");
        assert!(model(&parse(&bad_enable).unwrap(), "lat", &pins(&["D", "G1", "G2", "Q"]), "test.lib").is_err());
    }

    #[test]
    fn missing_parts_fail() {
        let library = parse(&driver()).unwrap();
        assert!(model(&library, "nosuch", &pins(&["A"]), "test.lib").is_err());
        assert!(model(&library, "drv", &pins(&["A", "EN", "Z"]), "test.lib").is_err());
        let no_disable = driver().replace("three_state_disable", "combinational");
        assert!(model(&parse(&no_disable).unwrap(), "drv", &pins(&["A", "OE", "Z"]), "test.lib").is_err());
    }
}
