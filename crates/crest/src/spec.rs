// ==============================================================================
// spec.rs  reader and checks for the macro spec file
// ==============================================================================

use std::collections::BTreeMap;
use std::path::Path;

use serde::Deserialize;

pub const KIT: &str = "ihp-sg13g2";
pub const SITE_NM: i64 = 480;

const MAX_ARRAY: u32 = 64;
const MAX_COUNTER_WIDTH: u32 = 32;
const RAILS: [&str; 2] = ["VDD", "VSS"];
const MAX_CHARGE_FC: f64 = 2000.0;
const COULOMB_PER_FC: f64 = 1.0e-15;

// -----------------------------------------------------------------------------
// Spec types
// -----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Spec {
    pub kit:    String,
    pub macro_: Macro,
    pub inject: Inject,
    pub cells:  BTreeMap<String, CellSpec>,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Macro {
    pub name:          String,
    pub columns:       u32,
    pub rows:          u32,
    pub counter_width: u32,
}

// Charge of the long (50 ps / 200 ps) and short (0.1 ps / 3 ps) pulses
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Inject {
    pub charge_long_fc:  f64,
    pub charge_short_fc: f64,
}

impl Inject {
    /// Charge of one pulse shape in coulombs, because the benches work in SI units.
    pub fn charge(&self, long: bool) -> f64 {
        let fc = if long { self.charge_long_fc } else { self.charge_short_fc };
        fc * COULOMB_PER_FC
    }
}

/// Pin positions are held as x in nm from the cell's left edge.
#[derive(Debug, Clone, PartialEq)]
pub struct CellSpec {
    pub sites: u32,
    pub pins:  BTreeMap<String, i64>,
}

// File layout as written
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct SpecFile {
    kit:    String,
    #[serde(rename = "macro")]
    macro_: Macro,
    inject: Inject,
    cell:   BTreeMap<String, CellFile>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CellFile {
    sites: u32,
    pins:  BTreeMap<String, f64>,
}

// Keys of the structs above, all required
const TOP_KEYS:    &[&str] = &["kit", "macro", "inject", "cell"];
const MACRO_KEYS:  &[&str] = &["name", "columns", "rows", "counter_width"];
const INJECT_KEYS: &[&str] = &["charge_long_fc", "charge_short_fc"];
const CELL_KEYS:   &[&str] = &["sites", "pins"];

// -----------------------------------------------------------------------------
// Loading
// -----------------------------------------------------------------------------

pub fn load(path: &Path) -> Result<Spec, String> {
    let origin = path.display().to_string();
    let text = std::fs::read_to_string(path)
        .map_err(|err| format!("{origin}: cannot read spec file ({err})"))?;
    parse(&text, &origin)
}

pub fn parse(text: &str, origin: &str) -> Result<Spec, String> {
    let table: toml::Table = toml::from_str(text).map_err(|err| parse_error(err, origin))?;
    check_keys(&table, origin)?;
    let file: SpecFile = toml::from_str(text).map_err(|err| parse_error(err, origin))?;

    check_kit(&file.kit, origin)?;
    check_macro(&file.macro_, origin)?;
    check_inject(&file.inject, origin)?;

    let mut cells = BTreeMap::new();
    for (name, cell) in &file.cell {
        cells.insert(name.clone(), check_cell(name, cell, origin)?);
    }

    Ok(Spec { kit: file.kit, macro_: file.macro_, inject: file.inject, cells })
}

fn parse_error(err: toml::de::Error, origin: &str) -> String {
    format!("{origin}: {}", err.to_string().trim_end())
}

// -----------------------------------------------------------------------------
// Key names
// -----------------------------------------------------------------------------

// The parser's own messages give a missing or unknown field without its
// table (`rows`, not `macro.rows`), so the keys are checked here first.
fn check_keys(table: &toml::Table, origin: &str) -> Result<(), String> {
    check_table(table, "", TOP_KEYS, origin)?;
    if let Some(toml::Value::Table(macro_)) = table.get("macro") {
        check_table(macro_, "macro", MACRO_KEYS, origin)?;
    }
    if let Some(toml::Value::Table(inject)) = table.get("inject") {
        check_table(inject, "inject", INJECT_KEYS, origin)?;
    }
    if let Some(toml::Value::Table(cells)) = table.get("cell") {
        for (name, cell) in cells {
            if let toml::Value::Table(cell) = cell {
                check_table(cell, &format!("cell.{name}"), CELL_KEYS, origin)?;
            }
        }
    }
    Ok(())
}

fn check_table(table: &toml::Table, prefix: &str, known: &[&str], origin: &str) -> Result<(), String> {
    let path = |key: &str| if prefix.is_empty() { key.to_string() } else { format!("{prefix}.{key}") };
    let place = if prefix.is_empty() { "at the top level".to_string() } else { format!("in [{prefix}]") };

    for (key, value) in table {
        if known.contains(&key.as_str()) {
            continue;
        }
        let named = match value {
            toml::Value::Table(_) | toml::Value::Array(_) => path(key),
            scalar => format!("{} = {scalar}", path(key)),
        };
        return Err(format!(
            "{origin}: {named} is not a known key, the keys {place} are {}",
            known.join(", ")
        ));
    }

    for key in known {
        if !table.contains_key(*key) {
            return Err(format!("{origin}: required key {} is missing", path(key)));
        }
    }
    Ok(())
}

// -----------------------------------------------------------------------------
// Checks
// -----------------------------------------------------------------------------

fn check_kit(kit: &str, origin: &str) -> Result<(), String> {
    if kit != KIT {
        return Err(format!(
            "{origin}: kit = \"{kit}\" is not supported, the only supported kit is {KIT}"
        ));
    }
    Ok(())
}

fn check_macro(spec: &Macro, origin: &str) -> Result<(), String> {
    if spec.name.trim().is_empty() {
        return Err(format!("{origin}: macro.name = \"{}\" must not be blank", spec.name));
    }

    let limits = [
        ("columns",       spec.columns,       MAX_ARRAY),
        ("rows",          spec.rows,          MAX_ARRAY),
        ("counter_width", spec.counter_width, MAX_COUNTER_WIDTH),
    ];
    for (key, value, max) in limits {
        if value == 0 || value > max {
            return Err(format!("{origin}: macro.{key} = {value} must lie between 1 and {max}"));
        }
    }
    Ok(())
}

// The top of the range is the top of the critical-charge search (2 pC).
fn check_inject(spec: &Inject, origin: &str) -> Result<(), String> {
    let charges = [
        ("charge_long_fc",  spec.charge_long_fc),
        ("charge_short_fc", spec.charge_short_fc),
    ];
    for (key, value) in charges {
        if !(value.is_finite() && value > 0.0 && value <= MAX_CHARGE_FC) {
            return Err(format!(
                "{origin}: inject.{key} = {value} must lie above 0 fC and at most {MAX_CHARGE_FC} fC"
            ));
        }
    }
    Ok(())
}

fn check_cell(name: &str, cell: &CellFile, origin: &str) -> Result<CellSpec, String> {
    let key = format!("cell.{name}");
    if cell.sites == 0 {
        return Err(format!("{origin}: {key}.sites = 0, a cell needs at least one site"));
    }
    let width_nm = i64::from(cell.sites) * SITE_NM;

    let mut pins = BTreeMap::new();
    let mut folded: BTreeMap<String, &str> = BTreeMap::new();
    let mut tracks: BTreeMap<i64, &str> = BTreeMap::new();
    for (pin, &x_um) in &cell.pins {
        let at = format!("{key}.pins.{pin} = {x_um} um");

        // Compare names without case, because SPICE folds case and would
        // merge pins such as a and A into one net.
        if RAILS.iter().any(|rail| rail.eq_ignore_ascii_case(pin)) {
            return Err(format!("{origin}: {at} names a rail, and rails are never listed as pins"));
        }
        if let Some(other) = folded.insert(pin.to_lowercase(), pin) {
            return Err(format!("{origin}: {at} clashes with pin {other}, the names differ only in case"));
        }

        let x_nm = to_nm(x_um).ok_or_else(|| format!("{origin}: {at} is not a usable coordinate"))?;
        if x_nm % SITE_NM != 0 {
            return Err(format!("{origin}: {at} is off the {} um site grid", to_um(SITE_NM)));
        }
        if x_nm <= 0 || x_nm >= width_nm {
            return Err(format!(
                "{origin}: {at} must lie strictly between 0 and {} um, the cell width",
                to_um(width_nm)
            ));
        }
        if let Some(other) = tracks.insert(x_nm, pin) {
            return Err(format!("{origin}: {at} is on the same track as pin {other}"));
        }

        pins.insert(pin.clone(), x_nm);
    }

    Ok(CellSpec { sites: cell.sites, pins })
}

// Unit conversion
fn to_nm(x_um: f64) -> Option<i64> {
    let nm = (x_um * 1000.0).round();
    (nm.is_finite() && nm.abs() < 1.0e12).then_some(nm as i64)
}

fn to_um(nm: i64) -> String {
    format!("{:.2}", nm as f64 / 1000.0)
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeSet;
    use std::path::PathBuf;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
    }

    fn cases() -> PathBuf {
        root().join("tests/cases/spec")
    }

    // Expected failures
    const BAD: &[(&str, &[&str])] = &[
        ("bad_kit_missing.toml",        &["required key kit is missing"]),
        ("bad_kit_nokit.toml",          &["kit = \"nokit\"", "ihp-sg13g2"]),
        ("bad_syntax.toml",             &["TOML parse error", "counter_width"]),
        ("bad_unknown_key.toml",        &["macro.pitch = 0.48 is not a known key", "counter_width"]),
        ("bad_columns_zero.toml",       &["macro.columns = 0"]),
        ("bad_rows_65.toml",            &["macro.rows = 65"]),
        ("bad_counter_width_33.toml",   &["macro.counter_width = 33"]),
        ("bad_sites_zero.toml",         &["cell.crt_ce2_x1.sites = 0"]),
        ("bad_pin_off_grid.toml",       &["cell.crt_ce2_x1.pins.B = 0.5 um", "grid"]),
        ("bad_pin_at_zero.toml",        &["cell.crt_ce2_x1.pins.A = 0 um", "strictly"]),
        ("bad_pin_right_edge.toml",     &["cell.crt_ce2_x1.pins.Y = 2.88 um", "strictly"]),
        ("bad_pin_same_track.toml",     &["cell.crt_ce2_x1.pins.Y = 1.44 um", "pin B"]),
        ("bad_pin_rail.toml",           &["cell.crt_ce2_x1.pins.VDD = 0.96 um", "rail"]),
        ("bad_pin_case.toml",           &["cell.crt_ce2_x1.pins.a = 1.44 um", "pin A"]),
        ("bad_inject_missing.toml",     &["required key inject is missing"]),
        ("bad_inject_unknown_key.toml", &["inject.charge_fc = 100 is not a known key", "charge_short_fc"]),
        ("bad_charge_zero.toml",        &["inject.charge_long_fc = 0 must lie above 0 fC"]),
        ("bad_charge_negative.toml",    &["inject.charge_short_fc = -1 must lie above 0 fC"]),
        ("bad_charge_over.toml",        &["inject.charge_short_fc = 2000.5", "at most 2000 fC"]),
    ];

    // Cases at the limits, with the value that must survive loading
    type Check = fn(&Spec) -> bool;

    const GOOD: &[(&str, Check)] = &[
        ("good_counter_width_32.toml", |spec| spec.macro_.counter_width == 32),
        ("good_columns_64.toml",       |spec| spec.macro_.columns == 64),
        ("good_pin_last_site.toml",    |spec| {
            let cell = &spec.cells["crt_ce2_x1"];
            cell.pins["Y"] == (i64::from(cell.sites) - 1) * SITE_NM
        }),
        ("good_charge_2000.toml",      |spec| {
            spec.inject.charge_long_fc == 2000.0 && spec.inject.charge_short_fc == 2000.0
        }),
    ];

    #[test]
    fn case_list_matches_directory() {
        let entries = std::fs::read_dir(cases())
            .unwrap_or_else(|err| panic!("{}: {err}", cases().display()));
        let on_disk: BTreeSet<String> = entries
            .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
            .collect();
        let listed: BTreeSet<String> = BAD
            .iter()
            .map(|(name, _)| name.to_string())
            .chain(GOOD.iter().map(|(name, _)| name.to_string()))
            .collect();
        assert_eq!(on_disk, listed, "case files and test tables disagree");
    }

    #[test]
    fn bad_cases_fail_with_key() {
        for (name, expected) in BAD {
            let path = cases().join(name);
            let message = match load(&path) {
                Ok(_) => panic!("{name} loaded but must fail"),
                Err(message) => message,
            };
            assert!(message.contains(name), "{name}: message does not name the file: {message}");
            for text in *expected {
                assert!(message.contains(text), "{name}: expected {text:?} in: {message}");
            }
        }
    }

    #[test]
    fn good_cases_load() {
        for (name, holds) in GOOD {
            let spec = load(&cases().join(name)).unwrap_or_else(|message| panic!("{message}"));
            assert!(holds(&spec), "{name}: loaded with the wrong value: {spec:?}");
        }
    }

    #[test]
    fn missing_file_is_named() {
        let path = cases().join("absent_spec.toml");
        let message = load(&path).expect_err("a missing file must fail");
        assert!(message.contains("absent_spec.toml"), "{message}");
    }

    #[test]
    fn default_spec_loads() {
        let spec = load(&root().join("spec/hitcnt.toml")).unwrap_or_else(|message| panic!("{message}"));
        assert_eq!(spec.kit, KIT);
        assert_eq!(spec.macro_.columns, 4);
        assert_eq!(spec.macro_.rows, 4);
        assert_eq!(spec.macro_.counter_width, 8);
        assert!(!spec.cells.is_empty());
        assert!(spec.inject.charge_long_fc > 0.0, "{:?}", spec.inject);
        assert!(spec.inject.charge_short_fc > 0.0, "{:?}", spec.inject);
    }

    // Inline specs
    fn with_pin(value: &str) -> String {
        format!(
            "kit = \"ihp-sg13g2\"\n\
             [macro]\nname = \"m\"\ncolumns = 1\nrows = 1\ncounter_width = 1\n\
             [inject]\ncharge_long_fc = 150\ncharge_short_fc = 60\n\
             [cell.c]\nsites = 4\npins = {{ A = {value} }}\n"
        )
    }

    fn with_charge(value: &str) -> String {
        with_pin("0.48").replace("charge_long_fc = 150", &format!("charge_long_fc = {value}"))
    }

    // Rounding to the nm grid

    #[test]
    fn pin_rounds_to_nearest_nm() {
        let spec = parse(&with_pin("0.9604"), "inline").unwrap();
        assert_eq!(spec.cells["c"].pins["A"], 2 * SITE_NM);
        assert!(parse(&with_pin("0.9606"), "inline").unwrap_err().contains("grid"));
        assert!(parse(&with_pin("nan"), "inline").unwrap_err().contains("pins.A"));
        assert!(parse(&with_pin("inf"), "inline").unwrap_err().contains("pins.A"));
    }

    // Missing and unknown keys, named with their table
    #[test]
    fn missing_key_is_named_in_full() {
        let cases = [
            ("columns = 1\n",           "macro.columns"),
            ("counter_width = 1\n",     "macro.counter_width"),
            ("sites = 4\n",             "cell.c.sites"),
            ("charge_short_fc = 60\n",  "inject.charge_short_fc"),
            ("kit = \"ihp-sg13g2\"\n",  "kit"),
        ];
        for (line, key) in cases {
            let text = with_pin("0.48");
            assert!(text.contains(line), "test spec has no line {line:?}");
            let message = parse(&text.replacen(line, "", 1), "inline").unwrap_err();
            assert!(message.contains(&format!("required key {key} is missing")), "{key}: {message}");
        }
    }

    #[test]
    fn unknown_key_is_named_in_full() {
        let cases = [
            ("rows = 1\n",             "rowz = 1\n",                            "macro.rowz = 1",            "in [macro]"),
            ("sites = 4\n",            "site = 4\n",                            "cell.c.site = 4",           "in [cell.c]"),
            ("charge_short_fc = 60\n", "charge_short_fc = 60\ncharge_fc = 1\n", "inject.charge_fc = 1",      "in [inject]"),
            ("[macro]\n",              "[macros]\n",                            "macros is not a known key", "at the top level"),
            ("kit = ",                 "pitch = 0.48\nkit = ",                  "pitch = 0.48",              "at the top level"),
        ];
        for (line, replacement, named, place) in cases {
            let text = with_pin("0.48");
            assert!(text.contains(line), "test spec has no line {line:?}");
            let message = parse(&text.replacen(line, replacement, 1), "inline").unwrap_err();
            assert!(message.contains(named), "{named}: {message}");
            assert!(message.contains(place), "{named}: {message}");
        }
    }

    #[test]
    fn integer_pin_is_accepted() {
        let text = with_pin("1").replace("sites = 4", "sites = 100");
        assert!(parse(&text, "inline").unwrap_err().contains("grid"));
        let text = with_pin("24").replace("sites = 4", "sites = 100");
        assert_eq!(parse(&text, "inline").unwrap().cells["c"].pins["A"], 50 * SITE_NM);
    }

    // Charge range and units
    #[test]
    fn charge_limits_hold() {
        let spec = parse(&with_charge("2000"), "inline").unwrap();
        assert_eq!(spec.inject.charge_long_fc, MAX_CHARGE_FC);
        assert!(parse(&with_charge("1e-3"), "inline").is_ok());
        assert!(parse(&with_charge("2000.001"), "inline").unwrap_err().contains("inject.charge_long_fc = 2000.001"));
        assert!(parse(&with_charge("0.0"), "inline").unwrap_err().contains("inject.charge_long_fc = 0 "));
        assert!(parse(&with_charge("-0.0"), "inline").unwrap_err().contains("inject.charge_long_fc = -0 "));
        assert!(parse(&with_charge("nan"), "inline").unwrap_err().contains("inject.charge_long_fc = NaN"));
        assert!(parse(&with_charge("inf"), "inline").unwrap_err().contains("inject.charge_long_fc = inf"));
        assert!(parse(&with_charge("\"150\""), "inline").unwrap_err().contains("charge_long_fc"));
        assert!(parse(&with_charge("true"), "inline").unwrap_err().contains("charge_long_fc"));
    }

    #[test]
    fn charge_is_in_coulombs() {
        let spec = parse(&with_pin("0.48"), "inline").unwrap();
        assert!((spec.inject.charge(true) - 150.0e-15).abs() < 1.0e-24);
        assert!((spec.inject.charge(false) - 60.0e-15).abs() < 1.0e-24);
    }
}
