use crate::hbt::HbtCell;
use crate::kit::Corner;
use crate::liberty::write::as_written;
use crate::unseen::Comparison;
use anyhow::{Context, Result, anyhow, bail};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

pub const GRIDS: &str = "cells/hbt/grids.toml";
pub const GATED_POINTS: &str = "cells/hbt/gated_points.txt";

/// Slews (ns) by loads (pF) of one cell's tables.
#[derive(Clone, Debug, PartialEq)]
pub struct Grid {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

impl Grid {
    pub fn check(&self) -> Result<()> {
        for (name, index) in [("slews", &self.slews), ("loads", &self.loads)] {
            if index.len() < 2 {
                bail!("{name} hold {} points, and a table needs two", index.len());
            }
            if !index.iter().all(|value| value.is_finite() && *value > 0.0) {
                bail!("{name} {index:?} hold a value that is not a positive number");
            }
            if !index.windows(2).all(|pair| pair[0] < pair[1]) {
                bail!("{name} {index:?} do not rise");
            }
        }
        Ok(())
    }

    /// The centres of every cell of the grid.
    pub fn centres(&self) -> (Vec<f64>, Vec<f64>) {
        let middle = |index: &[f64]| index.windows(2).map(|pair| 0.5 * (pair[0] + pair[1])).collect();
        (middle(&self.slews), middle(&self.loads))
    }
}

// GRID FILE

/// A grid as the file holds it, with the run that made it.
#[derive(Clone, Debug, PartialEq)]
pub struct Written {
    pub grid: Grid,
    pub made: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Entry {
    made: String,
    slews: Vec<f64>,
    loads: Vec<f64>,
}

/// Grids by corner and then by cell.
pub type Grids = BTreeMap<String, BTreeMap<String, Written>>;

pub fn read_grids(path: &Path) -> Result<Grids> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading the grids {}", path.display()))?;
    let entries: BTreeMap<String, BTreeMap<String, Entry>> = toml::from_str(&text).with_context(|| format!("{}", path.display()))?;
    let mut grids = Grids::new();
    for (corner, cells) in entries {
        Corner::parse(&corner).with_context(|| format!("{}: section {corner}", path.display()))?;
        for (cell, entry) in cells {
            let place = || format!("{}: section {corner}.{cell}", path.display());
            HbtCell::find(&cell).with_context(place)?;
            let grid = Grid { slews: entry.slews, loads: entry.loads };
            grid.check().with_context(place)?;
            grids.entry(corner.clone()).or_default().insert(cell, Written { grid, made: entry.made });
        }
    }
    Ok(grids)
}

/// The grid of `cell` at `corner`, from the grids read from `path`.
pub fn grid(grids: &Grids, path: &Path, corner: &str, cell: &str) -> Result<Grid> {
    grids.get(corner).and_then(|cells| cells.get(cell)).map(|written| written.grid.clone()).ok_or_else(|| anyhow!("{} holds no grid of {cell} at {corner}", path.display()))
}

/// The grids as the generated file holds them, after a header comment.
pub fn write_grids(grids: &Grids, header: &str) -> Result<String> {
    let mut text = String::new();
    for line in header.lines() {
        writeln!(text, "# {line}")?;
    }
    for (corner, cells) in grids {
        for (cell, written) in cells {
            writeln!(text, "\n[{corner}.{cell}]")?;
            writeln!(text, "made = {:?}", written.made)?;
            writeln!(text, "slews = {}", list(&written.grid.slews))?;
            writeln!(text, "loads = {}", list(&written.grid.loads))?;
        }
    }
    Ok(text)
}

fn list(values: &[f64]) -> String {
    let items: Vec<String> = values.iter().map(|value| format!("{value:?}")).collect();
    format!("[{}]", items.join(", "))
}

// REFINEMENT

/// The grid with slew intervals `slews` and load intervals `loads` (by their first point) cut
/// into thirds. The centre of a cut interval stays the centre of its new middle interval, so a
/// midpoint that missed is run again in the next round and can be kept as a gated point.
pub fn cut(grid: &Grid, slews: &[usize], loads: &[usize]) -> Result<Grid> {
    let thirds = |index: &[f64], intervals: &[usize]| -> Result<Vec<f64>> {
        let mut out = index.to_vec();
        for &interval in intervals {
            if interval + 1 >= index.len() {
                bail!("no interval {interval} in {index:?}");
            }
            let (low, high) = (index[interval], index[interval + 1]);
            for share in [1.0 / 3.0, 2.0 / 3.0] {
                let added = as_written(low + share * (high - low));
                if !out.contains(&added) {
                    out.push(added);
                }
            }
        }
        out.sort_by(f64::total_cmp);
        Ok(out)
    };
    let grid = Grid { slews: thirds(&grid.slews, slews)?, loads: thirds(&grid.loads, loads)? };
    grid.check()?;
    Ok(grid)
}

/// A round of refinement that leaves as many midpoint entries past the bound as the grid before
/// it, or more, cuts across a step in the figure, which no grid resolves, so the grid before it
/// is kept.
pub fn stalls(past: usize, past_before: usize) -> bool {
    past >= past_before
}

/// A component of a centre's error larger than this share of the bound gets its axis cut.
pub const COMPONENT_SHARE: f64 = 1.0 / 3.0;

/// The slew and load intervals to cut, from comparisons at every midpoint of the grid: the
/// centres of its cells and the midpoints of its edges along both axes. An edge's midpoint that
/// misses cuts its own axis. A centre's error is, to second order, the mean error of the two
/// edges' midpoints across it along the slews plus that of the two along the loads, so a centre
/// that misses cuts each axis whose part exceeds a third of the bound, or both if neither does.
pub fn cuts(grid: &Grid, midpoints: &[Comparison]) -> Result<(Vec<usize>, Vec<usize>)> {
    let (centre_slews, centre_loads) = grid.centres();
    let place = |value: f64, index: &[f64], centres: &[f64]| -> Result<(bool, usize)> {
        if let Some(position) = centres.iter().position(|centre| *centre == value) {
            return Ok((true, position));
        }
        index.iter().position(|point| *point == value).map(|position| (false, position)).ok_or_else(|| anyhow!("{value} is neither a grid point nor a midpoint of {index:?}"))
    };
    let error = |table: &str, slew: f64, load: f64| -> Result<f64> {
        midpoints.iter().find(|comparison| comparison.table == table && comparison.slew == slew && comparison.load == load).map(Comparison::error).ok_or_else(|| anyhow!("{table} was not run at {slew} ns, {load} pF"))
    };
    let (mut slews, mut loads) = (Vec::new(), Vec::new());
    for comparison in midpoints.iter().filter(|comparison| !comparison.passes()) {
        let (slew_centre, row) = place(comparison.slew, &grid.slews, &centre_slews)?;
        let (load_centre, column) = place(comparison.load, &grid.loads, &centre_loads)?;
        match (slew_centre, load_centre) {
            (true, false) => slews.push(row),
            (false, true) => loads.push(column),
            (true, true) => {
                let bound = comparison.error().abs() / comparison.share();
                let table = &comparison.table;
                let along_slews = 0.5 * (error(table, comparison.slew, grid.loads[column])? + error(table, comparison.slew, grid.loads[column + 1])?);
                let along_loads = 0.5 * (error(table, grid.slews[row], comparison.load)? + error(table, grid.slews[row + 1], comparison.load)?);
                let (cut_slews, cut_loads) = (along_slews.abs() > COMPONENT_SHARE * bound, along_loads.abs() > COMPONENT_SHARE * bound);
                if cut_slews || !cut_loads {
                    slews.push(row);
                }
                if cut_loads || !cut_slews {
                    loads.push(column);
                }
            }
            (false, false) => bail!("{} at {} ns, {} pF lies on a grid point", comparison.table, comparison.slew, comparison.load),
        }
    }
    slews.sort_unstable();
    slews.dedup();
    loads.sort_unstable();
    loads.dedup();
    Ok((slews, loads))
}

// GATED POINTS

/// A point off the grid that a run once found past the bound, which every characterisation of
/// its cell at its corner runs again.
#[derive(Clone, Debug, PartialEq)]
pub struct GatedPoint {
    pub corner: String,
    pub cell: String,
    pub slew: f64,
    pub load: f64,
    pub line: usize,
}

/// Rows of `corner cell slew_ns load_pF`, with `#` comments.
pub fn read_points(path: &Path) -> Result<Vec<GatedPoint>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading the gated points {}", path.display()))?;
    parse_points(&text, path)
}

pub fn parse_points(text: &str, path: &Path) -> Result<Vec<GatedPoint>> {
    let mut points = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let place = || format!("{}:{line}", path.display());
        let fields: Vec<&str> = raw.split('#').next().unwrap_or("").split_whitespace().collect();
        if fields.is_empty() {
            continue;
        }
        if fields.len() != 4 {
            bail!("{}: {} fields, where a row holds corner, cell, slew (ns) and load (pF)", place(), fields.len());
        }
        Corner::parse(fields[0]).with_context(place)?;
        HbtCell::find(fields[1]).with_context(place)?;
        let number = |field: &str, name: &str| -> Result<f64> {
            match field.parse::<f64>() {
                Ok(value) if value.is_finite() && value > 0.0 => Ok(value),
                _ => bail!("{}: {name} {field:?} is not a positive number", place()),
            }
        };
        let (slew, load) = (number(fields[2], "slew")?, number(fields[3], "load")?);
        if points.iter().any(|point: &GatedPoint| point.corner == fields[0] && point.cell == fields[1] && point.slew == slew && point.load == load) {
            bail!("{}: the point is listed twice", place());
        }
        points.push(GatedPoint { corner: fields[0].to_string(), cell: fields[1].to_string(), slew, load, line });
    }
    Ok(points)
}

/// The gated points of `cell` at `corner`, each inside `grid` and on none of its lines.
pub fn gated(points: &[GatedPoint], path: &Path, corner: &str, cell: &str, grid: &Grid) -> Result<Vec<(f64, f64)>> {
    let mut own = Vec::new();
    for point in points.iter().filter(|point| point.corner == corner && point.cell == cell) {
        for (value, index, name) in [(point.slew, &grid.slews, "slew"), (point.load, &grid.loads, "load")] {
            if !index.windows(2).any(|pair| pair[0] < value && value < pair[1]) {
                bail!("{}:{}: {name} {value} lies on the grid of {cell} at {corner} or outside it ({index:?}), and a gated point must lie off the grid", path.display(), point.line);
            }
        }
        own.push((point.slew, point.load));
    }
    Ok(own)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn grid() -> Grid {
        Grid { slews: vec![0.01, 0.02, 0.05], loads: vec![0.005, 0.01, 0.1] }
    }

    #[test]
    fn a_cut_makes_thirds_and_keeps_the_old_centre_a_centre() {
        let finer = cut(&grid(), &[1], &[1, 1]).unwrap();
        assert_eq!(finer.slews, vec![0.01, 0.02, 0.03, 0.04, 0.05]);
        assert_eq!(finer.loads, vec![0.005, 0.01, 0.04, 0.07, 0.1]);
        let (slews, loads) = finer.centres();
        assert!(slews.contains(&0.035) && loads.iter().any(|load| (load - 0.055).abs() < 1e-12));
        // a third that does not end in a round number is kept to six digits
        let odd = cut(&Grid { slews: vec![0.05, 0.06], loads: vec![0.005, 0.01] }, &[0], &[]).unwrap();
        assert_eq!(odd.slews, vec![0.05, 0.0533333, 0.0566667, 0.06]);
        assert_eq!(odd.loads, vec![0.005, 0.01]);
        // past the last interval
        assert!(cut(&grid(), &[2], &[]).is_err());
        assert!(cut(&grid(), &[], &[2]).is_err());
    }

    /// Comparisons at every midpoint of `grid` for one table whose simulated figure is 100 ps
    /// everywhere (bound 5 ps), with the given errors (ps) at some of them.
    fn midpoints(grid: &Grid, errors: &[((f64, f64), f64)]) -> Vec<Comparison> {
        let (centre_slews, centre_loads) = grid.centres();
        let mut points = Vec::new();
        for slew in &centre_slews {
            points.extend(centre_loads.iter().chain(&grid.loads).map(|load| (*slew, *load)));
        }
        for slew in &grid.slews {
            points.extend(centre_loads.iter().map(|load| (*slew, *load)));
        }
        points
            .into_iter()
            .map(|(slew, load)| {
                let error = errors.iter().find(|(point, _)| *point == (slew, load)).map(|(_, error)| *error).unwrap_or(0.0);
                Comparison { table: "z rise_transition".into(), slew, load, simulated: 100e-12, interpolated: (100.0 + error) * 1e-12 }
            })
            .collect()
    }

    #[test]
    fn refinement_stops_on_a_round_that_does_not_reduce_the_misses() {
        assert!(!stalls(23, 24));
        assert!(stalls(24, 24));
        assert!(stalls(44, 24));
        assert!(!stalls(0, 1));
    }

    #[test]
    fn a_missed_midpoint_cuts_the_axis_that_carries_its_error() {
        let grid = grid();
        let (slew, load, first_load) = (0.035, 0.055, 0.0075);
        // every midpoint within the bound: nothing to cut
        assert_eq!(cuts(&grid, &midpoints(&grid, &[((slew, load), 4.9)])).unwrap(), (vec![], vec![]));
        // a centre past the bound whose error lies along the slews (the edges' midpoints across it
        // along the slews carry 5 ps, those along the loads nothing), and the other way round
        let along_slews = [((slew, load), 5.1), ((slew, 0.01), 4.9), ((slew, 0.1), 4.9)];
        assert_eq!(cuts(&grid, &midpoints(&grid, &along_slews)).unwrap(), (vec![1], vec![]));
        let along_loads = [((slew, load), 5.1), ((0.02, load), 4.9), ((0.05, load), 4.9)];
        assert_eq!(cuts(&grid, &midpoints(&grid, &along_loads)).unwrap(), (vec![], vec![1]));
        // both parts past a third of the bound, just past and just inside it
        let both = [((slew, load), 5.1), ((slew, 0.01), 1.7), ((slew, 0.1), 1.7), ((0.02, load), 1.7), ((0.05, load), 1.7)];
        assert_eq!(cuts(&grid, &midpoints(&grid, &both)).unwrap(), (vec![1], vec![1]));
        let inside = [((slew, load), 5.1), ((slew, 0.01), 1.6), ((slew, 0.1), 1.6), ((0.02, load), 4.9), ((0.05, load), 4.9)];
        assert_eq!(cuts(&grid, &midpoints(&grid, &inside)).unwrap(), (vec![], vec![1]));
        // neither part past a third: both axes are cut
        assert_eq!(cuts(&grid, &midpoints(&grid, &[((slew, load), 5.1)])).unwrap(), (vec![1], vec![1]));
        // an edge's midpoint past the bound cuts its own axis alone, in either sign
        assert_eq!(cuts(&grid, &midpoints(&grid, &[((slew, 0.1), -5.1)])).unwrap(), (vec![1], vec![]));
        assert_eq!(cuts(&grid, &midpoints(&grid, &[((0.01, first_load), 5.1)])).unwrap(), (vec![], vec![0]));
        // a centre without the edges' runs around it, and a point on the grid
        let mut partial = midpoints(&grid, &[((slew, load), 5.1)]);
        partial.retain(|comparison| comparison.slew != 0.05);
        assert!(cuts(&grid, &partial).unwrap_err().to_string().contains("was not run"));
        let mut on_grid = midpoints(&grid, &[]);
        on_grid.push(Comparison { table: "z rise_transition".into(), slew: 0.02, load: 0.01, simulated: 100e-12, interpolated: 106e-12 });
        assert!(cuts(&grid, &on_grid).unwrap_err().to_string().contains("grid point"));
    }

    #[test]
    fn a_grid_must_rise_in_both_axes_with_two_points() {
        assert!(grid().check().is_ok());
        assert!(Grid { slews: vec![0.01], loads: vec![0.005, 0.01] }.check().is_err());
        assert!(Grid { slews: vec![0.01, 0.02], loads: vec![0.01, 0.01] }.check().is_err());
        assert!(Grid { slews: vec![0.02, 0.01], loads: vec![0.005, 0.01] }.check().is_err());
        assert!(Grid { slews: vec![0.0, 0.01], loads: vec![0.005, 0.01] }.check().is_err());
    }

    #[test]
    fn the_grid_file_is_read_back_as_written_and_names_its_faults() {
        let mut grids = Grids::new();
        grids.entry("typ_1p2V_3p3V_25C".into()).or_default().insert("cml_buffer".into(), Written { grid: grid(), made: "a test".into() });
        let text = write_grids(&grids, "written by a test").unwrap();
        assert!(text.starts_with("# written by a test\n"));
        let folder = std::env::temp_dir().join(format!("ecpadwear-grids-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("grids.toml");
        std::fs::write(&path, &text).unwrap();
        let read = read_grids(&path).unwrap();
        assert_eq!(read, grids);
        assert_eq!(super::grid(&read, &path, "typ_1p2V_3p3V_25C", "cml_buffer").unwrap(), grid());
        assert!(super::grid(&read, &path, "slow_1p08V_3p0V_125C", "cml_buffer").unwrap_err().to_string().contains("no grid of cml_buffer at slow_1p08V_3p0V_125C"));

        // a garbled value, an unknown corner and cell, a falling axis, and a missing file
        for (text, says) in [
            ("[typ_1p2V_3p3V_25C.cml_buffer]\nmade = \"a\"\nslews = [0.01, x]\nloads = [0.005, 0.01]\n", "line 3"),
            ("[nokit_1p2V.cml_buffer]\nmade = \"a\"\nslews = [0.01, 0.02]\nloads = [0.005, 0.01]\n", "nokit_1p2V"),
            ("[typ_1p2V_3p3V_25C.nocell]\nmade = \"a\"\nslews = [0.01, 0.02]\nloads = [0.005, 0.01]\n", "nocell"),
            ("[typ_1p2V_3p3V_25C.cml_buffer]\nmade = \"a\"\nslews = [0.02, 0.01]\nloads = [0.005, 0.01]\n", "do not rise"),
            ("[typ_1p2V_3p3V_25C.cml_buffer]\nmade = \"a\"\nslews = [0.01, 0.02]\nload = [0.005, 0.01]\n", "load"),
            ("[typ_1p2V_3p3V_25C.cml_buffer]\nslews = [0.01, 0.02]\nloads = [0.005, 0.01]\n", "made"),
        ] {
            std::fs::write(&path, text).unwrap();
            let error = format!("{:#}", read_grids(&path).unwrap_err());
            assert!(error.contains("grids.toml") && error.contains(says), "{error}");
        }
        assert!(format!("{:#}", read_grids(&folder.join("none.toml")).unwrap_err()).contains("none.toml"));
    }

    #[test]
    fn gated_points_must_lie_off_the_grid_and_a_bad_row_names_its_line() {
        let path = Path::new("gated_points.txt");
        let text = "# corner cell slew load\ntyp_1p2V_3p3V_25C cml_buffer 0.015 0.0075  # a centre\nslow_1p08V_3p0V_125C cml_buffer 0.03 0.05\n\ntyp_1p2V_3p3V_25C cmos_to_cml 0.03 0.05\n";
        let points = parse_points(text, path).unwrap();
        assert_eq!(points.len(), 3);
        assert_eq!(points[0].line, 2);
        assert_eq!(gated(&points, path, "typ_1p2V_3p3V_25C", "cml_buffer", &grid()).unwrap(), vec![(0.015, 0.0075)]);
        assert!(gated(&points, path, "typ_1p2V_3p3V_25C", "cml_to_cmos", &grid()).unwrap().is_empty());

        // on a grid line in either axis, and outside the grid
        for (slew, load) in [(0.02, 0.0075), (0.015, 0.01), (0.06, 0.0075), (0.015, 0.2)] {
            let row = format!("typ_1p2V_3p3V_25C cml_buffer {slew} {load}\n");
            let points = parse_points(&format!("\n{row}"), path).unwrap();
            let error = gated(&points, path, "typ_1p2V_3p3V_25C", "cml_buffer", &grid()).unwrap_err().to_string();
            assert!(error.starts_with("gated_points.txt:2:") && error.contains("off the grid"), "{error}");
        }

        // a short row, an unknown corner or cell, a value that is no positive number, a repeat
        for (row, says) in [
            ("typ_1p2V_3p3V_25C cml_buffer 0.015", "3 fields"),
            ("nokit_1p2V cml_buffer 0.015 0.0075", "nokit_1p2V"),
            ("typ_1p2V_3p3V_25C nocell 0.015 0.0075", "nocell"),
            ("typ_1p2V_3p3V_25C cml_buffer 0.015 -0.0075", "load \"-0.0075\""),
            ("typ_1p2V_3p3V_25C cml_buffer 15ps 0.0075", "slew \"15ps\""),
            ("typ_1p2V_3p3V_25C cml_buffer 0.015 0.0075\ntyp_1p2V_3p3V_25C cml_buffer 0.015 0.0075", "twice"),
        ] {
            let error = format!("{:#}", parse_points(&format!("# rows\n{row}\n"), path).unwrap_err());
            assert!(error.contains("gated_points.txt:2") || error.contains("gated_points.txt:3"), "{error}");
            assert!(error.contains(says), "{error}");
        }
        assert!(read_points(Path::new("tests/cases/hbt/none.txt")).unwrap_err().to_string().contains("none.txt"));
    }
}
