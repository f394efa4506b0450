use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};
use liberty_db::DefaultCtx;
use liberty_db::timing::TimingTableLookUp;

use crate::liberty::{
    Arc, Cell, Direction, Header, OperatingConditions, PgPin, Pin, TimingSense, TimingType,
    VoltageGroup,
};
use crate::table::Table;

/// A kit Liberty file. liberty-db parses the whole file and supplies the timing tables. Every other
/// attribute is taken from our own outline of the statements, because liberty-db fills in defaults for
/// missing attributes, sets unreadable values aside without an error, sorts groups by name and rewrites
/// expressions (`c2p_en'` comes back as `!c2p_en`).
pub struct KitLibrary {
    path: PathBuf,
    parsed: liberty_db::Library<DefaultCtx>,
    outline: Group,
}

/// One cell group of the file with the line of its header.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CellOutline {
    pub name: String,
    pub line: usize,
    pub pins: Vec<PinOutline>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct PinOutline {
    pub name: String,
    pub line: usize,
    pub direction: Option<String>,
    pub three_state: Option<String>,
}

pub fn read_library(path: &Path) -> Result<KitLibrary> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("cannot read Liberty file {}", path.display()))?;
    KitLibrary::parse(&text, path)
}

impl KitLibrary {
    fn parse(text: &str, path: &Path) -> Result<KitLibrary> {
        let outline = outline(text)
            .map_err(|(line, message)| anyhow!("{}:{line}: {message}", path.display()))?;
        let parsed = liberty_db::Library::<DefaultCtx>::parse_lib(text, Some(path))
            .map_err(|error| anyhow!("cannot parse Liberty file {}: {error}", path.display()))?;
        Ok(KitLibrary {
            path: path.to_path_buf(),
            parsed,
            outline,
        })
    }

    pub fn path(&self) -> &Path {
        &self.path
    }

    pub fn cell_names(&self) -> Vec<&str> {
        self.outline
            .groups("cell")
            .map(|cell| cell.name.as_str())
            .collect()
    }

    /// Cell and pin names with each pin's direction and three_state as written, values unquoted.
    /// Nothing else is read, so a cell the full reader refuses is listed too. An attribute given
    /// twice keeps its first value here, because only `cell` checks for repeats.
    pub fn pin_outline(&self) -> Vec<CellOutline> {
        let first = |group: &Group, key: &str| {
            group
                .attributes
                .iter()
                .find(|attribute| attribute.key == key)
                .map(|attribute| attribute.value.clone())
        };
        self.outline
            .groups("cell")
            .map(|cell| CellOutline {
                name: cell.name.clone(),
                line: cell.line,
                pins: cell
                    .groups("pin")
                    .map(|pin| PinOutline {
                        name: pin.name.clone(),
                        line: pin.line,
                        direction: first(pin, "direction"),
                        three_state: first(pin, "three_state"),
                    })
                    .collect(),
            })
            .collect()
    }

    // HEADER

    pub fn header(&self) -> Result<Header> {
        let library = self.scope(&self.outline);

        let load_unit = library.required("capacitive_load_unit")?;
        let capacitive_load_unit = match list(&load_unit.value).as_slice() {
            [scale, unit] => (self.number(load_unit, scale)?, unit.to_string()),
            _ => bail!(
                "{}: capacitive_load_unit is not (scale, unit)",
                self.at(load_unit.line)
            ),
        };

        let mut voltage_map = Vec::new();
        for entry in self
            .outline
            .attributes
            .iter()
            .filter(|attribute| attribute.key == "voltage_map")
        {
            match list(&entry.value).as_slice() {
                [name, volts] => voltage_map.push((name.to_string(), self.number(entry, volts)?)),
                _ => bail!(
                    "{}: voltage_map is not (name, voltage)",
                    self.at(entry.line)
                ),
            }
        }
        if voltage_map.is_empty() {
            bail!("{}: library has no voltage_map", self.path.display());
        }

        Ok(Header {
            name: self.outline.name.clone(),
            time_unit: library.text("time_unit")?.to_string(),
            voltage_unit: library.text("voltage_unit")?.to_string(),
            current_unit: library.text("current_unit")?.to_string(),
            leakage_power_unit: library.text("leakage_power_unit")?.to_string(),
            pulling_resistance_unit: library.text("pulling_resistance_unit")?.to_string(),
            capacitive_load_unit,
            input_threshold_pct_rise: library.number("input_threshold_pct_rise")?,
            input_threshold_pct_fall: library.number("input_threshold_pct_fall")?,
            output_threshold_pct_rise: library.number("output_threshold_pct_rise")?,
            output_threshold_pct_fall: library.number("output_threshold_pct_fall")?,
            slew_lower_threshold_pct_rise: library.number("slew_lower_threshold_pct_rise")?,
            slew_lower_threshold_pct_fall: library.number("slew_lower_threshold_pct_fall")?,
            slew_upper_threshold_pct_rise: library.number("slew_upper_threshold_pct_rise")?,
            slew_upper_threshold_pct_fall: library.number("slew_upper_threshold_pct_fall")?,
            slew_derate_from_library: library.number("slew_derate_from_library")?,
            nom_process: library.number("nom_process")?,
            nom_temperature: library.number("nom_temperature")?,
            nom_voltage: library.number("nom_voltage")?,
            operating_conditions: self.operating_conditions()?,
            voltage_map,
            input_voltage: self
                .voltage_groups("input_voltage", ["vil", "vih", "vimin", "vimax"])?,
            output_voltage: self
                .voltage_groups("output_voltage", ["vol", "voh", "vomin", "vomax"])?,
        })
    }

    /// A number attribute of the library group, with the file and line of a garbled one.
    pub fn library_number(&self, key: &str) -> Result<f64> {
        self.scope(&self.outline).number(key)
    }

    fn operating_conditions(&self) -> Result<OperatingConditions> {
        let groups: Vec<&Group> = self.outline.groups("operating_conditions").collect();
        let [group] = groups.as_slice() else {
            bail!(
                "{}: expected one operating_conditions group, found {}",
                self.path.display(),
                groups.len()
            );
        };
        let scope = self.scope(group);
        Ok(OperatingConditions {
            name: group.name.clone(),
            process: scope.number("process")?,
            temperature: scope.number("temperature")?,
            voltage: scope.number("voltage")?,
        })
    }

    /// Groups of one kind with their low, high, min and max attributes in that order.
    fn voltage_groups(&self, kind: &str, keys: [&str; 4]) -> Result<Vec<VoltageGroup>> {
        let groups: Vec<VoltageGroup> = self
            .outline
            .groups(kind)
            .map(|group| {
                let scope = self.scope(group);
                Ok(VoltageGroup {
                    name: group.name.clone(),
                    low: scope.number(keys[0])?,
                    high: scope.number(keys[1])?,
                    min: scope.number(keys[2])?,
                    max: scope.number(keys[3])?,
                })
            })
            .collect::<Result<_>>()?;
        if groups.is_empty() {
            bail!("{}: library has no {kind} group", self.path.display());
        }
        Ok(groups)
    }

    // CELLS

    pub fn cell(&self, name: &str) -> Result<Cell> {
        let group = self
            .outline
            .groups("cell")
            .find(|cell| cell.name == name)
            .with_context(|| format!("{}: no cell {name}", self.path.display()))?;
        let parsed = self
            .parsed
            .cell
            .iter()
            .find(|cell| cell.name == name)
            .with_context(|| {
                format!(
                    "{}: liberty-db did not read cell {name}",
                    self.at(group.line)
                )
            })?;

        let pg_pins = group
            .groups("pg_pin")
            .map(|pg_pin| {
                let scope = self.scope(pg_pin);
                Ok(PgPin {
                    name: pg_pin.name.clone(),
                    pg_type: scope.text("pg_type")?.to_string(),
                    voltage_name: scope.text("voltage_name")?.to_string(),
                })
            })
            .collect::<Result<_>>()?;
        let pins = group
            .groups("pin")
            .map(|pin| self.pin(pin, parsed))
            .collect::<Result<_>>()?;

        Ok(Cell {
            name: name.to_string(),
            area: self.scope(group).number("area")?,
            pad_cell: self.scope(group).text("pad_cell").is_ok_and(|value| value == "true"),
            pg_pins,
            pins,
            leakage: Vec::new(),
        })
    }

    /// One timing arc of any cell, such as a standard cell's, whose other pins and arcs need not
    /// be ones that `cell` reads.
    pub fn arc_of(&self, cell: &str, pin: &str, related_pin: &str, timing_type: TimingType) -> Result<Arc> {
        let place = format!("{}: {related_pin} to {cell}/{pin} ({})", self.path.display(), timing_type.liberty_name());
        let cell_group = self.outline.groups("cell").find(|group| group.name == cell).with_context(|| format!("{place}: no cell {cell}"))?;
        let pin_group = cell_group.groups("pin").find(|group| group.name == pin).with_context(|| format!("{place}: no pin {pin}"))?;
        let timing = pin_group
            .groups("timing")
            .filter(|timing| {
                let scope = self.scope(timing);
                scope.optional_text("related_pin").ok().flatten() == Some(related_pin) && scope.optional_text("timing_type").ok().flatten() == Some(timing_type.liberty_name())
            })
            .collect::<Vec<_>>();
        let [timing] = timing.as_slice() else {
            bail!("{place}: {} timing groups match", timing.len());
        };
        let parsed = self
            .parsed
            .cell
            .iter()
            .find(|parsed| parsed.name == cell)
            .and_then(|parsed| parsed.pin.iter().find(|parsed| parsed.name == pin))
            .with_context(|| format!("{place}: liberty-db did not read the pin"))?;
        self.arc(timing, parsed)
    }

    fn pin(&self, group: &Group, cell: &liberty_db::Cell<DefaultCtx>) -> Result<Pin> {
        let scope = self.scope(group);
        let parsed = cell
            .pin
            .iter()
            .find(|pin| pin.name == group.name)
            .with_context(|| {
                format!(
                    "{}: liberty-db did not read pin {}",
                    self.at(group.line),
                    group.name
                )
            })?;

        let direction = match scope.text("direction")? {
            "input" => Direction::Input,
            "output" => Direction::Output,
            "inout" => Direction::Inout,
            other => bail!(
                "{}: pin {} has direction {other}",
                self.at(scope.required("direction")?.line),
                group.name
            ),
        };
        let is_pad = match scope.optional_text("is_pad")? {
            None | Some("false") => false,
            Some("true") => true,
            Some(other) => bail!(
                "{}: is_pad is {other}",
                self.at(scope.required("is_pad")?.line)
            ),
        };
        let voltage_group = match direction {
            Direction::Input => scope.optional_text("input_voltage")?,
            Direction::Output | Direction::Inout => scope.optional_text("output_voltage")?,
        };

        // Liberty's plain capacitance stands in only when neither edge is given.
        let capacitance = match (
            scope.optional_number("rise_capacitance")?,
            scope.optional_number("fall_capacitance")?,
        ) {
            (Some(rise), Some(fall)) => Some((rise, fall)),
            (None, None) => scope
                .optional_number("capacitance")?
                .map(|both| (both, both)),
            _ => bail!(
                "{}: pin {} gives only one of rise_capacitance and fall_capacitance",
                self.at(group.line),
                group.name
            ),
        };

        Ok(Pin {
            name: group.name.clone(),
            direction,
            function: scope.optional_text("function")?.map(str::to_string),
            three_state: scope.optional_text("three_state")?.map(str::to_string),
            is_pad,
            drive_current: scope.optional_number("drive_current")?,
            related_power_pin: scope.text("related_power_pin")?.to_string(),
            related_ground_pin: scope.text("related_ground_pin")?.to_string(),
            voltage_group: voltage_group.map(str::to_string),
            capacitance,
            max_transition: scope.optional_number("max_transition")?,
            max_capacitance: scope.optional_number("max_capacitance")?,
            arcs: group
                .groups("timing")
                .map(|timing| self.arc(timing, parsed))
                .collect::<Result<_>>()?,
        })
    }

    fn arc(&self, group: &Group, pin: &liberty_db::Pin<DefaultCtx>) -> Result<Arc> {
        let scope = self.scope(group);
        let related_pin = scope.text("related_pin")?;
        if related_pin.split_whitespace().count() != 1 {
            bail!(
                "{}: related_pin \"{related_pin}\" is not one pin",
                self.at(scope.required("related_pin")?.line)
            );
        }
        let type_name = scope.text("timing_type")?;
        let timing_type = match type_name {
            "combinational" => TimingType::Combinational,
            "three_state_enable" => TimingType::ThreeStateEnable,
            "three_state_disable" => TimingType::ThreeStateDisable,
            "rising_edge" => TimingType::RisingEdge,
            other => bail!(
                "{}: timing_type {other} is not one we read (combinational, three_state_enable, three_state_disable, rising_edge)",
                self.at(scope.required("timing_type")?.line)
            ),
        };
        let timing_sense = match scope.text("timing_sense")? {
            "positive_unate" => TimingSense::PositiveUnate,
            "negative_unate" => TimingSense::NegativeUnate,
            "non_unate" => TimingSense::NonUnate,
            other => bail!(
                "{}: timing_sense {other}",
                self.at(scope.required("timing_sense")?.line)
            ),
        };

        // pair the outline group with liberty-db's copy, which holds the tables
        let matches: Vec<_> = pin
            .timing
            .iter()
            .filter(|timing| {
                timing.related_pin.inner.len() == 1
                    && timing.related_pin.inner.contains(related_pin)
                    && timing
                        .timing_type
                        .as_ref()
                        .is_some_and(|kind| kind.to_string() == type_name)
            })
            .collect();
        let [parsed] = matches.as_slice() else {
            bail!(
                "{}: timing from {related_pin} ({type_name}) matches {} timing groups read by liberty-db",
                self.at(group.line),
                matches.len()
            );
        };

        Ok(Arc {
            related_pin: related_pin.to_string(),
            timing_type,
            timing_sense,
            cell_rise: self.table(group, "cell_rise", &parsed.cell_rise)?,
            cell_fall: self.table(group, "cell_fall", &parsed.cell_fall)?,
            rise_transition: self.table(group, "rise_transition", &parsed.rise_transition)?,
            fall_transition: self.table(group, "fall_transition", &parsed.fall_transition)?,
        })
    }

    fn table(
        &self,
        timing: &Group,
        key: &str,
        parsed: &Option<TimingTableLookUp<DefaultCtx>>,
    ) -> Result<Option<Table>> {
        let (group, lookup) = match (timing.groups(key).next(), parsed) {
            (None, None) => return Ok(None),
            (Some(group), Some(lookup)) => (group, lookup),
            (Some(group), None) => bail!(
                "{}: liberty-db did not read this {key} table",
                self.at(group.line)
            ),
            (None, Some(_)) => bail!(
                "{}: liberty-db found a {key} table the outline lacks",
                self.at(timing.line)
            ),
        };
        self.check_template(group)?;

        let (rows, columns) = (lookup.index_1.len(), lookup.index_2.len());
        if rows == 0 || columns == 0 || lookup.values.len() != rows * columns {
            bail!(
                "{}: {key} holds {} values for {rows} index_1 by {columns} index_2 entries",
                self.at(group.line),
                lookup.values.len()
            );
        }
        Ok(Some(Table {
            index_1: lookup.index_1.clone(),
            index_2: lookup.index_2.clone(),
            values: lookup.values.chunks(columns).map(<[f64]>::to_vec).collect(),
        }))
    }

    /// Our Table puts the input transition on index_1 and the load on index_2, so a template
    /// with other variables is refused rather than transposed.
    fn check_template(&self, table: &Group) -> Result<()> {
        let template = self
            .outline
            .groups("lu_table_template")
            .find(|template| template.name == table.name)
            .with_context(|| {
                format!(
                    "{}: {} uses undefined template '{}'",
                    self.at(table.line),
                    table.key,
                    table.name
                )
            })?;
        let scope = self.scope(template);
        let variables = (scope.text("variable_1")?, scope.text("variable_2")?);
        if variables != ("input_net_transition", "total_output_net_capacitance") {
            bail!(
                "{}: template {} is {} by {}, expected input_net_transition by total_output_net_capacitance",
                self.at(template.line),
                template.name,
                variables.0,
                variables.1
            );
        }
        Ok(())
    }

    /// File and line of a library attribute, or of an attribute of the operating_conditions group,
    /// whose value starts with `value_start` (a voltage_map's rail, say). The file alone where it is missing.
    pub fn place_of(&self, in_operating_conditions: bool, key: &str, value_start: &str) -> String {
        let group = if in_operating_conditions { self.outline.groups("operating_conditions").next() } else { Some(&self.outline) };
        group
            .and_then(|group| group.attributes.iter().find(|attribute| attribute.key == key && attribute.value.trim_start_matches('(').trim_start().starts_with(value_start)))
            .map(|attribute| self.at(attribute.line))
            .unwrap_or_else(|| self.path.display().to_string())
    }

    // LOOKUP HELPERS

    fn at(&self, line: usize) -> String {
        format!("{}:{line}", self.path.display())
    }

    fn scope<'a>(&'a self, group: &'a Group) -> Scope<'a> {
        Scope {
            library: self,
            group,
        }
    }

    fn number(&self, attribute: &Attribute, text: &str) -> Result<f64> {
        text.trim()
            .parse::<f64>()
            .ok()
            .filter(|value| value.is_finite())
            .with_context(|| {
                format!(
                    "{}: {} value '{}' is not a number",
                    self.at(attribute.line),
                    attribute.key,
                    text.trim()
                )
            })
    }
}

/// Attribute lookups in one group of the outline.
struct Scope<'a> {
    library: &'a KitLibrary,
    group: &'a Group,
}

impl<'a> Scope<'a> {
    fn find(&self, key: &str) -> Result<Option<&'a Attribute>> {
        let mut found = self
            .group
            .attributes
            .iter()
            .filter(|attribute| attribute.key == key);
        let first = found.next();
        if let (Some(first), Some(again)) = (first, found.next()) {
            bail!(
                "{}: {key} given again (first at line {})",
                self.library.at(again.line),
                first.line
            );
        }
        Ok(first)
    }

    fn required(&self, key: &str) -> Result<&'a Attribute> {
        self.find(key)?.with_context(|| {
            format!(
                "{}: {} ({}) has no {key}",
                self.library.at(self.group.line),
                self.group.key,
                self.group.name
            )
        })
    }

    fn text(&self, key: &str) -> Result<&'a str> {
        Ok(&self.required(key)?.value)
    }

    fn optional_text(&self, key: &str) -> Result<Option<&'a str>> {
        Ok(self.find(key)?.map(|attribute| attribute.value.as_str()))
    }

    fn number(&self, key: &str) -> Result<f64> {
        let attribute = self.required(key)?;
        self.library.number(attribute, &attribute.value)
    }

    fn optional_number(&self, key: &str) -> Result<Option<f64>> {
        self.find(key)?
            .map(|attribute| self.library.number(attribute, &attribute.value))
            .transpose()
    }
}

// STATEMENT OUTLINE

/// One group as written, with its attributes and subgroups in file order.
#[derive(Debug, Default)]
struct Group {
    key: String,
    name: String,
    line: usize,
    attributes: Vec<Attribute>,
    groups: Vec<Group>,
}

/// A simple attribute holds its unquoted value, a complex one the text between its parentheses.
#[derive(Debug)]
struct Attribute {
    key: String,
    value: String,
    line: usize,
}

impl Group {
    fn groups<'a>(&'a self, key: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.key == key)
    }
}

/// Splits the text into groups and attributes and returns the library group. Errors carry the line.
fn outline(text: &str) -> Result<Group, (usize, String)> {
    let mut stack = vec![Group::default()];
    let mut statement = String::new();
    let mut start = 0;
    let mut line = 1;
    let mut string_start = None;
    let mut chars = text.chars().peekable();

    while let Some(character) = chars.next() {
        if character == '\n' {
            line += 1;
        }
        if string_start.is_some() {
            statement.push(character);
            if character == '"' {
                string_start = None;
            }
            continue;
        }
        match character {
            '/' if chars.peek() == Some(&'*') => {
                let opened = line;
                chars.next();
                let mut previous = ' ';
                loop {
                    match chars.next() {
                        Some('/') if previous == '*' => break,
                        Some(next) => {
                            if next == '\n' {
                                line += 1;
                            }
                            previous = next;
                        }
                        None => return Err((opened, "comment is not closed".into())),
                    }
                }
                statement.push(' ');
            }
            '\\' if matches!(chars.peek(), Some('\n' | '\r')) => statement.push(' '),
            ';' => {
                let attribute = attribute(statement.trim(), start)?;
                stack
                    .last_mut()
                    .expect("root group")
                    .attributes
                    .extend(attribute);
                statement.clear();
            }
            '{' => {
                let (key, name) = group_head(statement.trim()).ok_or_else(|| {
                    (
                        start,
                        format!("cannot read group header '{}'", statement.trim()),
                    )
                })?;
                stack.push(Group {
                    key,
                    name,
                    line: start,
                    ..Group::default()
                });
                statement.clear();
            }
            '}' => {
                let attribute = attribute(statement.trim(), start)?;
                statement.clear();
                if stack.len() == 1 {
                    return Err((line, "'}' closes no group".into()));
                }
                let mut group = stack.pop().expect("open group");
                group.attributes.extend(attribute);
                stack.last_mut().expect("root group").groups.push(group);
            }
            _ => {
                if statement.trim().is_empty() && !character.is_whitespace() {
                    start = line;
                }
                if character == '"' {
                    string_start = Some(line);
                }
                statement.push(character);
            }
        }
    }

    if let Some(opened) = string_start {
        return Err((opened, "string is not closed".into()));
    }
    if stack.len() > 1 {
        let open = stack.last().expect("open group");
        return Err((
            line,
            format!(
                "file ends inside {} ({}) opened at line {}",
                open.key, open.name, open.line
            ),
        ));
    }
    if !statement.trim().is_empty() {
        return Err((
            start,
            format!(
                "file ends in an unfinished statement '{}'",
                statement.trim()
            ),
        ));
    }
    let root = stack.pop().expect("root group");
    match <[Group; 1]>::try_from(root.groups) {
        Ok([library]) if library.key == "library" && root.attributes.is_empty() => Ok(library),
        _ => Err((
            1,
            "expected exactly one library group and nothing outside it".into(),
        )),
    }
}

fn group_head(text: &str) -> Option<(String, String)> {
    let (key, rest) = text.split_once('(')?;
    let name = rest.trim_end().strip_suffix(')')?;
    let key = key.trim();
    is_word(key).then(|| (key.to_string(), unquote(name).to_string()))
}

fn attribute(text: &str, line: usize) -> Result<Option<Attribute>, (usize, String)> {
    if text.is_empty() {
        return Ok(None);
    }
    let colon = text.find(':');
    let paren = text.find('(');
    let (key, value) = match (colon, paren) {
        (Some(colon), paren) if paren.is_none_or(|paren| colon < paren) => (
            text[..colon].trim(),
            unquote(&text[colon + 1..]).to_string(),
        ),
        (_, Some(paren)) if text.ends_with(')') => (
            text[..paren].trim(),
            text[paren + 1..text.len() - 1].to_string(),
        ),
        _ => return Err((line, format!("cannot read statement '{text}'"))),
    };
    if !is_word(key) {
        return Err((line, format!("cannot read statement '{text}'")));
    }
    Ok(Some(Attribute {
        key: key.to_string(),
        value,
        line,
    }))
}

fn is_word(text: &str) -> bool {
    !text.is_empty()
        && text
            .chars()
            .all(|character| character.is_ascii_alphanumeric() || character == '_')
}

fn unquote(text: &str) -> &str {
    let text = text.trim();
    text.strip_prefix('"')
        .and_then(|inner| inner.strip_suffix('"'))
        .unwrap_or(text)
}

/// Items of a complex attribute such as `voltage_map (vdd, 1.2)`.
fn list(text: &str) -> Vec<&str> {
    text.split(',')
        .map(|item| item.trim().trim_matches('"').trim())
        .filter(|item| !item.is_empty())
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{Corner, Kit};

    fn kit_library(corner: &str) -> KitLibrary {
        let kit = Kit::locate().unwrap();
        read_library(&kit.io_liberty(&Corner::parse(corner).unwrap())).unwrap()
    }

    fn case(name: &str) -> (PathBuf, String) {
        let path = Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/kit")
            .join(name);
        let text = std::fs::read_to_string(&path)
            .unwrap_or_else(|error| panic!("{}: {error}", path.display()));
        (path, text)
    }

    fn line_of(text: &str, needle: &str) -> usize {
        text.lines()
            .position(|line| line.contains(needle))
            .expect("needle in case")
            + 1
    }

    fn error_of<T>(result: Result<T>) -> String {
        match result {
            Ok(_) => panic!("expected an error"),
            Err(error) => format!("{error:#}"),
        }
    }

    // KIT FILES

    #[test]
    fn typ_header() {
        let header = kit_library("typ_1p2V_3p3V_25C").header().unwrap();
        assert_eq!(header.name, "sg13g2_io_typ_1p2V_3p3V_25C");
        assert_eq!(header.time_unit, "1ns");
        assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
        assert_eq!(
            (
                header.input_threshold_pct_rise,
                header.input_threshold_pct_fall
            ),
            (50.0, 50.0)
        );
        assert_eq!(
            (
                header.output_threshold_pct_rise,
                header.output_threshold_pct_fall
            ),
            (50.0, 50.0)
        );
        assert_eq!(
            (
                header.slew_lower_threshold_pct_rise,
                header.slew_lower_threshold_pct_fall
            ),
            (10.0, 10.0)
        );
        assert_eq!(
            (
                header.slew_upper_threshold_pct_rise,
                header.slew_upper_threshold_pct_fall
            ),
            (90.0, 90.0)
        );
        assert_eq!(header.slew_derate_from_library, 1.0);
        assert_eq!(header.operating_conditions.temperature, 25.0);
        let names: Vec<&str> = header
            .voltage_map
            .iter()
            .map(|(name, _)| name.as_str())
            .collect();
        assert_eq!(names, ["vdd", "iovdd", "iovss", "vss", "GND"], "file order");
        assert_eq!(header.voltage_map[0].1, 1.2);
        assert_eq!(header.voltage_map[1].1, 3.3);
        let core = header
            .input_voltage
            .iter()
            .find(|group| group.name == "core")
            .unwrap();
        assert_eq!(
            (core.low, core.high, core.min, core.max),
            (0.0, 1.2, 0.0, 1.2)
        );
        assert_eq!(header.output_voltage.len(), 2);
    }

    #[test]
    fn tri_out_16ma_pad_pin() {
        let cell = kit_library("typ_1p2V_3p3V_25C")
            .cell("sg13g2_IOPadTriOut16mA")
            .unwrap();
        assert_eq!(cell.area, 14400.0);
        assert_eq!(cell.pg_pins.len(), 4);

        let pad = cell.pin("pad").unwrap();
        assert_eq!(pad.direction, Direction::Output);
        assert_eq!(pad.three_state.as_deref(), Some("c2p_en'"));
        assert_eq!(pad.function.as_deref(), Some("c2p"));
        assert!(pad.is_pad);
        assert_eq!(pad.drive_current, Some(16.0));
        assert_eq!(
            (
                pad.related_power_pin.as_str(),
                pad.related_ground_pin.as_str()
            ),
            ("iovdd", "iovss")
        );
        assert_eq!(pad.voltage_group.as_deref(), Some("pad"));

        let data = pad.arc("c2p", TimingType::Combinational).unwrap();
        let cell_rise = data.cell_rise.as_ref().unwrap();
        assert_eq!(cell_rise.index_1, [0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5]);
        assert_eq!(cell_rise.index_2, [1.0, 2.0, 3.0, 4.0, 7.0, 10.0]);
        assert_eq!(cell_rise.values[1][0], 1.57169);
        // orientation, row 0 last column and last row first column
        assert_eq!(cell_rise.values[0][5], 2.64676);
        assert_eq!(cell_rise.values[6][0], 1.71547);
        assert!(data.fall_transition.is_some());

        let enable = pad.arc("c2p_en", TimingType::ThreeStateEnable).unwrap();
        assert_eq!(enable.timing_sense, TimingSense::PositiveUnate);
        let disable = pad.arc("c2p_en", TimingType::ThreeStateDisable).unwrap();
        assert_eq!(disable.timing_sense, TimingSense::NegativeUnate);

        let c2p = cell.pin("c2p").unwrap();
        assert_eq!(c2p.capacitance, Some((0.0275056, 0.0273632)));
        assert_eq!(c2p.voltage_group.as_deref(), Some("core"));
    }

    #[test]
    fn in_out_pad_reads_both_directions() {
        let cell = kit_library("typ_1p2V_3p3V_25C")
            .cell("sg13g2_IOPadInOut16mA")
            .unwrap();
        let names: Vec<&str> = cell.pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(names, ["pad", "p2c", "c2p", "c2p_en"], "file order");
        assert_eq!(cell.pin("pad").unwrap().direction, Direction::Inout);
        let p2c = cell.pin("p2c").unwrap();
        assert_eq!(p2c.capacitance, None);
        assert_eq!(p2c.arcs.len(), 1);
        assert_eq!(p2c.arcs[0].related_pin, "pad");
    }

    #[test]
    fn every_kit_corner_reads() {
        let kit = Kit::locate().unwrap();
        let pads = kit.pads().unwrap();
        for corner in Corner::all() {
            let library = read_library(&kit.io_liberty(&corner)).unwrap();
            assert_eq!(
                library.header().unwrap().name,
                format!("sg13g2_io_{}", corner.name)
            );
            for pad in &pads {
                let cell = library.cell(&pad.name).unwrap();
                let arcs: usize = cell.pins.iter().map(|pin| pin.arcs.len()).sum();
                let expected = match pad.kind {
                    crate::kit::PadKind::TriOut => 3,
                    crate::kit::PadKind::InOut => 4,
                };
                assert_eq!(arcs, expected, "{} {}", corner.name, pad.name);
            }
        }
    }

    #[test]
    fn pin_outline_lists_cells_the_full_reader_refuses() {
        let library = kit_library("typ_1p2V_3p3V_25C");
        let text = std::fs::read_to_string(library.path()).unwrap();
        let cells = library.pin_outline();
        assert_eq!(
            cells
                .iter()
                .map(|cell| cell.name.as_str())
                .collect::<Vec<_>>(),
            library.cell_names()
        );

        // direction is unquoted there, and the timing group has no timing_sense
        let analog = cells
            .iter()
            .find(|cell| cell.name == "sg13g2_IOPadAnalog")
            .unwrap();
        assert!(library.cell("sg13g2_IOPadAnalog").is_err());
        assert_eq!(analog.line, line_of(&text, "cell (sg13g2_IOPadAnalog)"));
        let pins: Vec<(&str, Option<&str>)> = analog
            .pins
            .iter()
            .map(|pin| (pin.name.as_str(), pin.direction.as_deref()))
            .collect();
        assert_eq!(pins, [("pad", Some("inout")), ("padres", Some("inout"))]);
        assert!(analog.pins.iter().all(|pin| pin.three_state.is_none()));
    }

    // OWN CASES

    #[test]
    fn pin_outline_of_small_case() {
        let (path, text) = case("small.lib");
        let cells = KitLibrary::parse(&text, &path).unwrap().pin_outline();
        let [cell] = cells.as_slice() else {
            panic!("{cells:?}");
        };
        assert_eq!(
            (cell.name.as_str(), cell.line),
            ("nokit_pad", line_of(&text, "cell (nokit_pad)"))
        );
        assert_eq!(
            cell.pins[0],
            PinOutline {
                name: "pad".into(),
                line: line_of(&text, "pin (pad)"),
                direction: Some("output".into()),
                three_state: Some("en'".into()),
            }
        );
        let names: Vec<&str> = cell.pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(names, ["pad", "a", "en"]);
        assert_eq!(cell.pins[2].direction.as_deref(), Some("input"));
        assert_eq!(cell.pins[2].three_state, None);
    }

    #[test]
    fn small_case_reads() {
        let (path, text) = case("small.lib");
        let library = KitLibrary::parse(&text, &path).unwrap();
        let header = library.header().unwrap();
        assert_eq!(header.slew_derate_from_library, 0.5);
        assert_eq!(
            header.voltage_map,
            [("vdd".to_string(), 1.0), ("iovdd".to_string(), 2.5)]
        );
        let cell = library.cell("nokit_pad").unwrap();
        let pad = cell.pin("pad").unwrap();
        let table = pad
            .arc("a", TimingType::Combinational)
            .unwrap()
            .cell_rise
            .clone()
            .unwrap();
        assert_eq!(table.values, [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]]);
        assert_eq!(
            cell.pin("a").unwrap().capacitance,
            Some((0.003, 0.003)),
            "plain capacitance for both"
        );
        assert_eq!(library.cell_names(), ["nokit_pad"]);
    }

    #[test]
    fn truncated_file_names_the_path() {
        let (path, text) = case("truncated.lib");
        let message = error_of(KitLibrary::parse(&text, &path));
        assert!(message.contains(&path.display().to_string()), "{message}");
        assert!(message.contains("file ends inside"), "{message}");
    }

    #[test]
    fn missing_slew_derate_names_attribute_and_path() {
        let (path, text) = case("no_slew_derate.lib");
        let library = KitLibrary::parse(&text, &path).unwrap();
        let message = error_of(library.header());
        assert!(message.contains("slew_derate_from_library"), "{message}");
        assert!(message.contains(&path.display().to_string()), "{message}");
    }

    #[test]
    fn unreadable_file_names_the_path() {
        let message = error_of(read_library(Path::new("/nonexistent/nokit.lib")));
        assert!(message.contains("/nonexistent/nokit.lib"), "{message}");
    }

    #[test]
    fn garbled_values_name_file_and_line() {
        let (path, text) = case("small.lib");
        let checks = [
            (
                "slew_derate_from_library : 0.5;",
                "slew_derate_from_library : 0.5x;",
            ),
            ("temperature : 25.0;", "temperature : hot;"),
            ("voltage_map (iovdd, 2.5);", "voltage_map (iovdd);"),
            ("vih : 2.5;", "vih : high;"),
        ];
        for (good, bad) in checks {
            let garbled = text.replace(good, bad);
            let library = KitLibrary::parse(&garbled, &path).unwrap();
            let message = error_of(library.header());
            let expected = format!("{}:{}", path.display(), line_of(&text, good));
            assert!(message.contains(&expected), "{bad}: {message}");
        }
    }

    #[test]
    fn garbled_cells_name_file_and_line() {
        let (path, text) = case("small.lib");
        // (text to replace, replacement, where the error must point)
        let checks = [
            ("fall_capacitance : 0.012;", "", "pin (pad)"),
            (
                "direction : \"output\";",
                "direction : \"out\";",
                "direction : \"out\"",
            ),
            (
                "timing_sense : positive_unate;",
                "timing_sense : unate;",
                "timing_sense : unate",
            ),
            ("pg_type : primary_power;", "", "pg_pin (vdd)"),
            ("area : 100;", "area : 100;\n    area : 200;", "area : 200"),
        ];
        for (good, bad, pointed) in checks {
            let garbled = text.replacen(good, bad, 1);
            let library = KitLibrary::parse(&garbled, &path).unwrap();
            let message = error_of(library.cell("nokit_pad"));
            let expected = format!("{}:{}", path.display(), line_of(&garbled, pointed));
            assert!(message.contains(&expected), "{good} -> {bad}: {message}");
        }
        let message = error_of(
            KitLibrary::parse(&text, &path)
                .unwrap()
                .cell("nokit_missing"),
        );
        assert!(
            message.contains("nokit_missing") && message.contains(&path.display().to_string()),
            "{message}"
        );
    }

    #[test]
    fn table_with_wrong_count_or_template_is_refused() {
        let (path, text) = case("small.lib");
        let short = text.replacen("\"4, 5, 6\"", "\"4, 5\"", 1);
        let message = error_of(
            KitLibrary::parse(&short, &path).and_then(|library| library.cell("nokit_pad")),
        );
        assert!(message.contains(&path.display().to_string()), "{message}");

        let swapped = text
            .replace(
                "variable_1 : input_net_transition;",
                "variable_1 : total_output_net_capacitance;",
            )
            .replacen(
                "variable_2 : total_output_net_capacitance;",
                "variable_2 : input_net_transition;",
                1,
            );
        let message = error_of(
            KitLibrary::parse(&swapped, &path)
                .unwrap()
                .cell("nokit_pad"),
        );
        let expected = format!("{}:{}", path.display(), line_of(&text, "lu_table_template"));
        assert!(message.contains(&expected), "{message}");
    }

    #[test]
    fn outline_errors_carry_the_line() {
        assert_eq!(outline("library (x) {\n  a : 1;\n}\n}\n").unwrap_err().0, 4);
        assert_eq!(
            outline("library (x) {\n /* open\n a : 1;\n}\n")
                .unwrap_err()
                .0,
            2
        );
        assert_eq!(outline("library (x) {\n  a : \"1;\n}\n").unwrap_err().0, 2);
        assert_eq!(outline("library (x) {\n  a 1;\n}\n").unwrap_err().0, 2);
        let library =
            outline("/* c */\nlibrary (x) {\n  a : \"b; c\";\n  v ( \\\n \"1, 2\" );\n}\n")
                .unwrap();
        assert_eq!(library.attributes[0].value, "b; c");
        assert_eq!(
            (
                library.attributes[1].line,
                list(&library.attributes[1].value)
            ),
            (4, vec!["1", "2"])
        );
    }
}
