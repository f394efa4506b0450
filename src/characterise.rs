use crate::cache::Cache;
use crate::deck;
use crate::measure::{self, Edge, Thresholds};
pub use crate::measure::{DISABLE_END, DISABLE_PULL_SHARE, DISABLE_UPPER, disable_edge};
use crate::session::Session;
use anyhow::{Result, anyhow, bail};
use indicatif::{ProgressBar, ProgressStyle};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

/// Source of the measurement code without its tests, hashed into every cache key so that a
/// changed definition (threshold, end point, edge) never reuses crossings taken the old way.
pub fn measurement_source() -> &'static str {
    let source: &'static str = include_str!("measure.rs");
    source.split("#[cfg(test)]").next().unwrap_or(source)
}

/// Electrical conditions of one corner, all from the kit Liberty header.
#[derive(Clone, Debug)]
pub struct Conditions {
    pub corner: String,
    pub mos: String,
    pub res: String,
    pub vdd: f64,
    pub iovdd: f64,
    pub temperature: f64,
    pub thresholds: Thresholds,
}

/// What a job measures from its plots.
#[derive(Clone, Debug)]
pub enum Measurement {
    /// c2p rises at `first` and falls at `second`, each edge settling within `window`
    Data { first: f64, second: f64, window: f64 },
    /// c2p_en rises at `first`, with c2p high and the pad low (Z to 1) or the other way round (Z to 0)
    Enable { edge: Edge, first: f64, window: f64 },
    /// c2p_en falls at `first`, once with the pad held high (1 to Z) and once held low (0 to Z)
    Disable { first: f64, window: f64 },
    /// the pin ramps up at `first` and down at `second`; charge over each window
    Charge { swing: f64, first: f64, second: f64, window: f64 },
    /// one AC point per DC level of the pin, integrated over the swing
    SmallSignal { levels: Vec<f64>, frequency: f64 },
    /// pad voltage at each of the operating points, in order
    Levels { names: Vec<String> },
    /// hand-calculation deck: RC step and 1 pF ramp
    HandCheck,
}

/// One unit of simulation: a deck, the commands run in its session, and what is measured.
#[derive(Clone, Debug)]
pub struct Job {
    pub label: String,
    pub deck: String,
    /// each step is a list of alters followed by one analysis line
    pub steps: Vec<(Vec<String>, String)>,
    pub vectors: Vec<String>,
    pub measurement: Measurement,
}

pub type Figures = Vec<(String, f64)>;

pub fn figure(figures: &Figures, name: &str) -> Result<f64> {
    figures
        .iter()
        .find(|(key, _)| key == name)
        .map(|(_, value)| *value)
        .ok_or_else(|| anyhow!("figure {name} was not measured"))
}

impl Job {
    fn definition(&self, conditions: &Conditions) -> String {
        format!("{:?}|{:?}|{:?}", self.measurement, conditions.thresholds, self.vectors)
    }

    fn commands(&self) -> Vec<String> {
        let mut commands = Vec::new();
        for (alters, analysis) in &self.steps {
            commands.extend(alters.iter().cloned());
            commands.push(analysis.clone());
        }
        commands
    }

    /// The deck with its commands as a .control block, kept beside a failed run so it can be rerun by hand.
    fn rerunnable(&self) -> String {
        let body = self.deck.trim_end().trim_end_matches(".end").trim_end_matches(".END");
        format!("{body}\n.control\n{}\n.endc\n.end\n", self.commands().join("\n"))
    }
}

// WORKER POOL

/// Runs jobs on `workers` sessions, each in its own folder build/run/worker-N with its own library copy.
pub struct Pool {
    run_folder: PathBuf,
    spiceinit: PathBuf,
    workers: usize,
    cache: Cache,
    threads: rayon::ThreadPool,
    sessions: Vec<Mutex<Option<(Session, String)>>>,
}

#[derive(Clone, Debug, Default)]
pub struct Tally {
    pub simulated: usize,
    pub cached: usize,
    pub analyses: usize,
    pub solve_seconds: f64,
}

impl Pool {
    pub fn new(run_folder: &Path, spiceinit: &Path, workers: usize, cache: Cache) -> Result<Pool> {
        if workers == 0 {
            bail!("--jobs must be at least 1");
        }
        // library copies, logs and failed decks of an earlier run are removed before this one starts
        for worker in 0..workers {
            let folder = run_folder.join(format!("worker-{worker}"));
            if let Ok(entries) = fs::read_dir(&folder) {
                for entry in entries.flatten() {
                    let name = entry.file_name().to_string_lossy().into_owned();
                    if name.starts_with("copy-") {
                        fs::remove_dir_all(entry.path())?;
                    } else if name == "ngspice.log" || name.starts_with("failed-") {
                        fs::remove_file(entry.path())?;
                    }
                }
            }
        }
        let threads = rayon::ThreadPoolBuilder::new().num_threads(workers).build()?;
        Ok(Pool {
            run_folder: run_folder.to_path_buf(),
            spiceinit: spiceinit.to_path_buf(),
            workers,
            cache,
            threads,
            sessions: (0..workers).map(|_| Mutex::new(None)).collect(),
        })
    }

    pub fn cache(&self) -> &Cache {
        &self.cache
    }

    pub fn key(&self, job: &Job, conditions: &Conditions) -> Result<String> {
        Ok(self.cache.key(&deck::expanded(&job.deck)?, &job.commands(), &job.definition(conditions)))
    }

    fn simulate(&self, job: &Job, conditions: &Conditions) -> Result<(Figures, f64)> {
        let worker = rayon::current_thread_index().unwrap_or(0) % self.workers;
        let mut slot = self.sessions[worker].lock().unwrap();
        let folder = self.run_folder.join(format!("worker-{worker}"));
        if slot.is_none() {
            *slot = Some((Session::open(&folder, &self.spiceinit)?, String::new()));
        }
        let start = std::time::Instant::now();
        let result = (|| -> Result<Figures> {
            let (session, loaded) = slot.as_mut().unwrap();
            if *loaded != job.deck {
                session.load(&job.deck)?;
                *loaded = job.deck.clone();
            }
            let mut plots = Vec::new();
            for (alters, analysis) in &job.steps {
                for alter in alters {
                    session.command(alter)?;
                }
                let vectors: Vec<&str> = job.vectors.iter().map(String::as_str).collect();
                plots.push(session.run(analysis, &vectors)?);
            }
            measure::figures(job, &plots, conditions)
        })();
        let seconds = start.elapsed().as_secs_f64();
        match result {
            Ok(figures) => Ok((figures, seconds)),
            Err(error) => {
                // the session is dropped and opened again for the next job
                *slot = None;
                let kept = folder.join(format!("failed-{}.sp", job.label));
                fs::write(&kept, job.rerunnable()).ok();
                Err(error.context(format!("{} failed; deck kept as {}", job.label, kept.display())))
            }
        }
    }

    /// Runs every job, from the cache where it can, and returns the figures in job order.
    pub fn run(&self, jobs: &[Job], conditions: &Conditions, title: &str, tally: &mut Tally) -> Result<Vec<Figures>> {
        let bar = ProgressBar::new(jobs.len() as u64);
        bar.set_style(
            ProgressStyle::with_template("{prefix} [{bar:30}] {pos}/{len} {msg} ({elapsed})")
                .unwrap()
                .progress_chars("=> "),
        );
        bar.set_prefix(title.to_string());
        let counts = Mutex::new(Tally::default());

        let results: Vec<Result<Figures>> = self.threads.install(|| {
            jobs.par_iter()
                .with_max_len(1)
                .map(|job| {
                    let key = self.key(job, conditions)?;
                    if let Some(figures) = self.cache.get(&key)? {
                        counts.lock().unwrap().cached += 1;
                        bar.inc(1);
                        return Ok(figures);
                    }
                    let (figures, seconds) = self.simulate(job, conditions)?;
                    self.cache.put(&key, &figures)?;
                    {
                        let mut counts = counts.lock().unwrap();
                        counts.simulated += 1;
                        counts.analyses += job.steps.len();
                        counts.solve_seconds += seconds;
                    }
                    bar.inc(1);
                    bar.set_message(job.label.clone());
                    Ok(figures)
                })
                .collect()
        });
        bar.finish();

        let counts = counts.into_inner().unwrap();
        tally.simulated += counts.simulated;
        tally.cached += counts.cached;
        tally.analyses += counts.analyses;
        tally.solve_seconds += counts.solve_seconds;
        results.into_iter().collect()
    }
}

// DECK VALUES

/// Values shared by every pad deck of a unit.
pub fn pad_values(conditions: &Conditions, cell: &str, ports: &[String], netlist: &Path) -> BTreeMap<&'static str, String> {
    let mut values = BTreeMap::new();
    values.insert("cell", cell.to_string());
    values.insert("corner", conditions.corner.clone());
    values.insert("mos", conditions.mos.clone());
    values.insert("res", conditions.res.clone());
    values.insert("netlist", netlist.display().to_string());
    values.insert("temperature", format!("{}", conditions.temperature));
    values.insert("options", SPICE_OPTIONS.to_string());
    values.insert("vdd", format!("{}", conditions.vdd));
    values.insert("iovdd", format!("{}", conditions.iovdd));
    values.insert("ports", ports.join(" "));
    values
}

/// Solver options of every pad deck.
pub const SPICE_OPTIONS: &str = "reltol=1e-4";

/// Largest time step of a transient. Crossings are interpolated between steps, and at 10 ps
/// the interpolation error on the slowest edges here stays far below 1 ps.
pub const MAX_STEP: f64 = 10e-12;

/// A data-path point: c2p rises, then falls, on the given slew (ns, between the slew thresholds),
/// with the load (pF) on pad. `window` (s) is the time each edge gets to settle.
pub fn data_job(label: String, deck_text: &str, conditions: &Conditions, slew: f64, load: f64, window: f64) -> Job {
    let ramp = slew * 1e-9 / conditions.thresholds.slew_span(Edge::Rise);
    let first = 1e-9;
    let second = first + window;
    let stop = second + window;
    let vdd = conditions.vdd;
    let source = deck::pwl(&[(0.0, 0.0), (first, 0.0), (first + ramp, vdd), (second, vdd), (second + ramp, 0.0), (stop, 0.0)]);
    let alters = vec![
        format!("alter @vdata[pwl] = {source}"),
        format!("alter @cload[capacitance] = {}", deck::number(load * 1e-12)),
    ];
    Job {
        label,
        deck: deck_text.to_string(),
        steps: vec![(alters, format!("tran {} {}", deck::number(MAX_STEP), deck::number(stop)))],
        vectors: vec!["time".into(), "c2p".into(), "pad".into()],
        measurement: Measurement::Data { first, second, window },
    }
}

/// Rendered data deck of a unit.
pub fn data_deck(conditions: &Conditions, cell: &str, ports: &[String], netlist: &Path) -> Result<String> {
    deck::render(deck::DATA, &pad_values(conditions, cell, ports, netlist))
}

/// A core pin's charge-over-swing capacitance: one ramp up and one down, 100 ps each.
pub fn capacitance_jobs(conditions: &Conditions, cell: &str, ports: &[String], netlist: &Path, pin: &str) -> Result<(Job, Job)> {
    let (held, swing) = match pin {
        "c2p" => (format!("ven c2p_en 0 {}", conditions.vdd), conditions.vdd),
        "c2p_en" => ("vdata c2p 0 0".to_string(), conditions.vdd),
        // the driver is off, so the pad's own capacitance is measured
        "pad" => ("ven c2p_en 0 0\nvdata c2p 0 0".to_string(), conditions.iovdd),
        other => bail!("no capacitance set-up for pin {other}"),
    };
    let mut values = pad_values(conditions, cell, ports, netlist);
    values.insert("pin", pin.to_string());
    values.insert("held", held);
    values.insert("swing", format!("{swing}"));
    let charge_deck = deck::render(deck::CAPACITANCE, &values)?;
    values.remove("swing");
    let ac_deck = deck::render(deck::CAPACITANCE_AC, &values)?;

    let ramp = 100e-12;
    let (first, window) = (1e-9, 10e-9);
    let second = first + window;
    let stop = second + window;
    let source = deck::pwl(&[(0.0, 0.0), (first, 0.0), (first + ramp, swing), (second, swing), (second + ramp, 0.0), (stop, 0.0)]);
    let charge = Job {
        label: format!("capacitance-{pin}"),
        deck: charge_deck,
        steps: vec![(vec![format!("alter @vpin[pwl] = {source}")], format!("tran {} {}", deck::number(MAX_STEP), deck::number(stop)))],
        vectors: vec!["time".into(), "vpin#branch".into()],
        measurement: Measurement::Charge { swing, first, second, window },
    };

    // 10 mV steps resolve the narrow high-gain region where the first gate switches
    let count = (swing / 0.01).round() as usize;
    let levels: Vec<f64> = (0..=count).map(|step| swing * step as f64 / count as f64).collect();
    let frequency = 1e5;
    let steps = levels
        .iter()
        .map(|level| {
            (
                vec![format!("alter vpin dc = {}", deck::number(*level))],
                format!("ac lin 1 {} {}", deck::number(frequency), deck::number(frequency)),
            )
        })
        .collect();
    let small_signal = Job {
        label: format!("capacitance-ac-{pin}"),
        deck: ac_deck,
        steps,
        vectors: vec!["vpin#branch".into()],
        measurement: Measurement::SmallSignal { levels, frequency },
    };
    Ok((charge, small_signal))
}

/// Operating points that show the pad's function and its three-state condition against a 10 kohm pull.
/// Each name reads c2p, c2p_en and the rail the pull goes to.
pub const LOGIC_POINTS: [(&str, f64, f64, bool); 4] = [
    ("c2p0_en1_pullup", 0.0, 1.0, true),
    ("c2p1_en1_pulldown", 1.0, 1.0, false),
    ("c2p0_en0_pullup", 0.0, 0.0, true),
    ("c2p1_en0_pulldown", 1.0, 0.0, false),
];

pub fn logic_job(conditions: &Conditions, cell: &str, ports: &[String], netlist: &Path) -> Result<Job> {
    let deck_text = deck::render(deck::LOGIC, &pad_values(conditions, cell, ports, netlist))?;
    let steps = LOGIC_POINTS
        .iter()
        .map(|(_, data, enable, pull_up)| {
            let pull = if *pull_up { conditions.iovdd } else { 0.0 };
            (
                vec![
                    format!("alter vdata dc = {}", deck::number(data * conditions.vdd)),
                    format!("alter ven dc = {}", deck::number(enable * conditions.vdd)),
                    format!("alter vpull dc = {}", deck::number(pull)),
                ],
                "op".to_string(),
            )
        })
        .collect();
    Ok(Job {
        label: "logic".into(),
        deck: deck_text,
        steps,
        vectors: vec!["pad".into()],
        measurement: Measurement::Levels { names: LOGIC_POINTS.iter().map(|point| point.0.to_string()).collect() },
    })
}

/// An enable edge: c2p_en rises with the pad floating at the other rail.
pub fn enable_job(label: String, deck_text: &str, conditions: &Conditions, edge: Edge, slew: f64, load: f64, window: f64) -> Job {
    let ramp = slew * 1e-9 / conditions.thresholds.slew_span(Edge::Rise);
    let vdd = conditions.vdd;
    let first = 1e-9;
    let stop = first + window;
    let enable = deck::pwl(&[(0.0, 0.0), (first, 0.0), (first + ramp, vdd), (stop, vdd)]);
    let alters = vec![
        format!("alter @ven[pwl] = {enable}"),
        format!("alter @cload[capacitance] = {}", deck::number(load * 1e-12)),
    ];
    Job {
        label: format!("{label}-{}", edge.name()),
        deck: deck_text.to_string(),
        steps: vec![(alters, format!("tran {} {}", deck::number(MAX_STEP), deck::number(stop)))],
        vectors: vec!["time".into(), "c2p_en".into(), "pad".into()],
        measurement: Measurement::Enable { edge, first, window },
    }
}

/// A disable point: two transients, c2p_en falling with the pad held high and then held low,
/// while `pull` (A) flows through the driver.
pub fn disable_job(label: String, deck_text: &str, conditions: &Conditions, slew: f64, load: f64, window: f64, pull: f64) -> Job {
    let ramp = slew * 1e-9 / conditions.thresholds.slew_span(Edge::Fall);
    let vdd = conditions.vdd;
    let first = 1e-9;
    let stop = first + window;
    let enable = deck::pwl(&[(0.0, vdd), (first, vdd), (first + ramp, 0.0), (stop, 0.0)]);
    let analysis = format!("tran {} {}", deck::number(MAX_STEP), deck::number(stop));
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

/// Enable deck for one pad edge: c2p at the level the pad goes to, the pad starting at the other rail.
pub fn enable_deck(conditions: &Conditions, cell: &str, ports: &[String], netlist: &Path, edge: Edge) -> Result<String> {
    let mut values = pad_values(conditions, cell, ports, netlist);
    let (data, start) = match edge {
        Edge::Rise => (conditions.vdd, 0.0),
        Edge::Fall => (0.0, conditions.iovdd),
    };
    values.insert("data", format!("{data}"));
    values.insert("pad_start", format!("{start}"));
    deck::render(deck::ENABLE, &values)
}

/// The disable deck senses the pin's current through vsense, so the cell's pad port is padpin.
pub fn disable_deck(conditions: &Conditions, cell: &str, ports: &[String], netlist: &Path) -> Result<String> {
    let sensed: Vec<String> = ports.iter().map(|port| if port == "pad" { "padpin".to_string() } else { port.clone() }).collect();
    deck::render(deck::DISABLE, &pad_values(conditions, cell, &sensed, netlist))
}


#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn measurement_source_holds_the_code_and_not_its_tests() {
        let source = measurement_source();
        assert!(source.contains("pub fn disable_edge"));
        assert!(source.contains("pub fn crossing"));
        assert!(!source.contains("fn disable_end_point_by_hand"));
    }
}
