use crate::arcs::{Gate, PAD_TO_CORE_STEP, transient};
use crate::conditions::{Conditions, Edge, Thresholds};
use crate::deck;
use crate::job::{Figures, Job, Measurement, figure};
use crate::kit::{Corner, Kit};
use crate::liberty::{self, TimingType};
use crate::netlist::{self, NetlistName};
use crate::pool::Run;
use crate::stress::Stress;
use crate::unit;
use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

pub const VERILOG: &str = "sta/pad_ring.v";
pub const SDC: &str = "sta/pad_ring.sdc";
pub const SCRIPT: &str = "sta/sdf.tcl";

/// Bound of the timed-path gate: each OpenSTA path delay against ngspice.
pub const PATH_LIMIT_PCT: f64 = 10.0;

/// Each path from the SDF against the same path from the Liberty (ns).
pub const SDF_LIMIT_NS: f64 = 0.001;

/// Each arc of a path by our own interpolation against OpenSTA's (ns).
pub const HAND_SUM_LIMIT_NS: f64 = 0.001;

// PATHS

/// One timed loop: the launching flop, the pad pin it enters, and the edge that reaches the board
/// and the capturing flop's D pin.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct LoopPath {
    pub name: &'static str,
    pub launch: &'static str,
    pub entry: &'static str,
    pub edge: Edge,
    /// the flops' D inputs before and after the first clock edge (data, enable); the path is
    /// launched at the second
    pub data: (bool, bool),
    pub enable: (bool, bool),
}

pub const PATHS: [LoopPath; 4] = [
    LoopPath { name: "data_rise", launch: "launch_data", entry: "c2p", edge: Edge::Rise, data: (false, true), enable: (true, true) },
    LoopPath { name: "data_fall", launch: "launch_data", entry: "c2p", edge: Edge::Fall, data: (true, false), enable: (true, true) },
    LoopPath { name: "enable_rise", launch: "launch_enable", entry: "c2p_en", edge: Edge::Rise, data: (true, true), enable: (false, true) },
    LoopPath { name: "enable_fall", launch: "launch_enable", entry: "c2p_en", edge: Edge::Fall, data: (false, false), enable: (false, true) },
];

impl LoopPath {
    /// The board net's voltage before the launching edge: the enable paths start from the other
    /// rail, with the pad high-impedance.
    /// The edge at the pad pin the path enters: c2p_en always rises.
    pub fn entry_edge(&self) -> Edge {
        if self.entry == "c2p_en" { Edge::Rise } else { self.edge }
    }

    pub fn board_start(&self, iovdd: f64) -> f64 {
        match (self.entry, self.edge) {
            ("c2p_en", Edge::Fall) => iovdd,
            _ => 0.0,
        }
    }
}

// RING NETLIST

/// One cell instance of the ring, its pins in the order written.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    pub pins: Vec<(String, String)>,
}

/// The structural Verilog of the ring: its module's name and cell instances.
#[derive(Clone, Debug, PartialEq)]
pub struct Ring {
    pub module: String,
    pub instances: Vec<Instance>,
}

/// Reads a structural module: a port list, wire and port declarations, and instances written
/// as `CELL NAME (.PIN(NET), ...);`, one statement at a time. Anything else is an error naming the
/// file and line.
pub fn parse_verilog(text: &str, path: &Path) -> Result<Ring> {
    let mut statements = Vec::new();
    let mut current = String::new();
    let mut start = 0;
    for (number, line) in text.lines().enumerate() {
        let line = line.split("//").next().unwrap_or("").trim();
        if line.is_empty() {
            continue;
        }
        if current.is_empty() {
            start = number + 1;
        }
        current.push_str(line);
        current.push(' ');
        if line.ends_with(';') || line == "endmodule" {
            statements.push((start, current.trim().trim_end_matches(';').trim().to_string()));
            current.clear();
        }
    }
    if !current.trim().is_empty() {
        bail!("{}:{start}: statement without its ';'", path.display());
    }
    let mut module = None;
    let mut instances = Vec::new();
    let mut ended = false;
    for (line, statement) in statements {
        let at = || format!("{}:{line}", path.display());
        let first = statement.split_whitespace().next().unwrap_or_default();
        match first {
            "module" => {
                let name = statement["module".len()..].trim().split(['(', ' ']).next().unwrap_or_default();
                if name.is_empty() || module.is_some() {
                    bail!("{}: expected one 'module NAME (...)'", at());
                }
                module = Some(name.to_string());
            }
            "input" | "output" | "inout" | "wire" => {}
            "endmodule" => ended = true,
            _ => {
                let (head, body) = statement.split_once('(').ok_or_else(|| anyhow!("{}: '{statement}' is no instance", at()))?;
                let words: Vec<&str> = head.split_whitespace().collect();
                let [cell, name] = words.as_slice() else {
                    bail!("{}: an instance is 'CELL NAME (.PIN(NET), ...)', found '{head}'", at());
                };
                let body = body.trim().strip_suffix(')').ok_or_else(|| anyhow!("{}: instance {name} does not close its pin list", at()))?;
                let mut pins = Vec::new();
                for connection in body.split(',') {
                    let connection = connection.trim();
                    let inner = connection.strip_prefix('.').and_then(|rest| rest.split_once('(')).and_then(|(pin, net)| net.trim().strip_suffix(')').map(|net| (pin.trim(), net.trim())));
                    let Some((pin, net)) = inner else {
                        bail!("{}: instance {name}: '{connection}' is not .PIN(NET)", at());
                    };
                    if pin.is_empty() || pins.iter().any(|(known, _): &(String, String)| known == pin) {
                        bail!("{}: instance {name}: pin '{pin}' is empty or given twice", at());
                    }
                    pins.push((pin.to_string(), net.to_string()));
                }
                instances.push(Instance { cell: cell.to_string(), name: name.to_string(), pins });
            }
        }
    }
    let module = module.ok_or_else(|| anyhow!("{}: no module", path.display()))?;
    if !ended || instances.is_empty() {
        bail!("{}: module {module} has no instance or no endmodule", path.display());
    }
    Ok(Ring { module, instances })
}

/// Ports of every subckt that a SPICE text defines, by lower-case name.
pub fn subckt_ports(text: &str) -> BTreeMap<String, Vec<String>> {
    let mut found = BTreeMap::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") {
            let ports = words[2..].iter().take_while(|word| !word.contains('=')).map(|word| word.to_string()).collect();
            found.insert(words[1].to_ascii_lowercase(), ports);
        }
    }
    found
}

/// The ring's instances as SPICE lines. Each subckt port takes the net of the pin of its name,
/// a supply port its rail (VDD and VSS of the standard cells, vdd, vss, iovdd and iovss of the
/// pads), and a pin left open a node of its own.
pub fn spice_instances(ring: &Ring, ports: &BTreeMap<String, Vec<String>>) -> Result<String> {
    let mut text = String::new();
    for instance in &ring.instances {
        let order = ports.get(&instance.cell.to_ascii_lowercase()).ok_or_else(|| anyhow!("instance {} calls {}, which no netlist defines", instance.name, instance.cell))?;
        for (pin, _) in &instance.pins {
            if !order.iter().any(|port| port.eq_ignore_ascii_case(pin)) {
                bail!("instance {}: {} has no port {pin}", instance.name, instance.cell);
            }
        }
        let mut nodes = Vec::new();
        for port in order {
            let net = instance.pins.iter().find(|(pin, _)| pin.eq_ignore_ascii_case(port)).map(|(_, net)| net.as_str());
            let node = match (net, port.to_ascii_lowercase().as_str()) {
                (Some(net), _) if !net.is_empty() => net.to_string(),
                (None, rail @ ("vdd" | "vss" | "iovdd" | "iovss")) => rail.to_string(),
                _ => format!("open_{}_{}", instance.name, port.to_ascii_lowercase()),
            };
            nodes.push(node);
        }
        writeln!(text, "x{} {} {}", instance.name, nodes.join(" "), instance.cell)?;
    }
    Ok(text)
}

// SDC

/// What the ngspice runs take from sta/pad_ring.sdc, so that both tools see one ring.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Constraints {
    /// ns
    pub period: f64,
    /// ns, between the standard cells' slew thresholds
    pub clock_transition: f64,
    /// pF on the board net
    pub board: f64,
}

pub fn parse_sdc(text: &str, path: &Path) -> Result<Constraints> {
    let mut period = None;
    let mut clock_transition = None;
    let mut board = None;
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split('#').next().unwrap_or("").split_whitespace().collect();
        let value = |position: usize| -> Result<f64> {
            let word = words.get(position).ok_or_else(|| anyhow!("{}:{}: '{}' has no value", path.display(), number + 1, line.trim()))?;
            let value: f64 = word.parse().map_err(|_| anyhow!("{}:{}: '{word}' is not a number", path.display(), number + 1))?;
            if !(value.is_finite() && value > 0.0) {
                bail!("{}:{}: {value} must be above 0", path.display(), number + 1);
            }
            Ok(value)
        };
        match words.first().copied() {
            Some("create_clock") => {
                let at = words.iter().position(|word| *word == "-period").ok_or_else(|| anyhow!("{}:{}: create_clock without -period", path.display(), number + 1))?;
                period = Some(value(at + 1)?);
            }
            Some("set_clock_transition") => clock_transition = Some(value(1)?),
            Some("set_load") if line.contains("[get_ports board]") => board = Some(value(1)?),
            _ => {}
        }
    }
    let missing = |name: &str| anyhow!("{}: no {name}", path.display());
    Ok(Constraints {
        period: period.ok_or_else(|| missing("create_clock -period"))?,
        clock_transition: clock_transition.ok_or_else(|| missing("set_clock_transition"))?,
        board: board.ok_or_else(|| missing("set_load on the board port"))?,
    })
}

// OPENSTA REPORT

/// One pin of a reported path.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub instance: String,
    pub pin: String,
    pub cell: String,
    pub rise: bool,
    /// pF on an output pin; None on an input pin
    pub cap: Option<f64>,
    /// ns
    pub slew: f64,
    pub delay: f64,
    pub time: f64,
}

/// One path of `report_checks -fields {slew cap input_pins}`, in ns.
#[derive(Clone, Debug, PartialEq)]
pub struct Report {
    pub points: Vec<Point>,
    pub arrival: f64,
    pub setup: f64,
    pub required: f64,
    pub slack: f64,
}

fn numbers(words: &[&str]) -> Option<Vec<f64>> {
    words.iter().map(|word| word.parse::<f64>().ok().filter(|value| value.is_finite())).collect()
}

/// Reads one path report. `place` names it in errors; a line that is neither a known heading
/// nor a known row is an error.
pub fn parse_report(text: &str, place: &str) -> Result<Report> {
    let mut points = Vec::new();
    let (mut arrival, mut setup, mut required, mut slack) = (None, None, None, None);
    for (number, line) in text.lines().enumerate() {
        let at = || format!("{place}, report line {}", number + 1);
        let trimmed = line.trim();
        let words: Vec<&str> = trimmed.split_whitespace().collect();
        let known_heading = ["Startpoint:", "Endpoint:", "Path Group:", "Path Type:", "Cap "].iter().any(|start| trimmed.starts_with(start));
        if trimmed.is_empty() || known_heading || trimmed.chars().all(|letter| letter == '-') {
            continue;
        }
        if let Some(edge) = words.iter().position(|word| *word == "^" || *word == "v") {
            let figures = numbers(&words[..edge]).ok_or_else(|| anyhow!("{}: '{trimmed}' is not a path row", at()))?;
            let (Some(pin), Some(cell), true) = (words.get(edge + 1), words.get(edge + 2), words.len() == edge + 3) else {
                bail!("{}: '{trimmed}' is not a path row", at());
            };
            if arrival.is_some() {
                continue;
            }
            let (instance, pin_name) = pin.rsplit_once('/').ok_or_else(|| anyhow!("{}: pin {pin} names no instance", at()))?;
            let cell = cell.strip_prefix('(').and_then(|cell| cell.strip_suffix(')')).ok_or_else(|| anyhow!("{}: '{cell}' is not (CELL)", at()))?;
            let (cap, slew, delay, time) = match figures.as_slice() {
                [slew, delay, time] => (None, *slew, *delay, *time),
                [cap, slew, delay, time] => (Some(*cap), *slew, *delay, *time),
                _ => bail!("{}: '{trimmed}' has {} figures", at(), figures.len()),
            };
            points.push(Point { instance: instance.into(), pin: pin_name.into(), cell: cell.into(), rise: words[edge] == "^", cap, slew, delay, time });
            continue;
        }
        let described = |text: &str| trimmed.ends_with(text);
        let first = words.first().and_then(|word| word.parse::<f64>().ok());
        match first {
            Some(value) if described("data arrival time") => {
                if arrival.is_none() {
                    arrival = Some(value);
                } else if arrival != Some(-value) && arrival != Some(value) {
                    bail!("{}: data arrival time {value} differs from the path's", at());
                }
            }
            Some(value) if described("library setup time") => setup = Some(value),
            Some(value) if described("data required time") => required = Some(required.unwrap_or(value)),
            Some(value) if described("slack (MET)") || described("slack (VIOLATED)") => slack = Some(value),
            Some(_) if described("(rise edge)") || described("(fall edge)") || described("delay (ideal)") || described("reconvergence pessimism") => {}
            _ => bail!("{}: '{trimmed}' is not a line of a path report", at()),
        }
    }
    let missing = |what: &str| anyhow!("{place}: the report gives no {what}");
    if points.is_empty() {
        bail!("{place}: the report holds no path");
    }
    Ok(Report {
        points,
        arrival: arrival.ok_or_else(|| missing("data arrival time"))?,
        setup: setup.ok_or_else(|| missing("library setup time"))?,
        required: required.ok_or_else(|| missing("data required time"))?,
        slack: slack.ok_or_else(|| missing("slack"))?,
    })
}

/// The output of sta/sdf.tcl: every path from the Liberty and from the SDF, and the lines that
/// warn. A path missing from either, or output after the end mark, is an error.
pub fn parse_sta(text: &str, place: &str) -> Result<(BTreeMap<(String, String), Report>, Vec<String>)> {
    let mut reports = BTreeMap::new();
    let mut warnings = Vec::new();
    let mut section: Option<(String, String, String)> = None;
    let mut ended = false;
    let finish = |section: Option<(String, String, String)>, reports: &mut BTreeMap<(String, String), Report>| -> Result<()> {
        if let Some((path, source, body)) = section {
            let report = parse_report(&body, &format!("{place}, {path} from the {source}"))?;
            reports.insert((path, source), report);
        }
        Ok(())
    };
    for line in text.lines() {
        if line.starts_with("Warning") || line.starts_with("Error") {
            warnings.push(line.to_string());
            continue;
        }
        if ended && !line.trim().is_empty() {
            bail!("{place}: '{line}' after the end of the report");
        }
        if let Some(rest) = line.strip_prefix("PATH ") {
            finish(section.take(), &mut reports)?;
            let words: Vec<&str> = rest.split_whitespace().collect();
            let [path, source] = words.as_slice() else {
                bail!("{place}: '{line}' names no path and source");
            };
            section = Some((path.to_string(), source.to_string(), String::new()));
        } else if line.trim() == "END" {
            finish(section.take(), &mut reports)?;
            ended = true;
        } else if let Some((_, _, body)) = section.as_mut() {
            body.push_str(line);
            body.push('\n');
        } else if !line.trim().is_empty() {
            bail!("{place}: '{line}' before the first path");
        }
    }
    if !ended {
        bail!("{place}: the report stops before its end mark");
    }
    for path in PATHS {
        for source in ["liberty", "sdf"] {
            if !reports.contains_key(&(path.name.to_string(), source.to_string())) {
                bail!("{place}: no {} path from the {source}", path.name);
            }
        }
    }
    Ok((reports, warnings))
}

// GATES

/// A path delay of OpenSTA against ngspice (s or ns, the same for both), within PATH_LIMIT_PCT.
pub fn path_gate(name: &str, sta: f64, ngspice: f64) -> Gate {
    let error = 100.0 * (sta - ngspice) / ngspice;
    let passed = sta.is_finite() && ngspice.is_finite() && ngspice > 0.0 && error.abs() <= PATH_LIMIT_PCT;
    Gate { name: format!("timed_path:{name}"), passed, line: format!("timed path {name}: OpenSTA {sta:.4} ns, ngspice {ngspice:.4} ns, {error:+.2}% (limit {PATH_LIMIT_PCT}%)") }
}

/// The path from the SDF against the path from the Liberty, within SDF_LIMIT_NS.
pub fn sdf_gate(name: &str, liberty: f64, sdf: f64) -> Gate {
    let difference = sdf - liberty;
    Gate {
        name: format!("sdf:{name}"),
        passed: difference.is_finite() && difference.abs() <= SDF_LIMIT_NS,
        line: format!("SDF {name}: {sdf:.6} ns read back against {liberty:.6} ns from the Liberty, {:+.3} ps (limit {} ps)", difference * 1e3, SDF_LIMIT_NS * 1e3),
    }
}

/// One arc of a reported path: the input pin, the output pin, and OpenSTA's delay and figures.
#[derive(Clone, Debug, PartialEq)]
pub struct Stage {
    pub instance: String,
    pub cell: String,
    pub from: String,
    pub to: String,
    pub input_rise: bool,
    pub output_rise: bool,
    pub slew: f64,
    pub cap: f64,
    pub delay: f64,
}

/// The cell arcs of a path: each input pin followed by an output pin of the same instance.
pub fn stages(report: &Report) -> Result<Vec<Stage>> {
    let mut found = Vec::new();
    for pair in report.points.windows(2) {
        let (input, output) = (&pair[0], &pair[1]);
        if input.cap.is_none() && input.instance == output.instance {
            let cap = output.cap.ok_or_else(|| anyhow!("{}/{} follows {}/{} without a load", output.instance, output.pin, input.instance, input.pin))?;
            found.push(Stage {
                instance: input.instance.clone(),
                cell: input.cell.clone(),
                from: input.pin.clone(),
                to: output.pin.clone(),
                input_rise: input.rise,
                output_rise: output.rise,
                slew: input.slew,
                cap,
                delay: output.delay,
            });
        }
    }
    let sum: f64 = found.iter().map(|stage| stage.delay).sum();
    if found.is_empty() || (sum - report.arrival).abs() > 1e-5 {
        bail!("the arcs of the path add up to {sum} ns, not to its arrival of {} ns", report.arrival);
    }
    Ok(found)
}

/// Where the hand sum finds an arc's tables: the timing type of a standard cell's arc, or of a
/// pad's, from its pins and the input's edge.
pub fn timing_type(stage: &Stage) -> TimingType {
    match (stage.from.as_str(), stage.input_rise) {
        ("CLK", _) => TimingType::RisingEdge,
        ("c2p_en", true) => TimingType::ThreeStateEnable,
        ("c2p_en", false) => TimingType::ThreeStateDisable,
        _ => TimingType::Combinational,
    }
}

/// Each arc of a path by our own interpolation of its Liberty table at OpenSTA's input slew and
/// load, the rise or fall table by the output's edge, against OpenSTA's delay. `arc` finds the
/// arc's tables by cell, output pin, input pin and timing type.
/// A kit standard cell's table that OpenSTA reads beyond its grid is continued as OpenSTA does,
/// and the line says so; a pad's never is.
pub fn hand_sum(name: &str, report: &Report, arc: &dyn Fn(&str, &str, &str, TimingType) -> Result<liberty::Arc>, pads: &[&str]) -> Result<(Gate, String)> {
    let mut lines = String::new();
    let mut sum = 0.0;
    let mut worst: (f64, String) = (0.0, String::new());
    for stage in stages(report)? {
        let found = arc(&stage.cell, &stage.to, &stage.from, timing_type(&stage))?;
        let table_name = if stage.output_rise { "cell_rise" } else { "cell_fall" };
        let table = found.table(table_name).ok_or_else(|| anyhow!("{} {}: no {table_name} table from {}", stage.cell, stage.to, stage.from))?;
        let beyond = !table.holds(stage.slew, stage.cap) && !pads.contains(&stage.cell.as_str());
        let ours = if beyond { table.extrapolate(stage.slew, stage.cap) } else { table.interpolate(stage.slew, stage.cap) }.with_context(|| format!("{name}: {} {} to {}", stage.cell, stage.from, stage.to))?;
        sum += ours;
        let difference = ours - stage.delay;
        writeln!(lines, "{name} {}/{} to {} ({} {table_name}) at {} ns, {} pF: ours {ours:.6} ns, OpenSTA {:.6} ns{}", stage.instance, stage.from, stage.to, stage.cell, stage.slew, stage.cap, stage.delay,
            if beyond { format!(", beyond the kit's table (slew {} to {} ns, load {} to {} pF)", table.index_1[0], table.index_1[table.index_1.len() - 1], table.index_2[0], table.index_2[table.index_2.len() - 1]) } else { String::new() })?;
        if difference.abs() >= worst.0 {
            worst = (difference.abs(), format!("{}/{} to {}", stage.instance, stage.from, stage.to));
        }
    }
    let total = sum - report.arrival;
    let passed = worst.0 <= HAND_SUM_LIMIT_NS && total.abs() <= HAND_SUM_LIMIT_NS;
    let line = format!(
        "hand sum {name}: {sum:.6} ns by our interpolation of each arc against OpenSTA's {:.6} ns, {:+.3} ps; worst arc {} {:.3} ps (limit {} ps)",
        report.arrival, total * 1e3, worst.1, worst.0 * 1e3, HAND_SUM_LIMIT_NS * 1e3
    );
    Ok((Gate { name: format!("hand_sum:{name}"), passed, line }, lines))
}

/// Share of a path's delay in the standard cells (the launching flop and both buffers).
pub fn standard_cell_share(report: &Report, pads: &[&str]) -> Result<f64> {
    let stages = stages(report)?;
    let standard: f64 = stages.iter().filter(|stage| !pads.contains(&stage.cell.as_str())).map(|stage| stage.delay).sum();
    Ok(standard / report.arrival)
}

/// The first level, in the order given, whose slack is below zero.
pub fn first_failing(slacks: &[(u32, f64)]) -> Option<u32> {
    slacks.iter().find(|(_, slack)| *slack < 0.0).map(|(level, _)| *level)
}

// NGSPICE

/// Rise time of the clock's and inputs' ramps over the full swing (s), from the SDC's clock
/// transition between the standard cells' slew thresholds.
pub fn ramp(constraints: &Constraints, thresholds: &Thresholds) -> f64 {
    constraints.clock_transition * 1e-9 / thresholds.slew_span(Edge::Rise)
}

/// One loop path in ngspice: a first clock edge sets the flops, the second launches the path.
/// `window` (s) separates the edges and follows the second. Each figure is the time from the
/// clock's second rise to a net's crossing (c2p or c2p_en, the board net, p2c, D).
pub fn path_job(path: &LoopPath, deck_text: &str, conditions: &Conditions, ramp: f64, window: f64) -> Job {
    let (vdd, iovdd) = (conditions.vdd, conditions.iovdd);
    let first = 1.5e-9;
    let second = first + window;
    let stop = second + window;
    let level = |high: bool| if high { vdd } else { 0.0 };
    let held = |(before, after): (bool, bool)| {
        let change = first + 0.5 * window;
        deck::pwl(&[(0.0, level(before)), (change, level(before)), (change + ramp, level(after)), (stop, level(after))])
    };
    let clock = deck::pwl(&[
        (0.0, 0.0),
        (first, 0.0),
        (first + ramp, vdd),
        (first + 0.5 * window, vdd),
        (first + 0.5 * window + ramp, 0.0),
        (second, 0.0),
        (second + ramp, vdd),
        (stop, vdd),
    ]);
    let keyword = |edge: Edge| if edge == Edge::Rise { "RISE" } else { "FALL" };
    let trigger = format!("TRIG v(clk) VAL={} RISE=2", deck::number(conditions.thresholds.input(Edge::Rise) * vdd));
    let target = |name: &str, node: &str, rail: f64, edge: Edge| {
        format!("meas tran {name} {trigger} TARG v({node}) VAL={} TD={} {}=1", deck::number(conditions.thresholds.output(edge) * rail), deck::number(second), keyword(edge))
    };
    Job {
        label: format!("ring-{}", path.name),
        deck: deck_text.to_string(),
        steps: vec![(
            vec![format!("alter @vclk[pwl] = {clock}"), format!("alter @vdata[pwl] = {}", held(path.data)), format!("alter @venable[pwl] = {}", held(path.enable))],
            transient(conditions, PAD_TO_CORE_STEP, stop),
        )],
        vectors: vec!["to_entry".into(), "to_board".into(), "to_p2c".into(), "to_d".into()],
        measurement: Measurement::Meas {
            commands: vec![
                target("to_entry", path.entry, vdd, path.entry_edge()),
                target("to_board", "board", iovdd, path.edge),
                target("to_p2c", "p2c", vdd, path.edge),
                target("to_d", "d", vdd, path.edge),
            ],
        },
    }
}

/// The ngspice figures of one path (ns): to the pad pin it enters, the board, p2c and D.
pub fn spice_figures(figures: &Figures) -> Result<[f64; 4]> {
    let mut values = [0.0; 4];
    for (value, name) in values.iter_mut().zip(["to_entry", "to_board", "to_p2c", "to_d"]) {
        *value = figure(figures, name)? * 1e9;
    }
    // p2c may cross before the board net does, so only the sign is held
    if values.iter().any(|value| *value <= 0.0) {
        bail!("a crossing of the path comes before its clock edge: {values:?} ns");
    }
    Ok(values)
}

// THE RUN

pub struct Options {
    pub corner: String,
    pub stress: Option<PathBuf>,
    /// stress levels, 0 being fresh
    pub levels: Vec<u32>,
    pub build: PathBuf,
    pub jobs: usize,
    /// the largest step of the ngspice runs (s), in place of the pad to p2c step, for a step study
    pub time_step: Option<f64>,
}

/// What one level of the ring came to.
pub struct Level {
    pub level: u32,
    /// (path, OpenSTA ns, SDF ns, ngspice ns, slack ns, OpenSTA's and ngspice's standard-cell shares)
    pub paths: Vec<(String, f64, f64, f64, f64, f64, f64)>,
    pub gates: Vec<Gate>,
}

pub struct Outcome {
    pub levels: Vec<Level>,
    pub report: PathBuf,
}

impl Outcome {
    pub fn passed(&self) -> bool {
        self.levels.iter().all(|level| level.gates.iter().all(|gate| gate.passed))
    }
}

/// The pad Liberty of one level must exist, and an aged one must name the stress file and level.
fn pad_liberty(build: &Path, folder: &str, cell: &str, stress: Option<&Stress>, level: u32) -> Result<PathBuf> {
    let path = build.join("lib").join(folder).join(format!("{cell}.lib"));
    let text = fs::read_to_string(&path).with_context(|| format!("cannot read {}; run `ecpadwear run --cell {cell}` at this corner and level first", path.display()))?;
    if let Some(stress) = stress {
        let stated = format!("Aged at stress level {level}% of {} (SHA-256 {})", stress.path.display(), stress.digest);
        if level > 0 && !text.contains(&stated) {
            bail!("{} does not state '{stated}', so it was made from another stress file or level", path.display());
        }
    }
    Ok(path)
}

pub fn run(options: &Options) -> Result<Outcome> {
    let kit = Kit::locate()?;
    let corner = Corner::parse(&options.corner)?;
    let stress = options.stress.as_ref().map(|path| Stress::read(path)).transpose()?;
    if stress.is_none() && options.levels.iter().any(|level| *level > 0) {
        bail!("an aged level of the ring needs --stress FILE");
    }
    let ring = parse_verilog(&fs::read_to_string(VERILOG).with_context(|| format!("cannot read {VERILOG}"))?, Path::new(VERILOG))?;
    let constraints = parse_sdc(&fs::read_to_string(SDC).with_context(|| format!("cannot read {SDC}"))?, Path::new(SDC))?;
    if !Path::new(SCRIPT).is_file() {
        bail!("cannot read {SCRIPT}");
    }
    let pad_cells: Vec<String> = ring.instances.iter().filter(|instance| instance.cell.starts_with("sg13g2_IOPad")).map(|instance| instance.cell.clone()).collect();
    let pads: Vec<&str> = pad_cells.iter().map(String::as_str).collect();

    // KIT
    let header = liberty::read::read_library(&kit.io_liberty(&corner))?.header()?;
    let mut conditions = unit::conditions(&kit, &corner, Thresholds::from_header(&header))?;
    if let Some(step) = options.time_step {
        if !(step > 0.0 && step.is_finite()) {
            bail!("--time-step {step} is not a time step in seconds");
        }
        conditions.time_step = Some(crate::conditions::TimeStep::Largest(step));
    }
    let stdcell_liberty = kit.stdcell_liberty(&corner);
    let stdcells = liberty::read::read_library(&stdcell_liberty)?;
    let stdcell_spice = kit.stdcell_spice();
    let stdcell_text = fs::read_to_string(&stdcell_spice).with_context(|| format!("cannot read {}", stdcell_spice.display()))?;
    let stdcell_thresholds = Thresholds::from_library(&stdcells)?;
    let diodes_path = kit.models_dir().join("diodes.lib");
    let substitute = crate::diodes::antenna_substitute(&fs::read_to_string(&diodes_path)?, &diodes_path)?;
    let spice_path = kit.io_spice();
    let kit_spice = fs::read_to_string(&spice_path)?;
    let wrappers = crate::wrapper::aged_wrappers(&kit.models_dir())?;

    let unit_options = unit::Options { cell: String::new(), corner: corner.name.clone(), temperature: None, build: options.build.clone(), jobs: options.jobs };
    let pool = unit::pool(&kit, &unit_options)?;
    let mut levels = Vec::new();
    let mut report = format!(
        "# Pad ring at {}\n\nGenerated by ecpadwear {} (`ecpadwear ring`) from OpenSTA on {VERILOG} with {SDC} (clock period {} ns, board load {} pF) and from ngspice on the same ring at transistor level.\n",
        corner.name, env!("CARGO_PKG_VERSION"), constraints.period, constraints.board
    );
    if let Some(step) = options.time_step {
        writeln!(report, "\nThe ngspice runs take a largest step of {:.2} ps in place of {:.2} ps.", step * 1e12, PAD_TO_CORE_STEP * 1e12)?;
    }
    for level in &options.levels {
        let level = *level;
        let name = NetlistName::new(&corner.name, level);
        let folder = name.folder();
        let libraries: Vec<PathBuf> = pads.iter().map(|cell| pad_liberty(&options.build, &folder, cell, stress.as_ref(), level)).collect::<Result<_>>()?;
        let mut gates = Vec::new();
        let mut section = format!("\n## Level {level}% ({folder})\n\nPad Liberty: {}\n", libraries.iter().map(|path| path.display().to_string()).collect::<Vec<_>>().join(", "));

        // OPENSTA
        let out = options.build.join("ring").join(&folder);
        fs::create_dir_all(&out)?;
        let sdf = out.join("pad_ring.sdf");
        let output = Command::new("sta")
            .args(["-no_init", "-no_splash", "-exit", SCRIPT])
            .env("ECPADWEAR_STDCELLS", &stdcell_liberty)
            .env("ECPADWEAR_PADS", libraries.iter().map(|path| path.display().to_string()).collect::<Vec<_>>().join(" "))
            .env("ECPADWEAR_SDF", &sdf)
            .output()
            .context("cannot run sta (OpenSTA)")?;
        let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        let log = out.join("sta.log");
        fs::write(&log, &text)?;
        if !output.status.success() {
            bail!("sta {SCRIPT} exited with {}; its output is in {}", output.status, log.display());
        }
        let (reports, warnings) = parse_sta(&text, &log.display().to_string())?;
        gates.push(Gate {
            name: "sta_warnings".into(),
            passed: warnings.is_empty(),
            line: if warnings.is_empty() { format!("OpenSTA read the ring, its Liberty and its SDF with no warning ({})", log.display()) } else { format!("OpenSTA warned: {}", warnings.join("; ")) },
        });

        // NGSPICE
        let pad_libraries: Vec<liberty::Cell> = pads.iter().zip(&libraries).map(|(cell, path)| liberty::read::read_library(path)?.cell(cell)).collect::<Result<_>>()?;
        let netlist_text = match (&stress, level) {
            (Some(stress), level) if level > 0 => crate::ageing::aged_netlist(&kit, &crate::point::Sources::of_stress(stress.clone()), crate::point::Point::level(level), &wrappers, &pads)?,
            _ => netlist::rewrite_cells(&kit_spice, &spice_path, &substitute, &pads, None)?,
        };
        let netlist_path = netlist::write_netlist(&options.build, &name, "pad_ring", &netlist_text)?;
        let mut ports = subckt_ports(&stdcell_text);
        ports.extend(subckt_ports(&netlist_text));
        let instances = spice_instances(&ring, &ports)?;
        let slowest = reports.values().map(|report| report.arrival).fold(0.0, f64::max);
        let window = (2.0 * slowest + 2.0) * 1e-9;
        let ramp = ramp(&constraints, &stdcell_thresholds);
        let mut jobs = Vec::new();
        for path in &PATHS {
            let mut values = deck::pad_values(&conditions, "pad_ring", &[], &netlist_path);
            values.remove("cell");
            values.remove("ports");
            values.insert("stdcells", stdcell_spice.display().to_string());
            values.insert("instances", instances.clone());
            values.insert("board", deck::number(constraints.board * 1e-12));
            values.insert("board_start", format!("{}", path.board_start(conditions.iovdd)));
            values.insert("corner", folder.clone());
            let deck_text = deck::render(deck::RING, &values)?;
            jobs.push(path_job(path, &deck_text, &conditions, ramp, window));
        }
        let mut run = Run::new(&pool, &conditions);
        let figures = run.jobs(&jobs, &format!("pad ring at {folder}"))?;

        // COMPARISON
        let lookup = |cell: &str, pin: &str, related: &str, timing_type: TimingType| -> Result<liberty::Arc> {
            match pads.iter().position(|pad| *pad == cell) {
                Some(index) => pad_libraries[index]
                    .pin(pin)
                    .and_then(|found| found.arc(related, timing_type))
                    .cloned()
                    .ok_or_else(|| anyhow!("{}: no {related} to {pin} {} arc", libraries[index].display(), timing_type.liberty_name())),
                None => stdcells.arc_of(cell, pin, related, timing_type),
            }
        };
        writeln!(section, "\n| path | OpenSTA (ns) | from the SDF (ns) | ngspice (ns) | OpenSTA against ngspice | standard cells, OpenSTA | standard cells, ngspice | slack at {} ns |\n|---|---|---|---|---|---|---|---|", constraints.period)?;
        let mut rows = Vec::new();
        let mut hand_lines = String::new();
        for (path, figures) in PATHS.iter().zip(&figures) {
            let liberty_report = &reports[&(path.name.to_string(), "liberty".to_string())];
            let sdf_report = &reports[&(path.name.to_string(), "sdf".to_string())];
            let [to_entry, _, to_p2c, to_d] = spice_figures(figures)?;
            gates.push(sdf_gate(path.name, liberty_report.arrival, sdf_report.arrival));
            gates.push(path_gate(path.name, liberty_report.arrival, to_d));
            let (gate, lines) = hand_sum(path.name, liberty_report, &lookup, &pads)?;
            gates.push(gate);
            hand_lines.push_str(&lines);
            let sta_share = standard_cell_share(liberty_report, &pads)?;
            let spice_share = (to_entry + to_d - to_p2c) / to_d;
            writeln!(section, "| {} | {:.4} | {:.4} | {to_d:.4} | {:+.2}% | {:.1}% | {:.1}% | {:.4} |", path.name, liberty_report.arrival, sdf_report.arrival, 100.0 * (liberty_report.arrival - to_d) / to_d, 100.0 * sta_share, 100.0 * spice_share, liberty_report.slack)?;
            rows.push((path.name.to_string(), liberty_report.arrival, sdf_report.arrival, to_d, liberty_report.slack, sta_share, spice_share));
        }
        writeln!(section, "\nngspice run {} (windows of {:.2} ns); SDF {}\n\n### Hand sum\n\n```\n{hand_lines}```\n\n### Gates\n", run.id(), window * 1e9, sdf.display())?;
        for gate in &gates {
            writeln!(section, "- {} {}", if gate.passed { "PASS" } else { "MISS" }, gate.line)?;
        }
        report.push_str(&section);
        levels.push(Level { level, paths: rows, gates });
    }

    // THE LEVEL AT WHICH A PATH FAILS
    writeln!(report, "\n## Slack at {} ns and the first level that fails\n\n| path | {} | first failing level |\n|---|{}---|", constraints.period,
        levels.iter().map(|level| format!("{}%", level.level)).collect::<Vec<_>>().join(" | "), "---|".repeat(levels.len()))?;
    for path in &PATHS {
        let slacks: Vec<(u32, f64)> = levels.iter().map(|level| (level.level, level.paths.iter().find(|row| row.0 == path.name).map_or(f64::NAN, |row| row.4))).collect();
        let failing = first_failing(&slacks).map_or(format!("none up to {}%", options.levels.last().copied().unwrap_or(0)), |level| format!("{level}%"));
        writeln!(report, "| {} | {} | {failing} |", path.name, slacks.iter().map(|(_, slack)| format!("{slack:.4}")).collect::<Vec<_>>().join(" | "))?;
    }
    let report_path = options.build.join("reports").join("ring").join(report_name(&corner.name, options.time_step));
    fs::create_dir_all(report_path.parent().unwrap())?;
    fs::write(&report_path, &report)?;
    Ok(Outcome { levels, report: report_path })
}

/// The ring's report at its own step, or named by the step of a step study (`CORNER_step2p5ps.md`).
pub fn report_name(corner: &str, time_step: Option<f64>) -> String {
    match time_step {
        Some(step) => format!("{corner}_step{}ps.md", format!("{}", (step * 1e15).round() / 1e3).replace('.', "p")),
        None => format!("{corner}.md"),
    }
}

pub fn summary(outcome: &Outcome) -> String {
    let mut text = String::new();
    for level in &outcome.levels {
        for gate in &level.gates {
            let _ = writeln!(text, "{} level {}%: {}", if gate.passed { "PASS" } else { "MISS" }, level.level, gate.line);
        }
    }
    let _ = writeln!(text, "ring report {}", outcome.report.display());
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_step_study_names_its_report_by_the_step() {
        assert_eq!(report_name("fast_1p65V_3p6V_m40C", None), "fast_1p65V_3p6V_m40C.md");
        assert_eq!(report_name("fast_1p65V_3p6V_m40C", Some(2.5e-12)), "fast_1p65V_3p6V_m40C_step2p5ps.md");
        assert_eq!(report_name("fast_1p65V_3p6V_m40C", Some(5e-12)), "fast_1p65V_3p6V_m40C_step5ps.md");
    }

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn verilog() -> String {
        fs::read_to_string(root().join(VERILOG)).unwrap()
    }

    #[test]
    fn the_ring_reads_as_written() {
        let ring = parse_verilog(&verilog(), Path::new(VERILOG)).unwrap();
        assert_eq!(ring.module, "pad_ring");
        let names: Vec<&str> = ring.instances.iter().map(|instance| instance.name.as_str()).collect();
        assert_eq!(names, ["launch_data", "launch_enable", "data_buffer", "enable_buffer", "driver", "receiver_off", "receiver", "input_buffer", "capture"]);
        let receiver = &ring.instances[6];
        assert_eq!(receiver.cell, "sg13g2_IOPadInOut16mA");
        assert_eq!(receiver.pins, [("c2p", "low"), ("c2p_en", "low"), ("pad", "board"), ("p2c", "p2c")].map(|(pin, net)| (pin.to_string(), net.to_string())));
    }

    #[test]
    fn garbled_verilog_names_its_line() {
        let text = verilog();
        let line = text.lines().position(|line| line.contains("sg13g2_IOPadTriOut16mA driver")).unwrap() + 1;
        for garbled in [text.replace(".c2p(c2p), .c2p_en", ".c2p c2p, .c2p_en"), text.replace(".c2p(c2p), .c2p_en(c2p_en)", ".c2p(c2p), .c2p(c2p_en)"), text.replace("(.c2p(c2p), .c2p_en(c2p_en), .pad(board));", "(.c2p(c2p), .c2p_en(c2p_en), .pad(board);")] {
            let error = parse_verilog(&garbled, Path::new(VERILOG)).unwrap_err().to_string();
            assert!(error.contains(&format!("{VERILOG}:{line}")), "{error}");
        }
        assert!(parse_verilog(&text.replace("endmodule", ""), Path::new(VERILOG)).is_err());
        assert!(parse_verilog("", Path::new(VERILOG)).is_err());
    }

    #[test]
    fn spice_instances_follow_each_subckts_port_order() {
        let ring = parse_verilog(&verilog(), Path::new(VERILOG)).unwrap();
        let ports = subckt_ports(
            ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n.ends\n.subckt sg13g2_buf_4 X A VDD VSS\n.ends\n.subckt sg13g2_buf_1 X A VDD VSS\n.ends\n.subckt sg13g2_tielo L_LO VDD VSS\n.ends\n\
             .subckt sg13g2_IOPadTriOut16mA vss vdd iovss iovdd c2p c2p_en pad\n.ends\n.subckt sg13g2_IOPadInOut16mA vss vdd iovss iovdd p2c c2p c2p_en pad\n.ends\n",
        );
        let text = spice_instances(&ring, &ports).unwrap();
        assert!(text.contains("xlaunch_data data_q open_launch_data_q_n clk data_in reset_n vdd vss sg13g2_dfrbp_1\n"), "{text}");
        assert!(text.contains("xreceiver vss vdd iovss iovdd p2c low low board sg13g2_IOPadInOut16mA\n"), "{text}");
        let mut short = ports.clone();
        short.remove("sg13g2_buf_1");
        assert!(spice_instances(&ring, &short).unwrap_err().to_string().contains("input_buffer"));
        short = ports.clone();
        short.insert("sg13g2_tielo".into(), vec!["L_HI".into(), "VDD".into(), "VSS".into()]);
        assert!(spice_instances(&ring, &short).is_err());
    }

    #[test]
    fn the_sdc_gives_the_period_the_clock_transition_and_the_board_load() {
        let text = fs::read_to_string(root().join(SDC)).unwrap();
        let constraints = parse_sdc(&text, Path::new(SDC)).unwrap();
        assert_eq!(constraints, Constraints { period: 5.0, clock_transition: 0.1, board: 1.5 });
        let line = text.lines().position(|line| line.starts_with("set_load")).unwrap() + 1;
        let error = parse_sdc(&text.replace("set_load 1.5", "set_load -1.5"), Path::new(SDC)).unwrap_err().to_string();
        assert!(error.contains(&format!("{SDC}:{line}")), "{error}");
        assert!(parse_sdc(&text.replace("-period 5.0", "-period five"), Path::new(SDC)).is_err());
        assert!(parse_sdc(&text.replace("set_clock_transition", "# set_clock_transition"), Path::new(SDC)).is_err());
    }

    fn fixture() -> String {
        fs::read_to_string(root().join("tests/fixtures/ring/sta_slow_1p08V_3p0V_125C.txt")).unwrap()
    }

    #[test]
    fn the_opensta_output_gives_every_path_from_both_sources() {
        let (reports, warnings) = parse_sta(&fixture(), "fixture").unwrap();
        assert!(warnings.is_empty());
        assert_eq!(reports.len(), 8);
        let fall = &reports[&("data_fall".to_string(), "liberty".to_string())];
        assert_eq!((fall.arrival, fall.setup, fall.required, fall.slack), (4.163258, -0.161318, 4.838683, 0.675425));
        let stages = stages(fall).unwrap();
        assert_eq!(stages.len(), 5);
        let pad = &stages[2];
        assert_eq!((pad.cell.as_str(), pad.from.as_str(), pad.to.as_str(), pad.input_rise, pad.output_rise), ("sg13g2_IOPadTriOut16mA", "c2p", "pad", false, false));
        assert_eq!((pad.slew, pad.cap, pad.delay), (0.082866, 1.856807, 2.553724));
        // the launching flop, both buffers: 0.324859 + 0.13586 + 0.128972 of 4.163258 ns
        let share = standard_cell_share(fall, &["sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut16mA"]).unwrap();
        assert!((share - 0.589691 / 4.163258).abs() < 1e-9, "{share}");
    }

    #[test]
    fn a_missing_or_garbled_opensta_output_fails() {
        let text = fixture();
        assert!(parse_sta("", "empty").is_err());
        assert!(parse_sta(&text.replace("END", ""), "cut").unwrap_err().to_string().contains("end mark"));
        assert!(parse_sta(&text.replacen("PATH enable_fall sdf", "PATH enable_fall other", 1), "renamed").unwrap_err().to_string().contains("no enable_fall path from the sdf"));
        let garbled = text.replacen("   0.003535    0.037210    0.324859    0.324859 v launch_data/Q", "   0.003535    0.0372x0    0.324859    0.324859 v launch_data/Q", 1);
        assert_ne!(garbled, text);
        assert!(parse_sta(&garbled, "garbled").unwrap_err().to_string().contains("not a path row"));
        let unknown = text.replacen("library setup time", "library hold time", 1);
        assert!(parse_sta(&unknown, "unknown").is_err());
        let no_slack = text.replacen("slack (MET)", "", 1);
        assert!(parse_sta(&no_slack, "no slack").is_err());
        // a warning is kept for the gate, not read as a row
        let (_, warnings) = parse_sta(&format!("Warning 1140: nokit.lib line 7, library nokit already exists.\n{text}"), "warned").unwrap();
        assert_eq!(warnings.len(), 1);
    }

    #[test]
    fn the_path_gate_just_past_ten_percent_in_both_orders() {
        for (sta, passed) in [(4.3999, true), (3.6001, true), (4.4001, false), (3.5999, false)] {
            assert_eq!(path_gate("data_fall", sta, 4.0).passed, passed, "{sta}");
        }
        assert!(!path_gate("data_fall", f64::NAN, 4.0).passed);
        assert!(!path_gate("data_fall", 4.0, 0.0).passed);
        assert!(sdf_gate("data_fall", 4.0, 4.00099).passed && !sdf_gate("data_fall", 4.0, 4.00101).passed && !sdf_gate("data_fall", 4.0, 3.99899).passed);
    }

    const PADS: [&str; 1] = ["nokit_pad"];

    /// One arc of a standard cell and one of a pad, with unequal rise and fall tables whose
    /// corners all differ.
    fn arcs(cell: &str, pin: &str, related: &str, timing_type: TimingType) -> Result<liberty::Arc> {
        let table = |offset: f64| crate::table::Table { index_1: vec![0.05, 0.5], index_2: vec![0.001, 3.0], values: vec![vec![0.1 + offset, 0.4 + offset], vec![0.2 + offset, 0.7 + offset]] };
        if (cell, pin, related, timing_type) != ("nokit_buf", "X", "A", TimingType::Combinational) && (cell, pin, related, timing_type) != ("nokit_pad", "pad", "c2p", TimingType::Combinational) {
            bail!("no arc {related} to {cell}/{pin}");
        }
        let offset = if cell == "nokit_pad" { 2.0 } else { 0.0 };
        Ok(liberty::Arc {
            related_pin: related.into(),
            timing_type,
            timing_sense: liberty::TimingSense::PositiveUnate,
            cell_rise: Some(table(offset)),
            cell_fall: Some(table(offset + 0.3)),
            rise_transition: Some(table(0.0)),
            fall_transition: Some(table(0.0)),
        })
    }

    fn point(instance: &str, pin: &str, cell: &str, rise: bool, cap: Option<f64>, slew: f64, delay: f64, time: f64) -> Point {
        Point { instance: instance.into(), pin: pin.into(), cell: cell.into(), rise, cap, slew, delay, time }
    }

    /// A falling path through the buffer and the pad, each delay by hand: the buffer at 0.275 ns
    /// and 1.5 pF, half way in both axes, (0.4 + 0.5 + 0.7 + 1.0) / 4 = 0.65 ns; the pad at 0.1 ns
    /// and 2 pF, (0.05/0.45 of the slew axis, 1.999/2.999 of the load axis) from 2.4, 2.7, 2.5, 3.0.
    fn falling_path() -> Report {
        let pad_delay = {
            let (along_1, along_2) = (0.05 / 0.45, 1.999 / 2.999);
            let low = 2.4 + along_2 * (2.7 - 2.4);
            let high = 2.5 + along_2 * (3.0 - 2.5);
            low + along_1 * (high - low)
        };
        Report {
            points: vec![
                point("buffer", "A", "nokit_buf", false, None, 0.275, 0.0, 0.0),
                point("buffer", "X", "nokit_buf", false, Some(1.5), 0.1, 0.65, 0.65),
                point("driver", "c2p", "nokit_pad", false, None, 0.1, 0.0, 0.65),
                point("driver", "pad", "nokit_pad", false, Some(2.0), 1.0, pad_delay, 0.65 + pad_delay),
            ],
            arrival: 0.65 + pad_delay,
            setup: -0.1,
            required: 4.9,
            slack: 4.25 - pad_delay,
        }
    }

    #[test]
    fn the_hand_sum_meets_a_hand_calculation_and_catches_a_swapped_edge() {
        let report = falling_path();
        let (gate, lines) = hand_sum("nokit", &report, &arcs, &PADS).unwrap();
        assert!(gate.passed, "{}\n{lines}", gate.line);
        // the pad's delay read from its rise table, as for a swapped edge, is 0.3 ns off
        let mut swapped = report.clone();
        swapped.points[3].rise = true;
        let (gate, _) = hand_sum("nokit", &swapped, &arcs, &PADS).unwrap();
        assert!(!gate.passed && gate.line.contains("driver/c2p to pad"), "{}", gate.line);
        // one arc 1.1 ps off fails, 0.9 ps passes
        for (error, passed) in [(0.0009, true), (0.0011, false), (-0.0011, false)] {
            let mut off = report.clone();
            off.points[1].delay += error;
            off.points[1].time += error;
            off.points[2].time += error;
            off.points[3].time += error;
            off.arrival += error;
            assert_eq!(hand_sum("nokit", &off, &arcs, &PADS).unwrap().0.passed, passed, "{error}");
        }
        // of two arcs off, the larger is named, in either order
        for (buffer, pad, worst) in [(0.0005, 0.0008, "driver/c2p to pad"), (0.0008, 0.0005, "buffer/A to X")] {
            let mut off = report.clone();
            off.points[1].delay += buffer;
            off.points[3].delay += pad;
            off.arrival += buffer + pad;
            let (gate, _) = hand_sum("nokit", &off, &arcs, &PADS).unwrap();
            assert!(gate.line.contains(&format!("worst arc {worst}")), "{}", gate.line);
        }
        // an arc the Liberty lacks, or a load beyond its table, is an error
        let mut unknown = report.clone();
        unknown.points[0].cell = "nokit_other".into();
        unknown.points[1].cell = "nokit_other".into();
        assert!(hand_sum("nokit", &unknown, &arcs, &PADS).is_err());
        let mut beyond = report.clone();
        beyond.points[3].cap = Some(3.5);
        assert!(hand_sum("nokit", &beyond, &arcs, &PADS).is_err());
    }

    #[test]
    fn a_standard_cell_read_below_its_table_is_continued_and_named() {
        // the buffer's input slew 0.03 ns lies below its 0.05 ns; by hand, its falling table at
        // -0.02/0.45 of the slew axis and 1.499/2.999 of the load axis, from 0.4, 0.7, 0.5, 1.0
        let along_2 = 1.499 / 2.999;
        let (low, high) = (0.4 + along_2 * 0.3, 0.5 + along_2 * 0.5);
        let buffer = low - 0.02 / 0.45 * (high - low);
        let mut report = falling_path();
        report.points[0].slew = 0.03;
        let shift = buffer - report.points[1].delay;
        report.points[1].delay = buffer;
        for point in &mut report.points[1..] {
            point.time += shift;
        }
        report.arrival += shift;
        let (gate, lines) = hand_sum("nokit", &report, &arcs, &PADS).unwrap();
        assert!(gate.passed, "{}\n{lines}", gate.line);
        assert!(lines.contains("buffer/A to X (nokit_buf cell_fall) at 0.03 ns, 1.5 pF: ours 0.541063 ns, OpenSTA 0.541063 ns, beyond the kit's table (slew 0.05 to 0.5 ns, load 0.001 to 3 pF)"), "{lines}");
        // the same slew on the pad is an error, because no pad table is read beyond its grid
        let mut pad = falling_path();
        pad.points[2].slew = 0.03;
        assert!(hand_sum("nokit", &pad, &arcs, &PADS).is_err());
    }

    /// The fixture was written by OpenSTA from the committed Liberty of both 16 mA pads at
    /// slow_1p08V_3p0V_125C and the kit's standard cells, so our own interpolation of those
    /// tables meets every arc of every path.
    #[test]
    fn the_hand_sum_meets_opensta_on_the_committed_liberty() {
        let kit = Kit::locate().unwrap();
        let stdcells = liberty::read::read_library(&kit.stdcell_liberty(&Corner::parse("slow_1p08V_3p0V_125C").unwrap())).unwrap();
        let pads: Vec<liberty::Cell> = ["sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut16mA"]
            .iter()
            .map(|cell| liberty::read::read_library(&root().join(format!("lib/slow_1p08V_3p0V_125C/{cell}.lib"))).unwrap().cell(cell).unwrap())
            .collect();
        let lookup = |cell: &str, pin: &str, related: &str, timing_type: TimingType| -> Result<liberty::Arc> {
            match pads.iter().find(|pad| pad.name == cell) {
                Some(pad) => pad.pin(pin).and_then(|found| found.arc(related, timing_type)).cloned().ok_or_else(|| anyhow!("no arc")),
                None => stdcells.arc_of(cell, pin, related, timing_type),
            }
        };
        let (reports, _) = parse_sta(&fixture(), "fixture").unwrap();
        for ((path, _), report) in &reports {
            let (gate, lines) = hand_sum(path, report, &lookup, &["sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut16mA"]).unwrap();
            assert!(gate.passed, "{}\n{lines}", gate.line);
        }
        // the p2c arc of the falling data path read from its rising table
        let mut swapped = reports[&("data_fall".to_string(), "liberty".to_string())].clone();
        let p2c = swapped.points.iter().position(|point| point.pin == "p2c").unwrap();
        swapped.points[p2c].rise = true;
        assert!(!hand_sum("data_fall", &swapped, &lookup, &["sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut16mA"]).unwrap().0.passed);
    }

    #[test]
    fn stages_must_add_up_to_the_arrival() {
        let mut report = falling_path();
        report.arrival += 0.01;
        assert!(stages(&report).is_err());
        let mut no_load = falling_path();
        no_load.points[3].cap = None;
        assert!(stages(&no_load).is_err());
    }

    #[test]
    fn the_first_failing_level_in_either_order_of_slack() {
        assert_eq!(first_failing(&[(0, 0.5), (50, 0.1), (100, -0.2)]), Some(100));
        assert_eq!(first_failing(&[(0, 0.5), (50, -0.1), (100, 0.2)]), Some(50));
        assert_eq!(first_failing(&[(0, 0.5), (100, 0.0)]), None);
        assert_eq!(first_failing(&[]), None);
    }

    #[test]
    fn a_crossing_before_the_clock_edge_fails() {
        let figures = |values: [f64; 4]| -> Figures { ["to_entry", "to_board", "to_p2c", "to_d"].iter().zip(values).map(|(name, value)| (name.to_string(), value * 1e-9)).collect() };
        // p2c may cross before the board net
        let found = spice_figures(&figures([0.5, 3.2, 3.1, 3.3])).unwrap();
        assert!(found.iter().zip([0.5, 3.2, 3.1, 3.3]).all(|(value, expected)| (value - expected).abs() < 1e-12), "{found:?}");
        assert!(spice_figures(&figures([0.5, 3.2, -0.1, 3.3])).is_err());
        assert!(spice_figures(&figures([0.5, 3.2, 3.1, 3.3])[..3].to_vec()).is_err());
    }
}
