// ---------------------------------------------------------------------------
// thresholds.rs : input trip points and Vinl, Vinh over corners
// ---------------------------------------------------------------------------

use anyhow::{Result, bail};

// ---------------------------------------------------------------------------
// Trip point
// ---------------------------------------------------------------------------

/// First crossing, linearly interpolated
pub fn trip_point(pad: &[f64], out: &[f64], level: f64) -> Result<f64> {
    if pad.len() < 2 {
        bail!("trip sweep has {} points, needs at least 2", pad.len());
    }
    if out.len() != pad.len() {
        bail!(
            "trip sweep has {} output points for {} pad points",
            out.len(),
            pad.len()
        );
    }
    if !level.is_finite() {
        bail!("trip level is not finite");
    }
    if let Some(index) = pad.iter().chain(out).position(|value| !value.is_finite()) {
        bail!("trip sweep value {index} is not finite");
    }
    let rising = pad[1] > pad[0];
    if let Some(index) = pad.windows(2).position(|pair| {
        if rising {
            pair[1] <= pair[0]
        } else {
            pair[1] >= pair[0]
        }
    }) {
        bail!(
            "trip sweep pad voltage not strictly monotonic at point {}",
            index + 1
        );
    }
    for index in 0..pad.len() - 1 {
        let (before, after) = (out[index], out[index + 1]);
        let upward = before < level && after >= level;
        let downward = before > level && after <= level;
        if upward || downward {
            let fraction = (level - before) / (after - before);
            return Ok(pad[index] + (pad[index + 1] - pad[index]) * fraction);
        }
    }
    bail!(
        "output never crosses {level} V over pad {}..{} V",
        pad[0],
        pad[pad.len() - 1]
    )
}

// ---------------------------------------------------------------------------
// Rising and falling trips
// ---------------------------------------------------------------------------

/// Rising and falling trip voltages
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Trips {
    pub rising: f64,
    pub falling: f64,
}

/// Non-inverting buffer only
pub fn trips(
    up_pad: &[f64],
    up_out: &[f64],
    down_pad: &[f64],
    down_out: &[f64],
    level: f64,
) -> Result<Trips> {
    // sweep directions
    if up_pad.len() < 2 || up_pad.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("up sweep pad voltage is not strictly increasing");
    }
    if down_pad.len() < 2 || down_pad.windows(2).any(|pair| pair[1] >= pair[0]) {
        bail!("down sweep pad voltage is not strictly decreasing");
    }

    // output sense
    let (up_first, up_last) = ends(up_out, "up")?;
    if !(up_first < level && up_last > level) {
        bail!("up sweep output {up_first} -> {up_last} V does not rise through {level} V");
    }
    let (down_first, down_last) = ends(down_out, "down")?;
    if !(down_first > level && down_last < level) {
        bail!("down sweep output {down_first} -> {down_last} V does not fall through {level} V");
    }

    Ok(Trips {
        rising: trip_point(up_pad, up_out, level)?,
        falling: trip_point(down_pad, down_out, level)?,
    })
}

fn ends(out: &[f64], name: &str) -> Result<(f64, f64)> {
    match (out.first(), out.last()) {
        (Some(first), Some(last)) => Ok((*first, *last)),
        _ => bail!("{name} sweep output is empty"),
    }
}

// ---------------------------------------------------------------------------
// Levels over corners
// ---------------------------------------------------------------------------

/// (Vinl, Vinh) over corners
pub fn corner_levels(trips: &[Trips]) -> Result<(f64, f64)> {
    if trips.is_empty() {
        bail!("no corner trip points");
    }
    if let Some(index) = trips
        .iter()
        .position(|trip| !trip.rising.is_finite() || !trip.falling.is_finite())
    {
        bail!("corner {index} trip point is not finite");
    }
    let vinl = trips
        .iter()
        .map(|trip| trip.falling)
        .fold(f64::INFINITY, f64::min);
    let vinh = trips
        .iter()
        .map(|trip| trip.rising)
        .fold(f64::NEG_INFINITY, f64::max);
    Ok((vinl, vinh))
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const VIO: f64 = 3.3;
    const LEVEL: f64 = VIO / 2.0;

    // ideal hysteresis buffer
    fn up_sweep(rising: f64) -> (Vec<f64>, Vec<f64>) {
        let pad: Vec<f64> = (0..=330).map(|step| step as f64 * 0.01).collect();
        let out = pad
            .iter()
            .map(|voltage| if *voltage >= rising { VIO } else { 0.0 })
            .collect();
        (pad, out)
    }

    fn down_sweep(falling: f64) -> (Vec<f64>, Vec<f64>) {
        let pad: Vec<f64> = (0..=330).map(|step| VIO - step as f64 * 0.01).collect();
        let out = pad
            .iter()
            .map(|voltage| if *voltage > falling { VIO } else { 0.0 })
            .collect();
        (pad, out)
    }

    fn corner(rising: f64, falling: f64) -> Trips {
        let (up_pad, up_out) = up_sweep(rising);
        let (down_pad, down_out) = down_sweep(falling);
        trips(&up_pad, &up_out, &down_pad, &down_out, LEVEL).unwrap()
    }

    #[test]
    fn trip_interpolated_off_grid_both_directions() {
        let pad = [0.0, 1.0, 2.0, 3.0];
        let rising = [0.0, 0.5, 2.5, 3.3];
        assert!((trip_point(&pad, &rising, 1.5).unwrap() - 1.5).abs() < 1e-12);
        assert!((trip_point(&pad, &rising, 3.0).unwrap() - 2.625).abs() < 1e-12);
        let down = [3.0, 2.0, 1.0, 0.0];
        let falling = [3.3, 3.0, 1.0, 0.0];
        assert!((trip_point(&down, &falling, 2.0).unwrap() - 1.5).abs() < 1e-12);
    }

    #[test]
    fn trip_takes_first_crossing() {
        let pad = [0.0, 1.0, 2.0, 3.0, 4.0];
        let out = [0.0, 2.0, 0.0, 2.0, 0.0];
        assert!((trip_point(&pad, &out, 1.0).unwrap() - 0.5).abs() < 1e-12);
    }

    #[test]
    fn trip_just_reached_and_just_missed() {
        let pad = [0.0, 1.0, 2.0];
        assert!((trip_point(&pad, &[0.0, 0.5, 1.0 + 1e-6], 1.0).unwrap() - 2.0).abs() < 1e-3);
        assert!(trip_point(&pad, &[0.0, 0.5, 1.0 - 1e-6], 1.0).is_err());
    }

    #[test]
    fn garbled_trip_sweep_rejected() {
        assert!(trip_point(&[], &[], 1.0).is_err());
        assert!(trip_point(&[0.0, 1.0], &[0.0], 0.5).is_err());
        assert!(trip_point(&[0.0, 1.0], &[0.0, f64::NAN], 0.5).is_err());
        assert!(trip_point(&[0.0, 1.0], &[0.0, 1.0], f64::NAN).is_err());
        assert!(trip_point(&[0.0, 2.0, 1.0, 3.0], &[0.0, 0.0, 1.0, 1.0], 0.5).is_err());
        assert!(trip_point(&[0.0, 1.0, 1.0, 3.0], &[0.0, 0.0, 1.0, 1.0], 0.5).is_err());
    }

    #[test]
    fn hysteresis_corners_give_corner_levels() {
        let corners = [corner(1.80, 1.50), corner(1.70, 1.40), corner(1.90, 1.55)];
        assert!((corners[0].rising - 1.80).abs() < 0.01);
        assert!((corners[0].falling - 1.50).abs() < 0.01);
        let (vinl, vinh) = corner_levels(&corners).unwrap();
        assert!((vinh - 1.90).abs() < 0.01, "Vinh {vinh}");
        assert!((vinl - 1.40).abs() < 0.01, "Vinl {vinl}");
        let reversed: Vec<Trips> = corners.iter().rev().copied().collect();
        assert_eq!(corner_levels(&reversed).unwrap(), (vinl, vinh));
    }

    #[test]
    fn levels_pick_extremes_in_either_order() {
        let low_first = [
            Trips {
                rising: 1.7,
                falling: 1.4,
            },
            Trips {
                rising: 1.9,
                falling: 1.5,
            },
        ];
        assert_eq!(corner_levels(&low_first).unwrap(), (1.4, 1.9));
        let high_first = [
            Trips {
                rising: 1.9,
                falling: 1.5,
            },
            Trips {
                rising: 1.7,
                falling: 1.4,
            },
        ];
        assert_eq!(corner_levels(&high_first).unwrap(), (1.4, 1.9));
    }

    #[test]
    fn empty_or_garbled_corners_rejected() {
        assert!(corner_levels(&[]).is_err());
        assert!(
            corner_levels(&[Trips {
                rising: f64::NAN,
                falling: 1.4
            }])
            .is_err()
        );
    }

    #[test]
    fn exchanged_sweeps_rejected() {
        let (up_pad, up_out) = up_sweep(1.80);
        let (down_pad, down_out) = down_sweep(1.50);
        assert!(trips(&down_pad, &down_out, &up_pad, &up_out, LEVEL).is_err());
    }

    #[test]
    fn inverted_sense_rejected() {
        let (up_pad, up_out) = up_sweep(1.80);
        let (down_pad, down_out) = down_sweep(1.50);
        let invert = |out: &[f64]| out.iter().map(|value| VIO - value).collect::<Vec<_>>();
        assert!(
            trips(
                &up_pad,
                &invert(&up_out),
                &down_pad,
                &invert(&down_out),
                LEVEL
            )
            .is_err()
        );
        assert!(trips(&up_pad, &invert(&up_out), &down_pad, &down_out, LEVEL).is_err());
        assert!(trips(&up_pad, &up_out, &down_pad, &invert(&down_out), LEVEL).is_err());
    }

    #[test]
    fn garbled_sweeps_rejected() {
        let (up_pad, up_out) = up_sweep(1.80);
        let (down_pad, down_out) = down_sweep(1.50);
        assert!(trips(&[], &[], &down_pad, &down_out, LEVEL).is_err());
        assert!(trips(&up_pad, &up_out[..100], &down_pad, &down_out, LEVEL).is_err());
        let mut wiggle = up_pad.clone();
        wiggle.swap(10, 11);
        assert!(trips(&wiggle, &up_out, &down_pad, &down_out, LEVEL).is_err());
        let mut not_a_number = down_out.clone();
        not_a_number[200] = f64::NAN;
        assert!(trips(&up_pad, &up_out, &down_pad, &not_a_number, LEVEL).is_err());
    }
}
