use super::{Class, Grid, Part, Step, Unit, finish_tables, plan_points};
use crate::conditions::{Conditions, Edge};
use crate::deck;
use crate::job::{Figures, Job, MAX_STEP, Measurement};
use crate::liberty::{TimingSense, TimingType};
use crate::pool::Run;
use anyhow::{Result, anyhow, bail};

pub const RELATED_PIN: &str = "pad";

/// pad to p2c with the driver off; its sense comes from the logic run.
pub struct PadToCore {
    class: Class,
    grid: Option<Grid>,
}

impl PadToCore {
    pub fn new(sense: TimingSense) -> Result<PadToCore> {
        if sense == TimingSense::NonUnate {
            bail!("the pad to p2c arc needs a unate sense from the logic run");
        }
        let class = Class {
            name: "pad_to_core",
            pin: "p2c",
            related_pin: RELATED_PIN,
            timing_type: TimingType::Combinational,
            timing_sense: sense,
            midpoints: true,
        };
        Ok(PadToCore { class, grid: None })
    }
}

impl Step for PadToCore {
    fn plan(&mut self, unit: &Unit) -> Result<Vec<Job>> {
        let grid = Grid::from_kit(unit, &self.class)?;
        let deck = deck::render(deck::PAD_TO_CORE, &unit.values())?;
        let span = unit.conditions.thresholds.slew_span(Edge::Rise);
        let positive = self.class.timing_sense == TimingSense::PositiveUnate;
        let jobs = plan_points(&self.class, &grid, 1, |label, slew, load| {
            let window = grid.window(slew, load, slew * 1e-9 / span, true)?;
            Ok(vec![job(label, &deck, unit.conditions, positive, slew, load, window)])
        })?;
        self.grid = Some(grid);
        Ok(jobs)
    }

    fn finish(&mut self, _unit: &Unit, figures: &[Figures], _run: &mut Run) -> Result<Part> {
        let grid = self.grid.as_ref().ok_or_else(|| anyhow!("pad to p2c arc finished before it was planned"))?;
        let (part, _) = finish_tables(&self.class, grid, figures, 1, &super::TABLES)?;
        Ok(part)
    }
}

/// A pad-to-core point: the pad rises from iovss to iovdd and falls again on the given slew
/// (ns, between the slew thresholds of the iovdd swing), with the load (pF) on p2c.
pub fn job(label: String, deck_text: &str, conditions: &Conditions, positive: bool, slew: f64, load: f64, window: f64) -> Job {
    let ramp = slew * 1e-9 / conditions.thresholds.slew_span(Edge::Rise);
    let first = 1e-9;
    let second = first + window;
    let stop = second + window;
    let iovdd = conditions.iovdd;
    let source = deck::pwl(&[(0.0, 0.0), (first, 0.0), (first + ramp, iovdd), (second, iovdd), (second + ramp, 0.0), (stop, 0.0)]);
    let alters = vec![
        format!("alter @vpad[pwl] = {source}"),
        format!("alter @cload[capacitance] = {}", deck::number(load * 1e-12)),
    ];
    Job {
        label,
        deck: deck_text.to_string(),
        steps: vec![(alters, format!("tran {} {}", deck::number(MAX_STEP), deck::number(stop)))],
        vectors: vec!["time".into(), "pad".into(), "p2c".into()],
        measurement: Measurement::PadToCore { positive, first, second, window },
    }
}
