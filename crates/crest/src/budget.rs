// ==============================================================================
// budget.rs  CPU time of the strike benches against their budget
// ==============================================================================

use std::collections::BTreeMap;
use std::path::Path;

use crate::args::options;

/// CPU minutes of the paper, rails, inject and transparent benches at both
/// corners from both starts (architecture, section 9).
pub const BUDGET_MINUTES: f64 = 45.0;

/// Benches whose command prints its own runs and CPU time.
pub const BENCHES: [&str; 3] = ["paper", "rails", "inject"];

/// Runs and CPU seconds of the one line "N runs, X s of CPU" of a command log.
pub fn cpu_line(log: &str) -> Result<(usize, f64), String> {
    let mut found = Vec::new();
    for line in log.lines() {
        let Some(end) = line.find(" s of CPU") else { continue };
        let words: Vec<&str> = line[..end].split_whitespace().collect();
        let [.., runs, word, seconds] = words.as_slice() else {
            return Err(format!("unread CPU line '{}'", line.trim()));
        };
        if *word != "runs," {
            return Err(format!("unread CPU line '{}'", line.trim()));
        }
        let runs: usize = runs.parse().map_err(|_| format!("no run count in '{}'", line.trim()))?;
        let seconds: f64 = seconds.parse().map_err(|_| format!("no CPU time in '{}'", line.trim()))?;
        if !(seconds.is_finite() && seconds >= 0.0) {
            return Err(format!("CPU time {seconds} in '{}'", line.trim()));
        }
        found.push((runs, seconds));
    }
    match found.as_slice() {
        [one] => Ok(*one),
        [] => Err("no line 'N runs, X s of CPU'".into()),
        _ => Err(format!("{} lines 'N runs, X s of CPU', not one", found.len())),
    }
}

/// Whether `minutes` stays within the budget, with the budget's own value inside.
pub fn within(minutes: f64) -> bool {
    minutes <= BUDGET_MINUTES
}

/// crest budget --logs DIR: DIR/BENCH/CORNER/command.log of every bench, as
/// signoff leaves them.
pub fn run(args: &[String]) -> Result<(), String> {
    let found = options(args, &["--logs"])?;
    let logs = Path::new(found.get("--logs").ok_or("crest budget needs --logs DIR")?);
    let mut per_corner: BTreeMap<String, f64> = BTreeMap::new();
    for bench in BENCHES {
        let folder = logs.join(bench);
        let entries = std::fs::read_dir(&folder).map_err(|e| format!("{}: {e}", folder.display()))?;
        let mut corners: Vec<String> = entries.filter_map(|e| e.ok()).filter(|e| e.path().is_dir()).map(|e| e.file_name().to_string_lossy().into_owned()).collect();
        corners.sort();
        if corners.is_empty() {
            return Err(format!("{}: no corner ran", folder.display()));
        }
        for corner in corners {
            let path = folder.join(&corner).join("command.log");
            let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
            let (runs, seconds) = cpu_line(&text).map_err(|e| format!("{}: {e}", path.display()))?;
            println!("  {bench:<8} {corner:<16} {runs:>6} runs {:>8.2} CPU min", seconds / 60.0);
            *per_corner.entry(corner).or_default() += seconds / 60.0;
        }
    }
    let total: f64 = per_corner.values().sum();
    for (corner, minutes) in &per_corner {
        println!("  strike benches at {corner:<16} {minutes:>8.2} CPU min");
    }
    let verdict = if within(total) { "within" } else { "OVER" };
    println!("strike benches {total:.2} CPU min at both corners, {verdict} the budget of {BUDGET_MINUTES:.0} (transparent bench not counted)");
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn each_bench_line_is_read() {
        assert_eq!(cpu_line("paper bench of crt_tnul_x1 at typ, stored 0, 8 runs, 7.2 s of CPU\nn2n3n4 = 0\n").unwrap(), (8, 7.2));
        assert_eq!(cpu_line("rails bench at slow, vdd 1.08 V, 8 cases, 12 runs, 10.5 s of CPU\n").unwrap(), (12, 10.5));
        assert_eq!(cpu_line("  2251 runs, 1012.4 s of CPU (16.87 CPU min) at typ_1p20V_25C\n").unwrap(), (2251, 1012.4));
    }

    #[test]
    fn a_missing_doubled_or_garbled_line_fails() {
        assert!(cpu_line("singles_long_pct = 100\n").is_err());
        assert!(cpu_line("8 runs, 7.2 s of CPU\n8 runs, 7.2 s of CPU\n").is_err());
        assert!(cpu_line("eight runs, 7.2 s of CPU\n").is_err());
        assert!(cpu_line("8 runs, many s of CPU\n").is_err());
        assert!(cpu_line("8 cases 7.2 s of CPU\n").is_err());
        assert!(cpu_line("8 runs, -1 s of CPU\n").is_err());
        assert!(cpu_line("s of CPU\n").is_err());
    }

    #[test]
    fn budget_holds_up_to_its_own_value() {
        assert!(within(44.99));
        assert!(within(45.0));
        assert!(!within(45.01));
    }

    #[test]
    fn a_missing_log_fails() {
        let dir = std::env::temp_dir().join(format!("crest-budget-{}", std::process::id()));
        std::fs::create_dir_all(dir.join("paper/typ")).unwrap();
        std::fs::write(dir.join("paper/typ/command.log"), "8 runs, 7.2 s of CPU\n").unwrap();
        let error = run(&["--logs".into(), dir.display().to_string()]).unwrap_err();
        assert!(error.contains("rails"), "{error}");
        std::fs::remove_dir_all(&dir).unwrap();
        assert!(run(&[]).is_err());
    }
}
