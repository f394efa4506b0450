use super::flatten::{Flat, Placed};
use crate::arcs::{PAD_ARC_STEP, transient};
use crate::conditions::Conditions;
use crate::deck;
use crate::job::{Figures, Job, Measurement, figure};
use anyhow::{Result, anyhow, bail};
use std::path::Path;

/// An aged level shifter must switch within this many times its fresh delay.
pub const SWITCH_MULTIPLE: f64 = 10.0;

/// The window of a fresh level shifter's edge (s), ample for the slowest kit corner.
pub const FRESH_WINDOW: f64 = 40e-9;

/// Input ramp of the pre-run, 0% to 100% (s).
pub const RAMP: f64 = 0.1e-9;

const SUPPLIES: [&str; 4] = ["vdd", "vss", "iovdd", "iovss"];

/// The kit's level shifters by subckt name: input port, output port, and whether the input
/// swings on vdd (core to pad) or on iovdd (pad to core).
const SHIFTERS: [(&str, &str, &str, bool); 2] = [("sg13g2_LevelUp", "i", "o", true), ("sg13g2_LevelDown", "pad", "core", false)];

/// One level shifter of a cell, as it is placed there, and the gates it drives.
#[derive(Clone, Debug)]
pub struct Shifter {
    pub path: String,
    pub subckt: String,
    /// the deck's nodes for the subckt's ports, in order
    pub nodes: Vec<String>,
    /// the load lines: each driven MOS gate, or a capacitor where the output leaves the cell
    pub load: Vec<String>,
    pub core_input: bool,
}

impl Shifter {
    pub fn name(&self) -> String {
        format!("{} ({})", self.path, self.subckt)
    }
}

/// The level shifters of a flattened cell. Each output drives the MOS gates that sit on its
/// net in the pad, with their drain and source on their bulk so that no channel current flows.
/// An output that is a port of the cell (p2c) gets `port_load` (F) instead.
pub fn shifters(flat: &Flat, cell_ports: &[String], port_load: f64) -> Result<Vec<Shifter>> {
    let mut found = Vec::new();
    for placed in &flat.placed {
        let Some((_, input, output, core_input)) = SHIFTERS.iter().find(|(name, ..)| name.eq_ignore_ascii_case(&placed.subckt)) else {
            continue;
        };
        found.push(shifter(flat, placed, input, output, *core_input, cell_ports, port_load)?);
    }
    Ok(found)
}

fn shifter(flat: &Flat, placed: &Placed, input: &str, output: &str, core_input: bool, cell_ports: &[String], port_load: f64) -> Result<Shifter> {
    let input_net = placed.net(input)?.to_string();
    let output_net = placed.net(output)?.to_string();
    let mut nodes = Vec::new();
    for (port, net) in &placed.ports {
        let node = if port.eq_ignore_ascii_case(input) {
            "in".to_string()
        } else if port.eq_ignore_ascii_case(output) {
            "out".to_string()
        } else if SUPPLIES.contains(&net.as_str()) {
            net.clone()
        } else {
            bail!("{}: port {port} is on {net}, neither its input, its output nor a supply", placed.path);
        };
        nodes.push(node);
    }
    if input_net == output_net {
        bail!("{}: input and output share {input_net}", placed.path);
    }
    let inside = format!("{}.", placed.path);
    let mut load = Vec::new();
    for (number, device) in flat.devices.iter().filter(|device| device.nodes[1] == output_net && !device.path.starts_with(&inside)).enumerate() {
        let bulk = &device.nodes[3];
        if !SUPPLIES.contains(&bulk.as_str()) {
            bail!("{}: load {} has its bulk on {bulk}, not on a supply", placed.path, device.path);
        }
        let parameters: Vec<String> = device.parameters.iter().map(|(key, value)| format!("{key}={value}")).collect();
        load.push(format!("xload{number} {bulk} out {bulk} {bulk} {} {}", device.subckt, parameters.join(" ")));
    }
    if cell_ports.iter().any(|port| port.eq_ignore_ascii_case(&output_net)) {
        load.push(format!("cport out 0 {}", deck::number(port_load)));
    }
    if load.is_empty() {
        bail!("{}: its output {output_net} drives nothing in the cell", placed.path);
    }
    Ok(Shifter { path: placed.path.clone(), subckt: placed.subckt.clone(), nodes, load, core_input })
}

/// One transient of a level shifter alone: the input rises at 1 ns and falls `window` later.
pub fn job(cell: &str, shifter: &Shifter, conditions: &Conditions, netlist: &Path, window: f64, label: &str) -> Result<Job> {
    // the shifter is placed by its own nodes, not by the cell's ports
    let mut values = deck::pad_values(conditions, cell, &[], netlist);
    values.remove("ports");
    values.insert("shifter", shifter.name());
    values.insert("nodes", shifter.nodes.join(" "));
    values.insert("subckt", shifter.subckt.clone());
    values.insert("load", shifter.load.join("\n"));
    let (input_rail, output_rail) = if shifter.core_input { (conditions.vdd, conditions.iovdd) } else { (conditions.iovdd, conditions.vdd) };
    let first = 1e-9;
    let second = first + window;
    let stop = second + window;
    let points = deck::pwl(&[(0.0, 0.0), (first, 0.0), (first + RAMP, input_rail), (second, input_rail), (second + RAMP, 0.0), (stop, 0.0)]);
    Ok(Job {
        label: label.to_string(),
        deck: deck::render(deck::LEVEL_SHIFTER, &values)?,
        steps: vec![(vec![format!("alter @vin[pwl] = {points}")], transient(conditions, PAD_ARC_STEP, stop))],
        vectors: vec!["time".into(), "in".into(), "out".into()],
        measurement: Measurement::Switching { input_rail, output_rail, first, second, window },
    })
}

/// The slower of a fresh shifter's two delays (s); a fresh shifter that does not switch is an error.
pub fn fresh_delay(shifter: &Shifter, figures: &Figures) -> Result<f64> {
    let mut slowest: f64 = 0.0;
    for edge in ["rise", "fall"] {
        let switched = figure(figures, &format!("{edge}_switched")).unwrap_or(0.0);
        if switched != 1.0 {
            bail!("the fresh level shifter {} does not follow its input ({edge}) within {} ns", shifter.name(), FRESH_WINDOW * 1e9);
        }
        slowest = slowest.max(figure(figures, &format!("{edge}_delay"))?);
    }
    if slowest <= 0.0 {
        return Err(anyhow!("the fresh level shifter {} has a delay of {slowest} s", shifter.name()));
    }
    Ok(slowest)
}

/// Whether an aged shifter switched on both edges, and its delays where it did.
pub fn aged_result(figures: &Figures) -> Result<(bool, Vec<(String, f64)>)> {
    let rise = figure(figures, "rise_switched")?;
    let fall = figure(figures, "fall_switched").unwrap_or(0.0);
    let delays = figures.iter().filter(|(name, _)| name.ends_with("_delay")).cloned().collect();
    Ok((rise == 1.0 && fall == 1.0, delays))
}

#[cfg(test)]
mod tests {
    use super::*;
    use super::super::flatten::flatten;

    const NETLIST: &str = "\
.subckt sg13g2_LevelUp vdd iovdd vss i o
Xn o i vss vss sg13_hv_nmos w=1.9um l=0.45um
.ends
.subckt sg13g2_LevelDown vdd vss iovdd iovss pad core
Xn core pad vss vss sg13_lv_nmos w=2.75um l=0.13um
.ends
.subckt pad vss vdd iovss iovdd c2p pad p2c
Xup vdd iovdd vss c2p ngate sg13g2_LevelUp
Xclamp0 iovss ngate pad iovss sg13_hv_nmos_aged w=4.4um l=0.6um dvth=0.02 mobility=0.99
Xclamp1 pad ngate iovss iovss sg13_hv_nmos_aged w=4.4um l=0.6um dvth=0.02 mobility=0.99
Xdown vdd vss iovdd iovss pad p2c sg13g2_LevelDown
.ends
";

    fn ports() -> Vec<String> {
        ["vss", "vdd", "iovss", "iovdd", "c2p", "pad", "p2c"].iter().map(|port| port.to_string()).collect()
    }

    #[test]
    fn each_shifter_drives_the_gates_it_drives_in_the_pad() {
        let flat = flatten(NETLIST, Path::new("nokit.sp"), "pad", "xdut", &ports()).unwrap();
        let found = shifters(&flat, &ports(), 2e-15).unwrap();
        assert_eq!(found.len(), 2);
        assert_eq!(found[0].nodes, ["vdd", "iovdd", "vss", "in", "out"]);
        assert_eq!(found[0].load, ["xload0 iovss out iovss iovss sg13_hv_nmos_aged w=4.4um l=0.6um dvth=0.02 mobility=0.99", "xload1 iovss out iovss iovss sg13_hv_nmos_aged w=4.4um l=0.6um dvth=0.02 mobility=0.99"]);
        assert!(found[0].core_input);
        assert_eq!(found[1].nodes, ["vdd", "vss", "iovdd", "iovss", "in", "out"]);
        assert_eq!(found[1].load, ["cport out 0 2.000000e-15"]);
        assert!(!found[1].core_input);
    }

    #[test]
    fn a_shifter_on_a_signal_it_does_not_own_fails() {
        let odd = NETLIST.replace("Xup vdd iovdd vss c2p ngate", "Xup vdd pad vss c2p ngate");
        let flat = flatten(&odd, Path::new("nokit.sp"), "pad", "xdut", &ports()).unwrap();
        assert!(shifters(&flat, &ports(), 2e-15).unwrap_err().to_string().contains("neither its input"));
        let idle = NETLIST.replace("Xclamp0 iovss ngate", "Xclamp0 iovss iovss").replace("Xclamp1 pad ngate", "Xclamp1 pad iovss");
        let flat = flatten(&idle, Path::new("nokit.sp"), "pad", "xdut", &ports()).unwrap();
        assert!(shifters(&flat, &ports(), 2e-15).unwrap_err().to_string().contains("drives nothing"));
    }

    #[test]
    fn results_of_a_shifter() {
        let shifter = Shifter { path: "xdut.xup".into(), subckt: "sg13g2_LevelUp".into(), nodes: Vec::new(), load: Vec::new(), core_input: true };
        let both = vec![("rise_switched".to_string(), 1.0), ("rise_delay".to_string(), 1.39e-9), ("fall_switched".to_string(), 1.0), ("fall_delay".to_string(), 1.6e-9)];
        assert_eq!(fresh_delay(&shifter, &both).unwrap(), 1.6e-9);
        let swapped = vec![("rise_switched".to_string(), 1.0), ("rise_delay".to_string(), 1.6e-9), ("fall_switched".to_string(), 1.0), ("fall_delay".to_string(), 1.39e-9)];
        assert_eq!(fresh_delay(&shifter, &swapped).unwrap(), 1.6e-9);
        let stopped = vec![("rise_switched".to_string(), 0.0)];
        assert!(fresh_delay(&shifter, &stopped).is_err());
        assert!(!aged_result(&stopped).unwrap().0);
        assert!(aged_result(&both).unwrap().0);
        assert!(aged_result(&Vec::new()).is_err());
    }
}
