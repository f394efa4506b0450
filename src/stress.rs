use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use crate::cache;

pub const DVTH_MAX_V: f64 = 0.3;
pub const RATIO_MIN: f64 = 0.5;
pub const RATIO_MAX: f64 = 1.0;

/// Least gate overdrive, drive − (Vth + ΔVth), that an aged device may keep (V).
pub const OVERDRIVE_MIN_V: f64 = 0.1;

const LEVEL_STEP: u32 = 10;
const LEVEL_MAX: u32 = 100;

/// The MOS types of the pads, each aged by its own row of the stress file.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum DeviceType {
    LvNmos,
    LvPmos,
    HvNmos,
    HvPmos,
}

impl DeviceType {
    pub const ALL: [DeviceType; 4] = [
        DeviceType::LvNmos,
        DeviceType::LvPmos,
        DeviceType::HvNmos,
        DeviceType::HvPmos,
    ];

    pub fn name(self) -> &'static str {
        match self {
            DeviceType::LvNmos => "lv_nmos",
            DeviceType::LvPmos => "lv_pmos",
            DeviceType::HvNmos => "hv_nmos",
            DeviceType::HvPmos => "hv_pmos",
        }
    }

    pub fn parse(name: &str) -> Option<DeviceType> {
        DeviceType::ALL
            .into_iter()
            .find(|device| device.name() == name)
    }

    /// The kit's wrapper subckt of the type.
    pub fn kit_subckt(self) -> &'static str {
        match self {
            DeviceType::LvNmos => "sg13_lv_nmos",
            DeviceType::LvPmos => "sg13_lv_pmos",
            DeviceType::HvNmos => "sg13_hv_nmos",
            DeviceType::HvPmos => "sg13_hv_pmos",
        }
    }

    pub fn from_kit_subckt(name: &str) -> Option<DeviceType> {
        DeviceType::ALL
            .into_iter()
            .find(|device| device.kit_subckt().eq_ignore_ascii_case(name))
    }

    pub fn is_pmos(self) -> bool {
        matches!(self, DeviceType::LvPmos | DeviceType::HvPmos)
    }
}

/// The change of one device type at one stress level.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Shift {
    pub dvth: f64,           // V, a rise in |Vth| for either polarity
    pub mobility_ratio: f64, // aged over fresh
    pub line: usize,         // of the stress file, 0 for none
}

impl Shift {
    pub const FRESH: Shift = Shift {
        dvth: 0.0,
        mobility_ratio: 1.0,
        line: 0,
    };

    pub fn is_fresh(&self) -> bool {
        self.dvth == 0.0 && self.mobility_ratio == 1.0
    }
}

/// A stress file: the shift of every device type at every duty-cycle level.
#[derive(Clone, Debug)]
pub struct Stress {
    pub path: PathBuf,
    pub digest: String, // SHA-256 of the file's bytes, hex
    shifts: BTreeMap<(u32, DeviceType), Shift>,
}

impl Stress {
    pub fn read(path: &Path) -> Result<Stress> {
        let bytes = fs::read(path)
            .with_context(|| format!("cannot read stress file {}", path.display()))?;
        let text = String::from_utf8(bytes)
            .map_err(|_| anyhow!("{}: the stress file is not UTF-8 text", path.display()))?;
        Stress::parse(&text, path)
    }

    pub fn parse(text: &str, path: &Path) -> Result<Stress> {
        let file = path.display();
        let mut shifts: BTreeMap<(u32, DeviceType), Shift> = BTreeMap::new();

        // ROWS
        for (line, level, device, dvth, ratio) in rows(text, path, "level")? {
            let level = parse_level(level).ok_or_else(|| {
                anyhow!("{file}:{line}: level '{level}' is not one of 0 to {LEVEL_MAX} in steps of {LEVEL_STEP}")
            })?;

            if !(0.0..=DVTH_MAX_V).contains(&dvth) {
                bail!("{file}:{line}: dvth {dvth} V lies outside 0 to {DVTH_MAX_V} V");
            }
            if !(RATIO_MIN..=RATIO_MAX).contains(&ratio) {
                bail!(
                    "{file}:{line}: mobility ratio {ratio} lies outside {RATIO_MIN} to {RATIO_MAX}"
                );
            }
            let shift = Shift {
                dvth,
                mobility_ratio: ratio,
                line,
            };
            if level == 0 && !shift.is_fresh() {
                bail!(
                    "{file}:{line}: level 0 must be fresh (dvth 0, ratio 1), but {} has dvth {dvth} V and ratio {ratio}",
                    device.name()
                );
            }
            if let Some(first) = shifts.insert((level, device), shift) {
                bail!(
                    "{file}:{line}: level {level} {} is given twice, at lines {} and {line}",
                    device.name(),
                    first.line
                );
            }
        }

        // COMPLETENESS
        let missing: Vec<String> = levels()
            .into_iter()
            .flat_map(|level| DeviceType::ALL.map(|device| (level, device)))
            .filter(|key| !shifts.contains_key(key))
            .map(|(level, device)| format!("level {level} {}", device.name()))
            .collect();
        if !missing.is_empty() {
            bail!("{file}: no row for {}", missing.join(", "));
        }

        // MONOTONY
        for device in DeviceType::ALL {
            for pair in levels().windows(2) {
                let (lower, upper) = (shifts[&(pair[0], device)], shifts[&(pair[1], device)]);
                let name = device.name();
                if upper.dvth < lower.dvth {
                    bail!(
                        "{file}:{}: dvth of {name} falls from {} V at level {} (line {}) to {} V at level {}",
                        upper.line,
                        lower.dvth,
                        pair[0],
                        lower.line,
                        upper.dvth,
                        pair[1]
                    );
                }
                if upper.mobility_ratio > lower.mobility_ratio {
                    bail!(
                        "{file}:{}: mobility ratio of {name} rises from {} at level {} (line {}) to {} at level {}",
                        upper.line,
                        lower.mobility_ratio,
                        pair[0],
                        lower.line,
                        upper.mobility_ratio,
                        pair[1]
                    );
                }
            }
        }

        Ok(Stress {
            path: path.to_path_buf(),
            digest: cache::digest(text.as_bytes()),
            shifts,
        })
    }

    pub fn levels(&self) -> Vec<u32> {
        levels()
    }

    pub fn shift(&self, level: u32, device: DeviceType) -> Result<&Shift> {
        self.shifts.get(&(level, device)).ok_or_else(|| {
            anyhow!(
                "{}: no stress level {level} (levels are 0 to {LEVEL_MAX} in steps of {LEVEL_STEP})",
                self.path.display()
            )
        })
    }

    pub fn short_digest(&self) -> &str {
        &self.digest[..12]
    }
}

fn levels() -> Vec<u32> {
    (0..=LEVEL_MAX).step_by(LEVEL_STEP as usize).collect()
}

fn parse_level(word: &str) -> Option<u32> {
    let level: u32 = word.parse().ok()?;
    (level <= LEVEL_MAX && level.is_multiple_of(LEVEL_STEP)).then_some(level)
}

/// The rows of a stress or dose file, `KEY device dvth_V mobility_ratio`, each with its line and
/// its key unread, skipping comments and blank lines. A row of another form, an unknown type or a
/// number that is not finite is an error naming the file and line.
pub(crate) fn rows<'a>(text: &'a str, path: &Path, key: &str) -> Result<Vec<(usize, &'a str, DeviceType, f64, f64)>> {
    let file = path.display();
    let mut rows = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let content = raw.split('#').next().unwrap_or("");
        let fields: Vec<&str> = content.split_whitespace().collect();
        if fields.is_empty() {
            continue;
        }
        let [first, device, dvth, ratio] = fields[..] else {
            bail!("{file}:{line}: expected '{key} device dvth_V mobility_ratio', found {} fields", fields.len());
        };
        let device = DeviceType::parse(device).ok_or_else(|| anyhow!("{file}:{line}: unknown device type '{device}' (expected one of {})", DeviceType::ALL.map(DeviceType::name).join(", ")))?;
        let dvth = parse_number(dvth).ok_or_else(|| anyhow!("{file}:{line}: dvth '{dvth}' is not a number"))?;
        let ratio = parse_number(ratio).ok_or_else(|| anyhow!("{file}:{line}: mobility ratio '{ratio}' is not a number"))?;
        rows.push((line, first, device, dvth, ratio));
    }
    Ok(rows)
}

/// A finite number. Rust reads "nan" and "inf" as numbers, which a stress file must not hold.
fn parse_number(word: &str) -> Option<f64> {
    word.parse::<f64>().ok().filter(|value| value.is_finite())
}

// OVERDRIVE GUARD

/// `all` (0 to 100), or a comma-separated list of stress levels, sorted and each once; 0 is fresh.
pub fn parse_levels(text: &str) -> Result<Vec<u32>> {
    let mut levels: Vec<u32> = if text.trim() == "all" {
        (0..=LEVEL_MAX / LEVEL_STEP).map(|step| step * LEVEL_STEP).collect()
    } else {
        text.split(',')
            .map(|word| word.trim().parse::<u32>().map_err(|_| anyhow!("--level {text}: '{word}' is not a stress level (0 to {LEVEL_MAX} in steps of {LEVEL_STEP}, or all)")))
            .collect::<Result<_>>()?
    };
    if let Some(level) = levels.iter().find(|level| **level > LEVEL_MAX || *level % LEVEL_STEP != 0) {
        bail!("--level {text}: {level} is not a stress level (0 to {LEVEL_MAX} in steps of {LEVEL_STEP}, or all)");
    }
    levels.sort();
    levels.dedup();
    Ok(levels)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::point::{Point, Sources};

    fn case(name: &str) -> (String, PathBuf) {
        crate::testing::case(&format!("stress/{name}"))
    }

    fn parsed(name: &str) -> Stress {
        let (text, path) = case(name);
        Stress::parse(&text, &path).unwrap_or_else(|error| panic!("{error}"))
    }

    fn error_of(name: &str) -> String {
        let (text, path) = case(name);
        match Stress::parse(&text, &path) {
            Ok(_) => panic!("{name} parsed"),
            Err(error) => error.to_string(),
        }
    }

    fn expect(name: &str, fragments: &[&str]) {
        let error = error_of(name);
        for fragment in fragments {
            assert!(
                error.contains(fragment),
                "{name}: '{fragment}' not in: {error}"
            );
        }
    }

    fn distinct(values: &[f64]) -> bool {
        values
            .iter()
            .enumerate()
            .all(|(index, value)| !values[..index].contains(value))
    }

    // DEVICE TYPES

    #[test]
    fn device_names_go_both_ways() {
        for device in DeviceType::ALL {
            assert_eq!(DeviceType::parse(device.name()), Some(device));
            assert_eq!(
                DeviceType::from_kit_subckt(device.kit_subckt()),
                Some(device)
            );
            assert_eq!(
                DeviceType::from_kit_subckt(&device.kit_subckt().to_uppercase()),
                Some(device)
            );
        }
        assert_eq!(DeviceType::parse("hv_pmos"), Some(DeviceType::HvPmos));
        assert_eq!(
            DeviceType::from_kit_subckt("SG13_LV_PMOS"),
            Some(DeviceType::LvPmos)
        );
        assert_eq!(DeviceType::parse("sg13_lv_nmos"), None);
        assert_eq!(DeviceType::from_kit_subckt("lv_nmos"), None);
        assert_eq!(DeviceType::from_kit_subckt("sg13_hv_nmos_aged"), None);
        let pmos: Vec<_> = DeviceType::ALL
            .into_iter()
            .filter(|device| device.is_pmos())
            .collect();
        assert_eq!(pmos, [DeviceType::LvPmos, DeviceType::HvPmos]);
    }

    // GOOD FILES

    #[test]
    fn good_file_gives_each_type_its_own_row() {
        let stress = parsed("good.txt");
        assert_eq!(
            stress.levels(),
            [0, 10, 20, 30, 40, 50, 60, 70, 80, 90, 100]
        );
        for device in DeviceType::ALL {
            assert_eq!(stress.shift(0, device).unwrap().dvth, 0.0);
            assert_eq!(stress.shift(0, device).unwrap().mobility_ratio, 1.0);
        }
        let row = |level, device| {
            let shift = stress.shift(level, device).unwrap();
            (shift.dvth, shift.mobility_ratio, shift.line)
        };
        assert_eq!(row(50, DeviceType::LvNmos), (0.011, 0.991, 27));
        assert_eq!(row(50, DeviceType::LvPmos), (0.022, 0.982, 28));
        assert_eq!(row(50, DeviceType::HvNmos), (0.033, 0.973, 29));
        assert_eq!(row(50, DeviceType::HvPmos), (0.044, 0.964, 30));
        assert_eq!(row(100, DeviceType::HvPmos), (0.084, 0.928, 50));
        for level in stress.levels().into_iter().filter(|&level| level > 0) {
            let shifts = DeviceType::ALL.map(|device| *stress.shift(level, device).unwrap());
            assert!(distinct(&shifts.map(|shift| shift.dvth)), "level {level}");
            assert!(
                distinct(&shifts.map(|shift| shift.mobility_ratio)),
                "level {level}"
            );
        }
    }

    #[test]
    fn digest_is_of_the_file_bytes() {
        let (text, path) = case("good.txt");
        let stress = Stress::read(&path).unwrap();
        assert_eq!(stress.digest, cache::digest(text.as_bytes()));
        assert_eq!(stress.digest.len(), 64);
        assert_eq!(stress.short_digest(), &stress.digest[..12]);
        assert_eq!(stress.path, path);
    }

    #[test]
    fn unknown_level_is_an_error() {
        let stress = parsed("good.txt");
        let error = stress
            .shift(55, DeviceType::LvNmos)
            .unwrap_err()
            .to_string();
        assert!(error.contains("good.txt: no stress level 55"), "{error}");
        assert!(stress.shift(110, DeviceType::LvNmos).is_err());
    }

    #[test]
    fn values_exactly_at_the_bounds_are_accepted() {
        let stress = parsed("at_bounds.txt");
        assert_eq!(
            stress.shift(100, DeviceType::HvPmos).unwrap().dvth,
            DVTH_MAX_V
        );
        assert_eq!(
            stress
                .shift(100, DeviceType::HvPmos)
                .unwrap()
                .mobility_ratio,
            RATIO_MIN
        );
        assert_eq!(
            stress
                .shift(100, DeviceType::LvNmos)
                .unwrap()
                .mobility_ratio,
            RATIO_MAX
        );
    }

    #[test]
    fn example_parses_with_four_distinct_values_per_level() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("stress/example.txt");
        let stress = Stress::read(&path).unwrap();
        for level in stress.levels().into_iter().filter(|&level| level > 0) {
            let shifts = DeviceType::ALL.map(|device| *stress.shift(level, device).unwrap());
            assert!(distinct(&shifts.map(|shift| shift.dvth)), "level {level}");
            assert!(
                distinct(&shifts.map(|shift| shift.mobility_ratio)),
                "level {level}"
            );
            for shift in shifts {
                assert!(
                    shift.dvth > 0.0 && shift.dvth <= 0.06,
                    "line {}",
                    shift.line
                );
                assert!(
                    shift.mobility_ratio < 1.0 && shift.mobility_ratio >= 0.95,
                    "line {}",
                    shift.line
                );
            }
            for oxide in [
                [DeviceType::LvNmos, DeviceType::LvPmos],
                [DeviceType::HvNmos, DeviceType::HvPmos],
            ] {
                let [nmos, pmos] = oxide.map(|device| stress.shift(level, device).unwrap().dvth);
                assert!(pmos > nmos, "level {level}");
            }
        }
    }

    #[test]
    fn levelup_stop_case_parses() {
        let stress = parsed("levelup_stop.txt");
        assert_eq!(stress.shift(100, DeviceType::HvNmos).unwrap().dvth, 0.2);
        for device in [DeviceType::LvNmos, DeviceType::LvPmos, DeviceType::HvPmos] {
            assert!(stress.shift(100, device).unwrap().dvth <= 0.03);
        }
    }

    // ERRORS

    #[test]
    fn missing_file_is_named() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/stress/absent.txt");
        let error = format!("{:#}", Stress::read(&path).unwrap_err());
        assert!(error.contains("absent.txt"), "{error}");
    }

    #[test]
    fn bounds_just_past_are_errors() {
        expect(
            "dvth_above.txt",
            &[
                "dvth_above.txt:50:",
                "dvth 0.3001 V lies outside 0 to 0.3 V",
            ],
        );
        expect(
            "dvth_below.txt",
            &["dvth_below.txt:11:", "dvth -0.0001 V lies outside"],
        );
        expect(
            "ratio_below.txt",
            &[
                "ratio_below.txt:50:",
                "mobility ratio 0.4999 lies outside 0.5 to 1",
            ],
        );
        expect(
            "ratio_above.txt",
            &["ratio_above.txt:11:", "mobility ratio 1.0001 lies outside"],
        );
    }

    #[test]
    fn garbled_lines_name_file_and_line() {
        expect(
            "garbled.txt",
            &["garbled.txt:29:", "dvth '0.0q33' is not a number"],
        );
        expect(
            "nan.txt",
            &["nan.txt:28:", "mobility ratio 'nan' is not a number"],
        );
        expect("inf.txt", &["inf.txt:30:", "dvth 'inf' is not a number"]);
        expect("fields.txt", &["fields.txt:27:", "found 3 fields"]);
        expect(
            "bad_level.txt",
            &["bad_level.txt:27:", "level '55' is not one of 0 to 100"],
        );
    }

    #[test]
    fn duplicate_names_both_lines() {
        expect(
            "duplicate.txt",
            &[
                "duplicate.txt:51:",
                "level 50 lv_pmos is given twice, at lines 28 and 51",
            ],
        );
    }

    #[test]
    fn missing_rows_are_errors() {
        expect(
            "missing_level.txt",
            &["missing_level.txt: no row for level 70 lv_nmos, level 70 lv_pmos"],
        );
        expect(
            "missing_type.txt",
            &["missing_type.txt: no row for level 0 hv_nmos, level 10 hv_nmos"],
        );
        let error = Stress::parse("# nothing\n", Path::new("empty.txt"))
            .unwrap_err()
            .to_string();
        assert!(
            error.starts_with("empty.txt: no row for level 0 lv_nmos"),
            "{error}"
        );
    }

    #[test]
    fn unknown_type_is_an_error() {
        expect(
            "unknown_type.txt",
            &["unknown_type.txt:29:", "unknown device type 'hv_nfet'"],
        );
    }

    #[test]
    fn level_zero_must_be_fresh() {
        expect(
            "not_fresh_dvth.txt",
            &[
                "not_fresh_dvth.txt:8:",
                "level 0 must be fresh",
                "lv_pmos has dvth 0.0001 V",
            ],
        );
        expect(
            "not_fresh_ratio.txt",
            &[
                "not_fresh_ratio.txt:10:",
                "hv_pmos has dvth 0 V and ratio 0.9999",
            ],
        );
    }

    #[test]
    fn falling_dvth_is_an_error_in_either_row_order() {
        expect(
            "falling_dvth.txt",
            &[
                "falling_dvth.txt:31:",
                "dvth of lv_nmos falls from 0.011 V at level 50 (line 27) to 0.0109 V at level 60",
            ],
        );
        expect(
            "falling_dvth_reversed.txt",
            &[
                "falling_dvth_reversed.txt:27:",
                "dvth of lv_nmos falls from 0.011 V at level 50 (line 31) to 0.0109 V at level 60",
            ],
        );
    }

    #[test]
    fn rising_ratio_is_an_error_in_either_row_order() {
        expect(
            "rising_ratio.txt",
            &[
                "rising_ratio.txt:34:",
                "mobility ratio of hv_pmos rises from 0.964 at level 50 (line 30) to 0.9641 at level 60",
            ],
        );
        expect(
            "rising_ratio_reversed.txt",
            &[
                "rising_ratio_reversed.txt:30:",
                "mobility ratio of hv_pmos rises from 0.964 at level 50 (line 34) to 0.9641 at level 60",
            ],
        );
    }

    #[test]
    fn levels_from_fresh_as_a_user_writes_them() {
        assert_eq!(parse_levels("100,0,0").unwrap(), vec![0, 100]);
        assert_eq!(parse_levels("all").unwrap().len(), 11);
        assert!(parse_levels("55").is_err() && parse_levels("110").is_err() && parse_levels("x").unwrap_err().to_string().contains("'x'"));
    }

    // OVERDRIVE GUARD

    fn check_overdrive(stress: &Stress, levels: &[u32], drive: &BTreeMap<DeviceType, f64>, vth: &BTreeMap<DeviceType, f64>, corner: &str) -> Result<()> {
        let points: Vec<Point> = levels.iter().map(|level| Point::level(*level)).collect();
        crate::point::check_overdrive(&Sources::of_stress(stress.clone()), &points, drive, vth, corner)
    }

    fn figures(values: [f64; 4]) -> BTreeMap<DeviceType, f64> {
        DeviceType::ALL.into_iter().zip(values).collect()
    }

    #[test]
    fn guard_passes_just_above_the_least_overdrive() {
        // good.txt at level 100: dvth 0.021, 0.042, 0.063, 0.084 V
        let stress = parsed("good.txt");
        let vth = figures([0.4, 0.45, 0.6, 0.65]);
        let drive = figures([0.5211, 0.5921, 0.7631, 0.8341]);
        check_overdrive(
            &stress,
            &stress.levels(),
            &drive,
            &vth,
            "slow_1p08V_3p0V_125C",
        )
        .unwrap();
    }

    #[test]
    fn guard_passes_exactly_at_the_least_overdrive_and_fails_a_nanovolt_below() {
        // 0.521 - (0.4 + 0.021) is 0.09999999999999998 in floating point
        let stress = parsed("good.txt");
        let vth = figures([0.4, 0.45, 0.6, 0.65]);
        let exact = [0.521, 0.592, 0.763, 0.834];
        check_overdrive(&stress, &[100], &figures(exact), &vth, "slow_1p08V_3p0V_125C").unwrap();
        for device in 0..4 {
            let mut short = exact;
            short[device] -= 1e-9;
            let error = check_overdrive(&stress, &[100], &figures(short), &vth, "slow_1p08V_3p0V_125C").unwrap_err().to_string();
            assert!(error.contains(&format!("{} at level 100", DeviceType::ALL[device].name())), "{error}");
        }
        let mut garbled = exact;
        garbled[2] = f64::NAN;
        assert!(check_overdrive(&stress, &[100], &figures(garbled), &vth, "slow_1p08V_3p0V_125C").is_err());
    }

    #[test]
    fn guard_fails_just_below_the_least_overdrive_in_either_order() {
        let stress = parsed("good.txt");
        let vth = figures([0.4, 0.45, 0.6, 0.65]);
        let passing = [0.5211, 0.5921, 0.7631, 0.8341];

        // lv_nmos short, then hv_pmos short, then both
        for (short, names) in [
            (
                [0.5209, passing[1], passing[2], passing[3]],
                vec!["lv_nmos"],
            ),
            (
                [passing[0], passing[1], passing[2], 0.8339],
                vec!["hv_pmos"],
            ),
            (
                [0.5209, passing[1], passing[2], 0.8339],
                vec!["lv_nmos", "hv_pmos"],
            ),
        ] {
            let error = check_overdrive(
                &stress,
                &stress.levels(),
                &figures(short),
                &vth,
                "slow_1p08V_3p0V_125C",
            )
            .unwrap_err()
            .to_string();
            assert_eq!(error.lines().count(), names.len(), "{error}");
            for name in names {
                assert!(
                    error.contains(&format!("{name} at level 100%, corner slow_1p08V_3p0V_125C")),
                    "{error}"
                );
            }
        }

        let error = check_overdrive(
            &stress,
            &[100],
            &figures([0.5209, 0.5921, 0.7631, 0.8341]),
            &vth,
            "typ",
        )
        .unwrap_err()
        .to_string();
        assert!(
            error.contains(
                "good.txt:47: lv_nmos at level 100%, corner typ: drive 0.5209 V less vth 0.4 V and dvth 0.021 V \
                 leaves 0.0999 V of overdrive, below 0.1 V"
            ),
            "{error}"
        );

        // Only the levels asked for are held to the bound.
        check_overdrive(
            &stress,
            &[0, 50],
            &figures([0.5209, 0.5921, 0.7631, 0.8339]),
            &vth,
            "typ",
        )
        .unwrap();
    }

    #[test]
    fn guard_collects_every_failing_row() {
        let stress = parsed("good.txt");
        let error = check_overdrive(
            &stress,
            &[80, 90, 100],
            &figures([0.5; 4]),
            &figures([0.4; 4]),
            "typ",
        )
        .unwrap_err()
        .to_string();
        assert_eq!(error.lines().count(), 12, "{error}");
        assert!(
            error.contains("good.txt:39: lv_nmos at level 80"),
            "{error}"
        );
        assert!(
            error.contains("good.txt:50: hv_pmos at level 100"),
            "{error}"
        );
    }

    #[test]
    fn guard_fails_on_a_missing_type_or_figure() {
        let stress = parsed("good.txt");
        let full = figures([1.2; 4]);
        let mut short = full.clone();
        short.remove(&DeviceType::HvNmos);
        let error = check_overdrive(&stress, &[10], &short, &figures([0.4; 4]), "typ")
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("good.txt: hv_nmos at corner typ has no gate drive"),
            "{error}"
        );
        let error = check_overdrive(&stress, &[10], &full, &short, "typ")
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("good.txt: hv_nmos at corner typ has no measured vth"),
            "{error}"
        );

        let mut garbled = full.clone();
        garbled.insert(DeviceType::LvPmos, f64::NAN);
        let error = check_overdrive(&stress, &[10], &garbled, &figures([0.4; 4]), "typ")
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("lv_pmos at level 10%, corner typ: drive NaN V"),
            "{error}"
        );

        let error = check_overdrive(&stress, &[10], &short, &short, "typ")
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("hv_nmos at corner typ has no gate drive and measured vth"),
            "{error}"
        );

        let error = check_overdrive(&stress, &[15, 100], &full, &figures([0.4; 4]), "typ")
            .unwrap_err()
            .to_string();
        assert_eq!(
            error,
            format!(
                "{}: no stress level 15 (levels are 0 to 100 in steps of 10)",
                stress.path.display()
            )
        );
    }
}
