use crate::conditions::Conditions;
use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

/// Deck templates, compiled in so that the tool runs from any folder.
pub const DATA: (&str, &str) = ("decks/data.sp", include_str!("../decks/data.sp"));
pub const CAPACITANCE: (&str, &str) = ("decks/capacitance.sp", include_str!("../decks/capacitance.sp"));
pub const CAPACITANCE_AC: (&str, &str) = ("decks/capacitance_ac.sp", include_str!("../decks/capacitance_ac.sp"));
pub const CAPACITANCE_LOCKIN: (&str, &str) = ("decks/capacitance_lockin.sp", include_str!("../decks/capacitance_lockin.sp"));
pub const RC: (&str, &str) = ("decks/rc.sp", include_str!("../decks/rc.sp"));
pub const ENABLE: (&str, &str) = ("decks/enable.sp", include_str!("../decks/enable.sp"));
pub const DISABLE: (&str, &str) = ("decks/disable.sp", include_str!("../decks/disable.sp"));
pub const DISABLE_SWEEP: (&str, &str) = ("decks/disable_sweep.sp", include_str!("../decks/disable_sweep.sp"));
pub const LOGIC: (&str, &str) = ("decks/logic.sp", include_str!("../decks/logic.sp"));
pub const PAD_TO_CORE: (&str, &str) = ("decks/pad_to_core.sp", include_str!("../decks/pad_to_core.sp"));
pub const PAD_TO_CORE_CHECK: (&str, &str) = ("decks/pad_to_core_check.sp", include_str!("../decks/pad_to_core_check.sp"));
pub const VTH: (&str, &str) = ("decks/vth.sp", include_str!("../decks/vth.sp"));
pub const DEVICE: (&str, &str) = ("decks/device.sp", include_str!("../decks/device.sp"));
pub const LEVEL_SHIFTER: (&str, &str) = ("decks/level_shifter.sp", include_str!("../decks/level_shifter.sp"));
pub const RING: (&str, &str) = ("decks/ring.sp", include_str!("../decks/ring.sp"));
pub const HBT_OP_CML: (&str, &str) = ("decks/hbt_op_cml.sp", include_str!("../decks/hbt_op_cml.sp"));
pub const HBT_OP_CMOS: (&str, &str) = ("decks/hbt_op_cmos.sp", include_str!("../decks/hbt_op_cmos.sp"));
pub const HBT_LOAD: (&str, &str) = ("decks/hbt_load.sp", include_str!("../decks/hbt_load.sp"));
pub const HBT_TRAN: (&str, &str) = ("decks/hbt_tran.sp", include_str!("../decks/hbt_tran.sp"));
pub const HBT_AC: (&str, &str) = ("decks/hbt_ac.sp", include_str!("../decks/hbt_ac.sp"));
pub const HBT_STATIC: (&str, &str) = ("decks/hbt_static.sp", include_str!("../decks/hbt_static.sp"));

/// Solver options of every pad deck.
pub const SPICE_OPTIONS: &str = "reltol=1e-4";

/// Values shared by every pad deck of a unit.
pub fn pad_values(conditions: &Conditions, cell: &str, ports: &[String], netlist: &Path) -> BTreeMap<&'static str, String> {
    let mut values = BTreeMap::new();
    values.insert("cell", cell.to_string());
    values.insert("corner", conditions.corner.clone());
    values.insert("mos", conditions.mos.clone());
    values.insert("res", conditions.res.clone());
    values.insert("netlist", netlist.display().to_string());
    values.insert("temperature", format!("{}", conditions.temperature));
    values.insert("options", SPICE_OPTIONS.to_string());
    values.insert("vdd", format!("{}", conditions.vdd));
    values.insert("iovdd", format!("{}", conditions.iovdd));
    values.insert("ports", ports.join(" "));
    values
}

/// Fills every `{{key}}` of a template. A key without a value, or a value without a key, is an error.
pub fn render(template: (&str, &str), values: &BTreeMap<&str, String>) -> Result<String> {
    let (name, text) = template;
    if !text.starts_with('*') {
        bail!("{name}: a deck must start with a title line beginning with '*'");
    }
    let mut out = String::with_capacity(text.len() + 256);
    let mut used = std::collections::BTreeSet::new();
    for (number, line) in text.lines().enumerate() {
        let mut rest = line;
        while let Some(start) = rest.find("{{") {
            let Some(length) = rest[start..].find("}}") else {
                bail!("{name}:{}: unclosed '{{{{'", number + 1);
            };
            let key = &rest[start + 2..start + length];
            let Some(value) = values.get(key) else {
                bail!("{name}:{}: no value for {{{{{key}}}}}", number + 1);
            };
            used.insert(key);
            out.push_str(&rest[..start]);
            out.push_str(value);
            rest = &rest[start + length + 2..];
        }
        out.push_str(rest);
        out.push('\n');
    }
    for key in values.keys() {
        if !used.contains(key) {
            bail!("{name}: value {key} has no place in the template");
        }
    }
    Ok(out)
}

/// The deck as ngspice reads it, with every `.include` of a file we generate put in place.
/// Kit files (`.lib` sections) are covered by the kit digest instead.
pub fn expanded(deck: &str) -> Result<String> {
    let mut out = String::with_capacity(deck.len());
    for line in deck.lines() {
        let trimmed = line.trim();
        if trimmed.to_ascii_lowercase().starts_with(".include") {
            let path = trimmed[".include".len()..].trim().trim_matches('"').trim_matches('\'');
            let text = fs::read_to_string(Path::new(path)).with_context(|| format!("cannot read included {path}"))?;
            out.push_str(&format!("* begin {path}\n{text}\n* end {path}\n"));
        } else {
            out.push_str(line);
            out.push('\n');
        }
    }
    Ok(out)
}

/// Engineering number for a deck, for example 2.5e-09.
pub fn number(value: f64) -> String {
    format!("{value:.6e}")
}

/// A piecewise-linear source as an `alter` vector.
pub fn pwl(points: &[(f64, f64)]) -> String {
    let items: Vec<String> = points.iter().map(|(t, v)| format!("{} {}", number(*t), number(*v))).collect();
    format!("[ {} ]", items.join(" "))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn renders_every_key() {
        let mut values = BTreeMap::new();
        values.insert("resistance", "1k".to_string());
        values.insert("capacitance", "1p".to_string());
        let deck = render(RC, &values).unwrap();
        assert!(deck.contains("rload in out 1k"));
        assert!(!deck.contains("{{"));
    }

    #[test]
    fn missing_and_unused_values_fail() {
        let mut values = BTreeMap::new();
        values.insert("resistance", "1k".to_string());
        let error = render(RC, &values).unwrap_err().to_string();
        assert!(error.contains("decks/rc.sp:4"), "{error}");
        values.insert("capacitance", "1p".to_string());
        values.insert("unknown", "1".to_string());
        assert!(render(RC, &values).is_err());
    }

    #[test]
    fn garbled_templates_fail() {
        let values = BTreeMap::new();
        assert!(render(("bad.sp", "no title\n.end\n"), &values).is_err());
        assert!(render(("bad.sp", "* title\nr1 a b {{open\n.end\n"), &values).is_err());
    }

    #[test]
    fn missing_include_fails() {
        assert!(expanded("* t\n.include /nonexistent/nokit.sp\n.end\n").is_err());
    }
}
