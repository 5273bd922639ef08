// ---------------------------------------------------------------------------
// crossing.rs : threshold crossing times and the crossing_ratio figure
// ---------------------------------------------------------------------------

use anyhow::{Result, bail};

// ---------------------------------------------------------------------------
// Method constants
// ---------------------------------------------------------------------------

pub const CROSSING_SHARE: f64 = 0.05;

/// Least allowance, s
pub const CROSSING_FLOOR: f64 = 2e-12;

// ---------------------------------------------------------------------------
// Crossing time
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Rising,
    Falling,
}

impl Direction {
    fn name(self) -> &'static str {
        match self {
            Direction::Rising => "rising",
            Direction::Falling => "falling",
        }
    }
}

/// First crossing at or after `after`
pub fn crossing(
    time: &[f64],
    values: &[f64],
    threshold: f64,
    direction: Direction,
    after: f64,
) -> Result<f64> {
    if time.len() < 2 {
        bail!(
            "crossing search needs at least 2 samples, got {}",
            time.len()
        );
    }
    if values.len() != time.len() {
        bail!(
            "crossing search has {} values for {} times",
            values.len(),
            time.len()
        );
    }
    if let Some(index) = time
        .iter()
        .chain(values)
        .position(|value| !value.is_finite())
    {
        bail!("crossing search sample {index} is not finite");
    }
    if let Some(index) = time.windows(2).position(|pair| pair[1] <= pair[0]) {
        bail!(
            "crossing search time not strictly increasing at point {}",
            index + 1
        );
    }
    if !threshold.is_finite() || !after.is_finite() {
        bail!("crossing threshold {threshold} V or start {after} s is not finite");
    }
    for index in 0..time.len() - 1 {
        let (before, next) = (values[index], values[index + 1]);
        let crosses = match direction {
            Direction::Rising => before < threshold && next >= threshold,
            Direction::Falling => before > threshold && next <= threshold,
        };
        if !crosses {
            continue;
        }
        // touching counts at the sample
        let at = if next == threshold {
            time[index + 1]
        } else {
            let fraction = (threshold - before) / (next - before);
            time[index] + (time[index + 1] - time[index]) * fraction
        };
        if at >= after {
            return Ok(at);
        }
    }
    bail!(
        "signal never crosses {threshold} V {} at or after {after} s \
         (run {}..{} s, from {} V to {} V)",
        direction.name(),
        time[0],
        time[time.len() - 1],
        values[0],
        values[values.len() - 1]
    )
}

/// Transistor run levels
pub fn midway(initial: f64, last: f64) -> Result<f64> {
    if !initial.is_finite() || !last.is_finite() {
        bail!("far-end levels {initial} V and {last} V are not both finite");
    }
    if initial == last {
        bail!("far-end levels are both {initial} V: no edge to cross");
    }
    Ok(0.5 * (initial + last))
}

// ---------------------------------------------------------------------------
// Crossing ratio
// ---------------------------------------------------------------------------

/// Times from OUT 50%
pub fn crossing_ratio(t_model: f64, t_spice: f64) -> Result<f64> {
    if !t_model.is_finite() || !t_spice.is_finite() {
        bail!("crossing times {t_model} s and {t_spice} s are not both finite");
    }
    if t_spice < 0.0 {
        bail!("transistor crossing at {t_spice} s precedes the OUT edge");
    }
    Ok((t_model - t_spice).abs() / (CROSSING_SHARE * t_spice).max(CROSSING_FLOOR))
}

// ---------------------------------------------------------------------------
// Histogram
// ---------------------------------------------------------------------------

/// Signed errors in ps, symmetric about zero
pub fn histogram(errors_ps: &[(String, f64)], bins: usize) -> Result<String> {
    histogram_of(errors_ps, bins, "signed crossing error t_model - t_spice", "ps")
}

/// Signed values under a heading, symmetric about zero
pub fn histogram_of(errors_ps: &[(String, f64)], bins: usize, heading: &str, unit: &str) -> Result<String> {
    if errors_ps.is_empty() {
        bail!("no values to draw under {heading}");
    }
    if bins == 0 {
        bail!("histogram needs at least one bin");
    }
    if let Some((name, value)) = errors_ps.iter().find(|(_, value)| !value.is_finite()) {
        bail!("value of '{name}' under {heading} is {value}");
    }

    // worst magnitude, first wins ties
    let mut worst = &errors_ps[0];
    for entry in errors_ps {
        if entry.1.abs() > worst.1.abs() {
            worst = entry;
        }
    }
    // Widen an all-zero set to 1 ps so that the bins have a width
    let reach = if worst.1 == 0.0 { 1.0 } else { worst.1.abs() };
    let width = 2.0 * reach / bins as f64;
    let mut edges: Vec<f64> = (0..bins)
        .map(|index| -reach + index as f64 * width)
        .collect();
    edges.push(reach);

    // edge values go up
    let mut counts = vec![0usize; bins];
    for (_, value) in errors_ps {
        let index = edges[1..bins]
            .iter()
            .filter(|edge| *value >= **edge)
            .count();
        counts[index] += 1;
    }
    let bar = counts.iter().copied().max().unwrap_or(0);
    let mut text = format!("{heading}, {unit}, {} entries\n", errors_ps.len());
    for (index, count) in counts.iter().enumerate() {
        let close = if index + 1 == bins { ']' } else { ')' };
        text.push_str(&format!(
            "[{:>9.3}, {:>9.3}{close} {:<bar$} {count}\n",
            edges[index],
            edges[index + 1],
            "#".repeat(*count)
        ));
    }
    text.push_str(&format!("worst: {} {:+.3} {unit}\n", worst.0, worst.1));
    Ok(text)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::ibis::interp::pwl;

    const RC: f64 = 1e-9;

    fn rc_edge(rising: bool) -> (Vec<f64>, Vec<f64>) {
        let time: Vec<f64> = (0..=10_000).map(|step| step as f64 * RC / 1000.0).collect();
        let values = time
            .iter()
            .map(|moment| {
                let decay = (-moment / RC).exp();
                if rising { 1.0 - decay } else { decay }
            })
            .collect();
        (time, values)
    }

    fn close(value: f64, expected: f64, relative: f64) -> bool {
        (value - expected).abs() <= relative * expected.abs()
    }

    #[test]
    fn rc_rising_half_at_ln2() {
        let (time, values) = rc_edge(true);
        let at = crossing(&time, &values, 0.5, Direction::Rising, 0.0).unwrap();
        assert!(close(at, RC * 2.0_f64.ln(), 1e-4), "at {at}");
        assert!(crossing(&time, &values, 0.5, Direction::Falling, 0.0).is_err());
    }

    #[test]
    fn rc_falling_half_at_ln2() {
        let (time, values) = rc_edge(false);
        assert!(crossing(&time, &values, 0.5, Direction::Rising, 0.0).is_err());
        let at = crossing(&time, &values, 0.5, Direction::Falling, 0.0).unwrap();
        assert!(close(at, RC * 2.0_f64.ln(), 1e-4), "at {at}");
    }

    #[test]
    fn rc_other_levels_not_half() {
        // 20% at ln(5/4) RC, 80% at ln 5 RC
        let (time, values) = rc_edge(true);
        let low = crossing(&time, &values, 0.2, Direction::Rising, 0.0).unwrap();
        let high = crossing(&time, &values, 0.8, Direction::Rising, 0.0).unwrap();
        assert!(close(low, RC * 1.25_f64.ln(), 1e-4), "low {low}");
        assert!(close(high, RC * 5.0_f64.ln(), 1e-4), "high {high}");
    }

    #[test]
    fn resampled_column_in_last_interval() {
        // all values differ
        let table = [(0.0, 0.0), (1.0, 0.3), (2.0, 0.45), (3.0, 1.0)];
        let time: Vec<f64> = (0..30).map(|step| 0.05 + 0.1 * step as f64).collect();
        let values: Vec<f64> = time
            .iter()
            .map(|moment| pwl(&table, *moment).unwrap())
            .collect();
        let at = crossing(&time, &values, 0.7, Direction::Rising, 0.0).unwrap();
        assert!(close(at, 2.0 + 0.25 / 0.55, 1e-12), "at {at}");
        let at = crossing(&time, &values, 0.35, Direction::Rising, 0.0).unwrap();
        assert!(close(at, 1.0 + 0.05 / 0.15, 1e-12), "at {at}");
    }

    #[test]
    fn touching_counts_at_the_sample() {
        let time = [0.0, 1.0, 2.0, 3.0];
        assert_eq!(
            crossing(&time, &[0.0, 0.5, 0.0, 1.0], 0.5, Direction::Rising, 0.0).unwrap(),
            1.0
        );
        assert_eq!(
            crossing(&time, &[1.0, 0.5, 1.0, 0.0], 0.5, Direction::Falling, 0.0).unwrap(),
            1.0
        );
        // just short of touching
        let at = crossing(&time, &[0.0, 0.4999, 0.0, 1.0], 0.5, Direction::Rising, 0.0).unwrap();
        assert!(close(at, 2.5, 1e-12), "at {at}");
    }

    #[test]
    fn never_crossing_fails() {
        let time = [0.0, 1.0, 2.0];
        assert!(crossing(&time, &[0.0, 0.49, 0.4999], 0.5, Direction::Rising, 0.0).is_err());
        assert!(crossing(&time, &[0.0, 0.49, 0.5001], 0.5, Direction::Rising, 0.0).is_ok());
        assert!(crossing(&time, &[0.5, 0.5, 0.5], 0.5, Direction::Rising, 0.0).is_err());
        assert!(crossing(&time, &[0.6, 0.7, 0.8], 0.5, Direction::Rising, 0.0).is_err());
        assert!(crossing(&time, &[1.0, 0.51, 0.5001], 0.5, Direction::Falling, 0.0).is_err());
    }

    #[test]
    fn search_starts_at_after() {
        // rising through 0.5 at 0.5 s and 2.5 s
        let time = [0.0, 1.0, 2.0, 3.0];
        let values = [0.0, 1.0, 0.0, 1.0];
        let first = |after: f64| crossing(&time, &values, 0.5, Direction::Rising, after);
        assert_eq!(first(-1.0).unwrap(), 0.5);
        assert_eq!(first(0.5).unwrap(), 0.5);
        assert_eq!(first(0.5 + 1e-9).unwrap(), 2.5);
        assert_eq!(first(2.5).unwrap(), 2.5);
        assert!(first(2.5 + 1e-9).is_err());
        assert!(first(4.0).is_err());
    }

    #[test]
    fn crossing_garbled_rejected() {
        let time = [0.0, 1.0, 2.0];
        let values = [0.0, 0.5, 1.0];
        let rising = Direction::Rising;
        assert!(crossing(&[], &[], 0.5, rising, 0.0).is_err());
        assert!(crossing(&[0.0], &[0.0], 0.5, rising, 0.0).is_err());
        assert!(crossing(&time, &values[..2], 0.5, rising, 0.0).is_err());
        assert!(crossing(&time, &[0.0, f64::NAN, 1.0], 0.5, rising, 0.0).is_err());
        assert!(crossing(&[0.0, f64::NAN, 2.0], &values, 0.5, rising, 0.0).is_err());
        assert!(crossing(&[0.0, 2.0, 1.0], &values, 0.5, rising, 0.0).is_err());
        assert!(crossing(&[0.0, 1.0, 1.0], &values, 0.5, rising, 0.0).is_err());
        assert!(crossing(&time, &values, f64::NAN, rising, 0.0).is_err());
        assert!(crossing(&time, &values, 0.5, rising, f64::NAN).is_err());
    }

    #[test]
    fn midway_between_levels_either_order() {
        assert!(close(midway(0.0, 3.3).unwrap(), 1.65, 1e-15));
        assert!(close(midway(3.3, 0.0).unwrap(), 1.65, 1e-15));
        assert!(close(midway(0.2, 1.0).unwrap(), 0.6, 1e-15));
        assert!(close(midway(1.0, 0.2).unwrap(), 0.6, 1e-15));
    }

    #[test]
    fn midway_bad_levels_rejected() {
        assert!(midway(1.0, 1.0).is_err());
        assert!(midway(f64::NAN, 1.0).is_err());
        assert!(midway(0.0, f64::INFINITY).is_err());
    }

    #[test]
    fn ratio_limit_both_sides() {
        // 5% of 1 ns is 50 ps
        assert!(close(crossing_ratio(1.05e-9, 1e-9).unwrap(), 1.0, 1e-9));
        assert!(close(crossing_ratio(0.95e-9, 1e-9).unwrap(), 1.0, 1e-9));
        assert!(crossing_ratio(1.0499e-9, 1e-9).unwrap() < 1.0);
        assert!(crossing_ratio(1.0501e-9, 1e-9).unwrap() > 1.0);
        assert!(crossing_ratio(0.9501e-9, 1e-9).unwrap() < 1.0);
        assert!(crossing_ratio(0.9499e-9, 1e-9).unwrap() > 1.0);
    }

    #[test]
    fn ratio_floor_below_forty_picoseconds() {
        // floor 2 ps, not 1 ps
        assert!(close(crossing_ratio(22e-12, 20e-12).unwrap(), 1.0, 1e-9));
        assert!(close(crossing_ratio(0.0, 0.0).unwrap(), 0.0, 0.0));
        assert!(close(crossing_ratio(1e-12, 0.0).unwrap(), 0.5, 1e-9));
        // 39 ps keeps the floor, 41 ps takes 2.05 ps
        assert!(close(crossing_ratio(41e-12, 39e-12).unwrap(), 1.0, 1e-9));
        assert!(close(crossing_ratio(43.05e-12, 41e-12).unwrap(), 1.0, 1e-9));
        assert!(crossing_ratio(43e-12, 41e-12).unwrap() < 1.0);
    }

    #[test]
    fn ratio_arguments_not_interchangeable() {
        assert!(close(crossing_ratio(1.1e-9, 1e-9).unwrap(), 2.0, 1e-9));
        assert!(close(
            crossing_ratio(1e-9, 1.1e-9).unwrap(),
            0.1 / 0.055,
            1e-9
        ));
    }

    #[test]
    fn ratio_bad_input_rejected() {
        assert!(crossing_ratio(1e-9, -1e-15).is_err());
        assert!(crossing_ratio(f64::NAN, 1e-9).is_err());
        assert!(crossing_ratio(1e-9, f64::NAN).is_err());
        assert!(crossing_ratio(f64::INFINITY, 1e-9).is_err());
        assert!(crossing_ratio(1e-9, f64::INFINITY).is_err());
        assert!(crossing_ratio(-1e-12, 1e-9).is_ok());
    }

    fn entries(values: &[(&str, f64)]) -> Vec<(String, f64)> {
        values
            .iter()
            .map(|(name, value)| (name.to_string(), *value))
            .collect()
    }

    fn counts(text: &str, bins: usize) -> Vec<usize> {
        text.lines()
            .skip(1)
            .take(bins)
            .map(|line| line.split_whitespace().last().unwrap().parse().unwrap())
            .collect()
    }

    #[test]
    fn histogram_bins_and_edges() {
        // edges -4, -2, 0, 2, 4 ps
        let errors = entries(&[("a", -4.0), ("b", 1.0), ("c", 2.0), ("d", 3.5), ("e", -0.5)]);
        let text = histogram(&errors, 4).unwrap();
        assert_eq!(counts(&text, 4), vec![1, 1, 1, 2], "{text}");
        assert_eq!(text.lines().count(), 6);
        assert!(
            text.lines()
                .nth(4)
                .unwrap()
                .starts_with("[    2.000,     4.000]"),
            "{text}"
        );
        assert!(text.contains("] ## 2\n"), "{text}");
        assert!(text.ends_with("worst: a -4.000 ps\n"), "{text}");
    }

    #[test]
    fn histogram_zero_on_middle_edge_goes_up() {
        let errors = entries(&[("a", 0.0), ("b", -3.0), ("c", 3.0)]);
        assert_eq!(counts(&histogram(&errors, 2).unwrap(), 2), vec![1, 2]);
    }

    #[test]
    fn histogram_worst_in_either_order() {
        let negative_larger = entries(&[("typ", -3.0), ("max", 2.0)]);
        assert!(
            histogram(&negative_larger, 3)
                .unwrap()
                .ends_with("worst: typ -3.000 ps\n")
        );
        let negative_larger = entries(&[("max", 2.0), ("typ", -3.0)]);
        assert!(
            histogram(&negative_larger, 3)
                .unwrap()
                .ends_with("worst: typ -3.000 ps\n")
        );
        let positive_larger = entries(&[("min", -2.0), ("typ", 3.0)]);
        assert!(
            histogram(&positive_larger, 3)
                .unwrap()
                .ends_with("worst: typ +3.000 ps\n")
        );
        let positive_larger = entries(&[("typ", 3.0), ("min", -2.0)]);
        assert!(
            histogram(&positive_larger, 3)
                .unwrap()
                .ends_with("worst: typ +3.000 ps\n")
        );
    }

    #[test]
    fn histogram_all_zero_spans_one_picosecond() {
        let text = histogram(&entries(&[("a", 0.0), ("b", 0.0)]), 2).unwrap();
        assert_eq!(counts(&text, 2), vec![0, 2]);
        assert!(text.contains("[   -1.000,     0.000)"), "{text}");
    }

    #[test]
    fn histogram_bad_input_rejected() {
        assert!(histogram(&[], 4).is_err());
        assert!(histogram(&entries(&[("a", 1.0)]), 0).is_err());
        assert!(histogram(&entries(&[("a", 1.0), ("b", f64::NAN)]), 4).is_err());
        assert!(histogram(&entries(&[("a", f64::INFINITY)]), 4).is_err());
    }
}
