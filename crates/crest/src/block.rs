// ==============================================================================
// block.rs  placement report of the routed block
// ==============================================================================

use std::collections::BTreeMap;
use std::fmt::Write;

/// One placed instance, as flow/routed/placement.tcl writes it.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub master: String,
    pub orient: String,
    pub width: f64,
    pub height: f64,
    pub class: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Placement {
    pub core: [f64; 4],
    pub instances: Vec<Instance>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    Crest,
    KitLogic,
    Fill,
}

/// Instance counts of one crest cell in upright and flipped rows.
#[derive(Debug, Default, Clone, Copy, PartialEq, Eq)]
pub struct Flips {
    pub upright: usize,
    pub flipped: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Summary {
    pub core_area: f64,
    pub count: BTreeMap<Kind, usize>,
    pub area: BTreeMap<Kind, f64>,
    pub utilisation: f64,
    pub flips: BTreeMap<String, Flips>,
}

fn number(text: &str, line: usize, what: &str) -> Result<f64, String> {
    text.parse::<f64>()
        .ok()
        .filter(|v| v.is_finite() && *v >= 0.0)
        .ok_or_else(|| format!("line {line}: {what} '{text}' is not a size in um"))
}

pub fn parse(text: &str) -> Result<Placement, String> {
    let mut core = None;
    let mut instances = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let fields: Vec<&str> = raw.split_whitespace().collect();
        match fields.as_slice() {
            [] => {}
            ["core", x0, y0, x1, y1] => {
                if core.is_some() {
                    return Err(format!("line {line}: a second core line"));
                }
                core = Some([
                    number(x0, line, "core x")?,
                    number(y0, line, "core y")?,
                    number(x1, line, "core x")?,
                    number(y1, line, "core y")?,
                ]);
            }
            ["inst", name, master, orient, width, height, class] => {
                if !["R0", "MX", "MY", "R180"].contains(orient) {
                    return Err(format!("line {line}: {name} has orientation {orient}, which no row gives"));
                }
                instances.push(Instance {
                    name: name.to_string(),
                    master: master.to_string(),
                    orient: orient.to_string(),
                    width: number(width, line, "width")?,
                    height: number(height, line, "height")?,
                    class: class.to_string(),
                });
            }
            _ => return Err(format!("line {line}: cannot read '{raw}'")),
        }
    }
    let core = core.ok_or("no core line")?;
    if core[2] <= core[0] || core[3] <= core[1] {
        return Err(format!("the core {core:?} has no area"));
    }
    if instances.is_empty() {
        return Err("no instance lines".to_string());
    }
    Ok(Placement { core, instances })
}

fn kind(instance: &Instance) -> Result<Kind, String> {
    match instance.class.as_str() {
        "CORE_SPACER" => Ok(Kind::Fill),
        class if class == "CORE" || class.starts_with("CORE_") => {
            if instance.master.starts_with("crt_") {
                Ok(Kind::Crest)
            } else {
                Ok(Kind::KitLogic)
            }
        }
        class => Err(format!("{} is a {class} ({}), not a row cell", instance.name, instance.master)),
    }
}

pub fn summarise(placement: &Placement) -> Result<Summary, String> {
    let [x0, y0, x1, y1] = placement.core;
    let core_area = (x1 - x0) * (y1 - y0);
    let mut count = BTreeMap::new();
    let mut area = BTreeMap::new();
    let mut flips: BTreeMap<String, Flips> = BTreeMap::new();
    for instance in &placement.instances {
        let kind = kind(instance)?;
        *count.entry(kind).or_insert(0) += 1;
        *area.entry(kind).or_insert(0.0) += instance.width * instance.height;
        if kind == Kind::Crest {
            let entry = flips.entry(instance.master.clone()).or_default();
            match instance.orient.as_str() {
                "R0" | "MY" => entry.upright += 1,
                _ => entry.flipped += 1,
            }
        }
    }
    let used = area.get(&Kind::Crest).unwrap_or(&0.0) + area.get(&Kind::KitLogic).unwrap_or(&0.0);
    Ok(Summary { core_area, count, area, utilisation: used / core_area, flips })
}

/// Every listed cell in both flips, and the utilisation at least `minimum`.
pub fn judge(summary: &Summary, cells: &[&str], minimum: f64) -> Vec<String> {
    let mut faults = Vec::new();
    for cell in cells {
        match summary.flips.get(*cell) {
            None => faults.push(format!("{cell} is not in the block")),
            Some(flips) if flips.upright == 0 || flips.flipped == 0 => faults.push(format!(
                "{cell} is placed {} times upright and {} times flipped, not in both flips",
                flips.upright, flips.flipped
            )),
            Some(_) => {}
        }
    }
    if summary.utilisation < minimum {
        faults.push(format!("utilisation {:.3} is below {minimum:.2}", summary.utilisation));
    }
    faults
}

/// OpenROAD's own figures from report_design_area: area in um2 and utilisation in %.
pub fn design_area(log: &str) -> Result<(f64, f64), String> {
    let lines: Vec<&str> = log.lines().filter(|l| l.starts_with("Design area ")).collect();
    let [line] = lines.as_slice() else {
        return Err(format!("{} 'Design area' lines, not one", lines.len()));
    };
    let fields: Vec<&str> = line.split_whitespace().collect();
    let parsed = match fields.as_slice() {
        ["Design", "area", area, "um^2", percent, "utilization."] => {
            percent.strip_suffix('%').and_then(|p| Some((area.parse().ok()?, p.parse().ok()?)))
        }
        _ => None,
    };
    parsed.ok_or_else(|| format!("cannot read '{line}'"))
}

/// The used area and utilisation against OpenROAD's, which it rounds to 1 um2 and 1 %.
pub fn compare_design_area(summary: &Summary, area: f64, percent: f64) -> Result<(), String> {
    let used = summary.utilisation * summary.core_area;
    if (used - area).abs() > 1.0 {
        return Err(format!("used area {used:.1} um2 differs from OpenROAD's {area} um2"));
    }
    if (100.0 * summary.utilisation - percent).abs() > 1.0 {
        return Err(format!("utilisation {:.1}% differs from OpenROAD's {percent}%", 100.0 * summary.utilisation));
    }
    Ok(())
}

pub fn report(summary: &Summary, minimum: f64) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "{:<12} {:>9} {:>11}", "cells", "instances", "area (um2)");
    for (kind, label) in [(Kind::Crest, "crest"), (Kind::KitLogic, "kit logic"), (Kind::Fill, "kit fill")] {
        let _ = writeln!(
            text,
            "{label:<12} {:>9} {:>11.1}",
            summary.count.get(&kind).unwrap_or(&0),
            summary.area.get(&kind).unwrap_or(&0.0)
        );
    }
    let _ = writeln!(text, "{:<12} {:>9} {:>11.1}", "core", "", summary.core_area);
    let _ = writeln!(text, "utilisation  {:.3} (at least {minimum:.2})", summary.utilisation);
    let _ = writeln!(text, "{:<12} {:>9} {:>9}", "crest cell", "upright", "flipped");
    for (cell, flips) in &summary.flips {
        let _ = writeln!(text, "{cell:<12} {:>9} {:>9}", flips.upright, flips.flipped);
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    const CELLS: [&str; 2] = ["crt_ce2_x1", "crt_rdz_x2"];

    // 10 x 10 um core; crest and kit logic fill `used` um2 of it
    fn table(used_kit: f64, ce2_orients: &[&str]) -> String {
        let mut text = String::from("core 0 0 10 10\n");
        for (i, orient) in ce2_orients.iter().enumerate() {
            text += &format!("inst vote{i} crt_ce2_x1 {orient} 1 10 CORE\n");
        }
        text += "inst drive0 crt_rdz_x2 R0 1 10 CORE\ninst drive1 crt_rdz_x2 MX 1 10 CORE\n";
        text += &format!("inst logic sg13g2_dfrbpq_1 R0 {used_kit} 1 CORE\n");
        text += "inst tie sg13g2_tiehi MX 0 1 CORE_TIEHIGH\n";
        text += "inst gap sg13g2_fill_2 R0 2 10 CORE_SPACER\n";
        text
    }

    fn faults(text: &str, minimum: f64) -> Vec<String> {
        judge(&summarise(&parse(text).unwrap()).unwrap(), &CELLS, minimum)
    }

    #[test]
    fn counts_classes_and_utilisation() {
        let summary = summarise(&parse(&table(20.0, &["R0", "MX"])).unwrap()).unwrap();
        assert_eq!(summary.count[&Kind::Crest], 4);
        assert_eq!(summary.count[&Kind::KitLogic], 2);
        assert_eq!(summary.count[&Kind::Fill], 1);
        assert!((summary.utilisation - 0.60).abs() < 1e-9);
        assert_eq!(summary.flips["crt_ce2_x1"], Flips { upright: 1, flipped: 1 });
    }

    #[test]
    fn utilisation_just_below_the_minimum_fails() {
        assert!(faults(&table(20.0, &["R0", "MX"]), 0.60).is_empty());
        let below = faults(&table(19.9, &["R0", "MX"]), 0.60);
        assert_eq!(below.len(), 1);
        assert!(below[0].contains("utilisation 0.599"));
    }

    #[test]
    fn a_cell_in_one_flip_fails_either_way() {
        for orients in [["R0", "MY"], ["MX", "R180"]] {
            let found = faults(&table(30.0, &orients), 0.60);
            assert_eq!(found.len(), 1, "{orients:?}");
            assert!(found[0].contains("crt_ce2_x1"));
        }
        assert!(faults(&table(30.0, &["MY", "R180"]), 0.60).is_empty());
    }

    #[test]
    fn a_missing_cell_fails() {
        let found = faults(&table(40.0, &[]), 0.60);
        assert_eq!(found, vec!["crt_ce2_x1 is not in the block".to_string()]);
    }

    #[test]
    fn design_area_agrees_within_rounding() {
        // used 60 um2 of 100
        let summary = summarise(&parse(&table(20.0, &["R0", "MX"])).unwrap()).unwrap();
        let log = |area: &str, percent: &str| format!("x\nDesign area {area} um^2 {percent}% utilization.\ny\n");
        let (area, percent) = design_area(&log("60", "60")).unwrap();
        assert!(compare_design_area(&summary, area, percent).is_ok());
        for (area, percent) in [("61", "60"), ("59", "60"), ("60", "59"), ("60", "61")] {
            let (a, p) = design_area(&log(area, percent)).unwrap();
            assert!(compare_design_area(&summary, a, p).is_ok(), "{area} {percent}");
        }
        for (area, percent) in [("61.1", "60"), ("58.9", "60"), ("60", "61.1"), ("60", "58.9"), ("120", "120")] {
            let (a, p) = design_area(&log(area, percent)).unwrap();
            assert!(compare_design_area(&summary, a, p).is_err(), "{area} {percent}");
        }
    }

    #[test]
    fn design_area_log_must_have_one_readable_line() {
        assert!(design_area("").is_err());
        assert!(design_area("Design area 60 um^2 60% utilization.\nDesign area 61 um^2 61% utilization.\n").is_err());
        assert!(design_area("Design area sixty um^2 60% utilization.\n").unwrap_err().contains("cannot read"));
        assert!(design_area("Design area 60 um^2 60 utilization.\n").is_err());
    }

    #[test]
    fn garbled_or_missing_input_fails() {
        let good = table(20.0, &["R0", "MX"]);
        assert!(parse("").is_err());
        assert!(parse("core 0 0 10 10\n").is_err());
        assert!(parse(&good.replace("core 0 0 10 10\n", "")).unwrap_err().contains("no core"));
        assert!(parse(&good.replace("core 0 0 10 10", "core 0 0 0 10")).is_err());
        assert!(parse(&format!("{good}core 0 0 10 10\n")).unwrap_err().contains("second core"));
        assert!(parse(&good.replace("R0 1 10", "R0 one 10")).unwrap_err().contains("'one'"));
        assert!(parse(&good.replace("R0 1 10", "R0 -1 10")).is_err());
        assert!(parse(&good.replace("MX 1 10 CORE", "R90 1 10 CORE")).unwrap_err().contains("R90"));
        assert!(parse(&format!("{good}inst half crt_ce2_x1 R0 1\n")).unwrap_err().contains("cannot read"));
        let block = format!("{good}inst ram sram_1k R0 10 10 BLOCK\n");
        assert!(summarise(&parse(&block).unwrap()).unwrap_err().contains("BLOCK"));
    }
}
