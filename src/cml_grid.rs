use crate::hbt::HbtCell;
use crate::kit::Corner;
use anyhow::{Context, Result, anyhow, bail};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

pub const GRIDS: &str = "cells/hbt/grids.toml";
pub const GATED_POINTS: &str = "cells/hbt/gated_points.txt";

/// Slews (ns) by loads (pF) of one cell's tables.
#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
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

/// Grids by corner and then by cell.
pub type Grids = BTreeMap<String, BTreeMap<String, Grid>>;

pub fn read_grids(path: &Path) -> Result<Grids> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading the grids {}", path.display()))?;
    let grids: Grids = toml::from_str(&text).with_context(|| format!("{}", path.display()))?;
    for (corner, cells) in &grids {
        Corner::parse(corner).with_context(|| format!("{}: section {corner}", path.display()))?;
        for (cell, grid) in cells {
            HbtCell::find(cell).with_context(|| format!("{}: section {corner}.{cell}", path.display()))?;
            grid.check().with_context(|| format!("{}: section {corner}.{cell}", path.display()))?;
        }
    }
    Ok(grids)
}

/// The grid of `cell` at `corner`, from the grids read from `path`.
pub fn grid(grids: &Grids, path: &Path, corner: &str, cell: &str) -> Result<Grid> {
    grids.get(corner).and_then(|cells| cells.get(cell)).cloned().ok_or_else(|| anyhow!("{} holds no grid of {cell} at {corner}", path.display()))
}

/// The grids as the generated file holds them, after a header that names the command and runs.
pub fn write_grids(grids: &Grids, header: &str) -> Result<String> {
    let mut text = String::new();
    for line in header.lines() {
        writeln!(text, "# {line}")?;
    }
    for (corner, cells) in grids {
        for (cell, grid) in cells {
            writeln!(text, "\n[{corner}.{cell}]")?;
            writeln!(text, "slews = {}", list(&grid.slews))?;
            writeln!(text, "loads = {}", list(&grid.loads))?;
        }
    }
    Ok(text)
}

fn list(values: &[f64]) -> String {
    let items: Vec<String> = values.iter().map(|value| format!("{value}")).collect();
    format!("[{}]", items.join(", "))
}

// REFINEMENT

/// A value to six significant digits, as the Liberty writer prints it.
pub fn rounded(value: f64) -> f64 {
    format!("{value:.5e}").parse().unwrap()
}

/// The grid with every interval that holds one of `points` cut into thirds, in both axes. The
/// centre of a cut cell stays the centre of its new middle cell, so a centre that missed is run
/// again in the next round and can be kept as a gated point off the grid.
pub fn refined(grid: &Grid, points: &[(f64, f64)]) -> Result<Grid> {
    let cut = |index: &[f64], values: &mut dyn Iterator<Item = f64>| -> Result<Vec<f64>> {
        let mut out = index.to_vec();
        for value in values {
            let interval = index.windows(2).position(|pair| pair[0] < value && value < pair[1]).ok_or_else(|| anyhow!("{value} lies in no interval of {index:?}"))?;
            let (low, high) = (index[interval], index[interval + 1]);
            for share in [1.0 / 3.0, 2.0 / 3.0] {
                let added = rounded(low + share * (high - low));
                if !out.contains(&added) {
                    out.push(added);
                }
            }
        }
        out.sort_by(f64::total_cmp);
        Ok(out)
    };
    let grid = Grid { slews: cut(&grid.slews, &mut points.iter().map(|point| point.0))?, loads: cut(&grid.loads, &mut points.iter().map(|point| point.1))? };
    grid.check()?;
    Ok(grid)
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
    fn refinement_cuts_each_cell_of_its_points_into_thirds_and_keeps_its_centre() {
        let finer = refined(&grid(), &[(0.035, 0.055), (0.035, 0.055)]).unwrap();
        assert_eq!(finer.slews, vec![0.01, 0.02, 0.03, 0.04, 0.05]);
        assert_eq!(finer.loads, vec![0.005, 0.01, 0.04, 0.07, 0.1]);
        // the old centre is the centre of the new middle cell
        let (slews, loads) = finer.centres();
        assert!(slews.contains(&0.035) && loads.iter().any(|load| (load - 0.055).abs() < 1e-12));
        // a third that does not end in a round number is kept to six digits
        let odd = refined(&Grid { slews: vec![0.05, 0.06], loads: vec![0.005, 0.01] }, &[(0.055, 0.0075)]).unwrap();
        assert_eq!(odd.slews, vec![0.05, 0.0533333, 0.0566667, 0.06]);
        // a point on a grid line or outside the grid lies in no interval
        assert!(refined(&grid(), &[(0.02, 0.0075)]).is_err());
        assert!(refined(&grid(), &[(0.06, 0.0075)]).is_err());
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
        grids.entry("typ_1p2V_3p3V_25C".into()).or_default().insert("cml_buffer".into(), grid());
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
            ("[typ_1p2V_3p3V_25C.cml_buffer]\nslews = [0.01, x]\nloads = [0.005, 0.01]\n", "line 2"),
            ("[nokit_1p2V.cml_buffer]\nslews = [0.01, 0.02]\nloads = [0.005, 0.01]\n", "nokit_1p2V"),
            ("[typ_1p2V_3p3V_25C.nocell]\nslews = [0.01, 0.02]\nloads = [0.005, 0.01]\n", "nocell"),
            ("[typ_1p2V_3p3V_25C.cml_buffer]\nslews = [0.02, 0.01]\nloads = [0.005, 0.01]\n", "do not rise"),
            ("[typ_1p2V_3p3V_25C.cml_buffer]\nslews = [0.01, 0.02]\nload = [0.005, 0.01]\n", "load"),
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
