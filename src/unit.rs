use crate::arcs::capacitance::Capacitance;
use crate::arcs::data::Data;
use crate::arcs::disable::Disable;
use crate::arcs::enable::Enable;
use crate::arcs::pad_to_core::PadToCore;
use crate::arcs::{Gate, KIT_MEDIAN_LIMIT_PCT, Step, Unit, logic};
use crate::cache::{self, Cache};
use crate::cell;
use crate::compare;
use crate::conditions::{Conditions, Thresholds};
use crate::diodes;
use crate::job;
use crate::kit::{Corner, Kit, Pad, PadKind};
use crate::lef;
use crate::liberty::{self, Library};
use crate::netlist::{self, NetlistName};
use crate::pool::{Pool, Run, Tally};
use crate::session;
use anyhow::{Context, Result, anyhow, bail};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

pub struct Options {
    pub cell: String,
    pub corner: String,
    /// a temperature (C) in place of the corner's own
    pub temperature: Option<f64>,
    pub build: PathBuf,
    pub jobs: usize,
}

pub struct Outcome {
    pub run_id: String,
    pub liberty: PathBuf,
    pub report: PathBuf,
    pub gates: Vec<Gate>,
    pub tally: Tally,
    pub findings: Vec<String>,
    pub kit_median_pct: f64,
    /// every kit entry compared, beside ours
    pub kit_entries: Vec<compare::KitEntry>,
    /// (pin, rise, fall) in pF, as written to the Liberty
    pub capacitance: Vec<(String, f64, f64)>,
    pub function: logic::Function,
    pub left_out: Vec<String>,
    /// the unseen-point comparison nearest its bound: table, error in percent and ps, share of the bound
    pub worst_unseen: Option<(String, f64, f64, f64)>,
    /// every direct run at an unseen point
    pub unseen_points: Vec<crate::arcs::UnseenPoint>,
    /// on the aged grid: the fill gate's point nearest its bound, as (arc and table, share), over
    /// the arcs written from the fill (an arc run again on the full grid fills nothing)
    pub worst_fill: Option<(String, f64)>,
    /// arcs run otherwise than planned (the disable arc at every load)
    pub notes: Vec<String>,
}

/// The electrical conditions of a kit corner, from its Liberty header.
pub fn conditions(kit: &Kit, corner: &Corner, thresholds: Thresholds) -> Result<Conditions> {
    let supplies = kit.corner_conditions(corner)?;
    Ok(Conditions {
        corner: corner.name.clone(),
        mos: corner.mos_section().to_string(),
        res: corner.res_section().to_string(),
        vdd: supplies.vdd,
        iovdd: supplies.iovdd,
        temperature: supplies.temperature,
        thresholds,
        time_step: None,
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
        cache::digest(job::measurement_source().as_bytes()),
    ))
}

/// What a unit is made from: the kit's files for the cell and corner, and the netlist we write.
pub struct Setting {
    pub kit: Kit,
    pub corner: Corner,
    pub pad: Pad,
    pub header: liberty::Header,
    pub kit_cell: liberty::Cell,
    pub conditions: Conditions,
    pub area: f64,
    pub netlist_name: NetlistName,
    pub netlist_path: PathBuf,
    /// set for an aged unit
    pub aged: Option<Aged>,
}

/// What makes a unit an aged one: its stress point, and the unit below it.
#[derive(Clone)]
pub struct Aged {
    pub point: crate::point::Point,
    /// the point and its files as the Liberty comment names them (path, SHA-256)
    pub source: String,
    /// what the Liberty comment must say of a dose or a combined point
    pub notes: String,
    /// the cell measured at the level below (the fresh unit for the first level run), whose tables size the windows
    pub reference: liberty::Cell,
    pub reference_name: String,
    /// the fresh unit's cell, whose tables fill the aged grid, its run and its report
    pub fresh: liberty::Cell,
    pub fresh_run: String,
    pub fresh_report: PathBuf,
    pub grid: crate::fill::AgedGrid,
}

impl Setting {
    pub fn read(options: &Options) -> Result<Setting> {
        let kit = Kit::locate()?;
        let corner = Corner::parse(&options.corner)?;
        let pad: Pad = kit.pad(&options.cell)?;

        // KIT
        let kit_library = liberty::read::read_library(&kit.io_liberty(&corner))?;
        let header = kit_library.header()?;
        let kit_cell = kit_library.cell(&pad.name)?;
        let mut conditions = conditions(&kit, &corner, Thresholds::from_header(&header))?;
        if let Some(temperature) = options.temperature {
            if !temperature.is_finite() {
                bail!("temperature {temperature} is not a number of degrees C");
            }
            conditions.temperature = temperature;
            conditions.corner = crate::conditions::corner_at(&corner.name, temperature);
        }
        let lef_path = kit.io_lef();
        let area = lef::macro_area(&fs::read_to_string(&lef_path)?, &lef_path, &pad.name)?;

        // NETLIST
        let diodes_path = kit.models_dir().join("diodes.lib");
        let diode_substitute = diodes::antenna_substitute(&fs::read_to_string(&diodes_path)?, &diodes_path)?;
        let spice_path = kit.io_spice();
        let text = netlist::rewrite(&fs::read_to_string(&spice_path)?, &spice_path, &diode_substitute, &pad.name)?;
        let netlist_name = NetlistName::Fresh { corner: conditions.corner.clone() };
        // kept relative to the project root, so that the decks, cache keys and run id do not depend on the clone's folder
        let netlist_path = netlist::write_netlist(&options.build, &netlist_name, &pad.name, &text)?;
        Ok(Setting { kit, corner, pad, header, kit_cell, conditions, area, netlist_name, netlist_path, aged: None })
    }

    /// The same cell at a stress point: the aged netlist is written under the point's folder,
    /// and the unit is named after it.
    pub fn at_point(&self, build: &Path, netlist_name: NetlistName, text: &str, aged: Option<Aged>) -> Result<Setting> {
        let netlist_path = netlist::write_netlist(build, &netlist_name, &self.pad.name, text)?;
        let mut conditions = self.conditions.clone();
        conditions.corner = netlist_name.folder();
        Ok(Setting {
            kit: self.kit.clone(),
            corner: self.corner.clone(),
            pad: self.pad.clone(),
            header: self.header.clone(),
            kit_cell: self.kit_cell.clone(),
            conditions,
            area: self.area,
            netlist_name,
            netlist_path,
            aged,
        })
    }

    /// The unit under the given conditions, which may differ from the corner's in the time step only.
    pub fn unit<'a>(&'a self, conditions: &'a Conditions) -> Unit<'a> {
        Unit {
            cell: &self.pad.name,
            kind: self.pad.kind,
            ports: &self.pad.ports,
            kit_cell: &self.kit_cell,
            conditions,
            netlist: &self.netlist_path,
            reference: self.aged.as_ref().map(|aged| &aged.reference),
            fill_from: self.aged.as_ref().filter(|aged| aged.grid == crate::fill::AgedGrid::Subset).map(|aged| &aged.fresh),
        }
    }

    pub fn pool(&self, options: &Options) -> Result<Pool> {
        pool(&self.kit, options)
    }
}

/// The workers and cache of a build folder. A process opens one pool only, because a worker's
/// library copy stays loaded once opened and a second pool would load the same copy again.
pub fn pool(kit: &Kit, options: &Options) -> Result<Pool> {
    let cache = Cache::new(&options.build.join("cache"), cache_context(kit)?)?;
    Pool::new(&options.build.join("run"), &kit.spiceinit(), options.jobs, cache)
}

pub fn run(options: &Options) -> Result<Outcome> {
    let setting = Setting::read(options)?;
    let pool = setting.pool(options)?;
    run_in(&setting, &pool, options)
}

/// A unit in a pool that the caller opened.
pub fn run_in(setting: &Setting, pool: &Pool, options: &Options) -> Result<Outcome> {
    let Setting { corner, pad, header, kit_cell, conditions, area, netlist_name, netlist_path, aged, .. } = setting;
    let area = *area;
    let cell_name = pad.name.clone();
    let unit = setting.unit(conditions);
    let mut run = Run::new(pool, conditions);
    let started = std::time::Instant::now();

    // FUNCTION
    // The logic run comes first, because the pad to p2c arc takes its sense from it.
    let logic_figures = run.jobs(&[logic::job(&unit)?], &format!("{cell_name} logic"))?;
    let (logic_part, function) = logic::finish(&unit, &logic_figures[0])?;

    // ARCS AND PINS
    let mut steps: Vec<Box<dyn Step>> = vec![Box::new(Data::default()), Box::new(Enable::default()), Box::new(Disable::default())];
    if pad.kind == PadKind::InOut {
        let sense = function.p2c_sense.ok_or_else(|| anyhow!("{cell_name}: p2c neither follows nor inverts the pad in the logic run, so the pad to p2c arc has no sense"))?;
        steps.push(Box::new(PadToCore::new(sense)?));
    }
    steps.push(Box::new(Capacitance));
    let mut jobs = Vec::new();
    let mut counts = Vec::new();
    for step in steps.iter_mut() {
        let planned = step.plan(&unit)?;
        counts.push(planned.len());
        jobs.extend(planned);
    }
    let figures = run.jobs(&jobs, &format!("{cell_name} {}", corner.name))?;
    let mut parts = vec![logic_part];
    let mut start = 0;
    for (step, count) in steps.iter_mut().zip(counts) {
        parts.push(step.finish(&unit, &figures[start..start + count], &mut run)?);
        start += count;
    }
    let wall = started.elapsed().as_secs_f64();
    let run_id = run.id();
    let tally = run.tally.clone();

    // KIT MEDIAN
    // The kit ships no aged tables, so an aged unit has no kit median to meet.
    let errors: Vec<f64> = parts.iter().flat_map(|part| part.kit_errors.iter().copied()).collect();
    let (median, median_gate) = if aged.is_some() {
        (f64::NAN, None)
    } else {
        let median = 100.0 * compare::median_abs(&errors)?;
        let gate = Gate {
            name: "kit_median".into(),
            passed: compare::within_limit(median, KIT_MEDIAN_LIMIT_PCT),
            line: format!("kit median |error| of {} delay and transition entries {median:.1}% (limit {KIT_MEDIAN_LIMIT_PCT}%)", errors.len()),
        };
        (median, Some(gate))
    };

    // LIBERTY
    // A missed kit median or logic gate leaves every arc out; a step's own miss only its arcs.
    let logic_passed = parts[0].gates.iter().all(|gate| gate.passed);
    let keep_arcs = median_gate.as_ref().is_none_or(|gate| gate.passed) && logic_passed;
    let mut arcs = Vec::new();
    let mut capacitance = Vec::new();
    let mut left_out = Vec::new();
    let mut kit_entries = Vec::new();
    let mut grid_notes = Vec::new();
    let notes: Vec<String> = parts.iter().flat_map(|part| part.notes.iter().cloned()).collect();
    let unseen: Vec<(String, f64, f64, f64)> = parts.iter().flat_map(|part| part.unseen.iter().cloned()).collect();
    let worst_unseen = crate::unseen::nearest_bound(&unseen).cloned();
    let unseen_points: Vec<crate::arcs::UnseenPoint> = parts.iter().flat_map(|part| part.unseen_points.iter().cloned()).collect();
    let worst_fill = worst_share(parts.iter().filter_map(|part| part.worst_fill.clone()));
    for part in &parts {
        kit_entries.extend(part.kit_entries.iter().cloned());
        if keep_arcs {
            arcs.extend(part.arcs.iter().cloned());
        } else {
            left_out.extend(part.arcs.iter().map(|(pin, arc)| format!("{} to {pin} arc", arc.related_pin)));
        }
        capacitance.extend(part.capacitance.iter().cloned());
        left_out.extend(part.left_out.iter().cloned());
        grid_notes.extend(part.grid_note.iter().cloned());
    }
    let (our_cell, limits, limit_findings) = cell::build(&kit_cell, area, &arcs, &capacitance)?;
    let flag = crate::conditions::extrapolation_flag(conditions.temperature);
    let grid_comment = match aged {
        Some(aged) if grid_notes.is_empty() => format!("\nAged on the full grid: every grid point of every arc is a direct run at {}.", aged.point),
        Some(aged) => format!(
            "\nAged grid: {}; the disable arc at every slew{}. Every other entry is the fresh unit's (run {}) with the change from fresh at the indices run, a ratio or a shift in ns, interpolated bilinearly.",
            grid_notes.join("; "), if pad.kind == PadKind::InOut { ", and the pad to p2c arc at every point of its grid" } else { "" }, aged.fresh_run
        ),
        None => String::new(),
    };
    let library = Library {
        header: our_header(header, &corner.name, conditions, &cell_name),
        comment: format!(
            "Generated by ecpadwear {} from its own ngspice runs, run {run_id}.\n{cell_name} at {}, netlist {}/{cell_name}.sp.{}\nNo table is taken from the kit; the kit Liberty gives the header, pin names and grid indices.{}",
            env!("CARGO_PKG_VERSION"), conditions.corner, netlist_name.folder(),
            aged.as_ref().map(|aged| format!("\nAged at {}, at vdd {} V and iovdd {} V.{}{grid_comment}", aged.source, conditions.vdd, conditions.iovdd, if aged.notes.is_empty() { String::new() } else { format!("\n{}", aged.notes) })).unwrap_or_default(),
            flag.as_ref().map(|flag| format!("\n{flag}")).unwrap_or_default())
            + &notes.iter().map(|note| format!("\n{}{}.", note[..1].to_uppercase(), &note[1..])).collect::<String>(),
        cells: vec![our_cell],
    };
    liberty::write::check(&library)?;
    let liberty_path = liberty_path(&options.build, &netlist_name, &cell_name);
    fs::create_dir_all(liberty_path.parent().unwrap())?;
    fs::write(&liberty_path, liberty::write::write(&library))?;

    // REPORT
    let mut gates = Vec::new();
    let mut findings = Vec::new();
    let mut report = String::new();
    writeln!(report, "ecpadwear unit report: {cell_name} at {}, run {run_id}", conditions.corner)?;
    if let Some(flag) = &flag {
        writeln!(report, "{flag}")?;
    }
    writeln!(report, "netlist {}", netlist_path.display())?;
    writeln!(report, "conditions: vdd {} V, iovdd {} V, {} C, sections {} {}", conditions.vdd, conditions.iovdd, conditions.temperature, conditions.mos, conditions.res)?;
    writeln!(report, "jobs {} (simulated {}, from cache {}), analyses {}, ngspice {:.1} s of {:.1} s wall on {} workers",
        tally.simulated + tally.cached, tally.simulated, tally.cached, tally.analyses, tally.solve_seconds, wall, options.jobs)?;
    if !tally.by_kind.is_empty() {
        let kinds: Vec<String> = tally.by_kind.iter().map(|(name, (jobs, seconds))| format!("{name} {jobs} jobs {seconds:.1} s")).collect();
        writeln!(report, "simulated by kind: {}", kinds.join(", "))?;
    }
    if !tally.stepped.is_empty() {
        writeln!(report, "rerun with source stepping in {} steps and a DC iteration limit of {} after ngspice found no operating point: {}", crate::pool::SOURCE_STEPS, crate::pool::DC_ITERATIONS, tally.stepped.join(", "))?;
    }
    if !tally.rerun.is_empty() {
        writeln!(report, "rerun at half the largest step after ngspice stopped on \"timestep too small\": {}", tally.rerun.join(", "))?;
    }
    for part in parts {
        report.push_str(&part.section);
        gates.extend(part.gates);
        findings.extend(part.findings);
    }
    // every finding of a unit is on the kit, and an aged unit reads the kit as its fresh unit does
    if aged.is_some() {
        findings.clear();
    }
    match median_gate {
        Some(gate) => gates.push(gate),
        None => writeln!(report, "\nkit median: not applied, because the kit ships no aged tables; windows sized from {}", aged.as_ref().map(|aged| aged.reference_name.as_str()).unwrap_or_default())?,
    }
    writeln!(report, "\n## Limits (ours at the end of the characterised grid, beside the kit's)")?;
    for line in &limits {
        writeln!(report, "{line}")?;
    }
    writeln!(report, "\n## Findings on the kit Liberty")?;
    match aged {
        Some(aged) => writeln!(report, "The fresh unit's report, {}, gives them.", aged.fresh_report.display())?,
        None => {
            findings.extend(limit_findings);
            for finding in &findings {
                writeln!(report, "- {finding}")?;
            }
        }
    }
    if !notes.is_empty() {
        writeln!(report, "\n## Runs outside the plan")?;
        for note in &notes {
            writeln!(report, "- {note}")?;
        }
    }
    writeln!(report, "\n## Gates")?;
    for gate in &gates {
        writeln!(report, "{} {}", if gate.passed { "PASS" } else { "MISS" }, gate.line)?;
    }
    for item in &left_out {
        writeln!(report, "left out of the Liberty: {item} of {cell_name} at {}", corner.name)?;
    }
    let report_path = options.build.join("reports").join(netlist_name.folder()).join(format!("{cell_name}.txt"));
    fs::create_dir_all(report_path.parent().unwrap())?;
    fs::write(&report_path, &report)?;

    Ok(Outcome { run_id, liberty: liberty_path, report: report_path, gates, tally, findings, kit_median_pct: median, kit_entries, capacitance, function, left_out, worst_unseen, unseen_points, worst_fill, notes })
}

/// build/lib/CORNER/CELL.lib, or CORNER_sLEVEL/ for an aged unit.
pub fn liberty_path(build: &Path, name: &NetlistName, cell: &str) -> PathBuf {
    build.join("lib").join(name.folder()).join(format!("{cell}.lib"))
}

/// The entry with the largest share of its bound; the first of equal shares.
pub fn worst_share(entries: impl Iterator<Item = (String, f64)>) -> Option<(String, f64)> {
    entries.fold(None, |worst, entry| match worst {
        Some(worst) if worst.1 >= entry.1 => Some(worst),
        _ => Some(entry),
    })
}

/// Our library's header: the kit's, under our name, stating the unit's corner and temperature.
/// The name ends with the cell, so that the files of several pads load into one timing tool.
fn our_header(kit: &liberty::Header, kit_corner: &str, conditions: &Conditions, cell: &str) -> liberty::Header {
    let mut header = kit.clone();
    header.name = format!("ecpadwear_{}_{cell}", kit.name.replace(kit_corner, &conditions.corner));
    header.operating_conditions.name = kit.operating_conditions.name.replace(kit_corner, &conditions.corner);
    header.nom_temperature = conditions.temperature;
    header.operating_conditions.temperature = conditions.temperature;
    header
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::testing::conditions;

    #[test]
    fn the_worst_fill_share_is_found_in_either_order() {
        let shares = |list: &[(&str, f64)]| list.iter().map(|(name, share)| (name.to_string(), *share)).collect::<Vec<_>>();
        let worst = Some(("enable cell_fall".to_string(), 0.41));
        assert_eq!(worst_share(shares(&[("data cell_rise", 0.12), ("enable cell_fall", 0.41)]).into_iter()), worst);
        assert_eq!(worst_share(shares(&[("enable cell_fall", 0.41), ("data cell_rise", 0.12)]).into_iter()), worst);
        assert_eq!(worst_share(std::iter::empty()), None);
    }

    #[test]
    fn our_header_states_a_changed_temperature() {
        let (_, path) = crate::testing::case("kit/corner_typ_1p2V_3p3V_25C.lib");
        let kit = liberty::read::read_library(&path).unwrap().header().unwrap();
        let mut hot = conditions();
        hot.corner = crate::conditions::corner_at("nokit_io_case", 150.0);
        hot.temperature = 150.0;
        let header = our_header(&kit, "nokit_io_case", &hot, "nokit_pad");
        assert_eq!(header.name, "ecpadwear_nokit_io_150C_nokit_pad");
        assert_eq!((header.nom_temperature, header.operating_conditions.temperature), (150.0, 150.0));
        // at the corner's own temperature only the name changes
        let mut own = conditions();
        own.corner = "nokit_io_case".into();
        let header = our_header(&kit, "nokit_io_case", &own, "nokit_pad");
        assert_eq!(header, liberty::Header { name: "ecpadwear_nokit_io_case_nokit_pad".into(), ..kit });
    }
}
