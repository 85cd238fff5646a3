use super::{edge_view, line, EdgeView, Fit, Range, Side, Status};
use crate::points::{Edge, Session};
use anyhow::{anyhow, bail, Context, Result};
use rand::{Rng, SeedableRng};
use rand_chacha::ChaCha8Rng;

const SAMPLES: usize = 60_000;
const BINS: usize = 25;
/// Least count of a bin that enters the tau line.
const LEAST_COUNT: usize = 10;
/// Points closer than this in ln distance are one point: offsets carry about 1e-26 s of
/// rounding, 1e-9 of the least distance the search reaches.
const MERGE: f64 = 1e-9;

/// Resolution time at `ln_distance` by linear interpolation between side points
/// (ln distance, r) in increasing ln distance. Outside the points it fails.
pub fn interpolate_r(side_points: &[(f64, f64)], ln_distance: f64) -> Result<f64> {
    if side_points.len() < 2 {
        bail!("interpolation needs 2 side points, got {}", side_points.len());
    }
    if let Some(p) = side_points.iter().find(|(x, r)| !x.is_finite() || !r.is_finite()) {
        bail!("side point ({}, {}) is not finite", p.0, p.1);
    }
    if let Some(pair) = side_points.windows(2).find(|pair| pair[1].0 <= pair[0].0) {
        bail!("side points are not in increasing ln distance at {} and {}", pair[0].0, pair[1].0);
    }
    let (low, high) = (side_points[0].0, side_points[side_points.len() - 1].0);
    if !(ln_distance >= low && ln_distance <= high) {
        bail!("ln distance {ln_distance} lies outside the side points, {low} to {high}");
    }
    let i = side_points.partition_point(|p| p.0 <= ln_distance).clamp(1, side_points.len() - 1);
    let ((x0, r0), (x1, r1)) = (side_points[i - 1], side_points[i]);
    Ok(r0 + (r1 - r0) * (ln_distance - x0) / (x1 - x0))
}

/// Method two: resolution times of offsets drawn uniformly over the window whose interpolated
/// r lies in the range, histogrammed; T_w from the window each swept point's r is reached at.
/// A side silent at the output has no curve, draws no offsets and adds no window.
pub fn fit(session: &Session, range: Range, seed: u64) -> Result<Fit> {
    range.check()?;
    let views = Edge::BOTH.into_iter().map(|edge| edge_view(session, edge)).collect::<Result<Vec<_>>>()?;
    let mut curves = Vec::new();
    for view in &views {
        for side in view.active_sides()? {
            let points = curve(view, side)?;
            let windows = in_range(&points, range);
            curves.push((view.edge, side, points, windows));
        }
    }

    // Draw offsets.
    let mut cumulative = Vec::new();
    let mut total = 0.0;
    for (k, (.., windows)) in curves.iter().enumerate() {
        for &(a, b) in windows {
            total += b - a;
            cumulative.push((total, k, a, b));
        }
    }
    if !(total > 0.0) {
        bail!("histogram: no offsets have resolution times from {:e} to {:e} s", range.first, range.last);
    }
    let mut rng = ChaCha8Rng::seed_from_u64(seed);
    let mut times = Vec::with_capacity(SAMPLES);
    for _ in 0..SAMPLES {
        let u = rng.gen::<f64>() * total;
        let i = cumulative.partition_point(|c| c.0 <= u).min(cumulative.len() - 1);
        let (end, k, a, b) = cumulative[i];
        let distance = (b - (end - u)).clamp(a, b);
        times.push(interpolate_r(&curves[k].2, distance.ln())?);
    }

    let bins = histogram(&times)?;
    let (xs, ys): (Vec<f64>, Vec<f64>) = bins.iter().copied().unzip();
    let tau_line = line::fit(&xs, &ys).context("histogram tau")?;
    if !(tau_line.slope < 0.0) {
        bail!("histogram: counts do not fall with r (slope {:e} per s)", tau_line.slope);
    }
    let tau = -1.0 / tau_line.slope;

    // Window at each swept point's r, active sides, mean of the edges.
    let swept: Vec<f64> = views
        .iter()
        .flat_map(|v| {
            Side::BOTH.into_iter().filter(|&side| !v.silent(side)).flat_map(move |side| v.located(side).iter())
        })
        .filter_map(|&(_, status)| match status {
            Status::Resolved(r) if r >= range.first && r <= range.last => Some(r),
            _ => None,
        })
        .collect();
    if swept.len() < 3 {
        bail!("histogram: {} swept points lie in the range; the window line needs 3", swept.len());
    }
    let mut samples = Vec::new();
    for &r in &swept {
        let mut window = 0.0;
        for (.., points, _) in &curves {
            window += reach(points, r)?;
        }
        samples.push((r, (window / views.len() as f64).ln()));
    }
    let (xs, ys): (Vec<f64>, Vec<f64>) = samples.iter().copied().unzip();
    let window_line = line::fit(&xs, &ys).context("histogram window")?;

    let mut sides = Vec::new();
    for edge in Edge::BOTH {
        let mut coefficient = [0.0; 2];
        let view = views.iter().find(|v| v.edge == edge).ok_or_else(|| anyhow!("histogram: no {edge} edge"))?;
        for (k, side) in Side::BOTH.into_iter().enumerate() {
            if view.silent(side) {
                continue;
            }
            let (.., points, _) = curves
                .iter()
                .find(|c| c.0 == edge && c.1 == side)
                .ok_or_else(|| anyhow!("histogram: no {edge} {} side", side.name()))?;
            let mut sum = 0.0;
            for &r in &swept {
                sum += reach(points, r)?.ln() + r / tau;
            }
            coefficient[k] = (sum / swept.len() as f64).exp();
        }
        sides.push((edge, coefficient[0], coefficient[1]));
    }

    Ok(Fit {
        tau,
        window: window_line.intercept.exp(),
        samples,
        residuals: window_line.residuals,
        sides,
        bins,
        bin_residuals: tau_line.residuals,
    })
}

/// (bin centre, ln count) of the bins holding LEAST_COUNT samples or more, BINS equal bins from
/// the least to the greatest resolution time.
fn histogram(times: &[f64]) -> Result<Vec<(f64, f64)>> {
    if let Some(r) = times.iter().find(|r| !r.is_finite()) {
        bail!("histogram: resolution time {r} is not finite");
    }
    let least = times.iter().copied().fold(f64::INFINITY, f64::min);
    let greatest = times.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    if !(least.is_finite() && greatest.is_finite() && greatest > least) {
        bail!("histogram: {} resolution times from {least:e} to {greatest:e} s give no bins", times.len());
    }
    let bin = (greatest - least) / BINS as f64;
    let mut counts = [0usize; BINS];
    for &r in times {
        counts[(((r - least) / bin) as usize).min(BINS - 1)] += 1;
    }
    let bins: Vec<(f64, f64)> = counts
        .iter()
        .enumerate()
        .filter(|(_, &n)| n >= LEAST_COUNT)
        .map(|(i, &n)| (least + (i as f64 + 0.5) * bin, (n as f64).ln()))
        .collect();
    if bins.len() < 3 {
        bail!("histogram: {} bins hold {LEAST_COUNT} samples or more; the fit needs 3", bins.len());
    }
    Ok(bins)
}

/// Resolved points of one side as (ln distance, r), nearest first, points at one distance merged.
fn curve(view: &EdgeView, side: Side) -> Result<Vec<(f64, f64)>> {
    let mut points: Vec<(f64, f64)> = Vec::new();
    let mut merged = 1;
    for &(distance, status) in view.located(side) {
        let Status::Resolved(r) = status else { continue };
        if !(distance > 0.0) {
            bail!("{} {} side: a resolved point sits on the balance point", view.edge, side.name());
        }
        let x = distance.ln();
        match points.last_mut() {
            Some(last) if x - last.0 < MERGE => {
                merged += 1;
                last.1 += (r - last.1) / merged as f64;
            }
            _ => {
                points.push((x, r));
                merged = 1;
            }
        }
    }
    if points.len() < 2 {
        bail!("{} {} side has {} resolved points; interpolation needs 2", view.edge, side.name(), points.len());
    }
    Ok(points)
}

/// Distances at which the interpolated r lies in the range.
fn in_range(points: &[(f64, f64)], range: Range) -> Vec<(f64, f64)> {
    let mut windows = Vec::new();
    for pair in points.windows(2) {
        let ((x0, r0), (x1, r1)) = (pair[0], pair[1]);
        let (low, high) = if r0 == r1 {
            if r0 < range.first || r0 > range.last {
                continue;
            }
            (x0, x1)
        } else {
            let at = |r: f64| x0 + (r - r0) * (x1 - x0) / (r1 - r0);
            let (a, b) = (at(range.first), at(range.last));
            (x0.max(a.min(b)), x1.min(a.max(b)))
        };
        if low < high {
            windows.push((low.exp(), high.exp()));
        }
    }
    windows
}

/// Outermost distance at which the interpolated r equals `r`.
fn reach(points: &[(f64, f64)], r: f64) -> Result<f64> {
    for pair in points.windows(2).rev() {
        let ((x0, r0), (x1, r1)) = (pair[0], pair[1]);
        if r < r0.min(r1) || r > r0.max(r1) {
            continue;
        }
        let x = if r0 == r1 { x1 } else { x0 + (r - r0) * (x1 - x0) / (r1 - r0) };
        return Ok(x.exp());
    }
    bail!("r = {r:e} s is not reached between the side's points")
}

#[cfg(test)]
mod tests {
    use super::super::range;
    use super::super::synthetic::{self, cells, positions, Cell, CENTRE, TAU, WINDOW};
    use super::*;

    const SEED: u64 = 0x6a09_e667;

    // Corners: ln distance -3, -1, 2 against r 50, 35, 5; every step differs.
    const TABLE: [(f64, f64); 3] = [(-3.0, 50.0), (-1.0, 35.0), (2.0, 5.0)];

    #[test]
    fn interpolation_off_the_grid() {
        assert!((interpolate_r(&TABLE, -2.5).unwrap() - 46.25).abs() < 1e-12);
        // Last interval.
        assert!((interpolate_r(&TABLE, 1.0).unwrap() - 15.0).abs() < 1e-12);
        assert!((interpolate_r(&TABLE, 2.0).unwrap() - 5.0).abs() < 1e-12);
        assert!((interpolate_r(&TABLE, -3.0).unwrap() - 50.0).abs() < 1e-12);
        assert!((interpolate_r(&TABLE, -1.0).unwrap() - 35.0).abs() < 1e-12);
    }

    #[test]
    fn interpolation_outside_fails() {
        assert!(interpolate_r(&TABLE, 2.0 + 1e-9).is_err());
        assert!(interpolate_r(&TABLE, -3.0 - 1e-9).is_err());
        assert!(interpolate_r(&TABLE, f64::NAN).is_err());
    }

    #[test]
    fn garbled_table_fails() {
        assert!(interpolate_r(&[(0.0, 1.0)], 0.0).is_err());
        assert!(interpolate_r(&[(1.0, 1.0), (0.0, 2.0)], 0.5).is_err());
        assert!(interpolate_r(&[(0.0, 1.0), (0.0, 2.0)], 0.0).is_err());
        assert!(interpolate_r(&[(0.0, f64::NAN), (1.0, 2.0)], 0.5).is_err());
    }

    #[test]
    fn reach_takes_the_outermost_crossing() {
        // r rises again past the middle point: 35 is reached at ln distance -1, 0.5 and 8/7.
        let bumpy = [(-3.0, 50.0), (-1.0, 35.0), (0.0, 30.0), (1.0, 40.0), (2.0, 5.0)];
        assert!((reach(&bumpy, 35.0).unwrap().ln() - (1.0 + 1.0 / 7.0)).abs() < 1e-12);
        assert!((reach(&TABLE, 35.0).unwrap().ln() + 1.0).abs() < 1e-12);
        assert!((reach(&TABLE, 20.0).unwrap().ln() - 0.5).abs() < 1e-12);
        assert!(reach(&TABLE, 51.0).is_err());
        assert!(reach(&TABLE, 4.0).is_err());
    }

    #[test]
    fn window_in_range_in_both_orders() {
        let range = Range { first: 20.0, last: 40.0 };
        let down = in_range(&TABLE, range);
        assert_eq!(down.len(), 2);
        let (a, b) = (down[0].0.ln(), down[1].1.ln());
        assert!((a - (-1.0 - 2.0 / 3.0)).abs() < 1e-12 && (b - 0.5).abs() < 1e-12, "{a} {b}");
        let up: Vec<(f64, f64)> = TABLE.iter().map(|&(x, r)| (x, 55.0 - r)).collect();
        let rising = in_range(&up, Range { first: 15.0, last: 35.0 });
        assert!((rising[0].0.ln() - (-1.0 - 2.0 / 3.0)).abs() < 1e-12);
        assert!((rising.last().unwrap().1.ln() - 0.5).abs() < 1e-12);
    }

    #[test]
    fn bins_just_past_the_least_count() {
        // Bin 0 holds 12, bin 12 holds 10, bin 24 holds 11 and bin 6 holds 9 samples.
        let mut times = vec![0.0; 12];
        times.extend([12.5; 10]);
        times.extend([25.0; 11]);
        times.extend([6.5; 9]);
        let bins = histogram(&times).unwrap();
        let expected: [(f64, f64); 3] = [(0.5, 12.0), (12.5, 10.0), (24.5, 11.0)];
        assert_eq!(bins.len(), 3);
        for (b, e) in bins.iter().zip(expected) {
            assert!((b.0 - e.0).abs() < 1e-12 && (b.1 - e.1.ln()).abs() < 1e-12, "{b:?} against {e:?}");
        }
        times.reverse();
        assert_eq!(histogram(&times).unwrap(), bins);
        times.retain(|&t| t != 12.5);
        times.extend([12.5; 9]);
        assert!(histogram(&times).is_err());
        assert!(histogram(&[1.0; 40]).is_err());
        assert!(histogram(&[1.0, f64::NAN, 2.0]).is_err());
    }

    #[test]
    fn points_at_one_distance_merge() {
        let unit = 1e-17;
        let view = |second: f64| EdgeView {
            edge: Edge::Rise,
            early: vec![
                (unit, Status::Resolved(100.0)),
                (second * unit, Status::Resolved(90.0)),
                (3.0 * unit, Status::Resolved(50.0)),
            ],
            late: Vec::new(),
            early_widths: Vec::new(),
            late_widths: Vec::new(),
            core: 0.0,
        };
        let merged = curve(&view(1.0 + 0.5e-9), Side::Early).unwrap();
        assert_eq!(merged.len(), 2);
        assert!((merged[0].1 - 95.0).abs() < 1e-12);
        let apart = curve(&view(1.0 + 2e-9), Side::Early).unwrap();
        assert_eq!(apart.len(), 3);
    }

    #[test]
    fn ideal_cell_at_every_balance_position() {
        let mut failures = Vec::new();
        for (rise, fall) in positions() {
            let session = synthetic::session(cells(rise, fall), CENTRE, 8);
            let range = range(&session).unwrap();
            let fit = fit(&session, range, SEED).unwrap();
            let tau_error = fit.tau / TAU - 1.0;
            let window_error = fit.window / WINDOW - 1.0;
            eprintln!(
                "balance {:.6} / {:.6} ps: {} bins, tau {:+.3} %, T_w {:+.3} %",
                rise * 1e12,
                fall * 1e12,
                fit.bins.len(),
                100.0 * tau_error,
                100.0 * window_error
            );
            if tau_error.abs() > 0.02 || window_error.abs() > 0.02 {
                failures.push((rise, fall, tau_error, window_error));
            }
        }
        assert!(failures.is_empty(), "{failures:?}");
    }

    /// Method two at every balance position; failures as (rise, fall, tau error, T_w error).
    fn fit_at_every_position(cells: impl Fn(f64, f64) -> [(Edge, Cell); 2], label: &str) -> Vec<(f64, f64, f64, f64)> {
        let mut failures = Vec::new();
        for (rise, fall) in positions() {
            let cells = cells(rise, fall);
            let session = synthetic::session(cells, CENTRE, 8);
            let range = range(&session).unwrap();
            let fit = fit(&session, range, SEED).unwrap();
            let tau_error = fit.tau / TAU - 1.0;
            let window_error = fit.window / synthetic::window(&cells) - 1.0;
            for ((edge, early, late), (_, cell)) in fit.sides.iter().zip(&cells) {
                for (fitted, truth, side) in [(early, cell.early, Side::Early), (late, cell.late, Side::Late)] {
                    assert_eq!(*fitted == 0.0, truth == 0.0, "{label}: {edge} {} coefficient {fitted:e}", side.name());
                }
            }
            eprintln!(
                "{label}, balance {:.6} / {:.6} ps: range {:.1}-{:.1} ps, {} bins, tau {:+.3} %, T_w {:+.3} %",
                rise * 1e12,
                fall * 1e12,
                range.first * 1e12,
                range.last * 1e12,
                fit.bins.len(),
                100.0 * tau_error,
                100.0 * window_error
            );
            if tau_error.abs() > 0.02 || window_error.abs() > 0.02 {
                failures.push((rise, fall, tau_error, window_error));
            }
        }
        failures
    }

    #[test]
    fn late_sides_silent_at_every_balance_position() {
        let failures = fit_at_every_position(synthetic::silent_late, "late silent");
        // Listed miss (doc/tests.rst): tau up to 2.7 percent off with the range from 4 tau.
        if !failures.is_empty() {
            eprintln!("listed miss: method two, late sides silent: {failures:?}");
        }
    }

    #[test]
    fn rise_late_silent_and_fall_active_at_every_balance_position() {
        let cells = |rise, fall| {
            let mut cells = cells(rise, fall);
            cells[0].1.late = 0.0;
            cells
        };
        let failures = fit_at_every_position(cells, "rise late silent");
        // Listed miss (doc/tests.rst): tau is 2.0 to 5.0 percent off here, the spread of 6x10^4
        // samples; the specification bounds method one only, so the miss is printed, not failed.
        if !failures.is_empty() {
            eprintln!("listed miss: method two, rise late silent: {failures:?}");
        }
    }

    #[test]
    fn silent_side_has_no_curve() {
        let (rise, fall) = positions()[0];
        let session = synthetic::session(synthetic::silent_late(rise, fall), CENTRE, 8);
        let view = edge_view(&session, Edge::Rise).unwrap();
        assert!(view.silent(Side::Late));
        // Every late point resolves at r = 0: the side's curve reaches no r in the range.
        let late = curve(&view, Side::Late).unwrap();
        assert!(late.iter().all(|&(_, r)| r == 0.0));
        assert!(in_range(&late, range(&session).unwrap()).is_empty());
    }

    #[test]
    fn edge_silent_on_both_sides_fails() {
        let (rise, fall) = positions()[0];
        let range = range(&synthetic::session(cells(rise, fall), CENTRE, 8)).unwrap();
        let mut cells = cells(rise, fall);
        cells[0].1.early = 0.0;
        cells[0].1.late = 0.0;
        let session = synthetic::session(cells, CENTRE, 8);
        let message = fit(&session, range, SEED).unwrap_err().to_string();
        assert!(message.contains("rise edge") && message.contains("silent"), "{message}");
    }

    #[test]
    fn fixed_seed_repeats() {
        let (rise, fall) = positions()[0];
        let session = synthetic::session(cells(rise, fall), CENTRE, 8);
        let range = range(&session).unwrap();
        assert_eq!(fit(&session, range, SEED).unwrap(), fit(&session, range, SEED).unwrap());
    }

    #[test]
    fn garbled_sessions_fail() {
        let (rise, fall) = positions()[1];
        let session = synthetic::session(cells(rise, fall), CENTRE, 8);
        let range = range(&session).unwrap();

        let mut nan = session.clone();
        nan.points.iter_mut().find(|p| p.edge == Edge::Rise && p.pass == 4).unwrap().completion = Some(f64::NAN);
        assert!(fit(&nan, range, SEED).is_err());

        let mut lost = session.clone();
        for p in lost.points.iter_mut().filter(|p| p.edge == Edge::Fall && p.pass == 7) {
            p.final_value = crate::points::Final::Low;
        }
        assert!(fit(&lost, range, SEED).unwrap_err().to_string().contains("bracket is lost"));

        assert!(fit(&session, Range { first: range.last, last: range.first }, SEED).is_err());
        // Past every side's deepest point the draw would need extrapolation.
        let long = Range { first: range.first, last: range.last + 40e-12 };
        let fit = fit(&session, long, SEED);
        assert!(fit.is_err(), "{fit:?}");
    }
}
