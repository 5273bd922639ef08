// ---------------------------------------------------------------------------
// hand_check.rs : characterisation of a pad known in closed form
// ---------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::Command;

use anyhow::Result;
use oblique_trace::ibis::model::{Column, IbisFile, IvRow, IvTable, Model, ModelType, ScheduleRow, Tmm, VtRow, Waveform};
use oblique_trace::ibis::parse;
use oblique_trace::playback::{driver, staged};
use oblique_trace::spice::cache::Cache;
use oblique_trace::spice::job::{Done, Job};
use oblique_trace::spice::session::Point;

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
    let job = "job tt_gpio_strong_dc (corner tt, modes gpio_strong)";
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

// ---------------------------------------------------------------------------
// Staged driver
// ---------------------------------------------------------------------------

/// A pull-down leg switched on by a linear ramp of conductance.
#[derive(Clone, Copy)]
struct Leg {
    resistance: f64,
    start: f64,
    duration: f64,
}

const LEG_A: Leg = Leg { resistance: 400.0, start: 0.5e-9, duration: 1e-9 };
const LEG_B: Leg = Leg { resistance: 60.0, start: 2e-9, duration: 1e-9 };
const R_LOAD: f64 = 50.0;
const R_FIXTURE: f64 = 50.0;
const HOLD: f64 = 0.5e-9;

/// OUT's 50% time in the staged deck, s
const REFERENCE: f64 = 1e-9;

impl Leg {
    fn on(&self, t: f64) -> f64 {
        ((t - self.start) / self.duration).clamp(0.0, 1.0)
    }
}

/// Pad voltage into R_LOAD to Vio, t from OUT's 50% crossing
fn closed_form(t: f64) -> f64 {
    let load = 1.0 / R_LOAD;
    VIO * load / (load + LEG_A.on(t) / LEG_A.resistance + LEG_B.on(t) / LEG_B.resistance)
}

fn linear(conductance: f64) -> IvTable {
    IvTable { rows: [-VIO, 0.0, 2.0 * VIO].iter().map(|&v| IvRow { voltage: v, current: [Some(conductance * v), None, None] }).collect() }
}

fn bare_model(name: &str, pulldown: f64) -> Model {
    Model {
        name: name.into(),
        model_type: ModelType::OpenSink,
        polarity: "Non-Inverting".into(),
        enable: None,
        vinl: Some(0.8),
        vinh: Some(2.0),
        c_comp: Tmm::typ_only(0.0),
        c_comp_corners: None,
        vmeas: None,
        cref: None,
        rref: None,
        vref: None,
        temperature_range: None,
        voltage_range: None,
        pullup: None,
        pulldown: Some(linear(pulldown)),
        gnd_clamp: Some(linear(0.0)),
        power_clamp: Some(linear(0.0)),
        ramp: None,
        rising_waveforms: Vec::new(),
        falling_waveforms: Vec::new(),
        receiver_thresholds: None,
        model_spec: Vec::new(),
        driver_schedule: Vec::new(),
    }
}

/// The stage model of a leg: its [Pulldown] and its [Falling Waveform]
/// alone into R_FIXTURE to Vio, the table starting `from` after OUT's 50% time.
fn stage_model(name: &str, leg: Leg, from: f64) -> Model {
    let end = leg.start + leg.duration + HOLD;
    let mut times: Vec<f64> = (0..).map(|k| from + k as f64 * 10e-12).take_while(|&t| t <= end + 1e-15).collect();

    // Add rows 0.5 ps beside each corner of the ramp, because the solver's
    // mid-interval rows straddle a corner and would round it over 10 ps.
    for corner in [leg.start, leg.start + leg.duration] {
        times.extend([corner - 0.5e-12, corner, corner + 0.5e-12].into_iter().filter(|&t| t >= from));
    }
    times.sort_by(|a, b| a.partial_cmp(b).unwrap());
    times.dedup_by(|a, b| (*a - *b).abs() < 1e-16);
    let fixture = 1.0 / R_FIXTURE;
    let rows = times
        .iter()
        .map(|&t| VtRow { time: t - from, voltage: [Some(VIO * fixture / (fixture + leg.on(t) / leg.resistance)), None, None] })
        .collect();
    let waveform = Waveform {
        r_fixture: R_FIXTURE,
        v_fixture: VIO,
        v_fixture_min: None,
        v_fixture_max: None,
        l_fixture: None,
        c_fixture: None,
        rows,
    };
    Model { falling_waveforms: vec![waveform], ..bare_model(name, 1.0 / leg.resistance) }
}

fn schedule_row(name: &str, fall_on: f64) -> ScheduleRow {
    ScheduleRow { model: name.into(), rise_on: Some(0.0), rise_off: None, fall_on: Some(fall_on), fall_off: None }
}

/// The top level, whose [Pulldown] sums the legs, and its two stages.
fn staged_driver(stage_a: Model, stage_b: Model) -> Vec<Model> {
    let mut top = bare_model("hand_staged", 1.0 / LEG_A.resistance + 1.0 / LEG_B.resistance);
    top.driver_schedule = vec![schedule_row(&stage_a.name, LEG_A.start), schedule_row(&stage_b.name, LEG_B.start)];
    vec![top, stage_a, stage_b]
}

/// Largest distance of the staged falling edge played in ngspice into
/// R_LOAD to Vio from the closed form, V.
fn staged_miss(case: &str, models: &[Model]) -> f64 {
    let file_ccomp = |m: &Model| -> Result<f64> { Ok(m.c_comp.typ) };
    let edge = staged::solve(&models[0], models, Column::Typ, VIO, &file_ccomp, false).unwrap();
    let load = format!("RLOAD PAD VIO {R_LOAD}");
    let deck = staged::staged_deck(&root(), &models[0], Column::Typ, VIO, 0.0, &edge, REFERENCE, &load).unwrap();

    // one worker run through the project's session
    let folder = root().join("build/tests/hand_staged").join(case);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let stop = REFERENCE + 2.0 * LEG_B.start + LEG_B.duration + HOLD;
    let job = Job {
        name: format!("hand_staged_{case}"),
        corner: "tt".into(),
        modes: vec![],
        deck,
        cache: folder.join("cache"),
        points: vec![Point { label: "hand_staged/fall".into(), alters: vec![], saves: vec!["v(pad)".into()], analysis: format!("tran 5e-12 {stop:e} 0 5e-12") }],
        withhold_halted: false,
    };
    let path = folder.join("job.toml");
    std::fs::write(&path, toml::to_string(&job).unwrap()).unwrap();
    let output = binary().args(["worker", path.to_str().unwrap()]).env("OMP_NUM_THREADS", "1").output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let done: Done = toml::from_str(&std::fs::read_to_string(folder.join("done.toml")).unwrap()).unwrap();
    let vectors = Cache::new(&job.cache).unwrap().load(&done.keys[0]).unwrap();

    let time = vectors.real("time").unwrap();
    let pad = vectors.real("v(pad)").unwrap();
    assert!(time.len() > 1000 && time[time.len() - 1] >= stop * (1.0 - 1e-9), "{} samples to {:e} s", time.len(), time[time.len() - 1]);
    let (at, miss) = time
        .iter()
        .zip(pad)
        .map(|(&t, &v)| (t - REFERENCE, (v - closed_form(t - REFERENCE)).abs()))
        .fold((0.0, 0.0), |worst, next| if next.1 > worst.1 { next } else { worst });
    eprintln!("hand check: staged {case}: largest miss {:.4} mV at {:.4} ns after OUT", miss * 1e3, at * 1e9);
    miss
}

#[test]
fn staged_driver_of_two_linear_legs() {
    let stage_a = || stage_model("hand_stage_a", LEG_A, LEG_A.start);
    let stage_b = || stage_model("hand_stage_b", LEG_B, LEG_B.start);

    // each stage's table from its own departure, its delay added once
    let right = staged_miss("right", &staged_driver(stage_a(), stage_b()));
    assert!(right < 1e-3, "the staged edge misses the closed form by {right} V");

    // the two stages' tables exchanged under the same delays
    let exchanged = staged_driver(stage_model("hand_stage_a", LEG_B, LEG_B.start), stage_model("hand_stage_b", LEG_A, LEG_A.start));
    let swapped = staged_miss("exchanged", &exchanged);
    assert!(swapped > 10e-3, "the exchanged stages miss by only {swapped} V");

    // stage B's table keeps its dead time from 0 while Fall_on_dly also holds it
    let twice = staged_miss("delay_twice", &staged_driver(stage_a(), stage_model("hand_stage_b", LEG_B, 0.0)));
    assert!(twice > 10e-3, "stage B's delay counted twice misses by only {twice} V");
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
