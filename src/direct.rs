use crate::config::Cell;
use crate::corner::CornerContext;
use crate::fit::{self, Fit, Range};
use crate::ngspice::Record;
use crate::points::{Edge, Final, Kind, Pass, Point, Session};
use crate::run::{self, Board, Placed};
use crate::search::{self, Bench};
use anyhow::{anyhow, bail, Context, Result};
use std::path::Path;

/// Offsets of the uniform grid on each data edge.
pub const GRID: usize = 121;
/// Predicted unresolved count of an edge at each deadline.
pub const COUNTS: [f64; 3] = [100.0, 50.0, 25.0];
/// The specification's bound: the counted window within this share of the reported MTBF's ...
pub const SHARE: f64 = 0.05;
/// ... plus this many grid steps.
pub const SLACK_COUNTS: f64 = 2.0;
/// Distance before the balance point, in grid steps, beyond which a point must capture.
const SIDE_MARGIN: f64 = 2.0;
/// Sessions the grid is split into.
const SESSIONS: usize = 8;

/// Rates at which the proof compares MTBFs; both cancel in a correct formula.
pub const CLOCK_HZ: f64 = 1e9;
pub const DATA_RATE: f64 = 1e8;

/// The uniform grid of one edge.
#[derive(Clone, Debug, PartialEq)]
pub struct EdgeGrid {
    pub edge: Edge,
    /// The search's balance point, seconds.
    pub balance: f64,
    pub spacing: f64,
    pub offsets: Vec<f64>,
    /// Least distance from a grid offset to any fitted offset, in grid steps.
    pub clearance: f64,
}

/// Deadlines at which the measured fit predicts counts of 100, 50 and 25: the first at the
/// start of the fitted range, where the search's cheapest passes lie; all three must fall inside it.
pub fn deadlines(fit: &Fit, range: Range) -> Result<[f64; 3]> {
    if !(fit.tau.is_finite() && fit.tau > 0.0) {
        bail!("tau {:e} s is not a positive number", fit.tau);
    }
    let first = range.first;
    let times = COUNTS.map(|n| first + fit.tau * (COUNTS[0] / n).ln());
    if times[2] > range.last {
        bail!(
            "the last deadline {:.3} ps lies beyond the fitted range's end {:.3} ps",
            times[2] * 1e12,
            range.last * 1e12
        );
    }
    Ok(times)
}

/// Unresolved window of each side of an edge at resolution time r, from the measured fit.
fn side_windows(fit: &Fit, edge: Edge, r: f64) -> Result<(f64, f64)> {
    let &(_, early, late) =
        fit.sides.iter().find(|(e, ..)| *e == edge).ok_or_else(|| anyhow!("the fit has no {edge} edge"))?;
    let decay = (-r / fit.tau).exp();
    if !(early >= 0.0 && late >= 0.0 && early + late > 0.0) {
        bail!("the {edge} edge's windows at r = 0 ({early:e}, {late:e} s) hold no unresolved offsets");
    }
    Ok((early * decay, late * decay))
}

/// 121 offsets an edge at a spacing that makes the predicted count at the first deadline 100,
/// over the unresolved interval at that deadline with a tenth of it to spare on each side, and
/// shifted half a step from the fitted offset nearest the interval's centre.
pub fn grid(session: &Session, fit: &Fit, edge: Edge, first_deadline: f64) -> Result<EdgeGrid> {
    let balance = fit::balance(session, edge)?;
    let (early, late) = side_windows(fit, edge, first_deadline)?;
    let spacing = (early + late) / COUNTS[0];
    // early offsets lie before the balance point
    let centre = balance + 0.5 * (late - early);
    let fitted: Vec<f64> = session
        .points
        .iter()
        .filter(|p| p.edge == edge && p.kind == Kind::Search && p.offset.is_finite())
        .map(|p| p.offset)
        .collect();
    let nearest = fitted
        .iter()
        .copied()
        .min_by(|a, b| (a - centre).abs().total_cmp(&(b - centre).abs()))
        .ok_or_else(|| anyhow!("the {edge} edge has no fitted offsets"))?;
    let half = (GRID / 2) as f64;
    let first_step = ((centre - nearest) / spacing - 0.5).round() - half;
    let offsets: Vec<f64> = (0..GRID).map(|k| nearest + (first_step + k as f64 + 0.5) * spacing).collect();
    let clearance = offsets
        .iter()
        .flat_map(|o| fitted.iter().map(move |f| (o - f).abs() / spacing))
        .fold(f64::INFINITY, f64::min);
    Ok(EdgeGrid { edge, balance, spacing, offsets, clearance })
}

/// The deepest search pass of the edge whose window holds the offset: its level and corrections
/// place the offset as the search would have.
pub fn pass_of<'a>(session: &'a Session, edge: Edge, offset: f64) -> Result<&'a Pass> {
    session
        .passes
        .iter()
        .filter(|p| p.edge == edge && (offset - p.centre).abs() <= 0.5 * p.window)
        .max_by_key(|p| p.index)
        .ok_or_else(|| anyhow!("offset {offset:e} s lies outside every {edge} pass"))
}

fn old_value(edge: Edge) -> Final {
    match edge.captured() {
        Final::High => Final::Low,
        _ => Final::High,
    }
}

/// Whether a point is still unresolved at resolution time `deadline`.
pub fn unresolved(session: &Session, point: &Point, deadline: f64) -> Result<bool> {
    match point.final_value {
        Final::Unresolved => {
            let latest = [Final::High, Final::Low]
                .iter()
                .filter_map(|&v| session.normal(v))
                .map(|n| n.completion)
                .fold(f64::NEG_INFINITY, f64::max);
            if !(point.stop - latest >= deadline) {
                bail!(
                    "a point at {:e} s was censored at {:.3} ps, before the deadline {:.3} ps",
                    point.offset,
                    (point.stop - latest) * 1e12,
                    deadline * 1e12
                );
            }
            Ok(true)
        }
        value => {
            session.normal(value).ok_or_else(|| anyhow!("no normal completion for the point's final value"))?;
            Ok(session.resolution(point).is_some_and(|r| r > deadline))
        }
    }
}

/// The comparison at one deadline.
#[derive(Clone, Debug, PartialEq)]
pub struct Deadline {
    pub time: f64,
    /// (edge, unresolved count, grid spacing)
    pub counts: Vec<(Edge, usize, f64)>,
    /// ln of the MTBF that `hungflop mtbf` reports from the written Liberty at this t.
    pub ln_reported: f64,
}

impl Deadline {
    /// Mean of the edges' unresolved windows, count times spacing.
    pub fn counted_window(&self) -> f64 {
        self.counts.iter().map(|&(_, n, h)| n as f64 * h).sum::<f64>() / self.counts.len().max(1) as f64
    }

    pub fn mean_count(&self) -> f64 {
        self.counts.iter().map(|&(_, n, _)| n as f64).sum::<f64>() / self.counts.len().max(1) as f64
    }

    pub fn mean_spacing(&self) -> f64 {
        self.counts.iter().map(|&(_, _, h)| h).sum::<f64>() / self.counts.len().max(1) as f64
    }

    /// ln of the count's own MTBF, 1/(f_c · f_d · n · h); infinite when nothing is unresolved.
    pub fn ln_counted(&self) -> f64 {
        -(CLOCK_HZ.ln() + DATA_RATE.ln() + self.counted_window().ln())
    }

    /// The window that the reported MTBF stands for, 1/(f_c · f_d · MTBF).
    pub fn reported_window(&self) -> f64 {
        (-(self.ln_reported + CLOCK_HZ.ln() + DATA_RATE.ln())).exp()
    }

    /// Counted window within 5 percent plus 2 counts of the reported one.
    pub fn passes(&self) -> bool {
        let reported = self.reported_window();
        let allowed = SHARE * reported + SLACK_COUNTS * self.mean_spacing();
        self.counts.len() == 2 && reported.is_finite() && (self.counted_window() - reported).abs() <= allowed
    }
}

/// Everything the proof measured for one cell.
#[derive(Clone, Debug)]
pub struct DirectCount {
    pub grids: Vec<EdgeGrid>,
    pub deadlines: Vec<Deadline>,
    pub tau: f64,
    pub window: f64,
}

impl DirectCount {
    pub fn passes(&self) -> bool {
        self.deadlines.len() == COUNTS.len() && self.deadlines.iter().all(Deadline::passes)
    }

    pub fn table(&self) -> String {
        let mut out = format!(
            "  written Liberty: tau {:.4} ps, T_w {:.4} ps; f_c {:e} Hz, f_d {:e} data transitions per second\n",
            self.tau * 1e12,
            self.window * 1e12,
            CLOCK_HZ,
            DATA_RATE
        );
        for g in &self.grids {
            out.push_str(&format!(
                "  {} grid: {} offsets, step {:.4e} s, nearest fitted offset {:.3} steps away\n",
                g.edge,
                g.offsets.len(),
                g.spacing,
                g.clearance
            ));
        }
        out.push_str("  t (ps)     rise  fall  mean n   MTBF counted     MTBF reported    counted/reported  allowed   verdict\n");
        for d in &self.deadlines {
            let reported = d.reported_window();
            let allowed = SHARE + SLACK_COUNTS * d.mean_spacing() / reported;
            let count_of = |edge: Edge| d.counts.iter().find(|c| c.0 == edge).map(|c| c.1.to_string()).unwrap_or("-".into());
            out.push_str(&format!(
                "  {:<9.3} {:>5} {:>5} {:>7.1}   {:<16} {:<16} {:>16.4}  ±{:<7.4} {}\n",
                d.time * 1e12,
                count_of(Edge::Rise),
                count_of(Edge::Fall),
                d.mean_count(),
                if d.ln_counted().is_finite() { crate::mtbf::power_of_ten(d.ln_counted()) } else { "no count".into() },
                crate::mtbf::power_of_ten(d.ln_reported),
                d.counted_window() / reported,
                allowed,
                if d.passes() { "pass" } else { "MISS" }
            ));
        }
        out
    }
}

/// Count the grid's unresolved offsets at each deadline and compare with the reported MTBF.
pub fn judge(
    session: &Session,
    grid_points: &[Point],
    grids: &[EdgeGrid],
    times: &[f64; 3],
    tau: f64,
    window: f64,
) -> Result<Vec<Deadline>> {
    let mut deadlines = Vec::new();
    for &time in times {
        let mut counts = Vec::new();
        for g in grids {
            let points: Vec<&Point> = grid_points.iter().filter(|p| p.edge == g.edge).collect();
            if points.len() != g.offsets.len() {
                bail!("{} of the {} edge's {} grid offsets were simulated", points.len(), g.edge, g.offsets.len());
            }
            let mut n = 0;
            for p in points {
                // a capturing-side point that kept the old value quietly was cut short by its watch
                let early = g.balance - p.offset > SIDE_MARGIN * g.spacing;
                if early && p.final_value == old_value(g.edge) && p.completion.is_none() {
                    bail!(
                        "grid offset {:e} s lies {:.1} steps before the {} edge's balance point, yet Q kept its old value to the end of the transient",
                        p.offset,
                        (g.balance - p.offset) / g.spacing,
                        g.edge
                    );
                }
                if unresolved(session, p, time)? {
                    n += 1;
                }
            }
            counts.push((g.edge, n, g.spacing));
        }
        let ln_reported = crate::mtbf::ln_mtbf(time, tau, window, CLOCK_HZ, DATA_RATE)?;
        deadlines.push(Deadline { time, counts, ln_reported });
    }
    Ok(deadlines)
}

/// The direct count of one flip-flop: its cached session and fit, a fresh uniform grid a data
/// edge, and the MTBF from the written Liberty's tau and T_w.
pub fn prove(root: &Path, ctx: &CornerContext, cell: &Cell, library: &Path, board: &Board) -> Result<DirectCount> {
    let written = crate::liberty::read::metastability(library, &cell.name)?;
    let (session, records, bench) = run::search_both(root, ctx, cell, &Board::hidden(), true)?;
    let measured = run::measure(root, ctx, cell, session, &records, &bench, &Board::hidden(), true)?;
    let times = deadlines(&measured.counting, measured.range)?;
    let grids: Vec<EdgeGrid> =
        Edge::BOTH.iter().map(|&e| grid(&measured.session, &measured.counting, e, times[0])).collect::<Result<_>>()?;
    let placed = place(&measured.session, &records, &bench, &grids, times[2])?;
    let grid_records = run::simulate_points(root, ctx, cell, &bench, "count", "count", &placed, SESSIONS, board, false)
        .context("the direct count's grid")?;
    let grid_session = search::parse_session(&grid_records, &bench)?;
    let grid_points: Vec<Point> = grid_session.points.into_iter().filter(|p| p.kind == Kind::Count).collect();
    let deadlines = judge(&measured.session, &grid_points, &grids, &times, written.tau, written.window)?;
    Ok(DirectCount { grids, deadlines, tau: written.tau, window: written.window })
}

/// Each grid offset as its pass's corrections and u, at its pass's level and with its pass's
/// watch. A shorter watch would hide points: while the master resolves, Q rests at its old value,
/// so a point on the capturing side still unresolved when the transient ends looks like a quiet
/// point of the silent side; watched only 20 ps past the last deadline, the grid counted 7 to
/// 30 percent too few.
pub fn place(session: &Session, records: &[Record], bench: &Bench, grids: &[EdgeGrid], last_deadline: f64) -> Result<Vec<Placed>> {
    let latest = [Final::High, Final::Low]
        .iter()
        .map(|&v| session.normal(v).map(|n| n.completion).ok_or_else(|| anyhow!("the session has no normal completion")))
        .collect::<Result<Vec<f64>>>()?
        .into_iter()
        .fold(f64::NEG_INFINITY, f64::max);
    let mut placed = Vec::new();
    for g in grids {
        for &offset in &g.offsets {
            let pass = pass_of(session, g.edge, offset)?;
            let stop = run::stop_of(session, g.edge, pass.index)?;
            if stop - latest < last_deadline {
                bail!("the {} edge's pass {} watches {:.3} ps past the normal completion, short of the last deadline", g.edge, pass.index, (stop - latest) * 1e12);
            }
            let corrections = run::corrections(records, g.edge, pass.index)?;
            let sum: f64 = corrections.iter().map(|v| v.parse::<f64>().unwrap_or(f64::NAN)).sum();
            let u = offset - bench.centre - sum;
            if !u.is_finite() {
                bail!("cannot place the grid offset {offset:e} s");
            }
            placed.push(Placed { edge: g.edge, pass: pass.index, level: pass.level, corrections, u: format!("{u:.16e}"), stop });
        }
    }
    Ok(placed)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::fit::synthetic::{self, cells, STOP};

    fn measured() -> (Session, Fit, Range) {
        let session = synthetic::session(cells(2.0613e-10, 1.4377e-10), 2e-10, 8);
        let range = fit::range(&session).unwrap();
        let fit = fit::count::fit(&session, range).unwrap();
        (session, fit, range)
    }

    /// The ideal cell's own points on the grid.
    fn simulate(session: &Session, grids: &[EdgeGrid]) -> Vec<Point> {
        let cells = cells(2.0613e-10, 1.4377e-10);
        let mut points = Vec::new();
        for g in grids {
            let cell = cells.iter().find(|(e, _)| *e == g.edge).unwrap().1;
            for &offset in &g.offsets {
                let pass = pass_of(session, g.edge, offset).unwrap();
                points.push(cell.point(g.edge, pass, offset, Kind::Count));
            }
        }
        points
    }

    #[test]
    fn an_ideal_cell_counts_what_its_fit_predicts() {
        let (session, fit, range) = measured();
        let times = deadlines(&fit, range).unwrap();
        assert_eq!(times[0], range.first);
        assert!((times[2] - times[0] - fit.tau * 4f64.ln()).abs() < 1e-18);
        let grids: Vec<EdgeGrid> = Edge::BOTH.iter().map(|&e| grid(&session, &fit, e, times[0]).unwrap()).collect();
        for g in &grids {
            assert_eq!(g.offsets.len(), GRID);
            assert!(g.clearance > 1e-3, "{} grid touches a fitted offset: {}", g.edge, g.clearance);
        }
        let points = simulate(&session, &grids);
        let result = judge(&session, &points, &grids, &times, fit.tau, fit.window).unwrap();
        for (d, expected) in result.iter().zip(COUNTS) {
            assert!((d.mean_count() - expected).abs() <= 0.05 * expected + 2.0, "{} counted where {} predicted", d.mean_count(), expected);
            assert!(d.passes(), "{d:?}");
        }
        // the same counts against a formula that halves f_d: the reported MTBF doubles
        let halved = judge(&session, &points, &grids, &times, fit.tau, fit.window / 2.0).unwrap();
        assert!(halved.iter().all(|d| !d.passes()));
    }

    fn deadline(rise: usize, fall: usize, spacing: f64, window: f64) -> Deadline {
        let time = 300e-12;
        let tau = 20e-12;
        // reported window = T_w e^(-t/tau)
        let ln_reported = time / tau - window.ln() - CLOCK_HZ.ln() - DATA_RATE.ln();
        Deadline { time, counts: vec![(Edge::Rise, rise, spacing), (Edge::Fall, fall, spacing)], ln_reported }
    }

    #[test]
    fn the_bound_is_five_percent_plus_two_counts_on_both_sides() {
        let h = 1e-15;
        // reported 100.5 counts: allowed 5.025 + 2 counts either way, 93.475 to 107.525
        let tw = 100.5 * h * (300.0f64 / 20.0).exp();
        assert!(deadline(107, 107, h, tw).passes());
        assert!(deadline(94, 94, h, tw).passes());
        assert!(!deadline(108, 108, h, tw).passes());
        assert!(!deadline(93, 93, h, tw).passes());
        // the mean of unequal edges, in both orders
        assert!(deadline(100, 115, h, tw).passes());
        assert!(deadline(115, 100, h, tw).passes());
        assert!(!deadline(100, 116, h, tw).passes());
        assert!(!deadline(116, 100, h, tw).passes());
    }

    /// The first deadline of sky130_fd_sc_hd__dfxtp_1 at nominal, as `hungflop prove mtbf` counted it.
    fn recorded(window: f64) -> Deadline {
        let (time, tau) = (273.406e-12, 66.9532e-12);
        let ln_reported = time / tau - window.ln() - CLOCK_HZ.ln() - DATA_RATE.ln();
        Deadline { time, counts: vec![(Edge::Rise, 91, 1.3304e-15), (Edge::Fall, 110, 1.1337e-15)], ln_reported }
    }

    #[test]
    fn recorded_counts_pass_and_a_window_just_past_the_bound_misses() {
        let written = 7.3269e-12;
        assert!(recorded(written).passes());
        let d = recorded(written);
        let (counted, slack) = (d.counted_window(), SLACK_COUNTS * d.mean_spacing());
        let decay = written / d.reported_window();
        // reported window above the count: W - counted = 5 % W + 2 h; below: counted - W = 5 % W + 2 h
        let high = (counted + slack) / (1.0 - SHARE) * decay;
        let low = (counted - slack) / (1.0 + SHARE) * decay;
        assert!(recorded(high * (1.0 - 1e-6)).passes());
        assert!(!recorded(high * (1.0 + 1e-6)).passes());
        assert!(recorded(low * (1.0 + 1e-6)).passes());
        assert!(!recorded(low * (1.0 - 1e-6)).passes());
        // a formula that halves f_d doubles the reported MTBF: the window it stands for halves
        assert!(!recorded(written / 2.0).passes());
    }

    #[test]
    fn a_missing_or_censored_grid_point_fails() {
        let (session, fit, range) = measured();
        let times = deadlines(&fit, range).unwrap();
        let grids: Vec<EdgeGrid> = Edge::BOTH.iter().map(|&e| grid(&session, &fit, e, times[0]).unwrap()).collect();
        let mut points = simulate(&session, &grids);
        points.pop();
        assert!(judge(&session, &points, &grids, &times, fit.tau, fit.window).is_err());
        let mut points = simulate(&session, &grids);
        let slowest = (0..points.len())
            .max_by(|&a, &b| points[a].completion.unwrap_or(0.0).total_cmp(&points[b].completion.unwrap_or(0.0)))
            .unwrap();
        points[slowest].final_value = Final::Unresolved;
        points[slowest].completion = None;
        points[slowest].stop = synthetic::HIGH + 0.5 * times[2];
        assert!(judge(&session, &points, &grids, &times, fit.tau, fit.window).unwrap_err().to_string().contains("censored"));
        points[slowest].stop = STOP;
        assert!(judge(&session, &points, &grids, &times, fit.tau, fit.window).is_ok());
    }

    #[test]
    fn a_capturing_side_point_cut_short_by_its_watch_fails() {
        let (session, fit, range) = measured();
        let times = deadlines(&fit, range).unwrap();
        let grids: Vec<EdgeGrid> = Edge::BOTH.iter().map(|&e| grid(&session, &fit, e, times[0]).unwrap()).collect();
        let quiet = |steps: f64| {
            let mut points = simulate(&session, &grids);
            let g = &grids[0];
            let at = points
                .iter()
                .enumerate()
                .filter(|(_, p)| p.edge == g.edge && g.balance - p.offset > steps * g.spacing)
                .max_by(|a, b| a.1.offset.total_cmp(&b.1.offset))
                .unwrap()
                .0;
            points[at].final_value = old_value(g.edge);
            points[at].completion = None;
            judge(&session, &points, &grids, &times, fit.tau, fit.window)
        };
        assert!(quiet(SIDE_MARGIN + 0.01).unwrap_err().to_string().contains("kept its old value"));
        // within the margin the point may sit on either side of a balance point known to a step
        assert!(quiet(SIDE_MARGIN - 1.0).is_ok());
    }

    #[test]
    fn deadlines_outside_the_range_or_a_bad_tau_fail() {
        let (_, fit, range) = measured();
        let short = Range { first: range.first, last: range.first + fit.tau * 4f64.ln() * 0.99 };
        assert!(deadlines(&fit, short).is_err());
        let long = Range { first: range.first, last: range.first + fit.tau * 4f64.ln() * 1.01 };
        assert!(deadlines(&fit, long).is_ok());
        assert!(deadlines(&Fit { tau: -1.0, ..fit.clone() }, range).is_err());
        assert!(deadlines(&Fit { tau: f64::NAN, ..fit }, range).is_err());
    }

    #[test]
    fn an_offset_takes_the_deepest_pass_that_holds_it() {
        let (session, ..) = measured();
        let deepest = session.passes.iter().filter(|p| p.edge == Edge::Rise).max_by_key(|p| p.index).unwrap();
        assert_eq!(pass_of(&session, Edge::Rise, deepest.centre).unwrap().index, deepest.index);
        let first = session.passes.iter().find(|p| p.edge == Edge::Rise && p.index == 0).unwrap();
        let edge_of_first = first.centre + 0.49 * first.window;
        assert_eq!(pass_of(&session, Edge::Rise, edge_of_first).unwrap().index, 0);
        assert!(pass_of(&session, Edge::Rise, first.centre + first.window).is_err());
    }
}
