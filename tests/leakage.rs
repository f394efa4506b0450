use ecpadwear::cache::Cache;
use ecpadwear::kit::Kit;
use ecpadwear::leakage::{self, Leakage};
use ecpadwear::pool::{Pool, Run};
use ecpadwear::testing;
use ecpadwear::unit::{self, Setting};
use std::fs;
use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn ports() -> Vec<String> {
    ["vss", "vdd", "iovss", "iovdd", "c2p", "c2p_en", "pad"].iter().map(|port| port.to_string()).collect()
}

fn pool(build: &Path) -> Pool {
    let _ = fs::remove_dir_all(build);
    let cache = Cache::new(&build.join("cache"), "test".into()).unwrap();
    Pool::new(&build.join("run"), &Kit::locate().unwrap().spiceinit(), 1, cache).unwrap()
}

/// The pad of tests/cases/leakage/nokit_pad.sp: 30 Mohm to iovss and 60 Mohm to iovdd.
#[test]
fn leakage_of_a_resistive_pad_by_hand() {
    let pool = pool(&root().join("build/test-leakage/hand"));
    let conditions = testing::conditions();
    let (_, netlist) = testing::case("leakage/nokit_pad.sp");
    let measured = leakage::measure(&mut Run::new(&pool, &conditions), &conditions, &netlist, "nokit_pad", &ports(), "hand").unwrap();
    let (dc, gate) = (measured.leakage, measured.gate);

    // 3.3 V over 30 Mohm flows in, 3.3 V over 60 Mohm flows out at ground
    assert!((dc.at_iovdd - 110e-9).abs() < 1e-3 * 110e-9, "{dc:?}");
    assert!((dc.at_ground + 55e-9).abs() < 1e-3 * 55e-9, "{dc:?}");
    assert!(gate.passed, "{}", gate.line);

    // 1 mV at 110 nA is 9.09 kohm, kept to three digits; the pad then sits where the resistor's
    // current equals what the two pad resistors take
    let resistance = leakage::route(&dc).unwrap().resistance;
    assert_eq!(resistance, 9.09e3);
    let drop = (3.3 / 30e6) / (1.0 / resistance + 1.0 / 30e6 + 1.0 / 60e6);
    let expected = drop / resistance;
    let found = measured.route.unwrap();
    assert!((found - expected).abs() < 1e-4 * expected, "{found} against {expected}: {}", gate.line);
}

#[test]
fn leakage_of_a_pad_far_above_the_capacitance_bound_does_not_settle() {
    let pool = pool(&root().join("build/test-leakage/slow"));
    let conditions = testing::conditions();
    let (_, netlist) = testing::case("leakage/nokit_pad.sp");
    let gate = leakage::measure(&mut Run::new(&pool, &conditions), &conditions, &netlist, "nokit_slow_pad", &ports(), "slow").unwrap().gate;
    assert!(!gate.passed && gate.line.contains("did not settle"), "{}", gate.line);
}

#[test]
fn leakage_below_the_floor_fails_the_route_and_keeps_the_dc_figure() {
    let pool = pool(&root().join("build/test-leakage/tight"));
    let (_, netlist) = testing::case("leakage/nokit_pad.sp");
    let measured = leakage::measure(&mut Run::new(&pool, &testing::conditions()), &testing::conditions(), &netlist, "nokit_tight_pad", &ports(), "tight").unwrap();
    assert!((measured.leakage.at_iovdd - 3.3e-12).abs() < 0.01 * 3.3e-12, "{:?}", measured.leakage);
    assert!(measured.route.is_none());
    assert!(!measured.gate.passed && measured.gate.line.contains("cannot confirm"), "{}", measured.gate.line);
}

#[test]
fn leakage_of_a_missing_netlist_fails() {
    let pool = pool(&root().join("build/test-leakage/missing"));
    let missing = root().join("tests/cases/leakage/nokit_missing.sp");
    assert!(leakage::measure(&mut Run::new(&pool, &testing::conditions()), &testing::conditions(), &missing, "nokit_pad", &ports(), "missing").is_err());
}

/// The fresh TriOut16mA at the slow corner, where the leakage is largest, by both routes.
#[test]
fn leakage_of_the_fresh_tri_out_16ma_at_slow_by_both_routes() {
    let options = unit::Options {
        cell: "sg13g2_IOPadTriOut16mA".into(),
        corner: "slow_1p08V_3p0V_125C".into(),
        temperature: None,
        build: PathBuf::from("build/test-leakage/tri-out-16ma"),
        jobs: 1,
    };
    let _ = fs::remove_dir_all(&options.build);
    let setting = Setting::read(&options).unwrap();
    let pool = setting.pool(&options).unwrap();
    let measured = leakage::measure(&mut Run::new(&pool, &setting.conditions), &setting.conditions, &setting.netlist_path, &setting.pad.name, &setting.pad.ports, "fresh").unwrap();
    let (dc, gate) = (measured.leakage, measured.gate);
    eprintln!("route {:?}\n{}", measured.route, leakage::section(&dc, &dc, std::slice::from_ref(&gate)));

    // the off nMOS and the iovss diode take current in at iovdd, and the off pMOS and the iovdd
    // diode give it out at ground
    let Leakage { at_iovdd, at_ground, .. } = dc;
    assert!(at_iovdd > 0.0 && at_ground < 0.0, "{dc:?}");
    assert!(gate.passed, "{}", gate.line);

    // 1 mV below iovdd the devices to iovdd give back under 3% of their current at 125 C, which
    // leaves the route 0.6% below the DC figure (4.38 against 4.40 nA when this was written)
    let route = measured.route.unwrap();
    assert!(route < at_iovdd && route > 0.98 * at_iovdd, "route {route} against DC {at_iovdd}");
}
