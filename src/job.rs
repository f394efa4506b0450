use crate::conditions::{Conditions, Edge, Thresholds};
use crate::measure::{charge, crossing, delay, disable_edge, edge_charge, lock_in, own_edge, settled, switching, transition};
use crate::session::Plot;
use anyhow::{Result, anyhow, bail};

/// Source of the measurement code without its tests, hashed into every cache key so that a
/// changed definition (threshold, end point, edge) never reuses crossings taken the old way.
pub fn measurement_source() -> String {
    let mut source = String::new();
    for text in [include_str!("measure.rs"), include_str!("job.rs")] {
        // the marker starts a line, so the string in this function does not match it
        source.push_str(text.split("\n#[cfg(test)]").next().unwrap_or(text));
    }
    source
}

/// What a job measures from its plots.
#[derive(Clone, Debug)]
pub enum Measurement {
    /// c2p rises at `first` and falls at `second`, each edge settling within `window`
    Data { first: f64, second: f64, window: f64 },
    /// the pad rises at `first` and falls at `second`; p2c follows it when `positive`, else inverts it
    PadToCore { positive: bool, first: f64, second: f64, window: f64 },
    /// c2p_en rises at `first`, with c2p high and the pad low (Z to 1) or the other way round (Z to 0)
    Enable { edge: Edge, first: f64, window: f64 },
    /// c2p_en falls at `first`, once with the pad held high (1 to Z) and once held low (0 to Z)
    Disable { first: f64, window: f64 },
    /// the pin ramps up at `first` and down at `second`; charge over each window
    Charge { swing: f64, first: f64, second: f64, window: f64 },
    /// one AC point per DC level of the pin, integrated over the swing
    SmallSignal { levels: Vec<f64>, frequency: f64 },
    /// one AC point at one DC level: capacitance and conductance of the pin
    Admittance { frequency: f64 },
    /// a sine of `amplitude` on the pin's DC level; capacitance and conductance from the current's
    /// quadrature and in-phase parts over the whole periods from `start` to `stop`
    LockIn { frequency: f64, amplitude: f64, start: f64, stop: f64 },
    /// every saved vector at each operating point, in order, named POINT:VECTOR
    Levels { points: Vec<String> },
    /// ngspice's own `meas` commands, run after the analysis; each gives the scalar named after `meas tran`
    Meas { commands: Vec<String> },
    /// `in` rises at `first` and falls at `second` on `input_rail`; `out` follows on `output_rail`
    /// and must cross its threshold within `window` of each input edge
    Switching { input_rail: f64, output_rail: f64, first: f64, second: f64, window: f64 },
    /// hand-calculation deck: RC step and 1 pF ramp
    HandCheck,
    /// a current-mode cell's input rises at `first` in one transient and falls at `first` in the
    /// next, each from its operating point, at each load in turn: a CML pair (`inputs` a and a_n, crossing each other)
    /// or one CMOS input crossing half of `rail`. Each output (name, rises with the input) is
    /// measured between the two states' levels, and each input source's charge over each edge,
    /// less its static current
    Pair { inputs: Vec<String>, rail: f64, outputs: Vec<(String, bool)>, first: f64, least: f64 },
    /// a gate sweep of one MOS at |Vds| = `drain` from its source at `source`: the extrapolated
    /// threshold from the drain current, and from the own ids and gm of its PSP instance `device`
    Threshold { pmos: bool, source: f64, drain: f64, device: String },
}

/// One unit of simulation: a deck, the commands run in its session, and what is measured.
#[derive(Clone, Debug)]
pub struct Job {
    pub label: String,
    pub deck: String,
    /// each step is a list of alters followed by one analysis line
    pub steps: Vec<(Vec<String>, String)>,
    pub vectors: Vec<String>,
    pub measurement: Measurement,
}

pub type Figures = Vec<(String, f64)>;

impl Measurement {
    /// Commands that run after each analysis, before its vectors are read.
    pub fn after_analysis(&self) -> &[String] {
        match self {
            Measurement::Meas { commands } => commands,
            _ => &[],
        }
    }

    /// The result names of `meas` commands (`meas tran NAME ...`).
    pub fn meas_names(&self) -> Result<Vec<String>> {
        self.after_analysis()
            .iter()
            .map(|command| {
                let words: Vec<&str> = command.split_whitespace().collect();
                match words.as_slice() {
                    ["meas", _, name, ..] => Ok(name.to_ascii_lowercase()),
                    _ => Err(anyhow!("'{command}' is not a meas command with a name")),
                }
            })
            .collect()
    }
}

pub fn figure(figures: &Figures, name: &str) -> Result<f64> {
    figures
        .iter()
        .find(|(key, _)| key == name)
        .map(|(_, value)| *value)
        .ok_or_else(|| anyhow!("figure {name} was not measured"))
}

impl Job {
    /// What the cache key holds besides the deck and commands.
    pub fn definition(&self, conditions: &Conditions) -> String {
        format!("{:?}|{:?}|{:?}", self.measurement, conditions.thresholds, self.vectors)
    }

    pub fn commands(&self) -> Vec<String> {
        let mut commands = Vec::new();
        for (alters, analysis) in &self.steps {
            commands.extend(alters.iter().cloned());
            commands.push(analysis.clone());
            commands.extend(self.measurement.after_analysis().iter().cloned());
        }
        commands
    }

    /// The deck with its commands as a .control block, kept beside a failed run so it can be rerun by hand.
    pub fn rerunnable(&self) -> String {
        let body = self.deck.trim_end().trim_end_matches(".end").trim_end_matches(".END");
        format!("{body}\n.control\n{}\n.endc\n.end\n", self.commands().join("\n"))
    }
}

/// Delays and transitions of an input that rises at `first` and falls at `second`, with the
/// output following it (`positive`) or inverting it. Each edge must settle within 1% of the
/// output rail inside its window. Figures are named by the output's edge.
#[allow(clippy::too_many_arguments)]
fn through(
    time: &[f64],
    input: &[f64],
    input_rail: f64,
    output: &[f64],
    output_rail: f64,
    positive: bool,
    thresholds: &Thresholds,
    first: f64,
    second: f64,
    window: f64,
) -> Result<Figures> {
    let (first_edge, second_edge) = if positive { (Edge::Rise, Edge::Fall) } else { (Edge::Fall, Edge::Rise) };
    let level = |edge: Edge| if edge == Edge::Rise { output_rail } else { 0.0 };
    let tolerance = 0.01 * output_rail;
    let mut figures = Vec::new();
    settled(time, output, level(second_edge), tolerance, first)?;
    for (input_edge, output_edge, after) in [(Edge::Rise, first_edge, first), (Edge::Fall, second_edge, second)] {
        if after == second {
            settled(time, output, level(first_edge), tolerance, second - 0.01 * window)?;
        }
        let cell = delay(time, input, input_rail, input_edge, output, output_rail, output_edge, thresholds, after)?;
        let slew = transition(time, output, output_rail, thresholds, output_edge, after)?;
        figures.push((format!("cell_{}", output_edge.name()), cell));
        figures.push((format!("{}_transition", output_edge.name()), slew));
    }
    settled(time, output, level(second_edge), tolerance, second + 0.99 * window)?;
    Ok(figures)
}

// FIGURES OF A JOB

/// The figures of one job from its plots, by the job's measurement.
pub fn figures(job: &Job, plots: &[Plot], conditions: &Conditions) -> Result<Figures> {
    let thresholds = &conditions.thresholds;
    match &job.measurement {
        Measurement::Data { first, second, window } => {
            let plot = &plots[0];
            let (vdd, iovdd) = (conditions.vdd, conditions.iovdd);
            through(plot.real("time")?, plot.real("c2p")?, vdd, plot.real("pad")?, iovdd, true, thresholds, *first, *second, *window)
        }
        Measurement::PadToCore { positive, first, second, window } => {
            let plot = &plots[0];
            let (vdd, iovdd) = (conditions.vdd, conditions.iovdd);
            through(plot.real("time")?, plot.real("pad")?, iovdd, plot.real("p2c")?, vdd, *positive, thresholds, *first, *second, *window)
        }
        Measurement::Enable { edge, first, window } => {
            let plot = &plots[0];
            let time = plot.real("time")?;
            let enable = plot.real("c2p_en")?;
            let pad = plot.real("pad")?;
            let (vdd, iovdd) = (conditions.vdd, conditions.iovdd);
            let (start, end) = match edge {
                Edge::Rise => (0.0, iovdd),
                Edge::Fall => (iovdd, 0.0),
            };

            settled(time, pad, start, 0.01 * iovdd, *first)?;
            let delay = delay(time, enable, vdd, Edge::Rise, pad, iovdd, *edge, thresholds, *first)?;
            let transition = transition(time, pad, iovdd, thresholds, *edge, *first)?;
            settled(time, pad, end, 0.01 * iovdd, first + 0.99 * window)?;
            let (delay_name, transition_name) = match edge {
                Edge::Rise => ("cell_rise", "rise_transition"),
                Edge::Fall => ("cell_fall", "fall_transition"),
            };
            Ok(vec![(delay_name.into(), delay), (transition_name.into(), transition)])
        }
        Measurement::Disable { first, window } => {
            if plots.len() != 2 {
                bail!("a disable job needs two transients, 1 to Z and 0 to Z, not {}", plots.len());
            }
            let mut figures = Vec::new();
            // 1 to Z is the falling pad edge (cell_fall), 0 to Z the rising one (cell_rise)
            for (plot, (delay_name, transition_name)) in plots.iter().zip([("cell_fall", "fall_transition"), ("cell_rise", "rise_transition")]) {
                let (delay, transition) = disable_edge(plot, conditions, *first, *window)?;
                figures.push((delay_name.to_string(), delay));
                figures.push((transition_name.to_string(), transition));
            }
            Ok(figures)
        }
        Measurement::Charge { swing, first, second, window } => {
            let plot = &plots[0];
            let time = plot.real("time")?;
            // ngspice gives the current into the source's positive node, so the pin's charge is its negative
            let current: Vec<f64> = plot.real("vpin#branch")?.iter().map(|i| -i).collect();
            // each window starts half a nanosecond before its ramp, in the quiet time of the previous edge
            let margin = 0.5e-9;
            let rise = charge(time, &current, first - margin, second - margin)?;
            let fall = -charge(time, &current, second - margin, second + window - margin)?;
            Ok(vec![("rise_capacitance".into(), rise / swing), ("fall_capacitance".into(), fall / swing)])
        }
        Measurement::SmallSignal { levels, frequency } => {
            if plots.len() != levels.len() || levels.len() < 2 {
                bail!("{} AC plots for {} levels", plots.len(), levels.len());
            }
            let mut capacitance = Vec::new();
            for plot in plots {
                let (_, imaginary) = plot.complex("vpin#branch")?[0];
                capacitance.push(-imaginary / (2.0 * std::f64::consts::PI * frequency));
            }
            let mut charge = 0.0;
            for index in 1..levels.len() {
                charge += 0.5 * (capacitance[index] + capacitance[index - 1]) * (levels[index] - levels[index - 1]);
            }
            let swing = levels[levels.len() - 1] - levels[0];
            Ok(vec![("capacitance".into(), charge / swing)])
        }
        Measurement::Admittance { frequency } => {
            let [plot] = plots else {
                bail!("an admittance job needs one AC plot, not {}", plots.len());
            };
            let (real, imaginary) = plot.complex("vpin#branch")?[0];
            // the branch current flows into the source, so the pin's admittance is its negative
            Ok(vec![
                ("capacitance".into(), -imaginary / (2.0 * std::f64::consts::PI * frequency)),
                ("conductance".into(), -real),
            ])
        }
        Measurement::LockIn { frequency, amplitude, start, stop } => {
            let [plot] = plots else {
                bail!("a lock-in job needs one transient, not {}", plots.len());
            };
            let current: Vec<f64> = plot.real("vpin#branch")?.iter().map(|i| -i).collect();
            let (in_phase, quadrature) = lock_in(plot.real("time")?, &current, *frequency, *start, *stop)?;
            Ok(vec![
                ("capacitance".into(), quadrature / (amplitude * 2.0 * std::f64::consts::PI * frequency)),
                ("conductance".into(), in_phase / amplitude),
            ])
        }
        Measurement::Levels { points } => {
            if plots.len() != points.len() {
                bail!("{} operating points for {} names", plots.len(), points.len());
            }
            let mut figures = Vec::new();
            for (point, plot) in points.iter().zip(plots) {
                for vector in &job.vectors {
                    figures.push((format!("{point}:{vector}"), plot.real(vector)?[0]));
                }
            }
            Ok(figures)
        }
        Measurement::Meas { .. } => {
            let names = job.measurement.meas_names()?;
            let plot = plots.first().ok_or_else(|| anyhow!("no plot for the measurements {}", names.join(", ")))?;
            let mut figures = Vec::new();
            for name in names {
                let values = plot.real(&name)?;
                if values.len() != 1 || !values[0].is_finite() {
                    bail!("{name} is not one finite value: {values:?}");
                }
                figures.push((name, values[0]));
            }
            Ok(figures)
        }
        Measurement::Switching { input_rail, output_rail, first, second, window } => {
            let [plot] = plots else {
                bail!("a switching job needs one transient, not {}", plots.len());
            };
            switching(plot.real("time")?, plot.real("in")?, *input_rail, plot.real("out")?, *output_rail, thresholds, *first, *second, *window)
        }
        Measurement::Pair { inputs, rail, outputs, first, least } => {
            if plots.is_empty() || plots.len() % 2 != 0 {
                bail!("a pair job needs the input rising and falling at each load, not {} transients", plots.len());
            }
            let mut figures = Vec::new();
            for (load, pair) in plots.chunks(2).enumerate() {
                let (rising, falling) = (&pair[0], &pair[1]);
                for (plot, input_edge, other) in [(rising, Edge::Rise, falling), (falling, Edge::Fall, rising)] {
                    let time = plot.real("time")?;
                    let (input, level): (Vec<f64>, f64) = match inputs.as_slice() {
                        [single] => (plot.real(single)?.to_vec(), 0.5 * rail),
                        [true_input, complement] => (plot.real(true_input)?.iter().zip(plot.real(complement)?).map(|(a, a_n)| a - a_n).collect(), 0.0),
                        _ => bail!("a pair job drives one or two inputs, not {}", inputs.len()),
                    };
                    let crossing_time = crossing(time, &input, level, input_edge, *first)?;
                    for (output, positive) in outputs {
                        // each transient starts at the operating point of the state it leaves, and
                        // the other one's start is that of the state it enters
                        let values = plot.real(output)?;
                        let to = *other.real(output)?.first().ok_or_else(|| anyhow!("{output} is empty"))?;
                        let (delay, transition) = own_edge(time, values, crossing_time, values[0], to, thresholds, *first, *least).map_err(|error| anyhow!("{output} at load {load}, input {}: {error}", input_edge.name()))?;
                        let output_edge = if *positive == (input_edge == Edge::Rise) { Edge::Rise } else { Edge::Fall };
                        figures.push((format!("{output}_{load}:cell_{}", output_edge.name()), delay));
                        figures.push((format!("{output}_{load}:{}_transition", output_edge.name()), transition));
                    }
                    let order = if input_edge == Edge::Rise { "first" } else { "second" };
                    if let [(first_output, rises), (second_output, _)] = outputs.as_slice() {
                        let difference: Vec<f64> = plot.real(first_output)?.iter().zip(plot.real(second_output)?).map(|(one, other)| one - other).collect();
                        let edge = if *rises == (input_edge == Edge::Rise) { Edge::Rise } else { Edge::Fall };
                        figures.push((format!("pair_{load}:{order}"), crossing(time, &difference, 0.0, edge, *first)? - crossing_time));
                    }
                    let end = time[time.len() - 1];
                    for name in inputs {
                        // the source's branch current flows into its positive node, so the pin's is its negative
                        let current: Vec<f64> = plot.real(&format!("v{name}#branch"))?.iter().map(|i| -i).collect();
                        figures.push((format!("{name}_{load}:{order}_charge"), edge_charge(time, &current, 0.5 * first, crossing_time, end)?));
                    }
                }
            }
            Ok(figures)
        }
        Measurement::HandCheck => {
            let plot = &plots[0];
            let time = plot.real("time")?;
            let step = plot.real("in")?;
            let out = plot.real("out")?;
            let delay = delay(time, step, 1.0, Edge::Rise, out, 1.0, Edge::Rise, thresholds, 0.0)?;
            let transition = transition(time, out, 1.0, thresholds, Edge::Rise, 0.0)?;
            let current: Vec<f64> = plot.real("vramp#branch")?.iter().map(|i| -i).collect();
            let rise = charge(time, &current, 0.5e-9, 4e-9)? / 1.2;
            let fall = -charge(time, &current, 5.5e-9, 9e-9)? / 1.2;
            Ok(vec![
                ("delay".into(), delay),
                ("transition".into(), transition),
                ("rise_capacitance".into(), rise),
                ("fall_capacitance".into(), fall),
            ])
        }
        Measurement::Threshold { pmos, source, drain, device } => {
            let [plot] = plots else {
                bail!("a threshold job needs one DC sweep, not {}", plots.len());
            };
            // magnitudes: a pMOS gate swings down from its source, and the drain source carries
            // the drain current out of its positive node for an nMOS and into it for a pMOS
            let sign = if *pmos { -1.0 } else { 1.0 };
            let gate: Vec<f64> = plot.real("g")?.iter().map(|v| sign * (v - source)).collect();
            let current: Vec<f64> = plot.real("vd#branch")?.iter().map(|i| -sign * i).collect();
            let (primary, peak) = crate::measure::extrapolated_threshold(&gate, &current, &crate::measure::slope(&gate, &current)?, *drain)?;
            // PSP gives ids, gm and vth of either type as positive magnitudes
            let model = |name: &str| plot.real(&format!("{device}[{name}]"));
            let (second, _) = crate::measure::extrapolated_threshold(&gate, model("ids")?, model("gm")?, *drain)?;
            let model_vth = *model("vth")?.get(peak).ok_or_else(|| anyhow!("{device}[vth] is shorter than the sweep"))?;
            Ok(vec![("primary".into(), primary), ("second".into(), second), ("model_vth".into(), model_vth)])
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::testing::conditions;

    #[test]
    fn enable_edge_must_start_at_the_other_rail() {
        let time: Vec<f64> = (0..=400).map(|step| step as f64 * 0.01e-9).collect();
        let enable: Vec<f64> = time.iter().map(|&t| 1.2 * ((t - 1e-9) / 0.1e-9).clamp(0.0, 1.0)).collect();
        let pad = |start: f64| -> Vec<f64> { time.iter().map(|&t| start + (3.3 - start) * ((t - 1.5e-9) / 1e-9).clamp(0.0, 1.0)).collect() };
        let job = |plot: Plot| {
            let job = Job {
                label: "enable".into(),
                deck: String::new(),
                steps: Vec::new(),
                vectors: Vec::new(),
                measurement: Measurement::Enable { edge: Edge::Rise, first: 1e-9, window: 3e-9 },
            };
            figures(&job, &[plot], &conditions())
        };
        let plot = |start: f64| {
            let mut plot = Plot::default();
            plot.insert("time", time.clone());
            plot.insert("c2p_en", enable.clone());
            plot.insert("pad", pad(start));
            plot
        };
        // Z to 1: 50% of c2p_en at 1.05 ns, 50% of the pad at 2.0 ns
        let figures = job(plot(0.0)).unwrap();
        assert!((figure(&figures, "cell_rise").unwrap() - 0.95e-9).abs() < 1e-13);
        assert!((figure(&figures, "rise_transition").unwrap() - 0.8e-9).abs() < 1e-13);
        // a pad that starts 2% of the rail away is not at the other rail
        assert!(job(plot(0.066)).is_err());
    }

    // the pad ramps 0 to 3.3 V from 1 ns to 1.1 ns and back from 5 ns to 5.1 ns; p2c moves on
    // the 1.2 V rail over 0.4 ns, starting `rise` after the pad's rising edge and `fall` after
    // its falling one, and ends at `end` of the rail
    fn pad_to_core_plot(positive: bool, rise: f64, fall: f64, end: f64) -> Plot {
        let time: Vec<f64> = (0..=1000).map(|step| step as f64 * 0.01e-9).collect();
        let pad = time.iter().map(|&t| 3.3 * (((t - 1e-9) / 0.1e-9).clamp(0.0, 1.0) - ((t - 5e-9) / 0.1e-9).clamp(0.0, 1.0))).collect();
        let p2c = time
            .iter()
            .map(|&t| {
                let up = ((t - 1.05e-9 - rise + 0.2e-9) / 0.4e-9).clamp(0.0, 1.0);
                let down = ((t - 5.05e-9 - fall + 0.2e-9) / 0.4e-9).clamp(0.0, 1.0);
                let level = if t > 8e-9 { end } else { up - down };
                1.2 * if positive { level } else { 1.0 - level }
            })
            .collect();
        let mut plot = Plot::default();
        plot.insert("time", time);
        plot.insert("pad", pad);
        plot.insert("p2c", p2c);
        plot
    }

    fn pad_to_core(plot: Plot, positive: bool) -> Result<Figures> {
        let job = Job {
            label: "pad_to_core".into(),
            deck: String::new(),
            steps: Vec::new(),
            vectors: Vec::new(),
            measurement: Measurement::PadToCore { positive, first: 1e-9, second: 5e-9, window: 4e-9 },
        };
        figures(&job, &[plot], &conditions())
    }

    #[test]
    fn pad_to_core_by_hand_in_both_senses() {
        // following: p2c rises 0.3 ns and falls 0.5 ns after the pad's 50% points
        let following = pad_to_core(pad_to_core_plot(true, 0.3e-9, 0.5e-9, 0.0), true).unwrap();
        assert!((figure(&following, "cell_rise").unwrap() - 0.3e-9).abs() < 1e-13);
        assert!((figure(&following, "cell_fall").unwrap() - 0.5e-9).abs() < 1e-13);
        assert!((figure(&following, "rise_transition").unwrap() - 0.32e-9).abs() < 1e-13);
        assert!((figure(&following, "fall_transition").unwrap() - 0.32e-9).abs() < 1e-13);
        // inverting: the pad's rising edge gives the falling p2c edge, so the names swap
        let inverting = pad_to_core(pad_to_core_plot(false, 0.3e-9, 0.5e-9, 0.0), false).unwrap();
        assert!((figure(&inverting, "cell_fall").unwrap() - 0.3e-9).abs() < 1e-13);
        assert!((figure(&inverting, "cell_rise").unwrap() - 0.5e-9).abs() < 1e-13);
    }

    #[test]
    fn pad_to_core_of_the_wrong_sense_fails() {
        assert!(pad_to_core(pad_to_core_plot(false, 0.3e-9, 0.5e-9, 0.0), true).is_err());
        assert!(pad_to_core(pad_to_core_plot(true, 0.3e-9, 0.5e-9, 0.0), false).is_err());
    }

    #[test]
    fn pad_to_core_just_past_the_settling_limit_fails() {
        // p2c ends 1.1% of its rail away from ground, against the 1% limit
        assert!(pad_to_core(pad_to_core_plot(true, 0.3e-9, 0.5e-9, 0.011), true).is_err());
        assert!(pad_to_core(pad_to_core_plot(true, 0.3e-9, 0.5e-9, 0.009), true).is_ok());
    }

    #[test]
    fn pad_to_core_without_crossing_or_vector_fails() {
        // p2c never leaves ground
        let mut stuck = pad_to_core_plot(true, 0.3e-9, 0.5e-9, 0.0);
        stuck.insert("p2c", vec![0.0; 1001]);
        assert!(pad_to_core(stuck, true).is_err());
        let mut missing = Plot::default();
        missing.insert("time", vec![0.0, 1e-9]);
        missing.insert("pad", vec![0.0, 0.0]);
        assert!(pad_to_core(missing, true).is_err());
    }

    #[test]
    fn levels_name_each_vector_at_each_point() {
        let job = Job {
            label: "logic".into(),
            deck: String::new(),
            steps: Vec::new(),
            vectors: vec!["pad".into(), "p2c".into()],
            measurement: Measurement::Levels { points: vec!["first".into(), "second".into()] },
        };
        let point = |pad: f64, p2c: f64| {
            let mut plot = Plot::default();
            plot.insert("pad", vec![pad]);
            plot.insert("p2c", vec![p2c]);
            plot
        };
        let found = figures(&job, &[point(3.3, 1.2), point(0.0, 0.1)], &conditions()).unwrap();
        assert_eq!(figure(&found, "second:p2c").unwrap(), 0.1);
        assert_eq!(figure(&found, "first:pad").unwrap(), 3.3);
        // one operating point short
        assert!(figures(&job, &[point(3.3, 1.2)], &conditions()).is_err());
    }

    #[test]
    fn meas_results_must_be_one_finite_value_each() {
        let job = Job {
            label: "check".into(),
            deck: String::new(),
            steps: Vec::new(),
            vectors: Vec::new(),
            measurement: Measurement::Meas { commands: vec!["meas tran check_delay TRIG v(pad) VAL=1.65 RISE=1 TARG v(p2c) VAL=0.6 RISE=1".into()] },
        };
        let plot = |values: Vec<f64>| {
            let mut plot = Plot::default();
            plot.insert("check_delay", values);
            plot
        };
        assert_eq!(figure(&figures(&job, &[plot(vec![-3e-10])], &conditions()).unwrap(), "check_delay").unwrap(), -3e-10);
        assert!(figures(&job, &[plot(vec![f64::NAN])], &conditions()).is_err());
        assert!(figures(&job, &[plot(vec![1.0, 2.0])], &conditions()).is_err());
        assert!(figures(&job, &[Plot::default()], &conditions()).is_err());
        assert!(figures(&job, &[], &conditions()).is_err());
        let unnamed = Measurement::Meas { commands: vec!["print v(pad)".into()] };
        assert!(unnamed.meas_names().is_err());
    }

    #[test]
    fn measurement_source_holds_the_code_and_not_its_tests() {
        let source = measurement_source();
        assert!(source.contains("pub fn disable_edge"));
        assert!(source.contains("fn through("));
        assert!(source.contains("Measurement::Meas { .. } =>"));
        assert!(!source.contains("fn disable_end_point_by_hand"));
        assert!(!source.contains("fn measurement_source_holds_the_code_and_not_its_tests"));
    }
}
