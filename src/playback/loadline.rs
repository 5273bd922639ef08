// ---------------------------------------------------------------------------
// loadline.rs : 50 ohm load-line currents and ranking of drive modes
// ---------------------------------------------------------------------------

use std::collections::HashMap;
use std::fmt;

use anyhow::{Context, Result, bail};

use crate::ibis::interp::pwl;
use crate::ibis::model::{Column, IvTable, Model};

// ---------------------------------------------------------------------------
// Method constants
// ---------------------------------------------------------------------------

/// Load resistance, ohm
pub const LOAD_R: f64 = 50.0;

/// Relative current difference within which two modes tie
pub const TIE_BAND: f64 = 0.01;

// ---------------------------------------------------------------------------
// Load-line intersection
// ---------------------------------------------------------------------------

/// Where a driver meets its load line: pad voltage (V) and the load current (A, positive).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Crossing {
    pub voltage: f64,
    pub current: f64,
}

/// Reference axis of a table
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Axis {
    Pad,
    FromVio,
}

struct Table<'a> {
    keyword: &'static str,
    rows: &'a [(f64, f64)],
    axis: Axis,
}

impl Table<'_> {
    fn abscissa(&self, vio: f64, pad: f64) -> f64 {
        match self.axis {
            Axis::Pad => pad,
            Axis::FromVio => vio - pad,
        }
    }

    fn covers(&self, vio: f64) -> Result<()> {
        let reference = match self.axis {
            Axis::Pad => "V",
            Axis::FromVio => "Vio - V",
        };
        let (Some(first), Some(last)) = (self.rows.first(), self.rows.last()) else {
            bail!("[{}] has no rows", self.keyword);
        };
        if !(first.0 <= 0.0 && last.0 >= vio) {
            bail!(
                "[{}] spans {} to {} V of {reference}, needs 0 to {vio} V",
                self.keyword, first.0, last.0
            );
        }
        Ok(())
    }

    fn current(&self, vio: f64, pad: f64) -> Result<f64> {
        let at = self.abscissa(vio, pad);
        pwl(self.rows, at).with_context(|| format!("[{}] at {at} V", self.keyword))
    }
}

fn check_line(vio: f64, r: f64) -> Result<()> {
    if !(vio.is_finite() && vio > 0.0) {
        bail!("Vio is {vio} V, needs a positive finite value");
    }
    if !(r.is_finite() && r > 0.0) {
        bail!("load resistance is {r} ohm, needs a positive finite value");
    }
    Ok(())
}

/// Pad voltages where any table bends, within 0..Vio
fn breakpoints(tables: &[Table], vio: f64) -> Vec<f64> {
    let mut points = vec![0.0, vio];
    for table in tables {
        points.extend(
            table
                .rows
                .iter()
                .map(|&(voltage, _)| table.abscissa(vio, voltage))
                .filter(|&pad| pad > 0.0 && pad < vio),
        );
    }
    points.sort_by(f64::total_cmp);
    points.dedup();
    points
}

/// First root of `mismatch` along `points`, exact on a piecewise-linear function
fn first_root(points: &[f64], mismatch: impl Fn(f64) -> Result<f64>) -> Result<Option<f64>> {
    let values = points.iter().map(|&pad| mismatch(pad)).collect::<Result<Vec<f64>>>()?;
    for (index, (&pad, &value)) in points.iter().zip(&values).enumerate() {
        if value == 0.0 {
            return Ok(Some(pad));
        }
        let Some((&next_pad, &next_value)) = points.get(index + 1).zip(values.get(index + 1)) else {
            break;
        };
        if value.signum() != next_value.signum() && next_value != 0.0 {
            return Ok(Some(pad + (next_pad - pad) * value / (value - next_value)));
        }
    }
    Ok(None)
}

/// Intersection of a driver that sources or sinks through `tables` with a load line.
/// Scan from the full-current end of the line, so that a root where the line carries
/// no current is reached last and reported as no intersection.
fn intersection(
    tables: &[Table],
    vio: f64,
    r: f64,
    pulling_down: bool,
) -> Result<Option<Crossing>> {
    check_line(vio, r)?;
    for table in tables {
        table.covers(vio)?;
    }
    let mut points = breakpoints(tables, vio);
    if !pulling_down {
        points.reverse();
    }
    let load_current = |pad: f64| if pulling_down { (vio - pad) / r } else { pad / r };
    let mismatch = |pad: f64| -> Result<f64> {
        let mut into_pad = 0.0;
        for table in tables {
            into_pad += table.current(vio, pad)?;
        }
        let load_into_pad = if pulling_down { load_current(pad) } else { -load_current(pad) };
        Ok(into_pad - load_into_pad)
    };
    let Some(voltage) = first_root(&points, mismatch)? else {
        return Ok(None);
    };
    let current = load_current(voltage);
    if current > 0.0 { Ok(Some(Crossing { voltage, current })) } else { Ok(None) }
}

/// Driver low against `r` from Vio; tables of one column, the clamps added back.
pub fn pulldown_intersection(
    pulldown: &[(f64, f64)],
    gnd_clamp: &[(f64, f64)],
    power_clamp: &[(f64, f64)],
    vio: f64,
    r: f64,
) -> Result<Option<Crossing>> {
    let tables = [
        Table { keyword: "Pulldown", rows: pulldown, axis: Axis::Pad },
        Table { keyword: "GND Clamp", rows: gnd_clamp, axis: Axis::Pad },
        Table { keyword: "POWER Clamp", rows: power_clamp, axis: Axis::FromVio },
    ];
    intersection(&tables, vio, r, true)
}

/// Driver high against `r` to ground; tables of one column, the clamps added back.
pub fn pullup_intersection(
    pullup: &[(f64, f64)],
    gnd_clamp: &[(f64, f64)],
    power_clamp: &[(f64, f64)],
    vio: f64,
    r: f64,
) -> Result<Option<Crossing>> {
    let tables = [
        Table { keyword: "Pullup", rows: pullup, axis: Axis::FromVio },
        Table { keyword: "POWER Clamp", rows: power_clamp, axis: Axis::FromVio },
        Table { keyword: "GND Clamp", rows: gnd_clamp, axis: Axis::Pad },
    ];
    intersection(&tables, vio, r, false)
}

// ---------------------------------------------------------------------------
// Model level
// ---------------------------------------------------------------------------

fn typ_table(model: &Model, keyword: &str, table: &Option<IvTable>) -> Result<Vec<(f64, f64)>> {
    match table {
        Some(table) => Ok(table.column(Column::Typ)),
        None => bail!("model {} has no [{keyword}]", model.name),
    }
}

fn typ_vio(model: &Model) -> Result<f64> {
    match model.voltage_range {
        Some(range) => Ok(range.typ),
        None => bail!("model {} has no [Voltage Range]", model.name),
    }
}

/// Typ pull-down with its clamps into `r` from Vio.
pub fn pulldown_current(model: &Model, r: f64) -> Result<Option<Crossing>> {
    let pulldown = typ_table(model, "Pulldown", &model.pulldown)?;
    let gnd_clamp = typ_table(model, "GND Clamp", &model.gnd_clamp)?;
    let power_clamp = typ_table(model, "POWER Clamp", &model.power_clamp)?;
    let vio = typ_vio(model)?;
    pulldown_intersection(&pulldown, &gnd_clamp, &power_clamp, vio, r)
        .with_context(|| format!("model {} typ pull-down against {r} ohm", model.name))
}

/// Typ pull-up with its clamps into `r` to ground.
pub fn pullup_current(model: &Model, r: f64) -> Result<Option<Crossing>> {
    let pullup = typ_table(model, "Pullup", &model.pullup)?;
    let gnd_clamp = typ_table(model, "GND Clamp", &model.gnd_clamp)?;
    let power_clamp = typ_table(model, "POWER Clamp", &model.power_clamp)?;
    let vio = typ_vio(model)?;
    pullup_intersection(&pullup, &gnd_clamp, &power_clamp, vio, r)
        .with_context(|| format!("model {} typ pull-up against {r} ohm", model.name))
}

// ---------------------------------------------------------------------------
// Ranking
// ---------------------------------------------------------------------------

/// A pair whose order in the file differs from direct simulation.
#[derive(Debug, Clone, PartialEq)]
pub struct Disagreement {
    pub first: String,
    pub second: String,
    /// (I_first - I_second) / max of both
    pub file_difference: f64,
    pub spice_difference: f64,
}

impl fmt::Display for Disagreement {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "{} vs {}: file {:+.2}%, spice {:+.2}%",
            self.first,
            self.second,
            self.file_difference * 100.0,
            self.spice_difference * 100.0
        )
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Agreement {
    pub agrees: bool,
    pub disagreements: Vec<Disagreement>,
    pub file_order: String,
    pub spice_order: String,
}

fn check_currents(list: &[(String, f64)], source: &str) -> Result<()> {
    if list.is_empty() {
        bail!("{source} list holds no models");
    }
    for (index, (name, current)) in list.iter().enumerate() {
        if !(current.is_finite() && *current > 0.0) {
            bail!("{source} current of model {name} is {current} A, needs a positive finite value");
        }
        if list[..index].iter().any(|(earlier, _)| earlier == name) {
            bail!("{source} list names model {name} twice");
        }
    }
    Ok(())
}

/// File and spice current of each model, in file order
fn paired<'a>(file: &'a [(String, f64)], spice: &[(String, f64)]) -> Result<Vec<(&'a str, f64, f64)>> {
    check_currents(file, "file")?;
    check_currents(spice, "spice")?;
    let by_name: HashMap<&str, f64> = spice.iter().map(|(name, current)| (name.as_str(), *current)).collect();
    if let Some((name, _)) = spice.iter().find(|(name, _)| !file.iter().any(|(other, _)| other == name)) {
        bail!("model {name} is in the spice list but not in the file list");
    }
    file.iter()
        .map(|(name, current)| match by_name.get(name.as_str()) {
            Some(&reference) => Ok((name.as_str(), *current, reference)),
            None => bail!("model {name} is in the file list but not in the spice list"),
        })
        .collect()
}

fn relative_difference(a: f64, b: f64) -> f64 {
    (a - b) / a.max(b)
}

/// Models by descending current, `=` between tied neighbours.
pub fn order_text(currents: &[(String, f64)], band: f64) -> String {
    let mut sorted: Vec<&(String, f64)> = currents.iter().collect();
    sorted.sort_by(|a, b| b.1.total_cmp(&a.1).then_with(|| a.0.cmp(&b.0)));
    let mut text = String::new();
    for (index, (name, current)) in sorted.iter().enumerate() {
        if index > 0 {
            let above = sorted[index - 1].1;
            text += if relative_difference(above, *current).abs() <= band { " = " } else { " > " };
        }
        text += name;
    }
    text
}

/// Compare the drive order of the file with that of direct simulation.
pub fn orders_agree(file: &[(String, f64)], spice: &[(String, f64)], band: f64) -> Result<Agreement> {
    if !(band > 0.0 && band < 1.0) {
        bail!("tie band is {band}, needs a value between 0 and 1");
    }
    let pairs = paired(file, spice)?;
    let mut disagreements = Vec::new();
    for (index, &(first, file_first, spice_first)) in pairs.iter().enumerate() {
        for &(second, file_second, spice_second) in &pairs[index + 1..] {
            let file_difference = relative_difference(file_first, file_second);
            let spice_difference = relative_difference(spice_first, spice_second);
            let spice_separated = spice_difference.abs() > band;
            let file_tied = file_difference.abs() <= band;
            let reversed = file_difference.signum() != spice_difference.signum();
            if spice_separated && (file_tied || reversed) {
                disagreements.push(Disagreement {
                    first: first.to_string(),
                    second: second.to_string(),
                    file_difference,
                    spice_difference,
                });
            }
        }
    }
    Ok(Agreement {
        agrees: disagreements.is_empty(),
        disagreements,
        file_order: order_text(file, band),
        spice_order: order_text(spice, band),
    })
}

/// Worst abs(file - spice) / spice in %, with its model.
pub fn worst_error_pct(file: &[(String, f64)], spice: &[(String, f64)]) -> Result<(String, f64)> {
    let mut worst: Option<(&str, f64)> = None;
    for (name, file_current, spice_current) in paired(file, spice)? {
        let error = (file_current - spice_current).abs() / spice_current * 100.0;
        if worst.is_none_or(|(_, largest)| error > largest) {
            worst = Some((name, error));
        }
    }
    let (name, error) = worst.context("no models to compare")?;
    Ok((name.to_string(), error))
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    use crate::ibis::model::{IvRow, ModelType, Tmm};

    const VIO: f64 = 3.3;
    const SPAN: [f64; 6] = [-3.6, 0.0, 1.1, 2.2, 3.3, 7.2];

    fn line(conductance: f64) -> Vec<(f64, f64)> {
        SPAN.iter().map(|&v| (v, conductance * v)).collect()
    }

    fn zero() -> Vec<(f64, f64)> {
        line(0.0)
    }

    fn close(actual: f64, expected: f64, share: f64) -> bool {
        (actual - expected).abs() <= share * expected.abs()
    }

    fn iv(rows: &[(f64, f64)]) -> IvTable {
        IvTable { rows: rows.iter().map(|&(voltage, i)| IvRow { voltage, current: [Some(i), None, None] }).collect() }
    }

    fn model(pulldown: Option<IvTable>) -> Model {
        Model {
            name: "gpio_strong".into(),
            model_type: ModelType::Io,
            polarity: "Non-Inverting".into(),
            enable: None,
            vinl: None,
            vinh: None,
            c_comp: Tmm::typ_only(1e-12),
            c_comp_corners: None,
            vmeas: None,
            cref: None,
            rref: None,
            vref: None,
            temperature_range: None,
            voltage_range: Some(Tmm::typ_only(VIO)),
            pullup: Some(iv(&line(-1.0 / 20.0))),
            pulldown,
            gnd_clamp: Some(iv(&zero())),
            power_clamp: Some(iv(&zero())),
            ramp: None,
            rising_waveforms: Vec::new(),
            falling_waveforms: Vec::new(),
            receiver_thresholds: None,
            model_spec: Vec::new(),
            driver_schedule: Vec::new(),
        }
    }

    fn list(entries: &[(&str, f64)]) -> Vec<(String, f64)> {
        entries.iter().map(|&(name, current)| (name.to_string(), current)).collect()
    }

    fn flipped(entries: &[(String, f64)]) -> Vec<(String, f64)> {
        entries.iter().rev().cloned().collect()
    }

    #[test]
    fn linear_drivers_meet_the_line_at_the_divider() {
        for r_drv in [20.0, 5400.0] {
            let expected = VIO / (r_drv + LOAD_R);
            let low = pulldown_intersection(&line(1.0 / r_drv), &zero(), &zero(), VIO, LOAD_R).unwrap().unwrap();
            assert!(close(low.current, expected, 1e-3), "{r_drv} ohm: {low:?}");
            assert!(close(low.voltage, VIO * r_drv / (r_drv + LOAD_R), 1e-3), "{low:?}");
            let high = pullup_intersection(&line(-1.0 / r_drv), &zero(), &zero(), VIO, LOAD_R).unwrap().unwrap();
            assert!(close(high.current, expected, 1e-3), "{r_drv} ohm: {high:?}");
            assert!(close(high.voltage, VIO * LOAD_R / (r_drv + LOAD_R), 1e-3), "{high:?}");
        }
    }

    #[test]
    fn clamps_are_added_back() {
        // resistors: driver 20, GND clamp 200 to ground, POWER clamp 300 to Vio
        let (driver, ground, power, load) = (1.0 / 20.0, 1.0 / 200.0, 1.0 / 300.0, 1.0 / LOAD_R);
        let total = driver + ground + power + load;
        let power_clamp = line(-power);

        let low = pulldown_intersection(&line(driver), &line(ground), &power_clamp, VIO, LOAD_R).unwrap().unwrap();
        let pad = VIO * (power + load) / total;
        assert!(close(low.current, (VIO - pad) * load, 1e-3), "{low:?}");

        let high = pullup_intersection(&line(-driver), &line(ground), &power_clamp, VIO, LOAD_R).unwrap().unwrap();
        let pad = VIO * (driver + power) / total;
        assert!(close(high.current, pad * load, 1e-3), "{high:?}");

        let via_model = pulldown_current(
            &Model { gnd_clamp: Some(iv(&line(ground))), power_clamp: Some(iv(&power_clamp)), ..model(Some(iv(&line(driver)))) },
            LOAD_R,
        )
        .unwrap()
        .unwrap();
        assert_eq!(via_model, low);
    }

    #[test]
    fn no_intersection_is_none() {
        assert_eq!(pulldown_intersection(&zero(), &zero(), &zero(), VIO, LOAD_R).unwrap(), None);
        assert_eq!(pulldown_intersection(&line(-1.0 / 20.0), &zero(), &zero(), VIO, LOAD_R).unwrap(), None, "wrong way");
        assert_eq!(pullup_intersection(&zero(), &zero(), &zero(), VIO, LOAD_R).unwrap(), None);
        assert_eq!(pullup_intersection(&line(1.0 / 20.0), &zero(), &zero(), VIO, LOAD_R).unwrap(), None, "wrong way");
    }

    #[test]
    fn off_grid_in_last_interval_before_vio() {
        let pulldown = [(-3.6, -1e-3), (0.0, 0.0), (1.0, 1e-3), (2.5, 1.5e-3), (3.3, 1.6e-3), (7.2, 2e-3)];
        // zero, with a row that lands at 2.8 V of the pad
        let power_clamp = [(-3.6, 0.0), (0.5, 0.0), (7.2, 0.0)];
        let crossing = pulldown_intersection(&pulldown, &zero(), &power_clamp, VIO, LOAD_R).unwrap().unwrap();

        // 1.5 mA + 0.125 mA/V (V - 2.5) = (3.3 - V) / 50
        let pad = 2.5 + (0.016 - 1.5e-3) / (1.25e-4 + 0.02);
        assert!(crossing.voltage > 2.8 && crossing.voltage < VIO, "{crossing:?}");
        assert!((crossing.voltage - pad).abs() < 1e-12, "{crossing:?}");
        assert!(close(crossing.current, (VIO - pad) / LOAD_R, 1e-9), "{crossing:?}");
    }

    #[test]
    fn ties_within_the_band_agree() {
        // 0.95% apart, both tied
        let file = list(&[("gpio_strong", 1.0), ("gpio_weak", 0.9905)]);
        let spice = list(&[("gpio_strong", 0.9905), ("gpio_weak", 1.0)]);
        for (file, spice) in [(file.clone(), spice.clone()), (flipped(&file), spice.clone()), (file.clone(), flipped(&spice))] {
            let agreement = orders_agree(&file, &spice, TIE_BAND).unwrap();
            assert!(agreement.agrees, "{agreement:?}");
            assert_eq!(agreement.file_order, "gpio_strong = gpio_weak");
        }

        // spice tied, file 1.1% apart either way
        let spice = list(&[("gpio_strong", 1.0), ("gpio_weak", 0.9905)]);
        for file in [list(&[("gpio_strong", 1.0), ("gpio_weak", 0.989)]), list(&[("gpio_strong", 0.989), ("gpio_weak", 1.0)])] {
            assert!(orders_agree(&file, &spice, TIE_BAND).unwrap().agrees);
            assert!(orders_agree(&flipped(&file), &spice, TIE_BAND).unwrap().agrees);
        }
    }

    #[test]
    fn separated_in_spice_and_tied_in_file_disagrees() {
        let file = list(&[("gpio_strong", 1.0), ("gpio_weak", 0.9905)]);
        let spice = list(&[("gpio_strong", 1.0), ("gpio_weak", 0.989)]);
        for (file, spice) in [(file.clone(), spice.clone()), (flipped(&file), spice.clone()), (file.clone(), flipped(&spice))] {
            let agreement = orders_agree(&file, &spice, TIE_BAND).unwrap();
            assert!(!agreement.agrees);
            assert_eq!(agreement.disagreements.len(), 1);
            let pair = &agreement.disagreements[0];
            assert!(pair.file_difference.abs() < TIE_BAND && pair.spice_difference.abs() > TIE_BAND, "{pair}");
            assert_eq!(agreement.spice_order, "gpio_strong > gpio_weak");
        }
    }

    #[test]
    fn reversal_beyond_the_band_disagrees() {
        let spice = list(&[("gpio_strong", 1.0), ("gpio_weak", 0.989), ("gpio_slow", 0.5)]);
        let same = list(&[("gpio_strong", 1.1), ("gpio_weak", 1.0), ("gpio_slow", 0.6)]);
        let reversed = list(&[("gpio_strong", 0.989), ("gpio_weak", 1.0), ("gpio_slow", 0.6)]);
        for spice in [spice.clone(), flipped(&spice)] {
            assert!(orders_agree(&same, &spice, TIE_BAND).unwrap().agrees);
            assert!(orders_agree(&flipped(&same), &spice, TIE_BAND).unwrap().agrees);
            for file in [reversed.clone(), flipped(&reversed)] {
                let agreement = orders_agree(&file, &spice, TIE_BAND).unwrap();
                assert!(!agreement.agrees);
                let pairs: Vec<(&str, &str)> =
                    agreement.disagreements.iter().map(|d| (d.first.as_str(), d.second.as_str())).collect();
                assert!(pairs == [("gpio_strong", "gpio_weak")] || pairs == [("gpio_weak", "gpio_strong")], "{pairs:?}");
                assert_eq!(agreement.file_order, "gpio_weak > gpio_strong > gpio_slow");
            }
        }
    }

    #[test]
    fn worst_error_is_picked_in_either_order() {
        let file = list(&[("gpio_strong", 1.1), ("gpio_weak", 0.97), ("gpio_slow", 0.5)]);
        let spice = list(&[("gpio_strong", 1.0), ("gpio_weak", 1.0), ("gpio_slow", 0.5)]);
        for (file, spice) in [(file.clone(), spice.clone()), (flipped(&file), spice.clone()), (file.clone(), flipped(&spice))] {
            let (name, error) = worst_error_pct(&file, &spice).unwrap();
            assert_eq!(name, "gpio_strong");
            assert!((error - 10.0).abs() < 1e-9, "{error}");
        }
        let (name, error) = worst_error_pct(&list(&[("gpio_weak", 0.5), ("gpio_strong", 1.04)]), &spice[..2]).unwrap();
        assert_eq!(name, "gpio_weak");
        assert!((error - 50.0).abs() < 1e-9, "{error}");
    }

    #[test]
    fn garbled_input_fails() {
        let message = |result: Result<Option<Crossing>>| format!("{:#}", result.unwrap_err());
        let spice = list(&[("gpio_strong", 1.0), ("gpio_weak", 0.5)]);
        for file in [
            list(&[("gpio_strong", 1.0), ("gpio_slow", 0.5)]),
            list(&[("gpio_strong", 1.0)]),
            list(&[("gpio_strong", 1.0), ("gpio_weak", f64::NAN)]),
            list(&[("gpio_strong", 1.0), ("gpio_weak", 0.0)]),
            list(&[("gpio_strong", 1.0), ("gpio_strong", 0.5)]),
        ] {
            assert!(orders_agree(&file, &spice, TIE_BAND).is_err(), "{file:?}");
            assert!(worst_error_pct(&file, &spice).is_err(), "{file:?}");
        }
        assert!(orders_agree(&spice, &spice, 0.0).is_err());
        assert!(orders_agree(&spice, &spice, 1.0).is_err());
        assert!(worst_error_pct(&[], &[]).is_err());

        let text = message(pulldown_current(&model(None), LOAD_R));
        assert!(text.contains("gpio_strong") && text.contains("[Pulldown]"), "{text}");
        let no_vio = Model { voltage_range: None, ..model(Some(iv(&line(0.05)))) };
        assert!(message(pullup_current(&no_vio, LOAD_R)).contains("[Voltage Range]"));

        let short = [(0.0, 0.0), (2.0, 0.1)];
        let text = message(pulldown_current(&model(Some(iv(&short))), LOAD_R));
        assert!(text.contains("gpio_strong") && text.contains("[Pulldown] spans 0 to 2 V"), "{text}");
        let text = message(pullup_intersection(&line(-0.05), &zero(), &[(0.5, 0.0), (7.2, 0.0)], VIO, LOAD_R));
        assert!(text.contains("[POWER Clamp]") && text.contains("Vio - V"), "{text}");
    }
}
