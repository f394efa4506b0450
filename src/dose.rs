use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use crate::cache;
use crate::stress::{DVTH_MAX_V, DeviceType, RATIO_MAX, RATIO_MIN, Shift, rows};

/// A dose file: the signed shift of every device type at every total ionising dose (krad(SiO2)).
/// A positive dvth weakens the device as in the stress file, a negative one strengthens it.
#[derive(Clone, Debug)]
pub struct Dose {
    pub path: PathBuf,
    pub digest: String, // SHA-256 of the file's bytes, hex
    doses: Vec<u32>,
    shifts: BTreeMap<(u32, DeviceType), Shift>,
}

impl Dose {
    pub fn read(path: &Path) -> Result<Dose> {
        let bytes = fs::read(path).with_context(|| format!("cannot read dose file {}", path.display()))?;
        let text = String::from_utf8(bytes).map_err(|_| anyhow!("{}: the dose file is not UTF-8 text", path.display()))?;
        Dose::parse(&text, path)
    }

    pub fn parse(text: &str, path: &Path) -> Result<Dose> {
        let file = path.display();
        let mut shifts: BTreeMap<(u32, DeviceType), Shift> = BTreeMap::new();
        let mut doses: Vec<u32> = Vec::new();

        // ROWS
        for (line, dose, device, dvth, ratio) in rows(text, path, "dose")? {
            let dose: u32 = dose.parse().map_err(|_| anyhow!("{file}:{line}: dose '{dose}' is not a whole number of krad(SiO2)"))?;

            // a dose may move Vth either way, so the bound is on its size
            if dvth.abs() > DVTH_MAX_V {
                bail!("{file}:{line}: dvth {dvth} V lies outside -{DVTH_MAX_V} to {DVTH_MAX_V} V");
            }
            if !(RATIO_MIN..=RATIO_MAX).contains(&ratio) {
                bail!("{file}:{line}: mobility ratio {ratio} lies outside {RATIO_MIN} to {RATIO_MAX}");
            }
            match doses.last() {
                Some(last) if dose < *last => bail!("{file}:{line}: dose {dose} follows dose {last}; doses must rise down the file"),
                Some(last) if dose == *last => {}
                _ => doses.push(dose),
            }
            let shift = Shift { dvth, mobility_ratio: ratio, line };
            if dose == 0 && !shift.is_fresh() {
                bail!("{file}:{line}: dose 0 must be fresh (dvth 0, ratio 1), but {} has dvth {dvth} V and ratio {ratio}", device.name());
            }
            if let Some(first) = shifts.insert((dose, device), shift) {
                bail!("{file}:{line}: dose {dose} {} is given twice, at lines {} and {line}", device.name(), first.line);
            }
        }

        // COMPLETENESS
        if doses.first() != Some(&0) {
            bail!("{file}: no fresh dose 0 opens the file");
        }
        if doses.len() < 2 {
            bail!("{file}: no dose above 0");
        }
        let missing: Vec<String> = doses
            .iter()
            .flat_map(|dose| DeviceType::ALL.map(|device| (*dose, device)))
            .filter(|key| !shifts.contains_key(key))
            .map(|(dose, device)| format!("dose {dose} {}", device.name()))
            .collect();
        if !missing.is_empty() {
            bail!("{file}: no row for {}", missing.join(", "));
        }

        Ok(Dose { path: path.to_path_buf(), digest: cache::digest(text.as_bytes()), doses, shifts })
    }

    /// The doses of the file in order, 0 first.
    pub fn doses(&self) -> &[u32] {
        &self.doses
    }

    pub fn shift(&self, dose: u32, device: DeviceType) -> Result<&Shift> {
        self.shifts.get(&(dose, device)).ok_or_else(|| anyhow!("{}: no dose {dose} (doses are {:?})", self.path.display(), self.doses))
    }

    /// The dose at which a type's dvth is most negative, the first on a tie, or None when it never falls below 0.
    pub fn most_negative(&self, device: DeviceType) -> Option<u32> {
        let mut found: Option<(u32, f64)> = None;
        for dose in &self.doses {
            let dvth = self.shifts[&(*dose, device)].dvth;
            if dvth < 0.0 && found.is_none_or(|(_, least)| dvth < least) {
                found = Some((*dose, dvth));
            }
        }
        found.map(|(dose, _)| dose)
    }

    pub fn short_digest(&self) -> &str {
        &self.digest[..12]
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn good() -> (String, PathBuf) {
        crate::testing::case("dose/good.txt")
    }

    fn error_of(text: &str) -> String {
        match Dose::parse(text, Path::new("tests/cases/dose/good.txt")) {
            Ok(_) => panic!("parsed:\n{text}"),
            Err(error) => error.to_string(),
        }
    }

    /// The good file with one row's dvth and ratio replaced.
    fn with_row(row: &str, dvth: &str, ratio: &str) -> String {
        let (text, _) = good();
        let words: Vec<&str> = row.split_whitespace().collect();
        text.lines()
            .map(|line| {
                let fields: Vec<&str> = line.split_whitespace().collect();
                if fields.len() == 4 && fields[0] == words[0] && fields[1] == words[1] { format!("{} {} {dvth} {ratio}", fields[0], fields[1]) } else { line.to_string() }
            })
            .collect::<Vec<_>>()
            .join("\n")
    }

    #[test]
    fn the_good_file_reads_with_a_rebound_and_signed_shifts() {
        let (text, path) = good();
        let dose = Dose::parse(&text, &path).unwrap();
        assert_eq!(dose.doses(), [0, 30, 100, 300, 600, 1000]);
        assert_eq!(dose.shift(100, DeviceType::HvNmos).unwrap().dvth, -0.012);
        assert_eq!(dose.shift(100, DeviceType::HvNmos).unwrap().mobility_ratio, 0.995);
        // the hv nMOS falls to -24 mV at 300 krad, then rebounds above 0 at 1000 krad
        assert_eq!(dose.most_negative(DeviceType::HvNmos), Some(300));
        assert!(dose.shift(1000, DeviceType::HvNmos).unwrap().dvth > 0.0);
        assert_eq!(dose.most_negative(DeviceType::HvPmos), None);
        assert!(dose.shift(7, DeviceType::HvNmos).is_err());
    }

    #[test]
    fn each_bound_just_inside_and_past_in_either_sign() {
        for (dvth, passes) in [("0.3", true), ("-0.3", true), ("0.3001", false), ("-0.3001", false)] {
            let text = with_row("300 hv_nmos", dvth, "0.99");
            assert_eq!(Dose::parse(&text, Path::new("nokit.txt")).is_ok(), passes, "{dvth}");
        }
        for (ratio, passes) in [("0.5", true), ("1.0", true), ("0.4999", false), ("1.0001", false)] {
            let text = with_row("300 hv_pmos", "0.031", ratio);
            assert_eq!(Dose::parse(&text, Path::new("nokit.txt")).is_ok(), passes, "{ratio}");
        }
        assert!(error_of(&with_row("300 hv_nmos", "-0.3001", "0.99")).contains("good.txt:"));
    }

    #[test]
    fn a_rebound_passes_but_doses_out_of_order_fail() {
        // dvth may fall and rise again with dose
        let text = with_row("600 hv_pmos", "0.02", "0.978");
        assert!(Dose::parse(&text, Path::new("nokit.txt")).is_ok());
        let (text, _) = good();
        let swapped = text.replace("300     ", "SWAP ").replace("100     ", "300     ").replace("SWAP ", "100     ");
        assert!(error_of(&swapped).contains("doses must rise down the file"));
    }

    #[test]
    fn a_wrong_row_names_its_file_and_line() {
        let (text, _) = good();
        let line_of = |needle: &str| text.lines().position(|line| line.starts_with(needle)).unwrap() + 1;
        let error = error_of(&text.replace("100     hv_nmos  -0.012", "100     hv_nmos  -0.0x2"));
        assert!(error.contains(&format!("good.txt:{}:", line_of("100     hv_nmos"))) && error.contains("not a number"), "{error}");
        assert!(error_of(&text.replace("30      lv_pmos", "30      nokit")).contains("unknown device type 'nokit'"));
        assert!(error_of(&text.replace("30      lv_pmos  0.0005   0.9998", "30      lv_pmos  0.0005")).contains("found 3 fields"));
        assert!(error_of(&text.replace("100     hv_nmos  -0.012   0.995", "100     hv_nmos  nan   0.995")).contains("not a number"));
        assert!(error_of(&text.replace("0       hv_pmos  0.0      1.0", "0       hv_pmos  0.001    1.0")).contains("dose 0 must be fresh"));
        assert!(error_of(&text.replace("30      lv_pmos  0.0005   0.9998", "30      lv_nmos  0.0005   0.9998")).contains("given twice"));
        assert!(error_of(&text.replace("30      lv_pmos  0.0005   0.9998\n", "")).contains("no row for dose 30 lv_pmos"));
        assert!(error_of(&text.replace("-0.004", "-0.004 extra")).contains("found 5 fields"));
        assert!(error_of("# empty\n").contains("no fresh dose 0"));
        assert!(error_of(&text.replace("30      ", "-30     ")).contains("not a whole number"));
    }

    #[test]
    fn a_missing_or_garbled_file_fails() {
        let folder = std::env::temp_dir().join(format!("ecpadwear-dose-{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        assert!(Dose::read(&folder.join("nokit.txt")).unwrap_err().to_string().contains("nokit.txt"));
        let binary = folder.join("binary.txt");
        fs::write(&binary, [0xff, 0xfe, 0x00]).unwrap();
        assert!(Dose::read(&binary).unwrap_err().to_string().contains("not UTF-8"));
    }

    #[test]
    fn the_example_file_has_the_stated_shape() {
        let dose = Dose::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("stress/example_dose.txt")).unwrap();
        let highest = *dose.doses().last().unwrap();
        let dvth = |at: u32, device: DeviceType| dose.shift(at, device).unwrap().dvth;
        // tens of mV on the hv types at the highest dose, a tenth of that or less on the lv types
        assert!(dvth(highest, DeviceType::HvPmos).abs() >= 0.01);
        for (lv, hv) in [(DeviceType::LvNmos, DeviceType::HvNmos), (DeviceType::LvPmos, DeviceType::HvPmos)] {
            for at in &dose.doses()[1..] {
                assert!(dvth(*at, lv).abs() <= 0.1 * dvth(*at, hv).abs(), "{} at {at}", lv.name());
            }
        }
        // the hv nMOS goes negative and rebounds at the highest dose, the hv pMOS grows at every dose
        let below = dose.most_negative(DeviceType::HvNmos).unwrap();
        assert!(below < highest && dvth(highest, DeviceType::HvNmos) > dvth(below, DeviceType::HvNmos));
        for pair in dose.doses().windows(2) {
            assert!(dvth(pair[1], DeviceType::HvPmos) > dvth(pair[0], DeviceType::HvPmos));
        }
        // every type has its own value at every dose
        for at in &dose.doses()[1..] {
            let mut values: Vec<f64> = DeviceType::ALL.iter().map(|device| dvth(*at, *device)).collect();
            values.sort_by(f64::total_cmp);
            values.dedup();
            assert_eq!(values.len(), 4, "dose {at}");
        }
    }
}
