use anyhow::{bail, Result};
use std::collections::BTreeMap;

/// Sign-off's arc bound: a table must come within 5 percent or 2 ps of ngspice.
pub const ARC_SHARE: f64 = 0.05;
pub const ARC_SECONDS: f64 = 2e-12;
/// Rounds of midpoint refinement after the kit's grid.
pub const REFINE_ROUNDS: usize = 4;

/// Does an interpolated value miss the simulated one by more than 5 percent and more than 2 ps?
pub fn misses(interpolated: f64, simulated: f64) -> bool {
    let error = (interpolated - simulated).abs();
    !(error <= ARC_SHARE * simulated.abs() || error <= ARC_SECONDS)
}

fn key(x: f64, y: f64) -> (u64, u64) {
    (x.to_bits(), y.to_bits())
}

/// Simulated quantities over a grid: `values[q][i][j]`.
#[derive(Clone, Debug, PartialEq)]
pub struct Grid {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<Vec<f64>>>,
    /// Largest interpolation error at a checked midpoint of the final grid, as a share of the
    /// bound (below 1 passes), with its point and quantity.
    pub worst: (f64, f64, f64, usize),
}

/// Error of an interpolation as a share of the arc bound (above 1 misses).
pub fn bound_share(interpolated: f64, simulated: f64) -> f64 {
    let error = (interpolated - simulated).abs();
    error / (ARC_SHARE * simulated.abs()).max(ARC_SECONDS)
}

/// Simulate the grid and the midpoints of every interval (on each axis at every grid line of
/// the other, and at every cell centre); where interpolation between grid points misses a
/// midpoint, add that midpoint to the index (both indexes at a centre) and check again, at most
/// `rounds` times. `simulate` returns `quantities` values for each point it is given.
pub fn refine(
    index_1: &[f64],
    index_2: &[f64],
    quantities: usize,
    rounds: usize,
    simulate: &mut dyn FnMut(&[(f64, f64)]) -> Result<Vec<Vec<f64>>>,
) -> Result<Grid> {
    for index in [index_1, index_2] {
        if index.len() < 2 || index.windows(2).any(|w| !(w[0] < w[1])) {
            bail!("an index must hold two or more rising values: {:?}", index);
        }
    }
    let mut axis_1 = index_1.to_vec();
    let mut axis_2 = index_2.to_vec();
    let mut known: BTreeMap<(u64, u64), Vec<f64>> = BTreeMap::new();
    for round in 0..=rounds {
        let mids = |a: &[f64]| -> Vec<f64> { a.windows(2).map(|w| 0.5 * (w[0] + w[1])).collect() };
        let (mid_1, mid_2) = (mids(&axis_1), mids(&axis_2));
        let mut wanted: Vec<(f64, f64)> = Vec::new();
        for xs in [&axis_1, &mid_1] {
            for ys in [&axis_2, &mid_2] {
                for &x in xs.iter() {
                    for &y in ys.iter() {
                        if !known.contains_key(&key(x, y)) && !wanted.contains(&(x, y)) {
                            wanted.push((x, y));
                        }
                    }
                }
            }
        }
        if !wanted.is_empty() {
            let got = simulate(&wanted)?;
            if got.len() != wanted.len() {
                bail!("the simulation gave {} results for {} points", got.len(), wanted.len());
            }
            for (p, v) in wanted.iter().zip(got) {
                if v.len() != quantities || v.iter().any(|x| !x.is_finite()) {
                    bail!("the simulation at ({}, {}) gave {:?}", p.0, p.1, v);
                }
                known.insert(key(p.0, p.1), v);
            }
        }
        let at = |x: f64, y: f64| &known[&key(x, y)];
        let mut split_1 = vec![false; mid_1.len()];
        let mut split_2 = vec![false; mid_2.len()];
        let mut worst = (0.0, 0.0, 0.0, 0);
        let mut judge = |interpolated: f64, x: f64, y: f64, q: usize| -> bool {
            let simulated = at(x, y)[q];
            let share = bound_share(interpolated, simulated);
            if share > worst.0 {
                worst = (share, x, y, q);
            }
            misses(interpolated, simulated)
        };
        for q in 0..quantities {
            for (i, &xm) in mid_1.iter().enumerate() {
                for &y in &axis_2 {
                    let line = 0.5 * (at(axis_1[i], y)[q] + at(axis_1[i + 1], y)[q]);
                    split_1[i] |= judge(line, xm, y, q);
                }
            }
            for (j, &ym) in mid_2.iter().enumerate() {
                for &x in &axis_1 {
                    let line = 0.5 * (at(x, axis_2[j])[q] + at(x, axis_2[j + 1])[q]);
                    split_2[j] |= judge(line, x, ym, q);
                }
            }
        }
        // a centre that misses where neither of its intervals is split already splits both
        let mut centre_1 = vec![false; mid_1.len()];
        let mut centre_2 = vec![false; mid_2.len()];
        for q in 0..quantities {
            for (i, &xm) in mid_1.iter().enumerate() {
                for (j, &ym) in mid_2.iter().enumerate() {
                    let corners = at(axis_1[i], axis_2[j])[q]
                        + at(axis_1[i + 1], axis_2[j])[q]
                        + at(axis_1[i], axis_2[j + 1])[q]
                        + at(axis_1[i + 1], axis_2[j + 1])[q];
                    if judge(0.25 * corners, xm, ym, q) && !split_1[i] && !split_2[j] {
                        centre_1[i] = true;
                        centre_2[j] = true;
                    }
                }
            }
        }
        for (s, c) in split_1.iter_mut().zip(centre_1) {
            *s |= c;
        }
        for (s, c) in split_2.iter_mut().zip(centre_2) {
            *s |= c;
        }
        if !split_1.contains(&true) && !split_2.contains(&true) {
            let values = (0..quantities)
                .map(|q| {
                    axis_1
                        .iter()
                        .map(|&x| axis_2.iter().map(|&y| at(x, y)[q]).collect())
                        .collect()
                })
                .collect();
            return Ok(Grid {
                index_1: axis_1,
                index_2: axis_2,
                values,
                worst,
            });
        }
        if round == rounds {
            bail!(
                "after {} rounds of refinement interpolation still misses a midpoint by {:.2} times the bound \
                 (quantity {} at {:e}, {:e})",
                rounds,
                worst.0,
                worst.3,
                worst.1,
                worst.2
            );
        }
        let insert = |axis: &mut Vec<f64>, mids: &[f64], split: &[bool]| {
            axis.extend(mids.iter().zip(split).filter(|(_, s)| **s).map(|(m, _)| *m));
            axis.sort_by(|a, b| a.partial_cmp(b).unwrap());
        };
        insert(&mut axis_1, &mid_1, &split_1);
        insert(&mut axis_2, &mid_2, &split_2);
    }
    unreachable!("the last round returns or fails")
}


#[cfg(test)]
mod tests {
    use super::*;


    #[test]
    fn refinement_interpolates_between_unequal_corners() {
        // bilinear with all four corners of every cell different: every midpoint is exact
        let f = |x: f64, y: f64| 3e-11 + 0.2 * x + 4e3 * y + 1e13 * x * y;
        let (index_1, index_2) = ([1e-11, 2e-10, 1.5e-9], [5e-16, 9e-15, 1.6e-13]);
        let grid = refine(&index_1, &index_2, 1, REFINE_ROUNDS, &mut |points| {
            Ok(points.iter().map(|&(x, y)| vec![f(x, y)]).collect())
        })
        .unwrap();
        assert_eq!((grid.index_1.len(), grid.index_2.len()), (3, 3));
        assert!(grid.worst.0 < 1e-9, "{:?}", grid.worst);
        // a bend only in the last interval of index_1, at every load: only that interval splits
        let bent = |x: f64, y: f64| {
            f(x, y)
                + if x > 2e-10 {
                    2e-10 * (0.5 - ((x - 2e-10) / 1.3e-9 - 0.5).abs())
                } else {
                    0.0
                }
        };
        let grid = refine(&index_1, &index_2, 1, REFINE_ROUNDS, &mut |points| {
            Ok(points.iter().map(|&(x, y)| vec![bent(x, y)]).collect())
        })
        .unwrap();
        assert_eq!(grid.index_1[..3], [1e-11, 2e-10, 0.5 * (2e-10 + 1.5e-9)]);
        assert_eq!(grid.index_2, index_2);
    }

    #[test]
    fn midpoint_bound_just_past_each_limit() {
        // 100 ps: 5 percent (5 ps) is the larger limit
        assert!(!misses(100e-12 + 4.99e-12, 100e-12));
        assert!(misses(100e-12 + 5.01e-12, 100e-12));
        assert!(misses(100e-12 - 5.01e-12, 100e-12));
        // 20 ps: 2 ps is the larger limit
        assert!(!misses(20e-12 + 1.99e-12, 20e-12));
        assert!(misses(20e-12 + 2.01e-12, 20e-12));
        assert!(misses(20e-12 - 2.01e-12, 20e-12));
    }

    /// Refine a function that is quadratic along one axis, so that linear interpolation misses
    /// the middle of [0, 1 ns] (or of the load index), whose value is `middle`, by `miss`.
    fn refine_quadratic(middle: f64, miss: f64, along_first: bool) -> (Grid, usize) {
        let (base, curve) = (middle - miss, 4.0 * miss);
        let index_1 = [0.0, 1e-9];
        let index_2 = [1e-15, 9e-15];
        let mut simulated = 0;
        let f = |x: f64, y: f64| {
            let s = if along_first { x / 1e-9 } else { (y - 1e-15) / 8e-15 };
            base + curve * s * s
        };
        let grid = refine(&index_1, &index_2, 1, REFINE_ROUNDS, &mut |points| {
            simulated += points.len();
            Ok(points.iter().map(|&(x, y)| vec![f(x, y)]).collect())
        })
        .unwrap();
        (grid, simulated)
    }

    #[test]
    fn refinement_adds_a_point_just_past_five_percent() {
        // the midpoint value is base + curve/4 and the miss curve/4
        for along_first in [true, false] {
            let (grid, _) = refine_quadratic(100e-12, 5.01e-12, along_first);
            let axis = if along_first { &grid.index_1 } else { &grid.index_2 };
            assert_eq!(axis.len(), 3, "{axis:?}");
            let (grid, _) = refine_quadratic(100e-12, 4.99e-12, along_first);
            assert_eq!((grid.index_1.len(), grid.index_2.len()), (2, 2));
        }
    }

    #[test]
    fn refinement_adds_a_point_just_past_two_ps() {
        for along_first in [true, false] {
            let (grid, _) = refine_quadratic(20e-12, 2.01e-12, along_first);
            let axis = if along_first { &grid.index_1 } else { &grid.index_2 };
            assert_eq!(axis.len(), 3, "{axis:?}");
            let (grid, _) = refine_quadratic(20e-12, 1.99e-12, along_first);
            assert_eq!((grid.index_1.len(), grid.index_2.len()), (2, 2));
        }
    }

    #[test]
    fn refinement_reuses_points_and_keeps_the_grid_exact() {
        let (grid, simulated) = refine_quadratic(100e-12, 5.01e-12, true);
        // round 0: 2 x 2 grid, 2 midpoints on each index and a centre; round 1: the midpoints
        // of the two new halves at both loads and their centres, nothing simulated twice
        assert_eq!(simulated, 4 + 2 + 2 + 1 + 4 + 2);
        assert_eq!(grid.index_1, [0.0, 0.5e-9, 1e-9]);
        assert!((grid.values[0][1][0] - 100e-12).abs() < 1e-24);
        assert!(grid.worst.0 < 1.0);
    }

    #[test]
    fn refinement_that_never_closes_fails() {
        // a step at 0.3 ns is missed by every interval that holds it
        let err = refine(&[0.0, 1e-9], &[1e-15, 2e-15], 1, 2, &mut |points| {
            Ok(points
                .iter()
                .map(|&(x, _)| vec![if x < 0.3e-9 { 0.0 } else { 1e-9 }])
                .collect())
        })
        .unwrap_err()
        .to_string();
        assert!(err.contains("after 2 rounds"), "{err}");
        assert!(refine(&[0.0, 1e-9], &[1e-15, 2e-15], 1, 2, &mut |points| Ok(points
            .iter()
            .map(|_| vec![f64::NAN])
            .collect()))
        .is_err());
        assert!(refine(&[1e-9, 0.0], &[1e-15, 2e-15], 1, 2, &mut |_| Ok(Vec::new())).is_err());
    }

}
