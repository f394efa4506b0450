use crate::table::Table;
use crate::unseen::Comparison;
use anyhow::{Result, anyhow, bail};

/// A table whose fresh entries all exceed this (ns) carries a ratio; any other carries a shift,
/// because a ratio of delays near zero (the rising pad to p2c delay changes sign) means nothing.
pub const RATIO_FLOOR_NS: f64 = 0.020;

/// Share of the unseen-point bound past which an arc on the aged grid runs again on the full grid.
pub const RERUN_SHARE: f64 = 0.5;

/// How an aged table changes from fresh.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    /// aged over fresh
    Ratio,
    /// aged less fresh, in ns
    Shift,
}

impl Kind {
    /// Ratio where every fresh entry exceeds RATIO_FLOOR_NS, else shift.
    pub fn of(fresh: &Table) -> Kind {
        if fresh.values.iter().flatten().all(|value| *value > RATIO_FLOOR_NS) { Kind::Ratio } else { Kind::Shift }
    }

    pub fn name(self) -> &'static str {
        match self {
            Kind::Ratio => "ratio",
            Kind::Shift => "shift",
        }
    }

    /// The change from a fresh value to an aged one.
    pub fn change(self, fresh: f64, aged: f64) -> f64 {
        match self {
            Kind::Ratio => aged / fresh,
            Kind::Shift => aged - fresh,
        }
    }

    /// The aged value from the fresh one and the change.
    pub fn apply(self, fresh: f64, change: f64) -> f64 {
        match self {
            Kind::Ratio => fresh * change,
            Kind::Shift => fresh + change,
        }
    }
}

/// Whether an aged unit runs the subset and fills the rest, or every grid point.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum AgedGrid {
    Subset,
    Full,
}

impl std::str::FromStr for AgedGrid {
    type Err = anyhow::Error;

    fn from_str(text: &str) -> Result<AgedGrid> {
        match text {
            "subset" => Ok(AgedGrid::Subset),
            "full" => Ok(AgedGrid::Full),
            other => bail!("--aged-grid {other}: expected subset or full"),
        }
    }
}

/// The indices of an axis that an aged unit runs directly: the first, middle and last.
pub fn subset(count: usize) -> Result<Vec<usize>> {
    if count < 2 {
        bail!("an axis of {count} entries has no subset to fill from");
    }
    let mut indices = vec![0, count / 2, count - 1];
    indices.dedup();
    Ok(indices)
}

/// In one axis, the index strictly between `low` and `high` nearest the middle of their values
/// (the first of two equally near), or `low` where there is none.
fn nearest_middle(index: &[f64], low: usize, high: usize) -> (usize, bool) {
    let middle = 0.5 * (index[low] + index[high]);
    let mut best: Option<usize> = None;
    for inner in low + 1..high {
        if best.is_none_or(|chosen| (index[inner] - middle).abs() < (index[chosen] - middle).abs()) {
            best = Some(inner);
        }
    }
    match best {
        Some(inner) => (inner, true),
        None => (low, false),
    }
}

/// One filled grid point in every cell of the subset: the point nearest the cell's centre. A
/// cell whose grid points all run directly has none.
pub fn check_points(index_1: &[f64], index_2: &[f64], rows: &[usize], columns: &[usize]) -> Vec<(usize, usize)> {
    let mut points = Vec::new();
    for row_pair in rows.windows(2) {
        let (row, row_inner) = nearest_middle(index_1, row_pair[0], row_pair[1]);
        for column_pair in columns.windows(2) {
            let (column, column_inner) = nearest_middle(index_2, column_pair[0], column_pair[1]);
            if row_inner || column_inner {
                points.push((row, column));
            }
        }
    }
    points
}

/// The aged table on the fresh table's grid: the direct runs at the subset (`direct[i][j]` at
/// rows[i], columns[j], in ns), and at every other point the fresh entry with the change of the
/// subset interpolated bilinearly, ratio or shift by Kind::of the fresh table.
pub fn fill(fresh: &Table, rows: &[usize], columns: &[usize], direct: &[Vec<f64>]) -> Result<(Kind, Table)> {
    fresh.validate()?;
    if direct.len() != rows.len() || direct.iter().any(|line| line.len() != columns.len()) {
        bail!("the subset has {} by {} direct runs, where {} by {} were planned", direct.len(), direct.first().map_or(0, Vec::len), rows.len(), columns.len());
    }
    let position = |own: &[f64], wanted: usize| own.get(wanted).copied().ok_or_else(|| anyhow!("subset index {wanted} is off the grid of {} entries", own.len()));
    let kind = Kind::of(fresh);
    let mut change = Table { index_1: Vec::new(), index_2: Vec::new(), values: Vec::new() };
    for row in rows {
        change.index_1.push(position(&fresh.index_1, *row)?);
    }
    for column in columns {
        change.index_2.push(position(&fresh.index_2, *column)?);
    }
    for (row, line) in rows.iter().zip(direct) {
        let mut changes = Vec::new();
        for (column, aged) in columns.iter().zip(line) {
            if !aged.is_finite() {
                bail!("the direct run at [{row}][{column}] gave {aged}, so nothing is filled from it");
            }
            changes.push(kind.change(fresh.values[*row][*column], *aged));
        }
        change.values.push(changes);
    }
    change.validate()?;

    let mut values = fresh.values.clone();
    for (row, slew) in fresh.index_1.iter().enumerate() {
        for (column, load) in fresh.index_2.iter().enumerate() {
            values[row][column] = match (rows.iter().position(|entry| *entry == row), columns.iter().position(|entry| *entry == column)) {
                (Some(i), Some(j)) => direct[i][j],
                _ => kind.apply(fresh.values[row][column], change.interpolate(*slew, *load)?),
            };
        }
    }
    let table = Table { index_1: fresh.index_1.clone(), index_2: fresh.index_2.clone(), values };
    table.validate()?;
    Ok((kind, table))
}

/// Whether an arc on the aged grid runs again on the full grid: its fill gate missed, or an
/// unseen point used more than RERUN_SHARE of its bound.
pub fn needs_full_grid(fill_passed: bool, unseen: &[Comparison]) -> Result<bool> {
    let mut past = false;
    for comparison in unseen {
        let share = comparison.share();
        if !share.is_finite() {
            bail!("{}: the unseen point at {} ns, {} pF is not a number", comparison.table, comparison.slew, comparison.load);
        }
        past |= share > RERUN_SHARE;
    }
    Ok(!fill_passed || past)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn subsets_of_seven_six_thirteen_and_four_indices() {
        assert_eq!(subset(7).unwrap(), vec![0, 3, 6]);
        assert_eq!(subset(6).unwrap(), vec![0, 3, 5]);
        assert_eq!(subset(13).unwrap(), vec![0, 6, 12]);
        assert_eq!(subset(4).unwrap(), vec![0, 2, 3]);
        assert_eq!(subset(2).unwrap(), vec![0, 1]);
        assert!(subset(1).is_err());
    }

    // the kit's pad grid, and the pad to p2c grid with its two light loads
    const SLEWS: [f64; 7] = [0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5];
    const LOADS: [f64; 6] = [1.0, 2.0, 3.0, 4.0, 7.0, 10.0];
    const P2C_SLEWS: [f64; 13] = [0.12, 0.18, 0.24, 0.36, 0.48, 0.54, 0.6, 0.9, 1.2, 1.8, 2.4, 2.95, 3.5];
    const P2C_LOADS: [f64; 8] = [0.002, 0.008, 0.024, 0.048, 0.096, 0.144, 0.192, 0.24];

    #[test]
    fn one_check_point_per_subset_cell_nearest_its_centre() {
        // 3 by 3 on the pad grid: slews 0.02, 0.33, 2.5 and loads 1, 4, 10 pF. The centre of
        // 0.02 to 0.33 ns is 0.175 ns (nearest 0.17), of 0.33 to 2.5 ns 1.415 ns (nearest 1.26),
        // of 1 to 4 pF 2.5 pF (2 and 3 pF equally near, so 2), of 4 to 10 pF 7 pF.
        let (rows, columns) = (subset(7).unwrap(), subset(6).unwrap());
        assert_eq!(check_points(&SLEWS, &LOADS, &rows, &columns), vec![(2, 1), (2, 4), (5, 1), (5, 4)]);
        // 3 by 3 on the pad to p2c grid: slews 0.12, 0.6 and 3.5 ns, whose centres 0.36 and
        // 2.05 ns are nearest 0.36 and 1.8 ns (before 2.4), and loads 2, 96 and 240 fF, whose
        // centres 49 and 168 fF are nearest 48 and 144 fF
        let (rows, columns) = (subset(13).unwrap(), subset(8).unwrap());
        assert_eq!(check_points(&P2C_SLEWS, &P2C_LOADS, &rows, &columns), vec![(3, 3), (3, 5), (9, 3), (9, 5)]);
        // a cell with no grid point between its run indices in one axis takes its lower line
        assert_eq!(check_points(&[0.1, 0.2, 0.3], &[1.0, 2.0], &[0, 1, 2], &[0, 1]), Vec::<(usize, usize)>::new());
        assert_eq!(check_points(&[0.1, 0.2, 0.3], &[1.0, 2.0, 3.0], &[0, 1, 2], &[0, 2]), vec![(0, 1), (1, 1)]);
    }

    // a 5 by 5 table whose entries all differ, with the subset of rows and columns 0, 2 and 4, so
    // that [1][1] lies in the first interval of both axes and [3][3] in the last
    use crate::testing::FIVE_BY_FIVE as FRESH;
    const SUBSET: [usize; 3] = [0, 2, 4];

    fn fresh(first: f64) -> Table {
        let mut values: Vec<Vec<f64>> = FRESH.iter().map(|row| row.to_vec()).collect();
        values[0][0] = first;
        Table { index_1: vec![0.1, 0.5, 1.0, 1.5, 2.0], index_2: vec![1.0, 2.0, 4.0, 7.0, 10.0], values }
    }

    /// The direct runs at the subset: the fresh entry with the given change.
    fn direct(fresh: &Table, kind: Kind, changes: [[f64; 3]; 3]) -> Vec<Vec<f64>> {
        SUBSET.iter().zip(changes).map(|(row, line)| SUBSET.iter().zip(line).map(|(column, change)| kind.apply(fresh.values[*row][*column], change)).collect()).collect()
    }

    #[test]
    fn fill_of_a_ratio_table_by_hand() {
        let fresh = fresh(0.1);
        let changes = [[1.10, 1.20, 1.30], [1.25, 1.32, 1.40], [1.20, 1.35, 1.50]];
        let (kind, table) = fill(&fresh, &SUBSET, &SUBSET, &direct(&fresh, Kind::Ratio, changes)).unwrap();
        assert_eq!(kind, Kind::Ratio);
        assert!((table.values[2][4] - 0.80 * 1.40).abs() < 1e-12);
        // [1][1] at 0.5 ns and 2 pF, 4/9 of the way from 0.1 to 1 ns and 1/3 from 1 to 4 pF:
        // row 0 at 2 pF 1.1 + 0.1 / 3, row 2 at 2 pF 1.25 + 0.07 / 3, and 4/9 between them
        let low = 1.10 + 0.10 / 3.0;
        let ratio = low + 4.0 / 9.0 * (1.25 + 0.07 / 3.0 - low);
        assert!((table.values[1][1] - 0.20 * ratio).abs() < 1e-12, "{}", table.values[1][1]);
        // [3][3] at 1.5 ns and 7 pF, half way in the last interval of both: rows 2 and 4 at
        // 7 pF give 1.36 and 1.425, so 1.3925 times the fresh 0.63
        assert!((table.values[3][3] - 0.63 * 1.3925).abs() < 1e-12, "{}", table.values[3][3]);
        // [0][3] on a run row, off the run columns: 1.2 + 0.5 * 0.1
        assert!((table.values[0][3] - 0.30 * 1.25).abs() < 1e-12, "{}", table.values[0][3]);
    }

    #[test]
    fn fill_of_a_shift_table_by_hand() {
        // the first fresh entry at 20 ps exactly makes a shift table, in ns
        let fresh = fresh(0.02);
        let changes = [[0.01, 0.02, 0.03], [0.02, 0.04, 0.06], [0.03, 0.05, 0.08]];
        let (kind, table) = fill(&fresh, &SUBSET, &SUBSET, &direct(&fresh, Kind::Shift, changes)).unwrap();
        assert_eq!(kind, Kind::Shift);
        // [1][1]: row 0 at 2 pF 0.01 + 0.01 / 3, row 2 0.02 + 0.02 / 3, and 4/9 between them
        let low = 0.01 + 0.01 / 3.0;
        let shift = low + 4.0 / 9.0 * (0.02 + 0.02 / 3.0 - low);
        assert!((table.values[1][1] - (0.20 + shift)).abs() < 1e-12, "{}", table.values[1][1]);
        // [3][3]: rows 2 and 4 at 7 pF give 0.05 and 0.065
        assert!((table.values[3][3] - (0.63 + 0.0575)).abs() < 1e-12, "{}", table.values[3][3]);
    }

    #[test]
    fn nothing_is_filled_from_a_missing_or_garbled_run() {
        let short = vec![vec![0.11, 0.65], vec![0.3125, 1.12]];
        assert!(fill(&fresh(0.1), &[0, 2, 3], &[0, 2], &short).is_err());
        let garbled = vec![vec![0.11, f64::NAN], vec![0.3125, 1.12], vec![0.48, 1.65]];
        assert!(fill(&fresh(0.1), &[0, 2, 3], &[0, 2], &garbled).unwrap_err().to_string().contains("[0][2]"));
        let off = vec![vec![0.11, 0.65], vec![0.3125, 1.12], vec![0.48, 1.65]];
        assert!(fill(&fresh(0.1), &[0, 2, 4], &[0, 2], &off).is_err());
    }

    fn comparison(simulated: f64, interpolated: f64) -> Comparison {
        Comparison { table: "data cell_rise".into(), slew: 0.5, load: 5.0, simulated, interpolated }
    }

    #[test]
    fn full_grid_just_past_half_the_bound_in_either_order() {
        // half of the bound is 2.5% of 1 ns, or 1 ps below 40 ps
        let short = comparison(1e-9, 1.0249e-9);
        let past = comparison(1e-9, 0.9749e-9);
        assert!(!needs_full_grid(true, &[short.clone()]).unwrap());
        assert!(needs_full_grid(true, &[short.clone(), past.clone()]).unwrap());
        assert!(needs_full_grid(true, &[past, short.clone()]).unwrap());
        assert!(!needs_full_grid(true, &[comparison(20e-12, 20.99e-12)]).unwrap());
        assert!(needs_full_grid(true, &[comparison(20e-12, 21.01e-12)]).unwrap());
        // a missed fill gate alone
        assert!(needs_full_grid(false, &[short]).unwrap());
        assert!(needs_full_grid(true, &[comparison(1e-9, f64::NAN)]).is_err());
    }
}
