// ==============================================================================
// reconstruction.rs  latch devices against the reconstruction document
// ==============================================================================

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

const CELL: &str = "crt_tnul_x1";
const SMALLEST_WIDTH: f64 = 0.15;
const SHORTEST_LENGTH: f64 = 0.13;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap()
}

#[derive(Debug, PartialEq)]
struct Device {
    pmos: bool,
    drain: String,
    gate: String,
    source: String,
    width: f64,
    length: f64,
}

fn micrometres(text: &str) -> Result<f64, String> {
    text.trim_end_matches('u').parse().map_err(|_| format!("'{text}' is not a size in um"))
}

/// Devices of the circuit source, keyed by name without the X prefix.
fn schematic(text: &str) -> Result<BTreeMap<String, Device>, String> {
    let mut devices = BTreeMap::new();
    for line in text.lines().filter(|l| l.starts_with("XM")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let [name, drain, gate, source, _, model, ..] = words.as_slice() else {
            return Err(format!("short device line '{line}'"));
        };
        let parameter = |key: &str| -> Result<f64, String> {
            let word = words.iter().find_map(|w| w.strip_prefix(key)).ok_or_else(|| format!("{name} has no {key}"))?;
            micrometres(word)
        };
        let pmos = match *model {
            "sg13_lv_pmos" => true,
            "sg13_lv_nmos" => false,
            other => return Err(format!("{name} uses {other}")),
        };
        devices.insert(
            name[1..].to_string(),
            Device { pmos, drain: drain.to_string(), gate: gate.to_string(), source: source.to_string(), width: parameter("w=")?, length: parameter("l=")? },
        );
    }
    Ok(devices)
}

/// Rows of the document's device tables: name, type, drain, gate, source, W, L, reason.
fn document(text: &str) -> Result<BTreeMap<String, (Device, String)>, String> {
    let mut rows = BTreeMap::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let device_name = first.starts_with("MN") || first.starts_with("MP") || first.starts_with("MW") || first.starts_with("MT")
            || first.starts_with("MI") || first.starts_with("MC") || first.starts_with("MO");
        if !device_name || first.len() < 3 || !first[2..].chars().all(|c| c.is_ascii_digit()) {
            continue;
        }
        let [name, kind, drain, gate, source, width, length, rest @ ..] = words.as_slice() else {
            return Err(format!("short table row '{line}'"));
        };
        let pmos = match *kind {
            "p" => true,
            "n" => false,
            other => return Err(format!("{name}: type '{other}' is neither n nor p")),
        };
        let device = Device {
            pmos,
            drain: drain.to_string(),
            gate: gate.to_string(),
            source: source.to_string(),
            width: micrometres(width)?,
            length: micrometres(length)?,
        };
        if rows.insert(name.to_string(), (device, rest.join(" "))).is_some() {
            return Err(format!("{name} has two rows"));
        }
    }
    Ok(rows)
}

fn compare(schematic: &BTreeMap<String, Device>, document: &BTreeMap<String, (Device, String)>) -> Vec<String> {
    let mut problems = Vec::new();
    for (name, device) in schematic {
        match document.get(name) {
            None => problems.push(format!("{name} is in the schematic but not in the document")),
            Some((row, reason)) => {
                if row != device {
                    problems.push(format!("{name}: document {row:?}, schematic {device:?}"));
                }
                let larger = device.width > SMALLEST_WIDTH + 1e-9 || device.length > SHORTEST_LENGTH + 1e-9;
                if larger && !reason.contains("size:") {
                    problems.push(format!("{name} is larger than the smallest device and its row gives no size: reason"));
                }
                if reason.trim().is_empty() {
                    problems.push(format!("{name} has no placing sentence"));
                }
            }
        }
    }
    for name in document.keys().filter(|name| !schematic.contains_key(*name)) {
        problems.push(format!("{name} is in the document but not in the schematic"));
    }
    problems
}

#[test]
fn every_device_is_in_the_document_as_drawn() {
    let root = root();
    let netlist = std::fs::read_to_string(root.join(format!("cells/{CELL}/{CELL}.spice"))).unwrap();
    let text = std::fs::read_to_string(root.join("doc/tnul_reconstruction.rst")).unwrap();
    let devices = schematic(&netlist).unwrap();
    assert!(devices.len() >= 52, "only {} devices", devices.len());
    let problems = compare(&devices, &document(&text).unwrap());
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

#[test]
fn a_changed_size_or_a_missing_row_is_found() {
    let netlist = "XMN1 n3 n10 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1\nXMP2 h1 n3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1\n";
    let devices = schematic(netlist).unwrap();
    let good = "MN1  n  n3  n10  VSS  1.20  0.13  III, SNU case 2 ... size: restores n3\nMP2  p  h1  n3  VDD  0.15  0.13  III, SNU case 1\n";
    assert!(compare(&devices, &document(good).unwrap()).is_empty());

    let wider = good.replace("1.20", "1.21");
    assert_eq!(compare(&devices, &document(&wider).unwrap()).len(), 1);
    let no_reason = good.replace("size: restores n3", "");
    assert_eq!(compare(&devices, &document(&no_reason).unwrap()).len(), 1);
    let missing = good.lines().next().unwrap().to_string();
    assert_eq!(compare(&devices, &document(&missing).unwrap()).len(), 1);
    let extra = format!("{good}MN9  n  n6  n8  h7  0.15  0.13  III\n");
    assert_eq!(compare(&devices, &document(&extra).unwrap()).len(), 1);
}

#[test]
fn garbled_rows_fail() {
    assert!(document("MN1  x  n3  n10  VSS  1.20  0.13  III\n").is_err());
    assert!(document("MN1  n  n3  n10  VSS  wide  0.13  III\n").is_err());
    assert!(document("MN1  n  n3\n").is_err());
    assert!(document("MN1  n  n3  n10  VSS  1.2  0.13  a\nMN1  n  n3  n10  VSS  1.2  0.13  b\n").is_err());
    assert!(schematic("XMN1 n3 n10 VSS VSS nokit_nmos w=1u l=0.13u\n").is_err());
    assert!(schematic("XMN1 n3 n10\n").is_err());
}
