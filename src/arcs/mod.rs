pub mod capacitance;
pub mod data;
pub mod disable;
pub mod enable;
pub mod logic;
pub mod pad_to_core;

use crate::compare;
use crate::conditions::{Conditions, TimeStep};
use crate::deck;
use crate::fill;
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
    /// the fresh cell of an aged unit on the aged grid, whose tables fill the points not run
    pub fill_from: Option<&'a Cell>,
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
#[derive(Clone, Debug)]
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
    /// on the aged grid: which indices ran directly, for the Liberty comment
    pub grid_note: Option<String>,
    /// on the aged grid: the fill gate missed or an unseen point used more than half its bound
    pub wants_full_grid: bool,
    /// on the aged grid: the fill gate's worst table (arc and table) and its share of the bound
    pub worst_fill: Option<(String, f64)>,
    /// how an arc was run otherwise than planned, for the Liberty comment and the release summary
    pub notes: Vec<String>,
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
    /// whether an aged unit runs the arc at the first, middle and last slew and load only and
    /// fills the rest, or at every grid point
    pub aged_subset: bool,
    /// loads (pF) added below the kit's smallest
    pub light_loads: &'static [f64],
}

/// Largest time step of the pad arcs (data, enable, disable), and of pad to p2c, whose p2c edges
/// are tens of picoseconds. doc/method.md gives the study behind both.
pub const PAD_ARC_STEP: f64 = 20e-12;
pub const PAD_TO_CORE_STEP: f64 = 5e-12;

/// The grid of one arc: the kit's, or the kit's with the midpoint of every index_1 interval
/// or lighter loads added, with the kit's tables and the unseen points drawn on the grid.
#[derive(Clone)]
pub struct Grid {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub unseen: Vec<(f64, f64)>,
    pub kit: Arc,
    /// the arc whose tables size each edge's window: the kit's, or an aged unit's level below
    pub expected: Arc,
    pub compare_kit: bool,
    /// set on the aged grid
    pub fill: Option<Fill>,
}

/// The aged grid of one arc: the indices run directly, one check point per subset cell, and the
/// fresh arc whose tables fill the rest.
#[derive(Clone)]
pub struct Fill {
    pub rows: Vec<usize>,
    pub columns: Vec<usize>,
    pub checks: Vec<(usize, usize)>,
    pub fresh: Arc,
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
        let mut index_2: Vec<f64> = class.light_loads.iter().copied().filter(|load| *load < grid.index_2[0]).collect();
        let added = index_2.len();
        index_2.extend(&grid.index_2);
        let mut unseen = unseen::points(&index_1, &index_2, UNSEEN_POINTS, unseen::SEED)?;
        // the added loads get an unseen point of their own, in the lightest interval
        if added > 0 {
            unseen.push(unseen::point_in_load_interval(&index_1, &index_2, 0, unseen::SEED)?);
        }
        let expected = match unit.reference {
            Some(below) => below
                .pin(class.pin)
                .and_then(|pin| pin.arc(class.related_pin, class.timing_type))
                .cloned()
                .ok_or_else(|| anyhow!("{}: the level below has no {} arc to size the windows from", unit.cell, class.name))?,
            None => kit.clone(),
        };
        let fill = match unit.fill_from {
            Some(fresh) if class.aged_subset => {
                let fresh = fresh
                    .pin(class.pin)
                    .and_then(|pin| pin.arc(class.related_pin, class.timing_type))
                    .cloned()
                    .ok_or_else(|| anyhow!("{}: the fresh unit has no {} arc to fill the aged grid from", unit.cell, class.name))?;
                for name in TABLES {
                    let table = kit_table(&fresh, name)?;
                    if table.index_1 != index_1 || table.index_2 != index_2 {
                        bail!("{}: the fresh {name} table of the {} arc has other indices than the aged grid", unit.cell, class.name);
                    }
                }
                let (rows, columns) = (fill::subset(index_1.len())?, fill::subset(index_2.len())?);
                let checks = fill::check_points(&index_1, &index_2, &rows, &columns);
                Some(Fill { rows, columns, checks, fresh })
            }
            _ => None,
        };
        Ok(Grid { index_1, index_2, unseen, kit, expected, compare_kit: unit.reference.is_none(), fill })
    }

    /// Settling time given to each edge: the ramp, then three times the slowest delay (plus
    /// transition, where `transition` is set) that the expected tables give near this point,
    /// then a nanosecond. A load below the expected tables takes their lightest load's figures,
    /// which are the slower.
    pub fn window(&self, slew: f64, load: f64, ramp: f64, transition: bool) -> Result<f64> {
        let mut slowest: f64 = 0.0;
        for (delay, slew_table) in [("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")] {
            let table = kit_table(&self.expected, delay)?;
            let load = load.max(table.index_2[0]);
            let mut expected = table.interpolate(slew, load)?;
            if transition {
                expected += kit_table(&self.expected, slew_table)?.interpolate(slew, load)?;
            }
            slowest = slowest.max(expected);
        }
        Ok(ramp + 3.0 * slowest * 1e-9 + 1e-9)
    }


    /// The grid points run directly, (row, column) row by row: every one, or on the aged grid
    /// the subset and then the check points.
    pub fn direct(&self) -> Vec<(usize, usize)> {
        match &self.fill {
            None => (0..self.index_1.len()).flat_map(|row| (0..self.index_2.len()).map(move |column| (row, column))).collect(),
            Some(fill) => {
                let mut points: Vec<(usize, usize)> = fill.rows.iter().flat_map(|row| fill.columns.iter().map(move |column| (*row, *column))).collect();
                points.extend(&fill.checks);
                points
            }
        }
    }

    /// The grid points run directly, then the unseen points, each with its label.
    pub fn points(&self, class: &Class) -> Vec<(String, f64, f64)> {
        let mut points = Vec::new();
        for (row, column) in self.direct() {
            let (slew, load) = (self.index_1[row], self.index_2[column]);
            points.push((format!("{}-{slew}ns-{load}pF", class.name), slew, load));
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
    let direct = grid.direct();
    let expected = (direct.len() + grid.unseen.len()) * per_point;
    if figures.len() != expected {
        bail!("{} arc has {} figures for {expected} jobs", class.name, figures.len());
    }
    let mut tables = Vec::new();
    let mut checks = Vec::new();
    let mut kinds = Vec::new();
    for name in TABLES {
        let value = |index: usize| -> Result<f64> { Ok(figure(&point_figures(figures, per_point, index), name)? * 1e9) };
        let table = match &grid.fill {
            None => {
                let mut values = Vec::new();
                for row in 0..grid.index_1.len() {
                    let mut line = Vec::new();
                    for column in 0..grid.index_2.len() {
                        line.push(value(row * grid.index_2.len() + column)?);
                    }
                    values.push(line);
                }
                Table { index_1: grid.index_1.clone(), index_2: grid.index_2.clone(), values }
            }
            Some(fill) => {
                let mut runs = Vec::new();
                for row in 0..fill.rows.len() {
                    runs.push((0..fill.columns.len()).map(|column| value(row * fill.columns.len() + column)).collect::<Result<Vec<f64>>>()?);
                }
                let (kind, table) = fill::fill(kit_table(&fill.fresh, name)?, &fill.rows, &fill.columns, &runs)?;
                kinds.push(format!("{name} {}", kind.name()));
                for (number, (row, column)) in fill.checks.iter().enumerate() {
                    checks.push(Comparison {
                        table: format!("{} {name}", class.name),
                        slew: grid.index_1[*row],
                        load: grid.index_2[*column],
                        simulated: value(fill.rows.len() * fill.columns.len() + number)? * 1e-9,
                        interpolated: table.values[*row][*column] * 1e-9,
                    });
                }
                table
            }
        };
        table.validate()?;
        tables.push((name, table));
    }
    let tables = Tables { class: *class, tables };

    let mut part = Part::default();
    let section = &mut part.section;
    writeln!(section, "\n## {} arc, {} to {} ({})", class.name, class.related_pin, class.pin, class.timing_type.liberty_name())?;

    // FILL GATE
    let mut fill_passed = true;
    if let Some(fill) = &grid.fill {
        let indices = |index: &[f64], chosen: &[usize]| chosen.iter().map(|position| format!("{}", index[*position])).collect::<Vec<_>>().join(", ");
        let note = format!("{} arc run at slews {} ns by loads {} pF", class.name, indices(&grid.index_1, &fill.rows), indices(&grid.index_2, &fill.columns));
        writeln!(section, "\nAged grid: {note}; every other entry is the fresh entry with the change there, interpolated bilinearly ({}).", kinds.join(", "))?;
        writeln!(section, "Fill gate at one filled point per subset cell (bound {}% or {} ps):", unseen::LIMIT_PCT, unseen::LIMIT_SECONDS * 1e12)?;
        for check in &checks {
            writeln!(section, "{:<24} {:>7.4} ns {:>7.4} pF  ngspice {:>8.2} ps  filled {:>8.2} ps  {:+.2}%", check.table, check.slew, check.load, check.simulated * 1e12, check.interpolated * 1e12, check.error_pct())?;
        }
        fill_passed = checks.iter().all(Comparison::passes);
        let worst = checks.iter().max_by(|first, second| first.share().total_cmp(&second.share()));
        let line = match worst {
            Some(worst) => format!("fill {}: worst {} {:+.2}% ({:+.2} ps) at {} ns, {} pF, {:.2} of the bound, over {} filled points", class.name, worst.table, worst.error_pct(), worst.error() * 1e12, worst.slew, worst.load, worst.share(), checks.len() / TABLES.len()),
            None => format!("fill {}: no cell of the subset holds a filled point", class.name),
        };
        if checks.iter().any(|check| !check.share().is_finite()) {
            bail!("{line}: a filled point is not a number");
        }
        part.worst_fill = worst.map(|worst| (worst.table.clone(), worst.share()));
        part.gates.push(Gate { name: format!("fill:{}", class.name), passed: fill_passed, line });
        part.grid_note = Some(note);
    }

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
        let measured = point_figures(figures, per_point, direct.len() + number);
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
    let mut passed_all = fill_passed;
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
    if grid.fill.is_some() {
        part.wants_full_grid = fill::needs_full_grid(fill_passed, &comparisons)?;
    }
    if passed_all {
        part.arcs.push((class.pin.to_string(), tables.arc()?));
    } else {
        part.left_out.push(format!("{} arc", class.name));
    }
    Ok((part, tables))
}

/// Finishes a table arc. On the aged grid, an arc that missed its fill gate or used more than
/// half of an unseen point's bound is run once more on the full grid through `rerun`, and that
/// run alone makes its tables; the jobs it shares with the first run come from the cache.
pub fn finish_arc(
    arc: &dyn TableArc,
    unit: &Unit,
    figures: &[Figures],
    rerun: &mut dyn FnMut(&[Job], &str) -> Result<Vec<Figures>>,
    compared: &[&str],
) -> Result<(Part, Tables)> {
    let (class, grid, per_point) = (arc.class(), arc.grid()?, arc.per_point());
    let (part, tables) = finish_tables(class, grid, figures, per_point, compared)?;
    if !part.wants_full_grid {
        return Ok((part, tables));
    }
    let full = Grid { fill: None, ..grid.clone() };
    let jobs = plan_points(class, &full, per_point, |label, slew, load| arc.point_jobs(unit, label, slew, load))?;
    let figures = rerun(&jobs, &format!("{} {} arc on the full grid", unit.cell, class.name))?;
    let (mut again, tables) = finish_tables(class, &full, &figures, per_point, compared)?;
    let missed: Vec<&str> = part.gates.iter().filter(|gate| !gate.passed).map(|gate| gate.line.as_str()).collect();
    let cause = if missed.is_empty() { "an unseen point used more than half of its bound".to_string() } else { missed.join("; ") };
    let note = format!("{} arc run again on the full grid ({cause})", class.name);
    again.section = format!("{}\nRun again on the full grid, because {cause}.\n{}", part.section, again.section.replacen("\n## ", "\n### Full grid: ", 1));
    again.gates.push(Gate { name: format!("fill:{}", class.name), passed: true, line: format!("fill {}: no entry filled, the arc was run again on the full grid", class.name) });
    again.grid_note = Some(note);
    Ok((again, tables))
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
        aged_subset: true,
        light_loads: &[],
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
        Grid { index_1: vec![0.1, 0.5], index_2: vec![1.0, 2.0], unseen: vec![(0.3, 1.5)], expected: kit.clone(), kit, compare_kit: true, fill: None }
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

    // AGED GRID

    const SLEWS: [f64; 5] = [0.1, 0.5, 1.0, 1.5, 2.0];
    const LOADS: [f64; 5] = [1.0, 2.0, 4.0, 7.0, 10.0];
    use crate::testing::FIVE_BY_FIVE as FRESH;

    /// The fresh arc of FRESH scaled by `scale`, the transitions at 0.8 of the delays.
    fn fresh_arc(scale: f64) -> Arc {
        let table = |factor: f64| Table { index_1: SLEWS.to_vec(), index_2: LOADS.to_vec(), values: FRESH.iter().map(|row| row.iter().map(|value| value * scale * factor).collect()).collect() };
        Arc {
            related_pin: "c2p".into(),
            timing_type: TimingType::Combinational,
            timing_sense: TimingSense::PositiveUnate,
            cell_rise: Some(table(1.0)),
            cell_fall: Some(table(1.1)),
            rise_transition: Some(table(0.8)),
            fall_transition: Some(table(0.9)),
        }
    }

    /// The 5 by 5 grid on the aged grid: rows and columns 0, 2 and 4 run, four check points.
    fn aged_grid(scale: f64) -> Grid {
        let fresh = fresh_arc(scale);
        let rows = fill::subset(5).unwrap();
        let checks = fill::check_points(&SLEWS, &LOADS, &rows, &rows);
        assert_eq!(checks, vec![(1, 1), (1, 3), (3, 1), (3, 3)]);
        let fill = Fill { rows: rows.clone(), columns: rows, checks, fresh: fresh.clone() };
        Grid { index_1: SLEWS.to_vec(), index_2: LOADS.to_vec(), unseen: vec![(0.3, 1.5)], expected: fresh.clone(), kit: fresh, compare_kit: false, fill: Some(fill) }
    }

    /// The figures of the aged grid's jobs where the pad aged by `change` at the subset: the
    /// check points as `check` makes them from the check number, table and filled value (s),
    /// and the unseen point on the filled table.
    fn aged_figures(grid: &Grid, change: f64, check: impl Fn(usize, &str, f64) -> f64) -> Vec<Figures> {
        let fill = grid.fill.as_ref().unwrap();
        let filled: Vec<Table> = TABLES
            .iter()
            .map(|name| {
                let fresh = kit_table(&fill.fresh, name).unwrap();
                let direct: Vec<Vec<f64>> = fill.rows.iter().map(|row| fill.columns.iter().map(|column| fresh.values[*row][*column] * change).collect()).collect();
                fill::fill(fresh, &fill.rows, &fill.columns, &direct).unwrap().1
            })
            .collect();
        let subset = fill.rows.len() * fill.columns.len();
        let mut figures = Vec::new();
        for (number, (row, column)) in grid.direct().into_iter().enumerate() {
            figures.push(
                TABLES
                    .iter()
                    .zip(&filled)
                    .map(|(name, table)| {
                        let value = table.values[row][column] * 1e-9;
                        (name.to_string(), if number < subset { value } else { check(number - subset, name, value) })
                    })
                    .collect(),
            );
        }
        for (slew, load) in &grid.unseen {
            figures.push(TABLES.iter().zip(&filled).map(|(name, table)| (name.to_string(), table.interpolate(*slew, *load).unwrap() * 1e-9)).collect());
        }
        figures
    }

    fn fill_gate(part: &Part) -> &Gate {
        part.gates.iter().find(|gate| gate.name == "fill:nokit").unwrap()
    }

    #[test]
    fn the_aged_grid_runs_the_subset_then_the_check_points() {
        let grid = aged_grid(1.0);
        let points = grid.points(&CLASS);
        assert_eq!(points.len(), 9 + 4 + 1);
        assert_eq!(points[4], ("nokit-1ns-4pF".to_string(), 1.0, 4.0));
        assert_eq!(points[12], ("nokit-1.5ns-7pF".to_string(), 1.5, 7.0));
        let (part, tables) = finish_tables(&CLASS, &grid, &aged_figures(&grid, 1.1, |_, _, value| value), 1, &TABLES).unwrap();
        assert!(part.gates.iter().all(|gate| gate.passed) && !part.wants_full_grid && part.arcs.len() == 1);
        // a run entry is the direct run, a filled one the fresh entry times the change
        let cell_fall = &tables.table("cell_fall").unwrap().values;
        assert!((cell_fall[2][2] - 0.40 * 1.1 * 1.1).abs() < 1e-12 && (cell_fall[3][1] - 0.39 * 1.1 * 1.1).abs() < 1e-12);
        assert!(part.grid_note.as_ref().unwrap().contains("nokit arc run at slews 0.1, 1, 2 ns by loads 1, 4, 10 pF"));
    }

    #[test]
    fn the_fill_gate_just_past_five_percent_and_two_picoseconds() {
        let grid = aged_grid(1.0);
        // the direct run at the first check point, 0.5 ns and 2 pF, puts the filled cell_rise
        // 4.99% above or below it, then 5.01%
        for (factor, passed) in [(1.0499, true), (0.9501, true), (1.0501, false), (0.9499, false)] {
            let figures = aged_figures(&grid, 1.1, |number, name, value| if number == 0 && name == "cell_rise" { value / factor } else { value });
            let (part, _) = finish_tables(&CLASS, &grid, &figures, 1, &TABLES).unwrap();
            let gate = fill_gate(&part);
            assert_eq!(gate.passed, passed, "{}", gate.line);
            assert!(gate.line.contains("nokit cell_rise") && gate.line.contains("at 0.5 ns, 2 pF"), "{}", gate.line);
            assert_eq!(part.wants_full_grid, !passed);
            assert_eq!(part.arcs.is_empty(), !passed);
        }
        // a tenth of the delays: the filled cell_rise at 0.5 ns and 2 pF is about 24 ps, so the
        // 2 ps floor holds
        let grid = aged_grid(0.1);
        for (ps, passed) in [(1.99, true), (-1.99, true), (2.01, false), (-2.01, false)] {
            let figures = aged_figures(&grid, 1.1, |number, name, value| if number == 0 && name == "cell_rise" { value + ps * 1e-12 } else { value });
            let (part, _) = finish_tables(&CLASS, &grid, &figures, 1, &TABLES).unwrap();
            assert_eq!(fill_gate(&part).passed, passed, "{}", fill_gate(&part).line);
        }
    }

    #[test]
    fn the_fill_gate_names_the_worse_point_in_either_order() {
        let grid = aged_grid(1.0);
        for (first, last, place) in [(1.03, 1.04, "at 1.5 ns, 7 pF"), (1.04, 1.03, "at 0.5 ns, 2 pF")] {
            let figures = aged_figures(&grid, 1.1, |number, name, value| match (number, name) {
                (0, "fall_transition") => value / first,
                (3, "fall_transition") => value / last,
                _ => value,
            });
            let (part, _) = finish_tables(&CLASS, &grid, &figures, 1, &TABLES).unwrap();
            let gate = fill_gate(&part);
            assert!(gate.passed && gate.line.contains(place) && gate.line.contains("+4.00%"), "{}", gate.line);
        }
    }

    #[test]
    fn a_missing_subset_run_fills_nothing() {
        let grid = aged_grid(1.0);
        let mut figures = aged_figures(&grid, 1.1, |_, _, value| value);
        figures[4].retain(|(name, _)| name != "cell_rise");
        assert!(finish_tables(&CLASS, &grid, &figures, 1, &TABLES).is_err());
        figures.remove(4);
        assert!(finish_tables(&CLASS, &grid, &figures, 1, &TABLES).is_err());
    }

    /// An arc that hands out the grid it was given.
    struct Planned(Grid);

    impl TableArc for Planned {
        fn class(&self) -> &Class {
            &CLASS
        }
        fn per_point(&self) -> usize {
            1
        }
        fn prepare(&mut self, _unit: &Unit) -> Result<()> {
            Ok(())
        }
        fn grid(&self) -> Result<&Grid> {
            Ok(&self.0)
        }
        fn point_jobs(&self, _unit: &Unit, label: String, _slew: f64, _load: f64) -> Result<Vec<Job>> {
            Ok(vec![Job { label, deck: String::new(), steps: Vec::new(), vectors: Vec::new(), measurement: crate::job::Measurement::HandCheck }])
        }
    }

    #[test]
    fn a_rerun_on_the_full_grid_makes_every_entry_direct_and_the_derate_follows() {
        let kit_cell = crate::testing::data_arc_cell(fresh_arc(1.0).cell_rise.unwrap(), fresh_arc(1.0).cell_fall.unwrap());
        let conditions = crate::testing::conditions();
        let unit = Unit { cell: "nokit_pad", kind: crate::kit::PadKind::TriOut, ports: &[], kit_cell: &kit_cell, conditions: &conditions, netlist: Path::new("nokit.sp"), reference: None, fill_from: None };
        let arc = Planned(aged_grid(1.0));
        // every direct run of the full grid is 1.2 times fresh, and the unseen point on it
        let fresh = fresh_arc(1.0);
        let full: Vec<Figures> = (0..25)
            .map(|index| TABLES.iter().map(|name| (name.to_string(), kit_table(&fresh, name).unwrap().values[index / 5][index % 5] * 1.2e-9)).collect())
            .chain(std::iter::once(TABLES.iter().map(|name| (name.to_string(), kit_table(&fresh, name).unwrap().interpolate(0.3, 1.5).unwrap() * 1.2e-9)).collect()))
            .collect();
        let mut planned = Vec::new();
        let mut rerun = |jobs: &[Job], _title: &str| -> Result<Vec<Figures>> {
            planned = jobs.iter().map(|job| job.label.clone()).collect();
            Ok(full.clone())
        };

        // the fill gate passes: no rerun
        let figures = aged_figures(&arc.0, 1.1, |_, _, value| value);
        let (part, _) = finish_arc(&arc, &unit, &figures, &mut rerun, &TABLES).unwrap();
        assert!(!part.wants_full_grid);
        drop(rerun);
        assert!(planned.is_empty());

        // a check point 10% off misses the fill gate, and the arc runs again on the full grid
        let figures = aged_figures(&arc.0, 1.1, |number, name, value| if number == 2 && name == "cell_fall" { value / 1.1 } else { value });
        let mut planned = Vec::new();
        let mut rerun = |jobs: &[Job], _title: &str| -> Result<Vec<Figures>> {
            planned = jobs.iter().map(|job| job.label.clone()).collect();
            Ok(full.clone())
        };
        let (part, tables) = finish_arc(&arc, &unit, &figures, &mut rerun, &TABLES).unwrap();
        drop(rerun);
        assert_eq!(planned.len(), 26);
        assert_eq!(planned[7], "nokit-0.5ns-4pF");
        assert!(part.gates.iter().all(|gate| gate.passed), "{:?}", part.gates.iter().map(|gate| &gate.line).collect::<Vec<_>>());
        assert!(part.grid_note.as_ref().unwrap().contains("run again on the full grid") && part.section.contains("### Full grid"));
        assert_eq!(part.arcs.len(), 1);

        // the derate table is the written aged table over the fresh one, 1.2 everywhere
        let mut aged_cell = kit_cell.clone();
        aged_cell.pins[0].arcs[0] = tables.arc().unwrap();
        let mut fresh_cell = kit_cell.clone();
        fresh_cell.pins[0].arcs[0] = fresh.clone();
        for derate in crate::derate::derate(&fresh_cell, &aged_cell, crate::point::Point::level(100)).unwrap() {
            assert_eq!(derate.kind, fill::Kind::Ratio);
            assert!(derate.change.values.iter().flatten().all(|value| (value - 1.2).abs() < 1e-12), "{} {:?}", derate.table, derate.change.values);
        }

        // an unseen point at 0.6 of its bound alone asks for the full grid
        let mut figures = aged_figures(&arc.0, 1.1, |_, _, value| value);
        let last = figures.len() - 1;
        figures[last][0].1 /= 1.03;
        let (part, _) = finish_tables(&CLASS, &arc.0, &figures, 1, &TABLES).unwrap();
        assert!(fill_gate(&part).passed && part.wants_full_grid);
    }

    #[test]
    fn midpoints_fall_in_every_interval() {
        assert_eq!(with_midpoints(&[0.12, 0.24, 0.48, 3.5]), vec![0.12, 0.18, 0.24, 0.36, 0.48, 1.99, 3.5]);
        assert_eq!(with_midpoints(&[1.0]), vec![1.0]);
    }
}
