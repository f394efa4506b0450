use super::{PAD_ARC_STEP, transient, Class, Grid, Part, Step, TableArc, Unit, finish_arc, plan_arc};
use crate::conditions::{Conditions, Edge};
use crate::deck;
use crate::job::{Figures, Job, Measurement};
use crate::liberty::{TimingSense, TimingType};
use crate::pool::Run;
use anyhow::{Result, anyhow};

/// three_state "c2p_en'" makes the enable arc positive unate: cell_rise is Z to 1.
pub const CLASS: Class = Class {
    name: "enable",
    pin: "pad",
    related_pin: "c2p_en",
    timing_type: TimingType::ThreeStateEnable,
    timing_sense: TimingSense::PositiveUnate,
    midpoints: false,
    max_step: PAD_ARC_STEP,
    aged_subset: true,
    light_loads: &[],
};

/// c2p_en to pad, Z to 1 and Z to 0. Each edge needs its own deck, because the pad starts at
/// the other rail by `.ic`.
#[derive(Default)]
pub struct Enable {
    grid: Option<Grid>,
    rise: String,
    fall: String,
}

impl TableArc for Enable {
    fn class(&self) -> &Class {
        &CLASS
    }

    fn per_point(&self) -> usize {
        2
    }

    fn prepare(&mut self, unit: &Unit) -> Result<()> {
        self.grid = Some(Grid::from_kit(unit, &CLASS)?);
        self.rise = deck(unit, Edge::Rise)?;
        self.fall = deck(unit, Edge::Fall)?;
        Ok(())
    }

    fn grid(&self) -> Result<&Grid> {
        self.grid.as_ref().ok_or_else(|| anyhow!("enable arc used before it was planned"))
    }

    fn point_jobs(&self, unit: &Unit, label: String, slew: f64, load: f64) -> Result<Vec<Job>> {
        let span = unit.conditions.thresholds.slew_span(Edge::Rise);
        let window = self.grid()?.window(slew, load, slew * 1e-9 / span, true)?;
        Ok(vec![
            job(label.clone(), &self.rise, unit.conditions, Edge::Rise, slew, load, window),
            job(label, &self.fall, unit.conditions, Edge::Fall, slew, load, window),
        ])
    }
}

impl Step for Enable {
    fn plan(&mut self, unit: &Unit) -> Result<Vec<Job>> {
        plan_arc(self, unit)
    }

    fn finish(&mut self, unit: &Unit, figures: &[Figures], run: &mut Run) -> Result<Part> {
        let (part, _) = finish_arc(self, unit, figures, &mut |jobs, title| run.jobs(jobs, title), &super::TABLES)?;
        Ok(part)
    }
}

/// Enable deck for one pad edge: c2p at the level the pad goes to, the pad starting at the other rail.
pub fn deck(unit: &Unit, edge: Edge) -> Result<String> {
    let mut values = unit.values();
    let (data, start) = match edge {
        Edge::Rise => (unit.conditions.vdd, 0.0),
        Edge::Fall => (0.0, unit.conditions.iovdd),
    };
    values.insert("data", format!("{data}"));
    values.insert("pad_start", format!("{start}"));
    deck::render(deck::ENABLE, &values)
}

/// An enable edge: c2p_en rises with the pad floating at the other rail.
pub fn job(label: String, deck_text: &str, conditions: &Conditions, edge: Edge, slew: f64, load: f64, window: f64) -> Job {
    let ramp = slew * 1e-9 / conditions.thresholds.slew_span(Edge::Rise);
    let vdd = conditions.vdd;
    let first = 1e-9;
    let stop = first + window;
    let enable = deck::pwl(&[(0.0, 0.0), (first, 0.0), (first + ramp, vdd), (stop, vdd)]);
    let alters = vec![
        format!("alter @ven[pwl] = {enable}"),
        format!("alter @cload[capacitance] = {}", deck::number(load * 1e-12)),
    ];
    Job {
        label: format!("{label}-{}", edge.name()),
        deck: deck_text.to_string(),
        steps: vec![(alters, transient(conditions, CLASS.max_step, stop))],
        vectors: vec!["time".into(), "c2p_en".into(), "pad".into()],
        measurement: Measurement::Enable { edge, first, window },
    }
}
