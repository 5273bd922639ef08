// ---------------------------------------------------------------------------
// pad.rs : C_comp, one edge and one kit point of the pad
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};

use super::crossing::{Direction, crossing};
use super::nets::{DESELECTED, SELECTED};
use super::verify::{self, prepare_netlist, ramp_ccomp, ramp_source, sweep};
use crate::config::Kit;
use crate::pad::bench::{FAST_STEP, FAST_WINDOW, OUT_DELAY, OUT_EDGE, OUT_PULSE, analysis, bias_deck, edge_point, fixture_load, out_ramp_alter};
use crate::pad::corners::{self, Corner};
use crate::pad::modes::{self, Mode};
use crate::pad::netlist;
use crate::pad::window::DEFAULT_OPTIONS;
use crate::spice::deck;
use crate::spice::job::Job;
use crate::spice::session::{Point, Vectors};
use crate::spice::worker;

// ---------------------------------------------------------------------------
// Method constants
// ---------------------------------------------------------------------------

const MODE: &str = "gpio_strong";
const R_FIXTURE: f64 = 50.0;

/// Smallest external load of the kit Liberty's OUT to PAD tables
const KIT_LOAD: f64 = 0.01e-12;

/// First input transition of the kit Liberty, which measures slews from 20%
/// to 80% with a derate of 1, so OUT's straight ramp spans it over 0.6
const KIT_TRANSITION: f64 = 0.01e-9;
const KIT_EDGE: f64 = KIT_TRANSITION / 0.6;
const KIT_WINDOW: f64 = 20e-9;

const LOW_SHARE: f64 = 0.2;
const MIDDLE_SHARE: f64 = 0.5;
const HIGH_SHARE: f64 = 0.8;

pub struct Options {
    pub root: PathBuf,
    pub corner: String,
    pub netlist: Option<PathBuf>,
    pub kit: PathBuf,
    pub spec: PathBuf,
    pub workers: usize,
}

// ---------------------------------------------------------------------------
// Measurements
// ---------------------------------------------------------------------------

/// Refuses a waveform that does not rise from its first sample to its last.
fn rising_edge(name: &str, time: &[f64], values: &[f64]) -> Result<()> {
    if time.len() < 2 || values.len() != time.len() {
        bail!("{name} has {} samples at {} times, needs at least 2 of each", values.len(), time.len());
    }
    if let Some(index) = time.iter().chain(values).position(|v| !v.is_finite()) {
        bail!("{name}: sample {index} is not finite");
    }
    if values[values.len() - 1] <= values[0] {
        bail!("{name} does not rise: from {} V to {} V", values[0], values[values.len() - 1]);
    }
    Ok(())
}

/// First rising crossing of a level that the waveform starts below.
pub fn rising_crossing(name: &str, time: &[f64], values: &[f64], level: f64) -> Result<f64> {
    rising_edge(name, time, values)?;
    if values[0] >= level {
        bail!("{name} starts at {} V, not below its level {level} V", values[0]);
    }
    crossing(time, values, level, Direction::Rising, time[0]).with_context(|| format!("{name} never reaches {level} V"))
}

/// Time from the first rising crossing of `low` to the first of `high` after it.
pub fn rise_time(name: &str, time: &[f64], values: &[f64], low: f64, high: f64) -> Result<f64> {
    if low.is_nan() || high.is_nan() || low >= high {
        bail!("{name}: level {low} V is not below level {high} V");
    }
    let start = rising_crossing(name, time, values, low)?;
    let end = crossing(time, values, high, Direction::Rising, start).with_context(|| format!("{name} never reaches {high} V"))?;
    Ok(end - start)
}

/// Delay from OUT's 50% to PAD's 50% of its final level, and PAD's 20-80%
/// time of its swing from its first sample to that level, in s.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EdgeFigures {
    pub delay: f64,
    pub t20_80: f64,
}

/// The figures of a rising edge that reaches 80% of its swing to `last`,
/// the operating point with the drive at its final value, in its window.
pub fn edge_figures(time: &[f64], out: &[f64], pad: &[f64], vcore: f64, last: f64) -> Result<EdgeFigures> {
    rising_edge("PAD", time, pad)?;
    if !last.is_finite() || last <= pad[0] {
        bail!("PAD's final level {last} V lies not above its first sample {} V", pad[0]);
    }
    let swing = last - pad[0];
    let (low, high) = (pad[0] + LOW_SHARE * swing, pad[0] + HIGH_SHARE * swing);
    let highest = pad.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    if highest < high {
        bail!(
            "PAD has not settled: it reaches {highest} V in its {} ns window, below 80% of its swing to its final level {last} V",
            (time[time.len() - 1] - time[0]) * 1e9
        );
    }
    let reference = rising_crossing("OUT", time, out, MIDDLE_SHARE * vcore)?;
    let arrival = rising_crossing("PAD", time, pad, MIDDLE_SHARE * last)?;
    let t20_80 = rise_time("PAD", time, pad, low, high)?;
    Ok(EdgeFigures { delay: arrival - reference, t20_80 })
}

/// cell_rise and rise_transition by the kit Liberty's thresholds, in s.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct KitFigures {
    pub cell_rise: f64,
    pub rise_transition: f64,
}

pub fn kit_figures(time: &[f64], out: &[f64], pad: &[f64], vcore: f64, vio: f64) -> Result<KitFigures> {
    rising_edge("PAD", time, pad)?;
    let highest = pad.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    if highest < HIGH_SHARE * vio {
        bail!(
            "PAD has not settled: it reaches {highest} V in its {} ns window, below 80% of Vio ({} V)",
            (time[time.len() - 1] - time[0]) * 1e9,
            HIGH_SHARE * vio
        );
    }
    let reference = rising_crossing("OUT", time, out, MIDDLE_SHARE * vcore)?;
    let arrival = rising_crossing("PAD", time, pad, MIDDLE_SHARE * vio)?;
    let rise_transition = rise_time("PAD", time, pad, LOW_SHARE * vio, HIGH_SHARE * vio)?;
    Ok(KitFigures { cell_rise: arrival - reference, rise_transition })
}

// ---------------------------------------------------------------------------
// Bench
// ---------------------------------------------------------------------------

/// The pad source, the fixture and the kit load, each behind a selector
/// that every point sets.
fn load_text(root: &Path, corner: &Corner) -> Result<String> {
    let kit_load = deck::render_file(
        &root.join("decks/kit_load.sp"),
        &deck::values(&[("r_select", format!("{DESELECTED:e}")), ("c_load", format!("{KIT_LOAD:e}"))]),
    )?;
    Ok(format!(
        "RSRC PAD SRC {DESELECTED:e}\nVPAD SRC 0 {}\n{}\n{}",
        ramp_source(corner),
        fixture_load(root)?.trim_end(),
        kit_load.trim_end()
    ))
}

#[derive(Clone, Copy)]
enum Load {
    Source,
    Fixture,
    Kit,
}

fn select(load: Load) -> Vec<String> {
    let at = |on: bool| if on { SELECTED } else { DESELECTED };
    vec![
        format!("alter rsrc = {:e}", at(matches!(load, Load::Source))),
        format!("alter rfix = {:e}", if matches!(load, Load::Fixture) { R_FIXTURE } else { DESELECTED }),
        "alter vfix dc=0".to_string(),
        format!("alter rkit = {:e}", at(matches!(load, Load::Kit))),
        DEFAULT_OPTIONS.to_string(),
    ]
}

fn points(root: &Path, mode: &Mode, corner: &Corner) -> Result<Vec<Point>> {
    // driver-off sweep and C_comp ramp of the bench, OUT held flat
    let mut points: Vec<Point> = verify::points(root, mode, corner)?
        .into_iter()
        .filter(|p| p.label.ends_with("/off") || p.label.ends_with("/ramp"))
        .collect();
    for point in &mut points {
        point.alters.push(out_ramp_alter(0.0, 0.0, OUT_EDGE));
        point.alters.extend(select(Load::Source));
        if point.label.ends_with("/ramp") {
            point.saves.push("v(src)".into());
        }
    }

    // edge into the fixture to ground, and its final level
    points.push(edge_point(
        root,
        mode,
        corner,
        "rise_gnd_fast",
        true,
        select(Load::Fixture),
        vec!["v(out)".into(), "v(pad)".into()],
        FAST_WINDOW,
        (FAST_STEP, FAST_STEP),
    )?);
    let mut alters = modes::alters(mode, corner.vcore, false, true);
    alters.push(out_ramp_alter(corner.vcore, corner.vcore, OUT_EDGE));
    alters.extend(select(Load::Fixture));
    points.push(Point {
        label: format!("{}/rise_gnd_final", mode.name),
        alters,
        saves: vec!["v(pad)".into()],
        analysis: analysis(root, "final_op.sp", &[])?,
    });

    // kit point
    let mut alters = modes::alters(mode, corner.vcore, false, false);
    alters.push(out_ramp_alter(0.0, corner.vcore, KIT_EDGE));
    alters.extend(select(Load::Kit));
    let stop = OUT_DELAY + KIT_EDGE + KIT_WINDOW;
    points.push(Point {
        label: format!("{}/kit_rise", mode.name),
        alters,
        saves: vec!["v(out)".into(), "v(pad)".into()],
        analysis: analysis(
            root,
            "edge_tran.sp",
            &[("step", format!("{FAST_STEP:e}")), ("stop", format!("{stop:e}")), ("max_step", format!("{FAST_STEP:e}"))],
        )?,
    });
    Ok(points)
}

fn waveforms<'a>(vectors: &'a Vectors, label: &str) -> Result<(&'a [f64], &'a [f64], &'a [f64])> {
    let read = |name: &str| vectors.real(name).with_context(|| format!("point {label}"));
    Ok((read("time")?, read("v(out)")?, read("v(pad)")?))
}

// ---------------------------------------------------------------------------
// Run
// ---------------------------------------------------------------------------

/// The netlist given, else the one that signoff hands over.
pub fn netlist_of(given: Option<&Path>) -> Result<PathBuf> {
    match given {
        Some(path) => Ok(path.to_path_buf()),
        None => {
            let handed = std::env::var("SIGNOFF_NETLIST")
                .map_err(|_| anyhow!("no netlist: give --netlist FILE, or run as a bench of signoff, which sets SIGNOFF_NETLIST"))?;
            verify::handed_netlist(Path::new(&handed))
        }
    }
}

/// Model lines of the bench header, else of the kit library, with the
/// folder that their relative paths start from.
pub fn header_of(kit: &Kit, corner: &Corner, root: &Path) -> Result<(String, PathBuf)> {
    match std::env::var("SIGNOFF_HEADER") {
        Ok(path) => {
            let path = PathBuf::from(path);
            let text = std::fs::read_to_string(&path).with_context(|| format!("header {} is missing", path.display()))?;
            Ok((text, path.parent().unwrap_or(Path::new(".")).to_path_buf()))
        }
        Err(_) => Ok((corners::model_text(&corners::model_lines(&kit.library, corner)?, corner), root.to_path_buf())),
    }
}

pub fn pad(options: &Options) -> Result<()> {
    let netlist_path = netlist_of(options.netlist.as_deref())?;
    let hash = netlist::content_hash(&netlist_path)?;
    let (corner, kit) = verify::bench_corner(&options.corner, &options.spec, &options.kit)?;
    let folder = match std::env::var("SIGNOFF_DIR") {
        Ok(dir) => PathBuf::from(dir),
        Err(_) => {
            let stem = netlist_path
                .file_stem()
                .ok_or_else(|| anyhow!("netlist {} has no file name", netlist_path.display()))?
                .to_string_lossy()
                .to_string();
            options.root.join("build/runs/pad").join(format!("{}_{stem}", corner.name))
        }
    };
    std::fs::create_dir_all(&folder).with_context(|| format!("work folder {}", folder.display()))?;

    let (header, header_folder) = header_of(&kit, &corner, &options.root)?;

    // the netlist, prepared as the bench prepares it
    let prepared = folder.join("netlist.spice");
    for change in prepare_netlist(&header, &header_folder, &netlist_path, &prepared, &kit.cell)? {
        eprintln!("pad: substitution: {}", change.describe());
    }
    let mode = modes::find(MODE)?;
    let deck = bias_deck(&options.root, &header, &prepared, &kit.cell, &corner, OUT_PULSE, &load_text(&options.root, &corner)?)?;
    let job = Job {
        name: format!("pad_{}", corner.name),
        corner: corner.name.clone(),
        modes: vec![mode.name.to_string()],
        deck,
        cache: options.root.join("build/cache"),
        points: points(&options.root, &mode, &corner)?,
        withhold_halted: false,
    };
    let results = worker::run_jobs(vec![job], &folder.join("runs"), options.workers)?;
    let result = results.first().ok_or_else(|| anyhow!("the pad job gave no result"))?;

    // C_comp
    let (voltage, off) = sweep(result, &format!("{MODE}/off"))?;
    // Take the ramp at the source, the swept voltage of the DC sweep: the
    // selector's drop moves PAD by nanovolts, so that PAD's ramp falls at its start.
    let c_comp = ramp_ccomp(result, &format!("{MODE}/ramp"), "v(src)", &voltage, &off, corner.vio)?;

    // edge and kit point
    let label = format!("{MODE}/rise_gnd_fast");
    let vectors = result.by_label(&label)?;
    let (time, out, pad) = waveforms(&vectors, &label)?;
    let last = match result.by_label(&format!("{MODE}/rise_gnd_final"))?.real("v(pad)")? {
        [level] => *level,
        other => bail!("the final level of {label} holds {} values, not one", other.len()),
    };
    let edge = edge_figures(time, out, pad, corner.vcore, last).with_context(|| format!("edge {label}"))?;
    eprintln!(
        "pad: edge final level {last:.4} V at the operating point, PAD {:.4} V at the end of the {} ns window",
        pad[pad.len() - 1],
        FAST_WINDOW * 1e9
    );
    let label = format!("{MODE}/kit_rise");
    let vectors = result.by_label(&label)?;
    let (time, out, pad) = waveforms(&vectors, &label)?;
    let kit_point = kit_figures(time, out, pad, corner.vcore, corner.vio).with_context(|| format!("kit point {label}"))?;

    let figures = [
        ("pad_ccomp_pf", c_comp * 1e12),
        ("pad_edge_delay_ns", edge.delay * 1e9),
        ("pad_edge_t20_80_ns", edge.t20_80 * 1e9),
        ("pad_kit_cell_rise_ns", kit_point.cell_rise * 1e9),
        ("pad_kit_rise_transition_ns", kit_point.rise_transition * 1e9),
    ];
    if let Some((name, value)) = figures.iter().find(|(_, v)| !v.is_finite()) {
        bail!("{name} is {value}");
    }
    for (name, value) in figures {
        println!("{name} = {value:.6}");
    }
    let done = &result.done;
    eprintln!(
        "pad: netlist {}, SHA-256 {hash}, corner {}, load {:.1} s, analyses {:.1} s, {} of {} points simulated",
        netlist_path.display(),
        corner.name,
        done.load_seconds,
        done.analysis_seconds,
        done.simulated,
        result.job.points.len()
    );
    Ok(())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const RC: f64 = 1e-9;

    /// An RC step from 0 to `level` at t = 0, sampled every `step` to `stop`.
    fn rc_step(level: f64, step: f64, stop: f64) -> (Vec<f64>, Vec<f64>) {
        let count = (stop / step).round() as usize;
        let time: Vec<f64> = (0..=count).map(|k| k as f64 * step).collect();
        let values = time.iter().map(|t| level * (1.0 - (-t / RC).exp())).collect();
        (time, values)
    }

    /// OUT as a step at t = 0 on the same times.
    fn out_step(time: &[f64], vcore: f64) -> Vec<f64> {
        time.iter().map(|&t| if t > 0.0 { vcore } else { 0.0 }).collect()
    }

    #[test]
    fn rc_step_crosses_at_its_known_times() {
        let (time, pad) = rc_step(2.0, 1e-12, 20e-9);
        let t50 = rising_crossing("PAD", &time, &pad, 1.0).unwrap();
        assert!((t50 - RC * 2f64.ln()).abs() < 1e-15, "{t50}");
        let t20_80 = rise_time("PAD", &time, &pad, 0.4, 1.6).unwrap();
        assert!((t20_80 - RC * 4f64.ln()).abs() < 1e-15, "{t20_80}");

        // OUT crosses 50% half a step after zero
        let out = out_step(&time, 1.8);
        let edge = edge_figures(&time, &out, &pad, 1.8, 2.0).unwrap();
        assert!((edge.delay - (RC * 2f64.ln() - 0.5e-12)).abs() < 1e-14, "{edge:?}");
        assert!((edge.t20_80 - RC * 4f64.ln()).abs() < 1e-13, "{edge:?}");
        let kit = kit_figures(&time, &out, &pad.iter().map(|v| v * 1.65).collect::<Vec<_>>(), 1.8, 3.3).unwrap();
        assert!((kit.cell_rise - (RC * 2f64.ln() - 0.5e-12)).abs() < 1e-14, "{kit:?}");
        assert!((kit.rise_transition - RC * 4f64.ln()).abs() < 1e-13, "{kit:?}");
    }

    #[test]
    fn falling_waveform_is_refused() {
        let (time, rising) = rc_step(2.0, 1e-12, 20e-9);
        let falling: Vec<f64> = rising.iter().map(|v| 2.0 - v).collect();
        let e = format!("{:#}", rising_crossing("PAD", &time, &falling, 1.0).unwrap_err());
        assert!(e.contains("does not rise"), "{e}");
        assert!(rise_time("PAD", &time, &falling, 0.4, 1.6).is_err());
        let out = out_step(&time, 1.8);
        assert!(edge_figures(&time, &out, &falling, 1.8, 0.0).is_err());
        assert!(edge_figures(&time, &out, &rising, 1.8, -1.0).is_err(), "final level below the start");
        assert!(kit_figures(&time, &out, &falling, 1.8, 3.3).is_err());

        // a rising waveform that starts above its level
        let e = format!("{:#}", rising_crossing("PAD", &time, &rising, -0.1).unwrap_err());
        assert!(e.contains("not below its level"), "{e}");
    }

    #[test]
    fn waveform_that_never_crosses_fails() {
        let (time, pad) = rc_step(2.0, 1e-12, 20e-9);
        let e = format!("{:#}", rising_crossing("PAD", &time, &pad, 2.5).unwrap_err());
        assert!(e.contains("never reaches 2.5 V"), "{e}");
        assert!(rise_time("PAD", &time, &pad, 0.4, 2.5).is_err());
        assert!(rise_time("PAD", &time, &pad, 1.6, 0.4).is_err(), "levels in the wrong order");

        // OUT that never switches
        let flat = vec![0.0; time.len()];
        assert!(edge_figures(&time, &flat, &pad, 1.8, 2.0).is_err());
    }

    #[test]
    fn garbled_or_empty_waveform_fails() {
        assert!(rising_crossing("PAD", &[], &[], 1.0).is_err());
        assert!(rising_crossing("PAD", &[0.0], &[0.0], 1.0).is_err());
        assert!(rising_crossing("PAD", &[0.0, 1.0, 2.0], &[0.0, 2.0], 1.0).is_err());
        assert!(rising_crossing("PAD", &[0.0, 1.0, 2.0], &[0.0, f64::NAN, 2.0], 1.0).is_err());
        assert!(rising_crossing("PAD", &[0.0, 1.0, 1.0], &[0.0, 0.5, 2.0], 1.0).is_err(), "time does not increase");
        assert!(edge_figures(&[], &[], &[], 1.8, 2.0).is_err());
        let (time, pad) = rc_step(2.0, 1e-12, 20e-9);
        assert!(edge_figures(&time, &out_step(&time, 1.8), &pad, 1.8, f64::NAN).is_err());
        assert!(kit_figures(&[], &[], &[], 1.8, 3.3).is_err());
    }

    #[test]
    fn settle_limits_fail_just_past_them() {
        // the edge must reach 80% of its swing to the final level, at RC ln5, within its window
        let reach = RC * 5f64.ln();
        let edge_to = |stop: f64| {
            let (time, pad) = rc_step(2.0, 1e-12, stop);
            edge_figures(&time, &out_step(&time, 1.8), &pad, 1.8, 2.0)
        };
        assert!(edge_to(reach + 2e-12).is_ok());
        let e = format!("{:#}", edge_to(reach - 2e-12).unwrap_err());
        assert!(e.contains("below 80% of its swing"), "{e}");

        // the kit point must reach 80% of Vio within its window
        let out_of = |stop: f64| {
            let (time, pad) = rc_step(3.3, 1e-12, stop);
            kit_figures(&time, &out_step(&time, 1.8), &pad, 1.8, 3.3)
        };
        assert!(out_of(reach + 2e-12).is_ok());
        let e = format!("{:#}", out_of(reach - 2e-12).unwrap_err());
        assert!(e.contains("below 80% of Vio"), "{e}");
    }

    #[test]
    fn every_point_sets_every_selector() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let corner = corners::tt_for_tests();
        let points = points(&root, &modes::find(MODE).unwrap(), &corner).unwrap();
        let labels: Vec<&str> = points.iter().map(|p| p.label.as_str()).collect();
        assert_eq!(
            labels,
            ["gpio_strong/off", "gpio_strong/ramp", "gpio_strong/rise_gnd_fast", "gpio_strong/rise_gnd_final", "gpio_strong/kit_rise"]
        );
        for point in &points {
            for head in ["alter rsrc = ", "alter rfix = ", "alter rkit = ", "alter @vout[pulse] = ", DEFAULT_OPTIONS] {
                assert!(point.alters.iter().any(|a| a.starts_with(head)), "{}: no {head}", point.label);
            }
        }
        assert!(points[0].alters.contains(&"alter rsrc = 1e-3".to_string()));
        assert!(points[2].alters.contains(&"alter rfix = 5e1".to_string()));
        assert!(points[3].alters.contains(&"alter rfix = 5e1".to_string()));
        assert!(points[3].alters.contains(&"alter vout dc=1.8".to_string()) && points[3].analysis == "op");
        assert!(points[4].alters.contains(&"alter rkit = 1e-3".to_string()));
        let kit_edge = format!("alter @vout[pulse] = [ 0 1.8 1e-9 {KIT_EDGE:e} {KIT_EDGE:e} 1 2 ]");
        assert!(points[4].alters.contains(&kit_edge), "{:?}", points[4].alters);
        assert!((KIT_EDGE - 16.667e-12).abs() < 1e-15);
        assert!(points[1].alters.contains(&"alter @vout[pulse] = [ 0 0 1e-9 1e-10 1e-10 1 2 ]".to_string()));

        let load = load_text(&root, &corner).unwrap();
        assert!(load.contains("VPAD SRC 0 DC 0 PWL(") && load.contains("RFIX PAD FIX") && load.contains("CKIT KIT 0   1e-14"), "{load}");
    }
}
