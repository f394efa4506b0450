use crate::arcs::data::Data;
use crate::arcs::disable::Disable;
use crate::arcs::enable::Enable;
use crate::arcs::logic;
use crate::arcs::pad_to_core::PadToCore;
use crate::arcs::{TABLES, TableArc};
use crate::conditions::{Conditions, TimeStep};
use crate::job::{Figures, figure};
use crate::kit::PadKind;
use crate::liberty::read::read_library;
use crate::pool::Run;
use crate::unit::{Options, Setting};
use anyhow::{Result, anyhow, bail};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

/// The reference step and the steps compared with it (s); None is ngspice's own, a fiftieth of the run.
/// At 2 ps ngspice stops with "timestep too small" in the falling edge of the data arc's
/// slowest, heaviest point of sg13g2_IOPadTriOut16mA (at 23.98 ns, node viovdd#branch), so the
/// reference is 2.5 ps, where that point completes.
pub const REFERENCE: f64 = 2.5e-12;
pub const STEPS: [Option<f64>; 6] = [Some(5e-12), Some(10e-12), Some(20e-12), Some(50e-12), Some(100e-12), None];

/// A step is fit for the tables when no figure moves by more than this share of the 5% or 2 ps
/// budget of the unseen points against the reference.
pub const BUDGET_SHARE: f64 = 0.1;

fn step_name(step: Option<f64>) -> String {
    step.map_or("ngspice".to_string(), |value| format!("{} ps", value * 1e12))
}

/// Share of the unseen-point budget (5% or 2 ps, whichever is larger) that `value` uses against `reference`.
pub fn budget_used(value: f64, reference: f64) -> f64 {
    let budget = (0.05 * reference.abs()).max(2e-12);
    (value - reference).abs() / budget
}

/// Whether a share of the budget lies within `bound`, itself a share above 0 and at most 1.
pub fn within_bound(share: f64, bound: f64) -> Result<bool> {
    if !(bound > 0.0 && bound <= 1.0) {
        bail!("--bound {bound}: a share of the budget above 0 and at most 1");
    }
    if !share.is_finite() {
        bail!("a share of {share} of the budget is not a number");
    }
    Ok(share <= bound)
}

/// The largest step whose every figure stays within BUDGET_SHARE of the budget, from the
/// worst share of each step in STEPS order. A step that misses stops the search, so no
/// step beyond a missing one is chosen.
pub fn choose(worst: &[(Option<f64>, f64)]) -> Option<Option<f64>> {
    let mut chosen = None;
    for (step, share) in worst {
        if !share.is_finite() || *share > BUDGET_SHARE {
            break;
        }
        chosen = Some(*step);
    }
    chosen
}

/// Runs the corner points of every arc class of the unit at the reference step and at each
/// step of STEPS, and writes the comparison to build/reports/CORNER/CELL-step.txt.
pub fn run(options: &Options) -> Result<PathBuf> {
    let setting = Setting::read(options)?;
    let pool = setting.pool(options)?;
    let base = &setting.conditions;
    let mut run = Run::new(&pool, base);

    // the pad to p2c arc takes its sense from the logic run, as in a unit
    let unit = setting.unit(base);
    let logic_figures = run.jobs(&[logic::job(&unit)?], "logic")?;
    let (_, function) = logic::finish(&unit, &logic_figures[0])?;
    let mut arcs: Vec<Box<dyn TableArc>> = vec![Box::new(Data::default()), Box::new(Enable::default()), Box::new(Disable::default())];
    if setting.pad.kind == PadKind::InOut {
        let sense = function.p2c_sense.ok_or_else(|| anyhow!("{}: p2c has no sense in the logic run", setting.pad.name))?;
        arcs.push(Box::new(PadToCore::new(sense)?));
    }
    for arc in arcs.iter_mut() {
        arc.prepare(&unit)?;
    }

    let settings: Vec<Option<f64>> = std::iter::once(Some(REFERENCE)).chain(STEPS).collect();
    let variants: Vec<Conditions> = settings
        .iter()
        .map(|step| Conditions { time_step: Some(step.map_or(TimeStep::Ngspice, TimeStep::Largest)), ..base.clone() })
        .collect();
    let mut jobs = Vec::new();
    let mut rows = Vec::new();
    for (setting_index, conditions) in variants.iter().enumerate() {
        let unit = setting.unit(conditions);
        for arc in &arcs {
            let grid = arc.grid()?;
            let corners = [
                (grid.index_1[0], grid.index_2[0]),
                (grid.index_1[grid.index_1.len() - 1], grid.index_2[grid.index_2.len() - 1]),
            ];
            for (slew, load) in corners {
                let label = format!("step-{}-{}-{slew}ns-{load}pF", step_name(settings[setting_index]).replace(' ', ""), arc.class().name);
                let planned = arc.point_jobs(&unit, label, slew, load)?;
                rows.push((setting_index, arc.class().name, slew, load, jobs.len(), planned.len()));
                jobs.extend(planned);
            }
        }
    }
    let started = std::time::Instant::now();
    let figures = run.jobs(&jobs, &format!("{} step study", setting.pad.name))?;
    // the pool reruns a stopped transient at half its step, which would pass a finer step off as the one studied
    if !run.tally.rerun.is_empty() {
        bail!("these study points stopped on \"timestep too small\" at their own step: {}", run.tally.rerun.join(", "));
    }
    let wall = started.elapsed().as_secs_f64();
    let point = |start: usize, count: usize| -> Figures { figures[start..start + count].concat() };

    let mut report = String::new();
    writeln!(report, "ecpadwear time-step study: {} at {}, run {}", setting.pad.name, setting.corner.name, run.id())?;
    writeln!(report, "reference {} ps; {} jobs, ngspice {:.1} s of {:.1} s wall on {} workers", REFERENCE * 1e12, jobs.len(), run.tally.solve_seconds, wall, options.jobs)?;
    writeln!(report, "\nerror against the reference in ps (share of the 5% or 2 ps budget)")?;
    let mut worst = vec![0.0_f64; settings.len()];
    let mut by_class: Vec<(&str, Vec<f64>)> = arcs.iter().map(|arc| (arc.class().name, vec![0.0; settings.len()])).collect();
    for (_, class, slew, load, start, count) in rows.iter().filter(|row| row.0 == 0) {
        let reference = point(*start, *count);
        for name in TABLES {
            let value = figure(&reference, name)?;
            let mut line = format!("{class:<12} {slew:>6} ns {load:>6} pF {name:<16} {:>9.2} ps", value * 1e12);
            for (other_index, other_step) in settings.iter().enumerate().skip(1) {
                let row = rows
                    .iter()
                    .find(|row| row.0 == other_index && row.1 == *class && row.2 == *slew && row.3 == *load)
                    .ok_or_else(|| anyhow!("no {class} point at {} for the study", step_name(*other_step)))?;
                let other = figure(&point(row.4, row.5), name)?;
                let share = budget_used(other, value);
                worst[other_index] = worst[other_index].max(share);
                if let Some((_, shares)) = by_class.iter_mut().find(|(name, _)| name == class) {
                    shares[other_index] = shares[other_index].max(share);
                }
                write!(line, "  {}: {:+.3} ({:.3})", step_name(*other_step), (other - value) * 1e12, share)?;
            }
            writeln!(report, "{line}")?;
        }
    }
    writeln!(report, "\nworst share of the budget per step (bound {BUDGET_SHARE})")?;
    let mut shares = Vec::new();
    for (index, step) in settings.iter().enumerate().skip(1) {
        writeln!(report, "{}: {:.3}", step_name(*step), worst[index])?;
        shares.push((*step, worst[index]));
    }
    match choose(&shares) {
        Some(step) => writeln!(report, "largest step within the bound: {}", step_name(step))?,
        None => writeln!(report, "no step is within the bound")?,
    }
    writeln!(report, "\nworst share per arc class")?;
    for (class, class_shares) in &by_class {
        let pairs: Vec<(Option<f64>, f64)> = settings.iter().skip(1).copied().zip(class_shares.iter().skip(1).copied()).collect();
        let cells: Vec<String> = pairs.iter().map(|(step, share)| format!("{}: {share:.3}", step_name(*step))).collect();
        let chosen = choose(&pairs).map_or("none within the bound".to_string(), |step| format!("largest within the bound {}", step_name(step)));
        writeln!(report, "{class:<12} {}; {chosen}", cells.join(", "))?;
    }
    let path = options.build.join("reports").join(setting.netlist_name.folder()).join(format!("{}-step.txt", setting.pad.name));
    fs::create_dir_all(path.parent().unwrap())?;
    fs::write(&path, &report)?;
    print!("{report}");
    Ok(path)
}

/// For each table of every arc of `cell`, the largest share of the unseen-point budget by which
/// an entry differs between two Liberty files, with the table and the entry's indices. Both must
/// hold the same arcs on the same indices.
pub fn compare_libraries(first: &Path, second: &Path, cell: &str) -> Result<Vec<(f64, String)>> {
    let (one, other) = (read_library(first)?.cell(cell)?, read_library(second)?.cell(cell)?);
    let mut arcs = Vec::new();
    for pin in &one.pins {
        let other_pin = other.pin(&pin.name).ok_or_else(|| anyhow!("{} has no pin {} of {cell}", second.display(), pin.name))?;
        if pin.arcs.len() != other_pin.arcs.len() {
            bail!("pin {} of {cell} has {} arcs in {} and {} in {}", pin.name, pin.arcs.len(), first.display(), other_pin.arcs.len(), second.display());
        }
        for arc in &pin.arcs {
            let other_arc = other_pin
                .arc(&arc.related_pin, arc.timing_type)
                .ok_or_else(|| anyhow!("{} has no {} arc to {}", second.display(), arc.related_pin, pin.name))?;
            for name in TABLES {
                let (Some(table), Some(other_table)) = (arc.table(name), other_arc.table(name)) else {
                    bail!("{name} of the {} to {} arc is missing in one file", arc.related_pin, pin.name);
                };
                if table.index_1 != other_table.index_1 || table.index_2 != other_table.index_2 {
                    bail!("{name} of the {} to {} arc has other indices", arc.related_pin, pin.name);
                }
                let table_name = format!("{} to {} ({}) {name}", arc.related_pin, pin.name, arc.timing_type.liberty_name());
                let mut worst = (0.0_f64, format!("{table_name}, no entry differs"));
                for (row, (line, other_line)) in table.values.iter().zip(&other_table.values).enumerate() {
                    for (column, (value, other_value)) in line.iter().zip(other_line).enumerate() {
                        let share = budget_used(other_value * 1e-9, value * 1e-9);
                        if !share.is_finite() {
                            bail!("{table_name} [{row}][{column}]: {value} against {other_value} has no share of the budget");
                        }
                        if share > worst.0 {
                            worst = (share, format!("{table_name}, most at {} ns, {} pF", table.index_1[row], table.index_2[column]));
                        }
                    }
                }
                arcs.push(worst);
            }
        }
    }
    Ok(arcs)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn budget_is_five_percent_or_two_picoseconds() {
        // 5% of 100 ps is 5 ps; of 10 ps only 0.5 ps, so 2 ps counts
        assert!((budget_used(100.5e-12, 100e-12) - 0.1).abs() < 1e-9);
        assert!((budget_used(9.8e-12, 10e-12) - 0.1).abs() < 1e-9);
        assert!((budget_used(-0.72e-9, -0.7e-9) - 20e-12 / 35e-12).abs() < 1e-9);
    }

    #[test]
    fn choice_stops_at_the_first_step_past_the_bound() {
        let steps = |shares: [f64; 3]| vec![(Some(10e-12), shares[0]), (Some(20e-12), shares[1]), (Some(50e-12), shares[2])];
        assert_eq!(choose(&steps([0.01, 0.099, 0.2])), Some(Some(20e-12)));
        assert_eq!(choose(&steps([0.01, 0.101, 0.05])), Some(Some(10e-12)));
        assert_eq!(choose(&steps([0.2, 0.01, 0.01])), None);
        assert_eq!(choose(&steps([0.01, f64::NAN, 0.01])), Some(Some(10e-12)));
    }

    #[test]
    fn a_share_just_past_its_bound_misses() {
        assert!(within_bound(0.4999, 0.5).unwrap() && within_bound(0.5, 0.5).unwrap());
        assert!(!within_bound(0.5001, 0.5).unwrap());
        assert!(!within_bound(0.1001, BUDGET_SHARE).unwrap());
        for bound in [0.0, -0.5, 1.0001, f64::NAN] {
            assert!(within_bound(0.1, bound).is_err(), "{bound}");
        }
        assert!(within_bound(f64::NAN, 0.5).is_err());
    }

    #[test]
    fn libraries_compare_by_the_budget_share() {
        let cell = "sg13g2_IOPadTriOut16mA";
        let (text, path) = crate::testing::case("liberty/pad_sample.lib");
        let worst = |first: &Path, second: &Path| {
            compare_libraries(first, second, cell).unwrap().into_iter().fold((0.0, String::new()), |a, b| if b.0 > a.0 { b } else { a })
        };
        assert_eq!(worst(&path, &path).0, 0.0);
        // 0.05 ns becomes 0.0524 ns: 2.4 ps against a budget of 5% of 50 ps
        let changed = std::env::temp_dir().join(format!("ecpadwear-compare-{}.lib", std::process::id()));
        fs::write(&changed, text.replacen("\"0.05, 0.097, 0.144, 0.191\"", "\"0.0524, 0.097, 0.144, 0.191\"", 1)).unwrap();
        let (share, table) = worst(&path, &changed);
        assert!((share - 0.96).abs() < 1e-6, "{share} {table}");
        assert_eq!(table, "c2p to pad (combinational) cell_rise, most at 0.02 ns, 1 pF");
        let (reverse, _) = worst(&changed, &path);
        assert!((reverse - 2.4 / 2.62).abs() < 1e-6, "{reverse}");
        // two entries of one table changed, the larger named whichever it is: 2.4 ps on 50 ps
        // (0.96) against 10 ps on 360 ps (0.556), and 0.4 ps on 50 ps (0.16) against it
        for (first, second, most) in [("0.0524", "0.37", "0.02 ns, 1 pF"), ("0.0504", "0.37", "0.1 ns, 1 pF")] {
            fs::write(&changed, text.replacen("\"0.05, 0.097, 0.144, 0.191\"", &format!("\"{first}, 0.097, 0.144, 0.191\""), 1).replacen("\"0.36, 0.4071", &format!("\"{second}, 0.4071"), 1)).unwrap();
            let (_, table) = worst(&path, &changed);
            assert!(table.ends_with(&format!("most at {most}")), "{table}");
        }
        fs::remove_file(&changed).ok();
        assert!(compare_libraries(&path, Path::new("nokit.lib"), cell).is_err());
    }
}
