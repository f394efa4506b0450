use super::{PAD_ARC_STEP, Class, Grid, Part, Step, TableArc, Unit, finish_arc, plan_arc, up_and_down};
use crate::conditions::{Conditions, Edge};
use crate::deck;
use crate::job::{Figures, Job, Measurement};
use crate::liberty::{TimingSense, TimingType};
use crate::pool::Run;
use anyhow::{Result, anyhow};

pub const CLASS: Class = Class {
    name: "data",
    pin: "pad",
    related_pin: "c2p",
    timing_type: TimingType::Combinational,
    timing_sense: TimingSense::PositiveUnate,
    midpoints: false,
    max_step: PAD_ARC_STEP,
    aged_subset: true,
    light_loads: &[],
};

/// c2p to pad with the driver on: one transient per point carries both edges.
#[derive(Default)]
pub struct Data {
    grid: Option<Grid>,
    deck: String,
}

impl TableArc for Data {
    fn class(&self) -> &Class {
        &CLASS
    }

    fn per_point(&self) -> usize {
        1
    }

    fn prepare(&mut self, unit: &Unit) -> Result<()> {
        self.grid = Some(Grid::from_kit(unit, &CLASS)?);
        self.deck = deck::render(deck::DATA, &unit.values())?;
        Ok(())
    }

    fn grid(&self) -> Result<&Grid> {
        self.grid.as_ref().ok_or_else(|| anyhow!("data arc used before it was planned"))
    }

    fn point_jobs(&self, unit: &Unit, label: String, slew: f64, load: f64) -> Result<Vec<Job>> {
        let span = unit.conditions.thresholds.slew_span(Edge::Rise);
        let window = self.grid()?.window(slew, load, slew * 1e-9 / span, true)?;
        Ok(vec![job(label, &self.deck, unit.conditions, slew, load, window)])
    }
}

impl Step for Data {
    fn plan(&mut self, unit: &Unit) -> Result<Vec<Job>> {
        plan_arc(self, unit)
    }

    fn finish(&mut self, unit: &Unit, figures: &[Figures], run: &mut Run) -> Result<Part> {
        let (part, _) = finish_arc(self, unit, figures, &mut |jobs, title| run.jobs(jobs, title), &super::TABLES)?;
        Ok(part)
    }
}

/// A data-path point: c2p rises, then falls, on the given slew (ns, between the slew thresholds),
/// with the load (pF) on pad. `window` (s) is the time each edge gets to settle.
pub fn job(label: String, deck_text: &str, conditions: &Conditions, slew: f64, load: f64, window: f64) -> Job {
    let ramp = slew * 1e-9 / conditions.thresholds.slew_span(Edge::Rise);
    let (step, first, second) = up_and_down(conditions, CLASS.max_step, "vdata", conditions.vdd, ramp, load, window);
    Job {
        label,
        deck: deck_text.to_string(),
        steps: vec![step],
        vectors: vec!["time".into(), "c2p".into(), "pad".into()],
        measurement: Measurement::Data { first, second, window },
    }
}
