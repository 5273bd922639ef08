// ---------------------------------------------------------------------------
// timing.rs : crossing times of the file against the pad on nets
// ---------------------------------------------------------------------------

use std::path::Path;

use anyhow::{Context, Result, anyhow, bail};

use super::crossing::{self, Direction};
use super::driver;
use super::nets::{self, Net, NetsFile};
use crate::ibis::model::{Column, Model, ModelType};
use crate::pad::bench::{FAST_STEP, OUT_DELAY, OUT_EDGE, analysis, edge_point, out_reference};
use crate::pad::corners::Corner;
use crate::pad::modes::{self, Mode};
use crate::pad::window::{self, DEFAULT_OPTIONS};
use crate::spice::job::Job;
use crate::spice::session::{Point, Vectors};


// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

/// One net and edge of one model.
#[derive(Debug, Clone)]
pub struct Run {
    pub label: String,
    pub net: String,
    pub rising: bool,
    pub far: String,
    pub fast_window: f64,
}

fn edge_name(rising: bool) -> &'static str {
    if rising { "rise" } else { "fall" }
}

/// The runs of a model: each chosen net and edge of an output, the source
/// net and both edges of an input.
pub fn runs(file: &NetsFile, chosen: &[&Net], package: (f64, f64, f64), input: bool) -> Result<Vec<Run>> {
    let mut runs = Vec::new();
    for net in chosen {
        let (elmore, flight) = nets::time_constants(net, &file.trace, package);
        let fast_window = window::fast_window(elmore, flight).with_context(|| format!("net {}", net.name))?;
        for rising in [true, false] {
            runs.push(Run {
                label: format!("{}_{}", net.name, edge_name(rising)),
                net: net.name.clone(),
                rising,
                far: if input { "pad".into() } else { nets::far_end(net, &file.trace).to_lowercase() },
                fast_window,
            });
        }
    }
    Ok(runs)
}

fn drive_alter(rising: bool, level: f64) -> String {
    let (from, to) = if rising { (0.0, level) } else { (level, 0.0) };
    format!("alter @{}[pulse] = [ {from} {to} {OUT_DELAY:e} {OUT_EDGE:e} {OUT_EDGE:e} 1 2 ]", nets::INPUT_SOURCE)
}

fn flat_drive() -> String {
    format!("alter @{}[pulse] = [ 0 0 {OUT_DELAY:e} {OUT_EDGE:e} {OUT_EDGE:e} 1 2 ]", nets::INPUT_SOURCE)
}

/// The fast run of a net edge at a uniform step, which its crossing is read from.
fn tran(root: &Path, run: &Run) -> Result<String> {
    let stop = OUT_DELAY + OUT_EDGE + run.fast_window;
    analysis(root, "edge_tran.sp", &[("step", format!("{FAST_STEP:e}")), ("stop", format!("{stop:e}")), ("max_step", format!("{FAST_STEP:e}"))])
}

/// The label of the final level of a net edge.
pub fn final_label(label: &str) -> String {
    format!("{label}_final")
}

/// Points of the transistor pad: for each net edge the fast run and the
/// operating point with the drive at its final value; every point sets OUT,
/// the input source and every selector, so no point depends on the one before.
pub fn transistor_points(root: &Path, file: &NetsFile, mode: &Mode, corner: &Corner, runs: &[Run]) -> Result<Vec<Point>> {
    let input = mode.model_type == ModelType::Input;
    let mut points = Vec::new();
    for run in runs {
        let saves = vec!["v(out)".to_string(), "v(pad)".to_string(), format!("v({})", run.far), format!("v({})", nets::INPUT_SOURCE_NODE)];
        let last = |level: f64| if run.rising { level } else { 0.0 };
        if input {
            let mut alters = modes::alters(mode, corner.vcore, true, false);
            alters.push(format!("alter @vout[pulse] = [ 0 0 {OUT_DELAY:e} {OUT_EDGE:e} {OUT_EDGE:e} 1 2 ]"));
            alters.extend(nets::select_alters(file, None, true));
            alters.push(DEFAULT_OPTIONS.to_string());
            let mut fast = alters.clone();
            fast.push(drive_alter(run.rising, corner.vio));
            fast.push(format!("alter {} dc=0", nets::INPUT_SOURCE));
            points.push(Point { label: format!("{}/{}", mode.name, run.label), alters: fast, saves: saves.clone(), analysis: tran(root, run)? });
            let mut settled = alters;
            settled.push(flat_at(nets::INPUT_SOURCE, last(corner.vio)));
            settled.push(format!("alter {} dc={}", nets::INPUT_SOURCE, last(corner.vio)));
            points.push(Point {
                label: format!("{}/{}", mode.name, final_label(&run.label)),
                alters: settled,
                saves,
                analysis: analysis(root, "final_op.sp", &[])?,
            });
        } else {
            let mut extra = vec![flat_drive(), format!("alter {} dc=0", nets::INPUT_SOURCE), DEFAULT_OPTIONS.to_string()];
            extra.extend(nets::select_alters(file, Some(&run.net), false));
            points.push(edge_point(root, mode, corner, &run.label, run.rising, extra.clone(), saves.clone(), run.fast_window, (FAST_STEP, FAST_STEP))?);
            let mut settled = modes::alters(mode, corner.vcore, false, run.rising);
            settled.push(flat_at("vout", last(corner.vcore)));
            settled.extend(extra);
            points.push(Point {
                label: format!("{}/{}", mode.name, final_label(&run.label)),
                alters: settled,
                saves,
                analysis: analysis(root, "final_op.sp", &[])?,
            });
        }
    }
    Ok(points)
}

fn flat_at(source: &str, level: f64) -> String {
    format!("alter @{source}[pulse] = [ {level} {level} {OUT_DELAY:e} {OUT_EDGE:e} {OUT_EDGE:e} 1 2 ]")
}

/// Points of a behavioural deck, whose switching is fixed in the deck: the
/// fast run of each net edge.
pub fn behavioural_points(root: &Path, file: &NetsFile, name: &str, input: bool, runs: &[Run], vio: f64) -> Result<Vec<Point>> {
    runs.iter()
        .map(|run| {
            let mut alters = Vec::new();
            if input {
                alters.push(drive_alter(run.rising, vio));
                alters.extend(nets::select_alters(file, None, true));
            } else {
                alters.push(flat_drive());
                alters.extend(nets::select_alters(file, Some(&run.net), false));
            }
            alters.push(DEFAULT_OPTIONS.to_string());
            Ok(Point {
                label: format!("{name}/{}", run.label),
                alters,
                saves: vec!["v(pad)".to_string(), format!("v({})", run.far)],
                analysis: tran(root, run)?,
            })
        })
        .collect()
}

/// Behavioural jobs of one model of a file: for an output, one deck an
/// edge for the waveform model and one for the [Ramp]-only model; for an
/// input, one. The file's stem keeps the job names of two files apart.
pub struct Behavioural {
    pub jobs: Vec<Job>,
    pub patched_rows: usize,
}

#[allow(clippy::too_many_arguments)]
pub fn behavioural_jobs(
    root: &Path,
    file: &NetsFile,
    stem: &str,
    model: &Model,
    col: Column,
    corner: &Corner,
    c_comp: f64,
    load: &str,
    runs: &[Run],
    cache: &Path,
) -> Result<Behavioural> {
    let input = model.model_type == ModelType::Input;
    let mut jobs = Vec::new();
    let mut patched_rows = 0;
    let job = |kind: &str, deck: String, points: Vec<Point>| Job {
        name: format!("playback_{}_{stem}_{}_{kind}", corner.name, model.name),
        corner: corner.name.clone(),
        modes: vec![model.name.clone()],
        deck,
        cache: cache.to_path_buf(),
        points,
    };
    if input {
        let deck = driver::input_deck(root, model, col, corner.vio, c_comp, load)?;
        jobs.push(job("input", deck, behavioural_points(root, file, &model.name, true, runs, corner.vio)?));
        return Ok(Behavioural { jobs, patched_rows });
    }
    for rising in [true, false] {
        let edge_runs: Vec<Run> = runs.iter().filter(|r| r.rising == rising).cloned().collect();
        let waveform = driver::from_waveforms(model, col, corner.vio, c_comp, rising)?;
        patched_rows += waveform.patched_rows;
        let ramp = driver::from_ramp(model, col, rising)?;
        for (kind, coefficients) in [("waveform", &waveform), ("ramp", &ramp)] {
            let deck = driver::driver_deck(root, model, col, corner.vio, c_comp, coefficients, out_reference(), load)?;
            let name = format!("{}_{kind}", edge_name(rising));
            jobs.push(job(&name, deck, behavioural_points(root, file, &model.name, false, &edge_runs, corner.vio)?));
        }
    }
    Ok(Behavioural { jobs, patched_rows })
}

// ---------------------------------------------------------------------------
// Figures
// ---------------------------------------------------------------------------

/// Crossing times of one run, from the reference edge's 50% time.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Crossing {
    pub spice: f64,
    pub model: f64,
    pub ratio: f64,
}

/// The transistor's far-end threshold, midway between the fast run's first
/// sample and the operating point with the drive at its final value, and
/// the fast run's crossing time.
pub fn spice_crossing(settled: &Vectors, fast: &Vectors, far: &str) -> Result<(f64, Direction, f64)> {
    let name = format!("v({far})");
    let fast_values = fast.real(&name)?;
    let first = *fast_values.first().ok_or_else(|| anyhow!("the far end {far} has no samples"))?;
    let last = match settled.real(&name)? {
        [level] => *level,
        other => bail!("the final level of {far} holds {} values, not one", other.len()),
    };
    let threshold = crossing::midway(first, last)?;
    let direction = if last > first { Direction::Rising } else { Direction::Falling };
    let at = crossing::crossing(fast.real("time")?, fast_values, threshold, direction, out_reference())
        .with_context(|| format!("far end {far} in the fast run"))?;
    Ok((threshold, direction, at - out_reference()))
}

pub fn model_crossing(vectors: &Vectors, far: &str, threshold: f64, direction: Direction) -> Result<f64> {
    let time = vectors.real("time")?;
    let values = vectors.real(&format!("v({far})"))?;
    Ok(crossing::crossing(time, values, threshold, direction, out_reference())? - out_reference())
}

/// The model's fast run against the transistor's fast run and final level.
pub fn compare(settled: &Vectors, fast: &Vectors, model: &Vectors, far: &str) -> Result<Crossing> {
    let (threshold, direction, t_spice) = spice_crossing(settled, fast, far)?;
    let t_model = model_crossing(model, far, threshold, direction)?;
    Ok(Crossing { spice: t_spice, model: t_model, ratio: crossing::crossing_ratio(t_model, t_spice)? })
}

/// The behavioural job that holds a run of a model of a file.
pub fn behavioural_result_name(corner: &str, stem: &str, model: &Model, run: &Run, kind: &str) -> String {
    if model.model_type == ModelType::Input {
        format!("playback_{corner}_{stem}_{}_input", model.name)
    } else {
        format!("playback_{corner}_{stem}_{}_{}_{kind}", model.name, edge_name(run.rising))
    }
}

pub fn label_of(model: &Model, run: &Run) -> String {
    format!("{}/{}", model.name, run.label)
}

pub fn no_result(name: &str) -> anyhow::Error {
    anyhow!("no result of job {name}")
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn file() -> NetsFile {
        NetsFile::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("config/nets.toml")).unwrap()
    }

    #[test]
    fn runs_name_net_and_edge() {
        let f = file();
        let chosen = f.select("mid_term,series_10cm,open_30cm", false).unwrap();
        let r = runs(&f, &chosen, (0.2, 2.5e-9, 0.5e-12), false).unwrap();
        assert_eq!(r.len(), 6);
        assert_eq!(r[0].label, "mid_term_rise");
        assert_eq!(r[1].label, "mid_term_fall");
        assert_eq!(r[5].far, "open_30cm_60");
        assert!(r[4].fast_window > r[0].fast_window, "open_30cm waits longer than mid_term");
        let input = runs(&f, &f.select("series_10cm", true).unwrap(), (0.2, 2.5e-9, 0.5e-12), true).unwrap();
        assert_eq!(input.len(), 2);
        assert_eq!(input[0].far, "pad");
    }

    #[test]
    fn every_transistor_point_sets_its_whole_state() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let f = file();
        let corner = crate::pad::corners::tt_for_tests();
        let strong = modes::find("gpio_strong").unwrap();
        let r = runs(&f, &f.select("series_10cm", false).unwrap(), (0.2, 2.5e-9, 0.5e-12), false).unwrap();
        let points = transistor_points(root, &f, &strong, &corner, &r).unwrap();
        for p in &points {
            assert!(p.alters.iter().any(|a| a.starts_with("alter @vout[pulse]")));
            assert!(p.alters.iter().any(|a| a.starts_with("alter @vdrv[pulse] = [ 0 0 ")));
            assert_eq!(p.alters.iter().filter(|a| a.starts_with("alter rsel_")).count(), f.nets.len() + 1);
        }
        // a fast run of each edge at a uniform 20 ps, and its final level with OUT held there
        assert_eq!(points.len(), 4);
        assert!(points[0].alters.contains(&"alter @vout[pulse] = [ 0 1.8 1e-9 1e-10 1e-10 1 2 ]".to_string()));
        assert!(points[0].analysis.ends_with(" 0 2e-11"), "{}", points[0].analysis);
        assert!(points[1].label.ends_with("_rise_final") && points[1].analysis == "op", "{} {}", points[1].label, points[1].analysis);
        assert!(points[1].alters.contains(&"alter vout dc=1.8".to_string()));
        assert!(points[1].alters.contains(&"alter @vout[pulse] = [ 1.8 1.8 1e-9 1e-10 1e-10 1 2 ]".to_string()));
        assert!(points[2].alters.contains(&"alter @vout[pulse] = [ 1.8 0 1e-9 1e-10 1e-10 1 2 ]".to_string()));
        assert!(points[3].alters.contains(&"alter vout dc=0".to_string()));
        let input = modes::find("gpio_input").unwrap();
        let r = runs(&f, &f.select("series_10cm", true).unwrap(), (0.2, 2.5e-9, 0.5e-12), true).unwrap();
        let points = transistor_points(root, &f, &input, &corner, &r).unwrap();
        assert!(points[0].alters.contains(&"alter @vdrv[pulse] = [ 0 3.3 1e-9 1e-10 1e-10 1 2 ]".to_string()));
        assert!(points[2].alters.contains(&"alter @vdrv[pulse] = [ 3.3 0 1e-9 1e-10 1e-10 1 2 ]".to_string()));
        assert!(points[1].alters.contains(&"alter vdrv dc=3.3".to_string()) && points[3].alters.contains(&"alter vdrv dc=0".to_string()));
        assert!(points[0].alters.contains(&"alter voen dc=1.8".to_string()));
    }

    #[test]
    fn behavioural_names_carry_the_file_stem() {
        let text = include_str!("../../tests/cases/ibis/c_comp_corners.ibs");
        let model = crate::ibis::parser::parse(text).unwrap().models[0].clone();
        let f = file();
        let run = runs(&f, &f.select("series_10cm", true).unwrap(), (0.2, 2.5e-9, 0.5e-12), true).unwrap().remove(0);
        let warm = behavioural_result_name("tt", "sky130_gpio", &model, &run, "waveform");
        let cold = behavioural_result_name("tt", "sky130_gpio_m55", &model, &run, "waveform");
        assert_eq!(warm, "playback_tt_sky130_gpio_gpio_in_input");
        assert_ne!(warm, cold);
    }

    fn rc_run(far: &str, delay: f64, tau: f64, rising: bool, settled: bool) -> Vectors {
        use crate::spice::session::Vector;
        let time: Vec<f64> = (0..=4000).map(|k| k as f64 * 50e-12).collect();
        let end = if settled { 1.0 } else { 0.9 };
        let values: Vec<f64> = time
            .iter()
            .map(|&t| {
                let x = if t < out_reference() + delay { 0.0 } else { 1.0 - (-(t - out_reference() - delay) / tau).exp() };
                let x = if settled { x } else { x.min(end * (t / time[time.len() - 1])) };
                if rising { 0.2 + 3.0 * x } else { 3.2 - 3.0 * x }
            })
            .collect();
        Vectors { vectors: vec![("time".into(), Vector::Real(time)), (far.into(), Vector::Real(values))] }
    }

    #[test]
    fn crossing_of_an_rc_edge_is_its_delay_plus_ln2_tau() {
        // 1 ns delay, tau 2 ns: 50% at 1 + 1.386 ns from OUT's 50% time
        let spice = rc_run("far_1", 1e-9, 2e-9, true, true);
        let (threshold, direction, t) = spice_crossing(&settled(&spice), &spice, "far_1").unwrap();
        assert!((threshold - 1.7).abs() < 1e-6 && direction == Direction::Rising);
        assert!((t - (1e-9 + 2e-9 * std::f64::consts::LN_2)).abs() < 2e-12, "{t}");
        let falling = rc_run("far_1", 1e-9, 2e-9, false, true);
        let (_, direction, t_fall) = spice_crossing(&settled(&falling), &falling, "far_1").unwrap();
        assert!(direction == Direction::Falling && (t_fall - t).abs() < 2e-12);
    }

    #[test]
    fn ratio_of_a_late_model_just_past_its_bound() {
        // t_spice 2.386 ns allows 119.3 ps; the model is 110 ps and 130 ps late
        let spice = rc_run("far_1", 1e-9, 2e-9, true, true);
        let inside = compare(&settled(&spice), &spice, &rc_run("far_1", 1.11e-9, 2e-9, true, true), "far_1").unwrap();
        let outside = compare(&settled(&spice), &spice, &rc_run("far_1", 1.13e-9, 2e-9, true, true), "far_1").unwrap();
        assert!(inside.ratio < 1.0 && outside.ratio > 1.0, "{} {}", inside.ratio, outside.ratio);
        let early = compare(&settled(&spice), &spice, &rc_run("far_1", 0.87e-9, 2e-9, true, true), "far_1").unwrap();
        assert!(early.ratio > 1.0 && early.model < early.spice);
    }

    #[test]
    fn a_model_that_never_crosses_or_a_garbled_final_level_fails() {
        assert!(spice_crossing(&rc_run("far_1", 1e-9, 2e-9, true, false), &spice_fast(), "far_1").is_err(), "a final level of many values");
        let spice = rc_run("far_1", 1e-9, 2e-9, true, true);
        let stuck = rc_run("far_1", 1e-9, 2e-9, false, true);
        assert!(compare(&settled(&spice), &spice, &stuck, "far_1").is_err(), "a falling model never crosses the rising threshold");
        assert!(compare(&settled(&spice), &spice, &spice, "far_2").is_err(), "missing far-end vector");
    }

    fn spice_fast() -> Vectors {
        rc_run("far_1", 1e-9, 2e-9, true, true)
    }

    /// The first `count` samples of a run, as a fast run of that length.
    fn cut(vectors: &Vectors, count: usize) -> Vectors {
        use crate::spice::session::Vector;
        let vectors = vectors
            .vectors
            .iter()
            .map(|(name, v)| match v {
                Vector::Real(x) => (name.clone(), Vector::Real(x[..count].to_vec())),
                other => (name.clone(), other.clone()),
            })
            .collect();
        Vectors { vectors }
    }

    /// The last sample of each vector, as an operating point gives it.
    fn settled(vectors: &Vectors) -> Vectors {
        use crate::spice::session::Vector;
        let vectors = vectors
            .vectors
            .iter()
            .filter(|(name, _)| name != "time")
            .map(|(name, v)| match v {
                Vector::Real(x) => (name.clone(), Vector::Real(vec![*x.last().unwrap()])),
                other => (name.clone(), other.clone()),
            })
            .collect();
        Vectors { vectors }
    }

    #[test]
    fn threshold_joins_the_fast_start_and_the_final_level() {
        // a run from 0.2 V to 3.2 V, a fast run of its first 20 ns
        let full = rc_run("far_1", 1e-9, 2e-9, true, true);
        let fast = cut(&full, 401);
        let (threshold, _, t) = spice_crossing(&settled(&full), &fast, "far_1").unwrap();
        assert!((threshold - 1.7).abs() < 1e-6);
        assert!((t - (1e-9 + 2e-9 * std::f64::consts::LN_2)).abs() < 2e-12, "{t}");

        // the final level sets it, in either sense: a final level of 2.2 V moves it to 1.2 V
        let mut low = settled(&full);
        if let crate::spice::session::Vector::Real(x) = &mut low.vectors[0].1 {
            x[0] = 2.2;
        }
        assert!((spice_crossing(&low, &fast, "far_1").unwrap().0 - 1.2).abs() < 1e-6);
        let falling = rc_run("far_1", 1e-9, 2e-9, false, true);
        let (threshold, direction, _) = spice_crossing(&settled(&falling), &cut(&falling, 401), "far_1").unwrap();
        assert!((threshold - 1.7).abs() < 1e-6 && direction == Direction::Falling);

        // a fast run that ends before the crossing, and a final level of two values, fail
        assert!(spice_crossing(&settled(&full), &cut(&full, 30), "far_1").is_err());
        assert!(spice_crossing(&cut(&full, 2), &fast, "far_1").is_err());
    }
}
