// ---------------------------------------------------------------------------
// hand_check.rs : characterisation of a pad known in closed form
// ---------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::Command;

use oblique_trace::ibis::model::{Column, IbisFile};
use oblique_trace::ibis::parse;

const VIO: f64 = 3.3;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn binary() -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_oblique-trace"));
    command.current_dir(root());
    command
}

fn characterise(config: &str) -> IbisFile {
    let output = binary()
        .args(["characterise", "--config", config])
        .args(["--limits", "tests/cases/hand/limits.toml", "--spec", "tests/cases/hand/limits.toml"])
        .args(["--kit", "tests/cases/hand/kit.toml"])
        .args(["--package", "config/package.toml", "--jobs", "1"])
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{stderr}");
    let job = "job tt_gpio_strong (corner tt, modes gpio_strong)";
    assert!(stderr.contains(&format!("{job}: 6 points, ")), "no start line in:\n{stderr}");
    assert!(stderr.lines().any(|l| l.starts_with(&format!("{job}: done, ")) && l.contains(" s, analyses ")), "no end line in:\n{stderr}");
    let text = std::fs::read_to_string(root().join("build/tests/hand/hand_linear_pad.ibs")).unwrap();
    parse(&text).unwrap()
}

fn lookup(rows: &[(f64, f64)], v: f64) -> f64 {
    rows.iter().find(|(x, _)| (x - v).abs() < 1e-6).map(|(_, i)| *i).unwrap_or_else(|| {
        let k = rows.windows(2).position(|w| w[0].0 <= v && v <= w[1].0).expect("voltage inside the table");
        let ((x0, y0), (x1, y1)) = (rows[k], rows[k + 1]);
        y0 + (y1 - y0) * (v - x0) / (x1 - x0)
    })
}

fn gnd_clamp(v: f64) -> f64 {
    -1e-6 * ((-v / 0.3).exp() - 1.0)
}

fn power_clamp(v: f64) -> f64 {
    1e-6 * (((v - VIO) / 0.3).exp() - 1.0)
}

#[test]
fn linear_driver_with_diode_clamps() {
    let file = characterise("tests/cases/hand/run.toml");
    let model = file.model("gpio_strong").unwrap();
    let pulldown = model.pulldown.as_ref().unwrap().column(Column::Typ);
    let pullup = model.pullup.as_ref().unwrap().column(Column::Typ);
    let gnd = model.gnd_clamp.as_ref().unwrap().column(Column::Typ);
    let power = model.power_clamp.as_ref().unwrap().column(Column::Typ);

    // driver alone: 50 ohm down, 40 ohm up against Vio - V, clamps removed
    for v in [-2.0, 0.5, 1.65, 3.3, 6.0] {
        let i = lookup(&pulldown, v);
        assert!((i - v / 50.0).abs() <= 0.005 * 0.066 + 1e-9, "pulldown at {v} V: {i}");
    }
    for x in [-2.0, 0.5, 1.65, 3.3, 6.0] {
        let i = lookup(&pullup, x);
        assert!((i + x / 40.0).abs() <= 0.005 * 0.0825 + 1e-9, "pullup at Vio - V = {x} V: {i}");
    }

    // clamps split at Vio, sign positive into the component
    for v in [-3.6, -1.5, -0.9, 0.0, 2.0, 3.3] {
        let expected = gnd_clamp(v) + if v <= VIO { power_clamp(v) } else { 0.0 };
        let i = lookup(&gnd, v);
        assert!((i - expected).abs() <= 0.005 * expected.abs().max(0.066), "GND clamp at {v} V: {i} against {expected}");
        assert!(i <= 1e-6, "GND clamp current is out of the pad below Vio");
    }
    for v in [3.31, 4.0, 5.0, 6.9] {
        let expected = gnd_clamp(v) + power_clamp(v);
        let i = lookup(&power, VIO - v);
        assert!((i - expected).abs() <= 0.005 * expected.abs().max(0.066), "POWER clamp at {v} V: {i} against {expected}");
        assert!(lookup(&gnd, v).abs() <= 0.005 * 0.01 * 0.066, "GND clamp is zero above Vio, within the decimation bound");
    }
    assert!(lookup(&power, VIO - 6.9) > 0.1, "POWER clamp at 6.9 V sinks over 0.1 A into the pad");

    // C_comp of a plain 2 pF capacitor
    assert!((model.c_comp.typ - 2e-12).abs() < 0.01e-12, "C_comp {}", model.c_comp.typ);

    // input trips of the 1.5 V comparator
    assert!((model.vinh.unwrap() - 1.5).abs() < 0.01 && (model.vinl.unwrap() - 1.5).abs() < 0.01);

    // the written file passes the rule check
    let check = binary().args(["check", "build/tests/hand/hand_linear_pad.ibs"]).output().unwrap();
    assert!(check.status.success(), "{}", String::from_utf8_lossy(&check.stdout));
}

#[test]
fn missing_libngspice_fails_clearly() {
    let folder = root().join("build/tests/nolib");
    std::fs::create_dir_all(&folder).unwrap();
    let job = folder.join("job.toml");
    std::fs::write(
        &job,
        format!(
            "name = \"nolib\"\ncorner = \"tt\"\nmodes = []\ncache = \"{}\"\ndeck = \"* t\\nR1 a 0 1\\n.end\\n\"\npoints = []\n",
            folder.join("cache").display()
        ),
    )
    .unwrap();
    let output = binary().args(["worker", job.to_str().unwrap()]).env("OBLIQUE_TRACE_LIBNGSPICE", "/nokit/libngspice.so").output().unwrap();
    assert!(!output.status.success());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains("libngspice could not be loaded"), "{stderr}");
}

#[test]
fn failing_point_names_job_and_point() {
    let folder = root().join("build/tests/badpoint");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let job = folder.join("job.toml");
    std::fs::write(
        &job,
        format!(
            "name = \"badpoint\"\ncorner = \"tt\"\nmodes = [\"gpio_strong\"]\ncache = \"{}\"\ndeck = \"* t\\nV1 a 0 1\\nR1 a 0 1k\\n.end\\n\"\n\
             [[points]]\nlabel = \"gpio_strong/low\"\nalters = [\"alter vnothere dc=1\"]\nsaves = []\nanalysis = \"op\"\n",
            folder.join("cache").display()
        ),
    )
    .unwrap();
    let output = binary().args(["worker", job.to_str().unwrap()]).output().unwrap();
    assert!(!output.status.success());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains("badpoint") && stderr.contains("gpio_strong/low") && stderr.contains("vnothere"), "{stderr}");
}

#[test]
fn missing_kit_file_fails() {
    let output = binary()
        .args(["characterise", "--config", "tests/cases/hand/run.toml", "--kit", "tests/cases/nokit/kit.toml"])
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("kit configuration"));
}

#[test]
fn unparsable_ibs_line_is_reported_with_its_number() {
    let output = binary().args(["check", "tests/cases/ibis/garbled_row.ibs"]).output().unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("line "));
}
