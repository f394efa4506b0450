use std::fmt::{self, Write as _};

use anyhow::{Context as _, Result, bail};

use crate::liberty::{Arc, Cell, Direction, Header, Library, Pin, TimingSense, TimingType};
use crate::table::Table;

/// Liberty text of the whole library, laid out as the kit's sg13g2_io files are.
/// Run `check` first, because a non-finite number panics here rather than reach the file.
pub fn write(lib: &Library) -> String {
    let mut text = String::new();
    write_library(&mut text, lib).expect("formatting into a String does not fail");
    text
}

fn write_library(text: &mut String, lib: &Library) -> fmt::Result {
    let templates = Templates::collect(lib);

    writeln!(text, "/*")?;
    for line in lib.comment.lines() {
        // a stray terminator would end the comment early
        writeln!(text, " {}", line.replace("*/", "* /").trim_end())?;
    }
    writeln!(text, "*/\n")?;

    writeln!(text, "library ({}) {{", lib.header.name)?;
    write_header(text, &lib.header)?;
    templates.write(text)?;
    for cell in &lib.cells {
        write_cell(text, cell, &templates)?;
    }
    writeln!(text, "}}")
}

/// Fails on anything `write` cannot put into a valid Liberty file, naming where it sits.
pub fn check(lib: &Library) -> Result<()> {
    let header = &lib.header;
    let conditions = &header.operating_conditions;
    let scalars = threshold_attributes(header).into_iter().chain([
        ("capacitive_load_unit", header.capacitive_load_unit.0),
        ("operating_conditions process", conditions.process),
        ("operating_conditions temperature", conditions.temperature),
        ("operating_conditions voltage", conditions.voltage),
    ]);
    for (name, value) in scalars {
        finite(value).with_context(|| format!("library {} {name}", header.name))?;
    }
    for (name, voltage) in &header.voltage_map {
        finite(*voltage).with_context(|| format!("voltage_map {name}"))?;
    }
    for group in header.input_voltage.iter().chain(&header.output_voltage) {
        for value in [group.low, group.high, group.min, group.max] {
            finite(value).with_context(|| format!("voltage group {}", group.name))?;
        }
    }

    for cell in &lib.cells {
        check_cell(cell, header).with_context(|| format!("cell {}", cell.name))?;
    }
    Ok(())
}

fn check_cell(cell: &Cell, header: &Header) -> Result<()> {
    finite(cell.area).context("area")?;
    for leakage in &cell.leakage {
        finite(leakage.value).with_context(|| format!("leakage_power when {}", leakage.when))?;
    }
    for pin in &cell.pins {
        for supply in [&pin.related_power_pin, &pin.related_ground_pin] {
            if !cell.pg_pins.iter().any(|pg_pin| &pg_pin.name == supply) {
                bail!("pin {}: {supply} is not a pg_pin of the cell", pin.name);
            }
        }
        if let Some(group) = &pin.voltage_group {
            let input = header
                .input_voltage
                .iter()
                .any(|known| &known.name == group);
            let output = header
                .output_voltage
                .iter()
                .any(|known| &known.name == group);
            let found = match pin.direction {
                Direction::Input => input,
                Direction::Output => output,
                Direction::Inout => input && output,
            };
            if !found {
                bail!(
                    "pin {}: voltage group {group} is not in the library",
                    pin.name
                );
            }
        }

        let numbers = [pin.drive_current, pin.max_transition, pin.max_capacitance]
            .into_iter()
            .flatten()
            .chain(
                pin.capacitance
                    .into_iter()
                    .flat_map(|(rise, fall)| [rise, fall]),
            );
        for value in numbers {
            finite(value).with_context(|| format!("pin {}", pin.name))?;
        }

        for arc in &pin.arcs {
            let place = || {
                format!(
                    "pin {} arc from {} ({})",
                    pin.name,
                    arc.related_pin,
                    timing_type(arc.timing_type)
                )
            };
            if cell.pin(&arc.related_pin).is_none() {
                bail!("{}: related pin is not a pin of the cell", place());
            }
            let tables = tables(arc);
            if tables.is_empty() {
                bail!("{}: no table", place());
            }

            // OpenSTA warns about a delay table without its transition table
            let pairs = [
                (
                    "cell_rise",
                    &arc.cell_rise,
                    "rise_transition",
                    &arc.rise_transition,
                ),
                (
                    "cell_fall",
                    &arc.cell_fall,
                    "fall_transition",
                    &arc.fall_transition,
                ),
            ];
            for (delay, delay_table, transition, transition_table) in pairs {
                match (delay_table.is_some(), transition_table.is_some()) {
                    (true, false) => bail!("{}: {delay} without {transition}", place()),
                    (false, true) => bail!("{}: {transition} without {delay}", place()),
                    _ => {}
                }
            }
            for (name, table) in tables {
                table
                    .validate()
                    .with_context(|| format!("{} {name}", place()))?;
            }
        }
    }
    Ok(())
}

fn finite(value: f64) -> Result<()> {
    if !value.is_finite() {
        bail!("value is {value}");
    }
    Ok(())
}

// HEADER

fn write_header(text: &mut String, header: &Header) -> fmt::Result {
    let (load_scale, load_unit) = &header.capacitive_load_unit;
    writeln!(text, "  delay_model : table_lookup;")?;
    writeln!(
        text,
        "  capacitive_load_unit ({},{load_unit});",
        number(*load_scale)
    )?;
    writeln!(text, "  current_unit : \"{}\";", header.current_unit)?;
    writeln!(
        text,
        "  leakage_power_unit : \"{}\";",
        header.leakage_power_unit
    )?;
    writeln!(
        text,
        "  pulling_resistance_unit : \"{}\";",
        header.pulling_resistance_unit
    )?;
    writeln!(text, "  time_unit : \"{}\";", header.time_unit)?;
    writeln!(text, "  voltage_unit : \"{}\";", header.voltage_unit)?;
    for (name, voltage) in &header.voltage_map {
        writeln!(text, "  voltage_map ({name}, {});", number(*voltage))?;
    }

    for (name, value) in threshold_attributes(header) {
        writeln!(text, "  {name} : {};", number(value))?;
    }

    let conditions = &header.operating_conditions;
    writeln!(text, "  operating_conditions ({}) {{", conditions.name)?;
    writeln!(text, "    process : {};", number(conditions.process))?;
    writeln!(
        text,
        "    temperature : {};",
        number(conditions.temperature)
    )?;
    writeln!(text, "    voltage : {};", number(conditions.voltage))?;
    writeln!(text, "  }}")?;

    for group in &header.input_voltage {
        writeln!(text, "  input_voltage ({}) {{", group.name)?;
        writeln!(text, "    vih : {};", number(group.high))?;
        writeln!(text, "    vil : {};", number(group.low))?;
        writeln!(text, "    vimax : {};", number(group.max))?;
        writeln!(text, "    vimin : {};", number(group.min))?;
        writeln!(text, "  }}")?;
    }
    for group in &header.output_voltage {
        writeln!(text, "  output_voltage ({}) {{", group.name)?;
        writeln!(text, "    voh : {};", number(group.high))?;
        writeln!(text, "    vol : {};", number(group.low))?;
        writeln!(text, "    vomax : {};", number(group.max))?;
        writeln!(text, "    vomin : {};", number(group.min))?;
        writeln!(text, "  }}")?;
    }
    writeln!(
        text,
        "  default_operating_conditions : {};",
        conditions.name
    )
}

/// Thresholds and nominal conditions in the kit's order.
fn threshold_attributes(header: &Header) -> [(&'static str, f64); 12] {
    [
        ("input_threshold_pct_fall", header.input_threshold_pct_fall),
        ("input_threshold_pct_rise", header.input_threshold_pct_rise),
        ("nom_process", header.nom_process),
        ("nom_temperature", header.nom_temperature),
        ("nom_voltage", header.nom_voltage),
        (
            "output_threshold_pct_fall",
            header.output_threshold_pct_fall,
        ),
        (
            "output_threshold_pct_rise",
            header.output_threshold_pct_rise,
        ),
        ("slew_derate_from_library", header.slew_derate_from_library),
        (
            "slew_lower_threshold_pct_fall",
            header.slew_lower_threshold_pct_fall,
        ),
        (
            "slew_lower_threshold_pct_rise",
            header.slew_lower_threshold_pct_rise,
        ),
        (
            "slew_upper_threshold_pct_fall",
            header.slew_upper_threshold_pct_fall,
        ),
        (
            "slew_upper_threshold_pct_rise",
            header.slew_upper_threshold_pct_rise,
        ),
    ]
}

// TEMPLATES

/// One `lu_table_template` per distinct pair of written indices, in order of first use.
struct Templates {
    entries: Vec<Template>,
}

struct Template {
    name: String,
    size: (usize, usize),
    index_1: String,
    index_2: String,
}

impl Templates {
    fn collect(lib: &Library) -> Self {
        let mut entries: Vec<Template> = Vec::new();
        let all_tables = lib
            .cells
            .iter()
            .flat_map(|cell| &cell.pins)
            .flat_map(|pin| &pin.arcs)
            .flat_map(|arc| tables(arc).into_iter().map(|(_, table)| table));

        for table in all_tables {
            let index_1 = list(&table.index_1);
            let index_2 = list(&table.index_2);
            if entries
                .iter()
                .any(|entry| entry.index_1 == index_1 && entry.index_2 == index_2)
            {
                continue;
            }

            // a second grid of the same size gets a numbered name
            let size = (table.index_1.len(), table.index_2.len());
            let base = format!("delay_template_{}x{}", size.0, size.1);
            let name = match entries.iter().filter(|entry| entry.size == size).count() {
                0 => base,
                count => format!("{base}_{}", count + 1),
            };
            entries.push(Template {
                name,
                size,
                index_1,
                index_2,
            });
        }
        Self { entries }
    }

    fn name(&self, table: &Table) -> &str {
        let index_1 = list(&table.index_1);
        let index_2 = list(&table.index_2);
        self.entries
            .iter()
            .find(|entry| entry.index_1 == index_1 && entry.index_2 == index_2)
            .map(|entry| entry.name.as_str())
            .expect("every written table has a template")
    }

    fn write(&self, text: &mut String) -> fmt::Result {
        for entry in &self.entries {
            writeln!(text, "  lu_table_template ({}) {{", entry.name)?;
            writeln!(text, "    variable_1 : input_net_transition;")?;
            writeln!(text, "    variable_2 : total_output_net_capacitance;")?;
            writeln!(text, "    index_1 (\"{}\");", entry.index_1)?;
            writeln!(text, "    index_2 (\"{}\");", entry.index_2)?;
            writeln!(text, "  }}")?;
        }
        Ok(())
    }
}

// CELLS

fn write_cell(text: &mut String, cell: &Cell, templates: &Templates) -> fmt::Result {
    writeln!(text, "  cell ({}) {{", cell.name)?;
    if cell.pad_cell {
        writeln!(text, "    pad_cell : true;")?;
    }
    writeln!(text, "    area : {};", number(cell.area))?;
    if cell.pad_cell {
        writeln!(text, "    dont_touch : true;")?;
        writeln!(text, "    dont_use : true;")?;
    }
    for pg_pin in &cell.pg_pins {
        writeln!(text, "    pg_pin ({}) {{", pg_pin.name)?;
        writeln!(text, "      pg_type : {};", pg_pin.pg_type)?;
        writeln!(text, "      voltage_name : \"{}\";", pg_pin.voltage_name)?;
        writeln!(text, "    }}")?;
    }
    for leakage in &cell.leakage {
        writeln!(text, "    leakage_power () {{")?;
        writeln!(text, "      when : \"{}\";", leakage.when)?;
        writeln!(text, "      value : {};", number(leakage.value))?;
        writeln!(text, "    }}")?;
    }
    for pin in &cell.pins {
        write_pin(text, pin, templates)?;
    }
    writeln!(text, "  }}")
}

fn write_pin(text: &mut String, pin: &Pin, templates: &Templates) -> fmt::Result {
    let direction = match pin.direction {
        Direction::Input => "input",
        Direction::Output => "output",
        Direction::Inout => "inout",
    };
    writeln!(text, "    pin ({}) {{", pin.name)?;
    writeln!(text, "      direction : \"{direction}\";")?;
    if pin.is_pad {
        writeln!(text, "      is_pad : true;")?;
    }
    if let Some(function) = &pin.function {
        writeln!(text, "      function : \"{function}\";")?;
    }
    if let Some(three_state) = &pin.three_state {
        writeln!(text, "      three_state : \"{three_state}\";")?;
    }
    if let Some(current) = pin.drive_current {
        writeln!(text, "      drive_current : {};", number(current))?;
    }
    if let Some(group) = &pin.voltage_group {
        if pin.direction != Direction::Input {
            writeln!(text, "      output_voltage : \"{group}\";")?;
        }
        if pin.direction != Direction::Output {
            writeln!(text, "      input_voltage : \"{group}\";")?;
        }
    }
    writeln!(text, "      related_power_pin : {};", pin.related_power_pin)?;
    writeln!(
        text,
        "      related_ground_pin : {};",
        pin.related_ground_pin
    )?;
    if let Some((rise, fall)) = pin.capacitance {
        writeln!(text, "      capacitance : {};", number((rise + fall) / 2.0))?;
        writeln!(text, "      rise_capacitance : {};", number(rise))?;
        writeln!(text, "      fall_capacitance : {};", number(fall))?;
    }
    if let Some(transition) = pin.max_transition {
        writeln!(text, "      max_transition : {};", number(transition))?;
    }
    if let Some(capacitance) = pin.max_capacitance {
        writeln!(text, "      max_capacitance : {};", number(capacitance))?;
    }

    for arc in &pin.arcs {
        writeln!(text, "      timing () {{")?;
        writeln!(text, "        related_pin : \"{}\";", arc.related_pin)?;
        writeln!(
            text,
            "        timing_sense : {};",
            timing_sense(arc.timing_sense)
        )?;
        writeln!(
            text,
            "        timing_type : {};",
            timing_type(arc.timing_type)
        )?;
        for (name, table) in tables(arc) {
            write_table(text, name, table, templates.name(table))?;
        }
        writeln!(text, "      }}")?;
    }
    writeln!(text, "    }}")
}

fn write_table(text: &mut String, name: &str, table: &Table, template: &str) -> fmt::Result {
    writeln!(text, "        {name} ({template}) {{")?;
    writeln!(text, "          index_1 (\"{}\");", list(&table.index_1))?;
    writeln!(text, "          index_2 (\"{}\");", list(&table.index_2))?;
    writeln!(text, "          values ( \\")?;
    for (row, values) in table.values.iter().enumerate() {
        let separator = if row + 1 < table.values.len() {
            ","
        } else {
            ""
        };
        writeln!(text, "            \"{}\"{separator} \\", list(values))?;
    }
    writeln!(text, "          );")?;
    writeln!(text, "        }}")
}

/// Tables of an arc in the kit's order, leaving out those the arc does not hold.
fn tables(arc: &Arc) -> Vec<(&'static str, &Table)> {
    [
        ("cell_rise", &arc.cell_rise),
        ("rise_transition", &arc.rise_transition),
        ("cell_fall", &arc.cell_fall),
        ("fall_transition", &arc.fall_transition),
    ]
    .into_iter()
    .filter_map(|(name, table)| table.as_ref().map(|table| (name, table)))
    .collect()
}

fn timing_sense(sense: TimingSense) -> &'static str {
    match sense {
        TimingSense::PositiveUnate => "positive_unate",
        TimingSense::NegativeUnate => "negative_unate",
        TimingSense::NonUnate => "non_unate",
    }
}

fn timing_type(kind: TimingType) -> &'static str {
    kind.liberty_name()
}

// NUMBERS

fn list(values: &[f64]) -> String {
    values
        .iter()
        .map(|value| number(*value))
        .collect::<Vec<_>>()
        .join(", ")
}

/// Six significant digits in the style of C's `%g`, which is what the kit's files hold.
fn number(value: f64) -> String {
    assert!(
        value.is_finite(),
        "non-finite number {value} on its way into a Liberty file"
    );
    if value == 0.0 {
        return "0".to_string();
    }

    let scientific = format!("{value:.5e}");
    let (mantissa, exponent) = scientific.split_once('e').expect("Rust exponent format");
    let exponent: i32 = exponent.parse().expect("Rust exponent format");
    if (-4..6).contains(&exponent) {
        let decimals = (5 - exponent) as usize;
        trim_zeros(&format!("{value:.decimals$}")).to_string()
    } else {
        let sign = if exponent < 0 { '-' } else { '+' };
        format!("{}e{sign}{:02}", trim_zeros(mantissa), exponent.abs())
    }
}

/// A value as a Liberty file of ours holds it, so that an index computed here equals the one read back.
pub fn as_written(value: f64) -> f64 {
    number(value).parse().expect("a Liberty number reads back")
}

fn trim_zeros(text: &str) -> &str {
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.')
    } else {
        text
    }
}

#[cfg(test)]
mod tests {
    use std::path::{Path, PathBuf};
    use std::process::Command;

    use super::*;
    use crate::liberty::{OperatingConditions, PgPin, VoltageGroup};

    const CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/liberty");

    // SAMPLE LIBRARY

    fn six_digits(value: f64) -> f64 {
        format!("{value:.5e}").parse().unwrap()
    }

    /// Entries differ in every table and every position, so a swap anywhere shows.
    fn table(index_1: &[f64], index_2: &[f64], serial: usize) -> Table {
        let values = (0..index_1.len())
            .map(|row| {
                (0..index_2.len())
                    .map(|column| {
                        let (row, column, serial) = (row as f64, column as f64, serial as f64);
                        six_digits(
                            0.05 + 0.31 * row
                                + 0.047 * column
                                + 0.0013 * serial
                                + 0.0001 * row * column,
                        )
                    })
                    .collect()
            })
            .collect();
        Table {
            index_1: index_1.to_vec(),
            index_2: index_2.to_vec(),
            values,
        }
    }

    const SLEWS: [f64; 3] = [0.02, 0.1, 0.17];
    const PAD_LOADS: [f64; 4] = [1.0, 2.0, 3.0, 4.0];
    const CORE_LOADS: [f64; 4] = [0.005, 0.01, 0.02, 0.05];

    fn arc(
        related_pin: &str,
        timing_type: TimingType,
        timing_sense: TimingSense,
        loads: &[f64],
        serial: usize,
    ) -> Arc {
        Arc {
            related_pin: related_pin.to_string(),
            timing_type,
            timing_sense,
            cell_rise: Some(table(&SLEWS, loads, serial)),
            cell_fall: Some(table(&SLEWS, loads, serial + 1)),
            rise_transition: Some(table(&SLEWS, loads, serial + 2)),
            fall_transition: Some(table(&SLEWS, loads, serial + 3)),
        }
    }

    fn core_input(name: &str, capacitance: (f64, f64)) -> Pin {
        Pin {
            name: name.to_string(),
            direction: Direction::Input,
            function: None,
            three_state: None,
            is_pad: false,
            drive_current: None,
            related_power_pin: "vdd".to_string(),
            related_ground_pin: "vss".to_string(),
            voltage_group: Some("core".to_string()),
            capacitance: Some(capacitance),
            max_transition: Some(2.5),
            max_capacitance: None,
            arcs: Vec::new(),
        }
    }

    fn pad_pin(direction: Direction, serial: usize) -> Pin {
        Pin {
            name: "pad".to_string(),
            direction,
            function: Some("c2p".to_string()),
            three_state: Some("c2p_en'".to_string()),
            is_pad: true,
            drive_current: Some(16.0),
            related_power_pin: "iovdd".to_string(),
            related_ground_pin: "iovss".to_string(),
            voltage_group: Some("pad".to_string()),
            capacitance: Some((0.251, 0.2475)),
            max_capacitance: Some(4.0),
            max_transition: None,
            arcs: vec![
                arc(
                    "c2p",
                    TimingType::Combinational,
                    TimingSense::PositiveUnate,
                    &PAD_LOADS,
                    serial,
                ),
                arc(
                    "c2p_en",
                    TimingType::ThreeStateDisable,
                    TimingSense::NegativeUnate,
                    &PAD_LOADS,
                    serial + 4,
                ),
                arc(
                    "c2p_en",
                    TimingType::ThreeStateEnable,
                    TimingSense::PositiveUnate,
                    &PAD_LOADS,
                    serial + 8,
                ),
            ],
        }
    }

    fn pg_pins() -> Vec<PgPin> {
        [
            ("iovdd", "primary_power"),
            ("iovss", "primary_ground"),
            ("vdd", "primary_power"),
            ("vss", "primary_ground"),
        ]
        .into_iter()
        .map(|(name, pg_type)| PgPin {
            name: name.to_string(),
            pg_type: pg_type.to_string(),
            voltage_name: name.to_string(),
        })
        .collect()
    }

    fn voltage_group(name: &str, high: f64) -> VoltageGroup {
        VoltageGroup {
            name: name.to_string(),
            low: 0.0,
            high,
            min: -0.1,
            max: high + 0.1,
        }
    }

    /// Made-up numbers for the writer tests, none from a run or from the kit.
    fn sample() -> Library {
        let header = Header {
            name: "ecpadwear_test_typ".to_string(),
            time_unit: "1ns".to_string(),
            voltage_unit: "1V".to_string(),
            current_unit: "1uA".to_string(),
            leakage_power_unit: "1pW".to_string(),
            pulling_resistance_unit: "1kohm".to_string(),
            capacitive_load_unit: (1.0, "pf".to_string()),
            input_threshold_pct_rise: 50.0,
            input_threshold_pct_fall: 49.0,
            output_threshold_pct_rise: 51.0,
            output_threshold_pct_fall: 48.0,
            slew_lower_threshold_pct_rise: 10.0,
            slew_lower_threshold_pct_fall: 11.0,
            slew_upper_threshold_pct_rise: 90.0,
            slew_upper_threshold_pct_fall: 89.0,
            slew_derate_from_library: 1.0,
            nom_process: 1.0,
            nom_temperature: 25.0,
            nom_voltage: 1.2,
            operating_conditions: OperatingConditions {
                name: "ecpadwear_test_typ".to_string(),
                process: 1.0,
                temperature: 25.0,
                voltage: 1.2,
            },
            voltage_map: vec![
                ("vdd".to_string(), 1.2),
                ("iovdd".to_string(), 3.3),
                ("iovss".to_string(), 0.0),
                ("vss".to_string(), 0.0),
            ],
            input_voltage: vec![voltage_group("pad", 3.3), voltage_group("core", 1.2)],
            output_voltage: vec![voltage_group("pad", 3.3), voltage_group("core", 1.2)],
        };

        let tri_out = Cell {
            name: "sg13g2_IOPadTriOut16mA".to_string(),
            area: 14400.0,
            pad_cell: true,
            pg_pins: pg_pins(),
            pins: vec![
                pad_pin(Direction::Output, 0),
                core_input("c2p", (0.0271, 0.0263)),
                core_input("c2p_en", (0.0258, 0.0262)),
            ],
            leakage: Vec::new(),
        };

        let mut p2c = core_input("p2c", (0.0, 0.0));
        p2c.direction = Direction::Output;
        p2c.function = Some("pad".to_string());
        p2c.capacitance = None;
        p2c.max_transition = None;
        p2c.max_capacitance = Some(0.5);
        p2c.arcs = vec![arc(
            "pad",
            TimingType::Combinational,
            TimingSense::PositiveUnate,
            &CORE_LOADS,
            40,
        )];
        let in_out = Cell {
            name: "sg13g2_IOPadInOut16mA".to_string(),
            area: 14400.0,
            pad_cell: true,
            pg_pins: pg_pins(),
            pins: vec![
                pad_pin(Direction::Inout, 20),
                core_input("c2p", (0.0272, 0.0264)),
                core_input("c2p_en", (0.0259, 0.0257)),
                p2c,
            ],
            leakage: Vec::new(),
        };

        Library {
            header,
            comment:
                "Test library written by the ecpadwear writer tests.\nEvery number is made up."
                    .to_string(),
            cells: vec![tri_out, in_out],
        }
    }

    fn scratch(name: &str) -> PathBuf {
        let folder =
            Path::new("/tmp").join(format!("ecpadwear-write-{}-{name}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    // NUMBERS

    #[test]
    fn numbers_have_six_significant_digits() {
        let cases = [
            (0.0, "0"),
            (-0.0, "0"),
            (14400.0, "14400"),
            (1.2, "1.2"),
            (0.1 + 0.2, "0.3"),
            (-2.5, "-2.5"),
            (0.0274344123, "0.0274344"),
            (123456.7, "123457"),
            (999999.6, "1e+06"),
            (1270080.0, "1.27008e+06"),
            (0.0001, "0.0001"),
            (0.0000123456789, "1.23457e-05"),
            (4.2141249, "4.21412"),
        ];
        for (value, expected) in cases {
            assert_eq!(number(value), expected, "{value}");
        }
    }

    #[test]
    #[should_panic(expected = "non-finite number")]
    fn non_finite_number_panics() {
        number(f64::NAN);
    }

    // LAYOUT

    #[test]
    fn matches_the_stored_case() {
        let expected = std::fs::read_to_string(Path::new(CASES).join("pad_sample.lib")).unwrap();
        assert_eq!(write(&sample()), expected);
    }

    #[test]
    fn one_template_per_index_pair() {
        let text = write(&sample());
        let templates: Vec<&str> = text
            .lines()
            .filter(|line| line.contains("lu_table_template"))
            .collect();
        assert_eq!(
            templates,
            [
                "  lu_table_template (delay_template_3x4) {",
                "  lu_table_template (delay_template_3x4_2) {"
            ]
        );
        assert_eq!(text.matches("(delay_template_3x4_2) {").count(), 1 + 4);
        assert_eq!(
            text.matches("(delay_template_3x4) {").count(),
            1 + 2 * 3 * 4
        );
    }

    #[test]
    fn absent_tables_are_not_written() {
        let mut lib = sample();
        lib.cells.truncate(1);
        let disable = &mut lib.cells[0].pins[0].arcs[1];
        (disable.rise_transition, disable.cell_fall) = (None, None);
        let text = write(&lib);
        assert_eq!(text.matches("cell_rise (").count(), 3);
        assert_eq!(text.matches("rise_transition (").count(), 2);
        assert_eq!(text.matches("cell_fall (").count(), 2);
        assert_eq!(text.matches("fall_transition (").count(), 3);

        let mut bare = sample();
        bare.cells
            .iter_mut()
            .flat_map(|cell| &mut cell.pins)
            .for_each(|pin| pin.arcs.clear());
        let text = write(&bare);
        assert!(
            !text.contains("lu_table_template") && !text.contains("values"),
            "{text}"
        );
    }

    #[test]
    fn comment_cannot_close_early() {
        let mut lib = sample();
        lib.comment = "run 7 */ library (x) {".to_string();
        let text = write(&lib);
        assert!(
            text.starts_with("/*\n run 7 * / library (x) {\n*/\n"),
            "{text}"
        );
    }

    // CHECK

    #[test]
    fn check_names_the_broken_place() {
        check(&sample()).unwrap();

        let mut lib = sample();
        lib.cells[0].pins[0].arcs[2]
            .rise_transition
            .as_mut()
            .unwrap()
            .values[1]
            .pop();
        let error = format!("{:#}", check(&lib).unwrap_err());
        assert!(
            error.contains(
                "cell sg13g2_IOPadTriOut16mA: pin pad arc from c2p_en (three_state_enable) rise_transition: table row 1"
            ),
            "{error}"
        );

        let mut lib = sample();
        lib.cells[1].pins[3].arcs[0].related_pin = "nopin".to_string();
        assert!(format!("{:#}", check(&lib).unwrap_err()).contains("related pin is not a pin"));

        let mut lib = sample();
        lib.cells[0].pins[1].capacitance = Some((0.02, f64::NAN));
        assert!(format!("{:#}", check(&lib).unwrap_err()).contains("pin c2p: value is NaN"));

        let mut lib = sample();
        let arc = &mut lib.cells[0].pins[0].arcs[0];
        (
            arc.cell_rise,
            arc.cell_fall,
            arc.rise_transition,
            arc.fall_transition,
        ) = (None, None, None, None);
        assert!(format!("{:#}", check(&lib).unwrap_err()).contains("no table"));

        let mut lib = sample();
        lib.cells[0].pins[0].arcs[1].fall_transition = None;
        let error = format!("{:#}", check(&lib).unwrap_err());
        assert!(
            error.contains("(three_state_disable): cell_fall without fall_transition"),
            "{error}"
        );

        let mut lib = sample();
        lib.cells[0].pins[0].arcs[1].cell_rise = None;
        let error = format!("{:#}", check(&lib).unwrap_err());
        assert!(
            error.contains("rise_transition without cell_rise"),
            "{error}"
        );

        let mut lib = sample();
        lib.cells[0].pins[2].related_ground_pin = "iovdd_typo".to_string();
        let error = format!("{:#}", check(&lib).unwrap_err());
        assert!(
            error.contains("pin c2p_en: iovdd_typo is not a pg_pin"),
            "{error}"
        );

        let mut lib = sample();
        lib.header.output_voltage.remove(0);
        let error = format!("{:#}", check(&lib).unwrap_err());
        assert!(
            error.contains("pin pad: voltage group pad is not in the library"),
            "{error}"
        );

        let mut lib = sample();
        lib.header.nom_voltage = f64::NAN;
        let error = format!("{:#}", check(&lib).unwrap_err());
        assert!(
            error.contains("library ecpadwear_test_typ nom_voltage: value is NaN"),
            "{error}"
        );

        let mut lib = sample();
        lib.header.voltage_map[1].1 = f64::INFINITY;
        assert!(format!("{:#}", check(&lib).unwrap_err()).contains("voltage_map iovdd"));
    }

    // READERS

    #[test]
    fn liberty_db_reads_back_every_value() {
        let lib = sample();
        let text = write(&lib);
        let parsed = liberty_db::Library::<liberty_db::DefaultCtx>::parse_lib(&text, None).unwrap();
        let header = &lib.header;

        assert_eq!(parsed.name, vec![header.name.clone()]);
        assert_eq!(parsed.nom_process, Some(header.nom_process));
        assert_eq!(parsed.nom_temperature, Some(header.nom_temperature));
        assert_eq!(parsed.nom_voltage, Some(header.nom_voltage));
        assert_eq!(
            parsed.input_threshold_pct_rise,
            header.input_threshold_pct_rise
        );
        assert_eq!(
            parsed.input_threshold_pct_fall,
            header.input_threshold_pct_fall
        );
        assert_eq!(
            parsed.output_threshold_pct_rise,
            header.output_threshold_pct_rise
        );
        assert_eq!(
            parsed.output_threshold_pct_fall,
            header.output_threshold_pct_fall
        );
        assert_eq!(
            parsed.slew_lower_threshold_pct_rise,
            header.slew_lower_threshold_pct_rise
        );
        assert_eq!(
            parsed.slew_lower_threshold_pct_fall,
            header.slew_lower_threshold_pct_fall
        );
        assert_eq!(
            parsed.slew_upper_threshold_pct_rise,
            header.slew_upper_threshold_pct_rise
        );
        assert_eq!(
            parsed.slew_upper_threshold_pct_fall,
            header.slew_upper_threshold_pct_fall
        );
        assert_eq!(
            parsed.slew_derate_from_library,
            header.slew_derate_from_library
        );
        assert_eq!(
            parsed.default_operating_conditions.as_deref(),
            Some(header.operating_conditions.name.as_str())
        );

        let conditions = parsed.operating_conditions.iter().next().unwrap();
        assert_eq!(conditions.name, header.operating_conditions.name);
        assert_eq!(conditions.process, header.operating_conditions.process);
        assert_eq!(conditions.voltage, header.operating_conditions.voltage);

        // liberty-db keeps voltage_map as a set, so the order is not compared
        let mut voltage_map: Vec<(String, f64)> = parsed
            .voltage_map
            .iter()
            .map(|entry| (entry.name.clone(), entry.voltage))
            .collect();
        let mut expected = header.voltage_map.clone();
        voltage_map.sort_by(|left, right| left.0.cmp(&right.0));
        expected.sort_by(|left, right| left.0.cmp(&right.0));
        assert_eq!(voltage_map, expected);
        for group in &header.input_voltage {
            let read = parsed
                .input_voltage
                .iter()
                .find(|read| read.name == group.name)
                .unwrap();
            assert_eq!(
                [
                    read.vil.value,
                    read.vih.value,
                    read.vimin.value,
                    read.vimax.value
                ],
                [group.low, group.high, group.min, group.max].map(Some)
            );
        }
        for group in &header.output_voltage {
            let read = parsed
                .output_voltage
                .iter()
                .find(|read| read.name == group.name)
                .unwrap();
            assert_eq!(
                [
                    read.vol.value,
                    read.voh.value,
                    read.vomin.value,
                    read.vomax.value
                ],
                [group.low, group.high, group.min, group.max].map(Some)
            );
        }

        assert_eq!(parsed.cell.len(), lib.cells.len());
        for cell in &lib.cells {
            let read = parsed
                .cell
                .iter()
                .find(|read| read.name == cell.name)
                .unwrap();
            assert_eq!(read.area, Some(cell.area));
            assert_eq!((read.dont_touch, read.dont_use), (Some(true), Some(true)));

            let pg_pins: Vec<(String, String, String)> = read
                .pg_pin
                .iter()
                .map(|pin| {
                    (
                        pin.name.clone(),
                        pin.pg_type.to_string(),
                        pin.voltage_name.clone(),
                    )
                })
                .collect();
            let expected: Vec<(String, String, String)> = cell
                .pg_pins
                .iter()
                .map(|pin| {
                    (
                        pin.name.clone(),
                        pin.pg_type.clone(),
                        pin.voltage_name.clone(),
                    )
                })
                .collect();
            assert_eq!(pg_pins, expected);

            assert_eq!(read.pin.len(), cell.pins.len());
            for pin in &cell.pins {
                let read_pin = read.pin.iter().find(|read| read.name == pin.name).unwrap();
                compare_pin(pin, read_pin, read);
            }
        }
    }

    fn compare_pin(
        pin: &Pin,
        read: &liberty_db::pin::Pin<liberty_db::DefaultCtx>,
        cell: &liberty_db::Cell<liberty_db::DefaultCtx>,
    ) {
        let place = &pin.name;

        // liberty-db prints expressions in its own form (c2p_en' as !c2p_en)
        let expression = |text: &Option<String>| {
            text.as_ref()
                .map(|text| cell.parse_logic_boolexpr(text).unwrap().to_string())
        };
        let direction = match pin.direction {
            Direction::Input => "input",
            Direction::Output => "output",
            Direction::Inout => "inout",
        };
        assert_eq!(
            read.direction
                .map(|direction| direction.to_string())
                .as_deref(),
            Some(direction),
            "{place}"
        );
        assert_eq!(read.is_pad.unwrap_or(false), pin.is_pad, "{place}");
        assert_eq!(
            read.function.as_ref().map(|function| function.to_string()),
            expression(&pin.function),
            "{place}"
        );
        assert_eq!(
            read.three_state
                .as_ref()
                .map(|function| function.to_string()),
            expression(&pin.three_state),
            "{place}"
        );
        assert_eq!(read.drive_current, pin.drive_current, "{place}");
        assert_eq!(read.related_power_pin, pin.related_power_pin, "{place}");
        assert_eq!(read.related_ground_pin, pin.related_ground_pin, "{place}");
        let (input_group, output_group) = match pin.direction {
            Direction::Input => (pin.voltage_group.clone(), None),
            Direction::Output => (None, pin.voltage_group.clone()),
            Direction::Inout => (pin.voltage_group.clone(), pin.voltage_group.clone()),
        };
        assert_eq!(read.input_voltage, input_group, "{place}");
        assert_eq!(read.output_voltage, output_group, "{place}");
        assert_eq!(
            read.rise_capacitance,
            pin.capacitance.map(|(rise, _)| rise),
            "{place}"
        );
        assert_eq!(
            read.fall_capacitance,
            pin.capacitance.map(|(_, fall)| fall),
            "{place}"
        );
        assert_eq!(
            read.capacitance,
            pin.capacitance
                .map(|(rise, fall)| six_digits((rise + fall) / 2.0)),
            "{place}"
        );
        assert_eq!(read.max_transition, pin.max_transition, "{place}");
        assert_eq!(read.max_capacitance, pin.max_capacitance, "{place}");

        assert_eq!(read.timing.len(), pin.arcs.len(), "{place}");
        for arc in &pin.arcs {
            let kind = timing_type(arc.timing_type);
            let timing = read
                .timing
                .iter()
                .find(|timing| {
                    timing.related_pin.to_string().trim_matches('"') == arc.related_pin
                        && timing.timing_type.map(|kind| kind.to_string()).as_deref() == Some(kind)
                })
                .unwrap_or_else(|| panic!("{place}: no {kind} arc from {}", arc.related_pin));
            assert_eq!(
                timing
                    .timing_sense
                    .map(|sense| sense.to_string())
                    .as_deref(),
                Some(timing_sense(arc.timing_sense))
            );

            let pairs = [
                (&arc.cell_rise, &timing.cell_rise),
                (&arc.cell_fall, &timing.cell_fall),
                (&arc.rise_transition, &timing.rise_transition),
                (&arc.fall_transition, &timing.fall_transition),
            ];
            for (ours, read) in pairs {
                match (ours, read) {
                    (None, None) => {}
                    (Some(ours), Some(read)) => {
                        assert_eq!(read.index_1, ours.index_1, "{place} {kind}");
                        assert_eq!(read.index_2, ours.index_2, "{place} {kind}");
                        assert_eq!(read.values, ours.values.concat(), "{place} {kind}");
                    }
                    _ => panic!("{place} {kind}: a table is present on one side only"),
                }
            }
        }
    }

    fn run_sta(liberty: &Path, commands: &str) -> (bool, String) {
        let script = liberty.with_extension("tcl");
        let commands = format!("read_liberty {}\n{commands}\n", liberty.display());
        std::fs::write(&script, commands).unwrap();
        let output = Command::new("sta")
            .args(["-no_init", "-no_splash", "-exit"])
            .arg(&script)
            .output()
            .expect("OpenSTA (sta) must be on PATH for this test");
        let text = format!(
            "{}{}",
            String::from_utf8_lossy(&output.stdout),
            String::from_utf8_lossy(&output.stderr)
        );
        (output.status.success(), text)
    }

    #[test]
    fn opensta_reads_without_warning() {
        let folder = scratch("sta");
        let liberty = folder.join("pad_sample.lib");
        std::fs::write(&liberty, write(&sample())).unwrap();

        let (passed, text) = run_sta(
            &liberty,
            "report_lib_cell ecpadwear_test_typ/sg13g2_IOPadTriOut16mA\nreport_lib_cell ecpadwear_test_typ/sg13g2_IOPadInOut16mA",
        );
        assert!(
            passed && !text.contains("Warning") && !text.contains("Error"),
            "{text}"
        );
        for expected in [
            "pad tristate enable=c2p_en function=c2p",
            "c2p -> pad",
            "tristate disable",
            "tristate enable",
            "pad -> p2c",
        ] {
            assert!(text.contains(expected), "missing {expected:?} in\n{text}");
        }
        std::fs::remove_dir_all(folder).unwrap();
    }

    #[test]
    fn opensta_reports_truncated_and_unpaired_tables() {
        let folder = scratch("sta-garbled");

        let truncated = folder.join("truncated.lib");
        let text = write(&sample());
        std::fs::write(&truncated, &text[..text.len() / 2]).unwrap();
        let (_, report) = run_sta(&truncated, "");
        assert!(report.contains("Error"), "{report}");

        // what `check` refuses is what OpenSTA warns about
        let unpaired = folder.join("unpaired.lib");
        let mut lib = sample();
        lib.cells[0].pins[0].arcs[1].rise_transition = None;
        std::fs::write(&unpaired, write(&lib)).unwrap();
        let (_, report) = run_sta(&unpaired, "");
        assert!(
            report.contains("Warning") && report.contains("missing rise_transition"),
            "{report}"
        );
        assert!(check(&lib).is_err());

        std::fs::remove_dir_all(folder).unwrap();
    }

    // SYNTHESIS

    fn run_synth(liberty: &Path) -> (bool, String) {
        let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("synth/run.sh");
        let output = Command::new(&script)
            .arg(liberty)
            .output()
            .expect("synth/run.sh must run");
        let text = format!(
            "{}{}",
            String::from_utf8_lossy(&output.stdout),
            String::from_utf8_lossy(&output.stderr)
        );

        // a failed run keeps its log folder for the user, the tests drop it
        for line in text.lines() {
            if let Some((_, kept)) = line.split_once("log kept in ") {
                std::fs::remove_dir_all(kept.trim()).unwrap();
            }
        }
        (output.status.success(), text)
    }

    #[test]
    fn yosys_maps_the_pad_design() {
        let folder = scratch("synth");
        let liberty = folder.join("pad_sample.lib");
        std::fs::write(&liberty, write(&sample())).unwrap();
        let (passed, text) = run_synth(&liberty);
        assert!(
            passed && text.contains("PASS") && text.contains("Chip area"),
            "{text}"
        );
        std::fs::remove_dir_all(folder).unwrap();
    }

    #[test]
    fn yosys_fails_on_missing_and_garbled_files() {
        let folder = scratch("synth-garbled");
        let (passed, text) = run_synth(&folder.join("absent.lib"));
        assert!(!passed && text.contains("cannot read"), "{text}");

        let liberty = folder.join("truncated.lib");
        let written = write(&sample());
        std::fs::write(&liberty, &written[..written.len() / 2]).unwrap();
        let (passed, text) = run_synth(&liberty);
        assert!(!passed && text.contains("FAIL"), "{text}");

        // a Liberty without the pad cell the design instantiates
        let mut lib = sample();
        lib.cells.remove(0);
        std::fs::write(&liberty, write(&lib)).unwrap();
        let (passed, text) = run_synth(&liberty);
        assert!(!passed && text.contains("FAIL"), "{text}");
        std::fs::remove_dir_all(folder).unwrap();
    }
}
