use crate::arcs::Gate;
use crate::conditions::Conditions;
use crate::deck;
use crate::job::{Figures, Job, Measurement, figure};
use crate::pool::Run;
use anyhow::{Result, bail};
use std::fmt::Write as _;
use std::path::Path;

pub const DC: (&str, &str) = ("decks/leakage.sp", include_str!("../decks/leakage.sp"));
pub const ROUTE: (&str, &str) = ("decks/leakage_route.sp", include_str!("../decks/leakage_route.sp"));

// DC OPERATING POINTS

/// Operating points of the DC job, by name and held pad level as a share of iovdd.
pub const POINTS: [(&str, f64); 2] = [("pad_iovdd", 1.0), ("pad_ground", 0.0)];

const HOLD_CURRENT: &str = "vhold#branch";

/// Current into the disabled pad (A), with c2p_en and c2p at 0 V.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Leakage {
    pub iovdd: f64, // held level of the high point (V)
    pub at_iovdd: f64,
    pub at_ground: f64,
}

pub fn jobs(conditions: &Conditions, netlist: &Path, cell: &str, ports: &[String], prefix: &str) -> Result<Vec<Job>> {
    let deck_text = deck::render(DC, &deck::pad_values(conditions, cell, ports, netlist))?;
    let steps = POINTS
        .iter()
        .map(|(_, share)| (vec![format!("alter vhold dc = {}", deck::number(share * conditions.iovdd))], "op".to_string()))
        .collect();
    Ok(vec![Job {
        label: format!("leakage-{prefix}-dc"),
        deck: deck_text,
        steps,
        vectors: vec![HOLD_CURRENT.into()],
        measurement: Measurement::Levels { points: POINTS.iter().map(|(name, _)| name.to_string()).collect() },
    }])
}

/// ngspice gives the current into the source's positive node, so the current the source drives
/// into the pad is its negative.
pub fn leakage(figures: &Figures, conditions: &Conditions) -> Result<Leakage> {
    let current = |point: &str| -> Result<f64> {
        let value = figure(figures, &format!("{point}:{HOLD_CURRENT}"))?;
        if !value.is_finite() {
            bail!("leakage at {point} is not a number: {value}");
        }
        Ok(-value)
    };
    Ok(Leakage { iovdd: conditions.iovdd, at_iovdd: current(POINTS[0].0)?, at_ground: current(POINTS[1].0)? })
}

// ROUTE THROUGH A SERIES RESISTOR

/// Drop across the series resistor at the DC figure (V). The junctions and the off pMOS between
/// the pad and iovdd carry nothing with the pad at iovdd, and their current times
/// 1 - exp(-drop / (kT/q)) once it sits below, so the drop is held small against kT/q and not
/// only against iovdd. At 1 mV that is under 5% of their current from -40 to 125 C, where 10 mV
/// takes a quarter at 125 C. On the fresh TriOut16mA at slow_1p08V_3p0V_125C the route read
/// 4.8% below the DC figure at 10 mV and 0.6% below at 1 mV.
pub const ROUTE_DROP: f64 = 1e-3;

/// Largest series resistor (ohm). The least current it admits, 100 pA at ROUTE_DROP, is 100
/// times ngspice's abstol and 30 times the 3 pA that the default gmin of 1e-12 S passes across
/// one junction at 3 V, so a smaller figure cannot be told from the simulator's own error.
pub const LARGEST_RESISTANCE: f64 = 10e6;

/// Capacitance (F) that sets the run length. The pad's own is 0.17 to 0.25 pF, so 2 pF bounds it
/// eight times over. The pad starts 3 V from its end level, and the settling check fails a pad
/// above about 2.4 pF.
pub const CAPACITANCE_BOUND: f64 = 2e-12;

/// Run length in time constants of the series resistor with CAPACITANCE_BOUND.
pub const TIME_CONSTANTS: f64 = 20.0;

/// The drop must move less than this share of itself over the last tenth of the run.
pub const SETTLE_SHARE: f64 = 1e-3;

/// Share of the run at which the drop is first read for the settling check.
pub const SETTLE_FROM: f64 = 0.9;

/// The route must agree with the DC figure within this share of it.
pub const AGREEMENT: f64 = 0.1;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Route {
    pub resistance: f64, // ohm
    pub stop: f64,       // s
}

/// The resistor that drops ROUTE_DROP at the DC figure, rounded to three digits, and the run
/// length. A current too small for LARGEST_RESISTANCE is refused.
pub fn route(dc: &Leakage) -> Result<Route> {
    let current = dc.at_iovdd.abs();
    let least = ROUTE_DROP / LARGEST_RESISTANCE;
    if !current.is_finite() || current < least {
        bail!(
            "the DC leakage at {} V of {:.3e} A is below the {least:.1e} A that a {:.0} Mohm series resistor can measure at {} mV, so the route cannot confirm it",
            dc.iovdd,
            dc.at_iovdd,
            LARGEST_RESISTANCE / 1e6,
            ROUTE_DROP * 1e3
        );
    }
    let resistance: f64 = format!("{:.2e}", ROUTE_DROP / current).parse()?;
    Ok(Route { resistance, stop: TIME_CONSTANTS * resistance * CAPACITANCE_BOUND })
}

pub fn route_job(conditions: &Conditions, netlist: &Path, cell: &str, ports: &[String], dc: &Leakage, prefix: &str) -> Result<Job> {
    let route = route(dc)?;
    let mut values = deck::pad_values(conditions, cell, ports, netlist);
    values.insert("resistance", deck::number(route.resistance));
    let deck_text = deck::render(ROUTE, &values)?;

    // The run spans microseconds to milliseconds of a static pad, so its step is a thousandth of
    // the run and not the arcs' time step. It goes one step past the last read, because ngspice's
    // meas finds no value AT the final time point.
    let step = route.stop / 1000.0;
    let analysis = format!("tran {} {}", deck::number(step), deck::number(route.stop + step));
    let commands = vec![
        format!("meas tran drop_settling FIND v(drop) AT={}", deck::number(SETTLE_FROM * route.stop)),
        format!("meas tran drop_end FIND v(drop) AT={}", deck::number(route.stop)),
    ];
    Ok(Job {
        label: format!("leakage-{prefix}-route"),
        deck: deck_text,
        steps: vec![(Vec::new(), analysis)],
        vectors: vec!["drop_settling".into(), "drop_end".into()],
        measurement: Measurement::Meas { commands },
    })
}

fn drops(figures: &Figures) -> Result<(f64, f64)> {
    let read = |key: &str| -> Result<f64> {
        let value = figure(figures, key)?;
        if !value.is_finite() {
            bail!("{key} is not a number: {value}");
        }
        Ok(value)
    };
    Ok((read("drop_settling")?, read("drop_end")?))
}

/// The route's current (A, into the pad): the drop at the end of the run over the resistor.
pub fn route_current(dc: &Leakage, figures: &Figures) -> Result<f64> {
    let (_, end) = drops(figures)?;
    Ok(end / route(dc)?.resistance)
}

/// A garbled figure is an error. A drop still moving, or a route without a resistor, fails the gate.
pub fn route_gate(dc: &Leakage, figures: &Figures) -> Result<Gate> {
    let name = "leakage:route".to_string();
    let route = match route(dc) {
        Ok(route) => route,
        Err(error) => return Ok(Gate { name, passed: false, line: format!("leakage route: {error:#}") }),
    };
    let (settling, end) = drops(figures)?;
    let setup = format!("{:.3e} ohm from {} V over {:.3e} s", route.resistance, dc.iovdd, route.stop);

    let movement = (end - settling).abs();
    if movement > SETTLE_SHARE * end.abs() {
        return Ok(Gate {
            name,
            passed: false,
            line: format!(
                "leakage route did not settle: the drop across {setup} moved {movement:.3e} V over the last tenth of the run ({settling:.6e} to {end:.6e} V), against {SETTLE_SHARE} of itself"
            ),
        });
    }

    let current = route_current(dc, figures)?;
    let difference = current - dc.at_iovdd;
    let bound = AGREEMENT * dc.at_iovdd.abs();
    Ok(Gate {
        name,
        passed: difference.abs() <= bound,
        line: format!(
            "leakage route through {setup}: {current:.4e} A ({:.4} mV drop) against DC {:.4e} A, difference {difference:+.3e} A, bound {bound:.3e} A",
            end * 1e3,
            dc.at_iovdd
        ),
    })
}

// RUN

/// What one netlist gives: the DC figures, the route's current where it ran, and its gate.
pub struct Measured {
    pub leakage: Leakage,
    pub route: Option<f64>,
    pub gate: Gate,
}

/// Both figures of one netlist (fresh or dosed) and the route, in the caller's run so that its
/// tally counts them. A current too small for the route gives a failing gate with the reason,
/// and the DC figures are still returned.
pub fn measure(run: &mut Run, conditions: &Conditions, netlist: &Path, cell: &str, ports: &[String], prefix: &str) -> Result<Measured> {
    let figures = run.jobs(&jobs(conditions, netlist, cell, ports, prefix)?, &format!("{cell} {prefix} leakage"))?;
    let leakage = leakage(&figures[0], conditions)?;
    if route(&leakage).is_err() {
        return Ok(Measured { leakage, route: None, gate: route_gate(&leakage, &Figures::new())? });
    }
    let job = route_job(conditions, netlist, cell, ports, &leakage, prefix)?;
    let figures = run.jobs(&[job], &format!("{cell} {prefix} leakage route"))?;
    Ok(Measured { leakage, route: Some(route_current(&leakage, &figures[0])?), gate: route_gate(&leakage, &figures[0])? })
}

// REPORT

pub fn section(fresh: &Leakage, dosed: &Leakage, routes: &[Gate]) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "\n## Disabled pad leakage\n");
    let _ = writeln!(text, "c2p_en and c2p are held at 0 V and the pad by a source. Current into the pad is positive.\n");
    let _ = writeln!(text, "| pad (V) | fresh (A) | dosed (A) | dosed / fresh |\n|---|---|---|---|");
    for (level, fresh, dosed) in [(fresh.iovdd, fresh.at_iovdd, dosed.at_iovdd), (0.0, fresh.at_ground, dosed.at_ground)] {
        let ratio = if fresh != 0.0 { format!("{:.3}", dosed / fresh) } else { "-".to_string() };
        let _ = writeln!(text, "| {level:.2} | {fresh:.4e} | {dosed:.4e} | {ratio} |");
    }
    if !routes.is_empty() {
        let _ = writeln!(text);
    }
    for gate in routes {
        let _ = writeln!(text, "{} {}", if gate.passed { "PASS" } else { "MISS" }, gate.line);
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::testing::conditions;

    fn ports() -> Vec<String> {
        ["vss", "vdd", "iovss", "iovdd", "c2p", "c2p_en", "pad"].iter().map(|port| port.to_string()).collect()
    }

    fn dc(at_iovdd: f64) -> Leakage {
        Leakage { iovdd: 3.3, at_iovdd, at_ground: -0.5 * at_iovdd }
    }

    fn drops(settling: f64, end: f64) -> Figures {
        vec![("drop_settling".into(), settling), ("drop_end".into(), end)]
    }

    #[test]
    fn the_dc_job_holds_the_pad_at_iovdd_and_ground_with_the_driver_off() {
        let jobs = jobs(&conditions(), Path::new("nokit.sp"), "nokit_pad", &ports(), "fresh").unwrap();
        let [job] = jobs.as_slice() else { panic!("{} jobs", jobs.len()) };
        assert_eq!(job.label, "leakage-fresh-dc");
        assert!(job.deck.contains("ven c2p_en 0 0\n") && job.deck.contains("vdata c2p 0 0\n"));
        assert!(job.deck.contains("xdut vss vdd iovss iovdd c2p c2p_en pad nokit_pad"));
        assert_eq!(job.steps[0].0, vec!["alter vhold dc = 3.300000e0".to_string()]);
        assert_eq!(job.steps[1].0, vec!["alter vhold dc = 0.000000e0".to_string()]);
    }

    #[test]
    fn the_hold_current_is_turned_into_current_into_the_pad() {
        let figures: Figures = vec![("pad_iovdd:vhold#branch".into(), -2e-9), ("pad_ground:vhold#branch".into(), 1e-9)];
        let found = leakage(&figures, &conditions()).unwrap();
        assert_eq!(found, Leakage { iovdd: 3.3, at_iovdd: 2e-9, at_ground: -1e-9 });
        // one point missing, or not a number
        assert!(leakage(&figures[..1].to_vec(), &conditions()).is_err());
        let garbled: Figures = vec![("pad_iovdd:vhold#branch".into(), f64::NAN), ("pad_ground:vhold#branch".into(), 1e-9)];
        assert!(leakage(&garbled, &conditions()).is_err());
    }

    #[test]
    fn the_resistor_drops_one_millivolt_at_the_dc_figure() {
        let found = route(&dc(1e-9)).unwrap();
        assert_eq!(found.resistance, 1e6);
        assert!((found.stop - 20.0 * 1e6 * 2e-12).abs() < 1e-15);
        // the magnitude sets the resistor, and three digits are kept
        assert_eq!(route(&dc(-3e-9)).unwrap().resistance, 3.33e5);
    }

    #[test]
    fn a_current_below_the_floor_is_refused() {
        // 10 Mohm at 1 mV is 100 pA
        assert!(route(&dc(1.01e-10)).is_ok());
        for current in [0.99e-10, 0.0, -0.5e-10, f64::NAN] {
            let error = route(&dc(current)).unwrap_err().to_string();
            assert!(error.contains("cannot confirm"), "{error}");
        }
        let gate = route_gate(&dc(0.0), &Vec::new()).unwrap();
        assert!(!gate.passed && gate.line.contains("below"), "{}", gate.line);
    }

    #[test]
    fn the_route_agrees_within_a_tenth_of_the_dc_figure() {
        // 1 nA gives 1 Mohm, so the drop in volts is the current times 1e6
        for (current, passed) in [(1.09e-9, true), (1.11e-9, false), (0.91e-9, true), (0.89e-9, false), (2e-9, false), (-1e-9, false)] {
            let drop = current * 1e6;
            let gate = route_gate(&dc(1e-9), &drops(drop, drop)).unwrap();
            assert_eq!(gate.passed, passed, "{}", gate.line);
            assert!(gate.line.contains("bound 1.000e-10 A"), "{}", gate.line);
        }
        // a negative figure is checked the same way
        let gate = route_gate(&dc(-1e-9), &drops(-1.05e-3, -1.05e-3)).unwrap();
        assert!(gate.passed, "{}", gate.line);
    }

    #[test]
    fn a_drop_still_moving_did_not_settle() {
        let gate = route_gate(&dc(1e-9), &drops(1e-3 * (1.0 - 0.0009), 1e-3)).unwrap();
        assert!(gate.passed, "{}", gate.line);
        for settling in [1e-3 * (1.0 - 0.0011), 1e-3 * (1.0 + 0.0011), 0.5] {
            let gate = route_gate(&dc(1e-9), &drops(settling, 1e-3)).unwrap();
            assert!(!gate.passed && gate.line.contains("did not settle"), "{}", gate.line);
        }
    }

    #[test]
    fn a_missing_or_garbled_drop_is_an_error() {
        assert!(route_gate(&dc(1e-9), &drops(1e-3, 1e-3)[..1].to_vec()).is_err());
        assert!(route_gate(&dc(1e-9), &drops(1e-3, f64::NAN)).is_err());
        assert!(route_gate(&dc(1e-9), &drops(f64::INFINITY, 1e-3)).is_err());
    }

    #[test]
    fn the_route_job_reads_the_drop_late_in_the_run() {
        let job = route_job(&conditions(), Path::new("nokit.sp"), "nokit_pad", &ports(), &dc(1e-9), "dosed").unwrap();
        assert_eq!(job.label, "leakage-dosed-route");
        assert!(job.deck.contains("rseries iovdd pad 1.000000e6\n"), "{}", job.deck);
        assert_eq!(job.steps[0].1, "tran 4.000000e-8 4.004000e-5");
        let Measurement::Meas { commands } = &job.measurement else { panic!() };
        assert_eq!(commands[0], "meas tran drop_settling FIND v(drop) AT=3.600000e-5");
        assert_eq!(commands[1], "meas tran drop_end FIND v(drop) AT=4.000000e-5");
        assert!(route_job(&conditions(), Path::new("nokit.sp"), "nokit_pad", &ports(), &dc(1e-11), "dosed").is_err());
    }

    #[test]
    fn the_section_sets_dosed_against_fresh() {
        let gate = Gate { name: "leakage:route".into(), passed: true, line: "leakage route through".into() };
        let text = section(&dc(1e-9), &Leakage { iovdd: 3.3, at_iovdd: 4e-9, at_ground: -1e-9 }, &[gate]);
        assert!(text.contains("## Disabled pad leakage"));
        assert!(text.contains("| 3.30 | 1.0000e-9 | 4.0000e-9 | 4.000 |"), "{text}");
        assert!(text.contains("| 0.00 | -5.0000e-10 | -1.0000e-9 | 2.000 |"), "{text}");
        assert!(text.contains("PASS leakage route through"));
    }
}
