use anyhow::{Result, anyhow, bail};
use std::ops::Range;
use std::path::Path;

use crate::kit::parse_subckts;

/// Kit antenna subckts and the names of our substitutes.
pub const SUBCKTS: [(&str, &str); 2] = [
    ("dantenna", "dantenna_smooth"),
    ("dpantenna", "dpantenna_smooth"),
];

/// Kit diode models behind them and the names of our copies.
pub const MODELS: [(&str, &str); 6] = [
    ("darea", "darea_smooth"),
    ("dperim", "dperim_smooth"),
    ("dcorner", "dcorner_smooth"),
    ("dparea", "dparea_smooth"),
    ("dpperim", "dpperim_smooth"),
    ("dpcorner", "dpcorner_smooth"),
];

/// Boltzmann constant over the elementary charge, with the CODATA 2018 values that ngspice 45 uses (V/K).
const BOLTZMANN_OVER_CHARGE: f64 = 1.380649e-23 / 1.602176634e-19;
const ZERO_CELSIUS: f64 = 273.15; // K

/// Parameters of the kit's breakdown, which the main junction of a substituted model leaves out.
const BREAKDOWN_PARAMETERS: [&str; 4] = ["bv", "ibv", "nbv", "tcv"];

/// Our name for a kit antenna subckt, in any case, or None for any other name.
pub fn renamed_subckt(name: &str) -> Option<&'static str> {
    SUBCKTS
        .iter()
        .find(|(kit, _)| kit.eq_ignore_ascii_case(name))
        .map(|(_, ours)| *ours)
}

fn renamed_model(name: &str) -> Option<&'static str> {
    MODELS
        .iter()
        .find(|(kit, _)| kit.eq_ignore_ascii_case(name))
        .map(|(_, ours)| *ours)
}

// STATEMENTS

/// Lines with their `+` continuations joined, each with the number of its first line.
fn statements(text: &str) -> Vec<(usize, String)> {
    let mut joined: Vec<(usize, String)> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let line = line.trim_end();
        match (line.strip_prefix('+'), joined.last_mut()) {
            (Some(rest), Some((_, previous))) => {
                previous.push(' ');
                previous.push_str(rest.trim());
            }
            _ => joined.push((index + 1, line.to_string())),
        }
    }
    joined
}

fn is_word_character(character: char) -> bool {
    character.is_ascii_alphanumeric() || character == '_'
}

/// Byte offsets of `word` standing alone in `text`, in any case.
fn word_positions(text: &str, word: &str) -> Vec<usize> {
    let lower = text.to_ascii_lowercase();
    let mut found = Vec::new();
    let mut from = 0;
    while let Some(offset) = lower[from..].find(word) {
        let start = from + offset;
        let end = start + word.len();
        let before = lower[..start].chars().next_back();
        let after = lower[end..].chars().next();
        if !before.is_some_and(is_word_character) && !after.is_some_and(is_word_character) {
            found.push(start);
        }
        from = end;
    }
    found
}

/// End of a parameter value that starts at `start`: a quoted or braced expression, or one token.
fn value_end(text: &str, start: usize) -> Option<usize> {
    let rest = &text[start..];
    let end = match rest.chars().next()? {
        '\'' => rest[1..].find('\'').map(|close| close + 2)?,
        '{' => rest.find('}').map(|close| close + 1)?,
        _ => rest
            .find(|c: char| c.is_whitespace() || c == ')' || c == ',')
            .unwrap_or(rest.len()),
    };
    (end > 0).then_some(start + end)
}

// PARAMETERS

/// One `name = value` of a statement, with the byte range from the name to the end of the value.
struct Parameter {
    name: String, // lower case
    value: String,
    span: Range<usize>,
}

/// Every `name = value` of a statement, with or without spaces around `=`.
fn parameters(statement: &str) -> Vec<Parameter> {
    let mut found = Vec::new();
    let mut from = 0;
    while let Some(offset) = statement[from..].find('=') {
        let equals = from + offset;
        let name_end = statement[..equals].trim_end().len();
        let name_start = statement[..name_end]
            .char_indices()
            .rev()
            .find(|(_, character)| !is_word_character(*character))
            .map_or(0, |(index, character)| index + character.len_utf8());
        let after = &statement[equals + 1..];
        let value_start = equals + 1 + after.len() - after.trim_start().len();
        let Some(end) = value_end(statement, value_start) else {
            from = equals + 1;
            continue;
        };
        if name_start < name_end {
            found.push(Parameter {
                name: statement[name_start..name_end].to_ascii_lowercase(),
                value: statement[value_start..end].to_string(),
                span: name_start..end,
            });
        }
        from = end;
    }
    found
}

/// The statement with every `name = VALUE` of the named parameters removed. Any other form is left in place.
fn without(statement: &str, names: &[&str]) -> String {
    let mut text = statement.to_string();
    for parameter in parameters(statement).iter().rev() {
        if names.contains(&parameter.name.as_str()) {
            let begin = text[..parameter.span.start].trim_end().len();
            text.replace_range(begin..parameter.span.end, "");
        }
    }
    text
}

/// One .model statement of the kit with its parameters.
struct KitModel<'a> {
    name: &'static str,
    path: &'a Path,
    line: usize,
    statement: &'a str,
    parameters: Vec<Parameter>,
}

impl KitModel<'_> {
    fn text(&self, name: &str) -> Option<&str> {
        self.parameters
            .iter()
            .rev()
            .find(|parameter| parameter.name == name)
            .map(|parameter| parameter.value.as_str())
    }

    fn number(&self, name: &str) -> Result<Option<f64>> {
        let Some(text) = self.text(name) else {
            return Ok(None);
        };
        match text.parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(Some(value)),
            _ => bail!(
                "{}:{}: model {}: {name}={text} is not a number",
                self.path.display(),
                self.line,
                self.name
            ),
        }
    }

    fn number_or(&self, name: &str, default: f64) -> Result<f64> {
        Ok(self.number(name)?.unwrap_or(default))
    }

    fn error(&self, message: &str) -> anyhow::Error {
        anyhow!(
            "{}:{}: model {}: {message}",
            self.path.display(),
            self.line,
            self.name
        )
    }
}

// SOFT BREAKDOWN

/// The kit's soft-breakdown branch of one model in the form of a plain junction:
/// is·exp(V/(nbv·Vt)) at reverse bias V, with is following ngspice's eg rule at xti = 0.
struct Branch {
    saturation: f64, // ibv·exp(-bv/(nbv·Vt)) at tnom, A
    emission: f64,   // nbv
    activation: f64, // (bv + tcv·Tnom)/nbv with Tnom in K, V
    tnom: f64,       // C
    transit: Vec<String>,
}

/// The branch of a model on which ngspice 45 applies the soft breakdown from 3·n·Vt of reverse bias on,
/// or None for a model whose breakdown starts far beyond that or that has none.
fn soft_breakdown(model: &KitModel) -> Result<Option<Branch>> {
    let Some(breakdown) = model.number("bv")? else {
        return Ok(None);
    };
    let current = model.number_or("ibv", 1e-3)?;
    let emission = model.number_or("n", 1.0)?;
    let breakdown_emission = model.number_or("nbv", emission)?;
    let saturation = model.number_or("is", 1e-14)?;
    let coefficient = model.number_or("tcv", 0.0)?;
    let tnom = model.number("tnom")?;

    // ngspice moves its breakdown voltage to where ibv·exp(-(bv - V)/(nbv·Vt)) meets is, unless ibv
    // is below is·bv/Vt. When that point lies inside 3·n·Vt, the branch replaces the reverse current
    // there with a step.
    let nominal = tnom.unwrap_or(27.0) + ZERO_CELSIUS;
    let thermal = BOLTZMANN_OVER_CHARGE * nominal;
    let onset = 3.0 * emission * thermal;
    let at_onset = current * (-(breakdown - onset) / (breakdown_emission * thermal)).exp();
    if at_onset <= saturation || current < saturation * breakdown / thermal {
        return Ok(None);
    }

    let Some(tnom) = tnom else {
        return Err(
            model.error("tnom must be given, because the soft-breakdown branch is written for it")
        );
    };
    if model.number("level")?.is_some_and(|level| level != 1.0) {
        return Err(model.error("only level 1 is handled, where ibv does not scale with area"));
    }
    if model.number("tlev")?.is_some_and(|tlev| tlev != 0.0) {
        return Err(model.error("only tlev 0 is handled, where bv falls by tcv per kelvin"));
    }
    if model.text("ikr").is_some() {
        return Err(
            model.error("ikr limits the soft-breakdown current, which the branch does not follow")
        );
    }
    let transit = ["tt", "ttt1", "ttt2"]
        .iter()
        .filter_map(|name| model.text(name).map(|value| format!("{name}={value}")))
        .collect();
    Ok(Some(Branch {
        saturation: current * (-breakdown / (breakdown_emission * thermal)).exp(),
        emission: breakdown_emission,
        activation: (breakdown + coefficient * nominal) / breakdown_emission,
        tnom,
        transit,
    }))
}

/// Fails on anything in a statement that is not its name, its type or a `name = value`.
fn check_pairs(model: &KitModel) -> Result<()> {
    let mut rest = model.statement.to_string();
    for parameter in model.parameters.iter().rev() {
        rest.replace_range(parameter.span.clone(), " ");
    }
    let rest = rest.replace(['(', ')'], " ");
    let stray: Vec<&str> = rest.split_whitespace().skip(3).collect();
    if !stray.is_empty() {
        return Err(model.error(&format!("'{}' is not a name=value pair", stray.join(" "))));
    }
    Ok(())
}

// COPY

/// SPICE text with substitutes for the kit's antenna subckts and their diode models.
///
/// A model on which ngspice applies the soft breakdown from 3·n·Vt on becomes three: the kit's
/// model without its breakdown, a reverse-connected junction `_breakdown` with n = nbv and the
/// kit's tt, which carries is·(exp(V/(nbv·Vt)) - 1), and two `_offset` junctions in anti-series,
/// which add is once the bias exceeds a few Vt. Every other model is copied as it is, renamed.
pub fn antenna_substitute(diodes_lib_text: &str, path: &Path) -> Result<String> {
    let mut text = format!(
        "* generated by ecpadwear at run time from the kit's diodes.lib ({}): antenna diodes with a continuous soft breakdown\n",
        path.display()
    );

    // models
    let statements = statements(diodes_lib_text);
    let mut substituted = Vec::new();
    for (kit, ours) in MODELS {
        let found: Vec<&(usize, String)> = statements
            .iter()
            .filter(|(_, statement)| {
                let mut words = statement.split_whitespace();
                words
                    .next()
                    .is_some_and(|word| word.eq_ignore_ascii_case(".model"))
                    && words
                        .next()
                        .is_some_and(|word| word.eq_ignore_ascii_case(kit))
            })
            .collect();
        let (line, statement) = match found.as_slice() {
            [one] => *one,
            [] => bail!("{}: model {kit} not found", path.display()),
            [first, second, ..] => bail!(
                "{}: model {kit} is defined at lines {} and {}",
                path.display(),
                first.0,
                second.0
            ),
        };
        let model = KitModel {
            name: kit,
            path,
            line: *line,
            statement,
            parameters: parameters(statement),
        };
        check_pairs(&model)?;
        let branch = soft_breakdown(&model)?;
        let mut copy = match branch {
            Some(_) => without(model.statement, &BREAKDOWN_PARAMETERS),
            None => model.statement.to_string(),
        };
        let name = word_positions(&copy, kit)[0];
        copy.replace_range(name..name + kit.len(), ours);
        if let Some(branch) = branch {
            let transit = branch.transit.join(" ");
            text.push_str(&format!(
                "* {kit}: reverse current ibv*exp(-(bv-tcv*(T-tnom)-V)/(nbv*Vt)) from {kit}_breakdown and {kit}_offset\n"
            ));
            text.push_str(&copy);
            text.push('\n');
            text.push_str(&format!(
                ".model {kit}_breakdown d (tnom={} is={:.9e} n={} eg={:.9e} xti=0 {transit})\n",
                branch.tnom,
                branch.saturation,
                branch.emission,
                branch.activation * branch.emission
            ));
            text.push_str(&format!(
                ".model {kit}_offset d (tnom={} is={:.9e} n=1 eg={:.9e} xti=0)\n",
                branch.tnom, branch.saturation, branch.activation
            ));
            substituted.push(kit);
        } else {
            text.push_str(&copy);
            text.push('\n');
        }
    }

    // subckts
    let subckts = parse_subckts(diodes_lib_text, path)?;
    for (kit, ours) in SUBCKTS {
        let subckt = subckts
            .iter()
            .find(|subckt| subckt.name.eq_ignore_ascii_case(kit))
            .ok_or_else(|| anyhow!("{}: subckt {kit} not found", path.display()))?;
        let at = format!("{}:{}: subckt {kit}", path.display(), subckt.line);
        text.push('\n');
        text.push_str(&format!(".subckt {ours} {}\n", subckt.ports.join(" ")));
        for line in &subckt.body {
            let trimmed = line.trim_start();
            let first = trimmed.chars().next().unwrap_or('*');
            if first == '*' || trimmed.to_ascii_lowercase().starts_with(".param") {
                text.push_str(line);
                text.push('\n');
                continue;
            }
            if !first.eq_ignore_ascii_case(&'d') {
                bail!("{at} holds a line the copy does not handle: {trimmed}");
            }
            let mut words: Vec<&str> = trimmed.split_whitespace().collect();
            let model = words.get(3).copied().unwrap_or("");
            let Some(renamed) = renamed_model(model) else {
                bail!("{at} uses diode model '{model}', which is not copied");
            };
            words[3] = renamed;
            text.push_str(&words.join(" "));
            text.push('\n');

            let Some(kit_model) = substituted
                .iter()
                .find(|name| name.eq_ignore_ascii_case(model))
            else {
                continue;
            };
            let (instance, anode, cathode) = (words[0], words[1], words[2]);
            if let Some(extra) = words[4..]
                .iter()
                .find(|word| !word.to_ascii_lowercase().starts_with("area="))
            {
                bail!(
                    "{at}: {instance} of model {model} carries {extra}, which the soft-breakdown branch does not follow"
                );
            }
            let node = format!("{}_offset", instance.to_ascii_lowercase());
            if subckt
                .body
                .iter()
                .chain(subckt.ports.iter())
                .any(|line| !word_positions(line, &node).is_empty())
            {
                bail!("{at} already uses the name {node}");
            }
            text.push_str(&format!(
                "{instance}_breakdown {cathode} {anode} {kit_model}_breakdown\n"
            ));
            text.push_str(&format!(
                "{instance}_offset_anode {anode} {node} {kit_model}_offset\n"
            ));
            text.push_str(&format!(
                "{instance}_offset_cathode {cathode} {node} {kit_model}_offset\n"
            ));
        }
        text.push_str(&format!(".ends {ours}\n"));
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeMap;
    use std::path::PathBuf;

    fn kit_diodes() -> (String, PathBuf) {
        crate::testing::kit_file("libs.tech/ngspice/models/diodes.lib")
    }

    fn case(name: &str) -> (String, PathBuf) {
        crate::testing::case(&format!("netlist/{name}"))
    }

    fn named(statement: &str) -> BTreeMap<String, String> {
        parameters(statement)
            .into_iter()
            .map(|parameter| (parameter.name, parameter.value))
            .collect()
    }

    fn model_line<'a>(text: &'a str, name: &str) -> &'a str {
        text.lines()
            .find(|line| {
                let mut words = line.split_whitespace();
                words
                    .next()
                    .is_some_and(|word| word.eq_ignore_ascii_case(".model"))
                    && words.next() == Some(name)
            })
            .unwrap_or_else(|| panic!("no model {name}"))
    }

    fn number(text: &str, model: &str, name: &str) -> f64 {
        named(model_line(text, model))[name].parse().unwrap()
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() <= 1e-6 * expected.abs()
    }

    // KIT FILE

    #[test]
    fn kit_models_are_split_or_copied() {
        let (kit, path) = kit_diodes();
        let copy = antenna_substitute(&kit, &path).unwrap();
        assert!(copy.starts_with("* generated by ecpadwear at run time from the kit's diodes.lib"));

        // darea and dperim lose their breakdown to the branch, the others are copied unchanged
        for (kit_name, ours) in MODELS {
            let mut original = named(model_line(&kit, kit_name));
            let copied = named(model_line(&copy, ours));
            if ["darea", "dperim"].contains(&kit_name) {
                for name in BREAKDOWN_PARAMETERS {
                    original.remove(name);
                }
                assert!(
                    copy.contains(&format!(".model {kit_name}_breakdown d (")),
                    "{copy}"
                );
            } else {
                assert!(!copy.contains(&format!("{kit_name}_breakdown")), "{copy}");
            }
            assert_eq!(original, copied, "{kit_name}");
        }

        // by hand: is = ibv*exp(-bv/(nbv*Vt)) at 27 C, eg = (bv + tcv*300.15 K)/nbv per unit of n
        assert!(close(
            number(&copy, "darea_breakdown", "is"),
            3.48322081e-11
        ));
        assert!(close(number(&copy, "darea_breakdown", "n"), 48.9));
        assert!(close(number(&copy, "darea_breakdown", "eg"), 11.94015));
        assert!(close(number(&copy, "darea_offset", "eg"), 11.94015 / 48.9));
        assert!(close(number(&copy, "darea_offset", "is"), 3.48322081e-11));
        assert!(close(
            number(&copy, "dperim_breakdown", "is"),
            1.03336995e-18
        ));
        assert!(close(number(&copy, "dperim_breakdown", "eg"), 31.86));
        assert_eq!(
            named(model_line(&copy, "darea_breakdown"))["tt"],
            "7.009E-007"
        );
        assert_eq!(named(model_line(&copy, "darea_offset")).get("tt"), None);

        assert!(copy.contains(".subckt dantenna_smooth 1 2\n"));
        for line in [
            "D1 1 2 darea_smooth area=DEV_A",
            "D1_breakdown 2 1 darea_breakdown",
            "D1_offset_anode 1 d1_offset darea_offset",
            "D1_offset_cathode 2 d1_offset darea_offset",
            "D2_breakdown 2 1 dperim_breakdown",
            "D3 1 2 dcorner_smooth area=DEV_C",
            ".ends dantenna_smooth",
            "D1 1 2 dparea_smooth area=DEV_A",
            "D3 1 2 dpcorner_smooth area=DEV_C",
            ".ends dpantenna_smooth",
        ] {
            assert!(
                copy.lines().any(|copied| copied == line),
                "{line} in\n{copy}"
            );
        }
        let instances = copy.lines().filter(|line| line.starts_with('D')).count();
        assert_eq!(instances, 12);
        for (kit_name, _) in SUBCKTS.iter().chain(MODELS.iter()) {
            assert!(
                !copy
                    .lines()
                    .filter(|line| !line.starts_with('*'))
                    .any(|line| !word_positions(line, kit_name).is_empty()),
                "{kit_name} left under its kit name"
            );
        }
    }

    #[test]
    fn kit_text_without_darea_names_the_file() {
        let (kit, path) = kit_diodes();
        let cut: String = kit
            .lines()
            .filter(|line| !line.starts_with(".MODEL darea "))
            .map(|line| format!("{line}\n"))
            .collect();
        let error = antenna_substitute(&cut, &path).unwrap_err().to_string();
        assert!(
            error.contains(&format!("{}: model darea not found", path.display())),
            "{error}"
        );
    }

    #[test]
    fn garbled_ibv_in_kit_text_names_file_and_line() {
        let (kit, path) = kit_diodes();
        let line = kit
            .lines()
            .position(|line| line.starts_with(".MODEL darea "))
            .unwrap()
            + 1;
        let garbled = kit.replacen("ibv=3.458E-007", "ibv=3.458E-0O7", 1);
        let error = antenna_substitute(&garbled, &path).unwrap_err().to_string();
        assert!(
            error.contains(&format!("{}:{line}: model darea", path.display())),
            "{error}"
        );
        assert!(error.contains("ibv=3.458E-0O7 is not a number"), "{error}");
    }

    // PARAMETERS

    #[test]
    fn parameters_are_read_with_and_without_spaces() {
        let found = named(".model a d (tnom=27 m =0.5 nbv = 48.9 NBV='2*x' cj={c*2},vj=0.7)");
        assert_eq!(found["tnom"], "27");
        assert_eq!(found["m"], "0.5");
        assert_eq!(found["nbv"], "'2*x'");
        assert_eq!(found["cj"], "{c*2}");
        assert_eq!(found["vj"], "0.7");
    }

    #[test]
    fn spaced_and_plain_parameters_are_removed() {
        assert_eq!(
            without(".model a d (bv=11 nbv = 48.9 isr=1)", &["nbv"]),
            ".model a d (bv=11 isr=1)"
        );
        assert_eq!(
            without(
                ".model a d (bv=11 ibv=1e-7 nbv=11.85 tcv=0.001 n=1)",
                &BREAKDOWN_PARAMETERS
            ),
            ".model a d ( n=1)"
        );
        assert_eq!(
            without(".model a d (NBV='2*x' n=1)", &["nbv"]),
            ".model a d ( n=1)"
        );
        assert_eq!(
            without(".model a d (nbv={2 * x} nbv=3 n=1)", &["nbv"]),
            ".model a d ( n=1)"
        );
        assert_eq!(
            without(".model a d (nbvl=3 ibv=1)", &["nbv"]),
            ".model a d (nbvl=3 ibv=1)"
        );
        assert_eq!(
            without(".model a d (nbv 3)", &["nbv"]),
            ".model a d (nbv 3)"
        );
    }

    // CASES

    #[test]
    fn made_up_library_is_copied() {
        let (text, path) = case("diodes_small.lib");
        let copy = antenna_substitute(&text, &path).unwrap();
        assert!(
            copy.contains(".model darea_smooth d (tnom=27 is=1e-19 n=1)\n"),
            "{copy}"
        );
        assert!(
            copy.contains(".MODEL dperim_smooth D (tnom=27 is=1e-21 cj=1e-17)\n"),
            "{copy}"
        );
        assert!(
            copy.contains(".model darea_breakdown d (tnom=27 is="),
            "{copy}"
        );
        assert!(
            copy.contains(".model dperim_offset d (tnom=27 is="),
            "{copy}"
        );
        assert!(
            copy.contains(".model dparea_smooth d (is=1e-20 bv=12 ibv=1e-6 nbv=11 tt=1e-12)\n"),
            "{copy}"
        );
        assert!(
            copy.contains(".model dpperim_smooth d (is=1e-20 NBV='2*5')\n"),
            "{copy}"
        );
        assert!(
            copy.contains("D1_breakdown 2 1 darea_breakdown\n"),
            "{copy}"
        );
        assert!(!copy.contains("dparea_breakdown"), "{copy}");
    }

    #[test]
    fn garbled_ibv_names_file_and_line() {
        let (text, path) = case("diodes_garbled_ibv.lib");
        let error = antenna_substitute(&text, &path).unwrap_err().to_string();
        assert!(
            error.contains("diodes_garbled_ibv.lib:2: model darea"),
            "{error}"
        );
        assert!(error.contains("ibv=3.458E-0O7 is not a number"), "{error}");
    }

    #[test]
    fn missing_tnom_of_a_split_model_is_an_error() {
        let (text, path) = case("diodes_small.lib");
        let error = antenna_substitute(&text.replacen("tnom=27 ", "", 1), &path)
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("diodes_small.lib:1: model darea: tnom must be given"),
            "{error}"
        );
    }

    #[test]
    fn what_the_branch_cannot_follow_is_an_error() {
        let (text, path) = case("diodes_small.lib");
        for (from, to, expected) in [
            (
                "nbv = 40",
                "nbv = 40 level=3",
                "diodes_small.lib:1: model darea: only level 1",
            ),
            (
                "nbv = 40",
                "nbv = 40 tlev=1",
                "diodes_small.lib:1: model darea: only tlev 0",
            ),
            (
                "nbv = 40",
                "nbv = 40 ikr=1e-9",
                "diodes_small.lib:1: model darea: ikr limits",
            ),
            (
                "darea area=a",
                "darea area=a m=2",
                "D1 of model darea carries m=2",
            ),
        ] {
            let error = antenna_substitute(&text.replacen(from, to, 1), &path)
                .unwrap_err()
                .to_string();
            assert!(error.contains(expected), "{error}");
        }
    }

    #[test]
    fn missing_subckt_names_the_file() {
        let (text, path) = case("diodes_no_dpantenna.lib");
        let error = antenna_substitute(&text, &path).unwrap_err().to_string();
        assert!(error.contains("diodes_no_dpantenna.lib"), "{error}");
        assert!(error.contains("subckt dpantenna not found"), "{error}");
    }

    #[test]
    fn missing_model_names_the_file() {
        let (text, path) = case("diodes_no_dpcorner.lib");
        let error = antenna_substitute(&text, &path).unwrap_err().to_string();
        assert!(error.contains("diodes_no_dpcorner.lib"), "{error}");
        assert!(error.contains("model dpcorner not found"), "{error}");
    }

    #[test]
    fn nbv_without_equals_names_file_and_line() {
        let (text, path) = case("diodes_nbv_garbled.lib");
        let error = antenna_substitute(&text, &path).unwrap_err().to_string();
        assert!(
            error.contains("diodes_nbv_garbled.lib:3: model dperim"),
            "{error}"
        );
        assert!(
            error.contains("'nbv 100' is not a name=value pair"),
            "{error}"
        );
    }

    #[test]
    fn foreign_model_in_subckt_is_an_error() {
        let (text, path) = case("diodes_foreign_model.lib");
        let error = antenna_substitute(&text, &path).unwrap_err().to_string();
        assert!(error.contains("diodes_foreign_model.lib:11"), "{error}");
        assert!(error.contains("'dwell'"), "{error}");
    }

    #[test]
    fn duplicate_model_is_an_error() {
        let (text, path) = case("diodes_duplicate_model.lib");
        let error = antenna_substitute(&text, &path).unwrap_err().to_string();
        assert!(
            error.contains("model darea is defined at lines 1 and 7"),
            "{error}"
        );
    }

    #[test]
    fn empty_file_is_an_error() {
        let error = antenna_substitute("", Path::new("empty.lib"))
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("empty.lib: model darea not found"),
            "{error}"
        );
    }
}
