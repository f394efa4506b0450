use crate::kit::{Subckt, parse_subckts};
use crate::stress::DeviceType;
use anyhow::{Result, anyhow, bail};
use std::collections::HashMap;
use std::path::Path;

/// One MOS instance of a cell, with its nodes named as ngspice names them below the deck's
/// instance of the cell (xdut.xgatedec.i_n).
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub path: String,
    pub device: DeviceType,
    /// the subckt it calls (the kit's wrapper or an aged one)
    pub subckt: String,
    /// drain, gate, source, bulk
    pub nodes: [String; 4],
    /// the parameters as written after the subckt name
    pub parameters: Vec<(String, String)>,
}

impl Device {
    pub fn parameter(&self, name: &str) -> Option<&str> {
        self.parameters.iter().find(|(key, _)| key.eq_ignore_ascii_case(name)).map(|(_, value)| value.as_str())
    }

    /// A length or width in um from its value as the kit writes it (0.13um, 1.3e-7, 2u).
    pub fn micrometres(&self, name: &str) -> Result<f64> {
        let value = self.parameter(name).ok_or_else(|| anyhow!("device {} has no {name}", self.path))?;
        micrometres(value).ok_or_else(|| anyhow!("device {}: {name}={value} is not a length", self.path))
    }
}

pub fn micrometres(value: &str) -> Option<f64> {
    let lower = value.to_ascii_lowercase();
    let (number, scale) = if let Some(number) = lower.strip_suffix("um") {
        (number, 1.0)
    } else if let Some(number) = lower.strip_suffix('u') {
        (number, 1.0)
    } else if let Some(number) = lower.strip_suffix('n') {
        (number, 1e-3)
    } else {
        (lower.as_str(), 1e6)
    };
    number.parse::<f64>().ok().filter(|value| value.is_finite() && *value > 0.0).map(|value| value * scale)
}

/// One instance of a subckt of the cell, with its port nets as flattened names.
#[derive(Clone, Debug, PartialEq)]
pub struct Placed {
    pub path: String,
    pub subckt: String,
    pub ports: Vec<(String, String)>,
}

impl Placed {
    pub fn net(&self, port: &str) -> Result<&str> {
        self.ports
            .iter()
            .find(|(name, _)| name.eq_ignore_ascii_case(port))
            .map(|(_, net)| net.as_str())
            .ok_or_else(|| anyhow!("{} ({}) has no port {port}", self.path, self.subckt))
    }
}

/// The flattened cell: every MOS instance and every subckt instance.
pub struct Flat {
    pub devices: Vec<Device>,
    pub placed: Vec<Placed>,
}

fn device_type(subckt: &str) -> Option<DeviceType> {
    let lower = subckt.to_ascii_lowercase();
    DeviceType::from_kit_subckt(lower.strip_suffix(crate::wrapper::AGED_SUFFIX).unwrap_or(&lower))
}

/// Flattens `cell` of a netlist that we wrote, as placed by `instance` with its ports on
/// `nets` (for a deck's `xdut vss vdd ... pad CELL`, the nets carry the port names).
pub fn flatten(text: &str, path: &Path, cell: &str, instance: &str, nets: &[String]) -> Result<Flat> {
    let subckts = parse_subckts(text, path)?;
    let by_name: HashMap<String, &Subckt> = subckts.iter().map(|subckt| (subckt.name.to_ascii_lowercase(), subckt)).collect();
    let top = by_name.get(&cell.to_ascii_lowercase()).ok_or_else(|| anyhow!("{}: no subckt {cell}", path.display()))?;
    if top.ports.len() != nets.len() {
        bail!("{}: {cell} has {} ports, placed on {} nets", path.display(), top.ports.len(), nets.len());
    }
    let mut flat = Flat { devices: Vec::new(), placed: Vec::new() };
    let map: HashMap<String, String> = top.ports.iter().zip(nets).map(|(port, net)| (port.to_ascii_lowercase(), net.to_ascii_lowercase())).collect();
    flat.placed.push(Placed { path: instance.to_ascii_lowercase(), subckt: top.name.clone(), ports: top.ports.iter().cloned().zip(nets.iter().cloned()).collect() });
    walk(&by_name, top, &instance.to_ascii_lowercase(), &map, &mut flat, path, 0)?;
    Ok(flat)
}

fn walk(by_name: &HashMap<String, &Subckt>, subckt: &Subckt, prefix: &str, map: &HashMap<String, String>, flat: &mut Flat, path: &Path, depth: usize) -> Result<()> {
    if depth > 32 {
        bail!("{}: subckt {} nests deeper than 32 levels", path.display(), subckt.name);
    }
    let net = |node: &str| -> String {
        let lower = node.to_ascii_lowercase();
        if lower == "0" || lower == "gnd" {
            return "0".into();
        }
        map.get(&lower).cloned().unwrap_or_else(|| format!("{prefix}.{lower}"))
    };
    for line in &subckt.body {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(name) = words.first() else { continue };
        if !name.to_ascii_lowercase().starts_with('x') {
            continue;
        }
        let positional = words.iter().take_while(|word| !word.contains('=')).count();
        if positional < 2 {
            bail!("{}: subckt {} (line {}): instance {name} names no subckt", path.display(), subckt.name, subckt.line);
        }
        let target = words[positional - 1];
        let nodes: Vec<String> = words[1..positional - 1].iter().map(|node| net(node)).collect();
        let child_path = format!("{prefix}.{}", name.to_ascii_lowercase());
        if let Some(device) = device_type(target) {
            let nodes: [String; 4] = nodes
                .try_into()
                .map_err(|nodes: Vec<String>| anyhow!("{}: subckt {} (line {}): MOS {name} has {} nodes, not 4", path.display(), subckt.name, subckt.line, nodes.len()))?;
            let parameters = words[positional..]
                .iter()
                .map(|word| {
                    word.split_once('=')
                        .map(|(key, value)| (key.to_string(), value.to_string()))
                        .ok_or_else(|| anyhow!("{}: subckt {} (line {}): '{word}' of {name} is not key=value", path.display(), subckt.name, subckt.line))
                })
                .collect::<Result<_>>()?;
            flat.devices.push(Device { path: child_path, device, subckt: target.to_string(), nodes, parameters });
            continue;
        }
        let Some(child) = by_name.get(&target.to_ascii_lowercase()) else {
            // antenna diodes and resistors are not MOS and hold no subckt of ours
            continue;
        };
        if child.ports.len() != nodes.len() {
            bail!("{}: subckt {} (line {}): {name} connects {} nodes to {}, which has {}", path.display(), subckt.name, subckt.line, nodes.len(), child.name, child.ports.len());
        }
        let child_map: HashMap<String, String> = child.ports.iter().map(|port| port.to_ascii_lowercase()).zip(nodes.iter().cloned()).collect();
        flat.placed.push(Placed { path: child_path.clone(), subckt: child.name.clone(), ports: child.ports.iter().cloned().zip(nodes).collect() });
        walk(by_name, child, &child_path, &child_map, flat, path, depth + 1)?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const NETLIST: &str = "\
.subckt inv vdd vss a y
Xn y a vss vss sg13_lv_nmos l=0.13um w=2um
Xp y a vdd vdd sg13_lv_pmos_aged l=0.13um w=4um dvth=0.02 mobility=0.98
.ends
.subckt top vdd vss in out
Xfirst vdd vss in mid inv
Xsecond vdd vss mid out inv
Xwide out mid 0 vss sg13_hv_nmos l=0.45um w=10um
.ends
";

    fn nets() -> Vec<String> {
        ["vdd", "vss", "in", "out"].iter().map(|net| net.to_string()).collect()
    }

    #[test]
    fn nodes_take_the_hierarchical_names() {
        let flat = flatten(NETLIST, Path::new("nokit.sp"), "top", "xdut", &nets()).unwrap();
        assert_eq!(flat.devices.len(), 5);
        let second_n = flat.devices.iter().find(|device| device.path == "xdut.xsecond.xn").unwrap();
        assert_eq!(second_n.nodes, ["out".to_string(), "xdut.mid".into(), "vss".into(), "vss".into()]);
        let wide = flat.devices.iter().find(|device| device.path == "xdut.xwide").unwrap();
        assert_eq!((wide.device, wide.nodes[2].as_str()), (DeviceType::HvNmos, "0"));
        assert!((wide.micrometres("w").unwrap() - 10.0).abs() < 1e-12);
        let aged = flat.devices.iter().find(|device| device.path == "xdut.xfirst.xp").unwrap();
        assert_eq!((aged.device, aged.parameter("dvth")), (DeviceType::LvPmos, Some("0.02")));
        assert_eq!(flat.placed.iter().map(|placed| placed.path.as_str()).collect::<Vec<_>>(), ["xdut", "xdut.xfirst", "xdut.xsecond"]);
        assert_eq!(flat.placed[2].net("a").unwrap(), "xdut.mid");
        assert!(flat.placed[2].net("nokit").is_err());
    }

    #[test]
    fn lengths_read_in_every_unit() {
        assert_eq!(micrometres("0.13um"), Some(0.13));
        assert_eq!(micrometres("2u"), Some(2.0));
        assert!((micrometres("1.3e-7").unwrap() - 0.13).abs() < 1e-12);
        assert!((micrometres("450n").unwrap() - 0.45).abs() < 1e-12);
        assert_eq!(micrometres("wide"), None);
        assert_eq!(micrometres("-1um"), None);
    }

    #[test]
    fn garbled_netlists_fail() {
        assert!(flatten(NETLIST, Path::new("nokit.sp"), "nokit", "xdut", &nets()).is_err());
        assert!(flatten(NETLIST, Path::new("nokit.sp"), "top", "xdut", &nets()[..3]).is_err());
        let three_nodes = NETLIST.replace("Xn y a vss vss sg13_lv_nmos", "Xn y a vss sg13_lv_nmos");
        let error = flatten(&three_nodes, Path::new("nokit.sp"), "top", "xdut", &nets()).err().unwrap().to_string();
        assert!(error.contains("nokit.sp") && error.contains("3 nodes"), "{error}");
        let loose = NETLIST.replace("w=2um", "w=2um wide");
        assert!(flatten(&loose, Path::new("nokit.sp"), "top", "xdut", &nets()).is_err());
    }
}
