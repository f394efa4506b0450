use crate::audit::corner::{self, UnitResult};
use crate::kit::Corner;
use crate::netlist::NetlistName;
use crate::point::Point;
use crate::pool::Tally;
use anyhow::{Context, Result, bail};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};

/// The sign-off configuration of one release unit, run with -D cell=CELL -D corner=CORNER, where
/// an aged unit's corner is CORNER_sLEVEL.
pub const SIGNOFF_CONFIG: &str = "signoff/release.toml";
/// The corner configuration that signoff/release.toml includes for each unit's corner.
pub const SIGNOFF_CORNERS: &str = "signoff/corners";
pub const PENDING: &str = "signoff/pending";

pub struct Options {
    pub build: PathBuf,
    /// ngspice workers, shared by every unit; as many cells are aged at once
    pub jobs: usize,
    /// sign-off runs at once
    pub signoff_jobs: usize,
    /// the pads to run; every selected pad when empty
    pub cells: Vec<String>,
    /// the kit corners to run; all of them when empty
    pub corners: Vec<String>,
    /// the stress file of the aged units; none runs without it
    pub stress: Option<PathBuf>,
    /// the stress levels above 0 to age each pad to
    pub levels: Vec<u32>,
}

/// What a unit's jobs cost.
#[derive(Clone, Debug, Default)]
pub struct Cost {
    pub tally: Tally,
}

impl Cost {
    /// ngspice seconds of every job of the unit: those simulated now, and those that the cache
    /// entries of the cached jobs record.
    pub fn ngspice_seconds(&self) -> f64 {
        self.tally.solve_seconds + self.tally.cached_seconds
    }
}

/// One unit of the release and what was decided about it.
pub struct Unit {
    pub cell: String,
    /// the kit corner
    pub corner: String,
    /// the stress point, fresh for the fresh unit
    pub point: Point,
    pub run_id: Option<String>,
    pub kit_median_pct: Option<f64>,
    pub worst_unseen: Option<(String, f64, f64, f64)>,
    /// the fill gate's point nearest its bound on an aged unit: arc and table, share
    pub worst_fill: Option<(String, f64)>,
    /// our gates: passed, and run
    pub gates: (usize, usize),
    /// the line of each gate missed, with its measured figure
    pub missed: Vec<String>,
    pub passed: bool,
    pub liberty: Option<PathBuf>,
    pub cost: Cost,
    /// why the unit has no results
    pub problem: Option<String>,
    /// findings about the pad at this level (a level shifter that stops, arcs faster than fresh)
    pub findings: Vec<String>,
    pub signoff: Option<String>,
    /// why the unit is left out, if it is
    pub left_out: Option<String>,
    /// arcs run otherwise than planned, with the figure that made them
    pub notes: Vec<String>,
}

impl Unit {
    /// The corner as the sign-off and build/lib name it: CORNER, or CORNER_sLEVEL when aged.
    pub fn corner_name(&self) -> String {
        NetlistName::at(&self.corner, self.point).folder()
    }

    fn fresh(corner: &str, result: UnitResult) -> Unit {
        Unit {
            cell: result.cell,
            corner: corner.to_string(),
            point: Point::FRESH,
            run_id: result.run_id,
            kit_median_pct: result.kit_median_pct,
            worst_unseen: result.worst_unseen,
            worst_fill: None,
            gates: result.gates,
            missed: result.missed,
            passed: result.passed,
            liberty: result.liberty,
            cost: Cost { tally: result.tally },
            problem: result.problem,
            findings: Vec::new(),
            signoff: None,
            left_out: None,
            notes: result.notes,
        }
    }

    fn aged(cell: &str, corner: &str, stressed: &crate::ageing::Stressed) -> Unit {
        let mut tally = stressed.pre_run.clone();
        let mut unit = Unit {
            cell: cell.to_string(),
            corner: corner.to_string(),
            point: stressed.point,
            run_id: None,
            kit_median_pct: None,
            worst_unseen: None,
            worst_fill: None,
            gates: (stressed.gates.iter().filter(|gate| gate.passed).count(), stressed.gates.len()),
            missed: stressed.gates.iter().filter(|gate| !gate.passed).map(|gate| gate.line.clone()).collect(),
            passed: false,
            liberty: None,
            cost: Cost::default(),
            problem: None,
            findings: stressed.findings.clone(),
            signoff: None,
            left_out: None,
            notes: Vec::new(),
        };
        match &stressed.outcome {
            Some(outcome) => {
                tally.add(&outcome.tally);
                unit.run_id = Some(outcome.run_id.clone());
                unit.worst_unseen = outcome.worst_unseen.clone();
                unit.worst_fill = outcome.worst_fill.clone();
                unit.gates.0 += outcome.gates.iter().filter(|gate| gate.passed).count();
                unit.gates.1 += outcome.gates.len();
                unit.missed.extend(outcome.gates.iter().filter(|gate| !gate.passed).map(|gate| gate.line.clone()));
                unit.passed = unit.gates.0 == unit.gates.1;
                unit.liberty = Some(outcome.liberty.clone());
                unit.notes = outcome.notes.clone();
            }
            None => {
                let cause = stressed.findings.first().map(String::as_str).unwrap_or("a device gate was missed");
                unit.problem = Some(format!("not characterised: {cause} ({})", stressed.report.display()));
            }
        }
        unit.cost = Cost { tally };
        unit
    }

    fn not_run(cell: &str, corner: &str, point: Point, problem: String) -> Unit {
        let mut unit = Unit::aged(cell, corner, &crate::ageing::Stressed { point, outcome: None, gates: Vec::new(), findings: Vec::new(), report: PathBuf::new(), pre_run: Tally::default() });
        unit.problem = Some(problem);
        unit
    }
}

/// Aged over fresh of one cell at one corner, at the highest level characterised.
pub struct Change {
    pub corner: String,
    pub cell: String,
    pub point: Point,
    pub run: String,
    pub rows: Vec<ChangeRow>,
}

/// Aged over fresh of one delay table of one arc at one point.
#[derive(Clone, Debug, PartialEq)]
pub struct ChangeRow {
    pub arc: String,
    pub table: &'static str,
    /// slew and load, as "0.1 ns, 1 pF"
    pub point: String,
    /// a ratio such as 1.162, or a shift such as +34.60 ps
    pub value: String,
}

pub struct Outcome {
    pub units: Vec<Unit>,
    /// per kit corner, the jobs that the aged levels of its cells share (thresholds, gate drives,
    /// level 0 and the fresh level shifters), which belong to no one unit
    pub setup: Vec<(String, Tally)>,
    pub changes: Vec<Change>,
    /// pending rows that stop the release
    pub pending: Vec<String>,
    pub wall_seconds: f64,
    pub workers: usize,
    /// the command as run, for the summary's first line
    pub command: String,
    pub summary: PathBuf,
}

impl Outcome {
    pub fn released(&self) -> bool {
        self.pending.is_empty() && self.units.iter().all(|unit| unit.left_out.is_none())
    }
}

/// The rows of a pending list that stand open. A key ending in `:*` names a group and is no row.
pub fn open_rows(text: &str, path: &Path) -> Result<Vec<String>> {
    let mut rows = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let Some((key, reason)) = line.split_once(char::is_whitespace) else {
            bail!("{}:{}: row '{line}' has no reason", path.display(), number + 1);
        };
        if reason.trim().is_empty() {
            bail!("{}:{}: row '{key}' has no reason", path.display(), number + 1);
        }
        if !key.ends_with(":*") {
            rows.push(key.to_string());
        }
    }
    Ok(rows)
}

/// Why a unit is left out: no results, a gate of ours missed, or a sign-off verdict other than
/// PASS or OPEN (OPEN: every failure stands on the pending list, which then stops the release).
pub fn left_out(unit: &Unit) -> Option<String> {
    if let Some(problem) = &unit.problem {
        return Some(format!("no results: {problem}"));
    }
    if !unit.passed {
        return Some(if unit.missed.is_empty() { "a gate of ours was missed".into() } else { format!("a gate of ours was missed: {}", unit.missed.join("; ")) });
    }
    match unit.signoff.as_deref() {
        None => Some("no sign-off run".into()),
        Some(line) if line.starts_with("SIGNOFF PASS") || line.starts_with("SIGNOFF OPEN") => None,
        Some(line) => Some(format!("sign-off: {line}")),
    }
}

/// The last line of a sign-off run of one unit; a run that cannot start is an error.
fn signoff(cell: &str, corner: &str) -> Result<String> {
    let output = Command::new("signoff")
        .args(["run", SIGNOFF_CONFIG, "-D", &format!("cell={cell}"), "-D", &format!("corner={corner}")])
        .output()
        .context("cannot start signoff")?;
    let text = String::from_utf8_lossy(&output.stdout);
    Ok(text.lines().rev().find(|line| !line.trim().is_empty()).unwrap_or("signoff printed nothing").trim().to_string())
}

/// The sign-off corner file of every corner name that the release will sign off, each of which
/// must exist before anything runs.
pub fn missing_signoff_corners(folder: &Path, corners: &[Corner], levels: &[u32]) -> Vec<PathBuf> {
    let mut missing = Vec::new();
    for corner in corners {
        for level in std::iter::once(0).chain(levels.iter().copied()) {
            let path = folder.join(format!("{}.toml", NetlistName::new(&corner.name, level).folder()));
            if !path.is_file() {
                missing.push(path);
            }
        }
    }
    missing
}

/// The corners and cells of the options, each checked against the kit.
fn selection(options: &Options, kit: &crate::kit::Kit) -> Result<(Vec<Corner>, Vec<String>)> {
    let corners = if options.corners.is_empty() { Corner::all() } else { options.corners.iter().map(|name| Corner::parse(name)).collect::<Result<_>>()? };
    let pads = kit.pads()?;
    for cell in &options.cells {
        if !pads.iter().any(|pad| pad.name == *cell) {
            bail!("{cell} is not an output-enabled pad of {}", kit.io_spice().display());
        }
    }
    Ok((corners, options.cells.clone()))
}

/// Progress in units: a line as each unit ends, with the units still to run.
struct Progress {
    total: AtomicUsize,
    done: AtomicUsize,
}

impl Progress {
    fn ended(&self, unit: &Unit) {
        let done = self.done.fetch_add(1, Ordering::Relaxed) + 1;
        let total = self.total.load(Ordering::Relaxed).max(done);
        let tally = &unit.cost.tally;
        eprintln!(
            "release: {done} of {} units done, {} to run; {} at {}: {} jobs simulated, {} from the cache{}",
            total,
            total - done,
            unit.cell,
            unit.corner_name(),
            tally.simulated,
            tally.cached,
            if unit.problem.is_some() || !unit.passed { ", not in" } else { "" }
        );
    }
}

pub fn run(options: &Options) -> Result<Outcome> {
    let started = std::time::Instant::now();
    let pending_text = fs::read_to_string(PENDING).with_context(|| format!("cannot read {PENDING}"))?;
    let pending = open_rows(&pending_text, Path::new(PENDING))?;
    let kit = crate::kit::Kit::locate()?;
    let (corners, cells) = selection(options, &kit)?;
    if options.stress.is_none() && !options.levels.is_empty() {
        bail!("--level needs --stress FILE");
    }
    if let Some(path) = &options.stress {
        let stress = crate::stress::Stress::read(path)?;
        for level in &options.levels {
            stress.shift(*level, crate::stress::DeviceType::LvNmos)?;
        }
    }
    let missing = missing_signoff_corners(Path::new(SIGNOFF_CORNERS), &corners, &options.levels);
    if !missing.is_empty() {
        bail!("{SIGNOFF_CONFIG} includes a corner file for each unit, and these are missing: {}", missing.iter().map(|path| path.display().to_string()).collect::<Vec<_>>().join(", "));
    }
    let command = format!(
        "ecpadwear release{}{}{}",
        cells.iter().map(|cell| format!(" --cell {cell}")).collect::<String>(),
        options.corners.iter().map(|corner| format!(" --corner {corner}")).collect::<String>(),
        options.stress.as_ref().map(|path| format!(" --stress {} --level {}", path.display(), options.levels.iter().map(u32::to_string).collect::<Vec<_>>().join(","))).unwrap_or_default()
    );

    // FRESH UNITS AND AUDITS
    // One pool serves every corner and cell, because a process can open its workers' library
    // copies once.
    let pool = crate::unit::pool(&kit, &crate::unit::Options { cell: String::new(), corner: String::new(), temperature: None, build: options.build.clone(), jobs: options.jobs })?;
    let pads = if cells.is_empty() { kit.pads()?.len() } else { cells.len() };
    // an estimate until the audits have selected their pads
    let progress = Progress { total: AtomicUsize::new(corners.len() * pads * (1 + options.levels.len())), done: AtomicUsize::new(0) };
    let mut units = Vec::new();
    let mut setup: Vec<(String, Tally)> = Vec::new();
    for corner in &corners {
        eprintln!("release: audit at {}", corner.name);
        let outcome = corner::run_in(&corner::Options { corner: corner.name.clone(), cells: cells.clone(), build: options.build.clone(), jobs: options.jobs }, &pool)?;
        for result in outcome.units {
            let unit = Unit::fresh(&corner.name, result);
            progress.ended(&unit);
            units.push(unit);
        }
    }

    progress.total.store(units.len() * (1 + options.levels.len()), Ordering::Relaxed);

    // AGED UNITS
    // Each cell at each corner runs its levels in order, because each level's windows come from
    // the level below; as many cells run at once as the pool has workers, so that one cell's
    // serial steps leave no worker idle.
    if let Some(stress) = &options.stress {
        let chains: Vec<(String, String)> = units.iter().filter(|unit| unit.problem.is_none()).map(|unit| (unit.cell.clone(), unit.corner.clone())).collect();
        let unrun: Vec<Unit> = units
            .iter()
            .filter(|unit| unit.problem.is_some())
            .flat_map(|unit| options.levels.iter().map(|level| Unit::not_run(&unit.cell, &unit.corner, Point::level(*level), format!("its fresh unit has no results: {}", unit.problem.as_deref().unwrap_or_default()))))
            .collect();
        for unit in &unrun {
            progress.ended(unit);
        }
        units.extend(unrun);
        let aged = Mutex::new(Vec::new());
        let setups = Mutex::new(Vec::new());
        let next = AtomicUsize::new(0);
        std::thread::scope(|scope| {
            for _ in 0..options.jobs.min(chains.len()) {
                scope.spawn(|| {
                    while let Some((cell, corner)) = chains.get(next.fetch_add(1, Ordering::Relaxed)) {
                        let ageing = crate::ageing::Options {
                            unit: crate::unit::Options { cell: cell.clone(), corner: corner.clone(), temperature: None, build: options.build.clone(), jobs: options.jobs },
                            stress: Some(stress.clone()),
                            dose: None,
                            points: options.levels.iter().map(|level| Point::level(*level)).collect(),
                            aged_grid: crate::fill::AgedGrid::Subset,
                            gates_only: false,
                        };
                        let ended = |stressed: &crate::ageing::Stressed| {
                            let unit = Unit::aged(cell, corner, stressed);
                            progress.ended(&unit);
                            aged.lock().unwrap().push(unit);
                        };
                        let result = crate::ageing::run_in(&ageing, &pool, &ended);
                        if let Ok(outcome) = &result {
                            setups.lock().unwrap().push((corner.clone(), outcome.setup.clone()));
                        }
                        if let Err(error) = result {
                            // the levels that did not end have no results, and the others still run
                            let mut aged = aged.lock().unwrap();
                            for level in &options.levels {
                                if !aged.iter().any(|unit: &Unit| unit.cell == *cell && unit.corner == *corner && unit.point == Point::level(*level)) {
                                    let unit = Unit::not_run(cell, corner, Point::level(*level), format!("{error:#}"));
                                    progress.ended(&unit);
                                    aged.push(unit);
                                }
                            }
                        }
                    }
                });
            }
        });
        units.extend(aged.into_inner().unwrap());
        for (corner, tally) in setups.into_inner().unwrap() {
            match setup.iter_mut().find(|(known, _)| *known == corner) {
                Some((_, sum)) => sum.add(&tally),
                None => setup.push((corner, tally)),
            }
        }
    }
    units.sort_by(|first, second| (first.corner.as_str(), first.point, first.cell.as_str()).cmp(&(second.corner.as_str(), second.point, second.cell.as_str())));

    // AGED OVER FRESH at the highest level that each cell passed at each corner
    let mut changes = Vec::new();
    for fresh in units.iter().filter(|unit| unit.point.is_fresh()) {
        let highest = units.iter().filter(|unit| unit.point.dose == 0 && unit.point.level > 0 && unit.cell == fresh.cell && unit.corner == fresh.corner && unit.passed && unit.problem.is_none()).max_by_key(|unit| unit.point.level);
        if let (Some(aged), Some(fresh_path)) = (highest, &fresh.liberty) {
            let aged_path = aged.liberty.as_ref().context("an aged unit that passed has no Liberty")?;
            let read = |path: &Path| crate::liberty::read::read_library(path).and_then(|library| library.cell(&fresh.cell));
            let rows = aged_over_fresh(&read(fresh_path)?, &read(aged_path)?)?;
            changes.push(Change { corner: fresh.corner.clone(), cell: fresh.cell.clone(), point: aged.point, run: aged.run_id.clone().unwrap_or_default(), rows });
        }
    }

    // SIGN-OFF
    // Each unit has its own folder below build/signoff, so several run at once.
    let ready: Vec<usize> = (0..units.len()).filter(|index| units[*index].passed && units[*index].problem.is_none()).collect();
    let threads = rayon::ThreadPoolBuilder::new().num_threads(options.signoff_jobs.max(1)).build()?;
    let signed = AtomicUsize::new(0);
    let verdicts: Vec<(usize, Result<String>)> = threads.install(|| {
        use rayon::prelude::*;
        ready
            .par_iter()
            .with_max_len(1)
            .map(|index| {
                let unit = &units[*index];
                let verdict = signoff(&unit.cell, &unit.corner_name());
                let count = signed.fetch_add(1, Ordering::Relaxed) + 1;
                eprintln!("release: sign-off {count} of {}, {} at {}: {}", ready.len(), unit.cell, unit.corner_name(), verdict.as_deref().unwrap_or("did not run"));
                (*index, verdict)
            })
            .collect()
    });
    for (index, verdict) in verdicts {
        units[index].signoff = Some(verdict.unwrap_or_else(|error| format!("signoff did not run: {error:#}")));
    }
    for unit in units.iter_mut() {
        unit.left_out = left_out(unit);
    }

    // OUTPUT
    let folder = options.build.join("release");
    fs::create_dir_all(&folder)?;
    for unit in units.iter().filter(|unit| unit.left_out.is_none()) {
        if let Some(liberty) = &unit.liberty {
            let target = folder.join("lib").join(unit.corner_name()).join(format!("{}.lib", unit.cell));
            fs::create_dir_all(target.parent().unwrap())?;
            fs::copy(liberty, &target).with_context(|| format!("cannot copy {} to {}", liberty.display(), target.display()))?;
        }
    }
    let outcome = Outcome { units, setup, changes, pending, wall_seconds: started.elapsed().as_secs_f64(), workers: options.jobs, command, summary: folder.join("summary.md") };
    fs::write(&outcome.summary, summary(&outcome)?)?;
    Ok(outcome)
}

/// The points at which the summary gives aged over fresh: the board designer's two points for
/// the arcs that drive the pad, and the first and last grid point of the pad to p2c arc, whose
/// load is a core input of a few fF.
fn change_points(arc: &crate::liberty::Arc, table: &crate::table::Table) -> [(f64, f64); 2] {
    if arc.related_pin == "pad" {
        [(table.index_1[0], table.index_2[0]), (*table.index_1.last().unwrap(), *table.index_2.last().unwrap())]
    } else {
        [crate::ageing::READ_POINT, crate::ageing::HEAVY_POINT]
    }
}

/// Aged over fresh of each delay table of every arc that both cells have, at two points. A table
/// whose fresh entries do not all exceed 20 ps gets aged less fresh in ps, as in the derate table.
pub fn aged_over_fresh(fresh: &crate::liberty::Cell, aged: &crate::liberty::Cell) -> Result<Vec<ChangeRow>> {
    let mut rows = Vec::new();
    for pin in &aged.pins {
        for arc in &pin.arcs {
            let fresh_arc = fresh.pin(&pin.name).and_then(|fresh_pin| fresh_pin.arc(&arc.related_pin, arc.timing_type)).with_context(|| format!("the fresh {} has no {} to {} arc", fresh.name, arc.related_pin, pin.name))?;
            for name in ["cell_rise", "cell_fall"] {
                let (Some(table), Some(fresh_table)) = (arc.table(name), fresh_arc.table(name)) else { continue };
                let ratio = crate::derate::Kind::of(fresh_table) == crate::derate::Kind::Ratio;
                for (slew, load) in change_points(arc, table) {
                    let (before, after) = (fresh_table.interpolate(slew, load)?, table.interpolate(slew, load)?);
                    rows.push(ChangeRow {
                        arc: format!("{} to {} {}", arc.related_pin, pin.name, arc.timing_type.liberty_name()),
                        table: name,
                        point: format!("{slew} ns, {load} pF"),
                        value: if ratio { format!("{:.3}", after / before) } else { format!("{:+.2} ps", (after - before) * 1e3) },
                    });
                }
            }
        }
    }
    Ok(rows)
}

/// One table per corner of aged over fresh, a column per cell and a row per arc, table and point.
fn change_tables(changes: &[Change]) -> Result<String> {
    let mut text = String::new();
    let mut corners: Vec<&str> = changes.iter().map(|change| change.corner.as_str()).collect();
    corners.dedup();
    for corner in corners {
        let columns: Vec<&Change> = changes.iter().filter(|change| change.corner == corner).collect();
        text.push_str(&change_table(corner, &columns)?);
    }
    Ok(text)
}

/// One table under its heading, a column per change and a row per arc, table and point.
pub(crate) fn change_table(heading: &str, columns: &[&Change]) -> Result<String> {
    let mut text = String::new();
    let mut keys: Vec<(&str, &str, &str)> = Vec::new();
    for row in columns.iter().flat_map(|change| &change.rows) {
        let key = (row.arc.as_str(), row.table, row.point.as_str());
        if !keys.contains(&key) {
            keys.push(key);
        }
    }
    writeln!(text, "\n### {heading}\n")?;
    writeln!(text, "| arc | table | slew, load | {} |", columns.iter().map(|change| format!("{} {} ({})", change.cell, change.point, change.run)).collect::<Vec<_>>().join(" | "))?;
    writeln!(text, "|---|---|---|{}", "---|".repeat(columns.len()))?;
    for (arc, table, point) in keys {
        let values: Vec<&str> = columns.iter().map(|change| change.rows.iter().find(|row| (row.arc.as_str(), row.table, row.point.as_str()) == (arc, table, point)).map(|row| row.value.as_str()).unwrap_or("no arc")).collect();
        writeln!(text, "| {arc} | {table} | {point} | {} |", values.join(" | "))?;
    }
    Ok(text)
}

/// The verdict word of a sign-off's last line (PASS, OPEN, FAIL), or the line where it has none.
fn verdict(line: &str) -> &str {
    match line.split_whitespace().collect::<Vec<_>>().as_slice() {
        ["SIGNOFF", word, ..] => word,
        _ => line,
    }
}

/// The release's summary: a row per unit, the findings, what the units cost, and what stops the
/// release.
pub fn summary(outcome: &Outcome) -> Result<String> {
    let mut text = String::new();
    let fresh = outcome.units.iter().filter(|unit| unit.point.is_fresh()).count();
    writeln!(text, "# Release units\n")?;
    writeln!(
        text,
        "Generated by `{}` (ecpadwear {}) on {} workers: {} units, {fresh} fresh and {} aged, {:.0} s wall.\n",
        outcome.command,
        env!("CARGO_PKG_VERSION"),
        outcome.workers,
        outcome.units.len(),
        outcome.units.len() - fresh,
        outcome.wall_seconds
    )?;
    writeln!(text, "Shares are of the 5% or 2 ps bound of each gate. ngspice seconds are those of every job of the unit, as recorded when it was simulated, whether in this run or in an earlier one whose cache entry this run read.\n")?;
    writeln!(text, "| corner | point | cell | run | our gates | kit median | worst unseen point | worst fill point | ngspice s | sign-off | in the release |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|")?;
    for unit in &outcome.units {
        let worst = unit.worst_unseen.as_ref().map(|(table, percent, picoseconds, share)| format!("{share:.2} ({table}, {percent:+.2}%, {picoseconds:+.2} ps)")).unwrap_or_else(|| "none".into());
        let fill = unit.worst_fill.as_ref().map(|(table, share)| format!("{share:.2} ({table})")).unwrap_or_else(|| if unit.point.is_fresh() { "fresh".into() } else { "none".into() });
        writeln!(
            text,
            "| {} | {} | {} | {} | {} of {} | {} | {worst} | {fill} | {:.0}{} | {} | {} |",
            unit.corner,
            if unit.point.is_fresh() { "fresh".to_string() } else { unit.point.to_string() },
            unit.cell,
            unit.run_id.as_deref().unwrap_or("none"),
            unit.gates.0,
            unit.gates.1,
            unit.kit_median_pct.map(|median| format!("{median:.1}%")).unwrap_or_else(|| if unit.point.is_fresh() { "none".into() } else { "aged".into() }),
            unit.cost.ngspice_seconds(),
            if unit.cost.tally.cached_untimed > 0 { format!(" ({} jobs untimed)", unit.cost.tally.cached_untimed) } else { String::new() },
            unit.signoff.as_deref().map(verdict).unwrap_or("not run"),
            unit.left_out.as_deref().map(|reason| format!("no: {reason}")).unwrap_or_else(|| "yes".into())
        )?;
    }

    let findings: Vec<(&Unit, &String)> = outcome.units.iter().flat_map(|unit| unit.findings.iter().map(move |finding| (unit, finding))).collect();
    writeln!(text, "\n## Findings\n")?;
    if findings.is_empty() {
        writeln!(text, "None of the aged units reports a finding.")?;
    }
    for (unit, finding) in findings {
        // a level shifter's stop names its pad, corner and level; a faster arc only its level
        if finding.starts_with(&unit.cell) {
            writeln!(text, "- {finding}")?;
        } else {
            writeln!(text, "- {} at {}: {finding}", unit.cell, unit.corner_name())?;
        }
    }

    let notes: Vec<(&Unit, &String)> = outcome.units.iter().flat_map(|unit| unit.notes.iter().map(move |note| (unit, note))).collect();
    if !notes.is_empty() {
        writeln!(text, "\n## Arcs run outside the plan\n")?;
        for (unit, note) in notes {
            writeln!(text, "- {} at {}: {note}", unit.cell, unit.corner_name())?;
        }
    }

    writeln!(text, "\n## Aged over fresh\n")?;
    writeln!(text, "Each cell's delay tables at the highest level that it passed, against its fresh unit: a ratio, or aged less fresh in ps where a fresh entry is not above 20 ps. The pad arcs at {} ns, {} pF and at {} ns, {} pF; the pad to p2c arc at the first and last point of its grid. A column names the cell, its level and the aged unit's run.\n", crate::ageing::READ_POINT.0, crate::ageing::READ_POINT.1, crate::ageing::HEAVY_POINT.0, crate::ageing::HEAVY_POINT.1)?;
    if outcome.changes.is_empty() {
        writeln!(text, "No aged unit passed.")?;
    } else {
        text.push_str(&change_tables(&outcome.changes)?);
    }

    writeln!(text, "\n## Cost\n")?;
    writeln!(text, "| corner | fresh units | fresh ngspice s | aged units | aged ngspice s | ageing set-up ngspice s | jobs simulated in this run | from the cache |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|")?;
    let mut corners: Vec<&str> = outcome.units.iter().map(|unit| unit.corner.as_str()).collect();
    corners.dedup();
    for corner in corners {
        let of = |aged: bool| outcome.units.iter().filter(move |unit| unit.corner == corner && !unit.point.is_fresh() == aged);
        let sum = |aged: bool| of(aged).map(|unit| unit.cost.ngspice_seconds()).sum::<f64>();
        let setup = outcome.setup.iter().filter(|(known, _)| known == corner).map(|(_, tally)| tally);
        let shared = setup.clone().map(|tally| tally.solve_seconds + tally.cached_seconds).sum::<f64>();
        let jobs = |pick: fn(&Tally) -> usize| outcome.units.iter().filter(|unit| unit.corner == corner).map(|unit| pick(&unit.cost.tally)).chain(setup.clone().map(pick)).sum::<usize>();
        writeln!(text, "| {corner} | {} | {:.0} | {} | {:.0} | {shared:.0} | {} | {} |", of(false).count(), sum(false), of(true).count(), sum(true), jobs(|tally| tally.simulated), jobs(|tally| tally.cached))?;
    }
    let untimed: usize = outcome.units.iter().map(|unit| unit.cost.tally.cached_untimed).chain(outcome.setup.iter().map(|(_, tally)| tally.cached_untimed)).sum();
    if untimed > 0 {
        writeln!(text, "\n{untimed} cached jobs come from entries written before entries recorded their ngspice seconds, and count none.")?;
    }

    if outcome.released() {
        writeln!(text, "\nThe pending list is empty and every unit is in, so this is a release.")?;
    } else {
        writeln!(text, "\nThis is not a release. It is stopped by {} rows of {PENDING}:\n", outcome.pending.len())?;
        for row in &outcome.pending {
            writeln!(text, "- {row}")?;
        }
        for unit in outcome.units.iter().filter(|unit| unit.left_out.is_some()) {
            writeln!(text, "- unit {} at {} left out: {}", unit.cell, unit.corner_name(), unit.left_out.as_deref().unwrap_or_default())?;
        }
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn unit(level: u32, passed: bool, problem: Option<&str>, signoff: Option<&str>) -> Unit {
        Unit {
            cell: "nokit_pad".into(),
            corner: "typ_1p2V_3p3V_25C".into(),
            point: Point::level(level),
            run_id: Some("0123456789ab".into()),
            kit_median_pct: Some(8.0),
            worst_unseen: None,
            worst_fill: None,
            gates: (if passed { 3 } else { 2 }, 3),
            missed: if passed { Vec::new() } else { vec!["disable against load: 0.02 ns: 10 pF against 1 pF differ by at most 0.3045 ps".into()] },
            passed,
            liberty: None,
            cost: Cost::default(),
            problem: problem.map(str::to_string),
            findings: Vec::new(),
            signoff: signoff.map(str::to_string),
            left_out: None,
            notes: Vec::new(),
        }
    }

    #[test]
    fn an_arc_run_at_every_load_is_named_with_its_figure() {
        let mut aged = unit(100, true, None, Some("SIGNOFF OPEN nokit"));
        let note = "the disable arc ran at every load of its grid (33 more jobs, 210 s of ngspice), because its load premise missed: 0.02 ns: 10 pF against 1 pF differ by at most 0.3045 ps";
        aged.notes.push(note.into());
        let outcome = Outcome { units: vec![aged], setup: Vec::new(), changes: Vec::new(), pending: Vec::new(), wall_seconds: 1.0, workers: 2, command: "ecpadwear release".into(), summary: PathBuf::new() };
        let text = summary(&outcome).unwrap();
        assert!(text.contains(&format!("## Arcs run outside the plan\n\n- nokit_pad at typ_1p2V_3p3V_25C_s100: {note}\n")), "{text}");
    }

    #[test]
    fn group_keys_are_no_rows_and_a_row_needs_its_reason() {
        let text = "pads:*  items of the fresh CI sample\nrelease1:cells:nokit_pad  characterised at one corner only\n\n";
        assert_eq!(open_rows(text, Path::new("pending")).unwrap(), ["release1:cells:nokit_pad"]);
        assert!(open_rows("pads:*  group\n", Path::new("pending")).unwrap().is_empty());
        let error = open_rows("pads:*  group\nrelease1:cells:nokit_pad\n", Path::new("pending")).unwrap_err().to_string();
        assert!(error.contains("pending:2"), "{error}");
    }

    #[test]
    fn a_unit_is_left_out_for_each_missing_result() {
        assert_eq!(left_out(&unit(0, true, None, Some("SIGNOFF PASS nokit (signed off)"))), None);
        assert_eq!(left_out(&unit(0, true, None, Some("SIGNOFF OPEN nokit"))), None);
        assert!(left_out(&unit(0, true, None, Some("SIGNOFF FAIL nokit"))).unwrap().starts_with("sign-off"));
        assert!(left_out(&unit(0, true, None, None)).is_some());
        assert_eq!(left_out(&unit(0, false, None, Some("SIGNOFF PASS nokit"))).unwrap(), "a gate of ours was missed: disable against load: 0.02 ns: 10 pF against 1 pF differ by at most 0.3045 ps");
        assert!(left_out(&unit(0, false, Some("timestep too small"), None)).unwrap().contains("timestep too small"));
    }

    #[test]
    fn an_aged_unit_is_named_by_its_level() {
        assert_eq!(unit(0, true, None, None).corner_name(), "typ_1p2V_3p3V_25C");
        assert_eq!(unit(40, true, None, None).corner_name(), "typ_1p2V_3p3V_25C_s40");
    }

    #[test]
    fn a_level_that_was_not_characterised_is_left_out_with_its_finding() {
        let stop = "nokit_pad at typ_1p2V_3p3V_25C, level 100%: the level shifter LevelUp does not switch";
        let faster = "level 100%: c2p_en to pad three_state_disable cell_fall is faster than fresh at 1 of 7 grid points";
        let level = crate::ageing::Stressed { point: Point::level(100), outcome: None, gates: Vec::new(), findings: vec![stop.into(), faster.into()], report: PathBuf::from("build/reports/typ_1p2V_3p3V_25C_s100/nokit_pad.txt"), pre_run: Tally::default() };
        let mut aged = Unit::aged("nokit_pad", "typ_1p2V_3p3V_25C", &level);
        aged.left_out = left_out(&aged);
        assert_eq!(aged.left_out.as_deref(), Some(format!("no results: not characterised: {stop} (build/reports/typ_1p2V_3p3V_25C_s100/nokit_pad.txt)").as_str()));
        let outcome = Outcome { units: vec![aged], setup: Vec::new(), changes: Vec::new(), pending: Vec::new(), wall_seconds: 1.0, workers: 2, command: "ecpadwear release".into(), summary: PathBuf::new() };
        assert!(!outcome.released());
        let text = summary(&outcome).unwrap();
        assert!(text.contains(&format!("\n- {stop}\n")), "{text}");
        assert!(text.contains(&format!("\n- nokit_pad at typ_1p2V_3p3V_25C_s100: {faster}\n")), "{text}");
        assert!(text.contains("| typ_1p2V_3p3V_25C | level 100% | nokit_pad | none |"), "{text}");
    }

    #[test]
    fn every_corner_file_of_the_release_must_exist() {
        let folder = std::env::temp_dir().join(format!("ecpadwear-corners-{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        fs::write(folder.join("typ_1p2V_3p3V_25C.toml"), "").unwrap();
        fs::write(folder.join("typ_1p2V_3p3V_25C_s10.toml"), "").unwrap();
        let corners = [Corner::parse("typ_1p2V_3p3V_25C").unwrap()];
        assert!(missing_signoff_corners(&folder, &corners, &[10]).is_empty());
        assert_eq!(missing_signoff_corners(&folder, &corners, &[10, 20]), [folder.join("typ_1p2V_3p3V_25C_s20.toml")]);
        fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn a_release_needs_an_empty_list_and_every_unit() {
        let signed = |left: Option<&str>| Unit { left_out: left.map(str::to_string), ..unit(0, true, None, Some("SIGNOFF PASS")) };
        let outcome = |pending: Vec<String>, units: Vec<Unit>| Outcome { units, setup: Vec::new(), changes: Vec::new(), pending, wall_seconds: 1.0, workers: 2, command: "ecpadwear release".into(), summary: PathBuf::new() };
        assert!(outcome(Vec::new(), vec![signed(None)]).released());
        let stopped = outcome(vec!["release1:cells:nokit_pad".into()], vec![signed(None)]);
        assert!(!stopped.released());
        assert!(summary(&stopped).unwrap().contains("- release1:cells:nokit_pad"));
        assert!(!outcome(Vec::new(), vec![signed(Some("a gate of ours was missed"))]).released());
        assert_eq!(verdict("SIGNOFF OPEN release-nokit (not signed off): 3 passed"), "OPEN");
        assert_eq!(verdict("signoff did not run: no such file"), "signoff did not run: no such file");
    }

    #[test]
    fn a_change_is_a_ratio_or_a_shift_at_the_two_points() {
        use crate::table::Table;
        let table = |values: [[f64; 3]; 3]| Table { index_1: vec![0.1, 0.5, 2.5], index_2: vec![1.0, 4.0, 10.0], values: values.iter().map(|row| row.to_vec()).collect() };
        let fresh = [[1.0, 2.0, 4.0], [1.5, 2.5, 5.0], [2.0, 3.5, 7.0]];
        // cell_fall crosses 20 ps at its first point, so it takes a shift
        let low = [[0.01, 2.0, 4.0], [1.5, 2.5, 5.0], [2.0, 3.5, 7.0]];
        let aged_rise = fresh.map(|row| row.map(|value| value * 1.2));
        let aged_fall = low.map(|row| row.map(|value| value + 0.005));
        let rows = aged_over_fresh(&crate::testing::data_arc_cell(table(fresh), table(low)), &crate::testing::data_arc_cell(table(aged_rise), table(aged_fall))).unwrap();
        let row = |table: &'static str, point: &str, value: &str| ChangeRow { arc: "c2p to pad combinational".into(), table, point: point.into(), value: value.into() };
        assert_eq!(rows, [row("cell_rise", "0.1 ns, 1 pF", "1.200"), row("cell_rise", "2.5 ns, 10 pF", "1.200"), row("cell_fall", "0.1 ns, 1 pF", "+5.00 ps"), row("cell_fall", "2.5 ns, 10 pF", "+5.00 ps")]);
        // one column per cell, and a cell without the arc says so
        let change = |cell: &str, rows: Vec<ChangeRow>| Change { corner: "typ_1p2V_3p3V_25C".into(), cell: cell.into(), point: Point::level(100), run: "0123456789ab".into(), rows };
        let text = change_tables(&[change("nokit_a", rows.clone()), change("nokit_b", rows[..2].to_vec())]).unwrap();
        assert!(text.contains("| arc | table | slew, load | nokit_a level 100% (0123456789ab) | nokit_b level 100% (0123456789ab) |"), "{text}");
        assert!(text.contains("| c2p to pad combinational | cell_rise | 0.1 ns, 1 pF | 1.200 | 1.200 |"), "{text}");
        assert!(text.contains("| c2p to pad combinational | cell_fall | 2.5 ns, 10 pF | +5.00 ps | no arc |"), "{text}");
        // an aged arc that the fresh cell lacks is an error
        let mut other = crate::testing::data_arc_cell(table(aged_rise), table(aged_fall));
        other.pins[0].arcs[0].related_pin = "c2p_en".into();
        assert!(aged_over_fresh(&crate::testing::data_arc_cell(table(fresh), table(low)), &other).is_err());
    }

    #[test]
    fn a_unit_costs_its_simulated_and_its_recorded_seconds() {
        let tally = Tally { simulated: 2, cached: 3, solve_seconds: 10.0, cached_seconds: 32.5, ..Tally::default() };
        assert_eq!(Cost { tally }.ngspice_seconds(), 42.5);
    }
}
