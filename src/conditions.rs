use crate::liberty::Header;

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
