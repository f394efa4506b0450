use crate::conditions::{Conditions, Edge, Thresholds};
use crate::session::Plot;
use anyhow::{Result, bail};

fn check_waveform(time: &[f64], values: &[f64]) -> Result<()> {
    if time.len() != values.len() {
        bail!("waveform has {} times and {} values", time.len(), values.len());
    }
    if time.len() < 2 {
        bail!("waveform has fewer than two points");
    }
    if time.iter().chain(values).any(|value| !value.is_finite()) {
        bail!("waveform holds a value that is not finite");
    }
    Ok(())
}

/// First time at or after `after` where the waveform crosses `level` in the direction of `edge`,
/// interpolated linearly between the two samples around it.
pub fn crossing(time: &[f64], values: &[f64], level: f64, edge: Edge, after: f64) -> Result<f64> {
    check_waveform(time, values)?;
    for index in 1..time.len() {
        if time[index] < after {
            continue;
        }
        let (before, now) = (values[index - 1] - level, values[index] - level);
        let crossed = match edge {
            Edge::Rise => before < 0.0 && now >= 0.0,
            Edge::Fall => before > 0.0 && now <= 0.0,
        };
        if crossed {
            let share = before / (before - now);
            let at = time[index - 1] + share * (time[index] - time[index - 1]);
            if at >= after {
                return Ok(at);
            }
        }
    }
    bail!("no {} crossing of {level:.4} V after {after:.4e} s", edge.name())
}

/// 10% to 90% (or the header's thresholds) transition of an output edge that starts after `after`.
pub fn transition(time: &[f64], values: &[f64], rail: f64, thresholds: &Thresholds, edge: Edge, after: f64) -> Result<f64> {
    let (lower, upper) = match edge {
        Edge::Rise => (thresholds.slew_lower_rise * rail, thresholds.slew_upper_rise * rail),
        Edge::Fall => (thresholds.slew_lower_fall * rail, thresholds.slew_upper_fall * rail),
    };
    let (first, second) = match edge {
        Edge::Rise => (lower, upper),
        Edge::Fall => (upper, lower),
    };
    let start = crossing(time, values, first, edge, after)?;
    let end = crossing(time, values, second, edge, start)?;
    Ok((end - start) * thresholds.slew_derate)
}

/// Delay from the input's threshold crossing to the output's, each on its own rail, both the
/// first crossings after `after`. The output may cross first, and the delay is then negative:
/// the pad's input buffer, on the vdd rail, switches below half of iovdd.
#[allow(clippy::too_many_arguments)]
pub fn delay(
    time: &[f64],
    input: &[f64],
    input_rail: f64,
    input_edge: Edge,
    output: &[f64],
    output_rail: f64,
    output_edge: Edge,
    thresholds: &Thresholds,
    after: f64,
) -> Result<f64> {
    let start = crossing(time, input, thresholds.input(input_edge) * input_rail, input_edge, after)?;
    let end = crossing(time, output, thresholds.output(output_edge) * output_rail, output_edge, after)?;
    Ok(end - start)
}

/// Trapezoidal integral of a current over [from, to], with the ends interpolated.
pub fn charge(time: &[f64], current: &[f64], from: f64, to: f64) -> Result<f64> {
    check_waveform(time, current)?;
    if !(from < to) || from < time[0] || to > time[time.len() - 1] {
        bail!("charge window {from:.4e} to {to:.4e} s is not inside the waveform");
    }
    let value_at = |at: f64| -> f64 {
        let index = time.partition_point(|&t| t < at).clamp(1, time.len() - 1);
        let (t0, t1) = (time[index - 1], time[index]);
        if t1 == t0 {
            return current[index];
        }
        current[index - 1] + (current[index] - current[index - 1]) * (at - t0) / (t1 - t0)
    };
    let mut points = vec![(from, value_at(from))];
    points.extend(time.iter().zip(current).filter(|(t, _)| **t > from && **t < to).map(|(t, i)| (*t, *i)));
    points.push((to, value_at(to)));
    Ok(points.windows(2).map(|pair| 0.5 * (pair[0].1 + pair[1].1) * (pair[1].0 - pair[0].0)).sum())
}

/// Value at a time, interpolated.
pub fn value_at(time: &[f64], values: &[f64], at: f64) -> Result<f64> {
    check_waveform(time, values)?;
    if at < time[0] || at > time[time.len() - 1] {
        bail!("time {at:.4e} s is outside the waveform");
    }
    let index = time.partition_point(|&t| t < at).clamp(1, time.len() - 1);
    let (t0, t1) = (time[index - 1], time[index]);
    if t1 == t0 {
        return Ok(values[index]);
    }
    Ok(values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0))
}

/// Fails unless the waveform is within `tolerance` of `target` at time `at`.
pub fn settled(time: &[f64], values: &[f64], target: f64, tolerance: f64, at: f64) -> Result<()> {
    let value = value_at(time, values, at)?;
    if (value - target).abs() > tolerance {
        bail!("not settled at {at:.4e} s: {value:.4} V where {target:.4} V was expected (within {tolerance:.4} V)");
    }
    Ok(())
}

/// Least share of its swing by which an output must have reached its new level at the end of
/// its transient. The pair's common emitter couples each edge into its mirror's gate, whose
/// recovery keeps the level up to 1.7% of the swing short for about 3 ns after the edge
/// (cml_buffer at typ_1p2V_3p3V_25C), which the operating point of the new state leaves out.
pub const END_SHARE: f64 = 0.03;

/// One edge of an output of a current-mode cell, from its level `from` (the operating point of
/// the state it leaves) to `to` (that of the state it enters), after an input crossing at
/// `crossing_time`: the delay to the output's own threshold and its transition, both taken
/// between these two levels. The output must swing by at least `least` volts, start at `from`
/// within 1% of its swing at `after`, and end within END_SHARE of its swing of `to`.
#[allow(clippy::too_many_arguments)]
pub fn own_edge(time: &[f64], output: &[f64], crossing_time: f64, from: f64, to: f64, thresholds: &Thresholds, after: f64, least: f64) -> Result<(f64, f64)> {
    check_waveform(time, output)?;
    let swing = (to - from).abs();
    if !(swing >= least) {
        bail!("the output swings by {:.1} mV between its states, less than {:.1} mV", swing * 1e3, least * 1e3);
    }
    settled(time, output, from, 0.01 * swing, after)?;
    let end = output[output.len() - 1];
    if (end - to).abs() > END_SHARE * swing {
        bail!("the output ends at {end:.4} V, not within {:.0}% of its swing of {to:.4} V", 100.0 * END_SHARE);
    }
    let edge = if to > from { Edge::Rise } else { Edge::Fall };
    let (low, high) = (from.min(to), from.max(to));
    let level = |share: f64| low + share * (high - low);
    let reached = crossing(time, output, level(thresholds.output(edge)), edge, after)?;
    let (first, second) = match edge {
        Edge::Rise => (thresholds.slew_lower_rise, thresholds.slew_upper_rise),
        Edge::Fall => (thresholds.slew_upper_fall, thresholds.slew_lower_fall),
    };
    let start = crossing(time, output, level(first), edge, after)?;
    let stop = crossing(time, output, level(second), edge, start)?;
    Ok((reached - crossing_time, (stop - start) * thresholds.slew_derate))
}

/// Charge that a source delivers over a window across one input edge, less its static current
/// before and after the edge's crossing time, so that a base current is not counted as charge.
pub fn edge_charge(time: &[f64], current: &[f64], from: f64, crossing_time: f64, to: f64) -> Result<f64> {
    if !(from < crossing_time && crossing_time < to) {
        bail!("the crossing at {crossing_time:.4e} s lies outside the charge window {from:.4e} to {to:.4e} s");
    }
    let total = charge(time, current, from, to)?;
    let static_before = value_at(time, current, from)?;
    let static_after = value_at(time, current, to)?;
    Ok(total - static_before * (crossing_time - from) - static_after * (to - crossing_time))
}

/// Delays of an output that follows its input through a rising edge at `first` and a falling
/// one at `second`, each counted only if the output crosses its threshold within `window` of the
/// input's. A missed crossing is a figure (switched 0), not an error, because a level shifter
/// that stops switching under ageing is a finding about the pad. The output must start at its
/// low rail, or the run says nothing.
#[allow(clippy::too_many_arguments)]
pub fn switching(time: &[f64], input: &[f64], input_rail: f64, output: &[f64], output_rail: f64, thresholds: &Thresholds, first: f64, second: f64, window: f64) -> Result<Vec<(String, f64)>> {
    check_waveform(time, output)?;
    settled(time, output, 0.0, 0.1 * output_rail, first)?;
    let mut figures = Vec::new();
    for (edge, after) in [(Edge::Rise, first), (Edge::Fall, second)] {
        let start = crossing(time, input, thresholds.input(edge) * input_rail, edge, after)?;
        let end = crossing(time, output, thresholds.output(edge) * output_rail, edge, after).ok().filter(|end| *end <= start + window);
        figures.push((format!("{}_switched", edge.name()), if end.is_some() { 1.0 } else { 0.0 }));
        if let Some(end) = end {
            figures.push((format!("{}_delay", edge.name()), end - start));
        } else {
            // the falling edge of an output that never rose says nothing more
            break;
        }
    }
    Ok(figures)
}

/// Delay from c2p_en at its input threshold until the driver's current has fallen to 10% of the
/// value it held before the edge, and that current's fall time from 90% to 10% of it.
pub fn disable_edge(plot: &Plot, conditions: &Conditions, first: f64, window: f64) -> Result<(f64, f64)> {
    let time = plot.real("time")?;
    let enable = plot.real("c2p_en")?;
    let current: Vec<f64> = plot.real("vsense#branch")?.iter().map(|i| i.abs()).collect();
    let held = value_at(time, &current, first - 0.1e-9)?;
    if !(held > 0.0) {
        bail!("the driver carries no current before the disable edge");
    }
    let start = crossing(time, enable, conditions.thresholds.input(Edge::Fall) * conditions.vdd, Edge::Fall, first)?;
    let upper = crossing(time, &current, DISABLE_UPPER * held, Edge::Fall, first)?;
    let end = crossing(time, &current, DISABLE_END * held, Edge::Fall, first)?;
    let residue = value_at(time, &current, first + 0.99 * window)?;
    if residue > DISABLE_END * held {
        bail!("the driver still carries {:.1}% of its held current at the end of the window", 100.0 * residue / held);
    }
    Ok((end - start, end - upper))
}

/// End point of a disable edge and the start of its current fall time, as shares of the held current.
pub const DISABLE_END: f64 = 0.1;
pub const DISABLE_UPPER: f64 = 0.9;

/// Pull current of a disable edge, as a share of the pad's rated drive (its drive_current).
pub const DISABLE_PULL_SHARE: f64 = 0.25;

/// In-phase and quadrature parts of a waveform against a sine of `frequency` that starts at time 0,
/// (2/T) times the integrals of the waveform times sin(wt) and times cos(wt) from `start` to `stop`.
/// The window must hold a whole number of periods, so that a steady offset drops out.
pub fn lock_in(time: &[f64], values: &[f64], frequency: f64, start: f64, stop: f64) -> Result<(f64, f64)> {
    check_waveform(time, values)?;
    if !(frequency > 0.0) || !(start < stop) || start < time[0] || stop > time[time.len() - 1] {
        bail!("lock-in window {start:.4e} to {stop:.4e} s at {frequency:.4e} Hz is not inside the waveform");
    }
    let periods = (stop - start) * frequency;
    if periods < 1.0 - 1e-9 || (periods - periods.round()).abs() > 1e-6 {
        bail!("lock-in window holds {periods:.6} periods, not a whole number");
    }
    let omega = 2.0 * std::f64::consts::PI * frequency;
    let mut points = vec![(start, value_at(time, values, start)?)];
    points.extend(time.iter().zip(values).filter(|(t, _)| **t > start && **t < stop).map(|(t, v)| (*t, *v)));
    points.push((stop, value_at(time, values, stop)?));
    let (mut in_phase, mut quadrature) = (0.0, 0.0);
    for pair in points.windows(2) {
        let ((t0, v0), (t1, v1)) = (pair[0], pair[1]);
        in_phase += 0.5 * (v0 * (omega * t0).sin() + v1 * (omega * t1).sin()) * (t1 - t0);
        quadrature += 0.5 * (v0 * (omega * t0).cos() + v1 * (omega * t1).cos()) * (t1 - t0);
    }
    let scale = 2.0 / (stop - start);
    Ok((scale * in_phase, scale * quadrature))
}

// THRESHOLD VOLTAGE

fn check_sweep(gate: &[f64], values: &[f64], what: &str) -> Result<()> {
    if gate.len() != values.len() {
        bail!("sweep has {} gate points and {} {what} values", gate.len(), values.len());
    }
    if gate.len() < 3 {
        bail!("sweep has {} points, fewer than three", gate.len());
    }
    if gate.iter().chain(values).any(|value| !value.is_finite()) {
        bail!("sweep holds a gate or {what} value that is not finite");
    }
    if let Some(pair) = gate.windows(2).find(|pair| pair[1] <= pair[0]) {
        bail!("gate does not rise through the sweep: {} V is followed by {} V", pair[0], pair[1]);
    }
    Ok(())
}

/// dy/dx at every point of a sweep, by central differences inside and one-sided at both ends.
pub fn slope(x: &[f64], y: &[f64]) -> Result<Vec<f64>> {
    check_sweep(x, y, "current")?;
    let last = x.len() - 1;
    Ok((0..=last)
        .map(|index| {
            let (before, after) = (index.saturating_sub(1), (index + 1).min(last));
            (y[after] - y[before]) / (x[after] - x[before])
        })
        .collect())
}

/// Index of the largest value, the first of equal ones.
pub fn largest(values: &[f64]) -> Result<usize> {
    if values.is_empty() {
        bail!("no values to pick the largest from");
    }
    if values.iter().any(|value| !value.is_finite()) {
        bail!("a value is not finite, so none is the largest");
    }
    let mut best = 0;
    for (index, value) in values.iter().enumerate() {
        if *value > values[best] {
            best = index;
        }
    }
    Ok(best)
}

/// Threshold by linear extrapolation of a drain current swept over the gate at a small drain
/// voltage `drain`: the tangent at the largest transconductance meets zero current at
/// Vth + drain/2. Gate, current and transconductance are magnitudes, the gate rising. Returns
/// the threshold and the index of the largest transconductance.
pub fn extrapolated_threshold(gate: &[f64], current: &[f64], transconductance: &[f64], drain: f64) -> Result<(f64, usize)> {
    check_sweep(gate, current, "current")?;
    check_sweep(gate, transconductance, "transconductance")?;
    if !(drain > 0.0 && drain.is_finite()) {
        bail!("drain voltage {drain} V is not above zero");
    }
    let peak = largest(transconductance)?;
    if transconductance[peak] <= 0.0 {
        bail!("the device never conducts: the transconductance is nowhere above zero");
    }
    // a peak at either end is the sweep's edge, not the device's largest transconductance
    if peak == 0 || peak == gate.len() - 1 {
        bail!("the largest transconductance lies at the end of the sweep ({} V), so its peak was not reached", gate[peak]);
    }
    let intercept = gate[peak] - current[peak] / transconductance[peak];
    if intercept < gate[0] || intercept > gate[peak] {
        bail!("the tangent at {} V meets zero current at {intercept} V, outside the sweep below the peak", gate[peak]);
    }
    Ok((intercept - drain / 2.0, peak))
}

#[cfg(test)]
mod tests {
    // a pin with 30 mS in parallel with 200 fF, driven by 10 mV at 1 GHz, with a 1 mA offset and
    // a decaying start-up current that the settle time must leave out
    fn admittance_waveform(step: f64) -> (Vec<f64>, Vec<f64>) {
        let (frequency, amplitude) = (1e9, 0.01);
        let omega = 2.0 * std::f64::consts::PI * frequency;
        let time: Vec<f64> = (0..=(7e-9 / step).round() as usize).map(|index| index as f64 * step).collect();
        let current = time
            .iter()
            .map(|&t| 1e-3 + 0.03 * amplitude * (omega * t).sin() + 200e-15 * amplitude * omega * (omega * t).cos() + 1e-4 * (-t / 0.2e-9).exp())
            .collect();
        (time, current)
    }

    #[test]
    fn lock_in_splits_conductance_from_capacitance() {
        let (time, current) = admittance_waveform(1e-12);
        let (in_phase, quadrature) = lock_in(&time, &current, 1e9, 3e-9, 7e-9).unwrap();
        let omega = 2.0 * std::f64::consts::PI * 1e9;
        assert!((in_phase / 0.01 - 0.03).abs() < 1e-6, "{in_phase}");
        // 200 fF within 0.5 fF, where a swapped sin and cos would give about 4.8 pF
        assert!((quadrature / (0.01 * omega) - 200e-15).abs() < 0.5e-15, "{quadrature}");
    }

    #[test]
    fn lock_in_needs_whole_periods_inside_the_waveform() {
        let (time, current) = admittance_waveform(1e-12);
        assert!(lock_in(&time, &current, 1e9, 3e-9, 6.5e-9).is_err());
        assert!(lock_in(&time, &current, 1e9, 3e-9, 8e-9).is_err());
        assert!(lock_in(&time, &current, 1e9, 3e-9, 3e-9).is_err());
        assert!(lock_in(&time[..1], &current[..1], 1e9, 0.0, 1e-9).is_err());
        let mut garbled = current.clone();
        garbled[100] = f64::NAN;
        assert!(lock_in(&time, &garbled, 1e9, 3e-9, 7e-9).is_err());
    }

    use super::*;

    use crate::testing::thresholds;

    // ramp 0 -> 1 V from 1 ns to 2 ns, back to 0 from 5 ns to 7 ns
    fn ramp() -> (Vec<f64>, Vec<f64>) {
        let time: Vec<f64> = (0..=100).map(|step| step as f64 * 0.1e-9).collect();
        let values = time
            .iter()
            .map(|&t| {
                let ns = t * 1e9;
                if ns < 1.0 {
                    0.0
                } else if ns < 2.0 {
                    ns - 1.0
                } else if ns < 5.0 {
                    1.0
                } else if ns < 7.0 {
                    1.0 - (ns - 5.0) / 2.0
                } else {
                    0.0
                }
            })
            .collect();
        (time, values)
    }

    #[test]
    fn crossing_interpolates_both_edges() {
        let (time, values) = ramp();
        let rise = crossing(&time, &values, 0.25, Edge::Rise, 0.0).unwrap();
        assert!((rise - 1.25e-9).abs() < 1e-15);
        let fall = crossing(&time, &values, 0.25, Edge::Fall, 0.0).unwrap();
        assert!((fall - 6.5e-9).abs() < 1e-15);
    }

    #[test]
    fn crossing_respects_start_time() {
        let (time, values) = ramp();
        assert!(crossing(&time, &values, 0.5, Edge::Rise, 1.6e-9).is_err());
        let fall = crossing(&time, &values, 0.5, Edge::Fall, 1.6e-9).unwrap();
        assert!((fall - 6.0e-9).abs() < 1e-15);
    }

    #[test]
    fn missing_crossing_fails() {
        let (time, values) = ramp();
        // just above the top of the waveform
        assert!(crossing(&time, &values, 1.0001, Edge::Rise, 0.0).is_err());
        assert!(crossing(&time, &values, 0.9999, Edge::Rise, 0.0).is_ok());
    }

    #[test]
    fn garbled_waveforms_fail() {
        assert!(crossing(&[0.0, 1.0], &[0.0], 0.5, Edge::Rise, 0.0).is_err());
        assert!(crossing(&[0.0], &[0.0], 0.5, Edge::Rise, 0.0).is_err());
        assert!(crossing(&[0.0, 1.0], &[0.0, f64::NAN], 0.5, Edge::Rise, 0.0).is_err());
        assert!(charge(&[], &[], 0.0, 1.0).is_err());
    }

    #[test]
    fn transition_of_a_ramp_is_80_percent_of_it() {
        let (time, values) = ramp();
        let rise = transition(&time, &values, 1.0, &thresholds(), Edge::Rise, 0.0).unwrap();
        assert!((rise - 0.8e-9).abs() < 1e-15);
        let fall = transition(&time, &values, 1.0, &thresholds(), Edge::Fall, 0.0).unwrap();
        assert!((fall - 1.6e-9).abs() < 1e-15);
    }

    #[test]
    fn delay_uses_each_rail() {
        let (time, input) = ramp();
        // output on a 3.3 V rail, 0.5 ns later
        let output: Vec<f64> = time
            .iter()
            .map(|&t| 3.3 * value_at(&time, &input, (t - 0.5e-9).max(0.0)).unwrap())
            .collect();
        let rise = delay(&time, &input, 1.0, Edge::Rise, &output, 3.3, Edge::Rise, &thresholds(), 0.0).unwrap();
        assert!((rise - 0.5e-9).abs() < 1e-13);
        // an inverted sense would look for a falling output after the rising input: 6.5 ns away
        let wrong = delay(&time, &input, 1.0, Edge::Rise, &output, 3.3, Edge::Fall, &thresholds(), 0.0).unwrap();
        assert!(wrong > 4e-9);
    }

    #[test]
    fn output_ahead_of_the_input_gives_a_negative_delay() {
        let (time, input) = ramp();
        // the output reaches its 50% point when the 1 V input is at 0.2 V, 0.3 ns before the input's
        let output: Vec<f64> = input.iter().map(|value| 1.2 * (2.5 * (value - 0.2) + 0.5).clamp(0.0, 1.0)).collect();
        let early = delay(&time, &input, 1.0, Edge::Rise, &output, 1.2, Edge::Rise, &thresholds(), 0.0).unwrap();
        assert!((early + 0.3e-9).abs() < 1e-13, "{early}");
    }

    #[test]
    fn charge_of_a_constant_current() {
        let time: Vec<f64> = (0..=10).map(|step| step as f64 * 1e-9).collect();
        let current = vec![2e-3; time.len()];
        let total = charge(&time, &current, 1.5e-9, 3.5e-9).unwrap();
        assert!((total - 4e-12).abs() < 1e-20);
        assert!(charge(&time, &current, 3.5e-9, 1.5e-9).is_err());
        assert!(charge(&time, &current, 0.0, 10.1e-9).is_err());
    }

    #[test]
    fn settled_just_inside_and_past_tolerance() {
        let (time, values) = ramp();
        assert!(settled(&time, &values, 1.0, 0.01, 3e-9).is_ok());
        assert!(settled(&time, &values, 1.011, 0.01, 3e-9).is_err());
        assert!(settled(&time, &values, 0.989, 0.01, 3e-9).is_err());
    }
}

#[cfg(test)]
mod disable_tests {
    use super::*;
    use crate::session::Plot;

    use crate::testing::conditions;

    // c2p_en falls from 1 ns to 1.1 ns; the driver's current holds `held` until 1.2 ns and falls
    // linearly to `floor` at 2.2 ns, then stays
    fn disable_plot(held: f64, floor: f64) -> Plot {
        let time: Vec<f64> = (0..=400).map(|step| step as f64 * 0.01e-9).collect();
        let enable = time.iter().map(|&t| 1.2 * (1.0 - ((t - 1e-9) / 0.1e-9).clamp(0.0, 1.0))).collect();
        let current = time
            .iter()
            .map(|&t| {
                let share = ((t - 1.2e-9) / 1e-9).clamp(0.0, 1.0);
                held + (floor - held) * share
            })
            .collect();
        let mut plot = Plot::default();
        plot.insert("time", time);
        plot.insert("c2p_en", enable);
        plot.insert("vsense#branch", current);
        plot
    }

    #[test]
    fn disable_end_point_by_hand() {
        // 50% of c2p_en at 1.05 ns, 90% of 4 mA at 1.3 ns, 10% at 2.1 ns
        let (delay, transition) = disable_edge(&disable_plot(4e-3, 0.0), &conditions(), 1e-9, 3e-9).unwrap();
        assert!((delay - 1.05e-9).abs() < 1e-13, "{delay}");
        assert!((transition - 0.8e-9).abs() < 1e-13, "{transition}");
    }

    #[test]
    fn disable_sinking_current_counts_the_same() {
        let (delay, transition) = disable_edge(&disable_plot(-4e-3, 0.0), &conditions(), 1e-9, 3e-9).unwrap();
        assert!((delay - 1.05e-9).abs() < 1e-13 && (transition - 0.8e-9).abs() < 1e-13);
    }

    #[test]
    fn disable_current_just_above_the_end_point_fails() {
        // the current stops at 10.5% of its held value, so it never reaches the end point
        assert!(disable_edge(&disable_plot(4e-3, 0.105 * 4e-3), &conditions(), 1e-9, 3e-9).is_err());
        assert!(disable_edge(&disable_plot(4e-3, 0.095 * 4e-3), &conditions(), 1e-9, 3e-9).is_ok());
    }

    #[test]
    fn disable_without_held_current_or_vectors_fails() {
        assert!(disable_edge(&disable_plot(0.0, 0.0), &conditions(), 1e-9, 3e-9).is_err());
        let mut plot = disable_plot(4e-3, 0.0);
        plot.insert("vsense#branch", vec![4e-3; 3]);
        assert!(disable_edge(&plot, &conditions(), 1e-9, 3e-9).is_err());
        assert!(disable_edge(&Plot::default(), &conditions(), 1e-9, 3e-9).is_err());
    }
}

#[cfg(test)]
mod threshold_tests {
    use super::*;

    // gate from 0 to 1.2 V in 5 mV steps, as the nMOS deck sweeps it at vdd 1.2 V
    fn gate() -> Vec<f64> {
        (0..=240).map(|index| index as f64 * 0.005).collect()
    }

    fn primary(gate: &[f64], current: &[f64]) -> Result<(f64, usize)> {
        extrapolated_threshold(gate, current, &slope(gate, current)?, 0.05)
    }

    // a current step of height 2·height·width whose transconductance peaks at `at` with `height`,
    // where the current is height·width, so the tangent there meets zero at at - width
    fn step(gate: &[f64], height: f64, at: f64, width: f64) -> Vec<f64> {
        gate.iter().map(|v| height * width * (1.0 + ((v - at) / width).tanh())).collect()
    }

    #[test]
    fn square_law_in_the_linear_region() {
        // Id = beta·((Vgs - Vt)·Vds - Vds²/2) from Vgs = Vt + Vds/2 on, with the mobility falling
        // above 0.9 V. The straight part meets zero current at Vt + Vds/2, so its tangent gives Vt.
        let (beta, threshold, drain) = (4e-3, 0.4513, 0.05);
        let gate = gate();
        let current: Vec<f64> = gate
            .iter()
            .map(|&v| {
                let linear = (beta * ((v - threshold) * drain - drain * drain / 2.0)).max(0.0);
                if v > 0.9 { linear / (1.0 + 0.5 * (v - 0.9)) } else { linear }
            })
            .collect();
        let (found, peak) = primary(&gate, &current).unwrap();
        assert!((found - threshold).abs() < 1e-3, "{found}");
        assert!(gate[peak] > threshold + drain / 2.0 && gate[peak] <= 0.9, "{}", gate[peak]);
    }

    #[test]
    fn tangent_at_a_rounded_peak() {
        // peak at 0.6 V with the current at 0.125 V times the transconductance: 0.6 - 0.125 - 0.025
        let gate = gate();
        let current = step(&gate, 1e-3, 0.6, 0.125);
        let (found, peak) = primary(&gate, &current).unwrap();
        assert_eq!(peak, 120);
        assert!((found - 0.45).abs() < 1e-3, "{found}");
        // the same curve with the model's own transconductance
        let exact: Vec<f64> = gate.iter().map(|v| 1e-3 / ((v - 0.6) / 0.125).cosh().powi(2)).collect();
        let (second, _) = extrapolated_threshold(&gate, &current, &exact, 0.05).unwrap();
        assert!((second - 0.45).abs() < 1e-9, "{second}");
    }

    #[test]
    fn the_larger_of_two_peaks_in_either_order() {
        let gate = gate();
        let add = |first: Vec<f64>, second: Vec<f64>| -> Vec<f64> { first.iter().zip(&second).map(|(a, b)| a + b).collect() };
        // larger first: tangent at 0.4 V through 2e-3 · 0.05
        let current = add(step(&gate, 2e-3, 0.4, 0.05), step(&gate, 1e-3, 0.8, 0.05));
        let (found, peak) = primary(&gate, &current).unwrap();
        assert!((gate[peak] - 0.4).abs() < 1e-9 && (found - 0.325).abs() < 1e-3, "{} {found}", gate[peak]);
        // larger second: tangent at 0.8 V through 2 · 1e-3 · 0.05 + 2e-3 · 0.05
        let current = add(step(&gate, 1e-3, 0.4, 0.05), step(&gate, 2e-3, 0.8, 0.05));
        let (found, peak) = primary(&gate, &current).unwrap();
        assert!((gate[peak] - 0.8).abs() < 1e-9 && (found - 0.675).abs() < 1e-3, "{} {found}", gate[peak]);

        assert_eq!(largest(&[1.0, 3.5, 2.0, 3.0, 0.0]).unwrap(), 1);
        assert_eq!(largest(&[1.0, 3.0, 2.0, 3.5, 0.0]).unwrap(), 3);
        assert_eq!(largest(&[1.0, 3.0, 3.0]).unwrap(), 1);
    }

    #[test]
    fn largest_transconductance_at_the_last_point_fails() {
        // saturation square law, whose transconductance rises to the end of the sweep
        let gate = gate();
        let current: Vec<f64> = gate.iter().map(|v| 1e-3 * (v - 0.4f64).max(0.0).powi(2)).collect();
        let error = primary(&gate, &current).unwrap_err().to_string();
        assert!(error.contains("end of the sweep (1.2 V)"), "{error}");
        // the same at the first point: a falling current
        let falling: Vec<f64> = current.iter().rev().copied().collect();
        assert!(primary(&gate, &falling).is_err());
    }

    #[test]
    fn a_device_that_never_conducts_fails() {
        let gate = gate();
        let error = primary(&gate, &vec![0.0; gate.len()]).unwrap_err().to_string();
        assert!(error.contains("never conducts"), "{error}");
        assert!(primary(&gate, &vec![1e-12; gate.len()]).is_err());
        // a current of the wrong sign, as from a drain source read the wrong way round
        let reversed: Vec<f64> = step(&gate, 1e-3, 0.6, 0.125).iter().map(|i| -i).collect();
        assert!(primary(&gate, &reversed).is_err());
    }

    #[test]
    fn empty_garbled_and_falling_sweeps_fail() {
        let gate = gate();
        let current = step(&gate, 1e-3, 0.6, 0.125);
        assert!(primary(&[], &[]).is_err());
        assert!(largest(&[]).is_err());
        assert!(largest(&[1.0, f64::NAN, 2.0]).is_err());
        let mut garbled = current.clone();
        garbled[100] = f64::NAN;
        assert!(primary(&gate, &garbled).is_err());
        let mut transconductance = slope(&gate, &current).unwrap();
        transconductance[10] = f64::NAN;
        assert!(extrapolated_threshold(&gate, &current, &transconductance, 0.05).is_err());
        assert!(primary(&gate, &current[..100]).is_err());
        let falling: Vec<f64> = gate.iter().map(|v| 1.2 - v).collect();
        assert!(primary(&falling, &current).unwrap_err().to_string().contains("does not rise"));
        assert!(extrapolated_threshold(&gate, &current, &slope(&gate, &current).unwrap(), 0.0).is_err());
    }
}

#[cfg(test)]
mod switching_tests {
    use super::*;
    use crate::testing::thresholds;

    // the input ramps 0 to 1.08 V at 1 ns and back at 21 ns over 0.1 ns; the output follows on
    // the 3 V rail over 0.2 ns, `rise` after the input's 50% and `fall` after its falling 50%
    fn waveforms(rise: f64, fall: f64) -> (Vec<f64>, Vec<f64>, Vec<f64>) {
        let time: Vec<f64> = (0..=4000).map(|step| step as f64 * 0.01e-9).collect();
        let ramp = |start: f64, t: f64| ((t - start) / 0.1e-9).clamp(0.0, 1.0);
        let input = time.iter().map(|&t| 1.08 * (ramp(1e-9, t) - ramp(21e-9, t))).collect();
        let edge = |middle: f64, t: f64| ((t - middle) / 0.2e-9 + 0.5).clamp(0.0, 1.0);
        let output = time.iter().map(|&t| 3.0 * (edge(1.05e-9 + rise, t) - edge(21.05e-9 + fall, t))).collect();
        (time, input, output)
    }

    fn run(rise: f64, fall: f64, window: f64) -> Result<Vec<(String, f64)>> {
        let (time, input, output) = waveforms(rise, fall);
        switching(&time, &input, 1.08, &output, 3.0, &thresholds(), 1e-9, 21e-9, window)
    }

    #[test]
    fn delays_by_hand_and_the_window_just_past_them() {
        let figures = run(1.39e-9, 2.5e-9, 5e-9).unwrap();
        let value = |name: &str| figures.iter().find(|(key, _)| key == name).map(|(_, value)| *value).unwrap();
        assert!((value("rise_delay") - 1.39e-9).abs() < 1e-13, "{figures:?}");
        assert!((value("fall_delay") - 2.5e-9).abs() < 1e-13, "{figures:?}");
        assert_eq!((value("rise_switched"), value("fall_switched")), (1.0, 1.0));
        // a window just short of the falling delay misses that edge only, and one just short
        // of the rising delay misses both
        let short = run(1.39e-9, 2.5e-9, 2.49e-9).unwrap();
        assert!(short.contains(&("fall_switched".to_string(), 0.0)) && short.contains(&("rise_switched".to_string(), 1.0)));
        let shorter = run(2.5e-9, 1.39e-9, 2.49e-9).unwrap();
        assert_eq!(shorter, vec![("rise_switched".to_string(), 0.0)]);
    }

    #[test]
    fn an_output_that_does_not_start_low_or_a_garbled_run_fails() {
        let (time, input, output) = waveforms(1e-9, 1e-9);
        let high: Vec<f64> = output.iter().map(|value| value + 1.0).collect();
        assert!(switching(&time, &input, 1.08, &high, 3.0, &thresholds(), 1e-9, 21e-9, 5e-9).is_err());
        assert!(switching(&time, &input[..10], 1.08, &output, 3.0, &thresholds(), 1e-9, 21e-9, 5e-9).is_err());
        let mut broken = output.clone();
        broken[5] = f64::NAN;
        assert!(switching(&time, &input, 1.08, &broken, 3.0, &thresholds(), 1e-9, 21e-9, 5e-9).is_err());
    }

    /// A CML leg from `from` to `to`, a straight ramp of `ramp` starting at `start`, sampled every
    /// 0.1 ps over 2 ns.
    fn leg(from: f64, to: f64, start: f64, ramp: f64) -> (Vec<f64>, Vec<f64>) {
        let time: Vec<f64> = (0..=20000).map(|index| index as f64 * 0.1e-12).collect();
        let values = time.iter().map(|&t| from + (to - from) * ((t - start) / ramp).clamp(0.0, 1.0)).collect();
        (time, values)
    }

    #[test]
    fn own_edge_gives_the_delay_and_transition_of_a_known_leg() {
        // a 300 mV leg whose edge starts 10 ps after the input's crossing and takes 50 ps, so it
        // crosses its middle 35 ps after the crossing and spends 40 ps between 10% and 90%
        let (time, z) = leg(0.9, 1.2, 0.11e-9, 50e-12);
        let (delay, transition) = own_edge(&time, &z, 0.1e-9, 0.9, 1.2, &thresholds(), 0.05e-9, 0.05).unwrap();
        assert!((delay - 35e-12).abs() < 0.01e-12 && (transition - 40e-12).abs() < 0.01e-12, "{delay} {transition}");
        // the complement falls, and a slower edge gives its own figures
        let (time, z_n) = leg(1.2, 0.9, 0.11e-9, 100e-12);
        let (delay, transition) = own_edge(&time, &z_n, 0.1e-9, 1.2, 0.9, &thresholds(), 0.05e-9, 0.05).unwrap();
        assert!((delay - 60e-12).abs() < 0.01e-12 && (transition - 80e-12).abs() < 0.01e-12, "{delay} {transition}");
        // the thresholds follow the given levels, not the waveform's ends: a level 8.9 mV higher
        // moves the middle by 0.74 ps on a 300 mV, 50 ps edge
        let (time, z) = leg(0.9, 1.2, 0.11e-9, 50e-12);
        let (delay, _) = own_edge(&time, &z, 0.1e-9, 0.9, 1.2 + 0.0089, &thresholds(), 0.05e-9, 0.05).unwrap();
        assert!((delay - 35.74e-12).abs() < 0.01e-12, "{delay}");
    }

    #[test]
    fn own_edge_refuses_a_leg_against_its_levels_unsettled_or_too_small() {
        let (time, z) = leg(0.9, 1.2, 0.11e-9, 50e-12);
        let run = |values: &[f64], from: f64, to: f64, least: f64| own_edge(&time, values, 0.1e-9, from, to, &thresholds(), 0.05e-9, least);
        // the levels of the other sense
        assert!(run(&z, 1.2, 0.9, 0.05).is_err());
        // 300 mV just past and just inside the least swing
        assert!(run(&z, 0.9, 1.2, 0.3001).is_err());
        assert!(run(&z, 0.9, 1.2, 0.2999).is_ok());
        // an end 3% of the swing short of the new level, just past and just inside
        assert!(run(&z, 0.9, 1.2 + 0.00929, 0.05).is_err());
        assert!(run(&z, 0.9, 1.2 + 0.00927, 0.05).is_ok());
        // a start 1% of the swing off the old level, just past and just inside
        assert!(run(&z, 0.9 - 0.00304, 1.2, 0.05).is_err());
        assert!(run(&z, 0.9 - 0.00302, 1.2, 0.05).is_ok());
        let mut broken = z.clone();
        broken[100] = f64::NAN;
        assert!(run(&broken, 0.9, 1.2, 0.05).is_err());
        // an edge that never reaches its 90% level within the window
        let (time, slow) = leg(0.9, 1.2, 0.11e-9, 5e-9);
        assert!(own_edge(&time, &slow, 0.1e-9, 0.9, 1.2, &thresholds(), 0.05e-9, 0.05).is_err());
    }

    #[test]
    fn edge_charge_leaves_the_static_current_out() {
        // 1 uA before the edge and 3 uA after it, with a 10 fC triangle of 0.2 ns at the crossing
        let time: Vec<f64> = (0..=20000).map(|index| index as f64 * 0.1e-12).collect();
        let current: Vec<f64> = time
            .iter()
            .map(|&t| {
                let base = if t < 1e-9 { 1e-6 } else { 3e-6 };
                let triangle = (1.0 - ((t - 1e-9) / 0.1e-9).abs()).max(0.0) * 100e-6;
                base + triangle
            })
            .collect();
        let charge = edge_charge(&time, &current, 0.2e-9, 1e-9, 1.9e-9).unwrap();
        assert!((charge - 10e-15).abs() < 0.01e-15, "{charge}");
        // a crossing outside the window is refused
        assert!(edge_charge(&time, &current, 0.2e-9, 1.95e-9, 1.9e-9).is_err());
        assert!(edge_charge(&time, &current, 0.2e-9, 1e-9, 3e-9).is_err());
    }
}
