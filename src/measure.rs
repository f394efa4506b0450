use anyhow::{Result, bail};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    pub fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
}

/// The header's thresholds as fractions of a rail.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    pub slew_derate: f64,
}

impl Thresholds {
    pub fn from_header(header: &crate::liberty::Header) -> Thresholds {
        Thresholds {
            input_rise: header.input_threshold_pct_rise / 100.0,
            input_fall: header.input_threshold_pct_fall / 100.0,
            output_rise: header.output_threshold_pct_rise / 100.0,
            output_fall: header.output_threshold_pct_fall / 100.0,
            slew_lower_rise: header.slew_lower_threshold_pct_rise / 100.0,
            slew_upper_rise: header.slew_upper_threshold_pct_rise / 100.0,
            slew_lower_fall: header.slew_lower_threshold_pct_fall / 100.0,
            slew_upper_fall: header.slew_upper_threshold_pct_fall / 100.0,
            slew_derate: header.slew_derate_from_library,
        }
    }

    pub fn input(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.input_rise,
            Edge::Fall => self.input_fall,
        }
    }

    pub fn output(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.output_rise,
            Edge::Fall => self.output_fall,
        }
    }

    /// Share of the full swing that the slew thresholds span (0.8 for 10% to 90%).
    pub fn slew_span(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.slew_upper_rise - self.slew_lower_rise,
            Edge::Fall => self.slew_upper_fall - self.slew_lower_fall,
        }
    }
}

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

/// Delay from the input's threshold crossing to the output's, each on its own rail.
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
    let end = crossing(time, output, thresholds.output(output_edge) * output_rail, output_edge, start)?;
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

#[cfg(test)]
mod tests {
    use super::*;

    fn thresholds() -> Thresholds {
        Thresholds {
            input_rise: 0.5,
            input_fall: 0.5,
            output_rise: 0.5,
            output_fall: 0.5,
            slew_lower_rise: 0.1,
            slew_upper_rise: 0.9,
            slew_lower_fall: 0.1,
            slew_upper_fall: 0.9,
            slew_derate: 1.0,
        }
    }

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
