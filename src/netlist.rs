use anyhow::{Context, Result, anyhow, bail};
use std::collections::HashMap;
use std::fs;
use std::ops::Range;
use std::path::{Path, PathBuf};

use crate::point::Point;
use crate::wrapper;
use crate::diodes;
use crate::kit::{Subckt, parse_subckts};
use crate::stress::{DeviceType, Shift};
use std::collections::BTreeMap;

/// Device subckts and models of the kit, which the pad netlist instantiates without defining.
pub const KIT_DEVICES: [&str; 7] = [
    "sg13_lv_nmos",
    "sg13_lv_pmos",
    "sg13_hv_nmos",
    "sg13_hv_pmos",
    "rppd",
    "dantenna",
    "dpantenna",
];

/// Where one netlist belongs: the fresh library of a corner or one stress point of it.
#[derive(Clone, Debug, PartialEq, Eq, Hash)]
pub enum NetlistName {
    Fresh { corner: String },
    Aged { corner: String, point: Point },
}

impl NetlistName {
    /// Level 0 is the fresh library, so it shares the fresh folder.
    pub fn new(corner: &str, level: u32) -> NetlistName {
        NetlistName::at(corner, Point::level(level))
    }

    /// The fresh point shares the fresh folder.
    pub fn at(corner: &str, point: Point) -> NetlistName {
        if point.is_fresh() {
            NetlistName::Fresh { corner: corner.to_string() }
        } else {
            NetlistName::Aged { corner: corner.to_string(), point }
        }
    }

    /// The name back from its folder: a kit corner, or a corner with a point's key after it.
    pub fn parse(folder: &str) -> Result<NetlistName> {
        Ok(match Point::parse(folder)? {
            Some((corner, point)) => NetlistName::Aged { corner: corner.to_string(), point },
            None => NetlistName::Fresh { corner: folder.to_string() },
        })
    }

    pub fn corner(&self) -> &str {
        match self {
            NetlistName::Fresh { corner } | NetlistName::Aged { corner, .. } => corner,
        }
    }

    pub fn point(&self) -> Point {
        match self {
            NetlistName::Fresh { .. } => Point::FRESH,
            NetlistName::Aged { point, .. } => *point,
        }
    }

    pub fn folder(&self) -> String {
        match self {
            NetlistName::Fresh { corner } => corner.clone(),
            NetlistName::Aged { corner, point } => format!("{corner}_{}", point.key()),
        }
    }
}

// INSTANCES

/// One subckt call in a body line, with the byte range of the called name.
struct Instance<'a> {
    name: &'a str,
    nodes: Vec<&'a str>,
    target: &'a str,
    target_span: Range<usize>,
}

fn tokens(line: &str) -> Vec<(Range<usize>, &str)> {
    let mut found = Vec::new();
    let mut start = None;
    for (index, character) in line.char_indices() {
        match (character.is_whitespace(), start) {
            (true, Some(begin)) => {
                found.push((begin..index, &line[begin..index]));
                start = None;
            }
            (false, None) => start = Some(index),
            _ => {}
        }
    }
    if let Some(begin) = start {
        found.push((begin..line.len(), &line[begin..]));
    }
    found
}

/// Reads an X line as name, nodes, subckt and parameters. Other lines give None.
fn instance(line: &str) -> Option<Instance<'_>> {
    let words = tokens(line);
    let (_, name) = words.first()?;
    if !name.starts_with(['x', 'X']) {
        return None;
    }
    let positional = words
        .iter()
        .take_while(|(_, word)| !word.contains('='))
        .count();
    if positional < 2 {
        return None;
    }
    let (span, target) = words[positional - 1].clone();
    Some(Instance {
        name,
        nodes: words[1..positional - 1]
            .iter()
            .map(|(_, word)| *word)
            .collect(),
        target,
        target_span: span,
    })
}

fn is_kit_device(name: &str) -> bool {
    KIT_DEVICES
        .iter()
        .any(|device| device.eq_ignore_ascii_case(name))
}

/// The body line as it goes into our netlist. The antenna diodes are renamed, and in an aged
/// netlist every MOS instance calls the aged wrapper of its type with the level's shift.
fn substitute(line: &str, call: &Instance, ageing: Option<&Ageing>) -> String {
    let renamed = |name: &str, tail: &str| format!("{}{}{}{}", &line[..call.target_span.start], name, &line[call.target_span.end..], tail);
    if let Some(name) = diodes::renamed_subckt(call.target) {
        return renamed(name, "");
    }
    match (ageing, DeviceType::from_kit_subckt(call.target)) {
        (Some(ageing), Some(device)) => {
            let shift = &ageing.shifts[&device];
            renamed(
                &wrapper::aged_name(device),
                &format!(" {}={} {}={}", wrapper::DVTH_PARAMETER, shift.dvth, wrapper::MOBILITY_PARAMETER, shift.mobility_ratio),
            )
        }
        _ => line.to_string(),
    }
}

/// What turns a fresh netlist into an aged one: the wrappers and each device type's shift.
pub struct Ageing<'a> {
    pub wrappers: &'a [wrapper::Wrapper],
    pub shifts: BTreeMap<DeviceType, Shift>,
    /// comment lines naming the stress file, its digest and the level
    pub note: String,
    /// the subckts whose MOS devices are aged, by name in any case; None ages every one. A
    /// stage of the pad is aged alone this way, and every other device stays the kit's.
    pub only_in: Option<Vec<String>>,
}

impl Ageing<'_> {
    fn ages(&self, subckt: &str) -> bool {
        self.only_in.as_ref().is_none_or(|names| names.iter().any(|name| name.eq_ignore_ascii_case(subckt)))
    }
}

/// The kit names the substrate as the global node sub! (the body of its rppd resistors) and
/// never ties it, so ngspice finds it floating. The substrate is the iovss guard ring's, so sub!
/// becomes the iovss port of the subckt that uses it.
pub const SUBSTRATE: &str = "sub!";

fn tie_substrate(line: &str, subckt: &Subckt, path: &Path) -> Result<String> {
    let words = tokens(line);
    if !words.iter().any(|(_, word)| word.eq_ignore_ascii_case(SUBSTRATE)) {
        return Ok(line.to_string());
    }
    let Some(ground) = subckt.ports.iter().find(|port| port.eq_ignore_ascii_case("iovss")) else {
        bail!(
            "subckt {} ({}:{}) uses the substrate node {SUBSTRATE} and has no iovss port to tie it to",
            subckt.name,
            path.display(),
            subckt.line
        );
    };
    let mut tied = String::new();
    let mut end = 0;
    for (span, word) in words {
        if word.eq_ignore_ascii_case(SUBSTRATE) {
            tied.push_str(&line[end..span.start]);
            tied.push_str(ground);
            end = span.end;
        }
    }
    tied.push_str(&line[end..]);
    Ok(tied)
}

// HIERARCHY

struct Library<'a> {
    path: &'a Path,
    cell: &'a str,
    subckts: HashMap<String, &'a Subckt>,
}

impl Library<'_> {
    fn get(&self, name: &str) -> Option<&Subckt> {
        self.subckts.get(&name.to_ascii_lowercase()).copied()
    }

    /// Subckts reached from one, leaves before their users, each once.
    fn reach(&self, name: &str, order: &mut Vec<String>, open: &mut Vec<String>) -> Result<()> {
        let key = name.to_ascii_lowercase();
        if order.contains(&key) {
            return Ok(());
        }
        if open.contains(&key) {
            bail!(
                "cell {}: subckt {name} instantiates itself through {}",
                self.cell,
                open.join(" > ")
            );
        }
        let subckt = self
            .get(name)
            .ok_or_else(|| anyhow!("cell {}: no subckt {name}", self.cell))?;
        open.push(key.clone());
        for line in &subckt.body {
            let Some(call) = instance(line) else { continue };
            if is_kit_device(call.target) {
                continue;
            }
            let Some(child) = self.get(call.target) else {
                bail!(
                    "cell {}: instance {} in subckt {} ({}:{}) calls {}, which is neither defined nor a kit device",
                    self.cell,
                    call.name,
                    subckt.name,
                    self.path.display(),
                    subckt.line,
                    call.target
                );
            };
            if child.ports.len() != call.nodes.len() {
                bail!(
                    "cell {}: instance {} in subckt {} ({}:{}) connects {} nodes to {}, which has {} ports",
                    self.cell,
                    call.name,
                    subckt.name,
                    self.path.display(),
                    subckt.line,
                    call.nodes.len(),
                    child.name,
                    child.ports.len()
                );
            }
            self.reach(call.target, order, open)?;
        }
        open.pop();
        order.push(key);
        Ok(())
    }
}

// ANTENNA SIZES

/// One antenna diode size that the kit pads instantiate, as written in the netlist (l=1.26um).
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct AntennaSize {
    pub device: String,
    pub l: String,
    pub w: String,
}

/// Every distinct antenna diode and size called in the kit netlist, sorted.
pub fn antenna_sizes(kit_spice: &str, kit_spice_path: &Path) -> Result<Vec<AntennaSize>> {
    let mut sizes = Vec::new();
    for subckt in parse_subckts(kit_spice, kit_spice_path)? {
        for line in &subckt.body {
            let Some(call) = instance(line) else { continue };
            if diodes::renamed_subckt(call.target).is_none() {
                continue;
            }
            let parameter = |name: &str| {
                line[call.target_span.end..]
                    .split_whitespace()
                    .find_map(|word| {
                        let (key, value) = word.split_once('=')?;
                        key.eq_ignore_ascii_case(name).then(|| value.to_string())
                    })
                    .ok_or_else(|| {
                        anyhow!(
                            "{}:{}: antenna diode {} in subckt {} has no {name}",
                            kit_spice_path.display(),
                            subckt.line,
                            call.name,
                            subckt.name
                        )
                    })
            };
            let size = AntennaSize {
                device: call.target.to_ascii_lowercase(),
                l: parameter("l")?,
                w: parameter("w")?,
            };
            if !sizes.contains(&size) {
                sizes.push(size);
            }
        }
    }
    if sizes.is_empty() {
        bail!("{} calls no antenna diode", kit_spice_path.display());
    }
    sizes.sort();
    Ok(sizes)
}

// REWRITE

/// The netlist of one cell: header, antenna-diode substitute, and every subckt the cell reaches.
pub fn rewrite(
    kit_spice: &str,
    kit_spice_path: &Path,
    diode_substitute: &str,
    cell: &str,
) -> Result<String> {
    rewrite_cells(kit_spice, kit_spice_path, diode_substitute, &[cell], None)
}

/// The netlist of several cells, such as the pads of a ring, fresh or aged, with each subckt
/// that they reach once.
pub fn rewrite_cells(
    kit_spice: &str,
    kit_spice_path: &Path,
    diode_substitute: &str,
    cells: &[&str],
    ageing: Option<&Ageing>,
) -> Result<String> {
    let cell = cells.join(" and ");
    let cell = cell.as_str();
    if cells.is_empty() {
        bail!("a netlist needs at least one cell");
    }
    if let Some(ageing) = ageing {
        for device in DeviceType::ALL {
            if !ageing.shifts.contains_key(&device) {
                bail!("cell {cell}: the aged netlist has no shift for {}", device.name());
            }
            if !ageing.wrappers.iter().any(|wrapper| wrapper.device == device) {
                bail!("cell {cell}: the aged netlist has no wrapper for {}", device.name());
            }
        }
    }
    let parsed = parse_subckts(kit_spice, kit_spice_path)?;
    let subckts = parsed
        .iter()
        .map(|subckt| (subckt.name.to_ascii_lowercase(), subckt))
        .collect();
    let library = Library {
        path: kit_spice_path,
        cell,
        subckts,
    };
    let mut order = Vec::new();
    for top in cells {
        if library.get(top).is_none() {
            bail!(
                "cell {top} is not a subckt of {}",
                kit_spice_path.display()
            );
        }
        library.reach(top, &mut order, &mut Vec::new())?;
    }

    let mut text = String::new();
    text.push_str(&format!("* {cell} generated by ecpadwear\n"));
    text.push_str(&format!(
        "* from the kit netlist {}\n",
        kit_spice_path.display()
    ));
    let renames: Vec<String> = diodes::SUBCKTS
        .iter()
        .map(|(kit, ours)| format!("{kit} by {ours}"))
        .collect();
    text.push_str(&format!(
        "* antenna diodes replaced: {} (models below)\n",
        renames.join(", ")
    ));
    text.push_str(&format!("* substrate node {SUBSTRATE} tied to the iovss port of each subckt that uses it\n"));
    if let Some(ageing) = ageing {
        text.push_str(&ageing.note);
        if !ageing.note.ends_with('\n') {
            text.push('\n');
        }
    }
    text.push('\n');
    text.push_str(diode_substitute);
    if !diode_substitute.ends_with('\n') {
        text.push('\n');
    }
    if let Some(ageing) = ageing {
        for wrapper in ageing.wrappers {
            text.push('\n');
            text.push_str(&wrapper.text);
        }
    }

    for key in &order {
        let subckt = library.get(key).expect("reached subckts are defined");
        text.push('\n');
        text.push_str(&format!(
            ".subckt {} {}\n",
            subckt.name,
            subckt.ports.join(" ")
        ));
        for line in &subckt.body {
            let line = tie_substrate(line, subckt, kit_spice_path)?;
            match instance(&line) {
                Some(call) => text.push_str(&substitute(&line, &call, ageing.filter(|ageing| ageing.ages(&subckt.name)))),
                None => text.push_str(&line),
            }
            text.push('\n');
        }
        text.push_str(&format!(".ends {}\n", subckt.name));
    }
    Ok(text)
}

/// Writes build/netlists/FOLDER/CELL.sp and returns its path.
pub fn write_netlist(build: &Path, name: &NetlistName, cell: &str, text: &str) -> Result<PathBuf> {
    let folder = name.folder();
    for part in [folder.as_str(), cell] {
        if part.is_empty() || part == "." || part == ".." || part.contains(['/', '\\']) {
            bail!(
                "netlist name '{part}' cannot be used as a file name (cell {cell}, folder {folder})"
            );
        }
    }
    let directory = build.join("netlists").join(&folder);
    fs::create_dir_all(&directory)
        .with_context(|| format!("cannot create {}", directory.display()))?;
    let path = directory.join(format!("{cell}.sp"));
    fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
    Ok(path)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit_netlist() -> (String, PathBuf) {
        crate::testing::kit_file("libs.ref/sg13g2_io/spice/sg13g2_io.spi")
    }

    fn case(name: &str) -> (String, PathBuf) {
        crate::testing::case(&format!("netlist/{name}"))
    }

    const COPY: &str = "* diode copy\n.subckt dantenna_smooth 1 2\n.ends dantenna_smooth\n";

    fn defined(text: &str) -> Vec<String> {
        text.lines()
            .filter(|line| line.to_ascii_lowercase().starts_with(".subckt"))
            .map(|line| line.split_whitespace().nth(1).unwrap().to_string())
            .filter(|name| !name.ends_with("_smooth"))
            .collect()
    }

    // KIT CELLS

    #[test]
    fn triout16ma_holds_its_hierarchy_and_nothing_else() {
        let (kit, path) = kit_netlist();
        let text = rewrite(&kit, &path, COPY, "sg13g2_IOPadTriOut16mA").unwrap();
        let names = defined(&text);
        for wanted in [
            "sg13g2_IOPadTriOut16mA",
            "sg13g2_GateDecode",
            "sg13g2_LevelUp",
            "sg13g2_Clamp_N8N8D",
            "sg13g2_Clamp_P8N8D",
            "sg13g2_DCNDiode",
            "sg13g2_DCPDiode",
            "sg13g2_io_inv_x1",
            "sg13g2_io_nor2_x1",
            "sg13g2_io_nand2_x1",
            "sg13g2_io_tie",
        ] {
            assert_eq!(
                names.iter().filter(|name| *name == wanted).count(),
                1,
                "{wanted} once in {names:?}"
            );
        }
        for absent in [
            "sg13g2_IOPadOut4mA",
            "sg13g2_IOPadTriOut4mA",
            "sg13g2_LevelDown",
            "sg13g2_Clamp_N15N15D",
        ] {
            assert!(
                !names.iter().any(|name| name == absent),
                "{absent} is not reached"
            );
        }
        assert!(
            names
                .iter()
                .all(|name| name != "dantenna" && name != "dpantenna")
        );
        let instances: Vec<&str> = text
            .lines()
            .filter(|line| line.starts_with(['X', 'x']))
            .collect();
        assert!(
            instances
                .iter()
                .all(|line| !line.contains(" dantenna ") && !line.contains(" dpantenna "))
        );
        assert!(
            instances
                .iter()
                .any(|line| line.contains(" dantenna_smooth l=0.64um w=0.48um"))
        );
        assert!(
            instances
                .iter()
                .any(|line| line.contains(" dpantenna_smooth l=1.26um w=27.78um"))
        );
        assert!(text.contains(COPY));
        assert!(text.starts_with("* sg13g2_IOPadTriOut16mA generated by ecpadwear\n"));
    }

    #[test]
    fn the_pads_of_a_ring_share_their_subckts() {
        let (kit, path) = kit_netlist();
        let both = rewrite_cells(&kit, &path, COPY, &["sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut16mA"], None).unwrap();
        let names = defined(&both);
        for wanted in ["sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut16mA", "sg13g2_GateDecode", "sg13g2_LevelUp", "sg13g2_LevelDown"] {
            assert_eq!(names.iter().filter(|name| *name == wanted).count(), 1, "{wanted} once in {names:?}");
        }
        assert_eq!(both.matches(COPY).count(), 1);
        assert!(both.starts_with("* sg13g2_IOPadTriOut16mA and sg13g2_IOPadInOut16mA generated by ecpadwear\n"));
        // one cell alone is the cell's own netlist
        assert_eq!(rewrite_cells(&kit, &path, COPY, &["sg13g2_IOPadTriOut16mA"], None).unwrap(), rewrite(&kit, &path, COPY, "sg13g2_IOPadTriOut16mA").unwrap());
        assert!(rewrite_cells(&kit, &path, COPY, &[], None).is_err());
        assert!(rewrite_cells(&kit, &path, COPY, &["sg13g2_IOPadTriOut16mA", "nokit_pad"], None).is_err());
    }

    #[test]
    fn leaves_come_before_their_users() {
        let (kit, path) = kit_netlist();
        let text = rewrite(&kit, &path, COPY, "sg13g2_IOPadInOut16mA").unwrap();
        let names = defined(&text);
        let position = |name: &str| names.iter().position(|defined| defined == name).unwrap();
        assert!(position("sg13g2_LevelUp") < position("sg13g2_GateDecode"));
        assert!(position("sg13g2_SecondaryProtection") < position("sg13g2_LevelDown"));
        assert!(position("sg13g2_LevelDown") < position("sg13g2_IOPadInOut16mA"));
        assert_eq!(names.last().unwrap(), "sg13g2_IOPadInOut16mA");
    }

    #[test]
    fn only_antenna_calls_change() {
        let (kit, path) = kit_netlist();
        let text = rewrite(&kit, &path, COPY, "sg13g2_IOPadTriOut16mA").unwrap();
        let kit_lines: Vec<&str> = kit.lines().collect();
        for line in text.lines().filter(|line| line.starts_with(['X', 'x'])) {
            let original = line
                .replace(" dantenna_smooth ", " dantenna ")
                .replace(" dpantenna_smooth ", " dpantenna ");
            assert!(
                kit_lines.contains(&original.as_str()),
                "{line} is not a kit line"
            );
        }
    }

    #[test]
    fn a_stage_is_aged_alone() {
        let (kit, path) = kit_netlist();
        let shift = |dvth: f64| Shift { dvth, mobility_ratio: 0.9, line: 1 };
        let shifts: BTreeMap<DeviceType, Shift> = DeviceType::ALL.iter().map(|device| (*device, shift(0.05))).collect();
        let wrappers: Vec<wrapper::Wrapper> = DeviceType::ALL
            .iter()
            .map(|device| wrapper::Wrapper { device: *device, text: format!(".subckt {} d g s b\n.ends\n", wrapper::aged_name(*device)), inner: String::new() })
            .collect();
        let aged_in = |only_in: Option<Vec<String>>| {
            let ageing = Ageing { wrappers: &wrappers, shifts: shifts.clone(), note: String::new(), only_in };
            rewrite_cells(&kit, &path, COPY, &["sg13g2_IOPadTriOut16mA"], Some(&ageing)).unwrap()
        };
        // the subckt each aged call sits in
        let aged_subckts = |text: &str| {
            let mut current = String::new();
            let mut found = Vec::new();
            for line in text.lines() {
                if let Some(rest) = line.strip_prefix(".subckt ") {
                    current = rest.split_whitespace().next().unwrap().to_string();
                } else if line.starts_with(['X', 'x']) && line.contains(&wrapper::aged_name(DeviceType::HvNmos)) && !found.contains(&current) {
                    found.push(current.clone());
                }
            }
            found
        };
        let all = aged_in(None);
        assert_eq!(aged_subckts(&all), vec!["sg13g2_Clamp_N8N8D", "sg13g2_LevelUp"]);
        // named in another case, the n clamp alone ages, and the level shifters keep the kit's devices
        let clamp = aged_in(Some(vec!["SG13G2_CLAMP_N8N8D".into()]));
        assert_eq!(aged_subckts(&clamp), vec!["sg13g2_Clamp_N8N8D"]);
        assert_eq!(clamp.lines().filter(|line| line.starts_with(['X', 'x']) && line.contains("_aged ")).count(), 8, "the eight hv_nmos of the n clamp");
        assert!(clamp.lines().filter(|line| line.starts_with(['X', 'x'])).count() == all.lines().filter(|line| line.starts_with(['X', 'x'])).count());
        // a name that no subckt has ages nothing
        assert!(aged_subckts(&aged_in(Some(vec!["nokit_stage".into()]))).is_empty());
    }

    #[test]
    fn substrate_is_tied_to_iovss() {
        let (kit, path) = kit_netlist();
        let text = rewrite(&kit, &path, COPY, "sg13g2_IOPadInOut16mA").unwrap();
        assert!(text.contains("XR pad core iovss rppd l=2.0um w=1.0um"));
        assert!(!text.lines().filter(|line| !line.starts_with('*')).any(|line| line.contains(SUBSTRATE)));
    }

    // ERRORS

    #[test]
    fn substrate_without_iovss_is_an_error() {
        let (text, path) = case("substrate_without_iovss.spi");
        let error = format!("{:#}", rewrite(&text, &path, COPY, "pad_top").unwrap_err());
        assert!(error.contains("pad_resistor") && error.contains("substrate_without_iovss.spi:2"), "{error}");
    }

    #[test]
    fn unknown_cell_is_named() {
        let (kit, path) = kit_netlist();
        let error = rewrite(&kit, &path, COPY, "sg13g2_IOPadNoSuch")
            .unwrap_err()
            .to_string();
        assert!(error.contains("sg13g2_IOPadNoSuch"), "{error}");
        assert!(error.contains("sg13g2_io.spi"), "{error}");
    }

    #[test]
    fn truncated_kit_netlist_names_its_line() {
        let (kit, path) = kit_netlist();
        let open = kit
            .lines()
            .position(|line| line.starts_with(".subckt sg13g2_IOPadTriOut16mA "))
            .unwrap();
        let cut: String = kit
            .lines()
            .take(open + 3)
            .map(|line| format!("{line}\n"))
            .collect();
        let error = format!(
            "{:#}",
            rewrite(&cut, &path, COPY, "sg13g2_IOPadTriOut16mA").unwrap_err()
        );
        assert!(error.contains(&format!(":{}", open + 1)), "{error}");
        assert!(error.contains("sg13g2_io.spi"), "{error}");
    }

    #[test]
    fn truncated_case_names_its_line() {
        let (text, path) = case("truncated.spi");
        let error = format!("{:#}", rewrite(&text, &path, COPY, "pad_top").unwrap_err());
        assert!(error.contains("truncated.spi:9"), "{error}");
    }

    #[test]
    fn undefined_subckt_names_cell_and_line() {
        let (text, path) = case("undefined_child.spi");
        let error = rewrite(&text, &path, COPY, "pad_top")
            .unwrap_err()
            .to_string();
        assert!(error.contains("cell pad_top"), "{error}");
        assert!(error.contains("pad_buffer"), "{error}");
        assert!(error.contains("undefined_child.spi:6"), "{error}");
    }

    #[test]
    fn wrong_node_count_is_an_error() {
        let (text, path) = case("port_count.spi");
        let error = rewrite(&text, &path, COPY, "pad_top")
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("connects 2 nodes to pad_inverter, which has 3 ports"),
            "{error}"
        );
    }

    #[test]
    fn self_instantiation_is_an_error() {
        let (text, path) = case("recursive.spi");
        let error = rewrite(&text, &path, COPY, "pad_top")
            .unwrap_err()
            .to_string();
        assert!(error.contains("instantiates itself"), "{error}");
    }

    #[test]
    fn duplicate_definition_is_an_error() {
        let (text, path) = case("duplicate.spi");
        let error = rewrite(&text, &path, COPY, "pad_top")
            .unwrap_err()
            .to_string();
        assert!(error.contains("duplicate.spi:9"), "{error}");
    }

    #[test]
    fn small_case_is_rewritten() {
        let (text, path) = case("small.spi");
        let netlist = rewrite(&text, &path, COPY, "pad_top").unwrap();
        assert_eq!(defined(&netlist), ["pad_inverter", "pad_top"]);
        assert!(netlist.contains("Xdiode a vss dantenna_smooth l=0.64um w=0.48um\n"));
        assert!(
            netlist.contains("XDP a vdd dpantenna_smooth l=0.64um w=4.98um\n"),
            "{netlist}"
        );
        assert!(!netlist.contains("unused_cell"));
    }

    #[test]
    fn antenna_sizes_of_the_kit_pads() {
        let (kit, path) = kit_netlist();
        let sizes: Vec<String> = antenna_sizes(&kit, &path)
            .unwrap()
            .iter()
            .map(|size| format!("{} l={} w={}", size.device, size.l, size.w))
            .collect();
        assert_eq!(
            sizes,
            [
                "dantenna l=0.64um w=0.48um",
                "dantenna l=1.26um w=27.78um",
                "dantenna l=3.1um w=0.64um",
                "dpantenna l=0.64um w=0.48um",
                "dpantenna l=0.64um w=4.98um",
                "dpantenna l=1.26um w=27.78um",
            ]
        );
    }

    #[test]
    fn antenna_without_width_is_an_error() {
        let (text, path) = case("antenna_no_width.spi");
        let error = antenna_sizes(&text, &path).unwrap_err().to_string();
        assert!(error.contains("antenna_no_width.spi:2"), "{error}");
        assert!(error.contains("has no w"), "{error}");
    }

    // FILES

    #[test]
    fn folders_follow_the_stress_level() {
        let fresh = NetlistName::Fresh {
            corner: "slow_1p08V_3p0V_125C".into(),
        };
        let aged = NetlistName::Aged {
            corner: "slow_1p08V_3p0V_125C".into(),
            point: Point::level(50),
        };
        assert_eq!(fresh.folder(), "slow_1p08V_3p0V_125C");
        assert_eq!(aged.folder(), "slow_1p08V_3p0V_125C_s50");
        assert_eq!(NetlistName::new("slow_1p08V_3p0V_125C", 0), fresh);
        assert_eq!(NetlistName::new("slow_1p08V_3p0V_125C", 50), aged);
    }

    #[test]
    fn folders_read_back_as_names() {
        for name in [NetlistName::new("slow_1p08V_3p0V_125C", 0), NetlistName::new("slow_1p08V_3p0V_125C", 50), NetlistName::Aged { corner: "slow_1p08V_3p0V_125C".into(), point: Point::FRESH }, NetlistName::at("slow_1p08V_3p0V_125C", Point::dose(300)), NetlistName::at("slow_1p08V_3p0V_125C", Point { level: 100, dose: 1000 })] {
            assert_eq!(NetlistName::parse(&name.folder()).unwrap(), name);
        }
        assert_eq!(NetlistName::parse("slow_1p08V_3p0V_125C_s100").unwrap().corner(), "slow_1p08V_3p0V_125C");
        assert!(NetlistName::parse("slow_1p08V_3p0V_125C_s55").is_err());
        assert!(NetlistName::parse("slow_1p08V_3p0V_125C_s110").is_err());
    }

    #[test]
    fn two_levels_write_two_files() {
        let build = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/test-netlist");
        let corner = "slow_1p08V_3p0V_125C";
        let cell = "sg13g2_IOPadTriOut16mA";
        let half =
            write_netlist(&build, &NetlistName::new(corner, 50), cell, "* level 50\n").unwrap();
        let full = write_netlist(
            &build,
            &NetlistName::new(corner, 100),
            cell,
            "* level 100\n",
        )
        .unwrap();
        let fresh = write_netlist(&build, &NetlistName::new(corner, 0), cell, "* fresh\n").unwrap();
        assert_ne!(half, full);
        assert_ne!(half, fresh);
        assert_eq!(
            half,
            build.join("netlists/slow_1p08V_3p0V_125C_s50/sg13g2_IOPadTriOut16mA.sp")
        );
        assert_eq!(
            fresh,
            build.join("netlists/slow_1p08V_3p0V_125C/sg13g2_IOPadTriOut16mA.sp")
        );
        assert_eq!(fs::read_to_string(&half).unwrap(), "* level 50\n");
        assert_eq!(fs::read_to_string(&full).unwrap(), "* level 100\n");
        assert_eq!(fs::read_to_string(&fresh).unwrap(), "* fresh\n");
    }

    #[test]
    fn file_names_cannot_leave_the_build_folder() {
        let build = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/test-netlist");
        let name = NetlistName::new("typ_1p2V_3p3V_25C", 0);
        assert!(write_netlist(&build, &name, "../escape", "").is_err());
        assert!(write_netlist(&build, &NetlistName::new("", 0), "cell", "").is_err());
    }
}
