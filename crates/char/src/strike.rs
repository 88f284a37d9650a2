// ==============================================================================
// strike.rs  double-exponential charge injection and charge searches
// ==============================================================================

/// Sense of the collected charge at a struck node.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Polarity {
    /// a node at 1 with NMOS diffusion, pulled down by collected electrons
    Down,
    /// a node at 0 with PMOS diffusion, pulled up by collected holes
    Up,
}

// ------------------------------------------------------------------------------
// Pulse shapes
// ------------------------------------------------------------------------------

/// Time constants of the collected current,
/// I(t) = Q / (tf - tr) * (exp(-t / tf) - exp(-t / tr)).
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Shape {
    /// tr 50 ps and tf 200 ps, from "A novel radiation hardened by design latch",
    /// section 4.1
    Long,
    /// tr 0.1 ps and tf 3 ps, from "A Low Area-Overhead and Low Delay Triple-Node-Upset
    /// Self-Recoverable Design Based on Stacked Transistors", section IV, equation (1)
    Short,
}

impl Shape {
    pub const ALL: [Shape; 2] = [Shape::Long, Shape::Short];

    pub fn all() -> impl Iterator<Item = Shape> {
        Self::ALL.into_iter()
    }

    /// Rise time constant tr in s.
    pub fn rise(self) -> f64 {
        match self {
            Shape::Long  => 50e-12,
            Shape::Short => 0.1e-12,
        }
    }

    /// Fall time constant tf in s.
    pub fn fall(self) -> f64 {
        match self {
            Shape::Long  => 200e-12,
            Shape::Short => 3e-12,
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Shape::Long  => "long",
            Shape::Short => "short",
        }
    }
}

/// Collected current in A at `t_since_strike` s after the strike, zero before it.
pub fn current(shape: Shape, charge: f64, t_since_strike: f64) -> f64 {
    if t_since_strike <= 0.0 {
        return 0.0;
    }
    let (rise, fall) = (shape.rise(), shape.fall());
    charge / (fall - rise) * ((-t_since_strike / fall).exp() - (-t_since_strike / rise).exp())
}

/// Largest collected current in A, reached at tr tf / (tf - tr) ln(tf / tr).
pub fn peak(shape: Shape, charge: f64) -> f64 {
    let (rise, fall) = (shape.rise(), shape.fall());
    current(shape, charge, rise * fall / (fall - rise) * (fall / rise).ln())
}

// ------------------------------------------------------------------------------
// Piecewise-linear form
// ------------------------------------------------------------------------------

const LOG_POINTS:  usize = 60;   // log-spaced corners after the start
const FIRST_POINT: f64   = 0.05; // first corner, in rise constants
const LAST_POINT:  f64   = 12.0; // last nonzero corner, in fall constants

/// Corners (time in s, current in A) of the pulse from `start`. The spacing is
/// logarithmic, so every ngspice breakpoint they make is close where the current
/// changes fast, and the currents are scaled so that the trapezoid integral is
/// exactly `charge`.
pub fn pwl(shape: Shape, charge: f64, start: f64) -> Vec<(f64, f64)> {
    let first = FIRST_POINT * shape.rise();
    let last = LAST_POINT * shape.fall();
    let ratio = (last / first).powf(1.0 / (LOG_POINTS - 1) as f64);

    let mut offsets = vec![0.0];
    offsets.extend((0..LOG_POINTS).map(|k| first * ratio.powi(k as i32)));
    offsets.push(last * ratio);
    let times: Vec<f64> = offsets.iter().map(|offset| start + offset).collect();

    // ngspice holds the last value of a PWL for the rest of the run, so the final
    // corner is set to zero to stop the tail adding charge
    let mut unit: Vec<f64> = offsets.iter().map(|&offset| current(shape, 1.0, offset)).collect();
    *unit.last_mut().unwrap() = 0.0;

    let points: Vec<(f64, f64)> = times.into_iter().zip(unit).collect();
    let scale = charge / trapezoid(&points);
    points.into_iter().map(|(time, amps)| (time, amps * scale)).collect()
}

/// Integral of a piecewise-linear waveform over its corners.
pub fn trapezoid(points: &[(f64, f64)]) -> f64 {
    points.windows(2).map(|pair| 0.5 * (pair[1].0 - pair[0].0) * (pair[0].1 + pair[1].1)).sum()
}

/// One ngspice line for a strike on `node`, named `I` followed by `name`. A positive
/// ngspice current flows from the first node through the source to the second, so a
/// Down strike is written from the node to ground and an Up strike the other way.
pub fn source(name: &str, node: &str, polarity: Polarity, shape: Shape, charge: f64, start: f64) -> String {
    let (from, to) = match polarity {
        Polarity::Down => (node, "0"),
        Polarity::Up   => ("0", node),
    };

    // Times carry twelve decimals because the first corners of the short shape are
    // femtoseconds apart and may follow a start many nanoseconds into the run.
    let corners: Vec<String> =
        pwl(shape, charge, start).iter().map(|(time, amps)| format!("{time:.12e} {amps:.6e}")).collect();
    format!("I{name} {from} {to} PWL({})", corners.join(" "))
}

// ------------------------------------------------------------------------------
// Critical charge search
// ------------------------------------------------------------------------------

/// Search bounds and tolerance of the project's critical charges.
pub const LOWEST_CHARGE:    f64 = 0.1e-15;
pub const HIGHEST_CHARGE:   f64 = 2e-12;
pub const CHARGE_TOLERANCE: f64 = 0.02;

/// First step away from a hint, as a factor. Every further step is the square of the
/// one before, so a poor hint costs few runs.
const HINT_STEP: f64 = 1.5;

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Outcome {
    /// least charge seen to flip the node, within the tolerance of one that did not
    Flips(f64),
    /// the node held at the upper bound
    NeverFlips,
    /// the node flipped at the lower bound already
    FlipsAtLow,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Search {
    pub outcome: Outcome,
    pub runs: usize,
}

impl Search {
    pub fn charge(&self) -> Option<f64> {
        match self.outcome {
            Outcome::Flips(charge) => Some(charge),
            _ => None,
        }
    }
}

struct Trials<F> {
    flips: F,
    runs: usize,
    max_runs: usize,
}

impl<F: FnMut(f64) -> Result<bool, String>> Trials<F> {
    fn at(&mut self, charge: f64) -> Result<bool, String> {
        if self.runs >= self.max_runs {
            return Err(format!("no critical charge within {} runs", self.max_runs));
        }
        self.runs += 1;
        (self.flips)(charge).map_err(|e| format!("run {} at {charge:.4e} C: {e}", self.runs))
    }

    fn done(&self, outcome: Outcome) -> Result<Search, String> {
        Ok(Search { outcome, runs: self.runs })
    }
}

/// Bisects on a log scale for the least charge in [low, high] at which `flips` says
/// the node passed half the supply. A hint (the same node's result at the other
/// shape) is bracketed first and costs 7 runs at the project's tolerance when it is
/// within a factor of 1.5, where a search without one costs 11.
pub fn search(
    low: f64,
    high: f64,
    hint: Option<f64>,
    tolerance: f64,
    max_runs: usize,
    flips: impl FnMut(f64) -> Result<bool, String>,
) -> Result<Search, String> {
    if !(low.is_finite() && high.is_finite() && low > 0.0 && low < high) {
        return Err(format!("charge bounds {low:e} to {high:e} C make no search"));
    }
    if !(tolerance.is_finite() && tolerance > 0.0) {
        return Err(format!("charge tolerance {tolerance} must be positive"));
    }
    if let Some(hint) = hint {
        if !(hint.is_finite() && hint > 0.0) {
            return Err(format!("charge hint {hint:e} C must be positive"));
        }
    }
    let mut trials = Trials { flips, runs: 0, max_runs };

    // bracket
    let (mut held, mut flipped) = match hint {
        None => {
            if !trials.at(high)? {
                return trials.done(Outcome::NeverFlips);
            }
            if trials.at(low)? {
                return trials.done(Outcome::FlipsAtLow);
            }
            (low, high)
        }
        Some(hint) => {
            let mut charge = hint.clamp(low, high);
            let mut step = HINT_STEP;
            if trials.at(charge)? {
                loop {
                    if charge <= low {
                        return trials.done(Outcome::FlipsAtLow);
                    }
                    let next = (charge / step).max(low);
                    if !trials.at(next)? {
                        break (next, charge);
                    }
                    charge = next;
                    step *= step;
                }
            } else {
                loop {
                    if charge >= high {
                        return trials.done(Outcome::NeverFlips);
                    }
                    let next = (charge * step).min(high);
                    if trials.at(next)? {
                        break (charge, next);
                    }
                    charge = next;
                    step *= step;
                }
            }
        }
    };

    // bisection
    while flipped > held * (1.0 + tolerance) {
        let middle = (held * flipped).sqrt();
        if trials.at(middle)? {
            flipped = middle;
        } else {
            held = middle;
        }
    }
    trials.done(Outcome::Flips(flipped))
}

#[cfg(test)]
mod tests {
    use super::*;

    const THRESHOLD: f64 = 3.7e-15;

    /// Numbers of a source line after PWL( as (time, current) pairs.
    fn corners(line: &str) -> Vec<(f64, f64)> {
        let inner = line.split_once("PWL(").unwrap().1.strip_suffix(')').unwrap();
        let numbers: Vec<f64> = inner.split_whitespace().map(|n| n.parse().unwrap()).collect();
        assert_eq!(numbers.len() % 2, 0);
        numbers.chunks(2).map(|pair| (pair[0], pair[1])).collect()
    }

    /// A node that flips from THRESHOLD upwards, with the charges it was tried at.
    fn threshold_search(threshold: f64, hint: Option<f64>) -> (Search, Vec<f64>) {
        let mut tried = Vec::new();
        let result = search(LOWEST_CHARGE, HIGHEST_CHARGE, hint, CHARGE_TOLERANCE, 40, |q| {
            tried.push(q);
            Ok(q >= threshold)
        })
        .unwrap();
        (result, tried)
    }

    fn assert_found(result: &Search, threshold: f64) {
        let charge = result.charge().unwrap_or_else(|| panic!("{result:?}"));
        assert!(charge >= threshold && charge <= threshold * (1.0 + CHARGE_TOLERANCE), "{charge:e}");
    }

    // --------------------------------------------------------------------------
    // Shapes and PWL
    // --------------------------------------------------------------------------

    #[test]
    fn shapes_are_named_and_listed() {
        let names: Vec<&str> = Shape::all().map(Shape::name).collect();
        assert_eq!(names, ["long", "short"]);
        assert_eq!(Shape::Short.rise(), 0.1e-12);
        assert_eq!(Shape::Long.fall(), 200e-12);
        assert_eq!(current(Shape::Long, 1e-15, 0.0), 0.0);
        assert_eq!(current(Shape::Long, 1e-15, -1e-12), 0.0);
    }

    #[test]
    fn analytic_current_integrates_to_the_charge() {
        for shape in Shape::all() {
            let step = shape.rise() / 200.0;
            let total: f64 = (1..400_000).map(|k| current(shape, 1e-15, k as f64 * step) * step).sum();
            let tail = 1e-15 * (-400_000.0 * step / shape.fall()).exp();
            assert!(((total + tail) / 1e-15 - 1.0).abs() < 1e-3, "{}: {total:e}", shape.name());
        }
    }

    #[test]
    fn pwl_integral_is_the_charge() {
        for shape in Shape::all() {
            for charge in [0.1e-15, 10e-15, 2e-12] {
                let points = pwl(shape, charge, 1e-9);
                let error = (trapezoid(&points) / charge - 1.0).abs();
                assert!(error < 1e-12, "{} at {charge:e}: {error:e}", shape.name());
            }
        }
    }

    #[test]
    fn pwl_peak_is_near_the_analytic_peak() {
        for shape in Shape::all() {
            let points = pwl(shape, 10e-15, 0.0);
            let highest = points.iter().map(|p| p.1).fold(0.0, f64::max);
            let error = highest / peak(shape, 10e-15) - 1.0;
            assert!(error.abs() < 0.03, "{}: {error:+.4}", shape.name());
            assert!((40..=80).contains(&points.len()), "{} corners", points.len());
        }
    }

    #[test]
    fn pwl_starts_at_zero_and_ends_at_zero_after_twelve_fall_constants() {
        for shape in Shape::all() {
            let points = pwl(shape, 10e-15, 5e-9);
            assert_eq!(points[0], (5e-9, 0.0));
            let (end, amps) = *points.last().unwrap();
            assert_eq!(amps, 0.0);
            assert!(end - 5e-9 > 12.0 * shape.fall());
            assert!(points[points.len() - 2].0 - 5e-9 >= 12.0 * shape.fall() * (1.0 - 1e-9));
        }
    }

    #[test]
    fn pwl_times_increase_strictly() {
        for shape in Shape::all() {
            for start in [0.0, 20e-12, 1e-9, 1e-6] {
                let points = pwl(shape, 10e-15, start);
                assert!(points.windows(2).all(|pair| pair[1].0 > pair[0].0), "{} from {start:e}", shape.name());
            }
        }
    }

    #[test]
    fn printed_corners_keep_their_order_and_charge() {
        for shape in Shape::all() {
            for start in [20e-12, 1e-6] {
                let printed = corners(&source("strike", "q", Polarity::Down, shape, 10e-15, start));
                assert!(printed.windows(2).all(|pair| pair[1].0 > pair[0].0), "{} from {start:e}", shape.name());
                let error = (trapezoid(&printed) / 10e-15 - 1.0).abs();
                assert!(error < 1e-4, "{} from {start:e}: {error:e}", shape.name());
            }
        }
    }

    #[test]
    fn source_node_order_follows_polarity() {
        let down = source("strike", "net7", Polarity::Down, Shape::Short, 10e-15, 1e-9);
        let up = source("strike", "net7", Polarity::Up, Shape::Short, 10e-15, 1e-9);
        assert!(down.starts_with("Istrike net7 0 PWL("), "{down}");
        assert!(up.starts_with("Istrike 0 net7 PWL("), "{up}");
        assert!(!down.contains('\n'));
        assert!(corners(&down).iter().all(|c| c.1 >= 0.0));
        assert_eq!(corners(&down), corners(&up));
    }

    // --------------------------------------------------------------------------
    // Search
    // --------------------------------------------------------------------------

    #[test]
    fn search_without_a_hint_finds_the_threshold() {
        let (result, tried) = threshold_search(THRESHOLD, None);
        assert_found(&result, THRESHOLD);
        assert_eq!(result.runs, 11);
        assert_eq!(tried[..2], [HIGHEST_CHARGE, LOWEST_CHARGE]);
    }

    #[test]
    fn search_from_hints_on_either_side_finds_the_threshold() {
        for factor in [1e-3, 0.1, 0.5, 0.9, 1.0, 1.1, 2.0, 10.0, 1e3] {
            let (result, tried) = threshold_search(THRESHOLD, Some(THRESHOLD * factor));
            assert_found(&result, THRESHOLD);
            assert!(tried.iter().all(|&q| (LOWEST_CHARGE..=HIGHEST_CHARGE).contains(&q)), "{factor}");
        }
    }

    #[test]
    fn hint_within_a_factor_of_one_and_a_half_takes_seven_runs() {
        for factor in [1.0 / 1.49, 1.0 / 1.2, 1.0, 1.2, 1.49] {
            let (result, _) = threshold_search(THRESHOLD, Some(THRESHOLD * factor));
            assert_found(&result, THRESHOLD);
            assert_eq!(result.runs, 7, "hint at {factor} times the threshold");
        }
    }

    #[test]
    fn hint_outside_the_bounds_is_held_inside_them() {
        let (result, tried) = threshold_search(THRESHOLD, Some(1.0));
        assert_found(&result, THRESHOLD);
        assert_eq!(tried[0], HIGHEST_CHARGE);
        let (result, tried) = threshold_search(THRESHOLD, Some(1e-20));
        assert_found(&result, THRESHOLD);
        assert_eq!(tried[0], LOWEST_CHARGE);
    }

    #[test]
    fn threshold_above_high_never_flips() {
        for hint in [None, Some(1e-14), Some(HIGHEST_CHARGE)] {
            let (result, tried) = threshold_search(HIGHEST_CHARGE * 1.01, hint);
            assert_eq!(result.outcome, Outcome::NeverFlips, "{hint:?}");
            assert_eq!(result.charge(), None);
            assert!(tried.iter().all(|&q| q <= HIGHEST_CHARGE));
        }
        let (result, _) = threshold_search(HIGHEST_CHARGE, None);
        assert_found(&result, HIGHEST_CHARGE);
    }

    #[test]
    fn threshold_below_low_flips_at_low() {
        for hint in [None, Some(1e-14), Some(LOWEST_CHARGE)] {
            let (result, tried) = threshold_search(LOWEST_CHARGE * 0.99, hint);
            assert_eq!(result.outcome, Outcome::FlipsAtLow, "{hint:?}");
            assert!(tried.iter().all(|&q| q >= LOWEST_CHARGE));
        }
        let (result, _) = threshold_search(LOWEST_CHARGE * 1.001, None);
        assert_found(&result, LOWEST_CHARGE * 1.001);
    }

    #[test]
    fn too_few_runs_is_an_error() {
        let flips = |q: f64| Ok(q >= THRESHOLD);
        assert!(search(LOWEST_CHARGE, HIGHEST_CHARGE, None, CHARGE_TOLERANCE, 10, flips).is_err());
        assert!(search(LOWEST_CHARGE, HIGHEST_CHARGE, None, CHARGE_TOLERANCE, 11, flips).is_ok());
        assert!(search(LOWEST_CHARGE, HIGHEST_CHARGE, Some(THRESHOLD), CHARGE_TOLERANCE, 6, flips).is_err());
        assert!(search(LOWEST_CHARGE, HIGHEST_CHARGE, Some(THRESHOLD), CHARGE_TOLERANCE, 7, flips).is_ok());
        assert!(search(LOWEST_CHARGE, HIGHEST_CHARGE, None, CHARGE_TOLERANCE, 0, flips).is_err());
    }

    #[test]
    fn errors_from_a_run_are_passed_on() {
        let mut runs = 0;
        let result = search(LOWEST_CHARGE, HIGHEST_CHARGE, None, CHARGE_TOLERANCE, 40, |q| {
            runs += 1;
            if runs == 4 { Err("ngspice: timestep too small".into()) } else { Ok(q >= THRESHOLD) }
        });
        let message = result.unwrap_err();
        assert!(message.contains("timestep too small"), "{message}");
        assert_eq!(runs, 4);
    }

    #[test]
    fn senseless_bounds_and_tolerances_are_errors() {
        let flips = |q: f64| Ok(q >= THRESHOLD);
        let cases = [
            (1e-15, 1e-15, None, 0.02),
            (2e-12, 1e-15, None, 0.02),
            (0.0, 1e-12, None, 0.02),
            (-1e-15, 1e-12, None, 0.02),
            (1e-15, f64::INFINITY, None, 0.02),
            (f64::NAN, 1e-12, None, 0.02),
            (1e-15, 1e-12, None, 0.0),
            (1e-15, 1e-12, None, -0.02),
            (1e-15, 1e-12, None, f64::NAN),
            (1e-15, 1e-12, Some(0.0), 0.02),
            (1e-15, 1e-12, Some(f64::NAN), 0.02),
        ];
        for (low, high, hint, tolerance) in cases {
            let result = search(low, high, hint, tolerance, 40, flips);
            assert!(result.is_err(), "{low:e} {high:e} {hint:?} {tolerance}");
        }
    }
}
