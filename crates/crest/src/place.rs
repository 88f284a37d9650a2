// ==============================================================================
// place.rs  corner, header, netlist and run folder of a bench
// ==============================================================================

use std::path::{Path, PathBuf};

use spice::corner::at_corner;

fn absolute(path: &Path) -> Result<PathBuf, String> {
    path.canonicalize().map_err(|e| format!("{}: {e}", path.display()))
}

fn variable(name: &str) -> Result<String, String> {
    std::env::var(name).map_err(|_| format!("{name} is not set; the bench runs as a signoff command bench, or with --corner"))
}

pub struct Place {
    pub corner: String,
    pub header: PathBuf,
    pub netlist: PathBuf,
    pub vdd: f64,
    pub runs: PathBuf,
}

// ------------------------------------------------------------------------------
// Corner, header and netlist
// ------------------------------------------------------------------------------

/// From signoff's variables, or for --corner from the limits file with a header written here.
pub fn place(found: &std::collections::BTreeMap<String, String>, pdk: &Path, default_runs: &str, default_netlist: &str) -> Result<Place, String> {
    let given_netlist = found.get("--netlist").map(PathBuf::from);

    let Some(name) = found.get("--corner") else {
        let vdd_text = variable("SIGNOFF_VDD")?;
        let vdd: f64 = vdd_text.parse().map_err(|_| format!("SIGNOFF_VDD = {vdd_text} is not a number"))?;
        let netlist = match given_netlist {
            Some(path) => path,
            None => PathBuf::from(variable("SIGNOFF_NETLIST")?),
        };
        return Ok(Place {
            corner: variable("SIGNOFF_CORNER")?,
            header: absolute(Path::new(&variable("SIGNOFF_HEADER")?))?,
            netlist: absolute(&netlist)?,
            vdd,
            runs: match found.get("--runs") {
                Some(path) => PathBuf::from(path),
                None => PathBuf::from(variable("SIGNOFF_DIR")?).join("runs"),
            },
        });
    };

    let limits = PathBuf::from(found.get("--limits").map_or("signoff/crest.limits.toml", String::as_str));
    let runs = PathBuf::from(found.get("--runs").map_or(default_runs, String::as_str));
    let (corner, runs, header) = at_corner(&limits, Some(name), &runs, pdk)?;
    let netlist = given_netlist.unwrap_or_else(|| PathBuf::from(default_netlist));
    Ok(Place { corner: corner.name.clone(), header, netlist: absolute(&netlist)?, vdd: corner.vdd, runs })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn an_unknown_corner_fails() {
        let limits = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../signoff/crest.limits.toml");
        let found = std::collections::BTreeMap::from([
            ("--corner".to_string(), "nokit".to_string()),
            ("--limits".to_string(), limits.display().to_string()),
        ]);
        let error = place(&found, Path::new("/nonexistent"), "build/runs/rails", "none.spice").err().unwrap();
        assert!(error.contains("nokit"), "{error}");
    }
}
