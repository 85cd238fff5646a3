pub mod count;
pub mod histogram;
pub mod line;

use crate::points::{Edge, Session};

/// Resolution-time range both methods fit, seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Range {
    pub first: f64,
    pub last: f64,
}

/// Result of one method.
#[derive(Clone, Debug, PartialEq)]
pub struct Fit {
    /// Resolution time constant, seconds.
    pub tau: f64,
    /// Window at r = 0, seconds (mean of the two data edges' windows).
    pub window: f64,
    /// (r, ln window) pairs the line went through.
    pub samples: Vec<(f64, f64)>,
    /// ln window minus the line, one per sample.
    pub residuals: Vec<f64>,
    /// Per data edge: (edge, early-side coefficient, late-side coefficient), each side's window
    /// at r = 0 in seconds, so that a side's window at r is coefficient * exp(-r / tau).
    pub sides: Vec<(Edge, f64, f64)>,
}

pub use crate::points::Session as Points;

#[allow(unused)]
fn _session(_: &Session) {}
