// ---------------------------------------------------------------------------
// hand_check.rs : characterisation of a pad known in closed form
// ---------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::Command;

use oblique_trace::ibis::model::{Column, IbisFile};
use oblique_trace::ibis::parse;
use oblique_trace::playback::driver;

const VIO: f64 = 3.3;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn binary() -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_oblique-trace"));
    command.current_dir(root());
    command
}

/// Tests of one configuration share its run folders, so they characterise one at a time.
static RUN_FOLDERS: std::sync::Mutex<()> = std::sync::Mutex::new(());

fn characterise(config: &str) -> IbisFile {
    let _serial = RUN_FOLDERS.lock().unwrap_or_else(|e| e.into_inner());
    let output = binary()
        .args(["characterise", "--config", config])
        .args(["--spec", "tests/cases/hand/limits.toml"])
        .args(["--kit", "tests/cases/hand/kit.toml"])
        .args(["--package", "config/package.toml", "--jobs", "1"])
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{stderr}");
    let job = "job tt_dc (corner tt, modes gpio_strong)";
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

    // input trips of the comparator at the folds of its transfer curve
    let (vinl, vinh) = comparator_folds();
    assert!((vinh - 1.7483).abs() < 1e-4 && (vinl - 1.5517).abs() < 1e-4, "folds {vinl} and {vinh}");
    assert!((model.vinh.unwrap() - vinh).abs() < 0.01, "Vinh {:?} against {vinh}", model.vinh);
    assert!((model.vinl.unwrap() - vinl).abs() < 0.01, "Vinl {:?} against {vinl}", model.vinl);

    // the written file passes the rule check
    let check = binary().args(["check", "build/tests/hand/hand_linear_pad.ibs"]).output().unwrap();
    assert!(check.status.success(), "{}", String::from_utf8_lossy(&check.stdout));
}

/// The hand pad's comparator y = (1 + tanh(k (v - 1.65 + h (y - 1/2)))) / 2
/// jumps where dv/dy = 0, that is where 1 - (2y - 1)^2 = 2 / (h k); the
/// rising pad leaves the low branch there, and the falling pad the high one.
fn comparator_folds() -> (f64, f64) {
    let (k, h, centre) = (40.0_f64, 0.3_f64, 1.65_f64);
    let at = |y: f64| centre - h * (y - 0.5) + (2.0 * y - 1.0).atanh() / k;
    let root = (1.0 - 2.0 / (h * k)).sqrt();
    (at((1.0 + root) / 2.0), at((1.0 - root) / 2.0))
}

/// The pad switches 0.5 ns after OUT, over OUT's own 100 ps edge, so Ku
/// rises from 0 to 1 between 0.45 and 0.55 ns after OUT's 50% crossing.
fn known_ramp(t: f64) -> f64 {
    ((t - 0.45e-9) / 0.1e-9).clamp(0.0, 1.0)
}

/// The solver works at the middle of each interval of the written rows,
/// where it gives the interval's mean of Ku and Kd.
fn interval_mean(from: f64, to: f64) -> f64 {
    let steps = 1000;
    (0..steps).map(|k| known_ramp(from + (to - from) * (k as f64 + 0.5) / steps as f64)).sum::<f64>() / steps as f64
}

#[test]
fn switching_of_a_known_ramp() {
    let file = characterise("tests/cases/hand/run.toml");
    let model = file.model("gpio_strong").unwrap();

    // An interval that holds a corner of the ramp is resolved to one step of
    // the run (20 ps, a fifth of the ramp), so its mean may be off by half of
    // the ramp's rise over that step; every other interval is held to 1%.
    let corners = [0.45e-9, 0.55e-9];
    let (mut worst, mut worst_corner): (f64, f64) = (0.0, 0.0);
    for rising in [true, false] {
        let c = driver::from_waveforms(model, Column::Typ, VIO, model.c_comp.typ, rising).unwrap();
        let list = if rising { &model.rising_waveforms } else { &model.falling_waveforms };
        let rows: Vec<f64> = list[0].rows.iter().map(|r| r.time).collect();
        assert_eq!(c.ku.len(), rows.len() + 1, "the ends and one middle an interval");
        for (k, (&(t, ku), &(_, kd))) in c.ku.iter().zip(&c.kd).enumerate() {
            let (from, to) = if k == 0 || k == rows.len() { (t, t) } else { (rows[k - 1], rows[k]) };
            let mean = if from == to { known_ramp(t) } else { interval_mean(from, to) };
            let on = if rising { mean } else { 1.0 - mean };
            let error = (ku - on).abs().max((kd - (1.0 - on)).abs());
            if corners.iter().any(|&c| c > from && c < to) {
                worst_corner = worst_corner.max(error);
            } else {
                worst = worst.max(error);
            }
        }
    }
    eprintln!("hand check: worst Ku or Kd error {worst:.4}, {worst_corner:.4} in an interval with a corner");
    assert!(worst < 0.01, "Ku and Kd differ from the known ramp by {worst}");
    assert!(worst_corner < 0.1, "Ku and Kd differ from the known ramp by {worst_corner} at a corner");

    // [Ramp] of the same edge: written, rising and falling both positive
    let ramp = model.ramp.as_ref().expect("[Ramp] written");
    let (dv, dt) = ramp.dv_r[0].unwrap();
    assert!(dv > 0.0 && dt > 0.0);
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
