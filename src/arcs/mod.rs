pub mod capacitance;
pub mod data;
pub mod disable;
pub mod enable;
pub mod logic;
pub mod pad_to_core;

use crate::compare;
use crate::conditions::{Conditions, TimeStep};
use crate::deck;
use crate::job::{Figures, Job, figure};
use crate::kit::PadKind;
use crate::liberty::{Arc, Cell, Pin, TimingSense, TimingType};
use crate::pool::Run;
use crate::table::Table;
use crate::unseen::{self, Comparison};
use anyhow::{Result, anyhow, bail};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

/// Bound of the kit comparison for plain netlists: median |error| of delays and transitions.
pub const KIT_MEDIAN_LIMIT_PCT: f64 = 25.0;

/// Unseen points per arc; the last lies in the last interval of both axes.
pub const UNSEEN_POINTS: usize = 4;

pub const TABLES: [&str; 4] = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"];

/// What every step of one unit works from.
pub struct Unit<'a> {
    pub cell: &'a str,
    pub kind: PadKind,
    pub ports: &'a [String],
    pub kit_cell: &'a Cell,
    pub conditions: &'a Conditions,
    pub netlist: &'a Path,
    /// an aged unit's level below, whose measured tables size the windows in place of the kit's;
    /// the kit ships no aged tables, so such a unit is not compared with the kit
    pub reference: Option<&'a Cell>,
}

impl Unit<'_> {
    pub fn values(&self) -> BTreeMap<&'static str, String> {
        deck::pad_values(self.conditions, self.cell, self.ports, self.netlist)
    }

    pub fn kit_pin(&self, name: &str) -> Result<&Pin> {
        self.kit_cell.pin(name).ok_or_else(|| anyhow!("{}: the kit Liberty has no {name} pin", self.cell))
    }
}

/// A gate of our own: its name, whether it passed, and the line printed for it.
pub struct Gate {
    pub name: String,
    pub passed: bool,
    pub line: String,
}

/// What one step gives the unit: its report section, gates and findings, the kit errors that
/// count towards the kit median, and the arcs and capacitances that passed its own gates.
#[derive(Default)]
pub struct Part {
    pub section: String,
    pub gates: Vec<Gate>,
    pub findings: Vec<String>,
    pub kit_errors: Vec<f64>,
    /// the entries behind kit_errors, for the audit
    pub kit_entries: Vec<compare::KitEntry>,
    /// every unseen-point comparison: table, error in percent and in ps, share of the bound
    pub unseen: Vec<(String, f64, f64, f64)>,
    /// the direct runs at the unseen points, for the derate playback of an aged unit
    pub unseen_points: Vec<UnseenPoint>,
    /// (pin, arc), the pin being the arc's output
    pub arcs: Vec<(String, Arc)>,
    /// (pin, rise, fall) in pF
    pub capacitance: Vec<(String, f64, f64)>,
    pub left_out: Vec<String>,
}

/// A direct run at an unseen point of one table of an arc, as the Liberty names them.
#[derive(Clone, Debug, PartialEq)]
pub struct UnseenPoint {
    pub pin: &'static str,
    pub related_pin: &'static str,
    pub timing_type: TimingType,
    pub table: &'static str,
    /// ns and pF
    pub slew: f64,
    pub load: f64,
    /// s
    pub simulated: f64,
}

/// One arc class or pin measurement of a unit. `plan` gives the jobs, which the unit runs
/// together with every other step's; `finish` reads their figures back in the same order and
/// may run a few more jobs of its own that depend on them.
pub trait Step {
    fn plan(&mut self, unit: &Unit) -> Result<Vec<Job>>;
    fn finish(&mut self, unit: &Unit, figures: &[Figures], run: &mut Run) -> Result<Part>;
}

// TABLE ARCS

/// A timing arc as the Liberty names it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Class {
    pub name: &'static str,
    pub pin: &'static str,
    pub related_pin: &'static str,
    pub timing_type: TimingType,
    pub timing_sense: TimingSense,
    /// whether the grid adds the midpoint of every index_1 interval to the kit's
    pub midpoints: bool,
    /// largest time step of the class's transients (s), from the time-step study
    pub max_step: f64,
}

/// Largest time step of the pad arcs (data, enable, disable), and of pad to p2c, whose p2c edges
/// are tens of picoseconds. doc/method.md gives the study behind both.
pub const PAD_ARC_STEP: f64 = 20e-12;
pub const PAD_TO_CORE_STEP: f64 = 5e-12;

/// The grid of one arc: the kit's, or the kit's with the midpoint of every index_1 interval
/// added, with the kit's tables and the unseen points drawn on the grid.
pub struct Grid {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub unseen: Vec<(f64, f64)>,
    pub kit: Arc,
    /// the arc whose tables size each edge's window: the kit's, or an aged unit's level below
    pub expected: Arc,
    pub compare_kit: bool,
}

/// The index with the midpoint of each interval added, rounded to 1e-6 so that it prints as written.
pub fn with_midpoints(index: &[f64]) -> Vec<f64> {
    let mut refined = Vec::new();
    for pair in index.windows(2) {
        refined.push(pair[0]);
        refined.push((0.5e6 * (pair[0] + pair[1])).round() / 1e6);
    }
    refined.extend(index.last());
    refined
}

impl Grid {
    /// The kit arc of the class; every one of its tables must share the cell_rise indices.
    pub fn from_kit(unit: &Unit, class: &Class) -> Result<Grid> {
        let kit = unit
            .kit_pin(class.pin)?
            .arc(class.related_pin, class.timing_type)
            .ok_or_else(|| anyhow!("{}: the kit Liberty has no {} arc to take the grid from", unit.cell, class.name))?
            .clone();
        let grid = kit_table(&kit, "cell_rise")?.clone();
        for name in TABLES {
            let table = kit_table(&kit, name)?;
            if table.index_1 != grid.index_1 || table.index_2 != grid.index_2 {
                bail!("{}: kit {name} table of the {} arc has other indices than cell_rise", unit.cell, class.name);
            }
        }
        let index_1 = if class.midpoints { with_midpoints(&grid.index_1) } else { grid.index_1 };
        let unseen = unseen::points(&index_1, &grid.index_2, UNSEEN_POINTS, unseen::SEED)?;
        let expected = match unit.reference {
            Some(below) => below
                .pin(class.pin)
                .and_then(|pin| pin.arc(class.related_pin, class.timing_type))
                .cloned()
                .ok_or_else(|| anyhow!("{}: the level below has no {} arc to size the windows from", unit.cell, class.name))?,
            None => kit.clone(),
        };
        Ok(Grid { index_1, index_2: grid.index_2, unseen, kit, expected, compare_kit: unit.reference.is_none() })
    }

    /// Settling time given to each edge: the ramp, then three times the slowest delay (plus
    /// transition, where `transition` is set) that the expected tables give near this point,
    /// then a nanosecond.
    pub fn window(&self, slew: f64, load: f64, ramp: f64, transition: bool) -> Result<f64> {
        let mut slowest: f64 = 0.0;
        for (delay, slew_table) in [("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")] {
            let mut expected = kit_table(&self.expected, delay)?.interpolate(slew, load)?;
            if transition {
                expected += kit_table(&self.expected, slew_table)?.interpolate(slew, load)?;
            }
            slowest = slowest.max(expected);
        }
        Ok(ramp + 3.0 * slowest * 1e-9 + 1e-9)
    }

    fn grid_points(&self) -> usize {
        self.index_1.len() * self.index_2.len()
    }

    /// Every grid point, row by row, then the unseen points, each with its label.
    pub fn points(&self, class: &Class) -> Vec<(String, f64, f64)> {
        let mut points = Vec::new();
        for slew in &self.index_1 {
            for load in &self.index_2 {
                points.push((format!("{}-{slew}ns-{load}pF", class.name), *slew, *load));
            }
        }
        for (slew, load) in &self.unseen {
            points.push((format!("{}-unseen-{slew:.4}ns-{load:.4}pF", class.name), *slew, *load));
        }
        points
    }
}

pub fn kit_table<'a>(arc: &'a Arc, name: &str) -> Result<&'a Table> {
    arc.table(name).ok_or_else(|| anyhow!("kit arc from {} has no {name} table", arc.related_pin))
}

/// One transient that ramps `source` from 0 to `rail` at 1 ns and back after `window`, with the
/// load capacitor set to `load` pF. Returns the alters and the analysis, and the times of both edges.
pub fn up_and_down(conditions: &Conditions, class_step: f64, source: &str, rail: f64, ramp: f64, load: f64, window: f64) -> ((Vec<String>, String), f64, f64) {
    let first = 1e-9;
    let second = first + window;
    let stop = second + window;
    let points = deck::pwl(&[(0.0, 0.0), (first, 0.0), (first + ramp, rail), (second, rail), (second + ramp, 0.0), (stop, 0.0)]);
    let alters = vec![
        format!("alter @{source}[pwl] = {points}"),
        format!("alter @cload[capacitance] = {}", deck::number(load * 1e-12)),
    ];
    ((alters, transient(conditions, class_step, stop)), first, second)
}

/// The analysis line of a transient to `stop` (s), with the largest step of the arc class unless
/// the conditions set one for every arc.
pub fn transient(conditions: &Conditions, class_step: f64, stop: f64) -> String {
    let step = match conditions.time_step.unwrap_or(TimeStep::Largest(class_step)) {
        TimeStep::Largest(step) => step,
        TimeStep::Ngspice => stop / 50.0,
    };
    format!("tran {} {}", deck::number(step), deck::number(stop))
}

/// A timing arc measured on a grid: its class, its grid and decks, and the jobs of one point.
pub trait TableArc {
    fn class(&self) -> &Class;
    fn per_point(&self) -> usize;
    /// Reads the kit's grid and renders the decks.
    fn prepare(&mut self, unit: &Unit) -> Result<()>;
    fn grid(&self) -> Result<&Grid>;
    fn point_jobs(&self, unit: &Unit, label: String, slew: f64, load: f64) -> Result<Vec<Job>>;
}

/// The jobs of every grid and unseen point of an arc.
pub fn plan_arc(arc: &mut dyn TableArc, unit: &Unit) -> Result<Vec<Job>> {
    arc.prepare(unit)?;
    let arc = &*arc;
    plan_points(arc.class(), arc.grid()?, arc.per_point(), |label, slew, load| arc.point_jobs(unit, label, slew, load))
}

/// The jobs of every point of `grid`, each point giving `per_point` jobs.
pub fn plan_points(class: &Class, grid: &Grid, per_point: usize, mut point_jobs: impl FnMut(String, f64, f64) -> Result<Vec<Job>>) -> Result<Vec<Job>> {
    let mut jobs = Vec::new();
    for (label, slew, load) in grid.points(class) {
        let planned = point_jobs(label, slew, load)?;
        if planned.len() != per_point {
            bail!("{} point planned {} jobs where {per_point} were expected", class.name, planned.len());
        }
        jobs.extend(planned);
    }
    Ok(jobs)
}

/// Figures of point `index`, joined over its jobs.
fn point_figures(figures: &[Figures], per_point: usize, index: usize) -> Figures {
    figures[index * per_point..(index + 1) * per_point].concat()
}

/// The measured tables of one arc, in TABLES order, in ns.
pub struct Tables {
    pub class: Class,
    pub tables: Vec<(&'static str, Table)>,
}

impl Tables {
    pub fn table(&self, name: &str) -> Result<&Table> {
        self.tables
            .iter()
            .find(|(table, _)| *table == name)
            .map(|(_, table)| table)
            .ok_or_else(|| anyhow!("{} arc has no {name} table", self.class.name))
    }

    pub fn arc(&self) -> Result<Arc> {
        Ok(Arc {
            related_pin: self.class.related_pin.into(),
            timing_type: self.class.timing_type,
            timing_sense: self.class.timing_sense,
            cell_rise: Some(self.table("cell_rise")?.clone()),
            cell_fall: Some(self.table("cell_fall")?.clone()),
            rise_transition: Some(self.table("rise_transition")?.clone()),
            fall_transition: Some(self.table("fall_transition")?.clone()),
        })
    }
}

/// Builds the arc's tables from the grid points' figures, compares the `compared` tables with the
/// kit's entry by entry, and checks the unseen points against the tables. The arc stands in the
/// part only if every unseen point passes.
pub fn finish_tables(class: &Class, grid: &Grid, figures: &[Figures], per_point: usize, compared: &[&str]) -> Result<(Part, Tables)> {
    let expected = (grid.grid_points() + grid.unseen.len()) * per_point;
    if figures.len() != expected {
        bail!("{} arc has {} figures for {expected} jobs", class.name, figures.len());
    }
    let mut tables = Vec::new();
    for name in TABLES {
        let mut values = Vec::new();
        for row in 0..grid.index_1.len() {
            let mut line = Vec::new();
            for column in 0..grid.index_2.len() {
                let point = point_figures(figures, per_point, row * grid.index_2.len() + column);
                line.push(figure(&point, name)? * 1e9);
            }
            values.push(line);
        }
        let table = Table { index_1: grid.index_1.clone(), index_2: grid.index_2.clone(), values };
        table.validate()?;
        tables.push((name, table));
    }
    let tables = Tables { class: *class, tables };

    let mut part = Part::default();
    let section = &mut part.section;
    writeln!(section, "\n## {} arc, {} to {} ({})", class.name, class.related_pin, class.pin, class.timing_type.liberty_name())?;

    // KIT COMPARISON
    if grid.compare_kit {
        writeln!(section, "\nKit comparison (signed error of ours against the kit, same indices):")?;
    } else {
        writeln!(section, "\nNo kit comparison: the kit ships no aged tables.")?;
    }
    for (kind, names) in [("delay", ["cell_rise", "cell_fall"]), ("transition", ["rise_transition", "fall_transition"])] {
        let mut errors = Vec::new();
        for name in names.into_iter().filter(|name| grid.compare_kit && compared.contains(name)) {
            let kit = kit_table(&grid.kit, name)?;
            let ours = tables.table(name)?.subset(&kit.index_1, &kit.index_2)?;
            let found = compare::relative_errors(&ours, kit)?;
            for (row, slew) in kit.index_1.iter().enumerate() {
                for (column, load) in kit.index_2.iter().enumerate() {
                    part.kit_entries.push(compare::KitEntry { class: class.name, table: name, slew: *slew, load: *load, kit: kit.values[row][column], ours: ours.values[row][column] });
                }
            }
            let (index, value) = compare::worst(&found)?;
            let median = 100.0 * compare::median_abs(&found)?;
            writeln!(section, "{} {name}: median |error| {median:.1}%, worst {:+.1}% at [{}][{}]", class.name, 100.0 * value,
                index / ours.index_2.len(), index % ours.index_2.len())?;
            if !compare::within_limit(median, KIT_MEDIAN_LIMIT_PCT) {
                part.findings.push(format!("kit {} arc {name}: median |error| {median:.1}% against our runs, beyond the {KIT_MEDIAN_LIMIT_PCT}% gate (worst {:+.1}%)", class.name, 100.0 * value));
            }
            errors.extend(found);
        }
        if !errors.is_empty() {
            writeln!(section, "histogram of {} {kind} errors (%):\n{}", class.name, compare::histogram(&errors))?;
            part.kit_errors.extend(errors);
        }
    }

    // UNSEEN POINTS
    writeln!(section, "Unseen points (seed {}, bound {}% or {} ps):", unseen::SEED, unseen::LIMIT_PCT, unseen::LIMIT_SECONDS * 1e12)?;
    let mut comparisons = Vec::new();
    for (number, (slew, load)) in grid.unseen.iter().enumerate() {
        let measured = point_figures(figures, per_point, grid.grid_points() + number);
        for (name, table) in &tables.tables {
            part.unseen_points.push(UnseenPoint {
                pin: class.pin,
                related_pin: class.related_pin,
                timing_type: class.timing_type,
                table: name,
                slew: *slew,
                load: *load,
                simulated: figure(&measured, name)?,
            });
            comparisons.push(Comparison {
                table: format!("{} {name}", class.name),
                slew: *slew,
                load: *load,
                simulated: figure(&measured, name)?,
                interpolated: table.interpolate(*slew, *load)? * 1e-9,
            });
        }
    }
    for comparison in &comparisons {
        writeln!(section, "{:<24} {:>7.4} ns {:>7.4} pF  ngspice {:>8.2} ps  table {:>8.2} ps  {:+.2}%",
            comparison.table, comparison.slew, comparison.load, comparison.simulated * 1e12, comparison.interpolated * 1e12, comparison.error_pct())?;
    }
    part.unseen.extend(comparisons.iter().map(|comparison| (comparison.table.clone(), comparison.error_pct(), comparison.error() * 1e12, comparison.share())));
    let mut passed_all = true;
    for (name, _) in &tables.tables {
        let table = format!("{} {name}", class.name);
        let worst = unseen::worst(&comparisons, &table)?;
        let passed = comparisons.iter().filter(|comparison| comparison.table == table).all(Comparison::passes);
        passed_all &= passed;
        part.gates.push(Gate {
            name: format!("unseen:{}:{name}", class.name),
            passed,
            line: format!("unseen worst {table}: {:+.2}% ({:+.2} ps) at {:.4} ns, {:.4} pF", worst.error_pct(), worst.error() * 1e12, worst.slew, worst.load),
        });
    }
    if passed_all {
        part.arcs.push((class.pin.to_string(), tables.arc()?));
    } else {
        part.left_out.push(format!("{} arc", class.name));
    }
    Ok((part, tables))
}

#[cfg(test)]
mod tests {
    use super::*;

    const CLASS: Class = Class {
        name: "nokit",
        pin: "pad",
        related_pin: "c2p",
        timing_type: TimingType::Combinational,
        timing_sense: TimingSense::PositiveUnate,
        midpoints: false,
        max_step: PAD_ARC_STEP,
    };

    // a 2 by 2 grid whose four corners all differ, with one unseen point in its only interval
    fn grid() -> Grid {
        let table = Table { index_1: vec![0.1, 0.5], index_2: vec![1.0, 2.0], values: vec![vec![1.0, 2.0], vec![3.0, 5.0]] };
        let kit = Arc {
            related_pin: "c2p".into(),
            timing_type: TimingType::Combinational,
            timing_sense: TimingSense::PositiveUnate,
            cell_rise: Some(table.clone()),
            cell_fall: Some(table.clone()),
            rise_transition: Some(table.clone()),
            fall_transition: Some(table),
        };
        Grid { index_1: vec![0.1, 0.5], index_2: vec![1.0, 2.0], unseen: vec![(0.3, 1.5)], expected: kit.clone(), kit, compare_kit: true }
    }

    fn point(value: f64) -> Figures {
        TABLES.iter().map(|name| (name.to_string(), value * 1e-9)).collect()
    }

    #[test]
    fn tables_follow_the_grid_and_the_unseen_point_is_checked() {
        // the kit's own values, and at (0.3, 1.5) the bilinear value 2.75
        let figures = vec![point(1.0), point(2.0), point(3.0), point(5.0), point(2.75)];
        let (part, tables) = finish_tables(&CLASS, &grid(), &figures, 1, &TABLES).unwrap();
        let values = &tables.table("cell_fall").unwrap().values;
        assert!((values[1][0] - 3.0).abs() < 1e-12 && (values[0][1] - 2.0).abs() < 1e-12);
        assert!(part.gates.iter().all(|gate| gate.passed));
        assert_eq!(part.arcs.len(), 1);
        assert!(part.kit_errors.iter().all(|error| error.abs() < 1e-12));
        assert_eq!(part.kit_entries.len(), 16);
        let entry = &part.kit_entries[6];
        assert_eq!((entry.table, entry.slew, entry.load, entry.kit), ("cell_fall", 0.5, 1.0, 3.0));
        // 2.9 ns against 2.75 ns is 5.2% and 150 ps off, so the arc is left out
        let mut missed = figures.clone();
        missed[4] = point(2.9);
        let (part, _) = finish_tables(&CLASS, &grid(), &missed, 1, &TABLES).unwrap();
        assert!(part.arcs.is_empty() && part.left_out == vec!["nokit arc".to_string()]);
    }

    #[test]
    fn figures_short_of_the_plan_fail() {
        let figures = vec![point(1.0), point(2.0), point(3.0), point(5.0)];
        assert!(finish_tables(&CLASS, &grid(), &figures, 1, &TABLES).is_err());
        assert!(plan_points(&CLASS, &grid(), 2, |_, _, _| Ok(Vec::new())).is_err());
    }

    #[test]
    fn midpoints_fall_in_every_interval() {
        assert_eq!(with_midpoints(&[0.12, 0.24, 0.48, 3.5]), vec![0.12, 0.18, 0.24, 0.36, 0.48, 1.99, 3.5]);
        assert_eq!(with_midpoints(&[1.0]), vec![1.0]);
    }
}
