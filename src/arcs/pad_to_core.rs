use super::{PAD_TO_CORE_STEP, transient, Class, Gate, Grid, Part, Step, TableArc, Unit, finish_arc, plan_arc, up_and_down};
use crate::conditions::{Conditions, Edge};
use crate::deck;
use crate::gates;
use crate::job::{Figures, Job, Measurement, figure};
use crate::liberty::{TimingSense, TimingType};
use crate::pool::Run;
use crate::unseen::Comparison;
use anyhow::{Result, anyhow, bail};
use std::fmt::Write as _;

pub const RELATED_PIN: &str = "pad";

/// Loads (pF) below the kit's smallest, so that a single gate input on p2c, 2 to 4 fF in the
/// kit's standard-cell Liberty, lies inside the grid.
pub const LIGHT_LOADS: [f64; 2] = [0.002, 0.008];

/// pad to p2c with the driver off; its sense comes from the logic run.
pub struct PadToCore {
    class: Class,
    grid: Option<Grid>,
    deck: String,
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
            max_step: PAD_TO_CORE_STEP,
            aged_subset: false,
            light_loads: &LIGHT_LOADS,
        };
        Ok(PadToCore { class, grid: None, deck: String::new() })
    }
}

impl TableArc for PadToCore {
    fn class(&self) -> &Class {
        &self.class
    }

    fn per_point(&self) -> usize {
        1
    }

    fn prepare(&mut self, unit: &Unit) -> Result<()> {
        self.grid = Some(Grid::from_kit(unit, &self.class)?);
        self.deck = deck::render(deck::PAD_TO_CORE, &unit.values())?;
        Ok(())
    }

    fn grid(&self) -> Result<&Grid> {
        self.grid.as_ref().ok_or_else(|| anyhow!("pad to p2c arc used before it was planned"))
    }

    fn point_jobs(&self, unit: &Unit, label: String, slew: f64, load: f64) -> Result<Vec<Job>> {
        let span = unit.conditions.thresholds.slew_span(Edge::Rise);
        let window = self.grid()?.window(slew, load, slew * 1e-9 / span, true)?;
        let positive = self.class.timing_sense == TimingSense::PositiveUnate;
        Ok(vec![job(label, &self.deck, unit.conditions, positive, slew, load, window)])
    }
}

impl Step for PadToCore {
    fn plan(&mut self, unit: &Unit) -> Result<Vec<Job>> {
        plan_arc(self, unit)
    }

    fn finish(&mut self, unit: &Unit, figures: &[Figures], run: &mut Run) -> Result<Part> {
        let (mut part, tables) = finish_arc(self, unit, figures, &mut |jobs, title| run.jobs(jobs, title), &super::TABLES)?;
        let grid = self.grid()?;

        // CROSS-CHECK
        // The sign-off cannot drive the pad, so a second simulation checks the tables at the grid
        // point where the rising and falling delays differ most: one edge per transient from a DC
        // start, measured by ngspice's own .meas lines instead of our crossing code.
        let (rise, fall) = (tables.table("cell_rise")?, tables.table("cell_fall")?);
        let widest = gates::widest_gap(rise, fall)?;
        let (slew, load) = (grid.index_1[widest.0], grid.index_2[widest.1]);
        let gap = (rise.values[widest.0][widest.1] - fall.values[widest.0][widest.1]).abs();
        let positive = self.class.timing_sense == TimingSense::PositiveUnate;
        let mut jobs = Vec::new();
        for edge in [Edge::Rise, Edge::Fall] {
            let window = grid.window(slew, load, slew * 1e-9 / unit.conditions.thresholds.slew_span(edge), true)?;
            jobs.push(check_job(unit, edge, positive, slew, load, window)?);
        }
        let checked = run.jobs(&jobs, "pad to p2c cross-check")?;

        writeln!(part.section, "\nCross-check at {slew} ns, {load} pF by ngspice meas on single-edge runs:")?;
        let mut passed = true;
        let mut lines = Vec::new();
        for (edge, measured) in [Edge::Rise, Edge::Fall].into_iter().zip(&checked) {
            let output = if positive { edge } else { edge.opposite() };
            let (delay_name, transition_name) = (format!("cell_{}", output.name()), format!("{}_transition", output.name()));
            let table_delay = tables.table(&delay_name)?.values[widest.0][widest.1];
            let other_delay = figure(measured, "check_delay")? * 1e9;
            let (delay_ok, bound) = gates::cross_check(table_delay, other_delay, gap)?;
            let transition = Comparison {
                table: transition_name.clone(),
                slew,
                load,
                simulated: figure(measured, "check_transition")? * unit.conditions.thresholds.slew_derate,
                interpolated: tables.table(&transition_name)?.values[widest.0][widest.1] * 1e-9,
            };
            passed &= delay_ok && transition.passes();
            let line = format!("pad {}: {delay_name} {:.1} ps by the table, {:.1} ps by ngspice meas (bound {:.1} ps, the smaller of 25% and half the {:.1} ps gap); {transition_name} {:.1} ps against {:.1} ps ({:+.2}%, bound 5% or 2 ps)",
                edge.name(), table_delay * 1e3, other_delay * 1e3, bound * 1e3, gap * 1e3, transition.interpolated * 1e12, transition.simulated * 1e12, transition.error_pct());
            writeln!(part.section, "{line}")?;
            lines.push(line);
        }
        if !passed && !part.arcs.is_empty() {
            part.arcs.clear();
            part.left_out.push(format!("{} arc", self.class.name));
        }
        part.gates.push(Gate { name: "pad_to_core_cross_check".into(), passed, line: format!("pad to p2c cross-check: {}", lines.join("; ")) });
        Ok(part)
    }
}

/// One pad edge from a DC start, measured by ngspice `meas` commands on the header's thresholds.
fn check_job(unit: &Unit, edge: Edge, positive: bool, slew: f64, load: f64, window: f64) -> Result<Job> {
    let conditions = unit.conditions;
    let thresholds = &conditions.thresholds;
    let (vdd, iovdd) = (conditions.vdd, conditions.iovdd);
    let output = if positive { edge } else { edge.opposite() };
    let (start, end) = match edge {
        Edge::Rise => (0.0, iovdd),
        Edge::Fall => (iovdd, 0.0),
    };
    let (first_level, second_level) = match output {
        Edge::Rise => (thresholds.slew_lower_rise * vdd, thresholds.slew_upper_rise * vdd),
        Edge::Fall => (thresholds.slew_upper_fall * vdd, thresholds.slew_lower_fall * vdd),
    };
    let keyword = |edge: Edge| if edge == Edge::Rise { "RISE" } else { "FALL" };
    let mut values = unit.values();
    values.insert("start", format!("{start}"));
    values.insert("end", format!("{end}"));
    let deck_text = deck::render(deck::PAD_TO_CORE_CHECK, &values)?;
    let commands = vec![
        format!("meas tran check_delay TRIG v(pad) VAL={} {}=1 TARG v(p2c) VAL={} {}=1",
            deck::number(thresholds.input(edge) * iovdd), keyword(edge), deck::number(thresholds.output(output) * vdd), keyword(output)),
        format!("meas tran check_transition TRIG v(p2c) VAL={} {}=1 TARG v(p2c) VAL={} {}=1",
            deck::number(first_level), keyword(output), deck::number(second_level), keyword(output)),
    ];

    let ramp = slew * 1e-9 / thresholds.slew_span(edge);
    let first = 1e-9;
    let stop = first + window;
    let source = deck::pwl(&[(0.0, start), (first, start), (first + ramp, end), (stop, end)]);
    Ok(Job {
        label: format!("pad_to_core-check-{}-{slew}ns-{load}pF", edge.name()),
        deck: deck_text,
        steps: vec![(
            vec![format!("alter @vpad[pwl] = {source}"), format!("alter @cload[capacitance] = {}", deck::number(load * 1e-12))],
            transient(conditions, PAD_TO_CORE_STEP, stop),
        )],
        vectors: vec!["check_delay".into(), "check_transition".into()],
        measurement: Measurement::Meas { commands },
    })
}

/// A pad-to-core point: the pad rises from iovss to iovdd and falls again on the given slew
/// (ns, between the slew thresholds of the iovdd swing), with the load (pF) on p2c.
pub fn job(label: String, deck_text: &str, conditions: &Conditions, positive: bool, slew: f64, load: f64, window: f64) -> Job {
    let ramp = slew * 1e-9 / conditions.thresholds.slew_span(Edge::Rise);
    let (step, first, second) = up_and_down(conditions, PAD_TO_CORE_STEP, "vpad", conditions.iovdd, ramp, load, window);
    Job {
        label,
        deck: deck_text.to_string(),
        steps: vec![step],
        vectors: vec!["time".into(), "pad".into(), "p2c".into()],
        measurement: Measurement::PadToCore { positive, first, second, window },
    }
}
