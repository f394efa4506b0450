use anyhow::{Result, bail};

/// Fixed seed of the unseen-point draw, printed in every report.
pub const SEED: u64 = 20261219;

/// Bound of the specification: 5% or 2 ps, whichever is larger.
pub const LIMIT_PCT: f64 = 5.0;
pub const LIMIT_SECONDS: f64 = 2e-12;

/// xorshift64*, enough for picking points and the same on every machine.
pub struct Draw(u64);

impl Draw {
    pub fn new(seed: u64) -> Draw {
        Draw(seed.max(1))
    }

    /// Uniform in [0, 1).
    pub fn next(&mut self) -> f64 {
        self.0 ^= self.0 >> 12;
        self.0 ^= self.0 << 25;
        self.0 ^= self.0 >> 27;
        let value = self.0.wrapping_mul(0x2545_f491_4f6c_dd1d);
        (value >> 11) as f64 / (1u64 << 53) as f64
    }
}

/// A point strictly inside interval `interval` of `index`, away from both ends by at least 10% of it.
fn inside(index: &[f64], interval: usize, draw: &mut Draw) -> f64 {
    let (low, high) = (index[interval], index[interval + 1]);
    low + (0.1 + 0.8 * draw.next()) * (high - low)
}

/// `count` points off the grid in both axes; the last lies in the last interval of both.
pub fn points(index_1: &[f64], index_2: &[f64], count: usize, seed: u64) -> Result<Vec<(f64, f64)>> {
    if index_1.len() < 2 || index_2.len() < 2 {
        bail!("a grid needs two points in each axis for unseen points");
    }
    if count == 0 {
        bail!("at least one unseen point is needed (the last interval)");
    }
    let mut draw = Draw::new(seed);
    let mut points = Vec::new();
    for _ in 0..count - 1 {
        let row = ((draw.next() * (index_1.len() - 1) as f64) as usize).min(index_1.len() - 2);
        let column = ((draw.next() * (index_2.len() - 1) as f64) as usize).min(index_2.len() - 2);
        points.push((inside(index_1, row, &mut draw), inside(index_2, column, &mut draw)));
    }
    points.push((inside(index_1, index_1.len() - 2, &mut draw), inside(index_2, index_2.len() - 2, &mut draw)));
    Ok(points)
}

/// One point off the grid in both axes whose load lies in interval `column` of `index_2`, the
/// slew in an interval drawn from `seed`.
pub fn point_in_load_interval(index_1: &[f64], index_2: &[f64], column: usize, seed: u64) -> Result<(f64, f64)> {
    if index_1.len() < 2 || column + 1 >= index_2.len() {
        bail!("no load interval {column} in a grid of {} slews by {} loads", index_1.len(), index_2.len());
    }
    let mut draw = Draw::new(seed);
    let row = ((draw.next() * (index_1.len() - 1) as f64) as usize).min(index_1.len() - 2);
    Ok((inside(index_1, row, &mut draw), inside(index_2, column, &mut draw)))
}

/// One comparison of a table's interpolation against a direct run, in seconds.
#[derive(Clone, Debug, PartialEq)]
pub struct Comparison {
    pub table: String,
    pub slew: f64,
    pub load: f64,
    pub simulated: f64,
    pub interpolated: f64,
}

impl Comparison {
    pub fn error(&self) -> f64 {
        self.interpolated - self.simulated
    }

    pub fn error_pct(&self) -> f64 {
        100.0 * self.error() / self.simulated
    }

    /// The error as a share of the larger of 5% and 2 ps, so that 1 is the bound.
    pub fn share(&self) -> f64 {
        self.error().abs() / (LIMIT_PCT / 100.0 * self.simulated.abs()).max(LIMIT_SECONDS)
    }

    /// Within 5% or 2 ps, whichever is larger.
    pub fn passes(&self) -> bool {
        let bound = (LIMIT_PCT / 100.0 * self.simulated.abs()).max(LIMIT_SECONDS);
        self.error().abs() <= bound && self.simulated.is_finite() && self.interpolated.is_finite()
    }

    /// How far the error is into its bound (1.0 is at the bound), to pick the worst.
    pub fn share_of_bound(&self) -> f64 {
        let bound = (LIMIT_PCT / 100.0 * self.simulated.abs()).max(LIMIT_SECONDS);
        self.error().abs() / bound
    }
}

/// The comparison nearest to (or furthest past) its bound among those of one table.
pub fn worst<'a>(comparisons: &'a [Comparison], table: &str) -> Result<&'a Comparison> {
    let mut found: Option<&Comparison> = None;
    for comparison in comparisons.iter().filter(|comparison| comparison.table == table) {
        if !comparison.share_of_bound().is_finite() {
            bail!("{table}: comparison at {} ns, {} pF is not a number", comparison.slew, comparison.load);
        }
        if found.is_none_or(|best| comparison.share_of_bound() > best.share_of_bound()) {
            found = Some(comparison);
        }
    }
    found.ok_or_else(|| anyhow::anyhow!("no unseen point was compared for {table}"))
}

/// The comparison (table, error %, error ps, share of the bound) nearest its bound; the first on a tie.
pub fn nearest_bound(comparisons: &[(String, f64, f64, f64)]) -> Option<&(String, f64, f64, f64)> {
    comparisons.iter().fold(None, |worst: Option<&(String, f64, f64, f64)>, comparison| match worst {
        Some(worst) if worst.3 >= comparison.3 => Some(worst),
        _ => Some(comparison),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn share_of_the_bound_and_the_nearest_in_both_orders() {
        // 1 ps off a 10 ps delay is half the 2 ps bound; 3 ps off 100 ps is 0.6 of the 5 ps bound
        let small = Comparison { table: "a".into(), slew: 0.1, load: 1.0, simulated: 10e-12, interpolated: 11e-12 };
        let large = Comparison { table: "b".into(), slew: 0.1, load: 1.0, simulated: 100e-12, interpolated: 97e-12 };
        assert!((small.share() - 0.5).abs() < 1e-9 && (large.share() - 0.6).abs() < 1e-9);
        let both = [("a".to_string(), 10.0, 1.0, small.share()), ("b".to_string(), -3.0, -3.0, large.share())];
        assert_eq!(nearest_bound(&both).unwrap().0, "b");
        let reversed = [both[1].clone(), both[0].clone()];
        assert_eq!(nearest_bound(&reversed).unwrap().0, "b");
        assert!(nearest_bound(&[]).is_none());
    }

    const INDEX_1: [f64; 7] = [0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5];
    const INDEX_2: [f64; 6] = [1.0, 2.0, 3.0, 4.0, 7.0, 10.0];

    #[test]
    fn points_are_off_grid_and_the_last_in_the_last_interval() {
        let points = points(&INDEX_1, &INDEX_2, 4, SEED).unwrap();
        assert_eq!(points.len(), 4);
        for (slew, load) in &points {
            assert!(!INDEX_1.contains(slew) && !INDEX_2.contains(load));
            assert!(*slew > 0.02 && *slew < 2.5 && *load > 1.0 && *load < 10.0);
        }
        let (slew, load) = points[3];
        assert!(slew > 1.26 && load > 7.0);
        assert_eq!(points, super::points(&INDEX_1, &INDEX_2, 4, SEED).unwrap());
    }

    #[test]
    fn a_point_in_the_first_load_interval() {
        let loads = [0.002, 0.008, 0.024, 0.048];
        let (slew, load) = point_in_load_interval(&INDEX_1, &loads, 0, SEED).unwrap();
        assert!(load > 0.002 && load < 0.008 && !INDEX_1.contains(&slew) && slew > 0.02 && slew < 2.5, "{slew} {load}");
        assert!(point_in_load_interval(&INDEX_1, &loads, 3, SEED).is_err());
    }

    #[test]
    fn garbled_grids_fail() {
        assert!(points(&[1.0], &INDEX_2, 4, SEED).is_err());
        assert!(points(&INDEX_1, &INDEX_2, 0, SEED).is_err());
    }

    fn comparison(table: &str, simulated: f64, interpolated: f64) -> Comparison {
        Comparison { table: table.into(), slew: 0.5, load: 5.0, simulated, interpolated }
    }

    #[test]
    fn bound_is_five_percent_or_two_ps() {
        assert!(comparison("cell_rise", 1e-9, 1.0499e-9).passes());
        assert!(!comparison("cell_rise", 1e-9, 1.0501e-9).passes());
        assert!(!comparison("cell_rise", 1e-9, 0.9499e-9).passes());
        // below 40 ps the 2 ps floor applies
        assert!(comparison("cell_rise", 20e-12, 21.99e-12).passes());
        assert!(!comparison("cell_rise", 20e-12, 22.01e-12).passes());
    }

    #[test]
    fn worst_in_both_orders() {
        let small = comparison("cell_rise", 1e-9, 1.01e-9);
        let large = comparison("cell_rise", 1e-9, 0.97e-9);
        let other = comparison("cell_fall", 1e-9, 1.2e-9);
        let first = [small.clone(), large.clone(), other.clone()];
        let second = [other, large.clone(), small];
        assert_eq!(worst(&first, "cell_rise").unwrap(), &large);
        assert_eq!(worst(&second, "cell_rise").unwrap(), &large);
        assert!(worst(&first, "rise_transition").is_err());
    }

    #[test]
    fn not_a_number_fails() {
        let bad = [comparison("cell_rise", 1e-9, f64::NAN)];
        assert!(!bad[0].passes());
        assert!(worst(&bad, "cell_rise").is_err());
    }
}
