use crate::table::Table;
use anyhow::{Result, bail};

/// Largest distance (fF) of the rise and fall charge-over-swing values from the AC integral,
/// and whether it lies within `bound_ff`. All capacitances in farads.
pub fn capacitance(rise: f64, fall: f64, small_signal: f64, bound_ff: f64) -> Result<(bool, f64)> {
    if !(rise.is_finite() && fall.is_finite() && small_signal.is_finite()) || small_signal <= 0.0 {
        bail!("capacitance figures are not usable: rise {rise:e}, fall {fall:e}, AC {small_signal:e} F");
    }
    let difference = (rise - small_signal).abs().max((fall - small_signal).abs()) * 1e15;
    Ok((difference <= bound_ff, difference))
}

/// Bound of a delay cross-check for one edge: the smaller of 25% of the edge's own delay and
/// half the gap between the two edges at that point. A delay may be negative (pad to p2c), and
/// then its size counts. Returns (passed, bound).
pub fn cross_check(table: f64, second: f64, gap: f64) -> Result<(bool, f64)> {
    if !(table.is_finite() && second.is_finite() && gap.is_finite()) || table == 0.0 || gap < 0.0 {
        bail!("cross-check figures are not usable: table {table}, second route {second}, gap {gap}");
    }
    let bound = (0.25 * table.abs()).min(0.5 * gap);
    Ok(((table - second).abs() <= bound, bound))
}

/// The grid point where two tables of the same indices differ most.
pub fn widest_gap(first: &Table, second: &Table) -> Result<(usize, usize)> {
    first.validate()?;
    second.validate()?;
    if first.index_1 != second.index_1 || first.index_2 != second.index_2 {
        bail!("the two tables have other indices");
    }
    let mut widest = (0, 0);
    let mut largest = f64::NEG_INFINITY;
    for row in 0..first.index_1.len() {
        for column in 0..first.index_2.len() {
            let gap = (first.values[row][column] - second.values[row][column]).abs();
            if gap > largest {
                largest = gap;
                widest = (row, column);
            }
        }
    }
    Ok(widest)
}

/// Whether the pad should be high at an operating point: driven, it follows c2p; off, it follows the pull.
pub fn pad_expected_high(data_high: bool, enabled: bool, pull_up: bool) -> bool {
    if enabled { data_high } else { pull_up }
}

/// A pad level counts as high above 90% of iovdd and as low below 10% of it.
pub fn level_matches(value: f64, iovdd: f64, high: bool) -> bool {
    if high { value > 0.9 * iovdd } else { value < 0.1 * iovdd }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn capacitance_just_inside_and_past_the_bound() {
        assert!(capacitance(31.99e-15, 30.5e-15, 30e-15, 2.0).unwrap().0);
        assert!(!capacitance(32.01e-15, 30.5e-15, 30e-15, 2.0).unwrap().0);
        // the fall value alone past the bound
        assert!(!capacitance(30e-15, 27.99e-15, 30e-15, 2.0).unwrap().0);
        let (_, difference) = capacitance(31e-15, 29.5e-15, 30e-15, 2.0).unwrap();
        assert!((difference - 1.0).abs() < 1e-9);
    }

    #[test]
    fn capacitance_garbled_fails() {
        assert!(capacitance(f64::NAN, 1e-15, 1e-15, 2.0).is_err());
        assert!(capacitance(1e-15, 1e-15, 0.0, 2.0).is_err());
    }

    #[test]
    fn cross_check_bound_is_the_smaller_of_its_two_parts() {
        // 25% of 2.0 is 0.5, half the 1.2 gap is 0.6: 0.5 binds
        let (passed, bound) = cross_check(2.0, 2.49, 1.2).unwrap();
        assert!(passed && (bound - 0.5).abs() < 1e-12);
        assert!(!cross_check(2.0, 2.51, 1.2).unwrap().0);
        // half the 0.4 gap binds
        assert!(cross_check(2.0, 1.81, 0.4).unwrap().0);
        assert!(!cross_check(2.0, 1.79, 0.4).unwrap().0);
        // a table off by a factor of 2 fails, and so does the other edge's value
        assert!(!cross_check(1.0, 2.0, 1.2).unwrap().0);
        assert!(!cross_check(2.0, 3.2, 1.2).unwrap().0);
    }

    #[test]
    fn cross_check_of_a_negative_delay() {
        // 25% of 0.72 is 0.18, half the 3.0 gap is 1.5
        assert!(cross_check(-0.72, -0.899, 3.0).unwrap().0);
        assert!(!cross_check(-0.72, -0.901, 3.0).unwrap().0);
        assert!(!cross_check(-0.72, -0.539, 3.0).unwrap().0);
        // the sign flipped
        assert!(!cross_check(-0.72, 0.72, 3.0).unwrap().0);
    }

    #[test]
    fn cross_check_garbled_fails() {
        assert!(cross_check(f64::NAN, 1.0, 1.0).is_err());
        assert!(cross_check(0.0, 1.0, 1.0).is_err());
        assert!(cross_check(1.0, 1.0, -0.1).is_err());
    }

    fn table(values: Vec<Vec<f64>>) -> Table {
        Table { index_1: vec![0.1, 0.5], index_2: vec![1.0, 2.0, 4.0], values }
    }

    #[test]
    fn widest_gap_in_both_orders() {
        let rise = table(vec![vec![1.0, 1.1, 1.2], vec![1.3, 1.4, 1.5]]);
        let fall = table(vec![vec![1.2, 1.2, 1.3], vec![1.9, 1.5, 1.6]]);
        assert_eq!(widest_gap(&rise, &fall).unwrap(), (1, 0));
        assert_eq!(widest_gap(&fall, &rise).unwrap(), (1, 0));
        let other = Table { index_1: vec![0.1, 0.6], ..fall.clone() };
        assert!(widest_gap(&rise, &other).is_err());
        let short = table(vec![vec![1.0, 1.1]]);
        assert!(widest_gap(&rise, &short).is_err());
    }

    #[test]
    fn pad_levels() {
        assert!(pad_expected_high(true, true, false));
        assert!(!pad_expected_high(false, true, true));
        assert!(pad_expected_high(false, false, true));
        assert!(!pad_expected_high(true, false, false));
        assert!(level_matches(2.98, 3.3, true) && !level_matches(2.96, 3.3, true));
        assert!(level_matches(0.32, 3.3, false) && !level_matches(0.34, 3.3, false));
    }
}
