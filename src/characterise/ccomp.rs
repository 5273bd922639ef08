// ---------------------------------------------------------------------------
// ccomp.rs : C_comp from AC pad capacitance at bias points
// ---------------------------------------------------------------------------

use anyhow::{Result, bail};
use std::f64::consts::PI;

const BIAS_TOLERANCE: f64 = 1e-9;

// ---------------------------------------------------------------------------
// AC capacitance
// ---------------------------------------------------------------------------

/// Branch current at 1 V AC
pub fn capacitance_from_branch(branch_imag: f64, frequency: f64) -> Result<f64> {
    if !frequency.is_finite() || frequency <= 0.0 {
        bail!("AC frequency must be positive and finite, got {frequency}");
    }
    if !branch_imag.is_finite() {
        bail!("AC branch current imaginary part is not finite");
    }
    // Negate: ngspice reports current into VPAD's positive terminal, out of the pad
    let capacitance = -branch_imag / (2.0 * PI * frequency);
    if capacitance <= 0.0 {
        bail!("pad capacitance {capacitance} F is not positive; check the branch current sign");
    }
    Ok(capacitance)
}

// ---------------------------------------------------------------------------
// Charge over the swing
// ---------------------------------------------------------------------------

/// Evenly spaced over 0..Vio
pub fn bias_points(vio: f64, count: usize) -> Result<Vec<f64>> {
    if !vio.is_finite() || vio <= 0.0 {
        bail!("Vio must be positive and finite, got {vio}");
    }
    if count < 2 {
        bail!("C_comp needs at least 2 bias points, got {count}");
    }
    let steps = (count - 1) as f64;
    Ok((0..count).map(|step| step as f64 / steps * vio).collect())
}

/// Mean C over the swing
pub fn ccomp_from_bias_points(bias: &[f64], capacitance: &[f64], vio: f64) -> Result<f64> {
    if !vio.is_finite() || vio <= 0.0 {
        bail!("Vio must be positive and finite, got {vio}");
    }
    if bias.len() < 2 {
        bail!("C_comp needs at least 2 bias points, got {}", bias.len());
    }
    if capacitance.len() != bias.len() {
        bail!(
            "{} capacitances for {} bias points",
            capacitance.len(),
            bias.len()
        );
    }
    if let Some(index) = bias.iter().position(|value| !value.is_finite()) {
        bail!("bias point {index} is not finite");
    }
    if let Some(index) = capacitance
        .iter()
        .position(|value| !value.is_finite() || *value <= 0.0)
    {
        bail!(
            "capacitance {} F at bias point {index} is not positive and finite",
            capacitance[index]
        );
    }
    if let Some(index) = bias.windows(2).position(|pair| pair[1] <= pair[0]) {
        bail!("bias points not strictly increasing at point {}", index + 1);
    }
    let (first, last) = (bias[0], bias[bias.len() - 1]);
    if first.abs() > BIAS_TOLERANCE || (last - vio).abs() > BIAS_TOLERANCE {
        bail!("bias points {first}..{last} V do not span 0..{vio} V");
    }
    let charge: f64 = bias
        .windows(2)
        .zip(capacitance.windows(2))
        .map(|(voltage, capacitance)| {
            0.5 * (capacitance[0] + capacitance[1]) * (voltage[1] - voltage[0])
        })
        .sum();
    Ok(charge / vio)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const VIO: f64 = 3.3;

    #[test]
    fn capacitor_branch_gives_capacitance() {
        let frequency = 1e6;
        let branch_imag = -2.0 * PI * frequency * 2e-12;
        let capacitance = capacitance_from_branch(branch_imag, frequency).unwrap();
        assert!((capacitance - 2e-12).abs() < 1e-18);
    }

    #[test]
    fn wrong_sign_or_frequency_rejected() {
        assert!(capacitance_from_branch(2.0 * PI * 1e6 * 2e-12, 1e6).is_err());
        assert!(capacitance_from_branch(0.0, 1e6).is_err());
        assert!(capacitance_from_branch(-1e-5, 0.0).is_err());
        assert!(capacitance_from_branch(-1e-5, -1e6).is_err());
        assert!(capacitance_from_branch(-1e-5, f64::NAN).is_err());
        assert!(capacitance_from_branch(-1e-5, f64::INFINITY).is_err());
        assert!(capacitance_from_branch(f64::NAN, 1e6).is_err());
    }

    #[test]
    fn bias_points_span_swing() {
        let points = bias_points(VIO, 21).unwrap();
        assert_eq!(points.len(), 21);
        assert_eq!(points[0], 0.0);
        assert!((points[1] - VIO / 20.0).abs() < 1e-15);
        assert!((points[10] - VIO / 2.0).abs() < 1e-15);
        assert_eq!(points[20], VIO);
        assert_eq!(bias_points(VIO, 2).unwrap(), vec![0.0, VIO]);
    }

    #[test]
    fn too_few_bias_points_rejected() {
        assert!(bias_points(VIO, 1).is_err());
        assert!(bias_points(VIO, 0).is_err());
        assert!(bias_points(0.0, 21).is_err());
        assert!(bias_points(f64::NAN, 21).is_err());
    }

    #[test]
    fn constant_capacitance_gives_itself() {
        let bias = bias_points(VIO, 21).unwrap();
        let capacitance = vec![2e-12; 21];
        let ccomp = ccomp_from_bias_points(&bias, &capacitance, VIO).unwrap();
        assert!((ccomp - 2e-12).abs() < 1e-24);
    }

    #[test]
    fn linear_capacitance_gives_mean() {
        let bias = [0.0, 1.0, 2.5, VIO];
        let capacitance: Vec<f64> = bias
            .iter()
            .map(|voltage| 1e-12 + 0.5e-12 * voltage)
            .collect();
        let ccomp = ccomp_from_bias_points(&bias, &capacitance, VIO).unwrap();
        assert!((ccomp - (1e-12 + 0.25e-12 * VIO)).abs() < 1e-24);
    }

    #[test]
    fn unequal_capacitance_weighted_by_interval() {
        let bias = [0.0, 1.0, VIO];
        let ccomp = ccomp_from_bias_points(&bias, &[1e-12, 3e-12, 5e-12], VIO).unwrap();
        let charge = 0.5 * (1e-12 + 3e-12) * 1.0 + 0.5 * (3e-12 + 5e-12) * (VIO - 1.0);
        assert!((ccomp - charge / VIO).abs() < 1e-24);
    }

    #[test]
    fn span_within_tolerance_accepted() {
        let capacitance = [2e-12, 2e-12, 2e-12];
        assert!(ccomp_from_bias_points(&[5e-10, 1.0, VIO - 5e-10], &capacitance, VIO).is_ok());
    }

    #[test]
    fn span_just_short_rejected() {
        let capacitance = [2e-12, 2e-12, 2e-12];
        assert!(ccomp_from_bias_points(&[2e-9, 1.0, VIO], &capacitance, VIO).is_err());
        assert!(ccomp_from_bias_points(&[0.0, 1.0, VIO - 2e-9], &capacitance, VIO).is_err());
        assert!(ccomp_from_bias_points(&[0.0, 1.0, VIO + 2e-9], &capacitance, VIO).is_err());
    }

    #[test]
    fn garbled_bias_points_rejected() {
        assert!(ccomp_from_bias_points(&[], &[], VIO).is_err());
        assert!(ccomp_from_bias_points(&[0.0], &[2e-12], VIO).is_err());
        assert!(ccomp_from_bias_points(&[0.0, VIO], &[2e-12], VIO).is_err());
        assert!(ccomp_from_bias_points(&[0.0, 2.0, 1.0, VIO], &[2e-12; 4], VIO).is_err());
        assert!(ccomp_from_bias_points(&[0.0, 1.0, 1.0, VIO], &[2e-12; 4], VIO).is_err());
        assert!(ccomp_from_bias_points(&[0.0, f64::NAN, VIO], &[2e-12; 3], VIO).is_err());
        assert!(ccomp_from_bias_points(&[0.0, 1.0, VIO], &[2e-12, f64::NAN, 2e-12], VIO).is_err());
        assert!(ccomp_from_bias_points(&[0.0, 1.0, VIO], &[2e-12, -1e-12, 2e-12], VIO).is_err());
        assert!(ccomp_from_bias_points(&[0.0, 1.0, VIO], &[2e-12; 3], 0.0).is_err());
    }
}
