use crate::audit;
use crate::cache::{self, Cache};
use crate::characterise::{self, Conditions, Figures, Job, Pool, Tally, figure};
use crate::diodes;
use crate::gates;
use crate::kit::{Corner, Kit, Pad};
use crate::lef;
use crate::liberty::{self, Arc, Cell, Direction, Library, Pin, TimingSense, TimingType};
use crate::measure::{Edge, Thresholds};
use crate::netlist::{self, NetlistName};
use crate::session;
use crate::table::Table;
use crate::unseen::{self, Comparison};
use anyhow::{Context, Result, anyhow, bail};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

/// Bound of the kit comparison for plain netlists: median |error| of delays and transitions.
pub const KIT_MEDIAN_LIMIT_PCT: f64 = 25.0;

/// One bound for the core-input class (c2p, c2p_en) between charge over swing and the AC integral.
/// doc/method.md gives the reason for the value.
pub const CORE_CAPACITANCE_BOUND_FF: f64 = 2.0;

/// Unseen points per unit; the last lies in the last interval of both axes.
pub const UNSEEN_POINTS: usize = 4;

/// One bound for the pad of the three-state output class against the AC integral, driver off.
/// doc/method.md gives the reason for the value.
pub const PAD_CAPACITANCE_BOUND_FF: f64 = 10.0;

pub const TABLES: [&str; 4] = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"];
pub const CORE_PINS: [&str; 2] = ["c2p", "c2p_en"];

/// The arcs to the pad that a three-state output has.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum ArcKind {
    Data,
    Enable,
    Disable,
}

impl ArcKind {
    pub const ALL: [ArcKind; 3] = [ArcKind::Data, ArcKind::Enable, ArcKind::Disable];

    pub fn name(self) -> &'static str {
        match self {
            ArcKind::Data => "data",
            ArcKind::Enable => "enable",
            ArcKind::Disable => "disable",
        }
    }

    pub fn related_pin(self) -> &'static str {
        match self {
            ArcKind::Data => "c2p",
            ArcKind::Enable | ArcKind::Disable => "c2p_en",
        }
    }

    pub fn timing_type(self) -> TimingType {
        match self {
            ArcKind::Data => TimingType::Combinational,
            ArcKind::Enable => TimingType::ThreeStateEnable,
            ArcKind::Disable => TimingType::ThreeStateDisable,
        }
    }

    /// Senses follow from function "c2p" and three_state "c2p_en'": the enable arc is positive
    /// unate (cell_rise is Z to 1) and the disable arc negative unate (cell_rise is 0 to Z).
    pub fn timing_sense(self) -> TimingSense {
        match self {
            ArcKind::Data | ArcKind::Enable => TimingSense::PositiveUnate,
            ArcKind::Disable => TimingSense::NegativeUnate,
        }
    }
}

pub struct Options {
    pub cell: String,
    pub corner: String,
    pub build: PathBuf,
    pub jobs: usize,
}

/// A gate of our own: its name, whether it passed, and the line printed for it.
pub struct Gate {
    pub name: String,
    pub passed: bool,
    pub line: String,
}

pub struct Outcome {
    pub run_id: String,
    pub liberty: PathBuf,
    pub report: PathBuf,
    pub gates: Vec<Gate>,
    pub tally: Tally,
    pub findings: Vec<String>,
}

fn conditions(kit: &Kit, corner: &Corner, thresholds: Thresholds) -> Result<Conditions> {
    let supplies = kit.corner_conditions(corner)?;
    Ok(Conditions {
        corner: corner.name.clone(),
        mos: corner.mos_section().to_string(),
        res: corner.res_section().to_string(),
        vdd: supplies.vdd,
        iovdd: supplies.iovdd,
        temperature: supplies.temperature,
        thresholds,
    })
}

/// What every cache key shares: the library binary, the kit's ngspice files, the measurement source.
fn cache_context(kit: &Kit) -> Result<String> {
    let library = session::library_path()?;
    let binary = fs::read(&library).with_context(|| format!("cannot read {}", library.display()))?;
    let spiceinit = fs::read(kit.spiceinit())?;
    Ok(format!(
        "ngspice {}\nkit {}\nspiceinit {}\nmeasurement {}",
        cache::digest(&binary),
        cache::kit_digest(&kit.models_dir())?,
        cache::digest(&spiceinit),
        cache::digest(characterise::measurement_source().as_bytes()),
    ))
}

fn kit_arc(cell: &Cell, kind: ArcKind) -> Result<&Arc> {
    cell.pin("pad")
        .and_then(|pin| pin.arc(kind.related_pin(), kind.timing_type()))
        .ok_or_else(|| anyhow!("{}: the kit Liberty has no {} arc to take the grid from", cell.name, kind.name()))
}

fn kit_table<'a>(arc: &'a Arc, name: &str) -> Result<&'a Table> {
    arc.table(name).ok_or_else(|| anyhow!("kit arc from {} has no {name} table", arc.related_pin))
}

/// Settling time given to each edge: the ramp, then three times the slowest delay plus
/// transition that the kit's table expects near this point, then a nanosecond. A disable
/// edge ends with the driver's current, so only the kit's delay counts there.
fn window(kind: ArcKind, kit_arc: &Arc, slew: f64, load: f64, ramp: f64) -> Result<f64> {
    let mut slowest: f64 = 0.0;
    for (delay, transition) in [("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")] {
        let mut expected = kit_table(kit_arc, delay)?.interpolate(slew, load)?;
        if kind != ArcKind::Disable {
            expected += kit_table(kit_arc, transition)?.interpolate(slew, load)?;
        }
        slowest = slowest.max(expected);
    }
    Ok(ramp + 3.0 * slowest * 1e-9 + 1e-9)
}

/// The jobs of one grid point, whose figures together give the point's four table entries.
/// An enable edge needs its own deck, because the pad starts at the other rail by `.ic`.
#[allow(clippy::too_many_arguments)]
fn point_jobs(kind: ArcKind, label: String, decks: &[String], conditions: &Conditions, slew: f64, load: f64, window: f64, pull: f64) -> Vec<Job> {
    match kind {
        ArcKind::Data => vec![characterise::data_job(label, &decks[0], conditions, slew, load, window)],
        ArcKind::Enable => vec![
            characterise::enable_job(label.clone(), &decks[0], conditions, Edge::Rise, slew, load, window),
            characterise::enable_job(label, &decks[1], conditions, Edge::Fall, slew, load, window),
        ],
        ArcKind::Disable => vec![characterise::disable_job(label, &decks[0], conditions, slew, load, window, pull)],
    }
}

/// Figures of point `index` of a block of jobs with `per_point` jobs each.
fn point_figures(figures: &[Figures], start: usize, per_point: usize, index: usize) -> Figures {
    figures[start + index * per_point..start + (index + 1) * per_point].concat()
}

fn grid_table(index_1: &[f64], index_2: &[f64], figures: &[Figures], name: &str, scale: f64) -> Result<Table> {
    let mut values = Vec::new();
    for row in 0..index_1.len() {
        let mut line = Vec::new();
        for column in 0..index_2.len() {
            line.push(figure(&figures[row * index_2.len() + column], name)? * scale);
        }
        values.push(line);
    }
    let table = Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values };
    table.validate()?;
    Ok(table)
}

/// Tables of one arc, in TABLES order, in ns.
struct ArcTables {
    kind: ArcKind,
    tables: Vec<(&'static str, Table)>,
}

impl ArcTables {
    fn table(&self, name: &str) -> Option<Table> {
        self.tables.iter().find(|(table, _)| *table == name).map(|(_, table)| table.clone())
    }
}

pub fn run(options: &Options) -> Result<Outcome> {
    let kit = Kit::locate()?;
    let corner = Corner::parse(&options.corner)?;
    let pad: Pad = kit.pad(&options.cell)?;
    let cell_name = pad.name.clone();

    // KIT
    let kit_library = liberty::read::read_library(&kit.io_liberty(&corner))?;
    let header = kit_library.header()?;
    let kit_cell = kit_library.cell(&cell_name)?;
    let thresholds = Thresholds::from_header(&header);
    let conditions = conditions(&kit, &corner, thresholds)?;
    let lef_path = kit.io_lef();
    let area = lef::macro_area(&fs::read_to_string(&lef_path)?, &lef_path, &cell_name)?;
    let kit_pad = kit_cell.pin("pad").ok_or_else(|| anyhow!("{cell_name}: the kit Liberty has no pad pin"))?;
    let drive = kit_pad.drive_current.ok_or_else(|| anyhow!("{cell_name}: the kit Liberty gives the pad no drive_current"))?;
    let pull = characterise::DISABLE_PULL_SHARE * drive * 1e-3;

    // NETLIST
    let diodes_path = kit.models_dir().join("diodes.lib");
    let diodes_copy = diodes::nonbv_copy(&fs::read_to_string(&diodes_path)?, &diodes_path)?;
    let spice_path = kit.io_spice();
    let text = netlist::rewrite(&fs::read_to_string(&spice_path)?, &spice_path, &diodes_copy, &cell_name)?;
    let netlist_name = NetlistName::Fresh { corner: corner.name.clone() };
    // kept relative to the project root, so that the decks, cache keys and run id do not depend on the clone's folder
    let netlist_path = netlist::write_netlist(&options.build, &netlist_name, &cell_name, &text)?;

    // JOBS
    let mut jobs: Vec<Job> = Vec::new();
    let mut grids = Vec::new();
    for kind in ArcKind::ALL {
        let kit_arc = kit_arc(&kit_cell, kind)?;
        let grid = kit_table(kit_arc, "cell_rise")?;
        for name in TABLES {
            let table = kit_table(kit_arc, name)?;
            if table.index_1 != grid.index_1 || table.index_2 != grid.index_2 {
                bail!("{cell_name}: kit {name} table of the {} arc has other indices than cell_rise", kind.name());
            }
        }
        let decks = match kind {
            ArcKind::Data => vec![characterise::data_deck(&conditions, &cell_name, &pad.ports, &netlist_path)?],
            ArcKind::Enable => vec![
                characterise::enable_deck(&conditions, &cell_name, &pad.ports, &netlist_path, Edge::Rise)?,
                characterise::enable_deck(&conditions, &cell_name, &pad.ports, &netlist_path, Edge::Fall)?,
            ],
            ArcKind::Disable => vec![characterise::disable_deck(&conditions, &cell_name, &pad.ports, &netlist_path)?],
        };
        let span = thresholds.slew_span(Edge::Rise);
        let unseen_points = unseen::points(&grid.index_1, &grid.index_2, UNSEEN_POINTS, unseen::SEED)?;
        let start = jobs.len();
        for slew in &grid.index_1 {
            for load in &grid.index_2 {
                let window = window(kind, kit_arc, *slew, *load, slew * 1e-9 / span)?;
                jobs.extend(point_jobs(kind, format!("{}-{slew}ns-{load}pF", kind.name()), &decks, &conditions, *slew, *load, window, pull));
            }
        }
        for (slew, load) in &unseen_points {
            let window = window(kind, kit_arc, *slew, *load, slew * 1e-9 / span)?;
            jobs.extend(point_jobs(kind, format!("{}-unseen-{slew:.4}ns-{load:.4}pF", kind.name()), &decks, &conditions, *slew, *load, window, pull));
        }
        grids.push((kind, grid.index_1.clone(), grid.index_2.clone(), start, unseen_points, decks));
    }
    let capacitance_start = jobs.len();
    let capacitance_pins = [CORE_PINS[0], CORE_PINS[1], "pad"];
    for pin in capacitance_pins {
        let (charge, small_signal) = characterise::capacitance_jobs(&conditions, &cell_name, &pad.ports, &netlist_path, pin)?;
        jobs.push(charge);
        jobs.push(small_signal);
    }
    let logic_index = jobs.len();
    jobs.push(characterise::logic_job(&conditions, &cell_name, &pad.ports, &netlist_path)?);

    // SIMULATION
    let cache = Cache::new(&options.build.join("cache"), cache_context(&kit)?)?;
    let pool = Pool::new(&options.build.join("run"), &kit.spiceinit(), options.jobs, cache)?;
    let mut tally = Tally::default();
    let title = format!("{cell_name} {}", corner.name);
    let started = std::time::Instant::now();
    let figures = pool.run(&jobs, &conditions, &title, &mut tally)?;

    // TABLES
    let mut arcs = Vec::new();
    for (kind, index_1, index_2, start, _, _) in &grids {
        let count = index_1.len() * index_2.len();
        let per_point = if *kind == ArcKind::Enable { 2 } else { 1 };
        let points: Vec<Figures> = (0..count).map(|index| point_figures(&figures, *start, per_point, index)).collect();
        let mut tables = Vec::new();
        for name in TABLES {
            tables.push((name, grid_table(index_1, index_2, &points, name, 1e9)?));
        }
        arcs.push(ArcTables { kind: *kind, tables });
    }

    // DISABLE CROSS-CHECK
    // The second route halves the pull current. With the pad held, the output devices work in
    // their linear region, where the share of the held current set by the gate does not depend
    // on the drain voltage, so both routes reach 10% of their own held current at nearly the same time.
    let disable = arcs.iter().find(|arc| arc.kind == ArcKind::Disable).unwrap();
    let (_, index_1, index_2, _, _, disable_decks) = grids.iter().find(|grid| grid.0 == ArcKind::Disable).unwrap();
    let disable_deck = &disable_decks[0];
    let (rise, fall) = (disable.table("cell_rise").unwrap(), disable.table("cell_fall").unwrap());
    let widest = gates::widest_gap(&rise, &fall)?;
    let (slew, load) = (index_1[widest.0], index_2[widest.1]);
    let kit_disable = kit_arc(&kit_cell, ArcKind::Disable)?;
    let window = window(ArcKind::Disable, kit_disable, slew, load, slew * 1e-9 / thresholds.slew_span(Edge::Rise))?;
    let second_job = characterise::disable_job(format!("disable-half-pull-{slew}ns-{load}pF"), disable_deck, &conditions, slew, load, window, 0.5 * pull);
    let second = pool.run(std::slice::from_ref(&second_job), &conditions, "disable cross-check", &mut tally)?.remove(0);
    let wall = started.elapsed().as_secs_f64();

    let mut keys = Vec::new();
    for job in jobs.iter().chain(std::iter::once(&second_job)) {
        keys.push(pool.key(job, &conditions)?);
    }
    let run_id = cache::digest(keys.join("\n").as_bytes())[..12].to_string();

    let mut checks = Vec::new();
    let mut report = String::new();
    writeln!(report, "ecpadwear unit report: {cell_name} at {}, run {run_id}", corner.name)?;
    writeln!(report, "netlist {}", netlist_path.display())?;
    writeln!(report, "conditions: vdd {} V, iovdd {} V, {} C, sections {} {}", conditions.vdd, conditions.iovdd, conditions.temperature, conditions.mos, conditions.res)?;
    writeln!(report, "disable pull current {:.2} mA ({}% of drive_current {drive} mA)", pull * 1e3, 100.0 * characterise::DISABLE_PULL_SHARE)?;
    writeln!(report, "jobs {} (simulated {}, from cache {}), analyses {}, ngspice {:.1} s of {:.1} s wall on {} workers",
        jobs.len() + 1, tally.simulated, tally.cached, tally.analyses, tally.solve_seconds, wall, options.jobs)?;

    // KIT COMPARISON
    writeln!(report, "\n## Kit comparison (signed error of ours against the kit, same indices)")?;
    let mut all_errors = Vec::new();
    let mut findings = Vec::new();
    for arc in &arcs {
        let kit_arc = kit_arc(&kit_cell, arc.kind)?;
        for (class, names) in [("delay", ["cell_rise", "cell_fall"]), ("transition", ["rise_transition", "fall_transition"])] {
            if arc.kind == ArcKind::Disable && class == "transition" {
                // the kit's disable transition tables repeat its delay tables, so they are no transition
                for name in names {
                    if kit_table(kit_arc, name)?.values == kit_table(kit_arc, if name == "rise_transition" { "cell_rise" } else { "cell_fall" })?.values {
                        findings.push(format!("kit {} arc: {name} repeats the delay table entry for entry, so it is not compared", arc.kind.name()));
                    } else {
                        findings.push(format!("kit {} arc: {name} differs from the delay table but is defined otherwise than ours, so it is not compared", arc.kind.name()));
                    }
                }
                continue;
            }
            let mut errors = Vec::new();
            for name in names {
                let table = arc.table(name).unwrap();
                let found = audit::relative_errors(&table, kit_table(kit_arc, name)?)?;
                let (index, value) = audit::worst(&found)?;
                let median = 100.0 * audit::median_abs(&found)?;
                writeln!(report, "{} {name}: median |error| {median:.1}%, worst {:+.1}% at [{}][{}]", arc.kind.name(), 100.0 * value,
                    index / table.index_2.len(), index % table.index_2.len())?;
                if !audit::within_limit(median, KIT_MEDIAN_LIMIT_PCT) {
                    findings.push(format!("kit {} arc {name}: median |error| {median:.1}% against our runs, beyond the {KIT_MEDIAN_LIMIT_PCT}% gate (worst {:+.1}%)", arc.kind.name(), 100.0 * value));
                }
                errors.extend(found);
            }
            writeln!(report, "histogram of {} {class} errors (%):\n{}", arc.kind.name(), audit::histogram(&errors))?;
            all_errors.extend(errors);
        }
    }
    let median = 100.0 * audit::median_abs(&all_errors)?;
    checks.push(Gate {
        name: "kit_median".into(),
        passed: audit::within_limit(median, KIT_MEDIAN_LIMIT_PCT),
        line: format!("kit median |error| of {} delay and transition entries {median:.1}% (limit {KIT_MEDIAN_LIMIT_PCT}%)", all_errors.len()),
    });

    // UNSEEN POINTS
    writeln!(report, "\n## Unseen points (seed {}, bound {}% or {} ps)", unseen::SEED, unseen::LIMIT_PCT, unseen::LIMIT_SECONDS * 1e12)?;
    let mut missed_arcs = Vec::new();
    for (arc, (_, index_1, index_2, start, points, _)) in arcs.iter().zip(&grids) {
        let mut comparisons = Vec::new();
        let per_point = if arc.kind == ArcKind::Enable { 2 } else { 1 };
        let first_unseen = start + index_1.len() * index_2.len() * per_point;
        for (point, (slew, load)) in points.iter().enumerate() {
            let measured = &point_figures(&figures, first_unseen, per_point, point);
            for (name, table) in &arc.tables {
                comparisons.push(Comparison {
                    table: format!("{} {name}", arc.kind.name()),
                    slew: *slew,
                    load: *load,
                    simulated: figure(measured, name)?,
                    interpolated: table.interpolate(*slew, *load)? * 1e-9,
                });
            }
        }
        for comparison in &comparisons {
            writeln!(report, "{:<24} {:>7.4} ns {:>7.4} pF  ngspice {:>8.2} ps  table {:>8.2} ps  {:+.2}%",
                comparison.table, comparison.slew, comparison.load, comparison.simulated * 1e12, comparison.interpolated * 1e12, comparison.error_pct())?;
        }
        for (name, _) in &arc.tables {
            let table = format!("{} {name}", arc.kind.name());
            let worst = unseen::worst(&comparisons, &table)?;
            let passed = comparisons.iter().filter(|comparison| comparison.table == table).all(Comparison::passes);
            if !passed {
                missed_arcs.push(arc.kind);
            }
            checks.push(Gate {
                name: format!("unseen:{}:{name}", arc.kind.name()),
                passed,
                line: format!("unseen worst {table}: {:+.2}% ({:+.2} ps) at {:.4} ns, {:.4} pF", worst.error_pct(), worst.error() * 1e12, worst.slew, worst.load),
            });
        }
    }

    // DISABLE CROSS-CHECK GATE
    writeln!(report, "\n## Disable cross-check at {slew} ns, {load} pF (pull {:.2} mA against {:.2} mA)", pull * 1e3, 0.5 * pull * 1e3)?;
    let gap = (rise.values[widest.0][widest.1] - fall.values[widest.0][widest.1]).abs();
    let mut cross_ok = true;
    let mut cross_lines = Vec::new();
    for (name, edge) in [("cell_fall", "1 to Z"), ("cell_rise", "0 to Z")] {
        let table = disable.table(name).unwrap().values[widest.0][widest.1];
        let other = figure(&second, name)? * 1e9;
        let (ok, bound) = gates::cross_check(table, other, gap)?;
        cross_ok &= ok;
        let line = format!("{edge}: {:.1} ps by the table, {:.1} ps at half the pull, {:+.1} ps apart (bound {:.1} ps, the smaller of 25% and half the {:.1} ps gap)",
            table * 1e3, other * 1e3, (other - table) * 1e3, bound * 1e3, gap * 1e3);
        writeln!(report, "{line}")?;
        cross_lines.push(line);
    }
    if !cross_ok {
        missed_arcs.push(ArcKind::Disable);
    }
    checks.push(Gate { name: "disable_cross_check".into(), passed: cross_ok, line: format!("disable cross-check: {}", cross_lines.join("; ")) });

    // CAPACITANCE
    writeln!(report, "\n## Pin capacitance (charge over swing against the AC integral)")?;
    let mut capacitance = Vec::new();
    for (number, pin) in capacitance_pins.iter().enumerate() {
        let charge = &figures[capacitance_start + 2 * number];
        let small_signal = figure(&figures[capacitance_start + 2 * number + 1], "capacitance")?;
        let rise = figure(charge, "rise_capacitance")?;
        let fall = figure(charge, "fall_capacitance")?;
        let bound = if *pin == "pad" { PAD_CAPACITANCE_BOUND_FF } else { CORE_CAPACITANCE_BOUND_FF };
        let (passed, difference) = gates::capacitance(rise, fall, small_signal, bound)?;
        let line = format!("{pin} capacitance: charge {:.2}/{:.2} fF against AC {:.2} fF, {difference:.2} fF apart (bound {bound} fF)", rise * 1e15, fall * 1e15, small_signal * 1e15);
        writeln!(report, "{line}")?;
        checks.push(Gate { name: format!("capacitance:{pin}"), passed, line });
        if let Some((kit_rise, kit_fall)) = kit_cell.pin(pin).and_then(|kit_pin| kit_pin.capacitance) {
            let error = ((kit_rise + kit_fall) / 2.0 - (rise + fall) / 2.0 * 1e12) / ((rise + fall) / 2.0 * 1e12);
            writeln!(report, "{pin} kit capacitance {:.2}/{:.2} fF, {:+.1}% against ours", kit_rise * 1e3, kit_fall * 1e3, 100.0 * error)?;
            if error.abs() > KIT_MEDIAN_LIMIT_PCT / 100.0 {
                let condition = if *pin == "pad" { ", taken with the driver off" } else { "" };
                findings.push(format!("kit {pin} capacitance {:.2}/{:.2} fF is {:+.1}% against our {:.2}/{:.2} fF{condition}", kit_rise * 1e3, kit_fall * 1e3, 100.0 * error, rise * 1e15, fall * 1e15));
            }
        }
        // a capacitance that misses its bound is left out of the Liberty
        if passed {
            capacitance.push((pin.to_string(), rise * 1e12, fall * 1e12));
        }
    }

    // LOGIC
    let levels = &figures[logic_index];
    let iovdd = conditions.iovdd;
    let mut logic_lines = Vec::new();
    let mut logic_ok = true;
    for (name, data, enable, pull_up) in characterise::LOGIC_POINTS {
        let value = figure(levels, name)?;
        let ok = gates::level_matches(value, iovdd, gates::pad_expected_high(data > 0.5, enable > 0.5, pull_up));
        logic_ok &= ok;
        logic_lines.push(format!("{name} pad {value:.3} V"));
    }
    writeln!(report, "\n## Function and three-state\n{}", logic_lines.join("\n"))?;
    checks.push(Gate {
        name: "logic".into(),
        passed: logic_ok,
        line: format!("pad follows c2p when c2p_en is high and floats when it is low: {}", logic_lines.join(", ")),
    });

    // LIBERTY
    let median_missed = checks.iter().any(|gate| gate.name == "kit_median" && !gate.passed);
    let logic_missed = !logic_ok;
    let keep: Vec<&ArcTables> = arcs
        .iter()
        .filter(|arc| !(median_missed || logic_missed || missed_arcs.contains(&arc.kind)))
        .collect();
    let cell = our_cell(&kit_cell, area, &keep, &capacitance, &arcs[0].tables[0].1)?;
    let library = Library {
        header: liberty::Header { name: format!("ecpadwear_{}", header.name), ..header.clone() },
        comment: format!(
            "Generated by ecpadwear {} from its own ngspice runs, run {run_id}.\n{cell_name} at {}, netlist {}/{cell_name}.sp.\nNo table is taken from the kit; the kit Liberty gives the header, pin names and grid indices.",
            env!("CARGO_PKG_VERSION"), corner.name, netlist_name.folder()),
        cells: vec![cell],
    };
    liberty::write::check(&library)?;
    let liberty_path = options.build.join("lib").join(netlist_name.folder()).join(format!("{cell_name}.lib"));
    fs::create_dir_all(liberty_path.parent().unwrap())?;
    fs::write(&liberty_path, liberty::write::write(&library))?;

    writeln!(report, "\n## Findings on the kit Liberty")?;
    for finding in &findings {
        writeln!(report, "- {finding}")?;
    }
    writeln!(report, "\n## Gates")?;
    for gate in &checks {
        writeln!(report, "{} {}", if gate.passed { "PASS" } else { "MISS" }, gate.line)?;
    }
    for arc in &arcs {
        if !keep.iter().any(|kept| kept.kind == arc.kind) {
            writeln!(report, "left out of the Liberty: {} arc of {cell_name} at {}", arc.kind.name(), corner.name)?;
        }
    }
    for pin in capacitance_pins {
        if !capacitance.iter().any(|(name, _, _)| name == pin) {
            writeln!(report, "left out of the Liberty: {pin} capacitance of {cell_name} at {}", corner.name)?;
        }
    }
    let report_path = options.build.join("reports").join(netlist_name.folder()).join(format!("{cell_name}.txt"));
    fs::create_dir_all(report_path.parent().unwrap())?;
    fs::write(&report_path, &report)?;

    Ok(Outcome { run_id, liberty: liberty_path, report: report_path, gates: checks, tally, findings })
}

/// Our cell: the kit's pins, with the function and three-state condition checked by the logic run,
/// and only our own tables and capacitances.
fn our_cell(kit_cell: &Cell, area: f64, arcs: &[&ArcTables], capacitance: &[(String, f64, f64)], grid: &Table) -> Result<Cell> {
    let mut pins = Vec::new();
    for kit_pin in &kit_cell.pins {
        let mut pin = Pin { arcs: Vec::new(), capacitance: None, max_transition: None, max_capacitance: None, ..kit_pin.clone() };
        let measured = capacitance.iter().find(|(name, _, _)| *name == kit_pin.name).map(|(_, rise, fall)| (*rise, *fall));
        match kit_pin.name.as_str() {
            "pad" => {
                // these are the function and condition that the logic run checks in the netlist
                if pin.function.as_deref() != Some("c2p") || pin.three_state.as_deref() != Some("c2p_en'") {
                    bail!("{}: pad has function {:?} and three_state {:?}, the logic run checks c2p and c2p_en'", kit_cell.name, pin.function, pin.three_state);
                }
                pin.max_capacitance = Some(grid.index_2[grid.index_2.len() - 1]);
                pin.capacitance = measured;
                for arc in arcs {
                    pin.arcs.push(Arc {
                        related_pin: arc.kind.related_pin().into(),
                        timing_type: arc.kind.timing_type(),
                        timing_sense: arc.kind.timing_sense(),
                        cell_rise: arc.table("cell_rise"),
                        cell_fall: arc.table("cell_fall"),
                        rise_transition: arc.table("rise_transition"),
                        fall_transition: arc.table("fall_transition"),
                    });
                }
            }
            "c2p" | "c2p_en" => {
                pin.capacitance = measured;
                pin.max_transition = Some(grid.index_1[grid.index_1.len() - 1]);
                pin.direction = Direction::Input;
            }
            other => bail!("{}: pin {other} is not characterised yet", kit_cell.name),
        }
        pins.push(pin);
    }
    Ok(Cell { name: kit_cell.name.clone(), area, pg_pins: kit_cell.pg_pins.clone(), pins })
}

pub fn summary(outcome: &Outcome) -> String {
    let mut text = String::new();
    for gate in &outcome.gates {
        let _ = writeln!(text, "{} {}", if gate.passed { "PASS" } else { "MISS" }, gate.line);
    }
    for finding in &outcome.findings {
        let _ = writeln!(text, "finding: {finding}");
    }
    let _ = writeln!(text, "run {}: Liberty {}, report {}", outcome.run_id, outcome.liberty.display(), outcome.report.display());
    text
}

pub fn default_build() -> PathBuf {
    Path::new("build").to_path_buf()
}
