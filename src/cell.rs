use crate::arcs::{data, pad_to_core};
use crate::liberty::{Arc, Cell, Direction, Pin, TimingType};
use crate::table::Table;
use anyhow::{Result, anyhow, bail};

/// Our cell: the kit's pins, with the functions and three-state condition that the logic run
/// checks, our own tables and capacitances, and limits at the end of the grids we characterised.
/// Returns the cell, one report line per limit beside the kit's value, and a finding for each
/// kit limit that lies beyond the kit's own grid.
pub fn build(kit_cell: &Cell, area: f64, arcs: &[(String, Arc)], capacitance: &[(String, f64, f64)]) -> Result<(Cell, Vec<String>, Vec<String>)> {
    let data_grid = kit_grid(kit_cell, "pad", data::CLASS.related_pin, TimingType::Combinational)?;
    let mut limits = Vec::new();
    let mut pins = Vec::new();
    for kit_pin in &kit_cell.pins {
        let mut pin = Pin { arcs: Vec::new(), capacitance: None, max_transition: None, max_capacitance: None, ..kit_pin.clone() };
        pin.capacitance = capacitance.iter().find(|(name, _, _)| *name == kit_pin.name).map(|(_, rise, fall)| (*rise, *fall));
        pin.arcs = arcs.iter().filter(|(name, _)| *name == kit_pin.name).map(|(_, arc)| arc.clone()).collect();
        match kit_pin.name.as_str() {
            "pad" => {
                // these are the function and condition that the logic run checks in the netlist
                if pin.function.as_deref() != Some("c2p") || pin.three_state.as_deref() != Some("c2p_en'") {
                    bail!("{}: pad has function {:?} and three_state {:?}, the logic run checks c2p and c2p_en'", kit_cell.name, pin.function, pin.three_state);
                }
                pin.max_capacitance = Some(last(&data_grid.index_2));
                limits.push(Limit::new(&pin, "max_capacitance", last(&data_grid.index_2), kit_pin.max_capacitance, "pF", "the data grid's largest load"));
                if pin.direction == Direction::Inout {
                    let grid = kit_grid(kit_cell, "p2c", "pad", TimingType::Combinational)?;
                    pin.max_transition = Some(last(&grid.index_1));
                    limits.push(Limit::new(&pin, "max_transition", last(&grid.index_1), kit_pin.max_transition, "ns", "the pad to p2c grid's slowest transition"));
                }
            }
            "p2c" => {
                // the logic run checks this function and the arc's sense against it
                if pin.function.as_deref() != Some("pad") {
                    bail!("{}: p2c has function {:?}, the logic run checks pad", kit_cell.name, pin.function);
                }
                let grid = kit_grid(kit_cell, "p2c", pad_to_core::RELATED_PIN, TimingType::Combinational)?;
                pin.max_capacitance = Some(last(&grid.index_2));
                limits.push(Limit::new(&pin, "max_capacitance", last(&grid.index_2), kit_pin.max_capacitance, "pF", "the pad to p2c grid's largest load"));
            }
            "c2p" | "c2p_en" => {
                pin.max_transition = Some(last(&data_grid.index_1));
                pin.direction = Direction::Input;
                limits.push(Limit::new(&pin, "max_transition", last(&data_grid.index_1), kit_pin.max_transition, "ns", "the data grid's slowest transition"));
            }
            other => bail!("{}: pin {other} is not characterised yet", kit_cell.name),
        }
        pins.push(pin);
    }
    let lines = limits.iter().map(Limit::line).collect();
    let findings = limits.iter().filter_map(Limit::finding).collect();
    Ok((Cell { name: kit_cell.name.clone(), area, pad_cell: true, pg_pins: kit_cell.pg_pins.clone(), pins, leakage: Vec::new() }, lines, findings))
}

fn kit_grid<'a>(kit_cell: &'a Cell, pin: &str, related_pin: &str, timing_type: TimingType) -> Result<&'a Table> {
    kit_cell
        .pin(pin)
        .and_then(|pin| pin.arc(related_pin, timing_type))
        .and_then(|arc| arc.cell_rise.as_ref())
        .ok_or_else(|| anyhow!("{}: the kit Liberty has no {related_pin} to {pin} grid to take the limits from", kit_cell.name))
}

fn last(index: &[f64]) -> f64 {
    index[index.len() - 1]
}

/// A limit of ours, taken at the end of the grid it stands for, beside the kit's.
struct Limit {
    pin: String,
    name: &'static str,
    ours: f64,
    kit: Option<f64>,
    unit: &'static str,
    criterion: &'static str,
}

impl Limit {
    fn new(pin: &Pin, name: &'static str, ours: f64, kit: Option<f64>, unit: &'static str, criterion: &'static str) -> Limit {
        Limit { pin: pin.name.clone(), name, ours, kit, unit, criterion }
    }

    fn line(&self) -> String {
        let kit = self.kit.map_or("none".to_string(), |value| format!("{value} {}", self.unit));
        format!("{} {} {} {} ({}), kit {kit}", self.pin, self.name, self.ours, self.unit, self.criterion)
    }

    /// A kit limit beyond the grid's end lets a design use the pin where the kit has no table.
    fn finding(&self) -> Option<String> {
        let kit = self.kit?;
        (kit > self.ours).then(|| format!("kit {} {} {kit} {} lies beyond its own grid, which ends at {} {}", self.pin, self.name, self.unit, self.ours, self.unit))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::testing::output_pin;

    fn limit(ours: f64, kit: Option<f64>) -> Limit {
        let pin = output_pin("p2c", Some("pad"));
        Limit::new(&pin, "max_capacitance", ours, kit, "pF", "the grid's largest load")
    }

    #[test]
    fn kit_limit_just_past_the_grid_is_a_finding() {
        assert!(limit(0.24, Some(0.2401)).finding().is_some());
        assert!(limit(0.24, Some(0.24)).finding().is_none());
        assert!(limit(0.24, None).finding().is_none());
        assert_eq!(limit(0.24, None).line(), "p2c max_capacitance 0.24 pF (the grid's largest load), kit none");
    }
}
