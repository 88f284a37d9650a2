// ==============================================================================
// verilog.rs  Verilog models with specify blocks from Liberty
// ==============================================================================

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
    let group = timing.groups.iter().find(|g| g.kind == table)
        .ok_or_else(|| format!("timing from {}: no {table}", timing.simple("related_pin").unwrap_or("?")))?;
    let table = Table::from_group(group)?;
    table.values.get(SLEW_INDEX).and_then(|row| row.get(LOAD_INDEX)).copied()
        .ok_or_else(|| format!("{} has no point {SLEW_INDEX},{LOAD_INDEX}", group.kind))
}

fn ns(value: f64) -> String {
    format!("{value:.3}")
}

/// A sequential UDP for a statetable of one node, Liberty's L, H, N and - in Verilog's terms.
fn primitive(name: &str, table: &Group) -> Result<String, String> {
    let inputs: Vec<&str> = table.args.first().ok_or("statetable without inputs")?.split_whitespace().collect();
    let node = table.args.get(1).ok_or("statetable without a node")?.trim().to_string();
    if node.split_whitespace().count() != 1 {
        return Err(format!("statetable of {node}: only one node is supported"));
    }
    let rows = table.simple("table").ok_or("statetable without a table")?;
    let mut out = String::new();
    writeln!(out, "primitive {name} ({node}, {});", inputs.join(", ")).unwrap();
    writeln!(out, "    output {node};\n    reg    {node};\n    input  {};", inputs.join(", ")).unwrap();
    writeln!(out, "\n    initial {node} = 1'b0;\n\n    table").unwrap();
    writeln!(out, "    // {} : {node} : next", inputs.join("  ")).unwrap();
    for row in rows.split(',') {
        let fields: Vec<&str> = row.split(':').map(str::trim).collect();
        let [given, _, next] = fields.as_slice() else {
            return Err(format!("statetable row '{}' is not INPUTS : NODE : NEXT", row.trim()));
        };
        let given: Vec<&str> = given.split_whitespace().collect();
        if given.len() != inputs.len() {
            return Err(format!("statetable row '{}' does not give every input", row.trim()));
        }
        let level = |word: &str, next: bool| -> Result<&'static str, String> {
            match word {
                "L" => Ok("0"),
                "H" => Ok("1"),
                "-" if !next => Ok("?"),
                "N" if next => Ok("-"),
                _ => Err(format!("statetable row '{}': '{word}' is not supported", row.trim())),
            }
        };
        let given: Vec<&str> = given.iter().map(|w| level(w, false)).collect::<Result<_, _>>()?;
        writeln!(out, "        {} : ? : {};", given.join("  "), level(next, true)?).unwrap();
    }
    writeln!(out, "    endtable\nendprimitive").unwrap();
    Ok(out)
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
    writeln!(out, "// of 0.0234 pF per unit of drive.\n").unwrap();
    writeln!(out, "`timescale 1ns / 1ps\n").unwrap();
    writeln!(out, "module {cell} ({});", ports.join(", ")).unwrap();

    let mut body = String::new();
    let mut paths = String::new();
    let mut primitives = String::new();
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
        if let Some(node) = pin.simple("state_function") {
            let table = group.groups_of("statetable").next().ok_or_else(|| format!("{cell}: {port} has a state_function but no statetable"))?;
            let udp = format!("{cell}_state");
            if table.args.get(1).map(|n| n.trim()) != Some(node) {
                return Err(format!("{cell}: {port} follows {node}, which the statetable does not hold"));
            }
            let order: Vec<&str> = table.args[0].split_whitespace().collect();
            writeln!(body, "    {udp} state ({port}, {});", order.join(", ")).unwrap();
            primitives.push_str(&primitive(&udp, table)?);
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
                other => return Err(format!("{cell}: timing type {other} from {related} is not modelled")),
            }
        }
    }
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

    #[test]
    fn a_statetable_becomes_a_primitive() {
        let text = format!(
            "library (x) {{ cell (ce) {{ pin (Y) {{ direction : output; state_function : \"IQ\";
               timing () {{ related_pin : \"A\"; cell_rise (t) {{ {} }} cell_fall (t) {{ {} }} }} }}
               pin (A) {{ direction : input; }} pin (B) {{ direction : input; }}
               statetable (\"A B\", \"IQ\") {{ table : \"L L : - : L, H H : - : H, L H : - : N, H L : - : N\"; }} }} }}",
            table([[0.0, 0.0], [0.0, 0.05]]),
            table([[0.0, 0.0], [0.0, 0.07]])
        );
        let library = parse(&text).unwrap();
        let verilog = model(&library, "ce", &pins(&["A", "B", "Y"]), "test.lib").unwrap();
        assert!(verilog.contains("ce_state state (Y, A, B);"), "{verilog}");
        assert!(verilog.contains("0  0 : ? : 0;"), "{verilog}");
        assert!(verilog.contains("0  1 : ? : -;"), "{verilog}");
        assert!(verilog.contains("(A => Y) = (0.050, 0.070);"), "{verilog}");
        let garbled = text.replace("H L : - : N", "H L : N");
        assert!(model(&parse(&garbled).unwrap(), "ce", &pins(&["A", "B", "Y"]), "test.lib").is_err());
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
