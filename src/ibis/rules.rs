// ---------------------------------------------------------------------------
// rules.rs : IBIS file rule check
// ---------------------------------------------------------------------------

use std::fmt;
use std::path::Path;

use super::model::{Column, IbisFile, IvTable, Model, ModelType, Tmm, Waveform};

const IV_ROW_LIMIT: usize = 100;
const WAVEFORM_ROW_LIMIT: usize = 1000;
const RESERVED_MODELS: [&str; 3] = ["POWER", "GND", "NC"];

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct RuleFailure {
    pub rule: &'static str,
    pub message: String,
}

impl fmt::Display for RuleFailure {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(formatter, "{}: {}", self.rule, self.message)
    }
}

#[derive(Default)]
struct Failures(Vec<RuleFailure>);

impl Failures {
    fn add(&mut self, rule: &'static str, message: String) {
        self.0.push(RuleFailure { rule, message });
    }
}

/// Rule failures; actual name may be a path
pub fn check(file: &IbisFile, actual_file_name: Option<&str>) -> Vec<RuleFailure> {
    let mut failures = Failures::default();
    check_required(&mut failures, file);
    check_file_name(&mut failures, &file.file_name, actual_file_name);
    for component in &file.components {
        let package = &component.package;
        for (name, tmm) in
            [("R_pkg", &package.r_pkg), ("L_pkg", &package.l_pkg), ("C_pkg", &package.c_pkg)]
        {
            check_order(&mut failures, &format!("{name} of component {}", component.name), tmm);
        }
        for pin in &component.pins {
            let reserved = RESERVED_MODELS.iter().any(|name| name.eq_ignore_ascii_case(&pin.model));
            if !reserved && file.model(&pin.model).is_none() {
                let message =
                    format!("pin {} names model {}, which has no [Model]", pin.name, pin.model);
                failures.add("pin-model", message);
            }
        }
    }
    for model in &file.models {
        check_order(&mut failures, &format!("C_comp of model {}", model.name), &model.c_comp);
        check_model_tables(&mut failures, model);
        let tables = [
            ("Pulldown", &model.pulldown),
            ("Pullup", &model.pullup),
            ("GND Clamp", &model.gnd_clamp),
            ("POWER Clamp", &model.power_clamp),
        ];
        for (keyword, table) in tables {
            if let Some(table) = table {
                check_iv_table(
                    &mut failures,
                    &format!("[{keyword}] of model {}", model.name),
                    table,
                );
            }
        }
        let waveforms = [
            ("Rising Waveform", &model.rising_waveforms),
            ("Falling Waveform", &model.falling_waveforms),
        ];
        for (keyword, list) in waveforms {
            for (index, waveform) in list.iter().enumerate() {
                let place = format!("[{keyword}] {} of model {}", index + 1, model.name);
                check_waveform(&mut failures, &place, waveform);
            }
        }
    }
    failures.0
}

/// Absent [Ramp] and waveforms of output models, as `model [Keyword]`
pub fn missing_optional(file: &IbisFile) -> Vec<String> {
    let mut missing = Vec::new();
    for model in file.models.iter().filter(|model| model.model_type != ModelType::Input) {
        if model.ramp.is_none() {
            missing.push(format!("{} [Ramp]", model.name));
        }
        if model.rising_waveforms.is_empty() {
            missing.push(format!("{} [Rising Waveform]", model.name));
        }
        if model.falling_waveforms.is_empty() {
            missing.push(format!("{} [Falling Waveform]", model.name));
        }
    }
    missing
}

// ---------------------------------------------------------------------------
// Required keywords and file name
// ---------------------------------------------------------------------------

fn check_required(failures: &mut Failures, file: &IbisFile) {
    let header = [
        ("IBIS Ver", &file.ibis_ver),
        ("File Name", &file.file_name),
        ("File Rev", &file.file_rev),
    ];
    for (keyword, value) in header {
        if value.trim().is_empty() {
            failures.add("required-keyword", format!("[{keyword}] missing"));
        }
    }
    if file.components.is_empty() {
        failures.add("required-keyword", "[Component] missing".to_string());
    }
    for component in &file.components {
        if component.manufacturer.trim().is_empty() {
            failures.add(
                "required-keyword",
                format!("[Manufacturer] missing in component {}", component.name),
            );
        }
        if component.pins.is_empty() {
            failures.add(
                "required-keyword",
                format!("[Pin] missing or empty in component {}", component.name),
            );
        }
    }
    if file.models.is_empty() {
        failures.add("required-keyword", "[Model] missing".to_string());
    }
}

fn check_file_name(failures: &mut Failures, name: &str, actual: Option<&str>) {
    if name.is_empty() {
        return;
    }
    if name.chars().any(char::is_uppercase) {
        failures.add("file-name", format!("[File Name] {name} is not lower case"));
    }
    if !name.ends_with(".ibs") {
        failures.add("file-name", format!("[File Name] {name} does not end in .ibs"));
    }
    let actual = actual.map(|actual| {
        Path::new(actual).file_name().map_or(actual.into(), |base| base.to_string_lossy())
    });
    if let Some(actual) = actual.filter(|actual| actual != name) {
        failures
            .add("file-name", format!("[File Name] {name} differs from the file's name {actual}"));
    }
}

// ---------------------------------------------------------------------------
// Typ, min, max order
// ---------------------------------------------------------------------------

fn check_order(failures: &mut Failures, what: &str, tmm: &Tmm) {
    if !tmm.typ.is_finite() {
        failures.add("required-keyword", format!("{what} has no typ value"));
        return;
    }
    if let Some(min) = tmm.min.filter(|&min| min > tmm.typ) {
        failures.add("typ-min-max", format!("{what}: min {min:e} above typ {:e}", tmm.typ));
    }
    if let Some(max) = tmm.max.filter(|&max| max < tmm.typ) {
        failures.add("typ-min-max", format!("{what}: typ {:e} above max {max:e}", tmm.typ));
    }
}

// ---------------------------------------------------------------------------
// Tables
// ---------------------------------------------------------------------------

fn check_model_tables(failures: &mut Failures, model: &Model) {
    let (pulldown, pullup) = match model.model_type {
        ModelType::Io | ModelType::Output => (true, true),
        ModelType::IoOpenDrain => (true, false),
        ModelType::IoOpenSource => (false, true),
        ModelType::Input => (false, false),
    };
    let kind = model.model_type.keyword();
    if pulldown && model.pulldown.is_none() {
        failures.add("model-tables", format!("{kind} model {} has no [Pulldown]", model.name));
    }
    if pullup && model.pullup.is_none() {
        failures.add("model-tables", format!("{kind} model {} has no [Pullup]", model.name));
    }
}

/// Sweep and value column checks
fn check_rows(
    failures: &mut Failures,
    place: &str,
    sweep: &[f64],
    values: &[[Option<f64>; 3]],
    limit: usize,
) {
    if sweep.is_empty() {
        failures.add("table-length", format!("{place} has no rows"));
        return;
    }
    if sweep.len() > limit {
        failures
            .add("table-length", format!("{place} has {} rows, more than {limit}", sweep.len()));
    }
    if let Some(index) = (1..sweep.len()).find(|&index| sweep[index] <= sweep[index - 1]) {
        let message = format!(
            "{place}: row {} ({:e}) not above the row before ({:e})",
            index + 1,
            sweep[index],
            sweep[index - 1]
        );
        failures.add("increasing", message);
    }
    for column in Column::ALL {
        let index = column as usize;
        let used = values.iter().any(|row| row[index].is_some());
        let ends = [values.first(), values.last()];
        if used && ends.iter().any(|row| row.is_some_and(|row| row[index].is_none())) {
            failures.add(
                "end-rows",
                format!("{place}: {} column has NA in its first or last row", column.name()),
            );
        }
    }
}

fn check_iv_table(failures: &mut Failures, place: &str, table: &IvTable) {
    let sweep: Vec<f64> = table.rows.iter().map(|row| row.voltage).collect();
    let values: Vec<[Option<f64>; 3]> = table.rows.iter().map(|row| row.current).collect();
    check_rows(failures, place, &sweep, &values, IV_ROW_LIMIT);
}

fn check_waveform(failures: &mut Failures, place: &str, waveform: &Waveform) {
    let sweep: Vec<f64> = waveform.rows.iter().map(|row| row.time).collect();
    let values: Vec<[Option<f64>; 3]> = waveform.rows.iter().map(|row| row.voltage).collect();
    check_rows(failures, place, &sweep, &values, WAVEFORM_ROW_LIMIT);
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::ibis::parser::parse;
    use crate::ibis::tests::{full_file, iv_table, waveform};

    fn rules(file: &IbisFile) -> Vec<&'static str> {
        check(file, None).into_iter().map(|failure| failure.rule).collect()
    }

    fn model(file: &mut IbisFile) -> &mut Model {
        &mut file.models[0]
    }

    #[test]
    fn full_file_passes() {
        assert_eq!(check(&full_file(), Some("models/full_model.ibs")), vec![]);
    }

    #[test]
    fn iv_table_row_limit() {
        let mut file = full_file();
        model(&mut file).pulldown = Some(iv_table(100, 1.0));
        assert_eq!(rules(&file), Vec::<&str>::new());
        model(&mut file).pulldown = Some(iv_table(101, 1.0));
        assert_eq!(rules(&file), vec!["table-length"]);
    }

    #[test]
    fn waveform_row_limit() {
        let mut file = full_file();
        model(&mut file).rising_waveforms = vec![waveform(1000, true, 0.0)];
        assert_eq!(rules(&file), Vec::<&str>::new());
        model(&mut file).rising_waveforms = vec![waveform(1001, true, 0.0)];
        assert_eq!(rules(&file), vec!["table-length"]);
    }

    #[test]
    fn sweep_must_increase() {
        let mut file = full_file();
        let rows = &mut model(&mut file).pullup.as_mut().unwrap().rows;
        rows[4].voltage = rows[3].voltage;
        assert_eq!(rules(&file), vec!["increasing"]);
        let mut file = full_file();
        let rows = &mut model(&mut file).falling_waveforms[0].rows;
        rows[7].time = rows[6].time - 1e-12;
        assert_eq!(rules(&file), vec!["increasing"]);
    }

    #[test]
    fn na_in_end_rows_of_used_column() {
        for last in [false, true] {
            let mut file = full_file();
            let rows = &mut model(&mut file).gnd_clamp.as_mut().unwrap().rows;
            let row = if last { rows.last_mut() } else { rows.first_mut() };
            row.unwrap().current[2] = None;
            assert_eq!(rules(&file), vec!["end-rows"]);
        }
        let mut file = full_file();
        for row in &mut model(&mut file).gnd_clamp.as_mut().unwrap().rows {
            row.current[2] = None;
        }
        assert_eq!(rules(&file), Vec::<&str>::new());
    }

    #[test]
    fn typ_min_max_order() {
        let c_comp = [Tmm::new(1.0e-12, 1.2e-12, 1.5e-12), Tmm::new(1.0e-12, 0.8e-12, 0.9e-12)];
        let l_pkg = [Tmm::new(2.0e-9, 2.2e-9, 2.5e-9), Tmm::new(2.0e-9, 1.5e-9, 1.8e-9)];
        for (c_comp, l_pkg) in c_comp.into_iter().zip(l_pkg) {
            let mut file = full_file();
            model(&mut file).c_comp = c_comp;
            assert_eq!(rules(&file), vec!["typ-min-max"]);
            let mut file = full_file();
            file.components[0].package.l_pkg = l_pkg;
            assert_eq!(rules(&file), vec!["typ-min-max"]);
        }
    }

    #[test]
    fn missing_ibis_ver_caught() {
        let file = parse(include_str!("../../tests/cases/ibis/missing_ibis_ver.ibs")).unwrap();
        let failures = check(&file, Some("missing_ibis_ver.ibs"));
        assert_eq!(failures.len(), 1);
        assert_eq!(failures[0].to_string(), "required-keyword: [IBIS Ver] missing");
    }

    #[test]
    fn mixed_spelling_file_passes() {
        let file = parse(include_str!("../../tests/cases/ibis/unknown_keyword.ibs")).unwrap();
        assert_eq!(check(&file, Some("unknown_keyword.ibs")), vec![]);
    }

    #[test]
    fn file_name_rules() {
        let mut file = full_file();
        assert_eq!(rules_with_name(&file, "other.ibs"), vec!["file-name"]);
        file.file_name = "Full_model.ibs".to_string();
        assert_eq!(rules_with_name(&file, "Full_model.ibs"), vec!["file-name"]);
        file.file_name = "full_model.txt".to_string();
        assert_eq!(rules_with_name(&file, "full_model.txt"), vec!["file-name"]);
    }

    fn rules_with_name(file: &IbisFile, actual: &str) -> Vec<&'static str> {
        check(file, Some(actual)).into_iter().map(|failure| failure.rule).collect()
    }

    #[test]
    fn model_tables_and_pin_models() {
        let mut file = full_file();
        model(&mut file).model_type = ModelType::IoOpenDrain;
        model(&mut file).pullup = None;
        assert_eq!(rules(&file), Vec::<&str>::new());
        model(&mut file).model_type = ModelType::Output;
        assert_eq!(rules(&file), vec!["model-tables"]);
        let mut file = full_file();
        file.components[0].pins[0].model = "gpio_missing".to_string();
        assert_eq!(rules(&file), vec!["pin-model"]);
    }

    #[test]
    fn missing_optional_lists_absent_keywords() {
        let mut file = full_file();
        assert!(missing_optional(&file).is_empty());
        model(&mut file).ramp = None;
        model(&mut file).falling_waveforms.clear();
        assert_eq!(missing_optional(&file), vec!["gpio_io [Ramp]", "gpio_io [Falling Waveform]"]);
    }
}
