// ---------------------------------------------------------------------------
// kit_bench.rs : kit loads bench on a pad known in closed form
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

// ---------------------------------------------------------------------------
// Hand pad
// ---------------------------------------------------------------------------

/// Pull-up and pull-down resistance of the hand pad, ohm
const R_UP: f64 = 40.0;
const R_DOWN: f64 = 50.0;

/// Its pad capacitance and the matched line that delays its switch
const C_PAD_PF: f64 = 2.0;
const SWITCH_NS: f64 = 0.5;

/// Kit grid: input transitions in ns, index_2 in pF
const INDEX_1: [f64; 3] = [0.01, 0.1, 1.0];
const INDEX_2: [f64; 4] = [10.0, 20.0, 50.0, 100.0];

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn binary() -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_oblique-trace"));
    command.current_dir(root());
    command
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("oblique-kit-bench-{name}-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

// ---------------------------------------------------------------------------
// Synthetic kit view
// ---------------------------------------------------------------------------

/// A table of the grid whose values are `f(index_2)` in ns.
fn table(name: &str, f: impl Fn(f64) -> f64) -> String {
    let row = INDEX_2.iter().map(|c| format!("{:.9}", f(*c))).collect::<Vec<_>>().join(", ");
    let rows = INDEX_1.iter().map(|_| format!("\"{row}\"")).collect::<Vec<_>>().join(", \\\n");
    let list = |values: &[f64]| values.iter().map(|v| format!("{v}")).collect::<Vec<_>>().join(", ");
    format!(
        "        {name} (\"hand_3_4\") {{\n          index_1(\"{}\");\n          index_2(\"{}\");\n          values({rows});\n        }}\n",
        list(&INDEX_1),
        list(&INDEX_2)
    )
}

/// The view of the hand pad at tt: an RC step from the switch, with index_2
/// the external load plus the pad capacitance. `up` and `down` give the
/// resistances that the rise and fall tables are built from.
fn liberty(up: f64, down: f64, scale: f64) -> String {
    let delay = move |r: f64| move |c: f64| scale * (SWITCH_NS + 2f64.ln() * r * c * 1e-3);
    let transition = move |r: f64| move |c: f64| scale * 4f64.ln() * r * c * 1e-3;
    format!(
        "library (\"hand_linear_pad_tt\") {{\n\
         \x20 time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n\
         \x20 capacitive_load_unit(1.000000, \"pf\");\n\
         \x20 input_threshold_pct_rise : 50;\n  input_threshold_pct_fall : 50;\n\
         \x20 output_threshold_pct_rise : 50;\n  output_threshold_pct_fall : 50;\n\
         \x20 slew_lower_threshold_pct_rise : 20;\n  slew_lower_threshold_pct_fall : 20;\n\
         \x20 slew_upper_threshold_pct_rise : 80;\n  slew_upper_threshold_pct_fall : 80;\n\
         \x20 slew_derate_from_library : 1;\n\
         \x20 nom_temperature : 25.000000;\n  nom_voltage : 1.800000;\n\
         \x20 voltage_map(\"VCCD\",1.800000);\n  voltage_map(\"VDDIO\",3.300000);\n\
         \x20 lu_table_template (\"hand_3_4\") {{\n\
         \x20   variable_1 : \"input_net_transition\";\n    index_1(\"1, 2, 3\");\n\
         \x20   variable_2 : \"total_output_net_capacitance\";\n    index_2(\"1, 2, 3, 4\");\n  }}\n\
         \x20 cell (\"hand_linear_pad\") {{\n\
         \x20   pin (PAD) {{\n\
         \x20     direction : \"inout\";\n\
         \x20     capacitance : {C_PAD_PF};\n\
         \x20     timing () {{\n\
         \x20       related_pin : \"OUT\";\n\
         \x20       timing_type : \"combinational\";\n\
         \x20       timing_sense : \"positive_unate\";\n\
         \x20       when : \"(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )\";\n\
         {}{}{}{}\
         \x20     }}\n    }}\n  }}\n}}\n",
        table("cell_rise", delay(up)),
        table("rise_transition", transition(up)),
        table("cell_fall", delay(down)),
        table("fall_transition", transition(down)),
    )
}

/// A kit configuration of the hand pad whose tt view is `view`.
fn kit_config(dir: &Path, view: &str) -> PathBuf {
    let lib = dir.join("hand_tt.lib");
    std::fs::write(&lib, view).unwrap();
    let path = dir.join("kit.toml");
    let hand = root().join("tests/cases/hand");
    std::fs::write(
        &path,
        format!(
            "cell = \"hand_linear_pad\"\nnetlist = \"{}\"\nlibrary = \"{}\"\nlowest_temperature = -40\n[liberty]\ntt = \"{}\"\n",
            hand.join("pad.spice").display(),
            hand.join("models.lib").display(),
            lib.display()
        ),
    )
    .unwrap();
    path
}

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

/// Tests share the hand model's run folders, so they run one at a time.
static RUN_FOLDERS: std::sync::Mutex<()> = std::sync::Mutex::new(());

fn hand_model() -> PathBuf {
    let output = binary()
        .args(["characterise", "--config", "tests/cases/hand/run.toml"])
        .args(["--spec", "tests/cases/hand/limits.toml", "--kit", "tests/cases/hand/kit.toml"])
        .args(["--package", "config/package.toml", "--jobs", "1"])
        .output()
        .unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    root().join("build/tests/hand/hand_linear_pad.ibs")
}

/// Runs the kit bench; returns its exit status, figure and standard error.
fn kit(model: &Path, kit: &Path, reading: &str) -> (bool, Option<f64>, String) {
    // each run works in the folder of its kit configuration, apart from the project's runs
    let folder = kit.parent().unwrap().join("run");
    let output = binary()
        .args(["kit", "--corner", "tt", "--ibs"])
        .arg(model)
        .args(["--netlist", "tests/cases/hand/pad.spice", "--spec", "tests/cases/hand/limits.toml", "--kit"])
        .arg(kit)
        .args(["--index-2", reading, "--jobs", "2"])
        .env_remove("SIGNOFF_HEADER")
        .env_remove("SIGNOFF_NETLIST")
        .env("SIGNOFF_DIR", &folder)
        .env_remove("SIGNOFF_CORNER")
        .output()
        .unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    let figure = stdout.lines().find_map(|l| l.strip_prefix("kit_median_error_pct = ")).map(|v| v.trim().parse::<f64>().unwrap());
    (output.status.success(), figure, String::from_utf8_lossy(&output.stderr).to_string())
}

/// Rows of the listing: (table, external load pF, kit, model, pad) in ns.
fn rows(stderr: &str) -> Vec<(String, f64, f64, f64, f64)> {
    stderr
        .lines()
        .filter(|l| ["cell_rise ", "cell_fall ", "rise_transition ", "fall_transition "].iter().any(|t| l.starts_with(t)))
        .map(|l| {
            let words: Vec<&str> = l.split_whitespace().collect();
            let number = |k: usize| words[k].parse::<f64>().unwrap();
            (words[0].to_string(), number(1), number(2), number(3), number(4))
        })
        .collect()
}

/// The hand pad's figure of a table into a total capacitance, in ns: an
/// RC step from the switch through the resistance of the table's edge.
fn closed_form_ns(table: &str, total_pf: f64) -> f64 {
    let r = if table.contains("rise") { R_UP } else { R_DOWN };
    let rc_ns = r * total_pf * 1e-3;
    if table.starts_with("cell") { SWITCH_NS + 2f64.ln() * rc_ns } else { 4f64.ln() * rc_ns }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[test]
fn hand_pad_into_kit_loads_gives_ln2_and_ln4_rc() {
    let _serial = RUN_FOLDERS.lock().unwrap_or_else(|e| e.into_inner());
    let model = hand_model();
    let dir = scratch("right");
    let (ok, figure, stderr) = kit(&model, &kit_config(&dir, &liberty(R_UP, R_DOWN, 1.0)), "less-pad");
    assert!(ok, "{stderr}");

    // 16 values: four tables at four loads, each load index_2 less 2 pF
    let listed = rows(&stderr);
    assert_eq!(listed.len(), 16, "{stderr}");
    for (name, load, kit, model, pad) in &listed {
        let total_pf = load + C_PAD_PF;
        assert!(INDEX_2.iter().any(|c| (c - total_pf).abs() < 1e-4), "load {load} pF");
        let expected = closed_form_ns(name, total_pf);
        assert!((kit - expected).abs() <= 1e-4, "{name} at {load} pF: kit {kit} ns against {expected} ns");
        assert!((pad - expected).abs() <= 0.01 * expected, "{name} at {load} pF: pad {pad} ns against {expected} ns");
        assert!((model - expected).abs() <= 0.01 * expected, "{name} at {load} pF: model {model} ns against {expected} ns");
    }
    let figure = figure.expect("a figure");
    assert!(figure < 1.0, "{figure}\n{stderr}");
}

#[test]
fn swapped_or_doubled_kit_tables_fail_the_bound() {
    let _serial = RUN_FOLDERS.lock().unwrap_or_else(|e| e.into_inner());
    let model = hand_model();
    for (name, view) in [
        ("swapped", liberty(R_DOWN, R_UP, 1.0)),
        ("doubled", liberty(R_UP, R_DOWN, 2.0)),
        ("halved", liberty(R_UP, R_DOWN, 0.5)),
    ] {
        let dir = scratch(name);
        let (ok, figure, stderr) = kit(&model, &kit_config(&dir, &view), "less-pad");
        assert!(ok, "{stderr}");
        let figure = figure.expect("a figure");
        assert!(figure > 10.0, "{name}: {figure}\n{stderr}");
    }
}

#[test]
fn the_whole_reading_loads_the_pad_with_index_2() {
    let _serial = RUN_FOLDERS.lock().unwrap_or_else(|e| e.into_inner());
    let model = hand_model();
    let dir = scratch("whole");
    let (ok, _, stderr) = kit(&model, &kit_config(&dir, &liberty(R_UP, R_DOWN, 1.0)), "whole");
    assert!(ok, "{stderr}");
    let listed = rows(&stderr);
    assert_eq!(listed.len(), 16);
    for (name, load, _, _, pad) in &listed {
        assert!(INDEX_2.iter().any(|c| (c - load).abs() < 1e-4), "load {load} pF");

        // the pad now carries 2 pF more than the table's total
        let expected = closed_form_ns(name, load + C_PAD_PF);
        assert!((pad - expected).abs() <= 0.01 * expected, "{name} at {load} pF: pad {pad} ns against {expected} ns");
    }
}

#[test]
fn a_view_without_the_mode_s_arc_fails() {
    let _serial = RUN_FOLDERS.lock().unwrap_or_else(|e| e.into_inner());
    let model = hand_model();
    let dir = scratch("no-arc");
    let view = liberty(R_UP, R_DOWN, 1.0).replace("DM[1] & !DM[0]", "DM[1] & DM[0]");
    let (ok, figure, stderr) = kit(&model, &kit_config(&dir, &view), "less-pad");
    assert!(!ok && figure.is_none(), "{stderr}");
    assert!(stderr.contains("hand_tt.lib") && stderr.contains("no combinational OUT to PAD arc"), "{stderr}");
}

#[test]
fn a_withheld_model_is_left_out_with_its_reason() {
    let _serial = RUN_FOLDERS.lock().unwrap_or_else(|e| e.into_inner());
    let dir = scratch("withheld");
    let reason = "kit_median_error_pct 12.3 at tt, above its bound of 10";
    let characterise = |modes: &str| {
        let config = dir.join("run.toml");
        std::fs::write(
            &config,
            format!(
                "output = \"build/tests/withheld\"\nmodes = [{modes}]\n[[file]]\nname = \"hand_linear_pad.ibs\"\ntyp = \"tt\"\n\
                 [[withheld]]\nmodel = \"gpio_strong\"\nfile = \"hand_linear_pad.ibs\"\nreason = \"{reason}\"\n"
            ),
        )
        .unwrap();
        let _ = std::fs::remove_file(root().join("build/tests/withheld/hand_linear_pad.ibs"));
        binary()
            .args(["characterise", "--config"])
            .arg(&config)
            .args(["--spec", "tests/cases/hand/limits.toml", "--kit", "tests/cases/hand/kit.toml"])
            .args(["--package", "config/package.toml", "--jobs", "2"])
            .output()
            .unwrap()
    };
    let says = format!("gpio_strong is left out of hand_linear_pad.ibs: {reason}");

    // the other model is written, and [Notes] gives the reason
    let output = characterise("\"gpio_strong\", \"gpio_input\"");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{stderr}");
    let text = std::fs::read_to_string(root().join("build/tests/withheld/hand_linear_pad.ibs")).unwrap();
    assert!(text.contains(&format!("{says}.")) && text.contains("[Model] gpio_input") && !text.contains("[Model] gpio_strong"), "{text}");

    // with the file's only model withheld, no file is written
    let output = characterise("\"gpio_strong\"");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success() && stderr.contains(&says), "{stderr}");
    assert!(!root().join("build/tests/withheld/hand_linear_pad.ibs").exists());
}
