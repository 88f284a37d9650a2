// ==============================================================================
// corner.rs  process, voltage and temperature corners
// ==============================================================================

use std::path::{Path, PathBuf};

use serde::Deserialize;

#[derive(Clone, Debug, PartialEq, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Deserialize)]
struct LimitsFile {
    corner: Vec<Corner>,
}

impl Corner {
    /// Section of the kit's cornerMOSlv.lib for this corner's process.
    pub fn model_section(&self) -> Result<&'static str, String> {
        match self.process.as_str() {
            "tt" => Ok("mos_tt"),
            "ss" => Ok("mos_ss"),
            "ff" => Ok("mos_ff"),
            "sf" => Ok("mos_sf"),
            "fs" => Ok("mos_fs"),
            other => Err(format!("corner {}: process '{other}' has no section in cornerMOSlv.lib", self.name)),
        }
    }
}

/// The [[corner]] tables of a signoff limits file, which the Liberty files follow.
pub fn read_corners(path: &Path) -> Result<Vec<Corner>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    parse_corners(&text).map_err(|e| format!("{}: {e}", path.display()))
}

pub fn parse_corners(text: &str) -> Result<Vec<Corner>, String> {
    let table: toml::Table = toml::from_str(text).map_err(|e| e.to_string().trim_end().to_string())?;
    let corners = table.get("corner").ok_or("no [[corner]] table")?.clone();
    let file: LimitsFile = toml::Table::from_iter([("corner".to_string(), corners)])
        .try_into()
        .map_err(|e: toml::de::Error| e.to_string().trim_end().to_string())?;
    for corner in &file.corner {
        corner.model_section()?;
        if !(corner.vdd > 0.0 && corner.vdd < 2.0) {
            return Err(format!("corner {}: vdd = {} is outside the 1.2 V devices' range", corner.name, corner.vdd));
        }
    }
    if file.corner.is_empty() {
        return Err("no [[corner]] table".into());
    }
    Ok(file.corner)
}

/// The header file of a corner for runs outside signoff: models, temperature, vdd.
pub fn write_header(corner: &Corner, pdk: &Path, path: &Path) -> Result<(), String> {
    let models = pdk.join("libs.tech/ngspice/models/cornerMOSlv.lib");
    if !models.is_file() {
        return Err(format!("{} is missing", models.display()));
    }
    let text = format!(
        "* {}\n.lib {} {}\n.temp {}\n.param vdd={}\n",
        corner.name,
        models.display(),
        corner.model_section()?,
        corner.temp,
        corner.vdd
    );
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|e| format!("{}: {e}", parent.display()))?;
    }
    std::fs::write(path, text).map_err(|e| format!("{}: {e}", path.display()))
}

/// A corner of the limits file, the first when none is named, with its runs
/// folder made under `runs` and its header written there for runs outside signoff.
pub fn at_corner(limits: &Path, name: Option<&str>, runs: &Path, pdk: &Path) -> Result<(Corner, PathBuf, PathBuf), String> {
    let corners = read_corners(limits)?;
    let corner = match name {
        None => corners.first(),
        Some(name) => corners.iter().find(|c| c.name == name),
    }
    .cloned()
    .ok_or_else(|| format!("--corner {} is not a corner of {}", name.unwrap_or("(first)"), limits.display()))?;
    let runs = runs.join(&corner.name);
    std::fs::create_dir_all(&runs).map_err(|e| format!("{}: {e}", runs.display()))?;
    let runs = runs.canonicalize().map_err(|e| format!("{}: {e}", runs.display()))?;
    let header = runs.join("header.spice");
    write_header(&corner, pdk, &header)?;
    Ok((corner, runs, header))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_the_corners_and_ignores_other_tables() {
        let text = "kind = \"cells\"\n[[corner]]\nname = \"typ\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 25\n\
                    [[corner]]\nname = \"slow\"\nprocess = \"ss\"\nvdd = 1.08\ntemp = 125\n[[spec]]\nname = \"x\"\n";
        let corners = parse_corners(text).unwrap();
        assert_eq!(corners.len(), 2);
        assert_eq!(corners[1].model_section().unwrap(), "mos_ss");
        assert_eq!(corners[1].temp, 125.0);
    }

    #[test]
    fn bad_corners_fail() {
        assert!(parse_corners("kind = \"cells\"\n").is_err());
        assert!(parse_corners("[[corner]]\nname = \"x\"\nprocess = \"tt\"\nvdd = 1.2\n").is_err());
        assert!(parse_corners("[[corner]]\nname = \"x\"\nprocess = \"nokit\"\nvdd = 1.2\ntemp = 25\n").is_err());
        assert!(parse_corners("[[corner]]\nname = \"x\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = 25\n").is_err());
        assert!(parse_corners("[[corner]\n").is_err());
        assert!(read_corners(Path::new("/nonexistent/limits.toml")).is_err());
    }

    #[test]
    fn a_corner_is_the_named_one_or_the_first_and_an_unknown_one_fails() {
        let limits = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../signoff/crest.limits.toml");
        let place = std::env::temp_dir().join(format!("crest-at-corner-{}", std::process::id()));
        let pdk = place.join("pdk");
        let models = pdk.join("libs.tech/ngspice/models");
        std::fs::create_dir_all(&models).unwrap();
        std::fs::write(models.join("cornerMOSlv.lib"), "* stand-in\n").unwrap();
        let corners = read_corners(&limits).unwrap();
        assert!(corners.len() >= 2);

        let (first, runs, header) = at_corner(&limits, None, &place.join("runs"), &pdk).unwrap();
        assert_eq!(first.name, corners[0].name);
        assert!(runs.ends_with(&corners[0].name) && header.is_file(), "{}", header.display());
        let (second, _, header) = at_corner(&limits, Some(&corners[1].name), &place.join("runs"), &pdk).unwrap();
        assert_eq!(second.name, corners[1].name);
        assert!(std::fs::read_to_string(&header).unwrap().contains(&format!(".param vdd={}", corners[1].vdd)));

        let error = at_corner(&limits, Some("nokit"), &place.join("runs"), &pdk).unwrap_err();
        assert!(error.contains("nokit"), "{error}");
        assert!(at_corner(&limits, None, &place.join("runs"), &place.join("nopdk")).is_err());
        std::fs::remove_dir_all(&place).unwrap();
    }
}
