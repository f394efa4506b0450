use crate::cache::{self, Cache};
use crate::conditions::Conditions;
use crate::deck;
use crate::job::{self, Figures, Job};
use crate::session::Session;
use anyhow::{Result, bail};
use indicatif::{ProgressBar, ProgressStyle};
use rayon::prelude::*;
use std::fs;
use std::io::IsTerminal;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};

/// Runs jobs on `workers` sessions, each in its own folder build/run/worker-N with its own library copy.
pub struct Pool {
    run_folder: PathBuf,
    spiceinit: PathBuf,
    workers: usize,
    cache: Cache,
    threads: rayon::ThreadPool,
    sessions: Vec<Mutex<Option<(Session, String)>>>,
    _lock: RunLock,
}

/// build/run/lock, held while a pool runs. A second run in the same folder would delete the
/// first one's library copies as it starts, so it is refused while the holder lives.
struct RunLock {
    path: PathBuf,
}

impl RunLock {
    fn take(run_folder: &Path) -> Result<RunLock> {
        fs::create_dir_all(run_folder)?;
        let path = run_folder.join("lock");
        for _ in 0..2 {
            match fs::OpenOptions::new().write(true).create_new(true).open(&path) {
                Ok(mut file) => {
                    use std::io::Write as _;
                    writeln!(file, "{}", std::process::id())?;
                    return Ok(RunLock { path });
                }
                Err(error) if error.kind() == std::io::ErrorKind::AlreadyExists => {
                    let holder = fs::read_to_string(&path).unwrap_or_default();
                    let pid = holder.trim();
                    if !pid.is_empty() && Path::new("/proc").join(pid).exists() {
                        bail!("{} is held by ecpadwear process {pid}; one run at a time may use {}", path.display(), run_folder.display());
                    }
                    // the holder has ended without removing it
                    fs::remove_file(&path)?;
                }
                Err(error) => return Err(error.into()),
            }
        }
        bail!("cannot take {}", path.display())
    }
}

impl Drop for RunLock {
    fn drop(&mut self) {
        fs::remove_file(&self.path).ok();
    }
}

#[derive(Clone, Debug, Default)]
pub struct Tally {
    pub simulated: usize,
    pub cached: usize,
    pub analyses: usize,
    pub solve_seconds: f64,
    /// ngspice seconds that the cached jobs took when they were simulated, as their entries record
    pub cached_seconds: f64,
    /// cached jobs whose entries record no ngspice seconds (written before entries kept them)
    pub cached_untimed: usize,
    /// jobs rerun at half the largest step after ngspice stopped on "timestep too small"
    pub rerun: Vec<String>,
    /// jobs without a transient rerun with source stepping after ngspice found no operating point
    pub stepped: Vec<String>,
    /// simulated jobs and their ngspice seconds by the first word of their label (data, enable,
    /// capacitance and so on)
    pub by_kind: std::collections::BTreeMap<String, (usize, f64)>,
}

impl Tally {
    /// Adds the counts of another run of the same unit.
    pub fn add(&mut self, other: &Tally) {
        self.simulated += other.simulated;
        self.cached += other.cached;
        self.analyses += other.analyses;
        self.solve_seconds += other.solve_seconds;
        self.cached_seconds += other.cached_seconds;
        self.cached_untimed += other.cached_untimed;
        self.rerun.extend(other.rerun.iter().cloned());
        self.stepped.extend(other.stepped.iter().cloned());
        for (name, (jobs, seconds)) in &other.by_kind {
            let entry = self.by_kind.entry(name.clone()).or_default();
            entry.0 += jobs;
            entry.1 += seconds;
        }
    }
}

/// The kind of a job, the first word of its label.
pub fn kind(label: &str) -> &str {
    label.split('-').next().unwrap_or(label)
}

/// Marks cached figures that came from the rerun at half the step.
const RERUN_MARK: &str = "rerun_at_half_step";

/// Marks cached figures that came from the rerun with source stepping.
const STEPPED_MARK: &str = "rerun_with_source_stepping";

/// The source steps of that rerun. ngspice's default gives up on the operating point of an aged
/// InOut4mA at typ_1p2V_3p3V_25C, level 60%, with c2p at 0.53 V, near its switching point; with
/// 100 steps every point of that job converges, and the points that converged before do not move.
pub const SOURCE_STEPS: usize = 100;

/// The DC iteration limit (ngspice's itl1, 100 by default) of that rerun. The c2p sweep of an
/// aged InOut16mA at fast_1p32V_3p6V_m40C, level 10%, found no operating point at 0.61 V with
/// source stepping alone; with 2000 iterations all 133 points converge, and the 61 that
/// converged without either option do not move in the six digits ngspice prints.
pub const DC_ITERATIONS: usize = 2000;

/// ngspice found no operating point.
pub fn no_operating_point(message: &str) -> bool {
    message.contains("operating point could not be simulated") || message.contains("operating point failed")
}

/// The ngspice seconds of the run that gave a cache entry's figures, kept beside them so that a
/// resumed run can still state what its units cost.
const SECONDS_MARK: &str = "ngspice_seconds";

/// Takes the ngspice seconds out of a cache entry's figures, or None where the entry has none.
fn take_seconds(figures: &mut Figures) -> Option<f64> {
    let seconds = figures.iter().find(|(name, _)| name == SECONDS_MARK).map(|(_, value)| *value);
    figures.retain(|(name, _)| name != SECONDS_MARK);
    seconds
}

/// The job with the largest step of every transient halved, or None when it has no transient.
pub fn at_half_step(job: &Job) -> Option<Job> {
    let mut finer = job.clone();
    let mut changed = false;
    for (_, analysis) in finer.steps.iter_mut() {
        let words: Vec<&str> = analysis.split_whitespace().collect();
        match words.as_slice() {
            ["tran", step, stop] => {
                let step: f64 = step.parse().ok()?;
                *analysis = format!("tran {} {stop}", deck::number(step / 2.0));
                changed = true;
            }
            ["tran", step, stop, start, largest] => {
                let (step, largest): (f64, f64) = (step.parse().ok()?, largest.parse().ok()?);
                *analysis = format!("tran {} {stop} {start} {}", deck::number(step / 2.0), deck::number(largest / 2.0));
                changed = true;
            }
            _ => {}
        }
    }
    finer.label = format!("{}-half-step", job.label);
    changed.then_some(finer)
}

impl Pool {
    pub fn new(run_folder: &Path, spiceinit: &Path, workers: usize, cache: Cache) -> Result<Pool> {
        if workers == 0 {
            bail!("--jobs must be at least 1");
        }
        let lock = RunLock::take(run_folder)?;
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
            _lock: lock,
        })
    }

    pub fn cache(&self) -> &Cache {
        &self.cache
    }

    pub fn key(&self, job: &Job, conditions: &Conditions) -> Result<String> {
        Ok(self.cache.key(&deck::expanded(&job.deck)?, &job.commands(), &job.definition(conditions)))
    }

    /// Runs one job on this thread's worker. `stepped` loads the deck afresh and sets source
    /// stepping and the raised DC iteration limit first, and the session is closed after it, so
    /// that no later job inherits the options.
    fn simulate(&self, job: &Job, conditions: &Conditions, stepped: bool) -> Result<(Figures, f64)> {
        let worker = rayon::current_thread_index().unwrap_or(0) % self.workers;
        let mut slot = self.sessions[worker].lock().unwrap();
        let folder = self.run_folder.join(format!("worker-{worker}"));
        if slot.is_none() {
            *slot = Some((Session::open(&folder, &self.spiceinit)?, String::new()));
        }
        let start = std::time::Instant::now();
        let result = (|| -> Result<Figures> {
            let (session, loaded) = slot.as_mut().unwrap();
            if *loaded != job.deck || stepped {
                session.load(&job.deck)?;
                *loaded = job.deck.clone();
            }
            if stepped {
                session.command(&format!("option srcsteps={SOURCE_STEPS} itl1={DC_ITERATIONS}"))?;
            }
            let mut plots = Vec::new();
            for (alters, analysis) in &job.steps {
                for alter in alters {
                    session.command(alter)?;
                }
                let vectors: Vec<&str> = job.vectors.iter().map(String::as_str).collect();
                plots.push(session.run_measured(analysis, job.measurement.after_analysis(), &vectors)?);
            }
            job::figures(job, &plots, conditions)
        })();
        let seconds = start.elapsed().as_secs_f64();
        if stepped {
            *slot = None;
        }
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
        // indicatif draws nothing without a terminal, so a log (CI) gets a line at every tenth
        let plain = !std::io::stderr().is_terminal();
        let done = AtomicUsize::new(0);
        let step = jobs.len().div_ceil(10).max(1);
        let progress = |label: &str| {
            bar.inc(1);
            bar.set_message(label.to_string());
            let count = done.fetch_add(1, Ordering::Relaxed) + 1;
            if plain && (count % step == 0 || count == jobs.len()) {
                eprintln!("{title}: {count}/{} jobs ({:.0} s)", jobs.len(), bar.elapsed().as_secs_f64());
            }
        };
        let counts = Mutex::new(Tally::default());

        let results: Vec<Result<Figures>> = self.threads.install(|| {
            jobs.par_iter()
                .with_max_len(1)
                .map(|job| {
                    let key = self.key(job, conditions)?;
                    if let Some(mut figures) = self.cache.get(&key)? {
                        let mut counts = counts.lock().unwrap();
                        counts.cached += 1;
                        match take_seconds(&mut figures) {
                            Some(seconds) => counts.cached_seconds += seconds,
                            None => counts.cached_untimed += 1,
                        }
                        if figures.iter().any(|(name, _)| name == RERUN_MARK) {
                            figures.retain(|(name, _)| name != RERUN_MARK);
                            counts.rerun.push(job.label.clone());
                        }
                        if figures.iter().any(|(name, _)| name == STEPPED_MARK) {
                            figures.retain(|(name, _)| name != STEPPED_MARK);
                            counts.stepped.push(job.label.clone());
                        }
                        drop(counts);
                        progress(&job.label);
                        return Ok(figures);
                    }
                    // A transient that stops on "timestep too small" runs once more at half the step,
                    // which the time-step study shows to be no less accurate. The rerun's figures are
                    // cached under the first job's key with a mark, so a cached unit still reports it.
                    // A job without a transient whose operating point is not found runs once more,
                    // from a fresh load of its deck, with source stepping in SOURCE_STEPS steps and
                    // DC_ITERATIONS Newton iterations. Its
                    // figures are cached with a mark of their own.
                    let finer = at_half_step(job);
                    let (figures, seconds, rerun, stepped) = match (self.simulate(job, conditions, false), &finer) {
                        (Ok((figures, seconds)), _) => (figures, seconds, false, false),
                        (Err(error), Some(finer)) if format!("{error:#}").contains("Timestep too small") => {
                            let (figures, seconds) = self.simulate(finer, conditions, false).map_err(|again| again.context(format!("{:#}", error)))?;
                            (figures, seconds, true, false)
                        }
                        (Err(error), None) if no_operating_point(&format!("{error:#}")) => {
                            let (figures, seconds) = self.simulate(job, conditions, true).map_err(|again| again.context(format!("{:#}", error)))?;
                            (figures, seconds, false, true)
                        }
                        (Err(error), _) => return Err(error),
                    };
                    let mut stored = figures.clone();
                    if rerun {
                        stored.push((RERUN_MARK.to_string(), 1.0));
                    }
                    if stepped {
                        stored.push((STEPPED_MARK.to_string(), 1.0));
                    }
                    stored.push((SECONDS_MARK.to_string(), seconds));
                    self.cache.put(&key, &stored)?;
                    {
                        let mut counts = counts.lock().unwrap();
                        counts.simulated += 1;
                        counts.analyses += job.steps.len();
                        counts.solve_seconds += seconds;
                        let entry = counts.by_kind.entry(kind(&job.label).to_string()).or_default();
                        entry.0 += 1;
                        entry.1 += seconds;
                        if rerun {
                            counts.rerun.push(job.label.clone());
                        }
                        if stepped {
                            counts.stepped.push(job.label.clone());
                        }
                    }
                    progress(&job.label);
                    Ok(figures)
                })
                .collect()
        });
        bar.finish();

        tally.add(&counts.into_inner().unwrap());
        results.into_iter().collect()
    }
}

/// The jobs of one unit as they run: the pool's counts, and every job's cache key in the order
/// run, whose digest is the unit's run id.
pub struct Run<'a> {
    pool: &'a Pool,
    conditions: &'a Conditions,
    pub tally: Tally,
    keys: Vec<String>,
}

impl<'a> Run<'a> {
    pub fn new(pool: &'a Pool, conditions: &'a Conditions) -> Run<'a> {
        Run { pool, conditions, tally: Tally::default(), keys: Vec::new() }
    }

    pub fn jobs(&mut self, jobs: &[Job], title: &str) -> Result<Vec<Figures>> {
        for job in jobs {
            self.keys.push(self.pool.key(job, self.conditions)?);
        }
        self.pool.run(jobs, self.conditions, title, &mut self.tally)
    }

    pub fn id(&self) -> String {
        cache::digest(self.keys.join("\n").as_bytes())[..12].to_string()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_job_kind_is_the_first_word_of_its_label() {
        assert_eq!(kind("pad_to_core-0.12ns-0.002pF"), "pad_to_core");
        assert_eq!(kind("capacitance-ac-pad"), "capacitance");
        assert_eq!(kind("logic"), "logic");
    }

    #[test]
    fn an_operating_point_that_ngspice_did_not_find_is_told_from_other_failures() {
        // as ngspice 45 printed them for the c2p capacitance of sg13g2_IOPadInOut4mA at typ_1p2V_3p3V_25C, level 60%
        assert!(no_operating_point("stderr Error: Transient op failed, timestep too small | stderr Error: The operating point could not be simulated successfully. | stderr doAnalyses: AC:  Timestep too small"));
        assert!(no_operating_point("AC operating point failed -"));
        assert!(!no_operating_point("stderr doAnalyses: TRAN:  Timestep too small; time = 1.2e-09"));
        assert!(!no_operating_point("vector pad not found"));
    }

    #[test]
    fn an_entry_gives_up_its_seconds_and_keeps_its_figures() {
        let mut figures: Figures = vec![("delay".into(), 1.5e-9), (SECONDS_MARK.into(), 12.25), ("transition".into(), 2.5e-9)];
        assert_eq!(take_seconds(&mut figures), Some(12.25));
        assert_eq!(figures, vec![("delay".to_string(), 1.5e-9), ("transition".to_string(), 2.5e-9)]);
        // an entry written before entries kept their seconds
        assert_eq!(take_seconds(&mut figures), None);
        assert_eq!(figures.len(), 2);
    }

    #[test]
    fn half_step_halves_every_transient_and_nothing_else() {
        let job = Job {
            label: "nokit".into(),
            deck: String::new(),
            steps: vec![(vec!["alter vpad dc = 0".into()], "tran 5.000000e-12 2.781267e-8".into()), (Vec::new(), "op".into())],
            vectors: Vec::new(),
            measurement: crate::job::Measurement::HandCheck,
        };
        let finer = at_half_step(&job).unwrap();
        assert_eq!(finer.steps[0], (vec!["alter vpad dc = 0".to_string()], "tran 2.500000e-12 2.781267e-8".to_string()));
        assert_eq!(finer.steps[1].1, "op");
        assert_eq!(finer.label, "nokit-half-step");
        let operating_point = Job { steps: vec![(Vec::new(), "op".into())], ..job.clone() };
        assert!(at_half_step(&operating_point).is_none());
        // a largest step is halved with the step, and the start time is kept
        let bounded = Job { steps: vec![(Vec::new(), "tran 2.000000e-12 1.373800e-8 0 2.000000e-12".into())], ..job.clone() };
        assert_eq!(at_half_step(&bounded).unwrap().steps[0].1, "tran 1.000000e-12 1.373800e-8 0 1.000000e-12");
        let garbled = Job { steps: vec![(Vec::new(), "tran fast 1e-9".into())], ..job };
        assert!(at_half_step(&garbled).is_none());
    }

    #[test]
    fn a_second_run_in_the_same_folder_is_refused() {
        let folder = std::env::temp_dir().join(format!("ecpadwear-lock-{}", std::process::id()));
        fs::remove_dir_all(&folder).ok();
        let first = RunLock::take(&folder).unwrap();
        let error = RunLock::take(&folder).err().unwrap().to_string();
        assert!(error.contains("held by ecpadwear process"), "{error}");
        drop(first);
        let again = RunLock::take(&folder).unwrap();
        drop(again);
        // a lock left by a process that has ended is taken over
        fs::write(folder.join("lock"), "999999999\n").unwrap();
        assert!(RunLock::take(&folder).is_ok());
        fs::remove_dir_all(&folder).ok();
    }
}
