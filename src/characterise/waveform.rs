// ---------------------------------------------------------------------------
// waveform.rs : V-T tables and [Ramp] from transient runs
// ---------------------------------------------------------------------------

use anyhow::{Result, bail};

use super::decimate::decimate;
use crate::ibis::interp::pwl;

// ---------------------------------------------------------------------------
// Method constants
// ---------------------------------------------------------------------------

pub const SETTLE_SHARE: f64 = 0.001;
pub const SLOPE_WINDOW: f64 = 0.05;
pub const WAVEFORM_RELATIVE: f64 = 0.005;
pub const WAVEFORM_FLOOR_SHARE: f64 = 0.005;
pub const MAX_WAVEFORM_ROWS: usize = 1000;

/// Least edge swing, V
pub const SWING_FLOOR: f64 = 1e-3;

const EDGE_SHARE: f64 = 0.5;
const LOW_SHARE: f64 = 0.2;
const HIGH_SHARE: f64 = 0.8;

// ---------------------------------------------------------------------------
// Input checks
// ---------------------------------------------------------------------------

fn check_waveform(name: &str, time: &[f64], values: &[f64]) -> Result<()> {
    if time.len() < 2 {
        bail!(
            "{name} waveform has {} points, needs at least 2",
            time.len()
        );
    }
    if values.len() != time.len() {
        bail!(
            "{name} waveform has {} values for {} times",
            values.len(),
            time.len()
        );
    }
    if let Some(index) = time.iter().position(|value| !value.is_finite()) {
        bail!("{name} waveform time at point {index} is not finite");
    }
    if let Some(index) = values.iter().position(|value| !value.is_finite()) {
        bail!("{name} waveform value at point {index} is not finite");
    }
    if let Some(index) = time.windows(2).position(|pair| pair[1] <= pair[0]) {
        bail!(
            "{name} waveform time not strictly increasing at point {}",
            index + 1
        );
    }
    Ok(())
}

fn check_share(name: &str, share: f64) -> Result<()> {
    if !share.is_finite() || share <= 0.0 {
        bail!("{name} must be positive and finite, got {share}");
    }
    Ok(())
}

/// Last minus first sample
fn edge_swing(name: &str, values: &[f64]) -> Result<f64> {
    let (initial, last) = (values[0], values[values.len() - 1]);
    let swing = last - initial;
    if swing.abs() < SWING_FLOOR {
        bail!(
            "{name} does not switch: it starts at {initial} V and ends at {last} V, \
             a swing below {SWING_FLOOR} V"
        );
    }
    Ok(swing)
}

// ---------------------------------------------------------------------------
// Level crossings
// ---------------------------------------------------------------------------

struct Crossing {
    time: f64,
    rising: bool,
}

/// Every change of side
fn crossings(time: &[f64], values: &[f64], level: f64) -> Vec<Crossing> {
    let mut found = Vec::new();
    // side and index of the last sample off the level
    let mut side: Option<(bool, usize)> = None;
    let mut touch: Option<usize> = None;
    for (index, value) in values.iter().enumerate() {
        if *value == level {
            touch.get_or_insert(index);
            continue;
        }
        let above = *value > level;
        if let Some((was_above, last)) = side
            && above != was_above
        {
            let at = match touch {
                Some(first) => time[first],
                None => {
                    let fraction = (level - values[last]) / (values[index] - values[last]);
                    time[last] + (time[index] - time[last]) * fraction
                }
            };
            found.push(Crossing {
                time: at,
                rising: above,
            });
        }
        side = Some((above, index));
        touch = None;
    }
    found
}

fn first_crossing(time: &[f64], values: &[f64], level: f64, rising: bool) -> Option<f64> {
    crossings(time, values, level)
        .into_iter()
        .find(|crossing| crossing.rising == rising)
        .map(|crossing| crossing.time)
}

fn sense(rising: bool) -> &'static str {
    if rising { "rising" } else { "falling" }
}

// ---------------------------------------------------------------------------
// Time zero
// ---------------------------------------------------------------------------

/// OUT 50% crossing
pub fn edge_reference(time: &[f64], out: &[f64]) -> Result<f64> {
    check_waveform("OUT", time, out)?;
    let swing = edge_swing("OUT", out)?;
    let level = out[0] + EDGE_SHARE * swing;
    let rising = swing > 0.0;
    let found = crossings(time, out, level);
    let along: Vec<f64> = found
        .iter()
        .filter(|crossing| crossing.rising == rising)
        .map(|crossing| crossing.time)
        .collect();
    match along.as_slice() {
        [] => bail!("OUT never crosses its 50% level {level} V"),
        [single] => Ok(*single),
        several => bail!(
            "OUT crosses its 50% level {level} V {} times {}, at {several:?} s",
            several.len(),
            sense(rising)
        ),
    }
}

// ---------------------------------------------------------------------------
// Settle checks
// ---------------------------------------------------------------------------

/// Last sample against the DC end level
pub fn settled(pad: &[f64], expected: f64, share: f64) -> Result<()> {
    if pad.len() < 2 {
        bail!("settle check needs at least 2 samples, got {}", pad.len());
    }
    if let Some(index) = pad.iter().position(|value| !value.is_finite()) {
        bail!("pad voltage at sample {index} is not finite");
    }
    if !expected.is_finite() {
        bail!("expected end level is not finite");
    }
    check_share("settle share", share)?;
    let swing = expected - pad[0];
    if swing.abs() < SWING_FLOOR {
        bail!(
            "expected end level {expected} V lies within {SWING_FLOOR} V of the start {} V: \
             no swing to settle against",
            pad[0]
        );
    }
    let last = pad[pad.len() - 1];
    let bound = share * swing.abs();
    if (last - expected).abs() > bound {
        bail!(
            "pad has not settled: last sample {last} V, DC end level {expected} V, \
             bound {bound} V"
        );
    }
    Ok(())
}

/// Span over the last 5% of the window
pub fn settled_slope(time: &[f64], pad: &[f64], share: f64) -> Result<()> {
    check_waveform("pad", time, pad)?;
    check_share("settle share", share)?;
    let swing = edge_swing("pad", pad)?;
    let (first, last) = (time[0], time[time.len() - 1]);
    let start = last - SLOPE_WINDOW * (last - first);
    let table: Vec<(f64, f64)> = time.iter().copied().zip(pad.iter().copied()).collect();
    // Take the span, not the end difference, so ringing inside the window counts
    let tail = std::iter::once(pwl(&table, start)?).chain(
        time.iter()
            .zip(pad)
            .filter(|(moment, _)| **moment > start)
            .map(|(_, value)| *value),
    );
    let (least, greatest) = tail.fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), value| {
        (low.min(value), high.max(value))
    });
    let bound = share * swing.abs();
    if greatest - least > bound {
        bail!(
            "pad still moves by {} V over the last {}% of the window from {start} s, \
             bound {bound} V",
            greatest - least,
            SLOPE_WINDOW * 100.0
        );
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// V-T rows
// ---------------------------------------------------------------------------

/// From OUT 50% on, decimated
pub fn vt_rows(
    time: &[f64],
    pad: &[f64],
    t0: f64,
    floor_share: f64,
    relative: f64,
    max_rows: usize,
) -> Result<Vec<(f64, f64)>> {
    check_waveform("pad", time, pad)?;
    check_share("waveform floor share", floor_share)?;
    let (first, last) = (time[0], time[time.len() - 1]);
    if !(t0 >= first && t0 < last) {
        bail!("time zero {t0} s lies outside the run {first}..{last} s, or at its end");
    }
    let swing = edge_swing("pad", pad)?;
    let table: Vec<(f64, f64)> = time.iter().copied().zip(pad.iter().copied()).collect();

    // shifted run from t = 0
    let mut axis = vec![0.0];
    let mut column = vec![pwl(&table, t0)?];
    for (moment, value) in &table {
        if *moment > t0 {
            axis.push(moment - t0);
            column.push(*value);
        }
    }
    let kept = decimate(
        &axis,
        &[&column],
        floor_share * swing.abs(),
        relative,
        max_rows,
    )?;
    Ok(kept
        .iter()
        .map(|&index| (axis[index], column[index]))
        .collect())
}

/// The fast run up to its end and the full run beyond, after a check that
/// the full run lies within `share` of the swing of the fast run's value
/// at the join.
pub fn join(fast: (&[f64], &[f64]), full: (&[f64], &[f64]), share: f64) -> Result<(Vec<f64>, Vec<f64>)> {
    check_waveform("fast run", fast.0, fast.1)?;
    check_waveform("full run", full.0, full.1)?;
    check_share("join share", share)?;
    let end = fast.0[fast.0.len() - 1];
    if full.0[full.0.len() - 1] <= end {
        bail!("the full run ends at {} s, not after the fast run's end at {end} s", full.0[full.0.len() - 1]);
    }
    let at_end = pwl(&full.0.iter().copied().zip(full.1.iter().copied()).collect::<Vec<_>>(), end)?;
    let swing = edge_swing("full run", full.1)?.abs();
    let difference = (at_end - fast.1[fast.1.len() - 1]).abs();
    if difference > share * swing {
        bail!(
            "the full run differs from the fast run by {difference:e} V at the join at {end:e} s, more than {share} of its swing {swing} V"
        );
    }
    let mut time = fast.0.to_vec();
    let mut pad = fast.1.to_vec();
    for (t, v) in full.0.iter().zip(full.1) {
        if *t > end {
            time.push(*t);
            pad.push(*v);
        }
    }
    Ok((time, pad))
}


/// Several runs of one edge on one time column from each run's time zero,
/// decimated for all columns at once. A shared column keeps the intervals
/// of the two fixtures aligned, so that their slopes describe the same
/// stretch of the edge when Ku and Kd are solved from them.
pub fn shared_rows(
    runs: &[(&[f64], &[f64], f64)],
    floor_share: f64,
    relative: f64,
    max_rows: usize,
) -> Result<(Vec<f64>, Vec<Vec<f64>>)> {
    if runs.is_empty() {
        bail!("a shared time column needs at least one run");
    }
    check_share("waveform floor share", floor_share)?;
    let mut tables = Vec::new();
    let mut swing = f64::INFINITY;
    let mut end = f64::INFINITY;
    for (time, pad, t0) in runs {
        check_waveform("pad", time, pad)?;
        let (first, last) = (time[0], time[time.len() - 1]);
        if !(*t0 >= first && *t0 < last) {
            bail!("time zero {t0} s lies outside the run {first}..{last} s, or at its end");
        }
        swing = swing.min(edge_swing("pad", pad)?.abs());
        end = end.min(last - t0);
        tables.push(time.iter().map(|t| t - t0).zip(pad.iter().copied()).collect::<Vec<(f64, f64)>>());
    }

    // union of the shifted samples from zero to the earliest end
    let mut axis: Vec<f64> = std::iter::once(0.0)
        .chain(tables.iter().flatten().map(|(t, _)| *t).filter(|&t| t > 0.0 && t <= end))
        .collect();
    axis.sort_by(|a, b| a.partial_cmp(b).unwrap());
    axis.dedup_by(|a, b| (*a - *b).abs() <= 1e-18);
    let columns: Vec<Vec<f64>> =
        tables.iter().map(|table| axis.iter().map(|&t| pwl(table, t)).collect::<Result<Vec<f64>>>()).collect::<Result<_>>()?;
    let borrowed: Vec<&[f64]> = columns.iter().map(|c| c.as_slice()).collect();
    let kept = decimate(&axis, &borrowed, floor_share * swing, relative, max_rows)?;
    Ok((kept.iter().map(|&k| axis[k]).collect(), columns.iter().map(|c| kept.iter().map(|&k| c[k]).collect()).collect()))
}

// ---------------------------------------------------------------------------
// Departure
// ---------------------------------------------------------------------------

/// Time after `t0` at which a run first lies more than `share` of its swing
/// from its initial level, its level at `t0`: a drift of the run before OUT
/// switches is no departure.
pub fn departure(time: &[f64], pad: &[f64], t0: f64, share: f64) -> Result<f64> {
    check_waveform("pad", time, pad)?;
    check_share("departure share", share)?;
    let swing = edge_swing("pad", pad)?;
    let (first, last) = (time[0], time[time.len() - 1]);
    if !(t0 >= first && t0 < last) {
        bail!("time zero {t0} s lies outside the run {first}..{last} s, or at its end");
    }
    let table: Vec<(f64, f64)> = time.iter().copied().zip(pad.iter().copied()).collect();
    let initial = pwl(&table, t0)?;
    let band = share * swing.abs();
    let mut previous = (t0, initial);
    for (&t, &v) in time.iter().zip(pad).filter(|(t, _)| **t > t0) {
        if (v - initial).abs() > band {
            // the crossing of the band edge inside the interval
            let level = initial + band * (v - initial).signum();
            return Ok(previous.0 - t0 + (level - previous.1) * (t - previous.0) / (v - previous.1));
        }
        previous = (t, v);
    }
    bail!("pad never leaves its level {initial} V at time zero by {band} V")
}

// ---------------------------------------------------------------------------
// Ramp
// ---------------------------------------------------------------------------

/// (dV, dt), 20% to 80%
pub fn ramp(time: &[f64], pad: &[f64]) -> Result<(f64, f64)> {
    check_waveform("pad", time, pad)?;
    let swing = edge_swing("pad", pad)?;
    let rising = swing > 0.0;
    let low = pad[0] + LOW_SHARE * swing;
    let high = pad[0] + HIGH_SHARE * swing;
    let Some(t_low) = first_crossing(time, pad, low, rising) else {
        bail!("pad never crosses its 20% level {low} V {}", sense(rising));
    };
    let Some(t_high) = first_crossing(time, pad, high, rising) else {
        bail!("pad never crosses its 80% level {high} V {}", sense(rising));
    };
    if t_high <= t_low {
        bail!("pad crosses 80% at {t_high} s, not after 20% at {t_low} s");
    }
    Ok(((high - low).abs(), t_high - t_low))
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod departure_tests {
    use super::*;

    #[test]
    fn departure_of_a_ramp_after_a_flat_start() {
        // flat at 3.3 V to 2 ns, then down 1 V/ns to 0.3 V; band 3 mV
        let time = [0.0, 1e-9, 2e-9, 5e-9, 10e-9];
        let pad = [3.3, 3.3, 3.3, 0.3, 0.3];
        let t = departure(&time, &pad, 0.5e-9, 0.001).unwrap();
        assert!((t - (2e-9 + 3e-12 - 0.5e-9)).abs() < 1e-15, "{t}");

        // a rising run gives the same time
        let up: Vec<f64> = pad.iter().map(|v| 3.6 - v).collect();
        assert!((departure(&time, &up, 0.5e-9, 0.001).unwrap() - t).abs() < 1e-15);

        // the level at time zero is the initial one, so a drift before it is none
        let drift = [3.29, 3.3, 3.3, 0.3, 0.3];
        // swing 2.99 V from the first sample: a band of 2.99 mV
        assert!((departure(&time, &drift, 1e-9, 0.001).unwrap() - (1e-9 + 2.99e-12)).abs() < 1e-15);

        // a bump away from the final level counts as well
        let bump = [3.3, 3.3, 3.36, 0.3, 0.3];
        let early = departure(&time, &bump, 0.5e-9, 0.001).unwrap();
        assert!((early - (1e-9 + 3e-3 / 0.06 * 1e-9 - 0.5e-9)).abs() < 1e-15, "{early}");
    }

    #[test]
    fn a_run_that_never_leaves_or_is_garbled_fails() {
        assert!(departure(&[0.0, 1e-9], &[1.0, 1.0], 0.0, 0.001).is_err());
        assert!(departure(&[0.0, 1e-9, 2e-9], &[1.0, 0.5, 0.0], 0.0, 0.0).is_err());
        assert!(departure(&[0.0, 1e-9], &[1.0], 0.0, 0.001).is_err());
        assert!(departure(&[0.0, 1e-9, 2e-9], &[1.0, f64::NAN, 0.0], 0.0, 0.001).is_err());
        assert!(departure(&[0.0, 1e-9, 2e-9], &[1.0, 0.5, 0.0], 2e-9, 0.001).is_err(), "time zero at the end");
        assert!(departure(&[0.0, 1e-9, 2e-9], &[1.0, 0.5, 0.0], -1e-9, 0.001).is_err(), "time zero before the run");
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const VIO: f64 = 3.3;
    const VCORE: f64 = 1.8;
    const TAU: f64 = 1e-9;

    fn grid(stop: f64, step: f64) -> Vec<f64> {
        let count = (stop / step).round() as usize;
        (0..=count).map(|index| index as f64 * step).collect()
    }

    // flat, linear edge, flat
    fn edge(time: &[f64], start: f64, duration: f64, from: f64, to: f64) -> Vec<f64> {
        time.iter()
            .map(|moment| {
                let fraction = ((moment - start) / duration).clamp(0.0, 1.0);
                from + (to - from) * fraction
            })
            .collect()
    }

    fn close(value: f64, expected: f64, relative: f64) -> bool {
        (value - expected).abs() <= relative * expected.abs()
    }

    #[test]
    fn out_reference_at_half_swing_both_edges() {
        let time = grid(5e-9, 7e-12);
        let rising = edge(&time, 1e-9, 100e-12, 0.0, VCORE);
        let t0 = edge_reference(&time, &rising).unwrap();
        assert!(close(t0, 1.05e-9, 1e-12), "rising t0 {t0}");
        let falling = edge(&time, 2e-9, 100e-12, VCORE, 0.0);
        let t0 = edge_reference(&time, &falling).unwrap();
        assert!(close(t0, 2.05e-9, 1e-12), "falling t0 {t0}");
    }

    #[test]
    fn out_reference_uses_swing_not_final_level() {
        // 50% of 0.2..1.8 V is 1.0 V, not 0.9 V
        let time = grid(5e-9, 7e-12);
        let out = edge(&time, 1e-9, 160e-12, 0.2, VCORE);
        let t0 = edge_reference(&time, &out).unwrap();
        assert!(close(t0, 1.08e-9, 1e-12), "t0 {t0}");
    }

    #[test]
    fn out_touching_level_at_a_sample() {
        let time = [0.0, 1.0, 2.0, 3.0];
        let t0 = edge_reference(&time, &[0.0, 0.9, 1.8, 1.8]).unwrap();
        assert_eq!(t0, 1.0);
    }

    #[test]
    fn out_crossing_twice_rejected() {
        let time = [0.0, 1.0, 2.0, 3.0, 4.0];
        assert!(edge_reference(&time, &[0.0, 1.8, 0.0, 1.8, 1.8]).is_err());
        assert!(edge_reference(&time, &[1.8, 0.0, 1.8, 0.0, 0.0]).is_err());
        // dip that stays above the level
        assert!(edge_reference(&time, &[0.0, 1.8, 0.91, 1.8, 1.8]).is_ok());
        assert!(edge_reference(&time, &[0.0, 1.8, 0.89, 1.8, 1.8]).is_err());
    }

    #[test]
    fn out_without_swing_rejected() {
        let time = [0.0, 1.0, 2.0];
        assert!(edge_reference(&time, &[0.0, 0.0, 0.0]).is_err());
        assert!(edge_reference(&time, &[0.0, 1.8, 0.0]).is_err());
        assert!(edge_reference(&time, &[0.0, 0.0, 0.99 * SWING_FLOOR]).is_err());
        assert!(edge_reference(&time, &[0.0, 0.0, 1.01 * SWING_FLOOR]).is_ok());
    }

    #[test]
    fn out_garbled_rejected() {
        assert!(edge_reference(&[], &[]).is_err());
        assert!(edge_reference(&[0.0], &[0.0]).is_err());
        assert!(edge_reference(&[0.0, 1.0, 2.0], &[0.0, 1.8]).is_err());
        assert!(edge_reference(&[0.0, 1.0, 2.0], &[0.0, f64::NAN, 1.8]).is_err());
        assert!(edge_reference(&[0.0, f64::NAN, 2.0], &[0.0, 0.9, 1.8]).is_err());
        assert!(edge_reference(&[0.0, 2.0, 1.0], &[0.0, 0.9, 1.8]).is_err());
        assert!(edge_reference(&[0.0, 1.0, 1.0], &[0.0, 0.9, 1.8]).is_err());
    }

    #[test]
    fn settle_level_both_sides_both_edges() {
        // bound 3.3 mV
        let rise = |last: f64| settled(&[0.0, 2.0, last], VIO, SETTLE_SHARE);
        assert!(rise(VIO - 0.0032).is_ok());
        assert!(rise(VIO - 0.0034).is_err());
        assert!(rise(VIO + 0.0032).is_ok());
        assert!(rise(VIO + 0.0034).is_err());
        let fall = |last: f64| settled(&[VIO, 1.0, last], 0.0, SETTLE_SHARE);
        assert!(fall(0.0032).is_ok());
        assert!(fall(0.0034).is_err());
        assert!(fall(-0.0034).is_err());
    }

    #[test]
    fn settle_bound_scales_with_swing() {
        // 1 V swing, bound 1 mV
        assert!(settled(&[0.5, 1.4991], 1.5, SETTLE_SHARE).is_ok());
        assert!(settled(&[0.5, 1.4989], 1.5, SETTLE_SHARE).is_err());
    }

    #[test]
    fn settle_level_bad_input_rejected() {
        assert!(settled(&[], VIO, SETTLE_SHARE).is_err());
        assert!(settled(&[0.0], VIO, SETTLE_SHARE).is_err());
        assert!(settled(&[0.0, f64::NAN, VIO], VIO, SETTLE_SHARE).is_err());
        assert!(settled(&[0.0, VIO], f64::NAN, SETTLE_SHARE).is_err());
        assert!(settled(&[0.0, VIO], VIO, 0.0).is_err());
        assert!(settled(&[0.0, VIO], VIO, f64::NAN).is_err());
        assert!(settled(&[0.0, 0.0], 0.0, SETTLE_SHARE).is_err());
    }

    // edge, then a late drift
    fn drifting(from: f64, drift: f64) -> (Vec<f64>, Vec<f64>) {
        let time = grid(100e-9, 0.1e-9);
        let pad = time
            .iter()
            .map(|moment| {
                let fraction = ((moment - 10e-9) / 1e-9).clamp(0.0, 1.0);
                let tail = ((moment - from) / (100e-9 - from)).clamp(0.0, 1.0);
                VIO * fraction - drift * tail
            })
            .collect();
        (time, pad)
    }

    #[test]
    fn settle_slope_both_sides() {
        // bound 0.1% of a swing near 3.3 V
        let (time, pad) = drifting(95e-9, 0.0032);
        assert!(settled_slope(&time, &pad, SETTLE_SHARE).is_ok());
        let (time, pad) = drifting(95e-9, 0.0034);
        assert!(settled_slope(&time, &pad, SETTLE_SHARE).is_err());
    }

    #[test]
    fn settle_slope_window_is_last_five_percent() {
        // drift over 90..100 ns, half of it in the window
        let (time, pad) = drifting(90e-9, 0.0064);
        assert!(settled_slope(&time, &pad, SETTLE_SHARE).is_ok());
        let (time, pad) = drifting(90e-9, 0.0068);
        assert!(settled_slope(&time, &pad, SETTLE_SHARE).is_err());
    }

    #[test]
    fn settle_slope_catches_ringing() {
        let time = grid(100e-9, 0.1e-9);
        let pad: Vec<f64> = time
            .iter()
            .map(|moment| {
                let level = VIO * ((moment - 10e-9) / 1e-9).clamp(0.0, 1.0);
                let ring = if *moment > 96e-9 && *moment < 99e-9 {
                    0.004
                } else {
                    0.0
                };
                level + ring
            })
            .collect();
        assert!(settled_slope(&time, &pad, SETTLE_SHARE).is_err());
    }

    #[test]
    fn settle_slope_bad_input_rejected() {
        let (time, pad) = drifting(95e-9, 0.0);
        assert!(settled_slope(&[], &[], SETTLE_SHARE).is_err());
        assert!(settled_slope(&time[..10], &pad, SETTLE_SHARE).is_err());
        assert!(settled_slope(&time, &pad, -SETTLE_SHARE).is_err());
        let mut not_a_number = pad.clone();
        not_a_number[990] = f64::NAN;
        assert!(settled_slope(&time, &not_a_number, SETTLE_SHARE).is_err());
        let mut backwards = time.clone();
        backwards.swap(500, 501);
        assert!(settled_slope(&backwards, &pad, SETTLE_SHARE).is_err());
        let flat = vec![0.0; time.len()];
        assert!(settled_slope(&time, &flat, SETTLE_SHARE).is_err());
    }

    fn rows(time: &[f64], pad: &[f64], t0: f64, max_rows: usize) -> Result<Vec<(f64, f64)>> {
        vt_rows(
            time,
            pad,
            t0,
            WAVEFORM_FLOOR_SHARE,
            WAVEFORM_RELATIVE,
            max_rows,
        )
    }

    #[test]
    fn linear_edge_keeps_its_corners() {
        let time = grid(10e-9, 10e-12);
        let pad = edge(&time, 2e-9, 1e-9, 0.0, VIO);
        let t0 = 1.503e-9;
        let kept = rows(&time, &pad, t0, MAX_WAVEFORM_ROWS).unwrap();
        assert_eq!(kept.len(), 4, "rows {kept:?}");
        let expected = [
            (0.0, 0.0),
            (2e-9 - t0, 0.0),
            (3e-9 - t0, VIO),
            (10e-9 - t0, VIO),
        ];
        for ((time, value), (want_time, want_value)) in kept.iter().zip(expected) {
            assert!(
                (time - want_time).abs() < 1e-21,
                "time {time} for {want_time}"
            );
            assert!(
                (value - want_value).abs() < 1e-12,
                "value {value} for {want_value}"
            );
        }
    }

    #[test]
    fn first_row_interpolated_at_zero() {
        let time = grid(10e-9, 10e-12);
        let pad = edge(&time, 2e-9, 1e-9, 0.0, VIO);
        let kept = rows(&time, &pad, 2.5025e-9, MAX_WAVEFORM_ROWS).unwrap();
        assert_eq!(kept[0].0, 0.0);
        assert!(
            (kept[0].1 - 0.5025 * VIO).abs() < 1e-9,
            "first {:?}",
            kept[0]
        );
        assert!(kept[1].0 > 0.0);
        // t0 on a sample gives one row at zero
        let kept = rows(&time, &pad, time[250], MAX_WAVEFORM_ROWS).unwrap();
        assert_eq!(kept[0], (0.0, pad[250]));
        assert!(kept[1].0 > 0.0);
    }

    #[test]
    fn exponential_edge_meets_local_bound() {
        let time = grid(15.0 * TAU, TAU / 200.0);
        let pad: Vec<f64> = time
            .iter()
            .map(|moment| VIO * (1.0 - (-moment / TAU).exp()))
            .collect();
        let kept = rows(&time, &pad, 0.0, MAX_WAVEFORM_ROWS).unwrap();
        assert!(kept.len() > 10 && kept.len() < 200, "{} rows", kept.len());
        let floor = WAVEFORM_FLOOR_SHARE * (pad[pad.len() - 1] - pad[0]);
        for (moment, value) in time.iter().zip(&pad) {
            let error = (pwl(&kept, *moment).unwrap() - value).abs();
            assert!(
                error < (WAVEFORM_RELATIVE * value.abs()).max(floor),
                "at {moment} s"
            );
        }
    }

    #[test]
    fn floor_is_a_share_of_swing() {
        // 0.5 to 2.5 V, relative bound off, floor 10 mV
        let time = grid(10.0, 1.0);
        let bump = |height: f64| -> Vec<f64> {
            let mut pad = edge(&time, 1.0, 1.0, 0.5, 2.5);
            pad[6] += height;
            pad
        };
        let below = vt_rows(&time, &bump(0.0099), 0.0, WAVEFORM_FLOOR_SHARE, 0.0, 10).unwrap();
        assert_eq!(below.len(), 4, "rows {below:?}");
        let above = vt_rows(&time, &bump(0.0101), 0.0, WAVEFORM_FLOOR_SHARE, 0.0, 10).unwrap();
        assert!(above.iter().any(|row| row.0 == 6.0), "rows {above:?}");
    }

    #[test]
    fn row_limit_exact_and_just_exceeded() {
        let time = grid(15.0 * TAU, TAU / 200.0);
        let pad: Vec<f64> = time
            .iter()
            .map(|moment| VIO * (1.0 - (-moment / TAU).exp()))
            .collect();
        let needed = rows(&time, &pad, 0.0, usize::MAX).unwrap().len();
        assert!(rows(&time, &pad, 0.0, needed).is_ok());
        assert!(rows(&time, &pad, 0.0, needed - 1).is_err());
    }

    #[test]
    fn vt_rows_bad_input_rejected() {
        let time = grid(10e-9, 10e-12);
        let pad = edge(&time, 2e-9, 1e-9, 0.0, VIO);
        assert!(rows(&time, &pad, -1e-15, MAX_WAVEFORM_ROWS).is_err());
        assert!(rows(&time, &pad, time[time.len() - 1], MAX_WAVEFORM_ROWS).is_err());
        assert!(rows(&time, &pad, f64::NAN, MAX_WAVEFORM_ROWS).is_err());
        assert!(rows(&[], &[], 0.0, MAX_WAVEFORM_ROWS).is_err());
        assert!(rows(&time, &pad[1..], 0.0, MAX_WAVEFORM_ROWS).is_err());
        let mut not_a_number = pad.clone();
        not_a_number[400] = f64::NAN;
        assert!(rows(&time, &not_a_number, 0.0, MAX_WAVEFORM_ROWS).is_err());
        let mut backwards = time.clone();
        backwards.swap(400, 401);
        assert!(rows(&backwards, &pad, 0.0, MAX_WAVEFORM_ROWS).is_err());
        let flat = vec![0.0; time.len()];
        assert!(rows(&time, &flat, 0.0, MAX_WAVEFORM_ROWS).is_err());
        assert!(vt_rows(&time, &pad, 0.0, 0.0, WAVEFORM_RELATIVE, 10).is_err());
        assert!(vt_rows(&time, &pad, 0.0, WAVEFORM_FLOOR_SHARE, -0.1, 10).is_err());
    }

    #[test]
    fn linear_edge_ramp_both_edges() {
        let time = grid(3e-9, 7e-12);
        let rising = edge(&time, 1e-9, 1e-9, 0.0, VIO);
        let (dv, dt) = ramp(&time, &rising).unwrap();
        assert!(close(dv, 0.6 * VIO, 1e-12), "dv {dv}");
        assert!(close(dt, 0.6e-9, 1e-12), "dt {dt}");
        let falling = edge(&time, 1e-9, 1e-9, VIO, 0.0);
        let (dv, dt) = ramp(&time, &falling).unwrap();
        assert!(close(dv, 0.6 * VIO, 1e-12), "dv {dv}");
        assert!(close(dt, 0.6e-9, 1e-12), "dt {dt}");
    }

    #[test]
    fn ramp_levels_from_initial_and_final() {
        // 0.3 to 3.3 V over 1 ns
        let time = grid(3e-9, 7e-12);
        let pad = edge(&time, 1e-9, 1e-9, 0.3, VIO);
        let (dv, dt) = ramp(&time, &pad).unwrap();
        assert!(close(dv, 1.8, 1e-12), "dv {dv}");
        assert!(close(dt, 0.6e-9, 1e-12), "dt {dt}");
    }

    #[test]
    fn exponential_edge_ramp_is_tau_ln4() {
        let time = grid(20.0 * TAU, TAU / 1000.0);
        let rising: Vec<f64> = time
            .iter()
            .map(|moment| VIO * (1.0 - (-moment / TAU).exp()))
            .collect();
        let (dv, dt) = ramp(&time, &rising).unwrap();
        assert!(close(dt, TAU * 4.0_f64.ln(), 1e-3), "dt {dt}");
        assert!(close(dv, 0.6 * VIO, 1e-6), "dv {dv}");
        let falling: Vec<f64> = rising.iter().map(|value| VIO - value).collect();
        let (_, dt) = ramp(&time, &falling).unwrap();
        assert!(close(dt, TAU * 4.0_f64.ln(), 1e-3), "dt {dt}");
    }

    #[test]
    fn ramp_takes_first_crossing_in_edge_direction() {
        // overshoot and ring back through 80%
        let time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0];
        let pad = [0.0, 0.0, 4.0, 2.0, 3.3, 3.3];
        let (dv, dt) = ramp(&time, &pad).unwrap();
        assert!(close(dv, 1.98, 1e-12), "dv {dv}");
        assert!(close(dt, (2.64 - 0.66) / 4.0, 1e-12), "dt {dt}");
    }

    #[test]
    fn ramp_without_swing_rejected() {
        let time = [0.0, 1.0, 2.0, 3.0];
        assert!(ramp(&time, &[0.0, 0.0, 0.0, 0.0]).is_err());
        assert!(ramp(&time, &[0.0, 1e-5, -1e-5, 2e-6]).is_err());
        assert!(ramp(&time, &[0.0, 0.0, 0.99 * SWING_FLOOR, 0.99 * SWING_FLOOR]).is_err());
        assert!(ramp(&time, &[0.0, 0.0, 1.01 * SWING_FLOOR, 1.01 * SWING_FLOOR]).is_ok());
    }

    #[test]
    fn ramp_garbled_rejected() {
        assert!(ramp(&[], &[]).is_err());
        assert!(ramp(&[0.0], &[0.0]).is_err());
        assert!(ramp(&[0.0, 1.0, 2.0], &[0.0, VIO]).is_err());
        assert!(ramp(&[0.0, 1.0, 2.0], &[0.0, f64::INFINITY, VIO]).is_err());
        assert!(ramp(&[0.0, 1.0, 1.0], &[0.0, 1.0, VIO]).is_err());
        assert!(ramp(&[0.0, 2.0, 1.0], &[0.0, 1.0, VIO]).is_err());
    }

    #[test]
    fn shared_rows_merge_two_runs_from_their_own_zero() {
        // two straight edges of different swing, zeros at 1.0 and 1.5, samples not aligned
        let time_a = [0.0, 1.0, 2.0, 3.0, 5.0];
        let pad_a = [0.0, 0.0, 2.0, 2.0, 2.0];
        let time_b = [0.0, 1.5, 2.25, 3.0, 4.5, 6.0];
        let pad_b = [3.3, 3.3, 2.55, 1.8, 1.8, 1.8];
        let (axis, columns) =
            shared_rows(&[(&time_a, &pad_a, 1.0), (&time_b, &pad_b, 1.5)], 0.005, 0.005, 1000).unwrap();
        assert_eq!(axis[0], 0.0);
        assert!(close(*axis.last().unwrap(), 4.0, 1e-12), "ends at the earlier run end: {axis:?}");
        for (k, t) in axis.iter().enumerate() {
            let a = (2.0 * t).min(2.0);
            let b = 3.3 - t.min(1.5);
            assert!(close(columns[0][k], a, 1e-12) && close(columns[1][k], b, 1e-12), "row {k} at {t}");
        }
        // both kinks kept: 1.0 for run a and 1.5 for run b
        assert!(axis.iter().any(|t| close(*t, 1.0, 1e-12)) && axis.iter().any(|t| close(*t, 1.5, 1e-12)), "{axis:?}");
    }

    #[test]
    fn shared_rows_keep_a_row_either_column_needs() {
        // column a bends at 0.5 and column b at 1.5, off each other's grid
        let time: Vec<f64> = (0..=40).map(|k| k as f64 * 0.05).collect();
        let a: Vec<f64> = time.iter().map(|t| if *t < 0.5 { 0.0 } else { t - 0.5 }).collect();
        let b: Vec<f64> = time.iter().map(|t| if *t < 1.5 { 1.0 } else { 1.0 - 2.0 * (t - 1.5) }).collect();
        let (axis, _) = shared_rows(&[(&time, &a, 0.0), (&time, &b, 0.0)], 0.005, 0.005, 1000).unwrap();
        assert!(axis.iter().any(|t| close(*t, 0.5, 1e-12)) && axis.iter().any(|t| close(*t, 1.5, 1e-12)), "{axis:?}");
        assert!(axis.len() <= 5, "straight pieces need no more rows: {axis:?}");
        assert!(shared_rows(&[(&time, &a, 0.0), (&time, &b, 0.0)], 0.005, 0.005, 2).is_err(), "row limit just past");
    }

    #[test]
    fn shared_rows_refuse_bad_runs() {
        let time = [0.0, 1.0, 2.0];
        let pad = [0.0, 1.0, 1.0];
        assert!(shared_rows(&[], 0.005, 0.005, 1000).is_err());
        assert!(shared_rows(&[(&time, &pad, 2.0)], 0.005, 0.005, 1000).is_err(), "zero at the run end");
        assert!(shared_rows(&[(&time, &pad, -0.5)], 0.005, 0.005, 1000).is_err(), "zero before the run");
        assert!(shared_rows(&[(&time, &[0.0, 0.0, 0.0], 0.0)], 0.005, 0.005, 1000).is_err(), "flat run");
        assert!(shared_rows(&[(&time, &[0.0, f64::NAN, 1.0], 0.0)], 0.005, 0.005, 1000).is_err());
    }

    #[test]
    fn join_takes_the_fast_run_then_the_tail() {
        // a full run from 0 to 1 V over 10 s, and a fast run to 2 s
        let full_time: Vec<f64> = (0..=10).map(|k| k as f64).collect();
        let full_pad: Vec<f64> = full_time.iter().map(|t| t / 10.0).collect();
        let fast_time: Vec<f64> = (0..=8).map(|k| k as f64 * 0.25).collect();
        let at = |offset: f64| -> Vec<f64> {
            let mut pad: Vec<f64> = fast_time.iter().map(|t| t / 10.0).collect();
            *pad.last_mut().unwrap() += offset;
            pad
        };
        let (time, pad) = join((&fast_time, &at(0.0)), (&full_time, &full_pad), 0.001).unwrap();
        assert_eq!(time.len(), 9 + 8);
        assert_eq!(time[8], 2.0);
        assert_eq!(time[9], 3.0);
        assert_eq!(pad[16], 1.0);

        // 0.1% of the 1 V swing at the join: just inside and just past, both ways
        for sign in [1.0, -1.0] {
            assert!(join((&fast_time, &at(sign * 0.00099)), (&full_time, &full_pad), 0.001).is_ok());
            assert!(join((&fast_time, &at(sign * 0.00101)), (&full_time, &full_pad), 0.001).is_err());
        }

        // a full run that ends at the join, and garbled runs
        assert!(join((&fast_time, &at(0.0)), (&full_time[..3], &full_pad[..3]), 0.001).is_err());
        assert!(join((&fast_time, &at(0.0)), (&full_time, &full_pad[..5]), 0.001).is_err());
        let mut nan = at(0.0);
        nan[3] = f64::NAN;
        assert!(join((&fast_time, &nan), (&full_time, &full_pad), 0.001).is_err());
        assert!(join((&fast_time, &at(0.0)), (&full_time, &full_pad), -0.1).is_err());
    }
}
