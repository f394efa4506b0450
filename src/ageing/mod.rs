pub mod devices;
pub mod flatten;
pub mod shifter;

use crate::arcs::data::Data;
use crate::arcs::disable::Disable;
use crate::arcs::enable::Enable;
use crate::arcs::pad_to_core::PadToCore;
use crate::arcs::{Gate, Step, TABLES, UnseenPoint, logic};
use crate::derate;
use crate::deck;
use crate::diodes;
use crate::job::{Figures, Job};
use crate::kit::PadKind;
use crate::liberty::{self, Cell};
use crate::netlist::{self, Ageing, NetlistName};
use crate::pool::Run;
use crate::point::{Point, Sources};
use crate::stress::{DeviceType, Shift};
use crate::unit::{self, Aged, Setting};
use crate::vth;
use crate::wrapper;
use anyhow::{Context, Result, anyhow, bail};
use flatten::{Flat, flatten};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

/// The fresh rewrite through the aged wrappers at level 0 must match the fresh unit this closely.
pub const LEVEL_ZERO_LIMIT: f64 = 1e-3;

pub struct Options {
    pub unit: unit::Options,
    pub stress: Option<PathBuf>,
    pub dose: Option<PathBuf>,
    /// stress points to characterise, none of them fresh
    pub points: Vec<Point>,
    pub aged_grid: crate::fill::AgedGrid,
    /// write each point's netlist and run its device gates, and characterise nothing
    pub gates_only: bool,
}

/// What one stress point came to.
pub struct Stressed {
    pub point: Point,
    /// the unit's outcome, where its device gates and level shifters let it run
    pub outcome: Option<unit::Outcome>,
    pub gates: Vec<Gate>,
    pub findings: Vec<String>,
    pub report: PathBuf,
    /// the jobs of the device gates and the level shifters, which run before the unit
    pub pre_run: crate::pool::Tally,
}

pub struct Outcome {
    pub fresh: unit::Outcome,
    pub gates: Vec<Gate>,
    pub points: Vec<Stressed>,
    /// the points ran their device gates only
    pub gates_only: bool,
    /// the jobs shared by the points: thresholds, gate drives, level 0 and the fresh level shifters
    pub setup: crate::pool::Tally,
}

impl Outcome {
    pub fn passed(&self) -> bool {
        self.fresh.gates.iter().chain(&self.gates).all(|gate| gate.passed)
            && self.points.iter().all(|stressed| {
                stressed.gates.iter().all(|gate| gate.passed) && (self.gates_only || stressed.outcome.as_ref().is_some_and(|outcome| outcome.gates.iter().all(|gate| gate.passed)))
            })
    }
}

/// The aged levels of `all` or a comma-separated list; level 0 is the fresh unit, which always runs.
pub fn parse_levels(text: &str) -> Result<Vec<u32>> {
    let mut levels = crate::stress::parse_levels(text)?;
    levels.retain(|level| *level > 0);
    Ok(levels)
}

fn aged_text(setting: &Setting, sources: &Sources, point: Point, wrappers: &[wrapper::Wrapper]) -> Result<String> {
    aged_netlist(&setting.kit, sources, point, wrappers, &[&setting.pad.name])
}

/// The aged netlist of one or more cells at one stress point.
pub fn aged_netlist(kit: &crate::kit::Kit, sources: &Sources, point: Point, wrappers: &[wrapper::Wrapper], cells: &[&str]) -> Result<String> {
    aged_netlist_in(kit, sources, point, wrappers, cells, None)
}

/// The aged netlist with the devices of the subckts `only_in` aged and every other device fresh,
/// or every device aged where it is None.
pub fn aged_netlist_in(kit: &crate::kit::Kit, sources: &Sources, point: Point, wrappers: &[wrapper::Wrapper], cells: &[&str], only_in: Option<Vec<String>>) -> Result<String> {
    let diodes_path = kit.models_dir().join("diodes.lib");
    let substitute = diodes::antenna_substitute(&fs::read_to_string(&diodes_path)?, &diodes_path)?;
    let spice_path = kit.io_spice();
    let shifts = sources.shifts(point)?;
    let mut note = format!("* aged at {}\n", sources.describe(point)?);
    for (device, shift) in &shifts {
        let origin = if point.dose == 0 { format!("line {}", shift.line) } else { sources.origin(point, *device)? };
        writeln!(note, "* {} dvth {} V, mobility ratio {} ({origin})", device.name(), shift.dvth, shift.mobility_ratio)?;
    }
    if let Some(names) = &only_in {
        writeln!(note, "* aged only in the subckts {}; every other device is fresh", names.join(", "))?;
    }
    let ageing = Ageing { wrappers, shifts, note, only_in };
    netlist::rewrite_cells(&fs::read_to_string(&spice_path)?, &spice_path, &substitute, cells, Some(&ageing))
}

pub(crate) fn flat_of(path: &Path, setting: &Setting) -> Result<(String, Flat)> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let flat = flatten(&text, path, &setting.pad.name, "xdut", &setting.pad.ports)?;
    Ok((text, flat))
}

// MEASURED DEVICE FIGURES

/// Vth of each device type at the corner, at the geometry of its widest instance in the cell, by
/// the two methods of doc/method.md, with the gate that they agree.
pub(crate) fn thresholds(run: &mut Run, setting: &Setting, flat: &Flat) -> Result<(BTreeMap<DeviceType, f64>, Vec<Gate>, String)> {
    let widest = devices::widest(flat)?;
    let mut jobs = Vec::new();
    let mut order = Vec::new();
    for device in DeviceType::ALL {
        let instance = widest.get(&device).ok_or_else(|| anyhow!("{} holds no {}", setting.pad.name, device.name()))?;
        let (width, length) = (instance.micrometres("w")?, instance.micrometres("l")?);
        jobs.push(vth::job(&setting.conditions, device.kit_subckt(), device.is_pmos(), width, length, &format!("vth-{}", device.name()))?);
        order.push((device, instance.path.clone(), width, length));
    }
    let figures = run.jobs(&jobs, &format!("{} threshold voltages", setting.pad.name))?;
    let mut measured = Vec::new();
    let mut section = String::from("\n## Threshold voltages (widest instance of each type)\n");
    let mut vth = BTreeMap::new();
    for ((device, path, width, length), figures) in order.iter().zip(&figures) {
        let threshold = vth::finish(figures)?;
        writeln!(section, "{} {path} w {width} um l {length} um: Vth {:.4} V (second method {:.4} V)", device.name(), threshold.primary, threshold.second)?;
        vth.insert(*device, threshold.primary);
        measured.push((device.name().to_string(), threshold));
    }
    let gates = vec![vth::agreement(&measured)];
    Ok((vth, gates, section))
}

/// The lowest gate drive of each device type over the logic run's points.
fn drives(run: &mut Run, setting: &Setting, flat: &Flat) -> Result<(BTreeMap<DeviceType, f64>, String)> {
    let unit = setting.unit(&setting.conditions);
    let nodes = devices::terminal_nodes(flat);
    let mut values = unit.values();
    values.insert("saved", nodes.join(" "));
    let logic = logic::job(&unit)?;
    let job = Job { label: "gate-drive".into(), deck: deck::render(deck::LOGIC, &values)?, vectors: nodes.clone(), ..logic };
    let figures = run.jobs(&[job], &format!("{} gate drives", setting.pad.name))?.remove(0);
    let mut levels: BTreeMap<String, Vec<f64>> = BTreeMap::new();
    for (name, value) in &figures {
        let (_, node) = name.split_once(':').ok_or_else(|| anyhow!("gate-drive figure {name} names no point"))?;
        levels.entry(node.to_string()).or_default().push(*value);
    }
    let lowest = devices::lowest_drives(flat, &levels, setting.conditions.vdd)?;
    let mut section = String::from("\n## Lowest gate drive of each device type (largest gate-source voltage at the logic run's points)\n");
    let mut drive = BTreeMap::new();
    for (device, (value, path)) in &lowest {
        writeln!(section, "{} {value:.3} V at {path}", device.name())?;
        drive.insert(*device, *value);
    }
    Ok((drive, section))
}

// LEVEL ZERO

/// One grid point of each arc class through the aged wrappers at level 0 against the fresh unit.
fn level_zero(run: &mut Run, fresh: &Setting, zero: &Setting, sense: Option<liberty::TimingSense>) -> Result<(Gate, String)> {
    let fresh_unit = fresh.unit(&fresh.conditions);
    let zero_unit = zero.unit(&zero.conditions);
    let mut classes: Vec<(&str, Box<dyn Step>, Box<dyn Step>)> = vec![
        ("data", Box::new(Data::default()), Box::new(Data::default())),
        ("enable", Box::new(Enable::default()), Box::new(Enable::default())),
        ("disable", Box::new(Disable::default()), Box::new(Disable::default())),
    ];
    if fresh.pad.kind == PadKind::InOut {
        let sense = sense.ok_or_else(|| anyhow!("{}: no p2c sense for the level-0 pad to p2c point", fresh.pad.name))?;
        classes.push(("pad_to_core", Box::new(PadToCore::new(sense)?), Box::new(PadToCore::new(sense)?)));
    }
    let mut pairs = Vec::new();
    for (class, fresh_step, zero_step) in classes.iter_mut() {
        let fresh_jobs = fresh_step.plan(&fresh_unit)?;
        let zero_jobs = zero_step.plan(&zero_unit)?;
        if fresh_jobs.len() != zero_jobs.len() {
            bail!("level 0 of the {class} arc: {} fresh jobs against {}", fresh_jobs.len(), zero_jobs.len());
        }
        // the grid points in plan order, each with its jobs (one per edge where the class splits
        // them), and the fresh unit's figures, which the cache holds
        let mut grid: Vec<(String, Vec<usize>)> = Vec::new();
        for (index, job) in fresh_jobs.iter().enumerate().filter(|(_, job)| !job.label.contains("unseen")) {
            let point = job.label.find("pF").map(|end| job.label[..end + 2].to_string()).ok_or_else(|| anyhow!("{class} job {} names no load", job.label))?;
            match grid.iter_mut().find(|(label, _)| *label == point) {
                Some((_, indices)) => indices.push(index),
                None => grid.push((point, vec![index])),
            }
        }
        let figures = run.jobs(&fresh_jobs, &format!("{class} arc, fresh"))?;
        let measured: Vec<(String, Figures)> = grid.iter().map(|(label, indices)| (label.clone(), indices.iter().flat_map(|index| figures[*index].clone()).collect())).collect();
        let chosen = level_zero_point(class, &measured)?;
        for index in &grid[chosen].1 {
            let (first, second) = (&fresh_jobs[*index], &zero_jobs[*index]);
            if first.label != second.label {
                bail!("level-0 point of the {class} arc: {} against {}", first.label, second.label);
            }
            pairs.push((class.to_string(), second.clone(), figures[*index].clone()));
        }
    }
    let zero_figures = run.jobs(&pairs.iter().map(|(_, job, _)| job.clone()).collect::<Vec<_>>(), "level 0 aged points")?;
    let points: Vec<(String, Figures, Figures)> = pairs
        .into_iter()
        .zip(zero_figures)
        .map(|((class, job, fresh), zero)| (format!("{class} {}", job.label), fresh, zero))
        .collect();
    let (gate, lines) = level_zero_gate(&points)?;
    Ok((gate, format!("\n## Level 0 through the aged wrappers ({}) against the fresh unit\n{lines}", zero.netlist_path.display())))
}

/// The grid point of one arc class that level 0 runs: the one nearest the middle of the plan
/// whose delays all exceed the derate table's 20 ps in size, because a relative difference of a
/// delay near zero (the rising pad to p2c delay changes sign inside its grid) means nothing.
/// `points` holds each grid point's label and fresh figures, in plan order.
fn level_zero_point(class: &str, points: &[(String, Figures)]) -> Result<usize> {
    let middle = points.len() / 2;
    let order = (0..=middle + 1).flat_map(|step| [middle.checked_add(step), middle.checked_sub(step)]).flatten().filter(|index| *index < points.len());
    let mut seen = Vec::new();
    for index in order {
        if seen.contains(&index) {
            continue;
        }
        seen.push(index);
        let delays: Vec<f64> = points[index].1.iter().filter(|(name, _)| name.starts_with("cell_")).map(|(_, value)| *value).collect();
        if !delays.is_empty() && delays.iter().all(|value| value.is_finite() && value.abs() > derate::RATIO_FLOOR_NS * 1e-9) {
            return Ok(index);
        }
    }
    bail!("level 0 of the {class} arc: no grid point of {} has every delay above {} ps in size", points.len(), derate::RATIO_FLOOR_NS * 1e3)
}

/// Every figure of each point at level 0 against the fresh unit's; the worst relative difference
/// must stay within LEVEL_ZERO_LIMIT.
fn level_zero_gate(points: &[(String, Figures, Figures)]) -> Result<(Gate, String)> {
    let mut lines = String::new();
    let mut worst: Option<(f64, String)> = None;
    for (label, fresh, zero) in points {
        if fresh.is_empty() {
            bail!("level-0 point {label} has no fresh figure");
        }
        for (name, value) in fresh {
            let aged = crate::job::figure(zero, name)?;
            let error = (aged - value) / value.abs();
            if !error.is_finite() {
                bail!("level-0 point {label} {name}: {aged} against {value} gives no relative difference");
            }
            writeln!(lines, "{label} {name}: fresh {:.4} ps, level 0 {:.4} ps, {:+.5}%", value * 1e12, aged * 1e12, 100.0 * error)?;
            if worst.as_ref().is_none_or(|(largest, _)| error.abs() > *largest) {
                worst = Some((error.abs(), format!("{label} {name}")));
            }
        }
    }
    let (worst, place) = worst.ok_or_else(|| anyhow!("no level-0 point to compare"))?;
    let line = format!("level 0 through the aged wrappers: worst {:.5}% ({place}) against the fresh unit at one grid point of each arc class (limit {}%)", 100.0 * worst, 100.0 * LEVEL_ZERO_LIMIT);
    Ok((Gate { name: "level_zero".into(), passed: worst <= LEVEL_ZERO_LIMIT, line }, lines))
}

// LEVEL SHIFTERS

fn port_load(setting: &Setting) -> f64 {
    // a level shifter whose output is p2c drives the smallest load of the kit's pad to p2c grid
    setting
        .kit_cell
        .pin("p2c")
        .and_then(|pin| pin.arc("pad", liberty::TimingType::Combinational))
        .and_then(|arc| arc.table("cell_rise"))
        .and_then(|table| table.index_2.first())
        .map(|load| load * 1e-12)
        .unwrap_or(0.0)
}

fn shifter_jobs(setting: &Setting, flat: &Flat, window: impl Fn(usize) -> f64, prefix: &str) -> Result<(Vec<shifter::Shifter>, Vec<Job>)> {
    let found = shifter::shifters(flat, &setting.pad.ports, port_load(setting))?;
    if found.is_empty() {
        bail!("{} holds no level shifter", setting.pad.name);
    }
    let jobs = found
        .iter()
        .enumerate()
        .map(|(index, found)| shifter::job(&setting.pad.name, found, &setting.conditions, &setting.netlist_path, window(index), &format!("{prefix}-{}", found.path)))
        .collect::<Result<_>>()?;
    Ok((found, jobs))
}

// AGED AGAINST FRESH

/// A point that a board designer reads: a fast core edge into a light board load (ns, pF).
pub const READ_POINT: (f64, f64) = (0.1, 1.0);

/// A slow edge into a heavy board load (ns, pF), the other end of the board designer's range.
pub const HEAVY_POINT: (f64, f64) = (2.5, 10.0);

/// aged over fresh at the four corners of every table of every arc both cells have (aged less
/// fresh where the derate table takes a shift), and at
/// READ_POINT, interpolated in both tables as a timing tool does.
fn corner_ratios(fresh: &Cell, aged: &Cell, point: Point) -> String {
    let mut section = format!("\n## Aged over fresh at the table corners, {point}\n");
    let mut read = String::new();
    for pin in &aged.pins {
        for arc in &pin.arcs {
            let Some(fresh_arc) = fresh.pin(&pin.name).and_then(|fresh_pin| fresh_pin.arc(&arc.related_pin, arc.timing_type)) else {
                let _ = writeln!(section, "{} to {} {}: no fresh arc", arc.related_pin, pin.name, arc.timing_type.liberty_name());
                continue;
            };
            for name in TABLES {
                let (Some(table), Some(fresh_table)) = (arc.table(name), fresh_arc.table(name)) else { continue };
                let rows = table.index_1.len() - 1;
                let columns = table.index_2.len() - 1;
                // a table with fresh entries near or below zero gets the shift in ns, as in the derate table
                let ratio = derate::Kind::of(fresh_table) == derate::Kind::Ratio;
                let mut line = format!("{} to {} {} {name}{}:", arc.related_pin, pin.name, arc.timing_type.liberty_name(), if ratio { "" } else { ", aged less fresh in ns" });
                for (row, column) in [(0, 0), (0, columns), (rows, 0), (rows, columns)] {
                    let (value, base) = (table.values[row][column], fresh_table.values[row][column]);
                    let change = if ratio { value / base } else { value - base };
                    let _ = write!(line, " [{} ns, {} pF] {change:.4}", table.index_1[row], table.index_2[column]);
                }
                let _ = writeln!(section, "{line}");
                for (slew, load) in [READ_POINT, HEAVY_POINT] {
                    let place = format!("{} to {} {} {name} at {slew} ns, {load} pF", arc.related_pin, pin.name, arc.timing_type.liberty_name());
                    let _ = match (fresh_table.interpolate(slew, load), table.interpolate(slew, load)) {
                        (Ok(before), Ok(after)) => writeln!(read, "{place}: fresh {before:.4} ns, aged {after:.4} ns, {:.4} of fresh", after / before),
                        (Err(error), _) | (_, Err(error)) => writeln!(read, "{place}: {error:#}"),
                    };
                }
            }
        }
    }
    let _ = write!(section, "\n## Fresh and aged at {} ns and {} pF and at {} ns and {} pF, {point}\n{read}", READ_POINT.0, READ_POINT.1, HEAVY_POINT.0, HEAVY_POINT.1);
    section
}

/// The tables that size a point's windows: those of the nearest point below it of the same kind
/// (a level below a level, a dose below a dose) that was characterised and passed every gate of
/// its unit, the level of a combined point, or else the fresh unit's.
fn window_source<'a>(point: Point, passed: &'a BTreeMap<Point, (Cell, String)>, fresh: &'a (Cell, String)) -> &'a (Cell, String) {
    let below = passed.range(..point).rev().find(|(other, _)| {
        if point.is_combined() {
            **other == Point::level(point.level)
        } else if point.dose == 0 {
            other.dose == 0
        } else {
            other.level == 0
        }
    });
    below.map(|(_, source)| source).unwrap_or(fresh)
}

fn read_cell(path: &Path, name: &str) -> Result<Cell> {
    liberty::read::read_library(path)?.cell(name)
}

// THE RUN

pub fn run(options: &Options) -> Result<Outcome> {
    let pool = unit::pool(&crate::kit::Kit::locate()?, &options.unit)?;
    run_in(options, &pool, &|_| {})
}

/// The run in a pool that the caller opened, so that a release runs several cells at once in one;
/// `on_point` hears of each point as it ends.
pub fn run_in(options: &Options, pool: &crate::pool::Pool, on_point: &(dyn Fn(&Stressed) + Sync)) -> Result<Outcome> {
    let fresh_setting = Setting::read(&options.unit)?;
    if options.unit.temperature.is_some() {
        bail!("--temperature is not combined with --stress or --dose: an aged unit runs at its kit corner's temperature");
    }
    let sources = Sources::read(options.stress.as_deref(), options.dose.as_deref())?;
    sources.check(&options.points)?;
    let build = &options.unit.build;
    let cell = fresh_setting.pad.name.clone();
    let corner = fresh_setting.corner.name.clone();

    // FRESH
    let fresh = unit::run_in(&fresh_setting, pool, &options.unit)?;
    let fresh_cell = read_cell(&fresh.liberty, &cell)?;

    // DEVICE FIGURES AND THE OVERDRIVE GUARD
    let (_, fresh_flat) = flat_of(&fresh_setting.netlist_path, &fresh_setting)?;
    let mut run = Run::new(pool, &fresh_setting.conditions);
    let (vth, mut gates, vth_section) = thresholds(&mut run, &fresh_setting, &fresh_flat)?;
    let (drive, drive_section) = drives(&mut run, &fresh_setting, &fresh_flat)?;
    crate::point::check_overdrive(&sources, &options.points, &drive, &vth, &corner)?;
    let files: Vec<String> = [
        sources.stress.as_ref().map(|stress| format!("stress file {} (SHA-256 {})", stress.path.display(), stress.digest)),
        sources.dose.as_ref().map(|dose| format!("dose file {} (SHA-256 {})", dose.path.display(), dose.digest)),
    ]
    .into_iter()
    .flatten()
    .collect();
    let mut common = format!("ecpadwear ageing of {cell} at {corner}, {}\n{vth_section}{drive_section}", files.join(", "));

    // LEVEL 0 THROUGH THE WRAPPERS
    let wrappers = wrapper::aged_wrappers(&fresh_setting.kit.models_dir())?;
    let inner: BTreeMap<DeviceType, String> = wrappers.iter().map(|wrapper| (wrapper.device, wrapper.inner.clone())).collect();
    let zero_name = NetlistName::Aged { corner: corner.clone(), point: Point::FRESH };
    let zero = fresh_setting.at_point(build, zero_name, &aged_text(&fresh_setting, &sources, Point::FRESH, &wrappers)?, None)?;
    let (zero_gate, zero_section) = level_zero(&mut run, &fresh_setting, &zero, fresh.function.p2c_sense)?;
    common.push_str(&zero_section);
    gates.push(zero_gate);

    // FRESH LEVEL SHIFTERS
    let (found, jobs) = shifter_jobs(&fresh_setting, &fresh_flat, |_| shifter::FRESH_WINDOW, "shifter-fresh")?;
    let figures = run.jobs(&jobs, &format!("{cell} level shifters, fresh"))?;
    let fresh_delays: Vec<f64> = found.iter().zip(&figures).map(|(found, figures)| shifter::fresh_delay(found, figures)).collect::<Result<_>>()?;
    writeln!(common, "\n## Level shifters alone, fresh")?;
    for (found, delay) in found.iter().zip(&fresh_delays) {
        writeln!(common, "{}: slower delay {:.4} ns; an aged point must switch within {} times it", found.name(), delay * 1e9, shifter::SWITCH_MULTIPLE)?;
    }
    writeln!(common, "\n## Gates")?;
    for gate in &gates {
        writeln!(common, "{} {}", if gate.passed { "PASS" } else { "MISS" }, gate.line)?;
    }
    let common_path = build.join("reports").join(&corner).join(format!("{cell}_ageing.txt"));
    fs::create_dir_all(common_path.parent().unwrap())?;
    fs::write(&common_path, &common)?;
    eprintln!("ageing set-up of {cell} at {corner} written to {}", common_path.display());

    // FRESH LEAKAGE
    // the disabled pad's leakage is what a dose changes most on a shared bus
    let fresh_leakage = if options.points.iter().any(|point| point.dose > 0) {
        let measured = crate::leakage::measure(&mut run, &fresh_setting.conditions, &fresh_setting.netlist_path, &cell, &fresh_setting.pad.ports, "fresh")?;
        gates.push(Gate { name: "leakage:route:fresh".into(), passed: measured.gate.passed, line: format!("fresh {}", measured.gate.line) });
        Some(measured)
    } else {
        None
    };

    // POINTS
    let mut stressed_points = Vec::new();
    let mut point_tables = Vec::new();
    let fresh_source = (fresh_cell.clone(), format!("the fresh unit ({})", fresh.liberty.display()));
    let mut passed: BTreeMap<Point, (Cell, String)> = BTreeMap::new();
    for point in &options.points {
        let point = *point;
        let key = point.key();
        let name = NetlistName::at(&corner, point);
        let text = aged_text(&fresh_setting, &sources, point, &wrappers)?;
        let mut staged = fresh_setting.at_point(build, name.clone(), &text, None)?;
        let (text, flat) = flat_of(&staged.netlist_path, &staged)?;
        let shifts = sources.shifts(point)?;
        let mut point_gates = Vec::new();
        let mut findings = Vec::new();
        let mut section = format!("ecpadwear ageing gates: {cell} at {corner}, {}\n", sources.describe(point)?);
        let notes = sources.notes(point);
        if !notes.is_empty() {
            writeln!(section, "{notes}")?;
        }
        writeln!(section, "\n## Device gates (widest instance of each type)")?;

        // READ-BACK AND DEVICE CURRENT
        let widest = devices::widest(&flat)?;
        let mut device_jobs = Vec::new();
        for device in DeviceType::ALL {
            let instance = widest.get(&device).ok_or_else(|| anyhow!("{} holds no {}", staged.netlist_path.display(), device.name()))?;
            point_gates.push(devices::read_back(&text, &staged.netlist_path, instance, &shifts[&device], point));
            device_jobs.push(devices::current_job(&staged.conditions, &staged.netlist_path, instance, &inner[&device], &shifts[&device], point)?);
        }
        let mut point_run = Run::new(pool, &staged.conditions);
        let figures = point_run.jobs(&device_jobs, &format!("{cell} {point} device currents"))?;
        let mut shares = Vec::new();
        for (device, figures) in DeviceType::ALL.iter().zip(&figures) {
            let currents = devices::currents(figures, &inner[device])?;
            let (gate, share) = devices::current_gate(*device, &shifts[device], &currents);
            point_gates.push(gate);
            shares.push((device.name().to_string(), share));
        }
        if let Some((worst, share)) = unit::worst_share(shares.into_iter()) {
            writeln!(section, "Device currents: the worst part is {worst}'s, {share:.2} of its bound")?;
        }

        if options.gates_only {
            for gate in &point_gates {
                writeln!(section, "{} {}", if gate.passed { "PASS" } else { "MISS" }, gate.line)?;
            }
            writeln!(section, "\nNot characterised: --gates-only runs the device gates alone")?;
            let report = build.join("reports").join(name.folder()).join(format!("{cell}_gates.txt"));
            fs::create_dir_all(report.parent().unwrap())?;
            fs::write(&report, &section)?;
            let ended = Stressed { point, outcome: None, gates: point_gates, findings, report, pre_run: point_run.tally.clone() };
            on_point(&ended);
            stressed_points.push(ended);
            continue;
        }

        // DISABLED PAD LEAKAGE
        if let (Some(fresh_leakage), true) = (&fresh_leakage, point.dose > 0) {
            let measured = crate::leakage::measure(&mut point_run, &staged.conditions, &staged.netlist_path, &cell, &staged.pad.ports, &key)?;
            let route = Gate { name: measured.gate.name.clone(), passed: measured.gate.passed, line: format!("dosed {}", measured.gate.line) };
            section.push_str(&crate::leakage::section(&fresh_leakage.leakage, &measured.leakage, std::slice::from_ref(&route)));
            let path = crate::dose_note::leakage_path(build, &corner, point, &cell);
            fs::create_dir_all(path.parent().unwrap())?;
            let rows = [(measured.leakage.iovdd, fresh_leakage.leakage.at_iovdd, measured.leakage.at_iovdd), (0.0, fresh_leakage.leakage.at_ground, measured.leakage.at_ground)];
            let text: String = std::iter::once("held_v,fresh_a,stressed_a\n".to_string()).chain(rows.iter().map(|(held, fresh, dosed)| format!("{held},{fresh:e},{dosed:e}\n"))).collect();
            fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
            point_gates.push(route);
        }

        // LEVEL SHIFTERS
        let (found, jobs) = shifter_jobs(&staged, &flat, |index| shifter::SWITCH_MULTIPLE * fresh_delays[index], &format!("shifter-{key}"))?;
        let figures = point_run.jobs(&jobs, &format!("{cell} {point} level shifters"))?;
        let mut shifters_switch = true;
        writeln!(section, "\n## Level shifters alone")?;
        for ((found, figures), fresh_delay) in found.iter().zip(&figures).zip(&fresh_delays) {
            let (switched, delays) = shifter::aged_result(figures)?;
            let shown: Vec<String> = delays.iter().map(|(name, value)| format!("{name} {:.4} ns ({:.2} of fresh)", value * 1e9, value / fresh_delay)).collect();
            writeln!(section, "{}: {} {}", found.name(), if switched { "switches" } else { "does not switch" }, shown.join(", "))?;
            if !switched {
                shifters_switch = false;
                let shifted: Vec<String> = shifts.iter().filter(|(_, shift)| !shift.is_fresh()).map(|(device, shift)| format!("{} {} V and {}", device.name(), shift.dvth, shift.mobility_ratio)).collect();
                findings.push(format!(
                    "{cell} at {corner}, {point}: the level shifter {} does not switch within {} times its fresh delay of {:.3} ns, so the pad stops working at this point and is not characterised (shifted types: {})",
                    found.name(), shifter::SWITCH_MULTIPLE, fresh_delay * 1e9, shifted.join("; ")
                ));
            }
        }
        for gate in &point_gates {
            writeln!(section, "{} {}", if gate.passed { "PASS" } else { "MISS" }, gate.line)?;
        }
        for finding in &findings {
            writeln!(section, "finding: {finding}")?;
        }

        // THE AGED UNIT
        let devices_pass = point_gates.iter().all(|gate| gate.passed);
        let mut outcome = None;
        if devices_pass && shifters_switch {
            let (reference, reference_name) = window_source(point, &passed, &fresh_source).clone();
            let aged = Aged {
                point,
                source: sources.describe(point)?,
                notes: notes.clone(),
                reference,
                reference_name,
                fresh: fresh_cell.clone(),
                fresh_run: fresh.run_id.clone(),
                fresh_report: fresh.report.clone(),
                grid: options.aged_grid,
            };
            staged.aged = Some(aged);
            let result = unit::run_in(&staged, pool, &options.unit)?;
            let aged_cell = read_cell(&result.liberty, &cell)?;
            section.push_str(&corner_ratios(&fresh_cell, &aged_cell, point));

            // DERATE TABLE AND ITS PLAYBACK
            let derates = derate::derate(&fresh_cell, &aged_cell, point)?;
            let points: Vec<UnseenPoint> = result
                .unseen_points
                .iter()
                .filter(|unseen| derates.iter().any(|derate| derate.pin == unseen.pin && derate.related_pin == unseen.related_pin && derate.timing_type == unseen.timing_type))
                .cloned()
                .collect();
            let playback = derate::playback_gate(point, &derate::playback(&derates, &points)?);
            writeln!(section, "\n## Derate table\n{} {}", if playback.passed { "PASS" } else { "MISS" }, playback.line)?;
            point_gates.push(Gate { name: playback.name.clone(), passed: playback.passed, line: playback.line.clone() });
            let predicted = predictions(&vth, &shifts, &staged.conditions)?;
            let tables = derate::PointTables { point, run: result.run_id.clone(), derates, playback, predicted };
            for line in derate::findings(&tables) {
                writeln!(section, "finding: {line}")?;
            }
            findings.extend(derate::faster(&tables));
            point_tables.push(tables);
            if result.gates.iter().all(|gate| gate.passed) {
                passed.insert(point, (aged_cell.clone(), format!("{point} ({})", result.liberty.display())));
            }
            let mut report = fs::read_to_string(&result.report)?;
            report.push('\n');
            report.push_str(&section);
            fs::write(&result.report, report)?;
            outcome = Some(result);
        } else {
            writeln!(section, "\nNot characterised: {}", if devices_pass { "a level shifter does not switch" } else { "a device gate was missed" })?;
            // a Liberty of this point from an earlier run (another stress file, say) would stand
            // beside a netlist that it does not describe
            let earlier = unit::liberty_path(build, &name, &cell);
            if earlier.exists() {
                fs::remove_file(&earlier).with_context(|| format!("cannot remove {}", earlier.display()))?;
                writeln!(section, "The Liberty of this point left by an earlier run, {}, is removed.", earlier.display())?;
            }
        }
        let report = build.join("reports").join(name.folder()).join(format!("{cell}.txt"));
        if outcome.is_none() {
            fs::create_dir_all(report.parent().unwrap())?;
            fs::write(&report, &section)?;
        }
        let ended = Stressed { point, outcome, gates: point_gates, findings, report, pre_run: point_run.tally.clone() };
        on_point(&ended);
        stressed_points.push(ended);
    }

    // DERATE FILES
    // one pair of files per kind of point, so that a dose run leaves the levels' table standing
    for (kind, suffix) in [(Kind::Level, ""), (Kind::Dose, "_dose"), (Kind::Combined, "_combined")] {
        let tables: Vec<&derate::PointTables> = point_tables.iter().filter(|tables| Kind::of(tables.point) == kind).collect();
        if tables.is_empty() {
            continue;
        }
        let source = |point: Point| derate::Source { cell: cell.clone(), corner: corner.clone(), point, digest: (!point.is_fresh()).then(|| sources.digest(point)) };
        let aged: Vec<derate::Source> = tables.iter().map(|tables| source(tables.point)).collect();
        derate::check_sources(Some(&source(Point::FRESH)), &aged)?;
        let heading = format!(
            "Generated by ecpadwear {} (`{}`) from its own runs. {}, fresh unit run {}, aged runs {}.",
            env!("CARGO_PKG_VERSION"), command(&cell, &corner, &sources, &options.points), capitalised(&files.join(", ")), fresh.run_id,
            tables.iter().map(|tables| format!("{} {}", tables.point, tables.run)).collect::<Vec<_>>().join(", ")
        );
        let kept: Vec<derate::Derate> = tables.iter().filter(|tables| tables.playback.passed).flat_map(|tables| tables.derates.iter().cloned()).collect();
        let owned: Vec<derate::PointTables> = tables.iter().map(|tables| (*tables).clone()).collect();
        let summary = derate::summary(&cell, &corner, &heading, &owned, READ_POINT);
        let (table, short) = derate::write(build, &corner, &cell, &format!("{cell}{suffix}"), &kept, &summary)?;
        eprintln!("derate table of {cell} at {corner} written to {} and {}", table.display(), short.display());
    }
    Ok(Outcome { fresh, gates, points: stressed_points, gates_only: options.gates_only, setup: run.tally })
}

/// The kinds of stress point, each with a derate table of its own.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Kind {
    Level,
    Dose,
    Combined,
}

impl Kind {
    fn of(point: Point) -> Kind {
        match (point.level, point.dose) {
            (_, 0) => Kind::Level,
            (0, _) => Kind::Dose,
            _ => Kind::Combined,
        }
    }
}

fn capitalised(text: &str) -> String {
    let mut characters = text.chars();
    characters.next().map(|first| first.to_uppercase().chain(characters).collect()).unwrap_or_default()
}

/// The command line that runs these points again.
fn command(cell: &str, corner: &str, sources: &Sources, points: &[Point]) -> String {
    let mut line = format!("ecpadwear run --cell {cell} --corner {corner}");
    let list = |values: Vec<String>| values.join(",");
    let levels: Vec<String> = points.iter().filter(|point| point.dose == 0).map(|point| point.level.to_string()).collect();
    let doses: Vec<String> = points.iter().filter(|point| point.level == 0).map(|point| point.dose.to_string()).collect();
    let combined: Vec<String> = points.iter().filter(|point| point.is_combined()).map(|point| format!("{}:{}", point.level, point.dose)).collect();
    if let Some(stress) = &sources.stress {
        line.push_str(&format!(" --stress {}", stress.path.display()));
    }
    if !levels.is_empty() {
        line.push_str(&format!(" --level {}", list(levels)));
    }
    if let Some(dose) = &sources.dose {
        line.push_str(&format!(" --dose {}", dose.path.display()));
    }
    if !doses.is_empty() {
        line.push_str(&format!(" --dose-at {}", list(doses)));
    }
    if !combined.is_empty() {
        line.push_str(&format!(" --combined {}", list(combined)));
    }
    line
}

/// The square law of each stage's device type at its supply: the output stage on iovdd, the
/// level shifters' input pair and the core gates on vdd.
pub(crate) fn predictions(vth: &BTreeMap<DeviceType, f64>, shifts: &BTreeMap<DeviceType, Shift>, conditions: &crate::conditions::Conditions) -> Result<Vec<derate::Predicted>> {
    let stages = [
        ("output stage", DeviceType::HvNmos, "iovdd", conditions.iovdd),
        ("output stage", DeviceType::HvPmos, "iovdd", conditions.iovdd),
        ("level shifter", DeviceType::HvNmos, "vdd", conditions.vdd),
        ("core", DeviceType::LvNmos, "vdd", conditions.vdd),
        ("core", DeviceType::LvPmos, "vdd", conditions.vdd),
    ];
    stages
        .iter()
        .map(|(stage, device, supply_name, supply)| {
            let threshold = *vth.get(device).ok_or_else(|| anyhow!("no measured Vth of {}", device.name()))?;
            let shift = &shifts[device];
            Ok(derate::Predicted {
                stage,
                device: device.name(),
                supply_name,
                supply: *supply,
                vth: threshold,
                dvth: shift.dvth,
                mobility_ratio: shift.mobility_ratio,
                slowdown: derate::square_law(*supply, threshold, shift.dvth, shift.mobility_ratio)?,
            })
        })
        .collect()
}

pub fn summary(outcome: &Outcome) -> String {
    let mut text = unit::summary(&outcome.fresh);
    for gate in &outcome.gates {
        let _ = writeln!(text, "{} {}", if gate.passed { "PASS" } else { "MISS" }, gate.line);
    }
    for stressed in &outcome.points {
        for gate in &stressed.gates {
            let _ = writeln!(text, "{} {}: {}", if gate.passed { "PASS" } else { "MISS" }, stressed.point, gate.line);
        }
        for finding in &stressed.findings {
            let _ = writeln!(text, "finding: {finding}");
        }
        match &stressed.outcome {
            Some(outcome) => text.push_str(&unit::summary(outcome)),
            None => {
                let _ = writeln!(text, "{}: not characterised; report {}", stressed.point, stressed.report.display());
            }
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::conditions::Conditions;

    #[test]
    fn levels_are_read_as_a_user_writes_them() {
        assert_eq!(parse_levels("all").unwrap(), (1..=10).map(|step| step * 10).collect::<Vec<_>>());
        assert_eq!(parse_levels("100,50,50").unwrap(), vec![50, 100]);
        assert_eq!(parse_levels("0").unwrap(), Vec::<u32>::new());
        assert!(parse_levels("55").is_err());
        assert!(parse_levels("110").is_err());
        assert!(parse_levels("fifty").unwrap_err().to_string().contains("'fifty'"));
    }

    fn cell(values: [[f64; 2]; 2]) -> Cell {
        let table = crate::table::Table { index_1: vec![0.1, 2.5], index_2: vec![1.0, 10.0], values: values.iter().map(|row| row.to_vec()).collect() };
        crate::testing::data_arc_cell(table.clone(), table)
    }

    #[test]
    fn ratios_at_the_four_corners() {
        let fresh = cell([[1.0, 2.0], [3.0, 4.0]]);
        let aged = cell([[1.1, 2.4], [2.7, 4.8]]);
        let section = corner_ratios(&fresh, &aged, Point::level(50));
        assert!(section.contains("[0.1 ns, 1 pF] 1.1000 [0.1 ns, 10 pF] 1.2000 [2.5 ns, 1 pF] 0.9000 [2.5 ns, 10 pF] 1.2000"), "{section}");
        // the read point is the tables' first corner here, 1.1 ns against 1.0 ns
        assert!(section.contains("c2p to pad combinational cell_fall at 0.1 ns, 1 pF: fresh 1.0000 ns, aged 1.1000 ns, 1.1000 of fresh"), "{section}");
        assert!(section.contains("c2p to pad combinational cell_fall at 2.5 ns, 10 pF: fresh 4.0000 ns, aged 4.8000 ns, 1.2000 of fresh"), "{section}");
        // a table that crosses zero gets shifts, in ns
        let section = corner_ratios(&cell([[-0.05, 2.0], [3.0, 4.0]]), &cell([[-0.02, 2.1], [3.0, 4.0]]), Point::level(50));
        assert!(section.contains("cell_rise, aged less fresh in ns: [0.1 ns, 1 pF] 0.0300 [0.1 ns, 10 pF] 0.1000"), "{section}");
    }

    #[test]
    fn windows_come_from_the_nearest_point_below_of_the_same_kind_that_passed() {
        let fresh = (cell([[1.0, 2.0], [3.0, 4.0]]), "the fresh unit".to_string());
        let unit = |scale: f64, name: &str| (cell([[scale, 2.0 * scale], [3.0 * scale, 4.0 * scale]]), name.to_string());
        let mut passed = BTreeMap::new();
        // --level 50,100: the 50% unit takes the fresh tables and the 100% unit the 50% tables
        assert_eq!(window_source(Point::level(50), &passed, &fresh), &fresh);
        passed.insert(Point::level(50), unit(1.1, "level 50%"));
        assert_eq!(window_source(Point::level(100), &passed, &fresh).1, "level 50%");
        // a dose takes the dose below it, never a level, and the fresh tables first
        assert_eq!(window_source(Point::dose(30), &passed, &fresh), &fresh);
        passed.insert(Point::dose(30), unit(0.99, "dose 30 krad"));
        passed.insert(Point::dose(300), unit(0.98, "dose 300 krad"));
        assert_eq!(window_source(Point::dose(100), &passed, &fresh).1, "dose 30 krad");
        assert_eq!(window_source(Point::dose(1000), &passed, &fresh).1, "dose 300 krad");
        // a combined point takes its own level alone, or the fresh tables where that did not pass
        let combined = Point { level: 100, dose: 1000 };
        assert_eq!(window_source(combined, &passed, &fresh), &fresh);
        passed.insert(Point::level(100), unit(1.2, "level 100%"));
        assert_eq!(window_source(combined, &passed, &fresh).1, "level 100%");
    }

    fn point(label: &str, fresh: f64, zero: f64) -> (String, Figures, Figures) {
        (label.to_string(), vec![("cell_rise".to_string(), fresh)], vec![("cell_rise".to_string(), zero)])
    }

    #[test]
    fn level_zero_holds_a_tenth_of_a_percent() {
        // 0.0999% and 0.1001% off a 2 ns delay, each either side of the fresh value
        for (zero, passed) in [(2.001998e-9, true), (1.998002e-9, true), (2.002002e-9, false), (1.997998e-9, false)] {
            let (gate, _) = level_zero_gate(&[point("data", 2e-9, zero)]).unwrap();
            assert_eq!(gate.passed, passed, "{}", gate.line);
        }
        // the worse of two points is named, in either order
        let small = point("data", 2e-9, 2.0001e-9);
        let large = point("enable", 2e-9, 2.003e-9);
        for points in [vec![small.clone(), large.clone()], vec![large, small]] {
            let (gate, _) = level_zero_gate(&points).unwrap();
            assert!(!gate.passed && gate.line.contains("(enable cell_rise)"), "{}", gate.line);
        }
    }

    fn grid_point(label: &str, rise: f64, fall: f64) -> (String, Figures) {
        (label.to_string(), vec![("cell_rise".into(), rise), ("rise_transition".into(), 1e-12), ("cell_fall".into(), fall)])
    }

    #[test]
    fn level_zero_takes_the_point_nearest_the_middle_whose_delays_exceed_20_ps() {
        let plain = [grid_point("a", 50e-12, 60e-12), grid_point("b", 70e-12, 80e-12), grid_point("c", 90e-12, 95e-12)];
        assert_eq!(level_zero_point("data", &plain).unwrap(), 1);
        // the middle point's rising delay near zero, and just at 20 ps: the next one out, after
        // the middle, whichever side of it holds the good point
        for rise in [-3.7e-12, 20e-12, -20e-12] {
            let mut points = plain.clone();
            points[1] = grid_point("b", rise, 80e-12);
            assert_eq!(level_zero_point("pad_to_core", &points).unwrap(), 2);
            points[2] = grid_point("c", 90e-12, 19.9e-12);
            assert_eq!(level_zero_point("pad_to_core", &points).unwrap(), 0);
            points[0] = grid_point("a", f64::NAN, 60e-12);
            assert!(level_zero_point("pad_to_core", &points).is_err());
        }
        assert_eq!(level_zero_point("pad_to_core", &[grid_point("a", 21e-12, -21e-12)]).unwrap(), 0);
        assert!(level_zero_point("pad_to_core", &[]).is_err());
    }

    #[test]
    fn a_missing_or_garbled_level_zero_figure_fails() {
        assert!(level_zero_gate(&[]).is_err());
        let missing = ("data".to_string(), vec![("cell_rise".to_string(), 2e-9)], vec![("cell_fall".to_string(), 2e-9)]);
        assert!(level_zero_gate(&[missing]).is_err());
        assert!(level_zero_gate(&[point("data", 2e-9, f64::NAN)]).is_err());
        assert!(level_zero_gate(&[point("data", 0.0, 0.0)]).is_err());
        assert!(level_zero_gate(&[("data".to_string(), Vec::new(), Vec::new())]).is_err());
    }

    // NGSPICE

    fn options(name: &str) -> unit::Options {
        unit::Options {
            cell: "sg13g2_IOPadTriOut16mA".into(),
            corner: "slow_1p08V_3p0V_125C".into(),
            temperature: None,
            build: PathBuf::from("build/test-ageing").join(name),
            jobs: 1,
        }
    }

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    /// A one-transistor cell in an aged netlist: the kit's lv pMOS of 2/0.13 um through the aged
    /// wrapper, with the wrapper's source as generated or flipped.
    fn one_pmos(build: &Path, flipped: bool) -> (PathBuf, flatten::Device, String) {
        let call = "Xp y a vdd vdd sg13_lv_pmos_aged l=0.13um w=2um dvth=0.05 mobility=1";
        one_device(build, if flipped { "flipped" } else { "one" }, DeviceType::LvPmos, call, flipped)
    }

    fn one_device(build: &Path, name: &str, device: DeviceType, call: &str, flipped: bool) -> (PathBuf, flatten::Device, String) {
        let models = crate::kit::Kit::locate().unwrap().models_dir();
        let mut wrappers = wrapper::aged_wrappers(&models).unwrap();
        if flipped {
            for wrapper in &mut wrappers {
                wrapper.text = wrapper.text.replace("vdvth gr g dc {dvth}", "vdvth g gr dc {dvth}");
            }
        }
        let mut text: String = wrappers.iter().map(|wrapper| wrapper.text.clone()).collect();
        text.push_str(&format!(".subckt one vdd y a\n{call}\n.ends one\n"));
        fs::create_dir_all(build).unwrap();
        let path = build.join(format!("{name}.sp"));
        fs::write(&path, &text).unwrap();
        let nets: Vec<String> = ["vdd", "y", "a"].iter().map(|net| net.to_string()).collect();
        let flat = flatten(&text, &path, "one", "xdut", &nets).unwrap();
        let inner = wrappers.iter().find(|wrapper| wrapper.device == device).unwrap().inner.clone();
        (path, flat.devices[0].clone(), inner)
    }

    fn pool(build: &Path) -> crate::pool::Pool {
        let kit = crate::kit::Kit::locate().unwrap();
        let cache = crate::cache::Cache::new(&build.join("cache"), "test".into()).unwrap();
        crate::pool::Pool::new(&build.join("run"), &kit.spiceinit(), 1, cache).unwrap()
    }

    #[test]
    fn one_pmos_by_both_routes() {
        let build = root().join("build/test-ageing/one-pmos");
        let _ = fs::remove_dir_all(&build);
        let pool = pool(&build);
        let conditions = crate::testing::conditions();
        let shift = Shift { dvth: 0.05, mobility_ratio: 1.0, line: 1 };
        let mut run = Run::new(&pool, &conditions);
        let mut results = Vec::new();
        for flipped in [false, true] {
            let (path, device, inner) = one_pmos(&build, flipped);
            let job = devices::current_job(&conditions, &path, &device, &inner, &shift, Point::level(100)).unwrap();
            let figures = run.jobs(&[job], "one pMOS").unwrap().remove(0);
            let currents = devices::currents(&figures, &inner).unwrap();
            results.push((currents, devices::current_gate(DeviceType::LvPmos, &shift, &currents).0));
        }
        // 2/0.13 um at tt, 1.2 V across the gate and 50 mV across the channel: the gate source
        // and a delvto of +50 mV both take about 5% of the current
        let (good, gate) = &results[0];
        assert!(gate.passed, "{}", gate.line);
        assert!(good.shift.aged < 0.96 * good.fresh && good.shift.route < 0.96 * good.fresh, "{good:?}");
        assert!(good.fresh > 40e-6 && good.fresh < 60e-6, "{good:?}");
        // the source flipped raises the current, and the gate fails on that value
        let (flipped, gate) = &results[1];
        assert!(flipped.shift.aged > flipped.fresh, "{flipped:?}");
        assert!(!gate.passed && gate.line.contains("does not fall"), "{}", gate.line);
    }

    /// The hv nMOS of 10/0.45 um at slow, 3.0 V of gate drive, at -0.0155 V and 0.995, where the
    /// two parts nearly cancel: the parts pass, and the same row written without its sign fails.
    #[test]
    fn an_hv_nmos_near_cancellation_passes_by_its_parts() {
        let build = root().join("build/test-ageing/cancellation");
        let _ = fs::remove_dir_all(&build);
        let pool = pool(&build);
        let conditions = Conditions { mos: "mos_ss".into(), vdd: 1.08, iovdd: 3.0, temperature: 125.0, ..crate::testing::conditions() };
        let shift = Shift { dvth: -0.0155, mobility_ratio: 0.995, line: 1 };
        let mut run = Run::new(&pool, &conditions);
        let mut results = Vec::new();
        for (name, written) in [("signed", "-0.0155"), ("dropped", "0.0155")] {
            let call = format!("Xn y a vdd vdd sg13_hv_nmos_aged l=0.45um w=10um dvth={written} mobility=0.995");
            let (path, device, inner) = one_device(&build, name, DeviceType::HvNmos, &call, false);
            let job = devices::current_job(&conditions, &path, &device, &inner, &shift, Point::dose(100)).unwrap();
            let figures = run.jobs(&[job], "one hv nMOS").unwrap().remove(0);
            let currents = devices::currents(&figures, &inner).unwrap();
            results.push((currents, devices::current_gate(DeviceType::HvNmos, &shift, &currents).0));
        }
        let (signed, gate) = &results[0];
        assert!(gate.passed, "{}", gate.line);
        assert!(signed.shift.aged > signed.fresh && signed.ratio.aged < signed.fresh, "{signed:?}");
        // both parts move far more than the whole, which is what cancels
        let whole = (signed.whole - signed.fresh).abs();
        assert!(whole < 0.2 * (signed.shift.aged - signed.fresh).abs(), "{signed:?}");
        let (_, gate) = &results[1];
        assert!(!gate.passed && gate.line.contains("does not rise"), "{}", gate.line);
    }

    #[test]
    fn a_changed_shift_misses_the_cache() {
        let build = root().join("build/test-ageing/cache-key");
        let _ = fs::remove_dir_all(&build);
        let pool = pool(&build);
        let conditions = crate::testing::conditions();
        let (path, device, inner) = one_pmos(&build, false);
        let shift = Shift { dvth: 0.05, mobility_ratio: 1.0, line: 1 };
        let key = || pool.key(&devices::current_job(&conditions, &path, &device, &inner, &shift, Point::level(100)).unwrap(), &conditions).unwrap();
        let first = key();
        assert_eq!(key(), first);
        let text = fs::read_to_string(&path).unwrap();
        for changed in [text.replace("dvth=0.05 mobility=1", "dvth=0.051 mobility=1"), text.replace("dvth=0.05 mobility=1", "dvth=0.05 mobility=0.99")] {
            fs::write(&path, changed).unwrap();
            assert_ne!(key(), first);
        }
        fs::write(&path, text).unwrap();
        assert_eq!(key(), first);
    }

    /// The disable point at 0.64 ns and 1 pF of TriOut4mA at slow_1p08V_3p0V_125C, 100% of the
    /// example stress file, in the deck and window of its aged unit. With the PSP gate on the
    /// gate source's branch, ngspice stopped here on "timestep too small" at the unit's step and
    /// at half of it.
    #[test]
    fn the_aged_disable_point_that_stopped_on_the_gate_source_runs() {
        let mut options = options("disable-stop");
        options.cell = "sg13g2_IOPadTriOut4mA".into();
        let _ = fs::remove_dir_all(&options.build);
        let setting = Setting::read(&options).unwrap();
        let pool = setting.pool(&options).unwrap();
        let sources = Sources::read(Some(&root().join("stress/example.txt")), None).unwrap();
        let wrappers = wrapper::aged_wrappers(&setting.kit.models_dir()).unwrap();
        let aged = setting.at_point(&options.build, NetlistName::new(&setting.corner.name, 100), &aged_text(&setting, &sources, Point::level(100), &wrappers).unwrap(), None).unwrap();
        let deck = crate::arcs::disable::deck(&aged.unit(&aged.conditions)).unwrap();
        let job = crate::arcs::disable::job("disable-0.64ns-1pF".into(), &deck, &aged.conditions, 0.64, 1.0, 7.71648e-9, 1e-3);
        let mut run = Run::new(&pool, &aged.conditions);
        let figures = run.jobs(&[job], "aged disable point").unwrap().remove(0);
        assert!(run.tally.rerun.is_empty(), "rerun at half the step: {:?}", run.tally.rerun);
        let delay = crate::job::figure(&figures, "cell_fall").unwrap();
        assert!(delay > 0.5e-9 && delay < 5e-9, "1 to Z {delay}");
    }

    /// The LevelUp of TriOut16mA alone at the slow corner, at level 100 of a stress file.
    fn level_up(stress_file: &Path, name: &str) -> (bool, f64, f64) {
        let options = options(name);
        let _ = fs::remove_dir_all(&options.build);
        let setting = Setting::read(&options).unwrap();
        let pool = setting.pool(&options).unwrap();
        let mut run = Run::new(&pool, &setting.conditions);
        let sources = Sources::read(Some(stress_file), None).unwrap();
        let (_, flat) = flat_of(&setting.netlist_path, &setting).unwrap();
        let (found, jobs) = shifter_jobs(&setting, &flat, |_| shifter::FRESH_WINDOW, "fresh").unwrap();
        let figures = run.jobs(&jobs, "fresh").unwrap();
        let fresh: Vec<f64> = found.iter().zip(&figures).map(|(found, figures)| shifter::fresh_delay(found, figures).unwrap()).collect();
        let wrappers = wrapper::aged_wrappers(&setting.kit.models_dir()).unwrap();
        let aged = setting.at_point(&options.build, NetlistName::new(&setting.corner.name, 100), &aged_text(&setting, &sources, Point::level(100), &wrappers).unwrap(), None).unwrap();
        let (_, flat) = flat_of(&aged.netlist_path, &aged).unwrap();
        let (_, jobs) = shifter_jobs(&aged, &flat, |index| shifter::SWITCH_MULTIPLE * fresh[index], "aged").unwrap();
        let figures = run.jobs(&jobs, "aged").unwrap();
        let switched = figures.iter().all(|figures| shifter::aged_result(figures).unwrap().0);
        let slowest = figures.iter().flat_map(|figures| figures.iter().filter(|(name, _)| name.ends_with("_delay")).map(|(_, value)| *value)).fold(0.0, f64::max);
        (switched, fresh.iter().cloned().fold(0.0, f64::max), slowest)
    }

    #[test]
    fn a_stress_that_stops_the_level_up_is_a_finding_and_the_example_is_not() {
        let (stopped, fresh, _) = level_up(&root().join("tests/cases/stress/levelup_stop.txt"), "levelup-stop");
        assert!(!stopped);
        assert!(fresh > 0.5e-9 && fresh < 5e-9, "fresh delay {fresh}");
        let (switched, _, aged) = level_up(&root().join("stress/example.txt"), "levelup-example");
        assert!(switched);
        assert!(aged > fresh, "aged {aged} against fresh {fresh}");
    }
}
