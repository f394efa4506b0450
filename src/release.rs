use crate::audit::corner::{self, UnitResult};
use crate::kit::Corner;
use anyhow::{Context, Result, bail};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

/// The sign-off configuration of one release unit, run with -D cell=CELL -D corner=CORNER.
pub const SIGNOFF_CONFIG: &str = "signoff/release.toml";
pub const PENDING: &str = "signoff/pending";

pub struct Options {
    pub build: PathBuf,
    pub jobs: usize,
    /// sign-off runs at once
    pub signoff_jobs: usize,
}

/// One unit of the release and what was decided about it.
pub struct Unit {
    pub corner: String,
    pub result: UnitResult,
    pub signoff: Option<String>,
    /// why the unit is left out, if it is
    pub left_out: Option<String>,
}

pub struct Outcome {
    pub units: Vec<Unit>,
    /// pending rows that stop the release
    pub pending: Vec<String>,
    pub wall_seconds: f64,
    pub solve_seconds: f64,
    pub summary: PathBuf,
}

impl Outcome {
    pub fn released(&self) -> bool {
        self.pending.is_empty() && self.units.iter().all(|unit| unit.left_out.is_none())
    }
}

/// The rows of a pending list that stand open. A key ending in `:*` names a group and is no row.
pub fn open_rows(text: &str, path: &Path) -> Result<Vec<String>> {
    let mut rows = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let Some((key, reason)) = line.split_once(char::is_whitespace) else {
            bail!("{}:{}: row '{line}' has no reason", path.display(), number + 1);
        };
        if reason.trim().is_empty() {
            bail!("{}:{}: row '{key}' has no reason", path.display(), number + 1);
        }
        if !key.ends_with(":*") {
            rows.push(key.to_string());
        }
    }
    Ok(rows)
}

/// Why a unit is left out: no results, a gate of ours missed, or a sign-off verdict other than
/// PASS or OPEN (OPEN: every failure stands on the pending list, which then stops the release).
pub fn left_out(result: &UnitResult, signoff: Option<&str>) -> Option<String> {
    if let Some(problem) = &result.problem {
        return Some(format!("no results: {problem}"));
    }
    if !result.passed {
        return Some("a gate of ours was missed".into());
    }
    match signoff {
        None => Some("no sign-off run".into()),
        Some(line) if line.starts_with("SIGNOFF PASS") || line.starts_with("SIGNOFF OPEN") => None,
        Some(line) => Some(format!("sign-off: {line}")),
    }
}

/// The last line of a sign-off run of one unit; a run that cannot start is an error.
fn signoff(cell: &str, corner: &str) -> Result<String> {
    let output = Command::new("signoff")
        .args(["run", SIGNOFF_CONFIG, "-D", &format!("cell={cell}"), "-D", &format!("corner={corner}")])
        .output()
        .context("cannot start signoff")?;
    let text = String::from_utf8_lossy(&output.stdout);
    Ok(text.lines().rev().find(|line| !line.trim().is_empty()).unwrap_or("signoff printed nothing").trim().to_string())
}

pub fn run(options: &Options) -> Result<Outcome> {
    let started = std::time::Instant::now();
    let pending_text = fs::read_to_string(PENDING).with_context(|| format!("cannot read {PENDING}"))?;
    let pending = open_rows(&pending_text, Path::new(PENDING))?;

    // UNITS AND AUDITS
    // One pool serves every corner, because a process can open its workers' library copies once.
    let kit = crate::kit::Kit::locate()?;
    let pool = crate::unit::pool(&kit, &crate::unit::Options { cell: String::new(), corner: String::new(), temperature: None, build: options.build.clone(), jobs: options.jobs })?;
    let mut units = Vec::new();
    let mut solve_seconds = 0.0;
    for corner in Corner::all() {
        eprintln!("release: audit at {}", corner.name);
        let outcome = corner::run_in(&corner::Options { corner: corner.name.clone(), cells: Vec::new(), build: options.build.clone(), jobs: options.jobs }, &pool)?;
        for result in outcome.units {
            solve_seconds += result.solve_seconds;
            units.push(Unit { corner: corner.name.clone(), result, signoff: None, left_out: None });
        }
    }

    // SIGN-OFF
    // Each unit has its own folder below build/signoff, so several run at once.
    let ready: Vec<usize> = (0..units.len()).filter(|index| units[*index].result.passed).collect();
    let threads = rayon::ThreadPoolBuilder::new().num_threads(options.signoff_jobs.max(1)).build()?;
    let verdicts: Vec<(usize, Result<String>)> = threads.install(|| {
        use rayon::prelude::*;
        ready
            .par_iter()
            .map(|index| {
                let unit = &units[*index];
                eprintln!("release: signoff of {} at {}", unit.result.cell, unit.corner);
                (*index, signoff(&unit.result.cell, &unit.corner))
            })
            .collect()
    });
    for (index, verdict) in verdicts {
        units[index].signoff = Some(verdict.unwrap_or_else(|error| format!("signoff did not run: {error:#}")));
    }
    for unit in units.iter_mut() {
        unit.left_out = left_out(&unit.result, unit.signoff.as_deref());
    }

    // OUTPUT
    let folder = options.build.join("release");
    fs::create_dir_all(&folder)?;
    for unit in units.iter().filter(|unit| unit.left_out.is_none()) {
        if let Some(liberty) = &unit.result.liberty {
            let target = folder.join("lib").join(&unit.corner).join(format!("{}.lib", unit.result.cell));
            fs::create_dir_all(target.parent().unwrap())?;
            fs::copy(liberty, &target).with_context(|| format!("cannot copy {} to {}", liberty.display(), target.display()))?;
        }
    }
    let wall_seconds = started.elapsed().as_secs_f64();
    let outcome = Outcome { units, pending, wall_seconds, solve_seconds, summary: folder.join("summary.md") };
    fs::write(&outcome.summary, summary(&outcome)?)?;
    Ok(outcome)
}

/// The verdict word of a sign-off's last line (PASS, OPEN, FAIL), or the line where it has none.
fn verdict(line: &str) -> &str {
    match line.split_whitespace().collect::<Vec<_>>().as_slice() {
        ["SIGNOFF", word, ..] => word,
        _ => line,
    }
}

/// The release's summary: a row per unit, then what stops the release.
pub fn summary(outcome: &Outcome) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "# Release 1 units\n")?;
    writeln!(text, "Generated by `ecpadwear release` (ecpadwear {}). {} units, {:.0} s wall, {:.0} s of ngspice in this run (cached jobs count none).\n", env!("CARGO_PKG_VERSION"), outcome.units.len(), outcome.wall_seconds, outcome.solve_seconds)?;
    writeln!(text, "| corner | cell | run | kit median | worst unseen point (share of the bound) | sign-off | in the release |")?;
    writeln!(text, "|---|---|---|---|---|---|---|")?;
    for unit in &outcome.units {
        let result = &unit.result;
        let worst = result.worst_unseen.as_ref().map(|(table, percent, picoseconds, share)| format!("{share:.2} ({table}, {percent:+.2}%, {picoseconds:+.2} ps)")).unwrap_or_else(|| "none".into());
        writeln!(
            text,
            "| {} | {} | {} | {} | {worst} | {} | {} |",
            unit.corner,
            result.cell,
            result.run_id.as_deref().unwrap_or("none"),
            result.kit_median_pct.map(|median| format!("{median:.1}%")).unwrap_or_else(|| "none".into()),
            unit.signoff.as_deref().map(verdict).unwrap_or("not run"),
            unit.left_out.as_deref().map(|reason| format!("no: {reason}")).unwrap_or_else(|| "yes".into())
        )?;
    }
    if outcome.released() {
        writeln!(text, "\nThe pending list is empty and every unit is in, so this is a release.")?;
    } else {
        writeln!(text, "\nThis is not a release. It is stopped by {} rows of {PENDING}:\n", outcome.pending.len())?;
        for row in &outcome.pending {
            writeln!(text, "- {row}")?;
        }
        for unit in outcome.units.iter().filter(|unit| unit.left_out.is_some()) {
            writeln!(text, "- unit {} at {} left out: {}", unit.result.cell, unit.corner, unit.left_out.as_deref().unwrap_or_default())?;
        }
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn result(passed: bool, problem: Option<&str>) -> UnitResult {
        UnitResult {
            cell: "nokit_pad".into(),
            run_id: Some("0123456789ab".into()),
            kit_median_pct: Some(8.0),
            worst_unseen: None,
            passed,
            liberty: None,
            solve_seconds: 1.0,
            problem: problem.map(str::to_string),
        }
    }

    #[test]
    fn group_keys_are_no_rows_and_a_row_needs_its_reason() {
        let text = "pads:*  items of the fresh CI sample\nrelease1:cells:nokit_pad  characterised at one corner only\n\n";
        assert_eq!(open_rows(text, Path::new("pending")).unwrap(), ["release1:cells:nokit_pad"]);
        assert!(open_rows("pads:*  group\n", Path::new("pending")).unwrap().is_empty());
        let error = open_rows("pads:*  group\nrelease1:cells:nokit_pad\n", Path::new("pending")).unwrap_err().to_string();
        assert!(error.contains("pending:2"), "{error}");
    }

    #[test]
    fn a_unit_is_left_out_for_each_missing_result() {
        assert_eq!(left_out(&result(true, None), Some("SIGNOFF PASS nokit (signed off)")), None);
        assert_eq!(left_out(&result(true, None), Some("SIGNOFF OPEN nokit")), None);
        assert!(left_out(&result(true, None), Some("SIGNOFF FAIL nokit")).unwrap().starts_with("sign-off"));
        assert!(left_out(&result(true, None), None).is_some());
        assert!(left_out(&result(false, None), Some("SIGNOFF PASS nokit")).unwrap().contains("gate"));
        assert!(left_out(&result(false, Some("timestep too small")), None).unwrap().contains("timestep too small"));
    }

    #[test]
    fn a_release_needs_an_empty_list_and_every_unit() {
        let unit = |left: Option<&str>| Unit { corner: "typ_1p2V_3p3V_25C".into(), result: result(true, None), signoff: Some("SIGNOFF PASS".into()), left_out: left.map(str::to_string) };
        let outcome = |pending: Vec<String>, units: Vec<Unit>| Outcome { units, pending, wall_seconds: 1.0, solve_seconds: 1.0, summary: PathBuf::new() };
        assert!(outcome(Vec::new(), vec![unit(None)]).released());
        let stopped = outcome(vec!["release1:cells:nokit_pad".into()], vec![unit(None)]);
        assert!(!stopped.released());
        assert!(summary(&stopped).unwrap().contains("- release1:cells:nokit_pad"));
        assert!(!outcome(Vec::new(), vec![unit(Some("a gate of ours was missed"))]).released());
        assert_eq!(verdict("SIGNOFF OPEN release-nokit (not signed off): 3 passed"), "OPEN");
        assert_eq!(verdict("signoff did not run: no such file"), "signoff did not run: no such file");
    }
}
