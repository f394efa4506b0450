use anyhow::{Context, Result, anyhow, bail};
use ecpadwear::deck::SPICE_OPTIONS;
use ecpadwear::diodes::{self, antenna_substitute};
use ecpadwear::kit::{Kit, parse_subckts};
use ecpadwear::netlist::{AntennaSize, antenna_sizes};
use ecpadwear::session::Session;
use std::f64::consts::PI;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

const BIASES: [f64; 3] = [0.5, 1.65, 3.3]; // reverse, V
const TEMPERATURES: [f64; 2] = [25.0, 125.0]; // C
const FREQUENCY: f64 = 1e6;
const TOLERANCE: f64 = 0.01;
const GMIN: f64 = 1e-24;
const GMIN_LOWER: f64 = 1e-27;
const GMIN_SHARE: f64 = 1e-3; // largest change of a current when gmin drops by 1000
const RATIO_TOLERANCE: f64 = 1e-3;
const TRANSIENT: &str = "tran 10p 20n";
const TRANSIENT_END: f64 = 20e-9;
const POINT_BUDGET: usize = 5000; // accepted time points of one transient, 2.5 times what the substitute needs

#[derive(Clone, Copy, Debug, PartialEq)]
enum Models {
    Kit,
    Substitute,
}

impl Models {
    fn label(self) -> &'static str {
        match self {
            Models::Kit => "kit",
            Models::Substitute => "substitute",
        }
    }
}

/// Where the test's inputs are: the kit's diodes, its pad netlist and our substitute written from them.
struct Inputs {
    run: PathBuf,
    spiceinit: PathBuf,
    library: PathBuf,
    library_text: String,
    substitute_text: String,
    sizes: Vec<AntennaSize>,
}

fn inputs(name: &str) -> Inputs {
    let kit = Kit::locate().unwrap();
    let run = root().join("build/run").join(name);
    if run.exists() {
        fs::remove_dir_all(&run).unwrap();
    }
    fs::create_dir_all(&run).unwrap();
    let library = kit.models_dir().join("diodes.lib");
    let library_text = fs::read_to_string(&library)
        .unwrap_or_else(|error| panic!("{}: {error}", library.display()));
    let substitute_text = antenna_substitute(&library_text, &library).unwrap();
    let netlist = kit.io_spice();
    let netlist_text = fs::read_to_string(&netlist)
        .unwrap_or_else(|error| panic!("{}: {error}", netlist.display()));
    let sizes = antenna_sizes(&netlist_text, &netlist).unwrap();
    assert_eq!(sizes.len(), 6, "{sizes:?}");
    Inputs {
        run,
        spiceinit: kit.spiceinit(),
        library,
        library_text,
        substitute_text,
        sizes,
    }
}

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn template(name: &str) -> String {
    let path = root().join("decks").join(name);
    fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

fn micrometres(value: &str) -> Result<f64> {
    value
        .strip_suffix("um")
        .and_then(|number| number.parse::<f64>().ok())
        .ok_or_else(|| anyhow!("size {value} is not in um"))
}

fn relative(ours: f64, kit: f64) -> f64 {
    (ours - kit).abs() / kit.abs()
}

fn device(size: &AntennaSize, models: Models) -> Result<String> {
    Ok(match models {
        Models::Kit => size.device.clone(),
        Models::Substitute => diodes::renamed_subckt(&size.device)
            .context("not an antenna diode")?
            .to_string(),
    })
}

/// Every diode of a subckt as its `@d.xd.NAME[id]` vector, with the sign that turns id into
/// current from the cathode port (the second) into the subckt.
fn junctions(text: &str, path: &Path, subckt: &str) -> Result<Vec<(String, f64)>> {
    let subckts = parse_subckts(text, path)?;
    let found = subckts
        .iter()
        .find(|candidate| candidate.name.eq_ignore_ascii_case(subckt))
        .ok_or_else(|| anyhow!("{}: no subckt {subckt}", path.display()))?;
    let [_, cathode] = found.ports.as_slice() else {
        bail!("{subckt} has {} ports, not two", found.ports.len());
    };
    let mut vectors = Vec::new();
    for line in &found.body {
        let words: Vec<&str> = line.split_whitespace().collect();
        let [name, anode_node, cathode_node, ..] = words.as_slice() else {
            continue;
        };
        if !name.starts_with(['d', 'D']) {
            continue;
        }
        let sign = match (*anode_node == cathode, *cathode_node == cathode) {
            (true, false) => 1.0,
            (false, true) => -1.0,
            _ => continue,
        };
        vectors.push((format!("@d.xd.{}[id]", name.to_ascii_lowercase()), sign));
    }
    Ok(vectors)
}

fn fill(template: &str, values: &[(&str, String)]) -> Result<String> {
    let mut text = template.to_string();
    for (name, value) in values {
        text = text.replace(&format!("{{{name}}}"), value);
    }
    if text.contains(['{', '}']) {
        bail!("a deck template holds a placeholder that is not filled: {text}");
    }
    Ok(text)
}

// QUALIFICATION

#[derive(Clone, Debug)]
struct Point {
    area: f64,      // reverse current of the area junction D1, A
    perimeter: f64, // and of the perimeter junction D2
    current: f64,   // reverse current of the whole diode, A
    current_lower_gmin: f64,
    capacitance: f64, // F
}

struct Measured {
    size: AntennaSize,
    temperature: f64,
    kit: Vec<Result<Point>>,
    substitute: Vec<Result<Point>>,
}

impl Measured {
    fn points(&self, models: Models) -> &[Result<Point>] {
        match models {
            Models::Kit => &self.kit,
            Models::Substitute => &self.substitute,
        }
    }
}

struct Bench {
    session: Session,
    run: PathBuf,
    spiceinit: PathBuf,
    template: String,
    library: PathBuf,
    library_text: String,
    substitute: PathBuf,
    substitute_text: String,
}

impl Bench {
    fn new(inputs: &Inputs, substitute_text: &str, label: &str) -> Bench {
        let substitute = inputs.run.join(format!("{label}.lib"));
        fs::write(&substitute, substitute_text).unwrap();
        Bench {
            session: Session::open(&inputs.run.join(label), &inputs.spiceinit).unwrap(),
            run: inputs.run.join(label),
            spiceinit: inputs.spiceinit.clone(),
            template: template("diode_qual.sp"),
            library: inputs.library.clone(),
            library_text: inputs.library_text.clone(),
            substitute: fs::canonicalize(&substitute).unwrap(),
            substitute_text: substitute_text.to_string(),
        }
    }

    fn junctions(&self, size: &AntennaSize, models: Models) -> Result<Vec<(String, f64)>> {
        let name = device(size, models)?;
        match models {
            Models::Kit => junctions(&self.library_text, &self.library, &name),
            Models::Substitute => junctions(&self.substitute_text, &self.substitute, &name),
        }
    }

    fn reverse_current(&mut self, junctions: &[(String, f64)]) -> Result<Vec<f64>> {
        let names: Vec<&str> = junctions.iter().map(|(name, _)| name.as_str()).collect();
        let plot = self.session.run("op", &names)?;
        let mut currents = Vec::new();
        for (name, sign) in junctions {
            let values = plot.real(name)?;
            let [value] = values else {
                bail!("{name} holds {} values after op", values.len())
            };
            currents.push(sign * value);
        }
        Ok(currents)
    }

    fn point(&mut self, bias: f64, junctions: &[(String, f64)]) -> Result<Point> {
        self.session.command(&format!("alter vd dc={bias}"))?;
        let currents = self.reverse_current(junctions)?;
        let main = |name: &str| {
            junctions
                .iter()
                .position(|(vector, _)| vector == &format!("@d.xd.{name}[id]"))
                .map(|index| currents[index])
                .ok_or_else(|| anyhow!("no junction {name}"))
        };

        self.session
            .command(&format!("option gmin={GMIN_LOWER:e}"))?;
        let lower = self.reverse_current(junctions);
        self.session.command(&format!("option gmin={GMIN:e}"))?;
        let current_lower_gmin = lower?.iter().sum();

        let plot = self.session.run(
            &format!("ac lin 1 {FREQUENCY:e} {FREQUENCY:e}"),
            &["vd#branch"],
        )?;
        let values = plot.complex("vd#branch")?;
        let [(_, imaginary)] = values else {
            bail!("vd#branch holds {} values after ac", values.len())
        };
        Ok(Point {
            area: main("d1")?,
            perimeter: main("d2")?,
            current: currents.iter().sum(),
            current_lower_gmin,
            capacitance: -imaginary / (2.0 * PI * FREQUENCY),
        })
    }

    fn reopen(&mut self) -> Result<()> {
        self.session = Session::open(&self.run, &self.spiceinit)?;
        Ok(())
    }

    fn deck(&self, size: &AntennaSize, models: Models, temperature: f64) -> Result<(String, Vec<(String, f64)>)> {
        let junctions = self.junctions(size, models)?;
        let saves: Vec<&str> = junctions.iter().map(|(name, _)| name.as_str()).collect();
        let deck = fill(
            &self.template,
            &[
                ("device", device(size, models)?),
                ("l", size.l.clone()),
                ("w", size.w.clone()),
                ("substitute", self.substitute.display().to_string()),
                ("temperature", format!("{temperature}")),
                ("gmin", format!("{GMIN:e}")),
                ("junctions", saves.join(" ")),
            ],
        )?;
        Ok((deck, junctions))
    }

    /// Every bias of one diode. After a failed run the library is reopened and the deck loaded again.
    fn measure(&mut self, size: &AntennaSize, models: Models, temperature: f64) -> Vec<Result<Point>> {
        let (deck, junctions) = match self.deck(size, models, temperature) {
            Ok(found) => found,
            Err(error) => return BIASES.iter().map(|_| Err(anyhow!("{error:#}"))).collect(),
        };
        let mut loaded = false;
        let mut points = Vec::new();
        for bias in BIASES {
            let point = if loaded {
                self.point(bias, &junctions)
            } else {
                self.session.load(&deck).and_then(|_| {
                    loaded = true;
                    self.point(bias, &junctions)
                })
            };
            if point.is_err() {
                loaded = false;
                if let Err(error) = self.reopen() {
                    points.push(point.map_err(|first| anyhow!("{first:#}, then reopening failed: {error:#}")));
                    continue;
                }
            }
            points.push(point);
        }
        points
    }
}

/// The outcome of comparing the substitute with the kit: misses of the 1% bound, and failures,
/// which are runs that did not complete or results that cannot be trusted.
struct Qualification {
    results: Vec<Measured>,
    misses: Vec<String>,
    failures: Vec<String>,
    report: String,
}

fn qualify(bench: &mut Bench, sizes: &[AntennaSize], temperatures: &[f64]) -> Qualification {
    let mut results = Vec::new();
    for temperature in temperatures {
        for size in sizes {
            results.push(Measured {
                size: size.clone(),
                temperature: *temperature,
                kit: bench.measure(size, Models::Kit, *temperature),
                substitute: bench.measure(size, Models::Substitute, *temperature),
            });
        }
    }

    let mut misses = Vec::new();
    let mut failures = Vec::new();
    let mut report = String::new();
    writeln!(report, "device     l        w        bias  temp  I kit (A)    I subst (A)  dI       C kit (F)    C subst (F)  dC").unwrap();
    for measured in &results {
        let size = &measured.size;
        for (index, bias) in BIASES.iter().enumerate() {
            let name = format!(
                "{} l={} w={} at {bias} V, {} C",
                size.device, size.l, size.w, measured.temperature
            );
            let (kit, substitute) = match (&measured.kit[index], &measured.substitute[index]) {
                (Ok(kit), Ok(substitute)) => (kit, substitute),
                (kit, substitute) => {
                    if let Err(error) = kit {
                        failures.push(format!("{name}: the kit's diode did not simulate: {error:#}"));
                    }
                    if let Err(error) = substitute {
                        failures.push(format!("{name}: the substitute did not simulate: {error:#}"));
                    }
                    continue;
                }
            };
            let current_error = relative(substitute.current, kit.current);
            let capacitance_error = relative(substitute.capacitance, kit.capacitance);
            writeln!(
                report,
                "{:<10} {:<8} {:<8} {:<5} {:<5} {:<12.4e} {:<12.4e} {:<8.2e} {:<12.4e} {:<12.4e} {:.2e}",
                size.device,
                size.l,
                size.w,
                bias,
                measured.temperature,
                kit.current,
                substitute.current,
                current_error,
                kit.capacitance,
                substitute.capacitance,
                capacitance_error
            )
            .unwrap();
            if current_error > TOLERANCE {
                misses.push(format!(
                    "{name} current: {:.4e} A (substitute) against {:.4e} A (kit), {:.2e} apart",
                    substitute.current, kit.current, current_error
                ));
            }
            if capacitance_error > TOLERANCE {
                misses.push(format!(
                    "{name} capacitance: {:.4e} F (substitute) against {:.4e} F (kit), {:.2e} apart",
                    substitute.capacitance, kit.capacitance, capacitance_error
                ));
            }
            for (models, point) in [(Models::Kit, kit), (Models::Substitute, substitute)] {
                if !(point.current > 0.0 && point.capacitance > 0.0) {
                    failures.push(format!(
                        "{name} ({}): current {:e} A, capacitance {:e} F",
                        models.label(),
                        point.current,
                        point.capacitance
                    ));
                }
                let share = relative(point.current_lower_gmin, point.current);
                if share > GMIN_SHARE {
                    failures.push(format!(
                        "{name} ({}): current moves by {share:.2e} when gmin drops from {GMIN:e} to {GMIN_LOWER:e}",
                        models.label()
                    ));
                }
            }
        }
    }
    Qualification {
        results,
        misses,
        failures,
        report,
    }
}

// Where a model is split, the main area and perimeter junctions of the substitute must scale with the
// drawn size, which gmin's share would not. The kit's dantenna does not, because ngspice does not scale
// ibv with area, and a copied model keeps the kit's breakdown.
fn check_scaling(bench: &Bench, qualification: &mut Qualification) {
    writeln!(
        qualification.report,
        "\nmain junction current ratio of the largest to the smallest size, against the drawn ratio"
    )
    .unwrap();
    let area = |size: &AntennaSize| micrometres(&size.l).unwrap() * micrometres(&size.w).unwrap();
    let perimeter = |size: &AntennaSize| micrometres(&size.l).unwrap() + micrometres(&size.w).unwrap();
    for temperature in TEMPERATURES {
        for device in ["dantenna", "dpantenna"] {
            let of_device: Vec<&Measured> = qualification
                .results
                .iter()
                .filter(|measured| measured.size.device == device && measured.temperature == temperature)
                .collect();
            let largest = of_device
                .iter()
                .max_by(|a, b| area(&a.size).total_cmp(&area(&b.size)))
                .unwrap();
            let smallest = of_device
                .iter()
                .min_by(|a, b| area(&a.size).total_cmp(&area(&b.size)))
                .unwrap();
            let split = bench
                .junctions(&largest.size, Models::Substitute)
                .unwrap()
                .iter()
                .any(|(name, _)| name.contains("_breakdown"));
            let drawn_area = area(&largest.size) / area(&smallest.size);
            let drawn_perimeter = perimeter(&largest.size) / perimeter(&smallest.size);
            for (index, bias) in BIASES.iter().enumerate() {
                for models in [Models::Kit, Models::Substitute] {
                    let (Ok(big), Ok(small)) = (&largest.points(models)[index], &smallest.points(models)[index]) else {
                        qualification.failures.push(format!(
                            "{device} ({}) at {bias} V, {temperature} C: size ratio not checked, a run failed",
                            models.label()
                        ));
                        continue;
                    };
                    let area_ratio = big.area / small.area;
                    let perimeter_ratio = big.perimeter / small.perimeter;
                    writeln!(
                        qualification.report,
                        "{device:<10} {:<10} {bias:<5} {temperature:<5} area {area_ratio:<10.4} (drawn {drawn_area:.4})  perimeter {perimeter_ratio:<8.4} (drawn {drawn_perimeter:.4})",
                        models.label()
                    )
                    .unwrap();
                    if models == Models::Substitute && split {
                        for (what, ratio, drawn) in [("area", area_ratio, drawn_area), ("perimeter", perimeter_ratio, drawn_perimeter)] {
                            if relative(ratio, drawn) > RATIO_TOLERANCE {
                                qualification.failures.push(format!(
                                    "{device} substitute at {bias} V, {temperature} C: {what} junction current ratio {ratio:.4} against drawn {drawn:.4}"
                                ));
                            }
                        }
                    }
                }
            }
        }
    }
}

#[test]
fn substitute_matches_kit_diodes() {
    let inputs = inputs("test-diodes");
    let mut bench = Bench::new(&inputs, &inputs.substitute_text, "substitute");
    let mut qualification = qualify(&mut bench, &inputs.sizes, &TEMPERATURES);
    check_scaling(&bench, &mut qualification);

    writeln!(qualification.report, "\nmisses of the 1% bound: {}", qualification.misses.len()).unwrap();
    for miss in &qualification.misses {
        writeln!(qualification.report, "{miss}").unwrap();
    }
    let report = inputs.run.join("report.txt");
    fs::write(&report, &qualification.report).unwrap();
    eprintln!("{}", qualification.report);
    let mut failures = qualification.failures;
    failures.extend(qualification.misses);
    assert!(
        failures.is_empty(),
        "{} failures (table in {}):\n{}",
        failures.len(),
        report.display(),
        failures.join("\n")
    );
}

/// The substitute with the `is` of both darea branch models scaled by `factor`.
fn mis_set(text: &str, factor: f64) -> String {
    let mut lines = Vec::new();
    let mut scaled = 0;
    for line in text.lines() {
        let mut line = line.to_string();
        if line.starts_with(".model darea_breakdown ") || line.starts_with(".model darea_offset ") {
            let start = line.find(" is=").unwrap() + 4;
            let end = start + line[start..].find(' ').unwrap();
            let value: f64 = line[start..end].parse().unwrap();
            line.replace_range(start..end, &format!("{:e}", value * factor));
            scaled += 1;
        }
        lines.push(line);
    }
    assert_eq!(scaled, 2, "{text}");
    lines.join("\n") + "\n"
}

#[test]
fn mis_set_branch_misses_the_bound() {
    let inputs = inputs("test-diodes-mis-set");
    let smallest = inputs
        .sizes
        .iter()
        .find(|size| size.device == "dantenna" && size.l == "0.64um" && size.w == "0.48um")
        .unwrap()
        .clone();

    // The branch carries all but about 1e-9 of the current at 25 C, so a 1.2% larger is must miss
    // at every bias and a 0.8% larger one at none.
    let mut bench = Bench::new(&inputs, &mis_set(&inputs.substitute_text, 1.012), "plus-1.2");
    let past = qualify(&mut bench, std::slice::from_ref(&smallest), &[25.0]);
    let mut bench = Bench::new(&inputs, &mis_set(&inputs.substitute_text, 1.008), "plus-0.8");
    let within = qualify(&mut bench, std::slice::from_ref(&smallest), &[25.0]);
    eprintln!("{}\n{}", past.report, within.report);

    assert!(past.failures.is_empty() && within.failures.is_empty(), "{:?} {:?}", past.failures, within.failures);
    assert_eq!(past.misses.len(), 3, "{:#?}", past.misses);
    for bias in BIASES {
        let prefix = format!("dantenna l=0.64um w=0.48um at {bias} V, 25 C current: ");
        assert!(past.misses.iter().any(|miss| miss.starts_with(&prefix)), "{prefix} in {:#?}", past.misses);
    }
    assert!(within.misses.is_empty(), "{:#?}", within.misses);
}

// TRANSIENT

struct Transient {
    points: usize,
    end: f64,
    smallest_step: f64,
    end_voltage: f64,
}

fn transient(session: &mut Session, deck: &str) -> Result<Transient> {
    session.load(deck)?;
    // ngspice pauses the run after this many accepted time points, so a stalled run ends short of 20 ns
    session.command(&format!("stop after {POINT_BUDGET}"))?;
    let plot = session.run(TRANSIENT, &["time", "cathode"])?;
    let time = plot.real("time")?;
    let voltage = plot.real("cathode")?;
    let (Some(end), Some(end_voltage)) = (time.last(), voltage.last()) else {
        bail!("the transient holds no points");
    };
    let smallest_step = time
        .windows(2)
        .map(|pair| pair[1] - pair[0])
        .fold(f64::INFINITY, f64::min);
    Ok(Transient {
        points: time.len(),
        end: *end,
        smallest_step,
        end_voltage: *end_voltage,
    })
}

#[test]
fn substitute_simulates_where_kit_stalls() {
    let inputs = inputs("test-diodes-transient");
    let substitute = inputs.run.join("substitute.lib");
    fs::write(&substitute, &inputs.substitute_text).unwrap();
    let template = template("diode_transient.sp");
    let mut session = Session::open(&inputs.run.join("session"), &inputs.spiceinit).unwrap();

    let mut report = String::new();
    writeln!(report, "device     l        w        temp  models      points  reached (s)  smallest step (s)  V at end").unwrap();
    let mut failures = Vec::new();
    let mut stalled = Vec::new();
    for temperature in TEMPERATURES {
        for size in &inputs.sizes {
            for models in [Models::Kit, Models::Substitute] {
                let name = format!("{} l={} w={} at {temperature} C ({})", size.device, size.l, size.w, models.label());
                let outcome = device(size, models).and_then(|device| {
                    let deck = fill(
                        &template,
                        &[
                            ("device", device),
                            ("l", size.l.clone()),
                            ("w", size.w.clone()),
                            ("substitute", fs::canonicalize(&substitute)?.display().to_string()),
                            ("temperature", format!("{temperature}")),
                            ("options", SPICE_OPTIONS.to_string()),
                        ],
                    )?;
                    transient(&mut session, &deck)
                });
                let run = match outcome {
                    Ok(run) => run,
                    Err(error) => {
                        // an error of the kit's diode is recorded as its outcome, one of ours fails the test
                        writeln!(report, "{name}: {error:#}").unwrap();
                        match models {
                            Models::Kit => stalled.push(name),
                            Models::Substitute => failures.push(format!("{name}: {error:#}")),
                        }
                        session = Session::open(&inputs.run.join("session"), &inputs.spiceinit).unwrap();
                        continue;
                    }
                };
                writeln!(
                    report,
                    "{:<10} {:<8} {:<8} {:<5} {:<11} {:<7} {:<12.4e} {:<18.3e} {:.4}",
                    size.device,
                    size.l,
                    size.w,
                    temperature,
                    models.label(),
                    run.points,
                    run.end,
                    run.smallest_step,
                    run.end_voltage
                )
                .unwrap();
                let complete = relative(run.end, TRANSIENT_END) < 1e-9;
                match (models, complete) {
                    (Models::Substitute, false) => failures.push(format!(
                        "{name}: stalled at {:.4e} s after {} points, smallest step {:.3e} s",
                        run.end, run.points, run.smallest_step
                    )),
                    (Models::Kit, false) => stalled.push(name),
                    _ => {}
                }
            }
        }
    }
    writeln!(report, "\nkit runs that stalled or stopped within {POINT_BUDGET} points: {}", stalled.len()).unwrap();
    let path = inputs.run.join("report.txt");
    fs::write(&path, &report).unwrap();
    eprintln!("{report}");
    assert!(failures.is_empty(), "table in {}:\n{}", path.display(), failures.join("\n"));
    assert!(
        stalled.iter().any(|name| name.starts_with("dantenna l=0.64um w=0.48um at 25 C")),
        "the kit's smallest dantenna no longer stalls at 25 C, so the substitute may no longer be needed (table in {})",
        path.display()
    );
}
