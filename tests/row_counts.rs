// ---------------------------------------------------------------------------
// row_counts.rs : row counts of the committed files' tables
// ---------------------------------------------------------------------------

use std::path::PathBuf;

use oblique_trace::characterise::decimate::decimate_floors;
use oblique_trace::ibis::model::{Column, IvTable, ModelType};
use oblique_trace::ibis::parser::parse;

const FILES: [&str; 2] = ["models/sky130_gpio.ibs", "models/sky130_gpio_m55.ibs"];
const IV_LIMIT: usize = 100;
const WAVEFORM_LIMIT: usize = 1000;

/// Share of each column's largest current taken as the floor of the bound
const FLOOR_SHARE: f64 = 0.005;
const RELATIVE: f64 = 0.005;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

// ---------------------------------------------------------------------------
// Reference pass
// ---------------------------------------------------------------------------

fn holds(axis: &[f64], columns: &[Vec<f64>], floors: &[f64], start: usize, end: usize) -> bool {
    columns.iter().zip(floors).all(|(column, floor)| {
        (start + 1..end).all(|k| {
            let fraction = (axis[k] - axis[start]) / (axis[end] - axis[start]);
            let line = column[start] + (column[end] - column[start]) * fraction;
            (line - column[k]).abs() < (RELATIVE * column[k].abs()).max(*floor)
        })
    })
}

/// Each segment as long as it holds, from the first row on
fn greedy(axis: &[f64], columns: &[Vec<f64>], floors: &[f64]) -> Vec<usize> {
    let (mut kept, mut start) = (vec![0], 0);
    while start < axis.len() - 1 {
        let mut end = start + 1;
        while end < axis.len() - 1 && holds(axis, columns, floors, start, end + 1) {
            end += 1;
        }
        kept.push(end);
        start = end;
    }
    kept
}

/// The table's voltage column and its three current columns
fn columns(table: &IvTable) -> (Vec<f64>, Vec<Vec<f64>>) {
    let axis = table.rows.iter().map(|row| row.voltage).collect();
    let currents = [Column::Typ, Column::Min, Column::Max]
        .iter()
        .map(|&c| table.rows.iter().map(|row| row.current[c as usize].expect("a column with NA rows")).collect())
        .collect();
    (axis, currents)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[test]
fn committed_tables_fit_the_format_and_the_minimum_never_exceeds_the_greedy_pass() {
    let (mut compared, mut expected) = (0, 0);
    for file in FILES {
        let text = std::fs::read_to_string(root().join(file)).unwrap();
        let parsed = parse(&text).unwrap();
        assert!(parsed.model("gpio_input").is_some(), "{file}: the input model is never left out");
        for model in &parsed.models {
            let name = model.name.as_str();
            expected += if model.model_type == ModelType::Input { 2 } else { 4 };
            for (keyword, table) in model.iv_tables() {
                let Some(table) = table else { continue };
                let rows = table.rows.len();
                assert!(rows <= IV_LIMIT, "{file} {name} [{keyword}] holds {rows} rows");
                println!("{file} {name} [{keyword}]: {rows} rows");

                // decimate the written table again under a bound of its own scale
                let (axis, currents) = columns(table);
                let floors: Vec<f64> = currents
                    .iter()
                    .map(|c| FLOOR_SHARE * c.iter().fold(0.0_f64, |m, i| m.max(i.abs())).max(1e-12))
                    .collect();
                let borrowed: Vec<&[f64]> = currents.iter().map(Vec::as_slice).collect();
                let fewest = decimate_floors(&axis, &borrowed, &floors, RELATIVE, rows).unwrap();
                let reference = greedy(&axis, &currents, &floors);
                assert!(
                    fewest.len() <= reference.len(),
                    "{file} {name} [{keyword}]: {} rows against {} of the greedy pass",
                    fewest.len(),
                    reference.len()
                );
                assert!(fewest.windows(2).all(|k| holds(&axis, &currents, &floors, k[0], k[1])));
                compared += 1;
            }
            for waveform in model.rising_waveforms.iter().chain(&model.falling_waveforms) {
                assert!(waveform.rows.len() <= WAVEFORM_LIMIT, "{file} {name}: a waveform of {} rows", waveform.rows.len());
            }
        }
    }

    // every output model and stage has four tables and an input model two
    assert!(expected >= 4);
    assert_eq!(compared, expected);
}

#[test]
fn the_reference_pass_is_the_forward_pass() {
    // the forward pass keeps 0, 1, 2, 4, 7 where four rows suffice
    let axis: Vec<f64> = (0..8).map(|k| k as f64).collect();
    let column = vec![0.015, 0.012, 0.032, 0.029, 0.010, 0.017, 0.020, 0.015];
    let floors = [0.01];
    assert_eq!(greedy(&axis, std::slice::from_ref(&column), &floors), vec![0, 1, 2, 4, 7]);
    let fewest = decimate_floors(&axis, &[&column], &floors, 0.0, 100).unwrap();
    assert_eq!(fewest, vec![0, 3, 4, 7]);
}
