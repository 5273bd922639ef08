// ---------------------------------------------------------------------------
// decimate.rs : piecewise-linear decimation under a local bound
// ---------------------------------------------------------------------------

use anyhow::{Result, bail};

// ---------------------------------------------------------------------------
// Decimation
// ---------------------------------------------------------------------------

/// A table that needs more rows under its bound than the format allows.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct RowLimit {
    pub needed: usize,
    pub limit: usize,
}

impl std::fmt::Display for RowLimit {
    fn fmt(&self, formatter: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(formatter, "decimation needs {} rows, more than {}", self.needed, self.limit)
    }
}

impl std::error::Error for RowLimit {}

/// Relative widening of the slope windows, so that rounding never drops a
/// segment that the point-by-point check would keep
const SLOPE_MARGIN: f64 = 1e-9;

/// Kept row indices, one floor for every column
pub fn decimate(
    axis: &[f64],
    columns: &[&[f64]],
    floor: f64,
    relative: f64,
    max_rows: usize,
) -> Result<Vec<usize>> {
    decimate_floors(axis, columns, &vec![floor; columns.len()], relative, max_rows)
}

/// Kept row indices, each column under its own floor
pub fn decimate_floors(
    axis: &[f64],
    columns: &[&[f64]],
    floors: &[f64],
    relative: f64,
    max_rows: usize,
) -> Result<Vec<usize>> {
    if floors.len() != columns.len() {
        bail!("decimation has {} columns and {} floors", columns.len(), floors.len());
    }
    for &floor in floors {
        check_input(axis, columns, floor, relative)?;
    }
    if columns.is_empty() {
        bail!("decimation needs at least one column");
    }
    // fewest rows: a segment from i to j holds when its slope lies inside the
    // slopes that every inner point allows, which narrow as j moves on
    let count = axis.len();
    let mut rows = vec![usize::MAX; count];
    let mut previous = vec![0; count];
    rows[0] = 1;
    for i in 0..count - 1 {
        if rows[i] == usize::MAX {
            continue;
        }
        let mut windows = vec![(f64::NEG_INFINITY, f64::INFINITY); columns.len()];
        for j in i + 1..count {
            let span = axis[j] - axis[i];
            let holds = columns.iter().zip(&windows).all(|(column, &(low, high))| {
                let slope = (column[j] - column[i]) / span;
                let margin = SLOPE_MARGIN * (slope.abs() + low.abs().min(high.abs()));
                slope >= low - margin && slope <= high + margin
            });
            // the point-by-point check settles ties that rounding of the slopes leaves open
            if holds && rows[i] + 1 < rows[j] && segment_holds(axis, columns, floors, relative, i, j) {
                rows[j] = rows[i] + 1;
                previous[j] = i;
            }
            let mut open = true;
            for ((column, &floor), window) in columns.iter().zip(floors).zip(windows.iter_mut()) {
                let bound = (relative * column[j].abs()).max(floor);
                window.0 = window.0.max((column[j] - bound - column[i]) / span);
                window.1 = window.1.min((column[j] + bound - column[i]) / span);
                open &= window.0 <= window.1 + SLOPE_MARGIN * (window.0.abs() + window.1.abs());
            }
            if !open {
                break;
            }
        }
    }

    let mut kept = vec![count - 1];
    while *kept.last().unwrap() != 0 {
        kept.push(previous[*kept.last().unwrap()]);
    }
    kept.reverse();
    if kept.len() > max_rows {
        return Err(RowLimit { needed: kept.len(), limit: max_rows }.into());
    }
    Ok(kept)
}

fn segment_holds(
    axis: &[f64],
    columns: &[&[f64]],
    floors: &[f64],
    relative: f64,
    start: usize,
    end: usize,
) -> bool {
    let span = axis[end] - axis[start];
    columns.iter().zip(floors).all(|(column, &floor)| {
        (start + 1..end).all(|index| {
            let fraction = (axis[index] - axis[start]) / span;
            let line = column[start] + (column[end] - column[start]) * fraction;
            (line - column[index]).abs() < (relative * column[index].abs()).max(floor)
        })
    })
}

// ---------------------------------------------------------------------------
// Input checks
// ---------------------------------------------------------------------------

fn check_input(axis: &[f64], columns: &[&[f64]], floor: f64, relative: f64) -> Result<()> {
    if axis.len() < 2 {
        bail!("decimation needs at least 2 points, got {}", axis.len());
    }
    if columns.is_empty() {
        bail!("decimation needs at least one column");
    }
    if let Some(index) = axis.iter().position(|value| !value.is_finite()) {
        bail!("decimation axis value at point {index} is not finite");
    }
    if let Some(index) = axis.windows(2).position(|pair| pair[1] <= pair[0]) {
        bail!(
            "decimation axis not strictly increasing at point {}",
            index + 1
        );
    }
    for (number, column) in columns.iter().enumerate() {
        if column.len() != axis.len() {
            bail!(
                "column {number} has {} points, axis has {}",
                column.len(),
                axis.len()
            );
        }
        if let Some(index) = column.iter().position(|value| !value.is_finite()) {
            bail!("column {number} value at point {index} is not finite");
        }
    }
    if !floor.is_finite() || floor <= 0.0 {
        bail!("decimation floor must be positive and finite, got {floor}");
    }
    if !relative.is_finite() || relative < 0.0 {
        bail!("decimation relative bound must be non-negative and finite, got {relative}");
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const SATURATION: f64 = 1e-11;
    const EMISSION: f64 = 1.2;
    const THERMAL: f64 = 0.025852;
    const SERIES: f64 = 5.0;
    const DRIVER_PEAK: f64 = 0.04;

    // diode with series resistance
    fn diode_current(voltage: f64) -> f64 {
        if voltage >= 0.0 {
            return 0.0;
        }
        let residual = |current: f64| {
            SATURATION * (((-voltage - current * SERIES) / (EMISSION * THERMAL)).exp() - 1.0)
                - current
        };
        let (mut lower, mut upper) = (0.0, -voltage / SERIES);
        for _ in 0..200 {
            let middle = 0.5 * (lower + upper);
            if residual(middle) > 0.0 {
                lower = middle;
            } else {
                upper = middle;
            }
        }
        0.5 * (lower + upper)
    }

    fn knee() -> (Vec<f64>, Vec<f64>) {
        let voltage: Vec<f64> = (0..=360).map(|step| -3.6 + 0.01 * step as f64).collect();
        let current = voltage
            .iter()
            .map(|voltage| diode_current(*voltage))
            .collect();
        (voltage, current)
    }

    fn interpolated(axis: &[f64], column: &[f64], kept: &[usize], index: usize) -> f64 {
        let segment = kept
            .windows(2)
            .find(|pair| pair[0] <= index && index <= pair[1])
            .unwrap();
        let (start, end) = (segment[0], segment[1]);
        let fraction = (axis[index] - axis[start]) / (axis[end] - axis[start]);
        column[start] + (column[end] - column[start]) * fraction
    }

    fn worst_ratio(axis: &[f64], column: &[f64], kept: &[usize], floor: f64, relative: f64) -> f64 {
        (0..axis.len())
            .map(|index| {
                let error = (interpolated(axis, column, kept, index) - column[index]).abs();
                error / (relative * column[index].abs()).max(floor)
            })
            .fold(0.0, f64::max)
    }

    fn index_of(axis: &[f64], voltage: f64) -> usize {
        axis.iter()
            .position(|value| (value - voltage).abs() < 1e-6)
            .unwrap()
    }

    #[test]
    fn knee_meets_local_bound_everywhere() {
        let (voltage, current) = knee();
        let floor = 0.005 * DRIVER_PEAK;
        let kept = decimate(&voltage, &[&current], floor, 0.005, 100).unwrap();
        assert_eq!(kept[0], 0);
        assert_eq!(*kept.last().unwrap(), voltage.len() - 1);
        assert!(kept.len() < 40, "kept {} rows", kept.len());
        assert!(worst_ratio(&voltage, &current, &kept, floor, 0.005) < 1.0);
        let in_knee = kept
            .iter()
            .filter(|index| (-0.8..=-0.5).contains(&voltage[**index]))
            .count();
        assert!(in_knee >= 5, "only {in_knee} rows in the knee");
    }

    #[test]
    fn absolute_floor_alone_loses_knee() {
        let (voltage, current) = knee();
        let local_floor = 0.005 * DRIVER_PEAK;
        let local = decimate(&voltage, &[&current], local_floor, 0.005, 100).unwrap();
        let coarse = decimate(&voltage, &[&current], 0.02 * DRIVER_PEAK, 0.0, 100).unwrap();
        let half = index_of(&voltage, -0.5);
        let local_error = (interpolated(&voltage, &current, &local, half) - current[half]).abs();
        let coarse_error = (interpolated(&voltage, &current, &coarse, half) - current[half]).abs();
        let local_bound = (0.005 * current[half].abs()).max(local_floor);
        assert!(local_error < local_bound);
        assert!(
            coarse_error > 2.5 * local_bound,
            "error at -0.5 V only {coarse_error} A"
        );
        assert!(coarse_error > 5.0 * current[half].abs());
        assert!(worst_ratio(&voltage, &current, &coarse, local_floor, 0.005) > 1.0);
        let in_knee = |kept: &[usize]| {
            kept.iter()
                .filter(|index| (-0.8..=-0.5).contains(&voltage[**index]))
                .count()
        };
        assert!(in_knee(&coarse) < in_knee(&local));
    }

    #[test]
    fn every_column_bounds_the_segment() {
        let axis: Vec<f64> = (0..=100).map(|step| step as f64 * 0.01).collect();
        let straight: Vec<f64> = axis.iter().map(|value| 2.0 * value + 1.0).collect();
        let bent: Vec<f64> = axis.iter().map(|value| (value - 0.5).abs()).collect();
        assert_eq!(
            decimate(&axis, &[&straight], 1e-6, 0.0, 10).unwrap(),
            vec![0, 100]
        );
        let both = decimate(&axis, &[&straight, &bent], 1e-6, 0.0, 10).unwrap();
        assert_eq!(both, vec![0, 50, 100]);
        let reversed = decimate(&axis, &[&bent, &straight], 1e-6, 0.0, 10).unwrap();
        assert_eq!(reversed, vec![0, 50, 100]);
    }

    #[test]
    fn deviation_just_inside_and_past_floor() {
        let axis = [0.0, 1.0, 2.0];
        let inside = [0.0, 0.0099, 0.0];
        assert_eq!(
            decimate(&axis, &[&inside], 0.01, 0.0, 3).unwrap(),
            vec![0, 2]
        );
        let at_floor = [0.0, 0.01, 0.0];
        assert_eq!(
            decimate(&axis, &[&at_floor], 0.01, 0.0, 3).unwrap(),
            vec![0, 1, 2]
        );
        let past = [0.0, 0.0101, 0.0];
        assert_eq!(
            decimate(&axis, &[&past], 0.01, 0.0, 3).unwrap(),
            vec![0, 1, 2]
        );
    }

    #[test]
    fn row_limit_exact_and_just_exceeded() {
        let (voltage, current) = knee();
        let floor = 0.005 * DRIVER_PEAK;
        let needed = decimate(&voltage, &[&current], floor, 0.005, usize::MAX)
            .unwrap()
            .len();
        assert!(decimate(&voltage, &[&current], floor, 0.005, needed).is_ok());
        let error = decimate(&voltage, &[&current], floor, 0.005, needed - 1).unwrap_err();
        assert_eq!(error.downcast_ref::<RowLimit>(), Some(&RowLimit { needed, limit: needed - 1 }));
    }

    #[test]
    fn garbled_input_rejected() {
        let axis = [0.0, 1.0, 2.0];
        let column = [0.0, 1.0, 4.0];
        assert!(decimate(&[], &[&[]], 0.01, 0.005, 10).is_err());
        assert!(decimate(&axis, &[], 0.01, 0.005, 10).is_err());
        assert!(decimate(&axis, &[&[0.0, 1.0]], 0.01, 0.005, 10).is_err());
        assert!(decimate(&axis, &[&[0.0, f64::NAN, 4.0]], 0.01, 0.005, 10).is_err());
        assert!(decimate(&[0.0, 2.0, 1.0], &[&column], 0.01, 0.005, 10).is_err());
        assert!(decimate(&[0.0, 1.0, 1.0], &[&column], 0.01, 0.005, 10).is_err());
        assert!(decimate(&[0.0, f64::NAN, 2.0], &[&column], 0.01, 0.005, 10).is_err());
        assert!(decimate(&axis, &[&column], 0.0, 0.005, 10).is_err());
        assert!(decimate(&axis, &[&column], f64::NAN, 0.005, 10).is_err());
        assert!(decimate(&axis, &[&column], 0.01, -0.005, 10).is_err());
        assert!(decimate(&axis, &[&column], 0.01, 0.005, 1).is_err());
    }

    const RELATIVE: f64 = 0.005;
    const KNEE_SHIFTS: [f64; 3] = [0.0, 0.9, 1.8];
    const KNEE_SCALES: [f64; 3] = [1.0, 0.5, 2.0];
    const KNEE_FLOORS: [f64; 3] = [0.005 * DRIVER_PEAK, 0.001 * DRIVER_PEAK, 0.02 * DRIVER_PEAK];

    /// Three diode knees on one axis, each shifted, scaled and floored apart
    fn three_knees() -> (Vec<f64>, [Vec<f64>; 3]) {
        let (voltage, _) = knee();
        let columns = [0, 1, 2].map(|number| {
            let current =
                |voltage: &f64| KNEE_SCALES[number] * diode_current(voltage + KNEE_SHIFTS[number]);
            voltage.iter().map(current).collect()
        });
        (voltage, columns)
    }

    #[test]
    fn three_knees_each_under_own_bound() {
        let (voltage, columns) = three_knees();
        let slices = [0, 1, 2].map(|number| columns[number].as_slice());
        let together = decimate_floors(&voltage, &slices, &KNEE_FLOORS, RELATIVE, 100).unwrap();
        assert_eq!(together[0], 0);
        assert_eq!(*together.last().unwrap(), voltage.len() - 1);
        for number in 0..3 {
            let column = &columns[number];
            let floor = KNEE_FLOORS[number];
            let ratio = worst_ratio(&voltage, column, &together, floor, RELATIVE);
            assert!(ratio < 1.0, "column {number}: error {ratio} of its bound");

            let shift = KNEE_SHIFTS[number];
            let knee = -0.8 - shift..=-0.5 - shift;
            let in_knee = together.iter().filter(|index| knee.contains(&voltage[**index])).count();
            assert!(in_knee >= 4, "column {number}: only {in_knee} rows in its knee");

            let alone =
                decimate_floors(&voltage, &[column.as_slice()], &[floor], RELATIVE, 100).unwrap();
            assert!(
                alone.len() < together.len(),
                "column {number} alone keeps {} rows, the three together {}",
                alone.len(),
                together.len()
            );
        }
    }

    /// Value off `line` by `share` of the local bound at that value
    fn off_line(line: f64, share: f64, above: bool, floor: f64) -> f64 {
        let sign = if above { 1.0 } else { -1.0 };
        let by_floor = line + sign * share * floor;
        if RELATIVE * by_floor.abs() <= floor {
            return by_floor;
        }

        // |value - line| = share * RELATIVE * |value|
        let away_from_zero = above == (line > 0.0);
        if away_from_zero {
            line / (1.0 - share * RELATIVE)
        } else {
            line / (1.0 + share * RELATIVE)
        }
    }

    #[test]
    fn each_column_just_inside_and_past_its_bound() {
        let axis = [0.0, 1.0, 2.0];
        // held by the relative term, by the floor, by the relative term below zero
        let straight = [[8.0, 10.0, 12.0], [-0.5, 0.0, 0.5], [-6.0, -4.0, -2.0]];
        let floors = [0.01, 0.02, 0.001];
        for number in 0..3 {
            for above in [true, false] {
                for (share, expected) in [(0.99, vec![0, 2]), (1.01, vec![0, 1, 2])] {
                    let mut columns = straight;
                    let line = straight[number][1];
                    let value = off_line(line, share, above, floors[number]);
                    columns[number][1] = value;

                    let bound = (RELATIVE * value.abs()).max(floors[number]);
                    let ratio = (value - line).abs() / bound;
                    assert!((ratio - share).abs() < 1e-9, "ratio {ratio}, share {share}");

                    let slices = columns.each_ref().map(|column| column.as_slice());
                    let kept = decimate_floors(&axis, &slices, &floors, RELATIVE, 3).unwrap();
                    let place = format!("column {number}, above {above}, share {share}");
                    assert_eq!(kept, expected, "{place}");
                }
            }
        }
    }

    #[test]
    fn floor_count_must_match_columns() {
        let axis = [0.0, 1.0, 2.0];
        let column = [0.0, 1.0, 4.0];
        let columns = [&column[..], &column[..], &column[..]];
        for floors in [&[0.01, 0.01][..], &[0.01; 4][..], &[][..]] {
            let error = decimate_floors(&axis, &columns, floors, RELATIVE, 10).unwrap_err();
            let expected = format!("decimation has 3 columns and {} floors", floors.len());
            assert_eq!(error.to_string(), expected);
        }
        assert!(decimate_floors(&axis, &columns, &[0.01; 3], RELATIVE, 10).is_ok());
        assert!(decimate_floors(&axis, &columns, &[0.01, 0.0, 0.01], RELATIVE, 10).is_err());
        assert!(decimate_floors(&axis, &columns, &[0.01, 0.01, f64::NAN], RELATIVE, 10).is_err());
        assert!(decimate_floors(&axis, &[], &[], RELATIVE, 10).is_err());
    }

    #[test]
    fn minimum_where_the_greedy_pass_takes_one_row_more() {
        // the forward pass keeps 0, 1, 2, 4, 7; the only path of four rows is 0, 3, 4, 7
        let axis: Vec<f64> = (0..8).map(|k| k as f64).collect();
        let column = [0.015, 0.012, 0.032, 0.029, 0.010, 0.017, 0.020, 0.015];
        let kept = decimate(&axis, &[&column], 0.01, 0.0, 100).unwrap();
        assert_eq!(kept, vec![0, 3, 4, 7]);

        // no path of three rows holds
        for middle in 1..7 {
            let holds = segment_holds(&axis, &[&column], &[0.01], 0.0, 0, middle)
                && segment_holds(&axis, &[&column], &[0.01], 0.0, middle, 7);
            assert!(!holds, "0, {middle}, 7 holds");
        }
        assert!(!segment_holds(&axis, &[&column], &[0.01], 0.0, 0, 7));
        assert!(decimate(&axis, &[&column], 0.01, 0.0, 3).is_err(), "four rows against a limit of three");
    }

    #[test]
    fn fewest_rows_never_exceed_a_greedy_pass() {
        // the forward pass alone, as a reference
        let greedy = |axis: &[f64], column: &[f64]| {
            let (mut kept, mut start) = (vec![0], 0);
            while start < axis.len() - 1 {
                let mut end = start + 1;
                while end < axis.len() - 1 && segment_holds(axis, &[column], &[0.01], 0.0, start, end + 1) {
                    end += 1;
                }
                kept.push(end);
                start = end;
            }
            kept
        };

        // rough columns from a fixed linear congruential sequence
        let mut state: u64 = 12345;
        let mut fewer = 0;
        for _ in 0..200 {
            let axis: Vec<f64> = (0..40).map(|k| k as f64).collect();
            let column: Vec<f64> = (0..40)
                .map(|_| {
                    state = state.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
                    ((state >> 33) % 7) as f64 * 0.01
                })
                .collect();
            let kept = decimate(&axis, &[&column], 0.01, 0.0, 100).unwrap();
            assert_eq!((kept[0], *kept.last().unwrap()), (0, 39));
            assert!(kept.windows(2).all(|k| segment_holds(&axis, &[&column], &[0.01], 0.0, k[0], k[1])));
            let reference = greedy(&axis, &column);
            assert!(kept.len() <= reference.len());
            if kept.len() < reference.len() {
                fewer += 1;
            }
        }
        assert!(fewer > 0, "no column needed fewer rows than the greedy pass");
    }
}
