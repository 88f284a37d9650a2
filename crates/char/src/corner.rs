// ==============================================================================
// corner.rs  process, voltage and temperature corners
// ==============================================================================

use std::path::Path;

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
}
