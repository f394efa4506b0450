use super::{PAD_ARC_STEP, transient, Class, Gate, Grid, Part, Step, TableArc, Unit, finish_tables, kit_table};
use crate::conditions::{Conditions, Edge};
use crate::deck;
use crate::gates;
use crate::job::{Figures, Job, Measurement, figure};
use crate::liberty::{TimingSense, TimingType};
use crate::measure::DISABLE_PULL_SHARE;
use crate::pool::Run;
use anyhow::{Result, anyhow, bail};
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
        let grid = self.grid()?;
        let (slews, unseen) = (grid.index_1.len(), grid.unseen.len());
        if figures.len() != slews + unseen + 2 {
            bail!("disable arc has {} figures for {} jobs", figures.len(), slews + unseen + 2);
        }
        // every load of a slew takes the lightest load's figures
        let mut full = Vec::new();
        for row in &figures[..slews] {
            full.extend(std::iter::repeat_n(row.clone(), grid.index_2.len()));
        }
        full.extend(figures[slews..slews + unseen].iter().cloned());
        let (mut part, tables) = finish_tables(&CLASS, grid, &full, 1, &["cell_rise", "cell_fall"])?;

        // LOAD CHECK
        writeln!(part.section, "\nHeaviest against lightest load (bound {} ps):", LOAD_BOUND_NS * 1e3)?;
        let mut load_passed = true;
        let mut load_lines = Vec::new();
        for ((slew, lightest, heaviest), heavy) in self.load_checks()?.into_iter().zip(&figures[slews + unseen..]) {
            let row = grid.index_1.iter().position(|value| *value == slew).ok_or_else(|| anyhow!("slew {slew} is not on the grid"))?;
            let (passed, worst) = load_flat(&figures[row], heavy)?;
            load_passed &= passed;
            let line = format!("{slew} ns: {heaviest} pF against {lightest} pF differ by at most {:.4} ps", worst * 1e3);
            writeln!(part.section, "{line}")?;
            load_lines.push(line);
        }
        if !load_passed && !part.arcs.is_empty() {
            part.arcs.clear();
            part.left_out.push(format!("{} arc", CLASS.name));
        }
        part.gates.push(Gate { name: "disable_load".into(), passed: load_passed, line: format!("disable against load: {}", load_lines.join("; ")) });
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
        // The second route halves the pull current. With the pad held, the output devices work in
        // their linear region, where the share of the held current set by the gate does not depend
        // on the drain voltage, so both routes reach 10% of their own held current at nearly the same time.
        let (rise, fall) = (tables.table("cell_rise")?, tables.table("cell_fall")?);
        let widest = gates::widest_gap(rise, fall)?;
        let (slew, load) = (grid.index_1[widest.0], grid.index_2[widest.1]);
        let window = grid.window(slew, load, slew * 1e-9 / unit.conditions.thresholds.slew_span(Edge::Rise), false)?;
        let second_job = job(format!("disable-half-pull-{slew}ns-{load}pF"), &self.deck, unit.conditions, slew, load, window, 0.5 * self.pull);
        let second = run.jobs(std::slice::from_ref(&second_job), "disable cross-check")?.remove(0);

        writeln!(part.section, "\nCross-check at {slew} ns, {load} pF (pull {:.2} mA against {:.2} mA):", self.pull * 1e3, 0.5 * self.pull * 1e3)?;
        let gap = (rise.values[widest.0][widest.1] - fall.values[widest.0][widest.1]).abs();
        let mut passed = true;
        let mut lines = Vec::new();
        for (name, edge) in [("cell_fall", "1 to Z"), ("cell_rise", "0 to Z")] {
            let table = tables.table(name)?.values[widest.0][widest.1];
            let other = figure(&second, name)? * 1e9;
            let (ok, bound) = gates::cross_check(table, other, gap)?;
            passed &= ok;
            let line = format!("{edge}: {:.1} ps by the table, {:.1} ps at half the pull, {:+.1} ps apart (bound {:.1} ps, the smaller of 25% and half the {:.1} ps gap)",
                table * 1e3, other * 1e3, (other - table) * 1e3, bound * 1e3, gap * 1e3);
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

/// Whether every figure of a heavy-load point lies within LOAD_BOUND_NS of the light-load point,
/// with the largest difference in ns.
pub fn load_flat(light: &Figures, heavy: &Figures) -> Result<(bool, f64)> {
    let mut worst: f64 = 0.0;
    for name in super::TABLES {
        worst = worst.max((figure(heavy, name)? - figure(light, name)?).abs() * 1e9);
    }
    Ok((worst <= LOAD_BOUND_NS, worst))
}

/// The disable deck senses the pin's current through vsense, so the cell's pad port is padpin.
pub fn deck(unit: &Unit) -> Result<String> {
    let sensed: Vec<String> = unit.ports.iter().map(|port| if port == "pad" { "padpin".to_string() } else { port.clone() }).collect();
    deck::render(deck::DISABLE, &deck::pad_values(unit.conditions, unit.cell, &sensed, unit.netlist))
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
}
