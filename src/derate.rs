use crate::arcs::{Gate, TABLES, UnseenPoint};
use crate::liberty::{Cell, TimingType};
use crate::point::Point;
use crate::table::Table;
use crate::unseen::Comparison;
use anyhow::{Context, Result, anyhow, bail};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

pub use crate::fill::{Kind, RATIO_FLOOR_NS};

/// The change of one Liberty table from fresh to one stress point, on the table's own indices.
#[derive(Clone, Debug, PartialEq)]
pub struct Derate {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: TimingType,
    pub table: &'static str,
    pub point: Point,
    pub kind: Kind,
    pub fresh: Table,
    pub aged: Table,
    pub change: Table,
}

impl Derate {
    pub fn arc_name(&self) -> String {
        format!("{} to {} {}", self.related_pin, self.pin, self.timing_type.liberty_name())
    }

    /// The aged value at a point, from the fresh table and the change, each interpolated
    /// bilinearly as a timing tool interpolates Liberty (ns).
    pub fn predict(&self, slew: f64, load: f64) -> Result<f64> {
        Ok(self.kind.apply(self.fresh.interpolate(slew, load)?, self.change.interpolate(slew, load)?))
    }
}

/// Where a Liberty came from, as far as the derate table cares.
#[derive(Clone, Debug, PartialEq)]
pub struct Source {
    pub cell: String,
    pub corner: String,
    pub point: Point,
    /// SHA-256 of the stress or dose files, for an aged unit
    pub digest: Option<String>,
}

/// The fresh unit must be the fresh unit of the same cell and corner, and every aged unit one
/// point of the same files.
pub fn check_sources(fresh: Option<&Source>, aged: &[Source]) -> Result<()> {
    let fresh = fresh.ok_or_else(|| anyhow!("the derate table needs the fresh unit, and there is none"))?;
    if !fresh.point.is_fresh() || fresh.digest.is_some() {
        bail!("the derate table's fresh unit is {} of a stress or dose file, not the fresh unit", fresh.point);
    }
    let mut files: Option<&String> = None;
    for source in aged {
        if source.cell != fresh.cell || source.corner != fresh.corner {
            bail!("the derate table of {} at {} was given {} at {} ({})", fresh.cell, fresh.corner, source.cell, source.corner, source.point);
        }
        let digest = source.digest.as_ref().ok_or_else(|| anyhow!("{} of {} names no stress or dose file", source.point, source.cell))?;
        if source.point.is_fresh() {
            bail!("{} of {} is the fresh unit, not an aged one", source.point, source.cell);
        }
        match files {
            Some(first) if first != digest => bail!("{} comes from the files {digest}, others than the {first} of the points before it", source.point),
            _ => files = Some(digest),
        }
    }
    Ok(())
}

/// The change of every table of every aged arc from its fresh arc. Both cells must hold the
/// same arcs on the same indices.
pub fn derate(fresh: &Cell, aged: &Cell, point: Point) -> Result<Vec<Derate>> {
    let mut found = Vec::new();
    for pin in &aged.pins {
        for arc in &pin.arcs {
            let fresh_arc = fresh
                .pin(&pin.name)
                .and_then(|fresh_pin| fresh_pin.arc(&arc.related_pin, arc.timing_type))
                .ok_or_else(|| anyhow!("{}: the fresh cell has no {} to {} {} arc", aged.name, arc.related_pin, pin.name, arc.timing_type.liberty_name()))?;
            for name in TABLES {
                let (Some(aged_table), Some(fresh_table)) = (arc.table(name), fresh_arc.table(name)) else {
                    bail!("{}: {} to {} {name} is missing fresh or aged", aged.name, arc.related_pin, pin.name);
                };
                found.push(change(&pin.name, &arc.related_pin, arc.timing_type, name, point, fresh_table, aged_table)?);
            }
        }
    }
    if found.is_empty() {
        bail!("{}: no arc to derate", aged.name);
    }
    Ok(found)
}

fn change(pin: &str, related_pin: &str, timing_type: TimingType, table: &'static str, point: Point, fresh: &Table, aged: &Table) -> Result<Derate> {
    if fresh.index_1 != aged.index_1 || fresh.index_2 != aged.index_2 {
        bail!("{related_pin} to {pin} {table}: the fresh and aged tables have other indices");
    }
    let entries = || fresh.values.iter().flatten().zip(aged.values.iter().flatten());
    if entries().any(|(before, after)| !before.is_finite() || !after.is_finite()) {
        bail!("{related_pin} to {pin} {table}: an entry is not a number");
    }
    let kind = Kind::of(fresh);
    let values = fresh.values.iter().zip(&aged.values).map(|(fresh_row, aged_row)| fresh_row.iter().zip(aged_row).map(|(before, after)| kind.change(*before, *after)).collect()).collect();
    let change = Table { index_1: fresh.index_1.clone(), index_2: fresh.index_2.clone(), values };
    Ok(Derate { pin: pin.into(), related_pin: related_pin.into(), timing_type, table, point, kind, fresh: fresh.clone(), aged: aged.clone(), change })
}

// PLAYBACK

/// The derate tables of one point applied to the fresh tables at the aged unit's unseen points,
/// against the direct aged runs there, within 5% or 2 ps as every unseen point.
pub fn playback(derates: &[Derate], points: &[UnseenPoint]) -> Result<Vec<Comparison>> {
    if points.is_empty() {
        bail!("no unseen point to play the derate table back at");
    }
    let mut comparisons = Vec::new();
    for point in points {
        let derate = derates
            .iter()
            .find(|derate| derate.pin == point.pin && derate.related_pin == point.related_pin && derate.timing_type == point.timing_type && derate.table == point.table)
            .ok_or_else(|| anyhow!("no derate table for {} to {} {} {}", point.related_pin, point.pin, point.timing_type.liberty_name(), point.table))?;
        comparisons.push(Comparison {
            table: format!("{} {}", derate.arc_name(), derate.table),
            slew: point.slew,
            load: point.load,
            simulated: point.simulated,
            interpolated: derate.predict(point.slew, point.load)? * 1e-9,
        });
    }
    Ok(comparisons)
}

// FILES

/// Minimum, median and maximum of a table's changes.
pub fn spread(derate: &Derate) -> (f64, f64, f64) {
    let mut values: Vec<f64> = derate.change.values.iter().flatten().copied().collect();
    values.sort_by(f64::total_cmp);
    let middle = values.len() / 2;
    let median = if values.len() % 2 == 0 { 0.5 * (values[middle - 1] + values[middle]) } else { values[middle] };
    (values[0], median, values[values.len() - 1])
}

/// One row per grid point: cell, pin, related_pin, timing_type, table, point, index_1, index_2, fresh, aged, kind, value.
pub fn csv(cell: &str, derates: &[Derate]) -> String {
    let mut text = String::from("cell,pin,related_pin,timing_type,table,point,index_1,index_2,fresh,aged,kind,value\n");
    for derate in derates {
        for (row, slew) in derate.change.index_1.iter().enumerate() {
            for (column, load) in derate.change.index_2.iter().enumerate() {
                let _ = writeln!(
                    text,
                    "{cell},{},{},{},{},{},{slew},{load},{},{},{},{}",
                    derate.pin,
                    derate.related_pin,
                    derate.timing_type.liberty_name(),
                    derate.table,
                    derate.point.key(),
                    derate.fresh.values[row][column],
                    derate.aged.values[row][column],
                    derate.kind.name(),
                    derate.change.values[row][column]
                );
            }
        }
    }
    text
}

/// Writes build/reports/derate/CORNER/NAME.csv and the summary beside it.
pub fn write(build: &Path, corner: &str, cell: &str, name: &str, derates: &[Derate], summary: &str) -> Result<(PathBuf, PathBuf)> {
    let folder = build.join("reports").join("derate").join(corner);
    fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let table = folder.join(format!("{name}.csv"));
    fs::write(&table, csv(cell, derates)).with_context(|| format!("cannot write {}", table.display()))?;
    let short = folder.join(format!("{name}.md"));
    fs::write(&short, summary).with_context(|| format!("cannot write {}", short.display()))?;
    Ok((table, short))
}

/// The I_ON square law's slowdown: (mu/mu_aged)·((V − Vth)/(V − Vth − ΔVth))².
pub fn square_law(supply: f64, vth: f64, dvth: f64, mobility_ratio: f64) -> Result<f64> {
    let overdrive = supply - vth;
    if !(overdrive - dvth > 0.0) || !(mobility_ratio > 0.0) {
        bail!("the square law has no slowdown at {supply} V with Vth {vth} V, dVth {dvth} V and mobility ratio {mobility_ratio}");
    }
    Ok((overdrive / (overdrive - dvth)).powi(2) / mobility_ratio)
}

// REPORT

/// The playback gate of one point: every comparison within 5% or 2 ps, and the worst named.
pub fn playback_gate(point: Point, comparisons: &[Comparison]) -> Gate {
    let name = format!("playback:{}", point.key());
    let Some(worst) = comparisons.iter().max_by(|first, second| first.share().total_cmp(&second.share())) else {
        return Gate { name, passed: false, line: format!("playback of the {point} derate table: no point was compared") };
    };
    let passed = comparisons.iter().all(Comparison::passes);
    Gate {
        name,
        passed,
        line: format!(
            "playback of the {point} derate table on the fresh tables at {} unseen points: worst {} {:+.2}% ({:+.2} ps) at {:.4} ns, {:.4} pF, {:.2} of the 5% or 2 ps bound",
            comparisons.len(), worst.table, worst.error_pct(), worst.error() * 1e12, worst.slew, worst.load, worst.share()
        ),
    }
}

/// The index entry nearest a value, the first of two equally near.
pub fn nearest(index: &[f64], value: f64) -> usize {
    let mut best = 0;
    for (position, entry) in index.iter().enumerate() {
        if (entry - value).abs() < (index[best] - value).abs() {
            best = position;
        }
    }
    best
}

/// One device type's square-law figure at one point.
#[derive(Clone, Debug, PartialEq)]
pub struct Predicted {
    pub stage: &'static str,
    pub device: &'static str,
    pub supply_name: &'static str,
    pub supply: f64,
    pub vth: f64,
    pub dvth: f64,
    pub mobility_ratio: f64,
    pub slowdown: f64,
}

/// What one point gives the derate report.
#[derive(Clone)]
pub struct PointTables {
    pub point: Point,
    pub run: String,
    pub derates: Vec<Derate>,
    pub playback: Gate,
    pub predicted: Vec<Predicted>,
}

/// The short summary beside the table: per arc and point the spread of each change, its value at
/// the grid point nearest `at`, the playback, the square law and the findings. Nothing in it gates.
pub fn summary(cell: &str, corner: &str, heading: &str, points: &[PointTables], at: (f64, f64)) -> String {
    let mut text = format!("# Derate table of {cell} at {corner}\n\n{heading}\n\n");
    text.push_str("A table whose fresh entries all exceed 20 ps carries the ratio aged over fresh at each grid point; any other carries the shift aged less fresh in ns. Interpolate the change and the fresh table bilinearly, as a timing tool interpolates Liberty, and then multiply or add. The minimum, median and maximum below gate nothing.\n\n");
    writeln!(text, "| point | run | arc | table | kind | minimum | median | maximum | nearest {} ns, {} pF |", at.0, at.1).ok();
    text.push_str("|---|---|---|---|---|---|---|---|---|\n");
    for tables in points.iter().filter(|tables| tables.playback.passed) {
        for derate in &tables.derates {
            let (least, median, most) = spread(derate);
            let (row, column) = (nearest(&derate.change.index_1, at.0), nearest(&derate.change.index_2, at.1));
            writeln!(
                text,
                "| {} | {} | {} | {} | {} | {least:.4} | {median:.4} | {most:.4} | {:.4} at {} ns, {} pF |",
                tables.point, tables.run, derate.arc_name(), derate.table, derate.kind.name(), derate.change.values[row][column], derate.change.index_1[row], derate.change.index_2[column]
            )
            .ok();
        }
    }
    text.push_str("\n## Playback at the aged units' unseen points\n\n");
    for tables in points {
        writeln!(text, "- {} {}{}", if tables.playback.passed { "PASS" } else { "MISS" }, tables.playback.line, if tables.playback.passed { "" } else { "; this point's table is left out" }).ok();
    }
    text.push_str("\n## Square law against the simulated slowdown (printed only)\n\nThe I_ON square law predicts (mu/mu_aged)·((V − Vth)/(V − Vth − ΔVth))² for each stage's device type at its supply, with Vth as we measure it. The simulated slowdown is the median of each delay table's ratio over its grid.\n\n");
    text.push_str("| point | stage | device | supply | Vth (V) | ΔVth (V) | mobility ratio | square law |\n|---|---|---|---|---|---|---|---|\n");
    for tables in points {
        for predicted in &tables.predicted {
            writeln!(
                text,
                "| {} | {} | {} | {} {} V | {:.4} | {} | {} | {:.4} |",
                tables.point, predicted.stage, predicted.device, predicted.supply_name, predicted.supply, predicted.vth, predicted.dvth, predicted.mobility_ratio, predicted.slowdown
            )
            .ok();
        }
    }
    text.push_str("\n| point | arc | table | simulated median | simulated nearest the point |\n|---|---|---|---|---|\n");
    for tables in points {
        for derate in tables.derates.iter().filter(|derate| derate.table.starts_with("cell_") && derate.kind == Kind::Ratio) {
            let (_, median, _) = spread(derate);
            let (row, column) = (nearest(&derate.change.index_1, at.0), nearest(&derate.change.index_2, at.1));
            writeln!(text, "| {} | {} | {} | {median:.4} | {:.4} |", tables.point, derate.arc_name(), derate.table, derate.change.values[row][column]).ok();
        }
    }
    text.push_str("\n## Findings\n\n");
    for tables in points {
        for line in findings(tables) {
            writeln!(text, "- {line}").ok();
        }
    }
    text
}

/// Per point: the delay that grew most, and every table that aged faster than fresh somewhere.
pub fn findings(tables: &PointTables) -> Vec<String> {
    let mut found = Vec::new();
    let delays: Vec<(&Derate, f64)> = tables.derates.iter().filter(|derate| derate.table.starts_with("cell_") && derate.kind == Kind::Ratio).map(|derate| (derate, spread(derate).1)).collect();
    if let Some((derate, median)) = delays.iter().max_by(|first, second| first.1.total_cmp(&second.1)) {
        found.push(format!("{}: the delay that grew most is {} {}, {median:.4} times fresh at the median of its grid", tables.point, derate.arc_name(), derate.table));
    }
    found.extend(faster(tables));
    found
}

/// Every table that aged faster than fresh somewhere, with the point of largest gain.
pub fn faster(tables: &PointTables) -> Vec<String> {
    faster_in(tables.point, &tables.derates)
}

/// The tables of one point's derates that aged faster than fresh somewhere.
pub fn faster_in(point: Point, derates: &[Derate]) -> Vec<String> {
    let mut found = Vec::new();
    for derate in derates {
        let (fresh, aged) = (&derate.fresh, &derate.aged);
        let faster: Vec<(usize, usize)> = (0..fresh.index_1.len())
            .flat_map(|row| (0..fresh.index_2.len()).map(move |column| (row, column)))
            .filter(|(row, column)| aged.values[*row][*column] < fresh.values[*row][*column])
            .collect();
        let gain = |(row, column): &(usize, usize)| fresh.values[*row][*column] - aged.values[*row][*column];
        if let Some((row, column)) = faster.iter().max_by(|first, second| gain(first).total_cmp(&gain(second))) {
            found.push(format!(
                "{}: {} {} is faster than fresh at {} of {} grid points, most at {} ns and {} pF ({:.4} ns against {:.4} ns fresh)",
                point, derate.arc_name(), derate.table, faster.len(), fresh.index_1.len() * fresh.index_2.len(),
                fresh.index_1[*row], fresh.index_2[*column], aged.values[*row][*column], fresh.values[*row][*column]
            ));
        }
    }
    found
}

#[cfg(test)]
mod tests {
    use super::*;

    // a 3 by 3 table whose corners all differ
    fn table(values: [[f64; 3]; 3]) -> Table {
        Table { index_1: vec![0.1, 0.5, 2.5], index_2: vec![1.0, 4.0, 10.0], values: values.iter().map(|row| row.to_vec()).collect() }
    }

    fn cell(cell_rise: [[f64; 3]; 3], others: [[f64; 3]; 3]) -> Cell {
        crate::testing::data_arc_cell(table(cell_rise), table(others))
    }

    const FRESH: [[f64; 3]; 3] = [[1.0, 2.0, 4.0], [1.5, 2.5, 5.0], [2.0, 3.5, 7.0]];

    #[test]
    fn a_table_just_above_twenty_picoseconds_takes_a_ratio_and_one_that_crosses_zero_a_shift() {
        let mut low = FRESH;
        low[0][0] = 0.0201;
        let aged = cell(FRESH.map(|row| row.map(|value| value * 1.1)), FRESH);
        let derates = derate(&cell(low, FRESH), &aged, Point::level(50)).unwrap();
        assert_eq!(derates[0].kind, Kind::Ratio);
        assert!((derates[0].change.values[0][1] - 1.1).abs() < 1e-12);
        // 20 ps exactly is not above the floor
        low[0][0] = 0.020;
        assert_eq!(derate(&cell(low, FRESH), &aged, Point::level(50)).unwrap()[0].kind, Kind::Shift);
        // the rising pad to p2c delay changes sign inside its grid
        let crossing = [[-0.0021, 0.004, 0.01], [0.001, 0.02, 0.05], [0.03, 0.06, 0.1]];
        let shifted = crossing.map(|row| row.map(|value| value + 0.005));
        let derates = derate(&cell(crossing, FRESH), &cell(shifted, FRESH), Point::level(100)).unwrap();
        assert_eq!(derates[0].kind, Kind::Shift);
        assert!(derates[0].change.values.iter().flatten().all(|value| (value - 0.005).abs() < 1e-12));
        // the other tables of the arc stay ratios
        assert!(derates[1..].iter().all(|derate| derate.kind == Kind::Ratio));
    }

    #[test]
    fn prediction_off_the_grid_in_both_axes_and_in_the_last_interval() {
        // fresh and change both bilinear: at (0.3, 2.5), the middle of the first interval of
        // both axes, fresh is 1.75 and the change 1.075; (1.5, 7.0) lies in the last interval of both
        let change = [[1.0, 1.1, 1.2], [1.05, 1.15, 1.25], [1.1, 1.2, 1.3]];
        let aged: [[f64; 3]; 3] = std::array::from_fn(|row| std::array::from_fn(|column| FRESH[row][column] * change[row][column]));
        let derates = derate(&cell(FRESH, FRESH), &cell(aged, FRESH), Point::level(50)).unwrap();
        let predicted = derates[0].predict(0.3, 2.5).unwrap();
        assert!((predicted - 1.75 * 1.075).abs() < 1e-12, "{predicted}");
        let last = derates[0].predict(1.5, 7.0).unwrap();
        let fresh = 0.5 * (0.5 * (2.5 + 5.0) + 0.5 * (3.5 + 7.0));
        let factor = 0.5 * (0.5 * (1.15 + 1.25) + 0.5 * (1.2 + 1.3));
        assert!((last - fresh * factor).abs() < 1e-12, "{last}");
        // a shift adds in the same way
        let shifted: [[f64; 3]; 3] = std::array::from_fn(|row| std::array::from_fn(|column| FRESH[row][column] + change[row][column] - 1.0));
        let mut low = FRESH;
        low[0][0] = 0.01;
        let mut low_aged = shifted;
        low_aged[0][0] = 0.01;
        let derates = derate(&cell(low, FRESH), &cell(low_aged, FRESH), Point::level(50)).unwrap();
        assert_eq!(derates[0].kind, Kind::Shift);
        let fresh = derates[0].fresh.interpolate(1.5, 7.0).unwrap();
        assert!((derates[0].predict(1.5, 7.0).unwrap() - (fresh + factor - 1.0)).abs() < 1e-12);
    }

    fn point(simulated_ns: f64) -> UnseenPoint {
        UnseenPoint { pin: "pad", related_pin: "c2p", timing_type: TimingType::Combinational, table: "cell_rise", slew: 0.3, load: 2.5, simulated: simulated_ns * 1e-9 }
    }

    #[test]
    fn playback_just_past_five_percent_fails_either_side() {
        let aged = FRESH.map(|row| row.map(|value| value * 1.2));
        let derates = derate(&cell(FRESH, FRESH), &cell(aged, FRESH), Point::level(50)).unwrap();
        // the prediction at (0.3, 2.5) is 1.75 · 1.2 = 2.1 ns, and 5% of a direct run is the bound
        for (direct, passed) in [(2.1 / 1.0499, true), (2.1 / 0.9501, true), (2.1 / 1.0501, false), (2.1 / 0.9499, false)] {
            let found = playback(&derates, &[point(direct)]).unwrap();
            assert_eq!(found[0].passes(), passed, "{direct}");
        }
        // the worse of two points sets the level's figure, in either order
        let good = point(2.1);
        let bad = point(2.1 / 1.06);
        for points in [vec![good.clone(), bad.clone()], vec![bad, good]] {
            let found = playback(&derates, &points).unwrap();
            let worst = found.iter().map(Comparison::share).fold(0.0, f64::max);
            assert!(worst > 1.0 && found.iter().filter(|comparison| comparison.passes()).count() == 1);
        }
    }

    #[test]
    fn missing_or_garbled_inputs_fail() {
        let derates = derate(&cell(FRESH, FRESH), &cell(FRESH, FRESH), Point::level(50)).unwrap();
        assert!(playback(&derates, &[]).is_err());
        let mut other = point(1.75);
        other.table = "nokit_table";
        assert!(playback(&derates, &[other]).is_err());
        let mut garbled = FRESH;
        garbled[1][1] = f64::NAN;
        assert!(derate(&cell(FRESH, FRESH), &cell(garbled, FRESH), Point::level(50)).is_err());
        let mut no_arcs = cell(FRESH, FRESH);
        no_arcs.pins[0].arcs.clear();
        assert!(derate(&no_arcs, &cell(FRESH, FRESH), Point::level(50)).is_err());
        assert!(derate(&cell(FRESH, FRESH), &no_arcs, Point::level(50)).is_err());
        let mut moved = cell(FRESH, FRESH);
        moved.pins[0].arcs[0].cell_rise.as_mut().unwrap().index_1[1] = 0.6;
        assert!(derate(&cell(FRESH, FRESH), &moved, Point::level(50)).is_err());
    }

    fn source(corner: &str, level: u32, digest: Option<&str>) -> Source {
        Source { cell: "nokit_pad".into(), corner: corner.into(), point: Point::level(level), digest: digest.map(str::to_string) }
    }

    #[test]
    fn the_fresh_unit_and_one_stress_file_are_required() {
        let fresh = source("slow_1p08V_3p0V_125C", 0, None);
        let aged = [source("slow_1p08V_3p0V_125C", 50, Some("aaaa")), source("slow_1p08V_3p0V_125C", 100, Some("aaaa"))];
        assert!(check_sources(Some(&fresh), &aged).is_ok());
        assert!(check_sources(None, &aged).unwrap_err().to_string().contains("needs the fresh unit"));
        let other_corner = source("typ_1p2V_3p3V_25C", 0, None);
        assert!(check_sources(Some(&other_corner), &aged).is_err());
        let other_file = [source("slow_1p08V_3p0V_125C", 50, Some("aaaa")), source("slow_1p08V_3p0V_125C", 100, Some("bbbb"))];
        assert!(check_sources(Some(&fresh), &other_file).unwrap_err().to_string().contains("others than"));
        assert!(check_sources(Some(&source("slow_1p08V_3p0V_125C", 50, Some("aaaa"))), &aged).is_err());
        assert!(check_sources(Some(&fresh), &[source("slow_1p08V_3p0V_125C", 50, None)]).is_err());
    }

    #[test]
    fn the_playback_gate_names_its_worst_point_and_fails_when_empty() {
        let aged = FRESH.map(|row| row.map(|value| value * 1.2));
        let derates = derate(&cell(FRESH, FRESH), &cell(aged, FRESH), Point::level(50)).unwrap();
        let found = playback(&derates, &[point(2.1), point(2.1 / 1.0501)]).unwrap();
        let gate = playback_gate(Point::level(50), &found);
        assert!(!gate.passed && gate.line.contains("+5.01%"), "{}", gate.line);
        assert!(playback_gate(Point::level(50), &found[..1]).passed);
        assert!(!playback_gate(Point::level(50), &[]).passed);
    }

    #[test]
    fn the_nearest_index_in_either_direction() {
        let index = [0.02, 0.06, 0.18, 0.54];
        assert_eq!(nearest(&index, 0.1), 1);
        assert_eq!(nearest(&index, 0.13), 2);
        assert_eq!(nearest(&index, 5.0), 3);
        assert_eq!(nearest(&index, -1.0), 0);
        // of two equally near, the first
        assert_eq!(nearest(&[0.0, 2.0], 1.0), 0);
    }

    #[test]
    fn findings_name_the_largest_growth_and_faster_points() {
        let mut aged = FRESH.map(|row| row.map(|value| value * 1.2));
        aged[2][2] = 6.9;
        let derates = derate(&cell(FRESH, FRESH), &cell(aged, FRESH.map(|row| row.map(|value| value * 1.3))), Point::level(100)).unwrap();
        let level = PointTables { point: Point::level(100), run: "0123456789ab".into(), derates, playback: playback_gate(Point::level(100), &[]), predicted: Vec::new() };
        let found = findings(&level);
        assert!(found[0].contains("c2p to pad combinational cell_fall, 1.3000 times"), "{found:?}");
        assert!(found.iter().any(|line| line.contains("cell_rise is faster than fresh at 1 of 9 grid points, most at 2.5 ns and 10 pF (6.9000 ns against 7.0000 ns fresh)")), "{found:?}");
        // of two faster points the larger gain is named, in either order
        for (first, second, most) in [(0.9, 6.95, "0.1 ns and 1 pF"), (0.98, 6.9, "2.5 ns and 10 pF")] {
            let mut aged = FRESH;
            (aged[0][0], aged[2][2]) = (first, second);
            let derates = derate(&cell(FRESH, FRESH), &cell(aged, FRESH), Point::level(100)).unwrap();
            let level = PointTables { point: Point::level(100), run: "0123456789ab".into(), derates, playback: playback_gate(Point::level(100), &[]), predicted: Vec::new() };
            let found = findings(&level);
            assert!(found.iter().any(|line| line.contains(&format!("cell_rise is faster than fresh at 2 of 9 grid points, most at {most}"))), "{found:?}");
        }
        // the other way round, cell_rise grows most
        let derates = derate(&cell(FRESH, FRESH), &cell(FRESH.map(|row| row.map(|value| value * 1.4)), FRESH.map(|row| row.map(|value| value * 1.3))), Point::level(100)).unwrap();
        let level = PointTables { point: Point::level(100), run: "0123456789ab".into(), derates, playback: playback_gate(Point::level(100), &[]), predicted: Vec::new() };
        assert!(findings(&level)[0].contains("c2p to pad combinational cell_rise, 1.4000 times"), "{:?}", findings(&level));
    }

    #[test]
    fn the_square_law_by_hand() {
        // hv_pmos at iovdd 3.0 V, Vth 0.58 V, 0.06 V and a mobility ratio of 0.955:
        // (2.42 / 2.36)^2 / 0.955 = 1.101041
        let slowdown = square_law(3.0, 0.58, 0.06, 0.955).unwrap();
        assert!((slowdown - 1.101041).abs() < 1e-6, "{slowdown}");
        // the same shift on the hv_nmos of the level shifter at vdd 1.08 V and Vth 0.66 V: (0.42 / 0.36)^2 / 0.955
        let shifter = square_law(1.08, 0.66, 0.06, 0.955).unwrap();
        assert!((shifter - 1.425247).abs() < 1e-6, "{shifter}");
        // a swapped supply, or the hv_nmos figures in place of the hv_pmos ones, moves the
        // figure by far more than the 1e-6 of the checks above
        assert!((square_law(1.08, 0.58, 0.06, 0.955).unwrap() - slowdown).abs() > 0.02);
        assert!((square_law(3.0, 0.66, 0.036, 0.975).unwrap() - slowdown).abs() > 0.02);
        // no overdrive left, or a garbled ratio, has no slowdown
        assert!(square_law(1.08, 0.66, 0.4199, 0.955).is_ok());
        assert!(square_law(1.08, 0.66, 0.4201, 0.955).is_err());
        assert!(square_law(1.08, 0.66, 0.06, f64::NAN).is_err());
    }

    #[test]
    fn spread_and_rows() {
        let aged = FRESH.map(|row| row.map(|value| value * 1.1));
        let derates = derate(&cell(FRESH, FRESH), &cell(aged, FRESH), Point::level(50)).unwrap();
        let (least, median, most) = spread(&derates[0]);
        assert!((least - 1.1).abs() < 1e-12 && (median - 1.1).abs() < 1e-12 && (most - 1.1).abs() < 1e-12);
        let rows = csv("nokit_pad", &derates[..1]);
        assert_eq!(rows.lines().count(), 10);
        assert!(rows.lines().nth(1).unwrap().starts_with("nokit_pad,pad,c2p,combinational,cell_rise,s50,0.1,1,1,1.1"), "{rows}");
    }
}
