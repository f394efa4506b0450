use crate::liberty::Header;
use crate::liberty::read::KitLibrary;
use anyhow::Result;

/// Electrical conditions of one corner, all from the kit Liberty header.
#[derive(Clone, Debug)]
pub struct Conditions {
    pub corner: String,
    pub mos: String,
    pub res: String,
    pub vdd: f64,
    pub iovdd: f64,
    pub temperature: f64,
    pub thresholds: Thresholds,
    /// one time step for every arc, as the time-step study sets it; None gives each arc class its own
    pub time_step: Option<TimeStep>,
}

/// The temperatures over which the kit gives its corners (C). A unit outside them is extrapolated.
pub const KIT_TEMPERATURES: (f64, f64) = (-40.0, 125.0);

pub fn extrapolated(temperature: f64) -> bool {
    temperature < KIT_TEMPERATURES.0 || temperature > KIT_TEMPERATURES.1
}

/// The flag that a Liberty comment and a report carry for an extrapolated unit.
pub fn extrapolation_flag(temperature: f64) -> Option<String> {
    extrapolated(temperature).then(|| {
        format!(
            "EXTRAPOLATED: {temperature} C lies outside the {} to {} C of the kit's corners, so every table is extrapolated in temperature.",
            KIT_TEMPERATURES.0, KIT_TEMPERATURES.1
        )
    })
}

/// A kit corner's name with another temperature in place of its own (`typ_1p2V_3p3V_150C`).
pub fn corner_at(corner: &str, temperature: f64) -> String {
    let base = corner.rsplit_once('_').map_or(corner, |(base, _)| base);
    let number = format!("{}", temperature.abs()).replace('.', "p");
    format!("{base}_{}{number}C", if temperature < 0.0 { "m" } else { "" })
}

/// The largest time step of a transient.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum TimeStep {
    /// at most this many seconds
    Largest(f64),
    /// ngspice's own, a fiftieth of the run
    Ngspice,
}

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
    pub fn from_header(header: &Header) -> Thresholds {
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

    /// The delay and slew thresholds alone, as a library without our header's other groups (the
    /// kit's standard cells) gives them.
    pub fn from_library(library: &KitLibrary) -> Result<Thresholds> {
        let share = |key: &str| -> Result<f64> { Ok(library.library_number(key)? / 100.0) };
        Ok(Thresholds {
            input_rise: share("input_threshold_pct_rise")?,
            input_fall: share("input_threshold_pct_fall")?,
            output_rise: share("output_threshold_pct_rise")?,
            output_fall: share("output_threshold_pct_fall")?,
            slew_lower_rise: share("slew_lower_threshold_pct_rise")?,
            slew_upper_rise: share("slew_upper_threshold_pct_rise")?,
            slew_lower_fall: share("slew_lower_threshold_pct_fall")?,
            slew_upper_fall: share("slew_upper_threshold_pct_fall")?,
            slew_derate: library.library_number("slew_derate_from_library")?,
        })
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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_library_gives_its_own_thresholds_and_a_missing_derate_fails() {
        let (_, path) = crate::testing::kit_file("libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
        let thresholds = Thresholds::from_library(&crate::liberty::read::read_library(&path).unwrap()).unwrap();
        assert_eq!((thresholds.input_rise, thresholds.output_fall, thresholds.slew_derate), (0.5, 0.5, 1.0));
        assert_eq!((thresholds.slew_lower_rise, thresholds.slew_upper_fall), (0.2, 0.8));
        let (_, path) = crate::testing::case("kit/no_slew_derate.lib");
        let error = Thresholds::from_library(&crate::liberty::read::read_library(&path).unwrap()).unwrap_err().to_string();
        assert!(error.contains("slew_derate_from_library"), "{error}");
    }

    #[test]
    fn temperatures_just_past_each_end_are_extrapolated() {
        assert!(!extrapolated(-40.0) && !extrapolated(125.0) && !extrapolated(-39.99) && !extrapolated(124.99));
        assert!(extrapolated(-40.01) && extrapolated(125.01));
        assert!(extrapolation_flag(125.0).is_none());
        assert!(extrapolation_flag(125.01).unwrap().starts_with("EXTRAPOLATED: 125.01 C"));
        assert!(extrapolation_flag(-40.01).is_some());
    }

    #[test]
    fn corner_names_take_the_new_temperature() {
        assert_eq!(corner_at("typ_1p2V_3p3V_25C", 150.0), "typ_1p2V_3p3V_150C");
        assert_eq!(corner_at("fast_1p65V_3p6V_m40C", -55.0), "fast_1p65V_3p6V_m55C");
        assert_eq!(corner_at("slow_1p08V_3p0V_125C", 37.5), "slow_1p08V_3p0V_37p5C");
    }
}
