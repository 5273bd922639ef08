// ---------------------------------------------------------------------------
// figures.rs : model against SPICE error figures
// ---------------------------------------------------------------------------

use anyhow::{Result, bail};

use crate::ibis::interp::pwl;

const VOLTAGE_MATCH: f64 = 1e-9;

// ---------------------------------------------------------------------------
// Sign rule
// ---------------------------------------------------------------------------

pub fn into_pad(branch: f64) -> f64 {
    // Negate: ngspice reports current into VPAD's positive terminal, out of the pad
    -branch
}

// ---------------------------------------------------------------------------
// I-V errors
// ---------------------------------------------------------------------------

/// Worst error, % of peak
pub fn iv_error_pct(table: &[(f64, f64)], spice: &[(f64, f64)]) -> Result<f64> {
    Ok(iv_error_at(table, spice)?.0)
}

/// iv_error_pct with the voltage of its worst point.
pub fn iv_error_at(table: &[(f64, f64)], spice: &[(f64, f64)]) -> Result<(f64, f64)> {
    if table.is_empty() || spice.is_empty() {
        bail!(
            "I-V comparison needs a table and SPICE points ({} and {})",
            table.len(),
            spice.len()
        );
    }
    let peak = table
        .iter()
        .map(|(_, current)| current.abs())
        .fold(0.0, f64::max);
    if table.iter().any(|(_, current)| current.is_nan()) || !peak.is_finite() {
        bail!("I-V table current is not finite");
    }
    if peak == 0.0 {
        bail!("I-V table peak current is zero");
    }
    let mut worst = (0.0_f64, spice[0].0);
    for (voltage, current) in spice {
        if !current.is_finite() {
            bail!("SPICE current at {voltage} V is not finite");
        }
        let model = pwl(table, *voltage)?;
        let error = (model - current).abs() / peak * 100.0;
        if error > worst.0 {
            worst = (error, *voltage);
        }
    }
    Ok(worst)
}

/// Model summed at SPICE voltages
pub fn iv_local_error_pct(model: &[(f64, f64)], spice: &[(f64, f64)], floor: f64) -> Result<f64> {
    if model.is_empty() {
        bail!("I-V local comparison has no points");
    }
    if model.len() != spice.len() {
        bail!(
            "{} model points for {} SPICE points",
            model.len(),
            spice.len()
        );
    }
    if !floor.is_finite() || floor <= 0.0 {
        bail!("current floor must be positive and finite, got {floor}");
    }
    let mut worst = 0.0_f64;
    for (index, (model_point, spice_point)) in model.iter().zip(spice).enumerate() {
        let values = [model_point.0, model_point.1, spice_point.0, spice_point.1];
        if values.iter().any(|value| !value.is_finite()) {
            bail!("I-V local comparison point {index} is not finite");
        }
        if (model_point.0 - spice_point.0).abs() > VOLTAGE_MATCH {
            bail!(
                "point {index}: model voltage {} V differs from SPICE voltage {} V",
                model_point.0,
                spice_point.0
            );
        }
        let error = (model_point.1 - spice_point.1).abs() / spice_point.1.abs().max(floor);
        worst = worst.max(error * 100.0);
    }
    Ok(worst)
}

// ---------------------------------------------------------------------------
// C_comp from a transient ramp
// ---------------------------------------------------------------------------

/// Non-DC charge over swing
pub fn ccomp_from_ramp(
    time: &[f64],
    pad_voltage: &[f64],
    current_into_pad: &[f64],
    dc_current: impl Fn(f64) -> Result<f64>,
    vio: f64,
) -> Result<f64> {
    if time.len() < 2 {
        bail!("ramp has {} points, needs at least 2", time.len());
    }
    if pad_voltage.len() != time.len() || current_into_pad.len() != time.len() {
        bail!(
            "ramp lengths differ: {} times, {} voltages, {} currents",
            time.len(),
            pad_voltage.len(),
            current_into_pad.len()
        );
    }
    if !vio.is_finite() || vio <= 0.0 {
        bail!("Vio must be positive and finite, got {vio}");
    }
    let samples = time.iter().chain(pad_voltage).chain(current_into_pad);
    if samples.clone().any(|value| !value.is_finite()) {
        bail!("ramp holds a value that is not finite");
    }
    if let Some(index) = time.windows(2).position(|pair| pair[1] <= pair[0]) {
        bail!("ramp time not strictly increasing at point {}", index + 1);
    }
    if let Some(index) = pad_voltage.windows(2).position(|pair| pair[1] < pair[0]) {
        bail!("ramp pad voltage falls at point {}", index + 1);
    }
    let swing = pad_voltage[pad_voltage.len() - 1] - pad_voltage[0];
    if swing < 0.9 * vio {
        bail!("ramp swing {swing} V is below 0.9 Vio ({} V)", 0.9 * vio);
    }

    // displacement current
    let mut displacement = Vec::with_capacity(time.len());
    for (voltage, current) in pad_voltage.iter().zip(current_into_pad) {
        let dc = dc_current(*voltage)?;
        if !dc.is_finite() {
            bail!("DC current at {voltage} V is not finite");
        }
        displacement.push(current - dc);
    }
    let charge: f64 = time
        .windows(2)
        .zip(displacement.windows(2))
        .map(|(interval, current)| 0.5 * (current[0] + current[1]) * (interval[1] - interval[0]))
        .sum();
    Ok(charge / swing)
}

// ---------------------------------------------------------------------------
// Summaries
// ---------------------------------------------------------------------------

/// First one wins ties
pub fn worst(values: &[(String, f64)]) -> Result<(String, f64)> {
    let mut found: Option<&(String, f64)> = None;
    for entry in values {
        if entry.1.is_nan() {
            bail!("figure '{}' is not a number", entry.0);
        }
        if found.is_none_or(|best| entry.1 > best.1) {
            found = Some(entry);
        }
    }
    match found {
        Some((name, value)) => Ok((name.clone(), *value)),
        None => bail!("no figures to pick the worst from"),
    }
}

/// Middle value, or the mean of the two middle values of an even count
pub fn median(values: &[f64]) -> Result<f64> {
    if values.is_empty() {
        bail!("no values to take the median of");
    }
    if let Some(index) = values.iter().position(|v| !v.is_finite()) {
        bail!("value {index} of a median is {}", values[index]);
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Ok(if sorted.len() % 2 == 1 { sorted[middle] } else { 0.5 * (sorted[middle - 1] + sorted[middle]) })
}

pub fn percent_error(model: f64, reference: f64) -> Result<f64> {
    if !model.is_finite() || !reference.is_finite() {
        bail!("percent error of non-finite values ({model} against {reference})");
    }
    if reference == 0.0 {
        bail!("percent error against a zero reference");
    }
    Ok((model - reference).abs() / reference.abs() * 100.0)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const VIO: f64 = 3.3;
    const RESISTANCE: f64 = 50.0;
    const CAPACITANCE: f64 = 2e-12;
    const LEAKAGE: f64 = 1e6;

    fn resistor_table(scale: f64) -> Vec<(f64, f64)> {
        (0..=10)
            .map(|step| {
                let voltage = -VIO + 0.99 * step as f64;
                (voltage, scale * voltage / RESISTANCE)
            })
            .collect()
    }

    // off grid and table ends
    fn resistor_spice() -> Vec<(f64, f64)> {
        let table = resistor_table(1.0);
        let mut voltages = vec![table[0].0, table[table.len() - 1].0];
        voltages.extend((0..=97).map(|step| -VIO + 0.1 * step as f64 + 0.0137));
        voltages
            .into_iter()
            .map(|voltage| (voltage, voltage / RESISTANCE))
            .collect()
    }

    // leaky 2 pF ramp
    fn ramp(top: f64) -> (Vec<f64>, Vec<f64>, Vec<f64>) {
        let duration = 10e-6;
        let time: Vec<f64> = (0..=1000)
            .map(|step| duration * step as f64 / 1000.0)
            .collect();
        let voltage: Vec<f64> = time.iter().map(|moment| top * moment / duration).collect();
        let current = voltage
            .iter()
            .map(|voltage| CAPACITANCE * top / duration + voltage / LEAKAGE)
            .collect();
        (time, voltage, current)
    }

    fn leakage(voltage: f64) -> Result<f64> {
        Ok(voltage / LEAKAGE)
    }

    #[test]
    fn sign_rule_negates() {
        assert_eq!(into_pad(1e-3), -1e-3);
        assert_eq!(into_pad(-2e-3), 2e-3);
    }

    #[test]
    fn resistor_table_matches_closed_form() {
        let error = iv_error_pct(&resistor_table(1.0), &resistor_spice()).unwrap();
        assert!(error < 1e-9, "error {error}%");
    }

    #[test]
    fn doubled_table_gives_half_peak_error() {
        let error = iv_error_pct(&resistor_table(2.0), &resistor_spice()).unwrap();
        assert!((50.0 - 1e-9..51.0).contains(&error), "error {error}%");
    }

    #[test]
    fn iv_error_just_under_and_over_two_percent() {
        let table = [(0.0, 0.0), (1.0, 0.05), (2.0, 0.1)];
        let under = [(0.5, 0.025), (1.5, 0.075 + 0.00199)];
        let over = [(0.5, 0.025), (1.5, 0.075 + 0.00201)];
        let error_under = iv_error_pct(&table, &under).unwrap();
        let error_over = iv_error_pct(&table, &over).unwrap();
        assert!(
            error_under < 2.0 && error_under > 1.98,
            "under {error_under}%"
        );
        assert!(error_over > 2.0 && error_over < 2.02, "over {error_over}%");
    }

    #[test]
    fn iv_error_worst_in_either_order() {
        let table = [(0.0, 0.0), (1.0, 0.05), (2.0, 0.1)];
        let worst_first = [(0.5, 0.025 + 0.003), (1.5, 0.075 - 0.001)];
        let worst_last = [(0.5, 0.025 + 0.001), (1.5, 0.075 - 0.003)];
        assert!((iv_error_pct(&table, &worst_first).unwrap() - 3.0).abs() < 1e-9);
        assert!((iv_error_pct(&table, &worst_last).unwrap() - 3.0).abs() < 1e-9);
        assert_eq!(iv_error_at(&table, &worst_first).unwrap().1, worst_first[0].0);
        assert_eq!(iv_error_at(&table, &worst_last).unwrap().1, worst_last[worst_last.len() - 1].0);
    }

    #[test]
    fn iv_error_bad_input_rejected() {
        let table = resistor_table(1.0);
        assert!(iv_error_pct(&table, &[]).is_err());
        assert!(iv_error_pct(&[], &resistor_spice()).is_err());
        assert!(iv_error_pct(&[(0.0, 0.0), (1.0, 0.0)], &[(0.5, 0.0)]).is_err());
        assert!(iv_error_pct(&table, &[(0.0, f64::NAN)]).is_err());
        assert!(iv_error_pct(&[(0.0, 0.0), (1.0, f64::NAN)], &[(0.5, 0.0)]).is_err());
        assert!(iv_error_pct(&table, &[(6.6 + 1e-6, 0.132)]).is_err());
        assert!(iv_error_pct(&table, &[(-3.3 - 1e-6, -0.066)]).is_err());
    }

    #[test]
    fn local_error_uses_floor_and_magnitude() {
        let spice = [(0.0, 1e-6), (1.0, 0.1)];
        let model = [(0.0, 2e-6), (1.0, 0.1)];
        assert!((iv_local_error_pct(&model, &spice, 1e-4).unwrap() - 1.0).abs() < 1e-9);
        let model = [(0.0, 1e-6), (1.0, 0.101)];
        assert!((iv_local_error_pct(&model, &spice, 1e-4).unwrap() - 1.0).abs() < 1e-9);
    }

    #[test]
    fn local_error_worst_in_either_order() {
        let spice = [(0.0, 0.01), (1.0, 0.02)];
        let worst_first = [(0.0, 0.0103), (1.0, 0.0202)];
        let worst_last = [(0.0, 0.0101), (1.0, 0.0206)];
        assert!((iv_local_error_pct(&worst_first, &spice, 1e-4).unwrap() - 3.0).abs() < 1e-9);
        assert!((iv_local_error_pct(&worst_last, &spice, 1e-4).unwrap() - 3.0).abs() < 1e-9);
    }

    #[test]
    fn local_error_bad_input_rejected() {
        let spice = [(0.0, 0.01), (1.0, 0.02)];
        assert!(iv_local_error_pct(&[], &[], 1e-4).is_err());
        assert!(iv_local_error_pct(&spice[..1], &spice, 1e-4).is_err());
        assert!(iv_local_error_pct(&[(0.0, 0.01), (1.0 + 2e-9, 0.02)], &spice, 1e-4).is_err());
        assert!(iv_local_error_pct(&[(0.0, 0.01), (1.0 + 5e-10, 0.02)], &spice, 1e-4).is_ok());
        assert!(iv_local_error_pct(&[(0.0, 0.01), (1.0, f64::NAN)], &spice, 1e-4).is_err());
        assert!(iv_local_error_pct(&spice, &spice, 0.0).is_err());
    }

    #[test]
    fn capacitor_ramp_gives_two_picofarad() {
        let (time, voltage, current) = ramp(VIO);
        let ccomp = ccomp_from_ramp(&time, &voltage, &current, leakage, VIO).unwrap();
        assert!(
            percent_error(ccomp, CAPACITANCE).unwrap() < 0.1,
            "C_comp {ccomp}"
        );
    }

    #[test]
    fn swapped_current_sign_is_far_off() {
        let (time, voltage, current) = ramp(VIO);
        let swapped: Vec<f64> = current.iter().map(|current| -current).collect();
        let ccomp = ccomp_from_ramp(&time, &voltage, &swapped, leakage, VIO).unwrap();
        assert!(ccomp < 0.0);
        assert!(percent_error(ccomp, CAPACITANCE).unwrap() > 3.0);
    }

    #[test]
    fn ramp_swing_limit() {
        let (time, voltage, current) = ramp(0.91 * VIO);
        assert!(ccomp_from_ramp(&time, &voltage, &current, leakage, VIO).is_ok());
        let (time, voltage, current) = ramp(0.89 * VIO);
        assert!(ccomp_from_ramp(&time, &voltage, &current, leakage, VIO).is_err());
    }

    #[test]
    fn garbled_ramp_rejected() {
        let (time, voltage, current) = ramp(VIO);
        assert!(ccomp_from_ramp(&[], &[], &[], leakage, VIO).is_err());
        assert!(ccomp_from_ramp(&time, &voltage[..500], &current, leakage, VIO).is_err());
        assert!(ccomp_from_ramp(&time, &voltage, &current[..500], leakage, VIO).is_err());
        let mut not_a_number = current.clone();
        not_a_number[300] = f64::NAN;
        assert!(ccomp_from_ramp(&time, &voltage, &not_a_number, leakage, VIO).is_err());
        let mut backwards = time.clone();
        backwards.swap(300, 301);
        assert!(ccomp_from_ramp(&backwards, &voltage, &current, leakage, VIO).is_err());
        let mut dip = voltage.clone();
        dip.swap(300, 301);
        assert!(ccomp_from_ramp(&time, &dip, &current, leakage, VIO).is_err());
        assert!(ccomp_from_ramp(&time, &voltage, &current, leakage, 0.0).is_err());
        let failing = |_: f64| -> Result<f64> { bail!("no DC table") };
        assert!(ccomp_from_ramp(&time, &voltage, &current, failing, VIO).is_err());
        let unfinished = |_: f64| -> Result<f64> { Ok(f64::NAN) };
        assert!(ccomp_from_ramp(&time, &voltage, &current, unfinished, VIO).is_err());
    }

    #[test]
    fn worst_picks_largest_in_either_order() {
        let ascending = vec![("typ".to_string(), 1.5), ("max".to_string(), 2.5)];
        assert_eq!(worst(&ascending).unwrap(), ("max".to_string(), 2.5));
        let descending = vec![("max".to_string(), 2.5), ("typ".to_string(), 1.5)];
        assert_eq!(worst(&descending).unwrap(), ("max".to_string(), 2.5));
    }

    #[test]
    fn worst_empty_or_nan_rejected() {
        assert!(worst(&[]).is_err());
        assert!(worst(&[("typ".to_string(), 1.0), ("min".to_string(), f64::NAN)]).is_err());
    }

    #[test]
    fn percent_error_both_sides() {
        assert!((percent_error(2.1e-12, 2e-12).unwrap() - 5.0).abs() < 1e-9);
        assert!((percent_error(1.9e-12, 2e-12).unwrap() - 5.0).abs() < 1e-9);
        assert!((percent_error(-1.0, -2.0).unwrap() - 50.0).abs() < 1e-9);
    }

    #[test]
    fn percent_error_bad_reference_rejected() {
        assert!(percent_error(1.0, 0.0).is_err());
        assert!(percent_error(f64::NAN, 1.0).is_err());
        assert!(percent_error(1.0, f64::INFINITY).is_err());
    }

    #[test]
    fn median_of_odd_and_even_counts() {
        assert_eq!(median(&[3.0, 1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(&[1.0, 2.0, 3.0]).unwrap(), 2.0);
        assert_eq!(median(&[4.0, 1.0, 3.0, 2.0]).unwrap(), 2.5);
        assert_eq!(median(&[7.0]).unwrap(), 7.0);

        // unequal values in both orders
        assert_eq!(median(&[1.0, 10.0]).unwrap(), 5.5);
        assert_eq!(median(&[10.0, 1.0]).unwrap(), 5.5);
        assert_eq!(median(&[0.5, 9.0, 100.0, 2.0, 1.0]).unwrap(), 2.0);
        assert_eq!(median(&[100.0, 9.0, 2.0, 1.0, 0.5]).unwrap(), 2.0);
    }

    #[test]
    fn median_of_nothing_or_nan_fails() {
        assert!(median(&[]).is_err());
        assert!(median(&[1.0, f64::NAN, 2.0]).is_err());
        assert!(median(&[f64::INFINITY]).is_err());
    }
}
