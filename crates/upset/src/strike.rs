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

/// Charge of each shape's strikes, in C.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Charges {
    pub long: f64,
    pub short: f64,
}

impl Charges {
    pub fn of(&self, shape: Shape) -> f64 {
        match shape {
            Shape::Long  => self.long,
            Shape::Short => self.short,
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
// Source
// ------------------------------------------------------------------------------

/// Capacitance of both lags, so that the second one takes 1 pC from the 1 V step.
pub const LAG_FARADS: f64 = 1e-12;
pub const STEP_VOLTS: f64 = 1.0;

/// Share of the rise constant over which the step climbs.
const STEP_RAMP: f64 = 0.05;

/// Charge that the second lag's capacitor takes from the step, in C.
pub fn lag_charge() -> f64 {
    LAG_FARADS * STEP_VOLTS
}

/// Current gain that makes the copied lag current deliver `charge`.
pub fn gain(charge: f64) -> f64 {
    charge / lag_charge()
}

/// ngspice lines of a strike on `node` that starts at `start`.
///
/// A 1 V step passes through a lag of tr and a buffered lag of tf. The second
/// lag's capacitor current is the double exponential of 1 pC, delayed by half
/// the step's 5% ramp of tr, and an F source copies it into the node at the gain
/// Q / 1 pC. Its integral is the capacitor's final charge times the gain, which
/// is the charge whatever steps the solver takes, where a sampled waveform loses
/// or gains charge when ngspice steps over its corners. A positive ngspice current flows from the first node
/// through the source to the second, so a Down strike is written from the node to
/// ground and an Up strike the other way.
pub fn source(name: &str, node: &str, polarity: Polarity, shape: Shape, charge: f64, start: f64) -> Result<String, String> {
    if !(charge.is_finite() && charge >= 0.0) {
        return Err(format!("strike {name}: charge {charge:e} C is not usable"));
    }
    if !(start.is_finite() && start > 0.0) {
        return Err(format!("strike {name}: start {start:e} s must be after time zero"));
    }
    let (from, to) = match polarity {
        Polarity::Down => (node, "0"),
        Polarity::Up   => ("0", node),
    };
    let ramp_end = start + STEP_RAMP * shape.rise();

    // Times carry twelve decimals because the step of the short shape lasts 5 fs
    // and may come many nanoseconds into the run.
    let lines = [
        format!("* {name}: {} strike of {charge:.6e} C on {node}", shape.name()),
        format!("V{name}_step {name}_step 0 PWL(0 0 {start:.12e} 0 {ramp_end:.12e} {STEP_VOLTS})"),
        format!("R{name}_rise {name}_step {name}_rise {:.6e}", shape.rise() / LAG_FARADS),
        format!("C{name}_rise {name}_rise 0 {LAG_FARADS:e}"),
        format!("E{name}_copy {name}_copy 0 {name}_rise 0 1"),
        format!("R{name}_fall {name}_copy {name}_fall {:.6e}", shape.fall() / LAG_FARADS),
        format!("C{name}_fall {name}_fall {name}_sense {LAG_FARADS:e}"),
        format!("V{name}_sense {name}_sense 0 0"),
        format!("F{name} {from} {to} V{name}_sense {:.9e}", gain(charge)),
    ];
    Ok(lines.join("\n"))
}

/// Whether `measured` is within `share` of `expected`, for a charge check.
pub fn charge_within(measured: f64, expected: f64, share: f64) -> Result<(), String> {
    if !(measured.is_finite() && expected.is_finite() && expected > 0.0 && share.is_finite() && share > 0.0) {
        return Err(format!("charge {measured:e} C against {expected:e} C within {share} cannot be compared"));
    }
    let error = measured / expected - 1.0;
    if error.abs() > share {
        return Err(format!("charge {measured:.4e} C is {:+.2}% off {expected:.4e} C, past {:.1}%", 100.0 * error, 100.0 * share));
    }
    Ok(())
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

    /// Value of the element line that starts with `element`, as a number.
    fn element_value(text: &str, element: &str) -> f64 {
        let line = text.lines().find(|l| l.starts_with(&format!("{element} "))).unwrap_or_else(|| panic!("no {element} in {text}"));
        line.split_whitespace().last().unwrap().parse().unwrap()
    }

    #[test]
    fn lags_hold_the_shape_constants() {
        for shape in Shape::all() {
            let text = source("strike0", "xdut.n2", Polarity::Down, shape, 10e-15, 5.5e-9).unwrap();
            let rise = element_value(&text, "Rstrike0_rise") * LAG_FARADS;
            let fall = element_value(&text, "Rstrike0_fall") * LAG_FARADS;
            assert!((rise / shape.rise() - 1.0).abs() < 1e-6, "{}: {rise:e}", shape.name());
            assert!((fall / shape.fall() - 1.0).abs() < 1e-6, "{}: {fall:e}", shape.name());
            assert_eq!(element_value(&text, "Cstrike0_rise"), LAG_FARADS);
            assert_eq!(element_value(&text, "Cstrike0_fall"), LAG_FARADS);
        }
    }

    #[test]
    fn gain_times_the_lag_charge_is_the_charge() {
        for charge in [0.0, 0.1e-15, 6.9e-15, 84e-15, 2e-12] {
            let text = source("s", "n", Polarity::Up, Shape::Short, charge, 1e-9).unwrap();
            let delivered = element_value(&text, "Fs") * lag_charge();
            assert!((delivered - charge).abs() <= 1e-9 * charge, "{charge:e}: {delivered:e}");
        }
    }

    #[test]
    fn step_starts_at_the_strike_and_is_short_beside_the_rise() {
        for shape in Shape::all() {
            for start in [20e-12, 5.5e-9, 1e-6] {
                let text = source("s", "n", Polarity::Down, shape, 10e-15, start).unwrap();
                let line = text.lines().find(|l| l.starts_with("Vs_step ")).unwrap();
                let inner = line.split_once("PWL(").unwrap().1.strip_suffix(')').unwrap();
                let numbers: Vec<f64> = inner.split_whitespace().map(|n| n.parse().unwrap()).collect();
                assert_eq!(numbers.len(), 6, "{line}");
                assert_eq!((numbers[0], numbers[1], numbers[3], numbers[5]), (0.0, 0.0, 0.0, STEP_VOLTS));
                assert!((numbers[2] / start - 1.0).abs() < 1e-12, "{line}");
                let ramp = numbers[4] - numbers[2];
                assert!(ramp > 0.0 && ramp <= 0.05 * shape.rise() * 1.001, "{} from {start:e}: {ramp:e}", shape.name());
            }
        }
    }

    #[test]
    fn source_node_order_follows_polarity() {
        let down = source("strike", "net7", Polarity::Down, Shape::Short, 10e-15, 1e-9).unwrap();
        let up = source("strike", "net7", Polarity::Up, Shape::Short, 10e-15, 1e-9).unwrap();
        assert!(down.contains("\nFstrike net7 0 Vstrike_sense "), "{down}");
        assert!(up.contains("\nFstrike 0 net7 Vstrike_sense "), "{up}");
        assert_eq!(down.replace("net7 0 V", "0 net7 V"), up);
        assert!(down.starts_with("* strike: short strike of 1.000000e-14 C on net7"));
    }

    #[test]
    fn unusable_charges_and_starts_fail() {
        for charge in [-1e-15, f64::NAN, f64::INFINITY] {
            assert!(source("s", "n", Polarity::Down, Shape::Long, charge, 1e-9).is_err(), "{charge}");
        }
        for start in [0.0, -1e-9, f64::NAN] {
            assert!(source("s", "n", Polarity::Down, Shape::Long, 1e-15, start).is_err(), "{start}");
        }
    }

    #[test]
    fn charge_check_holds_at_one_percent_and_fails_just_past_it() {
        let expected = 6.9e-15;
        for error in [0.0, 0.0099, -0.0099] {
            assert!(charge_within(expected * (1.0 + error), expected, 0.01).is_ok(), "{error}");
        }
        for error in [0.0101, -0.0101, 0.05, -1.0] {
            assert!(charge_within(expected * (1.0 + error), expected, 0.01).is_err(), "{error}");
        }
        assert!(charge_within(-expected, expected, 0.01).is_err());
        for (measured, wanted) in [(f64::NAN, expected), (expected, 0.0), (expected, f64::INFINITY)] {
            assert!(charge_within(measured, wanted, 0.01).is_err(), "{measured} {wanted}");
        }
        assert!(charge_within(expected, expected, 0.0).is_err());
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
