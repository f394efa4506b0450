use std::ffi::OsString;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};

use crate::liberty::read::{KitLibrary, read_library};

const KIT_FOLDER: &str = "ihp-sg13g2";

// CORNERS

/// Kit corner names with the matching sg13g2_stdcell corner.
const CORNERS: [(&str, &str); 6] = [
    ("typ_1p2V_3p3V_25C", "typ_1p20V_25C"),
    ("typ_1p5V_3p3V_25C", "typ_1p50V_25C"),
    ("slow_1p08V_3p0V_125C", "slow_1p08V_125C"),
    ("slow_1p35V_3p0V_125C", "slow_1p35V_125C"),
    ("fast_1p32V_3p6V_m40C", "fast_1p32V_m40C"),
    ("fast_1p65V_3p6V_m40C", "fast_1p65V_m40C"),
];

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Process {
    Typ,
    Slow,
    Fast,
}

#[derive(Clone, Debug, PartialEq, Eq, Hash)]
pub struct Corner {
    pub name: String,
    pub process: Process,
}

impl Corner {
    pub fn parse(name: &str) -> Result<Corner> {
        if !CORNERS.iter().any(|(known, _)| *known == name) {
            bail!(
                "unknown corner {name}; the kit corners are {}",
                corner_names().join(", ")
            );
        }
        let process = match name.split('_').next() {
            Some("typ") => Process::Typ,
            Some("slow") => Process::Slow,
            Some("fast") => Process::Fast,
            _ => bail!("corner {name} does not start with typ, slow or fast"),
        };
        Ok(Corner {
            name: name.to_string(),
            process,
        })
    }

    pub fn all() -> Vec<Corner> {
        corner_names()
            .into_iter()
            .map(|name| Corner::parse(name).expect("kit corner table"))
            .collect()
    }

    pub fn mos_section(&self) -> &'static str {
        match self.process {
            Process::Typ => "mos_tt",
            Process::Slow => "mos_ss",
            Process::Fast => "mos_ff",
        }
    }

    /// The HBT section of cornerHBT.lib that follows the process.
    pub fn hbt_section(&self) -> &'static str {
        match self.process {
            Process::Typ => "hbt_typ",
            Process::Slow => "hbt_wcs",
            Process::Fast => "hbt_bcs",
        }
    }

    pub fn res_section(&self) -> &'static str {
        match self.process {
            Process::Typ => "res_typ",
            Process::Slow => "res_wcs",
            Process::Fast => "res_bcs",
        }
    }

    pub fn dio_section(&self) -> &'static str {
        match self.process {
            Process::Typ => "dio_tt",
            Process::Slow => "dio_ss",
            Process::Fast => "dio_ff",
        }
    }

    /// vdd, iovdd and temperature as the corner's name states them (`1p08V`, `3p0V`, `m40C`).
    pub fn nominal(&self) -> Result<Conditions> {
        let parts: Vec<&str> = self.name.split('_').collect();
        let [_, vdd, iovdd, temperature] = parts.as_slice() else {
            bail!("corner name {} is not PROCESS_VDD_IOVDD_TEMPERATURE", self.name);
        };
        let volts = |text: &str| -> Result<f64> {
            text.strip_suffix('V')
                .and_then(|number| number.replace('p', ".").parse::<f64>().ok())
                .with_context(|| format!("corner name {}: '{text}' is not a voltage such as 1p2V", self.name))
        };
        let temperature = temperature
            .strip_suffix('C')
            .and_then(|number| match number.strip_prefix('m') {
                Some(below_zero) => below_zero.parse::<f64>().ok().map(|value| -value),
                None => number.parse::<f64>().ok(),
            })
            .with_context(|| format!("corner name {}: '{temperature}' is not a temperature such as 25C or m40C", self.name))?;
        Ok(Conditions { vdd: volts(vdd)?, iovdd: volts(iovdd)?, temperature })
    }

    fn stdcell_name(&self) -> &'static str {
        CORNERS
            .iter()
            .find(|(name, _)| *name == self.name)
            .map(|(_, stdcell)| *stdcell)
            .expect("corner was parsed against the kit corner table")
    }
}

fn corner_names() -> Vec<&'static str> {
    CORNERS.iter().map(|(name, _)| *name).collect()
}

/// Supplies and temperature of a corner as the kit Liberty header states them.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Conditions {
    pub vdd: f64,
    pub iovdd: f64,
    pub temperature: f64,
}

// PADS

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum PadKind {
    TriOut,
    InOut,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pad {
    pub name: String,
    pub ports: Vec<String>,
    pub kind: PadKind,
}

/// Output-enabled pads among the subcircuits, in file order.
pub fn select_pads(subckts: &[Subckt]) -> Vec<Pad> {
    subckts
        .iter()
        .filter_map(|subckt| {
            let has = |port: &str| {
                subckt
                    .ports
                    .iter()
                    .any(|name| name.eq_ignore_ascii_case(port))
            };
            if !(has("c2p") && has("c2p_en") && has("pad")) {
                return None;
            }
            let kind = if has("p2c") {
                PadKind::InOut
            } else {
                PadKind::TriOut
            };
            Some(Pad {
                name: subckt.name.clone(),
                ports: subckt.ports.clone(),
                kind,
            })
        })
        .collect()
}

// KIT

#[derive(Clone, Debug)]
pub struct Kit {
    pub root: PathBuf, // $PDK_ROOT/ihp-sg13g2
}

impl Kit {
    pub fn locate() -> Result<Kit> {
        Kit::from_pdk_root(std::env::var_os("PDK_ROOT"))
    }

    fn from_pdk_root(value: Option<OsString>) -> Result<Kit> {
        let pdk_root = match value {
            Some(value) if !value.is_empty() => PathBuf::from(value),
            Some(_) => bail!("PDK_ROOT is empty; set it to the folder that holds {KIT_FOLDER}"),
            None => bail!("PDK_ROOT is not set; set it to the folder that holds {KIT_FOLDER}"),
        };
        Kit::at(pdk_root.join(KIT_FOLDER)).map_err(|error| {
            anyhow!(
                "PDK_ROOT={} does not hold a usable kit: {error}",
                pdk_root.display()
            )
        })
    }

    /// Opens the kit at `root` and checks that every file we read is there.
    pub fn at(root: impl Into<PathBuf>) -> Result<Kit> {
        let kit = Kit { root: root.into() };
        if !kit.root.is_dir() {
            bail!("kit folder {} is missing", kit.root.display());
        }
        let mut required = vec![
            kit.io_spice(),
            kit.io_lef(),
            kit.models_dir(),
            kit.spiceinit(),
        ];
        for corner in Corner::all() {
            required.push(kit.io_liberty(&corner));
            required.push(kit.stdcell_liberty(&corner));
        }
        if let Some(missing) = required.iter().find(|path| !path.exists()) {
            bail!("kit file {} is missing", missing.display());
        }
        Ok(kit)
    }

    pub fn io_spice(&self) -> PathBuf {
        self.root.join("libs.ref/sg13g2_io/spice/sg13g2_io.spi")
    }

    pub fn io_liberty(&self, corner: &Corner) -> PathBuf {
        self.root.join(format!(
            "libs.ref/sg13g2_io/lib/sg13g2_io_{}.lib",
            corner.name
        ))
    }

    pub fn io_lef(&self) -> PathBuf {
        self.root.join("libs.ref/sg13g2_io/lef/sg13g2_io.lef")
    }

    pub fn models_dir(&self) -> PathBuf {
        self.root.join("libs.tech/ngspice/models")
    }

    pub fn spiceinit(&self) -> PathBuf {
        self.root.join("libs.tech/ngspice/.spiceinit")
    }

    pub fn stdcell_spice(&self) -> PathBuf {
        self.root.join("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    }

    pub fn stdcell_liberty(&self, corner: &Corner) -> PathBuf {
        self.root.join(format!(
            "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib",
            corner.stdcell_name()
        ))
    }

    pub fn corner_conditions(&self, corner: &Corner) -> Result<Conditions> {
        header_conditions(corner, &read_library(&self.io_liberty(corner))?)
    }

    pub fn subckts(&self) -> Result<Vec<Subckt>> {
        let path = self.io_spice();
        let text = std::fs::read_to_string(&path)
            .with_context(|| format!("cannot read kit netlist {}", path.display()))?;
        parse_subckts(&text, &path)
    }

    pub fn pads(&self) -> Result<Vec<Pad>> {
        let pads = select_pads(&self.subckts()?);
        if pads.is_empty() {
            bail!(
                "{} holds no subcircuit with ports c2p, c2p_en and pad",
                self.io_spice().display()
            );
        }
        Ok(pads)
    }

    pub fn pad(&self, name: &str) -> Result<Pad> {
        let pads = self.pads()?;
        if let Some(pad) = pads.iter().find(|pad| pad.name == name) {
            return Ok(pad.clone());
        }
        let names: Vec<&str> = pads.iter().map(|pad| pad.name.as_str()).collect();
        bail!(
            "cell {name} is not an output-enabled pad of {}; the pads are {}",
            self.io_spice().display(),
            names.join(", ")
        )
    }
}

// SPICE SUBCIRCUITS

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub body: Vec<String>, // instance and other lines, continuation lines joined
    pub line: usize,       // line of the .subckt card
}

/// Supplies and temperature from a kit Liberty header, which must state the values of the corner's
/// name in its voltage_map, nom_voltage, nom_temperature and operating_conditions.
pub fn header_conditions(corner: &Corner, library: &KitLibrary) -> Result<Conditions> {
    let header = library.header()?;
    let path = library.path().display();
    let supply = |name: &str| {
        header
            .voltage_map
            .iter()
            .find(|(rail, _)| rail == name)
            .map(|(_, volts)| *volts)
            .with_context(|| format!("{path}: no voltage_map entry for {name}"))
    };
    let stated = Conditions { vdd: supply("vdd")?, iovdd: supply("iovdd")?, temperature: header.operating_conditions.temperature };
    let named = corner.nominal()?;
    let checks = [
        (stated.vdd, named.vdd, library.place_of(false, "voltage_map", "vdd"), "voltage_map vdd"),
        (stated.iovdd, named.iovdd, library.place_of(false, "voltage_map", "iovdd"), "voltage_map iovdd"),
        (header.nom_voltage, named.vdd, library.place_of(false, "nom_voltage", ""), "nom_voltage"),
        (header.operating_conditions.voltage, named.vdd, library.place_of(true, "voltage", ""), "operating_conditions voltage"),
        (header.nom_temperature, named.temperature, library.place_of(false, "nom_temperature", ""), "nom_temperature"),
        (stated.temperature, named.temperature, library.place_of(true, "temperature", ""), "operating_conditions temperature"),
    ];
    for (value, expected, place, what) in checks {
        if (value - expected).abs() > 1e-9 {
            bail!("{place}: {what} is {value}, but the corner {} states {expected}", corner.name);
        }
    }
    Ok(stated)
}

pub fn parse_subckts(text: &str, path: &Path) -> Result<Vec<Subckt>> {
    let at = |line: usize| format!("{}:{line}", path.display());

    // joined cards
    let mut cards: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let trimmed = raw.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            let Some((_, card)) = cards.last_mut() else {
                bail!("{}: continuation line with no card before it", at(line));
            };
            card.push(' ');
            card.push_str(rest.trim());
        } else {
            cards.push((line, trimmed.to_string()));
        }
    }

    // subcircuit blocks
    let mut subckts: Vec<Subckt> = Vec::new();
    let mut open: Option<Subckt> = None;
    for (line, card) in cards {
        let mut words = card.split_whitespace();
        let keyword = words.next().unwrap_or_default().to_ascii_lowercase();
        match keyword.as_str() {
            ".subckt" => {
                if let Some(outer) = &open {
                    bail!(
                        "{}: .subckt inside {} (opened at line {}), nesting is not read",
                        at(line),
                        outer.name,
                        outer.line
                    );
                }
                let Some(name) = words.next() else {
                    bail!("{}: .subckt without a name", at(line));
                };
                if let Some(first) = subckts
                    .iter()
                    .find(|subckt| subckt.name.eq_ignore_ascii_case(name))
                {
                    bail!(
                        "{}: .subckt {name} defined again (first at line {})",
                        at(line),
                        first.line
                    );
                }
                let ports = words
                    .take_while(|word| !word.contains('=') && !word.eq_ignore_ascii_case("params:"))
                    .map(str::to_string)
                    .collect();
                open = Some(Subckt {
                    name: name.to_string(),
                    ports,
                    body: Vec::new(),
                    line,
                });
            }
            ".ends" => {
                // The name after .ends is not compared, as in ngspice. The kit's sg13g2_esd.lib
                // closes diodevdd_4kv with ".ends diodevdd_4kv_mod".
                let Some(subckt) = open.take() else {
                    bail!("{}: .ends with no open .subckt", at(line));
                };
                subckts.push(subckt);
            }
            _ => {
                if let Some(subckt) = &mut open {
                    subckt.body.push(card);
                }
            }
        }
    }
    if let Some(subckt) = open {
        bail!("{}: .subckt {} has no .ends", at(subckt.line), subckt.name);
    }
    Ok(subckts)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> (PathBuf, String) {
        let path = Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/kit")
            .join(name);
        let text = std::fs::read_to_string(&path)
            .unwrap_or_else(|error| panic!("{}: {error}", path.display()));
        (path, text)
    }

    fn error_of<T: std::fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.expect_err("expected an error"))
    }

    // CORNERS

    #[test]
    fn corners_take_process_and_sections_from_the_leading_word() {
        let slow = Corner::parse("slow_1p08V_3p0V_125C").unwrap();
        assert_eq!(slow.process, Process::Slow);
        assert_eq!(
            (slow.mos_section(), slow.res_section(), slow.dio_section()),
            ("mos_ss", "res_wcs", "dio_ss")
        );
        let fast = Corner::parse("fast_1p65V_3p6V_m40C").unwrap();
        assert_eq!(
            (fast.mos_section(), fast.res_section(), fast.dio_section()),
            ("mos_ff", "res_bcs", "dio_ff")
        );
        let typ = Corner::parse("typ_1p5V_3p3V_25C").unwrap();
        assert_eq!(
            (typ.mos_section(), typ.res_section(), typ.dio_section()),
            ("mos_tt", "res_typ", "dio_tt")
        );
        assert_eq!(Corner::all().len(), 6);
    }

    #[test]
    fn unknown_corner_lists_the_kit_corners() {
        let message = error_of(Corner::parse("nokit_1p2V_3p3V_25C"));
        assert!(message.contains("nokit_1p2V_3p3V_25C"), "{message}");
        for (name, _) in CORNERS {
            assert!(message.contains(name), "{message}");
        }
        // right process word, supplies not in the kit
        assert!(Corner::parse("typ_1p3V_3p3V_25C").is_err());
    }

    // SUBCIRCUITS

    #[test]
    fn subckts_join_continuations_and_skip_comments() {
        let (path, text) = case("pads.spi");
        let subckts = parse_subckts(&text, &path).unwrap();
        let names: Vec<&str> = subckts.iter().map(|subckt| subckt.name.as_str()).collect();
        assert_eq!(
            names,
            [
                "inv",
                "NOKIT_TRIOUT",
                "nokit_inout",
                "nokit_out",
                "nokit_in"
            ]
        );

        let inout = &subckts[2];
        assert_eq!(
            inout.ports,
            [
                "vss", "vdd", "iovss", "iovdd", "p2c", "c2p", "c2p_en", "pad"
            ]
        );
        assert_eq!(
            inout.body,
            [
                "Xdrive vdd vss c2p c2p_en pad drv w=4u l=0.5u",
                "Xin pad p2c inv"
            ]
        );
        assert_eq!(subckts[0].ports, ["a", "y"], "parameters are not ports");
        assert_eq!(subckts[1].line, 8);
    }

    #[test]
    fn pads_are_selected_by_ports() {
        let (path, text) = case("pads.spi");
        let pads = select_pads(&parse_subckts(&text, &path).unwrap());
        let found: Vec<(&str, PadKind)> = pads
            .iter()
            .map(|pad| (pad.name.as_str(), pad.kind))
            .collect();
        assert_eq!(
            found,
            [
                ("NOKIT_TRIOUT", PadKind::TriOut),
                ("nokit_inout", PadKind::InOut)
            ]
        );
    }

    #[test]
    fn subckt_without_ends_names_file_and_line() {
        let (path, text) = case("no_ends.spi");
        let message = error_of(parse_subckts(&text, &path));
        assert!(
            message.contains(&format!("{}:4", path.display())),
            "{message}"
        );
        assert!(message.contains("nokit_open"), "{message}");
    }

    #[test]
    fn stray_cards_name_file_and_line() {
        let path = Path::new("tests/cases/kit/inline.spi");
        let message = error_of(parse_subckts("* title\n.ends nokit\n", path));
        assert!(message.contains("inline.spi:2"), "{message}");
        let message = error_of(parse_subckts("\n+ a b\n", path));
        assert!(message.contains("inline.spi:2"), "{message}");
        let message = error_of(parse_subckts(
            ".subckt a x\n.subckt b y\n.ends\n.ends\n",
            path,
        ));
        assert!(message.contains("inline.spi:2"), "{message}");
    }

    // KIT FOLDER

    #[test]
    fn pdk_root_unset_or_empty_names_the_variable() {
        assert!(error_of(Kit::from_pdk_root(None)).contains("PDK_ROOT"));
        assert!(error_of(Kit::from_pdk_root(Some(OsString::new()))).contains("PDK_ROOT"));
        let message = error_of(Kit::from_pdk_root(Some("/nonexistent/nokit".into())));
        assert!(
            message.contains("PDK_ROOT") && message.contains("/nonexistent/nokit/ihp-sg13g2"),
            "{message}"
        );
    }

    #[test]
    fn kit_without_its_files_names_the_missing_path() {
        let root = std::env::temp_dir().join(format!("ecpadwear-kit-{}", std::process::id()));
        std::fs::create_dir_all(&root).unwrap();
        let message = error_of(Kit::at(&root));
        std::fs::remove_dir_all(&root).unwrap();
        assert!(
            message.contains(
                &root
                    .join("libs.ref/sg13g2_io/spice/sg13g2_io.spi")
                    .display()
                    .to_string()
            ),
            "{message}"
        );
    }

    // REAL KIT

    #[test]
    fn kit_selects_the_six_output_enabled_pads() {
        let kit = Kit::locate().unwrap();
        let pads = kit.pads().unwrap();
        let found: Vec<(&str, PadKind)> = pads
            .iter()
            .map(|pad| (pad.name.as_str(), pad.kind))
            .collect();
        assert_eq!(
            found,
            [
                ("sg13g2_IOPadTriOut4mA", PadKind::TriOut),
                ("sg13g2_IOPadTriOut16mA", PadKind::TriOut),
                ("sg13g2_IOPadTriOut30mA", PadKind::TriOut),
                ("sg13g2_IOPadInOut4mA", PadKind::InOut),
                ("sg13g2_IOPadInOut16mA", PadKind::InOut),
                ("sg13g2_IOPadInOut30mA", PadKind::InOut),
            ]
        );
        assert_eq!(kit.pad("sg13g2_IOPadInOut16mA").unwrap().ports.len(), 8);
    }

    #[test]
    fn unknown_pad_lists_the_selected_pads() {
        let kit = Kit::locate().unwrap();
        let message = error_of(kit.pad("sg13g2_IOPadOut16mA"));
        assert!(message.contains("sg13g2_IOPadOut16mA"), "{message}");
        assert!(
            message.contains("sg13g2_IOPadTriOut4mA") && message.contains("sg13g2_IOPadInOut30mA"),
            "{message}"
        );
    }

    #[test]
    fn corner_conditions_come_from_the_kit_headers() {
        let kit = Kit::locate().unwrap();
        let expected = [
            ("typ_1p2V_3p3V_25C", 1.2, 3.3, 25.0),
            ("typ_1p5V_3p3V_25C", 1.5, 3.3, 25.0),
            ("slow_1p08V_3p0V_125C", 1.08, 3.0, 125.0),
            ("slow_1p35V_3p0V_125C", 1.35, 3.0, 125.0),
            ("fast_1p32V_3p6V_m40C", 1.32, 3.6, -40.0),
            ("fast_1p65V_3p6V_m40C", 1.65, 3.6, -40.0),
        ];
        for (name, vdd, iovdd, temperature) in expected {
            let conditions = kit
                .corner_conditions(&Corner::parse(name).unwrap())
                .unwrap();
            assert_eq!(
                conditions,
                Conditions {
                    vdd,
                    iovdd,
                    temperature
                },
                "{name}"
            );
        }
    }

    #[test]
    fn corner_names_give_supplies_and_temperature() {
        let slow = Corner::parse("slow_1p08V_3p0V_125C").unwrap().nominal().unwrap();
        assert_eq!(slow, Conditions { vdd: 1.08, iovdd: 3.0, temperature: 125.0 });
        let fast = Corner::parse("fast_1p65V_3p6V_m40C").unwrap().nominal().unwrap();
        assert_eq!(fast, Conditions { vdd: 1.65, iovdd: 3.6, temperature: -40.0 });
        let garbled = Corner { name: "typ_1p2_3p3V_25C".into(), process: Process::Typ };
        assert!(garbled.nominal().is_err());
    }

    #[test]
    fn header_against_the_corner_name_names_file_and_line() {
        let case = |name: &str| {
            let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit").join(name);
            read_library(&path).unwrap()
        };
        let corner = Corner::parse("typ_1p2V_3p3V_25C").unwrap();
        let agreeing = header_conditions(&corner, &case("corner_typ_1p2V_3p3V_25C.lib")).unwrap();
        assert_eq!(agreeing, Conditions { vdd: 1.2, iovdd: 3.3, temperature: 25.0 });
        // vdd of 1.25 V in the voltage_map at line 10, temperature 26 C in operating_conditions at line 26
        let message = format!("{:#}", header_conditions(&corner, &case("corner_wrong_vdd.lib")).unwrap_err());
        assert!(message.contains("corner_wrong_vdd.lib:10: voltage_map vdd is 1.25"), "{message}");
        let message = format!("{:#}", header_conditions(&corner, &case("corner_wrong_temperature.lib")).unwrap_err());
        assert!(message.contains("corner_wrong_temperature.lib:26: operating_conditions temperature is 26"), "{message}");
        // the same agreeing header under another corner's name
        let slow = Corner::parse("slow_1p08V_3p0V_125C").unwrap();
        assert!(header_conditions(&slow, &case("corner_typ_1p2V_3p3V_25C.lib")).is_err());
    }

    #[test]
    fn stdcell_liberty_follows_the_corner() {
        let kit = Kit::locate().unwrap();
        let path = kit.stdcell_liberty(&Corner::parse("typ_1p2V_3p3V_25C").unwrap());
        assert!(path.ends_with("libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"));
    }
}
