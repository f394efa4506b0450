use anyhow::{Result, anyhow, bail};
use std::collections::BTreeMap;
use std::fmt;
use std::path::Path;

use crate::dose::Dose;
use crate::stress::{DeviceType, OVERDRIVE_MIN_V, Shift, Stress};

/// What a unit is stressed by: a level of the stress file, a dose of the dose file, or both.
/// A zero is no stress of that kind, so the default point is the fresh unit.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Point {
    pub level: u32, // % of the stress file
    pub dose: u32,  // krad(SiO2) of the dose file
}

impl Point {
    pub const FRESH: Point = Point { level: 0, dose: 0 };

    pub fn level(level: u32) -> Point {
        Point { level, dose: 0 }
    }

    pub fn dose(dose: u32) -> Point {
        Point { level: 0, dose }
    }

    pub fn is_fresh(self) -> bool {
        self == Point::FRESH
    }

    pub fn is_combined(self) -> bool {
        self.level > 0 && self.dose > 0
    }

    /// s50, d300 or s100_d1000: the unit's name after its corner, and the tag of its jobs. Level
    /// 0 alone is s0, the fresh netlist rewritten through the aged wrappers.
    pub fn key(self) -> String {
        match (self.level, self.dose) {
            (level, 0) => format!("s{level}"),
            (0, dose) => format!("d{dose}"),
            (level, dose) => format!("s{level}_d{dose}"),
        }
    }

    /// The point and corner of a folder name, or None for a kit corner's own folder.
    pub fn parse(folder: &str) -> Result<Option<(&str, Point)>> {
        let (rest, dose) = match split_number(folder, "_d") {
            Some((rest, dose)) => (rest, Some(dose)),
            None => (folder, None),
        };
        let (corner, level) = match split_number(rest, "_s") {
            Some((corner, level)) => (corner, Some(level)),
            None => (rest, None),
        };
        if level.is_none() && dose.is_none() {
            return Ok(None);
        }
        let level = level.unwrap_or(0);
        if level > 100 || level % 10 != 0 {
            bail!("folder {folder}: level {level} is not a stress level (0 to 100 in steps of 10)");
        }
        if dose == Some(0) {
            bail!("folder {folder}: dose 0 is the fresh unit, which has no dose folder");
        }
        Ok(Some((corner, Point { level, dose: dose.unwrap_or(0) })))
    }

    /// The points of `--level` and `--dose-at`, each level alone, each dose alone, and the
    /// combined points given as LEVEL:DOSE.
    pub fn list(levels: &[u32], doses: &[u32], combined: &[(u32, u32)]) -> Vec<Point> {
        let mut points: Vec<Point> = levels.iter().map(|level| Point::level(*level)).collect();
        points.extend(doses.iter().map(|dose| Point::dose(*dose)));
        points.extend(combined.iter().map(|(level, dose)| Point { level: *level, dose: *dose }));
        let mut seen = std::collections::BTreeSet::new();
        points.retain(|point| !point.is_fresh() && seen.insert(*point));
        points
    }
}

fn split_number<'a>(text: &'a str, marker: &str) -> Option<(&'a str, u32)> {
    let (head, tail) = text.rsplit_once(marker)?;
    if tail.is_empty() || !tail.chars().all(|digit| digit.is_ascii_digit()) {
        return None;
    }
    Some((head, tail.parse().ok()?))
}

impl fmt::Display for Point {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match (self.level, self.dose) {
            (level, 0) => write!(formatter, "level {level}%"),
            (0, dose) => write!(formatter, "dose {dose} krad"),
            (level, dose) => write!(formatter, "level {level}% with dose {dose} krad"),
        }
    }
}

/// `LEVEL:DOSE` pairs such as 100:1000, comma-separated.
pub fn parse_combined(text: &str) -> Result<Vec<(u32, u32)>> {
    text.split(',')
        .map(|pair| {
            let (level, dose) = pair.trim().split_once(':').ok_or_else(|| anyhow!("--combined {text}: '{pair}' is not LEVEL:DOSE (for example 100:1000)"))?;
            let level: u32 = level.trim().parse().map_err(|_| anyhow!("--combined {text}: level '{level}' is not a number"))?;
            let dose: u32 = dose.trim().parse().map_err(|_| anyhow!("--combined {text}: dose '{dose}' is not a number"))?;
            if level == 0 || dose == 0 {
                bail!("--combined {text}: '{pair}' combines nothing; a level alone is --level and a dose alone is --dose-at");
            }
            Ok((level, dose))
        })
        .collect()
}

/// `all` (every dose of the file above 0) or a comma-separated list of doses in krad(SiO2).
pub fn parse_doses(text: &str, dose: &Dose) -> Result<Vec<u32>> {
    let mut doses: Vec<u32> = if text.trim() == "all" {
        dose.doses().to_vec()
    } else {
        text.split(',').map(|word| word.trim().parse::<u32>().map_err(|_| anyhow!("--dose-at {text}: '{word}' is not a dose in krad(SiO2)"))).collect::<Result<_>>()?
    };
    if let Some(missing) = doses.iter().find(|value| !dose.doses().contains(value)) {
        bail!("--dose-at {text}: {}: no dose {missing} (doses are {:?})", dose.path.display(), dose.doses());
    }
    doses.retain(|value| *value > 0);
    doses.sort();
    doses.dedup();
    Ok(doses)
}

// SOURCES

/// The stress and dose files of a run, which give every point its shifts.
#[derive(Clone, Debug, Default)]
pub struct Sources {
    pub stress: Option<Stress>,
    pub dose: Option<Dose>,
}

impl Sources {
    pub fn read(stress: Option<&Path>, dose: Option<&Path>) -> Result<Sources> {
        Ok(Sources { stress: stress.map(Stress::read).transpose()?, dose: dose.map(Dose::read).transpose()? })
    }

    pub fn of_stress(stress: Stress) -> Sources {
        Sources { stress: Some(stress), dose: None }
    }

    fn stress_file(&self, point: Point) -> Result<&Stress> {
        self.stress.as_ref().ok_or_else(|| anyhow!("{point} needs a stress file (--stress)"))
    }

    fn dose_file(&self, point: Point) -> Result<&Dose> {
        self.dose.as_ref().ok_or_else(|| anyhow!("{point} needs a dose file (--dose)"))
    }

    /// Each type's shift at a point. Where a level and a dose both apply, the type takes the sum
    /// of the two dvth and the product of the two ratios, and its line is the stress file's.
    pub fn shifts(&self, point: Point) -> Result<BTreeMap<DeviceType, Shift>> {
        DeviceType::ALL.iter().map(|device| Ok((*device, self.shift(point, *device)?))).collect()
    }

    pub fn shift(&self, point: Point, device: DeviceType) -> Result<Shift> {
        if point.is_fresh() && self.stress.is_none() {
            return Ok(Shift::FRESH);
        }
        let aged = if point.level > 0 || point.dose == 0 { Some(*self.stress_file(point)?.shift(point.level, device)?) } else { None };
        let dosed = if point.dose > 0 { Some(*self.dose_file(point)?.shift(point.dose, device)?) } else { None };
        Ok(match (aged, dosed) {
            (Some(aged), Some(dosed)) => Shift { dvth: aged.dvth + dosed.dvth, mobility_ratio: aged.mobility_ratio * dosed.mobility_ratio, line: aged.line },
            (Some(shift), None) | (None, Some(shift)) => shift,
            (None, None) => Shift::FRESH,
        })
    }

    /// Where a type's shift at a point is written: file and line of each source.
    pub fn origin(&self, point: Point, device: DeviceType) -> Result<String> {
        let mut places = Vec::new();
        if point.is_fresh() && self.stress.is_none() {
            return Ok("fresh".into());
        }
        if point.level > 0 || point.dose == 0 {
            let stress = self.stress_file(point)?;
            places.push(format!("{}:{}", stress.path.display(), stress.shift(point.level, device)?.line));
        }
        if point.dose > 0 {
            let dose = self.dose_file(point)?;
            places.push(format!("{}:{}", dose.path.display(), dose.shift(point.dose, device)?.line));
        }
        Ok(places.join(" and "))
    }

    /// The point with its files and their SHA-256, as a Liberty comment and a report name it.
    pub fn describe(&self, point: Point) -> Result<String> {
        let stress = |point: Point| -> Result<String> { self.stress_file(point).map(|stress| format!("{} (SHA-256 {})", stress.path.display(), stress.digest)) };
        let dose = |point: Point| -> Result<String> { self.dose_file(point).map(|dose| format!("{} (SHA-256 {})", dose.path.display(), dose.digest)) };
        Ok(match (point.level, point.dose) {
            (0, 0) if self.stress.is_none() => "no stress, through the aged wrappers".to_string(),
            (level, 0) => format!("stress level {level}% of {}", stress(point)?),
            (0, value) => format!("total ionising dose {value} krad(SiO2) of {}", dose(point)?),
            (level, value) => format!("stress level {level}% of {} with total ionising dose {value} krad(SiO2) of {}", stress(point)?, dose(point)?),
        })
    }

    /// What a Liberty header and a report must say of a point beside its files.
    pub fn notes(&self, point: Point) -> String {
        match (point.level, point.dose) {
            (_, 0) => String::new(),
            (0, _) => DOSE_NOTE.to_string(),
            _ => format!("{COMBINED_NOTE} {DOSE_NOTE}"),
        }
    }

    /// Every point's level and dose must be in the files given.
    pub fn check(&self, points: &[Point]) -> Result<()> {
        for point in points {
            self.shift(*point, DeviceType::LvNmos)?;
        }
        Ok(())
    }

    /// The SHA-256 of the files that a point reads, which a derate table's sources must share.
    pub fn digest(&self, point: Point) -> String {
        let mut parts = Vec::new();
        if point.level > 0 {
            parts.extend(self.stress.as_ref().map(|stress| stress.digest.clone()));
        }
        if point.dose > 0 {
            parts.extend(self.dose.as_ref().map(|dose| dose.digest.clone()));
        }
        parts.join("+")
    }
}

pub const DOSE_NOTE: &str = "The dose shifts the MOS devices only: an HBT's dose damage raises its base current, is not a Vth shift and is not modelled.";
pub const COMBINED_NOTE: &str = "Each device type takes the sum of the two dvth and the product of the two mobility ratios; BTI and dose interact in silicon (annealing, and trapped charge that changes later BTI), so the sum is an assumption.";

// OVERDRIVE GUARD

/// Volts rounded to whole nanovolts. The measured figures mean far less than a nanovolt, and the
/// files' are decimals, so the guard compares exactly at its bound.
fn nanovolts(volts: f64) -> i64 {
    (volts * 1e9).round() as i64
}

/// Holds every point and type to OVERDRIVE_MIN_V of gate overdrive after its shift, and a shift
/// below zero to OVERDRIVE_MIN_V of |Vth| left, because a device that no longer turns off makes
/// a disabled pad drive its bus. `drive` is the lowest gate drive (largest |Vgs|) that the type
/// sees in the cell and `vth` its measured |Vth| at the corner (V).
pub fn check_overdrive(sources: &Sources, points: &[Point], drive: &BTreeMap<DeviceType, f64>, vth: &BTreeMap<DeviceType, f64>, corner: &str) -> Result<()> {
    let files: Vec<String> = [sources.stress.as_ref().map(|stress| stress.path.display().to_string()), sources.dose.as_ref().map(|dose| dose.path.display().to_string())].into_iter().flatten().collect();
    let files = files.join(" and ");
    let mut failures = Vec::new();
    for point in points {
        if let Err(error) = sources.shift(*point, DeviceType::LvNmos) {
            failures.push(format!("{error:#}"));
        }
    }
    for device in DeviceType::ALL {
        let name = device.name();
        let (Some(&drive), Some(&vth)) = (drive.get(&device), vth.get(&device)) else {
            let absent: Vec<&str> = [("gate drive", drive), ("measured vth", vth)].into_iter().filter(|(_, figures)| !figures.contains_key(&device)).map(|(what, _)| what).collect();
            failures.push(format!("{files}: {name} at corner {corner} has no {}, so its overdrive cannot be checked", absent.join(" and ")));
            continue;
        };
        for point in points {
            let (Ok(shift), Ok(origin)) = (sources.shift(*point, device), sources.origin(*point, device)) else {
                continue;
            };
            let finite = [drive, vth, shift.dvth].iter().all(|value| value.is_finite());

            // in whole nanovolts, so that a row exactly at the bound is not lost to rounding
            let left = drive - (vth + shift.dvth);
            if !finite || nanovolts(drive) - nanovolts(vth) - nanovolts(shift.dvth) < nanovolts(OVERDRIVE_MIN_V) {
                failures.push(format!(
                    "{origin}: {name} at {point}, corner {corner}: drive {drive} V less vth {vth} V and dvth {} V leaves {left:.4} V of overdrive, below {OVERDRIVE_MIN_V} V",
                    shift.dvth
                ));
            }
            let kept = vth + shift.dvth;
            if shift.dvth < 0.0 && (!finite || nanovolts(vth) + nanovolts(shift.dvth) < nanovolts(OVERDRIVE_MIN_V)) {
                failures.push(format!(
                    "{origin}: {name} at {point}, corner {corner}: vth {vth} V with dvth {} V leaves |Vth| {kept:.4} V, below {OVERDRIVE_MIN_V} V, so the device no longer turns off",
                    shift.dvth
                ));
            }
        }
    }
    if !failures.is_empty() {
        bail!("{}", failures.join("\n"));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sources() -> Sources {
        let (stress, stress_path) = crate::testing::case("stress/good.txt");
        let (dose, dose_path) = crate::testing::case("dose/good.txt");
        Sources { stress: Some(Stress::parse(&stress, &stress_path).unwrap()), dose: Some(Dose::parse(&dose, &dose_path).unwrap()) }
    }

    #[test]
    fn names_and_folders_go_both_ways() {
        let cases = [(Point::level(50), "s50"), (Point::dose(300), "d300"), (Point { level: 100, dose: 1000 }, "s100_d1000"), (Point::FRESH, "s0")];
        for (point, key) in cases {
            assert_eq!(point.key(), key);
            let folder = format!("slow_1p08V_3p0V_125C_{key}");
            assert_eq!(Point::parse(&folder).unwrap(), Some(("slow_1p08V_3p0V_125C", point)));
        }
        assert_eq!(Point::parse("slow_1p08V_3p0V_125C").unwrap(), None);
        assert!(Point::parse("slow_1p08V_3p0V_125C_s55").is_err());
        assert!(Point::parse("slow_1p08V_3p0V_125C_s50_d0").is_err());
        assert_eq!(Point { level: 100, dose: 1000 }.to_string(), "level 100% with dose 1000 krad");
    }

    #[test]
    fn a_combined_point_sums_the_shifts_and_multiplies_the_ratios() {
        let sources = sources();
        let stress = sources.stress.as_ref().unwrap().shift(100, DeviceType::HvNmos).unwrap();
        let dose = sources.dose.as_ref().unwrap().shift(1000, DeviceType::HvNmos).unwrap();
        let both = sources.shift(Point { level: 100, dose: 1000 }, DeviceType::HvNmos).unwrap();
        assert!((both.dvth - (stress.dvth + dose.dvth)).abs() < 1e-12);
        assert!((both.mobility_ratio - stress.mobility_ratio * dose.mobility_ratio).abs() < 1e-12);
        assert_eq!(sources.shift(Point::dose(1000), DeviceType::HvNmos).unwrap(), *dose);
        let origin = sources.origin(Point { level: 100, dose: 1000 }, DeviceType::HvNmos).unwrap();
        assert!(origin.contains("good.txt:") && origin.contains(" and "), "{origin}");
        assert!(sources.notes(Point { level: 100, dose: 1000 }).contains("assumption") && sources.notes(Point::dose(30)).contains("HBT"));
        assert!(sources.notes(Point::level(50)).is_empty());
        let only_dose = Sources { stress: None, dose: sources.dose.clone() };
        assert_eq!(only_dose.shift(Point::FRESH, DeviceType::HvNmos).unwrap(), Shift::FRESH);
        assert!(only_dose.describe(Point::FRESH).is_ok() && only_dose.describe(Point::level(50)).is_err());
    }

    #[test]
    fn a_point_without_its_file_or_row_is_an_error() {
        let only_stress = Sources { stress: sources().stress, dose: None };
        assert!(only_stress.shift(Point::dose(300), DeviceType::LvNmos).unwrap_err().to_string().contains("--dose"));
        assert!(sources().check(&[Point::dose(301)]).unwrap_err().to_string().contains("no dose 301"));
    }

    #[test]
    fn lists_as_a_user_writes_them() {
        assert_eq!(parse_combined("100:1000").unwrap(), vec![(100, 1000)]);
        for wrong in ["100", "0:300", "100:x", "50:0"] {
            assert!(parse_combined(wrong).is_err(), "{wrong}");
        }
        let dose = sources().dose.unwrap();
        assert_eq!(parse_doses("all", &dose).unwrap(), dose.doses()[1..].to_vec());
        assert_eq!(parse_doses("300,30,30", &dose).unwrap(), vec![30, 300]);
        assert!(parse_doses("301", &dose).unwrap_err().to_string().contains("no dose 301"));
        assert_eq!(Point::list(&[50], &[300], &[(100, 1000)]), vec![Point::level(50), Point::dose(300), Point { level: 100, dose: 1000 }]);
        assert_eq!(Point::list(&[], &[], &[(100, 1000), (50, 300), (100, 1000)]), vec![Point { level: 100, dose: 1000 }, Point { level: 50, dose: 300 }]);
    }

    fn figures(values: [f64; 4]) -> BTreeMap<DeviceType, f64> {
        DeviceType::ALL.into_iter().zip(values).collect()
    }

    /// A dose file whose hv_nmos goes `dvth` at dose 100, every other shift 0.
    fn negative(dvth: f64) -> Sources {
        let mut text = String::new();
        for (dose, shift) in [(0, 0.0), (100, dvth)] {
            for device in DeviceType::ALL {
                let value = if device == DeviceType::HvNmos { shift } else { 0.0 };
                text.push_str(&format!("{dose} {} {value} 1\n", device.name()));
            }
        }
        Sources { stress: None, dose: Some(Dose::parse(&text, Path::new("negative.txt")).unwrap()) }
    }

    #[test]
    fn a_negative_shift_must_leave_a_tenth_of_a_volt_of_vth() {
        // hv_nmos Vth 0.6 V: -0.5 V would leave exactly 0.1 V but lies past the file's bound,
        // so the Vth given is 0.35 V and the shift -0.25 V
        let drive = figures([1.0, 1.0, 3.0, 3.0]);
        let vth = figures([0.4, 0.45, 0.35, 0.65]);
        check_overdrive(&negative(-0.25), &[Point::dose(100)], &drive, &vth, "nokit").unwrap();
        let error = check_overdrive(&negative(-0.250001), &[Point::dose(100)], &drive, &vth, "nokit").unwrap_err().to_string();
        assert!(error.contains("negative.txt:7: hv_nmos at dose 100 krad") && error.contains("no longer turns off"), "{error}");
    }

    #[test]
    fn the_guard_names_both_files_of_a_combined_point() {
        let sources = sources();
        let point = Point { level: 100, dose: 1000 };
        let drive = figures([0.4; 4]);
        let vth = figures([0.4; 4]);
        let error = check_overdrive(&sources, &[point], &drive, &vth, "nokit").unwrap_err().to_string();
        let stress = sources.stress.as_ref().unwrap().shift(100, DeviceType::HvPmos).unwrap().line;
        let dose = sources.dose.as_ref().unwrap().shift(1000, DeviceType::HvPmos).unwrap().line;
        assert!(error.contains(&format!("stress/good.txt:{stress} and ")) && error.contains(&format!("dose/good.txt:{dose}: hv_pmos at level 100% with dose 1000 krad")), "{error}");
    }
}
