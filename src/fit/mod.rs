pub mod count;
pub mod histogram;
pub mod line;

use crate::points::{Edge, Final, Kind, Pass, Point, Session};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::HashSet;

/// Distance from the balance point, in widths of the deepest bracket, inside which the active
/// side of an edge with a silent side does not extend the fit range.
const SILENT_MARGIN: f64 = 10.0;

/// Resolution-time range both methods fit, seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Range {
    pub first: f64,
    pub last: f64,
}

impl Range {
    fn check(&self) -> Result<()> {
        if !(self.first.is_finite() && self.last.is_finite() && self.first >= 0.0) {
            bail!("fit range {:e} to {:e} s is not a pair of finite resolution times", self.first, self.last);
        }
        if self.first >= self.last {
            bail!("fit range is empty: first {:e} s is not below last {:e} s", self.first, self.last);
        }
        Ok(())
    }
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
    /// at r = 0 in seconds, so that a side's window at r is coefficient * exp(-r / tau); 0 for a
    /// side silent at the output.
    pub sides: Vec<(Edge, f64, f64)>,
    /// Histogram method only: (bin centre, ln count) pairs the tau line went through.
    pub bins: Vec<(f64, f64)>,
    /// Histogram method only: ln count minus the tau line, one per bin.
    pub bin_residuals: Vec<f64>,
}

pub use crate::points::Session as Points;

/// Side of the balance point.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    /// Data ahead of the balance point; the new value is captured.
    Early,
    /// Data behind the balance point; the old value is kept.
    Late,
}

impl Side {
    pub const BOTH: [Side; 2] = [Side::Early, Side::Late];

    pub fn name(self) -> &'static str {
        match self {
            Side::Early => "early",
            Side::Late => "late",
        }
    }
}

/// Neighbouring resolved points of one pass whose final values differ, offsets in seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bracket {
    /// Offset that captured the new value.
    pub early: f64,
    /// Offset that kept the old value.
    pub late: f64,
}

impl Bracket {
    pub fn midpoint(&self) -> f64 {
        0.5 * (self.early + self.late)
    }

    pub fn width(&self) -> f64 {
        self.late - self.early
    }
}

/// Bracket of one pass from its search points. Unresolved points are skipped; the resolved
/// values must change exactly once, from the new value to the old one.
pub fn bracket(session: &Session, edge: Edge, pass: usize) -> Result<Bracket> {
    bracket_of(session, edge, pass, Kind::Search)
}

/// Bracket of one pass from its points of one kind.
fn bracket_of(session: &Session, edge: Edge, pass: usize, kind: Kind) -> Result<Bracket> {
    let grid: Vec<&Point> =
        session.points.iter().filter(|p| p.kind == kind && p.edge == edge && p.pass == pass).collect();
    let label = match kind {
        Kind::Search => format!("{edge} pass {pass}"),
        _ => format!("{edge} pass {pass} one level tighter"),
    };
    let mut points: Vec<&Point> = grid.iter().copied().filter(|p| p.final_value != Final::Unresolved).collect();
    if let Some(p) = points.iter().find(|p| !p.offset.is_finite()) {
        bail!("{label}: offset {} is not finite", p.offset);
    }
    points.sort_by(|a, b| a.offset.total_cmp(&b.offset));
    let changes: Vec<usize> =
        (1..points.len()).filter(|&i| points[i].final_value != points[i - 1].final_value).collect();
    match changes[..] {
        [] => {
            let unresolved: Vec<&Point> =
                grid.iter().copied().filter(|p| p.final_value == Final::Unresolved).collect();
            let lost = format!("{label}: no change of final value among {} resolved points", points.len());
            if unresolved.is_empty() {
                bail!("{lost}; the bracket is lost");
            }
            let mut bound = f64::NEG_INFINITY;
            for p in &unresolved {
                if let Status::Censored(b) = status(session, p)? {
                    bound = bound.max(b);
                }
            }
            bail!(
                "{lost}, {} more unresolved at r = {:.2} ps; the watch after the edge is too short",
                unresolved.len(),
                bound * 1e12
            )
        }
        [i] if points[i - 1].final_value != edge.captured() => bail!(
            "{label}: the old value lies ahead of the new one at offsets {:e} and {:e}",
            points[i - 1].offset,
            points[i].offset
        ),
        [i] => Ok(Bracket { early: points[i - 1].offset, late: points[i].offset }),
        _ => bail!("{label}: the final value changes {} times", changes.len()),
    }
}

/// Balance point of one data edge: midpoint of the bracket of its deepest fitted pass.
pub fn balance(session: &Session, edge: Edge) -> Result<f64> {
    Ok(deepest_bracket(session, edge)?.midpoint())
}

fn deepest_bracket(session: &Session, edge: Edge) -> Result<Bracket> {
    let deepest = passes(session, edge)?
        .into_iter()
        .rfind(|p| !p.floor)
        .ok_or_else(|| anyhow!("{edge}: every pass is below the numerical floor"))?;
    bracket(session, edge, deepest.index)
}

/// Session in which each check point takes the place of the search point of the same edge,
/// pass and grid cell; the check points become search points of the result.
pub fn with_checks(session: &Session) -> Result<Session> {
    let mut view = session.clone();
    view.points.retain(|p| p.kind != Kind::Check);
    let mut replaced = HashSet::new();
    for check in session.points.iter().filter(|p| p.kind == Kind::Check) {
        let pass = pass(session, check.edge, check.pass)?;
        let cell = cell_index(pass, check.offset)?;
        let mut found = Vec::new();
        for (i, p) in view.points.iter().enumerate() {
            if p.kind == Kind::Search
                && p.edge == check.edge
                && p.pass == check.pass
                && cell_index(pass, p.offset)? == cell
            {
                found.push(i);
            }
        }
        let at = format!("{} pass {} offset {:e}", check.edge, check.pass, check.offset);
        let i = match found[..] {
            [i] => i,
            [] => bail!("check point at {at} reruns no search point"),
            _ => bail!("check point at {at} matches {} search points", found.len()),
        };
        if !replaced.insert(i) {
            bail!("two check points rerun the search point at {at}");
        }
        view.points[i] = Point { kind: Kind::Search, ..check.clone() };
    }
    Ok(view)
}

/// Marks the passes below the numerical floor on both edges by the lengthening, scatter and
/// bracket-shift rules; earlier marks are replaced.
pub fn mark_floor(session: &mut Session) -> Result<()> {
    let mut marked = HashSet::new();
    for edge in Edge::BOTH {
        let passes = passes(session, edge)?;
        let profile = depth_profile(session, &passes)?;
        if profile.iter().all(|&(_, deepest)| deepest.is_some_and(|d| d <= 0.0)) {
            return Err(silent_edge(edge));
        }
        // Tau from all the edge's passes: the early passes alone give too rough a value.
        let tau = profile_tau(&profile).with_context(|| format!("{edge}: numerical floor"))?;
        let starts = [
            floor_start(&profile, tau),
            slope_floor_start(session, edge, &passes)?,
            shift_floor_start(session, edge, &passes)?,
        ];
        if let Some(start) = starts.into_iter().flatten().min() {
            marked.extend(passes[start..].iter().map(|p| (edge, p.index)));
        }
    }
    for pass in &mut session.passes {
        pass.floor = marked.contains(&(pass.edge, pass.index));
    }
    Ok(())
}

/// Marks, keeping the marks already made, the passes from the first whose bracket moves by more
/// than BRACKET_SHIFT of its window one accuracy level tighter, for a session that holds the
/// tolerance check's points. Returns the passes newly marked.
pub fn mark_moved(session: &mut Session) -> Result<Vec<(Edge, usize)>> {
    let mut moved = Vec::new();
    for edge in Edge::BOTH {
        let passes = passes(session, edge)?;
        if let Some(start) = shift_floor_start(session, edge, &passes)? {
            moved.extend(passes[start..].iter().filter(|p| !p.floor).map(|p| (edge, p.index)));
        }
    }
    for pass in &mut session.passes {
        if moved.contains(&(pass.edge, pass.index)) {
            pass.floor = true;
        }
    }
    Ok(moved)
}

/// (ln spacing, deepest resolution time) of each pass, the time None for a pass that holds an
/// unresolved point: its r lies somewhere beyond the bound, so the pass's depth is unknown.
fn depth_profile(session: &Session, passes: &[&Pass]) -> Result<Vec<(f64, Option<f64>)>> {
    passes
        .iter()
        .map(|p| {
            let deepest = if holds_censored(session, p) { None } else { Some(deepest_resolution(session, p)?) };
            Ok((p.spacing().ln(), deepest))
        })
        .collect()
}

fn holds_censored(session: &Session, pass: &Pass) -> bool {
    session.points.iter().any(|p| {
        p.kind == Kind::Search && p.edge == pass.edge && p.pass == pass.index && p.final_value == Final::Unresolved
    })
}

/// Share by which a pass's own slope of r against ln distance may depart from the median of
/// the passes above it before the pass counts as below the numerical floor.
pub const SLOPE_SCATTER: f64 = 0.25;

/// Slope of r against ln distance from the balance point within one pass.
#[derive(Clone, Copy, Debug, PartialEq)]
enum Slope {
    /// Negative slope of the line through the pass's resolved points, seconds.
    Measured(f64),
    /// Fewer than 3 resolved points beyond r = 0: not judged, nor a reference. Beside a silent
    /// side a pass whose bracket falls near its window's edge has only one or two active points,
    /// however well the simulator resolves it (rising data, pass 6, on sg13g2_dfrbp_1).
    Missing,
    /// The pass holds an unresolved point: neither judged nor a reference.
    Censored,
}

/// First pass, from pass 3 on, whose own slope of r against ln distance from the balance point,
/// on either side of it, departs by more than SLOPE_SCATTER from the median slope of that side in
/// the passes from 2 to the one above it; a side with too few resolved points for a slope is left
/// to the other rules. Deep in the search the simulator still lengthens r but scatters it: on
/// sky130_fd_sc_hd__dfxtp_1 the slope of pass 7 (offsets within 2.5e-17 s of balance) came out 110
/// and 242 ps against about 70 above it. Each side is judged alone: a latch's sides end at outputs
/// whose normal completions differ (by 61 ps on sky130_fd_sc_hd__dlxtp_1) and rise with slopes 7
/// to 28 percent apart, so one line through both tilts with the mix of sides in a pass.
fn slope_floor_start(session: &Session, edge: Edge, passes: &[&Pass]) -> Result<Option<usize>> {
    let Some(deepest) = passes.last() else { return Ok(None) };
    let Ok(bracket) = bracket(session, edge, deepest.index) else { return Ok(None) };
    let balance = bracket.midpoint();
    let mut slopes = [Vec::new(), Vec::new()];
    for pass in passes {
        if holds_censored(session, pass) {
            slopes.iter_mut().for_each(|side| side.push(Slope::Censored));
            continue;
        }
        let mut sides = [Vec::new(), Vec::new()];
        for p in session.points.iter().filter(|p| p.kind == Kind::Search && p.edge == edge && p.pass == pass.index) {
            if let Status::Resolved(r) = status(session, p)? {
                let distance = (p.offset - balance).abs();
                if r > 0.0 && distance > 0.0 {
                    sides[usize::from(p.offset >= balance)].push((distance.ln(), r));
                }
            }
        }
        for (side, points) in slopes.iter_mut().zip(sides) {
            side.push(side_slope(&points));
        }
    }
    Ok(first_scattered_side(&slopes))
}

/// Negative slope of r against ln distance of one side's points; three at least.
fn side_slope(points: &[(f64, f64)]) -> Slope {
    let (xs, ys): (Vec<f64>, Vec<f64>) = points.iter().copied().unzip();
    let slope = if xs.len() >= 3 { line::fit(&xs, &ys).ok().map(|l| -l.slope) } else { None };
    slope.map_or(Slope::Missing, Slope::Measured)
}

/// The shallower of the two sides' first scattered passes.
fn first_scattered_side(sides: &[Vec<Slope>; 2]) -> Option<usize> {
    sides.iter().filter_map(|side| first_scattered(side)).min()
}

/// First pass from 3 on whose slope departs from the median of the measured slopes of passes 2
/// up to it by more than SLOPE_SCATTER.
fn first_scattered(slopes: &[Slope]) -> Option<usize> {
    for k in 3..slopes.len() {
        let mut above: Vec<f64> = slopes[2..k]
            .iter()
            .filter_map(|s| match s {
                Slope::Measured(slope) => Some(*slope),
                _ => None,
            })
            .collect();
        if above.is_empty() {
            continue;
        }
        above.sort_by(f64::total_cmp);
        let median = above[above.len() / 2];
        match slopes[k] {
            Slope::Measured(slope) if (slope / median - 1.0).abs() <= SLOPE_SCATTER => {}
            Slope::Censored | Slope::Missing => {}
            _ => return Some(k),
        }
    }
    None
}

/// Share of a pass's window by which its bracket may move when the pass is searched again one
/// accuracy level tighter before the pass counts as below the numerical floor, unless its points
/// there lie on the searched curve about the tighter level's own balance point. An ideal cell
/// moves it by at most one spacing (a twelfth) when the tighter grid is centred elsewhere. On
/// sky130_fd_sc_hd__dfxtp_1, rising and falling data, pass 6 moved by 0 and 1/6 of its window and
/// pass 7 by 1/3 and 2.
pub const BRACKET_SHIFT: f64 = 0.25;

/// (pass index, shift) for each pass of an edge that the tolerance check searched again: the
/// distance between the midpoints of its bracket one level tighter and as searched, in shares of
/// the pass's window.
pub fn bracket_shifts(session: &Session, edge: Edge) -> Result<Vec<(usize, f64)>> {
    let mut shifts = Vec::new();
    for index in checked_passes(session, edge)? {
        let window = pass(session, edge, index)?.window;
        let searched = bracket(session, edge, index)?.midpoint();
        let tighter = bracket_of(session, edge, index, Kind::Check)?.midpoint();
        shifts.push((index, (tighter - searched).abs() / window));
    }
    Ok(shifts)
}

fn checked_passes(session: &Session, edge: Edge) -> Result<Vec<usize>> {
    let mut checked: Vec<usize> = Vec::new();
    for p in session.points.iter().filter(|p| p.kind == Kind::Check && p.edge == edge) {
        pass(session, edge, p.pass)?;
        if !checked.contains(&p.pass) {
            checked.push(p.pass);
        }
    }
    checked.sort_unstable();
    Ok(checked)
}

/// A pass of one edge searched again one accuracy level tighter.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Rerun {
    pub index: usize,
    /// Bracket shift, in shares of the pass's window.
    pub shift: f64,
    /// Largest departure of its points one level tighter from the searched curve, each level's
    /// distances taken from its own balance point, in shares of the unseen-offset bound; None
    /// when no point lies where both curves can be compared.
    pub departure: Option<f64>,
}

impl Rerun {
    /// Moved past BRACKET_SHIFT and not shown to lie on the searched curve.
    pub fn below_floor(&self) -> bool {
        self.shift > BRACKET_SHIFT && !self.departure.is_some_and(|d| d <= 1.0)
    }
}

/// Each pass of an edge that the tolerance check searched again, with its bracket shift and,
/// where the shift passes BRACKET_SHIFT, how far its points stray from the searched curve.
// A tighter level may move the balance point as a whole: on sg13g2_dfrbp_1's rising edge pass 6
// moved by half its window and pass 7 by the same 2.1e-16 s, while r at equal distances from each
// level's own balance point agreed within 3 ps. Such a pass still resolves its offsets. The
// balance points come from the deepest pass searched again, at both levels; points within
// SILENT_MARGIN of its brackets' widths are not compared, since the balance point's own error
// sits in their distances.
pub fn reruns(session: &Session, edge: Edge) -> Result<Vec<Rerun>> {
    let shifts = bracket_shifts(session, edge)?;
    let Some(&(deepest, _)) = shifts.last() else { return Ok(Vec::new()) };
    let searched = bracket(session, edge, deepest)?;
    let tighter = bracket_of(session, edge, deepest, Kind::Check)?;
    let margin = SILENT_MARGIN * searched.width().max(tighter.width());
    let mut curves: [Vec<(f64, f64)>; 2] = [Vec::new(), Vec::new()];
    for p in session.points.iter().filter(|p| p.kind == Kind::Search && p.edge == edge) {
        if let Some((side, at)) = located(session, p, searched.midpoint(), margin)? {
            curves[side].push(at);
        }
    }
    for curve in &mut curves {
        curve.sort_by(|a, b| a.0.total_cmp(&b.0));
    }
    let mut reruns = Vec::new();
    for (index, shift) in shifts {
        let mut departure: Option<f64> = None;
        if shift > BRACKET_SHIFT {
            for p in session.points.iter().filter(|p| p.kind == Kind::Check && p.edge == edge && p.pass == index) {
                let Some((side, (ln_distance, r))) = located(session, p, tighter.midpoint(), margin)? else { continue };
                let Some(expected) = interpolate(&curves[side], ln_distance) else { continue };
                let bound = (crate::run::UNSEEN_SHARE * expected).max(crate::run::UNSEEN_SECONDS);
                let share = (r - expected).abs() / bound;
                departure = Some(departure.map_or(share, |d| d.max(share)));
            }
        }
        reruns.push(Rerun { index, shift, departure });
    }
    Ok(reruns)
}

/// (side, (ln distance, r)) of a point that resolved after r = 0 at least `margin` from `balance`.
fn located(session: &Session, point: &Point, balance: f64, margin: f64) -> Result<Option<(usize, (f64, f64))>> {
    let Status::Resolved(r) = status(session, point)? else { return Ok(None) };
    let distance = (point.offset - balance).abs();
    if !(r > 0.0 && distance >= margin && distance > 0.0) {
        return Ok(None);
    }
    Ok(Some((usize::from(point.offset >= balance), (distance.ln(), r))))
}

/// r at `x` on a curve of (ln distance, r) sorted by ln distance, linear between neighbours; None
/// outside it.
fn interpolate(curve: &[(f64, f64)], x: f64) -> Option<f64> {
    let i = curve.partition_point(|&(at, _)| at < x);
    match (i.checked_sub(1).and_then(|j| curve.get(j)), curve.get(i)) {
        (_, Some(&(at, r))) if at == x => Some(r),
        (Some(&(x0, r0)), Some(&(x1, r1))) => Some(r0 + (r1 - r0) * (x - x0) / (x1 - x0)),
        _ => None,
    }
}

// Rule: a pass whose bracket, searched again one accuracy level tighter, moves by more than BRACKET_SHIFT of its window, and whose points there do not lie on the searched curve about that level's own balance point, is below the floor, and so is every deeper pass.
// Beyond a quarter of the window, the pass's distances from the balance point, and so its r, may
// follow the tolerance rather than the cell. Within one level the deep passes agree with each
// other, so neither the lengthening nor the scatter of r shows it.
fn shift_floor_start(session: &Session, edge: Edge, passes: &[&Pass]) -> Result<Option<usize>> {
    let reruns = reruns(session, edge)?;
    Ok(passes.iter().position(|p| reruns.iter().any(|r| r.index == p.index && r.below_floor())))
}

/// Resolution time constant from (ln spacing, deepest resolution time) per pass: the negative
/// slope of their straight line through the passes whose depth is known.
fn profile_tau(profile: &[(f64, Option<f64>)]) -> Result<f64> {
    let (spacings, deepest): (Vec<f64>, Vec<f64>) =
        profile.iter().filter_map(|&(spacing, deepest)| deepest.map(|d| (spacing, d))).unzip();
    let tau = -line::fit(&spacings, &deepest)?.slope;
    if !(tau > 0.0) {
        bail!("the deepest resolution time does not grow as the passes narrow (tau {tau:e} s)");
    }
    Ok(tau)
}

/// First pass below the floor, from (ln spacing, deepest resolution time) per pass in order.
/// Pass 1's lengthening is not judged: pass 0's coarse grid ends close to the normal delay. A
/// pass of unknown depth, or below one, is never short: a censored point is not the floor.
// Rule: passes k-1 and k (k >= 3) each lengthen the deepest resolution time by less than half of tau times the log of their narrowing (ln 10 when tenfold); k-1 and all later passes are marked.
fn floor_start(profile: &[(f64, Option<f64>)], tau: f64) -> Option<usize> {
    let short = |k: usize| {
        let narrowing = profile[k - 1].0 - profile[k].0;
        match (profile[k - 1].1, profile[k].1) {
            (Some(above), Some(deepest)) => deepest - above < 0.5 * tau * narrowing,
            _ => false,
        }
    };
    (3..profile.len()).find(|&k| short(k - 1) && short(k)).map(|k| k - 1)
}

/// Start of the fitted range, in first-line taus, where it first had 2 (doc/method.rst, Fits). On
/// sky130_fd_sc_hd__dfxtp_1 the output's curve of r against ln distance still bends there: its
/// local slope is 54 to 63 ps from r = 150 to 300 ps against 65 to 70 ps beyond, and with the
/// range from 2 or 3 tau unseen offsets at r = 143, 175 and 221 ps missed the line by 9, 16 and
/// 13 ps. From 4 tau the line serves the resolution times a synchronizer is timed at.
pub const RANGE_START_TAUS: f64 = 4.0;

/// Range both methods fit: from RANGE_START_TAUS tau, with tau from the line of the deepest resolution time
/// against ln(window) over the deepest half of the fitted passes of both edges, less those that
/// hold an unresolved point (their depth is unknown), to the deepest resolution time that every
/// active side of both edges reaches. On an edge with a silent side, the active side's points
/// within SILENT_MARGIN deepest bracket widths of the balance point do not extend the range.
/// Fails when a fitted unresolved point's bound lies below that end.
pub fn range(session: &Session) -> Result<Range> {
    let mut windows = Vec::new();
    let mut deepest = Vec::new();
    let mut views = Vec::new();
    for edge in Edge::BOTH {
        let fitted: Vec<&Pass> = passes(session, edge)?.into_iter().filter(|p| !p.floor).collect();
        if fitted.len() < 2 {
            bail!("{edge}: {} passes above the numerical floor; the range needs 2", fitted.len());
        }
        let view = edge_view(session, edge)?;
        let active = view.active_sides()?;
        views.push((view, active));
        let half = fitted.len().div_ceil(2).max(2);
        let known: Vec<&Pass> =
            fitted[fitted.len() - half..].iter().copied().filter(|p| !holds_censored(session, p)).collect();
        if known.len() < 2 {
            bail!(
                "{edge}: {} of the deepest {half} fitted passes hold no unresolved point; the first tau needs 2",
                known.len()
            );
        }
        for pass in known {
            windows.push(pass.window.ln());
            deepest.push(deepest_resolution(session, pass)?);
        }
    }
    let first_line = line::fit(&windows, &deepest).context("first tau of the fit range")?;
    let tau = -first_line.slope;
    if !(tau > 0.0) {
        bail!("first tau of the fit range is {tau:e} s; the deepest resolution time does not grow");
    }
    let first = RANGE_START_TAUS * tau;

    // Each side must reach the end of the range; beyond its nearest point it would be extrapolated.
    let mut last = f64::INFINITY;
    for (view, active) in &views {
        let edge = view.edge;
        for &side in active {
            last = last.min(deepest_beyond(view, side, 0.0)?);
        }
        // Stop where the balance point's error, up to half the deepest bracket, is at most 5 percent
        // of the window: beside a silent side it enters the window whole, while two active sides
        // cancel it.
        if let [side] = active[..] {
            let margin = SILENT_MARGIN * deepest_bracket(session, edge)?.width();
            last = last.min(deepest_beyond(view, side, margin)?);
        }
    }
    // Fail rather than end the range at a bound: the fit would stop where the watch does.
    let mut least: Option<(f64, Edge)> = None;
    for (view, _) in &views {
        for side in Side::BOTH {
            for &(_, status) in view.located(side) {
                if let Status::Censored(bound) = status {
                    if least.is_none_or(|(b, _)| bound < b) {
                        least = Some((bound, view.edge));
                    }
                }
            }
        }
    }
    if let Some((bound, edge)) = least {
        if bound < last {
            bail!(
                "{edge} edge: an unresolved point ends at r = {:.2} ps, below the range end {:.2} ps that the \
                 resolved points give; the watch after the edge is too short",
                bound * 1e12,
                last * 1e12
            );
        }
    }
    let range = Range { first, last };
    range.check()?;
    Ok(range)
}

/// Deepest resolution time among a side's resolved points `margin` seconds or more from the
/// balance point.
fn deepest_beyond(view: &EdgeView, side: Side, margin: f64) -> Result<f64> {
    let deepest = view
        .located(side)
        .iter()
        .filter(|&&(distance, _)| distance >= margin)
        .filter_map(|&(_, status)| match status {
            Status::Resolved(r) => Some(r),
            Status::Censored(_) => None,
        })
        .fold(f64::NEG_INFINITY, f64::max);
    if deepest == f64::NEG_INFINITY {
        bail!("{} {} side has no resolved point {margin:e} s or more from the balance point", view.edge, side.name());
    }
    Ok(deepest)
}

/// Resolution time that a fit predicts for an offset at `distance` seconds from the balance
/// point on one side of one data edge.
pub fn predict(fit: &Fit, edge: Edge, side: Side, distance: f64) -> Result<f64> {
    if !(distance > 0.0 && distance.is_finite()) {
        bail!("distance from the balance point must be positive and finite, got {distance:e}");
    }
    let &(_, early, late) = fit
        .sides
        .iter()
        .find(|(e, ..)| *e == edge)
        .ok_or_else(|| anyhow!("the fit has no coefficients for the {edge} edge"))?;
    let coefficient = match side {
        Side::Early => early,
        Side::Late => late,
    };
    if coefficient == 0.0 {
        bail!("the {edge} {} side is silent at the output; it has no window to predict", side.name());
    }
    if !(coefficient > 0.0 && coefficient.is_finite() && fit.tau > 0.0 && fit.tau.is_finite()) {
        bail!("fit has tau {:e} and {edge} {} coefficient {coefficient:e}", fit.tau, side.name());
    }
    Ok(fit.tau * (coefficient / distance).ln())
}

/// Sides of both data edges that are not silent at the output, fitted points only; fails when
/// both sides of a data edge are silent.
pub fn active_sides(session: &Session) -> Result<Vec<(Edge, Side)>> {
    let mut active = Vec::new();
    for edge in Edge::BOTH {
        let view = edge_view(session, edge)?;
        active.extend(view.active_sides()?.into_iter().map(|side| (edge, side)));
    }
    Ok(active)
}

/// What a fitted point says about its resolution time.
#[derive(Clone, Copy, Debug, PartialEq)]
enum Status {
    /// Resolution time, seconds; 0 when the output never left its final band.
    Resolved(f64),
    /// Still unresolved at every resolution time up to this bound, seconds.
    Censored(f64),
}

impl Status {
    #[cfg(test)]
    fn deepest(self) -> f64 {
        match self {
            Status::Resolved(r) | Status::Censored(r) => r,
        }
    }

    fn unresolved_at(self, t: f64) -> Result<bool> {
        match self {
            Status::Resolved(r) => Ok(r > t),
            Status::Censored(bound) if t <= bound => Ok(true),
            Status::Censored(bound) => {
                bail!("an unresolved point ended at r = {bound:e} s and says nothing at r = {t:e} s")
            }
        }
    }
}

fn status(session: &Session, point: &Point) -> Result<Status> {
    let at = || format!("{} pass {} offset {:e}", point.edge, point.pass, point.offset);
    match point.final_value {
        Final::Unresolved => {
            let (Some(high), Some(low)) = (session.normal_high, session.normal_low) else {
                bail!("{}: an unresolved point needs both normal completions", at());
            };
            let bound = point.stop - high.completion.max(low.completion);
            if !bound.is_finite() {
                bail!("{}: unresolved point with stop {:e} gives no bound", at(), point.stop);
            }
            Ok(Status::Censored(bound))
        }
        value => {
            let normal = session
                .normal(value)
                .ok_or_else(|| anyhow!("{}: no normal completion for final value {value:?}", at()))?;
            if !normal.completion.is_finite() {
                bail!("normal completion for final value {value:?} is {}", normal.completion);
            }
            match point.completion {
                None => Ok(Status::Resolved(0.0)),
                Some(c) if c.is_finite() => Ok(Status::Resolved(c - normal.completion)),
                Some(c) => bail!("{}: completion is {c}", at()),
            }
        }
    }
}

/// Passes of one edge by index, checked.
fn passes(session: &Session, edge: Edge) -> Result<Vec<&Pass>> {
    let mut passes: Vec<&Pass> = session.passes.iter().filter(|p| p.edge == edge).collect();
    if passes.is_empty() {
        bail!("{edge}: the session has no passes");
    }
    passes.sort_by_key(|p| p.index);
    for pair in passes.windows(2) {
        if pair[0].index == pair[1].index {
            bail!("{edge}: pass {} is recorded twice", pair[0].index);
        }
    }
    for p in &passes {
        if !(p.centre.is_finite() && p.window.is_finite() && p.window > 0.0 && p.count > 0) {
            bail!("{edge} pass {}: centre {:e}, window {:e}, {} points", p.index, p.centre, p.window, p.count);
        }
    }
    Ok(passes)
}

fn pass(session: &Session, edge: Edge, index: usize) -> Result<&Pass> {
    session
        .passes
        .iter()
        .find(|p| p.edge == edge && p.index == index)
        .ok_or_else(|| anyhow!("{edge}: a point names pass {index}, which the session does not hold"))
}

/// Grid cell of a pass that holds an offset.
fn cell_index(pass: &Pass, offset: f64) -> Result<usize> {
    let position = (offset - pass.centre) / pass.spacing() + 0.5 * pass.count as f64 - 0.5;
    let j = position.round();
    if !(j >= 0.0 && j < pass.count as f64) {
        bail!("{} pass {}: offset {offset:e} lies outside the pass's window", pass.edge, pass.index);
    }
    Ok(j as usize)
}

fn cell(pass: &Pass, j: usize) -> (f64, f64) {
    let edge = |k: usize| pass.centre + pass.window * (k as f64 / pass.count as f64 - 0.5);
    (edge(j), edge(j + 1))
}

/// Deepest resolution time of one pass. An unresolved point's bound, the transient's end,
/// says little of its r, so it counts only in a pass with no resolved point.
fn deepest_resolution(session: &Session, pass: &Pass) -> Result<f64> {
    let mut deepest = f64::NEG_INFINITY;
    let mut bound = f64::NEG_INFINITY;
    for p in session.points.iter().filter(|p| p.kind == Kind::Search && p.edge == pass.edge && p.pass == pass.index) {
        match status(session, p)? {
            Status::Resolved(r) => deepest = deepest.max(r),
            Status::Censored(b) => bound = bound.max(b),
        }
    }
    if deepest == f64::NEG_INFINITY {
        deepest = bound;
    }
    if deepest == f64::NEG_INFINITY {
        bail!("{} pass {} has no search points", pass.edge, pass.index);
    }
    Ok(deepest)
}

/// Fitted points of one data edge seen from its balance point.
struct EdgeView {
    edge: Edge,
    /// Per side, the points located on it, nearest first: (distance from balance, status).
    early: Vec<(f64, Status)>,
    late: Vec<(f64, Status)>,
    /// Per side, the offsets the points stand for, as distances from balance (near, far) with
    /// the status of the point that stands for them.
    early_widths: Vec<(f64, f64, Status)>,
    late_widths: Vec<(f64, f64, Status)>,
    /// Half the deepest bracket: an unresolved point this close sits at the balance point
    /// itself, on neither side.
    core: f64,
}

impl EdgeView {
    fn located(&self, side: Side) -> &[(f64, Status)] {
        match side {
            Side::Early => &self.early,
            Side::Late => &self.late,
        }
    }

    fn widths(&self, side: Side) -> &[(f64, f64, Status)] {
        match side {
            Side::Early => &self.early_widths,
            Side::Late => &self.late_widths,
        }
    }

    /// A side is silent when its output never leaves the final band: no fitted point on it
    /// resolves after r = 0 or is unresolved, but for an unresolved point inside the deepest
    /// bracket. Its unresolved window is 0 at every r > 0.
    fn silent(&self, side: Side) -> bool {
        !self.located(side).iter().any(|&(distance, status)| match status {
            Status::Resolved(r) => r > 0.0,
            Status::Censored(_) => distance >= self.core,
        })
    }

    /// Sides that are not silent; at least one.
    fn active_sides(&self) -> Result<Vec<Side>> {
        let active: Vec<Side> = Side::BOTH.into_iter().filter(|&side| !self.silent(side)).collect();
        if active.is_empty() {
            return Err(silent_edge(self.edge));
        }
        Ok(active)
    }
}

fn silent_edge(edge: Edge) -> anyhow::Error {
    anyhow!(
        "{edge} edge: both sides of the balance point are silent at the output; no point is unresolved or \
         resolves after r = 0"
    )
}

/// Each fitted point stands for its grid cell less the windows of the deeper fitted passes.
fn edge_view(session: &Session, edge: Edge) -> Result<EdgeView> {
    let fitted: Vec<&Pass> = passes(session, edge)?.into_iter().filter(|p| !p.floor).collect();
    let balance = balance(session, edge)?;
    let core = 0.5 * deepest_bracket(session, edge)?.width();
    let mut view = EdgeView {
        edge,
        early: Vec::new(),
        late: Vec::new(),
        early_widths: Vec::new(),
        late_widths: Vec::new(),
        core,
    };
    let mut cells = HashSet::new();
    for point in session.points.iter().filter(|p| p.kind == Kind::Search && p.edge == edge) {
        let pass = pass(session, edge, point.pass)?;
        if pass.floor {
            continue;
        }
        if !point.offset.is_finite() {
            bail!("{edge} pass {}: offset {} is not finite", pass.index, point.offset);
        }
        let status = status(session, point)?;
        let j = cell_index(pass, point.offset)?;
        if !cells.insert((pass.index, j)) {
            bail!("{edge} pass {}: two points in grid cell {j}", pass.index);
        }
        let mut pieces = vec![cell(pass, j)];
        for deeper in fitted.iter().filter(|p| p.index > pass.index) {
            let (low, high) = (deeper.centre - 0.5 * deeper.window, deeper.centre + 0.5 * deeper.window);
            pieces = pieces
                .into_iter()
                .flat_map(|(a, b)| [(a, b.min(low)), (a.max(high), b)])
                .filter(|(a, b)| a < b)
                .collect();
        }
        for (a, b) in pieces {
            let (near, far) = (a - balance, b - balance);
            if near < 0.0 {
                view.early_widths.push(((-far).max(0.0), -near, status));
            }
            if far > 0.0 {
                view.late_widths.push((near.max(0.0), far, status));
            }
        }
        let distance = point.offset - balance;
        if distance < 0.0 {
            view.early.push((-distance, status));
        } else {
            view.late.push((distance, status));
        }
    }
    view.early.sort_by(|a, b| a.0.total_cmp(&b.0));
    view.late.sort_by(|a, b| a.0.total_cmp(&b.0));
    Ok(view)
}

#[cfg(test)]
pub(crate) mod synthetic {
    use crate::points::{Edge, Final, Kind, Normal, Pass, Point, Session};

    use rand::{Rng, SeedableRng};
    use rand_chacha::ChaCha8Rng;

    pub const TAU: f64 = 20e-12;
    pub const WINDOW: f64 = 100e-12;
    /// Centre of the first pass.
    pub const CENTRE: f64 = 2e-10;
    pub const HIGH: f64 = 0.42e-9;
    pub const LOW: f64 = 0.37e-9;
    pub const STOP: f64 = 4e-9;

    /// Ideal exponential cell on one data edge: r = tau ln(a_side / distance).
    #[derive(Clone, Copy, Debug)]
    pub struct Cell {
        pub tau: f64,
        pub balance: f64,
        pub early: f64,
        pub late: f64,
        /// Distance below which r stops growing, as at a numerical floor; 0 for none.
        pub floor: f64,
    }

    impl Cell {
        pub fn point(&self, edge: Edge, pass: &Pass, offset: f64, kind: Kind) -> Point {
            let u = offset - self.balance;
            let distance = u.abs().max(self.floor);
            let (final_value, completion) = if u < 0.0 {
                let r = (self.tau * (self.early / distance).ln()).max(0.0);
                (edge.captured(), Some(normal(edge.captured()) + r))
            } else {
                let old = match edge.captured() {
                    Final::High => Final::Low,
                    _ => Final::High,
                };
                let r = self.tau * (self.late / distance).ln();
                (old, (r >= 0.0).then(|| normal(old) + r))
            };
            Point { kind, edge, pass: pass.index, level: pass.level, offset, final_value, completion, stop: STOP }
        }
    }

    pub fn normal(value: Final) -> f64 {
        match value {
            Final::High => HIGH,
            _ => LOW,
        }
    }

    /// Unequal sides, differently on the two edges; each edge's window is WINDOW.
    pub fn cells(rise: f64, fall: f64) -> [(Edge, Cell); 2] {
        [
            (Edge::Rise, Cell { tau: TAU, balance: rise, early: 0.6 * WINDOW, late: 0.4 * WINDOW, floor: 0.0 }),
            (Edge::Fall, Cell { tau: TAU, balance: fall, early: 0.45 * WINDOW, late: 0.55 * WINDOW, floor: 0.0 }),
        ]
    }

    /// Sides as in `cells`, with the late side silent at the output on both edges.
    pub fn silent_late(rise: f64, fall: f64) -> [(Edge, Cell); 2] {
        cells(rise, fall).map(|(edge, cell)| (edge, Cell { late: 0.0, ..cell }))
    }

    /// Window of a session, seconds: the mean over the edges of both sides' coefficients.
    pub fn window(cells: &[(Edge, Cell); 2]) -> f64 {
        cells.iter().map(|(_, c)| c.early + c.late).sum::<f64>() / 2.0
    }

    /// Balance positions (rise, fall) within 150 ps of the first pass's centre, fixed seed.
    pub fn positions() -> Vec<(f64, f64)> {
        let mut rng = ChaCha8Rng::seed_from_u64(0x5eed_0001);
        (0..8).map(|_| (CENTRE + rng.gen_range(-150e-12..150e-12), CENTRE + rng.gen_range(-150e-12..150e-12))).collect()
    }

    /// Session as the search loop builds it: 24 points over 500 ps, then 12 points over a
    /// window ten times narrower centred on the bracket's midpoint.
    pub fn session(cells: [(Edge, Cell); 2], centre: f64, count: usize) -> Session {
        let mut session = Session {
            normal_high: Some(Normal { completion: HIGH, clock_to_q: 0.35e-9 }),
            normal_low: Some(Normal { completion: LOW, clock_to_q: 0.31e-9 }),
            passes: Vec::new(),
            points: Vec::new(),
        };
        for (edge, cell) in cells {
            let (mut centre, mut window, mut points) = (centre, 500e-12, 24);
            for index in 0..count {
                let pass =
                    Pass { edge, index, level: index.min(4) as u32, centre, window, count: points, floor: false };
                for j in 0..points {
                    session.points.push(cell.point(edge, &pass, pass.offset(j), Kind::Search));
                }
                session.passes.push(pass);
                centre = super::bracket(&session, edge, index).unwrap().midpoint();
                window /= 10.0;
                points = 12;
            }
        }
        session
    }
}

#[cfg(test)]
mod tests {
    use super::synthetic::{self, cells, Cell, TAU, WINDOW};
    use super::*;
    use std::f64::consts::LN_10;

    fn session() -> Session {
        synthetic::session(cells(2.0613e-10, 1.4377e-10), 2e-10, 8)
    }

    /// The deepest pass's nearest late point made unresolved, as a point that sits at the
    /// balance point and outlasts the transient.
    fn with_unresolved_core(mut session: Session, edge: Edge) -> Session {
        let deepest = session.passes.iter().filter(|p| p.edge == edge).map(|p| p.index).max().unwrap();
        let balance = balance(&session, edge).unwrap();
        let nearest = session
            .points
            .iter_mut()
            .filter(|p| p.edge == edge && p.pass == deepest && p.offset > balance)
            .min_by(|a, b| a.offset.total_cmp(&b.offset))
            .unwrap();
        nearest.final_value = Final::Unresolved;
        nearest.completion = None;
        session
    }

    #[test]
    fn unresolved_point_inside_the_deepest_bracket_leaves_a_side_silent() {
        let base = synthetic::session(synthetic::silent_late(2.0613e-10, 1.4377e-10), 2e-10, 8);
        let reference = range(&base).unwrap();
        // the unresolved point takes the late end of the bracket, which then widens past it
        let session = with_unresolved_core(base, Edge::Rise);
        let view = edge_view(&session, Edge::Rise).unwrap();
        assert!(view.silent(Side::Late));
        let shifted = range(&session).unwrap();
        assert!(shifted.last > 0.5 * reference.last, "{shifted:?} against {reference:?}");
        assert!(count::fit(&session, shifted).is_ok());
    }

    #[test]
    fn unresolved_point_outside_the_bracket_makes_a_side_active() {
        let mut session = synthetic::session(synthetic::silent_late(2.0613e-10, 1.4377e-10), 2e-10, 8);
        let far = session
            .points
            .iter_mut()
            .filter(|p| p.edge == Edge::Rise && p.pass == 1 && p.final_value == Final::Low)
            .max_by(|a, b| a.offset.total_cmp(&b.offset))
            .unwrap();
        far.final_value = Final::Unresolved;
        far.completion = None;
        let view = edge_view(&session, Edge::Rise).unwrap();
        assert!(!view.silent(Side::Late));
    }

    #[test]
    fn slope_scatter_just_past_a_quarter_in_both_directions() {
        use Slope::{Censored, Measured, Missing};
        let steady = [Measured(55.0), Measured(60.0), Measured(70.0), Measured(70.0), Measured(70.0)];
        let with = |last: Slope| {
            let mut s = steady.to_vec();
            s.push(last);
            first_scattered(&s)
        };
        assert_eq!(first_scattered(&steady), None);
        assert_eq!(with(Measured(70.0 * 1.24)), None);
        assert_eq!(with(Measured(70.0 * 1.26)), Some(5));
        assert_eq!(with(Measured(70.0 * 0.76)), None);
        assert_eq!(with(Measured(70.0 * 0.74)), Some(5));
        assert_eq!(with(Missing), None);
        let mut missing_above = steady.to_vec();
        missing_above[4] = Missing;
        missing_above.push(Measured(70.0 * 1.26));
        assert_eq!(first_scattered(&missing_above), Some(5));
        // passes 0 and 1 are never judged, nor used as the reference
        assert_eq!(first_scattered(&[Measured(10.0), Measured(500.0), Measured(70.0), Measured(71.0)]), None);
        // a pass that holds an unresolved point is neither judged nor a reference
        assert_eq!(with(Censored), None);
        let mut censored_above = steady.to_vec();
        censored_above[4] = Censored;
        censored_above.push(Measured(70.0 * 1.26));
        assert_eq!(first_scattered(&censored_above), Some(5));
        censored_above[2] = Measured(100.0);
        censored_above[3] = Censored;
        assert_eq!(first_scattered(&censored_above), None, "reference 100 ps from pass 2 alone");
    }

    #[test]
    fn a_scattered_deepest_pass_is_below_the_floor() {
        let silent = || synthetic::session(synthetic::silent_late(2.0613e-10, 1.4377e-10), 2e-10, 8);
        let mut session = silent();
        let deepest = session.passes.iter().map(|p| p.index).max().unwrap();
        // the completions of the deepest pass's resolving points in reverse order of offset, as
        // the simulator's scatter: same deepest r, slope of the wrong sign
        for edge in Edge::BOTH {
            let mut resolving: Vec<&mut Point> = session
                .points
                .iter_mut()
                .filter(|p| p.edge == edge && p.pass == deepest && p.completion.is_some())
                .collect();
            resolving.sort_by(|a, b| a.offset.total_cmp(&b.offset));
            let mut completions: Vec<Option<f64>> = resolving.iter().map(|p| p.completion).collect();
            completions.reverse();
            for (p, c) in resolving.iter_mut().zip(completions) {
                p.completion = c;
            }
        }
        let mut clean = silent();
        mark_floor(&mut clean).unwrap();
        assert!(clean.passes.iter().all(|p| !p.floor));
        mark_floor(&mut session).unwrap();
        for p in &session.passes {
            assert_eq!(p.floor, p.index == deepest, "{} pass {}", p.edge, p.index);
        }
    }

    #[test]
    fn far_point_resolves_at_zero() {
        let session = session();
        for edge in Edge::BOTH {
            let mut far: Vec<&Point> = session.points.iter().filter(|p| p.edge == edge && p.pass == 0).collect();
            far.sort_by(|a, b| a.offset.total_cmp(&b.offset));
            for p in [far[0], far[far.len() - 1]] {
                assert_eq!(status(&session, p).unwrap(), Status::Resolved(0.0), "{edge} {:e}", p.offset);
            }
        }
    }

    #[test]
    fn balance_lies_in_the_deepest_bracket() {
        let session = session();
        for (edge, cell) in cells(2.0613e-10, 1.4377e-10) {
            let deepest = session.passes.iter().rfind(|p| p.edge == edge).unwrap();
            let b = balance(&session, edge).unwrap();
            assert!((b - cell.balance).abs() < 0.5 * deepest.spacing(), "{edge}: {b:e} against {:e}", cell.balance);
        }
    }

    #[test]
    fn bracket_needs_one_change_from_new_to_old() {
        let mut session = session();
        let rise = |s: &Session| bracket(s, Edge::Rise, 3);
        let found = rise(&session).unwrap();
        assert!(found.early < found.late);

        // Old value ahead of the new one.
        let mut swapped = session.clone();
        for p in swapped.points.iter_mut().filter(|p| p.edge == Edge::Rise && p.pass == 3) {
            p.final_value = if p.final_value == Final::High { Final::Low } else { Final::High };
        }
        assert!(rise(&swapped).is_err());

        // No change in the window.
        let mut lost = session.clone();
        for p in lost.points.iter_mut().filter(|p| p.edge == Edge::Rise && p.pass == 3) {
            p.final_value = Final::High;
        }
        assert!(rise(&lost).unwrap_err().to_string().contains("bracket is lost"));

        // Two changes.
        let outer = session
            .points
            .iter_mut()
            .filter(|p| p.edge == Edge::Rise && p.pass == 3)
            .min_by(|a, b| a.offset.total_cmp(&b.offset))
            .unwrap();
        outer.final_value = Final::Low;
        assert!(rise(&session).unwrap_err().to_string().contains("changes 2 times"));
    }

    #[test]
    fn unresolved_points_are_censored_at_the_later_normal() {
        let mut session = session();
        let p = session.points.iter_mut().find(|p| p.edge == Edge::Fall && p.pass == 7).unwrap();
        p.final_value = Final::Unresolved;
        p.completion = None;
        let p = p.clone();
        assert_eq!(status(&session, &p).unwrap(), Status::Censored(synthetic::STOP - synthetic::HIGH));
        session.normal_high = None;
        assert!(status(&session, &p).is_err());
    }

    #[test]
    fn nan_completion_fails() {
        let mut session = session();
        let p = session.points.iter_mut().find(|p| p.edge == Edge::Rise && p.pass == 5).unwrap();
        p.completion = Some(f64::NAN);
        assert!(range(&session).is_err());
        assert!(edge_view(&session, Edge::Rise).is_err());
    }

    #[test]
    fn widths_tile_the_first_window() {
        let session = session();
        for edge in Edge::BOTH {
            let view = edge_view(&session, edge).unwrap();
            let b = balance(&session, edge).unwrap();
            let first = session.passes.iter().find(|p| p.edge == edge && p.index == 0).unwrap();
            for (side, outer) in [
                (Side::Early, b - (first.centre - 0.5 * first.window)),
                (Side::Late, first.centre + 0.5 * first.window - b),
            ] {
                let mut widths: Vec<(f64, f64)> = view.widths(side).iter().map(|&(a, b, _)| (a, b)).collect();
                widths.sort_by(|a, b| a.0.total_cmp(&b.0));
                assert_eq!(widths[0].0, 0.0);
                for pair in widths.windows(2) {
                    assert!((pair[1].0 - pair[0].1).abs() < 1e-24, "{edge} {side:?}: gap at {:e}", pair[0].1);
                }
                let end = widths.last().unwrap().1;
                assert!((end - outer).abs() < 1e-21, "{edge} {side:?}: ends at {end:e}, window at {outer:e}");
            }
        }
    }

    #[test]
    fn range_of_the_ideal_cell() {
        let session = session();
        let range = range(&session).unwrap();
        eprintln!("range {:.2} to {:.2} ps", range.first * 1e12, range.last * 1e12);
        assert!(
            range.first > 0.8 * RANGE_START_TAUS * TAU && range.first < 1.2 * RANGE_START_TAUS * TAU,
            "{:e}",
            range.first
        );
        // Every side reaches at least the distance of the deepest spacing.
        let deepest = TAU * (0.4 * WINDOW / (500e-12 * 1e-7 / 12.0)).ln();
        assert!(range.last > deepest, "{:e} against {deepest:e}", range.last);
    }

    #[test]
    fn range_end_is_the_least_side_in_both_orders() {
        // Swapping the sides moves the shallower side; the end must follow it.
        let session = session();
        let swapped = synthetic::session(
            [
                (
                    Edge::Rise,
                    Cell { tau: TAU, balance: 2.0613e-10, early: 0.4 * WINDOW, late: 0.6 * WINDOW, floor: 0.0 },
                ),
                (
                    Edge::Fall,
                    Cell { tau: TAU, balance: 1.4377e-10, early: 0.55 * WINDOW, late: 0.45 * WINDOW, floor: 0.0 },
                ),
            ],
            2e-10,
            8,
        );
        for s in [&session, &swapped] {
            let least = Edge::BOTH
                .iter()
                .flat_map(|&edge| {
                    let view = edge_view(s, edge).unwrap();
                    Side::BOTH.map(|side| view.located(side).iter().map(|p| p.1.deepest()).fold(0.0, f64::max))
                })
                .fold(f64::INFINITY, f64::min);
            assert_eq!(range(s).unwrap().last, least);
        }
    }

    /// The first pass-2 point of an edge made unresolved with a transient that ends `bound`
    /// after the later normal completion.
    fn censor_one(session: &mut Session, edge: Edge, bound: f64) {
        let p = session.points.iter_mut().find(|p| p.edge == edge && p.pass == 2).unwrap();
        p.final_value = Final::Unresolved;
        p.completion = None;
        p.stop = synthetic::HIGH + bound;
    }

    #[test]
    fn censored_bound_just_past_the_range_end() {
        let clean = range(&session()).unwrap();
        let end = clean.last;
        let mut above = session();
        censor_one(&mut above, Edge::Rise, end + 1e-15);
        assert_eq!(range(&above).unwrap(), clean);
        let mut below = session();
        censor_one(&mut below, Edge::Rise, end - 1e-15);
        let message = range(&below).unwrap_err().to_string();
        let expected = format!(
            "rise edge: an unresolved point ends at r = {:.2} ps, below the range end {:.2} ps",
            (end - 1e-15) * 1e12,
            end * 1e12
        );
        assert!(message.starts_with(&expected), "{message}");
        assert!(message.contains("the watch after the edge is too short"), "{message}");
        // below the range start as well
        let mut start = session();
        censor_one(&mut start, Edge::Fall, 0.5 * clean.first);
        assert!(range(&start).unwrap_err().to_string().starts_with("fall edge: an unresolved point"));
    }

    #[test]
    fn first_tau_leaves_out_passes_of_unknown_depth() {
        // an unresolved point at the balance in pass 7 of both edges: the first line takes passes 4 to 6
        let core = with_unresolved_core(with_unresolved_core(session(), Edge::Rise), Edge::Fall);
        let (mut windows, mut deepest) = (Vec::new(), Vec::new());
        for pass in core.passes.iter().filter(|p| (4..7).contains(&p.index)) {
            windows.push(pass.window.ln());
            deepest.push(deepest_resolution(&core, pass).unwrap());
        }
        let expected = -RANGE_START_TAUS * line::fit(&windows, &deepest).unwrap().slope;
        let first = range(&core).unwrap().first;
        assert!((first / expected - 1.0).abs() < 1e-12, "{first:e} against {expected:e}");
        // three of the deepest four rising passes with an unresolved far point leave one
        let mut deep = session();
        for index in 5..8 {
            let far = deep
                .points
                .iter_mut()
                .filter(|p| p.edge == Edge::Rise && p.pass == index)
                .max_by(|a, b| a.offset.total_cmp(&b.offset))
                .unwrap();
            far.final_value = Final::Unresolved;
            far.completion = None;
        }
        let message = range(&deep).unwrap_err().to_string();
        assert!(message.contains("rise: 1 of the deepest 4 fitted passes"), "{message}");
        assert!(message.contains("first tau needs 2"), "{message}");
    }

    #[test]
    fn least_censored_bound_is_named_in_both_orders() {
        let end = range(&session()).unwrap().last;
        for (rise, fall, named) in [(0.5, 0.6, "rise"), (0.6, 0.5, "fall")] {
            let mut s = session();
            censor_one(&mut s, Edge::Rise, rise * end);
            censor_one(&mut s, Edge::Fall, fall * end);
            let message = range(&s).unwrap_err().to_string();
            let expected = format!("{named} edge: an unresolved point ends at r = {:.2} ps", 0.5 * end * 1e12);
            assert!(message.starts_with(&expected), "{message}");
        }
    }

    #[test]
    fn range_needs_two_fitted_passes() {
        let mut session = session();
        for p in session.passes.iter_mut().filter(|p| p.edge == Edge::Fall && p.index > 0) {
            p.floor = true;
        }
        assert!(range(&session).is_err());
    }

    #[test]
    fn missing_edge_fails() {
        let mut session = session();
        session.passes.retain(|p| p.edge == Edge::Rise);
        session.points.retain(|p| p.edge == Edge::Rise);
        assert!(range(&session).unwrap_err().to_string().contains("fall"));
    }

    fn profile(lengthening: &[f64]) -> Vec<(f64, Option<f64>)> {
        let mut deepest = 0.0;
        let mut rows = vec![((1e-11f64).ln(), Some(0.0))];
        for (k, l) in lengthening.iter().enumerate() {
            deepest += l;
            rows.push(((1e-11 * 10f64.powi(-(k as i32) - 1)).ln(), Some(deepest)));
        }
        rows
    }

    #[test]
    fn floor_rule_just_past_its_limit() {
        let decade = TAU * LN_10;
        let full = [decade, decade, decade];
        let under = [full.as_slice(), &[0.49 * decade, 0.49 * decade, 0.0]].concat();
        assert_eq!(floor_start(&profile(&under), TAU), Some(4));
        let over = [full.as_slice(), &[0.51 * decade, 0.51 * decade, 0.51 * decade]].concat();
        assert_eq!(floor_start(&profile(&over), TAU), None);
        // One short pass either side of a full one is no floor.
        let single = [full.as_slice(), &[0.2 * decade, decade, 0.2 * decade]].concat();
        assert_eq!(floor_start(&profile(&single), TAU), None);
        let both_orders = [full.as_slice(), &[decade, 0.2 * decade, 0.3 * decade]].concat();
        assert_eq!(floor_start(&profile(&both_orders), TAU), Some(5));
        // Pass 1 is not judged; a twentyfold narrowing asks for half of tau ln 20.
        let early = profile(&[0.1 * decade, 0.1 * decade, decade, decade]);
        assert_eq!(floor_start(&early, TAU), None);
        let mut twentyfold = profile(&[decade, decade, 0.49 * TAU * 20f64.ln(), 0.0]);
        twentyfold[2].0 = twentyfold[3].0 + 20f64.ln();
        assert_eq!(floor_start(&twentyfold, TAU), Some(3));
        twentyfold[3].1 = twentyfold[2].1.map(|d| d + 0.51 * TAU * 20f64.ln());
        twentyfold[4].1 = twentyfold[3].1;
        assert_eq!(floor_start(&twentyfold, TAU), None);
    }

    #[test]
    fn passes_of_unknown_depth_are_never_short() {
        let decade = TAU * LN_10;
        let under = [&[decade, decade, decade][..], &[0.49 * decade, 0.49 * decade, 0.0]].concat();
        // Pass 5 unknown: neither it nor pass 6 is short, so no two short passes in a row remain.
        let mut unknown = profile(&under);
        unknown[5].1 = None;
        assert_eq!(floor_start(&unknown, TAU), None);
        // Passes 4 and 5 short above an unknown pass 6 still start the floor at 4.
        let mut below = profile(&under);
        below[6].1 = None;
        assert_eq!(floor_start(&below, TAU), Some(4));
    }

    #[test]
    fn floor_tau_from_every_pass() {
        let decade = TAU * LN_10;
        let tau = profile_tau(&profile(&[decade; 5])).unwrap();
        assert!((tau / TAU - 1.0).abs() < 1e-12);
        assert!(profile_tau(&profile(&[0.0, 0.0, 0.0, 0.0])).is_err());
        assert!(profile_tau(&profile(&[-decade, -decade])).is_err());
        // Passes of unknown depth stay out of the line.
        let mut censored = profile(&[decade; 5]);
        censored[4].1 = None;
        censored[5].1 = None;
        assert!((profile_tau(&censored).unwrap() / TAU - 1.0).abs() < 1e-12);
    }

    fn floor_session() -> Session {
        let mut cells = cells(2.0613e-10, 1.4377e-10);
        for (_, cell) in cells.iter_mut() {
            cell.floor = 1e-15;
        }
        synthetic::session(cells, 2e-10, 10)
    }

    #[test]
    fn floor_passes_are_marked() {
        let mut session = floor_session();
        mark_floor(&mut session).unwrap();
        for edge in Edge::BOTH {
            let marks: Vec<bool> = passes(&session, edge).unwrap().iter().map(|p| p.floor).collect();
            eprintln!("{edge}: floor marks {marks:?}");
            // Windows of passes 6 on lie inside the floor distance; spacings of passes 0 to 3 are
            // 40 times it or more.
            assert!(marks[..4].iter().all(|&f| !f), "{edge}: {marks:?}");
            assert!(marks[6..].iter().all(|&f| f), "{edge}: {marks:?}");
            let start = marks.iter().position(|&f| f).unwrap();
            assert!(marks[start..].iter().all(|&f| f), "{edge}: {marks:?}");
        }
        // Marks are recomputed, not kept.
        let mut clean = synthetic::session(cells(2.0613e-10, 1.4377e-10), 2e-10, 8);
        clean.passes[3].floor = true;
        mark_floor(&mut clean).unwrap();
        assert!(clean.passes.iter().all(|p| !p.floor));
    }

    #[test]
    fn check_points_take_the_place_of_their_search_points() {
        let mut session = session();
        let pass = session.passes.iter().find(|p| p.edge == Edge::Fall && p.index == 7).unwrap().clone();
        let mut check = session.points.iter().find(|p| p.edge == Edge::Fall && p.pass == 7).unwrap().clone();
        check.kind = Kind::Check;
        check.level = 5;
        check.completion = check.completion.map(|c| c + 1e-12);
        session.points.push(check.clone());
        let view = with_checks(&session).unwrap();
        assert_eq!(view.points.len(), session.points.len() - 1);
        let cell = cell_index(&pass, check.offset).unwrap();
        let rerun: Vec<&Point> = view
            .points
            .iter()
            .filter(|p| p.edge == Edge::Fall && p.pass == 7 && cell_index(&pass, p.offset).unwrap() == cell)
            .collect();
        assert_eq!(rerun.len(), 1);
        assert_eq!((rerun[0].kind, rerun[0].level, rerun[0].completion), (Kind::Search, 5, check.completion));

        session.points.push(check.clone());
        assert!(with_checks(&session).unwrap_err().to_string().contains("two check points"));
        session.points.pop();
        session.points.last_mut().unwrap().offset = pass.centre + pass.window;
        assert!(with_checks(&session).is_err());
    }

    fn located(statuses: &[Status]) -> Vec<(f64, Status)> {
        statuses.iter().enumerate().map(|(i, &s)| ((i + 1) as f64 * 1e-15, s)).collect()
    }

    #[test]
    fn silent_side_just_past_its_limit() {
        let view = |late: &[Status]| EdgeView {
            edge: Edge::Fall,
            core: 0.0,
            early: located(&[Status::Resolved(30e-12), Status::Resolved(0.0)]),
            late: located(late),
            early_widths: Vec::new(),
            late_widths: Vec::new(),
        };
        let zero = Status::Resolved(0.0);
        let cases = [
            (vec![zero, zero, zero], true),
            (vec![Status::Resolved(-1e-13), zero], true),
            (vec![Status::Resolved(1e-18), zero, zero], false),
            (vec![zero, zero, Status::Resolved(1e-18)], false),
            (vec![zero, Status::Censored(0.0)], false),
        ];
        for (late, silent) in cases {
            let view = view(&late);
            assert_eq!(view.silent(Side::Late), silent, "{late:?}");
            assert!(!view.silent(Side::Early));
            let active = if silent { vec![Side::Early] } else { vec![Side::Early, Side::Late] };
            assert_eq!(view.active_sides().unwrap(), active, "{late:?}");
        }
        let both = EdgeView { early: located(&[zero, zero]), ..view(&[zero]) };
        let message = both.active_sides().unwrap_err().to_string();
        assert!(message.contains("fall edge") && message.contains("silent"), "{message}");
    }

    fn silent_session(cells: [(Edge, Cell); 2]) -> Session {
        synthetic::session(cells, 2e-10, 8)
    }

    #[test]
    fn late_sides_silent_on_both_edges() {
        let session = silent_session(synthetic::silent_late(2.0613e-10, 1.4377e-10));
        assert_eq!(active_sides(&session).unwrap(), [(Edge::Rise, Side::Early), (Edge::Fall, Side::Early)]);
        for edge in Edge::BOTH {
            let view = edge_view(&session, edge).unwrap();
            assert!(view.late.iter().all(|&(_, s)| s == Status::Resolved(0.0)), "{edge}");
        }
        let range = range(&session).unwrap();
        assert!(
            range.first > 0.8 * RANGE_START_TAUS * TAU && range.first < 1.2 * RANGE_START_TAUS * TAU,
            "{:e}",
            range.first
        );
    }

    /// Expected end of the range: the least deepest r of the active sides, and beside a silent side
    /// the active side's deepest r at SILENT_MARGIN bracket widths or more.
    fn least_reach(session: &Session) -> (f64, Edge) {
        let mut least = (f64::INFINITY, Edge::Rise);
        for edge in Edge::BOTH {
            let view = edge_view(session, edge).unwrap();
            let active = view.active_sides().unwrap();
            let margin =
                if active.len() == 1 { SILENT_MARGIN * deepest_bracket(session, edge).unwrap().width() } else { 0.0 };
            for side in active {
                let deepest = view
                    .located(side)
                    .iter()
                    .filter(|p| p.0 >= margin)
                    .map(|p| p.1.deepest())
                    .fold(f64::NEG_INFINITY, f64::max);
                if deepest < least.0 {
                    least = (deepest, edge);
                }
            }
        }
        least
    }

    #[test]
    fn range_end_is_the_least_active_side_in_both_orders() {
        // The shallower early side moves from the fall edge to the rise edge.
        let ahead = synthetic::silent_late(2.0613e-10, 1.4377e-10);
        let mut behind = ahead;
        behind[0].1.early = 0.45 * WINDOW;
        behind[1].1.early = 0.6 * WINDOW;
        let mut shallower = Vec::new();
        for cells in [ahead, behind] {
            let session = silent_session(cells);
            let (least, edge) = least_reach(&session);
            let range = range(&session).unwrap();
            eprintln!(
                "late sides silent: range {:.2} to {:.2} ps, set by {edge}",
                range.first * 1e12,
                range.last * 1e12
            );
            assert_eq!(range.last, least);
            shallower.push(edge);
        }
        assert_eq!(shallower, [Edge::Fall, Edge::Rise]);
    }

    #[test]
    fn range_stops_short_of_the_balance_beside_a_silent_side() {
        let session = silent_session(synthetic::silent_late(2.0613e-10, 1.4377e-10));
        let range = range(&session).unwrap();
        for edge in Edge::BOTH {
            let view = edge_view(&session, edge).unwrap();
            let margin = SILENT_MARGIN * deepest_bracket(&session, edge).unwrap().width();
            let nearest = view.early.iter().find(|p| p.0 >= margin).unwrap();
            assert!(range.last <= nearest.1.deepest(), "{edge}");
            // Without the margin the nearest early point would set the end.
            assert!(view.early[0].1.deepest() > nearest.1.deepest() + 2.0 * TAU, "{edge}");
        }
    }

    #[test]
    fn margin_just_past_its_limit() {
        let unit = 1e-18;
        // r rises again past 10 units, so the deepest point beyond the margin is not the nearest.
        let view = EdgeView {
            edge: Edge::Rise,
            core: 0.0,
            early: vec![
                (9.999 * unit, Status::Resolved(50e-12)),
                (10.0 * unit, Status::Resolved(30e-12)),
                (20.0 * unit, Status::Resolved(40e-12)),
                (30.0 * unit, Status::Censored(90e-12)),
                (40.0 * unit, Status::Resolved(10e-12)),
            ],
            late: Vec::new(),
            early_widths: Vec::new(),
            late_widths: Vec::new(),
        };
        assert_eq!(deepest_beyond(&view, Side::Early, 0.0).unwrap(), 50e-12);
        assert_eq!(deepest_beyond(&view, Side::Early, 9.999 * unit).unwrap(), 50e-12);
        assert_eq!(deepest_beyond(&view, Side::Early, 10.0 * unit).unwrap(), 40e-12);
        assert_eq!(deepest_beyond(&view, Side::Early, 20.001 * unit).unwrap(), 10e-12);
        assert!(deepest_beyond(&view, Side::Early, 40.001 * unit).is_err());
        assert!(deepest_beyond(&view, Side::Late, 0.0).is_err());
    }

    #[test]
    fn one_edge_silent_late_and_one_active() {
        let mut cells = cells(2.0613e-10, 1.4377e-10);
        cells[0].1.late = 0.0;
        let session = silent_session(cells);
        assert_eq!(
            active_sides(&session).unwrap(),
            [(Edge::Rise, Side::Early), (Edge::Fall, Side::Early), (Edge::Fall, Side::Late)]
        );
        let (least, edge) = least_reach(&session);
        eprintln!("rise late silent: range end set by {edge}");
        assert_eq!(range(&session).unwrap().last, least);
    }

    #[test]
    fn edge_silent_on_both_sides_fails() {
        for edge in Edge::BOTH {
            let mut cells = cells(2.0613e-10, 1.4377e-10);
            let k = Edge::BOTH.iter().position(|&e| e == edge).unwrap();
            cells[k].1.early = 0.0;
            cells[k].1.late = 0.0;
            let mut session = silent_session(cells);
            let name = format!("{edge} edge");
            for message in [
                active_sides(&session).unwrap_err().to_string(),
                range(&session).unwrap_err().to_string(),
                mark_floor(&mut session).unwrap_err().to_string(),
            ] {
                assert!(message.contains(&name) && message.contains("silent"), "{message}");
            }
        }
    }

    #[test]
    fn prediction_uses_the_side_coefficient() {
        let fit = Fit {
            tau: TAU,
            window: WINDOW,
            samples: Vec::new(),
            residuals: Vec::new(),
            sides: vec![(Edge::Rise, 60e-12, 40e-12), (Edge::Fall, 45e-12, 55e-12)],
            bins: Vec::new(),
            bin_residuals: Vec::new(),
        };
        let d = 1e-15;
        let cases = [
            (Edge::Rise, Side::Early, 60e-12),
            (Edge::Rise, Side::Late, 40e-12),
            (Edge::Fall, Side::Early, 45e-12),
            (Edge::Fall, Side::Late, 55e-12),
        ];
        for (edge, side, a) in cases {
            let r = predict(&fit, edge, side, d).unwrap();
            assert!((r - TAU * (a / d).ln()).abs() < 1e-24, "{edge} {side:?}");
        }
        assert!((predict(&fit, Edge::Rise, Side::Early, 60e-12 * (-3.0f64).exp()).unwrap() - 3.0 * TAU).abs() < 1e-24);
        assert!(predict(&fit, Edge::Rise, Side::Early, 0.0).is_err());
        assert!(predict(&fit, Edge::Rise, Side::Early, f64::NAN).is_err());
        let rise_only = Fit { sides: vec![(Edge::Rise, 60e-12, 40e-12)], ..fit.clone() };
        assert!(predict(&rise_only, Edge::Fall, Side::Late, d).is_err());
        let silent = Fit { sides: vec![(Edge::Rise, 60e-12, 0.0), (Edge::Fall, 45e-12, 55e-12)], ..fit };
        let message = predict(&silent, Edge::Rise, Side::Late, d).unwrap_err().to_string();
        assert!(message.contains("rise late side is silent"), "{message}");
        assert!(predict(&silent, Edge::Rise, Side::Early, d).is_ok());
        let negative = Fit { sides: vec![(Edge::Rise, 60e-12, -1e-30)], ..silent };
        assert!(predict(&negative, Edge::Rise, Side::Late, d).is_err());
    }
    /// Check points of one pass of the ideal session, the cell and its grid both moved by
    /// `share` of the pass's window, so the bracket one level tighter moves by exactly that.
    fn moved_checks(session: &Session, edge: Edge, index: usize, share: f64) -> Vec<Point> {
        let (_, cell) = cells(2.0613e-10, 1.4377e-10).into_iter().find(|(e, _)| *e == edge).unwrap();
        let pass = session.passes.iter().find(|p| p.edge == edge && p.index == index).unwrap();
        let shift = share * pass.window;
        let moved = Cell { balance: cell.balance + shift, ..cell };
        let tighter = Pass { centre: pass.centre + shift, level: 5, ..pass.clone() };
        (0..pass.count).map(|j| moved.point(edge, pass, tighter.offset(j), Kind::Check)).collect()
    }

    /// Check points of passes `upper` and `upper + 1` as the tolerance check places them, from the
    /// cell with its balance point moved by `share` of the first's window: the first on its old centre, the
    /// second centred on the first's new bracket.
    fn translated_checks(session: &Session, edge: Edge, upper: usize, share: f64) -> Vec<Point> {
        let (_, cell) = cells(2.0613e-10, 1.4377e-10).into_iter().find(|(e, _)| *e == edge).unwrap();
        let first = session.passes.iter().find(|p| p.edge == edge && p.index == upper).unwrap().clone();
        // towards the window's centre, so that the bracket stays inside it
        let shift = share * first.window * (first.centre - cell.balance).signum();
        let moved = Cell { balance: cell.balance + shift, ..cell };
        let mut points: Vec<Point> = (0..first.count).map(|j| moved.point(edge, &first, first.offset(j), Kind::Check)).collect();
        let mut view = session.clone();
        view.points.extend(points.clone());
        let centre = bracket_of(&view, edge, upper, Kind::Check).unwrap().midpoint();
        let lower = session.passes.iter().find(|p| p.edge == edge && p.index == upper + 1).unwrap();
        let second = Pass { centre, ..lower.clone() };
        points.extend((0..second.count).map(|j| moved.point(edge, &second, second.offset(j), Kind::Check)));
        points
    }

    /// `points` with the resolution time of each point of pass `index` scaled by `factor`.
    fn stretched(mut points: Vec<Point>, index: usize, factor: f64) -> Vec<Point> {
        for p in points.iter_mut().filter(|p| p.pass == index) {
            let normal = synthetic::normal(p.final_value);
            p.completion = p.completion.map(|c| normal + factor * (c - normal));
        }
        points
    }

    fn marks(session: &Session, edge: Edge) -> Vec<usize> {
        passes(session, edge).unwrap().iter().filter(|p| p.floor).map(|p| p.index).collect()
    }

    #[test]
    fn each_side_of_the_balance_point_is_judged_by_its_own_slopes() {
        use Slope::*;
        let steady = vec![Measured(10.0), Measured(40.0), Measured(60.0), Measured(61.0), Measured(59.0), Measured(60.0)];
        // a side whose slopes run 20 percent above the other's is steady on its own
        let steeper: Vec<Slope> = steady.iter().map(|s| if let Measured(v) = s { Measured(1.2 * v) } else { *s }).collect();
        assert_eq!(first_scattered_side(&[steady.clone(), steeper.clone()]), None);
        // the shallower first scattered pass of either side, whichever side it is on
        let mut at_four = steady.clone();
        at_four[4] = Measured(61.0 * 1.26);
        let mut at_five = steeper.clone();
        at_five[5] = Measured(72.0 * 0.74);
        assert_eq!(first_scattered_side(&[at_four.clone(), at_five.clone()]), Some(4));
        assert_eq!(first_scattered_side(&[at_five, at_four]), Some(4));
        // a side with too few points in a pass is not judged there
        let mut few = steeper;
        few[3] = Missing;
        assert_eq!(first_scattered_side(&[steady, few]), None);
        // three points make a slope, two do not
        let line = |n: usize| -> Vec<(f64, f64)> { (0..n).map(|i| (-(30.0 + i as f64), 60e-12 * (30.0 + i as f64))).collect() };
        assert!(matches!(side_slope(&line(3)), Measured(s) if (s - 60e-12).abs() < 1e-24));
        assert_eq!(side_slope(&line(2)), Missing);
    }

    #[test]
    fn bracket_shift_just_past_its_limit() {
        for (share, marked) in [(BRACKET_SHIFT - 1e-3, vec![]), (BRACKET_SHIFT + 1e-3, vec![7])] {
            let mut s = session();
            let checks = moved_checks(&s, Edge::Rise, 7, share);
            s.points.extend(checks);
            let shifts = bracket_shifts(&s, Edge::Rise).unwrap();
            assert_eq!(shifts.len(), 1);
            assert!((shifts[0].1 - share).abs() < 1e-6, "{shifts:?}");
            mark_floor(&mut s).unwrap();
            assert_eq!(marks(&s, Edge::Rise), marked, "share {share}");
            assert!(marks(&s, Edge::Fall).is_empty());
        }
    }

    #[test]
    fn first_moved_pass_starts_the_floor_in_both_orders() {
        for (six, seven, marked) in [(0.3, 0.1, vec![6, 7]), (0.1, 0.3, vec![7])] {
            let mut s = session();
            let checks = [moved_checks(&s, Edge::Fall, 6, six), moved_checks(&s, Edge::Fall, 7, seven)].concat();
            s.points.extend(checks);
            mark_floor(&mut s).unwrap();
            assert_eq!(marks(&s, Edge::Fall), marked, "pass 6 moved {six}, pass 7 {seven}");
            assert!(marks(&s, Edge::Rise).is_empty());
        }
    }

    #[test]
    fn a_pass_moved_with_the_whole_curve_stays_above_the_floor() {
        let mut s = session();
        s.points.extend(translated_checks(&s, Edge::Rise, 6, 0.4));
        let reruns = reruns(&s, Edge::Rise).unwrap();
        assert_eq!(reruns.iter().map(|r| r.index).collect::<Vec<_>>(), [6, 7]);
        assert!(reruns[0].shift > 0.35 && reruns[0].departure.is_some_and(|d| d < 0.05), "{reruns:?}");
        // the deepest pass searched again has no deeper one to place its balance point
        assert!(reruns[1].shift > BRACKET_SHIFT && reruns[1].departure.is_none(), "{reruns:?}");
        mark_floor(&mut s).unwrap();
        assert_eq!(marks(&s, Edge::Rise), [7]);
        assert!(marks(&s, Edge::Fall).is_empty());
    }

    #[test]
    fn a_moved_pass_off_the_curve_just_past_the_bound_is_below_the_floor() {
        // r of about 270 ps at pass 6, so the bound is its 5 percent and a stretch of r by 1 + 5
        // percent departs by about one bound
        for (factor, marked) in [(1.049, vec![7]), (1.051, vec![6, 7]), (0.951, vec![7]), (0.949, vec![6, 7])] {
            let mut s = session();
            s.points.extend(stretched(translated_checks(&s, Edge::Fall, 6, 0.4), 6, factor));
            let departure = reruns(&s, Edge::Fall).unwrap()[0].departure.unwrap();
            assert!((departure - (factor - 1.0f64).abs() / 0.05).abs() < 0.03, "factor {factor}: {departure}");
            mark_floor(&mut s).unwrap();
            assert_eq!(marks(&s, Edge::Fall), marked, "factor {factor}");
        }
    }

    #[test]
    fn the_worst_point_of_a_moved_pass_counts_in_both_orders() {
        let departure = |delays: &[(usize, f64)]| {
            let mut s = session();
            let mut checks = translated_checks(&s, Edge::Rise, 6, 0.4);
            let mut sixth: Vec<usize> = (0..checks.len()).filter(|&i| checks[i].pass == 6 && checks[i].completion.is_some()).collect();
            sixth.sort_by(|&a, &b| checks[a].offset.total_cmp(&checks[b].offset));
            for &(k, late) in delays {
                let i = sixth[k];
                checks[i].completion = checks[i].completion.map(|c| c + late);
            }
            s.points.extend(checks);
            reruns(&s, Edge::Rise).unwrap()[0].departure.unwrap()
        };
        for (first, second) in [(0, 1), (1, 0)] {
            let alone = departure(&[(first, 8e-12)]);
            let other = departure(&[(second, 2e-12)]);
            assert!(alone > other, "{alone} {other}");
            let both = departure(&[(first, 8e-12), (second, 2e-12)]);
            assert!((both - alone).abs() < 1e-9, "8 ps at point {first}, 2 ps at {second}: {both} against {alone}");
        }
    }

    #[test]
    fn moved_passes_are_added_to_earlier_marks() {
        let mut s = session();
        s.passes.iter_mut().find(|p| p.edge == Edge::Rise && p.index == 7).unwrap().floor = true;
        assert!(mark_moved(&mut s).unwrap().is_empty());
        let checks = [moved_checks(&s, Edge::Fall, 6, 0.0), moved_checks(&s, Edge::Fall, 7, 0.5)].concat();
        s.points.extend(checks);
        assert_eq!(mark_moved(&mut s).unwrap(), [(Edge::Fall, 7)]);
        assert_eq!(marks(&s, Edge::Rise), [7]);
        assert_eq!(marks(&s, Edge::Fall), [7]);
    }

    #[test]
    fn garbled_check_points_fail() {
        let mut lost = session();
        let mut checks = moved_checks(&lost, Edge::Rise, 6, 0.0);
        for p in &mut checks {
            p.final_value = Final::High;
        }
        lost.points.extend(checks);
        let message = mark_floor(&mut lost).unwrap_err().to_string();
        assert!(message.contains("rise pass 6 one level tighter") && message.contains("bracket is lost"), "{message}");

        let mut unknown = session();
        let mut checks = moved_checks(&unknown, Edge::Fall, 7, 0.0);
        for p in &mut checks {
            p.pass = 8;
        }
        unknown.points.extend(checks);
        assert!(mark_floor(&mut unknown).unwrap_err().to_string().contains("pass 8"));
    }
}

/// Cases on the recorded points of sky130_fd_sc_hd__dfxtp_1 at the nominal corner, commit 88fce77.
#[cfg(test)]
mod recorded {
    use super::*;
    use crate::ngspice::{parse_records, Record};
    use crate::search::{parse_session, Bench};
    use std::f64::consts::LN_10;

    /// Record heads of a search or points session.
    const HEADS: [&str; 6] = ["normal", "normal_delay", "pass", "point", "watch", "first_tau"];

    /// The bench of the recorded run: the deck's numbers, before the supply ramp was added.
    fn bench() -> Bench {
        let clock_ramp = 2.0412333333333333e-10;
        Bench {
            clock_slew: 0.6 * clock_ramp,
            clock_ramp,
            data_ramp: clock_ramp,
            t_power: 0.0,
            t_first: 2.5412333333333334e-10,
            t_fall: 6.082466666666666e-10,
            t_preamble: 0.0,
            t_edge: 1.21237e-9,
            t_data: 1.11237e-9,
            t_stop: 2.71237e-9,
            normal_u: -2.4999999999999986e-10,
            window: 500e-12,
            centre: -100e-12,
            vdd: 1.8,
            nets: Vec::new(),
            latch: None,
        }
    }

    /// Records of a committed file without its generated first line; point sessions stored one
    /// after the other are parsed each up to its own end line.
    fn records(name: &str) -> Vec<Record> {
        let folder = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/sessions");
        let path = format!("{folder}/sky130_fd_sc_hd__dfxtp_1-{name}.records");
        let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{path}: {e}"));
        let (first, rest) = text.split_once('\n').unwrap();
        assert!(first.starts_with("# Generated by hungflop "), "{path}: first line {first:?}");
        let mut records = Vec::new();
        let mut chunk = String::new();
        for line in rest.lines() {
            chunk.push_str(line);
            chunk.push('\n');
            if line.trim() == "end" {
                records.extend(parse_records(&chunk, &HEADS).unwrap_or_else(|e| panic!("{path}: {e}")));
                chunk.clear();
            }
        }
        assert!(chunk.trim().is_empty(), "{path}: records after the last end line");
        records
    }

    /// Both search sessions as one, as the run joins them.
    fn searched() -> Session {
        let bench = bench();
        let mut session = parse_session(&records("search-rise"), &bench).unwrap();
        let fall = parse_session(&records("search-fall"), &bench).unwrap();
        assert_eq!((fall.normal_high, fall.normal_low), (session.normal_high, session.normal_low));
        session.passes.extend(fall.passes);
        session.points.extend(fall.points);
        session
    }

    /// The searched session with the tolerance check's points of passes 6 and 7.
    fn checked() -> Session {
        let mut session = searched();
        for edge in ["rise", "fall"] {
            let checks = parse_session(&records(&format!("check-{edge}")), &bench()).unwrap();
            assert!(checks.points.iter().all(|p| p.kind == Kind::Check));
            session.points.extend(checks.points);
        }
        session
    }

    /// The session as a shorter watch would have recorded it: every point completing after
    /// `t_stop` unresolved, and every transient ending there.
    fn censored(session: &Session, t_stop: f64) -> Session {
        let mut view = session.clone();
        for p in &mut view.points {
            if p.completion.is_some_and(|c| c > t_stop) {
                p.final_value = Final::Unresolved;
                p.completion = None;
            }
            p.stop = t_stop;
        }
        view
    }

    /// The plain netlist's deep passes (7 rising, 6 and 7 falling) scatter at level 4 and lie on
    /// the line at level 5: the floor the rules find there is the simulator's at level 4.
    #[test]
    fn the_plain_netlists_deep_passes_straighten_one_level_tighter() {
        let marks = |name: &str| {
            let bench = bench();
            let mut session = parse_session(&records(&format!("{name}-rise")), &bench).unwrap();
            let fall = parse_session(&records(&format!("{name}-fall")), &bench).unwrap();
            session.passes.extend(fall.passes);
            session.points.extend(fall.points);
            mark_floor(&mut session).unwrap();
            print_rules(&session, name);
            (floor_marks(&session, Edge::Rise), floor_marks(&session, Edge::Fall))
        };
        assert_eq!(marks("plain-search"), (vec![7], vec![6, 7]));
        assert_eq!(marks("plain-level5-search"), (vec![], vec![]));
    }

    fn floor_marks(session: &Session, edge: Edge) -> Vec<usize> {
        passes(session, edge).unwrap().iter().filter(|p| p.floor).map(|p| p.index).collect()
    }

    /// Passes of an edge that hold an unresolved point.
    fn censored_passes(session: &Session, edge: Edge) -> Vec<usize> {
        passes(session, edge).unwrap().iter().filter(|p| holds_censored(session, p)).map(|p| p.index).collect()
    }

    fn print_rules(session: &Session, label: &str) {
        for edge in Edge::BOTH {
            let passes = passes(session, edge).unwrap();
            let profile = depth_profile(session, &passes).unwrap();
            let tau = profile_tau(&profile).unwrap();
            let ps = |v: Option<f64>| v.map_or("censored".to_string(), |v| format!("{:.1}", v * 1e12));
            let lengthening: Vec<String> =
                profile.windows(2).map(|w| ps(w[0].1.zip(w[1].1).map(|(a, b)| b - a))).collect();
            eprintln!(
                "{label} {edge}: profile tau {:.2} ps, half of tau ln 10 {:.1} ps; lengthening, passes 1 to 7 {:?} ps",
                tau * 1e12,
                0.5 * tau * LN_10 * 1e12,
                lengthening
            );
            let balance = bracket(session, edge, passes.last().unwrap().index).unwrap().midpoint();
            let mut slopes = Vec::new();
            for pass in &passes {
                let mut xs = Vec::new();
                let mut ys = Vec::new();
                let grid =
                    session.points.iter().filter(|p| p.kind == Kind::Search && p.edge == edge && p.pass == pass.index);
                for p in grid {
                    if let Status::Resolved(r) = status(session, p).unwrap() {
                        if r > 0.0 {
                            xs.push((p.offset - balance).abs().ln());
                            ys.push(r);
                        }
                    }
                }
                let slope = if xs.len() >= 3 { line::fit(&xs, &ys).ok().map(|l| -l.slope * 1e12) } else { None };
                slopes.push(slope.map_or("-".to_string(), |v| format!("{v:.1}")));
            }
            eprintln!("{label} {edge}: slopes of r against ln distance, passes 0 to 7 {slopes:?} ps");
            let shifts: Vec<String> = bracket_shifts(session, edge)
                .unwrap()
                .iter()
                .map(|(pass, shift)| format!("pass {pass} {shift:.3}"))
                .collect();
            eprintln!("{label} {edge}: bracket shift one level tighter, shares of the window {shifts:?}");
        }
    }

    #[test]
    fn searched_alone_marks_no_pass() {
        let mut session = searched();
        print_rules(&session, "searched");
        mark_floor(&mut session).unwrap();
        assert!(session.passes.iter().all(|p| !p.floor));
        let range = range(&session).unwrap();
        eprintln!("searched: range {:.2} to {:.2} ps", range.first * 1e12, range.last * 1e12);
        // the report of the recorded run: 242.36 to 760.07 ps
        assert!((range.first * 1e12 - 242.36).abs() < 0.005 && (range.last * 1e12 - 760.07).abs() < 0.005, "{range:?}");
    }

    #[test]
    fn pass_seven_moves_one_level_tighter_on_both_edges() {
        let mut session = checked();
        print_rules(&session, "checked");
        let expected = [(Edge::Rise, [0.0, 1.0 / 3.0]), (Edge::Fall, [1.0 / 6.0, 2.0])];
        for (edge, shares) in expected {
            let shifts = bracket_shifts(&session, edge).unwrap();
            assert_eq!(shifts.iter().map(|s| s.0).collect::<Vec<_>>(), [6, 7], "{edge}");
            for ((_, shift), share) in shifts.iter().zip(shares) {
                assert!((shift - share).abs() < 1e-3, "{edge}: {shifts:?}");
            }
        }
        mark_floor(&mut session).unwrap();
        for edge in Edge::BOTH {
            assert_eq!(floor_marks(&session, edge), [7], "{edge}");
        }
        let range = range(&session).unwrap();
        let fit = count::fit(&session, range).unwrap();
        eprintln!(
            "pass 7 below the floor: range {:.2} to {:.2} ps, method one tau {:.4} ps, T_w {:.4} ps",
            range.first * 1e12,
            range.last * 1e12,
            fit.tau * 1e12,
            fit.window * 1e12
        );

        // as the run marks them: after the tolerance check, keeping its marks
        let mut run = checked();
        run.points.retain(|p| p.kind == Kind::Search);
        mark_floor(&mut run).unwrap();
        run.points.extend(checked().points.into_iter().filter(|p| p.kind == Kind::Check));
        assert_eq!(mark_moved(&mut run).unwrap(), [(Edge::Rise, 7), (Edge::Fall, 7)]);
    }

    /// Watch that ends 636.98 ps after the later normal completion: passes 5 to 7 of both edges
    /// hold unresolved points, passes 0 to 4 none.
    const SHORT_STOP: f64 = 2.21e-9;

    #[test]
    fn censored_passes_are_not_the_floor() {
        let session = censored(&searched(), SHORT_STOP);
        for edge in Edge::BOTH {
            assert_eq!(censored_passes(&session, edge), [5, 6, 7], "{edge}");
        }
        // taken from their resolved points alone, the censored passes stop lengthening
        for (edge, start) in [(Edge::Rise, 5), (Edge::Fall, 6)] {
            let passes = passes(&session, edge).unwrap();
            let taken: Vec<(f64, Option<f64>)> = passes
                .iter()
                .map(|p| (p.spacing().ln(), Some(deepest_resolution(&session, p).unwrap())))
                .collect();
            let tau = profile_tau(&taken).unwrap();
            eprintln!(
                "censored at {SHORT_STOP:e} s, {edge}: deepest resolved r, passes 0 to 7 {:?} ps, floor from pass {:?}",
                taken.iter().map(|t| format!("{:.1}", t.1.unwrap() * 1e12)).collect::<Vec<_>>(),
                floor_start(&taken, tau)
            );
            assert_eq!(floor_start(&taken, tau), Some(start), "{edge}");
        }
        let mut marked = session.clone();
        mark_floor(&mut marked).unwrap();
        assert!(marked.passes.iter().all(|p| !p.floor));
    }

    #[test]
    fn censored_watch_inside_the_range_fails() {
        let mut session = censored(&searched(), SHORT_STOP);
        mark_floor(&mut session).unwrap();
        let message = range(&session).unwrap_err().to_string();
        eprintln!("censored at {SHORT_STOP:e} s: {message}");
        assert!(message.starts_with("rise pass 7"), "{message}");
        assert!(message.contains("unresolved at r = 636.98 ps"), "{message}");
        assert!(message.contains("the watch after the edge is too short"), "{message}");
    }

    #[test]
    fn censored_passes_are_not_scattered() {
        // 899 ps after the later normal: pass 6 of the rising edge keeps two resolved points
        // beyond r = 0, too few for a slope, and pass 7 keeps its bracket
        let session = censored(&searched(), 1.573019e-9 + 899e-12);
        assert_eq!(censored_passes(&session, Edge::Rise), [6, 7]);
        let six = session
            .points
            .iter()
            .filter(|p| p.edge == Edge::Rise && p.pass == 6 && p.completion.is_some())
            .count();
        assert_eq!(six, 2);
        let mut marked = session.clone();
        mark_floor(&mut marked).unwrap();
        assert!(marked.passes.iter().all(|p| !p.floor));
        let range = range(&marked).unwrap();
        eprintln!("censored at 899 ps: range {:.2} to {:.2} ps", range.first * 1e12, range.last * 1e12);
    }
}
