use super::{PAD_ARC_STEP, transient, Class, Gate, Grid, Part, Step, TableArc, Unit, finish_tables, kit_table};
use crate::conditions::{Conditions, Edge};
use crate::deck;
use crate::gates;
use crate::job::{Figures, Job, Measurement, figure};
use crate::liberty::{TimingSense, TimingType};
use crate::measure::DISABLE_PULL_SHARE;
use crate::pool::Run;
use anyhow::{Result, anyhow, bail};
use std::collections::BTreeMap;
use std::fmt::Write as _;

/// three_state "c2p_en'" makes the disable arc negative unate: cell_rise is 0 to Z.
pub const CLASS: Class = Class {
    name: "disable",
    pin: "pad",
    related_pin: "c2p_en",
    timing_type: TimingType::ThreeStateDisable,
    timing_sense: TimingSense::NegativeUnate,
    midpoints: false,
    max_step: PAD_ARC_STEP,
    aged_subset: false,
    light_loads: &[],
};

/// Largest difference (ns) of any disable figure between the heaviest and the lightest load at
/// one slew. The pad is held, so the load carries no current during the edge.
pub const LOAD_BOUND_NS: f64 = 1e-4;

/// c2p_en to pad, 1 to Z and 0 to Z, ended by the driver's current while the pad is held. The
/// pad's voltage does not move, so each slew is simulated at the lightest load only, and the
/// heaviest load is checked at the fastest and slowest slews.
#[derive(Default)]
pub struct Disable {
    grid: Option<Grid>,
    deck: String,
    pull: f64,
}

impl TableArc for Disable {
    fn class(&self) -> &Class {
        &CLASS
    }

    fn per_point(&self) -> usize {
        1
    }

    fn prepare(&mut self, unit: &Unit) -> Result<()> {
        let drive = unit.kit_pin("pad")?.drive_current.ok_or_else(|| anyhow!("{}: the kit Liberty gives the pad no drive_current", unit.cell))?;
        self.pull = DISABLE_PULL_SHARE * drive * 1e-3;
        self.grid = Some(Grid::from_kit(unit, &CLASS)?);
        self.deck = deck(unit)?;
        Ok(())
    }

    fn grid(&self) -> Result<&Grid> {
        self.grid.as_ref().ok_or_else(|| anyhow!("disable arc used before it was planned"))
    }

    fn point_jobs(&self, unit: &Unit, label: String, slew: f64, load: f64) -> Result<Vec<Job>> {
        // a disable edge ends with the driver's current, so only the kit's delay sets the window
        let window = self.grid()?.window(slew, load, slew * 1e-9 / unit.conditions.thresholds.slew_span(Edge::Rise), false)?;
        Ok(vec![job(label, &self.deck, unit.conditions, slew, load, window, self.pull)])
    }
}

impl Disable {
    /// (slew, lightest load, heaviest load) of the two load checks.
    fn load_checks(&self) -> Result<[(f64, f64, f64); 2]> {
        let grid = self.grid()?;
        let (lightest, heaviest) = (grid.index_2[0], grid.index_2[grid.index_2.len() - 1]);
        Ok([(grid.index_1[0], lightest, heaviest), (grid.index_1[grid.index_1.len() - 1], lightest, heaviest)])
    }
}

impl Step for Disable {
    fn plan(&mut self, unit: &Unit) -> Result<Vec<Job>> {
        self.prepare(unit)?;
        let grid = self.grid()?;
        let mut jobs = Vec::new();
        for slew in &grid.index_1 {
            jobs.extend(self.point_jobs(unit, format!("disable-{slew}ns-{}pF", grid.index_2[0]), *slew, grid.index_2[0])?);
        }
        for (slew, load) in &grid.unseen {
            jobs.extend(self.point_jobs(unit, format!("disable-unseen-{slew:.4}ns-{load:.4}pF"), *slew, *load)?);
        }
        for (slew, _, heaviest) in self.load_checks()? {
            jobs.extend(self.point_jobs(unit, format!("disable-{slew}ns-{heaviest}pF"), slew, heaviest)?);
        }
        Ok(jobs)
    }

    fn finish(&mut self, unit: &Unit, figures: &[Figures], run: &mut Run) -> Result<Part> {
        let grid = self.grid()?.clone();
        let (slews, unseen) = (grid.index_1.len(), grid.unseen.len());
        if figures.len() != slews + unseen + 2 {
            bail!("disable arc has {} figures for {} jobs", figures.len(), slews + unseen + 2);
        }
        let (light, heavy) = (&figures[..slews], &figures[slews + unseen..]);

        // LOAD PREMISE
        // Where the heaviest load moves a figure by more than the bound, the arc runs at every load.
        let (holds, lines) = premise(&grid, light, heavy)?;
        let mut section = format!("\nHeaviest against lightest load (bound {} ps):\n", LOAD_BOUND_NS * 1e3);
        for line in &lines {
            writeln!(section, "{line}")?;
        }
        let mut note = None;
        let every = if holds {
            writeln!(section, "the premise holds, so every load of a slew takes the lightest load's figures")?;
            None
        } else {
            let jobs = every_load_points(&grid)
                .into_iter()
                .map(|(row, column)| {
                    let (slew, load) = (grid.index_1[row], grid.index_2[column]);
                    self.point_jobs(unit, format!("disable-{slew}ns-{load}pF"), slew, load).map(|mut jobs| jobs.remove(0))
                })
                .collect::<Result<Vec<Job>>>()?;
            let before = run.tally.solve_seconds + run.tally.cached_seconds;
            let every = run.jobs(&jobs, "disable at every load")?;
            let seconds = run.tally.solve_seconds + run.tally.cached_seconds - before;
            let text = format!(
                "the disable arc ran at every load of its grid ({} more jobs, {seconds:.0} s of ngspice), because its load premise missed: {}",
                jobs.len(),
                lines.join("; ")
            );
            writeln!(section, "{text}")?;
            note = Some(text);
            Some(every)
        };
        let mut full = entries(&grid, light, heavy, every.as_deref())?;
        full.extend(figures[slews..slews + unseen].iter().cloned());
        let (mut part, tables) = finish_tables(&CLASS, &grid, &full, 1, &["cell_rise", "cell_fall"])?;
        part.section.push_str(&section);
        part.notes.extend(note);
        let drive = self.pull / DISABLE_PULL_SHARE * 1e3;
        writeln!(part.section, "pull current {:.2} mA ({}% of drive_current {drive} mA)", self.pull * 1e3, 100.0 * DISABLE_PULL_SHARE)?;

        // the kit's disable transition tables repeat its delay tables, so they are no transition
        for (name, delay) in [("rise_transition", "cell_rise"), ("fall_transition", "cell_fall")] {
            if kit_table(&grid.kit, name)?.values == kit_table(&grid.kit, delay)?.values {
                part.findings.push(format!("kit disable arc: {name} repeats the delay table entry for entry, so it is not compared"));
            } else {
                part.findings.push(format!("kit disable arc: {name} differs from the delay table but is defined otherwise than ours, so it is not compared"));
            }
        }

        // CROSS-CHECK
        // The second route reads the output devices' gate. With the pad held at the voltage it
        // held under the pull and both gates forced, a DC sweep gives the gate level at which the
        // driver carries 10% of its held current. The gate's edge also couples current into the
        // pad, which the pin carries, so the level is taken again on a forced ramp of the slope
        // that the gate has there in the table's transient, and that transient, with the gates
        // saved, gives the time at which the gate crosses it.
        let (rise, fall) = (tables.table("cell_rise")?, tables.table("cell_fall")?);
        let widest = gates::widest_gap(rise, fall)?;
        let (slew, load) = (grid.index_1[widest.0], grid.index_2[widest.1]);
        let window = grid.window(slew, load, slew * 1e-9 / unit.conditions.thresholds.slew_span(Edge::Rise), false)?;
        let held = run.jobs(&[held_job(&self.deck, unit.conditions, self.pull)], "disable cross-check: held state")?.remove(0);
        let sweep_deck = sweep_deck(unit)?;
        let mut sweeps = Vec::new();
        for edge in DisableEdge::BOTH {
            let (voltage, current) = (figure(&held, &format!("{}:pad", edge.point()))?, figure(&held, &format!("{}:vsense#branch", edge.point()))?);
            sweeps.push((voltage, current, sweep_job(&sweep_deck, unit.conditions, edge, voltage, current)));
        }
        let jobs: Vec<Job> = sweeps.iter().map(|(_, _, job)| job.clone()).collect();
        let levels = run.jobs(&jobs, "disable cross-check: gate sweeps")?;
        let gate_deck = gate_deck(unit)?;
        let mut jobs = Vec::new();
        for (edge, levels) in DisableEdge::BOTH.into_iter().zip(&levels) {
            jobs.push(gate_job(&gate_deck, unit.conditions, edge, slew, load, window, self.pull, &slope_levels(edge, figure(levels, "gate_level")?)));
        }
        let crossings = run.jobs(&jobs, "disable cross-check: gate slopes")?;
        let mut slopes = Vec::new();
        let mut jobs = Vec::new();
        for ((edge, crossing), (voltage, current, _)) in DisableEdge::BOTH.into_iter().zip(&crossings).zip(&sweeps) {
            let slope = slope(figure(crossing, "gate_early")?, figure(crossing, "gate_late")?)?;
            jobs.push(ramp_job(&sweep_deck, unit.conditions, edge, *voltage, *current, slope));
            slopes.push(slope);
        }
        let ramps = run.jobs(&jobs, "disable cross-check: forced ramps")?;
        let mut jobs = Vec::new();
        for (edge, ramp) in DisableEdge::BOTH.into_iter().zip(&ramps) {
            jobs.push(gate_job(&gate_deck, unit.conditions, edge, slew, load, window, self.pull, &[("gate_delay", figure(ramp, "ramp_level")?)]));
        }
        let crossings = run.jobs(&jobs, "disable cross-check: gate crossings")?;

        writeln!(part.section, "\nCross-check at {slew} ns, {load} pF, by the output devices' gate:")?;
        let table = [tables.table("cell_fall")?.values[widest.0][widest.1], tables.table("cell_rise")?.values[widest.0][widest.1]];
        let mut route = [0.0; 2];
        for (index, crossing) in crossings.iter().enumerate() {
            route[index] = figure(crossing, "gate_delay")? * 1e9;
        }
        let verdicts = judge(table, route)?;
        let gap = (table[0] - table[1]).abs();
        let mut passed = true;
        let mut lines = Vec::new();
        for (index, edge) in DisableEdge::BOTH.into_iter().enumerate() {
            let (voltage, current, _) = &sweeps[index];
            let (level, on) = (figure(&levels[index], "gate_level")?, figure(&levels[index], "gate_on")?);
            let bench = forced_gate_agrees(*current, on)?;
            let (ok, bound) = verdicts[index];
            passed &= ok && bench;
            let ramped = figure(&ramps[index], "ramp_level")?;
            let line = format!(
                "{}: {:.1} ps by the table, {:.1} ps by {} crossing {ramped:.4} V, {:+.1} ps apart (bound {:.1} ps, the smaller of 25% and half the {:.1} ps gap); pad held at {voltage:.4} V with {:.3} mA, {:.3} mA with the gate forced on; 10% of it at {level:.4} V with the gate still and at {ramped:.4} V on a ramp of {:.2} V/ns",
                edge.name(), table[index] * 1e3, route[index] * 1e3, edge.gate(), (route[index] - table[index]) * 1e3, bound * 1e3, gap * 1e3,
                current.abs() * 1e3, on.abs() * 1e3, slopes[index] * 1e-9
            ) + if bench { "" } else { ", which is not the held state" };
            writeln!(part.section, "{line}")?;
            lines.push(line);
        }
        if !passed && !part.arcs.is_empty() {
            part.arcs.clear();
            part.left_out.push(format!("{} arc", CLASS.name));
        }
        part.gates.push(Gate { name: "disable_cross_check".into(), passed, line: format!("disable cross-check: {}", lines.join("; ")) });
        Ok(part)
    }
}

/// Whether the load premise holds at both checks, with a line for each.
pub fn premise(grid: &Grid, light: &[Figures], heavy: &[Figures]) -> Result<(bool, Vec<String>)> {
    let (first, last) = (0, grid.index_1.len() - 1);
    let lightest = grid.index_2[0];
    let heaviest = grid.index_2[grid.index_2.len() - 1];
    if light.len() != grid.index_1.len() || heavy.len() != 2 {
        bail!("the load premise needs {} light-load points and 2 heavy ones, not {} and {}", grid.index_1.len(), light.len(), heavy.len());
    }
    let mut holds = true;
    let mut lines = Vec::new();
    for (row, heavy) in [first, last].into_iter().zip(heavy) {
        let (flat, worst) = load_flat(&light[row], heavy)?;
        holds &= flat;
        lines.push(format!("{} ns: {heaviest} pF against {lightest} pF differ by at most {:.4} ps", grid.index_1[row], worst * 1e3));
    }
    Ok((holds, lines))
}

/// The grid points that a missed premise runs at their own load: every load but the lightest,
/// less the two heavy-load checks, which have run already. Row by row.
pub fn every_load_points(grid: &Grid) -> Vec<(usize, usize)> {
    let (last_row, last_column) = (grid.index_1.len() - 1, grid.index_2.len() - 1);
    (0..grid.index_1.len())
        .flat_map(|row| (1..grid.index_2.len()).map(move |column| (row, column)))
        .filter(|point| *point != (0, last_column) && *point != (last_row, last_column))
        .collect()
}

/// The figures of every grid point, row by row: the lightest load's at every load of its slew
/// while the premise holds (`every` is None), else each point's own run.
pub fn entries(grid: &Grid, light: &[Figures], heavy: &[Figures], every: Option<&[Figures]>) -> Result<Vec<Figures>> {
    let columns = grid.index_2.len();
    let Some(every) = every else {
        return Ok(light.iter().flat_map(|row| std::iter::repeat_n(row.clone(), columns)).collect());
    };
    let points = every_load_points(grid);
    if every.len() != points.len() {
        bail!("the disable arc at every load has {} figures for {} points", every.len(), points.len());
    }
    let mut runs: BTreeMap<(usize, usize), &Figures> = points.into_iter().zip(every).collect();
    runs.insert((0, columns - 1), &heavy[0]);
    runs.insert((grid.index_1.len() - 1, columns - 1), &heavy[1]);
    let mut full = Vec::new();
    for (row, light) in light.iter().enumerate() {
        for column in 0..columns {
            let figures = if column == 0 { light } else { runs[&(row, column)] };
            for name in super::TABLES {
                let value = figure(figures, name)?;
                if !value.is_finite() {
                    bail!("the disable run at {} ns, {} pF gives {name} {value}", grid.index_1[row], grid.index_2[column]);
                }
            }
            full.push(figures.clone());
        }
    }
    Ok(full)
}

/// The two disable edges, in the order the disable job runs them.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum DisableEdge {
    /// c2p high, the pad held high by the pull-up device: cell_fall
    OneToZ,
    /// c2p low, the pad held low by the pull-down device: cell_rise
    ZeroToZ,
}

impl DisableEdge {
    pub const BOTH: [DisableEdge; 2] = [DisableEdge::OneToZ, DisableEdge::ZeroToZ];

    pub fn name(self) -> &'static str {
        match self {
            DisableEdge::OneToZ => "1 to Z",
            DisableEdge::ZeroToZ => "0 to Z",
        }
    }

    fn point(self) -> &'static str {
        match self {
            DisableEdge::OneToZ => "one_to_z",
            DisableEdge::ZeroToZ => "zero_to_z",
        }
    }

    /// the output devices' gate node below the deck's instance, and its edge when the driver lets go
    pub fn gate(self) -> &'static str {
        match self {
            DisableEdge::OneToZ => "xdut.pgate",
            DisableEdge::ZeroToZ => "xdut.ngate",
        }
    }

    fn gate_edge(self) -> Edge {
        match self {
            DisableEdge::OneToZ => Edge::Rise,
            DisableEdge::ZeroToZ => Edge::Fall,
        }
    }

    fn data(self, conditions: &Conditions) -> f64 {
        match self {
            DisableEdge::OneToZ => conditions.vdd,
            DisableEdge::ZeroToZ => 0.0,
        }
    }

    /// the pull as the deck's ipull carries it: out of the pad for 1 to Z, into it for 0 to Z
    fn pull(self, pull: f64) -> f64 {
        match self {
            DisableEdge::OneToZ => pull,
            DisableEdge::ZeroToZ => -pull,
        }
    }
}

/// Largest share by which the driver's current with its gate forced fully on may differ from the
/// current it held under the pull, so that the sweep is taken on the held state.
pub const FORCED_GATE_BOUND: f64 = 0.01;

pub fn forced_gate_agrees(held: f64, forced: f64) -> Result<bool> {
    if !(held.is_finite() && forced.is_finite()) || held == 0.0 {
        bail!("the held current {held} A and the forced-gate current {forced} A are not usable");
    }
    Ok((forced - held).abs() <= FORCED_GATE_BOUND * held.abs())
}

/// The gate route against the table at one point, 1 to Z then 0 to Z (ns): for each edge whether
/// it lies within the bound, and the bound, the smaller of 25% of the delay and half the gap
/// between the two edges.
pub fn judge(table: [f64; 2], route: [f64; 2]) -> Result<[(bool, f64); 2]> {
    let gap = (table[0] - table[1]).abs();
    Ok([gates::cross_check(table[0], route[0], gap)?, gates::cross_check(table[1], route[1], gap)?])
}

/// Whether every figure of a heavy-load point lies within LOAD_BOUND_NS of the light-load point,
/// with the largest difference in ns.
pub fn load_flat(light: &Figures, heavy: &Figures) -> Result<(bool, f64)> {
    let mut worst: f64 = 0.0;
    for name in super::TABLES {
        worst = worst.max((figure(heavy, name)? - figure(light, name)?).abs() * 1e9);
    }
    Ok((worst <= LOAD_BOUND_NS, worst))
}

/// Vectors that a disable transient saves.
const SAVED: &str = "c2p_en pad vsense#branch";

/// The disable deck senses the pin's current through vsense, so the cell's pad port is padpin.
fn sensed_values(unit: &Unit) -> BTreeMap<&'static str, String> {
    let sensed: Vec<String> = unit.ports.iter().map(|port| if port == "pad" { "padpin".to_string() } else { port.clone() }).collect();
    deck::pad_values(unit.conditions, unit.cell, &sensed, unit.netlist)
}

pub fn deck(unit: &Unit) -> Result<String> {
    let mut values = sensed_values(unit);
    values.insert("save", SAVED.to_string());
    deck::render(deck::DISABLE, &values)
}

/// The disable deck that also saves both output gates, for the cross-check's transients.
pub fn gate_deck(unit: &Unit) -> Result<String> {
    let mut values = sensed_values(unit);
    values.insert("save", format!("{SAVED} {} {}", DisableEdge::OneToZ.gate(), DisableEdge::ZeroToZ.gate()));
    deck::render(deck::DISABLE, &values)
}

pub fn sweep_deck(unit: &Unit) -> Result<String> {
    deck::render(deck::DISABLE_SWEEP, &sensed_values(unit))
}

/// The operating point of the disable deck before the edge, with the driver on and carrying the
/// pull: the pad's voltage and the driver's current, for each edge.
pub fn held_job(deck_text: &str, conditions: &Conditions, pull: f64) -> Job {
    let steps = DisableEdge::BOTH
        .iter()
        .map(|edge| {
            (
                vec![format!("alter vdata dc = {}", deck::number(edge.data(conditions))), format!("alter ipull dc = {}", deck::number(edge.pull(pull)))],
                "op".to_string(),
            )
        })
        .collect();
    Job {
        label: "disable-held".into(),
        deck: deck_text.to_string(),
        steps,
        vectors: vec!["pad".into(), "vsense#branch".into()],
        measurement: Measurement::Levels { points: DisableEdge::BOTH.iter().map(|edge| edge.point().to_string()).collect() },
    }
}

/// Gate step of the DC sweep (V).
pub const SWEEP_STEP: f64 = 5e-3;

/// A DC sweep of the releasing device's gate from on to off with the pad held at `voltage`, the
/// other device held off: the gate level at which the driver carries a tenth of `current` (A, as
/// vsense carries it), and the current with the gate fully on, the sweep's largest.
pub fn sweep_job(deck_text: &str, conditions: &Conditions, edge: DisableEdge, voltage: f64, current: f64) -> Job {
    let iovdd = conditions.iovdd;
    let (sweep, other, other_off, from, to) = match edge {
        DisableEdge::OneToZ => ("vpgate", "vngate", 0.0, 0.0, iovdd),
        DisableEdge::ZeroToZ => ("vngate", "vpgate", iovdd, iovdd, 0.0),
    };
    // the current's magnitude falls as the gate turns the device off, so it is largest at the
    // sweep's on end; MAX or MIN finds it there, where AT on the sweep's last value can miss
    let (direction, extreme) = if current > 0.0 { ("FALL", "MAX") } else { ("RISE", "MIN") };
    let step = if to > from { SWEEP_STEP } else { -SWEEP_STEP };
    Job {
        label: format!("disable-sweep-{}", edge.point()),
        deck: deck_text.to_string(),
        steps: vec![(
            vec![
                format!("alter vdata dc = {}", deck::number(edge.data(conditions))),
                format!("alter vhold dc = {}", deck::number(voltage)),
                format!("alter {other} dc = {}", deck::number(other_off)),
            ],
            format!("dc {sweep} {} {} {}", deck::number(from), deck::number(to), deck::number(step)),
        )],
        vectors: vec!["gate_level".into(), "gate_on".into()],
        measurement: Measurement::Meas {
            commands: vec![
                format!("meas dc gate_level WHEN vsense#branch={} {direction}=1", deck::number(crate::measure::DISABLE_END * current)),
                format!("meas dc gate_on {extreme} vsense#branch"),
            ],
        },
    }
}

/// One disable edge as the table runs it, timed from c2p_en at its input threshold to the
/// releasing device's gate crossing each of `levels` (name, V).
#[allow(clippy::too_many_arguments)]
pub fn gate_job(deck_text: &str, conditions: &Conditions, edge: DisableEdge, slew: f64, load: f64, window: f64, pull: f64, levels: &[(&str, f64)]) -> Job {
    let mut table = job(String::new(), deck_text, conditions, slew, load, window, pull);
    let index = DisableEdge::BOTH.iter().position(|known| *known == edge).unwrap_or(0);
    let start = deck::number(conditions.thresholds.input(Edge::Fall) * conditions.vdd);
    let keyword = if edge.gate_edge() == Edge::Rise { "RISE" } else { "FALL" };
    Job {
        label: format!("disable-gate-{}-{slew}ns-{load}pF", edge.point()),
        deck: deck_text.to_string(),
        steps: vec![table.steps.swap_remove(index)],
        vectors: levels.iter().map(|(name, _)| name.to_string()).collect(),
        measurement: Measurement::Meas {
            commands: levels
                .iter()
                .map(|(name, level)| format!("meas tran {name} TRIG v(c2p_en) VAL={start} FALL=1 TARG v({}) VAL={} {keyword}=1", edge.gate(), deck::number(*level)))
                .collect(),
        },
    }
}

/// Half the gate step (V) over which the gate's slope is read about its static 10% level.
pub const SLOPE_STEP: f64 = 0.05;

/// The levels about `level` that the gate crosses first and last, for its slope there.
pub fn slope_levels(edge: DisableEdge, level: f64) -> [(&'static str, f64); 2] {
    match edge.gate_edge() {
        Edge::Rise => [("gate_early", level - SLOPE_STEP), ("gate_late", level + SLOPE_STEP)],
        Edge::Fall => [("gate_early", level + SLOPE_STEP), ("gate_late", level - SLOPE_STEP)],
    }
}

/// The gate's slope (V/s) from the times at which it crosses the two slope levels.
pub fn slope(early: f64, late: f64) -> Result<f64> {
    if !(early.is_finite() && late.is_finite()) || late <= early {
        bail!("the gate crosses its slope levels at {early:.4e} and {late:.4e} s, not one after the other");
    }
    Ok(2.0 * SLOPE_STEP / (late - early))
}

/// The releasing gate forced along a ramp of `slope` (V/s) from on to off, the pad held at
/// `voltage` and the other gate off: the gate level at which the pin current, the device's own
/// and what the gate's edge couples into the pad, has fallen to a tenth of `current`.
pub fn ramp_job(deck_text: &str, conditions: &Conditions, edge: DisableEdge, voltage: f64, current: f64, slope: f64) -> Job {
    let iovdd = conditions.iovdd;
    let (ramped, other, other_off, from, to) = match edge {
        DisableEdge::OneToZ => ("vpgate", "vngate", 0.0, 0.0, iovdd),
        DisableEdge::ZeroToZ => ("vngate", "vpgate", iovdd, iovdd, 0.0),
    };
    let first = 0.1e-9;
    let span = iovdd / slope;
    let stop = first + span + 0.1e-9;
    let direction = if current > 0.0 { "FALL" } else { "RISE" };
    let step = (span / 200.0).min(CLASS.max_step);
    Job {
        label: format!("disable-ramp-{}", edge.point()),
        deck: deck_text.to_string(),
        steps: vec![(
            vec![
                format!("alter vdata dc = {}", deck::number(edge.data(conditions))),
                format!("alter vhold dc = {}", deck::number(voltage)),
                format!("alter @{other}[pwl] = {}", deck::pwl(&[(0.0, other_off), (stop, other_off)])),
                format!("alter @{ramped}[pwl] = {}", deck::pwl(&[(0.0, from), (first, from), (first + span, to), (stop, to)])),
            ],
            format!("tran {} {}", deck::number(step), deck::number(stop)),
        )],
        vectors: vec!["ramp_level".into()],
        measurement: Measurement::Meas {
            commands: vec![format!("meas tran ramp_level FIND v({}) WHEN vsense#branch={} {direction}=1", edge.gate(), deck::number(crate::measure::DISABLE_END * current))],
        },
    }
}

/// A disable point: two transients, c2p_en falling with the pad held high and then held low,
/// while `pull` (A) flows through the driver.
pub fn job(label: String, deck_text: &str, conditions: &Conditions, slew: f64, load: f64, window: f64, pull: f64) -> Job {
    let ramp = slew * 1e-9 / conditions.thresholds.slew_span(Edge::Fall);
    let vdd = conditions.vdd;
    let first = 1e-9;
    let stop = first + window;
    let enable = deck::pwl(&[(0.0, vdd), (first, vdd), (first + ramp, 0.0), (stop, 0.0)]);
    let analysis = transient(conditions, CLASS.max_step, stop);
    let step = |data: f64, sink: f64| {
        (
            vec![
                format!("alter @ven[pwl] = {enable}"),
                format!("alter vdata dc = {}", deck::number(data)),
                format!("alter ipull dc = {}", deck::number(sink)),
                format!("alter @cload[capacitance] = {}", deck::number(load * 1e-12)),
            ],
            analysis.clone(),
        )
    };
    Job {
        label,
        deck: deck_text.to_string(),
        steps: vec![step(vdd, pull), step(0.0, -pull)],
        vectors: vec!["time".into(), "c2p_en".into(), "vsense#branch".into()],
        measurement: Measurement::Disable { first, window },
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(delay: f64) -> Figures {
        vec![
            ("cell_rise".into(), delay),
            ("rise_transition".into(), 0.3e-9),
            ("cell_fall".into(), 2.0 * delay),
            ("fall_transition".into(), 0.7e-9),
        ]
    }

    #[test]
    fn load_check_just_inside_and_past_its_bound() {
        // the bound is 0.1 ps; cell_fall moves twice as much as cell_rise
        let (passed, worst) = load_flat(&point(1e-9), &point(1e-9 + 0.049e-12)).unwrap();
        assert!(passed && (worst - 0.098e-3).abs() < 1e-9);
        assert!(!load_flat(&point(1e-9), &point(1e-9 + 0.051e-12)).unwrap().0);
        // the heavier load faster instead of slower
        assert!(!load_flat(&point(1e-9 + 0.051e-12), &point(1e-9)).unwrap().0);
    }

    #[test]
    fn load_check_without_a_figure_fails() {
        let mut heavy = point(1e-9);
        heavy.pop();
        assert!(load_flat(&point(1e-9), &heavy).is_err());
    }

    // LOAD PREMISE

    use crate::arcs::TABLES;
    use crate::liberty::Arc;
    use crate::table::Table;

    const SLEWS: [f64; 3] = [0.02, 0.5, 2.5];
    const LOADS: [f64; 3] = [1.0, 4.0, 10.0];

    fn grid() -> Grid {
        let table = Table { index_1: SLEWS.to_vec(), index_2: LOADS.to_vec(), values: vec![vec![1.0; 3]; 3] };
        let kit = Arc {
            related_pin: "c2p_en".into(),
            timing_type: TimingType::ThreeStateDisable,
            timing_sense: TimingSense::NegativeUnate,
            cell_rise: Some(table.clone()),
            cell_fall: Some(table.clone()),
            rise_transition: Some(table.clone()),
            fall_transition: Some(table),
        };
        Grid { index_1: SLEWS.to_vec(), index_2: LOADS.to_vec(), unseen: Vec::new(), expected: kit.clone(), kit, compare_kit: false, fill: None }
    }

    /// A point whose four figures all differ from any other point's: row, column and table in the digits.
    fn own(row: usize, column: usize) -> Figures {
        TABLES.iter().enumerate().map(|(table, name)| (name.to_string(), (1.0 + row as f64 + 0.1 * column as f64 + 0.01 * table as f64) * 1e-9)).collect()
    }

    fn light() -> Vec<Figures> {
        (0..3).map(|row| own(row, 0)).collect()
    }

    /// The two heavy-load checks, the first `shift` (s) off its light-load point.
    fn heavy(shift: f64) -> Vec<Figures> {
        let mut first = own(0, 0);
        first[0].1 += shift;
        vec![first, own(2, 0)]
    }

    #[test]
    fn a_premise_just_past_its_bound_runs_every_load_in_either_order() {
        for shift in [0.101e-12, -0.101e-12] {
            let (holds, lines) = premise(&grid(), &light(), &heavy(shift)).unwrap();
            assert!(!holds, "{shift}");
            assert!(lines[0].contains("0.02 ns: 10 pF against 1 pF differ by at most 0.1010 ps"), "{}", lines[0]);
        }
        // every load but the lightest, less the two heavy checks that have run
        assert_eq!(every_load_points(&grid()), vec![(0, 1), (1, 1), (1, 2), (2, 1)]);
    }

    #[test]
    fn a_premise_just_inside_its_bound_runs_nothing_more() {
        for shift in [0.099e-12, -0.099e-12] {
            assert!(premise(&grid(), &light(), &heavy(shift)).unwrap().0, "{shift}");
        }
        // the lightest load's figures at every load of the slew
        let full = entries(&grid(), &light(), &heavy(0.099e-12), None).unwrap();
        assert_eq!(full.len(), 9);
        assert_eq!(full[5], own(1, 0));
    }

    #[test]
    fn every_entry_comes_from_its_own_run_where_the_premise_failed() {
        let every: Vec<Figures> = every_load_points(&grid()).into_iter().map(|(row, column)| own(row, column)).collect();
        let heavy = vec![own(0, 2), own(2, 2)];
        let full = entries(&grid(), &light(), &heavy, Some(&every)).unwrap();
        for row in 0..3 {
            for column in 0..3 {
                assert_eq!(full[row * 3 + column], own(row, column), "({row}, {column})");
            }
        }
    }

    #[test]
    fn a_missing_or_garbled_run_at_every_load_fails() {
        let every: Vec<Figures> = every_load_points(&grid()).into_iter().map(|(row, column)| own(row, column)).collect();
        assert!(entries(&grid(), &light(), &heavy(0.0), Some(&every[..3])).is_err());
        let mut garbled = every.clone();
        garbled[2].remove(1);
        assert!(entries(&grid(), &light(), &heavy(0.0), Some(&garbled)).is_err());
        let mut garbled = every;
        garbled[3][0].1 = f64::NAN;
        assert!(entries(&grid(), &light(), &heavy(0.0), Some(&garbled)).is_err());
        assert!(premise(&grid(), &light()[..2], &heavy(0.0)).is_err());
    }

    // CROSS-CHECK BY THE GATE

    // 1 to Z at 2141.7 ps and 0 to Z at 1716.9 ps (TriOut16mA at slow_1p35V_3p0V_125C, 2.5 ns,
    // 1 pF): the bound is half the 424.8 ps gap, 212.4 ps
    const TABLE: [f64; 2] = [2.1417, 1.7169];

    #[test]
    fn the_gate_route_just_inside_and_past_its_bound_in_either_order_of_the_edges() {
        for table in [TABLE, [TABLE[1], TABLE[0]]] {
            let bound = 0.5 * (table[0] - table[1]).abs();
            for sign in [1.0, -1.0] {
                let inside = judge(table, [table[0] + sign * 0.99 * bound, table[1] - sign * 0.99 * bound]).unwrap();
                assert!(inside.iter().all(|(ok, found)| *ok && (found - bound).abs() < 1e-12), "{table:?} {sign}");
                let past = judge(table, [table[0] + sign * 1.01 * bound, table[1]]).unwrap();
                assert!(!past[0].0 && past[1].0, "{table:?} {sign}");
                let past = judge(table, [table[0], table[1] - sign * 1.01 * bound]).unwrap();
                assert!(past[0].0 && !past[1].0, "{table:?} {sign}");
            }
        }
    }

    #[test]
    fn a_table_off_by_a_factor_of_two_or_with_its_edges_swapped_fails() {
        for table in [TABLE, [TABLE[1], TABLE[0]]] {
            // the route is right and the table doubled or halved
            for factor in [2.0, 0.5] {
                let verdicts = judge([factor * table[0], factor * table[1]], table).unwrap();
                assert!(verdicts.iter().all(|(ok, _)| !ok), "{table:?} {factor}");
            }
            let verdicts = judge([table[1], table[0]], table).unwrap();
            assert!(verdicts.iter().all(|(ok, _)| !ok), "{table:?} swapped");
        }
        assert!(judge([f64::NAN, 1.0], [1.0, 1.0]).is_err());
    }

    #[test]
    fn the_gate_slope_comes_from_the_levels_about_its_static_level() {
        // a rising gate crosses 1.95 V and then 2.05 V, a falling one the other way round
        assert_eq!(slope_levels(DisableEdge::OneToZ, 2.0), [("gate_early", 1.95), ("gate_late", 2.05)]);
        assert_eq!(slope_levels(DisableEdge::ZeroToZ, 1.0), [("gate_early", 1.05), ("gate_late", 0.95)]);
        // 0.1 V in 50 ps is 2 V/ns
        assert!((slope(1.0e-9, 1.05e-9).unwrap() - 2e9).abs() < 1.0);
        assert!(slope(1.05e-9, 1.0e-9).is_err() && slope(1.0e-9, 1.0e-9).is_err() && slope(f64::NAN, 1.0e-9).is_err());
    }

    #[test]
    fn the_forced_ramp_runs_the_releasing_gate_at_the_gate_slope() {
        let conditions = crate::testing::conditions();
        // 3.3 V at 10 V/ns takes 0.33 ns after the first 0.1 ns
        let one = ramp_job("* deck\n.end\n", &conditions, DisableEdge::OneToZ, 2.534, 4e-3, 10e9);
        let alters = &one.steps[0].0;
        assert_eq!(alters[2], "alter @vngate[pwl] = [ 0.000000e0 0.000000e0 5.300000e-10 0.000000e0 ]");
        assert_eq!(alters[3], "alter @vpgate[pwl] = [ 0.000000e0 0.000000e0 1.000000e-10 0.000000e0 4.300000e-10 3.300000e0 5.300000e-10 3.300000e0 ]");
        assert_eq!(one.steps[0].1, "tran 1.650000e-12 5.300000e-10");
        let Measurement::Meas { commands } = &one.measurement else { panic!() };
        assert_eq!(commands[0], "meas tran ramp_level FIND v(xdut.pgate) WHEN vsense#branch=4.000000e-4 FALL=1");
        let zero = ramp_job("* deck\n.end\n", &conditions, DisableEdge::ZeroToZ, 0.391, -4e-3, 10e9);
        assert!(zero.steps[0].0[3].starts_with("alter @vngate[pwl] = [ 0.000000e0 3.300000e0 1.000000e-10 3.300000e0 4.300000e-10 0.000000e0"));
        let Measurement::Meas { commands } = &zero.measurement else { panic!() };
        assert_eq!(commands[0], "meas tran ramp_level FIND v(xdut.ngate) WHEN vsense#branch=-4.000000e-4 RISE=1");
    }

    #[test]
    fn the_forced_gate_must_give_the_held_current() {
        for held in [4e-3, -4e-3] {
            assert!(forced_gate_agrees(held, 1.0099 * held).unwrap());
            assert!(forced_gate_agrees(held, 0.9901 * held).unwrap());
            assert!(!forced_gate_agrees(held, 1.0101 * held).unwrap());
            assert!(!forced_gate_agrees(held, 0.9899 * held).unwrap());
        }
        assert!(forced_gate_agrees(0.0, 1e-3).is_err());
        assert!(forced_gate_agrees(4e-3, f64::NAN).is_err());
    }

    #[test]
    fn each_edge_sweeps_and_watches_its_own_gate() {
        let conditions = crate::testing::conditions();
        let one = sweep_job("* deck\n.end\n", &conditions, DisableEdge::OneToZ, 2.534, 4e-3);
        assert_eq!(one.steps[0].1, "dc vpgate 0.000000e0 3.300000e0 5.000000e-3");
        assert!(one.steps[0].0.contains(&"alter vngate dc = 0.000000e0".to_string()));
        let Measurement::Meas { commands } = &one.measurement else { panic!() };
        assert_eq!(commands[0], "meas dc gate_level WHEN vsense#branch=4.000000e-4 FALL=1");
        assert_eq!(commands[1], "meas dc gate_on MAX vsense#branch");
        let zero = sweep_job("* deck\n.end\n", &conditions, DisableEdge::ZeroToZ, 0.391, -4e-3);
        assert_eq!(zero.steps[0].1, "dc vngate 3.300000e0 0.000000e0 -5.000000e-3");
        assert!(zero.steps[0].0.contains(&"alter vpgate dc = 3.300000e0".to_string()));
        let Measurement::Meas { commands } = &zero.measurement else { panic!() };
        assert_eq!(commands[0], "meas dc gate_level WHEN vsense#branch=-4.000000e-4 RISE=1");
        assert_eq!(commands[1], "meas dc gate_on MIN vsense#branch");

        // the crossing runs the table's own edge: data high and the pull out of the pad for 1 to Z
        let table = job("disable-2.5ns-1pF".into(), "* deck\n.end\n", &conditions, 2.5, 1.0, 8e-9, 4e-3);
        for (index, edge) in DisableEdge::BOTH.into_iter().enumerate() {
            let crossing = gate_job("* deck\n.end\n", &conditions, edge, 2.5, 1.0, 8e-9, 4e-3, &[("gate_delay", 1.5)]);
            assert_eq!(crossing.steps, vec![table.steps[index].clone()]);
            let Measurement::Meas { commands } = &crossing.measurement else { panic!() };
            let watched = if index == 0 { "TARG v(xdut.pgate) VAL=1.500000e0 RISE=1" } else { "TARG v(xdut.ngate) VAL=1.500000e0 FALL=1" };
            assert!(commands[0].starts_with("meas tran gate_delay TRIG v(c2p_en) VAL=6.000000e-1 FALL=1 ") && commands[0].ends_with(watched), "{}", commands[0]);
        }
        assert!(table.steps[0].0.contains(&"alter vdata dc = 1.200000e0".to_string()) && table.steps[0].0.contains(&"alter ipull dc = 4.000000e-3".to_string()));
    }
}
