use super::driver_on::{self, Measured, STATES};
use super::plot;
use super::rules::{self, Observed};
use super::select::{self, Selected};
use crate::arcs::capacitance::bound_ff;
use crate::arcs::{Gate, KIT_MEDIAN_LIMIT_PCT};
use crate::compare::{KitEntry, histogram, median_abs, worst};
use crate::kit::{Corner, Kit, PadKind, select_pads};
use crate::liberty::read::read_library;
use crate::pool::Run;
use crate::unit::{self, Setting};
use anyhow::{Result, bail};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

/// Arc classes in the order the audit reports them.
pub const CLASSES: [&str; 4] = ["data", "enable", "disable", "pad_to_core"];

pub struct Options {
    pub corner: String,
    /// the pads to characterise; every selected pad when empty
    pub cells: Vec<String>,
    pub build: PathBuf,
    pub jobs: usize,
}

pub struct Outcome {
    pub report: PathBuf,
    pub short: PathBuf,
    pub gates: Vec<Gate>,
    pub findings: usize,
    pub units: Vec<UnitResult>,
}

/// What a release needs of one characterised pad.
pub struct UnitResult {
    pub cell: String,
    pub run_id: Option<String>,
    pub kit_median_pct: Option<f64>,
    pub worst_unseen: Option<(String, f64, f64, f64)>,
    /// every gate of the unit and of its driver states passed
    pub passed: bool,
    pub liberty: Option<PathBuf>,
    /// our gates of the unit and of its driver states: passed, and run
    pub gates: (usize, usize),
    /// the line of each gate missed, with its measured figure
    pub missed: Vec<String>,
    /// the jobs of the unit and of its driver states
    pub tally: crate::pool::Tally,
    /// why the unit has no results
    pub problem: Option<String>,
    /// arcs run otherwise than planned
    pub notes: Vec<String>,
}

/// One characterised pad: its unit, its driver states and the second method.
struct Audited {
    name: String,
    kind: PadKind,
    unit: unit::Outcome,
    driver: Measured,
    driver_run: String,
    second_method: Gate,
    states_hold: Gate,
    driver_tally: crate::pool::Tally,
    unit_iovdd: f64,
    kit_pad: Option<(f64, f64)>,
}

pub fn run(options: &Options) -> Result<Outcome> {
    let kit = Kit::locate()?;
    let pool = unit::pool(&kit, &unit::Options { cell: String::new(), corner: options.corner.clone(), temperature: None, build: options.build.clone(), jobs: options.jobs })?;
    run_in(options, &pool)
}

/// The audit of one corner in a pool that the caller opened, so that a release runs every corner in one.
pub fn run_in(options: &Options, pool: &crate::pool::Pool) -> Result<Outcome> {
    let kit = Kit::locate()?;
    let corner = Corner::parse(&options.corner)?;
    let liberty_path = kit.io_liberty(&corner);
    let library = read_library(&liberty_path)?;
    let spice_path = kit.io_spice();
    let subckts = kit.subckts()?;
    let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from);
    let liberty_name = under_pdk_root(&liberty_path, pdk_root.as_deref());
    let spice_name = under_pdk_root(&spice_path, pdk_root.as_deref());

    // SELECTION
    let select::Selection { cells: selected, findings: selection_findings } = select::select(&subckts, &spice_name, &library, &liberty_name);
    let pads = select_pads(&subckts);
    for cell in &options.cells {
        if !pads.iter().any(|pad| pad.name == *cell) {
            bail!("{cell} is not an output-enabled pad of {}", spice_path.display());
        }
    }

    // UNITS
    let mut audited = Vec::new();
    let mut failed: Vec<(String, String)> = Vec::new();
    let mut not_run = Vec::new();
    let mut rule_findings: Vec<(String, Vec<String>)> = Vec::new();
    for choice in &selected {
        let pad = pads.iter().find(|pad| pad.name == choice.name);
        let wanted = options.cells.is_empty() || options.cells.contains(&choice.name);
        let mut observed = None;
        match pad {
            Some(pad) if wanted => {
                eprintln!("audit: {} at {}", pad.name, corner.name);
                let unit_options = unit::Options { cell: pad.name.clone(), corner: corner.name.clone(), temperature: None, build: options.build.clone(), jobs: options.jobs };
                let result = Setting::read(&unit_options).and_then(|setting| {
                    let outcome = unit::run_in(&setting, pool, &unit_options)?;
                    driver_states(&setting, pool, outcome)
                });
                match result {
                    Ok(pad) => {
                        observed = Some(Observed { three_state: pad.unit.function.three_state.clone(), function: pad.unit.function.pad_function.clone() });
                        audited.push(pad);
                    }
                    // the other pads still run, and this one stands as a missed gate
                    Err(error) => failed.push((choice.name.clone(), format!("{error:#}"))),
                }
            }
            Some(_) => not_run.push(format!("{}: not characterised in this audit (not named by --cell)", choice.name)),
            None => not_run.push(format!("{}: not characterised, because its netlist lacks one of the ports c2p, c2p_en and pad", choice.name)),
        }
        rule_findings.push((choice.name.clone(), tristate_rules(choice, &library, observed.as_ref())?));
    }

    // REPORT
    let folder = options.build.join("reports").join(&corner.name);
    fs::create_dir_all(&folder)?;
    let runs: Vec<String> = audited.iter().map(|pad| pad.unit.run_id.clone()).collect();
    let caption = format!("ecpadwear audit {}, unit runs {}", corner.name, runs.join(" "));
    let mut pictures = Vec::new();
    for class in CLASSES {
        let errors: Vec<f64> = audited.iter().flat_map(|pad| pad.unit.kit_entries.iter().filter(|entry| entry.class == class).map(KitEntry::error)).collect();
        if errors.is_empty() {
            continue;
        }
        let name = format!("audit_{class}.png");
        plot::histogram_png(&folder.join(&name), &format!("{class} arcs at {}: ours against the kit", corner.name), &caption, &errors)?;
        pictures.push((class, name));
    }
    let context = Context { corner: &corner, liberty: &liberty_name, spice: &spice_name, selected: &selected, selection_findings: &selection_findings, rule_findings: &rule_findings, audited: &audited, failed: &failed, not_run: &not_run, pictures: &pictures };
    let (full, gates, findings) = write_report(&context, true)?;
    let (short, ..) = write_report(&context, false)?;
    let report = folder.join("audit.md");
    let short_path = folder.join("audit_short.md");
    fs::write(&report, full)?;
    fs::write(&short_path, short)?;

    let mut units: Vec<UnitResult> = audited
        .iter()
        .map(|pad| UnitResult {
            cell: pad.name.clone(),
            run_id: Some(pad.unit.run_id.clone()),
            kit_median_pct: Some(pad.unit.kit_median_pct),
            worst_unseen: pad.unit.worst_unseen.clone(),
            passed: pad.unit.gates.iter().chain([&pad.second_method, &pad.states_hold]).all(|gate| gate.passed),
            gates: (pad.unit.gates.iter().chain([&pad.second_method, &pad.states_hold]).filter(|gate| gate.passed).count(), pad.unit.gates.len() + 2),
            missed: pad.unit.gates.iter().chain([&pad.second_method, &pad.states_hold]).filter(|gate| !gate.passed).map(|gate| gate.line.clone()).collect(),
            liberty: Some(pad.unit.liberty.clone()),
            tally: {
                let mut tally = pad.unit.tally.clone();
                tally.add(&pad.driver_tally);
                tally
            },
            problem: None,
            notes: pad.unit.notes.clone(),
        })
        .collect();
    units.extend(failed.iter().map(|(cell, error)| UnitResult { cell: cell.clone(), run_id: None, kit_median_pct: None, worst_unseen: None, passed: false, gates: (0, 0), missed: Vec::new(), liberty: None, tally: Default::default(), problem: Some(error.clone()), notes: Vec::new() }));
    Ok(Outcome { report, short: short_path, gates, findings, units })
}

/// The pad's capacitance in each driver state and the lock-in, in a run of their own.
fn driver_states(setting: &Setting, pool: &crate::pool::Pool, outcome: unit::Outcome) -> Result<Audited> {
    let unit = setting.unit(&setting.conditions);
    let jobs = driver_on::jobs(&unit)?;
    let mut run = Run::new(pool, &setting.conditions);
    let figures = run.jobs(&jobs, &format!("{} driver states", setting.pad.name))?;
    let driver = driver_on::read(&figures)?;
    let (passed, line) = driver_on::second_method(&unit, &driver);
    let (holds, states_line) = driver_on::states_hold(&driver);
    Ok(Audited {
        states_hold: Gate { name: format!("driver_states:{}", setting.pad.name), passed: holds, line: states_line },
        name: setting.pad.name.clone(),
        kind: setting.pad.kind,
        kit_pad: unit.kit_pin("pad")?.capacitance,
        driver_run: run.id(),
        driver_tally: run.tally.clone(),
        unit_iovdd: setting.conditions.iovdd,
        second_method: Gate { name: format!("driver_on_second_method:{}", setting.pad.name), passed, line },
        unit: outcome,
        driver,
    })
}

/// The tri-state arc rules on a selected cell whose netlist names its enable. A cell selected by
/// its Liberty alone already stands as a selection finding.
fn tristate_rules(choice: &Selected, library: &crate::liberty::read::KitLibrary, observed: Option<&Observed>) -> Result<Vec<String>> {
    let Some(enable) = choice.enable_pin.as_deref() else {
        return Ok(vec![format!("{}: the tri-state arc rules are not applied, because its netlist names no enable", choice.name)]);
    };
    if !library.cell_names().contains(&choice.name.as_str()) {
        return Ok(vec![format!("{}: the tri-state arc rules are not applied, because the Liberty has no such cell", choice.name)]);
    }
    let cell = library.cell(&choice.name)?;
    Ok(rules::check(&cell, enable, observed))
}

/// A kit file as a report names it. The report is committed, so a file under PDK_ROOT is named
/// from $PDK_ROOT rather than from this machine's folder.
fn under_pdk_root(path: &Path, pdk_root: Option<&Path>) -> PathBuf {
    let rest = pdk_root.filter(|root| !root.as_os_str().is_empty()).and_then(|root| path.strip_prefix(root).ok());
    match rest {
        Some(rest) => Path::new("$PDK_ROOT").join(rest),
        None => path.to_path_buf(),
    }
}

struct Context<'a> {
    corner: &'a Corner,
    liberty: &'a Path,
    spice: &'a Path,
    selected: &'a [Selected],
    selection_findings: &'a [String],
    rule_findings: &'a [(String, Vec<String>)],
    audited: &'a [Audited],
    failed: &'a [(String, String)],
    not_run: &'a [String],
    pictures: &'a [(&'static str, String)],
}

fn location(entry: &KitEntry) -> String {
    format!("{} at {} ns, {} pF", entry.table, entry.slew, entry.load)
}

/// The report, in full or short. The short copy groups the entries beyond the bound by table
/// and lists only missed gates.
fn write_report(context: &Context, full: bool) -> Result<(String, Vec<Gate>, usize)> {
    let corner = &context.corner.name;
    let mut text = String::new();
    let mut gates = Vec::new();
    let mut findings = Vec::new();

    writeln!(text, "# Audit of the sg13g2_io output-enabled pads at {corner}\n")?;
    writeln!(text, "Generated by `ecpadwear audit --corner {corner}` (ecpadwear {}) from the kit's {} and {}.", env!("CARGO_PKG_VERSION"), context.liberty.display(), context.spice.display())?;
    if !full {
        writeln!(text, "This is the short copy of build/reports/{corner}/audit.md, which lists every entry beyond the bound.")?;
    }
    writeln!(text, "Errors are of our table against the kit's, (ours - kit) / kit, at the kit's own indices.\n")?;

    // SELECTION
    writeln!(text, "## Selection\n")?;
    writeln!(text, "| cell | netlist enable port | Liberty three_state or inout | characterised |")?;
    writeln!(text, "|---|---|---|---|")?;
    for choice in context.selected {
        let pad = context.audited.iter().find(|pad| pad.name == choice.name);
        writeln!(text, "| {} | {} | {} | {} |", choice.name, yes(choice.enable_pin.is_some()), yes(choice.liberty_three_state),
            pad.map(|pad| format!("run {}", pad.unit.run_id)).unwrap_or_else(|| "no".into()))?;
    }
    for line in context.not_run {
        writeln!(text, "\n- {line}")?;
    }
    findings.extend(context.selection_findings.iter().cloned());

    // TRI-STATE ARCS
    writeln!(text, "\n## Tri-state arcs\n")?;
    for (cell, found) in context.rule_findings {
        if found.is_empty() {
            writeln!(text, "- {cell}: every rule holds")?;
        }
        for finding in found {
            writeln!(text, "- {finding}")?;
        }
        findings.extend(found.iter().cloned());
    }

    // VALUES
    writeln!(text, "\n## Values against our runs\n")?;
    writeln!(text, "The bound for plain netlists is the {KIT_MEDIAN_LIMIT_PCT}% median |error| of the specification, which each unit's kit median must meet. Entries beyond it are named below.\n")?;
    writeln!(text, "| cell | run | kit median | arc class | entries | median |error| | worst |")?;
    writeln!(text, "|---|---|---|---|---|---|---|")?;
    for pad in context.audited {
        for class in CLASSES {
            let entries: Vec<&KitEntry> = pad.unit.kit_entries.iter().filter(|entry| entry.class == class).collect();
            if entries.is_empty() {
                continue;
            }
            let errors: Vec<f64> = entries.iter().map(|entry| entry.error()).collect();
            let (index, value) = worst(&errors)?;
            writeln!(text, "| {} | {} | {:.1}% | {class} | {} | {:.1}% | {:+.1}% ({}) |", pad.name, pad.unit.run_id, pad.unit.kit_median_pct, entries.len(),
                100.0 * median_abs(&errors)?, 100.0 * value, location(entries[index]))?;
        }
    }
    for class in CLASSES {
        let errors: Vec<f64> = context.audited.iter().flat_map(|pad| pad.unit.kit_entries.iter().filter(|entry| entry.class == class).map(KitEntry::error)).collect();
        if errors.is_empty() {
            writeln!(text, "\n### {class}\n\nNo pad of this audit has the {class} arc.")?;
            continue;
        }
        writeln!(text, "\n### {class}\n")?;
        writeln!(text, "{} entries over every pad, median |error| {:.1}%, worst {:+.1}%.\n", errors.len(), 100.0 * median_abs(&errors)?, 100.0 * worst(&errors)?.1)?;
        writeln!(text, "```\n{}```", histogram(&errors))?;
        if let Some((_, picture)) = context.pictures.iter().find(|(name, _)| *name == class) {
            writeln!(text, "\n![{class} errors]({picture})")?;
        }
    }

    writeln!(text, "\n### Entries beyond the {KIT_MEDIAN_LIMIT_PCT}% bound\n")?;
    let limit = KIT_MEDIAN_LIMIT_PCT / 100.0;
    if full {
        writeln!(text, "| cell | arc class | entry | kit (ns) | ours (ns) | error |")?;
        writeln!(text, "|---|---|---|---|---|---|")?;
    } else {
        writeln!(text, "| cell | arc class | table | entries beyond | of | worst |")?;
        writeln!(text, "|---|---|---|---|---|---|")?;
    }
    for pad in context.audited {
        let mut groups: Vec<(&str, &str, Vec<&KitEntry>, usize)> = Vec::new();
        for entry in &pad.unit.kit_entries {
            if !groups.iter().any(|(class, table, ..)| *class == entry.class && *table == entry.table) {
                groups.push((entry.class, entry.table, Vec::new(), 0));
            }
            let group = groups.iter_mut().find(|(class, table, ..)| *class == entry.class && *table == entry.table).unwrap();
            group.3 += 1;
            if entry.error().abs() > limit {
                group.2.push(entry);
                if full {
                    writeln!(text, "| {} | {} | {} | {:.4} | {:.4} | {:+.1}% |", pad.name, entry.class, location(entry), entry.kit, entry.ours, 100.0 * entry.error())?;
                }
            }
        }
        if !full {
            for (class, table, beyond, count) in groups.iter().filter(|group| !group.2.is_empty()) {
                let errors: Vec<f64> = beyond.iter().map(|entry| entry.error()).collect();
                let (index, value) = worst(&errors)?;
                writeln!(text, "| {} | {class} | {table} | {} | {count} | {:+.1}% at {} ns, {} pF |", pad.name, beyond.len(), 100.0 * value, beyond[index].slew, beyond[index].load)?;
            }
        }
    }

    // CAPACITANCE
    writeln!(text, "\n## Pad capacitance against the driver's state\n")?;
    writeln!(text, "Small-signal AC at {} kHz in each state, so that the driver's conductance is not counted as charge. Our Liberty's value is the driver-off charge over the swing.\n", driver_on::AC_FREQUENCY * 1e-3)?;
    for pad in context.audited {
        let bound = bound_ff(pad.kind, "pad");
        let mut conditions = Vec::new();
        if let Some((_, rise, fall)) = pad.unit.capacitance.iter().find(|(pin, ..)| pin == "pad") {
            conditions.push(("driver off, charge over the swing (our Liberty)".to_string(), 1e3 * (rise + fall) / 2.0));
        }
        writeln!(text, "### {}\n\n| state | capacitance (fF) | conductance (S) |\n|---|---|---|", pad.name)?;
        if let Some((name, value)) = conditions.first() {
            writeln!(text, "| {name} | {value:.2} | |")?;
        }
        for (state, capacitance, conductance) in &pad.driver.states {
            writeln!(text, "| {} | {:.2} | {conductance:.3e} |", state.name, capacitance * 1e15)?;
            conditions.push((state.name.to_string(), capacitance * 1e15));
        }
        let lock_in_state = STATES[driver_on::LOCK_IN_STATE].name;
        let gigahertz = driver_on::LOCK_IN_FREQUENCY * 1e-9;
        writeln!(text, "| {lock_in_state}, AC at {gigahertz} GHz | {:.2} | {:.3e} |", pad.driver.lock_in_ac.0 * 1e15, pad.driver.lock_in_ac.1)?;
        writeln!(text, "| {lock_in_state}, lock-in at {gigahertz} GHz | {:.2} | {:.3e} |", pad.driver.lock_in.0 * 1e15, pad.driver.lock_in.1)?;
        writeln!(text, "\nrun {} (driver states); {}", pad.driver_run, pad.second_method.line)?;
        let swing = pad.unit_iovdd;
        writeln!(text, "\nleakage with the driver off: {:.3e} A into the pad at 0 V and {:.3e} A at iovdd, which over the 10 ns window of the charge method would move the pad capacitance by {:.3} and {:.3} fF", pad.driver.leakage.0, pad.driver.leakage.1,
            (pad.driver.leakage.0 * 10e-9 / swing * 1e15).abs(), (pad.driver.leakage.1 * 10e-9 / swing * 1e15).abs())?;
        match pad.kit_pad {
            Some((kit_rise, kit_fall)) => {
                for (edge, kit_ff) in [("rise", kit_rise * 1e3), ("fall", kit_fall * 1e3)] {
                    let found = driver_on::matches(kit_ff, &conditions, bound)?;
                    let line = if found.is_empty() {
                        let nearest = conditions.iter().map(|(name, value)| (name, kit_ff - value)).min_by(|first, second| first.1.abs().total_cmp(&second.1.abs()));
                        let nearest = nearest.map(|(name, difference)| format!(", nearest {name} at {difference:+.2} fF")).unwrap_or_default();
                        format!("{}: kit pad {edge}_capacitance {kit_ff:.2} fF matches no state within {bound} fF, so it is unexplained{nearest}", pad.name)
                    } else {
                        let list: Vec<String> = found.iter().map(|(name, difference)| format!("{name} ({difference:+.2} fF)")).collect();
                        format!("{}: kit pad {edge}_capacitance {kit_ff:.2} fF matches {} within {bound} fF", pad.name, list.join(", "))
                    };
                    writeln!(text, "\n{line}")?;
                    findings.push(line);
                }
            }
            None => {
                let line = format!("{}: the kit gives no pad capacitance", pad.name);
                writeln!(text, "\n{line}")?;
                findings.push(line);
            }
        }
        writeln!(text)?;
    }

    // FINDINGS
    writeln!(text, "## Findings\n")?;
    for pad in context.audited {
        findings.extend(pad.unit.findings.iter().map(|finding| format!("{}: {finding}", pad.name)));
    }
    for finding in &findings {
        writeln!(text, "- {finding}")?;
    }

    // GATES
    writeln!(text, "\n## Gates\n")?;
    for (cell, error) in context.failed {
        let line = format!("{cell}: the unit has no results: {error}");
        writeln!(text, "- MISS {line}")?;
        gates.push(Gate { name: format!("unit:{cell}"), passed: false, line });
    }
    for pad in context.audited {
        let missed: Vec<&Gate> = pad.unit.gates.iter().filter(|gate| !gate.passed).collect();
        writeln!(text, "- {}: {} of {} unit gates pass (run {})", pad.name, pad.unit.gates.len() - missed.len(), pad.unit.gates.len(), pad.unit.run_id)?;
        for gate in &pad.unit.gates {
            if full || !gate.passed {
                writeln!(text, "  - {} {}", if gate.passed { "PASS" } else { "MISS" }, gate.line)?;
            }
        }
        for item in &pad.unit.left_out {
            writeln!(text, "  - left out of the Liberty: {item}")?;
        }
        gates.extend(pad.unit.gates.iter().map(|gate| Gate { name: format!("{}:{}", pad.name, gate.name), passed: gate.passed, line: gate.line.clone() }));
        for gate in [&pad.states_hold, &pad.second_method] {
            writeln!(text, "- {} {}: {}", if gate.passed { "PASS" } else { "MISS" }, pad.name, gate.line)?;
            gates.push(Gate { name: gate.name.clone(), passed: gate.passed, line: format!("{}: {}", pad.name, gate.line) });
        }
    }
    let count = findings.len();
    Ok((text, gates, count))
}

fn yes(value: bool) -> &'static str {
    if value { "yes" } else { "no" }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arcs::logic::Function;
    use crate::pool::Tally;

    fn entry(table: &'static str, kit: f64, ours: f64) -> KitEntry {
        KitEntry { class: "data", table, slew: 0.5, load: 2.0, kit, ours }
    }

    // one pad whose kit pad capacitance is 160 fF on the rise and 300 fF on the fall
    fn audited() -> Audited {
        let states = STATES.iter().zip([150e-15, 155e-15, 170e-15, 200e-15]).map(|(state, capacitance)| (*state, capacitance, if state.enabled { 1e-2 } else { 1e-9 })).collect();
        let gate = |name: &str| Gate { name: name.into(), passed: true, line: format!("{name} line") };
        Audited {
            name: "nokit_pad".into(),
            kind: PadKind::TriOut,
            unit: unit::Outcome {
                run_id: "0123456789ab".into(),
                liberty: PathBuf::from("nokit.lib"),
                report: PathBuf::from("nokit.txt"),
                gates: vec![gate("unseen")],
                tally: Tally::default(),
                findings: vec!["a unit finding".into()],
                kit_median_pct: 10.0,
                kit_entries: vec![entry("cell_rise", 1.0, 1.1), entry("cell_fall", 1.0, 1.3), entry("cell_fall", 2.0, 1.4)],
                capacitance: vec![("pad".into(), 0.140, 0.142)],
                function: Function { p2c_sense: None, three_state: Some("c2p_en'".into()), pad_function: Some("c2p".into()) },
                left_out: Vec::new(),
                worst_unseen: None,
                unseen_points: Vec::new(),
                worst_fill: None,
                notes: Vec::new(),
            },
            driver: Measured { states, lock_in_ac: (150e-15, 1e-2), lock_in: (150e-15, 1e-2), leakage: (-1e-9, 2e-9) },
            driver_run: "ba9876543210".into(),
            second_method: gate("second"),
            states_hold: gate("states"),
            driver_tally: Default::default(),
            unit_iovdd: 3.3,
            kit_pad: Some((0.160, 0.300)),
        }
    }

    fn report(full: bool) -> (String, Vec<Gate>, usize) {
        let corner = Corner::parse("typ_1p2V_3p3V_25C").unwrap();
        let pads = [audited()];
        let selected = [Selected { name: "nokit_pad".into(), netlist_enable: true, liberty_three_state: true, enable_pin: Some("c2p_en".into()) }];
        let context = Context {
            corner: &corner,
            liberty: Path::new("nokit.lib"),
            spice: Path::new("nokit.spi"),
            selected: &selected,
            selection_findings: &[],
            rule_findings: &[("nokit_pad".into(), Vec::new())],
            audited: &pads,
            failed: &[],
            not_run: &[],
            pictures: &[],
        };
        write_report(&context, full).unwrap()
    }

    #[test]
    fn kit_files_under_pdk_root_are_named_from_it() {
        let liberty = Path::new("/nonexistent/nokit/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib");
        let named = |root: Option<&str>| under_pdk_root(liberty, root.map(Path::new)).display().to_string();
        assert_eq!(named(Some("/nonexistent/nokit")), "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib");
        assert_eq!(named(Some("/nonexistent/nokit/")), "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib");

        // a folder that only shares the leading characters, an empty and a missing PDK_ROOT
        for root in [Some("/nonexistent/nok"), Some("/nonexistent/nokit/ihp-sg13g2/libs.ref/sg13g2_io/spice"), Some(""), None] {
            assert_eq!(named(root), liberty.display().to_string(), "{root:?}");
        }
    }

    #[test]
    fn entries_beyond_the_bound_are_named_and_grouped() {
        let (full, gates, _) = report(true);
        // +30% and -30% lie beyond 25%, +10% does not
        assert!(full.contains("| nokit_pad | data | cell_fall at 0.5 ns, 2 pF | 1.0000 | 1.3000 | +30.0% |"));
        assert!(full.contains("| nokit_pad | data | cell_fall at 0.5 ns, 2 pF | 2.0000 | 1.4000 | -30.0% |"));
        assert!(!full.contains("| 1.0000 | 1.1000 |"));
        assert_eq!(gates.len(), 3);
        let (short, ..) = report(false);
        assert!(short.contains("| nokit_pad | data | cell_fall | 2 | 2 | +30.0% at 0.5 ns, 2 pF |"));
        assert!(!short.contains("| 1.0000 | 1.3000 |"));
    }

    #[test]
    fn kit_capacitance_is_matched_or_unexplained() {
        let (full, _, findings) = report(true);
        // 160 fF lies within 10 fF of the driver-off states, 300 fF of none
        assert!(full.contains("kit pad rise_capacitance 160.00 fF matches driver off, pad at iovdd (+5.00 fF), driver off, pad at 0 V (+10.00 fF)"));
        assert!(full.contains("kit pad fall_capacitance 300.00 fF matches no state within 10 fF, so it is unexplained, nearest driver on, output high at +100.00 fF"));
        // the two capacitance lines and the unit's finding
        assert_eq!(findings, 3);
    }
}
