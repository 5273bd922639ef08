// ---------------------------------------------------------------------------
// interp.rs : piecewise-linear lookup in model tables
// ---------------------------------------------------------------------------

use anyhow::{Result, bail};

// ---------------------------------------------------------------------------
// Piecewise-linear lookup
// ---------------------------------------------------------------------------

/// No extrapolation
pub fn pwl(table: &[(f64, f64)], at: f64) -> Result<f64> {
    if table.len() < 2 {
        bail!(
            "interpolation table has {} rows, needs at least 2",
            table.len()
        );
    }
    if let Some(index) = table
        .iter()
        .position(|(abscissa, value)| !abscissa.is_finite() || !value.is_finite())
    {
        bail!("interpolation table row {index} is not finite");
    }
    if let Some(index) = table.windows(2).position(|pair| pair[1].0 <= pair[0].0) {
        bail!(
            "interpolation table not strictly increasing at row {}",
            index + 1
        );
    }
    let (first, last) = (table[0].0, table[table.len() - 1].0);
    if !(at >= first && at <= last) {
        bail!("{at} lies outside the table range {first}..{last}");
    }

    // bracketing rows
    let upper = table.partition_point(|(abscissa, _)| *abscissa < at).max(1);
    let (left, left_value) = table[upper - 1];
    let (right, right_value) = table[upper];
    if at == right {
        return Ok(right_value);
    }
    Ok(left_value + (right_value - left_value) * (at - left) / (right - left))
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    // all values differ
    const TABLE: [(f64, f64); 4] = [(0.0, 1.0), (1.0, 3.0), (2.0, 2.5), (4.0, -1.0)];

    #[test]
    fn off_grid_in_first_interval() {
        assert!((pwl(&TABLE, 0.25).unwrap() - 1.5).abs() < 1e-12);
    }

    #[test]
    fn off_grid_in_middle_interval() {
        assert!((pwl(&TABLE, 1.5).unwrap() - 2.75).abs() < 1e-12);
    }

    #[test]
    fn off_grid_in_last_interval() {
        assert!((pwl(&TABLE, 3.0).unwrap() - 0.75).abs() < 1e-12);
        assert!((pwl(&TABLE, 3.5).unwrap() + 0.125).abs() < 1e-12);
    }

    #[test]
    fn end_points_and_grid_points_exact() {
        assert_eq!(pwl(&TABLE, 0.0).unwrap(), 1.0);
        assert_eq!(pwl(&TABLE, 1.0).unwrap(), 3.0);
        assert_eq!(pwl(&TABLE, 2.0).unwrap(), 2.5);
        assert_eq!(pwl(&TABLE, 4.0).unwrap(), -1.0);
    }

    #[test]
    fn just_outside_range_rejected() {
        assert!(pwl(&TABLE, -1e-9).is_err());
        assert!(pwl(&TABLE, 4.0 + 1e-9).is_err());
        assert!(pwl(&TABLE, f64::NAN).is_err());
    }

    #[test]
    fn bad_table_rejected() {
        assert!(pwl(&[], 0.0).is_err());
        assert!(pwl(&[(0.0, 1.0)], 0.0).is_err());
        assert!(pwl(&[(0.0, 1.0), (2.0, 2.0), (1.0, 3.0)], 0.5).is_err());
        assert!(pwl(&[(0.0, 1.0), (1.0, 2.0), (1.0, 3.0)], 0.5).is_err());
        assert!(pwl(&[(0.0, 1.0), (1.0, f64::NAN), (2.0, 3.0)], 0.5).is_err());
        assert!(pwl(&[(0.0, 1.0), (f64::NAN, 2.0), (2.0, 3.0)], 0.5).is_err());
    }
}
