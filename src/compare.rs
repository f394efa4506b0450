use anyhow::{Result, bail};

use crate::table::Table;

/// One kit table entry beside ours at the same index, with times in ns.
#[derive(Clone, Debug, PartialEq)]
pub struct KitEntry {
    pub class: &'static str,
    pub table: &'static str,
    pub slew: f64,
    pub load: f64,
    pub kit: f64,
    pub ours: f64,
}

impl KitEntry {
    /// Signed relative error of ours against the kit, as in the kit median.
    pub fn error(&self) -> f64 {
        (self.ours - self.kit) / self.kit
    }
}

const BIN_WIDTH_PCT: f64 = 5.0; // histogram bin, percent
const EDGE_PCT: f64 = 50.0; // outer bin edges at -50% and 50%
const BAR_WIDTH: usize = 50; // marks in the fullest bin

/// Signed relative error (ours - kit) / kit of every entry, row by row.
/// Both tables must share their indices, because we compare point by point without interpolation.
pub fn relative_errors(ours: &Table, kit: &Table) -> Result<Vec<f64>> {
    ours.validate()
        .map_err(|error| error.context("our table"))?;
    kit.validate().map_err(|error| error.context("kit table"))?;
    same_index("index_1", &ours.index_1, &kit.index_1)?;
    same_index("index_2", &ours.index_2, &kit.index_2)?;

    let mut errors = Vec::with_capacity(kit.index_1.len() * kit.index_2.len());
    for (row, (our_line, kit_line)) in ours.values.iter().zip(&kit.values).enumerate() {
        for (column, (our_value, kit_value)) in our_line.iter().zip(kit_line).enumerate() {
            if *kit_value == 0.0 {
                bail!("kit value [{row}][{column}] is 0, so no relative error exists there");
            }
            errors.push((our_value - kit_value) / kit_value);
        }
    }
    Ok(errors)
}

// Indices are compared to one part in 1e9, which passes a kit index that went through
// our own six-digit Liberty and back and fails any real grid change.
fn same_index(name: &str, ours: &[f64], kit: &[f64]) -> Result<()> {
    if ours.len() != kit.len() {
        bail!(
            "{name} has {} entries in our table and {} in the kit's",
            ours.len(),
            kit.len()
        );
    }
    for (position, (our_value, kit_value)) in ours.iter().zip(kit).enumerate() {
        if (our_value - kit_value).abs() > 1e-9 * kit_value.abs().max(our_value.abs()) {
            bail!("{name}[{position}] is {our_value} in our table and {kit_value} in the kit's");
        }
    }
    Ok(())
}

pub(crate) fn check_numbers(errors: &[f64]) -> Result<()> {
    if errors.is_empty() {
        bail!("no errors to summarise");
    }
    if let Some(position) = errors.iter().position(|error| error.is_nan()) {
        bail!("error {position} is NaN");
    }
    Ok(())
}

/// Median of the absolute errors.
pub fn median_abs(errors: &[f64]) -> Result<f64> {
    check_numbers(errors)?;
    let mut magnitudes: Vec<f64> = errors.iter().map(|error| error.abs()).collect();
    magnitudes.sort_by(f64::total_cmp);

    let middle = magnitudes.len() / 2;
    if magnitudes.len() % 2 == 1 {
        Ok(magnitudes[middle])
    } else {
        Ok((magnitudes[middle - 1] + magnitudes[middle]) / 2.0)
    }
}

/// Position and signed value of the error with the largest magnitude (the first on a tie).
pub fn worst(errors: &[f64]) -> Result<(usize, f64)> {
    check_numbers(errors)?;
    let mut worst = (0, errors[0]);
    for (position, error) in errors.iter().enumerate().skip(1) {
        if error.abs() > worst.1.abs() {
            worst = (position, *error);
        }
    }
    Ok(worst)
}

/// True when |value| is at most the limit, both in percent. NaN is never within a limit.
pub fn within_limit(value_pct: f64, limit_pct: f64) -> bool {
    value_pct.abs() <= limit_pct
}

/// Labels and counts of the histogram bins in order, underflow first and overflow last,
/// and the number of NaN errors, which fall in no bin.
/// Bins are 5% wide from -50% to 50%, each closed at its lower edge.
pub fn bin_counts(errors: &[f64]) -> (Vec<(String, usize)>, usize) {
    let bins = (2.0 * EDGE_PCT / BIN_WIDTH_PCT) as usize;
    let mut counts = vec![0usize; bins + 2];
    let mut not_a_number = 0;

    for error in errors {
        let percent = error * 100.0;
        if percent.is_nan() {
            not_a_number += 1;
        } else if percent < -EDGE_PCT {
            counts[0] += 1;
        } else if percent >= EDGE_PCT {
            counts[bins + 1] += 1;
        } else {
            let bin = ((percent + EDGE_PCT) / BIN_WIDTH_PCT).floor() as usize;
            counts[1 + bin.min(bins - 1)] += 1;
        }
    }

    let mut labels = Vec::with_capacity(bins + 2);
    labels.push(format!("< {:.0}%", -EDGE_PCT));
    for bin in 0..bins {
        let low = -EDGE_PCT + bin as f64 * BIN_WIDTH_PCT;
        labels.push(format!("{low:.0}% to {:.0}%", low + BIN_WIDTH_PCT));
    }
    labels.push(format!(">= {EDGE_PCT:.0}%"));
    (labels.into_iter().zip(counts).collect(), not_a_number)
}

/// Text histogram of signed relative errors in percent, on the bins of `bin_counts`.
/// Bars are scaled so that the fullest bin has 50 marks, and a bin with any count
/// shows at least one.
pub fn histogram(errors: &[f64]) -> String {
    let (bins, not_a_number) = bin_counts(errors);
    let fullest = bins
        .iter()
        .map(|(_, count)| *count)
        .max()
        .unwrap_or(0)
        .max(not_a_number)
        .max(1);
    let bar = |count: usize| "#".repeat((count * BAR_WIDTH).div_ceil(fullest));

    let mut text = String::new();
    let mut line = |label: String, count: usize| {
        let row = format!("{label:>14} {count:>6} {}", bar(count));
        text.push_str(row.trim_end());
        text.push('\n');
    };
    for (label, count) in bins {
        line(label, count);
    }
    if not_a_number > 0 {
        line("NaN".to_string(), not_a_number);
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(values: Vec<Vec<f64>>) -> Table {
        Table {
            index_1: vec![0.02, 0.1],
            index_2: vec![1.0, 3.0, 7.0],
            values,
        }
    }

    #[test]
    fn relative_errors_are_signed_and_row_major() {
        let kit = table(vec![vec![1.0, 2.0, 4.0], vec![5.0, 8.0, 10.0]]);
        let ours = table(vec![vec![1.1, 1.5, 4.0], vec![6.0, 8.0, 7.5]]);
        let errors = relative_errors(&ours, &kit).unwrap();
        let expected = [0.1, -0.25, 0.0, 0.2, 0.0, -0.25];
        assert_eq!(errors.len(), expected.len());
        for (error, expected) in errors.iter().zip(expected) {
            assert!((error - expected).abs() < 1e-12, "{errors:?}");
        }
    }

    #[test]
    fn relative_errors_need_the_same_indices() {
        let kit = table(vec![vec![1.0, 2.0, 4.0], vec![5.0, 8.0, 10.0]]);

        let mut moved = kit.clone();
        moved.index_2[2] = 7.5;
        let error = relative_errors(&moved, &kit).unwrap_err().to_string();
        assert!(
            error.contains("index_2[2] is 7.5 in our table and 7 in the kit's"),
            "{error}"
        );

        let mut longer = kit.clone();
        longer.index_1.push(0.17);
        longer.values.push(vec![9.0, 10.0, 11.0]);
        let error = relative_errors(&longer, &kit).unwrap_err().to_string();
        assert!(
            error.contains("index_1 has 3 entries in our table and 2"),
            "{error}"
        );

        // a six-digit round trip of the index still compares
        let mut rounded = kit.clone();
        rounded.index_1[0] = 0.020000000000000004;
        relative_errors(&rounded, &kit).unwrap();
    }

    #[test]
    fn relative_errors_reject_zero_and_garbled_tables() {
        let kit = table(vec![vec![1.0, 2.0, 4.0], vec![5.0, 0.0, 10.0]]);
        let ours = table(vec![vec![1.0, 2.0, 4.0], vec![5.0, 8.0, 10.0]]);
        let error = relative_errors(&ours, &kit).unwrap_err().to_string();
        assert!(error.contains("kit value [1][1] is 0"), "{error}");

        let garbled = table(vec![vec![1.0, 2.0], vec![5.0, 8.0, 10.0]]);
        let error = relative_errors(&garbled, &ours).unwrap_err();
        assert!(
            format!("{error:#}").contains("our table: table row 0 has 2 values"),
            "{error:#}"
        );
        let error = relative_errors(&ours, &garbled).unwrap_err();
        assert!(format!("{error:#}").starts_with("kit table"), "{error:#}");
    }

    #[test]
    fn median_of_magnitudes() {
        assert_eq!(median_abs(&[0.3, -0.1, 0.2]).unwrap(), 0.2);
        assert_eq!(median_abs(&[-0.4, 0.1, 0.2, -0.3]).unwrap(), 0.25);
        assert_eq!(median_abs(&[-0.05]).unwrap(), 0.05);
        assert!(median_abs(&[]).is_err());
        assert!(
            median_abs(&[0.1, f64::NAN])
                .unwrap_err()
                .to_string()
                .contains("error 1 is NaN")
        );
    }

    #[test]
    fn worst_picks_largest_magnitude_in_either_order() {
        assert_eq!(worst(&[0.1, -0.3]).unwrap(), (1, -0.3));
        assert_eq!(worst(&[-0.3, 0.1]).unwrap(), (0, -0.3));
        assert_eq!(worst(&[0.2, -0.15]).unwrap(), (0, 0.2));
        assert_eq!(worst(&[-0.15, 0.2]).unwrap(), (1, 0.2));
        assert_eq!(worst(&[0.01, 0.02, 0.03, -0.02]).unwrap(), (2, 0.03));
        assert!(worst(&[]).is_err());
        assert!(worst(&[f64::NAN, 0.1]).is_err());
    }

    #[test]
    fn limit_of_25_percent() {
        assert!(within_limit(24.999, 25.0));
        assert!(within_limit(25.0, 25.0));
        assert!(!within_limit(25.001, 25.0));
        assert!(!within_limit(-25.001, 25.0));
        assert!(within_limit(-24.999, 25.0));
        assert!(!within_limit(f64::NAN, 25.0));
    }

    #[test]
    fn histogram_bins() {
        let text = histogram(&[-0.6, -0.5, -0.02, 0.0, 0.03, 0.049, 0.05, 0.499, 0.5, 2.0]);
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines.len(), 22, "{text}");

        let count = |label: &str| -> usize {
            let line = lines
                .iter()
                .find(|line| line.trim_start().starts_with(label))
                .unwrap();
            line.trim_start()[label.len()..]
                .split_whitespace()
                .next()
                .unwrap()
                .parse()
                .unwrap()
        };
        assert_eq!(count("< -50%"), 1);
        assert_eq!(count("-50% to -45%"), 1);
        assert_eq!(count("-5% to 0%"), 1);
        assert_eq!(count("0% to 5%"), 3);
        assert_eq!(count("5% to 10%"), 1);
        assert_eq!(count("45% to 50%"), 1);
        assert_eq!(count(">= 50%"), 2);

        // bars scaled to the fullest bin (3), rounded up
        let marks = |label: &str| -> usize {
            let line = lines
                .iter()
                .find(|line| line.trim_start().starts_with(label))
                .unwrap();
            line.chars().filter(|mark| *mark == '#').count()
        };
        assert_eq!(marks("0% to 5%"), BAR_WIDTH);
        assert_eq!(marks(">= 50%"), 34);
        assert_eq!(marks("5% to 10%"), 17);
        assert_eq!(marks("10% to 15%"), 0);
        assert!(text.lines().all(|line| line == line.trim_end()));
    }

    #[test]
    fn histogram_shows_nan_and_empty_input() {
        assert!(
            histogram(&[0.1, f64::NAN])
                .lines()
                .any(|line| line.trim_start().starts_with("NaN"))
        );
        let empty = histogram(&[]);
        assert_eq!(empty.lines().count(), 22);
        assert!(!empty.contains('#'));
    }
}
