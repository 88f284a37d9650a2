// ==============================================================================
// kit.rs  rule values, layers and row template from the PDK
// ==============================================================================

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use geom::{Coord, Layer, Rect};

pub const KIT: &str = "ihp-sg13g2";
pub const TEMPLATE_CELL: &str = "sg13g2_inv_1";

// ------------------------------------------------------------------------------
// Kit files, relative to $PDK_ROOT/ihp-sg13g2
// ------------------------------------------------------------------------------

pub const RULES_FILE: &str = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
pub const MAP_FILE: &str = "libs.tech/klayout/tech/sg13g2.map";
pub const LAYER_PROPERTIES_FILE: &str = "libs.tech/klayout/tech/sg13g2.lyp";
pub const CELL_GDS_FILE: &str = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds";
pub const CELL_LEF_FILE: &str = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";
pub const TECH_LEF_FILE: &str = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef";

/// What the generator measured in the kit's inverter, in nm from the cell origin.
#[derive(Clone, Debug, PartialEq)]
pub struct RowTemplate {
    pub height: Coord,
    pub site_width: Coord,
    pub rail_width: Coord,
    pub nwell_bottom: Coord,
    pub nwell_top: Coord,
    pub nwell_overhang: Coord,
    pub psd_bottom: Coord,
    pub psd_top: Coord,
    pub psd_overhang: Coord,
    pub tap_psd_half_height: Coord,
    pub tap_psd_overhang: Coord,
    pub tap_half_height: Coord,
    pub tap_contact_pitch: Coord,
    pub tap_contact_offset: Coord,
}

#[derive(Clone, Debug)]
pub struct Tech {
    pub root: PathBuf,
    pub rules: BTreeMap<String, f64>,
    pub layers: BTreeMap<String, Layer>,
    pub row: RowTemplate,
}

fn read(root: &Path, file: &str) -> Result<String, String> {
    let path = root.join(file);
    std::fs::read_to_string(&path).map_err(|e| format!("kit file {}: {e}", path.display()))
}

pub fn um_to_nm(value: f64) -> Coord {
    (value * 1000.0).round() as Coord
}

// ------------------------------------------------------------------------------
// Rule values
// ------------------------------------------------------------------------------

pub fn parse_rules(text: &str, origin: &str) -> Result<BTreeMap<String, f64>, String> {
    let json: serde_json::Value = serde_json::from_str(text).map_err(|e| format!("{origin}: {e}"))?;
    let table = json
        .get("drc_rules")
        .and_then(|v| v.as_object())
        .ok_or_else(|| format!("{origin}: no drc_rules table"))?;
    let mut rules = BTreeMap::new();
    for (key, value) in table {
        if let Some(number) = value.as_f64() {
            rules.insert(key.clone(), number);
        }
    }
    if rules.is_empty() {
        return Err(format!("{origin}: drc_rules holds no numbers"));
    }
    Ok(rules)
}

// ------------------------------------------------------------------------------
// Layers
// ------------------------------------------------------------------------------

fn parse_layer(source: &str) -> Option<Layer> {
    let (layer, datatype) = source.trim().split_once('/')?;
    let datatype = datatype.split('@').next()?;
    Some(Layer::new(layer.trim().parse().ok()?, datatype.trim().parse().ok()?))
}

fn element<'a>(line: &'a str, tag: &str) -> Option<&'a str> {
    let open = format!("<{tag}>");
    let close = format!("</{tag}>");
    let start = line.find(&open)? + open.len();
    let end = line[start..].find(&close)? + start;
    Some(&line[start..end])
}

/// Layer names as KLayout shows them (Activ.drawing, Metal1.pin) with their GDS numbers.
pub fn parse_layer_properties(text: &str, origin: &str) -> Result<BTreeMap<String, Layer>, String> {
    let mut layers = BTreeMap::new();
    let mut stack: Vec<(Option<String>, Option<Layer>)> = Vec::new();
    for line in text.lines() {
        if line.contains("<properties>") {
            stack.push((None, None));
        }
        if let Some(top) = stack.last_mut() {
            if let Some(name) = element(line, "name") {
                top.0 = Some(name.to_string());
            }
            if let Some(source) = element(line, "source") {
                top.1 = parse_layer(source);
            }
        }
        if line.contains("</properties>") {
            if let Some((Some(name), Some(layer))) = stack.pop() {
                if name.contains('.') {
                    layers.insert(name, layer);
                }
            }
        }
    }
    if layers.is_empty() {
        return Err(format!("{origin}: no layers found"));
    }
    Ok(layers)
}

/// Routing layers of the stream map, which must agree with the layer properties.
pub fn parse_map(text: &str, origin: &str) -> Result<BTreeMap<String, Layer>, String> {
    let mut layers = BTreeMap::new();
    for line in text.lines() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() != 4 {
            return Err(format!("{origin}: cannot read line '{line}'"));
        }
        let layer = Layer::new(
            words[2].parse().map_err(|_| format!("{origin}: bad layer in '{line}'"))?,
            words[3].parse().map_err(|_| format!("{origin}: bad datatype in '{line}'"))?,
        );
        let purpose = match (words[0], words[1]) {
            ("NAME", name) => format!("{}.text", name.trim_end_matches("/PIN")),
            (name, kinds) if kinds.starts_with("NET") => format!("{name}.drawing"),
            (name, "PIN,LEFPIN") => format!("{name}.pin"),
            (name, "FILL") => format!("{name}.filler"),
            (name, "LEFOBS") => format!("{name}.obs"),
            _ => continue,
        };
        layers.insert(purpose, layer);
    }
    if layers.is_empty() {
        return Err(format!("{origin}: no layers found"));
    }
    Ok(layers)
}

// ------------------------------------------------------------------------------
// Site
// ------------------------------------------------------------------------------

/// Width and height of CoreSite from the kit's cell LEF.
pub fn parse_site(text: &str, origin: &str) -> Result<(Coord, Coord), String> {
    let start = text.find("SITE  CoreSite").or_else(|| text.find("SITE CoreSite\n"))
        .ok_or_else(|| format!("{origin}: no SITE CoreSite"))?;
    let body = &text[start..];
    let end = body.find("END").ok_or_else(|| format!("{origin}: SITE CoreSite has no END"))?;
    let size = body[..end]
        .lines()
        .find(|l| l.trim_start().starts_with("SIZE"))
        .ok_or_else(|| format!("{origin}: SITE CoreSite has no SIZE"))?;
    let words: Vec<&str> = size.split_whitespace().collect();
    if words.len() < 4 || words[2] != "BY" {
        return Err(format!("{origin}: cannot read '{}'", size.trim()));
    }
    let width: f64 = words[1].parse().map_err(|_| format!("{origin}: bad site width"))?;
    let height: f64 = words[3].trim_end_matches(';').parse().map_err(|_| format!("{origin}: bad site height"))?;
    Ok((um_to_nm(width), um_to_nm(height)))
}

// ------------------------------------------------------------------------------
// Routing tracks
// ------------------------------------------------------------------------------

/// Preferred-direction tracks of one routing layer, as the technology LEF sets them.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Tracks {
    pub pitch: Coord,
    pub offset: Coord,
}

impl Tracks {
    /// The first track at or above `value`.
    pub fn at_or_above(&self, value: Coord) -> Coord {
        let steps = (value - self.offset + self.pitch - 1).div_euclid(self.pitch);
        self.offset + steps * self.pitch
    }
}

/// PITCH and OFFSET of `layer` in a technology LEF.
pub fn parse_tracks(text: &str, layer: &str, origin: &str) -> Result<Tracks, String> {
    let mut lines = text.lines().map(str::trim);
    lines
        .find(|l| l.split_whitespace().collect::<Vec<_>>() == ["LAYER", layer])
        .ok_or_else(|| format!("{origin}: no LAYER {layer}"))?;
    let end = format!("END {layer}");
    let mut pitch = None;
    let mut offset = None;
    for line in lines.take_while(|l| *l != end) {
        let words: Vec<&str> = line.trim_end_matches(';').split_whitespace().collect();
        let value = |key: &str| -> Result<Option<Coord>, String> {
            match words.as_slice() {
                [first, number, ..] if *first == key => number
                    .parse::<f64>()
                    .map(|v| Some(um_to_nm(v)))
                    .map_err(|_| format!("{origin}: LAYER {layer} has a bad {key} '{line}'")),
                _ => Ok(None),
            }
        };
        pitch = pitch.or(value("PITCH")?);
        offset = offset.or(value("OFFSET")?);
    }
    let pitch = pitch.filter(|p| *p > 0).ok_or_else(|| format!("{origin}: LAYER {layer} has no PITCH"))?;
    let offset = offset.ok_or_else(|| format!("{origin}: LAYER {layer} has no OFFSET"))?;
    Ok(Tracks { pitch, offset })
}

// ------------------------------------------------------------------------------
// Row template
// ------------------------------------------------------------------------------

fn rects_of(structure: &gds21::GdsStruct, layer: Layer) -> Vec<Rect> {
    let mut rects = Vec::new();
    for element in &structure.elems {
        if let gds21::GdsElement::GdsBoundary(b) = element {
            if b.layer == layer.layer && b.datatype == layer.datatype {
                let xs = b.xy.iter().map(|p| p.x as Coord);
                let ys = b.xy.iter().map(|p| p.y as Coord);
                let x0 = xs.clone().min().unwrap_or(0);
                let x1 = xs.max().unwrap_or(0);
                let y0 = ys.clone().min().unwrap_or(0);
                let y1 = ys.max().unwrap_or(0);
                // only rectangles say something on their own
                if b.xy.len() == 5 {
                    rects.push(Rect::new(x0, y0, x1, y1));
                }
            }
        }
    }
    rects
}

pub fn measure_row(
    structure: &gds21::GdsStruct,
    layers: &BTreeMap<String, Layer>,
    site_width: Coord,
) -> Result<RowTemplate, String> {
    let cell = &structure.name;
    let layer = |name: &str| layers.get(name).copied().ok_or_else(|| format!("no layer {name}"));
    let boundary = rects_of(structure, layer("prBoundary.boundary")?);
    let outline = *boundary.first().ok_or_else(|| format!("{cell}: no prBoundary"))?;
    let (width, height) = (outline.width(), outline.height());
    let full = |r: &&Rect| r.x0 <= 0 && r.x1 >= width;

    let pins = rects_of(structure, layer("Metal1.pin")?);
    let vss = pins.iter().filter(full).find(|r| r.y0 < 0 && r.y1 > 0)
        .ok_or_else(|| format!("{cell}: no Metal1 pin rail across y = 0"))?;
    let vdd = pins.iter().filter(full).find(|r| r.y0 < height && r.y1 > height)
        .ok_or_else(|| format!("{cell}: no Metal1 pin rail across the top"))?;
    if vss.height() != vdd.height() || vss.y0 != -vss.y1 || vdd.y0 - height != height - vdd.y1 {
        return Err(format!("{cell}: rails are not centred and equal"));
    }

    let nwell = rects_of(structure, layer("NWell.drawing")?);
    let nwell = nwell.first().ok_or_else(|| format!("{cell}: no NWell"))?;

    let psd = rects_of(structure, layer("pSD.drawing")?);
    let tap_psd = psd.iter().find(|r| r.y0 < 0 && r.y1 > 0).ok_or_else(|| format!("{cell}: no pSD over the VSS tap"))?;
    let pmos_psd = psd.iter().find(|r| r.y0 > 0).ok_or_else(|| format!("{cell}: no pSD over the PMOS"))?;

    let activ = rects_of(structure, layer("Activ.drawing")?);
    let tap = activ.iter().filter(full).find(|r| r.y0 < 0 && r.y1 > 0)
        .ok_or_else(|| format!("{cell}: no tap Activ across y = 0"))?;

    let mut contacts: Vec<Coord> = rects_of(structure, layer("Cont.drawing")?)
        .iter()
        .filter(|r| r.y0 < 0 && r.y1 > 0)
        .map(|r| r.x0)
        .collect();
    contacts.sort();
    contacts.dedup();
    if contacts.len() < 2 {
        return Err(format!("{cell}: fewer than two tap contacts"));
    }
    let pitch = contacts[1] - contacts[0];
    if contacts.windows(2).any(|w| w[1] - w[0] != pitch) {
        return Err(format!("{cell}: tap contacts are not evenly spaced"));
    }

    Ok(RowTemplate {
        height,
        site_width,
        rail_width: vss.height(),
        nwell_bottom: nwell.y0,
        nwell_top: nwell.y1,
        nwell_overhang: -nwell.x0,
        psd_bottom: pmos_psd.y0,
        psd_top: pmos_psd.y1,
        psd_overhang: -pmos_psd.x0,
        tap_psd_half_height: tap_psd.y1,
        tap_psd_overhang: -tap_psd.x0,
        tap_half_height: tap.y1,
        tap_contact_pitch: pitch,
        tap_contact_offset: contacts[0],
    })
}

// ------------------------------------------------------------------------------
// Tech
// ------------------------------------------------------------------------------

impl Tech {
    pub fn pdk_dir() -> Result<PathBuf, String> {
        let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
        Ok(Path::new(&root).join(KIT))
    }

    pub fn load(root: &Path) -> Result<Tech, String> {
        if !root.is_dir() {
            return Err(format!("kit folder {} does not exist", root.display()));
        }
        let rules = parse_rules(&read(root, RULES_FILE)?, RULES_FILE)?;
        let mut layers = parse_layer_properties(&read(root, LAYER_PROPERTIES_FILE)?, LAYER_PROPERTIES_FILE)?;
        for (name, layer) in parse_map(&read(root, MAP_FILE)?, MAP_FILE)? {
            match layers.get(&name) {
                Some(known) if *known != layer => {
                    return Err(format!("{MAP_FILE}: {name} is {layer}, but {LAYER_PROPERTIES_FILE} says {known}"))
                }
                _ => {
                    layers.insert(name, layer);
                }
            }
        }
        let (site_width, site_height) = parse_site(&read(root, CELL_LEF_FILE)?, CELL_LEF_FILE)?;

        let gds_path = root.join(CELL_GDS_FILE);
        let library = gds21::GdsLibrary::open(&gds_path)
            .map_err(|e| format!("kit file {}: {e:?}", gds_path.display()))?;
        let structure = library
            .structs
            .iter()
            .find(|s| s.name == TEMPLATE_CELL)
            .ok_or_else(|| format!("kit file {}: no cell {TEMPLATE_CELL}", gds_path.display()))?;
        let row = measure_row(structure, &layers, site_width)?;
        if row.height != site_height {
            return Err(format!("{TEMPLATE_CELL} is {} nm high, CoreSite {} nm", row.height, site_height));
        }
        Ok(Tech { root: root.to_path_buf(), rules, layers, row })
    }

    /// A rule value of the deck, in nm.
    pub fn nm(&self, key: &str) -> Coord {
        um_to_nm(*self.rules.get(key).unwrap_or_else(|| panic!("rule {key} is not in {RULES_FILE}")))
    }

    pub fn rule(&self, key: &str) -> Result<Coord, String> {
        self.rules.get(key).map(|v| um_to_nm(*v)).ok_or_else(|| format!("rule {key} is not in {RULES_FILE}"))
    }

    pub fn layer(&self, name: &str) -> Layer {
        *self.layers.get(name).unwrap_or_else(|| panic!("layer {name} is not in {LAYER_PROPERTIES_FILE}"))
    }

    pub fn grid(&self) -> Coord {
        self.nm("grid")
    }

    /// Routing tracks of `layer` from the kit's technology LEF.
    pub fn tracks(&self, layer: &str) -> Result<Tracks, String> {
        parse_tracks(&read(&self.root, TECH_LEF_FILE)?, layer, TECH_LEF_FILE)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rules_must_hold_numbers() {
        assert!(parse_rules("{\"drc_rules\": {\"M1_a\": 0.16}}", "t").unwrap()["M1_a"] == 0.16);
        assert!(parse_rules("{\"drc_rules\": {}}", "t").is_err());
        assert!(parse_rules("{\"other\": 1}", "t").is_err());
        assert!(parse_rules("{\"drc_rules\": {", "t").is_err());
    }

    #[test]
    fn map_lines_are_read_or_refused() {
        let map = parse_map("Metal1 NET,SPNET,PIN,LEFPIN,VIA 8 0\nNAME Metal1/PIN 8 25\n", "t").unwrap();
        assert_eq!(map["Metal1.drawing"], Layer::new(8, 0));
        assert_eq!(map["Metal1.text"], Layer::new(8, 25));
        assert!(parse_map("Metal1 NET 8\n", "t").is_err());
        assert!(parse_map("Metal1 NET x 0\n", "t").is_err());
    }

    #[test]
    fn layer_properties_pair_name_and_source() {
        let text = "<properties>\n<name>Activ.drawing</name>\n<source>1/0@1</source>\n</properties>\n";
        assert_eq!(parse_layer_properties(text, "t").unwrap()["Activ.drawing"], Layer::new(1, 0));
        assert!(parse_layer_properties("<properties></properties>", "t").is_err());
    }

    #[test]
    fn site_size_is_read() {
        let lef = "SITE  CoreSite\n    CLASS CORE ;\n    SIZE 0.48 BY 3.78 ;\nEND  CoreSite\n";
        assert_eq!(parse_site(lef, "t").unwrap(), (480, 3780));
        assert!(parse_site("SITE  CoreSite\n SIZE 0.48 3.78 ;\nEND CoreSite", "t").is_err());
        assert!(parse_site("", "t").is_err());
    }

    #[test]
    fn tracks_are_read_from_the_layer_section() {
        let lef = "LAYER Cont\n  PITCH 0.1 ;\nEND Cont\n\nLAYER Metal1\n  TYPE ROUTING ;\n  PITCH\t\t0.42 ;\n  OFFSET\t0.0 ;\nEND Metal1\n";
        let tracks = parse_tracks(lef, "Metal1", "t").unwrap();
        assert_eq!(tracks, Tracks { pitch: 420, offset: 0 });
        assert_eq!(tracks.at_or_above(1680), 1680);
        assert_eq!(tracks.at_or_above(1681), 2100);
        assert_eq!(tracks.at_or_above(-10), 0);
        assert!(parse_tracks(lef, "Metal2", "t").unwrap_err().contains("no LAYER Metal2"));
        assert!(parse_tracks("LAYER Metal1\n  OFFSET 0 ;\nEND Metal1\n", "Metal1", "t").unwrap_err().contains("PITCH"));
        assert!(parse_tracks("LAYER Metal1\n  PITCH x ;\nEND Metal1\n", "Metal1", "t").is_err());
    }

    fn scratch_kit(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("crest-kit-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(dir.join("libs.tech/klayout/tech/drc/rule_decks")).unwrap();
        dir
    }

    #[test]
    fn missing_kit_file_is_named() {
        let dir = scratch_kit("missing");
        std::fs::write(dir.join(RULES_FILE), "{\"drc_rules\": {\"grid\": 0.005}}").unwrap();
        let error = Tech::load(&dir).unwrap_err();
        assert!(error.contains(LAYER_PROPERTIES_FILE), "{error}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn garbled_kit_file_is_named() {
        let dir = scratch_kit("garbled");
        std::fs::write(dir.join(RULES_FILE), "{\"drc_rules\": [").unwrap();
        let error = Tech::load(&dir).unwrap_err();
        assert!(error.contains(RULES_FILE), "{error}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn installed_kit_gives_a_consistent_row() {
        let tech = Tech::load(&Tech::pdk_dir().unwrap()).unwrap();
        let row = &tech.row;
        assert!(row.rail_width > 0 && row.rail_width < row.height / 4);
        assert!(row.nwell_bottom < row.psd_bottom && row.psd_top < row.height);
        assert!(row.nwell_top > row.height && row.nwell_overhang > 0);
        assert!(row.tap_half_height < row.tap_psd_half_height);
        assert!(tech.nm("Cnt_a") > 0 && tech.rule("nosuchrule").is_err());
        assert_eq!(tech.tracks("Metal1").unwrap().pitch * 9, row.height);
    }

    #[test]
    fn template_without_rails_is_refused() {
        let tech = Tech::load(&Tech::pdk_dir().unwrap()).unwrap();
        let mut structure = gds21::GdsStruct::new("bare");
        let boundary = tech.layer("prBoundary.boundary");
        let corners = [(0, 0), (0, 3780), (480, 3780), (480, 0), (0, 0)];
        structure.elems.push(gds21::GdsElement::GdsBoundary(gds21::GdsBoundary {
            layer: boundary.layer,
            datatype: boundary.datatype,
            xy: corners.iter().map(|&(x, y)| gds21::GdsPoint::new(x, y)).collect(),
            ..Default::default()
        }));
        let error = measure_row(&structure, &tech.layers, 480).unwrap_err();
        assert!(error.contains("rail"), "{error}");
    }

    #[test]
    fn missing_kit_names_the_folder() {
        let error = Tech::load(Path::new("/nonexistent/nokit")).unwrap_err();
        assert!(error.contains("/nonexistent/nokit"), "{error}");
    }
}
