use serde::{Deserialize, Serialize};

/// A two-dimensional Liberty table, `values[i][j]` at `index_1[i]`, `index_2[j]`.
/// For every table we write, index_1 is the input transition (ns) and index_2 the load (pF).
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    /// Checks that both indices are finite and strictly increasing and that `values` is
    /// `index_1.len()` rows of `index_2.len()` finite entries.
    pub fn validate(&self) -> anyhow::Result<()> {
        check_index("index_1", &self.index_1)?;
        check_index("index_2", &self.index_2)?;

        if self.values.len() != self.index_1.len() {
            anyhow::bail!(
                "table has {} rows of values but index_1 has {} entries",
                self.values.len(),
                self.index_1.len()
            );
        }
        for (row, line) in self.values.iter().enumerate() {
            if line.len() != self.index_2.len() {
                anyhow::bail!(
                    "table row {row} has {} values but index_2 has {} entries",
                    line.len(),
                    self.index_2.len()
                );
            }
            if let Some(column) = line.iter().position(|value| !value.is_finite()) {
                anyhow::bail!("table value [{row}][{column}] is {}", line[column]);
            }
        }
        Ok(())
    }

    /// The entries at the given indices, each of which must be one of the table's own, as for
    /// a kit grid inside a grid with added points.
    pub fn subset(&self, index_1: &[f64], index_2: &[f64]) -> anyhow::Result<Table> {
        self.validate()?;
        let position = |name: &str, own: &[f64], value: f64| {
            own.iter()
                .position(|entry| *entry == value)
                .ok_or_else(|| anyhow::anyhow!("{name} {value} is not an index of the table"))
        };
        let mut values = Vec::new();
        for x in index_1 {
            let row = position("index_1", &self.index_1, *x)?;
            let mut line = Vec::new();
            for y in index_2 {
                line.push(self.values[row][position("index_2", &self.index_2, *y)?]);
            }
            values.push(line);
        }
        let table = Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values };
        table.validate()?;
        Ok(table)
    }

    /// Bilinear interpolation at input transition `x` (index_1) and load `y` (index_2).
    /// A point outside either index range is an error, because a check never extrapolates.
    pub fn interpolate(&self, x: f64, y: f64) -> anyhow::Result<f64> {
        self.validate()?;
        let (row, along_1) = bracket("index_1", &self.index_1, x)?;
        let (column, along_2) = bracket("index_2", &self.index_2, y)?;

        // a one-point axis has a zero weight, so its neighbour is never read
        let next_row = (row + 1).min(self.index_1.len() - 1);
        let next_column = (column + 1).min(self.index_2.len() - 1);

        let low = lerp(
            self.values[row][column],
            self.values[row][next_column],
            along_2,
        );
        let high = lerp(
            self.values[next_row][column],
            self.values[next_row][next_column],
            along_2,
        );
        Ok(lerp(low, high, along_1))
    }
}

impl Table {
    /// Bilinear in the grid cell nearest the point, continued linearly past either end of an
    /// index as a timer does. The ring's hand sum uses it only where OpenSTA reads a kit standard
    /// cell's table beyond its grid.
    pub fn extrapolate(&self, x: f64, y: f64) -> anyhow::Result<f64> {
        self.validate()?;
        if !(x.is_finite() && y.is_finite()) {
            anyhow::bail!("cannot extrapolate a table to ({x}, {y})");
        }
        let (row, along_1) = edge_bracket(&self.index_1, x);
        let (column, along_2) = edge_bracket(&self.index_2, y);
        let next_row = (row + 1).min(self.index_1.len() - 1);
        let next_column = (column + 1).min(self.index_2.len() - 1);
        let low = lerp(self.values[row][column], self.values[row][next_column], along_2);
        let high = lerp(self.values[next_row][column], self.values[next_row][next_column], along_2);
        Ok(lerp(low, high, along_1))
    }

    /// Whether a point lies inside both index ranges.
    pub fn holds(&self, x: f64, y: f64) -> bool {
        let inside = |index: &[f64], point: f64| !index.is_empty() && point >= index[0] && point <= index[index.len() - 1];
        inside(&self.index_1, x) && inside(&self.index_2, y)
    }
}

/// The interval of `index` that holds `point`, or the first or last one beyond the ends, and the
/// weight of its upper point, below 0 or above 1 outside the index.
fn edge_bracket(index: &[f64], point: f64) -> (usize, f64) {
    if index.len() == 1 {
        return (0, 0.0);
    }
    let lower = index.partition_point(|value| *value <= point).saturating_sub(1).min(index.len() - 2);
    (lower, (point - index[lower]) / (index[lower + 1] - index[lower]))
}

fn lerp(start: f64, end: f64, weight: f64) -> f64 {
    start + (end - start) * weight
}

fn check_index(name: &str, index: &[f64]) -> anyhow::Result<()> {
    if index.is_empty() {
        anyhow::bail!("table {name} is empty");
    }
    if let Some(position) = index.iter().position(|value| !value.is_finite()) {
        anyhow::bail!("table {name}[{position}] is {}", index[position]);
    }
    if let Some(position) = index.windows(2).position(|pair| pair[1] <= pair[0]) {
        anyhow::bail!(
            "table {name} is not strictly increasing at entry {}: {} after {}",
            position + 1,
            index[position + 1],
            index[position]
        );
    }
    Ok(())
}

/// Lower grid position of the interval holding `point` and the weight of the upper one.
fn bracket(name: &str, index: &[f64], point: f64) -> anyhow::Result<(usize, f64)> {
    let first = index[0];
    let last = index[index.len() - 1];
    if !(point >= first && point <= last) {
        anyhow::bail!("{point} is outside table {name} range {first} to {last}");
    }
    if index.len() == 1 {
        return Ok((0, 0.0));
    }

    // the last interval is closed at its top, so the last grid point lands here
    let lower = index
        .partition_point(|value| *value <= point)
        .saturating_sub(1)
        .min(index.len() - 2);
    let weight = (point - index[lower]) / (index[lower + 1] - index[lower]);
    Ok((lower, weight))
}

#[cfg(test)]
mod tests {
    use super::*;

    // 3x3 TABLE WITH UNEQUAL CORNERS
    fn table() -> Table {
        Table {
            index_1: vec![0.1, 0.5, 1.5],
            index_2: vec![1.0, 3.0, 7.0],
            values: vec![
                vec![1.0, 2.0, 4.0],
                vec![3.0, 5.0, 11.0],
                vec![6.0, 13.0, 20.0],
            ],
        }
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() < 1e-12
    }

    #[test]
    fn extrapolation_continues_the_edge_cells_in_both_axes() {
        let table = table();
        // inside, it is the interpolation
        assert!(close(table.extrapolate(1.25, 6.0).unwrap(), 16.0625));
        assert!(table.holds(1.25, 6.0) && !table.holds(0.05, 2.0) && !table.holds(1.0, 8.0));
        // x = 0.05 is -0.125 of 0.1..0.5, y = 2 half of 1..3: rows 1.5 and 4, 1.5 - 0.125 * 2.5
        assert!(close(table.extrapolate(0.05, 2.0).unwrap(), 1.1875));
        // x = 1.0 half of 0.5..1.5 (last), y = 9 is 1.5 of 3..7 (last): rows 14 and 23.5, 18.75
        assert!(close(table.extrapolate(1.0, 9.0).unwrap(), 18.75));
        // below both: x = 0.0 is -0.25, y = 0.0 is -0.5: rows 0.5 and 2, 0.5 - 0.25 * 1.5
        assert!(close(table.extrapolate(0.0, 0.0).unwrap(), 0.125));
        assert!(table.extrapolate(f64::NAN, 1.0).is_err());
    }

    #[test]
    fn grid_points_return_entries() {
        let table = table();
        for (row, x) in table.index_1.iter().enumerate() {
            for (column, y) in table.index_2.iter().enumerate() {
                let value = table.interpolate(*x, *y).unwrap();
                assert!(
                    close(value, table.values[row][column]),
                    "[{row}][{column}] gave {value}"
                );
            }
        }
    }

    #[test]
    fn off_grid_first_interval() {
        // x = 0.2 is a quarter of 0.1..0.5, y = 1.5 a quarter of 1..3
        // row 0 at y: 1 + 0.25 * 1 = 1.25, row 1 at y: 3 + 0.25 * 2 = 3.5
        // at x: 1.25 + 0.25 * (3.5 - 1.25) = 1.8125
        assert!(close(table().interpolate(0.2, 1.5).unwrap(), 1.8125));
    }

    #[test]
    fn off_grid_last_interval_both_axes() {
        // x = 1.25 is 0.75 of 0.5..1.5, y = 6 is 0.75 of 3..7
        // row 1 at y: 5 + 0.75 * 6 = 9.5, row 2 at y: 13 + 0.75 * 7 = 18.25
        // at x: 9.5 + 0.75 * (18.25 - 9.5) = 16.0625
        assert!(close(table().interpolate(1.25, 6.0).unwrap(), 16.0625));
    }

    #[test]
    fn off_grid_mixed_intervals() {
        // x = 1.0 is half of 0.5..1.5 (last), y = 2 is half of 1..3 (first)
        // row 1 at y: 4, row 2 at y: 9.5, at x: 6.75
        assert!(close(table().interpolate(1.0, 2.0).unwrap(), 6.75));
        // x = 0.3 is half of 0.1..0.5 (first), y = 5 is half of 3..7 (last)
        // row 0 at y: 3, row 1 at y: 8, at x: 5.5
        assert!(close(table().interpolate(0.3, 5.0).unwrap(), 5.5));
    }

    #[test]
    fn on_one_grid_line() {
        // x on index_1[2], y = 2 is half of 1..3: 6 + 0.5 * 7 = 9.5
        assert!(close(table().interpolate(1.5, 2.0).unwrap(), 9.5));
        // y on index_2[2], x = 0.3 is half of 0.1..0.5: 4 + 0.5 * 7 = 7.5
        assert!(close(table().interpolate(0.3, 7.0).unwrap(), 7.5));
    }

    #[test]
    fn outside_range_is_an_error() {
        let table = table();
        for (x, y) in [
            (0.09, 1.0),
            (1.51, 1.0),
            (0.1, 0.99),
            (0.1, 7.01),
            (f64::NAN, 2.0),
            (0.2, f64::INFINITY),
        ] {
            let error = table.interpolate(x, y).unwrap_err().to_string();
            assert!(error.contains("outside table"), "({x}, {y}) gave {error}");
        }
    }

    #[test]
    fn single_point_axis() {
        let table = Table {
            index_1: vec![0.5],
            index_2: vec![1.0, 2.0],
            values: vec![vec![3.0, 7.0]],
        };
        assert!(close(table.interpolate(0.5, 1.25).unwrap(), 4.0));
        assert!(table.interpolate(0.6, 1.25).is_err());
    }

    #[test]
    fn garbled_shapes_are_rejected() {
        let mut short_row = table();
        short_row.values[1].pop();
        let error = short_row.interpolate(0.2, 1.5).unwrap_err().to_string();
        assert!(error.contains("row 1 has 2 values"), "{error}");

        let mut missing_row = table();
        missing_row.values.pop();
        let error = missing_row.validate().unwrap_err().to_string();
        assert!(error.contains("2 rows"), "{error}");

        let mut unsorted = table();
        unsorted.index_2 = vec![1.0, 3.0, 3.0];
        let error = unsorted.validate().unwrap_err().to_string();
        assert!(
            error.contains("index_2 is not strictly increasing at entry 2"),
            "{error}"
        );

        let mut descending = table();
        descending.index_1 = vec![0.5, 0.1, 1.5];
        assert!(descending.validate().is_err());

        let mut not_finite = table();
        not_finite.values[2][0] = f64::NAN;
        let error = not_finite.validate().unwrap_err().to_string();
        assert!(error.contains("[2][0] is NaN"), "{error}");

        let mut empty = table();
        empty.index_1.clear();
        empty.values.clear();
        assert!(
            empty
                .validate()
                .unwrap_err()
                .to_string()
                .contains("index_1 is empty")
        );

        table().validate().unwrap();
    }

    #[test]
    fn subset_takes_the_named_entries_and_refuses_others() {
        let table = Table {
            index_1: vec![0.1, 0.2, 0.4],
            index_2: vec![1.0, 2.0],
            values: vec![vec![1.0, 2.0], vec![3.0, 4.0], vec![5.0, 6.0]],
        };
        let kit = table.subset(&[0.1, 0.4], &[2.0]).unwrap();
        assert_eq!(kit.values, vec![vec![2.0], vec![6.0]]);
        assert!(table.subset(&[0.1, 0.3], &[2.0]).is_err());
        assert!(table.subset(&[0.4, 0.1], &[2.0]).is_err());
    }
}
