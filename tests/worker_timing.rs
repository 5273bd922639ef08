// ---------------------------------------------------------------------------
// worker_timing.rs : load and analysis seconds of a worker job
// ---------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::Command;

use oblique_trace::spice::session::Point;
use oblique_trace::spice::job::{Done, Job};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn run_worker(job: &PathBuf) -> (Done, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_oblique-trace"))
        .current_dir(root())
        .args(["worker", job.to_str().unwrap()])
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    assert!(output.status.success(), "{stderr}");
    let text = std::fs::read_to_string(job.parent().unwrap().join("done.toml")).unwrap();
    (toml::from_str(&text).unwrap(), stderr)
}

#[test]
fn done_file_holds_load_and_analysis_seconds() {
    let folder = root().join("build/tests/timing");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let point = |label: &str, stop: &str| Point {
        label: label.into(),
        alters: vec!["alter v1 dc=1".into()],
        saves: vec!["v(b)".into()],
        analysis: format!("tran 1n {stop}"),
    };
    let job = Job {
        name: "timing".into(),
        corner: "tt".into(),
        modes: vec![],
        deck: "* worker timing: RC divider\nV1 a 0 DC 1\nR1 a b 1k\nC1 b 0 1n\n.end\n".into(),
        cache: folder.join("cache"),
        points: vec![point("first", "2u"), point("second", "3u")],
        withhold_halted: false,
    };
    let path = folder.join("job.toml");
    std::fs::write(&path, toml::to_string(&job).unwrap()).unwrap();

    // first run simulates both points
    let (done, stderr) = run_worker(&path);
    assert_eq!(done.simulated, 2);
    assert!(done.load_seconds > 0.0, "load {}", done.load_seconds);
    assert!(done.analysis_seconds > 0.0, "analyses {}", done.analysis_seconds);
    assert!(done.total_seconds >= done.load_seconds + done.analysis_seconds);
    assert!(stderr.contains("@progress start simulate=2 cached=0"), "{stderr}");
    assert!(stderr.contains("@progress point index=2 "), "{stderr}");

    // second run finds both in the cache and loads nothing
    let (cached, stderr) = run_worker(&path);
    assert_eq!(cached.simulated, 0);
    assert_eq!(cached.load_seconds, 0.0);
    assert_eq!(cached.analysis_seconds, 0.0);
    assert_eq!(cached.keys, done.keys);
    assert!(stderr.contains("@progress start simulate=0 cached=2"), "{stderr}");
}

#[test]
fn done_file_without_seconds_is_refused() {
    let text = "version = \"ngspice-45\"\nkeys = []\nsimulated = 0\n";
    assert!(toml::from_str::<Done>(text).is_err());
}

#[test]
fn cost_simulates_its_transient_from_an_empty_cache_each_time() {
    let run = || {
        let output = Command::new(env!("CARGO_BIN_EXE_oblique-trace"))
            .current_dir(root())
            .args(["cost", "--config", "tests/cases/hand/run.toml", "--spec", "tests/cases/hand/limits.toml"])
            .args(["--kit", "tests/cases/hand/kit.toml"])
            .output()
            .unwrap();
        let stdout = String::from_utf8_lossy(&output.stdout).to_string();
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
        let line = stdout.lines().find(|l| l.starts_with("cost ")).unwrap_or_else(|| panic!("no cost line in:\n{stdout}"));
        let seconds: Vec<f64> = line
            .split(|c: char| c == ' ' || c == ',')
            .zip(line.split(|c: char| c == ' ' || c == ',').skip(1))
            .filter(|(_, unit)| *unit == "s")
            .map(|(value, _)| value.parse().unwrap())
            .collect();
        assert_eq!(seconds.len(), 2, "{line}");
        seconds
    };
    // the hand pad loads and runs in less than 0.05 s, so its printed seconds read 0.0
    for _ in 0..2 {
        assert!(run().iter().all(|s| *s >= 0.0));
        let done = std::fs::read_to_string(root().join("build/runs/run/cost_kit/cost_tt/done.toml")).unwrap();
        let done: Done = toml::from_str(&done).unwrap();
        assert_eq!(done.simulated, 1);
        assert!(done.load_seconds > 0.0 && done.analysis_seconds > 0.0, "{done:?}");
    }

    // a corner that the table does not hold fails
    let output = Command::new(env!("CARGO_BIN_EXE_oblique-trace"))
        .current_dir(root())
        .args(["cost", "--corner", "nokit_corner", "--config", "tests/cases/hand/run.toml"])
        .args(["--spec", "tests/cases/hand/limits.toml", "--kit", "tests/cases/hand/kit.toml"])
        .output()
        .unwrap();
    assert!(!output.status.success());
}
