use anyhow::{bail, Result};
use nalgebra::{DMatrix, DVector};

/// Least-squares straight line y = slope * x + intercept.
#[derive(Clone, Debug, PartialEq)]
pub struct Line {
    pub slope: f64,
    pub intercept: f64,
    /// y minus the line, one per input pair.
    pub residuals: Vec<f64>,
}

impl Line {
    pub fn at(&self, x: f64) -> f64 {
        self.slope * x + self.intercept
    }
}

pub fn fit(xs: &[f64], ys: &[f64]) -> Result<Line> {
    if xs.len() != ys.len() {
        bail!("line fit: {} x values against {} y values", xs.len(), ys.len());
    }
    if let Some(i) = (0..xs.len()).find(|&i| !xs[i].is_finite() || !ys[i].is_finite()) {
        bail!("line fit: pair {} is not finite (x = {}, y = {})", i, xs[i], ys[i]);
    }
    let distinct = xs.iter().any(|&x| x != xs[0]);
    if xs.len() < 2 || !distinct {
        bail!("line fit needs at least 2 distinct x values, got {} pairs", xs.len());
    }

    // Centre and scale x so both columns have unit size; x in seconds is about 1e-10.
    let n = xs.len() as f64;
    let mean = xs.iter().sum::<f64>() / n;
    let scale = (xs.iter().map(|x| (x - mean).powi(2)).sum::<f64>() / n).sqrt();
    let design = DMatrix::from_fn(xs.len(), 2, |i, j| if j == 0 { (xs[i] - mean) / scale } else { 1.0 });
    let target = DVector::from_column_slice(ys);
    let solution = match design.svd(true, true).solve(&target, 1e-12) {
        Ok(solution) => solution,
        Err(message) => bail!("line fit: least squares failed: {message}"),
    };
    let slope = solution[0] / scale;
    let intercept = solution[1] - slope * mean;
    if !slope.is_finite() || !intercept.is_finite() {
        bail!("line fit gave slope {slope} and intercept {intercept}");
    }
    let line = Line { slope, intercept, residuals: Vec::new() };
    let residuals = xs.iter().zip(ys).map(|(&x, &y)| y - line.at(x)).collect();
    Ok(Line { residuals, ..line })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn exact_line() {
        let xs = [1e-10, 3e-10, 2e-10, 7e-10];
        let ys: Vec<f64> = xs.iter().map(|x| -5e10 * x + 2.5).collect();
        let line = fit(&xs, &ys).unwrap();
        assert!((line.slope / -5e10 - 1.0).abs() < 1e-12, "{}", line.slope);
        assert!((line.intercept - 2.5).abs() < 1e-12, "{}", line.intercept);
        assert!(line.residuals.iter().all(|r| r.abs() < 1e-12));
    }

    #[test]
    fn residuals_of_scattered_points() {
        // Least squares through (0,0), (1,1), (2,0), (3,1): slope 0.2, intercept 0.2.
        let line = fit(&[0.0, 1.0, 2.0, 3.0], &[0.0, 1.0, 0.0, 1.0]).unwrap();
        assert!((line.slope - 0.2).abs() < 1e-12);
        assert!((line.intercept - 0.2).abs() < 1e-12);
        let expected = [-0.2, 0.6, -0.6, 0.2];
        for (r, e) in line.residuals.iter().zip(expected) {
            assert!((r - e).abs() < 1e-12, "{r} against {e}");
        }
    }

    #[test]
    fn unequal_x_in_both_orders() {
        let up = fit(&[1.0, 2.0], &[3.0, 5.0]).unwrap();
        let down = fit(&[2.0, 1.0], &[5.0, 3.0]).unwrap();
        assert!((up.slope - 2.0).abs() < 1e-12 && (down.slope - 2.0).abs() < 1e-12);
        assert!((up.intercept - 1.0).abs() < 1e-12 && (down.intercept - 1.0).abs() < 1e-12);
    }

    #[test]
    fn two_distinct_x_is_enough() {
        let line = fit(&[1.0, 1.0, 2.0], &[1.0, 3.0, 4.0]).unwrap();
        assert!((line.slope - 2.0).abs() < 1e-12);
    }

    #[test]
    fn one_distinct_x_fails() {
        assert!(fit(&[1.0, 1.0, 1.0], &[1.0, 2.0, 3.0]).is_err());
        assert!(fit(&[1.0], &[1.0]).is_err());
        assert!(fit(&[], &[]).is_err());
    }

    #[test]
    fn garbled_input_fails() {
        assert!(fit(&[1.0, f64::NAN, 3.0], &[1.0, 2.0, 3.0]).is_err());
        assert!(fit(&[1.0, 2.0, 3.0], &[1.0, f64::INFINITY, 3.0]).is_err());
        assert!(fit(&[1.0, 2.0], &[1.0, 2.0, 3.0]).is_err());
    }
}
