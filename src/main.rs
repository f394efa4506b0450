use anyhow::Result;
use clap::{Args, Parser, Subcommand};
use ecpadwear::unit;
use std::path::PathBuf;
use std::process::ExitCode;

#[derive(Parser)]
#[command(name = "ecpadwear", version, about = "Characterises the sg13g2_io output-enabled pads in ngspice and writes Liberty")]
struct Cli {
    #[command(subcommand)]
    command: Option<Command>,
}

/// One cell at one corner, and where and how it runs.
#[derive(Args)]
struct UnitArgs {
    #[arg(long, default_value = "sg13g2_IOPadTriOut16mA")]
    cell: String,
    #[arg(long, default_value = "typ_1p2V_3p3V_25C")]
    corner: String,
    /// a temperature (C) in place of the corner's own; outside -40 to 125 C the tables are flagged as extrapolated
    #[arg(long, allow_negative_numbers = true)]
    temperature: Option<f64>,
    /// ngspice workers, one thread and one library copy each
    #[arg(long, default_value_t = 2)]
    jobs: usize,
    #[arg(long, default_value = "build")]
    build: PathBuf,
    /// a BTI stress file (level, device type, dvth in V, mobility ratio); with --level, the aged units
    #[arg(long)]
    stress: Option<PathBuf>,
    /// stress levels to characterise after the fresh unit: a list such as 50,100, or all
    #[arg(long)]
    level: Option<String>,
    /// a total ionising dose file (dose in krad(SiO2), device type, signed dvth in V, mobility
    /// ratio); the dose units follow the fresh unit, at every dose of the file unless --dose-at
    #[arg(long)]
    dose: Option<PathBuf>,
    /// the doses to characterise: a list such as 100,300, or all
    #[arg(long)]
    dose_at: Option<String>,
    /// combined points of a level and a dose, each LEVEL:DOSE (for example 100:1000); each
    /// device type takes the sum of the two dvth and the product of the two ratios
    #[arg(long)]
    combined: Option<String>,
    /// write each stress point's netlist and run its read-back and device-current gates only
    #[arg(long)]
    gates_only: bool,
    /// subset: an aged unit runs its data, enable and pad to p2c arcs at a subset of the grid and
    /// fills the rest from the fresh unit; full: every grid point
    #[arg(long, default_value = "subset")]
    aged_grid: ecpadwear::fill::AgedGrid,
}

impl UnitArgs {
    fn options(self) -> unit::Options {
        unit::Options { cell: self.cell, corner: self.corner, temperature: self.temperature, build: self.build, jobs: self.jobs }
    }
}

fn gate_exit(passed: bool, report: &std::path::Path) -> ExitCode {
    if passed {
        ExitCode::SUCCESS
    } else {
        eprintln!("ecpadwear: a gate was missed or a level was not characterised; see {}", report.display());
        ExitCode::from(1)
    }
}

#[derive(Subcommand)]
enum Command {
    /// Characterise one cell at one corner, run our own gates and write its Liberty
    Run(UnitArgs),
    /// Compare the corner points of every arc at several largest time steps with a 2.5 ps reference
    StepStudy(UnitArgs),
    /// Compare the tables of one cell in two Liberty files, as a share of the unseen-point budget
    Compare {
        #[arg(long, default_value = "sg13g2_IOPadTriOut16mA")]
        cell: String,
        /// the largest share of the 5% or 2 ps budget that passes: the time-step study's by default,
        /// 0.5 for a fill against the full grid
        #[arg(long, default_value_t = ecpadwear::study::BUDGET_SHARE)]
        bound: f64,
        first: PathBuf,
        second: PathBuf,
    },
    /// Audit the kit's output-enabled pads at one corner against our runs and write build/reports/CORNER/audit.md
    Audit {
        #[arg(long, default_value = "typ_1p2V_3p3V_25C")]
        corner: String,
        /// a pad to characterise (repeatable); every selected pad when none is given
        #[arg(long = "cell")]
        cells: Vec<String>,
        #[arg(long, default_value_t = 2)]
        jobs: usize,
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// Characterise, gate, sign off and audit every output-enabled pad at every kit corner, and with
    /// --stress age each at its levels; a release only with an empty pending list
    Release {
        /// ngspice workers, shared by every unit; as many cells are aged at once
        #[arg(long, default_value_t = 2)]
        jobs: usize,
        /// sign-off runs at once
        #[arg(long, default_value_t = 2)]
        signoff_jobs: usize,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// a pad to run (repeatable); every selected pad when none is given
        #[arg(long = "cell")]
        cells: Vec<String>,
        /// a kit corner to run (repeatable); all six when none is given
        #[arg(long = "corner")]
        corners: Vec<String>,
        /// a BTI stress file: each pad is aged at its levels after its fresh unit
        #[arg(long)]
        stress: Option<PathBuf>,
        /// the stress levels with --stress: a list such as 50,100, or all (10 to 100)
        #[arg(long)]
        level: Option<String>,
    },
    /// Time the pad ring of sta/pad_ring.v in OpenSTA from our Liberty and its SDF, and its loop paths in ngspice
    Ring {
        #[arg(long, default_value = "slow_1p08V_3p0V_125C")]
        corner: String,
        /// the stress file of the aged pad Liberty
        #[arg(long)]
        stress: Option<PathBuf>,
        /// stress levels, 0 being fresh: a list such as 0,100, or all
        #[arg(long, default_value = "0")]
        level: String,
        #[arg(long, default_value_t = 2)]
        jobs: usize,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// largest ngspice step (s) in place of the ring's own, for a step study; the report takes
        /// the step in its name
        #[arg(long)]
        time_step: Option<f64>,
    },
    /// The note on dose for a mission designer: every arc against dose, the arcs that get faster,
    /// the disabled pad's leakage and the combined points against BTI alone; reads build/lib
    DoseNote {
        /// the dose file that the dosed Liberty in build/lib was written from
        #[arg(long)]
        dose: PathBuf,
        /// the stress file of the combined points
        #[arg(long)]
        stress: Option<PathBuf>,
        /// combined points, each LEVEL:DOSE (for example 100:1000)
        #[arg(long)]
        combined: Option<String>,
        /// a pad (repeatable)
        #[arg(long = "cell", default_values_t = ["sg13g2_IOPadTriOut16mA".to_string(), "sg13g2_IOPadInOut16mA".to_string()])]
        cells: Vec<String>,
        #[arg(long, default_value = "slow_1p08V_3p0V_125C")]
        corner: String,
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// How the supply sets the ageing: aged over fresh at 0.1 ns and 1 pF across the kit's corners,
    /// the square law beside it, and each stage of the pad aged alone in ngspice; reads build/lib
    Supply {
        /// the stress file that the aged Liberty in build/lib was written from
        #[arg(long)]
        stress: PathBuf,
        /// a pad to study (repeatable)
        #[arg(long = "cell", default_values_t = ["sg13g2_IOPadTriOut16mA".to_string(), "sg13g2_IOPadInOut16mA".to_string()])]
        cells: Vec<String>,
        /// a kit corner (repeatable); all six when none is given
        #[arg(long = "corner")]
        corners: Vec<String>,
        /// the stress levels: a list such as 50,100, or all
        #[arg(long, default_value = "50,100")]
        level: String,
        #[arg(long, default_value_t = 2)]
        jobs: usize,
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// Run the operating point of the HBT cells of cells/hbt at each input state and gate it,
    /// and write build/reports/hbt/operating_point.md; characterise the cells that pass and write
    /// build/lib/CORNER/ecpadwear_hbt.lib
    Hbt {
        /// a kit corner (repeatable); all six when none is given
        #[arg(long = "corner")]
        corners: Vec<String>,
        /// characterise each cell that passes its operating point, and write its Liberty
        #[arg(long)]
        characterise: bool,
        /// also run every midpoint of each grid, the centres of its cells and the middles of its
        /// edges, which gate as unseen points do
        #[arg(long)]
        midpoints: bool,
        /// with --midpoints, rounds that cut every interval whose midpoints miss the bound into thirds
        #[arg(long, default_value_t = 0, requires = "midpoints")]
        refine: usize,
        /// with --midpoints, put each cell's final grid at each corner run into this grid file
        #[arg(long, value_name = "FILE", requires = "midpoints")]
        write_grids: Option<PathBuf>,
        /// write the sign-off's corner file of each corner (levels of every CML pin) into this folder
        #[arg(long, value_name = "FOLDER")]
        write_levels: Option<PathBuf>,
        #[arg(long, default_value_t = 2)]
        jobs: usize,
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// List the output-enabled pads that the kit netlist holds
    Pads,
}

fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(code) => code,
        Err(error) => {
            eprintln!("ecpadwear: error: {error:#}");
            ExitCode::from(2)
        }
    }
}

fn run(cli: Cli) -> Result<ExitCode> {
    let command = cli.command.unwrap_or(Command::Run(UnitArgs {
        cell: "sg13g2_IOPadTriOut16mA".into(),
        corner: "typ_1p2V_3p3V_25C".into(),
        temperature: None,
        jobs: 2,
        build: unit::default_build(),
        stress: None,
        level: None,
        dose: None,
        dose_at: None,
        combined: None,
        gates_only: false,
        aged_grid: ecpadwear::fill::AgedGrid::Subset,
    }));
    match command {
        Command::Run(mut args) => {
            let (stress, level, dose, dose_at, combined) = (args.stress.take(), args.level.take(), args.dose.take(), args.dose_at.take(), args.combined.take());
            if stress.is_none() && dose.is_none() {
                if level.is_some() || dose_at.is_some() || combined.is_some() || args.gates_only {
                    anyhow::bail!("--level and --combined need --stress FILE, --dose-at and --combined need --dose FILE");
                }
                let outcome = unit::run(&args.options())?;
                print!("{}", unit::summary(&outcome));
                return Ok(gate_exit(outcome.gates.iter().all(|gate| gate.passed), &outcome.report));
            }
            let levels = match (&stress, level) {
                (Some(_), Some(level)) => ecpadwear::ageing::parse_levels(&level)?,
                (Some(_), None) if combined.is_none() && dose.is_none() => anyhow::bail!("--stress needs --level (for example --level 50,100 or --level all)"),
                (None, Some(_)) => anyhow::bail!("--level needs --stress FILE"),
                _ => Vec::new(),
            };
            let doses = match (&dose, dose_at) {
                (Some(path), Some(at)) => ecpadwear::point::parse_doses(&at, &ecpadwear::dose::Dose::read(path)?)?,
                // with --combined and no --dose-at, the dose file gives the combined points only
                (Some(_), None) if combined.is_some() => Vec::new(),
                (Some(path), None) => ecpadwear::point::parse_doses("all", &ecpadwear::dose::Dose::read(path)?)?,
                (None, Some(_)) => anyhow::bail!("--dose-at needs --dose FILE"),
                (None, None) => Vec::new(),
            };
            let pairs = match &combined {
                Some(text) if stress.is_some() && dose.is_some() => ecpadwear::point::parse_combined(text)?,
                Some(_) => anyhow::bail!("--combined needs --stress FILE and --dose FILE"),
                None => Vec::new(),
            };
            let points = ecpadwear::point::Point::list(&levels, &doses, &pairs);
            let (aged_grid, gates_only) = (args.aged_grid, args.gates_only);
            let outcome = ecpadwear::ageing::run(&ecpadwear::ageing::Options { unit: args.options(), stress, dose, points, aged_grid, gates_only })?;
            print!("{}", ecpadwear::ageing::summary(&outcome));
            Ok(gate_exit(outcome.passed(), &outcome.fresh.report))
        }
        Command::StepStudy(args) => {
            let report = ecpadwear::study::run(&args.options())?;
            eprintln!("study written to {}", report.display());
            Ok(ExitCode::SUCCESS)
        }
        Command::Compare { cell, bound, first, second } => {
            ecpadwear::study::within_bound(0.0, bound)?;
            let arcs = ecpadwear::study::compare_libraries(&first, &second, &cell)?;
            let mut passed = true;
            for (share, table) in &arcs {
                let within = ecpadwear::study::within_bound(*share, bound)?;
                passed &= within;
                println!("{} {cell} {table}: largest difference {share:.3} of the 5% or 2 ps budget (bound {bound})", if within { "PASS" } else { "MISS" });
            }
            Ok(if passed { ExitCode::SUCCESS } else { ExitCode::from(1) })
        }
        Command::Audit { corner, cells, jobs, build } => {
            let outcome = ecpadwear::audit::corner::run(&ecpadwear::audit::corner::Options { corner, cells, build, jobs })?;
            let missed: Vec<_> = outcome.gates.iter().filter(|gate| !gate.passed).collect();
            for gate in &missed {
                println!("MISS {}", gate.line);
            }
            println!("audit: {} findings, {} of {} gates pass; report {}, short copy {}", outcome.findings, outcome.gates.len() - missed.len(), outcome.gates.len(), outcome.report.display(), outcome.short.display());
            Ok(if missed.is_empty() { ExitCode::SUCCESS } else { ExitCode::from(1) })
        }
        Command::Release { jobs, signoff_jobs, build, cells, corners, stress, level } => {
            let levels = match (&stress, level) {
                (Some(_), Some(level)) => ecpadwear::ageing::parse_levels(&level)?,
                (Some(_), None) => ecpadwear::ageing::parse_levels("all")?,
                (None, Some(_)) => anyhow::bail!("--level needs --stress FILE"),
                (None, None) => Vec::new(),
            };
            let outcome = ecpadwear::release::run(&ecpadwear::release::Options { build, jobs, signoff_jobs, cells, corners, stress, levels })?;
            print!("{}", ecpadwear::release::summary(&outcome)?);
            let tallies = outcome.units.iter().map(|unit| &unit.cost.tally).chain(outcome.setup.iter().map(|(_, tally)| tally));
            let (simulated, cached) = tallies.fold((0, 0), |(simulated, cached), tally| (simulated + tally.simulated, cached + tally.cached));
            eprintln!("release: {simulated} jobs simulated, {cached} from the cache; summary written to {}", outcome.summary.display());
            Ok(if outcome.released() { ExitCode::SUCCESS } else { ExitCode::from(1) })
        }
        Command::Ring { corner, stress, level, jobs, build, time_step } => {
            let levels = ecpadwear::stress::parse_levels(&level)?;
            let outcome = ecpadwear::ring::run(&ecpadwear::ring::Options { corner, stress, levels, build, jobs, time_step })?;
            print!("{}", ecpadwear::ring::summary(&outcome));
            Ok(if outcome.passed() { ExitCode::SUCCESS } else { ExitCode::from(1) })
        }
        Command::DoseNote { dose, stress, combined, cells, corner, build } => {
            let combined = combined.as_deref().map(ecpadwear::point::parse_combined).transpose()?.unwrap_or_default();
            let path = ecpadwear::dose_note::write(&ecpadwear::dose_note::Options { corner, cells, dose, stress, combined, build })?;
            println!("dose note written to {}", path.display());
            Ok(ExitCode::SUCCESS)
        }
        Command::Supply { stress, cells, corners, level, jobs, build } => {
            let levels = ecpadwear::ageing::parse_levels(&level)?;
            if levels.is_empty() {
                anyhow::bail!("--level {level} names no aged level");
            }
            let study = ecpadwear::supply::run(&ecpadwear::supply::Options { stress, cells, corners, levels, build, jobs })?;
            print!("{}", ecpadwear::supply::report(&study)?);
            eprintln!("supply: {} jobs simulated, {} from the cache; report written to {}", study.tally.simulated, study.tally.cached, study.report.display());
            Ok(if study.passed() { ExitCode::SUCCESS } else { ExitCode::from(1) })
        }
        Command::Hbt { corners, characterise, midpoints, refine, write_grids, write_levels, jobs, build } => {
            let options = ecpadwear::hbt::Options { corners: corners.clone(), build: build.clone(), jobs };
            let pool = ecpadwear::hbt::pool(&options)?;
            let (checked, report) = ecpadwear::hbt::run(&options, &pool)?;
            let mut passed = true;
            for gate in checked.iter().flat_map(|checked| checked.gates.iter()).filter(|gate| !gate.passed) {
                println!("MISS {}", gate.line);
                passed = false;
            }
            println!("report {}", report.display());
            let corners: Vec<String> = if corners.is_empty() { ecpadwear::kit::Corner::all().into_iter().map(|corner| corner.name).collect() } else { corners };
            if let Some(folder) = write_levels {
                for path in ecpadwear::cml::write_levels(&checked, &corners, &folder)? {
                    println!("levels {}", path.display());
                }
            }
            if characterise {
                let outcomes = ecpadwear::cml::run(&ecpadwear::cml::Options { corners, build, jobs, midpoints, refine, write_grids }, &checked, &pool)?;
                for outcome in &outcomes {
                    for line in &outcome.left_out {
                        println!("MISS {line}");
                        passed = false;
                    }
                    println!("library {} (run {})", outcome.library.display(), outcome.run);
                    println!("report {}", outcome.report.display());
                }
            }
            Ok(gate_exit(passed, &report))
        }
        Command::Pads => {
            let kit = ecpadwear::kit::Kit::locate()?;
            for pad in kit.pads()? {
                println!("{} {:?} {}", pad.name, pad.kind, pad.ports.join(" "));
            }
            Ok(ExitCode::SUCCESS)
        }
    }
}
