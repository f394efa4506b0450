use crate::arcs::Gate;
use crate::conditions::Conditions;
use crate::deck;
use crate::job::{Figures, Job, Measurement, figure};
use crate::kit::{Corner, Kit, parse_subckts};
use crate::pool::Run;
use anyhow::{Context, Result, anyhow, bail};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

/// One of our current-mode cells, by the kind of its input and output.
pub struct HbtCell {
    pub name: &'static str,
    pub cml_input: bool,
    pub cml_output: bool,
}

pub const CELLS: [HbtCell; 3] = [
    HbtCell { name: "cml_buffer", cml_input: true, cml_output: true },
    HbtCell { name: "cml_to_cmos", cml_input: true, cml_output: false },
    HbtCell { name: "cmos_to_cml", cml_input: false, cml_output: true },
];

pub const FOLDER: &str = "cells/hbt";

/// Reference current into ib (A), from a fixture source in every deck.
pub const REFERENCE: f64 = 50e-6;

// OPERATING-POINT LIMITS
pub const DESIGN_SWING: f64 = 0.300; // V, the design value at typ_1p2V_3p3V_25C
pub const SWING_SHARE: f64 = 0.20;
pub const MIN_VCE: f64 = 0.3;
pub const TAIL_HEADROOM: f64 = 0.050; // V above the tail's Vdsat
pub const RAIL_SHARE: f64 = 0.1; // a CMOS output within this share of vdd of its rail

/// The two input states, a high (a above a_n) and a low.
pub const STATES: [&str; 2] = ["a_high", "a_low"];

impl HbtCell {
    pub fn find(name: &str) -> Result<&'static HbtCell> {
        CELLS.iter().find(|cell| cell.name == name).ok_or_else(|| anyhow!("{name} is not one of our HBT cells ({})", CELLS.iter().map(|cell| cell.name).collect::<Vec<_>>().join(", ")))
    }

    pub fn netlist(&self) -> PathBuf {
        Path::new(FOLDER).join(format!("{}.sp", self.name))
    }

    pub fn ports(&self) -> &'static [&'static str] {
        match (self.cml_input, self.cml_output) {
            (true, true) => &["a", "a_n", "z", "z_n", "ib", "vdd", "vss"],
            (true, false) => &["a", "a_n", "y", "ib", "vdd", "vss"],
            _ => &["a", "z", "z_n", "ib", "vdd", "vss"],
        }
    }
}

/// What the operating-point gate reads a device for.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Role {
    /// an npn13G2 of the switching pair (xpair*)
    Pair,
    /// an lv nMOS tail (xtail*)
    Tail,
    /// an lv nMOS input of cml_to_cmos's MOS stage (xinput*)
    Input,
    /// a resistor from vdd (xload*), whose other end may be an HBT's collector
    Load,
}

/// A gated device: its instance, role, nodes as ngspice names them (collector and emitter,
/// drain and source, or the load's two ends), for an HBT its Nx, and for a load its subckt and
/// parameters as the cell writes them.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub role: Role,
    pub nodes: [String; 2],
    pub nx: f64,
    pub model: String,
}

impl Device {
    /// The vector of one parameter of the model instance inside the kit's wrapper.
    fn parameter(&self, name: &str) -> String {
        match self.role {
            Role::Pair => format!("@q.xdut.{}.qnpn13g2[{name}]", self.name),
            Role::Tail | Role::Input | Role::Load => format!("@n.xdut.{}.nsg13_lv_nmos[{name}]", self.name),
        }
    }

    /// What the operating point reads of the device; a load is read in a run of its own.
    fn vectors(&self) -> Vec<String> {
        let [first, second] = self.nodes.clone();
        match self.role {
            Role::Pair => vec![first, second, self.parameter("ic")],
            Role::Tail | Role::Input => vec![first, second, self.parameter("vdss"), self.parameter("ids")],
            Role::Load => Vec::new(),
        }
    }
}

/// The gated devices of a cell's subckt, by the names of their instances.
pub fn devices(text: &str, path: &Path, cell: &str) -> Result<Vec<Device>> {
    let subckts = parse_subckts(text, path)?;
    let subckt = subckts.iter().find(|subckt| subckt.name.eq_ignore_ascii_case(cell)).ok_or_else(|| anyhow!("{}: no subckt {cell}", path.display()))?;
    let node = |name: &str| -> String {
        if subckt.ports.iter().any(|port| port.eq_ignore_ascii_case(name)) { name.to_ascii_lowercase() } else { format!("xdut.{}", name.to_ascii_lowercase()) }
    };
    let mut found = Vec::new();
    for card in &subckt.body {
        let words: Vec<&str> = card.split_whitespace().collect();
        let Some(instance) = words.first().map(|word| word.to_ascii_lowercase()) else { continue };
        // the subckt name is the last word that is no parameter, the nodes lie before it
        let Some(position) = words.iter().rposition(|word| !word.contains('=')) else { continue };
        let model = words[position].to_ascii_lowercase();
        let role = if instance.starts_with("xpair") {
            Role::Pair
        } else if instance.starts_with("xtail") && model == "sg13_lv_nmos" {
            Role::Tail
        } else if instance.starts_with("xinput") {
            Role::Input
        } else if instance.starts_with("xload") && words.get(1).is_some_and(|first| first.eq_ignore_ascii_case("vdd")) {
            Role::Load
        } else {
            continue;
        };
        let (expected, count) = match role {
            Role::Pair => ("npn13g2", 5),
            Role::Load => ("rppd", 4),
            _ => ("sg13_lv_nmos", 5),
        };
        if (model != expected && !(role == Role::Load && model == "rhigh")) || position != count {
            bail!("{}: {instance} of {cell} must be an {expected} with {} nodes, not '{card}'", path.display(), count - 1);
        }
        // collector, base, emitter or drain, gate, source, or the load's ends
        let nodes = if role == Role::Load { [node(words[1]), node(words[2])] } else { [node(words[1]), node(words[3])] };
        let nx = match role {
            Role::Pair => words.iter().find_map(|word| word.to_ascii_lowercase().strip_prefix("nx=").map(str::to_string)).map_or(Ok(1.0), |value| value.parse::<f64>().map_err(|_| anyhow!("{}: {instance} has Nx={value}", path.display())))?,
            _ => 1.0,
        };
        found.push(Device { name: instance, role, nodes, nx, model: words[position..].join(" ") });
    }
    if found.iter().filter(|device| device.role == Role::Pair).count() != 2 || !found.iter().any(|device| device.role == Role::Tail) {
        bail!("{}: {cell} needs two xpair HBTs and a xtail nMOS for its operating-point gate", path.display());
    }
    if found.iter().filter(|device| device.role == Role::Input).count() % 2 != 0 {
        bail!("{}: the xinput nMOS of {cell} are not a pair", path.display());
    }
    Ok(found)
}

/// The HBT model's valid collector current per unit of Nx (A), from the header of its model file.
pub fn collector_limit(path: &Path) -> Result<f64> {
    let bytes = fs::read(path).with_context(|| format!("cannot read {}", path.display()))?;
    let text = String::from_utf8_lossy(&bytes);
    for (number, line) in text.lines().enumerate() {
        if let Some(rest) = line.strip_prefix('*').and_then(|rest| rest.trim_start().strip_prefix("ic:")) {
            let value = rest.trim_start().strip_prefix("<(").and_then(|rest| rest.split("*Nx").next()).map(str::trim);
            return match value.and_then(|value| value.parse::<f64>().ok()).filter(|value| *value > 0.0) {
                Some(value) => Ok(value),
                None => bail!("{}:{}: cannot read the collector current limit from '{}'", path.display(), number + 1, line.trim()),
            };
        }
    }
    bail!("{}: no header line gives the model's valid collector current ('* ic: <(...*Nx) A')", path.display())
}

/// The electrical conditions of a corner for the HBT cells: the pads' own, with the HBT section.
pub struct Setting {
    pub conditions: Conditions,
    pub hbt: &'static str,
}

/// The operating point of a cell at each input state.
pub fn op_job(cell: &HbtCell, setting: &Setting, devices: &[Device]) -> Result<Job> {
    let conditions = &setting.conditions;
    let mut values = std::collections::BTreeMap::new();
    values.insert("cell", cell.name.to_string());
    values.insert("corner", conditions.corner.clone());
    values.insert("mos", conditions.mos.clone());
    values.insert("res", conditions.res.clone());
    values.insert("hbt", setting.hbt.to_string());
    values.insert("temperature", format!("{}", conditions.temperature));
    values.insert("options", deck::SPICE_OPTIONS.to_string());
    values.insert("vdd", format!("{}", conditions.vdd));
    values.insert("reference", deck::number(REFERENCE));
    values.insert("ports", cell.ports().join(" "));
    let buffer = HbtCell::find("cml_buffer")?.netlist();
    let vdd = conditions.vdd;
    let (template, steps) = if cell.cml_input {
        values.insert("buffer", buffer.display().to_string());
        values.insert("include", if cell.name == "cml_buffer" { String::new() } else { format!(".include {}", cell.netlist().display()) });
        // the first buffer restores whatever drives it, so its input need only be steered
        let low = deck::number(vdd - DESIGN_SWING);
        let steer = |a: &str, a_n: &str| vec![format!("alter vdrive dc = {a}"), format!("alter vdrive_n dc = {a_n}")];
        (deck::HBT_OP_CML, vec![(steer(&deck::number(vdd), &low), "op".to_string()), (steer(&low, &deck::number(vdd)), "op".to_string())])
    } else {
        values.insert("include", format!(".include {}", cell.netlist().display()));
        (deck::HBT_OP_CMOS, vec![(vec![format!("alter vdrive dc = {}", deck::number(vdd))], "op".to_string()), (vec!["alter vdrive dc = 0".to_string()], "op".to_string())])
    };
    let mut vectors: Vec<String> = if cell.cml_output { vec!["z".into(), "z_n".into()] } else { vec!["y".into()] };
    for device in devices {
        for vector in device.vectors() {
            if !vectors.contains(&vector) {
                vectors.push(vector);
            }
        }
    }
    Ok(Job {
        label: format!("hbt_op-{}", cell.name),
        deck: deck::render(template, &values)?,
        steps,
        vectors,
        measurement: Measurement::Levels { points: STATES.iter().map(|state| state.to_string()).collect() },
    })
}

/// The operating-point figures of one state, read for the report and the gates.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub state: &'static str,
    /// the conducting HBT of the pair, its Vce (V), its Ic (A) and its Nx
    pub hbt: (String, f64, f64, f64),
    /// every tail: name, Vds and Vdsat (V)
    pub tails: Vec<(String, f64, f64)>,
    /// the conducting input of the MOS stage: name, Vds and Vdsat (V)
    pub input: Option<(String, f64, f64)>,
    /// z less z_n for a CML output, y for a CMOS one (V)
    pub output: f64,
    /// each output's own voltage (V)
    pub voltages: Vec<(String, f64)>,
    /// the off HBT's collector less the conducting one's (V), and the load on the conducting one
    pub pair_swing: f64,
    pub load: String,
}

/// The figures of each state from a cell's operating-point job.
pub fn points(cell: &HbtCell, devices: &[Device], figures: &Figures) -> Result<Vec<Point>> {
    let mut points = Vec::new();
    for state in STATES {
        let read = |vector: &str| -> Result<f64> {
            let value = figure(figures, &format!("{state}:{}", vector.to_ascii_lowercase()))?;
            if !value.is_finite() {
                bail!("{} {state}: {vector} is {value}", cell.name);
            }
            Ok(value)
        };
        let across = |device: &Device| -> Result<f64> { Ok(read(&device.nodes[0])? - read(&device.nodes[1])?) };

        // the device of a pair that carries the more current conducts
        let mut hbt: Option<(String, f64, f64, f64)> = None;
        let mut collectors = (f64::NAN, f64::NAN, String::new());
        for device in devices.iter().filter(|device| device.role == Role::Pair) {
            let current = read(&device.parameter("ic"))?;
            let collector = read(&device.nodes[0])?;
            if hbt.as_ref().is_none_or(|(_, _, best, _)| current > *best) {
                hbt = Some((device.name.clone(), across(device)?, current, device.nx));
                collectors = (collector, collectors.0, device.nodes[0].clone());
            } else {
                collectors.1 = collector;
            }
        }
        let load = devices
            .iter()
            .find(|device| device.role == Role::Load && device.nodes[1] == collectors.2)
            .ok_or_else(|| anyhow!("{}: no xload from vdd to the collector {} of the conducting HBT", cell.name, collectors.2))?;
        let mut tails = Vec::new();
        for device in devices.iter().filter(|device| device.role == Role::Tail) {
            tails.push((device.name.clone(), across(device)?, read(&device.parameter("vdss"))?));
        }
        let mut input: Option<(String, f64, f64, f64)> = None;
        for device in devices.iter().filter(|device| device.role == Role::Input) {
            let current = read(&device.parameter("ids"))?.abs();
            if input.as_ref().is_none_or(|(_, _, _, best)| current > *best) {
                input = Some((device.name.clone(), across(device)?, read(&device.parameter("vdss"))?, current));
            }
        }
        let output = if cell.cml_output { read("z")? - read("z_n")? } else { read("y")? };
        let outputs: &[&str] = if cell.cml_output { &["z", "z_n"] } else { &["y"] };
        let voltages = outputs.iter().map(|name| Ok((name.to_string(), read(name)?))).collect::<Result<Vec<_>>>()?;
        points.push(Point {
            state,
            hbt: hbt.ok_or_else(|| anyhow!("{} has no HBT pair", cell.name))?,
            tails,
            input: input.map(|(name, vds, vdsat, _)| (name, vds, vdsat)),
            output,
            voltages,
            pair_swing: collectors.1 - collectors.0,
            load: load.name.clone(),
        });
    }
    Ok(points)
}

/// The operating-point gates of a cell at a corner: per state, the conducting HBT's Vce and Ic,
/// every tail's headroom, the MOS stage's conducting input in saturation, and the output's
/// swing or rail. A high a gives a high z and y.
pub fn judge(cell: &HbtCell, corner: &str, vdd: f64, collector_limit: f64, points: &[Point]) -> Vec<Gate> {
    let mut gates = Vec::new();
    let mut gate = |name: &str, passed: bool, line: String| gates.push(Gate { name: format!("hbt_op:{name}"), passed, line: format!("{} at {corner}, {line}", cell.name) });
    for point in points {
        let state = point.state;
        let high = state == "a_high";
        let (name, vce, current, nx) = &point.hbt;
        gate("vce", *vce >= MIN_VCE, format!("{state}: {name} at Vce {vce:.3} V (at least {MIN_VCE} V)"));
        let limit = collector_limit * nx;
        gate("ic", *current > 0.0 && *current <= limit, format!("{state}: {name} at Ic {:.1} uA (model range up to {:.1} uA)", current * 1e6, limit * 1e6));
        for (tail, vds, vdsat) in &point.tails {
            gate("tail", vds - vdsat >= TAIL_HEADROOM, format!("{state}: {tail} at Vds {vds:.3} V, {:.1} mV above its Vdsat of {vdsat:.3} V (at least {:.0} mV)", (vds - vdsat) * 1e3, TAIL_HEADROOM * 1e3));
        }
        if let Some((input, vds, vdsat)) = &point.input {
            gate("input", vds >= vdsat, format!("{state}: {input} at Vds {vds:.3} V against its Vdsat of {vdsat:.3} V"));
        }
        if cell.cml_output {
            let swing = if high { point.output } else { -point.output };
            let off = swing / DESIGN_SWING - 1.0;
            gate("swing", off.abs() <= SWING_SHARE, format!("{state}: swing {:.1} mV, {:+.1}% of the {:.0} mV design (within {:.0}%)", swing * 1e3, 100.0 * off, DESIGN_SWING * 1e3, 100.0 * SWING_SHARE));
        } else {
            let (rail, passed) = if high { (vdd, point.output >= (1.0 - RAIL_SHARE) * vdd) } else { (0.0, point.output <= RAIL_SHARE * vdd) };
            gate("rail", passed, format!("{state}: y at {:.3} V against the {rail} V rail (within {:.0}% of vdd)", point.output, 100.0 * RAIL_SHARE));
        }
    }
    gates
}

/// Largest share by which the pair's swing may differ from the conducting HBT's collector
/// current times its load, taken alone at that current.
pub const HAND_SHARE: f64 = 0.02;

/// The load on a state's conducting collector, alone, carrying `current` (A): its voltage.
pub fn load_job(cell: &HbtCell, setting: &Setting, load: &Device, current: f64) -> Result<Job> {
    let conditions = &setting.conditions;
    let mut values = std::collections::BTreeMap::new();
    values.insert("cell", cell.name.to_string());
    values.insert("corner", conditions.corner.clone());
    values.insert("res", conditions.res.clone());
    values.insert("temperature", format!("{}", conditions.temperature));
    values.insert("options", deck::SPICE_OPTIONS.to_string());
    values.insert("load", load.model.clone());
    Ok(Job {
        label: format!("hbt_load-{}-{}", cell.name, load.name),
        deck: deck::render(deck::HBT_LOAD, &values)?,
        steps: vec![(vec![format!("alter iload dc = {}", deck::number(current))], "op".to_string())],
        vectors: vec!["top".into()],
        measurement: Measurement::Levels { points: vec!["op".into()] },
    })
}

/// The pair's swing against the collector current times the load's resistance at that current,
/// the load's voltage alone (V): whether it lies within HAND_SHARE, and the figure by hand.
pub fn swing_by_hand(pair_swing: f64, load_voltage: f64) -> Result<(bool, f64)> {
    if !(pair_swing.is_finite() && load_voltage.is_finite()) || load_voltage <= 0.0 {
        bail!("the pair swing {pair_swing} V and the load's {load_voltage} V cannot be compared");
    }
    Ok(((pair_swing - load_voltage).abs() <= HAND_SHARE * load_voltage, load_voltage))
}

pub struct Options {
    pub corners: Vec<String>,
    pub build: PathBuf,
    pub jobs: usize,
}

/// One cell at one corner: its figures and gates, and the run that made them.
pub struct Checked {
    pub cell: &'static str,
    pub corner: String,
    pub run: String,
    pub points: Vec<Point>,
    pub gates: Vec<Gate>,
}

/// The pool of a build folder for the HBT cells.
pub fn pool(options: &Options) -> Result<crate::pool::Pool> {
    let kit = Kit::locate()?;
    let unit_options = crate::unit::Options { cell: String::new(), corner: String::new(), temperature: None, build: options.build.clone(), jobs: options.jobs };
    crate::unit::pool(&kit, &unit_options)
}

/// Runs the operating point of every cell at each corner and writes build/reports/hbt/operating_point.md.
pub fn run(options: &Options, pool: &crate::pool::Pool) -> Result<(Vec<Checked>, PathBuf)> {
    let kit = Kit::locate()?;
    let corners: Vec<Corner> = if options.corners.is_empty() { Corner::all() } else { options.corners.iter().map(|name| Corner::parse(name)).collect::<Result<_>>()? };
    let limit = collector_limit(&kit.models_dir().join("sg13g2_hbt_mod.lib"))?;
    let mut checked = Vec::new();
    for corner in &corners {
        let header = crate::liberty::read::read_library(&kit.io_liberty(corner))?.header()?;
        let conditions = crate::unit::conditions(&kit, corner, crate::conditions::Thresholds::from_header(&header))?;
        let setting = Setting { conditions, hbt: corner.hbt_section() };
        let mut jobs = Vec::new();
        let mut found = Vec::new();
        for cell in &CELLS {
            let path = cell.netlist();
            let text = fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
            let devices = devices(&text, &path, cell.name)?;
            jobs.push(op_job(cell, &setting, &devices)?);
            found.push(devices);
        }
        let mut run = Run::new(pool, &setting.conditions);
        let figures = run.jobs(&jobs, &format!("HBT cells at {}", corner.name))?;
        let mut cells = Vec::new();
        let mut jobs = Vec::new();
        for ((cell, devices), figures) in CELLS.iter().zip(&found).zip(&figures) {
            let points = points(cell, devices, figures)?;
            for point in &points {
                let load = devices.iter().find(|device| device.name == point.load).ok_or_else(|| anyhow!("{}: no load {}", cell.name, point.load))?;
                jobs.push(load_job(cell, &setting, load, point.hbt.2)?);
            }
            cells.push((cell, points));
        }
        let loads = run.jobs(&jobs, &format!("HBT loads at {}", corner.name))?;
        let mut loads = loads.iter();
        for (cell, points) in cells {
            let mut gates = judge(cell, &corner.name, setting.conditions.vdd, limit, &points);
            for point in &points {
                let voltage = figure(loads.next().ok_or_else(|| anyhow!("a load run is missing"))?, "op:top")?;
                let (passed, by_hand) = swing_by_hand(point.pair_swing, voltage)?;
                gates.push(Gate {
                    name: "hbt_op:swing_by_hand".into(),
                    passed,
                    line: format!("{} at {}, {}: pair swing {:.1} mV against {:.1} uA through {} alone, {:.1} mV (within {:.0}%)", cell.name, corner.name, point.state, point.pair_swing * 1e3, point.hbt.2 * 1e6, point.load, by_hand * 1e3, 100.0 * HAND_SHARE),
                });
            }
            checked.push(Checked { cell: cell.name, corner: corner.name.clone(), run: run.id(), points, gates });
        }
    }
    let path = options.build.join("reports").join("hbt").join("operating_point.md");
    fs::create_dir_all(path.parent().unwrap())?;
    fs::write(&path, report(&checked, limit)?)?;
    Ok((checked, path))
}

/// The operating points as markdown: a table per cell, then every gate missed.
pub fn report(checked: &[Checked], limit: f64) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "# Operating point of the HBT cells\n")?;
    writeln!(text, "Generated by ecpadwear {} (`ecpadwear hbt`). Each cell runs with {:.0} uA into ib, a CML input driven by two cml_buffer stages and a CMOS input from a source at a rail. A conducting HBT needs Vce of at least {MIN_VCE} V and Ic within the model's {:.1} mA per unit of Nx, every tail {:.0} mV above its Vdsat, the MOS stage's conducting input Vds at least its Vdsat, a CML swing within {:.0}% of {:.0} mV and a CMOS output within {:.0}% of vdd of its rail.\n",
        env!("CARGO_PKG_VERSION"), REFERENCE * 1e6, limit * 1e3, TAIL_HEADROOM * 1e3, 100.0 * SWING_SHARE, DESIGN_SWING * 1e3, 100.0 * RAIL_SHARE)?;
    for cell in &CELLS {
        writeln!(text, "## {}\n", cell.name)?;
        writeln!(text, "| corner | run | state | HBT on | Vce (V) | Ic (uA) | tails, Vds less Vdsat (mV) | MOS input, Vds and Vdsat (V) | {} |", if cell.cml_output { "swing (mV)" } else { "y (V)" })?;
        writeln!(text, "|---|---|---|---|---|---|---|---|---|")?;
        for checked in checked.iter().filter(|checked| checked.cell == cell.name) {
            for point in &checked.points {
                let tails: Vec<String> = point.tails.iter().map(|(name, vds, vdsat)| format!("{name} {:.0}", (vds - vdsat) * 1e3)).collect();
                let input = point.input.as_ref().map_or("none".to_string(), |(name, vds, vdsat)| format!("{name} {vds:.3}, {vdsat:.3}"));
                let output = if cell.cml_output { format!("{:.1}", point.output.abs() * 1e3) } else { format!("{:.3}", point.output) };
                writeln!(text, "| {} | {} | {} | {} | {:.3} | {:.1} | {} | {input} | {output} |", checked.corner, checked.run, point.state, point.hbt.0, point.hbt.1, point.hbt.2 * 1e6, tails.join(", "))?;
            }
        }
        writeln!(text)?;
    }
    writeln!(text, "## Swing by hand\n\nThe pair's swing against the conducting HBT's collector current through its load alone, run at that current at the corner.\n")?;
    for gate in checked.iter().flat_map(|checked| checked.gates.iter()).filter(|gate| gate.name == "hbt_op:swing_by_hand") {
        writeln!(text, "- {} {}", if gate.passed { "PASS" } else { "MISS" }, gate.line)?;
    }
    writeln!(text)?;
    let missed: Vec<&Gate> = checked.iter().flat_map(|checked| checked.gates.iter()).filter(|gate| !gate.passed).collect();
    writeln!(text, "## Gates missed\n")?;
    if missed.is_empty() {
        writeln!(text, "None: every cell passes every gate at every corner run.")?;
    }
    for gate in missed {
        writeln!(text, "- {}", gate.line)?;
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cell_devices(name: &str) -> Vec<Device> {
        let cell = HbtCell::find(name).unwrap();
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(cell.netlist());
        devices(&fs::read_to_string(&path).unwrap(), &path, name).unwrap()
    }

    #[test]
    fn every_cell_names_its_pair_and_tail() {
        for cell in &CELLS {
            let devices = cell_devices(cell.name);
            let pair: Vec<&Device> = devices.iter().filter(|device| device.role == Role::Pair).collect();
            assert_eq!(pair.len(), 2, "{}", cell.name);
            assert!(pair.iter().all(|device| device.nx == 1.0 && device.nodes[1] == "xdut.tail"), "{}: {pair:?}", cell.name);
            assert!(devices.iter().any(|device| device.role == Role::Tail && device.name == "xtail"), "{}", cell.name);
        }
        // a port keeps its own name, an inner node takes the instance's
        let buffer = cell_devices("cml_buffer");
        assert_eq!(buffer.iter().find(|device| device.name == "xpair_a").unwrap().nodes, ["z_n".to_string(), "xdut.tail".to_string()]);
    }

    #[test]
    fn a_garbled_or_missing_device_fails_naming_the_file() {
        let path = Path::new("nokit.sp");
        let good = ".subckt nokit a a_n z z_n ib vdd vss\nxpair_a z_n a tail vss npn13G2 Nx=1\nxpair_a_n z a_n tail vss npn13G2 Nx=1\nxtail tail ib vss vss sg13_lv_nmos w=1u l=1u\n.ends\n";
        assert_eq!(devices(good, path, "nokit").unwrap().len(), 3);
        let error = devices(&good.replace("npn13G2 Nx=1\nxtail", "sg13_lv_nmos w=1u\nxtail"), path, "nokit").unwrap_err().to_string();
        assert!(error.contains("nokit.sp") && error.contains("xpair_a_n"), "{error}");
        assert!(devices(&good.replace("xpair_a_n z a_n tail vss npn13G2 Nx=1\n", ""), path, "nokit").is_err());
        assert!(devices(&good.replace("Nx=1\nxtail", "Nx=one\nxtail"), path, "nokit").is_err());
        assert!(devices(&good.replace("xpair_a z_n a tail vss", "xpair_a z_n a tail"), path, "nokit").is_err());
        assert!(devices(good, path, "other").is_err());
    }

    #[test]
    fn the_collector_limit_comes_from_the_model_header() {
        // the model file is not UTF-8 (its header writes a micro sign in Latin-1)
        let path = Kit::locate().unwrap().models_dir().join("sg13g2_hbt_mod.lib");
        assert_eq!(collector_limit(&path).unwrap(), 0.003);
        let folder = std::env::temp_dir().join(format!("ecpadwear-hbt-{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let garbled = folder.join("garbled.lib");
        fs::write(&garbled, "* Valid range for model\n* ic: <(three*Nx) A  vbe :(0.65 - 0.96) V\n").unwrap();
        let error = collector_limit(&garbled).unwrap_err().to_string();
        assert!(error.contains("garbled.lib:2"), "{error}");
        let missing = folder.join("missing.lib");
        fs::write(&missing, "* no range here\n").unwrap();
        assert!(collector_limit(&missing).is_err());
        assert!(collector_limit(&folder.join("nokit.lib")).is_err());
    }

    /// Figures of cml_to_cmos in one state with every figure given, the pair and the inputs each
    /// with a current of their own.
    fn figures(state: &str, ic: [f64; 2], ids: [f64; 2]) -> Figures {
        let mut figures = Vec::new();
        let mut put = |name: &str, value: f64| figures.push((format!("{state}:{name}"), value));
        put("y", 1.2);
        put("out_n", 0.9);
        put("out", 1.2);
        put("xdut.tail", 0.32);
        put("xdut.tail_source", 0.05);
        put("xdut.common", 0.6);
        put("xdut.common_source", 0.05);
        put("xdut.mirror", 0.95);
        put("xdut.stage", 0.9);
        put("@q.xdut.xpair_a.qnpn13g2[ic]", ic[0]);
        put("@q.xdut.xpair_a_n.qnpn13g2[ic]", ic[1]);
        for (name, vdss, current) in [("xtail", 0.15, 300e-6), ("xtail_mos", 0.2, 50e-6), ("xinput_mirror", 0.2, ids[0]), ("xinput_stage", 0.25, ids[1])] {
            put(&format!("@n.xdut.{name}.nsg13_lv_nmos[vdss]"), vdss);
            put(&format!("@n.xdut.{name}.nsg13_lv_nmos[ids]"), current);
        }
        figures
    }

    fn to_cmos() -> Vec<Device> {
        let text = ".subckt cml_to_cmos a a_n y ib vdd vss\nxload_out vdd out vss rppd w=1u l=3.6u\nxload_out_n vdd out_n vss rppd w=1u l=3.6u\nxpair_a out_n a tail vss npn13G2 Nx=1\nxpair_a_n out a_n tail vss npn13G2 Nx=1\nxtail tail ib tail_source vss sg13_lv_nmos w=1u l=1u\nxtail_mos common ib common_source vss sg13_lv_nmos w=1u l=1u\nxinput_mirror mirror out common vss sg13_lv_nmos w=2u l=0.13u\nxinput_stage stage out_n common vss sg13_lv_nmos w=2u l=0.13u\n.ends\n";
        let devices = devices(text, Path::new("nokit.sp"), "cml_to_cmos").unwrap();
        // out and out_n are inner nodes here, as they are in the cell
        assert_eq!(devices[2].nodes[0], "xdut.out_n");
        assert_eq!((devices[0].role, devices[0].model.as_str()), (Role::Load, "rppd w=1u l=3.6u"));
        devices
    }

    fn renamed(figures: Figures) -> Figures {
        figures.into_iter().map(|(name, value)| (name.replace(":out", ":xdut.out"), value)).collect()
    }

    #[test]
    fn the_conducting_device_is_picked_in_either_order() {
        let cell = HbtCell::find("cml_to_cmos").unwrap();
        for (ic, ids, hbt, input) in [([300e-6, 1e-9], [50e-6, 1e-9], "xpair_a", "xinput_mirror"), ([1e-9, 300e-6], [1e-9, 50e-6], "xpair_a_n", "xinput_stage")] {
            let mut all = renamed(figures("a_high", ic, ids));
            all.extend(renamed(figures("a_low", ic, ids)));
            let points = points(cell, &to_cmos(), &all).unwrap();
            assert_eq!(points[0].hbt.0, hbt);
            assert_eq!(points[0].input.as_ref().unwrap().0, input);
            // the load on the conducting collector, and the other collector less that one
            let (load, swing) = if hbt == "xpair_a" { ("xload_out_n", 1.2 - 0.9) } else { ("xload_out", 0.9 - 1.2) };
            assert_eq!(points[0].load, load);
            assert!((points[0].pair_swing - swing).abs() < 1e-12);
            let vce = if hbt == "xpair_a" { 0.9 - 0.32 } else { 1.2 - 0.32 };
            assert!((points[0].hbt.1 - vce).abs() < 1e-12);
        }
    }

    #[test]
    fn a_missing_or_garbled_figure_fails() {
        let cell = HbtCell::find("cml_to_cmos").unwrap();
        let mut all = renamed(figures("a_high", [300e-6, 1e-9], [50e-6, 1e-9]));
        assert!(points(cell, &to_cmos(), &all).is_err());
        all.extend(renamed(figures("a_low", [300e-6, 1e-9], [50e-6, 1e-9])));
        assert!(points(cell, &to_cmos(), &all).is_ok());
        let position = all.iter().position(|(name, _)| name == "a_low:@q.xdut.xpair_a.qnpn13g2[ic]").unwrap();
        all[position].1 = f64::NAN;
        assert!(points(cell, &to_cmos(), &all).is_err());
    }

    fn point(state: &'static str, vce: f64, ic: f64, headroom: f64, input: (f64, f64), output: f64) -> Point {
        Point { state, hbt: ("xpair_a".into(), vce, ic, 1.0), tails: vec![("xtail".into(), 0.15 + headroom, 0.15)], input: Some(("xinput_stage".into(), input.0, input.1)), output, voltages: Vec::new(), pair_swing: 0.3, load: "xload_z_n".into() }
    }

    fn missed(cell: &str, points: &[Point]) -> Vec<String> {
        judge(HbtCell::find(cell).unwrap(), "typ_1p2V_3p3V_25C", 1.2, 0.003, points).into_iter().filter(|gate| !gate.passed).map(|gate| gate.name).collect()
    }

    #[test]
    fn each_gate_just_inside_and_past_its_limit() {
        let good = point("a_high", 0.3001, 3e-3, 0.0501, (0.2, 0.2), 0.3);
        assert!(missed("cml_buffer", std::slice::from_ref(&good)).is_empty());
        assert_eq!(missed("cml_buffer", &[Point { hbt: ("xpair_a".into(), 0.2999, 3e-3, 1.0), ..good.clone() }]), ["hbt_op:vce"]);
        assert_eq!(missed("cml_buffer", &[Point { hbt: ("xpair_a".into(), 0.5, 3.001e-3, 1.0), ..good.clone() }]), ["hbt_op:ic"]);
        // Nx scales the model's limit
        assert!(missed("cml_buffer", &[Point { hbt: ("xpair_a".into(), 0.5, 5.9e-3, 2.0), ..good.clone() }]).is_empty());
        assert_eq!(missed("cml_buffer", &[point("a_high", 0.5, 3e-4, 0.0499, (0.2, 0.2), 0.3)]), ["hbt_op:tail"]);
        assert_eq!(missed("cml_buffer", &[point("a_high", 0.5, 3e-4, 0.1, (0.1999, 0.2), 0.3)]), ["hbt_op:input"]);
        // the swing within 20% either way, and with the sense of the state
        for (output, passed) in [(0.2401, true), (0.2399, false), (0.3599, true), (0.3601, false), (-0.3, false)] {
            assert_eq!(missed("cml_buffer", &[point("a_high", 0.5, 3e-4, 0.1, (0.2, 0.1), output)]).is_empty(), passed, "{output}");
            assert_eq!(missed("cml_buffer", &[point("a_low", 0.5, 3e-4, 0.1, (0.2, 0.1), -output)]).is_empty(), passed, "{output}");
        }
        // y within 10% of vdd of its rail
        for (state, output, passed) in [("a_high", 1.081, true), ("a_high", 1.079, false), ("a_low", 0.119, true), ("a_low", 0.121, false)] {
            assert_eq!(missed("cml_to_cmos", &[point(state, 0.5, 3e-4, 0.1, (0.2, 0.1), output)]).is_empty(), passed, "{state} {output}");
        }
    }

    #[test]
    fn the_swing_by_hand_just_inside_and_past_two_percent() {
        // 300 uA through 1 kohm is 300 mV
        for (swing, passed) in [(0.3059, true), (0.3061, false), (0.2941, true), (0.2939, false), (0.15, false), (0.6, false), (-0.3, false)] {
            assert_eq!(swing_by_hand(swing, 0.3).unwrap(), (passed, 0.3), "{swing}");
        }
        assert!(swing_by_hand(f64::NAN, 0.3).is_err() && swing_by_hand(0.3, 0.0).is_err());
    }

    #[test]
    fn a_load_runs_alone_at_its_collector_current() {
        let setting = Setting { conditions: crate::testing::conditions(), hbt: "hbt_typ" };
        let load = &to_cmos()[0];
        let job = load_job(HbtCell::find("cml_to_cmos").unwrap(), &setting, load, 301e-6).unwrap();
        assert!(job.deck.contains("xload top 0 0 rppd w=1u l=3.6u") && job.deck.contains(".lib cornerRES.lib res_typ"));
        assert_eq!(job.steps[0].0, ["alter iload dc = 3.010000e-4"]);
    }

    #[test]
    fn a_cml_input_is_driven_through_two_buffers() {
        let setting = Setting {
            conditions: crate::testing::conditions(),
            hbt: "hbt_typ",
        };
        let cell = HbtCell::find("cml_to_cmos").unwrap();
        let job = op_job(cell, &setting, &to_cmos()).unwrap();
        assert!(job.deck.contains("xsecond first first_n a a_n ib_second vdd vss cml_buffer"));
        assert!(job.deck.contains(".include cells/hbt/cml_buffer.sp\n.include cells/hbt/cml_to_cmos.sp\n"));
        assert_eq!(job.steps[0].0, ["alter vdrive dc = 1.200000e0", "alter vdrive_n dc = 9.000000e-1"]);
        assert_eq!(job.steps[1].0, ["alter vdrive dc = 9.000000e-1", "alter vdrive_n dc = 1.200000e0"]);
        assert!(job.vectors.contains(&"@n.xdut.xinput_stage.nsg13_lv_nmos[vdss]".to_string()));
        // the buffer is included once, as the driver and the cell
        let job = op_job(HbtCell::find("cml_buffer").unwrap(), &setting, &cell_devices("cml_buffer")).unwrap();
        assert_eq!(job.deck.matches(".include").count(), 1);
        let job = op_job(HbtCell::find("cmos_to_cml").unwrap(), &setting, &cell_devices("cmos_to_cml")).unwrap();
        assert!(job.deck.contains("xdut a z z_n ib vdd vss cmos_to_cml") && job.steps[1].0 == ["alter vdrive dc = 0"]);
    }
}
