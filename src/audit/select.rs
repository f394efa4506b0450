use std::path::Path;

use crate::kit::Subckt;
use crate::liberty::read::{CellOutline, KitLibrary};

const ENABLE_PORT: &str = "c2p_en";

/// A cell the audit takes, because the netlist, the Liberty or both call it output-enabled.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Selected {
    pub name: String, // Liberty spelling where the Liberty has the cell
    pub netlist_enable: bool,
    pub liberty_three_state: bool, // a pin with three_state or direction inout
    pub enable_pin: Option<String>, // netlist port spelling
}

/// Selected cells in netlist order, then the cells only the Liberty has.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Selection {
    pub cells: Vec<Selected>,
    pub findings: Vec<String>,
}

/// Cells are matched by name without regard to case, as ngspice does. The findings name the
/// files as `netlist` and `liberty`.
pub fn select(
    subckts: &[Subckt],
    netlist: &Path,
    library: &KitLibrary,
    liberty: &Path,
) -> Selection {
    select_outline(subckts, netlist, &library.pin_outline(), liberty)
}

fn select_outline(
    subckts: &[Subckt],
    netlist: &Path,
    cells: &[CellOutline],
    liberty: &Path,
) -> Selection {
    let mut selection = Selection::default();

    // repeated Liberty cells
    let mut first_cells: Vec<&CellOutline> = Vec::new();
    for cell in cells {
        match first_cells.iter().find(|first| same_name(&first.name, &cell.name)) {
            Some(first) => selection.findings.push(format!(
                "{}: the Liberty gives the cell again at {}:{} (first at line {}), so only the first is audited",
                cell.name,
                liberty.display(),
                cell.line,
                first.line
            )),
            None => first_cells.push(cell),
        }
    }

    // netlist order
    for subckt in subckts {
        let enable_port = subckt
            .ports
            .iter()
            .find(|port| port.eq_ignore_ascii_case(ENABLE_PORT));
        let cell = first_cells
            .iter()
            .find(|cell| same_name(&cell.name, &subckt.name));
        let reasons = cell.map(|cell| three_state_pins(cell)).unwrap_or_default();
        let liberty_selects = !reasons.is_empty();
        if enable_port.is_none() && !liberty_selects {
            continue;
        }

        let netlist_says = match enable_port {
            Some(port) => format!("the netlist gives it enable port {port}"),
            None => format!("the netlist gives it no {ENABLE_PORT} port"),
        };
        let netlist_at = format!("{}:{}", netlist.display(), subckt.line);
        match cell {
            None => selection.findings.push(format!(
                "{}: {netlist_says} at {netlist_at}, but the Liberty {} has no such cell",
                subckt.name,
                liberty.display()
            )),
            Some(cell) if enable_port.is_some() != liberty_selects => {
                let liberty_says = if liberty_selects {
                    format!(
                        "the Liberty calls it output-enabled ({})",
                        reasons.join(", ")
                    )
                } else {
                    "the Liberty gives it no pin with three_state or direction inout".to_string()
                };
                selection.findings.push(format!(
                    "{}: {liberty_says} at {}:{}, but {netlist_says} at {netlist_at}",
                    cell.name,
                    liberty.display(),
                    cell.line
                ));
            }
            Some(_) => {}
        }

        selection.cells.push(Selected {
            name: cell.map_or(&subckt.name, |cell| &cell.name).clone(),
            netlist_enable: enable_port.is_some(),
            liberty_three_state: liberty_selects,
            enable_pin: enable_port.cloned(),
        });
    }

    // Liberty only
    for cell in first_cells {
        if subckts
            .iter()
            .any(|subckt| same_name(&subckt.name, &cell.name))
        {
            continue;
        }
        let reasons = three_state_pins(cell);
        if reasons.is_empty() {
            continue;
        }
        selection.findings.push(format!(
            "{}: the Liberty calls it output-enabled ({}) at {}:{}, but the netlist {} has no such subcircuit",
            cell.name,
            reasons.join(", "),
            liberty.display(),
            cell.line,
            netlist.display()
        ));
        selection.cells.push(Selected {
            name: cell.name.clone(),
            netlist_enable: false,
            liberty_three_state: true,
            enable_pin: None,
        });
    }

    selection
}

fn same_name(first: &str, second: &str) -> bool {
    first.eq_ignore_ascii_case(second)
}

/// Why the Liberty calls a cell output-enabled, one entry per reason, empty when it does not.
fn three_state_pins(cell: &CellOutline) -> Vec<String> {
    let mut reasons = Vec::new();
    for pin in &cell.pins {
        if let Some(three_state) = &pin.three_state {
            reasons.push(format!(
                "pin {} has three_state \"{three_state}\"",
                pin.name
            ));
        }
        if pin
            .direction
            .as_deref()
            .is_some_and(|direction| direction.eq_ignore_ascii_case("inout"))
        {
            reasons.push(format!("pin {} is inout", pin.name));
        }
    }
    reasons
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::parse_subckts;
    use crate::liberty::read::{PinOutline, read_library};
    use crate::testing::kit_file;

    const NETLIST: &str = "nokit_select.spi";
    const LIBERTY: &str = "nokit_select.lib";

    fn subckts(text: &str) -> Vec<Subckt> {
        parse_subckts(text, Path::new(NETLIST)).unwrap()
    }

    fn pin(name: &str, direction: &str, three_state: Option<&str>) -> PinOutline {
        PinOutline {
            name: name.into(),
            line: 0,
            direction: Some(direction.into()),
            three_state: three_state.map(str::to_string),
        }
    }

    fn cell(name: &str, line: usize, pins: Vec<PinOutline>) -> CellOutline {
        CellOutline {
            name: name.into(),
            line,
            pins,
        }
    }

    fn run(netlist: &str, cells: &[CellOutline]) -> Selection {
        select_outline(
            &subckts(netlist),
            Path::new(NETLIST),
            cells,
            Path::new(LIBERTY),
        )
    }

    fn names(selection: &Selection) -> Vec<&str> {
        selection
            .cells
            .iter()
            .map(|cell| cell.name.as_str())
            .collect()
    }

    // KIT FILES

    #[test]
    fn kit_selects_six_pads_and_analog_by_liberty_alone() {
        let (netlist_text, netlist) = kit_file("libs.ref/sg13g2_io/spice/sg13g2_io.spi");
        let (liberty_text, liberty) =
            kit_file("libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib");
        let library = read_library(&liberty).unwrap();
        let selection = select(
            &parse_subckts(&netlist_text, &netlist).unwrap(),
            &netlist,
            &library,
            &liberty,
        );

        let pads = [
            "sg13g2_IOPadTriOut4mA",
            "sg13g2_IOPadTriOut16mA",
            "sg13g2_IOPadTriOut30mA",
            "sg13g2_IOPadInOut4mA",
            "sg13g2_IOPadInOut16mA",
            "sg13g2_IOPadInOut30mA",
        ];
        assert_eq!(names(&selection)[..6], pads);
        for pad in &selection.cells[..6] {
            assert!(pad.netlist_enable && pad.liberty_three_state, "{pad:?}");
            assert_eq!(pad.enable_pin.as_deref(), Some("c2p_en"));
        }
        assert_eq!(
            selection.cells[6],
            Selected {
                name: "sg13g2_IOPadAnalog".into(),
                netlist_enable: false,
                liberty_three_state: true,
                enable_pin: None,
            }
        );
        assert_eq!(
            selection.cells.len(),
            7,
            "Out pads have cell_footprint inout only"
        );

        let [finding] = selection.findings.as_slice() else {
            panic!("{:?}", selection.findings);
        };
        let line_of = |text: &str, needle: &str| {
            text.lines().position(|line| line.contains(needle)).unwrap() + 1
        };
        let liberty_at = format!(
            "{}:{}",
            liberty.display(),
            line_of(&liberty_text, "cell (sg13g2_IOPadAnalog)")
        );
        let netlist_at = format!(
            "{}:{}",
            netlist.display(),
            line_of(&netlist_text, ".subckt sg13g2_IOPadAnalog")
        );
        for part in [
            "sg13g2_IOPadAnalog",
            "pin pad is inout, pin padres is inout",
            "no c2p_en port",
            &liberty_at,
            &netlist_at,
        ] {
            assert!(finding.contains(part), "{part}: {finding}");
        }
    }

    // OWN CASES

    #[test]
    fn both_sources_agree() {
        let netlist = "\
.subckt nokit_tri vss vdd C2P C2P_EN pad
.ends
.subckt nokit_out vss vdd c2p pad
.ends
";
        let cells = [
            cell(
                "nokit_out",
                3,
                vec![pin("pad", "output", None), pin("c2p", "input", None)],
            ),
            cell("NOKIT_TRI", 9, vec![pin("pad", "output", Some("C2P_EN'"))]),
        ];
        let selection = run(netlist, &cells);
        assert!(selection.findings.is_empty(), "{:?}", selection.findings);
        assert_eq!(
            selection.cells,
            [Selected {
                name: "NOKIT_TRI".into(),
                netlist_enable: true,
                liberty_three_state: true,
                enable_pin: Some("C2P_EN".into()),
            }]
        );
    }

    #[test]
    fn disagreement_names_both_places() {
        let netlist = "\
* made-up pads
.subckt nokit_netlist_only vss vdd c2p c2p_en pad
.ends
.subckt nokit_liberty_only vss vdd pad
.ends
";
        let cells = [
            cell("nokit_netlist_only", 20, vec![pin("pad", "output", None)]),
            cell("nokit_liberty_only", 40, vec![pin("pad", "inout", None)]),
        ];
        let selection = run(netlist, &cells);
        assert_eq!(
            names(&selection),
            ["nokit_netlist_only", "nokit_liberty_only"]
        );
        assert_eq!(selection.findings.len(), 2, "{:?}", selection.findings);

        let first = &selection.findings[0];
        assert!(first.starts_with("nokit_netlist_only:"), "{first}");
        assert!(
            first.contains("no pin with three_state or direction inout"),
            "{first}"
        );
        assert!(first.contains(&format!("{LIBERTY}:20")), "{first}");
        assert!(
            first.contains(&format!("enable port c2p_en at {NETLIST}:2")),
            "{first}"
        );

        let second = &selection.findings[1];
        assert!(second.contains("(pin pad is inout)"), "{second}");
        assert!(second.contains(&format!("{LIBERTY}:40")), "{second}");
        assert!(
            second.contains(&format!("no c2p_en port at {NETLIST}:4")),
            "{second}"
        );
    }

    #[test]
    fn cell_in_one_source_only() {
        let netlist = "\
.subckt nokit_spice_tri vss vdd c2p c2p_en pad
.ends
.subckt nokit_spice_plain vss vdd pad
.ends
";
        let cells = [
            cell(
                "nokit_lib_tri",
                7,
                vec![pin("pad", "output", Some("c2p_en"))],
            ),
            cell("nokit_lib_plain", 12, vec![pin("pad", "output", None)]),
        ];
        let selection = run(netlist, &cells);
        assert_eq!(names(&selection), ["nokit_spice_tri", "nokit_lib_tri"]);
        assert!(!selection.cells[1].netlist_enable);

        let [spice, lib] = selection.findings.as_slice() else {
            panic!("{:?}", selection.findings);
        };
        assert!(spice.contains(&format!("{NETLIST}:1")), "{spice}");
        assert!(
            spice.contains(&format!("the Liberty {LIBERTY} has no such cell")),
            "{spice}"
        );
        assert!(lib.contains("pin pad has three_state \"c2p_en\""), "{lib}");
        assert!(lib.contains(&format!("{LIBERTY}:7")), "{lib}");
        assert!(
            lib.contains(&format!("the netlist {NETLIST} has no such subcircuit")),
            "{lib}"
        );
    }

    #[test]
    fn repeated_liberty_cell_is_a_finding() {
        let netlist = ".subckt nokit_tri vss vdd c2p c2p_en pad\n.ends\n";
        let cells = [
            cell("nokit_tri", 5, vec![pin("pad", "output", Some("c2p_en'"))]),
            cell("nokit_tri", 30, vec![pin("pad", "output", None)]),
        ];
        let selection = run(netlist, &cells);
        assert_eq!(names(&selection), ["nokit_tri"]);
        let [finding] = selection.findings.as_slice() else {
            panic!("{:?}", selection.findings);
        };
        assert!(
            finding.contains(&format!("{LIBERTY}:30 (first at line 5)")),
            "{finding}"
        );
    }
}
