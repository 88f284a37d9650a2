// ==============================================================================
// measure.rs  delay, slew, energy and charge from waveforms
// ==============================================================================

use crate::deck::Point;
use crate::model::Edge;
use spice::wave::Wave;
use upset::cases::Latch;

/// Thresholds as shares of the supply, as the kit's Liberty states them.
pub const DELAY_SHARE: f64 = 0.5;
pub const SLEW_LOW: f64 = 0.2;
pub const SLEW_HIGH: f64 = 0.8;
/// How close to a rail a settled node must be.
pub const RAIL_SHARE: f64 = 0.1;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Transition {
    pub delay: f64,
    pub slew: f64,
    /// From the supply, less leakage and the load's C V² when the output rises, in J.
    pub energy: f64,
    /// Charge drawn from the input's source over the window, in C.
    pub input_charge: f64,
}

/// Names of the vectors that a table deck writes.
pub struct Probes<'a> {
    pub input: &'a str,
    pub output: &'a str,
    pub supply: &'a str,
    pub input_source: &'a str,
}

/// One table point. The input edge starts at `start`; the output moves in `edge`.
pub fn transition(wave: &Wave, probes: &Probes, vdd: f64, start: f64, input_edge: Edge, edge: Edge, point: &Point) -> Result<Transition, String> {
    let rising_in = input_edge == Edge::Rise;
    let rising_out = edge == Edge::Rise;
    let (from_rail, to_rail) = if rising_out { (0.0, vdd) } else { (vdd, 0.0) };

    let before = wave.at(probes.output, start)?;
    if (before - from_rail).abs() > RAIL_SHARE * vdd {
        return Err(format!("{} is at {before:.3} V when the edge starts, not at {from_rail} V", probes.output));
    }
    let after = wave.at(probes.output, wave.end())?;
    if (after - to_rail).abs() > RAIL_SHARE * vdd {
        return Err(format!("{} ends at {after:.3} V, not at {to_rail} V", probes.output));
    }

    let cross = |name: &str, share: f64, rising: bool| -> Result<f64, String> {
        wave.crossing(name, share * vdd, rising, start)?
            .ok_or_else(|| format!("{name} never crosses {:.0}% of the supply", share * 100.0))
    };
    let input_mid = cross(probes.input, DELAY_SHARE, rising_in)?;
    let output_mid = cross(probes.output, DELAY_SHARE, rising_out)?;
    let (first, second) = if rising_out { (SLEW_LOW, SLEW_HIGH) } else { (SLEW_HIGH, SLEW_LOW) };
    let t_first = cross(probes.output, first, rising_out)?;
    let t_second = wave
        .crossing(probes.output, second * vdd, rising_out, t_first)?
        .ok_or_else(|| format!("{} never crosses {:.0}% of the supply", probes.output, second * 100.0))?;

    let stop = wave.end();
    let window = stop - start;
    let supplied = -vdd * wave.integral(probes.supply, start, stop)?;
    let leakage = -vdd * 0.5 * (wave.at(probes.supply, start)? + wave.at(probes.supply, stop)?);
    let load = if rising_out { point.load * vdd * vdd } else { 0.0 };

    Ok(Transition {
        delay: output_mid - input_mid,
        slew: t_second - t_first,
        energy: supplied - leakage * window - load,
        input_charge: input_charge(wave, probes, start, input_edge)?,
    })
}

/// A three-state driver letting go of an output held at half the supply: the delay runs
/// from the input's 50% point until the hold current has fallen to 10% of its driven
/// value, and the slew is the current's fall from 80% to 20% of that value. Neither
/// depends on the load, and no energy is booked.
pub fn disable(wave: &Wave, probes: &Probes, hold: &str, vdd: f64, start: f64, input_edge: Edge) -> Result<Transition, String> {
    let driven = wave.at(hold, start)?;
    let current = |t: f64| -> Result<f64, String> { Ok(wave.at(hold, t)?.abs()) };
    if driven.abs() < MIN_HOLD_CURRENT {
        return Err(format!("the driver gives only {:.3e} A into the held output before it is disabled", driven.abs()));
    }
    let rest = current(wave.end())?;
    if rest > RAIL_SHARE * driven.abs() {
        return Err(format!("{rest:.3e} A still flows into the held output at the end, of {:.3e} A driven", driven.abs()));
    }
    let input_mid = wave
        .crossing(probes.input, DELAY_SHARE * vdd, input_edge == Edge::Rise, start)?
        .ok_or_else(|| format!("{} never crosses 50% of the supply", probes.input))?;
    let magnitude: Vec<f64> = wave.column(hold)?.iter().map(|i| i.abs() / driven.abs()).collect();
    let shares = Wave { names: vec!["share".into()], time: wave.time.clone(), columns: vec![magnitude] };
    let fall = |share: f64, after: f64| -> Result<f64, String> {
        shares.crossing("share", share, false, after)?
            .ok_or_else(|| format!("the hold current never falls to {:.0}% of its driven value", share * 100.0))
    };
    let high = fall(SLEW_HIGH, start)?;
    let low = fall(SLEW_LOW, high)?;
    let input_charge = input_charge(wave, probes, start, input_edge)?;
    Ok(Transition { delay: fall(RELEASED_SHARE, start)? - input_mid, slew: low - high, energy: 0.0, input_charge })
}

/// Charge that the input's source gives from `start` to the end, positive for either edge.
pub fn input_charge(wave: &Wave, probes: &Probes, start: f64, input_edge: Edge) -> Result<f64, String> {
    let charge = -wave.integral(probes.input_source, start, wave.end())?;
    Ok(if input_edge == Edge::Rise { charge } else { -charge })
}

/// Share of the driven current below which a disabled driver counts as let go.
pub const RELEASED_SHARE: f64 = 0.1;

/// Least current a driver must give into a held output for a disable to be measured.
pub const MIN_HOLD_CURRENT: f64 = 1e-6;

/// Capacitance of a pin ramped up and back down by its own source: charge over swing,
/// averaged over the two edges.
pub fn pin_capacitance(wave: &Wave, pin: &str, source: &str, vdd: f64, up: f64, down: f64) -> Result<(f64, f64), String> {
    let high = wave.at(pin, down)?;
    if (high - vdd).abs() > RAIL_SHARE * vdd {
        return Err(format!("{pin} did not reach the supply before it fell"));
    }
    let rise = -wave.integral(source, up, down)? / vdd;
    let fall = wave.integral(source, down, wave.end())? / vdd;
    if rise <= 0.0 || fall <= 0.0 {
        return Err(format!("{pin}: capacitance {rise:e} F rising and {fall:e} F falling is not positive"));
    }
    Ok((rise, fall))
}

/// Name under which a trial writes the level of a storage node.
pub fn storage_probe(node: &str) -> String {
    format!("v(xdut.{node})")
}

/// The storage nodes of a latch that a trial judges, and those among them pulled up
/// through a stacked NMOS alone, which carry no PMOS diffusion.
#[derive(Clone, Debug, PartialEq)]
pub struct Storage {
    pub latch: Latch,
    pub stacked: Vec<String>,
}

impl Storage {
    /// The stacked nodes are those of the netlist with NMOS diffusion alone.
    pub fn from_netlist(latch: Latch, netlist: &str) -> Result<Storage, String> {
        let diffusions = upset::polarity::diffusions(netlist, latch.cell)?;
        let mut stacked = Vec::new();
        for node in latch.storage_nodes() {
            let diffusion = diffusions.get(node).ok_or_else(|| format!("{}: storage node {node} has no diffusion in the netlist", latch.cell))?;
            if diffusion.nmos && !diffusion.pmos {
                stacked.push(node.to_string());
            }
        }
        Ok(Storage { latch, stacked })
    }
}

/// Storage nodes off the side of `stored` at time `t`, with their levels. A stacked
/// node that must be high is left out: it rises towards VDD less a threshold over
/// microseconds, and at the slow process and room temperature it stands within
/// 0.1 V of half the supply, while the full-swing nodes of its module already show
/// whether the module holds the value.
pub fn off_side(wave: &Wave, storage: &Storage, vdd: f64, t: f64, stored: bool) -> Result<Vec<(String, f64)>, String> {
    let mut off = Vec::new();
    for node in storage.latch.storage_nodes() {
        let high = storage.latch.stored_high(node, stored)?;
        if high && storage.stacked.iter().any(|s| s == node) {
            continue;
        }
        let level = wave.at(&storage_probe(node), t)?;
        if (level > vdd / 2.0) != high {
            off.push((node.to_string(), level));
        }
    }
    Ok(off)
}

/// Whether a setup, hold or pulse trial left the cell working. The output must be at
/// the rail of `held` when the check's edges may first begin (`ready`), else the start
/// failed and the trial is refused. It works when, from the first moment after `ready`
/// that the output is within RAIL_SHARE of the rail of `expected`, it never leaves that
/// band, it ends inside it, and every storage node ends on the side of `expected` as
/// off_side judges it. A hold expects the held level, so any glitch past the band fails
/// it, and a setup whose output comes back after it has arrived fails as well, as does
/// one that moved the output but left a module on the old side.
pub fn check_works(wave: &Wave, output: &str, vdd: f64, ready: f64, held: bool, expected: bool, storage: Option<&Storage>) -> Result<bool, String> {
    let rail = |high: bool| if high { vdd } else { 0.0 };
    let before = wave.at(output, ready)?;
    if (before - rail(held)).abs() > RAIL_SHARE * vdd {
        return Err(format!("{output} is at {before:.3} V when the check begins, not at {} V", rail(held)));
    }
    let sides_kept = match storage {
        Some(storage) => off_side(wave, storage, vdd, wave.end(), expected)?.is_empty(),
        None => true,
    };
    let values = wave.column(output)?;
    let inside = |v: f64| (v - rail(expected)).abs() <= RAIL_SHARE * vdd;
    let mut arrived = false;
    for (t, v) in wave.time.iter().zip(values) {
        if *t < ready {
            continue;
        }
        if inside(*v) {
            arrived = true;
        } else if arrived {
            return Ok(false);
        }
    }
    Ok(arrived && sides_kept)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// An inverter-like response: input ramps 0 to 1 V from 1 to 2 ns, output falls
    /// 1 V to 0 from 1.5 to 2.5 ns, supply draws 1 uA of leakage and a 2 uA pulse.
    fn inverter() -> Wave {
        let text = " time v(a) v(y) i(vvdd) i(va)\n\
                    0 0 1 -1e-6 0\n\
                    1e-9 0 1 -1e-6 0\n\
                    1.5e-9 0.5 1 -3e-6 -2e-6\n\
                    2e-9 1 0.5 -3e-6 0\n\
                    2.5e-9 1 0 -1e-6 0\n\
                    4e-9 1 0 -1e-6 0\n";
        Wave::parse(text).unwrap()
    }

    fn probes() -> Probes<'static> {
        Probes { input: "v(a)", output: "v(y)", supply: "i(vvdd)", input_source: "i(va)" }
    }

    #[test]
    fn falling_output_by_hand() {
        let point = Point { slew: 0.6e-9, load: 1e-15 };
        let t = transition(&inverter(), &probes(), 1.0, 1e-9, Edge::Rise, Edge::Fall, &point).unwrap();
        // input at 50% at 1.5 ns, output at 50% at 2.0 ns
        assert!((t.delay - 0.5e-9).abs() < 1e-15, "{}", t.delay);
        // output at 80% at 1.7 ns and 20% at 2.3 ns
        assert!((t.slew - 0.6e-9).abs() < 1e-15, "{}", t.slew);
        // 2 uA above leakage for 1 ns as a trapezoid: 2 fC at 1 V, and no C V² when falling
        assert!((t.energy - 2e-15).abs() < 1e-21, "{}", t.energy);
        assert!((t.input_charge - 1e-15).abs() < 1e-21, "{}", t.input_charge);
    }

    #[test]
    fn a_rising_output_pays_for_its_load() {
        let text = " time v(a) v(y) i(vvdd) i(va)\n 0 1 0 -1e-6 0\n 1e-9 1 0 -1e-6 0\n 2e-9 0 1 -5e-6 0\n 4e-9 0 1 -1e-6 0\n";
        let wave = Wave::parse(text).unwrap();
        let point = Point { slew: 0.6e-9, load: 2e-15 };
        let t = transition(&wave, &probes(), 1.0, 1e-9, Edge::Fall, Edge::Rise, &point).unwrap();
        // 4 uA over the leakage as trapezoids from 1 to 4 ns: 2 fC + 4 fC, less 2 fF x 1 V²
        assert!((t.energy - 4e-15).abs() < 1e-21, "{}", t.energy);
    }

    #[test]
    fn swapped_edges_fail() {
        let point = Point { slew: 0.6e-9, load: 1e-15 };
        assert!(transition(&inverter(), &probes(), 1.0, 1e-9, Edge::Rise, Edge::Rise, &point).is_err());
        assert!(transition(&inverter(), &probes(), 1.0, 1e-9, Edge::Fall, Edge::Fall, &point).is_err());
    }

    #[test]
    fn an_output_that_stops_short_fails() {
        let text = " time v(a) v(y) i(vvdd) i(va)\n 0 0 1 0 0\n 1e-9 0 1 0 0\n 2e-9 1 0.15 0 0\n 4e-9 1 0.15 0 0\n";
        let point = Point { slew: 0.6e-9, load: 1e-15 };
        let error = transition(&Wave::parse(text).unwrap(), &probes(), 1.0, 1e-9, Edge::Rise, Edge::Fall, &point).unwrap_err();
        assert!(error.contains("ends at"), "{error}");
    }

    #[test]
    fn the_settled_level_is_judged_at_ten_percent() {
        let point = Point { slew: 0.6e-9, load: 1e-15 };
        let ends = |level: f64| format!(" time v(a) v(y) i(vvdd) i(va)\n 0 0 1 0 0\n 1e-9 0 1 0 0\n 2e-9 1 {level} 0 0\n 4e-9 1 {level} 0 0\n");
        let just_in = Wave::parse(&ends(0.095)).unwrap();
        assert!(transition(&just_in, &probes(), 1.0, 1e-9, Edge::Rise, Edge::Fall, &point).is_ok());
        let just_out = Wave::parse(&ends(0.105)).unwrap();
        assert!(transition(&just_out, &probes(), 1.0, 1e-9, Edge::Rise, Edge::Fall, &point).unwrap_err().contains("ends at"));
        let starts = |level: f64| format!(" time v(a) v(y) i(vvdd) i(va)\n 0 0 {level} 0 0\n 1e-9 0 {level} 0 0\n 2e-9 1 0 0 0\n 4e-9 1 0 0 0\n");
        assert!(transition(&Wave::parse(&starts(0.905)).unwrap(), &probes(), 1.0, 1e-9, Edge::Rise, Edge::Fall, &point).is_ok());
        let error = transition(&Wave::parse(&starts(0.895)).unwrap(), &probes(), 1.0, 1e-9, Edge::Rise, Edge::Fall, &point).unwrap_err();
        assert!(error.contains("when the edge starts"), "{error}");
    }

    #[test]
    fn a_missing_vector_fails() {
        let text = " time v(a) v(z) i(vvdd) i(va)\n 0 0 1 0 0\n 4e-9 1 0 0 0\n";
        let point = Point { slew: 0.6e-9, load: 1e-15 };
        assert!(transition(&Wave::parse(text).unwrap(), &probes(), 1.0, 1e-9, Edge::Rise, Edge::Fall, &point).is_err());
    }

    #[test]
    fn disable_by_hand() {
        // input falls through 50% at 1.5 ns; the hold current falls linearly from
        // -100 uA at 1.6 ns to 0 at 2.6 ns, so 10% is left at 2.5 ns
        let text = " time v(oe) v(z) i(vvdd) i(voe) i(vhold)\n\
                    0 1 0.5 0 0 -1e-4\n 1e-9 1 0.5 0 0 -1e-4\n 1.5e-9 0.5 0.5 0 0 -1e-4\n\
                    1.6e-9 0 0.5 0 0 -1e-4\n 2.6e-9 0 0.5 0 0 0\n 4e-9 0 0.5 0 0 0\n";
        let wave = Wave::parse(text).unwrap();
        let probes = Probes { input: "v(oe)", output: "v(z)", supply: "i(vvdd)", input_source: "i(voe)" };
        let t = disable(&wave, &probes, "i(vhold)", 1.0, 1e-9, Edge::Fall).unwrap();
        assert_eq!(t.input_charge, 0.0);
        assert!((t.delay - 1.0e-9).abs() < 1e-15, "{}", t.delay);
        assert!((t.slew - 0.6e-9).abs() < 1e-15, "{}", t.slew);
        assert!(disable(&wave, &probes, "i(vhold)", 1.0, 1e-9, Edge::Rise).is_err());
    }

    #[test]
    fn a_driver_that_never_lets_go_fails() {
        let text = " time v(oe) i(vhold)\n 0 1 -1e-4\n 1e-9 1 -1e-4\n 2e-9 0 -1e-4\n 4e-9 0 -0.5e-4\n";
        let wave = Wave::parse(text).unwrap();
        let probes = Probes { input: "v(oe)", output: "v(oe)", supply: "i(hold)", input_source: "i(hold)" };
        assert!(disable(&wave, &probes, "i(vhold)", 1.0, 1e-9, Edge::Fall).unwrap_err().contains("still flows"));
        let weak = " time v(oe) i(vhold)\n 0 1 -1e-8\n 4e-9 0 0\n";
        assert!(disable(&Wave::parse(weak).unwrap(), &probes, "i(vhold)", 1.0, 1e-9, Edge::Fall).unwrap_err().contains("only"));
    }

    #[test]
    fn disable_limits_are_sharp() {
        let probes = Probes { input: "v(oe)", output: "v(oe)", supply: "i(vhold)", input_source: "i(vhold)" };
        let run = |driven: f64, rest: f64| {
            let text = format!(" time v(oe) i(vhold)\n 0 1 {driven}\n 1e-9 1 {driven}\n 2e-9 0 0\n 3e-9 0 {rest}\n 4e-9 0 {rest}\n");
            disable(&Wave::parse(&text).unwrap(), &probes, "i(vhold)", 1.0, 1e-9, Edge::Fall)
        };
        assert!(run(1.01e-6, 0.0).is_ok());
        assert!(run(0.99e-6, 0.0).unwrap_err().contains("only"));
        assert!(run(-1e-4, -0.95e-5).is_ok());
        assert!(run(-1e-4, -1.05e-5).unwrap_err().contains("still flows"));
    }

    fn output(levels: &[(f64, f64)]) -> Wave {
        let rows: String = levels.iter().map(|(t, v)| format!(" {t:e} {v}\n")).collect();
        Wave::parse(&format!(" time v(q)\n{rows}")).unwrap()
    }

    #[test]
    fn a_setup_works_when_the_output_arrives_and_stays() {
        let arrives = output(&[(0.0, 0.0), (1e-9, 0.0), (2e-9, 0.6), (3e-9, 1.0), (5e-9, 1.0)]);
        assert!(check_works(&arrives, "v(q)", 1.0, 1e-9, false, true, None).unwrap());
        // it arrives, then the loop pulls it back
        let returns = output(&[(0.0, 0.0), (1e-9, 0.0), (2e-9, 0.95), (3e-9, 0.5), (5e-9, 0.0)]);
        assert!(!check_works(&returns, "v(q)", 1.0, 1e-9, false, true, None).unwrap());
        let never = output(&[(0.0, 0.0), (1e-9, 0.0), (2e-9, 0.4), (5e-9, 0.0)]);
        assert!(!check_works(&never, "v(q)", 1.0, 1e-9, false, true, None).unwrap());
    }

    #[test]
    fn a_hold_fails_on_a_glitch_just_past_the_band() {
        let dip = |low: f64| output(&[(0.0, 1.0), (1e-9, 1.0), (2e-9, low), (3e-9, 1.0), (5e-9, 1.0)]);
        assert!(check_works(&dip(0.905), "v(q)", 1.0, 1e-9, true, true, None).unwrap());
        assert!(!check_works(&dip(0.895), "v(q)", 1.0, 1e-9, true, true, None).unwrap());
        // the band is judged against the rail it expects, here 0
        let rise = |high: f64| output(&[(0.0, 0.0), (1e-9, 0.0), (2e-9, high), (5e-9, 0.0)]);
        assert!(check_works(&rise(0.095), "v(q)", 1.0, 1e-9, false, false, None).unwrap());
        assert!(!check_works(&rise(0.105), "v(q)", 1.0, 1e-9, false, false, None).unwrap());
    }

    #[test]
    fn a_check_from_a_failed_start_is_refused() {
        let wrong = output(&[(0.0, 0.5), (1e-9, 0.5), (5e-9, 1.0)]);
        assert!(check_works(&wrong, "v(q)", 1.0, 1e-9, false, true, None).unwrap_err().contains("when the check begins"));
        let fine = output(&[(0.0, 0.0), (1e-9, 0.0), (5e-9, 1.0)]);
        assert!(check_works(&fine, "v(z)", 1.0, 1e-9, false, true, None).is_err());
    }

    /// Q and every storage node of the latch moving from storing `from` to storing
    /// `to` between 1 and 2 ns, with `late` set on one node at the end.
    fn latch_run(from: bool, to: bool, late: Option<(&str, f64)>) -> Wave {
        let latch = upset::cases::TNUL;
        let level = |node: &str, stored: bool| if latch.stored_high(node, stored).unwrap() { 1.0 } else { 0.0 };
        let nodes = latch.storage_nodes();
        let mut text = String::from(" time v(q)");
        for node in &nodes {
            text.push_str(&format!(" {}", storage_probe(node)));
        }
        text.push('\n');
        for (t, stored) in [(0.0, from), (1e-9, from), (2e-9, to), (5e-9, to)] {
            text.push_str(&format!(" {t:e} {}", if stored { 1.0 } else { 0.0 }));
            for node in &nodes {
                let value = match late {
                    Some((name, volts)) if *node == name && t == 5e-9 => volts,
                    _ => level(node, stored),
                };
                text.push_str(&format!(" {value}"));
            }
            text.push('\n');
        }
        Wave::parse(&text).unwrap()
    }

    /// The latch's storage with its stacked nodes as the reconstruction has them.
    fn storage() -> Storage {
        Storage { latch: upset::cases::TNUL, stacked: ["n1", "n2", "n5", "n6", "n9", "n10"].map(String::from).to_vec() }
    }

    #[test]
    fn a_module_left_on_the_old_side_fails_the_trial() {
        let storage = storage();
        let latch = Some(&storage);
        assert!(check_works(&latch_run(false, true, None), "v(q)", 1.0, 0.5e-9, false, true, latch).unwrap());
        // n7 is low at 0, so a write of 1 must leave it above half the supply
        assert!(check_works(&latch_run(false, true, Some(("n7", 0.51))), "v(q)", 1.0, 0.5e-9, false, true, latch).unwrap());
        assert!(!check_works(&latch_run(false, true, Some(("n7", 0.49))), "v(q)", 1.0, 0.5e-9, false, true, latch).unwrap());
        // a hold keeps 1, so n6 must stay low
        assert!(check_works(&latch_run(true, true, None), "v(q)", 1.0, 0.5e-9, true, true, latch).unwrap());
        assert!(!check_works(&latch_run(true, true, Some(("n6", 0.51))), "v(q)", 1.0, 0.5e-9, true, true, latch).unwrap());
    }

    #[test]
    fn a_stacked_node_is_judged_only_where_it_must_be_low() {
        let storage = storage();
        // n5 is stacked and high at 1, so a slow rise is left to its module
        assert!(check_works(&latch_run(false, true, Some(("n5", 0.40))), "v(q)", 1.0, 0.5e-9, false, true, Some(&storage)).unwrap());
        // but low at 0, where it must be below half the supply
        assert!(check_works(&latch_run(true, false, Some(("n5", 0.49))), "v(q)", 1.0, 0.5e-9, true, false, Some(&storage)).unwrap());
        assert!(!check_works(&latch_run(true, false, Some(("n5", 0.51))), "v(q)", 1.0, 0.5e-9, true, false, Some(&storage)).unwrap());
    }

    #[test]
    fn storage_nodes_off_their_side_are_listed() {
        let storage = storage();
        assert!(off_side(&latch_run(false, true, None), &storage, 1.0, 0.5e-9, false).unwrap().is_empty());
        let off = off_side(&latch_run(false, true, None), &storage, 1.0, 0.5e-9, true).unwrap();
        // every node but the three stacked ones that are high at 1
        assert_eq!(off.len(), storage.latch.storage_nodes().len() - 3);
        let late = off_side(&latch_run(false, true, Some(("n11", 0.51))), &storage, 1.0, 5e-9, true).unwrap();
        assert_eq!(late, [("n11".to_string(), 0.51)]);
        let missing = Wave::parse(" time v(q)\n 0 0\n 1e-9 0\n 5e-9 1\n").unwrap();
        assert!(off_side(&missing, &storage, 1.0, 0.5e-9, false).unwrap_err().contains("xdut.n1"));
        assert!(check_works(&missing, "v(q)", 1.0, 0.5e-9, false, true, Some(&storage)).is_err());
    }

    #[test]
    fn stacked_nodes_come_from_the_netlist() {
        let netlist = ".subckt crt_tnul_x1 D GATE1 GATE2 Q VDD VSS\n\
            XM1 n1 a VSS VSS sg13_lv_nmos w=1u l=0.13u\nXM2 n2 a VDD VDD sg13_lv_pmos w=1u l=0.13u\n\
            XM3 n3 a VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n";
        let error = Storage::from_netlist(upset::cases::TNUL, netlist).unwrap_err();
        assert!(error.contains("n4"), "{error}");
        let mut full = netlist.replace(".ends\n", "");
        for node in upset::cases::TNUL.storage_nodes().into_iter().skip(3) {
            full.push_str(&format!("XP{node} {node} a VDD VDD sg13_lv_pmos w=1u l=0.13u\n"));
        }
        full.push_str(".ends\n");
        assert_eq!(Storage::from_netlist(upset::cases::TNUL, &full).unwrap().stacked, ["n1", "n3"]);
    }

    #[test]
    fn capacitance_is_charge_over_swing() {
        let text = " time v(z) i(vpin)\n 0 0 0\n 1e-9 0 0\n 1.5e-9 0.5 -4e-6\n 2e-9 1 0\n 3e-9 1 0\n 3.5e-9 0.5 4e-6\n 4e-9 0 0\n 5e-9 0 0\n";
        let (rise, fall) = pin_capacitance(&Wave::parse(text).unwrap(), "v(z)", "i(vpin)", 1.0, 1e-9, 3e-9).unwrap();
        assert!((rise - 2e-15).abs() < 1e-21 && (fall - 2e-15).abs() < 1e-21, "{rise} {fall}");
    }
}
