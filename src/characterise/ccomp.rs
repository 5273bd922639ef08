// ---------------------------------------------------------------------------
// ccomp.rs : C_comp from the charge of a falling pad ramp
// ---------------------------------------------------------------------------

use anyhow::{Result, bail};

/// Least share of Vio that the ramp must sweep.
const SWING_SHARE: f64 = 0.99;

/// Voltage within which a ramp end meets a sweep end.
const END_TOLERANCE: f64 = 1e-6;

// ---------------------------------------------------------------------------
// Driver-off DC current
// ---------------------------------------------------------------------------

/// Linear interpolation of the driver-off DC current, no extrapolation.
fn dc_current(dc: &[(f64, f64)], v: f64) -> Result<f64> {
    let (first, last) = (dc[0], dc[dc.len() - 1]);
    if (v - first.0).abs() <= END_TOLERANCE {
        return Ok(first.1);
    }
    if (v - last.0).abs() <= END_TOLERANCE {
        return Ok(last.1);
    }
    let k = dc.partition_point(|(x, _)| *x < v);
    if k == 0 {
        bail!("pad voltage {v} V lies below the driver-off sweep");
    }
    if k == dc.len() {
        bail!("pad voltage {v} V lies above the driver-off sweep");
    }
    let ((x0, y0), (x1, y1)) = (dc[k - 1], dc[k]);
    Ok(y0 + (y1 - y0) * (v - x0) / (x1 - x0))
}

// ---------------------------------------------------------------------------
// Charge over the swing
// ---------------------------------------------------------------------------

/// C_comp as the charge drawn over a slow ramp of the pad from Vio down to
/// 0 V, less the driver-off DC current, divided by the swing. The ramp runs
/// downwards so that the method differs from the rising ramp of
/// verification; over a full swing both see the same state changes.
pub fn ccomp_from_falling_ramp(
    time: &[f64],
    pad: &[f64],
    current_into_pad: &[f64],
    dc: &[(f64, f64)],
    vio: f64,
) -> Result<f64> {
    if time.len() < 3 || time.len() != pad.len() || time.len() != current_into_pad.len() {
        bail!("ramp vectors are short or of unequal length");
    }
    if dc.len() < 2 || dc.windows(2).any(|w| w[1].0 <= w[0].0) {
        bail!("driver-off sweep is short or its voltage does not increase");
    }
    if !(vio.is_finite() && vio > 0.0) {
        bail!("Vio {vio} V is not a supply");
    }
    if time.windows(2).any(|w| w[1] <= w[0]) {
        bail!("ramp time does not increase");
    }
    if pad.windows(2).any(|w| w[1] > w[0] + 1e-9) {
        bail!("pad voltage rises during the falling ramp");
    }
    let values = time.iter().chain(pad).chain(current_into_pad);
    if values.clone().any(|x| !x.is_finite()) {
        bail!("ramp holds a value that is not finite");
    }
    let swing = pad[0] - pad[pad.len() - 1];
    if swing < SWING_SHARE * vio {
        bail!("ramp swings {swing} V, less than {SWING_SHARE} of Vio {vio} V");
    }
    let mut charge = 0.0;
    let mut previous = current_into_pad[0] - dc_current(dc, pad[0])?;
    for k in 1..time.len() {
        let present = current_into_pad[k] - dc_current(dc, pad[k])?;
        charge += (previous + present) / 2.0 * (time[k] - time[k - 1]);
        previous = present;
    }
    let c_comp = -charge / swing;
    if c_comp <= 0.0 {
        bail!("ramp charge {charge} C gives no positive C_comp: the current sense is wrong");
    }
    Ok(c_comp)
}

// ---------------------------------------------------------------------------
// Settle
// ---------------------------------------------------------------------------

/// Time-weighted mean of a current from `from` to the run's end.
pub fn tail_mean(time: &[f64], current: &[f64], from: f64) -> Result<f64> {
    if time.len() != current.len() {
        bail!("{} times and {} currents", time.len(), current.len());
    }
    if time.iter().chain(current).any(|x| !x.is_finite()) || time.windows(2).any(|w| w[1] <= w[0]) {
        bail!("the run's time column is not increasing or holds a value that is not finite");
    }
    let start = time.partition_point(|&t| t < from);
    if time.len() < 2 || start + 2 > time.len() {
        bail!("fewer than two samples after {from:e} s");
    }
    let mut area = 0.0;
    for k in start..time.len() - 1 {
        area += 0.5 * (current[k] + current[k + 1]) * (time[k + 1] - time[k]);
    }
    Ok(area / (time[time.len() - 1] - time[start]))
}

#[cfg(test)]
mod tests {
    use super::*;

    const VIO: f64 = 3.3;

    /// 2 pF with 1 Mohm leakage, ramped from Vio to 0 in 100 ns
    fn ramp(capacitance: f64) -> (Vec<f64>, Vec<f64>, Vec<f64>, Vec<(f64, f64)>) {
        let slope = -VIO / 100e-9;
        let mut time = Vec::new();
        let mut pad = Vec::new();
        let mut current = Vec::new();
        for k in 0..=240 {
            let t = k as f64 * 0.5e-9;
            let (v, dvdt) = if t < 10e-9 {
                (VIO, 0.0)
            } else if t < 110e-9 {
                (VIO + slope * (t - 10e-9), slope)
            } else {
                (0.0, 0.0)
            };
            time.push(t);
            pad.push(v);
            current.push(capacitance * dvdt + v / 1e6);
        }
        let dc = (0..=340).map(|k| (k as f64 * 0.01 - 0.05, (k as f64 * 0.01 - 0.05) / 1e6)).collect();
        (time, pad, current, dc)
    }

    #[test]
    fn two_picofarads_with_leakage() {
        let (t, v, i, dc) = ramp(2e-12);
        let c = ccomp_from_falling_ramp(&t, &v, &i, &dc, VIO).unwrap();
        assert!((c - 2e-12).abs() < 0.002e-12, "{c}");
    }

    #[test]
    fn swapped_sense_fails() {
        let (t, v, i, dc) = ramp(2e-12);
        let flipped: Vec<f64> = i.iter().map(|x| -x).collect();
        assert!(ccomp_from_falling_ramp(&t, &v, &flipped, &dc, VIO).is_err());
    }

    #[test]
    fn short_swing_fails_just_past_its_limit() {
        let (t, v, i, dc) = ramp(2e-12);
        let short: Vec<f64> = v.iter().map(|x| x * 0.985 + VIO * 0.015).collect();
        assert!(ccomp_from_falling_ramp(&t, &short, &i, &dc, VIO).is_err());
        let enough: Vec<f64> = v.iter().map(|x| x * 0.995 + VIO * 0.005).collect();
        assert!(ccomp_from_falling_ramp(&t, &enough, &i, &dc, VIO).is_ok());
    }

    #[test]
    fn garbled_input_fails() {
        let (t, v, i, dc) = ramp(2e-12);
        assert!(ccomp_from_falling_ramp(&t[..2], &v[..2], &i[..2], &dc, VIO).is_err());
        assert!(ccomp_from_falling_ramp(&t, &v[1..], &i, &dc, VIO).is_err());
        let mut nan = i.clone();
        nan[5] = f64::NAN;
        assert!(ccomp_from_falling_ramp(&t, &v, &nan, &dc, VIO).is_err());
        let rising: Vec<f64> = v.iter().rev().copied().collect();
        assert!(ccomp_from_falling_ramp(&t, &rising, &i, &dc, VIO).is_err());
        assert!(ccomp_from_falling_ramp(&t, &v, &i, &dc[10..], VIO).is_err(), "sweep must cover 0 V");
        assert!(ccomp_from_falling_ramp(&t, &v, &i, &dc, 0.0).is_err());
    }

    #[test]
    fn dc_current_interpolates_off_the_grid_and_in_the_last_interval() {
        let dc = [(0.0, 1.0), (1.0, 4.0), (3.0, -2.0)];
        assert!((dc_current(&dc, 0.25).unwrap() - 1.75).abs() < 1e-12);
        assert!((dc_current(&dc, 2.5).unwrap() + 0.5).abs() < 1e-12);
        assert!(dc_current(&dc, 3.01).is_err());
        assert_eq!(dc_current(&dc, 3.0 + 5e-7).unwrap(), -2.0);
        assert!(dc_current(&dc, -0.01).is_err());
    }

    #[test]
    fn tail_mean_removes_ringing_and_keeps_drift() {
        let time: Vec<f64> = (0..=100).map(|k| k as f64 * 1e-8).collect();
        let ringing: Vec<f64> = (0..=100).map(|k| 8.6e-9 + if k % 2 == 0 { 3e-9 } else { -3e-9 }).collect();
        let mean = tail_mean(&time, &ringing, 0.5e-6).unwrap();
        assert!((mean - 8.6e-9).abs() < 0.1e-9, "{mean:e}");
        let drift: Vec<f64> = time.iter().map(|t| 1e-9 * t / 1e-8).collect();
        let mean = tail_mean(&time, &drift, 0.9e-6).unwrap();
        assert!((mean - 95e-9).abs() < 1e-12, "{mean:e}");
        assert!(tail_mean(&time, &drift, 1.0e-6).is_err(), "one sample left");
        assert!(tail_mean(&time, &drift[..50], 0.5e-6).is_err());
        let mut garbled = drift.clone();
        garbled[99] = f64::NAN;
        assert!(tail_mean(&time, &garbled, 0.5e-6).is_err());
    }
}
