// ==============================================================================
// wave.rs  ngspice wrdata tables and waveform measures
// ==============================================================================

use std::path::Path;

/// Columns of one wrdata file written with wr_singlescale and wr_vecnames.
#[derive(Clone, Debug, PartialEq)]
pub struct Wave {
    pub names: Vec<String>,
    pub time: Vec<f64>,
    pub columns: Vec<Vec<f64>>,
}

impl Wave {
    pub fn read(path: &Path) -> Result<Wave, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
        Wave::parse(&text).map_err(|e| format!("{}: {e}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Wave, String> {
        let mut lines = text.lines().filter(|l| !l.trim().is_empty());
        let header: Vec<String> = lines.next().ok_or("empty wrdata file")?.split_whitespace().map(str::to_string).collect();
        if header.first().map(String::as_str) != Some("time") || header.len() < 2 {
            return Err(format!("wrdata header does not start with time: {:?}", header.join(" ")));
        }
        let names = header[1..].to_vec();
        let mut time = Vec::new();
        let mut columns = vec![Vec::new(); names.len()];
        for (number, line) in lines.enumerate() {
            let values: Vec<f64> = line
                .split_whitespace()
                .map(|w| w.parse::<f64>().map_err(|_| format!("row {}: '{w}' is not a number", number + 1)))
                .collect::<Result<_, _>>()?;
            if values.len() != header.len() {
                return Err(format!("row {}: {} values for {} columns", number + 1, values.len(), header.len()));
            }
            if values.iter().any(|v| !v.is_finite()) {
                return Err(format!("row {}: a value is not finite", number + 1));
            }
            if time.last().is_some_and(|&t| values[0] < t) {
                return Err(format!("row {}: time runs backwards", number + 1));
            }
            time.push(values[0]);
            for (column, value) in columns.iter_mut().zip(&values[1..]) {
                column.push(*value);
            }
        }
        if time.len() < 2 {
            return Err("fewer than two time points".into());
        }
        Ok(Wave { names, time, columns })
    }

    pub fn column(&self, name: &str) -> Result<&[f64], String> {
        self.names
            .iter()
            .position(|n| n.eq_ignore_ascii_case(name))
            .map(|i| self.columns[i].as_slice())
            .ok_or_else(|| format!("no vector {name} in the wrdata file"))
    }

    pub fn end(&self) -> f64 {
        *self.time.last().unwrap()
    }

    /// Linear interpolation of a column at time `t`, clamped to the ends.
    pub fn at(&self, name: &str, t: f64) -> Result<f64, String> {
        let values = self.column(name)?;
        let i = self.time.partition_point(|&x| x <= t);
        if i == 0 {
            return Ok(values[0]);
        }
        if i >= self.time.len() {
            return Ok(*values.last().unwrap());
        }
        let (t0, t1) = (self.time[i - 1], self.time[i]);
        let share = if t1 > t0 { (t - t0) / (t1 - t0) } else { 0.0 };
        Ok(values[i - 1] + share * (values[i] - values[i - 1]))
    }

    /// First time after `after` at which a column crosses `level` in the given direction.
    pub fn crossing(&self, name: &str, level: f64, rising: bool, after: f64) -> Result<Option<f64>, String> {
        let values = self.column(name)?;
        for i in 1..self.time.len() {
            if self.time[i] <= after {
                continue;
            }
            let (a, b) = (values[i - 1], values[i]);
            let crossed = if rising { a < level && b >= level } else { a > level && b <= level };
            if crossed {
                let (t0, t1) = (self.time[i - 1], self.time[i]);
                let t = t0 + (level - a) / (b - a) * (t1 - t0);
                if t >= after {
                    return Ok(Some(t));
                }
            }
        }
        Ok(None)
    }

    /// Trapezoidal integral of a column from `from` to `to`.
    pub fn integral(&self, name: &str, from: f64, to: f64) -> Result<f64, String> {
        if to < from {
            return Err(format!("integral from {from} to an earlier time {to}"));
        }
        if from < self.time[0] || to > self.end() {
            return Err(format!("integral from {from} to {to} runs past the simulated {} to {}", self.time[0], self.end()));
        }
        let values = self.column(name)?;
        let mut sum = 0.0;
        let mut previous = (from, self.at(name, from)?);
        for (i, &t) in self.time.iter().enumerate() {
            if t <= from {
                continue;
            }
            if t >= to {
                break;
            }
            sum += 0.5 * (previous.1 + values[i]) * (t - previous.0);
            previous = (t, values[i]);
        }
        let last = self.at(name, to)?;
        sum += 0.5 * (previous.1 + last) * (to - previous.0);
        Ok(sum)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const RAMP: &str = " time v(a) i(vvdd)\n 0 0 -1e-6\n 1e-9 0 -1e-6\n 2e-9 1 -3e-6\n 3e-9 1 -1e-6\n";

    #[test]
    fn reads_a_table() {
        let wave = Wave::parse(RAMP).unwrap();
        assert_eq!(wave.names, ["v(a)", "i(vvdd)"]);
        assert_eq!(wave.time.len(), 4);
        assert_eq!(wave.column("V(A)").unwrap()[2], 1.0);
    }

    #[test]
    fn crossings_interpolate_in_both_directions() {
        let wave = Wave::parse(" time v(y)\n 0 0\n 1e-9 1\n 2e-9 1\n 3e-9 0\n").unwrap();
        let rise = wave.crossing("v(y)", 0.5, true, 0.0).unwrap().unwrap();
        assert!((rise - 0.5e-9).abs() < 1e-15);
        let fall = wave.crossing("v(y)", 0.2, false, 0.0).unwrap().unwrap();
        assert!((fall - 2.8e-9).abs() < 1e-15);
        assert_eq!(wave.crossing("v(y)", 0.5, true, 1.5e-9).unwrap(), None);
        assert_eq!(wave.crossing("v(y)", 1.5, true, 0.0).unwrap(), None);
    }

    #[test]
    fn integral_matches_the_trapezoids() {
        let wave = Wave::parse(RAMP).unwrap();
        let whole = wave.integral("i(vvdd)", 0.0, 3e-9).unwrap();
        assert!((whole - -5e-15).abs() < 1e-21, "{whole}");
        let part = wave.integral("i(vvdd)", 1.5e-9, 2.5e-9).unwrap();
        assert!((part - -2.5e-15).abs() < 1e-21, "{part}");
        assert!(wave.integral("i(vvdd)", 0.0, 4e-9).is_err());
        assert!(wave.integral("i(vvdd)", 2e-9, 1e-9).is_err());
    }

    #[test]
    fn garbled_tables_fail() {
        assert!(Wave::parse("").is_err());
        assert!(Wave::parse(" v(a) time\n 0 0\n 1 1\n").is_err());
        assert!(Wave::parse(" time v(a)\n 0 0\n 1e-9\n").is_err());
        assert!(Wave::parse(" time v(a)\n 0 0\n 1e-9 x\n").is_err());
        assert!(Wave::parse(" time v(a)\n 0 0\n 1e-9 nan\n").is_err());
        assert!(Wave::parse(" time v(a)\n 1e-9 0\n 0 1\n").is_err());
        assert!(Wave::parse(" time v(a)\n 0 0\n").is_err());
        assert!(Wave::parse(RAMP).unwrap().column("v(b)").is_err());
    }

    #[test]
    fn a_missing_file_fails() {
        assert!(Wave::read(Path::new("/nonexistent/point.txt")).is_err());
    }
}
