use super::{Gate, KIT_MEDIAN_LIMIT_PCT, Part, Step, Unit};
use crate::deck;
use crate::gates;
use crate::job::{Figures, Job, Measurement, figure};
use crate::kit::PadKind;
use crate::pool::Run;
use anyhow::{Result, bail};
use std::fmt::Write as _;

/// One bound for the core-input class (c2p, c2p_en) between charge over swing and the AC integral.
/// doc/method.md gives the reason for the value.
pub const CORE_BOUND_FF: f64 = 2.0;

/// One bound for the pad of the three-state output class against the AC integral, driver off.
/// doc/method.md gives the reason for the value.
pub const PAD_BOUND_FF: f64 = 10.0;

/// One bound for the pad of the bidirectional class, driver off, with its input path.
/// doc/method.md gives the reason for the value.
pub const INOUT_PAD_BOUND_FF: f64 = 10.0;

pub const PINS: [&str; 3] = ["c2p", "c2p_en", "pad"];

/// Largest time step of a charge run, whatever the arcs use: the 100 ps ramps need ten steps each.
pub const CHARGE_STEP: f64 = 10e-12;

pub fn bound_ff(kind: PadKind, pin: &str) -> f64 {
    match (pin, kind) {
        ("pad", PadKind::TriOut) => PAD_BOUND_FF,
        ("pad", PadKind::InOut) => INOUT_PAD_BOUND_FF,
        _ => CORE_BOUND_FF,
    }
}

/// Each pin's capacitance by charge over swing and by the AC integral over the same swing.
#[derive(Default)]
pub struct Capacitance;

impl Step for Capacitance {
    fn plan(&mut self, unit: &Unit) -> Result<Vec<Job>> {
        let mut jobs = Vec::new();
        for pin in PINS {
            let (charge, small_signal) = jobs_of(unit, pin)?;
            jobs.push(charge);
            jobs.push(small_signal);
        }
        Ok(jobs)
    }

    fn finish(&mut self, unit: &Unit, figures: &[Figures], _run: &mut Run) -> Result<Part> {
        if figures.len() != 2 * PINS.len() {
            bail!("{} capacitance figures for {} pins", figures.len(), PINS.len());
        }
        let mut part = Part::default();
        writeln!(part.section, "\n## Pin capacitance (charge over swing against the AC integral)")?;
        for (number, pin) in PINS.iter().enumerate() {
            let charge = &figures[2 * number];
            let small_signal = figure(&figures[2 * number + 1], "capacitance")?;
            let rise = figure(charge, "rise_capacitance")?;
            let fall = figure(charge, "fall_capacitance")?;
            let bound = bound_ff(unit.kind, pin);
            let (passed, difference) = gates::capacitance(rise, fall, small_signal, bound)?;
            let line = format!("{pin} capacitance: charge {:.2}/{:.2} fF against AC {:.2} fF, {difference:.2} fF apart (bound {bound} fF)", rise * 1e15, fall * 1e15, small_signal * 1e15);
            writeln!(part.section, "{line}")?;
            part.gates.push(Gate { name: format!("capacitance:{pin}"), passed, line });
            if let Some((kit_rise, kit_fall)) = unit.kit_pin(pin)?.capacitance {
                let ours = (rise + fall) / 2.0 * 1e12;
                let error = ((kit_rise + kit_fall) / 2.0 - ours) / ours;
                writeln!(part.section, "{pin} kit capacitance {:.2}/{:.2} fF, {:+.1}% against ours", kit_rise * 1e3, kit_fall * 1e3, 100.0 * error)?;
                if error.abs() > KIT_MEDIAN_LIMIT_PCT / 100.0 {
                    let condition = if *pin == "pad" { ", taken with the driver off" } else { "" };
                    part.findings.push(format!("kit {pin} capacitance {:.2}/{:.2} fF is {:+.1}% against our {:.2}/{:.2} fF{condition}", kit_rise * 1e3, kit_fall * 1e3, 100.0 * error, rise * 1e15, fall * 1e15));
                }
            }
            // a capacitance that misses its bound is left out of the Liberty
            if passed {
                part.capacitance.push((pin.to_string(), rise * 1e12, fall * 1e12));
            } else {
                part.left_out.push(format!("{pin} capacitance"));
            }
        }
        Ok(part)
    }
}

/// A pin's charge-over-swing job (one ramp up and one down, 100 ps each) and its AC job.
pub fn jobs_of(unit: &Unit, pin: &str) -> Result<(Job, Job)> {
    let conditions = unit.conditions;
    let (held, swing) = match pin {
        "c2p" => (format!("ven c2p_en 0 {}", conditions.vdd), conditions.vdd),
        "c2p_en" => ("vdata c2p 0 0".to_string(), conditions.vdd),
        // the driver is off, so the pad's own capacitance is measured
        "pad" => ("ven c2p_en 0 0\nvdata c2p 0 0".to_string(), conditions.iovdd),
        other => bail!("no capacitance set-up for pin {other}"),
    };
    let mut values = unit.values();
    values.insert("pin", pin.to_string());
    values.insert("held", held);
    values.insert("swing", format!("{swing}"));
    let charge_deck = deck::render(deck::CAPACITANCE, &values)?;
    values.remove("swing");
    let ac_deck = deck::render(deck::CAPACITANCE_AC, &values)?;

    let ramp = 100e-12;
    let (first, window) = (1e-9, 10e-9);
    let second = first + window;
    let stop = second + window;
    let source = deck::pwl(&[(0.0, 0.0), (first, 0.0), (first + ramp, swing), (second, swing), (second + ramp, 0.0), (stop, 0.0)]);
    let charge = Job {
        label: format!("capacitance-{pin}"),
        deck: charge_deck,
        steps: vec![(vec![format!("alter @vpin[pwl] = {source}")], format!("tran {} {}", deck::number(CHARGE_STEP), deck::number(stop)))],
        vectors: vec!["time".into(), "vpin#branch".into()],
        measurement: Measurement::Charge { swing, first, second, window },
    };

    // 10 mV steps resolve the narrow high-gain region where the first gate switches
    let count = (swing / 0.01).round() as usize;
    let levels: Vec<f64> = (0..=count).map(|step| swing * step as f64 / count as f64).collect();
    let frequency = 1e5;
    let steps = levels
        .iter()
        .map(|level| {
            (
                vec![format!("alter vpin dc = {}", deck::number(*level))],
                format!("ac lin 1 {} {}", deck::number(frequency), deck::number(frequency)),
            )
        })
        .collect();
    let small_signal = Job {
        label: format!("capacitance-ac-{pin}"),
        deck: ac_deck,
        steps,
        vectors: vec!["vpin#branch".into()],
        measurement: Measurement::SmallSignal { levels, frequency },
    };
    Ok((charge, small_signal))
}
