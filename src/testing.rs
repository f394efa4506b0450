use crate::conditions::{Conditions, Thresholds};
use crate::liberty::{Direction, Pin};
use std::fs;
use std::path::{Path, PathBuf};

/// A file of the kit, by its path below ihp-sg13g2, with its text.
pub fn kit_file(relative: &str) -> (String, PathBuf) {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder that holds ihp-sg13g2");
    let path = PathBuf::from(root).join("ihp-sg13g2").join(relative);
    let text = fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    (text, path)
}

/// One of our own test inputs below tests/cases, with its text.
pub fn case(relative: &str) -> (String, PathBuf) {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(relative);
    let text = fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    (text, path)
}

/// The kit's thresholds: 50% delays, 10% to 90% slews, derate 1.
pub fn thresholds() -> Thresholds {
    Thresholds {
        input_rise: 0.5,
        input_fall: 0.5,
        output_rise: 0.5,
        output_fall: 0.5,
        slew_lower_rise: 0.1,
        slew_upper_rise: 0.9,
        slew_lower_fall: 0.1,
        slew_upper_fall: 0.9,
        slew_derate: 1.0,
    }
}

/// Conditions of the typical corner with the kit's thresholds, for tests that need no kit header.
pub fn conditions() -> Conditions {
    Conditions {
        corner: "test".into(),
        mos: "mos_tt".into(),
        res: "res_typ".into(),
        vdd: 1.2,
        iovdd: 3.3,
        temperature: 25.0,
        thresholds: thresholds(),
        time_step: None,
    }
}

/// A 5 by 5 table (ns) whose entries all differ, rising along both axes, for the fill's tests.
pub const FIVE_BY_FIVE: [[f64; 5]; 5] = [
    [0.10, 0.14, 0.20, 0.30, 0.50],
    [0.15, 0.20, 0.27, 0.38, 0.60],
    [0.25, 0.31, 0.40, 0.52, 0.80],
    [0.32, 0.39, 0.49, 0.63, 0.95],
    [0.40, 0.48, 0.60, 0.75, 1.10],
];

/// A core-side output pin with no arcs and no limits, for tests that build a cell by hand.
pub fn output_pin(name: &str, function: Option<&str>) -> Pin {
    Pin { function: function.map(str::to_string), ..Pin::core(name, Direction::Output) }
}

/// A pad cell with one c2p to pad arc, its cell_rise table and one table for the other three.
pub fn data_arc_cell(cell_rise: crate::table::Table, others: crate::table::Table) -> crate::liberty::Cell {
    use crate::liberty::{Arc, TimingSense, TimingType};
    let mut pin = output_pin("pad", Some("c2p"));
    pin.arcs.push(Arc {
        related_pin: "c2p".into(),
        timing_type: TimingType::Combinational,
        timing_sense: TimingSense::PositiveUnate,
        cell_rise: Some(cell_rise),
        cell_fall: Some(others.clone()),
        rise_transition: Some(others.clone()),
        fall_transition: Some(others),
    });
    crate::liberty::Cell { name: "nokit_pad".into(), area: 1.0, pad_cell: true, pg_pins: Vec::new(), pins: vec![pin], leakage: Vec::new() }
}
