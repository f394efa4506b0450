use super::{Gate, Part, Unit};
use crate::deck;
use crate::gates;
use crate::job::{Figures, Job, Measurement, figure};
use crate::kit::PadKind;
use crate::liberty::TimingSense;
use anyhow::Result;
use std::fmt::Write as _;

/// Operating points that show the pad's function and its three-state condition against a 10 kohm
/// pull, which stands for a driver outside the chip. Each name reads c2p, c2p_en and the rail
/// the pull goes to. Every pull is tried at every input, because a pad that only followed the pull
/// where it is expected to follow c2p could not be told from one that is driven.
pub const POINTS: [(&str, f64, f64, bool); 8] = [
    ("c2p0_en1_pullup", 0.0, 1.0, true),
    ("c2p1_en1_pulldown", 1.0, 1.0, false),
    ("c2p0_en0_pullup", 0.0, 0.0, true),
    ("c2p1_en0_pulldown", 1.0, 0.0, false),
    ("c2p0_en1_pulldown", 0.0, 1.0, false),
    ("c2p1_en1_pullup", 1.0, 1.0, true),
    ("c2p0_en0_pulldown", 0.0, 0.0, false),
    ("c2p1_en0_pullup", 1.0, 0.0, true),
];

/// What the logic run showed of the cell, besides its gate.
pub struct Function {
    /// how p2c follows the pad, where the cell has p2c and it follows or inverts the pad at every point
    pub p2c_sense: Option<TimingSense>,
    /// Liberty's three_state of the pad as the run shows it (`c2p_en'` or `c2p_en`), where it decides
    pub three_state: Option<String>,
    /// Liberty's function of the pad while driven (`c2p` or `c2p'`), where the run decides it
    pub pad_function: Option<String>,
}

/// The pad's level at a point: high, low, or neither.
fn level(value: f64, iovdd: f64) -> Option<bool> {
    if gates::level_matches(value, iovdd, true) {
        Some(true)
    } else if gates::level_matches(value, iovdd, false) {
        Some(false)
    } else {
        None
    }
}

/// Three-state condition and function from the pad levels at every point, keyed by (c2p, c2p_en, pull up).
/// At one enable level the pad is driven when its level depends on c2p and not on the pull, and it is
/// high-impedance when it follows the pull at every c2p.
fn observe(levels: &[((bool, bool, bool), Option<bool>)]) -> (Option<String>, Option<String>) {
    let at = |data: bool, enable: bool, pull_up: bool| {
        levels.iter().find(|(key, _)| *key == (data, enable, pull_up)).and_then(|(_, level)| *level)
    };
    let driven = |enable: bool| -> Option<bool> {
        let low = at(false, enable, true).filter(|level| Some(*level) == at(false, enable, false))?;
        let high = at(true, enable, true).filter(|level| Some(*level) == at(true, enable, false))?;
        (low != high).then_some(high)
    };
    let floating = |enable: bool| {
        [false, true].iter().all(|data| at(*data, enable, true) == Some(true) && at(*data, enable, false) == Some(false))
    };
    let enable_level = match (driven(true).is_some() && floating(false), driven(false).is_some() && floating(true)) {
        (true, false) => Some(true),
        (false, true) => Some(false),
        _ => None,
    };
    let three_state = enable_level.map(|high| if high { "c2p_en'".to_string() } else { "c2p_en".to_string() });
    let function = enable_level.and_then(driven).map(|follows| if follows { "c2p".to_string() } else { "c2p'".to_string() });
    (three_state, function)
}

pub fn job(unit: &Unit) -> Result<Job> {
    let mut vectors = vec!["pad".to_string()];
    if unit.kind == PadKind::InOut {
        vectors.push("p2c".into());
    }
    let mut values = unit.values();
    values.insert("saved", vectors.join(" "));
    let deck_text = deck::render(deck::LOGIC, &values)?;
    let conditions = unit.conditions;
    let steps = POINTS
        .iter()
        .map(|(_, data, enable, pull_up)| {
            let pull = if *pull_up { conditions.iovdd } else { 0.0 };
            (
                vec![
                    format!("alter vdata dc = {}", deck::number(data * conditions.vdd)),
                    format!("alter ven dc = {}", deck::number(enable * conditions.vdd)),
                    format!("alter vpull dc = {}", deck::number(pull)),
                ],
                "op".to_string(),
            )
        })
        .collect();
    Ok(Job {
        label: "logic".into(),
        deck: deck_text,
        steps,
        vectors,
        measurement: Measurement::Levels { points: POINTS.iter().map(|point| point.0.to_string()).collect() },
    })
}

/// The pad must follow c2p while c2p_en is high and follow the pull while it is low. p2c, where
/// the cell has it, must follow the pad (positive unate) or invert it (negative unate) at every
/// point on the vdd rail, and the kit's function of p2c must say the same.
pub fn finish(unit: &Unit, figures: &Figures) -> Result<(Part, Function)> {
    let (vdd, iovdd) = (unit.conditions.vdd, unit.conditions.iovdd);
    let mut lines = Vec::new();
    let mut pad_ok = true;
    let (mut follows, mut inverts) = (true, true);
    let mut levels = Vec::new();
    for (name, data, enable, pull_up) in POINTS {
        let pad = figure(figures, &format!("{name}:pad"))?;
        levels.push(((data > 0.5, enable > 0.5, pull_up), level(pad, iovdd)));
        let expected = gates::pad_expected_high(data > 0.5, enable > 0.5, pull_up);
        pad_ok &= gates::level_matches(pad, iovdd, expected);
        if unit.kind == PadKind::InOut {
            let p2c = figure(figures, &format!("{name}:p2c"))?;
            follows &= gates::level_matches(p2c, vdd, expected);
            inverts &= gates::level_matches(p2c, vdd, !expected);
            lines.push(format!("{name} pad {pad:.3} V, p2c {p2c:.3} V"));
        } else {
            lines.push(format!("{name} pad {pad:.3} V"));
        }
    }

    let mut part = Part::default();
    writeln!(part.section, "\n## Function and three-state\n{}", lines.join("\n"))?;
    part.gates.push(Gate {
        name: "logic".into(),
        passed: pad_ok,
        line: format!("pad follows c2p when c2p_en is high and the pull when it is low: {}", lines.join(", ")),
    });
    let (three_state, pad_function) = observe(&levels);
    let mut function = Function { p2c_sense: None, three_state, pad_function };
    if unit.kind == PadKind::InOut {
        let sense = match (follows, inverts) {
            (true, false) => Some(TimingSense::PositiveUnate),
            (false, true) => Some(TimingSense::NegativeUnate),
            _ => None,
        };
        let kit_function = unit.kit_pin("p2c")?.function.clone().unwrap_or_default();
        let kit_sense = match kit_function.as_str() {
            "pad" => Some(TimingSense::PositiveUnate),
            "pad'" | "!pad" => Some(TimingSense::NegativeUnate),
            _ => None,
        };
        let passed = sense.is_some() && sense == kit_sense;
        part.gates.push(Gate {
            name: "logic:p2c".into(),
            passed,
            line: format!("p2c against the pad at every point: {}, kit function \"{kit_function}\"",
                match sense {
                    Some(TimingSense::PositiveUnate) => "follows",
                    Some(_) => "inverts",
                    None => "neither follows nor inverts",
                }),
        });
        if sense.is_some() && sense != kit_sense {
            part.findings.push(format!("kit p2c function \"{kit_function}\" disagrees with our logic run"));
        }
        function.p2c_sense = sense;
    }
    Ok((part, function))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::Cell;
    use crate::testing::{conditions, output_pin as pin};
    use std::path::Path;

    fn check(kind: PadKind, p2c_function: &str, levels: [(f64, f64); 8]) -> Result<(Part, Function)> {
        let cell = Cell { name: "nokit_pad".into(), area: 1.0, pad_cell: true, pg_pins: Vec::new(), pins: vec![pin("pad", Some("c2p")), pin("p2c", Some(p2c_function))], leakage: Vec::new() };
        let conditions = conditions();
        let ports = Vec::new();
        let unit = Unit { cell: "nokit_pad", kind, ports: &ports, kit_cell: &cell, conditions: &conditions, netlist: Path::new("nokit.sp"), reference: None, fill_from: None };
        let mut figures = Vec::new();
        for ((name, ..), (pad, p2c)) in POINTS.iter().zip(levels) {
            figures.push((format!("{name}:pad"), pad));
            figures.push((format!("{name}:p2c"), p2c));
        }
        finish(&unit, &figures)
    }

    // pad and p2c at the four points, with p2c following the pad
    const FOLLOWING: [(f64, f64); 8] = [(0.018, 0.0), (3.278, 1.2), (3.3, 1.2), (0.0, 0.0), (0.0, 0.0), (3.3, 1.2), (0.0, 0.0), (3.3, 1.2)];
    const INVERTING: [(f64, f64); 8] = [(0.018, 1.2), (3.278, 0.0), (3.3, 0.0), (0.0, 1.2), (0.0, 1.2), (3.3, 0.0), (0.0, 1.2), (3.3, 0.0)];

    fn pads(levels: [f64; 8]) -> [(f64, f64); 8] {
        levels.map(|pad| (pad, if pad > 1.65 { 1.2 } else { 0.0 }))
    }

    #[test]
    fn three_state_and_function_in_both_polarities() {
        let (_, function) = check(PadKind::TriOut, "pad", FOLLOWING).unwrap();
        assert_eq!((function.three_state.as_deref(), function.pad_function.as_deref()), (Some("c2p_en'"), Some("c2p")));
        // driven while c2p_en is low, and inverting c2p there
        let opposite = pads([3.3, 0.0, 3.3, 0.0, 0.0, 3.3, 3.3, 0.0]);
        let (part, function) = check(PadKind::TriOut, "pad", opposite).unwrap();
        assert_eq!((function.three_state.as_deref(), function.pad_function.as_deref()), (Some("c2p_en"), Some("c2p'")));
        assert!(part.gates.iter().any(|gate| gate.name == "logic" && !gate.passed));
    }

    #[test]
    fn a_pad_that_only_follows_the_pull_decides_nothing() {
        // every point follows its pull, so the pad is never driven
        let floating = pads([3.3, 0.0, 3.3, 0.0, 0.0, 3.3, 0.0, 3.3]);
        let (_, function) = check(PadKind::TriOut, "pad", floating).unwrap();
        assert_eq!((function.three_state, function.pad_function), (None, None));
        // one point between the rails leaves the enable level undecided
        let mut halfway = FOLLOWING;
        halfway[4].0 = 1.65;
        let (_, function) = check(PadKind::TriOut, "pad", halfway).unwrap();
        assert_eq!(function.three_state, None);
    }

    #[test]
    fn p2c_sense_in_both_orders() {
        let (part, function) = check(PadKind::InOut, "pad", FOLLOWING).unwrap();
        assert_eq!(function.p2c_sense, Some(TimingSense::PositiveUnate));
        assert!(part.gates.iter().all(|gate| gate.passed));
        let (part, function) = check(PadKind::InOut, "pad'", INVERTING).unwrap();
        assert_eq!(function.p2c_sense, Some(TimingSense::NegativeUnate));
        assert!(part.gates.iter().all(|gate| gate.passed));
    }

    #[test]
    fn p2c_against_the_kit_function_is_a_miss_and_a_finding() {
        let (part, _) = check(PadKind::InOut, "pad", INVERTING).unwrap();
        assert!(part.gates.iter().any(|gate| gate.name == "logic:p2c" && !gate.passed));
        assert_eq!(part.findings.len(), 1);
    }

    #[test]
    fn levels_just_past_the_rail_limits_fail() {
        // 90% of the 1.2 V rail is 1.08 V, and of the 3.3 V rail 2.97 V
        let mut p2c_low = FOLLOWING;
        p2c_low[1].1 = 1.079;
        let (part, function) = check(PadKind::InOut, "pad", p2c_low).unwrap();
        assert_eq!(function.p2c_sense, None);
        assert!(part.gates.iter().any(|gate| !gate.passed));
        p2c_low[1].1 = 1.081;
        assert_eq!(check(PadKind::InOut, "pad", p2c_low).unwrap().1.p2c_sense, Some(TimingSense::PositiveUnate));
        let mut pad_low = FOLLOWING;
        pad_low[2].0 = 2.969;
        let (part, _) = check(PadKind::TriOut, "pad", pad_low).unwrap();
        assert!(part.gates.iter().any(|gate| gate.name == "logic" && !gate.passed));
    }

    #[test]
    fn missing_level_fails() {
        let cell = Cell { name: "nokit_pad".into(), area: 1.0, pad_cell: true, pg_pins: Vec::new(), pins: vec![pin("pad", Some("c2p")), pin("p2c", Some("pad"))], leakage: Vec::new() };
        let conditions = conditions();
        let ports = Vec::new();
        let unit = Unit { cell: "nokit_pad", kind: PadKind::InOut, ports: &ports, kit_cell: &cell, conditions: &conditions, netlist: Path::new("nokit.sp"), reference: None, fill_from: None };
        let pad_only: Figures = POINTS.iter().map(|(name, ..)| (format!("{name}:pad"), 0.0)).collect();
        assert!(finish(&unit, &pad_only).is_err());
    }
}
