//! How the supply sets the ageing. At one board point, a fast core edge into a light load, it
//! reads aged over fresh of the data, enable and disable delays from the Liberty of each kit
//! corner, sets the square law of each stage's device types at its supply beside it, and ages one
//! stage of the pad at a time in ngspice (the core gates, the level shifters, the output stage),
//! to say from the runs which stage sets the slowdown. Nothing here writes Liberty.

use crate::ageing;
use crate::arcs::{Step, Unit, data::Data, disable::Disable, enable::Enable};
use crate::derate::Predicted;
use crate::arcs::Gate;
use crate::job::{Figures, Job, figure};
use crate::kit::Corner;
use crate::liberty::{Cell, TimingType};
use crate::netlist::NetlistName;
use crate::point::{Point, Sources};
use crate::pool::{Run, Tally};
use crate::stress::Stress;
use crate::unit::{self, Setting};
use crate::unseen::Comparison;
use crate::wrapper;
use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::fs;
use std::path::{Path, PathBuf};

/// The board point of the study (ns, pF), the one that the ageing reports read.
pub const POINT: (f64, f64) = ageing::READ_POINT;

/// A part of the pad whose devices are aged alone.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Stage {
    /// the core-supply gates before the level shifters (inverter, NAND, NOR: lv devices on vdd)
    Core,
    /// LevelUp, and LevelDown on the bidirectional pads: lv devices and the hv input pair on vdd,
    /// hv devices on iovdd
    LevelShifters,
    /// the output clamps that drive the pad (hv devices on iovdd)
    Output,
}

impl Stage {
    pub const ALL: [Stage; 3] = [Stage::Core, Stage::LevelShifters, Stage::Output];

    pub fn name(self) -> &'static str {
        match self {
            Stage::Core => "core gates",
            Stage::LevelShifters => "level shifters",
            Stage::Output => "output stage",
        }
    }

    fn tag(self) -> &'static str {
        match self {
            Stage::Core => "core",
            Stage::LevelShifters => "shifters",
            Stage::Output => "output",
        }
    }

    /// The stage of a kit subckt that holds MOS devices, by the kit's names.
    pub fn of_subckt(name: &str) -> Option<Stage> {
        let name = name.to_ascii_lowercase();
        if ["sg13g2_io_inv", "sg13g2_io_nand", "sg13g2_io_nor"].iter().any(|prefix| name.starts_with(prefix)) {
            Some(Stage::Core)
        } else if name.starts_with("sg13g2_levelup") || name.starts_with("sg13g2_leveldown") {
            Some(Stage::LevelShifters)
        } else if name.starts_with("sg13g2_clamp_") {
            Some(Stage::Output)
        } else {
            None
        }
    }
}

/// The subckts of an aged netlist whose bodies call an aged wrapper, by stage. A subckt with aged
/// devices that belongs to no stage is an error naming the file and line, so that a kit whose
/// pads are built otherwise stops the study rather than leaving devices out of every stage.
pub fn stages_of(text: &str, path: &Path) -> Result<BTreeMap<Stage, Vec<String>>> {
    let aged: Vec<String> = crate::stress::DeviceType::ALL.iter().map(|device| wrapper::aged_name(*device).to_ascii_lowercase()).collect();
    let mut stages: BTreeMap<Stage, Vec<String>> = BTreeMap::new();
    let mut current: Option<String> = None;
    for (number, line) in text.lines().enumerate() {
        let words: Vec<String> = line.split_whitespace().map(str::to_ascii_lowercase).collect();
        match words.first().map(String::as_str) {
            Some(".subckt") => current = words.get(1).cloned(),
            Some(".ends") => current = None,
            Some(word) if word.starts_with('x') && words.iter().any(|word| aged.contains(word)) => {
                let subckt = current.as_ref().ok_or_else(|| anyhow!("{}:{}: an aged device outside any subckt", path.display(), number + 1))?;
                let stage = Stage::of_subckt(subckt).ok_or_else(|| anyhow!("{}:{}: subckt {subckt} holds aged devices but is no stage of the study (core gates, level shifters, output stage)", path.display(), number + 1))?;
                let names = stages.entry(stage).or_default();
                if !names.contains(subckt) {
                    names.push(subckt.clone());
                }
            }
            _ => {}
        }
    }
    if stages.is_empty() {
        bail!("{}: no subckt calls an aged wrapper", path.display());
    }
    Ok(stages)
}

/// The delays of the study: the arc's name, its pin, related pin and type, and the table.
pub const DELAYS: [(&str, &str, &str, TimingType, &str); 6] = [
    ("data", "pad", "c2p", TimingType::Combinational, "cell_rise"),
    ("data", "pad", "c2p", TimingType::Combinational, "cell_fall"),
    ("enable", "pad", "c2p_en", TimingType::ThreeStateEnable, "cell_rise"),
    ("enable", "pad", "c2p_en", TimingType::ThreeStateEnable, "cell_fall"),
    ("disable", "pad", "c2p_en", TimingType::ThreeStateDisable, "cell_rise"),
    ("disable", "pad", "c2p_en", TimingType::ThreeStateDisable, "cell_fall"),
];

/// A table's entry at a grid point (ns), which must be one: the study reads, never interpolates.
pub fn entry(cell: &Cell, pin: &str, related: &str, timing_type: TimingType, table: &str, (slew, load): (f64, f64)) -> Result<f64> {
    let found = cell
        .pin(pin)
        .and_then(|pin| pin.arc(related, timing_type))
        .and_then(|arc| arc.table(table))
        .ok_or_else(|| anyhow!("{}: no {related} to {pin} {} {table} table", cell.name, timing_type.liberty_name()))?;
    let row = found.index_1.iter().position(|value| (value - slew).abs() < 1e-9).ok_or_else(|| anyhow!("{}: {slew} ns is not a slew of the {related} to {pin} {table} table", cell.name))?;
    let column = found.index_2.iter().position(|value| (value - load).abs() < 1e-9).ok_or_else(|| anyhow!("{}: {load} pF is not a load of the {related} to {pin} {table} table", cell.name))?;
    Ok(found.values[row][column])
}

/// One delay at the point: fresh and aged from the Liberty, and the direct runs (ns).
#[derive(Clone, Debug, PartialEq)]
pub struct Delay {
    pub arc: &'static str,
    pub table: &'static str,
    pub fresh: f64,
    pub aged: f64,
    /// every device aged, run directly at the point
    pub all: f64,
    /// one stage aged and the rest fresh, run directly
    pub alone: BTreeMap<Stage, f64>,
}

impl Delay {
    pub fn ratio(&self) -> f64 {
        self.aged / self.fresh
    }

    /// The delay that `stage` aged alone adds to fresh (ns).
    pub fn added(&self, stage: Stage) -> Result<f64> {
        self.alone.get(&stage).map(|value| value - self.fresh).ok_or_else(|| anyhow!("{} {}: no run with the {} aged alone", self.arc, self.table, stage.name()))
    }

    /// The direct run with every device aged against the aged Liberty, within the 5% or 2 ps of
    /// the unseen-point gate: a second simulation of the aged entry, which on the aged grid of
    /// the data and enable arcs is filled from the fresh unit.
    pub fn check(&self) -> Comparison {
        Comparison { table: format!("{} {}", self.arc, self.table), slew: POINT.0, load: POINT.1, simulated: self.all * 1e-9, interpolated: self.aged * 1e-9 }
    }
}

/// The stage that adds the most delay in `added`; of equal figures, the first.
pub fn largest(added: &[(Stage, f64)]) -> Result<Stage> {
    let mut best: Option<(Stage, f64)> = None;
    for (stage, value) in added {
        if !value.is_finite() {
            bail!("the {} adds no finite delay ({value})", stage.name());
        }
        if best.is_none_or(|(_, most)| *value > most) {
            best = Some((*stage, *value));
        }
    }
    best.map(|(stage, _)| stage).ok_or_else(|| anyhow!("no stage to compare"))
}

/// One cell at one corner and level.
#[derive(Clone, Debug)]
pub struct Row {
    pub cell: String,
    pub corner: String,
    pub vdd: f64,
    pub iovdd: f64,
    pub temperature: f64,
    pub level: u32,
    pub fresh_run: String,
    pub aged_run: String,
    pub delays: Vec<Delay>,
    pub predicted: Vec<Predicted>,
}

impl Row {
    /// Each stage's added delay summed over the six delays (ns).
    pub fn added(&self) -> Result<Vec<(Stage, f64)>> {
        Stage::ALL.iter().map(|stage| Ok((*stage, self.delays.iter().map(|delay| delay.added(*stage)).sum::<Result<f64>>()?))).collect()
    }

    /// The stage that sets the slowdown: the one whose ageing alone adds the most delay over the six.
    pub fn setter(&self) -> Result<Stage> {
        largest(&self.added()?)
    }

    /// The delay that the run with every device aged adds, summed over the six (ns).
    pub fn added_all(&self) -> f64 {
        self.delays.iter().map(|delay| delay.all - delay.fresh).sum()
    }

    /// Each stage's added delay over the six as a share of what every device aged adds.
    pub fn shares(&self) -> Result<Vec<(Stage, f64)>> {
        let all = self.added_all();
        if !(all.is_finite() && all.abs() > 0.0) {
            bail!("{} at {}, {}%: ageing every device adds {all} ns, so no stage has a share of it", self.cell, self.corner, self.level);
        }
        Ok(self.added()?.into_iter().map(|(stage, value)| (stage, value / all)).collect())
    }

    pub fn gate(&self) -> Gate {
        let failed: Vec<String> = self.delays.iter().map(Delay::check).filter(|check| !check.passes()).map(|check| format!("{} {:.2} ps off", check.table, check.error() * 1e12)).collect();
        let worst = self.delays.iter().map(|delay| delay.check().share()).fold(0.0, f64::max);
        Gate {
            name: "supply_direct".into(),
            passed: failed.is_empty(),
            line: format!(
                "{} at {}, {}%: the direct runs with every device aged against the aged Liberty at {} ns, {} pF use {worst:.3} of the 5% or 2 ps bound{}",
                self.cell, self.corner, self.level, POINT.0, POINT.1, if failed.is_empty() { String::new() } else { format!("; missed: {}", failed.join(", ")) }
            ),
        }
    }
}

pub struct Options {
    pub stress: PathBuf,
    pub cells: Vec<String>,
    /// the kit's corners; empty takes all six
    pub corners: Vec<String>,
    pub levels: Vec<u32>,
    pub build: PathBuf,
    pub jobs: usize,
}

pub struct Study {
    pub rows: Vec<Row>,
    pub stress: String,
    pub tally: Tally,
    pub report: PathBuf,
    pub command: String,
}

impl Study {
    pub fn passed(&self) -> bool {
        self.rows.iter().all(|row| row.gate().passed)
    }
}

/// The run id in the first lines of one of our Liberty files.
pub fn run_of(text: &str, path: &Path) -> Result<String> {
    let marker = "from its own ngspice runs, run ";
    let start = text.find(marker).ok_or_else(|| anyhow!("{}: no run id in its comment", path.display()))? + marker.len();
    let id: String = text[start..].chars().take_while(char::is_ascii_alphanumeric).collect();
    if id.is_empty() {
        bail!("{}: the run id in its comment is empty", path.display());
    }
    Ok(id)
}

/// An aged Liberty must come from the stress file whose shifts the study's runs apply.
pub fn check_stress(text: &str, path: &Path, digest: &str) -> Result<()> {
    if !text.contains(&format!("(SHA-256 {digest})")) {
        bail!("{} was not written from the stress file of this study (SHA-256 {digest}); run the release or `ecpadwear run --level all` with that file first", path.display());
    }
    Ok(())
}

pub(crate) fn read_liberty(path: &Path, cell: &str) -> Result<(Cell, String, String)> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {}; `ecpadwear release --stress FILE` or `ecpadwear run --stress FILE --level all` writes it", path.display()))?;
    let run = run_of(&text, path)?;
    Ok((crate::liberty::read::read_library(path)?.cell(cell)?, run, text))
}

/// The jobs of `step` at the study's point, planned on `unit`: every job whose label names the
/// point (the enable arc has one per edge, labelled with its edge after the point).
fn point_jobs(step: &mut dyn Step, unit: &Unit, class: &str, load: f64) -> Result<Vec<Job>> {
    let label = format!("{class}-{}ns-{load}pF", POINT.0);
    let jobs: Vec<Job> = step.plan(unit)?.into_iter().filter(|job| job.label == label || job.label.strip_prefix(&label).is_some_and(|edge| edge == "-rise" || edge == "-fall")).collect();
    if jobs.is_empty() {
        bail!("{}: the {class} arc plans no job at {}", unit.cell, label);
    }
    Ok(jobs)
}

pub fn run(options: &Options) -> Result<Study> {
    let kit = crate::kit::Kit::locate()?;
    let stress = Stress::read(&options.stress)?;
    let sources = Sources::of_stress(stress.clone());
    for level in &options.levels {
        stress.shift(*level, crate::stress::DeviceType::LvNmos)?;
    }
    let corners: Vec<Corner> = if options.corners.is_empty() { Corner::all() } else { options.corners.iter().map(|name| Corner::parse(name)).collect::<Result<_>>()? };
    let unit_options = |cell: &str, corner: &str| unit::Options { cell: cell.to_string(), corner: corner.to_string(), temperature: None, build: options.build.clone(), jobs: options.jobs };
    let pool = unit::pool(&kit, &unit_options("", ""))?;
    let wrappers = wrapper::aged_wrappers(&kit.models_dir())?;
    let mut rows = Vec::new();
    let mut tally = Tally::default();
    for corner in &corners {
        for cell in &options.cells {
            let setting = Setting::read(&unit_options(cell, &corner.name))?;
            let fresh_path = unit::liberty_path(&options.build, &setting.netlist_name, cell);
            let (fresh, fresh_run, _) = read_liberty(&fresh_path, cell)?;
            let (_, flat) = ageing::flat_of(&setting.netlist_path, &setting)?;
            let mut run = Run::new(&pool, &setting.conditions);
            let (vth, _, _) = ageing::thresholds(&mut run, &setting, &flat)?;
            tally.add(&run.tally);
            for level in &options.levels {
                let name = NetlistName::new(&corner.name, *level);
                let aged_path = unit::liberty_path(&options.build, &name, cell);
                let (aged, aged_run, aged_text) = read_liberty(&aged_path, cell)?;
                check_stress(&aged_text, &aged_path, &stress.digest)?;
                let point = Point::level(*level);
                let predicted = ageing::predictions(&vth, &sources.shifts(point)?, &setting.conditions)?;
                let folder = options.build.join("netlists").join("stages").join(name.folder());
                fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
                let full = ageing::aged_netlist(&kit, &sources, point, &wrappers, &[cell])?;
                let stages = stages_of(&full, &folder.join(format!("{cell}.sp")))?;
                // every device aged, then each stage alone
                let mut variants: Vec<(Option<Stage>, PathBuf)> = Vec::new();
                for stage in std::iter::once(None).chain(Stage::ALL.iter().map(|stage| Some(*stage))) {
                    let (text, tag) = match stage {
                        None => (full.clone(), "all"),
                        Some(stage) => {
                            let names = stages.get(&stage).ok_or_else(|| anyhow!("{cell}: no subckt of the {} holds an aged device", stage.name()))?;
                            (ageing::aged_netlist_in(&kit, &sources, point, &wrappers, &[cell], Some(names.clone()))?, stage.tag())
                        }
                    };
                    let path = folder.join(format!("{cell}_{tag}.sp"));
                    fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
                    variants.push((stage, path));
                }
                let mut conditions = setting.conditions.clone();
                conditions.corner = name.folder();
                let mut jobs = Vec::new();
                let mut spans = Vec::new();
                for (stage, path) in &variants {
                    let unit = Unit { cell: &setting.pad.name, kind: setting.pad.kind, ports: &setting.pad.ports, kit_cell: &setting.kit_cell, conditions: &conditions, netlist: path, reference: Some(&aged), fill_from: None };
                    // the disable arc runs at the first load of its grid, whose entries every load shares
                    let mut disable = Disable::default();
                    let first_load = disable_first_load(&mut disable, &unit)?;
                    if (first_load - POINT.1).abs() > 1e-9 {
                        bail!("{cell} at {}: the disable arc's first load is {first_load} pF, not the study's {} pF", name.folder(), POINT.1);
                    }
                    let classes: [(&str, Box<dyn Step>, f64); 3] = [("data", Box::new(Data::default()), POINT.1), ("enable", Box::new(Enable::default()), POINT.1), ("disable", Box::new(disable), first_load)];
                    for (class, mut step, load) in classes {
                        let mut planned = point_jobs(step.as_mut(), &unit, class, load)?;
                        spans.push((*stage, class, jobs.len(), planned.len()));
                        for job in &mut planned {
                            job.label = format!("supply-{}-{}", stage.map_or("all", Stage::tag), job.label);
                        }
                        jobs.extend(planned);
                    }
                }
                let mut level_run = Run::new(&pool, &conditions);
                let figures = level_run.jobs(&jobs, &format!("{cell} at {}, stages aged alone", name.folder()))?;
                tally.add(&level_run.tally);
                // each arc class's figures apart, since every class names its delays cell_rise and cell_fall
                let mut joined: BTreeMap<(Option<Stage>, &str), Figures> = BTreeMap::new();
                for (stage, class, start, count) in spans {
                    joined.insert((stage, class), figures[start..start + count].concat());
                }
                let mut delays = Vec::new();
                for (arc, pin, related, timing_type, table) in DELAYS {
                    let mut alone = BTreeMap::new();
                    for stage in Stage::ALL {
                        alone.insert(stage, figure(&joined[&(Some(stage), arc)], table)? * 1e9);
                    }
                    delays.push(Delay {
                        arc,
                        table,
                        fresh: entry(&fresh, pin, related, timing_type, table, POINT)?,
                        aged: entry(&aged, pin, related, timing_type, table, POINT)?,
                        all: figure(&joined[&(None, arc)], table)? * 1e9,
                        alone,
                    });
                }
                rows.push(Row {
                    cell: cell.clone(),
                    corner: corner.name.clone(),
                    vdd: setting.conditions.vdd,
                    iovdd: setting.conditions.iovdd,
                    temperature: setting.conditions.temperature,
                    level: *level,
                    fresh_run: fresh_run.clone(),
                    aged_run,
                    delays,
                    predicted,
                });
                eprintln!("supply: {cell} at {}, level {level}% done", corner.name);
            }
        }
    }
    let command = format!(
        "ecpadwear supply --stress {}{} --level {}{}",
        options.stress.display(),
        options.cells.iter().map(|cell| format!(" --cell {cell}")).collect::<String>(),
        options.levels.iter().map(u32::to_string).collect::<Vec<_>>().join(","),
        options.corners.iter().map(|corner| format!(" --corner {corner}")).collect::<String>()
    );
    let study = Study { rows, stress: format!("{} (SHA-256 {})", stress.path.display(), stress.digest), tally, report: options.build.join("reports").join("supply.md"), command };
    fs::create_dir_all(study.report.parent().unwrap())?;
    fs::write(&study.report, report(&study)?).with_context(|| format!("cannot write {}", study.report.display()))?;
    Ok(study)
}

fn disable_first_load(disable: &mut Disable, unit: &Unit) -> Result<f64> {
    let jobs = disable.plan(unit)?;
    let first = jobs.first().ok_or_else(|| anyhow!("{}: the disable arc plans no job", unit.cell))?;
    // labels read disable-SLEWns-LOADpF
    let load = first.label.rsplit_once("ns-").and_then(|(_, load)| load.strip_suffix("pF")).ok_or_else(|| anyhow!("disable job {} names no load", first.label))?;
    load.parse().map_err(|_| anyhow!("disable job {} names no load", first.label))
}

/// The study as markdown: per cell and level, aged over fresh against the supplies with the
/// square law beside it, then each stage's added delay from the runs and the stage that sets it,
/// then the check of the direct runs.
pub fn report(study: &Study) -> Result<String> {
    let mut text = format!(
        "# How the supply sets the ageing\n\nGenerated by ecpadwear {} (`{}`) from its own runs and the Liberty in build/lib. Stress file {}. Every figure is at {} ns and {} pF: fresh and aged from the Liberty of each corner and level, and a direct ngspice run of the pad with every device aged and with one stage aged alone. This run simulated {} jobs and read {} from the cache.\n",
        env!("CARGO_PKG_VERSION"), study.command, study.stress, POINT.0, POINT.1, study.tally.simulated, study.tally.cached
    );
    let mut rows: Vec<&Row> = study.rows.iter().collect();
    rows.sort_by(|first, second| (first.cell.as_str(), first.level).cmp(&(second.cell.as_str(), second.level)).then(first.vdd.total_cmp(&second.vdd)).then(first.iovdd.total_cmp(&second.iovdd)));
    let mut groups: Vec<(String, u32)> = rows.iter().map(|row| (row.cell.clone(), row.level)).collect();
    groups.dedup();
    for (cell, level) in &groups {
        let group: Vec<&&Row> = rows.iter().filter(|row| row.cell == *cell && row.level == *level).collect();
        writeln!(text, "\n## {cell}, level {level}%\n")?;
        writeln!(text, "Aged over fresh from the Liberty, and the square law (μ/μ_aged)·((V − Vth)/(V − Vth − ΔVth))² of each stage's device type at its supply, Vth as measured at the corner (printed only).\n")?;
        let mut header = String::from("| corner | vdd (V) | iovdd (V) | T (C) |");
        let mut rule = String::from("|---|---|---|---|");
        for (arc, _, _, _, table) in DELAYS {
            write!(header, " {arc} {table} |")?;
            rule.push_str("---|");
        }
        if let Some(first) = group.first() {
            for predicted in &first.predicted {
                write!(header, " law: {} {} on {} |", predicted.stage, predicted.device, predicted.supply_name)?;
                rule.push_str("---|");
            }
        }
        writeln!(text, "{header}\n{rule}")?;
        for row in &group {
            write!(text, "| {} | {} | {} | {} |", row.corner, row.vdd, row.iovdd, row.temperature)?;
            for delay in &row.delays {
                write!(text, " {:.4} |", delay.ratio())?;
            }
            for predicted in &row.predicted {
                write!(text, " {:.4} |", predicted.slowdown)?;
            }
            writeln!(text)?;
        }
        writeln!(text, "\nThe six delays summed: what the run with every device aged adds to fresh, and each stage's share of it when aged alone. The stage that sets the slowdown adds the most.\n")?;
        writeln!(text, "| corner | vdd (V) | iovdd (V) | T (C) | added, all aged (ps) | core gates | level shifters | output stage | sets it |")?;
        writeln!(text, "|---|---|---|---|---|---|---|---|---|")?;
        for row in &group {
            write!(text, "| {} | {} | {} | {} | {:.1} |", row.corner, row.vdd, row.iovdd, row.temperature, row.added_all() * 1e3)?;
            for (_, share) in row.shares()? {
                write!(text, " {:.3} |", share)?;
            }
            writeln!(text, " {} |", row.setter()?.name())?;
        }
        writeln!(text, "\nAdded delay in ps over fresh, from the direct runs: every device aged (all), and each stage aged alone.\n")?;
        writeln!(text, "| corner | vdd (V) | iovdd (V) | delay | fresh (ns) | all | core gates | level shifters | output stage | stages summed over all | sets it |")?;
        writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|")?;
        for row in &group {
            for delay in &row.delays {
                let added: Vec<(Stage, f64)> = Stage::ALL.iter().map(|stage| Ok((*stage, delay.added(*stage)?))).collect::<Result<_>>()?;
                let all = delay.all - delay.fresh;
                let summed: f64 = added.iter().map(|(_, value)| value).sum();
                write!(text, "| {} | {} | {} | {} {} | {:.4} | {:.1} |", row.corner, row.vdd, row.iovdd, delay.arc, delay.table, delay.fresh, all * 1e3)?;
                for (_, value) in &added {
                    write!(text, " {:.1} |", value * 1e3)?;
                }
                writeln!(text, " {:.3} | {} |", summed / all, largest(&added)?.name())?;
            }
            let totals = row.added()?;
            writeln!(
                text,
                "| {} | {} | {} | **six summed** | | {:.1} | {} | | **{}** |",
                row.corner, row.vdd, row.iovdd,
                row.delays.iter().map(|delay| delay.all - delay.fresh).sum::<f64>() * 1e3,
                totals.iter().map(|(_, value)| format!("{:.1}", value * 1e3)).collect::<Vec<_>>().join(" | "),
                row.setter()?.name()
            )?;
        }
    }
    writeln!(text, "\n## The direct runs against the Liberty\n")?;
    for row in &study.rows {
        let gate = row.gate();
        writeln!(text, "- {} {} (fresh run {}, aged run {})", if gate.passed { "PASS" } else { "MISS" }, gate.line, row.fresh_run, row.aged_run)?;
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_kit_subckts_fall_in_their_stages() {
        assert_eq!(Stage::of_subckt("sg13g2_io_nand2_x1"), Some(Stage::Core));
        assert_eq!(Stage::of_subckt("sg13g2_io_inv_x1"), Some(Stage::Core));
        assert_eq!(Stage::of_subckt("sg13g2_LevelUp"), Some(Stage::LevelShifters));
        assert_eq!(Stage::of_subckt("sg13g2_LevelDown"), Some(Stage::LevelShifters));
        assert_eq!(Stage::of_subckt("sg13g2_Clamp_N15N15D"), Some(Stage::Output));
        assert_eq!(Stage::of_subckt("sg13g2_GateDecode"), None);
    }

    #[test]
    fn stages_are_read_from_the_aged_calls() {
        let aged = wrapper::aged_name(crate::stress::DeviceType::HvNmos);
        let text = format!(
            ".subckt sg13g2_Clamp_N2N2D pad iovss\nXa pad g iovss iovss {aged} w=1u l=0.6u\n.ends sg13g2_Clamp_N2N2D\n.subckt sg13g2_GateDecode a b\nXb a b sg13g2_LevelUp\n.ends sg13g2_GateDecode\n.subckt sg13g2_LevelUp i o\nXc o i vss vss {aged} w=1u l=0.45u\nXd o i vss vss {aged} w=1u l=0.45u\n.ends sg13g2_LevelUp\n"
        );
        let stages = stages_of(&text, Path::new("nokit.sp")).unwrap();
        assert_eq!(stages[&Stage::Output], vec!["sg13g2_clamp_n2n2d".to_string()]);
        assert_eq!(stages[&Stage::LevelShifters], vec!["sg13g2_levelup".to_string()]);
        assert!(!stages.contains_key(&Stage::Core));
        // an aged device in a subckt of no stage names the file and line
        let garbled = format!(".subckt nokit_buffer a b\nXa a b vss vss {aged} w=1u l=0.6u\n.ends nokit_buffer\n");
        let error = stages_of(&garbled, Path::new("nokit.sp")).unwrap_err().to_string();
        assert!(error.contains("nokit.sp:2") && error.contains("nokit_buffer"), "{error}");
        // a netlist with no aged call is an error, not an empty study
        assert!(stages_of(".subckt a x\n.ends a\n", Path::new("nokit.sp")).is_err());
    }

    fn delay(fresh: f64, aged: f64, all: f64, alone: [f64; 3]) -> Delay {
        Delay { arc: "data", table: "cell_rise", fresh, aged, all, alone: Stage::ALL.iter().copied().zip(alone).collect() }
    }

    #[test]
    fn the_stage_that_adds_most_sets_the_slowdown_in_either_order() {
        assert_eq!(largest(&[(Stage::Core, 0.1), (Stage::Output, 0.3)]).unwrap(), Stage::Output);
        assert_eq!(largest(&[(Stage::Output, 0.3), (Stage::Core, 0.1)]).unwrap(), Stage::Output);
        assert_eq!(largest(&[(Stage::Core, 0.2), (Stage::LevelShifters, 0.2)]).unwrap(), Stage::Core);
        assert!(largest(&[]).is_err());
        assert!(largest(&[(Stage::Core, f64::NAN)]).is_err());
    }

    #[test]
    fn added_delay_and_ratio_by_hand() {
        // fresh 2.0 ns, aged 2.3 ns: 1.15 of fresh; the level shifters alone add 0.2 ns
        let found = delay(2.0, 2.3, 2.31, [2.05, 2.2, 2.04]);
        assert!((found.ratio() - 1.15).abs() < 1e-12);
        assert!((found.added(Stage::LevelShifters).unwrap() - 0.2).abs() < 1e-12);
        assert!((found.added(Stage::Output).unwrap() - 0.04).abs() < 1e-12);
        // the output stage adds most to the second delay, the level shifters over both
        let row = row(vec![found, delay(1.0, 1.1, 1.1, [1.0, 1.01, 1.09])]);
        let added = row.added().unwrap();
        assert!((added[1].1 - 0.21).abs() < 1e-12 && (added[2].1 - 0.13).abs() < 1e-12, "{added:?}");
        assert_eq!(row.setter().unwrap(), Stage::LevelShifters);
        // every device aged adds 0.31 + 0.1 ns; the level shifters' 0.21 ns is 0.5122 of it
        assert!((row.added_all() - 0.41).abs() < 1e-12);
        let shares = row.shares().unwrap();
        assert!((shares[1].1 - 0.21 / 0.41).abs() < 1e-12 && (shares[0].1 - 0.05 / 0.41).abs() < 1e-12, "{shares:?}");
        // nothing added leaves no share
        let still = Row { delays: vec![delay(1.0, 1.0, 1.0, [1.0; 3])], ..row };
        assert!(still.shares().is_err());
    }

    #[test]
    fn the_direct_run_holds_the_aged_entry_to_five_percent() {
        // 2 ns aged in the Liberty: 5% is 100 ps; just inside and just past it, either side
        assert!(delay(1.8, 2.0, 2.0 / 1.0499, [2.0; 3]).check().passes());
        assert!(!delay(1.8, 2.0, 2.0 / 1.0501, [2.0; 3]).check().passes());
        assert!(!delay(1.8, 2.0, 2.0 / 0.9499, [2.0; 3]).check().passes());
        // below 40 ps the 2 ps floor holds
        assert!(delay(0.01, 0.02, 0.0219, [0.02; 3]).check().passes());
        assert!(!delay(0.01, 0.02, 0.0221, [0.02; 3]).check().passes());
    }

    fn row(delays: Vec<Delay>) -> Row {
        Row {
            cell: "nokit_pad".into(),
            corner: "slow_1p08V_3p0V_125C".into(),
            vdd: 1.08,
            iovdd: 3.0,
            temperature: 125.0,
            level: 100,
            fresh_run: "a".into(),
            aged_run: "b".into(),
            delays,
            predicted: Vec::new(),
        }
    }

    #[test]
    fn the_gate_names_the_worst_delay_in_either_order() {
        // 1% and 4% off a 2 ns aged entry: 0.2 and 0.8 of the bound, whichever comes first
        let near = delay(1.8, 2.0, 2.0 / 1.01, [2.0; 3]);
        let far = delay(1.8, 2.0, 2.0 / 1.04, [2.0; 3]);
        for delays in [vec![near.clone(), far.clone()], vec![far.clone(), near.clone()]] {
            let gate = row(delays).gate();
            assert!(gate.passed && gate.line.contains("use 0.800 of"), "{}", gate.line);
        }
        // one delay past the bound fails the row and is named
        let past = Delay { table: "cell_fall", ..delay(1.8, 2.0, 2.0 / 1.06, [2.0; 3]) };
        let gate = row(vec![near, past]).gate();
        assert!(!gate.passed && gate.line.contains("missed: data cell_fall"), "{}", gate.line);
    }

    #[test]
    fn a_missing_or_garbled_liberty_is_named() {
        let error = format!("{:#}", read_liberty(Path::new("tests/cases/nokit/missing.lib"), "nokit_pad").unwrap_err());
        assert!(error.contains("tests/cases/nokit/missing.lib"), "{error}");
        assert!(read_liberty(Path::new("tests/cases/supply/garbled.lib"), "nokit_pad").is_err());
    }

    fn table_cell() -> Cell {
        let table = crate::table::Table { index_1: vec![0.02, 0.1, 2.5], index_2: vec![1.0, 10.0], values: vec![vec![1.0, 2.0], vec![3.0, 4.0], vec![5.0, 6.0]] };
        crate::testing::data_arc_cell(table.clone(), table)
    }

    #[test]
    fn entries_are_read_at_grid_points_only() {
        let cell = table_cell();
        assert_eq!(entry(&cell, "pad", "c2p", TimingType::Combinational, "cell_rise", (0.1, 1.0)).unwrap(), 3.0);
        assert_eq!(entry(&cell, "pad", "c2p", TimingType::Combinational, "cell_fall", (2.5, 10.0)).unwrap(), 6.0);
        assert!(entry(&cell, "pad", "c2p", TimingType::Combinational, "cell_rise", (0.2, 1.0)).unwrap_err().to_string().contains("0.2 ns"));
        assert!(entry(&cell, "pad", "c2p", TimingType::Combinational, "cell_rise", (0.1, 2.0)).unwrap_err().to_string().contains("2 pF"));
        assert!(entry(&cell, "pad", "c2p_en", TimingType::ThreeStateDisable, "cell_rise", (0.1, 1.0)).is_err());
    }

    #[test]
    fn an_aged_liberty_of_another_stress_file_is_refused() {
        let text = " Aged at stress level 100% of stress/example.txt (SHA-256 f73a83c1), at vdd 1.08 V and iovdd 3 V.\n";
        assert!(check_stress(text, Path::new("nokit.lib"), "f73a83c1").is_ok());
        let error = check_stress(text, Path::new("nokit.lib"), "0badc0de").unwrap_err().to_string();
        assert!(error.contains("nokit.lib") && error.contains("0badc0de"), "{error}");
        // a digest that only begins the file's is not the file's
        assert!(check_stress(text, Path::new("nokit.lib"), "f73a83").is_err());
    }

    #[test]
    fn the_run_id_comes_from_the_comment() {
        let text = "/*\n Generated by ecpadwear 0.1.0 from its own ngspice runs, run a015d6ce525a.\n*/\n";
        assert_eq!(run_of(text, Path::new("nokit.lib")).unwrap(), "a015d6ce525a");
        assert!(run_of("library (x) {}", Path::new("nokit.lib")).unwrap_err().to_string().contains("nokit.lib"));
        assert!(run_of("from its own ngspice runs, run .", Path::new("nokit.lib")).is_err());
    }
}
