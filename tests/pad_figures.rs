// ---------------------------------------------------------------------------
// pad_figures.rs : the pad verb on the hand pad
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::PathBuf;
use std::process::{Command, Output};

const VIO: f64 = 3.3;
const VCORE: f64 = 1.8;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn pad(args: &[&str], envs: &[(&str, String)]) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_oblique-trace"));
    command.current_dir(root()).arg("pad").args(args);
    for name in ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER"] {
        command.env_remove(name);
    }
    for (name, value) in envs {
        command.env(name, value);
    }
    command.output().unwrap()
}

// ---------------------------------------------------------------------------
// Hand pad in closed form
// ---------------------------------------------------------------------------

/// The hand pad's PAD from OUT's edge of `edge` at 1 ns, into C_pad plus
/// `c_load` and a resistor `r_load` to ground, by RK4 at 0.01 ps; returns
/// OUT's 50% time and PAD's samples.
fn hand_edge(edge: f64, c_load: f64, r_load: f64) -> (f64, Vec<(f64, f64)>) {
    let step = 1e-14;
    let out = |t: f64| VCORE * ((t - 1e-9) / edge).clamp(0.0, 1.0);
    let current = |t: f64, v: f64| {
        let on = out(t - 0.5e-9) / VCORE;
        let driver = on * (VIO - v) / 40.0 - (1.0 - on) * v / 50.0;
        let clamps = 1e-6 * ((-v / 0.3).exp() - 1.0) - 1e-6 * (((v - VIO) / 0.3).exp() - 1.0);
        driver + clamps - v / r_load
    };
    let c = 2e-12 + c_load;
    let mut v = 0.0;
    let mut samples = vec![(0.0, 0.0)];
    for k in 0..2_000_000 {
        let t = k as f64 * step;
        let k1 = current(t, v) / c;
        let k2 = current(t + step / 2.0, v + step / 2.0 * k1) / c;
        let k3 = current(t + step / 2.0, v + step / 2.0 * k2) / c;
        let k4 = current(t + step, v + step * k3) / c;
        v += step / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4);
        samples.push((t + step, v));
    }
    (1e-9 + edge / 2.0, samples)
}

fn first_at(samples: &[(f64, f64)], level: f64) -> f64 {
    let k = samples.windows(2).position(|w| w[0].1 < level && w[1].1 >= level).expect("the level is crossed");
    let ((t0, v0), (t1, v1)) = (samples[k], samples[k + 1]);
    t0 + (t1 - t0) * (level - v0) / (v1 - v0)
}

fn figures(stdout: &str) -> BTreeMap<String, f64> {
    stdout
        .lines()
        .map(|l| {
            let (name, value) = l.split_once(" = ").unwrap_or_else(|| panic!("`{l}` is no figure line"));
            (name.to_string(), value.parse().unwrap())
        })
        .collect()
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[test]
fn hand_pad_figures_match_the_closed_form() {
    // a bench header as signoff hands it, with a fet file that holds no bin
    let folder = root().join("build/tests/pad_hand");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let fets = folder.join("models_fet_none.spice");
    std::fs::write(&fets, "* oblique-trace hand-check fet models: the hand pad holds no transistor\n").unwrap();
    let header = folder.join("header.spice");
    std::fs::write(&header, format!("* hand-check bench header\n.include {}\n.temp 25\n", fets.display())).unwrap();

    let output = pad(
        &["--corner", "tt", "--netlist", "tests/cases/hand/pad.spice", "--kit", "tests/cases/hand/kit.toml", "--spec", "tests/cases/hand/limits.toml"],
        &[("SIGNOFF_HEADER", header.display().to_string()), ("SIGNOFF_DIR", folder.join("work").display().to_string())],
    );
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{stderr}");
    let line = stderr.lines().find(|l| l.starts_with("pad: netlist ")).unwrap_or_else(|| panic!("no netlist line in:\n{stderr}"));
    assert!(line.contains("tests/cases/hand/pad.spice, SHA-256 ") && line.contains("corner tt, load ") && line.contains(" s, analyses "), "{line}");
    let got = figures(&String::from_utf8_lossy(&output.stdout));
    let names: Vec<&str> = got.keys().map(String::as_str).collect();
    assert_eq!(names, ["pad_ccomp_pf", "pad_edge_delay_ns", "pad_edge_t20_80_ns", "pad_kit_cell_rise_ns", "pad_kit_rise_transition_ns"]);

    // C_pad alone
    eprintln!("hand pad: C_comp {:.5} pF against 2 pF", got["pad_ccomp_pf"]);
    assert!((got["pad_ccomp_pf"] - 2.0).abs() < 0.002, "{got:?}");

    // edge into 50 ohm to ground, OUT over 100 ps
    let (reference, samples) = hand_edge(100e-12, 0.0, 50.0);
    let last = samples.last().unwrap().1;
    let delay = first_at(&samples, 0.5 * last) - reference;
    let t20_80 = first_at(&samples, 0.8 * last) - first_at(&samples, 0.2 * last);
    eprintln!(
        "hand pad: edge delay {:.2} ps against {:.2} ps, 20-80% {:.2} ps against {:.2} ps",
        got["pad_edge_delay_ns"] * 1e3,
        delay * 1e12,
        got["pad_edge_t20_80_ns"] * 1e3,
        t20_80 * 1e12
    );

    // kit point into 0.01 pF, OUT over 16.7 ps
    let (reference, samples) = hand_edge(0.01e-9 / 0.6, 0.01e-12, 1e12);
    let cell_rise = first_at(&samples, 0.5 * VIO) - reference;
    let transition = first_at(&samples, 0.8 * VIO) - first_at(&samples, 0.2 * VIO);
    eprintln!(
        "hand pad: cell_rise {:.2} ps against {:.2} ps, rise_transition {:.2} ps against {:.2} ps",
        got["pad_kit_cell_rise_ns"] * 1e3,
        cell_rise * 1e12,
        got["pad_kit_rise_transition_ns"] * 1e3,
        transition * 1e12
    );

    // within a tenth of the 20 ps step
    for (name, expected) in [
        ("pad_edge_delay_ns", delay),
        ("pad_edge_t20_80_ns", t20_80),
        ("pad_kit_cell_rise_ns", cell_rise),
        ("pad_kit_rise_transition_ns", transition),
    ] {
        assert!((got[name] * 1e-9 - expected).abs() < 2e-12, "{name}: {} ns against {expected} s", got[name]);
    }
}

#[test]
fn no_netlist_fails_clearly() {
    let output = pad(&["--corner", "tt"], &[]);
    assert!(!output.status.success());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains("no netlist") && stderr.contains("SIGNOFF_NETLIST"), "{stderr}");
    assert!(output.stdout.is_empty());
}

#[test]
fn missing_netlist_fails_clearly() {
    let output = pad(&["--corner", "tt", "--netlist", "tests/cases/nokit/absent.spice"], &[]);
    assert!(!output.status.success());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains("netlist tests/cases/nokit/absent.spice is missing"), "{stderr}");

    // the same from signoff
    let output = pad(&["--corner", "tt"], &[("SIGNOFF_NETLIST", "tests/cases/nokit/absent.spice".to_string())]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("absent.spice is missing"));
    assert!(output.stdout.is_empty());
}
