use ecpadwear::cache::Cache;
use ecpadwear::job::{Job, Measurement, figure};
use ecpadwear::pool::{Pool, Tally};
use ecpadwear::deck;
use ecpadwear::conditions::Edge;
use ecpadwear::measure;
use ecpadwear::testing::{conditions, thresholds};
use ecpadwear::session::Session;
use std::collections::BTreeMap;
use std::path::PathBuf;
use std::sync::{Arc, Barrier};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn spiceinit() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set")).join("ihp-sg13g2/libs.tech/ngspice/.spiceinit")
}

fn rc_deck(resistance: &str) -> String {
    let mut values = BTreeMap::new();
    values.insert("resistance", resistance.to_string());
    values.insert("capacitance", "1p".to_string());
    deck::render(deck::RC, &values).unwrap()
}

#[test]
fn rc_step_and_one_picofarad_by_hand() {
    let folder = root().join("build/test-session/hand");
    let _ = std::fs::remove_dir_all(&folder);
    let cache = Cache::new(&folder.join("cache"), "hand".into()).unwrap();
    let pool = Pool::new(&folder.join("run"), &spiceinit(), 1, cache).unwrap();
    let job = Job {
        label: "hand".into(),
        deck: rc_deck("1k"),
        steps: vec![(Vec::new(), "tran 1p 12n".into())],
        vectors: vec!["time".into(), "in".into(), "out".into(), "vramp#branch".into()],
        measurement: Measurement::HandCheck,
    };
    let mut tally = Tally::default();
    let figures = pool.run(&[job], &conditions(), "hand", &mut tally).unwrap().remove(0);

    // 50% delay ln2 RC, 10% to 90% transition ln9 RC, with RC = 1 ns
    let delay = figure(&figures, "delay").unwrap();
    let transition = figure(&figures, "transition").unwrap();
    assert!((delay - 2f64.ln() * 1e-9).abs() < 0.005 * 2f64.ln() * 1e-9, "delay {delay}");
    assert!((transition - 9f64.ln() * 1e-9).abs() < 0.005 * 9f64.ln() * 1e-9, "transition {transition}");

    // charge over swing of a 1 pF capacitor, both edges
    let rise = figure(&figures, "rise_capacitance").unwrap();
    let fall = figure(&figures, "fall_capacitance").unwrap();
    assert!((rise - 1e-12).abs() < 0.005e-12, "rise {rise}");
    assert!((fall - 1e-12).abs() < 0.005e-12, "fall {fall}");
}

#[test]
fn ngspice_meas_after_the_analysis_by_hand() {
    let folder = root().join("build/test-session/meas");
    let _ = std::fs::remove_dir_all(&folder);
    let cache = Cache::new(&folder.join("cache"), "meas".into()).unwrap();
    let pool = Pool::new(&folder.join("run"), &spiceinit(), 1, cache).unwrap();
    let job = Job {
        label: "meas".into(),
        deck: rc_deck("2k"),
        steps: vec![(Vec::new(), "tran 1p 12n".into())],
        vectors: vec!["rc_delay".into()],
        measurement: Measurement::Meas { commands: vec!["meas tran rc_delay TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=0.5 RISE=1".into()] },
    };
    let figures = pool.run(&[job], &conditions(), "meas", &mut Tally::default()).unwrap().remove(0);

    // 50% delay ln2 RC with RC = 2 ns
    let delay = figure(&figures, "rc_delay").unwrap();
    assert!((delay - 2f64.ln() * 2e-9).abs() < 0.005 * 2f64.ln() * 2e-9, "delay {delay}");
}

#[test]
fn two_sessions_run_different_circuits_at_once() {
    let barrier = Arc::new(Barrier::new(2));
    let handles: Vec<_> = [("1k", 1e-9), ("3k", 3e-9)]
        .into_iter()
        .enumerate()
        .map(|(number, (resistance, tau))| {
            let barrier = barrier.clone();
            std::thread::spawn(move || {
                let folder = root().join(format!("build/test-session/parallel-{number}"));
                let _ = std::fs::remove_dir_all(&folder);
                let mut session = Session::open(&folder, &spiceinit()).unwrap();
                session.load(&rc_deck(resistance)).unwrap();
                barrier.wait();
                let mut delays = Vec::new();
                for _ in 0..3 {
                    let plot = session.run("tran 1p 20n", &["time", "in", "out"]).unwrap();
                    let time = plot.real("time").unwrap();
                    let delay = measure::delay(time, plot.real("in").unwrap(), 1.0, Edge::Rise, plot.real("out").unwrap(), 1.0, Edge::Rise, &thresholds(), 0.0)
                        .unwrap();
                    delays.push(delay);
                }
                (tau, delays)
            })
        })
        .collect();
    for handle in handles {
        let (tau, delays) = handle.join().unwrap();
        for delay in delays {
            assert!((delay - 2f64.ln() * tau).abs() < 0.005 * 2f64.ln() * tau, "tau {tau}: delay {delay}");
        }
    }
}

#[test]
fn a_deck_error_fails_the_run() {
    let folder = root().join("build/test-session/error");
    let _ = std::fs::remove_dir_all(&folder);
    let mut session = Session::open(&folder, &spiceinit()).unwrap();
    let broken = "* broken\nv1 in 0 1\nx1 in out nokit_cell\n.end\n";
    let loaded = session.load(broken);
    let ran = loaded.and_then(|_| session.run("op", &["out"]).map(|_| ()));
    let error = format!("{:#}", ran.unwrap_err());
    assert!(error.to_lowercase().contains("error") || error.contains("could not load"), "{error}");
}

#[test]
fn a_missing_vector_fails_the_run() {
    let folder = root().join("build/test-session/vector");
    let _ = std::fs::remove_dir_all(&folder);
    let mut session = Session::open(&folder, &spiceinit()).unwrap();
    session.load(&rc_deck("1k")).unwrap();
    assert!(session.run("tran 1p 5n", &["time", "nokit_node"]).is_err());
}

#[test]
fn a_missing_crossing_fails_the_job() {
    let folder = root().join("build/test-session/crossing");
    let _ = std::fs::remove_dir_all(&folder);
    let cache = Cache::new(&folder.join("cache"), "crossing".into()).unwrap();
    let pool = Pool::new(&folder.join("run"), &spiceinit(), 1, cache).unwrap();
    // the step never happens within 0.9 ns, so no output crossing exists
    let job = Job {
        label: "no-crossing".into(),
        deck: rc_deck("1k"),
        steps: vec![(Vec::new(), "tran 1p 0.9n".into())],
        vectors: vec!["time".into(), "in".into(), "out".into(), "vramp#branch".into()],
        measurement: Measurement::HandCheck,
    };
    let error = format!("{:#}", pool.run(&[job], &conditions(), "crossing", &mut Tally::default()).unwrap_err());
    assert!(error.contains("no-crossing failed; deck kept as"), "{error}");
    assert!(folder.join("run/worker-0/failed-no-crossing.sp").exists());
}

#[test]
fn a_session_holds_one_circuit_however_many_it_loads() {
    // a worker loads one deck after another; each load removes the circuit before it, so ngspice
    // lists one circuit, and each run is the circuit last loaded
    let folder = root().join("build/test-session/one-circuit");
    let _ = std::fs::remove_dir_all(&folder);
    let mut session = Session::open(&folder, &spiceinit()).unwrap();
    for (resistance, tau) in [("1k", 1e-9), ("3k", 3e-9), ("1k", 1e-9), ("2k", 2e-9)] {
        session.load(&rc_deck(resistance)).unwrap();
        let plot = session.run("tran 1p 20n", &["time", "in", "out"]).unwrap();
        let time = plot.real("time").unwrap();
        let delay = measure::delay(time, plot.real("in").unwrap(), 1.0, Edge::Rise, plot.real("out").unwrap(), 1.0, Edge::Rise, &thresholds(), 0.0).unwrap();
        assert!((delay - 2f64.ln() * tau).abs() < 0.005 * 2f64.ln() * tau, "{resistance}: delay {delay}");
    }
    session.command("setcirc").unwrap();
    let log = std::fs::read_to_string(folder.join("ngspice.log")).unwrap();
    let listing = &log[log.rfind("List of circuits loaded:").expect("setcirc lists the circuits")..];
    // one line per circuit: its number and title after a tab each, "Current" before the current one
    let numbered = |field: &str| field.trim().rsplit(' ').next().is_some_and(|number| number.parse::<u32>().is_ok());
    let circuits: Vec<&str> = listing.lines().skip(1).filter(|line| line.split('\t').count() >= 2 && line.split('\t').take(2).any(numbered)).collect();
    assert_eq!(circuits.len(), 1, "{listing}");
    assert!(circuits[0].contains("Current"), "{listing}");
}
