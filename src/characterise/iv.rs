// ---------------------------------------------------------------------------
// iv.rs : pad I-V sweeps split into IBIS driver tables
// ---------------------------------------------------------------------------

use anyhow::{Result, bail};

const VOLTAGE_TOLERANCE: f64 = 1e-9;

// ---------------------------------------------------------------------------
// Sign rule
// ---------------------------------------------------------------------------

pub fn into_pad(branch: &[f64]) -> Vec<f64> {
    // Negate: ngspice reports current into VPAD's positive terminal, out of the pad
    branch.iter().map(|current| -current).collect()
}

// ---------------------------------------------------------------------------
// Sweeps and tables
// ---------------------------------------------------------------------------

/// Currents into the pad
#[derive(Debug, Clone, PartialEq)]
pub struct Sweeps {
    pub voltage: Vec<f64>,
    pub low: Vec<f64>,
    pub high: Vec<f64>,
    pub off: Vec<f64>,
}

/// Pulldown and GND clamp against V; pullup and POWER clamp against Vio - V.
#[derive(Debug, Clone, PartialEq)]
pub struct DriverTables {
    pub pulldown: Vec<(f64, f64)>,
    pub pullup: Vec<(f64, f64)>,
    pub gnd_clamp: Vec<(f64, f64)>,
    pub power_clamp: Vec<(f64, f64)>,
}

fn check_sweeps(sweeps: &Sweeps) -> Result<()> {
    let count = sweeps.voltage.len();
    if count < 2 {
        bail!("I-V sweep has {count} points, needs at least 2");
    }
    for (name, column) in [
        ("low", &sweeps.low),
        ("high", &sweeps.high),
        ("off", &sweeps.off),
    ] {
        if column.len() != count {
            bail!(
                "I-V sweep '{name}' has {} points, voltage has {count}",
                column.len()
            );
        }
        if let Some(index) = column.iter().position(|value| !value.is_finite()) {
            bail!("I-V sweep '{name}' current at point {index} is not finite");
        }
    }
    if let Some(index) = sweeps.voltage.iter().position(|value| !value.is_finite()) {
        bail!("I-V sweep voltage at point {index} is not finite");
    }
    if let Some(index) = sweeps
        .voltage
        .windows(2)
        .position(|pair| pair[1] <= pair[0])
    {
        bail!(
            "I-V sweep voltage not strictly increasing at point {}: {} after {}",
            index + 1,
            sweeps.voltage[index + 1],
            sweeps.voltage[index]
        );
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Driver-off split
// ---------------------------------------------------------------------------

pub fn split(sweeps: &Sweeps, vio: f64, range: (f64, f64)) -> Result<DriverTables> {
    check_sweeps(sweeps)?;
    if !vio.is_finite() || vio <= 0.0 {
        bail!("Vio must be positive and finite, got {vio}");
    }
    let (lowest, highest) = range;
    if !lowest.is_finite() || !highest.is_finite() || lowest >= highest {
        bail!("table range {lowest}..{highest} V is not an increasing finite interval");
    }

    // coverage in both references
    let first = sweeps.voltage[0];
    let last = sweeps.voltage[sweeps.voltage.len() - 1];
    if first > lowest + VOLTAGE_TOLERANCE || last < highest - VOLTAGE_TOLERANCE {
        bail!("sweep {first}..{last} V does not cover the pad range {lowest}..{highest} V");
    }
    if first > vio - highest + VOLTAGE_TOLERANCE || last < vio - lowest - VOLTAGE_TOLERANCE {
        bail!(
            "sweep {first}..{last} V does not cover Vio - V over {lowest}..{highest} V \
             (needs pad {}..{} V)",
            vio - highest,
            vio - lowest
        );
    }

    let inside = |voltage: f64| {
        voltage >= lowest - VOLTAGE_TOLERANCE && voltage <= highest + VOLTAGE_TOLERANCE
    };
    let mut tables = DriverTables {
        pulldown: Vec::new(),
        pullup: Vec::new(),
        gnd_clamp: Vec::new(),
        power_clamp: Vec::new(),
    };
    for index in 0..sweeps.voltage.len() {
        let voltage = sweeps.voltage[index];
        let off = sweeps.off[index];
        let gnd = if voltage <= vio { off } else { 0.0 };
        let power = if voltage > vio { off } else { 0.0 };
        if inside(voltage) {
            tables.pulldown.push((voltage, sweeps.low[index] - off));
            tables.gnd_clamp.push((voltage, gnd));
        }
        let below_vio = vio - voltage;
        if inside(below_vio) {
            tables.pullup.push((below_vio, sweeps.high[index] - off));
            tables.power_clamp.push((below_vio, power));
        }
    }
    tables.pullup.reverse();
    tables.power_clamp.reverse();

    if tables.pulldown.len() < 2 || tables.pullup.len() < 2 {
        bail!(
            "fewer than 2 sweep points inside {lowest}..{highest} V \
             ({} against V, {} against Vio - V)",
            tables.pulldown.len(),
            tables.pullup.len()
        );
    }
    Ok(tables)
}

// ---------------------------------------------------------------------------
// Peak current
// ---------------------------------------------------------------------------

/// Largest |I|, window ends included
pub fn driver_peak(table: &[(f64, f64)], from: f64, to: f64) -> Result<f64> {
    if !from.is_finite() || !to.is_finite() || from > to {
        bail!("peak window {from}..{to} V is not an increasing finite interval");
    }
    if let Some(index) = table
        .iter()
        .position(|(voltage, current)| !voltage.is_finite() || !current.is_finite())
    {
        bail!("table row {index} is not finite");
    }
    table
        .iter()
        .filter(|(voltage, _)| {
            *voltage >= from - VOLTAGE_TOLERANCE && *voltage <= to + VOLTAGE_TOLERANCE
        })
        .map(|(_, current)| current.abs())
        .reduce(f64::max)
        .ok_or_else(|| anyhow::anyhow!("no table point between {from} and {to} V"))
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const VIO: f64 = 3.3;

    // -Vio..2Vio at 100 mV
    fn sweeps() -> Sweeps {
        let voltage: Vec<f64> = (0..=99).map(|step| -VIO + 0.1 * step as f64).collect();
        let off = voltage
            .iter()
            .map(|voltage| {
                if *voltage < 0.0 {
                    -0.2 * voltage * voltage - 1e-4 * voltage
                } else if *voltage > VIO {
                    0.3 * (voltage - VIO) * (voltage - VIO) + 2e-4 * voltage
                } else {
                    1e-6 * voltage + 3e-7
                }
            })
            .collect::<Vec<_>>();
        let low = voltage
            .iter()
            .zip(&off)
            .map(|(voltage, off)| off + 0.02 * voltage + 1e-3 * voltage * voltage)
            .collect();
        let high = voltage
            .iter()
            .zip(&off)
            .map(|(voltage, off)| off - 0.015 * (VIO - voltage) - 7e-4 * voltage)
            .collect();
        Sweeps {
            voltage,
            low,
            high,
            off,
        }
    }

    fn full_range(sweeps: &Sweeps) -> (f64, f64) {
        (sweeps.voltage[0], sweeps.voltage[sweeps.voltage.len() - 1])
    }

    fn row_at(table: &[(f64, f64)], voltage: f64) -> f64 {
        table
            .iter()
            .find(|(row, _)| (row - voltage).abs() < 1e-6)
            .map(|(_, current)| *current)
            .unwrap()
    }

    #[test]
    fn sign_rule_negates() {
        assert_eq!(into_pad(&[1e-3, -2e-3, 0.0]), vec![-1e-3, 2e-3, -0.0]);
    }

    #[test]
    fn driver_tables_subtract_off_current() {
        let sweeps = sweeps();
        let tables = split(&sweeps, VIO, full_range(&sweeps)).unwrap();
        for index in [0, 17, 50, 99] {
            let voltage = sweeps.voltage[index];
            let pulldown = row_at(&tables.pulldown, voltage);
            assert!((pulldown - (sweeps.low[index] - sweeps.off[index])).abs() < 1e-15);
            let pullup = row_at(&tables.pullup, VIO - voltage);
            assert!((pullup - (sweeps.high[index] - sweeps.off[index])).abs() < 1e-15);
        }
    }

    #[test]
    fn clamps_sum_to_off_current() {
        let sweeps = sweeps();
        let tables = split(&sweeps, VIO, full_range(&sweeps)).unwrap();
        assert_eq!(tables.gnd_clamp.len(), sweeps.voltage.len());
        assert_eq!(tables.power_clamp.len(), sweeps.voltage.len());
        for index in 0..sweeps.voltage.len() {
            let voltage = sweeps.voltage[index];
            let gnd = row_at(&tables.gnd_clamp, voltage);
            let power = row_at(&tables.power_clamp, VIO - voltage);
            assert_eq!(gnd + power, sweeps.off[index]);
            if voltage <= VIO {
                assert_eq!(power, 0.0);
            } else {
                assert_eq!(gnd, 0.0);
                assert_ne!(power, 0.0);
            }
        }
    }

    #[test]
    fn point_at_vio_belongs_to_gnd_clamp() {
        let sweeps = Sweeps {
            voltage: vec![-1.5, -0.5, 0.5, 1.5, 2.5, 3.0],
            low: vec![-0.3, -0.1, 0.02, 0.05, 0.4, 0.9],
            high: vec![-0.5, -0.2, -0.04, -0.01, 0.3, 0.8],
            off: vec![-0.2, -1e-3, 1e-6, 2e-6, 0.2, 0.6],
        };
        let tables = split(&sweeps, 1.5, (-1.5, 3.0)).unwrap();
        assert_eq!(row_at(&tables.gnd_clamp, 1.5), 2e-6);
        assert_eq!(row_at(&tables.power_clamp, 0.0), 0.0);
        assert_eq!(row_at(&tables.gnd_clamp, 2.5), 0.0);
        assert_eq!(row_at(&tables.power_clamp, -1.0), 0.2);
    }

    #[test]
    fn tables_sorted_by_increasing_voltage() {
        let sweeps = sweeps();
        let tables = split(&sweeps, VIO, full_range(&sweeps)).unwrap();
        for table in [
            &tables.pulldown,
            &tables.pullup,
            &tables.gnd_clamp,
            &tables.power_clamp,
        ] {
            assert!(table.windows(2).all(|pair| pair[1].0 > pair[0].0));
        }
    }

    #[test]
    fn tables_kept_over_range_only() {
        let sweeps = sweeps();
        let tables = split(&sweeps, VIO, (-1.0, 2.0)).unwrap();
        for table in [
            &tables.pulldown,
            &tables.pullup,
            &tables.gnd_clamp,
            &tables.power_clamp,
        ] {
            assert!(
                table
                    .iter()
                    .all(|(voltage, _)| *voltage >= -1.0 - 1e-9 && *voltage <= 2.0 + 1e-9)
            );
            assert_eq!(table.len(), 31);
        }
    }

    #[test]
    fn range_end_within_tolerance_accepted() {
        let sweeps = sweeps();
        let (lowest, highest) = full_range(&sweeps);
        assert!(split(&sweeps, VIO, (lowest, highest + 5e-10)).is_ok());
        assert!(split(&sweeps, VIO, (lowest - 5e-10, highest)).is_ok());
    }

    #[test]
    fn range_end_just_past_tolerance_rejected() {
        let sweeps = sweeps();
        let (lowest, highest) = full_range(&sweeps);
        assert!(split(&sweeps, VIO, (lowest, highest + 2e-9)).is_err());
        assert!(split(&sweeps, VIO, (lowest - 2e-9, highest)).is_err());
    }

    #[test]
    fn uncovered_vio_reference_rejected() {
        let sweeps = sweeps();
        let range = full_range(&sweeps);
        assert!(split(&sweeps, VIO + 0.01, range).is_err());
        assert!(split(&sweeps, VIO - 0.01, range).is_err());
    }

    #[test]
    fn garbled_sweeps_rejected() {
        let good = sweeps();
        let range = (-1.0, 2.0);

        let mut short = good.clone();
        short.off.pop();
        assert!(split(&short, VIO, range).is_err());

        let empty = Sweeps {
            voltage: vec![],
            low: vec![],
            high: vec![],
            off: vec![],
        };
        assert!(split(&empty, VIO, range).is_err());

        let mut not_a_number = good.clone();
        not_a_number.high[40] = f64::NAN;
        assert!(split(&not_a_number, VIO, range).is_err());

        let mut unsorted = good.clone();
        unsorted.voltage.swap(40, 41);
        assert!(split(&unsorted, VIO, range).is_err());

        assert!(split(&good, f64::NAN, range).is_err());
        assert!(split(&good, 0.0, range).is_err());
        assert!(split(&good, VIO, (2.0, -1.0)).is_err());
    }

    #[test]
    fn range_between_coarse_points_rejected() {
        let sweeps = Sweeps {
            voltage: vec![-10.0, 10.0],
            low: vec![0.0, 1.0],
            high: vec![-1.0, 0.0],
            off: vec![0.0, 0.0],
        };
        assert!(split(&sweeps, VIO, (-1.0, 2.0)).is_err());
    }

    #[test]
    fn peak_picks_largest_magnitude_either_order() {
        let first_largest = [(0.0, -0.04), (1.0, 0.01), (2.0, 0.03), (3.0, 0.9)];
        assert_eq!(driver_peak(&first_largest, 0.0, 2.0).unwrap(), 0.04);
        let last_largest = [(0.0, 0.01), (1.0, -0.02), (2.0, 0.05), (3.0, 0.9)];
        assert_eq!(driver_peak(&last_largest, 0.0, 2.0).unwrap(), 0.05);
    }

    #[test]
    fn peak_window_ends_included() {
        let table = [(0.0, 0.01), (1.0, 0.02), (2.0, 0.03)];
        assert_eq!(driver_peak(&table, 0.5, 2.0).unwrap(), 0.03);
        assert_eq!(driver_peak(&table, 0.5, 2.0 - 2e-9).unwrap(), 0.02);
    }

    #[test]
    fn peak_without_points_or_bad_input_rejected() {
        let table = [(0.0, 0.01), (1.0, 0.02), (2.0, 0.03)];
        assert!(driver_peak(&table, 0.2, 0.8).is_err());
        assert!(driver_peak(&[], 0.0, 3.3).is_err());
        assert!(driver_peak(&table, 2.0, 0.0).is_err());
        assert!(driver_peak(&[(0.0, f64::NAN), (1.0, 0.02)], 0.0, 1.0).is_err());
    }
}
