use std::fmt;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Edge {
    /// Data rising onto a stored 0.
    Rise,
    /// Data falling onto a stored 1.
    Fall,
}

impl Edge {
    pub const BOTH: [Edge; 2] = [Edge::Rise, Edge::Fall];

    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    pub fn parse(text: &str) -> Option<Edge> {
        match text {
            "rise" => Some(Edge::Rise),
            "fall" => Some(Edge::Fall),
            _ => None,
        }
    }

    /// Final output value when the new data is captured.
    pub fn captured(self) -> Final {
        match self {
            Edge::Rise => Final::High,
            Edge::Fall => Final::Low,
        }
    }
}

impl fmt::Display for Edge {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.name())
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Final {
    High,
    Low,
    /// Output between 10 and 90 percent of the supply when the transient ended.
    Unresolved,
}

impl Final {
    pub fn parse(text: &str) -> Option<Final> {
        match text {
            "1" => Some(Final::High),
            "0" => Some(Final::Low),
            "x" => Some(Final::Unresolved),
            _ => None,
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Search,
    /// Rerun of a fitted pass one accuracy level tighter.
    Check,
    /// Offset midway between grid points, never used by a fit.
    Unseen,
    /// Offset of the direct count's uniform grid, never used by a fit.
    Count,
}

/// One simulated offset.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub kind: Kind,
    pub edge: Edge,
    pub pass: usize,
    pub level: u32,
    /// Data 50 percent crossing minus clock 50 percent crossing, seconds.
    pub offset: f64,
    pub final_value: Final,
    /// Last crossing of 90 percent (final high) or 10 percent (final low) after the edge under
    /// test; None when the output never left that band, or when the point is unresolved.
    pub completion: Option<f64>,
    /// Time at which the transient ended.
    pub stop: f64,
}

/// Normal capture of one final value, data far ahead of the edge under test.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Normal {
    pub completion: f64,
    /// 50 percent clock (or enable) to 50 percent output.
    pub clock_to_q: f64,
}

/// Grid of one pass on one edge.
#[derive(Clone, Debug, PartialEq)]
pub struct Pass {
    pub edge: Edge,
    pub index: usize,
    pub level: u32,
    /// Offset of the grid's centre, seconds.
    pub centre: f64,
    /// Width of the window, seconds.
    pub window: f64,
    pub count: usize,
    /// Marked by the numerical-floor rule; left out of both fits.
    pub floor: bool,
}

impl Pass {
    pub fn spacing(&self) -> f64 {
        self.window / self.count as f64
    }

    /// Offset of grid point j: cell centres of a uniform partition of the window.
    pub fn offset(&self, j: usize) -> f64 {
        self.centre + self.window * ((j as f64 + 0.5) / self.count as f64 - 0.5)
    }
}

/// Everything one metastability session measured.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Session {
    pub normal_high: Option<Normal>,
    pub normal_low: Option<Normal>,
    pub passes: Vec<Pass>,
    pub points: Vec<Point>,
}

impl Session {
    pub fn normal(&self, value: Final) -> Option<Normal> {
        match value {
            Final::High => self.normal_high,
            Final::Low => self.normal_low,
            Final::Unresolved => None,
        }
    }

    /// Resolution time of a point: completion minus the normal completion of the same final
    /// value. None for a point whose output never left its final band (resolved before any
    /// fitted depth); unresolved points give None too and are told apart by `final_value`.
    pub fn resolution(&self, point: &Point) -> Option<f64> {
        let normal = self.normal(point.final_value)?;
        point.completion.map(|c| c - normal.completion)
    }
}
