use crate::audit;
use crate::cache::{self, Cache};
use crate::characterise::{self, Conditions, Figures, Job, Pool, Tally, figure};
use crate::diodes;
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

pub const DATA_TABLES: [&str; 4] = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"];
pub const CORE_PINS: [&str; 2] = ["c2p", "c2p_en"];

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
        cache::digest(characterise::MEASUREMENT_SOURCE.as_bytes()),
    ))
}

fn data_arc(cell: &Cell) -> Result<&Arc> {
    cell.pin("pad")
        .and_then(|pin| pin.arc("c2p", TimingType::Combinational))
        .ok_or_else(|| anyhow!("{}: the kit Liberty has no c2p to pad arc to take the grid from", cell.name))
}

fn kit_table<'a>(arc: &'a Arc, name: &str) -> Result<&'a Table> {
    match name {
        "cell_rise" => arc.cell_rise.as_ref(),
        "cell_fall" => arc.cell_fall.as_ref(),
        "rise_transition" => arc.rise_transition.as_ref(),
        "fall_transition" => arc.fall_transition.as_ref(),
        _ => None,
    }
    .ok_or_else(|| anyhow!("kit arc from {} has no {name} table", arc.related_pin))
}

/// Settling time given to each edge: the ramp, then three times the slowest delay plus
/// transition that the kit's table expects near this point, then a nanosecond.
fn window(kit_arc: &Arc, slew: f64, load: f64, ramp: f64) -> Result<f64> {
    let mut slowest: f64 = 0.0;
    for (delay, transition) in [("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")] {
        let expected = kit_table(kit_arc, delay)?.interpolate(slew, load)? + kit_table(kit_arc, transition)?.interpolate(slew, load)?;
        slowest = slowest.max(expected);
    }
    Ok(ramp + 3.0 * slowest * 1e-9 + 1e-9)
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

pub fn run(options: &Options) -> Result<Outcome> {
    let kit = Kit::locate()?;
    let corner = Corner::parse(&options.corner)?;
    let pad: Pad = kit.pad(&options.cell)?;
    let cell_name = pad.name.clone();

    // KIT
    let kit_library = liberty::read::read_library(&kit.io_liberty(&corner))?;
    let header = kit_library.header()?;
    let kit_cell = kit_library.cell(&cell_name)?;
    let kit_arc = data_arc(&kit_cell)?;
    let thresholds = Thresholds::from_header(&header);
    let conditions = conditions(&kit, &corner, thresholds)?;
    let lef_path = kit.io_lef();
    let area = lef::macro_area(&fs::read_to_string(&lef_path)?, &lef_path, &cell_name)?;

    // NETLIST
    let diodes_path = kit.models_dir().join("diodes.lib");
    let diodes_copy = diodes::nonbv_copy(&fs::read_to_string(&diodes_path)?, &diodes_path)?;
    let spice_path = kit.io_spice();
    let text = netlist::rewrite(&fs::read_to_string(&spice_path)?, &spice_path, &diodes_copy, &cell_name)?;
    let netlist_name = NetlistName::Fresh { corner: corner.name.clone() };
    // kept relative to the project root, so that the decks, cache keys and run id do not depend on the clone's folder
    let netlist_path = netlist::write_netlist(&options.build, &netlist_name, &cell_name, &text)?;

    // JOBS
    let grid = kit_table(kit_arc, "cell_rise")?;
    for name in DATA_TABLES {
        let table = kit_table(kit_arc, name)?;
        if table.index_1 != grid.index_1 || table.index_2 != grid.index_2 {
            bail!("{cell_name}: kit {name} table of c2p to pad has other indices than cell_rise");
        }
    }
    let (index_1, index_2) = (grid.index_1.clone(), grid.index_2.clone());
    let data_deck = characterise::data_deck(&conditions, &cell_name, &pad.ports, &netlist_path)?;
    let span = thresholds.slew_span(Edge::Rise);
    let mut jobs: Vec<Job> = Vec::new();
    for slew in &index_1 {
        for load in &index_2 {
            let window = window(kit_arc, *slew, *load, slew * 1e-9 / span)?;
            jobs.push(characterise::data_job(format!("data-{slew}ns-{load}pF"), &data_deck, &conditions, *slew, *load, window));
        }
    }
    let grid_jobs = jobs.len();
    let unseen_points = unseen::points(&index_1, &index_2, UNSEEN_POINTS, unseen::SEED)?;
    for (slew, load) in &unseen_points {
        let window = window(kit_arc, *slew, *load, slew * 1e-9 / span)?;
        jobs.push(characterise::data_job(format!("unseen-{slew:.4}ns-{load:.4}pF"), &data_deck, &conditions, *slew, *load, window));
    }
    let capacitance_start = jobs.len();
    for pin in CORE_PINS {
        let (charge, small_signal) = characterise::capacitance_jobs(&conditions, &cell_name, &pad.ports, &netlist_path, pin)?;
        jobs.push(charge);
        jobs.push(small_signal);
    }
    jobs.push(characterise::logic_job(&conditions, &cell_name, &pad.ports, &netlist_path)?);

    // SIMULATION
    let cache = Cache::new(&options.build.join("cache"), cache_context(&kit)?)?;
    let pool = Pool::new(&options.build.join("run"), &kit.spiceinit(), options.jobs, cache)?;
    let mut keys = Vec::new();
    for job in &jobs {
        keys.push(pool.key(job, &conditions)?);
    }
    let run_id = cache::digest(keys.join("\n").as_bytes())[..12].to_string();
    let mut tally = Tally::default();
    let title = format!("{cell_name} {}", corner.name);
    let started = std::time::Instant::now();
    let figures = pool.run(&jobs, &conditions, &title, &mut tally)?;
    let wall = started.elapsed().as_secs_f64();

    // TABLES
    let mut ours = Vec::new();
    for name in DATA_TABLES {
        ours.push((name, grid_table(&index_1, &index_2, &figures[..grid_jobs], name, 1e9)?));
    }

    let mut gates = Vec::new();
    let mut report = String::new();
    writeln!(report, "ecpadwear unit report: {cell_name} at {}, run {run_id}", corner.name)?;
    writeln!(report, "netlist {}", netlist_path.display())?;
    writeln!(report, "conditions: vdd {} V, iovdd {} V, {} C, sections {} {}", conditions.vdd, conditions.iovdd, conditions.temperature, conditions.mos, conditions.res)?;
    writeln!(report, "jobs {} (simulated {}, from cache {}), analyses {}, ngspice {:.1} s of {:.1} s wall on {} workers",
        jobs.len(), tally.simulated, tally.cached, tally.analyses, tally.solve_seconds, wall, options.jobs)?;

    // KIT MEDIAN
    writeln!(report, "\n## Kit comparison, c2p to pad (signed error of ours against the kit, same indices)")?;
    let mut all_errors = Vec::new();
    for (class, names) in [("delay", ["cell_rise", "cell_fall"]), ("transition", ["rise_transition", "fall_transition"])] {
        let mut errors = Vec::new();
        for name in names {
            let table = &ours.iter().find(|(table, _)| *table == name).unwrap().1;
            let found = audit::relative_errors(table, kit_table(kit_arc, name)?)?;
            let (index, value) = audit::worst(&found)?;
            writeln!(report, "{name}: median |error| {:.1}%, worst {:+.1}% at [{}][{}]", 100.0 * audit::median_abs(&found)?, 100.0 * value,
                index / index_2.len(), index % index_2.len())?;
            errors.extend(found);
        }
        writeln!(report, "histogram of data-arc {class} errors (%):\n{}", audit::histogram(&errors))?;
        all_errors.extend(errors);
    }
    let median = 100.0 * audit::median_abs(&all_errors)?;
    let passed = audit::within_limit(median, KIT_MEDIAN_LIMIT_PCT);
    gates.push(Gate {
        name: "kit_median".into(),
        passed,
        line: format!("kit median |error| of delays and transitions {median:.1}% (limit {KIT_MEDIAN_LIMIT_PCT}%)"),
    });

    // UNSEEN POINTS
    writeln!(report, "\n## Unseen points (seed {}, bound {}% or {} ps)", unseen::SEED, unseen::LIMIT_PCT, unseen::LIMIT_SECONDS * 1e12)?;
    let mut comparisons = Vec::new();
    for (point, (slew, load)) in unseen_points.iter().enumerate() {
        let measured = &figures[grid_jobs + point];
        for (name, table) in &ours {
            comparisons.push(Comparison {
                table: name.to_string(),
                slew: *slew,
                load: *load,
                simulated: figure(measured, name)?,
                interpolated: table.interpolate(*slew, *load)? * 1e-9,
            });
        }
    }
    for comparison in &comparisons {
        writeln!(report, "{:<16} {:>7.4} ns {:>7.4} pF  ngspice {:>8.2} ps  table {:>8.2} ps  {:+.2}%",
            comparison.table, comparison.slew, comparison.load, comparison.simulated * 1e12, comparison.interpolated * 1e12, comparison.error_pct())?;
    }
    for (name, _) in &ours {
        let worst = unseen::worst(&comparisons, name)?;
        gates.push(Gate {
            name: format!("unseen:{name}"),
            passed: comparisons.iter().filter(|comparison| comparison.table == *name).all(Comparison::passes),
            line: format!("unseen worst {name}: {:+.2}% ({:+.2} ps) at {:.4} ns, {:.4} pF", worst.error_pct(), worst.error() * 1e12, worst.slew, worst.load),
        });
    }

    // CORE CAPACITANCE
    writeln!(report, "\n## Core pin capacitance (charge over swing against the AC integral, bound {CORE_CAPACITANCE_BOUND_FF} fF)")?;
    let mut capacitance = Vec::new();
    for (number, pin) in CORE_PINS.iter().enumerate() {
        let charge = &figures[capacitance_start + 2 * number];
        let small_signal = figure(&figures[capacitance_start + 2 * number + 1], "capacitance")?;
        let rise = figure(charge, "rise_capacitance")?;
        let fall = figure(charge, "fall_capacitance")?;
        let difference = (rise - small_signal).abs().max((fall - small_signal).abs()) * 1e15;
        writeln!(report, "{pin}: rise {:.2} fF, fall {:.2} fF, AC {:.2} fF, largest difference {difference:.2} fF", rise * 1e15, fall * 1e15, small_signal * 1e15)?;
        gates.push(Gate {
            name: format!("capacitance:{pin}"),
            passed: difference <= CORE_CAPACITANCE_BOUND_FF,
            line: format!("{pin} capacitance: charge {:.2}/{:.2} fF against AC {:.2} fF, {difference:.2} fF apart (bound {CORE_CAPACITANCE_BOUND_FF} fF)", rise * 1e15, fall * 1e15, small_signal * 1e15),
        });
        capacitance.push((pin.to_string(), rise * 1e12, fall * 1e12));
    }

    // LOGIC
    let levels = &figures[jobs.len() - 1];
    let iovdd = conditions.iovdd;
    let mut logic_lines = Vec::new();
    let mut logic_ok = true;
    for (name, data, enable, pull_up) in characterise::LOGIC_POINTS {
        let value = figure(levels, name)?;
        // driven: pad follows c2p against the pull; off: pad follows the pull
        let expected_high = if enable > 0.5 { data > 0.5 } else { pull_up };
        let ok = if expected_high { value > 0.9 * iovdd } else { value < 0.1 * iovdd };
        logic_ok &= ok;
        logic_lines.push(format!("{name} pad {value:.3} V"));
    }
    writeln!(report, "\n## Function and three-state\n{}", logic_lines.join("\n"))?;
    gates.push(Gate {
        name: "logic".into(),
        passed: logic_ok,
        line: format!("pad follows c2p when c2p_en is high and floats when it is low: {}", logic_lines.join(", ")),
    });

    // LIBERTY
    let missed: Vec<&Gate> = gates.iter().filter(|gate| !gate.passed).collect();
    let data_missed = missed.iter().any(|gate| gate.name.starts_with("unseen") || gate.name == "kit_median");
    let logic_missed = missed.iter().any(|gate| gate.name == "logic");
    let cell = our_cell(&kit_cell, area, &ours, &capacitance, &index_1, &index_2, data_missed || logic_missed)?;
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

    writeln!(report, "\n## Gates")?;
    for gate in &gates {
        writeln!(report, "{} {}", if gate.passed { "PASS" } else { "MISS" }, gate.line)?;
    }
    if data_missed {
        writeln!(report, "left out of the Liberty: c2p to pad of {cell_name} at {}", corner.name)?;
    }
    let report_path = options.build.join("reports").join(netlist_name.folder()).join(format!("{cell_name}.txt"));
    fs::create_dir_all(report_path.parent().unwrap())?;
    fs::write(&report_path, &report)?;

    Ok(Outcome { run_id, liberty: liberty_path, report: report_path, gates, tally })
}

/// Our cell: the kit's pins and senses, checked by the logic run, with only our own tables and capacitances.
fn our_cell(
    kit_cell: &Cell,
    area: f64,
    ours: &[(&str, Table)],
    capacitance: &[(String, f64, f64)],
    index_1: &[f64],
    index_2: &[f64],
    leave_out_data: bool,
) -> Result<Cell> {
    let table = |name: &str| ours.iter().find(|(table, _)| *table == name).map(|(_, table)| table.clone());
    let mut pins = Vec::new();
    for kit_pin in &kit_cell.pins {
        let mut pin = Pin { arcs: Vec::new(), capacitance: None, max_transition: None, max_capacitance: None, ..kit_pin.clone() };
        match kit_pin.name.as_str() {
            "pad" => {
                // these are the function and condition that the logic run checks in the netlist
                if pin.function.as_deref() != Some("c2p") || pin.three_state.as_deref() != Some("c2p_en'") {
                    bail!("{}: pad has function {:?} and three_state {:?}, the logic run checks c2p and c2p_en'", kit_cell.name, pin.function, pin.three_state);
                }
                pin.max_capacitance = Some(index_2[index_2.len() - 1]);
                if !leave_out_data {
                    pin.arcs.push(Arc {
                        related_pin: "c2p".into(),
                        timing_type: TimingType::Combinational,
                        timing_sense: TimingSense::PositiveUnate,
                        cell_rise: table("cell_rise"),
                        cell_fall: table("cell_fall"),
                        rise_transition: table("rise_transition"),
                        fall_transition: table("fall_transition"),
                    });
                }
            }
            "c2p" | "c2p_en" => {
                let (_, rise, fall) = capacitance
                    .iter()
                    .find(|(name, _, _)| *name == kit_pin.name)
                    .ok_or_else(|| anyhow!("no capacitance measured for {}", kit_pin.name))?;
                pin.capacitance = Some((*rise, *fall));
                pin.max_transition = Some(index_1[index_1.len() - 1]);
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
    let _ = writeln!(text, "run {}: Liberty {}, report {}", outcome.run_id, outcome.liberty.display(), outcome.report.display());
    text
}

pub fn default_build() -> PathBuf {
    Path::new("build").to_path_buf()
}
