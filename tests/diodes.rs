use anyhow::{Context, Result, anyhow, bail};
use ecpadwear::diodes::{self, nonbv_copy};
use ecpadwear::kit::Kit;
use ecpadwear::netlist::{AntennaSize, antenna_sizes};
use ecpadwear::session::Session;
use std::f64::consts::PI;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

const BIASES: [f64; 3] = [0.5, 1.65, 3.3]; // reverse, V
const FREQUENCY: f64 = 1e6;
const TOLERANCE: f64 = 0.01;
const GMIN: f64 = 1e-24;
const GMIN_LOWER: f64 = 1e-27;
const GMIN_SHARE: f64 = 1e-3; // largest change of a current when gmin drops by 1000
const RATIO_TOLERANCE: f64 = 1e-3;
const JUNCTIONS: [&str; 3] = ["@d.xd.d1[id]", "@d.xd.d2[id]", "@d.xd.d3[id]"];

#[derive(Clone, Copy, Debug, PartialEq)]
enum Models {
    Kit,
    Copy,
}

impl Models {
    fn label(self) -> &'static str {
        match self {
            Models::Kit => "kit",
            Models::Copy => "copy",
        }
    }
}

#[derive(Clone, Debug)]
struct Point {
    junctions: [f64; 3], // reverse current of area, perimeter and corner diodes, A
    current: f64,        // their sum, A
    current_lower_gmin: f64,
    capacitance: f64, // F
}

struct Measured {
    size: AntennaSize,
    kit: Vec<Result<Point>>,
    copy: Vec<Result<Point>>,
}

impl Measured {
    fn points(&self, models: Models) -> &[Result<Point>] {
        match models {
            Models::Kit => &self.kit,
            Models::Copy => &self.copy,
        }
    }
}

struct Bench {
    session: Session,
    run: PathBuf,
    spiceinit: PathBuf,
    template: String,
    copy: PathBuf,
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

impl Bench {
    fn deck(&self, size: &AntennaSize, models: Models) -> Result<String> {
        let device = match models {
            Models::Kit => size.device.clone(),
            Models::Copy => diodes::renamed_subckt(&size.device)
                .context("not an antenna diode")?
                .to_string(),
        };
        let text = self
            .template
            .replace("{device}", &device)
            .replace("{l}", &size.l)
            .replace("{w}", &size.w)
            .replace("{copy}", &self.copy.display().to_string())
            .replace("{gmin}", &format!("{GMIN:e}"));
        if text.contains(['{', '}']) {
            bail!("decks/diode_qual.sp holds a placeholder that is not filled");
        }
        Ok(text)
    }

    fn reverse_current(&mut self) -> Result<[f64; 3]> {
        let plot = self.session.run("op", &JUNCTIONS)?;
        let mut currents = [0.0; 3];
        for (current, name) in currents.iter_mut().zip(JUNCTIONS) {
            let values = plot.real(name)?;
            let [value] = values else {
                bail!("{name} holds {} values after op", values.len())
            };
            *current = -value;
        }
        Ok(currents)
    }

    fn point(&mut self, bias: f64) -> Result<Point> {
        self.session.command(&format!("alter vd dc={bias}"))?;
        let junctions = self.reverse_current()?;

        self.session
            .command(&format!("option gmin={GMIN_LOWER:e}"))?;
        let lower = self.reverse_current();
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
            junctions,
            current: junctions.iter().sum(),
            current_lower_gmin,
            capacitance: -imaginary / (2.0 * PI * FREQUENCY),
        })
    }

    fn reopen(&mut self) -> Result<()> {
        self.session = Session::open(&self.run, &self.spiceinit)?;
        Ok(())
    }

    fn load_and_measure(&mut self, deck: &str, loaded: &mut bool, bias: f64) -> Result<Point> {
        if !*loaded {
            self.session.load(deck)?;
            *loaded = true;
        }
        self.point(bias)
    }

    /// Every bias of one diode. After a failed run the library is reopened and the deck loaded again.
    fn measure(&mut self, size: &AntennaSize, models: Models) -> Vec<Result<Point>> {
        let deck = match self.deck(size, models) {
            Ok(deck) => deck,
            Err(error) => return BIASES.iter().map(|_| Err(anyhow!("{error:#}"))).collect(),
        };
        let mut loaded = false;
        let mut points = Vec::new();
        for bias in BIASES {
            let point = self.load_and_measure(&deck, &mut loaded, bias);
            if point.is_err() {
                loaded = false;
                if let Err(error) = self.reopen() {
                    points.push(
                        point.map_err(|first| {
                            anyhow!("{first:#}, then reopening failed: {error:#}")
                        }),
                    );
                    continue;
                }
            }
            points.push(point);
        }
        points
    }
}

#[test]
fn nonbv_copy_matches_kit_diodes() {
    let kit = Kit::locate().unwrap();
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let run = root.join("build/run/test-diodes");
    if run.exists() {
        fs::remove_dir_all(&run).unwrap();
    }
    fs::create_dir_all(&run).unwrap();

    // copy and sizes
    let library = kit.models_dir().join("diodes.lib");
    let library_text = fs::read_to_string(&library)
        .unwrap_or_else(|error| panic!("{}: {error}", library.display()));
    let copy = run.join("diodes_nonbv.lib");
    fs::write(&copy, nonbv_copy(&library_text, &library).unwrap()).unwrap();
    let netlist = kit.io_spice();
    let netlist_text = fs::read_to_string(&netlist)
        .unwrap_or_else(|error| panic!("{}: {error}", netlist.display()));
    let sizes = antenna_sizes(&netlist_text, &netlist).unwrap();
    assert_eq!(sizes.len(), 6, "{sizes:?}");

    // runs
    let template_path = root.join("decks/diode_qual.sp");
    let mut bench = Bench {
        session: Session::open(&run, &kit.spiceinit()).unwrap(),
        run: run.clone(),
        spiceinit: kit.spiceinit(),
        template: fs::read_to_string(&template_path)
            .unwrap_or_else(|error| panic!("{}: {error}", template_path.display())),
        copy: fs::canonicalize(&copy).unwrap(),
    };
    let mut results = Vec::new();
    for size in &sizes {
        let kit_points = bench.measure(size, Models::Kit);
        let copy_points = bench.measure(size, Models::Copy);
        results.push(Measured {
            size: size.clone(),
            kit: kit_points,
            copy: copy_points,
        });
    }

    // comparison
    let mut failures = Vec::new();
    let mut misses: Vec<(String, String)> = Vec::new();
    let mut report = String::new();
    writeln!(report, "device     l        w        bias  I kit (A)    I copy (A)   dI      C kit (F)    C copy (F)   dC").unwrap();
    for measured in &results {
        let size = &measured.size;
        for (index, bias) in BIASES.iter().enumerate() {
            let name = format!("{} l={} w={} at {bias} V", size.device, size.l, size.w);
            let (kit_point, copy_point) = match (&measured.kit[index], &measured.copy[index]) {
                (Ok(kit_point), Ok(copy_point)) => (kit_point, copy_point),
                (kit_result, copy_result) => {
                    if let Err(error) = kit_result {
                        failures.push(format!(
                            "{name}: the kit's original did not simulate: {error:#}"
                        ));
                    }
                    if let Err(error) = copy_result {
                        failures.push(format!(
                            "{name}: the copy without nbv did not simulate: {error:#}"
                        ));
                    }
                    continue;
                }
            };
            let current_error = relative(copy_point.current, kit_point.current);
            let capacitance_error = relative(copy_point.capacitance, kit_point.capacitance);
            writeln!(
                report,
                "{:<10} {:<8} {:<8} {:<5} {:<12.4e} {:<12.4e} {:<7.1e} {:<12.4e} {:<12.4e} {:.1e}",
                size.device,
                size.l,
                size.w,
                bias,
                kit_point.current,
                copy_point.current,
                current_error,
                kit_point.capacitance,
                copy_point.capacitance,
                capacitance_error
            )
            .unwrap();
            if current_error > TOLERANCE {
                misses.push((
                    format!("{name} current"),
                    format!(
                        "{name}: reverse current {:.4e} A (copy) against {:.4e} A (kit), {:.2e} apart",
                        copy_point.current, kit_point.current, current_error
                    ),
                ));
            }
            if capacitance_error > TOLERANCE {
                misses.push((
                    format!("{name} capacitance"),
                    format!(
                        "{name}: capacitance {:.4e} F (copy) against {:.4e} F (kit), {:.2e} apart",
                        copy_point.capacitance, kit_point.capacitance, capacitance_error
                    ),
                ));
            }
            for (models, point) in [(Models::Kit, kit_point), (Models::Copy, copy_point)] {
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

    // The area and perimeter diodes of the copy must scale with the drawn size, which gmin's share would not.
    writeln!(
        report,
        "\njunction current ratio of the largest to the smallest size, against the drawn ratio"
    )
    .unwrap();
    for device in ["dantenna", "dpantenna"] {
        let area =
            |size: &AntennaSize| micrometres(&size.l).unwrap() * micrometres(&size.w).unwrap();
        let perimeter =
            |size: &AntennaSize| micrometres(&size.l).unwrap() + micrometres(&size.w).unwrap();
        let of_device: Vec<&Measured> = results
            .iter()
            .filter(|measured| measured.size.device == device)
            .collect();
        let largest = of_device
            .iter()
            .max_by(|a, b| area(&a.size).total_cmp(&area(&b.size)))
            .unwrap();
        let smallest = of_device
            .iter()
            .min_by(|a, b| area(&a.size).total_cmp(&area(&b.size)))
            .unwrap();
        let drawn_area = area(&largest.size) / area(&smallest.size);
        let drawn_perimeter = perimeter(&largest.size) / perimeter(&smallest.size);
        for (index, bias) in BIASES.iter().enumerate() {
            for models in [Models::Kit, Models::Copy] {
                let (Ok(big), Ok(small)) = (
                    &largest.points(models)[index],
                    &smallest.points(models)[index],
                ) else {
                    failures.push(format!(
                        "{device} ({}) at {bias} V: size ratio not checked, a run failed",
                        models.label()
                    ));
                    continue;
                };
                let area_ratio = big.junctions[0] / small.junctions[0];
                let perimeter_ratio = big.junctions[1] / small.junctions[1];
                writeln!(
                    report,
                    "{device:<10} {:<5} {bias:<5} area {area_ratio:<10.4} (drawn {drawn_area:.4})  perimeter {perimeter_ratio:<8.4} (drawn {drawn_perimeter:.4})",
                    models.label()
                )
                .unwrap();
                if models == Models::Copy {
                    for (what, ratio, drawn) in [
                        ("area", area_ratio, drawn_area),
                        ("perimeter", perimeter_ratio, drawn_perimeter),
                    ] {
                        if relative(ratio, drawn) > RATIO_TOLERANCE {
                            failures.push(format!(
                                "{device} copy at {bias} V: {what} junction current ratio {ratio:.4} against drawn {drawn:.4}"
                            ));
                        }
                    }
                }
            }
        }
    }

    // Points that miss the 1% bound are listed misses: each stands in the list below and on
    // signoff/pending with its measured error. A new miss fails, and so does a listed one that now passes.
    let listed_path = root.join("tests/cases/netlist/diode_misses.txt");
    let listed_text = fs::read_to_string(&listed_path)
        .unwrap_or_else(|error| panic!("{}: {error}", listed_path.display()));
    let listed: Vec<&str> = listed_text
        .lines()
        .map(str::trim)
        .filter(|line| !line.is_empty() && !line.starts_with('#'))
        .collect();
    writeln!(report, "\nlisted misses of the 1% bound").unwrap();
    for (key, line) in &misses {
        writeln!(report, "{line}").unwrap();
        if !listed.contains(&key.as_str()) {
            failures.push(format!("not a listed miss: {line}"));
        }
    }
    for key in &listed {
        if !misses.iter().any(|(miss, _)| miss == key) {
            failures.push(format!("{key} is listed in {} but no longer misses", listed_path.display()));
        }
    }

    fs::write(run.join("report.txt"), &report).unwrap();
    eprintln!("{report}");
    assert!(
        failures.is_empty(),
        "{} failures (table in {}):\n{}",
        failures.len(),
        run.join("report.txt").display(),
        failures.join("\n")
    );
}
