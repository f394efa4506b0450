pub mod read;
pub mod write;

use crate::table::Table;

/// Library-level attributes copied from the kit header of a corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Header {
    pub name: String,
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub leakage_power_unit: String,
    pub pulling_resistance_unit: String,
    /// (value, unit) as in `capacitive_load_unit (1,pf)`
    pub capacitive_load_unit: (f64, String),
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub nom_process: f64,
    pub nom_temperature: f64,
    pub nom_voltage: f64,
    pub operating_conditions: OperatingConditions,
    /// in file order, for example ("vdd", 1.2), ("iovdd", 3.3)
    pub voltage_map: Vec<(String, f64)>,
    pub input_voltage: Vec<VoltageGroup>,
    pub output_voltage: Vec<VoltageGroup>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct OperatingConditions {
    pub name: String,
    pub process: f64,
    pub temperature: f64,
    pub voltage: f64,
}

/// An `input_voltage` (vil, vih, vimin, vimax) or `output_voltage` (vol, voh, vomin, vomax) group.
#[derive(Clone, Debug, PartialEq)]
pub struct VoltageGroup {
    pub name: String,
    pub low: f64,
    pub high: f64,
    pub min: f64,
    pub max: f64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum TimingType {
    Combinational,
    ThreeStateEnable,
    ThreeStateDisable,
    /// a flip-flop's clock to output arc, read from the standard cells for a timed path
    RisingEdge,
}

impl TimingType {
    pub fn liberty_name(self) -> &'static str {
        match self {
            TimingType::Combinational => "combinational",
            TimingType::ThreeStateEnable => "three_state_enable",
            TimingType::ThreeStateDisable => "three_state_disable",
            TimingType::RisingEdge => "rising_edge",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum TimingSense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

/// One `timing ()` group of an output pin.
#[derive(Clone, Debug, PartialEq)]
pub struct Arc {
    pub related_pin: String,
    pub timing_type: TimingType,
    pub timing_sense: TimingSense,
    pub cell_rise: Option<Table>,
    pub cell_fall: Option<Table>,
    pub rise_transition: Option<Table>,
    pub fall_transition: Option<Table>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub function: Option<String>,
    pub three_state: Option<String>,
    pub is_pad: bool,
    pub drive_current: Option<f64>,
    pub related_power_pin: String,
    pub related_ground_pin: String,
    /// name of the input_voltage group (inputs) or output_voltage group (outputs)
    pub voltage_group: Option<String>,
    /// (rise, fall) in the library capacitance unit
    pub capacitance: Option<(f64, f64)>,
    pub max_transition: Option<f64>,
    pub max_capacitance: Option<f64>,
    pub arcs: Vec<Arc>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PgPin {
    pub name: String,
    pub pg_type: String,
    pub voltage_name: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    /// a pad of the kit's IO ring, written as pad_cell, dont_touch and dont_use
    pub pad_cell: bool,
    pub pg_pins: Vec<PgPin>,
    pub pins: Vec<Pin>,
    pub leakage: Vec<Leakage>,
}

/// One `leakage_power` group: the static power in one input state.
#[derive(Clone, Debug, PartialEq)]
pub struct Leakage {
    pub when: String,
    /// in the library's leakage_power_unit
    pub value: f64,
}

impl Cell {
    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|pin| pin.name == name)
    }
}

impl Arc {
    /// A table by its Liberty name (cell_rise, cell_fall, rise_transition, fall_transition).
    pub fn table(&self, name: &str) -> Option<&Table> {
        match name {
            "cell_rise" => self.cell_rise.as_ref(),
            "cell_fall" => self.cell_fall.as_ref(),
            "rise_transition" => self.rise_transition.as_ref(),
            "fall_transition" => self.fall_transition.as_ref(),
            _ => None,
        }
    }
}

impl Pin {
    /// A pin on the core supply (vdd, vss) with no function, capacitance, limit or arc.
    pub fn core(name: &str, direction: Direction) -> Pin {
        Pin {
            name: name.into(),
            direction,
            function: None,
            three_state: None,
            is_pad: false,
            drive_current: None,
            related_power_pin: "vdd".into(),
            related_ground_pin: "vss".into(),
            voltage_group: None,
            capacitance: None,
            max_transition: None,
            max_capacitance: None,
            arcs: Vec::new(),
        }
    }

    pub fn arc(&self, related_pin: &str, timing_type: TimingType) -> Option<&Arc> {
        self.arcs
            .iter()
            .find(|arc| arc.related_pin == related_pin && arc.timing_type == timing_type)
    }
}

/// What `write` needs besides the cells: the header and the comment that names generator and run.

/// Where the supplies and conditions of one header differ from another's: the voltage_map entries,
/// the operating conditions and the nominal values. Names are not compared.
pub fn header_differences(ours: &Header, kit: &Header) -> Vec<String> {
    let mut differences = Vec::new();
    let mut our_map = ours.voltage_map.clone();
    let mut kit_map = kit.voltage_map.clone();
    our_map.sort_by(|first, second| first.0.cmp(&second.0));
    kit_map.sort_by(|first, second| first.0.cmp(&second.0));
    if our_map != kit_map {
        differences.push(format!("voltage_map {our_map:?} against {kit_map:?}"));
    }
    for (name, our_value, kit_value) in [
        ("operating_conditions process", ours.operating_conditions.process, kit.operating_conditions.process),
        ("operating_conditions temperature", ours.operating_conditions.temperature, kit.operating_conditions.temperature),
        ("operating_conditions voltage", ours.operating_conditions.voltage, kit.operating_conditions.voltage),
        ("nom_process", ours.nom_process, kit.nom_process),
        ("nom_temperature", ours.nom_temperature, kit.nom_temperature),
        ("nom_voltage", ours.nom_voltage, kit.nom_voltage),
    ] {
        if our_value != kit_value {
            differences.push(format!("{name} {our_value} against {kit_value}"));
        }
    }
    differences
}

#[derive(Clone, Debug)]
pub struct Library {
    pub header: Header,
    pub comment: String,
    pub cells: Vec<Cell>,
}
