// ---------------------------------------------------------------------------
// worker_count.rs : halted points of a worker job
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use oblique_trace::spice::cache::Cache;
use oblique_trace::spice::job::{Done, Job};
use oblique_trace::spice::session::Point;

const DECK: &str = include_str!("cases/count/rc_pulse.sp");

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn point(label: &str, pulse: &str) -> Point {
    Point {
        label: label.into(),
        alters: vec!["alter v1 dc=1".into(), format!("alter @v2[pulse] = [ {pulse} ]")],
        saves: vec!["v(b)".into()],
        analysis: "tran 1n 2u".into(),
    }
}

/// A stiff point whose pulse train of 20 ps period passes its limit, then
/// a plain RC point.
fn job(name: &str, withhold_halted: bool) -> (Job, PathBuf) {
    let folder = root().join("build/tests/count").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let job = Job {
        name: name.into(),
        corner: "tt".into(),
        modes: vec![],
        deck: DECK.into(),
        cache: folder.join("cache"),
        points: vec![point("stiff", "0 1 0 1p 1p 9p 20p"), point("rc", "0 0 0 1p 1p 9p 1")],
        withhold_halted,
    };
    let path = folder.join("job.toml");
    std::fs::write(&path, toml::to_string(&job).unwrap()).unwrap();
    (job, path)
}

fn run_worker(path: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_oblique-trace")).current_dir(root()).args(["worker", path.to_str().unwrap()]).output().unwrap()
}

fn no_process_names(path: &Path) {
    let output = Command::new("pgrep").args(["-f", path.to_str().unwrap()]).output().unwrap();
    assert!(output.stdout.is_empty(), "a process of {} is left: {}", path.display(), String::from_utf8_lossy(&output.stdout));
}

#[test]
fn a_bench_job_withholds_the_halted_point_and_runs_the_next() {
    let (job, path) = job("bench", true);
    let output = run_worker(&path);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{stderr}");
    no_process_names(&path);

    // the halted point has its line and no cache entry; the next one ran
    let done: Done = toml::from_str(&std::fs::read_to_string(path.parent().unwrap().join("done.toml")).unwrap()).unwrap();
    assert_eq!(done.halted.len(), 1, "{done:?}");
    assert_eq!((done.halted[0].index, done.halted[0].label.as_str()), (0, "stiff"));
    let line = &done.halted[0].line;
    assert!(line.contains("job bench") && line.contains("run stiff halted by its count") && line.contains("limit of 20000"), "{line}");
    assert!(stderr.contains("run stiff halted by its count"), "{stderr}");
    let cache = Cache::new(&job.cache).unwrap();
    assert!(cache.load(&done.keys[0]).is_none());
    assert!(cache.load(&done.keys[1]).is_some());
    assert_eq!(done.simulated, 2);
    assert_eq!(done.counts.len(), 1);
    assert_eq!((done.counts[0].label.as_str(), done.counts[0].limit), ("rc", 20000));
    assert!(done.counts[0].points > 2000 && done.counts[0].points <= 20000, "{:?}", done.counts);

    // the study tool counts the same points in a session of its own
    let profile = |label: &str, extra: &[&str]| {
        let output = Command::new("python3")
            .current_dir(root())
            .args(["tools/tran_profile.py", path.to_str().unwrap(), label, "--window", "1e-7"])
            .args(extra)
            .output()
            .unwrap();
        (output.status.success(), String::from_utf8_lossy(&output.stdout).to_string(), String::from_utf8_lossy(&output.stderr).to_string())
    };
    let (ok, stdout, stderr) = profile("rc", &[]);
    assert!(ok, "{stderr}");
    assert!(stdout.contains(&format!("ended at {} accepted points, 2.0000e-06 s simulated", done.counts[0].points)), "{stdout}");
    let rows: usize = stdout.lines().filter_map(|l| l.split_whitespace().nth(1)?.parse::<usize>().ok()).sum();
    assert_eq!(rows, done.counts[0].points, "{stdout}");
    let (ok, stdout, _) = profile("stiff", &["--points", "20000"]);
    assert!(ok && stdout.contains("halted at"), "{stdout}");
    let (ok, _, stderr) = profile("nokit_point", &[]);
    assert!(!ok && stderr.contains("has no point nokit_point"), "{stderr}");

    // a second run simulates the halted point again and finds the other
    let output = run_worker(&path);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success() && stderr.contains("@progress start simulate=1 cached=1"), "{stderr}");
}

#[test]
fn a_characterisation_job_fails_on_the_halted_point() {
    let (job, path) = job("characterisation", false);
    let output = run_worker(&path);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{stderr}");
    no_process_names(&path);
    let line = stderr.lines().find(|l| l.contains("halted by its count")).unwrap_or_else(|| panic!("no halted line in:\n{stderr}"));
    assert!(line.contains("job characterisation (corner tt), point stiff") && line.contains("limit of 20000"), "{line}");
    assert!(!path.parent().unwrap().join("done.toml").exists());
    let entries = std::fs::read_dir(&job.cache).map(|d| d.count()).unwrap_or(0);
    assert_eq!(entries, 0, "a failed job left cache entries");
}
