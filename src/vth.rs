use crate::arcs::Gate;
use crate::conditions::Conditions;
use crate::deck::{self, number};
use crate::job::{Figures, Job, Measurement, figure};
use crate::measure::largest;
use anyhow::{Result, bail};
use std::collections::BTreeMap;

/// |Vds| of the sweep (V)
pub const DRAIN: f64 = 0.05;
/// gate step of the sweep (V)
pub const STEP: f64 = 0.005;
/// width of every measured device (um)
pub const WIDTH_UM: f64 = 10.0;

/// Largest difference between the two methods on one device (V). It lies above what they
/// differ by on every device at every corner and below half the smallest gap between the
/// primary Vth of two types at one corner, so a swapped pair misses it (doc/method.md).
pub const AGREEMENT_BOUND: f64 = 3e-3;

/// The MOS types of the sg13g2_io pads: the kit's wrapper, whether it is a pMOS, and the length
/// (um) of the widest instances, both hv lengths for the output clamps and the level shifters
pub const PAD_DEVICES: [(&str, bool, f64); 6] = [
    ("sg13_lv_nmos", false, 0.13),
    ("sg13_lv_pmos", true, 0.13),
    ("sg13_hv_nmos", false, 0.6),
    ("sg13_hv_nmos", false, 0.45),
    ("sg13_hv_pmos", true, 0.6),
    ("sg13_hv_pmos", true, 0.45),
];

/// Threshold magnitudes (V): the linear extrapolation of the drain current (primary) and the same
/// construction on the model's own ids and gm (second).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Threshold {
    pub primary: f64,
    pub second: f64,
}

/// A DC sweep of the gate of one kit MOS over its domain's full swing (vdd for sg13_lv_*, iovdd
/// for sg13_hv_*), with source and bulk at the rail and the drain 50 mV towards the other.
pub fn job(conditions: &Conditions, subckt: &str, pmos: bool, w_um: f64, l_um: f64, label: &str) -> Result<Job> {
    let lower = subckt.to_ascii_lowercase();
    let supply = if lower.starts_with("sg13_lv_") {
        conditions.vdd
    } else if lower.starts_with("sg13_hv_") {
        conditions.iovdd
    } else {
        bail!("{label}: {subckt} is neither an sg13_lv_ nor an sg13_hv_ device, so its swing is unknown");
    };
    if (lower.contains("pmos") && !pmos) || (lower.contains("nmos") && pmos) {
        bail!("{label}: {subckt} is measured as {}", if pmos { "a pMOS" } else { "an nMOS" });
    }
    if !(w_um > 0.0 && l_um > 0.0 && w_um.is_finite() && l_um.is_finite()) {
        bail!("{label}: w = {w_um} um and l = {l_um} um must both be above zero");
    }
    if !(supply > 0.0) {
        bail!("{label}: the supply of {subckt} at {} is {supply} V", conditions.corner);
    }

    let sign = if pmos { -1.0 } else { 1.0 };
    let source = if pmos { supply } else { 0.0 };
    // the kit's wrappers name their PSP instance N followed by the wrapper's own name
    let device = format!("@n.xm.n{lower}");
    let mut values = BTreeMap::new();
    values.insert("corner", conditions.corner.clone());
    values.insert("mos", conditions.mos.clone());
    values.insert("temperature", format!("{}", conditions.temperature));
    values.insert("options", deck::SPICE_OPTIONS.to_string());
    values.insert("source", number(source));
    values.insert("drain", number(source + sign * DRAIN));
    values.insert("subckt", subckt.to_string());
    values.insert("w", format!("{w_um}"));
    values.insert("l", format!("{l_um}"));
    values.insert("device", device.clone());
    let analysis = format!("dc vg {} {} {}", number(source), number(source + sign * supply), number(sign * STEP));
    let mut vectors = vec!["g".to_string(), "vd#branch".to_string()];
    vectors.extend(["ids", "gm", "vth"].map(|name| format!("{device}[{name}]")));
    Ok(Job {
        label: label.to_string(),
        deck: deck::render(deck::VTH, &values)?,
        steps: vec![(Vec::new(), analysis)],
        vectors,
        measurement: Measurement::Threshold { pmos, source, drain: DRAIN, device },
    })
}

pub fn finish(figures: &Figures) -> Result<Threshold> {
    let threshold = Threshold { primary: figure(figures, "primary")?, second: figure(figures, "second")? };
    if !(threshold.primary.is_finite() && threshold.second.is_finite()) {
        bail!("threshold {threshold:?} is not a number");
    }
    Ok(threshold)
}

/// The two methods agree on every device within AGREEMENT_BOUND. The line names the device
/// where they differ most.
pub fn agreement(thresholds: &[(String, Threshold)]) -> Gate {
    let name = "vth_methods".to_string();
    let differences: Vec<f64> = thresholds.iter().map(|(_, threshold)| (threshold.primary - threshold.second).abs()).collect();
    let worst = match largest(&differences) {
        Ok(worst) => worst,
        Err(error) => {
            let line = match thresholds.iter().find(|(_, threshold)| !(threshold.primary - threshold.second).is_finite()) {
                Some((label, threshold)) => format!("vth methods: {label} has no threshold to compare ({threshold:?})"),
                None => format!("vth methods: no device to compare ({error})"),
            };
            return Gate { name, passed: false, line };
        }
    };
    let (label, threshold) = &thresholds[worst];
    Gate {
        name,
        passed: differences[worst] <= AGREEMENT_BOUND,
        line: format!(
            "vth methods: largest difference {:.2} mV on {label} ({:.4} V from the drain current, {:.4} V from the model's ids and gm) of {} devices (bound {:.1} mV)",
            1e3 * differences[worst],
            threshold.primary,
            threshold.second,
            thresholds.len(),
            1e3 * AGREEMENT_BOUND
        ),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{Corner, Kit};
    use crate::pool::Tally;
    use crate::unit;
    use std::path::PathBuf;

    fn pair(label: &str, primary: f64, second: f64) -> (String, Threshold) {
        (label.to_string(), Threshold { primary, second })
    }

    #[test]
    fn gate_just_past_its_bound_on_both_sides() {
        for sign in [1.0, -1.0] {
            let inside = agreement(&[pair("lv_nmos", 0.4857, 0.4857 + sign * 2.99e-3)]);
            assert!(inside.passed, "{}", inside.line);
            let outside = agreement(&[pair("lv_nmos", 0.4857, 0.4857 + sign * 3.01e-3)]);
            assert!(!outside.passed, "{}", outside.line);
        }
    }

    #[test]
    fn gate_names_the_worse_device_in_either_order() {
        let (close, far) = (pair("lv_nmos", 0.5011, 0.5012), pair("hv_pmos", 0.6509, 0.6549));
        for entries in [[close.clone(), far.clone()], [far.clone(), close.clone()]] {
            let gate = agreement(&entries);
            assert!(!gate.passed && gate.line.contains("4.00 mV on hv_pmos"), "{}", gate.line);
        }
    }

    #[test]
    fn swapped_pair_fails() {
        // hv_nmos at l = 0.45 um and hv_pmos at l = 0.6 um, the closest two types at any corner
        // (fast_1p32V_3p6V_m40C), each with its second method taken from the other
        let gate = agreement(&[pair("hv_nmos l=0.45", 0.6680, 0.6609), pair("hv_pmos l=0.6", 0.6609, 0.6680)]);
        assert!(!gate.passed, "{}", gate.line);
        let gate = agreement(&[pair("hv_nmos l=0.45", 0.6680, 0.6680), pair("hv_pmos l=0.6", 0.6609, 0.6609)]);
        assert!(gate.passed, "{}", gate.line);
    }

    #[test]
    fn nothing_or_no_number_fails() {
        assert!(!agreement(&[]).passed);
        let gate = agreement(&[pair("lv_nmos", 0.5, 0.5), pair("lv_pmos", f64::NAN, 0.46)]);
        assert!(!gate.passed && gate.line.contains("lv_pmos"), "{}", gate.line);
        assert!(finish(&vec![("primary".into(), 0.5)]).is_err());
        assert!(finish(&vec![("primary".into(), f64::NAN), ("second".into(), 0.5)]).is_err());
    }

    #[test]
    fn job_refuses_unknown_or_contradicting_devices() {
        let conditions = crate::testing::conditions();
        assert!(job(&conditions, "nokit_nmos", false, 10.0, 0.13, "nokit").is_err());
        assert!(job(&conditions, "sg13_lv_pmos", false, 10.0, 0.13, "lv_pmos").is_err());
        assert!(job(&conditions, "sg13_hv_nmos", false, 10.0, 0.0, "hv_nmos").is_err());
        let pmos = job(&conditions, "sg13_hv_pmos", true, 10.0, 0.6, "hv_pmos").unwrap();
        assert!(pmos.deck.contains("vd d 0 3.250000e0"), "{}", pmos.deck);
        assert_eq!(pmos.steps[0].1, "dc vg 3.300000e0 0.000000e0 -5.000000e-3");
    }

    // NGSPICE

    fn corner_conditions(kit: &Kit, name: &str) -> Conditions {
        crate::unit::conditions(kit, &Corner::parse(name).unwrap(), crate::testing::thresholds()).unwrap()
    }

    fn label(subckt: &str, l_um: f64) -> String {
        format!("{} l={l_um}", subckt.trim_start_matches("sg13_"))
    }

    /// Figures of every device at each corner, from a pool in a build folder of the test's own.
    fn measure(test: &str, corners: &[&str], devices: &[(&str, bool, f64)]) -> Vec<(String, Vec<(String, Figures)>)> {
        let kit = Kit::locate().unwrap();
        let build: PathBuf = std::env::temp_dir().join(format!("ecpadwear-vth-{test}-{}", std::process::id()));
        std::fs::remove_dir_all(&build).ok();
        let options = unit::Options { cell: String::new(), corner: String::new(), temperature: None, build: build.clone(), jobs: 4 };
        let pool = unit::pool(&kit, &options).unwrap();
        let mut measured = Vec::new();
        for name in corners {
            let conditions = corner_conditions(&kit, name);
            let jobs: Vec<Job> = devices
                .iter()
                .map(|(subckt, pmos, l_um)| job(&conditions, subckt, *pmos, WIDTH_UM, *l_um, &label(subckt, *l_um)).unwrap())
                .collect();
            let figures = pool.run(&jobs, &conditions, name, &mut Tally::default()).unwrap();
            measured.push((name.to_string(), jobs.iter().map(|job| job.label.clone()).zip(figures).collect()));
        }
        drop(pool);
        std::fs::remove_dir_all(&build).ok();
        measured
    }

    #[test]
    fn one_type_at_one_corner_agrees() {
        let measured = measure("one", &["slow_1p08V_3p0V_125C"], &[("sg13_hv_pmos", true, 0.45)]);
        let (label, figures) = &measured[0].1[0];
        let threshold = finish(figures).unwrap();
        let gate = agreement(&[(label.clone(), threshold)]);
        assert!(gate.passed, "{}", gate.line);
        assert!(threshold.primary > 0.0 && threshold.primary < 3.0, "{threshold:?}");
    }

    /// Prints the table of doc/method.md (run with --nocapture).
    #[test]
    fn every_type_at_every_corner() {
        let corners = ["typ_1p2V_3p3V_25C", "typ_1p5V_3p3V_25C", "slow_1p08V_3p0V_125C", "slow_1p35V_3p0V_125C", "fast_1p32V_3p6V_m40C", "fast_1p65V_3p6V_m40C"];
        let measured = measure("all", &corners, &PAD_DEVICES);
        println!("| corner | device | primary (V) | second (V) | difference (mV) | model vth (V) |");
        println!("|---|---|---|---|---|---|");
        let mut smallest_gap: Option<(f64, String)> = None;
        for (corner, devices) in &measured {
            let mut thresholds = Vec::new();
            for (label, figures) in devices {
                let threshold = finish(figures).unwrap();
                println!(
                    "| {corner} | {label} | {:.4} | {:.4} | {:.3} | {:.4} |",
                    threshold.primary,
                    threshold.second,
                    1e3 * (threshold.second - threshold.primary),
                    figure(figures, "model_vth").unwrap()
                );
                thresholds.push((label.clone(), threshold));
            }
            let gate = agreement(&thresholds);
            println!("{corner}: {}", gate.line);
            assert!(gate.passed, "{corner}: {}", gate.line);

            // a swap between two types is caught only where their gap exceeds twice the bound
            for (first, (first_label, a)) in thresholds.iter().enumerate() {
                for (second_label, b) in &thresholds[first + 1..] {
                    let same_type = first_label.split(' ').next() == second_label.split(' ').next();
                    let gap = (a.primary - b.primary).abs();
                    if !same_type && smallest_gap.as_ref().is_none_or(|(smallest, _)| gap < *smallest) {
                        smallest_gap = Some((gap, format!("{first_label} and {second_label} at {corner}")));
                    }
                }
            }
        }
        let (gap, between) = smallest_gap.unwrap();
        println!("smallest gap between two types: {:.2} mV, {between}", 1e3 * gap);
        assert!(gap > 2.0 * AGREEMENT_BOUND, "{:.2} mV between {between}", 1e3 * gap);
    }
}
