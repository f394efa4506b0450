use crate::arcs::Unit;
use crate::arcs::capacitance::bound_ff;
use crate::deck;
use crate::job::{Figures, Job, Measurement, figure};
use anyhow::{Result, bail};

/// AC frequency of the point conditions, the same as the driver-off integral over the swing.
pub const AC_FREQUENCY: f64 = 1e5;

/// The lock-in's sine: at 1 GHz the 200 fF of a pad is about a thirtieth of a driver's conductance
/// in the current, which whole periods at a 1 ps step still separate.
pub const LOCK_IN_FREQUENCY: f64 = 1e9;
pub const LOCK_IN_AMPLITUDE: f64 = 0.01;
pub const LOCK_IN_STEP: f64 = 1e-12;
const LOCK_IN_SETTLE: f64 = 3e-9;
const LOCK_IN_STOP: f64 = 7e-9;

/// A DC state of the pad for a small-signal capacitance: the driver on or off, c2p high or low,
/// and the pad's DC level as a share of iovdd.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct State {
    pub name: &'static str,
    pub enabled: bool,
    pub data_high: bool,
    pub level_high: bool,
}

/// The driver-on states sit at the level the driver holds. The driver-off states at each rail
/// show how far the junctions alone move the value.
pub const STATES: [State; 4] = [
    State { name: "driver off, pad at 0 V", enabled: false, data_high: false, level_high: false },
    State { name: "driver off, pad at iovdd", enabled: false, data_high: false, level_high: true },
    State { name: "driver on, output low", enabled: true, data_high: false, level_high: false },
    State { name: "driver on, output high", enabled: true, data_high: true, level_high: true },
];

/// Operating points of the leakage job, the pad at 0 V and at iovdd with the driver off.
const LEAKAGE_POINTS: [&str; 2] = ["pad_0V", "pad_iovdd"];

/// The state that the lock-in repeats as a second method, against an AC point at its frequency.
pub const LOCK_IN_STATE: usize = 3;

/// A driver counts as on above 1 mS at the pad and as off below 1 uS. The weakest driver seen on
/// (4 mA, output high) gives 3.8 mS, and a pad with the driver off about 1 nS.
pub const ON_SIEMENS: f64 = 1e-3;
pub const OFF_SIEMENS: f64 = 1e-6;

fn values_of(unit: &Unit, state: &State) -> (std::collections::BTreeMap<&'static str, String>, f64) {
    let conditions = unit.conditions;
    let level = if state.level_high { conditions.iovdd } else { 0.0 };
    let mut values = unit.values();
    values.insert("pin", "pad".to_string());
    values.insert(
        "held",
        format!(
            "ven c2p_en 0 {}\nvdata c2p 0 {}",
            if state.enabled { conditions.vdd } else { 0.0 },
            if state.data_high { conditions.vdd } else { 0.0 }
        ),
    );
    (values, level)
}

fn admittance_job(unit: &Unit, state: &State, frequency: f64) -> Result<Job> {
    let (values, level) = values_of(unit, state);
    Ok(Job {
        label: format!("pad-admittance-{}-{}", state.name.replace([',', ' '], "-").replace("--", "-"), deck::number(frequency)),
        deck: deck::render(deck::CAPACITANCE_AC, &values)?,
        steps: vec![(
            vec![format!("alter vpin dc = {}", deck::number(level))],
            format!("ac lin 1 {} {}", deck::number(frequency), deck::number(frequency)),
        )],
        vectors: vec!["vpin#branch".into()],
        measurement: Measurement::Admittance { frequency },
    })
}

/// One AC job per state, then for LOCK_IN_STATE an AC job at the lock-in's frequency and the lock-in,
/// then the leakage job; `read` takes their figures in this order.
/// The pad's capacitance with the driver on falls above about 100 MHz, where the driver's own
/// resistance cuts off what lies behind it, so the lock-in is compared at its own frequency.
pub fn jobs(unit: &Unit) -> Result<Vec<Job>> {
    let mut jobs = Vec::new();
    for state in &STATES {
        jobs.push(admittance_job(unit, state, AC_FREQUENCY)?);
    }
    jobs.push(admittance_job(unit, &STATES[LOCK_IN_STATE], LOCK_IN_FREQUENCY)?);


    let state = &STATES[LOCK_IN_STATE];
    let (mut values, level) = values_of(unit, state);
    values.insert("level", deck::number(level));
    values.insert("amplitude", deck::number(LOCK_IN_AMPLITUDE));
    values.insert("frequency", deck::number(LOCK_IN_FREQUENCY));
    jobs.push(Job {
        label: "pad-lock-in".into(),
        deck: deck::render(deck::CAPACITANCE_LOCKIN, &values)?,
        steps: vec![(Vec::new(), format!("tran {} {}", deck::number(LOCK_IN_STEP), deck::number(LOCK_IN_STOP)))],
        vectors: vec!["time".into(), "vpin#branch".into()],
        measurement: Measurement::LockIn { frequency: LOCK_IN_FREQUENCY, amplitude: LOCK_IN_AMPLITUDE, start: LOCK_IN_SETTLE, stop: LOCK_IN_STOP },
    });

    // the pad's DC leakage with the driver off, at each rail
    let (values, _) = values_of(unit, &STATES[0]);
    jobs.push(Job {
        label: "pad-leakage".into(),
        deck: deck::render(deck::CAPACITANCE_AC, &values)?,
        steps: [0.0, unit.conditions.iovdd].iter().map(|level| (vec![format!("alter vpin dc = {}", deck::number(*level))], "op".to_string())).collect(),
        vectors: vec!["vpin#branch".into()],
        measurement: Measurement::Levels { points: LEAKAGE_POINTS.iter().map(|point| point.to_string()).collect() },
    });
    Ok(jobs)
}

/// Capacitance (F) and conductance (S) of every state, of the AC point at the lock-in's frequency,
/// and of the lock-in, from the figures of `jobs`.
pub struct Measured {
    pub states: Vec<(State, f64, f64)>,
    pub lock_in_ac: (f64, f64),
    pub lock_in: (f64, f64),
    /// current into the pad (A) with the driver off, at 0 V and at iovdd
    pub leakage: (f64, f64),
}

pub fn read(figures: &[Figures]) -> Result<Measured> {
    if figures.len() != STATES.len() + 3 {
        bail!("{} driver-state figures for {} jobs", figures.len(), STATES.len() + 3);
    }
    let pair = |found: &Figures| -> Result<(f64, f64)> { Ok((figure(found, "capacitance")?, figure(found, "conductance")?)) };
    let mut states = Vec::new();
    for (state, found) in STATES.iter().zip(figures) {
        let (capacitance, conductance) = pair(found)?;
        states.push((*state, capacitance, conductance));
    }
    // ngspice gives the current into the source, so the pad draws its negative
    let leakage = &figures[STATES.len() + 2];
    let current = |point: &str| -> Result<f64> { Ok(-figure(leakage, &format!("{point}:vpin#branch"))?) };
    Ok(Measured {
        states,
        lock_in_ac: pair(&figures[STATES.len()])?,
        lock_in: pair(&figures[STATES.len() + 1])?,
        leakage: (current(LEAKAGE_POINTS[0])?, current(LEAKAGE_POINTS[1])?),
    })
}

/// Every driver-on state must show the driver's conductance and every driver-off state its absence,
/// so that a state with the wrong enable or data level cannot pass as the condition it names.
pub fn states_hold(measured: &Measured) -> (bool, String) {
    let mut passed = true;
    let mut lines = Vec::new();
    for (state, _, conductance) in &measured.states {
        let holds = if state.enabled { *conductance > ON_SIEMENS } else { *conductance < OFF_SIEMENS };
        passed &= holds;
        lines.push(format!("{} {conductance:.3e} S", state.name));
    }
    (passed, format!("driver states by pad conductance (on above {ON_SIEMENS} S, off below {OFF_SIEMENS} S): {}", lines.join(", ")))
}

/// The conditions within `bound_ff` of a kit value (fF), nearest first, each with its difference
/// (kit - condition) in fF. An empty list means the value is unexplained.
pub fn matches(kit_ff: f64, conditions: &[(String, f64)], bound_ff: f64) -> Result<Vec<(String, f64)>> {
    if !kit_ff.is_finite() || conditions.iter().any(|(_, value)| !value.is_finite()) {
        bail!("a capacitance to match is not a number");
    }
    let mut found: Vec<(String, f64)> = conditions
        .iter()
        .map(|(name, value)| (name.clone(), kit_ff - value))
        .filter(|(_, difference)| difference.abs() <= bound_ff)
        .collect();
    found.sort_by(|first, second| first.1.abs().total_cmp(&second.1.abs()));
    Ok(found)
}

/// The lock-in against the AC point of the same state and frequency, within the pad class's bound.
pub fn second_method(unit: &Unit, measured: &Measured) -> (bool, String) {
    let bound = bound_ff(unit.kind, "pad");
    let state = STATES[LOCK_IN_STATE];
    let (small_signal, conductance) = measured.lock_in_ac;
    let difference = (measured.lock_in.0 - small_signal) * 1e15;
    let passed = difference.abs() <= bound;
    let line = format!(
        "pad capacitance, {}, at {} GHz: lock-in {:.2} fF against AC {:.2} fF, {difference:+.2} fF apart (bound {bound} fF); conductance {:.4} S against {:.4} S",
        state.name,
        LOCK_IN_FREQUENCY * 1e-9,
        measured.lock_in.0 * 1e15,
        small_signal * 1e15,
        measured.lock_in.1,
        conductance
    );
    (passed, line)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn conditions() -> Vec<(String, f64)> {
        vec![("first".to_string(), 160.0), ("second".to_string(), 240.0), ("third".to_string(), 236.0)]
    }

    #[test]
    fn nearest_match_first_in_both_orders() {
        let found = matches(239.0, &conditions(), 10.0).unwrap();
        assert_eq!(found.iter().map(|(name, _)| name.as_str()).collect::<Vec<_>>(), ["second", "third"]);
        let mut reversed = conditions();
        reversed.reverse();
        assert_eq!(matches(239.0, &reversed, 10.0).unwrap(), found);
        assert!((found[0].1 - -1.0).abs() < 1e-12);
    }

    #[test]
    fn a_value_just_past_the_bound_is_unexplained() {
        assert_eq!(matches(170.0, &conditions(), 10.0).unwrap().len(), 1);
        assert!(matches(170.01, &conditions(), 10.0).unwrap().is_empty());
        assert!(matches(149.99, &conditions(), 10.0).unwrap().is_empty());
    }

    #[test]
    fn garbled_figures_fail() {
        assert!(matches(f64::NAN, &conditions(), 10.0).is_err());
        let short: Vec<Figures> = vec![vec![("capacitance".into(), 1e-13), ("conductance".into(), 1e-6)]; STATES.len() + 2];
        assert!(read(&short).is_err());
        let mut missing = vec![vec![("capacitance".into(), 1e-13), ("conductance".into(), 1e-6)]; STATES.len() + 2];
        missing.push(vec![("pad_0V:vpin#branch".into(), 1e-9), ("pad_iovdd:vpin#branch".into(), -2e-9)]);
        let measured = read(&missing).unwrap();
        // the current drawn by the pad is the negative of the source's branch current
        assert_eq!(measured.leakage, (-1e-9, 2e-9));
        missing[2].pop();
        assert!(read(&missing).is_err());
    }

    fn measured(conductances: [f64; 4]) -> Measured {
        Measured {
            states: STATES.iter().zip(conductances).map(|(state, conductance)| (*state, 1e-13, conductance)).collect(),
            lock_in_ac: (1e-13, 1e-2),
            lock_in: (1e-13, 1e-2),
            leakage: (0.0, 0.0),
        }
    }

    #[test]
    fn jobs_come_in_the_order_that_read_takes() {
        let conditions = crate::testing::conditions();
        let cell = crate::liberty::Cell { name: "nokit_pad".into(), area: 1.0, pad_cell: true, pg_pins: Vec::new(), pins: Vec::new(), leakage: Vec::new() };
        let ports = vec!["vss".to_string(), "vdd".into(), "iovss".into(), "iovdd".into(), "c2p".into(), "c2p_en".into(), "pad".into()];
        let unit = Unit { cell: "nokit_pad", kind: crate::kit::PadKind::TriOut, ports: &ports, kit_cell: &cell, conditions: &conditions, netlist: std::path::Path::new("nokit.sp"), reference: None, fill_from: None };
        let jobs = jobs(&unit).unwrap();
        assert_eq!(jobs.len(), STATES.len() + 3);
        assert!(jobs[..=STATES.len()].iter().all(|job| matches!(job.measurement, Measurement::Admittance { .. })));
        assert!(matches!(jobs[STATES.len() + 1].measurement, Measurement::LockIn { .. }));
        assert!(matches!(jobs[STATES.len() + 2].measurement, Measurement::Levels { .. }));
        // driver on and c2p high in the lock-in's state
        assert!(jobs[STATES.len() + 1].deck.contains("ven c2p_en 0 1.2\nvdata c2p 0 1.2"));
    }

    #[test]
    fn driver_states_just_past_their_conductance_limits_fail() {
        assert!(states_hold(&measured([1e-9, 1e-9, 4e-3, 4e-3])).0);
        assert!(!states_hold(&measured([1.01e-6, 1e-9, 4e-3, 4e-3])).0);
        assert!(!states_hold(&measured([1e-9, 1e-9, 4e-3, 0.99e-3])).0);
        // off and on swapped
        assert!(!states_hold(&measured([4e-3, 4e-3, 1e-9, 1e-9])).0);
        assert!(!states_hold(&measured([f64::NAN, 1e-9, 4e-3, 4e-3])).0);
        assert!(!states_hold(&measured([1e-9, 1e-9, 4e-3, f64::NAN])).0);
    }

    #[test]
    fn lock_in_just_past_the_pad_bound_fails() {
        let conditions = crate::testing::conditions();
        let cell = crate::liberty::Cell { name: "nokit_pad".into(), area: 1.0, pad_cell: true, pg_pins: Vec::new(), pins: Vec::new(), leakage: Vec::new() };
        let unit = Unit { cell: "nokit_pad", kind: crate::kit::PadKind::TriOut, ports: &[], kit_cell: &cell, conditions: &conditions, netlist: std::path::Path::new("nokit.sp"), reference: None, fill_from: None };
        let with = |lock_in: f64, ac: f64| Measured { lock_in: (lock_in, 1e-2), lock_in_ac: (ac, 1e-2), ..measured([1e-9, 1e-9, 4e-3, 4e-3]) };
        // the three-state pad's bound is 10 fF, in both orders
        assert!(second_method(&unit, &with(209.99e-15, 200e-15)).0);
        assert!(!second_method(&unit, &with(210.01e-15, 200e-15)).0);
        assert!(!second_method(&unit, &with(200e-15, 210.01e-15)).0);
        assert!(!second_method(&unit, &with(f64::NAN, 200e-15)).0);
    }
}
