use super::flatten::{Device, Flat};
use crate::wrapper::{self, DVTH_PARAMETER, INNER_GATE, MOBILITY_PARAMETER, SERIES_OHMS, SERIES_RESISTOR, SHIFT_SOURCE, SOURCE_NODE};
use crate::arcs::Gate;
use crate::conditions::Conditions;
use crate::deck;
use crate::job::{Figures, Job, Measurement, figure};
use crate::point::Point;
use crate::stress::{DeviceType, Shift};
use anyhow::{Result, anyhow, bail};
use std::collections::BTreeMap;
use std::path::Path;

/// Drain bias of the device-current gate (V).
pub const DRAIN_BIAS: f64 = 0.05;

/// The two routes to an aged current must agree within this share of the route's change.
pub const ROUTE_SHARE: f64 = 0.1;

/// Read-back tolerance: the netlist's values and ngspice's are the stress file's to this (V, or ratio).
pub const READ_BACK_TOLERANCE: f64 = 1e-12;

/// The widest instance of each device type in the cell (by w, the first of equals), which the
/// device gates and the threshold measurement take.
pub fn widest(flat: &Flat) -> Result<BTreeMap<DeviceType, &Device>> {
    let mut found: BTreeMap<DeviceType, &Device> = BTreeMap::new();
    for device in &flat.devices {
        let width = device.micrometres("w")?;
        match found.get(&device.device) {
            Some(best) if best.micrometres("w")? >= width => {}
            _ => {
                found.insert(device.device, device);
            }
        }
    }
    Ok(found)
}

/// The rail of a device type's domain: thin oxide on vdd, thick oxide on iovdd.
pub fn rail(device: DeviceType, conditions: &Conditions) -> f64 {
    match device {
        DeviceType::LvNmos | DeviceType::LvPmos => conditions.vdd,
        DeviceType::HvNmos | DeviceType::HvPmos => conditions.iovdd,
    }
}

// READ-BACK

fn number(text: &str) -> Option<f64> {
    text.trim_matches(['{', '}', '\'', '"']).parse::<f64>().ok().filter(|value| value.is_finite())
}

/// The gate source and factuo of an aged wrapper as the netlist defines them: the source must
/// carry the dvth parameter with the orientation that lowers the overdrive, and every PSP
/// instance's factuo must be the mobility parameter.
pub fn wrapper_carries_shift(netlist: &str, device: DeviceType) -> Result<()> {
    let name = wrapper::aged_name(device);
    let lines: Vec<&str> = netlist.lines().collect();
    let start = lines
        .iter()
        .position(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1].eq_ignore_ascii_case(&name)
        })
        .ok_or_else(|| anyhow!("the netlist defines no {name}"))?;
    let end = start + lines[start..].iter().position(|line| line.trim_start().to_ascii_lowercase().starts_with(".ends")).ok_or_else(|| anyhow!("{name} has no .ends"))?;
    let body = &lines[start..end];
    let source: Vec<Vec<String>> = body
        .iter()
        .map(|line| line.split_whitespace().map(str::to_ascii_lowercase).collect::<Vec<_>>())
        .filter(|words| words.first().map(String::as_str) == Some(SHIFT_SOURCE))
        .collect();
    let expected = if device.is_pmos() { [SOURCE_NODE, "g"] } else { ["g", SOURCE_NODE] };
    match source.as_slice() {
        [words] if words.len() == 5 && words[1..3] == expected && words[3] == "dc" && words[4] == format!("{{{DVTH_PARAMETER}}}") => {}
        _ => bail!("{name}: no single source '{SHIFT_SOURCE} {} {} dc {{{DVTH_PARAMETER}}}' in series with the gate", expected[0], expected[1]),
    }
    let resistor = [SERIES_RESISTOR, SOURCE_NODE, INNER_GATE, SERIES_OHMS].join(" ");
    if body.iter().filter(|line| line.split_whitespace().collect::<Vec<_>>().join(" ").eq_ignore_ascii_case(&resistor)).count() != 1 {
        bail!("{name}: no single '{resistor}' between the source and the internal gate");
    }
    let factuo: Vec<String> = body.iter().filter_map(|line| line.trim().trim_start_matches('+').trim().to_ascii_lowercase().strip_prefix("factuo=").map(str::to_string)).collect();
    let instances = body.iter().filter(|line| line.trim_start().to_ascii_lowercase().starts_with('n')).count();
    if instances == 0 || factuo.len() != instances || factuo.iter().any(|value| *value != format!("{{{MOBILITY_PARAMETER}}}")) {
        bail!("{name}: {instances} PSP instances, factuo of {factuo:?}; each must be {{{MOBILITY_PARAMETER}}}");
    }
    Ok(())
}

/// The read-back gate of one device type: the instance from the written netlist must carry the
/// stress file's shift, and its wrapper must pass it on.
pub fn read_back(netlist: &str, netlist_path: &Path, device: &Device, shift: &Shift, point: Point) -> Gate {
    let name = format!("read_back:{}", device.device.name());
    let found = (|| -> Result<(f64, f64)> {
        if !device.subckt.eq_ignore_ascii_case(&wrapper::aged_name(device.device)) {
            bail!("{} calls {}, not the aged wrapper", device.path, device.subckt);
        }
        let dvth = device.parameter(DVTH_PARAMETER).and_then(number).ok_or_else(|| anyhow!("{} carries no numeric {DVTH_PARAMETER}", device.path))?;
        let mobility = device.parameter(MOBILITY_PARAMETER).and_then(number).ok_or_else(|| anyhow!("{} carries no numeric {MOBILITY_PARAMETER}", device.path))?;
        wrapper_carries_shift(netlist, device.device)?;
        Ok((dvth, mobility))
    })();
    match found {
        Ok((dvth, mobility)) => {
            let passed = (dvth - shift.dvth).abs() <= READ_BACK_TOLERANCE && (mobility - shift.mobility_ratio).abs() <= READ_BACK_TOLERANCE;
            Gate {
                name,
                passed,
                line: format!(
                    "read-back {} ({}) in {}: dvth {dvth} V and mobility ratio {mobility} against the file's {} V and {} at {point}",
                    device.device.name(), device.path, netlist_path.display(), shift.dvth, shift.mobility_ratio
                ),
            }
        }
        Err(error) => Gate { name, passed: false, line: format!("read-back {} in {}: {error:#}", device.device.name(), netlist_path.display()) },
    }
}

// DEVICE CURRENT

/// The instance's parameters without the aged ones, for the kit's own device.
fn kit_parameters(device: &Device) -> String {
    device
        .parameters
        .iter()
        .filter(|(key, _)| !key.eq_ignore_ascii_case(DVTH_PARAMETER) && !key.eq_ignore_ascii_case(MOBILITY_PARAMETER))
        .map(|(key, value)| format!("{key}={value}"))
        .collect::<Vec<_>>()
        .join(" ")
}

/// The instance's call with one of its aged parameters replaced.
fn call_with(device: &Device, key: &str, value: &str) -> String {
    let parameters: Vec<String> = device.parameters.iter().map(|(name, old)| if name.eq_ignore_ascii_case(key) { format!("{name}={value}") } else { format!("{name}={old}") }).collect();
    format!("{} {}", device.subckt, parameters.join(" "))
}

/// Operating points of the aged instance whole, with its shift alone (mobility 1) and with its
/// ratio alone (dvth 0), the kit's device, and the kit's device with delvto and factuo set by
/// alter on its inner PSP instance one part at a time, at full gate drive and 50 mV drain bias.
/// The parts come from the instance as the netlist writes it, so a wrong sign there shows.
pub fn current_job(conditions: &Conditions, netlist: &Path, device: &Device, inner: &str, shift: &Shift, point: Point) -> Result<Job> {
    let rail = rail(device.device, conditions);
    let (gate, source, drain) = if device.device.is_pmos() { (0.0, rail, rail - DRAIN_BIAS) } else { (rail, 0.0, DRAIN_BIAS) };
    let aged = format!("{} {}", device.subckt, device.parameters.iter().map(|(key, value)| format!("{key}={value}")).collect::<Vec<_>>().join(" "));
    let kit = format!("{} {}", device.device.kit_subckt(), kit_parameters(device));
    let mut values = BTreeMap::new();
    values.insert("device", device.device.name().to_string());
    values.insert("corner", conditions.corner.clone());
    values.insert("mos", conditions.mos.clone());
    values.insert("netlist", netlist.display().to_string());
    values.insert("temperature", format!("{}", conditions.temperature));
    values.insert("options", deck::SPICE_OPTIONS.to_string());
    values.insert("gate", deck::number(gate));
    values.insert("source", deck::number(source));
    values.insert("drain", deck::number(drain));
    values.insert("aged", aged);
    values.insert("shift", call_with(device, MOBILITY_PARAMETER, "1"));
    values.insert("ratio", call_with(device, DVTH_PARAMETER, "0"));
    values.insert("kit", kit);
    let inner = inner.to_ascii_lowercase();

    // a positive delvto weakens both types in the compiled PSP model
    let route = |dvth: f64, ratio: f64| vec![format!("alter @n.xroute.{inner}[delvto] = {dvth}"), format!("alter @n.xroute.{inner}[factuo] = {ratio}")];
    Ok(Job {
        label: format!("device-{}-{}", device.device.name(), point.key()),
        deck: deck::render(deck::DEVICE, &values)?,
        steps: vec![(route(shift.dvth, 1.0), "op".into()), (route(0.0, shift.mobility_ratio), "op".into())],
        vectors: vec![
            "vaged#branch".into(),
            "vshift#branch".into(),
            "vratio#branch".into(),
            "vfresh#branch".into(),
            "vroute#branch".into(),
            format!("@v.xaged.{SHIFT_SOURCE}[dc]"),
            format!("@n.xaged.{inner}[factuo]"),
        ],
        measurement: Measurement::Levels { points: PARTS.iter().map(|part| part.to_string()).collect() },
    })
}

/// The two parts of the gate, in the order of the job's steps.
const PARTS: [&str; 2] = ["shift", "ratio"];

/// One part of a type's shift: the aged instance with that part alone, and the delvto route.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Part {
    pub aged: f64,
    pub route: f64,
}

/// Drain current magnitudes (A) of one device job, and the shift ngspice elaborated.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Currents {
    pub fresh: f64,
    pub whole: f64, // both parts together, which may cancel, so it is printed only
    pub shift: Part,
    pub ratio: Part,
    pub dvth: f64,
    pub factuo: f64,
}

pub fn currents(figures: &Figures, inner: &str) -> Result<Currents> {
    let read = |point: &str, name: &str| figure(figures, &format!("{point}:{name}"));
    let part = |point: &str, aged: &str| -> Result<Part> { Ok(Part { aged: read(point, aged)?.abs(), route: read(point, "vroute#branch")?.abs() }) };
    let currents = Currents {
        fresh: read(PARTS[0], "vfresh#branch")?.abs(),
        whole: read(PARTS[0], "vaged#branch")?.abs(),
        shift: part(PARTS[0], "vshift#branch")?,
        ratio: part(PARTS[1], "vratio#branch")?,
        dvth: read(PARTS[0], &format!("@v.xaged.{SHIFT_SOURCE}[dc]"))?,
        factuo: read(PARTS[0], &format!("@n.xaged.{}[factuo]", inner.to_ascii_lowercase()))?,
    };
    let all = [currents.fresh, currents.whole, currents.shift.aged, currents.shift.route, currents.ratio.aged, currents.ratio.route, currents.dvth, currents.factuo];
    if all.iter().any(|value| !value.is_finite()) {
        bail!("device job gave a value that is not a number: {currents:?}");
    }
    if currents.fresh <= 0.0 {
        bail!("the kit's device carries no current at full gate drive: {currents:?}");
    }
    Ok(currents)
}

/// A part without a shift (dvth 0, or ratio 1) must match fresh this closely.
pub const UNSHIFTED_SHARE: f64 = 1e-3;

/// The verdict of one part: its sign, its agreement with the route, and its share of the bound.
struct Verdict {
    passed: bool,
    share: f64,
    line: String,
}

/// One part against fresh. `sense` is the sign the change must have: -1 to fall, +1 to rise, 0
/// for no shift. A shifted part must move that way and lie within ROUTE_SHARE of the route's
/// change; an unshifted one within UNSHIFTED_SHARE of fresh.
fn judge(name: &str, sense: i32, fresh: f64, part: Part) -> Verdict {
    let change = part.aged - fresh;
    let route = part.route - fresh;
    let mut line = format!("{name} alone {:.3} uA against the route's {:.3} uA, change {:+.4}% against {:+.4}%", part.aged * 1e6, part.route * 1e6, 100.0 * change / fresh, 100.0 * route / fresh);
    if sense == 0 {
        let bound = UNSHIFTED_SHARE * fresh;
        let share = change.abs() / bound;
        line.push_str(&format!(" (no shift, bound {:.4}% of fresh)", 100.0 * UNSHIFTED_SHARE));
        return Verdict { passed: share <= 1.0, share, line };
    }
    let bound = ROUTE_SHARE * route.abs();
    let share = if bound > 0.0 { (change - route).abs() / bound } else { f64::INFINITY };
    let signed = if sense < 0 { change < 0.0 } else { change > 0.0 };
    line.push_str(&format!(" (bound {:.4} uA, {share:.2} of it)", bound * 1e6));
    if !signed {
        line.push_str(if sense < 0 { "; it does not fall, though it must" } else { "; it does not rise, though it must" });
    }
    if share > 1.0 {
        line.push_str("; the two routes disagree");
    }
    Verdict { passed: signed && share <= 1.0, share, line }
}

fn sense(value: f64, neutral: f64) -> i32 {
    if value > neutral { 1 } else if value < neutral { -1 } else { 0 }
}

/// The device-current gate of one type, in two parts because a shift and a ratio can cancel:
/// the dvth alone must fall for a positive dvth and rise for a negative one, the ratio alone must
/// fall for a ratio below 1, and each within a tenth of the delvto route's change. ngspice's
/// elaborated shift must be the file's. The share is the worse part's share of its bound.
pub fn current_gate(device: DeviceType, shift: &Shift, currents: &Currents) -> (Gate, f64) {
    let dvth = judge("dvth", -sense(shift.dvth, 0.0), currents.fresh, currents.shift);
    let ratio = judge("ratio", sense(shift.mobility_ratio, 1.0), currents.fresh, currents.ratio);
    let elaborated = (currents.dvth - shift.dvth).abs() <= READ_BACK_TOLERANCE && (currents.factuo - shift.mobility_ratio).abs() <= READ_BACK_TOLERANCE;
    let mut line = format!(
        "device current {} (dvth {} V, ratio {}): fresh {:.3} uA, both together {:.3} uA; {}; {}; ngspice holds dvth {} V, factuo {}",
        device.name(), shift.dvth, shift.mobility_ratio, currents.fresh * 1e6, currents.whole * 1e6, dvth.line, ratio.line, currents.dvth, currents.factuo
    );
    if !elaborated {
        line.push_str(&format!("; ngspice's shift differs from the file's {} V and {}", shift.dvth, shift.mobility_ratio));
    }
    let share = dvth.share.max(ratio.share);
    (Gate { name: format!("device_current:{}", device.name()), passed: dvth.passed && ratio.passed && elaborated, line }, share)
}

// GATE DRIVE

/// The lowest gate drive of each device type in the cell, from the node voltages at the logic
/// run's points. An instance's drive is the largest gate-source voltage it sees at any point,
/// its source being the lower of drain and source for an nMOS and the higher for a pMOS, so a
/// pMOS whose source sits on vdd counts with vdd even if its gate swings to iovdd. An instance
/// whose drive stays below a tenth of vdd never switches (a tied gate) and does not count.
pub fn lowest_drives(flat: &Flat, levels: &BTreeMap<String, Vec<f64>>, vdd: f64) -> Result<BTreeMap<DeviceType, (f64, String)>> {
    let voltages = |node: &str, path: &str| -> Result<Option<&Vec<f64>>> {
        if node == "0" {
            return Ok(None);
        }
        let values = levels.get(node).ok_or_else(|| anyhow!("no voltage of {node}, a terminal of {path}"))?;
        if values.is_empty() || values.iter().any(|value| !value.is_finite()) {
            bail!("{node}, a terminal of {path}, has no usable voltages: {values:?}");
        }
        Ok(Some(values))
    };
    let mut lowest: BTreeMap<DeviceType, (f64, String)> = BTreeMap::new();
    for device in &flat.devices {
        let [drain, gate, source] = [0, 1, 2].map(|terminal| voltages(&device.nodes[terminal], &device.path));
        let (drain, gate, source) = (drain?, gate?, source?);
        let points = [drain, gate, source].iter().flatten().map(|values| values.len()).max().unwrap_or(1);
        if [drain, gate, source].iter().flatten().any(|values| values.len() != points) {
            bail!("the terminals of {} have different numbers of points", device.path);
        }
        let at = |values: Option<&Vec<f64>>, point: usize| values.map_or(0.0, |values| values[point]);
        let mut drive = f64::MIN;
        for point in 0..points {
            let (d, g, s) = (at(drain, point), at(gate, point), at(source, point));
            let vgs = if device.device.is_pmos() { d.max(s) - g } else { g - d.min(s) };
            drive = drive.max(vgs);
        }
        if drive < 0.1 * vdd {
            continue;
        }
        match lowest.get(&device.device) {
            Some((least, _)) if *least <= drive => {}
            _ => {
                lowest.insert(device.device, (drive, device.path.clone()));
            }
        }
    }
    Ok(lowest)
}

/// Every distinct drain, gate and source node of the cell's MOS instances, for the logic points' saved vectors.
pub fn terminal_nodes(flat: &Flat) -> Vec<String> {
    let mut nodes: Vec<String> = flat.devices.iter().flat_map(|device| device.nodes[..3].to_vec()).filter(|node| node != "0").collect();
    nodes.sort();
    nodes.dedup();
    nodes
}

#[cfg(test)]
mod tests {
    use super::*;
    use super::super::flatten::flatten;

    fn shift(dvth: f64, mobility_ratio: f64) -> Shift {
        Shift { dvth, mobility_ratio, line: 1 }
    }

    /// Currents with the dvth part at `shift` and the ratio part at `ratio` (aged, route), fresh 50 uA.
    fn currents(shift: (f64, f64), ratio: (f64, f64), dvth: f64, factuo: f64) -> Currents {
        let part = |(aged, route): (f64, f64)| Part { aged, route };
        Currents { fresh: 50e-6, whole: shift.0 + ratio.0 - 50e-6, shift: part(shift), ratio: part(ratio), dvth, factuo }
    }

    #[test]
    fn each_part_holds_a_tenth_of_its_own_change() {
        let stress = shift(0.05, 0.98);
        // the dvth route loses 3 uA: 3.29 and 2.71 uA pass, 3.31 and 2.69 uA do not
        for (aged, passed) in [(46.71e-6, true), (47.29e-6, true), (46.69e-6, false), (47.31e-6, false)] {
            let (gate, _) = current_gate(DeviceType::LvPmos, &stress, &currents((aged, 47e-6), (49e-6, 49e-6), 0.05, 0.98));
            assert_eq!(gate.passed, passed, "{}", gate.line);
        }
        // the ratio route loses 1 uA: 1.09 and 0.91 uA pass, 1.11 and 0.89 uA do not
        for (aged, passed) in [(48.91e-6, true), (49.09e-6, true), (48.89e-6, false), (49.11e-6, false)] {
            let (gate, _) = current_gate(DeviceType::LvPmos, &stress, &currents((47e-6, 47e-6), (aged, 49e-6), 0.05, 0.98));
            assert_eq!(gate.passed, passed, "{}", gate.line);
        }
    }

    #[test]
    fn each_part_is_signed_by_its_cause() {
        // a positive dvth must lower the current and a negative one raise it, whatever the route does
        let (gate, _) = current_gate(DeviceType::LvNmos, &shift(0.05, 0.98), &currents((53e-6, 53e-6), (49e-6, 49e-6), 0.05, 0.98));
        assert!(!gate.passed && gate.line.contains("does not fall"), "{}", gate.line);
        let (gate, _) = current_gate(DeviceType::HvNmos, &shift(-0.024, 0.99), &currents((52e-6, 52e-6), (49.5e-6, 49.5e-6), -0.024, 0.99));
        assert!(gate.passed, "{}", gate.line);
        // the sign dropped: the netlist holds +0.024 V, so the dvth part falls where it must rise
        let (gate, _) = current_gate(DeviceType::HvNmos, &shift(-0.024, 0.99), &currents((48e-6, 52e-6), (49.5e-6, 49.5e-6), 0.024, 0.99));
        assert!(!gate.passed && gate.line.contains("does not rise"), "{}", gate.line);
        // a ratio below 1 must lower the current
        let (gate, _) = current_gate(DeviceType::HvPmos, &shift(0.05, 0.98), &currents((47e-6, 47e-6), (50.5e-6, 50.5e-6), 0.05, 0.98));
        assert!(!gate.passed && gate.line.contains("does not fall"), "{}", gate.line);
    }

    #[test]
    fn a_row_near_cancellation_passes_by_its_parts() {
        // hv_nmos at -0.0155 V and 0.995: the whole moves -0.006%, less than the routes differ,
        // but each part moves far more than its bound
        let whole = currents((50.145e-6, 50.1455e-6), (49.8e-6, 49.8e-6), -0.0155, 0.995);
        let (gate, _) = current_gate(DeviceType::HvNmos, &shift(-0.0155, 0.995), &whole);
        assert!(gate.passed, "{}", gate.line);
    }

    #[test]
    fn an_unshifted_part_matches_fresh_within_a_tenth_of_a_percent() {
        for (aged, passed) in [(50.0499e-6, true), (49.9501e-6, true), (50.0501e-6, false), (49.9499e-6, false)] {
            let (gate, _) = current_gate(DeviceType::HvPmos, &shift(0.0, 0.98), &currents((aged, 50e-6), (49e-6, 49e-6), 0.0, 0.98));
            assert_eq!(gate.passed, passed, "dvth part {aged}: {}", gate.line);
            let (gate, _) = current_gate(DeviceType::HvPmos, &shift(0.05, 1.0), &currents((47e-6, 47e-6), (aged, 50e-6), 0.05, 1.0));
            assert_eq!(gate.passed, passed, "ratio part {aged}: {}", gate.line);
        }
        let fresh = currents((50e-6, 50e-6), (50e-6, 50e-6), 0.0, 1.0);
        assert!(current_gate(DeviceType::HvPmos, &shift(0.0, 1.0), &fresh).0.passed);
    }

    #[test]
    fn ngspice_must_hold_the_files_shift() {
        let stress = shift(0.05, 0.98);
        assert!(current_gate(DeviceType::HvNmos, &stress, &currents((47e-6, 47e-6), (49e-6, 49e-6), 0.05, 0.98)).0.passed);
        assert!(!current_gate(DeviceType::HvNmos, &stress, &currents((47e-6, 47e-6), (49e-6, 49e-6), 0.05, 1.0)).0.passed);
        assert!(!current_gate(DeviceType::HvNmos, &stress, &currents((47e-6, 47e-6), (49e-6, 49e-6), -0.05, 0.98)).0.passed);
    }

    #[test]
    fn the_worst_type_is_the_larger_share_in_either_order() {
        let stress = shift(0.05, 0.98);
        let (_, small) = current_gate(DeviceType::LvNmos, &stress, &currents((47.1e-6, 47e-6), (49e-6, 49e-6), 0.05, 0.98));
        let (_, large) = current_gate(DeviceType::HvNmos, &stress, &currents((47.2e-6, 47e-6), (49e-6, 49e-6), 0.05, 0.98));
        assert!(large > small);
        for order in [vec![("lv_nmos", small), ("hv_nmos", large)], vec![("hv_nmos", large), ("lv_nmos", small)]] {
            let (worst, share) = crate::unit::worst_share(order.into_iter().map(|(name, share)| (name.to_string(), share))).unwrap();
            assert_eq!((worst.as_str(), share), ("hv_nmos", large));
        }
    }

    const NETLIST: &str = "\
.subckt sg13_lv_nmos_aged d g s b
+ w=1u l=1u
+ dvth=0 mobility=1
vdvth g gr dc {dvth}
rdvth gr gi 0.3
Nsg13_lv_nmos d gi s b model
+ factuo={mobility}
.ends sg13_lv_nmos_aged
.subckt sg13_lv_pmos_aged d g s b
+ w=1u l=1u
+ dvth=0 mobility=1
vdvth gr g dc {dvth}
rdvth gr gi 0.3
Nsg13_lv_pmos d gi s b model
+ factuo={mobility}
.ends sg13_lv_pmos_aged
.subckt cell vdd vss a y
Xn y a vss vss sg13_lv_nmos_aged l=0.13um w=2um dvth=0.021 mobility=0.991
Xp y a vdd vdd sg13_lv_pmos_aged l=0.13um w=4um dvth=0.043 mobility=0.977
.ends cell
";

    fn read(netlist: &str, device: DeviceType, shift: &Shift) -> Gate {
        let nets: Vec<String> = ["vdd", "vss", "a", "y"].iter().map(|net| net.to_string()).collect();
        let flat = flatten(netlist, Path::new("nokit.sp"), "cell", "xdut", &nets).unwrap();
        let widest = widest(&flat).unwrap();
        read_back(netlist, Path::new("nokit.sp"), widest[&device], shift, Point::level(50))
    }

    #[test]
    fn read_back_takes_each_type_from_the_netlist() {
        assert!(read(NETLIST, DeviceType::LvNmos, &shift(0.021, 0.991)).passed);
        assert!(read(NETLIST, DeviceType::LvPmos, &shift(0.043, 0.977)).passed);
        // the two types swapped
        let swapped = NETLIST.replace("dvth=0.021 mobility=0.991", "dvth=0.043 mobility=0.977").replace("w=4um dvth=0.043 mobility=0.977", "w=4um dvth=0.021 mobility=0.991");
        assert!(!read(&swapped, DeviceType::LvNmos, &shift(0.021, 0.991)).passed);
        assert!(!read(&swapped, DeviceType::LvPmos, &shift(0.043, 0.977)).passed);
        // a halved shift
        let halved = NETLIST.replace("dvth=0.043", "dvth=0.0215");
        assert!(!read(&halved, DeviceType::LvPmos, &shift(0.043, 0.977)).passed);
        // a wrapper that drops factuo keeps the kit's fixed value
        let dropped = NETLIST.replacen("factuo={mobility}", "factuo=1", 1);
        let gate = read(&dropped, DeviceType::LvNmos, &shift(0.021, 0.991));
        assert!(!gate.passed && gate.line.contains("factuo"), "{}", gate.line);
        // a source that raises an nMOS gate
        let flipped = NETLIST.replace("vdvth g gr dc {dvth}", "vdvth gr g dc {dvth}");
        assert!(!read(&flipped, DeviceType::LvNmos, &shift(0.021, 0.991)).passed);
        // a source that drives the internal gate with no resistor between them
        let direct = NETLIST.replacen("rdvth gr gi 0.3\n", "", 1);
        assert!(!read(&direct, DeviceType::LvNmos, &shift(0.021, 0.991)).passed);
        // a garbled value
        let garbled = NETLIST.replace("dvth=0.021", "dvth=0.0x1");
        assert!(!read(&garbled, DeviceType::LvNmos, &shift(0.021, 0.991)).passed);
    }

    #[test]
    fn read_back_is_exact_to_its_tolerance_and_garbled_figures_fail() {
        // a value 0.5e-12 off passes and 2e-12 off fails, either side
        for (dvth, passed) in [(0.0210000000005, true), (0.0209999999995, true), (0.021000000002, false), (0.020999999998, false)] {
            assert_eq!(read(NETLIST, DeviceType::LvNmos, &shift(dvth, 0.991)).passed, passed, "{dvth}");
        }
        let mut figures: Figures = Vec::new();
        for (point, route) in [("shift", 46e-6), ("ratio", 49e-6)] {
            figures.push((format!("{point}:vfresh#branch"), 50e-6));
            figures.push((format!("{point}:vaged#branch"), 45e-6));
            figures.push((format!("{point}:vshift#branch"), 46e-6));
            figures.push((format!("{point}:vratio#branch"), 49e-6));
            figures.push((format!("{point}:vroute#branch"), route));
            figures.push((format!("{point}:@v.xaged.vdvth[dc]"), 0.021));
            figures.push((format!("{point}:@n.xaged.nsg13_lv_nmos[factuo]"), 0.991));
        }
        assert!(super::currents(&figures, "Nsg13_lv_nmos").is_ok());
        let mut garbled = figures.clone();
        garbled[0].1 = f64::NAN;
        assert!(super::currents(&garbled, "Nsg13_lv_nmos").is_err());
        assert!(super::currents(&figures[1..].to_vec(), "Nsg13_lv_nmos").is_err());
        let mut dead = figures.clone();
        dead[0].1 = 0.0;
        assert!(super::currents(&dead, "Nsg13_lv_nmos").is_err());
    }

    #[test]
    fn the_widest_instance_stands_for_its_type() {
        let nets: Vec<String> = ["vdd", "vss", "a", "y"].iter().map(|net| net.to_string()).collect();
        for (first, second) in [("2um", "3um"), ("3um", "2um")] {
            let netlist = format!("{NETLIST}.subckt two vdd vss a y\nXa y a vss vss sg13_lv_nmos w={first} l=0.13um\nXb y a vss vss sg13_lv_nmos w={second} l=0.13um\n.ends\n");
            let flat = flatten(&netlist, Path::new("nokit.sp"), "two", "xdut", &nets).unwrap();
            let widest = widest(&flat).unwrap();
            assert_eq!(widest[&DeviceType::LvNmos].micrometres("w").unwrap(), 3.0);
        }
    }

    #[test]
    fn the_lowest_drive_skips_tied_gates_and_takes_the_source_side() {
        // Xn and Xm switch from a and b, Xt is tied off, and Xp has its source on vdd while its
        // gate swings to iovdd, as the pMOS of the kit's LevelDown
        let netlist = ".subckt cell vdd iovdd vss a b y z\nXn y a vss vss sg13_hv_nmos w=2um l=0.45um\nXm vss b y vss sg13_hv_nmos w=2um l=0.45um\nXt y vss vss vss sg13_hv_nmos w=2um l=0.45um\nXp z y vdd vdd sg13_hv_pmos w=2um l=0.45um\n.ends\n";
        let nets: Vec<String> = ["vdd", "iovdd", "vss", "a", "b", "y", "z"].iter().map(|net| net.to_string()).collect();
        let flat = flatten(netlist, Path::new("nokit.sp"), "cell", "xdut", &nets).unwrap();
        assert_eq!(terminal_nodes(&flat), ["a", "b", "vdd", "vss", "y", "z"]);
        let levels = |a: f64, b: f64| -> BTreeMap<String, Vec<f64>> {
            [
                ("a".to_string(), vec![0.0, a]),
                ("b".to_string(), vec![0.0, b]),
                ("vss".to_string(), vec![0.0, 0.0]),
                ("vdd".to_string(), vec![1.08, 1.08]),
                ("y".to_string(), vec![3.0, 0.0]),
                ("z".to_string(), vec![0.0, 1.08]),
            ]
            .into()
        };
        for (a, b) in [(3.0, 1.08), (1.08, 3.0)] {
            let lowest = lowest_drives(&flat, &levels(a, b), 1.08).unwrap();
            assert_eq!(lowest[&DeviceType::HvNmos].0, 1.08);
            // 1.08 V on the source, the gate at 0 V: 1.08 V of drive, not the 3 V of its gate's swing
            assert_eq!(lowest[&DeviceType::HvPmos].0, 1.08);
        }
        // a drive just under a tenth of vdd is taken as tied, one just over it counts
        let lowest = lowest_drives(&flat, &levels(0.107, 0.109), 1.08).unwrap();
        assert_eq!(lowest[&DeviceType::HvNmos].0, 0.109);
        let mut missing = levels(1.08, 1.08);
        missing.remove("y");
        assert!(lowest_drives(&flat, &missing, 1.08).is_err());
        let mut garbled = levels(1.08, 1.08);
        garbled.insert("a".into(), vec![f64::NAN, 1.0]);
        assert!(lowest_drives(&flat, &garbled, 1.08).is_err());
        let mut short = levels(1.08, 1.08);
        short.insert("a".into(), vec![1.0]);
        assert!(lowest_drives(&flat, &short, 1.08).is_err());
    }
}
