use crate::liberty::{Cell, Pin, TimingSense, TimingType};

const ARCS: &str = "three-state arcs";
const RELATED_PIN: &str = "related pin";
const SENSE: &str = "timing sense";
const LOGIC: &str = "logic run";

/// What our logic run showed for one pad, spelled `c2p_en'` or `c2p_en` and `c2p` or `c2p'`.
/// None where the run could not decide.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Observed {
    pub three_state: Option<String>,
    pub function: Option<String>,
}

/// Findings of the tri-state arc rules for one pad. Each names the cell, the pin and the rule
/// (three-state arcs, related pin, timing sense or logic run) in the form "cell pin P, R rule: ...".
pub fn check(cell: &Cell, enable: &str, observed: Option<&Observed>) -> Vec<String> {
    let mut findings = Vec::new();
    let mut report = |pin: &Pin, rule: &str, detail: String| {
        findings.push(format!(
            "{} pin {}, {rule} rule: {detail}",
            cell.name, pin.name
        ));
    };

    for pin in &cell.pins {
        // arcs from another pin than the enable
        for arc in &pin.arcs {
            let three_state_arc = matches!(
                arc.timing_type,
                TimingType::ThreeStateEnable | TimingType::ThreeStateDisable
            );
            if three_state_arc && arc.related_pin != enable {
                report(
                    pin,
                    RELATED_PIN,
                    format!(
                        "the {} arc has related_pin : \"{}\", not the enable pin {enable}",
                        arc.timing_type.liberty_name(),
                        arc.related_pin
                    ),
                );
            }
        }

        let Some(three_state) = pin.three_state.as_deref() else {
            for timing_type in [TimingType::ThreeStateEnable, TimingType::ThreeStateDisable] {
                if pin.arcs.iter().any(|arc| arc.timing_type == timing_type) {
                    report(
                        pin,
                        ARCS,
                        format!(
                            "the pin has a {} arc but no three_state attribute",
                            timing_type.liberty_name()
                        ),
                    );
                }
            }
            continue;
        };

        // arc presence
        for timing_type in [TimingType::ThreeStateEnable, TimingType::ThreeStateDisable] {
            if !pin.arcs.iter().any(|arc| arc.timing_type == timing_type) {
                report(
                    pin,
                    ARCS,
                    format!(
                        "three_state : \"{three_state}\" is given, but the pin has no {} arc",
                        timing_type.liberty_name()
                    ),
                );
            }
        }

        // sense against the polarity of three_state
        match literal(three_state) {
            None => report(
                pin,
                SENSE,
                format!(
                    "three_state expression \"{three_state}\" is not a single enable pin, so its polarity is not checked"
                ),
            ),
            Some(literal) if literal.pin != enable => report(
                pin,
                SENSE,
                format!(
                    "three_state expression \"{three_state}\" names {}, not the enable pin {enable}, so its polarity is not checked",
                    literal.pin
                ),
            ),
            Some(literal) => {
                for arc in pin.arcs.iter().filter(|arc| arc.related_pin == enable) {
                    // three_state is true while the pad is high-impedance, so "en'" is enabled by a rising en
                    let expected = match (arc.timing_type, literal.inverted) {
                        (TimingType::Combinational | TimingType::RisingEdge, _) => continue,
                        (TimingType::ThreeStateEnable, true)
                        | (TimingType::ThreeStateDisable, false) => TimingSense::PositiveUnate,
                        (TimingType::ThreeStateEnable, false)
                        | (TimingType::ThreeStateDisable, true) => TimingSense::NegativeUnate,
                    };
                    if arc.timing_sense != expected {
                        report(
                            pin,
                            SENSE,
                            format!(
                                "the {} arc from {enable} has timing_sense : {}, but three_state : \"{three_state}\" (high-impedance while {enable} is {}) needs {}",
                                arc.timing_type.liberty_name(),
                                sense_name(arc.timing_sense),
                                if literal.inverted { "low" } else { "high" },
                                sense_name(expected)
                            ),
                        );
                    }
                }
            }
        }

        // our logic run
        let Some(observed) = observed else {
            report(pin, LOGIC, "not checked, no logic run was given".into());
            continue;
        };
        for (attribute, kit, ours) in [
            (
                "three_state",
                Some(three_state),
                observed.three_state.as_deref(),
            ),
            (
                "function",
                pin.function.as_deref(),
                observed.function.as_deref(),
            ),
        ] {
            if let Some(detail) = compare(attribute, kit, ours) {
                report(pin, LOGIC, detail);
            }
        }
    }

    if !cell.pins.iter().any(|pin| pin.three_state.is_some()) {
        findings.push(format!(
            "{}, {ARCS} rule: no pin has a three_state attribute, so the timing sense and logic run rules are not checked",
            cell.name
        ));
    }
    findings
}

fn compare(attribute: &str, kit: Option<&str>, ours: Option<&str>) -> Option<String> {
    let Some(ours) = ours else {
        return Some(format!("our logic run does not decide the {attribute}"));
    };
    let Some(kit) = kit else {
        return Some(format!(
            "the kit gives no {attribute}, our logic run gives {ours}"
        ));
    };
    let Some(our_form) = normalise(ours) else {
        return Some(format!(
            "our logic run's {attribute} \"{ours}\" is not a single pin, so it is not compared"
        ));
    };
    let Some(kit_form) = normalise(kit) else {
        return Some(format!(
            "{attribute} : \"{kit}\" is not a single pin, so it is not compared with our logic run's {ours}"
        ));
    };
    (kit_form != our_form)
        .then(|| format!("{attribute} : \"{kit}\" in the kit, but our logic run gives {our_form}"))
}

fn sense_name(sense: TimingSense) -> &'static str {
    match sense {
        TimingSense::PositiveUnate => "positive_unate",
        TimingSense::NegativeUnate => "negative_unate",
        TimingSense::NonUnate => "non_unate",
    }
}

// SINGLE-PIN EXPRESSIONS

#[derive(Debug, PartialEq, Eq)]
struct Literal {
    pin: String,
    inverted: bool,
}

#[derive(Debug, PartialEq, Eq)]
enum Token {
    Name(String),
    Not,   // prefix !
    Prime, // postfix '
    Open,
    Close,
}

/// A Liberty expression of one pin, `en'`, `!en`, `(en)'`, `en` or `(en)` with any spaces,
/// spelled `en'` or `en`. None for anything else, a constant included.
pub fn normalise(expression: &str) -> Option<String> {
    literal(expression).map(|literal| {
        if literal.inverted {
            format!("{}'", literal.pin)
        } else {
            literal.pin
        }
    })
}

fn literal(expression: &str) -> Option<Literal> {
    let tokens = tokens(expression)?;
    match parse(&tokens)? {
        (pin, inverted, []) => Some(Literal {
            pin: pin.to_string(),
            inverted,
        }),
        _ => None,
    }
}

// Two names in a row stay two tokens, because a space between names is an AND in Liberty.
fn tokens(expression: &str) -> Option<Vec<Token>> {
    let mut tokens = Vec::new();
    let mut name = String::new();
    for character in expression.chars() {
        if character.is_ascii_alphanumeric() || character == '_' {
            name.push(character);
            continue;
        }
        if !name.is_empty() {
            tokens.push(Token::Name(std::mem::take(&mut name)));
        }
        match character {
            '!' => tokens.push(Token::Not),
            '\'' => tokens.push(Token::Prime),
            '(' => tokens.push(Token::Open),
            ')' => tokens.push(Token::Close),
            space if space.is_whitespace() => {}
            _ => return None,
        }
    }
    if !name.is_empty() {
        tokens.push(Token::Name(name));
    }
    Some(tokens)
}

/// One pin under any nesting of !, ' and parentheses, with the tokens left after it.
fn parse(tokens: &[Token]) -> Option<(&str, bool, &[Token])> {
    let (first, rest) = tokens.split_first()?;
    let (pin, mut inverted, mut rest) = match first {
        Token::Not => {
            let (pin, inverted, rest) = parse(rest)?;
            (pin, !inverted, rest)
        }
        Token::Open => {
            let (pin, inverted, rest) = parse(rest)?;
            let (Token::Close, rest) = rest.split_first()? else {
                return None;
            };
            (pin, inverted, rest)
        }
        Token::Name(name) if !name.chars().all(|character| character.is_ascii_digit()) => {
            (name.as_str(), false, rest)
        }
        _ => return None,
    };
    while let Some((Token::Prime, after)) = rest.split_first() {
        inverted = !inverted;
        rest = after;
    }
    Some((pin, inverted, rest))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::read::read_library;
    use crate::testing::{case, kit_file};

    const RULES: [&str; 4] = [ARCS, RELATED_PIN, SENSE, LOGIC];

    fn tristate(name: &str) -> Cell {
        let (_, path) = case(&format!("liberty/tristate/{name}.lib"));
        let library = read_library(&path).unwrap();
        let [cell_name] = library.cell_names()[..] else {
            panic!("{name}.lib must hold one cell");
        };
        library.cell(cell_name).unwrap()
    }

    fn kit_like() -> Observed {
        Observed {
            three_state: Some("c2p_en'".into()),
            function: Some("c2p".into()),
        }
    }

    /// The rule each finding names, in order.
    fn rules_of(findings: &[String]) -> Vec<&'static str> {
        findings
            .iter()
            .map(|finding| {
                let found: Vec<&str> = RULES
                    .into_iter()
                    .filter(|rule| finding.contains(&format!(", {rule} rule: ")))
                    .collect();
                let [rule] = found[..] else {
                    panic!("no single rule in {finding}");
                };
                rule
            })
            .collect()
    }

    // KIT FILES

    #[test]
    fn kit_pads_pass() {
        let (_, path) = kit_file("libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib");
        let library = read_library(&path).unwrap();
        for size in ["4mA", "16mA", "30mA"] {
            for kind in ["TriOut", "InOut"] {
                let cell = library.cell(&format!("sg13g2_IOPad{kind}{size}")).unwrap();
                let findings = check(&cell, "c2p_en", Some(&kit_like()));
                assert!(findings.is_empty(), "{findings:?}");
            }
        }
    }

    // OWN CASES

    #[test]
    fn correct_pad_has_no_finding() {
        let cell = tristate("good");
        assert_eq!(
            check(&cell, "c2p_en", Some(&kit_like())),
            Vec::<String>::new()
        );

        let findings = check(&cell, "c2p_en", None);
        assert_eq!(rules_of(&findings), [LOGIC]);
        assert!(findings[0].contains("not checked"), "{findings:?}");
    }

    #[test]
    fn mis_sensed_enable_arc() {
        let findings = check(&tristate("mis_sensed"), "c2p_en", Some(&kit_like()));
        assert_eq!(rules_of(&findings), [SENSE], "{findings:?}");
        assert!(
            findings[0].starts_with("nokit_mis_sensed pin pad,"),
            "{findings:?}"
        );
        assert!(
            findings[0]
                .contains("three_state_enable arc from c2p_en has timing_sense : negative_unate"),
            "{findings:?}"
        );
        assert!(findings[0].contains("needs positive_unate"), "{findings:?}");
    }

    #[test]
    fn missing_enable_or_disable_arc() {
        for (name, missing) in [
            ("no_enable", "three_state_enable"),
            ("no_disable", "three_state_disable"),
        ] {
            let findings = check(&tristate(name), "c2p_en", Some(&kit_like()));
            assert_eq!(rules_of(&findings), [ARCS], "{name}: {findings:?}");
            assert!(
                findings[0].contains(&format!("no {missing} arc")),
                "{findings:?}"
            );
        }
    }

    #[test]
    fn wrong_related_pin() {
        let findings = check(&tristate("wrong_related_pin"), "c2p_en", Some(&kit_like()));
        assert_eq!(rules_of(&findings), [RELATED_PIN], "{findings:?}");
        assert!(
            findings[0].contains("three_state_disable arc has related_pin : \"c2p\""),
            "{findings:?}"
        );
    }

    #[test]
    fn opposite_polarity_with_kit_senses() {
        let cell = tristate("low_enable_kit_senses");
        let observed = Observed {
            three_state: Some("c2p_en".into()),
            function: Some("c2p".into()),
        };
        let findings = check(&cell, "c2p_en", Some(&observed));
        assert_eq!(rules_of(&findings), [SENSE, SENSE], "{findings:?}");
        assert!(
            findings[0].contains(
                "three_state_disable arc from c2p_en has timing_sense : negative_unate, but three_state : \"c2p_en\" (high-impedance while c2p_en is high) needs positive_unate"
            ),
            "{findings:?}"
        );
        assert!(
            findings[1]
                .contains("three_state_enable arc from c2p_en has timing_sense : positive_unate"),
            "{findings:?}"
        );
    }

    #[test]
    fn opposite_polarity_found_by_logic_run() {
        let cell = tristate("low_enable");
        let findings = check(&cell, "c2p_en", Some(&kit_like()));
        assert_eq!(rules_of(&findings), [LOGIC], "{findings:?}");
        assert!(
            findings[0]
                .contains("three_state : \"c2p_en\" in the kit, but our logic run gives c2p_en'"),
            "{findings:?}"
        );

        // the same pad agrees with a run that saw an active-low enable
        let low = Observed {
            three_state: Some("(c2p_en)".into()),
            function: Some("(c2p)".into()),
        };
        assert_eq!(check(&cell, "c2p_en", Some(&low)), Vec::<String>::new());
    }

    #[test]
    fn undecided_logic_run_and_wrong_function() {
        let cell = tristate("good");
        let undecided = Observed {
            three_state: None,
            function: Some("c2p'".into()),
        };
        let findings = check(&cell, "c2p_en", Some(&undecided));
        assert_eq!(rules_of(&findings), [LOGIC, LOGIC], "{findings:?}");
        assert!(findings[0].contains("our logic run does not decide the three_state"));
        assert!(
            findings[1].contains("function : \"c2p\" in the kit, but our logic run gives c2p'")
        );
    }

    #[test]
    fn spellings_normalise() {
        for spelling in [
            "c2p_en'",
            "!c2p_en",
            "(c2p_en)'",
            " ( c2p_en ) ' ",
            "! c2p_en",
            "c2p_en ' ",
        ] {
            assert_eq!(
                normalise(spelling).as_deref(),
                Some("c2p_en'"),
                "{spelling}"
            );
        }
        for spelling in [
            "c2p_en",
            "(c2p_en)",
            " ( c2p_en ) ",
            "c2p_en''",
            "!(c2p_en)'",
        ] {
            assert_eq!(normalise(spelling).as_deref(), Some("c2p_en"), "{spelling}");
        }
        assert_eq!(normalise("EN'").as_deref(), Some("EN'"));
    }

    #[test]
    fn other_expressions_are_not_normalised() {
        for expression in [
            "",
            "c2p_en c2p",
            "c2p_en&c2p",
            "c2p_en + c2p",
            "c2p_en ^ c2p",
            "(c2p_en",
            "c2p_en)",
            "()",
            "1",
            "0'",
            "c2p_en'!",
            "c2p-en",
        ] {
            assert_eq!(normalise(expression), None, "{expression}");
        }
    }

    #[test]
    fn unparseable_three_state_is_reported() {
        let mut cell = tristate("good");
        cell.pins[0].three_state = Some("c2p_en' c2p".into());
        let findings = check(&cell, "c2p_en", Some(&kit_like()));
        assert_eq!(rules_of(&findings), [SENSE, LOGIC], "{findings:?}");
        assert!(
            findings[0].contains(
                "three_state expression \"c2p_en' c2p\" is not a single enable pin, so its polarity is not checked"
            ),
            "{findings:?}"
        );
        assert!(
            findings[1].contains("is not a single pin, so it is not compared"),
            "{findings:?}"
        );

        cell.pins[0].three_state = Some("oe'".into());
        let findings = check(&cell, "c2p_en", Some(&kit_like()));
        assert_eq!(rules_of(&findings), [SENSE, LOGIC], "{findings:?}");
        assert!(
            findings[0].contains("names oe, not the enable pin c2p_en"),
            "{findings:?}"
        );
    }

    #[test]
    fn pad_without_three_state() {
        let mut cell = tristate("good");
        cell.pins[0].three_state = None;
        let findings = check(&cell, "c2p_en", Some(&kit_like()));
        assert_eq!(rules_of(&findings), [ARCS, ARCS, ARCS], "{findings:?}");
        assert!(findings[0].contains("three_state_enable arc but no three_state attribute"));
        assert!(
            findings[2].starts_with("nokit_good, three-state arcs rule: no pin has a three_state")
        );
    }

    #[test]
    fn garbled_case_names_file_and_line() {
        let (text, path) = case("liberty/tristate/garbled.lib");
        let error = match read_library(&path) {
            Ok(_) => panic!("garbled.lib must not read"),
            Err(error) => format!("{error:#}"),
        };
        let line = text
            .lines()
            .position(|line| line.contains("timing_sense positive_unate"))
            .unwrap()
            + 1;
        assert!(
            error.contains(&format!("{}:{line}:", path.display())),
            "{error}"
        );
    }
}
